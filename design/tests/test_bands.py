# ---------------------------------------------------------------------------
# test_bands.py  capacitor banks of the programmable IF band
# ---------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import bands
import drawn
import kit
import nodal
import resistor_trim as trim
import wide

ROOT = Path(__file__).resolve().parents[2]
CORNER_NAMES = [corner.name for corner in kit.CORNERS]
IDEAL = kit.Inverter(gm=1e9, ro=1e15, cin=0.0, cgd=0.0, cdg=0.0, cout=0.0)


def _corner_items(items):
    return [item for item in items if item.condition in CORNER_NAMES]


# ---------------------------------------------------------------------------
# Acceptance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("setting", bands.NARROW)
def test_least_rejection_over_each_narrow_band(bank_judged, setting):
    items = bank_judged[setting]
    names = {item.condition for item in items}
    assert set(CORNER_NAMES) <= names
    rcs = [item.rc for item in items]
    assert min(rcs) <= 0.8041 and max(rcs) >= 1.2239
    low = [f"{item.condition} code {item.code}: {item.least_rejection_db:.2f} dB"
           for item in items if item.least_rejection_db < bands.LEAST_REJECTION_DB]
    assert not low


@pytest.mark.parametrize("setting", bands.SETTINGS)
def test_ripple_of_every_setting_at_every_corner(bank_judged, setting):
    items = _corner_items(bank_judged[setting])
    assert len(items) == len(kit.CORNERS)
    for item in items:
        assert 0.005 < item.ripple_db <= bands.RIPPLE_DB, (item.condition, item.ripple_db)


@pytest.mark.parametrize("setting", bands.SETTINGS)
def test_internal_swing_of_every_setting(bank_judged, setting):
    for item in _corner_items(bank_judged[setting]):
        assert 0.10 < item.swing_v <= bands.SWING_MOST_V, (item.condition, item.swing_v)


@pytest.mark.parametrize("corner", kit.CORNERS, ids=lambda corner: corner.name)
def test_switches_on_a_gate_node_every_setting_and_code(banked, corner):
    for stage in (1, 2, 3):
        trimmed = banked.product.stages[stage - 1]
        for setting in bands.SETTINGS:
            banks = sum(banked.bank(stage, element).gate_switches(setting, corner.switch)
                        for element in bands.CAPACITORS)
            for code in range(trim.CODES):
                total = trimmed.switch_capacitance(code, corner.switch) + banks
                assert total <= bands.SWITCH_MOST_FARAD, (stage, setting, code, total)


def test_cap_cmim_of_the_core(banked):
    total = bands.total_cmim(banked)
    assert 85e-12 < total <= bands.CMIM_MOST_FARAD
    parts = sum(part.value() for bank in banked.banks
                for part in [bank.fixed] + [group.part for group in bank.groups])
    assert total == pytest.approx(4 * parts)


@pytest.mark.parametrize("setting", bands.SETTINGS)
def test_every_node_has_a_dc_path(banked, setting):
    assert bands.floating(banked, setting) == []
    net = bands.network(banked, setting, wide.from_corner(kit.CORNERS[1]), 0)
    for stage in net.stages:
        for group in stage.c1_groups + stage.c2_groups:
            assert math.isfinite(group.series) != math.isfinite(group.shunt)


def test_a_group_with_both_switches_open_floats(banked):
    net = bands.network(banked, 1, wide.from_corner(kit.CORNERS[0]), 0)
    stages = list(net.stages)
    groups = list(stages[1].c2_groups)
    groups[0] = replace(groups[0], series=math.inf, shunt=math.inf)
    stages[1] = replace(stages[1], c2_groups=tuple(groups))
    assert nodal.floating_nodes(replace(net, stages=tuple(stages))) == [f"pc2_2_{phase}_0"
                                                                        for phase in (0, 180, 270, 90)]


# ---------------------------------------------------------------------------
# Setting 0 against today's design
# ---------------------------------------------------------------------------

def test_setting_0_keeps_r_and_c(banked, product):
    condition = wide.from_corner(kit.CORNERS[0])
    today = wide.network(product, condition, 6)
    now = bands.network(banked, 0, condition, 6)
    table = {(item.stage, item.element): item for item in drawn.read_table(ROOT / "design/elements.csv")}
    for number, (old, new) in enumerate(zip(today.stages, now.stages), start=1):
        assert (new.r1, new.r2, new.gate_capacitance) == (old.r1, old.r2, old.gate_capacitance)
        for element in bands.CAPACITORS:
            total = banked.bank(number, element).capacitance(0)
            assert total == pytest.approx(table[(number, element)].value(), rel=5e-4)


def _image_ratio(net):
    result = nodal.response(net, [wide.TONE])
    return complex(result.negative[0] / result.positive[0])


@pytest.fixture(scope="module")
def today(product):
    """Today's code and figures at each corner, without banks."""
    found = {}
    for corner in kit.CORNERS:
        condition = wide.from_corner(corner)
        code = wide.search(product, condition)[0]
        found[corner.name] = (condition, code, wide.judge(product, condition, code))
    return found


def test_setting_0_codes_and_tone_rejection_as_today(banked, product, bank_judged, today):
    for name, (condition, code, _) in today.items():
        item = next(item for item in bank_judged[0] if item.condition == name)
        assert item.code == code, name

        # the banks add at most -50 dB of image at the trim tone
        moved = _image_ratio(bands.network(banked, 0, condition, code)) - _image_ratio(
            wide.network(product, condition, code))
        assert abs(moved) <= 10 ** (-50 / 20), (name, 20 * math.log10(abs(moved)))


@pytest.mark.xfail(strict=True, reason="listed miss: setting 0's ripple rises from 0.74 to 1.07 dB at "
                   "ss_m20C_1v08 and from 0.19 to 0.50 dB at ss_m20C_1v08_lowrc with the group switches "
                   "of setting 0 held to 5 times the band top and 3 pF a gate node")
def test_setting_0_ripple_as_today(bank_judged, today):
    for name, (_, _, figures) in today.items():
        item = next(item for item in bank_judged[0] if item.condition == name)
        assert abs(item.ripple_db - figures.ripple_db) <= 0.15, (name, item.ripple_db, figures.ripple_db)


# ---------------------------------------------------------------------------
# Design checks
# ---------------------------------------------------------------------------

def test_check_passes(banked, bank_judged):
    assert bands.check(banked, bank_judged) == []


@pytest.mark.parametrize("stage", [0, 2])
def test_check_fails_with_a_pole_and_zero_swapped(banked, bank_judged, stage):
    designs = list(banked.designs)
    pairs = list(designs[2].pairs)
    pairs[stage] = replace(pairs[stage], zero=pairs[stage].pole, pole=pairs[stage].zero)
    designs[2] = replace(designs[2], pairs=tuple(pairs))
    swapped = bands.build(banked.product, designs, banked.margins)
    conditions = [wide.from_corner(corner) for corner in kit.CORNERS]
    codes = [item.code for item in _corner_items(bank_judged[0])]
    judged = {setting: [bands.judge(swapped, setting, condition, code, with_swing=setting == 2)
                        for condition, code in zip(conditions, codes)]
              for setting in bands.SETTINGS}
    failures = bands.check(swapped, judged)
    assert any(failure.startswith("setting 2") and "least rejection" in failure for failure in failures)
    assert any(failure.startswith("setting 2: zeros hold") for failure in failures)


def test_setting_0_must_be_the_wide_design(banked):
    designs = list(banked.designs)
    designs[0] = designs[1]
    with pytest.raises(ValueError):
        bands.build(banked.product, designs)


# ---------------------------------------------------------------------------
# Banks
# ---------------------------------------------------------------------------

def test_nested_bank_from_values_in_any_order():
    values = [3e-12, 1e-12, 2e-12, 5e-12, 4e-12]
    bank = bands.build_bank(2, "c1", values)
    assert bank.fixed.value() == pytest.approx(1e-12, rel=1e-3)
    assert [group.part.value() for group in bank.groups] == pytest.approx([1e-12] * 4, rel=2e-3)
    assert bank.ranks == (2, 0, 1, 4, 3)
    assert [bank.enables(setting) for setting in range(5)] == ["1100", "0000", "1000", "1111", "1110"]
    for setting, value in enumerate(values):
        assert bank.capacitance(setting) == pytest.approx(value, rel=1e-3)
    reverse = bands.build_bank(2, "c1", values[::-1])
    assert reverse.ranks == bank.ranks[::-1]


def test_coinciding_values_share_a_step():
    bank = bands.build_bank(3, "c2", [2e-12, 1e-12, 2e-12, 1.0004e-12, 3e-12])
    assert len(bank.groups) == 2
    assert [bank.enables(setting) for setting in range(5)] == ["10", "00", "10", "00", "11"]


def test_group_switch_pole_above_its_band(banked):
    slow = kit.switch(trim.SIZING_CORNER)
    for bank in banked.banks:
        for group in bank.groups:
            pole = 1 / (2 * math.pi * group.switch.resistance(slow) * group.part.value())
            assert pole >= bands.WIDE_MARGIN_LEAST * group.top_hz * 0.999, (bank.stage, bank.element, group.index)
            assert group.top_hz == max(bands.BANDS[setting][1] for setting in bands.SETTINGS
                                       if bank.is_on(group, setting))


def test_bank_states_in_the_nodal_model():
    # a group on through an ideal switch is the same capacitor as a fixed one
    capacitance = 1 / (2 * math.pi * 1e6 * 1e4)
    plain = nodal.Stage(1e4, capacitance, 1e4, capacitance)
    split = nodal.Stage(1e4, capacitance / 4, 1e4, capacitance,
                        c1_groups=(nodal.Group(3 * capacitance / 4, 1e-6, math.inf),))
    shorted = nodal.Stage(1e4, capacitance / 4, 1e4, capacitance,
                          c1_groups=(nodal.Group(3 * capacitance / 4, math.inf, 1e-6),))
    small = nodal.Stage(1e4, capacitance / 4, 1e4, capacitance)
    frequency = [0.3e6, 1e6, 3e6]

    def run(stage):
        net = nodal.Network((stage,), (IDEAL,), source_resistance=0.0, switch_resistance=0.0,
                            switch_capacitance=0.0, mux_capacitance=0.0, load_capacitance=0.0)
        return nodal.response(net, frequency).positive

    assert run(split) == pytest.approx(run(plain), rel=1e-6)
    assert run(shorted) == pytest.approx(run(small), rel=1e-6)

    # 1 kohm in series with C1, whose drive point lags by 90 degrees
    series = nodal.Stage(1e4, 0.0, 1e4, capacitance,
                         c1_groups=(nodal.Group(capacitance, 1e3, math.inf),))
    omega = 2 * math.pi * np.array(frequency)
    branch = 1j * omega * capacitance / (1 + 1j * omega * 1e3 * capacitance)
    expected = -(1e-4 - 1j * branch) / (1e-4 + 1j * omega * capacitance)
    assert run(series) == pytest.approx(expected, rel=1e-6)


def test_swing_of_one_ideal_stage():
    # R1 = R2, w R C = 1: the output carries sqrt(2) of the pin
    capacitance = 1 / (2 * math.pi * 1e6 * 1e4)
    net = nodal.Network((nodal.Stage(1e4, capacitance, 1e4, capacitance),), (IDEAL,), source_resistance=1e3,
                        switch_resistance=0.0, switch_capacitance=0.0, mux_capacitance=0.0, load_capacitance=0.0)
    assert bands.swing(net, [1e6]) == pytest.approx(0.150 * math.sqrt(2), rel=1e-5)
    assert bands.swing(net, [1e3, 1e6]) == pytest.approx(0.150 * math.sqrt(2), rel=1e-5)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_band_table_is_current(banked):
    assert (ROOT / "design/band_table.csv").read_text() == bands.band_table_text(banked)
    assert (ROOT / "design/bank_elements.csv").read_text() == bands.bank_table_text(banked)


def test_band_table_reads_back(banked):
    table = bands.read_band_table(ROOT / "design/band_table.csv")
    assert table[0][:2] == (300000, 13000000)
    assert table[1][:2] == (500000, 1500000)
    for bank in banked.banks:
        column = f"stage{bank.stage}_{bank.element}"
        for setting in bands.SETTINGS:
            assert table[setting][2][column] == bank.enables(setting)
    lines = (ROOT / "design/band_table.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by make design")
    assert lines[1] == "setting,low_hz,high_hz,stage1_c1,stage1_c2,stage2_c1,stage2_c2,stage3_c1,stage3_c2"
    assert len(lines) == 7


def _garbled(tmp_path, source, old, new, count=1):
    text = (ROOT / "design" / source).read_text()
    assert old in text
    path = tmp_path / source
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ("# generated by make design", "# written by hand"),
    ("setting,low_hz", "band,low_hz"),
    ("\n4,4000000,12000000", "\n3,4000000,12000000"),
    ("\n1,500000,1500000,", "\n1,500000,1500000,2"),
    ("\n1,500000,1500000,", "\n1,1500000,500000,"),
    ("\n4,4000000,12000000,0000", "\n4,4000000,12000000,000"),
    ("\n3,2000000,6000000,1100", "\n3,2000000,6000000,0110"),
    ("\n2,1000000,3000000,", "\n2,1e6,3000000,"),
])
def test_garbled_band_table_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        bands.read_band_table(_garbled(tmp_path, "band_table.csv", old, new))


def test_short_or_missing_band_table_fails(tmp_path):
    lines = (ROOT / "design/band_table.csv").read_text().splitlines()
    path = tmp_path / "band_table.csv"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        bands.read_band_table(path)
    with pytest.raises(FileNotFoundError):
        bands.read_band_table(tmp_path / "none.csv")


def test_bank_table_reads_back(banked):
    table = bands.read_bank_table(ROOT / "design/bank_elements.csv")
    for bank in banked.banks:
        rows = table[(bank.stage, bank.element)]
        assert [row.part for row in rows] == ["fixed"] + [f"g{group.index}" for group in bank.groups]
        assert rows[0].capacitor.value() == pytest.approx(bank.fixed.value(), rel=1e-6)
        for row, group in zip(rows[1:], bank.groups):
            assert (row.switch, row.short) == (group.switch, group.short)
            assert row.capacitor.value() == pytest.approx(group.part.value(), rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("# generated by make design", "# written by hand"),
    ("drawn_pf", "value_pf"),
    ("\n1,c1,g0,", "\n1,c1,g1,"),
    ("\n2,c2,fixed,", "\n2,c3,fixed,"),
    ("\n3,c1,g0,", "\n3,c1,g0,x"),
    (",0.50\n", ",0.13\n"),
    (",1.00,0.50,0.50\n", ",,0.50,0.50\n"),
])
def test_garbled_bank_table_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        bands.read_bank_table(_garbled(tmp_path, "bank_elements.csv", old, new))


def test_bank_table_with_a_slipped_size_fails(tmp_path, banked):
    part = banked.bank(2, "c1").groups[1].part
    old = f"\n2,c1,g1,{part.target * 1e12:.6g},{part.w_um:.2f},"
    path = _garbled(tmp_path, "bank_elements.csv", old, f"\n2,c1,g1,{part.target * 1e12:.6g},{part.w_um + 1:.2f},")
    with pytest.raises(ValueError):
        bands.read_bank_table(path)


def test_missing_bank_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bands.read_bank_table(tmp_path / "none.csv")


def test_frozen_design_garbled_fails(tmp_path, product):
    text = (ROOT / "design/bands.json").read_text()
    path = tmp_path / "bands.json"
    path.write_text(text.replace('"wide_margins"', '"margins"'))
    with pytest.raises(ValueError):
        bands.frozen(product, path)
    path.write_text(text.replace('"low_hz": 500000.0', '"low_hz": 600000.0'))
    with pytest.raises(ValueError):
        bands.frozen(product, path)
