// Slice model emitter

use super::grid::{Grid, Pin, Place, Plane, Vertex, SLOTS};
use super::units::{End, UnitModel};
use super::{check, SliceSpec, SEED};
use crate::circuit::{Device, Kind};
use crate::model::{Model, Search, Terms};
use crate::rules::*;
use crate::template::*;
use std::collections::BTreeMap;

/// Wire and contact resistances in tenths of an ohm, from the kit's extraction values (li1
/// 12.8 ohm/sq, met1 0.125 ohm/sq, mcon 9.3 ohm). Tenths keep a met1 edge (0.30 ohm) in the sum,
/// where whole ohms would round it to nothing.
const R_LI1_EDGE: i64 = (12_800 * MET1_PITCH / LI_WIDTH + 50) / 100;
const R_MET1_EDGE: i64 = (125 * MET1_PITCH / MET1_WIDTH + 50) / 100;
pub const R_MCON: i64 = (9_300 + 50) / 100;

/// Resistance of one wire edge of a plane, in tenths of an ohm.
pub fn ohms(plane: Plane) -> i64 {
    match plane {
        Plane::Li => R_LI1_EDGE,
        Plane::M1 => R_MET1_EDGE,
    }
}

/// The model of one cell, with what the decoder needs to read it back.
#[derive(Clone)]
pub struct Emitted {
    pub model: Model,
    pub spec: SliceSpec,
    pub grid: Grid,
    pub nets: Vec<String>,
    pub ends: Vec<End>,
}

pub fn v_name(v: Vertex) -> String {
    format!("{}_{}", v.0, v.1)
}

pub fn occ(plane: Plane, v: Vertex, net: &str) -> String {
    format!("o_{}_{}_{}", plane.name(), v_name(v), net)
}

pub fn wire(plane: Plane, a: Vertex, b: Vertex, net: &str) -> String {
    format!("x_{}_{}_{}_{}", plane.name(), v_name(a), v_name(b), net)
}

/// An arc of a net's tree, from one vertex to its neighbour.
pub fn arc(plane: Plane, from: Vertex, to: Vertex, net: &str) -> String {
    format!("y_{}_{}_{}_{net}", plane.name(), v_name(from), v_name(to))
}

pub fn mcon(v: Vertex, net: &str) -> String {
    format!("c_{}_{}", v_name(v), net)
}

pub fn port(v: Vertex, net: &str) -> String {
    format!("p_{}_{}", v_name(v), net)
}

pub fn place(d: &str, at: Place) -> String {
    format!("place_{d}_{}_{}_{}", at.unit, at.slot, if at.source_left { "sl" } else { "sr" })
}

/// Node of a net's flow graph.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Node {
    At(Plane, Vertex),
    Root,
    Sink,
}

/// A directed arc of one net's routing tree, with its resistance.
struct Arc {
    from: Node,
    to: Node,
    var: usize,
    ohms: i64,
}

/// Where a terminal may lie: each vertex with the placements that put it there (none when fixed).
type Reach = Vec<(Vertex, Option<Terms>)>;

/// A terminal group of a net: one or more device pins on the same vertices, or the end of a
/// crossing.
struct Terminal {
    labels: Vec<String>,
    plane: Plane,
    /// The end of a supply crossing that this unit joins to its rail, with its rank: it must not
    /// be reached through an end that feeds the unit with this rank or a later one.
    from_rail: Option<usize>,
    /// A supply terminal whose path the balance stage measures: it must not be reached through an
    /// end whose feed resistance is unknown.
    measured: bool,
    at: Reach,
    /// The terminal's vertices at each of its places, with that place's variable (none when fixed).
    strips: Vec<(Option<usize>, Vec<Vertex>)>,
}

/// Nodes of each net that a solution no longer than a known length can use, and that length. A node
/// whose least tree through it is longer than the net's share of the length is left out.
#[derive(Clone, Debug, Default)]
pub struct Within {
    pub length: i64,
    /// A length proved to be the least, which the solution must then reach exactly.
    pub floor: Option<i64>,
    pub nodes: BTreeMap<String, std::collections::BTreeSet<(Plane, Vertex)>>,
}

struct Ctx<'a> {
    m: Model,
    spec: &'a SliceSpec,
    within: Option<&'a Within>,
    ends: &'a [End],
    grid: Grid,
    nets: Vec<String>,
    ports: Vec<String>,
}

impl Ctx<'_> {
    fn id(&self, name: &str) -> Option<usize> {
        self.m.get(name)
    }

    fn sum(&self, names: impl IntoIterator<Item = String>) -> Terms {
        names.into_iter().filter_map(|n| self.m.get(&n)).map(|i| (i, 1)).collect()
    }

    /// Whether a net may use a node: the grid allows it, and a known length does not rule it out.
    fn usable(&self, plane: Plane, v: Vertex, net: &str) -> bool {
        (self.grid.allowed(plane, v, net) || self.is_end(plane, v, net))
            && self.within.map_or(true, |w| w.nodes.get(net).map_or(true, |n| n.contains(&(plane, v))))
    }

    /// Whether a vertex is the end of one of the net's crossings.
    fn is_end(&self, plane: Plane, v: Vertex, net: &str) -> bool {
        self.ends.iter().any(|e| e.plane == plane && e.at == v && e.net == net)
    }

    fn devices(&self) -> &[Device] {
        &self.spec.circuit.devices
    }

    fn hint(&self, d: &Device) -> Option<&super::Hint> {
        self.spec.hints.iter().find(|h| h.device == d.name)
    }

    /// Places a finger may take: all of them, or those its hint leaves.
    fn places_of(&self, d: &Device) -> Vec<Place> {
        super::bound::places_of(self.spec, &self.grid, d)
    }
}

/// Routed nets: every device terminal's net, then signal ports; bodies are not routed.
pub fn routed_nets(spec: &SliceSpec) -> Vec<String> {
    let c = &spec.circuit;
    let mut nets: Vec<String> = Vec::new();
    for d in &c.devices {
        for n in [&d.source, &d.drain, &d.gate] {
            if !nets.contains(n) {
                nets.push(n.clone());
            }
        }
    }
    for p in c.signal_ports() {
        if !nets.contains(&p.name) {
            nets.push(p.name.clone());
        }
    }
    nets
}

pub fn emit(spec: &SliceSpec) -> Result<Emitted, String> {
    emit_within(spec, None)
}

/// The model of a cell, left to the nodes and length that `within` allows.
pub fn emit_within(spec: &SliceSpec, within: Option<&Within>) -> Result<Emitted, String> {
    emit_with(spec, within, &[], true)
}

/// The model of one unit of a cell, with the ends of its crossings as fixed terminals. A unit
/// that holds no balance pair has the length stage alone.
pub fn emit_unit(unit: &UnitModel) -> Result<Emitted, String> {
    let balance = unit.spec.balance.terminals().next().is_some();
    emit_with(&unit.spec, None, &unit.ends, balance)
}

fn emit_with(spec: &SliceSpec, within: Option<&Within>, ends: &[End], balance: bool) -> Result<Emitted, String> {
    check(spec)?;
    let mut nets = routed_nets(spec);
    for e in ends {
        if !nets.contains(&e.net) {
            nets.push(e.net.clone());
        }
    }
    let mut cx = Ctx {
        m: Model::new(&spec.circuit.name, SEED),
        spec,
        within,
        ends,
        grid: super::Grid::new(spec.units),
        nets,
        ports: spec.circuit.signal_ports().iter().map(|p| p.name.clone()).collect(),
    };
    placement(&mut cx);
    equal_fingers(&mut cx);
    occupancy(&mut cx);
    ports(&mut cx);
    let cover = terminal_cover(&mut cx)?;
    no_stray(&mut cx, &cover);
    let pads = pads(&mut cx);
    met1_pad_spacing(&mut cx, &pads);
    mcon_spacing(&mut cx);
    plan_crossings(&mut cx);
    let paths = routing(&mut cx, &cover)?;
    stages(&mut cx, &paths, balance)?;
    Ok(Emitted {
        model: cx.m,
        spec: spec.clone(),
        grid: cx.grid,
        nets: cx.nets,
        ends: ends.to_vec(),
    })
}

/// Each finger takes one place, one finger a slot, and neighbours that share a site are equally wide.
fn placement(cx: &mut Ctx) {
    let grid = cx.grid;
    for d in cx.devices().to_vec() {
        let allowed = cx.places_of(&d);
        let mut one = Vec::new();
        for at in grid.places() {
            let id = cx.m.boolean(place(&d.name, at));
            one.push((id, 1));
            if !allowed.contains(&at) {
                cx.m.eq(&format!("hint_{}", d.name), vec![(id, 1)], 0);
            }
        }
        cx.m.eq(&format!("one_place_{}", d.name), one, 1);
    }
    // One poly line crosses both bands of a slot, so its nfet and pfet have one length
    let devices = cx.devices().to_vec();
    for a in devices.iter().filter(|d| d.kind == Kind::Nfet) {
        for b in devices.iter().filter(|d| d.kind == Kind::Pfet && d.l != a.l) {
            for unit in 0..grid.units {
                for s in 0..SLOTS {
                    let mut names = Vec::new();
                    for d in [a, b] {
                        for sl in [true, false] {
                            names.push(place(&d.name, Place { unit, slot: s, source_left: sl }));
                        }
                    }
                    let terms = cx.sum(names);
                    cx.m.le(&format!("length_{}_{}_{unit}_{s}", a.name, b.name), terms, 1);
                }
            }
        }
    }
    for kind in [Kind::Nfet, Kind::Pfet] {
        let band: Vec<Device> = cx.devices().iter().filter(|d| d.kind == kind).cloned().collect();
        for unit in 0..grid.units {
            let at = |slot, source_left| Place { unit, slot, source_left };
            for s in 0..SLOTS {
                let terms = cx.sum(band.iter().flat_map(|d| [true, false].map(|sl| place(&d.name, at(s, sl)))));
                cx.m.le(&format!("slot_{kind:?}_{unit}_{s}"), terms, 1);
            }
            for a in &band {
                for b in &band {
                    if a.name == b.name || a.w == b.w {
                        continue;
                    }
                    for s in 0..SLOTS - 1 {
                        let mut names = Vec::new();
                        for sl in [true, false] {
                            names.push(place(&a.name, at(s, sl)));
                            names.push(place(&b.name, at(s + 1, sl)));
                        }
                        let terms = cx.sum(names);
                        cx.m.le(&format!("width_{}_{}_{unit}_{s}", a.name, b.name), terms, 1);
                    }
                }
            }
        }
    }
}

/// Fingers with the same kind, size and nets are interchangeable: the first in circuit order takes
/// the lower place. Fingers with a hint or a balance path are left unordered, because swapping them
/// changes what the hint or the balance stage measures.
fn equal_fingers(cx: &mut Ctx) {
    let devices = cx.devices().to_vec();
    let named: Vec<&str> = cx.spec.balance.terminals().map(|(d, _)| d.as_str()).collect();
    let grid = cx.grid;
    let order = super::bound::order;
    for (i, a) in devices.iter().enumerate() {
        let twin = devices[i + 1..].iter().find(|b| super::bound::interchangeable(a, b));
        let Some(b) = twin else { continue };
        if cx.hint(a).is_some() || cx.hint(b).is_some() || named.contains(&a.name.as_str()) || named.contains(&b.name.as_str()) {
            continue;
        }
        let mut terms: Terms = Vec::new();
        for at in grid.places() {
            terms.push((cx.id(&place(&a.name, at)).unwrap(), order(&at)));
            terms.push((cx.id(&place(&b.name, at)).unwrap(), -order(&at)));
        }
        cx.m.le(&format!("equal_{}_{}", a.name, b.name), terms, -1);
    }
}

/// li1 and met1 on the routing vertices, one net a vertex and layer, wires between neighbours of the
/// same net, and mcons between the layers.
fn occupancy(cx: &mut Ctx) {
    let grid = cx.grid;
    let nets = cx.nets.clone();
    for v in grid.vertices() {
        for plane in [Plane::Li, Plane::M1] {
            let mut any = Vec::new();
            for n in &nets {
                if cx.usable(plane, v, n) {
                    any.push((cx.m.boolean(occ(plane, v, n)), 1));
                }
            }
            if !any.is_empty() {
                cx.m.le(&format!("one_net_{}_{}", plane.name(), v_name(v)), any, 1);
            }
        }
    }
    for e in cx.ends {
        let o = cx.id(&occ(e.plane, e.at, &e.net)).expect("an end is usable");
        cx.m.eq("end", vec![(o, 1)], 1);
    }
    for (a, b) in grid.edges() {
        for plane in [Plane::Li, Plane::M1] {
            let (ra, rb) = (grid.is_rail(plane, a), grid.is_rail(plane, b));
            if ra.is_some() && rb.is_some() {
                continue;
            }
            if !grid.wire_allowed(plane, a, b) {
                continue;
            }
            for n in &nets {
                let ok_a = ra.map_or(cx.usable(plane, a, n), |r| r == n);
                let ok_b = rb.map_or(cx.usable(plane, b, n), |r| r == n);
                if !(ok_a && ok_b) {
                    continue;
                }
                let id = cx.m.boolean(wire(plane, a, b, n));
                for end in [a, b] {
                    if let Some(o) = cx.id(&occ(plane, end, n)) {
                        cx.m.implies("wire_end", id, o);
                    }
                }
            }
        }
    }
    for v in grid.vertices() {
        if !grid.mcon_allowed(v) {
            continue;
        }
        for n in &nets {
            let (Some(li), m1) = (cx.id(&occ(Plane::Li, v, n)), cx.id(&occ(Plane::M1, v, n))) else {
                continue;
            };
            if m1.is_none() && grid.is_rail(Plane::M1, v) != Some(n.as_str()) {
                continue;
            }
            let id = cx.m.boolean(mcon(v, n));
            cx.m.implies("mcon_li", id, li);
            if let Some(m1) = m1 {
                cx.m.implies("mcon_m1", id, m1);
            }
        }
    }
}

/// One met1 pad for each signal port, on the row of the pin plan and its track where the plan has one.
fn ports(cx: &mut Ctx) {
    let grid = cx.grid;
    for n in cx.ports.clone() {
        let plan = cx.spec.pins.iter().find(|p| p.port == n).expect("checked").clone();
        let mut one = Vec::new();
        for v in grid.vertices() {
            let on_plan = v.1 == plan.row && plan.track.map_or(true, |k| k == v.0);
            let Some(o) = cx.id(&occ(Plane::M1, v, &n)) else { continue };
            if on_plan && grid.port_allowed(v) {
                let id = cx.m.boolean(port(v, &n));
                one.push((id, 1));
                cx.m.implies("port_m1", id, o);
            }
        }
        cx.m.eq(&format!("one_port_{n}"), one, 1);
    }
}

/// A placed finger fills its strips and gate pad with its nets. Returns the placements that cover
/// each li1 vertex with each net.
fn terminal_cover(cx: &mut Ctx) -> Result<BTreeMap<(String, Vertex), Terms>, String> {
    let grid = cx.grid;
    let mut cover: BTreeMap<(String, Vertex), Terms> = BTreeMap::new();
    let mut strip_edges: BTreeMap<(String, Vertex, Vertex), Terms> = BTreeMap::new();
    for d in cx.devices().to_vec() {
        for at in cx.places_of(&d) {
            let p = cx.id(&place(&d.name, at)).unwrap();
            for pin in Pin::ALL {
                let net = pin.net(&d).to_string();
                let vs = grid.terminal_vertices(&d, pin, at);
                for v in &vs {
                    cover.entry((net.clone(), *v)).or_default().push((p, 1));
                }
                for pair in vs.windows(2) {
                    strip_edges.entry((net.clone(), pair[0], pair[1])).or_default().push((p, 1));
                }
            }
        }
    }
    for ((net, v), places) in &cover {
        let o = cx
            .id(&occ(Plane::Li, *v, net))
            .ok_or_else(|| format!("{}: terminal of {net} on a rail track", cx.spec.circuit.name))?;
        for (p, _) in places {
            cx.m.implies("cover", *p, o);
        }
    }
    for ((net, a, b), places) in &strip_edges {
        let x = cx.id(&wire(Plane::Li, *a, *b, net)).unwrap();
        for (p, _) in places {
            cx.m.implies("strip_edge", *p, x);
        }
    }
    Ok(cover)
}

/// No stray li1 or met1: a used vertex has a wire, a terminal, a port or a rail-edge contact.
fn no_stray(cx: &mut Ctx, cover: &BTreeMap<(String, Vertex), Terms>) {
    let grid = cx.grid;
    let mut touching: BTreeMap<Vertex, Vec<(Vertex, Vertex)>> = BTreeMap::new();
    for (a, b) in grid.edges() {
        touching.entry(a).or_default().push((a, b));
        touching.entry(b).or_default().push((a, b));
    }
    for v in grid.vertices() {
        for n in cx.nets.clone() {
            for plane in [Plane::Li, Plane::M1] {
                let Some(o) = cx.id(&occ(plane, v, &n)) else { continue };
                if cx.is_end(plane, v, &n) {
                    continue;
                }
                let mut terms: Terms = vec![(o, 1)];
                if plane == Plane::Li && (v.0 == 0 || v.0 == BIT_TRACKS - 1) {
                    if let Some(c) = cx.id(&mcon(v, &n)) {
                        terms.push((c, -1));
                    }
                }
                for (a, b) in &touching[&v] {
                    if let Some(x) = cx.id(&wire(plane, *a, *b, &n)) {
                        terms.push((x, -1));
                    }
                }
                if plane == Plane::Li {
                    if let Some(places) = cover.get(&(n.clone(), v)) {
                        terms.extend(places.iter().map(|(p, _)| (*p, -1)));
                    }
                } else if let Some(p) = cx.id(&port(v, &n)) {
                    terms.push((p, -1));
                }
                cx.m.le("no_stray", terms, 0);
            }
        }
    }
}

/// A pad variable on each vertex that may hold an mcon or port pad.
fn pads(cx: &mut Ctx) -> BTreeMap<Vertex, usize> {
    let grid = cx.grid;
    let mut pad = BTreeMap::new();
    for v in grid.vertices() {
        if v.0 == 0 || v.0 == BIT_TRACKS - 1 {
            continue;
        }
        let cs = cx.sum(cx.nets.iter().map(|n| mcon(v, n)).collect::<Vec<_>>());
        let qs = cx.sum(cx.nets.iter().map(|n| port(v, n)).collect::<Vec<_>>());
        if cs.is_empty() && qs.is_empty() {
            continue;
        }
        let p = cx.m.boolean(format!("pad_{}", v_name(v)));
        for (i, _) in cs.iter().chain(qs.iter()) {
            cx.m.implies("pad_lo", *i, p);
        }
        let mut hi: Terms = vec![(p, 1)];
        hi.extend(cs.iter().chain(qs.iter()).map(|(i, _)| (*i, -1)));
        cx.m.le("pad_hi", hi, 0);
        pad.insert(v, p);
    }
    pad
}

/// met1 pads of mcons and ports: m1.2 against ports, diagonal pads and wires above or below a pad.
/// Two mcons side by side are left to the ct.2 family.
fn met1_pad_spacing(cx: &mut Ctx, pad: &BTreeMap<Vertex, usize>) {
    let grid = cx.grid;
    let nets = cx.nets.clone();
    let each = |f: &dyn Fn(&str) -> String| -> Vec<String> { nets.iter().map(|n| f(n)).collect() };
    for (&v, &pv) in pad {
        let (k, j) = v;
        for w in [(k + 1, j), (k, j + 1)] {
            if !pad.contains_key(&w) {
                continue;
            }
            let qv = cx.sum(each(&|n| port(v, n)));
            let qw = cx.sum(each(&|n| port(w, n)));
            let cv = cx.sum(each(&|n| mcon(v, n)));
            let cw = cx.sum(each(&|n| mcon(w, n)));
            let x = cx.sum(each(&|n| wire(Plane::M1, v, w, n)));
            let mut t = qv.clone();
            t.extend(qw.clone());
            cx.m.le("m1_port_port", t, 1);
            for (q, c) in [(&qv, &cw), (&qw, &cv)] {
                let mut t = q.clone();
                t.extend(c.clone());
                t.extend(x.iter().map(|(i, _)| (*i, -1)));
                cx.m.le("m1_port_mcon", t, 1);
            }
        }
        for w in [(k + 1, j + 1), (k + 1, j - 1)] {
            if let Some(&pw) = pad.get(&w) {
                cx.m.le("m1_pad_diagonal", vec![(pv, 1), (pw, 1)], 1);
            }
        }
    }
    for v in grid.vertices() {
        let (k, j) = v;
        if !(1..BIT_TRACKS - 1).contains(&k) {
            continue;
        }
        let Some(&pv) = pad.get(&v) else { continue };
        for w in [(k, j + 1), (k, j - 1)] {
            if !(0..grid.rows).contains(&w.1) {
                continue;
            }
            let (a, b) = if w.1 > v.1 { (v, w) } else { (w, v) };
            let mut t: Terms = vec![(pv, 1)];
            t.extend(cx.sum(each(&|n| occ(Plane::M1, w, n))));
            t.extend(cx.sum(each(&|n| mcon(w, n))).into_iter().map(|(i, _)| (i, -1)));
            t.extend(cx.sum(each(&|n| wire(Plane::M1, a, b, n))).into_iter().map(|(i, _)| (i, -1)));
            cx.m.le("m1_pad_wire", t, 1);

            // A met1 line that turns along the next row leaves 0.11 um (port pad) or 0.125 um
            // (mcon pad) to the pad's wider side, even on the pad's own net, so no row wire may
            // meet that vertex.
            for u in [(w.0 - 1, w.1), (w.0 + 1, w.1)] {
                if !(0..BIT_TRACKS).contains(&u.0) {
                    continue;
                }
                let (a, b) = if u < w { (u, w) } else { (w, u) };
                let mut t: Terms = vec![(pv, 1)];
                t.extend(cx.sum(each(&|n| wire(Plane::M1, a, b, n))));
                if t.len() > 1 {
                    cx.m.le("m1_pad_bend", t, 1);
                }
            }
        }
    }
}

/// ct.2: no two mcons on neighbouring vertices; a rail contact sits on the column edge and is exempt
/// from its neighbour across the first track.
fn mcon_spacing(cx: &mut Ctx) {
    for (a, b) in cx.grid.edges() {
        let across_rail = a.1 == b.1 && (a.0 == 0 || b.0 == BIT_TRACKS - 1);
        if across_rail {
            continue;
        }
        let t = cx.sum(cx.nets.iter().flat_map(|n| [mcon(a, n), mcon(b, n)]).collect::<Vec<_>>());
        if t.len() > 1 {
            cx.m.le("ct2_mcon_spacing", t, 1);
        }
    }
}

/// In a whole-cell model with every finger placed, each signal net crosses each inner unit edge
/// exactly as often as a boundary plan could make it: once where it has terminals on both sides,
/// and never otherwise, so the optimum is one that unit models can reach.
fn plan_crossings(cx: &mut Ctx) {
    let grid = cx.grid;
    if grid.units < 2 || !placement_fixed(cx) {
        return;
    }
    for edge in 0..grid.units - 1 {
        let (a, b) = (edge * UNIT_ROWS + UNIT_ROWS - 1, (edge + 1) * UNIT_ROWS);
        for n in cx.nets.clone() {
            if n == "VGND" || n == "VPWR" {
                continue;
            }
            let Some(need) = super::units::needs_crossing(cx.spec, &n, edge) else { return };
            let names: Vec<String> =
                (1..BIT_TRACKS - 1).flat_map(|k| [Plane::Li, Plane::M1].map(|p| wire(p, (k, a), (k, b), &n))).collect();
            let terms = cx.sum(names);
            cx.m.eq("plan_crossing", terms, need as i64);
        }
    }
}

/// Terminal groups of a net, merged where fixed places put two pins on the same vertices.
fn terminals(cx: &Ctx, net: &str) -> Vec<Terminal> {
    let grid = cx.grid;
    let mut out: Vec<Terminal> = Vec::new();

    // ends first, so a net that leaves the unit hangs from its crossing
    for e in cx.ends.iter().filter(|e| e.net == net && !e.feeds) {
        out.push(Terminal {
            labels: vec![format!("edge{}.{}{}", e.edge, e.plane.name(), e.at.0)],
            plane: e.plane,
            from_rail: (net == "VGND" || net == "VPWR").then_some(e.rank),
            measured: false,
            at: vec![(e.at, None)],
            strips: vec![(None, vec![e.at])],
        });
    }
    for d in cx.devices() {
        for pin in Pin::ALL {
            if pin.net(d) != net {
                continue;
            }
            let label = format!("{}.{:?}", d.name, pin);
            let places = cx.places_of(d);
            let fixed = places.len() == 1;
            let mut at: BTreeMap<Vertex, Terms> = BTreeMap::new();
            let mut strips = Vec::new();
            for p in &places {
                let var = cx.id(&place(&d.name, *p)).unwrap();
                let vertices = grid.terminal_vertices(d, pin, *p);
                for v in &vertices {
                    at.entry(*v).or_default().push((var, 1));
                }
                strips.push((if fixed { None } else { Some(var) }, vertices));
            }
            let at: Reach = at.into_iter().map(|(v, t)| (v, if fixed { None } else { Some(t) })).collect();
            match out.iter_mut().find(|t| fixed && t.plane == Plane::Li && t.at == at) {
                Some(t) => t.labels.push(label),
                None => out.push(Terminal { labels: vec![label], plane: Plane::Li, from_rail: None, measured: false, at, strips }),
            }
        }
    }
    out
}

/// Orient every wire and contact of a net away from its root: each arc is a variable, the two
/// directions of a wire add up to the wire, and no vertex has two parents.
fn net_arcs(cx: &mut Ctx, net: &str, root: Option<&Terminal>) -> Vec<Arc> {
    let grid = cx.grid;
    let mut arcs = Vec::new();
    for (a, b) in grid.edges() {
        for plane in [Plane::Li, Plane::M1] {
            let Some(x) = cx.id(&wire(plane, a, b, net)) else { continue };
            let ohms = if plane == Plane::Li { R_LI1_EDGE } else { R_MET1_EDGE };
            let ab = cx.m.boolean(arc(plane, a, b, net));
            let ba = cx.m.boolean(arc(plane, b, a, net));
            cx.m.eq("orient", vec![(ab, 1), (ba, 1), (x, -1)], 0);
            arcs.push(Arc { from: Node::At(plane, a), to: Node::At(plane, b), var: ab, ohms });
            arcs.push(Arc { from: Node::At(plane, b), to: Node::At(plane, a), var: ba, ohms });
        }
    }
    for v in grid.vertices() {
        let Some(c) = cx.id(&mcon(v, net)) else { continue };
        let up = cx.m.boolean(format!("y_up_{}_{net}", v_name(v)));
        let down = cx.m.boolean(format!("y_down_{}_{net}", v_name(v)));
        cx.m.eq("orient", vec![(up, 1), (down, 1), (c, -1)], 0);
        arcs.push(Arc { from: Node::At(Plane::Li, v), to: Node::At(Plane::M1, v), var: up, ohms: R_MCON });
        arcs.push(Arc { from: Node::At(Plane::M1, v), to: Node::At(Plane::Li, v), var: down, ohms: R_MCON });
    }

    // root arcs: onto every rail vertex, onto the port pad, or onto the first terminal
    let mut roots: Vec<(Node, Option<Terms>, String, i64)> = Vec::new();
    if let Some(k) = [(0, "VGND"), (BIT_TRACKS - 1, "VPWR")].iter().find(|r| r.1 == net).map(|r| r.0) {
        for j in 0..grid.rows {
            roots.push((Node::At(Plane::M1, (k, j)), None, v_name((k, j)), 0));
        }
        for e in cx.ends.iter().filter(|e| e.net == net && e.feeds && e.feed.as_ref().map_or(true, |f| f.via.is_none())) {
            // the route beyond the end counts in a measured path
            let label = format!("{}_{}", e.plane.name(), v_name(e.at));
            roots.push((Node::At(e.plane, e.at), None, label, e.feed.as_ref().map_or(0, |f| f.ohms)));
        }
    } else if cx.ports.iter().any(|p| p == net) {
        for v in grid.vertices() {
            if let Some(p) = cx.id(&port(v, net)) {
                roots.push((Node::At(Plane::M1, v), Some(vec![(p, 1)]), v_name(v), 0));
            }
        }
    } else if let Some(t) = root {
        for (v, places) in &t.at {
            roots.push((Node::At(t.plane, *v), places.clone(), v_name(*v), 0));
        }
    }
    // An end fed through one of this unit's own ends hangs from that end, over the route beyond.
    for e in cx.ends.iter().filter(|e| e.net == net && e.feeds) {
        let Some(super::units::Feed { ohms, via: Some((plane, v)) }) = e.feed else { continue };
        let var = cx.m.boolean(format!("r_{}_{}_via_{}_{}_{net}", e.plane.name(), v_name(e.at), plane.name(), v_name(v)));
        arcs.push(Arc { from: Node::At(plane, v), to: Node::At(e.plane, e.at), var, ohms });
    }
    let mut one_root = Vec::new();
    for (to, bound, label, ohms) in roots {
        let r = cx.m.boolean(format!("r_{label}_{net}"));
        if let Some(bound) = bound {
            let mut t: Terms = vec![(r, 1)];
            t.extend(bound.into_iter().map(|(i, k)| (i, -k)));
            cx.m.le("root_cap", t, 0);
        }
        one_root.push((r, 1));
        arcs.push(Arc { from: Node::Root, to, var: r, ohms });
    }
    if root.is_some() {
        cx.m.le("one_root", one_root, 1);
    }

    // an end that feeds the unit carries the supply on, so it is never a stub
    for e in cx.ends.iter().filter(|e| e.net == net && e.feeds) {
        let node = Node::At(e.plane, e.at);
        let children: Terms = arcs.iter().filter(|a| a.from == node).map(|a| (a.var, 1)).collect();
        cx.m.ge("feeds", children, 1);
    }

    // one parent a vertex
    let mut parents: BTreeMap<Node, Terms> = BTreeMap::new();
    for a in &arcs {
        parents.entry(a.to).or_default().push((a.var, 1));
    }
    for (_, terms) in parents {
        if terms.len() > 1 {
            cx.m.le("one_parent", terms, 1);
        }
    }
    arcs
}

/// One commodity: a unit of flow along the net's arcs from its root to one terminal, ending at the
/// first vertex of the terminal that it reaches. Returns the resistance terms of its path.
fn commodity(cx: &mut Ctx, name: &str, arcs: &[Arc], sink: &Terminal) -> Terms {
    let mut balance: BTreeMap<Node, Terms> = BTreeMap::new();
    let mut resistance = Vec::new();
    let mut flows: BTreeMap<(Node, Node), usize> = BTreeMap::new();
    for (i, a) in arcs.iter().enumerate() {
        let f = cx.m.boolean(format!("f_{name}_{i}"));
        cx.m.implies("flow_cap", f, a.var);
        balance.entry(a.from).or_default().push((f, 1));
        balance.entry(a.to).or_default().push((f, -1));
        flows.insert((a.from, a.to), f);
        if a.ohms > 0 {
            resistance.push((f, a.ohms));
        }
    }

    // A supply that leaves the unit reaches it from the rail here, or through a supply crossing
    // ranked before it. Were it to come through a later one, two units could each hang it from
    // the other and leave it off the rail.
    // A measured path through an end must carry the resistance of the route beyond it.
    if sink.from_rail.is_some() || sink.measured {
        let barred = |e: &End| sink.from_rail.is_some_and(|rank| e.rank >= rank) || (sink.measured && e.feed.is_none());
        for (i, a) in arcs.iter().enumerate() {
            let Node::At(plane, v) = a.to else { continue };
            if a.from == Node::Root && cx.ends.iter().any(|e| e.feeds && barred(e) && e.plane == plane && e.at == v) {
                let f = cx.id(&format!("f_{name}_{i}")).expect("declared above");
                cx.m.eq("from_rail", vec![(f, 1)], 0);
            }
        }
    }

    // the path stops where it meets the terminal, so it never runs along the terminal's own strip
    for (place, vertices) in &sink.strips {
        for pair in vertices.windows(2) {
            let (a, b) = (Node::At(sink.plane, pair[0]), Node::At(sink.plane, pair[1]));
            for key in [(a, b), (b, a)] {
                let Some(&f) = flows.get(&key) else { continue };
                match place {
                    Some(p) => cx.m.le("own_strip", vec![(f, 1), (*p, 1)], 1),
                    None => cx.m.eq("own_strip", vec![(f, 1)], 0),
                }
            }
        }
    }
    for (v, places) in &sink.at {
        let f = cx.m.boolean(format!("f_{name}_sink_{}", v_name(*v)));
        if let Some(places) = places {
            let mut t: Terms = vec![(f, 1)];
            t.extend(places.iter().map(|(i, k)| (*i, -k)));
            cx.m.le("sink_cap", t, 0);
        }
        balance.entry(Node::At(sink.plane, *v)).or_default().push((f, 1));
        balance.entry(Node::Sink).or_default().push((f, -1));
    }
    for (node, terms) in balance {
        let value = match node {
            Node::Root => 1,
            Node::Sink => -1,
            Node::At(..) => 0,
        };
        cx.m.eq("conserve", terms, value);
    }
    resistance
}

/// A used vertex that is neither a terminal nor a port has a child: a wire that ends nowhere only
/// adds length, so no optimum has one.
fn no_leaf(cx: &mut Ctx, net: &str, arcs: &[Arc], cover: &BTreeMap<(String, Vertex), Terms>) {
    let mut children: BTreeMap<Node, Terms> = BTreeMap::new();
    for a in arcs {
        children.entry(a.from).or_default().push((a.var, 1));
    }
    for v in cx.grid.vertices() {
        for plane in [Plane::Li, Plane::M1] {
            let Some(o) = cx.id(&occ(plane, v, net)) else { continue };
            if cx.is_end(plane, v, net) {
                continue;
            }
            let mut down: Terms = vec![(o, 1)];
            down.extend(children.get(&Node::At(plane, v)).into_iter().flatten().map(|(i, _)| (*i, -1)));
            match plane {
                Plane::Li => down.extend(cover.get(&(net.to_string(), v)).into_iter().flatten().map(|(p, _)| (*p, -1))),
                Plane::M1 => down.extend(cx.id(&port(v, net)).map(|p| (p, -1))),
            }
            cx.m.le("no_leaf", down, 0);
        }
    }
}

/// Every used vertex of a net has a parent, and depth labels rise along every arc, so the arcs form
/// trees that hang from the net's roots.
fn trees(cx: &mut Ctx, net: &str, arcs: &[Arc], depth: &mut BTreeMap<Node, usize>) {
    let grid = cx.grid;
    let most = 2 * BIT_TRACKS * grid.rows;
    let mut parents: BTreeMap<Node, Terms> = BTreeMap::new();
    for a in arcs {
        parents.entry(a.to).or_default().push((a.var, 1));
    }
    for v in grid.vertices() {
        for plane in [Plane::Li, Plane::M1] {
            let Some(o) = cx.id(&occ(plane, v, net)) else { continue };
            let mut up: Terms = vec![(o, 1)];
            up.extend(parents.get(&Node::At(plane, v)).into_iter().flatten().map(|(i, _)| (*i, -1)));
            cx.m.le("has_parent", up, 0);
        }
    }
    for a in arcs {
        let (Node::At(..), Node::At(..)) = (a.from, a.to) else { continue };
        let mut label = |cx: &mut Ctx, n: Node| -> usize {
            *depth.entry(n).or_insert_with(|| {
                let Node::At(plane, v) = n else { unreachable!() };
                cx.m.int(format!("d_{}_{}", plane.name(), v_name(v)), 0, most)
            })
        };
        let (from, to) = (label(cx, a.from), label(cx, a.to));
        cx.m.ge("depth", vec![(to, 1), (from, -1), (a.var, -most)], 1 - most);
    }
}

/// Routing of every net as oriented arcs from its root. With every finger fixed, each terminal gets a
/// commodity, which makes the arcs reach it and gives an LP bound close to the optimum. With free
/// fingers the LP is weak, so the arcs form trees by parents and depth labels instead, and only the
/// terminals that the balance stage names get a commodity. Returns the resistance terms of the
/// commodities' paths, by pin label.
fn routing(cx: &mut Ctx, cover: &BTreeMap<(String, Vertex), Terms>) -> Result<Vec<(Vec<String>, Terms)>, String> {
    let fixed = placement_fixed(cx);
    let named: Vec<String> = cx.spec.balance.terminals().map(|(d, p)| format!("{d}.{p:?}")).collect();
    let mut depth: BTreeMap<Node, usize> = BTreeMap::new();
    let mut paths = Vec::new();
    for n in cx.nets.clone() {
        let mut groups = terminals(cx, &n);
        let outside = n == "VGND" || n == "VPWR" || cx.ports.contains(&n);
        let root = if outside { None } else { Some(groups.remove(0)) };
        let arcs = net_arcs(cx, &n, root.as_ref());
        no_leaf(cx, &n, &arcs, cover);
        if !fixed {
            trees(cx, &n, &arcs, &mut depth);
        }
        if let Some(r) = root {
            paths.push((r.labels.clone(), Vec::new()));
        }
        for t in &groups {
            if !fixed && !t.labels.iter().any(|l| named.contains(l)) {
                continue;
            }
            let name = format!("{n}:{}", t.labels.join("+"));
            let supply = n == "VGND" || n == "VPWR";
            let measured = t.labels.iter().any(|l| named.contains(l));
            let barred;
            let t = if supply && measured {
                barred = Terminal {
                    from_rail: t.from_rail,
                    measured: true,
                    labels: t.labels.clone(),
                    plane: t.plane,
                    at: t.at.clone(),
                    strips: t.strips.clone(),
                };
                &barred
            } else {
                t
            };
            let r = commodity(cx, &name, &arcs, t);
            paths.push((t.labels.clone(), r));
        }
    }
    Ok(paths)
}

/// Every finger held to one place by the cell module's hints.
fn placement_fixed(cx: &Ctx) -> bool {
    cx.devices().iter().all(|d| cx.places_of(d).len() == 1)
}

/// Length, then balance, each held at its optimum while the next is solved.
fn stages(cx: &mut Ctx, paths: &[(Vec<String>, Terms)], balance: bool) -> Result<(), String> {
    let name = cx.spec.circuit.name.clone();

    // wire length, then the fewest mcons
    let mut length: Terms = Vec::new();
    for i in 0..cx.m.len() {
        let n = cx.m.name(i);
        if n.starts_with("x_") {
            length.push((i, MET1_PITCH));
        } else if n.starts_with("c_") {
            length.push((i, 1));
        }
    }
    if let Some(w) = cx.within {
        cx.m.le("length_within", length.clone(), w.length);
        if let Some(floor) = w.floor {
            cx.m.ge("length_floor", length.clone(), floor);
        }
    }
    let limit = cx.spec.limit("length")?;
    // A fixed placement leaves a routing problem whose LP bound is close to its optimum. With free
    // fingers the LP is weak and the length is proved faster by cores over the wire literals.
    let search = if placement_fixed(cx) { Search::Lp } else { Search::Core };
    cx.m.stage("length", length, limit, search);
    if !balance {
        return Ok(());
    }

    // pull-up against pull-down wiring resistance
    let path = |(device, pin): &(String, Pin)| -> Result<Terms, String> {
        let key = format!("{device}.{pin:?}");
        paths
            .iter()
            .find(|(labels, _)| labels.contains(&key))
            .map(|(_, r)| r.clone())
            .ok_or_else(|| format!("{name}: balance names {key}, which has no path"))
    };
    let mut diff: Terms = Vec::new();
    for t in &cx.spec.balance.up {
        diff.extend(path(t)?);
    }
    for t in &cx.spec.balance.down {
        diff.extend(path(t)?.into_iter().map(|(i, k)| (i, -k)));
    }
    let mismatch = cx.m.int("mismatch".into(), 0, 1_000_000_000);
    let mut a = diff.clone();
    a.push((mismatch, -1));
    cx.m.le("mismatch_up", a, 0);
    let mut b: Terms = diff.iter().map(|(i, k)| (*i, -k)).collect();
    b.push((mismatch, -1));
    cx.m.le("mismatch_down", b, 0);
    let limit = cx.spec.limit("balance")?;
    cx.m.stage("balance", vec![(mismatch, 1)], limit, Search::Lp);

    // hold the placement, the ports and every net that carries no balance path
    let devices = cx.devices();
    let balance_nets: Vec<String> = cx
        .spec
        .balance
        .terminals()
        .filter_map(|(d, pin)| devices.iter().find(|x| &x.name == d).map(|x| pin.net(x).to_string()))
        .collect();
    let held_nets: Vec<String> = cx.nets.iter().filter(|n| !balance_nets.contains(n)).cloned().collect();
    let hold: Vec<usize> = (0..cx.m.len())
        .filter(|&i| {
            let n = cx.m.name(i);
            n.starts_with("place_")
                || n.starts_with("p_")
                || (["o_", "x_", "c_", "y_", "r_"].iter().any(|k| n.starts_with(k))
                    && held_nets.iter().any(|net| n.ends_with(&format!("_{net}"))))
        })
        .collect();
    cx.m.hold(hold);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_gate_column_holds_one_length_and_no_wire_turns_beside_a_pad() {
        println!("test: the emitter writes the column length rule and the pad-bend rule");
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/bench/mux2p_1.json");
        let mut spec = super::super::read_case(&path).unwrap();

        // MP1 longer than MN1, which shares its gate net M
        spec.circuit.devices.iter_mut().find(|d| d.name == "MP1").unwrap().l = 300;
        let model = emit(&spec).unwrap().model;
        let json: serde_json::Value = serde_json::from_str(&model.to_json()).unwrap();
        let names: Vec<&str> =
            json["constraints"].as_array().unwrap().iter().map(|c| c["name"].as_str().unwrap()).collect();
        assert_eq!(names.iter().filter(|n| n.starts_with("length_MN1_MP1_0_")).count(), SLOTS as usize);
        assert!(!names.iter().any(|n| n.starts_with("length_MN0_MP0_")));
        assert!(names.iter().any(|n| *n == "m1_pad_bend"));
    }

    #[test]
    fn resistances_in_tenths_of_an_ohm() {
        assert_eq!(R_LI1_EDGE, 256);
        assert_eq!(R_MET1_EDGE, 3);
        assert_eq!(R_MCON, 93);
    }
}
