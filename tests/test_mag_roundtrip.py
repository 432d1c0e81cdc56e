#!/usr/bin/env python3
# Magic round trip check tests

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[1]
CHECK = REPO / "tests" / "mag_roundtrip.py"
SWITCHSLICE = REPO / "target" / "release" / "switchslice"
CELL = "tapslice"
TIMEOUT = 120


def build_views(folder):
    """Write the tap slice views into folder with the crate; return an error text or None."""
    steps = [
        ["cargo", "build", "--release", "--locked", "--quiet"],
        [str(SWITCHSLICE), "cell", CELL, "--out", str(folder)],
    ]
    for command in steps:
        try:
            run = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            return f"{command[0]} did not run: {error}"
        if run.returncode != 0:
            return f"{' '.join(command)} exited {run.returncode}\n{run.stdout}{run.stderr}"
    return None


def run_check(build):
    command = [sys.executable, str(CHECK), "--build", str(build), CELL]
    run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    return run.returncode, run.stdout + run.stderr


def mag_path(build):
    return build / "mag" / f"{CELL}.mag"


def gds_path(build):
    return build / "gds" / f"{CELL}.gds"


def edit_mag(build, change):
    path = mag_path(build)
    text = path.read_text()
    edited = change(text)
    if edited == text:
        raise RuntimeError(f"edit left {path.name} unchanged")
    path.write_text(edited)


def shift_first_rect(text, layer, dx):
    """Move the first rectangle under << layer >> by dx Magic units in x."""
    lines = text.splitlines(keepends=True)
    index = lines.index(f"<< {layer} >>\n") + 1
    fields = lines[index].split()
    if fields[0] != "rect":
        raise RuntimeError(f"no rect under << {layer} >>")
    x1, y1, x2, y2 = (int(value) for value in fields[1:5])
    lines[index] = f"rect {x1 + dx} {y1} {x2 + dx} {y2}\n"
    return "".join(lines)


def expect_failure(code, output, *patterns):
    """Return None when the check failed and printed every pattern, else the reason."""
    if code == 0:
        return f"check exited 0\n{output}"
    for pattern in patterns:
        if not re.search(pattern, output):
            return f"check exited {code} but printed nothing matching {pattern!r}\n{output}"
    return None


# cases, each given its own copy of the clean views

def clean_slice_passes(build):
    code, output = run_check(build)
    if code != 0 or "all layers agree" not in output:
        return f"check exited {code} without 'all layers agree'\n{output}"
    return None


def rect_moved_one_unit(build):
    edit_mag(build, lambda text: shift_first_rect(text, "metal1", 1))
    return expect_failure(*run_check(build), r"68/20\s+met1\s+DIFFERS")


def met1_sliver_in_gds(build):
    # Place the sliver against the left rail, so it only widens the rail by 5 nm.
    layout = db.Layout()
    layout.read(str(gds_path(build)))
    cell = layout.cell(CELL)
    met1 = layout.layer(68, 20)
    rails = db.Region(cell.begin_shapes_rec(met1)).merged()
    left = min(rails.each(), key=lambda polygon: polygon.bbox().left).bbox()
    sliver = db.Box(left.right, left.bottom, left.right + round(0.005 / layout.dbu), left.top)
    cell.shapes(met1).insert(sliver)
    layout.write(str(gds_path(build)))
    return expect_failure(*run_check(build), r"68/20\s+met1\s+DIFFERS", r"only ours")


def mag_missing(build):
    mag_path(build).unlink()
    return expect_failure(*run_check(build), rf"missing .*{CELL}\.mag")


def gds_missing(build):
    gds_path(build).unlink()
    return expect_failure(*run_check(build), rf"missing .*{CELL}\.gds")


def mag_unknown_layer(build):
    edit_mag(build, lambda text: text.replace("<< metal1 >>\n", "<< metal9 >>\n"))
    return expect_failure(*run_check(build), r"FAILED: magic")


def mag_truncated(build):
    edit_mag(build, lambda text: text[: len(text) // 2])
    return expect_failure(*run_check(build), r"FAILED|DIFFERS")


def port_label_renamed(build):
    edit_mag(build, lambda text: re.sub(r"^(flabel .* )VPWR$", r"\1VPWRX", text, flags=re.MULTILINE))
    return expect_failure(*run_check(build), r"Magic lost VPWR")


CASES = [
    ("clean tap slice passes", clean_slice_passes),
    ("rect moved by 5 nm fails", rect_moved_one_unit),
    ("5 nm met1 sliver fails", met1_sliver_in_gds),
    ("missing .mag fails", mag_missing),
    ("missing .gds fails", gds_missing),
    ("unknown layer in .mag fails", mag_unknown_layer),
    ("truncated .mag fails", mag_truncated),
    ("renamed port label fails", port_label_renamed),
]


def main():
    passed = failed = 0
    with tempfile.TemporaryDirectory(prefix="test_mag_roundtrip_") as scratch:
        scratch = Path(scratch)
        clean = scratch / "clean"

        # build the clean views once
        print(f"building {CELL} views into {clean}")
        error = build_views(clean)
        if error:
            print(f"FAIL: cannot build {CELL}: {error}")
            print(f"0 passed, {len(CASES)} failed")
            return 1

        # run each case on its own copy
        for number, (title, case) in enumerate(CASES):
            build = scratch / f"case{number}"
            shutil.copytree(clean, build)
            try:
                reason = case(build)
            except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
                reason = f"{type(error).__name__}: {error}"
            if reason:
                failed += 1
                print(f"FAIL: {title}: {reason}")
            else:
                passed += 1
                print(f"ok:   {title}")

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
