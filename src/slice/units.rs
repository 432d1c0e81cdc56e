// Unit models and the boundary plan

use super::bound::fits;
use super::grid::{Grid, Pin, Place, Plane, Vertex};
use super::{Balance, Hint, PortPlan, SliceSpec};
use crate::circuit::{Circuit, Device};
use crate::template::*;
use std::collections::BTreeSet;

/// A net's way across an inner unit edge: edge `e` lies between units e and e + 1. A supply
/// crosses only to share a route to its rail, and `from` names the unit that joins the crossing to
/// the rail; the unit beyond may hang its terminals from the crossing. That unit may join it
/// through a supply crossing listed before it in the plan, never through a later one, so no two
/// units can hang a supply from each other.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Crossing {
    pub net: String,
    pub edge: i64,
    pub track: i64,
    pub plane: Plane,
    pub from: Option<i64>,
}

/// A crossing as a unit model sees it: a fixed vertex on the row beside the edge. An end that
/// feeds its unit is a root of its supply net there; every other end is a terminal.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct End {
    pub net: String,
    pub plane: Plane,
    pub at: Vertex,
    pub edge: i64,
    pub feeds: bool,
    /// The crossing's place in the plan.
    pub rank: usize,
    /// For an end that feeds the unit, the route to it through the unit that joins it, once that
    /// unit is solved.
    pub feed: Option<Feed>,
}

/// The route that brings a supply to an end from the unit that joins it: its resistance in tenths
/// of an ohm, crossing wires included, and, where that unit reaches it through an end of its own
/// that this unit joins to the rail, this unit's vertex of that end.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Feed {
    pub ohms: i64,
    pub via: Option<(Plane, Vertex)>,
}

/// One unit of a cell, as a one-unit cell of its own with the ends of its crossings.
#[derive(Clone, Debug)]
pub struct UnitModel {
    pub cell: String,
    pub unit: i64,
    pub spec: SliceSpec,
    pub ends: Vec<End>,
}

impl UnitModel {
    /// Name of the unit's model, its solution and its figures.
    pub fn name(&self) -> String {
        unit_name(&self.cell, self.unit)
    }
}

pub fn unit_name(cell: &str, unit: i64) -> String {
    format!("{cell}-u{unit}")
}

/// Row of a unit's own frame that lies beside inner edge `e`. Odd units are mirrored, so both
/// units of an edge see it on the same local row.
pub fn edge_local_row(edge: i64) -> i64 {
    if edge % 2 == 0 {
        UNIT_ROWS - 1
    } else {
        0
    }
}

/// Unit and local row of a cell row.
pub fn local(row: i64) -> (i64, i64) {
    let unit = row / UNIT_ROWS;
    let r = row % UNIT_ROWS;
    (unit, if unit % 2 == 0 { r } else { UNIT_ROWS - 1 - r })
}

fn place_of(h: &Hint) -> Option<Place> {
    Some(Place { unit: h.unit, slot: h.slot, source_left: h.source_left? })
}

/// Every finger held by the module: one hint with an orientation for each, and the grid rules kept.
pub fn placement(spec: &SliceSpec) -> Result<Vec<(Device, Place)>, String> {
    let c = &spec.circuit;
    let mut placed: Vec<(Device, Place)> = Vec::new();
    for d in &c.devices {
        let hints: Vec<&Hint> = spec.hints.iter().filter(|h| h.device == d.name).collect();
        let at = match hints.as_slice() {
            [h] => place_of(h).ok_or_else(|| format!("{}: {} has no orientation in the placement", c.name, d.name))?,
            [] => return Err(format!("{}: {} is not placed; the module must place every finger", c.name, d.name)),
            _ => return Err(format!("{}: {} is placed {} times", c.name, d.name, hints.len())),
        };
        let others: Vec<(&Device, Place)> = placed.iter().map(|(e, p)| (e, *p)).collect();
        if !fits(&others, d, at) {
            let clash = others
                .iter()
                .filter(|(_, p)| p.unit == at.unit && (p.slot - at.slot).abs() <= 1)
                .map(|(e, _)| e.name.as_str())
                .collect::<Vec<_>>()
                .join(", ");
            return Err(format!(
                "{}: {} at unit {} slot {} breaks a grid rule beside {clash}: one finger a slot, equal widths and one net on a shared site, one gate net and one length a gate column",
                c.name, d.name, at.unit, at.slot
            ));
        }
        if d.lvt {
            for (e, p) in &others {
                if e.lvt && e.kind == d.kind && p.unit == at.unit && (p.slot - at.slot).abs() == 1 && (e.w, e.l) != (d.w, d.l) {
                    return Err(format!("{}: {} and {}: lvt fingers side by side must be of one size", c.name, e.name, d.name));
                }
            }
        }
        placed.push((d.clone(), at));
    }
    Ok(placed)
}

/// Units in which a net has a terminal: a device pin or its port pad.
fn units_of(spec: &SliceSpec, placed: &[(Device, Place)], net: &str) -> BTreeSet<i64> {
    let mut out = BTreeSet::new();
    for (d, at) in placed {
        if Pin::ALL.iter().any(|p| p.net(d) == net) {
            out.insert(at.unit);
        }
    }
    if let Some(plan) = spec.pins.iter().find(|p| p.port == net) {
        out.insert(local(plan.row).0);
    }
    out
}

/// Whether a net has terminals on both sides of an inner edge, for a cell whose module places
/// every finger; none when the placement is incomplete.
pub fn needs_crossing(spec: &SliceSpec, net: &str, edge: i64) -> Option<bool> {
    let placed = placement(spec).ok()?;
    let units = units_of(spec, &placed, net);
    Some(units.iter().any(|&u| u <= edge) && units.iter().any(|&u| u > edge))
}

/// Check the placement, the pin plan and the boundary plan of a cell routed unit by unit.
pub fn check_plan(spec: &SliceSpec) -> Result<Vec<(Device, Place)>, String> {
    super::check(spec)?;
    let c = &spec.circuit;
    let placed = placement(spec)?;
    let grid = Grid::new(spec.units);

    // ports keep off the rows beside every unit edge
    for plan in &spec.pins {
        if grid.edge_row(plan.row) {
            return Err(format!("{}: the pin plan puts {} on row {}, beside a unit edge", c.name, plan.port, plan.row));
        }
    }

    // each crossing on a signal track of an inner edge, one a vertex
    for (i, x) in spec.crossings.iter().enumerate() {
        if !(0..spec.units - 1).contains(&x.edge) {
            return Err(format!("{}: the boundary plan crosses {} at edge {}, which is no inner unit edge", c.name, x.net, x.edge));
        }
        if !(1..BIT_TRACKS - 1).contains(&x.track) {
            return Err(format!("{}: the boundary plan crosses {} on track {}, which is no signal track", c.name, x.net, x.track));
        }
        if spec.crossings.iter().enumerate().any(|(j, y)| j != i && y.edge == x.edge && y.track == x.track && y.plane == x.plane) {
            return Err(format!("{}: the boundary plan puts two crossings on {} track {} of edge {}", c.name, x.plane.name(), x.track, x.edge));
        }
    }

    // every net that has terminals on both sides of an edge crosses it once, and no other net does
    let nets = super::routed_nets(spec);
    for x in &spec.crossings {
        if !nets.contains(&x.net) {
            return Err(format!("{}: the boundary plan crosses {}, which is no net of the cell", c.name, x.net));
        }
    }
    for x in &spec.crossings {
        let supply = x.net == "VGND" || x.net == "VPWR";
        match (supply, x.from) {
            (true, Some(u)) if u == x.edge || u == x.edge + 1 => {}
            (true, _) => {
                return Err(format!(
                    "{}: the supply crossing of {} at edge {} must name the unit it comes from, {} or {}",
                    c.name,
                    x.net,
                    x.edge,
                    x.edge,
                    x.edge + 1
                ))
            }
            (false, Some(_)) => return Err(format!("{}: the crossing of signal {} names a unit it comes from", c.name, x.net)),
            (false, None) => {}
        }
    }
    for net in &nets {
        let units = units_of(spec, &placed, net);
        for edge in 0..spec.units - 1 {
            let count = spec.crossings.iter().filter(|x| &x.net == net && x.edge == edge).count();
            if net == "VGND" || net == "VPWR" {
                continue;
            }
            let need = units.iter().any(|&u| u <= edge) && units.iter().any(|&u| u > edge);
            match (need, count) {
                (true, 1) | (false, 0) => {}
                (true, 0) => {
                    return Err(format!(
                        "{}: net {net} crosses the inner edge between units {edge} and {}, and the boundary plan names no crossing for it",
                        c.name,
                        edge + 1
                    ))
                }
                (true, n) => return Err(format!("{}: the boundary plan crosses {net} {n} times at edge {edge}", c.name)),
                (false, _) => {
                    return Err(format!("{}: the boundary plan crosses {net} at edge {edge}, where it has no terminal on one side", c.name))
                }
            }
        }
    }

    // a crossing's vertex is free of every other net's terminal, and a met1 crossing of every
    // other net's port pad on the next row
    for x in &spec.crossings {
        for unit in [x.edge, x.edge + 1] {
            let row = grid.row(unit, edge_local_row(x.edge));
            for (d, at) in placed.iter().filter(|(_, at)| at.unit == unit) {
                for pin in Pin::ALL {
                    let held = grid.terminal_vertices(d, pin, *at).contains(&(x.track, row));
                    if held && x.plane == Plane::Li && pin.net(d) != x.net {
                        return Err(format!(
                            "{}: the crossing of {} on li1 track {} of edge {} lies on {}'s {:?} terminal of net {}",
                            c.name,
                            x.net,
                            x.track,
                            x.edge,
                            d.name,
                            pin,
                            pin.net(d)
                        ));
                    }
                }
            }
            if x.plane == Plane::M1 {
                let next = grid.row(unit, if edge_local_row(x.edge) == 0 { 1 } else { UNIT_ROWS - 2 });
                for plan in &spec.pins {
                    if plan.port != x.net && plan.row == next && plan.track == Some(x.track) {
                        return Err(format!(
                            "{}: the met1 crossing of {} on track {} of edge {} comes within m1.2 of the pad of port {} on row {} track {}",
                            c.name,
                            x.net,
                            x.track,
                            x.edge,
                            plan.port,
                            plan.row,
                            plan.track.unwrap()
                        ));
                    }
                }
            }
        }
    }

    // a supply crossing feeds a unit that has a terminal of that supply
    for x in spec.crossings.iter().filter(|x| x.from.is_some()) {
        let fed = if x.from == Some(x.edge) { x.edge + 1 } else { x.edge };
        let used = placed.iter().any(|(d, at)| at.unit == fed && Pin::ALL.iter().any(|p| p.net(d) == x.net));
        if !used {
            return Err(format!(
                "{}: the crossing of {} on track {} of edge {} feeds unit {fed}, which has no terminal of {}",
                c.name, x.net, x.track, x.edge, x.net
            ));
        }
    }

    // the balance pair and the signal nets of its paths lie in one unit
    let balance_units: BTreeSet<i64> = spec
        .balance
        .terminals()
        .filter_map(|(name, _)| placed.iter().find(|(d, _)| &d.name == name).map(|(_, at)| at.unit))
        .collect();
    if balance_units.len() > 1 {
        return Err(format!(
            "{}: the balance pair lies in units {:?}; its devices and paths must lie in one unit",
            c.name, balance_units
        ));
    }
    for (name, pin) in spec.balance.terminals() {
        let Some((d, _)) = placed.iter().find(|(d, _)| &d.name == name) else { continue };
        let net = pin.net(d);
        if let Some(x) = spec.crossings.iter().find(|x| x.net == net && x.from.is_none()) {
            return Err(format!(
                "{}: {net} carries a balance path of {name} and crosses edge {}; a measured path must start in its own unit",
                c.name, x.edge
            ));
        }
    }
    Ok(placed)
}

/// The unit models of a cell, in unit order.
pub fn split(spec: &SliceSpec) -> Result<Vec<UnitModel>, String> {
    let placed = check_plan(spec)?;
    let c = &spec.circuit;
    let mut out = Vec::new();
    for unit in 0..spec.units {
        let name = unit_name(&c.name, unit);

        // devices, and the ports whose pads lie in this unit
        let here: Vec<&(Device, Place)> = placed.iter().filter(|(_, at)| at.unit == unit).collect();
        let mut circuit = Circuit::new(&name);
        for p in &c.ports {
            let signal = matches!(p.direction, crate::circuit::Direction::Input | crate::circuit::Direction::Output);
            let in_unit = spec.pins.iter().any(|q| q.port == p.name && local(q.row).0 == unit);
            if !signal || in_unit {
                circuit = circuit.port(&p.name, p.direction);
            }
        }
        for (d, _) in &here {
            circuit.devices.push(d.clone());
        }
        let pins = spec
            .pins
            .iter()
            .filter(|q| local(q.row).0 == unit)
            .map(|q| PortPlan { port: q.port.clone(), row: local(q.row).1, track: q.track })
            .collect();
        let hints = here
            .iter()
            .map(|(d, at)| Hint { device: d.name.clone(), unit: 0, slot: at.slot, source_left: Some(at.source_left) })
            .collect();
        let in_unit = |list: &Vec<(String, Pin)>| list.iter().all(|(n, _)| here.iter().any(|(d, _)| &d.name == n));
        let balance = if spec.balance.terminals().next().is_some() && in_unit(&spec.balance.up) && in_unit(&spec.balance.down) {
            spec.balance.clone()
        } else {
            Balance::default()
        };
        let mut work = Vec::new();
        for stage in ["length", "balance"] {
            if let Some((_, n)) = spec.work.iter().find(|(k, _)| *k == format!("unit{unit}/{stage}")) {
                work.push((stage.to_string(), *n));
            }
        }
        let ends = spec
            .crossings
            .iter()
            .enumerate()
            .filter(|(_, x)| x.edge == unit || x.edge + 1 == unit)
            .map(|(rank, x)| End {
                net: x.net.clone(),
                plane: x.plane,
                at: (x.track, edge_local_row(x.edge)),
                edge: x.edge,
                feeds: x.from.is_some_and(|u| u != unit),
                rank,
                feed: None,
            })
            .collect();
        let unit_spec = SliceSpec {
            circuit,
            units: 1,
            pins,
            hints,
            balance,
            work,
            crossings: Vec::new(),
        };
        out.push(UnitModel { cell: c.name.clone(), unit, spec: unit_spec, ends });
    }
    Ok(out)
}

/// The crossings of nets between the units of a whole-cell solution: every wire that joins the two
/// rows beside an inner edge on a signal track. Supply crossings come first, each after those on
/// its path to the rail.
pub fn crossings_of(e: &super::Emitted, sol: &crate::model::Solution) -> Vec<Crossing> {
    let mut out = Vec::new();
    for edge in 0..e.grid.units - 1 {
        let (a, b) = (edge * UNIT_ROWS + UNIT_ROWS - 1, (edge + 1) * UNIT_ROWS);
        for k in 1..BIT_TRACKS - 1 {
            for plane in [Plane::Li, Plane::M1] {
                for net in &e.nets {
                    if sol.is_set(&e.model, &super::emit::wire(plane, (k, a), (k, b), net)) {
                        // a supply's tree hangs from its rail, so its arc across the edge points
                        // away from the unit that joins it to the rail
                        let from = (net == "VGND" || net == "VPWR").then(|| {
                            let up = super::emit::arc(plane, (k, a), (k, b), net);
                            if sol.is_set(&e.model, &up) { edge } else { edge + 1 }
                        });
                        out.push(Crossing { net: net.clone(), edge, track: k, plane, from });
                    }
                }
            }
        }
    }
    let depth = |x: &Crossing| -> usize {
        if x.from.is_none() {
            return usize::MAX;
        }
        let below = if x.from == Some(x.edge) { 0 } else { 1 };
        let start = (x.plane, (x.track, (x.edge + below) * UNIT_ROWS + if below == 0 { UNIT_ROWS - 1 } else { 0 }));
        let mut count = 0;
        for node in path_to_root(e, sol, &x.net, start) {
            if out.iter().any(|y| y.net == x.net && y != x && crossing_at(y, node)) {
                count += 1;
            }
        }
        count
    };
    let mut ranked: Vec<(usize, Crossing)> = out.iter().map(|x| (depth(x), x.clone())).collect();
    ranked.sort_by_key(|(d, _)| *d);
    ranked.into_iter().map(|(_, x)| x).collect()
}

impl UnitModel {
    /// Whether the balance stage of this unit measures a supply that some of its ends feed: its
    /// feed resistances then come from the units that join those ends.
    pub fn needs_feeds(&self) -> bool {
        let nets: Vec<&str> = self
            .spec
            .balance
            .terminals()
            .filter_map(|(name, pin)| self.spec.circuit.devices.iter().find(|d| &d.name == name).map(|d| pin.net(d)))
            .collect();
        self.ends.iter().any(|e| e.feeds && nets.contains(&e.net.as_str()))
    }
}

/// The feed of a supply crossing's end: the route from that end in the unit that joins it, along
/// that unit's solved tree, to the rail or to an end that this unit joins, with the crossing wires.
/// `mine` are the ends of the unit being fed; none when the route reaches an end joined by any
/// other unit.
pub fn feed_of(joining: &super::Emitted, sol: &crate::model::Solution, end: &End, mine: &[End]) -> Option<Feed> {
    let path = path_to_root(joining, sol, &end.net, (end.plane, end.at));
    let last = *path.last()?;
    let mut ohms = super::emit::ohms(end.plane);
    for pair in path.windows(2) {
        let ((pa, va), (pb, vb)) = (pair[0], pair[1]);
        ohms += if pa == pb && va != vb { super::emit::ohms(pa) } else { super::emit::R_MCON };
    }
    if last.0 == Plane::M1 && (last.1 .0 == 0 || last.1 .0 == BIT_TRACKS - 1) {
        return Some(Feed { ohms, via: None });
    }
    let back = joining.ends.iter().find(|x| x.feeds && x.net == end.net && (x.plane, x.at) == last)?;
    let ours = mine.iter().find(|x| !x.feeds && x.net == back.net && x.edge == back.edge && x.plane == back.plane && x.at.0 == back.at.0)?;
    Some(Feed { ohms: ohms + super::emit::ohms(back.plane), via: Some((ours.plane, ours.at)) })
}

/// Whether a node is the end of a crossing on the side it comes from.
fn crossing_at(x: &Crossing, node: (Plane, Vertex)) -> bool {
    let row = if x.from == Some(x.edge) { x.edge * UNIT_ROWS + UNIT_ROWS - 1 } else { (x.edge + 1) * UNIT_ROWS };
    node == (x.plane, (x.track, row))
}

/// The nodes from one node of a net's tree up to its root, following each node's parent arc.
fn path_to_root(e: &super::Emitted, sol: &crate::model::Solution, net: &str, start: (Plane, Vertex)) -> Vec<(Plane, Vertex)> {
    use super::emit::{arc, v_name};
    let set = |name: String| sol.is_set(&e.model, &name);
    let mut out = vec![start];
    let mut node = start;
    while out.len() <= 2 * e.grid.vertices().len() {
        let (plane, v) = node;
        let neighbours = [(v.0 - 1, v.1), (v.0 + 1, v.1), (v.0, v.1 - 1), (v.0, v.1 + 1)];
        let mut parent = neighbours.into_iter().find(|&u| set(arc(plane, u, v, net))).map(|u| (plane, u));
        if parent.is_none() {
            let (other, via) = match plane {
                Plane::M1 => (Plane::Li, "up"),
                Plane::Li => (Plane::M1, "down"),
            };
            if set(format!("y_{via}_{}_{net}", v_name(v))) {
                parent = Some((other, v));
            }
        }
        match parent {
            Some(p) => {
                out.push(p);
                node = p;
            }
            None => break,
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::slice::read_case;
    use std::path::Path;

    fn twounit() -> SliceSpec {
        read_case(Path::new("tests/cases/slices/twounit_inv.json")).unwrap()
    }

    fn refused(spec: &SliceSpec) -> String {
        split(spec).err().expect("the plan must be refused")
    }

    #[test]
    fn the_test_circuit_splits_into_two_unit_models() {
        println!("test: twounit_inv gives two one-unit models with the ends of its crossings");
        let units = split(&twounit()).unwrap();
        assert_eq!(units.len(), 2);
        for u in &units {
            assert_eq!(u.spec.units, 1);
            assert_eq!(u.spec.circuit.devices.len(), 2);
            assert!(u.spec.hints.iter().all(|h| h.unit == 0));
            assert_eq!(u.ends.len(), 3);
            assert!(u.ends.iter().all(|e| e.at.1 == UNIT_ROWS - 1));
        }

        // A's pad lies in unit 0 and Y's in unit 1, on their own rows
        assert_eq!(units[0].spec.pins.iter().map(|p| (p.port.as_str(), p.row)).collect::<Vec<_>>(), vec![("A", 6)]);
        assert_eq!(units[1].spec.pins.iter().map(|p| (p.port.as_str(), p.row)).collect::<Vec<_>>(), vec![("Y", 6)]);
        assert!(units[1].spec.circuit.signal_ports().iter().all(|p| p.name == "Y"));

        // the supply crossing feeds unit 1 from unit 0
        let vpwr = |u: &UnitModel| u.ends.iter().find(|e| e.net == "VPWR").unwrap().feeds;
        assert!(!vpwr(&units[0]) && vpwr(&units[1]));
        assert_eq!(edge_local_row(0), 7);
        assert_eq!(edge_local_row(1), 0);
        assert_eq!(local(9), (1, 6));
        assert_eq!(local(17), (2, 1));
    }

    #[test]
    fn a_net_missing_from_the_boundary_plan_is_refused_by_name() {
        println!("test: Y crosses the inner edge with no crossing in the plan");
        let mut spec = twounit();
        spec.crossings.retain(|x| x.net != "Y");
        let error = refused(&spec);
        assert!(error.contains("net Y crosses the inner edge between units 0 and 1"), "{error}");

        // and a crossing for a net that stays in one unit is refused too
        let mut spec = twounit();
        spec.crossings.push(Crossing { net: "nokit".into(), edge: 0, track: 8, plane: Plane::Li, from: None });
        assert!(refused(&spec).contains("nokit, which is no net"));
    }

    #[test]
    fn a_crossing_on_another_nets_terminal_or_beside_its_pad_is_refused() {
        println!("test: a crossing on a track that another net holds at the edge");

        // Y's li1 crossing moved onto track 3, where MP0's VPWR strip reaches row 7
        let mut spec = twounit();
        spec.crossings.retain(|x| x.net != "VPWR");
        spec.crossings.iter_mut().find(|x| x.net == "Y").unwrap().track = 3;
        let error = refused(&spec);
        assert!(error.contains("crossing of Y on li1 track 3") && error.contains("net VPWR"), "{error}");

        // on its own track Y meets only its own strips, one step over it is clear
        let mut spec = twounit();
        spec.crossings.iter_mut().find(|x| x.net == "Y").unwrap().track = 6;
        assert!(split(&spec).is_ok());

        // a met1 crossing of Y on track 4, where A's pad sits on row 6 beside the edge
        let mut spec = twounit();
        spec.crossings.retain(|x| x.net != "Y");
        spec.crossings.push(Crossing { net: "Y".into(), edge: 0, track: 4, plane: Plane::M1, from: None });
        spec.crossings.iter_mut().find(|x| x.net == "A").unwrap().track = 2;
        let error = refused(&spec);
        assert!(error.contains("within m1.2 of the pad of port A"), "{error}");

        // the same crossing one track over is clear of the pad
        spec.crossings.iter_mut().find(|x| x.net == "Y").unwrap().track = 5;
        assert!(split(&spec).is_ok(), "{:?}", split(&spec).err());
    }

    #[test]
    fn a_balance_pair_split_over_two_units_is_refused() {
        println!("test: a balance pair with its pull-up in unit 0 and its pull-down in unit 1");
        let mut spec = twounit();
        spec.balance = crate::cells::output_balance("MP0", "MN1");
        let error = refused(&spec);
        assert!(error.contains("balance pair lies in units {0, 1}"), "{error}");

        // one unit holds the pair, and only the crossing of its output is left to refuse
        spec.balance = crate::cells::output_balance("MP1", "MN1");
        assert!(!refused(&spec).contains("balance pair lies"));
    }

    #[test]
    fn an_incomplete_or_illegal_placement_is_refused_with_the_finger() {
        println!("test: a finger with no place, no orientation, or a place that breaks a grid rule");
        let mut spec = twounit();
        spec.hints.retain(|h| h.device != "MN1");
        assert!(refused(&spec).contains("MN1 is not placed"));

        let mut spec = twounit();
        spec.hints.iter_mut().find(|h| h.device == "MP1").unwrap().source_left = None;
        assert!(refused(&spec).contains("MP1 has no orientation"));

        // MN1 beside MN0 in unit 0 puts VGND and Y on one shared site
        let mut spec = twounit();
        let h = spec.hints.iter_mut().find(|h| h.device == "MN1").unwrap();
        h.unit = 0;
        h.slot = 2;
        let error = refused(&spec);
        assert!(error.contains("MN1 at unit 0 slot 2 breaks a grid rule beside MN0"), "{error}");
    }

    #[test]
    fn a_feed_to_a_unit_without_the_supply_or_a_measured_crossing_net_is_refused() {
        println!("test: a supply crossing into a unit with no terminal of it, and a balance path that crosses");
        let mut spec = twounit();
        spec.crossings.push(Crossing { net: "VGND".into(), edge: 0, track: 8, plane: Plane::Li, from: Some(0) });
        assert!(split(&spec).is_ok());

        // with MN1 out of unit 1's VGND, the crossing feeds nothing there
        let mut spec = twounit();
        spec.crossings.push(Crossing { net: "VGND".into(), edge: 0, track: 8, plane: Plane::Li, from: Some(0) });
        let d = spec.circuit.devices.iter_mut().find(|d| d.name == "MN1").unwrap();
        d.source = "A".into();
        d.drain = "A".into();
        let error = refused(&spec);
        assert!(error.contains("feeds unit 1, which has no terminal of VGND"), "{error}");

        // Y carries MP1's drain path and crosses to unit 0
        let mut spec = twounit();
        spec.balance = crate::cells::output_balance("MP1", "MN1");
        spec.crossings.retain(|x| x.net != "VPWR");
        let error = refused(&spec);
        assert!(error.contains("Y carries a balance path of MP1 and crosses edge 0"), "{error}");
    }

    #[test]
    fn the_feed_of_a_crossing_is_its_route_to_the_rail() {
        println!("test: a route of nine li1 edges, one mcon and one met1 edge is 240.0 ohm");
        let units = split(&twounit()).unwrap();
        let e = crate::slice::emit_unit(&units[0]).unwrap();
        let end = units[0].ends.iter().find(|x| x.net == "VPWR").unwrap().clone();
        assert_eq!(end.at, (3, 7));

        // (3,7) up to (3,6), along row 6 to track 10, up an mcon, onto the rail at track 11
        let mut set = vec![arc_name(Plane::Li, (3, 6), (3, 7))];
        for k in 3..10 {
            set.push(arc_name(Plane::Li, (k + 1, 6), (k, 6)));
        }
        set.push("y_down_10_6_VPWR".to_string());
        set.push(arc_name(Plane::M1, (11, 6), (10, 6)));
        let solution = |names: &[String]| {
            let mut values = vec![0; e.model.len()];
            for n in names {
                values[e.model.get(n).unwrap_or_else(|| panic!("{n} is no variable"))] = 1;
            }
            crate::model::Solution {
                format: crate::model::SOLUTION_FORMAT.into(),
                cell: e.model.cell.clone(),
                solver: "cp-sat".into(),
                version: "test".into(),
                stages: Vec::new(),
                values,
            }
        };
        let feed = feed_of(&e, &solution(&set), &end, &[]).unwrap();
        assert_eq!(feed, Feed { ohms: 256 + 7 * 256 + 256 + 93 + 3, via: None });

        // a route that stops short of the rail gives no feed
        set.pop();
        assert_eq!(feed_of(&e, &solution(&set), &end, &[]), None);
    }

    fn arc_name(plane: Plane, from: Vertex, to: Vertex) -> String {
        crate::slice::emit::arc(plane, from, to, "VPWR")
    }

    #[test]
    fn ports_and_supplies_keep_the_edge_rules() {
        println!("test: a port beside the inner edge, and supply crossings without a direction");
        let mut spec = twounit();
        spec.pins.iter_mut().find(|p| p.port == "A").unwrap().row = 7;
        assert!(refused(&spec).contains("puts A on row 7"));

        let mut spec = twounit();
        spec.crossings.iter_mut().find(|x| x.net == "VPWR").unwrap().from = None;
        assert!(refused(&spec).contains("must name the unit it comes from"));
        let mut spec = twounit();
        spec.crossings.iter_mut().find(|x| x.net == "VPWR").unwrap().from = Some(2);
        assert!(refused(&spec).contains("must name the unit it comes from"));
        let mut spec = twounit();
        spec.crossings.iter_mut().find(|x| x.net == "Y").unwrap().from = Some(0);
        assert!(refused(&spec).contains("signal Y names a unit"));

        // a crossing on a rail track, or two nets on one track of an edge
        let mut spec = twounit();
        spec.crossings.iter_mut().find(|x| x.net == "A").unwrap().track = 0;
        assert!(refused(&spec).contains("no signal track"));
        let mut spec = twounit();
        spec.crossings.iter_mut().find(|x| x.net == "A").unwrap().track = 5;
        assert!(refused(&spec).contains("two crossings on li track 5"));

        // the same supply crossing listed twice
        let mut spec = twounit();
        let vpwr = spec.crossings.iter().find(|x| x.net == "VPWR").unwrap().clone();
        spec.crossings.push(vpwr);
        assert!(refused(&spec).contains("two crossings on li track 3"));
    }
}
