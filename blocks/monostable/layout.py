import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from primitives import Cell, LayoutError, drawn, inverter, layout_main, nand, nor, place, switch  # noqa: E402
from primitives.devices import VIA, VIA_EXTRA, rule  # noqa: E402
from primitives.magic import to_nm, to_um  # noqa: E402

# retuned after extraction
RESISTOR_LENGTH = 35.7
FILL_DELAY_LENGTH = 4.4
DETECTOR_LENGTH = 5.8

RESISTOR_WIDTH = 0.35
MIM_UNIT = 3.5

# schematic sizes (W, L) in um; a third number is a finger count
LOGIC_N = (0.42, 0.15)
LOGIC_P = (0.84, 0.25)
DRIVER_N = (0.84, 0.15)
DRIVER_P = (0.84, 0.25, 2)
ROOM = (0.84, 0.84)

# gates by row, left to right: name, kind, sizes, input nets (a stack's from the output), output net, and
# whether the gate is mirrored so that its output lies at its right end
ROW_A = (
    ("xmr", "switch", ((0.63, 0.15), 2), ("RDb",), "T", False),
    ("xmr_ready", "inverter", ((0.84, 0.15), (0.42, 0.5)), ("T",), "READY", True),
    ("xma", "inverter", ((0.42, 1.0), (0.42, 1.0)), ("T",), "DAb", False),
    ("xmb", "inverter", ((0.42, DETECTOR_LENGTH), (0.63, 0.25, 2)), ("T",), "DBb", False),
    ("xp", "inverter", (LOGIC_N, LOGIC_P), ("PD",), "PDb", True),
    ("xr", "nand", (2, LOGIC_N, LOGIC_P), ("RUN", "D2"), "RDb", False),
    ("xd1", "inverter", ((0.42, FILL_DELAY_LENGTH), LOGIC_P), ("RUN",), "D1", True),
)
ROW_B = (
    ("xd", "inverter", (LOGIC_N, LOGIC_P), ("RDb",), "DRV", False),
    ("xs", "nand", (3, LOGIC_N, LOGIC_P), ("START", "READY", "PDb"), "Sb", True),
    ("xy", "nor", (2, LOGIC_N, LOGIC_P), ("X", "DAb"), "Y", True),
    ("xc", "inverter", (LOGIC_N, LOGIC_P), ("Y",), "CNT", False),
    ("xt", "inverter", (DRIVER_N, DRIVER_P), ("Y",), "PHI2", False),
    ("xx", "nand", (3, LOGIC_N, LOGIC_P), ("RUN", "DBb", "PDb"), "X", True),
    ("xl", "nand", (2, LOGIC_N, LOGIC_P), ("Sb", "X"), "RUN", True),
    ("xb", "inverter", (LOGIC_N, LOGIC_P), ("FIREb",), "START", False),
    ("xi", "inverter", (LOGIC_N, LOGIC_P), ("FIRE",), "FIREb", True),
    ("xf", "nand", (2, LOGIC_N, LOGIC_P), ("RUN", "RDb"), "P1b", False),
    ("xo", "inverter", (DRIVER_N, DRIVER_P), ("P1b",), "PHI1", False),
    ("xd2", "inverter", ((0.84, 0.15), (0.42, 4.0)), ("D1",), "D2", False),
)
KINDS = {"inverter": inverter, "nand": nand, "nor": nor, "switch": switch}

# T and DRV stay out of the channel: T on metal2 over row A's pfets, DRV under row B's pins
LOCAL = ("T", "DRV")
PORTS = ("FIRE", "PD", "PHI1", "PHI2", "CNT", "VDD", "VSS")

SPACE = rule("met1.2")
TRACK = VIA
TRACK_PITCH = TRACK + SPACE
STUB = 140  # met2.1
PIN_PITCH = VIA + SPACE
FREE_LEVELS = (3, 4)
PAD = 290
STRAP_SPACE = 400
RESISTOR_SPACE = 1000


def nm(box):
    return tuple(to_nm(v) for v in box)


def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


class Layout:
    """the monostable cell in nm; boxes are (x0, y0, x1, y1)"""

    def __init__(self, name):
        self.cell = Cell(name)

    def paint(self, layer, x0, y0, x1, y1):
        self.cell.paint_nm(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def put(self, draw, *args, x=0, y=0, mirror_x=False, mirror_y=False, **kwargs):
        scratch, terminals = drawn(draw, *args, **kwargs)
        moved = place(self.cell, scratch, terminals, x / 1000, y / 1000, mirror_x, mirror_y)
        return {key: value if value is None else [nm(v) for v in value] if isinstance(value, list) else nm(value)
                for key, value in moved.items()}

    def via(self, cx, cy, along="y"):
        """via1 centred at (cx, cy) with its metal1 and metal2; returns the metal box"""
        grow_x, grow_y = (0, VIA_EXTRA) if along == "y" else (VIA_EXTRA, 0)
        half = VIA // 2
        self.paint("via1", cx - half, cy - half, cx + half, cy + half)
        box = (cx - half - grow_x, cy - half - grow_y, cx + half + grow_x, cy + half + grow_y)
        self.paint("metal1", *box)
        self.paint("metal2", *box)
        return box

    def label(self, text, layer, box, port=True):
        self.cell.label(text, layer, to_um(box), port=port)


def place_row(lay, row, x, y):
    """gates abutted from x; returns each gate's terminals and the pins as (x, net, box)"""
    gates, pins = {}, []
    for name, kind, args, inputs, output, mirrored in row:
        width = to_nm(drawn(KINDS[kind], *args, room=ROOM)[1]["bbox"][2])
        gate = lay.put(KINDS[kind], *args, room=ROOM, x=x + width * mirrored, y=y, mirror_x=mirrored)
        if len(gate["inputs"]) != len(inputs):
            raise LayoutError(f"{name}: the {kind} has {len(gate['inputs'])} inputs, the table {len(inputs)}")
        gates[name] = gate
        for net, box in zip(inputs + (output,), gate["inputs"] + [gate["output"]]):
            pins.append((centre(box)[0], net, box))
        x = gate["bbox"][2]
    return gates, pins


def spans_of(nets, half):
    return {net: (min(x for x, _ in found) - half, max(x for x, _ in found) + half) for net, found in nets.items()}


def left_edge(nets, spans, below, limit=None):
    """tracks by the left-edge rule, track 0 first; below[net] holds the nets that must take an earlier
    track. Returns {net: track} and the count; a net that finds no place before limit is left out."""
    tracks, track = {}, 0
    while len(tracks) < len(nets) and (limit is None or track < limit):
        ready = sorted((net for net in nets if net not in tracks and below[net] <= set(tracks)),
                       key=lambda net: spans[net][0])
        if not ready:
            left = sorted(set(nets) - set(tracks))
            raise LayoutError(f"the constraints form a cycle among {', '.join(left)}")
        end = None
        for net in ready:
            if end is None or spans[net][0] >= end + SPACE:
                tracks[net] = track
                end = spans[net][1]
        track += 1
    return tracks, track


def free_side(pins, levels, reserved):
    """metal2 tracks on the side of a row away from the channel, for nets whose pins are all in that row;
    a net whose stub would cross another's track takes a track nearer the pins. Nets in a cycle and nets
    past the last level are returned for the channel."""
    half = VIA // 2
    spans = spans_of(pins, half)
    crossing = {net: set() for net in pins}
    for a, found in pins.items():
        for b in pins:
            if a != b and any(x + half + SPACE > spans[b][0] and x - half - SPACE < spans[b][1] for x, _ in found):
                crossing[b].add(a)

    # cycles: the longer of two nets that cross each other goes to the channel
    nets = set(pins)
    for a in sorted(pins, key=lambda net: spans[net][0] - spans[net][1]):
        if a in nets and any(a in crossing[b] and b in crossing[a] for b in nets if b != a):
            if a not in reserved:
                nets.discard(a)
    below = {net: crossing[net] & nets for net in nets}
    try:
        tracks, _ = left_edge(nets, spans, below, levels)
    except LayoutError:
        tracks = {}
    missing = nets - set(tracks)
    if missing & set(reserved):
        raise LayoutError(f"no free-side track for {', '.join(sorted(missing & set(reserved)))}")
    return tracks, spans, sorted(set(pins) - set(tracks))


def channel(pins):
    """channel nets on metal1 tracks, track 0 the highest; an upper and a lower pin of two nets closer
    than a via pitch put the upper pin's net on a higher track"""
    half = VIA // 2 + VIA_EXTRA
    spans = spans_of(pins, half)
    below = {net: set() for net in pins}
    for a, found_a in pins.items():
        for b, found_b in pins.items():
            if a != b and any(side_a == "upper" and side_b == "lower" and abs(xa - xb) < PIN_PITCH
                              for xa, side_a in found_a for xb, side_b in found_b):
                below[b].add(a)
    tracks, count = left_edge(set(pins), spans, below)
    return tracks, count, spans


def route(upper, lower, extra):
    """free sides first, the channel for the rest; extra adds points (x) to the local nets"""
    by_net = {}
    for side, group in (("upper", upper), ("lower", lower)):
        for x, net, _ in group:
            by_net.setdefault(net, []).append((x, side))
    for net, points in extra.items():
        by_net.setdefault(net, []).extend(points)
    single = {net: found for net, found in by_net.items() if len(found) > 1}
    sides = {}
    rest = {}
    for side, levels in (("upper", FREE_LEVELS[0]), ("lower", FREE_LEVELS[1])):
        own = {net: found for net, found in single.items() if {s for _, s in found} == {side}}
        reserved = [net for net in LOCAL if net in own]
        sides[side] = free_side(own, levels, reserved)
        for net in sides[side][2]:
            rest[net] = own[net]
    rest.update({net: found for net, found in single.items() if len({s for _, s in found}) > 1})
    return sides, channel(rest)


def draw_channel(lay, upper, lower, tracks, spans, top):
    """metal1 tracks under top, metal2 stubs from the pins with a via1 onto each track"""
    boxes = {}
    for net, track in tracks.items():
        high = top - SPACE - track * TRACK_PITCH
        box = (spans[net][0], high - TRACK, spans[net][1], high)
        lay.paint("metal1", *box)
        boxes[net] = box
    landings = {}
    for side, group in (("upper", upper), ("lower", lower)):
        for x, net, pin in group:
            if net not in tracks:
                continue
            y = boxes[net][1] + TRACK // 2
            if side == "upper":
                lay.paint("metal2", x - STUB // 2, y, x + STUB // 2, pin[1])
            else:
                lay.paint("metal2", x - STUB // 2, pin[3], x + STUB // 2, y)
            landings.setdefault(net, []).append(x)

    # landings of one net closer than a via and its spacing share their metal2, and one via where they crowd
    for net, xs in landings.items():
        y = boxes[net][1] + TRACK // 2
        last = None
        for x in sorted(xs):
            if last is not None and x - last < VIA + 2 * VIA_EXTRA + SPACE:
                lay.paint("metal2", last, y - TRACK // 2, x, y + TRACK // 2)
                if x - last < VIA + VIA_EXTRA * 2:
                    continue
            lay.via(x, y, along="x")
            last = x
    return boxes


def draw_free_side(lay, pins, tracks, spans, sign):
    """metal2 tracks beyond the pins' pads, away from the channel (sign +1 above the row, -1 below), and
    metal2 stubs from the pads; returns the track boxes"""
    boxes = {}
    pads = [pin for _, net, pin in pins if net in tracks]
    if not pads:
        return boxes
    edge = pads[0][3] if sign > 0 else pads[0][1]
    for net, level in tracks.items():
        near = edge + sign * (SPACE + level * TRACK_PITCH)
        box = (spans[net][0], min(near, near + sign * TRACK), spans[net][1], max(near, near + sign * TRACK))
        lay.paint("metal2", *box)
        boxes[net] = box
    for x, net, pin in pins:
        if net in tracks:
            if sign > 0:
                lay.paint("metal2", pin[0], pin[3], pin[2], boxes[net][1])
            else:
                lay.paint("metal2", pin[0], boxes[net][3], pin[2], pin[1])
    return boxes


def draw(name="monostable"):
    lay = Layout(name)

    # row B on the bottom edge, the channel over it, row A over the channel
    height = to_nm(drawn(inverter, LOGIC_N, LOGIC_P, room=ROOM)[1]["bbox"][3])
    left = RESISTOR_SPACE
    gates_b, pins_b = place_row(lay, ROW_B, left, 0)
    extra = {"T": [(left - RESISTOR_SPACE // 2, "upper")], "DRV": [(left - RESISTOR_SPACE // 2, "lower")]}
    sides, (tracks, count, spans) = route(place_row(Layout("probe"), ROW_A, left, 0)[1], pins_b, extra)
    row_a = height + SPACE + count * TRACK_PITCH
    gates_a, pins_a = place_row(lay, ROW_A, left, row_a)
    channel = draw_channel(lay, pins_a, pins_b, tracks, spans, row_a)
    upper = draw_free_side(lay, pins_a, sides["upper"][0], sides["upper"][1], 1)
    lower = draw_free_side(lay, pins_b, sides["lower"][0], sides["lower"][1], -1)

    # row A's rails run on to the right edge; straps on metal2 join the rails beside the channel
    end_a = max(gate["bbox"][2] for gate in gates_a.values())
    right = max(gate["bbox"][2] for gate in gates_b.values())
    top = row_a + height
    vss_a = (left, row_a, right, row_a + PAD)
    vdd_a = (left, top - PAD, right, top)
    vdd_b = (left, height - PAD, right, height)
    vss_b = (left, 0, right, PAD)
    for rail in (vss_a, vdd_a):
        lay.paint("metal1", *rail)
    straps = {}
    for net, x, low, high in (("VDD", end_a + STRAP_SPACE, vdd_b, vdd_a),
                              ("VSS", end_a + 2 * STRAP_SPACE + VIA, vss_b, vss_a)):
        cx = x + VIA // 2
        bottom = lay.via(cx, (low[1] + low[3]) // 2)
        upper_via = lay.via(cx, (high[1] + high[3]) // 2)
        lay.paint("metal2", bottom[0], bottom[1], bottom[2], upper_via[3])
        straps[net] = (bottom[0], bottom[1], bottom[2], upper_via[3])
    if straps["VSS"][2] > right:
        raise LayoutError("the supply straps do not fit beside row A")

    # labels
    nets = {}
    for x, net, box in pins_a + pins_b:
        nets.setdefault(net, box)
    for port in PORTS[:5]:
        lay.label(port, "metal1", nets[port])
    lay.label("VDD", "metal1", gates_a[ROW_A[0][0]]["vdd"])
    lay.label("VSS", "metal1", gates_b[ROW_B[0][0]]["vss"])
    lay.label("T", "metal2", upper["T"], port=False)
    lay.label("RUN", "metal1", channel["RUN"], port=False)
    lay.label("DRV", "metal2", lower["DRV"], port=False)
    return lay.cell


if __name__ == "__main__":
    layout_main(draw, ROOT)
