from .devices import VIA, VIA_EXTRA
from .magic import Cell, LayoutError, to_nm, to_um


def drawn(draw, *args, **kwargs):
    """runs a primitive into a scratch cell; returns the scratch cell and the primitive's terminals"""
    scratch = Cell("scratch")
    return scratch, draw(scratch, *args, **kwargs)


def move_box(box, dx, dy, flip_x, flip_y):
    x0, y0, x1, y1 = box
    if flip_x:
        x0, x1 = -x1, -x0
    if flip_y:
        y0, y1 = -y1, -y0
    return x0 + dx, y0 + dy, x1 + dx, y1 + dy


def move_terminals(terminals, dx, dy, flip_x, flip_y):
    def move(value):
        if value is None:
            return None
        if isinstance(value, list):
            return [move(item) for item in value]
        box = tuple(to_nm(v, "terminal") for v in value)
        return to_um(move_box(box, dx, dy, flip_x, flip_y))
    return {key: move(value) for key, value in terminals.items()}


def place(cell, scratch, terminals, x=0.0, y=0.0, mirror_x=False, mirror_y=False):
    """copies what was drawn in scratch into cell, mirrored about the scratch origin where asked
    (mirror_x turns x into -x), then moved by (x, y); returns the terminals moved the same way"""
    for flag, name in ((mirror_x, "mirror_x"), (mirror_y, "mirror_y")):
        if not isinstance(flag, bool):
            raise LayoutError(f"{name} must be True or False, not {flag!r}")
    dx, dy = to_nm(x), to_nm(y)
    if scratch.labels:
        raise LayoutError("labels are not moved; label the placed cell instead")
    for layer, *box in scratch.shapes:
        cell.paint_nm(layer, *move_box(box, dx, dy, mirror_x, mirror_y))
    return move_terminals(terminals, dx, dy, mirror_x, mirror_y)


def terminals_nm(terminals):
    """terminals in um, as the primitives return them, converted to nm"""
    def convert(value):
        if value is None:
            return None
        if isinstance(value, list):
            return [convert(item) for item in value]
        return tuple(to_nm(v, "terminal") for v in value)
    return {key: convert(value) for key, value in terminals.items()}


class Board:
    """a block's cell drawn in nm; boxes are (x0, y0, x1, y1)"""

    def __init__(self, name):
        self.cell = Cell(name)

    def paint(self, layer, x0, y0, x1, y1):
        self.cell.paint_nm(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def put(self, draw, *args, x=0, y=0, mirror_x=False, mirror_y=False, **kwargs):
        """a primitive drawn at the origin and moved to (x, y) nm; returns its terminals in nm"""
        scratch, terminals = drawn(draw, *args, **kwargs)
        return terminals_nm(place(self.cell, scratch, terminals, x / 1000, y / 1000, mirror_x, mirror_y))

    def via(self, cx, cy, along="y"):
        """via1 centred at (cx, cy) with its metal1 and metal2; returns the metal box"""
        grow_x, grow_y = (0, VIA_EXTRA) if along == "y" else (VIA_EXTRA, 0)
        half = VIA // 2
        self.paint("via1", cx - half, cy - half, cx + half, cy + half)
        box = (cx - half - grow_x, cy - half - grow_y, cx + half + grow_x, cy + half + grow_y)
        self.paint("metal1", *box)
        self.paint("metal2", *box)
        return box

    def label(self, text, layer, box, port=True):
        self.cell.label(text, layer, to_um(box), port=port)
