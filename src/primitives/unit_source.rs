use super::finish_well;
use super::mos::*;
use crate::description::UnitSize;
use crate::geometry::{Cell, Rect};
use crate::tech::*;

/// Spacing from the diffusion to the n-tap below it. It holds the well-tie rail, the source
/// rail and the drain pad apart by met1.2, and leaves the implants apart.
const TAP_GAP: i64 = 445;

/// Half height of the gate rail.
const RAIL_HALF: i64 = 145;

/// Half heights of the well-tie rail, which only covers the tap's mcons, and of the source
/// rail, which takes the matrix's via1 with via.4a above and below.
const WELL_HALF: i64 = MCON_1.value / 2 + MET1_4.value;
const SOURCE_HALF: i64 = VIA_1A.value / 2 + VIA_4A.value;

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

    // well tie on a rail of its own, so that the n-well joins no source rail
    let (_, tap_cuts) = ntap_strip_sparse(&mut cell, row.diff.x0, tap_y0, row.diff.x1, 3);
    for cut in &tap_cuts {
        let (cx, cy) = cut.centre();
        mcon_at(&mut cell, cx, cy);
    }
    let tap_y = tap_y0 + DIFFTAP_14.value / 2;
    let vwell = Rect::new(outline.x0, tap_y - WELL_HALF, outline.x1, tap_y + WELL_HALF);
    cell.add(MET1, vwell);
    cell.pin("VWELL", MET1, vwell);

    // source rail above it, reached by the source contact's li
    let source_y = vwell.y1 + MET1_2.value + SOURCE_HALF;
    let vdda = Rect::new(outline.x0, source_y - SOURCE_HALF, outline.x1, source_y + SOURCE_HALF);
    cell.add(MET1, vdda);
    cell.pin("VDDA", MET1, vdda);
    let source = &row.contacts[0];
    let cut = mcon_at(&mut cell, source.li.centre().0, source_y);
    cell.add(LI, Rect::new(source.li.x0, cut.y0, source.li.x1, source.li.y1));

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
        assert_eq!(names, vec!["D", "VBIAS", "VDDA", "VWELL"]);
        assert!(cell.pins.iter().all(|p| p.layer == MET1));
    }

    #[test]
    fn drain_pad_and_rails_keep_apart() {
        let cell = draw(size());
        let pin = |name: &str| cell.pins.iter().find(|p| p.name == name).unwrap().rect;
        let (drain, vdda, vbias, vwell) = (pin("D"), pin("VDDA"), pin("VBIAS"), pin("VWELL"));
        assert!(vdda.y0 - vwell.y1 >= MET1_2.value);
        assert!(drain.y0 - vdda.y1 >= MET1_2.value);
        assert!(vbias.y0 - drain.y1 >= MET1_2.value);
        assert!(drain.area() >= MET1_6.value);
    }

    #[test]
    fn diffusion_stays_within_latch_up_reach_of_the_well_tie() {
        let cell = draw(size());
        let tap = cell.shapes_on(TAP).next().unwrap();
        let inside = |c: &&Rect| c.x0 >= tap.x0 && c.x1 <= tap.x1 && c.y0 >= tap.y0 && c.y1 <= tap.y1;
        let centres: Vec<(i64, i64)> = cell.shapes_on(LICON).filter(inside).map(|c| c.centre()).collect();
        assert_eq!(centres.len(), 3);
        let diff = cell.shapes_on(DIFF).next().unwrap();
        for (x, y) in [(diff.x0, diff.y0), (diff.x1, diff.y0), (diff.x0, diff.y1), (diff.x1, diff.y1)] {
            let nearest = centres
                .iter()
                .map(|&(cx, cy)| (((x - cx).pow(2) + (y - cy).pow(2)) as f64).sqrt())
                .fold(f64::MAX, f64::min);
            assert!(nearest <= LU_3.value as f64, "{} nm from a tap licon", nearest);
        }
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
