// Placement search over models with every finger held

use super::bound::{self, placements, pinned, within, Router, EDGE};
use super::emit::{emit_within, routed_nets, Emitted};
use super::grid::Place;
use super::SliceSpec;
use crate::model::{Model, Solution};
use serde::Serialize;

/// Length added to a placement's key for its run while no layout is known; it doubles after each
/// run that proves nothing fits.
pub const STEP: i64 = 8 * EDGE;

/// Search nodes that the placement search may visit over all of its passes.
pub const NODE_LIMIT: u64 = 60_000_000;

/// What a solver run of one model ended with.
pub enum Outcome {
    Solved(Solution),
    /// The stage was proved to have no solution.
    Infeasible { stage: String, conflicts: i64, work: i64 },
}

/// One solver run of the search.
#[derive(Clone, Debug, Serialize)]
pub struct Run {
    pub cell: String,
    pub placement: usize,
    pub stage: String,
    pub within: i64,
    pub status: String,
    pub objective: Option<i64>,
    pub conflicts: i64,
    pub work: i64,
}

/// The search's own figures, written beside the cell's views.
#[derive(Clone, Debug, Serialize)]
pub struct Record {
    pub cell: String,
    pub units: i64,
    pub fingers: usize,
    pub nets: usize,
    pub root_bound: i64,
    pub search_nodes: u64,
    pub placements: Vec<(i64, Vec<String>)>,
    pub runs: Vec<Run>,
    pub length: i64,
    pub balance: i64,
    pub stages: Vec<StageTotal>,
}

/// Conflicts and work of one stage, summed over its runs.
#[derive(Clone, Debug, Serialize)]
pub struct StageTotal {
    pub name: String,
    pub runs: usize,
    pub conflicts: i64,
    pub work: i64,
    pub limit: i64,
}

pub struct Searched {
    pub emitted: Emitted,
    pub solution: Solution,
    pub record: Record,
}

impl Run {
    fn report(&self, bound: i64) {
        println!(
            "switchslice: {}: placement {} (bound {}) {} within {}: {} {} in {} conflicts, work {}",
            self.cell,
            self.placement,
            bound,
            self.stage,
            self.within,
            self.status,
            self.objective.map_or("-".into(), |o| o.to_string()),
            self.conflicts,
            self.work
        );
    }
}

fn place_name(at: &Place) -> String {
    format!("{}.{}.{}", at.unit, at.slot, if at.source_left { "sl" } else { "sr" })
}

struct Candidate {
    at: Vec<Place>,
    bound: i64,
    /// No layout of this placement is shorter than this.
    key: i64,
    length: Option<i64>,
}

/// Work left to a stage, over all of its runs.
struct Budget {
    name: &'static str,
    limit: i64,
    spent: i64,
    conflicts: i64,
    runs: usize,
}

impl Budget {
    fn new(spec: &SliceSpec, name: &'static str) -> Result<Budget, String> {
        Ok(Budget { name, limit: spec.limit(name)?, spent: 0, conflicts: 0, runs: 0 })
    }

    fn left(&self, cell: &str) -> Result<i64, String> {
        let left = self.limit - self.spent;
        if left <= 0 {
            return Err(format!(
                "{cell}: stage {} spent its work limit {} over {} runs without a proof",
                self.name, self.limit, self.runs
            ));
        }
        Ok(left)
    }

    fn charge(&mut self, conflicts: i64, work: i64) {
        self.spent += work;
        self.conflicts += conflicts;
        self.runs += 1;
    }

    fn total(&self) -> StageTotal {
        StageTotal {
            name: self.name.to_string(),
            runs: self.runs,
            conflicts: self.conflicts,
            work: self.spent,
            limit: self.limit,
        }
    }
}

/// Least length over every legal placement, then least balance over the placements that reach it.
/// Placements are searched in the order of their routing bounds; each is solved with every finger
/// held, and a placement whose bound passes the best length found is never solved.
pub fn search(spec: &SliceSpec, run: &mut dyn FnMut(&Model) -> Result<Outcome, String>) -> Result<Searched, String> {
    super::check(spec)?;
    let cell = spec.circuit.name.clone();
    let nets = routed_nets(spec);
    let mut router = Router::new(spec, &nets);
    let mut length_budget = Budget::new(spec, "length")?;
    let mut balance_budget = Budget::new(spec, "balance")?;
    let most = longest(spec);
    let mut runs: Vec<Run> = Vec::new();
    let mut candidates: Vec<Candidate> = Vec::new();
    let mut nodes = 0u64;
    let mut root_bound: Option<i64> = None;
    let mut best: Option<i64> = None;
    let mut limit = 0;
    let mut slack = STEP;

    // length: placements in order of bound, each run within the best length found
    loop {
        let found = placements(&mut router, limit);
        nodes += found.nodes;
        if nodes > NODE_LIMIT {
            return Err(format!("{cell}: the placement search passed {NODE_LIMIT} nodes below length {limit}"));
        }
        for (b, at) in found.placements {
            root_bound = Some(root_bound.map_or(b, |r: i64| r.min(b)));
            if !candidates.iter().any(|c| c.at == at) {
                candidates.push(Candidate { at, bound: b, key: b, length: None });
            }
        }
        loop {
            let open = candidates
                .iter()
                .enumerate()
                .filter(|(_, c)| c.length.is_none() && c.key <= limit && best.map_or(true, |b| c.key <= b))
                .min_by(|(_, a), (_, b)| (a.key, a.bound, &a.at).cmp(&(b.key, b.bound, &b.at)))
                .map(|(i, _)| i);
            let Some(i) = open else { break };
            // While no layout is known the slack over a placement's key doubles after every
            // INFEASIBLE run, so a first layout is found in few runs; a run at the longest
            // possible length that ends INFEASIBLE proves the placement cannot be routed.
            let cap = match best {
                Some(b) => b,
                None => (candidates[i].key + slack).min(most),
            };
            let fixed = pinned(spec, &candidates[i].at);
            let placed: Vec<_> = spec.circuit.devices.iter().zip(candidates[i].at.iter().copied()).collect();
            let reach = within(&router, &placed, cap);
            let mut model = emit_within(&fixed, Some(&reach))?.model;
            model.keep_through("length");
            model.set_work("length", length_budget.left(&cell)?);
            match run(&model)? {
                Outcome::Solved(sol) => {
                    let st = &sol.stages[0];
                    if st.objective < candidates[i].bound {
                        return Err(format!(
                            "{cell}: a placement routed at length {} under its bound {}; the bound is wrong",
                            st.objective, candidates[i].bound
                        ));
                    }
                    length_budget.charge(st.conflicts, st.work);
                    runs.push(Run {
                        cell: cell.clone(),
                        placement: i,
                        stage: "length".into(),
                        within: cap,
                        status: st.status.clone(),
                        objective: Some(st.objective),
                        conflicts: st.conflicts,
                        work: st.work,
                    });
                    runs.last().unwrap().report(candidates[i].bound);
                    candidates[i].length = Some(st.objective);
                    best = Some(best.map_or(st.objective, |b| b.min(st.objective)));
                }
                Outcome::Infeasible { stage, conflicts, work } => {
                    length_budget.charge(conflicts, work);
                    runs.push(Run {
                        cell: cell.clone(),
                        placement: i,
                        stage,
                        within: cap,
                        status: "INFEASIBLE".into(),
                        objective: None,
                        conflicts,
                        work,
                    });
                    runs.last().unwrap().report(candidates[i].bound);
                    candidates[i].key = cap + 1;
                    if cap >= most {
                        candidates[i].length = Some(i64::MAX);
                    }
                    if best.is_none() {
                        slack = slack.saturating_mul(2);
                    }
                }
            }
        }

        // every placement within the best length is found and solved
        let waiting = candidates.iter().any(|c| c.length.is_none() && best.map_or(true, |b| c.key <= b));
        let complete = found.above.is_none() || best.is_some_and(|b| limit >= b);
        if complete && !waiting {
            if best.is_none() {
                return Err(format!("{cell}: no placement of the fingers can be routed"));
            }
            break;
        }
        let next_key = candidates.iter().filter(|c| c.length.is_none()).map(|c| c.key).min();
        // double the step while nothing is listed, since each pass walks every branch again
        let step = if candidates.is_empty() { STEP.max(limit) } else { STEP };
        limit = match found.above {
            Some(above) => (limit + step).max(above),
            None => next_key.unwrap_or(limit + STEP).max(limit + 1),
        };
    }
    let length = best.expect("the loop ends with a length");

    // balance: every placement that reaches the least length, with balanced twins either way round
    let mut ties: Vec<Vec<Place>> = Vec::new();
    let mut order: Vec<usize> = (0..candidates.len()).filter(|&i| candidates[i].length == Some(length)).collect();
    order.sort_by(|&a, &b| (candidates[a].bound, &candidates[a].at).cmp(&(candidates[b].bound, &candidates[b].at)));
    for &i in &order {
        for at in twin_variants(spec, &candidates[i].at) {
            if !ties.contains(&at) {
                ties.push(at);
            }
        }
    }
    let mut chosen: Option<(i64, Emitted, Solution)> = None;
    for at in &ties {
        let index = match candidates.iter().position(|c| &c.at == at) {
            Some(i) => i,
            None => {
                candidates.push(Candidate { at: at.clone(), bound: 0, key: length, length: Some(length) });
                candidates.len() - 1
            }
        };
        let fixed = pinned(spec, at);
        let placed: Vec<_> = spec.circuit.devices.iter().zip(at.iter().copied()).collect();
        let mut reach = within(&router, &placed, length);
        reach.floor = Some(length);
        let mut emitted = emit_within(&fixed, Some(&reach))?;
        emitted.spec = spec.clone();
        emitted.model.set_work("length", length_budget.left(&cell)?);
        emitted.model.set_work("balance", balance_budget.left(&cell)?);
        let sol = match run(&emitted.model)? {
            Outcome::Solved(sol) => sol,
            Outcome::Infeasible { stage, .. } => {
                return Err(format!("{cell}: stage {stage} of a placement that reached length {length} ended INFEASIBLE"))
            }
        };
        let (first, second) = (&sol.stages[0], &sol.stages[1]);
        length_budget.charge(first.conflicts, first.work);
        balance_budget.charge(second.conflicts, second.work);
        runs.push(Run {
            cell: cell.clone(),
            placement: index,
            stage: "length".into(),
            within: length,
            status: first.status.clone(),
            objective: Some(first.objective),
            conflicts: first.conflicts,
            work: first.work,
        });
        runs.last().unwrap().report(candidates[index].bound);
        runs.push(Run {
            cell: cell.clone(),
            placement: index,
            stage: "balance".into(),
            within: length,
            status: second.status.clone(),
            objective: Some(second.objective),
            conflicts: second.conflicts,
            work: second.work,
        });
        runs.last().unwrap().report(candidates[index].bound);
        let mismatch = second.objective;
        if chosen.as_ref().map_or(true, |(m, _, _)| mismatch < *m) {
            chosen = Some((mismatch, emitted, sol));
        }
        if mismatch == 0 || spec.balance.terminals().next().is_none() {
            break;
        }
    }
    let (balance, emitted, solution) = chosen.expect("a placement reached the least length");
    let record = Record {
        cell,
        units: spec.units,
        fingers: spec.circuit.devices.len(),
        nets: nets.len(),
        root_bound: root_bound.unwrap_or(0),
        search_nodes: nodes,
        placements: candidates.iter().map(|c| (c.bound, c.at.iter().map(place_name).collect())).collect(),
        runs,
        length,
        balance,
        stages: vec![length_budget.total(), balance_budget.total()],
    };
    Ok(Searched { emitted, solution, record })
}

/// A placement and every other order of each group of twins that holds a finger the balance stage
/// names: the length is the same, the measured path is not.
fn twin_variants(spec: &SliceSpec, at: &[Place]) -> Vec<Vec<Place>> {
    let named: Vec<&str> = spec.balance.terminals().map(|(d, _)| d.as_str()).collect();
    let devices = &spec.circuit.devices;
    let follows = bound::twins(spec);

    // groups of twins, each a chain of followers
    let mut groups: Vec<Vec<usize>> = Vec::new();
    for (&later, &earlier) in &follows {
        match groups.iter_mut().find(|g| g.contains(&earlier)) {
            Some(g) => g.push(later),
            None => groups.push(vec![earlier, later]),
        }
    }
    groups.retain(|g| g.iter().any(|&i| named.contains(&devices[i].name.as_str())));

    let mut out = vec![at.to_vec()];
    for group in groups {
        let mut next = Vec::new();
        for p in &out {
            for order in permutations(group.len()) {
                let mut q = p.clone();
                for (k, &i) in group.iter().enumerate() {
                    q[i] = p[group[order[k]]];
                }
                next.push(q);
            }
        }
        out = next;
    }
    out
}

fn permutations(n: usize) -> Vec<Vec<usize>> {
    if n == 0 {
        return vec![Vec::new()];
    }
    let mut out = Vec::new();
    for rest in permutations(n - 1) {
        for k in 0..=rest.len() {
            let mut p = rest.clone();
            p.insert(k, n - 1);
            out.push(p);
        }
    }
    out.sort();
    out
}

/// A length that no layout of the cell can pass: every wire and contact of the grid for every net.
fn longest(spec: &SliceSpec) -> i64 {
    let grid = super::Grid::new(spec.units);
    let nets = routed_nets(spec).len() as i64;
    nets * (2 * grid.edges().len() as i64 * EDGE + grid.vertices().len() as i64)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::StageResult;
    use crate::slice::read_case;
    use std::path::Path;

    /// inv_1 with MP0 held and MN0 free: a few placements, each told apart by MN0's slot.
    fn spec() -> SliceSpec {
        let mut spec = read_case(Path::new("tests/cases/slices/inv_1.json")).unwrap();
        spec.hints.retain(|h| h.device == "MP0");
        spec
    }

    /// MN0's place in a model with every finger held: the one place variable no hint sets to 0.
    fn slot_of(model: &Model) -> (i64, bool) {
        let doc: serde_json::Value = serde_json::from_str(&model.to_json()).unwrap();
        let names: Vec<&str> = doc["variables"].as_array().unwrap().iter().map(|v| v["name"].as_str().unwrap()).collect();
        let mut held = std::collections::BTreeSet::new();
        for c in doc["constraints"].as_array().unwrap() {
            if c["name"] == "hint_MN0" {
                held.insert(c["terms"][0][0].as_u64().unwrap() as usize);
            }
        }
        let free: Vec<&str> =
            (0..names.len()).filter(|i| names[*i].starts_with("place_MN0_") && !held.contains(i)).map(|i| names[i]).collect();
        assert_eq!(free.len(), 1, "{free:?}");
        let parts: Vec<&str> = free[0].split('_').collect();
        (parts[3].parse().unwrap(), parts[4] == "sl")
    }

    fn solved(model: &Model, objectives: &[i64], work: i64) -> Outcome {
        let stages = model
            .stage_names()
            .iter()
            .zip(objectives)
            .map(|(name, o)| StageResult { name: name.to_string(), status: "OPTIMAL".into(), objective: *o, conflicts: 3, work })
            .collect();
        Outcome::Solved(Solution {
            format: "switchslice-solution-1".into(),
            cell: model.cell.clone(),
            solver: "fake".into(),
            version: "fake==0".into(),
            stages,
            values: vec![0; model.len()],
        })
    }

    fn cap_of(model: &Model) -> i64 {
        let doc: serde_json::Value = serde_json::from_str(&model.to_json()).unwrap();
        let c = doc["constraints"].as_array().unwrap().iter().find(|c| c["name"] == "length_within").unwrap();
        c["ub"].as_i64().unwrap()
    }

    /// A fake solver that gives each MN0 place a length, and proves every cap below it infeasible.
    fn search_with(lengths: &dyn Fn((i64, bool)) -> Option<i64>) -> Result<Searched, String> {
        let mut run = |model: &Model| -> Result<Outcome, String> {
            let at = slot_of(model);
            let cap = cap_of(model);
            match lengths(at) {
                Some(l) if l <= cap && model.stage_names().len() == 2 => Ok(solved(model, &[l, 10 * at.0], 7)),
                Some(l) if l <= cap => Ok(solved(model, &[l], 7)),
                _ => Ok(Outcome::Infeasible { stage: "length".into(), conflicts: 1, work: 5 }),
            }
        };
        search(&spec(), &mut run)
    }

    fn bound_of(at: (i64, bool)) -> i64 {
        let spec = spec();
        let nets = routed_nets(&spec);
        let mut router = Router::new(&spec, &nets);
        let mp0 = Place { unit: 0, slot: 1, source_left: true };
        let mn0 = Place { unit: 0, slot: at.0, source_left: at.1 };
        let placed = vec![(&spec.circuit.devices[0], mn0), (&spec.circuit.devices[1], mp0)];
        router.bound(&placed)
    }

    #[test]
    fn the_least_length_wins_in_either_order() {
        println!("test: slot 1 and slot 2 given unequal lengths both ways round");
        for (short, long) in [((1, true), (2, true)), ((2, true), (1, true))] {
            let lengths = |at: (i64, bool)| {
                if at == short {
                    Some(bound_of(at) + 2 * EDGE)
                } else if at == long {
                    Some(bound_of(at) + 30 * EDGE)
                } else {
                    None
                }
            };
            let found = search_with(&lengths).unwrap();
            let record = &found.record;
            assert_eq!(record.length, bound_of(short) + 2 * EDGE, "{short:?}");
            let chosen = record.runs.iter().rev().find(|r| r.stage == "balance").unwrap();
            assert_eq!(record.placements[chosen.placement].1[0], format!("0.{}.sl", short.0));
            assert_eq!(record.balance, 10 * short.0);
        }
    }

    #[test]
    fn equal_lengths_go_to_the_least_balance() {
        println!("test: two placements tie on length and the lower balance is kept");
        let tie = bound_of((1, true)).max(bound_of((2, true))) + 3 * EDGE;
        let lengths = |at: (i64, bool)| if at == (1, true) || at == (2, true) { Some(tie) } else { None };
        let found = search_with(&lengths).unwrap();
        assert_eq!(found.record.length, tie);
        assert_eq!(found.record.balance, 10);
        assert!(found.record.runs.iter().filter(|r| r.stage == "balance").count() >= 2);
    }

    #[test]
    fn a_length_under_its_bound_stops_the_search() {
        println!("test: a solver answer below the placement's bound is refused");
        let lengths = |at: (i64, bool)| Some(bound_of(at) - 1);
        let error = search_with(&lengths).err().unwrap();
        assert!(error.contains("under its bound"), "{error}");
    }

    #[test]
    fn no_routable_placement_fails() {
        println!("test: every placement proved infeasible fails the cell");
        let error = search_with(&|_| None).err().unwrap();
        assert!(error.contains("no placement of the fingers can be routed") || error.contains("spent its work limit"), "{error}");
    }

    #[test]
    fn a_spent_budget_fails_with_the_stage() {
        println!("test: runs that spend the length budget fail the length stage");
        let mut spec = spec();
        spec.work = vec![("length".into(), 2), ("balance".into(), 100)];
        let mut run = |_: &Model| -> Result<Outcome, String> { Ok(Outcome::Infeasible { stage: "length".into(), conflicts: 1, work: 300 }) };
        let error = search(&spec, &mut run).err().unwrap();
        assert!(error.contains("stage length spent its work limit 400 over 2 runs"), "{error}");
    }

    #[test]
    fn named_twins_are_tried_every_way_round() {
        println!("test: inv_2's two named pairs give four placements of one layout");
        let spec = read_case(Path::new("tests/cases/bench/inv_2.json")).unwrap();
        let at = |slot| Place { unit: 0, slot, source_left: true };
        let variants = twin_variants(&spec, &[at(0), at(2), at(1), at(3)]);
        assert_eq!(variants.len(), 4);
        assert_eq!(variants[0], vec![at(0), at(2), at(1), at(3)]);
        assert!(variants.contains(&vec![at(2), at(0), at(3), at(1)]));
        assert_eq!(permutations(3).len(), 6);
    }

    #[test]
    fn a_solver_error_passes_through() {
        println!("test: a garbled solver answer fails the cell with its message");
        let mut run = |_: &Model| -> Result<Outcome, String> { Err("solve: inv_1: stage length ended UNKNOWN".into()) };
        let error = search(&spec(), &mut run).err().unwrap();
        assert!(error.contains("ended UNKNOWN"));
    }
}
