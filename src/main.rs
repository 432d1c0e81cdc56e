// switchslice command

use std::path::PathBuf;
use std::process::ExitCode;
use switchslice::build::{build_cell, Solver};
use switchslice::cells;

const USAGE: &str = "usage: switchslice cell NAME [--out DIR] [--solver cp-sat|z3]
       switchslice cells [--out DIR] [--jobs N]
       switchslice case FILE [--out DIR] [--units K] [--solver cp-sat|z3]
       switchslice model NAME [--units K]
       switchslice model --case FILE [--units K]
       switchslice check-lef [--out DIR]
       switchslice list";

fn run(args: &[String]) -> Result<(), String> {
    let mut out = PathBuf::from("build");
    let mut solver = Solver::from_env();
    let mut jobs: usize = 1;
    let mut case: Option<PathBuf> = None;
    let mut units: Option<i64> = None;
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
            "--case" => {
                case = Some(PathBuf::from(args.get(i + 1).ok_or("--case needs a file")?));
                i += 1;
            }
            "--units" => {
                let text = args.get(i + 1).ok_or("--units needs a count")?;
                units = Some(text.parse().ok().filter(|&n| n >= 1).ok_or(format!("--units {text:?} is not a positive count"))?);
                i += 1;
            }
            word if word.starts_with("--") => return Err(format!("unknown option {word}\n{USAGE}")),
            word => words.push(word.to_string()),
        }
        i += 1;
    }
    match words.iter().map(String::as_str).collect::<Vec<_>>().as_slice() {
        ["cell", name] => {
            let def = cells::find(name)?;
            build_cell(def, &out, &solver)?;
            println!("switchslice: {name}: views written to {}", out.display());
            Ok(())
        }
        ["cells"] => switchslice::build::build_cells(cells::CELLS, &out, &solver, jobs),
        ["model", name] if case.is_none() => {
            let def = cells::find(name)?;
            let mut spec = switchslice::build::spec_of(def)?;
            spec.units = units.unwrap_or(spec.units);
            print!("{}", switchslice::slice::emit(&spec)?.model.to_json());
            Ok(())
        }
        ["case", file] => {
            let name = switchslice::build::build_case(std::path::Path::new(file), &out, &solver, units)?;
            println!("switchslice: {name}: views written to {}", out.display());
            Ok(())
        }
        ["model"] if case.is_some() => {
            let mut spec = switchslice::slice::read_case(case.as_ref().unwrap())?;
            spec.units = units.unwrap_or(spec.units);
            print!("{}", switchslice::slice::emit(&spec)?.model.to_json());
            Ok(())
        }
        ["check-lef"] => {
            let names: Vec<&str> = cells::CELLS.iter().map(|c| c.name).collect();
            switchslice::lefcheck::check_build(&out, &names)
        }
        ["list"] => {
            for def in cells::CELLS {
                println!("{}", def.name);
            }
            Ok(())
        }
        _ => Err(USAGE.to_string()),
    }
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
