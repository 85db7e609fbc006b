# ---------------------------------------------------------------------------
# test_bank_trial.py  known-answer tests of the bank trial's figures
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "design"))

import bank_trial                 # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import write_wrdata  # noqa: E402

PHASES = (0, 90, 180, 270)
BAND = (1e6, 3e6)
FREQ = np.geomspace(BAND[0] / 1.03, BAND[1] * 1.03, 81)
VDD = 1.08


def write_setting(folder, gain_db, irr_db):
    """Positive drive gives S+ = gain; negative drive gives S- = gain / irr."""
    folder.mkdir(parents=True, exist_ok=True)
    gain = 10 ** (gain_db / 20) * np.exp(-1j * FREQ / 2e6)
    image = gain / 10 ** (irr_db / 20) * np.exp(0.3j)
    for sign, phasors in (("pos", [gain * np.exp(-1j * np.radians(k)) for k in PHASES]),
                          ("neg", [image * np.exp(1j * np.radians(k)) for k in PHASES])):
        write_wrdata(folder / f"ac_{sign}.txt", "frequency", FREQ,
                     [(f"v(out{k})", values) for k, values in zip(PHASES, phasors)])


def log_position(low, high):
    return np.log(FREQ / BAND[0]) / np.log(BAND[1] / BAND[0]) * (high - low) + low


# ---------------------------------------------------------------------------
# Band figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["falling", "rising"])
def test_least_rejection_and_ripple_of_a_known_response(tmp_path, order):
    """IRR runs from 50 to 44 dB across the band (or back), gain from -1 to -2.5 dB."""
    ends = (50.0, 44.0) if order == "falling" else (44.0, 50.0)
    write_setting(tmp_path / "setting", log_position(-1.0, -2.5), log_position(*ends))
    figures = bank_trial.band_figures(tmp_path / "setting", BAND)
    assert figures["irr_min_db"] == pytest.approx(44.0, abs=0.01)
    assert figures["irr_min_mhz"] == pytest.approx(3.0 if order == "falling" else 1.0, rel=1e-3)
    assert figures["ripple_db"] == pytest.approx(1.5, abs=0.01)
    assert figures["gain_db"] == pytest.approx(-1.0, abs=0.01)


def test_least_rejection_inside_the_band(tmp_path):
    """A dip to 41 dB at 2 MHz, outside points far lower, which the band leaves out."""
    irr = 47.0 - 6.0 * np.exp(-(np.log(FREQ / 2e6) / 0.1) ** 2)
    irr[[0, -1]] = 20.0
    write_setting(tmp_path / "setting", np.full_like(FREQ, -2.0), irr)
    figures = bank_trial.band_figures(tmp_path / "setting", BAND)
    assert figures["irr_min_db"] == pytest.approx(41.0, abs=0.05)
    assert figures["irr_min_mhz"] == pytest.approx(2.0, rel=0.02)
    assert figures["ripple_db"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_drive_fails(tmp_path):
    folder = tmp_path / "setting"
    write_setting(folder, np.full_like(FREQ, -2.0), np.full_like(FREQ, 45.0))
    positive = (folder / "ac_pos.txt").read_text()
    (folder / "ac_neg.txt").write_text(positive)
    with pytest.raises(MeasureError, match="carries the positive response"):
        bank_trial.band_figures(folder, BAND)


def test_short_sweep_fails(tmp_path):
    write_setting(tmp_path / "setting", np.full_like(FREQ, -2.0), np.full_like(FREQ, 45.0))
    with pytest.raises(MeasureError, match="outside the sweep"):
        bank_trial.band_figures(tmp_path / "setting", (0.5e6, 3e6))


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_missing_or_garbled_waveform_fails(tmp_path, damage):
    folder = tmp_path / "setting"
    write_setting(folder, np.full_like(FREQ, -2.0), np.full_like(FREQ, 45.0))
    if damage == "missing":
        (folder / "ac_neg.txt").unlink()
    else:
        lines = (folder / "ac_neg.txt").read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        (folder / "ac_neg.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bank_trial.band_figures(folder, BAND)


# ---------------------------------------------------------------------------
# Trim code and gate levels from the log
# ---------------------------------------------------------------------------

def test_trim_code_is_read_once():
    assert bank_trial.trim_code("trim search: code 7 image 0.01\ntrim_code = 7\n") == 7
    with pytest.raises(MeasureError, match="0 trim codes"):
        bank_trial.trim_code("Error: trim search found no code\n")
    with pytest.raises(MeasureError, match="2 trim codes"):
        bank_trial.trim_code("trim_code = 7\ntrim_code = 8\n")
    with pytest.raises(MeasureError, match="not one of"):
        bank_trial.trim_code("trim_code = 16\n")


LINES = [(1, "c1", 0), (1, "c1", 1)]


def gate_log(values, setting=2):
    printed = "\n".join(f"{name} = {value:.10e}" for line, pair in zip(LINES, values)
                        for name, value in zip(bank_trial.gate_vectors(line), pair))
    return (f"bank trial: gates of setting {setting}\n{printed}\n"
            f"bank trial: setting {setting} written\n")


def test_gate_levels_follow_the_enables():
    log = gate_log([(VDD, 0.0), (0.0, VDD)])
    levels = bank_trial.gate_levels(log, 2, LINES)
    assert levels[LINES[0]] == (VDD, 0.0)
    bank_trial.check_gates(levels, {LINES[0]: 1, LINES[1]: 0}, VDD, 2)


@pytest.mark.parametrize("enables", [{LINES[0]: 0, LINES[1]: 0}, {LINES[0]: 1, LINES[1]: 1}])
def test_gate_levels_against_other_enables_fail(enables):
    levels = bank_trial.gate_levels(gate_log([(VDD, 0.0), (0.0, VDD)]), 2, LINES)
    with pytest.raises(MeasureError, match="group"):
        bank_trial.check_gates(levels, enables, VDD, 2)


def test_gate_half_way_fails():
    levels = bank_trial.gate_levels(gate_log([(VDD, 0.0), (0.5, VDD)]), 2, LINES)
    with pytest.raises(MeasureError, match="group 1"):
        bank_trial.check_gates(levels, {LINES[0]: 1, LINES[1]: 0}, VDD, 2)


def test_missing_gate_levels_fail():
    log = gate_log([(VDD, 0.0), (0.0, VDD)])
    with pytest.raises(MeasureError, match="0 times"):
        bank_trial.gate_levels(log, 3, LINES)
    short = log.replace(bank_trial.gate_vectors(LINES[1])[1], "v(other)")
    with pytest.raises(MeasureError, match="no operating point"):
        bank_trial.gate_levels(short, 2, LINES)


# ---------------------------------------------------------------------------
# Break before make
# ---------------------------------------------------------------------------

TIME = np.arange(0, 420e-9, 20e-12)


def write_switching(path, gate_up, gate_down, short_up, short_down):
    """Group gate rising at gate_up and falling at gate_down; shorting gate
    falling at short_down and rising at short_up. Each pmos gate mirrors its
    nmos gate 1 ns later."""
    gate = VDD * (np.clip((TIME - gate_up) / 2e-9, 0, 1) - np.clip((TIME - gate_down) / 2e-9, 0, 1))
    short = VDD - VDD * (np.clip((TIME - short_down) / 2e-9, 0, 1) - np.clip((TIME - short_up) / 2e-9, 0, 1))
    late = lambda wave: VDD - np.interp(TIME - 1e-9, TIME, wave)
    write_wrdata(path, "time", TIME, [("v(xstage.c2g1)", gate), ("v(xstage.c2g1b)", late(gate)),
                                      ("v(xstage.c2s1)", short), ("v(xstage.c2s1b)", late(short))])


def test_gaps_of_a_known_sequence(tmp_path):
    """Short opens at 22 ns and the group closes at 30 ns; the group opens at
    222 ns and the short closes at 235 ns."""
    path = tmp_path / "switching.txt"
    write_switching(path, gate_up=30e-9, gate_down=222e-9, short_up=235e-9, short_down=22e-9)
    figures = bank_trial.switching_figures(path, VDD, "c2", 1)
    # the nmos falls under 20 % at 1.6 ns into its edge, the pmos over 80 % at 2.6 ns
    assert figures["gap_make_ns"] == pytest.approx(30 + 0.4 - (22 + 2.6), abs=0.05)
    assert figures["gap_break_ns"] == pytest.approx(235 + 0.4 - (222 + 2.6), abs=0.05)
    assert figures["overlap_ns"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("edge", ["make", "break"])
def test_overlap_is_negative_gap(tmp_path, edge):
    path = tmp_path / "switching.txt"
    if edge == "make":
        write_switching(path, gate_up=22e-9, gate_down=222e-9, short_up=235e-9, short_down=30e-9)
    else:
        write_switching(path, gate_up=30e-9, gate_down=230e-9, short_up=222e-9, short_down=22e-9)
    figures = bank_trial.switching_figures(path, VDD, "c2", 1)
    assert figures[f"gap_{edge}_ns"] == pytest.approx(-(8 + 2.6 - 0.4), abs=0.05)
    assert figures["overlap_ns"] == pytest.approx(8 + 2.6 - 0.4, abs=0.05)
    other = "break" if edge == "make" else "make"
    assert figures[f"gap_{other}_ns"] > 0


def test_switch_that_never_changes_fails(tmp_path):
    path = tmp_path / "switching.txt"
    write_switching(path, gate_up=500e-9, gate_down=600e-9, short_up=600e-9, short_down=500e-9)
    with pytest.raises(MeasureError, match="group switch is off"):
        bank_trial.switching_figures(path, VDD, "c2", 1)


def test_missing_gate_column_fails(tmp_path):
    path = tmp_path / "switching.txt"
    write_switching(path, gate_up=30e-9, gate_down=222e-9, short_up=235e-9, short_down=22e-9)
    path.write_text(path.read_text().replace("v(xstage.c2s1b)", "v(xstage.c2s9b)"))
    with pytest.raises(MeasureError, match="no column"):
        bank_trial.switching_figures(path, VDD, "c2", 1)


# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------

def test_header_takes_the_corner_sections():
    text = bank_trial.header(bank_trial.corner_of("ss_m20C_1v08"), "/kit")
    assert "/kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text and "cornerCAP.lib cap_wcs" in text
    assert ".temp -20" in text and ".param vdd=1.08" in text
    typical = bank_trial.header(bank_trial.corner_of("tt_27C_1v20"), "/kit")
    assert "cornerRES.lib res_typ" in typical and ".param vdd=1.2" in typical


def test_unknown_corner_fails():
    with pytest.raises(bank_trial.TrialError, match="not in"):
        bank_trial.corner_of("tt_25C_1v20")
