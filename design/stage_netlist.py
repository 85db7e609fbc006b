# ---------------------------------------------------------------------------
# stage_netlist.py  device cards of the stage netlists
# ---------------------------------------------------------------------------


import drawn
import kit
import resistor_trim as trim

PAIR_TEXT = {"high": "high pair", "middle": "middle pair", "low": "low pair"}


def mos_card(name, drain, gate, source, bulk, model, fingers, finger_um, length_um):
    """A MOS card with its diffusions: ends 0.34 um long, inner ones 0.38 um,
    drain on the odd diffusions."""
    diffusions = [trim.OUTER_UM if index in (0, fingers) else trim.INNER_UM for index in range(fingers + 1)]
    drains = diffusions[1::2]
    sources = diffusions[0::2]
    area = lambda lengths: sum(lengths) * finger_um
    perimeter = lambda lengths: sum(2 * (length + finger_um) for length in lengths)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={fingers * finger_um:.2f}u l={length_um}u ng={fingers}\n"
            f"+ ad={area(drains):.4f}p as={area(sources):.4f}p pd={perimeter(drains):.2f}u ps={perimeter(sources):.2f}u")


def rppd_card(name, first, second, piece):
    return f"{name} {first} {second} vss rppd w={piece.w_um:.0f}u l={piece.l_um:.2f}u b={piece.bends}"


def chain_lines(stage, chain, phase, start, gate_node, fixed, segments):
    """Fixed halves from start, then the segments, bit 0 first, the highest bit
    on the gate node, each with its gate across it."""
    lines = []
    halves = drawn.rppd_halves(fixed)
    middle = f"{chain}m{phase}"
    nodes = [f"{chain}t{segment.bit}_{phase}" for segment in segments] + [gate_node]
    sizing = kit.switch(trim.SIZING_CORNER)
    lines.append(f"* fixed part, {fixed.value() / 1e3:.3f} kohm in two halves")
    lines.append(rppd_card(f"x{chain}_{phase}a", start, middle, halves[0]))
    lines.append(rppd_card(f"x{chain}_{phase}b", middle, nodes[0], halves[1]))
    for index, segment in enumerate(segments):
        near, far = nodes[index], nodes[index + 1]
        name = f"x{chain}t{segment.bit}_{phase}"
        kind = "doubles in parallel" if segment.parallel else "halves"
        lines.append(f"* bit {segment.bit} segment, {segment.value():.1f} ohm as {kind}")
        if segment.parallel:
            lines.append(rppd_card(name + "a", near, far, segment.pieces[0]))
            lines.append(rppd_card(name + "b", near, far, segment.pieces[1]))
        else:
            inner = f"{chain}t{segment.bit}m{phase}"
            lines.append(rppd_card(name + "a", near, inner, segment.pieces[0]))
            lines.append(rppd_card(name + "b", inner, far, segment.pieces[1]))
        gate = segment.gate
        line = trim.gate_line(stage, chain, segment.bit)
        ohm = gate.resistance(sizing)
        lines.append(f"* bit {segment.bit} gate, {ohm:.1f} ohm at {trim.SIZING_CORNER}, "
                     f"{ohm / segment.value():.3f} of its segment, pmos at half width")
        lines.append(mos_card(f"xmn_{chain}t{segment.bit}_{phase}", far, f"trimb{line}", near, "vss",
                              "sg13_lv_nmos", gate.fingers, gate.nmos_finger_um, trim.GATE_L_UM))
        lines.append(mos_card(f"xmp_{chain}t{segment.bit}_{phase}", far, f"trim{line}", near, "vdd",
                              "sg13_lv_pmos", gate.fingers, gate.pmos_finger_um, trim.GATE_L_UM))
    return lines


def describe_chain(trimmed, chain):
    segments = trimmed.chain(chain)
    fixed = trimmed.fixed[chain]
    return (f"{chain.upper()} {trimmed.nominal[chain] / 1e3:.2f} kohm nominal: fixed {fixed.value() / 1e3:.3f} kohm, "
            f"segments of {segments[0].value():.1f} to {segments[-1].value():.1f} ohm")
