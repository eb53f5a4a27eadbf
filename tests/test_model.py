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
K_B = 1.380649e-23
EPS0 = 8.8541878128e-12
EPS_SI = 11.7 * EPS0
TNOM = 303.15
VDD = 1.8

# pshort_model.46 at tt, Leff and Weff from lint and wint
LEFF, WEFF = 0.5e-6 + 2 * 1.3994e-8, 0.42e-6 - 2 * 7.3039e-9


def binned(value, length, width, product):
    return value + length / LEFF + width / WEFF + product / (LEFF * WEFF)


VTH0 = -binned(-0.724921142726069, -9.714046233365291e-8, -1.277573003613919e-7, 4.408914615801404e-14)
K1 = binned(-0.900993997288542, 8.000929971907101e-7, 3.605878914026057e-7, -2.123481614415343e-13)
KT1 = binned(-0.292991013960416, -1.142613477210677e-7, -3.670259618093396e-8, 1.937853035237896e-14)
NFACTOR = binned(-0.858849054115481, 1.427969218215743e-6, 9.560064352837215e-7, -4.704556297829852e-13)
U0 = binned(3.020883555092865e-3, -3.202527753105184e-10, 2.440701745045986e-9, -5.682016426235236e-16)
UTE = binned(-0.314182380844868, 2.018622115964068e-7, 6.416169989237528e-8, -7.915105341196787e-14)
TOXE = 4.23e-9
COX = 3.9 * EPS0 / TOXE
PHIS = 0.4 + K_B * TNOM / Q_E * math.log(1.7e17 / 1.45e10)


def vtp(vsb, temperature):
    return (VTH0 + K1 * (math.sqrt(PHIS + vsb) - math.sqrt(PHIS))
            + (-15.845 - 2 * vsb) * TOXE * PHIS / WEFF + KT1 * (temperature / TNOM - 1))


def barrier(gate, temperature, vdd=VDD):
    potential = gate + 1.0
    for _ in range(200):
        potential = gate + vtp(vdd - potential, temperature)
    return potential


def slope(level, vdd=VDD):
    xdep = math.sqrt(2 * EPS_SI * (PHIS + vdd - level) / (Q_E * 1.7e23))
    return 1 + NFACTOR * EPS_SI / (xdep * COX)


def charge(u):
    value = 1.0
    for _ in range(200):
        value -= (2 * value + math.log(value) - u) / (2 + 1 / value)
        value = max(value, 1e-30)
    return value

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
    constants = model.device_constants(model.read_kit("tt"), 0.42, 0.5, 300.15)
    assert constants.cox == pytest.approx(8.1634e-3, rel=1e-4)

    # 8.1634e-3 F/m2 * 0.42 um * 0.5 um * 0.25 V
    result = model.packet("tt", 0.5, 0.25, schematic=schematic(tmp_path))
    assert result.eq5_e == pytest.approx(2675.0, abs=0.1)


def test_card_constants():
    constants = model.device_constants(model.read_kit("tt"), 0.42, 0.5, 300.15)
    assert (constants.leff, constants.weff) == pytest.approx((LEFF, WEFF), rel=1e-12)
    found = (constants.vth0, constants.k1, constants.kt1, constants.nfactor, constants.phis)
    assert found == pytest.approx((VTH0, K1, KT1, NFACTOR, PHIS), rel=1e-9)
    assert constants.mobility == pytest.approx(U0 * (300.15 / TNOM) ** UTE, rel=1e-9)


def test_full_model_against_hand_terms(tmp_path):
    result = model.packet("tt", 0.5, 0.3, 1.8, 27.0, 12e-9, 6e-9, 0.5, 5e-9, schematic(tmp_path))
    levels = result.levels
    temperature = 300.15
    ut = K_B * temperature / Q_E

    level1, level2, level3 = (barrier(gate, temperature) for gate in (0.5, 0.3, 0.0))
    assert (levels["V_P1"], levels["V_P2"], levels["V_P3"]) == pytest.approx((level1, level2, level3), abs=1e-6)
    n = slope(level2)
    assert levels["n"] == pytest.approx(n, rel=1e-9)

    def channel(potential):
        return 2 * n * COX * ut * 0.42e-6 * (0.5e-6 + 6e-9) * charge((potential - level2) / ut)

    # area, sidewall less the gate edge, and gate edge at 27 C (tnom is 30 C)
    ratio, delta = 7.408e-4 / 7.3802e-4, -3.0
    terms = [(7.408e-4 * (1 + 1.2407e-3 * delta), 0.34629, 0.6587 - 2.0386e-3 * delta),
             (9.888892e-11 * ratio * (1 + 3.7357e-4 * delta), 0.29781, 0.7418 - 1.246e-3 * delta),
             (2.39155046e-10 * ratio * (1 + 2e-12 * delta), 0.9274, 1.4338)]
    sizes = (0.0441e-12 * 2, (0.63e-6 - 0.42e-6) * 2, 0.42e-6 * 2)

    def island(potential):
        return sum(-size * cj * pb / (1 - m) * (1 + (VDD - potential) / pb) ** (1 - m)
                   for size, (cj, m, pb) in zip(sizes, terms))

    overlap = (5.248925e-11 + 9.54827175e-12 + 1.2e-11) * 0.42e-6
    vs, v12, v23 = levels["spill end"], levels["n12 end"], levels["n23 end"]
    hand = {
        "T2 channel": channel(vs) - channel(v12) / 2 - channel(v23) / 2,
        "n12 island": island(vs) - island(v12),
        "n23 island": island(vs) - island(v23),
        "overlaps": 2 * overlap * (vs - v12) + 2 * overlap * (vs - v23),
        "PHI2 kick": -overlap * VDD,
    }
    for name, value in hand.items():
        assert result.parts[name] == pytest.approx(value / Q_E, rel=1e-4), name
    assert result.q0_e == pytest.approx(sum(hand.values()) / Q_E, rel=1e-4)
    assert result.period_s == pytest.approx(sum(hand.values()) / 5e-9, rel=1e-4)

    # stores of n12 and n23 with T2's channel split between them, PHI2 at phase
    def store12(potential):
        return island(potential) + 2 * overlap * potential + channel(potential) / 2

    def store23(potential, phase):
        return island(potential) + 2 * overlap * potential - overlap * phase + channel(potential) / 2

    def strip(potential):
        return store12(potential) + store23(potential, VDD)

    tails = {
        "barrier packet": strip(level1) - store12(level2) - store23(level3, 0.0),
        "spill": strip(vs) - strip(level1),
        "transfer n12": store12(level2) - store12(v12),
        "transfer n23": store23(level3, 0.0) - store23(v23, 0.0),
    }
    for name, value in tails.items():
        assert result.tails[name] == pytest.approx(value / Q_E, rel=1e-4), name


@pytest.mark.parametrize("temperature_c", [27.0, 85.0, -40.0])
def test_discharge_against_closed_form(temperature_c):
    temperature = temperature_c + 273.15
    capacitance, duration, gate = 2e-15, 12e-9, 0.45
    kit = model.read_kit("tt")
    device = model.Transistor("T1", model.device_constants(kit, 0.42, 0.5, temperature), gate, VDD, temperature)
    end = model.discharge(lambda _, y: [-device.current(y[0], 0.0) / capacitance], [VDD], duration)[0]

    # fixed C into 0 V: t / tau = [1/q + ln(1 + 1/q)] from the end back to the start
    ut = K_B * temperature / Q_E
    level = barrier(gate, temperature)
    mobility = U0 * (temperature / TNOM) ** UTE
    specific = 2 * slope(level) * mobility * COX * WEFF / LEFF * ut ** 2
    tau = capacitance * ut / specific

    def elapsed(q):
        return 1 / q + math.log(1 + 1 / q)

    target = elapsed(charge((VDD - level) / ut)) + duration / tau
    low, high = 1e-12, charge((VDD - level) / ut)
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if elapsed(middle) > target else (low, middle)
    q_end = math.sqrt(low * high)
    assert end == pytest.approx(level + ut * (2 * q_end + math.log(q_end)), abs=1e-6)


@pytest.mark.parametrize("temperature_c", [85.0, -40.0])
def test_temperature_terms(tmp_path, temperature_c):
    temperature = temperature_c + 273.15
    constants = model.device_constants(model.read_kit("tt"), 0.42, 0.5, temperature)
    assert constants.mobility == pytest.approx(U0 * (temperature / TNOM) ** UTE, rel=1e-9)

    nominal = model.Transistor("T1", model.device_constants(model.read_kit("tt"), 0.42, 0.5, TNOM),
                               0.5, VDD, TNOM)
    heated = model.Transistor("T1", constants, 0.5, VDD, temperature)
    assert heated.vtp(1.4) - nominal.vtp(1.4) == pytest.approx(KT1 * (temperature / TNOM - 1), abs=1e-9)

    result = model.packet("tt", 0.5, 0.3, temperature_c=temperature_c, vint=0.5, schematic=schematic(tmp_path))
    levels = result.levels
    for name, gate in (("V_P1", 0.5), ("V_P2", 0.3), ("V_P3", 0.0)):
        assert levels[name] == pytest.approx(barrier(gate, temperature), abs=1e-6), name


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
    # T3's barrier lies at 1.0510 V at tt, and V_INT must stay 0.1 V below it
    path = schematic(tmp_path)
    assert model.packet("tt", 0.5, 0.3, vint=1.0510 - 0.1 - 0.001, schematic=path).q0_e > 0
    with pytest.raises(model.ModelError, match="V_INT"):
        model.packet("tt", 0.5, 0.3, vint=1.0510 - 0.1 + 0.001, schematic=path)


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
    assert model.main(["--schematic", path, "--bench", str(tmp_path / "injector.sp")]) == 2
    assert "injector bench not found" in capsys.readouterr().err


BENCH = """injector charge packet

.param vb1=0.45 vb2=0.2 vint=0.4
.param fill=4n spill=12n transfer=6n period=60n lead=2n edge=0.3n
xdut PHI1 PHI2 VB1 VB2 INT VDD injector
.control
alterparam vint = 0.6
.endc
.end
"""


def bench(tmp_path, old=None, new=None):
    text = BENCH if old is None else BENCH.replace(old, new)
    assert text != BENCH or old is None
    path = tmp_path / "injector.sp"
    path.write_text(text)
    return path


def test_committed_bench_biases():
    assert model.bench_biases() == {"vb1": 0.5, "vb2": 0.3, "vint": 0.5}


def test_default_biases_from_bench(tmp_path):
    path = schematic(tmp_path)
    result = model.packet("tt", schematic=path, bench=bench(tmp_path))
    assert result.eq5_e == pytest.approx(2675.0, abs=0.1)
    assert result.levels["V_P1"] == pytest.approx(barrier(0.45, 300.15), abs=1e-6)
    explicit = model.packet("tt", 0.45, 0.2, vint=0.4, schematic=path, bench=tmp_path / "none.sp")
    assert result.q0_e == pytest.approx(explicit.q0_e, rel=1e-12)
    assert model.bench_biases(bench(tmp_path)) == {"vb1": 0.45, "vb2": 0.2, "vint": 0.4}
    with pytest.raises(model.ModelError, match="V_INT 0.96 V"):
        model.packet("tt", schematic=path, bench=bench(tmp_path, "vint=0.4", "vint=0.96"))


@pytest.mark.parametrize("old, new, message", [
    (".param vb1=0.45 vb2=0.2 vint=0.4\n", "", "no .param vb1, vb2, vint"),
    ("vb2=0.2 ", "", "no .param vb2"),
    ("vb1=0.45", "vb1=0.45x", r"vb1='0.45x' is not a plain number"),
    ("vb1=0.45", "vb1=", r"vb1='' is not a plain number"),
    ("vint=0.4", "vint={vdd/4}", r"vint='\{vdd/4\}' is not a plain number"),
    ("vint=0.4", "vint=-0.4", r"vint='-0.4' is not a plain number"),
    ("lead=2n", "lead=2n vb2=0.3", "vb2 is given twice"),
])
def test_bad_bench(tmp_path, old, new, message):
    with pytest.raises(model.ModelError, match=message):
        model.packet("tt", schematic=schematic(tmp_path), bench=bench(tmp_path, old, new))


def test_missing_bench(tmp_path):
    with pytest.raises(model.ModelError, match="injector bench not found"):
        model.packet("tt", schematic=schematic(tmp_path), bench=tmp_path / "injector.sp")


def test_committed_schematic_against_extracted_bench():
    # 1994 e at tt from the extracted testbench (signoff run signoff/pixel.toml, injector.q0_e);
    # the injector notes record the model 4.9 % above it, held here to within one point
    result = model.packet("tt")
    assert result.q0_e / 1994 - 1 == pytest.approx(0.049, abs=0.01)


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


@pytest.mark.parametrize("variable", ["PDK", "PDK_ROOT"])
def test_kit_from_environment(tmp_path, monkeypatch, variable):
    monkeypatch.delenv(variable)
    with pytest.raises(model.ModelError, match=f"{variable} is not set"):
        model.packet("tt", schematic=schematic(tmp_path))
