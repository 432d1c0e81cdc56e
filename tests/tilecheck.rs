// Tiling check cases

use gds21::{GdsElement, GdsLibrary};
use serde_json::Value;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

const CELLS: [&str; 6] = ["tapslice", "inv_2", "mux2p_1", "xor2x_1", "booth_sel_1", "fa_1"];

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("switchslice-tilecheck-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn case_file(name: &str) -> Value {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tiling").join(format!("{name}.json"));
    serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap()
}

/// Build the library once into a scratch folder, shared by every case.
fn library() -> &'static PathBuf {
    static BUILT: OnceLock<PathBuf> = OnceLock::new();
    BUILT.get_or_init(|| {
        let out = scratch("library");
        println!("tilecheck: building the library into {}", out.display());
        let run = Command::new(env!("CARGO_BIN_EXE_switchslice"))
            .args(["cells", "--jobs", "4", "--out"])
            .arg(&out)
            .output()
            .unwrap();
        assert!(run.status.success(), "library build failed: {}", String::from_utf8_lossy(&run.stderr));

        // keep only the views that the check reads, since no test removes this shared folder
        for entry in std::fs::read_dir(&out).unwrap().flatten() {
            let keep = ["gds", "lef"].iter().any(|v| entry.file_name() == *v);
            if !keep {
                std::fs::remove_dir_all(entry.path()).unwrap();
            }
        }
        out
    })
}

/// Copy the GDS and LEF of every library cell into a case folder.
fn copy_views(dir: &Path) {
    for view in ["gds", "lef"] {
        std::fs::create_dir_all(dir.join(view)).unwrap();
        for cell in CELLS {
            let name = format!("{cell}.{view}");
            std::fs::copy(library().join(view).join(&name), dir.join(view).join(&name)).unwrap();
        }
    }
}

fn write_array(dir: &Path, record: &Value) {
    let folder = dir.join("array");
    std::fs::create_dir_all(&folder).unwrap();
    let name = record["name"].as_str().unwrap();
    std::fs::write(folder.join(format!("{name}.json")), serde_json::to_string_pretty(record).unwrap()).unwrap();
}

fn numbers(value: &Value) -> Vec<i64> {
    value.as_array().unwrap().iter().map(|v| v.as_i64().unwrap()).collect()
}

/// Edge moves of an edit: a shift moves all four edges alike.
fn edge_moves(edit: &Value) -> [i64; 4] {
    if let Some(shift) = edit.get("shift_nm") {
        let d = numbers(shift);
        [d[0], d[1], d[0], d[1]]
    } else {
        let d = numbers(&edit["edges_nm"]);
        [d[0], d[1], d[2], d[3]]
    }
}

fn lef_um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn lef_nm(text: &str) -> i64 {
    (text.parse::<f64>().unwrap() * 1000.0).round() as i64
}

/// Apply one edit of a case to the copied views.
fn apply(dir: &Path, edit: &Value) {
    let cell = edit["cell"].as_str().unwrap();
    match edit["view"].as_str().unwrap() {
        "gds" => {
            let path = dir.join("gds").join(format!("{cell}.gds"));
            let mut library = GdsLibrary::load(&path).unwrap();
            let layer = numbers(&edit["layer"]);
            let which = edit["shape"].as_u64();
            let [dx0, dy0, dx1, dy1] = edge_moves(edit);
            let mut index = 0;
            for element in &mut library.structs[0].elems {
                let GdsElement::GdsBoundary(b) = element else { continue };
                if (b.layer as i64, b.datatype as i64) != (layer[0], layer[1]) {
                    continue;
                }
                if which.is_none() || which == Some(index) {
                    let x0 = b.xy.iter().map(|p| p.x).min().unwrap();
                    let y0 = b.xy.iter().map(|p| p.y).min().unwrap();
                    for p in &mut b.xy {
                        let dx = if p.x == x0 { dx0 } else { dx1 };
                        let dy = if p.y == y0 { dy0 } else { dy1 };
                        p.x += dx as i32;
                        p.y += dy as i32;
                    }
                }
                index += 1;
            }
            assert!(index > 0, "{cell} has no shape on {layer:?}");
            library.save(&path).unwrap();
        }
        "lef" => {
            let path = dir.join("lef").join(format!("{cell}.lef"));
            let text = std::fs::read_to_string(&path).unwrap();
            let mut lines: Vec<String> = text.lines().map(String::from).collect();
            if let Some(size) = edit.get("size_nm") {
                let d = numbers(size);
                let at = lines.iter().position(|l| l.trim_start().starts_with("SIZE ")).unwrap();
                let words: Vec<&str> = lines[at].split_whitespace().collect();
                let indent = &lines[at][..lines[at].len() - lines[at].trim_start().len()];
                lines[at] = format!("{indent}SIZE {} BY {} ;", lef_um(lef_nm(words[1]) + d[0]), lef_um(lef_nm(words[3]) + d[1]));
            } else {
                let pin = edit["pin"].as_str().unwrap();
                let start = lines.iter().position(|l| l.trim() == format!("PIN {pin}")).unwrap();
                let end = start + lines[start..].iter().position(|l| l.trim() == format!("END {pin}")).unwrap();
                let rects: Vec<usize> = (start..end).filter(|&i| lines[i].trim_start().starts_with("RECT ")).collect();
                let at = rects[edit["shape"].as_u64().unwrap() as usize];
                let words: Vec<&str> = lines[at].split_whitespace().collect();
                let moves = edge_moves(edit);
                let moved: Vec<String> = (0..4).map(|k| lef_um(lef_nm(words[k + 1]) + moves[k])).collect();
                let indent = &lines[at][..lines[at].len() - lines[at].trim_start().len()];
                lines[at] = format!("{indent}RECT {} ;", moved.join(" "));
            }
            std::fs::write(&path, lines.join("\n") + "\n").unwrap();
        }
        other => panic!("unknown view {other}"),
    }
}

fn check(dir: &Path) -> (bool, String) {
    let run = Command::new(env!("CARGO_BIN_EXE_switchslice")).args(["check", "--out"]).arg(dir).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    (run.status.success(), text)
}

/// Make a case folder from the library, the case's array record (or the clean one) and its edits.
fn prepare(name: &str, case: &Value, array: &str, edits: &str) -> PathBuf {
    let dir = scratch(name);
    copy_views(&dir);
    for file in case.get("remove").and_then(Value::as_array).into_iter().flatten() {
        std::fs::remove_file(dir.join(file.as_str().unwrap())).unwrap();
    }
    let record = case.get(array).cloned().unwrap_or_else(|| case_file("clean")["array"].clone());
    write_array(&dir, &record);
    for edit in case.get(edits).and_then(Value::as_array).into_iter().flatten() {
        apply(&dir, edit);
    }
    dir
}

/// Run one case: every expected fault must be reported, and the case's pass variant must pass.
fn run_case(name: &str) {
    let case = case_file(name);
    let expect: Vec<&str> = case["expect"].as_array().unwrap().iter().map(|v| v.as_str().unwrap()).collect();
    let dir = prepare(name, &case, "array", "edits");
    let (passed, text) = check(&dir);
    println!("tilecheck: case {name} {}", if passed { "passes" } else { "fails" });
    for line in text.lines() {
        println!("    {line}");
    }
    if expect.is_empty() {
        assert!(passed, "{name} should pass:\n{text}");
    } else {
        assert!(!passed, "{name} should fail:\n{text}");
        for line in &expect {
            assert!(text.contains(line), "{name}: no fault {line:?} in:\n{text}");
        }
    }
    let _ = std::fs::remove_dir_all(&dir);

    if case.get("pass_edits").is_some() || case.get("pass_array").is_some() {
        let dir = prepare(&format!("{name}-pass"), &case, "pass_array", "pass_edits");
        let (passed, text) = check(&dir);
        println!("tilecheck: case {name}, just inside its limit, {}", if passed { "passes" } else { "fails" });
        assert!(passed, "{name} inside its limit should pass:\n{text}");
        let _ = std::fs::remove_dir_all(&dir);
    }
}

#[test]
fn clean_library_passes() {
    run_case("clean");
}

#[test]
fn port_off_its_track_fails() {
    run_case("port_off_track");
}

#[test]
fn diagonal_via1_sites_fail() {
    run_case("via1_diagonal");
}

#[test]
fn cell_wider_than_its_pitch_fails() {
    run_case("cell_wide");
}

#[test]
fn nwell_edge_off_the_band_line_fails() {
    run_case("nwell_off_band");
}

#[test]
fn even_height_cell_on_an_odd_unit_fails() {
    run_case("even_on_odd_unit");
}

#[test]
fn one_column_group_between_taps_fails() {
    run_case("one_column_group");
}

#[test]
fn diffusion_past_the_tap_reach_fails() {
    run_case("tap_reach");
}

#[test]
fn missing_view_fails() {
    run_case("missing_view");
}

#[test]
fn garbled_missing_or_absent_array_record_fails() {
    let clean = case_file("clean")["array"].clone();
    let mut short = clean.clone();
    short["instances"][3].as_object_mut().unwrap().remove("mirror_y");
    let records = [
        ("garbled", Some("{\"name\": \"clean2\", \"width_nm\": 10880,".to_string()), "cannot parse the array record"),
        ("short", Some(serde_json::to_string(&short).unwrap()), "missing field `mirror_y`"),
        ("empty", None, "no array record"),
    ];
    for (label, text, expect) in records {
        let dir = scratch(&format!("record-{label}"));
        copy_views(&dir);
        std::fs::create_dir_all(dir.join("array")).unwrap();
        if let Some(text) = text {
            std::fs::write(dir.join("array/clean2.json"), text).unwrap();
        }
        let (passed, output) = check(&dir);
        println!("tilecheck: {label} array record {}", if passed { "passes" } else { "fails" });
        assert!(!passed && output.contains(expect), "{label}: {output}");
        std::fs::remove_dir_all(dir.join("array")).unwrap();
        let (passed, output) = check(&dir);
        assert!(!passed && output.contains("cannot read the array folder"), "{label}: {output}");
        let _ = std::fs::remove_dir_all(&dir);
    }
}
