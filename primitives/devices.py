from .magic import LayoutError, to_nm, to_um
from .rules import MIN_WIDTH, RULES

DIFFUSION = {"nfet_01v8": ("ndiff", "ndc"), "pfet_01v8": ("pdiff", "pdc")}
TAP = {"n": ("nsd", "nsc"), "p": ("psd", "psc")}


def rule(name):
    return to_nm(RULES[name])


CUT = rule("licon.1")
END = rule("licon.11") + CUT + rule("licon.5a")
SHARED = 2 * rule("licon.11") + CUT
PAD = rule("mcon.1") + 2 * rule("met1.5")


def floor_grid(nm):
    return nm // 5 * 5


def check_device(device):
    if device not in MIN_WIDTH:
        raise LayoutError(f"unknown device {device!r}, expected one of {', '.join(MIN_WIDTH)}")


def check_width(device, value):
    nm = to_nm(value, f"{device} width")
    if nm < to_nm(MIN_WIDTH[device]):
        raise LayoutError(f"{device} width {value} um is below the kit's {MIN_WIDTH[device]} um")
    return nm


def check_length(value):
    nm = to_nm(value, "gate length")
    if nm < rule("poly.1a"):
        raise LayoutError(f"gate length {value} um is below {RULES['poly.1a']} um (poly.1a)")
    return nm


def check_count(value, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise LayoutError(f"{what} must be an integer, not {value!r}")
    if value < 1:
        raise LayoutError(f"{what} {value} is below one")


def pc_space(device):
    return rule("licon.9") if device == "pfet_01v8" else rule("licon.14")


def stack(cell, x0, y0):
    """mcon at (x0, y0) and its metal1 pad; the li under it is the caller's"""
    cut = rule("mcon.1")
    cell.paint_nm("mcon", x0, y0, x0 + cut, y0 + cut)
    margin = rule("met1.5")
    pad = (x0 - margin, y0 - margin, x0 + cut + margin, y0 + cut + margin)
    cell.paint_nm("metal1", *pad)
    return pad


def well(cell, box):
    margin = rule("difftap.8")
    x0, y0, x1, y1 = box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin
    grow_x = -(-max(0, rule("nwell.1") - (x1 - x0)) // 10) * 5
    grow_y = -(-max(0, rule("nwell.1") - (y1 - y0)) // 10) * 5
    cell.paint_nm("nwell", x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)


def head_width(length):
    short = CUT + 2 * rule("licon.8") - length
    return length if short <= 0 else length + -(-short // 10) * 10


def gate_head(cell, device, gate_x, length, edge, up, space=0):
    """poly contact, li and metal1 pad beyond the diffusion edge; returns the pad and the poly end"""
    width = head_width(length)
    head_x = gate_x - (width - length) // 2
    pc_x = head_x + floor_grid((width - CUT) // 2)
    tip = rule("licon.8") if pc_x - head_x >= rule("licon.8a") else rule("licon.8a")
    sign = 1 if up else -1
    near = edge + sign * max(space, pc_space(device))
    far = near + sign * CUT
    beyond = far + sign * tip
    base = near - sign * tip
    cell.paint_nm("poly", head_x, min(base, beyond), head_x + width, max(base, beyond))
    cell.paint_nm("pc", pc_x, min(near, far), pc_x + CUT, max(near, far))
    top = far + sign * rule("mcon.1")
    cell.paint_nm("li", pc_x - rule("li.5"), min(near, top), pc_x + CUT + rule("li.5"), max(near, top))
    pad = stack(cell, pc_x, min(far, top))
    return pad, beyond


def end_contact(cell, device, x, y, width, left):
    """contact at an outer diffusion end, li out to a metal1 pad beyond the end"""
    contact = DIFFUSION[device][1]
    margin = rule("licon.5c")
    if left:
        cx0 = x + rule("licon.5a")
        mx0 = cx0 - rule("mcon.1")
    else:
        cx0 = x - rule("licon.5a") - CUT
        mx0 = cx0 + CUT
    cell.paint_nm(contact, cx0, y + margin, cx0 + CUT, y + width - margin)
    lo, hi = min(cx0, mx0), max(cx0, mx0) + CUT
    cell.paint_nm("li", lo, y + margin - rule("li.5"), hi, y + width - margin + rule("li.5"))
    return stack(cell, mx0, y + floor_grid((width - rule("mcon.1")) // 2))


def terminals(cell, start, **groups):
    """pads and boxes in um; bbox leaves the well out, which is given apart"""
    drawn = {shape[0] for shape in cell.shapes[start:]}
    groups["bbox"] = cell.bbox_nm(drawn - {"nwell"}, start)
    groups["well"] = cell.bbox_nm({"nwell"}, start) if "nwell" in drawn else None
    return {key: value if value is None else
            [to_um(box) for box in value] if isinstance(value, list) else to_um(value)
            for key, value in groups.items()}


def injector_strip(cell, widths, length, x=0.0, y=0.0, island=RULES["poly.2"]):
    """T1, T2 and T3 on one pdiff strip, bottom edges aligned at y"""
    device = "pfet_01v8"
    if isinstance(widths, (str, bytes)) or not hasattr(widths, "__len__") or len(widths) != 3:
        raise LayoutError(f"injector_strip takes three widths (T1, T2, T3), not {widths!r}")
    widths = [check_width(device, w) for w in widths]
    length = check_length(length)
    island = to_nm(island, "island length")
    if island < rule("poly.2"):
        raise LayoutError(f"island {island / 1000} um is shorter than {RULES['poly.2']} um (poly.2)")
    x, y = to_nm(x), to_nm(y)
    start = len(cell.shapes)
    diffusion = DIFFUSION[device][0]

    # a width step keeps the wide diffusion poly.7 beyond its gate and poly.4 from the next gate
    step = rule("poly.7") + rule("poly.4")
    gates = [x + END]
    for k in range(1, 3):
        gap = island if widths[k] == widths[k - 1] else max(island, step)
        gates.append(gates[-1] + length + gap)
    right = gates[-1] + length + END

    # diffusion
    cell.paint_nm(diffusion, x, y, gates[0], y + widths[0])
    for k, gate in enumerate(gates):
        cell.paint_nm(diffusion, gate, y, gate + length, y + widths[k])
        if k == 2:
            continue
        a, b = gate + length, gates[k + 1]
        cell.paint_nm(diffusion, a, y, b, y + min(widths[k], widths[k + 1]))
        if widths[k] > widths[k + 1]:
            cell.paint_nm(diffusion, a, y, a + rule("poly.7"), y + widths[k])
        elif widths[k + 1] > widths[k]:
            cell.paint_nm(diffusion, b - rule("poly.7"), y, b, y + widths[k + 1])
    cell.paint_nm(diffusion, gates[-1] + length, y, right, y + widths[-1])

    # gates, heads alternate and clear the neighbours' end caps when side by side they would break poly.2
    alternate = min(b - a for a, b in zip(gates, gates[1:])) - head_width(length) < rule("poly.2")
    space = rule("poly.8") + rule("poly.2") + rule("licon.8a") if alternate else 0
    top = y + max(widths)
    pads = []
    for k, gate in enumerate(gates):
        up = not (alternate and k % 2)
        pad, end = gate_head(cell, device, gate, length, top if up else y, up, space)
        if up:
            cell.paint_nm("poly", gate, y - rule("poly.8"), gate + length, end)
        else:
            cell.paint_nm("poly", gate, end, gate + length, y + widths[k] + rule("poly.8"))
        pads.append(pad)

    ends = [end_contact(cell, device, x, y, widths[0], True),
            end_contact(cell, device, right, y, widths[-1], False)]
    well(cell, (x, y, right, top))
    return terminals(cell, start, gates=pads, ends=ends)


def mosfet(cell, device, width, length, fingers=1, dummies=False, x=0.0, y=0.0):
    """fingers in parallel on one strip, every shared diffusion contacted, one dummy at each end"""
    check_device(device)
    width = check_width(device, width)
    length = check_length(length)
    check_count(fingers, "finger count")
    if not isinstance(dummies, bool):
        raise LayoutError(f"dummies must be True or False, not {dummies!r}")
    x, y = to_nm(x), to_nm(y)
    start = len(cell.shapes)
    diffusion, contact = DIFFUSION[device]

    count = fingers + 2 * dummies
    gates = [x + END + k * (length + SHARED) for k in range(count)]
    right = gates[-1] + length + END
    cell.paint_nm(diffusion, x, y, right, y + width)
    for gate in gates:
        cell.paint_nm("poly", gate, y - rule("poly.8"), gate + length, y + width + rule("poly.8"))

    # source and drain contacts
    margin = rule("licon.5c")
    lefts = [x + rule("licon.5a")] + [g + length + rule("licon.11") for g in gates[:-1]]
    lefts.append(right - rule("licon.5a") - CUT)
    strips = []
    for left in lefts:
        cell.paint_nm(contact, left, y + margin, left + CUT, y + width - margin)
        box = (left, y + margin - rule("li.5"), left + CUT, y + width - margin + rule("li.5"))
        cell.paint_nm("li", *box)
        strips.append(box)

    # real gates joined by a poly bar with a contact on each finger
    real = gates[dummies:count - dummies]
    inset = floor_grid((length - CUT) // 2)
    near = y + width + pc_space(device)
    overhang = max(0, rule("licon.8") - inset)
    cell.paint_nm("poly", real[0] - overhang, near - rule("licon.8a"),
                  real[-1] + length + overhang, near + CUT + rule("licon.8a"))
    for gate in real:
        cell.paint_nm("poly", gate, y + width, gate + length, near)
        cell.paint_nm("pc", gate + inset, near, gate + inset + CUT, near + CUT)
    middle = real[len(real) // 2] + inset
    cell.paint_nm("li", real[0] + inset - rule("li.5"), near,
                  real[-1] + inset + CUT + rule("li.5"), near + CUT)
    cell.paint_nm("li", middle - rule("li.5"), near + CUT, middle + CUT + rule("li.5"), near + 2 * CUT)
    gate_pad = stack(cell, middle, near + CUT)

    dummy_pads = []
    for gate in (gates[0], gates[-1]) if dummies else ():
        pad, end = gate_head(cell, device, gate, length, y, False)
        cell.paint_nm("poly", gate, end, gate + length, y)
        dummy_pads.append(pad)

    if device == "pfet_01v8":
        well(cell, (x, y, right, y + width))
    return terminals(cell, start, gate=gate_pad, diffusions=strips, dummy_gates=dummy_pads)


def guard_ring(cell, kind, box, width=PAD / 1000):
    """closed tap ring around box (x0, y0, x1, y1); an n ring also draws the well over all it holds"""
    if kind not in TAP:
        raise LayoutError(f"unknown ring kind {kind!r}, expected 'n' or 'p'")
    if isinstance(box, (str, bytes)) or not hasattr(box, "__len__") or len(box) != 4:
        raise LayoutError(f"ring box must be (x0, y0, x1, y1), not {box!r}")
    ix0, iy0, ix1, iy1 = (to_nm(v, "ring box") for v in box)
    ring = to_nm(width, "ring width")
    if ring < PAD:
        raise LayoutError(f"ring width {width} um is below {PAD / 1000} um (met1.5 around mcon.1)")
    inset = floor_grid((ring - CUT) // 2)
    short = max(0, rule("licon.2") - inset)
    if min(ix1 - ix0, iy1 - iy0) < max(rule("difftap.3"), CUT + 2 * short):
        opening = max(rule("difftap.3"), CUT + 2 * short) / 1000
        raise LayoutError(f"ring opening is narrower than {opening} um (difftap.3, licon.2)")
    start = len(cell.shapes)
    tap, contact = TAP[kind]
    ox0, oy0, ox1, oy1 = ix0 - ring, iy0 - ring, ix1 + ring, iy1 + ring
    sides = [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]
    for layer in (tap, "li"):
        for side in sides:
            cell.paint_nm(layer, *side)

    # contacts run along each side, mcon sits in the corners; the side runs stop short so
    # their cuts keep licon.2 from the cuts of the top and bottom runs
    cell.paint_nm(contact, ix0, oy0 + inset, ix1, oy0 + inset + CUT)
    cell.paint_nm(contact, ix0, oy1 - inset - CUT, ix1, oy1 - inset)
    cell.paint_nm(contact, ox0 + inset, iy0 + short, ox0 + inset + CUT, iy1 - short)
    cell.paint_nm(contact, ox1 - inset - CUT, iy0 + short, ox1 - inset, iy1 - short)
    for cx in (ox0 + inset, ox1 - inset - CUT):
        for cy in (oy0 + inset, oy1 - inset - CUT):
            cell.paint_nm("mcon", cx, cy, cx + CUT, cy + CUT)
    for side in sides:
        cell.paint_nm("metal1", *side)

    if kind == "n":
        margin = rule("difftap.10")
        cell.paint_nm("nwell", ox0 - margin, oy0 - margin, ox1 + margin, oy1 + margin)
    return terminals(cell, start, metal=sides, outer=(ox0, oy0, ox1, oy1))


# via1 as Magic draws it: 0.26 um with its enclosures; metal1 and metal2 need 0.03 um more on
# two opposite sides (via.5a, met2.5), which makes the metal 0.32 um long and its area met1.6
VIA = 260
VIA_EXTRA = 30


def via_nm(cell, x0, y0, along="y"):
    """via1 with its lower left corner at (x0, y0) nm and its metal1 and metal2; returns the metal box"""
    if along not in ("x", "y"):
        raise LayoutError(f"via metal runs along 'x' or 'y', not {along!r}")
    grow_x, grow_y = (0, VIA_EXTRA) if along == "y" else (VIA_EXTRA, 0)
    cell.paint_nm("via1", x0, y0, x0 + VIA, y0 + VIA)
    box = (x0 - grow_x, y0 - grow_y, x0 + VIA + grow_x, y0 + VIA + grow_y)
    cell.paint_nm("metal1", *box)
    cell.paint_nm("metal2", *box)
    return box


def via(cell, x, y, along="y"):
    """via1 from metal1 to metal2, lower left corner at (x, y) um; returns the metal box in um,
    0.26 um wide and 0.32 um long along the axis given"""
    return to_um(via_nm(cell, to_nm(x), to_nm(y), along))


def check_pattern(pattern):
    if not isinstance(pattern, str):
        raise LayoutError(f"pattern must be a string of A and B, not {pattern!r}")
    if not pattern:
        raise LayoutError("empty pattern")
    if set(pattern) - set("AB"):
        raise LayoutError(f"pattern {pattern!r} has letters other than A and B")
    if pattern != pattern[::-1]:
        raise LayoutError(f"pattern {pattern!r} is not a palindrome, so not common-centroid")


def check_matched(device, width, length, dummies, pattern):
    check_device(device)
    width = check_width(device, width)
    length = check_length(length)
    if not isinstance(dummies, bool):
        raise LayoutError(f"dummies must be True or False, not {dummies!r}")
    check_pattern(pattern)
    return width, length


def wired_strip(cell, device, width, length, bars, nets, dummies, x, y):
    """fingers on one strip, joined on three levels; every size in nm, checked by the caller

    bars[k] is "top" or "bottom": the poly bar that finger k joins (the fingers at the ends join
    the top bar); nets[k] is the net of diffusion k: "source", "up" or "down" for the drain
    brought out above or below on metal2, or "gate" for a drain tied to the top bar by li (a
    diode), whose metal1 pads then stand in for the top gate's pad. From the strip outwards: above,
    the top bar, the source bar on metal1, the metal2 bar of "up" and the top gate's pad; below, the
    dummies' heads, the bottom bar, the metal2 bar of "down" and the bottom gate's pad. Returns
    boxes in nm.
    """
    diffusion, contact = DIFFUSION[device]
    start = len(cell.shapes)
    count = len(bars) + 2 * dummies
    gates = [x + END + k * (length + SHARED) for k in range(count)]
    right = gates[-1] + length + END
    top = y + width
    cell.paint_nm(diffusion, x, y, right, top)
    for gate in gates:
        cell.paint_nm("poly", gate, y - rule("poly.8"), gate + length, top + rule("poly.8"))

    # a contact on every diffusion, and in its middle an mcon with a metal1 pad as long as a via1's
    margin = rule("licon.5c")
    lefts = [x + rule("licon.5a")] + [g + length + rule("licon.11") for g in gates[:-1]]
    lefts.append(right - rule("licon.5a") - CUT)
    cut_y = y + floor_grid((width - CUT) // 2)
    inset = (VIA - CUT) // 2
    pads = []
    for left in lefts:
        cell.paint_nm(contact, left, y + margin, left + CUT, top - margin)
        cell.paint_nm("li", left, y + margin - rule("li.5"), left + CUT, top - margin + rule("li.5"))
        cell.paint_nm("mcon", left, cut_y, left + CUT, cut_y + CUT)
        pad = (left - rule("met1.5"), cut_y - inset - VIA_EXTRA,
               left + CUT + rule("met1.5"), cut_y + CUT + inset + VIA_EXTRA)
        cell.paint_nm("metal1", *pad)
        pads.append(pad)
    outer = [pads[0], pads[-1]] if dummies else []
    real = gates[dummies:count - dummies]
    pads = pads[dummies:len(pads) - dummies]
    vias = {"up": [], "down": []}
    for left, net in zip(lefts[dummies:], nets):
        if net in vias:
            vias[net].append(via_nm(cell, left - inset, cut_y - inset))

    # the poly bars; a bar that passes over fingers of the other bar clears their end caps
    inset = floor_grid((length - CUT) // 2)
    overhang = max(0, rule("licon.8") - inset)
    clear = max(pc_space(device), rule("poly.8") + rule("poly.2") + rule("licon.8a"))
    heads, bar_li = {}, {}
    for side in ("top", "bottom"):
        own = [gate for gate, bar in zip(real, bars) if bar == side]
        if not own:
            continue
        first, last = real.index(own[0]), real.index(own[-1])
        space = pc_space(device) if all(bar == side for bar in bars[first:last + 1]) else clear
        near, far = (top + space, top + space + CUT) if side == "top" else (y - space - CUT, y - space)
        cell.paint_nm("poly", own[0] - overhang, near - rule("licon.8a"),
                      own[-1] + length + overhang, far + rule("licon.8a"))
        for gate in own:
            if side == "top":
                cell.paint_nm("poly", gate, top, gate + length, near)
            else:
                cell.paint_nm("poly", gate, far, gate + length, y)
            cell.paint_nm("pc", gate + inset, near, gate + inset + CUT, far)
        bar_li[side] = (own[0] + inset - rule("li.5"), near, own[-1] + inset + CUT + rule("li.5"), far)
        cell.paint_nm("li", *bar_li[side])
        heads[side] = (own[len(own) // 2] + inset, near, far)

    # diodes: li from the contact up to the top bar's li, which is at least li.3 above the other contacts' li
    tied = [left for left, net in zip(lefts[dummies:], nets) if net == "gate"]
    if tied and "top" not in heads:
        raise LayoutError("a drain tied to the gate needs fingers on the top bar")
    for left in tied:
        x0, near, x1, far = bar_li["top"]
        cell.paint_nm("li", left, top - margin + rule("li.5"), left + CUT, far)
        cell.paint_nm("li", min(left, x0), near, max(left + CUT, x1), far)

    dummy_pads = []
    for gate in (gates[0], gates[-1]) if dummies else ():
        pad, end = gate_head(cell, device, gate, length, y, False)
        cell.paint_nm("poly", gate, end, gate + length, y)
        dummy_pads.append(pad)

    # sources: metal1 up to a bar clear of the pads in the strip
    sources = [pad for pad, net in zip(pads, nets) if net == "source"]
    bar_y = pads[0][3] + rule("met1.2")
    source = (sources[0][0], bar_y, sources[-1][2], bar_y + PAD)
    cell.paint_nm("metal1", *source)
    for pad in sources:
        cell.paint_nm("metal1", pad[0], pad[1], pad[2], source[1])

    # drains: metal2 up or down to a bar with a via1 at its first column, the drain's terminal;
    # its metal1 clears the source bar above and the pads and dummy heads below
    rows = {"up": source[3] + rule("met1.2") + VIA_EXTRA,
            "down": min([pads[0][1]] + [pad[1] for pad in dummy_pads]) - rule("met1.2") - VIA_EXTRA - VIA}
    drains = {}
    for side, column in vias.items():
        if not column:
            continue
        row = rows[side]
        for metal in column:
            if side == "up":
                cell.paint_nm("metal2", metal[0], metal[3], metal[2], row + VIA)
            else:
                cell.paint_nm("metal2", metal[0], row, metal[2], metal[1])
        cell.paint_nm("metal2", column[0][0], row - VIA_EXTRA, column[-1][2], row + VIA + VIA_EXTRA)
        drains[side] = via_nm(cell, column[0][0], row)

    # gate pads beyond all metal1, on li from the bars
    gate_pads = {}
    for side, (pc_x, near, far) in heads.items():
        if side == "top" and tied:
            continue
        li_x = (pc_x - rule("li.5"), pc_x + CUT + rule("li.5"))
        metal = [s for s in cell.shapes[start:] if s[0] == "metal1"]
        if side == "top":
            mcon_y = max(far, max(s[4] for s in metal) + rule("met1.2") + rule("met1.5"))
            cell.paint_nm("li", li_x[0], far, li_x[1], mcon_y + CUT)
        else:
            mcon_y = min(near - CUT, min(s[2] for s in metal) - rule("met1.2") - rule("met1.5") - CUT)
            cell.paint_nm("li", li_x[0], mcon_y, li_x[1], near)
        gate_pads[side] = stack(cell, pc_x, mcon_y)

    if device == "pfet_01v8":
        well(cell, (x, y, right, top))
    return {"top": gate_pads.get("top"), "bottom": gate_pads.get("bottom"), "up": drains.get("up"),
            "down": drains.get("down"), "source": source, "dummy_gates": dummy_pads, "outer": outer,
            "tied": [pad for pad, net in zip(pads, nets) if net == "gate"]}


def pair_nets(pattern):
    """net of each diffusion between the fingers, drains at the ends or sources at the ends, whichever
    puts every drain between two fingers of one letter; None where neither does"""
    for drains_at_ends in (True, False):
        nets = []
        for k in range(len(pattern) + 1):
            beside = {pattern[j] for j in (k - 1, k) if 0 <= j < len(pattern)}
            if (k % 2 == 0) != drains_at_ends:
                nets.append("source")
            elif len(beside) == 1:
                nets.append("drain_" + beside.pop().lower())
            else:
                break
        else:
            return nets
    return None


def balanced_nets(pattern, unbalanced):
    """diffusion nets of a pattern with as many A as B fingers on one shared source"""
    counts = pattern.count("A"), pattern.count("B")
    if counts[0] != counts[1]:
        raise LayoutError(f"pattern {pattern!r} has {counts[0]} A and {counts[1]} B fingers, so {unbalanced}")
    nets = pair_nets(pattern)
    if nets is None:
        raise LayoutError(f"pattern {pattern!r} puts a drain between an A and a B finger either way, "
                          "so A and B cannot share one source")
    return nets


def matched_pair(cell, device, width, length, pattern="ABBA", dummies=True, x=0.0, y=0.0):
    """common-centroid differential pair on one strip, one finger per letter, A and B on one source

    returns, in um: gate_a, gate_b, drain_a, drain_b, source, dummy_gates, outer, bbox, well
    gate_a, gate_b: metal1 pads, above the strip for the letter at the ends, below for the other
    drain_a, drain_b: via1 on each drain's metal2 bar (metal1 and metal2), the ends' letter's above
    source: the metal1 bar above the strip; dummy_gates: metal1 pads below the strip
    outer: metal1 pads of the dummies' outer diffusions, for the caller to tie ([] without dummies)
    bbox: all but the well; well: the n-well of a pfet, None for an nfet
    """
    width, length = check_matched(device, width, length, dummies, pattern)
    nets = balanced_nets(pattern, "not common-centroid")
    x, y = to_nm(x), to_nm(y)
    start = len(cell.shapes)

    # the letter at the ends joins the top bar and brings its drain up
    outside = pattern[0]
    inside = "AB".replace(outside, "")
    bars = ["top" if letter == outside else "bottom" for letter in pattern]
    sides = {f"drain_{outside.lower()}": "up", f"drain_{inside.lower()}": "down"}
    nets = [sides.get(net, net) for net in nets]
    drawn = wired_strip(cell, device, width, length, bars, nets, dummies, x, y)
    gate = {outside: drawn["top"], inside: drawn["bottom"]}
    drain = {outside: drawn["up"], inside: drawn["down"]}
    return terminals(cell, start, gate_a=gate["A"], gate_b=gate["B"], drain_a=drain["A"], drain_b=drain["B"],
                     source=drawn["source"], dummy_gates=drawn["dummy_gates"], outer=drawn["outer"])


def diode_pair(cell, device, width, length, pattern="ABBA", dummies=True, x=0.0, y=0.0):
    """1:1 current mirror drawn as a matched pair, one finger per letter on one strip, but with every
    gate on the top bar and A's drains tied to that bar by li, so A is the diode

    returns, in um: diode, drain_b, source, dummy_gates, outer, bbox, well
    diode: metal1 pads of A's drains, which carry the gate too
    drain_b: via1 on B's drain bar below the strip (metal1 and metal2)
    source: the metal1 bar above the strip; dummy_gates: metal1 pads below the strip
    outer: metal1 pads of the dummies' outer diffusions, for the caller to tie ([] without dummies)
    bbox: all but the well; well: the n-well of a pfet, None for an nfet
    """
    width, length = check_matched(device, width, length, dummies, pattern)
    nets = balanced_nets(pattern, "not 1:1")
    x, y = to_nm(x), to_nm(y)
    start = len(cell.shapes)
    nets = [{"drain_a": "gate", "drain_b": "down"}.get(net, net) for net in nets]
    drawn = wired_strip(cell, device, width, length, ["top"] * len(pattern), nets, dummies, x, y)
    return terminals(cell, start, diode=drawn["tied"], drain_b=drawn["down"], source=drawn["source"],
                     dummy_gates=drawn["dummy_gates"], outer=drawn["outer"])


def mirror(cell, device, width, length, pattern="ABBA", dummies=True, x=0.0, y=0.0):
    """ratioed current mirror on one strip: each letter a drain between two fingers, all gates on one
    poly bar, all sources joined; the ratio is the count of B over the count of A

    returns, in um: gate, source, drain_a, drain_b, dummy_gates, outer, bbox, well
    gate: metal1 pad above the strip; source: the metal1 bar above the strip
    drain_a, drain_b: via1 on each drain's metal2 bar (metal1 and metal2), A's above, B's below
    dummy_gates: metal1 pads below the strip
    outer: metal1 pads of the dummies' outer diffusions, for the caller to tie ([] without dummies)
    bbox: all but the well; well: the n-well of a pfet, None for an nfet
    """
    width, length = check_matched(device, width, length, dummies, pattern)
    for letter in "AB":
        if letter not in pattern:
            raise LayoutError(f"pattern {pattern!r} has no {letter}, so no ratio")
    x, y = to_nm(x), to_nm(y)
    start = len(cell.shapes)

    drains = ["up" if letter == "A" else "down" for letter in pattern]
    nets = ["source"]
    for drain in drains:
        nets += [drain, "source"]
    drawn = wired_strip(cell, device, width, length, ["top"] * 2 * len(pattern), nets, dummies, x, y)
    return terminals(cell, start, gate=drawn["top"], source=drawn["source"], drain_a=drawn["up"],
                     drain_b=drawn["down"], dummy_gates=drawn["dummy_gates"], outer=drawn["outer"])
