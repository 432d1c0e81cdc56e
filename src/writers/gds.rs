// GDS view

use crate::geom::{Layer, Layout};
use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

fn boundary(layer: (i16, i16), r: &crate::geom::Rect) -> GdsElement {
    let p = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![p(r.x0, r.y0), p(r.x1, r.y0), p(r.x1, r.y1), p(r.x0, r.y1), p(r.x0, r.y0)],
        ..Default::default()
    })
}

/// Build the GDS library of one cell, in 1 nm database units, with fixed dates so rebuilds are equal.
pub fn library(layout: &Layout) -> GdsLibrary {
    let epoch = NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    let dates = GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    };
    let mut cell = GdsStruct::new(&layout.name);
    cell.dates = dates.clone();

    // shapes
    for layer in Layer::ALL {
        for r in layout.rects(layer) {
            cell.elems.push(boundary(layer.gds(), r));
        }
    }

    // pins: a pin shape and a text label at its centre
    for pin in &layout.pins {
        let (text, pin_layer) = pin.layer.gds();
        for r in &pin.rects {
            cell.elems.push(boundary(pin_layer, r));
        }
        let r = &pin.rects[0];
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: text.0,
            texttype: text.1,
            xy: GdsPoint::new(((r.x0 + r.x1) / 2) as i32, ((r.y0 + r.y1) / 2) as i32),
            ..Default::default()
        }));
    }

    let mut lib = GdsLibrary::new(&layout.name);
    lib.dates = dates;
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(cell);
    lib
}

pub fn write(layout: &Layout, path: &std::path::Path) -> Result<(), String> {
    library(layout)
        .save(path)
        .map_err(|e| format!("{}: cannot write GDS: {e:?}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::{LabelLayer, Rect};

    #[test]
    fn reads_back_with_kit_layer_numbers() {
        let mut layout = Layout::new("gds_probe", 4080, 2720);
        for (i, layer) in Layer::ALL.iter().enumerate() {
            layout.add(*layer, Rect::new(0, 10 * i as i64, 100, 10 * i as i64 + 5));
        }
        layout.pin("A", LabelLayer::Met1, Rect::new(380, 1030, 640, 1350));
        let dir = std::env::temp_dir().join(format!("switchslice-gds-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("probe.gds");
        write(&layout, &path).unwrap();
        let back = GdsLibrary::load(&path).unwrap();
        let mut seen = std::collections::BTreeSet::new();
        let mut texts = Vec::new();
        for e in &back.structs[0].elems {
            match e {
                GdsElement::GdsBoundary(b) => {
                    seen.insert((b.layer, b.datatype));
                }
                GdsElement::GdsTextElem(t) => texts.push((t.string.clone(), t.layer, t.texttype)),
                _ => {}
            }
        }
        for layer in Layer::ALL {
            assert!(seen.contains(&layer.gds()), "{layer:?} missing");
        }
        assert!(seen.contains(&(68, 16)));
        assert_eq!(texts, vec![("A".to_string(), 68, 5)]);
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
