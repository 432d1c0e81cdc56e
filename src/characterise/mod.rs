// Liberty characteriser

pub mod deck;
pub mod liberty;
pub mod logic;

use logic::{Change, Logic};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};
use std::time::Instant;

/// Table axes: the input's 20% to 80% slew, and the load on every output.
pub const SLEWS_NS: [f64; 5] = [0.01, 0.05, 0.15, 0.4, 1.0];
pub const LOADS_PF: [f64; 5] = [0.001, 0.003, 0.008, 0.02, 0.05];

/// A corner of the locked limits.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub library: String,
}

/// The corners of a limits file: each `[[corner]]` block's name, process, vdd and temp.
pub fn corners(text: &str, library: &str) -> Result<Vec<Corner>, String> {
    let mut blocks: Vec<BTreeMap<String, String>> = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        let line = line.split('#').next().unwrap_or("").trim();
        if line.starts_with('[') {
            inside = line == "[[corner]]";
            if inside {
                blocks.push(BTreeMap::new());
            }
        } else if inside && !line.is_empty() {
            let (key, value) = line.split_once('=').ok_or(format!("cannot read the corner line {line:?}"))?;
            blocks.last_mut().unwrap().insert(key.trim().into(), value.trim().trim_matches('"').into());
        }
    }
    if blocks.is_empty() {
        return Err("the limits file names no [[corner]]".into());
    }
    blocks
        .iter()
        .map(|b| {
            let get = |k: &str| b.get(k).cloned().ok_or(format!("a corner has no {k}"));
            let number = |k: &str| -> Result<f64, String> {
                let text = get(k)?;
                text.parse().map_err(|_| format!("corner {}: {k} = {text:?} is not a number", b.get("name").cloned().unwrap_or_default()))
            };
            Ok(Corner { name: get("name")?, process: get("process")?, vdd: number("vdd")?, temp: number("temp")?, library: library.into() })
        })
        .collect()
}

/// What the characteriser needs of a cell.
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub ports: Vec<String>,
    pub functions: Vec<(String, String)>,
    pub logic: Logic,
}

/// Measured figures of one pair of vectors at one corner: per direction, slew and load index.
#[derive(Clone, Debug, Default)]
struct Sweep {
    values: BTreeMap<String, f64>,
}

impl Sweep {
    fn get(&self, key: &str) -> Result<f64, String> {
        self.values.get(key).copied().ok_or(format!("ngspice printed no {key}"))
    }
}

/// A job for one ngspice process.
struct Job {
    cell: usize,
    corner: usize,
    kind: JobKind,
    deck: String,
    folder: PathBuf,
}

enum JobKind {
    Sweep(Change),
    Leakage(Vec<Vec<bool>>),
}

/// The ngspice program: SWITCHSLICE_NGSPICE, or ngspice on the path.
pub fn ngspice() -> String {
    std::env::var("SWITCHSLICE_NGSPICE").unwrap_or_else(|_| "ngspice".into())
}

fn run_deck(job: &Job, program: &str) -> Result<String, String> {
    std::fs::create_dir_all(&job.folder).map_err(|e| format!("cannot make {}: {e}", job.folder.display()))?;
    std::fs::write(job.folder.join("deck.sp"), &job.deck).map_err(|e| format!("cannot write the deck: {e}"))?;
    let run = std::process::Command::new(program)
        .args(["-b", "deck.sp"])
        .current_dir(&job.folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("cannot start {program}: {e}"))?;
    let log = String::from_utf8_lossy(&run.stdout).to_string() + &String::from_utf8_lossy(&run.stderr);
    std::fs::write(job.folder.join("ngspice.log"), &log).ok();
    if !run.status.success() {
        return Err(format!("ngspice exited with {}, see {}", run.status, job.folder.join("ngspice.log").display()));
    }
    Ok(log)
}

/// Characterise the cells at every corner and write one Liberty file a corner into `out`/lib.
/// A cell whose runs fail leaves no Liberty file behind, and names the run.
pub fn characterise(
    cells: &[Cell],
    corners: &[Corner],
    netlists: &Path,
    out: &Path,
    jobs: usize,
    program: &str,
) -> Result<Vec<liberty::Library>, String> {
    let started = Instant::now();
    let scratch = out.join("char");
    let lib_folder = out.join("lib");
    for corner in corners {
        let file = lib_folder.join(liberty::file_name(corner));
        if file.exists() {
            std::fs::remove_file(&file).map_err(|e| format!("cannot remove the old {}: {e}", file.display()))?;
        }
    }

    // decks: every pair of vectors that switches an output, and one leakage deck a cell
    let mut list = Vec::new();
    for (ci, cell) in cells.iter().enumerate() {
        let netlist = netlists.join(format!("{}.spice", cell.name));
        if !netlist.exists() {
            return Err(format!("{}: no extracted netlist {} (run signoff extract first)", cell.name, netlist.display()));
        }
        let netlist = netlist.canonicalize().map_err(|e| e.to_string())?.display().to_string();
        let pairs = pairs(&cell.logic);
        for (ki, corner) in corners.iter().enumerate() {
            for (pi, change) in pairs.iter().enumerate() {
                list.push(Job {
                    cell: ci,
                    corner: ki,
                    deck: deck::sweep(&cell.name, &cell.ports, &cell.logic, change, corner, &netlist),
                    kind: JobKind::Sweep(change.clone()),
                    folder: scratch.join(&corner.name).join(&cell.name).join(format!("pair{pi:02}")),
                });
            }
            let vectors = cell.logic.vectors();
            list.push(Job {
                cell: ci,
                corner: ki,
                deck: deck::leakage(&cell.name, &cell.ports, &cell.logic, &vectors, corner, &netlist),
                kind: JobKind::Leakage(vectors),
                folder: scratch.join(&corner.name).join(&cell.name).join("leakage"),
            });
        }
    }
    let count = list.len();
    println!("switchslice: char: {} ngspice runs over {} cells and {} corners with {jobs} jobs", count, cells.len(), corners.len());

    // run them, longest cells first, one ngspice process a job
    let queue = Arc::new(Mutex::new(list.into_iter().enumerate().rev().collect::<Vec<_>>()));
    let results: Arc<Mutex<Vec<Option<Result<String, String>>>>> = Arc::new(Mutex::new(vec![None; count]));
    let times: Arc<Mutex<Vec<(f64, f64)>>> = Arc::new(Mutex::new(vec![(0.0, 0.0); count]));
    let jobs_done: Arc<Mutex<Vec<Option<Job>>>> = Arc::new(Mutex::new((0..count).map(|_| None).collect()));
    let mut workers = Vec::new();
    for _ in 0..jobs.max(1) {
        let queue = Arc::clone(&queue);
        let results = Arc::clone(&results);
        let jobs_done = Arc::clone(&jobs_done);
        let times = Arc::clone(&times);
        let program = program.to_string();
        workers.push(std::thread::spawn(move || loop {
            let next = queue.lock().unwrap().pop();
            let Some((index, job)) = next else { break };
            let begun = started.elapsed().as_secs_f64();
            let result = run_deck(&job, &program);
            times.lock().unwrap()[index] = (begun, started.elapsed().as_secs_f64());
            results.lock().unwrap()[index] = Some(result);
            jobs_done.lock().unwrap()[index] = Some(job);
        }));
    }
    for worker in workers {
        worker.join().map_err(|_| "a characterisation worker panicked".to_string())?;
    }
    let results = Arc::try_unwrap(results).map_err(|_| "results still shared")?.into_inner().unwrap();
    let done = Arc::try_unwrap(jobs_done).map_err(|_| "jobs still shared")?.into_inner().unwrap();
    let times = Arc::try_unwrap(times).map_err(|_| "times still shared")?.into_inner().unwrap();

    // runs and time of each corner: its processes, their summed run time and when its last ended
    for (ki, corner) in corners.iter().enumerate() {
        let mine: Vec<(f64, f64)> = done.iter().zip(&times).filter(|(j, _)| j.as_ref().is_some_and(|j| j.corner == ki)).map(|(_, t)| *t).collect();
        let busy: f64 = mine.iter().map(|(a, b)| b - a).sum();
        let last = mine.iter().map(|(_, b)| *b).fold(0.0, f64::max);
        println!(
            "switchslice: char: {}: {} ngspice runs, {busy:.1} s of run time, last ended {last:.1} s after the start",
            corner.name,
            mine.len()
        );
    }

    // gather each cell's figures, failing the cell on any bad run
    let mut sweeps: BTreeMap<(usize, usize), Vec<(Change, Sweep)>> = BTreeMap::new();
    let mut leaks: BTreeMap<(usize, usize), Vec<(Vec<bool>, f64)>> = BTreeMap::new();
    let mut failures = Vec::new();
    for (result, job) in results.into_iter().zip(done) {
        let job = job.ok_or("a job was not run")?;
        let (cell, corner) = (&cells[job.cell].name, &corners[job.corner].name);
        let read = result.ok_or("a job has no result".to_string()).and_then(|r| r).and_then(|log| match &job.kind {
            JobKind::Sweep(change) => {
                let values = deck::figures(&log, "R ")?;
                let sweep = Sweep { values };
                check_sweep(&sweep, &cells[job.cell].logic, change)?;
                sweeps.entry((job.cell, job.corner)).or_default().push((change.clone(), sweep));
                Ok(())
            }
            JobKind::Leakage(vectors) => {
                let values = deck::figures(&log, "L ")?;
                let mut out = Vec::new();
                for (k, v) in vectors.iter().enumerate() {
                    let power = *values.get(&format!("{k} power")).ok_or(format!("ngspice printed no power for state {k}"))?;
                    out.push((v.clone(), power));
                }
                leaks.insert((job.cell, job.corner), out);
                Ok(())
            }
        });
        if let Err(e) = read {
            failures.push(format!("{cell} at {corner}: {e} (run in {})", job.folder.display()));
        }
    }
    if !failures.is_empty() {
        let shown = failures.iter().take(8).cloned().collect::<Vec<_>>().join("\n  ");
        let more = if failures.len() > 8 { format!("\n  and {} more runs", failures.len() - 8) } else { String::new() };
        return Err(format!("characterisation failed, and no Liberty file is written:\n  {shown}{more}"));
    }

    // tables and Liberty, one file a corner, written whole or not at all
    std::fs::create_dir_all(&lib_folder).map_err(|e| format!("cannot make {}: {e}", lib_folder.display()))?;
    let mut libraries = Vec::new();
    for (ki, corner) in corners.iter().enumerate() {
        let mut library = liberty::Library { corner: corner.clone(), cells: Vec::new() };
        for (ci, cell) in cells.iter().enumerate() {
            let sweeps = sweeps.get(&(ci, ki)).ok_or(format!("{}: no sweep at {}", cell.name, corner.name))?;
            let leaks = leaks.get(&(ci, ki)).ok_or(format!("{}: no leakage at {}", cell.name, corner.name))?;
            library.cells.push(tables(cell, corner, sweeps, leaks).map_err(|e| format!("{} at {}: {e}", cell.name, corner.name))?);
        }
        let file = lib_folder.join(liberty::file_name(corner));
        let partial = file.with_extension("lib.part");
        std::fs::write(&partial, liberty::write(&library)).map_err(|e| format!("cannot write {}: {e}", partial.display()))?;
        std::fs::rename(&partial, &file).map_err(|e| format!("cannot move {} into place: {e}", file.display()))?;
        println!("switchslice: char: wrote {}", file.display());
        libraries.push(library);
    }
    println!("switchslice: char: {count} ngspice runs in {:.1} s of wall time", started.elapsed().as_secs_f64());
    Ok(libraries)
}

/// Every unordered pair of legal vectors one move apart that switches an output, once.
pub fn pairs(logic: &Logic) -> Vec<Change> {
    let mut seen = BTreeSet::new();
    let mut out = Vec::new();
    for arc in logic.arcs() {
        for change in arc.rise.iter().chain(&arc.fall) {
            let key = if change.before < change.after {
                (change.before.clone(), change.after.clone())
            } else {
                (change.after.clone(), change.before.clone())
            };
            if seen.insert(key.clone()) {
                out.push(Change { moved: change.moved.clone(), before: key.0, after: key.1 });
            }
        }
    }
    out
}

/// Every figure that a sweep must print.
fn check_sweep(sweep: &Sweep, logic: &Logic, change: &Change) -> Result<(), String> {
    for direction in 0..2 {
        let (from, to) = if direction == 0 { (&change.before, &change.after) } else { (&change.after, &change.before) };
        for si in 0..SLEWS_NS.len() {
            for li in 0..LOADS_PF.len() {
                let tag = format!("{direction} {si} {li}");
                for (o, (name, _)) in logic.outputs.iter().enumerate() {
                    if logic.output(o, from) != logic.output(o, to) {
                        sweep.get(&format!("{tag} delay_{name}"))?;
                        sweep.get(&format!("{tag} slew_{name}"))?;
                    }
                }
                sweep.get(&format!("{tag} charge_VPWR"))?;
                sweep.get(&format!("{tag} tail_VPWR"))?;
                for &p in &change.moved {
                    sweep.get(&format!("{tag} charge_{}", logic.inputs[p]))?;
                }
            }
        }
    }
    Ok(())
}

/// The direction of a pair's sweep that makes a given change, or None.
fn direction(pair: &Change, change: &Change) -> Option<usize> {
    if pair.before == change.before && pair.after == change.after {
        Some(0)
    } else if pair.before == change.after && pair.after == change.before {
        Some(1)
    } else {
        None
    }
}

type Table = Vec<Vec<f64>>;

fn table(f: impl Fn(usize, usize) -> Result<f64, String>) -> Result<Table, String> {
    (0..SLEWS_NS.len()).map(|si| (0..LOADS_PF.len()).map(|li| f(si, li)).collect()).collect()
}

/// Tables of one cell at one corner, from its sweeps and leakage runs.
fn tables(cell: &Cell, corner: &Corner, sweeps: &[(Change, Sweep)], leaks: &[(Vec<bool>, f64)]) -> Result<liberty::CellTables, String> {
    let logic = &cell.logic;
    let vdd = corner.vdd;
    let find = |change: &Change| -> Result<(&Sweep, usize), String> {
        sweeps
            .iter()
            .find_map(|(pair, sweep)| direction(pair, change).map(|d| (sweep, d)))
            .ok_or("a change has no sweep".to_string())
    };

    // internal energy of one change: supply energy less leakage and the loads' half CV2, shared
    let energy = |change: &Change, si: usize, li: usize| -> Result<f64, String> {
        let (sweep, d) = find(change)?;
        let tag = format!("{d} {si} {li}");
        let delivered = -sweep.get(&format!("{tag} charge_VPWR"))? * vdd;
        let leak = -sweep.get(&format!("{tag} tail_VPWR"))? * vdd * (deck::stop_ns(SLEWS_NS[si], LOADS_PF[li]) - 0.001) * 1e-9;
        let switching = (0..logic.outputs.len()).filter(|&o| logic.output(o, &change.before) != logic.output(o, &change.after)).count();
        let loads = switching as f64 * LOADS_PF[li] * 1e-12 * vdd * vdd / 2.0;
        Ok((delivered - leak - loads) / switching as f64 * 1e12)
    };

    let mut arcs = Vec::new();
    for arc in logic.arcs() {
        let out_name = &logic.outputs[arc.output].0;
        let mut edges = Vec::new();
        for changes in [&arc.rise, &arc.fall] {
            if changes.is_empty() {
                edges.push(None);
                continue;
            }
            let mut delays = Vec::new();
            let mut slews = Vec::new();
            let mut energies = Vec::new();
            for change in changes {
                let (sweep, d) = find(change)?;
                delays.push(table(|si, li| Ok(sweep.get(&format!("{d} {si} {li} delay_{out_name}"))? * 1e9))?);
                slews.push(table(|si, li| Ok(sweep.get(&format!("{d} {si} {li} slew_{out_name}"))? * 1e9))?);
                energies.push(table(|si, li| energy(change, si, li))?);
            }
            edges.push(Some(liberty::Edge {
                delay: logic::slowest(&delays)?,
                slew: logic::slowest(&slews)?,
                energy: mean_tables(&energies),
            }));
        }
        let fall = edges.pop().unwrap();
        let rise = edges.pop().unwrap();
        arcs.push(liberty::ArcTables {
            related: logic.inputs[arc.related].clone(),
            output: out_name.clone(),
            sense: arc.sense,
            rise,
            fall,
        });
    }

    // pin capacitance: charge over swing at the first point, the mean of both edges of each pair
    // that moves the pin, and the largest over those pairs, since a pass input's load follows the
    // side state (design review finding 78)
    let mut capacitance = BTreeMap::new();
    for (p, pin) in logic.inputs.iter().enumerate() {
        let mut edges = Vec::new();
        for (pair, sweep) in sweeps {
            if pair.moved.contains(&p) {
                let mut both = [0.0; 2];
                for (d, value) in both.iter_mut().enumerate() {
                    *value = sweep.get(&format!("{d} 0 0 charge_{pin}"))?.abs() / vdd * 1e12;
                }
                edges.push((both[0], both[1]));
            }
        }
        capacitance.insert(pin.clone(), largest_pair_mean(&edges).ok_or(format!("no run moves {pin}, so it has no capacitance"))?);
    }

    let leakage = leaks.iter().map(|(v, watts)| (v.clone(), watts * 1e9)).collect();
    Ok(liberty::CellTables {
        name: cell.name.clone(),
        area: cell.area,
        inputs: logic.inputs.clone(),
        functions: cell.functions.clone(),
        arcs,
        capacitance,
        leakage,
    })
}

fn mean_tables(tables: &[Table]) -> Table {
    let n = tables.len() as f64;
    let mut out = tables[0].clone();
    for (si, row) in out.iter_mut().enumerate() {
        for (li, value) in row.iter_mut().enumerate() {
            *value = tables.iter().map(|t| t[si][li]).sum::<f64>() / n;
        }
    }
    out
}

/// The largest mean of the two edges over the pairs that move a pin; None when no pair moves it.
fn largest_pair_mean(edges: &[(f64, f64)]) -> Option<f64> {
    edges.iter().map(|(a, b)| (a + b) / 2.0).fold(None, |best, v| Some(best.map_or(v, |b: f64| b.max(v))))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pin_capacitance_is_the_largest_side_state() {
        println!("test: a pin's capacitance is the largest pair mean, in either order; no pair gives none");
        let (small, large) = ((1.0, 2.0), (6.0, 5.0));
        assert_eq!(largest_pair_mean(&[small, large]), Some(5.5));
        assert_eq!(largest_pair_mean(&[large, small]), Some(5.5));
        assert_eq!(largest_pair_mean(&[small]), Some(1.5));
        assert_eq!(largest_pair_mean(&[]), None);
    }

    #[test]
    fn corners_are_read_from_the_limits() {
        println!("test: corners come from the limits file; a missing or garbled field fails");
        let text = "kind = \"cells\"\n[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 25\n\n[[spec]]\nname = \"x\"\n";
        let found = corners(text, "kit.lib").unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!((found[0].process.as_str(), found[0].vdd, found[0].temp), ("tt", 1.8, 25.0));
        assert!(corners("kind = \"cells\"\n", "kit.lib").is_err());
        assert!(corners("[[corner]]\nname = \"a\"\nprocess = \"tt\"\nvdd = one\ntemp = 25\n", "kit.lib").is_err());
        assert!(corners("[[corner]]\nname = \"a\"\nvdd = 1.8\ntemp = 25\n", "kit.lib").is_err());
    }

    #[test]
    fn pairs_hold_each_switching_move_once() {
        println!("test: inv_2 has one pair of vectors, mux2p_1 six, xor2x_1 four and booth_sel_1 thirty-two");
        let inv = Logic::new(&["A"], &[("Y", "!A")], None).unwrap();
        assert_eq!(pairs(&inv).len(), 1);
        let mux = Logic::new(&["A0", "A1", "S"], &[("Y", "(S&A1)|(!S&A0)")], None).unwrap();
        assert_eq!(pairs(&mux).len(), 6);
        let xor = Logic::new(&["A", "B"], &[("X", "A^B"), ("XN", "!(A^B)")], None).unwrap();
        assert_eq!(pairs(&xor).len(), 4);
        let booth = Logic::new(
            &["NEG", "NEGB", "ONE", "TWO", "X0", "X1", "ZERO"],
            &[("PP", "((X1&ONE)|(X0&TWO))^NEG")],
            Some("(NEG ^ NEGB) & ((ONE & !TWO & !ZERO) | (!ONE & TWO & !ZERO) | (!ONE & !TWO & ZERO))"),
        )
        .unwrap();
        assert_eq!(pairs(&booth).len(), 32);
    }
}

/// The `switchslice char` command: Liberty for every cell with outputs at every corner of the
/// limits file, and Verilog models whose specify delays come from the typical corner.
pub fn run(defs: &[crate::cells::CellDef], netlists: &Path, limits: &Path, out: &Path, jobs: usize) -> Result<(), String> {
    let text = std::fs::read_to_string(limits).map_err(|e| format!("cannot read {}: {e}", limits.display()))?;
    let kit = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let library = format!("{kit}/sky130A/libs.tech/combined/sky130.lib.spice");
    if !Path::new(&library).exists() {
        return Err(format!("the kit's models {library} are missing"));
    }
    let corners = corners(&text, &library)?;
    let typical = corners.iter().position(|c| c.process == "tt").ok_or("the limits name no typical corner")?;

    let mut cells = Vec::new();
    for def in defs.iter().filter(|d| !d.functions.is_empty()) {
        let circuit = (def.circuit)();
        let ports: Vec<String> = circuit.ports.iter().map(|p| p.name.clone()).collect();
        let inputs: Vec<&str> = circuit
            .ports
            .iter()
            .filter(|p| p.direction == crate::circuit::Direction::Input)
            .map(|p| p.name.as_str())
            .collect();
        let units = match def.recipe {
            crate::cells::Recipe::Solved(spec) => spec().units,
            crate::cells::Recipe::Fixed(_) => 1,
        };
        let area = (crate::template::BIT_PITCH * crate::template::UNIT * units) as f64 * 1e-6;
        let logic = Logic::new(&inputs, def.functions, def.legal).map_err(|e| format!("{}: {e}", def.name))?;
        let functions = def.functions.iter().map(|(o, f)| (o.to_string(), f.to_string())).collect();
        cells.push(Cell { name: def.name.into(), area, ports, functions, logic });
    }
    let libraries = characterise(&cells, &corners, netlists, out, jobs, &ngspice())?;

    // Verilog models with the typical corner's delays
    let folder = out.join("verilog");
    std::fs::create_dir_all(&folder).map_err(|e| format!("cannot make {}: {e}", folder.display()))?;
    for def in defs.iter().filter(|d| !d.functions.is_empty()) {
        let tables = libraries[typical].cells.iter().find(|c| c.name == def.name).ok_or("a cell has no tables")?;
        let paths: Vec<(String, String, f64, f64)> = tables
            .arcs
            .iter()
            .map(|arc| {
                let (rise, fall) = liberty::specify_delays(arc);
                (arc.related.clone(), arc.output.clone(), rise, fall)
            })
            .collect();
        let text = crate::cells::with_specify(&(def.verilog)(), &paths)?;
        let file = folder.join(format!("{}.v", def.name));
        std::fs::write(&file, text).map_err(|e| format!("cannot write {}: {e}", file.display()))?;
    }
    println!("switchslice: char: Verilog models with specify delays from {} written to {}", corners[typical].name, folder.display());
    Ok(())
}
