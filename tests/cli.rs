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

#[test]
fn parallel_build_gives_the_same_views() {
    let one = scratch("jobs1");
    let eight = scratch("jobs8");
    for (out, jobs) in [(&one, "1"), (&eight, "8")] {
        let run = Command::new(env!("CARGO_BIN_EXE_switchslice"))
            .args(["cells", "--jobs", jobs, "--out"])
            .arg(out)
            .output()
            .unwrap();
        println!("cli: cells --jobs {jobs} exits {:?}", run.status.code());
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
    assert!(first.iter().any(|f| f.ends_with("gds/inv_2.gds")));
    for (a, b) in first.iter().zip(second.iter()) {
        assert!(std::fs::read(a).unwrap() == std::fs::read(b).unwrap(), "{} differs", b.display());
    }
    println!("cli: {} views equal byte for byte", first.len());
    let _ = std::fs::remove_dir_all(&one);
    let _ = std::fs::remove_dir_all(&eight);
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
fn a_limit_one_short_of_the_benchmark_work_fails() {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let case = root.join("tests/cases/slices/inv_1.json");
    let text = std::fs::read_to_string(&case).unwrap();
    let count = serde_json::from_str::<serde_json::Value>(&text).unwrap()["work"]["length"].as_i64().unwrap();
    let dir = scratch("limit");
    std::fs::create_dir_all(&dir).unwrap();
    let model = dir.join("inv_1.json");
    let emitted = Command::new(env!("CARGO_BIN_EXE_switchslice")).arg("model").arg("--case").arg(&case).output().unwrap();
    assert!(emitted.status.success(), "{}", String::from_utf8_lossy(&emitted.stderr));
    std::fs::write(&model, &emitted.stdout).unwrap();
    let python = std::env::var_os("SWITCHSLICE_PYTHON").map(PathBuf::from).unwrap_or_else(|| root.join(".venv/bin/python"));
    let solve = |limit: i64| {
        Command::new(&python)
            .arg(root.join("solver/solve.py"))
            .arg(&model)
            .arg("-o")
            .arg(dir.join("solution.json"))
            .args(["--work", &limit.to_string()])
            .output()
            .unwrap()
    };

    // one thousandth short of the benchmark work fails in the length stage, naming the cell
    let short = solve(count - 1);
    println!("cli: inv_1 with work {} exits {:?}", count - 1, short.status.code());
    let err = String::from_utf8_lossy(&short.stderr);
    assert!(!short.status.success());
    assert!(err.contains("solve: inv_1: stage length ended"), "{err}");
    assert!(err.contains(&format!("work limit {} spent", count - 1)), "{err}");

    // the benchmark count is rounded, so one thousandth over it closes the stage
    let enough = solve(count + 1);
    let out = String::from_utf8_lossy(&enough.stdout);
    println!("cli: inv_1 with work {}: {}", count + 1, out.lines().next().unwrap_or(""));
    assert!(out.contains(&format!("solve: inv_1: stage length OPTIMAL objective 8164 conflicts 387 work {count}")), "{out}");
    let _ = std::fs::remove_dir_all(&dir);
}
