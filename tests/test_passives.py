import pytest

from primitives import Cell, LayoutError, mim_array, xhigh_resistor
from primitives.passives import extracted_length, leg_heights
from test_primitives import connect


def boxes(cell, layer):
    return [tuple(v / 1000 for v in shape[1:]) for shape in cell.shapes if shape[0] == layer]


def resistor(width=0.35, length=36.0, legs=3, **options):
    cell = Cell("t")
    return cell, xhigh_resistor(cell, width, length, legs, **options)


def array(width=3.5, length=3.5, columns=2, rows=2, **options):
    cell = Cell("t")
    return cell, mim_array(cell, width, length, columns, rows, **options)


def inside(inner, outer, margin=0.0):
    return all(a >= b - 1e-9 for a, b in zip((inner[0] - margin, inner[1] - margin), outer[:2])) and \
        all(a <= b + 1e-9 for a, b in zip((inner[2] + margin, inner[3] + margin), outer[2:]))


# limits: one step past is refused, the limit itself is drawn

@pytest.mark.parametrize("width", [0.34, 0.36, 0.7, 1.0, 5.74])
def test_width_not_in_kit(width):
    with pytest.raises(LayoutError, match=f"res_xhigh_po width {width} um is not one of the kit's "
                                          r"0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um"):
        resistor(width)


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_kit_widths_drawn(width):
    resistor(width, 60.0)


@pytest.mark.parametrize("legs, shortest", [(1, 0.51), (2, 1.69), (3, 3.57), (5, 5.93)])
def test_length_limit(legs, shortest):
    with pytest.raises(LayoutError, match=f"too short for {legs} legs of 0.35 um: at least {shortest:g} um"):
        resistor(0.35, round(shortest - 0.005, 3), legs)
    resistor(0.35, shortest, legs)


@pytest.mark.parametrize("legs, message", [
    (0, "leg count 0 is below one"),
    (-1, "leg count -1 is below one"),
    (2.0, "leg count must be an integer"),
    ("3", "leg count must be an integer"),
    (True, "leg count must be an integer"),
])
def test_legs_refused(legs, message):
    with pytest.raises(LayoutError, match=message):
        resistor(legs=legs)


@pytest.mark.parametrize("side", ["width", "length"])
def test_mim_side_limit(side):
    with pytest.raises(LayoutError, match=f"MiM {side} 1.995 um is below the kit's 2.0 um"):
        array(**{side: 1.995})
    array(**{side: 2.0})


@pytest.mark.parametrize("count, value, message", [
    ("columns", 0, "column count 0 is below one"),
    ("columns", -2, "column count -2 is below one"),
    ("rows", 0, "row count 0 is below one"),
    ("rows", -1, "row count -1 is below one"),
    ("rows", 1.0, "row count must be an integer"),
])
def test_mim_counts_refused(count, value, message):
    with pytest.raises(LayoutError, match=message):
        array(**{count: value})


@pytest.mark.parametrize("call, message", [
    (lambda: resistor("0.35"), "res_xhigh_po width must be a number"),
    (lambda: resistor(length=None), "res_xhigh_po length must be a number"),
    (lambda: resistor(length=float("nan")), "res_xhigh_po length must be finite"),
    (lambda: resistor(length=36.0025), "res_xhigh_po length 36.0025 um is off the 0.005 um grid"),
    (lambda: resistor(x=0.0025), "off the 0.005 um grid"),
    (lambda: array(width="3.5"), "MiM width must be a number"),
    (lambda: array(length=3.502), "MiM length 3.502 um is off the 0.005 um grid"),
    (lambda: array(y=[0]), "coordinate must be a number"),
])
def test_garbled(call, message):
    with pytest.raises(LayoutError, match=message):
        call()


# resistor: extracted length against a hand count of squares

def legs_and_bends(cell, width=0.35):
    """legs are as wide as the resistor, bends are runs between legs, as tall as the resistor is wide"""
    shapes = boxes(cell, "uhrpoly")
    legs = sorted((b for b in shapes if b[2] - b[0] == pytest.approx(width)), key=lambda b: b[0])
    bends = sorted((b for b in shapes if b not in legs), key=lambda b: b[0])
    assert all(b[3] - b[1] == pytest.approx(width) for b in bends)
    return legs, bends


def test_one_leg_hand_count():
    cell, _ = resistor(0.35, 10.0, 1)
    legs, bends = legs_and_bends(cell)
    assert not bends and [b[3] - b[1] for b in legs] == [pytest.approx(9.84)]
    squares = 9.84 / 0.35
    assert 0.16 + 0.35 * squares == pytest.approx(10.0)
    assert extracted_length(350, [9840]) == 10000


def test_three_legs_hand_count():
    """legs of 11.86 um, the outer two with one corner square, the middle one with two, and two bends
    of 0.48 um between corners; each corner square counts half"""
    cell, _ = resistor(0.35, 36.0, 3)
    legs, bends = legs_and_bends(cell)
    assert [b[3] - b[1] for b in legs] == pytest.approx([11.86] * 3)
    assert [b[2] - b[0] for b in bends] == pytest.approx([0.48] * 2)
    straight = 2 * (11.86 - 0.35) / 0.35 + (11.86 - 2 * 0.35) / 0.35
    squares = straight + 4 * 0.5 + 2 * 0.48 / 0.35
    assert 0.16 + 0.35 * squares == pytest.approx(36.0)
    assert extracted_length(350, [11860] * 3) == 36000


def test_bends_alternate():
    cell, _ = resistor(0.35, 36.0, 4)
    legs, bends = legs_and_bends(cell)
    top, bottom = legs[1][3], legs[1][1]
    assert [b[3] == pytest.approx(top) for b in bends] == [True, False, True]
    assert [b[1] == pytest.approx(bottom) for b in bends] == [False, True, False]
    for bend, (left, right) in zip(bends, zip(legs, legs[1:])):
        assert (bend[0], bend[2]) == pytest.approx((left[2], right[0]))


@pytest.mark.parametrize("width, length, legs", [
    (0.35, 36.005, 3), (0.35, 36.01, 3), (0.35, 36.0, 5), (0.69, 20.0, 4), (5.73, 40.015, 2), (1.41, 3.0, 1),
])
def test_grid_remainder_on_first_leg(width, length, legs):
    heights = leg_heights(round(width * 1000), round(length * 1000), legs)
    assert extracted_length(round(width * 1000), heights) == round(length * 1000)
    assert 0 <= heights[0] - heights[-1] < 5 * legs and len(set(heights[1:])) <= 1
    cell, drawn = resistor(width, length, legs, x=1.0, y=-2.0)
    drawn_legs, _ = legs_and_bends(cell, width)
    assert [b[3] - b[1] for b in drawn_legs] == pytest.approx([h / 1000 for h in heights])
    assert drawn["bbox"][:2] == pytest.approx((1.0, -2.0))


# resistor: heads and ends

@pytest.mark.parametrize("legs, up", [(1, True), (2, False), (3, True), (4, False)])
def test_heads_at_the_ends(legs, up):
    cell, drawn = resistor(0.35, 36.0, legs)
    body, _ = legs_and_bends(cell)
    heads = sorted(boxes(cell, "xpc"), key=lambda b: b[0])
    assert len(heads) == 2
    first, last = heads
    assert (first[0], first[2], first[3]) == pytest.approx((body[0][0], body[0][2], body[0][1]))
    assert first[3] - first[1] == pytest.approx(2.16)
    assert (last[0], last[2]) == pytest.approx((body[-1][0], body[-1][2]))
    assert (last[1] if up else last[3]) == pytest.approx(body[-1][3] if up else body[-1][1])
    cuts = sorted(boxes(cell, "mcon"), key=lambda b: b[0])
    assert cuts[0][3] == pytest.approx(first[1])
    assert cuts[-1][1] == pytest.approx(last[3]) if up else cuts[-1][3] == pytest.approx(last[1])
    for pad, cut in zip(drawn["ends"], cuts):
        assert inside(cut, pad, 0.06)


def test_head_stack():
    """li over the xpc and on to the mcon beyond it, metal1 pad around the mcon"""
    cell, drawn = resistor(0.35, 10.0, 1)
    first = min(boxes(cell, "xpc"), key=lambda b: b[1])
    li = min(boxes(cell, "li"), key=lambda b: b[1])
    mcon = min(boxes(cell, "mcon"), key=lambda b: b[1])
    assert li == pytest.approx((0.0, first[1] - 0.17, 0.35, first[3]))
    assert mcon == pytest.approx((0.09, first[1] - 0.17, 0.26, first[1]))
    assert drawn["ends"][0] == pytest.approx((0.03, mcon[1] - 0.06, 0.32, mcon[3] + 0.06))
    assert drawn["bbox"] == pytest.approx((0.0, 0.0, 0.35, drawn["ends"][1][3]))


def test_resistor_placed_anywhere():
    here, there = Cell("t"), Cell("t")
    there.paint("metal1", -20, -20, 40, 40)
    near = xhigh_resistor(here, 0.35, 36.0, 3)
    far = xhigh_resistor(there, 0.35, 36.0, 3, x=1.5, y=-2.0)
    moved = [(s[0], s[1] + 1500, s[2] - 2000, s[3] + 1500, s[4] - 2000) for s in here.shapes]
    assert there.shapes[1:] == moved
    assert far["ends"][1] == pytest.approx((near["ends"][1][0] + 1.5, near["ends"][1][1] - 2.0,
                                            near["ends"][1][2] + 1.5, near["ends"][1][3] - 2.0))


# MiM array

@pytest.mark.parametrize("columns, rows", [(1, 1), (2, 1), (2, 2), (3, 2), (1, 3)])
def test_plate_encloses_every_unit(columns, rows):
    cell, _ = array(3.5, 3.5, columns, rows)
    units = boxes(cell, "mimcap")
    plate = max(boxes(cell, "metal3"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    assert len(units) == columns * rows
    for unit in units:
        assert inside(unit, plate, 0.14)
    assert min(unit[0] for unit in units) - plate[0] == pytest.approx(0.14)
    assert plate[3] - max(unit[3] for unit in units) == pytest.approx(0.14)


def test_units_spaced_by_capm_2a():
    cell, _ = array(2.5, 3.0, 3, 2)
    units = sorted(boxes(cell, "mimcap"))
    columns = sorted({u[0] for u in units})
    rows = sorted({u[1] for u in units})
    assert [b - a for a, b in zip(columns, columns[1:])] == pytest.approx([2.5 + 0.84] * 2)
    assert [b - a for a, b in zip(rows, rows[1:])] == pytest.approx([3.0 + 0.84])
    assert all(u[2] - u[0] == pytest.approx(2.5) and u[3] - u[1] == pytest.approx(3.0) for u in units)


def test_contacts_inside_units_under_metal4():
    cell, _ = array()
    metal4 = boxes(cell, "metal4")
    for unit, contact in zip(boxes(cell, "mimcap"), boxes(cell, "mimcc")):
        assert inside(contact, unit, 0.185)
        assert any(inside(contact, m, 0.005) for m in metal4)


def test_metal4_columns_keep_halo_apart():
    cell, _ = array(3.5, 3.5, 3, 1)
    columns = sorted(b for b in boxes(cell, "metal4") if b[3] - b[1] > 1.0)
    assert [b[0] - a[2] for a, b in zip(columns, columns[1:])] == pytest.approx([1.2, 1.2])


def test_nothing_below_metal2():
    cell, drawn = array()
    assert {shape[0] for shape in cell.shapes} == {"metal2", "via2", "metal3", "via3", "mimcap", "mimcc", "metal4"}
    assert sorted(boxes(cell, "metal2")) == sorted([drawn["bottom"], drawn["top"]])
    assert len(boxes(cell, "via2")) == 2


# mimcap sits on metal3 without touching it, so only mimcc joins it to anything
PASSIVE_CONDUCTORS = {"metal2", "metal3", "metal4", "mimcap"}
PASSIVE_CUTS = {"via2": {"metal2", "metal3"}, "via3": {"metal3", "metal4"}, "mimcc": {"mimcap", "metal4"}}


def nets(cell):
    shapes, find = connect(cell, PASSIVE_CONDUCTORS, PASSIVE_CUTS)
    assert len(shapes) == len(cell.shapes)
    return [find(i) for i in range(len(shapes))]


def net_of(cell, net, layer, box):
    box = [round(v * 1000) for v in box]
    found = {net[k] for k, s in enumerate(cell.shapes) if s[0] == layer and s[1:] == tuple(box)}
    assert len(found) == 1
    return found.pop()


@pytest.mark.parametrize("columns, rows", [(1, 1), (2, 1), (2, 2), (3, 2)])
def test_plates_on_their_pads(columns, rows):
    cell, drawn = array(3.5, 3.5, columns, rows)
    net = nets(cell)
    top, bottom = net_of(cell, net, "metal2", drawn["top"]), net_of(cell, net, "metal2", drawn["bottom"])
    assert top != bottom
    assert {net[k] for k, s in enumerate(cell.shapes) if s[0] in ("mimcap", "mimcc", "metal4", "via3")} == {top}
    plate = max((k for k, s in enumerate(cell.shapes) if s[0] == "metal3"),
                key=lambda k: (cell.shapes[k][3] - cell.shapes[k][1]) * (cell.shapes[k][4] - cell.shapes[k][2]))
    assert net[plate] == bottom
    assert set(net) == {top, bottom}


def test_island_clear_of_plate():
    cell, drawn = array(2.0, 2.0, 1, 1)
    plate = max(boxes(cell, "metal3"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    top, bottom = sorted(boxes(cell, "via2"), key=lambda b: -b[0])
    island = next(b for b in boxes(cell, "metal3") if inside(top, b))
    tab = next(b for b in boxes(cell, "metal3") if inside(bottom, b))
    assert plate[1] - island[3] == pytest.approx(1.2)
    assert island[0] - tab[2] >= 0.4
    assert tab[3] == pytest.approx(plate[1])


def test_pads_on_the_lower_edge():
    cell, drawn = array(3.5, 3.5, 2, 1, x=2.0, y=-1.0)
    assert drawn["bbox"][:2] == pytest.approx((2.0, -1.0))
    assert drawn["bottom"][1] == drawn["top"][1] == pytest.approx(-1.0)
    assert drawn["bottom"][0] == pytest.approx(2.025)
    assert drawn["top"][2] < drawn["bbox"][2]
    assert drawn["top"][0] - drawn["bottom"][2] > 4.0
