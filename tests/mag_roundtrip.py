#!/usr/bin/env python3
# Magic round trip of the cell views

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")
PDK = os.environ.get("PDK", "sky130A")
MAGICRC = Path(PDK_ROOT, PDK, "libs.tech", "magic", f"{PDK}.magicrc")

DRAWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (66, 44): "licon",
    (67, 20): "li1",
    (67, 44): "mcon",
    (68, 20): "met1",
    (93, 44): "nsdm",
    (94, 20): "psdm",
    (95, 20): "npc",
    (125, 44): "lvtn",
    (235, 4): "boundary",
}

# Magic writes these from port labels, so they are not drawn layers. Names on the text layers are checked.
LABEL_LAYERS = {
    (64, 5): "nwell text",
    (64, 16): "nwell pin",
    (64, 59): "pwell text",
    (122, 16): "pwell pin",
    (67, 5): "li1 text",
    (67, 16): "li1 pin",
    (68, 5): "met1 text",
    (68, 16): "met1 pin",
}
TEXT_LAYERS = {(64, 5), (64, 59), (67, 5), (68, 5)}

MAGIC_ERROR = re.compile(
    r"error|unrecogni[sz]ed|unknown|skipping|couldn't|cannot|creating new cell",
    re.IGNORECASE,
)

TIMEOUT = 300


def tcl_word(text):
    return "{" + str(text) + "}"


def magic_gds(mag, folder):
    """Load one .mag with Magic in batch mode and write its GDS; return the path or raise."""
    out = folder / (mag.stem + ".gds")
    script = folder / "write_gds.tcl"
    script.write_text(
        "drc off\n"
        f"load {tcl_word(mag.with_suffix(''))}\n"
        f"gds write {tcl_word(out)}\n"
        "quit -noprompt\n"
    )
    env = dict(os.environ, PDK_ROOT=PDK_ROOT)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)]
    try:
        run = subprocess.run(
            command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=TIMEOUT,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"magic did not run: {error}")

    # find complaints about the cell
    log = run.stdout + run.stderr
    complaints = [line for line in log.splitlines() if MAGIC_ERROR.search(line)]
    if run.returncode != 0 or complaints or not out.is_file():
        detail = "\n".join(complaints) or log[-2000:]
        raise RuntimeError(f"magic (exit status {run.returncode}) reported:\n{detail}")
    return out


def read_top(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        tops = [top.name for top in layout.top_cells()]
        raise RuntimeError(f"{path}: no cell {name} (top cells {tops})")
    return layout, cell


def layers(layout):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[(info.layer, info.datatype)] = index
    return found


def region(layout, cell, index, scale):
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    if scale != 1:
        shapes = shapes.transformed(db.ICplxTrans(scale))
    return shapes.merged()


def texts(layout, cell, index):
    if index is None:
        return set()
    found = set()
    for shape in cell.each_shape(index):
        if shape.is_text():
            found.add(shape.text_string)
    return found


def describe(difference, dbu, limit=4):
    """Area in square microns and the first few boxes of a difference region."""
    boxes = []
    for polygon in difference.each():
        box = polygon.bbox()
        boxes.append(
            f"({box.left * dbu:g} {box.bottom * dbu:g} {box.right * dbu:g} {box.top * dbu:g})"
        )
    boxes.sort()
    more = f" +{len(boxes) - limit} more" if len(boxes) > limit else ""
    return f"{difference.area() * dbu * dbu:.4f} um2 at {' '.join(boxes[:limit])}{more}"


def compare(name, ours_path, magic_path):
    """Print one line per layer and return the number of differences."""
    ours, our_cell = read_top(ours_path, name)
    magic, magic_cell = read_top(magic_path, name)
    scale = magic.dbu / ours.dbu
    dbu = ours.dbu
    our_layers = layers(ours)
    magic_layers = layers(magic)
    failures = 0

    # drawn layers, and any other layer that is not a label
    extra = sorted((set(our_layers) | set(magic_layers)) - set(DRAWN) - set(LABEL_LAYERS))
    for key in list(DRAWN) + extra:
        title = DRAWN.get(key, "not drawn by us")
        a = region(ours, our_cell, our_layers.get(key), 1)
        b = region(magic, magic_cell, magic_layers.get(key), scale)
        only_ours = a - b
        only_magic = b - a
        label = f"{name:<16} {key[0]:>3}/{key[1]:<2} {title:<16}"
        if only_ours.is_empty() and only_magic.is_empty():
            print(f"{label} same ({a.area() * dbu * dbu:.4f} um2)" if not a.is_empty() else f"{label} same (empty)")
            continue
        failures += 1
        print(f"{label} DIFFERS")
        if not only_ours.is_empty():
            print(f"{'':<24}only ours:  {describe(only_ours, dbu)}")
        if not only_magic.is_empty():
            print(f"{'':<24}only Magic: {describe(only_magic, dbu)}")

    # label layers written by Magic, and port names on the text layers
    for key, title in LABEL_LAYERS.items():
        if key not in our_layers and key not in magic_layers:
            continue
        label = f"{name:<16} {key[0]:>3}/{key[1]:<2} {title:<16}"
        if key in TEXT_LAYERS:
            ours_text = texts(ours, our_cell, our_layers.get(key))
            magic_text = texts(magic, magic_cell, magic_layers.get(key))
            missing = sorted(ours_text - magic_text)
            if missing:
                failures += 1
                print(f"{label} DIFFERS, Magic lost {' '.join(missing)}")
            else:
                print(f"{label} names kept ({' '.join(sorted(ours_text)) or 'none'})")
        else:
            a = region(ours, our_cell, our_layers.get(key), 1)
            b = region(magic, magic_cell, magic_layers.get(key), scale)
            state = "same" if (a ^ b).is_empty() else "pin shapes differ, not counted"
            print(f"{label} {state} (ours {a.area() * dbu * dbu:.4f} um2, Magic {b.area() * dbu * dbu:.4f} um2)")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Read each cell's .mag with Magic and compare its GDS with ours.")
    parser.add_argument("cells", nargs="+", help="cell names, as in build/mag/CELL.mag")
    parser.add_argument("--build", type=Path, default=REPO / "build", help="folder holding gds/ and mag/")
    args = parser.parse_args()

    if not PDK_ROOT:
        print(f"PDK_ROOT is not set. Set it to the folder that holds {PDK}.")
        return 1
    if not MAGICRC.is_file():
        print(f"missing Magic rc file {MAGICRC}")
        return 1

    failures = 0
    for name in args.cells:
        mag = (args.build / "mag" / f"{name}.mag").resolve()
        gds = (args.build / "gds" / f"{name}.gds").resolve()
        missing = [str(path) for path in (mag, gds) if not path.is_file()]
        if missing:
            print(f"{name:<16} missing {' '.join(missing)}")
            failures += 1
            continue

        print(f"{name:<16} reading {mag} with Magic")
        with tempfile.TemporaryDirectory(prefix="mag_roundtrip_") as folder:
            try:
                written = magic_gds(mag, Path(folder))
                failures += compare(name, gds, written)
            except RuntimeError as error:
                print(f"{name:<16} FAILED: {error}")
                failures += 1

    print(f"{len(args.cells)} cells, {failures} failures" if failures else f"{len(args.cells)} cells, all layers agree")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
