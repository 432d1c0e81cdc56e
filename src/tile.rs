// Array tiler

use crate::circuit::Direction;
use crate::template::{BIT_PITCH, TAP_WIDTH, UNIT};
use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// via1, its met1 and met2 landings, and the met2 line that joins the columns.
const VIA1: i64 = 150;
const MET2_PAD_X: i64 = 320;
const MET2_PAD_Y: i64 = 260;
const MET2_WIDTH: i64 = 140;

const MET1_LABEL: (i16, i16) = (68, 5);
const MET1_PIN: (i16, i16) = (68, 16);
const VIA1_LAYER: (i16, i16) = (68, 44);
const MET2: (i16, i16) = (69, 20);
const MET2_LABEL: (i16, i16) = (69, 5);
const MET2_PIN: (i16, i16) = (69, 16);
const BOUNDARY: (i16, i16) = (235, 4);

/// An array of bit columns between two tap columns: each column stacks the same cells, odd
/// columns are mirrored in x, and the named ports are joined across the columns on met2.
pub struct ArrayPlan {
    pub name: &'static str,
    pub bits: i64,
    /// (cell, first unit), bottom up
    pub stack: &'static [(&'static str, i64)],
    /// (cell, port) joined across every column
    pub joined: &'static [(&'static str, &'static str)],
    /// Cells of even height that odd columns place rotated by 180 degrees (mirrored in x and y),
    /// so that a chain's two ports meet on one met2 row in every pair of neighbouring columns.
    pub rotated: &'static [&'static str],
    /// (cell, output, input): the output of column i joined to the input of column i + 1 on met2;
    /// the input of column 0 and the output of the last column stay ports of their columns.
    pub chained: &'static [(&'static str, &'static str, &'static str)],
}

pub const ARRAYS: &[ArrayPlan] = &[ArrayPlan {
    name: "array4",
    bits: 4,
    stack: &[("booth_sel_1", 0), ("inv_2", 3), ("mux2p_1", 4), ("xor2x_1", 6), ("fa_1", 8)],
    joined: &[
        ("booth_sel_1", "NEG"),
        ("booth_sel_1", "NEGB"),
        ("booth_sel_1", "ONE"),
        ("booth_sel_1", "TWO"),
        ("booth_sel_1", "ZERO"),
        ("mux2p_1", "S"),
    ],
    rotated: &["fa_1"],
    chained: &[("fa_1", "CO", "CI")],
}];

/// One placed instance of an array record: the lower-left corner of its box, and mirrors applied
/// inside the box.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub x_nm: i64,
    pub y_nm: i64,
    pub mirror_x: bool,
    pub mirror_y: bool,
    pub unit: i64,
    pub units: i64,
    pub column: i64,
}

/// The placement record of an array, which the tiler writes to `array/NAME.json` and the tiling
/// check reads.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArrayRecord {
    pub name: String,
    pub width_nm: i64,
    pub height_nm: i64,
    pub units: i64,
    pub instances: Vec<Instance>,
}

/// A port pad of a cell, from its LEF: net and rectangle in the cell's own frame.
#[derive(Clone, Debug)]
struct Pad {
    port: String,
    rect: [i64; 4],
}

struct CellView {
    width: i64,
    height: i64,
    gds: GdsStruct,
    pads: Vec<Pad>,
    rails: Vec<Pad>,
    ports: Vec<(String, Direction)>,
}

fn dates() -> GdsDateTimes {
    let epoch = NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: epoch, accessed: epoch }
}

fn boundary(layer: (i16, i16), r: [i64; 4]) -> GdsElement {
    let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![p(r[0], r[1]), p(r[2], r[1]), p(r[2], r[3]), p(r[0], r[3]), p(r[0], r[1])],
        ..Default::default()
    })
}

/// A via1 on a port pad centred at (x, y), with its met2 landing.
fn landing(x: i64, y: i64) -> [GdsElement; 2] {
    [
        boundary(VIA1_LAYER, [x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2]),
        boundary(MET2, [x - MET2_PAD_X / 2, y - MET2_PAD_Y / 2, x + MET2_PAD_X / 2, y + MET2_PAD_Y / 2]),
    ]
}

fn text(layer: (i16, i16), name: &str, x: i64, y: i64) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem { string: name.into(), layer: layer.0, texttype: layer.1, xy: GdsPoint::new(x as i32, y as i32), ..Default::default() })
}

fn load(cell: &str, views: &Path) -> Result<CellView, String> {
    let def = crate::cells::find(cell)?;
    let circuit = (def.circuit)();
    let gds_path = views.join("gds").join(format!("{cell}.gds"));
    let library = GdsLibrary::load(&gds_path).map_err(|e| format!("{cell}: cannot read {}: {e:?}", gds_path.display()))?;
    let gds = library.structs.into_iter().find(|s| s.name == cell).ok_or(format!("{cell}: {} holds no struct {cell}", gds_path.display()))?;
    let lef_path = views.join("lef").join(format!("{cell}.lef"));
    let ((width, height), (signals, supplies)) = crate::tilecheck::read_lef(&lef_path, cell)?;
    let mut pads = Vec::new();
    for port in circuit.ports.iter().filter(|p| matches!(p.direction, Direction::Input | Direction::Output)) {
        let (_, rects) = signals.iter().find(|(name, _)| *name == port.name).ok_or(format!("{cell}: the LEF has no pin {}", port.name))?;
        pads.extend(rects.iter().map(|r| Pad { port: port.name.clone(), rect: [r.x0, r.y0, r.x1, r.y1] }));
    }
    let rails = supplies.iter().map(|(name, r)| Pad { port: name.clone(), rect: [r.x0, r.y0, r.x1, r.y1] }).collect();
    let ports = circuit.ports.iter().map(|p| (p.name.clone(), p.direction)).collect();
    Ok(CellView { width, height, gds, pads, rails, ports })
}

/// A rectangle of a cell's frame placed as an instance.
fn place(r: [i64; 4], i: &Instance, width: i64, height: i64) -> [i64; 4] {
    let (mut x0, mut x1) = (r[0], r[2]);
    let (mut y0, mut y1) = (r[1], r[3]);
    if i.mirror_x {
        (x0, x1) = (width - x1, width - x0);
    }
    if i.mirror_y {
        (y0, y1) = (height - y1, height - y0);
    }
    [x0 + i.x_nm, y0 + i.y_nm, x1 + i.x_nm, y1 + i.y_nm]
}

fn sref(i: &Instance, width: i64, height: i64) -> GdsElement {
    let (dx, dy, reflected, angle) = match (i.mirror_x, i.mirror_y) {
        (false, false) => (0, 0, false, None),
        (false, true) => (0, height, true, None),
        (true, false) => (width, 0, true, Some(180.0)),
        (true, true) => (width, height, false, Some(180.0)),
    };
    GdsElement::GdsStructRef(GdsStructRef {
        name: i.cell.clone(),
        xy: GdsPoint::new((i.x_nm + dx) as i32, (i.y_nm + dy) as i32),
        strans: if reflected || angle.is_some() {
            Some(GdsStrans { reflected, angle, ..Default::default() })
        } else {
            None
        },
        ..Default::default()
    })
}

/// Mirrors of a cell `height` units tall starting on unit `first` in a column: odd columns are
/// mirrored in x, a cell of odd height on an odd unit is mirrored in y, and a rotated cell is also
/// mirrored in y in odd columns, which keeps its bands only when its height is even.
fn orientation(height: i64, first: i64, column: i64, rotated: bool) -> Result<(bool, bool), String> {
    if rotated && height % 2 == 1 {
        return Err(format!("{height} units tall, and only a cell of even height keeps its bands when rotated"));
    }
    Ok((column % 2 == 1, (height % 2 == 1 && first % 2 == 1) || (rotated && column % 2 == 1)))
}

/// The inner net of a chain that a cell's port in one column joins: the output of column i and
/// the input of column i + 1 are one net, named after the output; the chain's two ends are ports.
fn chain_net(plan: &ArrayPlan, cell: &str, port: &str, column: i64) -> Option<String> {
    plan.chained.iter().find_map(|&(c, output, input)| {
        if c != cell {
            None
        } else if port == output && column + 1 < plan.bits {
            Some(column_port(cell, output, column))
        } else if port == input && column > 0 {
            Some(column_port(cell, output, column - 1))
        } else {
            None
        }
    })
}

/// Array port name of a cell's port in one column.
fn column_port(cell: &str, port: &str, column: i64) -> String {
    format!("{cell}_{port}_{column}")
}

/// Build one array's views into `out`: GDS, LEF (CLASS BLOCK), SPICE instance netlist, structural
/// Verilog and the placement record that the tiling check reads.
pub fn tile(plan: &ArrayPlan, out: &Path) -> Result<(), String> {
    let mut views: BTreeMap<String, CellView> = BTreeMap::new();
    for name in std::iter::once("tapslice").chain(plan.stack.iter().map(|(c, _)| *c)) {
        views.insert(name.to_string(), load(name, out)?);
    }
    let tap = &views["tapslice"];
    if tap.width != TAP_WIDTH || tap.height != UNIT {
        return Err(format!("{}: the tap slice is {} by {} nm, not one tap width by one unit", plan.name, tap.width, tap.height));
    }

    // place the stack of each column and a tap column each side
    let units = plan.stack.iter().map(|(c, u)| u + views[*c].height / UNIT).max().unwrap_or(0);
    let mut instances = Vec::new();
    for (column, x) in [(-1, 0), (plan.bits, TAP_WIDTH + plan.bits * BIT_PITCH)] {
        for unit in 0..units {
            instances.push(Instance {
                name: format!("x_tap{}_{unit}", if column < 0 { "l" } else { "r" }),
                cell: "tapslice".into(),
                x_nm: x,
                y_nm: unit * UNIT,
                mirror_x: false,
                mirror_y: unit % 2 == 1,
                unit,
                units: 1,
                column,
            });
        }
    }
    let mut used = vec![false; units as usize];
    for &(cell, first) in plan.stack {
        let height = views[cell].height / UNIT;
        if views[cell].height % UNIT != 0 || views[cell].width != BIT_PITCH {
            return Err(format!("{}: {cell} is not one bit pitch by whole units", plan.name));
        }
        if height % 2 == 0 && first % 2 == 1 {
            return Err(format!("{}: {cell} is {height} units tall and would start on odd unit {first}", plan.name));
        }
        for u in first..first + height {
            if std::mem::replace(&mut used[u as usize], true) {
                return Err(format!("{}: {cell} overlaps another cell at unit {u}", plan.name));
            }
        }
        let rotated = plan.rotated.contains(&cell);
        for column in 0..plan.bits {
            let (mirror_x, mirror_y) = orientation(height, first, column, rotated).map_err(|e| format!("{}: {cell}: {e}", plan.name))?;
            instances.push(Instance {
                name: format!("x_c{column}_{cell}"),
                cell: cell.into(),
                x_nm: TAP_WIDTH + column * BIT_PITCH,
                y_nm: first * UNIT,
                mirror_x,
                mirror_y,
                unit: first,
                units: height,
                column,
            });
        }
    }
    if let Some(u) = used.iter().position(|u| !u) {
        return Err(format!("{}: unit {u} of its columns holds no cell", plan.name));
    }
    let width = 2 * TAP_WIDTH + plan.bits * BIT_PITCH;
    let height = units * UNIT;

    // top struct: instances, joined lines, labels
    let mut top = GdsStruct::new(plan.name);
    top.dates = dates();
    top.elems.push(boundary(BOUNDARY, [0, 0, width, height]));
    for i in &instances {
        top.elems.push(sref(i, views[&i.cell].width, views[&i.cell].height));
    }
    let mut lef_pins: Vec<(String, &'static str, Direction, Vec<[i64; 4]>)> = Vec::new();
    for &(cell, port) in plan.joined {
        let view = &views[cell];
        let mut pads: Vec<[i64; 4]> = Vec::new();
        for i in instances.iter().filter(|i| i.cell == cell) {
            for p in view.pads.iter().filter(|p| p.port == port) {
                pads.push(place(p.rect, i, view.width, view.height));
            }
        }
        if pads.len() != plan.bits as usize {
            return Err(format!("{}: {cell} has no single pad for {port}", plan.name));
        }
        let y = (pads[0][1] + pads[0][3]) / 2;
        if pads.iter().any(|p| (p[1] + p[3]) / 2 != y) {
            return Err(format!("{}: the pads of {cell} {port} do not share a met2 row", plan.name));
        }
        let xs: Vec<i64> = pads.iter().map(|p| (p[0] + p[2]) / 2).collect();
        let (left, right) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        let line = [left - MET2_PAD_X / 2, y - MET2_WIDTH / 2, right + MET2_PAD_X / 2, y + MET2_WIDTH / 2];
        top.elems.push(boundary(MET2, line));
        for &x in &xs {
            top.elems.extend(landing(x, y));
        }
        top.elems.push(boundary(MET2_PIN, line));
        top.elems.push(text(MET2_LABEL, port, (left + right) / 2, y));
        let direction = views[cell].ports.iter().find(|(p, _)| p == port).map(|(_, d)| *d).unwrap_or(Direction::Input);
        lef_pins.push((port.to_string(), "met2", direction, vec![line]));
    }

    // each chain joins one column's output pad to the next column's input pad on their shared row
    for &(cell, output, input) in plan.chained {
        let view = views.get(cell).ok_or(format!("{}: the chain names {cell}, which is not in the stack", plan.name))?;
        let pad_of = |port: &str, column: i64| -> Result<[i64; 4], String> {
            let i = instances.iter().find(|i| i.cell == cell && i.column == column).expect("every column holds the cell");
            let pads: Vec<[i64; 4]> = view.pads.iter().filter(|p| p.port == port).map(|p| place(p.rect, i, view.width, view.height)).collect();
            match pads.as_slice() {
                [one] => Ok(*one),
                _ => Err(format!("{}: {cell} has no single pad for {port}", plan.name)),
            }
        };
        for column in 0..plan.bits - 1 {
            let (from, to) = (pad_of(output, column)?, pad_of(input, column + 1)?);
            let y = (from[1] + from[3]) / 2;
            if (to[1] + to[3]) / 2 != y {
                return Err(format!("{}: {cell} {output} of column {column} and {input} of column {} do not share a met2 row", plan.name, column + 1));
            }
            let xs = [(from[0] + from[2]) / 2, (to[0] + to[2]) / 2];
            let (left, right) = (xs[0].min(xs[1]), xs[0].max(xs[1]));
            top.elems.push(boundary(MET2, [left - MET2_PAD_X / 2, y - MET2_WIDTH / 2, right + MET2_PAD_X / 2, y + MET2_WIDTH / 2]));
            for x in xs {
                top.elems.extend(landing(x, y));
            }
        }
    }

    // every other signal pad is a port of its column, and every rail piece a supply
    let mut nets: BTreeMap<String, BTreeMap<String, String>> = BTreeMap::new();
    let mut supply_rects: BTreeMap<&'static str, Vec<[i64; 4]>> = BTreeMap::new();
    for i in &instances {
        let view = &views[&i.cell];
        let mut map = BTreeMap::new();
        for (port, _) in &view.ports {
            let net = match port.as_str() {
                "VPWR" | "VPB" => "VPWR".to_string(),
                "VGND" | "VNB" => "VGND".to_string(),
                p if plan.joined.contains(&(i.cell.as_str(), p)) => p.to_string(),
                p => chain_net(plan, &i.cell, p, i.column).unwrap_or_else(|| column_port(&i.cell, p, i.column)),
            };
            map.insert(port.clone(), net);
        }
        for pad in &view.pads {
            if plan.joined.contains(&(i.cell.as_str(), pad.port.as_str())) || chain_net(plan, &i.cell, &pad.port, i.column).is_some() {
                continue;
            }
            let r = place(pad.rect, i, view.width, view.height);
            let net = column_port(&i.cell, &pad.port, i.column);
            top.elems.push(boundary(MET1_PIN, r));
            top.elems.push(text(MET1_LABEL, &net, (r[0] + r[2]) / 2, (r[1] + r[3]) / 2));
            let direction = view.ports.iter().find(|(p, _)| *p == pad.port).map(|(_, d)| *d).unwrap_or(Direction::Input);
            lef_pins.push((net, "met1", direction, vec![r]));
        }
        for rail in &view.rails {
            let r = place(rail.rect, i, view.width, view.height);
            let clipped = [r[0].max(0), r[1].max(0), r[2].min(width), r[3].min(height)];
            let name = if rail.port == "VPWR" { "VPWR" } else { "VGND" };
            supply_rects.entry(name).or_default().push(clipped);
        }
        nets.insert(i.name.clone(), map);
    }
    for (name, rects) in &supply_rects {
        let mut columns: BTreeMap<i64, [i64; 4]> = BTreeMap::new();
        for r in rects {
            let key = (r[0] + r[2]) / 2;
            let e = columns.entry(key).or_insert(*r);
            *e = [e[0].min(r[0]), e[1].min(r[1]), e[2].max(r[2]), e[3].max(r[3])];
        }
        let pieces: Vec<[i64; 4]> = columns.into_values().collect();
        for r in &pieces {
            top.elems.push(boundary(MET1_PIN, *r));
            top.elems.push(text(MET1_LABEL, name, (r[0] + r[2]) / 2, (r[1] + r[3]) / 2));
        }
        let direction = if *name == "VPWR" { Direction::Power } else { Direction::Ground };
        lef_pins.push((name.to_string(), "met1", direction, pieces));
    }

    // GDS: the cells' own structs and the top
    let mut library = GdsLibrary::new(plan.name);
    library.dates = dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    for (_, view) in &views {
        library.structs.push(view.gds.clone());
    }
    library.structs.push(top);
    for folder in ["gds", "lef", "spice", "verilog", "array"] {
        std::fs::create_dir_all(out.join(folder)).map_err(|e| format!("cannot make {folder}: {e}"))?;
    }
    let gds_path = out.join("gds").join(format!("{}.gds", plan.name));
    library.save(&gds_path).map_err(|e| format!("{}: cannot write GDS: {e:?}", plan.name))?;

    // port list: joined nets, then column ports, then supplies
    let mut ports: Vec<(String, Direction)> = Vec::new();
    for (name, _, direction, _) in &lef_pins {
        if !ports.iter().any(|(p, _)| p == name) {
            ports.push((name.clone(), *direction));
        }
    }
    std::fs::write(out.join("lef").join(format!("{}.lef", plan.name)), lef(plan.name, width, height, &lef_pins)).map_err(|e| e.to_string())?;
    std::fs::write(out.join("spice").join(format!("{}.spice", plan.name)), spice(plan.name, &ports, &instances, &nets, &views)).map_err(|e| e.to_string())?;
    std::fs::write(out.join("verilog").join(format!("{}.v", plan.name)), verilog(plan.name, &ports, &instances, &nets, &views)).map_err(|e| e.to_string())?;
    let record = ArrayRecord { name: plan.name.into(), width_nm: width, height_nm: height, units, instances };
    let json = serde_json::to_string_pretty(&record).map_err(|e| e.to_string())?;
    std::fs::write(out.join("array").join(format!("{}.json", plan.name)), json + "\n").map_err(|e| e.to_string())?;
    println!("switchslice: {}: {} instances, {} by {} um, views written to {}", plan.name, record.instances.len(), width as f64 / 1000.0, height as f64 / 1000.0, out.display());
    Ok(())
}

fn um(v: i64) -> String {
    crate::geom::um(v)
}

fn lef(name: &str, width: i64, height: i64, pins: &[(String, &'static str, Direction, Vec<[i64; 4]>)]) -> String {
    let mut t = format!("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n# {name}, written by switchslice tile\nMACRO {name}\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  SIZE {} BY {} ;\n", um(width), um(height));
    let mut seen: Vec<&str> = Vec::new();
    for (pin, layer, direction, _) in pins {
        if seen.contains(&pin.as_str()) {
            continue;
        }
        seen.push(pin);
        let (dir, usage) = match direction {
            Direction::Input => ("INPUT", "SIGNAL"),
            Direction::Output => ("OUTPUT", "SIGNAL"),
            Direction::Power => ("INOUT", "POWER"),
            Direction::Ground => ("INOUT", "GROUND"),
        };
        t += &format!("  PIN {pin}\n    DIRECTION {dir} ;\n    USE {usage} ;\n    PORT\n      LAYER {layer} ;\n");
        for (_, _, _, rects) in pins.iter().filter(|(p, l, _, _)| p == pin && l == layer) {
            for r in rects {
                t += &format!("        RECT {} {} {} {} ;\n", um(r[0]), um(r[1]), um(r[2]), um(r[3]));
            }
        }
        t += &format!("    END\n  END {pin}\n");
    }
    t += &format!(
        "  OBS\n    LAYER li1 ;\n      RECT 0 0 {w} {h} ;\n    LAYER met1 ;\n      RECT 0 0 {w} {h} ;\n    LAYER met2 ;\n      RECT 0 0 {w} {h} ;\n  END\nEND {name}\n\nEND LIBRARY\n",
        w = um(width),
        h = um(height)
    );
    t
}

fn spice(name: &str, ports: &[(String, Direction)], instances: &[Instance], nets: &BTreeMap<String, BTreeMap<String, String>>, views: &BTreeMap<String, CellView>) -> String {
    let names: Vec<&str> = ports.iter().map(|(p, _)| p.as_str()).collect();
    let mut t = format!("* {name}, the instance netlist written by switchslice tile\n.subckt {name} {}\n", names.join(" "));
    for i in instances {
        let map = &nets[&i.name];
        let args: Vec<&str> = views[&i.cell].ports.iter().map(|(p, _)| map[p].as_str()).collect();
        t += &format!("X{} {} {}\n", i.name.trim_start_matches("x_"), args.join(" "), i.cell);
    }
    t += &format!(".ends {name}\n");
    t
}

fn verilog(name: &str, ports: &[(String, Direction)], instances: &[Instance], nets: &BTreeMap<String, BTreeMap<String, String>>, views: &BTreeMap<String, CellView>) -> String {
    let names: Vec<&str> = ports.iter().map(|(p, _)| p.as_str()).collect();
    let mut t = format!("// {name}, structural, written by switchslice tile\nmodule {name} ({});\n", names.join(", "));
    for (port, direction) in ports {
        let word = match direction {
            Direction::Input => "input",
            Direction::Output => "output",
            _ => "inout",
        };
        t += &format!("  {word} {port};\n");
    }
    t.push('\n');

    // the tap slices carry no logic, so the model leaves them out
    for i in instances.iter().filter(|i| i.cell != "tapslice") {
        let map = &nets[&i.name];
        let args: Vec<String> = views[&i.cell].ports.iter().map(|(p, _)| format!(".{p}({})", map[p])).collect();
        t += &format!("  {} {} ({});\n", i.cell, i.name, args.join(", "));
    }
    t += "endmodule\n";
    t
}

pub fn find(name: &str) -> Result<&'static ArrayPlan, String> {
    ARRAYS.iter().find(|a| a.name == name).ok_or(format!("no array named {name:?}; the library has {}", ARRAYS.iter().map(|a| a.name).collect::<Vec<_>>().join(", ")))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn only_a_cell_of_even_height_is_rotated_in_odd_columns() {
        println!("test: a rotated four-unit cell is mirrored in x and y in odd columns only; a rotated three-unit cell is refused");
        assert_eq!(orientation(4, 8, 0, true), Ok((false, false)));
        assert_eq!(orientation(4, 8, 1, true), Ok((true, true)));
        assert_eq!(orientation(4, 8, 1, false), Ok((true, false)));
        assert_eq!(orientation(1, 3, 2, false), Ok((false, true)));
        assert!(orientation(3, 0, 1, true).is_err());
        assert!(orientation(1, 3, 0, true).is_err());
    }

    #[test]
    fn a_chain_joins_each_output_to_the_next_columns_input() {
        println!("test: CO of column i and CI of column i + 1 are one inner net; CI of column 0 and CO of the last column stay ports");
        let plan = find("array4").unwrap();
        assert_eq!(chain_net(plan, "fa_1", "CO", 0), Some("fa_1_CO_0".into()));
        assert_eq!(chain_net(plan, "fa_1", "CI", 1), Some("fa_1_CO_0".into()));
        assert_eq!(chain_net(plan, "fa_1", "CO", 2), Some("fa_1_CO_2".into()));
        assert_eq!(chain_net(plan, "fa_1", "CI", 3), Some("fa_1_CO_2".into()));
        assert_eq!(chain_net(plan, "fa_1", "CI", 0), None);
        assert_eq!(chain_net(plan, "fa_1", "CO", 3), None);
        assert_eq!(chain_net(plan, "fa_1", "S", 1), None);
        assert_eq!(chain_net(plan, "mux2p_1", "CO", 1), None);
    }

    #[test]
    fn placed_rectangles_follow_each_mirror() {
        println!("test: a pad placed in a mirrored instance lands where the mirror puts it");
        let i = |mx: bool, my: bool| Instance { name: "x".into(), cell: "c".into(), x_nm: 1000, y_nm: 2000, mirror_x: mx, mirror_y: my, unit: 0, units: 1, column: 0 };
        let r = [100, 200, 300, 500];
        assert_eq!(place(r, &i(false, false), 4080, 2720), [1100, 2200, 1300, 2500]);
        assert_eq!(place(r, &i(true, false), 4080, 2720), [1000 + 3780, 2200, 1000 + 3980, 2500]);
        assert_eq!(place(r, &i(false, true), 4080, 2720), [1100, 2000 + 2220, 1300, 2000 + 2520]);
    }
}
