// Cell build pipeline

use crate::cells::{CellDef, Recipe};
use crate::geom::Layout;
use crate::model::Solution;
use crate::slice;
use crate::writers::{gds, lef, mag};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

/// How to call the solver shim.
pub struct Solver {
    pub python: PathBuf,
    pub script: PathBuf,
    pub engine: String,
}

impl Solver {
    /// The project's venv Python and shim, found from the crate's root.
    pub fn from_env() -> Solver {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let python = std::env::var_os("SWITCHSLICE_PYTHON")
            .map(PathBuf::from)
            .unwrap_or_else(|| root.join(".venv/bin/python"));
        Solver {
            python,
            script: root.join("solver/solve.py"),
            engine: "cp-sat".into(),
        }
    }

    fn run(&self, model: &Path, solution: &Path) -> Result<(), String> {
        let out = Command::new(&self.python)
            .arg(&self.script)
            .arg(model)
            .arg("-o")
            .arg(solution)
            .arg("--solver")
            .arg(&self.engine)
            .stdout(Stdio::inherit())
            .output()
            .map_err(|e| format!("cannot start the solver {}: {e}", self.python.display()))?;
        if !out.status.success() {
            return Err(String::from_utf8_lossy(&out.stderr).trim().to_string());
        }
        Ok(())
    }
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

/// Lay out one cell in a scratch folder.
fn make(def: &CellDef, scratch: &Path, solver: &Solver) -> Result<Layout, String> {
    match &def.recipe {
        Recipe::Fixed(draw) => Ok(draw()),
        Recipe::Solved(spec) => {
            let emitted = slice::emit(&spec())?;
            let model_path = scratch.join("model").join(format!("{}.json", def.name));
            let solution_path = scratch.join("solution").join(format!("{}.json", def.name));
            write(&model_path, &emitted.model.to_json())?;
            println!(
                "switchslice: {}: model of {} variables and {} constraints",
                def.name,
                emitted.model.len(),
                emitted.model.constraint_count()
            );
            solver.run(&model_path, &solution_path)?;
            let text = std::fs::read_to_string(&solution_path).map_err(|e| format!("{}: {e}", solution_path.display()))?;
            let sol = Solution::parse(&text, &emitted.model)?;
            slice::decode(&emitted, &sol)
        }
    }
}

/// The solver model of a placed and routed cell, as JSON.
pub fn model_json(def: &CellDef) -> Result<String, String> {
    match &def.recipe {
        Recipe::Fixed(_) => Err(format!("{} is drawn by the template and has no model", def.name)),
        Recipe::Solved(spec) => Ok(slice::emit(&spec())?.model.to_json()),
    }
}

const VIEWS: [(&str, &str); 7] = [
    ("gds", "gds"),
    ("mag", "mag"),
    ("lef", "lef"),
    ("spice", "spice"),
    ("verilog", "v"),
    ("model", "json"),
    ("solution", "json"),
];

/// Build every view of a cell into `out`. Views are written to a scratch folder first and moved
/// into place only when all of them are made, so a failure leaves no half-written cell.
pub fn build_cell(def: &CellDef, out: &Path, solver: &Solver) -> Result<(), String> {
    let scratch = out.join(format!(".scratch-{}-{}", def.name, std::process::id()));

    // drop scratch folders that an interrupted build of this cell left behind
    if let Ok(entries) = std::fs::read_dir(out) {
        let prefix = format!(".scratch-{}-", def.name);
        for e in entries.flatten() {
            if e.file_name().to_string_lossy().starts_with(&prefix) {
                let _ = std::fs::remove_dir_all(e.path());
            }
        }
    }
    for (dir, _) in VIEWS {
        std::fs::create_dir_all(scratch.join(dir)).map_err(|e| format!("{}: {e}", scratch.display()))?;
    }
    let result = (|| -> Result<(), String> {
        let circuit = (def.circuit)();
        let layout = make(def, &scratch, solver)?;
        gds::write(&layout, &scratch.join("gds").join(format!("{}.gds", def.name)))?;
        write(&scratch.join("mag").join(format!("{}.mag", def.name)), &mag::write(&layout))?;
        write(
            &scratch.join("lef").join(format!("{}.lef", def.name)),
            &lef::write(&layout, &circuit.ports, def.class)?,
        )?;
        write(&scratch.join("spice").join(format!("{}.spice", def.name)), &circuit.spice())?;
        write(&scratch.join("verilog").join(format!("{}.v", def.name)), &(def.verilog)())?;
        for (dir, ext) in VIEWS {
            let from = scratch.join(dir).join(format!("{}.{ext}", def.name));
            if !from.exists() {
                continue;
            }
            let to_dir = out.join(dir);
            std::fs::create_dir_all(&to_dir).map_err(|e| format!("{}: {e}", to_dir.display()))?;
            std::fs::rename(&from, to_dir.join(format!("{}.{ext}", def.name))).map_err(|e| format!("{}: {e}", from.display()))?;
        }
        Ok(())
    })();
    let _ = std::fs::remove_dir_all(&scratch);
    result.map_err(|e| format!("{}: {e}", def.name))
}
