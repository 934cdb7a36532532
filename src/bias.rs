use crate::description::Description;

/// Reference current that the tile takes on IREF.
pub const REFERENCE_UA: f64 = 20.0;

/// Rows of the start-up aid; each repeats the replica and its NMOS leg.
pub const AID_ROWS: usize = 3;

/// mos_decap cells on VBIAS (to VDDA), on VCAS (to VSS) and on the timer node (to VSS).
pub const VBIAS_DECAPS: usize = 10;
pub const VCAS_DECAPS: usize = 4;
pub const TIMER_DECAPS: usize = 2;

/// Fingers, finger width and length of one mos_decap cell, in nanometres.
pub const DECAP_FINGERS: usize = 7;
pub const DECAP_WIDTH: i64 = 5000;
pub const DECAP_LENGTH: i64 = 5000;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Nmos,
    Pmos,
}

/// One device of the tile: drain, gate, source and body nets, width and length in nanometres.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Part {
    pub name: &'static str,
    pub kind: Kind,
    pub drain: &'static str,
    pub gate: &'static str,
    pub source: &'static str,
    pub body: &'static str,
    /// width of one finger
    pub width: i64,
    pub length: i64,
    pub fingers: usize,
}

const fn n(name: &'static str, drain: &'static str, gate: &'static str, source: &'static str, width: i64, length: i64) -> Part {
    Part { name, kind: Kind::Nmos, drain, gate, source, body: "VSS", width, length, fingers: 1 }
}

const fn p(name: &'static str, drain: &'static str, gate: &'static str, source: &'static str, width: i64, length: i64) -> Part {
    Part { name, kind: Kind::Pmos, drain, gate, source, body: "VDDA", width, length, fingers: 1 }
}

const fn fingers(part: Part, fingers: usize) -> Part {
    Part { fingers, ..part }
}

/// NMOS composite of the input mirror: a long device at VSS under a wide one of four
/// fingers that shields its drain, so that the leg on VBIAS copies the diode whatever
/// VBIAS is. Finger widths and lengths.
pub const LOWER: (i64, i64) = (8000, 4000);
pub const UPPER: (i64, i64) = (8000, 1000);
pub const UPPER_FINGERS: usize = 4;

/// Finger width of the legs. They are 25 nm (0.31 %) wider than the diode, because the
/// extracted matrix's units sit further below the VDDA pin than the replica's, behind the
/// feed's common drop, with their bodies at the pin, and carry 0.26 to 0.42 % less at the same
/// VBIAS. 0.9 mV of that drop, about 0.14 % of the current at tt, is the 0.44 ohm that the
/// extraction puts between the pin and the bus.
pub const LEG_WIDTH: i64 = 8025;

/// The input diode on IREF and the leg that pulls the replica's current from VBIAS.
pub const DIODE_MIRROR: &[Part] = &[
    n("XD1", "ND", "IREF", "VSS", LOWER.0, LOWER.1),
    fingers(n("XD2", "IREF", "IREF", "ND", UPPER.0, UPPER.1), UPPER_FINGERS),
    n("XL1", "NL", "IREF", "VSS", LEG_WIDTH, LOWER.1),
    fingers(n("XL2", "VBIAS", "IREF", "NL", LEG_WIDTH, UPPER.1), UPPER_FINGERS),
];

/// One aid row's leg: its gate GN is joined to IREF only during the window, and its drain
/// reaches VBIAS through a switch on AID. XKT holds the replica's tail T at VDDA after the
/// window. It turns on with AIDD, which falls after AIDB has turned the row's pair off, so
/// that the tail's charge goes to VDDA and not into VBIAS.
pub const AID_MIRROR: &[Part] = &[
    n("XL1", "NL", "GN", "VSS", LEG_WIDTH, LOWER.1),
    fingers(n("XL2", "NA", "GN", "NL", LEG_WIDTH, UPPER.1), UPPER_FINGERS),
    n("XS", "VBIAS", "AID", "NA", 1000, 500),
    p("XKT", "T", "AIDD", "VDDA", 420, 500),
];

/// Devices of bias_tile outside its mirror cells and capacitors.
pub const TILE: &[Part] = &[
    // VCAS: the composite at a fifth of its width sinks from four long PMOS in series; with
    // VCAS near 0.2 V it runs in triode, at about 2.6 uA
    n("XC1", "NC", "IREF", "VSS", LOWER.0 / 5, LOWER.1),
    fingers(n("XC2", "VCAS", "IREF", "NC", UPPER.0 / 5, UPPER.1), UPPER_FINGERS),
    p("XE", "C0", "PD", "VDDA", 550, 500),
    p("XS1", "C1", "VCAS", "C0", 550, 3050),
    p("XS2", "C2", "VCAS", "C1", 550, 3050),
    p("XS3", "C3", "VCAS", "C2", 550, 3050),
    p("XS4", "VCAS", "VCAS", "C3", 550, 3050),
    // power-down
    n("XPI", "IREF", "PD", "VSS", 2000, 500),
    p("XPB", "VBIAS", "PDB", "VDDA", 1000, 500),
    n("XPC", "VCAS", "PD", "VSS", 1000, 500),
    n("XI0N", "PDB", "PD", "VSS", 500, 500),
    p("XI0P", "PDB", "PD", "VDDA", 1000, 500),
    // aid window: TM is held low during power-down and charged by a weak PMOS after it
    n("XTR", "TM", "PD", "VSS", 1000, 500),
    p("XT1", "TC", "VSS", "VDDA", 420, 20000),
    p("XT2", "TM", "VSS", "TC", 420, 20000),
    // long, because TM ramps through the threshold for about a microsecond and a short
    // inverter draws about 200 uA of crowbar current meanwhile
    n("XI1N", "TMB", "TM", "VSS", 500, 4000),
    p("XI1P", "TMB", "TM", "VDDA", 1000, 4000),
    n("XI2N", "DONE", "TMB", "VSS", 2000, 500),
    p("XI2P", "DONE", "TMB", "VDDA", 4000, 500),
    // AID = NOR(PD, DONE)
    p("XNP1", "NX", "PD", "VDDA", 4000, 500),
    p("XNP2", "AID", "DONE", "NX", 4000, 500),
    n("XNN1", "AID", "PD", "VSS", 2000, 500),
    n("XNN2", "AID", "DONE", "VSS", 2000, 500),
    n("XI3N", "AIDB", "AID", "VSS", 2000, 500),
    p("XI3P", "AIDB", "AID", "VDDA", 4000, 500),
    n("XI4N", "AIDD", "AIDB", "VSS", 500, 500),
    p("XI4P", "AIDD", "AIDB", "VDDA", 1000, 500),
    // aid gates: joined to the reference during the window, then parked off
    n("XGS", "GA", "AID", "VBIAS", 1000, 500),
    p("XGP", "GA", "AIDD", "VDDA", 1000, 500),
    n("XNS", "GN", "AID", "IREF", 1000, 500),
    n("XNQ", "GN", "AIDB", "VSS", 1000, 500),
];

/// Units of the replica: the reference over the unit current.
pub fn replica_units(description: &Description) -> u32 {
    (REFERENCE_UA / description.unit_current_ua).round() as u32
}

pub fn replica_pair(description: &Description) -> String {
    crate::netlist::switch_pair_name(replica_units(description))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_are_unique_and_sizes_legal() {
        for parts in [DIODE_MIRROR, AID_MIRROR, TILE] {
            let mut names: Vec<_> = parts.iter().map(|p| p.name).collect();
            names.sort();
            names.dedup();
            assert_eq!(names.len(), parts.len());
            assert!(parts.iter().all(|part| part.fingers >= 1));
            for part in parts {
                assert!(part.width >= crate::description::LEAST_WIDTH, "{}", part.name);
                assert!(part.length >= 500 && part.length <= 20000, "{}", part.name);
                assert_eq!(part.width % 5, 0);
            }
        }
    }

    #[test]
    fn composites_match_between_diode_and_legs() {
        let size = |parts: &[Part], name: &str| parts.iter().find(|p| p.name == name).map(|p| (p.width, p.length, p.fingers)).unwrap();
        for name in ["XL1", "XL2"] {
            assert_eq!(size(DIODE_MIRROR, name), size(AID_MIRROR, name));
        }
        let trimmed = |(width, length, fingers): (i64, i64, usize)| (width * LEG_WIDTH / LOWER.0, length, fingers);
        assert_eq!(trimmed(size(DIODE_MIRROR, "XD1")), size(DIODE_MIRROR, "XL1"));
        assert_eq!(trimmed(size(DIODE_MIRROR, "XD2")), size(DIODE_MIRROR, "XL2"));
        assert!(LEG_WIDTH > LOWER.0 && LEG_WIDTH - LOWER.0 < LOWER.0 / 200);
    }
}
