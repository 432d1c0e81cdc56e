# Switchslice solver bench

import argparse
import concurrent.futures
import json
import multiprocessing
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import time

from ortools.linear_solver import pywraplp

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE_FOLDER = ROOT / "tests" / "cases"
SOLVE = ROOT / "solver" / "solve.py"

# Circuits with free placement, then the two-unit test circuits whose fingers are fixed by hints.
CASES = ("inv_2", "mux2p_1", "xor2x_1", "booth_sel_1", "twounit_inv", "twounit_buf")
FOLDERS = {"twounit_inv": "slices", "twounit_buf": "slices"}

# The proof that one unit fewer cannot be routed gets its own work limit,
# because the model's per-stage limits are sized for the full solve.
FEWER_WORK = 200000

# The LP bound is a figure of the table, not a pass or a fail, so it gets an
# iteration count and the table says when the count ran out.
LP_ITERATIONS = 100000
GLOP_PARAMETERS = "num_omp_threads: 1 use_dual_simplex: true max_number_of_iterations: {}"

FIGURE = "Total conflict count: N"
FIGURE_LINE = re.compile(r"Total conflict count: (\d{1,3}(?:,\d{3})+|\d+)")
FIGURE_LIKE = re.compile(r"^\W*total conflict count\b", re.IGNORECASE)
STAGE_DONE = re.compile(
    r"^solve: .*: stage (\S+) (\w+) objective (-?\d+) conflicts (\d+) work (\d+)$"
)
STAGE_ENDED = re.compile(r"^solve: .*: stage (\S+) ended (\w+)$")
LIMIT_SPENT = re.compile(r"work limit (\d+) spent after (\d+) conflicts")
CONFLICTS_SHOWN = re.compile(r"\bconflicts (\d+)\b")


class ReportError(Exception):
    pass


def committed_total(text):
    lines = [
        (number, line)
        for number, line in enumerate(text.splitlines(), 1)
        if FIGURE_LIKE.match(line)
    ]
    if not lines:
        raise ReportError(f"has no line {FIGURE!r}")
    if len(lines) > 1:
        numbers = ", ".join(str(number) for number, _ in lines)
        raise ReportError(f"has {len(lines)} lines {FIGURE!r} (lines {numbers})")
    number, line = lines[0]
    match = FIGURE_LINE.fullmatch(line)
    if not match:
        raise ReportError(f"line {number} {line!r} is not of the form {FIGURE!r}")
    return int(match.group(1).replace(",", ""))


def case_order(result):
    name = result["case"]
    return (CASES.index(name) if name in CASES else len(CASES), name)


def judge(results, committed):
    total = 0
    problems = []
    for result in sorted(results, key=case_order):
        case = result["case"]
        for failure in result["failures"]:
            problems.append(f"bench: {case}: {failure}")
        for stage in result["stages"]:
            total += stage["conflicts"] or 0
            if stage["status"] != "OPTIMAL":
                problems.append(
                    f"bench: {case}: stage {stage['name']} ended {stage['status']}"
                )
    if committed is not None and total > committed:
        problems.append(
            f"bench: total conflicts {total:,} exceed the committed figure {committed:,}"
        )
    return total, problems


def lp_bound(model, iterations=LP_ITERATIONS):
    solver = pywraplp.Solver.CreateSolver("GLOP")

    # Use the dual simplex, because the primal took 38 s on inv_2's length
    # relaxation where the dual took 6.5 s for the same optimum.
    parameters = GLOP_PARAMETERS.format(iterations)
    if not solver.SetSolverSpecificParametersAsString(parameters):
        raise RuntimeError(f"GLOP refused {parameters!r}")
    infinity = solver.infinity()

    def bound(value, default):
        return default if value is None else value

    # relax every variable within its bounds
    variables = [
        solver.NumVar(variable["lb"], variable["ub"], variable["name"])
        for variable in model["variables"]
    ]

    # keep every constraint, summing repeated terms
    for constraint in model["constraints"]:
        row = solver.Constraint(
            bound(constraint["lb"], -infinity), bound(constraint["ub"], infinity)
        )
        for index, coefficient in constraint["terms"]:
            variable = variables[index]
            row.SetCoefficient(variable, row.GetCoefficient(variable) + coefficient)

    # minimise the first stage
    objective = solver.Objective()
    for index, coefficient in model["stages"][0]["terms"]:
        variable = variables[index]
        objective.SetCoefficient(
            variable, objective.GetCoefficient(variable) + coefficient
        )
    objective.SetMinimization()

    status = solver.Solve()
    if status == pywraplp.Solver.OPTIMAL:
        return objective.Value()
    if status == pywraplp.Solver.INFEASIBLE:
        return None
    return f"not reached in {iterations:,} iterations"


def case_figures(case):
    if type(case["units"]) is not int or case["units"] < 1:
        raise ValueError(f"units {case['units']!r} is not a positive count")
    nets = set()
    for device in case["devices"]:
        for terminal in ("drain", "gate", "source"):
            if device.get(terminal) is not None:
                nets.add(device[terminal])
    return {
        "units": case["units"],
        "fingers": len(case["devices"]),
        "placement": "fixed" if len(case.get("hints", [])) == len(case["devices"]) else "free",
        "nets": len(nets),
    }


def run(command):
    return subprocess.run(
        [str(part) for part in command], capture_output=True, text=True
    )


def emit(crate, case_path, units=None):
    command = [crate, "model", "--case", case_path]
    if units is not None:
        command += ["--units", units]
    return run(command)


def shim(model_path, solution_path, work=None):
    command = [sys.executable, SOLVE, model_path, "-o", solution_path]
    if work is not None:
        command += ["--work", work]
    command = [str(part) for part in command]

    # Pass each stage line on as it comes, because one stage can run for minutes.
    # The shim's messages go to a file, so a full pipe never stalls it.
    lines = []
    with tempfile.TemporaryFile("w+", encoding="utf-8") as messages:
        with subprocess.Popen(
            command, stdout=subprocess.PIPE, stderr=messages, text=True
        ) as process:
            for line in process.stdout:
                lines.append(line)
                print(f"bench: {line}", end="", flush=True)
        messages.seek(0)
        stderr = messages.read()
    return subprocess.CompletedProcess(command, process.returncode, "".join(lines), stderr)


def stderr_lines(text):
    return [line for line in text.splitlines() if line.strip()]


def stage_records(result, solution_path):
    if result.returncode == 0:
        with open(solution_path, encoding="utf-8") as file:
            return json.load(file)["stages"]

    # rebuild the records of a failed solve from its messages
    records = []
    for line in result.stdout.splitlines():
        match = STAGE_DONE.match(line)
        if match:
            name, status, objective, conflicts, work = match.groups()
            records.append(
                {
                    "name": name,
                    "status": status,
                    "objective": int(objective),
                    "conflicts": int(conflicts),
                    "work": int(work),
                }
            )
    for line in result.stderr.splitlines():
        match = STAGE_ENDED.match(line)
        if match:
            spent = LIMIT_SPENT.search(result.stderr)
            records.append(
                {
                    "name": match.group(1),
                    "status": match.group(2),
                    "objective": None,
                    "conflicts": int(spent.group(2)) if spent else None,
                    "work": int(spent.group(1)) if spent else None,
                }
            )
            break
    return records


def one_fewer(crate, case_path, units, folder):
    if units <= 1:
        return "none (one unit)", [], []
    fewer = units - 1
    tried = f"{fewer} unit{'s' if fewer > 1 else ''}"
    model_path = folder / "model.json"
    solution_path = folder / "solution.json"
    for path in (model_path, solution_path):
        path.unlink(missing_ok=True)

    # emit the model one unit shorter
    emitted = emit(crate, case_path, fewer)
    if emitted.returncode != 0:
        if "cannot hold the fingers" in emitted.stderr:
            return "ruled out by finger count", [], []
        failure = f"switchslice model --units {fewer} exited {emitted.returncode}"
        return "error", [failure], stderr_lines(emitted.stderr)
    folder.mkdir(parents=True, exist_ok=True)
    model_path.write_text(emitted.stdout, encoding="utf-8")
    try:
        first = json.loads(emitted.stdout)["stages"][0]["name"]
    except (ValueError, KeyError, IndexError, TypeError):
        failure = f"switchslice model --units {fewer} wrote no model with a stage"
        return "error", [failure], []

    # require the first stage to be proved infeasible
    result = shim(model_path, solution_path, FEWER_WORK)
    if result.returncode == 0:
        failure = f"{tried} solved OPTIMAL, so {units} units is not the minimum"
        return "error", [failure], []
    if f"stage {first} ended INFEASIBLE" in result.stderr:
        shown = CONFLICTS_SHOWN.search(result.stderr)
        if shown:
            return f"INFEASIBLE in {int(shown.group(1)):,} conflicts", [], []
        return "INFEASIBLE", [], []
    failure = (
        f"{tried} not proved INFEASIBLE at stage {first} "
        f"(solve.py exited {result.returncode})"
    )
    return "error", [failure], stderr_lines(result.stderr)


def blank_result(name):
    return {
        "case": name,
        "units": None,
        "fingers": None,
        "placement": None,
        "nets": None,
        "variables": None,
        "constraints": None,
        "lp": None,
        "stages": [],
        "wall": None,
        "fewer": "",
        "failures": [],
        "log": [],
        "elapsed": None,
    }


def run_case(name, crate, out):
    started = time.perf_counter()
    case_path = CASE_FOLDER / FOLDERS.get(name, "bench") / f"{name}.json"
    folder = out / name
    result = blank_result(name)

    def finish():
        result["elapsed"] = time.perf_counter() - started
        return result

    # read the case
    try:
        with open(case_path, encoding="utf-8") as file:
            result.update(case_figures(json.load(file)))
    except (OSError, ValueError, KeyError, TypeError) as error:
        result["failures"].append(f"cannot read {case_path} ({error})")
        return finish()

    # clear the run folder
    folder.mkdir(parents=True, exist_ok=True)
    model_path = folder / "model.json"
    solution_path = folder / "solution.json"
    for path in (model_path, solution_path):
        path.unlink(missing_ok=True)

    # emit the model
    emitted = emit(crate, case_path)
    if emitted.returncode != 0:
        result["failures"].append(f"switchslice model exited {emitted.returncode}")
        result["log"] += stderr_lines(emitted.stderr)
        return finish()
    model_path.write_text(emitted.stdout, encoding="utf-8")
    try:
        model = json.loads(emitted.stdout)
        result["variables"] = len(model["variables"])
        result["constraints"] = len(model["constraints"])
    except (ValueError, KeyError, TypeError) as error:
        result["failures"].append(f"switchslice model wrote no readable model ({error})")
        return finish()

    # bound the first stage by its LP relaxation
    try:
        result["lp"] = lp_bound(model)
    except (KeyError, IndexError, TypeError, ValueError, RuntimeError) as error:
        result["failures"].append(f"root LP not solved ({error})")
    else:
        lp = result["lp"]
        if lp is None:
            shown = "has no optimum"
        elif isinstance(lp, str):
            shown = lp
        else:
            shown = f"bound {lp:,.1f}"
        print(f"bench: {name}: root LP {shown}", flush=True)

    # solve with the model's own limits
    solve_started = time.perf_counter()
    solved = shim(model_path, solution_path)
    result["wall"] = time.perf_counter() - solve_started
    try:
        result["stages"] = stage_records(solved, solution_path)
    except (OSError, ValueError, KeyError, TypeError) as error:
        result["failures"].append(f"cannot read {solution_path} ({error})")
    if solved.returncode != 0:
        result["log"] += stderr_lines(solved.stderr)
        if not any(stage["status"] != "OPTIMAL" for stage in result["stages"]):
            result["failures"].append(f"solve.py exited {solved.returncode}")

    # try one unit fewer, except on a test circuit drawn taller than it needs
    if name in FOLDERS:
        result["fewer"], failures, log = "not asked (a test circuit, tall on purpose)", [], []
    else:
        result["fewer"], failures, log = one_fewer(
            crate, case_path, result["units"], folder / f"units_{result['units'] - 1}"
        )
    result["failures"] += failures
    result["log"] += log
    return finish()


def number(value):
    return "" if value is None else f"{value:,}"


def stage_cell(stage):
    if stage is None:
        return "not run"
    text = stage["status"]
    if stage["objective"] is not None:
        text += f" {stage['objective']:,}"
    if stage["conflicts"] is not None:
        text += f" / {stage['conflicts']:,}"
    if stage.get("work") is not None:
        text += f" / {stage['work']:,}"
    return text


def table(results):
    stage_names = []
    for result in results:
        for stage in result["stages"]:
            if stage["name"] not in stage_names:
                stage_names.append(stage["name"])
    header = [
        "Case",
        "Units",
        "Fingers",
        "Placement",
        "Nets",
        "Variables",
        "Constraints",
        "Root LP bound",
        *stage_names,
        "Wall (s)",
        "One unit fewer",
    ]
    rows = [header, ["---"] * len(header)]
    for result in sorted(results, key=case_order):
        stages = {stage["name"]: stage for stage in result["stages"]}
        lp = result["lp"]
        wall = result["wall"]
        rows.append(
            [
                result["case"],
                number(result["units"]),
                number(result["fingers"]),
                result["placement"] or "",
                number(result["nets"]),
                number(result["variables"]),
                number(result["constraints"]),
                "" if lp is None else lp if isinstance(lp, str) else f"{lp:,.1f}",
                *(stage_cell(stages.get(name)) for name in stage_names),
                "" if wall is None else f"{wall:.1f}",
                result["fewer"],
            ]
        )
    return "".join("| " + " | ".join(row) + " |\n" for row in rows)


def positive_integer(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive integer")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="bench", description="Solve the switchslice bench cases."
    )
    parser.add_argument("--cases", nargs="+", choices=CASES, metavar="NAME")
    parser.add_argument(
        "--jobs", type=positive_integer, default=os.cpu_count() or 1, metavar="N"
    )
    parser.add_argument(
        "--crate", type=pathlib.Path, default=ROOT / "target" / "release" / "switchslice"
    )
    parser.add_argument(
        "--report", type=pathlib.Path, default=ROOT / "reports" / "solver.md"
    )
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "bench")
    arguments = parser.parse_args(argv)
    names = [name for name in CASES if name in (arguments.cases or CASES)]
    crate = arguments.crate.resolve()
    if not os.access(crate, os.X_OK):
        print(f"bench: {arguments.crate}: no switchslice program here", file=sys.stderr)
        return 2
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    # run the cases, one solver process each
    print(f"bench: {', '.join(names)} with {arguments.jobs} jobs", flush=True)
    results = []
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(
        max_workers=min(arguments.jobs, len(names)), mp_context=context
    ) as pool:
        pending = {pool.submit(run_case, name, crate, out): name for name in names}
        for future in concurrent.futures.as_completed(pending):
            try:
                result = future.result()
            except Exception as error:
                result = blank_result(pending[future])
                result["failures"].append(f"bench worker stopped ({error!r})")
            results.append(result)
            for line in result["log"]:
                print(line, flush=True)
            if result["elapsed"] is None:
                print(f"bench: {result['case']} stopped", flush=True)
            else:
                print(f"bench: {result['case']} done in {result['elapsed']:.1f} s", flush=True)

    # print and keep the table
    text = table(results)
    print()
    print(text, end="")
    print()
    (out / "solver.md").write_text(text, encoding="utf-8")

    # judge against the committed figure
    committed = None
    report_problem = None
    try:
        committed = committed_total(arguments.report.read_text(encoding="utf-8"))
    except OSError as error:
        report_problem = f"cannot read ({error.strerror or error})"
    except (ReportError, UnicodeDecodeError) as error:
        report_problem = str(error)
    total, problems = judge(results, committed)
    if committed is None:
        print(f"bench: total conflicts {total:,} (no committed figure)")
        problems.append(f"bench: {arguments.report}: {report_problem}")
    else:
        print(f"bench: total conflicts {total:,} (committed figure {committed:,})")
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
