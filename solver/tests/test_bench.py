# Solver bench tests

import importlib.util
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "solver" / "bench.py"
SOLVE = ROOT / "solver" / "solve.py"
SOLVER_CASES = ROOT / "tests" / "cases" / "solver"
BOOTH = ROOT / "tests" / "cases" / "bench" / "booth_sel_1.json"

# load the bench in-process for the parsing and judging tests
spec = importlib.util.spec_from_file_location("bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

FINGERS_MESSAGE = (
    "switchslice: booth_sel_1: 1 units cannot hold the fingers; "
    "the finger count and widths need at least 2"
)


def load(path):
    return json.loads(path.read_text(encoding="utf-8"))


def half_model():
    # Take the header and stage keys from two_stage, so the model follows its format.
    model = load(SOLVER_CASES / "two_stage.json")
    model["cell"] = "half"
    model["variables"] = [{"name": "x", "lb": 0, "ub": 5}]
    model["constraints"] = [{"name": "twice", "terms": [[0, 2]], "lb": 1, "ub": None}]
    model["stages"] = [dict(model["stages"][0], name="length", terms=[[0, 1]])]
    return model


def stage(name, status="OPTIMAL", objective=10, conflicts=100):
    return {"name": name, "status": status, "objective": objective, "conflicts": conflicts}


def result(case, *stages):
    record = bench.blank_result(case)
    record["stages"] = list(stages)
    return record


def fake_crate(folder, model=None, fewer_model=None, fewer_error=None):
    # Stand in for switchslice: print a model, or fail on --units K.
    lines = ["#!/bin/sh", 'case " $* " in', '  *" --units "*)']
    if fewer_error is not None:
        lines += [f"    echo '{fewer_error}' >&2", "    exit 1 ;;"]
    else:
        lines += [f"    cat '{fewer_model}'", "    exit 0 ;;"]
    lines += ["esac", f"cat '{model}'" if model else "exit 1"]
    path = folder / "switchslice"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    path.chmod(0o755)
    return path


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
    failed = result("booth_sel_1", stage("length"), stage("balance"))
    failed["failures"].append("1 unit solved OPTIMAL, so 2 units is not the minimum")
    total, problems = bench.judge([failed], 10**9)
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


def test_lp_bound_two_stage():
    print("test: two_stage's root LP bound is 3.0, from x + y >= 3")
    bound = bench.lp_bound(load(SOLVER_CASES / "two_stage.json"))
    assert bound == pytest.approx(3.0)
    assert f"{bound:.1f}" == "3.0"


def test_lp_bound_below_the_integer_optimum(tmp_path):
    print("test: min x with 2x >= 1 has LP bound 0.5 and integer optimum 1")
    half = half_model()
    assert bench.lp_bound(half) == pytest.approx(0.5)

    # the shim confirms the integer optimum the bound must stay below
    model = tmp_path / "half.json"
    output = tmp_path / "solution.json"
    model.write_text(json.dumps(half), encoding="utf-8")
    solved = subprocess.run(
        [sys.executable, str(SOLVE), str(model), "-o", str(output)],
        capture_output=True,
        text=True,
    )
    assert solved.returncode == 0, solved.stderr
    assert load(output)["stages"][0]["objective"] == 1


def test_lp_bound_infeasible():
    print("test: an infeasible LP has no bound")
    assert bench.lp_bound(load(SOLVER_CASES / "infeasible.json")) is None


def test_one_fewer_one_unit(tmp_path):
    print("test: a one-unit case has no smaller try")
    missing = tmp_path / "no_crate"
    fewer = bench.one_fewer(missing, BOOTH, 1, tmp_path / "units_0")
    assert fewer == ("none (one unit)", [], [])


def test_one_fewer_ruled_out(tmp_path):
    print("test: 'cannot hold the fingers' reads as ruled out")
    crate = fake_crate(tmp_path, fewer_error=FINGERS_MESSAGE)
    fewer = bench.one_fewer(crate, BOOTH, 2, tmp_path / "units_1")
    assert fewer == ("ruled out by finger count", [], [])


def test_one_fewer_other_error(tmp_path):
    print("test: another crate error with one unit fewer fails")
    crate = fake_crate(tmp_path, fewer_error="switchslice: booth_sel_1: pin Q is not a port")
    text, failures, log = bench.one_fewer(crate, BOOTH, 2, tmp_path / "units_1")
    assert text == "error"
    assert failures == ["switchslice model --units 1 exited 1"]
    assert log == ["switchslice: booth_sel_1: pin Q is not a port"]


def test_one_fewer_infeasible(tmp_path):
    print("test: an INFEASIBLE first stage with one unit fewer passes")
    crate = fake_crate(tmp_path, fewer_model=SOLVER_CASES / "infeasible.json")
    folder = tmp_path / "units_1"
    fewer = bench.one_fewer(crate, BOOTH, 2, folder)
    assert fewer == ("INFEASIBLE", [], [])
    assert load(folder / "model.json")["cell"] == "infeasible"
    assert not (folder / "solution.json").exists()


def test_one_fewer_solved(tmp_path):
    print("test: an OPTIMAL solve with one unit fewer fails")
    crate = fake_crate(tmp_path, fewer_model=SOLVER_CASES / "two_stage.json")
    text, failures, _ = bench.one_fewer(crate, BOOTH, 2, tmp_path / "units_1")
    assert text == "error"
    assert failures == ["1 unit solved OPTIMAL, so 2 units is not the minimum"]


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


def test_bench_with_fake_crate(tmp_path):
    print("test: the bench runs booth_sel_1 through a fake crate")
    crate = fake_crate(
        tmp_path, model=SOLVER_CASES / "two_stage.json", fewer_error=FINGERS_MESSAGE
    )
    ran = run_bench(tmp_path, crate, "Total conflict count: 1,000")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    assert ran.stderr == ""
    assert "bench: booth_sel_1: root LP bound 3.0" in ran.stdout
    assert "bench: booth_sel_1 done in " in ran.stdout
    assert "bench: total conflicts 0 (committed figure 1,000)" in ran.stdout

    # one table row, also kept beside the run folders
    table = (tmp_path / "bench" / "solver.md").read_text(encoding="utf-8")
    assert table in ran.stdout
    rows = table.splitlines()
    assert len(rows) == 3
    assert rows[0].startswith("| Case | Units | Fingers | Placement | Nets | Variables |")
    assert " count | cost | Wall (s) | One unit fewer |" in rows[0]
    cells = [cell.strip() for cell in rows[2].strip("|").split("|")]
    assert cells[:8] == ["booth_sel_1", "2", "14", "free", "12", "2", "2", "3.0"]
    assert cells[8:10] == ["OPTIMAL 3 / 0 / 0", "OPTIMAL 4 / 0 / 0"]
    assert cells[11] == "ruled out by finger count"
    assert load(tmp_path / "bench" / "booth_sel_1" / "solution.json")["values"] == [2, 1]


def test_bench_without_figure(tmp_path):
    print("test: the bench fails when the report lacks the figure")
    crate = fake_crate(
        tmp_path, model=SOLVER_CASES / "two_stage.json", fewer_error=FINGERS_MESSAGE
    )
    ran = run_bench(tmp_path, crate, "Conflicts: 1,000")
    assert ran.returncode == 1
    assert "bench: total conflicts 0 (no committed figure)" in ran.stdout
    assert ran.stderr.startswith("bench: ")
    assert "has no line 'Total conflict count: N'" in ran.stderr


def test_bench_fewer_error(tmp_path):
    print("test: the bench fails when one unit fewer stops the crate")
    crate = fake_crate(
        tmp_path,
        model=SOLVER_CASES / "two_stage.json",
        fewer_error="switchslice: booth_sel_1: pin Q is not a port",
    )
    ran = run_bench(tmp_path, crate, "Total conflict count: 1,000")
    assert ran.returncode == 1
    assert "switchslice: booth_sel_1: pin Q is not a port" in ran.stdout
    assert ran.stderr == "bench: booth_sel_1: switchslice model --units 1 exited 1\n"


def test_lp_bound_within_an_iteration_count():
    print("test: market_split's LP is not reached in one iteration, and is in the default count")
    model = load(SOLVER_CASES / "market_split.json")
    assert bench.lp_bound(model, iterations=1) == "not reached in 1 iterations"
    assert isinstance(bench.lp_bound(model), float)
