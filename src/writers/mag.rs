// Magic layout writer

use std::collections::BTreeMap;
use std::fmt::Write;

use crate::geom::{LabelLayer, Layer, Layout, Rect};

/// Nanometres per Magic unit under `magscale 1 2`.
const UNIT: i64 = 5;

/// Label font size in Magic units.
const LABEL_SIZE: i64 = 200;

/// Paint types of sky130A, declared in the tech file's order so that sections come out as Magic writes them.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
enum Paint {
    Nwell,
    Pwell,
    Nmos,
    Pmos,
    Ndiff,
    Pdiff,
    Ndiffc,
    Pdiffc,
    Psubdiff,
    Nsubdiff,
    Psubdiffcont,
    Nsubdiffcont,
    Poly,
    Polycont,
    Locali,
    Viali,
    Metal1,
    Nmoslvt,
}

impl Paint {
    fn name(self) -> &'static str {
        match self {
            Paint::Nwell => "nwell",
            Paint::Pwell => "pwell",
            Paint::Nmos => "nmos",
            Paint::Nmoslvt => "nmoslvt",
            Paint::Pmos => "pmos",
            Paint::Ndiff => "ndiff",
            Paint::Pdiff => "pdiff",
            Paint::Ndiffc => "ndiffc",
            Paint::Pdiffc => "pdiffc",
            Paint::Psubdiff => "psubdiff",
            Paint::Nsubdiff => "nsubdiff",
            Paint::Psubdiffcont => "psubdiffcont",
            Paint::Nsubdiffcont => "nsubdiffcont",
            Paint::Poly => "poly",
            Paint::Polycont => "polycont",
            Paint::Locali => "locali",
            Paint::Viali => "viali",
            Paint::Metal1 => "metal1",
        }
    }

    fn is_licon(self) -> bool {
        matches!(
            self,
            Paint::Ndiffc
                | Paint::Pdiffc
                | Paint::Psubdiffcont
                | Paint::Nsubdiffcont
                | Paint::Polycont
        )
    }
}

/// Tile of one plane: the type written from this plane, if any, and the contact whose image also sits in it.
///
/// Magic keeps an image of a contact on every plane the contact joins, so the image splits that
/// plane's strips, but only the contact's home plane writes it.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
struct Tile {
    written: Option<Paint>,
    contact: Option<Paint>,
}

impl Tile {
    fn paint(paint: Paint) -> Tile {
        Tile {
            written: Some(paint),
            contact: None,
        }
    }

    fn image(contact: Paint) -> Tile {
        Tile {
            written: None,
            contact: Some(contact),
        }
    }
}

/// Compressed grid over every rectangle edge of the cell.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    cover: BTreeMap<Layer, Vec<bool>>,
    pwell: Vec<bool>,
}

impl Grid {
    fn new(layout: &Layout) -> Grid {
        let drawn: Vec<(Layer, &Rect)> = layout
            .shapes
            .iter()
            .filter(|(layer, _)| **layer != Layer::Boundary)
            .flat_map(|(layer, rects)| rects.iter().map(move |rect| (*layer, rect)))
            .collect();
        let substrate: Vec<&Rect> = substrate_pins(layout).collect();

        // collect edges
        let mut xs = Vec::new();
        let mut ys = Vec::new();
        for rect in drawn
            .iter()
            .map(|(_, rect)| *rect)
            .chain(substrate.iter().copied())
        {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        let mut grid = Grid {
            xs,
            ys,
            cover: BTreeMap::new(),
            pwell: Vec::new(),
        };

        // mark covered cells
        for (layer, rect) in drawn {
            let cells = grid.columns() * grid.rows();
            let mut cover = grid
                .cover
                .remove(&layer)
                .unwrap_or_else(|| vec![false; cells]);
            grid.mark(&mut cover, rect);
            grid.cover.insert(layer, cover);
        }
        let mut pwell = vec![false; grid.columns() * grid.rows()];
        for rect in substrate {
            grid.mark(&mut pwell, rect);
        }
        grid.pwell = pwell;
        grid
    }

    fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn rows(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    fn mark(&self, cover: &mut [bool], rect: &Rect) {
        let index = |edges: &[i64], value: i64| edges.binary_search(&value).unwrap();
        let (i0, i1) = (index(&self.xs, rect.x0), index(&self.xs, rect.x1));
        let (j0, j1) = (index(&self.ys, rect.y0), index(&self.ys, rect.y1));
        for j in j0..j1 {
            for i in i0..i1 {
                cover[j * self.columns() + i] = true;
            }
        }
    }

    fn has(&self, layer: Layer, cell: usize) -> bool {
        self.cover.get(&layer).is_some_and(|cover| cover[cell])
    }

    /// Split the cells of one plane into Magic's maximal horizontal strips, merged vertically.
    fn tiles(&self, plane: &[Option<Tile>]) -> Vec<(Rect, Tile)> {
        let mut done = Vec::new();
        let mut open: BTreeMap<(usize, usize, Tile), i64> = BTreeMap::new();
        for j in 0..self.rows() {
            let (y0, y1) = (self.ys[j], self.ys[j + 1]);
            let row = &plane[j * self.columns()..(j + 1) * self.columns()];

            // find runs of one tile along the row
            let mut runs = Vec::new();
            let mut i = 0;
            while i < row.len() {
                let start = i;
                while i < row.len() && row[i] == row[start] {
                    i += 1;
                }
                if let Some(tile) = row[start] {
                    runs.push((start, i, tile));
                }
            }

            // extend strips of equal span, close the rest
            let mut next = BTreeMap::new();
            for run in runs {
                let bottom = open.remove(&run).unwrap_or(y0);
                next.insert(run, bottom);
            }
            for ((i0, i1, tile), bottom) in std::mem::replace(&mut open, next) {
                done.push((Rect::new(self.xs[i0], bottom, self.xs[i1], y0), tile));
            }
            if j + 1 == self.rows() {
                for ((i0, i1, tile), bottom) in std::mem::take(&mut open) {
                    done.push((Rect::new(self.xs[i0], bottom, self.xs[i1], y1), tile));
                }
            }
        }
        done
    }
}

/// Rectangles of pins that label the substrate.
fn substrate_pins(layout: &Layout) -> impl Iterator<Item = &Rect> {
    layout
        .pins
        .iter()
        .filter(|pin| pin.layer == LabelLayer::Pwell)
        .flat_map(|pin| pin.rects.iter())
}

/// Active-plane type of one cell, from the drawn diffusion, tap, implant, poly and licon.
///
/// Without an implant the well decides: diffusion in nwell is p-type and a tap in nwell is an n-tap.
/// A licon with no diffusion, tap or poly under it has no Magic type and is dropped.
fn active(grid: &Grid, cell: usize) -> Option<Paint> {
    let nwell = grid.has(Layer::Nwell, cell);
    let n_implant = grid.has(Layer::Nsdm, cell);
    let p_implant = grid.has(Layer::Psdm, cell);
    let n_type = n_implant || (!p_implant && !nwell);
    let licon = grid.has(Layer::Licon, cell);
    let poly = grid.has(Layer::Poly, cell);

    if grid.has(Layer::Diff, cell) {
        return Some(match (licon, poly, n_type) {
            (true, _, true) => Paint::Ndiffc,
            (true, _, false) => Paint::Pdiffc,
            (false, true, true) if grid.has(Layer::Lvtn, cell) => Paint::Nmoslvt,
            (false, true, true) => Paint::Nmos,
            (false, true, false) => Paint::Pmos,
            (false, false, true) => Paint::Ndiff,
            (false, false, false) => Paint::Pdiff,
        });
    }
    if grid.has(Layer::Tap, cell) && !poly {
        let n_tap = n_implant || (!p_implant && nwell);
        return Some(match (licon, n_tap) {
            (true, true) => Paint::Nsubdiffcont,
            (true, false) => Paint::Psubdiffcont,
            (false, true) => Paint::Nsubdiff,
            (false, false) => Paint::Psubdiff,
        });
    }
    match (poly, licon) {
        (true, true) => Some(Paint::Polycont),
        (true, false) => Some(Paint::Poly),
        _ => None,
    }
}

/// Paint of the well, active, locali and metal1 planes, in written order.
fn planes(layout: &Layout) -> Vec<(Rect, Paint)> {
    let grid = Grid::new(layout);
    let cells = grid.columns() * grid.rows();
    let mut well = vec![None; cells];
    let mut active_plane = vec![None; cells];
    let mut locali = vec![None; cells];
    let mut metal1 = vec![None; cells];

    // assign one tile per cell and plane
    for cell in 0..cells {
        well[cell] = if grid.has(Layer::Nwell, cell) {
            Some(Tile::paint(Paint::Nwell))
        } else if grid.pwell[cell] {
            Some(Tile::paint(Paint::Pwell))
        } else {
            None
        };

        let base = active(&grid, cell);
        active_plane[cell] = base.map(Tile::paint);
        let licon = base.filter(|paint| paint.is_licon());
        let mcon = grid.has(Layer::Mcon, cell);

        locali[cell] = match (mcon, licon) {
            (true, contact) => Some(Tile {
                written: Some(Paint::Viali),
                contact,
            }),
            (false, Some(contact)) => Some(Tile::image(contact)),
            (false, None) if grid.has(Layer::Li1, cell) => Some(Tile::paint(Paint::Locali)),
            (false, None) => None,
        };

        metal1[cell] = if mcon {
            Some(Tile::image(Paint::Viali))
        } else if grid.has(Layer::Met1, cell) {
            Some(Tile::paint(Paint::Metal1))
        } else {
            None
        };
    }

    // split planes into strips
    let mut paint: Vec<(Rect, Paint)> = [well, active_plane, locali, metal1]
        .iter()
        .flat_map(|plane| grid.tiles(plane))
        .filter_map(|(rect, tile)| tile.written.map(|paint| (rect, paint)))
        .collect();
    paint.sort_by_key(|(rect, paint)| (*paint, -rect.y1, rect.x0, -rect.y0, rect.x1));
    paint
}

/// Magic type that carries a pin's label.
fn label_type(layer: LabelLayer) -> &'static str {
    match layer {
        LabelLayer::Met1 => "metal1",
        LabelLayer::Li1 => "locali",
        LabelLayer::Nwell => "nwell",
        LabelLayer::Pwell => "pwell",
    }
}

/// Use and class of a port, from the kit's supply names.
fn port_kind(name: &str) -> &'static str {
    match name {
        "VPWR" | "VPB" => "power bidirectional",
        "VGND" | "VNB" => "ground bidirectional",
        _ => "signal default",
    }
}

/// Coordinates of a rectangle in Magic units.
fn units(rect: &Rect) -> String {
    for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
        assert!(value % UNIT == 0, "{rect:?} is off the {UNIT} nm grid");
    }
    format!(
        "{} {} {} {}",
        rect.x0 / UNIT,
        rect.y0 / UNIT,
        rect.x1 / UNIT,
        rect.y1 / UNIT
    )
}

/// Write the cell as a Magic `.mag` file for sky130A.
pub fn write(layout: &Layout) -> String {
    let mut out = String::new();
    out.push_str("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");

    // paint
    let mut section = None;
    for (rect, paint) in planes(layout) {
        if section != Some(paint) {
            writeln!(out, "<< {} >>", paint.name()).unwrap();
            section = Some(paint);
        }
        writeln!(out, "rect {}", units(&rect)).unwrap();
    }

    // labels, one port number per pin name
    if !layout.pins.is_empty() {
        out.push_str("<< labels >>\n");
    }
    let mut ports: Vec<&str> = Vec::new();
    for pin in &layout.pins {
        let port = match ports.iter().position(|name| *name == pin.name) {
            Some(index) => index + 1,
            None => {
                ports.push(&pin.name);
                ports.len()
            }
        };
        let mut rects = pin.rects.clone();
        rects.sort();
        rects.dedup();
        for rect in rects {
            writeln!(
                out,
                "flabel {} s {} 0 FreeSans {LABEL_SIZE} 0 0 0 {}",
                label_type(pin.layer),
                units(&rect),
                pin.name
            )
            .unwrap();
            writeln!(out, "port {port} nsew {}", port_kind(&pin.name)).unwrap();
        }
    }

    // abutment box
    out.push_str("<< properties >>\n");
    writeln!(
        out,
        "string FIXED_BBOX {}",
        units(&Rect::new(0, 0, layout.width, layout.height))
    )
    .unwrap();

    // drawn implants and npc, which Magic would otherwise regrow from the diffusion and contacts
    for (layer, key) in [(Layer::Npc, "MASKHINTS_NPC"), (Layer::Nsdm, "MASKHINTS_NSDM"), (Layer::Psdm, "MASKHINTS_PSDM")] {
        let rects = layout.rects(layer);
        if !rects.is_empty() {
            let coords: Vec<String> = rects.iter().map(units).collect();
            writeln!(out, "string {key} {}", coords.join(" ")).unwrap();
        }
    }
    out.push_str("<< end >>\n");
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    /// One nfet and one pfet with diffusion contacts, a poly contact, li1, mcon and met1.
    fn inverter() -> Layout {
        let mut layout = Layout::new("inv", 1380, 2720);
        layout.add(Layer::Nwell, Rect::new(-190, 1305, 1570, 2910));
        layout.add(Layer::Diff, Rect::new(200, 200, 1000, 850));
        layout.add(Layer::Diff, Rect::new(200, 1600, 1000, 2400));
        layout.add(Layer::Nsdm, Rect::new(75, 75, 1125, 975));
        layout.add(Layer::Psdm, Rect::new(75, 1475, 1125, 2525));
        layout.add(Layer::Poly, Rect::new(525, 70, 675, 2530));
        layout.add(Layer::Poly, Rect::new(400, 1100, 675, 1400));
        layout.add(Layer::Npc, Rect::new(340, 1065, 710, 1435));
        for y in [440, 1910] {
            layout.add(Layer::Licon, Rect::new(260, y, 430, y + 170));
            layout.add(Layer::Licon, Rect::new(770, y, 940, y + 170));
        }
        layout.add(Layer::Licon, Rect::new(440, 1165, 610, 1335));
        layout.add(Layer::Li1, Rect::new(260, -85, 430, 690));
        layout.add(Layer::Li1, Rect::new(260, 1830, 430, 2805));
        layout.add(Layer::Li1, Rect::new(770, 360, 940, 2160));
        layout.add(Layer::Li1, Rect::new(360, 1165, 610, 1335));
        layout.add(Layer::Mcon, Rect::new(260, -85, 430, 85));
        layout.add(Layer::Mcon, Rect::new(260, 2635, 430, 2805));
        layout.add(Layer::Met1, Rect::new(0, -240, 1380, 240));
        layout.add(Layer::Met1, Rect::new(0, 2480, 1380, 2960));
        layout.pin("A", LabelLayer::Li1, Rect::new(360, 1165, 610, 1335));
        layout.pin("Y", LabelLayer::Li1, Rect::new(770, 1165, 940, 1335));
        layout.pin("VGND", LabelLayer::Met1, Rect::new(0, -240, 1380, 240));
        layout.pin("VPWR", LabelLayer::Met1, Rect::new(0, 2480, 1380, 2960));
        layout.pin("VNB", LabelLayer::Pwell, Rect::new(260, -85, 430, 85));
        layout.pin("VPB", LabelLayer::Nwell, Rect::new(260, 2635, 430, 2805));
        layout
    }

    /// Rectangles written for one type, in nanometres.
    fn section(text: &str, name: &str) -> Vec<Rect> {
        let header = format!("<< {name} >>");
        text.lines()
            .skip_while(|line| *line != header)
            .skip(1)
            .take_while(|line| line.starts_with("rect "))
            .map(|line| {
                let v: Vec<i64> = line[5..]
                    .split(' ')
                    .map(|word| word.parse::<i64>().unwrap() * UNIT)
                    .collect();
                Rect::new(v[0], v[1], v[2], v[3])
            })
            .collect()
    }

    fn area(rects: &[Rect]) -> i64 {
        rects.iter().map(|rect| rect.width() * rect.height()).sum()
    }

    #[test]
    fn writes_header_and_properties() {
        let text = write(&inverter());
        assert!(text.starts_with("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< nwell >>\n"));
        assert!(text.contains("<< properties >>\nstring FIXED_BBOX 0 0 276 544\n"));
        assert!(text.ends_with("<< end >>\n"));
        for layer in [Layer::Npc, Layer::Nsdm, Layer::Psdm] {
            let key = match layer {
                Layer::Npc => "MASKHINTS_NPC",
                Layer::Nsdm => "MASKHINTS_NSDM",
                _ => "MASKHINTS_PSDM",
            };
            assert_eq!(text.contains(key), !inverter().rects(layer).is_empty(), "{key}");
        }
        assert!(!text.contains('#'));
    }

    #[test]
    fn output_is_canonical() {
        let layout = inverter();
        let text = write(&layout);
        assert_eq!(text, write(&layout));

        // reverse and split shapes without changing their union
        let mut shuffled = layout.clone();
        for rects in shuffled.shapes.values_mut() {
            rects.reverse();
        }
        shuffled.add(Layer::Met1, Rect::new(0, -240, 700, 240));
        shuffled.add(Layer::Diff, Rect::new(200, 200, 600, 850));
        assert_eq!(text, write(&shuffled));
    }

    #[test]
    fn derives_types_from_drawn_layers() {
        let text = write(&inverter());
        let order: Vec<&str> = text
            .lines()
            .filter(|line| line.starts_with("<< "))
            .collect();
        assert_eq!(
            order,
            [
                "<< nwell >>",
                "<< pwell >>",
                "<< nmos >>",
                "<< pmos >>",
                "<< ndiff >>",
                "<< pdiff >>",
                "<< ndiffc >>",
                "<< pdiffc >>",
                "<< poly >>",
                "<< polycont >>",
                "<< locali >>",
                "<< viali >>",
                "<< metal1 >>",
                "<< labels >>",
                "<< properties >>",
                "<< end >>",
            ]
        );

        // gates, contacts and vias
        assert_eq!(section(&text, "nmos"), [Rect::new(525, 200, 675, 850)]);
        assert_eq!(section(&text, "pmos"), [Rect::new(525, 1600, 675, 2400)]);
        assert_eq!(
            section(&text, "ndiffc"),
            [Rect::new(260, 440, 430, 610), Rect::new(770, 440, 940, 610)]
        );
        assert_eq!(
            section(&text, "pdiffc"),
            [
                Rect::new(260, 1910, 430, 2080),
                Rect::new(770, 1910, 940, 2080)
            ]
        );
        assert_eq!(
            section(&text, "polycont"),
            [Rect::new(440, 1165, 610, 1335)]
        );
        assert_eq!(
            section(&text, "viali"),
            [
                Rect::new(260, 2635, 430, 2805),
                Rect::new(260, -85, 430, 85)
            ]
        );
        assert_eq!(section(&text, "pwell"), [Rect::new(260, -85, 430, 85)]);

        // diffusion, li1 and met1 keep their area around the contacts
        assert_eq!(
            area(&section(&text, "ndiff")),
            800 * 650 - 150 * 650 - 2 * 170 * 170
        );
        assert_eq!(
            area(&section(&text, "pdiff")),
            800 * 800 - 150 * 800 - 2 * 170 * 170
        );
        let li1 = 170 * 775 + 170 * 975 + 170 * 1800 + 250 * 170;
        assert_eq!(area(&section(&text, "locali")), li1 - 7 * 170 * 170);
        assert_eq!(
            area(&section(&text, "metal1")),
            2 * 1380 * 480 - 2 * 170 * 170
        );
    }

    #[test]
    fn merges_strips_as_magic_does() {
        let text = write(&inverter());
        assert!(text.contains("<< metal1 >>\nrect 0 561 276 592\nrect 0 527 52 561\nrect 86 527 276 561\nrect 0 496 276 527\n"));
        assert!(text.contains("<< poly >>\nrect 105 480 135 506\nrect 105 280 135 320\nrect 80 267 135 280\nrect 80 233 88 267\nrect 122 233 135 267\nrect 80 220 135 233\nrect 105 170 135 220\nrect 105 14 135 40\n"));
    }

    #[test]
    fn writes_ports() {
        let text = write(&inverter());
        let labels: Vec<&str> = text
            .lines()
            .skip_while(|line| *line != "<< labels >>")
            .skip(1)
            .take_while(|line| !line.starts_with("<<"))
            .collect();
        assert_eq!(
            labels,
            [
                "flabel locali s 72 233 122 267 0 FreeSans 200 0 0 0 A",
                "port 1 nsew signal default",
                "flabel locali s 154 233 188 267 0 FreeSans 200 0 0 0 Y",
                "port 2 nsew signal default",
                "flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND",
                "port 3 nsew ground bidirectional",
                "flabel metal1 s 0 496 276 592 0 FreeSans 200 0 0 0 VPWR",
                "port 4 nsew power bidirectional",
                "flabel pwell s 52 -17 86 17 0 FreeSans 200 0 0 0 VNB",
                "port 5 nsew ground bidirectional",
                "flabel nwell s 52 527 86 561 0 FreeSans 200 0 0 0 VPB",
                "port 6 nsew power bidirectional",
            ]
        );
    }
}
