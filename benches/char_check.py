#!/usr/bin/env python3
# Characterised figures against hand calculation and a second simulation

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import vth_hand  # noqa: E402

CORNER = "tt_025C_1v80"
PROCESS = "tt"
SUPPLY = 1.8
HAND_BOUNDS = (0.7, 1.4)
SIMULATION_BOUNDS = (0.95, 1.05)

# Take the fastest slew and the least load, where short-circuit charge and the load energy taken off are least.
ENERGY_POINT = (0.01, 0.001)

NETLISTS = ROOT / "build" / "extracted"
DELAY_DECK = HERE / "char_mux2p_1_delay.sp"
DELAY_MEASURES = ("delay_a0_low", "delay_a0_high")
NGSPICE_SECONDS = 600


class CheckError(Exception):
    pass


# Read Liberty
class Group:
    def __init__(self, kind, arguments, where):
        self.kind = kind
        self.arguments = arguments
        self.where = where
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def name(self):
        return self.arguments[0] if self.arguments else ""

    def label(self):
        return f"{self.kind} ({', '.join(self.arguments)})"


TOKEN = re.compile(
    r'(?P<space>(?:[ \t\r\n]|\\\r?\n)+)'
    r'|(?P<comment>/\*.*?\*/)'
    r'|(?P<open>/\*)'
    r'|(?P<string>"[^"\n]*")'
    r'|(?P<mark>[(){}:;,])'
    r'|(?P<word>[^\s(){}:;,"\\]+)',
    re.S,
)


def tokens(text, source):
    result, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CheckError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "open":
            raise CheckError(f"{source}:{line}: comment with no end")
        if kind == "string":
            result.append(("word", match.group()[1:-1], line))
        elif kind in ("mark", "word"):
            result.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return result


def parse_liberty(text, source="liberty"):
    stream = tokens(text, source)
    position = 0

    def peek():
        return stream[position] if position < len(stream) else ("end", "", stream[-1][2] if stream else 1)

    def take(kind, value=None):
        nonlocal position
        token = peek()
        if token[0] != kind or (value is not None and token[1] != value):
            wanted = value or kind
            raise CheckError(f"{source}:{token[2]}: expected {wanted!r}, found {token[1] or 'the end'!r}")
        position += 1
        return token

    def body(group):
        while peek()[0] != "end" and peek()[1] != "}":
            _, name, line = take("word")
            where = f"{source}:{line}"
            if peek()[1] == ":":
                take("mark", ":")
                words = []
                while peek()[0] == "word":
                    words.append(take("word")[1])
                if not words:
                    raise CheckError(f"{where}: {name} has no value")
                take("mark", ";")
                if name in group.attributes:
                    raise CheckError(f"{where}: {name} is given twice in {group.label()}")
                group.attributes[name] = (" ".join(words), where)
                continue
            take("mark", "(")
            arguments = []
            while peek()[1] != ")":
                arguments.append(take("word")[1])
                if peek()[1] == ",":
                    take("mark", ",")
                elif peek()[1] != ")":
                    take("mark", ")")
            take("mark", ")")
            if peek()[1] == "{":
                take("mark", "{")
                child = Group(name, arguments, where)
                body(child)
                take("mark", "}")
                group.groups.append(child)
            else:
                take("mark", ";")
                if name in group.complex:
                    raise CheckError(f"{where}: {name} is given twice in {group.label()}")
                group.complex[name] = (arguments, where)

    top = Group("file", [source], f"{source}:1")
    body(top)
    if peek()[0] != "end":
        raise CheckError(f"{source}:{peek()[2]}: unmatched '}}'")
    libraries = [group for group in top.groups if group.kind == "library"]
    if len(libraries) != 1 or top.attributes or top.complex or len(top.groups) != 1:
        raise CheckError(f"{source}: the file must hold exactly one library group")
    return libraries[0]


def read_liberty(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no Liberty file; switchslice char writes it")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read: {error}")
    return parse_liberty(text, str(path))


def child(group, kind, name=None, related=None):
    """The one group of a kind below group, by name or related_pin."""
    found = []
    for candidate in group.groups:
        if candidate.kind != kind:
            continue
        if name is not None and candidate.name() != name:
            continue
        if related is not None and candidate.attributes.get("related_pin", ("",))[0] != related:
            continue
        found.append(candidate)
    wanted = kind + (f" ({name})" if name is not None else "") + (f" related to {related}" if related else "")
    if not found:
        raise CheckError(f"{group.where}: {group.label()} has no {wanted}")
    if len(found) > 1:
        raise CheckError(f"{group.where}: {group.label()} has {len(found)} of {wanted}")
    return found[0]


def number(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: {what} {text!r} is not a number")
    if not math.isfinite(value):
        raise CheckError(f"{where}: {what} {text!r} is not finite")
    return value


def numbers(text, where, what):
    return [number(item.strip(), where, what) for item in text.split(",")]


def attribute(group, name):
    if name not in group.attributes:
        raise CheckError(f"{group.where}: {group.label()} has no {name}")
    text, where = group.attributes[name]
    return number(text, where, name)


def table(library, group):
    """Indices and values of a table, the indices from its template where it gives none."""
    template = None
    indices = []
    for key in ("index_1", "index_2"):
        source = group if key in group.complex else None
        if source is None:
            if template is None:
                templates = [candidate for candidate in library.groups
                             if candidate.kind in ("lu_table_template", "power_lut_template")
                             and candidate.name() == group.name()]
                if len(templates) != 1:
                    raise CheckError(f"{group.where}: {group.label()} names {len(templates)} templates "
                                     f"called {group.name()!r}, not one")
                template = templates[0]
            source = template
        arguments, where = source.complex.get(key, (None, source.where))
        if not arguments or len(arguments) != 1:
            raise CheckError(f"{where}: {source.label()} has no single {key}")
        indices.append(numbers(arguments[0], where, key))
    if "values" not in group.complex:
        raise CheckError(f"{group.where}: {group.label()} has no values")
    rows, where = group.complex["values"]
    values = [numbers(row, where, "value") for row in rows]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise CheckError(f"{where}: {group.label()} is not {len(indices[0])} by {len(indices[1])}")
    return indices[0], indices[1], values


def table_value(library, group, slew, load):
    first, second, values = table(library, group)
    for axis, point, what in ((first, slew, "slew"), (second, load, "load")):
        if not any(math.isclose(point, index, rel_tol=1e-9) for index in axis):
            raise CheckError(f"{group.where}: {group.label()} has no {what} {point:g} in {axis}")
    row = next(i for i, index in enumerate(first) if math.isclose(slew, index, rel_tol=1e-9))
    column = next(i for i, index in enumerate(second) if math.isclose(load, index, rel_tol=1e-9))
    return values[row][column]


# Read the extracted netlist
def spice_number(text, where):
    try:
        return vth_hand.Scope({}).evaluate(text.lower())
    except vth_hand.CardError as error:
        raise CheckError(f"{where}: {text!r}: {error}")


def read_netlist(path, cell):
    """Transistors and capacitors of one subcircuit."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no extracted netlist; signoff extract writes it")
    statements = []
    for line_number, raw in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise CheckError(f"{path}:{line_number}: continuation line with nothing to continue")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:])
        else:
            statements.append((f"{path}:{line_number}", line))

    inside, ports, transistors, capacitors = False, None, [], []
    for where, line in statements:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
        elif keyword == ".ends" and inside:
            return ports, transistors, capacitors
        elif not inside:
            continue
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) != 5:
                raise CheckError(f"{where}: a transistor needs four nodes and a model")
            for key in ("nf", "m", "mult"):
                if key in settings and spice_number(settings[key], where) != 1:
                    raise CheckError(f"{where}: {key} = {settings[key]} is not read by the hand calculation")
            sizes = {}
            for key in ("w", "l", "ad", "pd", "as", "ps"):
                if key not in settings:
                    raise CheckError(f"{where}: the transistor has no {key}")
                sizes[key] = spice_number(settings[key], where)
            transistors.append(dict(name=words[0], drain=nodes[0], gate=nodes[1], source=nodes[2],
                                    bulk=nodes[3], model=nodes[4], where=where, **sizes))
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise CheckError(f"{where}: a capacitor needs two nodes and a value")
            capacitors.append((words[1], words[2], spice_number(words[3], where)))
        else:
            raise CheckError(f"{where}: {words[0]} is neither a transistor nor a capacitor")
    raise CheckError(f"{path}: no complete .subckt {cell}")


# Read the kit's model card
CARD_KEYS = ("toxe", "epsrox", "cgso", "cgdo", "cjs", "cjsws", "cjswgs",
             "mjs", "mjsws", "mjswgs", "pbs", "pbsws", "pbswgs")
# BSIM4 takes each drain junction parameter from the source one when the card leaves it out.
DRAIN_KEYS = {"cjd": "cjs", "cjswd": "cjsws", "cjswgd": "cjswgs", "mjd": "mjs",
              "mjswd": "mjsws", "mjswgd": "mjswgs", "pbd": "pbs", "pbswd": "pbsws", "pbswgd": "pbswgs"}


class Card:
    """The bins of the kit's devices, read once from one corner of the model library."""

    def __init__(self, corner=PROCESS, library=None):
        try:
            library = library or vth_hand.default_library()
            print(f"char_check: reading {library} section {corner}", flush=True)
            self.lines = vth_hand.section_statements(pathlib.Path(library), corner)
        except vth_hand.CardError as error:
            raise CheckError(str(error))
        self.cache = {}

    def __call__(self, model, width_um, length_um):
        key = (model, width_um, length_um)
        if key not in self.cache:
            try:
                self.cache[key] = self.read(model, width_um, length_um)
            except vth_hand.CardError as error:
                raise CheckError(f"{model} w = {width_um} l = {length_um}: {error}")
        return self.cache[key]

    def read(self, model, width_um, length_um):
        globals_, scale, header, locals_, instance, models = vth_hand.read_device(self.lines, model)
        subckt = dict(header)
        subckt.update(locals_)
        for name, value in (("l", length_um), ("w", width_um), ("nf", 1.0), ("mult", 1.0)):
            subckt[name] = (repr(value), "instance")
        scope = vth_hand.Scope(subckt, vth_hand.Scope(globals_))
        words, _ = instance
        name, pairs = vth_hand.choose_bin(models, words[5], length_um * scale, width_um * scale, scope)
        card = {key: vth_hand.card_value(scope, pairs, key) for key in CARD_KEYS}
        for drain, source in DRAIN_KEYS.items():
            card[drain] = vth_hand.card_value(scope, pairs, drain) if drain in pairs else card[source]
        card["permod"] = vth_hand.card_value(scope, pairs, "permod") if "permod" in pairs else 1.0
        card.update(bin=name, scale=scale)
        return card


# Work out the hand figures
def junction_charge(zero_bias, built_in, grading, swing):
    """Charge of a graded junction taken from 0 V to swing of reverse bias."""
    if zero_bias == 0.0:
        return 0.0
    if math.isclose(grading, 1.0):
        return zero_bias * built_in * math.log(1.0 + swing / built_in)
    return zero_bias * built_in / (1.0 - grading) * ((1.0 + swing / built_in) ** (1.0 - grading) - 1.0)


def input_capacitance(transistors, capacitors, card, pin, output):
    """Gate, overlap and wiring capacitance of an input, the terms onto the output counted twice."""
    terms = {"gate": 0.0, "overlap": 0.0, "wiring": 0.0}
    lines = []
    for device in transistors:
        if device["gate"] != pin:
            continue
        values = card(device["model"], device["w"], device["l"])
        width = device["w"] * values["scale"]
        length = device["l"] * values["scale"]
        oxide = values["epsrox"] * vth_hand.EPSILON_0 / values["toxe"]
        gate = oxide * width * length
        source_factor = 2 if device["source"] == output else 1
        drain_factor = 2 if device["drain"] == output else 1
        overlap = (source_factor * values["cgso"] + drain_factor * values["cgdo"]) * width
        terms["gate"] += gate
        terms["overlap"] += overlap
        lines.append(f"{device['name']} {device['model']} bin {values['bin']}: "
                     f"Cox = {values['epsrox']:g} * {vth_hand.EPSILON_0:g} / {values['toxe']:g} = {oxide * 1e3:.4f} fF/um2, "
                     f"W*L = {width * 1e6:g} * {length * 1e6:g} um, gate = {gate * 1e15:.4f} fF, "
                     f"overlap = ({source_factor} * {values['cgso']:.5g} + {drain_factor} * {values['cgdo']:.5g}) F/m "
                     f"* {width * 1e6:g} um = {overlap * 1e15:.4f} fF")
    if not lines:
        raise CheckError(f"no transistor has its gate on {pin}")
    for first, second, value in capacitors:
        if pin in (first, second) and first != second:
            other = second if first == pin else first
            factor = 2 if other == output else 1
            terms["wiring"] += factor * value
            lines.append(f"wiring {pin} to {other}: {factor} * {value * 1e15:.4f} fF")
    return terms, lines


def output_charge(transistors, capacitors, card, output, pin, swing):
    """Charge that the supply moves into the output over one full cycle, by kind."""
    terms = {"junction": 0.0, "overlap": 0.0, "wiring": 0.0}
    lines = []
    for device in transistors:
        values = card(device["model"], device["w"], device["l"])
        scale = values["scale"]
        width = device["w"] * scale
        for side, area_key, perimeter_key, prefix in (("drain", "ad", "pd", "d"), ("source", "as", "ps", "s")):
            if device[side] != output:
                continue

            # Take the sidewall beside the gate out of the perimeter, as BSIM4 does with permod = 1.
            area = device[area_key] * scale * scale
            perimeter = device[perimeter_key] * scale
            sidewall = max(perimeter - width, 0.0) if values["permod"] == 1 else perimeter
            parts = (
                ("area", values[f"cj{prefix}"] * area, values[f"pb{prefix}"], values[f"mj{prefix}"]),
                ("sidewall", values[f"cjsw{prefix}"] * sidewall, values[f"pbsw{prefix}"], values[f"mjsw{prefix}"]),
                ("gate edge", values[f"cjswg{prefix}"] * width, values[f"pbswg{prefix}"], values[f"mjswg{prefix}"]),
            )
            charge = 0.0
            for what, zero_bias, built_in, grading in parts:
                part = junction_charge(zero_bias, built_in, grading, swing)
                charge += part
                lines.append(f"{device['name']} {side} {what}: Cj0 = {zero_bias * 1e15:.4f} fF, pb = {built_in:g} V, "
                             f"mj = {grading:g}, Q = {part * 1e15:.4f} fC")
            terms["junction"] += charge

            # Count the overlap twice, because the gate swings against the output.
            overlap = values[f"cg{prefix}o"] * width
            factor = 2 if device["gate"] == pin else 1
            terms["overlap"] += factor * overlap * swing
            lines.append(f"{device['name']} {side} overlap: {factor} * {values[f'cg{prefix}o']:.5g} F/m "
                         f"* {width * 1e6:g} um * {swing:g} V = {factor * overlap * swing * 1e15:.4f} fC")
    if terms["junction"] == 0.0:
        raise CheckError(f"no transistor has a drain or source on {output}")
    for first, second, value in capacitors:
        if output in (first, second) and first != second:
            other = second if first == output else first
            factor = 2 if other == pin else 1
            terms["wiring"] += factor * value * swing
            lines.append(f"wiring {output} to {other}: {factor} * {value * 1e15:.4f} fF * {swing:g} V "
                         f"= {factor * value * swing * 1e15:.4f} fC")
    return terms, lines


# Compare with a reference
def compare(measured, reference, bounds):
    """Ratio of measured to reference and whether it lies inside the bounds."""
    if not (math.isfinite(measured) and math.isfinite(reference)) or reference <= 0.0:
        raise CheckError(f"cannot compare {measured:g} with {reference:g}")
    ratio = measured / reference
    return ratio, bounds[0] <= ratio <= bounds[1]


def slowest(delays):
    """Name and value of the greatest delay."""
    if not delays:
        raise CheckError("no side state was simulated")
    name = max(delays, key=lambda key: delays[key])
    return name, delays[name]


# Run the second simulation
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+targ=.*)?$")


def measures(log, names):
    """The named .meas figures of an ngspice log; any failure or error fails the run."""
    found = {}
    for raw in log.splitlines():
        line = raw.strip()
        lower = line.lower()
        if "failed!" in lower or lower.startswith("error") or "timestep too small" in lower or "aborted" in lower:
            raise CheckError(f"ngspice reported: {line}")
        match = MEASURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        value = number(match.group(2), "ngspice log", name)
        if name in found and found[name] != value:
            raise CheckError(f"ngspice printed {name} twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"ngspice printed no {', '.join(missing)}")
    return found


def deck_point(deck):
    """Slew in ns and load in pF that the deck's .param line sets."""
    try:
        text = pathlib.Path(deck).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{deck}: cannot read the deck: {error}")
    point = []
    for name in ("slew_ns", "load_pf"):
        match = re.search(rf"^\.param\b.*\b{name}\s*=\s*([-+0-9.eE]+)(?=\s|$)", text, re.M | re.I)
        if not match:
            raise CheckError(f"{deck}: no .param {name}")
        point.append(number(match.group(1), str(deck), name))
    return tuple(point)


def run_deck(deck, work, program="ngspice"):
    if shutil.which(program) is None:
        raise CheckError(f"{program} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise CheckError("PDK_ROOT is not set; the deck's .lib line reads it")
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    print(f"char_check: running {program} -b {deck}", flush=True)
    try:
        run = subprocess.run([program, "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                             timeout=NGSPICE_SECONDS, env=environment)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{program} ran past {NGSPICE_SECONDS} s on {deck}")
    log = run.stdout + run.stderr
    path = work / (pathlib.Path(deck).stem + ".log")
    path.write_text(log, encoding="utf-8")
    if run.returncode != 0:
        raise CheckError(f"{program} exited with {run.returncode}, see {path}")
    return log, path


# Run the checks
def report(name, measured, reference, unit, bounds):
    ratio, inside = compare(measured, reference, bounds)
    verdict = "pass" if inside else "FAIL"
    print(f"{name}: characterised = {measured:.5g} {unit}, reference = {reference:.5g} {unit}, "
          f"ratio = {ratio:.4f}, bounds {bounds[0]:g} to {bounds[1]:g}: {verdict}", flush=True)
    return inside


def check_input_capacitance(library, card, netlists):
    print("char_check: inv_2 A input capacitance", flush=True)
    measured = attribute(child(child(library, "cell", "inv_2"), "pin", "A"), "capacitance") * 1e3
    _, transistors, capacitors = read_netlist(netlists / "inv_2.spice", "inv_2")
    terms, lines = input_capacitance(transistors, capacitors, card, "A", "Y")
    for line in lines:
        print(f"  {line}")
    for key, value in terms.items():
        print(f"  {key} = {value * 1e15:.4f} fF")
    hand = sum(terms.values()) * 1e15
    print("  hand = sum of Cox*W*L + (cgso + cgdo)*W, the overlap onto Y twice, + wiring on A, A to Y twice")
    return report("inv_2 A capacitance", measured, hand, "fF", HAND_BOUNDS)


def check_switching_energy(library, card, netlists):
    slew, load = ENERGY_POINT
    print(f"char_check: inv_2 A to Y switching energy at slew {slew:g} ns, load {load:g} pF", flush=True)
    power = child(child(child(library, "cell", "inv_2"), "pin", "Y"), "internal_power", related="A")
    rise = table_value(library, child(power, "rise_power"), slew, load)
    fall = table_value(library, child(power, "fall_power"), slew, load)
    measured = (rise + fall) * 1e3
    print(f"  rise_power = {rise:g} pJ, fall_power = {fall:g} pJ")
    _, transistors, capacitors = read_netlist(netlists / "inv_2.spice", "inv_2")
    terms, lines = output_charge(transistors, capacitors, card, "Y", "A", SUPPLY)
    for line in lines:
        print(f"  {line}")
    for key, value in terms.items():
        print(f"  {key} charge = {value * 1e15:.4f} fC")
    charge = sum(terms.values())
    hand = charge * SUPPLY * 1e15
    print(f"  hand = VDD * Q = {SUPPLY:g} V * {charge * 1e15:.4f} fC, an equivalent {charge / SUPPLY * 1e15:.4f} fF")
    print(f"  difference = {measured - hand:+.4f} fJ, expected positive because the hand figure leaves out "
          f"short-circuit and channel charge")
    return report("inv_2 rise_power + fall_power", measured, hand, "fJ", HAND_BOUNDS)


def check_delay(library, deck, work, program):
    slew, load = deck_point(deck)
    print(f"char_check: mux2p_1 A1 to Y rise, S high, at slew {slew:g} ns, load {load:g} pF", flush=True)
    timing = child(child(child(library, "cell", "mux2p_1"), "pin", "Y"), "timing", related="A1")
    measured = table_value(library, child(timing, "cell_rise"), slew, load)
    netlist = NETLISTS / "mux2p_1.spice"
    if not netlist.is_file():
        raise CheckError(f"{netlist}: no extracted netlist; signoff extract writes it")
    log, path = run_deck(deck, work, program)
    found = measures(log, DELAY_MEASURES)
    for name in DELAY_MEASURES:
        print(f"  {name} = {found[name] * 1e9:.6f} ns")
    name, slower = slowest(found)
    print(f"  slower side state: {name}, log {path}")
    return report("mux2p_1 A1 cell_rise", measured, slower * 1e9, "ns", SIMULATION_BOUNDS)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="characterised figures against hand calculation and ngspice")
    parser.add_argument("--library-folder", type=pathlib.Path, default=ROOT / "build" / "lib")
    parser.add_argument("--deck", type=pathlib.Path, default=DELAY_DECK)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "char_check")
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args(arguments)

    # Read the Liberty file and the card
    failures = []
    try:
        path = options.library_folder / f"switchslice__{CORNER}.lib"
        print(f"char_check: reading {path}", flush=True)
        library = read_liberty(path)
    except CheckError as error:
        print(f"char_check: FAIL {error}", file=sys.stderr)
        return 1
    card = None
    try:
        card = Card()
    except CheckError as error:
        failures.append(f"model card: {error}")

    # Run every check, each failing on its own
    checks = [
        ("input capacitance", lambda: check_input_capacitance(library, card, NETLISTS), True),
        ("switching energy", lambda: check_switching_energy(library, card, NETLISTS), True),
        ("delay", lambda: check_delay(library, options.deck, options.work, options.ngspice), False),
    ]
    for name, check, needs_card in checks:
        if needs_card and card is None:
            failures.append(f"{name}: not run, the model card could not be read")
            continue
        try:
            if not check():
                failures.append(f"{name}: ratio outside its bounds")
        except CheckError as error:
            failures.append(f"{name}: {error}")

    for failure in failures:
        print(f"char_check: FAIL {failure}", file=sys.stderr)
    if failures:
        return 1
    print("char_check: all ratios inside their bounds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
