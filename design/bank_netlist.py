#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bank_netlist.py  stages with banked C1 and C2, the core and its band lines
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import bank_table
import drawn
import kit
import resistor_trim as trim
from stage_netlist import PAIR_TEXT, chain_lines, describe_chain, mos_card

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "rtl"))
import band_decode  # noqa: E402

BANK_TABLE = HERE / "bank_elements.csv"
BAND_TABLE = HERE / "band_table.csv"
WRITER = "make design (python3 design/bank_netlist.py)"

ELEMENTS = ("c1", "c2")

# Local drive of a group. Both switch gates come from NOR gates that each
# wait for the other's gate through two inverters, one of them long, so a
# switch can only close once the other has opened.
LOGIC_L_UM = 0.13
DELAY_L_UM = 2.0


class BankTableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Bank table
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Bank:
    stage: int
    element: str
    fixed: bank_table.Row
    groups: tuple


def read_banks(path=BANK_TABLE):
    """{(stage, element): Bank} of bank_elements.csv, one phase each."""
    try:
        rows = bank_table.read_bank_table(path)
    except (OSError, ValueError) as error:
        raise BankTableError(str(error)) from None
    return {key: Bank(*key, parts[0], tuple(parts[1:])) for key, parts in rows.items()}


def read_settings(banks, path=BAND_TABLE):
    """Band table rows, each bank's group count held to the bank table."""
    try:
        table = band_decode.read_table(path)
    except band_decode.BandTableError as error:
        raise BankTableError(str(error)) from None
    for (stage, element), bank in banks.items():
        column = f"stage{stage}_{element}"
        if len(table[0][column]) != len(bank.groups):
            raise BankTableError(f"{path}: {column} has {len(table[0][column])} groups, "
                                 f"{len(bank.groups)} in the bank table")
    try:
        edges = band_bands(path)
    except (OSError, ValueError) as error:
        raise BankTableError(str(error)) from None
    return table, edges


def band_bands(path=BAND_TABLE):
    """(low_hz, high_hz) of every setting."""
    table = bank_table.read_band_table(path)
    return [(float(low), float(high)) for low, high, _ in (table[setting] for setting in sorted(table))]


def enable_ports(banks, stage):
    return [f"en_{element}_{group.group}" for element in ELEMENTS for group in banks[(stage, element)].groups]


def band_lines(banks):
    """{(stage, element, group): band_en bit}, bit 0 stage1_c1 group 0."""
    found, bit = {}, 0
    for stage in (1, 2, 3):
        for element in ELEMENTS:
            for group in banks[(stage, element)].groups:
                found[(stage, element, group.group)] = bit
                bit += 1
    return found


# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------

def settings_on(table, stage, element, group):
    return [setting for setting, row in enumerate(table) if row[f"stage{stage}_{element}"][group] == "1"]


def nor_lines(name, output, first, second, what, load_um):
    middle = f"{output}m"
    return [
        f"* {what} NOR, 2/0.13 um nmos, 8/0.13 um pmos in series: {load_um:.1f} um of switch gate",
        mos_card(f"xmn_{name}_a", output, first, "vss", "vss", "sg13_lv_nmos", 1, 2.0, LOGIC_L_UM),
        mos_card(f"xmn_{name}_b", output, second, "vss", "vss", "sg13_lv_nmos", 1, 2.0, LOGIC_L_UM),
        mos_card(f"xmp_{name}_a", middle, first, "vdd", "vdd", "sg13_lv_pmos", 1, 8.0, LOGIC_L_UM),
        mos_card(f"xmp_{name}_b", output, second, middle, "vdd", "sg13_lv_pmos", 1, 8.0, LOGIC_L_UM),
    ]


def inverter_lines(name, output, source, comment, nmos_um, pmos_um, length_um):
    return [f"* {comment}",
            mos_card(f"xmn_{name}", output, source, "vss", "vss", "sg13_lv_nmos", 1, nmos_um, length_um),
            mos_card(f"xmp_{name}", output, source, "vdd", "vdd", "sg13_lv_pmos", 1, pmos_um, length_um)]


def drive_lines(element, group):
    """Gates of one group's switches in all four phases. The group gate waits
    for the delayed shorting gate and the other way round."""
    index = group.group
    enable, inverse = f"en_{element}_{index}", f"{element}e{index}b"
    gate, short = f"{element}g{index}", f"{element}s{index}"
    four = len(drawn.PHASES)
    lines = [f"* {element.upper()} group {index} drive"]
    lines += inverter_lines(f"{element}e{index}", inverse, enable,
                            "enable inverse, 2/0.13 and 4/0.13 um: static line", 2.0, 4.0, LOGIC_L_UM)
    lines += nor_lines(f"{element}g{index}", gate, inverse, f"{short}d", "group gate", four * group.switch.nmos_um)
    lines += inverter_lines(f"{element}g{index}b", f"{gate}b", gate,
                            f"pmos gate, 2/0.13 and 4/0.13 um: {four * group.switch.pmos_um:.1f} um of switch gate",
                            2.0, 4.0, LOGIC_L_UM)
    lines += inverter_lines(f"{element}g{index}d", f"{gate}d", f"{gate}b",
                            "delay, 0.5/2 and 1/2 um: the shorting gate waits on it", 0.5, 1.0, DELAY_L_UM)
    lines += nor_lines(f"{element}s{index}", short, enable, f"{gate}d", "shorting gate", four * group.short.nmos_um)
    lines += inverter_lines(f"{element}s{index}b", f"{short}b", short,
                            f"pmos gate, 2/0.13 and 4/0.13 um: {four * group.short.pmos_um:.1f} um of switch gate",
                            2.0, 4.0, LOGIC_L_UM)
    lines += inverter_lines(f"{element}s{index}d", f"{short}d", f"{short}b",
                            "delay, 0.5/2 and 1/2 um: the group gate waits on it", 0.5, 1.0, DELAY_L_UM)
    return lines


def part_units(part, phase):
    """Units a and b of a bank part in one phase. The netlist and the drawing
    both take them from here."""
    return drawn.cmim_units(part.capacitor)


def cmim_cards(name, top, bottom, part, phase):
    """A part as two equal units, x<name>a and ..b, which the drawing puts in
    a 2 x 4 block with the other phases' units in common centroid."""
    return [f"{name}{letter} {top} {bottom} cap_cmim w={unit.w_um:.2f}u l={unit.l_um:.2f}u"
            for unit, letter in zip(part_units(part, phase), drawn.PIECES)]


def bank_lines(bank, phase, gate_node, other, table, edges):
    """Fixed part on the gate node, then each group's plate behind its
    switch, with its shorting switch to the other plate."""
    element = bank.element
    sizing = kit.switch(trim.SIZING_CORNER)
    lines = [f"* {element.upper()} fixed part, {bank.fixed.capacitor.value() * 1e12:.3f} pF in two units",
             *cmim_cards(f"x{element}_{phase}", gate_node, other, bank.fixed, phase)]
    for group in bank.groups:
        index = group.group
        plate = f"{element}t{index}_{phase}"
        value = group.capacitor.value()
        on = settings_on(table, bank.stage, element, index)
        top = max((edges[setting][1] for setting in on), default=math.nan)
        ohm = group.switch.resistance(sizing)
        pole = 1 / (2 * math.pi * ohm * value)
        lines.append(f"* {element.upper()} group {index}, {value * 1e12:.3f} pF in two units, on in settings "
                     f"{' '.join(str(setting) for setting in on) or 'none'}")
        lines += cmim_cards(f"x{element}g{index}_{phase}", plate, other, group, phase)
        lines.append(f"* group switch, {ohm:.0f} ohm at {trim.SIZING_CORNER}, pole at {pole / 1e6:.0f} MHz, "
                     f"{pole / top:.1f} x its top band edge")
        lines.append(mos_card(f"xmn_{element}g{index}_{phase}", gate_node, f"{element}g{index}", plate, "vss",
                              "sg13_lv_nmos", group.switch.fingers, group.switch.nmos_finger_um, trim.GATE_L_UM))
        lines.append(mos_card(f"xmp_{element}g{index}_{phase}", gate_node, f"{element}g{index}b", plate, "vdd",
                              "sg13_lv_pmos", group.switch.fingers, group.switch.pmos_finger_um, trim.GATE_L_UM))
        lines.append("* shorting switch, smallest gate: it holds the plate's DC level and carries no signal")
        lines.append(mos_card(f"xmn_{element}s{index}_{phase}", plate, f"{element}s{index}", other, "vss",
                              "sg13_lv_nmos", group.short.fingers, group.short.nmos_finger_um, trim.GATE_L_UM))
        lines.append(mos_card(f"xmp_{element}s{index}_{phase}", plate, f"{element}s{index}b", other, "vdd",
                              "sg13_lv_pmos", group.short.fingers, group.short.pmos_finger_um, trim.GATE_L_UM))
    return lines


def describe_bank(bank):
    groups = " ".join(f"{group.capacitor.value() * 1e12:.3f}" for group in bank.groups)
    return (f"{bank.element.upper()} fixed {bank.fixed.capacitor.value() * 1e12:.3f} pF, "
            f"groups {groups} pF from group 0")


def stage_text(number, product, banks, table, edges):
    pair = product.design.pairs[number - 1]
    trimmed = product.stages[number - 1]
    bits = trim.STAGE_BITS[number]
    trim_ports = " ".join(f"trim{bit}" for bit in bits)
    enables = " ".join(enable_ports(banks, number))
    columns = " ".join(f"{table[setting][f'stage{number}_c1']}/{table[setting][f'stage{number}_c2']}"
                       for setting in range(len(table)))

    out = [
        "* ---------------------------------------------------------------------------",
        f"* stage{number}.spice  polyphase stage, {PAIR_TEXT[pair.name]}, trimmed R, banked C",
        "* ---------------------------------------------------------------------------",
        f"* Generated by {WRITER}",
        "* from design/wide.json, design/bank_elements.csv and design/band_table.csv;",
        "* do not edit.",
        "*",
        "* C1 of phase k hangs on drive point k+90, which puts the zero at negative",
        "* frequency; C2 on the phase's output. Each is a fixed part on the gate",
        "* node and groups whose top plates sit behind a group switch to the gate",
        "* node. A group that is off has its top plate shorted to its other plate,",
        "* so it carries no current and the plate keeps a DC path. en_c1_G and",
        "* en_c2_G enable group G; the switches of a group break before they make",
        "* in either direction. Every part is two equal units, a and b, so that the",
        "* drawing holds the four phases in common centroid.",
        "*",
        "* R1 and R2 are a fixed part, drawn as two rppd halves that interleave",
        "* A B C D D C B A, and trim segments towards the gate node, the highest bit",
        "* on it, where the signal is smallest. A segment is in while its bit is set;",
        "* otherwise its gate shorts it. The nmos does the work at the gate node's",
        "* level (0.49 V at ss_m20C_1v08, where the pmos conducts under 2 % of it);",
        "* the pmos at half its width keeps the gate closed as the level rises.",
        "* The wires are the extraction's, so no estimated wire loads stand here.",
        f"* Setting 0: zero at -{pair.zero / 1e6:.4f} MHz, pole at {pair.pole / 1e6:.4f} MHz, "
        f"gain {pair.gain:.3f}.",
        "*",
    ]
    out += ["* " + describe_chain(trimmed, chain) for chain in trim.CHAINS]
    out += ["* " + describe_bank(banks[(number, element)]) for element in ELEMENTS]
    out += [f"* C1/C2 enables of settings 0 to {len(table) - 1}, group 0 first: {columns}"]
    out += [
        "",
        f".subckt stage{number} a0 a90 a180 a270 y0 y90 y180 y270 {trim_ports}",
        f"+ {enables} vdd vss",
        "",
        "* trim gate drive",
        "* 2/0.13 um and 4/0.13 um: static lines, speed is no concern",
    ]
    for bit in bits:
        out.append(mos_card(f"xmn_trimb{bit}", f"trimb{bit}", f"trim{bit}", "vss", "vss", "sg13_lv_nmos", 1, 2.0, 0.13))
        out.append(mos_card(f"xmp_trimb{bit}", f"trimb{bit}", f"trim{bit}", "vdd", "vdd", "sg13_lv_pmos", 1, 4.0, 0.13))

    for element in ELEMENTS:
        for group in banks[(number, element)].groups:
            out += [""] + drive_lines(element, group)

    for index, phase in enumerate(drawn.PHASES):
        lagging = drawn.PHASES[(index + 1) % 4]
        gate_node = f"n{phase}"
        out += ["", f"* phase {phase}"]
        out += chain_lines(number, "r1", phase, f"a{phase}", gate_node, trimmed.fixed["r1"],
                           [segment for segment in trimmed.segments if segment.chain == "r1" and segment.phase == phase])
        out += bank_lines(banks[(number, "c1")], phase, gate_node, f"a{lagging}", table, edges)
        out += chain_lines(number, "r2", phase, f"y{phase}", gate_node, trimmed.fixed["r2"],
                           [segment for segment in trimmed.segments if segment.chain == "r2" and segment.phase == phase])
        out += bank_lines(banks[(number, "c2")], phase, gate_node, f"y{phase}", table, edges)
        out.append(f"xinv_{phase} {gate_node} y{phase} vdd vss hinv")
    out += [f".ends stage{number}", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Core and top
# ---------------------------------------------------------------------------

def band_ports(banks):
    return [f"band{bit}" for bit in range(len(band_lines(banks)))]


def wrapped(ports, width=78):
    lines, line = [], "+"
    for port in ports:
        if len(line) + len(port) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + port
    return lines + [line]


def core_text(banks):
    lines = band_lines(banks)
    stage_bands = {stage: [f"band{lines[(stage, element, group.group)]}"
                           for element in ELEMENTS for group in banks[(stage, element)].groups]
                   for stage in (1, 2, 3)}
    out = [
        "* ---------------------------------------------------------------------------",
        "* core.spice  three banked polyphase stages in cascade",
        "* ---------------------------------------------------------------------------",
        f"* Generated by {WRITER}; do not edit.",
        "* The high pair comes first, where its small capacitors load the 1 kohm",
        "* source least. Every order refines to about the same ripple in the element",
        "* design program, so source loading decided.",
        "* band0 to band23 are band_en of ppf_ctrl: bit 0 is stage 1 C1 group 0,",
        "* then its further groups, stage 1 C2, stage 2 C1 ... stage 3 C2.",
        "",
        ".subckt core a0 a90 a180 a270",
        "+ y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270 y3_0 y3_90 y3_180 y3_270",
        "+ trim0 trim1 trim2 trim3",
        *wrapped(band_ports(banks) + ["vdd", "vss"]),
        "xstage1 a0 a90 a180 a270 y1_0 y1_90 y1_180 y1_270 trim2 trim3",
        *wrapped(stage_bands[1] + ["vdd", "vss", "stage1"]),
        "xstage2 y1_0 y1_90 y1_180 y1_270 y2_0 y2_90 y2_180 y2_270 trim0 trim1 trim2 trim3",
        *wrapped(stage_bands[2] + ["vdd", "vss", "stage2"]),
        "xstage3 y2_0 y2_90 y2_180 y2_270 y3_0 y3_90 y3_180 y3_270 trim0 trim1 trim2 trim3",
        *wrapped(stage_bands[3] + ["vdd", "vss", "stage3"]),
        ".ends core",
        "",
    ]
    return "\n".join(out)


def include_header(name, what, notes):
    """Header of a generated bench include."""
    rule = "* " + "-" * 75
    return [rule, f"* {name}  {what}", rule, f"* Generated by {WRITER}", *notes, ""]


def band_line_rows(banks, table):
    """(bit, settings it is on in, comment line) of every band line, bit 0 first."""
    for (stage, element, group), bit in sorted(band_lines(banks).items(), key=lambda item: item[1]):
        on = settings_on(table, stage, element, group)
        yield bit, on, (f"* stage {stage} {element.upper()} group {group}, on in settings "
                        f"{' '.join(str(setting) for setting in on) or 'none'}")


def band_lines_text(banks, table):
    """bench/band_lines.inc: a source on every band line, at the levels of the
    setting that the parameter band_setting names."""
    out = include_header("band_lines.inc", "BAND sources of the decks", [
        "* from design/band_table.csv; do not edit. Setting 0, the specified band,",
        "* unless the deck sets band_setting after it includes this file (the last",
        "* .param wins). bench/fixture.inc puts 100 ohm in each line."])
    out.append(".param band_setting = 0")
    for bit, on, comment in band_line_rows(banks, table):
        test = " || ".join(f"band_setting == {setting}" for setting in on) or "0"
        out += [comment, f"vband{bit} band{bit}d 0 {{vdd * ({test} ? 1 : 0)}}"]
    return "\n".join(out) + "\n"


def band_set_text(banks, table):
    """bench/band_set.inc: control lines that move every band line to the
    levels of the setting in the vector band_now, with no reset."""
    out = include_header("band_set.inc", "BAND lines of one setting, control lines", [
        "* from design/band_table.csv; do not edit. Included inside .control with",
        "* band_now set in the const plot: every band line of bench/band_lines.inc",
        "* goes to that setting's level at the supply of vsupply, for the analyses",
        "* that follow. alter keeps the circuit, so no reset is needed."])
    out += ["setplot const", "let band_vdd = @vsupply[dc]"]
    for bit, on, comment in band_line_rows(banks, table):
        levels = " ".join("1" if setting in on else "0" for setting in range(len(table)))
        out += [comment, f"compose band_on{bit} values {levels}",
                f"alter vband{bit} dc = band_vdd * band_on{bit}[band_now]"]
    return "\n".join(out) + "\n"


def write_netlists(root=ROOT):
    """The stage netlists and the core into spice/, the band sources and their
    control lines into bench/."""
    import wide

    banks = read_banks()
    table, edges = read_settings(banks)
    product = wide.build(wide.frozen())
    root = Path(root)
    for number in (1, 2, 3):
        (root / "spice" / f"stage{number}.spice").write_text(stage_text(number, product, banks, table, edges))
    (root / "spice" / "core.spice").write_text(core_text(banks))
    (root / "bench" / "band_lines.inc").write_text(band_lines_text(banks, table))
    (root / "bench" / "band_set.inc").write_text(band_set_text(banks, table))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the banked stages, the core and the band sources.")
    parser.add_argument("root", type=Path, nargs="?", default=ROOT, help="project root to write into")
    options = parser.parse_args(argv)
    try:
        write_netlists(options.root)
    except (BankTableError, ValueError) as error:
        print(f"bank_netlist.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
