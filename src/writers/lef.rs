// LEF view

use crate::circuit::{Direction, Port};
use crate::geom::{Layer, LabelLayer, Layout, Rect};
use lef21::{
    LefCoreClassType, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};
use rust_decimal::Decimal;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Class {
    Core,
    WellTap,
    Block,
}

fn dec(nm: i64) -> Decimal {
    Decimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(dec(r.x0), dec(r.y0)),
        LefPoint::new(dec(r.x1), dec(r.y1)),
    ))
}

fn layer_name(layer: LabelLayer) -> &'static str {
    match layer {
        LabelLayer::Met1 => "met1",
        LabelLayer::Li1 => "li1",
        LabelLayer::Nwell => "nwell",
        LabelLayer::Pwell => "pwell",
    }
}

fn geometries(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: Vec::new(),
        spacing: None,
        width: None,
        except_pg_net: None,
    }
}

/// The abstract of one cell: pins in port order, every other li1 and met1 shape as obstruction.
pub fn library(layout: &Layout, ports: &[Port], class: Class) -> Result<LefLibrary, String> {
    let mut mac = LefMacro::new(&layout.name);
    mac.class = Some(match class {
        Class::Core => LefMacroClass::Core { tp: None },
        Class::WellTap => LefMacroClass::Core {
            tp: Some(LefCoreClassType::WellTap),
        },
        Class::Block => LefMacroClass::Block { tp: None },
    });
    mac.origin = Some(LefPoint::new(dec(0), dec(0)));
    mac.size = Some((dec(layout.width), dec(layout.height)));
    if class != Class::Block {
        mac.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    }

    // pins
    let mut pinned: Vec<Rect> = Vec::new();
    for port in ports {
        let shapes: Vec<_> = layout.pins.iter().filter(|p| p.name == port.name).collect();
        if shapes.is_empty() {
            return Err(format!("{}: port {} has no pin shape", layout.name, port.name));
        }
        let mut pin = LefPin {
            name: port.name.clone(),
            ..Default::default()
        };
        pin.direction = Some(match port.direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Power | Direction::Ground => LefPinDirection::Inout,
        });
        pin.use_ = Some(match port.direction {
            Direction::Power => LefPinUse::Power,
            Direction::Ground => LefPinUse::Ground,
            _ => LefPinUse::Signal,
        });
        let mut lef_port = LefPort {
            class: None,
            layers: Vec::new(),
        };
        for shape in shapes {
            lef_port.layers.push(geometries(layer_name(shape.layer), &shape.rects));
            if shape.layer == LabelLayer::Met1 {
                pinned.extend(shape.rects.iter().copied());
            }
        }
        pin.ports.push(lef_port);
        mac.pins.push(pin);
    }

    // obstructions: li1 whole, met1 not under a pin
    let li: Vec<Rect> = layout.rects(Layer::Li1).to_vec();
    let m1: Vec<Rect> = layout
        .rects(Layer::Met1)
        .iter()
        .filter(|r| !pinned.iter().any(|p| p.x0 <= r.x0 && p.y0 <= r.y0 && p.x1 >= r.x1 && p.y1 >= r.y1))
        .copied()
        .collect();
    if !li.is_empty() {
        mac.obs.push(geometries("li1", &li));
    }
    if !m1.is_empty() {
        mac.obs.push(geometries("met1", &m1));
    }

    let mut lib = LefLibrary::new();
    lib.version = Some(Decimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.macros.push(mac);
    Ok(lib)
}

pub fn write(layout: &Layout, ports: &[Port], class: Class) -> Result<String, String> {
    let lib = library(layout, ports, class)?;
    let text = lib
        .to_string()
        .map_err(|e| format!("{}: cannot write LEF: {e:?}", layout.name))?;

    // lef21 0.2 ends the MACRO line with a semicolon, which LEF readers (lef21's own among them) refuse
    let mut out = format!("# {} abstract, written by the switchslice crate from its layout\n", layout.name);
    for line in text.lines() {
        let line = line.trim_end();
        let line = match line.strip_prefix("MACRO ") {
            Some(rest) => format!("MACRO {}", rest.trim_end_matches(';').trim_end()),
            None => line.to_string(),
        };
        out.push_str(&line);
        out.push('\n');
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_back_size_and_pins() {
        let mut layout = Layout::new("lef_probe", 4080, 2720);
        layout.add(Layer::Met1, Rect::new(440, 900, 580, 1600));
        layout.add(Layer::Li1, Rect::new(425, 425, 595, 1615));
        layout.pin("A", LabelLayer::Met1, Rect::new(380, 1030, 640, 1350));
        layout.pin("VGND", LabelLayer::Met1, Rect::new(-240, 0, 240, 2720));
        let ports = vec![
            Port { name: "A".into(), direction: Direction::Input },
            Port { name: "VGND".into(), direction: Direction::Ground },
        ];
        let text = write(&layout, &ports, Class::Core).unwrap();
        assert!(text.starts_with("# lef_probe abstract, written by the switchslice crate"));
        let path = std::env::temp_dir().join(format!("switchslice-lef-{}.lef", std::process::id()));
        std::fs::write(&path, &text).unwrap();
        let back = LefLibrary::open(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        let mac = &back.macros[0];
        assert_eq!(mac.name, "lef_probe");
        assert_eq!(mac.size, Some((Decimal::new(408, 2), Decimal::new(272, 2))));
        let names: Vec<_> = mac.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["A", "VGND"]);
        assert_eq!(mac.obs.len(), 2);
    }

    #[test]
    fn a_port_without_shape_fails() {
        let layout = Layout::new("lef_probe", 4080, 2720);
        let ports = vec![Port { name: "Y".into(), direction: Direction::Output }];
        assert!(write(&layout, &ports, Class::Core).unwrap_err().contains("port Y has no pin shape"));
    }
}
