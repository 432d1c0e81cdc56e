// Cell registry

pub mod inv_2;
pub mod mux2p_1;
pub mod tapslice;
pub mod xor2x_1;

use crate::circuit::Circuit;
use crate::geom::Layout;
use crate::slice::SliceSpec;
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
}

pub const CELLS: &[CellDef] = &[
    CellDef {
        name: "tapslice",
        circuit: tapslice::circuit,
        verilog: tapslice::verilog,
        class: Class::WellTap,
        recipe: Recipe::Fixed(tapslice::layout),
    },
    CellDef {
        name: "inv_2",
        circuit: inv_2::circuit,
        verilog: inv_2::verilog,
        class: Class::Core,
        recipe: Recipe::Solved(inv_2::spec),
    },
    CellDef {
        name: "mux2p_1",
        circuit: mux2p_1::circuit,
        verilog: mux2p_1::verilog,
        class: Class::Core,
        recipe: Recipe::Solved(mux2p_1::spec),
    },
    CellDef {
        name: "xor2x_1",
        circuit: xor2x_1::circuit,
        verilog: xor2x_1::verilog,
        class: Class::Core,
        recipe: Recipe::Solved(xor2x_1::spec),
    },
];

pub fn find(name: &str) -> Result<&'static CellDef, String> {
    CELLS.iter().find(|c| c.name == name).ok_or_else(|| {
        let names: Vec<_> = CELLS.iter().map(|c| c.name).collect();
        format!("no cell named {name:?}; the library has {}", names.join(", "))
    })
}
