import itertools

ROWS = 16


def patterns(order_flip=False):
    pats = [[0] * ROWS, [1] * ROWS, [r % 2 for r in range(ROWS)], [1 - r % 2 for r in range(ROWS)]]
    for k in range(4):
        pats.append([(r >> k) & 1 for r in range(ROWS)])
        pats.append([1 - ((r >> k) & 1) for r in range(ROWS)])
    orders = [list(range(ROWS))] * len(pats)
    if order_flip:
        orders = [list(range(ROWS)) if n % 2 == 0 else list(range(ROWS))[::-1] for n in range(len(pats))]
    return pats, orders


def run(fault, pats, orders):
    cells = [0] * ROWS
    errors = 0
    for pat, order in zip(pats, orders):
        for r in order:
            for target, value in fault["write"](r, pat[r], cells):
                cells[target] = value
        for r in range(ROWS):
            value = fault["read"](r, cells)
            if value != pat[r]:
                errors += 1
            fault["after_read"](r, cells)
    return errors


def plain_write(r, v, cells):
    return [(r, v)]


def plain_read(r, cells):
    return cells[r]


def no_op(r, cells):
    pass


def make(write=plain_write, read=plain_read, after_read=no_op):
    return {"write": write, "read": read, "after_read": after_read}


faults = {}
for i, j in itertools.permutations(range(ROWS), 2):
    if i < j:
        faults[f"read selects {i},{j} swapped"] = make(read=lambda r, c, i=i, j=j: c[j] if r == i else c[i] if r == j else c[r])
        faults[f"read select {i} also selects {j}"] = make(read=lambda r, c, i=i, j=j: (c[i] | c[j]) if r == i else c[r])
        faults[f"write lines {i},{j} shorted"] = make(write=lambda r, v, c, i=i, j=j: [(i, v), (j, v)] if r in (i, j) else [(r, v)])
    faults[f"write select {i} also writes {j}"] = make(write=lambda r, v, c, i=i, j=j: [(i, v), (j, v)] if r == i else [(r, v)])
for s in (0, 1):
    faults[f"bit line stuck at {s}"] = make(read=lambda r, c, s=s: s)
for i in range(ROWS):
    for s in (0, 1):
        faults[f"cell {i} stuck at {s}"] = make(write=lambda r, v, c, i=i, s=s: [(r, s if r == i else v)])
    faults[f"write select {i} dead"] = make(write=lambda r, v, c, i=i: [] if r == i else [(r, v)])
    faults[f"read select {i} dead"] = make(read=lambda r, c, i=i: 0 if r == i else c[r])
    faults[f"read of {i} flips the cell"] = make(after_read=lambda r, c, i=i: c.__setitem__(i, 1 - c[i]) if r == i else None)
    for j in range(ROWS):
        if j != i:
            faults[f"read select {i} reads {j} only (decoder alias)"] = make(read=lambda r, c, i=i, j=j: c[j] if r == i else c[r])

for flip in (False, True):
    pats, orders = patterns(flip)
    distinct = len({tuple(p) for p in pats})
    missed = [name for name, f in faults.items() if run(f, pats, orders) == 0]
    groups = {}
    for name in missed:
        key = name.split(" ")[0:3]
        key = " ".join(w for w in name.split() if not w.isdigit() and "," not in w)
        groups[key] = groups.get(key, 0) + 1
    print(f"order alternating={flip}: {len(pats)} patterns, {distinct} distinct, {len(pats)*ROWS} bits, missed {len(missed)} of {len(faults)}")
    for key, count in sorted(groups.items()):
        print(f"  {count:4d}  {key}")
