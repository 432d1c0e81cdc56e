// LEF size and rail check

use crate::geom::um;
use crate::template::{MET1_PITCH, RAIL_WIDTH, UNIT};
use gds21::{GdsElement, GdsLibrary};
use lef21::{LefGeometry, LefLibrary, LefShape};
use rust_decimal::prelude::ToPrimitive;
use std::path::Path;

/// One rectangle in nanometres: x0, y0, x1, y1.
type Box4 = (i64, i64, i64, i64);

fn nm(d: &rust_decimal::Decimal) -> Result<i64, String> {
    let v = (d * rust_decimal::Decimal::from(1000)).round();
    v.to_i64().ok_or_else(|| format!("coordinate {d} out of range"))
}

/// What the check reads of one cell's LEF.
#[derive(Debug)]
pub struct Abstract {
    pub size: (i64, i64),
    pub rails: Vec<(String, Vec<Box4>)>,
}

pub fn read_lef(path: &Path, cell: &str) -> Result<Abstract, String> {
    let lib = LefLibrary::open(path).map_err(|e| format!("{}: cannot read LEF: {e:?}", path.display()))?;
    let mac = lib
        .macros
        .iter()
        .find(|m| m.name == cell)
        .ok_or_else(|| format!("{}: no MACRO {cell}", path.display()))?;
    let (w, h) = mac.size.as_ref().ok_or_else(|| format!("{}: {cell} has no SIZE", path.display()))?;
    let mut rails = Vec::new();
    for pin in &mac.pins {
        if pin.name != "VPWR" && pin.name != "VGND" {
            continue;
        }
        let mut rects = Vec::new();
        for port in &pin.ports {
            for layer in port.layers.iter().filter(|l| l.layer_name == "met1") {
                for g in &layer.geometries {
                    if let LefGeometry::Shape(LefShape::Rect(a, b)) = g {
                        rects.push((nm(&a.x)?, nm(&a.y)?, nm(&b.x)?, nm(&b.y)?));
                    }
                }
            }
        }
        rails.push((pin.name.clone(), rects));
    }
    Ok(Abstract {
        size: (nm(w)?, nm(h)?),
        rails,
    })
}

/// The cell boundary (235/4) of a cell's GDS.
pub fn read_boundary(path: &Path, cell: &str) -> Result<Box4, String> {
    let lib = GdsLibrary::load(path).map_err(|e| format!("{}: cannot read GDS: {e:?}", path.display()))?;
    let s = lib
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| format!("{}: no cell {cell}", path.display()))?;
    let mut found = None;
    for e in &s.elems {
        if let GdsElement::GdsBoundary(b) = e {
            if (b.layer, b.datatype) == (235, 4) {
                let xs = b.xy.iter().map(|p| p.x as i64);
                let ys = b.xy.iter().map(|p| p.y as i64);
                let r = (xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap());
                if found.replace(r).is_some() {
                    return Err(format!("{}: {cell} has more than one boundary", path.display()));
                }
            }
        }
    }
    found.ok_or_else(|| format!("{}: {cell} has no boundary on 235/4", path.display()))
}

/// Check one cell: SIZE equals the boundary, whole pitches and units, and each supply has a met1
/// rail along the bit over the whole height, centred on a column edge or the tap's centre line.
pub fn check(cell: &str, abs: &Abstract, boundary: Box4) -> Vec<String> {
    let mut faults = Vec::new();
    let (w, h) = abs.size;
    let (x0, y0, x1, y1) = boundary;
    if (x0, y0) != (0, 0) || (x1 - x0, y1 - y0) != (w, h) {
        faults.push(format!(
            "{cell}: LEF SIZE {} by {} differs from the layout boundary {} by {} at ({}, {})",
            um(w),
            um(h),
            um(x1 - x0),
            um(y1 - y0),
            um(x0),
            um(y0)
        ));
    }
    if w <= 0 || w % MET1_PITCH != 0 {
        faults.push(format!("{cell}: width {} um is not a whole number of 0.34 um pitches", um(w)));
    }
    if h <= 0 || h % UNIT != 0 {
        faults.push(format!("{cell}: height {} um is not a whole number of 2.72 um units", um(h)));
    }
    for supply in ["VPWR", "VGND"] {
        let rects = abs.rails.iter().find(|(n, _)| n == supply).map(|(_, r)| r.as_slice()).unwrap_or(&[]);
        let along = rects.iter().any(|&(a, b, c, d)| {
            let centre = (a + c) / 2;
            let on_line = centre == 0 || centre == w || 2 * centre == w;
            c - a == RAIL_WIDTH && b <= 0 && d >= h && on_line
        });
        if !along {
            faults.push(format!(
                "{cell}: {supply} has no met1 rail 0.48 um wide along the bit over the whole height, centred on an edge or the centre line"
            ));
        }
    }
    faults
}

/// Check every named cell's LEF and GDS under a build folder.
pub fn check_build(build: &Path, cells: &[&str]) -> Result<(), String> {
    let mut faults = Vec::new();
    for cell in cells {
        let lef = build.join("lef").join(format!("{cell}.lef"));
        let gds = build.join("gds").join(format!("{cell}.gds"));
        match (read_lef(&lef, cell), read_boundary(&gds, cell)) {
            (Ok(abs), Ok(b)) => {
                let found = check(cell, &abs, b);
                println!("check-lef: {cell}: {}", if found.is_empty() { "pass" } else { "FAIL" });
                faults.extend(found);
            }
            (Err(e), _) | (_, Err(e)) => faults.push(e),
        }
    }
    if faults.is_empty() {
        Ok(())
    } else {
        Err(faults.join("\n"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lefcheck").join(name)
    }

    fn good() -> Abstract {
        Abstract {
            size: (4080, 2720),
            rails: vec![
                ("VGND".into(), vec![(-240, 0, 240, 2720)]),
                ("VPWR".into(), vec![(3840, 0, 4320, 2720)]),
            ],
        }
    }

    #[test]
    fn clean_cell_passes() {
        assert!(check("c", &good(), (0, 0, 4080, 2720)).is_empty());
    }

    #[test]
    fn size_just_off_the_boundary_fails() {
        let f = check("c", &good(), (0, 0, 4085, 2720));
        assert!(f.iter().any(|s| s.contains("differs from the layout boundary")), "{f:?}");
        let f = check("c", &good(), (0, 0, 4080, 2715));
        assert!(f.iter().any(|s| s.contains("differs")), "{f:?}");
    }

    #[test]
    fn off_pitch_width_and_height_fail() {
        let mut a = good();
        a.size = (4085, 2720);
        let f = check("c", &a, (0, 0, 4085, 2720));
        assert!(f.iter().any(|s| s.contains("0.34 um pitches")), "{f:?}");
        a.size = (4080, 2725);
        let f = check("c", &a, (0, 0, 4080, 2725));
        assert!(f.iter().any(|s| s.contains("2.72 um units")), "{f:?}");
    }

    #[test]
    fn short_or_missing_rail_fails() {
        let mut a = good();
        a.rails[1].1[0].3 = 2715;
        assert!(check("c", &a, (0, 0, 4080, 2720)).iter().any(|s| s.contains("VPWR")));
        let mut a = good();
        a.rails.remove(0);
        assert!(check("c", &a, (0, 0, 4080, 2720)).iter().any(|s| s.contains("VGND")));
        let mut a = good();
        a.rails[0].1[0] = (-235, 0, 245, 2720);
        assert!(check("c", &a, (0, 0, 4080, 2720)).iter().any(|s| s.contains("VGND")));
    }

    #[test]
    fn reads_files_and_refuses_bad_ones() {
        let abs = read_lef(&case("clean.lef"), "probe").unwrap();
        assert_eq!(abs.size, (4080, 2720));
        assert!(check("probe", &abs, (0, 0, 4080, 2720)).is_empty());
        assert!(read_lef(&case("garbled.lef"), "probe").unwrap_err().contains("cannot read LEF"));
        assert!(read_lef(&case("missing.lef"), "probe").unwrap_err().contains("cannot read LEF"));
        assert!(read_lef(&case("clean.lef"), "other").unwrap_err().contains("no MACRO other"));
        assert!(read_boundary(&case("missing.gds"), "probe").unwrap_err().contains("cannot read GDS"));
    }
}
