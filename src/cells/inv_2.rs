// Restoring inverter

use crate::circuit::{Circuit, Direction, Kind};
use crate::slice::{Balance, Hint, Pin, PortPlan, SliceSpec};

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

fn hint(device: &str, slot: i64, source_left: bool) -> Hint {
    Hint { device: device.into(), unit: 0, slot, source_left: Some(source_left) }
}

/// The two fingers of each band share the output site on track 5, with the sources on tracks 3 and 7.
pub fn spec() -> SliceSpec {
    SliceSpec {
        circuit: circuit(),
        units: 1,
        pins: vec![
            PortPlan { port: "A".into(), row: 3, track: Some(7) },
            PortPlan { port: "Y".into(), row: 6, track: Some(5) },
        ],
        hints: vec![
            hint("MN0", 1, true),
            hint("MN1", 2, false),
            hint("MP0", 1, true),
            hint("MP1", 2, false),
        ],
        balance: Balance {
            up: vec![("MP0".into(), Pin::Source), ("MP0".into(), Pin::Drain)],
            down: vec![("MN0".into(), Pin::Source), ("MN0".into(), Pin::Drain)],
        },
        work: vec![("length".into(), 3_579), ("balance".into(), 8_210)],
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
