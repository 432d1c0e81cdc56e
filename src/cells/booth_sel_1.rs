// Radix-4 Booth selector

use crate::circuit::{Circuit, Direction, Kind};
use crate::slice::{PortPlan, SliceSpec};

/// The selector of the binaural filter-bank paper's Fig. 20.7.2, single-rail: NMOS in the pull-up
/// and no input inversion. The lvt nfets MN0 and MN1 pass X1 or X0 onto M while ONE or TWO is
/// high, and MN2 pulls M low while ZERO is high, so M is low at full swing and high at VDD less an
/// lvt threshold. MN3 and MP3 restore M into MB = !M, with the lvt nfet and the long pfet keeping
/// their switching level low, and the weak pfet MP4 pulls M to VPWR once MB falls. MN5 and MP5
/// give S = !MB. Two transmission gates pass S (MN6, MP6) while NEG is high or MB (MN7, MP7)
/// while NEG is low onto F = !(S ^ NEG), and MN8 and MP8 drive PP = !F. The encoder drives ONE,
/// TWO and ZERO one-hot and NEGB = !NEG, so no input is inverted in the cell and NEG and NEGB
/// drive gates only.
/// booth_enc_1 drives exactly one of ONE, TWO and ZERO high, and NEGB as NEG's complement.
pub const LEGAL: &str = "(NEG ^ NEGB) & ((ONE & !TWO & !ZERO) | (!ONE & TWO & !ZERO) | (!ONE & !TWO & ZERO))";

pub fn circuit() -> Circuit {
    Circuit::new("booth_sel_1")
        .port("NEG", Direction::Input)
        .port("NEGB", Direction::Input)
        .port("ONE", Direction::Input)
        .port("PP", Direction::Output)
        .port("TWO", Direction::Input)
        .port("VGND", Direction::Ground)
        .port("VNB", Direction::Ground)
        .port("VPB", Direction::Power)
        .port("VPWR", Direction::Power)
        .port("X0", Direction::Input)
        .port("X1", Direction::Input)
        .port("ZERO", Direction::Input)
        .device("MN0", Kind::Nfet, ["M", "ONE", "X1"], 520, 150)
        .device("MN1", Kind::Nfet, ["M", "TWO", "X0"], 520, 150)
        .device("MN2", Kind::Nfet, ["M", "ZERO", "VGND"], 700, 150)
        .device("MN3", Kind::Nfet, ["MB", "M", "VGND"], 700, 150)
        .device("MP3", Kind::Pfet, ["MB", "M", "VPWR"], 420, 300)
        .device("MP4", Kind::Pfet, ["M", "MB", "VPWR"], 420, 300)
        .device("MN5", Kind::Nfet, ["S", "MB", "VGND"], 520, 150)
        .device("MP5", Kind::Pfet, ["S", "MB", "VPWR"], 420, 150)
        .device("MN6", Kind::Nfet, ["F", "NEG", "S"], 700, 150)
        .device("MP6", Kind::Pfet, ["F", "NEGB", "S"], 640, 150)
        .device("MN7", Kind::Nfet, ["F", "NEGB", "MB"], 700, 150)
        .device("MP7", Kind::Pfet, ["F", "NEG", "MB"], 640, 150)
        .device("MN8", Kind::Nfet, ["PP", "F", "VGND"], 520, 150)
        .device("MP8", Kind::Pfet, ["PP", "F", "VPWR"], 840, 150)
        .lvt("MN0")
        .lvt("MN1")
        .lvt("MN3")
}

/// Three units: the pass nfets and the restoring pfet in unit 0; the pull-down, the restoring nfet,
/// the keeper and the inverter onto S in unit 1; the output stage and both transmission gates in
/// unit 2, whose columns put S and MB on the tracks where they leave unit 1.
pub fn spec() -> SliceSpec {
    SliceSpec {
        circuit: circuit(),
        units: 3,
        pins: vec![
            PortPlan { port: "X1".into(), row: 1, track: Some(1) },
            PortPlan { port: "X0".into(), row: 2, track: Some(5) },
            PortPlan { port: "ONE".into(), row: 3, track: Some(2) },
            PortPlan { port: "TWO".into(), row: 4, track: Some(4) },
            PortPlan { port: "ZERO".into(), row: 12, track: Some(2) },
            PortPlan { port: "NEG".into(), row: 22, track: Some(8) },
            PortPlan { port: "NEGB".into(), row: 18, track: Some(4) },
            PortPlan { port: "PP".into(), row: 17, track: Some(1) },
        ],
        hints: super::hints(HINTS),
        balance: super::output_balance("MP8", "MN8"),
        work: vec![
            ("unit0/length".into(), 2_162),
            ("unit1/length".into(), 4_032),
            ("unit2/length".into(), 7_255),
            ("unit2/balance".into(), 83),
        ],
        crossings: super::plan(CROSSINGS),
    }
}

const HINTS: &[(&str, i64, i64, bool)] = &[
    ("MN0", 0, 0, true),
    ("MN1", 0, 1, false),
    ("MP3", 0, 3, false),
    ("MN2", 1, 0, false),
    ("MN3", 1, 1, true),
    ("MP4", 1, 2, false),
    ("MN5", 1, 3, true),
    ("MP5", 1, 3, true),
    ("MN8", 2, 0, false),
    ("MP8", 2, 0, false),
    ("MN7", 2, 2, true),
    ("MP6", 2, 2, true),
    ("MN6", 2, 3, false),
    ("MP7", 2, 3, false),
];

/// M and MB cross from unit 0 to unit 1 beside the n-well band they share, and MB and S cross from
/// unit 1 to unit 2 straight between their nfet sites.
const CROSSINGS: &[(&str, i64, i64, &str, Option<i64>)] = &[
    ("M", 0, 5, "li1", None),
    ("MB", 0, 6, "li1", None),
    ("MB", 1, 5, "li1", None),
    ("S", 1, 9, "li1", None),
];

pub fn verilog() -> String {
    super::verilog_model(
        "booth_sel_1",
        &[
            ("NEG", "input"),
            ("NEGB", "input"),
            ("ONE", "input"),
            ("PP", "output"),
            ("TWO", "input"),
            ("VGND", "inout"),
            ("VNB", "inout"),
            ("VPB", "inout"),
            ("VPWR", "inout"),
            ("X0", "input"),
            ("X1", "input"),
            ("ZERO", "input"),
        ],
        &["PP = ((X1 & ONE) | (X0 & TWO)) ^ NEG"],
    )
}
