import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from decks import run_deck, with_header

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cace/benches"
CASES = ROOT / "tests/cases"
ROWS = ROOT / "signoff/monostable.inc.toml"
NETLIST = ROOT / "build/netlist/monostable.spice"

INSTANCE = "xdut FIRE PD PHI1 PHI2 CNT VDD 0 monostable"
OPTIONS = ".option seed=1 gmin=1e-15 chgtol=1e-19"
VDD = 1.8

MONOSTABLE = "monostable_planted.spice"
LOAD = "injector_load.spice"
PACKET = "injector_packet.spice"
COPIES = "timing_copies_planted.spice"

# planted cell, in ns; no width is twice another or the sum of two others
DELAY = 0.7
FILL = 4.4
SPILL = 11.7
TRANSFER = 6.3
PERIOD = 29

# The planted edges are 0.2 ns linear ramps and the bench steps at most 10 ps, so a width is read
# to well under 1 ps. A start is seen at the first step after FIRE crosses VDD / 2, which leaves
# the delay and the period up to one step out. Both bounds sit far below the 2 ns or more that a
# swapped edge, a factor of 2 or a width between the wrong edges would move a figure.
WIDTH_TOLERANCE = 0.005
START_TOLERANCE = 0.015

# planted timing element
R_SQUARE_KOHM = 1.0
C_AREA_FF = 2.0

# planted injector: 2000 e per 6.3 ns of transfer, INT on 100 fF of the bench and 20 fF of its own
Q_PLANTED = 2000.0
C_INT_FF = 120.0

SENTINELS = {
    "fill_ns": 0,
    "spill_ns": 0,
    "transfer_ns": 0,
    "fill_re_ns": 100,
    "spill_re_ns": 100,
    "transfer_re_ns": 100,
    "width_diff_ns": 100,
    "tau_mono_ns": 1000,
    "delay_ns": 1000,
    "phase_order": 0,
}

CELLS = {
    "monostable.sp": (MONOSTABLE, LOAD, COPIES),
    "mono_injector.sp": (MONOSTABLE, PACKET),
}

FIGURES = {
    "monostable.sp": {"fill_ns", "spill_ns", "transfer_ns", "fill_re_ns", "spill_re_ns", "transfer_re_ns",
                      "width_diff_ns", "tau_mono_ns", "delay_ns", "phase_order", "edge_errors", "pd_cycles",
                      "r_kohm", "c_ff"},
    "mono_injector.sp": {"q_isolated_e", "q_retriggered_e", "q_diff_pct", "transfers", "c_int_ff"},
}


def rows():
    limits = {}
    for row in tomllib.loads(ROWS.read_text())["spec"]:
        figure = row["figure"].split(".")[1]
        limits[figure] = (row.get("min"), row.get("max"))
    return limits


LIMITS = rows()


def meets(figure, value):
    low, high = LIMITS[figure]
    return (low is None or value >= low) and (high is None or value <= high)


def bench_deck(bench, instance=""):
    deck = (BENCHES / bench).read_text()
    assert deck.count(INSTANCE + "\n") == 1, f"{bench} no longer holds the line the test replaces"
    return deck.replace(INSTANCE + "\n", f"{INSTANCE} {instance}\n")


def planted_bench(folder, bench="monostable.sp", instance="", cells=None, deck=None):
    if cells is None:
        cells = CELLS[bench]
    header = [f".param vdd={VDD}", OPTIONS] + [(CASES / cell).read_text() for cell in cells]
    return run_deck(folder, with_header(deck or bench_deck(bench, instance), header))


def planted_figures(folder, bench="monostable.sp", instance=""):
    run, figures = planted_bench(folder, bench, instance)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert FIGURES[bench] <= set(figures), FIGURES[bench] - set(figures)
    return figures


# monostable bench, planted cells

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return planted_figures(tmp_path_factory.mktemp("nominal"))


def test_planted_phases(nominal):
    assert nominal["fill_ns"] == pytest.approx(FILL, abs=WIDTH_TOLERANCE)
    assert nominal["spill_ns"] == pytest.approx(SPILL, abs=WIDTH_TOLERANCE)
    assert nominal["transfer_ns"] == pytest.approx(TRANSFER, abs=WIDTH_TOLERANCE)
    assert nominal["delay_ns"] == pytest.approx(DELAY, abs=START_TOLERANCE)
    assert nominal["tau_mono_ns"] == pytest.approx(PERIOD, abs=START_TOLERANCE)


def test_planted_retriggered_phases(nominal):
    assert nominal["fill_re_ns"] == pytest.approx(FILL, abs=WIDTH_TOLERANCE)
    assert nominal["spill_re_ns"] == pytest.approx(SPILL, abs=WIDTH_TOLERANCE)
    assert nominal["transfer_re_ns"] == pytest.approx(TRANSFER, abs=WIDTH_TOLERANCE)
    assert nominal["width_diff_ns"] < WIDTH_TOLERANCE


def test_planted_rows_met(nominal):
    assert nominal["phase_order"] == 1
    assert nominal["edge_errors"] == 0
    assert nominal["pd_cycles"] == 0
    for figure in LIMITS:
        if figure in nominal:
            assert meets(figure, nominal[figure]), figure


def test_planted_timing_element(nominal):
    geometry = copy_geometry()
    squares = geometry["rt_l"] / geometry["rt_w"]
    area = geometry["ct_w"] * geometry["ct_l"] * geometry["ct_units"]
    assert nominal["r_kohm"] == pytest.approx(R_SQUARE_KOHM * squares, rel=1e-4)
    assert nominal["c_ff"] == pytest.approx(C_AREA_FF * area, rel=1e-4)


@pytest.mark.parametrize("spill, transfer, larger", [(0.11, -0.05, 0.11), (0.04, -0.09, 0.09)],
                         ids=["spill_past", "transfer_inside"])
def test_retriggered_width_difference(tmp_path, spill, transfer, larger):
    figures = planted_figures(tmp_path, instance=f"re_spill={spill} re_transfer={transfer}")
    assert figures["spill_re_ns"] - figures["spill_ns"] == pytest.approx(spill, abs=0.002)
    assert figures["transfer_re_ns"] - figures["transfer_ns"] == pytest.approx(transfer, abs=0.002)
    assert figures["fill_re_ns"] == pytest.approx(FILL, abs=WIDTH_TOLERANCE)
    assert figures["width_diff_ns"] == pytest.approx(larger, abs=0.002)
    assert meets("width_diff_ns", figures["width_diff_ns"]) == (larger <= 0.1)
    assert figures["tau_mono_ns"] == pytest.approx(PERIOD, abs=START_TOLERANCE)


def test_start_on_falling_edge_fails(tmp_path):
    figures = planted_figures(tmp_path, instance="falling=1")
    # two 10 ns pulses, each without a start inside and with one after it
    assert figures["edge_errors"] == 4
    assert not meets("edge_errors", figures["edge_errors"])
    assert figures["delay_ns"] == pytest.approx(10 + DELAY, abs=START_TOLERANCE)


def test_ignored_power_down_fails(tmp_path):
    figures = planted_figures(tmp_path, instance="pd_gate=0")
    assert figures["pd_cycles"] == 1
    assert not meets("pd_cycles", figures["pd_cycles"])
    assert figures["edge_errors"] == 0
    assert figures["phase_order"] == 1


def test_phases_out_of_order_fail(tmp_path):
    figures = planted_figures(tmp_path, instance="swapped=1")
    assert figures["phase_order"] == 0
    assert not meets("phase_order", figures["phase_order"])
    for name in ("fill_ns", "spill_ns", "transfer_ns", "delay_ns"):
        assert figures[name] == SENTINELS[name], name
    assert not meets("width_diff_ns", figures["width_diff_ns"])


@pytest.fixture(scope="module")
def never_started(tmp_path_factory):
    return planted_figures(tmp_path_factory.mktemp("never"), instance="stuck=1")


def test_never_starting_cell_prints_failing_values(never_started):
    for name, value in SENTINELS.items():
        assert never_started[name] == value, name
    assert never_started["edge_errors"] == 2
    for figure in ("width_diff_ns", "tau_mono_ns", "phase_order", "edge_errors"):
        assert not meets(figure, never_started[figure]), figure


def test_never_starting_cell_fails_power_down_row(never_started):
    assert not meets("pd_cycles", never_started["pd_cycles"])


@pytest.mark.parametrize("bench, missing", [("monostable.sp", MONOSTABLE), ("monostable.sp", LOAD),
                                            ("monostable.sp", COPIES), ("mono_injector.sp", MONOSTABLE),
                                            ("mono_injector.sp", PACKET)])
def test_missing_cell_fails(tmp_path, bench, missing):
    run, figures = planted_bench(tmp_path, bench, cells=[cell for cell in CELLS[bench] if cell != missing])
    assert run.returncode != 0
    assert figures == {}


def cut_off(deck):
    return deck[:len(deck) // 2]


def open_brace(deck):
    return deck.replace("310n {vdd} 310.2n 0", "310n {vdd 310.2n 0", 1)


def no_stop_time(deck):
    return deck.replace("tran 50p 1100n", "tran 50p", 1)


def injector_cut_off(deck):
    return deck[:deck.index("tran 20p")]


@pytest.mark.parametrize("bench, garble", [("monostable.sp", cut_off), ("monostable.sp", open_brace),
                                           ("monostable.sp", no_stop_time),
                                           ("mono_injector.sp", injector_cut_off)],
                         ids=["cut_off", "open_brace", "no_stop_time", "injector_cut_off"])
def test_garbled_deck_fails(tmp_path, bench, garble):
    deck = bench_deck(bench)
    garbled = garble(deck)
    assert garbled != deck
    run, figures = planted_bench(tmp_path, bench, deck=garbled)

    # ngspice exits with 0 on a deck that stops short, and prints no figures
    assert run.returncode != 0 or not FIGURES[bench] <= set(figures)


# mono_injector bench, planted pair

def test_planted_packet(tmp_path):
    figures = planted_figures(tmp_path, "mono_injector.sp")
    assert figures["c_int_ff"] == pytest.approx(C_INT_FF, rel=1e-4)
    assert figures["q_isolated_e"] == pytest.approx(Q_PLANTED, rel=1e-3)
    assert figures["q_retriggered_e"] == pytest.approx(Q_PLANTED, rel=1e-3)
    assert figures["q_diff_pct"] < 0.01
    assert figures["transfers"] == 6


@pytest.mark.parametrize("difference_pct", [0.52, -0.48], ids=["past", "inside"])
def test_retriggered_packet_difference(tmp_path, difference_pct):
    extension = TRANSFER * difference_pct / 100
    figures = planted_figures(tmp_path, "mono_injector.sp", instance=f"re_transfer={extension:.6f}")
    assert figures["q_isolated_e"] == pytest.approx(Q_PLANTED, rel=1e-3)
    assert figures["q_retriggered_e"] == pytest.approx(Q_PLANTED * (1 + difference_pct / 100), rel=1e-3)
    assert figures["q_diff_pct"] == pytest.approx(abs(difference_pct), abs=0.01)
    assert meets("q_diff_pct", figures["q_diff_pct"]) == (abs(difference_pct) <= 0.5)


@pytest.mark.parametrize("instance, transfers", [("retrigger=0", 3), ("stuck=1", 0)],
                         ids=["one_shot", "never_started"])
def test_too_few_transfers_fail(tmp_path, instance, transfers):
    figures = planted_figures(tmp_path, "mono_injector.sp", instance=instance)
    assert figures["transfers"] == transfers
    assert figures["q_isolated_e"] == 0
    assert figures["q_retriggered_e"] == 10000
    assert not meets("q_diff_pct", figures["q_diff_pct"])


# timing element copies on the kit at tt

def copy_geometry():
    line = re.search(r"^\.param (rt_w=.*)$", (BENCHES / "monostable.sp").read_text(), re.M)
    assert line, "monostable.sp no longer holds the copy geometry"
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line.group(1))}


def kit_parameter(path, name):
    found = re.search(rf"^\.param {name} = \{{([0-9.eE+-]+?)\+corner_factor", path.read_text(), re.M)
    if not found:
        pytest.fail(f"no {name} in {path.name}")
    return float(found.group(1))


@pytest.fixture(scope="module")
def kit():
    if not os.environ.get("PDK_ROOT") or not os.environ.get("PDK"):
        pytest.fail("PDK_ROOT and PDK must name the kit")
    combined = Path(os.environ["PDK_ROOT"], os.environ["PDK"], "libs.tech/combined")
    if not (combined / "sky130.lib.spice").is_file():
        pytest.fail(f"no kit library in {combined}")
    return combined


def test_timing_element_by_hand(tmp_path, kit):
    header = [f".lib {kit / 'sky130.lib.spice'} tt", ".temp 27", OPTIONS, f".param vdd={VDD}"]
    header += [(CASES / cell).read_text() for cell in (MONOSTABLE, LOAD)]
    run, figures = run_deck(tmp_path, with_header(bench_deck("monostable.sp"), header))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    geometry = copy_geometry()
    sheet = kit_parameter(kit / "continuous/parameters_res_nom.spice", "sw_sky130_fd_pr__res_xhigh_po_rs")
    area = kit_parameter(kit / "continuous/parameters_cap_nom.spice", "sw_cap_mim_ca")
    growth = kit_parameter(kit / "continuous/parameters_cap_nom.spice", "sw_cap_mim_dw") * 1e6

    # The kit narrows the body by 0.056 um, and by 0.0672 um for each um below 0.69 um (current
    # crowding). The heads add about 0.1 %.
    width = geometry["rt_w"] - 0.056 - 0.0672 * max(0.69 - geometry["rt_w"], 0)
    resistance = sheet * geometry["rt_l"] / width / 1e3
    capacitance = (area * 1e15 * (geometry["ct_w"] + growth) * (geometry["ct_l"] + growth)
                   * geometry["ct_units"])

    assert figures["r_kohm"] == pytest.approx(resistance, rel=0.01)
    assert figures["c_ff"] == pytest.approx(capacitance, rel=0.01)
    assert figures["phase_order"] == 1


def test_copy_geometry_matches_schematic():
    build = subprocess.run(["make", "build/netlist/monostable.spice"], cwd=ROOT, capture_output=True,
                           text=True)
    if build.returncode != 0 or not NETLIST.is_file():
        pytest.fail("make build/netlist/monostable.spice failed:\n" + build.stdout + build.stderr)
    netlist = NETLIST.read_text()
    resistor = re.search(r"^XRT .* sky130_fd_pr__res_xhigh_po W=(\S+) L=(\S+) .*m=(\S+)$", netlist, re.M)
    capacitor = re.search(r"^XCT .* sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+) .*m=(\S+)$", netlist, re.M)
    assert resistor and capacitor, "no RT or CT in the monostable netlist"

    geometry = copy_geometry()
    assert [float(value) for value in resistor.groups()] == [geometry["rt_w"], geometry["rt_l"], 1]
    assert [float(value) for value in capacitor.groups()] == [geometry["ct_w"], geometry["ct_l"],
                                                             geometry["ct_units"]]
