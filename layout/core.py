#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py  drawn three-stage core from the kit's PCells
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE (the klayout module): python layout/core.py [GDS].
#
# The connections below are the drawing's own, never read from a netlist.
# Sizes come from design/elements.csv, design/trim_elements.csv and
# design/bank_elements.csv (through design/drawn.py, design/resistor_trim.py
# and design/bank_netlist.py), from spice/hinv.spice and, for the trimb
# drivers and the bank drives, from the stage netlists.

import itertools
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(ROOT / "design"), str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev
import bank_netlist as bank      # noqa: E402
import drawn                     # noqa: E402
import resistor_trim as trim     # noqa: E402

PHASES = (0, 90, 180, 270)
COMMON_CENTROID = (0, 90, 180, 270, 270, 180, 90, 0)    # A B C D D C B A
CHAINS = ("r1", "r2")
TRIM_BITS = tuple(range(trim.BITS))
ELEMENTS = ("c1", "c2")

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
METAL5, TOPVIA1, TOPMETAL1, NWELL = (67, 0), (125, 0), (126, 0), (31, 0)
TEXT = {METAL1: (8, 25), METAL4: (50, 25)}

# drawing rules of this script, um
TRACK_W, TRACK_PITCH = 0.30, 0.70      # Metal3 tracks
STUB_W = 0.30                          # Metal2 stubs
JUMPER_W = 0.26                        # Metal2 jumpers inside a gate block
VIA = 0.19                             # Via1 to Via3
CONTACT = 0.16
TRUNK_W, TRUNK_PITCH = 0.50, 1.20      # Metal4 trunks in the gaps
TIE_W, TIE_PITCH = 0.30, 0.80          # Metal4 ties inside a column
MOS_PITCH = 2.80                       # one 2-finger PCell to the next
MOS_GAP = 2.40                         # nmos active to pmos active
GATE_SPACE = 0.80                      # trim gate PCells, actives apart
LINE_W, LINE_PITCH = 0.30, 0.60        # Metal1 trim and trimb lines
PIECE_GAP = 0.80                       # rppd pieces, bounding boxes apart
UNIT_GAP = 1.20                        # cap_cmim units, Metal5 plates apart
RAIL_H = 1.00
BUS_Y, BUS_PITCH = 7.60, 0.70          # Metal3 trim bus over the inverter rows
SWITCH_GAP = 0.50                      # bank switch actives to their channel
SWITCH_SPACE = 0.70                    # bank switch PCells, actives apart
BANK_PITCH = 0.55                      # Metal3 tracks of a bank channel
SHELF_SLACK = 6.0                      # height that a block may add to a shelf
BLOCK_GAP = 1.00                       # bank switch block to its units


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
    """Halves and units of every fixed element of a stage, from the element table."""
    table = drawn.read_table(ROOT / "design" / "elements.csv")
    return {item.element: drawn.pieces(item) for item in table if item.stage == stage}


def trim_segments(stage):
    """Trim segments of a stage, (chain, bit, phase) -> Segment, from the trim table."""
    return {key[1:]: segment for key, segment in trim.read_trim_table().items() if key[0] == stage}


def driver_size(stage, bits):
    """nmos and pmos of each trimb driver in the stage netlist: (width, length)."""
    sizes = {}
    for name, (_, _, parameters) in drawn.spice_instances(ROOT / "spice" / f"stage{stage}.spice").items():
        match = re.fullmatch(r"xm([np])_trimb(\d)", name)
        if match:
            if int(parameters.get("ng", "1")) != 1:
                raise ValueError(f"stage {stage} {name}: the drawing takes one finger a driver")
            sizes[(match.group(1), int(match.group(2)))] = tuple(
                round(drawn.spice_number(parameters[key]) * 1e6, 3) for key in ("w", "l"))
    missing = [(kind, bit) for kind in "np" for bit in bits if (kind, bit) not in sizes]
    if missing:
        raise ValueError(f"stage {stage}: no trimb driver {missing}")
    return sizes


def um(value):
    return f"{value:.3f}u"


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

    def metal1_to_metal4(self, x, y):
        """Single cuts from Metal1 to Metal4, for a line narrower than the kit's stack."""
        for cut, lower, upper in ((VIA1, METAL1, METAL2), (VIA2, METAL2, METAL3), (VIA3, METAL3, METAL4)):
            self.via(cut, lower, upper, x, y, pad=0.40)

    def jumper(self, x, y1, y2):
        """Metal2 from one Metal1 point to another straight above or below it."""
        self.via(VIA1, METAL1, METAL2, x, y1, pad=0.30)
        self.via(VIA1, METAL1, METAL2, x, y2, pad=0.30)
        self.box(METAL2, x - JUMPER_W / 2, y1, x + JUMPER_W / 2, y2)

    def contact(self, x, y):
        self.box(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


class Channel:
    """Horizontal Metal3 tracks; lower tracks serve the row below, upper the
    row above. A track is named by its net, or by a key that several nets
    share where their spans never meet."""

    def __init__(self, lower, upper, pitch=TRACK_PITCH):
        self.names = [("lower", key) for key in lower] + [("upper", key) for key in upper]
        self.pitch = pitch
        self.height = (len(self.names) + 1) * pitch
        self.bottom = None
        self.spans = {}

    def place(self, bottom):
        self.bottom = bottom
        return bottom + self.height

    @property
    def top(self):
        return self.bottom + self.height

    def track_y(self, side, track):
        return self.bottom + self.pitch * (1 + self.names.index((side, track)))

    def reach(self, side, net, x, track=None):
        key = (side, track or net, net)
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))

    def connect(self, drawing, side, net, x, y_pin, track=None):
        """Metal2 stub from a pin's Via1 or stack at (x, y_pin) to the track."""
        y = self.track_y(side, track or net)
        end = y + TRACK_W / 2 if y_pin < y else y - TRACK_W / 2
        drawing.box(METAL2, x - STUB_W / 2, y_pin, x + STUB_W / 2, end)
        drawing.box(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.reach(side, net, x, track)

    def draw(self, drawing, trunks):
        shared = {}
        for (side, track, net), (low, high) in self.spans.items():
            y = self.track_y(side, track)
            if net in trunks:
                x = trunks[net].x
                trunks[net].reach(y)
                drawing.box(VIA3, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                low, high = min(low, x), max(high, x)
            drawing.box(METAL3, low - 0.25, y - TRACK_W / 2, high + 0.25, y + TRACK_W / 2)
            shared.setdefault((side, track), []).append((low, high, net))
        for (side, track), spans in shared.items():
            spans.sort()
            for (_, high, net), (low, _, other) in zip(spans, spans[1:]):
                if low - high < 0.25 + 0.25 + 0.25:
                    raise RuntimeError(f"{net} and {other} meet on the {side} track {track}")


class Trunk:
    def __init__(self, net, x, width=TRUNK_W):
        self.net, self.x, self.width = net, x, width
        self.low = self.high = None

    def reach(self, y):
        self.low = y if self.low is None else min(self.low, y)
        self.high = y if self.high is None else max(self.high, y)

    def draw(self, drawing, label=None):
        if self.low is None:
            raise RuntimeError(f"trunk {self.net} connects nothing")
        drawing.box(METAL4, self.x - self.width / 2, self.low - 0.3, self.x + self.width / 2, self.high + 0.3)
        if label:
            drawing.label(METAL4, label, self.x, (self.low + self.high) / 2)


def place_ties(channels, nets, left, right):
    """A Metal4 tie for each net on tracks of more than one side or channel.
    Its x keeps the net off every other net on a shared track, then
    lengthens the tracks least, then lies nearest the middle of its pins."""
    spans = {}
    for channel in channels:
        for (side, track, net), (low, high) in channel.spans.items():
            spans.setdefault((id(channel), side, track), []).append([net, low, high])
    ties, taken = {}, []
    for net in nets:
        own = [(key, entry) for key, entries in spans.items() for entry in entries if entry[0] == net]
        if not own:
            raise RuntimeError(f"{net} reaches no track")
        middle = sum(low + high for _, (_, low, high) in own) / (2 * len(own))
        best = None
        for step in range(int((right - left) / 0.05) + 1):
            x = round(left + step * 0.05, 3)
            if any(abs(x - other) < TIE_PITCH for other in taken):
                continue
            clear = all(max(high, x) + 0.75 <= other_low or other_high + 0.75 <= min(low, x)
                        for key, (_, low, high) in own
                        for name, other_low, other_high in spans[key] if name != net)
            if not clear:
                continue
            stretch = sum(max(0.0, low - x) + max(0.0, x - high) for _, (_, low, high) in own)
            cost = (round(stretch, 3), abs(x - middle))
            if best is None or cost < best[0]:
                best = (cost, x)
        if best is None:
            raise RuntimeError(f"no place for the tie of {net}")
        x = best[1]
        for _, entry in own:
            entry[1], entry[2] = min(entry[1], x), max(entry[2], x)
        taken.append(x)
        ties[net] = Trunk(net, x, TIE_W)
    return ties


# ---------------------------------------------------------------------------
# Inverters
# ---------------------------------------------------------------------------

def mos_geometry(drawing, cell, fingers=2):
    """Source and drain Metal1 strips and the gate fingers of a PCell, as x spans."""
    strips = sorted({(round(box.left, 3), round(box.right, 3)) for box in drawing.shapes(cell, METAL1)})
    gates = sorted({(round(box.left, 3), round(box.right, 3)) for box in drawing.shapes(cell, GATPOLY)})
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{cell.name}: expected {fingers + 1} strips and {fingers} gates, found {strips} {gates}")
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
    """Centres of the two heads (Metal1 pins) of an rppd PCell, left first."""
    pins = drawing.shapes(cell, (8, 2))
    if len(pins) != 2:
        raise RuntimeError(f"{cell.name}: {len(pins)} head pins")
    return [(box.center().x, box.center().y) for box in pins]


def row_size(drawing, pieces):
    """Pitch and height of a row of rppd pieces."""
    boxes = [rppd_cell(drawing, piece).dbbox() for piece in pieces]
    return max(box.width() for box in boxes) + PIECE_GAP, max(box.height() for box in boxes)


def draw_resistor_row(drawing, x0, y_heads, slots, channel, side, heads_up, keys=None):
    """rppd pieces from x0, their heads on y_heads (odd b puts both heads at
    one end); a row with its heads up is mirrored. slots hold (piece, (left
    head's net, right head's net)); keys name the shared tracks. Returns the
    row's right end."""
    keys = keys or {}
    pitch, _ = row_size(drawing, [piece for piece, _ in slots])
    x = x0
    for piece, nets in slots:
        cell = rppd_cell(drawing, piece)
        box = cell.dbbox()
        origin_y = y_heads + box.bottom if heads_up else y_heads - box.bottom
        trans = drawing.place(cell, x - box.left, origin_y, heads_up)
        for (hx, hy), net in zip(heads(drawing, cell), nets):
            point = trans * db.DPoint(hx, hy)
            drawing.via(VIA1, METAL1, METAL2, point.x, point.y, pad=0.30)
            channel.connect(drawing, side, net, point.x, point.y, keys.get(net, net))
        x += pitch
    return x


def fixed_slots(halves, start, middle, end):
    """Halves of a fixed element A B C D D C B A, a dummy at each end."""
    dummy = ("vss", "vss")
    return ([(halves[0], dummy)] + [(halves[0], (start(phase), middle(phase))) for phase in PHASES]
            + [(halves[1], (middle(phase), end(phase))) for phase in reversed(PHASES)] + [(halves[1], dummy)])


def trim_slots(segments, chain, bits, node, far, inner):
    """Pieces of a chain's trim segments, the highest bit first: a segment's
    far pieces A B C D, then its near pieces D C B A, so that each node
    between segments joins neighbouring pieces. A dummy at each end."""
    slots = []
    for bit in reversed(bits):
        for phase in PHASES:
            segment = segments[(chain, bit, phase)]
            slots.append((segment.pieces[1], (far(chain, bit, phase),
                                              node(chain, bit, phase) if segment.parallel else inner(chain, bit, phase))))
        for phase in reversed(PHASES):
            segment = segments[(chain, bit, phase)]
            near = node(chain, bit, phase)
            slots.append((segment.pieces[0], (far(chain, bit, phase) if segment.parallel else inner(chain, bit, phase), near)))
    return [(slots[0][0], ("vss", "vss"))] + slots + [(slots[-1][0], ("vss", "vss"))]


# ---------------------------------------------------------------------------
# Trim gates
# ---------------------------------------------------------------------------
# A gate block holds, from the bottom: the vss rail over a ptap strip, the
# trimb lines, the nmos row (actives aligned at the top), a gap for the
# source and drain straps, the pmos row (aligned at the bottom), the trim
# lines and the vdd rail over an ntap strip. r1 gates take their pins down to
# the channel below, r2 gates up to the channel above.

def gate_items(bits):
    """Left to right: a dummy, the gates from the highest bit, r1 then r2,
    phases A B C D and D C B A in turn, the drivers, a dummy."""
    items = [("dummy", None)]
    groups = [(bit, chain) for bit in reversed(bits) for chain in CHAINS]
    for index, (bit, chain) in enumerate(groups):
        order = PHASES if index % 2 == 0 else tuple(reversed(PHASES))
        items += [("gate", (chain, bit, phase)) for phase in order]
    return items + [("driver", bit) for bit in bits] + [("dummy", None)]


def mos_pair(drawing, what, fingers, wn, wp, ln, lp):
    """nmos and pmos PCells of one column and the nmos active's right edge."""
    nmos = drawing.pcell("nmos", w=um(fingers * wn), l=um(ln), ng=fingers)
    pmos = drawing.pcell("pmos", w=um(fingers * wp), l=um(lp), ng=fingers)
    if mos_geometry(drawing, nmos, fingers) != mos_geometry(drawing, pmos, fingers):
        raise RuntimeError(f"{what}: nmos and pmos PCells differ in finger places")
    return nmos, pmos, max(box.right for box in drawing.shapes(nmos, ACTIV))


def gate_row(drawing, segments, bits, drivers):
    """PCells of a gate block and their places from its left end; returns
    them with the nmos and pmos row heights and the block's width."""
    length = trim.GATE_L_UM
    gates = [segment.gate for segment in segments.values()]
    high_n = max([gate.nmos_finger_um for gate in gates] + [drivers[("n", bit)][0] for bit in bits])
    high_p = max([gate.pmos_finger_um for gate in gates] + [drivers[("p", bit)][0] for bit in bits])
    row, x = [], 0.0
    for kind, key in gate_items(bits):
        if kind == "gate":
            gate = segments[key].gate
            fingers, wn, wp, ln = gate.fingers, gate.nmos_finger_um, gate.pmos_finger_um, length
        elif kind == "driver":
            (wn, ln), (wp, _) = drivers[("n", key)], drivers[("p", key)]
            fingers = 1
        else:
            fingers, wn, wp, ln = 1, high_n, high_p, length
        nmos, pmos, active = mos_pair(drawing, f"{kind} {key}", fingers, wn, wp, ln, ln)
        row.append((kind, key, x, nmos, pmos, fingers, wn, wp))
        x += active + GATE_SPACE
    return row, high_n, high_p, x - GATE_SPACE


def gate_frame(y0, count, high_n, high_p):
    """Heights in a gate block of count bits from y0."""
    frame = {"vss": y0}
    frame["trimb"] = [y0 + RAIL_H + 0.45 + index * LINE_PITCH for index in range(count)]
    frame["nmos"] = frame["trimb"][-1] + 0.70 + high_n          # nmos active tops
    frame["pmos"] = frame["nmos"] + MOS_GAP                     # pmos active bottoms
    frame["trim"] = [frame["pmos"] + high_p + 0.70 + index * LINE_PITCH for index in range(count)]
    frame["vdd"] = frame["trim"][-1] + 0.60
    frame["top"] = frame["vdd"] + RAIL_H
    return frame


def draw_gates(drawing, stage, x0, frame, row, width, bits, node, far, ports, keys):
    """The gate block of a stage. ports maps a chain to its channel and side."""
    vss, vdd = frame["vss"] + RAIL_H / 2, frame["vdd"] + RAIL_H / 2
    y_via = frame["nmos"] + MOS_GAP / 2
    for kind, key, offset, nmos, pmos, fingers, wn, wp in row:
        x = x0 + offset
        y_n = frame["nmos"] - wn
        drawing.place(nmos, x, y_n)
        drawing.place(pmos, x, frame["pmos"])
        strips, gates = mos_geometry(drawing, nmos, fingers)
        centre = lambda span: x + (span[0] + span[1]) / 2

        if kind == "gate":
            chain, bit, phase = key
            near, drain = node(chain, bit, phase), far(chain, bit, phase)
            channel, side = ports[chain]
            line = bits.index(trim.gate_line(stage, chain, bit))
            line_n, line_p = frame["trimb"][line], frame["trim"][line]
            # straps from nmos to pmos, sources on the near node, drains on the far one
            for index, (left, right) in enumerate(strips):
                drawing.box(METAL1, x + left, frame["nmos"] - 0.2, x + right, frame["pmos"] + 0.2)
                drawing.via(VIA1, METAL1, METAL2, centre((left, right)), y_via, pad=0.30)
                net = near if index % 2 == 0 else drain
                channel.connect(drawing, side, net, centre((left, right)), y_via, keys.get(net, net))
            # nmos gates down to their trimb line, pmos gates up to their trim line
            g_left, g_right = x + gates[0][0], x + gates[-1][1]
            drawing.box(GATPOLY, g_left, line_n - 0.20, g_right, y_n - 0.10)
            drawing.box(GATPOLY, g_left, frame["pmos"] + wp + 0.10, g_right, line_p + 0.20)
            for finger in gates:
                drawing.contact(centre(finger), line_n)
                drawing.contact(centre(finger), line_p)

        elif kind == "driver":
            line_n, line_p = frame["trimb"][bits.index(key)], frame["trim"][bits.index(key)]
            source, drain = strips
            gx = centre(gates[0])
            # one gate through the gap, up to its trim line
            drawing.box(GATPOLY, x + gates[0][0], frame["nmos"], x + gates[0][1], frame["pmos"])
            drawing.box(GATPOLY, x + gates[0][0], frame["pmos"] + wp, x + gates[0][1], line_p)
            drawing.box(GATPOLY, gx - 0.15, line_p - 0.15, gx + 0.15, line_p + 0.15)
            drawing.contact(gx, line_p)
            # drains joined, down to the trimb line; sources to the rails
            drawing.box(METAL1, x + drain[0], frame["nmos"] - 0.2, x + drain[1], frame["pmos"] + 0.2)
            drawing.jumper(centre(drain), y_via, line_n)
            drawing.jumper(centre(source), y_n + 0.2, vss)
            drawing.jumper(centre(source), frame["pmos"] + wp - 0.2, vdd)

        else:
            # every terminal joined beside the gap, then to its rail
            for edge, sign, rail in ((frame["nmos"], 1, vss), (frame["pmos"], -1, vdd)):
                drawing.box(GATPOLY, x + gates[0][0], edge + sign * 0.10, x + gates[0][1], edge + sign * 0.70)
                drawing.contact(centre(gates[0]), edge + sign * 0.40)
                drawing.box(METAL1, x + strips[0][0], edge - sign * 0.20, x + strips[-1][1], edge + sign * 0.55)
                drawing.jumper(centre(strips[0]), edge + sign * 0.25, rail)

    # rails, taps, lines and the n-well
    right = x0 + width
    drawing.box(METAL1, x0, frame["vss"], right, frame["vss"] + RAIL_H)
    drawing.box(METAL1, x0, frame["vdd"], right, frame["vdd"] + RAIL_H)
    drawing.place(drawing.pcell("ptap1", w=f"{width:.2f}u", l="0.78u"), x0, frame["vss"] + 0.11)
    drawing.place(drawing.pcell("ntap1", w=f"{width:.2f}u", l="1u"), x0, frame["vdd"])
    for y in frame["trimb"] + frame["trim"]:
        drawing.box(METAL1, x0, y - LINE_W / 2, right, y + LINE_W / 2)
    drawing.box(NWELL, x0 - 0.6, frame["pmos"] - 0.6, right + 0.6, frame["vdd"] + RAIL_H + 0.5)


# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

def draw_capacitor_row(drawing, x0, y0, units, phases, nets, channel, side, facing_down, keys=None, mirrored=False):
    """One row of four units; the plates' tabs face the channel. units(phase)
    gives a phase's unit and nets(phase) its (top plate, bottom plate). A row
    facing up keeps UNIT_GAP under its plates from the row below, and its
    units' tops level with the largest. A mirrored row swaps the tabs' sides,
    so that it can share its channel's tracks with a row facing it. Returns
    the row's width and height."""
    keys = keys or {}
    s = max(units(phase).w_um for phase in phases)
    pitch = s + 1.2 + UNIT_GAP
    for column, phase in enumerate(phases):
        unit = units(phase)
        cell = drawing.pcell("cmim", w=f"{unit.w_um:.2f}u", l=f"{unit.l_um:.2f}u")
        ux = x0 + 0.6 + column * pitch
        uy = y0 + 0.6 + 2.9 if facing_down else y0 + UNIT_GAP + 0.6 + s - unit.l_um
        drawing.place(cell, ux, uy)
        top_net, bottom_net = nets(phase)
        sign = -1 if facing_down else 1
        edge = uy if facing_down else uy + unit.l_um          # MIM edge towards the channel
        plate = edge + sign * 0.6                             # Metal5 plate edge
        # bottom plate: Metal5 tab and a stack down to Metal2
        bx = ux + unit.w_um / 2 + (-0.8 if mirrored else 1.4)
        tab_end = plate + sign * 2.2
        drawing.box(METAL5, bx - 0.35, plate - sign * 0.1, bx + 0.35, tab_end)
        drawing.stack("Metal2", "Metal5", bx, tab_end - sign * 0.31)
        channel.connect(drawing, side, bottom_net, bx, tab_end - sign * 0.31, keys.get(bottom_net))
        # top plate: TopMetal1 tab over a Metal5 island off the plate, TopVia1
        tx = ux + unit.w_um / 2 + (2.4 if mirrored else -1.8)
        island_near = plate + sign * 0.5
        island_far = island_near + sign * 1.64
        yi = (island_near + island_far) / 2
        inner = edge - sign * 1.2                             # inside the TopMetal1 plate
        drawing.box(TOPMETAL1, tx - 0.82, inner, tx + 0.82, island_far)
        drawing.box(METAL5, tx - 0.82, island_near, tx + 0.82, island_far)
        drawing.box(TOPVIA1, tx - 0.21, yi - 0.21, tx + 0.21, yi + 0.21)
        drawing.stack("Metal2", "Metal5", tx, yi)
        channel.connect(drawing, side, top_net, tx, yi, keys.get(top_net))
    return 4 * pitch, row_height(s, facing_down)


def row_height(side, facing_down):
    """Height of a capacitor row of units of this side."""
    return side + 0.6 + 2.9 + 0.6 if facing_down else UNIT_GAP + 0.6 + side + 0.6 + 2.9


# ---------------------------------------------------------------------------
# Capacitor banks
# ---------------------------------------------------------------------------
# Every bank part, the fixed part or a group, is a block of two capacitor rows,
# A B C D under D C B A, whose tabs face one channel between them. A group's
# switch block stands left of its units: the group switches A B C D, the
# shorting switches D C B A, the enable pin and the group's drive. Its nmos row
# lies under the channel and its pmos row over it, so the Metal1 straps of a
# switch cross the channel and reach their tracks by short stubs. Gate lines
# run in Metal1 under the nmos row and over the pmos row, as in the trim's
# gate block. Blocks stand side by side in shelves, and the blocks of a shelf
# share its channel.

LINES_N = ("g", "s", "en", "eb")                 # from the nmos row down
LINES_P = ("gb", "sb", "mg", "ms", "gd", "sd")   # from the pmos row up

# drive of a group: instance, gate line, nmos and pmos (left, right) strips
DRIVE = (
    ("e",   "en", ("vss", "eb"), ("vdd", "eb")),
    ("g_a", "eb", ("vss", "g"),  ("vdd", "mg")),
    ("g_b", "sd", ("vss", "g"),  ("mg", "g")),
    ("gb",  "g",  ("vss", "gb"), ("vdd", "gb")),
    ("gd",  "gb", ("vss", "gd"), ("vdd", "gd")),
    ("s_a", "en", ("vss", "s"),  ("vdd", "ms")),
    ("s_b", "gd", ("vss", "s"),  ("ms", "s")),
    ("sb",  "s",  ("vss", "sb"), ("vdd", "sb")),
    ("sd",  "sb", ("vss", "sd"), ("vdd", "sd")),
)


def bank_parts(stage):
    """(element, part) of a stage, C1 then C2, each its fixed part first."""
    banks = bank.read_banks()
    return [(element, part) for element in ELEMENTS
            for part in (banks[(stage, element)].fixed,) + banks[(stage, element)].groups]


def band_bits(stage):
    """BAND bit of each (element, group) of a stage: stage 1 C1 group 0 is
    bit 0, then its further groups, its C2, stage 2 and stage 3."""
    bits, bit = {}, 0
    for number in (1, 2, 3):
        for element, part in bank_parts(number):
            if part.group is not None:
                if number == stage:
                    bits[(element, part.group)] = bit
                bit += 1
    return bits


def drive_size(stage):
    """nmos and pmos of each bank drive transistor in the stage netlist:
    (kind, instance) -> (width, length)."""
    sizes = {}
    for name, (_, _, parameters) in drawn.spice_instances(ROOT / "spice" / f"stage{stage}.spice").items():
        match = re.fullmatch(r"xm([np])_(c[12][egs]\d+(?:_a|_b|b|d)?)", name)
        if match:
            if int(parameters.get("ng", "1")) != 1:
                raise ValueError(f"stage {stage} {name}: the drawing takes one finger a drive transistor")
            sizes[(match.group(1), match.group(2))] = tuple(
                round(drawn.spice_number(parameters[key]) * 1e6, 3) for key in ("w", "l"))
    return sizes


def drive_instance(element, group, name):
    """Netlist name of a drive transistor, e.g. c1g0_a or c1s0b."""
    return f"{element}{name[0]}{group}{name[1:]}"


class Block:
    """One bank part of a stage: its units, and for a group its switch row."""

    def __init__(self, drawing, element, part, sizes):
        self.element, self.part, self.group = element, part, part.group
        self.units = {phase: bank.part_units(part, phase)[0] for phase in PHASES}
        self.side = max(unit.w_um for unit in self.units.values())
        self.items, self.switch_width = [], 0.0
        if self.group is not None:
            self.items, self.switch_width = switch_row(drawing, element, part, sizes)
        self.high_n = max([wn for *_, wn, _ in self.items], default=0.0)
        self.high_p = max([wp for *_, wp in self.items], default=0.0)
        pitch = self.side + 1.2 + UNIT_GAP
        self.caps_x = self.switch_width + BLOCK_GAP if self.items else 0.0
        self.width = self.caps_x + 4 * pitch


def switch_row(drawing, element, part, sizes):
    """PCells of a switch block and their places from its left end: the
    group switches A B C D, the shorting switches D C B A, the enable pin and
    the drive. Returns the items, (kind, key, offset, nmos, pmos, fingers,
    wn, wp), and the block's width."""
    row, x = [], 0.0
    length = trim.GATE_L_UM
    specs = ([("pin", ("vss", "vdd"))] + [("switch", ("group", phase)) for phase in PHASES]
             + [("switch", ("short", phase)) for phase in reversed(PHASES)]
             + [("pin", ("en",))] + [("drive", spec) for spec in DRIVE])
    for kind, key in specs:
        if kind == "pin":
            row.append((kind, key, x + 0.3, None, None, 0, 0.0, 0.0))
            x += 0.6 + SWITCH_SPACE
            continue
        if kind == "switch":
            gate = part.switch if key[0] == "group" else part.short
            fingers, wn, wp, ln, lp = gate.fingers, gate.nmos_finger_um, gate.pmos_finger_um, length, length
        else:
            name = drive_instance(element, part.group, key[0])
            (wn, ln), (wp, lp) = sizes[("n", name)], sizes[("p", name)]
            fingers = 1
        if ln != lp:
            raise ValueError(f"{element} group {part.group} {key}: nmos and pmos lengths differ")
        nmos, pmos, active = mos_pair(drawing, f"{kind} {key}", fingers, wn, wp, ln, lp)
        row.append((kind, key, x, nmos, pmos, fingers, wn, wp))
        x += active + SWITCH_SPACE
    return row, x - SWITCH_SPACE


def shelf_frame(bottom, top, high_n, high_p):
    """Heights of the switch rows around a channel from bottom to top."""
    frame = {"nmos": bottom - SWITCH_GAP, "pmos": top + SWITCH_GAP}
    frame["lines_n"] = {net: frame["nmos"] - high_n - 0.70 - index * LINE_PITCH for index, net in enumerate(LINES_N)}
    frame["vss"] = min(frame["lines_n"].values()) - 0.45 - RAIL_H
    frame["lines_p"] = {net: frame["pmos"] + high_p + 0.70 + index * LINE_PITCH for index, net in enumerate(LINES_P)}
    frame["vdd"] = max(frame["lines_p"].values()) + 0.60
    return frame


def shelf_tracks(blocks, n, band):
    """Track keys of a shelf's channel, from the bottom. A vss track parts
    one phase from the next, because a gate node's coupling to another phase
    acts as a misplaced C1 or C2. The gate node lies on the vss track rather
    than on its own other plate, whose coupling detunes the stage's zero
    (2.5 dB less irr_2mhz at ss_m20C_1v08)."""
    switched = any(block.items for block in blocks)
    keys = []
    for phase in PHASES:
        keys += [shield_key(phase), n(phase)] + ([f"plate{phase}"] if switched else []) + [f"other{phase}"]
    keys += [band[(block.element, block.group)] for block in blocks if block.items]
    return keys + (["vdd"] if switched else [])


def shield_key(phase):
    return "vss" if phase == PHASES[0] else f"shield{phase}"


def shelf_size(blocks):
    """Width of a shelf, and its heights under and over its channel."""
    switched = any(block.items for block in blocks)
    high_n = max(block.high_n for block in blocks)
    high_p = max(block.high_p for block in blocks)
    under = max([row_height(block.side, False) for block in blocks]
                + ([SWITCH_GAP + high_n + 0.70 + (len(LINES_N) - 1) * LINE_PITCH + 0.45 + RAIL_H] if switched else []))
    over = max([row_height(block.side, True) for block in blocks]
               + ([SWITCH_GAP + high_p + 0.70 + (len(LINES_P) - 1) * LINE_PITCH + 0.60 + RAIL_H + 1.5]
                  if switched else []))
    return sum(block.width for block in blocks) + 1.0 * (len(blocks) - 1), under, over


def shelf_height(blocks):
    _, under, over = shelf_size(blocks)
    return under + channel_height(blocks) + over


def channel_height(blocks):
    return (len(shelf_tracks(blocks, str, {(block.element, block.group): "" for block in blocks})) + 1) * BANK_PITCH


def stage_blocks(drawing, stage):
    sizes = drive_size(stage)
    return [Block(drawing, element, part, sizes) for element, part in bank_parts(stage)]


def pack_shelves(blocks, width):
    """Shelves of blocks within width, the largest units first; C1 blocks
    stand left of C2 blocks in a shelf, so that their other plates' tracks,
    which leave to opposite gaps, can share."""
    shelves = []
    for block in sorted(blocks, key=lambda item: -item.side):
        for shelf in shelves:
            if shelf_size(shelf + [block])[0] <= width and shelf_height(shelf + [block]) <= shelf_height(shelf) + SHELF_SLACK:
                shelf.append(block)
                break
        else:
            shelves.append([block])
    for shelf in shelves:
        shelf.sort(key=lambda item: (ELEMENTS.index(item.element), -1 if item.group is None else item.group))
    return shelves


def draw_switch_block(drawing, x0, frame, block, nets, channel, keys):
    """Switches and drive of a group from x0, around the shelf's channel."""
    n, plate, other, enable = nets
    y_pin = channel.bottom + 0.20
    vss, vdd = frame["vss"] + RAIL_H / 2, frame["vdd"] + RAIL_H / 2
    lines_n, lines_p = frame["lines_n"], frame["lines_p"]
    for kind, key, offset, nmos, pmos, fingers, wn, wp in block.items:
        x = x0 + offset
        if kind == "pin":
            for net in key:
                y_from = {"vss": vss, "vdd": vdd, "en": lines_n["en"]}[net]
                drawing.via(VIA1, METAL1, METAL2, x, y_from, pad=0.30)
                channel.connect(drawing, "lower", enable if net == "en" else net, x, y_from)
            continue
        y_n = frame["nmos"] - wn
        drawing.place(nmos, x, y_n)
        drawing.place(pmos, x, frame["pmos"])
        strips, gates = mos_geometry(drawing, nmos, fingers)
        centre = lambda span: x + (span[0] + span[1]) / 2

        if kind == "switch":
            role, phase = key
            near, far = (n(phase), plate(phase)) if role == "group" else (plate(phase), other(phase))
            line_n, line_p = (lines_n["g"], lines_p["gb"]) if role == "group" else (lines_n["s"], lines_p["sb"])
            # straps across the channel, sources on the near net, drains on the far one
            for index, (left, right) in enumerate(strips):
                net = near if index % 2 == 0 else far
                drawing.box(METAL1, x + left, frame["nmos"] - 0.2, x + right, frame["pmos"] + 0.2)
                drawing.via(VIA1, METAL1, METAL2, centre((left, right)), y_pin, pad=0.30)
                channel.connect(drawing, "lower", net, centre((left, right)), y_pin, keys.get(net))
            # nmos gates down to their line, pmos gates up to theirs
            g_left, g_right = x + gates[0][0], x + gates[-1][1]
            drawing.box(GATPOLY, g_left, line_n - 0.20, g_right, y_n - 0.10)
            drawing.box(GATPOLY, g_left, frame["pmos"] + wp + 0.10, g_right, line_p + 0.20)
            for finger in gates:
                drawing.contact(centre(finger), line_n)
                drawing.contact(centre(finger), line_p)
            continue

        # drive: one gate across the channel and out to its line
        _, gate_net, nmos_nets, pmos_nets = key
        (g1, g2), gx = gates[0], centre(gates[0])
        drawing.box(GATPOLY, x + g1, frame["nmos"], x + g2, frame["pmos"])
        if gate_net in lines_n:
            y_line = lines_n[gate_net]
            drawing.box(GATPOLY, x + g1, y_line, x + g2, y_n)
        else:
            y_line = lines_p[gate_net]
            drawing.box(GATPOLY, x + g1, frame["pmos"] + wp, x + g2, y_line)
        drawing.box(GATPOLY, gx - 0.15, y_line - 0.15, gx + 0.15, y_line + 0.15)
        drawing.contact(gx, y_line)
        # each strip to its rail or line; a shared output strapped across the channel
        for span, n_net, p_net in zip(strips, nmos_nets, pmos_nets):
            if n_net == p_net:
                drawing.box(METAL1, x + span[0], frame["nmos"] - 0.2, x + span[1], frame["pmos"] + 0.2)
                if n_net in lines_n:
                    drawing.jumper(centre(span), frame["nmos"] + 0.35, lines_n[n_net])
                else:
                    drawing.jumper(centre(span), frame["pmos"] - 0.35, lines_p[p_net])
                continue
            drawing.jumper(centre(span), y_n + 0.2, vss if n_net == "vss" else lines_n[n_net])
            drawing.jumper(centre(span), frame["pmos"] + wp - 0.2, vdd if p_net == "vdd" else lines_p[p_net])

    # rails, lines, taps and the n-well of the block
    right = x0 + block.switch_width
    drawing.box(METAL1, x0, frame["vss"], right, frame["vss"] + RAIL_H)
    drawing.box(METAL1, x0, frame["vdd"], right, frame["vdd"] + RAIL_H)
    for y in list(lines_n.values()) + list(lines_p.values()):
        drawing.box(METAL1, x0, y - LINE_W / 2, right, y + LINE_W / 2)
    drawing.place(drawing.pcell("ptap1", w=f"{block.switch_width:.2f}u", l="0.78u"), x0, frame["vss"] + 0.11)
    drawing.place(drawing.pcell("ntap1", w=f"{block.switch_width:.2f}u", l="1u"), x0, frame["vdd"])
    drawing.box(NWELL, x0 - 0.6, frame["pmos"] - 0.6, right + 0.6, frame["vdd"] + RAIL_H + 0.5)


def draw_shelf(drawing, stage, x0, y0, blocks, trunks, band):
    """One shelf of bank blocks from x0, y0; returns its top."""
    a, y, n = stage_nets(stage)
    lagging = lambda phase: (phase + 90) % 360               # C1 of phase k hangs on a(k+90)
    others = {"c1": lambda phase: a(lagging(phase)), "c2": y}
    width, under, over = shelf_size(blocks)
    channel = Channel(shelf_tracks(blocks, n, band), [], BANK_PITCH)
    channel.place(y0 + under)
    frame = shelf_frame(channel.bottom, channel.top, max(b.high_n for b in blocks), max(b.high_p for b in blocks))

    x, lane = x0, 0
    for block in blocks:
        element, group = block.element, block.group
        other = others[element]
        keys = {other(phase): f"other{phase}" for phase in PHASES}
        if group is None:
            nets = lambda phase, other=other: (n(phase), other(phase))
        else:
            plate = lambda phase, element=element, group=group: f"s{stage}_{element}t{group}_{phase}"
            keys.update({plate(phase): f"plate{phase}" for phase in PHASES})
            nets = lambda phase, plate=plate, other=other: (plate(phase), other(phase))
            draw_switch_block(drawing, x, frame, block, (n, plate, other, band[(element, group)]),
                              channel, keys)
            # alternate lanes for the band trunks, whose tracks are neighbours
            trunks[band[(element, group)]].x = trunks[f"lane{lane % 2}"].x
            lane += 1
        units = block.units.get
        x_caps = x + block.caps_x
        draw_capacitor_row(drawing, x_caps, channel.bottom - row_height(block.side, False), units, PHASES, nets,
                           channel, "lower", False, keys)
        draw_capacitor_row(drawing, x_caps, channel.top, units, tuple(reversed(PHASES)), nets,
                           channel, "lower", True, keys, mirrored=True)
        x += block.width + 1.0

    for phase in PHASES:
        channel.reach("lower", "vss", x0, shield_key(phase))
        channel.reach("lower", "vss", x0 + width, shield_key(phase))
    channel.draw(drawing, trunks)
    return channel.top + over


# ---------------------------------------------------------------------------
# A stage column
# ---------------------------------------------------------------------------

def stage_nets(stage):
    """Net names in the core: inputs, outputs and gate nets of a stage."""
    a = (lambda phase: f"a{phase}") if stage == 1 else (lambda phase: f"y{stage - 1}_{phase}")
    return a, (lambda phase: f"y{stage}_{phase}"), (lambda phase: f"s{stage}_n{phase}")


def trim_nets(stage, bits):
    """Nodes of the trim chains and the tracks that they share. A node sits
    before its bit's segment, and the gate node after the highest bit's."""
    _, _, n = stage_nets(stage)
    later = dict(zip(bits, bits[1:] + (None,)))
    node = lambda chain, bit, phase: n(phase) if bit is None else f"s{stage}_{chain}t{bit}_{phase}"
    far = lambda chain, bit, phase: node(chain, later[bit], phase)
    inner = lambda chain, bit, phase: f"s{stage}_{chain}t{bit}m{phase}"
    keys = {}
    for chain in CHAINS:
        for bit in bits:
            for phase in PHASES:
                keys[node(chain, bit, phase)] = f"{'odd' if bit % 2 else 'even'}{phase}"
                keys[inner(chain, bit, phase)] = f"inner{phase}"
    return node, far, inner, keys


def draw_stage(drawing, stage, x0, sizes, trunks, beside, above):
    """One stage column from x0; trunks maps the nets that leave the column
    to their Metal4 trunks. beside holds bank shelves right of the trim with
    their bottoms, above those over it. Returns the column's right end, top,
    the inverter rows' places and the places of the trim's rows."""
    a, y, n = stage_nets(stage)
    pieces = stage_pieces(stage)
    segments = trim_segments(stage)
    bits = tuple(sorted({bit for _, bit, _ in segments}))
    node, far, inner, keys = trim_nets(stage, bits)
    mid1 = lambda phase: f"s{stage}_r1m{phase}"
    mid2 = lambda phase: f"s{stage}_r2m{phase}"
    first = lambda chain: (lambda phase: node(chain, bits[0], phase))

    shared = lambda names: [f"{name}{phase}" for name in names for phase in PHASES]
    resistor_tracks = [n(p) for p in PHASES] + shared(("even", "odd", "inner")) + ["vss"]
    gate_tracks = [n(p) for p in PHASES] + shared(("even", "odd"))
    k1 = Channel([n(p) for p in PHASES] + [y(p) for p in PHASES],
                 [a(p) for p in PHASES] + [mid1(p) for p in PHASES] + [first("r1")(p) for p in PHASES] + ["vss"])
    k_r1 = Channel(resistor_tracks, gate_tracks)
    k_r2 = Channel(gate_tracks, resistor_tracks)
    k2 = Channel([y(p) for p in PHASES] + [mid2(p) for p in PHASES] + [first("r2")(p) for p in PHASES] + ["vss"], [])

    rows = draw_inverters(drawing, x0, sizes)
    right = rows["right"]
    top = k1.place(rows["top"] + 1.0)
    for net, px, py in rows["pins"]:
        phase = int(net[1:])
        k1.connect(drawing, "lower", n(phase) if net[0] == "n" else y(phase), px, py)

    # R1: fixed halves heads down into channel 1, trim segments heads up
    slots_f1 = fixed_slots(pieces["r1"], a, mid1, first("r1"))
    slots_t1 = trim_slots(segments, "r1", bits, node, far, inner)
    _, height_f1 = row_size(drawing, [piece for piece, _ in slots_f1])
    _, height_t1 = row_size(drawing, [piece for piece, _ in slots_t1])
    y_t1 = top + 0.5 + height_f1 + 1.5 + height_t1
    top = k_r1.place(y_t1 + 0.5)
    ends = [draw_resistor_row(drawing, x0 + 1.0, k1.top + 0.5, slots_f1, k1, "upper", False),
            draw_resistor_row(drawing, x0 + 1.0, y_t1, slots_t1, k_r1, "lower", True, keys)]

    # gates between the two trim channels
    row, high_n, high_p, width = gate_row(drawing, segments, bits, driver_size(stage, bits))
    frame = gate_frame(top + 0.3, len(bits), high_n, high_p)
    top = k_r2.place(frame["top"] + 1.0)
    draw_gates(drawing, stage, x0 + 1.0, frame, row, width, bits, node, far, {"r1": (k_r1, "upper"), "r2": (k_r2, "lower")}, keys)
    ends.append(x0 + 1.0 + width)
    for net, y_line, height in ([("vss", frame["vss"] + RAIL_H / 2, RAIL_H), ("vdd", frame["vdd"] + RAIL_H / 2, RAIL_H)]
                                + [(f"trim{bit}", y_line, LINE_W) for bit, y_line in zip(bits, frame["trim"])]):
        trunk = trunks[net]
        drawing.box(METAL1, trunk.x - 0.35, y_line - height / 2, x0 + 1.0, y_line + height / 2)
        if height == RAIL_H:
            drawing.stack("Metal1", "Metal4", trunk.x, y_line)
        else:
            drawing.metal1_to_metal4(trunk.x, y_line)
        trunk.reach(y_line)

    # R2: trim segments heads down, fixed halves heads up into channel 2
    slots_t2 = trim_slots(segments, "r2", bits, node, far, inner)
    slots_f2 = fixed_slots(pieces["r2"], y, mid2, first("r2"))
    _, height_t2 = row_size(drawing, [piece for piece, _ in slots_t2])
    _, height_f2 = row_size(drawing, [piece for piece, _ in slots_f2])
    y_f2 = top + 0.5 + height_t2 + 1.5 + height_f2
    top = k2.place(y_f2 + 0.5)
    ends += [draw_resistor_row(drawing, x0 + 1.0, k_r2.top + 0.5, slots_t2, k_r2, "upper", False, keys),
             draw_resistor_row(drawing, x0 + 1.0, y_f2, slots_f2, k2, "lower", True)]
    right = max([right] + ends)

    # ties of the trim nodes between their tracks, then every track
    channels = (k1, k_r1, k_r2, k2)
    tied = [node(chain, bit, phase) for chain in CHAINS for bit in reversed(bits) for phase in PHASES]
    ties = place_ties(channels, tied, x0 + 1.0, right - 0.5)
    for channel in channels:
        channel.draw(drawing, {**trunks, **ties})
    for tie in ties.values():
        tie.draw(drawing)

    # bank shelves beside the trim, then over it
    extent = {"right": right - x0, "low": k1.top, "high": k2.bottom, "top": k2.top,
              "free": [(k1.top, k_r1.bottom), (frame["vss"] + RAIL_H, frame["trim"][0] - LINE_W), (k_r2.top, k2.bottom)]}
    band = {key: f"band{bit}" for key, bit in band_bits(stage).items()}
    x_beside = right + 1.0
    for bottom, shelf in beside:
        draw_shelf(drawing, stage, x_beside, bottom, shelf, trunks, band)
        right = max(right, x_beside + shelf_size(shelf)[0])
    for shelf in above:
        top = draw_shelf(drawing, stage, x0, top, shelf, trunks, band)
        right = max(right, x0 + shelf_size(shelf)[0])
    return right, top, rows, extent


def trunk_gap(x0, nets):
    """Trunks of a gap from x0; returns them and the gap's right end."""
    trunks = {net: Trunk(net.split("@")[0], x0 + 1.0 + index * TRUNK_PITCH) for index, net in enumerate(nets)}
    return trunks, x0 + 1.0 + len(nets) * TRUNK_PITCH


def gap_nets(stage):
    """Trunks of the gap right of stage (0 for the leftmost gap)."""
    outputs = [f"a{p}" for p in PHASES] if stage == 0 else [f"y{stage}_{p}" for p in PHASES]
    nets = [] if stage == 0 else [f"{net}@left" for net in outputs]
    if stage < 3:
        nets += [f"s{stage + 1}_n{p}" for p in PHASES] + ["vss", "vdd"] + [f"trim{bit}" for bit in TRIM_BITS]
        nets += ["lane0", "lane1"] + [f"{net}@right" for net in outputs]
    return nets


def plan(drawing, sizes):
    """Places of the gaps and columns. Gap s (right of stage s) holds the
    outputs of stage s as that stage's tracks reach them (net@left), the gate
    nets, vss, vdd and trim lines of stage s + 1, two lanes for its band
    trunks, and the same outputs again as the tracks of stage s + 1 reach
    them (net@right). So the tracks of two stages never meet in a gap; Metal3
    jumpers across the inverter rows join the two copies."""
    banks = choose_banks(drawing, sizes)
    gaps, columns = [], []
    x = 0.0
    for stage in (0, 1, 2, 3):
        trunks, x = trunk_gap(x, gap_nets(stage))
        gaps.append(trunks)
        if stage < 3:
            width, beside, above = banks[stage + 1]
            columns.append((x + 0.5, width, beside, above))
            x += 0.5 + width + 0.5
    return gaps, columns, x + 1.0


# ---------------------------------------------------------------------------
# Bank floor plan
# ---------------------------------------------------------------------------

class Scratch(dict):
    """Trunks of a trial drawing, made as they are asked for."""

    def __missing__(self, net):
        self[net] = Trunk(net, -5.0)
        return self[net]


def base_extent(stage, sizes):
    """Places in a stage column below its bank shelves, from a trial drawing."""
    return draw_stage(Drawing(), stage, 0.0, sizes, Scratch(), [], [])[3]


def stack_beside(shelves, extent):
    """Bottoms of shelves stacked right of the trim, or None where they do
    not fit. A shelf's channel must lie beside resistor rows or the gate
    block's transistors, where its tracks cross to the gap over no track of
    the trim and no via stack in the gap."""
    places, y = [], extent["low"] + 0.5
    for shelf in shelves:
        _, under, over = shelf_size(shelf)
        height = channel_height(shelf)
        while not any(low + 0.5 <= y + under and y + under + height <= high - 0.5 for low, high in extent["free"]):
            later = [low + 0.5 - under for low, _ in extent["free"] if low + 0.5 - under > y]
            if not later:
                return None
            y = later[0]
        places.append(y)
        y += under + height + over
        if y > extent["high"] - 0.5:
            return None
    return places


def beside_shelves(blocks, extent, width):
    """Shelves right of the trim within a column of width; returns them with
    their bottoms, and the blocks left over."""
    room = width - extent["right"] - 1.0
    shelves, rest = [], []
    for block in sorted(blocks, key=lambda item: -item.side):
        trials = [shelves[:index] + [shelf + [block]] + shelves[index + 1:] for index, shelf in enumerate(shelves)
                  if shelf_height(shelf + [block]) <= shelf_height(shelf) + SHELF_SLACK]
        for trial in trials + [shelves + [[block]]]:
            if all(shelf_size(shelf)[0] <= room for shelf in trial) and stack_beside(trial, extent) is not None:
                shelves = trial
                break
        else:
            rest.append(block)
    for shelf in shelves:
        shelf.sort(key=lambda item: (ELEMENTS.index(item.element), -1 if item.group is None else item.group))
    return list(zip(stack_beside(shelves, extent) or [], shelves)), rest


def choose_banks(drawing, sizes):
    """Column width and bank shelves of each stage, for the least core area:
    (width, [(bottom, shelf)] beside the trim, [shelf] over it)."""
    options = {}
    for stage in (1, 2, 3):
        blocks = stage_blocks(drawing, stage)
        extent = base_extent(stage, sizes)
        least = max([extent["right"]] + [block.width for block in blocks])
        options[stage] = []
        for step in range(60):
            width = least + 4.0 * step
            beside, rest = beside_shelves(blocks, extent, width)
            above = pack_shelves(rest, width)
            used = max([extent["right"]] + [extent["right"] + 1.0 + shelf_size(shelf)[0] for _, shelf in beside]
                       + [shelf_size(shelf)[0] for shelf in above])
            height = extent["top"] + sum(shelf_height(shelf) for shelf in above)
            options[stage].append((used, height, beside, above))
    gaps = sum(trunk_gap(0.0, gap_nets(stage))[1] for stage in (0, 1, 2, 3)) + 3 * 1.0 + 1.0
    best = min(itertools.product(*options.values()),
               key=lambda pick: (gaps + sum(used for used, *_ in pick)) * max(height for _, height, *_ in pick))
    return {stage: (used, beside, above) for stage, (used, _, beside, above) in zip((1, 2, 3), best)}


def draw_core(path):
    """Draws the core into a GDS; returns its width and height."""
    drawing = Drawing()
    sizes = inverter_size()
    gaps, columns, width = plan(drawing, sizes)
    tops = []
    for stage, (x_column, column_wide, beside, above) in enumerate(columns, start=1):
        trunks = {net.split("@")[0]: trunk for net, trunk in gaps[stage - 1].items() if not net.endswith("@left")}
        trunks.update({net.split("@")[0]: trunk for net, trunk in gaps[stage].items() if net.endswith("@left")})
        bands = {f"band{bit}": Trunk(f"band{bit}", trunks["lane0"].x) for bit in band_bits(stage).values()}
        right, top, rows, _ = draw_stage(drawing, stage, x_column, sizes, {**trunks, **bands}, beside, above)
        for net, trunk in bands.items():
            trunk.draw(drawing, net)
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

    # trim bus over the inverter rows, joining the trim trunks of every gap
    for bit in TRIM_BITS:
        y = BUS_Y + bit * BUS_PITCH
        bus = [gap[f"trim{bit}"] for gap in gaps if f"trim{bit}" in gap]
        for trunk in bus:
            trunk.reach(y)
            drawing.box(VIA3, trunk.x - VIA / 2, y - VIA / 2, trunk.x + VIA / 2, y + VIA / 2)
        drawing.box(METAL3, bus[0].x - 0.25, y - TRACK_W / 2, bus[-1].x + 0.25, y + TRACK_W / 2)

    # trunks, port labels, vss and vdd trunks down to the rails
    y_tap, y_p = rows["y_tap"], rows["y_p"]
    for index, gap in enumerate(gaps):
        for net, trunk in gap.items():
            name, _, side = net.partition("@")
            if name == "vss":
                trunk.reach(0.5)
                drawing.stack("Metal1", "Metal4", trunk.x, 0.5)
            if name == "vdd":
                trunk.reach(y_tap + RAIL_H / 2)
                drawing.stack("Metal1", "Metal4", trunk.x, y_tap + RAIL_H / 2)
            if name.startswith("lane"):
                continue
            port = (name.startswith("a") and side == "right" or name.startswith("y") and side == "left"
                    or name.startswith("trim") and index == 0)
            trunk.draw(drawing, name if port else None)

    # rails, taps and the n-well, across the core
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
    segments = trim_segments(stage)
    bits = tuple(sorted({bit for _, bit, _ in segments}))
    fingers = sizes["nmos"][2]
    rows = [1.0 + (2 * fingers + 2) * MOS_PITCH]      # four phases of fingers / 2 PCells, two dummies
    for element in ("r1", "r2"):
        rows.append(1.0 + 10 * row_size(drawing, pieces[element])[0])
    for chain in CHAINS:
        trimmed = [piece for (name, _, _), segment in segments.items() if name == chain for piece in segment.pieces]
        rows.append(1.0 + (8 * len(bits) + 2) * row_size(drawing, trimmed)[0])
    rows.append(2.0 + gate_row(drawing, segments, bits, driver_size(stage, bits))[3])
    return max(rows)


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "core.gds"
    width, height = draw_core(path)
    print(f"core {width:.2f} x {height:.2f} um, {width * height / 1e6:.4f} mm2 -> {path}")


if __name__ == "__main__":
    main(sys.argv)
