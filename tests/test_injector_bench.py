import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "cace/benches/injector.sp"
CASES = ROOT / "tests/cases"

# planted current: 2000 e over PHI2's low time plus half of each 0.3 ns edge
PLANTED = 2000.0
HALVED = PLANTED * 3.3 / 6.3
DOUBLED = PLANTED * 12.3 / 6.3


def run_bench(tmp_path, cells, instance=None, stop=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = BENCH.read_text()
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


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_vint_change_either_sense(tmp_path, slope):
    run, figures = run_bench(tmp_path, ["injector_planted.spice"], instance=f"slope={slope}")
    assert run.returncode == 0, run.stderr
    # packets scale as 1 + slope * (V_INT - 0.5) over 0.3 to 0.6 V
    assert figures["vint_change_pct"] == pytest.approx(100 * 0.03 / 0.995, rel=0.02)


def test_reversed_packet_fails(tmp_path):
    run, figures = run_bench(tmp_path, ["injector_planted.spice"], instance="sign=-1")
    assert run.returncode == 0, run.stderr
    assert figures["q0_e"] < 0
    assert figures["q0_step_diff_pct"] == 100
    assert figures["vint_change_pct"] == 100


def test_short_record_prints_failing_values(tmp_path):
    run, figures = run_bench(tmp_path, ["injector_planted.spice"], stop="100n")
    assert figures["q0_e"] == 0
    assert figures["q0_halved_e"] == 0
    assert figures["q0_step_diff_pct"] == 100
    assert figures["phase_halved_pct"] == 100


def test_rest_leakage(tmp_path):
    run, figures = run_bench(tmp_path, ["injector_leak.spice"])
    assert run.returncode == 0, run.stderr
    assert figures["leak_pa"] == pytest.approx(1.0, rel=1e-3)
    assert figures["q0_e"] == pytest.approx(0, abs=5)


def test_missing_cell_fails(tmp_path):
    run, figures = run_bench(tmp_path, [])
    assert run.returncode != 0
    assert figures == {}
