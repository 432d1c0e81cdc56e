# Tests of the optimum check

import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import optimum_check  # noqa: E402


def record(objective=1259, status="OPTIMAL"):
    stages = [{"name": "length", "status": "OPTIMAL", "objective": 13265}, {"name": "balance", "status": status, "objective": objective}]
    return {"cell": "mux2p_1", "unit_models": [{"model": "mux2p_1-u1", "stages": stages}]}


def setup(tmp_path, built, expected=None):
    folder = tmp_path / "record"
    folder.mkdir()
    (folder / "mux2p_1.json").write_text(built if isinstance(built, str) else json.dumps(built))
    committed = tmp_path / "library.json"
    optima = expected or {"mux2p_1-u1/length": ["OPTIMAL", 13265], "mux2p_1-u1/balance": ["OPTIMAL", 1259]}
    committed.write_text(json.dumps({"optima": optima}))
    return ["--records", str(folder), "--expected", str(committed)]


def test_equal_optima_pass(tmp_path, capsys):
    print("test: built optima equal to the committed ones pass")
    assert optimum_check.main(setup(tmp_path, record())) == 0


def test_a_lower_or_higher_optimum_fails(tmp_path, capsys):
    print("test: an objective one below or one above the committed one fails")
    for objective in (1258, 1260):
        folder = tmp_path / str(objective)
        folder.mkdir()
        assert optimum_check.main(setup(folder, record(objective))) == 1
        assert "against the committed OPTIMAL 1259" in capsys.readouterr().out


def test_another_status_fails(tmp_path, capsys):
    print("test: a stage that ends FEASIBLE fails")
    assert optimum_check.main(setup(tmp_path, record(status="FEASIBLE"))) == 1


def test_missing_and_extra_stages_fail(tmp_path, capsys):
    print("test: a committed stage that was not built, and a built stage that is not committed, fail")
    extra = {"mux2p_1-u1/length": ["OPTIMAL", 13265], "mux2p_1-u1/balance": ["OPTIMAL", 1259], "mux2p_1-u0/length": ["OPTIMAL", 1]}
    (tmp_path / "a").mkdir()
    assert optimum_check.main(setup(tmp_path / "a", record(), extra)) == 1
    assert "no built stage" in capsys.readouterr().out
    fewer = {"mux2p_1-u1/length": ["OPTIMAL", 13265]}
    (tmp_path / "b").mkdir()
    assert optimum_check.main(setup(tmp_path / "b", record(), fewer)) == 1
    assert "built but not committed" in capsys.readouterr().out


def test_garbled_or_missing_records_fail(tmp_path, capsys):
    print("test: a garbled record, a record with no stages and an empty record folder fail")
    (tmp_path / "a").mkdir()
    assert optimum_check.main(setup(tmp_path / "a", "{not json")) == 1
    (tmp_path / "b").mkdir()
    assert optimum_check.main(setup(tmp_path / "b", {"cell": "mux2p_1"})) == 1
    empty = tmp_path / "empty"
    empty.mkdir()
    assert optimum_check.main(["--records", str(empty), "--expected", str(optimum_check.EXPECTED)]) == 1
    assert "cannot compare" in capsys.readouterr().out
