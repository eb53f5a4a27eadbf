import os
import re
import subprocess
from collections import namedtuple
from math import sqrt
from pathlib import Path

import pytest

from decks import run_deck, with_header

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "cace/benches"
PLANTED = ROOT / "tests/cases/comparator_planted.spice"
NETLIST = ROOT / "build/netlist/comparator.spice"

INSTANCE = "xdut INT VREF VBP PD HOLD FIRE VDD 0 comparator"
GENERATOR = "xgen VBP VBP VDDG VDDG sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=8"
OPTIONS = ".option seed=1 gmin=1e-15 chgtol=1e-19"
VDD = 1.8

# INT slopes as the bench ramps them, in V/s
SLOPE_5N = 333.3e3
SLOPE_5P = 333.3

# planted cell
RISE_NS = 150
FALL_NS = 10
HYSTERESIS_MV = 2
NOMINAL = f"rise={RISE_NS}n fall={FALL_NS}n hysteresis={HYSTERESIS_MV}m i_on=100n i_off=2p"

FAILING = {
    "delay_5n_ns": 100000,
    "delay_500p_ns": 100000,
    "delay_5p_us": 100,
    "hysteresis_mv": 1000,
    "burst_shift_mv": 100,
    "power_shift_mv": 100,
    "burst_ramp_shift_mv": 100,
    "level_rest_mv": -1500,
    "level_burst_mv": -1500,
    "level_power_mv": -1500,
}

# hand model of the cell at tt
I_TAIL = 100e-9
I_TRIGGER_BIAS = I_TAIL / 8
I_X_PULL_DOWN = 32 * I_TRIGGER_BIAS
I_X_PULL_UP = 4 * I_TRIGGER_BIAS
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19
# slope factor of the kit's pfet in weak inversion, where its gm/Id peaks near 30 /V at 27 C
SLOPE_FACTOR = 1.3

HAND_DECK = """comparator hand figures
vref VREF 0 0.5
vlow LOW 0 0
vhigh HIGH 0 {vdd}

* rest, INT 100 mV above VREF, probed on x
vsupply_rest VDDR 0 {vdd}
vgen_rest GENR 0 {vdd}
igen_rest VBPR 0 100n
xgen_rest VBPR VBPR GENR GENR sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=8
vint_rest INTR 0 0.6
xrest INTR VREF VBPR LOW LOW FIRER VDDR 0 comparator
cload_rest FIRER 0 5f
iprobe_x 0 xrest.x dc 0 ac 1

* INT at VREF, probed on out
vsupply_balance VDDB 0 {vdd}
vgen_balance GENB 0 {vdd}
igen_balance VBPB 0 100n
xgen_balance VBPB VBPB GENB GENB sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=8
xbalance VREF VREF VBPB LOW LOW FIREB VDDB 0 comparator
cload_balance FIREB 0 5f
iprobe_out 0 xbalance.out dc 0 ac 1

* trigger alone, out forced
vsupply_trigger VDDT 0 {vdd}
vgen_trigger GENT 0 {vdd}
igen_trigger VBPT 0 100n
xgen_trigger VBPT VBPT GENT GENT sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=8
xtrigger VREF VREF VBPT LOW LOW FIRET VDDT 0 comparator
vout xtrigger.out 0 0

* power-down, PD and HOLD high
vsupply_down VDDP 0 {vdd}
vgen_down GENP 0 {vdd}
igen_down VBPP 0 100n
xgen_down VBPP VBPP GENP GENP sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=8
xdown INTR VREF VBPP HIGH HIGH FIREP VDDP 0 comparator

.control
set num_threads=1
op
let out_rest = v(xrest.out)
let i_down = -i(vsupply_down)*1e9
echo "out_rest_v = $&out_rest"
echo "i_pd_op_na = $&i_down"

ac lin 1 1e6 1e6
let c_x = imag(1/v(xrest.x))/(2*pi*frequency)*1e15
let c_out = imag(1/v(xbalance.out))/(2*pi*frequency)*1e15
echo "c_x_ff = $&c_x"
echo "c_out_ff = $&c_out"

dc vout 0 0.8 1m
let half = v(VDDT)[0]/2
let trip = -1
meas dc trip when v(FIRET)=$&half rise=1
echo "out_trip_v = $&trip"
.endc
.end
"""


def planted_bench(folder, bench="comparator.sp", instance=NOMINAL, cells=(PLANTED,), undriven=False):
    deck = (BENCHES / bench).read_text()
    assert INSTANCE in deck and GENERATOR in deck, f"{bench} no longer holds the lines the test replaces"
    deck = deck.replace(INSTANCE, f"{INSTANCE} {instance}")
    deck = deck.replace(GENERATOR, "rgen VBP VDDG 4meg")
    if undriven:
        deck, count = re.subn(r"^bint .*\n(?:\+.*\n)*", "", deck, flags=re.M)
        assert count == 1
    header = [f".param vdd={VDD}", OPTIONS] + [cell.read_text() for cell in cells]
    return run_deck(folder, with_header(deck, header))


def assert_no_decision(run, figures):
    if not figures:
        assert run.returncode != 0
        return
    assert figures["ramps_fired"] < 5
    for name, value in FAILING.items():
        assert figures[name] == value, name


# planted cells

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    run, figures = planted_bench(tmp_path_factory.mktemp("nominal"))
    assert run.returncode == 0, run.stderr
    return figures


def test_planted_delays(nominal):
    assert nominal["delay_5n_ns"] == pytest.approx(RISE_NS, abs=1.5)
    assert nominal["delay_500p_ns"] == pytest.approx(RISE_NS, abs=1.5)
    # the bench steps at most 50 ns on the 5 pA ramp
    assert nominal["delay_5p_us"] == pytest.approx(RISE_NS / 1000, abs=0.03)
    assert nominal["ramps_fired"] == 5


def test_planted_levels(nominal):
    level = -SLOPE_5N * RISE_NS * 1e-6
    assert nominal["level_rest_mv"] == pytest.approx(level, abs=0.1)
    assert nominal["level_burst_mv"] == pytest.approx(level, abs=0.1)
    assert nominal["level_power_mv"] == pytest.approx(level, abs=0.1)
    assert nominal["burst_shift_mv"] < 0.1
    assert nominal["power_shift_mv"] < 0.1
    assert nominal["burst_ramp_shift_mv"] < 0.1


def test_planted_supply(nominal):
    assert nominal["i_5p_na"] == pytest.approx(100, abs=0.01)
    assert nominal["i_pd_na"] == pytest.approx(0.002, abs=1e-5)


def test_planted_hysteresis(nominal):
    # the 5 pA ramp moves on during the rise and the fall delay
    planted = HYSTERESIS_MV + SLOPE_5P * (RISE_NS + FALL_NS) * 1e-6
    assert nominal["hysteresis_mv"] == pytest.approx(planted, abs=0.02)


Shifted = namedtuple("Shifted", "memory startup i_on i_off")


@pytest.fixture(scope="module", params=[Shifted(3, -3, 150.5, 1.01), Shifted(-3, 3, 149.5, 0.99)],
                ids=["memory_up", "memory_down"])
def shifted(request, tmp_path_factory):
    case = request.param
    instance = (f"rise={RISE_NS}n fall={FALL_NS}n memory={case.memory}m startup={case.startup}m "
                f"i_on={case.i_on}n i_off={case.i_off}n")
    run, figures = planted_bench(tmp_path_factory.mktemp("shifted"), instance=instance)
    assert run.returncode == 0, run.stderr
    return case, figures


def test_planted_shifts_read_as_magnitudes(shifted):
    case, figures = shifted
    assert figures["level_burst_mv"] - figures["level_rest_mv"] == pytest.approx(case.memory, abs=0.1)
    assert figures["level_power_mv"] - figures["level_rest_mv"] == pytest.approx(case.startup, abs=0.1)
    assert figures["burst_shift_mv"] == pytest.approx(3, abs=0.1)
    assert figures["burst_ramp_shift_mv"] == pytest.approx(3, abs=0.1)
    assert figures["power_shift_mv"] == pytest.approx(3, abs=0.1)
    assert figures["ramps_fired"] == 5


def test_planted_supply_just_past_limits(shifted):
    case, figures = shifted
    assert figures["i_5p_na"] == pytest.approx(case.i_on, abs=0.01)
    assert (figures["i_5p_na"] > 150) == (case.i_on > 150)
    assert figures["i_pd_na"] == pytest.approx(case.i_off, abs=1e-4)
    assert (figures["i_pd_na"] > 1) == (case.i_off > 1)


def test_stuck_low_fire_fails(tmp_path):
    run, figures = planted_bench(tmp_path, instance=f"{NOMINAL} stuck=1")
    assert run.returncode == 0, run.stderr
    assert figures["ramps_fired"] == 0
    assert_no_decision(run, figures)
    assert figures["i_5p_na"] == pytest.approx(100, abs=0.01)


def test_undriven_int_fails(tmp_path):
    run, figures = planted_bench(tmp_path, undriven=True)
    assert_no_decision(run, figures)
    if figures:
        assert figures["i_5p_na"] == 1000
        assert figures["i_pd_na"] == 1000


@pytest.mark.parametrize("bench", ["comparator.sp", "comparator_dc.sp"])
def test_missing_cell_fails(tmp_path, bench):
    run, figures = planted_bench(tmp_path, bench=bench, cells=())
    assert run.returncode != 0
    assert figures == {}


def test_raised_threshold_fires_every_ramp(tmp_path):
    run, figures = planted_bench(tmp_path, instance=f"{NOMINAL} offset=3m")
    assert run.returncode == 0, run.stderr
    assert figures["delay_5n_ns"] == pytest.approx(RISE_NS - 3 / (SLOPE_5N * 1e-6), abs=1.5)
    assert figures["ramps_fired"] == 5


@pytest.mark.parametrize("offset", [4.25, -4.25])
def test_planted_offset_either_sign(tmp_path, offset):
    run, figures = planted_bench(tmp_path, bench="comparator_dc.sp",
                                 instance=f"{NOMINAL} offset={offset}m i_on=80n")
    assert run.returncode == 0, run.stderr
    # the sweep steps 0.1 mV
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.06)
    assert figures["i_rest_na"] == pytest.approx(80, abs=0.01)


def test_dc_stuck_low_fire_fails(tmp_path):
    run, figures = planted_bench(tmp_path, bench="comparator_dc.sp", instance=f"{NOMINAL} stuck=1")
    assert run.returncode == 0, run.stderr
    assert figures["offset_mv"] == 1000


# real cell at tt

@pytest.fixture(scope="module")
def kit_header():
    if not os.environ.get("PDK_ROOT") or not os.environ.get("PDK"):
        pytest.fail("PDK_ROOT and PDK must name the kit")
    library = Path(os.environ["PDK_ROOT"], os.environ["PDK"], "libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        pytest.fail(f"no kit library at {library}")
    build = subprocess.run(["make", "build/netlist/comparator.spice"], cwd=ROOT, capture_output=True,
                           text=True)
    if build.returncode != 0 or not NETLIST.is_file():
        pytest.fail("make build/netlist/comparator.spice failed:\n" + build.stdout + build.stderr)
    return [f".lib {library} tt", ".temp 27", OPTIONS, f".param vdd={VDD}", f".include {NETLIST}"]


def kit_run(folder, deck, header):
    run, figures = run_deck(folder, with_header(deck, header))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return figures


@pytest.fixture(scope="module")
def transient(tmp_path_factory, kit_header):
    figures = kit_run(tmp_path_factory.mktemp("transient"), (BENCHES / "comparator.sp").read_text(),
                      kit_header)
    assert figures["ramps_fired"] == 5
    return figures


@pytest.fixture(scope="module")
def direct(tmp_path_factory, kit_header):
    return kit_run(tmp_path_factory.mktemp("direct"), (BENCHES / "comparator_dc.sp").read_text(),
                   kit_header)


@pytest.fixture(scope="module")
def hand(tmp_path_factory, kit_header):
    figures = kit_run(tmp_path_factory.mktemp("hand"), HAND_DECK, kit_header)
    assert {"out_rest_v", "i_pd_op_na", "c_x_ff", "c_out_ff", "out_trip_v"} <= set(figures)
    return figures


def test_rest_supply_by_mirror_ratios(direct):
    assert direct["i_rest_na"] == pytest.approx((I_TAIL + I_TRIGGER_BIAS) * 1e9, rel=0.10)


def test_delay_by_tail_slew(transient, hand):
    transconductance = I_TAIL / (2 * SLOPE_FACTOR * THERMAL_VOLTAGE)
    swing = hand["out_trip_v"] - hand["out_rest_v"]
    assert swing > 0.1
    to_trip = sqrt(2 * hand["c_out_ff"] * 1e-15 * swing / (transconductance * SLOPE_5N))

    # the trigger's own delay, x pulled down by N1L's limit against P1L and PF
    trigger = hand["c_x_ff"] * 1e-15 * VDD / 2 / (I_X_PULL_DOWN - I_X_PULL_UP)

    # the pair sits at gm/Id near 17 /V, not the 30 /V of weak inversion, and out has left its rest
    # level at the crossing; the two errors partly cancel, leaving the hand about 20 % short
    assert transient["delay_5n_ns"] == pytest.approx((to_trip + trigger) * 1e9, rel=0.35)


def test_rest_level_by_delay(transient):
    level = -SLOPE_5N * transient["delay_5n_ns"] * 1e-6
    assert transient["level_rest_mv"] == pytest.approx(level, rel=0.05)


def test_power_down_by_op(transient, hand):
    bench, op = transient["i_pd_na"], hand["i_pd_op_na"]
    assert op > 0
    assert abs(bench - op) <= 0.005 or 1 / 1.5 <= bench / op <= 1.5


def test_offset_by_ramp_levels(transient, direct):
    # INT at FIRE's rise on the 5 pA ramp and at its fall, from the printed delay and hysteresis
    level_rise = -SLOPE_5P * transient["delay_5p_us"] * 1e-3
    level_fall = level_rise + transient["hysteresis_mv"]
    assert direct["offset_mv"] == pytest.approx((level_rise + level_fall) / 2, abs=1.5)
