import math
import os
import re
import shutil
import sys
import tomllib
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


# monostable

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

# the drawn monostable, read off its schematic: nets in netlist order (D G S B, M P B, c0 c1)
MONO = [
    ("RT", "r", 0.35, 28.0, 1, "DRV T VSS"),
    ("CT", "c", 3.5, 3.5, 2, "T VSS"),
    ("MR", "n", 2.0, 0.15, 1, "T RDb VSS VSS"),
    ("MRN", "n", 1.26, 0.15, 1, "READY T VSS VSS"),
    ("MRP", "p", 0.84, 0.25, 1, "READY T VDD VDD"),
    ("MAN", "n", 0.42, 1, 1, "DAb T VSS VSS"),
    ("MAP", "p", 0.42, 1, 1, "DAb T VDD VDD"),
    ("MBN", "n", 0.42, 4.4, 1, "DBb T VSS VSS"),
    ("MBP", "p", 1.26, 0.25, 1, "DBb T VDD VDD"),
    ("PN", "n", 0.42, 0.15, 1, "PDb PD VSS VSS"),
    ("PP", "p", 0.84, 0.25, 1, "PDb PD VDD VDD"),
    ("IN", "n", 0.42, 0.15, 1, "FIREb FIRE VSS VSS"),
    ("IP", "p", 0.84, 0.25, 1, "FIREb FIRE VDD VDD"),
    ("BN", "n", 0.42, 0.15, 1, "START FIREb VSS VSS"),
    ("BP", "p", 0.84, 0.25, 1, "START FIREb VDD VDD"),
    ("SN1", "n", 0.84, 0.15, 1, "Sb START s1 VSS"),
    ("SN2", "n", 0.84, 0.15, 1, "s1 READY s2 VSS"),
    ("SN3", "n", 0.84, 0.15, 1, "s2 PDb VSS VSS"),
    ("SP1", "p", 0.84, 0.25, 1, "Sb START VDD VDD"),
    ("SP2", "p", 0.84, 0.25, 1, "Sb READY VDD VDD"),
    ("SP3", "p", 0.84, 0.25, 1, "Sb PDb VDD VDD"),
    ("LN1", "n", 0.84, 0.15, 1, "RUN Sb l1 VSS"),
    ("LN2", "n", 0.84, 0.15, 1, "l1 X VSS VSS"),
    ("LP1", "p", 0.84, 0.25, 1, "RUN Sb VDD VDD"),
    ("LP2", "p", 0.84, 0.25, 1, "RUN X VDD VDD"),
    ("XN1", "n", 0.42, 0.15, 1, "X RUN x1 VSS"),
    ("XN2", "n", 0.42, 0.15, 1, "x1 DBb x2 VSS"),
    ("XN3", "n", 0.42, 0.15, 1, "x2 PDb VSS VSS"),
    ("XP1", "p", 0.84, 0.25, 1, "X RUN VDD VDD"),
    ("XP2", "p", 0.84, 0.25, 1, "X DBb VDD VDD"),
    ("XP3", "p", 0.84, 0.25, 1, "X PDb VDD VDD"),
    ("D1N", "n", 0.42, 0.15, 1, "D1 RUN VSS VSS"),
    ("D1P", "p", 0.84, 0.25, 1, "D1 RUN VDD VDD"),
    ("D2N", "n", 0.42, 0.15, 1, "D2 F VSS VSS"),
    ("D2P", "p", 0.84, 0.25, 1, "D2 F VDD VDD"),
    ("GN", "n", 0.42, 0.15, 1, "FD D1 VSS VSS"),
    ("GP", "p", 0.84, 0.25, 1, "FD D1 VDD VDD"),
    ("RF", "r", 0.35, 20.0, 1, "F FD VSS"),
    ("CF", "n", 2.0, 2.0, 1, "VSS F VSS VSS"),
    ("FR", "n", 0.84, 0.15, 1, "F D1 VSS VSS"),
    ("RN1", "n", 0.42, 0.15, 1, "DRV D1 VSS VSS"),
    ("RN2", "n", 0.42, 0.15, 1, "DRV D2 VSS VSS"),
    ("RP1", "p", 0.84, 0.25, 1, "DRV D1 r1 VDD"),
    ("RP2", "p", 0.84, 0.25, 1, "r1 D2 VDD VDD"),
    ("DN", "n", 0.84, 0.15, 1, "RDb DRV VSS VSS"),
    ("DP", "p", 0.84, 0.25, 1, "RDb DRV VDD VDD"),
    ("FN1", "n", 0.42, 0.15, 1, "P1b RUN f1 VSS"),
    ("FN2", "n", 0.42, 0.15, 1, "f1 RDb VSS VSS"),
    ("FP1", "p", 0.84, 0.25, 1, "P1b RUN VDD VDD"),
    ("FP2", "p", 0.84, 0.25, 1, "P1b RDb VDD VDD"),
    ("ON", "n", 0.84, 0.15, 1, "PHI1 P1b VSS VSS"),
    ("OP", "p", 0.84, 0.25, 2, "PHI1 P1b VDD VDD"),
    ("YN1", "n", 0.42, 0.15, 1, "Y X VSS VSS"),
    ("YN2", "n", 0.42, 0.15, 1, "Y DAb VSS VSS"),
    ("YP1", "p", 0.84, 0.25, 1, "Y X y1 VDD"),
    ("YP2", "p", 0.84, 0.25, 1, "y1 DAb VDD VDD"),
    ("TN", "n", 0.84, 0.15, 1, "PHI2 Y VSS VSS"),
    ("TP", "p", 0.84, 0.25, 2, "PHI2 Y VDD VDD"),
    ("CN", "n", 0.42, 0.15, 1, "CNT Y VSS VSS"),
    ("CP", "p", 0.84, 0.25, 1, "CNT Y VDD VDD"),
]
SIZES = {name: (width, length) for name, _, width, length, _, _ in MONO}

# pin offsets of the kit's symbols, in the order of the nets above
PINS = {"n": ((20, -30), (-20, 0), (20, 30), (20, 0)), "p": ((20, 30), (-20, 0), (20, -30), (20, 0)),
        "r": ((0, 30), (0, -30), (-20, 0)), "c": ((0, -30), (0, 30))}
SYMBOLS = {"n": "nfet_01v8", "p": "pfet_01v8", "r": "res_xhigh_po", "c": "cap_mim_m3_1"}
DIFFUSIONS = ('ad="expr(\'int((@nf + 1)/2) * @W / @nf * 0.29\')" '
              'pd="expr(\'2*int((@nf + 1)/2) * (@W / @nf + 0.29)\')" '
              'as="expr(\'int((@nf + 2)/2) * @W / @nf * 0.29\')" '
              'ps="expr(\'2*int((@nf + 2)/2) * (@W / @nf + 0.29)\')"')


def mono_text():
    lines = ["v {xschem version=3.4.5 file_version=1.2}"]
    label = 0
    for index, (name, kind, width, length, count, nets) in enumerate(MONO):
        x, y = 200 * (index % 10), -200 * (index // 10)
        if kind in "np":
            body = f"name={name} W={width} L={length} nf=1 mult={count} {DIFFUSIONS} model={SYMBOLS[kind]}"
        elif kind == "r":
            body = f"name={name} W={width} L={length} model=res_xhigh_po mult={count}"
        else:
            body = f"name={name} model=cap_mim_m3_1 W={width} L={length} MF={count}"
        lines.append(f"C {{sky130_fd_pr/{SYMBOLS[kind]}.sym}} {x} {y} 0 0 {{{body}}}")
        for (dx, dy), net in zip(PINS[kind], nets.split()):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={net}}}")
    return "\n".join(lines) + "\n"


def mono(tmp_path, old=None, new=None):
    text = mono_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "monostable.sch"
    path.write_text(text)
    return path


def binned_at(value, length, width, product, leff, weff):
    return value + length / leff + width / weff + product / (leff * weff)


def xhigh(sheet, polycd, head_scale, temperature_c, body_coefficient=True, size=SIZES["RT"]):
    # res_xhigh_po w/l: leff = l - 0.0592, weff = w - 0.056 + 2 sw_polycd, less 0.0672 (0.69 - w)
    width, length = size
    width = width - 0.056 + 2 * polycd - 0.0672 * (0.69 - width)
    body = sheet * (length - 0.0592) / width
    head = head_scale * 188.2 / (width + 1.41)
    delta = temperature_c - 25.0
    tc1 = -1.47e-3 - 5e-7 * sheet
    body_factor = 1 + tc1 * delta + 2.7e-6 * delta ** 2 if body_coefficient else 1.0
    return body * body_factor + 2 * head * (1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2)


# sheet resistance, sw_polycd (added in um, as the kit writes it) and head scale of nom, high and low
RESISTOR_SETTINGS = {"tt": (2000.0, 0.0, 1.0), "ss": (2300.0, 5.5e-9, 1.125), "ff": (1700.0, -5.5e-9, 0.875)}


@pytest.mark.parametrize("corner, temperature_c", [
    ("tt", 27.0), ("tt", -40.0), ("tt", 85.0), ("ss", 85.0), ("ss", -40.0), ("ff", -40.0), ("ff", 85.0)])
def test_resistor_by_hand(tmp_path, corner, temperature_c):
    path = mono(tmp_path)
    settings = RESISTOR_SETTINGS[corner]
    with_coefficient = model.monostable(corner, temperature_c=temperature_c, schematic=path)
    simulator = model.monostable(corner, temperature_c=temperature_c, simulator=True, schematic=path)
    assert with_coefficient.resistance == pytest.approx(xhigh(*settings, temperature_c), rel=1e-9)
    assert simulator.resistance == pytest.approx(xhigh(*settings, temperature_c, False), rel=1e-9)
    assert simulator.resistance_coefficient == with_coefficient.resistance

    fill = SIZES["RF"]
    assert with_coefficient.fill_resistance == pytest.approx(xhigh(*settings, temperature_c, size=fill), rel=1e-9)
    assert simulator.fill_resistance == pytest.approx(xhigh(*settings, temperature_c, False, fill), rel=1e-9)
    assert simulator.fill_resistance_coefficient == with_coefficient.fill_resistance


def test_resistor_coefficient_at_the_extremes(tmp_path):
    # body tc1 = -2.47e-3, tc2 = 2.7e-6 about 25 C: 1.1720 at -40 C and 0.8615 at 85 C; the heads,
    # about 0.1 % of R and with their own coefficients, pull both about 2e-4 towards 1
    path = mono(tmp_path)
    cold = model.monostable("tt", temperature_c=-40.0, schematic=path)
    hot = model.monostable("tt", temperature_c=85.0, schematic=path)
    assert cold.resistance / cold.resistance_simulator == pytest.approx(1.1718, abs=2e-4)
    assert hot.resistance / hot.resistance_simulator == pytest.approx(0.8617, abs=2e-4)
    assert cold.fill_resistance / cold.fill_resistance_simulator == pytest.approx(1.1718, abs=2e-4)
    assert hot.fill_resistance / hot.fill_resistance_simulator == pytest.approx(0.8617, abs=2e-4)


@pytest.mark.parametrize("corner, area, offset", [
    ("tt", 2e-15, 0.15), ("ss", 2.23e-15, 0.245), ("ff", 1.78e-15, 0.055)])
def test_mim_by_hand(tmp_path, corner, area, offset):
    # two units of ca (w + dw)(l + dw), the corner's C setting
    result = model.monostable(corner, schematic=mono(tmp_path))
    assert result.mim == pytest.approx(2 * area * (3.5 + offset) ** 2, rel=1e-9)


COX_N, COX_P = 3.9 * EPS0 / 4.148e-9, 3.9 * EPS0 / 4.23e-9
OVERLAP_N, OVERLAP_P = 2.449068e-10 + 1.4067e-12, 5.248925e-11 + 9.54827175e-12 + 1.2e-11
LCV_N, LCV_P = -2 * 9.87908e-9, 2 * 3e-9


def gate_c(kind, name):
    """Gate of one device in strong inversion at tt (F), dwc = 0."""
    cox, overlap, shift = (COX_N, OVERLAP_N, LCV_N) if kind == "n" else (COX_P, OVERLAP_P, LCV_P)
    width, length = SIZES[name]
    return cox * width * 1e-6 * (length * 1e-6 + shift) + 2 * overlap * width * 1e-6


def nfet_drain_c(name):
    """Drain of one nfet at 0.9 V and 27 C (tnom 30 C): 0.29 W of area, 2 (W + 0.29) less the gate edge."""
    width = SIZES[name][0]
    delta = -3.0
    terms = [(0.29 * width * 1e-12, 1.35e-3 * (1 + 7.92e-4 * delta), 0.44, 0.729 - 1.2287e-3 * delta),
             ((2 * (width + 0.29) - width) * 1e-6, 3.67354204e-11 * (1 + 1e-5 * delta), 9e-4, 0.2),
             (width * 1e-6, 2.38232788e-10, 0.8, 0.95578)]
    return sum(size * cj * (1 + 0.9 / pb) ** -m for size, cj, m, pb in terms) + OVERLAP_N * width * 1e-6


def poly_end_c(name):
    """Half the substrate capacitance of a res_xhigh_po at nom: (l + 2.08) weff 1.06e-4 F/m2 / 2."""
    width, length = SIZES[name]
    return 0.5 * (length + 2.08) * (width - 0.056) * 1.06e-4 * 1e-12


def test_time_constant_by_hand(tmp_path):
    gates = sum(gate_c(name[-1].lower(), name) for name in ("MRN", "MRP", "MAN", "MAP", "MBN", "MBP"))
    mim = 2 * 2e-15 * 3.65 ** 2
    capacitance = mim + poly_end_c("RT") + gates + nfet_drain_c("MR")

    result = model.monostable("tt", temperature_c=27.0, schematic=mono(tmp_path))
    assert result.capacitance == pytest.approx(capacitance, rel=1e-6)
    assert result.load == pytest.approx(capacitance - mim, rel=1e-6)
    assert result.tau_s == pytest.approx(xhigh(*RESISTOR_SETTINGS["tt"], 27.0) * capacitance, rel=1e-6)


def test_fill_time_constant_by_hand(tmp_path):
    # F carries the gate of CF, the F inverter and the drain of FR, which is off during the fill
    capacitance = (gate_c("n", "CF") + gate_c("n", "D2N") + gate_c("p", "D2P") + nfet_drain_c("FR")
                   + poly_end_c("RF"))
    result = model.monostable("tt", temperature_c=27.0, schematic=mono(tmp_path))
    assert result.fill_capacitance == pytest.approx(capacitance, rel=1e-6)
    resistance = xhigh(*RESISTOR_SETTINGS["tt"], 27.0, size=SIZES["RF"])
    assert result.fill_tau_s == pytest.approx(resistance * capacitance, rel=1e-6)


# nshort_model.42 (MBN, 0.42 wide, 4 < L <= 8 um) and pshort_model.31 (MBP, 1.26/0.25) at tt
MBN_LEFF, MBN_WEFF = SIZES["MBN"][1] * 1e-6 - 2 * 1.1932e-8, SIZES["MBN"][0] * 1e-6 - 2 * 2.1859e-8
MBP_LEFF, MBP_WEFF = SIZES["MBP"][1] * 1e-6 + 2 * 1.3994e-8, SIZES["MBP"][0] * 1e-6 - 2 * 7.3039e-9
MBN = dict(
    vth0=binned_at(0.518512321511687, 2.33971453200822e-7, -3.320584705516613e-9, -8.814038262313726e-14,
                   MBN_LEFF, MBN_WEFF),
    kt1=binned_at(-0.296504923284307, 2.062454881834426e-7, 5.18214554600651e-9, -1.240873817132786e-13,
                  MBN_LEFF, MBN_WEFF),
    nfactor=binned_at(1.841810105518711, 2.772864712838334e-6, 5.031605063882827e-7, -1.293385552188155e-12,
                      MBN_LEFF, MBN_WEFF),
    u0=binned_at(0.030218433300949, 7.891021921189781e-9, -2.278099994334348e-9, 2.980188521484672e-15,
                 MBN_LEFF, MBN_WEFF),
    ute=binned_at(-2.458926124939385, 5.770524024929533e-6, 6.216745483770304e-7, -3.059195468642898e-12,
                  MBN_LEFF, MBN_WEFF),
    k3=2.0, toxe=4.148e-9, leff=MBN_LEFF, weff=MBN_WEFF)
MBP = dict(
    vth0=-binned_at(-0.898665874443435, -2.47045293961666e-8, -4.417326424694477e-10, 4.885547948940715e-15,
                    MBP_LEFF, MBP_WEFF),
    kt1=binned_at(-0.4465487668033, -2.739284604212753e-8, 3.04374721618198e-7, -7.556787168928261e-14,
                  MBP_LEFF, MBP_WEFF),
    nfactor=binned_at(1.286512992138004, 1.420500879593939e-7, -7.256414746185846e-7, 2.222645493190001e-13,
                      MBP_LEFF, MBP_WEFF),
    u0=binned_at(4.516182440855904e-3, -1.403367379403021e-10, 6.289958725098423e-9, -1.489488917862708e-15,
                 MBP_LEFF, MBP_WEFF),
    ute=binned_at(-0.401747722602166, 1.257081168727968e-8, 3.037568574242714e-7, -3.752880315887361e-14,
                  MBP_LEFF, MBP_WEFF),
    k3=-15.845, toxe=4.23e-9, leff=MBP_LEFF, weff=MBP_WEFF)


def ekv(card, drive, temperature):
    """Saturation current of one device from its card numbers, at zero source-bulk bias."""
    ut = K_B * temperature / Q_E
    cox = 3.9 * EPS0 / card["toxe"]
    vt = card["vth0"] + card["k3"] * card["toxe"] * PHIS / card["weff"] + card["kt1"] * (temperature / TNOM - 1)
    n = 1 + card["nfactor"] * EPS_SI / (math.sqrt(2 * EPS_SI * PHIS / (Q_E * 1.7e23)) * cox)
    beta = card["u0"] * (temperature / TNOM) ** card["ute"] * cox * card["weff"] / card["leff"]
    return 2 * n * beta * ut ** 2 * math.log(1 + math.exp((drive - vt) / (2 * n * ut))) ** 2


def test_nfet_card_constants():
    constants = model.device_constants(model.read_kit("tt"), *SIZES["MBN"], 300.15, NFET)
    assert constants.bin == "nshort_model.42"
    assert (constants.leff, constants.weff) == pytest.approx((MBN_LEFF, MBN_WEFF), rel=1e-12)
    found = (constants.vth0, constants.kt1, constants.nfactor, constants.k3)
    assert found == pytest.approx((MBN["vth0"], MBN["kt1"], MBN["nfactor"], 2.0), rel=1e-9)
    assert constants.mobility == pytest.approx(MBN["u0"] * (300.15 / TNOM) ** MBN["ute"], rel=1e-9)


def test_detector_b_threshold_by_hand(tmp_path):
    temperature = 300.15

    def excess(level):
        return ekv(MBN, level, temperature) - ekv(MBP, VDD - level, temperature)

    low, high = 0.0, VDD
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    result = model.monostable("tt", simulator=True, schematic=mono(tmp_path))
    assert result.thresholds["B"] == pytest.approx(low, abs=1e-6)
    assert result.stages["T to V_B"] == pytest.approx(result.tau_s * math.log(VDD / (VDD - low)), rel=1e-6)


def hand_loop(corner, temperature_c, simulator):
    """The monostable's edges and TAU_MONO worked from MONO and the card constants in the test."""
    vdd = model.CORNERS[corner][0]
    temperature = temperature_c + 273.15
    ut = K_B * temperature / Q_E
    kit = model.read_kit(corner, resistors={"tt": "nom", "ss": "high", "ff": "low"}[corner],
                         capacitors={"tt": "nom", "ss": "high", "ff": "low"}[corner])
    devices = {}
    for name, kind, width, length, count, nets in MONO:
        if kind not in "np":
            continue
        c = model.device_constants(kit, width, length, temperature, NFET if kind == "n" else PFET)
        drain, gate, source, _ = nets.split()
        vt = c.vth0 + c.k3 * c.toxe * c.phis / c.weff + c.kt1 * (temperature / c.tnom - 1)
        n = 1 + c.nfactor * EPS_SI / (math.sqrt(2 * EPS_SI * c.phis / (Q_E * c.ndep)) * c.cox)
        # nf = 1: ad = 0.29 W, pd = 2 (W + 0.29), a junction of area, sidewall less the gate edge, gate edge
        junction = sum(size * cj * (1 + vdd / 2 / pb) ** -m for size, (cj, m, pb) in zip(
            (0.29 * width * 1e-12, 2 * (width + 0.29) * 1e-6 - c.wcj, c.wcj),
            (c.junction["area"], c.junction["side"], c.junction["gate"])))
        devices[name] = dict(
            drain=drain, gate=gate, source=source,
            gate_c=count * (c.cox * c.wcv * c.lcv + 2 * c.overlap),
            diffusion_c=count * (junction + c.overlap),
            on=lambda drive, vt=vt, n=n, count=count, c=c: count * 2 * n * c.mobility * c.cox * c.weff / c.leff
            * ut ** 2 * math.log(1 + math.exp((drive - vt) / (2 * n * ut))) ** 2)

    settings = {"tt": (2000.0, 0.0, 1.0, 1.0), "ss": (2300.0, 5.5e-9, 1.125, 1.19),
                "ff": (1700.0, -5.5e-9, 0.875, 0.81)}[corner]
    mim = 2 * {"tt": 2e-15, "ss": 2.23e-15, "ff": 1.78e-15}[corner] * (3.5 + {"tt": 0.15, "ss": 0.245,
                                                                              "ff": 0.055}[corner]) ** 2

    def poly(name):
        width, length = SIZES[name]
        return 0.5 * (length + 2.08) * (width - 0.056 + 2 * settings[1]) * 1.06e-4 * 1e-12 * settings[3]

    extra = {"T": mim + poly("RT"), "DRV": poly("RT"), "F": poly("RF"), "FD": poly("RF")}

    def load(net):
        total = extra.get(net, 0.0)
        for device in devices.values():
            total += device["gate_c"] * (device["gate"] == net)
            total += device["diffusion_c"] * ((device["drain"] == net) + (device["source"] == net))
        return total

    def edge(net, *names):
        return load(net) * vdd / 2 * sum(1 / devices[name]["on"](vdd) for name in names)

    stages = {
        "D1 falls": edge("D1", "D1N"), "FD rises": edge("FD", "GP"), "DRV rises": edge("DRV", "RP1", "RP2"),
        "RDb falls": edge("RDb", "DN"), "Y rises": edge("Y", "YP1", "YP2"), "PHI2 falls": edge("PHI2", "TN"),
        "X rises": edge("X", "XP2"), "Y falls": edge("Y", "YN1"), "PHI2 rises": edge("PHI2", "TP"),
        "RUN falls": edge("RUN", "LN1", "LN2"), "D1 rises": edge("D1", "D1P"), "DRV falls": edge("DRV", "RN1"),
        "RDb rises": edge("RDb", "DP"), "READY rises": edge("READY", "MRP"),
        "Sb falls": edge("Sb", "SN1", "SN2", "SN3"), "RUN rises": edge("RUN", "LP1"),
        "P1b falls": edge("P1b", "FN1", "FN2"), "PHI1 rises": edge("PHI1", "OP"), "P1b rises": edge("P1b", "FP2"),
        "PHI1 falls": edge("PHI1", "ON"),
    }

    tau = xhigh(*settings[:3], temperature_c, not simulator) * load("T")
    taus = {"T": tau, "F": xhigh(*settings[:3], temperature_c, not simulator, SIZES["RF"]) * load("F")}
    levels = {}
    for label, ramp, output, low_name, high_name, delay in (
            ("A", "T", "DAb", "MAN", "MAP", "detector A"), ("B", "T", "DBb", "MBN", "MBP", "detector B"),
            ("R", "T", "READY", "MRN", "MRP", None), ("F", "F", "D2", "D2N", "D2P", "D2 falls")):
        low, high = 0.0, vdd
        for _ in range(100):
            middle = (low + high) / 2
            if devices[low_name]["on"](middle) < devices[high_name]["on"](vdd - middle):
                low = middle
            else:
                high = middle
        levels[label] = low
        if delay is None:
            continue

        # midpoint steps of tau / 20000 until the output has moved half the supply
        need, charge, t, step = load(output) * vdd / 2, 0.0, 0.0, taus[ramp] / 20000
        while charge < need:
            level = vdd - (vdd - low) * math.exp(-(t + step / 2) / taus[ramp])
            rate = devices[low_name]["on"](level) - devices[high_name]["on"](vdd - level)
            if charge + rate * step >= need:
                t += (need - charge) / rate
                break
            charge += rate * step
            t += step
        stages[delay] = t
        stages[f"{ramp} to V_{label}"] = taus[ramp] * math.log(vdd / (vdd - low))

    # T rises until DRV falls, then decays through RT until MR turns on
    late = stages["detector B"] + stages["X rises"] + stages["RUN falls"] + stages["D1 rises"] + stages["DRV falls"]
    peak = (vdd - (vdd - levels["B"]) * math.exp(-late / tau)) * math.exp(-stages["RDb rises"] / tau)
    stages["T reset"] = load("T") * (peak - levels["R"]) / devices["MR"]["on"](vdd)
    period = sum(stages[name] for name in (
        "D1 falls", "FD rises", "F to V_F", "D2 falls", "DRV rises", "T to V_B", "detector B", "X rises",
        "RUN falls", "D1 rises", "DRV falls", "RDb rises", "T reset", "READY rises", "Sb falls", "RUN rises"))
    phases = {
        "fill": stages["D1 falls"] + stages["FD rises"] + stages["F to V_F"] + stages["D2 falls"]
        + stages["DRV rises"] + stages["RDb falls"] + stages["P1b rises"] + stages["PHI1 falls"]
        - stages["P1b falls"] - stages["PHI1 rises"],
        "spill": stages["T to V_A"] + stages["detector A"] + stages["Y rises"] + stages["PHI2 falls"]
        - stages["RDb falls"] - stages["P1b rises"] - stages["PHI1 falls"],
        "transfer": stages["T to V_B"] + stages["detector B"] + stages["X rises"] + stages["Y falls"]
        + stages["PHI2 rises"] - stages["T to V_A"] - stages["detector A"] - stages["Y rises"]
        - stages["PHI2 falls"],
    }
    phases["gap"] = period - sum(phases.values())
    return stages, levels, phases, period


@pytest.mark.parametrize("corner, temperature_c, simulator", [
    ("tt", 27.0, True), ("tt", 27.0, False), ("ss", 85.0, True), ("ff", -40.0, False), ("tt", 85.0, False)])
def test_retrigger_period_by_hand(tmp_path, corner, temperature_c, simulator):
    stages, levels, phases, period = hand_loop(corner, temperature_c, simulator)
    result = model.monostable(corner, temperature_c=temperature_c, simulator=simulator, schematic=mono(tmp_path))
    assert set(result.stages) == set(stages)
    for name, value in stages.items():
        # the detector delays are summed in steps of tau / 20000 here
        assert result.stages[name] == pytest.approx(value, rel=1e-3 if name.startswith("detector") else 1e-6), name
    for label, level in levels.items():
        assert result.thresholds[label] == pytest.approx(level, abs=1e-6), label
    for name, value in phases.items():
        assert result.phases[name] == pytest.approx(value, abs=2e-12), name
    assert result.tau_mono_s == pytest.approx(period, rel=1e-4)


# `signoff sim signoff/pixel.toml monostable --schematic` on the retuned schematic (RT 0.35/25.2,
# RF 0.35/15.9, MBN 0.42/4.9, D2N 0.84/0.3, D2P 2 x 0.84/0.5): monostable.tau_mono_ns, fill_ns, r_kohm and c_ff
BENCH_MONOSTABLE = {"tt": (17.685, 2.8103, 185.649, 53.29), "ss": (24.419, 3.6394, 213.472, 62.5516),
                    "ff": (12.577, 2.1575, 157.802, 44.9914)}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_schematic_against_monostable_bench(corner):
    # The bench runs without the resistor body's coefficient, so the simulator's view is compared.
    # The hand model lies within 7 % of the bench in TAU_MONO at every corner. 15 %
    # leaves room for its stated approximations and still catches a factor of 2, a lost fill delay
    # (which leaves TAU_MONO 16 to 19 % short), the gates on T (a third of C_T) or a fill without CF.
    tau_mono, fill, resistance, capacitance = BENCH_MONOSTABLE[corner]
    result = model.monostable(corner, simulator=True)
    assert result.resistance / 1e3 == pytest.approx(resistance, rel=1e-3)
    assert result.mim * 1e15 == pytest.approx(capacitance, rel=1e-3)
    assert abs(result.tau_mono_s * 1e9 / tau_mono - 1) < 0.15


@pytest.mark.xfail(strict=True, reason="listed miss: with D2 at 0.84/0.3 and 2 x 0.84/0.5 um the model's fill is "
                   "22 to 28 % long, as it counts D2's gates on F at full oxide capacitance")
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_schematic_fill_against_monostable_bench(corner):
    _, fill, _, _ = BENCH_MONOSTABLE[corner]
    result = model.monostable(corner, simulator=True)
    assert abs(result.phases["fill"] * 1e9 / fill - 1) < 0.15


def test_saturation_by_hand(tmp_path):
    path, injector = mono(tmp_path), schematic(tmp_path)
    timing = model.monostable("tt", schematic=path)
    q0 = model.packet("tt", spill_s=timing.phases["spill"], transfer_s=timing.phases["transfer"],
                      schematic=injector).q0_e
    result = model.saturation("tt", monostable_schematic=path, injector_schematic=injector)
    assert result.q0_e == pytest.approx(q0, rel=1e-12)
    assert result.tau_mono_s == pytest.approx(timing.tau_mono_s, rel=1e-12)
    assert result.current_a == pytest.approx(q0 * 1.602176634e-19 / timing.tau_mono_s, rel=1e-12)

    # the same packet over the simulator's longer period gives less current
    simulator = model.saturation("tt", simulator=True, monostable_schematic=path, injector_schematic=injector)
    assert simulator.tau_mono_s > result.tau_mono_s


@pytest.mark.parametrize("changes, message", [
    (dict(temperature_c=125.01), "temperature"),
    (dict(temperature_c=-40.01), "temperature"),
    (dict(vdd=1.59), "VDD"),
    (dict(vdd=2.01), "VDD"),
    (dict(vdd=float("nan")), "VDD must be a finite number"),
    (dict(corner="sf"), "corner"),
])
def test_monostable_limits(tmp_path, changes, message):
    arguments = dict(corner="tt", schematic=mono(tmp_path))
    arguments.update(changes)
    with pytest.raises(model.ModelError, match=message):
        model.monostable(**arguments)


def test_monostable_limit_edges_pass(tmp_path):
    path = mono(tmp_path)
    for changes in (dict(temperature_c=125.0), dict(temperature_c=-40.0), dict(vdd=1.6), dict(vdd=2.0)):
        assert model.monostable("tt", schematic=path, **changes).tau_mono_s > 0


def test_monostable_schematic_read_like_the_committed_one(tmp_path):
    # sizes and counts are retuned on the extracted layout, so only devices, kinds and nets are compared
    committed = model.read_monostable()
    written = model.read_monostable(mono(tmp_path))
    assert set(committed) == set(written)
    for name, part in committed.items():
        assert (part.symbol, part.nets) == (written[name].symbol, written[name].nets), name


def test_missing_monostable_schematic(tmp_path):
    with pytest.raises(model.ModelError, match="monostable schematic not found"):
        model.monostable("tt", schematic=tmp_path / "monostable.sch")


@pytest.mark.parametrize("old, new, message", [
    ("name=RT W=0.35", "name=RT W=0.3x5", r"RT: W='0.3x5' is not a plain number"),
    ("name=CT model=cap_mim_m3_1 W=3.5 L=3.5 MF=2", "name=CT model=cap_mim_m3_1 W=3.5 L=3.5 MF=two",
     r"CT: MF='two' is not a whole number"),
    ("name=MR W=2.0 L=0.15 nf=1 mult=1 ad=\"expr('int((@nf + 1)/2) * @W / @nf * 0.29')\"",
     "name=MR W=2.0 L=0.15 nf=1 mult=1 ad=\"expr('int((@nf + 1)/2) * @W / @nf * 0.2 9')\"", "cannot evaluate ad"),
    ("name=MR W=2.0 L=0.15 nf=1 mult=1 ad=\"expr('int((@nf + 1)/2) * @W / @nf * 0.29')\"",
     "name=MR W=2.0 L=0.15 nf=1 mult=1 ad=\"expr('int((@nf + 1)/2) * @Wd / @nf * 0.29')\"", "refers to @Wd"),
    ("name=MR W=2.0 L=0.15 nf=1", "name=MR W=2.0 L=0.15 nf=2", "MR: nf=2"),
    ("name=MBN W=0.42 L=4.4", "name=MBN W=0.415 L=4.4", "no sky130_fd_pr__nfet_01v8 bin holds W = 0.415"),
    ("name=D2P W=0.84 L=0.25", "name=D2X W=0.84 L=0.25", "no MOSFET named D2P"),
    ("name=RT W=0.35", "name=RX W=0.35", "no res_xhigh_po named RT"),
    ("780 -600 0 0 {name=l135 lab=F}", "780 -600 0 0 {name=l135 lab=D1}", "D2P: gate is on D1, expected F"),
    ("name=RF W=0.35", "name=RX W=0.35", "no res_xhigh_po named RF"),
    ("1400 -630 0 0 {name=l147 lab=FD}", "1400 -630 0 0 {name=l147 lab=D1}",
     r"RF connects \['D1', 'F'\], expected \['F', 'FD'\]"),
    ("name=CF W=2.0", "name=CX W=2.0", "no nfet_01v8 named CF"),
    ("1620 -630 0 0 {name=l149 lab=VSS}\nC {lab_pin.sym} 1580 -600 0 0 {name=l150 lab=F}",
     "1620 -630 0 0 {name=l149 lab=F}\nC {lab_pin.sym} 1580 -600 0 0 {name=l150 lab=VSS}",
     "CF: gate on VSS, drain on F, source on VSS, expected the gate on F and both diffusions on VSS"),
    ("1620 -630 0 0 {name=l149 lab=VSS}", "1620 -630 0 0 {name=l149 lab=F}", "CF: gate on F, drain on F, source on VSS"),
])
def test_bad_monostable_schematic(tmp_path, old, new, message):
    with pytest.raises(model.ModelError, match=message):
        model.monostable("tt", schematic=mono(tmp_path, old, new))


SWAPPED = [("name=MAN W=0.42 L=1 ", "name=MAN W=0.42 L=4.4 "), ("name=MAP W=0.42 L=1 ", "name=MAP W=1.26 L=0.25 "),
           ("name=MBN W=0.42 L=4.4", "name=MBN W=0.42 L=1"), ("name=MBP W=1.26 L=0.25", "name=MBP W=0.42 L=1")]


@pytest.mark.parametrize("swaps, message", [
    (SWAPPED, "detector A switches at 0.800 V, not below detector B at 0.669 V"),
    (SWAPPED[:2], "detector A switches at 0.800 V, not below detector B at 0.800 V"),
])
def test_detector_order(tmp_path, swaps, message):
    path = mono(tmp_path)
    text = path.read_text()
    for old, new in swaps:
        assert old in text
        text = text.replace(old, new)
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.monostable("tt", schematic=path)


@pytest.mark.parametrize("length, passes", [("4", True), ("4.5", False)])
def test_reset_detector_below_the_peak_of_t(tmp_path, length, passes):
    # a low detector B with a long MBP: T peaks just above detector R at L = 4 um, just below at 4.5 um
    path = mono(tmp_path)
    text = path.read_text()
    for old, new in (("name=MAN W=0.42 L=1 ", "name=MAN W=7 L=0.15 "), ("name=MAP W=0.42 L=1 ", "name=MAP W=0.42 L=20 "),
                     ("name=MBN W=0.42 L=4.4", "name=MBN W=1.26 L=0.15"),
                     ("name=MBP W=1.26 L=0.25", f"name=MBP W=0.42 L={length}")):
        text = text.replace(old, new)
    path.write_text(text)
    if passes:
        result = model.monostable("tt", schematic=path)
        assert 0 < result.stages["T reset"] < 1e-12
    else:
        with pytest.raises(model.ModelError, match=r"detector R switches at 0.524 V, above the peak of T at 0.522 V"):
            model.monostable("tt", schematic=path)


def test_corner_settings():
    assert model.corner_settings() == {"tt": {"res": "nom", "cap": "nom"}, "ss": {"res": "high", "cap": "high"},
                                       "ff": {"res": "low", "cap": "low"}}


def test_corners_agree_with_the_limits():
    corners = tomllib.loads(model.LIMITS.read_text())["corner"]
    assert {entry["name"]: (entry["vdd"], entry["temp"]) for entry in corners} == model.CORNERS


def limits(tmp_path, old=None, new=None):
    text = model.LIMITS.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "pixel.limits.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new, message", [
    ('res = "high"', 'res = "medium"', "corner ss has res = 'medium', expected high or low"),
    ('cap = "low"', 'cap = "nom"', "corner ff has cap = 'nom', expected high or low"),
    ('name = "tt"', 'name = "typical"', "no corner tt"),
    ('[[corner]]\nname = "ss"', '[[corner]\nname = "ss"', "pixel.limits.toml"),
])
def test_bad_limits(tmp_path, old, new, message):
    with pytest.raises(model.ModelError, match=message):
        model.monostable("tt", schematic=mono(tmp_path), limits=limits(tmp_path, old, new))


def test_missing_limits(tmp_path):
    with pytest.raises(model.ModelError, match="limits file not found"):
        model.monostable("tt", schematic=mono(tmp_path), limits=tmp_path / "pixel.limits.toml")


def test_no_corners_in_the_limits(tmp_path):
    path = tmp_path / "pixel.limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(model.ModelError, match=r"no \[\[corner\]\] entries"):
        model.monostable("tt", schematic=mono(tmp_path), limits=path)


KIT_FILES = ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_res_high.spice",
             "parameters_cap_nom.spice", "parameters_cap_high.spice", "models_global.spice", "models_fet.spice",
             "models_resistors.spice", "models_capacitors.spice")


def rc_kit(tmp_path, name=None, change=None, section=None):
    real = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    combined = tmp_path / "nokit" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    for file in KIT_FILES:
        if file == name and change is None:
            continue
        text = (real / file).read_text()
        if file == name:
            changed = change(text)
            assert changed != text
            text = changed
        (combined / "continuous" / file).write_text(text)
    section = section or (".include continuous/parameters_fet_tt.spice\n.include continuous/parameters_res_nom.spice\n"
                          ".include continuous/parameters_cap_nom.spice\n")
    (combined / "sky130.lib.spice").write_text(
        ".lib tt\n.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
        + section + ".include continuous/models_global.spice\n.include continuous/models_fet.spice\n"
        ".include continuous/models_resistors.spice\n.include continuous/models_capacitors.spice\n.endl tt\n")
    return str(tmp_path)


def test_rc_kit_reads_like_the_real_one(tmp_path):
    path = mono(tmp_path)
    expected = model.monostable("tt", schematic=path)
    found = model.monostable("tt", schematic=path, pdk_root=rc_kit(tmp_path), kit="nokit")
    assert (found.resistance, found.capacitance, found.fill_resistance, found.tau_mono_s) == pytest.approx(
        (expected.resistance, expected.capacitance, expected.fill_resistance, expected.tau_mono_s), rel=1e-12)


@pytest.mark.parametrize("name, change, message", [
    ("models_resistors.spice", None, "included model file .*models_resistors.spice is missing"),
    ("parameters_cap_nom.spice", None, "included model file .*parameters_cap_nom.spice is missing"),
    ("models_resistors.spice",
     lambda text: text.replace("sky130_fd_pr__res_xhigh_po r0", "sky130_fd_pr__res_xhigh_p0 r0"),
     "no .subckt sky130_fd_pr__res_xhigh_po"),
    ("models_capacitors.spice",
     lambda text: text.replace("sky130_fd_pr__cap_mim_m3_1 c0", "sky130_fd_pr__cap_mim_m3_9 c0"),
     "no .subckt sky130_fd_pr__cap_mim_m3_1"),
    ("models_resistors.spice", lambda text: text.replace("rend1 r0 t1 reshead", "rend1 r0 t1 reshed"),
     "sky130_fd_pr__res_xhigh_po has no .model reshed"),
    ("parameters_res_nom.spice", lambda text: text.replace("{2000.0+corner_factor*0.0}", "{2000.0+corner_factor*0.0x}"),
     "cannot evaluate sw_sky130_fd_pr__res_xhigh_po_rs"),
    ("parameters_cap_nom.spice", lambda text: re.sub(r"\.param sw_cap_mim_ca = .*\n", "", text),
     "parameter sw_cap_mim_ca not found"),
    ("models_resistors.spice", lambda text: text.replace("rend2 t2 r1 reshead", "rend2 t3 r1 reshead"),
     "the resistor elements of sky130_fd_pr__res_xhigh_po do not chain r0 to r1"),
])
def test_bad_rc_kit(tmp_path, name, change, message):
    kit = rc_kit(tmp_path, name, change)
    with pytest.raises(model.ModelError, match=message):
        model.monostable("tt", schematic=mono(tmp_path), pdk_root=kit, kit="nokit")


def test_rc_setting_needs_its_file(tmp_path):
    # a tt section without parameters_res_*.spice cannot take the high setting
    kit = rc_kit(tmp_path, section=".include continuous/parameters_fet_tt.spice\n"
                                   ".include continuous/parameters_cap_nom.spice\n")
    path = limits(tmp_path, 'name = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n',
                  'name = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "high"\n')
    with pytest.raises(model.ModelError, match="corner tt includes no parameters_res file to set high"):
        model.monostable("tt", schematic=mono(tmp_path), limits=path, pdk_root=kit, kit="nokit")
    with pytest.raises(model.ModelError, match="resistor setting 'medium' is not one of nom, high, low"):
        model.read_kit("tt", resistors="medium")


def test_monostable_command_line(tmp_path, capsys):
    assert model.main(["--monostable", "--monostable-schematic", str(mono(tmp_path)),
                       "--schematic", str(schematic(tmp_path))]) == 0
    output = capsys.readouterr().out
    rows = [line for line in output.splitlines() if re.match(r"\| (tt|ss|ff) \|", line)]
    assert len(rows) == 7 + 7 + 14
    assert "| tt | 27 | 1.80 | 206.3 | 205.3 | 53.29 |" in output
    assert "| tt | 27 | 147.3 | 146.6 | 37.45 |" in output
    assert re.search(r"\| ff \| -40 \| with tc \|", output)
    assert model.main(["--monostable", "--limits", str(tmp_path / "none.toml")]) == 2
    assert "limits file not found" in capsys.readouterr().err
