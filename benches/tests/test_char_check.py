# Characterisation check tests

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "char_check.py"

# load the script in-process for the parser and ratio tests
spec = importlib.util.spec_from_file_location("char_check", SCRIPT)
char_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(char_check)
CheckError = char_check.CheckError

LIBERTY = """/* test library */
library (test) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.05") ;
    index_2 ("0.001, 0.008") ;
  }
  power_lut_template (energy_template) {
    index_1 ("0.01, 0.05") ;
    index_2 ("0.001, 0.008") ;
  }
  cell (inv_2) {
    pin (A) {
      direction : input ;
      capacitance : 0.0051 ;
    }
    pin (Y) {
      function : "!A" ;
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \\
            "0.0146, 0.02", \\
            "0.0142, 0.03" ) ;
        }
        fall_power (energy_template) {
          values ( \\
            "-0.0044, -0.01", \\
            "-0.0052, -0.02" ) ;
        }
      }
    }
  }
  cell (mux2p_1) {
    pin (Y) {
      timing () {
        related_pin : "A0" ;
        cell_rise (delay_template) {
          values ( "0.5, 0.6", "0.7, 0.8" ) ;
        }
      }
      timing () {
        related_pin : "A1" ;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.05") ;
          values ( \\
            "0.188, 0.243", \\
            "0.181, 0.2365" ) ;
        }
      }
    }
  }
}
"""


def parsed(text=LIBERTY):
    return char_check.parse_liberty(text, "test.lib")


def a1_rise(library):
    timing = char_check.child(char_check.child(char_check.child(library, "cell", "mux2p_1"), "pin", "Y"),
                              "timing", related="A1")
    return char_check.child(timing, "cell_rise")


# Parse Liberty
def test_good_liberty_is_read():
    print("test: pin capacitance, a delay entry and an energy entry are read")
    library = parsed()
    pin = char_check.child(char_check.child(library, "cell", "inv_2"), "pin", "A")
    assert char_check.attribute(pin, "capacitance") == 0.0051
    assert char_check.table_value(library, a1_rise(library), 0.05, 0.008) == 0.2365
    assert char_check.table_value(library, a1_rise(library), 0.01, 0.008) == 0.243
    power = char_check.child(char_check.child(char_check.child(library, "cell", "inv_2"), "pin", "Y"),
                             "internal_power", related="A")
    assert char_check.table_value(library, char_check.child(power, "fall_power"), 0.01, 0.001) == -0.0044


@pytest.mark.parametrize("old, new", [
    ("capacitance : 0.0051 ;", "capacitance : 0.0051x ;"),
    ("capacitance : 0.0051 ;", "capacitance : nan ;"),
    ("capacitance : 0.0051 ;", "capacitance : 0.0051"),
    ("capacitance : 0.0051 ;", "capacitance : ;"),
    ('"0.181, 0.2365"', '"0.181, 0.23.65"'),
    ('"0.181, 0.2365"', '"0.181"'),
    ('"0.181, 0.2365"', '"0.181, 0.2365'),
    ("/* test library */", "/* test library"),
    ("    pin (A) {", "    pin (A) {{"),
    ("direction : input ;", "direction : input ;\n      direction : output ;"),
])
def test_garbled_liberty_fails(old, new):
    print(f"test: {new!r} in place of {old!r} fails")
    assert old in LIBERTY
    with pytest.raises(CheckError):
        library = parsed(LIBERTY.replace(old, new, 1))
        pin = char_check.child(char_check.child(library, "cell", "inv_2"), "pin", "A")
        char_check.attribute(pin, "capacitance")
        char_check.table_value(library, a1_rise(library), 0.05, 0.008)


def test_missing_table_fails():
    print("test: a timing group without cell_rise, and a point off the axes, fail")
    library = parsed(LIBERTY.replace("cell_rise (delay_template) {\n          index_1", "cell_fall (delay_template) {\n          index_1"))
    timing = char_check.child(char_check.child(char_check.child(library, "cell", "mux2p_1"), "pin", "Y"),
                              "timing", related="A1")
    with pytest.raises(CheckError, match="has no cell_rise"):
        char_check.child(timing, "cell_rise")
    with pytest.raises(CheckError, match="has no load 0.003"):
        char_check.table_value(parsed(), a1_rise(parsed()), 0.05, 0.003)


def test_missing_template_fails():
    print("test: a table whose template is missing fails")
    library = parsed(LIBERTY.replace("power_lut_template (energy_template)", "power_lut_template (other)"))
    power = char_check.child(char_check.child(char_check.child(library, "cell", "inv_2"), "pin", "Y"),
                             "internal_power", related="A")
    with pytest.raises(CheckError, match="templates"):
        char_check.table_value(library, char_check.child(power, "rise_power"), 0.01, 0.001)


def test_missing_liberty_file_fails(tmp_path):
    print("test: a missing Liberty file fails, in-process and from the command line")
    with pytest.raises(CheckError, match="no Liberty file"):
        char_check.read_liberty(tmp_path / "switchslice__tt_025C_1v80.lib")
    run = subprocess.run([sys.executable, str(SCRIPT), "--library-folder", str(tmp_path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "no Liberty file" in run.stderr


# Judge ratios against the bounds
@pytest.mark.parametrize("ratio, bounds, inside", [
    (0.701, char_check.HAND_BOUNDS, True),
    (0.699, char_check.HAND_BOUNDS, False),
    (1.399, char_check.HAND_BOUNDS, True),
    (1.401, char_check.HAND_BOUNDS, False),
    (0.951, char_check.SIMULATION_BOUNDS, True),
    (0.949, char_check.SIMULATION_BOUNDS, False),
    (1.049, char_check.SIMULATION_BOUNDS, True),
    (1.051, char_check.SIMULATION_BOUNDS, False),
    (-1.0, char_check.HAND_BOUNDS, False),
])
def test_ratio_against_bounds(ratio, bounds, inside):
    print(f"test: ratio {ratio} against {bounds}")
    found, result = char_check.compare(ratio * 2.5, 2.5, bounds)
    assert found == pytest.approx(ratio)
    assert result is inside


def test_bounds_are_tighter_than_a_factor_of_two():
    assert 0.5 < char_check.HAND_BOUNDS[0] and char_check.HAND_BOUNDS[1] < 2.0
    assert char_check.SIMULATION_BOUNDS == (0.95, 1.05)


def test_zero_reference_fails():
    with pytest.raises(CheckError):
        char_check.compare(1.0, 0.0, char_check.HAND_BOUNDS)


# Read ngspice logs
GOOD_LOG = """  Measurements for Transient Analysis

delay_a0_low        =  2.366178e-10 targ=  7.782844e-10 trig=  5.416667e-10
delay_a0_high       =  2.366198e-10 targ=  7.782865e-10 trig=  5.416667e-10
"""
FAILED_LOG = """  Measurements for Transient Analysis

Error: measure  delay_a0_high  trig(TARG) : out of interval
 .meas tran delay_a0_high trig v(a1) val=    9.000000000000000e-01     rise=1 targ v(y_high) val=    9.0e-01  rise=1 failed!
delay_a0_low        =  2.366178e-10 targ=  7.782844e-10 trig=  5.416667e-10
"""


def test_measures_are_read():
    print("test: both delays are read from a good log")
    found = char_check.measures(GOOD_LOG, char_check.DELAY_MEASURES)
    assert found == {"delay_a0_low": 2.366178e-10, "delay_a0_high": 2.366198e-10}


@pytest.mark.parametrize("log, message", [
    (FAILED_LOG, "ngspice reported"),
    (" .meas tran delay_a0_high trig v(a1) val=0.9 rise=1 targ v(y_high) val=0.9 rise=1 failed!\n" + GOOD_LOG,
     "failed!"),
    (GOOD_LOG.replace("delay_a0_high       =  2.366198e-10", "delay_a0_higher = 1e-10"), "no delay_a0_high"),
    (GOOD_LOG.replace("2.366198e-10", "2.36x"), "not a number"),
    (GOOD_LOG + "delay_a0_low = 3e-10\n", "twice"),
    (GOOD_LOG + "doAnalyses: TRAN:  Timestep too small\n", "ngspice reported"),
])
def test_bad_log_fails(log, message):
    print(f"test: a log fails with {message!r}")
    with pytest.raises(CheckError, match=message):
        char_check.measures(log, char_check.DELAY_MEASURES)


@pytest.mark.parametrize("delays, name", [
    ({"delay_a0_low": 2.0e-10, "delay_a0_high": 2.5e-10}, "delay_a0_high"),
    ({"delay_a0_high": 2.5e-10, "delay_a0_low": 2.0e-10}, "delay_a0_high"),
    ({"delay_a0_low": 2.5e-10, "delay_a0_high": 2.0e-10}, "delay_a0_low"),
    ({"delay_a0_high": 2.0e-10, "delay_a0_low": 2.5e-10}, "delay_a0_low"),
])
def test_slowest_side_state(delays, name):
    print(f"test: the slower of {delays} is {name}")
    assert char_check.slowest(delays) == (name, 2.5e-10)


# Run the delay check on a stand-in for ngspice
def fake_ngspice(tmp_path, log, status=0):
    path = tmp_path / "fake_ngspice"
    (tmp_path / "fake.log").write_text(log)
    path.write_text(f"#!/bin/sh\ncat '{tmp_path / 'fake.log'}'\nexit {status}\n")
    path.chmod(0o755)
    return str(path)


@pytest.fixture
def netlists(tmp_path, monkeypatch):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "mux2p_1.spice").write_text("* stand-in\n")
    monkeypatch.setattr(char_check, "NETLISTS", folder)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def test_delay_check_passes_and_fails_on_the_slower_state(tmp_path, netlists):
    print("test: the table is compared with the slower side state, in either order")
    library = parsed()
    work = tmp_path / "work"
    assert char_check.check_delay(library, char_check.DELAY_DECK, work, fake_ngspice(tmp_path, GOOD_LOG))
    for low, high in (("2.366178e-10", "2.6e-10"), ("2.6e-10", "2.366198e-10")):
        log = GOOD_LOG.replace("2.366178e-10", low).replace("2.366198e-10", high)
        assert not char_check.check_delay(library, char_check.DELAY_DECK, work, fake_ngspice(tmp_path, log))


def test_delay_check_fails_on_a_failed_measure(tmp_path, netlists):
    print("test: a failed measure in the ngspice log fails the delay check")
    with pytest.raises(CheckError, match="ngspice reported: Error: measure  delay_a0_high"):
        char_check.check_delay(parsed(), char_check.DELAY_DECK, tmp_path, fake_ngspice(tmp_path, FAILED_LOG))


def test_delay_check_fails_when_ngspice_fails(tmp_path, netlists):
    print("test: ngspice exiting non-zero, or missing, fails the delay check")
    with pytest.raises(CheckError, match="exited with 1"):
        char_check.check_delay(parsed(), char_check.DELAY_DECK, tmp_path, fake_ngspice(tmp_path, GOOD_LOG, 1))
    with pytest.raises(CheckError, match="not on PATH"):
        char_check.check_delay(parsed(), char_check.DELAY_DECK, tmp_path, str(tmp_path / "nongspice"))


def test_deck_point_is_a_table_point(tmp_path):
    print("test: the deck sets slew 0.05 ns and load 0.008 pF; a missing deck or parameter fails")
    assert char_check.deck_point(char_check.DELAY_DECK) == (0.05, 0.008)
    with pytest.raises(CheckError, match="cannot read the deck"):
        char_check.deck_point(tmp_path / "missing.sp")
    deck = tmp_path / "deck.sp"
    deck.write_text(char_check.DELAY_DECK.read_text().replace("load_pf=0.008", "cload=8f"))
    with pytest.raises(CheckError, match="no .param load_pf"):
        char_check.deck_point(deck)


# Work out hand terms on a stand-in card
NETLIST = """* stand-in inverter
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB pmodel ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.2
X1 VGND A Y VNB nmodel ad=0.25 pd=2.5 as=0.25 ps=2.5 w=0.5 l=0.2
C0 A Y 1e-16
C1 A VGND 2e-16
C2 Y VGND 3e-16
.ends inv
"""
FLAT = dict(toxe=3.9 * char_check.vth_hand.EPSILON_0, epsrox=1.0, cgso=1e-10, cgdo=2e-10, scale=1e-6,
            permod=1.0, bin="flat",
            **{f"{kind}{side}": value for side in "sd" for kind, value in
               (("cj", 1e-3), ("cjsw", 1e-10), ("cjswg", 2e-10), ("mj", 0.0), ("mjsw", 0.0), ("mjswg", 0.0),
                ("pb", 0.8), ("pbsw", 0.8), ("pbswg", 0.8))})


def card(model, width, length):
    return FLAT


def test_hand_terms_count_the_output_twice(tmp_path):
    print("test: overlap and wiring onto the switching output are counted twice")
    path = tmp_path / "inv.spice"
    path.write_text(NETLIST)
    _, transistors, capacitors = char_check.read_netlist(path, "inv")
    terms, _ = char_check.input_capacitance(transistors, capacitors, card, "A", "Y")
    assert terms["gate"] == pytest.approx((1.0 + 0.5) * 0.2e-12 / 3.9)
    assert terms["overlap"] == pytest.approx((1e-10 + 2 * 2e-10) * 1e-6 + (2 * 1e-10 + 2e-10) * 0.5e-6)
    assert terms["wiring"] == pytest.approx(2 * 1e-16 + 2e-16)
    terms, _ = char_check.output_charge(transistors, capacitors, card, "Y", "A", 1.8)
    junction = 1e-3 * 0.5e-12 + 1e-10 * 2e-6 + 2e-10 * 1e-6 + 1e-3 * 0.25e-12 + 1e-10 * 2e-6 + 2e-10 * 0.5e-6
    assert terms["junction"] == pytest.approx(junction * 1.8)
    assert terms["overlap"] == pytest.approx(2 * (2e-10 * 1e-6 + 1e-10 * 0.5e-6) * 1.8)
    assert terms["wiring"] == pytest.approx((2 * 1e-16 + 3e-16) * 1.8)


def test_junction_charge_is_less_than_zero_bias():
    print("test: a graded junction takes less charge than its zero-bias capacitance")
    assert char_check.junction_charge(1e-15, 0.7, 0.0, 1.8) == pytest.approx(1.8e-15)
    assert char_check.junction_charge(1e-15, 0.7, 0.5, 1.8) == pytest.approx(2 * 0.7e-15 * ((1 + 1.8 / 0.7) ** 0.5 - 1))
    assert char_check.junction_charge(1e-15, 0.7, 0.5, 1.8) < 1.8e-15


@pytest.mark.parametrize("old, new, message", [
    ("C2 Y VGND 3e-16", "C2 Y VGND 3e-1x6", "3e-1x6"),
    ("w=0.5 l=0.2", "w=0.5", "no l"),
    ("C2 Y VGND 3e-16", "R0 Y VGND 10", "neither"),
    (".ends inv\n", "", "no complete"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    print(f"test: {new!r} in the netlist fails")
    path = tmp_path / "inv.spice"
    path.write_text(NETLIST.replace(old, new))
    with pytest.raises(CheckError, match=message):
        char_check.read_netlist(path, "inv")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="no extracted netlist"):
        char_check.read_netlist(tmp_path / "inv.spice", "inv")
