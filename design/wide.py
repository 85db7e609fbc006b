#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wide.py  trimmed element design of the specified band
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

import drawn
import elements
import envelope
import kit
import nodal
import placement
import resistor_trim as trim

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
FROZEN = HERE / "wide.json"

TONE = 2.00e6
TAP = 3
SWEEP_POINTS = 22
PREDICTED_LEAST_DB = 40.0

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
# A die is trimmed at 27 C and 1.20 V with its own process and passives, and
# measured at its corner. The RC sweep stands for dies of typical devices at
# 27 C, so it trims and measures alike.


@dataclass(frozen=True)
class Condition:
    name: str
    passives: kit.Passives
    inverter: kit.Inverter
    gate: tuple                    # phase_switch and tap_mux gate, ohm and F a side
    wire_factor: float
    switch: kit.Switch
    tester_passives: kit.Passives
    tester_switch: kit.Switch

    @property
    def rc(self):
        return (self.passives.rppd(1.0, 40.0, 3) / kit.TYPICAL.rppd(1.0, 40.0, 3)
                * self.passives.cmim(40.0, 40.0) / kit.TYPICAL.cmim(40.0, 40.0))


def from_corner(corner):
    return Condition(corner.name, corner.passives, corner.inverter, corner.gate, corner.wire_factor,
                     corner.switch, corner.tester_passives, corner.tester_switch)


def crossing():
    """wcs passives at 85 C with ss devices, the highest RC; trimmed at 27 C."""
    slow = kit.corner("ss_m20C_1v08")
    base = envelope.CROSSING
    return Condition(base.name, base.passives, base.inverter, base.gate, base.wire_factor,
                     slow.switch, kit.PASSIVES[("wcs", 27)], slow.tester_switch)


def scaled(rc):
    plain = envelope.scaled(rc)
    typical = kit.corner("tt_27C_1v20")
    return Condition(plain.name, plain.passives, plain.inverter, plain.gate, plain.wire_factor,
                     typical.switch, plain.passives, typical.switch)


def conditions(points=SWEEP_POINTS):
    sweep = [scaled(float(rc)) for rc in np.linspace(*trim.RC_ENVELOPE, points)]
    return [from_corner(corner) for corner in kit.CORNERS] + [crossing()] + sweep


# ---------------------------------------------------------------------------
# Product
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Product:
    design: elements.Design        # zeros and poles, R and C at factor 1
    stages: tuple                  # TrimmedStage a stage

    def drawn(self):
        """Fixed R parts and capacitors, the rows of elements.csv."""
        rows = []
        for number, (pair, trimmed) in enumerate(zip(self.design.pairs, self.stages), start=1):
            values = pair.values()
            rows += [trimmed.fixed["r1"], drawn.draw_cmim(number, "c1", values["c1"]),
                     trimmed.fixed["r2"], drawn.draw_cmim(number, "c2", values["c2"])]
        return rows


def build(design):
    stages = tuple(trim.trim_stage(number, {"r1": pair.values()["r1"], "r2": pair.values()["r2"]})
                   for number, pair in enumerate(design.pairs, start=1))
    return Product(design, stages)


def network(product, condition, code, tester=False, tap=0):
    passives = condition.tester_passives if tester else condition.passives
    switch = condition.tester_switch if tester else condition.switch
    capacitors = {(item.stage, item.element): item for item in product.drawn() if item.element.startswith("c")}
    stages = []
    for number, trimmed in enumerate(product.stages, start=1):
        stages.append(nodal.Stage(
            trimmed.resistance("r1", code, passives, switch),
            capacitors[(number, "c1")].value(passives),
            trimmed.resistance("r2", code, passives, switch),
            capacitors[(number, "c2")].value(passives),
            trimmed.parasitic("r1"), trimmed.parasitic("r2"),
            trimmed.switch_capacitance(code, switch)))
    wires = {name: value * condition.wire_factor for name, value in elements.WIRES.items()}
    ohm, side = condition.gate
    return nodal.Network(tuple(stages), (condition.inverter,) * len(stages), tap=tap,
                         switch_resistance=ohm, switch_capacitance=side,
                         mux_resistance=ohm, mux_capacitance=side, **wires)


def search(product, condition):
    """The tester's code: smallest image at the pads at the tone, swap set, tap 3."""
    images = []
    for code in range(trim.CODES):
        result = nodal.response(network(product, condition, code, tester=True, tap=TAP), [TONE])
        images.append(float(np.abs(result.pad_negative[0])))
    return int(np.argmin(images)), images


@dataclass(frozen=True)
class Trimmed:
    condition: str
    rc: float
    code: int
    rejection_tone_db: float
    least_rejection_db: float
    ripple_db: float
    zero_factors: tuple            # RC of each stage's zero against the design


def judge(product, condition, code=None):
    code = search(product, condition)[0] if code is None else code
    result = nodal.response(network(product, condition, code), np.append(elements.GRID, TONE))
    level = 20 * np.log10(np.abs(result.positive[:-1]))
    rejection = result.rejection_db
    factors = []
    for number, (pair, trimmed) in enumerate(zip(product.design.pairs, product.stages), start=1):
        capacitor = drawn.draw_cmim(number, "c1", pair.values()["c1"])
        tau = trimmed.resistance("r1", code, condition.passives, condition.switch) * capacitor.value(condition.passives)
        factors.append(tau / pair.zero_tau)
    return Trimmed(condition.name, condition.rc, code, float(rejection[-1]), float(np.min(rejection[:-1])),
                   float(np.ptp(level)), tuple(factors))


# ---------------------------------------------------------------------------
# Zeros for each stage's trim residual
# ---------------------------------------------------------------------------

def residuals(product, judged=None):
    """Least and largest zero factor of each stage after the trim, over the conditions."""
    judged = [judge(product, condition) for condition in conditions()] if judged is None else judged
    factors = np.array([item.zero_factors for item in judged])
    return [(float(low), float(high)) for low, high in zip(factors.min(axis=0), factors.max(axis=0))]


def worst_rejection(zeros, spans, band=elements.RATED, points=401):
    """Least rejection over the band with each zero anywhere in its span, in dB.

    A zero's own factor (1 + f/z)/|1 - f/z| is largest at z = f, so over a
    span of z its least value lies at an end; the ends of every span suffice.
    """
    grid = np.geomspace(*band, points)
    least = math.inf
    for ends in np.ndindex(*(2,) * len(zeros)):
        moved = [zero / span[end] for zero, span, end in zip(zeros, spans, ends)]
        least = min(least, float(np.min(placement.db(placement.image_rejection(grid, moved)))))
    return least


def place_zeros(spans, start=(9.53e6, TONE, 0.41e6)):
    """High and low zeros by minimax over the rated band, the middle one on the tone."""
    def cost(logs):
        return -worst_rejection((math.exp(logs[0]), TONE, math.exp(logs[1])), spans)

    first = np.log([start[0], start[2]])
    simplex = np.vstack([first, first + [0.05, 0], first + [0, 0.05]])
    found = minimize(cost, first, method="Nelder-Mead",
                     options={"initial_simplex": simplex, "xatol": 1e-5, "fatol": 1e-5, "maxiter": 400})
    return (math.exp(found.x[0]), TONE, math.exp(found.x[1])), -found.fun


# ---------------------------------------------------------------------------
# Poles over the corners at their own codes
# ---------------------------------------------------------------------------

def refine_poles(design, codes):
    """Poles that minimise the worst ripple over the corners, each at its code."""
    corners = [from_corner(corner) for corner in kit.CORNERS]
    start = np.log([pair.pole for pair in design.pairs])

    def cost(logs):
        product = build(design.with_poles(np.exp(logs)))
        return max(judge(product, condition, codes[condition.name]).ripple_db for condition in corners)

    simplex = np.vstack([start] + [start + 0.06 * row for row in np.eye(len(start))])
    found = minimize(cost, start, method="Nelder-Mead",
                     options={"initial_simplex": simplex, "xatol": 1e-4, "fatol": 1e-4, "maxiter": 600})
    return design.with_poles(np.exp(found.x))


def design_with(zeros, poles):
    pairs = [elements.Pair(name, zero, pole) for name, zero, pole in zip(elements.ORDER, zeros, poles)]
    return elements.Design(tuple(pairs))


def wide_design():
    """Zeros for the residual of each stage's trim, poles refined over the corners."""
    attempt3 = design_with((9.5278e6, TONE, 0.4093e6), (21.2662e6, 1.9697e6, 0.2871e6))
    spans = residuals(build(attempt3))
    zeros, _ = place_zeros(spans)
    low = elements.RATED[0] / max(high for _, high in spans)
    high = elements.RATED[1] / min(low for low, _ in spans)
    poles = placement.equiripple_poles(sorted(zeros), low, high)[::-1]
    design = design_with(zeros, poles)
    codes = {corner.name: search(build(design), from_corner(corner))[0] for corner in kit.CORNERS}
    return refine_poles(design, codes)


def freeze(design, path=FROZEN):
    pairs = [{"pair": pair.name, "zero_hz": pair.zero, "pole_hz": pair.pole} for pair in design.pairs]
    path.write_text(json.dumps({"generated": "make design-search (python3 design/wide.py --search)",
                                "pairs": pairs}, indent=2) + "\n")


def frozen(path=FROZEN):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run make design-search")
    data = json.loads(path.read_text())
    try:
        pairs = tuple(elements.Pair(item["pair"], float(item["zero_hz"]), float(item["pole_hz"]))
                      for item in data["pairs"])
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: garbled design ({error})") from None
    if [pair.name for pair in pairs] != list(elements.ORDER):
        raise ValueError(f"{path}: pairs {[pair.name for pair in pairs]}, expected {elements.ORDER}")
    return elements.Design(pairs)


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def check(product, judged):
    failures = []
    for item in judged:
        if item.rejection_tone_db < PREDICTED_LEAST_DB:
            failures.append(f"{item.condition}: {item.rejection_tone_db:.1f} dB at 2 MHz after the search "
                            f"(code {item.code}), under {PREDICTED_LEAST_DB} dB")
        if item.ripple_db > elements.RIPPLE_BUDGET_DB:
            failures.append(f"{item.condition}: predicted ripple {item.ripple_db:.2f} dB above "
                            f"{elements.RIPPLE_BUDGET_DB} dB")
    for corner in kit.CORNERS:
        for trimmed in product.stages:
            worst = max(trimmed.switch_capacitance(code, corner.switch) for code in range(trim.CODES))
            if worst > trim.SWITCH_MOST_FARAD:
                failures.append(f"stage {trimmed.stage}, {corner.name}: {worst * 1e12:.2f} pF of gates on a gate node")
    for pair in product.design.pairs:
        if not (pair.zero > 0 and pair.pole > 0):
            failures.append(f"{pair.name}: zero {pair.zero} or pole {pair.pole} is not positive")
    if abs(product.design.pairs[1].zero / TONE - 1) > 1e-9:
        failures.append(f"middle zero at {product.design.pairs[1].zero / 1e6:.4f} MHz, not on the tone")

    # zeros held to the minimax for the residuals, which a pole in a zero's place misses
    spans = residuals(product, judged)
    _, bound = place_zeros(spans)
    least = worst_rejection([pair.zero for pair in product.design.pairs], spans)
    if least < bound - 0.1:
        failures.append(f"zeros hold {least:.2f} dB over the rated band with the trim residuals, "
                        f"minimax {bound:.2f} dB")
    return failures


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(product, judged, spans):
    design = product.design
    print("Trim: R from {:.4f} to {:.4f} of nominal in {} codes, step {:.5f} of nominal".format(
        trim.R_LOW, trim.R_HIGH, trim.CODES, trim.STEP))
    print("Zero factor after the search, least and largest over the conditions")
    for number, (low, high) in enumerate(spans, start=1):
        print(f"  stage {number}: {low:.4f} to {high:.4f}")
    print(f"  least rejection of the zeros over 0.3 to 13 MHz with these residuals "
          f"{worst_rejection([pair.zero for pair in design.pairs], spans):.2f} dB")
    print()
    elements.report_pairs("Wide design, zeros for the trim residuals, poles refined at each corner's code", design)
    print("Nodal model after the tester's search (27 C, 1.20 V, 2 MHz, swap, tap 3)")
    print(f"  {'condition':32} {'RC':>6} {'code':>4} {'IRR 2 MHz':>9} {'least IRR':>9} {'ripple':>7}")
    for item in judged:
        print(f"  {item.condition:32} {item.rc:6.4f} {item.code:4d} {item.rejection_tone_db:9.2f}"
              f" {item.least_rejection_db:9.2f} {item.ripple_db:7.2f}")
    print()
    print("Trim gates on a gate node, every code, pF")
    for corner in kit.CORNERS:
        worst = [max(trimmed.switch_capacitance(code, corner.switch) for code in range(trim.CODES))
                 for trimmed in product.stages]
        print(f"  {corner.name:20} " + "  ".join(f"stage {n} {value * 1e12:5.2f}" for n, value in enumerate(worst, 1)))
    print()


def write_outputs(product, root=ROOT):
    drawn.write_table(product.drawn(), root / "design" / "elements.csv")
    (root / "design" / "trim_elements.csv").write_text(trim.trim_table_text(product.stages))
    (root / "design" / "trim_codes.csv").write_text(trim.code_table_text(product.stages))


def main(argv=None):
    parser = argparse.ArgumentParser(description="trimmed element design of the specified band")
    parser.add_argument("--search", action="store_true", help="place zeros and poles again, rewrite wide.json")
    args = parser.parse_args(argv)

    design = wide_design() if args.search else frozen()
    if args.search:
        freeze(design)
    product = build(design)
    judged = [judge(product, condition) for condition in conditions()]
    spans = residuals(product, judged)
    report(product, judged, spans)
    write_outputs(product)
    return elements.report_checks(check(product, judged))


if __name__ == "__main__":
    sys.exit(main())
