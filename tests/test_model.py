import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from blocks.pixel import model  # noqa: E402

Q_E = 1.602176634e-19

STRIP = """v {xschem version=3.4.5 file_version=1.2}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=T1 W=0.42 L=0.5 nf=1 mult=1 ad=0.0441 as=0.1218 pd=0.63 ps=1.42 model=pfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=T2 W=0.42 L=0.5 nf=1 mult=1 ad=0.0441 as=0.0441 pd=0.63 ps=0.63 model=pfet_01v8}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=T3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.0441 pd=1.42 ps=0.63 model=pfet_01v8}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=PHI1}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=VB1}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=n12}
C {lab_pin.sym} 420 -230 0 1 {name=l4 lab=n12}
C {lab_pin.sym} 380 -200 0 0 {name=l5 lab=VB2}
C {lab_pin.sym} 420 -170 0 1 {name=l6 lab=n23}
C {lab_pin.sym} 620 -230 0 1 {name=l7 lab=n23}
C {lab_pin.sym} 580 -200 0 0 {name=l8 lab=PHI2}
C {lab_pin.sym} 620 -170 0 1 {name=l9 lab=INT}
"""


def schematic(tmp_path, old=None, new=None, name="injector.sch"):
    text = STRIP if old is None else STRIP.replace(old, new)
    assert text != STRIP or old is None
    path = tmp_path / name
    path.write_text(text)
    return path


def test_eq5_alone(tmp_path):
    cox = 3.9 * 8.8541878128e-12 / 4.23e-9
    assert cox == pytest.approx(8.1634e-3, rel=1e-4)
    eq5 = cox * 0.42e-6 * 0.5e-6 * (0.45 - 0.25) / Q_E
    assert eq5 == pytest.approx(2139.9, abs=0.1)
    assert model.packet("tt", 0.45, 0.25, schematic=schematic(tmp_path)).eq5_e == pytest.approx(eq5, rel=1e-9)


def test_full_model_against_hand_terms(tmp_path):
    result = model.packet("tt", 0.45, 0.25, 1.8, 27.0, 12e-9, 6e-9, 0.5, 5e-9, schematic(tmp_path))
    levels = result.levels
    vdd, temperature, tnom = 1.8, 300.15, 303.15
    ut = 1.380649e-23 * temperature / Q_E

    # pshort_model.46 at tt, Leff and Weff from lint and wint
    leff, weff = 0.5e-6 + 2 * 1.3994e-8, 0.42e-6 - 2 * 7.3039e-9
    vth0 = 0.724921142726069 + 9.714046233365291e-8 / leff + 1.277573003613919e-7 / weff \
        - 4.408914615801404e-14 / (leff * weff)
    k1 = -0.900993997288542 + 8.000929971907101e-7 / leff + 3.605878914026057e-7 / weff \
        - 2.123481614415343e-13 / (leff * weff)
    kt1 = -0.292991013960416 - 1.142613477210677e-7 / leff - 3.670259618093396e-8 / weff \
        + 1.937853035237896e-14 / (leff * weff)
    nfactor = -0.858849054115481 + 1.427969218215743e-6 / leff + 9.560064352837215e-7 / weff \
        - 4.704556297829852e-13 / (leff * weff)
    toxe, cox, eps_si = 4.23e-9, 3.9 * 8.8541878128e-12 / 4.23e-9, 11.7 * 8.8541878128e-12
    phis = 0.4 + 1.380649e-23 * tnom / Q_E * math.log(1.7e17 / 1.45e10)
    assert (vth0, k1, nfactor) == pytest.approx((1.01806, 0.51176, 2.00597), abs=1e-5)

    def vtp(vsb):
        return (vth0 + k1 * (math.sqrt(phis + vsb) - math.sqrt(phis))
                + (-15.845 - 2 * vsb) * toxe * phis / weff + kt1 * (temperature / tnom - 1))

    def barrier(gate):
        potential = gate + 1.0
        for _ in range(200):
            potential = gate + vtp(vdd - potential)
        return potential

    for name, gate in (("V_P1", 0.45), ("V_P2", 0.25), ("V_P3", 0.0)):
        assert levels[name] == pytest.approx(barrier(gate), abs=1e-6)

    xdep = math.sqrt(2 * eps_si * (phis + vdd - levels["V_P2"]) / (Q_E * 1.7e23))
    n = 1 + nfactor * eps_si / (xdep * cox)
    assert levels["n"] == pytest.approx(n, rel=1e-9)

    def q(potential):
        u, value = (potential - levels["V_P2"]) / ut, 1.0
        for _ in range(100):
            value -= (2 * value + math.log(value) - u) / (2 + 1 / value)
            value = max(value, 1e-30)
        return value

    vs, v12, v23 = levels["spill end"], levels["n12 end"], levels["n23 end"]
    t2_channel = 2 * n * cox * ut * 0.42e-6 * (0.5e-6 + 6e-9) * (q(vs) - q(v12) / 2 - q(v23) / 2)

    # area, sidewall less the gate edge, and gate edge at 27 C (tnom is 30 C)
    ratio, delta = 7.408e-4 / 7.3802e-4, -3.0
    terms = [(7.408e-4 * (1 + 1.2407e-3 * delta), 0.34629, 0.6587 - 2.0386e-3 * delta),
             (9.888892e-11 * ratio * (1 + 3.7357e-4 * delta), 0.29781, 0.7418 - 1.246e-3 * delta),
             (2.39155046e-10 * ratio * (1 + 2e-12 * delta), 0.9274, 1.4338)]
    sizes = (0.0441e-12 * 2, (0.63e-6 - 0.42e-6) * 2, 0.42e-6 * 2)

    def island(potential):
        return sum(-size * cj * pb / (1 - m) * (1 + (vdd - potential) / pb) ** (1 - m)
                   for size, (cj, m, pb) in zip(sizes, terms))

    overlap = (5.248925e-11 + 9.54827175e-12 + 1.2e-11) * 0.42e-6
    hand = {
        "T2 channel": t2_channel,
        "n12 island": island(vs) - island(v12),
        "n23 island": island(vs) - island(v23),
        "overlaps": 2 * overlap * (vs - v12) + 2 * overlap * (vs - v23),
        "PHI2 kick": -overlap * vdd,
    }
    for name, value in hand.items():
        assert result.parts[name] == pytest.approx(value / Q_E, rel=1e-4), name
    assert result.q0_e == pytest.approx(sum(hand.values()) / Q_E, rel=1e-4)
    assert result.period_s == pytest.approx(sum(hand.values()) / 5e-9, rel=1e-4)
    assert sum(result.tails.values()) == pytest.approx(result.q0_e, rel=1e-9)


def test_discharge_against_closed_form():
    kit = model.read_kit("tt")
    device = model.Transistor("T1", model.device_constants(kit, 0.42, 0.5, 300.15), 0.45, 1.8, 300.15)
    capacitance, duration = 2e-15, 12e-9
    end = model.discharge(lambda _, y: [-device.current(y[0], 0.0) / capacitance], [1.8], duration)[0]

    # with C fixed, t / tau = 1/q + ln(1 + 1/q) between the two ends
    tau = capacitance * device.ut / device.ispec
    q_end, q_start = device.q(end), device.q(1.8)
    elapsed = (1 / q_end + math.log(1 + 1 / q_end)) - (1 / q_start + math.log(1 + 1 / q_start))
    assert elapsed * tau == pytest.approx(duration, rel=1e-5)


@pytest.mark.parametrize("changes, message", [
    (dict(vb1=0.25, vb2=0.25), "VB2 < VB1"),
    (dict(vb1=0.25, vb2=0.2501), "VB2 < VB1"),
    (dict(vb2=0.0), "0 < VB2"),
    (dict(vb1=1.0), "barrier"),
    (dict(spill_s=-1e-12), "spill time"),
    (dict(transfer_s=0.0), "transfer time"),
    (dict(idet=0.0), "I_DET"),
    (dict(idet=-1e-12), "I_DET"),
    (dict(temperature_c=125.01), "temperature"),
    (dict(temperature_c=-40.01), "temperature"),
    (dict(vdd=1.59), "VDD"),
    (dict(vdd=2.01), "VDD"),
    (dict(vint=-0.01), "V_INT"),
    (dict(corner="sf"), "corner"),
])
def test_limits(tmp_path, changes, message):
    arguments = dict(corner="tt", vb1=0.45, vb2=0.25, schematic=schematic(tmp_path))
    arguments.update(changes)
    with pytest.raises(model.ModelError, match=message):
        model.packet(**arguments)


def test_limit_edges_pass(tmp_path):
    path = schematic(tmp_path)
    for changes in (dict(temperature_c=125.0), dict(temperature_c=-40.0), dict(vdd=1.6), dict(vdd=2.0)):
        assert model.packet("tt", 0.45, 0.25, schematic=path, **changes).q0_e > 0


def test_vint_near_t3_barrier(tmp_path):
    path = schematic(tmp_path)
    top = model.packet("tt", schematic=path).levels["V_P3"] - model.VINT_MARGIN
    assert model.packet("tt", vint=top - 1e-3, schematic=path).q0_e > 0
    with pytest.raises(model.ModelError, match="V_INT"):
        model.packet("tt", vint=top + 1e-3, schematic=path)


def test_width_below_smallest_bin(tmp_path):
    path = schematic(tmp_path, "name=T2 W=0.42", "name=T2 W=0.415")
    with pytest.raises(model.ModelError, match="no sky130_fd_pr__pfet_01v8 bin holds W = 0.415"):
        model.packet("tt", schematic=path)


@pytest.mark.parametrize("old, new, message", [
    ("name=T2 W=0.42", "name=T2 W=0.4x2", r"T2: W='0.4x2'"),
    ("name=T2 W=0.42", "name=T2", "T2: no W"),
    ("L=0.5 nf=1 mult=1 ad=0.1218 as=0.0441", "L= nf=1 mult=1 ad=0.1218 as=0.0441", "T3: L="),
    ("name=T3", "name=T4", "no pfet_01v8 named T3"),
    ("180 -200 0 0 {name=l2 lab=VB1}", "180 -200 0 0 {name=l2 lab=VB2}", "T1: gate is on VB2"),
])
def test_bad_schematic(tmp_path, old, new, message):
    with pytest.raises(model.ModelError, match=message):
        model.packet("tt", schematic=schematic(tmp_path, old, new))


def test_missing_schematic(tmp_path):
    with pytest.raises(model.ModelError, match="injector schematic not found"):
        model.packet("tt", schematic=tmp_path / "injector.sch")


def fake_kit(tmp_path, models):
    real = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    combined = tmp_path / "nokit" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    for name in ("parameters_fet_tt.spice", "models_global.spice"):
        shutil.copy(real / name, combined / "continuous" / name)
    if models is not None:
        (combined / "continuous" / "models_fet.spice").write_text(models(real / "models_fet.spice"))
    (combined / "sky130.lib.spice").write_text(
        ".lib tt\n.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
        ".include continuous/parameters_fet_tt.spice\n.include continuous/models_global.spice\n"
        ".include continuous/models_fet.spice\n.endl tt\n")
    return str(tmp_path)


def test_fake_kit_reads_like_the_real_one(tmp_path):
    kit = fake_kit(tmp_path, lambda path: path.read_text())
    path = schematic(tmp_path)
    expected = model.packet("tt", schematic=path).q0_e
    assert model.packet("tt", schematic=path, pdk_root=kit, kit="nokit").q0_e == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("models, message", [
    (None, "included model file .*models_fet.spice is missing"),
    (lambda path: re.sub(r"\bnfactor = \S+", "", path.read_text()), "parameter nfactor not found"),
    (lambda path: re.sub(r"\btoxe = \S+", "toxe = 4.23nm", path.read_text()), "cannot evaluate toxe"),
    (lambda path: path.read_text().replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_01v9 "),
     "no .subckt sky130_fd_pr__pfet_01v8"),
])
def test_bad_kit(tmp_path, models, message):
    kit = fake_kit(tmp_path, models)
    with pytest.raises(model.ModelError, match=message):
        model.packet("tt", schematic=schematic(tmp_path), pdk_root=kit, kit="nokit")


def test_missing_kit(tmp_path):
    with pytest.raises(model.ModelError, match="no model library at .*nokit"):
        model.packet("tt", schematic=schematic(tmp_path), pdk_root=str(tmp_path), kit="nokit")


def test_command_line(tmp_path, capsys):
    path = str(schematic(tmp_path))
    assert model.main(["--corner", "tt", "--vb1", "0.45", "--vb2", "0.25", "--schematic", path]) == 0
    output = capsys.readouterr().out
    assert re.search(r"\| Q0 \| \d+ \|", output) and "T2 share" in output
    assert model.main(["--vb1", "0.25", "--vb2", "0.45", "--schematic", path]) == 2
    assert "VB2 < VB1" in capsys.readouterr().err


# the study's islands: T1 and T3 give 0.126 um2 and 1.44 um, T2 0.088 um2 and 1.26 um per side
STUDY = [("T1 W=0.42 L=0.5 nf=1 mult=1 ad=0.0441 as=0.1218 pd=0.63 ps=1.42",
          "T1 W=0.42 L=0.5 nf=1 mult=1 ad=0.126 as=0.126 pd=1.44 ps=1.44"),
         ("T2 W=0.42 L=0.5 nf=1 mult=1 ad=0.0441 as=0.0441 pd=0.63 ps=0.63",
          "T2 W={w2} L=0.5 nf=1 mult=1 ad=0.088 as=0.088 pd=1.26 ps=1.26"),
         ("T3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.0441 pd=1.42 ps=0.63",
          "T3 W=0.42 L=0.5 nf=1 mult=1 ad=0.088 as=0.126 pd=1.26 ps=1.44")]


@pytest.mark.parametrize("w2, spill, transfer, study", [
    (0.42, 12e-9, 6e-9, 2537),
    (0.84, 12e-9, 6e-9, 4105),
    (0.42, 6e-9, 3e-9, 2737),
    (0.42, 24e-9, 12e-9, 2336),
])
def test_against_injector_study(tmp_path, w2, spill, transfer, study):
    text = STRIP
    for old, new in STUDY:
        text = text.replace(old, new.format(w2=w2))
    path = tmp_path / "study.sch"
    path.write_text(text)

    # the periods bench judges the simulated period against this model with a 20 % limit
    result = model.packet("tt", 0.45, 0.25, spill_s=spill, transfer_s=transfer, schematic=path)
    assert abs(result.q0_e / study - 1) < 0.20
