// Dual-rail XOR from a completed mGDI cell

use crate::circuit::{Circuit, Direction, Kind};
use crate::slice::{PortPlan, SliceSpec};

/// The mGDI XOR of the MACGDI paper (Table III: G = B, N = A', P = A) has MN2 pass AN while B is
/// high and MP3 pass A while B is low. MP2 and MN3, gated by BN, complete each branch to a
/// transmission gate, so F = A ^ B swings fully and needs no keeper. MN4 and MP4 drive XN from F,
/// and MN5 and MP5 drive X from XN.
pub fn circuit() -> Circuit {
    Circuit::new("xor2x_1")
        .port("A", Direction::Input)
        .port("B", Direction::Input)
        .port("VGND", Direction::Ground)
        .port("VNB", Direction::Ground)
        .port("VPB", Direction::Power)
        .port("VPWR", Direction::Power)
        .port("X", Direction::Output)
        .port("XN", Direction::Output)
        .device("MN0", Kind::Nfet, ["AN", "A", "VGND"], 520, 150)
        .device("MP0", Kind::Pfet, ["AN", "A", "VPWR"], 640, 150)
        .device("MN1", Kind::Nfet, ["BN", "B", "VGND"], 520, 150)
        .device("MP1", Kind::Pfet, ["BN", "B", "VPWR"], 640, 150)
        .device("MN2", Kind::Nfet, ["F", "B", "AN"], 520, 150)
        .device("MP2", Kind::Pfet, ["F", "BN", "AN"], 640, 150)
        .device("MN3", Kind::Nfet, ["F", "BN", "A"], 520, 150)
        .device("MP3", Kind::Pfet, ["F", "B", "A"], 640, 150)
        .device("MN4", Kind::Nfet, ["XN", "F", "VGND"], 520, 150)
        .device("MP4", Kind::Pfet, ["XN", "F", "VPWR"], 840, 150)
        .device("MN5", Kind::Nfet, ["X", "XN", "VGND"], 520, 150)
        .device("MP5", Kind::Pfet, ["X", "XN", "VPWR"], 840, 150)
}


pub fn spec() -> SliceSpec {
    SliceSpec {
        circuit: circuit(),
        units: 2,
        pins: vec![
            PortPlan { port: "A".into(), row: 4, track: Some(4) },
            PortPlan { port: "B".into(), row: 2, track: Some(9) },
            PortPlan { port: "X".into(), row: 10, track: Some(1) },
            PortPlan { port: "XN".into(), row: 12, track: Some(5) },
        ],
        hints: super::hints(HINTS),
        balance: super::output_balance("MP5", "MN5"),
        work: vec![
            ("unit0/length".into(), 2_840),
            ("unit1/length".into(), 3_561),
            ("unit1/balance".into(), 1_986),
            ("whole/length".into(), 282_900),
        ],
        crossings: super::crossings(CROSSINGS),
    }
}

const HINTS: &[(&str, i64, i64, bool)] = &[
    ("MN0", 0, 0, true),
    ("MP0", 0, 1, true),
    ("MN1", 1, 3, false),
    ("MP1", 1, 3, false),
    ("MN2", 0, 3, false),
    ("MP2", 0, 2, true),
    ("MN3", 0, 2, true),
    ("MP3", 0, 3, false),
    ("MN4", 1, 1, true),
    ("MP4", 1, 1, true),
    ("MN5", 1, 0, false),
    ("MP5", 1, 0, false),
];

/// Taken from the whole-cell length stage: unit 0's VPWR strip on track 3 reaches the rail through
/// unit 1, and F, BN and B cross to the inverters of unit 1.
const CROSSINGS: &[(&str, i64, &str, Option<i64>)] = &[
    ("VPWR", 3, "li1", Some(1)),
    ("F", 4, "li1", None),
    ("BN", 7, "met1", None),
    ("B", 8, "li1", None),
];

pub fn verilog() -> String {
    super::verilog_model(
        "xor2x_1",
        &[("A", "input"), ("B", "input"), ("VGND", "inout"), ("VNB", "inout"), ("VPB", "inout"), ("VPWR", "inout"), ("X", "output"), ("XN", "output")],
        &["X = A ^ B", "XN = ~(A ^ B)"],
    )
}
