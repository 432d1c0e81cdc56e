// Benchmark and test circuits read from JSON

use super::{Balance, Crossing, Hint, Pin, Plane, PortPlan, SliceSpec};
use crate::circuit::{Circuit, Direction, Kind};
use serde::Deserialize;
use std::collections::BTreeMap;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    name: String,
    units: i64,
    ports: Vec<CasePort>,
    devices: Vec<CaseDevice>,
    pins: Vec<CasePin>,
    #[serde(default)]
    hints: Vec<CaseHint>,
    balance: CaseBalance,
    work: BTreeMap<String, i64>,
    #[serde(default)]
    crossings: Vec<CaseCrossing>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseCrossing {
    net: String,
    edge: i64,
    track: i64,
    layer: String,
    from: Option<i64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CasePort {
    name: String,
    direction: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseDevice {
    name: String,
    kind: String,
    drain: String,
    gate: String,
    source: String,
    w: i64,
    l: i64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CasePin {
    port: String,
    row: i64,
    track: Option<i64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseHint {
    device: String,
    unit: i64,
    slot: i64,
    source_left: Option<bool>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseBalance {
    up: Vec<(String, String)>,
    down: Vec<(String, String)>,
}

fn direction(text: &str) -> Result<Direction, String> {
    match text {
        "input" => Ok(Direction::Input),
        "output" => Ok(Direction::Output),
        "power" => Ok(Direction::Power),
        "ground" => Ok(Direction::Ground),
        _ => Err(format!("direction {text:?} is not input, output, power or ground")),
    }
}

/// The routing plane of a layer name, as the kit names the layers.
pub fn plane(text: &str) -> Result<Plane, String> {
    match text {
        "li1" => Ok(Plane::Li),
        "met1" => Ok(Plane::M1),
        _ => Err(format!("layer {text:?} is not li1 or met1")),
    }
}

fn kind(text: &str) -> Result<Kind, String> {
    match text {
        "nfet" => Ok(Kind::Nfet),
        "pfet" => Ok(Kind::Pfet),
        _ => Err(format!("kind {text:?} is not nfet or pfet")),
    }
}

/// Read a circuit with its height, pin plan and balance paths from a case file.
pub fn read_case(path: &std::path::Path) -> Result<SliceSpec, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let case: CaseFile = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    let at = |e: String| format!("{}: {e}", path.display());

    let mut circuit = Circuit::new(&case.name);
    for p in &case.ports {
        circuit = circuit.port(&p.name, direction(&p.direction).map_err(at)?);
    }
    for d in &case.devices {
        circuit = circuit.device(&d.name, kind(&d.kind).map_err(at)?, [&d.drain, &d.gate, &d.source], d.w, d.l);
    }
    let pins = case
        .pins
        .into_iter()
        .map(|p| PortPlan { port: p.port, row: p.row, track: p.track })
        .collect();
    let hints = case
        .hints
        .into_iter()
        .map(|h| Hint { device: h.device, unit: h.unit, slot: h.slot, source_left: h.source_left })
        .collect();
    let side = |list: Vec<(String, String)>| -> Result<Vec<(String, Pin)>, String> {
        list.into_iter().map(|(d, p)| Ok((d, Pin::parse(&p)?))).collect()
    };
    let balance = Balance {
        up: side(case.balance.up).map_err(at)?,
        down: side(case.balance.down).map_err(at)?,
    };
    let crossings = case
        .crossings
        .into_iter()
        .map(|x| Ok(Crossing { net: x.net, edge: x.edge, track: x.track, plane: plane(&x.layer)?, from: x.from }))
        .collect::<Result<Vec<_>, String>>()
        .map_err(at)?;
    Ok(SliceSpec {
        circuit,
        units: case.units,
        pins,
        hints,
        balance,
        work: case.work.into_iter().collect(),
        crossings,
    })
}
