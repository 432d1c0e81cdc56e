// Layout geometry

use std::collections::BTreeMap;

/// Drawn layers of the kit, with their GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Npc,
    Nsdm,
    Psdm,
    Li1,
    Mcon,
    Met1,
    Boundary,
    Lvtn,
}

/// Label layers: text purpose and pin purpose.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum LabelLayer {
    Met1,
    Li1,
    Nwell,
    Pwell,
}

impl Layer {
    pub const ALL: [Layer; 13] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Npc,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Li1,
        Layer::Mcon,
        Layer::Met1,
        Layer::Boundary,
        Layer::Lvtn,
    ];

    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Boundary => (235, 4),
            Layer::Lvtn => (125, 44),
        }
    }

    /// LEF layer name, for layers that a LEF abstract carries.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li1 => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Nwell => Some("nwell"),
            _ => None,
        }
    }
}

impl LabelLayer {
    /// GDS text layer and pin layer, as the kit's cells use them.
    pub fn gds(self) -> ((i16, i16), (i16, i16)) {
        match self {
            LabelLayer::Met1 => ((68, 5), (68, 16)),
            LabelLayer::Li1 => ((67, 5), (67, 16)),
            LabelLayer::Nwell => ((64, 5), (64, 16)),
            LabelLayer::Pwell => ((64, 59), (122, 16)),
        }
    }
}

/// Axis-aligned rectangle in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// Rectangle of the given size centred on a point.
    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn mirror_x(&self, axis: i64) -> Rect {
        Rect::new(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)
    }

    pub fn mirror_y(&self, axis: i64) -> Rect {
        Rect::new(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
}

/// A port: its name, the label layer and the pin shapes.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: LabelLayer,
    pub rects: Vec<Rect>,
}

/// One cell's drawn shapes.
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: BTreeMap<Layer, Vec<Rect>>,
    pub pins: Vec<Pin>,
}

impl Layout {
    pub fn new(name: &str, width: i64, height: i64) -> Layout {
        let mut layout = Layout {
            name: name.to_string(),
            width,
            height,
            ..Default::default()
        };
        layout.add(Layer::Boundary, Rect::new(0, 0, width, height));
        layout
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.entry(layer).or_default().push(rect);
    }

    pub fn rects(&self, layer: Layer) -> &[Rect] {
        self.shapes.get(&layer).map(|v| v.as_slice()).unwrap_or(&[])
    }

    pub fn pin(&mut self, name: &str, layer: LabelLayer, rect: Rect) {
        match self.pins.iter_mut().find(|p| p.name == name && p.layer == layer) {
            Some(pin) => pin.rects.push(rect),
            None => self.pins.push(Pin {
                name: name.to_string(),
                layer,
                rects: vec![rect],
            }),
        }
    }

    /// Sort and drop repeated rectangles, so every writer sees one canonical order.
    pub fn normalise(&mut self) {
        for rects in self.shapes.values_mut() {
            rects.sort();
            rects.dedup();
        }
        for pin in &mut self.pins {
            pin.rects.sort();
            pin.rects.dedup();
        }
    }
}

/// Format nanometres as microns with up to three decimals.
pub fn um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let a = nm.abs();
    let whole = a / 1000;
    let frac = a % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let s = format!("{frac:03}");
        format!("{sign}{whole}.{}", s.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn formats_microns() {
        assert_eq!(um(4080), "4.08");
        assert_eq!(um(-240), "-0.24");
        assert_eq!(um(2720), "2.72");
        assert_eq!(um(5), "0.005");
        assert_eq!(um(0), "0");
    }

    #[test]
    fn mirrors_rectangles() {
        let r = Rect::new(100, 0, 300, 50);
        assert_eq!(r.mirror_x(1000), Rect::new(1700, 0, 1900, 50));
        assert_eq!(r.mirror_y(1360), Rect::new(100, 2670, 300, 2720));
    }
}
