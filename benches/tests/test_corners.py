# Keeper judgement of the corner benches

import decimal
import pathlib
import sys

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


def test_only_a_listed_miss_is_kept():
    print("test: a listed miss is reported, anything else fails")
    table = {("snfp_n40C_1v60", "mux2p_1__M", "settle"): "reason"}
    listed, line = corners.sort_out("snfp_n40C_1v60", "mux2p_1__M", "settle", "late", table)
    assert listed and "listed miss: reason" in line
    for corner, check in [("fnsp_n40C_1v60", "settle"), ("snfp_n40C_1v60", "margin")]:
        listed, line = corners.sort_out(corner, "mux2p_1__M", check, "late", table)
        assert not listed and "listed miss" not in line
