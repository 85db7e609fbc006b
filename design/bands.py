#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bands.py  capacitor banks of the programmable IF band
# ---------------------------------------------------------------------------

import argparse
import csv
import io
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# one BLAS thread: the nodal model's many small solves run faster on one
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402
from scipy.optimize import minimize  # noqa: E402

import drawn
import elements
import kit
import nodal
import placement
import resistor_trim as trim
import wide
from bank_table import (BAND_COLUMNS, BAND_TABLE, BANDS, BANK_COLUMNS, BANK_TABLE, CAPACITORS, GENERATED,  # noqa: F401
                        SETTINGS, Row, read_band_table, read_bank_table)

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
FROZEN = HERE / "bands.json"

# ---------------------------------------------------------------------------
# Settings and budgets
# ---------------------------------------------------------------------------

NARROW = range(1, len(BANDS))
BAND_POINTS = 241

LEAST_REJECTION_DB = 40.0
RIPPLE_DB = elements.RIPPLE_BUDGET_DB
SWITCH_MOST_FARAD = trim.SWITCH_MOST_FARAD
CMIM_MOST_FARAD = 210e-12
SWING_MOST_V = 0.250
INPUT_PEAK_V = 0.150

# Group switches are sized at ss_m20C_1v08 so that the pole of the switch
# with its own group lies this far above the top of the highest band in
# which the group is on. Setting 0 keeps today's C, so its poles cannot
# absorb the switches: there each bank's margin is searched instead, because
# the switch in C1 lifts the stage's gain at the top of the band and the one
# in C2 lowers it, and balancing the two keeps the ripple lower than a large
# common margin does for the same switch width.
POLE_MARGIN = 10.0
WIDE_MARGIN_LEAST = 5.0
WIDE_MARGIN_MOST = 100.0
PMOS_SHARE = trim.PMOS_SHARE

# The shorting switch only holds the plate's DC level: with the group off the
# plate follows its other plate through the group's own capacitance, so the
# switch carries no signal current and takes the smallest gate.
SHORT_GATE = trim.Gate(1, 1.0, 0.5)

# Values closer than this share one step of the bank
COINCIDE = 1e-3

# Bottom plate (Metal5) to substrate, the kit's Magic extraction figure, over
# the plate grown by its enclosure of the MIM
BOTTOM_PLATE_F_UM2 = 7.136e-18
BOTTOM_ENCLOSURE_UM = 0.6


def band_grid(setting, points=BAND_POINTS):
    return np.geomspace(*BANDS[setting], points)


def bottom_plate(item):
    return BOTTOM_PLATE_F_UM2 * (item.w_um + 2 * BOTTOM_ENCLOSURE_UM) * (item.l_um + 2 * BOTTOM_ENCLOSURE_UM)


# ---------------------------------------------------------------------------
# Banks
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Group:
    index: int
    part: drawn.Drawn              # cap_cmim of one phase
    switch: trim.Gate              # plate to gate node
    short: trim.Gate               # plate to the other node
    top_hz: float                  # top of the highest band in which it is on


@dataclass(frozen=True)
class Bank:
    stage: int
    element: str
    values: tuple                  # F at typical, a setting
    fixed: drawn.Drawn
    groups: tuple
    ranks: tuple                   # groups on, a setting

    def enables(self, setting):
        rank = self.ranks[setting]
        return "1" * rank + "0" * (len(self.groups) - rank)

    def is_on(self, group, setting):
        return group.index < self.ranks[setting]

    def capacitance(self, setting, passives=kit.TYPICAL):
        return self.fixed.value(passives) + sum(group.part.value(passives) for group in self.groups
                                                if self.is_on(group, setting))

    def largest(self):
        return self.fixed.value() + sum(group.part.value() for group in self.groups)

    def model(self, setting, passives, switch, wire_factor=1.0):
        """nodal.Group of every switched part in the setting's state."""
        found = []
        for group in self.groups:
            bottom = bottom_plate(group.part) * wire_factor
            value = group.part.value(passives)
            if self.is_on(group, setting):
                through, held = group.switch.capacitance(switch, True), group.short.capacitance(switch, False)
                found.append(nodal.Group(value, group.switch.resistance(switch), math.inf,
                                         plate=(through + held) / 2, gate=through / 2, other=held / 2 + bottom))
            else:
                through, held = group.switch.capacitance(switch, False), group.short.capacitance(switch, True)
                found.append(nodal.Group(value, math.inf, group.short.resistance(switch),
                                         plate=(through + held) / 2, gate=through / 2, other=held / 2 + bottom))
        return tuple(found)

    def gate_switches(self, setting, switch):
        """Switch capacitance that the gate node carries: an on group's plate
        is the gate node's, an off group leaves half its switch there."""
        total = 0.0
        for group in self.groups:
            if self.is_on(group, setting):
                total += group.switch.capacitance(switch, True) + group.short.capacitance(switch, False) / 2
            else:
                total += group.switch.capacitance(switch, False) / 2
        return total


def size_gate(resistance):
    """trim.size_gate with the bank switches' own pmos share."""
    slow = kit.switch(trim.SIZING_CORNER)
    nmos_um = 1 / resistance / (1 / slow.nmos_ohm_um + PMOS_SHARE / slow.pmos_ohm_um)
    fingers = max(1, math.ceil(nmos_um / trim.FINGER_MOST_UM - 1e-9))
    finger = round(max(math.ceil(nmos_um / fingers / drawn.GRID_UM - 1e-9) * drawn.GRID_UM, 0.5), 6)
    return trim.Gate(fingers, finger, round(max(drawn.on_grid(finger * PMOS_SHARE), 0.5), 6))


def size_switch(capacitance, top_hz, margin=POLE_MARGIN):
    slow = kit.switch(trim.SIZING_CORNER)
    gate = size_gate(1 / (2 * math.pi * margin * top_hz * capacitance))
    if gate.resistance(slow) * capacitance * 2 * math.pi * margin * top_hz > 1.0001:
        raise ValueError(f"switch for {capacitance * 1e12:.3f} pF at {top_hz / 1e6:.2f} MHz is too weak")
    return gate


def build_bank(stage, element, values, wide_margin=POLE_MARGIN):
    """Nested bank: the fixed part is the least value, group g the step from
    the (g+1)-th to the (g+2)-th distinct value."""
    steps = []
    for value in sorted(values):
        if not steps or value > steps[-1] * (1 + COINCIDE):
            steps.append(value)
    ranks = tuple(max(index for index, step in enumerate(steps) if value >= step * (1 - COINCIDE))
                  for value in values)
    fixed = drawn.draw_cmim(stage, element, steps[0])
    groups = []
    for index, (low, high) in enumerate(zip(steps, steps[1:])):
        part = drawn.draw_cmim(stage, f"{element}g{index}", high - low)
        top = max(BANDS[setting][1] for setting, rank in enumerate(ranks) if rank > index)
        margin = wide_margin if ranks[0] > index else POLE_MARGIN
        groups.append(Group(index, part, size_switch(part.value(), top, margin), SHORT_GATE, top))
    return Bank(stage, element, tuple(values), fixed, tuple(groups), ranks)


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Banked:
    product: wide.Product          # setting 0's design, R and its trim
    designs: tuple                 # elements.Design a setting
    banks: tuple                   # Bank a stage and capacitor, stage order
    margins: tuple                 # switch margin of setting 0's groups, a bank

    def bank(self, stage, element):
        return next(bank for bank in self.banks if (bank.stage, bank.element) == (stage, element))


def values_of(product, design):
    """C1 and C2 of each stage for a setting's zeros and poles, R kept."""
    found = []
    for pair, trimmed in zip(design.pairs, product.stages):
        found.append({"c1": pair.zero_tau / trimmed.nominal["r1"], "c2": pair.pole_tau / trimmed.nominal["r2"]})
    return found


def build(product, designs, margins=None):
    if designs[0] != product.design:
        raise ValueError("setting 0 must be the wide design")
    keys = [(number, element) for number in range(1, len(product.stages) + 1) for element in CAPACITORS]
    margins = (POLE_MARGIN,) * len(keys) if margins is None else tuple(float(value) for value in margins)
    if len(margins) != len(keys) or not all(WIDE_MARGIN_LEAST <= value <= WIDE_MARGIN_MOST for value in margins):
        raise ValueError(f"switch margins {margins}")
    values = [values_of(product, design) for design in designs]
    banks = tuple(build_bank(number, element, [values[setting][number - 1][element] for setting in SETTINGS], margin)
                  for (number, element), margin in zip(keys, margins))
    return Banked(product, tuple(designs), banks, margins)


def network(banked, setting, condition, code, tester=False, tap=0):
    """wide.network with C1 and C2 as banks in the setting's state."""
    plain = wide.network(banked.product, condition, code, tester, tap)
    passives = condition.tester_passives if tester else condition.passives
    switch = condition.tester_switch if tester else condition.switch
    stages = []
    for number, stage in enumerate(plain.stages, start=1):
        first, second = banked.bank(number, "c1"), banked.bank(number, "c2")
        stages.append(nodal.Stage(
            stage.r1, first.fixed.value(passives), stage.r2, second.fixed.value(passives),
            stage.r1_parasitic, stage.r2_parasitic, stage.gate_capacitance,
            first.model(setting, passives, switch, condition.wire_factor),
            second.model(setting, passives, switch, condition.wire_factor),
            bottom_plate(first.fixed) * condition.wire_factor, bottom_plate(second.fixed) * condition.wire_factor))
    return nodal.Network(tuple(stages), plain.inverters, plain.source_resistance, plain.switch_resistance,
                         plain.switch_capacitance, plain.load_capacitance, plain.mux_resistance,
                         plain.mux_capacitance, plain.pad_capacitance, plain.tap, plain.drive_wire,
                         plain.gate_wire, plain.output_wire, plain.pad_wire)


def search(banked, condition):
    """The tester's code, found in setting 0."""
    images = []
    for code in range(trim.CODES):
        result = nodal.response(network(banked, 0, condition, code, tester=True, tap=wide.TAP), [wide.TONE])
        images.append(float(np.abs(result.pad_negative[0])))
    return int(np.argmin(images))


def swing(net, frequency):
    """Largest peak on a gate node or stage output, 150 mV on every input pin."""
    voltages = nodal.node_voltages(net, frequency, +1)
    pin = np.abs(voltages["in0"])
    nodes = [name for name in voltages if name[0] in "xy" and name.endswith("_0")]
    return float(max(np.max(np.abs(voltages[name]) / pin) for name in nodes) * INPUT_PEAK_V)


@dataclass(frozen=True)
class Judged:
    setting: int
    condition: str
    rc: float
    code: int
    least_rejection_db: float
    ripple_db: float
    swing_v: float
    rejection_tone_db: float
    zero_factors: tuple


def judge(banked, setting, condition, code, with_swing=True):
    grid = band_grid(setting)
    net = network(banked, setting, condition, code)
    result = nodal.response(net, np.append(grid, wide.TONE))
    level = 20 * np.log10(np.abs(result.positive[:-1]))
    rejection = result.rejection_db
    factors = []
    for number, (pair, trimmed) in enumerate(zip(banked.designs[setting].pairs, banked.product.stages), start=1):
        capacitance = banked.bank(number, "c1").capacitance(setting, condition.passives)
        tau = trimmed.resistance("r1", code, condition.passives, condition.switch) * capacitance
        factors.append(tau / pair.zero_tau)
    return Judged(setting, condition.name, condition.rc, code, float(np.min(rejection[:-1])), float(np.ptp(level)),
                  swing(net, grid) if with_swing else math.nan, float(rejection[-1]), tuple(factors))


def codes_of(banked, conditions):
    return {condition.name: search(banked, condition) for condition in conditions}


def judge_all(banked, conditions=None):
    conditions = wide.conditions() if conditions is None else conditions
    codes = codes_of(banked, conditions)
    return {setting: [judge(banked, setting, condition, codes[condition.name]) for condition in conditions]
            for setting in SETTINGS}


# ---------------------------------------------------------------------------
# Zeros and poles of the narrow settings
# ---------------------------------------------------------------------------

def place_zeros(spans, band):
    """Three zeros by minimax over the band with each stage's residual."""
    start = placement.minimax_zeros(*band, elements.STAGES)[::-1]

    def cost(logs):
        return -wide.worst_rejection(np.exp(logs), spans, band)

    first = np.log(start)
    simplex = np.vstack([first] + [first + 0.05 * row for row in np.eye(len(first))])
    found = minimize(cost, first, method="Nelder-Mead",
                     options={"initial_simplex": simplex, "xatol": 1e-5, "fatol": 1e-5, "maxiter": 800})
    return tuple(float(value) for value in np.exp(found.x)), -found.fun


def start_design(spans, band):
    zeros, _ = place_zeros(spans, band)
    low = band[0] / max(high for _, high in spans)
    high = band[1] / min(low for low, _ in spans)
    poles = placement.equiripple_poles(sorted(zeros), low, high)[::-1]
    return wide.design_with(zeros, poles)


def refine_poles(product, designs, margins, setting, codes):
    """Poles of one setting for the least worst ripple over the corners, each
    at the code that setting 0's search found, banks rebuilt at each step."""
    corners = [wide.from_corner(corner) for corner in kit.CORNERS]
    start = np.log([pair.pole for pair in designs[setting].pairs])

    def cost(logs):
        trial = list(designs)
        trial[setting] = designs[setting].with_poles(np.exp(logs))
        banked = build(product, trial, margins)
        return max(judge(banked, setting, condition, codes[condition.name], with_swing=False).ripple_db
                   for condition in corners)

    simplex = np.vstack([start] + [start + 0.06 * row for row in np.eye(len(start))])
    found = minimize(cost, start, method="Nelder-Mead",
                     options={"initial_simplex": simplex, "xatol": 1e-4, "fatol": 1e-4, "maxiter": 600})
    return designs[setting].with_poles(np.exp(found.x))


def wide_margins(product, designs, codes, margins):
    """Switch margins of setting 0's groups for the least worst ripple over the
    corners, with the gate-node budget held."""
    corners = [wide.from_corner(corner) for corner in kit.CORNERS]
    span = WIDE_MARGIN_MOST - WIDE_MARGIN_LEAST

    def margins_of(logits):
        return WIDE_MARGIN_LEAST + span / (1 + np.exp(-np.asarray(logits)))

    def cost(logits):
        banked = build(product, designs, margins_of(logits))
        ripple = max(judge(banked, 0, condition, codes[condition.name], with_swing=False).ripple_db
                     for condition in corners)
        switches = max(worst_gate_switches(banked, corner, stage, setting) for corner in kit.CORNERS
                       for stage in (1, 2, 3) for setting in SETTINGS)
        return ripple + 10e12 * max(0.0, switches - 0.97 * SWITCH_MOST_FARAD)

    share = (np.clip(margins, WIDE_MARGIN_LEAST + 0.01, WIDE_MARGIN_MOST - 0.01) - WIDE_MARGIN_LEAST) / span
    start = np.log(share / (1 - share))
    simplex = np.vstack([start] + [start + 0.7 * row for row in np.eye(len(start))])
    found = minimize(cost, start, method="Nelder-Mead",
                     options={"initial_simplex": simplex, "xatol": 1e-3, "fatol": 1e-3, "maxiter": 400})
    return tuple(float(value) for value in margins_of(found.x))


def search_designs(product, rounds=2):
    spans = wide.residuals(product)
    designs = [product.design] + [start_design(spans, BANDS[setting]) for setting in NARROW]
    margins = (POLE_MARGIN,) * (len(product.stages) * len(CAPACITORS))
    corners = [wide.from_corner(corner) for corner in kit.CORNERS]
    for _ in range(rounds):
        codes = codes_of(build(product, designs, margins), corners)
        margins = wide_margins(product, designs, codes, margins)
        print(f"  setting 0 switch margins {', '.join(f'{value:.2f}' for value in margins)}", flush=True)
        codes = codes_of(build(product, designs, margins), corners)
        for setting in NARROW:
            designs[setting] = refine_poles(product, designs, margins, setting, codes)
            print(f"  setting {setting}: poles {', '.join(f'{pair.pole / 1e6:.4f}' for pair in designs[setting].pairs)} MHz",
                  flush=True)

    # the last poles moved the groups, so the margins follow once more
    codes = codes_of(build(product, designs, margins), corners)
    margins = wide_margins(product, designs, codes, margins)
    print(f"  setting 0 switch margins {', '.join(f'{value:.2f}' for value in margins)}", flush=True)
    return designs, margins


def freeze(designs, margins, path=FROZEN):
    settings = [{"setting": setting, "low_hz": BANDS[setting][0], "high_hz": BANDS[setting][1],
                 "pairs": [{"pair": pair.name, "zero_hz": pair.zero, "pole_hz": pair.pole} for pair in design.pairs]}
                for setting, design in enumerate(designs) if setting]
    path.write_text(json.dumps({"generated": "make design-search (python3 design/bands.py --search)",
                                "settings": settings, "wide_margins": list(margins)}, indent=2) + "\n")


def frozen(product, path=FROZEN):
    """Designs of every setting and setting 0's switch margins."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run make design-search")
    data = json.loads(path.read_text())
    designs = [product.design]
    try:
        for setting, item in zip(NARROW, data["settings"], strict=True):
            if item["setting"] != setting or (item["low_hz"], item["high_hz"]) != BANDS[setting]:
                raise ValueError(f"setting {item['setting']} band {item['low_hz']} to {item['high_hz']}")
            pairs = tuple(elements.Pair(pair["pair"], float(pair["zero_hz"]), float(pair["pole_hz"]))
                          for pair in item["pairs"])
            if [pair.name for pair in pairs] != list(elements.ORDER):
                raise ValueError(f"pairs {[pair.name for pair in pairs]}")
            designs.append(elements.Design(pairs))
        margins = tuple(float(value) for value in data["wide_margins"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: garbled design ({error})") from None
    return designs, margins


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def band_table_text(banked):
    out = io.StringIO()
    out.write(GENERATED + "\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(BAND_COLUMNS)
    for setting in SETTINGS:
        low, high = BANDS[setting]
        writer.writerow([setting, f"{low:.0f}", f"{high:.0f}"] + [bank.enables(setting) for bank in banked.banks])
    return out.getvalue()


def bank_table_text(banked):
    out = io.StringIO()
    out.write(GENERATED + "\n")
    out.write("# one phase; fixed part and groups of each C1 and C2, gates of L gate_l_um\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(BANK_COLUMNS)
    for bank in banked.banks:
        parts = [("fixed", bank.fixed, None)] + [(f"g{group.index}", group.part, group) for group in bank.groups]
        for name, part, group in parts:
            row = [bank.stage, bank.element, name, f"{part.target * 1e12:.6g}", f"{part.w_um:.2f}",
                   f"{part.l_um:.2f}", f"{part.value() * 1e12:.6g}"]
            if group is None:
                row += [""] * 7
            else:
                row += [group.switch.fingers, f"{group.switch.nmos_finger_um:.2f}",
                        f"{group.switch.pmos_finger_um:.2f}", group.short.fingers,
                        f"{group.short.nmos_finger_um:.2f}", f"{group.short.pmos_finger_um:.2f}",
                        f"{trim.GATE_L_UM:.2f}"]
            writer.writerow(row)
    return out.getvalue()


def write_outputs(banked, root=ROOT):
    (root / "design" / "band_table.csv").write_text(band_table_text(banked))
    (root / "design" / "bank_elements.csv").write_text(bank_table_text(banked))


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def total_cmim(banked):
    return 4 * sum(bank.largest() for bank in banked.banks)


def worst_gate_switches(banked, corner, stage, setting):
    """Trim gates and bank switches on one gate node, worst code."""
    banks = sum(banked.bank(stage, element).gate_switches(setting, corner.switch) for element in CAPACITORS)
    trimmed = banked.product.stages[stage - 1]
    return max(trimmed.switch_capacitance(code, corner.switch) for code in range(trim.CODES)) + banks


def floating(banked, setting):
    return nodal.floating_nodes(network(banked, setting, wide.from_corner(kit.CORNERS[0]), 0))


def check(banked, judged):
    failures = []
    for setting, items in judged.items():
        for item in items:
            name = f"setting {setting}, {item.condition}"
            if setting and item.least_rejection_db < LEAST_REJECTION_DB:
                failures.append(f"{name}: least rejection {item.least_rejection_db:.2f} dB over the band "
                                f"(code {item.code}), under {LEAST_REJECTION_DB} dB")
            if item.ripple_db > RIPPLE_DB and item.condition in {corner.name for corner in kit.CORNERS}:
                failures.append(f"{name}: predicted ripple {item.ripple_db:.2f} dB above {RIPPLE_DB} dB")
            if item.swing_v > SWING_MOST_V and item.condition in {corner.name for corner in kit.CORNERS}:
                failures.append(f"{name}: swing {item.swing_v * 1e3:.0f} mV peak above {SWING_MOST_V * 1e3:.0f} mV")
    for corner in kit.CORNERS:
        for stage in (1, 2, 3):
            for setting in SETTINGS:
                worst = worst_gate_switches(banked, corner, stage, setting)
                if worst > SWITCH_MOST_FARAD:
                    failures.append(f"stage {stage}, setting {setting}, {corner.name}: {worst * 1e12:.2f} pF "
                                    f"of switches on a gate node")
    if total_cmim(banked) > CMIM_MOST_FARAD:
        failures.append(f"{total_cmim(banked) * 1e12:.1f} pF of cap_cmim above {CMIM_MOST_FARAD * 1e12:.0f} pF")
    for setting in SETTINGS:
        left = floating(banked, setting)
        if left:
            failures.append(f"setting {setting}: nodes without a DC path {left[:4]}")

    # zeros of each narrow setting held to the minimax for its residuals
    for setting in NARROW:
        spans = residual_spans(judged[setting])
        _, bound = place_zeros(spans, BANDS[setting])
        zeros = [pair.zero for pair in banked.designs[setting].pairs]
        least = wide.worst_rejection(zeros, spans, BANDS[setting])
        if least < bound - 0.2:
            failures.append(f"setting {setting}: zeros hold {least:.2f} dB over the band with the trim "
                            f"residuals, minimax {bound:.2f} dB")
    return failures


def residual_spans(items):
    factors = np.array([item.zero_factors for item in items])
    return [(float(low), float(high)) for low, high in zip(factors.min(axis=0), factors.max(axis=0))]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(banked, judged):
    print("Capacitor banks of the programmable IF band")
    print(f"  {'setting':7} {'band MHz':>12} {'zeros MHz':>26} {'poles MHz':>26} "
          + " ".join(f"{'C' + element[1] + ' s' + str(stage) + ' pF':>9}" for stage in (1, 2, 3)
                     for element in CAPACITORS))
    for setting, design in enumerate(banked.designs):
        low, high = BANDS[setting]
        zeros = " ".join(f"{pair.zero / 1e6:8.4f}" for pair in design.pairs)
        poles = " ".join(f"{pair.pole / 1e6:8.4f}" for pair in design.pairs)
        values = " ".join(f"{bank.capacitance(setting) * 1e12:9.3f}" for bank in banked.banks)
        print(f"  {setting:<7} {low / 1e6:5.2f} {high / 1e6:5.2f}  {zeros} {poles} {values}")
    print()

    print("Banks, one phase: fixed part and groups (pF at typical), switch and shorting switch "
          f"(fingers x nmos/pmos um, L {trim.GATE_L_UM} um)")
    for bank in banked.banks:
        groups = "  ".join(f"g{group.index} {group.part.value() * 1e12:6.3f} "
                           f"[{group.switch.fingers}x{group.switch.nmos_finger_um:.2f}/{group.switch.pmos_finger_um:.2f}"
                           f" to {group.top_hz / 1e6:.1f} MHz]" for group in bank.groups)
        print(f"  stage {bank.stage} {bank.element}: fixed {bank.fixed.value() * 1e12:6.3f}  {groups}")
        print(f"  {'':10} enables by setting {' '.join(bank.enables(setting) or '-' for setting in SETTINGS)}")
    short = SHORT_GATE
    print(f"  shorting switches {short.fingers}x{short.nmos_finger_um:.2f}/{short.pmos_finger_um:.2f} um")
    print(f"  cap_cmim of the core, four phases: {total_cmim(banked) * 1e12:.1f} pF "
          f"(setting 0 alone {4 * sum(bank.capacitance(0) for bank in banked.banks) * 1e12:.1f} pF)")
    print()

    print("Nodal model after the tester's search in setting 0 (27 C, 1.20 V, 2 MHz, swap, tap 3)")
    print("  least IRR over each setting's band (dB), ripple (dB), largest internal swing (mV peak)")
    print(f"  {'condition':32} {'RC':>6} {'code':>4} " + " ".join(f"{'s' + str(setting):>17}" for setting in SETTINGS))
    for index, first in enumerate(judged[0]):
        cells = []
        for setting in SETTINGS:
            item = judged[setting][index]
            cells.append(f"{item.least_rejection_db:6.2f} {item.ripple_db:4.2f} {item.swing_v * 1e3:5.0f}")
        print(f"  {first.condition:32} {first.rc:6.4f} {first.code:4d} " + " ".join(f"{cell:>17}" for cell in cells))
    print("  setting 0, rejection at 2 MHz: " + ", ".join(
        f"{item.condition} {item.rejection_tone_db:.2f}" for item in judged[0][:len(kit.CORNERS)]))
    print()

    print("Setting 0 against today's design (no banks), at each corner's own code")
    print(f"  {'corner':20} {'code':>9} {'ripple dB':>13} {'IRR 2 MHz dB':>13}")
    for corner in kit.CORNERS:
        condition = wide.from_corner(corner)
        code = wide.search(banked.product, condition)[0]
        today = wide.judge(banked.product, condition, code)
        item = next(item for item in judged[0] if item.condition == corner.name)
        print(f"  {corner.name:20} {code:4d} {item.code:4d} {today.ripple_db:6.2f} {item.ripple_db:6.2f}"
              f" {today.rejection_tone_db:6.2f} {item.rejection_tone_db:6.2f}")
    print()

    print("Least over the conditions")
    for setting in SETTINGS:
        items = judged[setting]
        worst = min(items, key=lambda item: item.least_rejection_db)
        corners = [item for item in items if item.condition in {corner.name for corner in kit.CORNERS}]
        rippled = max(corners, key=lambda item: item.ripple_db)
        swung = max(corners, key=lambda item: item.swing_v)
        print(f"  setting {setting}: least IRR {worst.least_rejection_db:6.2f} dB ({worst.condition}, code "
              f"{worst.code}), ripple {rippled.ripple_db:.2f} dB ({rippled.condition}), swing "
              f"{swung.swing_v * 1e3:.0f} mV ({swung.condition})")
    print()

    print("Switches on a gate node, trim gates at the worst code and bank switches, pF")
    for corner in kit.CORNERS:
        cells = []
        for stage in (1, 2, 3):
            worst = max(worst_gate_switches(banked, corner, stage, setting) for setting in SETTINGS)
            cells.append(f"stage {stage} {worst * 1e12:5.2f}")
        print(f"  {corner.name:20} " + "  ".join(cells))
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitor banks of the programmable IF band")
    parser.add_argument("--search", action="store_true", help="place zeros and poles again, rewrite bands.json")
    args = parser.parse_args(argv)

    product = wide.build(wide.frozen())
    designs, margins = search_designs(product) if args.search else frozen(product)
    if args.search:
        freeze(designs, margins)
    banked = build(product, designs, margins)
    judged = judge_all(banked)
    report(banked, judged)
    write_outputs(banked)
    return elements.report_checks(check(banked, judged))


if __name__ == "__main__":
    sys.exit(main())
