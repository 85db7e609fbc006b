# ---------------------------------------------------------------------------
# test_stage_netlists.py  stage netlists hold the element table
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

import drawn
import elements

SPICE = Path(__file__).resolve().parents[2] / "spice"


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_stage_netlist_holds_the_table(stage):
    path = SPICE / f"stage{stage}.spice"
    if not path.is_file():
        pytest.fail(f"spice/stage{stage}.spice does not exist, so its element values "
                    f"cannot be held to design/elements.csv")
    mismatches = drawn.compare_stage(path, stage, drawn.read_table(elements.TABLE))
    assert mismatches == [], "\n".join(mismatches)


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_stage_netlist_carries_the_drawn_pieces(stage):
    """The schematic follows layout/core.py: the halves and units that
    drawn.pieces gives, with the PCells' own w, l and b."""
    table = [row for row in drawn.read_table(elements.TABLE) if row.stage == stage]
    found = drawn.stage_geometry(SPICE / f"stage{stage}.spice", stage)
    for row in table:
        drawn_pieces = [(piece.w_um, piece.l_um, piece.bends) for piece in drawn.pieces(row)]
        for phase in drawn.PHASES:
            netlist = [(round(piece.w_um, 6), round(piece.l_um, 6), piece.bends)
                       for piece in found[(row.element, phase)]]
            assert netlist == drawn_pieces, f"x{row.element}_{phase}: {netlist}, drawn {drawn_pieces}"
