# Pass-gate hand calculation tests

import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "vth_hand.py"

# load the script in-process for the solver test
spec = importlib.util.spec_from_file_location("vth_hand", SCRIPT)
vth_hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vth_hand)

# One-bin stand-in for the kit, with the same layout: scale, corner parameters, then the subcircuit.
CARD = """* one-bin test card
.option scale=1.0u
.param sw_polycd = 0 sw_vth0_sky130_fd_pr__nfet_01v8 = 0.01
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8}
Msky130_fd_pr__nfet_01v8 d g s b test_model l = {l} w = {w} nf = {nf}
* + mulu0 = 1
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.model test_model.1 nmos
+ level = 54 lmin = 1E-7 lmax = 1E-6 wmin = 1E-7 wmax = 1E-5 binunit = 2
+ lint = {1.2E-8-sw_polycd} wint = 2.2E-8 xl = 0 xw = 0
+ ll = 0 lw = 0 lwl = 0 lln = 1 lwn = 1 wl = 0 ww = 0 wwl = 0 wln = 1 wwn = 1
+ vth0 = 0.45 lvth0 = 1E-9 k1 = 0.6 k2 = -0.02 k3 = 2 k3b = 0.5 w0 = 0
+ lpe0 = 1E-7 lpeb = 0 dvt0 = 0 dvt1 = 0.53 dvt2 = -0.03 dvt0w = 0 dvt1w = 1E6 dvt2w = 0
+ dvtp0 = 0 eta0 = 0.08 etab = -0.07 dsub = 0.56 kt1 = -0.3 kt1l = 0 kt2 = -0.05
+ ndep = 1.7E17 nsd = 1E20 phin = 0 tnom = 30 toxe = 4.148E-9 toxm = 4.148E-9 epsrox = 3.9
.ends sky130_fd_pr__nfet_01v8
"""


def run_script(card, tmp_path, environment=None):
    path = tmp_path / "card.spice"
    path.write_text(card, encoding="utf-8")
    print(f"running vth_hand.py on {path.name}")
    command = [sys.executable, str(SCRIPT), "--card", str(path)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60, env=environment)


def test_complete_card_gives_a_level(tmp_path):
    run = run_script(CARD, tmp_path)
    assert run.returncode == 0, run.stderr
    assert "bin = test_model.1" in run.stdout
    level = float(run.stdout.split("hand_high_v = ")[1].split()[0])
    assert 0.5 < level < 1.5


@pytest.mark.parametrize("garbled", ["vth0 = 0.4.5", "vth0 = 0.45x", "vth0 = {0.45 +}", "vth0 = = 0.45"])
def test_garbled_parameter_fails(tmp_path, garbled):
    run = run_script(CARD.replace("vth0 = 0.45", garbled), tmp_path)
    assert run.returncode != 0
    assert "vth0" in run.stderr
    assert "hand_high_v" not in run.stdout


@pytest.mark.parametrize("parameter", ["k1 = 0.6", "lpe0 = 1E-7", "tnom = 30", "lint = {1.2E-8-sw_polycd}"])
def test_missing_parameter_fails(tmp_path, parameter):
    name = parameter.split()[0]
    run = run_script(CARD.replace(parameter, ""), tmp_path)
    assert run.returncode != 0
    assert f"parameter {name} is missing" in run.stderr
    assert "hand_high_v" not in run.stdout


def test_undefined_corner_parameter_fails(tmp_path):
    run = run_script(CARD.replace("sw_polycd = 0 ", ""), tmp_path)
    assert run.returncode != 0
    assert "sw_polycd is not defined" in run.stderr


def test_missing_scale_fails(tmp_path):
    run = run_script(CARD.replace(".option scale=1.0u\n", ""), tmp_path)
    assert run.returncode != 0
    assert "scale" in run.stderr


def test_unset_kit_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    print("running vth_hand.py without PDK_ROOT")
    run = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                         timeout=60, env=environment)
    assert run.returncode != 0
    assert "PDK_ROOT is not set" in run.stderr


def test_bisection_with_constant_threshold():
    print("solving with a constant threshold")
    level = vth_hand.solve_high_level(1.8, lambda node: 0.5, tolerance=1e-12)
    assert level == pytest.approx(1.3, abs=1e-11)


def test_bisection_with_linear_threshold():
    print("solving with a linear threshold")
    level = vth_hand.solve_high_level(1.8, lambda node: 0.4 + 0.25 * node, tolerance=1e-12)
    assert level == pytest.approx(1.4 / 1.25, abs=1e-11)


def test_bisection_refuses_a_device_that_never_turns_on():
    with pytest.raises(vth_hand.CardError):
        vth_hand.solve_high_level(1.8, lambda node: 2.0)
