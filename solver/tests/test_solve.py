# Solver shim tests

import contextlib
import importlib.util
import io
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOLVE = ROOT / "solver" / "solve.py"
CASES = ROOT / "tests" / "cases" / "solver"

# load the shim in-process for the quick refusal tests
spec = importlib.util.spec_from_file_location("solve", SOLVE)
shim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shim)


def solve(model, output, *options):
    return subprocess.run(
        [sys.executable, str(SOLVE), str(model), "-o", str(output), *options],
        capture_output=True,
        text=True,
        timeout=60,
    )


def refuse(model, output):
    error = io.StringIO()
    with contextlib.redirect_stderr(error):
        code = shim.main([str(model), "-o", str(output)])
    return code, error.getvalue()


def pinned(package):
    """The line of solver/requirements.txt that pins a package."""
    lines = (ROOT / "solver" / "requirements.txt").read_text(encoding="utf-8").split()
    found = [line for line in lines if line.split("==")[0] == package]
    assert len(found) == 1, found
    return found[0]


def load(path):
    return json.loads(path.read_text(encoding="utf-8"))


def objectives(solution):
    return [(stage["name"], stage["objective"]) for stage in solution["stages"]]


def test_two_stage_optimum(tmp_path):
    print("test: two_stage has count 3, then cost 4 at x=2 y=1")
    output = tmp_path / "two_stage.json"
    result = solve(CASES / "two_stage.json", output)
    assert result.returncode == 0, result.stderr

    # x + y >= 3 ties every split of 3, and the cost x + 2y then takes as
    # much x as its cap of 2 allows
    solution = load(output)
    assert solution["format"] == "switchslice-solution-2"
    assert solution["cell"] == "two_stage"
    assert solution["solver"] == "cp-sat"
    assert solution["version"] == pinned("ortools")
    assert [stage["status"] for stage in solution["stages"]] == ["OPTIMAL"] * 2
    assert objectives(solution) == [("count", 3), ("cost", 4)]
    assert solution["values"] == [2, 1]
    assert "solve: two_stage: stage count OPTIMAL objective 3" in result.stdout
    assert "solve: two_stage: stage cost OPTIMAL objective 4" in result.stdout


@pytest.mark.parametrize("solver", ["cp-sat", "z3"])
def test_infeasible_fails(tmp_path, solver):
    print(f"test: infeasible model fails under {solver}")
    output = tmp_path / "infeasible.json"
    result = solve(CASES / "infeasible.json", output, "--solver", solver)
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert lines[0] == "solve: infeasible: stage length ended INFEASIBLE"
    assert len(lines) == 2
    assert lines[1].startswith("solve: infeasible: proved after ")
    assert lines[1].endswith(" work 0") or solver == "cp-sat"
    assert list(tmp_path.iterdir()) == []


def test_batch_answers_each_model_in_turn(tmp_path):
    print("test: one batch process solves, refuses and solves again")
    lines = [
        f"{CASES / 'two_stage.json'}\t{tmp_path / 'first.json'}",
        f"{CASES / 'infeasible.json'}\t{tmp_path / 'second.json'}",
        "no tab here",
        f"{CASES / 'two_stage.json'}\t{tmp_path / 'third.json'}",
    ]
    result = subprocess.run(
        [sys.executable, str(SOLVE), "--batch"],
        input="\n".join(lines) + "\n",
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 0, result.stderr
    ends = [line for line in result.stdout.splitlines() if line.startswith("solve: end ")]
    assert ends == ["solve: end 0", "solve: end 1", "solve: end 2", "solve: end 0"]
    assert "solve: infeasible: stage length ended INFEASIBLE" in result.stdout
    assert "is not MODEL<tab>OUTPUT" in result.stdout
    assert objectives(load(tmp_path / "first.json")) == [("count", 3), ("cost", 4)]
    assert load(tmp_path / "third.json")["values"] == [2, 1]
    assert not (tmp_path / "second.json").exists()


def test_batch_takes_no_model(tmp_path):
    print("test: --batch with a model named is refused")
    result = solve(CASES / "two_stage.json", tmp_path / "x.json", "--batch")
    assert result.returncode == 2
    assert "--batch takes no model" in result.stderr


def test_conflict_limit(tmp_path):
    print("test: market_split is OPTIMAL, then fails with --work 1")
    output = tmp_path / "market_split.json"
    result = solve(CASES / "market_split.json", output)
    assert result.returncode == 0, result.stderr
    first = load(output)["stages"][0]
    assert first["status"] == "OPTIMAL"
    assert first["work"] > 1

    # spend the limit on the first stage
    output.unlink()
    result = solve(CASES / "market_split.json", output, "--work", "1")
    assert result.returncode == 1
    line = result.stderr.splitlines()[0]
    assert line in (
        "solve: market_split: stage slack ended FEASIBLE",
        "solve: market_split: stage slack ended UNKNOWN",
    )
    assert list(tmp_path.iterdir()) == []


def test_z3_resource_limit(tmp_path):
    print("test: market_split fails under z3 with --work 1")
    output = tmp_path / "market_split.json"
    options = ("--solver", "z3", "--work", "1")
    result = solve(CASES / "market_split.json", output, *options)
    assert result.returncode == 1
    line = result.stderr.splitlines()[0]
    assert line == "solve: market_split: stage slack ended UNKNOWN"
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled.json", "not valid JSON (Expecting value at line 11 column 31)"),
        ("missing.json", "cannot read (No such file or directory)"),
        (
            "wrong_format.json",
            'format is "switchslice-solution-1", not "switchslice-model-2"',
        ),
        ("bad_index.json", "constraint 1 refers to variable 99 of 2"),
    ],
)
def test_bad_file(tmp_path, name, message):
    print(f"test: {name} is refused")
    model = CASES / name
    code, error = refuse(model, tmp_path / "solution.json")
    assert code == 2
    assert error == f"solve: {model}: {message}\n"
    assert list(tmp_path.iterdir()) == []


def set_path(model, path, value):
    record = model
    for key in path[:-1]:
        record = record[key]
    record[path[-1]] = value


@pytest.mark.parametrize(
    "path, value, message",
    [
        (("seed",), True, "seed true is not an integer from 0 to 2147483647"),
        (("stages", 0, "work"), 0, "stage 0 work 0 is not a positive integer"),
        (("variables", 1, "lb"), 6, "variable 1 has lb 6 above ub 5"),
        (
            ("stages", 1, "terms", 0, 1),
            1.5,
            "stage 1 has coefficient 1.5, not a 64-bit integer",
        ),
        (("constraints", 0, "lb"), "3", 'constraint 0 lb "3" is neither'),
        (("stages",), [], "stages is empty"),
    ],
)
def test_bad_model(tmp_path, path, value, message):
    print(f"test: {'.'.join(map(str, path))} = {json.dumps(value)} is refused")
    model = load(CASES / "two_stage.json")
    set_path(model, path, value)
    model_path = tmp_path / "model.json"
    model_path.write_text(json.dumps(model), encoding="utf-8")
    code, error = refuse(model_path, tmp_path / "solution.json")
    assert code == 2
    assert error.startswith(f"solve: {model_path}: {message}")
    assert len(error.splitlines()) == 1
    assert sorted(tmp_path.iterdir()) == [model_path]


def test_repeatable(tmp_path):
    print("test: market_split solved twice gives the same bytes")
    first = tmp_path / "first.json"
    second = tmp_path / "second.json"
    assert solve(CASES / "market_split.json", first).returncode == 0
    assert solve(CASES / "market_split.json", second).returncode == 0
    text = first.read_text(encoding="utf-8")
    assert text == second.read_text(encoding="utf-8")
    assert text == json.dumps(json.loads(text), indent=1, sort_keys=True) + "\n"


@pytest.mark.parametrize("name", ["two_stage", "market_split"])
def test_z3_matches_cp_sat(tmp_path, name):
    print(f"test: {name} has the same stage optima under CP-SAT and z3")
    cp_sat = tmp_path / "cp_sat.json"
    z3 = tmp_path / "z3.json"
    result = solve(CASES / f"{name}.json", cp_sat)
    assert result.returncode == 0, result.stderr
    result = solve(CASES / f"{name}.json", z3, "--solver", "z3")
    assert result.returncode == 0, result.stderr

    solution = load(z3)
    assert solution["solver"] == "z3"
    assert solution["version"] == pinned("z3-solver")
    assert [stage["status"] for stage in solution["stages"]] == ["OPTIMAL"] * 2
    assert objectives(solution) == objectives(load(cp_sat))


def tie_model(hold, search="lp"):
    # every split of x + y = 3 ties in the first stage; the second wants y small
    return {
        "format": "switchslice-model-2",
        "cell": "tie",
        "seed": 1,
        "variables": [{"name": "x", "lb": 0, "ub": 5}, {"name": "y", "lb": 0, "ub": 5}],
        "constraints": [{"name": "sum", "terms": [[0, 1], [1, 1]], "lb": 3, "ub": None}],
        "stages": [
            {"name": "length", "terms": [[0, 1], [1, 1]], "work": 100000, "search": search, "hold": []},
            {"name": "balance", "terms": [[1, 1]], "work": 100000, "search": search, "hold": hold},
        ],
    }


@pytest.mark.parametrize("solver", ["cp-sat", "z3"])
def test_hold_keeps_the_first_stage_value(tmp_path, solver):
    print(f"test: a held x keeps its first-stage value under {solver}")
    model_path = tmp_path / "tie.json"
    results = {}
    for hold in ([], [0]):
        model_path.write_text(json.dumps(tie_model(hold)), encoding="utf-8")
        output = tmp_path / f"tie_{len(hold)}.json"
        result = solve(model_path, output, "--solver", solver)
        assert result.returncode == 0, result.stderr
        results[len(hold)] = load(output)

    # free, the second stage moves all of the sum onto x
    assert results[0]["values"] == [3, 0]

    # held, x stays where the first stage put it
    x, y = results[1]["values"]
    assert x + y == 3
    assert objectives(results[1]) == [("length", 3), ("balance", y)]
    if solver == "cp-sat":
        assert x != 3, "the first stage chose x = 3, so this model does not show the hold"


def test_core_and_lp_search_agree(tmp_path):
    print("test: market_split has the same optimum under core and LP search")
    model = load(CASES / "market_split.json")
    found = []
    for search in ("core", "lp"):
        for stage in model["stages"]:
            stage["search"] = search
        model_path = tmp_path / f"{search}.json"
        model_path.write_text(json.dumps(model), encoding="utf-8")
        result = solve(model_path, tmp_path / f"{search}_solution.json")
        assert result.returncode == 0, result.stderr
        found.append(objectives(load(tmp_path / f"{search}_solution.json")))
    assert found[0] == found[1]


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda m: m["stages"][1].update(search="fast"), 'stage 1 search "fast" is not one of core, lp'),
        (lambda m: m["stages"][1].update(hold=[7]), "stage 1 holds 7, not a variable index"),
        (lambda m: m["stages"][1].update(hold=0), "stage 1 hold is not a list"),
        (lambda m: m["stages"][0].update(hold=[0]), "stage 0 holds variables, but no stage comes before it"),
        (lambda m: m["stages"][0].pop("search"), "stage 0 has no search"),
    ],
)
def test_bad_stage_keys(tmp_path, change, message):
    print(f"test: a stage is refused with: {message}")
    model = tie_model([0])
    change(model)
    model_path = tmp_path / "model.json"
    model_path.write_text(json.dumps(model), encoding="utf-8")
    code, error = refuse(model_path, tmp_path / "solution.json")
    assert code == 2
    assert error == f"solve: {model_path}: {message}\n"
    assert sorted(tmp_path.iterdir()) == [model_path]
