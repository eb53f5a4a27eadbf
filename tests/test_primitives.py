import importlib.util
import sys
import tomllib
from pathlib import Path

import pytest

from primitives import Cell, LayoutError, guard_ring, injector_strip, mosfet
from primitives.devices import gate_head, head_width, well


def boxes(cell, layer):
    return [tuple(v / 1000 for v in shape[1:]) for shape in cell.shapes if shape[0] == layer]


def strip(widths=(0.42, 0.42, 0.42), length=0.5, **options):
    cell = Cell("t")
    return cell, injector_strip(cell, widths, length, **options)


# limits: one step past is refused, the limit itself is drawn

@pytest.mark.parametrize("device, width", [("pfet_01v8", 0.415), ("nfet_01v8", 0.355)])
def test_width_below_kit(device, width):
    with pytest.raises(LayoutError, match=f"{device} width {width} um is below"):
        mosfet(Cell("t"), device, width, 0.5)


@pytest.mark.parametrize("device, width", [("pfet_01v8", 0.42), ("nfet_01v8", 0.36)])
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


def test_unknown_test_cell():
    with pytest.raises(LayoutError, match="no test cell 'nokit'"):
        load("layout").draw("nokit")
