import itertools

ROWS = 16


def check_pattern(pattern):
    if len(pattern) != ROWS:
        raise ValueError(f"pattern has {len(pattern)} bits, not {ROWS}")
    for value in pattern:
        if type(value) is not int or value not in (0, 1):
            raise ValueError(f"pattern bit {value!r} is neither 0 nor 1")


def check_order(order):
    if sorted(order) != list(range(ROWS)):
        raise ValueError(f"write order {order!r} does not name each of the {ROWS} rows once")


def patterns(alternating=False):
    # the checkerboards equal the address-bit-0 pattern and its complement, so 10 of the 12 are distinct
    pats = [[0] * ROWS, [1] * ROWS, [r % 2 for r in range(ROWS)], [1 - r % 2 for r in range(ROWS)]]
    for k in range(4):
        pats.append([(r >> k) & 1 for r in range(ROWS)])
        pats.append([1 - ((r >> k) & 1) for r in range(ROWS)])
    ascending = list(range(ROWS))
    if alternating:
        orders = [ascending if n % 2 == 0 else ascending[::-1] for n in range(len(pats))]
    else:
        orders = [ascending] * len(pats)
    return pats, orders


def run(fault, pats, orders, reads=1):
    if len(pats) != len(orders):
        raise ValueError(f"{len(pats)} patterns but {len(orders)} write orders")
    if reads < 1:
        raise ValueError("every row must be read at least once")
    for pat, order in zip(pats, orders):
        check_pattern(pat)
        check_order(order)

    cells = [0] * ROWS
    errors = 0
    for pat, order in zip(pats, orders):
        for r in order:
            for target, value in fault["write"](r, pat[r], cells):
                cells[target] = value
        for r in range(ROWS):
            for _ in range(reads):
                if fault["read"](r, cells) != pat[r]:
                    errors += 1
                fault["after_read"](r, cells)
    return errors


def bits_checked(pats, reads=1):
    return len(pats) * ROWS * reads


def plain_write(r, v, cells):
    return [(r, v)]


def plain_read(r, cells):
    return cells[r]


def no_op(r, cells):
    pass


def make(write=plain_write, read=plain_read, after_read=no_op):
    return {"write": write, "read": read, "after_read": after_read}


# fault models
def swapped_reads(i, j):
    return make(read=lambda r, c: c[j] if r == i else c[i] if r == j else c[r])


def read_also(i, j):
    return make(read=lambda r, c: (c[i] | c[j]) if r == i else c[r])


def shorted_writes(i, j):
    return make(write=lambda r, v, c: [(i, v), (j, v)] if r in (i, j) else [(r, v)])


def write_also(i, j):
    return make(write=lambda r, v, c: [(i, v), (j, v)] if r == i else [(r, v)])


def bit_line_stuck(s):
    return make(read=lambda r, c: s)


def cell_stuck(i, s):
    return make(write=lambda r, v, c: [(r, s if r == i else v)])


def dead_write(i):
    return make(write=lambda r, v, c: [] if r == i else [(r, v)])


def dead_read(i):
    return make(read=lambda r, c: 0 if r == i else c[r])


def read_flips(i):
    return make(after_read=lambda r, c: c.__setitem__(i, 1 - c[i]) if r == i else None)


def read_alias(i, j):
    return make(read=lambda r, c: c[j] if r == i else c[r])


def all_faults():
    faults = {}
    for i, j in itertools.permutations(range(ROWS), 2):
        if i < j:
            faults[f"read selects {i},{j} swapped"] = swapped_reads(i, j)
            faults[f"read select {i} also selects {j}"] = read_also(i, j)
            faults[f"write lines {i},{j} shorted"] = shorted_writes(i, j)
        faults[f"write select {i} also writes {j}"] = write_also(i, j)
    for s in (0, 1):
        faults[f"bit line stuck at {s}"] = bit_line_stuck(s)
    for i in range(ROWS):
        for s in (0, 1):
            faults[f"cell {i} stuck at {s}"] = cell_stuck(i, s)
        faults[f"write select {i} dead"] = dead_write(i)
        faults[f"read select {i} dead"] = dead_read(i)
        faults[f"read of {i} flips the cell"] = read_flips(i)
        for j in range(ROWS):
            if j != i:
                faults[f"read select {i} reads {j} only (decoder alias)"] = read_alias(i, j)
    return faults


def missed(faults, pats, orders, reads=1):
    return [name for name, fault in faults.items() if run(fault, pats, orders, reads) == 0]


def group(names):
    groups = {}
    for name in names:
        key = " ".join(w for w in name.split() if not w.isdigit() and "," not in w)
        groups[key] = groups.get(key, 0) + 1
    return groups


def main():
    faults = all_faults()
    for alternating, reads in ((False, 1), (True, 1), (True, 2)):
        pats, orders = patterns(alternating)
        distinct = len({tuple(p) for p in pats})
        escaped = missed(faults, pats, orders, reads)
        print(f"order alternating={alternating} reads={reads}: {len(pats)} patterns, {distinct} distinct, "
              f"{bits_checked(pats, reads)} bits, missed {len(escaped)} of {len(faults)}")
        for key, count in sorted(group(escaped).items()):
            print(f"  {count:4d}  {key}")


if __name__ == "__main__":
    main()
