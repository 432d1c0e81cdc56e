// Tiling check

use crate::cells::CELLS;
use crate::geom::{um, Layer, Rect};
use crate::template::{
    row_y, track_x, BAND_LINE, BIT_PITCH, EDGE_GROUP_REACH, MET1_PITCH, MET2_PITCH, NSDM_TOP, PSDM_BOTTOM,
    TAP_WIDTH, UNIT, UNIT_ROWS,
};
use crate::writers::lef::Class;
use gds21::{GdsElement, GdsLibrary};
use lef21::{LefGeometry, LefLibrary, LefShape};
use rust_decimal::prelude::ToPrimitive;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

const READ_LAYERS: [Layer; 7] = [
    Layer::Nwell,
    Layer::Nsdm,
    Layer::Psdm,
    Layer::Diff,
    Layer::Tap,
    Layer::Licon,
    Layer::Boundary,
];
const WELL_LAYERS: [Layer; 3] = [Layer::Nwell, Layer::Nsdm, Layer::Psdm];
const BODY_PINS: [&str; 2] = ["VPB", "VNB"];
const RAIL_PINS: [&str; 2] = ["VPWR", "VGND"];

/// What the check reads of one cell's LEF and GDS, in nanometres from the cell's lower-left corner.
#[derive(Clone, Debug)]
pub struct CellView {
    pub name: String,
    pub tap: bool,
    pub size: (i64, i64),
    pub boundary: Rect,
    pub layers: BTreeMap<Layer, Vec<Rect>>,
    pub ports: Vec<(String, Vec<Rect>)>,
    pub rails: Vec<(String, Rect)>,
}

impl CellView {
    fn shapes(&self, layer: Layer) -> &[Rect] {
        self.layers.get(&layer).map(|v| v.as_slice()).unwrap_or(&[])
    }

    fn units(&self) -> i64 {
        self.size.1 / UNIT
    }
}

pub use crate::tile::{ArrayRecord, Instance};

fn nm(value: &rust_decimal::Decimal) -> Result<i64, String> {
    let scaled = value * rust_decimal::Decimal::from(1000);
    if scaled.fract() != rust_decimal::Decimal::ZERO {
        return Err(format!("coordinate {value} is off the 1 nm grid"));
    }
    scaled.to_i64().ok_or_else(|| format!("coordinate {value} out of range"))
}

fn point(x2: i64, y2: i64) -> String {
    format!("({}, {}) um", half_um(x2), half_um(y2))
}

/// Format a doubled nanometre coordinate, so that half-nanometre centres print exactly.
fn half_um(doubled: i64) -> String {
    if doubled % 2 == 0 {
        return um(doubled / 2);
    }
    let tenths = (doubled * 5).abs();
    let sign = if doubled < 0 { "-" } else { "" };
    let fraction = format!("{:04}", tenths % 10_000);
    format!("{sign}{}.{}", tenths / 10_000, fraction.trim_end_matches('0'))
}

fn span(a: i64, b: i64) -> String {
    format!("{} to {} um", um(a), um(b))
}

fn rect_of(points: &[(i64, i64)]) -> Option<Rect> {
    let xs: BTreeSet<i64> = points.iter().map(|p| p.0).collect();
    let ys: BTreeSet<i64> = points.iter().map(|p| p.1).collect();
    if xs.len() != 2 || ys.len() != 2 {
        return None;
    }
    let corners: BTreeSet<(i64, i64)> = points.iter().copied().collect();
    let axis_aligned = points.windows(2).all(|w| w[0].0 == w[1].0 || w[0].1 == w[1].1);
    if corners.len() != 4 || !axis_aligned {
        return None;
    }
    let (x0, x1) = (*xs.first()?, *xs.last()?);
    let (y0, y1) = (*ys.first()?, *ys.last()?);
    Some(Rect::new(x0, y0, x1, y1))
}

/// Read the cell's one struct: its boundary and every shape that a rule needs.
pub fn read_gds(path: &Path, cell: &str) -> Result<(Rect, BTreeMap<Layer, Vec<Rect>>), String> {
    let library = GdsLibrary::load(path).map_err(|e| format!("{}: cannot read GDS: {e:?}", path.display()))?;
    if (library.units.db_unit() - 1e-9).abs() > 1e-15 {
        return Err(format!("{}: database unit {} m, not 1 nm", path.display(), library.units.db_unit()));
    }
    if library.structs.len() != 1 || library.structs[0].name != cell {
        let names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
        return Err(format!("{}: holds structs {names:?}, not {cell} alone", path.display()));
    }
    let mut layers: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    for element in &library.structs[0].elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                let Some(layer) = READ_LAYERS.iter().copied().find(|l| l.gds() == (b.layer, b.datatype)) else {
                    continue;
                };
                let points: Vec<(i64, i64)> = b.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
                let rect = rect_of(&points).ok_or_else(|| {
                    format!("{}: a shape on {}/{} is not a rectangle: {points:?}", path.display(), b.layer, b.datatype)
                })?;
                layers.entry(layer).or_default().push(rect);
            }
            GdsElement::GdsTextElem(_) => {}
            other => {
                return Err(format!(
                    "{}: holds an element that the check does not read: {other:?}",
                    path.display()
                ))
            }
        }
    }
    let boundary = match layers.remove(&Layer::Boundary).unwrap_or_default().as_slice() {
        [one] => *one,
        found => return Err(format!("{}: {} boundary shapes on 235/4, not one", path.display(), found.len())),
    };
    Ok((boundary, layers))
}

type Pins = (Vec<(String, Vec<Rect>)>, Vec<(String, Rect)>);

/// Read SIZE, the met1 pads of every signal pin and the met1 rails of VPWR and VGND.
pub fn read_lef(path: &Path, cell: &str) -> Result<((i64, i64), Pins), String> {
    let library = LefLibrary::open(path).map_err(|e| format!("{}: cannot read LEF: {e:?}", path.display()))?;
    let found = library
        .macros
        .iter()
        .find(|m| m.name == cell)
        .ok_or_else(|| format!("{}: no MACRO {cell}", path.display()))?;
    let (width, height) = found.size.as_ref().ok_or_else(|| format!("{}: {cell} has no SIZE", path.display()))?;
    let size = (nm(width)?, nm(height)?);
    let mut ports = Vec::new();
    let mut rails = Vec::new();
    for pin in &found.pins {
        if BODY_PINS.contains(&pin.name.as_str()) {
            continue;
        }
        let mut rects = Vec::new();
        for port in &pin.ports {
            for layer in port.layers.iter().filter(|l| l.layer_name == "met1") {
                for geometry in &layer.geometries {
                    match geometry {
                        LefGeometry::Shape(LefShape::Rect(a, b)) => {
                            rects.push(Rect::new(nm(&a.x)?, nm(&a.y)?, nm(&b.x)?, nm(&b.y)?))
                        }
                        _ => return Err(format!("{}: pin {} holds a met1 shape that is not a RECT", path.display(), pin.name)),
                    }
                }
            }
        }
        if rects.is_empty() {
            return Err(format!("{}: pin {} has no met1 shape", path.display(), pin.name));
        }
        if RAIL_PINS.contains(&pin.name.as_str()) {
            rails.extend(rects.into_iter().map(|r| (pin.name.clone(), r)));
        } else {
            ports.push((pin.name.clone(), rects));
        }
    }
    for supply in RAIL_PINS {
        if !rails.iter().any(|(n, _)| n == supply) {
            return Err(format!("{}: no {supply} pin", path.display()));
        }
    }
    Ok((size, (ports, rails)))
}

/// Read both views of one cell of the build folder.
pub fn read_cell(out: &Path, cell: &str, tap: bool) -> Result<CellView, String> {
    let lef = out.join("lef").join(format!("{cell}.lef"));
    let gds = out.join("gds").join(format!("{cell}.gds"));
    let (size, (ports, rails)) = read_lef(&lef, cell)?;
    let (boundary, layers) = read_gds(&gds, cell)?;
    Ok(CellView {
        name: cell.to_string(),
        tap,
        size,
        boundary,
        layers,
        ports,
        rails,
    })
}

/// Band lines of a stack of `units` units, unit 0 with substrate at the bottom and odd units mirrored.
fn band_lines(offset: i64, units: i64) -> Vec<i64> {
    (0..units).map(|u| if u % 2 == 0 { u * UNIT + offset } else { (u + 1) * UNIT - offset }).collect()
}

/// Legal y lines of a well or implant layer: unit borders, and band lines or implant gap edges.
fn legal_lines(layer: Layer, units: i64) -> BTreeSet<i64> {
    let mut lines: BTreeSet<i64> = (0..=units).map(|u| u * UNIT).collect();
    let offsets: &[i64] = if layer == Layer::Nwell { &[BAND_LINE] } else { &[NSDM_TOP, PSDM_BOTTOM] };
    for &offset in offsets {
        lines.extend(band_lines(offset, units));
    }
    lines
}

fn layer_label(layer: Layer) -> String {
    let (number, datatype) = layer.gds();
    let name = match layer {
        Layer::Nwell => "nwell",
        Layer::Nsdm => "nsdm",
        Layer::Psdm => "psdm",
        _ => "layer",
    };
    format!("{name} ({number}/{datatype})")
}

/// The via1 sites of a cell: each signal pad's doubled centre with its net.
fn sites(view: &CellView) -> Vec<(String, i64, i64)> {
    let mut out = Vec::new();
    for (net, pads) in &view.ports {
        for pad in pads {
            out.push((net.clone(), pad.x0 + pad.x1, pad.y0 + pad.y1));
        }
    }
    out
}

/// Via1 site rule on doubled coordinates: closer than 2 tracks in x and 2 rows in y.
fn too_close(a: (i64, i64), b: (i64, i64)) -> bool {
    (a.0 - b.0).abs() < 4 * MET1_PITCH && (a.1 - b.1).abs() < 4 * MET2_PITCH
}

/// The rail net on a cell's left or right edge: the VPWR or VGND met1 pin centred on it.
fn edge_net(view: &CellView, right: bool) -> Result<&str, String> {
    let edge = if right { 2 * view.size.0 } else { 0 };
    let nets: BTreeSet<&str> =
        view.rails.iter().filter(|(_, r)| r.x0 + r.x1 == edge).map(|(n, _)| n.as_str()).collect();
    let side = if right { "right" } else { "left" };
    match nets.len() {
        1 => Ok(nets.into_iter().next().unwrap_or_default()),
        0 => Err(format!("no VPWR or VGND met1 pin lies on its {side} edge")),
        _ => Err(format!("both VPWR and VGND met1 pins lie on its {side} edge")),
    }
}

/// Check one cell's views against rules 1 to 4 and the edge rails that rule 6 needs.
pub fn check_cell(view: &CellView) -> Vec<String> {
    let mut faults = Vec::new();
    let cell = &view.name;
    let (width, height) = view.size;
    let units = view.units();

    // rule 1: pad centres on tracks and rows
    let tracks = width / MET1_PITCH;
    for (net, pads) in &view.ports {
        for pad in pads {
            let (x2, y2) = (pad.x0 + pad.x1, pad.y0 + pad.y1);
            let on_track = (1..=tracks - 2).any(|k| 2 * track_x(k) == x2);
            let row = (0..units * UNIT_ROWS).find(|&j| 2 * row_y(j) == y2);
            if !on_track || row.is_none() {
                faults.push(format!(
                    "{cell}: rule 1 port grid: {net} pad centre {} lies off the met1 tracks 1 to {} or the met2 rows",
                    point(x2, y2),
                    tracks - 2
                ));
            } else if let Some(j) = row.filter(|j| j % UNIT_ROWS == 0 || j % UNIT_ROWS == UNIT_ROWS - 1) {
                faults.push(format!(
                    "{cell}: rule 1 port grid: {net} pad centre {} lies on row {j}, beside a unit edge",
                    point(x2, y2)
                ));
            }
        }
    }

    // rule 2: via1 sites of different nets
    let found = sites(view);
    for (i, a) in found.iter().enumerate() {
        for b in &found[i + 1..] {
            if a.0 != b.0 && too_close((a.1, a.2), (b.1, b.2)) {
                faults.push(format!(
                    "{cell}: rule 2 via1 site: {} at {} and {} at {} lie closer than 2 met1 tracks in x and 2 met2 rows in y",
                    a.0,
                    point(a.1, a.2),
                    b.0,
                    point(b.1, b.2)
                ));
            }
        }
    }

    // rule 3: size, SIZE and boundary
    let pitch = if view.tap { TAP_WIDTH } else { BIT_PITCH };
    if width != pitch {
        faults.push(format!("{cell}: rule 3 size: width {} um is not the pitch of {} um", um(width), um(pitch)));
    }
    if height <= 0 || height % UNIT != 0 || (view.tap && height != UNIT) {
        let what = if view.tap { "one unit" } else { "a whole number of units" };
        faults.push(format!("{cell}: rule 3 size: height {} um is not {what} of {} um", um(height), um(UNIT)));
    }
    let b = view.boundary;
    if (b.x0, b.y0, b.x1, b.y1) != (0, 0, width, height) {
        faults.push(format!(
            "{cell}: rule 3 size: LEF SIZE {} by {} um differs from the GDS boundary (235/4) from {} to {}",
            um(width),
            um(height),
            point(2 * b.x0, 2 * b.y0),
            point(2 * b.x1, 2 * b.y1)
        ));
    }

    // rule 4: well and implant edges
    for layer in WELL_LAYERS {
        let shapes = view.shapes(layer);
        if shapes.is_empty() {
            faults.push(format!("{cell}: rule 4 well edges: no {} shape in the GDS", layer_label(layer)));
        }
        let lines = legal_lines(layer, units);
        for r in shapes {
            for x in [r.x0, r.x1] {
                if x != 0 && x != width {
                    faults.push(format!(
                        "{cell}: rule 4 well edges: {} edge at x = {} um (y {}) is not a cell border",
                        layer_label(layer),
                        um(x),
                        span(r.y0, r.y1)
                    ));
                }
            }
            for y in [r.y0, r.y1] {
                if !lines.contains(&y) {
                    faults.push(format!(
                        "{cell}: rule 4 well edges: {} edge at y = {} um (x {}) lies off the unit borders and {}",
                        layer_label(layer),
                        um(y),
                        span(r.x0, r.x1),
                        if layer == Layer::Nwell { "band lines" } else { "implant gap edges" }
                    ));
                }
            }
        }
    }

    // rule 6: a rail on each edge
    for right in [false, true] {
        if let Err(e) = edge_net(view, right) {
            faults.push(format!("{cell}: rule 6 rail parity: {e}"));
        }
    }
    faults
}

/// An instance with its cell, placed in the array.
struct Placed<'a> {
    instance: &'a Instance,
    view: &'a CellView,
    frame: Rect,
}

impl Placed<'_> {
    fn place(&self, r: &Rect) -> Rect {
        let (width, height) = self.view.size;
        let (mut x0, mut x1, mut y0, mut y1) = (r.x0, r.x1, r.y0, r.y1);
        if self.instance.mirror_x {
            (x0, x1) = (width - r.x1, width - r.x0);
        }
        if self.instance.mirror_y {
            (y0, y1) = (height - r.y1, height - r.y0);
        }
        Rect::new(x0, y0, x1, y1).shift(self.frame.x0, self.frame.y0)
    }

    fn shapes(&self, layer: Layer) -> Vec<Rect> {
        self.view.shapes(layer).iter().map(|r| self.place(r)).collect()
    }

    /// Rail nets at the left and right edge of the placed box.
    fn edge_nets(&self) -> Result<(&str, &str), String> {
        let left = edge_net(self.view, false)?;
        let right = edge_net(self.view, true)?;
        Ok(if self.instance.mirror_x { (right, left) } else { (left, right) })
    }
}

fn overlap(a0: i64, a1: i64, b0: i64, b1: i64) -> i64 {
    a1.min(b1) - a0.max(b0)
}

/// Squared distance from a point to the nearest point of a rectangle.
fn distance2(x: i64, y: i64, r: &Rect) -> i64 {
    let dx = (r.x0 - x).max(x - r.x1).max(0);
    let dy = (r.y0 - y).max(y - r.y1).max(0);
    dx * dx + dy * dy
}

/// Reach from a tap contact to a diffusion, taken at the diffusion's farthest corner, squared.
pub fn reach2(diffusion: &Rect, contact: &Rect) -> i64 {
    let corners = [
        (diffusion.x0, diffusion.y0),
        (diffusion.x1, diffusion.y0),
        (diffusion.x0, diffusion.y1),
        (diffusion.x1, diffusion.y1),
    ];
    corners.iter().map(|&(x, y)| distance2(x, y, contact)).max().unwrap_or(0)
}

/// The nearest of the contacts to a diffusion, as an index and a squared reach.
pub fn nearest_contact(diffusion: &Rect, contacts: &[Rect]) -> Option<(usize, i64)> {
    contacts.iter().map(|c| reach2(diffusion, c)).enumerate().min_by_key(|&(_, d)| d)
}

fn root_um(square: i64) -> String {
    um((square as f64).sqrt().round() as i64)
}

fn inside(x2: i64, y2: i64, shapes: &[Rect]) -> bool {
    shapes.iter().any(|r| 2 * r.x0 <= x2 && x2 <= 2 * r.x1 && 2 * r.y0 <= y2 && y2 <= 2 * r.y1)
}

/// Check one array record against rules 2 and 4 to 7, with every instance placed by the record.
pub fn check_array(record: &ArrayRecord, cells: &BTreeMap<String, CellView>) -> Vec<String> {
    let mut faults = Vec::new();
    let array = &record.name;

    // place the instances
    if record.instances.is_empty() {
        return vec![format!("{array}: record: no instances")];
    }
    if record.units < 1 || record.height_nm != record.units * UNIT {
        faults.push(format!(
            "{array}: record: height {} um is not {} units of {} um",
            um(record.height_nm),
            record.units,
            um(UNIT)
        ));
    }
    let mut placed = Vec::new();
    let mut names = BTreeSet::new();
    for instance in &record.instances {
        if !names.insert(instance.name.as_str()) {
            faults.push(format!("{array}: record: instance name {} is used twice", instance.name));
        }
        let Some(view) = cells.get(&instance.cell) else {
            faults.push(format!(
                "{array}: record: instance {} uses cell {}, which has no readable views in the library, so the array rules cannot run",
                instance.name, instance.cell
            ));
            continue;
        };
        let frame = Rect::new(instance.x_nm, instance.y_nm, instance.x_nm + view.size.0, instance.y_nm + view.size.1);
        if frame.x0 < 0 || frame.y0 < 0 || frame.x1 > record.width_nm || frame.y1 > record.height_nm {
            faults.push(format!(
                "{array}: record: {} ({}) from {} to {} reaches past the array's {} by {} um",
                instance.name,
                instance.cell,
                point(2 * frame.x0, 2 * frame.y0),
                point(2 * frame.x1, 2 * frame.y1),
                um(record.width_nm),
                um(record.height_nm)
            ));
        }
        if instance.y_nm != instance.unit * UNIT || instance.units != view.units() {
            faults.push(format!(
                "{array}: record: {} at y = {} um is given unit {} and {} units, but its cell is {} units tall",
                instance.name,
                um(instance.y_nm),
                instance.unit,
                instance.units,
                view.units()
            ));
        }
        placed.push(Placed { instance, view, frame });
    }
    if placed.len() != record.instances.len() {
        return faults;
    }
    for (i, a) in placed.iter().enumerate() {
        for b in &placed[i + 1..] {
            let (fa, fb) = (a.frame, b.frame);
            if overlap(fa.x0, fa.x1, fb.x0, fb.x1) > 0 && overlap(fa.y0, fa.y1, fb.y0, fb.y1) > 0 {
                faults.push(format!("{array}: record: {} and {} overlap", a.instance.name, b.instance.name));
            }
        }
    }

    // rule 5: band parity
    for p in &placed {
        if p.view.units() % 2 == 0 && p.instance.unit % 2 != 0 {
            faults.push(format!(
                "{array}: rule 5 band parity: {} ({}, {} units) starts on odd unit {} at y = {} um",
                p.instance.name,
                p.view.name,
                p.view.units(),
                p.instance.unit,
                um(p.frame.y0)
            ));
        }
    }

    // rule 4: placed well and implant edges on the array's lines
    for p in &placed {
        for layer in WELL_LAYERS {
            let lines = legal_lines(layer, record.units);
            for r in p.shapes(layer) {
                for y in [r.y0, r.y1] {
                    if !lines.contains(&y) {
                        faults.push(format!(
                            "{array}: rule 4 well edges: {} ({}) places a {} edge at y = {} um (x {}), off the array's unit borders and {}",
                            p.instance.name,
                            p.view.name,
                            layer_label(layer),
                            um(y),
                            span(r.x0, r.x1),
                            if layer == Layer::Nwell { "band lines" } else { "implant gap edges" }
                        ));
                    }
                }
            }
        }
    }

    // rule 6: rail nets across every abutment
    for (i, a) in placed.iter().enumerate() {
        for b in &placed[i + 1..] {
            let (Ok(nets_a), Ok(nets_b)) = (a.edge_nets(), b.edge_nets()) else {
                faults.push(format!(
                    "{array}: rule 6 rail parity: {} or {} has no single rail on an edge",
                    a.instance.name, b.instance.name
                ));
                continue;
            };
            let (fa, fb) = (a.frame, b.frame);
            let rails_a = [(fa.x0, nets_a.0), (fa.x1, nets_a.1)];
            let rails_b = [(fb.x0, nets_b.0), (fb.x1, nets_b.1)];
            let side_by_side = (fa.x1 == fb.x0 || fb.x1 == fa.x0) && overlap(fa.y0, fa.y1, fb.y0, fb.y1) > 0;
            let stacked = (fa.y1 == fb.y0 || fb.y1 == fa.y0) && overlap(fa.x0, fa.x1, fb.x0, fb.x1) > 0;
            if !side_by_side && !stacked {
                continue;
            }
            for (xa, net_a) in rails_a {
                for (xb, net_b) in rails_b {
                    if xa == xb && net_a != net_b {
                        let place = if side_by_side {
                            format!("y {}", span(fa.y0.max(fb.y0), fa.y1.min(fb.y1)))
                        } else {
                            format!("y = {} um", um(if fa.y1 == fb.y0 { fa.y1 } else { fb.y1 }))
                        };
                        faults.push(format!(
                            "{array}: rule 6 rail parity: {} brings {net_a} and {} brings {net_b} to the rail at x = {} um, {place}",
                            a.instance.name,
                            b.instance.name,
                            um(xa)
                        ));
                    }
                }
            }
        }
    }

    // rule 2: via1 sites of neighbouring instances
    let placed_sites: Vec<Vec<(String, i64, i64)>> = placed
        .iter()
        .map(|p| {
            p.view
                .ports
                .iter()
                .flat_map(|(net, pads)| pads.iter().map(move |pad| (net.clone(), p.place(pad))))
                .map(|(net, r)| (net, r.x0 + r.x1, r.y0 + r.y1))
                .collect()
        })
        .collect();
    for (i, a) in placed.iter().enumerate() {
        for (j, b) in placed.iter().enumerate().skip(i + 1) {
            let (fa, fb) = (a.frame, b.frame);
            if overlap(fa.x0, fa.x1, fb.x0, fb.x1) < 0 || overlap(fa.y0, fa.y1, fb.y0, fb.y1) < 0 {
                continue;
            }
            for sa in &placed_sites[i] {
                for sb in &placed_sites[j] {
                    if too_close((sa.1, sa.2), (sb.1, sb.2)) {
                        faults.push(format!(
                            "{array}: rule 2 via1 site: {}/{} at {} and {}/{} at {} lie closer than 2 met1 tracks in x and 2 met2 rows in y",
                            a.instance.name,
                            sa.0,
                            point(sa.1, sa.2),
                            b.instance.name,
                            sb.0,
                            point(sb.1, sb.2)
                        ));
                    }
                }
            }
        }
    }

    // rule 7: tap reach within each band
    let nwell: Vec<Rect> = placed.iter().flat_map(|p| p.shapes(Layer::Nwell)).collect();
    let lines = band_lines(BAND_LINE, record.units);
    let band_of = |y2: i64| lines.iter().filter(|&&l| 2 * l <= y2).count();
    let mut contacts: BTreeMap<(usize, bool), Vec<Rect>> = BTreeMap::new();
    for p in &placed {
        let taps = p.view.shapes(Layer::Tap);
        for licon in p.view.shapes(Layer::Licon) {
            if !taps.iter().any(|t| t.x0 <= licon.x0 && t.y0 <= licon.y0 && licon.x1 <= t.x1 && licon.y1 <= t.y1) {
                continue;
            }
            let r = p.place(licon);
            let (x2, y2) = (r.x0 + r.x1, r.y0 + r.y1);
            contacts.entry((band_of(y2), inside(x2, y2, &nwell))).or_default().push(r);
        }
    }
    for p in &placed {
        for diffusion in p.shapes(Layer::Diff) {
            let (x2, y2) = (diffusion.x0 + diffusion.x1, diffusion.y0 + diffusion.y1);
            let in_nwell = inside(x2, y2, &nwell);
            let kind = if in_nwell { "n-tap" } else { "p-tap" };
            let band = band_of(y2);
            let place = format!("{} ({}) diffusion from {} to {}", p.instance.name, p.view.name, point(2 * diffusion.x0, 2 * diffusion.y0), point(2 * diffusion.x1, 2 * diffusion.y1));
            let own = contacts.get(&(band, in_nwell)).map(|v| v.as_slice()).unwrap_or(&[]);
            match nearest_contact(&diffusion, own) {
                None => faults.push(format!("{array}: rule 7 tap reach: {place} has no {kind} contact in its band")),
                Some((k, d2)) if d2 > EDGE_GROUP_REACH * EDGE_GROUP_REACH => {
                    let c = own[k];
                    faults.push(format!(
                        "{array}: rule 7 tap reach: {place} lies {} um from its nearest {kind} contact at {}, over {} um",
                        root_um(d2),
                        point(c.x0 + c.x1, c.y0 + c.y1),
                        um(EDGE_GROUP_REACH)
                    ));
                }
                Some(_) => {}
            }
        }
    }
    faults
}

/// Read one array record, refusing a garbled file or one whose name differs from its file's.
pub fn read_array(path: &Path) -> Result<ArrayRecord, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let record: ArrayRecord =
        serde_json::from_str(&text).map_err(|e| format!("{}: cannot parse the array record: {e}", path.display()))?;
    let stem = path.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_default();
    if record.name != stem {
        return Err(format!("{}: record names array {}, not {stem}", path.display(), record.name));
    }
    Ok(record)
}

/// Check every library cell and every array record under a build folder.
pub fn run(out: &Path) -> Result<(), String> {
    let mut faults = Vec::new();

    // cells
    let mut views = BTreeMap::new();
    for def in CELLS {
        match read_cell(out, def.name, def.class == Class::WellTap) {
            Ok(view) => {
                let found = check_cell(&view);
                println!("check: cell {}: {}", def.name, if found.is_empty() { "pass" } else { "FAIL" });
                faults.extend(found);
                views.insert(def.name.to_string(), view);
            }
            Err(e) => {
                println!("check: cell {}: FAIL, views unreadable", def.name);
                faults.push(format!("{}: views: {e}", def.name));
            }
        }
    }

    // arrays
    let folder = out.join("array");
    let mut records: Vec<_> = match std::fs::read_dir(&folder) {
        Ok(entries) => entries
            .flatten()
            .map(|e| e.path())
            .filter(|p| p.extension().is_some_and(|x| x == "json"))
            .collect(),
        Err(e) => {
            faults.push(format!("{}: cannot read the array folder: {e}", folder.display()));
            Vec::new()
        }
    };
    records.sort();
    if records.is_empty() && folder.is_dir() {
        faults.push(format!("{}: no array record, so the array rules cannot run", folder.display()));
    }
    for path in &records {
        match read_array(path) {
            Ok(record) => {
                let found = check_array(&record, &views);
                println!(
                    "check: array {} ({} instances): {}",
                    record.name,
                    record.instances.len(),
                    if found.is_empty() { "pass" } else { "FAIL" }
                );
                faults.extend(found);
            }
            Err(e) => {
                println!("check: array {}: FAIL, record unreadable", path.display());
                faults.push(e);
            }
        }
    }

    if faults.is_empty() {
        println!("check: {} cells and {} arrays pass", views.len(), records.len());
        Ok(())
    } else {
        let count = if faults.len() == 1 { "1 fault".to_string() } else { format!("{} faults", faults.len()) };
        Err(format!("tiling check failed with {count}:\n{}", faults.join("\n")))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn view(name: &str, tap: bool, width: i64, rails: &[(&str, i64)], extra: &[(Layer, Rect)]) -> CellView {
        let mut layers: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        layers.insert(Layer::Nwell, vec![Rect::new(0, BAND_LINE, width, UNIT)]);
        layers.insert(Layer::Nsdm, vec![Rect::new(0, 0, width, NSDM_TOP)]);
        layers.insert(Layer::Psdm, vec![Rect::new(0, PSDM_BOTTOM, width, UNIT)]);
        for (layer, r) in extra {
            layers.entry(*layer).or_default().push(*r);
        }
        CellView {
            name: name.into(),
            tap,
            size: (width, UNIT),
            boundary: Rect::new(0, 0, width, UNIT),
            layers,
            ports: Vec::new(),
            rails: rails.iter().map(|&(n, x)| (n.to_string(), Rect::new(x - 240, 0, x + 240, UNIT))).collect(),
        }
    }

    /// A tap slice with one p-tap contact, and a logic cell with one n-diffusion level with it.
    fn library() -> BTreeMap<String, CellView> {
        let tap = view(
            "tap",
            true,
            TAP_WIDTH,
            &[("VGND", 0), ("VPWR", 680), ("VGND", TAP_WIDTH)],
            &[(Layer::Tap, Rect::new(135, 705, 1225, 985)), (Layer::Licon, Rect::new(595, 765, 765, 935))],
        );
        let logic = view("logic", false, BIT_PITCH, &[("VGND", 0), ("VPWR", BIT_PITCH)], &[(Layer::Diff, Rect::new(1000, 765, 2000, 935))]);
        assert!(check_cell(&tap).is_empty() && check_cell(&logic).is_empty());
        [tap, logic].into_iter().map(|v| (v.name.clone(), v)).collect()
    }

    fn instance(name: &str, cell: &str, x: i64, y: i64, mirror_x: bool) -> Instance {
        Instance {
            name: name.into(),
            cell: cell.into(),
            x_nm: x,
            y_nm: y,
            mirror_x,
            mirror_y: y / UNIT % 2 == 1,
            unit: y / UNIT,
            units: 1,
            column: 0,
        }
    }

    fn record(width: i64, units: i64, instances: Vec<Instance>) -> ArrayRecord {
        ArrayRecord { name: "probe".into(), width_nm: width, height_nm: units * UNIT, units, instances }
    }

    #[test]
    fn reach_just_past_the_limit_fails() {
        let cells = library();

        // the far corner lies 1.235 um right of the placed cell's left edge, past the contact
        for (x, fails) in [(13_265, false), (13_270, true)] {
            let array = record(x + BIT_PITCH, 1, vec![instance("t", "tap", 0, 0, false), instance("c", "logic", x, 0, false)]);
            let faults = check_array(&array, &cells);
            assert_eq!(faults.iter().any(|f| f.contains("rule 7") && f.contains("14.505 um")), fails, "{faults:?}");
            assert_eq!(faults.len(), usize::from(fails), "{faults:?}");
        }
    }

    #[test]
    fn nearest_contact_in_either_order() {
        let diffusion = Rect::new(5000, 0, 6000, 100);
        let near = Rect::new(7000, 0, 7100, 100);
        let far = Rect::new(0, 0, 100, 100);
        assert_eq!(nearest_contact(&diffusion, &[near, far]), Some((0, 2000 * 2000)));
        assert_eq!(nearest_contact(&diffusion, &[far, near]), Some((1, 2000 * 2000)));
        assert_eq!(reach2(&diffusion, &far), 5900 * 5900);
        assert_eq!(nearest_contact(&diffusion, &[]), None);
    }

    #[test]
    fn stacked_cells_with_crossed_rails_fail() {
        let cells = library();
        let straight = record(BIT_PITCH, 2, vec![instance("a", "logic", 0, 0, false), instance("b", "logic", 0, UNIT, false)]);
        assert!(check_array(&straight, &cells).iter().all(|f| !f.contains("rule 6")));
        let crossed = record(BIT_PITCH, 2, vec![instance("a", "logic", 0, 0, false), instance("b", "logic", 0, UNIT, true)]);
        let faults: Vec<_> = check_array(&crossed, &cells).into_iter().filter(|f| f.contains("rule 6")).collect();
        assert_eq!(faults.len(), 2, "{faults:?}");
        assert!(faults[0].contains("a brings VGND and b brings VPWR to the rail at x = 0 um, y = 2.72 um"), "{faults:?}");
    }

    #[test]
    fn crossed_outline_is_not_a_rectangle() {
        assert_eq!(rect_of(&[(0, 0), (10, 0), (10, 5), (0, 5), (0, 0)]), Some(Rect::new(0, 0, 10, 5)));
        assert_eq!(rect_of(&[(0, 0), (10, 5), (10, 0), (0, 5), (0, 0)]), None);
        assert_eq!(rect_of(&[(0, 0), (10, 0), (10, 5), (5, 5), (5, 8), (0, 8)]), None);
    }

    #[test]
    fn half_nanometre_centres_print_exactly() {
        assert_eq!(half_um(5110), "2.555");
        assert_eq!(half_um(5111), "2.5555");
        assert_eq!(half_um(-5), "-0.0025");
        assert_eq!(legal_lines(Layer::Nwell, 2).into_iter().collect::<Vec<_>>(), [0, 1300, 2720, 4140, 5440]);
    }

    #[test]
    fn garbled_record_fails() {
        let path = std::env::temp_dir().join(format!("switchslice-tilecheck-unit-{}.json", std::process::id()));
        std::fs::write(&path, "{\"name\": ").unwrap();
        let error = read_array(&path).unwrap_err();
        std::fs::remove_file(&path).unwrap();
        assert!(error.contains("cannot parse the array record"), "{error}");
        assert!(read_array(&path).unwrap_err().contains("cannot read"));
    }
}
