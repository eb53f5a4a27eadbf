import importlib.util
import sys
import tomllib
from pathlib import Path

import pytest

from primitives import Cell, LayoutError, diode_pair, guard_ring, injector_strip, matched_pair, mirror, mosfet
from primitives import layout_main, via
from primitives.devices import gate_head, head_width, well, wired_strip


def boxes(cell, layer):
    return [tuple(v / 1000 for v in shape[1:]) for shape in cell.shapes if shape[0] == layer]


def strip(widths=(0.42, 0.42, 0.42), length=0.5, **options):
    cell = Cell("t")
    return cell, injector_strip(cell, widths, length, **options)


# limits: one step past is refused, the limit itself is drawn

@pytest.mark.parametrize("device, width", [("pfet_01v8", 0.415), ("nfet_01v8", 0.415)])
def test_width_below_kit(device, width):
    with pytest.raises(LayoutError, match=f"{device} width {width} um is below"):
        mosfet(Cell("t"), device, width, 0.5)


@pytest.mark.parametrize("device, width", [("pfet_01v8", 0.42), ("nfet_01v8", 0.42)])
def test_width_at_kit(device, width):
    mosfet(Cell("t"), device, width, 0.5)


def test_strip_width_below_kit():
    with pytest.raises(LayoutError, match="pfet_01v8 width 0.415"):
        strip((0.42, 0.415, 0.42))


def test_length_limit():
    with pytest.raises(LayoutError, match=r"poly\.1a"):
        strip(length=0.145)
    strip(length=0.15)


def test_island_limit():
    with pytest.raises(LayoutError, match=r"poly\.2"):
        strip(island=0.205)
    strip(island=0.21)


def test_finger_count():
    with pytest.raises(LayoutError, match="finger count 0 is below one"):
        mosfet(Cell("t"), "nfet_01v8", 0.5, 0.15, fingers=0)
    mosfet(Cell("t"), "nfet_01v8", 0.5, 0.15, fingers=1)


def test_unknown_layer():
    cell = Cell("t")
    with pytest.raises(LayoutError, match="unknown Magic layer 'pdif'"):
        cell.paint("pdif", 0, 0, 1, 1)
    cell.paint("pdiff", 0, 0, 1, 1)


def test_unknown_device():
    with pytest.raises(LayoutError, match="unknown device 'nokit'"):
        mosfet(Cell("t"), "nokit", 0.5, 0.5)


def test_off_grid():
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        strip((0.4225, 0.42, 0.42))
    strip((0.425, 0.42, 0.42))


def test_ring_width():
    with pytest.raises(LayoutError, match=r"met1\.5"):
        guard_ring(Cell("t"), "p", (0, 0, 1, 1), width=0.285)
    guard_ring(Cell("t"), "p", (0, 0, 1, 1), width=0.29)


def test_ring_opening():
    with pytest.raises(LayoutError, match=r"licon\.2"):
        guard_ring(Cell("t"), "n", (0, 0, 0.385, 1))
    guard_ring(Cell("t"), "n", (0, 0, 0.39, 1))


def test_label_needs_its_layer():
    cell = Cell("t")
    cell.paint("li", 0, 0, 1, 1)
    with pytest.raises(LayoutError, match="no metal1 under it"):
        cell.label("A", "metal1", (0, 0, 1, 1))


# garbled input

@pytest.mark.parametrize("call", [
    lambda: strip(("0.42", 0.42, 0.42)),
    lambda: strip((0.42, 0.42)),
    lambda: strip(0.42),
    lambda: strip(length=None),
    lambda: mosfet(Cell("t"), "nfet_01v8", 0.5, 0.15, fingers=2.0),
    lambda: mosfet(Cell("t"), "nfet_01v8", 0.5, 0.15, dummies="yes"),
    lambda: guard_ring(Cell("t"), "x", (0, 0, 1, 1)),
    lambda: guard_ring(Cell("t"), "n", (0, 0, 1)),
    lambda: Cell("two words"),
])
def test_garbled(call):
    with pytest.raises(LayoutError):
        call()


# geometry

def test_tcl_boxes(tmp_path):
    cell = Cell("t")
    cell.paint("pdiff", 0, 0, 0.265, 0.42)
    cell.paint("metal1", 0, 0, 0.29, 0.29)
    cell.label("A", "metal1", (0, 0, 0.29, 0.29), port=True)
    text = cell.tcl(tmp_path / "mag", tmp_path / "gds")
    assert "box values 0.000um 0.000um 0.265um 0.420um\npaint pdiff\n" in text
    assert "box values 0.000um 0.000um 0.290um 0.290um\nlabel A c metal1\nport make 1\n" in text
    assert text.index("save t") < text.index("gds write t")


def test_strip_tcl(tmp_path):
    cell, _ = strip()
    text = cell.tcl(tmp_path / "mag", tmp_path / "gds")
    for line in ("box values 0.000um 0.000um 0.265um 0.420um\npaint pdiff",
                 "box values 0.765um 0.000um 0.975um 0.420um\npaint pdiff",
                 "box values 0.040um 0.060um 0.210um 0.360um\npaint pdc",
                 "box values 2.240um 0.060um 2.410um 0.360um\npaint pdc",
                 "box values 0.430um 0.655um 0.600um 0.825um\npaint pc"):
        assert line + "\n" in text


def test_strip_islands_bare():
    cell, _ = strip()
    contacts = boxes(cell, "pdc")
    assert len(contacts) == 2
    assert max(b[2] for b in boxes(cell, "pdiff")) == pytest.approx(2.45)


@pytest.mark.parametrize("widths, islands, step", [
    ((1.0, 0.42, 0.42), (0.325, 0.21), (0.765, 1.015)),
    ((0.42, 0.42, 1.0), (0.21, 0.325), (1.55, 1.8)),
])
def test_width_step_both_orders(widths, islands, step):
    cell, _ = strip(widths)
    gates = sorted({(b[0], b[2]) for b in boxes(cell, "poly") if b[1] < 0})
    assert [b[0] - a[1] for a, b in zip(gates, gates[1:])] == pytest.approx(islands)
    assert (step[0], 0.0, step[1], 1.0) in boxes(cell, "pdiff")


@pytest.mark.parametrize("widths", [(1.0, 0.42, 0.42), (0.42, 0.42, 1.0)])
def test_heads_clear_widest(widths):
    cell, _ = strip(widths)
    assert min(b[1] for b in boxes(cell, "pc")) == pytest.approx(1.235)


def test_short_gates_alternate():
    cell, _ = strip(length=0.15)
    below = [b for b in boxes(cell, "pc") if b[1] < 0]
    assert len(below) == 1 and len(boxes(cell, "pc")) == 3


def test_ring_closed():
    cell = Cell("t")
    ring = guard_ring(cell, "p", (0, 0, 2, 1))
    assert ring["outer"] == pytest.approx((-0.29, -0.29, 2.29, 1.29))
    assert len(boxes(cell, "mcon")) == 4 and not boxes(cell, "nwell")
    assert len(boxes(cell, "metal1")) == 4 and len(boxes(cell, "psc")) == 4


# well grown to nwell.1

def test_narrow_pfet_well():
    cell = Cell("t")
    fet = mosfet(cell, "pfet_01v8", 0.42, 0.15)
    assert boxes(cell, "nwell") == [pytest.approx((-0.18, -0.21, 0.86, 0.63))]
    assert fet["well"] == pytest.approx((-0.18, -0.21, 0.86, 0.63))


def test_nfet_has_no_well():
    cell = Cell("t")
    assert mosfet(cell, "nfet_01v8", 0.42, 0.15)["well"] is None
    assert not boxes(cell, "nwell")


@pytest.mark.parametrize("box, expected", [
    ((0, 0, 300, 420), (-0.27, -0.21, 0.57, 0.63)),
    ((0, 0, 420, 300), (-0.21, -0.27, 0.63, 0.57)),
    ((0, 0, 480, 480), (-0.18, -0.18, 0.66, 0.66)),
    ((0, 0, 475, 485), (-0.185, -0.18, 0.66, 0.665)),
])
def test_well_growth_both_directions(box, expected):
    cell = Cell("t")
    well(cell, box)
    assert boxes(cell, "nwell") == [pytest.approx(expected)]


# island against the width step

def gate_edges(cell):
    return sorted({(b[0], b[2]) for b in boxes(cell, "poly") if b[1] < 0})


@pytest.mark.parametrize("widths, island, gaps", [
    ((1.0, 0.42, 0.42), 0.4, (0.4, 0.4)),
    ((1.0, 0.42, 0.42), 0.21, (0.325, 0.21)),
    ((0.42, 0.42, 1.0), 0.4, (0.4, 0.4)),
    ((0.42, 0.42, 1.0), 0.21, (0.21, 0.325)),
    ((1.0, 0.42, 0.42), 0.33, (0.33, 0.33)),
    ((1.0, 0.42, 0.42), 0.32, (0.325, 0.32)),
])
def test_island_against_step(widths, island, gaps):
    cell, _ = strip(widths, island=island)
    gates = gate_edges(cell)
    assert [b[0] - a[1] for a, b in zip(gates, gates[1:])] == pytest.approx(gaps)
    assert gates[0] == pytest.approx((0.265, 0.765))


# gate heads of short gates

@pytest.mark.parametrize("length, width", [(0.15, 0.27), (0.26, 0.27), (0.27, 0.27), (0.28, 0.28)])
def test_head_width(length, width):
    assert head_width(round(length * 1000)) == round(width * 1000)


def test_short_heads_clear_neighbour_caps():
    cell, _ = strip(length=0.15)
    heads = sorted((b for b in boxes(cell, "poly") if b[2] - b[0] == pytest.approx(0.27)),
                   key=lambda b: b[0])
    assert heads[0] == pytest.approx((0.205, 0.76, 0.475, 1.09))
    assert heads[1] == pytest.approx((0.565, -0.67, 0.835, -0.34))
    cap_top, cap_bottom = 0.42 + 0.13, -0.13
    assert heads[0][1] - cap_top == pytest.approx(0.21)
    assert cap_bottom - heads[1][3] == pytest.approx(0.21)


@pytest.mark.parametrize("length, below", [(0.265, 1), (0.27, 0)])
def test_heads_alternate_below_limit(length, below):
    cell, _ = strip(length=length)
    assert len([b for b in boxes(cell, "pc") if b[1] < 0]) == below


@pytest.mark.parametrize("space, near", [(0, -0.19), (300, -0.3)])
def test_head_space_against_contact_space(space, near):
    cell = Cell("t")
    gate_head(cell, "nfet_01v8", 0, 150, 0, False, space)
    assert boxes(cell, "pc")[0][3] == pytest.approx(near)


def test_dummy_head_clears_first_finger():
    cell = Cell("t")
    mosfet(cell, "nfet_01v8", 0.42, 0.15, fingers=1, dummies=True)
    heads = sorted((b for b in boxes(cell, "poly") if b[2] - b[0] == pytest.approx(0.27)),
                   key=lambda b: b[0])
    assert heads[0] == pytest.approx((0.205, -0.44, 0.475, -0.11))
    assert 0.695 - heads[0][2] == pytest.approx(0.22)


# dummies and fingers

@pytest.mark.parametrize("fingers, dummies, gates, right", [
    (1, False, (0.265,), 0.68),
    (1, True, (0.265, 0.695, 1.125), 1.54),
    (4, False, (0.265, 0.695, 1.125, 1.555), 1.97),
    (4, True, (0.265, 0.695, 1.125, 1.555, 1.985, 2.415), 2.83),
])
def test_fingers_and_dummies(fingers, dummies, gates, right):
    cell = Cell("t")
    fet = mosfet(cell, "nfet_01v8", 0.42, 0.15, fingers=fingers, dummies=dummies)
    crossing = sorted(b[0] for b in boxes(cell, "poly") if b[1] == pytest.approx(-0.13))
    assert crossing == pytest.approx(gates)
    assert boxes(cell, "ndiff") == [pytest.approx((0, 0, right, 0.42))]
    assert len(fet["diffusions"]) == len(gates) + 1 == len(boxes(cell, "ndc"))
    assert len(fet["dummy_gates"]) == 2 * dummies
    assert len(boxes(cell, "pc")) == fingers + 2 * dummies


# via1 helper

def test_via_boxes():
    cell = Cell("t")
    assert via(cell, 0, 0) == pytest.approx((0, -0.03, 0.26, 0.29))
    assert via(cell, 1, 0, along="x") == pytest.approx((0.97, 0, 1.29, 0.26))
    assert boxes(cell, "via1") == [pytest.approx((0, 0, 0.26, 0.26)), pytest.approx((1, 0, 1.26, 0.26))]
    assert boxes(cell, "metal1") == boxes(cell, "metal2")


@pytest.mark.parametrize("call, message", [
    (lambda cell: via(cell, 0.0025, 0), "off the 0.005 um grid"),
    (lambda cell: via(cell, 0, 0, along="z"), "runs along 'x' or 'y'"),
])
def test_via_refused(call, message):
    with pytest.raises(LayoutError, match=message):
        call(Cell("t"))


# matched pair and mirror: connectivity of what they draw

CONDUCTORS = {"poly", "li", "metal1", "metal2"}
CUTS = {"pc": {"poly", "li"}, "mcon": {"li", "metal1"}, "via1": {"metal1", "metal2"},
        "ndc": {"li"}, "pdc": {"li"}}


def connect(cell, conductors=CONDUCTORS, cuts=CUTS):
    """net number of each shape: boxes on one conductor that overlap or share an edge are joined, and a
    cut joins the conductors that it overlaps"""
    shapes = [s for s in cell.shapes if s[0] in conductors or s[0] in cuts]
    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(shapes):
        for j in range(i):
            b = shapes[j]
            dx = min(a[3], b[3]) - max(a[1], b[1])
            dy = min(a[4], b[4]) - max(a[2], b[2])
            if a[0] == b[0] and a[0] in conductors:
                joined = dx >= 0 and dy >= 0 and max(dx, dy) > 0
            else:
                joined = dx > 0 and dy > 0 and (b[0] in cuts.get(a[0], ()) or a[0] in cuts.get(b[0], ()))
            if joined:
                parent[find(i)] = find(j)
    return shapes, find


class Nets:
    def __init__(self, cell, width):
        self.shapes, find = connect(cell)
        self.net = [find(i) for i in range(len(self.shapes))]
        top = round(width * 1000) + 130
        crossing = [(s[1], k) for k, s in enumerate(self.shapes)
                    if s[0] == "poly" and s[2] == -130 and s[4] == top]
        self.fingers = [self.net[k] for _, k in sorted(crossing)]
        contacts = [(s[1], k) for k, s in enumerate(self.shapes) if s[0] in ("ndc", "pdc")]
        self.diffusions = [self.net[k] for _, k in sorted(contacts)]

    def of(self, box, layer="metal1"):
        """net of the shapes on layer under box (um)"""
        box = [round(v * 1000) for v in box]
        found = {self.net[k] for k, s in enumerate(self.shapes) if s[0] == layer and s[1] < box[2]
                 and box[0] < s[3] and s[2] < box[3] and box[1] < s[4]}
        assert len(found) == 1, f"{layer} under {box} is on {len(found)} nets"
        return found.pop()

    def count(self, layer, net):
        return sum(1 for k, s in enumerate(self.shapes) if s[0] == layer and self.net[k] == net)


PAIR_NETS = {
    "ABBA": "DA S DB S DA",
    "BAAB": "DB S DA S DB",
    "ABBAABBA": "DA S DB S DA S DB S DA",
    "BBAAAABB": "S DB S DA S DA S DB S",
    "AABBBBAA": "S DA S DB S DB S DA S",
}


@pytest.mark.parametrize("dummies", [False, True])
@pytest.mark.parametrize("pattern", PAIR_NETS)
def test_pair_joins_each_finger_to_its_own_nets(pattern, dummies):
    cell = Cell("t")
    pair = matched_pair(cell, "nfet_01v8", 0.5, 0.5, pattern, dummies)
    nets = Nets(cell, 0.5)
    keys = {"GA": "gate_a", "GB": "gate_b", "DA": "drain_a", "DB": "drain_b", "S": "source"}
    terminal = {name: nets.of(pair[key]) for name, key in keys.items()}
    assert nets.of(pair["drain_a"], "metal2") == terminal["DA"]
    assert nets.of(pair["drain_b"], "metal2") == terminal["DB"]
    assert len(set(terminal.values())) == 5

    # gates: each finger on its letter's pad, one poly contact per finger
    fingers = nets.fingers[dummies:len(nets.fingers) - dummies]
    assert fingers == [terminal["G" + letter] for letter in pattern]
    for letter in "AB":
        assert nets.count("pc", terminal["G" + letter]) == pattern.count(letter)

    # diffusions: drains of A, drains of B and the source, one via1 at each drain
    inner = nets.diffusions[dummies:len(nets.diffusions) - dummies]
    assert inner == [terminal[net] for net in PAIR_NETS[pattern].split()]

    # half the fingers of each letter have their source on the left, half on the right
    left = {letter: sum(inner[k] == terminal["S"] for k, each in enumerate(pattern) if each == letter)
            for letter in "AB"}
    assert left["A"] == left["B"] == len(pattern) // 4
    for drain in ("DA", "DB"):
        assert nets.count("via1", terminal[drain]) == PAIR_NETS[pattern].split().count(drain) + 1

    # dummies: own gate pads and outer diffusions, tied by the caller
    assert len(pair["dummy_gates"]) == len(pair["outer"]) == 2 * dummies
    if dummies:
        ends = [nets.of(pad) for pad in pair["outer"]]
        assert [nets.diffusions[0], nets.diffusions[-1]] == ends
        assert [nets.fingers[0], nets.fingers[-1]] == [nets.of(pad) for pad in pair["dummy_gates"]]
        assert not set(ends + [nets.fingers[0], nets.fingers[-1]]) & set(terminal.values())


@pytest.mark.parametrize("dummies", [False, True])
@pytest.mark.parametrize("pattern", PAIR_NETS)
def test_diode_pair_ties_a_to_the_gate(pattern, dummies):
    cell = Cell("t")
    fet = diode_pair(cell, "nfet_01v8", 0.84, 1.0, pattern, dummies)
    nets = Nets(cell, 0.84)
    gate, drain, source = nets.of(fet["diode"][0]), nets.of(fet["drain_b"]), nets.of(fet["source"])
    assert nets.of(fet["drain_b"], "metal2") == drain
    assert len({gate, drain, source}) == 3
    assert [nets.of(pad) for pad in fet["diode"]] == [gate] * PAIR_NETS[pattern].split().count("DA")

    # every finger on the one bar, A's drains on it too, and no via1 on the gate
    fingers = nets.fingers[dummies:len(nets.fingers) - dummies]
    assert fingers == [gate] * len(pattern)
    assert nets.count("pc", gate) == len(pattern)
    assert nets.count("via1", gate) == 0
    inner = nets.diffusions[dummies:len(nets.diffusions) - dummies]
    names = {"DA": gate, "DB": drain, "S": source}
    assert inner == [names[net] for net in PAIR_NETS[pattern].split()]

    assert len(fet["dummy_gates"]) == len(fet["outer"]) == 2 * dummies
    if dummies:
        ends = [nets.of(pad) for pad in fet["outer"]]
        assert not set(ends + [nets.fingers[0], nets.fingers[-1]]) & {gate, drain, source}


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_diode_bar_clears_other_contacts(device):
    """the top bar's li, widened over A's drains, keeps li.3 from the li of every other contact"""
    cell = Cell("t")
    diode_pair(cell, device, 0.84, 0.5, "ABBA", True)
    contacts = [b for b in boxes(cell, "li") if b[3] == pytest.approx(0.84 - 0.06 + 0.08)]
    bar = max((b for b in boxes(cell, "li") if b[1] > 0.84), key=lambda b: b[2] - b[0])
    tied = [b for b in boxes(cell, "li") if b[1] == pytest.approx(0.84 - 0.06 + 0.08)]
    assert len(contacts) == 7 and len(tied) == 2
    for box in contacts:
        if not any(t[0] == box[0] for t in tied):
            assert bar[1] - box[3] >= 0.17 - 1e-9


def test_tied_drain_needs_top_bar():
    with pytest.raises(LayoutError, match="needs fingers on the top bar"):
        wired_strip(Cell("t"), "nfet_01v8", 840, 1000, ["bottom"] * 2, ["gate", "source", "down"], False, 0, 0)


@pytest.mark.parametrize("dummies", [False, True])
@pytest.mark.parametrize("pattern", ["ABBA", "BBABB", "ABA", "BAB", "AABBBAA"])
def test_mirror_ratio_is_the_patterns(pattern, dummies):
    cell = Cell("t")
    fet = mirror(cell, "nfet_01v8", 1.0, 2.0, pattern, dummies)
    nets = Nets(cell, 1.0)
    gate, source = nets.of(fet["gate"]), nets.of(fet["source"])
    drains = {letter: nets.of(fet["drain_" + letter.lower()]) for letter in "AB"}
    assert len({gate, source, *drains.values()}) == 4

    fingers = nets.fingers[dummies:len(nets.fingers) - dummies]
    assert fingers == [gate] * 2 * len(pattern)
    assert nets.count("pc", gate) == 2 * len(pattern)
    inner = nets.diffusions[dummies:len(nets.diffusions) - dummies]
    assert inner[::2] == [source] * (len(pattern) + 1)
    assert inner[1::2] == [drains[letter] for letter in pattern]

    # fingers beside a drain of each letter
    beside = {letter: sum(inner[k] == net or inner[k + 1] == net for k in range(len(fingers)))
              for letter, net in drains.items()}
    assert beside["B"] / beside["A"] == pattern.count("B") / pattern.count("A")
    assert len(fet["dummy_gates"]) == len(fet["outer"]) == 2 * dummies


@pytest.mark.parametrize("pattern, dummies, gates, right", [
    ("ABBA", False, 4, 3.37),
    ("ABBA", True, 6, 4.93),
    ("BBAAAABB", True, 10, 8.05),
])
def test_pair_fingers_and_dummies(pattern, dummies, gates, right):
    cell = Cell("t")
    pair = matched_pair(cell, "nfet_01v8", 0.5, 0.5, pattern, dummies)
    crossing = [b for b in boxes(cell, "poly") if b[1:4:2] == pytest.approx((-0.13, 0.63))]
    assert len(crossing) == gates
    assert boxes(cell, "ndiff") == [pytest.approx((0, 0, right, 0.5))]
    assert len(boxes(cell, "ndc")) == gates + 1
    assert len(boxes(cell, "pc")) == gates
    assert pair["well"] is None


@pytest.mark.parametrize("pattern, dummies, gates", [
    ("ABBA", True, 10),
    ("BBABB", False, 10),
    ("ABA", True, 8),
])
def test_mirror_fingers_and_dummies(pattern, dummies, gates):
    cell = Cell("t")
    fet = mirror(cell, "pfet_01v8", 1.0, 2.0, pattern, dummies)
    crossing = [b for b in boxes(cell, "poly") if b[1:4:2] == pytest.approx((-0.13, 1.13))]
    assert len(crossing) == gates
    assert len(boxes(cell, "pdc")) == gates + 1
    assert len(boxes(cell, "pc")) == gates
    assert fet["well"] == boxes(cell, "nwell")[0]


def test_pair_terminals_outside():
    """gate pads beyond everything else, drains on metal2 bars above and below"""
    cell = Cell("t")
    pair = matched_pair(cell, "pfet_01v8", 1.0, 1.0, "ABBA", True)
    assert pair["gate_a"][3] == pytest.approx(pair["bbox"][3])
    assert pair["gate_b"][1] == pytest.approx(pair["bbox"][1])
    assert pair["drain_a"][1] > 1.0 and pair["drain_b"][3] < 0
    assert pair["source"][1] > pair["dummy_gates"][0][3]
    assert pair["well"][1] < 0 < 1.0 < pair["well"][3]


def test_pair_b_outside_has_b_above():
    cell = Cell("t")
    pair = matched_pair(cell, "nfet_01v8", 0.5, 0.5, "BAAB")
    assert pair["gate_b"][1] > 0.5 > 0 > pair["gate_a"][3]


@pytest.mark.parametrize("kind", ["pair", "mirror"])
def test_matched_placed_anywhere(kind):
    """drawn at (x, y) into a cell that holds other shapes: the same shapes and terminals, moved"""
    draw = matched_pair if kind == "pair" else mirror
    here, there = Cell("t"), Cell("t")
    there.paint("metal1", -20, -20, 40, 40)
    near = draw(here, "pfet_01v8", 0.42, 0.15, "ABBA", True)
    far = draw(there, "pfet_01v8", 0.42, 0.15, "ABBA", True, x=1.5, y=-2.0)
    moved = [(s[0], s[1] + 1500, s[2] - 2000, s[3] + 1500, s[4] - 2000) for s in here.shapes]
    assert there.shapes[1:] == moved
    assert far["source"] == pytest.approx((near["source"][0] + 1.5, near["source"][1] - 2.0,
                                           near["source"][2] + 1.5, near["source"][3] - 2.0))


# matched pair and mirror: limits and refusals, one step past refused and the limit drawn

FETS = {"pair": matched_pair, "mirror": mirror, "diode": diode_pair}


@pytest.mark.parametrize("kind", FETS)
@pytest.mark.parametrize("device, width", [("pfet_01v8", 0.415), ("nfet_01v8", 0.415)])
def test_matched_width_below_kit(kind, device, width):
    with pytest.raises(LayoutError, match=f"{device} width {width} um is below"):
        FETS[kind](Cell("t"), device, width, 1.0)


@pytest.mark.parametrize("kind", FETS)
@pytest.mark.parametrize("device, width", [("pfet_01v8", 0.42), ("nfet_01v8", 0.42)])
def test_matched_width_at_kit(kind, device, width):
    FETS[kind](Cell("t"), device, width, 1.0)


@pytest.mark.parametrize("kind", FETS)
def test_matched_length_limit(kind):
    with pytest.raises(LayoutError, match=r"poly\.1a"):
        FETS[kind](Cell("t"), "nfet_01v8", 1.0, 0.145)
    FETS[kind](Cell("t"), "nfet_01v8", 1.0, 0.15)


@pytest.mark.parametrize("kind", FETS)
def test_matched_unknown_device(kind):
    with pytest.raises(LayoutError, match="unknown device 'nokit'"):
        FETS[kind](Cell("t"), "nokit", 1.0, 1.0)


@pytest.mark.parametrize("kind", FETS)
@pytest.mark.parametrize("pattern, message", [
    ("", "empty pattern"),
    ("ABCA", "letters other than A and B"),
    ("abba", "letters other than A and B"),
    (["A", "B", "B", "A"], "must be a string"),
    ("ABAB", "not a palindrome"),
    ("ABBAB", "not a palindrome"),
])
def test_matched_pattern_refused(kind, pattern, message):
    with pytest.raises(LayoutError, match=message):
        FETS[kind](Cell("t"), "nfet_01v8", 1.0, 1.0, pattern)


@pytest.mark.parametrize("kind", FETS)
def test_matched_dummies_must_be_bool(kind):
    with pytest.raises(LayoutError, match="dummies must be True or False"):
        FETS[kind](Cell("t"), "nfet_01v8", 1.0, 1.0, "ABBA", dummies=1)


@pytest.mark.parametrize("pattern, message", [
    ("A", "1 A and 0 B fingers"),
    ("AABAA", "4 A and 1 B fingers"),
    ("ABBBBA", "2 A and 4 B fingers"),
    ("ABABBABA", "cannot share one source"),
    ("BABAABAB", "cannot share one source"),
])
def test_pair_not_common_centroid(pattern, message):
    with pytest.raises(LayoutError, match=message):
        matched_pair(Cell("t"), "pfet_01v8", 1.0, 1.0, pattern)


@pytest.mark.parametrize("pattern, message", [
    ("AABAA", "4 A and 1 B fingers, so not 1:1"),
    ("ABBBBA", "2 A and 4 B fingers, so not 1:1"),
    ("ABABBABA", "cannot share one source"),
])
def test_diode_pair_refused(pattern, message):
    with pytest.raises(LayoutError, match=message):
        diode_pair(Cell("t"), "nfet_01v8", 1.0, 1.0, pattern)


@pytest.mark.parametrize("pattern", ["ABBA", "BAAB", "AABBBBAA", "ABBAABBA", "BAABBAAB"])
def test_pair_common_centroid_drawn(pattern):
    matched_pair(Cell("t"), "pfet_01v8", 1.0, 1.0, pattern)


@pytest.mark.parametrize("pattern, message", [("A", "no B"), ("AAA", "no B"), ("BB", "no A")])
def test_mirror_needs_both_letters(pattern, message):
    with pytest.raises(LayoutError, match=message):
        mirror(Cell("t"), "nfet_01v8", 1.0, 2.0, pattern)


@pytest.mark.parametrize("pattern", ["ABA", "BAB", "BBABB", "AABBBAA"])
def test_mirror_palindromes_drawn(pattern):
    mirror(Cell("t"), "nfet_01v8", 1.0, 2.0, pattern)


# test cells of the signoff grid

CASES = Path(__file__).parent / "cases" / "primitives"


def load(name):
    spec = importlib.util.spec_from_file_location(f"primitive_cases_{name}", CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(CASES))
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(CASES))
    return module


@pytest.mark.parametrize("fingers, dummies, nets", [
    (1, False, ["S", "D"]),
    (1, True, ["B", "S", "D", "B"]),
    (4, True, ["B", "S", "D", "S", "D", "S", "B"]),
])
def test_diffusion_nets(fingers, dummies, nets):
    assert load("grid").diffusion_nets(fingers, dummies) == nets


def test_schematic_is_current():
    assert (CASES / "primitives.spice").read_text() == load("schematic").text()


def test_configuration_lists_grid():
    config = tomllib.loads((CASES.parents[2] / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == list(load("grid").CELLS)


def test_cells_labelled_in_port_order():
    layout, grid = load("layout"), load("grid")
    for name in grid.CELLS:
        cell = layout.draw(name)
        assert [text for text, _, _, index in cell.labels if index] == list(grid.PORTS[name])


def test_mirror_bench_covers_grid():
    deck = (CASES / "mirrors.sp").read_text()
    grid = load("grid")
    instances = {line.split()[-1]: line.split()[0][1:] for line in deck.splitlines() if line.startswith("x")}
    assert set(instances) == set(grid.PAIRS) | set(grid.MIRRORS) | set(grid.DIODES)
    for name, spec in {**grid.MIRRORS, **grid.DIODES}.items():
        ratio = spec["pattern"].count("B") / spec["pattern"].count("A")
        sign = "" if spec["device"] == "pfet_01v8" else "-"
        case = deck.split(f"let ratio = {sign}i(v{instances[name]})/100n\n")[1].split("let ratio")[0]
        assert f"let error = (ratio/{ratio:g} - 1)*100" in case
        assert "echo \"mirror_ratio_err_pct = $&error\"" in case
    loop = next(line for line in deck.splitlines() if line.startswith("foreach cell"))
    assert loop.split()[2:] == [instances[name] for name in grid.PAIRS]


def test_unknown_test_cell():
    with pytest.raises(LayoutError, match="no test cell 'nokit'"):
        load("layout").draw("nokit")


def test_layout_main_exits_on_layout_error(monkeypatch, tmp_path):
    def broken():
        raise LayoutError("no room for the tail")

    monkeypatch.setattr(sys, "argv", [str(tmp_path / "comparator" / "layout.py"), "--out", str(tmp_path)])
    with pytest.raises(SystemExit, match="comparator: no room for the tail"):
        layout_main(broken, tmp_path)
