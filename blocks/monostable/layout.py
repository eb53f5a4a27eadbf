import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from primitives import Board, LayoutError, drawn, inverter, layout_main, mim_array, nand, nor, switch  # noqa: E402
from primitives import xhigh_resistor  # noqa: E402
from primitives.devices import PAD, VIA, VIA_EXTRA, rule  # noqa: E402
from primitives.logic import EDGE  # noqa: E402
from primitives.passives import GAP as LEG_GAP  # noqa: E402
from primitives.magic import to_nm  # noqa: E402

# retuned after extraction
RESISTOR_LENGTH = 25.2
FILL_RESISTOR_LENGTH = 15.9
DETECTOR_LENGTH = 4.9

RESISTOR_WIDTH = 0.35
MIM_UNIT = 3.5

# schematic sizes (W, L) in um; a third number is a finger count, and fingers of a device share its W
LOGIC_N = (0.42, 0.15)
LOGIC_P = (0.84, 0.25)
STACK_N = (0.84, 0.15)
DRIVER_N = (0.84, 0.15)
DRIVER_P = (0.84, 0.25, 2)
ROOM = (0.84, 0.84)

# gates by row, left to right, each named after its nfet: kind, sizes, input nets (a stack's from the
# output), output net, and whether it is mirrored so that its output lies at its right end
ROW_A = (
    ("xgn", "inverter", (LOGIC_N, LOGIC_P), ("D1",), "FD", False),
    ("xfr", "switch", (STACK_N, 1), ("D1",), "F", False),
    ("xd2n", "inverter", ((0.84, 0.3), (0.84, 0.5, 2)), ("F",), "D2", True),
    ("xcf", "capacitor", ((0.5, 2.0), 4), ("F",), "VSS", False),
    ("xrn", "nor", (2, LOGIC_N, LOGIC_P), ("D1", "D2"), "DRV", True),
    ("xdn", "inverter", (DRIVER_N, LOGIC_P), ("DRV",), "RDb", True),
    ("xmr", "switch", ((0.5, 0.15), 4), ("RDb",), "T", False),
    ("xmrn", "inverter", ((0.63, 0.15, 2), (0.84, 0.25)), ("T",), "READY", True),
    ("xman", "inverter", ((0.42, 1.0), (0.42, 1.0)), ("T",), "DAb", True),
    ("xmbn", "inverter", ((0.42, DETECTOR_LENGTH), (0.63, 0.25, 2)), ("T",), "DBb", False),
)
ROW_B = (
    ("xtn", "inverter", (DRIVER_N, DRIVER_P), ("Y",), "PHI2", False),
    ("xcn", "inverter", (LOGIC_N, LOGIC_P), ("Y",), "CNT", False),
    ("xon", "inverter", (DRIVER_N, DRIVER_P), ("P1b",), "PHI1", False),
    ("xd1n", "inverter", (LOGIC_N, LOGIC_P), ("RUN",), "D1", False),
    ("xfn", "nand", (2, LOGIC_N, LOGIC_P), ("RUN", "RDb"), "P1b", False),
    ("xyn", "nor", (2, LOGIC_N, LOGIC_P), ("X", "DAb"), "Y", False),
    ("xln", "nand", (2, STACK_N, LOGIC_P), ("Sb", "X"), "RUN", True),
    ("xsn", "nand", (3, STACK_N, LOGIC_P), ("START", "READY", "PDb"), "Sb", False),
    ("xbn", "inverter", (LOGIC_N, LOGIC_P), ("FIREb",), "START", False),
    ("xpn", "inverter", (LOGIC_N, LOGIC_P), ("PD",), "PDb", False),
    ("xin", "inverter", (LOGIC_N, LOGIC_P), ("FIRE",), "FIREb", False),
    ("xxn", "nand", (3, LOGIC_N, LOGIC_P), ("RUN", "DBb", "PDb"), "X", True),
)

# the slow ramps and the resistors' ends keep out of the channel, on row A's free side up to the heads
LOCAL = ("T", "DRV", "F", "FD")
PORTS = ("FIRE", "PD", "PHI1", "PHI2", "CNT", "VDD", "VSS")
INTERNAL = ("T", "DRV", "F", "FD", "RUN")

SPACE = rule("met1.2")
TRACK = VIA
TRACK_PITCH = TRACK + SPACE
STUB = 140  # met2.1
PIN_PITCH = VIA + SPACE
FREE_LEVELS = (4, 4)
MAX_LEGS = 40


def nm(box):
    return tuple(to_nm(v) for v in box)


def centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


def capacitor(cell, nfet, fingers, room=None, x=0.0, y=0.0, mirror_x=False, mirror_y=False):
    """nfet gate capacitor: a switch whose drains drop on metal1 to its own VSS rail"""
    gate = switch(cell, nfet, fingers, room, x, y, mirror_x, mirror_y)
    out, rail = gate["output"], gate["vss"]
    cell.paint("metal1", out[0], rail[1], out[2], out[3])
    return gate


KINDS = {"inverter": inverter, "nand": nand, "nor": nor, "switch": switch, "capacitor": capacitor}


class Layout(Board):
    """the monostable cell in nm; boxes are (x0, y0, x1, y1)"""

    def head_via(self, cx, cy):
        """via1 on a resistor's head, its metal1 grown along the head and its metal2 across, to keep clear
        of the VDD join beside it and of the track below"""
        half = VIA // 2
        self.paint("via1", cx - half, cy - half, cx + half, cy + half)
        self.paint("metal1", cx - half, cy - half - VIA_EXTRA, cx + half, cy + half + VIA_EXTRA)
        self.paint("metal2", cx - half - VIA_EXTRA, cy - half, cx + half + VIA_EXTRA, cy + half)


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
    return {net: (min(p[0] for p in found) - half, max(p[0] for p in found) + half) for net, found in nets.items()}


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


def free_side(points, levels, reserved):
    """metal2 tracks on the side of a row away from the channel, level 0 nearest the pins, for nets
    whose pins are all in that row. points[net] holds (x, "pin") for a pin and (x, "far") for a stub
    that leaves the track away from the row. A pin inside another net's span puts its net nearer the
    pins, a far stub farther. Nets in a cycle and nets past the last level are returned for the
    channel; a reserved net that finds no track is an error."""
    half = VIA // 2
    spans = spans_of(points, half)
    below = {net: set() for net in points}
    for a, found in points.items():
        for b in points:
            for x, kind in found:
                if a != b and x + half + SPACE > spans[b][0] and x - half - SPACE < spans[b][1]:
                    if kind == "pin":
                        below[b].add(a)
                    else:
                        below[a].add(b)

    # the longer of two nets that bind each other goes to the channel
    nets = set(points)
    for a in sorted(points, key=lambda net: spans[net][0] - spans[net][1]):
        if a in nets and a not in reserved and any(a in below[b] and b in below[a] for b in nets if b != a):
            nets.discard(a)
    try:
        tracks, _ = left_edge(nets, spans, {net: below[net] & nets for net in nets}, levels)
    except LayoutError:
        tracks = {}
    missing = sorted(set(reserved) - set(tracks))
    if missing:
        raise LayoutError(f"no free-side track for {', '.join(missing)}")
    return tracks, spans, sorted(set(points) - set(tracks))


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


def route(upper, lower, far):
    """free sides first, the channel for the rest; far[net] lists (x, side) of stubs that leave a free
    side's track away from the rows"""
    by_net = {}
    for side, group in (("upper", upper), ("lower", lower)):
        for x, net, _ in group:
            by_net.setdefault(net, []).append((x, side, "pin"))
    for net, found in far.items():
        by_net.setdefault(net, []).extend((x, side, "far") for x, side in found)
    routed = {net: found for net, found in by_net.items() if len(found) > 1}
    sides, rest = {}, {}
    for side, levels in (("upper", FREE_LEVELS[0]), ("lower", FREE_LEVELS[1])):
        own = {net: [(x, kind) for x, _, kind in found] for net, found in routed.items()
               if {s for _, s, _ in found} == {side}}
        sides[side] = free_side(own, levels, [net for net in LOCAL if net in own])
        for net in sides[side][2]:
            rest[net] = [(x, s) for x, s, kind in routed[net] if kind == "pin"]
    rest.update({net: [(x, s) for x, s, _ in found] for net, found in routed.items()
                 if len({s for _, s, _ in found}) > 1})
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


def resistor_legs(length, height):
    """the fewest even legs, heads together at one end, whose serpentine is no taller than height"""
    for legs in range(2, MAX_LEGS + 1, 2):
        probe = drawn(xhigh_resistor, RESISTOR_WIDTH, length, legs)[1]
        if to_nm(probe["bbox"][3]) <= height:
            return legs
    raise LayoutError(f"a {length} um resistor needs more than {MAX_LEGS} legs to fit {height / 1000} um")


def probe_row(row):
    """the row's width and pins, drawn from x = 0"""
    gates, pins = place_row(Layout("probe"), row, 0, 0)
    return max(gate["bbox"][2] for gate in gates.values()), pins


def shifted(pins, dx):
    return [(x + dx, net, box) for x, net, box in pins]


def align(row_a, row_b):
    """offsets (row A, row B) of the shorter row under or over the longer one that need the fewest
    channel tracks, then the least channel wire; returns the offsets and the track count"""
    (width_a, pins_a), (width_b, pins_b) = probe_row(row_a), probe_row(row_b)
    best = None
    for shift in range(0, abs(width_a - width_b) + 1, 10):
        offsets = (0, shift) if width_a >= width_b else (shift, 0)
        try:
            count, spans = route(shifted(pins_a, offsets[0]), shifted(pins_b, offsets[1]), {})[1][1:]
        except LayoutError:
            continue
        score = (count, sum(b - a for a, b in spans.values()), shift)
        if best is None or score < best[0]:
            best = (score, offsets)
    if best is None:
        raise LayoutError("the rows route at no offset")
    return best[1], best[0][0]


def clash(box, other):
    return (box[0] - SPACE < other[2] and other[0] < box[2] + SPACE
            and box[1] - SPACE < other[3] and other[1] < box[3] + SPACE)


def place_array(lay, top, track, pins, others):
    """the MiM array turned half round under top, so that both via2 landings lie on its upper edge: the
    top plate's pad joined on metal2 to T's track (a box) clear of the other tracks, and the bottom
    plate's pad where a metal2 drop to row A's VSS rail passes no pin and no track, T's included.
    others holds the boxes of every other track on row A's free side. Returns the two pads."""
    probe = {key: nm(value) for key, value in drawn(mim_array, MIM_UNIT, MIM_UNIT, 2, 1)[1].items()
             if key in ("top", "bottom", "bbox")}
    width, height = probe["bbox"][2], probe["bbox"][3]

    def turned(box, x):
        return (x + width - box[2], top - box[3], x + width - box[0], top - box[1])

    for x in range(track[0], track[2], 10):
        plate, ground = turned(probe["top"], x), turned(probe["bottom"], x)
        if plate[0] < track[0] or plate[2] > track[2]:
            continue
        joint = (plate[0], min(plate[1], track[1]), plate[2], max(plate[3], track[3]))
        if any(clash(joint, other) for other in others):
            continue
        middle = (ground[0] + ground[2]) // 2
        if any(abs(middle - pin) < (ground[2] - ground[0]) // 2 + SPACE + VIA // 2 for pin in pins):
            continue
        if any(a - SPACE < ground[2] and ground[0] < b + SPACE for a, _, b, _ in others + [track]):
            continue
        pads = lay.put(mim_array, MIM_UNIT, MIM_UNIT, 2, 1, x=x + width, y=top, mirror_x=True, mirror_y=True)
        lay.paint("metal2", *joint)
        return pads["top"], pads["bottom"]
    raise LayoutError("no place on T's track for the MiM array's top-plate landing")


def draw(name="monostable"):
    lay = Layout(name)
    height = to_nm(drawn(inverter, LOGIC_N, LOGIC_P, room=ROOM)[1]["bbox"][3])

    # the shorter row is slid along the longer one to the place that needs the fewest channel tracks
    (shift_a, shift_b), count = align(ROW_A, ROW_B)
    probe_a = place_row(Layout("probe"), ROW_A, shift_a, 0)[1]
    probe_b = place_row(Layout("probe"), ROW_B, shift_b, 0)[1]
    top = 2 * height + SPACE + count * TRACK_PITCH

    # both resistors at the left edge, upside down so that their heads lie at the top beside row A's
    # free side, and as high as row A's well reaches: the fill resistor from FD to F, then the timing
    # resistor from DRV to T
    ceiling = top + rule("difftap.8")
    heads, x = {}, 0
    for length, nets in ((FILL_RESISTOR_LENGTH, ("FD", "F")), (RESISTOR_LENGTH, ("DRV", "T"))):
        legs = resistor_legs(length, ceiling)
        resistor = lay.put(xhigh_resistor, RESISTOR_WIDTH, length, legs, x=x, y=ceiling, mirror_y=True)
        heads.update(zip(nets, resistor["ends"]))
        x = resistor["bbox"][2] + LEG_GAP

    # VDD joins its rails on metal1, VSS on metal2, between the resistors and the rows
    vdd_x = heads["T"][2] + SPACE
    vss_x = vdd_x + VIA + SPACE + VIA_EXTRA
    left = max(resistor["bbox"][2] + rule("poly.9") - EDGE, vss_x + VIA + SPACE)
    left = -(-left // 10) * 10

    # row B on the bottom edge, the channel over it, row A over the channel
    far = {net: [(centre(pad)[0] - left, "upper")] for net, pad in heads.items()}
    sides, (tracks, channel_count, spans) = route(probe_a, probe_b, far)
    if channel_count != count:
        raise LayoutError(f"the resistors' stubs moved a net into the channel ({count} to {channel_count} tracks)")
    sides = {side: (found[0], {net: (a + left, b + left) for net, (a, b) in found[1].items()})
             for side, found in sides.items()}
    spans = {net: (a + left, b + left) for net, (a, b) in spans.items()}
    row_a = height + SPACE + count * TRACK_PITCH
    gates_b, pins_b = place_row(lay, ROW_B, left + shift_b, 0)
    gates_a, pins_a = place_row(lay, ROW_A, left + shift_a, row_a)
    channel = draw_channel(lay, pins_a, pins_b, tracks, spans, row_a)
    upper = draw_free_side(lay, pins_a, *sides["upper"], 1)
    lower = draw_free_side(lay, pins_b, *sides["lower"], -1)

    # the resistors' ends up from their tracks to the heads; a track on the top level lies level with them
    for net, pad in heads.items():
        x = centre(pad)[0]
        y = max(centre(pad)[1], centre(upper[net])[1])
        lay.paint("metal2", x - VIA // 2 - VIA_EXTRA, upper[net][3], x + VIA // 2 + VIA_EXTRA, y)
        lay.head_via(x, y)

    # the rails: VDD on metal1 from row B's top rail to row A's, VSS on metal2 from the bottom rail to row A's
    vss_b = (vss_x, 0, left + shift_b, PAD)
    vdd_b = (vdd_x, height - PAD, left + shift_b, height)
    vss_a = (vss_x, row_a, left + shift_a, row_a + PAD)
    vdd_a = (vdd_x, top - PAD, left + shift_a, top)
    for rail in (vss_b, vdd_b, vss_a, vdd_a):
        lay.paint("metal1", *rail)
    lay.paint("metal1", vdd_x, vdd_b[1], vdd_x + VIA, vdd_a[3])
    low = lay.via(vss_x + VIA // 2, PAD // 2, along="x")
    high = lay.via(vss_x + VIA // 2, row_a + PAD // 2, along="x")
    lay.paint("metal2", low[0], low[1], low[2], high[3])

    # MiM array over row A, its top plate's landing on T's track, its bottom plate's dropped to VSS
    others = [box for net, box in upper.items() if net != "T"]
    plate, ground = place_array(lay, top, upper["T"], [x for x, _, _ in pins_a], others)
    drop = lay.via((ground[0] + ground[2]) // 2, row_a + PAD // 2, along="x")
    lay.paint("metal2", ground[0], drop[1], ground[2], ground[1])

    # labels
    nets = {}
    for x, net, box in pins_a + pins_b:
        nets.setdefault(net, box)
    for port in PORTS[:5]:
        lay.label(port, "metal1", nets[port])
    lay.label("VDD", "metal1", gates_a[ROW_A[0][0]]["vdd"])
    lay.label("VSS", "metal1", gates_b[ROW_B[0][0]]["vss"])
    for net in INTERNAL:
        if net in channel:
            lay.label(net, "metal1", channel[net], port=False)
        else:
            lay.label(net, "metal2", upper.get(net) or lower[net], port=False)
    return lay.cell


if __name__ == "__main__":
    layout_main(draw, ROOT)
