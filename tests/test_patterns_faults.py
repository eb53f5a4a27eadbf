import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "review" / "patterns_faults.py"


def load():
    spec = importlib.util.spec_from_file_location("patterns_faults", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pf = load()


def first_four(pats, orders):
    return pats[:4], orders[:4]


def test_import_runs_nothing(capsys):
    load()
    assert capsys.readouterr().out == ""


def test_distinct_patterns():
    pats, _ = pf.patterns()
    assert len(pats) == 12
    assert len({tuple(p) for p in pats}) == 10
    assert pats[2] == pats[4] and pats[3] == pats[5]


@pytest.mark.parametrize("i, j", [(2, 4), (4, 2)])
def test_swapped_equal_parity_selects(i, j):
    pats, orders = pf.patterns(alternating=True)
    assert pf.run(pf.swapped_reads(i, j), *first_four(pats, orders)) == 0
    assert pf.run(pf.swapped_reads(i, j), pats, orders) > 0


@pytest.mark.parametrize("i, j", [(2, 3), (3, 2)])
def test_swapped_unequal_parity_selects_caught_by_four(i, j):
    pats, orders = pf.patterns()
    assert pf.run(pf.swapped_reads(i, j), *first_four(pats, orders)) > 0


def test_write_also_above_escapes_ascending_only():
    fault = pf.write_also(3, 9)
    assert pf.run(fault, *pf.patterns(alternating=False)) == 0
    assert pf.run(fault, *pf.patterns(alternating=True)) > 0


def test_write_also_below_caught_in_both_orders():
    fault = pf.write_also(9, 3)
    assert pf.run(fault, *pf.patterns(alternating=False)) > 0
    assert pf.run(fault, *pf.patterns(alternating=True)) > 0


def test_read_flip_needs_second_read():
    pats, orders = pf.patterns(alternating=True)
    assert pf.run(pf.read_flips(5), pats, orders, reads=1) == 0
    assert pf.run(pf.read_flips(5), pats, orders, reads=2) > 0


def test_fault_free_column_reads_no_error():
    assert pf.run(pf.make(), *pf.patterns(alternating=True), reads=2) == 0


def test_missed_counts():
    faults = pf.all_faults()
    assert len(faults) == 922
    assert len(pf.missed(faults, *pf.patterns(alternating=False))) == 136
    assert len(pf.missed(faults, *pf.patterns(alternating=True))) == 16
    assert pf.missed(faults, *pf.patterns(alternating=True), reads=2) == []


def test_group_counts_in_both_orders():
    names = ["read of 1 flips the cell", "write select 3 also writes 9", "write select 4 also writes 9"]
    expected = {"read of flips the cell": 1, "write select also writes": 2}
    assert pf.group(names) == expected
    assert pf.group(names[::-1]) == expected


def test_bits_checked():
    pats, _ = pf.patterns()
    assert pf.bits_checked(pats[:4]) == 64
    assert pf.bits_checked(pats[:3]) == 48
    assert pf.bits_checked(pats, reads=2) == 384


@pytest.mark.parametrize("pattern", [
    [0] * 15,
    [0] * 17,
    [0] * 15 + [2],
    [0] * 15 + [-1],
    [0] * 15 + ["1"],
    [0] * 15 + [0.5],
    [0] * 15 + [None],
])
def test_garbled_pattern_refused(pattern):
    orders = [list(range(pf.ROWS))]
    with pytest.raises(ValueError):
        pf.run(pf.make(), [pattern], orders)


@pytest.mark.parametrize("order", [
    list(range(15)),
    list(range(15)) + [14],
    list(range(1, 17)),
])
def test_garbled_order_refused(order):
    with pytest.raises(ValueError):
        pf.run(pf.make(), [[0] * pf.ROWS], [order])


def test_unpaired_orders_refused():
    pats, orders = pf.patterns()
    with pytest.raises(ValueError):
        pf.run(pf.make(), pats, orders[:-1])


def test_no_read_refused():
    with pytest.raises(ValueError):
        pf.run(pf.make(), *pf.patterns(), reads=0)
