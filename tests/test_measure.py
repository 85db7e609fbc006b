# ---------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "measure.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)

PHASES = (0, 90, 180, 270)
FREQ = 1e5 * 10 ** (np.arange(61) / 20)
F0 = 2e6
W0 = 2 * np.pi * F0


# ---------------------------------------------------------------------------
# Writers in ngspice's wrdata layout
# ---------------------------------------------------------------------------

def write_wrdata(path, scale_name, scale, columns):
    names, data = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in columns:
        if np.iscomplexobj(values):
            names += [name, name]
            data += [np.real(values), np.imag(values)]
        else:
            names.append(name)
            data.append(np.asarray(values, dtype=float))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*data):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def four_phase(plus, minus):
    """Phasors with positive-sequence part plus and negative-sequence part minus."""
    return [plus * np.exp(-1j * np.radians(k)) + minus * np.exp(1j * np.radians(k)) for k in PHASES]


def write_ac(folder, gain_db, irr_db, freq=FREQ, name="ac"):
    """Positive drive gives S+ = gain; negative drive gives S- = gain / irr."""
    gain = 10 ** (gain_db / 20) * np.exp(-1j * freq / 4e6)
    image = gain / 10 ** (irr_db / 20) * np.exp(0.4j)
    positive = four_phase(gain, 0.05 * np.abs(gain))
    negative = four_phase(0.03 + 0j * freq, image)
    for sign, phasors in (("pos", positive), ("neg", negative)):
        write_wrdata(Path(folder) / f"{name}_{sign}.txt", "frequency", freq,
                     [(f"v(out{k})", v) for k, v in zip(PHASES, phasors)])


def swap_columns(path, first, second):
    lines = Path(path).read_text().splitlines()
    header = lines[0].replace(first, "TEMP").replace(second, first).replace("TEMP", second)
    Path(path).write_text("\n".join([header] + lines[1:]) + "\n")


def edit_line(path, index, old, new, count=1):
    lines = Path(path).read_text().splitlines()
    assert old in lines[index]
    lines[index] = lines[index].replace(old, new, count)
    Path(path).write_text("\n".join(lines) + "\n")


def run_cli(*arguments, env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unexpected output line: {line!r}"
        figures[match.group(1)] = None if match.group(2) == "failed" else float(match.group(2))
    return done.returncode, figures, done.stderr


# ---------------------------------------------------------------------------
# Reader and sequences
# ---------------------------------------------------------------------------

def test_reads_ngspice_complex_columns():
    waves = measure.Waveforms(CASES / "measure_rc_ladder_ac.txt", "frequency")
    s = 2j * np.pi * waves.scale
    r1 = r2 = 1e3
    c1, c2 = 100e-12, 10e-12
    branch = r2 + 1 / (s * c2)
    out0 = 1 / (1 + r1 * (s * c1 + 1 / branch))
    out90 = out0 / (s * c2) / branch
    assert np.allclose(waves("out0", "complex"), out0, rtol=1e-6)
    assert np.allclose(waves("v(out90)", "complex"), out90, rtol=1e-6)


def test_sequences_follow_phase_order():
    amplitude = 0.7 * np.exp(0.4j)
    forward = four_phase(amplitude, 0)
    assert forward[1] == pytest.approx(-1j * amplitude)
    assert measure.positive_sequence(*forward) == pytest.approx(amplitude)
    assert abs(measure.negative_sequence(*forward)) < 1e-12

    # out90 and out270 exchanged turn S+ into S-
    swapped = [forward[0], forward[3], forward[2], forward[1]]
    assert abs(measure.positive_sequence(*swapped)) < 1e-12
    assert measure.negative_sequence(*swapped) == pytest.approx(amplitude)


def test_time_phasors_take_in90_as_lagging():
    time = np.arange(1000) * 1e-9
    pads = [np.cos(W0 * time - np.radians(k)) for k in PHASES]
    phasors = [measure.harmonic_phasors(time, pad, F0, 1)[1][0] for pad in pads]
    assert abs(measure.positive_sequence(*phasors)) == pytest.approx(1, abs=1e-9)
    assert abs(measure.negative_sequence(*phasors)) < 1e-9


def test_missing_file_fails(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    (tmp_path / "ac_neg.txt").unlink()
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.measure_ac(tmp_path)


def test_missing_column_fails(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    edit_line(tmp_path / "ac_pos.txt", 0, "v(out180)", "v(outx)  ", count=-1)
    with pytest.raises(measure.MeasureError, match="no column out180"):
        measure.measure_ac(tmp_path)


@pytest.mark.parametrize("old, new", [
    ("e+05 ", "e+0x "),
    ("e+05 ", "e+05 1.0 "),
    ("1.00000000e+05", "nan"),
])
def test_garbled_line_fails(tmp_path, old, new):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    edit_line(tmp_path / "ac_neg.txt", 1, old, new)
    with pytest.raises(measure.MeasureError):
        measure.measure_ac(tmp_path)


def test_header_missing_fails(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    lines = (tmp_path / "ac_pos.txt").read_text().splitlines()
    (tmp_path / "ac_pos.txt").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="header"):
        measure.measure_ac(tmp_path)


def test_real_column_where_complex_expected_fails(tmp_path):
    write_wrdata(tmp_path / "ac_pos.txt", "frequency", FREQ,
                 [(f"v(out{k})", np.abs(v)) for k, v in zip(PHASES, four_phase(1 + 0 * FREQ, 0))])
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ, name="spare")
    (tmp_path / "spare_neg.txt").rename(tmp_path / "ac_neg.txt")
    with pytest.raises(measure.MeasureError, match="not complex"):
        measure.measure_ac(tmp_path)


# ---------------------------------------------------------------------------
# ac and mc
# ---------------------------------------------------------------------------

def test_ac_first_cut_filter(tmp_path):
    zeros = np.array([0.352e6, 1.96e6, 10.92e6])
    poles = np.array([0.257e6, 1.96e6, 14.93e6])

    def stages(freq, sign):
        freq = np.asarray(freq, dtype=float)[..., None]
        each = np.sqrt(zeros / poles) * (1 + sign * freq / zeros) / (1 + 1j * freq / poles)
        return np.prod(each, axis=-1)

    # reference on a dense grid
    dense = np.geomspace(0.3e6, 13e6, 100001)
    irr = 20 * np.log10(np.abs(stages(dense, 1) / stages(dense, -1)))
    gain = 20 * np.log10(np.abs(stages(dense, 1)))

    for sign, name in ((1, "ac_pos.txt"), (-1, "ac_neg.txt")):
        plus, minus = (stages(FREQ, 1), 0 * FREQ) if sign > 0 else (0 * FREQ, stages(FREQ, -1))
        write_wrdata(tmp_path / name, "frequency", FREQ,
                     [(f"v(out{k})", v) for k, v in zip(PHASES, four_phase(plus, minus))])
    figures = measure.measure_ac(tmp_path)
    assert figures["irr_min_db"] == pytest.approx(irr.min(), abs=0.05)
    assert figures["irr_2mhz_db"] == pytest.approx(20 * np.log10(np.abs(stages(2e6, 1) / stages(2e6, -1))), abs=0.05)
    assert figures["gain_2mhz_db"] == pytest.approx(20 * np.log10(np.abs(stages(2e6, 1))), abs=0.01)
    assert figures["ripple_db"] == pytest.approx(gain.max() - gain.min(), abs=0.02)


def test_ac_worst_at_upper_edge(tmp_path):
    octave = np.log10(FREQ / 1e6)
    write_ac(tmp_path, 1 + 0.5 * octave, 45 - 10 * octave)
    figures = measure.measure_ac(tmp_path)
    assert figures["irr_min_db"] == pytest.approx(45 - 10 * math.log10(13), abs=0.01)
    assert figures["irr_min_mhz"] == pytest.approx(13)
    assert figures["irr_2mhz_db"] == pytest.approx(45 - 10 * math.log10(2), abs=0.01)
    assert figures["gain_2mhz_db"] == pytest.approx(1 + 0.5 * math.log10(2), abs=1e-4)
    assert figures["ripple_db"] == pytest.approx(0.5 * math.log10(13 / 0.3), abs=1e-4)


def test_ac_worst_at_lower_edge(tmp_path):
    octave = np.log10(FREQ / 1e6)
    write_ac(tmp_path, 0 * FREQ, 45 + 10 * octave)
    figures = measure.measure_ac(tmp_path)
    assert figures["irr_min_db"] == pytest.approx(45 + 10 * math.log10(0.3), abs=0.01)
    assert figures["irr_min_mhz"] == pytest.approx(0.3)
    assert figures["ripple_db"] == pytest.approx(0, abs=1e-6)


def test_ac_worst_inside_band(tmp_path):
    centre = FREQ[30]
    write_ac(tmp_path, 0 * FREQ, 35 + 20 * np.abs(np.log10(FREQ / centre)))
    figures = measure.measure_ac(tmp_path)
    assert figures["irr_min_db"] == pytest.approx(35, abs=1e-4)
    assert figures["irr_min_mhz"] == pytest.approx(centre / 1e6, rel=1e-6)


def test_ac_swapped_files_fail(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    assert measure.measure_ac(tmp_path)["irr_min_db"] == pytest.approx(40, abs=1e-4)
    (tmp_path / "ac_pos.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "ac_neg.txt").rename(tmp_path / "ac_pos.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "ac_neg.txt")
    with pytest.raises(measure.MeasureError, match="did not act"):
        measure.measure_ac(tmp_path)


def test_ac_same_drive_twice_fails(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    (tmp_path / "ac_neg.txt").write_text((tmp_path / "ac_pos.txt").read_text())
    with pytest.raises(measure.MeasureError, match="did not act"):
        measure.measure_ac(tmp_path)


def test_ac_swapped_quadrature_outputs_fail(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    swap_columns(tmp_path / "ac_pos.txt", "v(out90) ", "v(out270)")
    with pytest.raises(measure.MeasureError, match="did not act"):
        measure.measure_ac(tmp_path)


def test_ac_quadrature_outputs_swapped_in_both_runs(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    for name in ("ac_pos.txt", "ac_neg.txt"):
        swap_columns(tmp_path / name, "v(out90) ", "v(out270)")
    figures = measure.measure_ac(tmp_path)
    assert figures["gain_2mhz_db"] == pytest.approx(20 * math.log10(0.05), abs=1e-4)
    assert figures["irr_min_db"] == pytest.approx(20 * math.log10(0.05 / 0.03), abs=1e-4)


def test_ac_band_outside_sweep_fails(tmp_path):
    write_ac(tmp_path, 0 * FREQ[20:], 40 + 0 * FREQ[20:], freq=FREQ[20:])
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.measure_ac(tmp_path)


def test_ac_unequal_sweeps_fail(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ, freq=FREQ * 1.01, name="spare")
    (tmp_path / "spare_neg.txt").replace(tmp_path / "ac_neg.txt")
    with pytest.raises(measure.MeasureError, match="different frequencies"):
        measure.measure_ac(tmp_path)


def write_sample(folder, irr_offset=0, pad_irr_db=None, band_irr_db=None):
    """The files of one mismatch sample of bench/mc.sp: response, pads and narrow settings."""
    write_ac(folder, 0 * FREQ, 45 + irr_offset - 10 * np.log10(FREQ / 1e6))
    write_pads(folder, pad_irr_db)
    write_bands(folder, irr_db=band_irr_db)


@pytest.mark.parametrize("offset, passed", [(0, 1), (-6, 0)])
def test_mc_pass_flag(tmp_path, offset, passed):
    write_sample(tmp_path, irr_offset=offset)
    figures = measure.measure_mc(tmp_path)
    assert figures["irr_min_db"] == pytest.approx(45 + offset - 10 * math.log10(13), abs=0.01)
    assert figures["irr_pass"] == passed


@pytest.mark.parametrize("reading, band_db, passes", [(36.0, 39.0, (1.0, 1.0)), (34.0, 39.0, (0.0, 1.0)),
                                                      (36.0, 34.0, (1.0, 0.0))])
def test_mc_flags_each_from_its_own_run(tmp_path, reading, band_db, passes):
    """function_pass from the pads' tap 3 and band_pass from the narrow
    settings, each moved alone, beside the response's irr_pass."""
    write_sample(tmp_path, pad_irr_db={3: reading}, band_irr_db=lambda setting, freq: band_db + 0 * freq)
    figures = measure.measure_mc(tmp_path)
    assert (figures["function_pass"], figures["band_pass"]) == passes
    assert figures["tap3_irr_pad_db"] == pytest.approx(reading, abs=1e-4)
    assert figures["setting2_irr_min_db"] == pytest.approx(band_db, abs=1e-4)
    assert figures["irr_error_db"] == pytest.approx(abs(reading - PAD_DIRECT_DB[3]), abs=1e-4)
    assert figures["irr_pass"] == 1.0


@pytest.mark.parametrize("name", ["ac_neg.txt", "pads_tap2_swap.txt", "bands_3_pos.txt"])
def test_mc_missing_file_of_any_run_fails(tmp_path, name):
    write_sample(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.measure_mc(tmp_path)


# ---------------------------------------------------------------------------
# bands, and the narrow settings of a mismatch sample
# ---------------------------------------------------------------------------

NARROW = {1: (0.5e6, 1.5e6), 2: (1e6, 3e6), 3: (2e6, 6e6), 4: (4e6, 12e6)}

# zeros and poles of stages 1 to 3 in each narrow setting (design/bands.py)
NARROW_ZEROS = {1: (1.434e6, 0.8997e6, 0.5419e6), 2: (2.868e6, 1.799e6, 1.084e6),
                3: (5.736e6, 3.599e6, 2.168e6), 4: (11.47e6, 7.198e6, 4.335e6)}
NARROW_POLES = {1: (4.242e6, 0.9681e6, 0.2029e6), 2: (9.358e6, 1.855e6, 0.4354e6),
                3: (16.91e6, 3.928e6, 0.8136e6), 4: (35.02e6, 8.086e6, 1.579e6)}


def narrow_sweep(setting, points=60):
    low, high = NARROW[setting]
    return np.geomspace(low / 1.03, high * 1.03, points)


def write_bands(folder, gain_db=None, irr_db=None):
    """Each setting's files from gain_db(setting, freq) and irr_db(setting, freq)."""
    gain_db = gain_db or (lambda setting, freq: 0 * freq)
    irr_db = irr_db or (lambda setting, freq: 40 + 0 * freq)
    for setting in NARROW:
        freq = narrow_sweep(setting)
        write_ac(folder, gain_db(setting, freq), irr_db(setting, freq), freq=freq, name=f"bands_{setting}")


def narrow_stages(setting, freq, sign):
    zeros, poles = np.array(NARROW_ZEROS[setting]), np.array(NARROW_POLES[setting])
    freq = np.asarray(freq, dtype=float)[..., None]
    each = np.sqrt(zeros / poles) * (1 + sign * freq / zeros) / (1 + 1j * freq / poles)
    return np.prod(each, axis=-1)


def test_bands_three_stage_filter(tmp_path):
    for setting in NARROW:
        freq = np.geomspace(NARROW[setting][0] / 1.03, NARROW[setting][1] * 1.03, 50)
        for sign, name in ((1, "pos"), (-1, "neg")):
            plus, minus = ((narrow_stages(setting, freq, 1), 0 * freq) if sign > 0
                           else (0 * freq, narrow_stages(setting, freq, -1)))
            write_wrdata(tmp_path / f"bands_{setting}_{name}.txt", "frequency", freq,
                         [(f"v(out{k})", v) for k, v in zip(PHASES, four_phase(plus, minus))])
    figures = measure.measure_bands(tmp_path)

    for setting, band in NARROW.items():
        dense = np.geomspace(*band, 100001)
        irr = 20 * np.log10(np.abs(narrow_stages(setting, dense, 1) / narrow_stages(setting, dense, -1)))
        gain = 20 * np.log10(np.abs(narrow_stages(setting, dense, 1)))
        assert figures[f"setting{setting}_irr_min_db"] == pytest.approx(irr.min(), abs=0.1)
        assert figures[f"setting{setting}_irr_min_mhz"] == pytest.approx(dense[np.argmin(irr)] / 1e6, rel=0.03)
        assert figures[f"setting{setting}_ripple_db"] == pytest.approx(np.ptp(gain), abs=0.01)
        assert 35 < irr.min() < 50


def test_bands_each_setting_read_from_its_own_files(tmp_path):
    write_bands(tmp_path, gain_db=lambda setting, freq: 0.1 * setting * np.log10(freq / 1e6),
                irr_db=lambda setting, freq: 36 + 2 * setting + 0 * freq)
    figures = measure.measure_bands(tmp_path)
    for setting, (low, high) in NARROW.items():
        assert figures[f"setting{setting}_irr_min_db"] == pytest.approx(36 + 2 * setting, abs=1e-4)
        assert figures[f"setting{setting}_ripple_db"] == pytest.approx(0.1 * setting * math.log10(high / low),
                                                                       abs=1e-4)
    assert set(figures) == {f"setting{setting}_{name}" for setting in NARROW
                            for name in ("irr_min_db", "irr_min_mhz", "ripple_db")}


@pytest.mark.parametrize("slope, edge", [(-10, 1), (10, 0)])
def test_bands_worst_at_either_edge(tmp_path, slope, edge):
    write_bands(tmp_path, irr_db=lambda setting, freq: 45 + slope * np.log10(freq / 1e6))
    figures = measure.measure_bands(tmp_path)
    for setting, band in NARROW.items():
        assert figures[f"setting{setting}_irr_min_db"] == pytest.approx(45 + slope * math.log10(band[edge] / 1e6),
                                                                        abs=0.01)
        assert figures[f"setting{setting}_irr_min_mhz"] == pytest.approx(band[edge] / 1e6)


def test_bands_worst_inside_band_and_sweep_margin_ignored(tmp_path):
    # a deep dip on the first and last points of the sweep, beyond the band, must not count
    def irr(setting, freq):
        low, high = NARROW[setting]
        values = 37 + 20 * np.abs(np.log10(freq / math.sqrt(low * high)))
        values[[0, -1]] = 10.0
        return values

    write_bands(tmp_path, irr_db=irr)
    figures = measure.measure_bands(tmp_path)
    for setting, (low, high) in NARROW.items():
        assert figures[f"setting{setting}_irr_min_db"] == pytest.approx(37, abs=0.1)
        assert figures[f"setting{setting}_irr_min_mhz"] == pytest.approx(math.sqrt(low * high) / 1e6, rel=0.03)


def test_bands_swapped_drive_fails(tmp_path):
    write_bands(tmp_path)
    (tmp_path / "bands_3_pos.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "bands_3_neg.txt").rename(tmp_path / "bands_3_pos.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "bands_3_neg.txt")
    with pytest.raises(measure.MeasureError, match="did not act"):
        measure.measure_bands(tmp_path)


def test_bands_swapped_quadrature_outputs_fail(tmp_path):
    write_bands(tmp_path)
    swap_columns(tmp_path / "bands_2_pos.txt", "v(out90) ", "v(out270)")
    with pytest.raises(measure.MeasureError, match="did not act"):
        measure.measure_bands(tmp_path)


@pytest.mark.parametrize("name", [f"bands_{setting}_{sign}.txt" for setting in NARROW for sign in ("pos", "neg")])
def test_bands_missing_file_fails(tmp_path, name):
    write_bands(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.measure_bands(tmp_path)


def test_bands_garbled_file_fails(tmp_path):
    write_bands(tmp_path)
    shutil.copy(CASES / "bands_garbled.txt", tmp_path / "bands_4_neg.txt")
    with pytest.raises(measure.MeasureError, match="unparsed line"):
        measure.measure_bands(tmp_path)


@pytest.mark.parametrize("setting", list(NARROW))
def test_bands_sweep_short_of_band_fails(tmp_path, setting):
    write_bands(tmp_path)
    low, high = NARROW[setting]
    freq = np.geomspace(low * 1.01, high * 1.03, 60)
    write_ac(tmp_path, 0 * freq, 40 + 0 * freq, freq=freq, name=f"bands_{setting}")
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.measure_bands(tmp_path)


def test_bands_settings_with_one_sweep_swapped_fail(tmp_path):
    write_bands(tmp_path)
    for sign in ("pos", "neg"):
        (tmp_path / f"bands_1_{sign}.txt").write_text((tmp_path / f"bands_4_{sign}.txt").read_text())
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.measure_bands(tmp_path)


@pytest.mark.parametrize("low_setting", list(NARROW))
@pytest.mark.parametrize("low_db, passed", [(34.9, 0.0), (35.1, 1.0)])
def test_bands_mc_pass_needs_every_setting(tmp_path, low_setting, low_db, passed):
    write_bands(tmp_path, irr_db=lambda setting, freq: (low_db if setting == low_setting else 44) + 0 * freq)
    figures = measure.measure_bands_mc(tmp_path)
    assert figures["band_pass"] == passed
    assert figures[f"setting{low_setting}_irr_min_db"] == pytest.approx(low_db, abs=1e-4)


def test_bands_mc_pass_at_most_one(tmp_path):
    write_bands(tmp_path, irr_db=lambda setting, freq: 70 - 20 * setting + 0 * freq)
    assert measure.measure_bands_mc(tmp_path)["band_pass"] == 0.0


def test_cli_bands_missing_file_prints_no_figure(tmp_path):
    write_sample(tmp_path)
    (tmp_path / "bands_2_neg.txt").unlink()
    for kind in ("bands", "mc"):
        code, figures, error = run_cli(kind, tmp_path)
        assert code == 1
        assert figures == {}
        assert "not found" in error


def test_cli_mc_from_signoff_dir(tmp_path):
    write_sample(tmp_path, band_irr_db=lambda setting, freq: 39 + 0 * freq)
    code, figures, _ = run_cli("mc", env_dir=tmp_path)
    assert code == 0
    assert (figures["irr_pass"], figures["function_pass"], figures["band_pass"]) == (1.0, 1.0, 1.0)
    assert figures["setting3_irr_min_db"] == pytest.approx(39, abs=1e-4)


@pytest.mark.parametrize("kind", ["bands_mc", "pads_mc"])
def test_cli_kinds_of_the_merged_mismatch_bench_are_gone(tmp_path, kind):
    write_sample(tmp_path)
    code, figures, error = run_cli(kind, tmp_path)
    assert (code, figures) == (2, {})
    assert "invalid choice" in error


# ---------------------------------------------------------------------------
# pads
# ---------------------------------------------------------------------------

PAD_DIRECT_DB = {1: 3.0, 2: 40.0, 3: 46.0}


def write_pads(folder, pad_irr_db=None, freq=F0, shown=None):
    """Stage t rejects its image by PAD_DIRECT_DB[t]; the pads show stage shown[t] and read pad_irr_db[t]."""
    pad_irr_db = {**PAD_DIRECT_DB, **(pad_irr_db or {})}
    shown = shown or {}
    spot = np.array([freq])
    for tap, stage in TOP_STAGES.items():
        source = shown.get(tap, tap)
        gain = {1: 0.9, 2: 1.1, 3: 0.8}
        runs = {}
        for name in ("pos", "neg", "swap"):
            stages = {}
            for number, prefix in TOP_STAGES.items():
                image = gain[number] / 10 ** (PAD_DIRECT_DB[number] / 20)
                stages[prefix] = {"pos": (gain[number], 0.02), "neg": (0.05, image),
                                  "swap": (0.04, 0.1)}[name]
            pad_image = gain[source] / 10 ** (pad_irr_db[tap] / 20)
            stages["pad"] = {"pos": (gain[source] / 2, 0.01), "neg": (0.02, 0.03),
                             "swap": (0.02, pad_image / 2)}[name]
            runs[name] = stages
        for name, plan in runs.items():
            columns = []
            for prefix, (plus, minus) in plan.items():
                phasors = four_phase(plus * np.exp(0.7j) + 0 * spot, minus * np.exp(-0.2j))
                columns += [(f"v({prefix}{k})" if prefix in ("pad", "out") else f"{prefix}{k}", v)
                            for k, v in zip(PHASES, phasors)]
            write_wrdata(Path(folder) / f"pads_tap{tap}_{name}.txt", "frequency", spot, columns)


def test_pads_every_tap(tmp_path):
    write_pads(tmp_path)
    figures = measure.measure_pads(tmp_path)
    for tap, direct in PAD_DIRECT_DB.items():
        assert figures[f"tap{tap}_irr_direct_db"] == pytest.approx(direct, abs=1e-4)
        assert figures[f"tap{tap}_irr_pad_db"] == pytest.approx(direct, abs=1e-4)
    assert figures["irr_error_db"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("tap, pad_irr_db", [(3, 47.5), (3, 44.8), (2, 37.0), (1, 4.5)])
def test_pads_error_both_signs(tmp_path, tap, pad_irr_db):
    write_pads(tmp_path, {tap: pad_irr_db})
    figures = measure.measure_pads(tmp_path)
    assert figures[f"tap{tap}_irr_pad_db"] == pytest.approx(pad_irr_db, abs=1e-4)
    assert figures["irr_error_db"] == pytest.approx(abs(pad_irr_db - PAD_DIRECT_DB[tap]), abs=1e-4)


@pytest.mark.parametrize("errors, worst", [((1.5, 0.0, 0.5), 1), ((0.5, 0.0, 1.5), 3), ((0.2, 0.9, 0.4), 2)])
def test_pads_worst_tap(tmp_path, errors, worst):
    write_pads(tmp_path, {tap: PAD_DIRECT_DB[tap] + error for tap, error in zip((1, 2, 3), errors)})
    figures = measure.measure_pads(tmp_path)
    assert figures["irr_error_db"] == pytest.approx(errors[worst - 1], abs=1e-4)
    assert [figures[f"tap{tap}_irr_error_db"] for tap in (1, 2, 3)] == pytest.approx(errors, abs=1e-4)


def test_pads_crossed_taps_fail_by_value(tmp_path):
    # tap 1 and tap 2 show each other's stage at the pads
    write_pads(tmp_path, {1: 40.0, 2: 3.0}, shown={1: 2, 2: 1})
    figures = measure.measure_pads(tmp_path)
    assert figures["irr_error_db"] == pytest.approx(37.0, abs=1e-4)


@pytest.mark.parametrize("reading, passed", [(36.0, 1.0), (34.0, 0.0), (17.5, 0.0), (70.0, 1.0)])
def test_pads_mc_function_pass(tmp_path, reading, passed):
    # the tester's tap 3 reading against 35 dB, the direct figure left as it is
    write_pads(tmp_path, {3: reading})
    figures = measure.measure_pads_mc(tmp_path)
    assert figures["tap3_irr_pad_db"] == pytest.approx(reading, abs=1e-4)
    assert figures["function_pass"] == passed


def test_pads_mc_swap_that_did_not_act_has_no_pass(tmp_path):
    write_pads(tmp_path)
    (tmp_path / "pads_tap3_swap.txt").write_text((tmp_path / "pads_tap3_pos.txt").read_text())
    assert measure.measure_pads_mc(tmp_path)["function_pass"] is None


def test_pads_swap_that_did_not_act_fails(tmp_path):
    write_pads(tmp_path)
    (tmp_path / "pads_tap2_swap.txt").write_text((tmp_path / "pads_tap2_pos.txt").read_text())
    figures = measure.measure_pads(tmp_path)
    assert figures["tap2_irr_error_db"] is None and figures["irr_error_db"] is None
    assert figures["tap3_irr_error_db"] == pytest.approx(0, abs=1e-4)


def test_pads_negative_drive_that_did_not_act_fails(tmp_path):
    write_pads(tmp_path)
    (tmp_path / "pads_tap1_neg.txt").write_text((tmp_path / "pads_tap1_pos.txt").read_text())
    with pytest.raises(measure.MeasureError, match="pads_tap1_neg.txt"):
        measure.measure_pads(tmp_path)


def test_pads_without_spot_row_fail(tmp_path):
    write_pads(tmp_path, freq=1e6)
    with pytest.raises(measure.MeasureError, match="no single row"):
        measure.measure_pads(tmp_path)


@pytest.mark.parametrize("name", ["pads_tap1_swap.txt", "pads_tap2_neg.txt", "pads_tap3_pos.txt"])
def test_pads_missing_file_fails(tmp_path, name):
    write_pads(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.measure_pads(tmp_path)


def test_pads_missing_stage_column_fails(tmp_path):
    write_pads(tmp_path)
    edit_line(tmp_path / "pads_tap2_pos.txt", 0, "y2_180", "y2_181", count=2)
    with pytest.raises(measure.MeasureError, match="no column y2_180"):
        measure.measure_pads(tmp_path)


# ---------------------------------------------------------------------------
# thd
# ---------------------------------------------------------------------------

def write_thd(folder, hd2_dbc, hd3_dbc, pins_mv=(150, 150, 150, 150), step=1e-9, stop=10e-6,
              ramps_mv_per_us=(0, 0, 0, 0), setting=0):
    """The run of one setting as given, the other setting's clean."""
    other = 1 - setting
    write_thd_run(Path(folder) / f"thd_setting{other}.txt", -200, -200, (150.5,) * 4, step, stop, (0, 0, 0, 0))
    write_thd_run(Path(folder) / f"thd_setting{setting}.txt", hd2_dbc, hd3_dbc, pins_mv, step, stop,
                  ramps_mv_per_us)


def write_thd_run(path, hd2_dbc, hd3_dbc, pins_mv, step, stop, ramps_mv_per_us):
    time = np.arange(round(stop / step) + 1) * step
    columns = []
    for k, pin in zip(PHASES, pins_mv):
        columns.append((f"v(in{k})", 0.6 + pin * 1e-3 * np.cos(W0 * time - np.radians(k))))

    # heavy distortion before the window must not reach the figures
    early = np.where(time < 7.5e-6, 0.2, 0.0)
    for index, k in enumerate(PHASES):
        angle = W0 * time - np.radians(k) + np.pi - 0.3
        second = 10 ** (np.atleast_1d(hd2_dbc)[index % np.size(hd2_dbc)] / 20) + early
        third = 10 ** (np.atleast_1d(hd3_dbc)[index % np.size(hd3_dbc)] / 20)
        wave = np.cos(angle) + second * np.cos(2 * angle + 0.5) + third * np.cos(3 * angle - 1.1)
        ramp = ramps_mv_per_us[index] * 1e-3 * time / 1e-6
        columns.append((f"v(out{k})", 0.55 + 0.12 * wave + ramp))
    write_wrdata(path, "time", time, columns)


def test_thd_pure_hd2(tmp_path):
    write_thd(tmp_path, -40, -90)
    figures = measure.measure_thd(tmp_path)
    assert figures["thd_dbc"] == pytest.approx(-40, abs=0.1)
    assert figures["thd_diff_dbc"] == pytest.approx(-90, abs=0.1)
    assert figures["pin_min_mv"] == pytest.approx(150, abs=0.01)


def test_thd_pure_hd3(tmp_path):
    write_thd(tmp_path, -200, -46)
    figures = measure.measure_thd(tmp_path)
    assert figures["thd_dbc"] == pytest.approx(-46, abs=0.1)
    assert figures["thd_diff_dbc"] == pytest.approx(-46, abs=0.1)


@pytest.mark.parametrize("hd2", [(-40, -50, -50, -50), (-50, -50, -50, -40)])
def test_thd_worst_output(tmp_path, hd2):
    write_thd(tmp_path, hd2, -90)
    assert measure.measure_thd(tmp_path)["thd_dbc"] == pytest.approx(-40, abs=0.1)


@pytest.mark.parametrize("hd3", [(-60, -66, -60, -66), (-66, -60, -66, -60)])
def test_thd_worst_differential_pair(tmp_path, hd3):
    write_thd(tmp_path, -200, hd3)
    assert measure.measure_thd(tmp_path)["thd_diff_dbc"] == pytest.approx(-60, abs=0.1)


@pytest.mark.parametrize("pins", [(149, 150, 151, 150), (150, 151, 150, 149)])
def test_thd_least_pin(tmp_path, pins):
    write_thd(tmp_path, -40, -60, pins_mv=pins)
    assert measure.measure_thd(tmp_path)["pin_min_mv"] == pytest.approx(149, abs=0.01)


def test_thd_low_pin_fails_with_figure(tmp_path):
    write_thd(tmp_path, -40, -60, pins_mv=(150, 140, 150, 150))
    with pytest.raises(measure.LimitMissed) as missed:
        measure.measure_thd(tmp_path)
    assert missed.value.figures["pin_min_mv"] == pytest.approx(140, abs=0.01)


@pytest.mark.parametrize("window_us", [12.0, 2.1, 1.5])
def test_thd_bad_window_fails(tmp_path, window_us):
    write_thd(tmp_path, -40, -60)
    with pytest.raises(measure.MeasureError):
        measure.measure_thd(tmp_path, window_us=window_us)


def test_thd_settled_outputs_do_not_drift(tmp_path):
    write_thd(tmp_path, -40, -60)
    assert measure.measure_thd(tmp_path)["drift_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("ramps, drift", [
    ((0.2, 0, 0, -0.1), 0.3),
    ((0.1, 0, 0, -0.2), -0.3),
    ((0, -0.05, 0.2, 0), 0.3),
])
def test_thd_drift_of_the_worst_output(tmp_path, ramps, drift):
    # first and last of four periods are centred 1.5 us apart
    write_thd(tmp_path, -40, -60, ramps_mv_per_us=ramps)
    figures = measure.measure_thd(tmp_path)
    assert figures["drift_mv"] == pytest.approx(drift, abs=1e-6)
    assert figures["thd_dbc"] == pytest.approx(-40, abs=0.1)


def test_thd_unequal_steps_fail(tmp_path):
    write_thd(tmp_path, -40, -60)
    edit_line(tmp_path / "thd_setting0.txt", 5, "4.00000000e-09", "4.50000000e-09")
    with pytest.raises(measure.MeasureError, match="unequal"):
        measure.measure_thd(tmp_path)


def test_thd_missing_output_fails(tmp_path):
    write_thd(tmp_path, -40, -60)
    edit_line(tmp_path / "thd_setting0.txt", 0, "v(out270)", "v(outx)  ", count=-1)
    with pytest.raises(measure.MeasureError, match="no column out270"):
        measure.measure_thd(tmp_path)


@pytest.mark.parametrize("setting", [0, 1])
def test_thd_worst_of_the_settings(tmp_path, setting):
    write_thd(tmp_path, -43, -70, pins_mv=(149, 150, 150, 150), setting=setting)
    figures = measure.measure_thd(tmp_path)
    assert figures["thd_dbc"] == pytest.approx(-43, abs=0.1)
    assert figures["thd_diff_dbc"] == pytest.approx(-70, abs=0.1)
    assert figures["pin_min_mv"] == pytest.approx(149, abs=0.01)
    assert figures[f"setting{setting}_thd_dbc"] == pytest.approx(-43, abs=0.1)
    assert figures[f"setting{1 - setting}_thd_dbc"] < -150
    assert figures[f"setting{1 - setting}_pin_min_mv"] == pytest.approx(150.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(-41, -47), (-47, -41)])
def test_thd_unequal_settings_in_both_orders(tmp_path, first, second):
    write_thd_run(tmp_path / "thd_setting0.txt", first, -90, (150,) * 4, 1e-9, 10e-6, (0, 0, 0, 0))
    write_thd_run(tmp_path / "thd_setting1.txt", second, -90, (150,) * 4, 1e-9, 10e-6, (0, 0, 0, 0))
    figures = measure.measure_thd(tmp_path)
    assert figures["thd_dbc"] == pytest.approx(-41, abs=0.1)
    assert figures["setting0_thd_dbc"] == pytest.approx(first, abs=0.1)
    assert figures["setting1_thd_dbc"] == pytest.approx(second, abs=0.1)


@pytest.mark.parametrize("setting", [0, 1])
def test_thd_drift_of_either_setting(tmp_path, setting):
    write_thd(tmp_path, -40, -60, ramps_mv_per_us=(0, 0, -0.2, 0), setting=setting)
    figures = measure.measure_thd(tmp_path)
    assert figures["drift_mv"] == pytest.approx(-0.3, abs=1e-6)
    assert figures[f"setting{1 - setting}_drift_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("setting", [0, 1])
def test_thd_low_pin_in_either_setting_fails(tmp_path, setting):
    write_thd(tmp_path, -40, -60, pins_mv=(150, 150, 146, 150), setting=setting)
    with pytest.raises(measure.LimitMissed) as missed:
        measure.measure_thd(tmp_path)
    assert missed.value.figures["pin_min_mv"] == pytest.approx(146, abs=0.01)


@pytest.mark.parametrize("name", ["thd_setting0.txt", "thd_setting1.txt"])
def test_thd_missing_setting_fails(tmp_path, name):
    write_thd(tmp_path, -40, -60)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.measure_thd(tmp_path)


def test_cli_thd_missing_setting_prints_no_figure(tmp_path):
    write_thd(tmp_path, -40, -60)
    (tmp_path / "thd_setting1.txt").unlink()
    code, figures, error = run_cli("thd", tmp_path)
    assert code == 1
    assert figures == {}
    assert "not found" in error


# ---------------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------------

def write_noise(folder):
    spectrum = 1e5 * 10 ** (np.arange(22) / 7)
    write_wrdata(Path(folder) / "noise.txt", "frequency", spectrum,
                 [("onoise_spectrum", 50e-9 * (spectrum / 1e6) ** -0.5)])
    phasors = four_phase(1.25 * np.exp(-1j * FREQ / 3e6), 0.4 + 0 * FREQ)
    write_wrdata(Path(folder) / "ac_pos.txt", "frequency", FREQ,
                 [(f"v(out{k})", v) for k, v in zip(PHASES, phasors)])


def test_noise_referred_with_positive_sequence(tmp_path):
    write_noise(tmp_path)
    figures = measure.measure_noise(tmp_path)
    assert figures["vn_in_nv"] == pytest.approx(50 / math.sqrt(2) / 1.25, rel=1e-5)


def test_noise_missing_file_fails(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.measure_noise(tmp_path)


# ---------------------------------------------------------------------------
# startup
# ---------------------------------------------------------------------------

STARTUP_NAMES = ["vcm"] + [f"y{stage}_{k}" for stage in (1, 2, 3) for k in PHASES]


def write_startup(folder, late=None, drift=None, flat=False, ramp="1u", scale=1.0, setting=0):
    time = np.arange(10001) * 2e-9
    columns = []
    for name in STARTUP_NAMES:
        tau = (0.2e-6 if name == "vcm" else 0.3e-6) * scale
        wave = 0.6 * (1 - np.exp(-time / tau))
        if name == late:
            wave = wave + 0.05 * np.exp(-(time - 2e-6) / 1e-6)
        if name == drift:
            wave = wave + 0.015 * np.clip((time - 19e-6) / 1e-6, 0, 1)
        columns.append((f"v({name})", 0.6 + 0 * time if flat else wave))
    write_wrdata(Path(folder) / f"startup_setting{setting}_{ramp}.txt", "time", time, columns)


def write_startups(folder, slow=None, fast=None, setting=0):
    """The 1 us ramp run of setting as given, the 10 ns one twice as fast
    unless given; the other setting settles sooner after either ramp."""
    write_startup(folder, setting=setting, **(slow or {}))
    write_startup(folder, ramp="10n", setting=setting, **(fast or {"scale": 0.5}))
    write_startup(folder, setting=1 - setting, scale=0.5)
    write_startup(folder, ramp="10n", setting=1 - setting, scale=0.25)


@pytest.mark.parametrize("late", ["vcm", "y3_270"])
def test_startup_latest_signal(tmp_path, late):
    write_startups(tmp_path, slow={"late": late})
    figures = measure.measure_startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(2 + math.log(5), abs=0.005)
    assert figures["settle_fast_us"] == pytest.approx(0.15 * math.log(60), abs=0.005)


def test_startup_fast_ramp_read_from_its_own_run(tmp_path):
    write_startups(tmp_path, fast={"late": "y2_0", "scale": 0.5})
    figures = measure.measure_startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(0.3 * math.log(60), abs=0.005)
    assert figures["settle_fast_us"] == pytest.approx(2 + math.log(5), abs=0.005)


def test_startup_without_tail(tmp_path):
    write_startups(tmp_path)
    assert measure.measure_startup(tmp_path)["settle_us"] == pytest.approx(0.3 * math.log(60), abs=0.005)


@pytest.mark.parametrize("slow, fast, failed", [
    ({"drift": "y2_90"}, None, "settle_us"),
    (None, {"drift": "vcm", "scale": 0.5}, "settle_fast_us"),
])
def test_startup_unsettled_fails(tmp_path, capsys, slow, fast, failed):
    write_startups(tmp_path, slow=slow, fast=fast)
    figures = measure.measure_startup(tmp_path)
    assert figures[failed] is None
    other = ({"settle_us", "settle_fast_us"} - {failed}).pop()
    assert figures[other] == pytest.approx(0.3 * math.log(60) * (0.5 if other == "settle_fast_us" else 1), abs=0.005)
    assert "unsettled" in capsys.readouterr().err


def test_cli_unsettled_startup_prints_failed(tmp_path):
    write_startups(tmp_path, fast={"drift": "y3_0", "scale": 0.5})
    code, figures, error = run_cli("startup", tmp_path)
    assert code == 0
    assert figures["settle_fast_us"] is None
    assert figures["settle_us"] == pytest.approx(0.3 * math.log(60), abs=0.005)
    assert "unsettled" in error


@pytest.mark.parametrize("slow, fast", [({"flat": True}, None), (None, {"flat": True})])
def test_startup_without_ramp_fails(tmp_path, slow, fast):
    write_startups(tmp_path, slow=slow, fast=fast)
    with pytest.raises(measure.MeasureError, match="ramp"):
        measure.measure_startup(tmp_path)


@pytest.mark.parametrize("name", [f"startup_setting{setting}_{ramp}.txt" for setting in (0, 1) for ramp in ("1u", "10n")])
def test_startup_missing_run_fails(tmp_path, name):
    write_startups(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.measure_startup(tmp_path)


def test_startup_missing_column_fails(tmp_path):
    write_startups(tmp_path)
    edit_line(tmp_path / "startup_setting0_10n.txt", 0, "v(y1_180)", "v(y1_18) ")
    with pytest.raises(measure.MeasureError, match="no column y1_180"):
        measure.measure_startup(tmp_path)


@pytest.mark.parametrize("setting", [0, 1])
def test_startup_latest_of_the_settings(tmp_path, setting):
    write_startups(tmp_path, slow={"late": "y2_180"}, fast={"late": "vcm", "scale": 0.5}, setting=setting)
    figures = measure.measure_startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(2 + math.log(5), abs=0.005)
    assert figures["settle_fast_us"] == pytest.approx(2 + math.log(5), abs=0.005)
    assert figures[f"setting{setting}_settle_us"] == pytest.approx(2 + math.log(5), abs=0.005)
    assert figures[f"setting{1 - setting}_settle_us"] == pytest.approx(0.15 * math.log(60), abs=0.005)
    assert figures[f"setting{1 - setting}_settle_fast_us"] == pytest.approx(0.075 * math.log(60), abs=0.005)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_startup_unequal_settings_in_both_orders(tmp_path, first, second):
    for setting, scale in ((0, first), (1, second)):
        write_startup(tmp_path, scale=scale, setting=setting)
        write_startup(tmp_path, ramp="10n", scale=scale / 2, setting=setting)
    figures = measure.measure_startup(tmp_path)
    assert figures["settle_us"] == pytest.approx(0.6 * math.log(60), abs=0.005)
    assert figures["settle_fast_us"] == pytest.approx(0.3 * math.log(60), abs=0.005)
    assert figures["setting0_settle_us"] == pytest.approx(0.3 * first * math.log(60), abs=0.005)


def test_startup_unsettled_narrow_setting_fails(tmp_path, capsys):
    write_startups(tmp_path, slow={"drift": "y1_0"}, setting=1)
    figures = measure.measure_startup(tmp_path)
    assert figures["settle_us"] is None
    assert figures["setting1_settle_us"] is None
    assert figures["setting0_settle_us"] == pytest.approx(0.15 * math.log(60), abs=0.005)
    assert "setting 1" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# top
# ---------------------------------------------------------------------------

TOP_WINDOWS = [(1, 0, 2e-6, 4e-6), (2, 0, 5e-6, 7e-6), (3, 0, 8e-6, 10e-6),
               (3, 1, 11e-6, 13e-6), (1, 1, 14e-6, 16e-6), (2, 1, 17e-6, 19e-6)]
PADS_OFF_WINDOW = (0, 0, 20e-6, 22e-6)
PADS_OFF_SCALE = 1e-3
ALL_WINDOWS = TOP_WINDOWS + [PADS_OFF_WINDOW]
TOP_STAGES = {1: "y1_", 2: "y2_", 3: "out"}
TOP_WANTED = {1: 0.030 * np.exp(0.5j), 2: 0.045 * np.exp(-1.1j), 3: 0.040 * np.exp(2.0j)}
TOP_IRR_DB = {1: 3.0, 2: 40.0, 3: 46.0}
TOP_STRAY = 0.001

# tap 3 in BAND 2, after the taps of setting 0
BAND_WINDOWS = [(3, 0, 24e-6, 26e-6), (3, 1, 27e-6, 29e-6)]
BAND_IRR_DB = 41.0


def stage_sequences(tap, swap, narrow=False):
    """S+ and S- of stage tap's outputs: the wanted signal at swap 0, its image at swap 1."""
    wanted = TOP_WANTED[tap]
    if swap == 0:
        return wanted, TOP_STRAY
    irr = BAND_IRR_DB if narrow and tap == 3 else TOP_IRR_DB[tap]
    return TOP_STRAY * 1j, abs(wanted) / 10 ** (irr / 20) * np.exp(0.3j)


def write_top(folder, windows=TOP_WINDOWS + [PADS_OFF_WINDOW], pads=None, stop=23e-6, step=4e-9,
              band_windows=(), band_pads=None):
    """Stages per stage_sequences in each window; pads[(tap, swap)] = (stage shown, S+ scale, S- scale).
    With tap 0 the pads show stage 3 at PADS_OFF_SCALE unless pads says otherwise. The band windows
    hold stage 3 at BAND_IRR_DB, and band_pads alters their pads as pads does."""
    time = np.arange(round(stop / step) + 1) * step
    plus = {name: np.zeros(time.shape, complex) for name in list(TOP_STAGES) + ["pad"]}
    minus = {name: np.zeros(time.shape, complex) for name in plus}
    for narrow, found, changed in ((False, windows, pads or {}), (True, band_windows, band_pads or {})):
        for tap, swap, start, end in found:
            inside = (time >= start - 0.5e-6) & (time <= end + 0.25e-6)
            for stage in TOP_STAGES:
                plus[stage][inside], minus[stage][inside] = stage_sequences(stage, swap, narrow)
            off = (3, PADS_OFF_SCALE, PADS_OFF_SCALE)
            shown, plus_scale, minus_scale = changed.get((tap, swap), (tap, 1, 1) if tap else off)
            plus_stage, minus_stage = stage_sequences(shown, swap, narrow)
            plus["pad"][inside], minus["pad"][inside] = plus_stage * plus_scale, minus_stage * minus_scale
    columns = []
    for name, prefix in [("pad", "pad")] + list(TOP_STAGES.items()):
        wave = [0.6 + np.real(v * np.exp(1j * W0 * time)) + 0.01 * np.cos(3 * W0 * time)
                for v in four_phase(plus[name], minus[name])]
        columns += [(f"v({prefix}{k})" if prefix in ("pad", "out") else f"{prefix}{k}", v)
                    for k, v in zip(PHASES, wave)]
    write_wrdata(Path(folder) / "top.txt", "time", time, columns)


def test_top_every_tap(tmp_path):
    write_top(tmp_path)
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert problems == []
    assert figures["irr_db"] == pytest.approx(46.0, abs=1e-3)
    for tap in TOP_STAGES:
        assert figures[f"tap{tap}_irr_db"] == pytest.approx(TOP_IRR_DB[tap], abs=1e-3)
        assert figures[f"tap{tap}_pad_mv"] == pytest.approx(abs(TOP_WANTED[tap]) * 1e3, abs=1e-3)
        assert figures[f"tap{tap}_amplitude_error_db"] == pytest.approx(0, abs=1e-4)
        assert figures[f"tap{tap}_irr_error_db"] == pytest.approx(0, abs=1e-4)


def test_top_band_reading(tmp_path):
    write_top(tmp_path, band_windows=BAND_WINDOWS, stop=30e-6)
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0, band_windows=BAND_WINDOWS)
    assert problems == []
    assert figures["band_irr_db"] == pytest.approx(BAND_IRR_DB, abs=1e-3)
    assert figures["irr_db"] == pytest.approx(46.0, abs=1e-3)
    assert figures["band_pad_mv"] == pytest.approx(40.0, abs=1e-3)
    assert figures["band_irr_error_db"] == pytest.approx(0, abs=1e-4)
    assert figures["band_amplitude_error_db"] == pytest.approx(0, abs=1e-4)


def test_top_band_windows_in_either_order(tmp_path):
    write_top(tmp_path, band_windows=BAND_WINDOWS, stop=30e-6)
    figures, _ = measure.measure_top(tmp_path, ALL_WINDOWS, 0, band_windows=BAND_WINDOWS[::-1])
    assert figures["band_irr_db"] == pytest.approx(BAND_IRR_DB, abs=1e-3)


def test_top_without_band_windows_has_no_band_figure(tmp_path):
    write_top(tmp_path)
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert problems == [] and "band_irr_db" not in figures


@pytest.mark.parametrize("windows, message", [
    (BAND_WINDOWS[:1], "no window of tap 3 swap 1"),
    (BAND_WINDOWS + BAND_WINDOWS[1:], "two windows"),
    ([(2, 0, 24e-6, 26e-6), BAND_WINDOWS[1]], "window of tap 2"),
])
def test_top_band_windows_wrong_fail(tmp_path, windows, message):
    write_top(tmp_path, band_windows=BAND_WINDOWS, stop=30e-6)
    with pytest.raises(measure.MeasureError, match=message):
        measure.measure_top(tmp_path, ALL_WINDOWS, 0, band_windows=windows)


@pytest.mark.parametrize("band_pads, error_db", [
    ({(3, 1): (3, 1, 0.5)}, 6.0206),
    ({(3, 1): (3, 1, 2.0)}, -6.0206),
])
def test_top_band_pad_image_off_by_two_fails(tmp_path, band_pads, error_db):
    write_top(tmp_path, band_windows=BAND_WINDOWS, stop=30e-6, band_pads=band_pads)
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0, band_windows=BAND_WINDOWS)
    assert figures["band_irr_error_db"] == pytest.approx(error_db, abs=1e-3)
    assert figures["band_irr_db"] is None and figures["irr_db"] is None
    assert any(problem.startswith("band:") for problem in problems)


def test_top_band_swap_that_did_not_act_fails(tmp_path):
    # the pads show the wanted signal again in the swap 1 window
    write_top(tmp_path, band_windows=[BAND_WINDOWS[0], (3, 0, 27e-6, 29e-6)], stop=30e-6)
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0, band_windows=BAND_WINDOWS)
    assert figures["band_irr_db"] is None
    assert any("band: pads" in problem for problem in problems)


def test_top_readback_errors_void_the_band_reading(tmp_path):
    write_top(tmp_path, band_windows=BAND_WINDOWS, stop=30e-6)
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 1, band_windows=BAND_WINDOWS)
    assert figures["band_irr_db"] is None and figures["irr_db"] is None


def test_top_pads_off_figure(tmp_path):
    write_top(tmp_path)
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert problems == []
    assert figures["pads_off_db"] == pytest.approx(-60.0, abs=1e-3)


@pytest.mark.parametrize("shown, scale_db, passed", [
    (3, 0.0, False), (1, 0.0, False), (3, -19.0, False), (3, -21.0, True)])
def test_top_pads_left_on_fail(tmp_path, shown, scale_db, passed):
    scale = 10 ** (scale_db / 20)
    write_top(tmp_path, pads={(0, 0): (shown, scale, scale)})
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert (figures["irr_db"] is not None) == passed
    assert any(problem.startswith("tap 0:") for problem in problems) != passed
    if shown == 3:
        assert figures["pads_off_db"] == pytest.approx(scale_db, abs=1e-3)


def test_top_windows_in_any_order(tmp_path):
    write_top(tmp_path)
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS[::-1], 0)
    assert problems == [] and figures["irr_db"] == pytest.approx(46.0, abs=1e-3)


@pytest.mark.parametrize("scale, error_db", [(0.5, -6.0206), (2.0, 6.0206)])
def test_top_pad_amplitude_off_by_two_fails(tmp_path, scale, error_db):
    # both windows of tap 2 scaled, so its image rejection at the pads still agrees
    write_top(tmp_path, pads={(2, 0): (2, scale, scale), (2, 1): (2, scale, scale)})
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert figures["irr_db"] is None
    assert figures["tap2_amplitude_error_db"] == pytest.approx(error_db, abs=1e-3)
    assert figures["tap2_irr_error_db"] == pytest.approx(0, abs=1e-3)
    assert figures["tap3_irr_db"] == pytest.approx(46.0, abs=1e-3)
    assert len(problems) == 1 and "tap 2: pad amplitude" in problems[0]


@pytest.mark.parametrize("scale, error_db", [(2.0, -6.0206), (0.5, 6.0206)])
def test_top_pad_image_off_by_two_fails(tmp_path, scale, error_db):
    write_top(tmp_path, pads={(3, 1): (3, 1, scale)})
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert figures["irr_db"] is None
    assert figures["tap3_irr_db"] == pytest.approx(46.0 + error_db, abs=1e-3)
    assert figures["tap3_irr_error_db"] == pytest.approx(error_db, abs=1e-3)
    assert len(problems) == 1 and "tap 3: pad image rejection" in problems[0]


@pytest.mark.parametrize("error_db, passed", [(0.04, True), (-0.04, True), (0.06, False), (-0.06, False)])
def test_top_amplitude_tolerance(tmp_path, error_db, passed):
    scale = 10 ** (error_db / 20)
    write_top(tmp_path, pads={(1, 0): (1, scale, scale), (1, 1): (1, scale, scale)})
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert figures["tap1_amplitude_error_db"] == pytest.approx(error_db, abs=1e-4)
    assert (problems == []) == passed and (figures["irr_db"] is not None) == passed


@pytest.mark.parametrize("error_db, passed", [(0.25, True), (-0.25, True), (0.35, False), (-0.35, False)])
def test_top_irr_tolerance(tmp_path, error_db, passed):
    write_top(tmp_path, pads={(2, 1): (2, 1, 10 ** (-error_db / 20))})
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert figures["tap2_irr_error_db"] == pytest.approx(error_db, abs=1e-4)
    assert (problems == []) == passed


def test_top_crossed_taps_fail(tmp_path):
    # sel1 and sel2 crossed: tap 1 shows stage 2 and tap 2 stage 1, tap 3 intact
    crossed = {(1, swap): (2, 1, 1) for swap in (0, 1)} | {(2, swap): (1, 1, 1) for swap in (0, 1)}
    write_top(tmp_path, pads=crossed)
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert figures["irr_db"] is None
    assert figures["tap3_irr_db"] == pytest.approx(46.0, abs=1e-3)
    assert figures["tap1_irr_db"] == pytest.approx(40.0, abs=1e-3)
    assert figures["tap2_irr_db"] == pytest.approx(3.0, abs=1e-3)
    assert figures["tap1_amplitude_error_db"] == pytest.approx(20 * math.log10(45 / 30), abs=1e-3)
    assert sum("tap 1" in problem for problem in problems) == 2
    assert sum("tap 2" in problem for problem in problems) == 2


@pytest.mark.parametrize("first, second", [(2.0, 0.5), (0.5, 2.0), (1.5, 1.0), (1.0, 0.7)])
def test_top_worst_tap_error(tmp_path, first, second):
    # tap 1 and tap 2 images scaled unequally, in both orders and both signs
    write_top(tmp_path, pads={(1, 1): (1, 1, first), (2, 1): (2, 1, second)})
    figures, _ = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    errors = [-20 * math.log10(first), -20 * math.log10(second)]
    assert figures["tap1_irr_error_db"] == pytest.approx(errors[0], abs=1e-3)
    assert figures["tap_irr_error_db"] == pytest.approx(max(map(abs, errors)), abs=1e-3)


def test_top_crossed_taps_error_figure(tmp_path):
    # tap 1 reads stage 2 (40 dB) against stage 1 (3 dB), so the figure is 37 dB
    crossed = {(1, swap): (2, 1, 1) for swap in (0, 1)} | {(2, swap): (1, 1, 1) for swap in (0, 1)}
    write_top(tmp_path, pads=crossed)
    figures, _ = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert figures["tap_irr_error_db"] == pytest.approx(37.0, abs=1e-3)


def test_top_clean_tap_error_is_zero(tmp_path):
    write_top(tmp_path)
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert problems == [] and figures["tap_irr_error_db"] == pytest.approx(0, abs=1e-4)


def test_top_dead_tap_fails(tmp_path):
    write_top(tmp_path, pads={(2, 0): (2, 0, 0), (2, 1): (2, 0, 0)})
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert figures["irr_db"] is None
    assert figures["tap2_pad_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["tap_irr_error_db"] is None
    assert any("tap 2" in problem for problem in problems)


def test_top_faint_tap_keeps_its_rejection(tmp_path):
    # tap 2's pads at 1e-3 of its stage: 45 uV and an image of 0.45 uV, far
    # above the fit's floor, so the rejection stands while the amplitude fails
    write_top(tmp_path, pads={(2, 0): (2, 1e-3, 1e-3), (2, 1): (2, 1e-3, 1e-3)})
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert figures["tap2_irr_db"] == pytest.approx(TOP_IRR_DB[2], abs=1e-3)
    assert figures["tap2_amplitude_error_db"] == pytest.approx(-60.0, abs=1e-3)
    assert figures["tap_irr_error_db"] == pytest.approx(0, abs=1e-3)
    assert figures["irr_db"] is None
    assert any("tap 2: pad amplitude" in problem for problem in problems)


def test_top_readback_errors_fail(tmp_path):
    write_top(tmp_path)
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 3)
    assert figures["irr_db"] is None
    assert figures["tap3_irr_db"] == pytest.approx(46.0, abs=1e-3)
    assert problems == ["sdo readback misses 3 bits"]


def test_top_swap_that_did_not_act_fails(tmp_path):
    # every swap 1 window repeats the swap 0 signals, which would read a high rejection
    write_top(tmp_path, windows=[(tap, 0, start, stop) for tap, _, start, stop in ALL_WINDOWS])
    figures, problems = measure.measure_top(tmp_path, ALL_WINDOWS, 0)
    assert figures["irr_db"] is None
    assert sum("positive sequence with swap 1" in problem for problem in problems) == 6


@pytest.mark.parametrize("windows, message", [
    (TOP_WINDOWS[:-1] + [PADS_OFF_WINDOW], "no window of tap 2 swap 1"),
    (TOP_WINDOWS, "no window of tap 0 swap 0"),
    (ALL_WINDOWS + [(2, 1, 17e-6, 19e-6)], "two windows of tap 2 swap 1"),
    (TOP_WINDOWS[:-1] + [PADS_OFF_WINDOW, (4, 1, 17e-6, 19e-6)], "tap 4 swap 1"),
    (TOP_WINDOWS[:-1] + [PADS_OFF_WINDOW, (2, 0.5, 17e-6, 19e-6)], "tap 2 swap 0.5"),
    (TOP_WINDOWS + [(0, 1, 20e-6, 22e-6)], "tap 0 swap 1"),
    (TOP_WINDOWS + [(0, 0, 22e-6, 24e-6)], "outside the data"),
    (TOP_WINDOWS + [(0, 0, 20e-6, 21.9e-6)], "whole periods"),
])
def test_top_bad_windows_fail(tmp_path, windows, message):
    write_top(tmp_path)
    with pytest.raises(measure.MeasureError, match=message):
        measure.measure_top(tmp_path, windows, 0)


@pytest.mark.parametrize("count", [-1, 0.5, None])
def test_top_bad_readback_count_fails(tmp_path, count):
    write_top(tmp_path)
    with pytest.raises(measure.MeasureError, match="not a count"):
        measure.measure_top(tmp_path, ALL_WINDOWS, count)


@pytest.mark.parametrize("old, new", [("y2_90 ", "y2_99 "), ("v(out180)", "v(out18) ")])
def test_top_missing_stage_column_fails(tmp_path, old, new):
    write_top(tmp_path)
    edit_line(tmp_path / "top.txt", 0, old, new)
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.measure_top(tmp_path, ALL_WINDOWS, 0)


def test_top_garbled_line_fails(tmp_path):
    write_top(tmp_path)
    edit_line(tmp_path / "top.txt", 50, "e-01 ", "e-01 x ")
    with pytest.raises(measure.MeasureError, match="unparsed line"):
        measure.measure_top(tmp_path, ALL_WINDOWS, 0)


def test_top_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.measure_top(tmp_path, ALL_WINDOWS, 0)


# ---------------------------------------------------------------------------
# loops
# ---------------------------------------------------------------------------

LOOP_FREQ = 1e3 * 10 ** (np.arange(251) / 50)


def write_loop(path, loop, ratio=0.5):
    """tv and ti of a break point whose source-to-load impedance ratio is ratio."""
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    write_wrdata(path, "frequency", LOOP_FREQ, [("tv", voltage), ("ti", current)])


def two_pole(gain, first, second):
    loop = gain / ((1 + 1j * LOOP_FREQ / first) * (1 + 1j * LOOP_FREQ / second))

    # |T| = 1 solved as a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return loop, margin


def test_loop_two_pole_margin(tmp_path):
    loop, margin = two_pole(1000, 1e4, 1e7)
    assert 45 < margin < 60
    write_loop(tmp_path / "loop_stage1_a0.txt", loop)
    figures = measure.measure_loops(tmp_path)
    assert figures["pm_deg_stage1_a0"] == pytest.approx(margin, abs=0.2)
    assert figures["pm_min_deg"] == figures["pm_deg_stage1_a0"]


@pytest.mark.parametrize("worst", ["loop_a.txt", "loop_b.txt"])
def test_loop_worst_file(tmp_path, worst):
    weak, margin = two_pole(1000, 1e4, 1e7)
    strong, _ = two_pole(100, 1e5, 1e9)
    for name in ("loop_a.txt", "loop_b.txt"):
        write_loop(tmp_path / name, weak if name == worst else strong)
    figures = measure.measure_loops(tmp_path)
    assert figures["pm_min_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["pm_deg_a"] != pytest.approx(figures["pm_deg_b"], abs=10)


@pytest.mark.parametrize("phase_deg, margin", [
    ([0, -120, -60, -30, -30], 60),
    ([0, -30, -60, -130, -170], 50),
])
def test_loop_worst_crossing(tmp_path, phase_deg, margin):
    axis = np.log10(LOOP_FREQ)
    level_db = np.interp(axis, [3, 5, 6, 7, 8], [40, -10, 10, -10, -40])
    phase = np.interp(axis, [3, 4.6, 5.5, 6.5, 8], phase_deg)
    write_loop(tmp_path / "loop_x.txt", 10 ** (level_db / 20) * np.exp(1j * np.radians(phase)), ratio=1)
    assert measure.measure_loops(tmp_path)["pm_min_deg"] == pytest.approx(margin, abs=0.01)


def test_loop_lagging_past_90_at_start(tmp_path):
    loop = 1e6 * (1 + 1j * LOOP_FREQ / 1e4) / ((1 + 1j * LOOP_FREQ / 300) * (1 + 1j * LOOP_FREQ / 500))
    assert np.degrees(np.angle(loop[0])) < -90

    # reference from a dense sweep
    dense = np.geomspace(1e7, 2e7, 200001)
    exact = 1e6 * (1 + 1j * dense / 1e4) / ((1 + 1j * dense / 300) * (1 + 1j * dense / 500))
    crossing = np.argmin(np.abs(np.abs(exact) - 1))
    write_loop(tmp_path / "loop_slow.txt", loop)
    margin = measure.measure_loops(tmp_path)["pm_min_deg"]
    assert margin == pytest.approx(180 + np.degrees(np.angle(exact[crossing])), abs=0.2)


def test_loop_without_crossing_fails(tmp_path):
    loop = 0.5 / ((1 + 1j * LOOP_FREQ / 1e4) * (1 + 1j * LOOP_FREQ / 1e7))
    write_loop(tmp_path / "loop_low.txt", loop)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.measure_loops(tmp_path)


def test_loop_of_wrong_sign_fails(tmp_path):
    loop, _ = two_pole(1000, 1e4, 1e7)
    write_loop(tmp_path / "loop_sign.txt", -loop)
    with pytest.raises(measure.MeasureError, match="negative-feedback"):
        measure.measure_loops(tmp_path)


def test_loop_files_missing_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no loop"):
        measure.measure_loops(tmp_path)


def test_loop_garbled_fails(tmp_path):
    loop, _ = two_pole(1000, 1e4, 1e7)
    write_loop(tmp_path / "loop_a.txt", loop)
    edit_line(tmp_path / "loop_a.txt", 3, "e+03 ", "e+03 junk ")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.measure_loops(tmp_path)


# ---------------------------------------------------------------------------
# plot
# ---------------------------------------------------------------------------

def test_plot_writes_png(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    output = tmp_path / "response.png"
    assert measure.plot_response(tmp_path, output) == {}
    header = output.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 800
    assert int.from_bytes(header[20:24], "big") == 500


def test_plot_missing_file_fails(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    (tmp_path / "ac_pos.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.plot_response(tmp_path, tmp_path / "response.png")
    assert not (tmp_path / "response.png").exists()


# ---------------------------------------------------------------------------
# Image nulls at every trim code
# ---------------------------------------------------------------------------

CODE_CORNER = "tt_27C_1v20"
CODE_ZEROS  = {1: 9.6009e6, 2: 2.0e6, 3: 0.4265e6}
CODE_POLES  = {1: 22.46e6, 2: 2.018e6, 3: 0.294e6}
CODE_TABLE  = ROOT / "design" / "trim_codes.csv"


def code_zero(stage, code):
    """Null that the code table predicts at CODE_CORNER."""
    factors = measure.read_code_table(CODE_TABLE)[CODE_CORNER]
    column = f"stage{stage}_r1"
    return CODE_ZEROS[stage] * factors[measure.TRIM_NOMINAL][column] / factors[code][column]


def code_window(stage):
    """Grid of ngspice's ac dec 100 from 0.6 to 1.65 times the nominal zero."""
    low = 0.6 * CODE_ZEROS[stage]
    return low * 10 ** (np.arange(44) / 100)


def write_codes(folder, moved=None, exchanged=(), skip=()):
    """codes_CODE_STAGE.txt of a filter whose nulls follow the code table.
    moved scales the null of (code, stage); exchanged swaps the files of two
    codes in one stage, as (stage, code, code); skip leaves files out."""
    moved = moved or {}
    zeros = {(code, stage): code_zero(stage, code) * moved.get((code, stage), 1)
             for code in range(16) for stage in (1, 2, 3)}
    for stage, first, second in exchanged:
        zeros[(first, stage)], zeros[(second, stage)] = zeros[(second, stage)], zeros[(first, stage)]
    for code in range(16):
        for stage in (1, 2, 3):
            if (code, stage) in skip:
                continue
            freq = code_window(stage)
            image = np.exp(-0.3j) * np.ones_like(freq, dtype=complex)
            for other in (1, 2, 3):
                zero = zeros[(code, other)]
                image *= (1 - freq / zero) / (1 + 1j * freq / CODE_POLES[other])
            phasors = four_phase(1e-3 * np.exp(0.7j) + 0 * freq, image)
            write_wrdata(Path(folder) / f"codes_{code}_{stage}.txt", "frequency", freq,
                         [(f"v(out{k})", v) for k, v in zip(PHASES, phasors)])


def test_codes_nulls_found_off_the_grid(tmp_path):
    write_codes(tmp_path)
    nulls = measure.code_nulls(tmp_path)
    for code in range(16):
        for stage in (1, 2, 3):
            assert nulls[(code, stage)] == pytest.approx(code_zero(stage, code), rel=5e-4)


def test_codes_clean_filter(tmp_path):
    write_codes(tmp_path)
    figures = measure.measure_codes(tmp_path, CODE_CORNER)
    assert figures["null_error_pct"] < 0.05
    assert figures["null_stage2_mhz"] == pytest.approx(2.0, rel=5e-4)


def test_codes_moved_null(tmp_path):
    write_codes(tmp_path, moved={(9, 2): 1.03})
    figures = measure.measure_codes(tmp_path, CODE_CORNER)
    assert figures["null_error_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["null_error_stage2_pct"] == pytest.approx(3.0, abs=0.05)
    assert figures["null_error_stage1_pct"] < 0.05 and figures["null_error_stage3_pct"] < 0.05


def test_codes_moved_reset_null_shows_everywhere(tmp_path):
    write_codes(tmp_path, moved={(measure.TRIM_NOMINAL, 3): 0.97})
    figures = measure.measure_codes(tmp_path, CODE_CORNER)
    assert figures["null_error_stage3_pct"] == pytest.approx(100 / 0.97 - 100, abs=0.05)


def test_codes_swapped_bits_of_stage_2(tmp_path):
    # bits 1 and 2 exchanged turn code 2 into 4 and 3 into 5
    write_codes(tmp_path, exchanged=[(2, 2, 4), (2, 3, 5)])
    figures = measure.measure_codes(tmp_path, CODE_CORNER)
    assert figures["null_error_stage2_pct"] > 4
    assert figures["null_error_pct"] == figures["null_error_stage2_pct"]
    assert figures["null_error_stage1_pct"] < 0.05


@pytest.mark.parametrize("first, second", [(1.01, 1.02), (1.02, 1.01)])
def test_codes_worst_over_stages(tmp_path, first, second):
    write_codes(tmp_path, moved={(3, 1): first, (12, 3): second})
    figures = measure.measure_codes(tmp_path, CODE_CORNER)
    assert figures["null_error_stage1_pct"] == pytest.approx(100 * (first - 1), abs=0.05)
    assert figures["null_error_stage3_pct"] == pytest.approx(100 * (second - 1), abs=0.05)
    assert figures["null_error_pct"] == pytest.approx(100 * (max(first, second) - 1), abs=0.05)


@pytest.mark.parametrize("first, second", [(0.99, 1.02), (1.02, 0.99)])
def test_codes_worst_over_codes(tmp_path, first, second):
    write_codes(tmp_path, moved={(0, 2): first, (15, 2): second})
    figures = measure.measure_codes(tmp_path, CODE_CORNER)
    assert figures["null_error_stage2_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["null_error_pct"] == pytest.approx(2.0, abs=0.05)


def test_codes_null_outside_window_fails(tmp_path):
    write_codes(tmp_path, moved={(15, 1): 0.7})
    with pytest.raises(measure.MeasureError, match="no null"):
        measure.measure_codes(tmp_path, CODE_CORNER)


def test_codes_flat_response_fails(tmp_path):
    write_codes(tmp_path)
    path = tmp_path / "codes_7_3.txt"
    freq = code_window(3)
    phasors = four_phase(0 * freq, 0.1 * (1 + 0.02 * np.cos(10 * np.log(freq))))
    write_wrdata(path, "frequency", freq, [(f"v(out{k})", v) for k, v in zip(PHASES, phasors)])
    with pytest.raises(measure.MeasureError, match="no null"):
        measure.measure_codes(tmp_path, CODE_CORNER)


def test_codes_missing_file_fails(tmp_path):
    write_codes(tmp_path, skip={(11, 2)})
    with pytest.raises(measure.MeasureError, match="codes_11_2.txt: file not found"):
        measure.measure_codes(tmp_path, CODE_CORNER)


def test_codes_missing_code_fails(tmp_path):
    write_codes(tmp_path, skip={(15, 1), (15, 2), (15, 3)})
    with pytest.raises(measure.MeasureError, match="codes_15_1.txt"):
        measure.measure_codes(tmp_path, CODE_CORNER)


def test_codes_garbled_line_fails(tmp_path):
    write_codes(tmp_path)
    edit_line(tmp_path / "codes_4_3.txt", 12, "e", "x")
    with pytest.raises(measure.MeasureError, match="unparsed line"):
        measure.measure_codes(tmp_path, CODE_CORNER)


def test_codes_unknown_corner_fails(tmp_path):
    write_codes(tmp_path)
    with pytest.raises(measure.MeasureError, match="corner nokit_27C_1v20 is not in the code table"):
        measure.measure_codes(tmp_path, "nokit_27C_1v20")


def test_codes_table_without_a_code_fails(tmp_path):
    write_codes(tmp_path)
    lines = CODE_TABLE.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"{CODE_CORNER},9,")]
    assert len(kept) == len(lines) - 1
    table = tmp_path / "trim_codes.csv"
    table.write_text("\n".join(kept) + "\n")
    with pytest.raises(measure.MeasureError, match="lacks codes"):
        measure.measure_codes(tmp_path, CODE_CORNER, table=table)


def test_codes_missing_table_fails(tmp_path):
    write_codes(tmp_path)
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.measure_codes(tmp_path, CODE_CORNER, table=tmp_path / "absent.csv")


def test_codes_cli_reads_the_corner(tmp_path):
    write_codes(tmp_path, moved={(9, 2): 1.03})
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=CODE_CORNER)
    done = subprocess.run([sys.executable, str(SCRIPT), "codes"], capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    found = re.search(r"^null_error_pct = (\S+)$", done.stdout, re.M)
    assert found and float(found.group(1)) == pytest.approx(3.0, abs=0.05)
    assert "code 9, stage 2" in done.stderr


def test_codes_cli_without_corner_fails(tmp_path):
    write_codes(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("SIGNOFF_CORNER", None)
    done = subprocess.run([sys.executable, str(SCRIPT), "codes"], capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode != 0 and "SIGNOFF_CORNER" in done.stderr
    assert "null_error_pct" not in done.stdout


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_cli_folder_argument(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    code, figures, _ = run_cli("ac", tmp_path)
    assert code == 0
    assert list(figures) == ["irr_min_db", "irr_min_mhz", "irr_2mhz_db", "gain_2mhz_db", "ripple_db"]
    assert figures["irr_min_db"] == pytest.approx(40, abs=1e-3)


def test_cli_folder_from_environment(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    code, figures, _ = run_cli("ac", env_dir=tmp_path)
    assert code == 0
    assert figures["irr_min_db"] == pytest.approx(40, abs=1e-4)


def test_cli_without_folder_fails():
    code, figures, error = run_cli("ac")
    assert code != 0 and not figures
    assert "SIGNOFF_DIR" in error


def test_cli_missing_file_fails(tmp_path):
    code, figures, error = run_cli("noise", tmp_path)
    assert code != 0 and not figures
    assert "not found" in error


def test_cli_garbled_line_fails(tmp_path):
    write_pads(tmp_path)
    edit_line(tmp_path / "pads_tap2_neg.txt", 1, "e+06 ", "e+06 - ")
    code, figures, _ = run_cli("pads", tmp_path)
    assert code != 0 and not figures


def test_cli_missing_column_fails(tmp_path):
    write_startups(tmp_path)
    edit_line(tmp_path / "startup_setting0_1u.txt", 0, "v(vcm)", "v(vdd)")
    code, figures, error = run_cli("startup", tmp_path)
    assert code != 0 and not figures
    assert "no column vcm" in error


def test_cli_low_pin_prints_then_fails(tmp_path):
    write_thd(tmp_path, -40, -60, pins_mv=(150, 150, 150, 140))
    code, figures, error = run_cli("thd", tmp_path, "--window-us", "2.0", "--f0-mhz", "2.0")
    assert code != 0
    assert figures["pin_min_mv"] == pytest.approx(140, abs=0.01)
    assert "148" in error


def top_arguments(windows=ALL_WINDOWS, errors="0", band_windows=()):
    arguments = ["--readback-errors", errors]
    for window in windows:
        arguments += ["--window"] + [str(value) for value in window]
    for window in band_windows:
        arguments += ["--band-window"] + [str(value) for value in window]
    return arguments


def test_cli_top_band_windows(tmp_path):
    write_top(tmp_path, band_windows=BAND_WINDOWS, stop=30e-6)
    code, figures, _ = run_cli("top", tmp_path, *top_arguments(band_windows=BAND_WINDOWS))
    assert code == 0
    assert figures["band_irr_db"] == pytest.approx(BAND_IRR_DB, abs=1e-3)
    assert figures["irr_db"] == pytest.approx(46.0, abs=1e-3)


def test_cli_top_windows(tmp_path):
    write_top(tmp_path)
    code, figures, _ = run_cli("top", tmp_path, *top_arguments())
    assert code == 0
    assert figures["irr_db"] == pytest.approx(46.0, abs=1e-3)
    assert figures["tap1_irr_db"] == pytest.approx(3.0, abs=1e-3)


def test_cli_top_crossed_prints_failed_and_exits_0(tmp_path):
    write_top(tmp_path, pads={(1, 0): (2, 1, 1), (1, 1): (2, 1, 1)})
    code, figures, error = run_cli("top", tmp_path, *top_arguments())
    assert code == 0
    assert figures["irr_db"] is None
    assert figures["tap3_irr_db"] == pytest.approx(46.0, abs=1e-3)
    assert "tap 1" in error


def test_cli_top_readback_errors_print_failed(tmp_path):
    write_top(tmp_path)
    code, figures, error = run_cli("top", tmp_path, *top_arguments(errors="1"))
    assert code == 0 and figures["irr_db"] is None
    assert "readback" in error


def test_cli_top_missing_window_fails(tmp_path):
    write_top(tmp_path)
    code, figures, _ = run_cli("top", tmp_path, *top_arguments(ALL_WINDOWS[1:]))
    assert code != 0 and not figures


# windows of bench/frames.py, as bench/top.py passes them
SCHEDULE_WINDOWS = [(1, 0, 8.5e-6, 10.5e-6), (2, 0, 12.5e-6, 14.5e-6), (3, 0, 16.5e-6, 18.5e-6),
                    (3, 1, 23.5e-6, 25.5e-6), (1, 1, 27.5e-6, 29.5e-6), (2, 1, 31.5e-6, 33.5e-6),
                    (0, 0, 39.5e-6, 41.5e-6)]
SCHEDULE_BAND_WINDOWS = [(3, 0, 46.5e-6, 48.5e-6), (3, 1, 53.5e-6, 55.5e-6)]
SCHEDULE_STOP = 57.6e-6


def run_top_post(folder):
    environment = dict(os.environ, SIGNOFF_VDD="1.2")
    shutil.copy(ROOT / "bench" / "top_frames.csv", folder / "top_frames.csv")
    done = subprocess.run([sys.executable, ROOT / "bench" / "top.py", "--post", str(folder)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, figures, done.stderr


@pytest.mark.parametrize("readback, pads, irr, band_irr", [
    (None, None, "46.0000", "41.0000"),
    ([0x30, 0x30, 0x32, 0x34, 0x36, 0x37, 0x31, 0x35, 0x35, 0x30, 0x36, 0x37, 0x02], None, "failed", "failed"),
    ([0x30, 0x30, 0x32, 0x34, 0x36, 0x37, 0x33, 0x35, 0x35, 0x30, 0x36, 0x37, 0x03], None, "failed", "failed"),
    (None, {(2, 0): (1, 1, 1), (2, 1): (1, 1, 1)}, "failed", "failed"),
])
def test_top_post_prints_failed_and_exits_0(tmp_path, readback, pads, irr, band_irr):
    from test_frames import TAP_READBACK, write_sdo
    write_sdo(tmp_path / "sdo.txt", readback or TAP_READBACK)
    write_top(tmp_path, windows=SCHEDULE_WINDOWS, pads=pads, stop=SCHEDULE_STOP, band_windows=SCHEDULE_BAND_WINDOWS)
    code, figures, _ = run_top_post(tmp_path)
    assert code == 0
    assert figures["irr_db"] == irr
    assert figures["band_irr_db"] == band_irr
    assert figures["readback_errors"] == ("0" if readback is None else "1")


@pytest.mark.parametrize("missing", ["sdo.txt", "top.txt"])
def test_top_post_without_a_file_fails(tmp_path, missing):
    from test_frames import write_sdo
    write_sdo(tmp_path / "sdo.txt")
    write_top(tmp_path, windows=SCHEDULE_WINDOWS, stop=SCHEDULE_STOP, band_windows=SCHEDULE_BAND_WINDOWS)
    (tmp_path / missing).unlink()
    code, figures, _ = run_top_post(tmp_path)
    assert code != 0 and "irr_db" not in figures and "band_irr_db" not in figures


@pytest.mark.parametrize("arguments", [
    ("top",),
    ("top", "--readback-errors", "0"),
    ("top", "--window", "1", "0", "2e-6", "4e-6"),
    ("plot",),
    ("ac", "--window-us", "2"),
    ("bogus",),
])
def test_cli_bad_arguments_fail(tmp_path, arguments):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    code, figures, _ = run_cli(*arguments, env_dir=tmp_path)
    assert code != 0 and not figures


def test_cli_missing_folder_fails(tmp_path):
    code, _, error = run_cli("ac", tmp_path / "absent")
    assert code != 0
    assert "no such run folder" in error


def test_cli_plot(tmp_path):
    write_ac(tmp_path, 0 * FREQ, 40 + 0 * FREQ)
    code, figures, _ = run_cli("plot", tmp_path, "--output", tmp_path / "response.png")
    assert code == 0 and not figures
    assert (tmp_path / "response.png").stat().st_size > 1000


@pytest.mark.parametrize("worst_setting", [1, 4])
def test_loop_least_over_settings(tmp_path, worst_setting):
    weak, margin = two_pole(1000, 1e4, 1e7)
    strong, strong_margin = two_pole(100, 1e5, 1e9)
    for setting in range(5):
        for name in ("stage1_0", "replica"):
            loop = weak if (setting, name) == (worst_setting, "replica") else strong
            write_loop(tmp_path / f"loop_setting{setting}_{name}.txt", loop)
    figures = measure.measure_loops(tmp_path)
    assert figures["pm_min_deg"] == pytest.approx(margin, abs=0.2)
    assert figures[f"pm_deg_setting{worst_setting}_replica"] == pytest.approx(margin, abs=0.2)
    for setting in range(5):
        expected = margin if setting == worst_setting else strong_margin
        assert figures[f"setting{setting}_pm_min_deg"] == pytest.approx(expected, abs=0.2)
    assert strong_margin - margin > 10


def test_loop_garbled_setting_file_fails(tmp_path):
    loop, _ = two_pole(1000, 1e4, 1e7)
    for setting in range(5):
        write_loop(tmp_path / f"loop_setting{setting}_stage2_90.txt", loop)
    edit_line(tmp_path / "loop_setting3_stage2_90.txt", 4, "e+03 ", "e+0x ")
    with pytest.raises(measure.MeasureError, match="unparsed line"):
        measure.measure_loops(tmp_path)


# ---------------------------------------------------------------------------
# Settings of the decks against the measurements
# ---------------------------------------------------------------------------

def deck_values(deck, pattern):
    found = re.findall(pattern, (ROOT / "bench" / deck).read_text(), re.MULTILINE)
    assert len(found) == 1, f"{deck}: {len(found)} lines match {pattern!r}"
    return [float(word) for word in found[0].split()]


def test_bands_deck_sweeps_each_band_measured():
    lows = deck_values("band_sweeps.inc", r"^compose band_low\s+values (.+)$")
    highs = deck_values("band_sweeps.inc", r"^compose band_high\s+values (.+)$")
    settings = deck_values("band_sweeps.inc", r"^foreach setting (.+)$")
    assert settings == list(measure.NARROW_BANDS_HZ)
    assert list(zip(lows, highs)) == list(measure.NARROW_BANDS_HZ.values())


@pytest.mark.parametrize("deck, settings", [("thd.sp", measure.THD_SETTINGS), ("startup.sp", measure.START_SETTINGS)])
def test_transient_decks_run_the_settings_measured(deck, settings):
    assert deck_values(deck, r"^foreach setting (.+)$") == list(settings)
    assert "alterparam band_setting = $setting" in (ROOT / "bench" / deck).read_text()
