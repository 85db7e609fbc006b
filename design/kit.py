# ---------------------------------------------------------------------------
# kit.py  rppd, cap_cmim and hinv figures at each corner
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np


# ---------------------------------------------------------------------------
# Passive corners
# ---------------------------------------------------------------------------

# Each condition is a cornerRES.lib and cornerCAP.lib section at a
# temperature. The figures are ngspice-45 results on the installed
# IHP SG13G2 models: an op with 10 mV across one rppd (bulk grounded) and a
# 1 MHz ac on one cap_cmim, one deck a condition, tnom 27 C.
#
#   rppd w=1u, (l um, b): ohm          cap_cmim w = l (um): pF
RPPD_POINTS = ((5.0, 0), (40.0, 0), (40.0, 3))
CMIM_SIDES = (20.0, 40.0, 70.0)

PASSIVE_FIGURES = {
    # section, deg C    rppd 5/0     40/0       40/3        cmim 20     40         70
    ("typ", 27):   ((1354.59, 10346.7, 42153.7), (0.603200, 2.40640, 7.36120)),
    ("wcs", -20):  ((1476.13, 11297.1, 46036.2), (0.663091, 2.64596, 8.09487)),
    ("bcs", -20):  ((1221.04, 9256.41, 37679.3), (0.543110, 2.16604, 6.62511)),
    ("bcs", 85):   ((1235.22, 9418.80, 38365.9), (0.543317, 2.16687, 6.62763)),
    ("wcs", 85):   ((1495.02, 11497.2, 46876.9), (0.663343, 2.64697, 8.09794)),
    ("wcs", 27):   ((1483.04, 11374.4, 46362.1), (0.663200, 2.64640, 8.09620)),
    ("bcs", 27):   ((1226.13, 9319.01, 37945.3), (0.543200, 2.16640, 6.62620)),
}

# rppd subcircuit constants (resistors_mod.lib)
KAPPA = 1.85
BEND_EXTRA_UM = 0.18
WIDTH_GROW_UM = 0.006
MODEL_WIDTH_GROW_UM = 0.006
HEAD_LENGTH_UM = 0.86
PARASITIC_AREA_FF = 0.090
PARASITIC_EDGE_FF = 0.025


def rppd_effective_length(w_um, l_um, bends):
    """leff = (b + 1) l + (2/kappa weff + ps) b, um."""
    return (bends + 1) * l_um + (2 / KAPPA * (w_um + WIDTH_GROW_UM) + BEND_EXTRA_UM) * bends


def rppd_squares(w_um, l_um, bends):
    return rppd_effective_length(w_um, l_um, bends) / (w_um + WIDTH_GROW_UM + MODEL_WIDTH_GROW_UM)


def rppd_parasitic(w_um, l_um, bends):
    """Capacitance of one rppd to its bulk, both ends together, F."""
    length = rppd_effective_length(w_um, l_um, bends) + HEAD_LENGTH_UM
    return (PARASITIC_AREA_FF * length * w_um + 2 * PARASITIC_EDGE_FF * (length + w_um)) * 1e-15


@dataclass(frozen=True)
class Passives:
    sheet: float          # ohm per square of the body
    head: float           # ohm per end at w = 1 um
    area: float           # F per um2 of cap_cmim
    edge: float           # F per um of cap_cmim perimeter

    def rppd(self, w_um, l_um, bends):
        """rppd resistance including head and contact resistance, ohm."""
        _check_rppd(w_um, l_um, bends)
        return self.sheet * rppd_squares(w_um, l_um, bends) + 2 * self.head / w_um

    def rppd_segment(self, resistance, w_um, bends):
        """Segment length l that gives the resistance, um."""
        squares = (resistance - 2 * self.head / w_um) / self.sheet
        body_um = squares * (w_um + WIDTH_GROW_UM + MODEL_WIDTH_GROW_UM)
        segment_um = (body_um - rppd_effective_length(w_um, 0.0, bends)) / (bends + 1)
        if segment_um <= 0:
            raise ValueError(f"{resistance:.1f} ohm is too low for rppd w={w_um} b={bends}")
        return segment_um

    def cmim(self, w_um, l_um):
        """cap_cmim capacitance, F."""
        if not (w_um > 0 and l_um > 0):
            raise ValueError(f"cap_cmim w={w_um} l={l_um}")
        return self.area * w_um * l_um + 2 * self.edge * (w_um + l_um)


def _check_rppd(w_um, l_um, bends):
    if not (w_um > 0 and l_um > 0) or bends < 0 or bends != int(bends):
        raise ValueError(f"rppd w={w_um} l={l_um} b={bends}")


def fit_passives(figures):
    """Sheet and head resistance, area and edge capacitance by least squares."""
    resistances, capacitances = figures
    if len(resistances) != len(RPPD_POINTS) or len(capacitances) != len(CMIM_SIDES):
        raise ValueError("passive figures do not match the simulated points")

    basis = np.array([[rppd_squares(1.0, l_um, bends), 2.0] for l_um, bends in RPPD_POINTS])
    (sheet, head), *_ = np.linalg.lstsq(basis, np.array(resistances), rcond=None)

    basis = np.array([[side * side, 4 * side] for side in CMIM_SIDES])
    (area, edge), *_ = np.linalg.lstsq(basis, np.array(capacitances) * 1e-12, rcond=None)
    return Passives(float(sheet), float(head), float(area), float(edge))


PASSIVES = {condition: fit_passives(figures) for condition, figures in PASSIVE_FIGURES.items()}
TYPICAL = PASSIVES[("typ", 27)]


def rc_factor(condition, w_um=1.0, l_um=40.0, bends=3, side_um=40.0):
    """RC product of one rppd and one cap_cmim against typical at 27 C."""
    passives = PASSIVES[condition]
    return (passives.rppd(w_um, l_um, bends) / TYPICAL.rppd(w_um, l_um, bends)
            * passives.cmim(side_um, side_um) / TYPICAL.cmim(side_um, side_um))


# ---------------------------------------------------------------------------
# hinv at its self-biased point
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Inverter:
    """Small-signal two-port of one hinv at its trip point, as measured."""
    gm: float             # S
    ro: float             # ohm
    cin: float            # F, gate with the output held (Cgs + Cgd)
    cgd: float            # F, gate current per output voltage
    cdg: float            # F, output current per gate voltage
    cout: float           # F, output with the gate held

    @property
    def gain(self):
        return self.gm * self.ro

    def admittance(self, omega):
        """Y of (gate, output), currents into the inverter."""
        omega = np.asarray(omega, dtype=float)
        return np.array([[1j * omega * self.cin, -1j * omega * self.cgd],
                         [self.gm - 1j * omega * self.cdg, 1 / self.ro + 1j * omega * self.cout]])


# Inverter bench (bench/inverter.sp), one hinv, nmos 17.4u/0.5u, pmos
# 52.2u/0.5u. Cgd is the gate current with the output driven, Cdg the
# output current with the gate driven. Taking Cdg for a reciprocal Cgd put
# the model 0.7 dB under the transistors at 13 MHz.
#   corner                  I mA    gm mS   ro kohm  Cin fF  Cdg fF  Cout fF  trip V  Cgd fF
HINV_TABLE = {
    "tt_27C_1v20":        (0.374,  5.05,   6.63,    309,    118,    40.9,    0.537,  29.6),
    "ss_m20C_1v08":       (0.132,  3.07,  12.01,    285,    106,    40.5,    0.489,  28.2),
    "ss_m20C_1v08_lowrc": (0.132,  3.07,  12.01,    285,    106,    40.5,    0.489,  28.2),
    "ff_85C_1v32":        (0.698,  6.26,   4.54,    326,    126,    42.0,    0.597,  31.7),
}

# Transmission gates of phase_switch and tap_mux (48/0.5 um and 192/0.5 um):
# on-resistance at vcm from bench/gates.sp. The capacitance a side is half
# of the 1.62 pF seen at in0 at typical with a0 open, both gates of the
# node included.
#   corner                  ohm     fF a side
GATE_TABLE = {
    "tt_27C_1v20":        (77.2,   810),
    "ss_m20C_1v08":       (140.8,  810),
    "ss_m20C_1v08_lowrc": (140.8,  810),
    "ff_85C_1v32":        (58.3,   810),
}


# Trim gates, bench/switch.sp: one nmos and one pmos of 10/0.5 um at the
# replica's level, per um of each device's width. The capacitance is that of
# a whole gate (both channel ends on one node, nmos and pmos together) per um
# of device width, on and off. The tester's columns are the same devices at
# 27 C and 1.20 V with the corner's process.
#   corner                  node V   nmos     pmos      on     off    tester: nmos  pmos
#                                    ohm um   ohm um    fF/um  fF/um          ohm um ohm um
SWITCH_TABLE = {
    "tt_27C_1v20":        (0.540,  4750.5,  77948,   6.023, 1.137,  4750.5,  77948),
    "ss_m20C_1v08":       (0.492,  7840.3,  509850,  4.403, 1.160,  6082.3,  130540),
    "ss_m20C_1v08_lowrc": (0.492,  7840.3,  509850,  4.403, 1.160,  6082.3,  130540),
    "ff_85C_1v32":        (0.600,  4212.5,  34149,   6.691, 1.115,  3920.0,  50528),
}


@dataclass(frozen=True)
class Switch:
    """A transmission gate's figures per um of device width."""
    nmos_ohm_um: float
    pmos_ohm_um: float
    on_farad_um: float
    off_farad_um: float

    def resistance(self, nmos_um, pmos_um):
        return 1 / (nmos_um / self.nmos_ohm_um + pmos_um / self.pmos_ohm_um)

    def capacitance(self, nmos_um, pmos_um, on):
        return (nmos_um + pmos_um) * (self.on_farad_um if on else self.off_farad_um)


def switch(corner, tester=False):
    """Trim gate figures at the corner, or at the tester's 27 C and 1.20 V."""
    _, nmos, pmos, on_ff, off_ff, tester_nmos, tester_pmos = SWITCH_TABLE[corner]
    if tester:
        nmos, pmos = tester_nmos, tester_pmos
    return Switch(nmos, pmos, on_ff * 1e-15, off_ff * 1e-15)


def gate(corner):
    """On-resistance (ohm) and capacitance a side (F) of one gate."""
    ohm, side_ff = GATE_TABLE[corner]
    return ohm, side_ff * 1e-15


def hinv(corner):
    _, gm_ms, ro_kohm, cin_ff, cdg_ff, cout_ff, _, cgd_ff = HINV_TABLE[corner]
    return Inverter(gm_ms * 1e-3, ro_kohm * 1e3, cin_ff * 1e-15, cgd_ff * 1e-15, cdg_ff * 1e-15, cout_ff * 1e-15)


# ---------------------------------------------------------------------------
# Project corners
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    vdd: float
    temperature: float
    passive_section: str

    @property
    def passives(self):
        return PASSIVES[(self.passive_section, self.temperature)]

    @property
    def inverter(self):
        return hinv(self.name)

    @property
    def gate(self):
        return gate(self.name)

    @property
    def switch(self):
        return switch(self.name)

    @property
    def tester_switch(self):
        return switch(self.name, tester=True)

    @property
    def tester_passives(self):
        """Passives of the corner's sections at the tester's 27 C."""
        return PASSIVES[(self.passive_section, 27)]

    @property
    def rc(self):
        return rc_factor((self.passive_section, self.temperature))

    @property
    def resistance_factor(self):
        return self.passives.rppd(1.0, 40.0, 3) / TYPICAL.rppd(1.0, 40.0, 3)

    @property
    def capacitance_factor(self):
        return self.passives.cmim(40.0, 40.0) / TYPICAL.cmim(40.0, 40.0)

    @property
    def wire_factor(self):
        """cparasitic scales by cap_cpara of the capacitor section."""
        return WIRE_FACTOR[self.passive_section]


WIRE_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

CORNERS = (
    Corner("tt_27C_1v20", "tt", 1.20, 27, "typ"),
    Corner("ss_m20C_1v08", "ss", 1.08, -20, "wcs"),
    Corner("ss_m20C_1v08_lowrc", "ss", 1.08, -20, "bcs"),
    Corner("ff_85C_1v32", "ff", 1.32, 85, "bcs"),
)

# wcs passives at 85 C is a crossing, not a project corner, but it holds the
# highest RC product and so sets the top of the design band.
HIGHEST_RC = ("wcs", 85)
LOWEST_RC = ("bcs", -20)


def corner(name):
    for candidate in CORNERS:
        if candidate.name == name:
            return candidate
    raise KeyError(f"no corner {name}")


def rc_span():
    return rc_factor(LOWEST_RC), rc_factor(HIGHEST_RC)


def cmim_side(capacitance, passives=TYPICAL):
    """Side of the square cap_cmim that holds the capacitance, um."""
    a, b, c = passives.area, 4 * passives.edge, -capacitance
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
