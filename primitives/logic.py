from .devices import CUT, DIFFUSION, PAD, SHARED, VIA, VIA_EXTRA, check_count, check_length, check_width
from .devices import floor_grid, head_width, rule, terminals
from .magic import LayoutError, to_nm
from .place import drawn, place
from .rules import MIN_WIDTH
from .taps import tap_row

NFET, PFET = "nfet_01v8", "pfet_01v8"

EDGE = rule("difftap.3") // 2
TAP_SPACE = rule("difftap.3")
WELL_OVER = rule("difftap.8") - EDGE
FIELD = rule("poly.4")
LI_SPACE = 170  # li.3
NDIFF_TO_WELL = 340  # difftap.9
ISLAND = rule("poly.2")
PIN_PITCH = VIA + rule("met1.2")

# heights above the n strip's top edge: the poly contacts, the mcon over each, the pin's via centre
PC_LOW = rule("licon.14")
PC_HIGH = PC_LOW + CUT
MCON_HIGH = PC_HIGH + rule("mcon.1")
PIN_Y = (PC_HIGH + MCON_HIGH) // 2
GAP = max(PC_HIGH + rule("licon.9"), NDIFF_TO_WELL + rule("difftap.8"))

# p contacts start high enough for li.3 between their li and the pin risers
P_CONTACT = max(rule("licon.5c"), MCON_HIGH + LI_SPACE + rule("li.5") - GAP)


def sizes(value, device, what, fingers=False):
    names = "(width, length) or (width, length, fingers)" if fingers else "(width, length)"
    counts = (2, 3) if fingers else (2,)
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) not in counts:
        raise LayoutError(f"{what} takes {names} in um, not {value!r}")
    width = check_width(device, value[0])
    length = check_length(value[1])
    count = value[2] if len(value) == 3 else 1
    check_count(count, f"{what} finger count")
    return width, length, count


def check_inputs(inputs, kind):
    if isinstance(inputs, bool) or not isinstance(inputs, int):
        raise LayoutError(f"{kind} input count must be an integer, not {inputs!r}")
    if inputs < 2:
        raise LayoutError(f"{kind} takes at least two inputs, not {inputs}")


def check_room(room, widths):
    """room (n, p) in um: the widest nfet and pfet of the row, which fixes the rails and the gap"""
    if room is None:
        return widths
    if isinstance(room, (str, bytes)) or not hasattr(room, "__len__") or len(room) != 2:
        raise LayoutError(f"room takes (nfet width, pfet width) in um, not {room!r}")
    out = []
    for value, width, device in zip(room, widths, (NFET, PFET)):
        nm = to_nm(value, "room")
        if nm < width:
            raise LayoutError(f"room of {value} um is narrower than the {width / 1000} um {device}")
        out.append(nm)
    return tuple(out)


class Frame:
    """vertical positions of one row of gates, in nm from the bottom of the VSS rail"""

    def __init__(self, n_room, p_room):
        self.n_top = PAD + TAP_SPACE + n_room
        self.p_bottom = self.n_top + GAP
        self.vdd = self.p_bottom + p_room + TAP_SPACE
        self.top = self.vdd + PAD
        self.pin = self.n_top + PIN_Y


def contacts(fingers, first):
    """left edges of the contacts of a strip whose fingers are (x, length) pairs, and its right end"""
    lefts = [first + rule("licon.5a")]
    lefts += [x + length + rule("licon.11") for x, length in fingers]
    return lefts, lefts[-1] + CUT + rule("licon.5a")


def draw_strip(cell, device, width, fingers, nets, frame, keep):
    """diffusion, legs, contacts and supply straps of one strip; nets[k] is the net of diffusion k:
    "out", "supply" or None for a bare island between two fingers of a series stack"""
    diffusion, contact = DIFFUSION[device]
    lefts, right = contacts(fingers, EDGE)
    n = device == NFET
    if n:
        low, high = frame.n_top - width, frame.n_top
        cut_low, cut_high = low + rule("licon.5c"), high - rule("licon.5c")
    else:
        low, high = frame.p_bottom, frame.p_bottom + width
        cut_low, cut_high = low + P_CONTACT, high - rule("licon.5c")
    cell.paint_nm(diffusion, EDGE, low, right, high)
    caps = rule("poly.8")
    for x, length in fingers:
        if n:
            cell.paint_nm("poly", x, low - caps, x + length, high + FIELD)
        else:
            cell.paint_nm("poly", x, low - FIELD, x + length, high + caps)

    li_low, li_high = cut_low - rule("li.5"), cut_high + rule("li.5")
    pads = []
    for left, net in zip(lefts, nets):
        if net is None:
            continue
        cell.paint_nm(contact, left, cut_low, left + CUT, cut_high)
        cell.paint_nm("li", left, li_low, left + CUT, li_high)
        if net == "supply":
            if n:
                cell.paint_nm("li", left, PAD, left + CUT, li_low)
            else:
                cell.paint_nm("li", left, li_high, left + CUT, frame.vdd)
            continue

        # mcon at the strip's far end, away from the pins in the gap
        mcon = li_low if n else li_high - CUT
        cell.paint_nm("mcon", left, mcon, left + CUT, mcon + CUT)
        margin = rule("met1.5")
        pad = (left - (VIA - CUT) // 2, mcon - margin, left + CUT + (VIA - CUT) // 2, mcon + CUT + margin)
        cell.paint_nm("metal1", *pad)
        pads.append(pad)
    if len(pads) > 1:
        cell.paint_nm("metal1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    keep[device] = {"pads": pads, "right": right, "contacts": lefts}


def pin(cell, frame, centre):
    """poly contact on the gap's bar at centre, li up to an mcon and a via1 over it; returns the via's metal"""
    pc = centre - CUT // 2
    low, high = frame.n_top + PC_LOW, frame.n_top + PC_HIGH
    cell.paint_nm("pc", pc, low, pc + CUT, high)
    cell.paint_nm("li", pc - rule("li.5"), low, pc + CUT + rule("li.5"), high)
    cell.paint_nm("li", pc, high, pc + CUT, frame.n_top + MCON_HIGH)
    cell.paint_nm("mcon", pc, high, pc + CUT, frame.n_top + MCON_HIGH)
    return via(cell, centre, frame.pin)


def via(cell, centre, y):
    half = VIA // 2
    cell.paint_nm("via1", centre - half, y - half, centre + half, y + half)
    box = (centre - half, y - half - VIA_EXTRA, centre + half, y + half + VIA_EXTRA)
    cell.paint_nm("metal1", *box)
    cell.paint_nm("metal2", *box)
    return box


def bar(cell, frame, x0, x1):
    cell.paint_nm("poly", x0, frame.n_top + FIELD, x1, frame.p_bottom - FIELD)


def finish(cell, start, frame, right, inputs, output):
    """rails with their taps across the frame, the well, and the terminals"""
    rails = []
    for kind, y in (("p", 0), ("n", frame.vdd)):
        tap_row(cell, kind, EDGE / 1000, (right - EDGE) / 1000, y / 1000, own_well=False)
        cell.paint_nm("li", 0, y, right, y + PAD)
        cell.paint_nm("metal1", 0, y, right, y + PAD)
        rails.append((0, y, right, y + PAD))
    cell.paint_nm("nwell", -WELL_OVER, frame.p_bottom - rule("difftap.8"), right + WELL_OVER,
                  frame.top + rule("difftap.8"))
    return terminals(cell, start, inputs=inputs, output=output, vss=rails[0], vdd=rails[1])


def out_column(cell, keep, frame, nodes):
    """metal1 from the n strip's first output pad to the p strip's, with the output's via1 in the gap"""
    n_pad = keep[NFET]["pads"][0]
    top = keep[PFET]["pads"][0][3] if PFET in keep else frame.pin + VIA // 2 + VIA_EXTRA
    centre = keep[NFET]["contacts"][nodes] + CUT // 2
    cell.paint_nm("metal1", centre - VIA // 2, n_pad[1], centre + VIA // 2, top)
    return via(cell, centre, frame.pin), centre


def frame_right(keep, bars, pins):
    ends = [strip["right"] + EDGE for strip in keep.values()]
    ends += [x1 + ISLAND // 2 for _, x1 in bars]
    ends += [centre + VIA // 2 + rule("met1.2") // 2 for centre in pins]
    return -(-max(ends) // 10) * 10


def inverter_pin(out, x0, x1):
    """pin centre on a bar from x0 to x1, a via pitch right of the output, and the bar widened to hold it"""
    head = head_width(0) // 2
    centre = max(out + PIN_PITCH, x0 + head)
    return centre, min(x0, centre - head), max(x1, centre + head)


def draw_inverter(cell, nfet, pfet, room):
    nw, nl, nf = sizes(nfet, NFET, "nfet", fingers=True)
    pw, pl, pf = sizes(pfet, PFET, "pfet", fingers=True)
    frame = Frame(*check_room(room, (nw, pw)))
    start = len(cell.shapes)

    first = EDGE + rule("licon.5a") + CUT + rule("licon.11")
    n_fingers = [(first + k * (nl + SHARED), nl) for k in range(nf)]
    p_fingers = [(first + k * (pl + SHARED), pl) for k in range(pf)]
    keep = {}
    draw_strip(cell, NFET, nw, n_fingers, ["out" if k % 2 == 0 else "supply" for k in range(nf + 1)], frame, keep)
    draw_strip(cell, PFET, pw, p_fingers, ["out" if k % 2 == 0 else "supply" for k in range(pf + 1)], frame, keep)

    output, out = out_column(cell, keep, frame, 0)
    x0 = first
    x1 = max(x + length for x, length in n_fingers + p_fingers)
    centre, x0, x1 = inverter_pin(out, x0, x1)
    bar(cell, frame, x0, x1)
    inputs = [pin(cell, frame, centre)]
    right = frame_right(keep, [(x0, x1)], [centre])
    return finish(cell, start, frame, right, inputs, output)


def draw_stack(cell, kind, inputs, nfet, pfet, room):
    """nand: nfets in series from the output, pfets in parallel; nor: the other way round"""
    check_inputs(inputs, kind)
    nw, nl, _ = sizes(nfet, NFET, "nfet")
    pw, pl, _ = sizes(pfet, PFET, "pfet")
    frame = Frame(*check_room(room, (nw, pw)))
    start = len(cell.shapes)

    parallel = ["out" if k % 2 == 0 else "supply" for k in range(inputs + 1)]
    series = ["out"] + [None] * (inputs - 1) + ["supply"]
    n_nets, p_nets = (series, parallel) if kind == "nand" else (parallel, series)

    # column pitch: a contact or an island in each strip, heads apart, the pins' li apart
    head = head_width(max(nl, pl))
    pitch = max(nl + (SHARED if kind == "nor" else ISLAND), pl + (SHARED if kind == "nand" else ISLAND),
                head + ISLAND, CUT + 2 * rule("li.5") + LI_SPACE, PIN_PITCH)
    out = EDGE + rule("licon.5a") + CUT // 2
    wide = max(nl, pl)
    offset = floor_grid((head - wide) // 2)
    first = EDGE + rule("licon.5a") + CUT + rule("licon.11")
    pin0 = first - offset + head // 2
    first += max(0, out + PIN_PITCH - pin0)
    columns = [first + k * pitch for k in range(inputs)]

    keep = {}
    draw_strip(cell, NFET, nw, [(x, nl) for x in columns], n_nets, frame, keep)
    draw_strip(cell, PFET, pw, [(x, pl) for x in columns], p_nets, frame, keep)
    output, _ = out_column(cell, keep, frame, 0)

    bars, centres = [], []
    for x in columns:
        bars.append((x - offset, x - offset + head))
        centres.append(x - offset + head // 2)
        bar(cell, frame, *bars[-1])
    pins = [pin(cell, frame, centre) for centre in centres]
    right = frame_right(keep, bars, centres)
    return finish(cell, start, frame, right, pins, output)


def draw_switch(cell, nfet, fingers, room):
    nw, nl, _ = sizes(nfet, NFET, "nfet")
    check_count(fingers, "finger count")
    frame = Frame(*check_room(room, (nw, to_nm(MIN_WIDTH[PFET]))))
    start = len(cell.shapes)

    # an even count keeps the supply at both ends and the drains inside
    first = EDGE + rule("licon.5a") + CUT + rule("licon.11")
    n_fingers = [(first + k * (nl + SHARED), nl) for k in range(fingers)]
    nets = ["out" if (k + fingers) % 2 == 1 else "supply" for k in range(fingers + 1)]
    keep = {}
    draw_strip(cell, NFET, nw, n_fingers, nets, frame, keep)
    drain = nets.index("out")
    output, out = out_column(cell, keep, frame, drain)

    head = head_width(0) // 2
    x0, x1 = first, n_fingers[-1][0] + nl
    centre = x0 + head if out - (x0 + head) >= PIN_PITCH else out + PIN_PITCH
    x0, x1 = min(x0, centre - head), max(x1, centre + head)
    bar(cell, frame, x0, x1)
    inputs = [pin(cell, frame, centre)]
    right = frame_right(keep, [(x0, x1)], [centre, out])
    return finish(cell, start, frame, right, inputs, output)


def placed(cell, draw, args, x, y, mirror_x, mirror_y):
    scratch, found = drawn(draw, *args)
    return place(cell, scratch, found, x, y, mirror_x, mirror_y)


def inverter(cell, nfet, pfet, room=None, x=0.0, y=0.0, mirror_x=False, mirror_y=False):
    """static inverter in a row frame: the nfets over the VSS rail, the pfets under the VDD rail, one poly
    bar in the gap between them joining every finger

    nfet and pfet: (width, length) or (width, length, fingers) in um; the output is the leftmost diffusion
    of both strips. room: (nfet width, pfet width) of the row's widest devices, so that gates of one row
    abut with rails and gap in line (default: this gate's own). (x, y) is the frame's lower left corner.
    Returns in um: inputs (one via1 stack in the gap, metal1 and metal2), output (via1 stack on the
    output's metal1 column), vss and vdd (metal1 rails across the frame), bbox (the frame) and well.
    """
    return placed(cell, draw_inverter, (nfet, pfet, room), x, y, mirror_x, mirror_y)


def nand(cell, inputs, nfet, pfet, room=None, x=0.0, y=0.0, mirror_x=False, mirror_y=False):
    """static NAND in a row frame, inputs given as a count; nfet and pfet (width, length) in um of every
    device. The inputs are returned in the order of the nfet stack from the output down to VSS; the rest
    is as for inverter."""
    return placed(cell, draw_stack, ("nand", inputs, nfet, pfet, room), x, y, mirror_x, mirror_y)


def nor(cell, inputs, nfet, pfet, room=None, x=0.0, y=0.0, mirror_x=False, mirror_y=False):
    """static NOR in a row frame; the inputs are returned in the order of the pfet stack from the output
    up to VDD; the rest is as for nand."""
    return placed(cell, draw_stack, ("nor", inputs, nfet, pfet, room), x, y, mirror_x, mirror_y)


def switch(cell, nfet, fingers=1, room=None, x=0.0, y=0.0, mirror_x=False, mirror_y=False):
    """nfet with its source on VSS in a row frame (no pfet, the well and VDD rail drawn for the row);
    nfet (width, length) in um of each finger. With an even finger count the drains lie inside. Returns
    inputs (the gate's via1 stack), output (the drain's), vss, vdd, bbox and well as for inverter."""
    return placed(cell, draw_switch, (nfet, fingers, room), x, y, mirror_x, mirror_y)
