# ---------------------------------------------------------------------------
# test_top.py  trim code and deck composition of the top bench
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("top", ROOT / "bench" / "top.py")
top = importlib.util.module_from_spec(spec)
spec.loader.exec_module(top)


@pytest.mark.parametrize("code", [0, 6, 9, 15])
def test_trim_code_known(code):
    output = f"trim search: code 0 image 1e-3 rejection 40 dB\ntrim_code = {code}\nDoing analysis\n"
    assert top.trim_code(output) == code


@pytest.mark.parametrize("output", [
    "no code here\n",
    "trim_code = 3\ntrim_code = 4\n",
    "trim_code = 16\n",
    "trim_code = x\n",
    "trim_code = -1\n",
])
def test_trim_code_missing_or_garbled_fails(output):
    with pytest.raises(top.TopError):
        top.trim_code(output)


def test_compose_puts_header_and_cells_after_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include bench/a.inc\nr1 a 0 1k\n.end\n")
    text = top.compose(deck, Path("/h/header.sp"), Path("/n/cells.spice"), [(".include bench/a.inc", ".include /r/a.inc")])
    lines = text.splitlines()
    assert lines[:4] == ["title line", ".include /h/header.sp", ".include /n/cells.spice", ".include /r/a.inc"]
    with pytest.raises(top.TopError):
        top.compose(deck, Path("h"), Path("n"), [(".include bench/missing.inc", "x")])


def test_the_decks_carry_what_top_replaces():
    text = (ROOT / "bench" / "top.sp").read_text()
    assert ".include spice/ppf_ctrl_cosim.spice" in text and ".include bench/top_frames.inc" in text
    assert "trim0d trim1d trim2d trim3d" in text
    assert ".include bench/trim_search.inc" in (ROOT / "bench" / "top_search.sp").read_text()
