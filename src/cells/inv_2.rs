// Restoring inverter

use crate::circuit::{Circuit, Direction, Kind};
use crate::slice::{Balance, Hint, Pin, SliceSpec};

/// Two fingers a side. The pfet is less than twice the nfet, so the switching level sits below
/// mid-rail and a high passed by an nfet still switches the output.
pub fn circuit() -> Circuit {
    Circuit::new("inv_2")
        .port("A", Direction::Input)
        .port("VGND", Direction::Ground)
        .port("VNB", Direction::Ground)
        .port("VPB", Direction::Power)
        .port("VPWR", Direction::Power)
        .port("Y", Direction::Output)
        .device("MN0", Kind::Nfet, ["Y", "A", "VGND"], 700, 150)
        .device("MN1", Kind::Nfet, ["Y", "A", "VGND"], 700, 150)
        .device("MP0", Kind::Pfet, ["Y", "A", "VPWR"], 840, 150)
        .device("MP1", Kind::Pfet, ["Y", "A", "VPWR"], 840, 150)
}

pub fn spec() -> SliceSpec {
    SliceSpec {
        circuit: circuit(),
        hints: vec![
            Hint { device: "MN0", slot: 1, source_left: Some(true) },
            Hint { device: "MN1", slot: 2, source_left: Some(false) },
            Hint { device: "MP0", slot: 1, source_left: Some(true) },
            Hint { device: "MP1", slot: 2, source_left: Some(false) },
        ],
        balance: Balance {
            up: vec![("MP0", Pin::Source), ("MP0", Pin::Drain)],
            down: vec![("MN0", Pin::Source), ("MN0", Pin::Drain)],
        },
    }
}

pub fn verilog() -> String {
    "// inv_2 model, written by the switchslice crate; the function is written apart from the circuit\n\
     `timescale 1ns / 1ps\n\
     `celldefine\n\
     module inv_2 (A, VGND, VNB, VPB, VPWR, Y);\n  input A;\n  inout VGND;\n  inout VNB;\n  inout VPB;\n  inout VPWR;\n  output Y;\n\n  assign Y = ~A;\nendmodule\n\
     `endcelldefine\n"
        .to_string()
}
