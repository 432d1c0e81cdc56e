# Keeper judgement of the corner benches

import decimal
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import corners  # noqa: E402

NODES = {"mux2p_1": ("M", ("a1_fall", "s_fall")), "xor2x_1": ("F", ("b_rise", "a_rise"))}


def log(mux_hold="0.7", mux_fight="0.06", xor_hold="0.7", xor_fight="0.06", pulled="1e-09", drop=None):
    lines = [
        f"hold_mux2p_1__M = {mux_hold}",
        f"hold_xor2x_1__F = {xor_hold}",
        f"fight_mux2p_1__M = {mux_fight}",
        f"fight_xor2x_1__F = {xor_fight}",
        f"pulled_mux2p_1__M__a1_fall = {pulled}",
        "pulled_mux2p_1__M__s_fall = 2e-09",
        "pulled_xor2x_1__F__b_rise = 3e-09",
        "pulled_xor2x_1__F__a_rise = 4e-09",
    ]
    return "\n".join(line for line in lines if drop is None or not line.startswith(drop))


def judged(text, supply="1.95"):
    figures, problems = corners.read_keeper(text)
    results, missing = corners.judge_keeper(figures, supply, NODES)
    return {stem: (margin, highest, held) for stem, margin, highest, held in results}, problems + missing


def test_margin_is_hold_less_fight():
    print("test: contention margin of each node")
    results, problems = judged(log(mux_fight="0.1", xor_fight="0.2"))
    assert not problems
    assert results["mux2p_1__M"][0] == decimal.Decimal("600.0")
    assert results["xor2x_1__F"][0] == decimal.Decimal("500.0")


def test_just_past_the_limit():
    print("test: a keeper that wins by 0.1 mV gives a negative margin")
    results, _ = judged(log(mux_hold="0.5000", mux_fight="0.5001"))
    assert results["mux2p_1__M"][0] < 0
    results, _ = judged(log(mux_hold="0.5001", mux_fight="0.5000"))
    assert results["mux2p_1__M"][0] > 0


def test_highest_pulled_level_in_both_orders():
    print("test: the highest pulled level of a node is judged")
    results, _ = judged(log(pulled="0.196"))
    assert results["mux2p_1__M"][1] == decimal.Decimal("0.196") and not results["mux2p_1__M"][2]
    results, _ = judged(log(pulled="0.194"))
    assert results["mux2p_1__M"][2]
    results, _ = judged(log(pulled="1e-12"))
    assert results["mux2p_1__M"][1] == decimal.Decimal("2e-09")


def test_missing_line_fails():
    print("test: a missing figure is a problem")
    results, problems = judged(log(drop="fight_xor2x_1"))
    assert "xor2x_1__F" not in results
    assert any("fight_xor2x_1__F missing" in problem for problem in problems)


def test_garbled_and_error_lines_fail():
    print("test: garbled figures and ngspice errors are problems")
    _, problems = judged(log(mux_hold="0.7.1"))
    assert any("garbled" in problem for problem in problems)
    _, problems = judged(log(mux_hold="nan"))
    assert any("garbled" in problem for problem in problems)
    _, problems = judged(log() + "\nError: no such vector")
    assert any("error" in problem for problem in problems)


def test_empty_log_fails():
    print("test: an empty log leaves every node missing")
    results, problems = judged("")
    assert not results and len(problems) == 8


KEY = "switchslice:miss:corners_ff_n40C_1v95_mux2p_1__M_contention"
OTHER_ROWS = "switchslice:liberty:*                 Liberty is not characterised yet\nmac8:*  not built yet\n"


def pending(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text(OTHER_ROWS + rows, encoding="utf-8")
    return path


def sorted_out(misses, corner="ff_n40C_1v95", stem="mux2p_1__M", check="contention"):
    return corners.sort_out(corner, stem, check, "the keeper wins by 3.0 mV", misses)


def test_listed_miss_passes(tmp_path):
    print("test: a negative figure with its pending row is a listed miss")
    misses = corners.read_misses(pending(tmp_path, f"{KEY}   the keeper is sized for ss\tat -40 C\n"))
    assert misses == {KEY: "the keeper is sized for ss\tat -40 C"}
    listed, line = sorted_out(misses)
    assert listed and line.endswith("(listed miss: the keeper is sized for ss\tat -40 C)")


def test_comment_row_is_a_listed_miss(tmp_path):
    print("test: a miss written as a comment row, the form signoff skips, is read the same")
    misses = corners.read_misses(pending(tmp_path, f"# tool: a note on the rows below\n# {KEY}   the keeper is sized for ss\n"))
    assert misses == {KEY: "the keeper is sized for ss"}
    assert sorted_out(misses)[0]
    with pytest.raises(ValueError, match="garbled row"):
        corners.read_misses(pending(tmp_path, f"# {KEY}\n"))


def test_unlisted_miss_fails(tmp_path):
    print("test: the same figure without its row fails and names the key")
    misses = corners.read_misses(pending(tmp_path, ""))
    assert misses == {}
    listed, line = sorted_out(misses)
    assert not listed and "listed miss" not in line and f"no pending row {KEY}" in line


def test_row_of_another_corner_node_or_check_does_not_cover(tmp_path):
    print("test: a row for another corner, node or check covers nothing else")
    rows = [
        "switchslice:miss:corners_snfp_n40C_1v60_mux2p_1__M_contention other corner",
        "switchslice:miss:corners_ff_n40C_1v95_xor2x_1__F_contention other node",
        "switchslice:miss:corners_ff_n40C_1v95_mux2p_1__M_pull other check",
        "switchslice:miss:corners_ff_n40C_1v95_mux2p_1__M no check",
        f"{KEY}_extra longer key",
    ]
    misses = corners.read_misses(pending(tmp_path, "\n".join(rows) + "\n"))
    assert len(misses) == len(rows)
    listed, line = sorted_out(misses)
    assert not listed and KEY in line
    listed, line = sorted_out(misses, corner="snfp_n40C_1v60")
    assert listed and "other corner" in line
    listed, line = sorted_out(misses, stem="xor2x_1__F")
    assert listed and "other node" in line


def test_missing_pending_fails(tmp_path, capsys):
    with capsys.disabled():
        print("test: a missing or unreadable pending list fails")
    for path, words in [(tmp_path / "nofile", "cannot read"), (tmp_path, "cannot read")]:
        with pytest.raises(ValueError, match=words):
            corners.read_misses(path)
    undecodable = tmp_path / "latin"
    undecodable.write_bytes(f"{KEY} caf\xe9\n".encode("latin-1"))
    with pytest.raises(ValueError, match="not UTF-8"):
        corners.read_misses(undecodable)

    # The run stops before any deck
    report = tmp_path / "corners.md"
    assert corners.main(["--pending", str(tmp_path / "nofile"), "--report", str(report)]) == 1
    assert "cannot read the pending list" in capsys.readouterr().err and not report.exists()


def test_row_without_reason_fails(tmp_path):
    print("test: a corner row with no reason, no name or listed twice is garbled")
    for rows, words in [
        (f"{KEY}\n", "garbled"),
        (f"{KEY}   \t \n", "garbled"),
        ("switchslice:miss:corners_ reason without a name\n", "garbled"),
        (f"{KEY} first reason\n{KEY} second reason\n", "listed twice"),
    ]:
        with pytest.raises(ValueError, match=words):
            corners.read_misses(pending(tmp_path, rows))


def test_project_pending_list_reads():
    print("test: the project's own pending list reads")
    misses = corners.read_misses()
    assert all(key.startswith(corners.MISS_KEY) and reason for key, reason in misses.items())
