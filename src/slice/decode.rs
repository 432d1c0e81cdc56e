// Slice layout from a solution

use super::emit::{mcon, occ, place, port, wire, Emitted};
use super::grid::{diff_span, gate_track, site_track, strip, Grid, Plane, Vertex, GATE_Y, SLOTS};
use super::units::placement;
use super::SliceSpec;
use crate::circuit::{Circuit, Device, Kind};
use crate::geom::{LabelLayer, Layer, Layout, Rect};
use crate::model::Solution;
use crate::rules::*;
use crate::template::*;
use std::collections::BTreeMap;

/// Turn a solution of a whole-cell model into the cell's layout.
pub fn decode(e: &Emitted, sol: &Solution) -> Result<Layout, String> {
    let m = &e.model;
    let c = &e.spec.circuit;
    let grid = e.grid;
    let mut l = Layout::new(&c.name, BIT_PITCH, grid.height());

    // placed fingers
    let mut at: BTreeMap<(i64, Kind, i64), &Device> = BTreeMap::new();
    for d in &c.devices {
        let found = grid.places().into_iter().filter(|p| sol.is_set(m, &place(&d.name, *p))).collect::<Vec<_>>();
        let [p] = found.as_slice() else {
            return Err(format!("{}: {} is placed {} times", c.name, d.name, found.len()));
        };
        at.insert((p.unit, d.kind, p.slot), d);
    }
    draw_units(&mut l, &grid, &at)?;
    draw_routing(&mut l, e, sol, &|v| v);
    finish(l, c)
}

/// Join the solutions of a cell's unit models into the cell's layout, with the wires of the
/// boundary plan across the inner unit edges.
pub fn decode_units(spec: &SliceSpec, parts: &[(Emitted, Solution)]) -> Result<Layout, String> {
    let c = &spec.circuit;
    let grid = Grid::new(spec.units);
    let mut l = Layout::new(&c.name, BIT_PITCH, grid.height());
    let placed = placement(spec)?;
    let at: BTreeMap<(i64, Kind, i64), &Device> = placed.iter().map(|(d, p)| ((p.unit, d.kind, p.slot), d)).collect();
    draw_units(&mut l, &grid, &at)?;
    if parts.len() as i64 != spec.units {
        return Err(format!("{}: {} unit solutions for {} units", c.name, parts.len(), spec.units));
    }
    for (unit, (e, sol)) in parts.iter().enumerate() {
        let unit = unit as i64;
        draw_routing(&mut l, e, sol, &|v: Vertex| (v.0, grid.row(unit, v.1)));
    }
    for x in &spec.crossings {
        let (a, b) = (x.edge * UNIT_ROWS + UNIT_ROWS - 1, (x.edge + 1) * UNIT_ROWS);
        let (layer, width) = match x.plane {
            Plane::Li => (Layer::Li1, LI_WIDTH),
            Plane::M1 => (Layer::Met1, MET1_WIDTH),
        };
        let xc = track_x(x.track);
        l.add(layer, Rect::new(xc - width / 2, row_y(a) - width / 2, xc + width / 2, row_y(b) + width / 2));
    }
    finish(l, c)
}

/// Wells, implants, diffusion, poly and gate contacts of every unit, each drawn in its own frame.
fn draw_units(l: &mut Layout, grid: &Grid, at: &BTreeMap<(i64, Kind, i64), &Device>) -> Result<(), String> {
    let w = BIT_PITCH;
    for unit in 0..grid.units {
        let mut u = Layout::new("unit", w, UNIT);
        u.add(Layer::Nwell, Rect::new(0, BAND_LINE, w, UNIT));
        u.add(Layer::Nsdm, Rect::new(0, 0, w, NSDM_TOP));
        u.add(Layer::Psdm, Rect::new(0, PSDM_BOTTOM, w, UNIT));
        draw_unit(&mut u, |kind, s| at.get(&(unit, kind, s)).copied())?;
        for (layer, rects) in &u.shapes {
            if *layer == Layer::Boundary {
                continue;
            }
            for r in rects {
                l.add(*layer, grid.place_rect(unit, r));
            }
        }
        let nwell = grid.place_rect(unit, &Rect::new(0, BAND_LINE, w, UNIT));
        let pwell = grid.place_rect(unit, &Rect::new(0, 0, w, BAND_LINE));
        l.pin("VPB", LabelLayer::Nwell, nwell);
        l.pin("VNB", LabelLayer::Pwell, pwell);
    }
    Ok(())
}

/// li1, met1, mcons and port pads of one model's solution, its vertices taken to the cell's rows.
fn draw_routing(l: &mut Layout, e: &Emitted, sol: &Solution, to_cell: &dyn Fn(Vertex) -> Vertex) {
    let m = &e.model;
    let grid = e.grid;
    let w = BIT_PITCH;
    let xy = |v: Vertex| {
        let c = to_cell(v);
        (track_x(c.0), row_y(c.1))
    };
    let mut pad_size: BTreeMap<Vertex, (i64, i64)> = BTreeMap::new();
    let mcon_pad = (MCON_SIZE + 2 * MET1_ENCL_MCON, MCON_SIZE + 2 * MET1_ENCL_MCON_ONE);
    let port_pad = (VIA1_SIZE + 2 * MET1_ENCL_VIA1, VIA1_SIZE + 2 * MET1_ENCL_VIA1_ONE);
    for v in grid.vertices() {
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
    for (a, b) in grid.edges() {
        for n in &e.nets {
            for plane in [Plane::Li, Plane::M1] {
                if !sol.is_set(m, &wire(plane, a, b, n)) {
                    continue;
                }
                let (ax, ay) = xy(a);
                let (bx, by) = xy(b);
                let (ax, bx) = (ax.min(bx), ax.max(bx));
                let (ay, by) = (ay.min(by), ay.max(by));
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
}

/// The rails, and a check that every signal port came out.
fn finish(mut l: Layout, c: &Circuit) -> Result<Layout, String> {
    let half_rail = RAIL_WIDTH / 2;
    let (w, h) = (l.width, l.height);
    for (x, name) in [(0, "VGND"), (w, "VPWR")] {
        let rail = Rect::new(x - half_rail, 0, x + half_rail, h);
        l.add(Layer::Met1, rail);
        l.pin(name, LabelLayer::Met1, rail);
    }
    for p in c.signal_ports() {
        if !l.pins.iter().any(|q| q.name == p.name) {
            return Err(format!("{}: the solution places no pad for port {}", c.name, p.name));
        }
    }
    l.normalise();
    Ok(l)
}

/// Diffusion runs with their contacts, and the gates with one contact in the gap, of one unit.
fn draw_unit<'a>(u: &mut Layout, at: impl Fn(Kind, i64) -> Option<&'a Device>) -> Result<(), String> {
    let w = BIT_PITCH;
    for kind in [Kind::Nfet, Kind::Pfet] {
        let mut s = 0;
        while s < SLOTS {
            let Some(d) = at(kind, s) else {
                s += 1;
                continue;
            };
            let first = s;
            while at(kind, s + 1).is_some() {
                s += 1;
            }
            let (lo, hi) = diff_span(kind, d.w);
            let end = LICON_SIZE / 2 + DIFF_ENCL_LICON_ONE;
            u.add(Layer::Diff, Rect::new(track_x(site_track(first)) - end, lo, track_x(site_track(s + 1)) + end, hi));
            let (_, centres) = strip(kind, d.w)?;
            for i in first..=s + 1 {
                for y in &centres {
                    u.add(Layer::Licon, Rect::centred(track_x(site_track(i)), *y, LICON_SIZE, LICON_SIZE));
                }
            }
            s += 1;
        }
    }
    let mut any_gate = false;
    for s in 0..SLOTS {
        let n = at(Kind::Nfet, s);
        let p = at(Kind::Pfet, s);
        if n.is_none() && p.is_none() {
            continue;
        }
        any_gate = true;
        let x = track_x(gate_track(s));
        let pad_half_h = LICON_SIZE / 2 + POLY_ENCL_LICON_ONE;
        let mut lo = GATE_Y - pad_half_h;
        let mut hi = GATE_Y + pad_half_h;
        let mut len = 0;
        if let Some(d) = n {
            lo = diff_span(d.kind, d.w).0 - POLY_ENDCAP;
            len = d.l;
        }
        if let Some(d) = p {
            hi = diff_span(d.kind, d.w).1 + POLY_ENDCAP;
            len = len.max(d.l);
        }
        u.add(Layer::Poly, Rect::new(x - len / 2, lo, x + len / 2, hi));
        u.add(Layer::Poly, Rect::centred(x, GATE_Y, LICON_SIZE + 2 * POLY_ENCL_LICON, 2 * pad_half_h));
        u.add(Layer::Licon, Rect::centred(x, GATE_Y, LICON_SIZE, LICON_SIZE));
    }
    if any_gate {
        let half = LICON_SIZE / 2 + NPC_ENCL_PLICON;
        u.add(Layer::Npc, Rect::new(0, GATE_Y - half, w, GATE_Y + half));
    }

    for r in lvtn(&at)? {
        u.add(Layer::Lvtn, r);
    }
    Ok(())
}

/// lvtn over each run of neighbouring lvt nfets of a unit, as Magic grows it from their gates and
/// closes the 0.17 um between neighbours; lvt fingers with a slot between lie 0.85 um apart, over
/// lvtn.2.
fn lvtn<'a>(at: &impl Fn(Kind, i64) -> Option<&'a Device>) -> Result<Vec<Rect>, String> {
    let mut out = Vec::new();
    let mut s = 0;
    while s < SLOTS {
        let Some(d) = at(Kind::Nfet, s).filter(|d| d.lvt) else {
            s += 1;
            continue;
        };
        let first = s;
        while let Some(e) = at(Kind::Nfet, s + 1).filter(|e| e.lvt) {
            if (e.w, e.l) != (d.w, d.l) {
                return Err(format!("{} and {}: lvt fingers side by side must be of one size", d.name, e.name));
            }
            s += 1;
        }
        let (lo, hi) = diff_span(Kind::Nfet, d.w);
        let left = track_x(gate_track(first)) - d.l / 2 - LVTN_ENCL_GATE;
        let right = track_x(gate_track(s)) + d.l / 2 + LVTN_ENCL_GATE;
        out.push(Rect::new(left, lo - LVTN_ENCL_GATE, right, hi + LVTN_ENCL_GATE));
        s += 1;
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::Circuit;

    /// The finger of each nfet slot of a unit, and no pfet.
    fn nfets_at<'a>(slots: [Option<&'a Device>; 4]) -> impl Fn(Kind, i64) -> Option<&'a Device> {
        move |kind, s| if kind == Kind::Nfet && (0..SLOTS).contains(&s) { slots[s as usize] } else { None }
    }

    #[test]
    fn lvtn_covers_runs_of_lvt_fingers() {
        println!("test: one lvtn rectangle a run of lvt fingers, and none for standard ones");
        let c = Circuit::new("t")
            .device("MA", Kind::Nfet, ["M", "S", "A"], 520, 150)
            .device("MB", Kind::Nfet, ["M", "T", "B"], 520, 150)
            .device("MC", Kind::Nfet, ["Y", "M", "VGND"], 700, 150)
            .device("MD", Kind::Nfet, ["Y", "M", "VGND"], 700, 150)
            .lvt("MA")
            .lvt("MB");
        let d = |name: &str| c.devices.iter().find(|d| d.name == name).unwrap();

        // MA and MB side by side share one rectangle, 0.18 um past both gates
        let slots = [Some(d("MA")), Some(d("MB")), Some(d("MC")), None];
        let at = nfets_at(slots);
        let rects = lvtn(&at).unwrap();
        assert_eq!(rects.len(), 1);
        let (lo, hi) = diff_span(Kind::Nfet, 520);
        assert_eq!(rects[0], Rect::new(track_x(gate_track(0)) - 75 - 180, lo - 180, track_x(gate_track(1)) + 75 + 180, hi + 180));

        // with a standard finger between them, two rectangles
        let slots = [Some(d("MA")), Some(d("MC")), Some(d("MB")), None];
        let at = nfets_at(slots);
        assert_eq!(lvtn(&at).unwrap().len(), 2);

        // none for standard fingers
        let slots = [Some(d("MC")), Some(d("MD")), None, None];
        let at = nfets_at(slots);
        assert!(lvtn(&at).unwrap().is_empty());
    }

    #[test]
    fn lvt_fingers_of_two_sizes_side_by_side_are_refused() {
        println!("test: lvt fingers of unequal width side by side fail");
        let c = Circuit::new("t")
            .device("MA", Kind::Nfet, ["M", "S", "A"], 520, 150)
            .device("MB", Kind::Nfet, ["M", "T", "B"], 700, 150)
            .lvt("MA")
            .lvt("MB");
        let slots = [Some(&c.devices[0]), Some(&c.devices[1]), None, None];
        let at = nfets_at(slots);
        let error = lvtn(&at).unwrap_err();
        assert!(error.contains("MA and MB"), "{error}");
    }
}
