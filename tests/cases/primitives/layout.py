import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path[:0] = [str(ROOT), str(HERE)]

from grid import MIRRORS, MOSFETS, PAIRS, PORTS, SIDE_TAPS, STRIPS, diffusion_nets  # noqa: E402
from primitives import RULES, Cell, LayoutError, guard_ring, mosfet, write_gds  # noqa: E402
from primitives import diode_pair, matched_pair, mirror  # noqa: E402
from grid import DIODES, LOGIC, LOGIC_ROW, MIMS, RESISTORS, TRIGGERS  # noqa: E402
from primitives import inverter, mim_array, nand, nor, switch, tap_row, trigger_inverter  # noqa: E402
from primitives import xhigh_resistor  # noqa: E402
from primitives.devices import PAD, VIA, VIA_EXTRA, via_nm  # noqa: E402
from primitives.magic import to_nm, to_um  # noqa: E402
from blocks.injector.layout import draw as draw_injector  # noqa: E402

CLEAR = to_nm(RULES["difftap.3"])
CUT = to_nm(RULES["mcon.1"])
OPENING = 390


def nm(box):
    return tuple(to_nm(v) for v in box)


def contact(cell, strip, with_via):
    """mcon in the middle of a diffusion's li and its metal1 pad, as long as a via1's metal, with
    via1 over it if asked; returns the pad and the via's metal (or None)"""
    x0, y0, x1, y1 = nm(strip)
    cut_y = (y0 + y1 - CUT) // 10 * 5
    cell.paint_nm("mcon", x0, cut_y, x0 + CUT, cut_y + CUT)
    inset = (VIA - CUT) // 2
    margin = to_nm(RULES["met1.5"])
    metal = via_nm(cell, x0 - inset, cut_y - inset) if with_via else None
    pad = (x0 - margin, cut_y - inset - VIA_EXTRA, x1 + margin, cut_y + CUT + inset + VIA_EXTRA)
    cell.paint_nm("metal1", *pad)
    return pad, metal


def wire_mosfet(cell, name):
    spec = MOSFETS.get(name) or SIDE_TAPS[name]
    fet = mosfet(cell, spec["device"], spec["width"], spec["length"], spec["fingers"], spec["dummies"])
    nets = diffusion_nets(spec["fingers"], spec["dummies"])
    if len(nets) != len(fet["diffusions"]):
        raise LayoutError(f"{name}: mosfet drew {len(fet['diffusions'])} diffusions, the grid wires {len(nets)}")
    pads = {"S": [], "D": [], "B": []}
    vias = {"S": [], "D": []}
    for strip, net in zip(fet["diffusions"], nets):
        pad, metal = contact(cell, strip, net != "B")
        pads[net].append(pad)
        if net != "B":
            vias[net].append(metal)

    # sources down and drains up on metal2, each to its own bar
    x0, y0, x1, y1 = nm(fet["bbox"])
    for net, bar in (("S", (y0 - VIA, y0)), ("D", (y1, y1 + VIA))):
        column = vias[net]
        for metal in column:
            if net == "S":
                cell.paint_nm("metal2", metal[0], bar[0], metal[2], metal[3])
            else:
                cell.paint_nm("metal2", metal[0], metal[1], metal[2], bar[1])
        cell.paint_nm("metal2", column[0][0], bar[0], column[-1][2], bar[1])
    return fet, pads


def draw_mosfet(name):
    cell = Cell(name)
    fet, pads = wire_mosfet(cell, name)
    kind = "p" if MOSFETS[name]["device"] == "nfet_01v8" else "n"
    x0, y0, x1, y1 = cell.bbox_nm({shape[0] for shape in cell.shapes} - {"nwell"})
    ring = guard_ring(cell, kind, to_um((x0 - CLEAR, y0 - CLEAR, x1 + CLEAR, y1 + CLEAR)))

    bottom = tie_dummies(cell, ring, [to_um(pad) for pad in pads["B"]], fet["dummy_gates"])
    labels(cell, name, {"D": pads["D"][0], "G": nm(fet["gate"]), "S": pads["S"][0], "B": bottom})
    return cell


def tie_dummies(cell, ring, outer, gates, sideways=False):
    """dummies on metal1: outer diffusions (pads in um) to the ring's sides, gates down to its bottom or
    out to its sides; returns the ring's bottom side"""
    bottom, _, left, right = (nm(side) for side in ring["metal"])
    if outer:
        first, last = (nm(pad) for pad in outer)
        cell.paint_nm("metal1", left[2], first[1], first[0], first[3])
        cell.paint_nm("metal1", last[2], last[1], right[0], last[3])
    for k, pad in enumerate(gates):
        pad = nm(pad)
        if not sideways:
            cell.paint_nm("metal1", pad[0], bottom[3], pad[2], pad[1])
        elif k == 0:
            cell.paint_nm("metal1", left[2], pad[1], pad[0], pad[3])
        else:
            cell.paint_nm("metal1", pad[2], pad[1], right[0], pad[3])
    return bottom


def draw_matched(name):
    """a pair, a mirror or a diode pair in a tap ring, its dummies tied to the ring"""
    spec = PAIRS.get(name) or MIRRORS.get(name) or DIODES[name]
    cell = Cell(name)
    args = spec["device"], spec["width"], spec["length"], spec["pattern"], spec["dummies"]
    if name in PAIRS:
        fet = matched_pair(cell, *args)
        boxes = {"GA": fet["gate_a"], "GB": fet["gate_b"], "DA": fet["drain_a"]}
    elif name in MIRRORS:
        fet = mirror(cell, *args)
        boxes = {"G": fet["gate"], "DA": fet["drain_a"]}
    else:
        fet = diode_pair(cell, *args)
        boxes = {"DA": fet["diode"][0]}
    boxes.update(DB=fet["drain_b"], S=fet["source"])
    kind = "p" if spec["device"] == "nfet_01v8" else "n"
    x0, y0, x1, y1 = nm(fet["bbox"])
    ring = guard_ring(cell, kind, to_um((x0 - CLEAR, y0 - CLEAR, x1 + CLEAR, y1 + CLEAR)))

    # a diode pair with B at the ends has B's drain via1 0.115 um beside the drop from the left dummy's
    # gate, so its dummy gates go out to the ring's sides
    bottom = tie_dummies(cell, ring, fet["outer"], fet["dummy_gates"], sideways=name in DIODES)
    labels(cell, name, {**{net: nm(box) for net, box in boxes.items()}, "B": bottom})
    return cell


def draw_side_tap(name):
    cell = Cell(name)
    fet, pads = wire_mosfet(cell, name)
    x0, y0, x1, y1 = cell.bbox_nm({shape[0] for shape in cell.shapes} - {"nwell"})

    # the ring's well overlaps the device's by 0.07 um, so both are one well; narrowest opening
    left = x1 + CLEAR + PAD
    ring = guard_ring(cell, "n", to_um((left, y0, left + OPENING, y1)))
    labels(cell, name, {"D": pads["D"][0], "G": nm(fet["gate"]), "S": pads["S"][0],
                        "B": nm(ring["metal"][0])})
    return cell


def draw_strip(name):
    spec = STRIPS[name]
    return draw_injector(name, spec["widths"], spec["length"])


def draw_trigger(name):
    """a trigger inverter between a well tap above and a substrate tap below, its buses tied to them"""
    spec = TRIGGERS[name]
    cell = Cell(name)
    fet = trigger_inverter(cell, spec["p_input"], spec["n_input"], spec["p_limit"], spec["n_limit"],
                           spec["feedback"])
    x0, y0, x1, y1 = nm(fet["bbox"])
    space = to_nm(RULES["met1.2"])
    well_tap = tap_row(cell, "n", *to_um((x0, x1, y1 + space)))
    substrate = tap_row(cell, "p", *to_um((x0, x1, y0 - space - PAD)))
    well = nm(fet["well"])
    cell.paint_nm("nwell", well[0], well[1], well[2], nm(well_tap["well"])[1])
    vdd, vss = nm(fet["vdd"]), nm(fet["vss"])
    cell.paint_nm("metal1", vdd[0], vdd[3], vdd[0] + PAD, y1 + space)
    cell.paint_nm("metal1", vss[0], y0 - space, vss[0] + PAD, vss[1])

    boxes = {"IN": fet["input"], "OUT": fet["output"], "FB": fet["feedback"],
             "VDD": well_tap["metal"][0], "VSS": substrate["metal"][0]}
    for port in PORTS[name]:
        if port in ("VBP", "VBN"):
            cell.label(port, "metal2", fet["p_bias" if port == "VBP" else "n_bias"], port=True)
        else:
            cell.label(port, "metal1", boxes[port], port=True)
    return cell


def logic_gate(cell, spec, room=None, x=0.0):
    kind = spec["kind"]
    if kind == "inverter":
        return inverter(cell, spec["nfet"], spec["pfet"], room, x=x)
    if kind == "switch":
        return switch(cell, spec["nfet"], spec["fingers"], room, x=x)
    return (nand if kind == "nand" else nor)(cell, spec["inputs"], spec["nfet"], spec["pfet"], room, x=x)


def draw_logic(name):
    cell = Cell(name)
    gate = logic_gate(cell, LOGIC[name])
    for port, box in zip(PORTS[name], [*gate["inputs"], gate["output"], gate["vdd"], gate["vss"]]):
        cell.label(port, "metal1", box, port=True)
    return cell


def draw_logic_row(name):
    """gates abutted left to right in one frame, sharing the rails"""
    spec = LOGIC_ROW[name]
    cell = Cell(name)
    x, pins = 0.0, []
    for gate_name in spec["gates"]:
        gate = logic_gate(cell, LOGIC[gate_name], spec["room"], x)
        pins += [*gate["inputs"], gate["output"]]
        x = gate["bbox"][2]
    for port, box in zip(PORTS[name], [*pins, gate["vdd"], gate["vss"]]):
        cell.label(port, "metal1", box, port=True)
    return cell


def draw_resistor(name):
    """a serpentine in a substrate tap ring that keeps poly.9 from its heads and legs"""
    spec = RESISTORS[name]
    cell = Cell(name)
    resistor = xhigh_resistor(cell, spec["width"], spec["length"], spec["legs"])
    x0, y0, x1, y1 = nm(resistor["bbox"])
    clear = to_nm(RULES["poly.9"])
    ring = guard_ring(cell, "p", to_um((x0 - clear, y0 - clear, x1 + clear, y1 + clear)))
    labels(cell, name, {"R0": nm(resistor["ends"][0]), "R1": nm(resistor["ends"][1]), "VSS": nm(ring["metal"][0])})
    return cell


def draw_mim(name):
    spec = MIMS[name]
    cell = Cell(name)
    array = mim_array(cell, spec["width"], spec["length"], spec["columns"], spec["rows"])
    cell.label("TOP", "metal2", array["top"], port=True)
    cell.label("BOT", "metal2", array["bottom"], port=True)
    return cell


def labels(cell, name, boxes):
    for port in PORTS[name]:
        cell.label(port, "metal1", to_um(boxes[port]), port=True)


def draw(name):
    if name in MOSFETS:
        return draw_mosfet(name)
    if name in SIDE_TAPS:
        return draw_side_tap(name)
    if name in STRIPS:
        return draw_strip(name)
    if name in PAIRS or name in MIRRORS or name in DIODES:
        return draw_matched(name)
    if name in TRIGGERS:
        return draw_trigger(name)
    if name in LOGIC:
        return draw_logic(name)
    if name in LOGIC_ROW:
        return draw_logic_row(name)
    if name in RESISTORS:
        return draw_resistor(name)
    if name in MIMS:
        return draw_mim(name)
    raise LayoutError(f"no test cell {name!r}")


def build(out, names):
    cells = [draw(name) for name in names]
    with ThreadPoolExecutor(max_workers=8) as pool:
        return list(pool.map(lambda cell: write_gds(cell, out, out / "primitives" / cell.name), cells))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    parser.add_argument("cells", nargs="*", default=list(PORTS))
    arguments = parser.parse_args()
    try:
        for gds in build(arguments.out.resolve(), arguments.cells):
            print(gds)
    except LayoutError as error:
        sys.exit(f"primitives: {error}")


if __name__ == "__main__":
    main()
