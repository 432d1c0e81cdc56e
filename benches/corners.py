# Swing and keeper benches at the corners signoff does not run

import argparse
import decimal
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import pending  # noqa: E402
import swing  # noqa: E402

# name, kit section, supply, temperature, decks
CORNERS = [
    ("snfp_n40C_1v60", "fs", "1.60", "-40", ("swing", "keeper")),
    ("fnsp_n40C_1v60", "sf", "1.60", "-40", ("swing", "keeper")),
    ("ff_n40C_1v95", "ff", "1.95", "-40", ("keeper",)),
]
CELLS = ("mux2p_1", "booth_sel_1")
KEEPER_NODES = {
    "mux2p_1": ("M", ("a1_fall", "s_fall")),
    "booth_sel_1": ("M", ("x1_fall", "x0_fall", "zero_rise")),
}

PENDING = ROOT / "signoff/pending"
MISS_KEY = "switchslice:miss:corners_"

WORD = swing.WORD
NUMBER = swing.NUMBER
KEEPER_LINE = re.compile(rf"^((?:hold|fight)_{WORD}__{WORD}|pulled_{WORD}__{WORD}__{WORD}) = ({NUMBER})$")
DRIVE_LINE = re.compile(rf"^(nfet_current|pfet_current) = ({NUMBER})$")


def read_keeper(text):
    """Return the keeper figures of a deck log and a list of problems."""
    def out_of_range(name, value):
        if not swing.LOWEST <= value <= swing.HIGHEST:
            return f"{name} = {value} V is outside the rails' reach"
        return None

    return swing.read_figures(text, KEEPER_LINE, ("hold_", "fight_", "pulled_"), out_of_range)


def judge_keeper(figures, supply, nodes=KEEPER_NODES):
    """Return (stem, contention margin in mV, highest pulled level in V, held) a node, and problems.

    The margin is the level at which the stage's output is still at 90% of the supply less the
    level where the keeper and the pass device fight, so a negative margin means the keeper wins.
    Each pulled level must be below 10% of the supply at the end of the step."""
    results, problems = [], []
    for cell, (node, arcs) in nodes.items():
        stem = f"{cell}__{node}"
        hold = figures.get(f"hold_{stem}")
        fight = figures.get(f"fight_{stem}")
        pulled = [figures.get(f"pulled_{stem}__{arc}") for arc in arcs]
        for name, value in [(f"hold_{stem}", hold), (f"fight_{stem}", fight)] + [
            (f"pulled_{stem}__{arc}", level) for arc, level in zip(arcs, pulled)
        ]:
            if value is None:
                problems.append(f"{name} missing from the log")
        if hold is None or fight is None or None in pulled:
            continue
        highest = max(pulled)
        results.append((stem, (hold - fight) * 1000, highest, highest < decimal.Decimal(supply) / 10))
    return results, problems


def miss_key(corner, stem, check):
    """Return the pending key of a miss, switchslice:miss:corners_<corner>_<stem>_<check>."""
    return f"{MISS_KEY}{corner}_{stem}_{check}"


def read_misses(path=PENDING):
    """Return the corner misses of the pending list as {key: reason}; raise ValueError on a bad list.

    A listed miss is a row of signoff/pending whose key is exactly
    switchslice:miss:corners_<corner>_<stem>_<check> (for example
    switchslice:miss:corners_ff_n40C_1v95_mux2p_1__M_contention), followed by whitespace and the
    reason, as a row or a comment row (benches/pending.py). The check is margin, settle,
    contention or pull, as main calls sort_out. Rows under other keys are left to signoff."""
    return pending.read_misses(path, (MISS_KEY,))


def sort_out(corner, stem, check, text, misses):
    """Return whether a negative figure is a listed miss, and its line for the report."""
    key = miss_key(corner, stem, check)
    if key in misses:
        return True, f"{corner}: {text} (listed miss: {misses[key]})"
    return False, f"{corner}: {text} (no pending row {key})"


def shown(path):
    """Return a path relative to the repository root when it lies inside it."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_deck(deck, corner, section, supply, temperature, folder):
    """Run one deck at one corner in its own folder and return its log."""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = (HERE / deck).read_text(encoding="utf-8")
    text = re.sub(r"(?m)^\.lib .*$", f".lib {library} {section}", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={supply}", text)
    text = re.sub(r"(?m)^\.param supply=.*$", f".param supply={supply}", text)
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", text)
    # signoff supplies the cells and the temperature; a run outside it adds both
    if deck != "review/drive.spice":
        lines = [f".temp {temperature}"] + [f".include {ROOT}/build/extracted/{cell}.spice" for cell in CELLS]
        text = re.sub(r"(?m)^(\.lib .*)$", lambda match: "\n".join([match.group(1)] + lines), text, count=1)
    name = pathlib.Path(deck).name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text, encoding="utf-8")
    print(f"corners: {name} at {corner} (kit section {section})", flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=environment)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log, encoding="utf-8")
    if run.returncode != 0:
        raise RuntimeError(f"{deck} at {corner}: ngspice exited {run.returncode}, see {folder / 'ngspice.log'}")
    return log


def drive(log):
    """Return the minimum nfet and pfet currents that the drive deck printed."""
    found = {}
    for line in log.splitlines():
        match = DRIVE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if set(found) != {"nfet_current", "pfet_current"}:
        raise RuntimeError("the drive deck printed no nfet or pfet current")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Swing and keeper benches at the skewed and fast corners.")
    parser.add_argument("--out", default=str(ROOT / "build/corners"))
    parser.add_argument("--report", default=str(ROOT / "reports/corners.md"))
    parser.add_argument("--pending", default=str(PENDING), help="pending list that holds the listed misses")
    arguments = parser.parse_args(argv)
    try:
        pending = read_misses(arguments.pending)
    except ValueError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    print(f"corners: {len(pending)} listed misses in {shown(arguments.pending)}")
    if not os.environ.get("PDK_ROOT"):
        print("corners: PDK_ROOT is not set", file=sys.stderr)
        return 1
    for cell in CELLS:
        if not (ROOT / f"build/extracted/{cell}.spice").is_file():
            print(f"corners: build/extracted/{cell}.spice is missing; run signoff extract first", file=sys.stderr)
            return 1

    failures, misses, rows_swing, rows_keeper, rows_drive = [], [], [], [], []
    used = set()

    def judge(corner, stem, check, text):
        listed, line = sort_out(corner, stem, check, text, pending)
        (misses if listed else failures).append(line)
        used.add(miss_key(corner, stem, check))

    for corner, section, supply, temperature, decks in CORNERS:
        out = pathlib.Path(arguments.out) / corner
        try:
            # Show the section's devices, so a swapped section shows in the log
            currents = drive(run_deck("review/drive.spice", corner, section, supply, temperature, out / "drive"))
            rows_drive.append((corner, section, currents["nfet_current"] * 1e6, currents["pfet_current"] * 1e6))
            print(f"corners: {corner}: minimum nfet {currents['nfet_current'] * 1e6:.1f} uA, "
                  f"pfet {currents['pfet_current'] * 1e6:.1f} uA")

            if "swing" in decks:
                figures, problems = swing.read_log(run_deck("swing.sp", corner, section, supply, temperature, out / "swing"))
                results, missing = swing.margins(swing.read_nodes(swing.NODES), figures)
                if "step_ns" not in figures:
                    missing.append("step_ns missing from the log")
                for problem in problems + missing:
                    failures.append(f"{corner}: swing: {problem}")
                for stem, margin, settle in results:
                    slack = figures["step_ns"] - settle if "step_ns" in figures else None
                    rows_swing.append((corner, stem, margin, settle, slack))
                    print(f"corners: {corner}: swing {stem} margin {swing.millivolts(margin)} mV, "
                          f"restored {swing.nanoseconds(settle, decimal.ROUND_CEILING)} ns after the edge")
                    if margin < 0:
                        judge(corner, stem, "margin", f"swing margin of {stem} is {swing.millivolts(margin)} mV")
                    if slack is not None and slack < 0:
                        judge(corner, stem, "settle", f"{stem} is restored {swing.nanoseconds(-slack, decimal.ROUND_CEILING)} ns after its step")

            if "keeper" in decks:
                figures, problems = read_keeper(run_deck("keeper.sp", corner, section, supply, temperature, out / "keeper"))
                results, missing = judge_keeper(figures, supply)
                for problem in problems + missing:
                    failures.append(f"{corner}: keeper: {problem}")
                for stem, margin, highest, held in results:
                    rows_keeper.append((corner, stem, margin, highest))
                    print(f"corners: {corner}: keeper {stem} contention margin {swing.millivolts(margin)} mV, "
                          f"node pulled to {highest:.4f} V")
                    if margin < 0:
                        judge(corner, stem, "contention", f"the keeper of {stem} wins by {swing.millivolts(-margin)} mV")
                    if not held:
                        judge(corner, stem, "pull", f"{stem} is not pulled below 10% of the supply within the step")
        except (RuntimeError, ValueError) as error:
            failures.append(f"{corner}: {error}")

    # Write the report
    lines = ["# Corner benches", "",
             "Written by `benches/corners.py` (`make corners`) from the netlists that `signoff extract` writes.",
             "Do not edit: run `make corners` again.",
             f"Listed misses are the `{MISS_KEY}` rows of `{shown(arguments.pending)}`.", "",
             "| Corner | Kit section | Minimum nfet (uA) | Minimum pfet (uA) |", "|---|---|---|---|"]
    lines += [f"| {c} | {s} | {n:.1f} | {p:.1f} |" for c, s, n, p in rows_drive]
    lines += ["", "| Corner | Node | Swing margin (mV) | Restored after the edge (ns) | Slack in the step (ns) |",
              "|---|---|---|---|---|"]
    lines += [f"| {c} | {stem} | {swing.millivolts(m)} | {swing.nanoseconds(t, decimal.ROUND_CEILING)} | "
              f"{'-' if k is None else swing.nanoseconds(k, decimal.ROUND_FLOOR)} |" for c, stem, m, t, k in rows_swing]
    lines += ["", "| Corner | Node | Contention margin (mV) | Node after the pull (V) |", "|---|---|---|---|"]
    lines += [f"| {c} | {stem} | {swing.millivolts(m)} | {h:.4f} |" for c, stem, m, h in rows_keeper]
    lines += ["", "Listed misses: " + ("none" if not misses else "; ".join(misses)), ""]
    lines += ["Failures: " + ("none" if not failures else "; ".join(failures)), ""]
    pathlib.Path(arguments.report).write_text("\n".join(lines), encoding="utf-8")
    print(f"corners: report written to {arguments.report}")

    for miss in misses:
        print(f"corners: MISS {miss}")
    for key in sorted(set(pending) - used):
        print(f"corners: {key} matched no negative figure in this run")
    for failure in failures:
        print(f"corners: FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
