// Cell build pipeline

use crate::cells::{CellDef, Recipe};
use crate::geom::Layout;
use crate::model::{Model, Solution};
use crate::slice::Outcome;
use crate::slice;
use crate::writers::{gds, lef, mag};
use std::path::{Path, PathBuf};
use std::io::{BufRead, BufReader, Write};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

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

    /// Start the shim once for the models of one cell.
    pub fn start(&self) -> Result<Session, String> {
        let mut child = Command::new(&self.python)
            .arg(&self.script)
            .arg("--batch")
            .arg("--solver")
            .arg(&self.engine)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::inherit())
            .spawn()
            .map_err(|e| format!("cannot start the solver {}: {e}", self.python.display()))?;
        let input = child.stdin.take().expect("piped");
        let output = BufReader::new(child.stdout.take().expect("piped"));
        Ok(Session { child, input: Some(input), output })
    }
}

/// One shim process that solves a cell's models in turn.
pub struct Session {
    child: Child,
    input: Option<ChildStdin>,
    output: BufReader<ChildStdout>,
}

impl Session {
    /// Solve one model. A stage proved to have no solution is an outcome, not an error.
    pub fn run(&mut self, model: &Model, scratch: &Path) -> Result<Outcome, String> {
        let model_path = scratch.join("model").join(format!("{}.json", model.cell));
        let solution_path = scratch.join("solution").join(format!("{}.json", model.cell));
        write(&model_path, &model.to_json())?;
        let _ = std::fs::remove_file(&solution_path);
        let input = self.input.as_mut().expect("open until drop");
        writeln!(input, "{}\t{}", model_path.display(), solution_path.display())
            .and_then(|_| input.flush())
            .map_err(|e| format!("the solver stopped taking models: {e}"))?;

        // messages up to the end line of this model
        let mut messages = Vec::new();
        let code = loop {
            let mut line = String::new();
            let n = self.output.read_line(&mut line).map_err(|e| format!("cannot read the solver: {e}"))?;
            if n == 0 {
                return Err(format!("the solver ended before it answered; it said: {}", messages.join(" / ")));
            }
            let line = line.trim_end().to_string();
            if let Some(code) = line.strip_prefix("solve: end ") {
                break code.to_string();
            }
            messages.push(line);
        };
        let failure: Vec<String> = messages
            .iter()
            .filter(|m| !m.contains(": stage ") || m.contains(" ended "))
            .filter(|m| !m.contains(": wrote "))
            .cloned()
            .collect();
        match code.as_str() {
            "0" => {
                let text = std::fs::read_to_string(&solution_path).map_err(|e| format!("{}: {e}", solution_path.display()))?;
                Ok(Outcome::Solved(Solution::parse(&text, model)?))
            }
            "1" => {
                let text = failure.join("\n");
                proof(&model.cell, &text).ok_or(text)
            }
            _ => Err(messages.join("\n")),
        }
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        drop(self.input.take());
        let _ = self.child.wait();
    }
}

/// A proof that a stage has no solution, read from the shim's two lines that report it.
fn proof(cell: &str, stderr: &str) -> Option<Outcome> {
    let lines: Vec<&str> = stderr.lines().collect();
    let [first, second] = lines.as_slice() else { return None };
    let stage = first.strip_prefix(&format!("solve: {cell}: stage "))?.strip_suffix(" ended INFEASIBLE")?;
    let rest = second.strip_prefix(&format!("solve: {cell}: proved after "))?;
    let (conflicts, work) = rest.split_once(" conflicts, work ")?;
    Some(Outcome::Infeasible {
        stage: stage.to_string(),
        conflicts: conflicts.parse().ok()?,
        work: work.parse().ok()?,
    })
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
            // refuse a bad plan before the solver starts
            slice::check(spec)?;
            let mut session = solver.start()?;
            let searched = slice::search(spec, &mut |model| session.run(model, scratch))?;
            let record = &searched.record;
            for stage in &record.stages {
                println!(
                    "switchslice: {}: stage {} over {} runs, {} conflicts, work {} of {}",
                    job.name, stage.name, stage.runs, stage.conflicts, stage.work, stage.limit
                );
            }
            println!(
                "switchslice: {}: length {} and balance {} over {} placements, solved in {:.1} s",
                job.name,
                record.length,
                record.balance,
                record.placements.len(),
                started.elapsed().as_secs_f64()
            );
            let model_path = scratch.join("model").join(format!("{}.json", job.name));
            let solution_path = scratch.join("solution").join(format!("{}.json", job.name));
            let search_path = scratch.join("search").join(format!("{}.json", job.name));
            write(&model_path, &searched.emitted.model.to_json())?;
            write(&solution_path, &json(&searched.solution)?)?;
            write(&search_path, &json(record)?)?;
            slice::decode(&searched.emitted, &searched.solution)
        }
    }
}

fn json<T: serde::Serialize>(value: &T) -> Result<String, String> {
    let mut text = serde_json::to_string_pretty(value).map_err(|e| e.to_string())?;
    text.push('\n');
    Ok(text)
}

/// The circuit and plan of a placed and routed cell.
pub fn spec_of(def: &CellDef) -> Result<slice::SliceSpec, String> {
    match &def.recipe {
        Recipe::Fixed(_) => Err(format!("{} is drawn by the template and has no model", def.name)),
        Recipe::Solved(spec) => Ok(spec()),
    }
}

const VIEWS: [(&str, &str); 8] = [
    ("gds", "gds"),
    ("mag", "mag"),
    ("lef", "lef"),
    ("spice", "spice"),
    ("verilog", "v"),
    ("model", "json"),
    ("solution", "json"),
    ("search", "json"),
];

/// Build every view of a cell into `out`.
pub fn build_cell(def: &CellDef, out: &Path, solver: &Solver) -> Result<(), String> {
    build(&Job::of(def), out, solver)
}

/// Build the views of a test circuit read from a case file; it has no Verilog model.
/// `units` asks for a height other than the case file's.
pub fn build_case(path: &Path, out: &Path, solver: &Solver, units: Option<i64>) -> Result<String, String> {
    let mut spec = slice::read_case(path)?;
    spec.units = units.unwrap_or(spec.units);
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
    result.map_err(|e| if e.starts_with(&format!("{}: ", job.name)) { e } else { format!("{}: {e}", job.name) })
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
