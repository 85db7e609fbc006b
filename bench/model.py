#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  real-number model against the transistors at 2 MHz
# ---------------------------------------------------------------------------
# At the corner of the run, one ngspice deck measures hinv at its self-biased
# point, the on-resistance and side capacitance of the gates, R and C of
# every element of the core as the netlist draws it, and each bank switch of
# C1 and C2 on and off. The same deck trims the whole filter as the tester
# does and runs it at 2 MHz with the code found, in setting 0, and then in
# each narrow setting at its band centre. The model is then compiled with
# those figures, every setting's C1 and C2 from the band table, and the
# corner's trim factors, and run in Icarus at the same points and code.

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "design"))
from loops import logical_lines, positional, spiceinit  # noqa: E402
import resistor_trim  # noqa: E402

PHASES = (0, 90, 180, 270)
STAGES = (1, 2, 3)
SPOT_HZ = 2e6
SUPPLIES = ("vdd", "vss", "0", "gnd")
CHAINS = ("r1", "r2")
TRIM_CODES = 16
MODEL_SOURCES = "model/sources.f"
BAND_TABLE = ROOT / "design/band_table.csv"
CAPACITORS = ("c1", "c2")
BAND_QUANTITIES = ("C1", "C2", "gate side", "drive side", "output side")
GAIN_BENCH = "model/gain_tb.sv"


class ModelBenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Core elements from the netlist
# ---------------------------------------------------------------------------
# The extracted core is flat, with stage nets named xstageK_nP. The
# schematic core holds three stage instances; flattening them one level
# gives the same names.

def drive_net(stage, phase):
    return f"a{phase}" if stage == 1 else f"y{stage - 1}_{phase}"


def gate_net(stage, phase):
    return f"xstage{stage}_n{phase}"


def output_net(stage, phase):
    return f"y{stage}_{phase}"


def subcircuits(text):
    """Cards of every subcircuit by name, with its ports."""
    found, current = {}, None
    for is_card, words in logical_lines(text):
        if not is_card:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = {"ports": [word.lower() for word in positional(words)[2:]], "cards": []}
        elif keyword == ".ends":
            current = None
        elif current:
            found[current]["cards"].append([word.lower() for word in words])
    return found


def flat_core(text):
    cells = subcircuits(text)
    if "core" not in cells:
        raise ModelBenchError("the netlist has no subcircuit core")
    cards = []
    for words in cells["core"]["cards"]:
        nodes = positional(words)
        child = nodes[-1]
        if words[0][0] == "x" and child in cells and child.startswith("stage"):
            inner = cells[child]
            mapping = dict(zip(inner["ports"], nodes[1:-1]))
            for card in inner["cards"]:
                renamed = [f"{nodes[0]}_{card[0]}"]
                for word in card[1:]:
                    if "=" in word:
                        renamed.append(word)
                    elif word in mapping:
                        renamed.append(mapping[word])
                    elif word in ("rppd", "cap_cmim", "hinv") or word.startswith("sg13"):
                        renamed.append(word)
                    else:
                        renamed.append(f"{nodes[0]}_{word}")
                cards.append(renamed)
        else:
            cards.append(words)
    return cards


@dataclass
class CoreElements:
    resistors: dict = field(default_factory=dict)      # (kind, stage, phase): [[cards in parallel]]
    capacitors: dict = field(default_factory=dict)     # (kind, stage, phase): [cards]
    wiring: dict = field(default_factory=dict)         # parameter name: farad, four phases
    gates: dict = field(default_factory=dict)          # (kind, stage, phase): [MOS cards]
    groups: dict = field(default_factory=dict)         # (kind, stage, phase, group): Group


def element_value(words, key):
    for word in words:
        name, _, value = word.partition("=")
        if name == key:
            return value
    raise ModelBenchError(f"{key} missing in '{' '.join(words)}'")


def resistor_chains(cards):
    """rppd cards grouped into R1 and R2 of every stage and phase.

    A chain is a list of sections in series, from the gate node outwards, and
    a section holds the pieces that join the same two nets, so the halves of
    a segment give two sections and its doubles one section of two."""
    sections = {}
    for words in cards:
        nodes = positional(words)
        if nodes[-1] != "rppd":
            continue
        if len(nodes) != 5:
            raise ModelBenchError(f"rppd with {len(nodes) - 2} terminals: '{' '.join(words)}'")
        first, second = nodes[1], nodes[2]
        if first in SUPPLIES and second in SUPPLIES:
            continue                                   # dummy
        if first == second:
            raise ModelBenchError(f"rppd with both ends on {first}: '{' '.join(words)}'")
        sections.setdefault(frozenset((first, second)), []).append(words)
    touching = {}
    for pair in sections:
        for net in pair:
            touching.setdefault(net, []).append(pair)

    ends, chains, used = {}, {}, set()
    for stage in STAGES:
        for phase in PHASES:
            ends[drive_net(stage, phase), gate_net(stage, phase)] = ("r1", stage, phase)
            ends[output_net(stage, phase), gate_net(stage, phase)] = ("r2", stage, phase)

    for stage in STAGES:
        for phase in PHASES:
            gate = gate_net(stage, phase)
            for start in touching.get(gate, []):
                path, passed, pair = [], set(), start
                net = next(iter(pair - {gate}))
                path.append(sections[pair])
                passed.add(pair)
                while (net, gate) not in ends:
                    onward = [other for other in touching.get(net, []) if other not in passed]
                    if len(onward) != 1 or net in SUPPLIES or len(touching[net]) != 2:
                        raise ModelBenchError(f"resistor path from {gate} stops at {net}")
                    pair = onward[0]
                    net = next(iter(pair - {net}))
                    path.append(sections[pair])
                    passed.add(pair)
                key = ends[net, gate]
                if key in chains:
                    raise ModelBenchError(f"two resistors for {key[0]} of stage {stage} phase {phase}")
                chains[key] = path
                used.update(id(card) for section in path for card in section)

    missing = [key for key in ends.values() if key not in chains]
    if missing:
        kind, stage, phase = missing[0]
        raise ModelBenchError(f"no {kind} found for stage {stage} phase {phase}")
    stray = [words for pieces in sections.values() for words in pieces if id(words) not in used]
    if stray:
        raise ModelBenchError(f"rppd outside R1 and R2: '{' '.join(stray[0])}'")
    return chains


def chain_nets(path):
    return {node for section in path for card in section for node in positional(card)[1:3]}


def trim_gates(cards, chains):
    """MOS cards across the nets of one chain, the trim gates. Any other
    device on a net inside a chain is an error."""
    inside, gates = {}, {key: [] for key in chains}
    for key, path in chains.items():
        nets = chain_nets(path)
        for net in nets:
            inside[net] = key
        _, stage, phase = key
        for end in (drive_net(stage, phase), output_net(stage, phase), gate_net(stage, phase)):
            inside.pop(end, None)
    for words in cards:
        nodes = positional(words)
        if nodes[-1] in ("rppd", "cap_cmim") or words[0][0] == "c":
            continue
        owners = {inside[node] for node in nodes[1:-1] if node in inside}
        if not owners:
            continue
        is_mos = nodes[-1].startswith("sg13_") and nodes[-1].endswith("mos") and len(nodes) == 6
        key = owners.pop() if len(owners) == 1 else None
        if not is_mos or key is None or not {nodes[1], nodes[3]} <= chain_nets(chains[key]):
            raise ModelBenchError(f"device on a resistor chain: '{' '.join(words)}'")
        gates[key].append(words)
    return gates


@dataclass
class Group:
    plate: str
    units: list = field(default_factory=list)          # cap_cmim cards, plate to the other node
    switch: list = field(default_factory=list)         # MOS cards, gate node to plate
    short: list = field(default_factory=list)          # MOS cards, plate to the other node


def other_net(kind, stage, phase):
    """Where C1 or C2 of a phase hangs, away from its gate node."""
    if kind == "c2":
        return output_net(stage, phase)
    return drive_net(stage, PHASES[(PHASES.index(phase) + 1) % len(PHASES)])


def plate_of(net):
    """(kind, stage, phase, group) of a bank group's plate net, else None."""
    match = re.fullmatch(r"xstage(\d+)_(c[12])t(\d+)_(\d+)", net)
    if not match or int(match.group(1)) not in STAGES or int(match.group(4)) not in PHASES:
        return None
    return match.group(2), int(match.group(1)), int(match.group(4)), int(match.group(3))


def is_mos(nodes):
    return len(nodes) == 6 and nodes[-1].startswith("sg13_") and nodes[-1].endswith("mos")


@dataclass
class Setting:
    low_hz: float
    high_hz: float
    enables: dict                                      # (kind, stage): enables, group 0 first

    @property
    def centre_hz(self):
        return math.sqrt(self.low_hz * self.high_hz)


def read_band_table(path=BAND_TABLE):
    """{setting: Setting} of the band table.

    design/bands.py reads the same file but needs scipy, which the python3
    of the benches lacks, so the table is read here again."""
    columns = ["setting", "low_hz", "high_hz"] + [f"stage{stage}_{kind}" for stage in STAGES for kind in CAPACITORS]
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# generated by make design") or lines[1] != ",".join(columns):
        raise ModelBenchError(f"{path}: no generated banner and header")
    table = {}
    for line in lines[2:]:
        fields = line.split(",")
        if (len(fields) != len(columns) or not all(field.isdigit() for field in fields[:3])
                or int(fields[0]) in table or not 0 < int(fields[1]) < int(fields[2])):
            raise ModelBenchError(f"{path}: garbled row '{line}'")
        enables = {(kind, stage): fields[columns.index(f"stage{stage}_{kind}")] for stage in STAGES for kind in CAPACITORS}
        if any(not text or set(text) - {"0", "1"} for text in enables.values()):
            raise ModelBenchError(f"{path}: garbled enables in '{line}'")
        table[int(fields[0])] = Setting(float(fields[1]), float(fields[2]), enables)
    if sorted(table) != list(range(len(table))) or not table:
        raise ModelBenchError(f"{path}: settings {sorted(table)} do not run from 0")
    if any(len(row.enables[key]) != len(table[0].enables[key]) for row in table.values() for key in row.enables):
        raise ModelBenchError(f"{path}: a bank's group count differs between settings")
    return table


def group_counts(table=None):
    """Groups of every bank, (kind, stage): count, from the band table."""
    return {key: len(enables) for key, enables in (table or read_band_table())[0].enables.items()}


def capacitor_banks(cards, counts=None):
    """cap_cmim cards of C1 and C2 of every stage and phase: the fixed part
    between the gate node and the other node, and each group between its
    plate and the other node, with the group switch that joins the plate to
    the gate node and the shorting switch that joins it to the other node."""
    counts = counts or group_counts()
    fixed, groups = {}, {}
    for stage in STAGES:
        for phase in PHASES:
            for kind in CAPACITORS:
                fixed[frozenset((gate_net(stage, phase), other_net(kind, stage, phase)))] = (kind, stage, phase)

    units = {key: [] for key in fixed.values()}
    for words in cards:
        nodes = positional(words)
        if nodes[-1] != "cap_cmim":
            continue
        ends = frozenset(nodes[1:3])
        if ends <= set(SUPPLIES):
            continue                                   # dummy
        for key in ("w", "l"):
            element_value(words, key)
        if ends in fixed:
            units[fixed[ends]].append(words)
            continue
        plates = [(net, plate_of(net)) for net in nodes[1:3] if plate_of(net)]
        if len(plates) != 1 or set(ends) != {plates[0][0], other_net(*plates[0][1][:3])}:
            raise ModelBenchError(f"cap_cmim outside C1 and C2: '{' '.join(words)}'")
        net, key = plates[0]
        groups.setdefault(key, Group(net)).units.append(words)

    for words in cards:
        nodes = positional(words)
        touched = [(index, plate_of(net)) for index, net in enumerate(nodes[1:-1], start=1)
                   if plate_of(net) and plate_of(net) in groups]
        if not touched or nodes[-1] == "cap_cmim" or words[0][0] == "c":
            continue
        key = touched[0][1]
        kind, stage, phase, _ = key
        ends = {nodes[1], nodes[3]} if is_mos(nodes) else set()
        if not is_mos(nodes) or {index for index, _ in touched} - {1, 3} or len(touched) != 1:
            raise ModelBenchError(f"device on a bank plate: '{' '.join(words)}'")
        if ends == {groups[key].plate, gate_net(stage, phase)}:
            groups[key].switch.append(words)
        elif ends == {groups[key].plate, other_net(kind, stage, phase)}:
            groups[key].short.append(words)
        else:
            raise ModelBenchError(f"device on a bank plate: '{' '.join(words)}'")

    empty = [key for key, found in units.items() if not found]
    if empty:
        kind, stage, phase = empty[0]
        raise ModelBenchError(f"no {kind} found for stage {stage} phase {phase}")
    for (kind, stage, phase, group), found in sorted(groups.items()):
        if group >= counts[kind, stage]:
            raise ModelBenchError(f"{kind} of stage {stage} has group {group}, the band table {counts[kind, stage]}")
        for part, name in ((found.switch, "group switch"), (found.short, "shorting switch")):
            models = {positional(words)[-1][-4:] for words in part}
            if models != {"nmos", "pmos"}:
                raise ModelBenchError(f"{name} of {kind} group {group}, stage {stage} phase {phase}, "
                                      f"is not an nmos and pmos pair")
    for stage in STAGES:
        for phase in PHASES:
            for kind in CAPACITORS:
                for group in range(counts[kind, stage]):
                    if (kind, stage, phase, group) not in groups:
                        raise ModelBenchError(f"no {kind} group {group} found for stage {stage} phase {phase}")
    return units, groups


def farad(token):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnua]?)", token.lower())
    if not match:
        raise ModelBenchError(f"capacitance '{token}' is not a number")
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except ValueError:
        raise ModelBenchError(f"capacitance '{token}' is not a number") from None


def wiring(cards, chains, groups=None):
    """Extracted wiring capacitance, lumped on the model's nodes.

    Gate to own output adds to C2 and gate to the lagging drive adds to C1,
    because both sit where those capacitors do. A net inside a resistor
    counts half at each end. Everything else is taken to ground at both
    ends, coupling between phases included; at 2 MHz the gates' virtual
    ground makes that a small error. A bank group's plate keeps its wiring
    apart, across the group's units or to ground, because where it lands
    depends on the setting."""
    groups = groups or {}
    place = {drive_net(1, phase): [("DRIVE_WIRE_FARAD", 1.0)] for phase in PHASES}
    for stage in STAGES:
        for phase in PHASES:
            place[gate_net(stage, phase)] = [(f"GATE_WIRE_FARAD_{stage}", 1.0)]
            place[output_net(stage, phase)] = [(f"OUT_WIRE_FARAD_{stage}", 1.0)]
    for (kind, stage, phase), path in chains.items():
        start = drive_net(stage, phase) if kind == "r1" else output_net(stage, phase)
        for node in sorted(chain_nets(path)):
            if node not in place and node not in SUPPLIES:
                place[node] = [(name, 0.5 * weight) for end in (start, gate_net(stage, phase))
                               for name, weight in place[end]]

    c1_pairs, c2_pairs = set(), set()
    for stage in STAGES:
        for step, phase in enumerate(PHASES):
            lagging = PHASES[(step + 1) % 4]
            c1_pairs.add((frozenset((gate_net(stage, phase), drive_net(stage, lagging))), stage))
            c2_pairs.add((frozenset((gate_net(stage, phase), output_net(stage, phase))), stage))

    totals = {}
    for words in cards:
        if words[0][0] != "c":
            continue
        nodes = positional(words)
        if len(nodes) != 4:
            raise ModelBenchError(f"capacitor card '{' '.join(words)}'")
        value = farad(nodes[3])
        ends = frozenset(nodes[1:3])
        matched = [(f"C1_WIRE_{stage}", 1.0) for pair, stage in c1_pairs if pair == ends]
        matched += [(f"C2_WIRE_{stage}", 1.0) for pair, stage in c2_pairs if pair == ends]
        plates = [plate_of(node) for node in nodes[1:3] if plate_of(node) in groups]
        if not matched and len(plates) == 1 and ends == {groups[plates[0]].plate, other_net(*plates[0][:3])}:
            kind, stage, _, group = plates[0]
            matched = [(f"PLATE_ACROSS_{kind}_{stage}_{group}", 1.0)]
        if not matched:
            for node in nodes[1:3]:
                key = plate_of(node)
                if key in groups:
                    matched.append((f"PLATE_GROUND_{key[0]}_{key[1]}_{key[3]}", 1.0))
                else:
                    matched += place.get(node, [])
        for name, weight in matched:
            totals[name] = totals.get(name, 0.0) + weight * value

    return {name: value / len(PHASES) for name, value in totals.items()}


def read_core(text, counts=None):
    cards = flat_core(text)
    chains = resistor_chains(cards)
    units, groups = capacitor_banks(cards, counts)
    return CoreElements(chains, units, wiring(cards, chains, groups), trim_gates(cards, chains), groups)


def wire_loads(top_text, netlist_text):
    """Estimated wire loads, as cards: the top level's on y1 and y2, and
    tap_mux's on the pads, which the gate bench of tap_mux also sees."""
    loads = {}
    for text, cell, pattern in ((top_text, "hinvpolyphase", r"(y[12])_\d+"),
                                (netlist_text, "tap_mux", r"(pad)\d+")):
        for words in subcircuits(text).get(cell, {"cards": []})["cards"]:
            nodes = positional(words)
            match = re.fullmatch(pattern, nodes[1]) if len(nodes) > 2 else None
            if nodes[-1] == "cparasitic" and match and nodes[2] in SUPPLIES:
                loads.setdefault(match.group(1), []).append(words)
    return loads


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def passive_cards(core, loads):
    """Each element of the core as its own instance, with a source to read it."""
    lines, reads = [], []
    for (kind, stage, phase), path in sorted(core.resistors.items()):
        tag = f"{kind}_{stage}_{phase}"
        for use in ("dc", "ac"):
            nets = [f"{use}{tag}_{index}" for index in range(len(path) + 1)]
            for index, section in enumerate(path):
                for piece, words in enumerate(section):
                    parameters = " ".join(word for word in words if "=" in word)
                    lines.append(f"x{use}{tag}_{index}_{piece} {nets[index]} {nets[index + 1]} 0 rppd {parameters}")
            if use == "dc":
                lines += [f"v{use}{tag} {nets[0]} 0 dc 0.1", f"v{use}{tag}_end {nets[-1]} 0 dc 0"]
            else:
                lines += [f"v{use}{tag} {nets[0]} 0 dc 0 ac 1", f"v{use}{tag}_end {nets[-1]} 0 dc 0 ac 1"]
        reads.append((tag, "resistor"))
    groups = [(f"{kind}_{stage}_{phase}", units, "cap_cmim", "capacitor")
              for (kind, stage, phase), units in sorted(core.capacitors.items())]
    groups += [(f"{kind}g{group}_{stage}_{phase}", found.units, "cap_cmim", "capacitor")
               for (kind, stage, phase, group), found in sorted(core.groups.items())]
    groups += [(f"wire_{place}", cards, "cparasitic", "wire") for place, cards in sorted(loads.items())]
    for tag, cards, model, kind in groups:
        for index, words in enumerate(cards):
            parameters = " ".join(word for word in words if "=" in word)
            lines.append(f"x{tag}_{index} cap{tag} 0 {model} {parameters}")
        lines.append(f"v{tag} cap{tag} 0 dc 0 ac 1")
        reads.append((tag, kind))
    return lines, reads


def switch_cards(core):
    """Every bank switch twice, on and off, each side at the common mode with
    a source to read it; 1 mV across for the on-resistance."""
    lines, reads = [], []
    for (kind, stage, phase, group), found in sorted(core.groups.items()):
        for part, cards, ends in (("gsw", found.switch, (gate_net(stage, phase), found.plate)),
                                  ("ssw", found.short, (found.plate, other_net(kind, stage, phase)))):
            for state in ("on", "off"):
                tag = f"{part}{state}_{kind}g{group}_{stage}_{phase}"
                side = {ends[0]: f"{tag}_a", ends[1]: f"{tag}_b"}
                for index, words in enumerate(cards):
                    nodes = positional(words)
                    pmos = nodes[-1].endswith("pmos")
                    gate = "0" if pmos == (state == "on") else "vdd"
                    if nodes[4] == "vdd":
                        bulk = "vdd"
                    elif nodes[4] in SUPPLIES:
                        bulk = "0"
                    else:
                        raise ModelBenchError(f"bank switch with its bulk on {nodes[4]}: '{' '.join(words)}'")
                    parameters = " ".join(word for word in words if "=" in word)
                    lines.append(f"x{tag}_{index} {side[nodes[1]]} {gate} {side[nodes[3]]} {bulk} {nodes[-1]} {parameters}")
                lines += [f"v{tag}_a {tag}_a cm dc 1m ac 1", f"v{tag}_b {tag}_b cm dc 0 ac 1"]
                reads.append((tag, state))
    return lines, reads


def deck(header, netlist, core, loads, table=None):
    passives, reads = passive_cards(core, loads)
    switches, switch_reads = switch_cards(core)
    omega = f"{2 * math.pi * SPOT_HZ:.6e}"
    lines = ["model: block figures and filter gain at 2 MHz",
             f".include {header}",
             f".include {netlist}",
             ".include bench/model_blocks.inc",
             "",
             "* core elements, one instance each",
             *passives,
             "",
             "* bank switches, on and off",
             *switches,
             "",
             ".control",
             ".include bench/trim_search.inc",
             "op",
             "let switch_ohm = 1m / i(vsw_a0)",
             "echo figure switch_ohm $&switch_ohm",
             "let mux_ohm = 1m / i(vmux_pad0)",
             "echo figure mux_ohm $&mux_ohm"]
    for tag, kind in reads:
        if kind == "resistor":
            lines += [f"let r_{tag} = 0.1 / i(vdc{tag}_end)", f"echo figure r_{tag} $&r_{tag}"]
    for tag, state in switch_reads:
        if state == "on":
            lines += [f"let r_{tag} = 1m / i(v{tag}_b)", f"echo figure r_{tag} $&r_{tag}"]

    lines += [f"ac lin 1 {SPOT_HZ:g} {SPOT_HZ:g}",
              f"let w = {omega}",
              "let gm = -real(i(vdrain1))",
              "let cin = -imag(i(vgate1)) / w",
              "let cdg = imag(i(vdrain1)) / w",
              "let ro = -1 / real(i(vdrain2))",
              "let cout = -imag(i(vdrain2)) / w",
              "let cgd = imag(i(egate2)) / w",
              "let switch_farad = -imag(i(vsw_in0) + i(vsw_a0)) / w / 2",
              "let mux_farad = -imag(i(vmux_y2) + i(vmux_pad0)) / w",
              "let gain = abs(v(out0))",
              "let transistor_gain_db = 20 * log10(gain)"]
    for name in ("gm", "cin", "cdg", "ro", "cout", "cgd", "switch_farad", "mux_farad", "transistor_gain_db"):
        lines.append(f"echo figure {name} $&{name}")
    for tag, kind in reads:
        if kind == "resistor":
            lines += [f"let cb_{tag} = -imag(i(vac{tag}) + i(vac{tag}_end)) / w", f"echo figure cb_{tag} $&cb_{tag}"]
        else:
            lines += [f"let c_{tag} = -imag(i(v{tag})) / w", f"echo figure c_{tag} $&c_{tag}"]
    for tag, _ in switch_reads:
        lines += [f"let c_{tag} = -imag(i(v{tag}_a) + i(v{tag}_b)) / w", f"echo figure c_{tag} $&c_{tag}"]

    # The filter again in each narrow setting at its band centre. reset
    # drops the alter lines, and the trim search's alterparam keeps the code.
    for setting, band in sorted((table or read_band_table()).items()):
        if setting == 0:
            continue
        name = f"band{setting}_transistor_gain_db"
        lines += [f"alterparam band_setting = {setting}",
                  "reset",
                  f"ac lin 1 {band.centre_hz:.6g} {band.centre_hz:.6g}",
                  f"let {name} = 20 * log10(abs(v(out0)))",
                  f"echo figure {name} $&{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Figures of the deck and model parameters
# ---------------------------------------------------------------------------

def number(name, token):
    try:
        value = float(token)
    except ValueError:
        raise ModelBenchError(f"{name} reads '{token}'") from None
    if not math.isfinite(value):
        raise ModelBenchError(f"{name} is {value}")
    return value


def read_figures(output):
    figures = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "figure":
            continue
        if len(words) != 3:
            raise ModelBenchError(f"unparsed figure line '{line}'")
        figures[words[1]] = number(f"figure {words[1]}", words[2])
    return figures


def figure_of(figures, name):
    if name not in figures:
        raise ModelBenchError(f"figure {name} missing from the deck's output")
    return figures[name]


def band_rows(figures, core, table=None):
    """{setting: [C1, C2, gate side, drive side, output side] of stages 1 to
    3}, F, four phases averaged.

    C1 and C2 are the fixed part, the groups on and their plates' wiring
    across. The switches add to ground: an on group switch both its sides at
    the gate node, an off one half a side at each end, and the shorting
    switch the same way between the plate and the other node. The on-
    resistance stays out, because the model has no plate node."""
    table = table or read_band_table()

    def mean(prefix, tag):
        return sum(figure_of(figures, f"{prefix}_{tag}_{phase}") for phase in PHASES) / len(PHASES)

    rows = {}
    for setting, band in sorted(table.items()):
        row = []
        for stage in STAGES:
            capacitance, gate, other = {}, 0.0, {}
            for kind in CAPACITORS:
                enables = band.enables[kind, stage]
                total = mean("c", f"{kind}_{stage}") + core.wiring.get(f"{kind.upper()}_WIRE_{stage}", 0.0)
                side = 0.0
                for group, bit in enumerate(enables):
                    if (kind, stage, PHASES[0], group) not in core.groups:
                        continue
                    tag = f"{kind}g{group}_{stage}"
                    plate = core.wiring.get(f"PLATE_GROUND_{kind}_{stage}_{group}", 0.0)
                    if bit == "1":
                        total += mean("c", tag) + core.wiring.get(f"PLATE_ACROSS_{kind}_{stage}_{group}", 0.0)
                        gate += mean("c_gswon", tag) + mean("c_sswoff", tag) / 2 + plate
                        side += mean("c_sswoff", tag) / 2
                    else:
                        gate += mean("c_gswoff", tag) / 2
                        side += mean("c_gswoff", tag) / 2 + mean("c_sswon", tag) + plate
                capacitance[kind], other[kind] = total, side
            row += [capacitance["c1"], capacitance["c2"], gate, other["c1"], other["c2"]]
        for index, value in enumerate(row):
            name = f"{BAND_QUANTITIES[index % 5]} of stage {index // 5 + 1} in setting {setting}"
            if not value >= 0 or (index % 5 < 2 and not value > 0):
                raise ModelBenchError(f"{name} is {value} F")
        rows[setting] = row
    return rows


def switch_record(figures, core):
    """{(kind, stage, group): (on-resistance, side capacitance on, off)} of
    the group switches, four phases averaged."""
    found = {}
    for kind, stage, phase, group in core.groups:
        tag = f"{kind}g{group}_{stage}"
        found[kind, stage, group] = tuple(
            sum(figure_of(figures, f"{prefix}_{tag}_{each}") for each in PHASES) / len(PHASES)
            for prefix in ("r_gswon", "c_gswon", "c_gswoff"))
    return dict(sorted(found.items()))


def parameters(figures, core, loads, rows=None):
    """Model parameters, four phases averaged, SI units. The switches' side
    capacitance in setting 0 joins the wires of its node."""
    def need(name):
        return figure_of(figures, name)

    def mean(prefix, kind, stage):
        return sum(need(f"{prefix}_{kind}_{stage}_{phase}") for phase in PHASES) / len(PHASES)

    def per_wire(place):
        return need(f"c_wire_{place}") / len(loads[place]) if place in loads else 0.0

    setting0 = (rows or band_rows(figures, core))[0]

    # The gate bench of tap_mux drives one stage output and one pad, with
    # four gate sides and the pad's wire load between them.
    pad_wire = per_wire("pad")
    values = {"GM": need("gm"), "RO": need("ro"), "CIN": need("cin"), "CGD": need("cgd"),
              "CDG": need("cdg"), "COUT": need("cout"),
              "SWITCH_OHM": need("switch_ohm"), "SWITCH_FARAD": need("switch_farad"),
              "MUX_OHM": need("mux_ohm"), "MUX_FARAD": (need("mux_farad") - pad_wire) / 4,
              "PAD_WIRE_FARAD": pad_wire,
              "SOURCE_OHM": 1e3, "LOAD_FARAD": 1e-12, "PAD_FARAD": 10e-12,
              "DRIVE_WIRE_FARAD": core.wiring.get("DRIVE_WIRE_FARAD", 0.0)}
    for stage in STAGES:
        values[f"R1_{stage}"] = mean("r", "r1", stage)
        values[f"R2_{stage}"] = mean("r", "r2", stage)
        values[f"R1_BULK_FARAD_{stage}"] = mean("cb", "r1", stage)
        values[f"R2_BULK_FARAD_{stage}"] = mean("cb", "r2", stage)
        c1, c2, gate, drive, out = setting0[5 * stage - 5:5 * stage]
        values[f"C1_{stage}"] = c1
        values[f"C2_{stage}"] = c2
        values[f"GATE_WIRE_FARAD_{stage}"] = core.wiring.get(f"GATE_WIRE_FARAD_{stage}", 0.0) + gate
        values[f"OUT_WIRE_FARAD_{stage}"] = (core.wiring.get(f"OUT_WIRE_FARAD_{stage}", 0.0) + per_wire(f"y{stage}")
                                             + out)
        values["DRIVE_WIRE_FARAD" if stage == 1 else f"OUT_WIRE_FARAD_{stage - 1}"] += drive
    for name, value in values.items():
        if not value > 0 and not name.endswith("FARAD") and "WIRE" not in name:
            raise ModelBenchError(f"{name} = {value} is not positive")
        if value < 0:
            raise ModelBenchError(f"{name} = {value} is negative")
    return values


def trim_factors(table, corner):
    """Rows of R factors by code, R1 and R2 of stages 1 to 3, at the corner."""
    if corner not in table:
        raise ModelBenchError(f"the trim code table has no corner {corner}")
    codes = table[corner]
    if sorted(codes) != list(range(TRIM_CODES)):
        raise ModelBenchError(f"the trim code table lacks codes at {corner}")
    return [[codes[code][f"stage{stage}_{chain}"] for stage in STAGES for chain in CHAINS]
            for code in range(TRIM_CODES)]


def band_section(rows, switches):
    """Lines of the package's band function, from its ruled title on."""
    rule = "    // " + "-" * 71
    lines = [rule, "    // Bands", rule,
             "    // C1 and C2 of each stage in each BAND setting, then the bank switches'",
             "    // capacitance to ground at the gate node, at C1's drive point and at",
             "    // C2's output (quantities 1 to 5), in F. The stage stamps a setting's",
             "    // difference to setting 0, whose values the parameters above hold, the",
             "    // switches' in the wires.",
             "    function automatic real band_farad(input int stage, input int quantity, input int setting);",
             f"        real row [0:{5 * len(STAGES) - 1}];",
             "        case (setting)"]
    for setting, row in sorted(rows.items()):
        lines.append(f"            {f'{setting}:':<8} row = '{{{', '.join(f'{value:.6e}' for value in row)}}};")
    lines += [f"            default: row = '{{{', '.join(['0.0'] * 5 * len(STAGES))}}};",
              "        endcase",
              "        return stage < 1 || stage > 3 || quantity < 1 || quantity > 5 ? 0.0 : row[5 * stage + quantity - 6];",
              "    endfunction"]
    if switches:
        lines += ["",
                  "    // group switches, not stamped: on-resistance, capacitance to ground on and off",
                  f"    //   {'stage':<7}{'bank':<6}{'group':<7}{'ohm':>11}{'on F':>14}{'off F':>14}"]
        for (kind, stage, group), (ohm, on, off) in switches.items():
            lines.append(f"    //   {stage:<7}{kind.upper():<6}{group:<7}{ohm:>11.1f}{on:>14.4e}{off:>14.4e}")
    return lines + [""]


def corner_package(values, corner, factors, code, rows, switches=None):
    width = max(len(name) for name in values)
    lines = ["// " + "-" * 75,
             "// model_corner.sv  model parameters of one corner",
             "// " + "-" * 75,
             f"// Generated by bench/model.py from the block simulations at {corner}",
             f"// and the trim factors of design/trim_codes.csv at {corner}.",
             "",
             "package ppf_corner;",
             ""]
    lines += [f"    localparam real {name:<{width}} = {value:.6e};" for name, value in values.items()]
    lines += ["",
              "    // the tester's code, searched in the same run",
              f"    localparam int  {'TRIM_CODE':<{width}} = {code};",
              "",
              "    // R of a chain at a code over its nominal R (chain 1 is R1, 2 is R2), a row",
              "    // holding R1 and R2 of stages 1, 2 and 3",
              "    function automatic real trim_factor(input int stage, input int chain, input int code);",
              "        real row [0:5];",
              "        case (code)"]
    for index, row in enumerate(factors):
        lines.append(f"            {f'{index}:':<8} row = '{{{', '.join(f'{value:.5f}' for value in row)}}};")
    lines += ["            default: row = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};",
              "        endcase",
              "        return stage < 1 || stage > 3 || chain < 1 || chain > 2 ? 0.0 : row[2 * stage + chain - 3];",
              "    endfunction",
              ""]
    lines += band_section(rows, switches or {})
    lines += ["endpackage", ""]
    return "\n".join(lines)


def trim_code(output):
    """The code of the deck's trim search, from its one 'trim_code = N' line."""
    found = re.findall(r"^trim_code\s*=\s*(.*?)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise ModelBenchError(f"the deck printed {len(found)} trim_code lines")
    value = number("trim_code", found[0])
    if value != int(value) or not 0 <= value < TRIM_CODES:
        raise ModelBenchError(f"trim_code {found[0]} is no code from 0 to {TRIM_CODES - 1}")
    return int(value)


def model_gain(output):
    found = re.findall(r"^gain_db\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise ModelBenchError(f"the model printed {len(found)} gain_db lines")
    return number("model gain_db", found[0])


def gain_error(model_db, transistor_db):
    return abs(model_db - transistor_db)


def settling(frequency):
    """Periods to settle over 20 us, then 2 us or 2 periods measured."""
    return max(1, math.ceil(20e-6 * frequency - 1e-9)), max(2, math.ceil(2e-6 * frequency - 1e-9))


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run(command, folder, log, env=None):
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    broken = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if result.returncode != 0 or broken:
        raise ModelBenchError(f"{command[0]} failed, see {log}: "
                              + (broken[0] if broken else f"exit {result.returncode}"))
    return result.stdout


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2

    try:
        table = read_band_table()
        core = read_core(netlist.read_text(), group_counts(table))
        loads = wire_loads((ROOT / "spice/hinvpolyphase.spice").read_text(), netlist.read_text())
        (folder / "model_blocks.sp").write_text(deck(header, netlist, core, loads, table))
        (folder / ".spiceinit").write_text(spiceinit())
        env = dict(os.environ, PDK="ihp-sg13g2")
        output = run(["ngspice", "-b", "model_blocks.sp"], folder, folder / "model_blocks.log", env)
        figures = read_figures(output)
        rows = band_rows(figures, core, table)
        values = parameters(figures, core, loads, rows)
        transistor_db = figures.get("transistor_gain_db")
        if transistor_db is None:
            raise ModelBenchError("the filter's gain is missing from the deck's output")
        code = trim_code(output)
        print(f"trim_code = {code}", flush=True)

        factors = trim_factors(resistor_trim.read_code_table(), corner)
        package = corner_package(values, corner, factors, code, rows, switch_record(figures, core))
        (folder / "model_corner.sv").write_text(package)
        sources = (ROOT / MODEL_SOURCES).read_text().split()
        run(["iverilog", "-g2012", "-s", "gain_tb", "-o", str(folder / "model_gain.vvp"),
             str(folder / "model_corner.sv"), *sources, GAIN_BENCH], ROOT, folder / "iverilog.log")
        # the deck's filter runs in setting 0, and so does the model
        result = run(["vvp", "-n", str(folder / "model_gain.vvp"), f"+frequency_hz={SPOT_HZ:g}",
                      f"+trim={code}", "+band=0"], folder, folder / "model_gain.log")
        model_db = model_gain(result)

        narrow = []
        for setting, band in sorted(table.items()):
            if setting == 0:
                continue
            settle, measure = settling(band.centre_hz)
            result = run(["vvp", "-n", str(folder / "model_gain.vvp"), f"+frequency_hz={band.centre_hz:.6g}",
                          f"+trim={code}", f"+band={setting}", f"+settle_periods={settle}",
                          f"+measure_periods={measure}"], folder, folder / f"model_band{setting}.log")
            narrow.append((setting, model_gain(result), figure_of(figures, f"band{setting}_transistor_gain_db")))
    except (OSError, ValueError, ModelBenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model_gain_db = {model_db:.4f}")
    print(f"transistor_gain_db = {transistor_db:.4f}")
    print(f"gain_error_db = {gain_error(model_db, transistor_db):.4f}")
    # narrow settings at their band centres, printed and not judged
    for setting, narrow_model_db, narrow_transistor_db in narrow:
        print(f"band{setting}_model_gain_db = {narrow_model_db:.4f}")
        print(f"band{setting}_transistor_gain_db = {narrow_transistor_db:.4f}")
        print(f"band{setting}_gain_error_db = {gain_error(narrow_model_db, narrow_transistor_db):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
