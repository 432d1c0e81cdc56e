#!/usr/bin/env python3
# Pass-gate high level from the model card

import argparse
import ast
import math
import os
import pathlib
import re
import sys

DEVICE = "sky130_fd_pr__nfet_01v8"

# BSIM4v5 constants, as ngspice uses them
BOLTZMANN_OVER_Q = 8.617087e-5
EPSILON_0 = 8.85418e-12
EPSILON_SILICON = 1.03594e-10
CHARGE = 1.60219e-19
KELVIN = 273.15

# Card parameters the threshold reads; the binned ones take l, w and p terms.
BINNED = (
    "vth0 k1 k2 k3 k3b w0 lpe0 lpeb dvt0 dvt1 dvt2 dvt0w dvt1w dvt2w dvtp0 "
    "eta0 etab dsub kt1 kt1l kt2 ndep nsd phin"
).split()
PLAIN = (
    "lmin lmax wmin wmax binunit tnom toxe toxm epsrox lint wint xl xw "
    "ll lw lwl lln lwn wl ww wwl wln wwn"
).split()

ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=(?!=)\s*")
SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])(?![\w.])")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CardError(Exception):
    pass


def nominal(*arguments):
    return arguments[0]


FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log,
    "abs": abs, "min": min, "max": max,
    # Take the mean of the random functions, because the plain corners set the Monte Carlo switches to zero.
    "agauss": nominal, "gauss": nominal, "aunif": nominal, "unif": nominal,
}
OPERATORS = {
    ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
    ast.Pow: lambda a, b: a ** b,
}


# Read SPICE statements
def statements(path):
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise CardError(f"cannot read {path}: {error.strerror}")
    result = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(;|\s\$).*", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise CardError(f"{path}:{number}: continuation line with nothing to continue")
            where, previous = result[-1]
            result[-1] = (where, previous + " " + line[1:].strip())
        else:
            result.append((f"{path}:{number}", line))
    return result


def split_assignments(text, where):
    marks = list(ASSIGNMENT.finditer(text))
    leading = text[: marks[0].start()] if marks else text
    pairs = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        value = text[mark.end():end].strip()
        if not value:
            raise CardError(f"{where}: {mark.group(1)} has no value")
        if mark.group(1) in pairs:
            raise CardError(f"{where}: {mark.group(1)} is given twice")
        pairs[mark.group(1)] = (value, where)
    return leading.split(), pairs


def section_statements(library, corner):
    """Statements of one .lib section, with its own includes read in place."""
    result, inside = [], False
    for where, line in statements(library):
        words = line.split()
        if words[0] == ".lib" and len(words) == 2 and words[1] == corner:
            inside = True
        elif inside and words[0] == ".endl":
            return result
        elif inside and words[0] == ".include":
            # Read only the section's own includes, because the nested ones hold the legacy discrete models.
            target = library.parent / words[1].strip("\"'")
            result.extend(where_line for where_line in statements(target)
                          if not where_line[1].startswith((".include", ".lib")))
        elif inside:
            result.append((where, line))
    raise CardError(f"{library}: no section .lib {corner}")


# Evaluate parameter expressions
class Scope:
    def __init__(self, expressions, parent=None):
        self.expressions = expressions
        self.parent = parent
        self.values = {}
        self.busy = set()

    def value(self, name):
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            if self.parent is None:
                raise CardError(f"parameter {name} is not defined")
            return self.parent.value(name)
        if name in self.busy:
            raise CardError(f"parameter {name} refers to itself")
        self.busy.add(name)
        text, where = self.expressions[name]
        try:
            self.values[name] = self.evaluate(text)
        except CardError as error:
            raise CardError(f"{where}: {name} = {text}: {error}")
        finally:
            self.busy.discard(name)
        return self.values[name]

    def evaluate(self, text):
        source = text.replace("{", "(").replace("}", ")").strip("'\"")
        source = SUFFIXED.sub(lambda match: f"({match.group(1)}*{SUFFIXES[match.group(2)]!r})", source)
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise CardError("not a number or expression")
        try:
            result = float(self.walk(tree.body))
        except (ArithmeticError, ValueError, TypeError) as error:
            raise CardError(f"does not evaluate ({error})")
        if not math.isfinite(result):
            raise CardError("is not finite")
        return result

    def walk(self, node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self.walk(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.walk(node.left), self.walk(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in FUNCTIONS and not node.keywords):
            return FUNCTIONS[node.func.id](*(self.walk(argument) for argument in node.args))
        raise CardError("not a number or expression")


# Find the device, its instance line and its bins
def read_device(lines, device):
    globals_, scale, current = {}, None, None
    header, locals_, instance, models = None, {}, None, {}
    for where, line in lines:
        words = line.split()
        keyword = words[0]
        if keyword == ".subckt":
            current = words[1] if len(words) > 1 else ""
            if current == device:
                if header is not None:
                    raise CardError(f"{where}: second definition of {device}")
                header = split_assignments(line, where)[1]
            continue
        if keyword == ".ends":
            current = None
            continue
        inside = current == device
        if current is not None and not inside:
            continue
        if keyword == ".param":
            (locals_ if inside else globals_).update(split_assignments(line[6:], where)[1])
        elif keyword.startswith(".option") and not inside:
            pairs = split_assignments(line, where)[1]
            if "scale" in pairs:
                value = card_value(Scope({}), pairs, "scale")
                if scale is not None and value != scale:
                    raise CardError(f"{where}: scale {value} differs from {scale}")
                scale = value
        elif inside and keyword == ".model":
            models[words[1]] = split_assignments(line, where)[1]
        elif inside and keyword.startswith("m"):
            if instance is not None:
                raise CardError(f"{where}: {device} holds more than one transistor")
            instance = split_assignments(line, where)
    if header is None:
        raise CardError(f"no .subckt {device} found")
    if instance is None or len(instance[0]) < 6:
        raise CardError(f"{device} has no transistor line with a model")
    if scale is None:
        raise CardError("no .option scale found, so the unit of l and w is unknown")
    return globals_, scale, header, locals_, instance, models


def card_value(scope, pairs, key):
    if key not in pairs:
        raise CardError(f"parameter {key} is missing from the card")
    text, where = pairs[key]
    try:
        return scope.evaluate(text)
    except CardError as error:
        raise CardError(f"{where}: {key} = {text}: {error}")


def choose_bin(models, model_name, length, width, scope):
    """The first bin holding length and width, in file order, as ngspice picks it."""
    tolerance = 1e-15
    for name, pairs in models.items():
        if name != model_name and not name.startswith(model_name + "."):
            continue
        lmin, lmax, wmin, wmax = (card_value(scope, pairs, key) for key in ("lmin", "lmax", "wmin", "wmax"))
        if lmin - tolerance <= length <= lmax + tolerance and wmin - tolerance <= width <= wmax + tolerance:
            return name, pairs
    raise CardError(f"no bin of {model_name} holds l = {length:g} m, w = {width:g} m")


# Gather the threshold parameters of one device
def device_parameters(lines, length_um, width_um, device=DEVICE):
    globals_, scale, header, locals_, instance, models = read_device(lines, device)
    top = Scope(globals_)
    subckt = dict(header)
    subckt.update(locals_)
    for name, value in (("l", length_um), ("w", width_um), ("nf", 1.0), ("mult", 1.0)):
        subckt[name] = (repr(value), "instance")
    inner = Scope(subckt, top)
    words, settings = instance
    fingers = card_value(inner, settings, "nf")
    length = card_value(inner, settings, "l") * scale
    width = card_value(inner, settings, "w") * scale / fingers
    delvto = card_value(inner, settings, "delvto") if "delvto" in settings else 0.0

    # Card values are written in the subcircuit's scope, beside its own parameters.
    name, pairs = choose_bin(models, words[5], length, width, inner)
    card = {key: card_value(inner, pairs, key) for key in PLAIN}

    # Apply the length and width offsets
    l_new, w_new = length + card["xl"], width + card["xw"]
    dl = card["lint"] + card["ll"] / l_new ** card["lln"] + card["lw"] / w_new ** card["lwn"] \
        + card["lwl"] / (l_new ** card["lln"] * w_new ** card["lwn"])
    dw = card["wint"] + card["wl"] / l_new ** card["wln"] + card["ww"] / w_new ** card["wwn"] \
        + card["wwl"] / (l_new ** card["wln"] * w_new ** card["wwn"])
    leff, weff = l_new - 2 * dl, w_new - 2 * dw
    if leff <= 0 or weff <= 0:
        raise CardError(f"effective size {leff:g} x {weff:g} m is not positive")

    # Bin each threshold parameter
    unit = 1e-6 if card["binunit"] == 1 else 1.0
    inverse = {"l": unit / leff, "w": unit / weff, "p": unit * unit / (leff * weff)}
    for key in BINNED:
        card[key] = card_value(inner, pairs, key) + sum(
            card_value(inner, pairs, prefix + key) * factor
            for prefix, factor in inverse.items() if prefix + key in pairs
        )
    card.update(bin=name, length=length, width=width, nf=fingers, scale=scale,
                delvto=delvto, leff=leff, weff=weff)
    return card


# Evaluate the BSIM4 threshold
def theta(x):
    """1 / (2 cosh(x) - 2), written as BSIM4 writes it."""
    if x > 34.0:
        return 0.0
    grow = math.exp(x)
    return grow / ((grow - 1.0) ** 2 + 2.0 * grow * 1.713908431e-15)


def smoothed(factor):
    return 1.0 + factor if factor >= -0.5 else (1.0 + 3.0 * factor) / (3.0 + 8.0 * factor)


class Threshold:
    def __init__(self, card, temperature):
        self.card = card
        tnom = card["tnom"] + KELVIN
        self.temperature_ratio = (temperature + KELVIN) / tnom - 1.0
        vtm0 = BOLTZMANN_OVER_Q * tnom
        gap = 1.16 - 7.02e-4 * tnom * tnom / (tnom + 1108.0)
        intrinsic = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2.0 * vtm0))
        if card["ndep"] <= intrinsic or card["toxm"] <= 0 or card["toxe"] <= 0:
            raise CardError("ndep, toxe or toxm is out of range")
        self.phi = vtm0 * math.log(card["ndep"] / intrinsic) + card["phin"] + 0.4
        self.xdep0 = math.sqrt(2.0 * EPSILON_SILICON / (CHARGE * card["ndep"] * 1e6)) * math.sqrt(self.phi)
        self.vbi = vtm0 * math.log(card["nsd"] * card["ndep"] / intrinsic ** 2)
        self.factor1 = math.sqrt(EPSILON_SILICON / (card["epsrox"] * EPSILON_0) * card["toxe"])
        self.theta_dibl = theta(card["dsub"] * card["leff"] / (self.factor1 * math.sqrt(self.xdep0)))
        self.k1ox = card["k1"] * card["toxe"] / card["toxm"]
        self.k2ox = card["k2"] * card["toxe"] / card["toxm"]
        if card["dvtp0"] > 0:
            raise CardError("dvtp0 > 0 switches on the pocket term, which this calculation leaves out")

    def terms(self, source_bulk, drain_source):
        """Threshold terms at Vsb and Vds, with Vbseff taken as -Vsb."""
        card, phi = self.card, self.phi
        body = -source_bulk
        xdep = self.xdep0 * math.sqrt((phi + source_bulk) / phi)
        lt1 = self.factor1 * math.sqrt(xdep) * smoothed(card["dvt2"] * body)
        ltw = self.factor1 * math.sqrt(xdep) * smoothed(card["dvt2w"] * body)
        eta = card["eta0"] + card["etab"] * body
        if eta < 1e-4:
            eta = (2e-4 - eta) / (3.0 - 2e4 * eta)
        return {
            "vth0": card["vth0"] + card["delvto"],
            "body": (self.k1ox * math.sqrt(phi + source_bulk) - card["k1"] * math.sqrt(phi))
                    * math.sqrt(1.0 + card["lpeb"] / card["leff"]),
            "k2": -self.k2ox * body,
            "lateral": self.k1ox * (math.sqrt(1.0 + card["lpe0"] / card["leff"]) - 1.0) * math.sqrt(phi),
            "narrow": (card["k3"] + card["k3b"] * body) * card["toxe"] * phi / (card["weff"] + card["w0"]),
            "narrow_short": -card["dvt0w"] * theta(card["dvt1w"] * card["weff"] * card["leff"] / ltw)
                            * (self.vbi - phi),
            "short": -card["dvt0"] * theta(card["dvt1"] * card["leff"] / lt1) * (self.vbi - phi),
            "temperature": (card["kt1"] + card["kt1l"] / card["leff"] + card["kt2"] * body)
                           * self.temperature_ratio,
            "dibl": -eta * self.theta_dibl * drain_source,
        }

    def __call__(self, source_bulk, drain_source):
        return sum(self.terms(source_bulk, drain_source).values())


def solve_high_level(supply, threshold, tolerance=1e-9):
    """Bisect V = supply - threshold(V) on [0, supply]."""
    low, high = 0.0, supply
    if supply - threshold(low) <= low:
        raise CardError("the device does not turn on with its source at 0 V")
    if supply - threshold(high) >= high:
        raise CardError("the threshold is not positive at the supply")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if supply - threshold(middle) > middle:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def default_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CardError("PDK_ROOT is not set. Set it to the folder that holds sky130A, or give --card.")
    library = pathlib.Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise CardError(f"no model library at {library}. Check PDK_ROOT and PDK.")
    return library


def main(arguments=None):
    parser = argparse.ArgumentParser(description="nfet pass-gate high level from the model card")
    parser.add_argument("--card", type=pathlib.Path, help="one SPICE file holding the whole card, in place of the kit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--supply", type=float, default=1.80)
    parser.add_argument("--temperature", type=float, default=25.0)
    parser.add_argument("--width", type=float, default=0.52, help="um")
    parser.add_argument("--length", type=float, default=0.15, help="um")
    parser.add_argument("--device", default=DEVICE, help="the kit's nfet subcircuit")
    options = parser.parse_args(arguments)

    try:
        # Read the card
        if options.card:
            print(f"vth_hand: reading {options.card}", flush=True)
            lines = statements(options.card)
        else:
            library = default_library()
            print(f"vth_hand: reading {library} section {options.corner}", flush=True)
            lines = section_statements(library, options.corner)
        card = device_parameters(lines, options.length, options.width, options.device)
        threshold = Threshold(card, options.temperature)

        # Report the bin and the parameters
        print(f"vth_hand: {options.device} w = {options.width} l = {options.length} (um) "
              f"is l = {card['length']:.4g} m, w = {card['width']:.4g} m, nf = {card['nf']:g}")
        print(f"bin = {card['bin']}")
        for key in ("lmin", "lmax", "wmin", "wmax", "binunit", "lint", "wint", "leff", "weff",
                    *BINNED, "delvto", "tnom", "toxe", "toxm", "epsrox"):
            print(f"{key} = {card[key]:.7g}")
        print(f"phi_s = {threshold.phi:.7g}")
        print(f"xdep0 = {threshold.xdep0:.7g}")
        print(f"vbi = {threshold.vbi:.7g}")
        print(f"theta_dibl = {threshold.theta_dibl:.7g}")
        print(f"temperature_ratio = {threshold.temperature_ratio:.7g}")

        # Solve the high level
        print(f"vth_zero_body_bias = {threshold(0.0, 0.0):.4f}")
        level = solve_high_level(options.supply, lambda node: threshold(node, options.supply - node))
        print(f"vth_at_level = {threshold(level, options.supply - level):.4f}")
        for key, value in threshold.terms(level, options.supply - level).items():
            print(f"term_{key} = {value + 0.0:+.4f}")
        print(f"hand_high_v = {level:.3f}")
    except CardError as error:
        print(f"vth_hand: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
