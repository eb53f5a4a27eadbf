import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "cace/benches/injector.sp"
CASES = ROOT / "tests/cases"
FAULTS = ROOT / "tests/faults"

# planted current: 2000 e over PHI2's low time plus half of each 0.3 ns edge
PLANTED = 2000.0
HALVED = PLANTED * 3.3 / 6.3
DOUBLED = PLANTED * 12.3 / 6.3

# with power=4 the current follows the fourth power of PHI2's fall and takes a fifth of each edge,
# and with flip=1 its mirror image takes four fifths
CONVEX = PLANTED * (6 + 2 * 0.3 / 5) / 6.3
CONCAVE = PLANTED * (6 + 2 * 0.3 * 4 / 5) / 6.3


def run_bench(tmp_path, cells, instance=None, stop=None, bench=BENCH):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = bench.read_text()
    if instance:
        deck = deck.replace("xdut PHI1 PHI2 VB1 VB2 INT VDD injector",
                            f"xdut PHI1 PHI2 VB1 VB2 INT VDD injector {instance}")
    if stop:
        deck = deck.replace("185n", stop)
    title, body = deck.split("\n", 1)
    lines = [title, ".param vdd=1.8", ".option gmin=1e-15 chgtol=1e-19"]
    lines += [(CASES / name).read_text() for name in cells]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n" + body)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    return run, {name: float(value) for name, value in figures.items()}


def test_planted_packet(tmp_path):
    run, figures = run_bench(tmp_path, ["injector_planted.spice"])
    assert run.returncode == 0, run.stderr
    assert figures["q0_e"] == pytest.approx(PLANTED, rel=2e-3)
    assert figures["q0_coarse_e"] == pytest.approx(PLANTED, rel=2e-3)
    assert figures["q0_halved_e"] == pytest.approx(HALVED, rel=2e-3)
    assert figures["q0_doubled_e"] == pytest.approx(DOUBLED, rel=2e-3)
    assert figures["phase_halved_pct"] == pytest.approx(100 * (1 - HALVED / PLANTED), abs=0.2)
    assert figures["phase_doubled_pct"] == pytest.approx(100 * (DOUBLED / PLANTED - 1), abs=0.2)
    assert figures["c_int_ff"] == pytest.approx(100.0, rel=1e-3)
    assert figures["vint_change_pct"] < 0.05
    assert figures["c_inj_e_per_v"] == 0


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_vint_change_either_sense(tmp_path, slope):
    run, figures = run_bench(tmp_path, ["injector_planted.spice"], instance=f"slope={slope}")
    assert run.returncode == 0, run.stderr
    # packets scale as 1 + slope * (V_INT - 0.5) over 0.3 to 0.6 V
    assert figures["vint_change_pct"] == pytest.approx(100 * 0.03 / 0.995, rel=0.02)


@pytest.mark.parametrize("slope", [-5.35, 5.35])
def test_vb2_slope_either_sense(tmp_path, slope):
    run, figures = run_bench(tmp_path, ["injector_planted.spice"], instance=f"vb2_slope={slope}")
    assert run.returncode == 0, run.stderr
    # packets scale as 1 + slope * (VB2 - 0.3), and the figure is positive for a falling packet
    assert figures["c_inj_e_per_v"] == pytest.approx(-PLANTED * slope, rel=1e-3)
    assert figures["q0_e"] == pytest.approx(PLANTED, rel=2e-3)


@pytest.mark.parametrize("slope, bound", [(-3.995, 8025), (-6.7, 13375)])
def test_vb2_slope_just_past_limits(tmp_path, slope, bound):
    run, figures = run_bench(tmp_path, ["injector_planted.spice"], instance=f"vb2_slope={slope}")
    assert run.returncode == 0, run.stderr
    planted = -PLANTED * slope
    assert figures["c_inj_e_per_v"] == pytest.approx(planted, rel=1e-3)
    assert (figures["c_inj_e_per_v"] < bound) == (planted < bound)


@pytest.mark.parametrize("empty", [0.29, 0.31])
def test_vb2_slope_missing_packet(tmp_path, empty):
    run, figures = run_bench(tmp_path, ["injector_planted.spice"], instance=f"vb2_empty={empty}")
    assert run.returncode == 0, run.stderr
    assert figures["q0_e"] == pytest.approx(PLANTED, rel=2e-3)
    assert figures["c_inj_e_per_v"] == 0


def step_figures(tmp_path, instance="power=4", bench=BENCH):
    run, figures = run_bench(tmp_path, ["injector_planted.spice"], instance=instance, bench=bench)
    assert run.returncode == 0, run.stderr
    return figures


def steps_differ(figures, hand=CONVEX):
    fine, coarse = figures["q0_e"], figures["q0_coarse_e"]
    return (fine == pytest.approx(hand, rel=5e-4)
            and figures["q0_step_diff_pct"] == pytest.approx(100 * abs(coarse - fine) / fine, rel=1e-2)
            and figures["q0_step_diff_pct"] > 0.1)


@pytest.mark.parametrize("instance, hand", [("power=4", CONVEX), ("power=4 flip=1", CONCAVE)])
def test_step_sensitive_packet(tmp_path, instance, hand):
    figures = step_figures(tmp_path, instance)
    # trapezoidal steps overestimate a convex current and underestimate a concave one,
    # the more so at the coarse step
    assert figures["q0_e"] == pytest.approx(hand, rel=5e-4)
    if hand < PLANTED:
        assert figures["q0_coarse_e"] > figures["q0_e"]
    else:
        assert figures["q0_coarse_e"] < figures["q0_e"]
    assert figures["q0_step_diff_pct"] > 0.1
    assert steps_differ(figures, hand)


@pytest.mark.parametrize("fault", ["injector_bench_coarse_reuse.patch",
                                   "injector_bench_coarse_step.patch"])
def test_step_fault_caught(tmp_path, fault):
    copy = tmp_path / "copy"
    (copy / "cace/benches").mkdir(parents=True)
    shutil.copy(BENCH, copy / "cace/benches/injector.sp")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(FAULTS / fault)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    figures = step_figures(tmp_path, bench=copy / "cace/benches/injector.sp")
    assert figures["q0_e"] == pytest.approx(CONVEX, rel=5e-4)
    assert not steps_differ(figures)


def test_reversed_packet_fails(tmp_path):
    run, figures = run_bench(tmp_path, ["injector_planted.spice"], instance="sign=-1")
    assert run.returncode == 0, run.stderr
    assert figures["q0_e"] < 0
    assert figures["q0_step_diff_pct"] == 100
    assert figures["vint_change_pct"] == 100
    assert figures["c_inj_e_per_v"] == 0


def test_short_record_prints_failing_values(tmp_path):
    run, figures = run_bench(tmp_path, ["injector_planted.spice"], stop="100n")
    assert figures["q0_e"] == 0
    assert figures["q0_halved_e"] == 0
    assert figures["q0_step_diff_pct"] == 100
    assert figures["phase_halved_pct"] == 100
    assert figures["c_inj_e_per_v"] == 0


def test_rest_leakage(tmp_path):
    run, figures = run_bench(tmp_path, ["injector_leak.spice"])
    assert run.returncode == 0, run.stderr
    assert figures["leak_pa"] == pytest.approx(1.0, rel=1e-3)
    assert figures["q0_e"] == pytest.approx(0, abs=5)


def test_missing_cell_fails(tmp_path):
    run, figures = run_bench(tmp_path, [])
    assert run.returncode != 0
    assert figures == {}
