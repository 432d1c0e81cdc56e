// Characteriser against a stand-in ngspice

use std::path::{Path, PathBuf};
use switchslice::characterise::logic::Logic;
use switchslice::characterise::{characterise, Cell, Corner};

/// A stand-in for ngspice that answers every echo line of a deck, or fails in one named way.
/// In the good modes each figure grows (up) or shrinks (down) with the pair's number, so the
/// side states of an arc differ in both orders.
const FAKE: &str = r#"#!/usr/bin/env python3
import os, re, sys
mode = os.environ["FAKE_MODE"]
deck = open(sys.argv[-1]).read()
pair = re.search(r"pair(\d+)", os.getcwd())
index = int(pair.group(1)) if pair else 0
if mode == "exit":
    sys.exit(3)
if mode == "failed":
    print("meas tran delay trig v(in_a) val=0.9 rise=1 targ v(out_y) val=0.9 fall=LAST failed!")
    sys.exit(0)
if mode == "unconverged":
    print("doAnalyses: TRAN:  Timestep too small; time = 2.1e-10, timestep = 1.25e-22: trouble with node out_y")
    sys.exit(0)
for line in re.findall(r'echo "((?:R|L) [^=]*) = \$&\w+"', deck):
    key = line.split()[-1]
    if mode == "missing" and "delay" in key:
        continue
    if key.startswith("delay") or key.startswith("slew"):
        scale = index + 1 if mode != "down" else 10 - index
        value = f"{scale * 1e-11:.6e}"
    elif key.startswith("tail"):
        value = "-1e-12"
    elif key.startswith("charge_VPWR"):
        value = "-2e-14"
    elif key.startswith("charge"):
        value = "3.6e-15"
    else:
        value = "1e-9"
    if mode == "garbled" and key.startswith("slew"):
        value = "4.2.1e-11"
    print(f"{line} = {value}")
"#;

fn setup(name: &str) -> (PathBuf, String, PathBuf) {
    let root = std::env::temp_dir().join(format!("switchslice-char-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(root.join("netlists")).unwrap();
    std::fs::write(root.join("netlists/mux.spice"), ".subckt mux A0 A1 S VGND VNB VPB VPWR Y\n.ends mux\n").unwrap();
    let fake = root.join("ngspice");
    std::fs::write(&fake, FAKE).unwrap();
    let status = std::process::Command::new("chmod").arg("+x").arg(&fake).status().unwrap();
    assert!(status.success());
    (root.clone(), fake.display().to_string(), root.join("out"))
}

fn mux() -> Vec<Cell> {
    let ports = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|s| s.to_string()).collect();
    vec![Cell {
        name: "mux".into(),
        area: 22.195,
        ports,
        functions: vec![("Y".into(), "(S&A1)|(!S&A0)".into())],
        logic: Logic::new(&["A0", "A1", "S"], &[("Y", "(S&A1)|(!S&A0)")], None).unwrap(),
    }]
}

fn corner() -> Vec<Corner> {
    vec![Corner { name: "tt_025C_1v80".into(), process: "tt".into(), vdd: 1.8, temp: 25.0, library: "kit.lib".into() }]
}

fn lib_files(out: &Path) -> Vec<PathBuf> {
    match std::fs::read_dir(out.join("lib")) {
        Ok(entries) => entries.map(|e| e.unwrap().path()).collect(),
        Err(_) => Vec::new(),
    }
}

fn run(mode: &str) -> (Result<usize, String>, PathBuf) {
    let (root, fake, out) = setup(mode);
    std::env::set_var("FAKE_MODE", mode);
    let result = characterise(&mux(), &corner(), &root.join("netlists"), &out, 2, &fake).map(|libs| libs.len());
    (result, out)
}

#[test]
fn every_bad_run_fails_and_leaves_no_liberty() {
    // one test, because the stand-in reads its mode from the environment
    for (mode, said) in [
        ("exit", "ngspice exited with"),
        ("failed", "failed!"),
        ("unconverged", "Timestep too small"),
        ("missing", "ngspice printed no"),
        ("garbled", "is not a number"),
    ] {
        println!("test: a stand-in ngspice that answers {mode} fails the cell and writes no Liberty");
        let (result, out) = run(mode);
        let error = result.expect_err("a bad run must fail the characterisation");
        assert!(error.contains(said), "{mode}: {error}");
        assert!(error.contains("mux at tt_025C_1v80"), "{mode}: {error}");
        assert!(lib_files(&out).is_empty(), "{mode}: a Liberty file was left behind");
    }

    // a good run writes the corner's file, with the slowest side state in each entry
    for (mode, slowest) in [("up", "0.02"), ("down", "0.1")] {
        println!("test: side states that differ ({mode}) give the slowest delay in every entry");
        let (result, out) = run(mode);
        assert_eq!(result.unwrap(), 1);
        let files = lib_files(&out);
        assert_eq!(files.len(), 1, "{files:?}");
        let text = std::fs::read_to_string(&files[0]).unwrap();
        assert!(text.contains("cell (mux)") && text.contains("timing_sense : non_unate"));
        let rise = text.split("related_pin : \"A0\"").nth(1).unwrap();
        let table = rise.split("cell_rise (delay_template)").nth(1).unwrap();
        let first = table.split('"').nth(1).unwrap();
        assert!(first.split(", ").all(|v| v == slowest), "{mode}: {first}");
    }
}
