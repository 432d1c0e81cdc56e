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

/// What one build makes: a library cell, or a test circuit read from a case file.
struct Job {
    name: String,
    circuit: crate::circuit::Circuit,
    verilog: Option<String>,
    class: lef::Class,
    spec: Option<slice::SliceSpec>,
    draw: Option<fn() -> Layout>,
}

impl Job {
    fn of(def: &CellDef) -> Job {
        let (spec, draw) = match &def.recipe {
            Recipe::Fixed(draw) => (None, Some(*draw)),
            Recipe::Solved(spec) => (Some(spec()), None),
        };
        Job {
            name: def.name.to_string(),
            circuit: (def.circuit)(),
            verilog: Some((def.verilog)()),
            class: def.class,
            spec,
            draw,
        }
    }
}

/// Lay out one cell in a scratch folder.
fn make(job: &Job, scratch: &Path, solver: &Solver) -> Result<Layout, String> {
    let started = std::time::Instant::now();
    match (&job.spec, job.draw) {
        (None, Some(draw)) => Ok(draw()),
        (None, None) => Err("no layout recipe".into()),
        (Some(spec), _) => {
            let emitted = slice::emit(spec)?;
            let model_path = scratch.join("model").join(format!("{}.json", job.name));
            let solution_path = scratch.join("solution").join(format!("{}.json", job.name));
            write(&model_path, &emitted.model.to_json())?;
            println!(
                "switchslice: {}: model of {} variables and {} constraints",
                job.name,
                emitted.model.len(),
                emitted.model.constraint_count()
            );
            solver.run(&model_path, &solution_path)?;
            let text = std::fs::read_to_string(&solution_path).map_err(|e| format!("{}: {e}", solution_path.display()))?;
            let sol = Solution::parse(&text, &emitted.model)?;
            println!("switchslice: {}: solved in {:.1} s", job.name, started.elapsed().as_secs_f64());
            slice::decode(&emitted, &sol)
        }
    }
}

/// The circuit and plan of a placed and routed cell.
pub fn spec_of(def: &CellDef) -> Result<slice::SliceSpec, String> {
    match &def.recipe {
        Recipe::Fixed(_) => Err(format!("{} is drawn by the template and has no model", def.name)),
        Recipe::Solved(spec) => Ok(spec()),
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

/// Build every view of a cell into `out`.
pub fn build_cell(def: &CellDef, out: &Path, solver: &Solver) -> Result<(), String> {
    build(&Job::of(def), out, solver)
}

/// Build the views of a test circuit read from a case file; it has no Verilog model.
pub fn build_case(path: &Path, out: &Path, solver: &Solver) -> Result<String, String> {
    let spec = slice::read_case(path)?;
    let job = Job {
        name: spec.circuit.name.clone(),
        circuit: spec.circuit.clone(),
        verilog: None,
        class: lef::Class::Core,
        spec: Some(spec),
        draw: None,
    };
    build(&job, out, solver)?;
    Ok(job.name)
}

/// Views are written to a scratch folder first and moved into place only when all of them are made,
/// so a failure leaves no half-written cell.
fn build(job: &Job, out: &Path, solver: &Solver) -> Result<(), String> {
    let scratch = out.join(format!(".scratch-{}-{}", job.name, std::process::id()));

    // drop scratch folders that an interrupted build of this cell left behind
    if let Ok(entries) = std::fs::read_dir(out) {
        let prefix = format!(".scratch-{}-", job.name);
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
        let name = &job.name;
        let layout = make(job, &scratch, solver)?;
        gds::write(&layout, &scratch.join("gds").join(format!("{name}.gds")))?;
        write(&scratch.join("mag").join(format!("{name}.mag")), &mag::write(&layout))?;
        write(
            &scratch.join("lef").join(format!("{name}.lef")),
            &lef::write(&layout, &job.circuit.ports, job.class)?,
        )?;
        write(&scratch.join("spice").join(format!("{name}.spice")), &job.circuit.spice())?;
        if let Some(verilog) = &job.verilog {
            write(&scratch.join("verilog").join(format!("{name}.v")), verilog)?;
        }
        for (dir, ext) in VIEWS {
            let from = scratch.join(dir).join(format!("{name}.{ext}"));
            if !from.exists() {
                continue;
            }
            let to_dir = out.join(dir);
            std::fs::create_dir_all(&to_dir).map_err(|e| format!("{}: {e}", to_dir.display()))?;
            std::fs::rename(&from, to_dir.join(format!("{name}.{ext}"))).map_err(|e| format!("{}: {e}", from.display()))?;
        }
        Ok(())
    })();
    let _ = std::fs::remove_dir_all(&scratch);
    result.map_err(|e| format!("{}: {e}", job.name))
}

/// Build every cell, `jobs` at a time, each with one solver thread and its own scratch folder.
/// Every failure is reported, and the first one ends the command with an error.
pub fn build_cells(defs: &'static [CellDef], out: &Path, solver: &Solver, jobs: usize) -> Result<(), String> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let failures = std::sync::Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..jobs.min(defs.len()).max(1) {
            scope.spawn(|| loop {
                let i = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(def) = defs.get(i) else { break };
                match build_cell(def, out, solver) {
                    Ok(()) => println!("switchslice: {}: views written to {}", def.name, out.display()),
                    Err(e) => {
                        eprintln!("switchslice: {e}");
                        failures.lock().unwrap().push(e);
                    }
                }
            });
        }
    });
    let failures = failures.into_inner().unwrap();
    match failures.len() {
        0 => Ok(()),
        n => Err(format!("{n} of {} cells failed", defs.len())),
    }
}
