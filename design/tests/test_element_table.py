# ---------------------------------------------------------------------------
# test_element_table.py  drawn geometry, elements.csv and SPICE parsing
# ---------------------------------------------------------------------------

import pytest

import drawn
import elements
import kit


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

def test_rppd_segments_and_grid():
    item = drawn.draw_rppd(1, "r1", 81.34e3)
    assert item.w_um == 1.0
    assert item.l_um <= drawn.SEGMENT_MOST_UM
    assert drawn.draw_rppd(1, "r1", 81.34e3 * 0.8).bends < item.bends
    assert item.l_um == pytest.approx(round(item.l_um, 2), abs=1e-9)
    assert item.value() == pytest.approx(81.34e3, abs=abs(item.step()))


def test_short_rppd_has_no_bend():
    item = drawn.draw_rppd(1, "r2", 5e3)
    assert item.bends == 0
    assert item.l_um == pytest.approx(19.19, abs=0.01)


def test_cmim_square_on_grid():
    item = drawn.draw_cmim(2, "c1", 2.4064e-12)
    assert item.w_um == item.l_um == pytest.approx(40.0)
    assert item.value() == pytest.approx(2.4064e-12, rel=1e-4)


# ---------------------------------------------------------------------------
# elements.csv
# ---------------------------------------------------------------------------

def test_table_is_current(product):
    table = drawn.read_table(elements.TABLE)
    fresh = product.drawn()
    assert [(item.stage, item.element) for item in table] == [(item.stage, item.element) for item in fresh]
    for row, item in zip(table, fresh):
        assert row.w_um == pytest.approx(item.w_um, abs=0.011)
        assert row.l_um == pytest.approx(item.l_um, abs=0.011)
        assert row.bends == item.bends
        assert row.value() == pytest.approx(item.target, rel=1e-3)


def test_table_round_trip(tmp_path):
    items = elements.first_cut().drawn()
    path = tmp_path / "elements.csv"
    drawn.write_table(items, path)
    assert path.read_text().splitlines()[0] == drawn.GENERATED
    back = drawn.read_table(path)
    assert [(row.stage, row.element, row.w_um, row.l_um, row.bends) for row in back] == \
           [(item.stage, item.element, item.w_um, item.l_um, item.bends) for item in items]


def _garble(tmp_path, old, new):
    path = tmp_path / "elements.csv"
    drawn.write_table(elements.first_cut().drawn(), path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    (drawn.GENERATED, "stage,element"),
    ("1,r1,ohm,", "1,r1,kohm,"),
    ("1,c1,pF,", "1,c1,pF,x"),
    ("\n2,r2,", "\n2,r9,"),
    (",1.00,", ",1.50,"),
])
def test_garbled_table_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        drawn.read_table(_garble(tmp_path, old, new))


def test_short_table_fails(tmp_path):
    path = tmp_path / "elements.csv"
    drawn.write_table(elements.first_cut().drawn(), path)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ValueError):
        drawn.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        drawn.read_table(tmp_path / "elements.csv")


# ---------------------------------------------------------------------------
# SPICE values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("35.2u", 35.2e-6), ("1k", 1e3), ("2.5p", 2.5e-12), ("60f", 60e-15), ("3m", 3e-3),
    ("1meg", 1e6), ("4", 4.0), ("1.5e-6", 1.5e-6), ("40U", 40e-6), (".5u", 0.5e-6),
])
def test_spice_numbers(text, value):
    assert drawn.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "3x5u", "1..2u", "{lval}", "35.2uu"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ValueError):
        drawn.spice_number(text)


def _stage_text(stage, table):
    lines = ["* stage netlist written for a test", f".subckt stage{stage} a0 a90 a180 a270 y0 y90 y180 y270 vdd vss"]
    for item in (row for row in table if row.stage == stage):
        for phase in drawn.PHASES:
            name = f"x{item.element}_{phase}"
            if item.is_resistor:
                lines.append(f"{name} a{phase} n{phase} vss rppd w={item.w_um:.2f}u l={item.l_um:.2f}u b={item.bends}")
            else:
                lines.append(f"{name} a{phase} n{phase} cap_cmim w={item.w_um:.2f}u")
                lines.append(f"+ l={item.l_um:.2f}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _edit(text, name, old, new):
    """Replace text in the card of one instance, continuation included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(name + " "):
            card = line + "\n" + lines[index + 1] if lines[index + 1].startswith("+") else line
            assert old in card
            return text.replace(card, card.replace(old, new), 1)
    raise AssertionError(f"no {name}")


@pytest.fixture
def table():
    return elements.first_cut().drawn()


def _item(table, stage, element):
    return next(row for row in table if row.stage == stage and row.element == element)


def test_matching_stage_netlist(tmp_path, table):
    path = tmp_path / "stage2.spice"
    path.write_text(_stage_text(2, table))
    assert drawn.compare_stage(path, 2, table) == []


def test_netlist_off_by_one_micron_is_caught(tmp_path, table):
    length = _item(table, 3, "r2").l_um
    path = tmp_path / "stage3.spice"
    path.write_text(_edit(_stage_text(3, table), "xr2_180", f"l={length:.2f}u", f"l={length + 1:.2f}u"))
    mismatches = drawn.compare_stage(path, 3, table)
    assert len(mismatches) == 1 and mismatches[0].startswith("xr2_180")


@pytest.mark.parametrize("offset, count", [(0.01, 0), (-0.01, 0), (0.03, 1), (-0.03, 1)])
def test_netlist_cap_within_one_grid_step(tmp_path, table, offset, count):
    side = _item(table, 1, "c2").w_um
    text = _stage_text(1, table)
    for key in ("w", "l"):
        text = _edit(text, "xc2_0", f"{key}={side:.2f}u", f"{key}={side + offset:.2f}u")
    path = tmp_path / "stage1.spice"
    path.write_text(text)
    assert len(drawn.compare_stage(path, 1, table)) == count


def _drop(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name + " ")) + "\n"


@pytest.mark.parametrize("garble", [
    lambda text: _drop(text, "xr1_90"),
    lambda text: _edit(text, "xc1_270", "cap_cmim", "rppd"),
    lambda text: _edit(text, "xr2_0", " b=", " b=x"),
    lambda text: _edit(text, "xr1_0", " w=", " ="),
    lambda text: _edit(text, "xc2_90", " w=", " ww="),
    lambda text: _edit(text, "xr2_90", "u b=", "uu b="),
    lambda text: text.replace("xr1_0 ", "xr1_0 a0 n0 vss rppd w=1u l=2u b=0\nxr1_0 ", 1),
    lambda text: "+ l=3u\n" + text,
])
def test_garbled_netlist_fails(tmp_path, table, garble):
    path = tmp_path / "stage1.spice"
    path.write_text(garble(_stage_text(1, table)))
    with pytest.raises(ValueError):
        drawn.compare_stage(path, 1, table)


def test_missing_netlist_fails(tmp_path, table):
    with pytest.raises(FileNotFoundError):
        drawn.compare_stage(tmp_path / "stage1.spice", 1, table)


def test_kit_value_of_a_parsed_instance(tmp_path):
    path = tmp_path / "one.spice"
    path.write_text("xr1_90 a90 n90 vss rppd w=0.5u l=25u b=1\n")
    _, model, parameters = drawn.spice_instances(path)["xr1_90"]
    assert model == "rppd"
    value = kit.TYPICAL.rppd(drawn.spice_number(parameters["w"]) * 1e6,
                             drawn.spice_number(parameters["l"]) * 1e6, int(parameters["b"]))
    assert value == pytest.approx(25899.8, rel=2e-5)


# ---------------------------------------------------------------------------
# Pieces of the drawing: rppd halves in series, cap_cmim units in parallel
# ---------------------------------------------------------------------------

def _split_text(stage, table):
    lines = [f".subckt stage{stage} a0 a90 a180 a270 y0 y90 y180 y270 vdd vss"]
    for item in (row for row in table if row.stage == stage):
        for phase in drawn.PHASES:
            for letter, piece in zip(drawn.PIECES, drawn.pieces(item)):
                name = f"x{item.element}_{phase}{letter}"
                if piece.is_resistor:
                    lines.append(f"{name} a{phase} m{phase}{letter} vss rppd w={piece.w_um:.2f}u "
                                 f"l={piece.l_um:.2f}u b={piece.bends}")
                else:
                    lines.append(f"{name} n{phase} a{phase} cap_cmim w={piece.w_um:.2f}u l={piece.l_um:.2f}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_pieces_add_up_to_the_table(tmp_path, table, stage):
    path = tmp_path / f"stage{stage}.spice"
    path.write_text(_split_text(stage, table))
    assert drawn.compare_stage(path, stage, table) == []


def test_pieces_have_odd_bends_and_equal_units(table):
    for item in table:
        first, second = drawn.pieces(item)
        if item.is_resistor:
            assert first.bends % 2 == 1 and first.bends == second.bends
            assert max(first.l_um, second.l_um) <= drawn.SEGMENT_MOST_UM
            assert abs(first.l_um - second.l_um) <= drawn.GRID_UM + 1e-9
        else:
            assert first == second and first.w_um == first.l_um


def test_half_off_by_one_micron_is_caught(tmp_path, table):
    half = drawn.pieces(_item(table, 2, "r1"))[1]
    path = tmp_path / "stage2.spice"
    path.write_text(_edit(_split_text(2, table), "xr1_90b", f"l={half.l_um:.2f}u", f"l={half.l_um + 1:.2f}u"))
    mismatches = drawn.compare_stage(path, 2, table)
    assert len(mismatches) == 1 and mismatches[0].startswith("xr1_90:")


@pytest.mark.parametrize("garble", [
    lambda text: _drop(text, "xc2_180b"),
    lambda text: text.replace("xr2_0a ", "xr2_0 a0 n0 vss rppd w=1u l=2u b=0\nxr2_0a ", 1),
    lambda text: text.replace("xc1_90b ", "xc1_90c ", 1),
])
def test_garbled_pieces_fail(tmp_path, table, garble):
    path = tmp_path / "stage3.spice"
    path.write_text(garble(_split_text(3, table)))
    with pytest.raises(ValueError):
        drawn.compare_stage(path, 3, table)
