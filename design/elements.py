#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# elements.py  element design of the hinvpolyphase stages
# ---------------------------------------------------------------------------

import itertools
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

import kit
import nodal
import placement
from drawn import SEGMENT_MOST_UM, GRID_UM, draw_stage

HERE = Path(__file__).resolve().parent
TABLE = HERE / "elements.csv"

# ---------------------------------------------------------------------------
# Frequency plan
# ---------------------------------------------------------------------------

RATED = (0.3e6, 13.0e6)
BAND = (0.24e6, 16.0e6)
CENTRE = math.sqrt(BAND[0] * BAND[1])
STAGES = 3
PROBE = 2.0e6
RC_ENVELOPE = (0.804, 1.224)

R0 = 30e3
C0 = 2.71e-12
TAU0 = R0 * C0

RIPPLE_BUDGET_DB = 1.5
PAIRS = ("low", "middle", "high")
ORDER = ("high", "middle", "low")

GRID = np.geomspace(*RATED, 241)

# Estimated wire loads of the stage, phase_switch and tap_mux netlists
WIRES = {"drive_wire": 40e-15, "gate_wire": 15e-15, "output_wire": 40e-15, "pad_wire": 100e-15}


# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    name: str
    zero: float                    # Hz
    pole: float                    # Hz

    @property
    def zero_tau(self):
        return 1 / (2 * math.pi * self.zero)

    @property
    def pole_tau(self):
        return 1 / (2 * math.pi * self.pole)

    @property
    def gain(self):
        return placement.stage_gain(self.zero_tau, self.pole_tau)

    def values(self):
        """Equal split, R = R0 sqrt(tau/tau0) and C = C0 sqrt(tau/tau0)."""
        zero, pole = math.sqrt(self.zero_tau / TAU0), math.sqrt(self.pole_tau / TAU0)
        return {"r1": R0 * zero, "c1": C0 * zero, "r2": R0 * pole, "c2": C0 * pole}


@dataclass(frozen=True)
class Design:
    pairs: tuple                   # Pair, in stage order

    def drawn(self):
        return [item for number, pair in enumerate(self.pairs, start=1)
                for item in draw_stage(number, pair.values())]

    def with_poles(self, poles):
        return Design(tuple(replace(pair, pole=pole) for pair, pole in zip(self.pairs, poles)))

    def spread(self):
        """2 sqrt(tau_max/tau_min) over every zero and pole."""
        taus = [tau for pair in self.pairs for tau in (pair.zero_tau, pair.pole_tau)]
        return 2 * math.sqrt(max(taus) / min(taus))


def first_cut(order=ORDER):
    zeros = placement.minimax_zeros(*BAND, STAGES)
    poles = placement.equiripple_poles(zeros, *BAND)
    pairs = {name: Pair(name, zero, pole) for name, zero, pole in zip(PAIRS, zeros, poles)}
    return Design(tuple(pairs[name] for name in order))


# ---------------------------------------------------------------------------
# Nodal figures at a corner
# ---------------------------------------------------------------------------

def network(design, corner, tap=0, drawn=None):
    """The four-phase network with drawn elements at the corner's passives."""
    drawn = design.drawn() if drawn is None else drawn
    stages = []
    for number in range(1, len(design.pairs) + 1):
        items = {item.element: item for item in drawn if item.stage == number}
        values = {name: item.value(corner.passives) for name, item in items.items()}
        stages.append(nodal.Stage(values["r1"], values["c1"], values["r2"], values["c2"],
                                  items["r1"].parasitic, items["r2"].parasitic))
    wires = {name: value * corner.wire_factor for name, value in WIRES.items()}
    ohm, side = corner.gate
    return nodal.Network(tuple(stages), (corner.inverter,) * len(stages), tap=tap,
                         switch_resistance=ohm, switch_capacitance=side,
                         mux_resistance=ohm, mux_capacitance=side, **wires)


@dataclass(frozen=True)
class Figures:
    ripple_db: float
    least_rejection_db: float
    rejection_probe_db: float
    gain_probe_db: float


def figures(design, corner, tap=0, drawn=None):
    frequency = np.append(GRID, PROBE)
    result = nodal.response(network(design, corner, tap, drawn), frequency)
    level = 20 * np.log10(np.abs(result.positive))
    rejection = result.rejection_db
    return Figures(float(np.ptp(level[:-1])), float(np.min(rejection[:-1])),
                   float(rejection[-1]), float(level[-1]))


def worst_ripple(design, corners=kit.CORNERS):
    return max(figures(design, corner).ripple_db for corner in corners)


# ---------------------------------------------------------------------------
# Pole refinement over all corners at once
# ---------------------------------------------------------------------------

def refine(design, corners=kit.CORNERS):
    """Poles that minimise the worst ripple over the rated band, zeros kept."""
    start = np.log([pair.pole for pair in design.pairs])

    def cost(logs):
        return worst_ripple(design.with_poles(np.exp(logs)), corners)

    simplex = np.vstack([start] + [start + 0.08 * row for row in np.eye(len(start))])
    found = minimize(cost, start, method="Nelder-Mead",
                     options={"initial_simplex": simplex, "xatol": 1e-4, "fatol": 1e-4, "maxiter": 2000})
    return design.with_poles(np.exp(found.x))


def compare_orders():
    """Worst-corner ripple of every stage order, each refined on its own."""
    results = []
    for order in itertools.permutations(PAIRS):
        design = first_cut(order)
        results.append((order, worst_ripple(design), worst_ripple(refine(design))))
    return results


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def band_edges(rc, band=BAND):
    return band[0] / rc, band[1] / rc


def check(design, drawn=None, band=BAND):
    """Failures of the design, zeros held to minimax over band, empty when it holds."""
    drawn = design.drawn() if drawn is None else drawn
    failures = []

    # zeros ideal, ripple on the nodal model, which the refined poles rely on
    angular = [2 * math.pi * edge for edge in band]
    pairs = [(pair.zero_tau, pair.pole_tau) for pair in design.pairs]
    failures += placement.check_pairs(pairs, *angular)

    for corner in kit.CORNERS:
        ripple = figures(design, corner, drawn=drawn).ripple_db
        if ripple > RIPPLE_BUDGET_DB:
            failures.append(f"{corner.name}: predicted ripple {ripple:.2f} dB above {RIPPLE_BUDGET_DB} dB")

    low, high = kit.rc_span()
    if low < RC_ENVELOPE[0] or high > RC_ENVELOPE[1]:
        failures.append(f"kit RC span {low:.4f} to {high:.4f} leaves {RC_ENVELOPE}")
    if band_edges(RC_ENVELOPE[0], band)[0] > RATED[0] * (1 + 1e-9) or \
            band_edges(RC_ENVELOPE[1], band)[1] < RATED[1] * (1 - 1e-9):
        failures.append("design band does not cover the rated band at every RC factor")

    for item in drawn:
        name = f"stage{item.stage} {item.element}"
        if item.is_resistor and item.l_um > SEGMENT_MOST_UM:
            failures.append(f"{name}: segment {item.l_um} um")
        for length in (item.w_um, item.l_um):
            if abs(length / GRID_UM - round(length / GRID_UM)) > 1e-6:
                failures.append(f"{name}: {length} um is off the {GRID_UM} um grid")
        if abs(item.value() / item.target - 1) > 2e-3:
            failures.append(f"{name}: drawn {item.value():.4g} against {item.target:.4g}")
    return failures


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _mhz(value):
    return f"{value / 1e6:.4g}"


def report_normalized():
    print("Normalized design, ratio 100, centre 1 rad/s")
    zeros, poles = placement.normalized_design(100, 3)
    largest, smallest, spread = placement.normalized_elements(1 / zeros, 1 / poles)
    print(f"  zeros (rad/s)           {'  '.join(f'{z:.4f}' for z in zeros)}")
    print(f"  pole time constants (s) {'  '.join(f'{1 / p:.4f}' for p in poles)}")
    print(f"  Rmax {largest:.5g}   Rmin {smallest:.5g}   spread {spread:.5g}")
    print()
    print("Stages needed")
    print(f"  {'ratio':>6} {'3 stages':>10} {'35 dB':>6} {'40 dB':>6}")
    for ratio in (RATED[1] / RATED[0], BAND[1] / BAND[0], 100):
        print(f"  {ratio:6.1f} {placement.best_rejection_db(ratio, 3):7.1f} dB"
              f" {placement.stages_needed(ratio, 35):6d} {placement.stages_needed(ratio, 40):6d}")
    print()


def report_plan(design):
    zeros = [pair.zero for pair in design.pairs]
    print(f"Design band {_mhz(BAND[0])} to {_mhz(BAND[1])} MHz, ratio {BAND[1] / BAND[0]:.1f}, "
          f"centre {_mhz(CENTRE)} MHz")
    print(f"  least image rejection of the zeros {placement.best_rejection_db(BAND[1] / BAND[0], STAGES):.2f} dB")
    low, high = kit.rc_span()
    print(f"  kit RC span {low:.4f} to {high:.4f} (bcs at -20 C, wcs at 85 C), envelope "
          f"{RC_ENVELOPE[0]} to {RC_ENVELOPE[1]}")
    for rc in (RC_ENVELOPE[0], 1.0, RC_ENVELOPE[1]):
        rejection = placement.db(placement.image_rejection(PROBE, np.array(zeros) / rc))
        edge_low, edge_high = band_edges(rc)
        print(f"  RC {rc:5.3f}: image rejection at 2 MHz {float(rejection):5.1f} dB, "
              f"band edges {edge_low / 1e6:.4f} to {edge_high / 1e6:.3f} MHz")
    print()


def report_corners():
    print("Corners")
    print(f"  {'corner':20} {'RC':>6} {'R':>6} {'C':>6} {'gm mS':>6} {'ro kohm':>8} {'Cin fF':>7}"
          f" {'Cgd fF':>7} {'Cdg fF':>7} {'Cout fF':>7}")
    for corner in kit.CORNERS:
        inverter = corner.inverter
        print(f"  {corner.name:20} {corner.rc:6.4f} {corner.resistance_factor:6.4f} {corner.capacitance_factor:6.4f}"
              f" {inverter.gm * 1e3:6.2f} {inverter.ro / 1e3:8.2f} {inverter.cin * 1e15:7.0f}"
              f" {inverter.cgd * 1e15:7.1f} {inverter.cdg * 1e15:7.0f} {inverter.cout * 1e15:7.1f}")
    print()


def report_pairs(title, design):
    print(title)
    print(f"  {'stage':5} {'pair':7} {'fz MHz':>8} {'fp MHz':>8} {'gain':>6} {'R1 kohm':>8} {'C1 pF':>7} {'R2 kohm':>8} {'C2 pF':>7}")
    for number, pair in enumerate(design.pairs, start=1):
        values = pair.values()
        print(f"  {number:<5} {pair.name:7} {pair.zero / 1e6:8.4f} {pair.pole / 1e6:8.4f} {pair.gain:6.3f}"
              f" {values['r1'] / 1e3:8.2f} {values['c1'] * 1e12:7.3f} {values['r2'] / 1e3:8.2f} {values['c2'] * 1e12:7.3f}")
    print(f"  element spread {design.spread():.2f}")
    print()


def report_figures(title, design, drawn=None):
    print(title)
    print(f"  {'corner':20} {'ripple dB':>9} {'least IRR dB':>12} {'IRR 2 MHz dB':>12} {'gain 2 MHz dB':>13}")
    for corner in kit.CORNERS:
        result = figures(design, corner, drawn=drawn)
        print(f"  {corner.name:20} {result.ripple_db:9.2f} {result.least_rejection_db:12.2f}"
              f" {result.rejection_probe_db:12.2f} {result.gain_probe_db:13.2f}")
    print()


def report_taps(design, drawn):
    print("With a stage routed to the pads (10 pF)")
    print(f"  {'corner':20} {'tap':>3} {'ripple dB':>9} {'IRR 2 MHz out dB':>16} {'IRR 2 MHz pad dB':>16}")
    for corner in kit.CORNERS:
        for tap in (1, 2, 3):
            result = nodal.response(network(design, corner, tap, drawn), np.append(GRID, PROBE))
            level = 20 * np.log10(np.abs(result.positive[:-1]))
            print(f"  {corner.name:20} {tap:3d} {np.ptp(level):9.2f} {result.rejection_db[-1]:16.2f}"
                  f" {result.pad_rejection_db[-1]:16.2f}")
    print()


def report_table(drawn):
    print("Drawn elements (rppd w, l a segment, b bends; cap_cmim square), typical values")
    print(f"  {'stage':5} {'element':7} {'target':>12} {'w um':>6} {'l um':>6} {'b':>2} {'drawn':>12}")
    for item in drawn:
        if item.is_resistor:
            target, value = f"{item.target / 1e3:.3f} kohm", f"{item.value() / 1e3:.3f} kohm"
            bends = f"{item.bends:2d}"
        else:
            target, value = f"{item.target * 1e12:.4f} pF", f"{item.value() * 1e12:.4f} pF"
            bends = "  "
        print(f"  {item.stage:<5} {item.element:7} {target:>12} {item.w_um:6.2f} {item.l_um:6.2f} {bends} {value:>12}")
    resistance = sum(item.value() for item in drawn if item.is_resistor) * 4
    capacitance = sum(item.value() for item in drawn if not item.is_resistor) * 4
    area = sum(item.w_um * item.l_um for item in drawn if not item.is_resistor) * 4
    print(f"  four phases: {resistance / 1e3:.0f} kohm of rppd, {capacitance * 1e12:.1f} pF of cap_cmim "
          f"({area / 1e6:.4f} mm2)")
    print()


def report_checks(failures):
    """Print each failed check and the verdict; the exit code of the program."""
    for failure in failures:
        print(f"FAIL {failure}")
    print("checks " + ("failed" if failures else "passed"))
    return 1 if failures else 0


def main():
    report_normalized()
    start = first_cut()
    report_plan(start)
    report_corners()

    print("Stage order, worst-corner ripple in dB (first cut, refined)")
    for order, before, after in compare_orders():
        mark = "  chosen" if order == ORDER else ""
        print(f"  {' '.join(order):20} {before:6.2f} {after:6.2f}{mark}")
    print()

    report_pairs("First cut (equiripple poles, ideal stages)", start)
    report_figures("First cut, nodal model", start)

    design = refine(start)
    drawn = design.drawn()
    report_pairs("Refined over all corners", design)
    report_figures("Refined, nodal model with drawn elements", design, drawn)
    report_taps(design, drawn)
    report_table(drawn)
    failures = [f"attempt 1: {failure}" for failure in check(design, drawn)]

    # Attempts 2 (design/envelope.py) and 3 (design/trim.py) and the product
    # (design/wide.py, the table) build on this module and print their own.
    return report_checks(failures)


if __name__ == "__main__":
    sys.exit(main())
