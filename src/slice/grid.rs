// Device and routing grid of a slice

use crate::circuit::{Device, Kind};
use crate::geom::um;
use crate::rules::*;
use crate::template::*;

/// Gate slots per band of a unit, at tracks 2, 4, 6 and 8; diffusion sites at the odd tracks between.
pub const SLOTS: i64 = 4;
pub const GATE_Y: i64 = 1290;
const GATE_ROWS: [i64; 2] = [3, 4];
const RAIL_CONTACT_ROWS: [i64; 3] = [2, 4, 6];

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Plane {
    Li,
    M1,
}

impl Plane {
    pub fn name(self) -> &'static str {
        match self {
            Plane::Li => "li",
            Plane::M1 => "m1",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pin {
    Source,
    Drain,
    Gate,
}

impl Pin {
    pub const ALL: [Pin; 3] = [Pin::Source, Pin::Drain, Pin::Gate];

    pub fn parse(text: &str) -> Result<Pin, String> {
        match text {
            "source" => Ok(Pin::Source),
            "drain" => Ok(Pin::Drain),
            "gate" => Ok(Pin::Gate),
            _ => Err(format!("pin {text:?} is not source, drain or gate")),
        }
    }

    pub fn net(self, d: &Device) -> &str {
        match self {
            Pin::Source => &d.source,
            Pin::Drain => &d.drain,
            Pin::Gate => &d.gate,
        }
    }
}

/// A track and a row of the whole cell; rows count from the cell's bottom edge.
pub type Vertex = (i64, i64);

/// Where a finger sits: its unit, its slot in that unit's band, and its orientation.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Place {
    pub unit: i64,
    pub slot: i64,
    pub source_left: bool,
}

pub fn site_track(i: i64) -> i64 {
    1 + 2 * i
}

pub fn gate_track(s: i64) -> i64 {
    2 + 2 * s
}

/// Diffusion span of a device in its band, in its unit's own frame.
pub fn diff_span(kind: Kind, w: i64) -> (i64, i64) {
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

/// Rows that a source/drain strip occupies in its unit's frame, and the licon centres in it.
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

/// The routing grid of a cell `units` units tall. Units alternate orientation, so odd units are
/// mirrored in y and a two-unit cell has substrate at both ends.
#[derive(Clone, Copy, Debug)]
pub struct Grid {
    pub units: i64,
    pub rows: i64,
}

impl Grid {
    pub fn new(units: i64) -> Grid {
        Grid {
            units,
            rows: units * UNIT_ROWS,
        }
    }

    pub fn height(&self) -> i64 {
        self.units * UNIT
    }

    /// Cell row of row `local` of unit `unit`.
    pub fn row(&self, unit: i64, local: i64) -> i64 {
        if unit % 2 == 0 {
            unit * UNIT_ROWS + local
        } else {
            unit * UNIT_ROWS + UNIT_ROWS - 1 - local
        }
    }

    /// A rectangle drawn in a unit's own frame, placed in the cell.
    pub fn place_rect(&self, unit: i64, r: &crate::geom::Rect) -> crate::geom::Rect {
        let base = unit * UNIT;
        if unit % 2 == 0 {
            r.shift(0, base)
        } else {
            r.mirror_y(UNIT / 2).shift(0, base)
        }
    }

    /// Rows 0 and the top row lie on the cell's outer unit edges.
    pub fn outer_row(&self, j: i64) -> bool {
        j == 0 || j == self.rows - 1
    }

    /// Rows beside an inner unit edge, which keep the outer edge's rules so that each unit can be
    /// routed alone.
    pub fn inner_edge_row(&self, j: i64) -> bool {
        !self.outer_row(j) && (j % UNIT_ROWS == 0 || j % UNIT_ROWS == UNIT_ROWS - 1)
    }

    /// Rows beside any unit edge, outer or inner.
    pub fn edge_row(&self, j: i64) -> bool {
        self.outer_row(j) || self.inner_edge_row(j)
    }

    /// Whether a wire may join two neighbouring vertices: met1 beside an inner unit edge only
    /// crosses the edge or steps off it, and never runs along the row.
    pub fn wire_allowed(&self, plane: Plane, a: Vertex, b: Vertex) -> bool {
        let along = plane == Plane::M1 && a.1 == b.1 && self.inner_edge_row(a.1);

        // li1 of a rail track belongs to its rail, which needs no crossing
        let rail_across = plane == Plane::Li
            && a.0 == b.0
            && (a.0 == 0 || a.0 == BIT_TRACKS - 1)
            && self.inner_edge_row(a.1)
            && self.inner_edge_row(b.1);
        !(along || rail_across)
    }

    pub fn vertices(&self) -> Vec<Vertex> {
        let mut out = Vec::new();
        for j in 0..self.rows {
            for k in 0..BIT_TRACKS {
                out.push((k, j));
            }
        }
        out
    }

    pub fn edges(&self) -> Vec<(Vertex, Vertex)> {
        let mut out = Vec::new();
        for j in 0..self.rows {
            for k in 0..BIT_TRACKS {
                if k + 1 < BIT_TRACKS {
                    out.push(((k, j), (k + 1, j)));
                }
                if j + 1 < self.rows {
                    out.push(((k, j), (k, j + 1)));
                }
            }
        }
        out
    }

    /// Which planes and nets a vertex may carry; met1 on the edge tracks is the rail itself.
    /// In-cell met1 stays off the outer edge rows, 0.10 um from the unit edge, where a rail end of a
    /// cell stacked with an offset would come closer than m1.2.
    pub fn allowed(&self, plane: Plane, v: Vertex, net: &str) -> bool {
        let (k, j) = v;
        if k != 0 && k != BIT_TRACKS - 1 {
            return plane == Plane::Li || !self.outer_row(j);
        }
        plane == Plane::Li && Some(net) == rail_of(k)
    }

    pub fn is_rail(&self, plane: Plane, v: Vertex) -> Option<&'static str> {
        match plane {
            Plane::M1 => rail_of(v.0),
            Plane::Li => None,
        }
    }

    /// Rail contacts sit on rows 2, 4 and 6 of each unit, so contacts of neighbours line up; no other
    /// mcon sits on a row beside a unit edge.
    pub fn mcon_allowed(&self, v: Vertex) -> bool {
        let (k, j) = v;
        if k == 0 || k == BIT_TRACKS - 1 {
            let local = j % UNIT_ROWS;
            let local = if (j / UNIT_ROWS) % 2 == 0 { local } else { UNIT_ROWS - 1 - local };
            RAIL_CONTACT_ROWS.contains(&local)
        } else {
            !self.edge_row(j)
        }
    }

    pub fn port_allowed(&self, v: Vertex) -> bool {
        let (k, j) = v;
        (1..BIT_TRACKS - 1).contains(&k) && !self.edge_row(j)
    }

    /// Every place of a finger in this cell.
    pub fn places(&self) -> Vec<Place> {
        let mut out = Vec::new();
        for unit in 0..self.units {
            for slot in 0..SLOTS {
                for source_left in [true, false] {
                    out.push(Place { unit, slot, source_left });
                }
            }
        }
        out
    }

    /// The li1 vertices that a terminal of a device covers at a place.
    pub fn terminal_vertices(&self, d: &Device, pin: Pin, at: Place) -> Vec<Vertex> {
        let mut out: Vec<Vertex> = match pin {
            Pin::Gate => GATE_ROWS.iter().map(|&j| (gate_track(at.slot), self.row(at.unit, j))).collect(),
            Pin::Source | Pin::Drain => {
                let left = (pin == Pin::Source) == at.source_left;
                let track = site_track(if left { at.slot } else { at.slot + 1 });
                let (rows, _) = strip(d.kind, d.w).expect("checked before");
                rows.iter().map(|&j| (track, self.row(at.unit, j))).collect()
            }
        };
        out.sort_by_key(|v| v.1);
        out
    }
}

fn rail_of(track: i64) -> Option<&'static str> {
    if track == 0 {
        Some("VGND")
    } else if track == BIT_TRACKS - 1 {
        Some("VPWR")
    } else {
        None
    }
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

    #[test]
    fn odd_units_are_mirrored() {
        let g = Grid::new(2);
        assert_eq!(g.rows, 16);
        assert_eq!(g.row(0, 2), 2);
        assert_eq!(g.row(1, 0), 15);
        assert_eq!(g.row(1, 7), 8);
        assert_eq!(row_y(g.row(1, 7)), UNIT + UNIT - row_y(7));
        assert!(g.outer_row(15) && !g.outer_row(7) && !g.outer_row(8));
        let contacts: Vec<i64> = (0..16).filter(|&j| g.mcon_allowed((0, j))).collect();
        assert_eq!(contacts, vec![2, 4, 6, 9, 11, 13]);
        assert!(g.allowed(Plane::M1, (5, 7), "Y") && g.allowed(Plane::M1, (5, 8), "Y"));

        // beside the inner edge: no mcon, no port, and met1 only across the edge
        assert!(!g.mcon_allowed((5, 7)) && !g.mcon_allowed((5, 8)) && g.mcon_allowed((5, 6)));
        assert!(!g.port_allowed((5, 7)) && !g.port_allowed((5, 8)) && g.port_allowed((5, 9)));
        assert!(g.wire_allowed(Plane::M1, (5, 7), (5, 8)) && g.wire_allowed(Plane::M1, (5, 6), (5, 7)));
        assert!(!g.wire_allowed(Plane::M1, (5, 7), (6, 7)) && g.wire_allowed(Plane::Li, (5, 7), (6, 7)));

        // a rail's li1 stops at the inner edge, and the rail itself runs on
        assert!(!g.wire_allowed(Plane::Li, (0, 7), (0, 8)) && g.wire_allowed(Plane::Li, (0, 6), (0, 7)));
        assert!(g.wire_allowed(Plane::M1, (0, 7), (0, 8)) && g.wire_allowed(Plane::M1, (11, 7), (11, 8)));
        assert!(g.inner_edge_row(7) && g.inner_edge_row(8) && !g.inner_edge_row(15) && !g.inner_edge_row(0));

        // a shape of unit 1 lands where its rows do, inside the cell
        let local = crate::geom::Rect::new(0, row_y(2) - 10, 100, row_y(2) + 10);
        let placed = g.place_rect(1, &local);
        assert_eq!((placed.y0 + placed.y1) / 2, row_y(g.row(1, 2)));
        assert!(placed.y1 <= g.height());
        assert_eq!(g.place_rect(0, &local), local);
        assert!(!g.allowed(Plane::M1, (5, 15), "Y"));
    }
}
