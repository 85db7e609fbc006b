# ---------------------------------------------------------------------------
# resistor_trim.py  R1 and R2 trim segments, gates and codes
# ---------------------------------------------------------------------------

import csv
import io
import math
from dataclasses import dataclass, replace
from pathlib import Path

import kit
from drawn import GENERATED, GRID_UM, RPPD_WIDTH_UM, SEGMENT_MOST_UM, Drawn, draw_rppd, generated_rows, on_grid

# ---------------------------------------------------------------------------
# Trim plan
# ---------------------------------------------------------------------------
# R1 and R2 of a stage share the code, so the stage gain and the DC bias do
# not move. The code spans R from 1/1.224 to 1/0.804 of nominal in equal
# steps, so a die anywhere in the RC envelope has a code within half a step.
# Stage 1 has too little R for gates of that resolution under 3 pF, so it
# follows TRIM[3:2] alone, at the centre of each group of four codes.

BITS = 4
CODES = 2 ** BITS
RC_ENVELOPE = (0.804, 1.224)
R_LOW = 1 / RC_ENVELOPE[1]
R_HIGH = 1 / RC_ENVELOPE[0]
STEP = (R_HIGH - R_LOW) / (CODES - 1)
STAGE_BITS = {1: (2, 3), 2: (0, 1, 2, 3), 3: (0, 1, 2, 3)}
CHAINS = ("r1", "r2")
PHASES = (0, 90, 180, 270)

# Each gate is sized at ss_m20C_1v08, where it is weakest, to a fixed share
# of its own segment, so every bit keeps its weight and the steps stay equal.
GATE_SHARE = 0.15
SIZING_CORNER = "ss_m20C_1v08"
NOMINAL_CORNER = "tt_27C_1v20"
GATE_L_UM = 0.5
FINGER_MOST_UM = 16.0
PMOS_SHARE = 0.5
STRIPE_LEAST_UM = 0.5
SWITCH_MOST_FARAD = 3e-12

# drain and source lengths of the PCell, inner and outer diffusions
INNER_UM, OUTER_UM = 0.38, 0.34

TABLE = Path(__file__).resolve().parent / "trim_elements.csv"
CODE_TABLE = Path(__file__).resolve().parent / "trim_codes.csv"


def bit_set(code, bit):
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} is outside 0 to {CODES - 1}")
    return bool(code >> bit & 1)


def target_factor(stage, code):
    """R against nominal that the code asks of the stage, at 27 C."""
    if stage == 1:
        return R_LOW + (4 * (code >> 2) + 1.5) * STEP
    bit_set(code, 0)
    return R_LOW + code * STEP


# ---------------------------------------------------------------------------
# Segments and gates
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Gate:
    fingers: int
    nmos_finger_um: float
    pmos_finger_um: float

    @property
    def nmos_um(self):
        return round(self.fingers * self.nmos_finger_um, 6)

    @property
    def pmos_um(self):
        return round(self.fingers * self.pmos_finger_um, 6)

    def resistance(self, switch):
        return switch.resistance(self.nmos_um, self.pmos_um)

    def capacitance(self, switch, on):
        return switch.capacitance(self.nmos_um, self.pmos_um, on)


@dataclass(frozen=True)
class Segment:
    stage: int
    chain: str
    bit: int
    phase: int
    target: float                  # ohm at typical
    pieces: tuple                  # Drawn rppd, two of them
    parallel: bool
    gate: Gate

    def value(self, passives=kit.TYPICAL):
        values = [piece.value(passives) for piece in self.pieces]
        if self.parallel:
            return 1 / sum(1 / value for value in values)
        return sum(values)

    @property
    def parasitic(self):
        return sum(piece.parasitic for piece in self.pieces)

    def shorted(self, passives, switch):
        """Segment in parallel with its gate, on."""
        value, gate = self.value(passives), self.gate.resistance(switch)
        return value * gate / (value + gate)


def _odd_bends(resistance):
    """Fewest odd bends for one rppd of the value within SEGMENT_MOST_UM, and its length."""
    for bends in range(1, 200, 2):
        try:
            length = on_grid(kit.TYPICAL.rppd_segment(resistance, RPPD_WIDTH_UM, bends))
        except ValueError:
            return None
        if length <= SEGMENT_MOST_UM:
            return bends, length
    raise ValueError(f"{resistance:.1f} ohm needs over 200 bends")


def draw_pieces(resistance):
    """Two rppd pieces with both heads at one end: halves in series, or where
    a half would fall under the PCell's shortest stripe, doubles in parallel.
    Returns the pieces and whether they are in parallel."""
    half = _odd_bends(resistance / 2)
    if half is not None and half[1] >= STRIPE_LEAST_UM:
        bends, first = half
        second = min((on_grid(first + step) for step in (0.0, -GRID_UM, GRID_UM)),
                     key=lambda length: abs(kit.TYPICAL.rppd(RPPD_WIDTH_UM, first, bends)
                                            + kit.TYPICAL.rppd(RPPD_WIDTH_UM, length, bends) - resistance))
        return tuple(Drawn(0, "t", resistance / 2, RPPD_WIDTH_UM, length, bends) for length in (first, second)), False
    bends, length = _odd_bends(2 * resistance)
    if length < STRIPE_LEAST_UM:
        raise ValueError(f"{resistance:.1f} ohm is too low for two rppd pieces in parallel")
    piece = Drawn(0, "t", 2 * resistance, RPPD_WIDTH_UM, length, bends)
    return (piece, piece), True


def size_gate(resistance):
    """Gate whose on-resistance at the sizing corner is at most the resistance."""
    switch = kit.switch(SIZING_CORNER)
    nmos_um = 1 / resistance / (1 / switch.nmos_ohm_um + PMOS_SHARE / switch.pmos_ohm_um)
    fingers = max(1, math.ceil(nmos_um / FINGER_MOST_UM - 1e-9))
    finger = math.ceil(nmos_um / fingers / GRID_UM - 1e-9) * GRID_UM
    finger = round(max(finger, 0.5), 6)
    return Gate(fingers, finger, round(max(on_grid(finger * PMOS_SHARE), 0.5), 6))


def _segment_value(weight, nominal):
    """Segment and gate for a step of weight x STEP x nominal at typical: the
    segment shorted by its gate must lose exactly that step."""
    step = weight * STEP * nominal
    typical = kit.switch(NOMINAL_CORNER)
    value = step * (1 + GATE_SHARE)
    for _ in range(4):
        gate = size_gate(GATE_SHARE * value)
        on = gate.resistance(typical)
        value = (step + math.sqrt(step * step + 4 * step * on)) / 2
    return value, size_gate(GATE_SHARE * value)


def segment_weight(stage, bit):
    return 2 ** bit


def gate_line(stage, chain, bit):
    """TRIM bit whose trim and trimb lines drive the gate of a segment. The
    stage netlists and the drawn core both take it from here."""
    if chain not in CHAINS or bit not in STAGE_BITS.get(stage, ()):
        raise ValueError(f"stage {stage} has no {chain} segment of bit {bit}")
    return bit


def design_segments(stage, chain, nominal):
    """Every phase's trim segments of one chain, bit 0 first."""
    segments = []
    for bit in STAGE_BITS[stage]:
        value, gate = _segment_value(segment_weight(stage, bit), nominal)
        for phase in PHASES:
            pieces, parallel = draw_pieces(value)
            pieces = tuple(replace(piece, stage=stage, element=chain) for piece in pieces)
            segments.append(Segment(stage, chain, bit, phase, value, pieces, parallel, gate))
    return segments


# ---------------------------------------------------------------------------
# A trimmed stage
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class TrimmedStage:
    stage: int
    nominal: dict                  # chain -> ohm at typical, factor 1
    fixed: dict                    # chain -> Drawn, the untrimmed part
    segments: tuple                # Segment, every chain, bit and phase

    def chain(self, chain, phase=0):
        return [segment for segment in self.segments if segment.chain == chain and segment.phase == phase]

    def resistance(self, chain, code, passives=kit.TYPICAL, switch=None, phase=0):
        switch = kit.switch(NOMINAL_CORNER) if switch is None else switch
        total = self.fixed[chain].value(passives)
        for segment in self.chain(chain, phase):
            total += segment.value(passives) if bit_set(code, segment.bit) else segment.shorted(passives, switch)
        return total

    def factor(self, chain, code, passives=kit.TYPICAL, switch=None):
        """R at the code against the nominal R at the same passives."""
        scale = self.fixed[chain].value(passives) / self.fixed[chain].value()
        return self.resistance(chain, code, passives, switch) / (self.nominal[chain] * scale)

    def switch_capacitance(self, code, switch):
        """Every trim gate of both chains on one gate node, on or off."""
        return sum(segment.gate.capacitance(switch, on=not bit_set(code, segment.bit))
                   for segment in self.segments if segment.phase == 0)

    def parasitic(self, chain):
        return self.fixed[chain].parasitic + sum(segment.parasitic for segment in self.chain(chain))


def trim_stage(stage, nominal):
    """nominal maps r1 and r2 to their untrimmed values in ohm at typical."""
    segments, fixed = [], {}
    typical = kit.switch(NOMINAL_CORNER)
    for chain in CHAINS:
        own = design_segments(stage, chain, nominal[chain])
        segments += own
        phase0 = [segment for segment in own if segment.phase == 0]

        # the fixed part centres the codes on their targets
        wanted = []
        for code in range(CODES):
            trimmed = sum(segment.value() if bit_set(code, segment.bit) else segment.shorted(kit.TYPICAL, typical)
                          for segment in phase0)
            wanted.append(nominal[chain] * target_factor(stage, code) - trimmed)
        value = (max(wanted) + min(wanted)) / 2
        fixed[chain] = draw_rppd(stage, chain, value)
    return TrimmedStage(stage, dict(nominal), fixed, tuple(segments))


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

TRIM_COLUMNS = ("stage", "chain", "bit", "phase", "target", "arrangement", "w_um", "l_um", "b", "drawn",
                "fingers", "nmos_finger_um", "pmos_finger_um")


def trim_table_text(stages):
    out = io.StringIO()
    out.write(GENERATED + "\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(TRIM_COLUMNS)
    for trimmed in stages:
        for segment in trimmed.segments:
            piece = segment.pieces[0]
            lengths = "/".join(f"{item.l_um:.2f}" for item in segment.pieces)
            writer.writerow([segment.stage, segment.chain, segment.bit, segment.phase, f"{segment.target:.6g}",
                             "parallel" if segment.parallel else "series", f"{piece.w_um:.2f}", lengths,
                             piece.bends, f"{segment.value():.6g}", segment.gate.fingers,
                             f"{segment.gate.nmos_finger_um:.2f}", f"{segment.gate.pmos_finger_um:.2f}"])
    return out.getvalue()


def read_trim_table(path=TABLE):
    """Segments of trim_elements.csv, keyed by (stage, chain, bit, phase)."""
    path = Path(path)
    reader = generated_rows(path, TRIM_COLUMNS)
    found = {}
    for number, row in enumerate(reader, start=3):
        try:
            if None in row.values():
                raise ValueError("short row")
            stage, chain, bit, phase = int(row["stage"]), row["chain"], int(row["bit"]), int(row["phase"])
            if chain not in CHAINS or bit not in STAGE_BITS.get(stage, ()) or phase not in PHASES:
                raise ValueError("no such segment")
            if row["arrangement"] not in ("series", "parallel"):
                raise ValueError(f"arrangement {row['arrangement']}")
            lengths = [float(length) for length in row["l_um"].split("/")]
            if len(lengths) != 2:
                raise ValueError("two pieces a segment")
            pieces = tuple(Drawn(stage, chain, float("nan"), float(row["w_um"]), length, int(row["b"]))
                           for length in lengths)
            gate = Gate(int(row["fingers"]), float(row["nmos_finger_um"]), float(row["pmos_finger_um"]))
            segment = Segment(stage, chain, bit, phase, float(row["target"]), pieces,
                              row["arrangement"] == "parallel", gate)
            written = float(row["drawn"])
        except (ValueError, TypeError, KeyError) as error:
            raise ValueError(f"{path}:{number}: garbled row {row} ({error})") from None
        if not math.isclose(segment.value(), written, rel_tol=1e-5):
            raise ValueError(f"{path}:{number}: drawn value {written:.6g} does not follow from the geometry")
        key = (stage, chain, bit, phase)
        if key in found:
            raise ValueError(f"{path}:{number}: segment {key} appears twice")
        found[key] = segment
    expected = {(stage, chain, bit, phase) for stage, bits in STAGE_BITS.items()
                for chain in CHAINS for bit in bits for phase in PHASES}
    if set(found) != expected:
        raise ValueError(f"{path}: segments {sorted(set(expected) ^ set(found))} missing or extra")
    return found


CODE_COLUMNS = ("corner", "code") + tuple(f"stage{stage}_{chain}" for stage in (1, 2, 3) for chain in CHAINS)


def code_table_text(stages, corners=kit.CORNERS):
    """Each stage's R against nominal at every code, at each corner's passives
    and gates."""
    out = io.StringIO()
    out.write(GENERATED + "\n")
    out.write("# R factor: R of the chain at the code over its nominal R at the same passives\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(CODE_COLUMNS)
    for corner in corners:
        for code in range(CODES):
            row = [corner.name, code]
            for trimmed in stages:
                for chain in CHAINS:
                    row.append(f"{trimmed.factor(chain, code, corner.passives, corner.switch):.5f}")
            writer.writerow(row)
    return out.getvalue()


def read_code_table(path=CODE_TABLE):
    """{corner: {code: {column: factor}}} of trim_codes.csv."""
    path = Path(path)
    reader = generated_rows(path, CODE_COLUMNS)
    table = {}
    for row in reader:
        try:
            if None in row.values():
                raise ValueError("short row")
            code = int(row["code"])
            factors = {column: float(row[column]) for column in CODE_COLUMNS[2:]}
            if not 0 <= code < CODES or not all(0.5 < value < 2 for value in factors.values()):
                raise ValueError("code or factor out of range")
        except (ValueError, TypeError, KeyError) as error:
            raise ValueError(f"{path}: garbled row {row} ({error})") from None
        table.setdefault(row["corner"], {})[code] = factors
    for corner, codes in table.items():
        if sorted(codes) != list(range(CODES)):
            raise ValueError(f"{path}: {corner} lacks codes")
    return table
