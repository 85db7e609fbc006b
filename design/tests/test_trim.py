# ---------------------------------------------------------------------------
# test_trim.py  resistor trim, tester's search and the wide design
# ---------------------------------------------------------------------------

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

import bank_netlist
import kit
import resistor_trim as trim
import wide

ROOT = Path(__file__).resolve().parents[2]


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def test_bits_of_a_code():
    assert [trim.bit_set(10, bit) for bit in range(4)] == [False, True, False, True]
    assert [trim.bit_set(5, bit) for bit in range(4)] == [True, False, True, False]
    with pytest.raises(ValueError):
        trim.bit_set(16, 0)
    with pytest.raises(ValueError):
        trim.target_factor(2, -1)


@pytest.mark.parametrize("stage", [2, 3])
def test_fine_stages_cover_the_rc_envelope(product, stage):
    trimmed = product.stages[stage - 1]
    for chain in trim.CHAINS:
        factors = [trimmed.factor(chain, code) for code in range(trim.CODES)]
        assert factors[0] <= 1 / 1.224 * 1.002 and factors[-1] >= 1 / 0.804 * 0.998, factors
        steps = [high / low - 1 for low, high in zip(factors, factors[1:])]
        assert all(0 < step <= 0.036 for step in steps), steps
        assert max(steps) == pytest.approx(0.0348, abs=0.002)


def test_coarse_stage_follows_the_fine_code(product):
    trimmed, fine = product.stages[0], product.stages[1]
    for chain in trim.CHAINS:
        factors = [trimmed.factor(chain, code) for code in range(trim.CODES)]
        groups = sorted(set(round(value, 6) for value in factors))
        assert len(groups) == 4
        steps = [high / low - 1 for low, high in zip(groups, groups[1:])]
        assert all(0.09 < step <= 0.15 for step in steps), steps
        for code in range(trim.CODES):
            assert abs(factors[code] / fine.factor(chain, code) - 1) <= 0.075


def test_every_gate_is_under_a_third_of_its_segment(product):
    slow = kit.switch(trim.SIZING_CORNER)
    for trimmed in product.stages:
        for segment in trimmed.segments:
            share = segment.gate.resistance(slow) / segment.value()
            assert share <= trim.GATE_SHARE * 1.001, (segment.stage, segment.chain, segment.bit, share)


@pytest.mark.parametrize("corner", kit.CORNERS, ids=lambda corner: corner.name)
def test_gates_on_a_gate_node_stay_under_3_pf(product, corner):
    for trimmed in product.stages:
        for code in range(trim.CODES):
            capacitance = trimmed.switch_capacitance(code, corner.switch)
            assert 0.05e-12 < capacitance <= trim.SWITCH_MOST_FARAD, (trimmed.stage, code)


def test_switch_capacitance_counts_on_and_off_gates():
    gate = trim.Gate(2, 5.0, 2.5)
    switch = kit.Switch(5000.0, 50000.0, 6e-15, 1e-15)
    assert gate.capacitance(switch, on=True) == pytest.approx(15.0 * 6e-15)
    assert gate.capacitance(switch, on=False) == pytest.approx(15.0 * 1e-15)
    assert gate.resistance(switch) == pytest.approx(1 / (10 / 5000 + 5 / 50000))


# ---------------------------------------------------------------------------
# Search and figures
# ---------------------------------------------------------------------------

def test_search_follows_the_rc_factor(product):
    codes = [wide.search(product, wide.scaled(rc))[0] for rc in (0.81, 1.0, 1.2)]
    assert codes[0] == 15 and codes[2] in (0, 1) and 5 <= codes[1] <= 7


def test_search_picks_the_smallest_image(product, monkeypatch):
    readings = iter([5.0, 3.0, 0.5, 4.0] + [9.0] * 12)
    real = wide.nodal.response

    def fake(network, frequency):
        result = real(network, frequency)
        result.pad_negative = result.pad_negative * 0 + next(readings)
        return result

    monkeypatch.setattr(wide.nodal, "response", fake)
    assert wide.search(product, wide.scaled(1.0))[0] == 2


def test_rejection_at_the_tone_after_the_search(judged):
    names = [item.condition for item in judged]
    assert sum(name.startswith("RC ") for name in names) == wide.SWEEP_POINTS
    assert any("85 C" in name for name in names)
    rcs = [item.rc for item in judged]
    assert min(rcs) == pytest.approx(0.804) and max(rcs) == pytest.approx(1.224, abs=1e-3)
    for item in judged:
        assert item.rejection_tone_db >= wide.PREDICTED_LEAST_DB, item


def test_ripple_after_the_search(judged):
    worst = max(item.ripple_db for item in judged)
    assert 0.1 < worst <= 1.5


def test_untrimmed_part_misses_at_the_rc_ends(product):
    # nominal code at the extremes: the zeros move as they did before the trim
    for rc in (0.804, 1.224):
        item = wide.judge(product, wide.scaled(rc), code=6)
        assert item.rejection_tone_db < 32


def test_wide_check_passes(product, judged):
    assert wide.check(product, judged) == []


@pytest.mark.parametrize("stage", [0, 2])
def test_wide_check_fails_with_a_pole_and_zero_swapped(product, judged, stage):
    pairs = list(product.design.pairs)
    pairs[stage] = replace(pairs[stage], zero=pairs[stage].pole, pole=pairs[stage].zero)
    swapped = wide.build(wide.elements.Design(tuple(pairs)))
    failures = wide.check(swapped, [wide.judge(swapped, condition) for condition in wide.conditions()[:5]])
    assert failures


def test_worst_rejection_takes_the_span_ends():
    zeros = (9.6e6, 2.0e6, 0.43e6)
    still = wide.worst_rejection(zeros, [(1.0, 1.0)] * 3)
    moved = wide.worst_rejection(zeros, [(0.95, 1.05), (0.98, 1.02), (0.98, 1.02)])
    assert moved < still - 0.3
    assert wide.worst_rejection(zeros, [(1.05, 0.95), (1.02, 0.98), (1.02, 0.98)]) == pytest.approx(moved)


def test_frozen_design_garbled(tmp_path):
    path = tmp_path / "wide.json"
    with pytest.raises(FileNotFoundError):
        wide.frozen(path)
    path.write_text('{"pairs": [{"pair": "high", "zero_hz": 1e6}]}')
    with pytest.raises(ValueError):
        wide.frozen(path)


# ---------------------------------------------------------------------------
# Written files
# ---------------------------------------------------------------------------

def test_written_files_are_current(product):
    assert (ROOT / "design" / "trim_elements.csv").read_text() == trim.trim_table_text(product.stages)
    assert (ROOT / "design" / "trim_codes.csv").read_text() == trim.code_table_text(product.stages)
    banks = bank_netlist.read_banks()
    table, edges = bank_netlist.read_settings(banks)
    for number in (1, 2, 3):
        written = bank_netlist.stage_text(number, product, banks, table, edges)
        assert (ROOT / "spice" / f"stage{number}.spice").read_text() == written


def test_trim_table_reads_back(product):
    segments = trim.read_trim_table()
    assert len(segments) == 4 * 2 * (2 + 4 + 4)
    for trimmed in product.stages:
        for segment in trimmed.segments:
            back = segments[(segment.stage, segment.chain, segment.bit, segment.phase)]
            assert back.value() == pytest.approx(segment.value(), rel=1e-9)
            assert back.gate == segment.gate and back.parallel == segment.parallel


def test_trim_table_garbled(tmp_path):
    text = (ROOT / "design" / "trim_elements.csv").read_text()
    path = tmp_path / "trim.csv"
    with pytest.raises(FileNotFoundError):
        trim.read_trim_table(path)
    path.write_text(text.replace(",series,", ",serial,", 1))
    with pytest.raises(ValueError):
        trim.read_trim_table(path)
    lines = text.splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="missing"):
        trim.read_trim_table(path)


def test_code_table_reads_back():
    table = trim.read_code_table()
    assert sorted(table) == sorted(corner.name for corner in kit.CORNERS)
    typical = table["tt_27C_1v20"]
    assert typical[0]["stage2_r1"] == pytest.approx(1 / 1.224, abs=2e-3)
    assert typical[15]["stage2_r1"] == pytest.approx(1 / 0.804, abs=2e-3)


def test_code_table_garbled(tmp_path):
    text = (ROOT / "design" / "trim_codes.csv").read_text()
    path = tmp_path / "codes.csv"
    path.write_text(text.replace("tt_27C_1v20,15,", "tt_27C_1v20,16,", 1))
    with pytest.raises(ValueError):
        trim.read_code_table(path)
    path.write_text(text.replace(",0.8", ",x0.8", 1))
    with pytest.raises(ValueError):
        trim.read_code_table(path)


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_every_node_has_a_dc_path_at_any_code(stage):
    """With every gate off, rppd alone must still tie each net to a port. A
    bank group's plate is held by its group or its shorting switch instead
    (tests/test_bank_netlist.py, every plate has two switches), so it is left
    out here."""
    text = (ROOT / "spice" / f"stage{stage}.spice").read_text()
    ports = set(re.search(rf"\.subckt stage{stage} (.*)", text).group(1).split())
    links = {}
    nets = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        if "rppd" in fields or "cap_cmim" in fields or "hinv" in fields:
            first, second = fields[1], fields[2]
            nets.update((first, second))
            if "rppd" in fields:
                links.setdefault(first, set()).add(second)
                links.setdefault(second, set()).add(first)
    reached, todo = set(), [net for net in ports if net in links]
    while todo:
        net = todo.pop()
        if net not in reached:
            reached.add(net)
            todo.extend(links.get(net, ()))
    plates = {net for net in nets if re.fullmatch(r"c[12]t\d+_\d+", net)}
    floating = sorted(net for net in nets - plates if net not in reached and net not in ports)
    assert floating == []
    assert len(plates) == 4 * 8
    assert len(reached) > 40


def test_every_gate_has_its_drive(product):
    text = (ROOT / "spice" / "stage1.spice").read_text()
    assert "trim0" not in text and "xmn_trimb2 trimb2 trim2 vss vss" in text
    for stage in (2, 3):
        text = (ROOT / "spice" / f"stage{stage}.spice").read_text()
        for bit in range(4):
            assert f"xmn_trimb{bit} trimb{bit} trim{bit} vss vss" in text
            assert f"xmp_trimb{bit} trimb{bit} trim{bit} vdd vdd" in text


def test_nominal_code_is_the_controller_reset(product):
    factors = [product.stages[1].factor("r1", code) for code in range(trim.CODES)]
    nearest = min(range(trim.CODES), key=lambda code: abs(factors[code] - 1))
    source = (ROOT / "rtl" / "ppf_ctrl.sv").read_text()
    found = re.search(r"localparam logic \[3:0\] TRIM_NOMINAL = 4'd(\d+);", source)
    assert found, "ppf_ctrl has no TRIM_NOMINAL"
    assert int(found.group(1)) == nearest
    assert (ROOT / "bench" / "trim_lines.inc").read_text().count(
        f"trimbit0 = {nearest & 1} trimbit1 = {nearest >> 1 & 1} trimbit2 = {nearest >> 2 & 1} "
        f"trimbit3 = {nearest >> 3 & 1}") == 1


def test_each_segment_has_its_own_line():
    for stage, bits in trim.STAGE_BITS.items():
        for chain in trim.CHAINS:
            assert [trim.gate_line(stage, chain, bit) for bit in bits] == list(bits)
    with pytest.raises(ValueError):
        trim.gate_line(1, "r1", 0)
    with pytest.raises(ValueError):
        trim.gate_line(2, "r3", 1)


def test_every_trim_gate_carries_its_reason():
    for stage in (1, 2, 3):
        lines = (ROOT / "spice" / f"stage{stage}.spice").read_text().splitlines()
        gates = [index for index, line in enumerate(lines) if re.match(r"xm[np]_r[12]t\d_\d+ ", line)]
        assert len(gates) == 2 * 2 * 4 * len(trim.STAGE_BITS[stage])
        for index in gates[::2]:
            bit = lines[index].split()[0][7]
            assert re.fullmatch(rf"\* bit {bit} gate, [\d.]+ ohm at {trim.SIZING_CORNER}, "
                                r"0\.1\d\d of its segment, pmos at half width", lines[index - 1])
