# Swing bench margins

import argparse
import decimal
import json
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
NODES = HERE / "swing_nodes.json"

WORD = r"[A-Za-z0-9]+(?:_[A-Za-z0-9]+)*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(
    rf"^((?:level|settle)_{WORD}__{WORD}__{WORD}|switch_{WORD}__{WORD}|step_ns) = ({NUMBER})$"
)
PREFIXES = ("level_", "switch_", "settle_", "step_ns")
NAME = re.compile(WORD)
SENSES = ("high", "low")
LOWEST = decimal.Decimal("-0.5")
HIGHEST = decimal.Decimal("2.5")
LONGEST = decimal.Decimal("1000")
TENTH = decimal.Decimal("0.1")
HUNDREDTH = decimal.Decimal("0.01")


def read_nodes(path):
    """Return the node list of the nodes file; raise ValueError on a bad file."""
    try:
        data = json.loads(pathlib.Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise ValueError(f"cannot read nodes file {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"nodes file {path} is not JSON: {error}")
    nodes = data.get("nodes") if isinstance(data, dict) else None
    if not isinstance(nodes, list) or not nodes:
        raise ValueError(f"nodes file {path} lists no nodes")

    # Check every entry
    seen = set()
    for index, node in enumerate(nodes):
        where = f"nodes file {path}, entry {index + 1}"
        if not isinstance(node, dict) or set(node) != {"cell", "node", "sense", "arcs"}:
            raise ValueError(f"{where}: needs exactly cell, node, sense and arcs")
        arcs = node["arcs"]
        names = [node["cell"], node["node"]] + (arcs if isinstance(arcs, list) else [])
        if not isinstance(arcs, list) or not arcs or len(set(map(str, arcs))) != len(arcs):
            raise ValueError(f"{where}: arcs must be a list of distinct arc names")
        if not all(isinstance(name, str) and NAME.fullmatch(name) for name in names):
            raise ValueError(f"{where}: names must be letters and digits joined by single underscores")
        if node["sense"] not in SENSES:
            raise ValueError(f"{where}: sense {node['sense']!r} is neither high nor low")
        if (node["cell"], node["node"]) in seen:
            raise ValueError(f"{where}: {node['cell']} {node['node']} is listed twice")
        seen.add((node["cell"], node["node"]))
    return nodes


def out_of_range(name, value):
    """Return why a figure is out of its range, or None."""
    if name == "step_ns":
        if not 0 < value <= LONGEST:
            return f"{name} = {value} ns is not above 0 and at most {LONGEST} ns"
    elif name.startswith("settle_"):
        if not 0 <= value <= LONGEST:
            return f"{name} = {value} ns is outside 0 to {LONGEST} ns"
    elif not LOWEST <= value <= HIGHEST:
        return f"{name} = {value} V is outside {LOWEST} to {HIGHEST} V"
    return None


def read_log(text):
    """Return the figures of a deck log and a list of problems."""
    return read_figures(text, FIGURE_LINE, PREFIXES, out_of_range)


def read_figures(text, pattern, prefixes, out_of_range):
    """Return the figures whose names start with one of prefixes, and a list of problems."""
    figures, problems = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if line.startswith("Error") or "simulation(s) aborted" in line:
            problems.append(f"line {number}: ngspice reported an error: {line}")
            continue
        if not line.startswith(prefixes):
            continue

        # Take the figure only in its exact form, finite and within its range
        match = pattern.match(line)
        if not match:
            problems.append(f"line {number}: garbled figure: {line}")
            continue
        name, value = match.group(1), decimal.Decimal(match.group(2))
        reason = out_of_range(name, value)
        if reason:
            problems.append(f"line {number}: {reason}")
            continue
        if name in figures and figures[name] != value:
            problems.append(f"line {number}: {name} given twice, {figures[name]} and {value}")
            continue
        figures[name] = value
    return figures, problems


def margins(nodes, figures):
    """Return each node's least margin in mV and greatest settle time in ns, in order, and a list of problems."""
    results, problems = [], []
    for node in nodes:
        stem = f"{node['cell']}__{node['node']}"
        switch = figures.get(f"switch_{stem}")
        if switch is None:
            problems.append(f"switch_{stem} missing from the log")
        levels, settles = [], []
        for arc in node["arcs"]:
            for kind, found in (("level", levels), ("settle", settles)):
                value = figures.get(f"{kind}_{stem}__{arc}")
                if value is None:
                    problems.append(f"{kind}_{stem}__{arc} missing from the log")
                else:
                    found.append(value)
        if switch is None or len(levels) + len(settles) != 2 * len(node["arcs"]):
            continue

        # Measure each arc from the target on its own side
        sign = 1 if node["sense"] == "high" else -1
        margin = min(sign * (level - switch) * 1000 for level in levels)
        results.append((stem, margin, max(settles)))
    return results, problems


def rounded(value, quantum, rounding):
    """Round to the quantum in the given direction, printing zero without a sign."""
    result = value.quantize(quantum, rounding=rounding)
    return str(result.copy_abs() if result == 0 else result)


def millivolts(value):
    """Round down to 0.1 mV, so a printed margin never exceeds the true one."""
    return rounded(value, TENTH, decimal.ROUND_FLOOR)


def nanoseconds(value, rounding):
    """Round to 0.01 ns in the given direction."""
    return rounded(value, HUNDREDTH, rounding)


def slack(step, settle):
    """Return the step less the settle time, rounded down to 0.01 ns."""
    # Subtract rounding toward the floor, so a difference longer than the context's
    # precision still floors to the right 0.01 ns.
    with decimal.localcontext(rounding=decimal.ROUND_FLOOR):
        difference = step - settle
    return nanoseconds(difference, decimal.ROUND_FLOOR)


def fail(problems):
    for problem in problems:
        print(f"swing: {problem}", file=sys.stderr)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Margins of the reduced-swing nodes from the swing bench log.")
    parser.add_argument("log", nargs="?", help="ngspice log (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--nodes", default=str(NODES), help="node list (default benches/swing_nodes.json)")
    arguments = parser.parse_args(argv)

    # Find the log
    log = arguments.log
    if log is None:
        if not os.environ.get("SIGNOFF_DIR"):
            return fail(["no log given and SIGNOFF_DIR is not set"])
        log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")

    # Read the node list
    try:
        nodes = read_nodes(arguments.nodes)
    except ValueError as error:
        return fail([str(error)])
    arc_count = sum(len(node["arcs"]) for node in nodes)
    print(f"swing: {len(nodes)} nodes, {arc_count} arcs read from {arguments.nodes}")

    # Read the log
    try:
        text = pathlib.Path(log).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        return fail([f"cannot read log {log}: {error.strerror}"])
    if not text.strip():
        return fail([f"log {log} is empty"])
    figures, problems = read_log(text)
    print(f"swing: {len(figures)} figures read from {log}")

    # Judge and print
    results, missing = margins(nodes, figures)
    if "step_ns" not in figures:
        missing.append("step_ns missing from the log")
    if problems or missing:
        return fail([f"{log}: {problem}" for problem in problems + missing])
    for stem, margin, _ in results:
        print(f"margin_{stem}_mv = {millivolts(margin)}")
    for stem, _, settle in results:
        print(f"settle_{stem}_ns = {nanoseconds(settle, decimal.ROUND_CEILING)}")
    slowest = max(settle for _, _, settle in results)
    print(f"settle_slack_ns = {slack(figures['step_ns'], slowest)}")
    print(f"min_margin_mv = {millivolts(min(margin for _, margin, _ in results))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
