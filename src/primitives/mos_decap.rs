use super::finish_well;
use super::mos::*;
use crate::bias;
use crate::description::LoadSize;
use crate::geometry::{Cell, Rect};
use crate::tech::*;

/// Bottom-plate bar below the strip, clear of the contacts' li by li.3.
pub const BAR_DROP: i64 = 400;

/// Drawn capacitor: the li that joins the gates (top plate) and the one that joins every
/// contact (bottom plate), and the n-well that the caller must tie to the bottom plate.
pub struct Decap {
    pub top: Rect,
    pub top_cuts: Vec<Rect>,
    pub bottom: Rect,
    pub diff: Rect,
    pub well: Rect,
}

/// Length of the strip, n-well enclosure included.
pub fn well_width(size: LoadSize) -> i64 {
    let fingers = size.fingers as i64;
    (fingers + 1) * CONTACT_SPAN + fingers * size.length + 2 * DIFFTAP_17.value
}

/// Height from the bottom-plate bar to the top of the gate pads.
pub fn height(size: LoadSize) -> i64 {
    BAR_DROP + size.finger_width + GATE_CONTACT_OFFSET + PAD_HALF_HEIGHT
}

/// Licons in each contact column, on each gate and on the n-tap of the standalone cell. The
/// tile holds sixteen of these cells and every cut adds to its extracted netlist, while the
/// plates carry only the charge of the bias nodes and the well next to nothing. The two tap
/// licons sit at a quarter and three quarters of the strip, which keeps every p-diffusion
/// within 11 um of one, inside LU.3.
const SPARSE_COLUMN: usize = 3;
const SPARSE_GATE: usize = 1;
const SPARSE_TAP: usize = 2;

/// Draws a PMOS capacitor of equal fingers with its bottom-plate bar's lower edge at y0 and
/// its well's left edge at x0. The gates are contacted above the strip.
pub fn draw_into(cell: &mut Cell, x0: i64, y0: i64, size: LoadSize) -> Decap {
    draw_into_with(cell, x0, y0, size, None)
}

/// As draw_into, with at most `count` licons in each contact column and on each gate.
pub fn draw_into_sparse(cell: &mut Cell, x0: i64, y0: i64, size: LoadSize, count: (usize, usize)) -> Decap {
    draw_into_with(cell, x0, y0, size, Some(count))
}

fn draw_into_with(cell: &mut Cell, x0: i64, y0: i64, size: LoadSize, count: Option<(usize, usize)>) -> Decap {
    let mut pieces = vec![Piece::Contact("BOTTOM")];
    for _ in 0..size.fingers {
        pieces.push(Piece::Gate("TOP", size.length));
        pieces.push(Piece::Contact("BOTTOM"));
    }
    let diff_x0 = x0 + DIFFTAP_17.value;
    let diff_y0 = y0 + BAR_DROP;
    let row = match count {
        Some((column, _)) => draw_row_sparse(cell, Polarity::Pmos, diff_x0, diff_y0, size.finger_width, &pieces, column),
        None => draw_row(cell, diff_x0, diff_y0, size.finger_width, &pieces),
    };

    // top plate
    let mut top: Option<Rect> = None;
    let mut top_cuts = Vec::new();
    for gate in &row.gates {
        let (li, cuts) = match count {
            Some((_, per_gate)) => gate_contact_sparse(cell, gate, &row.diff, true, per_gate),
            None => gate_contact(cell, gate, &row.diff, true),
        };
        top = Some(top.map_or(li, |all| all.union(&li)));
        top_cuts.extend(cuts);
    }
    let top = top.expect("a capacitor with no finger");
    cell.add(LI, top);
    // the gates sit closer than npc.2, so one npc covers them all
    let span = top_cuts.iter().fold(top_cuts[0], |acc, c| acc.union(c));
    cell.add(NPC, span.grow(NPC_ENCLOSURE.value, NPC_ENCLOSURE.value));

    // bottom plate
    let bottom = Rect::new(row.diff.x0, y0, row.diff.x1, y0 + LI_1.value);
    cell.add(LI, bottom);
    for contact in &row.contacts {
        cell.add(LI, Rect::new(contact.li.x0, bottom.y0, contact.li.x1, contact.li.y1));
    }

    let well = Rect::new(x0, row.diff.y0 - DIFFTAP_17.value, row.diff.x1 + DIFFTAP_17.value, row.diff.y1 + DIFFTAP_17.value);
    cell.add(NWELL, well);
    Decap {
        top,
        top_cuts,
        bottom,
        diff: row.diff,
        well,
    }
}

/// Drop from the bottom-plate bar to the n-tap below it. The tap's li overlaps the bar, and
/// the tap keeps difftap.3 from the strip.
const TAP_DROP: i64 = 200;

/// Size of the standalone capacitor cell.
pub fn cell_size() -> LoadSize {
    LoadSize {
        finger_width: bias::DECAP_WIDTH,
        fingers: bias::DECAP_FINGERS,
        length: bias::DECAP_LENGTH,
    }
}

/// The capacitor as a cell of its own: TOP on the gates, BOTTOM on the rest and on the
/// n-well, both on met1 bars across the cell with no met2 above them.
pub fn draw(size: LoadSize) -> Cell {
    let mut cell = Cell::new("mos_decap");
    let decap = draw_into_sparse(&mut cell, 0, 0, size, (SPARSE_COLUMN, SPARSE_GATE));

    // well tie under the bottom plate
    let tap_y0 = decap.bottom.y0 - TAP_DROP;
    let (tap_li, tap_cuts) = ntap_strip_centred(&mut cell, decap.diff.x0, tap_y0, decap.diff.x1, SPARSE_TAP);
    cell.add(LI, Rect::new(tap_li.x0, tap_li.y0, tap_li.x1, decap.bottom.y1));

    // one mcon over each tap licon and one at each end of the top plate
    let bottom = strap_sparse(&mut cell, &[tap_row(&tap_li)], false, &tap_cuts);
    let ends = [decap.top_cuts[0], *decap.top_cuts.last().unwrap()];
    let top = strap_sparse(&mut cell, &decap.top_cuts, false, &ends);
    cell.pin("TOP", MET1, top);
    cell.pin("BOTTOM", MET1, bottom);

    // outline: half of npc.2 above the gate pads, so that stacked cells abut
    let npc_top = decap.top.centre().1 + LICON_1.value / 2 + NPC_ENCLOSURE.value;
    let outline = Rect::new(
        decap.well.x0,
        tap_y0 - DIFFTAP_19.value,
        decap.well.x1,
        snap(npc_top + NPC_1.value / 2 + GRID.value - 1),
    );
    finish_well(&mut cell, outline);
    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    fn size() -> LoadSize {
        LoadSize {
            finger_width: 1575,
            fingers: 4,
            length: 500,
        }
    }

    #[test]
    fn strip_fills_the_well_width() {
        let mut cell = Cell::new("probe");
        let decap = draw_into(&mut cell, 0, 0, size());
        assert_eq!(decap.well.width(), well_width(size()));
        assert_eq!(decap.diff.height(), 1575);
        assert_eq!(cell.shapes_on(POLY).filter(|p| p.height() > 1575).count(), 4);
        assert_eq!(decap.top.y1 - decap.bottom.y0, height(size()));
    }

    #[test]
    fn plates_keep_li_spacing() {
        let mut cell = Cell::new("probe");
        let decap = draw_into(&mut cell, 0, 0, size());
        // the contacts' li reach down to the bottom bar and stop short of the top plate
        let highest_contact = cell.shapes_on(LI).filter(|r| r.y0 == decap.bottom.y0 && r.height() > LI_1.value).map(|r| r.y1).max().unwrap();
        assert!(decap.top.y0 - highest_contact >= LI_3.value);
    }

    #[test]
    fn cell_is_sparse_and_loads_stay_full() {
        let size = cell_size();
        let mut loads = Cell::new("probe");
        draw_into(&mut loads, 0, 0, size);
        let cell = draw(size);
        let columns = size.fingers + 1;
        let cuts = cell.shapes_on(LICON).count();
        assert_eq!(cuts, columns * SPARSE_COLUMN + size.fingers * SPARSE_GATE + SPARSE_TAP);
        let pin = |name: &str| cell.pins.iter().find(|p| p.name == name).unwrap().rect;
        assert!(pin("TOP").width() > well_width(size) / 2 && pin("BOTTOM").width() > well_width(size) / 2);
        assert!(loads.shapes_on(LICON).count() > 3 * cuts);
        assert_eq!(cell.shapes_on(MCON).count(), SPARSE_TAP + 2);
    }

    #[test]
    fn cell_ties_the_well_to_the_bottom_plate() {
        let cell = draw(cell_size());
        let mut names: Vec<_> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        names.sort();
        assert_eq!(names, vec!["BOTTOM", "TOP"]);
        assert!(cell.pins.iter().all(|p| p.layer == MET1));
        assert_eq!(cell.shapes_on(MET2).count(), 0);
        let outline = cell.outline.unwrap();
        assert_eq!(outline.width(), well_width(cell_size()));
        let tap = *cell.shapes_on(TAP).next().unwrap();
        let diff = *cell.shapes_on(DIFF).next().unwrap();
        assert!(diff.y0 - tap.y1 >= DIFFTAP_3.value);
        assert!(tap.y0 - outline.y0 >= DIFFTAP_19.value);
        let pin = |name: &str| cell.pins.iter().find(|p| p.name == name).unwrap().rect;
        assert!(pin("TOP").y0 - pin("BOTTOM").y1 >= MET1_2.value);
    }
}
