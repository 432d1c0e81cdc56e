// Integer model writer

use serde::{Deserialize, Serialize};
use serde_json::json;
use std::collections::HashMap;

pub type Terms = Vec<(usize, i64)>;

#[derive(Clone, Debug)]
struct Var {
    name: String,
    lb: i64,
    ub: i64,
}

#[derive(Clone, Debug)]
struct Constraint {
    name: String,
    terms: Terms,
    lb: Option<i64>,
    ub: Option<i64>,
}

/// A pure integer linear model, solved in stages by `solver/solve.py`.
#[derive(Clone, Debug, Default)]
pub struct Model {
    pub cell: String,
    pub seed: i64,
    vars: Vec<Var>,
    index: HashMap<String, usize>,
    constraints: Vec<Constraint>,
    stages: Vec<Stage>,
}

#[derive(Clone, Debug)]
struct Stage {
    name: String,
    terms: Terms,
    work: i64,
    search: Search,
    hold: Vec<usize>,
}

/// How the solver searches a stage: by unsatisfiable cores with no LP, or by LP bounds.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Search {
    Core,
    Lp,
}

impl Search {
    fn name(self) -> &'static str {
        match self {
            Search::Core => "core",
            Search::Lp => "lp",
        }
    }
}

impl Model {
    pub fn new(cell: &str, seed: i64) -> Model {
        Model {
            cell: cell.to_string(),
            seed,
            ..Default::default()
        }
    }

    pub fn int(&mut self, name: String, lb: i64, ub: i64) -> usize {
        assert!(!self.index.contains_key(&name), "variable {name} declared twice");
        let id = self.vars.len();
        self.index.insert(name.clone(), id);
        self.vars.push(Var { name, lb, ub });
        id
    }

    pub fn boolean(&mut self, name: String) -> usize {
        self.int(name, 0, 1)
    }

    pub fn get(&self, name: &str) -> Option<usize> {
        self.index.get(name).copied()
    }

    pub fn name(&self, id: usize) -> &str {
        &self.vars[id].name
    }

    pub fn len(&self) -> usize {
        self.vars.len()
    }

    pub fn is_empty(&self) -> bool {
        self.vars.is_empty()
    }

    pub fn constrain(&mut self, name: &str, terms: Terms, lb: Option<i64>, ub: Option<i64>) {
        let mut merged: Vec<(usize, i64)> = Vec::new();
        for (v, c) in terms {
            match merged.iter_mut().find(|(w, _)| *w == v) {
                Some(t) => t.1 += c,
                None => merged.push((v, c)),
            }
        }
        merged.retain(|t| t.1 != 0);
        self.constraints.push(Constraint {
            name: name.to_string(),
            terms: merged,
            lb,
            ub,
        });
    }

    pub fn le(&mut self, name: &str, terms: Terms, ub: i64) {
        self.constrain(name, terms, None, Some(ub));
    }

    pub fn ge(&mut self, name: &str, terms: Terms, lb: i64) {
        self.constrain(name, terms, Some(lb), None);
    }

    pub fn eq(&mut self, name: &str, terms: Terms, value: i64) {
        self.constrain(name, terms, Some(value), Some(value));
    }

    /// `a <= b` for two variables.
    pub fn implies(&mut self, name: &str, a: usize, b: usize) {
        self.le(name, vec![(a, 1), (b, -1)], 0);
    }

    /// An objective minimised after the earlier ones, within `work` thousandths of the solver's
    /// deterministic time.
    pub fn stage(&mut self, name: &str, terms: Terms, work: i64, search: Search) {
        self.stages.push(Stage {
            name: name.to_string(),
            terms,
            work,
            search,
            hold: Vec::new(),
        });
    }

    /// Hold these variables of the last stage at the values of the stage before it.
    pub fn hold(&mut self, vars: Vec<usize>) {
        self.stages.last_mut().expect("a stage to hold in").hold = vars;
    }

    /// Set the work limit of a stage.
    pub fn set_work(&mut self, stage: &str, work: i64) {
        if let Some(s) = self.stages.iter_mut().find(|s| s.name == stage) {
            s.work = work;
        }
    }

    /// Keep the stages up to and including this one.
    pub fn keep_through(&mut self, stage: &str) {
        if let Some(i) = self.stages.iter().position(|s| s.name == stage) {
            self.stages.truncate(i + 1);
        }
    }

    pub fn stage_names(&self) -> Vec<&str> {
        self.stages.iter().map(|s| s.name.as_str()).collect()
    }

    pub fn constraint_count(&self) -> usize {
        self.constraints.len()
    }

    pub fn to_json(&self) -> String {
        let vars: Vec<_> = self
            .vars
            .iter()
            .map(|v| json!({"name": v.name, "lb": v.lb, "ub": v.ub}))
            .collect();
        let cons: Vec<_> = self
            .constraints
            .iter()
            .map(|c| {
                let terms: Vec<_> = c.terms.iter().map(|(v, k)| json!([v, k])).collect();
                json!({"name": c.name, "terms": terms, "lb": c.lb, "ub": c.ub})
            })
            .collect();
        let stages: Vec<_> = self
            .stages
            .iter()
            .map(|s| {
                let terms: Vec<_> = s.terms.iter().map(|(v, k)| json!([v, k])).collect();
                json!({"name": s.name, "terms": terms, "work": s.work, "search": s.search.name(), "hold": s.hold})
            })
            .collect();
        let doc = json!({
            "format": "switchslice-model-2",
            "cell": self.cell,
            "seed": self.seed,
            "variables": vars,
            "constraints": cons,
            "stages": stages,
        });
        let mut s = serde_json::to_string(&doc).expect("model serialises");
        s.push('\n');
        s
    }
}

#[derive(Clone, Debug, Deserialize, Serialize, PartialEq)]
pub struct StageResult {
    pub name: String,
    pub status: String,
    pub objective: i64,
    pub conflicts: i64,
    pub work: i64,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
pub struct Solution {
    pub format: String,
    pub cell: String,
    pub solver: String,
    /// The solver package and version that made the solution, as `solver/requirements.txt` pins it.
    pub version: String,
    pub stages: Vec<StageResult>,
    pub values: Vec<i64>,
}

pub const SOLUTION_FORMAT: &str = "switchslice-solution-2";

/// The pinned package of each solver, as `ortools==9.15.6755`.
pub fn pinned_version(solver: &str) -> Result<String, String> {
    pinned_in(include_str!("../solver/requirements.txt"), solver)
}

fn pinned_in(requirements: &str, solver: &str) -> Result<String, String> {
    let package = match solver {
        "cp-sat" => "ortools",
        "z3" => "z3-solver",
        _ => return Err(format!("solver {solver:?} is not cp-sat or z3")),
    };
    requirements
        .lines()
        .map(str::trim)
        .find(|l| l.split("==").next() == Some(package))
        .map(str::to_string)
        .ok_or_else(|| format!("solver/requirements.txt pins no {package}"))
}

impl Solution {
    /// Read a solution and check that it answers this model and was made by the pinned solver.
    pub fn parse(text: &str, model: &Model) -> Result<Solution, String> {
        let s: Solution = serde_json::from_str(text).map_err(|e| format!("solution of {}: {e}", model.cell))?;
        if s.format != SOLUTION_FORMAT {
            return Err(format!("solution of {}: format {:?}", model.cell, s.format));
        }
        let pinned = pinned_version(&s.solver)?;
        if s.version != pinned {
            return Err(format!(
                "solution of {} was made by {}, not the pinned {pinned}; a new solver is a design change that re-commits the views",
                model.cell, s.version
            ));
        }
        if s.cell != model.cell {
            return Err(format!("solution names cell {}, not {}", s.cell, model.cell));
        }
        if s.values.len() != model.len() {
            return Err(format!(
                "solution of {} has {} values for {} variables",
                model.cell,
                s.values.len(),
                model.len()
            ));
        }
        if s.stages.len() != model.stages.len() || s.stages.iter().any(|st| st.status != "OPTIMAL") {
            return Err(format!("solution of {} does not hold every stage at OPTIMAL", model.cell));
        }
        Ok(s)
    }

    pub fn value(&self, model: &Model, name: &str) -> i64 {
        model.get(name).map(|i| self.values[i]).unwrap_or(0)
    }

    pub fn is_set(&self, model: &Model, name: &str) -> bool {
        self.value(model, name) != 0
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn writes_merged_terms() {
        let mut m = Model::new("probe", 1);
        let a = m.boolean("a".into());
        let b = m.boolean("b".into());
        m.le("ab", vec![(a, 1), (b, 1), (a, 1), (b, -1)], 1);
        m.stage("length", vec![(a, 3)], 400, Search::Core);
        m.stage("balance", vec![(b, 1)], 4, Search::Lp);
        m.hold(vec![a]);
        let j: serde_json::Value = serde_json::from_str(&m.to_json()).unwrap();
        assert_eq!(j["constraints"][0]["terms"], json!([[0, 2]]));
        assert_eq!(j["constraints"][0]["lb"], serde_json::Value::Null);
        assert_eq!(j["stages"][0]["name"], "length");
        assert_eq!(j["stages"][0]["work"], 400);
        assert_eq!(j["stages"][0]["search"], "core");
        assert_eq!(j["stages"][0]["hold"], json!([]));
        assert_eq!(j["stages"][1]["hold"], json!([0]));
    }

    #[test]
    fn refuses_a_short_solution() {
        let mut m = Model::new("probe", 1);
        m.boolean("a".into());
        m.stage("length", vec![], 4, Search::Lp);
        let text = r#"{"format":"switchslice-solution-2","cell":"probe","solver":"cp-sat","version":"PIN","stages":[{"name":"length","status":"OPTIMAL","objective":0,"conflicts":0,"work":0}],"values":[]}"#
            .replace("PIN", &pinned_version("cp-sat").unwrap());
        assert!(Solution::parse(&text, &m).unwrap_err().contains("0 values for 1"));
        let wrong = text.replace("\"probe\"", "\"other\"");
        assert!(Solution::parse(&wrong, &m).is_err());
    }

    #[test]
    fn refuses_a_solution_of_another_solver_version() {
        println!("test: a solution made by an unpinned solver version is refused");
        let mut m = Model::new("probe", 1);
        m.boolean("a".into());
        m.stage("length", vec![], 4, Search::Lp);
        let pinned = pinned_version("cp-sat").unwrap();
        let text = format!(
            r#"{{"format":"switchslice-solution-2","cell":"probe","solver":"cp-sat","version":"{pinned}","stages":[{{"name":"length","status":"OPTIMAL","objective":0,"conflicts":0,"work":0}}],"values":[1]}}"#
        );
        assert!(Solution::parse(&text, &m).is_ok());
        let other = text.replace(&pinned, "ortools==9.14.6206");
        let error = Solution::parse(&other, &m).unwrap_err();
        assert!(error.contains("ortools==9.14.6206") && error.contains(&pinned), "{error}");
        let none = text.replace(&format!(r#""version":"{pinned}","#), "");
        assert!(Solution::parse(&none, &m).is_err());
        let old = text.replace("switchslice-solution-2", "switchslice-solution-1");
        assert!(Solution::parse(&old, &m).is_err());
    }

    #[test]
    fn reads_the_pins() {
        let pins = "ortools==9.15.6755\nz3-solver==4.15.4.0\npytest==9.2.0\n";
        assert_eq!(pinned_in(pins, "cp-sat").unwrap(), "ortools==9.15.6755");
        assert_eq!(pinned_in(pins, "z3").unwrap(), "z3-solver==4.15.4.0");
        assert!(pinned_in("pytest==9.2.0\n", "cp-sat").is_err());
        assert!(pinned_in(pins, "nokit").is_err());
    }
}
