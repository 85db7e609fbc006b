# ---------------------------------------------------------------------------
# conftest.py  import path and shared designs
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

# one BLAS thread: the nodal model's many small solves run faster on one
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import pytest  # noqa: E402

DESIGN = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(DESIGN))

import elements  # noqa: E402
import envelope  # noqa: E402
import bands  # noqa: E402
import wide  # noqa: E402


@pytest.fixture(scope="session")
def attempt1():
    return elements.refine(elements.first_cut())


@pytest.fixture(scope="session")
def refined():
    """Attempt 2, zeros searched over the RC envelope."""
    return envelope.envelope_design()


@pytest.fixture(scope="session")
def product():
    """The trimmed wide design, whose drawn elements are design/elements.csv."""
    return wide.build(wide.frozen())


@pytest.fixture(scope="session")
def judged(product):
    """Nodal figures after the tester's search at every design condition."""
    return [wide.judge(product, condition) for condition in wide.conditions()]


@pytest.fixture(scope="session")
def banked(product):
    """The banks of design/bands.json, whose tables are design/band_table.csv
    and design/bank_elements.csv."""
    designs, margins = bands.frozen(product)
    return bands.build(product, designs, margins)


@pytest.fixture(scope="session")
def bank_judged(banked):
    """Every setting at every design condition, after setting 0's search."""
    return bands.judge_all(banked)
