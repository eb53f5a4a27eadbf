import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from grid import MIRRORS, MOSFETS, PAIRS, PORTS, SIDE_TAPS, STRIPS, diffusion_nets, mirror_nets  # noqa: E402
from grid import DIODES, LOGIC, LOGIC_ROW, MIMS, RESISTORS, TRIGGERS, logic_ports  # noqa: E402

OUTPUT = HERE / "primitives.spice"
MODEL = "sky130_fd_pr__{}"


def device(name, drain, gate, source, bulk, model, width, length):
    return f"X{name} {drain} {gate} {source} {bulk} {MODEL.format(model)} L={length:g} W={width:g}"


def mosfet_lines(spec):
    args = spec["device"], spec["width"], spec["length"]
    lines = [device(f"F{k + 1}", "D", "G", "S", "B", *args) for k in range(spec["fingers"])]
    if spec["dummies"]:
        nets = diffusion_nets(spec["fingers"], spec["dummies"])
        lines.append(device("DL", nets[1], "B", "B", "B", *args))
        lines.append(device("DR", nets[-2], "B", "B", "B", *args))
    return lines


def strip_lines(spec):
    (w1, w2, w3), length = spec["widths"], spec["length"]
    return [device("T1", "n12", "VB1", "PHI1", "VDD", "pfet_01v8", w1, length),
            device("T2", "n23", "VB2", "n12", "VDD", "pfet_01v8", w2, length),
            device("T3", "INT", "PHI2", "n23", "VDD", "pfet_01v8", w3, length)]


def fingers(spec, gates, nets):
    """one device for each finger: gates[k] is its gate, nets its diffusions (drain or source beside it)"""
    args = spec["device"], spec["width"], spec["length"]
    lines, counts = [], {}
    for k, gate in enumerate(gates):
        drain = next(net for net in nets[k:k + 2] if net != "S")
        counts[drain] = counts.get(drain, 0) + 1
        lines.append(device(f"{drain[1]}{counts[drain]}", drain, gate, "S", "B", *args))
    if spec["dummies"]:
        lines.append(device("DL", nets[0], "B", "B", "B", *args))
        lines.append(device("DR", nets[-1], "B", "B", "B", *args))
    return lines


def pair_lines(spec):
    return fingers(spec, ["G" + letter for letter in spec["pattern"]], spec["nets"])


def mirror_lines(spec):
    return fingers(spec, ["G"] * 2 * len(spec["pattern"]), mirror_nets(spec["pattern"]))


def diode_lines(spec):
    return fingers(spec, ["DA"] * len(spec["pattern"]), spec["nets"])


def trigger_lines(spec):
    pfet, nfet = "pfet_01v8", "nfet_01v8"
    (pw, pl, pm), (nw, nl, nm) = spec["p_limit"], spec["n_limit"]
    lines = [device(f"PL{k + 1}", "p", "VBP", "VDD", "VDD", pfet, pw, pl) for k in range(pm)]
    lines.append(device("PI", "OUT", "IN", "p", "VDD", pfet, *spec["p_input"]))
    lines.append(device("NI", "OUT", "IN", "n", "VSS", nfet, *spec["n_input"]))
    lines += [device(f"NL{k + 1}", "n", "VBN", "VSS", "VSS", nfet, nw, nl) for k in range(nm)]
    if spec["feedback"]:
        (fw, fl), (lw, ll, lm) = spec["feedback"]
        lines.append(device("PF", "OUT", "FB", "f", "VDD", pfet, fw, fl))
        lines += [device(f"FL{k + 1}", "f", "VBP", "VDD", "VDD", pfet, lw, ll) for k in range(lm)]
    return lines


def logic_lines(spec, suffix=""):
    """one device for each finger; series stacks written from the output"""
    pins = logic_ports(spec, suffix)
    *inputs, out = pins
    nfet, pfet = ("nfet_01v8", *spec["nfet"][:2]), ("pfet_01v8", *spec.get("pfet", (0, 0))[:2])
    kind = spec["kind"]
    if kind == "switch":
        return [device(f"N{k + 1}{suffix}", out, inputs[0], "VSS", "VSS", *nfet) for k in range(spec["fingers"])]
    if kind == "inverter":
        counts = [size[2] if len(size) == 3 else 1 for size in (spec["nfet"], spec["pfet"])]
        return ([device(f"N{k + 1}{suffix}", out, inputs[0], "VSS", "VSS", *nfet) for k in range(counts[0])]
                + [device(f"P{k + 1}{suffix}", out, inputs[0], "VDD", "VDD", *pfet) for k in range(counts[1])])
    series, parallel = (("N", "VSS", nfet), ("P", "VDD", pfet))[::1 if kind == "nand" else -1]
    lines = []
    nodes = [out] + [f"{series[0].lower()}{k + 1}{suffix}" for k in range(len(inputs) - 1)] + [series[1]]
    for k, gate in enumerate(inputs):
        lines.append(device(f"{series[0]}{k + 1}{suffix}", nodes[k], gate, nodes[k + 1], series[1], *series[2]))
    for k, gate in enumerate(inputs):
        lines.append(device(f"{parallel[0]}{k + 1}{suffix}", out, gate, parallel[1], parallel[1], *parallel[2]))
    return lines


def resistor_lines(spec):
    return [f"XR1 R0 R1 VSS {MODEL.format('res_xhigh_po')} W={spec['width']:g} L={spec['length']:g}"]


def mim_lines(spec):
    units = spec["columns"] * spec["rows"]
    return [f"XC1 TOP BOT {MODEL.format('cap_mim_m3_1')} W={spec['width']:g} L={spec['length']:g} m={units}"]


def text():
    lines = ["* test cells of the layout primitives, written by schematic.py from grid.py", ""]
    for name, ports in PORTS.items():
        lines.append(f".subckt {name} {' '.join(ports)}")
        if name in MOSFETS or name in SIDE_TAPS:
            lines += mosfet_lines(MOSFETS.get(name) or SIDE_TAPS[name])
        elif name in STRIPS:
            lines += strip_lines(STRIPS[name])
        elif name in PAIRS:
            lines += pair_lines(PAIRS[name])
        elif name in MIRRORS:
            lines += mirror_lines(MIRRORS[name])
        elif name in DIODES:
            lines += diode_lines(DIODES[name])
        elif name in TRIGGERS:
            lines += trigger_lines(TRIGGERS[name])
        elif name in LOGIC:
            lines += logic_lines(LOGIC[name])
        elif name in LOGIC_ROW:
            for k, gate in enumerate(LOGIC_ROW[name]["gates"]):
                lines += logic_lines(LOGIC[gate], str(k + 1))
        elif name in RESISTORS:
            lines += resistor_lines(RESISTORS[name])
        elif name in MIMS:
            lines += mim_lines(MIMS[name])
        else:
            raise ValueError(f"no schematic for test cell {name}")
        lines += [".ends", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    OUTPUT.write_text(text())
    print(OUTPUT)
