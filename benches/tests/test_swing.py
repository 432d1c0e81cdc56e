# Swing bench post script tests

import decimal
import importlib.util
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "swing.py"

# load the script in-process for the rounding tests
spec = importlib.util.spec_from_file_location("swing", SCRIPT)
swing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(swing)

TWO_NODES = [
    {"cell": "mux2p_1", "node": "M", "sense": "high", "arcs": ["a1_rise", "s_rise"]},
    {"cell": "xor2x_1", "node": "F", "sense": "low", "arcs": ["a_fall"]},
]


def run(tmp_path, log, nodes=TWO_NODES, environment=None):
    """Write the log and node list into tmp_path and run the script on them."""
    nodes_path = tmp_path / "nodes.json"
    nodes_path.write_text(nodes if isinstance(nodes, str) else json.dumps({"nodes": nodes}))
    command = [sys.executable, str(SCRIPT), "--nodes", str(nodes_path)]
    if log is not None:
        log_path = tmp_path / "run.log"
        log_path.write_text(log)
        command.insert(2, str(log_path))
    return subprocess.run(command, capture_output=True, text=True, timeout=60, env=environment)


def log_of(m_a1=1.6, m_s=1.5, m_switch=0.9, f_fall=0.3, f_switch=0.9,
           step=6, m_a1_settle=4.55123, m_s_settle=3.2, f_settle=2.8):
    """Return a deck log, mux2p_1 in ngspice's echo form and xor2x_1 in exponent form."""
    return (
        "Circuit: swing bench\n"
        "Doing analysis at TEMP = 25.000000\n"
        f"step_ns = {step:g}\n"
        f"level_mux2p_1__M__a1_rise = {m_a1:g}\n"
        f"level_mux2p_1__M__s_rise = {m_s:g}\n"
        f"switch_mux2p_1__M = {m_switch:g}\n"
        f"level_xor2x_1__F__a_fall = {f_fall:e}\n"
        f"switch_xor2x_1__F = {f_switch:e}\n"
        f"settle_mux2p_1__M__a1_rise = {m_a1_settle:g}\n"
        f"settle_mux2p_1__M__s_rise = {m_s_settle:g}\n"
        f"settle_xor2x_1__F__a_fall = {f_settle:e}\n"
        "ngspice-42 done\n"
    )


def figures(result):
    """Return the NAME = NUMBER lines of stdout as a dictionary of text."""
    pairs = (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return dict(pairs)


def assert_fails(result, words):
    assert result.returncode != 0
    assert figures(result) == {}
    assert words in result.stderr


# least margin
def test_first_node_smaller(tmp_path):
    result = run(tmp_path, log_of(m_a1=1.2, m_s=1.3, f_fall=0.2))
    assert result.returncode == 0, result.stderr
    assert figures(result) == {
        "margin_mux2p_1__M_mv": "300.0",
        "margin_xor2x_1__F_mv": "700.0",
        "settle_mux2p_1__M_ns": "4.56",
        "settle_xor2x_1__F_ns": "2.80",
        "settle_slack_ns": "1.44",
        "min_margin_mv": "300.0",
    }
    assert list(figures(result)) == [
        "margin_mux2p_1__M_mv", "margin_xor2x_1__F_mv", "settle_mux2p_1__M_ns",
        "settle_xor2x_1__F_ns", "settle_slack_ns", "min_margin_mv",
    ]


def test_second_node_smaller(tmp_path):
    result = run(tmp_path, log_of(m_a1=1.6, m_s=1.7, f_fall=0.75))
    assert result.returncode == 0, result.stderr
    assert figures(result)["margin_xor2x_1__F_mv"] == "150.0"
    assert figures(result)["min_margin_mv"] == "150.0"


def test_least_arc_either_order(tmp_path):
    for first, second in ((1.25, 1.45), (1.45, 1.25)):
        result = run(tmp_path, log_of(m_a1=first, m_s=second))
        assert result.returncode == 0, result.stderr
        assert figures(result)["margin_mux2p_1__M_mv"] == "350.0"
        assert figures(result)["min_margin_mv"] == "350.0"


# sense
def test_high_and_low_sense(tmp_path):
    result = run(tmp_path, log_of(m_a1=1.0, m_s=1.0, f_fall=1.0))
    assert result.returncode == 0, result.stderr
    assert figures(result)["margin_mux2p_1__M_mv"] == "100.0"
    assert figures(result)["margin_xor2x_1__F_mv"] == "-100.0"
    assert figures(result)["min_margin_mv"] == "-100.0"


# just past the limit
def test_tenth_of_a_millivolt(tmp_path):
    below = run(tmp_path, log_of(m_a1=0.8999, m_s=1.2))
    assert below.returncode == 0, below.stderr
    assert figures(below)["min_margin_mv"] == "-0.1"
    above = run(tmp_path, log_of(m_a1=0.9001, m_s=1.2))
    assert above.returncode == 0, above.stderr
    assert figures(above)["min_margin_mv"] == "0.1"


def test_rounding_never_raises_a_margin():
    assert swing.millivolts(decimal.Decimal("-0.04")) == "-0.1"
    assert swing.millivolts(decimal.Decimal("0.04")) == "0.0"
    assert swing.millivolts(decimal.Decimal("-0.00")) == "0.0"


# slowest settle
def test_slowest_arc_either_order(tmp_path):
    for first, second in ((4.2, 5.1), (5.1, 4.2)):
        print(f"settle a1_rise {first} ns, s_rise {second} ns")
        result = run(tmp_path, log_of(m_a1_settle=first, m_s_settle=second))
        assert result.returncode == 0, result.stderr
        assert figures(result)["settle_mux2p_1__M_ns"] == "5.10"
        assert figures(result)["settle_slack_ns"] == "0.90"


def test_slowest_node_either_order(tmp_path):
    for mux, xor in ((4.5, 3.0), (3.0, 4.5)):
        print(f"settle mux2p_1 {mux} ns, xor2x_1 {xor} ns")
        result = run(tmp_path, log_of(m_a1_settle=mux, m_s_settle=2.0, f_settle=xor))
        assert result.returncode == 0, result.stderr
        assert figures(result)["settle_mux2p_1__M_ns"] == f"{mux:.2f}"
        assert figures(result)["settle_xor2x_1__F_ns"] == f"{xor:.2f}"
        assert figures(result)["settle_slack_ns"] == "1.50"


def test_settle_at_the_step(tmp_path):
    late = run(tmp_path, log_of(m_a1_settle=6.001))
    assert late.returncode == 0, late.stderr
    assert figures(late)["settle_mux2p_1__M_ns"] == "6.01"
    assert figures(late)["settle_slack_ns"] == "-0.01"
    early = run(tmp_path, log_of(m_a1_settle=5.999))
    assert early.returncode == 0, early.stderr
    assert figures(early)["settle_mux2p_1__M_ns"] == "6.00"
    assert figures(early)["settle_slack_ns"] == "0.00"


def test_rounding_never_shortens_a_settle_time():
    assert swing.nanoseconds(decimal.Decimal("4.551"), decimal.ROUND_CEILING) == "4.56"
    assert swing.nanoseconds(decimal.Decimal("-0"), decimal.ROUND_CEILING) == "0.00"
    assert swing.slack(decimal.Decimal("6"), decimal.Decimal("6")) == "0.00"
    assert swing.slack(decimal.Decimal("6"), decimal.Decimal("4.5e-999999999")) == "5.99"
    assert swing.slack(decimal.Decimal("6.0000000000000000000000000000001"), decimal.Decimal("6")) == "0.00"


# missing figures
def test_missing_arc(tmp_path):
    log = log_of().replace("level_mux2p_1__M__s_rise", "level_mux2p_1__M__s_fall")
    assert_fails(run(tmp_path, log), "level_mux2p_1__M__s_rise missing")


def test_missing_switch(tmp_path):
    log = log_of().replace("switch_xor2x_1__F = ", "ignored = ")
    assert_fails(run(tmp_path, log), "switch_xor2x_1__F missing")


def test_missing_settle(tmp_path):
    log = log_of().replace("settle_mux2p_1__M__s_rise", "settle_mux2p_1__M__s_fall")
    assert_fails(run(tmp_path, log), "settle_mux2p_1__M__s_rise missing")


def test_missing_step(tmp_path):
    log = log_of().replace("step_ns = ", "ignored = ")
    assert_fails(run(tmp_path, log), "step_ns missing")


# bad logs
def test_empty_log(tmp_path):
    assert_fails(run(tmp_path, ""), "is empty")


def test_missing_log(tmp_path):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "absent.log")],
        capture_output=True, text=True, timeout=60,
    )
    assert_fails(result, "cannot read log")


def test_garbled_values(tmp_path):
    # An empty value is what echo prints after a failed meas.
    for value in ("1.2.3", "nan", "inf", "3.1", "1.5 V", ""):
        log = log_of() + f"level_x__M__a = {value}\n"
        assert_fails(run(tmp_path, log), "level_x__M__a")


def test_garbled_settle(tmp_path):
    for value in ("4.5.1", "nan", "inf", "4.5 ns", "", "1000.01"):
        print(f"settle value {value!r}")
        log = log_of() + f"settle_x__M__a = {value}\n"
        assert_fails(run(tmp_path, log), "settle_x__M__a")
    for line in ("settle_mux2p_1__M = 4", "settle_x__M__a=4", "step_ns: 6", "step_ns = 6 ns"):
        print(f"settle line {line!r}")
        assert_fails(run(tmp_path, log_of() + line + "\n"), "garbled figure")


def test_negative_settle(tmp_path):
    for log in (log_of(m_a1_settle=-0.1), log_of(f_settle=-1e-9)):
        assert_fails(run(tmp_path, log), "ns is outside 0 to 1000 ns")
    zero = run(tmp_path, log_of(m_a1_settle=0, m_s_settle=0, f_settle=0))
    assert zero.returncode == 0, zero.stderr
    assert figures(zero)["settle_slack_ns"] == "6.00"


def test_step_out_of_range(tmp_path):
    for step in (0, -6, 1001):
        print(f"step {step} ns")
        assert_fails(run(tmp_path, log_of(step=step)), "step_ns")


def test_step_twice(tmp_path):
    assert_fails(run(tmp_path, log_of() + "step_ns = 7\n"), "given twice")
    assert run(tmp_path, log_of() + "step_ns = 6.0e+00\n").returncode == 0


def test_name_twice(tmp_path):
    log = log_of() + "switch_mux2p_1__M = 9.1e-01\n"
    assert_fails(run(tmp_path, log), "given twice")
    assert run(tmp_path, log_of() + "switch_mux2p_1__M = 0.90\n").returncode == 0


def test_ngspice_error(tmp_path):
    log = "Error: unknown subckt: xmux\n" + log_of()
    assert_fails(run(tmp_path, log), "ngspice reported an error")


def test_log_from_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(log_of())
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    result = run(tmp_path, None, environment=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("swing: 2 nodes, 3 arcs read from ")


# bad node lists
def test_garbled_nodes(tmp_path):
    bad_sense = [dict(TWO_NODES[0], sense="full")]
    for nodes, words in (("{\"nodes\": [", "is not JSON"), ("", "is not JSON"), ([], "lists no nodes"),
                         (bad_sense, "neither high nor low")):
        assert_fails(run(tmp_path, log_of(), nodes=nodes), words)


def test_committed_nodes_file():
    nodes = swing.read_nodes(swing.NODES)
    assert {node["sense"] for node in nodes} <= {"high", "low"}
