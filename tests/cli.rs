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
