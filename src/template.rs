// Bit-slice template

use crate::rules;

pub const GRID: i64 = 5;
pub const MET1_PITCH: i64 = 340;
pub const TRACK_OFFSET: i64 = 170;
pub const BIT_TRACKS: i64 = 12;
pub const BIT_PITCH: i64 = BIT_TRACKS * MET1_PITCH;
pub const MET2_PITCH: i64 = 340;
pub const UNIT_ROWS: i64 = 8;
pub const UNIT: i64 = UNIT_ROWS * MET2_PITCH;
pub const RAIL_WIDTH: i64 = 480;
pub const BAND_LINE: i64 = 1300;
pub const NSDM_TOP: i64 = 1110;
pub const PSDM_BOTTOM: i64 = 1490;
pub const TAP_TRACKS: i64 = 4;
pub const TAP_WIDTH: i64 = TAP_TRACKS * MET1_PITCH;
pub const LATCHUP_MARGIN: i64 = 500;
pub const EDGE_GROUP_REACH: i64 = rules::LATCHUP_DISTANCE - LATCHUP_MARGIN;

/// Highest top edge of n-diffusion in a unit (n-well spacing).
pub const NDIFF_TOP_MAX: i64 = BAND_LINE - rules::NDIFF_TO_NWELL;

/// Lowest bottom edge of p-diffusion in a unit (psdm enclosure).
pub const PDIFF_BOTTOM_MIN: i64 = PSDM_BOTTOM + rules::IMPLANT_ENCL_DIFF;

/// Centre of met1 track `k` from a column's left edge.
pub fn track_x(k: i64) -> i64 {
    TRACK_OFFSET + k * MET1_PITCH
}

/// Centre of met2 track `j` from a unit's bottom edge.
pub fn row_y(j: i64) -> i64 {
    TRACK_OFFSET + j * MET2_PITCH
}

/// Distance from a tap contact to the farthest diffusion of a group of `bits` columns.
/// Tap contacts sit on the tap slice's centre line; a group between two taps is reached from
/// both sides, a group at the array edge from one.
pub fn group_reach(bits: i64, at_edge: bool) -> i64 {
    let half_tap = TAP_WIDTH / 2;
    if at_edge {
        bits * BIT_PITCH + half_tap
    } else {
        bits * BIT_PITCH / 2 + half_tap
    }
}

/// Largest even group between two taps whose farthest diffusion keeps the latch-up margin.
pub fn max_group_bits() -> i64 {
    let mut bits = 0;
    while group_reach(bits + 2, false) <= EDGE_GROUP_REACH {
        bits += 2;
    }
    bits
}

/// Check a reach against the latch-up distance less its margin.
pub fn check_reach(reach: i64) -> Result<(), String> {
    if reach > EDGE_GROUP_REACH {
        return Err(format!(
            "farthest diffusion {} um from a tap contact, over {} um ({} {} um less {} um margin)",
            crate::geom::um(reach),
            crate::geom::um(EDGE_GROUP_REACH),
            "LU.2 and LU.3",
            crate::geom::um(rules::LATCHUP_DISTANCE),
            crate::geom::um(LATCHUP_MARGIN)
        ));
    }
    Ok(())
}

/// Check one group of bit columns: rail parity between taps, and tap reach.
pub fn check_group(bits: i64, at_edge: bool) -> Result<(), String> {
    if bits < 1 {
        return Err("a group holds no bit column".into());
    }
    if !at_edge && bits % 2 != 0 {
        return Err(format!(
            "{bits} bit columns between two tap slices: the rail order needs an even group"
        ));
    }
    check_reach(group_reach(bits, at_edge))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn template_numbers() {
        assert_eq!(BIT_PITCH, 4080);
        assert_eq!(UNIT, 2720);
        assert_eq!(TAP_WIDTH, 1360);
        assert_eq!(NDIFF_TOP_MAX, 960);
        assert_eq!(PDIFF_BOTTOM_MIN, 1615);
        assert_eq!(PSDM_BOTTOM - NSDM_TOP, rules::IMPLANT_SPACE);
        assert_eq!(track_x(11), 3910);
        assert_eq!(row_y(7), 2550);
    }

    #[test]
    fn six_bits_between_taps() {
        assert_eq!(max_group_bits(), 6);
        assert!(check_group(6, false).is_ok());
        let seven = check_group(7, false).unwrap_err();
        assert!(seven.contains("even"), "{seven}");
        assert!(check_reach(group_reach(7, false)).is_err());
        assert!(check_group(8, false).unwrap_err().contains("farthest"));
    }

    #[test]
    fn odd_group_between_taps_fails() {
        assert!(check_group(5, false).unwrap_err().contains("even"));
        assert!(check_group(1, false).is_err());
    }

    #[test]
    fn edge_groups() {
        assert_eq!(group_reach(3, true), 12_920);
        assert!(check_group(3, true).is_ok());
        assert!(check_reach(14_500).is_ok());
        assert!(check_reach(14_505).is_err());
        assert!(check_group(4, true).is_err());
        assert!(check_group(0, true).is_err());
    }
}
