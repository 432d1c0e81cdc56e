// Kit rule values

/// One design rule of the kit, in nanometres (or square nanometres for areas).
#[derive(Clone, Copy, Debug)]
pub struct Rule {
    pub name: &'static str,
    pub value: i64,
    pub what: &'static str,
}

macro_rules! rules {
    ($($id:ident = $name:literal, $value:expr, $what:literal;)*) => {
        $(pub const $id: i64 = $value;)*
        pub const TABLE: &[Rule] = &[$(Rule { name: $name, value: $value, what: $what }),*];
    };
}

rules! {
    NWELL_WIDTH = "nwell.1", 840, "n-well width";
    DIFF_SPACE = "difftap.3", 270, "diffusion and tap spacing";
    TRANSISTOR_WIDTH = "difftap.2", 420, "transistor width";
    NDIFF_TO_NWELL = "difftap.9", 340, "n-diffusion spacing to n-well";
    PDIFF_IN_NWELL = "difftap.8", 180, "n-well enclosure of p-diffusion";
    NTAP_IN_NWELL = "difftap.10", 180, "n-well enclosure of n-tap";
    PTAP_TO_NWELL = "difftap.11", 130, "p-tap spacing to n-well";
    TAP_AREA = "nsd.10b", 70_110, "tap area (nm2)";
    POLY_WIDTH = "poly.1a", 150, "poly width and least gate length";
    POLY_SPACE = "poly.2", 210, "poly spacing";
    POLY_TO_DIFF = "poly.4", 75, "poly spacing to diffusion";
    DIFF_PAST_GATE = "poly.7", 250, "diffusion extension past a gate";
    POLY_ENDCAP = "poly.8", 130, "poly extension past diffusion";
    LICON_SIZE = "licon.1", 170, "licon width";
    LICON_SPACE = "licon.2", 170, "licon spacing";
    DIFF_ENCL_LICON = "licon.5a", 40, "diffusion enclosure of licon";
    DIFF_ENCL_LICON_ONE = "licon.5c", 60, "diffusion enclosure of licon in one direction";
    TAP_ENCL_LICON_ONE = "licon.7", 120, "tap enclosure of licon in one direction";
    POLY_ENCL_LICON = "licon.8", 50, "poly enclosure of licon";
    POLY_ENCL_LICON_ONE = "licon.8a", 80, "poly enclosure of licon in one direction";
    PLICON_TO_PDIFF = "licon.9", 235, "poly licon spacing to p-diffusion (with psdm.5a)";
    LICON_TO_GATE = "licon.11", 55, "diffusion licon spacing to gate";
    PLICON_TO_DIFF = "licon.14", 190, "poly licon spacing to diffusion";
    NPC_ENCL_PLICON = "licon.15", 100, "npc enclosure of poly licon";
    DLICON_TO_NPC = "licon.4", 90, "diffusion licon spacing to npc";
    NPC_WIDTH = "npc.1", 270, "npc width";
    NPC_SPACE = "npc.2", 270, "npc spacing";
    IMPLANT_WIDTH = "nsdm.2", 380, "nsdm and psdm width";
    IMPLANT_SPACE = "nsdm.1", 380, "nsdm and psdm spacing";
    IMPLANT_ENCL_DIFF = "nsd.5a", 125, "implant enclosure of diffusion";
    LI_WIDTH = "li.1", 170, "li1 width";
    LI_SPACE = "li.3", 170, "li1 spacing";
    LI_ENCL_LICON_ONE = "li.5", 80, "li1 enclosure of licon in one direction";
    LI_AREA = "li.6", 56_100, "li1 area (nm2)";
    MCON_SIZE = "ct.1", 170, "mcon width";
    MCON_SPACE = "ct.2", 190, "mcon spacing";
    MET1_WIDTH = "m1.1", 140, "met1 width";
    MET1_SPACE = "m1.2", 140, "met1 spacing";
    MET1_ENCL_MCON = "m1.4", 30, "met1 enclosure of mcon";
    MET1_ENCL_MCON_ONE = "m1.5", 60, "met1 enclosure of mcon in one direction";
    MET1_AREA = "m1.6", 83_000, "met1 area (nm2)";
    VIA1_SIZE = "via.1a", 150, "via1 width";
    MET1_ENCL_VIA1 = "via.4a", 55, "met1 enclosure of via1";
    MET1_ENCL_VIA1_ONE = "via.5a", 85, "met1 enclosure of via1 in one direction";
    LATCHUP_DISTANCE = "LU.2", 15_000, "diffusion distance to a tap of its well or substrate";
    LVTN_ENCL_GATE = "lvtn.4b", 180, "lvtn enclosure of a gate";
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_are_unique_and_values_on_grid() {
        let mut names: Vec<_> = TABLE.iter().map(|r| r.name).collect();
        names.sort();
        let before = names.len();
        names.dedup();
        assert_eq!(before, names.len());
        for rule in TABLE {
            assert_eq!(rule.value % 5, 0, "{} off the 5 nm grid", rule.name);
        }
    }
}
