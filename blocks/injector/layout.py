import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from primitives import RULES, Cell, LayoutError, guard_ring, injector_strip  # noqa: E402

SIZES = {"W1": 0.42, "W2": 0.42, "W3": 0.42, "L": 0.5}


def draw():
    cell = Cell("injector")
    strip = injector_strip(cell, (SIZES["W1"], SIZES["W2"], SIZES["W3"]), SIZES["L"])

    # well tap ring at VDD, one tap spacing clear of everything in the strip
    x0, y0, x1, y1 = strip["bbox"]
    clear = RULES["difftap.3"]
    ring = guard_ring(cell, "n", (x0 - clear, y0 - clear, x1 + clear, y1 + clear))

    # ports in the schematic's order
    vb1, vb2, phi2 = strip["gates"]
    phi1, out = strip["ends"]
    for name, box in (("PHI1", phi1), ("PHI2", phi2), ("VB1", vb1), ("VB2", vb2),
                      ("INT", out), ("VDD", ring["metal"][0])):
        cell.label(name, "metal1", box, port=True)
    return cell


def magicrc():
    missing = [name for name in ("PDK_ROOT", "PDK") if not os.environ.get(name)]
    if missing:
        raise LayoutError(f"{' and '.join(missing)} not set")
    kit = os.environ["PDK"]
    rcfile = Path(os.environ["PDK_ROOT"]) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"no Magic set-up at {rcfile}")
    return rcfile


def build(out):
    folders = {name: out / name for name in ("injector", "mag", "gds")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)

    cell = draw()
    script = folders["injector"] / "injector.tcl"
    script.write_text(cell.tcl(folders["mag"], folders["gds"]))

    gds = folders["gds"] / "injector.gds"
    gds.unlink(missing_ok=True)
    rcfile = magicrc()
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                         capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    (folders["injector"] / "magic.log").write_text(run.stdout + run.stderr)
    if run.returncode or not gds.exists():
        raise LayoutError(f"magic did not write {gds}, see {folders['injector'] / 'magic.log'}")
    return gds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    try:
        print(build(parser.parse_args().out.resolve()))
    except LayoutError as error:
        sys.exit(f"injector: {error}")


if __name__ == "__main__":
    main()
