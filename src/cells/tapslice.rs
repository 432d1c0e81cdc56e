// Tap slice

use crate::circuit::{Circuit, Direction};
use crate::geom::{LabelLayer, Layer, Layout, Rect};
use crate::rules::*;
use crate::template::*;

pub fn circuit() -> Circuit {
    Circuit::new("tapslice")
        .port("VGND", Direction::Ground)
        .port("VPWR", Direction::Power)
}

pub fn verilog() -> String {
    "// tapslice model, written by the switchslice crate; it has no function\n\
     `timescale 1ns / 1ps\n\
     `celldefine\n\
     module tapslice (VGND, VPWR);\n  inout VGND;\n  inout VPWR;\nendmodule\n\
     `endcelldefine\n"
        .to_string()
}

/// Contact row of the p-tap and of the n-tap, both even rows so rail contacts of neighbours line up.
const PTAP_ROW: i64 = 2;
const NTAP_ROW: i64 = 6;

/// The tap slice is fixed by the template: VGND on both edges, VPWR in the centre, one tap per band.
pub fn layout() -> Layout {
    let w = TAP_WIDTH;
    let h = UNIT;
    let centre = w / 2;
    let mut l = Layout::new("tapslice", w, h);

    // wells and implants, the reverse of a logic cell's
    l.add(Layer::Nwell, Rect::new(0, BAND_LINE, w, h));
    l.add(Layer::Psdm, Rect::new(0, 0, w, NSDM_TOP));
    l.add(Layer::Nsdm, Rect::new(0, PSDM_BOTTOM, w, h));

    // p-tap under a li1 strip that reaches both VGND edges
    let py = row_y(PTAP_ROW);
    let ptap_top = NSDM_TOP - IMPLANT_ENCL_DIFF;
    let inset = DIFF_SPACE / 2;
    l.add(Layer::Tap, Rect::new(inset, py - LICON_SIZE / 2 - DIFF_ENCL_LICON_ONE, w - inset, ptap_top));
    for x in [centre - MET1_PITCH, centre, centre + MET1_PITCH] {
        l.add(Layer::Licon, Rect::centred(x, py, LICON_SIZE, LICON_SIZE));
    }
    l.add(Layer::Li1, Rect::new(-LI_WIDTH / 2, py - LI_WIDTH / 2, w + LI_WIDTH / 2, py + LI_WIDTH / 2));
    for x in [0, w] {
        l.add(Layer::Mcon, Rect::centred(x, py, MCON_SIZE, MCON_SIZE));
    }

    // n-tap under a li1 strip that keeps clear of the neighbours' rail contacts
    let ny = row_y(NTAP_ROW);
    let ntap_bottom = PDIFF_BOTTOM_MIN;
    // the n-well may end at either side edge, at the end of a row
    let ntap_top = UNIT - NTAP_IN_NWELL;
    l.add(Layer::Tap, Rect::new(NTAP_IN_NWELL, ntap_bottom, w - NTAP_IN_NWELL, ntap_top));
    let half = MET1_PITCH / 2;
    for x in [centre - half, centre + half] {
        l.add(Layer::Licon, Rect::centred(x, ny, LICON_SIZE, LICON_SIZE));
    }
    let clear = LI_WIDTH / 2 + LI_SPACE;
    l.add(Layer::Li1, Rect::new(clear, ny - LI_WIDTH / 2, w - clear, ny + LI_WIDTH / 2));
    l.add(Layer::Mcon, Rect::centred(centre, ny, MCON_SIZE, MCON_SIZE));

    // rails
    let half_rail = RAIL_WIDTH / 2;
    for x in [0, w] {
        let rail = Rect::new(x - half_rail, 0, x + half_rail, h);
        l.add(Layer::Met1, rail);
        l.pin("VGND", LabelLayer::Met1, rail);
    }
    let vpwr = Rect::new(centre - half_rail, 0, centre + half_rail, h);
    l.add(Layer::Met1, vpwr);
    l.pin("VPWR", LabelLayer::Met1, vpwr);

    l.normalise();
    l
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rails_and_taps() {
        let l = layout();
        assert_eq!(l.width, 1360);
        assert_eq!(l.rects(Layer::Met1).len(), 3);
        assert_eq!(l.rects(Layer::Tap).len(), 2);
        let vpwr = &l.pins.iter().find(|p| p.name == "VPWR").unwrap().rects[0];
        let vgnd = &l.pins.iter().find(|p| p.name == "VGND").unwrap().rects;
        assert!(vpwr.x0 - vgnd[0].x1 >= MET1_SPACE);
        assert!(vgnd[1].x0 - vpwr.x1 >= MET1_SPACE);
        for tap in l.rects(Layer::Tap) {
            assert!(tap.width() * tap.height() >= TAP_AREA);
            assert!(2 * tap.x0 >= DIFF_SPACE && 2 * (TAP_WIDTH - tap.x1) >= DIFF_SPACE);
        }
        let ntap = l.rects(Layer::Tap).iter().max_by_key(|r| r.y1).unwrap();
        assert!(UNIT - ntap.y1 >= NTAP_IN_NWELL);
        assert!(ntap.x0 >= NTAP_IN_NWELL && TAP_WIDTH - ntap.x1 >= NTAP_IN_NWELL);
    }
}
