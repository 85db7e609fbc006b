# ---------------------------------------------------------------------------
# test_model_bench.py  netlist reading and figures of the model bench
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402

PHASES = (0, 90, 180, 270)


def schematic_core():
    return "\n".join((ROOT / "spice" / name).read_text()
                     for name in ("core.spice", "stage1.spice", "stage2.spice", "stage3.spice"))


def flat_text(extra=()):
    """The schematic core flattened, written back as one flat subcircuit."""
    cards = model.flat_core(schematic_core())
    ports = "a0 a90 a180 a270 y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270 y3_0 y3_90 y3_180 y3_270 vdd vss"
    body = [" ".join(card) for card in cards] + list(extra)
    return "\n".join([f".subckt core {ports}", *body, ".ends core"])


# ---------------------------------------------------------------------------
# Elements
# ---------------------------------------------------------------------------

def test_schematic_chains_and_units():
    core = model.read_core(schematic_core())
    assert len(core.resistors) == 24
    assert len(core.capacitors) == 24
    for stage in (1, 2, 3):
        for phase in PHASES:
            r1 = core.resistors["r1", stage, phase]
            assert len(r1) == 2
            assert all(re.search(r"l=", " ".join(card)) for card in r1)
            assert len(core.capacitors["c1", stage, phase]) == 2
    assert core.wiring == {}


def test_c1_hangs_on_the_lagging_drive():
    cards = model.flat_core(schematic_core())
    units = model.capacitor_units(cards)
    nodes = model.positional(units["c1", 2, 0][0])
    assert set(nodes[1:3]) == {"xstage2_n0", "y1_90"}
    nodes = model.positional(units["c1", 1, 270][0])
    assert set(nodes[1:3]) == {"xstage1_n270", "a0"}


def test_flat_and_schematic_agree():
    flat = model.read_core(flat_text())
    hierarchical = model.read_core(schematic_core())
    assert flat.resistors.keys() == hierarchical.resistors.keys()
    for key in flat.resistors:
        assert [card[1:] for card in flat.resistors[key]] == [card[1:] for card in hierarchical.resistors[key]]


def test_wiring_lumps():
    # the mid net of stage 1, phase 0, R1 counts half at the drive and half at the gate
    mid = next(model.positional(card)[2] for card in model.read_core(schematic_core()).resistors["r1", 1, 0]
               if model.positional(card)[1] == "a0")
    extra = ["cw1 xstage1_n0 y1_0 4f",        # beside C2 of stage 1
             "cw2 xstage3_n0 y2_90 8f",        # beside C1 of stage 3
             "cw3 a0 a90 8f",                  # between drive phases, to ground at both ends
             f"cw4 {mid} vss 2f",
             "cw5 y2_0 vss 1.2e-15"]
    wiring = model.read_core(flat_text(extra)).wiring
    assert wiring["C2_WIRE_1"] == pytest.approx(1e-15)
    assert wiring["C1_WIRE_3"] == pytest.approx(2e-15)
    assert wiring["DRIVE_WIRE_FARAD"] == pytest.approx((8 + 8 + 1) / 4 * 1e-15)
    assert wiring["GATE_WIRE_FARAD_1"] == pytest.approx(0.25e-15)
    assert wiring["OUT_WIRE_FARAD_2"] == pytest.approx(0.3e-15)
    assert "C2_WIRE_3" not in wiring


def test_missing_resistor_fails():
    text = flat_text()
    card = next(line for line in text.splitlines() if line.startswith("xstage2_xr2_90b"))
    with pytest.raises(model.ModelBenchError, match="stops at|no r2"):
        model.read_core(text.replace(card + "\n", ""))


def test_capacitor_on_the_wrong_neighbour_fails():
    text = flat_text().replace("xstage2_xc1_0a xstage2_n0 y1_90", "xstage2_xc1_0a xstage2_n0 y1_270")
    with pytest.raises(model.ModelBenchError, match="outside C1 and C2"):
        model.read_core(text)


def test_garbled_capacitance_fails():
    with pytest.raises(model.ModelBenchError, match="not a number"):
        model.read_core(flat_text(["cw1 a0 vss 4q"]))


def test_no_core_fails():
    with pytest.raises(model.ModelBenchError, match="no subcircuit core"):
        model.read_core((ROOT / "spice/stage1.spice").read_text())


def test_wire_loads():
    loads = model.wire_loads((ROOT / "spice/hinvpolyphase.spice").read_text(),
                             (ROOT / "spice/tap_mux.spice").read_text())
    assert sorted(loads) == ["pad", "y1", "y2"]
    assert all(len(cards) == 4 for cards in loads.values())
    assert "c=50f" in loads["y1"][0]
    assert "c=100f" in loads["pad"][0]
    assert model.wire_loads("", "") == {}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

LOADS = {"y1": ["a"] * 4, "y2": ["b"] * 4, "pad": ["c"] * 4}


def figures_for(scale=1.0):
    figures = {"gm": 5e-3, "ro": 6.6e3, "cin": 300e-15, "cgd": 30e-15, "cdg": 118e-15, "cout": 41e-15,
               "switch_ohm": 77.0, "switch_farad": 810e-15, "mux_ohm": 77.0, "mux_farad": 1780e-15,
               "c_wire_y1": 200e-15, "c_wire_y2": 140e-15, "c_wire_pad": 400e-15}
    for stage in (1, 2, 3):
        for step, phase in enumerate(PHASES):
            figures[f"r_r1_{stage}_{phase}"] = 1000.0 * stage + step      # 1000.0 to 1003.0, mean + 1.5
            figures[f"r_r2_{stage}_{phase}"] = 2000.0 * stage
            figures[f"cb_r1_{stage}_{phase}"] = 1e-15
            figures[f"cb_r2_{stage}_{phase}"] = 2e-15
            figures[f"c_c1_{stage}_{phase}"] = scale * 1e-12
            figures[f"c_c2_{stage}_{phase}"] = 2e-12
    return figures


def test_parameters_average_phases():
    core = model.CoreElements(wiring={"C1_WIRE_2": 10e-15, "OUT_WIRE_FARAD_1": 5e-15})
    values = model.parameters(figures_for(), core, LOADS)
    assert values["R1_2"] == pytest.approx(2001.5)
    assert values["C1_2"] == pytest.approx(1.01e-12)
    assert values["C1_1"] == pytest.approx(1e-12)
    assert values["OUT_WIRE_FARAD_1"] == pytest.approx(5e-15 + 50e-15)
    assert values["OUT_WIRE_FARAD_2"] == pytest.approx(35e-15)
    assert values["OUT_WIRE_FARAD_3"] == 0.0
    assert values["SOURCE_OHM"] == 1e3
    assert values["PAD_WIRE_FARAD"] == pytest.approx(100e-15)
    assert values["MUX_FARAD"] == pytest.approx(420e-15)       # (1780 - 100) / 4


def test_missing_figure_fails():
    figures = figures_for()
    del figures["cb_r2_3_270"]
    with pytest.raises(model.ModelBenchError, match="cb_r2_3_270 missing"):
        model.parameters(figures, model.CoreElements(), LOADS)


def test_negative_capacitance_fails():
    with pytest.raises(model.ModelBenchError, match="not positive"):
        model.parameters(figures_for(scale=-1.0), model.CoreElements(), LOADS)


def test_read_figures():
    assert model.read_figures("x\nfigure gm 5.02894E-03\nfigure ro 6687.78\n") == {"gm": 5.02894e-3, "ro": 6687.78}
    with pytest.raises(model.ModelBenchError, match="reads"):
        model.read_figures("figure gm nan(ind)")
    with pytest.raises(model.ModelBenchError, match="is nan"):
        model.read_figures("figure gm nan")
    with pytest.raises(model.ModelBenchError, match="unparsed"):
        model.read_figures("figure gm = 5")


def test_model_gain_line():
    assert model.model_gain("settled\ngain_db = -1.7808\nphase_deg = 12\n") == pytest.approx(-1.7808)
    for garbled in ("", "gain_db = x\n", "gain_db = -1\ngain_db = -2\n", "gain_db = inf\n"):
        with pytest.raises(model.ModelBenchError):
            model.model_gain(garbled)


def test_gain_error_both_orders():
    assert model.gain_error(-1.78, -1.98) == pytest.approx(0.2)
    assert model.gain_error(-1.98, -1.78) == pytest.approx(0.2)
    assert model.gain_error(-3.0, -1.5) == pytest.approx(1.5)


def test_corner_package_names():
    text = model.corner_package({"GM": 5e-3, "R1_1": 12727.7}, "tt_27C_1v20")
    assert "package ppf_corner;" in text
    assert re.search(r"localparam real GM\s+= 5.000000e-03;", text)
    assert "tt_27C_1v20" in text


def test_negative_wiring_fails():
    core = model.CoreElements(wiring={"DRIVE_WIRE_FARAD": -1e-15})
    with pytest.raises(model.ModelBenchError, match="negative"):
        model.parameters(figures_for(), core, LOADS)
