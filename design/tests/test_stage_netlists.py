# ---------------------------------------------------------------------------
# test_stage_netlists.py  stage netlists hold the element and bank tables
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

import bank_netlist
import drawn
import elements

SPICE = Path(__file__).resolve().parents[2] / "spice"


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_stage_netlist_holds_the_table(stage):
    path = SPICE / f"stage{stage}.spice"
    if not path.is_file():
        pytest.fail(f"spice/stage{stage}.spice does not exist, so its element values "
                    f"cannot be held to design/elements.csv")
    mismatches = drawn.compare_stage(path, stage, held_table())
    assert mismatches == [], "\n".join(mismatches)


def held_table():
    """R1 and R2 of the element table, and the fixed parts of C1 and C2 from
    the bank table: x<element>_<phase> is the fixed part of a bank."""
    resistors = [row for row in drawn.read_table(elements.TABLE) if row.is_resistor]
    fixed = [bank.fixed.capacitor for bank in bank_netlist.read_banks().values()]
    return resistors + fixed


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_stage_netlist_carries_the_drawn_pieces(stage):
    """The schematic follows layout/core.py: the halves and units that
    drawn.pieces gives, with the PCells' own w, l and b."""
    table = [row for row in held_table() if row.stage == stage]
    found = drawn.stage_geometry(SPICE / f"stage{stage}.spice", stage)
    for row in table:
        drawn_pieces = [(piece.w_um, piece.l_um, piece.bends) for piece in drawn.pieces(row)]
        for phase in drawn.PHASES:
            netlist = [(round(piece.w_um, 6), round(piece.l_um, 6), piece.bends)
                       for piece in found[(row.element, phase)]]
            assert netlist == drawn_pieces, f"x{row.element}_{phase}: {netlist}, drawn {drawn_pieces}"
