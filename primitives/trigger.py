from dataclasses import dataclass

from .devices import CUT, DIFFUSION, END, SHARED, VIA, VIA_EXTRA, check_count, check_length, check_width
from .devices import floor_grid, head_width, pc_space, rule, stack, terminals, well
from .magic import LayoutError
from .place import drawn, place

PFET, NFET = "pfet_01v8", "nfet_01v8"

SPACE = rule("met1.2")
MARGIN = rule("met1.5")
BUS = 170
BAR = 260
BARS = ("limit", "feedback_limit")
WELL_TO_NDIFF = 340  # difftap.9
LI_SPACE = 170  # li.3


@dataclass
class Gate:
    group: str
    width: int
    length: int
    x: int = 0
    left_ext: int = 0
    right_ext: int = 0
    left_clear: int = None
    right_clear: int = None
    inside_left: int = 0

    @property
    def outside(self):
        return self.group != "input"


def size(value, device, what, fingers=False):
    names = "(width, length, fingers)" if fingers else "(width, length)"
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__") or len(value) != (3 if fingers else 2):
        raise LayoutError(f"{what} takes {names} in um, not {value!r}")
    width = check_width(device, value[0])
    length = check_length(value[1])
    if not fingers:
        return width, length
    check_count(value[2], f"{what} finger count")
    return width, length, value[2]


def bar_extents(gates):
    """a poly bar over the fingers of one group with a contact on each finger"""
    for gate in gates:
        inset = floor_grid((gate.length - CUT) // 2)
        overhang = max(0, rule("licon.8") - inset)
        gate.left_clear, gate.right_clear = inset, gate.length - inset - CUT
    gates[0].left_ext = overhang
    gates[-1].right_ext = overhang


def head_extents(gate):
    width = head_width(gate.length)
    gate.left_ext = (width - gate.length) // 2
    gate.right_ext = width - gate.length - gate.left_ext
    pc_offset = floor_grid((width - CUT) // 2) - gate.left_ext
    gate.left_clear, gate.right_clear = pc_offset, gate.length - pc_offset - CUT


def spacing(device, left, right):
    """gate to gate distance over a contacted diffusion"""
    gap = SHARED
    if not (left.group == right.group and left.group in BARS):
        if left.outside or right.outside:
            gap = max(gap, rule("poly.2") + left.right_ext + right.left_ext)
        if left.right_clear is not None and right.left_clear is not None:
            gap = max(gap, LI_SPACE + 2 * rule("li.5") - left.right_clear - right.left_clear)
    gap = max(gap, rule("poly.2") + right.inside_left)

    # a width step keeps the wide diffusion poly.7 beyond its gate, clear of the narrow gate's poly and contact
    if left.width != right.width:
        narrow_left = left.width < right.width
        ext = left.right_ext if narrow_left else right.left_ext
        clear = left.right_clear if narrow_left else right.left_clear
        need = rule("poly.4") + ext
        if clear is not None:
            need = max(need, pc_space(device) - clear)
        gap = max(gap, rule("poly.7") + need)
    return gap


def positions(device, gates):
    x = END
    for k, gate in enumerate(gates):
        if k:
            x += gates[k - 1].length + spacing(device, gates[k - 1], gate)
        gate.x = x
    for gate in gates:
        if gate.group == "input":
            shift = gate.x + gate.length
    for gate in gates:
        gate.x -= shift
    return gates[0].x - END, gates[-1].x + gates[-1].length + END


def limit_nets(count):
    """nets of the diffusions of a limit, left to right; the last lies against the input"""
    return ["node" if (count - k) % 2 == 0 else "supply" for k in range(count + 1)]


def draw_strip(cell, device, gates, nets, sign, near, keep):
    """one diffusion strip, its contacts and pads, its gates out to their bars and heads;
    sign is +1 when the strip grows up from near, -1 when it grows down"""
    diffusion, contact = DIFFUSION[device]
    left, right = positions(device, gates)
    narrowest = min(gate.width for gate in gates)

    def box(layer, x0, x1, a, b):
        cell.paint_nm(layer, x0, min(near + sign * a, near + sign * b), x1, max(near + sign * a, near + sign * b))

    # diffusion, widened by steps
    box(diffusion, left, gates[0].x, 0, gates[0].width)
    for k, gate in enumerate(gates):
        box(diffusion, gate.x, gate.x + gate.length, 0, gate.width)
        if k + 1 == len(gates):
            continue
        after = gates[k + 1]
        a, b = gate.x + gate.length, after.x
        box(diffusion, a, b, 0, min(gate.width, after.width))
        if gate.width > after.width:
            box(diffusion, a, a + rule("poly.7"), 0, gate.width)
        elif after.width > gate.width:
            box(diffusion, b - rule("poly.7"), b, 0, after.width)
    box(diffusion, gates[-1].x + gates[-1].length, right, 0, gates[-1].width)

    # contacts, every one with an mcon and a metal1 pad at the same height near the gap
    lefts = [left + rule("licon.5a")] + [g.x + g.length + rule("licon.11") for g in gates[:-1]]
    lefts.append(right - rule("licon.5a") - CUT)
    heights = [gates[0].width] + [min(a.width, b.width) for a, b in zip(gates, gates[1:])] + [gates[-1].width]
    margin = rule("licon.5c")
    cut = floor_grid((narrowest - CUT) // 2)
    pads = []
    for x, height in zip(lefts, heights):
        box(contact, x, x + CUT, margin, height - margin)
        box("li", x, x + CUT, margin - rule("li.5"), height - margin + rule("li.5"))
        box("mcon", x, x + CUT, cut, cut + CUT)
        pad = (x - MARGIN, cut - MARGIN, x + CUT + MARGIN, cut + CUT + MARGIN)
        box("metal1", pad[0], pad[2], pad[1], pad[3])
        pads.append(pad)

    # gates: inner end caps, outer bars and heads
    caps = rule("poly.8")
    groups = {}
    for gate in gates:
        if gate.group != "input":
            box("poly", gate.x, gate.x + gate.length, -caps, 0)
        groups.setdefault(gate.group, []).append(gate)
    levels = []
    columns = {}
    for group, members in groups.items():
        if group == "input":
            continue
        level = max(g.width for g in members) + pc_space(device)
        levels.append(level + CUT)
        if group in BARS:
            inset = floor_grid((members[0].length - CUT) // 2)
            overhang = members[0].left_ext
            box("poly", members[0].x - overhang, members[-1].x + members[-1].length + overhang,
                level - rule("licon.8a"), level + CUT + rule("licon.8a"))
            for gate in members:
                box("poly", gate.x, gate.x + gate.length, 0, level)
                box("pc", gate.x + inset, gate.x + inset + CUT, level, level + CUT)
            box("li", members[0].x + inset - rule("li.5"), members[-1].x + inset + CUT + rule("li.5"),
                level, level + CUT)
            nearest = members[-1] if group == "limit" else members[0]
            columns[group] = (nearest.x + inset, level)
        else:
            gate = members[0]
            width = head_width(gate.length)
            head = gate.x - gate.left_ext
            pc = gate.x + gate.left_clear
            tip = rule("licon.8") if pc - head >= rule("licon.8a") else rule("licon.8a")
            box("poly", head, head + width, level - tip, level + CUT + tip)
            box("poly", gate.x, gate.x + gate.length, 0, level + CUT + tip)
            box("pc", pc, pc + CUT, level, level + CUT)
            columns[group] = (pc, level)

    # supply stubs out to a bus, node stubs in to a bus in the gap
    supply = [pad for pad, net in zip(pads, nets) if net == "supply"]
    bus_low = cut + CUT + MARGIN + SPACE
    for pad in supply:
        box("metal1", pad[0], pad[2], pad[3], bus_low)
    bus = (supply[0][0], bus_low, supply[-1][2], bus_low + BUS)
    box("metal1", bus[0], bus[2], bus[1], bus[3])
    inner = cut - MARGIN - SPACE
    for net in ("node", "fbnode"):
        members = [pad for pad, name in zip(pads, nets) if name == net]
        if len(members) < 2:
            continue
        for pad in members:
            box("metal1", pad[0], pad[2], inner, pad[1])
        box("metal1", members[0][0], members[-1][2], inner - BUS, inner)

    # gate pads in one row beyond the bus and every contact, each with via1
    middle = max([bus[3] + SPACE + VIA // 2 + VIA_EXTRA] + [top + CUT // 2 for top in levels])
    vias = {}
    for group, (pc, level) in columns.items():
        box("li", pc - rule("li.5"), pc + CUT + rule("li.5"), level, middle + CUT // 2)
        box("mcon", pc, pc + CUT, middle - CUT // 2, middle + CUT // 2)
        box("metal1", pc - MARGIN, pc + CUT + MARGIN, middle - CUT // 2 - MARGIN, middle + CUT // 2 + MARGIN)
        centre = pc + CUT // 2
        for layer in ("via1", "metal1", "metal2"):
            extra = 0 if layer == "via1" else VIA_EXTRA
            box(layer, centre - VIA // 2, centre + VIA // 2, middle - VIA // 2 - extra, middle + VIA // 2 + extra)
        vias[group] = (centre - VIA // 2, middle - VIA // 2 - VIA_EXTRA, centre + VIA // 2, middle + VIA // 2 + VIA_EXTRA)

    # bias vias joined on metal2, beyond the feedback via when there is one
    bias = [vias[group] for group in BARS if group in vias]
    x0, x1 = min(v[0] for v in bias), max(v[2] for v in bias)
    if "feedback" in vias:
        low = bias[0][3] + SPACE
        for via in bias:
            box("metal2", via[0], via[2], via[1], low + BAR)
        box("metal2", x0, x1, low, low + BAR)
        bar = (x0, low, x1, low + BAR)
    else:
        box("metal2", x0, x1, bias[0][1], bias[0][3])
        bar = (x0, bias[0][1], x1, bias[0][3])

    def flip(b):
        return (b[0], min(near + sign * b[1], near + sign * b[3]), b[2], max(near + sign * b[1], near + sign * b[3]))

    output = pads[nets.index("output")]
    keep.update(supply=flip(bus), bias=flip(bar), output=flip(output), feedback=flip(vias["feedback"])
                if "feedback" in vias else None,
                diffusion=(left, near, right, near + sign * max(g.width for g in gates)))


def draw(cell, p_input, n_input, p_limit, n_limit, feedback):
    p_in = Gate("input", *size(p_input, PFET, "p_input"))
    n_in = Gate("input", *size(n_input, NFET, "n_input"))
    pw, pl, pm = size(p_limit, PFET, "p_limit", fingers=True)
    nw, nl, nm = size(n_limit, NFET, "n_limit", fingers=True)
    p_gates = [Gate("limit", pw, pl) for _ in range(pm)] + [p_in]
    n_gates = [Gate("limit", nw, nl) for _ in range(nm)] + [n_in]
    p_nets = limit_nets(pm) + ["output"]
    n_nets = limit_nets(nm) + ["output"]
    if feedback is not None:
        if isinstance(feedback, (str, bytes)) or not hasattr(feedback, "__len__") or len(feedback) != 2:
            raise LayoutError("feedback takes ((width, length), (width, length, fingers)) in um for the device "
                              f"and its limit, not {feedback!r}")
        device = Gate("feedback", *size(feedback[0], PFET, "feedback device"))
        fw, fl, fm = size(feedback[1], PFET, "feedback limit", fingers=True)
        p_gates += [device] + [Gate("feedback_limit", fw, fl) for _ in range(fm)]
        p_nets += ["fbnode" if k % 2 == 0 else "supply" for k in range(fm + 1)]
        head_extents(device)
        bar_extents(p_gates[pm + 2:])
    bar_extents(p_gates[:pm])
    bar_extents(n_gates[:nm])

    # the inputs share one poly through the gap, right edges aligned, with one contact between the strips
    joint = max(p_in.length, n_in.length)
    head = head_width(joint)
    p_in.inside_left = head - p_in.length
    n_in.inside_left = head - n_in.length
    clear_p = max(pc_space(PFET), rule("poly.8") + rule("licon.8a") if head > p_in.length else 0)
    clear_n = max(pc_space(NFET), rule("poly.8") + rule("licon.8a") if head > n_in.length else 0)
    narrow_p, narrow_n = min(g.width for g in p_gates), min(g.width for g in n_gates)
    buses = (SPACE + BUS + MARGIN - floor_grid((narrow_p - CUT) // 2)
             + SPACE + SPACE + BUS + MARGIN - floor_grid((narrow_n - CUT) // 2))
    wide_p = max(g.width for g in p_gates)
    grow = -(-max(0, rule("nwell.1") - wide_p - 2 * rule("difftap.8")) // 10) * 5
    gap = max(rule("difftap.8") + grow + WELL_TO_NDIFF, clear_p + CUT + clear_n, buses)

    start = len(cell.shapes)
    p_keep, n_keep = {}, {}
    draw_strip(cell, PFET, p_gates, p_nets, 1, 0, p_keep)
    draw_strip(cell, NFET, n_gates, n_nets, -1, -gap, n_keep)

    # input poly and its contact in the gap; li out past the output column to the input pad
    caps = rule("poly.8")
    cell.paint_nm("poly", -p_in.length, -caps, 0, p_in.width + caps)
    cell.paint_nm("poly", -n_in.length, -gap - n_in.width - caps, 0, -gap + caps)
    cell.paint_nm("poly", -joint, -gap + caps, 0, -caps)
    pc_top = -clear_p
    pc_x = -head + floor_grid((head - CUT) // 2)
    cell.paint_nm("poly", -head, pc_top - CUT - rule("licon.8a"), 0, pc_top + rule("licon.8a"))
    cell.paint_nm("pc", pc_x, pc_top - CUT, pc_x + CUT, pc_top)
    column = (p_keep["output"][0], n_keep["output"][1], p_keep["output"][2], p_keep["output"][3])
    cell.paint_nm("metal1", *column)
    mcon_x = column[2] + SPACE + MARGIN
    inner = floor_grid((narrow_p - CUT) // 2) - MARGIN - SPACE - BUS
    mcon_top = inner - SPACE - MARGIN
    cell.paint_nm("li", pc_x - rule("li.5"), pc_top - CUT, mcon_x + CUT, pc_top)
    cell.paint_nm("li", mcon_x, mcon_top - CUT, mcon_x + CUT, pc_top)
    pad = stack(cell, mcon_x, mcon_top - CUT)

    well(cell, p_keep["diffusion"])
    return terminals(cell, start, input=pad, output=column, vdd=p_keep["supply"], vss=n_keep["supply"],
                     p_bias=p_keep["bias"], n_bias=n_keep["bias"], feedback=p_keep["feedback"])


def trigger_inverter(cell, p_input, n_input, p_limit, n_limit, feedback=None, x=0.0, y=0.0,
                     mirror_x=False, mirror_y=False):
    """current-starved inverter: a p strip (limit fingers, input, and the optional feedback device with
    its own limit fingers, all joined to the output) over an n strip (limit fingers, input)

    Sizes in um: p_input and n_input (width, length); p_limit and n_limit (width, length, fingers), the
    limits' gates on bars; feedback None or ((width, length), (width, length, fingers)) for the device and
    its limit. The inputs' right edges meet the p strip's lower edge at (x, y); mirror_x and mirror_y
    mirror the drawing about that point. Returns in um: input (metal1 pad in the gap), output (metal1
    column joining both strips), vdd and vss (metal1 buses), p_bias (metal2 bar joining the p limits'
    gates), n_bias (metal2 of the n limit's gate via), feedback (via1 stack on the feedback gate, or
    None), bbox (without the well) and well.
    """
    scratch, drawn_terminals = drawn(draw, p_input, n_input, p_limit, n_limit, feedback)
    return place(cell, scratch, drawn_terminals, x, y, mirror_x, mirror_y)
