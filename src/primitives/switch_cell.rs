use super::mos::*;
use super::{latch_driver, mos_decap, switch_pair};
use crate::description::{Description, LEAST_WIDTH};
use crate::geometry::{Cell, Pin, Rect};
use crate::netlist::switch_cell_name;
use crate::tech::*;

/// Half of nwell.8, kept from the outline so that cells of different well nets abut.
const WELL_MARGIN: i64 = NWELL_8.value / 2;

/// Half width of the met2 routes: a via on them gets met2.4 on both sides.
const ROUTE_HALF: i64 = VIA_1A.value / 2 + MET2_4.value;

/// Height of the S and SB jogs above the latch.
const JOG_RISE: i64 = 500;

/// Distance of the VDDD walls from the pair's outline, inside the gaps that the wells need.
const WALL_DISTANCE: i64 = WELL_MARGIN / 2;

fn pin<'a>(pins: &'a [Pin], name: &str) -> &'a Rect {
    &pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no pin {}", name)).rect
}

/// Reach of a met2 route past its end point: a via there gets met2.5 along the route.
const ROUTE_END: i64 = VIA_1A.value / 2 + MET2_5.value;

/// met2 along horizontal and vertical legs through the points. The ends reach ROUTE_END
/// past the first and last points, for their vias; corners are square, so that no notch
/// is left between legs that double back.
fn path(cell: &mut Cell, points: &[(i64, i64)]) {
    let last = points.len() - 1;
    for (index, leg) in points.windows(2).enumerate() {
        let ((x0, y0), (x1, y1)) = (leg[0], leg[1]);
        assert!(x0 == x1 || y0 == y1, "route leg is not straight");
        let start = if index == 0 { ROUTE_END } else { ROUTE_HALF };
        let end = if index + 1 == last { ROUTE_END } else { ROUTE_HALF };
        let metal = if x0 == x1 {
            let (low, high) = if y0 <= y1 { (y0 - start, y1 + end) } else { (y1 - end, y0 + start) };
            Rect::new(x0 - ROUTE_HALF, low, x0 + ROUTE_HALF, high)
        } else {
            let (low, high) = if x0 <= x1 { (x0 - start, x1 + end) } else { (x1 - end, x0 + start) };
            Rect::new(low, y0 - ROUTE_HALF, high, y0 + ROUTE_HALF)
        };
        cell.add(MET2, metal);
    }
}

/// Via from met2 down onto a met1 pad, with the met1 grown to enclose it.
fn via_on_met1(cell: &mut Cell, pad: &Rect) -> (i64, i64) {
    let (cx, cy) = pad.centre();
    via_at(cell, cx, cy);
    cell.add(MET1, Rect::centred(cx, cy, VIA_PAD.0, VIA_PAD.1).union(pad));
    (cx, cy)
}

/// Every switch cell of a description has the outline of the unary one, with room for the
/// largest load, so that the cells of all weights stand in one row.
///
/// Whatever S and SB reach near the pair is drawn mirror-symmetric about the pair's middle:
/// the two jogs, the two branches and the two loads, S's on the left and SB's on the right.
/// Both couple to TAIL and the outputs through fractions of an fF, and in the one-unit cell
/// each aF of difference between them is about 1.6 ps of net charge per transition.
pub fn draw(description: &Description, weight: u32) -> Cell {
    let mut cell = Cell::new(&switch_cell_name(weight));
    let latch = latch_driver::draw(description.latch);
    let pair = switch_pair::draw(description.pair(weight));
    let unary = switch_pair::draw(description.pair(description.unary_weight()));
    let loads: Vec<_> = description.weights().into_iter().filter_map(|w| description.load(w)).collect();
    let side = loads.iter().map(|&load| mos_decap::well_width(load)).max().map_or(0, |width| width + NWELL_8.value);

    // outline, with the latch's S and SB stripes either side of the pair's middle
    let latch_box = latch.outline.unwrap();
    let pair_box = pair.outline.unwrap();
    let stripes_middle = (pin(&latch.pins, "S").centre().0 + pin(&latch.pins, "SB").centre().0) / 2;
    let axis = snap((WELL_MARGIN + side + pair_box.width() / 2).max(stripes_middle));
    let pair_x = axis - pair_box.width() / 2;
    let latch_x = axis - stripes_middle;
    let width = (latch_x + latch_box.width()).max(2 * axis);
    // the latch keeps its well WELL_MARGIN below its top edge, the pair's well fills its outline
    let pair_y = latch_box.height() + NWELL_8.value - WELL_MARGIN;
    let height = pair_y + unary.outline.unwrap().height() + WELL_MARGIN;
    let outline = Rect::new(0, 0, width, height);

    let skip = [BOUNDARY, HVI];
    let latch_pins = cell.place(&latch, latch_x, 0, &skip);
    let pair_pins = cell.place(&pair, pair_x, pair_y, &skip);
    let latch_top = latch_box.height();

    // rails to the full width
    for name in ["VDDD", "VSS"] {
        let rail = *pin(&latch_pins, name);
        let full = Rect::new(0, rail.y0, width, rail.y1);
        cell.add(MET1, full);
        cell.pin(name, MET1, full);
    }
    for name in ["D", "CLK"] {
        cell.pin(name, MET2, *pin(&latch_pins, name));
    }
    for name in ["TAIL", "VCAS", "OUTP", "OUTN"] {
        cell.pin(name, MET1, *pin(&pair_pins, name));
    }
    let rail = *pin(&latch_pins, "VDDD");

    // S and SB up to the switch gates, jogging towards each other at one height
    let s_stripe = *pin(&latch_pins, "S");
    let sb_stripe = *pin(&latch_pins, "SB");
    let (s_x, sb_x) = (s_stripe.centre().0, sb_stripe.centre().0);
    let (s_gate_x, s_gate_y) = via_on_met1(&mut cell, pin(&pair_pins, "S"));
    let (sb_gate_x, sb_gate_y) = via_on_met1(&mut cell, pin(&pair_pins, "SB"));
    assert!(s_x < s_gate_x && s_gate_x < sb_gate_x && sb_gate_x < sb_x, "S and SB stripes must flank the switch gates");
    assert!(s_gate_x + ROUTE_END + MET2_2.value <= sb_gate_x - ROUTE_END, "S and SB gates too close to route");
    let jog = latch_top + JOG_RISE;
    assert!(jog + ROUTE_HALF + MET2_2.value <= pair_y, "no room for the jogs below the pair");
    for (stripe, x, gate_x, gate_y) in [(s_stripe, s_x, s_gate_x, s_gate_y), (sb_stripe, sb_x, sb_gate_x, sb_gate_y)] {
        path(&mut cell, &[(x, stripe.y1 - ROUTE_END), (x, jog), (gate_x, jog), (gate_x, gate_y)]);
    }

    // VDDD walls on li, met1 and met2 either side of the pair, at equal distance
    let wall_top = height - WELL_MARGIN / 2;
    for x in [pair_x - WALL_DISTANCE, pair_x + pair_box.width() + WALL_DISTANCE] {
        cell.add(MET1, Rect::new(x - ROUTE_HALF, rail.y0, x + ROUTE_HALF, wall_top));
        cell.add(MET2, Rect::new(x - ROUTE_HALF, rail.y0, x + ROUTE_HALF, wall_top));
        cell.add(LI, Rect::new(x - LI_1.value / 2, latch_top + LI_3.value, x + LI_1.value / 2, wall_top));
        for y in [latch_top + LI_3.value + MCON_REACH, wall_top - MCON_REACH] {
            mcon_at(&mut cell, x, y);
        }
        via_at(&mut cell, x, rail.centre().1);
    }

    // loads: their gate rows at one height for every weight, so that all cells have the
    // same S and SB wiring; the unary cell has the wiring and no load
    let tallest = loads.iter().map(|load| load.finger_width).max().unwrap_or(LEAST_WIDTH);
    let pad = latch_top + LI_3.value + mos_decap::BAR_DROP + tallest + GATE_CONTACT_OFFSET;
    // the wells' inner edges, and the gate nearest the pair on each side, are fixed
    let s_well_x1 = WELL_MARGIN + side - NWELL_8.value;
    let s_load_x = s_well_x1 - DIFFTAP_17.value - CONTACT_SPAN - description.switch.length / 2;
    let sb_load_x = 2 * axis - s_load_x;

    // both branches leave their stripes inside the latch, well below the pair
    let branch = s_stripe.y0.max(sb_stripe.y0) + ROUTE_END;
    assert!(branch <= s_stripe.y1.min(sb_stripe.y1) - ROUTE_END, "stripes too short for the branches");
    path(&mut cell, &[(s_x, branch), (s_load_x, branch), (s_load_x, pad)]);
    path(&mut cell, &[(sb_x, branch), (sb_load_x, branch), (sb_load_x, pad)]);

    if let Some(load) = description.load(weight) {
        let bar_y = pad - (mos_decap::BAR_DROP + load.finger_width + GATE_CONTACT_OFFSET);
        let well = mos_decap::well_width(load);
        let latch_well = latch.shapes_on(NWELL).fold(None, |all: Option<Rect>, r| Some(all.map_or(*r, |a| a.union(r))));
        let latch_well = latch_well.expect("latch without a well").shift(latch_x, 0);
        for (strip_x, gate_x, outer) in [(s_well_x1 - well, s_load_x, true), (2 * axis - s_well_x1, sb_load_x, false)] {
            let decap = mos_decap::draw_into(&mut cell, strip_x, bar_y, load);
            let nearest = if outer { decap.top_cuts.last() } else { decap.top_cuts.first() };
            assert_eq!(nearest.unwrap().centre(), (gate_x, pad), "load gate off its place");
            li_to_met2(&mut cell, gate_x, pad);

            // bottom plate to the VDDD rail on the outer side
            let riser_x = if outer { decap.well.x0 + MCON_REACH } else { decap.well.x1 - MCON_REACH };
            let bar = Rect::new(riser_x - MCON_1.value / 2, decap.bottom.y0, riser_x + MCON_1.value / 2, decap.bottom.y1);
            cell.add(LI, bar.union(&decap.bottom));
            mcon_at(&mut cell, riser_x, bar.centre().1);
            cell.add(MET1, Rect::new(riser_x - MCON_REACH, rail.y0, riser_x + MCON_REACH, bar.centre().1 + MCON_1.value / 2 + MET1_4.value));

            // the well merges with the latch's where it stands over it, and is tapped under the
            // VDDD rail where it does not; the join keeps nwell.1 at its step
            let over_latch = decap.well.x0 < latch_well.x1 - NWELL_1.value && decap.well.x1 > latch_well.x0 + NWELL_1.value;
            if over_latch {
                let (x0, x1) = (decap.well.x0.min(latch_well.x0 + NWELL_1.value), decap.well.x1.max(latch_well.x0 + NWELL_1.value));
                cell.add(NWELL, Rect::new(x0, latch_well.y1 - NWELL_1.value, x1, decap.well.y1));
            } else {
                let tap_y = rail.centre().1 - DIFFTAP_14.value / 2;
                let (_, tap_cuts) = ntap_strip(&mut cell, decap.diff.x0, tap_y, decap.diff.x1);
                mcons(&mut cell, &tap_cuts, false);
                cell.add(NWELL, Rect::new(decap.well.x0, tap_y - DIFFTAP_19.value, decap.well.x1, decap.well.y1));
            }
        }
    }

    cell.add(HVI, outline);
    cell.add(BOUNDARY, outline);
    cell.outline = Some(outline);
    cell
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn description() -> Description {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("descriptions/dac10.toml");
        crate::description::read(&path).unwrap()
    }

    #[test]
    fn every_weight_has_the_same_outline() {
        let description = description();
        let outlines: Vec<Rect> = description.weights().into_iter().map(|w| draw(&description, w).outline.unwrap()).collect();
        assert!(outlines.windows(2).all(|pair| pair[0] == pair[1]), "{:?}", outlines);
    }

    #[test]
    fn ports_are_pinned_once() {
        let description = description();
        for weight in description.weights() {
            let cell = draw(&description, weight);
            let mut names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
            names.sort();
            assert_eq!(names, vec!["CLK", "D", "OUTN", "OUTP", "TAIL", "VCAS", "VDDD", "VSS"], "weight {}", weight);
        }
    }

    #[test]
    fn wells_of_other_nets_keep_apart() {
        let description = description();
        for weight in description.weights() {
            let cell = draw(&description, weight);
            let tail = cell.pins.iter().find(|p| p.name == "TAIL").unwrap().rect;
            let inside = |well: &Rect| well.x0 <= tail.x0 && tail.x1 <= well.x1 && well.y0 <= tail.y0 && tail.y1 <= well.y1;
            let tail_well = *cell.shapes_on(NWELL).find(|well| inside(well)).unwrap();
            for well in cell.shapes_on(NWELL).filter(|well| !inside(well)) {
                let dx = (tail_well.x0 - well.x1).max(well.x0 - tail_well.x1);
                let dy = (tail_well.y0 - well.y1).max(well.y0 - tail_well.y1);
                assert!(dx.max(dy) >= NWELL_8.value, "weight {}: {:?} against {:?}", weight, well, tail_well);
            }
        }
    }

    #[test]
    fn loads_and_routes_are_mirror_images() {
        let description = description();
        let cell = draw(&description, 1);
        let outline = cell.outline.unwrap();
        let tail = cell.pins.iter().find(|p| p.name == "TAIL").unwrap().rect;
        let axis2 = tail.x0 + tail.x1;
        assert_eq!(outline.x0 + outline.x1, axis2, "the pair stands off the middle");
        // every met2 shape above the latch has its mirror image
        let latch_top = cell.pins.iter().find(|p| p.name == "VDDD").unwrap().rect.y1;
        let met2: Vec<Rect> = cell.shapes_on(MET2).filter(|r| r.y0 >= latch_top).copied().collect();
        for shape in &met2 {
            let mirror = Rect::new(axis2 - shape.x1, shape.y0, axis2 - shape.x0, shape.y1);
            assert!(met2.contains(&mirror), "{:?} has no mirror image", shape);
        }
    }

    #[test]
    fn unary_cell_has_no_load() {
        let description = description();
        let unary = draw(&description, 16);
        let binary = draw(&description, 1);
        let strips = |cell: &Cell| cell.shapes_on(DIFF).count();
        assert_eq!(strips(&binary), strips(&unary) + 2);
    }
}
