import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from primitives import RULES, Cell, guard_ring, injector_strip, layout_main  # noqa: E402

SIZES = {"W1": 0.42, "W2": 0.42, "W3": 0.42, "L": 0.5}


def draw(name="injector", widths=None, length=None):
    cell = Cell(name)
    widths = widths or (SIZES["W1"], SIZES["W2"], SIZES["W3"])
    strip = injector_strip(cell, widths, length or SIZES["L"])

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


if __name__ == "__main__":
    layout_main(draw, ROOT)
