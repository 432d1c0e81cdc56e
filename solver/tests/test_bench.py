# Solver bench tests

import importlib.util
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "solver" / "bench.py"
BOOTH = ROOT / "tests" / "cases" / "bench" / "booth_sel_1.json"
TWOUNIT_BUF = ROOT / "tests" / "cases" / "slices" / "twounit_buf.json"
TWOUNIT_INV = ROOT / "tests" / "cases" / "slices" / "twounit_inv.json"
CAPTURED = ROOT / "tests" / "cases" / "bench_fake"

# load the bench in-process for the parsing and judging tests
spec = importlib.util.spec_from_file_location("bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PREFIX = "switchslice: booth_sel_1: "
FINGERS_MESSAGE = (
    PREFIX + "booth_sel_1: 1 units cannot hold the fingers; "
    "their count, widths and shared sites need at least 2"
)
UNROUTABLE_MESSAGE = PREFIX + "booth_sel_1: no placement of the fingers can be routed"
LIMIT_MESSAGE = (
    PREFIX + "booth_sel_1: stage length spent its work limit 120000 over 2 runs without a proof"
)
PORT_MESSAGE = PREFIX + "pin Q is not a port"

# Stand in for switchslice: print and write what the plan gives for a call,
# keyed by its verb and cell ("case booth_sel_1", "gap twounit_buf", "cell inv_2")
# or "fewer" for --units, and log each call.
FAKE = """#!{python}
import json, os, pathlib, sys

plan = json.loads({plan!r})
words = sys.argv[1:]
out = pathlib.Path(words[words.index("--out") + 1])
if "--units" in words:
    key = "fewer"
elif "--case" in words:
    key = words[0] + " " + pathlib.Path(words[words.index("--case") + 1]).stem
else:
    key = words[0] + " " + pathlib.Path(words[1]).stem
step = plan[key]
with open({calls!r}, "a", encoding="utf-8") as calls:
    calls.write(json.dumps([words, os.environ.get("SWITCHSLICE_PYTHON")]) + "\\n")
for line in step["stdout"]:
    print(line, flush=True)
for name, text in step["files"].items():
    (out / name).parent.mkdir(parents=True, exist_ok=True)
    (out / name).write_text(text, encoding="utf-8")
for line in step["stderr"]:
    print(line, file=sys.stderr, flush=True)
sys.exit(step["exit"])
"""


def run_line(placement, bound, stage, within, status, objective, conflicts, work):
    return (
        f"{PREFIX}placement {placement} (bound {bound}) {stage} within {within}: "
        f"{status} {objective} in {conflicts} conflicts, work {work}"
    )


LENGTH_RUNS = [
    run_line(0, 900, "length", 3620, "INFEASIBLE", "-", 40, 300),
    run_line(1, 950, "length", 3670, "OPTIMAL", 1200, 60, 500),
]
BALANCE_RUN = run_line(1, 950, "balance", 1200, "OPTIMAL", 35, 7, 20)


def search_record(**changes):
    # The balance run's own length stage adds 30 conflicts and 200 work to the length totals.
    record = {
        "cell": "booth_sel_1",
        "units": 2,
        "fingers": 14,
        "nets": 12,
        "root_bound": 900,
        "search_nodes": 4000,
        "placements": [[900, ["0.0.sr"] * 14], [950, ["0.0.sl"] * 14]],
        "runs": [],
        "length": 1200,
        "balance": 35,
        "stages": [
            {"name": "length", "runs": 3, "conflicts": 130, "work": 1000, "limit": 120000},
            {"name": "balance", "runs": 1, "conflicts": 7, "work": 20, "limit": 4000},
        ],
    }
    record.update(changes)
    return record


def solved(record=None, model=True, solution=True):
    record = search_record() if record is None else record
    files = {}
    if record is not False:
        files["search/booth_sel_1.json"] = record if isinstance(record, str) else json.dumps(record)
    if model:
        files["model/booth_sel_1.json"] = json.dumps({"variables": [{}] * 3, "constraints": [{}] * 2})
    if solution:
        files["solution/booth_sel_1.json"] = json.dumps({"stages": [], "values": []})
    return {
        "stdout": LENGTH_RUNS
        + [
            BALANCE_RUN,
            f"{PREFIX}stage length over 3 runs, 130 conflicts, work 1000 of 120000",
            f"{PREFIX}stage balance over 1 runs, 7 conflicts, work 20 of 4000",
            f"{PREFIX}length 1200 and balance 35 over 2 placements, solved in 1.0 s",
            f"{PREFIX}views written to /somewhere",
        ],
        "stderr": [],
        "files": files,
        "exit": 0,
    }


def failed(stdout, *stderr):
    return {"stdout": list(stdout), "stderr": list(stderr), "files": {}, "exit": 1}


FINGERS = failed([], FINGERS_MESSAGE)
UNROUTABLE = failed(
    [
        run_line(0, 2000, "length", 4720, "INFEASIBLE", "-", 11, 90),
        run_line(1, 2100, "length", 4820, "INFEASIBLE", "-", 12, 95),
        run_line(0, 2000, "length", 99999, "INFEASIBLE", "-", 13, 99),
    ],
    UNROUTABLE_MESSAGE,
)


def fake_crate(folder, full=None, fewer=FINGERS, steps=None):
    calls = folder / "calls.txt"
    plan = json.dumps({"case booth_sel_1": full or solved(), "fewer": fewer, **(steps or {})})
    path = folder / "switchslice"
    text = FAKE.format(python=sys.executable, plan=plan, calls=str(calls))
    path.write_text(text, encoding="utf-8")
    path.chmod(0o755)
    return path


def calls_of(folder):
    lines = (folder / "calls.txt").read_text(encoding="utf-8").splitlines()
    return [json.loads(line) for line in lines]


def stage(name, status="OPTIMAL", objective=10, conflicts=100, runs=1, work=50):
    return {
        "name": name,
        "status": status,
        "objective": objective,
        "runs": runs,
        "conflicts": conflicts,
        "work": work,
    }


def result(case, *stages):
    record = bench.blank_result(f"free:{case}")
    record["stages"] = list(stages)
    return record


def test_committed_total_with_commas():
    print("test: 'Total conflict count: 12,345' reads as 12345")
    text = "# Solver figures\n\nTotal conflict count: 12,345\n\nMore text.\n"
    assert bench.committed_total(text) == 12345
    assert bench.committed_total("Total conflict count: 987\n") == 987


def test_committed_total_missing():
    print("test: a report without the figure line is refused")
    with pytest.raises(bench.ReportError, match="has no line"):
        bench.committed_total("# Solver figures\n\nConflicts: 12,345\n")


@pytest.mark.parametrize(
    "line",
    [
        "Total conflict count: 12,34x",
        "Total conflict count: 1,2345",
        "Total conflict count: twelve",
        "Total conflict count:  12345",
        "**Total conflict count: 12,345**",
    ],
)
def test_committed_total_garbled(line):
    print(f"test: {line!r} is refused as garbled")
    with pytest.raises(bench.ReportError, match="is not of the form"):
        bench.committed_total(f"# Solver figures\n\n{line}\n")


def test_committed_total_twice():
    print("test: two figure lines are refused")
    text = "Total conflict count: 100\n\nTotal conflict count: 200\n"
    with pytest.raises(bench.ReportError, match="has 2 lines"):
        bench.committed_total(text)


def test_judge_at_the_figure():
    print("test: a total equal to the committed figure passes")
    results = [
        result("inv_2", stage("length", conflicts=1499), stage("balance", conflicts=0)),
        result("mux2p_1", stage("length", conflicts=501), stage("balance", conflicts=0)),
    ]
    assert bench.judge(results, 2000) == (2000, [], [])


def test_judge_one_past_the_figure():
    print("test: mux2p_1 one conflict past the committed figure fails")
    results = [
        result("inv_2", stage("length", conflicts=1499), stage("balance", conflicts=0)),
        result("mux2p_1", stage("length", conflicts=502), stage("balance", conflicts=0)),
    ]
    total, problems, _ = bench.judge(results, 2000)
    assert total == 2001
    assert problems == [
        "bench: total conflicts 2,001 exceed the committed figure 2,000"
    ]


def test_judge_unknown_stage():
    print("test: an UNKNOWN stage fails and is named")
    unknown = stage("length", "UNKNOWN", None, 4000000)
    results = [result("inv_2", stage("length")), result("mux2p_1", unknown)]
    total, problems, _ = bench.judge(results, 10**9)
    assert total == 4000100
    assert problems == ["bench: free:mux2p_1: stage length ended UNKNOWN"]


def test_judge_case_failure():
    print("test: a case failure is named with its case")
    failed_case = result("booth_sel_1", stage("length"), stage("balance"))
    failed_case["failures"].append("1 unit solved OPTIMAL, so 2 units is not the minimum")
    total, problems, _ = bench.judge([failed_case], 10**9)
    assert total == 200
    assert problems == [
        "bench: free:booth_sel_1: 1 unit solved OPTIMAL, so 2 units is not the minimum"
    ]


def test_judge_order():
    print("test: results in two orders give the same verdict and total")
    results = [
        result("inv_2", stage("length", conflicts=7), stage("balance", "FEASIBLE", 3, 9)),
        result("xor2x_1", stage("length", "UNKNOWN", None, 40)),
        result("booth_sel_1", stage("length", conflicts=11), stage("balance", conflicts=2)),
    ]
    forward = bench.judge(results, 60)
    backward = bench.judge(list(reversed(results)), 60)
    assert forward == backward
    assert forward[0] == 69
    assert len(forward[1]) == 3


def test_progress_line_of_the_crate():
    print("test: progress lines as the crate prints them read as runs")
    lines = (
        "switchslice: mux2p_1: placement 0 (bound 15986) length within 18706: "
        "INFEASIBLE - in 311 conflicts, work 2131\n"
        "switchslice: mux2p_1: placement 3 (bound 16666) length within 19386: "
        "OPTIMAL 19049 in 212 conflicts, work 1833\n"
        "switchslice: mux2p_1: stage length over 10 runs, 1400 conflicts, work 12488 of 60668\n"
    )
    assert bench.progress_runs(lines) == [
        {
            "placement": 0,
            "bound": 15986,
            "stage": "length",
            "within": 18706,
            "status": "INFEASIBLE",
            "objective": None,
            "conflicts": 311,
            "work": 2131,
        },
        {
            "placement": 3,
            "bound": 16666,
            "stage": "length",
            "within": 19386,
            "status": "OPTIMAL",
            "objective": 19049,
            "conflicts": 212,
            "work": 1833,
        },
    ]


@pytest.mark.parametrize(
    "messages, expected",
    [
        ([LIMIT_MESSAGE], ("length", "LIMIT")),
        ([UNROUTABLE_MESSAGE], ("length", "INFEASIBLE")),
        (
            [
                PREFIX + "solve: booth_sel_1: stage balance ended FEASIBLE",
                "solve: booth_sel_1: work limit 277 spent after 0 conflicts",
            ],
            ("balance", "FEASIBLE"),
        ),
        (
            [PREFIX + "booth_sel_1: stage length of a placement that reached length 1200 ended INFEASIBLE"],
            ("length", "INFEASIBLE"),
        ),
        ([PORT_MESSAGE], ("length", "ERROR")),
    ],
)
def test_failing_stage(messages, expected):
    print(f"test: {messages[0]!r} marks {expected}")
    assert bench.failing_stage("\n".join(messages) + "\n", []) == expected


def test_failing_stage_unnamed_after_balance_runs():
    print("test: a failure that names no stage marks the stage the search reached")
    runs = bench.progress_runs("\n".join(LENGTH_RUNS + [BALANCE_RUN]))
    assert bench.failing_stage(PORT_MESSAGE, runs) == ("balance", "ERROR")


@pytest.mark.parametrize("order", [1, -1])
def test_summed_stages_least_length(order):
    print(f"test: the least length is picked from runs in order {order}")
    runs = bench.progress_runs(
        "\n".join(
            [
                run_line(0, 900, "length", 3620, "OPTIMAL", 1300, 5, 50),
                run_line(1, 950, "length", 1300, "OPTIMAL", 1200, 6, 60),
                run_line(2, 990, "length", 1200, "INFEASIBLE", "-", 7, 70),
            ][::order]
        )
    )
    stages = bench.summed_stages(runs, "balance", "FEASIBLE")
    assert stages == [
        {"name": "length", "status": "OPTIMAL", "objective": 1200, "runs": 3, "conflicts": 18, "work": 180},
        {"name": "balance", "status": "FEASIBLE", "objective": None, "runs": 0, "conflicts": 0, "work": 0},
    ]


def test_summed_stages_cut_short():
    print("test: a length limit spent in a balance run cuts the balance stage short")
    runs = bench.progress_runs("\n".join(LENGTH_RUNS + [BALANCE_RUN]))
    assert bench.summed_stages(runs, "length", "LIMIT") == [
        {"name": "length", "status": "LIMIT", "objective": None, "runs": 2, "conflicts": 100, "work": 800},
        {"name": "balance", "status": "STOPPED", "objective": None, "runs": 1, "conflicts": 7, "work": 20},
    ]


def test_one_fewer_one_unit(tmp_path):
    print("test: a one-unit case has no smaller try")
    missing = tmp_path / "no_crate"
    fewer = bench.one_fewer(missing, BOOTH, 1, tmp_path / "units_0")
    assert fewer == ("none (one unit)", [], [])


def test_one_fewer_ruled_out(tmp_path):
    print("test: 'cannot hold the fingers' reads as ruled out")
    crate = fake_crate(tmp_path, fewer=FINGERS)
    folder = tmp_path / "units_1"
    fewer = bench.one_fewer(crate, BOOTH, 2, folder)
    assert fewer == ("ruled out by finger count", [], [])
    words, python = calls_of(tmp_path)[0]
    assert words == ["case", str(BOOTH), "--out", str(folder), "--units", "1"]
    assert python


def test_one_fewer_infeasible(tmp_path):
    print("test: no routable placement with one unit fewer passes, counted from the lines")
    crate = fake_crate(tmp_path, fewer=UNROUTABLE)
    fewer = bench.one_fewer(crate, BOOTH, 2, tmp_path / "units_1")
    assert fewer == ("INFEASIBLE, 2 placements in 3 runs", [], [])


def test_one_fewer_solved(tmp_path):
    print("test: a layout with one unit fewer fails")
    crate = fake_crate(tmp_path, fewer=solved())
    text, failures, _ = bench.one_fewer(crate, BOOTH, 2, tmp_path / "units_1")
    assert text == "error"
    assert failures == ["1 unit solved OPTIMAL, so 2 units is not the minimum"]


@pytest.mark.parametrize(
    "outcome",
    [
        failed([], PORT_MESSAGE),
        failed(LENGTH_RUNS, LIMIT_MESSAGE),
        dict(failed([], UNROUTABLE_MESSAGE), exit=2),
    ],
    ids=["other error", "spent limit", "other exit code"],
)
def test_one_fewer_other_error(tmp_path, outcome):
    print("test: a crate run with one unit fewer that proves nothing fails")
    crate = fake_crate(tmp_path, fewer=outcome)
    text, failures, log = bench.one_fewer(crate, BOOTH, 2, tmp_path / "units_1")
    assert text == "error"
    assert failures == [f"switchslice case --units 1 exited {outcome['exit']}"]
    assert log == outcome["stderr"]


def run_bench(tmp_path, crate, figure_line, cases=("free:booth_sel_1",), pending=""):
    report = tmp_path / "solver.md"
    report.write_text(f"# Solver figures\n\n{figure_line}\n", encoding="utf-8")
    pending_path = tmp_path / "pending"
    if pending is not None:
        pending_path.write_text(pending, encoding="utf-8")
    return subprocess.run(
        [
            sys.executable,
            str(BENCH),
            "--cases",
            *cases,
            "--jobs",
            "1",
            "--crate",
            str(crate),
            "--report",
            str(report),
            "--pending",
            str(pending_path),
            "--out",
            str(tmp_path / "bench"),
        ],
        capture_output=True,
        text=True,
    )


def table_rows(text, header):
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(header))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    return rows


def table_cells(tmp_path):
    text = (tmp_path / "bench" / "solver.md").read_text(encoding="utf-8")
    rows = table_rows(text, "| Case |")
    assert len(rows) == 1
    return rows[0]


def test_bench_with_fake_crate(tmp_path):
    print("test: the bench runs booth_sel_1 through a fake crate")
    crate = fake_crate(tmp_path)
    ran = run_bench(tmp_path, crate, "Total conflict count: 1,000")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert ran.stderr == ""
    assert f"bench: {LENGTH_RUNS[0]}\n" in ran.stdout
    assert f"bench: {PREFIX}stage length over 3 runs" in ran.stdout
    assert "bench: free:booth_sel_1 done in " in ran.stdout
    assert "bench: total conflicts 137 (committed figure 1,000)" in ran.stdout

    # one table row and the total, also kept beside the run folders
    table = (tmp_path / "bench" / "solver.md").read_text(encoding="utf-8")
    assert table in ran.stdout
    assert table.endswith(" |\n\nTotal conflict count: 137\n")
    assert table.startswith(
        "| Case | Units | Fingers | Placement | Nets | Placements listed | Root bound "
        "| Variables | Constraints | length | balance | Wall (s) | One unit fewer |\n"
    )
    cells = table_cells(tmp_path)
    assert cells[:9] == ["booth_sel_1", "2", "14", "free", "12", "2", "900", "3", "2"]
    assert cells[9:11] == ["OPTIMAL 1,200 / 3 / 130 / 1,000", "OPTIMAL 35 / 1 / 7 / 20"]
    assert cells[12] == "ruled out by finger count"

    # one run folder, and one unit fewer beneath it
    folder = tmp_path / "bench" / "free" / "booth_sel_1"
    calls = calls_of(tmp_path)
    assert [words for words, _ in calls] == [
        ["case", str(BOOTH), "--out", str(folder)],
        ["case", str(BOOTH), "--out", str(folder / "units_1"), "--units", "1"],
    ]
    assert all(python for _, python in calls)
    assert load_search(folder)["length"] == 1200


def load_search(folder):
    return json.loads((folder / "search" / "booth_sel_1.json").read_text(encoding="utf-8"))


def test_bench_past_the_figure(tmp_path):
    print("test: the bench fails when the total passes the committed figure")
    crate = fake_crate(tmp_path)
    ran = run_bench(tmp_path, crate, "Total conflict count: 136")
    assert ran.returncode == 1
    assert ran.stderr == "bench: total conflicts 137 exceed the committed figure 136\n"


def test_bench_without_figure(tmp_path):
    print("test: the bench fails when the report lacks the figure")
    crate = fake_crate(tmp_path)
    ran = run_bench(tmp_path, crate, "Conflicts: 1,000")
    assert ran.returncode == 1
    assert "bench: total conflicts 137 (no committed figure)" in ran.stdout
    assert ran.stderr.startswith("bench: ")
    assert "has no line 'Total conflict count: N'" in ran.stderr


def test_bench_spent_limit(tmp_path):
    print("test: the bench fails on a spent work limit and sums the finished runs")
    crate = fake_crate(tmp_path, full=failed(LENGTH_RUNS, LIMIT_MESSAGE))
    ran = run_bench(tmp_path, crate, "Total conflict count: 1,000")
    assert ran.returncode == 1
    assert LIMIT_MESSAGE in ran.stdout
    assert ran.stderr.splitlines() == [
        "bench: free:booth_sel_1: switchslice case exited 1; its stage figures are summed "
        "from the progress lines, without the run that did not finish",
        "bench: free:booth_sel_1: stage length ended LIMIT",
    ]
    cells = table_cells(tmp_path)
    assert cells[5:11] == ["", "900", "", "", "LIMIT / 2 / 100 / 800", "not run"]
    assert cells[12] == "ruled out by finger count"
    assert "bench: total conflicts 100 (committed figure 1,000)" in ran.stdout


def test_bench_shim_failure(tmp_path):
    print("test: the bench marks a stage with the status the shim passed on")
    shim_lines = [
        PREFIX + "solve: booth_sel_1: stage balance ended FEASIBLE",
        "solve: booth_sel_1: work limit 277 spent after 0 conflicts",
    ]
    crate = fake_crate(tmp_path, full=failed(LENGTH_RUNS, *shim_lines))
    ran = run_bench(tmp_path, crate, "Total conflict count: 1,000")
    assert ran.returncode == 1
    assert "bench: free:booth_sel_1: stage balance ended FEASIBLE" in ran.stderr
    cells = table_cells(tmp_path)
    assert cells[9:11] == ["OPTIMAL 1,200 / 2 / 100 / 800", "FEASIBLE / 0 / 0 / 0"]


def test_bench_unroutable(tmp_path):
    print("test: the bench fails when no placement of the case can be routed")
    crate = fake_crate(tmp_path, full=UNROUTABLE)
    ran = run_bench(tmp_path, crate, "Total conflict count: 1,000")
    assert ran.returncode == 1
    assert "bench: free:booth_sel_1: stage length ended INFEASIBLE" in ran.stderr
    assert table_cells(tmp_path)[6:11] == ["2,000", "", "", "INFEASIBLE / 3 / 36 / 284", "not run"]


@pytest.mark.parametrize(
    "record, reason",
    [
        ("{ not json", "Expecting property name"),
        ("[]", "the record is not an object"),
        (search_record(stages="length"), "string indices"),
        (search_record(root_bound="900"), "root_bound '900' is not an integer"),
        (search_record(cell="inv_2"), "the record is of 'inv_2' at 2 units"),
        (search_record(units=1), "the record is of 'booth_sel_1' at 1 units"),
        (search_record(length=None), "length None is not an integer"),
        (search_record(placements=[]), "placements is not a list"),
        (search_record(stages=search_record()["stages"][:1]), "has no stage balance"),
        (
            search_record(stages=[search_record()["stages"][0], dict(search_record()["stages"][1], conflicts=8)]),
            "stage balance runs, conflicts, work and limit [1, 8, 20, 4000] differ from the printed [1, 7, 20, 4000]",
        ),
        (False, "No such file"),
    ],
    ids=[
        "not json",
        "a list",
        "stages a string",
        "bound a string",
        "another cell",
        "other units",
        "no length",
        "no placements",
        "no balance stage",
        "figures unlike the printed",
        "missing",
    ],
)
def test_run_case_unreadable_record(tmp_path, record, reason):
    print(f"test: exit 0 with a search record that is {reason!r} fails")
    crate = fake_crate(tmp_path, full=solved(record))
    case = bench.run_case("booth_sel_1", crate, tmp_path / "bench")
    assert len(case["failures"]) == 1
    assert case["failures"][0].startswith("switchslice case exited 0 without a readable record (")
    assert reason in case["failures"][0]
    assert case["stages"] == []
    assert bench.judge([case], 10**9)[1]
    assert "| no figures | no figures |" in bench.table([case])


def test_run_case_missing_model(tmp_path):
    print("test: exit 0 without the final model fails")
    crate = fake_crate(tmp_path, full=solved(model=False))
    case = bench.run_case("booth_sel_1", crate, tmp_path / "bench")
    assert case["failures"] == [
        "switchslice case exited 0 without a readable record "
        f"([Errno 2] No such file or directory: '{tmp_path / 'bench' / 'free' / 'booth_sel_1' / 'model' / 'booth_sel_1.json'}')"
    ]
    assert case["variables"] is None and case["stages"] == []


def test_run_case_clears_the_last_record(tmp_path):
    print("test: a record left by an earlier run does not pass a run that wrote none")
    crate = fake_crate(tmp_path)
    assert bench.run_case("booth_sel_1", crate, tmp_path / "bench")["failures"] == []
    crate = fake_crate(tmp_path, full=solved(record=False, model=False, solution=False))
    case = bench.run_case("booth_sel_1", crate, tmp_path / "bench")
    assert "without a readable record" in case["failures"][0]


# Unit-model runs: twounit_buf's two units with unequal conflicts, and inv_2's one
BUF_UNITS = [
    {
        "unit": 0,
        "fingers": 4,
        "nets": 4,
        "variables": 10331,
        "constraints": 14131,
        "root_bound": 11223,
        "stages": [
            {"name": "length", "status": "OPTIMAL", "objective": 11566, "conflicts": 778, "work": 3814, "limit": 15256},
            {"name": "balance", "status": "OPTIMAL", "objective": 1126, "conflicts": 1152, "work": 4779, "limit": 19116},
        ],
    },
    {
        "unit": 1,
        "fingers": 2,
        "nets": 3,
        "variables": 5120,
        "constraints": 7013,
        "root_bound": 4920,
        "stages": [
            {"name": "length", "status": "OPTIMAL", "objective": 5143, "conflicts": 91, "work": 602, "limit": 2408},
        ],
    },
]
INV_UNIT = {
    "unit": 0,
    "fingers": 4,
    "nets": 4,
    "variables": 9316,
    "constraints": 12876,
    "root_bound": 11904,
    "stages": [
        {"name": "length", "status": "OPTIMAL", "objective": 13607, "conflicts": 633, "work": 3579, "limit": 14316},
        {"name": "balance", "status": "OPTIMAL", "objective": 1003, "conflicts": 2466, "work": 8210, "limit": 32840},
    ],
}
PLAN = [
    {"net": "VPWR", "edge": 0, "track": 6, "layer": "li1", "from": 0},
    {"net": "AN", "edge": 0, "track": 6, "layer": "met1"},
]
WHOLE = {"status": "OPTIMAL", "objective": 18709, "conflicts": 4892, "work": 62710, "limit": 250840}


def unit_lines(cell, unit, wall=1.5):
    lines = [
        f"switchslice: {cell}: unit {unit['unit']}: {unit['fingers']} fingers, {unit['nets']} nets, "
        f"{unit['variables']} variables, {unit['constraints']} constraints, root bound {unit['root_bound']}"
    ]
    for stage in unit["stages"]:
        lines.append(
            f"switchslice: {cell}: unit {unit['unit']}: stage {stage['name']} {stage['status']} "
            f"{stage['objective']} in {stage['conflicts']} conflicts, work {stage['work']} of {stage['limit']}"
        )
    return lines + [f"switchslice: {cell}: unit {unit['unit']}: solved in {wall} s"]


def whole_line(cell, whole=WHOLE):
    return (
        f"switchslice: {cell}: whole cell: stage length {whole['status']} {whole['objective']} "
        f"in {whole['conflicts']} conflicts, work {whole['work']} of {whole['limit']}, 12.5 s"
    )


def gap_record(cell="twounit_buf", gap=0, **changes):
    record = {
        "cell": cell,
        "units": 2,
        "whole_length": WHOLE["objective"],
        "whole_conflicts": WHOLE["conflicts"],
        "whole_work": WHOLE["work"],
        "whole_variables": 28234,
        "whole_constraints": 37844,
        "whole_crossings": list(reversed(PLAN)),
        "plan_crossings": PLAN,
        "unit_length": WHOLE["objective"] + gap,
        "gap": gap,
    }
    record.update(changes)
    return record


def gap_run(cell="twounit_buf", gap=0, record=None, units=BUF_UNITS, stdout=None):
    record = gap_record(cell, gap) if record is None else record
    lines = [whole_line(cell), f"switchslice: {cell}: whole cell crosses AN on m1 track 6 of edge 0"]
    for unit in units:
        lines += unit_lines(cell, unit)
    lines.append(
        f"switchslice: {cell}: unit models {WHOLE['objective'] + gap} against the whole cell's "
        f"{WHOLE['objective']}, gap {gap}"
    )
    files = {}
    if record is not False:
        files[f"gap/{cell}.json"] = record if isinstance(record, str) else json.dumps(record)
    return {"stdout": lines if stdout is None else stdout, "stderr": [], "files": files, "exit": 0}


def cell_record(cell="inv_2", models=(INV_UNIT,), **changes):
    record = {
        "cell": cell,
        "units": len(models),
        "length": 13607,
        "balance": 1003,
        "crossings": [],
        "unit_models": [dict(unit, model=f"{cell}-u{unit['unit']}") for unit in models],
    }
    record.update(changes)
    return record


def cell_run(record=None, units=(INV_UNIT,)):
    record = cell_record() if record is None else record
    lines = [line for unit in units for line in unit_lines("inv_2", unit, 4.25)]
    lines += [
        "switchslice: inv_2: length 13607 and balance 1003 from 1 unit models and 0 crossings",
        "switchslice: inv_2: views written to /somewhere",
        "switchslice: 1 unit models spent 11789 thousandths of work",
    ]
    files = {}
    if record is not False:
        files["record/inv_2.json"] = record if isinstance(record, str) else json.dumps(record)
    return {"stdout": lines, "stderr": [], "files": files, "exit": 0}


def unit_rows(results):
    return table_rows(bench.unit_table(results), "| Cell | Unit |")


def gap_rows(results):
    return table_rows(bench.gap_table(results), "| Cell | Units |")


def test_captured_gap_run():
    print("test: the captured gap run of twounit_inv reads as two unit models and a gap of 0")
    stdout = (CAPTURED / "twounit_inv_gap.txt").read_text(encoding="utf-8")
    units, whole_cell, problems = bench.printed_figures(stdout, "twounit_inv")
    assert problems == []
    assert sorted(units) == [0, 1]
    assert units[1]["stages"] == [
        {"name": "length", "status": "OPTIMAL", "objective": 6802, "conflicts": 140, "work": 1384, "limit": 5536}
    ]
    assert units[0]["wall"] == 6.2 and units[0]["root_bound"] == 8843
    gap = bench.read_gap(CAPTURED / "twounit_inv_gap.json", "twounit_inv", units, whole_cell)
    assert gap["gap"] == 0 and gap["crossings_equal"] is True
    assert gap["stage"]["conflicts"] == 2218 and gap["wall"] == 64.4


@pytest.mark.parametrize("order", [1, -1])
def test_unit_record_in_either_order(tmp_path, order):
    print(f"test: a record of two units with unequal conflicts reads the same in order {order}")
    path = tmp_path / "twounit_buf.json"
    path.write_text(json.dumps(cell_record("twounit_buf", BUF_UNITS[::order])), encoding="utf-8")
    lines = [line for unit in BUF_UNITS[::order] for line in unit_lines("twounit_buf", unit)]
    units, _, problems = bench.printed_figures("\n".join(lines), "twounit_buf")
    assert problems == []
    read = bench.read_record(path, "twounit_buf", units)
    assert [unit["unit"] for unit in read] == [0, 1]

    result = bench.blank_result("cell:twounit_buf")
    result["unit_models"] = read
    assert bench.judge([result], 778 + 1152 + 91) == (2021, [], [])
    assert bench.judge([result], 2020)[1] == [
        "bench: total conflicts 2,021 exceed the committed figure 2,020"
    ]
    assert unit_rows([result]) == [
        ["twounit_buf", "0", "4", "4", "10,331", "14,131", "11,223",
         "OPTIMAL 11,566 / 778 / 3,814", "OPTIMAL 1,126 / 1,152 / 4,779", "1.5"],
        ["twounit_buf", "1", "2", "3", "5,120", "7,013", "4,920",
         "OPTIMAL 5,143 / 91 / 602", "none", "1.5"],
    ]


def test_cell_commands(tmp_path):
    print("test: inv_2 is built by cell, the two-unit cells by gap, the test circuits by gap --case")
    crate = fake_crate(
        tmp_path,
        steps={
            "cell inv_2": cell_run(),
            "gap mux2p_1": gap_run("mux2p_1"),
            "gap twounit_inv": gap_run("twounit_inv"),
        },
    )
    out = tmp_path / "bench"
    for name in ("inv_2", "mux2p_1", "twounit_inv"):
        case = bench.run_row(f"cell:{name}", crate, out)
        assert case["failures"] == [], case["failures"]
    calls = calls_of(tmp_path)
    assert [words for words, _ in calls] == [
        ["cell", "inv_2", "--out", str(out / "cell" / "inv_2")],
        ["gap", "mux2p_1", "--out", str(out / "cell" / "mux2p_1")],
        ["gap", "--case", str(TWOUNIT_INV), "--out", str(out / "cell" / "twounit_inv")],
    ]
    assert all(python for _, python in calls)


def test_cell_run_of_inv_2(tmp_path):
    print("test: inv_2's record and printed lines give one unit row, its wall time from the log")
    crate = fake_crate(tmp_path, steps={"cell inv_2": cell_run()})
    case = bench.run_cell("inv_2", crate, tmp_path / "bench")
    assert case["failures"] == [] and case["gap"] is None
    assert bench.judge([case], 3099) == (3099, [], [])
    assert unit_rows([case]) == [
        ["inv_2", "0", "4", "4", "9,316", "12,876", "11,904",
         "OPTIMAL 13,607 / 633 / 3,579", "OPTIMAL 1,003 / 2,466 / 8,210", "4.2"],
    ]
    assert bench.gap_table([case]) == ""


def test_gap_rows(tmp_path):
    print("test: a gap run gives the unit rows and one gap row, its total counting the whole cell")
    crate = fake_crate(tmp_path, steps={"gap twounit_buf": gap_run()})
    case = bench.run_cell("twounit_buf", crate, tmp_path / "bench")
    assert case["failures"] == []
    assert bench.judge([case], 10**9)[0] == 4892 + 778 + 1152 + 91
    assert gap_rows([case]) == [
        ["twounit_buf", "2", "28,234", "37,844", "OPTIMAL 18,709", "4,892", "62,710", "12.5",
         "18,709", "0", "yes"],
    ]
    assert [row[:2] for row in unit_rows([case])] == [["twounit_buf", "0"], ["twounit_buf", "1"]]


@pytest.mark.parametrize(
    "stderr, status, conflicts",
    [
        (
            [
                "switchslice: twounit_buf: unit 1: solve: twounit_buf-u1: stage length ended FEASIBLE",
                "solve: twounit_buf-u1: work limit 2408 spent after 310 conflicts",
            ],
            "FEASIBLE",
            None,
        ),
        (
            ["switchslice: twounit_buf: unit 1: stage length ended INFEASIBLE after 55 conflicts, work 80"],
            "INFEASIBLE",
            55,
        ),
    ],
    ids=["feasible", "infeasible"],
)
def test_unit_stage_not_optimal(tmp_path, stderr, status, conflicts):
    print(f"test: a unit stage that ended {status} fails the bench")
    run = gap_run(units=BUF_UNITS[:1], record=False)
    run["stdout"] = run["stdout"][:-1]
    run.update(stderr=stderr, exit=1)
    crate = fake_crate(tmp_path, steps={"gap twounit_buf": run})
    ran = run_bench(tmp_path, crate, "Total conflict count: 100,000", cases=["cell:twounit_buf"])
    assert ran.returncode == 1
    assert ran.stderr.splitlines() == [
        "bench: cell:twounit_buf: switchslice gap exited 1",
        f"bench: cell:twounit_buf: unit 1: stage length ended {status}",
    ]
    total = 4892 + 778 + 1152 + (conflicts or 0)
    assert f"Total conflict count: {total:,}" in ran.stdout
    text = (tmp_path / "bench" / "solver.md").read_text(encoding="utf-8")
    rows = table_rows(text, "| Cell | Unit |")
    figures = status if conflicts is None else f"{status} / {conflicts} / 80"
    assert rows[1] == ["twounit_buf", "1", "", "", "", "", "", figures, "not run", ""]
    assert table_rows(text, "| Cell | Units |")[0][4:6] == ["OPTIMAL 18,709", "4,892"]


def test_record_stage_not_optimal(tmp_path):
    print("test: a record whose stage is not OPTIMAL fails, though the crate exited 0")
    unit = json.loads(json.dumps(INV_UNIT))
    unit["stages"][1]["status"] = "FEASIBLE"
    crate = fake_crate(tmp_path, steps={"cell inv_2": cell_run(cell_record(models=(unit,)), (unit,))})
    case = bench.run_cell("inv_2", crate, tmp_path / "bench")
    assert case["failures"] == []
    assert bench.judge([case], 10**9)[1] == ["bench: cell:inv_2: unit 0: stage balance ended FEASIBLE"]


def test_whole_cell_not_optimal(tmp_path):
    print("test: a whole-cell stage that ended FEASIBLE fails before any unit is solved")
    run = {
        "stdout": [],
        "stderr": ["switchslice: twounit_buf: whole cell: solve: twounit_buf: stage length ended FEASIBLE"],
        "files": {},
        "exit": 1,
    }
    crate = fake_crate(tmp_path, steps={"gap twounit_buf": run})
    case = bench.run_cell("twounit_buf", crate, tmp_path / "bench")
    assert case["unit_models"] == []
    assert bench.judge([case], 10**9)[1] == [
        "bench: cell:twounit_buf: switchslice gap exited 1",
        "bench: cell:twounit_buf: whole cell: stage length ended FEASIBLE",
    ]
    assert unit_rows([case]) == [["twounit_buf", "", "", "", "", "", "", "no figures", "no figures", ""]]


@pytest.mark.parametrize(
    "run, reason",
    [
        (cell_run(record="{ not json"), "Expecting property name"),
        (cell_run(record=False), "No such file"),
        (cell_run(record={k: v for k, v in cell_record().items() if k != "unit_models"}), "'unit_models'"),
        (cell_run(record=cell_record(models=())), "units 0 is not a positive count"),
        (cell_run(record=cell_record(units=2)), "the record lists units [0] of 2"),
        (cell_run(record=cell_record(cell="mux2p_1")), "the record is of 'mux2p_1', not 'inv_2'"),
        (
            cell_run(record=cell_record(models=(dict(INV_UNIT, root_bound="11904"),))),
            "unit 0 root_bound '11904' is not an integer",
        ),
        (
            cell_run(record=cell_record(models=(dict(INV_UNIT, variables=9317),))),
            "unit 0 variables 9317 differs from the printed 9316",
        ),
    ],
    ids=[
        "not json",
        "missing",
        "no unit models",
        "no units",
        "a unit short",
        "another cell",
        "bound a string",
        "unlike the printed",
    ],
)
def test_cell_record_unreadable(tmp_path, run, reason):
    print(f"test: a cell run whose record is {reason!r} fails")
    crate = fake_crate(tmp_path, steps={"cell inv_2": run})
    case = bench.run_cell("inv_2", crate, tmp_path / "bench")
    assert len(case["failures"]) == 1
    assert case["failures"][0].startswith("switchslice cell exited 0 without a readable record (")
    assert reason in case["failures"][0]
    assert bench.judge([case], 10**9)[1]


@pytest.mark.parametrize(
    "run, reason",
    [
        (gap_run(record="{ not json"), "Expecting property name"),
        (gap_run(record=False), "No such file"),
        (gap_run(record={k: v for k, v in gap_record().items() if k != "gap"}), "'gap'"),
        (gap_run(record=gap_record(gap=1, unit_length=18709)), "gap 1 is not unit_length 18709 less whole_length 18709"),
        (gap_run(record=gap_record(whole_conflicts=4891)), "differ from the printed [18709, 4892, 62710]"),
        (gap_run(record=gap_record(units=3)), "units [0, 1] are printed of 3"),
        (gap_run(record=gap_record(plan_crossings=[dict(PLAN[0], layer="met2")])), "on layer 'met2'"),
        (gap_run(stdout=gap_run()["stdout"][1:]), "no line of the whole cell's stage"),
        (gap_run(stdout=gap_run()["stdout"][:-1]), "differ from the printed nothing"),
    ],
    ids=[
        "not json",
        "missing",
        "no gap",
        "gap unlike the lengths",
        "conflicts unlike the printed",
        "three units",
        "a third layer",
        "no whole-cell line",
        "no gap line",
    ],
)
def test_gap_record_unreadable(tmp_path, run, reason):
    print(f"test: a gap run whose record or log is {reason!r} fails")
    crate = fake_crate(tmp_path, steps={"gap twounit_buf": run})
    case = bench.run_cell("twounit_buf", crate, tmp_path / "bench")
    assert len(case["failures"]) == 1
    assert case["failures"][0].startswith("switchslice gap exited 0 without a readable record (")
    assert reason in case["failures"][0]
    assert bench.judge([case], 10**9)[1]


@pytest.mark.parametrize(
    "line, problem",
    [
        ("switchslice: twounit_buf: unit 0: stage length OPTIMAL 11566 in many conflicts", "cannot read the line"),
        ("switchslice: twounit_buf: whole cell: stage length OPTIMAL 18709", "cannot read the line"),
        (unit_lines("twounit_buf", BUF_UNITS[0])[0], "unit 0 is printed twice"),
    ],
    ids=["unit line", "whole-cell line", "unit twice"],
)
def test_unparsed_line(tmp_path, line, problem):
    print(f"test: a log with {problem!r} fails")
    run = gap_run()
    run["stdout"].insert(-1, line)
    crate = fake_crate(tmp_path, steps={"gap twounit_buf": run})
    case = bench.run_cell("twounit_buf", crate, tmp_path / "bench")
    assert any(problem in failure for failure in case["failures"])
    assert bench.judge([case], 10**9)[1]


GAP_KEY = "switchslice:miss:gap_twounit_buf"


def test_bench_gap_zero(tmp_path):
    print("test: a gap of 0 passes")
    crate = fake_crate(tmp_path, steps={"gap twounit_buf": gap_run(gap=0)})
    ran = run_bench(tmp_path, crate, "Total conflict count: 6,913", cases=["cell:twounit_buf"])
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert ran.stderr == ""
    assert "bench: total conflicts 6,913 (committed figure 6,913)" in ran.stdout
    text = (tmp_path / "bench" / "solver.md").read_text(encoding="utf-8")
    assert text in ran.stdout
    assert text.startswith(
        "| Cell | Unit | Fingers | Nets | Variables | Constraints | Root bound | length | balance | Wall (s) |\n"
    )
    assert (
        "\n| Cell | Units | Variables | Constraints | Whole cell | Conflicts | Work | Wall (s) "
        "| Unit models | Gap | Crossings as planned |\n"
    ) in text
    assert "| Case |" not in text


@pytest.mark.parametrize(
    "pending, passes",
    [
        ("", False),
        (f"{GAP_KEY}   the plan's AN crossing costs one edge\n", True),
        ("switchslice:miss:gap_xor2x_1 the plan of another cell\n", False),
        ("switchslice:miss:bench_twounit_buf a row for the case, not its gap\n", False),
    ],
    ids=["no row", "its row", "another cell's row", "a bench row"],
)
def test_bench_gap_one(tmp_path, pending, passes):
    print(f"test: a gap of 1 {'passes' if passes else 'fails'} with pending {pending.strip()!r}")
    crate = fake_crate(tmp_path, steps={"gap twounit_buf": gap_run(gap=1)})
    ran = run_bench(tmp_path, crate, "Total conflict count: 6,913", cases=["cell:twounit_buf"], pending=pending)
    line = "bench: cell:twounit_buf: gap 1 between the unit models and the whole cell"
    if passes:
        assert ran.returncode == 0, ran.stdout + ran.stderr
        assert f"{line} (listed miss {GAP_KEY}: the plan's AN crossing costs one edge)" in ran.stdout
    else:
        assert ran.returncode == 1
        assert ran.stderr == f"{line} (no pending row {GAP_KEY})\n"


def test_bench_crossings_differ(tmp_path):
    print("test: whole-cell crossings unlike the plan's are a note, not a failure")
    record = gap_record(whole_crossings=[dict(PLAN[1], track=5), PLAN[0]])
    crate = fake_crate(tmp_path, steps={"gap twounit_buf": gap_run(record=record)})
    ran = run_bench(tmp_path, crate, "Total conflict count: 6,913", cases=["cell:twounit_buf"])
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert "bench: cell:twounit_buf: the whole cell's crossings differ from the plan's" in ran.stdout
    rows = table_rows((tmp_path / "bench" / "solver.md").read_text(encoding="utf-8"), "| Cell | Units |")
    assert rows[0][-1] == "no"


@pytest.mark.parametrize("pending", [None, b"\xff\xfe not text\n"], ids=["missing", "not UTF-8"])
def test_bench_pending_unreadable(tmp_path, pending):
    print("test: a missing or unreadable pending list fails before any run")
    crate = fake_crate(tmp_path)
    if pending is not None:
        (tmp_path / "pending").write_bytes(pending)
    ran = run_bench(tmp_path, crate, "Total conflict count: 1,000", pending=None)
    assert ran.returncode == 1
    assert "pending list" in ran.stderr
    assert not (tmp_path / "calls.txt").exists()


BOOTH_KEY = "switchslice:miss:bench_booth_sel_1"


@pytest.mark.parametrize(
    "pending, passes",
    [
        ("", False),
        (f"{BOOTH_KEY}\tno legal placement in two units within the budget\n", True),
        ("switchslice:miss:bench_inv_2 another case\n", False),
        ("switchslice:miss:gap_booth_sel_1 a gap row\n", False),
    ],
    ids=["no row", "its row", "another case's row", "a gap row"],
)
def test_bench_booth_listed_miss(tmp_path, pending, passes):
    print(f"test: booth_sel_1's failure {'passes' if passes else 'fails'} with pending {pending.strip()!r}")
    crate = fake_crate(tmp_path, full=failed(LENGTH_RUNS, LIMIT_MESSAGE))
    ran = run_bench(tmp_path, crate, "Total conflict count: 1,000", pending=pending)
    limit = "bench: free:booth_sel_1: stage length ended LIMIT"
    if passes:
        assert ran.returncode == 0, ran.stdout + ran.stderr
        assert ran.stderr == ""
        assert f"{limit} (listed miss {BOOTH_KEY}: no legal placement in two units within the budget)" in ran.stdout
    else:
        assert ran.returncode == 1
        assert limit in ran.stderr.splitlines()


def test_bench_listed_miss_past_the_figure(tmp_path):
    print("test: a listed miss still counts its conflicts against the committed figure")
    crate = fake_crate(tmp_path, full=failed(LENGTH_RUNS, LIMIT_MESSAGE))
    ran = run_bench(tmp_path, crate, "Total conflict count: 99", pending=f"{BOOTH_KEY} not proved\n")
    assert ran.returncode == 1
    assert ran.stderr == "bench: total conflicts 100 exceed the committed figure 99\n"


def test_bench_unused_row(tmp_path):
    print("test: a pending row for a case that passes is a note")
    crate = fake_crate(tmp_path)
    ran = run_bench(tmp_path, crate, "Total conflict count: 1,000", pending=f"{BOOTH_KEY} not proved\n")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert f"pending row {BOOTH_KEY} lists a miss that did not occur" in ran.stdout


@pytest.mark.parametrize(
    "rows, reason",
    [
        (f"{BOOTH_KEY}\n", "garbled row"),
        (f"{BOOTH_KEY}   \n", "garbled row"),
        ("switchslice:miss:gap_ the reason\n", "garbled row"),
        (f"{BOOTH_KEY} one\n{BOOTH_KEY} two\n", "listed twice"),
    ],
    ids=["no reason", "blank reason", "no cell", "twice"],
)
def test_read_misses_garbled(tmp_path, rows, reason):
    print(f"test: a pending list with a {reason} fails")
    path = tmp_path / "pending"
    path.write_text("switchslice:routed  not built yet\n" + rows, encoding="utf-8")
    with pytest.raises(ValueError, match=reason):
        bench.read_misses(path)


def test_read_misses_rows(tmp_path):
    print("test: only the bench's own rows are read, each with its reason")
    path = tmp_path / "pending"
    path.write_text(
        "switchslice:miss:corners_ff_n40C_1v95_mux2p_1__M_contention keeper\n"
        f"{GAP_KEY}\tone edge\n\n{BOOTH_KEY}  not proved  \nswitchslice:liberty:*  not yet\n",
        encoding="utf-8",
    )
    assert bench.read_misses(path) == {GAP_KEY: "one edge", BOOTH_KEY: "not proved"}


def test_project_pending_list_reads():
    print("test: the project's own pending list reads")
    bench.read_misses(bench.PENDING)


def test_case_names():
    print("test: --cases takes the prefixed names only")
    assert bench.CASES == (
        "cell:inv_2", "cell:mux2p_1", "cell:xor2x_1", "cell:booth_sel_1", "cell:twounit_inv", "cell:twounit_buf",
        "free:inv_2", "free:mux2p_1", "free:xor2x_1", "free:booth_sel_1",
    )
    ran = subprocess.run(
        [sys.executable, str(BENCH), "--cases", "booth_sel_1"], capture_output=True, text=True
    )
    assert ran.returncode == 2 and "invalid choice: 'booth_sel_1'" in ran.stderr
