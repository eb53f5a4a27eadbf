import pytest

from primitives import Cell, LayoutError, drawn, place, tap_row, trigger_inverter

STAGE = {"p_input": (0.42, 0.25), "n_input": (1.0, 0.15), "p_limit": (0.42, 1.0, 2),
         "n_limit": (0.42, 1.0, 3), "feedback": ((0.42, 0.25), (0.42, 1.0, 2))}


def draw(**changes):
    cell = Cell("t")
    return cell, trigger_inverter(cell, **{**STAGE, **changes})


def boxes(cell, layer):
    return [tuple(v / 1000 for v in shape[1:]) for shape in cell.shapes if shape[0] == layer]


def gates(cell, layer):
    """x extents in um of the poly that overlaps a diffusion of the layer given"""
    strips = boxes(cell, layer)
    found = set()
    for x0, y0, x1, y1 in boxes(cell, "poly"):
        if any(x0 < s[2] and x1 > s[0] and y0 < s[3] and y1 > s[1] for s in strips):
            found.add((round(x0, 3), round(x1, 3)))
    return sorted(found)


# limits: one step past is refused, the limit itself is drawn

@pytest.mark.parametrize("key, size, device", [
    ("p_input", (0.415, 0.25), "pfet_01v8"),
    ("n_input", (0.415, 0.15), "nfet_01v8"),
    ("p_limit", (0.415, 1.0, 2), "pfet_01v8"),
    ("n_limit", (0.415, 1.0, 3), "nfet_01v8"),
])
def test_width_below_kit(key, size, device):
    with pytest.raises(LayoutError, match=f"{device} width {size[0]} um is below"):
        draw(**{key: size})


@pytest.mark.parametrize("key, size", [
    ("p_input", (0.42, 0.25)), ("n_input", (0.42, 0.15)), ("p_limit", (0.42, 1.0, 2)), ("n_limit", (0.42, 1.0, 3)),
])
def test_width_at_kit(key, size):
    draw(**{key: size})


@pytest.mark.parametrize("key, short, shortest", [
    ("p_input", (0.42, 0.145), (0.42, 0.15)),
    ("n_limit", (0.42, 0.145, 3), (0.42, 0.15, 3)),
])
def test_length_limit(key, short, shortest):
    with pytest.raises(LayoutError, match=r"poly\.1a"):
        draw(**{key: short})
    draw(**{key: shortest})


@pytest.mark.parametrize("key", ["p_limit", "n_limit"])
def test_finger_count(key):
    with pytest.raises(LayoutError, match="finger count 0 is below one"):
        draw(**{key: (0.42, 1.0, 0)})
    draw(**{key: (0.42, 1.0, 1)})


def test_feedback_limit_count():
    with pytest.raises(LayoutError, match="feedback limit finger count 0 is below one"):
        draw(feedback=((0.42, 0.25), (0.42, 1.0, 0)))
    draw(feedback=((0.42, 0.25), (0.42, 1.0, 1)))


# garbled input

@pytest.mark.parametrize("changes", [
    {"p_input": ("0.42", 0.25)},
    {"p_input": (0.42,)},
    {"n_input": 0.42},
    {"n_input": None},
    {"p_limit": (0.42, 1.0)},
    {"n_limit": (0.42, 1.0, 2.0)},
    {"n_limit": (0.42, 1.0, True)},
    {"feedback": (0.42, 0.25)},
    {"feedback": ((0.42, 0.25),)},
    {"feedback": "none"},
    {"feedback": ((0.42, 0.25), (0.42, 1.0))},
    {"p_input": (0.4225, 0.25)},
    {"mirror_x": 1},
    {"x": "0"},
])
def test_garbled(changes):
    with pytest.raises(LayoutError):
        draw(**changes)


# geometry

def test_terminals():
    _, fet = draw()
    assert set(fet) == {"input", "output", "vdd", "vss", "p_bias", "n_bias", "feedback", "bbox", "well"}
    assert draw(feedback=None)[1]["feedback"] is None


def test_output_joins_both_strips():
    cell, fet = draw()
    x0, y0, x1, y1 = fet["output"]
    p_strip = boxes(cell, "pdiff")
    n_strip = boxes(cell, "ndiff")
    assert y1 > 0 and y0 < -0.63
    assert any(b[0] <= x0 + 0.06 and b[2] >= x1 - 0.06 and b[1] >= 0 for b in p_strip)
    assert any(b[0] <= x0 + 0.06 and b[2] >= x1 - 0.06 and b[3] <= -0.63 for b in n_strip)


def test_input_pad_beside_output():
    _, fet = draw()
    assert fet["input"][0] - fet["output"][2] == pytest.approx(0.14)
    assert fet["input"] == pytest.approx((0.425, -0.675, 0.715, -0.385))


def test_finger_counts():
    cell, _ = draw()
    p_gates, n_gates = gates(cell, "pdiff"), gates(cell, "ndiff")
    assert len(p_gates) == 2 + 1 + 1 + 2
    assert len(n_gates) == 3 + 1
    assert [round(b - a, 3) for a, b in n_gates] == [1.0, 1.0, 1.0, 0.15]


def test_inputs_right_aligned():
    cell, _ = draw()
    assert gates(cell, "pdiff")[2] == (-0.25, 0.0)
    assert gates(cell, "ndiff")[-1] == (-0.15, 0.0)


# the n limit keeps poly.2 from the input's contact head, and a width step keeps poly.7 and poly.4

@pytest.mark.parametrize("n_input, n_limit, gap", [
    ((1.0, 0.15), (0.42, 1.0, 3), 0.33),
    ((0.42, 0.15), (0.42, 1.0, 3), 0.33),
    ((0.42, 0.15), (1.0, 1.0, 3), 0.33),
    ((1.0, 0.5), (0.42, 1.0, 3), 0.325),
    ((0.42, 0.5), (1.0, 1.0, 3), 0.325),
    ((0.42, 0.5), (0.42, 1.0, 3), 0.28),
])
def test_n_limit_to_input(n_input, n_limit, gap):
    cell, _ = draw(n_input=n_input, n_limit=n_limit)
    found = gates(cell, "ndiff")
    assert found[-1][0] - found[-2][1] == pytest.approx(gap)


def test_gap_holds_both_node_buses():
    cell, fet = draw()
    p_bottom = min(b[1] for b in boxes(cell, "pdiff"))
    n_top = max(b[3] for b in boxes(cell, "ndiff"))
    assert p_bottom - n_top == pytest.approx(0.63)


def test_bias_pads_at_fingers_beside_the_input():
    cell, fet = draw(feedback=None, n_limit=(0.42, 1.0, 8))
    n_gates = gates(cell, "ndiff")
    last = n_gates[-2]
    assert last[0] < fet["n_bias"][0] and fet["n_bias"][2] < last[1]


def test_feedback_bias_bar_beyond_feedback_via():
    _, fet = draw()
    assert fet["p_bias"][1] - fet["feedback"][3] == pytest.approx(0.14)
    assert fet["p_bias"][0] < fet["feedback"][0] and fet["feedback"][2] < fet["p_bias"][2]


def test_well_covers_p_strip_only():
    cell, fet = draw()
    well = fet["well"]
    assert well[1] == pytest.approx(-0.21)
    assert all(b[1] >= well[1] + 0.18 for b in boxes(cell, "pdiff"))
    assert all(b[3] <= well[1] - 0.34 for b in boxes(cell, "ndiff"))


@pytest.mark.parametrize("mirror_x, mirror_y", [(False, True), (True, False), (True, True)])
def test_mirrored(mirror_x, mirror_y):
    plain = draw()[1]
    cell = Cell("t")
    fet = trigger_inverter(cell, **STAGE, x=1.0, y=2.0, mirror_x=mirror_x, mirror_y=mirror_y)
    for key in ("input", "output", "p_bias", "bbox"):
        x0, y0, x1, y1 = plain[key]
        if mirror_x:
            x0, x1 = -x1, -x0
        if mirror_y:
            y0, y1 = -y1, -y0
        assert fet[key] == pytest.approx((x0 + 1.0, y0 + 2.0, x1 + 1.0, y1 + 2.0))


# placement and taps

def test_place_refuses_labels():
    scratch, terminals = drawn(lambda cell: {"bbox": (0, 0, 1, 1)})
    scratch.paint("metal1", 0, 0, 1, 1)
    scratch.label("A", "metal1", (0, 0, 1, 1))
    with pytest.raises(LayoutError, match="labels are not moved"):
        place(Cell("t"), scratch, terminals)


def test_place_moves_lists():
    scratch, terminals = drawn(lambda cell: {"pads": [(0, 0, 0.29, 0.29)], "none": None})
    moved = place(Cell("t"), scratch, terminals, 1.0, -1.0, mirror_y=True)
    assert moved == {"pads": [pytest.approx((1.0, -1.29, 1.29, -1.0))], "none": None}


def test_tap_openings():
    cell = Cell("t")
    tap = tap_row(cell, "p", 0, 4, 0, openings=[(1.5, 2.0)])
    assert tap["metal"] == [pytest.approx((0, 0, 1.36, 0.29)), pytest.approx((2.14, 0, 4, 0.29))]
    assert boxes(cell, "psd") == [pytest.approx((0, 0, 4, 0.29))]
    assert not [b for b in boxes(cell, "mcon") if b[2] > 1.36 and b[0] < 2.14]
    for mcon in boxes(cell, "mcon"):
        assert not any(c[0] < mcon[2] and c[2] > mcon[0] for c in boxes(cell, "psc"))


@pytest.mark.parametrize("call, message", [
    (lambda: tap_row(Cell("t"), "x", 0, 4, 0), "unknown tap kind"),
    (lambda: tap_row(Cell("t"), "p", 0, 0.405, 0), "shorter than 0.41 um"),
    (lambda: tap_row(Cell("t"), "p", 0, 4, 0, height=0.285), r"met1\.5"),
    (lambda: tap_row(Cell("t"), "p", 0, 4, 0, openings=[(3.9, 4.1)]), "does not lie inside"),
    (lambda: tap_row(Cell("t"), "p", 0, 4, 0, openings=[(-0.1, 0.3)]), "does not lie inside"),
    (lambda: tap_row(Cell("t"), "p", 0, 4, 0, openings=[(0.5, 0.4)]), "does not lie inside"),
    (lambda: tap_row(Cell("t"), "p", 0, 4, 0, openings=[(0.42, 0.6)]), "narrower than 0.29 um"),
    (lambda: tap_row(Cell("t"), "n", 0, 4, 0, own_well=None), "own_well must be True or False"),
])
def test_tap_refused(call, message):
    with pytest.raises(LayoutError, match=message):
        call()


@pytest.mark.parametrize("own_well, wells", [(True, 1), (False, 0)])
def test_tap_well_left_to_caller(own_well, wells):
    cell = Cell("t")
    tap_row(cell, "n", 0, 4, 0, own_well=own_well)
    assert len(boxes(cell, "nwell")) == wells
    assert boxes(cell, "nsd") == [pytest.approx((0, 0, 4, 0.29))]


def test_tap_limits_drawn():
    tap_row(Cell("t"), "p", 0, 0.41, 0)
    tap_row(Cell("t"), "p", 0, 4, 0, height=0.29)
    tap_row(Cell("t"), "p", 0, 4, 0, openings=[(0.43, 0.6)])
