# ---------------------------------------------------------------------------
# test_loops.py  loop breaks and return ratios of the loops bench
# ---------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loops = load("loops", ROOT / "bench" / "loops.py")
measure = load("measure", ROOT / "bench" / "measure.py")

CELLS = ["hinv", "stage1", "stage2", "stage3", "core", "replica"]


def product_netlist():
    return "\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in CELLS)


# ---------------------------------------------------------------------------
# Netlist copy
# ---------------------------------------------------------------------------

def test_every_loop_of_the_product_is_opened():
    opened, breaks = loops.open_loops(product_netlist())
    names = [name for name, _, _ in breaks]
    assert len(names) == 13
    assert ("stage2_270", "xdut.xcore.xstage2", "xdut.xcore.xstage2.n270") in breaks
    assert ("replica", "xdut.xreplica", "vcm") in breaks
    assert opened.count("\nvbrk_") == 13 and opened.count("\nibrk_") == 13
    assert "xinv_90 brk_stage1_90 y90 vdd vss hinv" in opened
    assert "xinv brk_replica vcm vdd vss hinv" in opened


def test_a_missing_inverter_fails():
    text = product_netlist().replace("xinv_180 n180 y180 vdd vss hinv", "", 1)
    with pytest.raises(loops.LoopsError):
        loops.open_loops(text)


def test_an_inverter_on_the_wrong_net_fails():
    text = product_netlist().replace("xinv_180 n180 y180 vdd vss hinv", "xinv_180 n90 y180 vdd vss hinv", 1)
    with pytest.raises(loops.LoopsError, match="stage1_90") as error:
        loops.open_loops(text)
    found, expected = re.search(r"(\d+) fingers .* expected (\d+)", str(error.value)).groups()
    assert int(found) == 2 * int(expected)


def test_an_empty_netlist_fails():
    with pytest.raises(loops.LoopsError):
        loops.open_loops("")


# ---------------------------------------------------------------------------
# Flat extracted core
# ---------------------------------------------------------------------------

EXTRACTED = (ROOT / "tests" / "cases" / "loops_extracted_core.spice").read_text()


def test_every_loop_of_the_extracted_core_is_opened():
    opened, breaks = loops.open_loops(EXTRACTED)
    assert len(breaks) == 13
    assert ("stage3_180", "xdut.xcore", "xdut.xcore.xstage3_n180") in breaks
    lines = opened.splitlines()
    moved = [line for line in lines if line.split()[2:3] == ["brk_stage2_90"]]
    assert len(moved) == 3
    assert not any(line.split()[2:3] == ["xstage2_n90"] for line in lines if "sg13_lv" in line)
    assert "vbrk_stage2_90 brk_stage2_90 xstage2_n90 dc 0 ac 0" in lines
    assert lines.index("vbrk_stage2_90 brk_stage2_90 xstage2_n90 dc 0 ac 0") < lines.index(".ends")

    # the capacitor and resistor on the net stay where they are
    assert "X28 xstage2_n90 y1_180 cap_cmim l=19.51u w=19.51u" in lines


def test_a_missing_finger_of_the_extracted_core_fails():
    text = EXTRACTED.replace("X36 ", "* X36 ", 1)
    assert "X36 " in EXTRACTED
    with pytest.raises(loops.LoopsError, match="stage2_270: 2 fingers .* expected 3"):
        loops.open_loops(text)


def test_a_finger_on_another_net_of_the_extracted_core_fails():
    text = EXTRACTED.replace("X1 vdd xstage1_n0 ", "X1 vdd xstage1_n90 ", 1)
    with pytest.raises(loops.LoopsError, match="stage1_0: 2 fingers"):
        loops.open_loops(text)


# ---------------------------------------------------------------------------
# Return ratios, against a loop of known gain
# ---------------------------------------------------------------------------
# A transconductor of 10 mS from the gate back onto the input node, with
# 1 kohm there and 10 kohm on the gate side. Unbroken, the loop gain is
# gm (1k || 10k) = 9.091 at low frequency. The gate side draws current, so
# the voltage return ratio alone reads 1k (gm + 1/10k) = 10.1, and only the
# right sign of the current return ratio recovers 9.091.

KNOWN_LOOP = """known loop
.subckt blk vdd vss
vbrk_stage1_0 brk_stage1_0 n0 dc 0 ac 0
ibrk_stage1_0 0 n0 dc 0 ac 0
gm n0 0 brk_stage1_0 0 10m
rs n0 0 1k
rg brk_stage1_0 0 10k
cg brk_stage1_0 0 1p
.ends
vdd vdd 0 1.2
x1 vdd 0 blk
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
.control
{commands}
.endc
.end
"""


def test_known_loop_gain(tmp_path):
    commands = loops.control([("stage1_0", "x1", "x1.n0")], 1.2)
    (tmp_path / "known.sp").write_text(KNOWN_LOOP.format(commands="\n".join(commands)))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, HOME=str(tmp_path)))
    assert run.returncode == 0, run.stdout + run.stderr

    waves = measure.Waveforms(tmp_path / "loop_stage1_0.txt", "frequency")
    voltage, current = waves("tv", "complex"), waves("ti", "complex")
    loop = (voltage * current - 1) / (voltage + current + 2)
    assert voltage[0].real == pytest.approx(10.1, rel=1e-3)
    assert loop[0].real == pytest.approx(10e-3 * 1e3 * 10e3 / 11e3, rel=1e-3)
    assert abs(loop[0].imag) < 0.05


def test_every_setting_runs_each_loop_after_its_band_lines():
    breaks = [("stage1_0", "xdut.xcore.xstage1", "xdut.xcore.xstage1.n0"), ("replica", "xdut.xreplica", "vcm")]
    commands = loops.control(breaks, 1.2, loops.BAND_SETTINGS)
    settings = [line for line in commands if line.startswith("let band_now")]
    assert settings == [f"let band_now = {setting}" for setting in range(5)]
    assert "reset" not in commands
    for setting in range(5):
        start = commands.index(f"let band_now = {setting}")
        assert commands[start - 1:start + 2] == ["setplot const", f"let band_now = {setting}",
                                                 ".include bench/band_set.inc"]
        stop = commands.index(f"let band_now = {setting + 1}") if setting < 4 else len(commands)
        written = [line for line in commands[start:stop] if line.startswith("wrdata")]
        assert written == [f"wrdata loop_setting{setting}_stage1_0.txt tv ti",
                           f"wrdata loop_setting{setting}_replica.txt tv ti"]

    # the sweeps of each loop are freed once its file is written
    for index, line in enumerate(commands):
        if line.startswith("wrdata"):
            assert "destroy all" in commands[index:index + 3]
    assert commands.count("destroy all") == 10


def test_without_settings_no_band_is_set():
    commands = loops.control([("stage1_0", "x1", "x1.n0")], 1.2)
    assert not [line for line in commands if "band" in line or line == "reset"]
    assert "wrdata loop_stage1_0.txt tv ti" in commands
