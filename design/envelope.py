#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# envelope.py  zeros refined over the whole RC envelope
# ---------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import minimize, minimize_scalar

import elements
import kit
import nodal
import placement

# The rated band as the typical zeros see it from either end of the RC
# envelope: at RC factor r a zero moves to fz / r, so 0.3 MHz at 0.804 and
# 13 MHz at 1.224 are the band's ends.
ENVELOPE_BAND = (elements.RATED[0] * elements.RC_ENVELOPE[0], elements.RATED[1] * elements.RC_ENVELOPE[1])
SWEEP_POINTS = 22
BAND_POINTS = 241


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    """What elements.network takes from a corner: passives, hinv, gates, wires."""
    name: str
    passives: kit.Passives
    inverter: kit.Inverter
    gate: tuple                    # ohm, F a side
    wire_factor: float

    @property
    def rc(self):
        return (self.passives.rppd(1.0, 40.0, 3) / kit.TYPICAL.rppd(1.0, 40.0, 3)
                * self.passives.cmim(40.0, 40.0) / kit.TYPICAL.cmim(40.0, 40.0))


def from_corner(corner):
    return Condition(corner.name, corner.passives, corner.inverter, corner.gate, corner.wire_factor)


# Crossing at the top of the envelope, wcs passives with ss devices at 85 C
# and 1.08 V. hinv comes from bench/inverter.sp and the gate resistance from
# bench/gates.sp, both run at ss_m20C_1v08 with temp=85. The gate
# capacitance was not measured there and is the typical one.
CROSSING = Condition(
    "ss_m20C_1v08 at 85 C",
    kit.PASSIVES[kit.HIGHEST_RC],
    kit.Inverter(gm=2.868e-3, ro=11.38e3, cin=283e-15, cgd=28.0e-15, cdg=105e-15, cout=40.8e-15),
    (147.7, 810e-15),
    kit.WIRE_FACTOR["wcs"],
)


def scaled(rc, base=kit.CORNERS[0]):
    """Typical passives with R and C each scaled by sqrt(rc), devices of base."""
    if not (isinstance(rc, (int, float)) and math.isfinite(rc) and rc > 0):
        raise ValueError(f"RC factor {rc!r}")
    factor = math.sqrt(rc)
    typical = kit.TYPICAL
    passives = kit.Passives(typical.sheet * factor, typical.head * factor,
                            typical.area * factor, typical.edge * factor)
    return Condition(f"RC {rc:.3f}, {base.name} devices", passives, base.inverter, base.gate, base.wire_factor)


def design_conditions():
    """Corners, the crossing and the envelope's two ends, for the search."""
    ends = [scaled(rc) for rc in elements.RC_ENVELOPE]
    return [from_corner(corner) for corner in kit.CORNERS] + [CROSSING] + ends


def judging_conditions(points=SWEEP_POINTS):
    """Corners, the crossing and a sweep of RC factors over the envelope, ends included."""
    sweep = [scaled(float(rc)) for rc in np.linspace(*elements.RC_ENVELOPE, points)]
    return [from_corner(corner) for corner in kit.CORNERS] + [CROSSING] + sweep


# ---------------------------------------------------------------------------
# Least rejection on the nodal model
# ---------------------------------------------------------------------------

def least_rejection(design, condition, drawn=None, band=elements.RATED, points=BAND_POINTS):
    """Least image rejection over band (dB) and where it falls (Hz).

    The grid minimum is refined between its neighbours, and so is every
    other local minimum, because the lowest dip may fall between points.
    """
    if not 0 < band[0] < band[1] or points < 3:
        raise ValueError(f"band {band} with {points} points")
    network = elements.network(design, condition, drawn=drawn)
    grid = np.geomspace(*band, points)
    rejection = nodal.response(network, grid).rejection_db
    if not np.all(np.isfinite(rejection)):
        raise ValueError(f"{condition.name}: rejection is not finite on the grid")

    def at(log_frequency):
        return float(nodal.response(network, [math.exp(log_frequency)]).rejection_db[0])

    worst = int(np.argmin(rejection))
    least, where = float(rejection[worst]), float(grid[worst])
    for index in range(1, points - 1):
        if rejection[index] <= rejection[index - 1] and rejection[index] <= rejection[index + 1]:
            found = minimize_scalar(at, bounds=(math.log(grid[index - 1]), math.log(grid[index + 1])),
                                    method="bounded", options={"xatol": 1e-7})
            if found.fun < least:
                least, where = float(found.fun), math.exp(found.x)
    return least, where


@dataclass(frozen=True)
class Worst:
    rejection_db: float
    frequency: float
    condition: str


def worst_rejection(design, conditions, drawn=None):
    """Lowest least rejection over the conditions."""
    if not conditions:
        raise ValueError("no conditions to judge")
    drawn = design.drawn() if drawn is None else drawn
    results = [Worst(*least_rejection(design, condition, drawn), condition.name) for condition in conditions]
    return min(results, key=lambda result: result.rejection_db)


# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

def start(order=elements.ORDER):
    """Minimax zeros and equiripple poles over the envelope band."""
    zeros = placement.minimax_zeros(*ENVELOPE_BAND, elements.STAGES)
    poles = placement.equiripple_poles(zeros, *ENVELOPE_BAND)
    pairs = {name: elements.Pair(name, zero, pole) for name, zero, pole in zip(elements.PAIRS, zeros, poles)}
    return elements.Design(tuple(pairs[name] for name in order))


def with_zeros(design, zeros):
    return elements.Design(tuple(replace(pair, zero=zero) for pair, zero in zip(design.pairs, zeros)))


def refine_zeros(design, conditions):
    """Zeros that raise the worst least rejection over the conditions, poles kept.

    The search runs on drawn elements, so it sees the grid of the drawing and
    the head resistance and edge capacitance of each corner.
    """
    start_logs = np.log([pair.zero for pair in design.pairs])

    def cost(logs):
        return -worst_rejection(with_zeros(design, np.exp(logs)), conditions).rejection_db

    simplex = np.vstack([start_logs] + [start_logs + 0.004 * row for row in np.eye(len(start_logs))])
    found = minimize(cost, start_logs, method="Nelder-Mead",
                     options={"initial_simplex": simplex, "xatol": 2e-5, "fatol": 2e-4, "maxiter": 300})
    if found.fun >= cost(start_logs):
        return design
    return with_zeros(design, np.exp(found.x))


def envelope_design():
    """Attempt 2: zeros searched on the nodal model, then poles refined for ripple."""
    zeros = refine_zeros(start(), design_conditions())
    return elements.refine(zeros)


def check(design, drawn=None, conditions=None):
    """Failures of the envelope design, empty when it holds."""
    drawn = design.drawn() if drawn is None else drawn
    failures = elements.check(design, drawn, band=ENVELOPE_BAND)
    conditions = design_conditions() if conditions is None else conditions
    bound = placement.best_rejection_db(ENVELOPE_BAND[1] / ENVELOPE_BAND[0], len(design.pairs))
    worst = worst_rejection(design, conditions, drawn)
    if worst.rejection_db < bound - 0.05:
        failures.append(f"{worst.condition}: least rejection {worst.rejection_db:.2f} dB at "
                        f"{worst.frequency / 1e6:.3f} MHz, minimax over the envelope {bound:.2f} dB")
    return failures


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report_design(design):
    ratio = ENVELOPE_BAND[1] / ENVELOPE_BAND[0]
    print(f"Envelope band {ENVELOPE_BAND[0] / 1e6:.4f} to {ENVELOPE_BAND[1] / 1e6:.3f} MHz, ratio {ratio:.2f}, "
          f"minimax of three ideal zeros {placement.best_rejection_db(ratio, elements.STAGES):.3f} dB")
    worst = worst_rejection(start(), design_conditions())
    print(f"  start, worst least rejection {worst.rejection_db:.3f} dB ({worst.condition})")
    worst = worst_rejection(design, design_conditions())
    print(f"  searched, worst least rejection {worst.rejection_db:.3f} dB ({worst.condition}, "
          f"{worst.frequency / 1e6:.3f} MHz)")
    print()
    elements.report_pairs("Attempt 2, zeros searched over the RC envelope, poles refined", design)
    elements.report_figures("Attempt 2, nodal model with drawn elements", design)


def report_comparison(designs, conditions):
    """Least rejection, 2 MHz rejection and ripple of each design, worst last."""
    names = list(designs)
    drawn = {name: design.drawn() for name, design in designs.items()}
    print("Nodal model over the RC envelope: least rejection over 0.3 to 13 MHz, rejection at 2 MHz, ripple (dB)")
    heading = "".join(f" {'least ' + name:>15}" for name in names)
    heading += "".join(f" {'2 MHz ' + name:>15}" for name in names)
    heading += "".join(f" {'ripple ' + name:>16}" for name in names)
    print(f"  {'condition':32} {'RC':>6}{heading}")
    worst = {}
    for condition in conditions:
        least, spot, ripple = [], [], []
        for name in names:
            value, where = least_rejection(designs[name], condition, drawn[name])
            result = elements.figures(designs[name], condition, drawn=drawn[name])
            least.append(value)
            spot.append(result.rejection_probe_db)
            ripple.append(result.ripple_db)
            if name not in worst or value < worst[name].rejection_db:
                worst[name] = Worst(value, where, condition.name)
        columns = "".join(f" {value:15.3f}" for value in least)
        columns += "".join(f" {value:15.2f}" for value in spot)
        columns += "".join(f" {value:16.2f}" for value in ripple)
        print(f"  {condition.name:32} {condition.rc:6.4f}{columns}")
    print()
    print("Worst least rejection over the RC envelope")
    for name in names:
        print(f"  {name:10} {worst[name].rejection_db:7.3f} dB at {worst[name].frequency / 1e6:.3f} MHz, "
              f"{worst[name].condition}")
    print()
    return worst


def main():
    attempt1 = elements.refine(elements.first_cut())
    design = envelope_design()
    report_design(design)
    elements.report_pairs("Attempt 1, zeros by minimax over 0.24 to 16 MHz, poles refined", attempt1)
    report_comparison({"attempt1": attempt1, "attempt2": design}, judging_conditions())
    elements.report_table(design.drawn())

    return elements.report_checks(check(design))


if __name__ == "__main__":
    sys.exit(main())
