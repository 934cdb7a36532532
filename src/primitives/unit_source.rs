use super::finish_well;
use super::mos::*;
use crate::description::UnitSize;
use crate::geometry::{Cell, Rect};
use crate::tech::*;

/// Spacing from the diffusion to the n-tap below it; leaves the implants apart.
const TAP_GAP: i64 = 400;

/// Half height of the supply and bias rails.
const RAIL_HALF: i64 = 145;

/// Draws the unit source. Its outline is the pitch at which the matrix repeats it: the
/// n-well and the rails run to the outline, so that neighbours merge them on abutment.
pub fn draw(size: UnitSize) -> Cell {
    let mut cell = Cell::new("unit_source");

    // series stack
    let mut pieces = vec![Piece::Contact("VDDA"), Piece::Gate("VBIAS", size.length)];
    for _ in 1..size.devices {
        pieces.push(Piece::Joint);
        pieces.push(Piece::Gate("VBIAS", size.length));
    }
    pieces.push(Piece::Contact("D"));
    let row = draw_row(&mut cell, 0, 0, size.width, &pieces);

    // outline
    let tap_y0 = -TAP_GAP - DIFFTAP_14.value;
    let gate_y = row.diff.y1 + GATE_CONTACT_OFFSET;
    let top = gate_y + LICON_1.value / 2 + NPC_ENCLOSURE.value + NPC_1.value / 2;
    let outline = Rect::new(
        -DIFFTAP_17.value,
        tap_y0 - DIFFTAP_19.value,
        row.diff.x1 + DIFFTAP_17.value,
        snap(top + GRID.value - 1),
    );

    // common gate; one cut a gate, because the matrix repeats the unit over a thousand
    // times and every cut is a node of the extracted VBIAS net
    let mut gate_cuts = Vec::new();
    let mut gate_li: Option<Rect> = None;
    for gate in &row.gates {
        let (li, cuts) = gate_contact_single(&mut cell, gate, &row.diff, true);
        gate_li = Some(gate_li.map_or(li, |all| all.union(&li)));
        gate_cuts.extend(cuts);
    }
    cell.add(LI, gate_li.unwrap());
    for cut in &gate_cuts {
        let (cx, cy) = cut.centre();
        mcon_at(&mut cell, cx, cy);
    }

    // one npc over both gate contacts
    let span = gate_cuts.iter().fold(gate_cuts[0], |acc, c| acc.union(c));
    cell.add(NPC, span.grow(NPC_ENCLOSURE.value, NPC_ENCLOSURE.value));
    let vbias = Rect::new(outline.x0, gate_y - RAIL_HALF, outline.x1, gate_y + RAIL_HALF);
    cell.add(MET1, vbias);
    cell.pin("VBIAS", MET1, vbias);

    // well tie and source on VDDA
    let (tap_li, tap_cuts) = ntap_strip_sparse(&mut cell, row.diff.x0, tap_y0, row.diff.x1, 3);
    let source = &row.contacts[0];
    cell.add(LI, Rect::new(source.li.x0, tap_li.y0, source.li.x1, source.li.y1));
    for cut in &tap_cuts {
        let (cx, cy) = cut.centre();
        mcon_at(&mut cell, cx, cy);
    }
    let tap_y = tap_y0 + DIFFTAP_14.value / 2;
    let vdda = Rect::new(outline.x0, tap_y - RAIL_HALF, outline.x1, tap_y + RAIL_HALF);
    cell.add(MET1, vdda);
    cell.pin("VDDA", MET1, vdda);

    // drain
    let drain = row.contacts.last().unwrap();
    let pad = strap(&mut cell, &drain.cuts, true);
    cell.pin("D", MET1, pad);

    finish_well(&mut cell, outline);
    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    fn size() -> UnitSize {
        UnitSize {
            width: 500,
            length: 3000,
            devices: 2,
        }
    }

    #[test]
    fn ports_are_labelled_on_met1() {
        let cell = draw(size());
        let mut names: Vec<_> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        names.sort();
        assert_eq!(names, vec!["D", "VBIAS", "VDDA"]);
        assert!(cell.pins.iter().all(|p| p.layer == MET1));
    }

    #[test]
    fn drain_pad_clears_both_rails() {
        let cell = draw(size());
        let pin = |name: &str| cell.pins.iter().find(|p| p.name == name).unwrap().rect;
        let (drain, vdda, vbias) = (pin("D"), pin("VDDA"), pin("VBIAS"));
        assert!(drain.y0 - vdda.y1 >= MET1_2.value);
        assert!(vbias.y0 - drain.y1 >= MET1_2.value);
        assert!(drain.area() >= MET1_6.value);
    }

    #[test]
    fn gates_follow_the_size() {
        for devices in [2, 3] {
            let cell = draw(UnitSize { devices, ..size() });
            let well = cell.shapes_on(NWELL).next().unwrap();
            let diff = cell.shapes_on(DIFF).next().unwrap();
            assert_eq!(diff.height(), 500);
            let expected = 2 * CONTACT_SPAN + devices as i64 * 3000 + (devices as i64 - 1) * JOINT_SPAN;
            assert_eq!(diff.width(), expected);
            assert!(diff.x0 - well.x0 >= DIFFTAP_17.value);
        }
    }
}
