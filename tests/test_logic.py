import pytest

from primitives import Cell, LayoutError, inverter, nand, nor, switch
from primitives.logic import PIN_PITCH
from test_primitives import connect

N, P = (0.42, 0.15), (0.84, 0.25)


def draw(kind, *args, **options):
    cell = Cell("t")
    calls = {"inverter": inverter, "nand": nand, "nor": nor, "switch": switch}
    return cell, calls[kind](cell, *args, **options)


def nm(box):
    return tuple(round(v * 1000) for v in box)


class Nets:
    """nets of the legs over each strip and of each diffusion contact, left to right"""

    def __init__(self, cell, gate):
        shapes, find = connect(cell)
        self.shapes = shapes
        self.net = [find(k) for k in range(len(shapes))]
        self.names = {self.of(gate["output"]): "out", self.of(gate["vss"]): "vss", self.of(gate["vdd"]): "vdd"}
        for k, box in enumerate(gate["inputs"]):
            self.names[self.of(box)] = f"in{k}"
        assert len(self.names) == 3 + len(gate["inputs"])
        strips = {layer: [s for s in cell.shapes if s[0] == layer] for layer in ("ndiff", "pdiff")}
        self.legs, self.contacts = {}, {}
        for layer, contact in (("ndiff", "ndc"), ("pdiff", "pdc")):
            legs = [(s[1], k) for k, s in enumerate(shapes) if s[0] == "poly"
                    and any(s[1] < d[3] and d[1] < s[3] and s[2] < d[2] and d[4] > s[2] and s[4] > d[4]
                            for d in strips[layer])]
            self.legs[layer] = [self.name(k) for _, k in sorted(legs)]
            cuts = [(s[1], k) for k, s in enumerate(shapes) if s[0] == contact]
            self.contacts[layer] = [self.name(k) for _, k in sorted(cuts)]

    def name(self, k):
        return self.names.get(self.net[k], "other")

    def of(self, box, layer="metal1"):
        box = nm(box)
        found = {self.net[k] for k, s in enumerate(self.shapes) if s[0] == layer and s[1] < box[2]
                 and box[0] < s[3] and s[2] < box[3] and box[1] < s[4]}
        assert len(found) == 1, f"{layer} under {box} is on {len(found)} nets"
        return found.pop()


# limits: one step past is refused, the limit itself is drawn

CALLS = {
    "inverter": lambda n, p: ("inverter", n, p),
    "nand": lambda n, p: ("nand", 2, n, p),
    "nor": lambda n, p: ("nor", 3, n, p),
}


@pytest.mark.parametrize("kind", CALLS)
@pytest.mark.parametrize("device, width", [("nfet_01v8", 0.415), ("pfet_01v8", 0.415)])
def test_width_below_kit(kind, device, width):
    n, p = ((width, 0.15), P) if device == "nfet_01v8" else (N, (width, 0.25))
    with pytest.raises(LayoutError, match=f"{device} width {width} um is below"):
        draw(*CALLS[kind](n, p))


@pytest.mark.parametrize("kind", CALLS)
def test_width_at_kit(kind):
    draw(*CALLS[kind]((0.42, 0.15), (0.42, 0.25)))


@pytest.mark.parametrize("kind", CALLS)
def test_length_limit(kind):
    with pytest.raises(LayoutError, match=r"poly\.1a"):
        draw(*CALLS[kind]((0.42, 0.145), P))
    with pytest.raises(LayoutError, match=r"poly\.1a"):
        draw(*CALLS[kind](N, (0.84, 0.145)))
    draw(*CALLS[kind]((0.42, 0.15), (0.84, 0.15)))


def test_switch_width_below_kit():
    with pytest.raises(LayoutError, match="nfet_01v8 width 0.415 um is below"):
        draw("switch", (0.415, 0.15))
    draw("switch", (0.42, 0.15))


@pytest.mark.parametrize("nfet, pfet", [((0.42, 0.15, 0), P), (N, (0.84, 0.25, 0))])
def test_inverter_finger_count(nfet, pfet):
    with pytest.raises(LayoutError, match="finger count 0 is below one"):
        draw("inverter", nfet, pfet)
    draw("inverter", nfet[:2] + (1,), pfet[:2] + (1,))


def test_switch_finger_count():
    with pytest.raises(LayoutError, match="finger count 0 is below one"):
        draw("switch", N, 0)
    draw("switch", N, 1)


@pytest.mark.parametrize("kind", ["nand", "nor"])
def test_input_count(kind):
    with pytest.raises(LayoutError, match="at least two inputs, not 1"):
        draw(kind, 1, N, P)
    draw(kind, 2, N, P)


@pytest.mark.parametrize("kind", ["nand", "nor"])
@pytest.mark.parametrize("inputs", ["2", 2.0, True, None])
def test_input_count_garbled(kind, inputs):
    with pytest.raises(LayoutError, match="input count must be an integer"):
        draw(kind, inputs, N, P)


@pytest.mark.parametrize("kind", ["nand", "nor"])
def test_stack_takes_no_fingers(kind):
    with pytest.raises(LayoutError, match=r"nfet takes \(width, length\) in um"):
        draw(kind, 2, (0.42, 0.15, 2), P)


@pytest.mark.parametrize("room, message", [
    ((0.415, 0.84), "room of 0.415 um is narrower than the 0.42 um nfet_01v8"),
    ((0.84, 0.835), "room of 0.835 um is narrower than the 0.84 um pfet_01v8"),
])
def test_room_narrower_than_devices(room, message):
    with pytest.raises(LayoutError, match=message):
        draw("nand", 2, N, P, room=room)


@pytest.mark.parametrize("room", [(0.42, 0.84), (0.84, 1.26)])
def test_room_at_devices_drawn(room):
    draw("nand", 2, N, P, room=room)


@pytest.mark.parametrize("call", [
    lambda: draw("inverter", ("0.42", 0.15), P),
    lambda: draw("inverter", (0.42,), P),
    lambda: draw("inverter", 0.42, P),
    lambda: draw("inverter", N, None),
    lambda: draw("inverter", N, (0.84, 0.25, 2.0)),
    lambda: draw("inverter", (0.4225, 0.15), P),
    lambda: draw("nand", 2, N, P, room=(0.84,)),
    lambda: draw("nand", 2, N, P, room="wide"),
    lambda: draw("nand", 2, N, P, room=(0.84, "0.84")),
    lambda: draw("switch", N, 2.0),
])
def test_garbled(call):
    with pytest.raises(LayoutError):
        call()


# connectivity of what each gate draws

@pytest.mark.parametrize("inputs", [2, 3, 4])
def test_nand_stack_order(inputs):
    cell, gate = draw("nand", inputs, N, P)
    nets = Nets(cell, gate)
    order = [f"in{k}" for k in range(inputs)]
    assert nets.legs["ndiff"] == order and nets.legs["pdiff"] == order
    assert nets.contacts["ndiff"] == ["out", "vss"]
    assert nets.contacts["pdiff"] == ["out" if k % 2 == 0 else "vdd" for k in range(inputs + 1)]


@pytest.mark.parametrize("inputs", [2, 3])
def test_nor_stack_order(inputs):
    cell, gate = draw("nor", inputs, N, P)
    nets = Nets(cell, gate)
    order = [f"in{k}" for k in range(inputs)]
    assert nets.legs["ndiff"] == order and nets.legs["pdiff"] == order
    assert nets.contacts["ndiff"] == ["out" if k % 2 == 0 else "vss" for k in range(inputs + 1)]
    assert nets.contacts["pdiff"] == ["out", "vdd"]


@pytest.mark.parametrize("nfet, pfet, n_contacts, p_contacts", [
    ((0.42, 5.8), (0.63, 0.25, 2), ["out", "vss"], ["out", "vdd", "out"]),
    ((0.84, 0.15, 3), (0.42, 4.0), ["out", "vss", "out", "vss"], ["out", "vdd"]),
    ((0.84, 0.15), (0.84, 0.25, 2), ["out", "vss"], ["out", "vdd", "out"]),
])
def test_inverter_fingers_on_one_input(nfet, pfet, n_contacts, p_contacts):
    cell, gate = draw("inverter", nfet, pfet)
    nets = Nets(cell, gate)
    counts = [size[2] if len(size) == 3 else 1 for size in (nfet, pfet)]
    assert nets.legs["ndiff"] == ["in0"] * counts[0] and nets.legs["pdiff"] == ["in0"] * counts[1]
    assert nets.contacts["ndiff"] == n_contacts and nets.contacts["pdiff"] == p_contacts


@pytest.mark.parametrize("fingers, contacts", [
    (1, ["out", "vss"]), (2, ["vss", "out", "vss"]), (3, ["out", "vss", "out", "vss"]),
])
def test_switch_drains_inside_for_even_counts(fingers, contacts):
    cell, gate = draw("switch", (0.63, 0.15), fingers)
    nets = Nets(cell, gate)
    assert nets.legs["ndiff"] == ["in0"] * fingers
    assert nets.contacts["ndiff"] == contacts and nets.contacts["pdiff"] == []


# pins and frame

@pytest.mark.parametrize("kind, args", [
    ("inverter", (N, P)), ("inverter", ((0.42, 5.8), (0.63, 0.25, 2))), ("nand", (3, N, P)), ("nor", (2, N, P)),
    ("nand", (2, (0.42, 1.0), (0.42, 0.25))), ("nor", (2, (0.42, 0.25), (0.42, 1.0))), ("switch", ((0.63, 0.15), 2)),
])
def test_pins_in_one_row_a_via_pitch_apart(kind, args):
    _, gate = draw(kind, *args)
    pins = sorted([gate["output"]] + gate["inputs"])
    assert len({(pin[1], pin[3]) for pin in pins}) == 1
    centres = [round((pin[0] + pin[2]) * 500) for pin in pins]
    assert min(b - a for a, b in zip(centres, centres[1:])) >= round(PIN_PITCH)
    frame = gate["bbox"]
    assert frame[0] <= pins[0][0] and pins[-1][2] <= frame[2]


def test_output_leftmost_and_mirrored_rightmost():
    _, gate = draw("nand", 3, N, P)
    assert gate["output"][0] < min(pin[0] for pin in gate["inputs"])
    _, mirrored = draw("nand", 3, N, P, x=gate["bbox"][2], mirror_x=True)
    assert mirrored["output"][2] > max(pin[2] for pin in mirrored["inputs"])
    assert mirrored["bbox"] == pytest.approx(gate["bbox"])


def test_one_room_one_frame():
    """gates drawn with one room share rails, gap and pin height whatever their own widths"""
    room = (0.84, 1.26)
    frames = [draw(*args, room=room)[1] for args in
              (("inverter", N, P), ("nand", 2, (0.84, 0.15), (0.42, 0.25)), ("switch", (0.63, 0.15), 2))]
    for key in ("vss", "vdd"):
        assert len({(f[key][1], f[key][3]) for f in frames}) == 1
    assert len({f["output"][1] for f in frames}) == 1
    assert len({f["bbox"][3] for f in frames}) == 1


def test_wider_room_raises_gap_and_rail():
    _, own = draw("inverter", N, P)
    _, wide = draw("inverter", N, P, room=(0.84, 1.26))
    assert wide["output"][1] - own["output"][1] == pytest.approx(0.42)
    assert wide["vdd"][1] - own["vdd"][1] == pytest.approx(0.84)


def test_well_over_pfets_and_vdd_rail():
    cell, gate = draw("inverter", N, P)
    well = gate["well"]
    vdd, vss = gate["vdd"], gate["vss"]
    assert well[1] > vss[3] and well[3] > vdd[3]
    assert well[0] < gate["bbox"][0] and well[2] > gate["bbox"][2]
