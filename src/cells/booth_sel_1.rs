// Radix-4 Booth selector

use crate::circuit::{Circuit, Direction, Kind};
use crate::slice::{PortPlan, SliceSpec};

/// MN0 to MN3 and MP0 to MP3 form an AOI22, SB = !(X1 & ONE | X0 & TWO), and MN4 and MP4 invert
/// NEG. MN5 and MP5 pass SB onto F while NEG is low. MN6 and MP6 invert SB onto F with NEGB and
/// NEG as their rails while NEG is high, so F = SB ^ NEG at full swing with no keeper. MN7 and
/// MP7 drive PP = !F.
pub fn circuit() -> Circuit {
    Circuit::new("booth_sel_1")
        .port("NEG", Direction::Input)
        .port("ONE", Direction::Input)
        .port("PP", Direction::Output)
        .port("TWO", Direction::Input)
        .port("VGND", Direction::Ground)
        .port("VNB", Direction::Ground)
        .port("VPB", Direction::Power)
        .port("VPWR", Direction::Power)
        .port("X0", Direction::Input)
        .port("X1", Direction::Input)
        .device("MN0", Kind::Nfet, ["N1", "ONE", "VGND"], 520, 150)
        .device("MN1", Kind::Nfet, ["SB", "X1", "N1"], 520, 150)
        .device("MN2", Kind::Nfet, ["SB", "X0", "N2"], 520, 150)
        .device("MN3", Kind::Nfet, ["N2", "TWO", "VGND"], 520, 150)
        .device("MP0", Kind::Pfet, ["P1", "ONE", "VPWR"], 840, 150)
        .device("MP1", Kind::Pfet, ["P1", "X1", "VPWR"], 840, 150)
        .device("MP2", Kind::Pfet, ["SB", "X0", "P1"], 840, 150)
        .device("MP3", Kind::Pfet, ["SB", "TWO", "P1"], 840, 150)
        .device("MN4", Kind::Nfet, ["NEGB", "NEG", "VGND"], 520, 150)
        .device("MP4", Kind::Pfet, ["NEGB", "NEG", "VPWR"], 840, 150)
        .device("MN5", Kind::Nfet, ["F", "NEGB", "SB"], 520, 150)
        .device("MP5", Kind::Pfet, ["F", "NEG", "SB"], 640, 150)
        .device("MN6", Kind::Nfet, ["F", "SB", "NEGB"], 520, 150)
        .device("MP6", Kind::Pfet, ["F", "SB", "NEG"], 640, 150)
        .device("MN7", Kind::Nfet, ["PP", "F", "VGND"], 520, 150)
        .device("MP7", Kind::Pfet, ["PP", "F", "VPWR"], 840, 150)
}

/// Three units: half of the AOI22 and the output stage in unit 0, the AOI22's other half in unit 1,
/// and the XOR on NEG with NEG's inverter in unit 2.
pub fn spec() -> SliceSpec {
    SliceSpec {
        circuit: circuit(),
        units: 3,
        pins: vec![
            PortPlan { port: "ONE".into(), row: 2, track: Some(2) },
            PortPlan { port: "X1".into(), row: 2, track: Some(4) },
            PortPlan { port: "PP".into(), row: 4, track: None },
            PortPlan { port: "X0".into(), row: 12, track: Some(2) },
            PortPlan { port: "TWO".into(), row: 11, track: Some(4) },
            PortPlan { port: "NEG".into(), row: 20, track: None },
        ],
        hints: super::hints(HINTS),
        balance: super::output_balance("MP7", "MN7"),
        work: vec![
            ("unit0/length".into(), 3_839),
            ("unit0/balance".into(), 2_276),
            ("unit1/length".into(), 7_648),
            ("unit2/length".into(), 30_407),
        ],
        crossings: super::plan(CROSSINGS),
    }
}

const HINTS: &[(&str, i64, i64, bool)] = &[
    ("MN0", 0, 0, true),
    ("MN1", 0, 1, true),
    ("MP0", 0, 0, true),
    ("MP1", 0, 1, false),
    ("MN7", 0, 3, false),
    ("MP7", 0, 3, false),
    ("MN2", 1, 0, false),
    ("MN3", 1, 1, false),
    ("MP2", 1, 0, true),
    ("MP3", 1, 1, false),
    ("MN4", 2, 0, true),
    ("MP5", 2, 0, true),
    ("MN6", 2, 1, true),
    ("MP6", 2, 1, false),
    ("MN5", 2, 2, false),
    ("MP4", 2, 3, false),
];

/// P1 crosses from unit 0 to unit 1, SB from unit 0 through unit 1 to the XOR, and F from the XOR
/// through unit 1 back to the output stage.
const CROSSINGS: &[(&str, i64, i64, &str, Option<i64>)] = &[
    ("P1", 0, 2, "li1", None),
    ("SB", 0, 6, "li1", None),
    ("F", 0, 8, "li1", None),
    ("SB", 1, 6, "li1", None),
    ("F", 1, 8, "li1", None),
];

pub fn verilog() -> String {
    super::verilog_model(
        "booth_sel_1",
        &[
            ("NEG", "input"),
            ("ONE", "input"),
            ("PP", "output"),
            ("TWO", "input"),
            ("VGND", "inout"),
            ("VNB", "inout"),
            ("VPB", "inout"),
            ("VPWR", "inout"),
            ("X0", "input"),
            ("X1", "input"),
        ],
        &["PP = ((X1 & ONE) | (X0 & TWO)) ^ NEG"],
    )
}
