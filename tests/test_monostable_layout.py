import importlib.util
import re
import sys
from pathlib import Path

import pytest

from primitives import LayoutError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "blocks/monostable/layout.py"
SYMBOL = ROOT / "blocks/monostable/monostable.sym"

# the schematic's MOS devices, fingers merged; the resistor and the MiM array come on top
MOS_DEVICES = 57


def load(text=None, name="monostable_layout"):
    """the layout script as a module, from its file or from patched text"""
    spec = importlib.util.spec_from_file_location(name, SCRIPT)
    module = importlib.util.module_from_spec(spec)
    if text is None:
        spec.loader.exec_module(module)
    else:
        exec(compile(text, str(SCRIPT), "exec"), module.__dict__)
    return module


@pytest.fixture(scope="module")
def layout():
    return load()


@pytest.fixture(scope="module")
def cell(layout):
    return layout.draw()


def test_ports_in_symbol_order(cell):
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", SYMBOL.read_text(), re.M)
    ports = [text for text, _, _, index in sorted((l for l in cell.labels if l[3]), key=lambda l: l[3])]
    assert ports == pins == ["FIRE", "PD", "PHI1", "PHI2", "CNT", "VDD", "VSS"]
    assert all(layer.startswith("metal") for _, layer, _, index in cell.labels if index)


def test_internal_nets_labelled(cell):
    internal = {text: layer for text, layer, _, index in cell.labels if index is None}
    assert set(internal) == {"T", "RUN", "DRV", "F", "FD"}
    assert all(layer.startswith("metal") for layer in internal.values())


def test_resistor_ends_stay_out_of_the_channel(layout, cell):
    """the channel is metal1, row A's free side metal2"""
    internal = {text: layer for text, layer, _, index in cell.labels if index is None}
    assert all(internal[net] == "metal2" for net in layout.LOCAL)


def test_tables_are_one_netlist(layout):
    """every input is driven by one gate or is an input port, no output is driven twice, and the gates
    hold the schematic's MOS devices"""
    rows = layout.ROW_A + layout.ROW_B
    outputs = [row[4] for row in rows]
    assert len(outputs) == len(set(outputs))
    driven = set(outputs) | {"FIRE", "PD"}
    assert {net for row in rows for net in row[3]} <= driven
    count = {"inverter": lambda args: 2, "switch": lambda args: 1, "capacitor": lambda args: 1,
             "nand": lambda args: 2 * args[0], "nor": lambda args: 2 * args[0]}
    assert sum(count[row[1]](row[2]) for row in rows) == MOS_DEVICES


def test_retuned_sizes_at_the_top():
    text = SCRIPT.read_text()
    constants = re.findall(r"^([A-Z_]+) = ([0-9.]+)$", text, re.M)[:3]
    assert [name for name, _ in constants] == ["RESISTOR_LENGTH", "FILL_RESISTOR_LENGTH", "DETECTOR_LENGTH"]


def patched(name, value):
    """the script with one constant's line changed, which must occur exactly once"""
    text = SCRIPT.read_text()
    line = re.compile(rf"^{name} = [0-9.]+$", re.M)
    assert len(line.findall(text)) == 1
    return line.sub(f"{name} = {value}", text)


def test_wrong_edge_patch_is_one_line():
    text = SCRIPT.read_text()
    assert text.count('("START", "READY", "PDb")') == 1
    module = load(text.replace('("START", "READY", "PDb")', '("FIREb", "READY", "PDb")'), "monostable_patched")
    cell = module.draw()
    assert [text for text, _, _, index in cell.labels if index] == list(module.PORTS)


@pytest.mark.parametrize("name, value", [
    ("RESISTOR_LENGTH", 120.0),
    ("RESISTOR_LENGTH", 10.0),
    ("FILL_RESISTOR_LENGTH", 60.0),
    ("FILL_RESISTOR_LENGTH", 5.0),
    ("DETECTOR_LENGTH", 7.0),
    ("DETECTOR_LENGTH", 2.0),
])
def test_patched_scripts_still_route(name, value):
    module = load(patched(name, value), "monostable_patched")
    cell = module.draw()
    assert [text for text, _, _, index in cell.labels if index] == list(module.PORTS)


def test_resistor_too_long_for_the_legs_refused(layout):
    with pytest.raises(LayoutError, match="needs more than 40 legs"):
        layout.resistor_legs(400.0, 8000)
    assert layout.resistor_legs(layout.RESISTOR_LENGTH, 8000) % 2 == 0


def test_capacitor_drains_on_vss(layout):
    cell = layout.Layout("t")
    gate = cell.put(layout.capacitor, (0.5, 2.0), 4, room=layout.ROOM)
    out, rail = gate["output"], gate["vss"]
    column = [box for layer, *box in cell.cell.shapes if layer == "metal1" and box[0] == out[0] and box[2] == out[2]]
    assert any(box[1] <= rail[3] and box[3] >= out[3] for box in column)


def test_wrong_edge_moves_the_start_input_to_fireb(layout):
    text = SCRIPT.read_text().replace('("START", "READY", "PDb")', '("FIREb", "READY", "PDb")')
    module = load(text, "monostable_wrong_edge")
    pins_a = module.place_row(module.Layout("probe"), module.ROW_A, 0, 0)[1]
    pins_b = module.place_row(module.Layout("probe"), module.ROW_B, 0, 0)[1]
    assert sum(net == "FIREb" for _, net, _ in pins_a + pins_b) == 3
    assert sum(net == "START" for _, net, _ in pins_a + pins_b) == 1
    sides, (tracks, _, _) = module.route(pins_a, pins_b, {})
    routed = set(tracks) | {net for found in sides.values() for net in found[0]}
    assert "FIREb" in routed and "START" not in routed


# the routers

def test_left_edge_packs_and_orders(layout):
    spans = {"a": (0, 1000), "b": (1140, 2000), "c": (500, 1500)}
    tracks, count = layout.left_edge(set(spans), spans, {"a": set(), "b": set(), "c": set()})
    assert tracks == {"a": 0, "b": 0, "c": 1} and count == 2
    tracks, _ = layout.left_edge(set(spans), spans, {"a": {"c"}, "b": set(), "c": set()})
    assert tracks["c"] < tracks["a"]


def test_left_edge_refuses_a_cycle(layout):
    spans = {"a": (0, 1000), "b": (2000, 3000)}
    with pytest.raises(LayoutError, match="cycle among a, b"):
        layout.left_edge({"a", "b"}, spans, {"a": {"b"}, "b": {"a"}})


def test_left_edge_spacing_limit(layout):
    spans = {"a": (0, 1000), "b": (1139, 2000)}
    tracks, count = layout.left_edge({"a", "b"}, spans, {"a": set(), "b": set()})
    assert count == 2
    spans["b"] = (1140, 2000)
    assert layout.left_edge({"a", "b"}, spans, {"a": set(), "b": set()})[1] == 1


@pytest.mark.parametrize("short, long", [("a", "b"), ("b", "a")])
def test_free_side_sends_the_longer_of_two_binding_nets_away(layout, short, long):
    points = {short: [(1000, "pin"), (3000, "pin")], long: [(2000, "pin"), (6000, "pin")]}
    tracks, _, rest = layout.free_side(points, 3, [])
    assert set(tracks) == {short} and rest == [long]


def test_free_side_far_stub_takes_the_farther_track(layout):
    points = {"T": [(-1000, "far"), (2000, "pin")], "DRV": [(-5000, "far"), (500, "pin")]}
    tracks, _, rest = layout.free_side(points, 3, ["T", "DRV"])
    assert tracks == {"DRV": 0, "T": 1} and rest == []


def test_free_side_levels_run_out(layout):
    points = {"a": [(0, "pin"), (10000, "pin")], "b": [(2000, "pin"), (8000, "pin")],
              "c": [(4000, "pin"), (6000, "pin")]}
    assert layout.free_side(points, 3, [])[0] == {"c": 0, "b": 1, "a": 2}
    tracks, _, rest = layout.free_side(points, 2, [])
    assert tracks == {"c": 0, "b": 1} and rest == ["a"]
    with pytest.raises(LayoutError, match="no free-side track for a"):
        layout.free_side(points, 2, ["a", "b", "c"])


@pytest.mark.parametrize("gap, ordered", [(399, True), (400, False)])
def test_channel_puts_the_upper_pin_first(layout, gap, ordered):
    pins = {"up": [(1000, "upper"), (5000, "lower")], "down": [(1000 + gap, "lower"), (6000, "upper")]}
    tracks, count, _ = layout.channel(pins)
    if ordered:
        assert tracks["up"] < tracks["down"]
    assert count == 2


def test_channel_constraint_both_orders(layout):
    pins = {"up": [(3000, "upper"), (500, "lower")], "down": [(2700, "lower"), (6000, "upper")]}
    tracks, _, _ = layout.channel(pins)
    assert tracks["up"] < tracks["down"]


@pytest.mark.parametrize("track, pins", [((0, 9800, 275, 10060), []),
                                         ((0, 9800, 20000, 10060), list(range(-20000, 40000, 300)))])
def test_array_without_a_landing_refused(layout, track, pins):
    with pytest.raises(LayoutError, match="no place on T's track"):
        layout.place_array(layout.Layout("t"), 10000, track, pins, [])


def test_array_ground_drop_crosses_no_track(layout):
    """a track below the pads counts, and so does T's own: a drop inside its span would short the plates"""
    track = (0, 9800, 8000, 10060)
    with pytest.raises(LayoutError, match="no place on T's track"):
        layout.place_array(layout.Layout("t"), 10000, track, [], [(0, 2000, 20000, 2260)])
    with pytest.raises(LayoutError, match="no place on T's track"):
        layout.place_array(layout.Layout("t"), 10000, (0, 9800, 10000, 10060), [], [(10140, 2000, 30000, 2260)])
    layout.place_array(layout.Layout("t"), 10000, track, [], [])


@pytest.mark.parametrize("gap, moved", [(139, True), (140, False)])
def test_array_plate_clears_a_track_at_its_height(layout, gap, moved):
    """another track level with the top plate's pad, ending just short of the pad's first place"""
    track = (0, 9800, 8000, 10060)
    first = layout.place_array(layout.Layout("probe"), 10000, track, [], [])[0]
    other = (-4000, 9400, first[0] - gap, 9660)
    plate, _ = layout.place_array(layout.Layout("t"), 10000, track, [], [other])
    assert (plate[0] > first[0]) == moved


def test_array_lands_on_t(layout):
    plate, ground = layout.place_array(layout.Layout("t"), 10000, (0, 9800, 20000, 10060), [], [])
    assert plate[0] >= 0 and plate[3] == ground[3] == 10000 and ground[0] > plate[2]


def gates(*nets):
    """rows of plain inverters, each given as (input, output)"""
    return tuple((f"x{k}", "inverter", ((0.42, 0.15), (0.84, 0.25)), (a,), b, False) for k, (a, b) in enumerate(nets))


def test_align_slides_the_shorter_row_in_both_orders(layout):
    short, long = gates(("Q", "P")), gates(("P", "Q"), ("Q", "R"), ("R", "S"))
    (offset_short, zero), count = layout.align(short, long)
    assert zero == 0 and offset_short > 0
    (zero, offset_short_again), count_again = layout.align(long, short)
    assert zero == 0 and offset_short_again == offset_short and count_again == count


def test_align_refuses_rows_that_route_nowhere(layout):
    """two crossing nets over one another in rows of one width: each must take the higher track"""
    with pytest.raises(LayoutError, match="route at no offset"):
        layout.align(gates(("Q", "P")), gates(("P", "Q")))
