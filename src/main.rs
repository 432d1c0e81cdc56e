// switchslice command

use std::path::PathBuf;
use std::process::ExitCode;
use switchslice::build::{build_cell, build_jobs, Job, Solver};
use switchslice::cells;

const USAGE: &str = "usage: switchslice cell NAME [--out DIR] [--jobs N] [--solver cp-sat|z3]
       switchslice cells [--out DIR] [--jobs N]
       switchslice case FILE [--out DIR] [--units K] [--solver cp-sat|z3]
       switchslice cases FILE... [--out DIR] [--jobs N] [--total-work N]
       switchslice gap NAME|--case FILE [--out DIR]
       switchslice model NAME [--units K] [--unit U]
       switchslice model --case FILE [--units K] [--unit U]
       switchslice char [--out DIR] [--jobs N] [--netlists DIR] [--limits FILE]
       switchslice tile NAME [--out DIR]
       switchslice check-lef [--out DIR]
       switchslice check [--out DIR]
       switchslice list";

fn run(args: &[String]) -> Result<(), String> {
    let mut out = PathBuf::from("build");
    let mut solver = Solver::from_env();
    let mut jobs: usize = 1;
    let mut case: Option<PathBuf> = None;
    let mut units: Option<i64> = None;
    let mut unit: Option<i64> = None;
    let mut total: Option<i64> = None;
    let mut netlists = PathBuf::from("build/extracted");
    let mut limits = PathBuf::from("signoff/switchslice.limits.toml");
    let mut words = Vec::new();
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            "--out" => {
                out = PathBuf::from(args.get(i + 1).ok_or("--out needs a folder")?);
                i += 1;
            }
            "--solver" => {
                let engine = args.get(i + 1).ok_or("--solver needs cp-sat or z3")?;
                if engine != "cp-sat" && engine != "z3" {
                    return Err(format!("unknown solver {engine:?}; use cp-sat or z3"));
                }
                solver.engine = engine.clone();
                i += 1;
            }
            "--jobs" => {
                let text = args.get(i + 1).ok_or("--jobs needs a count")?;
                jobs = text.parse().ok().filter(|&n| n >= 1).ok_or(format!("--jobs {text:?} is not a positive count"))?;
                i += 1;
            }
            "--netlists" => {
                netlists = PathBuf::from(args.get(i + 1).ok_or("--netlists needs a folder")?);
                i += 1;
            }
            "--limits" => {
                limits = PathBuf::from(args.get(i + 1).ok_or("--limits needs a file")?);
                i += 1;
            }
            "--case" => {
                case = Some(PathBuf::from(args.get(i + 1).ok_or("--case needs a file")?));
                i += 1;
            }
            "--units" => {
                let text = args.get(i + 1).ok_or("--units needs a count")?;
                units = Some(text.parse().ok().filter(|&n| n >= 1).ok_or(format!("--units {text:?} is not a positive count"))?);
                i += 1;
            }
            "--unit" => {
                let text = args.get(i + 1).ok_or("--unit needs a unit number")?;
                unit = Some(text.parse().ok().filter(|&n| n >= 0).ok_or(format!("--unit {text:?} is not a unit number"))?);
                i += 1;
            }
            "--total-work" => {
                let text = args.get(i + 1).ok_or("--total-work needs a count")?;
                total = Some(text.parse().ok().filter(|&n| n >= 1).ok_or(format!("--total-work {text:?} is not a positive count"))?);
                i += 1;
            }
            word if word.starts_with("--") => return Err(format!("unknown option {word}\n{USAGE}")),
            word => words.push(word.to_string()),
        }
        i += 1;
    }
    let words: Vec<&str> = words.iter().map(String::as_str).collect();
    match words.as_slice() {
        ["cell", name] => {
            let def = cells::find(name)?;
            build_cell(def, &out, &solver, jobs)
        }
        ["cells"] => switchslice::build::build_cells(cells::CELLS, &out, &solver, jobs, cells::LIBRARY_WORK),
        ["model", name] if case.is_none() => {
            let def = cells::find(name)?;
            let mut spec = switchslice::build::spec_of(def)?;
            spec.units = units.unwrap_or(spec.units);
            print_model(&spec, unit)
        }
        ["case", file] => {
            let job = Job::of_case(std::path::Path::new(file), units)?;
            build_jobs(&[job], &out, &solver, 1, None)
        }
        ["cases", files @ ..] if !files.is_empty() => {
            let list: Result<Vec<Job>, String> = files.iter().map(|f| Job::of_case(std::path::Path::new(f), None)).collect();
            build_jobs(&list?, &out, &solver, jobs, total)
        }
        ["gap", name] if case.is_none() => {
            let job = Job::of(cells::find(name)?);
            switchslice::build::gap(&job, &out, &solver).map(|_| ())
        }
        ["gap"] if case.is_some() => {
            let job = Job::of_case(case.as_ref().unwrap(), None)?;
            switchslice::build::gap(&job, &out, &solver).map(|_| ())
        }
        ["model"] if case.is_some() => {
            let mut spec = switchslice::slice::read_case(case.as_ref().unwrap())?;
            spec.units = units.unwrap_or(spec.units);
            print_model(&spec, unit)
        }
        ["char"] => switchslice::characterise::run(cells::CELLS, &netlists, &limits, &out, jobs),
        ["tile", name] => switchslice::tile::tile(switchslice::tile::find(name)?, &out),
        ["check-lef"] => {
            let names: Vec<&str> = cells::CELLS.iter().map(|c| c.name).collect();
            switchslice::lefcheck::check_build(&out, &names)
        }
        ["check"] => switchslice::tilecheck::run(&out),
        ["list"] => {
            for def in cells::CELLS {
                println!("{}", def.name);
            }
            Ok(())
        }
        _ => Err(USAGE.to_string()),
    }
}

/// Print one unit's model, or with no unit the whole-cell model of the plan.
fn print_model(spec: &switchslice::slice::SliceSpec, unit: Option<i64>) -> Result<(), String> {
    let model = match unit {
        Some(u) => {
            let units = switchslice::slice::units::split(spec)?;
            let one = units.iter().find(|m| m.unit == u).ok_or(format!("{} has no unit {u}", spec.circuit.name))?;
            switchslice::slice::emit_unit(one)?.model
        }
        None if spec.work.iter().any(|(k, _)| k == "whole/length") => {
            switchslice::slice::emit(&switchslice::build::whole_spec(spec)?)?.model
        }
        None => switchslice::slice::emit(spec)?.model,
    };
    print!("{}", model.to_json());
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("switchslice: {e}");
            ExitCode::FAILURE
        }
    }
}
