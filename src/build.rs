// Cell build pipeline

use crate::cells::{CellDef, Recipe};
use crate::geom::Layout;
use crate::model::{Model, Solution};
use crate::slice::bound::{Router, EDGE};
use crate::slice::units::{self, crossings_of};
use crate::slice::{self, Crossing, Emitted, Outcome, SliceSpec, UnitModel};
use crate::writers::{gds, lef, mag};
use serde::Serialize;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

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

fn json<T: serde::Serialize>(value: &T) -> Result<String, String> {
    let mut text = serde_json::to_string_pretty(value).map_err(|e| e.to_string())?;
    text.push('\n');
    Ok(text)
}

/// How a cell's layout is made.
enum Plan {
    /// Drawn by the template alone.
    Drawn(fn() -> Layout),
    /// Every finger placed by the module, each unit routed by its own model.
    Units(SliceSpec),
    /// Fingers left free, found by the placement search over whole-cell models.
    Search(SliceSpec),
}

/// What one build makes: a library cell, or a test circuit read from a case file.
pub struct Job {
    name: String,
    circuit: crate::circuit::Circuit,
    verilog: Option<String>,
    class: lef::Class,
    plan: Plan,
}

impl Job {
    pub fn of(def: &CellDef) -> Job {
        let plan = match &def.recipe {
            Recipe::Fixed(draw) => Plan::Drawn(*draw),
            Recipe::Solved(spec) => Plan::Units(spec()),
        };
        Job {
            name: def.name.to_string(),
            circuit: (def.circuit)(),
            verilog: Some((def.verilog)()),
            class: def.class,
            plan,
        }
    }

    /// A test circuit read from a case file; it has no Verilog model. `units` asks for a height
    /// other than the case file's. A case whose hints place every finger is routed unit by unit,
    /// and any other is searched.
    pub fn of_case(path: &Path, units: Option<i64>) -> Result<Job, String> {
        let mut spec = slice::read_case(path)?;
        spec.units = units.unwrap_or(spec.units);
        let placed = spec.circuit.devices.iter().all(|d| {
            spec.hints.iter().any(|h| h.device == d.name && h.source_left.is_some())
        });
        Ok(Job {
            name: spec.circuit.name.clone(),
            circuit: spec.circuit.clone(),
            verilog: None,
            class: lef::Class::Core,
            plan: if placed { Plan::Units(spec) } else { Plan::Search(spec) },
        })
    }

    pub fn name(&self) -> &str {
        &self.name
    }
}

/// One stage of a unit model as solved.
#[derive(Clone, Debug, Serialize)]
pub struct StageFigure {
    pub name: String,
    pub status: String,
    pub objective: i64,
    pub conflicts: i64,
    pub work: i64,
    pub limit: i64,
}

/// Figures of one unit model; wall times are printed, never written, so views repeat.
#[derive(Clone, Debug, Serialize)]
pub struct UnitFigures {
    pub model: String,
    pub unit: i64,
    pub fingers: usize,
    pub nets: usize,
    pub variables: usize,
    pub constraints: usize,
    pub root_bound: i64,
    pub stages: Vec<StageFigure>,
}

#[derive(Clone, Debug, Serialize)]
struct CrossingFigure {
    net: String,
    edge: i64,
    track: i64,
    layer: &'static str,
    #[serde(skip_serializing_if = "Option::is_none")]
    from: Option<i64>,
}

fn crossing_figures(list: &[Crossing]) -> Vec<CrossingFigure> {
    list.iter()
        .map(|x| CrossingFigure {
            net: x.net.clone(),
            edge: x.edge,
            track: x.track,
            layer: if x.plane == slice::Plane::Li { "li1" } else { "met1" },
            from: x.from,
        })
        .collect()
}

/// The record view of a cell routed unit by unit.
#[derive(Clone, Debug, Serialize)]
struct CellRecord {
    cell: String,
    units: i64,
    length: i64,
    balance: i64,
    crossings: Vec<CrossingFigure>,
    unit_models: Vec<UnitFigures>,
}

/// A unit model ready to solve.
struct Task {
    job: usize,
    unit: UnitModel,
    emitted: Emitted,
    bound: i64,
    /// Benchmark work of its stages, which orders the queue.
    weight: i64,
}

/// What solving a unit model gave.
struct Solved {
    solution: Solution,
    figures: UnitFigures,
}

/// A unit model emitted with its root bound.
fn task_of(job: usize, unit: UnitModel) -> Result<Task, String> {
    let emitted = slice::emit_unit(&unit)?;
    let nets = emitted.nets.clone();
    let placed: Vec<_> = units::placement(&unit.spec)?;
    let refs: Vec<_> = placed.iter().map(|(d, p)| (d, *p)).collect();
    let bound = Router::with_ends(&unit.spec, &nets, &unit.ends).detail(&refs).total;
    let weight = unit.spec.work.iter().map(|(_, n)| n).sum();
    Ok(Task { job, unit, emitted, bound, weight })
}

/// Fill in the feed resistance of each end that feeds a unit, from the solved unit that joins it.
fn with_feeds(mut unit: UnitModel, solved: &[(i64, &Emitted, &Solution)]) -> Result<UnitModel, String> {
    let mine = unit.ends.clone();
    for e in unit.ends.iter_mut().filter(|e| e.feeds) {
        let joining = if unit.unit == e.edge { e.edge + 1 } else { e.edge };
        let Some((_, emitted, sol)) = solved.iter().find(|(u, _, _)| *u == joining) else {
            return Err(format!("{}: unit {} waits on unit {joining}, which was not solved", unit.cell, unit.unit));
        };
        let Some(there) = emitted.ends.iter().find(|x| !x.feeds && x.net == e.net && x.edge == e.edge && x.at.0 == e.at.0 && x.plane == e.plane) else {
            return Err(format!("{}: unit {joining} has no end of {} on track {}", unit.cell, e.net, e.at.0));
        };
        e.feed = units::feed_of(emitted, sol, there, &mine);
    }
    Ok(unit)
}

/// Solve queued work, `workers` at a time, each worker with its own shim session.
fn run_queue<T: Sync, R: Send>(items: &[T], workers: usize, work: impl Fn(&T, &mut Option<Session>) -> R + Sync) -> Vec<R> {
    let results: Vec<Mutex<Option<R>>> = items.iter().map(|_| Mutex::new(None)).collect();
    let next = AtomicUsize::new(0);
    std::thread::scope(|scope| {
        for _ in 0..workers.min(items.len()).max(1) {
            scope.spawn(|| {
                let mut session: Option<Session> = None;
                loop {
                    let i = next.fetch_add(1, Ordering::SeqCst);
                    let Some(item) = items.get(i) else { break };
                    let result = work(item, &mut session);
                    *results[i].lock().unwrap() = Some(result);
                }
            });
        }
    });
    results.into_iter().map(|m| m.into_inner().unwrap().expect("every item ran")).collect()
}

/// Solve one unit model with a worker's session, starting the shim when the worker has none.
fn solve_queued(task: &Task, session: &mut Option<Session>, solver: &Solver, out: &Path) -> Result<Solved, String> {
    if session.is_none() {
        *session = Some(solver.start().map_err(|e| format!("{}: unit {}: {e}", task.unit.cell, task.unit.unit))?);
    }
    let result = solve_unit(task, session.as_mut().unwrap(), out);
    if result.is_err() {
        // a shim that failed may be in any state, so the next model gets a new one
        *session = None;
    }
    result
}

/// What the queue holds: a searched cell, or a unit model.
enum Work<'a> {
    Search(&'a Job, &'a SliceSpec),
    Unit(Task),
}

/// What the queue gave for each piece of work.
enum Answer {
    Search(Result<(), String>),
    Unit(Result<Solved, String>),
}

/// Solve one unit model in its own scratch folder.
fn solve_unit(task: &Task, session: &mut Session, out: &Path) -> Result<Solved, String> {
    let name = task.unit.name();
    let scratch = out.join(format!(".scratch-{name}-{}", std::process::id()));
    for dir in ["model", "solution"] {
        std::fs::create_dir_all(scratch.join(dir)).map_err(|e| format!("{}: {e}", scratch.display()))?;
    }
    let started = std::time::Instant::now();
    let result = session.run(&task.emitted.model, &scratch);
    let _ = std::fs::remove_dir_all(&scratch);
    let place = format!("{}: unit {}", task.unit.cell, task.unit.unit);
    let solution = match result.map_err(|e| format!("{place}: {e}"))? {
        Outcome::Solved(sol) => sol,
        Outcome::Infeasible { stage, conflicts, work } => {
            return Err(format!("{place}: stage {stage} ended INFEASIBLE after {conflicts} conflicts, work {work}"))
        }
    };
    let length = solution.stages[0].objective;
    if length < task.bound {
        return Err(format!("{place}: routed at length {length} under its bound {}; the bound is wrong", task.bound));
    }
    let spec = &task.unit.spec;
    let mut stages = Vec::new();
    for st in &solution.stages {
        stages.push(StageFigure {
            name: st.name.clone(),
            status: st.status.clone(),
            objective: st.objective,
            conflicts: st.conflicts,
            work: st.work,
            limit: spec.limit(&st.name)?,
        });
    }
    let figures = UnitFigures {
        model: name,
        unit: task.unit.unit,
        fingers: spec.circuit.devices.len(),
        nets: task.emitted.nets.len(),
        variables: task.emitted.model.len(),
        constraints: task.emitted.model.constraint_count(),
        root_bound: task.bound,
        stages,
    };
    println!(
        "switchslice: {place}: {} fingers, {} nets, {} variables, {} constraints, root bound {}",
        figures.fingers, figures.nets, figures.variables, figures.constraints, figures.root_bound
    );
    for st in &figures.stages {
        println!(
            "switchslice: {place}: stage {} {} {} in {} conflicts, work {} of {}",
            st.name, st.status, st.objective, st.conflicts, st.work, st.limit
        );
    }
    println!("switchslice: {place}: solved in {:.1} s", started.elapsed().as_secs_f64());
    Ok(Solved { solution, figures })
}

/// Lay out a searched cell in its scratch folder, with its model, solution and search record.
fn searched(job: &Job, spec: &SliceSpec, scratch: &Path, solver: &Solver) -> Result<(Layout, Vec<(String, String)>), String> {
    let started = std::time::Instant::now();
    slice::check(spec)?;
    for dir in ["model", "solution"] {
        std::fs::create_dir_all(scratch.join(dir)).map_err(|e| format!("{}: {e}", scratch.display()))?;
    }
    let mut session = solver.start()?;
    let found = slice::search(spec, &mut |model| session.run(model, scratch))?;
    let record = &found.record;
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
    let views = vec![
        (format!("model/{}.json", job.name), found.emitted.model.to_json()),
        (format!("solution/{}.json", job.name), json(&found.solution)?),
        (format!("search/{}.json", job.name), json(record)?),
    ];
    Ok((slice::decode(&found.emitted, &found.solution)?, views))
}

/// The circuit and plan of a placed and routed cell.
pub fn spec_of(def: &CellDef) -> Result<SliceSpec, String> {
    match &def.recipe {
        Recipe::Fixed(_) => Err(format!("{} is drawn by the template and has no model", def.name)),
        Recipe::Solved(spec) => Ok(spec()),
    }
}

/// Write every view of a cell through a scratch folder, moving them into place only when all of
/// them are made, so a failure leaves no half-written cell.
fn write_views(job: &Job, out: &Path, make: impl FnOnce(&Path) -> Result<(Layout, Vec<(String, String)>), String>) -> Result<(), String> {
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
    let result = (|| -> Result<(), String> {
        std::fs::create_dir_all(&scratch).map_err(|e| format!("{}: {e}", scratch.display()))?;
        let name = &job.name;
        let (layout, extra) = make(&scratch)?;
        let mut views: Vec<(String, Option<String>)> = vec![
            (format!("gds/{name}.gds"), None),
            (format!("mag/{name}.mag"), Some(mag::write(&layout))),
            (format!("lef/{name}.lef"), Some(lef::write(&layout, &job.circuit.ports, job.class)?)),
            (format!("spice/{name}.spice"), Some(job.circuit.spice())),
        ];
        if let Some(verilog) = &job.verilog {
            views.push((format!("verilog/{name}.v"), Some(verilog.clone())));
        }
        views.extend(extra.into_iter().map(|(p, t)| (p, Some(t))));
        let staged = scratch.join("views");
        for (path, text) in &views {
            let to = staged.join(path);
            std::fs::create_dir_all(to.parent().unwrap()).map_err(|e| format!("{}: {e}", to.display()))?;
            match text {
                Some(text) => write(&to, text)?,
                None => gds::write(&layout, &to)?,
            }
        }
        for (path, _) in &views {
            let to = out.join(path);
            std::fs::create_dir_all(to.parent().unwrap()).map_err(|e| format!("{}: {e}", to.display()))?;
            std::fs::rename(staged.join(path), &to).map_err(|e| format!("{}: {e}", to.display()))?;
        }
        Ok(())
    })();
    let _ = std::fs::remove_dir_all(&scratch);
    result.map_err(|e| if e.starts_with(&format!("{}: ", job.name)) { e } else { format!("{}: {e}", job.name) })
}

/// Work of every unit model, against the committed total of the library: past twice that total
/// the build fails, naming the largest models.
pub fn check_total(spent: &[(String, i64)], committed: i64) -> Result<(), String> {
    let total: i64 = spent.iter().map(|(_, w)| w).sum();
    if total <= 2 * committed {
        return Ok(());
    }
    let mut largest = spent.to_vec();
    largest.sort_by(|a, b| b.1.cmp(&a.1).then(a.0.cmp(&b.0)));
    let names: Vec<String> = largest.iter().take(3).map(|(n, w)| format!("{n} ({w})")).collect();
    Err(format!(
        "the unit models spent {total} thousandths of work, over twice the committed total of {committed}; largest: {}",
        names.join(", ")
    ))
}

/// Build cells: every unit model of every cell is solved in one queue, `jobs` at a time, each with
/// one solver thread and its own scratch folder; then each cell's views are written. Every failure
/// is reported, and any failure ends the command with an error. `committed` is the total work
/// against which the models' work is checked.
pub fn build_jobs(jobs: &[Job], out: &Path, solver: &Solver, workers: usize, committed: Option<i64>) -> Result<(), String> {
    std::fs::create_dir_all(out).map_err(|e| format!("{}: {e}", out.display()))?;
    let started = std::time::Instant::now();
    let mut failures: Vec<String> = Vec::new();
    let mut broken = vec![false; jobs.len()];

    // emit every unit model, the largest first in the queue; a unit whose balance stage measures
    // a supply fed from another unit waits for that unit
    let mut first: Vec<Work> = Vec::new();
    let mut waiting: Vec<(usize, UnitModel)> = Vec::new();
    for (i, job) in jobs.iter().enumerate() {
        let emitted = match &job.plan {
            Plan::Units(spec) => units::split(spec).and_then(|list| {
                for unit in list {
                    if unit.needs_feeds() {
                        waiting.push((i, unit));
                    } else {
                        first.push(Work::Unit(task_of(i, unit)?));
                    }
                }
                Ok(())
            }),
            Plan::Search(spec) => {
                first.push(Work::Search(job, spec));
                Ok(())
            }
            Plan::Drawn(_) => Ok(()),
        };
        if let Err(e) = emitted {
            failures.push(if e.starts_with(&format!("{}: ", job.name)) { e } else { format!("{}: {e}", job.name) });
            broken[i] = true;
        }
    }
    let weight = |w: &Work| match w {
        Work::Search(..) => i64::MAX,
        Work::Unit(t) => t.weight,
    };
    let name = |w: &Work| match w {
        Work::Search(job, _) => job.name.clone(),
        Work::Unit(t) => t.unit.name(),
    };
    first.sort_by(|a, b| weight(b).cmp(&weight(a)).then(name(a).cmp(&name(b))));

    // solve them, with searched cells in the same queue
    let answers = run_queue(&first, workers, |w, session| match w {
        Work::Search(job, spec) => Answer::Search(write_views(job, out, |scratch| searched(job, spec, scratch, solver))),
        Work::Unit(t) => Answer::Unit(solve_queued(t, session, solver, out)),
    });
    let mut tasks: Vec<Task> = Vec::new();
    let mut results: Vec<Option<Result<Solved, String>>> = Vec::new();
    for (w, answer) in first.into_iter().zip(answers) {
        match (w, answer) {
            (Work::Search(job, _), Answer::Search(Ok(()))) => println!("switchslice: {}: views written to {}", job.name, out.display()),
            (Work::Search(_, _), Answer::Search(Err(e))) => failures.push(e),
            (Work::Unit(t), Answer::Unit(r)) => {
                tasks.push(t);
                results.push(Some(r));
            }
            _ => unreachable!("each answer matches its work"),
        }
    }

    // then the units that wait, with the feeds of the units they wait on
    let mut second: Vec<Task> = Vec::new();
    for (i, unit) in waiting {
        let solved: Vec<(i64, &Emitted, &Solution)> = tasks
            .iter()
            .zip(&results)
            .filter(|(t, _)| t.job == i)
            .filter_map(|(t, r)| r.as_ref().and_then(|r| r.as_ref().ok()).map(|s| (t.unit.unit, &t.emitted, &s.solution)))
            .collect();
        let cell = unit.cell.clone();
        let number = unit.unit;
        match with_feeds(unit, &solved).and_then(|u| task_of(i, u)) {
            Ok(t) => second.push(t),
            Err(e) => {
                failures.push(if e.starts_with(&format!("{cell}: ")) { e } else { format!("{cell}: unit {number}: {e}") });
                broken[i] = true;
            }
        }
    }
    let answers = run_queue(&second, workers, |t, session| solve_queued(t, session, solver, out));
    for (t, r) in second.into_iter().zip(answers) {
        tasks.push(t);
        results.push(Some(r));
    }

    // join each cell's units and write its views
    let mut spent: Vec<(String, i64)> = Vec::new();
    for (i, job) in jobs.iter().enumerate() {
        if broken[i] || matches!(job.plan, Plan::Search(_)) {
            // a unit that waited on a failed one names that failure too
            for t in (0..tasks.len()).filter(|&t| tasks[t].job == i) {
                if let Some(Err(e)) = results[t].take() {
                    failures.push(e);
                }
            }
            continue;
        }
        let written = match &job.plan {
            Plan::Drawn(draw) => write_views(job, out, |_| Ok((draw(), Vec::new()))),
            Plan::Units(spec) => {
                let mut parts: Vec<(Emitted, Solution)> = Vec::new();
                let mut figures: Vec<UnitFigures> = Vec::new();
                let mut failed = false;
                let mut mine: Vec<(i64, usize)> =
                    (0..tasks.len()).filter(|&t| tasks[t].job == i).map(|t| (tasks[t].unit.unit, t)).collect();
                mine.sort();
                for (_, t) in mine {
                    match results[t].take().expect("every model ran") {
                        Ok(s) => {
                            spent.push((s.figures.model.clone(), s.figures.stages.iter().map(|st| st.work).sum()));
                            parts.push((tasks[t].emitted.clone(), s.solution));
                            figures.push(s.figures);
                        }
                        Err(e) => {
                            failures.push(e);
                            failed = true;
                        }
                    }
                }
                if failed {
                    continue;
                }
                let length = figures.iter().map(|f| f.stages[0].objective).sum::<i64>() + EDGE * spec.crossings.len() as i64;
                let balance = figures.iter().flat_map(|f| f.stages.iter().skip(1)).map(|st| st.objective).sum();
                println!(
                    "switchslice: {}: length {length} and balance {balance} from {} unit models and {} crossings",
                    job.name,
                    figures.len(),
                    spec.crossings.len()
                );
                let record = CellRecord {
                    cell: job.name.clone(),
                    units: spec.units,
                    length,
                    balance,
                    crossings: crossing_figures(&spec.crossings),
                    unit_models: figures,
                };
                write_views(job, out, |_| {
                    let layout = slice::decode_units(spec, &parts)?;
                    let mut views = vec![(format!("record/{}.json", job.name), json(&record)?)];
                    for (e, sol) in &parts {
                        views.push((format!("model/{}.json", e.model.cell), e.model.to_json()));
                        views.push((format!("solution/{}.json", e.model.cell), json(sol)?));
                    }
                    Ok((layout, views))
                })
            }
            Plan::Search(_) => unreachable!(),
        };
        match written {
            Ok(()) => println!("switchslice: {}: views written to {}", job.name, out.display()),
            Err(e) => failures.push(e),
        }
    }
    for f in &failures {
        eprintln!("switchslice: {f}");
    }
    let total: i64 = spent.iter().map(|(_, w)| w).sum();
    println!(
        "switchslice: {} unit models spent {total} thousandths of work, {:.1} s of wall time with {workers} jobs",
        spent.len(),
        started.elapsed().as_secs_f64()
    );
    if let Some(committed) = committed {
        check_total(&spent, committed)?;
    }
    match failures.len() {
        0 => Ok(()),
        1 => Err(failures.remove(0)),
        n => Err(format!("{n} builds failed")),
    }
}

/// Build one library cell.
pub fn build_cell(def: &CellDef, out: &Path, solver: &Solver, workers: usize) -> Result<(), String> {
    build_jobs(&[Job::of(def)], out, solver, workers, None)
}

/// Build every library cell, checking the work against the library's committed total.
pub fn build_cells(defs: &'static [CellDef], out: &Path, solver: &Solver, workers: usize, committed: i64) -> Result<(), String> {
    let jobs: Vec<Job> = defs.iter().map(Job::of).collect();
    build_jobs(&jobs, out, solver, workers, Some(committed))
}

/// The whole-cell length stage of a cell with its module's placement and the crossings free, beside
/// the cell's unit models: the gap between the two totals, and the crossings of the whole-cell
/// optimum.
#[derive(Clone, Debug, Serialize)]
pub struct Gap {
    pub cell: String,
    pub units: i64,
    pub whole_length: i64,
    pub whole_conflicts: i64,
    pub whole_work: i64,
    pub whole_variables: usize,
    pub whole_constraints: usize,
    whole_crossings: Vec<CrossingFigure>,
    plan_crossings: Vec<CrossingFigure>,
    pub unit_length: i64,
    pub gap: i64,
}

/// A cell's plan as one whole-cell model with the crossings free, under the benchmark work of
/// `whole/length`.
pub fn whole_spec(spec: &SliceSpec) -> Result<SliceSpec, String> {
    let work = spec
        .work
        .iter()
        .find(|(k, _)| k == "whole/length")
        .map(|(_, n)| *n)
        .ok_or_else(|| format!("{}: no benchmark work for stage whole/length", spec.circuit.name))?;
    let mut whole = spec.clone();
    whole.work = vec![("length".into(), work), ("balance".into(), 1)];
    whole.crossings.clear();
    Ok(whole)
}

pub fn gap(job: &Job, out: &Path, solver: &Solver) -> Result<Gap, String> {
    let Plan::Units(spec) = &job.plan else {
        return Err(format!("{}: the gap needs a cell whose module places every finger", job.name));
    };
    let name = &job.name;
    let whole_work = whole_spec(spec)?.work[0].1;
    let mut emitted = slice::emit(&whole_spec(spec)?)?;
    emitted.model.keep_through("length");

    // the whole cell, then its units
    let scratch = out.join(format!(".scratch-gap-{name}-{}", std::process::id()));
    for dir in ["model", "solution"] {
        std::fs::create_dir_all(scratch.join(dir)).map_err(|e| format!("{}: {e}", scratch.display()))?;
    }
    let mut session = solver.start()?;
    let started = std::time::Instant::now();
    let result = session.run(&emitted.model, &scratch);
    let _ = std::fs::remove_dir_all(&scratch);
    let sol = match result.map_err(|e| format!("{name}: whole cell: {e}"))? {
        Outcome::Solved(sol) => sol,
        Outcome::Infeasible { stage, .. } => return Err(format!("{name}: whole cell: stage {stage} ended INFEASIBLE")),
    };
    let st = &sol.stages[0];
    println!(
        "switchslice: {name}: whole cell: stage length {} {} in {} conflicts, work {} of {}, {:.1} s",
        st.status,
        st.objective,
        st.conflicts,
        st.work,
        4 * whole_work.max(slice::WORK_FLOOR),
        started.elapsed().as_secs_f64()
    );
    let found = crossings_of(&emitted, &sol);
    for x in &found {
        println!("switchslice: {name}: whole cell crosses {} on {} track {} of edge {}", x.net, x.plane.name(), x.track, x.edge);
    }
    let mut unit_length = EDGE * spec.crossings.len() as i64;
    let (waiting, first): (Vec<UnitModel>, Vec<UnitModel>) = units::split(spec)?.into_iter().partition(|u| u.needs_feeds());
    let mut solved: Vec<(i64, Emitted, Solution)> = Vec::new();
    for unit in first {
        let t = task_of(0, unit)?;
        let s = solve_unit(&t, &mut session, out)?;
        unit_length += s.figures.stages[0].objective;
        solved.push((t.unit.unit, t.emitted, s.solution));
    }
    let refs: Vec<(i64, &Emitted, &Solution)> = solved.iter().map(|(u, e, s)| (*u, e, s)).collect();
    for unit in waiting {
        let t = task_of(0, with_feeds(unit, &refs)?)?;
        let s = solve_unit(&t, &mut session, out)?;
        unit_length += s.figures.stages[0].objective;
    }
    let gap = Gap {
        cell: name.clone(),
        units: spec.units,
        whole_length: st.objective,
        whole_conflicts: st.conflicts,
        whole_work: st.work,
        whole_variables: emitted.model.len(),
        whole_constraints: emitted.model.constraint_count(),
        whole_crossings: crossing_figures(&found),
        plan_crossings: crossing_figures(&spec.crossings),
        unit_length,
        gap: unit_length - st.objective,
    };
    println!("switchslice: {name}: unit models {unit_length} against the whole cell's {}, gap {}", st.objective, gap.gap);
    let path = out.join("gap").join(format!("{name}.json"));
    std::fs::create_dir_all(path.parent().unwrap()).map_err(|e| format!("{}: {e}", path.display()))?;
    write(&path, &json(&gap)?)?;
    Ok(gap)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_total_fails_just_past_twice_the_committed_figure() {
        println!("test: 201 thousandths against a total of 100 fails, 200 passes");
        let spent = vec![("a-u0".to_string(), 120), ("b-u1".to_string(), 80)];
        assert!(check_total(&spent, 100).is_ok());
        let mut over = spent.clone();
        over.push(("c-u0".to_string(), 1));
        let error = check_total(&over, 100).unwrap_err();
        assert!(error.contains("spent 201 thousandths") && error.contains("total of 100"), "{error}");
    }

    #[test]
    fn the_largest_models_are_named_in_either_order() {
        println!("test: the largest models lead the message whatever their order in the build");
        let small = ("small-u0".to_string(), 10);
        let large = ("large-u1".to_string(), 900);
        let middle = ("middle-u0".to_string(), 300);
        let tiny = ("tiny-u0".to_string(), 1);
        for spent in [vec![small.clone(), large.clone(), middle.clone(), tiny.clone()], vec![tiny, middle, large, small]] {
            let error = check_total(&spent, 100).unwrap_err();
            assert!(error.ends_with("largest: large-u1 (900), middle-u0 (300), small-u0 (10)"), "{error}");
        }
    }
}
