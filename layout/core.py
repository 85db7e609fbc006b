#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py  drawn three-stage core from the kit's PCells
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE (the klayout module): python layout/core.py [GDS].
#
# The stages stand side by side in signal order, each a column. From the
# bottom up a column holds the inverters (an nmos and a pmos row between the
# vss and vdd rails), channel 1, the R1 row, the R2 row, channel 2, the C1
# block, channel 3, the C2 block and channel 4. Each channel holds horizontal
# Metal3 tracks: the lower tracks serve the row below, the upper tracks the
# row above, and a device reaches its track by a straight Metal2 stub. The
# tracks end on vertical Metal4 trunks in the gaps between the columns: the
# gap left of a stage holds its inputs, its gate nets n0..n270 and vss, the
# gap right of it its outputs (see plan). The rails, the ptap under vss and
# the ntap under vdd run across the whole core.
#
# Inside a stage the four phases interleave in common centroid: the 2-finger
# PCells of the inverters in the order A B C D D C B A twice, the rppd halves
# A B C D D C B A along a row, the cap_cmim units in 2 x 4 blocks of rows
# A B C D and D C B A; dummies with every terminal on a rail end the
# inverter and resistor rows.
#
# The connections below are the drawing's own, never read from a netlist;
# sizes come from design/elements.csv (through design/drawn.py, halves and
# units) and from spice/hinv.spice (width, length, fingers).

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(ROOT / "design"), str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev
import drawn                     # noqa: E402

PHASES = (0, 90, 180, 270)
COMMON_CENTROID = (0, 90, 180, 270, 270, 180, 90, 0)    # A B C D D C B A

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
METAL5, TOPVIA1, TOPMETAL1, NWELL = (67, 0), (125, 0), (126, 0), (31, 0)
TEXT = {METAL1: (8, 25), METAL4: (50, 25)}

# drawing rules of this script, um
TRACK_W, TRACK_PITCH = 0.30, 0.70      # Metal3 tracks
STUB_W = 0.30                          # Metal2 stubs
VIA = 0.19                             # Via1 to Via3
TRUNK_W, TRUNK_PITCH = 0.50, 1.20      # Metal4 trunks
MOS_PITCH = 2.80                       # one 2-finger PCell to the next
MOS_GAP = 2.40                         # nmos active to pmos active
PIECE_GAP = 0.80                       # rppd halves, bounding boxes apart
UNIT_GAP = 1.20                        # cap_cmim units, Metal5 plates apart
RAIL_H = 1.00


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

def inverter_size():
    """nmos and pmos of spice/hinv.spice: finger width, length, fingers."""
    sizes = {}
    for name, (_, model, parameters) in drawn.spice_instances(ROOT / "spice" / "hinv.spice").items():
        fingers = int(parameters["ng"])
        width = drawn.spice_number(parameters["w"]) * 1e6
        length = drawn.spice_number(parameters["l"]) * 1e6
        if fingers % 2:
            raise ValueError(f"hinv {name}: ng={fingers}, the drawing takes 2-finger PCells")
        sizes["pmos" if "pmos" in model else "nmos"] = (round(width / fingers, 3), length, fingers)
    return sizes


def stage_pieces(stage):
    """Halves and units of every element of a stage, from the element table."""
    table = drawn.read_table(ROOT / "design" / "elements.csv")
    return {item.element: drawn.pieces(item) for item in table if item.stage == stage}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.cells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(TEXT[spec])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"PCell {name} {parameters} was not created")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def shapes(self, cell, spec):
        return sorted((shape.dbbox() for shape in cell.shapes(self.layout.layer(*spec)).each()
                       if shape.is_box() or shape.is_polygon()), key=lambda box: (box.left, box.bottom))

    def via(self, cut, lower, upper, x, y, pad=0.34):
        """One via with square pads on both metals."""
        half = pad / 2
        self.box(lower, x - half, y - half, x + half, y + half)
        self.box(upper, x - half, y - half, x + half, y + half)
        self.box(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def stack(self, bottom, top, x, y):
        """Kit via stack centred at x, y."""
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=2, vn_rows=2)
        self.place(cell, x, y)


class Channel:
    """Horizontal Metal3 tracks; lower tracks serve the row below, upper the row above."""

    def __init__(self, lower, upper):
        self.names = [("lower", net) for net in lower] + [("upper", net) for net in upper]
        self.height = (len(self.names) + 1) * TRACK_PITCH
        self.bottom = None
        self.spans = {}

    def place(self, bottom):
        self.bottom = bottom
        return bottom + self.height

    @property
    def top(self):
        return self.bottom + self.height

    def track_y(self, side, net):
        return self.bottom + TRACK_PITCH * (1 + self.names.index((side, net)))

    def reach(self, side, net, x):
        low, high = self.spans.get((side, net), (x, x))
        self.spans[(side, net)] = (min(low, x), max(high, x))

    def connect(self, drawing, side, net, x, y_pin):
        """Metal2 stub from a pin's Via1 or stack at (x, y_pin) to the track."""
        y = self.track_y(side, net)
        end = y + TRACK_W / 2 if side == "lower" else y - TRACK_W / 2
        drawing.box(METAL2, x - STUB_W / 2, y_pin, x + STUB_W / 2, end)
        drawing.box(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.reach(side, net, x)

    def draw(self, drawing, trunks):
        for (side, net), (low, high) in self.spans.items():
            y = self.track_y(side, net)
            if net in trunks:
                x = trunks[net].x
                trunks[net].reach(y)
                drawing.box(VIA3, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                low, high = min(low, x), max(high, x)
            drawing.box(METAL3, low - 0.25, y - TRACK_W / 2, high + 0.25, y + TRACK_W / 2)


class Trunk:
    def __init__(self, net, x):
        self.net, self.x = net, x
        self.low = self.high = None

    def reach(self, y):
        self.low = y if self.low is None else min(self.low, y)
        self.high = y if self.high is None else max(self.high, y)

    def draw(self, drawing, label=None):
        if self.low is None:
            raise RuntimeError(f"trunk {self.net} connects nothing")
        drawing.box(METAL4, self.x - TRUNK_W / 2, self.low - 0.3, self.x + TRUNK_W / 2, self.high + 0.3)
        if label:
            drawing.label(METAL4, label, self.x, (self.low + self.high) / 2)


# ---------------------------------------------------------------------------
# Inverters
# ---------------------------------------------------------------------------

def mos_geometry(drawing, cell):
    """Source, drain, source Metal1 strips and the gate fingers of a 2-finger PCell, as x spans."""
    strips = sorted({(round(box.left, 3), round(box.right, 3)) for box in drawing.shapes(cell, METAL1)})
    gates = sorted({(round(box.left, 3), round(box.right, 3)) for box in drawing.shapes(cell, GATPOLY)})
    if len(strips) != 3 or len(gates) != 2:
        raise RuntimeError(f"{cell.name}: expected 3 strips and 2 gates, found {strips} {gates}")
    return strips, gates


def draw_inverters(drawing, x0, sizes):
    """nmos and pmos rows of a stage from y = 0; returns the rows' top and pins."""
    wn, ln, fingers = sizes["nmos"]
    wp, lp, fingers_p = sizes["pmos"]
    if fingers != fingers_p or fingers % 8:
        raise ValueError("the rows take 8, 16, ... fingers a device, equal in nmos and pmos")
    nmos = drawing.pcell("nmos", w=f"{2 * wn:.3f}u", l=f"{ln:.3f}u", ng=2)
    pmos = drawing.pcell("pmos", w=f"{2 * wp:.3f}u", l=f"{lp:.3f}u", ng=2)
    strips, gates = mos_geometry(drawing, nmos)
    pstrips, pgates = mos_geometry(drawing, pmos)
    if strips != pstrips or gates != pgates:
        raise RuntimeError("nmos and pmos PCells differ in finger places")
    (s1, s2), (d1, d2), (t1, t2) = strips
    g_left, g_right = gates[0][0], gates[1][1]

    y_n = 2.0                                  # nmos active bottom
    y_gap = y_n + wn                           # nmos active top
    y_p = y_gap + MOS_GAP                      # pmos active bottom
    y_tap = y_p + wp + 0.80                    # ntap active bottom
    y_vdd = y_tap                              # vdd rail bottom, over the ntap
    top = y_vdd + RAIL_H
    y_c = (y_gap + y_p) / 2                    # gate contact row

    order = ["dummy"] + [phase for _ in range(fingers // 8) for phase in COMMON_CENTROID + COMMON_CENTROID] + ["dummy"]
    pins = []
    for index, phase in enumerate(order):
        x = x0 + 1.0 + index * MOS_PITCH
        drawing.place(nmos, x, y_n)
        drawing.place(pmos, x, y_p)
        # sources to the rails
        for left, right in ((s1, s2), (t1, t2)):
            drawing.box(METAL1, x + left, 0.5, x + right, y_n + 0.2)
            drawing.box(METAL1, x + left, y_p + wp - 0.2, x + right, y_vdd + 0.5)
        if phase == "dummy":
            # every terminal on its own rail: drain with the sources, gate on the source
            drawing.box(METAL1, x + d1, 0.5, x + d2, y_n + 0.2)
            drawing.box(METAL1, x + d1, y_p + wp - 0.2, x + d2, y_vdd + 0.5)
            for y_bar, y_strip in ((y_gap + 0.10, y_n + wn - 0.2), (y_p - 0.70, y_p + 0.2)):
                drawing.box(GATPOLY, x + g_left, y_bar, x + g_right, y_bar + 0.60)
                cy = y_bar + 0.30
                drawing.box(CONT, x + g_left + 0.08, cy - 0.08, x + g_left + 0.24, cy + 0.08)
                drawing.box(METAL1, x + s1, cy - 0.15, x + g_left + 0.30, cy + 0.15)
                drawing.box(METAL1, x + s1, min(cy, y_strip), x + s2, max(cy, y_strip))
            continue
        # gate: one poly block joins the four fingers, contact left of the drain
        drawing.box(GATPOLY, x + g_left, y_gap + 0.10, x + g_right, y_p - 0.10)
        gx = x + g_left + 0.16
        drawing.box(CONT, gx - 0.08, y_c - 0.23, gx + 0.08, y_c - 0.07)
        drawing.box(METAL1, gx - 0.16, y_c - 0.35, gx + 0.18, y_c + 0.35)
        drawing.box(VIA1, gx - VIA / 2 + 0.01, y_c + 0.15 - VIA / 2, gx + VIA / 2 + 0.01, y_c + 0.15 + VIA / 2)
        # drain: one Metal1 strap from the nmos drain to the pmos drain
        dx = x + (d1 + d2) / 2
        drawing.box(METAL1, x + d1, y_n + wn - 0.2, x + d2, y_p + 0.2)
        drawing.box(METAL1, dx - 0.15, y_c - 0.30, dx + 0.15, y_c + 0.30)
        drawing.box(VIA1, dx - VIA / 2, y_c - VIA / 2, dx + VIA / 2, y_c + VIA / 2)
        pins.append((f"n{phase}", gx + 0.01, y_c + 0.15 - 0.17))
        pins.append((f"y{phase}", dx, y_c - 0.17))
    right = x0 + 1.0 + len(order) * MOS_PITCH
    return {"top": top, "right": right, "pins": pins, "y_tap": y_tap, "y_p": y_p}


# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------

def rppd_cell(drawing, piece):
    return drawing.pcell("rppd", w=f"{piece.w_um:.2f}u", l=f"{piece.l_um:.2f}u", b=piece.bends)


def heads(drawing, cell):
    """Centres of the two heads (Metal1 pins) of an rppd PCell."""
    pins = drawing.shapes(cell, (8, 2))
    if len(pins) != 2:
        raise RuntimeError(f"{cell.name}: {len(pins)} head pins")
    return [(box.center().x, box.center().y) for box in pins]


def draw_resistor_row(drawing, x0, y0, element, halves, channel, side, nets, mirror):
    """Halves of one element in the order A B C D D C B A with a dummy at each
    end, bounding boxes from y0 up. nets(phase, half) gives the two head nets.
    The heads sit at the PCell's bottom (odd b); a mirrored row has them on top.
    Returns the row's right end and its height."""
    cells = [rppd_cell(drawing, piece) for piece in halves]
    boxes = [cell.dbbox() for cell in cells]
    width = max(box.width() for box in boxes)
    height = max(box.height() for box in boxes)
    slots = [("dummy", 0)] + [(phase, 0) for phase in PHASES] + [(phase, 1) for phase in reversed(PHASES)] + [("dummy", 0)]
    x = x0
    for phase, half in slots:
        cell = cells[half]
        box = cell.dbbox()
        origin_y = y0 - box.bottom if not mirror else y0 + box.top
        trans = drawing.place(cell, x - box.left, origin_y, mirror)
        pin_nets = ("vss", "vss") if phase == "dummy" else nets(phase, half)
        for (hx, hy), net in zip(heads(drawing, cell), pin_nets):
            point = trans * db.DPoint(hx, hy)
            drawing.via(VIA1, METAL1, METAL2, point.x, point.y, pad=0.30)
            channel.connect(drawing, side, net, point.x, point.y)
        x += width + PIECE_GAP
    return x, height


# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

def draw_capacitor_row(drawing, x0, y0, unit, phases, nets, channel, side, facing_down):
    """One row of four units; the plates' tabs face the channel. nets(phase)
    gives (top plate, bottom plate). A row facing up keeps UNIT_GAP under its
    plates from the row below. Returns the row's width and height."""
    cell = drawing.pcell("cmim", w=f"{unit.w_um:.2f}u", l=f"{unit.l_um:.2f}u")
    s = unit.w_um
    pitch = s + 1.2 + UNIT_GAP
    for column, phase in enumerate(phases):
        ux = x0 + 0.6 + column * pitch
        uy = y0 + 0.6 + 2.9 if facing_down else y0 + UNIT_GAP + 0.6
        drawing.place(cell, ux, uy)
        top_net, bottom_net = nets(phase)
        sign = -1 if facing_down else 1
        edge = uy if facing_down else uy + s                  # MIM edge towards the channel
        plate = edge + sign * 0.6                             # Metal5 plate edge
        # bottom plate: Metal5 tab and a stack down to Metal2
        bx = ux + s / 2 + 1.4
        tab_end = plate + sign * 2.2
        drawing.box(METAL5, bx - 0.35, plate - sign * 0.1, bx + 0.35, tab_end)
        drawing.stack("Metal2", "Metal5", bx, tab_end - sign * 0.31)
        channel.connect(drawing, side, bottom_net, bx, tab_end - sign * 0.31)
        # top plate: TopMetal1 tab over a Metal5 island off the plate, TopVia1
        tx = ux + s / 2 - 1.8
        island_near = plate + sign * 0.5
        island_far = island_near + sign * 1.64
        yi = (island_near + island_far) / 2
        inner = edge - sign * 1.2                             # inside the TopMetal1 plate
        drawing.box(TOPMETAL1, tx - 0.82, inner, tx + 0.82, island_far)
        drawing.box(METAL5, tx - 0.82, island_near, tx + 0.82, island_far)
        drawing.box(TOPVIA1, tx - 0.21, yi - 0.21, tx + 0.21, yi + 0.21)
        drawing.stack("Metal2", "Metal5", tx, yi)
        channel.connect(drawing, side, top_net, tx, yi)
    return 4 * pitch, (s + 0.6 + 2.9 + 0.6) if facing_down else (UNIT_GAP + 0.6 + s + 0.6 + 2.9)


# ---------------------------------------------------------------------------
# A stage column
# ---------------------------------------------------------------------------

def stage_nets(stage):
    """Net names in the core: inputs, outputs and gate nets of a stage."""
    a = (lambda phase: f"a{phase}") if stage == 1 else (lambda phase: f"y{stage - 1}_{phase}")
    return a, (lambda phase: f"y{stage}_{phase}"), (lambda phase: f"s{stage}_n{phase}")


def draw_stage(drawing, stage, x0, sizes, trunks):
    """One stage column from x0; trunks maps the nets that leave the column
    to their Metal4 trunks. Returns the column's right end, top and the
    inverter rows' places."""
    a, y, n = stage_nets(stage)
    pieces = stage_pieces(stage)
    lagging = lambda phase: (phase + 90) % 360               # C1 of phase k hangs on a(k+90)
    mid1 = lambda phase: f"s{stage}_r1m{phase}"
    mid2 = lambda phase: f"s{stage}_r2m{phase}"

    k1 = Channel([n(p) for p in PHASES] + [y(p) for p in PHASES],
                 [a(p) for p in PHASES] + [n(p) for p in PHASES] + [mid1(p) for p in PHASES] + ["vss"])
    k2 = Channel([y(p) for p in PHASES] + [n(p) for p in PHASES] + [mid2(p) for p in PHASES] + ["vss"],
                 [n(p) for p in PHASES] + [a(p) for p in PHASES])
    k3 = Channel([n(p) for p in PHASES] + [a(p) for p in PHASES],
                 [n(p) for p in PHASES] + [y(p) for p in PHASES])
    k4 = Channel([n(p) for p in PHASES] + [y(p) for p in PHASES], [])

    rows = draw_inverters(drawing, x0, sizes)
    right = rows["right"]
    top = k1.place(rows["top"] + 1.0)
    for net, px, py in rows["pins"]:
        phase = int(net[1:])
        k1.connect(drawing, "lower", n(phase) if net[0] == "n" else y(phase), px, py)

    # R1 heads down into channel 1, R2 heads up into channel 2
    r1 = lambda phase, half: (a(phase), mid1(phase)) if half == 0 else (mid1(phase), n(phase))
    r2 = lambda phase, half: (y(phase), mid2(phase)) if half == 0 else (mid2(phase), n(phase))
    end1, h1 = draw_resistor_row(drawing, x0 + 1.0, top + 0.5, "r1", pieces["r1"], k1, "upper", r1, False)
    y_r2 = top + 0.5 + h1 + 1.5
    h2 = max(cell.dbbox().height() for cell in (rppd_cell(drawing, piece) for piece in pieces["r2"]))
    top = k2.place(y_r2 + h2 + 0.5)
    end2, _ = draw_resistor_row(drawing, x0 + 1.0, y_r2, "r2", pieces["r2"], k2, "lower", r2, True)
    right = max(right, end1, end2)

    # C1 block: rows A B C D over D C B A; C2 block the same
    c1 = lambda phase: (n(phase), a(lagging(phase)))
    c2 = lambda phase: (n(phase), y(phase))
    for element, nets, below, above in (("c1", c1, k2, k3), ("c2", c2, k3, k4)):
        unit = pieces[element][0]
        down = unit.w_um + 0.6 + 2.9 + 0.6                   # heights of draw_capacitor_row
        up = UNIT_GAP + 0.6 + unit.w_um + 0.6 + 2.9
        above.place(top + down + up)
        width, _ = draw_capacitor_row(drawing, x0, top, pieces[element][0], PHASES, nets, below, "upper", True)
        draw_capacitor_row(drawing, x0, top + down, pieces[element][1], tuple(reversed(PHASES)), nets, above, "lower", False)
        right = max(right, x0 + width)
        top = above.top

    for channel in (k1, k2, k3, k4):
        channel.draw(drawing, trunks)
    return right, top, rows


def trunk_gap(x0, nets):
    """Trunks of a gap from x0; returns them and the gap's right end."""
    trunks = {net: Trunk(net.split("@")[0], x0 + 1.0 + index * TRUNK_PITCH) for index, net in enumerate(nets)}
    return trunks, x0 + 1.0 + len(nets) * TRUNK_PITCH


def plan(drawing, sizes):
    """Places of the gaps and columns. Gap s (right of stage s) holds the
    outputs of stage s as that stage's tracks reach them (net@left), the gate
    nets and vss of stage s + 1, and the same outputs again as the tracks of
    stage s + 1 reach them (net@right). So the tracks of two stages never meet
    in a gap; Metal3 jumpers across the inverter rows join the two copies."""
    gaps, columns = [], []
    x = 0.0
    for stage in (0, 1, 2, 3):
        outputs = [f"a{p}" for p in PHASES] if stage == 0 else [f"y{stage}_{p}" for p in PHASES]
        nets = [] if stage == 0 else [f"{net}@left" for net in outputs]
        if stage < 3:
            nets += [f"s{stage + 1}_n{p}" for p in PHASES] + ["vss"] + [f"{net}@right" for net in outputs]
        trunks, x = trunk_gap(x, nets)
        gaps.append(trunks)
        if stage < 3:
            width = column_width(drawing, stage + 1, sizes)
            columns.append((x + 0.5, width))
            x += 0.5 + width + 0.5
    return gaps, columns, x + 1.0


def draw_core(path):
    """Draws the core into a GDS; returns its width and height."""
    drawing = Drawing()
    sizes = inverter_size()
    gaps, columns, width = plan(drawing, sizes)
    tops = []
    for stage, (x_column, column_wide) in enumerate(columns, start=1):
        trunks = {net.split("@")[0]: trunk for net, trunk in gaps[stage - 1].items() if not net.endswith("@left")}
        trunks.update({net.split("@")[0]: trunk for net, trunk in gaps[stage].items() if net.endswith("@left")})
        right, top, rows = draw_stage(drawing, stage, x_column, sizes, trunks)
        if right > x_column + column_wide + 0.01:
            raise RuntimeError(f"stage {stage} is {right - x_column:.2f} um wide, planned {column_wide:.2f}")
        tops.append(top)

    # jumpers between the two copies of an output, across the inverter rows
    for gap in gaps:
        copies = {}
        for net, trunk in gap.items():
            name, _, side = net.partition("@")
            copies.setdefault(name, {})[side] = trunk
        jumpers = [pair for pair in copies.values() if len(pair) == 2]
        for index, pair in enumerate(jumpers):
            y = 3.0 + index * 1.0
            for trunk in pair.values():
                trunk.reach(y)
                drawing.box(VIA3, trunk.x - VIA / 2, y - VIA / 2, trunk.x + VIA / 2, y + VIA / 2)
            drawing.box(METAL3, pair["left"].x - 0.25, y - TRACK_W / 2, pair["right"].x + 0.25, y + TRACK_W / 2)

    # trunks, port labels, vss trunks down to the rail
    for gap in gaps:
        for net, trunk in gap.items():
            name, _, side = net.partition("@")
            if name == "vss":
                trunk.reach(0.5)
                drawing.stack("Metal1", "Metal4", trunk.x, 0.5)
            port = name.startswith("a") and side == "right" or name.startswith("y") and side == "left"
            trunk.draw(drawing, name if port else None)

    # rails, taps and the n-well, across the core
    y_tap, y_p = rows["y_tap"], rows["y_p"]
    drawing.box(METAL1, 0, 0, width, RAIL_H)
    drawing.box(METAL1, 0, y_tap, width, y_tap + RAIL_H)
    drawing.label(METAL1, "vss", 0.5, RAIL_H / 2)
    drawing.label(METAL1, "vdd", 0.5, y_tap + RAIL_H / 2)
    ptap = drawing.pcell("ptap1", w=f"{width - 1.0:.2f}u", l="0.78u")
    drawing.place(ptap, 0.5, 0.11)
    ntap = drawing.pcell("ntap1", w=f"{width - 2.0:.2f}u", l="1u")
    drawing.place(ntap, 1.0, y_tap)
    drawing.box(NWELL, 0.0, y_p - 0.6, width, y_tap + RAIL_H + 1.2)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))
    return width, max(tops)


def column_width(drawing, stage, sizes):
    """Width of a stage column: the widest of its rows."""
    pieces = stage_pieces(stage)
    fingers = sizes["nmos"][2]
    mos = 1.0 + (2 * fingers + 2) * MOS_PITCH        # four phases of fingers / 2 PCells, two dummies
    rows = [mos]
    for element in ("r1", "r2"):
        width = max(rppd_cell(drawing, piece).dbbox().width() for piece in pieces[element])
        rows.append(1.0 + 10 * (width + PIECE_GAP))
    for element in ("c1", "c2"):
        rows.append(4 * (pieces[element][0].w_um + 1.2 + UNIT_GAP))
    return max(rows)


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "core.gds"
    width, height = draw_core(path)
    print(f"core {width:.2f} x {height:.2f} um, {width * height / 1e6:.4f} mm2 -> {path}")


if __name__ == "__main__":
    main(sys.argv)
