/// A GDS layer of sky130A, with the name that Magic and LEF use for it.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Layer {
    pub name: &'static str,
    pub gds: (i16, i16),
}

pub const NWELL: Layer = Layer { name: "nwell", gds: (64, 20) };
pub const DIFF: Layer = Layer { name: "diff", gds: (65, 20) };
pub const TAP: Layer = Layer { name: "tap", gds: (65, 44) };
pub const POLY: Layer = Layer { name: "poly", gds: (66, 20) };
pub const LICON: Layer = Layer { name: "licon1", gds: (66, 44) };
pub const LI: Layer = Layer { name: "li1", gds: (67, 20) };
pub const LI_LABEL: Layer = Layer { name: "li1.label", gds: (67, 5) };
pub const MCON: Layer = Layer { name: "mcon", gds: (67, 44) };
pub const MET1: Layer = Layer { name: "met1", gds: (68, 20) };
pub const MET1_LABEL: Layer = Layer { name: "met1.label", gds: (68, 5) };
pub const MET1_PIN: Layer = Layer { name: "met1.pin", gds: (68, 16) };
pub const VIA: Layer = Layer { name: "via", gds: (68, 44) };
pub const MET2: Layer = Layer { name: "met2", gds: (69, 20) };
pub const MET2_LABEL: Layer = Layer { name: "met2.label", gds: (69, 5) };
pub const MET2_PIN: Layer = Layer { name: "met2.pin", gds: (69, 16) };
pub const VIA2: Layer = Layer { name: "via2", gds: (69, 44) };
pub const MET3: Layer = Layer { name: "met3", gds: (70, 20) };
pub const MET3_LABEL: Layer = Layer { name: "met3.label", gds: (70, 5) };
pub const MET3_PIN: Layer = Layer { name: "met3.pin", gds: (70, 16) };
pub const VIA3: Layer = Layer { name: "via3", gds: (70, 44) };
pub const MET4: Layer = Layer { name: "met4", gds: (71, 20) };
pub const MET4_LABEL: Layer = Layer { name: "met4.label", gds: (71, 5) };
pub const MET4_PIN: Layer = Layer { name: "met4.pin", gds: (71, 16) };
pub const VIA4: Layer = Layer { name: "via4", gds: (71, 44) };
pub const MET5: Layer = Layer { name: "met5", gds: (72, 20) };
pub const MET5_LABEL: Layer = Layer { name: "met5.label", gds: (72, 5) };
pub const MET5_PIN: Layer = Layer { name: "met5.pin", gds: (72, 16) };
pub const NPC: Layer = Layer { name: "npc", gds: (95, 20) };
pub const HVI: Layer = Layer { name: "hvi", gds: (75, 20) };
pub const PSDM: Layer = Layer { name: "psdm", gds: (94, 20) };
pub const NSDM: Layer = Layer { name: "nsdm", gds: (93, 44) };
pub const BOUNDARY: Layer = Layer { name: "prBoundary", gds: (235, 4) };

/// Label and pin layers of a drawing layer, for the layers that carry ports.
pub fn label_layers(layer: Layer) -> Option<(Layer, Layer)> {
    match layer {
        MET1 => Some((MET1_LABEL, MET1_PIN)),
        MET2 => Some((MET2_LABEL, MET2_PIN)),
        MET3 => Some((MET3_LABEL, MET3_PIN)),
        MET4 => Some((MET4_LABEL, MET4_PIN)),
        MET5 => Some((MET5_LABEL, MET5_PIN)),
        LI => Some((LI_LABEL, LI_LABEL)),
        _ => None,
    }
}

/// One design rule, in nanometres (square nanometres for areas).
#[derive(Clone, Copy, Debug)]
pub struct Rule {
    pub name: &'static str,
    pub value: i64,
    pub about: &'static str,
}

macro_rules! rules {
    ($($ident:ident = $name:literal, $value:literal, $about:literal;)*) => {
        $(pub const $ident: Rule = Rule { name: $name, value: $value, about: $about };)*
        pub const RULES: &[Rule] = &[$($ident),*];
    };
}

// thick-oxide rules that the drawing uses; names as in the kit's rule manual
rules! {
    GRID = "x.1b", 5, "manufacturing grid";
    NWELL_1 = "nwell.1", 840, "n-well width";
    NWELL_8 = "nwell.8", 2000, "spacing of hv n-wells on different nets";
    HVI_1 = "hvi.1", 600, "hvi width";
    HVI_2A = "hvi.2a", 700, "hvi spacing";
    DIFFTAP_3 = "difftap.3", 270, "mv diffusion to mv tap spacing";
    DIFFTAP_9 = "difftap.9", 340, "n-diffusion to n-well spacing";
    DIFFTAP_14 = "difftap.14", 290, "mv diffusion width";
    DIFFTAP_15A = "difftap.15a", 300, "mv diffusion spacing";
    DIFFTAP_15B = "difftap.15b", 370, "mv n-diffusion to mv p-tap spacing";
    DIFFTAP_17 = "difftap.17", 330, "n-well enclosure of mv p-diffusion";
    DIFFTAP_19 = "difftap.19", 330, "n-well enclosure of mv n-tap";
    DIFFTAP_20 = "difftap.20", 760, "mv diffusion in n-well to p-tap spacing, with difftap.17";
    NSDM_1 = "nsdm.1", 380, "implant spacing";
    PSDM_2 = "psdm.2", 380, "implant width";
    PSD_5A = "psd.5a", 125, "implant enclosure of diffusion";
    POLY_1A = "poly.1a", 150, "poly width";
    POLY_2 = "poly.2", 210, "poly spacing";
    POLY_4 = "poly.4", 75, "poly spacing to diffusion";
    POLY_7 = "poly.7", 250, "diffusion extension beyond the gate";
    POLY_8 = "poly.8", 130, "poly extension beyond the diffusion";
    POLY_13 = "poly.13", 500, "thick-oxide gate length";
    LICON_1 = "licon.1", 170, "licon size";
    LICON_2 = "licon.2", 170, "licon spacing";
    LICON_5A = "licon.5a", 40, "diffusion enclosure of licon";
    LICON_5C = "licon.5c", 60, "diffusion enclosure of licon, one direction";
    LICON_7 = "licon.7", 120, "tap enclosure of licon, one direction";
    LICON_8 = "licon.8", 50, "poly enclosure of poly licon";
    LICON_8A = "licon.8a", 80, "poly enclosure of poly licon, one direction";
    LICON_9 = "licon.9", 235, "poly licon to p-diffusion spacing, with psdm.5a";
    LICON_11 = "licon.11", 55, "diffusion licon to gate spacing";
    NPC_1 = "npc.1", 270, "npc width";
    NPC_ENCLOSURE = "licon.15", 100, "npc enclosure of poly licon";
    LI_1 = "li.1", 170, "li width";
    LI_3 = "li.3", 170, "li spacing";
    LI_5 = "li.5", 80, "li enclosure of licon, one direction";
    LI_6 = "li.6", 56100, "li area";
    MCON_1 = "mcon.1", 170, "mcon size";
    MCON_2 = "mcon.2", 190, "mcon spacing";
    MET1_1 = "met1.1", 140, "met1 width";
    MET1_2 = "met1.2", 140, "met1 spacing";
    MET1_4 = "met1.4", 30, "met1 enclosure of mcon";
    MET1_5 = "met1.5", 60, "met1 enclosure of mcon, one direction";
    MET1_6 = "met1.6", 83000, "met1 area";
    VIA_1A = "via.1a", 150, "via size";
    VIA_2 = "via.2", 170, "via spacing";
    VIA_4A = "via.4a", 55, "met1 enclosure of via";
    VIA_5A = "via.5a", 85, "met1 enclosure of via, one direction";
    MET2_1 = "met2.1", 140, "met2 width";
    MET2_2 = "met2.2", 140, "met2 spacing";
    MET2_4 = "met2.4", 55, "met2 enclosure of via";
    MET2_5 = "met2.5", 85, "met2 enclosure of via, one direction";
    MET2_6 = "met2.6", 67600, "met2 area";
    VIA2_1A = "via2.1a", 200, "via2 size";
    VIA2_2 = "via2.2", 200, "via2 spacing";
    VIA2_4 = "via2.4", 40, "met2 enclosure of via2";
    VIA2_5 = "via2.5", 85, "met3 enclosure of via2 on two adjacent edges";
    MET3_1 = "m3.1", 300, "met3 width";
    MET3_2 = "m3.2", 300, "met3 spacing";
    MET3_3 = "m3.3cd", 400, "spacing of met3 wider than 3 um";
    MET3_4 = "m3.4", 65, "met3 enclosure of via2";
    MET3_6 = "m3.6", 240000, "met3 area";
    VIA3_1 = "via3.1", 200, "via3 size";
    VIA3_2 = "via3.2", 200, "via3 spacing";
    VIA3_4 = "via3.4", 60, "met3 enclosure of via3";
    VIA3_5 = "via3.5", 90, "met3 enclosure of via3 on two adjacent edges";
    MET4_1 = "m4.1", 300, "met4 width";
    MET4_2 = "m4.2", 300, "met4 spacing";
    MET4_3 = "m4.3", 65, "met4 enclosure of via3";
    MET4_4 = "m4.4a", 240000, "met4 area";
    MET4_5 = "m4.5ab", 400, "spacing of met4 wider than 3 um";
    VIA4_1 = "via4.1", 800, "via4 size";
    VIA4_2 = "via4.2", 800, "via4 spacing";
    VIA4_4 = "via4.4", 190, "met4 enclosure of via4";
    MET5_1 = "m5.1", 1600, "met5 width";
    MET5_2 = "m5.2", 1600, "met5 spacing";
    MET5_3 = "m5.3", 310, "met5 enclosure of via4";
    LU_3 = "LU.3", 15000, "p-diffusion to the centre of an n-tap licon, at most";
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_sit_on_grid() {
        for rule in RULES.iter().filter(|r| r.value < 10_000) {
            assert_eq!(rule.value % GRID.value, 0, "{} is off the grid", rule.name);
        }
    }

    #[test]
    fn rule_names_are_unique() {
        let mut names: Vec<_> = RULES.iter().map(|r| r.name).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), RULES.len());
    }
}
