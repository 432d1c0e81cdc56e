// Full adder of transmission gates

use crate::circuit::{Circuit, Direction, Kind};
use crate::slice::{PortPlan, SliceSpec};

/// S = A ^ B ^ CI and CO = maj(A, B, CI) from three transmission-gate multiplexers in the style of
/// xor2x_1, with every complement made once. MN0/MP0, MN1/MP1, MN4/MP4 and MN5/MP5 make AN, BN,
/// PN and CIN. The gates MN2/MP2 (on while A is high) and MN3/MP3 (on while A is low) pass BN or B
/// onto P = A ^ B. The gates MN6/MP6 and MN7/MP7 pass CIN while P is high and AN while P is low
/// onto CON, and MN8/MP8 drive CO = !CON. The gates MN9/MP9 and MN10/MP10 pass CI while P is high
/// and CIN while P is low onto SN, and MN11/MP11 drive S = !SN. Every pass device is one half of a
/// transmission gate, so no node has a reduced swing and no keeper is needed.
pub fn circuit() -> Circuit {
    Circuit::new("fa_1")
        .port("A", Direction::Input)
        .port("B", Direction::Input)
        .port("CI", Direction::Input)
        .port("CO", Direction::Output)
        .port("S", Direction::Output)
        .port("VGND", Direction::Ground)
        .port("VNB", Direction::Ground)
        .port("VPB", Direction::Power)
        .port("VPWR", Direction::Power)
        .device("MN0", Kind::Nfet, ["AN", "A", "VGND"], 420, 150)
        .device("MP0", Kind::Pfet, ["AN", "A", "VPWR"], 640, 150)
        .device("MN1", Kind::Nfet, ["BN", "B", "VGND"], 420, 150)
        .device("MP1", Kind::Pfet, ["BN", "B", "VPWR"], 640, 150)
        .device("MN2", Kind::Nfet, ["P", "A", "BN"], 420, 150)
        .device("MP2", Kind::Pfet, ["P", "AN", "BN"], 420, 150)
        .device("MN3", Kind::Nfet, ["P", "AN", "B"], 420, 150)
        .device("MP3", Kind::Pfet, ["P", "A", "B"], 420, 150)
        .device("MN4", Kind::Nfet, ["PN", "P", "VGND"], 420, 150)
        .device("MP4", Kind::Pfet, ["PN", "P", "VPWR"], 640, 150)
        .device("MN5", Kind::Nfet, ["CIN", "CI", "VGND"], 420, 150)
        .device("MP5", Kind::Pfet, ["CIN", "CI", "VPWR"], 640, 150)
        .device("MN6", Kind::Nfet, ["CON", "P", "CIN"], 420, 150)
        .device("MP6", Kind::Pfet, ["CON", "PN", "CIN"], 420, 150)
        .device("MN7", Kind::Nfet, ["CON", "PN", "AN"], 420, 150)
        .device("MP7", Kind::Pfet, ["CON", "P", "AN"], 420, 150)
        .device("MN8", Kind::Nfet, ["CO", "CON", "VGND"], 650, 150)
        .device("MP8", Kind::Pfet, ["CO", "CON", "VPWR"], 840, 150)
        .device("MN9", Kind::Nfet, ["SN", "P", "CI"], 420, 150)
        .device("MP9", Kind::Pfet, ["SN", "PN", "CI"], 420, 150)
        .device("MN10", Kind::Nfet, ["SN", "PN", "CIN"], 420, 150)
        .device("MP10", Kind::Pfet, ["SN", "P", "CIN"], 420, 150)
        .device("MN11", Kind::Nfet, ["S", "SN", "VGND"], 650, 150)
        .device("MP11", Kind::Pfet, ["S", "SN", "VPWR"], 840, 150)
}

/// Four units, from the bottom: the CO multiplexer and its inverter; the XOR gate column on A, the
/// XOR gate column on AN and the A inverter; the B, CI and P inverters; the S multiplexer and its
/// inverter. The multiplexer units sit at the cell's ends, so no net passes through one. CO leaves
/// on row 2 and CI enters on row 29, which the 180-degree rotation of an odd column turns into
/// row 2, so the carry of neighbouring columns meets on one met2 row.
pub fn spec() -> SliceSpec {
    SliceSpec {
        circuit: circuit(),
        units: 4,
        pins: vec![
            PortPlan { port: "A".into(), row: 12, track: None },
            PortPlan { port: "B".into(), row: 13, track: None },
            PortPlan { port: "CI".into(), row: 29, track: Some(2) },
            PortPlan { port: "CO".into(), row: 2, track: Some(10) },
            PortPlan { port: "S".into(), row: 27, track: None },
        ],
        hints: super::hints(HINTS),
        balance: super::output_balance("MP8", "MN8"),
        work: vec![
            ("unit0/length".into(), 60_382),
            ("unit1/length".into(), 28_223),
            ("unit2/length".into(), 4_756),
            ("unit3/length".into(), 6_750),
            ("unit0/balance".into(), 25),
        ],
        crossings: super::plan(CROSSINGS),
    }
}

const HINTS: &[(&str, i64, i64, bool)] = &[
    ("MN6", 0, 0, true),
    ("MP7", 0, 0, true),
    ("MN7", 0, 1, false),
    ("MP6", 0, 1, false),
    ("MN8", 0, 3, false),
    ("MP8", 0, 3, false),
    ("MN2", 1, 0, true),
    ("MP3", 1, 0, true),
    ("MN3", 1, 1, false),
    ("MP2", 1, 1, false),
    ("MN0", 1, 3, false),
    ("MP0", 1, 3, false),
    ("MN1", 2, 0, false),
    ("MP1", 2, 0, false),
    ("MN5", 2, 1, true),
    ("MP5", 2, 1, true),
    ("MN4", 2, 3, false),
    ("MP4", 2, 3, false),
    ("MN9", 3, 0, true),
    ("MP10", 3, 0, true),
    ("MN10", 3, 1, false),
    ("MP9", 3, 1, false),
    ("MN11", 3, 3, false),
    ("MP11", 3, 3, false),
];

/// From two-unit whole-cell runs of units 0 and 1 and of units 2 and 3 with the nets of edge 1 as
/// ports, and unit models over the supply crossings' joining units.
const CROSSINGS: &[(&str, i64, i64, &str, Option<i64>)] = &[
    ("VGND", 0, 10, "li1", Some(0)),
    ("VPWR", 0, 9, "li1", Some(0)),
    ("AN", 0, 3, "met1", None),
    ("CIN", 0, 9, "met1", None),
    ("P", 0, 2, "met1", None),
    ("PN", 0, 8, "met1", None),
    ("P", 1, 3, "met1", None),
    ("BN", 1, 1, "met1", None),
    ("B", 1, 6, "met1", None),
    ("CIN", 1, 10, "met1", None),
    ("PN", 1, 8, "met1", None),
    ("VGND", 2, 9, "met1", Some(3)),
    ("VPWR", 2, 7, "met1", Some(2)),
    ("CI", 2, 1, "li1", None),
    ("CIN", 2, 6, "li1", None),
    ("P", 2, 2, "met1", None),
    ("PN", 2, 4, "met1", None),
];

pub fn verilog() -> String {
    super::verilog_model(
        "fa_1",
        &[
            ("A", "input"),
            ("B", "input"),
            ("CI", "input"),
            ("CO", "output"),
            ("S", "output"),
            ("VGND", "inout"),
            ("VNB", "inout"),
            ("VPB", "inout"),
            ("VPWR", "inout"),
        ],
        &["S = A ^ B ^ CI", "CO = (A & B) | (A & CI) | (B & CI)"],
    )
}
