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
sys.path.insert(0, str(ROOT / "benches"))
import pending  # noqa: E402
CASE_FOLDER = ROOT / "tests" / "cases"
PENDING = ROOT / "signoff" / "pending"

# Cells built from unit models, then the circuits searched with free placement
LIBRARY = ("inv_2", "mux2p_1", "xor2x_1", "booth_sel_1")
TEST_CIRCUITS = ("twounit_inv", "twounit_buf")
# cells with no whole-cell gap to solve: one unit, or three, whose gap is not proved
NO_GAP = ("inv_2", "booth_sel_1")
FREE = ("inv_2", "mux2p_1", "xor2x_1", "booth_sel_1")
CASES = tuple(f"cell:{name}" for name in LIBRARY + TEST_CIRCUITS) + tuple(
    f"free:{name}" for name in FREE
)
STAGES = ("length", "balance")

MISS_KEY = "switchslice:miss:"
MISS_KINDS = ("bench_", "gap_")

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
UNIT_HEAD = re.compile(
    r"^switchslice: (\S+): unit (\d+): (\d+) fingers, (\d+) nets, (\d+) variables, "
    r"(\d+) constraints, root bound (-?\d+)$"
)
UNIT_STAGE = re.compile(
    r"^switchslice: (\S+): unit (\d+): stage (\S+) (\w+) (-?\d+) in (\d+) conflicts, "
    r"work (\d+) of (\d+)$"
)
UNIT_SOLVED = re.compile(r"^switchslice: (\S+): unit (\d+): solved in (\d+(?:\.\d+)?) s$")
UNIT_FAILED = re.compile(r"^switchslice: (\S+): unit (\d+): (.*)$")
WHOLE_LINE = re.compile(
    r"^switchslice: (\S+): whole cell: stage (\S+) (\w+) (-?\d+) in (\d+) conflicts, "
    r"work (\d+) of (\d+), (\d+(?:\.\d+)?) s$"
)
WHOLE_FAILED = re.compile(r"^switchslice: (\S+): whole cell: (.*)$")
GAP_LINE = re.compile(
    r"^switchslice: (\S+): unit models (-?\d+) against the whole cell's (-?\d+), gap (-?\d+)$"
)
PROVED = re.compile(r"\bstage (\S+) ended (INFEASIBLE) after (\d+) conflicts, work (\d+)$")
GAP_FIGURES = (
    "units",
    "whole_length",
    "whole_conflicts",
    "whole_work",
    "whole_variables",
    "whole_constraints",
    "unit_length",
    "gap",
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


def read_misses(path=PENDING):
    return pending.read_misses(path, (MISS_KEY + kind for kind in MISS_KINDS))


def case_order(result):
    name = result["case"]
    return (CASES.index(name) if name in CASES else len(CASES), name)


def stage_places(result):
    case = result["case"]
    for stage in result["stages"]:
        yield case, stage
    for unit in result["unit_models"]:
        for stage in unit["stages"]:
            yield f"{case}: unit {unit['unit']}", stage
    if result["gap"] is not None and result["gap"]["stage"] is not None:
        yield f"{case}: whole cell", result["gap"]["stage"]


def case_key(result):
    kind, _, name = result["case"].partition(":")
    return f"{MISS_KEY}bench_{name}" if kind == "free" else None


def judge(results, committed, misses=None):
    misses = misses or {}
    total = 0
    problems = []
    notes = []
    for result in sorted(results, key=case_order):
        case = result["case"]
        own = [f"bench: {case}: {failure}" for failure in result["failures"]]
        for place, stage in stage_places(result):
            total += stage["conflicts"] or 0
            if stage["status"] != "OPTIMAL":
                own.append(f"bench: {place}: stage {stage['name']} ended {stage['status']}")

        # A free case's failure passes only under its own pending row.
        key = case_key(result)
        if own and key in misses:
            notes += [f"{line} (listed miss {key}: {misses[key]})" for line in own]
        else:
            problems += own
            if key in misses:
                notes.append(f"bench: {case}: pending row {key} lists a miss that did not occur")

        # the gap between the unit models and the whole cell
        gap = result["gap"]
        if gap is None or gap["gap"] is None:
            continue
        key = f"{MISS_KEY}gap_{result['cell']}"
        if gap["gap"] != 0:
            line = f"bench: {case}: gap {gap['gap']:,} between the unit models and the whole cell"
            if key in misses:
                notes.append(f"{line} (listed miss {key}: {misses[key]})")
            else:
                problems.append(f"{line} (no pending row {key})")
        elif key in misses:
            notes.append(f"bench: {case}: pending row {key} lists a gap, and the gap is 0")
        if gap["crossings_equal"] is False:
            notes.append(f"bench: {case}: the whole cell's crossings differ from the plan's")
    if committed is not None and total > committed:
        problems.append(
            f"bench: total conflicts {total:,} exceed the committed figure {committed:,}"
        )
    return total, problems, notes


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
    options = [] if units is None else ["--units", units]
    return crate_run(crate, ["case", case_path], folder, options)


def crate_run(crate, words, folder, options=()):
    command = [str(part) for part in [crate, *words, "--out", folder, *options]]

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


def blank_unit(unit):
    return {
        "unit": unit,
        "fingers": None,
        "nets": None,
        "variables": None,
        "constraints": None,
        "root_bound": None,
        "stages": [],
        "wall": None,
    }


def blank_gap():
    return {
        "units": None,
        "variables": None,
        "constraints": None,
        "stage": None,
        "wall": None,
        "unit_length": None,
        "gap": None,
        "crossings_equal": None,
    }


def printed_figures(stdout, cell):
    units = {}
    whole_cell = {"stage": None, "wall": None, "sums": None}
    problems = []
    for line in stdout.splitlines():
        if not line.startswith(f"switchslice: {cell}: "):
            continue

        # the whole cell and the gap
        if line.startswith(f"switchslice: {cell}: whole cell: "):
            match = WHOLE_LINE.match(line)
            if match is None:
                problems.append(f"cannot read the line {line!r}")
            elif whole_cell["stage"] is not None:
                problems.append("the whole cell's stage is printed twice")
            else:
                name, status, *figures, wall = match.groups()[1:]
                objective, conflicts, work, limit = (int(figure) for figure in figures)
                whole_cell["stage"] = {
                    "name": name,
                    "status": status,
                    "objective": objective,
                    "conflicts": conflicts,
                    "work": work,
                    "limit": limit,
                }
                whole_cell["wall"] = float(wall)
            continue
        match = GAP_LINE.match(line)
        if match:
            whole_cell["sums"] = [int(figure) for figure in match.groups()[1:]]
            continue

        # each unit model: its size, its stages, then its time
        if not re.match(rf"switchslice: {re.escape(cell)}: unit \d+: ", line):
            continue
        head, stage, solved = (
            pattern.match(line) for pattern in (UNIT_HEAD, UNIT_STAGE, UNIT_SOLVED)
        )
        match = head or stage or solved
        if match is None:
            problems.append(f"cannot read the line {line!r}")
            continue
        unit = int(match.group(2))
        if head:
            if unit in units:
                problems.append(f"unit {unit} is printed twice")
                continue
            units[unit] = blank_unit(unit)
            for key, figure in zip(
                ("fingers", "nets", "variables", "constraints", "root_bound"), head.groups()[2:]
            ):
                units[unit][key] = int(figure)
        elif unit not in units or units[unit]["wall"] is not None:
            problems.append(f"the line {line!r} is out of order")
        elif stage:
            name, status, *figures = stage.groups()[2:]
            objective, conflicts, work, limit = (int(figure) for figure in figures)
            units[unit]["stages"].append(
                {
                    "name": name,
                    "status": status,
                    "objective": objective,
                    "conflicts": conflicts,
                    "work": work,
                    "limit": limit,
                }
            )
        else:
            units[unit]["wall"] = float(solved.group(3))
    for unit in sorted(units):
        if not units[unit]["stages"]:
            problems.append(f"unit {unit} has no stage line")
        if units[unit]["wall"] is None:
            problems.append(f"unit {unit} has no line 'solved in T s'")
    return units, whole_cell, problems


def failed_stage(words):
    proved = PROVED.search(words)
    if proved:
        name, status, conflicts, work = proved.groups()
        conflicts, work = int(conflicts), int(work)
    else:
        ended = STAGE_ENDED.search(words)
        if ended is None:
            return None
        (name, status), conflicts, work = ended.groups(), None, None
    return {
        "name": name,
        "status": status,
        "objective": None,
        "conflicts": conflicts,
        "work": work,
        "limit": None,
    }


def failed_stages(stderr, cell):
    units = {}
    whole_cell = None
    for line in stderr.splitlines():
        unit = UNIT_FAILED.match(line)
        if unit and unit.group(1) == cell:
            units[int(unit.group(2))] = failed_stage(unit.group(3))
        whole = WHOLE_FAILED.match(line)
        if whole and whole.group(1) == cell:
            whole_cell = failed_stage(whole.group(2))
    return units, whole_cell


def read_stage(stage, where):
    if not isinstance(stage, dict):
        raise ValueError(f"{where} holds {stage!r}, not a stage")
    if type(stage["name"]) is not str or type(stage["status"]) is not str:
        raise ValueError(f"{where} holds a stage without a name and a status")
    figures = {
        key: whole(stage[key], f"{where} stage {stage['name']} {key}")
        for key in ("objective", "conflicts", "work", "limit")
    }
    return {"name": stage["name"], "status": stage["status"], **figures}


def read_record(path, cell, printed):
    with open(path, encoding="utf-8") as file:
        record = json.load(file)
    if not isinstance(record, dict):
        raise ValueError("the record is not an object")
    if record["cell"] != cell:
        raise ValueError(f"the record is of {record['cell']!r}, not {cell!r}")
    units = whole(record["units"], "units")
    if units < 1:
        raise ValueError(f"units {units} is not a positive count")
    if not isinstance(record["unit_models"], list):
        raise ValueError("unit_models is not a list")

    # each unit model as written
    read = {}
    for model in record["unit_models"]:
        if not isinstance(model, dict):
            raise ValueError(f"unit_models holds {model!r}, not a unit model")
        unit = whole(model["unit"], "unit")
        where = f"unit {unit}"
        if unit in read:
            raise ValueError(f"{where} is listed twice")
        if model["model"] != f"{cell}-u{unit}":
            raise ValueError(f"{where} is named {model['model']!r}")
        if not isinstance(model["stages"], list) or not model["stages"]:
            raise ValueError(f"{where} stages is not a list of stages")
        read[unit] = blank_unit(unit)
        for key in ("fingers", "nets", "variables", "constraints", "root_bound"):
            read[unit][key] = whole(model[key], f"{where} {key}")
        read[unit]["stages"] = [read_stage(stage, where) for stage in model["stages"]]
    if sorted(read) != list(range(units)):
        raise ValueError(f"the record lists units {sorted(read)} of {units}")

    # against the printed figures
    if sorted(printed) != sorted(read):
        raise ValueError(f"units {sorted(printed)} are printed, units {sorted(read)} written")
    for unit, figures in read.items():
        for key in figures:
            if key != "wall" and figures[key] != printed[unit][key]:
                raise ValueError(
                    f"unit {unit} {key} {figures[key]!r} differs from the printed "
                    f"{printed[unit][key]!r}"
                )
        figures["wall"] = printed[unit]["wall"]
    return [read[unit] for unit in sorted(read)]


def crossing_set(crossings, what):
    if not isinstance(crossings, list):
        raise ValueError(f"{what} is not a list")
    found = set()
    for crossing in crossings:
        if not isinstance(crossing, dict) or type(crossing["net"]) is not str:
            raise ValueError(f"{what} holds {crossing!r}, not a crossing")
        if crossing["layer"] not in ("li1", "met1"):
            raise ValueError(f"{what} holds a crossing on layer {crossing['layer']!r}")
        source = crossing.get("from")
        found.add(
            (
                crossing["net"],
                whole(crossing["edge"], f"{what} edge"),
                whole(crossing["track"], f"{what} track"),
                crossing["layer"],
                None if source is None else whole(source, f"{what} from"),
            )
        )
    return found


def read_gap(path, cell, units, whole_cell):
    with open(path, encoding="utf-8") as file:
        record = json.load(file)
    if not isinstance(record, dict):
        raise ValueError("the record is not an object")
    if record["cell"] != cell:
        raise ValueError(f"the record is of {record['cell']!r}, not {cell!r}")
    figures = {key: whole(record[key], key) for key in GAP_FIGURES}
    whole_crossings = crossing_set(record["whole_crossings"], "whole_crossings")
    plan_crossings = crossing_set(record["plan_crossings"], "plan_crossings")
    if figures["gap"] != figures["unit_length"] - figures["whole_length"]:
        raise ValueError(
            f"gap {figures['gap']} is not unit_length {figures['unit_length']} "
            f"less whole_length {figures['whole_length']}"
        )

    # against the printed figures
    if sorted(units) != list(range(figures["units"])):
        raise ValueError(f"units {sorted(units)} are printed of {figures['units']}")
    stage = whole_cell["stage"]
    if stage is None:
        raise ValueError("no line of the whole cell's stage is printed")
    written = [figures[key] for key in ("whole_length", "whole_conflicts", "whole_work")]
    shown = [stage[key] for key in ("objective", "conflicts", "work")]
    if written != shown:
        raise ValueError(
            f"the whole cell's length, conflicts and work {written} differ from the printed {shown}"
        )
    written = [figures[key] for key in ("unit_length", "whole_length", "gap")]
    if whole_cell["sums"] != written:
        raise ValueError(
            f"unit_length, whole_length and gap {written} differ from the printed "
            f"{whole_cell['sums'] or 'nothing'}"
        )
    return {
        "units": figures["units"],
        "variables": figures["whole_variables"],
        "constraints": figures["whole_constraints"],
        "stage": stage,
        "wall": whole_cell["wall"],
        "unit_length": figures["unit_length"],
        "gap": figures["gap"],
        "crossings_equal": whole_crossings == plan_crossings,
    }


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
        "cell": name.partition(":")[2] if name.startswith("cell:") else None,
        "unit_models": [],
        "gap": None,
        "wall": None,
        "fewer": "",
        "failures": [],
        "log": [],
        "elapsed": None,
    }


def run_case(name, crate, out):
    started = time.perf_counter()
    case_path = CASE_FOLDER / "bench" / f"{name}.json"
    folder = out / "free" / name
    result = blank_result(f"free:{name}")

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

    # try one unit fewer
    result["fewer"], failures, log = one_fewer(
        crate, case_path, result["units"], folder / f"units_{result['units'] - 1}"
    )
    result["failures"] += failures
    result["log"] += log
    return finish()


def cell_words(name):
    if name in NO_GAP:
        return ["cell", name]
    if name in TEST_CIRCUITS:
        return ["gap", "--case", CASE_FOLDER / "slices" / f"{name}.json"]
    return ["gap", name]


def run_cell(name, crate, out):
    started = time.perf_counter()
    folder = out / "cell" / name
    result = blank_result(f"cell:{name}")
    words = cell_words(name)
    verb = words[0]

    # clear the last run's record
    record_path = folder / ("record" if verb == "cell" else "gap") / f"{name}.json"
    record_path.unlink(missing_ok=True)

    # Solve the unit models; a gap run solves the whole cell first and writes no record of its units.
    ran = crate_run(crate, words, folder)
    result["wall"] = time.perf_counter() - started
    units, whole_cell, problems = printed_figures(ran.stdout, name)
    result["failures"] += problems
    if ran.returncode == 0:
        try:
            if verb == "cell":
                for unit in read_record(record_path, name, units):
                    units[unit["unit"]] = unit
            else:
                result["gap"] = read_gap(record_path, name, units, whole_cell)
        except (OSError, ValueError, KeyError, TypeError) as error:
            result["failures"].append(
                f"switchslice {verb} exited 0 without a readable record ({error})"
            )
    else:
        failed_units, failed_whole = failed_stages(ran.stderr, name)
        for unit, stage in failed_units.items():
            entry = units.setdefault(unit, blank_unit(unit))
            if stage is not None:
                entry["stages"].append(stage)
        result["failures"].append(f"switchslice {verb} exited {ran.returncode}")
        result["log"] += stderr_lines(ran.stderr)
        if failed_whole is not None:
            whole_cell["stage"] = failed_whole

    # keep the whole cell's printed figures when its record is missing
    if result["gap"] is None and verb == "gap" and whole_cell["stage"] is not None:
        result["gap"] = dict(blank_gap(), stage=whole_cell["stage"], wall=whole_cell["wall"])
    result["unit_models"] = [units[unit] for unit in sorted(units)]
    result["elapsed"] = time.perf_counter() - started
    return result


def run_row(name, crate, out):
    kind, _, case = name.partition(":")
    return run_case(case, crate, out) if kind == "free" else run_cell(case, crate, out)


def number(value):
    return "" if value is None else f"{value:,}"


def stage_cell(stage, result):
    if stage is None:
        return "no figures" if result["failures"] and not result["stages"] else "not run"
    text = stage["status"]
    if stage["objective"] is not None:
        text += f" {stage['objective']:,}"
    return text + f" / {stage['runs']:,} / {stage['conflicts']:,} / {stage['work']:,}"


def markdown(rows):
    rows = [rows[0], ["---"] * len(rows[0]), *rows[1:]]
    return "".join("| " + " | ".join(row) + " |\n" for row in rows)


def seconds(wall):
    return "" if wall is None else f"{wall:.1f}"


def kind_of(result):
    return result["case"].partition(":")[0]


def names_of(stages):
    names = list(STAGES)
    for stage in stages:
        if stage["name"] not in names:
            names.append(stage["name"])
    return names


def unit_stage_cell(name, unit, names):
    stages = {stage["name"]: stage for stage in unit["stages"]}
    stage = stages.get(name)
    if stage is None:
        if unit["wall"] is not None:
            return "none"
        reached = [names.index(other) for other in stages]
        return "not run" if reached and names.index(name) > min(reached) else "no figures"
    text = stage["status"]
    if stage["objective"] is not None:
        text += f" {stage['objective']:,}"
    if stage["conflicts"] is not None:
        text += f" / {stage['conflicts']:,} / {stage['work']:,}"
    return text


def unit_table(results):
    results = sorted((result for result in results if kind_of(result) == "cell"), key=case_order)
    if not results:
        return ""
    names = names_of(
        stage for result in results for unit in result["unit_models"] for stage in unit["stages"]
    )
    header = [
        "Cell",
        "Unit",
        "Fingers",
        "Nets",
        "Variables",
        "Constraints",
        "Root bound",
        *names,
        "Wall (s)",
    ]
    rows = [header]
    for result in results:
        if not result["unit_models"]:
            rows.append([result["cell"], *[""] * 6, *["no figures"] * len(names), ""])
        for unit in result["unit_models"]:
            rows.append(
                [
                    result["cell"],
                    str(unit["unit"]),
                    *(
                        number(unit[key])
                        for key in ("fingers", "nets", "variables", "constraints", "root_bound")
                    ),
                    *(unit_stage_cell(name, unit, names) for name in names),
                    seconds(unit["wall"]),
                ]
            )
    return markdown(rows)


def gap_table(results):
    results = sorted(
        (
            result
            for result in results
            if kind_of(result) == "cell" and result["cell"] not in NO_GAP
        ),
        key=case_order,
    )
    if not results:
        return ""
    header = [
        "Cell",
        "Units",
        "Variables",
        "Constraints",
        "Whole cell",
        "Conflicts",
        "Work",
        "Wall (s)",
        "Unit models",
        "Gap",
        "Crossings as planned",
    ]
    rows = [header]
    for result in results:
        gap = result["gap"] or blank_gap()
        stage = gap["stage"] or {"status": "", "objective": None, "conflicts": None, "work": None}
        whole_cell = stage["status"]
        if stage["objective"] is not None:
            whole_cell += f" {stage['objective']:,}"
        equal = gap["crossings_equal"]
        rows.append(
            [
                result["cell"],
                number(gap["units"]),
                number(gap["variables"]),
                number(gap["constraints"]),
                whole_cell,
                number(stage["conflicts"]),
                number(stage["work"]),
                seconds(gap["wall"]),
                number(gap["unit_length"]),
                number(gap["gap"]),
                "" if equal is None else ("yes" if equal else "no"),
            ]
        )
    return markdown(rows)


def table(results):
    results = [result for result in results if kind_of(result) == "free"]
    if not results:
        return ""
    stage_names = names_of(stage for result in results for stage in result["stages"])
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
    rows = [header]
    for result in sorted(results, key=case_order):
        stages = {stage["name"]: stage for stage in result["stages"]}
        rows.append(
            [
                result["case"].partition(":")[2],
                number(result["units"]),
                number(result["fingers"]),
                result["placement"] or "",
                number(result["nets"]),
                number(result["placements"]),
                number(result["root_bound"]),
                number(result["variables"]),
                number(result["constraints"]),
                *(stage_cell(stages.get(name), result) for name in stage_names),
                seconds(result["wall"]),
                result["fewer"],
            ]
        )
    return markdown(rows)


def tables(results, total):
    parts = [unit_table(results), gap_table(results), table(results)]
    return "\n".join(part for part in parts if part) + f"\nTotal conflict count: {total:,}\n"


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
        prog="bench",
        description=(
            "Lay out the switchslice bench: the library cells and two-unit test circuits "
            "from unit models, and the free-placement cases by the placement search."
        ),
    )
    parser.add_argument(
        "--cases",
        nargs="+",
        choices=CASES,
        metavar="NAME",
        help=(
            "rows to run, all by default: cell:NAME builds a library cell or test circuit "
            "from unit models (with the whole cell's gap when it has two units), free:NAME "
            f"searches a case of tests/cases/bench; one of {', '.join(CASES)}"
        ),
    )
    parser.add_argument(
        "--jobs",
        type=positive_integer,
        default=os.cpu_count() or 1,
        metavar="N",
        help="rows run at once, each crate call on one thread",
    )
    parser.add_argument(
        "--crate", type=pathlib.Path, default=ROOT / "target" / "release" / "switchslice"
    )
    parser.add_argument(
        "--report",
        type=pathlib.Path,
        default=ROOT / "reports" / "solver.md",
        help="report that holds the committed total conflict count",
    )
    parser.add_argument(
        "--pending",
        type=pathlib.Path,
        default=PENDING,
        help=f"pending list whose {MISS_KEY}bench_CASE and {MISS_KEY}gap_CELL rows list misses",
    )
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "bench")
    arguments = parser.parse_args(argv)
    names = [name for name in CASES if name in (arguments.cases or CASES)]
    crate = arguments.crate.resolve()
    if not os.access(crate, os.X_OK):
        print(f"bench: {arguments.crate}: no switchslice program here", file=sys.stderr)
        return 2

    # read the listed misses before any run
    try:
        misses = read_misses(arguments.pending)
    except ValueError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    print(f"bench: {len(misses)} listed misses in {arguments.pending}", flush=True)
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    # run the rows, one crate process each
    print(f"bench: {', '.join(names)} with {arguments.jobs} jobs", flush=True)
    results = []
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(
        max_workers=min(arguments.jobs, len(names)), mp_context=context
    ) as pool:
        running = {pool.submit(run_row, name, crate, out): name for name in names}
        for future in concurrent.futures.as_completed(running):
            try:
                result = future.result()
            except Exception as error:
                result = blank_result(running[future])
                result["failures"].append(f"bench worker stopped ({error!r})")
            results.append(result)
            for line in result["log"]:
                print(line, flush=True)
            if result["elapsed"] is None:
                print(f"bench: {result['case']} stopped", flush=True)
            else:
                print(f"bench: {result['case']} done in {result['elapsed']:.1f} s", flush=True)

    # judge against the committed figure and the listed misses
    committed = None
    report_problem = None
    try:
        committed = committed_total(arguments.report.read_text(encoding="utf-8"))
    except OSError as error:
        report_problem = f"cannot read ({error.strerror or error})"
    except (ReportError, UnicodeDecodeError) as error:
        report_problem = str(error)
    total, problems, notes = judge(results, committed, misses)

    # print and keep the tables
    text = tables(results, total)
    print()
    print(text, end="")
    print()
    (out / "solver.md").write_text(text, encoding="utf-8")
    if committed is None:
        print(f"bench: total conflicts {total:,} (no committed figure)")
        problems.append(f"bench: {arguments.report}: {report_problem}")
    else:
        print(f"bench: total conflicts {total:,} (committed figure {committed:,})")
    for note in notes:
        print(note)
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
