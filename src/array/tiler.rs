use super::floorplan::Floorplan;
use super::sequence::Sequence;
use crate::description::{Description, Ring};
use crate::geometry::{Cell, Rect};
use crate::primitives::mos::{snap, VIA_PAD};
use crate::primitives::{rings, unit_source};
use crate::tech::*;
use std::rc::Rc;

/// VDDA via stack of a unit, from its supply rail to the met3 strap: one via1 and one via2
/// at this offset from the unit's left edge, on a met2 pad. One cut of each carries the
/// unit's 2 uA easily; more would only add nodes to the extracted VDDA net.
const STACK_CUT: i64 = 1100;
const STACK_PAD: (i64, i64) = (STACK_CUT - VIA2_5.value, STACK_CUT + VIA2_1A.value + VIA2_5.value);
const STACK_PAD_HALF: i64 = 185;

/// Vertical met2 tracks (tails and the VBIAS spine) lie between the via stacks.
const TRACK_WIDTH: i64 = 300;
const TRACK_PITCH: i64 = 600;

/// Space from the substrate ring to the VDDA bus above it.
const BUS_GAP: i64 = 500;

/// Size of the VDDA pin at the middle of the bus's top edge, and of the pins at the ends
/// of the tracks.
const PIN_SIZE: (i64, i64) = (2000, 1000);
const TRACK_PIN_LENGTH: i64 = 500;

/// Track centres in one unit, from the unit's left edge.
fn track_offsets(pitch: i64) -> Vec<i64> {
    let first = snap(STACK_PAD.1 + MET2_2.value + TRACK_WIDTH / 2 + GRID.value - 1);
    let last = pitch + STACK_PAD.0 - MET2_2.value - TRACK_WIDTH / 2;
    (0..).map(|i| first + i * TRACK_PITCH).take_while(|&x| x <= last).collect()
}

/// The rings that the description declares, each drawn around the previous one; each comes
/// with the offset at which the matrix's frame places it.
pub fn ring_cells(description: &Description, plan: &Floorplan, unit: &Cell) -> Vec<(Ring, Rc<Cell>, (i64, i64))> {
    let (width, height) = plan.size();
    let mut inner = Rect::new(0, 0, width, height);
    let mut placed = Vec::new();
    for &ring in &description.rings {
        let mut cell = match ring {
            Ring::Dummy => rings::dummy_ring(inner, &Rc::new(rings::dummy_unit(unit))),
            Ring::Nwell => rings::nwell_ring(inner),
            Ring::Substrate => rings::substrate_ring(inner),
        };
        let outline = cell.outline.unwrap();
        cell.normalise();
        inner = outline;
        placed.push((ring, Rc::new(cell), (outline.x0, outline.y0)));
    }
    placed
}

/// One ring as a cell of its own, as the matrix places it.
pub fn ring(description: &Description, ring: Ring) -> Result<Cell, String> {
    let unit = unit_source::draw(description.unit);
    let plan = Floorplan::new(description, &unit);
    let (_, cell, _) = ring_cells(description, &plan, &unit)
        .into_iter()
        .find(|(r, _, _)| *r == ring)
        .ok_or_else(|| format!("the description declares no {}", ring.name()))?;
    Ok((*cell).clone())
}

struct Block {
    /// track x of each cell of the block, with the cell's tail name
    tails: Vec<(String, i64)>,
}

fn pin_rect(cell: &Cell, name: &str) -> Rect {
    cell.pins.iter().find(|p| p.name == name).expect("unit pin").rect
}

fn via1(cell: &mut Cell, cx: i64, cy: i64) {
    cell.add(VIA, Rect::centred(cx, cy, VIA_1A.value, VIA_1A.value));
}

/// A strap of the least met1 width from the top side of the n-well ring, a via1 below the
/// substrate ring and met2 over it to a via2 at height `to`; nothing without an n-well ring.
/// The well ties carry only the units' junction leakage, so the least width serves.
fn well_tie(cell: &mut Cell, rings: &[(Ring, Rc<Cell>, (i64, i64))], x: i64, to: i64) {
    let placed = |kind: Ring| {
        rings
            .iter()
            .find(|(r, _, _)| *r == kind)
            .map(|(_, ring, (dx, dy))| ring.shapes_on(MET1).map(|r| r.shift(*dx, *dy)).collect::<Vec<_>>())
    };
    let Some(well_metal) = placed(Ring::Nwell) else { return };
    let top = well_metal.iter().map(|r| r.y1).max().expect("n-well ring without met1");
    let ceiling = placed(Ring::Substrate)
        .and_then(|metal| metal.iter().filter(|r| r.y0 > top).map(|r| r.y0).min())
        .unwrap_or(top + 2 * (MET1_2.value + VIA_PAD.1));
    let landing = ceiling - MET1_2.value - VIA_PAD.1 / 2;
    cell.add(MET1, Rect::new(x - MET1_1.value / 2, top - MET1_1.value, x + MET1_1.value / 2, landing));
    cell.add(MET1, Rect::centred(x, landing, VIA_PAD.0, VIA_PAD.1));
    via1(cell, x, landing);
    let pad = (VIA2_1A.value + 2 * VIA2_4.value, VIA2_1A.value + 2 * VIA2_5.value);
    let half = pad.0.max(VIA_1A.value + 2 * MET2_4.value) / 2;
    cell.add(MET2, Rect::new(x - half, landing - VIA_1A.value / 2 - MET2_5.value, x + half, to + pad.1 / 2));
    cell.add(VIA2, Rect::centred(x, to, VIA2_1A.value, VIA2_1A.value));
}

pub fn draw(description: &Description, sequence: &Sequence) -> Result<Cell, String> {
    let unit = unit_source::draw(description.unit);
    let plan = Floorplan::new(description, &unit);
    let pitch = plan.pitch;
    let (block_width, _) = plan.block_size();
    let (width, height) = plan.size();
    let squarest = Floorplan::squarest(pitch, plan.grid);
    if plan.block != squarest {
        return Err(format!(
            "key matrix.block: [{}, {}] makes the matrix less square than [{}, {}] with this unit",
            plan.block.0, plan.block.1, squarest.0, squarest.1
        ));
    }
    // the drain bars join whole rows of two units, which a block four units across would not have
    if plan.block != (2, 8) {
        return Err(format!(
            "key matrix.block: blocks of {} x {} units are not drawn yet",
            plan.block.0, plan.block.1
        ));
    }
    if description.strap_width > block_width - MET3_3.value {
        return Err(format!(
            "key feed.strap_w_um: {} um leaves less than {} um between the straps of {} um block columns",
            description.strap_width as f64 / 1000.0,
            MET3_3.value as f64 / 1000.0,
            block_width as f64 / 1000.0
        ));
    }
    let vdda = pin_rect(&unit, "VDDA");
    let vbias = pin_rect(&unit, "VBIAS");
    let drain = pin_rect(&unit, "D");
    let tracks = track_offsets(pitch.0);
    let (across, down) = plan.block;
    // a unary block takes the track of its grid row, and the spine the one after the block's height
    let needed = (plan.grid as usize).max(down as usize + 1);
    if tracks.len() < needed {
        return Err(format!("{} tracks fit in a unit, and the matrix needs {}", tracks.len(), needed));
    }

    let mut cell = Cell::new(&description.sources_name());
    let unit = Rc::new(unit.clone());

    // units
    for slot in plan.slots() {
        for index in 0..across * down {
            let (x, y) = plan.unit_origin(slot, index);
            cell.instance(&unit, x, y);
        }
    }

    // rings
    let rings = ring_cells(description, &plan, &unit);
    for (_, ring, (dx, dy)) in &rings {
        cell.instance(ring, *dx, *dy);
    }
    let ringed = rings
        .last()
        .map(|(_, ring, (dx, dy))| ring.outline.unwrap().shift(*dx, *dy))
        .unwrap_or(Rect::new(0, 0, width, height));
    let bottom = ringed.y0;

    // cells of each block: unary blocks use track `row` of their left unit, the binary
    // cells tracks of the right unit, and the spare's drain goes to VDDA
    let mut blocks: Vec<((u32, u32), Block)> = Vec::new();
    for (index, slot) in sequence.unary.iter().enumerate() {
        blocks.push((
            *slot,
            Block {
                tails: vec![(format!("TU{}", index), tracks[slot.1 as usize])],
            },
        ));
    }
    let binary_tracks: Vec<(String, i64)> = (0..description.binary_bits())
        .rev()
        .enumerate()
        .map(|(i, bit)| (format!("TB{}", bit), pitch.0 + tracks[i]))
        .collect();
    blocks.push((sequence.binary, Block { tails: binary_tracks }));

    let pattern = plan.binary_pattern();
    for (slot, block) in &blocks {
        let (bx, _) = plan.unit_origin(*slot, 0);
        let mut top_of_track: Vec<i64> = vec![i64::MIN; block.tails.len()];
        for row in 0..down {
            let members: Vec<(u32, usize)> = (0..across)
                .map(|column| row * across + column)
                .filter_map(|index| {
                    if *slot != sequence.binary {
                        return Some((index, 0));
                    }
                    let weight = pattern[index as usize];
                    (weight > 0).then(|| (index, description.binary_bits() as usize - 1 - weight.trailing_zeros() as usize))
                })
                .collect();
            let (_, y) = plan.unit_origin(*slot, row * across);
            let cy = y + drain.centre().1;

            // the spare's drain joins its supply rail
            if *slot == sequence.binary {
                for index in (0..across).map(|column| row * across + column) {
                    if pattern[index as usize] == 0 {
                        let (ux, uy) = plan.unit_origin(*slot, index);
                        cell.add(MET1, Rect::new(drain.x0, vdda.y0, drain.x1, drain.y1).shift(ux, uy));
                    }
                }
            }

            let mut tails_in_row: Vec<usize> = members.iter().map(|m| m.1).collect();
            tails_in_row.dedup();
            for tail in tails_in_row {
                let track_x = bx + block.tails[tail].1;
                let pads: Vec<i64> = members
                    .iter()
                    .filter(|m| m.1 == tail)
                    .map(|m| plan.unit_origin(*slot, m.0).0)
                    .collect();
                let x0 = (track_x - VIA_1A.value / 2 - VIA_5A.value).min(pads[0] + drain.x0);
                let x1 = (track_x + VIA_1A.value / 2 + VIA_5A.value).max(pads[pads.len() - 1] + drain.x1);
                cell.add(MET1, Rect::new(x0, y + drain.y0, x1, y + drain.y1));
                via1(&mut cell, track_x, cy);
                top_of_track[tail] = top_of_track[tail].max(cy + VIA_1A.value / 2 + VIA_5A.value);
            }
        }
        for (tail, (name, x)) in block.tails.iter().enumerate() {
            let track_x = bx + x;
            let track = Rect::new(track_x - TRACK_WIDTH / 2, bottom, track_x + TRACK_WIDTH / 2, top_of_track[tail]);
            cell.add(MET2, track);
            cell.pin(name, MET2, Rect::new(track.x0, bottom, track.x1, bottom + TRACK_PIN_LENGTH));
        }
    }

    // VDDA bus along the top, fed at its middle
    let bus = Rect::new(ringed.x0, ringed.y1 + BUS_GAP, ringed.x1, ringed.y1 + BUS_GAP + description.bus_width);
    cell.add(MET3, bus);
    let centre = snap((bus.x0 + bus.x1) / 2);
    cell.pin("VDDA", MET3, Rect::new(centre - PIN_SIZE.0 / 2, bus.y1 - PIN_SIZE.1, centre + PIN_SIZE.0 / 2, bus.y1));

    // one strap per block column, and a via stack in every unit
    for column in 0..plan.grid {
        let cx = column as i64 * block_width + block_width / 2;
        let half = snap(description.strap_width / 2);
        cell.add(MET3, Rect::new(cx - half, 0, cx + half, bus.y1));
    }
    for slot in plan.slots() {
        for index in 0..across * down {
            let (x, y) = plan.unit_origin(slot, index);
            let cy = y + vdda.centre().1;
            cell.add(MET2, Rect::new(x + STACK_PAD.0, cy - STACK_PAD_HALF, x + STACK_PAD.1, cy + STACK_PAD_HALF));
            via1(&mut cell, x + STACK_CUT + VIA2_1A.value / 2, cy);
            cell.add(VIA2, Rect::new(x + STACK_CUT, cy - VIA2_1A.value / 2, x + STACK_CUT + VIA2_1A.value, cy + VIA2_1A.value / 2));
        }
    }

    // the well ties join VDDA under its pin and nowhere else
    well_tie(&mut cell, &rings, centre, bus.y1 - PIN_SIZE.1 / 2);

    // VBIAS spine near the middle, joining every row's gate rail, out to the top edge
    let spine_x = (plan.grid as i64 / 2 - 1) * block_width + pitch.0 + tracks[down as usize];
    let rows = (height / pitch.1) as i64;
    for row in 0..rows {
        via1(&mut cell, spine_x, row * pitch.1 + vbias.centre().1);
    }
    let spine = Rect::new(
        spine_x - TRACK_WIDTH / 2,
        vbias.centre().1 - VIA_1A.value / 2 - VIA_5A.value,
        spine_x + TRACK_WIDTH / 2,
        bus.y1,
    );
    cell.add(MET2, spine);
    cell.pin("VBIAS", MET2, Rect::new(spine.x0, bus.y1 - TRACK_PIN_LENGTH, spine.x1, bus.y1));

    // VSS on the substrate ring
    if let Some((_, ring, (dx, dy))) = rings.iter().find(|(r, _, _)| *r == Ring::Substrate) {
        let side = pin_rect(ring, "VSS").shift(*dx, *dy);
        cell.add(MET1, side);
        cell.pin("VSS", MET1, side);
    }

    let outline = Rect::new(ringed.x0, bottom, ringed.x1, bus.y1);
    cell.add(HVI, ringed);
    cell.add(BOUNDARY, outline);
    cell.outline = Some(outline);
    cell.normalise();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::description::read;
    use std::path::Path;

    fn description() -> Description {
        read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/descriptions/good.toml")).unwrap()
    }

    fn raster(description: &Description) -> Sequence {
        let grid = description.grid;
        Sequence {
            grid,
            binary: description.lsb_slot,
            unary: (0..grid)
                .flat_map(|row| (0..grid).map(move |column| (column, row)))
                .filter(|slot| *slot != description.lsb_slot)
                .collect(),
        }
    }

    #[test]
    fn ports_sit_on_their_edges() {
        let description = description();
        let cell = draw(&description, &raster(&description)).unwrap();
        let outline = cell.outline.unwrap();
        let named = |name: &str| cell.pins.iter().filter(|p| p.name == name).collect::<Vec<_>>();
        let vdda = named("VDDA");
        assert_eq!(vdda.len(), 1);
        assert_eq!(vdda[0].layer, MET3);
        assert_eq!(vdda[0].rect.y1, outline.y1);
        assert!((vdda[0].rect.centre().0 - outline.centre().0).abs() <= GRID.value);
        assert_eq!(named("VBIAS")[0].rect.y1, outline.y1);
        assert_eq!(named("VSS").len(), 1);
        let tails: Vec<_> = cell.pins.iter().filter(|p| p.name.starts_with('T')).collect();
        assert_eq!(tails.len(), 63 + 4);
        assert!(tails.iter().all(|p| p.rect.y0 == outline.y0 && p.layer == MET2));
        let mut spans: Vec<_> = tails.iter().map(|p| (p.rect.x0, p.rect.x1)).collect();
        spans.sort();
        assert!(spans.windows(2).all(|pair| pair[1].0 - pair[0].1 >= MET2_2.value));
    }

    #[test]
    fn every_unit_and_ring_is_placed() {
        let description = description();
        let cell = draw(&description, &raster(&description)).unwrap();
        let count = |name: &str| cell.references.iter().filter(|r| r.cell.name == name).count();
        assert_eq!(count("unit_source"), 1024);
        for ring in Ring::ALL {
            assert_eq!(count(ring.name()), 1);
        }
    }

    #[test]
    fn well_tie_lands_under_the_pin_only() {
        let description = description();
        let cell = draw(&description, &raster(&description)).unwrap();
        let pin = cell.pins.iter().find(|p| p.name == "VDDA").unwrap().rect;
        let inside = |r: &Rect, outer: &Rect| r.x0 >= outer.x0 && r.x1 <= outer.x1 && r.y0 >= outer.y0 && r.y1 <= outer.y1;
        let cuts: Vec<_> = cell.shapes_on(VIA2).filter(|r| inside(r, &pin)).collect();
        assert_eq!(cuts.len(), 1);
        let riser = cell.shapes_on(MET2).find(|r| inside(cuts[0], r)).expect("no met2 under the pin's via2");
        let spine = cell.pins.iter().find(|p| p.name == "VBIAS").unwrap().rect;
        assert!(riser.x0 - spine.x1 >= MET2_2.value || spine.x0 - riser.x1 >= MET2_2.value);
        let strap = cell
            .shapes_on(MET1)
            .find(|r| r.width() == MET1_1.value && r.x0 <= riser.x0 + riser.width() / 2 && r.x1 >= riser.x1 - riser.width() / 2)
            .expect("no met1 strap below the riser");
        assert!(strap.y1 > riser.y0 && strap.y0 < riser.y0);
    }

    /// Groups of touching met1 shapes of the flattened cell, as a group number for each shape.
    fn met1_groups(shapes: &[Rect]) -> Vec<usize> {
        fn root(parent: &mut Vec<usize>, mut i: usize) -> usize {
            while parent[i] != i {
                parent[i] = parent[parent[i]];
                i = parent[i];
            }
            i
        }
        let mut order: Vec<usize> = (0..shapes.len()).collect();
        order.sort_by_key(|&i| shapes[i].x0);
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        for (k, &i) in order.iter().enumerate() {
            for &j in &order[k + 1..] {
                if shapes[j].x0 > shapes[i].x1 {
                    break;
                }
                if shapes[j].y0 <= shapes[i].y1 && shapes[i].y0 <= shapes[j].y1 {
                    let (a, b) = (root(&mut parent, i), root(&mut parent, j));
                    parent[a] = b;
                }
            }
        }
        (0..shapes.len()).map(|i| root(&mut parent, i)).collect()
    }

    /// Fails unless every unit's well-tie rail and no unit's source rail reaches the n-well
    /// ring's met1, and the only via1 on that met1 is the well tie's.
    fn well_ties_apart(cell: &Cell) -> Result<(), String> {
        let flat = cell.flatten();
        let shapes: Vec<Rect> = flat.shapes_on(MET1).copied().collect();
        let group = met1_groups(&shapes);
        let group_of = |rect: &Rect| {
            shapes.iter().position(|s| s == rect).map(|i| group[i]).ok_or_else(|| format!("no met1 at {:?}", rect))
        };
        let ring = cell.references.iter().find(|r| r.cell.name == Ring::Nwell.name()).ok_or("no n-well ring")?;
        let ring_metal = ring.cell.shapes_on(MET1).next().ok_or("n-well ring without met1")?.shift(ring.dx, ring.dy);
        let well = group_of(&ring_metal)?;
        for unit in cell.references.iter().filter(|r| r.cell.name == "unit_source") {
            let rail = |name: &str| pin_rect(&unit.cell, name).shift(unit.dx, unit.dy);
            if group_of(&rail("VWELL"))? != well {
                return Err(format!("the well-tie rail of the unit at ({}, {}) misses the ring", unit.dx, unit.dy));
            }
            if group_of(&rail("VDDA"))? == well {
                return Err(format!("the source rail of the unit at ({}, {}) meets the well ties", unit.dx, unit.dy));
            }
        }
        let landings = flat
            .shapes_on(VIA)
            .filter(|v| shapes.iter().zip(&group).any(|(s, g)| *g == well && s.x0 <= v.x0 && v.x1 <= s.x1 && s.y0 <= v.y0 && v.y1 <= s.y1))
            .count();
        if landings != 1 {
            return Err(format!("{} via1 on the well ties' met1, the tie's alone expected", landings));
        }
        Ok(())
    }

    #[test]
    fn well_ties_meet_the_source_rails_only_through_the_tie() {
        let description = description();
        let mut cell = draw(&description, &raster(&description)).unwrap();
        assert_eq!(well_ties_apart(&cell), Ok(()));

        // one unit whose source rail is bridged to its well-tie rail
        let unit = cell.references.iter().find(|r| r.cell.name == "unit_source").unwrap();
        let (vwell, vdda) = (pin_rect(&unit.cell, "VWELL"), pin_rect(&unit.cell, "VDDA"));
        let bridge = Rect::new(vdda.x0 + 2000, vwell.y0, vdda.x0 + 2000 + MET1_1.value, vdda.y1).shift(unit.dx, unit.dy);
        cell.add(MET1, bridge);
        let err = well_ties_apart(&cell).unwrap_err();
        assert!(err.contains("meets the well ties"), "{}", err);
    }

    #[test]
    fn dummies_with_full_source_rails_join_the_rows_to_the_ring() {
        // the dummy of the feed_strap copy, whose source rail runs to its outline
        let description = description();
        let mut cell = draw(&description, &raster(&description)).unwrap();
        let ring = cell.references.iter().find(|r| r.cell.name == Ring::Dummy.name()).unwrap().clone();
        let dummy = ring.cell.references[0].clone();
        let outline = dummy.cell.outline.unwrap();
        let source = dummy.cell.shapes_on(MET1).filter(|r| r.width() == outline.width() - 2 * MET1_2.value).min_by_key(|r| r.y0).copied().unwrap();
        let full = Rect::new(outline.x0, source.y0, outline.x1, source.y1);
        for placed in &ring.cell.references {
            cell.add(MET1, full.shift(ring.dx + placed.dx, ring.dy + placed.dy));
        }
        let err = well_ties_apart(&cell).unwrap_err();
        assert!(err.contains("meets the well ties"), "{}", err);
    }

    #[test]
    fn tracks_clear_the_via_stacks() {
        let offsets = track_offsets(7640);
        assert!(offsets.len() >= 9);
        assert!(offsets[0] - TRACK_WIDTH / 2 - STACK_PAD.1 >= MET2_2.value);
        let last = offsets.last().unwrap();
        assert!(7640 + STACK_PAD.0 - (last + TRACK_WIDTH / 2) >= MET2_2.value);
    }

    #[test]
    fn straps_and_shapes_that_do_not_fit_are_refused() {
        let mut description = description();
        description.strap_width = 15_000;
        let err = draw(&description, &raster(&description)).unwrap_err();
        assert!(err.contains("feed.strap_w_um"), "{}", err);
        let mut description = self::description();
        description.block = (4, 4);
        let err = draw(&description, &raster(&description)).unwrap_err();
        assert!(err.contains("less square"), "{}", err);
    }

    #[test]
    fn units_that_the_tiler_cannot_take_are_refused() {
        // a 2.5 um wide unit is tall enough for blocks of 4 x 4, which are not drawn
        let mut description = description();
        description.unit.width = 2500;
        description.block = (4, 4);
        let err = draw(&description, &raster(&description)).unwrap_err();
        assert!(err.contains("not drawn yet"), "{}", err);

        // short units leave too few tracks between the via stacks
        let mut description = self::description();
        description.unit.length = 1600;
        description.strap_width = 9000;
        let err = draw(&description, &raster(&description)).unwrap_err();
        assert!(err.contains("tracks fit"), "{}", err);
    }
}
