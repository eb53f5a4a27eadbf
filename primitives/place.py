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
