# ---------------------------------------------------------------------------
# conftest.py  import path and shared designs
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

DESIGN = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(DESIGN))

import elements  # noqa: E402
import envelope  # noqa: E402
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
