# ---------------------------------------------------------------------------
# test_bank_netlist.py  banked stage netlists against the bank tables
# ---------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "rtl"))

import band_decode   # noqa: E402
import bank_netlist  # noqa: E402
import drawn         # noqa: E402

PHASES = drawn.PHASES


@pytest.fixture(scope="module")
def banks():
    return bank_netlist.read_banks()


@pytest.fixture(scope="module")
def settings(banks):
    return bank_netlist.read_settings(banks)


@pytest.fixture(scope="module")
def stages(banks, settings):
    import wide
    product = wide.build(wide.frozen())
    table, bands = settings
    return {number: bank_netlist.stage_text(number, product, banks, table, bands) for number in (1, 2, 3)}


def cards(text):
    """{instance: [nodes and parameters]} with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        if line.startswith("x"):
            fields = line.split()
            assert fields[0] not in found, f"{fields[0]} appears twice"
            found[fields[0]] = fields[1:]
    return found


def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt {name} (.*)$", joined, re.MULTILINE)
    assert match, f"no subcircuit {name}"
    return match.group(1).split()


# ---------------------------------------------------------------------------
# Groups and switches
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("stage", [1, 2, 3])
def test_every_group_has_its_cap_and_both_switches(stage, banks, stages):
    found = cards(stages[stage])
    for element in bank_netlist.ELEMENTS:
        bank = banks[(stage, element)]
        for index, phase in enumerate(PHASES):
            other = f"a{PHASES[(index + 1) % 4]}" if element == "c1" else f"y{phase}"
            units = lambda part: [(f"w={unit.w_um:.2f}u", f"l={unit.l_um:.2f}u") for unit in drawn.cmim_units(part)]
            for letter, (width, length) in zip(drawn.PIECES, units(bank.fixed.capacitor)):
                fixed = found[f"x{element}_{phase}{letter}"]
                assert fixed[:3] == [f"n{phase}", other, "cap_cmim"]
                assert width in fixed and length in fixed
            for group in bank.groups:
                plate = f"{element}t{group.group}_{phase}"
                for letter, (width, length) in zip(drawn.PIECES, units(group.capacitor)):
                    cap = found[f"x{element}g{group.group}_{phase}{letter}"]
                    assert cap[:3] == [plate, other, "cap_cmim"]
                    assert width in cap and length in cap
                # two equal units hold the group's value within a grid step of its side
                value = sum(unit.value() for unit in drawn.cmim_units(group.capacitor))
                assert value == pytest.approx(group.capacitor.value(), rel=0.01)
                for kind, ends, gate in (("g", {f"n{phase}", plate}, group.switch),
                                         ("s", {plate, other}, group.short)):
                    nmos = found[f"xmn_{element}{kind}{group.group}_{phase}"]
                    pmos = found[f"xmp_{element}{kind}{group.group}_{phase}"]
                    assert {nmos[0], nmos[2]} == ends and {pmos[0], pmos[2]} == ends
                    assert nmos[1] == f"{element}{kind}{group.group}"
                    assert pmos[1] == f"{element}{kind}{group.group}b"
                    assert nmos[4] == "sg13_lv_nmos" and pmos[4] == "sg13_lv_pmos"
                    assert f"w={gate.nmos_um:.2f}u" in nmos and f"w={gate.pmos_um:.2f}u" in pmos
                    assert "l=0.5u" in nmos and "l=0.5u" in pmos


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_every_plate_has_two_switches(stage, stages):
    found = cards(stages[stage])
    plates = {nodes[0] for name, nodes in found.items() if re.fullmatch(r"xc[12]g\d+_\d+[ab]", name)}
    assert plates
    for plate in plates:
        ends = [name for name, nodes in found.items()
                if name.startswith("xm") and plate in (nodes[0], nodes[2])]
        assert len(ends) == 4, f"{plate}: {ends}"
        gates = {re.sub(r"^xm[np]_", "", name) for name in ends}
        assert len(gates) == 2, f"{plate} is not behind exactly two transmission gates: {ends}"
        caps = [name for name, nodes in found.items() if name.startswith("xc") and plate in nodes[:2]]
        assert len(caps) == 2 and all(found[cap][0] == plate for cap in caps)


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_every_mosfet_has_its_diffusions_and_no_multiplier(stage, stages):
    for name, fields in cards(stages[stage]).items():
        if name.startswith("xm"):
            for key in ("as=", "ad=", "ps=", "pd="):
                assert any(field.startswith(key) for field in fields), f"{name} has no {key}"
        assert not any(field.startswith("m=") for field in fields), f"{name} has m="


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_drive_waits_on_the_other_gate(stage, banks, stages):
    """The group gate's NOR takes the delayed shorting gate and the other way round."""
    found = cards(stages[stage])
    for element in bank_netlist.ELEMENTS:
        for group in banks[(stage, element)].groups:
            index = group.group
            assert found[f"xmn_{element}g{index}_b"][:2] == [f"{element}g{index}", f"{element}s{index}d"]
            assert found[f"xmn_{element}s{index}_b"][:2] == [f"{element}s{index}", f"{element}g{index}d"]
            assert found[f"xmn_{element}g{index}d"][:2] == [f"{element}g{index}d", f"{element}g{index}b"]
            assert found[f"xmn_{element}s{index}d"][:2] == [f"{element}s{index}d", f"{element}s{index}b"]
            assert found[f"xmn_{element}s{index}_a"][1] == f"en_{element}_{index}"


# ---------------------------------------------------------------------------
# Enable order
# ---------------------------------------------------------------------------

def test_enable_ports_follow_band_en(banks, settings, stages):
    table, _ = settings
    core = bank_netlist.core_text(banks)
    joined = re.sub(r"\n\+", " ", core)
    bit = 0
    for stage in (1, 2, 3):
        ports = subckt_ports(stages[stage], f"stage{stage}")
        instance = re.search(rf"^xstage{stage} (.*)$", joined, re.MULTILINE).group(1).split()
        assert len(instance) == len(ports) + 1 and instance[-1] == f"stage{stage}"
        for element in bank_netlist.ELEMENTS:
            for group in range(len(table[0][f"stage{stage}_{element}"])):
                port = f"en_{element}_{group}"
                assert instance[ports.index(port)] == f"band{bit}", f"stage {stage} {port}"
                bit += 1
    assert bit == 24
    assert subckt_ports(core, "core")[-26:] == [f"band{index}" for index in range(24)] + ["vdd", "vss"]


def test_band_bits_follow_the_decode_package(settings):
    sys.path.insert(0, str(ROOT / "bench"))
    import bank_trial
    table, _ = settings
    for groups in table:
        literal = band_decode.lines_of(groups).replace("_", "")
        assert bank_trial.band_bits(groups) == [int(bit) for bit in reversed(literal)]


def test_top_passes_the_band_lines_to_its_core():
    top = (ROOT / "spice" / "hinvpolyphase.spice").read_text()
    ports = subckt_ports(top, "hinvpolyphase")
    assert ports[-26:] == [f"band{index}" for index in range(24)] + ["vdd", "vss"]
    joined = re.sub(r"\n\+", " ", top)
    core = re.search(r"^xcore (.*)$", joined, re.MULTILINE).group(1).split()
    assert core[-27:] == [f"band{index}" for index in range(24)] + ["vdd", "vss", "core"]


# ---------------------------------------------------------------------------
# Garbled tables
# ---------------------------------------------------------------------------

def edited(tmp_path, old, new):
    text = bank_netlist.BANK_TABLE.read_text()
    assert old in text
    path = tmp_path / "bank_elements.csv"
    path.write_text(text.replace(old, new, 1))
    return path


def first_group_row():
    return next(line for line in bank_netlist.BANK_TABLE.read_text().splitlines() if line.startswith("1,c1,g0,"))


@pytest.mark.parametrize("change", ["order", "number", "fixed", "drawn", "missing", "fields", "length"])
def test_garbled_bank_table_fails(tmp_path, change):
    row = first_group_row()
    fields = row.split(",")
    if change == "order":
        path = edited(tmp_path, row, row.replace(",g0,", ",g1,"))
    elif change == "number":
        path = edited(tmp_path, row, ",".join(fields[:8] + ["1.x"] + fields[9:]))
    elif change == "fixed":
        path = edited(tmp_path, "1,c1,fixed,", "1,c1,fixd,")
    elif change == "drawn":
        path = edited(tmp_path, row, ",".join(fields[:6] + [f"{float(fields[6]) * 2:g}"] + fields[7:]))
    elif change == "missing":
        path = tmp_path / "bank_elements.csv"
        path.write_text("\n".join(line for line in bank_netlist.BANK_TABLE.read_text().splitlines()
                                  if not line.startswith("3,c2,")) + "\n")
    elif change == "fields":
        path = edited(tmp_path, row, row + ",1")
    else:
        path = edited(tmp_path, row, ",".join(fields[:13] + ["0.13"]))
    with pytest.raises(bank_netlist.BankTableError):
        bank_netlist.read_banks(path)


def test_missing_bank_table_fails(tmp_path):
    with pytest.raises(bank_netlist.BankTableError, match="missing"):
        bank_netlist.read_banks(tmp_path / "none.csv")


def test_band_table_of_other_widths_fails(banks):
    with pytest.raises(bank_netlist.BankTableError, match="groups"):
        bank_netlist.read_settings(banks, CASES / "band_table_mixed.csv")


def test_garbled_band_table_fails(banks, tmp_path):
    path = tmp_path / "band_table.csv"
    shutil.copy(bank_netlist.BAND_TABLE, path)
    path.write_text(path.read_text().replace(",1111,", ",11x1,", 1))
    with pytest.raises(bank_netlist.BankTableError):
        bank_netlist.read_settings(banks, path)


# ---------------------------------------------------------------------------
# Written files
# ---------------------------------------------------------------------------

def test_written_core_and_band_sources_are_current(banks, settings):
    table, _ = settings
    assert (ROOT / "spice" / "core.spice").read_text() == bank_netlist.core_text(banks)
    assert (ROOT / "bench" / "band_lines.inc").read_text() == bank_netlist.band_lines_text(banks, table)
    assert (ROOT / "bench" / "band_set.inc").read_text() == bank_netlist.band_set_text(banks, table)


@pytest.mark.parametrize("setting", range(5))
def test_band_sources_give_the_table_levels(banks, settings, setting):
    """Each source's condition, evaluated for the setting, against the band
    bits that the decode package drives."""
    sys.path.insert(0, str(ROOT / "bench"))
    import bank_trial
    table, _ = settings
    levels = {}
    for line in bank_netlist.band_lines_text(banks, table).splitlines():
        match = re.fullmatch(r"vband(\d+) band\1d 0 \{vdd \* \((.*) \? 1 : 0\)\}", line)
        if match:
            condition = match.group(2).replace("||", " or ").replace("band_setting", str(setting))
            levels[int(match.group(1))] = int(eval(condition))
    assert [levels[bit] for bit in range(len(levels))] == bank_trial.band_bits(table[setting])



@pytest.mark.parametrize("setting", range(5))
def test_band_control_lines_give_the_table_levels(banks, settings, setting):
    """Each line's composed levels, indexed by the setting, against the band
    bits that the decode package drives, and every line altered once."""
    sys.path.insert(0, str(ROOT / "bench"))
    import bank_trial
    table, _ = settings
    text = bank_netlist.band_set_text(banks, table)
    levels = {int(bit): [int(value) for value in values.split()]
              for bit, values in re.findall(r"^compose band_on(\d+) values ((?:[01] ?)+)$", text, re.MULTILINE)}
    altered = re.findall(r"^alter vband(\d+) dc = band_vdd \* band_on\1\[band_now\]$", text, re.MULTILINE)
    assert sorted(map(int, altered)) == list(range(len(levels)))
    assert [levels[bit][setting] for bit in range(len(levels))] == bank_trial.band_bits(table[setting])
