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

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE_FOLDER = ROOT / "tests" / "cases"

# Circuits with free placement, then the two-unit test circuits whose fingers are fixed by hints.
CASES = ("inv_2", "mux2p_1", "xor2x_1", "booth_sel_1", "twounit_inv", "twounit_buf")
FOLDERS = {"twounit_inv": "slices", "twounit_buf": "slices"}
STAGES = ("length", "balance")

FIGURE = "Total conflict count: N"
FIGURE_LINE = re.compile(r"Total conflict count: (\d{1,3}(?:,\d{3})+|\d+)")
FIGURE_LIKE = re.compile(r"^\W*total conflict count\b", re.IGNORECASE)
RUN_LINE = re.compile(
    r"^switchslice: \S+: placement (\d+) \(bound (-?\d+)\) (\S+) within (-?\d+): "
    r"(\w+) (-?\d+|-) in (\d+) conflicts, work (\d+)$"
)
STAGE_TOTAL = re.compile(
    r"^switchslice: \S+: stage (\S+) over (\d+) runs, (\d+) conflicts, work (\d+) of (\d+)$"
)
LIMIT_SPENT = re.compile(r"\bstage (\S+) spent its work limit \d+ over \d+ runs without a proof$")
STAGE_ENDED = re.compile(
    r"\bstage (\S+) (?:of a placement that reached length -?\d+ )?ended (\w+)$"
)
TOO_FEW_UNITS = "cannot hold the fingers"
UNROUTABLE = "no placement of the fingers can be routed"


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


def case_figures(case):
    if type(case["name"]) is not str or not case["name"]:
        raise ValueError(f"name {case['name']!r} is not a cell name")
    if type(case["units"]) is not int or case["units"] < 1:
        raise ValueError(f"units {case['units']!r} is not a positive count")
    nets = set()
    for device in case["devices"]:
        for terminal in ("drain", "gate", "source"):
            if device.get(terminal) is not None:
                nets.add(device[terminal])
    return {
        "cell": case["name"],
        "units": case["units"],
        "fingers": len(case["devices"]),
        "placement": "fixed" if len(case.get("hints", [])) == len(case["devices"]) else "free",
        "nets": len(nets),
    }


def crate_case(crate, case_path, folder, units=None):
    command = [crate, "case", case_path, "--out", folder]
    if units is not None:
        command += ["--units", units]
    command = [str(part) for part in command]

    # The shim runs under the bench's own Python unless the caller names one.
    environment = dict(os.environ)
    environment.setdefault("SWITCHSLICE_PYTHON", sys.executable)

    # Pass each progress line on as it comes, because one search can run for minutes.
    # The crate's messages go to a file, so a full pipe never stalls it.
    lines = []
    with tempfile.TemporaryFile("w+", encoding="utf-8") as messages:
        with subprocess.Popen(
            command, stdout=subprocess.PIPE, stderr=messages, text=True, env=environment
        ) as process:
            for line in process.stdout:
                lines.append(line)
                print(f"bench: {line}", end="", flush=True)
        messages.seek(0)
        stderr = messages.read()
    return subprocess.CompletedProcess(command, process.returncode, "".join(lines), stderr)


def stderr_lines(text):
    return [line for line in text.splitlines() if line.strip()]


def progress_runs(stdout):
    runs = []
    for line in stdout.splitlines():
        match = RUN_LINE.match(line)
        if match:
            placement, bound, stage, within, status, objective, conflicts, work = match.groups()
            runs.append(
                {
                    "placement": int(placement),
                    "bound": int(bound),
                    "stage": stage,
                    "within": int(within),
                    "status": status,
                    "objective": None if objective == "-" else int(objective),
                    "conflicts": int(conflicts),
                    "work": int(work),
                }
            )
    return runs


def failing_stage(stderr, runs):
    for line in stderr.splitlines():
        match = LIMIT_SPENT.search(line)
        if match:
            return match.group(1), "LIMIT"
    if UNROUTABLE in stderr:
        return "length", "INFEASIBLE"
    for line in stderr.splitlines():
        match = STAGE_ENDED.search(line)
        if match:
            return match.groups()

    # otherwise the stage the search had reached
    reached = runs[-1]["stage"] if runs else STAGES[0]
    return reached, "ERROR"


def summed_stages(runs, failing, status):
    # A balance run's line gives only its balance stage, so the length figures
    # summed here also leave out the length stage of every balance run.
    named = {run["stage"] for run in runs} | {failing}
    order = list(STAGES) + sorted(named - set(STAGES))
    records = []
    for name in order:
        own = [run for run in runs if run["stage"] == name]

        # Stages run in order, so one with runs before the failing stage
        # finished, and one with runs after it was cut short.
        if name == failing:
            stage_status = status
        elif own and order.index(name) < order.index(failing):
            stage_status = "OPTIMAL"
        elif own:
            stage_status = "STOPPED"
        else:
            continue
        optima = [run["objective"] for run in own if run["status"] == "OPTIMAL"]
        records.append(
            {
                "name": name,
                "status": stage_status,
                "objective": min(optima) if stage_status == "OPTIMAL" and optima else None,
                "runs": len(own),
                "conflicts": sum(run["conflicts"] for run in own),
                "work": sum(run["work"] for run in own),
            }
        )
    return records


def whole(value, what):
    if type(value) is not int:
        raise ValueError(f"{what} {value!r} is not an integer")
    return value


def read_search(path, stdout, cell, units):
    with open(path, encoding="utf-8") as file:
        record = json.load(file)
    if not isinstance(record, dict):
        raise ValueError("the record is not an object")
    if record["cell"] != cell or record["units"] != units:
        raise ValueError(
            f"the record is of {record['cell']!r} at {record['units']!r} units, "
            f"not {cell!r} at {units!r}"
        )
    if not isinstance(record["placements"], list) or not record["placements"]:
        raise ValueError("placements is not a list of placements")
    if not isinstance(record["runs"], list):
        raise ValueError("runs is not a list")

    # stage totals as printed
    totals = {}
    for line in stdout.splitlines():
        match = STAGE_TOTAL.match(line)
        if match:
            totals[match.group(1)] = [int(figure) for figure in match.groups()[1:]]

    # each stage as written
    stages = {stage["name"]: stage for stage in record["stages"]}
    records = []
    for name in STAGES:
        if name not in stages:
            raise ValueError(f"has no stage {name}")
        stage = stages[name]
        figures = [
            whole(stage[key], f"stage {name} {key}")
            for key in ("runs", "conflicts", "work", "limit")
        ]
        if totals.get(name) != figures:
            raise ValueError(
                f"stage {name} runs, conflicts, work and limit {figures} differ "
                f"from the printed {totals.get(name, 'nothing')}"
            )
        records.append(
            {
                "name": name,
                "status": "OPTIMAL",
                "objective": whole(record[name], name),
                "runs": figures[0],
                "conflicts": figures[1],
                "work": figures[2],
            }
        )
    return {
        "placements": len(record["placements"]),
        "root_bound": whole(record["root_bound"], "root_bound"),
        "stages": records,
    }


def read_model(path):
    with open(path, encoding="utf-8") as file:
        model = json.load(file)
    if not isinstance(model["variables"], list) or not isinstance(model["constraints"], list):
        raise ValueError("variables and constraints are not lists")
    return {"variables": len(model["variables"]), "constraints": len(model["constraints"])}


def one_fewer(crate, case_path, units, folder):
    if units <= 1:
        return "none (one unit)", [], []
    fewer = units - 1
    tried = f"{fewer} unit{'s' if fewer > 1 else ''}"

    # The crate takes no work limit, so this run is bounded by the case file's
    # budget, which is sized for the full height.
    result = crate_case(crate, case_path, folder, fewer)
    if result.returncode == 0:
        return "error", [f"{tried} solved OPTIMAL, so {units} units is not the minimum"], []
    if result.returncode == 1 and TOO_FEW_UNITS in result.stderr:
        return "ruled out by finger count", [], []
    if result.returncode == 1 and UNROUTABLE in result.stderr:
        runs = progress_runs(result.stdout)
        placements = len({run["placement"] for run in runs})
        return f"INFEASIBLE, {placements:,} placements in {len(runs):,} runs", [], []
    failure = f"switchslice case --units {fewer} exited {result.returncode}"
    return "error", [failure], stderr_lines(result.stderr)


def blank_result(name):
    return {
        "case": name,
        "units": None,
        "fingers": None,
        "placement": None,
        "nets": None,
        "placements": None,
        "root_bound": None,
        "variables": None,
        "constraints": None,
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
            figures = case_figures(json.load(file))
    except (OSError, ValueError, KeyError, TypeError) as error:
        result["failures"].append(f"cannot read {case_path} ({error})")
        return finish()
    cell = figures.pop("cell")
    result.update(figures)

    # clear the last run's records
    search_path = folder / "search" / f"{cell}.json"
    model_path = folder / "model" / f"{cell}.json"
    for path in (search_path, model_path, folder / "solution" / f"{cell}.json"):
        path.unlink(missing_ok=True)

    # search the placements
    search_started = time.perf_counter()
    searched = crate_case(crate, case_path, folder)
    result["wall"] = time.perf_counter() - search_started
    if searched.returncode == 0:
        try:
            record = read_search(search_path, searched.stdout, cell, result["units"])
            record.update(read_model(model_path))
        except (OSError, ValueError, KeyError, TypeError) as error:
            result["failures"].append(
                f"switchslice case exited 0 without a readable record ({error})"
            )
        else:
            result.update(record)
    else:
        runs = progress_runs(searched.stdout)
        failing, status = failing_stage(searched.stderr, runs)
        result["stages"] = summed_stages(runs, failing, status)
        if runs:
            result["root_bound"] = min(run["bound"] for run in runs)
        result["failures"].append(
            f"switchslice case exited {searched.returncode}; its stage figures are "
            "summed from the progress lines, without the run that did not finish"
        )
        result["log"] += stderr_lines(searched.stderr)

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


def stage_cell(stage, result):
    if stage is None:
        return "no figures" if result["failures"] and not result["stages"] else "not run"
    text = stage["status"]
    if stage["objective"] is not None:
        text += f" {stage['objective']:,}"
    return text + f" / {stage['runs']:,} / {stage['conflicts']:,} / {stage['work']:,}"


def table(results):
    stage_names = list(STAGES)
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
        "Placements listed",
        "Root bound",
        "Variables",
        "Constraints",
        *stage_names,
        "Wall (s)",
        "One unit fewer",
    ]
    rows = [header, ["---"] * len(header)]
    for result in sorted(results, key=case_order):
        stages = {stage["name"]: stage for stage in result["stages"]}
        wall = result["wall"]
        rows.append(
            [
                result["case"],
                number(result["units"]),
                number(result["fingers"]),
                result["placement"] or "",
                number(result["nets"]),
                number(result["placements"]),
                number(result["root_bound"]),
                number(result["variables"]),
                number(result["constraints"]),
                *(stage_cell(stages.get(name), result) for name in stage_names),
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
        prog="bench", description="Lay out the switchslice bench cases."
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

    # run the cases, one crate process each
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
