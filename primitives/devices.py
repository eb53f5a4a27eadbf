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
