from .devices import CUT, PAD, TAP, terminals, well
from .magic import LayoutError, to_nm

MCON_SPACE = 190  # mcon.2
PITCH = CUT + MCON_SPACE
END_MARGIN = 120  # licon.7
METAL_SPACE = 140  # met1.2
ENCLOSURE = 30  # met1.4


def tap_row(cell, kind, x0, x1, y, height=PAD / 1000, openings=(), own_well=True):
    """straight tap from x0 to x1 with its lower edge at y: diffusion, contacts and li all along, an mcon
    row and metal1 except over the openings ((x0, x1) in um, for wires on metal1 that cross the tap);
    an n row also draws its well unless own_well is False (the caller's well then holds the tap).
    Returns metal (the metal1 boxes, left to right) and bbox in um."""
    if kind not in TAP:
        raise LayoutError(f"unknown tap kind {kind!r}, expected 'n' or 'p'")
    if not isinstance(own_well, bool):
        raise LayoutError(f"own_well must be True or False, not {own_well!r}")
    x0, x1, y = to_nm(x0, "tap start"), to_nm(x1, "tap end"), to_nm(y, "tap edge")
    height = to_nm(height, "tap height")
    if height < PAD:
        raise LayoutError(f"tap height {height / 1000} um is below {PAD / 1000} um (met1.5 around mcon.1)")
    shortest = CUT + 2 * END_MARGIN
    if x1 - x0 < shortest:
        raise LayoutError(f"tap from {x0 / 1000} to {x1 / 1000} um is shorter than {shortest / 1000} um")
    gaps = sorted((to_nm(a, "opening"), to_nm(b, "opening")) for a, b in openings)
    pieces, left = [], x0
    for a, b in gaps:
        if a >= b or a - METAL_SPACE < left or b + METAL_SPACE > x1:
            raise LayoutError(f"opening ({a / 1000}, {b / 1000}) um does not lie inside the tap's metal")
        pieces.append((left, a - METAL_SPACE))
        left = b + METAL_SPACE
    pieces.append((left, x1))
    for a, b in pieces:
        if b - a < PAD:
            raise LayoutError(f"tap metal from {a / 1000} to {b / 1000} um is narrower than {PAD / 1000} um")

    start = len(cell.shapes)
    diffusion, contact = TAP[kind]
    cell.paint_nm(diffusion, x0, y, x1, y + height)
    cell.paint_nm("li", x0, y, x1, y + height)
    inset = (height - CUT) // 10 * 5
    metal, cuts = [], []
    for a, b in pieces:
        count = (b - a - CUT - 2 * ENCLOSURE) // PITCH + 1
        first = a + (b - a - (count - 1) * PITCH - CUT) // 10 * 5
        cuts += [first + k * PITCH for k in range(count)]
        cell.paint_nm("metal1", a, y, b, y + height)
        metal.append((a, y, b, y + height))

    # mcon and the tap contact share the li plane, so the contact runs between the mcons
    left = x0 + END_MARGIN
    for cut in cuts + [x1 - END_MARGIN]:
        if min(cut, x1 - END_MARGIN) - left >= CUT:
            cell.paint_nm(contact, left, y + inset, min(cut, x1 - END_MARGIN), y + inset + CUT)
        left = max(left, cut + CUT)
    for cut in cuts:
        cell.paint_nm("mcon", cut, y + inset, cut + CUT, y + inset + CUT)
    if kind == "n" and own_well:
        well(cell, (x0, y, x1, y + height))
    return terminals(cell, start, metal=metal)
