# ---------------------------------------------------------------------------
# test_model_bench.py  netlist reading and figures of the model bench
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
import resistor_trim  # noqa: E402

PHASES = (0, 90, 180, 270)
CASES = ROOT / "tests" / "cases"


def schematic_core():
    return "\n".join((ROOT / "spice" / name).read_text()
                     for name in ("core.spice", "stage1.spice", "stage2.spice", "stage3.spice"))


def flat_text(extra=(), without=None):
    """The schematic core flattened, written back as one flat subcircuit,
    less the cards whose names match without."""
    cards = model.flat_core(schematic_core())
    ports = ("a0 a90 a180 a270 y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270 y3_0 y3_90 y3_180 y3_270 "
             "trim0 trim1 trim2 trim3 vdd vss")
    body = [" ".join(card) for card in cards if not (without and re.fullmatch(without, card[0]))]
    return "\n".join([f".subckt core {ports}", *body, *extra, ".ends core"])


def designed_sections(stage, chain):
    """Pieces a section of one chain, from the gate node out: the trim
    segments from the highest bit, then the two fixed halves."""
    segments = resistor_trim.read_trim_table()
    counts = []
    for bit in sorted(resistor_trim.STAGE_BITS[stage], reverse=True):
        counts += [2] if segments[stage, chain, bit, 0].parallel else [1, 1]
    return counts + [1, 1]


# R1 of stage 2, phase 0, in the schematic and in tests/cases/model_trim_chain.spice
STAGE2_R1_0 = r"xstage2_x(r1|r1t\d|mn_r1t\d|mp_r1t\d)_0[ab]?"
# C1 group 1 of stage 2, phase 0, in the schematic and in tests/cases/model_bank_group.spice
STAGE2_C1G1_0 = r"xstage2_x(c1g1_0[ab]|mn_c1g1_0|mp_c1g1_0|mn_c1s1_0|mp_c1s1_0)"


def case_cards(name):
    return [line for line in (CASES / name).read_text().splitlines() if line and not line.startswith("*")]


# ---------------------------------------------------------------------------
# Elements
# ---------------------------------------------------------------------------

def test_schematic_chains_and_units():
    core = model.read_core(schematic_core())
    assert len(core.resistors) == 24
    assert len(core.capacitors) == 24
    for stage in (1, 2, 3):
        for phase in PHASES:
            for chain in ("r1", "r2"):
                sections = core.resistors[chain, stage, phase]
                assert [len(section) for section in sections] == designed_sections(stage, chain)
                assert all(re.search(r"l=", " ".join(card)) for section in sections for card in section)
                # an nmos and a pmos across every segment
                assert len(core.gates[chain, stage, phase]) == 2 * len(resistor_trim.STAGE_BITS[stage])
            assert len(core.capacitors["c1", stage, phase]) == 2
            assert len(core.capacitors["c2", stage, phase]) == 2
            for kind in ("c1", "c2"):
                for group in range(4):
                    found = core.groups[kind, stage, phase, group]
                    assert found.plate == f"xstage{stage}_{kind}t{group}_{phase}"
                    assert len(found.units) == 2
                    assert sorted(model.positional(card)[-1] for card in found.switch) == ["sg13_lv_nmos", "sg13_lv_pmos"]
                    assert sorted(model.positional(card)[-1] for card in found.short) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert len(core.groups) == 3 * 4 * 2 * 4
    assert core.wiring == {}


def test_chain_runs_from_the_gate_to_the_far_end():
    sections = model.read_core(schematic_core()).resistors["r2", 1, 90]
    first, last = sections[0][0], sections[-1][0]
    assert "xstage1_n90" in model.positional(first)[1:3]
    assert "y1_90" in model.positional(last)[1:3]
    # bit 2 of R2 in stage 1 is two doubles in parallel between the same nets
    doubles = next(section for section in sections if len(section) == 2)
    assert len({frozenset(model.positional(card)[1:3]) for card in doubles}) == 1


def test_extracted_chain_with_parallel_pieces_and_gates():
    case = [line for line in (CASES / "model_trim_chain.spice").read_text().splitlines()
            if line and not line.startswith("*")]
    core = model.read_core(flat_text(case, without=STAGE2_R1_0))
    schematic = model.read_core(schematic_core())
    sections = core.resistors["r1", 2, 0]
    assert [len(section) for section in sections] == designed_sections(2, "r1")

    def pieces(chain):
        return [sorted(" ".join(sorted(word for word in card if word.startswith(("l=", "w=", "b="))))
                       for card in section) for section in chain]

    assert pieces(sections) == pieces(schematic.resistors["r1", 2, 0])
    assert {card[0] for section in sections for card in section} == {f"x{number}" for number in range(901, 911)}
    # one line a finger: 4 + 2 + 1 + 1 nmos and as many pmos
    assert sorted(card[0] for card in core.gates["r1", 2, 0]) == [f"x{number}" for number in range(911, 927)]
    assert core.gates["r2", 2, 0] == schematic.gates["r2", 2, 0]
    # the capacitor inside the chain counts half at y1_0 and half at the gate
    assert core.wiring["OUT_WIRE_FARAD_1"] == pytest.approx(0.5 * 3.2e-15 / 4)
    assert core.wiring["GATE_WIRE_FARAD_2"] == pytest.approx(0.5 * 3.2e-15 / 4)


def test_device_inside_a_chain_fails():
    case = [line for line in (CASES / "model_trim_chain.spice").read_text().splitlines()
            if line and not line.startswith("*")]
    stray = "X990 a_2011_n4410# xstage2_trimb1 vss vss sg13_lv_nmos w=1u l=0.5u"
    with pytest.raises(model.ModelBenchError, match="device on a resistor chain"):
        model.read_core(flat_text(case + [stray], without=STAGE2_R1_0))


def test_parallel_piece_to_elsewhere_fails():
    # a double whose second piece lands on another net leaves a branch
    text = flat_text().replace("xstage2_xr1t0_0b xstage2_r1t0_0 xstage2_r1t1_0",
                               "xstage2_xr1t0_0b xstage2_r1t0_0 xstage2_r1t1m0")
    with pytest.raises(model.ModelBenchError, match="stops at"):
        model.read_core(text)


def test_c1_hangs_on_the_lagging_drive():
    cards = model.flat_core(schematic_core())
    units, groups = model.capacitor_banks(cards)
    nodes = model.positional(units["c1", 2, 0][0])
    assert set(nodes[1:3]) == {"xstage2_n0", "y1_90"}
    nodes = model.positional(units["c1", 1, 270][0])
    assert set(nodes[1:3]) == {"xstage1_n270", "a0"}
    # the groups hang on the same drive point, the shorting switch too
    found = groups["c1", 2, 0, 3]
    assert {frozenset(model.positional(card)[1:3]) for card in found.units} == {frozenset(("xstage2_c1t3_0", "y1_90"))}
    assert {frozenset(model.positional(card)[1:4:2]) for card in found.short} == {frozenset(("xstage2_c1t3_0", "y1_90"))}
    assert {frozenset(model.positional(card)[1:4:2]) for card in found.switch} == {frozenset(("xstage2_c1t3_0", "xstage2_n0"))}


def test_flat_and_schematic_agree():
    flat = model.read_core(flat_text())
    hierarchical = model.read_core(schematic_core())
    assert flat.resistors.keys() == hierarchical.resistors.keys()
    for key in flat.resistors:
        assert ([[card[1:] for card in section] for section in flat.resistors[key]]
                == [[card[1:] for card in section] for section in hierarchical.resistors[key]])
        assert flat.gates[key] == hierarchical.gates[key]
    assert flat.capacitors == hierarchical.capacitors
    assert flat.groups == hierarchical.groups


def test_wiring_lumps():
    # the mid net of stage 1, phase 0, R1 counts half at the drive and half at the gate
    mid = next(model.positional(card)[2] for section in model.read_core(schematic_core()).resistors["r1", 1, 0]
               for card in section if model.positional(card)[1] == "a0")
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


# bank figures of every group: units 0.1 pF times 2 to the group, switch sides
# 10 fF on and 4 fF off, shorting switch sides 2 fF on and 1 fF off
GROUP_FARAD = 0.1e-12
SIDES = {"gswon": 10e-15, "gswoff": 4e-15, "sswon": 2e-15, "sswoff": 1e-15}


def bank_figures(groups=4):
    figures = {}
    for stage in (1, 2, 3):
        for kind in ("c1", "c2"):
            for group in range(groups):
                for phase in PHASES:
                    tag = f"{kind}g{group}_{stage}_{phase}"
                    figures[f"c_{tag}"] = GROUP_FARAD * 2 ** group
                    figures[f"r_gswon_{tag}"] = 300.0 + group
                    figures[f"r_sswon_{tag}"] = 5000.0
                    figures |= {f"c_{part}_{tag}": value for part, value in SIDES.items()}
    return figures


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
    with pytest.raises(model.ModelBenchError, match="C1 of stage 1 in setting 0 is -"):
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


# factor of code c, stage s, chain k (1 for R1): 1 + c / 100 + s / 10 + k / 1000
FACTORS = [[1 + code / 100 + stage / 10 + chain / 1000 for stage in (1, 2, 3) for chain in (1, 2)]
           for code in range(16)]


# C1 of stage s in setting n: (s + n) pF, C2 twice that, switch sides s fF at the gate, 0.1 fF elsewhere
ROWS = {setting: [value for stage in (1, 2, 3)
                  for value in ((stage + setting) * 1e-12, 2 * (stage + setting) * 1e-12, stage * 1e-15, 1e-16, 1e-16)]
        for setting in range(5)}


def test_corner_package_names():
    text = model.corner_package({"GM": 5e-3, "R1_1": 12727.7}, "tt_27C_1v20", FACTORS, 7, ROWS)
    assert "package ppf_corner;" in text
    assert re.search(r"localparam real GM\s+= 5.000000e-03;", text)
    assert re.search(r"localparam int\s+TRIM_CODE\s+= 7;", text)
    assert "tt_27C_1v20" in text


def test_corner_package_factor_by_stage_chain_and_code(tmp_path):
    package = tmp_path / "corner.sv"
    package.write_text(model.corner_package({"GM": 5e-3}, "tt_27C_1v20", FACTORS, 7, ROWS))
    bench = tmp_path / "factors_tb.sv"
    bench.write_text("module factors_tb;\n  initial begin\n"
                     + "".join(f'    $display("f_{stage}_{chain}_{code} = %.5f", ppf_corner::trim_factor({stage}, {chain}, {code}));\n'
                               for stage in (1, 2, 3) for chain in (1, 2) for code in (1, 8))
                     + '    $display("f_4_1_1 = %.5f", ppf_corner::trim_factor(4, 1, 1));\n'
                     + "".join(f'    $display("b_{stage}_{quantity}_{setting} = %.6e", '
                               f'ppf_corner::band_farad({stage}, {quantity}, {setting}));\n'
                               for stage in (1, 2, 3) for quantity in range(1, 6) for setting in (0, 3, 5))
                     + "  end\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-s", "factors_tb", "-o", str(tmp_path / "factors.vvp"), str(package),
                    str(bench)], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "factors.vvp")], check=True, capture_output=True,
                            text=True).stdout
    found = dict(re.findall(r"^([fb]_\S+) = (\S+)$", output, re.M))
    for stage in (1, 2, 3):
        for chain in (1, 2):
            for code in (1, 8):
                expected = 1 + code / 100 + stage / 10 + chain / 1000
                assert float(found[f"f_{stage}_{chain}_{code}"]) == pytest.approx(expected, abs=1e-5)
    assert float(found["f_4_1_1"]) == 0.0
    for stage in (1, 2, 3):
        for quantity in range(1, 6):
            for setting in (0, 3):
                expected = ROWS[setting][5 * stage + quantity - 6]
                assert float(found[f"b_{stage}_{quantity}_{setting}"]) == pytest.approx(expected, rel=1e-6)
            # a reserved setting has no figures
            assert float(found[f"b_{stage}_{quantity}_5"]) == 0.0


def test_trim_factors_of_the_code_table():
    table = resistor_trim.read_code_table()
    rows = model.trim_factors(table, "ss_m20C_1v08")
    assert len(rows) == 16
    assert rows[8] == [table["ss_m20C_1v08"][8][f"stage{stage}_{chain}"] for stage in (1, 2, 3) for chain in ("r1", "r2")]
    # stage 1 follows bits 2 and 3 only, the others every bit
    assert rows[1][0] == rows[0][0] and rows[1][2] > rows[0][2]
    assert rows[15][2] > 1.2 and rows[0][2] < 0.85
    with pytest.raises(model.ModelBenchError, match="no corner"):
        model.trim_factors(table, "tt_85C_1v20")
    short = {"tt_27C_1v20": {code: table["tt_27C_1v20"][code] for code in range(15)}}
    with pytest.raises(model.ModelBenchError, match="lacks codes"):
        model.trim_factors(short, "tt_27C_1v20")


# ---------------------------------------------------------------------------
# Trim code of the deck
# ---------------------------------------------------------------------------

SEARCH = "trim search: code 6 image 0.00699 rejection 41.3 dB\n"


def test_trim_code_line():
    assert model.trim_code(SEARCH + "trim_code = 7\nfigure gm 5e-3\n") == 7
    assert model.trim_code("trim_code = 0\n") == 0
    assert model.trim_code("trim_code = 15\n") == 15


@pytest.mark.parametrize("output", [
    SEARCH,
    "",
    "trim_code =\n",
    "trim_code = seven\n",
    "trim_code = 6.5\n",
    "trim_code = 16\n",
    "trim_code = -1\n",
    "trim_code = nan\n",
    "trim_code = 7\ntrim_code = 7\n",
])
def test_missing_or_garbled_trim_code_fails(output):
    with pytest.raises(model.ModelBenchError, match="trim_code"):
        model.trim_code(output)


def test_deck_searches_the_code_before_its_analyses(tmp_path):
    core = model.read_core(schematic_core())
    text = model.deck(tmp_path / "header.spice", tmp_path / "cells.spice", core, {})
    lines = text.splitlines()
    control = lines.index(".control")
    assert lines[control + 1] == ".include bench/trim_search.inc"
    assert lines.index("op") > control + 1
    assert ".include bench/trim_lines.inc" in (ROOT / "bench" / "model_blocks.inc").read_text()
    # every piece is its own instance, the two of a double between the same nets
    pieces = [line.split() for line in lines if line.startswith("xdcr1_2_0_")]
    assert len(pieces) == sum(designed_sections(2, "r1"))
    doubles = [words for words in pieces if words[0].startswith("xdcr1_2_0_6_")]
    assert len(doubles) == 2 and doubles[0][1:3] == doubles[1][1:3]


# ---------------------------------------------------------------------------
# Bench run on canned simulator output
# ---------------------------------------------------------------------------

def canned_figures(narrow=(1, 2, 3, 4)):
    lines = [f"figure {name} {value!r}" for name, value in (figures_for() | bank_figures()).items()]
    lines += [f"figure band{setting}_transistor_gain_db {-1.9 - setting / 10!r}" for setting in narrow]
    return "\n".join(lines + ["figure transistor_gain_db -1.8839"]) + "\n"


def bench_run(tmp_path, monkeypatch, deck_output, model_output="gain_db = -1.9361\n"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic_core())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27C_1v20")
    commands = []

    def fake_run(command, folder, log, env=None):
        commands.append(command)
        return {"ngspice": deck_output, "iverilog": "", "vvp": model_output}[command[0]]

    monkeypatch.setattr(model, "run", fake_run)
    return model.main(), commands


def test_bench_runs_the_model_at_the_code_found(tmp_path, monkeypatch, capsys):
    status, commands = bench_run(tmp_path, monkeypatch, SEARCH + "trim_code = 7\n" + canned_figures())
    assert status == 0
    runs = [command for command in commands if command[0] == "vvp"]
    assert all("+trim=7" in command for command in runs)
    assert "+band=0" in runs[0] and "+frequency_hz=2e+06" in runs[0]
    # then each narrow setting at its band centre
    assert [[word for word in command if word.startswith(("+band", "+frequency_hz"))] for command in runs[1:]] == [
        ["+frequency_hz=866025", "+band=1"], ["+frequency_hz=1.73205e+06", "+band=2"],
        ["+frequency_hz=3.4641e+06", "+band=3"], ["+frequency_hz=6.9282e+06", "+band=4"]]
    printed = capsys.readouterr().out
    assert "trim_code = 7" in printed.splitlines()
    assert "gain_error_db = 0.0522" in printed.splitlines()
    # the canned model gives -1.9361 dB in every setting
    assert "band3_transistor_gain_db = -2.2000" in printed.splitlines()
    assert "band3_gain_error_db = 0.2639" in printed.splitlines()
    package = (tmp_path / "model_corner.sv").read_text()
    assert re.search(r"localparam int\s+TRIM_CODE\s+= 7;", package)
    assert "0.97343, 0.97351, 1.01607, 1.01621, 1.01613, 1.01623" in package


@pytest.mark.parametrize("code_line", ["", "trim_code = x\n", "trim_code = 3\ntrim_code = 4\n"])
def test_bench_without_a_readable_code_fails(tmp_path, monkeypatch, code_line):
    status, commands = bench_run(tmp_path, monkeypatch, SEARCH + code_line + canned_figures())
    assert status == 1
    assert [command[0] for command in commands] == ["ngspice"]


def test_bench_without_a_narrow_setting_fails(tmp_path, monkeypatch, capsys):
    status, _ = bench_run(tmp_path, monkeypatch, SEARCH + "trim_code = 7\n" + canned_figures(narrow=(1, 2, 4)))
    assert status == 1
    assert "band3_transistor_gain_db missing" in capsys.readouterr().err


def test_deck_runs_each_narrow_setting_after_the_figures(tmp_path):
    core = model.read_core(schematic_core())
    lines = model.deck(tmp_path / "header.spice", tmp_path / "cells.spice", core, {}).splitlines()
    last_figure = max(index for index, line in enumerate(lines) if line.startswith("echo figure c_"))
    first_reset = lines.index("reset")
    assert first_reset > last_figure
    assert lines[first_reset - 1:first_reset + 2] == ["alterparam band_setting = 1", "reset", "ac lin 1 866025 866025"]
    assert lines.count("reset") == 4
    assert lines[-3:] == ["echo figure band4_transistor_gain_db $&band4_transistor_gain_db", ".endc", ".end"]


def test_bench_fails_when_the_deck_fails(tmp_path, monkeypatch):
    def broken(command, folder, log, env=None):
        raise model.ModelBenchError("ngspice failed, see model_blocks.log: exit 1")

    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic_core())
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", netlist), ("DIR", tmp_path),
                        ("CORNER", "tt_27C_1v20")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(model, "run", broken)
    assert model.main() == 1


def test_negative_wiring_fails():
    core = model.CoreElements(wiring={"DRIVE_WIRE_FARAD": -1e-15})
    with pytest.raises(model.ModelBenchError, match="negative"):
        model.parameters(figures_for(), core, LOADS)


# ---------------------------------------------------------------------------
# Banks
# ---------------------------------------------------------------------------

def bank_rows(core):
    return model.band_rows(figures_for() | bank_figures(), core)


def test_band_rows_sum_the_groups_on():
    # stage 2 C1 and C2 enable 1100 1111 1110 1000 0000 in settings 0 to 4,
    # over a fixed part of 1 pF and 2 pF and groups of 0.1, 0.2, 0.4 and 0.8 pF
    rows = bank_rows(model.read_core(schematic_core()))
    groups_on = {0: 0.3, 1: 1.5, 2: 0.7, 3: 0.1, 4: 0.0}
    for setting, extra in groups_on.items():
        assert rows[setting][5] == pytest.approx((1.0 + extra) * 1e-12, rel=1e-9), setting
        assert rows[setting][6] == pytest.approx((2.0 + extra) * 1e-12, rel=1e-9), setting
    # stage 3 C1 has every group on in setting 0 and C2 all but group 3
    assert rows[0][10] == pytest.approx(2.5e-12, rel=1e-9)
    assert rows[0][11] == pytest.approx(2.7e-12, rel=1e-9)


def test_band_rows_place_the_switches():
    # per bank, an on group puts its switch's 10 fF and half the shorting
    # switch's 1 fF at the gate node and the other half at the other node; an
    # off group half its switch's 4 fF at each end and the shorting switch's
    # 2 fF at the other node
    rows = bank_rows(model.read_core(schematic_core()))
    for setting, on in ((0, 2), (1, 4), (2, 3), (3, 1), (4, 0)):
        off = 4 - on
        gate = 2 * (on * 10.5 + off * 2.0) * 1e-15
        other = (on * 0.5 + off * 4.0) * 1e-15
        assert rows[setting][7] == pytest.approx(gate, rel=1e-9), setting
        assert rows[setting][8] == pytest.approx(other, rel=1e-9), setting
        assert rows[setting][9] == pytest.approx(other, rel=1e-9), setting


def test_setting_0_switches_join_the_wires():
    core = model.read_core(schematic_core())
    figures = figures_for() | bank_figures()
    rows = model.band_rows(figures, core)
    values = model.parameters(figures, core, LOADS, rows)
    plain = model.parameters(figures_for(), model.CoreElements(), LOADS)
    assert values["C1_2"] == pytest.approx(1.3e-12, rel=1e-9)
    assert values["GATE_WIRE_FARAD_2"] == pytest.approx(rows[0][7], rel=1e-9)
    assert values["DRIVE_WIRE_FARAD"] == pytest.approx(plain["DRIVE_WIRE_FARAD"] + rows[0][3], rel=1e-9)
    # stage 2's C1 hangs on y1, stage 1's C2 too
    assert values["OUT_WIRE_FARAD_1"] == pytest.approx(plain["OUT_WIRE_FARAD_1"] + rows[0][4] + rows[0][8], rel=1e-9)
    assert values["OUT_WIRE_FARAD_3"] == pytest.approx(rows[0][14], rel=1e-9)


def test_extracted_group_with_fingers_and_plate_wiring():
    core = model.read_core(flat_text(case_cards("model_bank_group.spice"), without=STAGE2_C1G1_0))
    schematic = model.read_core(schematic_core())
    found = core.groups["c1", 2, 0, 1]
    assert sorted(card[0] for card in found.units) == ["x951", "x952"]
    assert sorted(card[0] for card in found.switch) == ["x953", "x954", "x955", "x956"]
    assert sorted(card[0] for card in found.short) == ["x957", "x958"]
    assert core.groups["c1", 2, 90, 1] == schematic.groups["c1", 2, 90, 1]
    # the plate's wiring, four phases averaged
    assert core.wiring["PLATE_ACROSS_c1_2_1"] == pytest.approx(3.2e-15 / 4)
    assert core.wiring["PLATE_GROUND_c1_2_1"] == pytest.approx(1.6e-15 / 4)
    # group 1 is on in settings 0 to 2: the wiring across joins C1 and the
    # plate's goes to the gate node; off, the plate's goes to the drive point
    rows, bare = bank_rows(core), bank_rows(schematic)
    for setting in range(5):
        on = setting <= 2
        assert rows[setting][5] - bare[setting][5] == pytest.approx(0.8e-15 if on else 0.0, abs=1e-21)
        assert rows[setting][7] - bare[setting][7] == pytest.approx(0.4e-15 if on else 0.0, abs=1e-21)
        assert rows[setting][8] - bare[setting][8] == pytest.approx(0.0 if on else 0.4e-15, abs=1e-21)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"xstage3_xc2g2_90[ab] [^\n]*\n", "", "no c2 group 2 found for stage 3 phase 90"),
    (r"xstage1_xmp_c1g0_0 [^\n]*\n", "", "group switch of c1 group 0, stage 1 phase 0"),
    (r"xstage2_xmn_c2s3_180 [^\n]*\n", "", "shorting switch of c2 group 3, stage 2 phase 180"),
    (r"(xstage2_xmn_c1s1_0 xstage2_c1t1_0 xstage2_c1s1) y1_90", r"\1 y1_0", "device on a bank plate"),
    (r"(xstage2_xc1g1_0a xstage2_c1t1_0) y1_90", r"\1 y1_270", "outside C1 and C2"),
    (r"(xstage1_xc2g3_270b xstage1_c2t3_270 y1_270 cap_cmim) w=\S+", r"\1", "w missing"),
])
def test_missing_or_misplaced_bank_card_fails(pattern, replacement, message):
    text, count = re.subn(pattern, replacement, flat_text() + "\n")
    assert count >= 1
    with pytest.raises(model.ModelBenchError, match=message):
        core = model.read_core(text)
        model.deck(Path("header.spice"), Path("cells.spice"), core, {})


def test_group_count_must_follow_the_band_table():
    text = schematic_core()
    counts = model.group_counts()
    with pytest.raises(model.ModelBenchError, match="c1 of stage 2 has group 3, the band table 3"):
        model.read_core(text, {**counts, ("c1", 2): 3})
    with pytest.raises(model.ModelBenchError, match="no c2 group 4 found for stage 1"):
        model.read_core(text, {**counts, ("c2", 1): 5})


@pytest.mark.parametrize("garble", ["absent", "banner", "short", "letters", "groups"])
def test_garbled_band_table_fails(tmp_path, garble):
    lines = (ROOT / "design" / "band_table.csv").read_text().splitlines()
    table = tmp_path / "band_table.csv"
    if garble == "banner":
        table.write_text("\n".join(lines[1:]) + "\n")
    elif garble == "short":
        table.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    elif garble == "letters":
        table.write_text("\n".join(lines[:3] + [lines[3].replace("1111", "11x1", 1)] + lines[4:]) + "\n")
    elif garble == "groups":
        table.write_text("\n".join(lines[:3] + [lines[3].replace("1111", "111", 1)] + lines[4:]) + "\n")
    with pytest.raises((model.ModelBenchError, OSError)):
        model.read_band_table(table)


def test_missing_switch_figure_fails():
    figures = figures_for() | bank_figures()
    del figures["c_sswon_c2g3_3_180"]
    with pytest.raises(model.ModelBenchError, match="c_sswon_c2g3_3_180 missing"):
        model.band_rows(figures, model.read_core(schematic_core()))


def test_deck_reads_every_group_and_switch(tmp_path):
    core = model.read_core(schematic_core())
    text = model.deck(tmp_path / "header.spice", tmp_path / "cells.spice", core, {})
    lines = text.splitlines()
    units = [line for line in lines if re.match(r"xc1g2_3_90_\d ", line)]
    # group 2 of stage 3's C1 is 2.28 pF a phase, drawn as two units
    assert units == [f"xc1g2_3_90_{index} capc1g2_3_90 0 cap_cmim w=27.54u l=27.54u" for index in (0, 1)]
    # the group switch conducts with its nmos gate high, the shorting switch is off with it low
    on = {line.split()[0]: line.split()[1:6] for line in lines if line.startswith("xgswon_c1g2_3_90_")}
    assert sorted(on.values()) == [["gswon_c1g2_3_90_a", "0", "gswon_c1g2_3_90_b", "vdd", "sg13_lv_pmos"],
                                   ["gswon_c1g2_3_90_a", "vdd", "gswon_c1g2_3_90_b", "0", "sg13_lv_nmos"]]
    off = sorted(line.split()[2] for line in lines if line.startswith("xsswoff_c1g2_3_90_"))
    assert off == ["0", "vdd"]
    for part in ("gsw", "ssw"):
        for state in ("on", "off"):
            tag = f"{part}{state}_c1g2_3_90"
            assert f"v{tag}_a {tag}_a cm dc 1m ac 1" in lines
            assert f"echo figure c_{tag} $&c_{tag}" in lines
            assert (f"echo figure r_{tag} $&r_{tag}" in lines) == (state == "on")
    echoed = [line for line in lines if line.startswith("echo figure c_gswon_")]
    assert len(echoed) == 3 * 2 * 4 * 4
