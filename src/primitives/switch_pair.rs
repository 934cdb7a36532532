use super::finish_well;
use super::mos::*;
use crate::description::SwitchSize;
use crate::geometry::{Cell, Rect};
use crate::tech::*;

/// The n-tap sits above the switch gate contacts.
const TAP_OFFSET: i64 = 900;

const RAIL_HALF: i64 = 145;

/// Draws the switch pair: cascode, switch, shared tail, switch, cascode on one strip,
/// in one n-well that the tail ties.
pub fn draw(size: SwitchSize) -> Cell {
    assert_eq!(size.switch_width, size.cascode_width, "switch and cascode widths differ");
    let mut cell = Cell::new(&crate::netlist::switch_pair_name(size.weight));
    let pieces = [
        Piece::Contact("OUTP"),
        Piece::Gate("VCAS", size.cascode_length),
        Piece::Joint,
        Piece::Gate("S", size.switch_length),
        Piece::Contact("TAIL"),
        Piece::Gate("SB", size.switch_length),
        Piece::Joint,
        Piece::Gate("VCAS", size.cascode_length),
        Piece::Contact("OUTN"),
    ];
    let row = draw_row(&mut cell, 0, 0, size.switch_width, &pieces);

    // outline
    let tap_y0 = row.diff.y1 + TAP_OFFSET;
    let tap_y1 = tap_y0 + DIFFTAP_14.value;
    let cascode_y = row.diff.y0 - GATE_CONTACT_OFFSET;
    let bottom = cascode_y - LICON_1.value / 2 - NPC_ENCLOSURE.value - NPC_1.value / 2;
    let outline = Rect::new(
        -DIFFTAP_17.value,
        snap(bottom.min(-DIFFTAP_17.value)),
        row.diff.x1 + DIFFTAP_17.value,
        tap_y1 + DIFFTAP_19.value,
    );

    // cascode gates below, joined on met1
    let mut cascode_cuts = Vec::new();
    for gate in row.gates.iter().filter(|g| g.net == "VCAS") {
        let (_, cuts) = gate_contact(&mut cell, gate, &row.diff, false);
        mcons(&mut cell, &cuts, false);
        cascode_cuts.extend(cuts);
    }
    // the rail runs the full width, under the output straps, to screen them from the
    // S and SB routes that the switch cell brings up from below
    let vcas = Rect::new(outline.x0, cascode_y - RAIL_HALF, outline.x1, cascode_y + RAIL_HALF);
    cell.add(MET1, vcas);
    cell.pin("VCAS", MET1, vcas);

    // switch gates above
    for gate in row.gates.iter().filter(|g| g.net == "S" || g.net == "SB") {
        let (_, cuts) = gate_contact(&mut cell, gate, &row.diff, true);
        let pad = strap(&mut cell, &cuts, false);
        cell.pin(&gate.net, MET1, pad);
    }

    // tail and well tie
    let (tap_li, tap_cuts) = ntap_strip(&mut cell, row.diff.x0, tap_y0, row.diff.x1);
    let tail = row.contacts.iter().find(|c| c.net == "TAIL").unwrap();
    cell.add(LI, Rect::new(tail.li.x0, tail.li.y0, tail.li.x1, tap_li.y1));
    mcons(&mut cell, &tap_cuts, false);
    let tap_y = tap_y0 + DIFFTAP_14.value / 2;
    let rail = Rect::new(outline.x0, tap_y - RAIL_HALF, outline.x1, tap_y + RAIL_HALF);
    cell.add(MET1, rail);
    cell.pin("TAIL", MET1, rail);

    // outputs
    for contact in row.contacts.iter().filter(|c| c.net.starts_with("OUT")) {
        let strip = strap(&mut cell, &contact.cuts, true);
        cell.pin(&contact.net, MET1, strip);
    }

    finish_well(&mut cell, outline);
    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell() -> Cell {
        draw(SwitchSize {
            weight: 16,
            switch_width: 6720,
            switch_length: 500,
            cascode_width: 6720,
            cascode_length: 500,
        })
    }

    #[test]
    fn every_port_has_one_pin() {
        let cell = cell();
        let mut names: Vec<_> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        names.sort();
        assert_eq!(names, vec!["OUTN", "OUTP", "S", "SB", "TAIL", "VCAS"]);
    }

    #[test]
    fn pins_keep_met1_spacing() {
        let cell = cell();
        for (i, a) in cell.pins.iter().enumerate() {
            for b in &cell.pins[i + 1..] {
                let dx = (b.rect.x0 - a.rect.x1).max(a.rect.x0 - b.rect.x1);
                let dy = (b.rect.y0 - a.rect.y1).max(a.rect.y0 - b.rect.y1);
                assert!(dx.max(dy) >= MET1_2.value, "{} and {} too close", a.name, b.name);
            }
        }
    }

    #[test]
    fn one_well_under_all_four_devices() {
        let cell = cell();
        assert_eq!(cell.shapes_on(NWELL).count(), 1);
        let well = cell.shapes_on(NWELL).next().unwrap();
        let diff = cell.shapes_on(DIFF).next().unwrap();
        assert!(diff.x0 - well.x0 >= DIFFTAP_17.value && well.x1 - diff.x1 >= DIFFTAP_17.value);
        let tap = cell.shapes_on(TAP).next().unwrap();
        assert!(well.y1 - tap.y1 >= DIFFTAP_19.value);
    }
}
