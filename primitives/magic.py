import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .rules import GRID, LAYERS

STEP = round(GRID * 1000)


class LayoutError(ValueError):
    pass


def to_nm(value, what="coordinate"):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"{what} must be a number in um, not {value!r}")
    if not math.isfinite(value):
        raise LayoutError(f"{what} must be finite, not {value!r}")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % STEP:
        raise LayoutError(f"{what} {value} um is off the {GRID} um grid")
    return nm


def to_um(box):
    return tuple(v / 1000 for v in box)


def text_um(nm):
    return f"{nm / 1000:.3f}um"


class Cell:
    def __init__(self, name):
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise LayoutError(f"cell name {name!r} is not a plain identifier")
        self.name = name
        self.shapes = []
        self.labels = []

    def paint(self, layer, x0, y0, x1, y1):
        self.paint_nm(layer, *(to_nm(v) for v in (x0, y0, x1, y1)))

    def paint_nm(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise LayoutError(f"unknown Magic layer {layer!r}")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box ({x0}, {y0}, {x1}, {y1}) nm")
        self.shapes.append((layer, x0, y0, x1, y1))

    def label(self, text, layer, box, port=False):
        box = tuple(to_nm(v) for v in box)
        if not isinstance(text, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
            raise LayoutError(f"label {text!r} is not a plain net name")
        if layer not in LAYERS:
            raise LayoutError(f"unknown Magic layer {layer!r}")
        if not any(s[0] == layer and s[1] <= box[0] and s[2] <= box[1]
                   and s[3] >= box[2] and s[4] >= box[3] for s in self.shapes):
            raise LayoutError(f"label {text} has no {layer} under it")
        index = sum(1 for item in self.labels if item[3]) + 1 if port else None
        self.labels.append((text, layer, box, index))

    def bbox_nm(self, layers=None, start=0):
        boxes = [s[1:] for s in self.shapes[start:] if layers is None or s[0] in layers]
        if not boxes:
            raise LayoutError(f"cell {self.name} has no shapes on {layers}")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def bbox(self, layers=None):
        return to_um(self.bbox_nm(layers))

    def tcl(self, mag_folder, gds_folder):
        lines = ["drc off", f"cd {{{mag_folder}}}", f"file delete -force {self.name}.mag",
                 f"load {self.name}", ""]
        for layer, *box in self.shapes:
            lines.append("box values " + " ".join(text_um(v) for v in box))
            lines.append(f"paint {layer}")
        lines.append("")
        for text, layer, box, index in self.labels:
            lines.append("box values " + " ".join(text_um(v) for v in box))
            lines.append(f"label {text} c {layer}")
            if index:
                lines.append(f"port make {index}")
        lines += ["", f"save {self.name}", f"cd {{{gds_folder}}}", f"gds write {self.name}",
                  "quit -noprompt", ""]
        return "\n".join(lines)


def magicrc():
    missing = [name for name in ("PDK_ROOT", "PDK") if not os.environ.get(name)]
    if missing:
        raise LayoutError(f"{' and '.join(missing)} not set")
    kit = os.environ["PDK"]
    rcfile = Path(os.environ["PDK_ROOT"]) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"no Magic set-up at {rcfile}")
    return rcfile


def write_gds(cell, build, work):
    """runs the cell through Magic into build/mag and build/gds; script and log stay in work"""
    folders = [work, build / "mag", build / "gds"]
    for folder in folders:
        folder.mkdir(parents=True, exist_ok=True)
    script = work / f"{cell.name}.tcl"
    script.write_text(cell.tcl(folders[1], folders[2]))

    gds = folders[2] / f"{cell.name}.gds"
    gds.unlink(missing_ok=True)
    rcfile = magicrc()
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                         capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    log = work / "magic.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode or not gds.exists():
        raise LayoutError(f"magic did not write {gds}, see {log}")
    return gds


def layout_main(draw, root):
    """command line of a block's layout script: --out names the build folder"""
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=root / "build")
    out = parser.parse_args().out.resolve()
    try:
        cell = draw()
        print(write_gds(cell, out, out / cell.name))
    except LayoutError as error:
        sys.exit(f"{Path(sys.argv[0]).resolve().parent.name}: {error}")
