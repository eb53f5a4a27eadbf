from .devices import CUT, check_count, floor_grid, rule, stack, terminals
from .magic import LayoutError, to_nm
from .rules import MIM_MIN_SIDE, XHIGH_WIDTHS

# Magic extracts l of a res_xhigh_po 0.16 um longer than the uhrpoly drawn between its heads
EXTRA_LENGTH = 160
HEAD = rule("licon.1c") + 2 * rule("li.5")
# Magic grows urpm 0.2 um around the body and only then widens it to urpm.1a. Legs less than 0.4 um
# apart merge before the widening, and a lone head then meets the body in a neck narrower than
# urpm.1a, so the legs keep the spacing of the kit's own serpentine.
GAP = 480

SPACE = rule("capm.2a")
MARGIN = rule("capm.3")
VIA2 = rule("via2.1a") + 2 * rule("via2.4")
VIA2_METAL2 = rule("via2.4a") - rule("via2.4")
VIA2_METAL3 = rule("met3.4") - rule("via2.4")
VIA3 = rule("via3.1") + 2 * rule("via3.4")
VIA3_METAL3 = rule("via3.5") - rule("via3.4")
VIA3_METAL4 = rule("met4.3") - rule("via3.4")

# Magic's met4.5a check cuts the metal4 within 0.4 um of each wide column into a piece of its own,
# and two such pieces on the bar between columns must stay 0.4 um apart, so the columns keep three
# times met4.5a apart.
CONTACT_INSET = max(rule("capm.4") - rule("via3.4"), (3 * rule("met4.5a") - SPACE) // 2 + VIA3_METAL4)


def check_xhigh_width(value):
    nm = to_nm(value, "res_xhigh_po width")
    if nm not in [to_nm(width) for width in XHIGH_WIDTHS]:
        kit = ", ".join(f"{width:g}" for width in XHIGH_WIDTHS)
        raise LayoutError(f"res_xhigh_po width {value} um is not one of the kit's {kit} um")
    return nm


def shortest_leg(width, legs):
    """one straight square in every leg beyond the corner squares of its bends, in nm"""
    return (min(legs - 1, 2) + 1) * width


def extracted_length(width, heights):
    """l in nm that Magic extracts from legs of these uhrpoly heights (corners included), joined by
    bends GAP long: straight squares whole, each corner square half, and the bends' runs whole"""
    bends = len(heights) - 1
    return EXTRA_LENGTH + sum(heights) - bends * width + bends * GAP


def leg_heights(width, length, legs):
    """uhrpoly height of each leg in nm, corners included; the first leg takes what the grid leaves over"""
    total = length - EXTRA_LENGTH + (legs - 1) * (width - GAP)
    least = shortest_leg(width, legs)
    if total < legs * least:
        shortest = extracted_length(width, [least] * legs) / 1000
        raise LayoutError(f"res_xhigh_po length {length / 1000} um is too short for {legs} legs of "
                          f"{width / 1000} um: at least {shortest:g} um keeps a straight square in every leg")
    height = total // (5 * legs) * 5
    return [total - (legs - 1) * height] + [height] * (legs - 1)


def head(cell, left, width, edge, up):
    """xpc beyond the body edge, li over it and on to an mcon with its metal1 pad"""
    sign = 1 if up else -1
    far = edge + sign * HEAD
    tip = far + sign * CUT
    cell.paint_nm("xpc", left, min(edge, far), left + width, max(edge, far))
    cell.paint_nm("li", left, min(edge, tip), left + width, max(edge, tip))
    return stack(cell, left + floor_grid((width - CUT) // 2), min(far, tip))


def xhigh_resistor(cell, width, length, legs=1, x=0.0, y=0.0):
    """res_xhigh_po serpentine of vertical legs, the first one's head at the bottom and the bends
    alternating top and bottom, lower left corner at (x, y); Magic extracts exactly l = length

    returns, in um: ends, the metal1 pads at the start of the first leg and at the end of the last
    (above for an odd leg count, below for an even one), and bbox
    """
    width = check_xhigh_width(width)
    length = to_nm(length, "res_xhigh_po length")
    check_count(legs, "leg count")
    x, y = to_nm(x), to_nm(y)
    heights = leg_heights(width, length, legs)
    start = len(cell.shapes)

    # the first leg reaches lower than the others by what the grid left over
    reach = HEAD + CUT + rule("met1.5")
    bottom = y + reach + heights[0] - heights[-1]
    top = bottom + heights[-1]
    lefts = [x + k * (width + GAP) for k in range(legs)]
    cell.paint_nm("uhrpoly", lefts[0], top - heights[0], lefts[0] + width, top)
    for left in lefts[1:]:
        cell.paint_nm("uhrpoly", left, bottom, left + width, top)
    for k in range(legs - 1):
        edge = top - width if k % 2 == 0 else bottom
        cell.paint_nm("uhrpoly", lefts[k] + width, edge, lefts[k + 1], edge + width)

    up = legs % 2 == 1
    ends = [head(cell, lefts[0], width, top - heights[0], False),
            head(cell, lefts[-1], width, top if up else bottom, up)]
    return terminals(cell, start, ends=ends)


def check_side(value, what):
    nm = to_nm(value, what)
    if nm < to_nm(MIM_MIN_SIDE):
        raise LayoutError(f"{what} {value} um is below the kit's {MIM_MIN_SIDE} um")
    return nm


def via2_nm(cell, x0, y0):
    """via2 with its lower left corner at (x0, y0) nm; returns its metal2 pad, grown along y"""
    cell.paint_nm("via2", x0, y0, x0 + VIA2, y0 + VIA2)
    pad = (x0, y0 - VIA2_METAL2, x0 + VIA2, y0 + VIA2 + VIA2_METAL2)
    cell.paint_nm("metal2", *pad)
    return pad


def mim_array(cell, width, length, columns, rows, x=0.0, y=0.0):
    """columns x rows cap_mim_m3_1 units of width x length um on one metal3 bottom plate, the top
    plates joined on metal4, lower left corner at (x, y)

    Nothing is painted below metal2 except the two via2 landings, which lie on the lower edge with
    the lower edges of their metal2 pads at y: bottom's at the left end, on a metal3 tab of the
    plate, and top's at the right end, on a metal3 island capm.2b below the plate that a via3 joins
    to the metal4. Returns, in um: top and bottom (the metal2 pads) and bbox.
    """
    width = check_side(width, "MiM width")
    length = check_side(length, "MiM length")
    check_count(columns, "column count")
    check_count(rows, "row count")
    x, y = to_nm(x), to_nm(y)
    start = len(cell.shapes)

    # island for the top plate at the right end, the plate above it
    right = x + columns * width + (columns - 1) * SPACE + 2 * MARGIN
    row = y + VIA2_METAL2
    island_x = right - VIA3 - 2 * VIA3_METAL3
    via3_y = row + VIA2 + VIA2_METAL3
    cell.paint_nm("metal3", island_x, row - VIA2_METAL3, right, via3_y + VIA3 + VIA3_METAL3)
    cell.paint_nm("via3", island_x + VIA3_METAL3, via3_y, island_x + VIA3_METAL3 + VIA3, via3_y + VIA3)
    top = via2_nm(cell, island_x + (VIA3 + 2 * VIA3_METAL3 - VIA2) // 2, row)
    plate_y = via3_y + VIA3 + VIA3_METAL3 + rule("capm.2b")
    cell.paint_nm("metal3", x, plate_y, right, plate_y + rows * length + (rows - 1) * SPACE + 2 * MARGIN)

    # bottom plate down to its own via2 on a tab at the left end
    cell.paint_nm("metal3", x, row - VIA2_METAL3, x + VIA2 + 2 * VIA2_METAL3, plate_y)
    bottom = via2_nm(cell, x + VIA2_METAL3, row)

    # units, each top plate under a metal4 column that runs down to the bar over the via3
    bar = via3_y - VIA3_METAL4
    for i in range(columns):
        unit_x = x + MARGIN + i * (width + SPACE)
        for j in range(rows):
            unit_y = plate_y + MARGIN + j * (length + SPACE)
            cell.paint_nm("mimcap", unit_x, unit_y, unit_x + width, unit_y + length)
            cell.paint_nm("mimcc", unit_x + CONTACT_INSET, unit_y + CONTACT_INSET,
                          unit_x + width - CONTACT_INSET, unit_y + length - CONTACT_INSET)
        cell.paint_nm("metal4", unit_x + CONTACT_INSET - VIA3_METAL4, bar,
                      unit_x + width - CONTACT_INSET + VIA3_METAL4, unit_y + length - CONTACT_INSET + VIA3_METAL4)
    cell.paint_nm("metal4", x + MARGIN + CONTACT_INSET - VIA3_METAL4, bar,
                  island_x + VIA3_METAL3 + VIA3 + VIA3_METAL4, via3_y + VIA3 + VIA3_METAL4)
    return terminals(cell, start, top=top, bottom=bottom)
