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


@pytest.fixture(scope="session")
def attempt1():
    return elements.refine(elements.first_cut())


@pytest.fixture(scope="session")
def refined():
    """The product, attempt 2, whose drawn elements are design/elements.csv."""
    return envelope.envelope_design()
