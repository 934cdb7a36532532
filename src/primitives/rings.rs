use super::mos::{cut_offsets, snap};
use crate::geometry::{Cell, Rect};
use crate::tech::*;
use std::rc::Rc;

/// Tap width of the guard rings; wide enough for a licon with licon.7 on both sides.
pub const TAP_WIDTH: i64 = 500;

/// Pitch of the rings' licons and mcons; denser cuts would only add nodes to the
/// extracted supply nets.
pub const CUT_PITCH: i64 = 2000;

/// Space between the dummy ring's outline and the n-well ring's tap.
pub const NWELL_RING_GAP: i64 = 600;

/// Space between the n-well and the substrate ring's tap.
pub const SUBSTRATE_RING_GAP: i64 = 1000;

/// Four rectangles of one layer around `inner`, `width` wide, inner edge on `inner`.
pub fn frame(cell: &mut Cell, layer: Layer, inner: Rect, width: i64) {
    let outer = inner.grow(width, width);
    cell.add(layer, Rect::new(outer.x0, outer.y0, outer.x1, inner.y0));
    cell.add(layer, Rect::new(outer.x0, inner.y1, outer.x1, outer.y1));
    cell.add(layer, Rect::new(outer.x0, inner.y0, inner.x0, inner.y1));
    cell.add(layer, Rect::new(inner.x1, inner.y0, outer.x1, inner.y1));
}

/// Cuts of `size` at `pitch` along the middle of each side of a frame, clear of its corners.
fn frame_cuts(cell: &mut Cell, layer: Layer, inner: Rect, width: i64, size: i64, pitch: i64) {
    let middle = width / 2;
    for offset in cut_offsets(inner.width(), 0, size, pitch) {
        let x = inner.x0 + offset;
        for cy in [inner.y0 - middle, inner.y1 + middle] {
            cell.add(layer, Rect::new(x, snap(cy - size / 2), x + size, snap(cy - size / 2) + size));
        }
    }
    for offset in cut_offsets(inner.height(), 0, size, pitch) {
        let y = inner.y0 + offset;
        for cx in [inner.x0 - middle, inner.x1 + middle] {
            cell.add(layer, Rect::new(snap(cx - size / 2), y, snap(cx - size / 2) + size, y + size));
        }
    }
}

/// A contacted tap loop with its implant, li and met1; the met1 reaches in to `metal_inner`.
fn tap_frame(cell: &mut Cell, implant: Layer, tap_inner: Rect, metal_inner: Rect) -> Rect {
    frame(cell, TAP, tap_inner, TAP_WIDTH);
    frame(cell, implant, tap_inner.grow(-PSD_5A.value, -PSD_5A.value), TAP_WIDTH + 2 * PSD_5A.value);
    frame(cell, LI, tap_inner, TAP_WIDTH);
    frame_cuts(cell, LICON, tap_inner, TAP_WIDTH, LICON_1.value, CUT_PITCH);
    frame_cuts(cell, MCON, tap_inner, TAP_WIDTH, MCON_1.value, CUT_PITCH);
    let metal_outer = tap_inner.grow(TAP_WIDTH + MET1_4.value + 170, TAP_WIDTH + MET1_4.value + 170);
    frame(cell, MET1, metal_inner, metal_outer.x1 - metal_inner.x1);
    metal_outer
}

/// A unit source with every terminal on its well-tie rail. The source and gate rails stop
/// short of the outline, so that a dummy beside a row of units never touches the row's
/// VDDA or VBIAS rail, and only the well-tie rail reaches its neighbours.
pub fn dummy_unit(unit: &Cell) -> Cell {
    let pin = |name: &str| unit.pins.iter().find(|p| p.name == name).expect("unit pin").rect;
    let (vwell, vdda, vbias, drain) = (pin("VWELL"), pin("VDDA"), pin("VBIAS"), pin("D"));
    let mut cell = Cell::new("dummy_unit");
    cell.outline = unit.outline;
    for shape in &unit.shapes {
        if shape.layer == MET1 && (shape.rect == vbias || shape.rect == vdda) {
            cell.add(MET1, shape.rect.grow(-MET1_2.value, 0));
        } else {
            cell.add(shape.layer, shape.rect);
        }
    }
    cell.add(MET1, Rect::new(drain.x0, vwell.y0, drain.x1, vbias.y1));
    cell
}

/// One unit of dummies around `matrix`, whose corner is at the origin.
pub fn dummy_ring(matrix: Rect, dummy: &Rc<Cell>) -> Cell {
    let outline = dummy.outline.expect("dummy without an outline");
    let (width, height) = (outline.width(), outline.height());
    assert_eq!(matrix.width() % width, 0);
    assert_eq!(matrix.height() % height, 0);
    let columns = matrix.width() / width;
    let rows = matrix.height() / height;

    let mut cell = Cell::new("dummy_ring");
    for column in -1..=columns {
        for row in -1..=rows {
            if column >= 0 && column < columns && row >= 0 && row < rows {
                continue;
            }
            cell.instance(dummy, matrix.x0 + column * width, matrix.y0 + row * height);
        }
    }
    let ring = matrix.grow(width, height);
    cell.add(HVI, ring);
    cell.add(BOUNDARY, ring);
    cell.outline = Some(ring);

    // one label for the standalone cell, on the bottom left dummy's well-tie rail; the
    // others join it through the n-well
    let rail = dummy
        .shapes_on(MET1)
        .filter(|r| r.width() == width)
        .min_by_key(|r| r.y0)
        .expect("dummy without a full-width rail");
    cell.pin("VWELL", MET1, rail.shift(ring.x0, ring.y0));
    cell
}

/// n+ tap loop in n-well on VWELL around `inner`; its n-well joins the matrix's, and its
/// met1 meets the dummies' well-tie rails at the ends of every row.
pub fn nwell_ring(inner: Rect) -> Cell {
    let mut cell = Cell::new("nwell_ring");
    let tap_inner = inner.grow(NWELL_RING_GAP, NWELL_RING_GAP);
    let metal = tap_frame(&mut cell, NSDM, tap_inner, inner);
    let well_width = NWELL_RING_GAP + TAP_WIDTH + DIFFTAP_19.value;
    frame(&mut cell, NWELL, inner, well_width);
    frame(&mut cell, HVI, inner, well_width);
    let outline = inner.grow(well_width, well_width);
    cell.add(BOUNDARY, outline);
    cell.outline = Some(outline);
    let side = Rect::new(metal.x0, inner.y0, inner.x0, inner.y0 + 2 * MET1_1.value);
    cell.pin("VWELL", MET1, side);
    cell
}

/// p+ tap loop on VSS around `inner`, the n-well's outer edge.
pub fn substrate_ring(inner: Rect) -> Cell {
    let mut cell = Cell::new("substrate_ring");
    let tap_inner = inner.grow(SUBSTRATE_RING_GAP, SUBSTRATE_RING_GAP);
    let metal_inner = tap_inner.grow(-(MET1_4.value + 170), -(MET1_4.value + 170));
    let metal = tap_frame(&mut cell, PSDM, tap_inner, metal_inner);
    let outline = metal.grow(PSD_5A.value, PSD_5A.value);
    frame(&mut cell, HVI, inner, outline.x1 - inner.x1);
    cell.add(BOUNDARY, outline);
    cell.outline = Some(outline);
    let side = Rect::new(metal.x0, tap_inner.y0, metal_inner.x0, tap_inner.y0 + 2 * MET1_1.value);
    cell.pin("VSS", MET1, side);
    cell
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::UnitSize;
    use crate::primitives::unit_source;

    fn unit() -> Cell {
        unit_source::draw(UnitSize {
            width: 420,
            length: 3050,
            devices: 2,
        })
    }

    #[test]
    fn dummy_ties_every_rail_to_the_well() {
        let unit = unit();
        let dummy = dummy_unit(&unit);
        assert!(dummy.pins.is_empty());
        let outline = dummy.outline.unwrap();
        let pin = |name: &str| unit.pins.iter().find(|p| p.name == name).unwrap().rect;
        let metal: Vec<_> = dummy.shapes_on(MET1).collect();
        let short: Vec<_> = metal.iter().filter(|r| r.width() == outline.width() - 2 * MET1_2.value).collect();
        assert_eq!(short.len(), 2);
        assert!(short.iter().all(|r| r.x0 == outline.x0 + MET1_2.value));
        let full: Vec<_> = metal.iter().filter(|r| r.width() == outline.width()).collect();
        assert_eq!(full.len(), 1);
        assert_eq!(**full[0], pin("VWELL"));
        let jumper = metal.iter().max_by_key(|r| r.height()).unwrap();
        assert_eq!((jumper.y0, jumper.y1), (pin("VWELL").y0, pin("VBIAS").y1));
        assert!(short.iter().all(|r| jumper.x0 >= r.x0 && jumper.x1 <= r.x1));
    }

    #[test]
    fn dummy_ring_surrounds_the_matrix_once() {
        let dummy = Rc::new(dummy_unit(&unit()));
        let pitch = dummy.outline.unwrap();
        let matrix = Rect::new(0, 0, 4 * pitch.width(), 3 * pitch.height());
        let ring = dummy_ring(matrix, &dummy);
        assert_eq!(ring.references.len(), 6 * 5 - 4 * 3);
        assert_eq!(ring.outline.unwrap(), matrix.grow(pitch.width(), pitch.height()));
        for reference in &ring.references {
            let placed = pitch.shift(reference.dx, reference.dy);
            let inside = placed.x0 >= matrix.x0 && placed.x1 <= matrix.x1 && placed.y0 >= matrix.y0 && placed.y1 <= matrix.y1;
            assert!(!inside);
        }
    }

    #[test]
    fn tap_rings_stay_clear_of_what_they_surround() {
        let inner = Rect::new(0, 0, 20_000, 30_000);
        let ring = nwell_ring(inner);
        for rect in ring.shapes_on(TAP) {
            let gap = (inner.x0 - rect.x1).max(rect.x0 - inner.x1).max(inner.y0 - rect.y1).max(rect.y0 - inner.y1);
            assert!(gap >= NWELL_RING_GAP);
        }
        let outer = ring.outline.unwrap();
        let substrate = substrate_ring(outer);
        for rect in substrate.shapes_on(TAP) {
            let gap = (outer.x0 - rect.x1).max(rect.x0 - outer.x1).max(outer.y0 - rect.y1).max(rect.y0 - outer.y1);
            assert!(gap >= SUBSTRATE_RING_GAP);
        }
    }
}
