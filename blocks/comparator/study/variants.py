"""Sizing steps of the comparator: writes each step's netlist and runs the comparator bench on it.

usage: python3 variants.py [STEP ...] [--added 3] [--jobs 8]

Each step is run at tt, ss and ff with plain ngspice and the kit's sky130.lib.spice, so its figures
can differ from signoff's, which loads the continuous models. --added puts that many fF on out, x
and dm, about what wiring adds.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
BENCH = ROOT / "cace/benches/comparator.sp"
CORNERS = {"tt": (27, 1.8), "ss": (85, 1.62), "ff": (-40, 1.98)}
FIGURES = ("delay_5n_ns", "i_5p_na", "burst_shift_mv", "burst_ramp_shift_mv", "power_shift_mv")

FIRST = dict(pair=(0.5, 0.5), mirror=(0.42, 1.0), n_input=1.0, n1_limit=(1.0, 8), n2_limit=(1.0, 16))
STEPS = {
    "first": FIRST,
    "small_input": {**FIRST, "n_input": 0.42, "n1_limit": (1.0, 16)},
    "short_limits": {**FIRST, "n_input": 0.42, "n1_limit": (0.5, 16), "n2_limit": (0.5, 8)},
    "drawn": {**FIRST, "pair": (1.0, 0.5), "mirror": (0.84, 1.0), "n_input": 0.42, "n1_limit": (0.5, 16),
              "n2_limit": (0.5, 8)},
}


def device(name, kind, drain, gate, source, width, length, count=1, share=1.0):
    model = "sky130_fd_pr__pfet_01v8" if kind == "p" else "sky130_fd_pr__nfet_01v8"
    body = "VDD" if kind == "p" else "VSS"
    area, perimeter = width * 0.29 * share, 2 * (width + 0.29) * share
    return (f"X{name} {drain} {gate} {source} {body} {model} L={length} W={width} "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.3f} ps={perimeter:.3f} m={count}")


def netlist(step, added):
    """the schematic's circuit at a step's sizes; out's drains are shared, as drawn, so they count half"""
    pair, mirror = step["pair"], step["mirror"]
    lines = [".subckt comparator INT VREF VBP PD HOLD FIRE VDD VSS",
             device("MPT", "p", "vt", "PD", "VDD", 0.42, 0.25),
             device("MT", "p", "vs", "VBP", "vt", 0.42, 1, 8),
             device("M1", "p", "out", "INT", "vs", *pair, 2, share=0.5),
             device("M2", "p", "dm", "VREF", "vs", *pair, 2),
             device("N1", "n", "dm", "dm", "VSS", *mirror, 2),
             device("N2", "n", "out", "dm", "VSS", *mirror, 2, share=0.5),
             device("MRH", "n", "out", "PD", "VSS", 0.42, 0.15),
             device("MPB", "p", "vb", "PD", "VDD", 0.42, 0.25),
             device("MB", "p", "vbn", "VBP", "vb", 0.42, 1),
             device("MNB", "n", "vbn", "vbn", "VSS", 0.42, 1),
             device("P1L", "p", "p1", "VBP", "VDD", 0.42, 1, 2),
             device("P1I", "p", "x", "out", "p1", 0.42, 0.25),
             device("N1I", "n", "x", "out", "n1", step["n_input"], 0.15),
             device("N1L", "n", "n1", "vbn", "VSS", 0.42, *step["n1_limit"]),
             device("PFL", "p", "pf", "VBP", "VDD", 0.42, 1, 2),
             device("PF", "p", "x", "FIRE", "pf", 0.42, 0.25),
             device("P2L", "p", "p2", "VBP", "VDD", 0.42, 1, 16),
             device("P2I", "p", "FIRE", "x", "p2", 0.42, 0.25),
             device("N2I", "n", "FIRE", "x", "n2", 0.42, 0.15),
             device("N2L", "n", "n2", "vbn", "VSS", 0.42, *step["n2_limit"]),
             device("MFH", "n", "FIRE", "HOLD", "VSS", 0.42, 0.15)]
    lines += [f"cadded_{net} {net} VSS {added}f" for net in ("out", "x", "dm") if added]
    return "\n".join(lines + [".ends", ""])


def run(name, corner, added, folder):
    kit = Path(os.environ["PDK_ROOT"]) / os.environ["PDK"] / "libs.tech/combined/sky130.lib.spice"
    temp, vdd = CORNERS[corner]
    title, body = BENCH.read_text().split("\n", 1)
    work = folder / f"{name}_{corner}"
    work.mkdir()
    (work / "cell.spice").write_text(netlist(STEPS[name], added))
    header = [title, f".lib {kit} {corner}", ".include cell.spice", f".temp {temp}",
              ".option gmin=1e-15 chgtol=1e-19", f".param vdd={vdd}"]
    (work / "run.sp").write_text("\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    missing = [key for key in FIGURES if key not in figures]
    if result.returncode or missing:
        raise RuntimeError(f"{name} at {corner}: ngspice exit {result.returncode}, missing {missing}")
    return name, corner, [figures[key] for key in FIGURES]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("steps", nargs="*", default=list(STEPS))
    parser.add_argument("--added", type=float, default=0.0)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    unknown = [name for name in arguments.steps if name not in STEPS]
    if unknown:
        sys.exit(f"unknown steps {unknown}, expected some of {list(STEPS)}")
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = [pool.submit(run, name, corner, arguments.added, Path(folder))
                for name in arguments.steps for corner in CORNERS]
        print("step corner " + " ".join(FIGURES))
        for job in jobs:
            name, corner, values = job.result()
            print(name, corner, *values)


if __name__ == "__main__":
    main()
