# ---------------------------------------------------------------------------
# test_top.py  trim code and deck composition of the top bench
# ---------------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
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


# ---------------------------------------------------------------------------
# BAND lines of the controller's wrapper
# ---------------------------------------------------------------------------

def band_lines():
    found = re.search(r"localparam int BAND_LINES = (\d+);", (ROOT / "rtl" / "ppf_band.sv").read_text())
    assert found, "rtl/ppf_band.sv has no BAND_LINES"
    return int(found.group(1))


def joined(path):
    """The deck's lines with their continuations joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def statement(path, start):
    found = [line.split() for line in joined(path) if line.startswith(start)]
    assert len(found) == 1, f"{path} has {len(found)} lines starting {start!r}"
    return found[0]


def test_wrapper_maps_every_band_line_in_port_order():
    wrapper = ROOT / "spice" / "ppf_ctrl_cosim.spice"
    lines = band_lines()
    ports = statement(wrapper, ".subckt ppf_ctrl_cosim")[2:]
    assert ports[:13] == "rst_n sclk csn sdi sdo swap sel1 sel2 sel3 trim0 trim1 trim2 trim3".split()
    assert ports[13:] == [f"band{index}" for index in range(lines)] + ["vdd", "vss"]

    # d_cosim takes the module's outputs in port order, each vector MSB first
    outputs = " ".join(statement(wrapper, "acosim"))
    expected = ["sdo_d", "swap_d", "sel3_d", "sel2_d", "sel1_d", "trim3_d", "trim2_d", "trim1_d", "trim0_d"]
    expected += [f"band{index}_d" for index in reversed(range(lines))]
    assert re.search(r"\]\s*\[(.*?)\]", outputs).group(1).split() == expected

    bridge = re.findall(r"\[(.*?)\]", " ".join(statement(wrapper, "aband")))
    assert [names.split() for names in bridge] == [[f"band{index}_d" for index in range(lines)],
                                                   [f"band{index}" for index in range(lines)]]


def test_ctrl_seq_ends_every_band_line_on_a_load():
    path = ROOT / "bench" / "ctrl_seq.sp"
    lines = band_lines()
    instance = statement(path, "xctrl")
    assert instance[-1] == "ppf_ctrl_cosim"
    assert instance[14:-3] == [f"band{index}" for index in range(lines)]
    loads = {words[1] for words in map(str.split, joined(path)) if words and words[0].startswith("cband")}
    assert loads == {f"band{index}" for index in range(lines)}


def test_top_drives_every_band_line_of_the_filter():
    """The controller's band_en reaches the fixture's 100 ohm of each line,
    in bit order, and no deck source drives the same lines."""
    lines = band_lines()
    instance = statement(ROOT / "bench" / "top.sp", "xctrl")
    assert instance[-1] == "ppf_ctrl_cosim"
    assert instance[14:-3] == [f"band{index}d" for index in range(lines)]
    fixture = {words[0]: words[1:] for words in map(str.split, joined(ROOT / "bench" / "fixture.inc")) if words}
    for index in range(lines):
        assert fixture[f"rband{index}"][:2] == [f"band{index}d", f"band{index}"]
    deck = joined(ROOT / "bench" / "top.sp")
    assert not any(line.split()[0].startswith("vband") for line in deck if line.split())
    assert "band_lines.inc" not in " ".join(deck)


def test_tap_cross_still_crosses_sel1_and_sel2_alone(tmp_path):
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "ppf_ctrl_cosim.spice", tmp_path / "spice")
    result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "tap_cross.patch")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    before = joined(ROOT / "spice" / "ppf_ctrl_cosim.spice")
    after = joined(tmp_path / "spice" / "ppf_ctrl_cosim.spice")
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    assert changed[0][1] == changed[0][0].replace("sel1 sel2", "sel2 sel1")
