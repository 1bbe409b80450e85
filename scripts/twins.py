#!/usr/bin/env python3
# ====================================================================
# twins.py
# Total capacitance of twin nodes in a netlist
# ====================================================================

import argparse
import ast
import math
import os
import re
import sys
from typing import NamedTuple

SCALES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "mil": 25.4e-6,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}

# An optional F after the scale is the unit, as in 1.5fF.  A lone F
# is femto, as SPICE reads it.
VALUE = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?",
    re.IGNORECASE)

# Rounding in the sum must not fail a difference that equals the limit.
ROUNDING_FF = 1e-9

# Magic writes sizes in micrometres for this kit, whose decks set
# .option scale=1.0u.
MICRON = 1e-6

CORNER = "tt"
KIT_FET = re.compile(r"sky130_fd_pr__\w*[np]fet_\w+", re.IGNORECASE)
KIT_MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]", re.IGNORECASE)
SIZES = ("w", "l", "ad", "as", "pd", "ps")

# Kit parameter files read for the MIM coefficients at tt, under
# libs.tech/combined, with the subcircuit of libs.ref (area and perimeter
# terms).  The combined library's own MIM is an area term on sizes widened
# by 0.15 um, some 0.2 % lower for a 13.53 um unit.
MIM_PARAMETERS = (
    ("rescap", "res_typical__cap_typical__lin.spice"),
    ("rescap", "res_typical__cap_typical.spice"),
    ("continuous", "models_resistors.spice"),
)

# The tt corner runs without Monte Carlo, as the kit's .lib tt sets it.
NOMINAL = {"mc_mm_switch": 0.0, "mc_pr_switch": 0.0}

# ngspice bins with an absolute tolerance in metres.
BIN_TOLERANCE = 1e-9

PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")


class NetlistError(Exception):
    pass


class Transistor(NamedTuple):
    where: str
    name: str
    drain: str
    source: str
    body: str
    model: str
    sizes: dict


class Mim(NamedTuple):
    where: str
    name: str
    top: str
    bottom: str
    model: str
    parameters: dict


class Card(NamedTuple):
    where: str
    name: str
    kind: str
    parameters: dict


class Parts(NamedTuple):
    wire: float
    junction: float
    mim: float
    total: float


class Row(NamedTuple):
    node_a: str
    node_b: str
    a: Parts
    b: Parts
    difference: float
    passed: bool


# --------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------

def parse_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"value '{text}' is not a number")
    number, scale, unit = match.groups()
    if unit and not scale:
        scale, unit = unit, None
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def logical_lines(lines):
    """Cards with their continuations joined and comments dropped."""
    current = None
    for number, raw in enumerate(lines, 1):
        line = strip_comment(raw.strip())
        if not line:
            continue
        if line.startswith("+"):
            if current is not None:
                current[1] += " " + line[1:]
            continue
        if current is not None:
            yield current
        current = [number, line]
    if current is not None:
        yield current


def strip_comment(line):
    if line.startswith("*"):
        return ""
    for mark in (" $", "\t$", ";"):
        if mark in line:
            line = line[:line.index(mark)]
    return line.strip()


def stem(name):
    """The net that a piece of an RC extraction belongs to: signoff names
    a net's other pieces NET__*, so NET__label6xt14 is a piece of NET."""
    head, mark, _ = name.partition("__")
    if mark and not head:
        raise NetlistError(f"net '{name}' has no name before its '__'")
    return head if mark else name


def scan(path, pieces=False):
    """Wiring totals in fF by net, the transistors, the MIMs and the
    capacitor count.  With pieces, every NET__* is counted as NET."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")

    totals = {}
    names = {}
    transistors = []
    mims = []
    subcircuits = 0
    capacitors = 0

    def net(name):
        if pieces:
            name = stem(name)
        key = name.upper()
        if key not in names:
            names[key] = name
            totals[key] = 0.0
        return key

    for number, line in logical_lines(lines):
        fields = line.split()
        head = fields[0].lower()

        # subcircuit ports
        if head == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                raise NetlistError(
                    f"{path}:{number}: more than one subcircuit, "
                    "expected one flat subcircuit")
            for port in fields[2:]:
                if "=" not in port:
                    net(port)
            continue

        # devices
        if head[0] in "xm":
            device = read_device(f"{path}:{number}", line)
            if pieces and isinstance(device, Mim):
                device = device._replace(top=stem(device.top), bottom=stem(device.bottom))
            elif pieces:
                device = device._replace(drain=stem(device.drain), source=stem(device.source),
                                         body=stem(device.body))
            (mims if isinstance(device, Mim) else transistors).append(device)
            continue

        if not head.startswith("c"):
            continue

        # capacitor
        if len(fields) < 4:
            raise NetlistError(
                f"{path}:{number}: capacitor '{fields[0]}' needs two "
                f"nets and a value, got '{line}'")
        if len(fields) > 4:
            raise NetlistError(
                f"{path}:{number}: capacitor '{fields[0]}' has fields "
                f"after its value ('{' '.join(fields[4:])}')")
        try:
            farads = parse_value(fields[3])
        except ValueError as error:
            raise NetlistError(f"{path}:{number}: {error}")
        capacitors += 1

        # A capacitor from a net to itself holds no charge.
        first, second = net(fields[1]), net(fields[2])
        if first != second:
            totals[first] += farads * 1e15
            totals[second] += farads * 1e15

    wiring = {names[key]: totals[key] for key in totals}
    return wiring, transistors, mims, capacitors


def read_netlist(path):
    """Wiring totals in fF by net, in order of first appearance."""
    wiring, _, _, capacitors = scan(path)
    if capacitors == 0:
        raise NetlistError(f"{path}: no capacitor found")
    return wiring


def read_transistors(path):
    return scan(path)[1]


def read_mims(path):
    return scan(path)[2]


def read_device(where, line):
    fields = re.sub(r"\s*=\s*", "=", line).split()
    name = fields[0]
    positional = []
    keywords = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise NetlistError(
                    f"{where}: device {name}: '{field}' is not key=value")
            keywords[key.lower()] = value
        elif keywords:
            raise NetlistError(
                f"{where}: device {name}: '{field}' follows its parameters")
        else:
            positional.append(field)

    if len(positional) < 2:
        raise NetlistError(f"{where}: device {name} has no nets or no model")
    model = positional[-1]
    nodes = positional[:-1]
    if KIT_MIM.fullmatch(model) and name[0] in "xX":
        return read_mim(where, name, nodes, model, keywords)
    if not KIT_FET.fullmatch(model):
        raise NetlistError(
            f"{where}: device {name} has the unknown model {model}, "
            "which is neither a transistor nor a MIM capacitor of the kit")
    if len(nodes) != 4:
        raise NetlistError(
            f"{where}: transistor {name} needs four terminals, "
            f"got {len(nodes)}")

    sizes = {"nf": 1.0, "m": 1.0}
    for key in SIZES:
        if key not in keywords:
            raise NetlistError(f"{where}: transistor {name} has no {key}")
    for key in SIZES + ("nf", "m"):
        if key in keywords:
            try:
                sizes[key] = parse_value(keywords[key])
            except ValueError as error:
                raise NetlistError(f"{where}: transistor {name}: {key}: {error}")

    # ranges
    for key in ("w", "l", "m"):
        if not sizes[key] > 0:
            raise NetlistError(f"{where}: transistor {name}: {key} must be above 0")
    for key in ("ad", "as", "pd", "ps"):
        if sizes[key] < 0:
            raise NetlistError(f"{where}: transistor {name}: {key} is negative")
    if sizes["nf"] < 1:
        raise NetlistError(f"{where}: transistor {name}: nf must be 1 or more")

    drain, _, source, body = nodes
    return Transistor(where, name, drain, source, body, model, sizes)


def read_mim(where, name, nodes, model, keywords):
    if len(nodes) != 2:
        raise NetlistError(
            f"{where}: MIM {name} needs two terminals, got {len(nodes)}")
    for key in ("w", "l"):
        if key not in keywords:
            raise NetlistError(f"{where}: MIM {name} has no {key}")
    parameters = {}
    for key, text in keywords.items():
        try:
            parameters[key] = parse_value(text)
        except ValueError as error:
            raise NetlistError(f"{where}: MIM {name}: {key}: {error}")
    for key in ("w", "l", "m"):
        if key in parameters and not parameters[key] > 0:
            raise NetlistError(f"{where}: MIM {name}: {key} must be above 0")
    top, bottom = nodes
    return Mim(where, name, top, bottom, model, parameters)


# --------------------------------------------------------------------
# Kit models
# --------------------------------------------------------------------

# signoff simulates with libs.tech/combined, whose tt junction values lie
# within 0.8 % of these model files.
def default_models():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK")
    if not root or not pdk:
        return None
    return os.path.join(root, pdk, "libs.ref", "sky130_fd_pr", "spice")


def kit_lines(path, device):
    """Lines of one kit model file."""
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise NetlistError(
            f"no model file for {device}: cannot read {path}: {error.strerror}")


def read_model_file(folder, device):
    """The binned model cards of one kit transistor, in file order."""
    path = os.path.join(folder, f"{device}__{CORNER}.pm3.spice")
    lines = kit_lines(path, device)

    inside = False
    card = None
    cards = {}
    for number, line in logical_lines(lines):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1:
            inside = fields[1].lower() == device.lower()
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("m") and card is None:
            positional = re.sub(r"\s*=\s*", "=", line).split()
            positional = [field for field in positional if "=" not in field]
            if len(positional) == 6:
                card = positional[5].lower()
        elif head == ".model" and len(fields) >= 3:
            cards[fields[1].lower()] = (fields[2].lower(), line, number)

    if card is None:
        raise NetlistError(f"{path}: no subcircuit {device} holding a transistor")
    bin_name = re.compile(re.escape(card) + r"\.\d+")
    bins = []
    for name, (kind, line, number) in cards.items():
        if bin_name.fullmatch(name):
            rest = " ".join(line.split()[3:])
            parameters = {key.lower(): value
                          for key, value in PARAMETER.findall(rest)}
            bins.append(Card(f"{path}:{number}", name, kind, parameters))
    if not bins:
        raise NetlistError(f"{path}: no model card {card}.N")
    return bins


def parameter(card, key, default=None):
    if key not in card.parameters:
        if default is None:
            raise NetlistError(f"{card.where}: model {card.name} gives no {key}")
        return default
    text = card.parameters[key]
    try:
        return parse_value(text[1:-1].strip() if text.startswith("{") else text)
    except ValueError:
        raise NetlistError(
            f"{card.where}: model {card.name}: {key} = {text} is not a number")


def in_range(value, least, most):
    return (abs(value - least) < BIN_TOLERANCE
            or abs(value - most) < BIN_TOLERANCE
            or least < value < most)


class Models:

    def __init__(self, folder, parameters=None):
        self.folder = folder
        self.files = {}
        self.mim_models = {}
        self.kit = KitParameters(parameters)

    def card(self, transistor):
        """The model card that ngspice takes for the transistor's size."""
        if self.folder is None:
            raise NetlistError(
                "no model folder: set PDK_ROOT and PDK, or give --models")
        model = transistor.model.lower()
        if model not in self.files:
            self.files[model] = read_model_file(self.folder, transistor.model)

        # Binning is on the width of one finger, as under the kit's
        # ngbehavior=hsa.  Where bins overlap, ngspice 45 took the last
        # card in the file, so the last match is kept.
        sizes = transistor.sizes
        length = sizes["l"] * MICRON
        width = sizes["w"] * MICRON / sizes["nf"]
        found = None
        for card in self.files[model]:
            if not all(key in card.parameters
                       for key in ("lmin", "lmax", "wmin", "wmax")):
                continue
            if (in_range(length, parameter(card, "lmin"), parameter(card, "lmax"))
                    and in_range(width, parameter(card, "wmin"), parameter(card, "wmax"))):
                found = card
        if found is None:
            raise NetlistError(
                f"{transistor.where}: transistor {transistor.name}: no bin of "
                f"{transistor.model} holds l = {sizes['l']:g} um and "
                f"w/nf = {sizes['w'] / sizes['nf']:g} um")
        level = parameter(found, "level", 0.0)
        if found.kind not in ("nmos", "pmos") or level != 54:
            raise NetlistError(
                f"{found.where}: model {found.name} is not a BSIM4 (level 54) "
                "transistor")
        return found


# --------------------------------------------------------------------
# Junctions
# --------------------------------------------------------------------

# Values are at the model's tnom (30 C in the kit).  Its tcj moves the
# area term by under 0.4 % at 27 C.
def junction_ff(card, transistor, drain):
    """Zero-bias junction capacitance of one terminal in fF, times m."""
    sizes = transistor.sizes

    # area, isolation sidewall, gate-edge sidewall
    if drain:
        area_cap = parameter(card, "cjd", parameter(card, "cjs"))
        side_cap = parameter(card, "cjswd", parameter(card, "cjsws"))
        edge_cap = parameter(card, "cjswgd", parameter(card, "cjswgs"))
        area = sizes["ad"] * MICRON ** 2
        perimeter = sizes["pd"] * MICRON
    else:
        area_cap = parameter(card, "cjs")
        side_cap = parameter(card, "cjsws")
        edge_cap = parameter(card, "cjswgs")
        area = sizes["as"] * MICRON ** 2
        perimeter = sizes["ps"] * MICRON

    # gate edge, BSIM4 weffCJ times nf
    wint = parameter(card, "wint", 0.0)
    dwj = parameter(card, "dwj", parameter(card, "dwc", wint))
    wl = parameter(card, "wl", 0.0)
    ww = parameter(card, "ww", 0.0)
    wwl = parameter(card, "wwl", 0.0)
    length = sizes["l"] * MICRON + parameter(card, "xl", 0.0)
    width = sizes["w"] * MICRON / sizes["nf"] + parameter(card, "xw", 0.0)
    t2 = length ** parameter(card, "wln", 1.0)
    t3 = width ** parameter(card, "wwn", 1.0)
    dwj += (parameter(card, "wlc", wl) / t2 + parameter(card, "wwc", ww) / t3
            + parameter(card, "wwlc", wwl) / (t2 * t3))
    weff = width - 2 * dwj
    if weff <= 0:
        raise NetlistError(
            f"{transistor.where}: transistor {transistor.name}: the junction "
            f"width of {card.name} is not above 0")
    edge = weff * sizes["nf"]

    # With permod 1 the perimeter includes the gate edge.  What is left is
    # negative where Magic lumps a shared diffusion onto one finger and
    # gives the others ps=0, and it is held at zero as BSIM4 does from
    # 4.6.2.  The kit's cards are 4.5, whose ngspice code drops a negative
    # sidewall term under reverse bias but subtracts it at exactly 0 V.
    if parameter(card, "permod", 1.0) != 0:
        perimeter -= edge
    perimeter = max(perimeter, 0.0)

    farads = area_cap * area + side_cap * perimeter + edge_cap * edge
    return farads * sizes["m"] * 1e15


def junctions(transistors, models):
    """Junction capacitance in fF by net, on each terminal and the body."""
    totals = {}
    names = {}

    def add(net, value):
        key = net.upper()
        if key not in names:
            names[key] = net
            totals[key] = 0.0
        totals[key] += value

    # Each junction counts like a capacitor from the terminal to the body,
    # so a terminal tied to its body adds nothing.  mult is left out,
    # because the kit's subcircuit uses it for mismatch only.
    for transistor in transistors:
        card = models.card(transistor)
        for net, drain in ((transistor.drain, True), (transistor.source, False)):
            value = junction_ff(card, transistor, drain)
            if net.upper() != transistor.body.upper():
                add(net, value)
                add(transistor.body, value)
    return {names[key]: totals[key] for key in totals}


# --------------------------------------------------------------------
# MIM capacitors
# --------------------------------------------------------------------

# A number with a SPICE scale, such as 0.025u, outside a name.
SCALED = re.compile(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[tgkmunpfa])(?!\w)",
                    re.IGNORECASE)
TOKEN = re.compile(r"'[^']*'|\{[^}]*\}|[^\s'{}]+")

OPERATORS = {
    ast.Add:  lambda left, right: left + right,
    ast.Sub:  lambda left, right: left - right,
    ast.Mult: lambda left, right: left * right,
    ast.Div:  lambda left, right: left / right,
    ast.Pow:  lambda left, right: left ** right,
}


# Gaussian terms take their mean, which is what the kit's tt corner gives
# with Monte Carlo off.
def nominal(mean, spread, sigma):
    return mean


FUNCTIONS = {"sqrt": math.sqrt, "agauss": nominal, "gauss": nominal}


class MimModel(NamedTuple):
    path: str
    device: str
    defaults: dict
    parameters: dict
    value: tuple


def default_parameters():
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK")
    if not root or not pdk:
        return None
    base = os.path.join(root, pdk, "libs.tech", "combined")
    return [os.path.join(base, *parts) for parts in MIM_PARAMETERS]


def unquote(text):
    if len(text) >= 2 and (text[0], text[-1]) in (("'", "'"), ("{", "}")):
        return text[1:-1].strip()
    return text


def evaluate(text, resolve, where):
    """A kit expression of numbers, names, + - * / **, sqrt and agauss."""
    source = SCALED.sub(lambda match: repr(parse_value(match.group(0))),
                        unquote(text))
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise NetlistError(f"{where}: cannot read the expression {text}")

    def walk(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            return resolve(node.id.lower())
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and not node.keywords):
            return FUNCTIONS[node.func.id.lower()](*[walk(arg) for arg in node.args])
        raise NetlistError(f"{where}: cannot evaluate {text}")

    try:
        value = walk(tree.body)
    except (ArithmeticError, ValueError, TypeError) as error:
        raise NetlistError(f"{where}: cannot evaluate {text}: {error}")
    if not math.isfinite(value):
        raise NetlistError(f"{where}: {text} is not finite")
    return value


class KitParameters:
    """Global .param values of the kit, read when first asked for."""

    def __init__(self, files):
        self.files = files
        self.table = None

    def load(self):
        self.table = {}
        for path in self.files:
            try:
                with open(path) as handle:
                    lines = handle.read().splitlines()
            except OSError as error:
                raise NetlistError(
                    f"no kit parameters: cannot read {path}: {error.strerror}")
            for number, line in logical_lines(lines):
                fields = line.split(None, 1)
                if fields[0].lower() == ".param" and len(fields) > 1:
                    for key, value in PARAMETER.findall(fields[1]):
                        self.table.setdefault(key.lower(), []).append(
                            (value, f"{path}:{number}"))

    def value(self, name):
        if not self.files:
            raise NetlistError(
                "no kit parameter files: set PDK_ROOT and PDK, or give "
                "--parameters")
        if self.table is None:
            self.load()
        found = self.table.get(name)
        if not found:
            raise NetlistError(
                f"no kit parameter {name} in {', '.join(self.files)}")
        if len({text for text, _ in found}) > 1:
            raise NetlistError(
                f"kit parameter {name} has more than one value "
                f"({', '.join(where for _, where in found)})")
        text, where = found[0]
        try:
            return parse_value(unquote(text))
        except ValueError:
            raise NetlistError(
                f"{where}: kit parameter {name} = {text} is not a number")


def read_mim_model(folder, device):
    """Parameters and capacitor value of one kit MIM subcircuit."""
    path = os.path.join(folder, f"{device}.model.spice")
    lines = kit_lines(path, device)

    inside = False
    ports = None
    defaults = {}
    parameters = {}
    values = []
    for number, line in logical_lines(lines):
        where = f"{path}:{number}"
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1:
            inside = fields[1].lower() == device.lower()
            if inside:
                rest = PARAMETER.sub(" ", " ".join(fields[2:])).split()
                ports = rest
                for key, value in PARAMETER.findall(line):
                    defaults[key.lower()] = (value, where)
        elif head == ".ends":
            inside = False
        elif inside and head == ".param":
            for key, value in PARAMETER.findall(line.split(None, 1)[1]):
                parameters[key.lower()] = (value, where)
        elif inside and head.startswith("c"):
            tokens = TOKEN.findall(PARAMETER.sub(" ", line))
            keywords = {key.lower(): value
                        for key, value in PARAMETER.findall(line)}
            if len(tokens) == 4 and "c" not in keywords:
                values.append((tokens[3], where))
            elif len(tokens) == 3 and "c" in keywords:
                values.append((keywords["c"], where))
            else:
                raise NetlistError(f"{where}: cannot read the capacitor of {device}")

    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {device}")
    if len(ports) != 2:
        raise NetlistError(f"{path}: subcircuit {device} has {len(ports)} "
                           "ports, expected two plates")
    if len(values) != 1:
        raise NetlistError(f"{path}: subcircuit {device} holds "
                           f"{len(values)} capacitors, expected one")
    return MimModel(path, device, defaults, parameters, values[0])


def mim_farads(model, mim, kit):
    """Capacitance of one MIM as the kit's subcircuit gives it, times m."""
    instance = {key: value for key, value in mim.parameters.items()
                if key != "m"}
    for key in instance:
        if key not in model.defaults:
            raise NetlistError(
                f"{mim.where}: MIM {mim.name}: {model.device} takes no "
                f"parameter {key}")

    # Names resolve to the subcircuit's own .param first, then the
    # instance and the subcircuit's defaults, then the kit's globals.
    values = {}
    open_names = set()

    def resolve(name):
        if name in values:
            return values[name]
        if name in open_names:
            raise NetlistError(f"{model.path}: {name} is defined by itself")
        open_names.add(name)
        if name in model.parameters:
            text, where = model.parameters[name]
            value = evaluate(text, resolve, where)
        elif name in instance:
            value = instance[name]
        elif name in model.defaults:
            text, where = model.defaults[name]
            value = evaluate(text, resolve, where)
        elif name in NOMINAL:
            value = NOMINAL[name]
        else:
            value = kit.value(name)
        open_names.discard(name)
        values[name] = value
        return value

    text, where = model.value
    farads = evaluate(text, resolve, where)
    if not farads > 0:
        raise NetlistError(
            f"{mim.where}: MIM {mim.name}: {model.device} gives "
            f"{farads:g} F, not above 0")
    return farads * mim.parameters.get("m", 1.0)


def mim_ff(mim, models):
    if models.folder is None:
        raise NetlistError(
            "no model folder: set PDK_ROOT and PDK, or give --models")
    key = mim.model.lower()
    if key not in models.mim_models:
        models.mim_models[key] = read_mim_model(models.folder, mim.model)
    return mim_farads(models.mim_models[key], mim, models.kit) * 1e15


def mim_totals(mims, models):
    """MIM capacitance in fF by net, on both plates."""
    totals = {}
    names = {}
    for mim in mims:
        value = mim_ff(mim, models)
        if mim.top.upper() == mim.bottom.upper():
            continue
        for net in (mim.top, mim.bottom):
            key = net.upper()
            if key not in names:
                names[key] = net
                totals[key] = 0.0
            totals[key] += value
    return {names[key]: totals[key] for key in totals}


# --------------------------------------------------------------------
# Pairs
# --------------------------------------------------------------------

def default_pairs(nets):
    upper = {name.upper(): name for name in nets}
    pairs = []
    for name in nets:
        if len(name) > 1 and name[-1] in "aA":
            twin = upper.get(name[:-1].upper() + "B")
            if twin is not None:
                pairs.append((name, twin))
    return pairs


def named_pairs(text):
    pairs = []
    for item in text.split(","):
        parts = item.strip().split(":")
        if len(parts) != 2 or not all(parts):
            raise NetlistError(f"pair '{item}' is not of the form NA:NB")
        pairs.append((parts[0], parts[1]))
    return pairs


def merged_nets(*tables):
    nets = []
    known = set()
    for table in tables:
        for name in table:
            if name.upper() not in known:
                known.add(name.upper())
                nets.append(name)
    return nets


def compare(wiring, junction, mim, pairs, limit):
    tables = [{name.upper(): value for name, value in table.items()}
              for table in (wiring, junction, mim)]
    rows = []
    for node_a, node_b in pairs:
        parts = []
        for node in (node_a, node_b):
            key = node.upper()
            if not any(key in table for table in tables):
                raise NetlistError(f"net {node} is not in the netlist")
            wire, part, plate = (table.get(key, 0.0) for table in tables)
            parts.append(Parts(wire, part, plate, wire + part + plate))
        difference = parts[0].total - parts[1].total
        passed = abs(difference) <= limit + ROUNDING_FF
        rows.append(Row(node_a, node_b, parts[0], parts[1], difference, passed))
    return rows


def worst(rows):
    return max(rows, key=lambda row: abs(row.difference))


# --------------------------------------------------------------------
# Report
# --------------------------------------------------------------------

def report(rows, limit):
    lines = [
        f"{'node A':<8} {'node B':<8} "
        f"{'wire A':>9} {'junc A':>9} {'mim A':>10} {'total A':>10} "
        f"{'wire B':>9} {'junc B':>9} {'mim B':>10} {'total B':>10} "
        f"{'diff':>9}  result (fF, limit {limit:g} fF)"]
    for row in rows:
        lines.append(
            f"{row.node_a:<8} {row.node_b:<8} "
            f"{row.a.wire:>9.4f} {row.a.junction:>9.4f} "
            f"{row.a.mim:>10.4f} {row.a.total:>10.4f} "
            f"{row.b.wire:>9.4f} {row.b.junction:>9.4f} "
            f"{row.b.mim:>10.4f} {row.b.total:>10.4f} "
            f"{row.difference:>+9.4f}  {'pass' if row.passed else 'FAIL'}")
    row = worst(rows)
    lines.append(f"twins: worst = {abs(row.difference):.4f} fF "
                 f"({row.node_a}/{row.node_b})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare the total capacitance of twin nets, wiring, "
                    "transistor junctions and MIM plates together.")
    parser.add_argument("netlist")
    parser.add_argument("--pairs",
                        help="comma-separated A:B pairs (default: every "
                             "net ending in A that has a twin ending in B)")
    parser.add_argument("--limit-ff", type=float, default=2.0,
                        help="largest allowed difference in fF (default 2)")
    parser.add_argument("--models", default=default_models(),
                        help="folder of the kit's NAME__tt.pm3.spice model "
                             "files (default: $PDK_ROOT/$PDK/libs.ref/"
                             "sky130_fd_pr/spice), which also holds each "
                             "MIM's NAME.model.spice")
    parser.add_argument("--parameters", default=None,
                        help="comma-separated kit files whose .param values "
                             "the MIM models take (default: the tt files "
                             "under $PDK_ROOT/$PDK/libs.tech/combined)")
    parser.add_argument("--pieces", action="store_true",
                        help="count the pieces NET__* of an RC extraction as NET")
    args = parser.parse_args(argv)
    if not args.limit_ff >= 0:
        parser.error("--limit-ff must be a number of fF, zero or more")

    try:
        wiring, transistors, mims, capacitors = scan(args.netlist, args.pieces)
        if capacitors == 0:
            raise NetlistError(f"{args.netlist}: no capacitor found")
        parameters = (args.parameters.split(",") if args.parameters
                      else default_parameters())
        models = Models(args.models, parameters)
        junction = junctions(transistors, models)
        plates = mim_totals(mims, models)
        if args.pairs:
            pairs = named_pairs(args.pairs)
        else:
            pairs = default_pairs(merged_nets(wiring, junction, plates))
            if not pairs:
                raise NetlistError(
                    f"{args.netlist}: no net ending in A has a twin "
                    "ending in B")
        rows = compare(wiring, junction, plates, pairs, args.limit_ff)
    except NetlistError as error:
        print(f"twins: error: {error}", file=sys.stderr)
        return 2

    print(report(rows, args.limit_ff))
    return 0 if all(row.passed for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
