// Cell registry

pub mod booth_sel_1;
pub mod fa_1;
pub mod inv_2;
pub mod mux2p_1;
pub mod tapslice;
pub mod xor2x_1;

use crate::circuit::Circuit;
use crate::geom::Layout;
use crate::slice::{Balance, Crossing, Hint, Pin, SliceSpec};
use crate::writers::lef::Class;

pub enum Recipe {
    /// Drawn by the template alone.
    Fixed(fn() -> Layout),
    /// Placed and routed by the solver.
    Solved(fn() -> SliceSpec),
}

pub struct CellDef {
    pub name: &'static str,
    pub circuit: fn() -> Circuit,
    pub verilog: fn() -> String,
    pub class: Class,
    pub recipe: Recipe,
    /// Each output's function in Liberty's syntax, for the characteriser.
    pub functions: &'static [(&'static str, &'static str)],
    /// The inputs that the cell may see, as signoff's `legal` gives them; None allows every vector.
    pub legal: Option<&'static str>,
}

/// Benchmark work of the whole library: every stage of every unit model, in thousandths of the
/// solver's deterministic time, from the run named in `reports/solver.md`. `make` fails when the
/// library spends more than twice this.
pub const LIBRARY_WORK: i64 = 141_953;

pub const CELLS: &[CellDef] = &[
    CellDef {
        name: "tapslice",
        circuit: tapslice::circuit,
        verilog: tapslice::verilog,
        class: Class::WellTap,
        recipe: Recipe::Fixed(tapslice::layout),
        functions: &[],
        legal: None,
    },
    CellDef {
        name: "inv_2",
        circuit: inv_2::circuit,
        verilog: inv_2::verilog,
        class: Class::Core,
        recipe: Recipe::Solved(inv_2::spec),
        functions: &[("Y", "!A")],
        legal: None,
    },
    CellDef {
        name: "mux2p_1",
        circuit: mux2p_1::circuit,
        verilog: mux2p_1::verilog,
        class: Class::Core,
        recipe: Recipe::Solved(mux2p_1::spec),
        functions: &[("Y", "(S&A1)|(!S&A0)")],
        legal: None,
    },
    CellDef {
        name: "xor2x_1",
        circuit: xor2x_1::circuit,
        verilog: xor2x_1::verilog,
        class: Class::Core,
        recipe: Recipe::Solved(xor2x_1::spec),
        functions: &[("X", "A^B"), ("XN", "!(A^B)")],
        legal: None,
    },
    CellDef {
        name: "booth_sel_1",
        circuit: booth_sel_1::circuit,
        verilog: booth_sel_1::verilog,
        class: Class::Core,
        recipe: Recipe::Solved(booth_sel_1::spec),
        functions: &[("PP", "((X1&ONE)|(X0&TWO))^NEG")],
        legal: Some(booth_sel_1::LEGAL),
    },
    CellDef {
        name: "fa_1",
        circuit: fa_1::circuit,
        verilog: fa_1::verilog,
        class: Class::Core,
        recipe: Recipe::Solved(fa_1::spec),
        functions: &[("CO", "(A&B)|(A&CI)|(B&CI)"), ("S", "A^B^CI")],
        legal: None,
    },
];

pub fn find(name: &str) -> Result<&'static CellDef, String> {
    CELLS.iter().find(|c| c.name == name).ok_or_else(|| {
        let names: Vec<_> = CELLS.iter().map(|c| c.name).collect();
        format!("no cell named {name:?}; the library has {}", names.join(", "))
    })
}

/// Hints from (device, unit, slot, source on the left) rows.
pub fn hints(rows: &[(&str, i64, i64, bool)]) -> Vec<Hint> {
    rows.iter()
        .map(|&(device, unit, slot, source_left)| Hint { device: device.into(), unit, slot, source_left: Some(source_left) })
        .collect()
}

/// A two-unit cell's boundary plan from (net, track, layer, unit it comes from) rows.
pub fn crossings(rows: &[(&str, i64, &str, Option<i64>)]) -> Vec<Crossing> {
    let edged: Vec<(&str, i64, i64, &str, Option<i64>)> = rows.iter().map(|&(n, t, l, f)| (n, 0, t, l, f)).collect();
    plan(&edged)
}

/// A boundary plan from (net, edge, track, layer, unit it comes from) rows, in the plan's order.
pub fn plan(rows: &[(&str, i64, i64, &str, Option<i64>)]) -> Vec<Crossing> {
    rows.iter()
        .map(|&(net, edge, track, layer, from)| Crossing {
            net: net.into(),
            edge,
            track,
            plane: crate::slice::plane(layer).expect("li1 or met1"),
            from,
        })
        .collect()
}

/// Balance of an output stage: the pull-up finger's source and drain paths against the pull-down's.
pub fn output_balance(up: &str, down: &str) -> Balance {
    Balance {
        up: vec![(up.into(), Pin::Source), (up.into(), Pin::Drain)],
        down: vec![(down.into(), Pin::Source), (down.into(), Pin::Drain)],
    }
}

/// A cell's Verilog model from its ports, each with its direction keyword, and its function's
/// assign statements.
pub fn verilog_model(name: &str, ports: &[(&str, &str)], assigns: &[&str]) -> String {
    let names: Vec<&str> = ports.iter().map(|(port, _)| *port).collect();
    let mut text = format!(
        "// {name} model, written by the switchslice crate; the function is written apart from the circuit\n\
         `timescale 1ns / 1ps\n`celldefine\nmodule {name} ({});\n",
        names.join(", ")
    );
    for (port, direction) in ports {
        text.push_str(&format!("  {direction} {port};\n"));
    }
    text.push('\n');
    for assign in assigns {
        text.push_str(&format!("  assign {assign};\n"));
    }
    text.push_str("endmodule\n`endcelldefine\n");
    text
}

/// A Verilog model with a specify block of (input, output, rise ns, fall ns) paths before its end.
pub fn with_specify(model: &str, paths: &[(String, String, f64, f64)]) -> Result<String, String> {
    let at = model.rfind("endmodule").ok_or("the Verilog model has no endmodule")?;
    let mut block = String::from("\n  specify\n");
    for (input, output, rise, fall) in paths {
        block.push_str(&format!("    ({input} => {output}) = ({rise:.3}, {fall:.3});\n"));
    }
    block.push_str("  endspecify\n");
    Ok(format!("{}{}{}", &model[..at], block, &model[at..]))
}
