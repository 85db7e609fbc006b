#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py  figures from the filter benches' waveforms
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "design"))
from frames import TRIM_NOMINAL                  # noqa: E402
from resistor_trim import CODES, read_code_table  # noqa: E402

PHASES          = (0, 90, 180, 270)
BAND_HZ         = (0.3e6, 13e6)
NARROW_BANDS_HZ = {1: (0.5e6, 1.5e6), 2: (1e6, 3e6), 3: (2e6, 6e6), 4: (4e6, 12e6)}
SPOT_HZ         = 2e6
IRR_PASS_DB     = 30.0
FUNCTION_DB     = 35.0
BAND_PASS_DB    = 35.0
PIN_MIN_MV      = 148.0
HARMONICS       = range(2, 10)
THD_SETTINGS    = (0, 1)
START_SETTINGS  = (0, 1)
MIN_PERIODS     = 4
SETTLE_TOL_V    = 10e-3
SETTLE_QUIET_S  = 1e-6
SPACING_TOL     = 1e-3
MATCH_TOL       = 1e-6
DRIVE_SPLIT_DB  = 10.0
PADS_OFF        = (0, 0)
TAP_WINDOWS     = [(tap, swap) for tap in (1, 2, 3) for swap in (0, 1)] + [PADS_OFF]
BAND_WINDOWS    = [(3, 0), (3, 1)]
STAGE_OUTPUTS   = {1: "y1_", 2: "y2_", 3: "out"}

# Tap check of top. In the clean schematic runs at the four corners every pad
# reading came within 0.0016 dB of its own stage output in amplitude and
# 0.0001 dB in image rejection. Neighbouring taps differ by at least 0.29 dB
# in amplitude (stage 2 and 3 at ss_m20C_1v08_lowrc) and 2.56 dB in image
# rejection (ss_m20C_1v08), so a wrong tap always lands outside.
TAP_AMPLITUDE_TOL_DB  = 0.05
TAP_IRR_TOL_DB        = 0.3

# Rounding floor of a window's fit, a share of the largest sample of the
# four phases (their common mode near 0.6 V). A phase held at a constant fits
# its 2 MHz phasor to rounding: 1e-28 V on a machine with AVX-512, where the
# rejection of two such readings came out finite, while the earlier machine
# gave none. A reading under the floor gives no rejection. An image 60 dB
# under 30 mV lies over seven decades above it.
FIT_FLOOR             = 1e-12

# Null search of codes. A window holds its null when the least of the
# response lies inside it and at least 6 dB under both ends. The nulls are
# not deep (the trim gates load the chains), and the clean runs at the four
# corners put the least 9.2 dB or more under the lower of the two ends.
CODE_STAGES     = (1, 2, 3)
NULL_DEPTH      = 2.0

# Pads off after CLEAR. The clean run at tt_27C_1v20 on the extracted core
# put -152 dB of the output on the pads, and a tap left on reads 0 dB.
PADS_OFF_ISOLATION_DB = 20.0


class MeasureError(Exception):
    pass


class LimitMissed(MeasureError):
    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def _alias(name):
    match = re.fullmatch(r"v\((\w+)\)", name)
    return match.group(1) if match else name


class Waveforms:
    """One wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path, scale_name):
        self.path = Path(path)
        if not self.path.is_file():
            raise MeasureError(f"{self.path}: file not found")

        lines = self.path.read_text().splitlines()
        rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
        if not rows:
            raise MeasureError(f"{self.path}: empty file")

        # header
        header_line, names = rows[0]
        names = [name.lower() for name in names]
        if any(_number(name) is not None for name in names):
            raise MeasureError(f"{self.path}:{header_line}: no header of vector names (set wr_vecnames)")

        # data rows
        values = []
        for number, tokens in rows[1:]:
            row = [_number(token) for token in tokens]
            if len(tokens) != len(names) or None in row:
                raise MeasureError(f"{self.path}:{number}: unparsed line, expected {len(names)} numbers")
            values.append(row)
        if not values:
            raise MeasureError(f"{self.path}: no data rows")
        data = np.array(values)
        if not np.all(np.isfinite(data)):
            raise MeasureError(f"{self.path}: NaN or infinite value")

        # complex vectors take two adjacent columns of one name
        self.columns = {}
        index = 0
        while index < len(names):
            name = names[index]
            if index + 1 < len(names) and names[index + 1] == name:
                column = data[:, index] + 1j * data[:, index + 1]
                index += 2
            else:
                column = data[:, index]
                index += 1
            if name in self.columns:
                raise MeasureError(f"{self.path}: vector {name} appears twice")
            self.columns[name] = column

        # scale
        if names[0] != scale_name:
            raise MeasureError(f"{self.path}: first column is {names[0]}, expected {scale_name}")
        self.scale = np.real(self.columns[scale_name])
        if len(self.scale) > 1 and not np.all(np.diff(self.scale) > 0):
            raise MeasureError(f"{self.path}: {scale_name} does not rise monotonically")

    def __call__(self, signal, kind="real"):
        """Column by node name (out0 finds v(out0) or out0)."""
        for name, column in self.columns.items():
            if name == signal or _alias(name) == signal:
                break
        else:
            known = " ".join(self.columns)
            raise MeasureError(f"{self.path}: no column {signal} (has {known})")

        complex_column = np.iscomplexobj(column)
        if kind == "complex" and not complex_column:
            raise MeasureError(f"{self.path}: {signal} is not complex (expected two columns)")
        if kind == "real" and complex_column:
            raise MeasureError(f"{self.path}: {signal} is complex, expected one column")
        return column

    def phases(self, prefix, kind):
        return [self(f"{prefix}{phase}", kind) for phase in PHASES]

    def uniform_time(self):
        steps = np.diff(self.scale)
        if len(steps) < 2:
            raise MeasureError(f"{self.path}: too few time points")
        step = np.median(steps)
        if np.max(np.abs(steps - step)) > SPACING_TOL * step:
            raise MeasureError(f"{self.path}: time steps are unequal (linearize in the deck)")
        return step


# ---------------------------------------------------------------------------
# Sequences and interpolation
# ---------------------------------------------------------------------------

def positive_sequence(v0, v90, v180, v270):
    return (v0 + 1j * v90 - v180 - 1j * v270) / 4


def negative_sequence(v0, v90, v180, v270):
    return (v0 - 1j * v90 - v180 + 1j * v270) / 4


def db(value):
    return 20 * np.log10(np.abs(value))


def at_log_frequency(freq, values, target, what):
    """Linear interpolation of values against log10 f."""
    if freq[0] <= 0:
        raise MeasureError(f"{what}: frequency must be positive for a log axis")
    if not (freq[0] * (1 - MATCH_TOL) <= target <= freq[-1] * (1 + MATCH_TOL)):
        raise MeasureError(f"{what}: {target:g} Hz lies outside the sweep "
                           f"{freq[0]:g} to {freq[-1]:g} Hz")
    return np.interp(math.log10(target), np.log10(freq), values)


def over_band(freq, values, band, what):
    """Points of values within band, its edges interpolated on log f."""
    low, high = band
    edge_low = at_log_frequency(freq, values, low, what)
    edge_high = at_log_frequency(freq, values, high, what)
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    return points, np.concatenate(([edge_low], values[inside], [edge_high]))


def check_drive(wanted, stray, what):
    """The wrong-sign run must not carry the wanted response."""
    if not np.all(np.abs(stray) * 10 ** (DRIVE_SPLIT_DB / 20) <= np.abs(wanted)):
        raise MeasureError(f"{what}: the negative-sequence run carries the positive response "
                           f"within {DRIVE_SPLIT_DB:g} dB, so its drive or swap did not act")


def finite(figures, what):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{what}: {name} is not finite ({value})")
    return figures


def whole_window(time, start, stop, frequency, what):
    """Samples of the last whole periods in [start, stop], at least MIN_PERIODS."""
    step = np.median(np.diff(time))
    if start < time[0] - step / 2 or stop > time[-1] + step / 2 or stop <= start:
        raise MeasureError(f"{what}: window {start:g} to {stop:g} s lies outside the data "
                           f"{time[0]:g} to {time[-1]:g} s")
    periods = math.floor((stop - start) * frequency + MATCH_TOL)
    if periods < MIN_PERIODS:
        raise MeasureError(f"{what}: window {start:g} to {stop:g} s holds {periods} whole periods, "
                           f"at least {MIN_PERIODS} needed")
    span = periods / frequency
    chosen = (time > stop - span + step / 2) & (time <= stop + step / 2)
    return chosen


def harmonic_phasors(time, signal, frequency, count):
    """Least-squares DC and phasors of harmonics 1..count, v = Re(V exp(j w t))."""
    angle = 2 * np.pi * frequency * (time - time[0])
    basis = [np.ones_like(time)]
    for harmonic in range(1, count + 1):
        basis += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    weights, *_ = np.linalg.lstsq(np.array(basis).T, signal, rcond=None)
    return weights[0], weights[1::2] - 1j * weights[2::2]


# ---------------------------------------------------------------------------
# AC response at both signs of frequency
# ---------------------------------------------------------------------------

def response(folder, name="ac", band=BAND_HZ):
    """Frequency, positive-sequence gain and image of NAME_pos.txt and NAME_neg.txt."""
    positive = Waveforms(Path(folder) / f"{name}_pos.txt", "frequency")
    negative = Waveforms(Path(folder) / f"{name}_neg.txt", "frequency")
    freq = positive.scale
    if len(freq) != len(negative.scale) or not np.allclose(freq, negative.scale, rtol=MATCH_TOL):
        raise MeasureError(f"{folder}: {name}_pos.txt and {name}_neg.txt hold different frequencies")
    gain = positive_sequence(*positive.phases("out", "complex"))
    image = negative_sequence(*negative.phases("out", "complex"))

    inside = (freq >= band[0]) & (freq <= band[1])
    stray = positive_sequence(*negative.phases("out", "complex"))
    check_drive(gain[inside], stray[inside], f"{folder} {name}")
    return freq, gain, image


def over_band_figures(freq, gain, image, band, what):
    """Least image rejection over band, where it lies, and the ripple within it."""
    # The image-to-signal ratio is interpolated as a complex number. The poles
    # cancel in it, so it stays nearly real and passes linearly through each
    # null, where interpolated dB values would be off by a decibel or more.
    ratio = image / gain
    points, ratio_band = over_band(freq, ratio, band, f"{what} irr")
    irr_band = -db(ratio_band)
    worst = int(np.argmin(irr_band))
    _, gain_band = over_band(freq, db(gain), band, f"{what} gain")
    return {
        "irr_min_db":  float(irr_band[worst]),
        "irr_min_mhz": float(points[worst] / 1e6),
        "ripple_db":   float(np.max(gain_band) - np.min(gain_band)),
    }


def measure_ac(folder):
    freq, gain, image = response(folder)
    band = over_band_figures(freq, gain, image, BAND_HZ, "ac")
    ratio = image / gain

    return finite({
        "irr_min_db":   band["irr_min_db"],
        "irr_min_mhz":  band["irr_min_mhz"],
        "irr_2mhz_db":  float(-db(at_log_frequency(freq, ratio, SPOT_HZ, "irr"))),
        "gain_2mhz_db": float(at_log_frequency(freq, db(gain), SPOT_HZ, "gain")),
        "ripple_db":    band["ripple_db"],
    }, "ac")


def measure_mc(folder):
    """One mismatch sample (bench/mc.sp): the response with irr_pass, the pads
    with function_pass and the narrow settings with band_pass."""
    figures = measure_ac(folder)
    figures["irr_pass"] = 1.0 if figures["irr_min_db"] >= IRR_PASS_DB else 0.0
    figures.update(measure_pads_mc(folder))
    figures.update(measure_bands_mc(folder))
    return figures


# ---------------------------------------------------------------------------
# Narrow BAND settings
# ---------------------------------------------------------------------------

def measure_bands(folder):
    """Figures of every narrow setting over its own band, bands_N_pos.txt and bands_N_neg.txt."""
    figures = {}
    for setting, band in NARROW_BANDS_HZ.items():
        freq, gain, image = response(folder, f"bands_{setting}", band)
        found = over_band_figures(freq, gain, image, band, f"setting {setting}")
        figures.update({f"setting{setting}_{name}": value for name, value in found.items()})
    return finite(figures, "bands")


def measure_bands_mc(folder):
    figures = measure_bands(folder)
    held = all(figures[f"setting{setting}_irr_min_db"] >= BAND_PASS_DB for setting in NARROW_BANDS_HZ)
    figures["band_pass"] = 1.0 if held else 0.0
    return figures


def plot_response(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq, gain, image = response(folder)
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.semilogx(freq / 1e6, db(gain), label="positive frequency (positive drive)")
    axis.semilogx(freq / 1e6, db(image), label="negative frequency (negative drive)")
    axis.axvspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="0.9", label="0.3 to 13 MHz")
    axis.set_xlabel("|frequency| (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("hinvpolyphase response at both signs of frequency")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return {}


# ---------------------------------------------------------------------------
# Image null of every stage at every trim code
# ---------------------------------------------------------------------------

def null_frequency(freq, values, what):
    """Frequency of the least |values| on the straight lines between grid
    points. Near a null the complex response runs nearly straight through
    zero, so the chord finds it where the magnitudes would not."""
    if len(freq) < 3:
        raise MeasureError(f"{what}: {len(freq)} points, too few to find a null")
    start, step = values[:-1], np.diff(values)
    power = np.abs(step) ** 2
    if np.any(power == 0):
        raise MeasureError(f"{what}: two neighbouring points are equal")
    fraction = np.clip(-np.real(np.conj(start) * step) / power, 0, 1)
    least = np.abs(start + fraction * step)
    index = int(np.argmin(least))

    # a least value on either end of the window is no null
    at_low = index == 0 and fraction[0] == 0
    at_high = index == len(least) - 1 and fraction[-1] == 1
    if at_low or at_high:
        raise MeasureError(f"{what}: no null inside {freq[0]:g} to {freq[-1]:g} Hz, "
                           "the response falls towards the window's end")
    ends = min(abs(values[0]), abs(values[-1]))
    if not least[index] * NULL_DEPTH <= ends:
        raise MeasureError(f"{what}: the least response lies less than {db(NULL_DEPTH):.0f} dB "
                           f"under the window's ends, so no null is found")
    return float(freq[index] + fraction[index] * (freq[index + 1] - freq[index]))


def code_nulls(folder):
    """{(code, stage): null frequency} of codes_CODE_STAGE.txt."""
    nulls = {}
    for code in range(CODES):
        for stage in CODE_STAGES:
            waves = Waveforms(Path(folder) / f"codes_{code}_{stage}.txt", "frequency")
            image = negative_sequence(*waves.phases("out", "complex"))
            nulls[(code, stage)] = null_frequency(waves.scale, image, str(waves.path))
    return nulls


def measure_codes(folder, corner, table=None, reset=TRIM_NOMINAL):
    """Each null against the reset code's, held to the code table's R1 ratio."""
    try:
        factors = read_code_table() if table is None else read_code_table(table)
    except (OSError, ValueError) as error:
        raise MeasureError(f"codes: {error}") from None
    if corner not in factors:
        raise MeasureError(f"codes: corner {corner} is not in the code table "
                           f"(has {', '.join(sorted(factors))})")
    factors = factors[corner]
    nulls = code_nulls(folder)

    # a zero sits at 1 / (2 pi R1 C1)
    figures, worst = {}, (-1.0, None, None)
    for stage in CODE_STAGES:
        column = f"stage{stage}_r1"
        errors = []
        for code in range(CODES):
            measured = nulls[(code, stage)] / nulls[(reset, stage)]
            predicted = factors[reset][column] / factors[code][column]
            errors.append(abs(measured / predicted - 1) * 100)
            if errors[-1] > worst[0]:
                worst = (errors[-1], code, stage)
        figures[f"null_stage{stage}_mhz"] = nulls[(reset, stage)] / 1e6
        figures[f"null_error_stage{stage}_pct"] = max(errors)
    figures["null_error_pct"] = worst[0]
    print(f"measure.py codes: worst null error {worst[0]:.3f} % at code {worst[1]}, stage {worst[2]}",
          file=sys.stderr)
    return finite(figures, "codes")


# ---------------------------------------------------------------------------
# Image rejection read at the pads
# ---------------------------------------------------------------------------

def spot_row(waves, frequency):
    match = np.flatnonzero(np.abs(waves.scale - frequency) <= MATCH_TOL * frequency)
    if len(match) != 1:
        raise MeasureError(f"{waves.path}: no single row at {frequency:g} Hz")
    return match[0]


def spot_phasors(folder, tap, name):
    waves = Waveforms(Path(folder) / f"pads_tap{tap}_{name}.txt", "frequency")
    row = spot_row(waves, SPOT_HZ)
    return {prefix: [column[row] for column in waves.phases(prefix, "complex")]
            for prefix in (STAGE_OUTPUTS[tap], "pad")}


def measure_pads(folder):
    """Direct and pad image rejection of every tap; irr_error_db is None when a swap did not act."""
    figures, errors = {}, []
    for tap, stage in STAGE_OUTPUTS.items():
        runs = {name: spot_phasors(folder, tap, name) for name in ("pos", "neg", "swap")}
        check_drive(positive_sequence(*runs["pos"][stage]), positive_sequence(*runs["neg"][stage]),
                    f"pads_tap{tap}_neg.txt")
        direct = db(positive_sequence(*runs["pos"][stage])) - db(negative_sequence(*runs["neg"][stage]))
        pad = db(positive_sequence(*runs["pos"]["pad"])) - db(negative_sequence(*runs["swap"]["pad"]))
        figures.update(finite({f"tap{tap}_irr_direct_db": float(direct),
                               f"tap{tap}_irr_pad_db":    float(pad)}, "pads"))

        # A swap that did not act reads the positive sequence again, with a
        # high and wrong pad rejection, so its tap fails outright.
        try:
            check_drive(positive_sequence(*runs["pos"]["pad"]), positive_sequence(*runs["swap"]["pad"]),
                        f"pads_tap{tap}_swap.txt")
            errors.append(float(abs(pad - direct)))
        except MeasureError as error:
            print(f"measure.py pads: {error}", file=sys.stderr)
            errors.append(None)
        figures[f"tap{tap}_irr_error_db"] = errors[-1]

    figures["irr_error_db"] = None if None in errors else max(errors)
    return figures


def measure_pads_mc(folder):
    """Pad figures, and whether the tester reads at least FUNCTION_DB on tap 3.
    A swap that did not act leaves no reading to judge."""
    figures = measure_pads(folder)
    if figures["tap3_irr_error_db"] is None:
        figures["function_pass"] = None
    else:
        figures["function_pass"] = 1.0 if figures["tap3_irr_pad_db"] >= FUNCTION_DB else 0.0
    return figures


# ---------------------------------------------------------------------------
# Distortion
# ---------------------------------------------------------------------------

def thd_dbc(time, signal, frequency, what):
    _, phasors = harmonic_phasors(time, signal, frequency, max(HARMONICS))
    fundamental = abs(phasors[0])
    if fundamental == 0:
        raise MeasureError(f"{what}: no fundamental")
    harmonics = np.abs(phasors[min(HARMONICS) - 1:])
    return float(10 * np.log10(np.sum(harmonics ** 2) / fundamental ** 2))


def thd_figures(path, window_us, f0_mhz):
    """Figures of one distortion run."""
    waves = Waveforms(path, "time")
    step = waves.uniform_time()
    frequency = f0_mhz * 1e6
    window = window_us * 1e-6
    if 1 / step <= 2 * max(HARMONICS) * frequency:
        raise MeasureError(f"{waves.path}: time step {step:g} s is too coarse for harmonic {max(HARMONICS)}")
    if abs(window * frequency - round(window * frequency)) > MATCH_TOL:
        raise MeasureError(f"thd: window of {window_us:g} us is not a whole number of periods")

    time = waves.scale
    chosen = whole_window(time, time[-1] - window, time[-1], frequency, "thd")
    time = time[chosen]

    # input pin amplitude
    pins = []
    for signal in waves.phases("in", "real"):
        _, phasors = harmonic_phasors(time, signal[chosen], frequency, 1)
        pins.append(abs(phasors[0]) * 1e3)

    # single-ended and differential outputs
    outputs = [signal[chosen] for signal in waves.phases("out", "real")]
    single = [thd_dbc(time, signal, frequency, f"thd out{phase}")
              for phase, signal in zip(PHASES, outputs)]
    differential = [thd_dbc(time, outputs[0] - outputs[2], frequency, "thd out0-out180"),
                    thd_dbc(time, outputs[1] - outputs[3], frequency, "thd out90-out270")]

    # output level drift, first whole period to last
    period = round(1 / (frequency * step))
    drifts = [float(np.mean(signal[-period:]) - np.mean(signal[:period])) for signal in outputs]
    drift = max(drifts, key=abs)

    return finite({
        "pin_min_mv":   float(min(pins)),
        "thd_dbc":      max(single),
        "thd_diff_dbc": max(differential),
        "drift_mv":     drift * 1e3,
    }, str(path))


def measure_thd(folder, window_us=2.0, f0_mhz=2.0, settings=THD_SETTINGS):
    """Each setting's run thd_settingN.txt, and the worst of them under the plain names."""
    runs = {setting: thd_figures(Path(folder) / f"thd_setting{setting}.txt", window_us, f0_mhz)
            for setting in settings}
    figures = {f"setting{setting}_{name}": value for setting, found in runs.items() for name, value in found.items()}
    figures["pin_min_mv"] = min(found["pin_min_mv"] for found in runs.values())
    figures["thd_dbc"] = max(found["thd_dbc"] for found in runs.values())
    figures["thd_diff_dbc"] = max(found["thd_diff_dbc"] for found in runs.values())
    figures["drift_mv"] = max((found["drift_mv"] for found in runs.values()), key=abs)
    if figures["pin_min_mv"] < PIN_MIN_MV:
        raise LimitMissed(f"thd: input pin carries {figures['pin_min_mv']:.2f} mV peak, "
                          f"at least {PIN_MIN_MV:g} mV needed", figures)
    return figures


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def measure_noise(folder):
    noise = Waveforms(Path(folder) / "noise.txt", "frequency")
    density = np.abs(noise("onoise_spectrum", "any"))
    positive = Waveforms(Path(folder) / "ac_pos.txt", "frequency")
    gain = np.abs(positive_sequence(*positive.phases("out", "complex")))
    if np.any(density <= 0) or np.any(gain <= 0):
        raise MeasureError(f"{folder}: zero noise density or gain")

    # power-law spectra interpolate exactly on log-log axes
    output = 10 ** at_log_frequency(noise.scale, np.log10(density), SPOT_HZ, "onoise")
    referred = 10 ** at_log_frequency(positive.scale, np.log10(gain), SPOT_HZ, "gain")
    return finite({"vn_in_nv": float(output / referred * 1e9)}, "noise")


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def settling(path):
    """Latest crossing of the settling tolerance, and the largest move over the last quiet span."""
    waves = Waveforms(path, "time")
    waves.uniform_time()
    time = waves.scale
    if time[-1] - time[0] < SETTLE_QUIET_S:
        raise MeasureError(f"{waves.path}: run shorter than {SETTLE_QUIET_S * 1e6:g} us")

    signals = [waves("vcm")] + [waves(f"y{stage}_{phase}") for stage in (1, 2, 3) for phase in PHASES]
    settle = None
    moving = 0.0
    quiet = time >= time[-1] - SETTLE_QUIET_S
    for signal in signals:
        deviation = signal - signal[-1]
        moving = max(moving, float(np.ptp(signal[quiet])))
        outside = np.flatnonzero(np.abs(deviation) > SETTLE_TOL_V)
        if len(outside) == 0:
            continue

        # crossing of the tolerance after the last sample outside it
        last = outside[-1]
        before, after = abs(deviation[last]), abs(deviation[last + 1])
        fraction = (before - SETTLE_TOL_V) / (before - after)
        crossing = time[last] + fraction * (time[last + 1] - time[last])
        settle = crossing if settle is None else max(settle, crossing)

    if settle is None:
        raise MeasureError(f"{waves.path}: no signal moves by more than {SETTLE_TOL_V * 1e3:g} mV, "
                           "so the supply ramp is missing")
    return settle, moving


def measure_startup(folder, settings=START_SETTINGS):
    """Settling after each ramp in each setting, and the latest under the plain
    names; None for a run that ends unsettled, which the circuit caused."""
    figures = {}
    for name, ramp in (("settle_us", "1u"), ("settle_fast_us", "10n")):
        found = []
        for setting in settings:
            settle, moving = settling(Path(folder) / f"startup_setting{setting}_{ramp}.txt")
            value = finite({name: settle * 1e6}, "startup")[name]
            if moving > SETTLE_TOL_V:
                print(f"measure.py startup: a signal moves {moving * 1e3:.1f} mV over the last "
                      f"{SETTLE_QUIET_S * 1e6:g} us after the {ramp} ramp in setting {setting}, "
                      "so the run ends unsettled", file=sys.stderr)
                value = None
            figures[f"setting{setting}_{name}"] = value
            found.append(value)
        figures[name] = None if None in found else max(found)
    return figures


# ---------------------------------------------------------------------------
# Whole circuit through the test mode
# ---------------------------------------------------------------------------

def window_sequences(waves, prefix, window, frequency, what):
    """Positive and negative sequence of prefix0..270 in a window, and the
    fit's rounding floor there (FIT_FLOOR of the largest sample)."""
    time = waves.scale
    chosen = whole_window(time, window[0], window[1], frequency, what)
    phasors, largest = [], 0.0
    for signal in waves.phases(prefix, "real"):
        _, fitted = harmonic_phasors(time[chosen], signal[chosen], frequency, 1)
        phasors.append(fitted[0])
        largest = max(largest, float(np.max(np.abs(signal[chosen]))))
    return positive_sequence(*phasors), negative_sequence(*phasors), FIT_FLOOR * largest


def tap_windows(windows, wanted=TAP_WINDOWS, what="top"):
    """{(tap, swap): (start, stop)}, exactly one window for each wanted tap and swap."""
    found = {}
    for tap, swap, start, stop in windows:
        if (tap, swap) not in wanted:
            expected = ", ".join(f"tap {key[0]} swap {key[1]}" for key in wanted)
            raise MeasureError(f"{what}: window of tap {tap:g} swap {swap:g}, expected {expected}")
        key = (int(tap), int(swap))
        if key in found:
            raise MeasureError(f"{what}: two windows of tap {key[0]} swap {key[1]}")
        found[key] = (start, stop)
    missing = [f"tap {tap} swap {swap}" for tap, swap in wanted if (tap, swap) not in found]
    if missing:
        raise MeasureError(f"{what}: no window of {', '.join(missing)}")
    return found


def image_rejection(waves, prefix, normal, swapped, frequency, what):
    """Wanted phasor and rejection of prefix0..270, and whether the swap acted;
    the rejection is nan where either reading lies under the fit's floor."""
    wanted, _, wanted_floor = window_sequences(waves, prefix, normal, frequency, f"{what} swap 0")
    stray, unwanted, unwanted_floor = window_sequences(waves, prefix, swapped, frequency, f"{what} swap 1")
    swapped_ok = abs(stray) * 10 ** (DRIVE_SPLIT_DB / 20) <= abs(wanted)
    if abs(wanted) < wanted_floor or abs(unwanted) < unwanted_floor:
        return wanted, math.nan, bool(swapped_ok)
    return wanted, float(db(wanted) - db(unwanted)), bool(swapped_ok)


def reading_problems(label, stage, pad_swapped, stage_swapped, amplitude_error, irr_error):
    """Disagreements of one reading at the pads with its stage outputs."""
    problems = []
    for where, acted in (("pads", pad_swapped), (stage, stage_swapped)):
        if not acted:
            problems.append(f"{label}: {where} carry the positive sequence with swap 1 within "
                            f"{DRIVE_SPLIT_DB:g} dB of swap 0")
    if not abs(amplitude_error) <= TAP_AMPLITUDE_TOL_DB:
        problems.append(f"{label}: pad amplitude differs from {stage} by {amplitude_error:.3f} dB, "
                        f"more than {TAP_AMPLITUDE_TOL_DB:g} dB")
    if not abs(irr_error) <= TAP_IRR_TOL_DB:
        problems.append(f"{label}: pad image rejection differs from {stage} by {irr_error:.3f} dB, "
                        f"more than {TAP_IRR_TOL_DB:g} dB")
    return problems


def measure_top(folder, windows, readback_errors, f0_mhz=2.0, band_windows=None):
    """Figures of every tap, of tap 3 in the narrow setting when band_windows
    are given, and the disagreements found; irr_db and band_irr_db are None on any."""
    if readback_errors is None or readback_errors < 0 or readback_errors != int(readback_errors):
        raise MeasureError(f"top: readback error count {readback_errors} is not a count")
    waves = Waveforms(Path(folder) / "top.txt", "time")
    waves.uniform_time()
    frequency = f0_mhz * 1e6
    found = tap_windows(windows)
    band_found = None if band_windows is None else tap_windows(band_windows, BAND_WINDOWS, "top band")

    figures, problems = {}, []
    if readback_errors:
        problems.append(f"sdo readback misses {int(readback_errors)} bits")
    for tap, prefix in STAGE_OUTPUTS.items():
        normal, swapped = found[(tap, 0)], found[(tap, 1)]
        pad, pad_irr, pad_swapped = image_rejection(waves, "pad", normal, swapped, frequency, f"top tap {tap} pads")
        stage, stage_irr, stage_swapped = image_rejection(waves, prefix, normal, swapped, frequency,
                                                          f"top tap {tap} {prefix}")
        with np.errstate(divide="ignore", invalid="ignore"):
            amplitude_error = float(db(abs(pad) / abs(stage)))
        irr_error = pad_irr - stage_irr
        figures[f"tap{tap}_pad_mv"] = float(abs(pad) * 1e3)
        figures[f"tap{tap}_amplitude_error_db"] = amplitude_error
        figures[f"tap{tap}_irr_db"] = pad_irr
        figures[f"tap{tap}_irr_error_db"] = irr_error

        problems += reading_problems(f"tap {tap}", f"{prefix}0..270", pad_swapped, stage_swapped,
                                     amplitude_error, irr_error)

    # pads off after CLEAR: what crosses the open gates, against the output
    pad_off, _, _ = window_sequences(waves, "pad", found[PADS_OFF], frequency, "top pads off")
    out_off, _, _ = window_sequences(waves, "out", found[PADS_OFF], frequency, "top pads off, out")
    with np.errstate(divide="ignore", invalid="ignore"):
        figures["pads_off_db"] = float(db(abs(pad_off) / abs(out_off)))
    if not figures["pads_off_db"] <= -PADS_OFF_ISOLATION_DB:
        problems.append(f"tap 0: the pads carry {figures['pads_off_db']:.1f} dB of the output, "
                        f"more than -{PADS_OFF_ISOLATION_DB:g} dB")

    # worst pad reading against its own stage, the pad_irr_error of the test mode
    errors = [figures[f"tap{tap}_irr_error_db"] for tap in STAGE_OUTPUTS]
    figures["tap_irr_error_db"] = max(map(abs, errors)) if all(map(math.isfinite, errors)) else math.nan

    # tap 3 again after the BAND write, in the narrow setting
    if band_found is not None:
        normal, swapped = band_found[(3, 0)], band_found[(3, 1)]
        pad, pad_irr, pad_swapped = image_rejection(waves, "pad", normal, swapped, frequency, "top band pads")
        stage, stage_irr, stage_swapped = image_rejection(waves, "out", normal, swapped, frequency, "top band out")
        with np.errstate(divide="ignore", invalid="ignore"):
            amplitude_error = float(db(abs(pad) / abs(stage)))
        figures["band_pad_mv"] = float(abs(pad) * 1e3)
        figures["band_amplitude_error_db"] = amplitude_error
        figures["band_irr_error_db"] = pad_irr - stage_irr
        figures["band_irr_db"] = pad_irr
        problems += reading_problems("band", "out0..270", pad_swapped, stage_swapped,
                                     amplitude_error, figures["band_irr_error_db"])

    figures["irr_db"] = figures["tap3_irr_db"]
    for name, value in figures.items():
        if value is not None and not math.isfinite(value):
            figures[name] = None
            problems.append(f"{name} is not finite")
    if problems:
        figures["irr_db"] = None
        if "band_irr_db" in figures:
            figures["band_irr_db"] = None
    return figures, problems


# ---------------------------------------------------------------------------
# Loop stability
# ---------------------------------------------------------------------------

def phase_margin(freq, loop, what):
    """Least of 180 + phase of loop at every unity crossing."""
    # A return ratio of the wrong sign starts between 90 and 180 degrees.
    # Lag beyond 90 degrees at the first point is allowed.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if phase[0] > 90:
        raise MeasureError(f"{what}: loop gain at {freq[0]:g} Hz has phase {phase[0]:.0f} deg, "
                           "not a negative-feedback return ratio")

    level = np.log10(np.abs(loop))
    above = level > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise MeasureError(f"{what}: the loop gain never crosses 1 in the sweep")

    # level and phase are both linear in log f between two points
    margins = []
    for index in crossings:
        fraction = level[index] / (level[index] - level[index + 1])
        margins.append(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))
    return float(min(margins))


def measure_loops(folder):
    paths = sorted(Path(folder).glob("loop_*.txt"))
    if not paths:
        raise MeasureError(f"{folder}: no loop_*.txt file")

    figures = {}
    for path in paths:
        name = re.sub(r"\W", "_", path.stem[len("loop_"):])
        waves = Waveforms(path, "frequency")
        voltage, current = waves("tv", "complex"), waves("ti", "complex")
        denominator = voltage + current + 2
        if np.any(denominator == 0):
            raise MeasureError(f"{path}: tv + ti + 2 vanishes")

        # Middlebrook's combination of voltage and current injection
        loop = (voltage * current - 1) / denominator
        figures[f"pm_deg_{name}"] = phase_margin(waves.scale, loop, str(path))

    # least of each BAND setting, where the files name one
    least = min(figures.values())
    settings = {}
    for name, margin in figures.items():
        match = re.match(r"pm_deg_(setting\d+)_", name)
        if match:
            settings.setdefault(match.group(1), []).append(margin)
    for setting, margins in sorted(settings.items()):
        figures[f"{setting}_pm_min_deg"] = min(margins)
    figures["pm_min_deg"] = least
    return finite(figures, "loops")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

KINDS = ("ac", "mc", "bands", "codes", "pads", "thd", "noise", "startup", "top", "loops",
         "plot")
FOLDER_ONLY = {"ac": measure_ac, "mc": measure_mc, "bands": measure_bands, "pads": measure_pads,
               "noise": measure_noise,
               "startup": measure_startup, "loops": measure_loops}


def parse(argv):
    parser = argparse.ArgumentParser(prog="measure.py", description="Figures from the filter benches.")
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--window-us", type=float, help="thd window at the end of the run (2.0)")
    parser.add_argument("--f0-mhz", type=float, help="thd and top tone (2.0)")
    parser.add_argument("--window", type=float, nargs=4, action="append", metavar=("TAP", "SWAP", "T0", "T1"),
                        help="top window of one tap and swap setting, s (every tap with swap 0 and 1)")
    parser.add_argument("--band-window", type=float, nargs=4, action="append", metavar=("TAP", "SWAP", "T0", "T1"),
                        help="top window of tap 3 in the narrow setting, s (swap 0 and 1)")
    parser.add_argument("--readback-errors", type=int, help="top: sdo bits that frames.py check found wrong")
    parser.add_argument("--output", help="plot PNG path")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: give DIR or set SIGNOFF_DIR")
    args.folder = Path(folder)

    allowed = {"thd": {"window_us", "f0_mhz"}, "top": {"window", "band_window", "readback_errors", "f0_mhz"},
               "plot": {"output"}}
    for option in ("window_us", "f0_mhz", "window", "band_window", "readback_errors", "output"):
        if getattr(args, option) is not None and option not in allowed.get(args.kind, ()):
            parser.error(f"--{option.replace('_', '-')} does not apply to {args.kind}")
    if args.kind == "top" and (args.window is None or args.readback_errors is None):
        parser.error("top needs --window TAP SWAP T0 T1 for each window and --readback-errors N")
    if args.kind == "plot" and args.output is None:
        parser.error("plot needs --output PNG")
    return args


def run(args):
    if not args.folder.is_dir():
        raise MeasureError(f"{args.folder}: no such run folder")
    tone = {"f0_mhz": args.f0_mhz} if args.f0_mhz is not None else {}
    if args.kind == "thd":
        window = {"window_us": args.window_us} if args.window_us is not None else {}
        return measure_thd(args.folder, **window, **tone)
    if args.kind == "top":
        figures, problems = measure_top(args.folder, args.window, args.readback_errors, **tone,
                                        band_windows=args.band_window)
        for problem in problems:
            print(f"measure.py top: {problem}", file=sys.stderr)
        return figures
    if args.kind == "plot":
        return plot_response(args.folder, args.output)
    if args.kind == "codes":
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise MeasureError("codes: SIGNOFF_CORNER is not set, so the code table has no corner to read")
        return measure_codes(args.folder, corner)
    return FOLDER_ONLY[args.kind](args.folder)


def main(argv=None):
    args = parse(argv)
    try:
        figures = run(args)
    except LimitMissed as missed:
        for name, value in missed.figures.items():
            print(f"{name} = {value:.4f}")
        print(f"measure.py {args.kind}: {missed}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"measure.py {args.kind}: {error}", file=sys.stderr)
        return 1
    # A figure of None prints as failed, which signoff judges as a fail.
    for name, value in figures.items():
        print(f"{name} = failed" if value is None else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
