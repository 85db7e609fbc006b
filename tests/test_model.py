# ---------------------------------------------------------------------------
# test_model.py  unit tests of the real-number model
# ---------------------------------------------------------------------------

import importlib.util
import math
import re
import shutil
import subprocess
import sys
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
TYPICAL = MODEL / "corner_typical.sv"
FAULT = ROOT / "tests" / "faults" / "model_zero_sign.patch"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


kit = load("kit", ROOT / "design" / "kit.py")
nodal = load("nodal", ROOT / "design" / "nodal.py")
sys.path.insert(0, str(ROOT / "design"))
import bands  # noqa: E402
import resistor_trim  # noqa: E402

SOURCES = tuple(Path(name).name for name in (MODEL / "sources.f").read_text().split())

CORNER_NAMES = (
    "SWITCH_OHM", "SWITCH_FARAD", "MUX_OHM", "MUX_FARAD",
    "R1_1", "C1_1", "R2_1", "C2_1", "R1_2", "C1_2", "R2_2", "C2_2", "R1_3", "C1_3", "R2_3", "C2_3",
    "R1_BULK_FARAD_1", "R2_BULK_FARAD_1", "R1_BULK_FARAD_2", "R2_BULK_FARAD_2",
    "R1_BULK_FARAD_3", "R2_BULK_FARAD_3",
    "GM", "RO", "CIN", "CGD", "CDG", "COUT",
    "DRIVE_WIRE_FARAD", "GATE_WIRE_FARAD_1", "GATE_WIRE_FARAD_2", "GATE_WIRE_FARAD_3",
    "OUT_WIRE_FARAD_1", "OUT_WIRE_FARAD_2", "OUT_WIRE_FARAD_3", "PAD_WIRE_FARAD",
)

# fixture of the benches, as in the model
SOURCE_OHM = 1.0e3
LOAD_FARAD = 1.0e-12
PAD_FARAD = 10.0e-12
STEP_NS = 0.5
PHASES = (0, 90, 180, 270)
FULL_CODE = 15
COLUMNS = tuple(f"stage{stage}_{chain}" for stage in (1, 2, 3) for chain in ("r1", "r2"))


# ---------------------------------------------------------------------------
# Corner packages
# ---------------------------------------------------------------------------

def read_corner(path):
    text = Path(path).read_text()
    values = {name: float(value) for name, value in
              re.findall(r"localparam\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*;", text)}
    missing = [name for name in CORNER_NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_factors(path):
    """Rows of the package's trim_factor, code 0 first."""
    section = Path(path).read_text().split("function automatic real trim_factor", 1)[-1].split("endfunction", 1)[0]
    rows = {int(code): [float(value) for value in row.split(",")]
            for code, row in re.findall(r"^\s*(\d+):\s+row = '\{([^}]*)\};", section, re.M)}
    if sorted(rows) != list(range(16)) or any(len(row) != 6 for row in rows.values()):
        raise ValueError(f"{path}: trim_factor lacks codes or columns")
    return [rows[code] for code in range(16)]


def read_bands(path):
    """Rows of the package's band_farad, setting 0 first."""
    text = Path(path).read_text()
    if "function automatic real band_farad" not in text:
        raise ValueError(f"{path}: no band_farad")
    section = text.split("function automatic real band_farad", 1)[1].split("endfunction", 1)[0]
    rows = {int(setting): [float(value) for value in row.split(",")]
            for setting, row in re.findall(r"^\s*(\d+):\s+row = '\{([^}]*)\};", section, re.M)}
    if sorted(rows) != list(bands.SETTINGS) or any(len(row) != 15 for row in rows.values()):
        raise ValueError(f"{path}: band_farad lacks settings or columns")
    return [rows[setting] for setting in bands.SETTINGS]


def corner_text(values, factors, rows=None):
    rows = rows or read_bands(TYPICAL)
    lines = ["package ppf_corner;"]
    lines += [f"  localparam real {name:<17} = {values[name]!r};" for name in CORNER_NAMES]
    lines += ["  function automatic real trim_factor(input int stage, input int chain, input int code);",
              "    real row [0:5];",
              "    case (code)"]
    lines += [f"      {code}: row = '{{{', '.join(repr(value) for value in row)}}};"
              for code, row in enumerate(factors)]
    lines += ["      default: row = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};",
              "    endcase",
              "    return row[2 * stage + chain - 3];",
              "  endfunction",
              "  function automatic real band_farad(input int stage, input int quantity, input int setting);",
              "    real row [0:14];",
              "    case (setting)"]
    lines += [f"      {setting}: row = '{{{', '.join(repr(value) for value in row)}}};"
              for setting, row in enumerate(rows)]
    lines += [f"      default: row = '{{{', '.join(['0.0'] * 15)}}};",
              "    endcase",
              "    return row[5 * stage + quantity - 6];",
              "  endfunction"]
    return "\n".join(lines + ["endpackage", ""])


def trimmed(values, factors, code):
    """Corner values with R1 and R2 of every stage at the code."""
    scaled = dict(values)
    for column, name in enumerate(f"{kind}_{stage}" for stage in (1, 2, 3) for kind in ("R1", "R2")):
        scaled[name] = values[name] * factors[code][column] / factors[FULL_CODE][column]
    return scaled


def ideal_corner(values):
    """Effectively infinite gm, no device, bulk or wire capacitance, near-zero gates."""
    ideal = dict(values)
    for name in CORNER_NAMES:
        if "FARAD" in name or name in ("CIN", "CGD", "CDG", "COUT"):
            ideal[name] = 0.0
    ideal.update(GM=1.0e4, RO=1.0e12, SWITCH_OHM=1.0e-3, MUX_OHM=1.0e-3)
    return ideal


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------

def build(folder, values, top, model=MODEL, parameters=None, bench=None, factors=None, rows=None):
    """rows: rows of band_farad in place of the typical package's."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = folder / "corner.sv"
    corner.write_text(corner_text(values, factors or read_factors(TYPICAL), rows))
    sources = [model / name for name in SOURCES]
    bench = bench or model / f"{top}.sv"
    image = folder / f"{top}.vvp"
    overrides = [f"-P{top}.{name}={value!r}" for name, value in (parameters or {}).items()]
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *overrides, str(corner),
                    *(str(source) for source in sources), str(bench)],
                   check=True, capture_output=True, text=True)
    return image


def run(image, plusargs, output):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    Path(output).write_text(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"vvp {' '.join(plusargs)} failed:\n{result.stdout}{result.stderr}")
    return output


def read_figures(path, names):
    """Each name must appear once as 'name = number' with a finite number."""
    text = Path(path).read_text()
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} lines for {name}")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {found[0]}")
        figures[name] = value
    return figures


def periods(frequency):
    """Settling over 12 us, the slowest pole being near 0.26 MHz, then 2 us or 2 periods."""
    return math.ceil(12e-6 * frequency), max(2, math.ceil(2e-6 * frequency))


def measure(image, folder, cases):
    """cases: name to (frequency, order, tap, swap, code) or (..., code, setting);
    figures of the gain runner."""
    def one(item):
        name, (frequency, order, tap, swap, code, *setting) = item
        settle, count = periods(frequency)
        plusargs = [f"+frequency_hz={frequency!r}", f"+tap={tap}", f"+swap={swap}", f"+trim={code}",
                    f"+settle_periods={settle}", f"+measure_periods={count}"]
        if setting:
            plusargs.append(f"+band={setting[0]}")
        if order < 0:
            plusargs.append("+image")
        names = ["gain_db", "phase_deg"] + (["pad_gain_db", "pad_phase_deg"] if tap else [])
        return name, read_figures(run(image, plusargs, Path(folder) / f"{name}.txt"), names)

    with ThreadPoolExecutor(max_workers=8) as pool:
        return dict(pool.map(one, cases.items()))


def complex_figure(figures, prefix=""):
    return 10 ** (figures[f"{prefix}gain_db"] / 20) * np.exp(1j * np.radians(figures[f"{prefix}phase_deg"]))


def mismatch(name, model, reference, decibel, degree):
    """A line for a model value off its reference, None when it agrees."""
    error_db = 20 * np.log10(abs(model) / abs(reference))
    error_deg = np.degrees(np.angle(model / reference))
    if abs(error_db) > decibel or abs(error_deg) > degree:
        return f"{name}: off by {error_db:+.4f} dB and {error_deg:+.3f} deg"
    return None


# ---------------------------------------------------------------------------
# References
# ---------------------------------------------------------------------------

def stage_values(values, number):
    return tuple(values[f"{name}_{number}"] for name in ("R1", "C1", "R2", "C2"))


def ideal_product(values, frequency, order):
    """Product of -(R2/R1)(1 - jsR1C1)/(1 + sR2C2), read as out0/in0 of the
    positive sequence (order +1) or the image (order -1), as design/nodal.py does."""
    product = 1.0 + 0j
    for number in (1, 2, 3):
        r1, c1, r2, c2 = stage_values(values, number)
        omega = 2 * np.pi * frequency
        product *= -(r2 / r1) * (1 + order * omega * r1 * c1) / (1 + 1j * omega * r2 * c2)
    return product


def network(values, tap=0, ideal=False):
    stages = tuple(nodal.Stage(*stage_values(values, number), values[f"R1_BULK_FARAD_{number}"],
                               values[f"R2_BULK_FARAD_{number}"]) for number in (1, 2, 3))
    inverter = kit.Inverter(
        values["GM"], values["RO"], values["CIN"], values["CGD"], values["CDG"], values["COUT"])
    return nodal.Network(
        stages, (inverter,) * 3,
        source_resistance=0.0 if ideal else SOURCE_OHM,
        switch_resistance=0.0 if ideal else values["SWITCH_OHM"],
        switch_capacitance=values["SWITCH_FARAD"], load_capacitance=LOAD_FARAD,
        mux_resistance=values["MUX_OHM"], mux_capacitance=values["MUX_FARAD"],
        pad_capacitance=PAD_FARAD, tap=tap, drive_wire=values["DRIVE_WIRE_FARAD"],
        pad_wire=values["PAD_WIRE_FARAD"])


def nodal_voltages(values, frequency, order, tap):
    """design/nodal.py network with the model's wires, which differ by stage."""
    circuit = nodal._build(network(values, tap), [frequency], order)
    for number in (1, 2, 3):
        for phase in PHASES:
            circuit.capacitance(f"x{number}_{phase}", None, values[f"GATE_WIRE_FARAD_{number}"])
            circuit.capacitance(f"y{number}_{phase}", None, values[f"OUT_WIRE_FARAD_{number}"])
    voltages = circuit.solve()
    return voltages["y3_0"][0], voltages["pad0"][0] if tap else None


# ---------------------------------------------------------------------------
# Ideal product check
# ---------------------------------------------------------------------------

IDEAL_FREQUENCIES = (1.0e6, 2.0e6, 5.0e6)


def ideal_mismatches(model, folder):
    """Lines for every frequency and order where the ideal model misses the product."""
    values = ideal_corner(read_corner(TYPICAL))
    image = build(folder, values, "gain_tb", model=model, parameters={"SOURCE_OHM": 1.0e-3})
    cases = {f"ideal_{frequency / 1e6:g}MHz_{'image' if order < 0 else 'positive'}":
             (frequency, order, 0, 0, FULL_CODE) for frequency in IDEAL_FREQUENCIES for order in (1, -1)}
    figures = measure(image, folder, cases)
    lines = []
    for name, (frequency, order, _, _, _) in cases.items():
        line = mismatch(name, complex_figure(figures[name]), ideal_product(values, frequency, order),
                        0.05, 0.5)
        if line:
            lines.append(line)
    return lines


@pytest.fixture(scope="module")
def typical():
    return read_corner(TYPICAL)


def test_ideal_product_follows_the_nodal_convention(typical):
    values = ideal_corner(typical)
    frequency = np.array(IDEAL_FREQUENCIES)
    result = nodal.response(network(values, ideal=True), frequency)
    for order, reference in ((1, result.positive), (-1, result.negative)):
        expected = np.array([ideal_product(values, f, order) for f in frequency])
        assert np.allclose(expected, reference, rtol=1e-5, atol=0)


def test_ideal_model_gives_the_product_of_the_stages(tmp_path):
    assert ideal_mismatches(MODEL, tmp_path) == []


def test_zero_on_the_wrong_neighbour_fails_the_ideal_check(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(MODEL, copy / "model")
    with FAULT.open() as patch:
        subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, check=True, capture_output=True)
    assert "phase + 3" in (copy / "model" / "ppf_stage.sv").read_text()
    lines = ideal_mismatches(copy / "model", tmp_path / "run")
    assert len(lines) == 2 * len(IDEAL_FREQUENCIES), lines


# ---------------------------------------------------------------------------
# Divider of the source
# ---------------------------------------------------------------------------

def test_source_and_r1_halve_the_drive(tmp_path, typical):
    # 1 V at DC behind 1 kohm into R1 = 1 kohm, gate held at ground by the
    # inverter: a0 = 0.5 V and y1_0 = -(2 kohm / 1 kohm) 0.5 V = -1.0 V
    values = dict(typical, R1_1=1.0e3, C1_1=1.0e-18, R2_1=2.0e3, GM=1.0e4, RO=1.0e12,
                  SWITCH_OHM=1.0e-6)
    image = build(tmp_path, values, "divider_tb", bench=MODEL / "tests" / "divider_tb.sv")
    figures = read_figures(run(image, [], tmp_path / "divider.txt"), ["a0", "y1_0"])
    assert figures["a0"] == pytest.approx(0.5, abs=1e-6)
    assert figures["y1_0"] == pytest.approx(-1.0, abs=1e-6)


# ---------------------------------------------------------------------------
# Phasor fit and figures
# ---------------------------------------------------------------------------

def test_phasor_fit_of_known_sines(tmp_path, typical):
    image = build(tmp_path, typical, "phasor_tb", bench=MODEL / "tests" / "phasor_tb.sv")
    names = [f"{kind}_{channel}" for channel in range(3) for kind in ("amplitude", "phase")]
    figures = read_figures(run(image, [], tmp_path / "phasor.txt"), names)
    expected = {"amplitude_0": 0.7, "phase_0": 30.0, "amplitude_1": 1.3, "phase_1": 90.0,
                "amplitude_2": 0.25, "phase_2": -120.0}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-7), name


def test_figures_are_read_exactly_once(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("gain_db = -1.757076\nphase_deg = 38.591312\nmodel/gain_tb.sv:101: $finish\n")
    assert read_figures(path, ["gain_db", "phase_deg"]) == {"gain_db": -1.757076, "phase_deg": 38.591312}


@pytest.mark.parametrize("text", [
    "",
    "phase_deg = 38.5\n",
    "gain_db = -1.7.5\nphase_deg = 38.5\n",
    "gain_db = nan\nphase_deg = 38.5\n",
    "gain_db = -1.75\ngain_db = -1.75\nphase_deg = 38.5\n",
])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_figures(path, ["gain_db", "phase_deg"])


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_figures(tmp_path / "absent.txt", ["gain_db"])


def test_runner_without_frequency_fails(tmp_path, typical):
    image = build(tmp_path, typical, "gain_tb")
    with pytest.raises(RuntimeError):
        run(image, ["+trim=15"], tmp_path / "none.txt")


@pytest.mark.parametrize("plusargs", [[], ["+trim=16"], ["+trim=-1"]])
def test_runner_without_a_trim_code_fails(tmp_path, typical, plusargs):
    image = build(tmp_path, typical, "gain_tb")
    with pytest.raises(RuntimeError):
        run(image, ["+frequency_hz=2e6", *plusargs], tmp_path / "none.txt")


# ---------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------

def test_typical_package_carries_the_code_table():
    table = resistor_trim.read_code_table()["tt_27C_1v20"]
    expected = [[table[code][column] for column in COLUMNS] for code in range(16)]
    assert read_factors(TYPICAL) == expected
    code = re.findall(r"localparam\s+int\s+TRIM_CODE\s*=\s*(\d+);", TYPICAL.read_text())
    assert len(code) == 1 and 0 <= int(code[0]) < 16


def test_code_15_is_the_whole_chain(tmp_path, typical):
    # A table of ones leaves R1 and R2 at the package's whole chains at every
    # code, as the model was before the trim.
    plusargs = ["+frequency_hz=2e6", "+tap=2", "+trim=15"]
    outputs = []
    for name, factors in (("table", read_factors(TYPICAL)), ("ones", [[1.0] * 6] * 16)):
        image = build(tmp_path / name, typical, "gain_tb", factors=factors)
        text = Path(run(image, plusargs, tmp_path / f"{name}.txt")).read_text()
        outputs.append([line for line in text.splitlines() if " = " in line])
    assert len(outputs[0]) == 4
    assert outputs[0] == outputs[1]


@pytest.mark.parametrize("first, then", [(1, 8), (8, 1)])
def test_trim_bits_in_order(tmp_path, typical, first, then):
    # the table's codes 1 and 8 differ in every stage, so a reversed bit order
    # reads the other code's R
    factors = read_factors(TYPICAL)
    assert all(abs(factors[1][column] / factors[8][column] - 1) > 0.05 for column in range(6))

    values = dict(typical, C1_1=1.0e-18, GM=1.0e4, RO=1.0e12, SWITCH_OHM=1.0e-6)
    image = build(tmp_path, values, "trim_tb", bench=MODEL / "tests" / "trim_tb.sv")
    names = [f"{label}_{name}" for label in ("first", "then")
             for name in ("a0", "y1_0", "r1_1", "r2_1", "r1_2", "r2_2", "r1_3", "r2_3")]
    figures = read_figures(run(image, [f"+trim={first}", f"+then={then}"], tmp_path / "trim.txt"), names)
    for label, code in (("first", first), ("then", then)):
        expected = trimmed(values, factors, code)
        for stage in (1, 2, 3):
            for kind in ("R1", "R2"):
                assert figures[f"{label}_{kind.lower()}_{stage}"] == pytest.approx(
                    expected[f"{kind}_{stage}"], rel=1e-9), (label, kind, stage)

        # 1 V behind 1 kohm into R1 of stage 1, gate held at ground
        r1, r2 = expected["R1_1"], expected["R2_1"]
        a0 = r1 / (SOURCE_OHM + values["SWITCH_OHM"] + r1)
        assert figures[f"{label}_a0"] == pytest.approx(a0, abs=1e-6), label
        assert figures[f"{label}_y1_0"] == pytest.approx(-r2 / r1 * a0, abs=1e-6), label


# ---------------------------------------------------------------------------
# Coupled network at typical
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical_figures(tmp_path_factory, typical):
    folder = tmp_path_factory.mktemp("typical")
    image = build(folder, typical, "gain_tb")
    cases = {f"{frequency / 1e6:g}MHz_tap{tap}": (frequency, 1, tap, 0, FULL_CODE)
             for frequency in (0.3e6, 2.0e6, 13.0e6) for tap in (0, 2)}
    cases |= {f"2MHz_tap{tap}_image": (2.0e6, -1, tap, 0, FULL_CODE) for tap in (0, 2)}
    cases |= {f"2MHz_tap2_code{code}": (2.0e6, 1, 2, 0, code) for code in (0, 7)}
    cases["2MHz_tap0_swapped"] = (2.0e6, 1, 0, 1, FULL_CODE)
    return cases, measure(image, folder, cases)


def test_model_agrees_with_the_nodal_network(typical, typical_figures):
    cases, figures = typical_figures
    factors = read_factors(TYPICAL)
    lines = []
    for name, (frequency, order, tap, swap, code) in cases.items():
        if swap:
            continue
        out, pad = nodal_voltages(trimmed(typical, factors, code), frequency, order, tap)
        lines.append(mismatch(name, complex_figure(figures[name]), out, 0.05, 0.5))
        if tap:
            lines.append(mismatch(f"{name} pad", complex_figure(figures[name], "pad_"), pad, 0.05, 0.5))
    assert [line for line in lines if line] == []


def test_swap_turns_the_positive_sequence_into_the_image(typical_figures):
    _, figures = typical_figures
    swapped, image = figures["2MHz_tap0_swapped"], figures["2MHz_tap0_image"]
    assert swapped["gain_db"] == pytest.approx(image["gain_db"], abs=1e-6)
    assert swapped["phase_deg"] == pytest.approx(image["phase_deg"], abs=1e-5)


# ---------------------------------------------------------------------------
# Tap select at run time
# ---------------------------------------------------------------------------

def test_pads_follow_the_tap_and_return_to_rest_when_off(tmp_path, typical):
    image = build(tmp_path, typical, "pads_tb", bench=MODEL / "tests" / "pads_tb.sv")
    names = ["out_peak", "pad_peak", "difference_peak", "released_peak"]
    figures = read_figures(run(image, [], tmp_path / "pads.txt"), names)

    # the gate and the 10 pF pad lag by omega R C, about 1.1 % at 2 MHz
    lag = 2 * np.pi * 2.0e6 * typical["MUX_OHM"] * (PAD_FARAD + typical["PAD_WIRE_FARAD"] + 3 * typical["MUX_FARAD"])
    assert figures["out_peak"] > 0.5
    assert figures["pad_peak"] == pytest.approx(figures["out_peak"], rel=1e-3)
    assert figures["difference_peak"] == pytest.approx(lag * figures["out_peak"], rel=0.05)
    assert figures["released_peak"] < 1e-9


# ---------------------------------------------------------------------------
# BAND
# ---------------------------------------------------------------------------

CAPACITORS = tuple(f"{kind}_{stage}" for stage in (1, 2, 3) for kind in ("C1", "C2"))
NARROW = (1, 2, 3, 4)
RESERVED = (5, 6, 7)

# a narrow setting's model figures against the nodal network
BAND_DB = 0.05
BAND_DEG = 0.5
REJECTION_DB = 0.1


@pytest.fixture(scope="module")
def band_rows():
    return read_bands(TYPICAL)


def typical_code():
    code = re.findall(r"localparam\s+int\s+TRIM_CODE\s*=\s*(\d+);", TYPICAL.read_text())
    if len(code) != 1:
        raise ValueError(f"{TYPICAL}: {len(code)} lines for TRIM_CODE")
    return int(code[0])


def centre(setting):
    return math.sqrt(bands.BANDS[setting][0] * bands.BANDS[setting][1])


def banded(values, rows, setting):
    """Corner values in a setting: C1 and C2 of every stage and the wires of
    the gate, drive and output nodes moved by the setting's difference to
    setting 0 in rows of band_farad."""
    scaled = dict(values)
    for stage in (1, 2, 3):
        change = [now - then for now, then in zip(rows[setting][5 * stage - 5:5 * stage], rows[0][5 * stage - 5:5 * stage])]
        scaled[f"C1_{stage}"] += change[0]
        scaled[f"C2_{stage}"] += change[1]
        scaled[f"GATE_WIRE_FARAD_{stage}"] += change[2]
        scaled["DRIVE_WIRE_FARAD" if stage == 1 else f"OUT_WIRE_FARAD_{stage - 1}"] += change[3]
        scaled[f"OUT_WIRE_FARAD_{stage}"] += change[4]
    return scaled


def band_figures(values, frequency):
    """Positive-sequence out0/in0 and image rejection (dB) of the nodal network."""
    positive, _ = nodal_voltages(values, frequency, 1, 0)
    image, _ = nodal_voltages(values, frequency, -1, 0)
    return positive, 20 * np.log10(abs(positive) / abs(image))


def band_misses(name, positive, rejection, reference):
    lines = [mismatch(name, positive, reference[0], BAND_DB, BAND_DEG)]
    if abs(rejection - reference[1]) > REJECTION_DB:
        lines.append(f"{name}: rejection {rejection:.3f} dB, {reference[1]:.3f} dB expected")
    return [line for line in lines if line]


# Package

def test_typical_package_carries_every_setting(typical, band_rows):
    assert len(band_rows) == len(bands.BANDS)
    for stage in (1, 2, 3):
        # setting 0 is the parameters' own
        assert band_rows[0][5 * stage - 5] == pytest.approx(typical[f"C1_{stage}"], rel=1e-6)
        assert band_rows[0][5 * stage - 4] == pytest.approx(typical[f"C2_{stage}"], rel=1e-6)
    for row in band_rows:
        assert all(value > 0 for value in row[0::5] + row[1::5])
        assert all(value >= 0 for index, value in enumerate(row) if index % 5 > 1)
    assert all(row[index] != band_rows[0][index] for row in band_rows[1:] for index in range(15) if index % 5 < 2)


def test_typical_bands_follow_the_design_tables(band_rows):
    # measured C over setting 0's against the drawn elements' ratio, which
    # leaves out the wiring that the schematic does not have
    table, banks = bands.read_band_table(), bands.read_bank_table()
    for setting in bands.SETTINGS:
        for stage in (1, 2, 3):
            for index, element in enumerate(bands.CAPACITORS):
                parts = banks[stage, element]

                def drawn(at):
                    enables = table[at][2][f"stage{stage}_{element}"]
                    return parts[0].capacitor.value() + sum(part.capacitor.value() for part in parts[1:]
                                                            if enables[part.group] == "1")

                measured = band_rows[setting][5 * stage - 5 + index] / band_rows[0][5 * stage - 5 + index]
                assert measured == pytest.approx(drawn(setting) / drawn(0), rel=0.02), (setting, stage, element)


# Stamps

@pytest.fixture(scope="module")
def band_image(tmp_path_factory, typical):
    return build(tmp_path_factory.mktemp("band"), typical, "band_tb", bench=MODEL / "tests" / "band_tb.sv")


@pytest.mark.parametrize("first, then", [(1, 4), (4, 1), (3, 0)])
def test_band_scales_c1_and_c2_in_bit_order(tmp_path, typical, band_rows, band_image, first, then):
    # 1 and 4 differ in every bank and 3 reversed is reserved, so a reversed
    # bit order reads another setting's C or stops
    names = [f"{label}_{kind}_{name.lower()}" for label in ("first", "then") for kind in ("stamped", "matrix")
             for name in CAPACITORS]
    sides = [f"{label}_stamped_{side}_{stage}" for label in ("first", "then")
             for side in ("gate", "drive", "out") for stage in (1, 2, 3)]
    figures = read_figures(run(band_image, [f"+band={first}", f"+then={then}"], tmp_path / "band.txt"), names + sides)
    for label, setting in (("first", first), ("then", then)):
        expected = banded(typical, band_rows, setting)
        for kind in ("stamped", "matrix"):
            for name in CAPACITORS:
                assert figures[f"{label}_{kind}_{name.lower()}"] == pytest.approx(expected[name], rel=1e-8), \
                    (label, kind, name)
        for stage in (1, 2, 3):
            for offset, side in enumerate(("gate", "drive", "out"), start=2):
                change = band_rows[setting][5 * stage - 5 + offset] - band_rows[0][5 * stage - 5 + offset]
                assert figures[f"{label}_stamped_{side}_{stage}"] == pytest.approx(change, rel=1e-8, abs=1e-24), \
                    (label, side, stage)


@pytest.mark.parametrize("first, then", [(setting, 0) for setting in RESERVED] + [(2, 5), (2, 7)])
def test_reserved_band_stops_the_model(tmp_path, band_image, first, then):
    with pytest.raises(RuntimeError, match="no bank figures for BAND"):
        run(band_image, [f"+band={first}", f"+then={then}"], tmp_path / "band.txt")


@pytest.mark.parametrize("plusargs", [["+band=8"], ["+band=-1"]])
def test_runner_with_a_band_out_of_range_fails(tmp_path, typical, plusargs):
    image = build(tmp_path, typical, "gain_tb")
    with pytest.raises(RuntimeError):
        run(image, ["+frequency_hz=2e6", "+trim=15", *plusargs], tmp_path / "none.txt")


# Response

def test_setting_0_is_the_model_before_the_banks(tmp_path, typical, band_rows):
    # Setting 0 stamps C1 and C2 and the wires as the parameters give them,
    # bit for bit, whatever the band figures: the package's, a bank that
    # never changes, and every figure tripled.
    plusargs = ["+frequency_hz=2e6", "+tap=2", f"+trim={typical_code()}", "+band=0"]
    outputs = []
    for name, rows in (("package", band_rows), ("fixed", [band_rows[0]] * len(band_rows)),
                       ("tripled", [[3 * value for value in row] for row in band_rows])):
        image = build(tmp_path / name, typical, "gain_tb", rows=rows)
        text = Path(run(image, plusargs, tmp_path / f"{name}.txt")).read_text()
        outputs.append([line for line in text.splitlines() if " = " in line])
    assert len(outputs[0]) == 4
    assert outputs[0] == outputs[1] == outputs[2]


def test_band_tolerance_catches_a_doubled_halved_or_swapped_capacitor(typical, band_rows):
    values = trimmed(typical, read_factors(TYPICAL), typical_code())
    for setting in NARROW:
        right = banded(values, band_rows, setting)
        reference = band_figures(right, centre(setting))
        faults = {}
        for name in CAPACITORS:
            for scale in (2.0, 0.5):
                faults[f"{name} x{scale:g}"] = {**right, name: right[name] * scale}
        for stage in (1, 2, 3):
            faults[f"stage {stage} swapped"] = {**right, f"C1_{stage}": right[f"C2_{stage}"],
                                                f"C2_{stage}": right[f"C1_{stage}"]}
        faults["every stage swapped"] = {**right, **{f"C{kind}_{stage}": right[f"C{3 - kind}_{stage}"]
                                                     for kind in (1, 2) for stage in (1, 2, 3)}}
        for fault, wrong in faults.items():
            positive, rejection = band_figures(wrong, centre(setting))
            assert band_misses(fault, positive, rejection, reference), (setting, fault)


@pytest.fixture(scope="module")
def narrow_figures(tmp_path_factory, typical):
    folder = tmp_path_factory.mktemp("narrow")
    image = build(folder, typical, "gain_tb")
    cases = {f"band{setting}_{'image' if order < 0 else 'positive'}":
             (centre(setting), order, 0, 0, typical_code(), setting) for setting in NARROW for order in (1, -1)}
    return measure(image, folder, cases)


def test_narrow_settings_agree_with_the_nodal_network(typical, band_rows, narrow_figures):
    values = trimmed(typical, read_factors(TYPICAL), typical_code())
    lines = []
    for setting in NARROW:
        positive = complex_figure(narrow_figures[f"band{setting}_positive"])
        rejection = narrow_figures[f"band{setting}_positive"]["gain_db"] - narrow_figures[f"band{setting}_image"]["gain_db"]
        reference = band_figures(banded(values, band_rows, setting), centre(setting))
        lines += band_misses(f"band {setting} at {centre(setting) / 1e6:.3f} MHz", positive, rejection, reference)
    assert lines == []
