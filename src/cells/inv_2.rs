// Restoring inverter

use crate::circuit::{Circuit, Direction, Kind};
use crate::slice::{PortPlan, SliceSpec};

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


/// The two fingers of each band share the output site on track 5, with the sources on tracks 3 and 7.
pub fn spec() -> SliceSpec {
    SliceSpec {
        circuit: circuit(),
        units: 1,
        pins: vec![
            PortPlan { port: "A".into(), row: 3, track: Some(7) },
            PortPlan { port: "Y".into(), row: 6, track: Some(5) },
        ],
        hints: super::hints(&[("MN0", 0, 1, true), ("MN1", 0, 2, false), ("MP0", 0, 1, true), ("MP1", 0, 2, false)]),
        balance: super::output_balance("MP0", "MN0"),
        work: vec![("unit0/length".into(), 2_662), ("unit0/balance".into(), 7_147)],
        crossings: Vec::new(),
    }
}

pub fn verilog() -> String {
    super::verilog_model(
        "inv_2",
        &[("A", "input"), ("VGND", "inout"), ("VNB", "inout"), ("VPB", "inout"), ("VPWR", "inout"), ("Y", "output")],
        &["Y = ~A"],
    )
}
