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

# Stand in for switchslice case: print and write what the plan gives for a
# full run or for --units, and log each call.
FAKE = """#!{python}
import json, os, pathlib, sys

plan = json.loads({plan!r})
words = sys.argv[1:]
out = pathlib.Path(words[words.index("--out") + 1])
step = plan["fewer" if "--units" in words else "full"]
with open({calls!r}, "a", encoding="utf-8") as calls:
    calls.write(json.dumps([words, os.environ.get("SWITCHSLICE_PYTHON")]) + "\\n")
for line in step["stdout"]:
    print(line, flush=True)
for folder, text in step["files"].items():
    (out / folder).mkdir(parents=True, exist_ok=True)
    (out / folder / "booth_sel_1.json").write_text(text, encoding="utf-8")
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
        files["search"] = record if isinstance(record, str) else json.dumps(record)
    if model:
        files["model"] = json.dumps({"variables": [{}] * 3, "constraints": [{}] * 2})
    if solution:
        files["solution"] = json.dumps({"stages": [], "values": []})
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


def fake_crate(folder, full=None, fewer=FINGERS):
    calls = folder / "calls.txt"
    plan = json.dumps({"full": full or solved(), "fewer": fewer})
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
    record = bench.blank_result(case)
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
    assert bench.judge(results, 2000) == (2000, [])


def test_judge_one_past_the_figure():
    print("test: mux2p_1 one conflict past the committed figure fails")
    results = [
        result("inv_2", stage("length", conflicts=1499), stage("balance", conflicts=0)),
        result("mux2p_1", stage("length", conflicts=502), stage("balance", conflicts=0)),
    ]
    total, problems = bench.judge(results, 2000)
    assert total == 2001
    assert problems == [
        "bench: total conflicts 2,001 exceed the committed figure 2,000"
    ]


def test_judge_unknown_stage():
    print("test: an UNKNOWN stage fails and is named")
    unknown = stage("length", "UNKNOWN", None, 4000000)
    results = [result("inv_2", stage("length")), result("mux2p_1", unknown)]
    total, problems = bench.judge(results, 10**9)
    assert total == 4000100
    assert problems == ["bench: mux2p_1: stage length ended UNKNOWN"]


def test_judge_case_failure():
    print("test: a case failure is named with its case")
    failed_case = result("booth_sel_1", stage("length"), stage("balance"))
    failed_case["failures"].append("1 unit solved OPTIMAL, so 2 units is not the minimum")
    total, problems = bench.judge([failed_case], 10**9)
    assert total == 200
    assert problems == [
        "bench: booth_sel_1: 1 unit solved OPTIMAL, so 2 units is not the minimum"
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


def run_bench(tmp_path, crate, figure_line):
    report = tmp_path / "solver.md"
    report.write_text(f"# Solver figures\n\n{figure_line}\n", encoding="utf-8")
    return subprocess.run(
        [
            sys.executable,
            str(BENCH),
            "--cases",
            "booth_sel_1",
            "--jobs",
            "1",
            "--crate",
            str(crate),
            "--report",
            str(report),
            "--out",
            str(tmp_path / "bench"),
        ],
        capture_output=True,
        text=True,
    )


def table_cells(tmp_path):
    table = (tmp_path / "bench" / "solver.md").read_text(encoding="utf-8")
    rows = table.splitlines()
    assert len(rows) == 3
    return [cell.strip() for cell in rows[2].strip("|").split("|")]


def test_bench_with_fake_crate(tmp_path):
    print("test: the bench runs booth_sel_1 through a fake crate")
    crate = fake_crate(tmp_path)
    ran = run_bench(tmp_path, crate, "Total conflict count: 1,000")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert ran.stderr == ""
    assert f"bench: {LENGTH_RUNS[0]}\n" in ran.stdout
    assert f"bench: {PREFIX}stage length over 3 runs" in ran.stdout
    assert "bench: booth_sel_1 done in " in ran.stdout
    assert "bench: total conflicts 137 (committed figure 1,000)" in ran.stdout

    # one table row, also kept beside the run folders
    table = (tmp_path / "bench" / "solver.md").read_text(encoding="utf-8")
    assert table in ran.stdout
    assert table.startswith(
        "| Case | Units | Fingers | Placement | Nets | Placements listed | Root bound "
        "| Variables | Constraints | length | balance | Wall (s) | One unit fewer |\n"
    )
    cells = table_cells(tmp_path)
    assert cells[:9] == ["booth_sel_1", "2", "14", "free", "12", "2", "900", "3", "2"]
    assert cells[9:11] == ["OPTIMAL 1,200 / 3 / 130 / 1,000", "OPTIMAL 35 / 1 / 7 / 20"]
    assert cells[12] == "ruled out by finger count"

    # one run folder, and one unit fewer beneath it
    folder = tmp_path / "bench" / "booth_sel_1"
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
        "bench: booth_sel_1: switchslice case exited 1; its stage figures are summed "
        "from the progress lines, without the run that did not finish",
        "bench: booth_sel_1: stage length ended LIMIT",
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
    assert "bench: booth_sel_1: stage balance ended FEASIBLE" in ran.stderr
    cells = table_cells(tmp_path)
    assert cells[9:11] == ["OPTIMAL 1,200 / 2 / 100 / 800", "FEASIBLE / 0 / 0 / 0"]


def test_bench_unroutable(tmp_path):
    print("test: the bench fails when no placement of the case can be routed")
    crate = fake_crate(tmp_path, full=UNROUTABLE)
    ran = run_bench(tmp_path, crate, "Total conflict count: 1,000")
    assert ran.returncode == 1
    assert "bench: booth_sel_1: stage length ended INFEASIBLE" in ran.stderr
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
        f"([Errno 2] No such file or directory: '{tmp_path / 'bench' / 'booth_sel_1' / 'model' / 'booth_sel_1.json'}')"
    ]
    assert case["variables"] is None and case["stages"] == []


def test_run_case_clears_the_last_record(tmp_path):
    print("test: a record left by an earlier run does not pass a run that wrote none")
    crate = fake_crate(tmp_path)
    assert bench.run_case("booth_sel_1", crate, tmp_path / "bench")["failures"] == []
    crate = fake_crate(tmp_path, full=solved(record=False, model=False, solution=False))
    case = bench.run_case("booth_sel_1", crate, tmp_path / "bench")
    assert "without a readable record" in case["failures"][0]
