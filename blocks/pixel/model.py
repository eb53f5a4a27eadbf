#!/usr/bin/env python3
"""Hand model of the injector packet Q0 and of the pixel period Q0 / I_DET."""

import argparse
import ast
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq
from scipy.special import lambertw

Q_E = 1.602176634e-19
K_B = 1.380649e-23
EPS0 = 8.8541878128e-12
EPS_SI = 11.7 * EPS0
NI_CM3 = 1.45e10
KELVIN = 273.15

MODEL_NAME = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY_CAP = "sky130_fd_pr__model__parasitic__cap_p2ps"
SUBCKTS = (MODEL_NAME, NFET, RESISTOR, MIM, POLY_CAP)
RC_SETTINGS = ("nom", "high", "low")
SYMBOL = "sky130_fd_pr/pfet_01v8.sym"
DEVICES = ("T1", "T2", "T3")
GATE_NETS = {"T1": "VB1", "T2": "VB2", "T3": "PHI2"}
CORNERS = {"tt": (1.80, 27.0), "ss": (1.62, 85.0), "ff": (1.98, -40.0)}

TEMP_RANGE_C = (-40.0, 125.0)
VDD_RANGE = (1.6, 2.0)
VINT_MARGIN = 0.1
SCHEMATIC = Path(__file__).resolve().parents[1] / "injector" / "injector.sch"
BENCH = Path(__file__).resolve().parents[2] / "cace" / "benches" / "injector.sp"
MONOSTABLE = Path(__file__).resolve().parents[1] / "monostable" / "monostable.sch"
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "pixel.limits.toml"
BIASES = ("vb1", "vb2", "vint")


class ModelError(Exception):
    pass


# schematic

# pin offsets of the kit's pfet_01v8 symbol at rotation 0, no flip
PIN_OFFSETS = {"S": (20.0, -30.0), "G": (-20.0, 0.0), "D": (20.0, 30.0)}
LABEL_SYMBOLS = ("lab_pin.sym", "lab_wire.sym", "ipin.sym", "opin.sym", "iopin.sym")
SIZE_KEYS = ("W", "L", "ad", "as", "pd", "ps")


@dataclass
class Device:
    name: str
    w: float
    l: float
    area: dict
    perimeter: dict
    nets: dict = field(default_factory=dict)


def _attributes(text):
    pairs = re.findall(r'([A-Za-z_]\w*)=("[^"]*"|\S*)', text)
    return {key: value.strip('"') for key, value in pairs}


def _size(device, attributes, key):
    if key not in attributes:
        raise ModelError(f"{device}: no {key} in the schematic")
    value = attributes[key]
    if not re.fullmatch(r"\d+(\.\d*)?([eE][-+]?\d+)?|\.\d+([eE][-+]?\d+)?", value):
        raise ModelError(f"{device}: {key}={value!r} is not a plain number (um or um2)")
    number = float(value)
    if key in ("W", "L") and number <= 0:
        raise ModelError(f"{device}: {key}={value} must be positive")
    return number


def _place(x, y, rotation, flip, offset):
    px, py = offset
    if flip:
        px = -px
    px, py = [(px, py), (-py, px), (-px, -py), (py, -px)][rotation % 4]
    return (round(x + px, 3), round(y + py, 3))


def _on_segment(point, start, end):
    (x, y), (x1, y1), (x2, y2) = point, start, end
    inside = min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)
    return inside and abs((x2 - x1) * (y - y1) - (y2 - y1) * (x - x1)) < 1e-6


def _schematic(path, what, keep):
    """Placements that keep(symbol, attributes) takes, each with the net of every pin.

    keep returns the symbol's pin offsets, or None to pass the placement by."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{what} schematic not found: {path}")
    text = path.read_text()

    parent = {}

    def find(point):
        parent.setdefault(point, point)
        while parent[point] != point:
            parent[point] = parent[parent[point]]
            point = parent[point]
        return point

    def join(a, b):
        parent[find(a)] = find(b)

    labels = []
    wires = []
    for match in re.finditer(r"^N\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\{([^}]*)\}", text, re.M):
        try:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
        except ValueError:
            raise ModelError(f"{path}: unreadable wire {match.group(0)[:40]!r}") from None
        ends = ((round(x1, 3), round(y1, 3)), (round(x2, 3), round(y2, 3)))
        wires.append(ends)
        join(*ends)
        label = _attributes(match.group(5)).get("lab")
        if label:
            labels.append((ends[0], label))

    raw = {}
    pattern = r"^C\s+\{([^}]*)\}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\{([^}]*)\}"
    for match in re.finditer(pattern, text, re.M):
        symbol, x, y, rotation, flip, body = match.groups()
        try:
            x, y, rotation, flip = float(x), float(y), int(rotation), int(flip)
        except ValueError:
            raise ModelError(f"{path}: unreadable placement of {symbol}") from None
        attributes = _attributes(body)
        if symbol.endswith(LABEL_SYMBOLS) and "lab" in attributes:
            labels.append(((round(x, 3), round(y, 3)), attributes["lab"]))
            continue
        offsets = keep(symbol, attributes)
        if offsets is None:
            continue
        name = attributes.get("name")
        if name in raw:
            raise ModelError(f"{path}: {name} is placed twice")
        raw[name] = (symbol, attributes,
                     {pin: _place(x, y, rotation, flip, offset) for pin, offset in offsets.items()})

    # xschem also connects a pin or a wire end that lies along a wire
    pins = [point for _, _, points in raw.values() for point in points.values()]
    for point in pins + [point for point, _ in labels] + [end for wire in wires for end in wire]:
        for start, end in wires:
            if _on_segment(point, start, end):
                join(point, start)

    names = {}
    for point, label in labels:
        names.setdefault(find(point), set()).add(label)

    placed = {}
    for name, (symbol, attributes, points) in raw.items():
        nets = {}
        for pin, point in points.items():
            root = find(point)
            found = names.get(root, set())
            if len(found) > 1:
                raise ModelError(f"{name}.{pin} is on a net with labels {sorted(found)}")
            nets[pin] = next(iter(found)) if found else root
        placed[name] = (symbol, attributes, nets)
    return placed


def read_schematic(path=SCHEMATIC):
    """Sizes and diffusion nets of T1, T2 and T3 from the xschem schematic."""
    def keep(symbol, attributes):
        return PIN_OFFSETS if symbol.endswith(SYMBOL) and attributes.get("name") in DEVICES else None

    placed = _schematic(path, "injector", keep)
    missing = [name for name in DEVICES if name not in placed]
    if missing:
        raise ModelError(f"{path}: no pfet_01v8 named {', '.join(missing)}")

    devices = {}
    for name, (_, attributes, nets) in placed.items():
        for key in ("nf", "mult"):
            if attributes.get(key, "1") != "1":
                raise ModelError(f"{name}: {key}={attributes[key]} (the model takes one finger, one device)")
        sizes = {key: _size(name, attributes, key) for key in SIZE_KEYS}
        devices[name] = Device(
            name, sizes["W"], sizes["L"],
            area={"D": sizes["ad"], "S": sizes["as"]},
            perimeter={"D": sizes["pd"], "S": sizes["ps"]},
            nets=nets,
        )

    for name, net in GATE_NETS.items():
        if devices[name].nets["G"] != net:
            raise ModelError(f"{name}: gate is on {devices[name].nets['G']}, expected {net}")
    return devices


def island(devices, left, right):
    """Terminals (device, pin) of the diffusion that two devices share."""
    shared = [(a, b) for a in ("S", "D") for b in ("S", "D")
              if devices[left].nets[a] == devices[right].nets[b]]
    if len(shared) != 1:
        raise ModelError(f"{left} and {right} share {len(shared)} diffusions, expected 1")
    a, b = shared[0]
    return [(left, a), (right, b)]


# kit

FUNCTIONS = {
    "exp": math.exp, "sqrt": math.sqrt, "log": math.log, "ln": math.log,
    "abs": abs, "min": min, "max": max, "pow": math.pow, "tanh": math.tanh,
    "int": lambda value: float(math.trunc(value)),
}
# the Monte Carlo draws are switched off (MC_*_SWITCH = 0) in the corners read here
NOMINAL = ("agauss", "gauss", "aunif", "unif")


def _assignments(text):
    parts = re.split(r"(?<![\w.])([A-Za-z_][\w]*)\s*=(?!=)", text)
    return {parts[i].lower(): parts[i + 1].strip() for i in range(1, len(parts) - 1, 2)}


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.sub(r"\s\$.*", "", stripped.split(";")[0]).strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


class Scope:
    """Lazy, case-insensitive parameter values with SPICE expressions."""

    def __init__(self, raw, parent=None, where="kit"):
        self.raw = raw
        self.parent = parent
        self.where = where
        self.cache = {}
        self.busy = set()

    def has(self, name):
        name = name.lower()
        return name in self.raw or (self.parent is not None and self.parent.has(name))

    def value(self, name):
        name = name.lower()
        if name in self.cache:
            return self.cache[name]
        if name not in self.raw:
            if not self.has(name):
                raise ModelError(f"parameter {name} not found in {self.where}")
            return self.parent.value(name)
        if name in self.busy:
            raise ModelError(f"parameter {name} refers to itself in {self.where}")
        self.busy.add(name)
        try:
            result = self.evaluate(self.raw[name], name)
        finally:
            self.busy.discard(name)
        self.cache[name] = result
        return result

    def evaluate(self, text, name="expression"):
        source = text.replace("{", " ").replace("}", " ").replace("'", " ").replace("^", "**").strip()
        try:
            tree = ast.parse(source.lower(), mode="eval")
            return float(self._node(tree.body))
        except ModelError:
            raise
        except (SyntaxError, TypeError, ValueError, ZeroDivisionError, OverflowError) as error:
            raise ModelError(f"cannot evaluate {name} = {text!r} in {self.where}: {error}") from None

    def _node(self, node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self._node(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = self._node(node.left), self._node(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            arguments = [self._node(argument) for argument in node.args]
            if node.func.id in NOMINAL:
                return arguments[0]
            if node.func.id in FUNCTIONS:
                return FUNCTIONS[node.func.id](*arguments)
        raise ModelError(f"unsupported expression element {ast.dump(node)[:60]} in {self.where}")


@dataclass
class Kit:
    library: Path
    corner: str
    globals: Scope
    subckts: dict
    devices: dict = field(default_factory=dict)

    def subckt(self, name):
        if name not in self.subckts:
            raise ModelError(f"{self.library}: no .subckt {name} in the files of corner {self.corner}")
        return self.subckts[name]

    def device(self, name=MODEL_NAME):
        """Instance parameters, device line and binned cards of a MOSFET subcircuit."""
        if name not in self.devices:
            self.devices[name] = _parse_subckt(self.subckt(name), self.library, name)
        return self.devices[name]


def read_kit(corner, pdk_root=None, kit=None, resistors="nom", capacitors="nom"):
    """Global parameters and the subcircuits of one corner.

    The combined library's .lib section is read with the files it includes
    directly. Includes nested deeper hold only legacy devices and are not
    followed. The resistor and capacitor settings replace the section's
    parameters_res_nom and parameters_cap_nom files."""
    if corner not in CORNERS:
        raise ModelError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    for name, setting in (("resistor", resistors), ("capacitor", capacitors)):
        if setting not in RC_SETTINGS:
            raise ModelError(f"{name} setting {setting!r} is not one of {', '.join(RC_SETTINGS)}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set and no kit path was given")
    kit = kit or os.environ.get("PDK")
    if not kit:
        raise ModelError("PDK is not set and no kit name was given")
    return _read_kit(corner, str(root), kit, resistors, capacitors)


@lru_cache(maxsize=16)
def _read_kit(corner, root, kit, resistors="nom", capacitors="nom"):
    library = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise ModelError(f"no model library at {library}")

    section = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl\s+{corner}\s*$",
                        library.read_text(), re.M | re.S | re.I)
    if not section:
        raise ModelError(f"{library}: no .lib {corner} section")

    raw = {}
    subckts = {}
    settings = {"res": resistors, "cap": capacitors}
    replaced = set()
    for line in _logical_lines(section.group(1)):
        keyword = line.split()[0].lower()
        if keyword == ".param":
            raw.update(_assignments(line[6:]))
        elif keyword == ".include":
            path = library.parent / line.split(None, 1)[1].strip().strip("'\"")
            setting = re.fullmatch(r"parameters_(res|cap)_\w+\.spice", path.name)
            if setting:
                replaced.add(setting.group(1))
                path = path.with_name(f"parameters_{setting.group(1)}_{settings[setting.group(1)]}.spice")
            if not path.is_file():
                raise ModelError(f"{library}: included model file {path} is missing")
            for name, lines in _read_model_file(path, raw).items():
                subckts.setdefault(name, lines)
    for kind, setting in settings.items():
        if setting != "nom" and kind not in replaced:
            raise ModelError(f"{library}: corner {corner} includes no parameters_{kind} file to set {setting}")

    scope = Scope(raw, where=f"{library.name} corner {corner}")
    return Kit(library, corner, scope, subckts)


def _read_model_file(path, raw):
    depth = 0
    subckts = {}
    lines = _logical_lines(path.read_text(errors="replace"))
    for index, line in enumerate(lines):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
            name = line.split()[1].lower() if len(line.split()) > 1 else ""
            if name in SUBCKTS and name not in subckts:
                end = next((j for j in range(index + 1, len(lines))
                            if lines[j].lower().startswith(".ends")), None)
                if end is None:
                    raise ModelError(f"{path}: .subckt {name} has no .ends")
                subckts[name] = lines[index:end]
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".param" and depth == 0:
            raw.update(_assignments(line[6:]))
    return subckts


def _parse_subckt(lines, library, name):
    instance = {"mult": "1"}
    model_line = None
    bins = []
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".param":
            instance.update(_assignments(line[6:]))
        elif keyword.startswith("m") and len(words) > 5:
            model_line = {"model": words[5].lower(), **_assignments(" ".join(words[6:]))}
        elif keyword == ".model":
            bins.append((words[1].lower(), _assignments(" ".join(words[3:]))))
    if model_line is None:
        raise ModelError(f"{library}: no device line in {name}")
    base = model_line["model"] + "."
    bins = [(card, values) for card, values in bins if card.startswith(base)]
    if not bins:
        raise ModelError(f"{library}: no {model_line['model']} cards in {name}")
    return instance, model_line, bins


def _in_bin(value, low, high):
    tolerance = 1e-9 * high
    return low - tolerance <= value <= high + tolerance


@dataclass
class Constants:
    """Kit constants of one device at one corner and temperature."""
    bin: str
    cox: float
    toxe: float
    weff: float
    leff: float
    wcv: float
    lcv: float
    wcj: float
    vth0: float
    k1: float
    k3: float
    k3b: float
    w0: float
    kt1: float
    phis: float
    ndep: float
    nfactor: float
    mobility: float
    tnom: float
    overlap: float
    junction: dict
    permod: int


def device_constants(kit, width_um, length_um, temperature, device=MODEL_NAME):
    """Binned constants of a MOSFET (pfet_01v8 unless named) at a drawn size (um) and temperature (K)."""
    instance, model_line, bins = kit.device(device)
    width, length = width_um * 1e-6, length_um * 1e-6
    chosen = None
    for name, card in bins:
        scope = Scope(card, kit.globals, where=f"{kit.library.name} {name}")
        if (_in_bin(length, scope.value("lmin"), scope.value("lmax"))
                and _in_bin(width, scope.value("wmin"), scope.value("wmax"))):
            # ngspice 45 takes the last listed bin on a shared edge (pshort_model.46 at L = 0.5 um)
            chosen = (name, scope)
    if chosen is None:
        raise ModelError(f"no {device} bin holds W = {width_um} um, L = {length_um} um "
                         f"(the smallest width binned is 0.42 um)")
    name, card = chosen

    def get(key):
        return card.value(key)

    def optional(key):
        return card.value(key) if card.has(key) else 0.0

    for key in ("ll", "lw", "lwl", "wl", "ww", "wwl"):
        if get(key) != 0.0:
            raise ModelError(f"{name}: {key} = {get(key)} is not handled (the model takes lint, wint)")
    length += get("xl")
    width += get("xw")
    leff, weff = length - 2 * get("lint"), width - 2 * get("wint")
    lcv, wcv = length - 2 * get("dlc"), width - 2 * get("dwc")
    wcj = width - 2 * (get("dwj") if card.has("dwj") else get("dwc"))
    scale = 1e6 if int(get("binunit")) == 1 else 1.0

    def binned(key):
        return (get(key) + optional("l" + key) / (leff * scale) + optional("w" + key) / (weff * scale)
                + optional("p" + key) / (leff * weff * scale * scale))

    scope = Scope(dict(instance), kit.globals, where=f"{device} parameters")
    scope.raw.update({"l": repr(length_um), "w": repr(width_um), "nf": "1", "mult": "1"})
    delvto = scope.evaluate(model_line["delvto"], "delvto") if "delvto" in model_line else 0.0

    tnom = get("tnom") + KELVIN
    ut_nom = K_B * tnom / Q_E
    ndep = get("ndep") * (1e6 if get("ndep") < 1e20 else 1.0)
    phis = 0.4 + ut_nom * math.log(ndep / (NI_CM3 * 1e6)) + get("phin")
    toxe = get("toxe")
    cox = get("epsrox") * EPS0 / toxe
    mobility = binned("u0") * (1e-4 if binned("u0") > 1 else 1.0) * (temperature / tnom) ** binned("ute")

    delta = temperature - tnom
    junction = {
        "area": (get("cjs") * (1 + get("tcj") * delta), get("mjs"), get("pbs") - get("tpb") * delta),
        "side": (get("cjsws") * (1 + get("tcjsw") * delta), get("mjsws"), get("pbsws") - get("tpbsw") * delta),
        "gate": (get("cjswgs") * (1 + get("tcjswg") * delta), get("mjswgs"), get("pbswgs") - get("tpbswg") * delta),
    }
    overlap = (get("cgso") + get("cgsl") + get("cf")) * wcv
    if get("cgdo") + get("cgdl") != get("cgso") + get("cgsl"):
        raise ModelError(f"{name}: cgdo + cgdl differs from cgso + cgsl (the model takes one overlap)")

    return Constants(
        bin=name, cox=cox, toxe=toxe, weff=weff, leff=leff, wcv=wcv, lcv=lcv, wcj=wcj,
        vth0=abs(binned("vth0") + delvto), k1=binned("k1"), k3=get("k3"), k3b=get("k3b"),
        w0=get("w0"), kt1=binned("kt1"), phis=phis, ndep=ndep, nfactor=binned("nfactor"),
        mobility=mobility, tnom=tnom, overlap=overlap, junction=junction,
        permod=int(get("permod")),
    )


# bench

def bench_biases(path=BENCH):
    """VB1, VB2 and V_INT (V) from the .param line of the injector bench."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"injector bench not found: {path}")
    found = {}
    for line in _logical_lines(path.read_text()):
        if line.split()[0].lower() != ".param":
            continue
        for name, value in _assignments(line[6:]).items():
            if name not in BIASES:
                continue
            if name in found:
                raise ModelError(f"{path}: .param {name} is given twice")
            if not re.fullmatch(r"\d+(\.\d*)?|\.\d+", value):
                raise ModelError(f"{path}: .param {name}={value!r} is not a plain number (V)")
            found[name] = float(value)
    missing = [name for name in BIASES if name not in found]
    if missing:
        raise ModelError(f"{path}: no .param {', '.join(missing)}")
    return found


# device physics

def charge_q(u):
    """Normalised channel charge q from (V - V_P) / UT = 2 q + ln q."""
    return np.real(lambertw(2.0 * np.exp(np.minimum(u, 600.0)))) / 2.0


class Transistor:
    def __init__(self, name, constants, gate, vdd, temperature):
        self.c = constants
        self.gate = gate
        self.vdd = vdd
        self.ut = K_B * temperature / Q_E
        self.temperature = temperature
        self.barrier = self._barrier()
        if not self.barrier < vdd:
            raise ModelError(f"{name}'s barrier with its gate at {gate} V lies above the fill level VDD = {vdd} V")
        self.n = self.slope(self.barrier)
        self.ispec = 2 * self.n * self.c.mobility * self.c.cox * self.c.weff / self.c.leff * self.ut ** 2
        self.channel_area = self.c.wcv * self.c.lcv

    def vtp(self, potential):
        c = self.c
        vsb = self.vdd - potential
        return (c.vth0 + c.k1 * (math.sqrt(c.phis + vsb) - math.sqrt(c.phis))
                + (c.k3 - c.k3b * vsb) * c.toxe * c.phis / (c.weff + c.w0)
                + c.kt1 * (self.temperature / c.tnom - 1))

    def _barrier(self):
        def excess(potential):
            return potential - self.gate - self.vtp(potential)

        if excess(self.vdd) <= 0:
            return math.inf
        return brentq(excess, self.gate, self.vdd, xtol=1e-9)

    def slope(self, potential):
        xdep = math.sqrt(2 * EPS_SI * (self.c.phis + self.vdd - potential) / (Q_E * self.c.ndep))
        return 1 + self.c.nfactor * EPS_SI / (xdep * self.c.cox)

    def q(self, potential):
        return charge_q((potential - self.barrier) / self.ut)

    def channel_charge(self, potential):
        """Channel charge (C) of one end held at potential, for the whole gate."""
        return 2 * self.n * self.c.cox * self.ut * self.channel_area * self.q(potential)

    def channel_capacitance(self, potential):
        q = self.q(potential)
        return 2 * self.n * self.c.cox * self.channel_area * q / (1 + 2 * q)

    def current(self, source, drain):
        qs, qd = self.q(source), self.q(drain)
        return self.ispec * (qs * qs + qs - qd * qd - qd)


class Junction:
    """Reverse-biased p+ island in the n-well at VDD."""

    def __init__(self, terminals, devices, constants, vdd):
        self.vdd = vdd
        self.parts = []
        for name, pin in terminals:
            c = constants[name]
            edge = c.wcj
            side = devices[name].perimeter[pin] * 1e-6 - (edge if c.permod == 1 else 0.0)
            self.parts += [
                (devices[name].area[pin] * 1e-12, *c.junction["area"]),
                (max(side, 0.0), *c.junction["side"]),
                (edge, *c.junction["gate"]),
            ]

    def capacitance(self, potential):
        reverse = self.vdd - potential
        return sum(size * cj * (1 + reverse / pb) ** -m for size, cj, m, pb in self.parts)

    def charge(self, potential):
        reverse = self.vdd - potential
        return sum(-size * cj * pb / (1 - m) * (1 + reverse / pb) ** (1 - m)
                   for size, cj, m, pb in self.parts)


# packet

@dataclass
class Packet:
    q0_e: float
    period_s: float
    parts: dict
    tails: dict
    levels: dict
    eq5_e: float
    t2_share: float
    bins: dict


def check_range(vdd, temperature_c):
    if not TEMP_RANGE_C[0] <= temperature_c <= TEMP_RANGE_C[1]:
        raise ModelError(f"temperature {temperature_c} C is outside {TEMP_RANGE_C[0]:g}..{TEMP_RANGE_C[1]:g} C")
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise ModelError(f"VDD {vdd} V is outside {VDD_RANGE[0]}..{VDD_RANGE[1]} V")


def check_inputs(vb1, vb2, vdd, temperature_c, spill_s, transfer_s, vint, idet):
    values = dict(VB1=vb1, VB2=vb2, VDD=vdd, temperature=temperature_c, spill=spill_s,
                  transfer=transfer_s, V_INT=vint, I_DET=idet)
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} must be a finite number, not {value!r}")
    check_range(vdd, temperature_c)
    if not 0 < vb2 < vb1 < vdd:
        raise ModelError(f"biases must satisfy 0 < VB2 < VB1 < VDD (VB1 {vb1} V, VB2 {vb2} V, VDD {vdd} V)")
    for name, value in (("spill", spill_s), ("transfer", transfer_s)):
        if not value > 0:
            raise ModelError(f"{name} time {value} s must be positive")
    if not idet > 0:
        raise ModelError(f"I_DET {idet} A must be positive")
    if vint < 0:
        raise ModelError(f"V_INT {vint} V must not be negative")


def discharge(rate, start, duration):
    result = solve_ivp(rate, (0.0, duration), start, method="LSODA", rtol=1e-10, atol=1e-12)
    if not result.success:
        raise ModelError(f"the discharge did not integrate: {result.message}")
    return result.y[:, -1]


def packet(corner="tt", vb1=None, vb2=None, vdd=None, temperature_c=None, spill_s=12e-9,
           transfer_s=6e-9, vint=None, idet=5e-9, schematic=SCHEMATIC, pdk_root=None, kit=None,
           bench=BENCH):
    """Q0 with its parts, and the period Q0 / I_DET. Biases left out are the bench's."""
    if corner not in CORNERS:
        raise ModelError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    if None in (vb1, vb2, vint):
        biases = bench_biases(bench)
        vb1 = biases["vb1"] if vb1 is None else vb1
        vb2 = biases["vb2"] if vb2 is None else vb2
        vint = biases["vint"] if vint is None else vint
    vdd = CORNERS[corner][0] if vdd is None else vdd
    temperature_c = CORNERS[corner][1] if temperature_c is None else temperature_c
    check_inputs(vb1, vb2, vdd, temperature_c, spill_s, transfer_s, vint, idet)

    devices = read_schematic(schematic)
    n12 = island(devices, "T1", "T2")
    n23 = island(devices, "T2", "T3")
    library = read_kit(corner, pdk_root, kit)
    temperature = temperature_c + KELVIN
    constants = {name: device_constants(library, d.w, d.l, temperature) for name, d in devices.items()}

    t1 = Transistor("T1", constants["T1"], vb1, vdd, temperature)
    t2 = Transistor("T2", constants["T2"], vb2, vdd, temperature)
    t3 = Transistor("T3", constants["T3"], 0.0, vdd, temperature)
    if not t2.barrier > t3.barrier:
        raise ModelError(f"T2 cuts off at {t2.barrier:.3f} V, not above T3's barrier at {t3.barrier:.3f} V")
    if vint > t3.barrier - VINT_MARGIN:
        raise ModelError(f"V_INT {vint} V is within {VINT_MARGIN} V of T3's barrier at {t3.barrier:.3f} V")

    j12 = Junction(n12, devices, constants, vdd)
    j23 = Junction(n23, devices, constants, vdd)
    overlap12 = constants["T1"].overlap + constants["T2"].overlap
    overlap23 = constants["T2"].overlap + constants["T3"].overlap

    def c12(v):
        return j12.capacitance(v) + overlap12 + t2.channel_capacitance(v) / 2

    def c23(v):
        return j23.capacitance(v) + overlap23 + t2.channel_capacitance(v) / 2

    # spill: strip through T1 into PHI1 at 0 V
    def spill_rate(_, y):
        return [-t1.current(y[0], 0.0) / (c12(y[0]) + c23(y[0]))]

    v_spill = float(discharge(spill_rate, [vdd], spill_s)[0])

    # transfer: PHI2 steps to 0 V, then n12 -> T2 -> n23 -> T3 -> INT
    overlap3 = constants["T3"].overlap

    def store23(v, phi2):
        return j23.charge(v) + overlap23 * v - overlap3 * phi2 + t2.channel_charge(v) / 2

    target = store23(v_spill, vdd)
    v_kick = brentq(lambda v: store23(v, 0.0) - target, v_spill - vdd - 1.0, v_spill, xtol=1e-10)

    def transfer_rate(_, y):
        i2 = t2.current(y[0], y[1])
        i3 = t3.current(y[1], vint)
        return [-i2 / c12(y[0]), (i2 - i3) / c23(y[1])]

    v12, v23 = (float(v) for v in discharge(transfer_rate, [v_spill, v_kick], transfer_s))

    # parts between the end of the spill and the end of the transfer
    channel = t2.channel_charge
    parts = {
        "T2 channel": channel(v_spill) - channel(v12) / 2 - channel(v23) / 2,
        "n12 island": j12.charge(v_spill) - j12.charge(v12),
        "n23 island": j23.charge(v_spill) - j23.charge(v23),
        "overlaps": overlap12 * (v_spill - v12) + overlap23 * (v_spill - v23),
        "PHI2 kick": -overlap3 * vdd,
    }
    q0 = sum(parts.values())

    def store12(v):
        return j12.charge(v) + overlap12 * v + channel(v) / 2

    def strip(v):
        return store12(v) + store23(v, vdd)

    tails = {
        "spill": strip(v_spill) - strip(t1.barrier),
        "transfer n12": store12(t2.barrier) - store12(v12),
        "transfer n23": store23(t3.barrier, 0.0) - store23(v23, 0.0),
    }
    tails["barrier packet"] = q0 - sum(tails.values())

    eq5 = constants["T2"].cox * devices["T2"].w * devices["T2"].l * 1e-12 * (vb1 - vb2)
    levels = {
        "V_P1": t1.barrier, "V_P2": t2.barrier, "V_P3": t3.barrier,
        "spill end": v_spill, "n12 end": v12, "n23 end": v23, "n23 kick": v_kick,
        "n": t2.n, "UT": t2.ut,
    }
    return Packet(
        q0_e=q0 / Q_E,
        period_s=q0 / idet,
        parts={key: value / Q_E for key, value in parts.items()},
        tails={key: value / Q_E for key, value in tails.items()},
        levels=levels,
        eq5_e=eq5 / Q_E,
        t2_share=parts["T2 channel"] / q0,
        bins={name: c.bin for name, c in constants.items()},
    )


# monostable

# pin offsets of the kit's symbols at rotation 0, no flip, in the order of their netlist pins
PARTS = {
    "nfet_01v8": {"D": (20.0, -30.0), "G": (-20.0, 0.0), "S": (20.0, 30.0), "B": (20.0, 0.0)},
    "pfet_01v8": {"D": (20.0, 30.0), "G": (-20.0, 0.0), "S": (20.0, -30.0), "B": (20.0, 0.0)},
    "res_xhigh_po": {"M": (0.0, 30.0), "P": (0.0, -30.0), "B": (-20.0, 0.0)},
    "cap_mim_m3_1": {"c0": (0.0, -30.0), "c1": (0.0, 30.0)},
}
PART_SIZES = {"nfet_01v8": SIZE_KEYS, "pfet_01v8": SIZE_KEYS, "res_xhigh_po": ("W", "L"),
              "cap_mim_m3_1": ("W", "L")}
PART_COUNT = {"nfet_01v8": "mult", "pfet_01v8": "mult", "res_xhigh_po": "mult", "cap_mim_m3_1": "MF"}
TIMING_RESISTOR, TIMING_CAPACITOR, TIMING_NODE = "RT", "CT", "T"
FILL_RESISTOR, FILL_CAPACITOR, FILL_NODE, FILL_DRIVE = "RF", "CF", "F", "FD"

# each edge: the node and the devices from it to the rail, with their gate nets
EDGES = {
    "D1 falls": ("D1", (("D1N", "RUN"),)),
    "FD rises": ("FD", (("GP", "D1"),)),
    "DRV rises": ("DRV", (("RP1", "D1"), ("RP2", "D2"))),
    "RDb falls": ("RDb", (("DN", "DRV"),)),
    "Y rises": ("Y", (("YP1", "X"), ("YP2", "DAb"))),
    "PHI2 falls": ("PHI2", (("TN", "Y"),)),
    "X rises": ("X", (("XP2", "DBb"),)),
    "Y falls": ("Y", (("YN1", "X"),)),
    "PHI2 rises": ("PHI2", (("TP", "Y"),)),
    "RUN falls": ("RUN", (("LN1", "Sb"), ("LN2", "X"))),
    "D1 rises": ("D1", (("D1P", "RUN"),)),
    "DRV falls": ("DRV", (("RN1", "D1"),)),
    "RDb rises": ("RDb", (("DP", "DRV"),)),
    "READY rises": ("READY", (("MRP", "T"),)),
    "Sb falls": ("Sb", (("SN1", "START"), ("SN2", "READY"), ("SN3", "PDb"))),
    "RUN rises": ("RUN", (("LP1", "Sb"),)),
    "P1b falls": ("P1b", (("FN1", "RUN"), ("FN2", "RDb"))),
    "PHI1 rises": ("PHI1", (("OP", "P1b"),)),
    "P1b rises": ("P1b", (("FP2", "RDb"),)),
    "PHI1 falls": ("PHI1", (("ON", "P1b"),)),
}

# each level detector: its input ramp, output, pull-down and pull-up; the edge of its output on the ramp
DETECTORS = {
    "A": (TIMING_NODE, "DAb", "MAN", "MAP"),
    "B": (TIMING_NODE, "DBb", "MBN", "MBP"),
    "R": (TIMING_NODE, "READY", "MRN", "MRP"),
    "F": (FILL_NODE, "D2", "D2N", "D2P"),
}
RAMP_EDGES = {"A": "detector A", "B": "detector B", "F": "D2 falls"}
RESET_SWITCH = ("MR", "RDb")

# one retrigger period from RUN rising, and each phase as the later edge less the earlier
LOOP = ("D1 falls", "FD rises", "F to V_F", "D2 falls", "DRV rises", "T to V_B", "detector B", "X rises",
        "RUN falls", "D1 rises", "DRV falls", "RDb rises", "T reset", "READY rises", "Sb falls", "RUN rises")
PHASES = {
    "fill": (("D1 falls", "FD rises", "F to V_F", "D2 falls", "DRV rises", "RDb falls", "P1b rises", "PHI1 falls"),
             ("P1b falls", "PHI1 rises")),
    "spill": (("T to V_A", "detector A", "Y rises", "PHI2 falls"), ("RDb falls", "P1b rises", "PHI1 falls")),
    "transfer": (("T to V_B", "detector B", "X rises", "Y falls", "PHI2 rises"),
                 ("T to V_A", "detector A", "Y rises", "PHI2 falls")),
}


def corner_settings(path=LIMITS):
    """Resistor and capacitor setting (nom, high or low) of each corner of the locked limits."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"limits file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise ModelError(f"{path}: no [[corner]] entries")
    settings = {}
    for entry in corners:
        name = entry.get("name")
        found = {}
        for key in ("res", "cap"):
            value = entry.get(key, "nom")
            if value not in RC_SETTINGS[1:] and key in entry:
                raise ModelError(f"{path}: corner {name} has {key} = {value!r}, expected high or low")
            found[key] = value
        settings[name] = found
    return settings


@dataclass
class Part:
    name: str
    symbol: str
    sizes: dict
    count: int
    nets: dict


def _dimension(name, attributes, key):
    """A plain number, or xschem's expr('...') of plain @W, @L and @nf."""
    if key not in attributes:
        raise ModelError(f"{name}: no {key} in the schematic")
    value = attributes[key]
    formula = re.fullmatch(r"expr\('([^']*)'\)", value)
    if formula is None:
        return _size(name, attributes, key)

    def reference(match):
        if match.group(1) not in ("W", "L", "nf"):
            raise ModelError(f"{name}: {key} refers to @{match.group(1)} (only @W, @L and @nf are read)")
        return repr(_size(name, attributes, match.group(1)))

    text = re.sub(r"@(\w+)", reference, formula.group(1))
    return Scope({}, where=f"{name} in the schematic").evaluate(text, key)


def read_monostable(path=MONOSTABLE):
    """Every device of the monostable with its sizes (um, um2), count and nets."""
    path = Path(path)

    def keep(symbol, attributes):
        kind = symbol.removeprefix("sky130_fd_pr/").removesuffix(".sym")
        if not symbol.startswith("sky130_fd_pr/") or kind not in PARTS:
            raise ModelError(f"{path}: {symbol} is not a device the model reads")
        return PARTS[kind]

    parts = {}
    for name, (symbol, attributes, nets) in _schematic(path, "monostable", keep).items():
        kind = symbol.removeprefix("sky130_fd_pr/").removesuffix(".sym")
        if kind in ("nfet_01v8", "pfet_01v8"):
            if attributes.get("nf", "1") != "1":
                raise ModelError(f"{name}: nf={attributes['nf']} (the model takes one finger)")
            rail = "VSS" if kind == "nfet_01v8" else "VDD"
            if nets["B"] != rail:
                raise ModelError(f"{name}: body is on {nets['B']}, expected {rail}")
        sizes = {key: _dimension(name, attributes, key) for key in PART_SIZES[kind]}
        count = attributes.get(PART_COUNT[kind], "1")
        if not re.fullmatch(r"[1-9]\d*", count):
            raise ModelError(f"{name}: {PART_COUNT[kind]}={count!r} is not a whole number of devices")
        parts[name] = Part(name, kind, sizes, int(count), nets)

    for name, kind, ends in ((TIMING_RESISTOR, "res_xhigh_po", {TIMING_NODE, "DRV"}),
                             (TIMING_CAPACITOR, "cap_mim_m3_1", {TIMING_NODE, "VSS"}),
                             (FILL_RESISTOR, "res_xhigh_po", {FILL_DRIVE, FILL_NODE}),
                             (FILL_CAPACITOR, "nfet_01v8", {FILL_NODE, "VSS"})):
        if name not in parts or parts[name].symbol != kind:
            raise ModelError(f"{path}: no {kind} named {name}")
        found = {net for pin, net in parts[name].nets.items() if pin != "B"}
        if found != ends:
            raise ModelError(f"{name} connects {sorted(map(str, found))}, expected {sorted(ends)}")
    nets = parts[FILL_CAPACITOR].nets
    if (nets["G"], nets["D"], nets["S"]) != (FILL_NODE, "VSS", "VSS"):
        raise ModelError(f"{FILL_CAPACITOR}: gate on {nets['G']}, drain on {nets['D']}, source on {nets['S']}, "
                         f"expected the gate on {FILL_NODE} and both diffusions on VSS")
    return parts


# passives of the kit

def _subckt_instance(kit, name, values):
    """Scope of one instance of a kit subcircuit, its elements and its .model cards."""
    lines = kit.subckt(name)
    header = " ".join(lines[0].split()[2:])
    first = re.search(r"[A-Za-z_]\w*\s*=", header)
    nodes = [node.lower() for node in (header[:first.start()] if first else header).split()]
    raw = _assignments(header[first.start():]) if first else {}
    raw.update({key: repr(value) for key, value in values.items()})
    elements = []
    models = {}
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".param":
            raw.update(_assignments(line[6:]))
        elif keyword == ".model":
            models[words[1].lower()] = _assignments(" ".join(words[3:]))
        elif keyword[0] in "rcx":
            text = line[len(words[0]):]
            first = re.search(r"[A-Za-z_]\w*\s*=", text)
            if first is None:
                raise ModelError(f"{kit.library}: element {words[0]} of {name} has no parameters")
            terms = text[:first.start()].split()
            elements.append((keyword[0], [term.lower() for term in terms], _assignments(text[first.start():])))
    scope = Scope(raw, kit.globals, where=f"{name} in {kit.library.name} corner {kit.corner}")
    return scope, nodes, elements, models


@dataclass
class Resistor:
    """Series elements of a resistor instance, each (ohm, tc1, tc2, tnom in C, behavioural)."""
    elements: list
    units: int

    def resistance(self, temperature_c, simulator=False):
        """Resistance (ohm); simulator drops the coefficients of behavioural elements, as ngspice does."""
        total = 0.0
        for ohm, tc1, tc2, tnom, behavioural in self.elements:
            delta = temperature_c - tnom
            factor = 1.0 if simulator and behavioural else 1 + tc1 * delta + tc2 * delta * delta
            total += ohm * factor
        return total / self.units


def read_resistor(kit, width_um, length_um, units=1):
    """Elements of a res_xhigh_po and the substrate capacitance (F) at each of its ends."""
    scope, nodes, elements, models = _subckt_instance(kit, RESISTOR, {"w": width_um, "l": length_um,
                                                                         "mult": units})
    found = []
    ends = {}
    for keyword, terms, values in elements:
        if keyword == "r":
            expression = values.get("r")
            if expression is None:
                raise ModelError(f"{kit.library}: resistor element of {RESISTOR} without r =")
            # the voltage and substrate factors are 1 at zero bias
            behavioural = re.search(r"\bv\(", expression, re.I) is not None
            ohm = scope.evaluate(re.sub(r"\bv\([^()]*\)", "0", expression, flags=re.I), "r")
            if len(terms) > 2 and terms[2] not in models:
                raise ModelError(f"{kit.library}: {RESISTOR} has no .model {terms[2]}")
            card = models[terms[2]] if len(terms) > 2 else {}
            coefficients = [scope.evaluate(card[key], key) if key in card else default
                            for key, default in (("tc1", 0.0), ("tc2", 0.0), ("tnom", 27.0))]
            found.append((terms[:2], (ohm, *coefficients, behavioural)))
        elif keyword == "x" and terms[-1] == POLY_CAP:
            capacitance = _capacitor_value(kit, POLY_CAP, {key: scope.evaluate(values[key], key)
                                                           for key in ("w", "l")})
            share = scope.evaluate(values.get("m", "1"), "m")
            ends[terms[0]] = ends.get(terms[0], 0.0) + capacitance * share * units

    # the elements must chain from the first terminal to the second
    chain = []
    at = nodes[0]
    remaining = list(found)
    while at != nodes[1]:
        step = [item for item in remaining if at in item[0]]
        if len(step) != 1:
            raise ModelError(f"{kit.library}: the resistor elements of {RESISTOR} "
                             f"do not chain {nodes[0]} to {nodes[1]}")
        remaining.remove(step[0])
        chain.append(step[0][1])
        at = step[0][0][1] if step[0][0][0] == at else step[0][0][0]
    if remaining:
        raise ModelError(f"{kit.library}: {RESISTOR} has resistor elements off its chain")
    return Resistor(chain, units), [ends.get(node, 0.0) for node in nodes[:2]]


def _capacitor_value(kit, name, values):
    scope, nodes, elements, _ = _subckt_instance(kit, name, values)
    capacitors = [element for element in elements if element[0] == "c"]
    if len(capacitors) != 1 or "c" not in capacitors[0][2]:
        raise ModelError(f"{kit.library}: {name} holds {len(capacitors)} capacitors, expected one with c =")
    return scope.evaluate(capacitors[0][2]["c"], "c")


def read_mim(kit, width_um, length_um, units=1):
    """Capacitance (F) of a cap_mim_m3_1 instance of units parallel units."""
    return _capacitor_value(kit, MIM, {"w": width_um, "l": length_um, "mult": units}) * units


# timing

class Fet:
    """A MOSFET of the monostable at zero source-bulk bias."""

    def __init__(self, part, constants, temperature):
        c = constants
        self.part = part
        self.c = c
        self.count = part.count
        self.rail = "VSS" if part.symbol == "nfet_01v8" else "VDD"
        self.ut = K_B * temperature / Q_E
        self.vt = c.vth0 + c.k3 * c.toxe * c.phis / (c.weff + c.w0) + c.kt1 * (temperature / c.tnom - 1)
        xdep = math.sqrt(2 * EPS_SI * c.phis / (Q_E * c.ndep))
        self.n = 1 + c.nfactor * EPS_SI / (xdep * c.cox)
        self.beta = c.mobility * c.cox * c.weff / c.leff

    def current(self, drive):
        """Saturation current (A) at a gate drive |VGS| (V)."""
        x = (drive - self.vt) / (2 * self.n * self.ut)
        return self.count * 2 * self.n * self.beta * self.ut ** 2 * float(np.logaddexp(0.0, x)) ** 2

    def gate(self):
        return self.count * (self.c.cox * self.c.wcv * self.c.lcv + 2 * self.c.overlap)

    def diffusion(self, pin, reverse):
        c = self.c
        area = self.part.sizes["ad" if pin == "D" else "as"] * 1e-12
        perimeter = self.part.sizes["pd" if pin == "D" else "ps"] * 1e-6
        side = perimeter - (c.wcj if c.permod == 1 else 0.0)
        junction = sum(size * cj * (1 + reverse / pb) ** -m
                       for size, (cj, m, pb) in zip((area, max(side, 0.0), c.wcj),
                                                    (c.junction["area"], c.junction["side"], c.junction["gate"])))
        return self.count * (junction + c.overlap)


def _edge(fets, node, chain):
    """Devices of one edge, checked from the node through each device to the rail."""
    rails = {fets[name].rail for name, _ in chain if name in fets}
    at = node
    for name, gate in chain:
        if name not in fets:
            raise ModelError(f"monostable: no MOSFET named {name}")
        nets = fets[name].part.nets
        if nets["G"] != gate:
            raise ModelError(f"{name}: gate is on {nets['G']}, expected {gate}")
        if at not in (nets["D"], nets["S"]):
            raise ModelError(f"{name}: neither diffusion is on {at}")
        at = nets["S"] if nets["D"] == at else nets["D"]
    rail = rails.pop() if len(rails) == 1 else None
    if at != rail:
        raise ModelError(f"{chain[-1][0]}: the edge of {node} ends on {at}, not on a rail of its own kind")
    return [fets[name] for name, _ in chain]


@dataclass
class Timing:
    resistance: float
    resistance_simulator: float
    resistance_coefficient: float
    mim: float
    load: float
    capacitance: float
    tau_s: float
    fill_resistance: float
    fill_resistance_simulator: float
    fill_resistance_coefficient: float
    fill_capacitance: float
    fill_tau_s: float
    thresholds: dict
    stages: dict
    phases: dict
    tau_mono_s: float


def check_conditions(corner, vdd, temperature_c):
    if corner not in CORNERS:
        raise ModelError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    for name, value in (("VDD", vdd), ("temperature", temperature_c)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} must be a finite number, not {value!r}")
    check_range(vdd, temperature_c)


def monostable(corner="tt", vdd=None, temperature_c=None, simulator=False, schematic=MONOSTABLE,
               limits=LIMITS, pdk_root=None, kit=None):
    """R, C, time constants and retrigger period TAU_MONO of the monostable, with its phases.

    simulator drops the temperature coefficient of both resistor bodies, as ngspice does.

    - R and C are the kit's own expressions for the drawn W and L at the corner's R and C
      setting. The resistors' voltage and substrate factors are taken at zero bias (about
      0.1 % over the ramp of T), and each element has its tc1 and tc2 about tnom.
    - T carries the MiM, its end of RT's substrate capacitance, every gate on it and the drain
      of MR, so tau = R C_T and T(t) = VDD (1 - exp(-t / tau)) from DRV rising.
    - The fill is timed by RF into F, which carries the gate of CF, its end of RF's substrate
      capacitance, the gates of the F inverter (D2N, D2P) and the drain of FR, which is off.
      FR has reset F to 0 V while RUN was low, so tau_F = R_F C_F and
      F(t) = VDD (1 - exp(-t / tau_F)) from FD rising. The gate delays of the path (D1, FD,
      D2, DRV) are edges as below, D2 falling as the F inverter's detector delay on the ramp.
    - Every gate adds Cox Wcv Lcv and the overlap of both edges, as in strong inversion, which
      overstates the depleted NMOS gates on T and the gate of CF while F is below its
      threshold. Every diffusion adds its junction at a reverse bias of VDD / 2 and the
      overlap of its edge.
    - Drain currents are the EKV interpolation in saturation at zero source-bulk bias,
      I = 2 n mu Cox (Weff / Leff) UT^2 ln^2(1 + exp((VGS - VT) / (2 n UT))), with
      VT = vth0 + the k3 narrow-width term + kt1 (T / Tnom - 1) and n from nfactor. Mobility
      degradation, velocity saturation, DIBL and the body effect in stacks are dropped.
    - A detector (A, B and R on T, the F inverter on F) switches where its NMOS and PMOS
      currents are equal with the ramp on both gates. From there the difference of the two
      currents, both in saturation, is integrated over the ramp until it has moved
      C_out VDD / 2 on the detector's output.
    - Every other edge is a step: its node capacitance times VDD / 2 over the on current of its
      drive, a series stack passing 1 / sum(1 / I) of its devices' currents.
    - T rises until DRV falls and then decays through R until RDb rises. From there MR resets
      it to the threshold of detector R at MR's on current, and the resistor's current is
      neglected against it.
    - PHI1, PHI2 and CNT carry only the cell's own devices."""
    vdd = CORNERS.get(corner, (None, None))[0] if vdd is None else vdd
    temperature_c = CORNERS.get(corner, (None, None))[1] if temperature_c is None else temperature_c
    check_conditions(corner, vdd, temperature_c)
    settings = corner_settings(limits)
    if corner not in settings:
        raise ModelError(f"{limits}: no corner {corner}")
    parts = read_monostable(schematic)
    library = read_kit(corner, pdk_root, kit, settings[corner]["res"], settings[corner]["cap"])
    temperature = temperature_c + KELVIN

    # passives
    capacitor_part = parts[TIMING_CAPACITOR]
    mim = read_mim(library, capacitor_part.sizes["W"], capacitor_part.sizes["L"], capacitor_part.count)
    passives = {TIMING_NODE: mim}
    resistors = {}
    for name in (TIMING_RESISTOR, FILL_RESISTOR):
        part = parts[name]
        resistors[name], ends = read_resistor(library, part.sizes["W"], part.sizes["L"], part.count)
        for pin, capacitance in zip(PARTS["res_xhigh_po"], ends):
            net = part.nets[pin]
            passives[net] = passives.get(net, 0.0) + capacitance

    constants = {}
    fets = {}
    for name, part in parts.items():
        if part.symbol not in ("nfet_01v8", "pfet_01v8"):
            continue
        device = NFET if part.symbol == "nfet_01v8" else MODEL_NAME
        key = (device, part.sizes["W"], part.sizes["L"])
        if key not in constants:
            constants[key] = device_constants(library, part.sizes["W"], part.sizes["L"], temperature, device)
        fets[name] = Fet(part, constants[key], temperature)

    def node(net):
        total = passives.get(net, 0.0)
        for fet in fets.values():
            if fet.part.nets["G"] == net:
                total += fet.gate()
            for pin in ("D", "S"):
                if fet.part.nets[pin] == net:
                    total += fet.diffusion(pin, vdd / 2)
        return total

    def on_current(devices):
        return 1.0 / sum(1.0 / fet.current(vdd) for fet in devices)

    stages = {}
    for name, (net, chain) in EDGES.items():
        stages[name] = node(net) * vdd / 2 / on_current(_edge(fets, net, chain))

    # ramps of T and F
    views = {}
    taus = {}
    for name, net in ((TIMING_RESISTOR, TIMING_NODE), (FILL_RESISTOR, FILL_NODE)):
        r_simulator = resistors[name].resistance(temperature_c, simulator=True)
        r_coefficient = resistors[name].resistance(temperature_c)
        views[name] = (r_simulator if simulator else r_coefficient, r_simulator, r_coefficient)
        taus[net] = views[name][0] * node(net)
    tau = taus[TIMING_NODE]

    thresholds = {}
    detectors = {}
    for label, (ramp, output, low, high) in DETECTORS.items():
        n, p = _edge(fets, output, ((low, ramp),))[0], _edge(fets, output, ((high, ramp),))[0]

        def excess(v, n=n, p=p):
            return n.current(v) - p.current(vdd - v)

        if not excess(0.0) < 0.0 < excess(vdd):
            raise ModelError(f"detector {label} ({low}, {high}) does not switch between 0 and VDD")
        thresholds[label] = brentq(excess, 0.0, vdd, xtol=1e-9)
        detectors[label] = (n, p, node(output))
    if not thresholds["A"] < thresholds["B"]:
        raise ModelError(f"detector A switches at {thresholds['A']:.3f} V, not below detector B "
                         f"at {thresholds['B']:.3f} V, so the transfer never starts")

    for label, edge in RAMP_EDGES.items():
        ramp = DETECTORS[label][0]
        stages[f"{ramp} to V_{label}"] = taus[ramp] * math.log(vdd / (vdd - thresholds[label]))
        stages[edge] = _detector_delay(*detectors[label], thresholds[label], taus[ramp], vdd)

    # reset of T by MR
    switch = _edge(fets, TIMING_NODE, (RESET_SWITCH,))[0]
    capacitance = node(TIMING_NODE)
    late = stages["detector B"] + stages["X rises"] + stages["RUN falls"] + stages["D1 rises"] + stages["DRV falls"]
    peak = (vdd - (vdd - thresholds["B"]) * math.exp(-late / tau)) * math.exp(-stages["RDb rises"] / tau)
    if not peak > thresholds["R"]:
        raise ModelError(f"detector R switches at {thresholds['R']:.3f} V, above the peak of T at {peak:.3f} V")
    stages["T reset"] = capacitance * (peak - thresholds["R"]) / switch.current(vdd)

    tau_mono = sum(stages[name] for name in LOOP)
    phases = {name: sum(stages[item] for item in later) - sum(stages[item] for item in earlier)
              for name, (later, earlier) in PHASES.items()}
    phases["gap"] = tau_mono - sum(phases.values())
    resistance, r_simulator, r_coefficient = views[TIMING_RESISTOR]
    fill_resistance, fill_simulator, fill_coefficient = views[FILL_RESISTOR]
    return Timing(
        resistance=resistance, resistance_simulator=r_simulator, resistance_coefficient=r_coefficient,
        mim=mim, load=capacitance - mim, capacitance=capacitance, tau_s=tau,
        fill_resistance=fill_resistance, fill_resistance_simulator=fill_simulator,
        fill_resistance_coefficient=fill_coefficient, fill_capacitance=node(FILL_NODE),
        fill_tau_s=taus[FILL_NODE], thresholds=thresholds, stages=stages, phases=phases, tau_mono_s=tau_mono,
    )


def _detector_delay(n, p, load, level, tau, vdd):
    """Time from a ramp of time constant tau crossing a detector's threshold until its output has moved VDD / 2."""
    need = load * vdd / 2

    def rate(t, _):
        v = vdd - (vdd - level) * math.exp(-t / tau)
        return [n.current(v) - p.current(vdd - v)]

    def reached(_, charge):
        return charge[0] - need

    reached.terminal = True
    reached.direction = 1
    result = solve_ivp(rate, (0.0, 20 * tau), [0.0], events=reached, method="RK45",
                       rtol=1e-9, atol=need * 1e-9, max_step=tau / 100)
    if not result.t_events[0].size:
        raise ModelError(f"the detector output does not move VDD / 2 within 20 tau of its ramp crossing {level:.3f} V")
    return float(result.t_events[0][0])


@dataclass
class Saturation:
    q0_e: float
    tau_mono_s: float
    current_a: float


def saturation(corner="tt", vdd=None, temperature_c=None, simulator=False, monostable_schematic=MONOSTABLE,
               injector_schematic=SCHEMATIC, bench=BENCH, limits=LIMITS, pdk_root=None, kit=None):
    """Saturation current Q0 / TAU_MONO of eq. (7), Q0 at the monostable's spill and transfer."""
    timing = monostable(corner, vdd, temperature_c, simulator, monostable_schematic, limits, pdk_root, kit)
    result = packet(corner, vdd=vdd, temperature_c=temperature_c, spill_s=timing.phases["spill"],
                    transfer_s=timing.phases["transfer"], schematic=injector_schematic,
                    pdk_root=pdk_root, kit=kit, bench=bench)
    return Saturation(result.q0_e, timing.tau_mono_s, result.q0_e * Q_E / timing.tau_mono_s)


def monostable_report(schematic=MONOSTABLE, injector=SCHEMATIC, bench=BENCH, limits=LIMITS, pdk_root=None,
                      kit=None):
    """Tables of the timing and fill elements and of the phases at each corner's own temperature and at -40 and 85 C."""
    conditions = [(corner, temperature) for corner, (_, own) in CORNERS.items()
                  for temperature in dict.fromkeys((own, -40.0, 85.0))]
    element = ["| corner | temperature (C) | VDD (V) | R sim (kohm) | R (kohm) | C_MiM (fF) | C_T (fF) "
               "| tau sim (ns) | tau (ns) | TAU_MONO sim (ns) | TAU_MONO (ns) | V_A, V_B, V_R (V) |",
               "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    fill = ["| corner | temperature (C) | R_F sim (kohm) | R_F (kohm) | C_F (fF) | tau_F sim (ns) | tau_F (ns) "
            "| V_F (V) |",
            "|---|---|---|---|---|---|---|---|"]
    phases = ["| corner | temperature (C) | resistor | fill (ns) | spill (ns) | transfer (ns) | gap (ns) "
              "| TAU_MONO (ns) | Q0 (e) | I_sat (nA) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, temperature in conditions:
        vdd = CORNERS[corner][0]
        views = {}
        for simulator in (True, False):
            timing = monostable(corner, vdd, temperature, simulator, schematic, limits, pdk_root, kit)
            result = saturation(corner, vdd, temperature, simulator, schematic, injector, bench, limits,
                                pdk_root, kit)
            views[simulator] = timing
            view = "sim" if simulator else "with tc"
            widths = " | ".join(f"{timing.phases[name] * 1e9:.2f}" for name in ("fill", "spill", "transfer", "gap"))
            phases.append(f"| {corner} | {temperature:g} | {view} | {widths} | {timing.tau_mono_s * 1e9:.2f} "
                          f"| {result.q0_e:.0f} | {result.current_a * 1e9:.2f} |")
        sim, physical = views[True], views[False]
        levels = ", ".join(f"{sim.thresholds[label]:.3f}" for label in ("A", "B", "R"))
        element.append(
            f"| {corner} | {temperature:g} | {vdd:.2f} | {sim.resistance / 1e3:.1f} | {physical.resistance / 1e3:.1f} "
            f"| {sim.mim * 1e15:.2f} | {sim.capacitance * 1e15:.2f} | {sim.tau_s * 1e9:.2f} "
            f"| {physical.tau_s * 1e9:.2f} | {sim.tau_mono_s * 1e9:.2f} | {physical.tau_mono_s * 1e9:.2f} | {levels} |")
        fill.append(
            f"| {corner} | {temperature:g} | {sim.fill_resistance / 1e3:.1f} | {physical.fill_resistance / 1e3:.1f} "
            f"| {sim.fill_capacitance * 1e15:.2f} | {sim.fill_tau_s * 1e9:.3f} | {physical.fill_tau_s * 1e9:.3f} "
            f"| {sim.thresholds['F']:.3f} |")
    return (["Monostable hand model. The sim columns drop the temperature coefficient of the resistor bodies, "
             "as ngspice does.", ""] + element + [""] + fill + [""] + phases)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand model of the injector packet Q0, the pixel period "
                                                 "and the monostable's retrigger period.")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vb1", type=float, help="T1 gate (V), the bench's by default")
    parser.add_argument("--vb2", type=float, help="T2 gate (V), the bench's by default")
    parser.add_argument("--vdd", type=float, help="supply (V), the corner's by default")
    parser.add_argument("--temp", type=float, help="temperature (C), the corner's by default")
    parser.add_argument("--spill", type=float, default=12.0, help="spill time (ns)")
    parser.add_argument("--transfer", type=float, default=6.0, help="transfer time (ns)")
    parser.add_argument("--vint", type=float, help="integration node (V), the bench's by default")
    parser.add_argument("--idet", type=float, default=5.0, help="detector current (nA)")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--bench", default=str(BENCH), help="bench whose .param line gives the biases")
    parser.add_argument("--pdk-root", help="kit root, $PDK_ROOT by default")
    parser.add_argument("--kit", help="kit name, $PDK by default")
    parser.add_argument("--monostable", action="store_true",
                        help="print R, C and tau of both RC elements, TAU_MONO and the saturation current "
                             "at every corner and at -40 and 85 C")
    parser.add_argument("--monostable-schematic", default=str(MONOSTABLE))
    parser.add_argument("--limits", default=str(LIMITS), help="locked limits that give the corners' R and C settings")
    args = parser.parse_args(argv)

    if args.monostable:
        try:
            lines = monostable_report(args.monostable_schematic, args.schematic, args.bench, args.limits,
                                      args.pdk_root, args.kit)
        except ModelError as error:
            print(f"model: {error}", file=sys.stderr)
            return 2
        print("\n".join(lines))
        return 0

    try:
        biases = bench_biases(args.bench) if None in (args.vb1, args.vb2, args.vint) else {}
        vb1 = biases["vb1"] if args.vb1 is None else args.vb1
        vb2 = biases["vb2"] if args.vb2 is None else args.vb2
        vint = biases["vint"] if args.vint is None else args.vint
        result = packet(args.corner, vb1, vb2, args.vdd, args.temp, args.spill * 1e-9,
                        args.transfer * 1e-9, vint, args.idet * 1e-9, args.schematic,
                        args.pdk_root, args.kit)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    vdd = args.vdd if args.vdd is not None else CORNERS[args.corner][0]
    temp = args.temp if args.temp is not None else CORNERS[args.corner][1]
    print(f"corner {args.corner}, VDD {vdd:.2f} V, {temp:g} C, VB1 {vb1} V, VB2 {vb2} V, V_INT {vint} V, "
          f"spill {args.spill:g} ns, transfer {args.transfer:g} ns, bins {', '.join(sorted(set(result.bins.values())))}")
    print()
    print("| part | electrons | share |")
    print("|---|---|---|")
    for name, value in result.parts.items():
        print(f"| {name} | {value:.0f} | {value / result.q0_e:.1%} |")
    print(f"| Q0 | {result.q0_e:.0f} | |")
    print()
    print("| by level | electrons |")
    print("|---|---|")
    print(f"| barrier packet | {result.tails['barrier packet']:.0f} |")
    print(f"| spill tail | {result.tails['spill']:.0f} |")
    print(f"| transfer tail, n12 and T2 | {result.tails['transfer n12']:.0f} |")
    print(f"| transfer tail, n23 | {result.tails['transfer n23']:.0f} |")
    print(f"| eq. (5) alone | {result.eq5_e:.0f} |")
    print()
    levels = result.levels
    print(f"barriers V_P1 {levels['V_P1']:.3f} V, V_P2 {levels['V_P2']:.3f} V, V_P3 {levels['V_P3']:.3f} V, "
          f"spill end {levels['spill end']:.3f} V, transfer end n12 {levels['n12 end']:.3f} V "
          f"and n23 {levels['n23 end']:.3f} V, n {levels['n']:.3f}")
    print(f"T2 share {result.t2_share:.1%}, Q0 {result.q0_e:.0f} e, "
          f"period {result.period_s * 1e9:.2f} ns at {args.idet:g} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
