// Pass-gate 2:1 mux

use crate::circuit::{Circuit, Direction, Kind};
use crate::slice::{PortPlan, SliceSpec};

/// Two lvt nfets pass A0 or A1 onto M, so M is low at full swing and high at VDD less their low
/// threshold.
/// MN3 and MP3 restore M into MB, with the long pfet keeping their switching level low, and the
/// weak pfet MP4 pulls M to VPWR once MB falls. MN5 and MP5 drive Y.
pub fn circuit() -> Circuit {
    Circuit::new("mux2p_1")
        .port("A0", Direction::Input)
        .port("A1", Direction::Input)
        .port("S", Direction::Input)
        .port("VGND", Direction::Ground)
        .port("VNB", Direction::Ground)
        .port("VPB", Direction::Power)
        .port("VPWR", Direction::Power)
        .port("Y", Direction::Output)
        .device("MN0", Kind::Nfet, ["SB", "S", "VGND"], 420, 150)
        .device("MP0", Kind::Pfet, ["SB", "S", "VPWR"], 640, 150)
        .device("MN1", Kind::Nfet, ["M", "SB", "A0"], 520, 150)
        .device("MN2", Kind::Nfet, ["M", "S", "A1"], 520, 150)
        .device("MN3", Kind::Nfet, ["MB", "M", "VGND"], 700, 150)
        .device("MP3", Kind::Pfet, ["MB", "M", "VPWR"], 420, 300)
        .device("MP4", Kind::Pfet, ["M", "MB", "VPWR"], 420, 300)
        .device("MN5", Kind::Nfet, ["Y", "MB", "VGND"], 520, 150)
        .device("MP5", Kind::Pfet, ["Y", "MB", "VPWR"], 840, 150)
        .lvt("MN1")
        .lvt("MN2")
}


pub fn spec() -> SliceSpec {
    SliceSpec {
        circuit: circuit(),
        units: 2,
        pins: vec![
            PortPlan { port: "A0".into(), row: 1, track: Some(5) },
            PortPlan { port: "A1".into(), row: 3, track: Some(9) },
            PortPlan { port: "S".into(), row: 4, track: Some(2) },
            PortPlan { port: "Y".into(), row: 10, track: Some(7) },
        ],
        hints: super::hints(HINTS),
        balance: super::output_balance("MP5", "MN5"),
        work: vec![
            ("unit0/length".into(), 4_200),
            ("unit1/length".into(), 3_373),
            ("unit1/balance".into(), 2_516),
            ("whole/length".into(), 226_167),
        ],
        crossings: super::crossings(CROSSINGS),
    }
}

const HINTS: &[(&str, i64, i64, bool)] = &[
    ("MN0", 0, 0, true),
    ("MP0", 0, 3, false),
    ("MN1", 0, 2, true),
    ("MN2", 0, 3, false),
    ("MN3", 1, 0, true),
    ("MP3", 0, 1, false),
    ("MP4", 1, 1, false),
    ("MN5", 1, 2, true),
    ("MP5", 1, 3, false),
];

/// Taken from the whole-cell length stage: VPWR reaches the restoring pfets of unit 1 from unit 0's
/// rail contact, and M and MB cross on track 3.
const CROSSINGS: &[(&str, i64, &str, Option<i64>)] = &[
    ("VPWR", 9, "li1", Some(0)),
    ("VPWR", 5, "li1", Some(0)),
    ("MB", 3, "li1", None),
    ("M", 3, "met1", None),
];

pub fn verilog() -> String {
    super::verilog_model(
        "mux2p_1",
        &[("A0", "input"), ("A1", "input"), ("S", "input"), ("VGND", "inout"), ("VNB", "inout"), ("VPB", "inout"), ("VPWR", "inout"), ("Y", "output")],
        &["Y = S ? A1 : A0"],
    )
}
