# Switchslice model solver

import argparse
import contextlib
import importlib.metadata
import json
import os
import sys
import tempfile

import z3
from ortools.sat.python import cp_model

MODEL_FORMAT = "switchslice-model-2"
SOLUTION_FORMAT = "switchslice-solution-2"

# the package that each engine comes from, written into every solution as name==version
PACKAGES = {"cp-sat": "ortools", "z3": "z3-solver"}
INT64_MIN = -(2**63)
INT64_MAX = 2**63 - 1
SEED_MAX = 2**31 - 1

# A stage's budget is CP-SAT's deterministic time in thousandths. With one
# worker it is a repeatable count of work, and it bounds the whole stage, where
# max_number_of_conflicts bounds each internal SAT solve apart (inv_1's length
# stage closed at 387 conflicts under a limit of 386).
WORK_UNIT = 1000

# z3 gets rlimit units in proportion to the same budget, 1000 to each
# thousandth, the rate its small 0/1 test models spent in about one conflict.
Z3_RLIMIT_PER_WORK = 1000

# z3 takes rlimit as an unsigned 32-bit number, and 0 means no limit.
Z3_RLIMIT_MAX = 2**32 - 1


# A stage searched by cores works through unsatisfiable subsets of its objective's literals with no
# LP. A stage searched by LP keeps the level-2 relaxation at every node.
SEARCHES = ("core", "lp")


class ModelError(Exception):
    pass


class StageError(Exception):
    def __init__(self, stage, status, detail=None):
        super().__init__(stage, status)
        self.stage = stage
        self.status = status
        self.detail = detail


class SolutionError(Exception):
    pass


def is_integer(value, low=INT64_MIN, high=INT64_MAX):
    return type(value) is int and low <= value <= high


def shown(value):
    return json.dumps(value)


def field(record, key, what):
    if key not in record:
        raise ModelError(f"{what} has no {key}")
    return record[key]


def check_object(record, what):
    if not isinstance(record, dict):
        raise ModelError(f"{what} is not an object")


def check_name(record, what):
    name = field(record, "name", what)
    if not isinstance(name, str):
        raise ModelError(f"{what} name {shown(name)} is not a string")


def check_list(value, what):
    if not isinstance(value, list):
        raise ModelError(f"{what} is not a list")


def check_terms(record, count, what):
    terms = field(record, "terms", what)
    check_list(terms, f"{what} terms")
    for term in terms:
        if not (isinstance(term, list) and len(term) == 2):
            raise ModelError(
                f"{what} has term {shown(term)}, not a [variable, coefficient] pair"
            )
        index, coefficient = term
        if not is_integer(index):
            raise ModelError(f"{what} refers to variable {shown(index)}, not an index")
        if not 0 <= index < count:
            raise ModelError(f"{what} refers to variable {index} of {count}")
        if not is_integer(coefficient):
            raise ModelError(
                f"{what} has coefficient {shown(coefficient)}, not a 64-bit integer"
            )


def check_model(model):
    if not isinstance(model, dict):
        raise ModelError("the top level is not an object")

    # check the header
    form = field(model, "format", "the model")
    if form != MODEL_FORMAT:
        raise ModelError(f"format is {shown(form)}, not {shown(MODEL_FORMAT)}")
    cell = field(model, "cell", "the model")
    if not (isinstance(cell, str) and cell):
        raise ModelError(f"cell {shown(cell)} is not a non-empty string")
    seed = field(model, "seed", "the model")
    if not is_integer(seed, 0, SEED_MAX):
        raise ModelError(f"seed {shown(seed)} is not an integer from 0 to {SEED_MAX}")
    # check variables
    variables = field(model, "variables", "the model")
    check_list(variables, "variables")
    for number, variable in enumerate(variables):
        what = f"variable {number}"
        check_object(variable, what)
        check_name(variable, what)
        for key in ("lb", "ub"):
            bound = field(variable, key, what)
            if not is_integer(bound):
                raise ModelError(f"{what} {key} {shown(bound)} is not a 64-bit integer")
        if variable["lb"] > variable["ub"]:
            raise ModelError(
                f"{what} has lb {variable['lb']} above ub {variable['ub']}"
            )

    # check constraints
    constraints = field(model, "constraints", "the model")
    check_list(constraints, "constraints")
    for number, constraint in enumerate(constraints):
        what = f"constraint {number}"
        check_object(constraint, what)
        check_name(constraint, what)
        check_terms(constraint, len(variables), what)
        for key in ("lb", "ub"):
            bound = field(constraint, key, what)
            if bound is not None and not is_integer(bound):
                raise ModelError(
                    f"{what} {key} {shown(bound)} is neither a 64-bit integer nor null"
                )
        lb, ub = constraint["lb"], constraint["ub"]
        if lb is not None and ub is not None and lb > ub:
            raise ModelError(f"{what} has lb {lb} above ub {ub}")

    # check stages
    stages = field(model, "stages", "the model")
    check_list(stages, "stages")
    if not stages:
        raise ModelError("stages is empty")
    for number, stage in enumerate(stages):
        what = f"stage {number}"
        check_object(stage, what)
        check_name(stage, what)
        check_terms(stage, len(variables), what)
        work = field(stage, "work", what)
        if not is_integer(work, 1):
            raise ModelError(f"{what} work {shown(work)} is not a positive integer")
        search = field(stage, "search", what)
        if search not in SEARCHES:
            raise ModelError(f"{what} search {shown(search)} is not one of {', '.join(SEARCHES)}")
        hold = field(stage, "hold", what)
        check_list(hold, f"{what} hold")
        for index in hold:
            if not (is_integer(index) and 0 <= index < len(variables)):
                raise ModelError(f"{what} holds {shown(index)}, not a variable index")
        if hold and number == 0:
            raise ModelError(f"{what} holds variables, but no stage comes before it")


def load_model(path):
    try:
        with open(path, "rb") as file:
            raw = file.read()
    except OSError as error:
        raise ModelError(f"cannot read ({error.strerror or error})") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ModelError(f"not UTF-8 text (byte {error.start})") from None
    try:
        model = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(
            f"not valid JSON ({error.msg} at line {error.lineno} column {error.colno})"
        ) from None
    except RecursionError:
        raise ModelError("not valid JSON (nested too deeply)") from None
    check_model(model)
    return model


def evaluate(terms, values):
    return sum(coefficient * values[index] for index, coefficient in terms)


def report(cell, record):
    print(
        f"solve: {cell}: stage {record['name']} {record['status']} "
        f"objective {record['objective']} conflicts {record['conflicts']} "
        f"work {record['work']}",
        flush=True,
    )


def stage_limit(stage, override):
    return override or stage["work"]


def spent(solver):
    return round(solver.response_proto.deterministic_time * WORK_UNIT)


def solve_cp_sat(model, override=None):
    cp = cp_model.CpModel()
    variables = [
        cp.new_int_var(variable["lb"], variable["ub"], variable["name"])
        for variable in model["variables"]
    ]

    def linear(terms):
        return cp_model.LinearExpr.weighted_sum(
            [variables[index] for index, _ in terms],
            [coefficient for _, coefficient in terms],
        )

    # add constraints
    for constraint in model["constraints"]:
        lb, ub = constraint["lb"], constraint["ub"]
        if lb is None and ub is None:
            continue
        cp.add_linear_constraint(
            linear(constraint["terms"]),
            INT64_MIN if lb is None else lb,
            INT64_MAX if ub is None else ub,
        )

    # solve stages in order
    records = []
    values = None
    for stage in model["stages"]:
        objective = linear(stage["terms"])
        cp.minimize(objective)
        if values is not None:
            cp.clear_hints()
            for variable, value in zip(variables, values):
                cp.add_hint(variable, value)
            for index in stage["hold"]:
                cp.add(variables[index] == values[index])

        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = model["seed"]
        limit = stage_limit(stage, override)
        solver.parameters.max_deterministic_time = limit / WORK_UNIT

        if stage["search"] == "core":
            solver.parameters.optimize_with_core = True
            solver.parameters.linearization_level = 0
        else:
            solver.parameters.linearization_level = 2
        status = solver.solve(cp)
        if status != cp_model.OPTIMAL:
            detail = None
            if status == cp_model.MODEL_INVALID:
                detail = cp.validate().splitlines()[0]
            elif status in (cp_model.FEASIBLE, cp_model.UNKNOWN):
                # no other limit is set, so only the work budget stops a stage short of a proof
                detail = f"work limit {limit} spent after {solver.num_conflicts} conflicts"
            elif status == cp_model.INFEASIBLE:
                detail = f"proved after {solver.num_conflicts} conflicts, work {spent(solver)}"
            raise StageError(stage["name"], solver.status_name(status), detail)

        values = [solver.value(variable) for variable in variables]
        optimum = evaluate(stage["terms"], values)
        record = {
            "name": stage["name"],
            "status": solver.status_name(status),
            "objective": optimum,
            "conflicts": solver.num_conflicts,
            "work": spent(solver),
        }
        records.append(record)
        report(model["cell"], record)

        cp.add_linear_constraint(objective, optimum, optimum)
    return records, values


def z3_conflicts(statistics):
    for key in ("conflicts", "sat conflicts"):
        if key in statistics.keys():
            return statistics.get_key_value(key)
    return 0


def solve_z3(model, override=None):
    z3.set_param("smt.random_seed", model["seed"])
    z3.set_param("sat.random_seed", model["seed"])
    optimizer = z3.Optimize()
    optimizer.set("dump_benchmarks", False)
    optimizer.set("dump_models", False)

    # Name variables by index, because z3 merges variables of the same name.
    variables = [z3.Int(f"v{index}") for index in range(len(model["variables"]))]

    def linear(terms):
        if not terms:
            return z3.IntVal(0)
        return z3.Sum(
            [coefficient * variables[index] for index, coefficient in terms]
        )

    # add bounds and constraints
    for variable, record in zip(variables, model["variables"]):
        optimizer.add(variable >= record["lb"], variable <= record["ub"])
    for constraint in model["constraints"]:
        expression = linear(constraint["terms"])
        if constraint["lb"] is not None:
            optimizer.add(expression >= constraint["lb"])
        if constraint["ub"] is not None:
            optimizer.add(expression <= constraint["ub"])

    # solve stages in order
    records = []
    values = None
    for stage in model["stages"]:
        objective = linear(stage["terms"])
        rlimit = min(stage_limit(stage, override) * Z3_RLIMIT_PER_WORK, Z3_RLIMIT_MAX)
        optimizer.set("rlimit", rlimit)
        if values is not None:
            for index in stage["hold"]:
                optimizer.add(variables[index] == values[index])
        optimizer.push()
        optimizer.minimize(objective)
        result = optimizer.check()
        if result != z3.sat:
            status = "INFEASIBLE" if result == z3.unsat else "UNKNOWN"
            detail = None
            if result == z3.unsat:
                conflicts = z3_conflicts(optimizer.statistics())
                detail = f"proved after {conflicts} conflicts, work 0"
            if result == z3.unknown:
                reason = optimizer.reason_unknown()
                detail = f"z3 gave up ({reason}) within rlimit {rlimit}"
            raise StageError(stage["name"], status, detail)

        solution = optimizer.model()
        values = [
            solution.eval(variable, model_completion=True).as_long()
            for variable in variables
        ]
        conflicts = z3_conflicts(optimizer.statistics())
        optimizer.pop()

        optimum = evaluate(stage["terms"], values)
        record = {
            "name": stage["name"],
            "status": "OPTIMAL",
            "objective": optimum,
            "conflicts": conflicts,
            "work": 0,
        }
        records.append(record)
        report(model["cell"], record)

        optimizer.add(objective == optimum)
    return records, values


def check_solution(model, records, values):
    for number, (variable, value) in enumerate(zip(model["variables"], values)):
        if not variable["lb"] <= value <= variable["ub"]:
            raise SolutionError(f"variable {number} is {value}, out of bounds")
    for number, constraint in enumerate(model["constraints"]):
        total = evaluate(constraint["terms"], values)
        lb, ub = constraint["lb"], constraint["ub"]
        if (lb is not None and total < lb) or (ub is not None and total > ub):
            raise SolutionError(f"constraint {number} is broken")
    for stage, record in zip(model["stages"], records):
        if evaluate(stage["terms"], values) != record["objective"]:
            raise SolutionError(f"stage {stage['name']} lost its optimum")


def write_solution(path, solution):
    text = json.dumps(solution, indent=1, sort_keys=True) + "\n"
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(
        prefix=f".{os.path.basename(path)}.", suffix=".tmp", dir=folder
    )
    try:
        # Give the file the mode open() would, because mkstemp makes it private.
        umask = os.umask(0)
        os.umask(umask)
        os.fchmod(handle, 0o666 & ~umask)

        # write, flush to disk, then rename onto the target
        with os.fdopen(handle, "w", encoding="utf-8") as file:
            file.write(text)
            file.flush()
            os.fsync(file.fileno())
        os.replace(temporary, path)
    except BaseException:
        try:
            os.unlink(temporary)
        except FileNotFoundError:
            pass
        raise


def positive_integer(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if not is_integer(value, 1):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive integer")
    return value


def version_of(engine):
    package = PACKAGES[engine]
    return f"{package}=={importlib.metadata.version(package)}"


def solve_file(model_path, output, engine, work, out, err):
    """Solve one model file; returns the exit code that main() gives for it."""

    # read the model
    try:
        model = load_model(model_path)
    except ModelError as error:
        print(f"solve: {model_path}: {error}", file=err, flush=True)
        return 2
    cell = model["cell"]

    # solve and check
    try:
        with contextlib.redirect_stdout(out):
            if engine == "z3":
                records, values = solve_z3(model, work)
            else:
                records, values = solve_cp_sat(model, work)
        check_solution(model, records, values)
    except StageError as error:
        print(f"solve: {cell}: stage {error.stage} ended {error.status}", file=err)
        if error.detail:
            print(f"solve: {cell}: {error.detail}", file=err)
        err.flush()
        return 1
    except SolutionError as error:
        print(f"solve: {cell}: {engine} solution fails, {error}", file=err, flush=True)
        return 1

    # write the solution
    solution = {
        "format": SOLUTION_FORMAT,
        "cell": cell,
        "solver": engine,
        "version": version_of(engine),
        "stages": records,
        "values": values,
    }
    try:
        write_solution(output, solution)
    except OSError as error:
        print(
            f"solve: {output}: cannot write ({error.strerror or error})",
            file=err,
            flush=True,
        )
        return 1
    print(f"solve: {cell}: wrote {output}", file=out, flush=True)
    return 0


def serve(engine, work):
    """Solve one model a line from standard input, "MODEL<tab>OUTPUT", so the
    solver loads once for many models. Every message goes to standard output,
    and each model ends with the line "solve: end CODE"."""
    for line in sys.stdin:
        fields = line.rstrip("\n").split("\t")
        if len(fields) != 2 or not all(fields):
            print(f"solve: batch line {line.rstrip()!r} is not MODEL<tab>OUTPUT", flush=True)
            code = 2
        else:
            code = solve_file(fields[0], fields[1], engine, work, sys.stdout, sys.stdout)
        print(f"solve: end {code}", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="solve", description="Solve a switchslice cell model."
    )
    parser.add_argument("model", nargs="?", help="model JSON file")
    parser.add_argument("-o", "--output", help="solution JSON file")
    parser.add_argument(
        "--batch",
        action="store_true",
        help="solve the models named on standard input, one MODEL<tab>OUTPUT a line",
    )
    parser.add_argument("--solver", choices=("cp-sat", "z3"), default="cp-sat")
    parser.add_argument(
        "--work",
        type=positive_integer,
        metavar="N",
        help="work limit of every stage in thousandths of deterministic time, in place of the model's",
    )
    arguments = parser.parse_args(argv)
    if arguments.batch:
        if arguments.model or arguments.output:
            parser.error("--batch takes no model or output")
        return serve(arguments.solver, arguments.work)
    if not arguments.model or not arguments.output:
        parser.error("a model and -o OUTPUT are needed")
    return solve_file(
        arguments.model,
        arguments.output,
        arguments.solver,
        arguments.work,
        sys.stdout,
        sys.stderr,
    )


if __name__ == "__main__":
    sys.exit(main())
