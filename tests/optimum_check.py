#!/usr/bin/env python3
# Library optima against the committed figures

import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXPECTED = ROOT / "tests" / "cases" / "optimum" / "library.json"


def read_json(path):
    """Return the parsed file; raise ValueError with the path on a missing or garbled one."""
    try:
        return json.loads(pathlib.Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path} is not JSON: {error}")


def optima(record, path):
    """Return {model/stage: (status, objective)} of one cell record."""
    found = {}
    models = record.get("unit_models") if isinstance(record, dict) else None
    if not isinstance(models, list) or not models:
        raise ValueError(f"{path} lists no unit models")
    for model in models:
        stages = model.get("stages") if isinstance(model, dict) else None
        if not isinstance(stages, list) or not isinstance(model.get("model"), str):
            raise ValueError(f"{path}: a unit model has no name or stages")
        for stage in stages:
            try:
                key = f"{model['model']}/{stage['name']}"
                found[key] = (stage["status"], int(stage["objective"]))
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: a stage of {model['model']} has no status or objective")
    return found


def compare(expected, records):
    """Return the differences between the committed optima and the built ones."""
    built = {}
    for path, record in records:
        built.update(optima(record, path))
    problems = []
    for key, (status, objective) in sorted(expected.items()):
        if key not in built:
            problems.append(f"{key}: no built stage")
        elif built[key] != (status, objective):
            problems.append(f"{key}: {built[key][0]} {built[key][1]} against the committed {status} {objective}")
    problems += [f"{key}: built but not committed" for key in sorted(set(built) - set(expected))]
    return problems


def write(records, expected):
    """Write the committed optima from the built records."""
    try:
        paths = sorted(records.glob("*.json"))
        if not paths:
            raise ValueError(f"no cell record in {records}")
        found = {}
        for path in paths:
            found.update({key: list(value) for key, value in optima(read_json(path), path).items()})
    except ValueError as error:
        print(f"optimum: cannot write: {error}")
        return 1
    about = "every stage of every unit model of the library, written by tests/optimum_check.py --write from build/record"
    expected.write_text(json.dumps({"about": about, "optima": found}, indent=2) + "\n", encoding="utf-8")
    print(f"optimum: wrote {len(found)} stages to {expected}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the built optima of the library with the committed ones")
    parser.add_argument("--records", type=pathlib.Path, default=ROOT / "build" / "record")
    parser.add_argument("--expected", type=pathlib.Path, default=EXPECTED)
    parser.add_argument("--write", action="store_true", help="write the expected file from the records instead")
    args = parser.parse_args(argv)
    if args.write:
        return write(args.records, args.expected)
    try:
        data = read_json(args.expected)
        expected = {key: (value[0], int(value[1])) for key, value in data["optima"].items()}
        paths = sorted(args.records.glob("*.json"))
        if not paths:
            raise ValueError(f"no cell record in {args.records}")
        records = [(path, read_json(path)) for path in paths]
        problems = compare(expected, records)
    except (ValueError, KeyError, TypeError, IndexError) as error:
        print(f"optimum: cannot compare: {error}")
        return 1
    for problem in problems:
        print(f"optimum: {problem}")
    if problems:
        print(f"optimum: the optimum differs from the committed one in {len(problems)} stages")
        return 1
    print(f"optimum: {len(expected)} stages equal the committed optima")
    return 0


if __name__ == "__main__":
    sys.exit(main())
