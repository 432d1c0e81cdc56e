// Command-line behaviour

use std::path::PathBuf;
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("switchslice-cli-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn files_under(dir: &PathBuf) -> Vec<PathBuf> {
    let mut out = Vec::new();
    let Ok(entries) = std::fs::read_dir(dir) else { return out };
    for e in entries.flatten() {
        let p = e.path();
        if p.is_dir() {
            out.extend(files_under(&p));
        } else {
            out.push(p);
        }
    }
    out
}

#[test]
fn unknown_cell_fails_and_writes_nothing() {
    let out = scratch("unknown");
    let run = Command::new(env!("CARGO_BIN_EXE_switchslice"))
        .args(["cell", "nokit_inv_9", "--out"])
        .arg(&out)
        .output()
        .unwrap();
    println!("cli: unknown cell exits {:?}", run.status.code());
    assert!(!run.status.success());
    let err = String::from_utf8_lossy(&run.stderr);
    assert!(err.contains("no cell named \"nokit_inv_9\""), "{err}");
    assert!(files_under(&out).is_empty(), "{:?}", files_under(&out));
}

#[test]
fn failed_solve_leaves_no_views() {
    let out = scratch("nosolver");
    let run = Command::new(env!("CARGO_BIN_EXE_switchslice"))
        .args(["cell", "inv_2", "--out"])
        .arg(&out)
        .env("SWITCHSLICE_PYTHON", "/nonexistent/python")
        .output()
        .unwrap();
    println!("cli: build without a solver exits {:?}", run.status.code());
    assert!(!run.status.success());
    let err = String::from_utf8_lossy(&run.stderr);
    assert!(err.contains("inv_2") && err.contains("cannot start the solver"), "{err}");
    assert!(files_under(&out).is_empty(), "{:?}", files_under(&out));
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn a_waiting_unit_names_the_failure_it_waited_on() {
    let out = scratch("waits");
    let run = Command::new(env!("CARGO_BIN_EXE_switchslice"))
        .args(["cell", "mux2p_1", "--out"])
        .arg(&out)
        .env("SWITCHSLICE_PYTHON", "/nonexistent/python")
        .output()
        .unwrap();
    println!("cli: mux2p_1, whose unit 1 waits on unit 0, without a solver exits {:?}", run.status.code());
    assert!(!run.status.success());
    let err = String::from_utf8_lossy(&run.stderr);
    assert!(err.contains("waits on unit 0"), "{err}");
    assert!(err.contains("mux2p_1: unit 0") && err.contains("cannot start the solver"), "{err}");
    assert!(files_under(&out).is_empty(), "{:?}", files_under(&out));
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn unknown_option_and_solver_fail() {
    for args in [vec!["cells", "--fast"], vec!["cell", "inv_2", "--solver", "nokit"], vec!["cell"]] {
        let run = Command::new(env!("CARGO_BIN_EXE_switchslice")).args(&args).output().unwrap();
        println!("cli: {args:?} exits {:?}", run.status.code());
        assert!(!run.status.success());
        assert!(!run.stderr.is_empty());
    }
}

#[test]
fn tap_slice_builds_every_view() {
    let out = scratch("tap");
    let run = Command::new(env!("CARGO_BIN_EXE_switchslice"))
        .args(["cell", "tapslice", "--out"])
        .arg(&out)
        .output()
        .unwrap();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    for view in ["gds/tapslice.gds", "mag/tapslice.mag", "lef/tapslice.lef", "spice/tapslice.spice", "verilog/tapslice.v"] {
        assert!(out.join(view).exists(), "{view} missing");
    }
    let leftovers: Vec<_> = std::fs::read_dir(&out).unwrap().flatten().filter(|e| e.file_name().to_string_lossy().starts_with(".scratch")).collect();
    assert!(leftovers.is_empty());
    println!("cli: tapslice views written");
    let _ = std::fs::remove_dir_all(&out);
}

/// Build test circuits with `switchslice cases`; returns the run and the total work it printed.
fn cases(out: &PathBuf, jobs: &str, total: Option<i64>) -> (std::process::Output, Option<i64>) {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let mut command = Command::new(env!("CARGO_BIN_EXE_switchslice"));
    command.arg("cases");
    for case in ["twounit_inv", "twounit_buf"] {
        command.arg(root.join(format!("tests/cases/slices/{case}.json")));
    }
    command.args(["--jobs", jobs, "--out"]).arg(out);
    if let Some(t) = total {
        command.args(["--total-work", &t.to_string()]);
    }
    let run = command.output().unwrap();
    let text = String::from_utf8_lossy(&run.stdout).to_string();
    let spent = text
        .lines()
        .find(|l| l.contains(" unit models spent "))
        .and_then(|l| l.split(" spent ").nth(1)?.split(' ').next()?.parse().ok());
    (run, spent)
}

#[test]
fn parallel_build_gives_the_same_views() {
    let one = scratch("jobs1");
    let eight = scratch("jobs8");

    // run both builds at once, so the test takes as long as the one-job build
    let (first_run, second_run) = std::thread::scope(|s| {
        let a = s.spawn(|| cases(&one, "1", None));
        let b = s.spawn(|| cases(&eight, "8", None));
        (a.join().unwrap(), b.join().unwrap())
    });
    for (jobs, (run, _)) in [("1", &first_run), ("8", &second_run)] {
        println!("cli: cases --jobs {jobs} exits {:?}", run.status.code());
        assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    }
    let mut first = files_under(&one);
    first.sort();
    let mut second = files_under(&eight);
    second.sort();
    let names = |files: &[PathBuf], root: &PathBuf| -> Vec<PathBuf> {
        files.iter().map(|f| f.strip_prefix(root).unwrap().to_path_buf()).collect()
    };
    assert_eq!(names(&first, &one), names(&second, &eight));
    for view in ["gds/twounit_inv.gds", "gds/twounit_buf.gds", "model/twounit_buf-u1.json", "record/twounit_inv.json"] {
        assert!(first.iter().any(|f| f.ends_with(view)), "{view} missing");
    }
    for (a, b) in first.iter().zip(second.iter()) {
        assert!(std::fs::read(a).unwrap() == std::fs::read(b).unwrap(), "{} differs", b.display());
    }
    println!("cli: {} views equal byte for byte", first.len());

    // the work of the small library against a committed total: twice the total passes, one short fails
    let spent = first_run.1.expect("a work total in the log");
    assert_eq!(second_run.1, Some(spent));
    let enough = (spent + 1) / 2;
    let short = scratch("total");
    let (run, _) = cases(&short, "8", Some(enough));
    println!("cli: {spent} thousandths against a total of {enough} exits {:?}", run.status.code());
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let (run, _) = cases(&short, "8", Some(enough - 1));
    let err = String::from_utf8_lossy(&run.stderr);
    println!("cli: {spent} thousandths against a total of {} exits {:?}", enough - 1, run.status.code());
    assert!(!run.status.success());
    assert!(err.contains(&format!("over twice the committed total of {}", enough - 1)) && err.contains("largest: twounit_buf-u0 ("), "{err}");
    for dir in [one, eight, short] {
        let _ = std::fs::remove_dir_all(&dir);
    }
}

#[test]
fn too_short_a_cell_fails_before_any_model() {
    let out = scratch("short");
    let case = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/slices/short_xor.json");
    let run = Command::new(env!("CARGO_BIN_EXE_switchslice"))
        .arg("case")
        .arg(&case)
        .arg("--out")
        .arg(&out)
        .env("SWITCHSLICE_PYTHON", "/nonexistent/python")
        .output()
        .unwrap();
    println!("cli: a one-unit xor2x_1 exits {:?}", run.status.code());
    assert!(!run.status.success());
    let err = String::from_utf8_lossy(&run.stderr);
    assert!(err.contains("short_xor") && err.contains("cannot hold the fingers") && err.contains("at least 2"), "{err}");
    assert!(!err.contains("cannot start the solver"), "{err}");
    assert!(files_under(&out).is_empty(), "{:?}", files_under(&out));
}

#[test]
fn a_unit_limit_one_short_of_the_benchmark_work_fails() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let case = root.join("tests/cases/slices/twounit_inv.json");
    let text = std::fs::read_to_string(&case).unwrap();
    let doc: serde_json::Value = serde_json::from_str(&text).unwrap();
    let count = doc["work"]["unit1/length"].as_i64().unwrap();
    let dir = scratch("limit");
    std::fs::create_dir_all(&dir).unwrap();
    let build = |work: i64| {
        let mut copy = doc.clone();
        copy["work"]["unit1/length"] = work.into();
        let path = dir.join("twounit_inv.json");
        std::fs::write(&path, serde_json::to_string(&copy).unwrap()).unwrap();
        Command::new(env!("CARGO_BIN_EXE_switchslice")).arg("case").arg(&path).arg("--out").arg(dir.join("out")).output().unwrap()
    };

    // the case's own figure builds the cell, and unit 1's spent work is read back
    let enough = build(count);
    let out = String::from_utf8_lossy(&enough.stdout).to_string();
    println!("cli: twounit_inv with unit 1 length work {count} exits {:?}", enough.status.code());
    assert!(enough.status.success(), "{}", String::from_utf8_lossy(&enough.stderr));
    let line = out.lines().find(|l| l.starts_with("switchslice: twounit_inv: unit 1: stage length OPTIMAL ")).expect("unit 1's length stage");
    let spent: i64 = line.split(", work ").nth(1).unwrap().split(' ').next().unwrap().parse().unwrap();
    assert!(line.ends_with(&format!(" of {}", 4 * count.max(100))), "{line}");
    assert!(spent <= 4 * count);

    // a limit below the spent work, at most four thousandths short, fails with the cell, unit and stage
    let short_work = (spent - 1) / 4;
    let short = build(short_work);
    let err = String::from_utf8_lossy(&short.stderr);
    println!("cli: twounit_inv with unit 1 length limit {} of {spent} exits {:?}", 4 * short_work, short.status.code());
    assert!(!short.status.success());
    assert!(4 * short_work < spent && 4 * short_work >= spent - 4);
    assert!(err.contains("twounit_inv: unit 1: ") && err.contains("stage length ended"), "{err}");
    assert!(!dir.join("out/gds/twounit_inv.gds").exists() || enough.status.success());
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn a_plan_with_a_crossing_on_another_nets_terminal_fails_before_any_model() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("tests/cases/slices/twounit_inv.json")).unwrap();
    let mut doc: serde_json::Value = serde_json::from_str(&text).unwrap();

    // Y's li1 crossing onto track 3, which MP0's VPWR strip holds at the edge
    let crossings = doc["crossings"].as_array_mut().unwrap();
    crossings.retain(|x| x["net"] != "VPWR");
    for x in crossings.iter_mut() {
        if x["net"] == "Y" {
            x["track"] = 3.into();
        }
    }
    let dir = scratch("crossing");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("twounit_inv.json");
    std::fs::write(&path, serde_json::to_string(&doc).unwrap()).unwrap();
    let run = Command::new(env!("CARGO_BIN_EXE_switchslice"))
        .arg("case")
        .arg(&path)
        .arg("--out")
        .arg(dir.join("out"))
        .env("SWITCHSLICE_PYTHON", "/nonexistent/python")
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&run.stderr);
    println!("cli: a crossing on MP0's strip exits {:?}", run.status.code());
    assert!(!run.status.success());
    assert!(err.contains("crossing of Y on li1 track 3") && !err.contains("cannot start the solver"), "{err}");
    assert!(files_under(&dir.join("out")).is_empty());
    let _ = std::fs::remove_dir_all(&dir);
}

/// Every place of MN0 in two_gates, with MP0 held: the listed ones with their bounds, and the others.
fn two_gates() -> (switchslice::slice::SliceSpec, Vec<(i64, Vec<switchslice::slice::Place>)>, Vec<switchslice::slice::Place>) {
    use switchslice::slice::{bound, read_case, routed_nets, Grid};
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let spec = read_case(&root.join("tests/cases/slices/two_gates.json")).unwrap();
    let nets = routed_nets(&spec);
    let mut router = bound::Router::new(&spec, &nets);
    let listed = bound::placements(&mut router, i64::MAX / 8).placements;
    let refused = Grid::new(1)
        .places()
        .into_iter()
        .filter(|p| !listed.iter().any(|(_, at)| at[0] == *p))
        .collect();
    (spec, listed, refused)
}

fn case_with_hints(spec: &switchslice::slice::SliceSpec, at: &[switchslice::slice::Place], path: &PathBuf) {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("tests/cases/slices/two_gates.json")).unwrap();
    let mut doc: serde_json::Value = serde_json::from_str(&text).unwrap();
    let hints: Vec<serde_json::Value> = spec
        .circuit
        .devices
        .iter()
        .zip(at)
        .map(|(d, p)| serde_json::json!({"device": d.name, "unit": p.unit, "slot": p.slot, "source_left": p.source_left}))
        .collect();
    doc["hints"] = hints.into();
    std::fs::write(path, serde_json::to_string(&doc).unwrap()).unwrap();
}

#[test]
fn every_listed_placement_routes_at_or_above_its_bound() {
    let (spec, listed, refused) = two_gates();
    println!("cli: two_gates lists {} placements and refuses {}", listed.len(), refused.len());
    assert_eq!(listed.len(), 6);
    let dir = scratch("bounds");
    std::fs::create_dir_all(&dir).unwrap();

    // each placement alone: the search refuses a solved length under the bound
    for (bound, at) in &listed {
        let path = dir.join("two_gates.json");
        case_with_hints(&spec, at, &path);
        let run = Command::new(env!("CARGO_BIN_EXE_switchslice")).arg("case").arg(&path).arg("--out").arg(dir.join("out")).output().unwrap();
        let out = String::from_utf8_lossy(&run.stdout);
        let err = String::from_utf8_lossy(&run.stderr);
        let line = out.lines().find(|l| l.contains("length ") && l.contains(" and balance ")).unwrap_or("");
        println!("cli: MN0 at {:?} bound {bound}: {line}{err}", at[0]);
        assert!(!err.contains("the bound is wrong"), "{err}");
        assert!(run.status.success() || err.contains("stage length ended INFEASIBLE"), "{err}");
        if run.status.success() {
            let length: i64 = line.split("length ").nth(1).unwrap().split(' ').next().unwrap().parse().unwrap();
            assert!(length >= *bound);
        }
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn every_refused_placement_is_infeasible_in_the_model() {
    let (spec, _, refused) = two_gates();
    assert_eq!(refused.len(), 2);
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let python = std::env::var_os("SWITCHSLICE_PYTHON").map(PathBuf::from).unwrap_or_else(|| root.join(".venv/bin/python"));
    let dir = scratch("refused");
    std::fs::create_dir_all(&dir).unwrap();
    let mp0 = spec.hints[0].clone();
    let held = switchslice::slice::Place { unit: mp0.unit, slot: mp0.slot, source_left: mp0.source_left.unwrap() };
    for at in refused {
        let pinned = switchslice::slice::bound::pinned(&spec, &[at, held]);
        let model = switchslice::slice::emit(&pinned).unwrap().model;
        let path = dir.join("model.json");
        std::fs::write(&path, model.to_json()).unwrap();
        let run = Command::new(&python).arg(root.join("solver/solve.py")).arg(&path).arg("-o").arg(dir.join("solution.json")).output().unwrap();
        let err = String::from_utf8_lossy(&run.stderr);
        println!("cli: MN0 at {at:?} under MP0's gate column: {}", err.lines().next().unwrap_or(""));
        assert!(err.contains("stage length ended INFEASIBLE"), "{err}");
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn signoff_is_told_the_legal_inputs_that_the_characteriser_uses() {
    println!("cli: booth_sel_1 and array4 carry booth_sel_1's legal inputs in signoff/switchslice.toml");
    let config = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/switchslice.toml")).unwrap();
    let line = format!("legal = \"{}\"", switchslice::cells::booth_sel_1::LEGAL);
    for cell in ["booth_sel_1", "array4"] {
        let entry = config.split("[[cell]]").find(|e| e.contains(&format!("name = \"{cell}\""))).expect("a [[cell]] entry");
        assert!(entry.contains(&line), "{cell}: {entry}");
    }
}
