// Slice placement and routing model

use crate::circuit::{Circuit, Device, Direction, Kind};
use crate::geom::{um, LabelLayer, Layer, Layout, Rect};
use crate::model::{Model, Solution, Terms};
use crate::rules::*;
use crate::template::*;
use std::collections::BTreeMap;

pub const SEED: i64 = 1;
pub const CONFLICTS: i64 = 2_000_000;

/// Gate slots per band, at tracks 2, 4, 6 and 8; diffusion sites at the odd tracks between.
pub const SLOTS: i64 = 4;
pub const ROWS: i64 = UNIT_ROWS;
const GATE_Y: i64 = 1290;
const GATE_ROWS: [i64; 2] = [3, 4];
const RAIL_CONTACT_ROWS: [i64; 3] = [2, 4, 6];

/// Wire and contact resistances in whole ohms, from the kit's extraction values (li1 12.8 ohm/sq,
/// met1 0.125 ohm/sq, mcon 9.3 ohm). A met1 edge (0.30 ohm) rounds to zero, so the balance stage
/// only weighs li1 and contacts, which dominate, and its optimum is easier to prove.
const R_LI1_EDGE: i64 = (12_800 * MET1_PITCH / LI_WIDTH + 500) / 1000;
const R_MET1_EDGE: i64 = (125 * MET1_PITCH / MET1_WIDTH + 500) / 1000;
const R_MCON: i64 = (9_300 + 500) / 1000;

/// Wiring mismatch that the balance stage ignores: two li1 edges, about 2% of the on-resistance of
/// a 0.70 um nfet finger. Inside the band the stage proves its optimum at once; outside it the
/// search for a smaller mismatch between sums of 26 and 9 ohm steps had not ended after 400,000
/// conflicts on inv_2.
pub const BALANCE_BAND: i64 = 2 * R_LI1_EDGE;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pin {
    Source,
    Drain,
    Gate,
}

/// Where the designer fixes a device: its slot and, optionally, its orientation.
#[derive(Clone, Debug)]
pub struct Hint {
    pub device: &'static str,
    pub slot: i64,
    pub source_left: Option<bool>,
}

/// Terminals whose paths from their net's root make up the pull-up and the pull-down path.
#[derive(Clone, Debug, Default)]
pub struct Balance {
    pub up: Vec<(&'static str, Pin)>,
    pub down: Vec<(&'static str, Pin)>,
}

#[derive(Clone, Debug)]
pub struct SliceSpec {
    pub circuit: Circuit,
    pub hints: Vec<Hint>,
    pub balance: Balance,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Plane {
    Li,
    M1,
}

type Vertex = (i64, i64);

fn site_track(i: i64) -> i64 {
    1 + 2 * i
}

fn gate_track(s: i64) -> i64 {
    2 + 2 * s
}

/// Diffusion span of a device in its band.
fn diff_span(kind: Kind, w: i64) -> (i64, i64) {
    match kind {
        Kind::Nfet => (NDIFF_TOP_MAX - w, NDIFF_TOP_MAX),
        Kind::Pfet => (PDIFF_BOTTOM_MIN, PDIFF_BOTTOM_MIN + w),
    }
}

/// Widest device of each band: the poly end-cap must keep half the poly spacing from the unit edge.
pub fn max_width(kind: Kind) -> i64 {
    let cap = POLY_ENDCAP + POLY_SPACE / 2;
    match kind {
        Kind::Nfet => NDIFF_TOP_MAX - cap,
        Kind::Pfet => UNIT - cap - PDIFF_BOTTOM_MIN,
    }
}

/// Rows that a source/drain strip occupies, and the licon centres in it.
/// The strip's li1 covers whole row squares, so it never comes closer than li.3 to a free row.
pub fn strip(kind: Kind, w: i64) -> Result<(Vec<i64>, Vec<i64>), String> {
    let (lo, hi) = diff_span(kind, w);
    // rows reaching into the gap are a last resort, for narrow devices
    let candidates: [&[i64]; 5] = match kind {
        Kind::Nfet => [&[2], &[1, 2], &[0, 1, 2], &[2, 3], &[1, 2, 3]],
        Kind::Pfet => [&[5], &[5, 6], &[5, 6, 7], &[4, 5], &[4, 5, 6]],
    };
    let mut best: Option<(usize, Vec<i64>, Vec<i64>)> = None;
    for rows in candidates {
        let top = row_y(*rows.iter().max().unwrap()) + LI_WIDTH / 2 - LI_ENCL_LICON_ONE;
        let bottom = row_y(*rows.iter().min().unwrap()) - LI_WIDTH / 2 + LI_ENCL_LICON_ONE;
        let z0 = bottom.max(lo + DIFF_ENCL_LICON);
        let z1 = top.min(hi - DIFF_ENCL_LICON);
        let span = z1 - z0;
        if span < LICON_SIZE {
            continue;
        }
        let count = (span + LICON_SPACE) / (LICON_SIZE + LICON_SPACE);
        let used = count * LICON_SIZE + (count - 1) * LICON_SPACE;
        let start = z0 + (span - used) / 2 / GRID * GRID;
        let centres: Vec<i64> = (0..count)
            .map(|n| start + LICON_SIZE / 2 + n * (LICON_SIZE + LICON_SPACE))
            .collect();
        if best.as_ref().map_or(true, |b| centres.len() > b.0) {
            best = Some((centres.len(), rows.to_vec(), centres));
        }
    }
    match best {
        Some((_, rows, centres)) => Ok((rows, centres)),
        None => Err(format!("a {} um device leaves no room for a licon", um(w))),
    }
}

/// Terminal of a device: the li1 vertices it covers when placed in `slot` with the given orientation.
fn terminal_vertices(d: &Device, pin: Pin, slot: i64, source_left: bool) -> Vec<Vertex> {
    match pin {
        Pin::Gate => GATE_ROWS.iter().map(|&j| (gate_track(slot), j)).collect(),
        Pin::Source | Pin::Drain => {
            let left = (pin == Pin::Source) == source_left;
            let track = site_track(if left { slot } else { slot + 1 });
            let (rows, _) = strip(d.kind, d.w).expect("checked before");
            rows.iter().map(|&j| (track, j)).collect()
        }
    }
}

fn pin_net(d: &Device, pin: Pin) -> &str {
    match pin {
        Pin::Source => &d.source,
        Pin::Drain => &d.drain,
        Pin::Gate => &d.gate,
    }
}

fn plane_name(p: Plane) -> &'static str {
    match p {
        Plane::Li => "li",
        Plane::M1 => "m1",
    }
}

/// Which planes and nets a vertex may carry; met1 on the edge tracks is the rail itself.
/// In-cell met1 stays off rows 0 and 7, 0.10 um from the unit edge, where a rail end of a cell
/// stacked with an offset would come closer than m1.2.
fn allowed(plane: Plane, v: Vertex, net: &str) -> bool {
    let (k, j) = v;
    let edge = k == 0 || k == BIT_TRACKS - 1;
    if !edge {
        return plane == Plane::Li || (1..ROWS - 1).contains(&j);
    }
    let rail = if k == 0 { "VGND" } else { "VPWR" };
    plane == Plane::Li && net == rail
}

fn is_rail(plane: Plane, v: Vertex) -> Option<&'static str> {
    match (plane, v.0) {
        (Plane::M1, 0) => Some("VGND"),
        (Plane::M1, k) if k == BIT_TRACKS - 1 => Some("VPWR"),
        _ => None,
    }
}

fn mcon_allowed(v: Vertex) -> bool {
    let (k, j) = v;
    if k == 0 || k == BIT_TRACKS - 1 {
        RAIL_CONTACT_ROWS.contains(&j)
    } else {
        (1..ROWS - 1).contains(&j)
    }
}

fn port_allowed(v: Vertex) -> bool {
    let (k, j) = v;
    (1..BIT_TRACKS - 1).contains(&k) && (1..ROWS - 1).contains(&j)
}

fn vertices() -> Vec<Vertex> {
    let mut out = Vec::new();
    for j in 0..ROWS {
        for k in 0..BIT_TRACKS {
            out.push((k, j));
        }
    }
    out
}

fn edges() -> Vec<(Vertex, Vertex)> {
    let mut out = Vec::new();
    for j in 0..ROWS {
        for k in 0..BIT_TRACKS {
            if k + 1 < BIT_TRACKS {
                out.push(((k, j), (k + 1, j)));
            }
            if j + 1 < ROWS {
                out.push(((k, j), (k, j + 1)));
            }
        }
    }
    out
}

/// Node of the flow graph of one commodity.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Node {
    At(Plane, Vertex),
    Root,
    Sink,
}

/// Indices of every model variable, so the decoder reads the same names the emitter wrote.
pub struct Emitted {
    pub model: Model,
    spec: SliceSpec,
    nets: Vec<String>,
}

fn v_name(v: Vertex) -> String {
    format!("{}_{}", v.0, v.1)
}

fn occ(plane: Plane, v: Vertex, net: &str) -> String {
    format!("o_{}_{}_{}", plane_name(plane), v_name(v), net)
}

fn wire(plane: Plane, a: Vertex, b: Vertex, net: &str) -> String {
    format!("x_{}_{}_{}_{}", plane_name(plane), v_name(a), v_name(b), net)
}

fn mcon(v: Vertex, net: &str) -> String {
    format!("c_{}_{}", v_name(v), net)
}

fn port(v: Vertex, net: &str) -> String {
    format!("p_{}_{}", v_name(v), net)
}

fn place(d: &str, slot: i64, source_left: bool) -> String {
    format!("place_{d}_{slot}_{}", if source_left { "sl" } else { "sr" })
}

/// Routed nets: every device terminal's net; bodies are not routed.
fn routed_nets(c: &Circuit) -> Vec<String> {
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

/// Check the circuit against what the slice model can place.
pub fn check(spec: &SliceSpec) -> Result<(), String> {
    let c = &spec.circuit;
    c.validate()?;
    for kind in [Kind::Nfet, Kind::Pfet] {
        let count = c.devices.iter().filter(|d| d.kind == kind).count() as i64;
        if count > SLOTS {
            return Err(format!("{}: {count} {:?} fingers, the unit has {SLOTS} slots", c.name, kind));
        }
    }
    for d in &c.devices {
        if d.w > max_width(d.kind) {
            return Err(format!(
                "{}: {} is {} um wide, over the band's {} um",
                c.name,
                d.name,
                um(d.w),
                um(max_width(d.kind))
            ));
        }
        if d.l > 2 * (MET1_PITCH - LICON_SIZE / 2 - LICON_TO_GATE) {
            return Err(format!("{}: {} is too long for the contacted gate pitch", c.name, d.name));
        }
        strip(d.kind, d.w).map_err(|e| format!("{}: {}: {e}", c.name, d.name))?;
        for n in [&d.source, &d.drain, &d.gate] {
            if n == "VPB" || n == "VNB" {
                return Err(format!("{}: {} uses body net {n} as a terminal", c.name, d.name));
            }
        }
    }
    for h in &spec.hints {
        if !c.devices.iter().any(|d| d.name == h.device) {
            return Err(format!("{}: hint names no device {}", c.name, h.device));
        }
        if !(0..SLOTS).contains(&h.slot) {
            return Err(format!("{}: hint puts {} in slot {}", c.name, h.device, h.slot));
        }
    }
    Ok(())
}

/// Weights of the last stage: fixed pseudo-random values, so ties between distinct layouts are unlikely.
fn tie_weight(index: usize) -> i64 {
    let mut x = (index as u64).wrapping_mul(0x9E37_79B9_7F4A_7C15) ^ 0xD1B5_4A32_D192_ED03;
    x ^= x >> 29;
    x = x.wrapping_mul(0xBF58_476D_1CE4_E5B9);
    x ^= x >> 32;
    1 + (x % 4096) as i64
}

pub fn emit(spec: &SliceSpec) -> Result<Emitted, String> {
    check(spec)?;
    let c = &spec.circuit;
    let nets = routed_nets(c);
    let mut m = Model::new(&c.name, SEED, CONFLICTS);
    let mut shape_vars: Vec<usize> = Vec::new();

    // placement: each finger in one slot of its band, one finger per slot
    for d in &c.devices {
        let mut one = Vec::new();
        for s in 0..SLOTS {
            for sl in [true, false] {
                let id = m.boolean(place(&d.name, s, sl));
                shape_vars.push(id);
                one.push((id, 1));
                let hint = spec.hints.iter().find(|h| h.device == d.name);
                if let Some(h) = hint {
                    if h.slot != s || h.source_left.is_some_and(|x| x != sl) {
                        m.eq(&format!("hint_{}", d.name), vec![(id, 1)], 0);
                    }
                }
            }
        }
        m.eq(&format!("one_slot_{}", d.name), one, 1);
    }
    for kind in [Kind::Nfet, Kind::Pfet] {
        let band: Vec<&Device> = c.devices.iter().filter(|d| d.kind == kind).collect();
        for s in 0..SLOTS {
            let terms: Terms = band
                .iter()
                .flat_map(|d| [true, false].map(|sl| (m.get(&place(&d.name, s, sl)).unwrap(), 1)))
                .collect();
            m.le(&format!("slot_{kind:?}_{s}"), terms, 1);
        }

        // neighbours share a diffusion site, so they must be equally wide
        for a in &band {
            for b in &band {
                if a.name == b.name || a.w == b.w {
                    continue;
                }
                for s in 0..SLOTS - 1 {
                    let mut terms = Vec::new();
                    for sl in [true, false] {
                        terms.push((m.get(&place(&a.name, s, sl)).unwrap(), 1));
                        terms.push((m.get(&place(&b.name, s + 1, sl)).unwrap(), 1));
                    }
                    m.le(&format!("width_{}_{}_{s}", a.name, b.name), terms, 1);
                }
            }
        }
    }

    // occupancy, wires and contacts
    for v in vertices() {
        for plane in [Plane::Li, Plane::M1] {
            let mut any = Vec::new();
            for n in &nets {
                if allowed(plane, v, n) {
                    let id = m.boolean(occ(plane, v, n));
                    any.push((id, 1));
                }
            }
            if !any.is_empty() {
                m.le(&format!("one_net_{}_{}", plane_name(plane), v_name(v)), any, 1);
            }
        }
    }
    let occ_id = |m: &Model, plane: Plane, v: Vertex, n: &str| m.get(&occ(plane, v, n));
    for (a, b) in edges() {
        for plane in [Plane::Li, Plane::M1] {
            for n in &nets {
                let ra = is_rail(plane, a);
                let rb = is_rail(plane, b);
                if ra.is_some() && rb.is_some() {
                    continue;
                }
                let ok_a = ra.map_or(allowed(plane, a, n), |r| r == n);
                let ok_b = rb.map_or(allowed(plane, b, n), |r| r == n);
                if !(ok_a && ok_b) {
                    continue;
                }
                let id = m.boolean(wire(plane, a, b, n));
                shape_vars.push(id);
                for end in [a, b] {
                    if let Some(o) = occ_id(&m, plane, end, n) {
                        m.implies("wire_end", id, o);
                    }
                }
            }
        }
    }
    for v in vertices() {
        if !mcon_allowed(v) {
            continue;
        }
        for n in &nets {
            let (Some(li), m1) = (occ_id(&m, Plane::Li, v, n), occ_id(&m, Plane::M1, v, n)) else {
                continue;
            };
            if m1.is_none() && is_rail(Plane::M1, v) != Some(n.as_str()) {
                continue;
            }
            let id = m.boolean(mcon(v, n));
            shape_vars.push(id);
            m.implies("mcon_li", id, li);
            if let Some(m1) = m1 {
                m.implies("mcon_m1", id, m1);
            }
        }
    }

    // ports: one met1 pad per signal port, on a track and a met2 row
    let ports: Vec<String> = c.signal_ports().iter().map(|p| p.name.clone()).collect();
    for n in &ports {
        let mut one = Vec::new();
        for v in vertices() {
            if port_allowed(v) {
                let id = m.boolean(port(v, n));
                shape_vars.push(id);
                one.push((id, 1));
                let o = occ_id(&m, Plane::M1, v, n).unwrap();
                m.implies("port_m1", id, o);
            }
        }
        m.eq(&format!("one_port_{n}"), one, 1);
    }

    // terminal cover: a placed finger fills its strips and gate pad with its nets
    let mut cover: BTreeMap<(String, Vertex), Terms> = BTreeMap::new();
    let mut strip_edges: BTreeMap<(String, Vertex, Vertex), Terms> = BTreeMap::new();
    for d in &c.devices {
        for s in 0..SLOTS {
            for sl in [true, false] {
                let p = m.get(&place(&d.name, s, sl)).unwrap();
                for pin in [Pin::Source, Pin::Drain, Pin::Gate] {
                    let net = pin_net(d, pin).to_string();
                    let vs = terminal_vertices(d, pin, s, sl);
                    for v in &vs {
                        cover.entry((net.clone(), *v)).or_default().push((p, 1));
                    }
                    for pair in vs.windows(2) {
                        strip_edges.entry((net.clone(), pair[0], pair[1])).or_default().push((p, 1));
                    }
                }
            }
        }
    }
    for ((net, v), places) in &cover {
        let o = occ_id(&m, Plane::Li, *v, net).ok_or_else(|| format!("{}: terminal of {net} on a rail track", c.name))?;
        for (p, _) in places {
            m.implies("cover", *p, o);
        }
    }
    for ((net, a, b), places) in &strip_edges {
        let x = m.get(&wire(Plane::Li, *a, *b, net)).unwrap();
        for (p, _) in places {
            m.implies("strip_edge", *p, x);
        }
    }

    // no stray li1 or met1: a used vertex has a wire, a terminal, a port or a rail edge pad
    for v in vertices() {
        for n in &nets {
            for plane in [Plane::Li, Plane::M1] {
                let Some(o) = occ_id(&m, plane, v, n) else { continue };
                let mut terms: Terms = vec![(o, 1)];
                if plane == Plane::Li && (v.0 == 0 || v.0 == BIT_TRACKS - 1) {
                    if let Some(c) = m.get(&mcon(v, n)) {
                        terms.push((c, -1));
                    }
                }
                for (a, b) in edges() {
                    if a == v || b == v {
                        if let Some(x) = m.get(&wire(plane, a, b, n)) {
                            terms.push((x, -1));
                        }
                    }
                }
                if plane == Plane::Li {
                    if let Some(places) = cover.get(&(n.clone(), v)) {
                        terms.extend(places.iter().map(|(p, _)| (*p, -1)));
                    }
                } else if let Some(p) = m.get(&port(v, n)) {
                    terms.push((p, -1));
                }
                m.le("no_stray", terms, 0);
            }
        }
    }

    // met1 pads: P marks an mcon or port pad
    let sum_over = |m: &Model, f: &dyn Fn(&str) -> String| -> Terms {
        nets.iter().filter_map(|n| m.get(&f(n))).map(|i| (i, 1)).collect()
    };
    let mut pad: BTreeMap<Vertex, usize> = BTreeMap::new();
    for v in vertices() {
        if !port_allowed(v) && !(mcon_allowed(v) && (1..BIT_TRACKS - 1).contains(&v.0)) {
            continue;
        }
        let cs = sum_over(&m, &|n| mcon(v, n));
        let qs = sum_over(&m, &|n| port(v, n));
        if cs.is_empty() && qs.is_empty() {
            continue;
        }
        let p = m.boolean(format!("pad_{}", v_name(v)));
        for (i, _) in cs.iter().chain(qs.iter()) {
            m.implies("pad_lo", *i, p);
        }
        let mut hi: Terms = vec![(p, 1)];
        hi.extend(cs.iter().chain(qs.iter()).map(|(i, _)| (*i, -1)));
        m.le("pad_hi", hi, 0);
        pad.insert(v, p);
    }
    met1_pad_spacing(&mut m, &nets, &pad);
    mcon_spacing(&mut m, &nets);

    // terminals of each net, merged where a fixed placement puts two on the same vertices
    let fixed: BTreeMap<String, (i64, bool)> = c
        .devices
        .iter()
        .filter_map(|d| {
            let h = spec.hints.iter().find(|h| h.device == d.name)?;
            Some((d.name.clone(), (h.slot, h.source_left?)))
        })
        .collect();
    let mut commodities: Vec<(String, Vec<String>, Vec<(usize, i64)>)> = Vec::new();
    for n in &nets {
        let mut terminals: Vec<(Vec<String>, Vec<(Vertex, Option<Terms>)>)> = Vec::new();
        for d in &c.devices {
            for pin in [Pin::Source, Pin::Drain, Pin::Gate] {
                if pin_net(d, pin) != n {
                    continue;
                }
                let label = format!("{}.{:?}", d.name, pin);
                let at: Vec<(Vertex, Option<Terms>)> = match fixed.get(&d.name) {
                    Some(&(s, sl)) => terminal_vertices(d, pin, s, sl).into_iter().map(|v| (v, None)).collect(),
                    None => {
                        let mut at: BTreeMap<Vertex, Terms> = BTreeMap::new();
                        for s in 0..SLOTS {
                            for sl in [true, false] {
                                let p = m.get(&place(&d.name, s, sl)).unwrap();
                                for v in terminal_vertices(d, pin, s, sl) {
                                    at.entry(v).or_default().push((p, 1));
                                }
                            }
                        }
                        at.into_iter().map(|(v, t)| (v, Some(t))).collect()
                    }
                };
                let is_fixed = at.iter().all(|x| x.1.is_none());
                let same = terminals.iter_mut().find(|(_, a)| is_fixed && *a == at);
                match same {
                    Some((labels, _)) => labels.push(label),
                    None => terminals.push((vec![label], at)),
                }
            }
        }
        let rail = n == "VGND" || n == "VPWR";
        let is_port = ports.contains(n);
        let root = if rail || is_port { Root::Outside } else { Root::Terminal(terminals.remove(0).1) };
        let arcs = net_arcs(&mut m, n, rail, is_port, &root);
        for (labels, at) in &terminals {
            let name = format!("{n}:{}", labels.join("+"));
            let r = flow(&mut m, &name, &arcs, at);
            commodities.push((n.clone(), labels.clone(), r));
        }
    }

    // stage 1: wire length, then the fewest mcons
    let mut length: Terms = Vec::new();
    for i in 0..m.len() {
        let name = m.name(i);
        if name.starts_with("x_") {
            length.push((i, MET1_PITCH));
        } else if name.starts_with("c_") {
            length.push((i, 1));
        }
    }
    m.stage("length", length);

    // stage 2: pull-up against pull-down wiring resistance
    let path = |label: &(&str, Pin)| -> Result<Terms, String> {
        let key = format!("{}.{:?}", label.0, label.1);
        commodities
            .iter()
            .find(|(_, l, _)| l.contains(&key))
            .map(|(_, _, r)| r.clone())
            .ok_or_else(|| format!("{}: balance names {key}, which has no path", c.name))
    };
    let mut diff: Terms = Vec::new();
    for t in &spec.balance.up {
        diff.extend(path(t)?);
    }
    for t in &spec.balance.down {
        diff.extend(path(t)?.into_iter().map(|(i, k)| (i, -k)));
    }
    // only the mismatch beyond a dead band of two li1 edges counts
    let mismatch = m.int("mismatch".into(), 0, 1_000_000_000);
    let mut a = diff.clone();
    a.push((mismatch, -1));
    m.le("mismatch_up", a, BALANCE_BAND);
    let mut b: Terms = diff.iter().map(|(i, k)| (*i, -k)).collect();
    b.push((mismatch, -1));
    m.le("mismatch_down", b, BALANCE_BAND);
    m.stage("balance", vec![(mismatch, 1)]);

    // stage 3: tie-break on shape coordinates
    let tie: Terms = shape_vars.iter().map(|&i| (i, tie_weight(i))).collect();
    m.stage("tiebreak", tie);

    Ok(Emitted {
        model: m,
        spec: spec.clone(),
        nets,
    })
}

/// met1 pads of mcons and ports: m1.2 against ports, diagonal pads and wires above or below a pad.
/// Two mcons side by side are left to the ct.2 family.
fn met1_pad_spacing(m: &mut Model, nets: &[String], pad: &BTreeMap<Vertex, usize>) {
    let sum = |m: &Model, names: Vec<String>| -> Terms { names.iter().filter_map(|s| m.get(s)).map(|i| (i, 1)).collect() };
    for (&v, &pv) in pad {
        let (k, j) = v;
        for w in [(k + 1, j), (k, j + 1)] {
            if !pad.contains_key(&w) {
                continue;
            }
            let qv = sum(m, nets.iter().map(|n| port(v, n)).collect());
            let qw = sum(m, nets.iter().map(|n| port(w, n)).collect());
            let cv = sum(m, nets.iter().map(|n| mcon(v, n)).collect());
            let cw = sum(m, nets.iter().map(|n| mcon(w, n)).collect());
            let x = sum(m, nets.iter().map(|n| wire(Plane::M1, v, w, n)).collect());
            let mut t = qv.clone();
            t.extend(qw.clone());
            m.le("m1_port_port", t, 1);
            for (q, c) in [(&qv, &cw), (&qw, &cv)] {
                let mut t = q.clone();
                t.extend(c.clone());
                t.extend(x.iter().map(|(i, _)| (*i, -1)));
                m.le("m1_port_mcon", t, 1);
            }
        }
        for w in [(k + 1, j + 1), (k + 1, j - 1)] {
            if let Some(&pw) = pad.get(&w) {
                m.le("m1_pad_diagonal", vec![(pv, 1), (pw, 1)], 1);
            }
        }
    }
    for v in vertices() {
        let (k, j) = v;
        if !(1..BIT_TRACKS - 1).contains(&k) {
            continue;
        }
        for w in [(k, j + 1), (k, j - 1)] {
            if !(0..ROWS).contains(&w.1) {
                continue;
            }
            let Some(&pv) = pad.get(&v) else { continue };
            let (a, b) = if w.1 > v.1 { (v, w) } else { (w, v) };
            let mut t: Terms = vec![(pv, 1)];
            t.extend(sum(m, nets.iter().map(|n| occ(Plane::M1, w, n)).collect()));
            t.extend(sum(m, nets.iter().map(|n| mcon(w, n)).collect()).into_iter().map(|(i, _)| (i, -1)));
            t.extend(sum(m, nets.iter().map(|n| wire(Plane::M1, a, b, n)).collect()).into_iter().map(|(i, _)| (i, -1)));
            m.le("m1_pad_wire", t, 1);
        }
    }
}

/// ct.2: no two mcons on neighbouring vertices; a rail contact sits on the column edge and is exempt
/// from its neighbour across the first track.
fn mcon_spacing(m: &mut Model, nets: &[String]) {
    for (a, b) in edges() {
        let across_rail = a.1 == b.1 && (a.0 == 0 || b.0 == BIT_TRACKS - 1);
        if across_rail {
            continue;
        }
        let mut t: Terms = Vec::new();
        for n in nets {
            for v in [a, b] {
                if let Some(i) = m.get(&mcon(v, n)) {
                    t.push((i, 1));
                }
            }
        }
        if t.len() > 1 {
            m.le("ct2_mcon_spacing", t, 1);
        }
    }
}

enum Root {
    /// A rail or a port pad.
    Outside,
    /// The first terminal of an internal net.
    Terminal(Vec<(Vertex, Option<Terms>)>),
}

/// A directed arc of one net's routing tree, with its resistance.
struct Arc {
    from: Node,
    to: Node,
    var: usize,
    ohms: i64,
}

/// Orient every wire and contact of a net away from its root: each arc is a variable, the two
/// directions of a wire add up to the wire, and no vertex has two parents.
fn net_arcs(m: &mut Model, net: &str, rail: bool, is_port: bool, root: &Root) -> Vec<Arc> {
    let mut arcs = Vec::new();
    for (a, b) in edges() {
        for plane in [Plane::Li, Plane::M1] {
            let Some(x) = m.get(&wire(plane, a, b, net)) else { continue };
            let ohms = if plane == Plane::Li { R_LI1_EDGE } else { R_MET1_EDGE };
            let ab = m.boolean(format!("y_{}", &wire(plane, a, b, net)[2..]));
            let ba = m.boolean(format!("y_{}_{}_{}_{}", plane_name(plane), v_name(b), v_name(a), net));
            m.eq("orient", vec![(ab, 1), (ba, 1), (x, -1)], 0);
            arcs.push(Arc { from: Node::At(plane, a), to: Node::At(plane, b), var: ab, ohms });
            arcs.push(Arc { from: Node::At(plane, b), to: Node::At(plane, a), var: ba, ohms });
        }
    }
    for v in vertices() {
        let Some(c) = m.get(&mcon(v, net)) else { continue };
        let up = m.boolean(format!("y_up_{}_{net}", v_name(v)));
        let down = m.boolean(format!("y_down_{}_{net}", v_name(v)));
        m.eq("orient", vec![(up, 1), (down, 1), (c, -1)], 0);
        arcs.push(Arc { from: Node::At(Plane::Li, v), to: Node::At(Plane::M1, v), var: up, ohms: R_MCON });
        arcs.push(Arc { from: Node::At(Plane::M1, v), to: Node::At(Plane::Li, v), var: down, ohms: R_MCON });
    }

    // root arcs
    let mut root_arc = |m: &mut Model, to: Node, bound: Option<Terms>, label: String| {
        let r = m.boolean(format!("r_{label}_{net}"));
        if let Some(bound) = bound {
            let mut t: Terms = vec![(r, 1)];
            t.extend(bound.into_iter().map(|(i, k)| (i, -k)));
            m.le("root_cap", t, 0);
        }
        arcs.push(Arc { from: Node::Root, to, var: r, ohms: 0 });
    };
    if rail {
        let k = if net == "VGND" { 0 } else { BIT_TRACKS - 1 };
        for j in 0..ROWS {
            root_arc(m, Node::At(Plane::M1, (k, j)), None, v_name((k, j)));
        }
    } else if is_port {
        for v in vertices() {
            if let Some(p) = m.get(&port(v, net)) {
                root_arc(m, Node::At(Plane::M1, v), Some(vec![(p, 1)]), v_name(v));
            }
        }
    } else if let Root::Terminal(at) = root {
        for (v, places) in at {
            root_arc(m, Node::At(Plane::Li, *v), places.clone(), v_name(*v));
        }
    }

    // one parent a vertex
    let mut parents: BTreeMap<Node, Terms> = BTreeMap::new();
    for a in &arcs {
        parents.entry(a.to).or_default().push((a.var, 1));
    }
    for (_, terms) in parents {
        if terms.len() > 1 {
            m.le("one_parent", terms, 1);
        }
    }
    arcs
}

/// One commodity: a unit of flow along the net's arcs from its root to one terminal.
/// Returns the resistance terms of its path.
fn flow(m: &mut Model, name: &str, arcs: &[Arc], sink: &[(Vertex, Option<Terms>)]) -> Vec<(usize, i64)> {
    let mut balance: BTreeMap<Node, Terms> = BTreeMap::new();
    let mut resistance = Vec::new();
    for (i, a) in arcs.iter().enumerate() {
        let f = m.boolean(format!("f_{name}_{i}"));
        m.implies("flow_cap", f, a.var);
        balance.entry(a.from).or_default().push((f, 1));
        balance.entry(a.to).or_default().push((f, -1));
        if a.ohms > 0 {
            resistance.push((f, a.ohms));
        }
    }
    for (v, places) in sink {
        let f = m.boolean(format!("f_{name}_sink_{}", v_name(*v)));
        if let Some(places) = places {
            let mut t: Terms = vec![(f, 1)];
            t.extend(places.iter().map(|(i, k)| (*i, -k)));
            m.le("sink_cap", t, 0);
        }
        balance.entry(Node::At(Plane::Li, *v)).or_default().push((f, 1));
        balance.entry(Node::Sink).or_default().push((f, -1));
    }
    for (node, terms) in balance {
        let value = match node {
            Node::Root => 1,
            Node::Sink => -1,
            Node::At(..) => 0,
        };
        m.eq("conserve", terms, value);
    }
    resistance
}

/// Turn a solution into the cell's layout.
pub fn decode(e: &Emitted, sol: &Solution) -> Result<Layout, String> {
    let m = &e.model;
    let c = &e.spec.circuit;
    let w = BIT_PITCH;
    let h = UNIT;
    let mut l = Layout::new(&c.name, w, h);

    // wells and implants
    l.add(Layer::Nwell, Rect::new(0, BAND_LINE, w, h));
    l.add(Layer::Nsdm, Rect::new(0, 0, w, NSDM_TOP));
    l.add(Layer::Psdm, Rect::new(0, PSDM_BOTTOM, w, h));

    // placed fingers
    let mut at: BTreeMap<(Kind, i64), (&Device, bool)> = BTreeMap::new();
    for d in &c.devices {
        let mut found = None;
        for s in 0..SLOTS {
            for sl in [true, false] {
                if sol.is_set(m, &place(&d.name, s, sl)) {
                    found = Some((s, sl));
                }
            }
        }
        let (s, sl) = found.ok_or_else(|| format!("{}: {} is not placed", c.name, d.name))?;
        at.insert((d.kind, s), (d, sl));
    }

    // diffusion runs and contacts
    for kind in [Kind::Nfet, Kind::Pfet] {
        let mut s = 0;
        while s < SLOTS {
            let Some((d, _)) = at.get(&(kind, s)) else {
                s += 1;
                continue;
            };
            let first = s;
            while at.contains_key(&(kind, s + 1)) {
                s += 1;
            }
            let (lo, hi) = diff_span(kind, d.w);
            let end = LICON_SIZE / 2 + DIFF_ENCL_LICON_ONE;
            l.add(Layer::Diff, Rect::new(track_x(site_track(first)) - end, lo, track_x(site_track(s + 1)) + end, hi));
            let (_, centres) = strip(kind, d.w)?;
            for i in first..=s + 1 {
                for y in &centres {
                    l.add(Layer::Licon, Rect::centred(track_x(site_track(i)), *y, LICON_SIZE, LICON_SIZE));
                }
            }
            s += 1;
        }
    }

    // gates, with one contact in the gap between the bands
    let mut any_gate = false;
    for s in 0..SLOTS {
        let n = at.get(&(Kind::Nfet, s));
        let p = at.get(&(Kind::Pfet, s));
        if n.is_none() && p.is_none() {
            continue;
        }
        any_gate = true;
        let x = track_x(gate_track(s));
        let pad_half_h = LICON_SIZE / 2 + POLY_ENCL_LICON_ONE;
        let mut lo = GATE_Y - pad_half_h;
        let mut hi = GATE_Y + pad_half_h;
        let mut len = 0;
        if let Some((d, _)) = n {
            lo = diff_span(d.kind, d.w).0 - POLY_ENDCAP;
            len = d.l;
        }
        if let Some((d, _)) = p {
            hi = diff_span(d.kind, d.w).1 + POLY_ENDCAP;
            len = len.max(d.l);
        }
        l.add(Layer::Poly, Rect::new(x - len / 2, lo, x + len / 2, hi));
        l.add(Layer::Poly, Rect::centred(x, GATE_Y, LICON_SIZE + 2 * POLY_ENCL_LICON, 2 * pad_half_h));
        l.add(Layer::Licon, Rect::centred(x, GATE_Y, LICON_SIZE, LICON_SIZE));
    }
    if any_gate {
        let half = LICON_SIZE / 2 + NPC_ENCL_PLICON;
        l.add(Layer::Npc, Rect::new(0, GATE_Y - half, w, GATE_Y + half));
    }

    // li1 and met1
    let xy = |v: Vertex| (track_x(v.0), row_y(v.1));
    let mut pad_size: BTreeMap<Vertex, (i64, i64)> = BTreeMap::new();
    let mcon_pad = (MCON_SIZE + 2 * MET1_ENCL_MCON, MCON_SIZE + 2 * MET1_ENCL_MCON_ONE);
    let port_pad = (VIA1_SIZE + 2 * MET1_ENCL_VIA1, VIA1_SIZE + 2 * MET1_ENCL_VIA1_ONE);
    for v in vertices() {
        for n in &e.nets {
            let (x, y) = xy(v);
            if sol.is_set(m, &occ(Plane::Li, v, n)) {
                let r = Rect::centred(x, y, LI_WIDTH, LI_WIDTH);
                let r = match v.0 {
                    0 => r.union(&Rect::centred(0, y, LI_WIDTH, LI_WIDTH)),
                    k if k == BIT_TRACKS - 1 => r.union(&Rect::centred(w, y, LI_WIDTH, LI_WIDTH)),
                    _ => r,
                };
                l.add(Layer::Li1, r);
            }
            if sol.is_set(m, &occ(Plane::M1, v, n)) {
                l.add(Layer::Met1, Rect::centred(x, y, MET1_WIDTH, MET1_WIDTH));
            }
            if sol.is_set(m, &mcon(v, n)) {
                let cx = match v.0 {
                    0 => 0,
                    k if k == BIT_TRACKS - 1 => w,
                    _ => x,
                };
                l.add(Layer::Mcon, Rect::centred(cx, y, MCON_SIZE, MCON_SIZE));
                if cx == x {
                    l.add(Layer::Met1, Rect::centred(x, y, mcon_pad.0, mcon_pad.1));
                    let s = pad_size.entry(v).or_insert(mcon_pad);
                    *s = (s.0.max(mcon_pad.0), s.1.max(mcon_pad.1));
                }
            }
            if sol.is_set(m, &port(v, n)) {
                let r = Rect::centred(x, y, port_pad.0, port_pad.1);
                l.add(Layer::Met1, r);
                l.pin(n, LabelLayer::Met1, r);
                pad_size.insert(v, port_pad);
            }
        }
    }
    for (a, b) in edges() {
        for n in &e.nets {
            for plane in [Plane::Li, Plane::M1] {
                if !sol.is_set(m, &wire(plane, a, b, n)) {
                    continue;
                }
                let (ax, ay) = xy(a);
                let (bx, by) = xy(b);
                let width = if plane == Plane::Li { LI_WIDTH } else { MET1_WIDTH };
                let mut r = Rect::new(ax - width / 2, ay - width / 2, bx + width / 2, by + width / 2);

                // two pads joined by a wire are filled between, so no notch is left
                if plane == Plane::M1 {
                    if let (Some(pa), Some(pb)) = (pad_size.get(&a), pad_size.get(&b)) {
                        if ay == by {
                            let half = pa.1.min(pb.1) / 2;
                            r = Rect::new(ax, ay - half, bx, ay + half);
                        } else {
                            let half = pa.0.min(pb.0) / 2;
                            r = Rect::new(ax - half, ay, ax + half, by);
                        }
                    }
                }
                l.add(if plane == Plane::Li { Layer::Li1 } else { Layer::Met1 }, r);
            }
        }
    }

    // rails and body labels
    let half_rail = RAIL_WIDTH / 2;
    for (x, name) in [(0, "VGND"), (w, "VPWR")] {
        let rail = Rect::new(x - half_rail, 0, x + half_rail, h);
        l.add(Layer::Met1, rail);
        l.pin(name, LabelLayer::Met1, rail);
    }
    l.pin("VPB", LabelLayer::Nwell, Rect::new(0, BAND_LINE, w, h));
    l.pin("VNB", LabelLayer::Pwell, Rect::new(0, 0, w, BAND_LINE));

    // every signal port must have come out
    for p in c.ports.iter().filter(|p| matches!(p.direction, Direction::Input | Direction::Output)) {
        if !l.pins.iter().any(|q| q.name == p.name) {
            return Err(format!("{}: the solution places no pad for port {}", c.name, p.name));
        }
    }
    l.normalise();
    Ok(l)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn strips_hold_licons_inside_their_rows() {
        let (rows, centres) = strip(Kind::Nfet, 700).unwrap();
        assert_eq!(rows, vec![0, 1, 2]);
        assert_eq!(centres.len(), 2);
        let (rows, centres) = strip(Kind::Pfet, 840).unwrap();
        assert_eq!(rows, vec![5, 6, 7]);
        assert_eq!(centres.len(), 2);
        let (rows, centres) = strip(Kind::Nfet, 420).unwrap();
        assert_eq!(rows, vec![1, 2]);
        assert_eq!(centres.len(), 1);
        for kind in [Kind::Nfet, Kind::Pfet] {
            for w in (420..=max_width(kind)).step_by(5) {
                let (rows, centres) = strip(kind, w).unwrap();
                let (lo, hi) = diff_span(kind, w);
                let li_lo = row_y(rows[0]) - LI_WIDTH / 2;
                let li_hi = row_y(*rows.last().unwrap()) + LI_WIDTH / 2;
                for y in centres {
                    assert!(y - LICON_SIZE / 2 >= lo + DIFF_ENCL_LICON, "{kind:?} {w}");
                    assert!(y + LICON_SIZE / 2 <= hi - DIFF_ENCL_LICON, "{kind:?} {w}");
                    assert!(y - LICON_SIZE / 2 - LI_ENCL_LICON_ONE >= li_lo, "{kind:?} {w}");
                    assert!(y + LICON_SIZE / 2 + LI_ENCL_LICON_ONE <= li_hi, "{kind:?} {w}");
                    assert_eq!(y % GRID, 0);
                }
            }
        }
    }

    #[test]
    fn widths_keep_the_poly_end_caps_apart() {
        assert_eq!(max_width(Kind::Nfet), 725);
        assert_eq!(max_width(Kind::Pfet), 870);
        let (lo, _) = diff_span(Kind::Nfet, max_width(Kind::Nfet));
        assert!(2 * (lo - POLY_ENDCAP) >= POLY_SPACE);
    }

    #[test]
    fn gate_contact_keeps_clear_of_both_bands() {
        assert!(GATE_Y - LICON_SIZE / 2 - NDIFF_TOP_MAX >= PLICON_TO_DIFF);
        assert!(PDIFF_BOTTOM_MIN - (GATE_Y + LICON_SIZE / 2) >= PLICON_TO_PDIFF);
        let npc_half = LICON_SIZE / 2 + NPC_ENCL_PLICON;
        assert!(GATE_Y - npc_half - (NDIFF_TOP_MAX - DIFF_ENCL_LICON) >= DLICON_TO_NPC);
        assert!(2 * npc_half >= NPC_WIDTH);
    }
}
