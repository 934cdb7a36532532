use super::mos::{snap, VIA_PAD};
use super::{clock_buffer, mos_decap, switch_cell};
use crate::description::Description;
use crate::geometry::{Cell, Rect};
use crate::tech::*;
use std::rc::Rc;

/// What a slot of the block holds.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    /// the unary cell whose tail is TU{n}
    Unary(usize),
    /// the binary cell of weight 2^bit, tail TB{bit}
    Binary(u32),
    /// a unary cell with D, TAIL and both outputs on VSS, so that every row loads its
    /// clock buffer alike
    Dummy,
}

impl Kind {
    pub fn tail(self) -> Option<String> {
        match self {
            Kind::Unary(n) => Some(format!("TU{}", n)),
            Kind::Binary(bit) => Some(format!("TB{}", bit)),
            Kind::Dummy => None,
        }
    }

    pub fn data(self) -> Option<String> {
        match self {
            Kind::Unary(n) => Some(format!("T{}", n)),
            Kind::Binary(bit) => Some(format!("B{}", bit)),
            Kind::Dummy => None,
        }
    }

    pub fn weight(self, unary: u32) -> u32 {
        match self {
            Kind::Binary(bit) => 1 << bit,
            _ => unary,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Slot {
    pub column: usize,
    pub row: usize,
    pub kind: Kind,
}

/// Slots of the block and the matrix's tail pins that it must meet.
#[derive(Clone, Debug)]
pub struct Plan {
    pub columns: usize,
    pub rows: usize,
    pub slots: Vec<Slot>,
    /// tail pins of the matrix on its bottom edge, in the matrix's frame
    pub tails: Vec<(String, Rect)>,
    /// the matrix's width, which the block takes
    pub width: i64,
}

/// Tail pins further apart than this belong to different block columns of the matrix.
const GROUP_GAP: i64 = 2000;

// left gutter: VSS and VDDD trunks, then two clock buffers for each row, the second mirrored
// above the first
const TRUNK_WIDTH: i64 = 1000;
const VSS_TRUNK: i64 = 200;
const VDDD_TRUNK: i64 = 1600;
const BUFFER_X: i64 = 2900;

// met5 supply straps over the gutter, the pins at their feet; via4 stacks onto the trunks and
// onto the buffers' VDDD rails between the spine and the output's riser
const VSS_STRAP: (i64, i64) = (0, 4500);
const VSS_VIA4_X: i64 = 710;
const VDDD_STRAP: i64 = 6100;

// the spine is just under 3 um wide, the width at which met4 needs more space, between the
// VDDD trunk and the VDDD stacks
const SPINE_LEFT: i64 = 1700;
const SPINE_RIGHT: i64 = 1250;
const VIA4_PAD: i64 = VIA4_1.value + 2 * VIA4_4.value;

// met4 tracks over each column, from its left edge: data, the VSS shield, tails
const TRACK: i64 = 400;
const TRACK_PITCH: i64 = 700;
const DATA_X: i64 = 500;
const SHIELD_X: i64 = 6800;
const TAIL_X: i64 = 7500;

// trunks over the free right part of the last column and the right gutter
const OUTP_TRUNK: i64 = 13_700;
const OUTN_TRUNK: i64 = 15_100;
const VCAS_TRUNK: i64 = 16_500;
const OUT_TRUNK_WIDTH: i64 = 1000;
const VCAS_TRUNK_WIDTH: i64 = 600;
const RIGHT_MARGIN: i64 = 300;

// cell-local places of the stacks onto each switch cell's pins, clear of its met2
const TAIL_STACK_X: i64 = 9200;
const VCAS_STACK_X: i64 = 7100;
const TIE_Y: i64 = 335;

// channel under a row, from the row down: the D jogs, the row's clock rib, and a VSS line
// that keeps both away from the output buses of the row below
const LOWER: i64 = 2400;
const D_JOG_Y: i64 = -500;
const RIB: (i64, i64) = (-1500, -1000);
const CHANNEL_SHIELD: (i64, i64) = (-2300, -1900);

// channel over a row: the output buses
const UPPER: i64 = 2900;
const OUTP_BUS: (i64, i64) = (300, 1300);
const OUTN_BUS: (i64, i64) = (1600, 2600);
const VCAS_LINE_HALF: i64 = 250;

// tail band over the last row
const BAND_MARGIN: i64 = 500;
const BAND_PITCH: i64 = 700;
const BAND_TRACK: i64 = 400;
const PIN_LENGTH: i64 = 500;

// pads of the via stacks
const VIA2_PAD: i64 = 370;
const VIA3_PAD: i64 = 400;
const MET3_PAD: (i64, i64) = (400, 650);

fn key(name: &str, message: String) -> String {
    format!("key {}: {}", name, message)
}

fn pin<'a>(cell: &'a Cell, name: &str) -> &'a Rect {
    &cell.pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("{} has no pin {}", cell.name, name)).rect
}

/// Width of the left gutter: trunks and a clock buffer.
fn left_gutter(description: &Description) -> i64 {
    BUFFER_X + clock_buffer::draw(description.clock).outline.unwrap().width()
}

fn cell_width(description: &Description) -> i64 {
    switch_cell::draw(description, description.unary_weight()).outline.unwrap().width()
}

/// Places every switch cell. The matrix's unary tails stand in one group of pins over each
/// block column, and the block has a column of switch cells under each; the binary cells
/// take the top slots of the columns that the description names, nearest the band, then
/// the unary cells fill the rows below in the order of their pins, and dummies the rest.
pub fn plan(description: &Description, matrix: &Cell) -> Result<Plan, String> {
    let width = matrix.outline.ok_or("the matrix has no outline")?.width();
    let columns = description.columns as usize;
    let needed = left_gutter(description) + columns as i64 * cell_width(description) + VCAS_TRUNK + VCAS_TRUNK_WIDTH
        - cell_width(description)
        + RIGHT_MARGIN;
    if needed > width {
        return Err(key(
            "switches.columns",
            format!(
                "{} columns make the block {} um wide, wider than the {} um matrix",
                columns,
                needed as f64 / 1000.0,
                width as f64 / 1000.0
            ),
        ));
    }

    let tails: Vec<(String, Rect)> = matrix
        .pins
        .iter()
        .filter(|p| p.name.starts_with("TU") || p.name.starts_with("TB"))
        .map(|p| (p.name.clone(), p.rect))
        .collect();
    let mut unary: Vec<(usize, i64)> = tails
        .iter()
        .filter_map(|(name, rect)| Some((name.strip_prefix("TU")?.parse().ok()?, rect.centre().0)))
        .collect();
    unary.sort_by_key(|&(_, x)| x);
    if unary.len() != description.unary_cells() as usize {
        return Err(format!("the matrix has {} unary tail pins for {} cells", unary.len(), description.unary_cells()));
    }
    let mut groups: Vec<Vec<usize>> = Vec::new();
    let mut last = i64::MIN;
    for &(n, x) in &unary {
        if groups.is_empty() || x - last > GROUP_GAP {
            groups.push(Vec::new());
        }
        groups.last_mut().unwrap().push(n);
        last = x;
    }
    if groups.len() != columns {
        return Err(key(
            "switches.columns",
            format!("the matrix's unary tails stand in {} groups for {} columns", groups.len(), columns),
        ));
    }

    let binary_bits = description.binary_bits();
    let cells = unary.len() + binary_bits as usize;
    let rows = (cells + columns - 1) / columns;
    let mut slots = Vec::new();
    for (column, group) in groups.iter().enumerate() {
        let binary: Vec<u32> = description
            .binary_columns
            .iter()
            .enumerate()
            .filter(|&(_, &c)| c as usize == column)
            .map(|(index, _)| binary_bits - 1 - index as u32)
            .collect();
        if group.len() + binary.len() > rows {
            return Err(key(
                "switches.binary_columns",
                format!(
                    "column {} holds {} unary cells in {} rows and has no slot for weight {}",
                    column,
                    group.len(),
                    rows,
                    1u32 << binary.last().unwrap()
                ),
            ));
        }
        let dummies = rows - group.len() - binary.len();
        let kinds = std::iter::repeat(Kind::Dummy)
            .take(dummies)
            .chain(group.iter().map(|&n| Kind::Unary(n)))
            .chain(binary.into_iter().map(Kind::Binary));
        slots.extend(kinds.enumerate().map(|(row, kind)| Slot { column, row, kind }));
    }
    Ok(Plan {
        columns,
        rows,
        slots,
        tails,
        width,
    })
}

fn via1(cell: &mut Cell, x: i64, y: i64, vertical: bool) {
    cell.add(VIA, Rect::centred(x, y, VIA_1A.value, VIA_1A.value));
    let (w, h) = if vertical { (VIA_PAD.1, VIA_PAD.0) } else { VIA_PAD };
    cell.add(MET1, Rect::centred(x, y, w, h));
    cell.add(MET2, Rect::centred(x, y, VIA2_PAD, VIA2_PAD));
}

fn via2(cell: &mut Cell, x: i64, y: i64) {
    cell.add(VIA2, Rect::centred(x, y, VIA2_1A.value, VIA2_1A.value));
    cell.add(MET2, Rect::centred(x, y, VIA2_PAD, VIA2_PAD));
    cell.add(MET3, Rect::centred(x, y, VIA3_PAD, VIA3_PAD));
}

fn via3(cell: &mut Cell, x: i64, y: i64) {
    cell.add(VIA3, Rect::centred(x, y, VIA3_1.value, VIA3_1.value));
    cell.add(MET3, Rect::centred(x, y, VIA3_PAD, VIA3_PAD));
    cell.add(MET4, Rect::centred(x, y, VIA3_PAD, VIA3_PAD));
}

/// via1 to via3 stacked, with a met3 pad of m3.6's area, as nothing else on met3 meets it.
fn stack(cell: &mut Cell, x: i64, y: i64) {
    via1(cell, x, y, false);
    via2(cell, x, y);
    via3(cell, x, y);
    cell.add(MET3, Rect::centred(x, y, MET3_PAD.0, MET3_PAD.1));
}

/// Horizontal met3 between two via centres, reaching past both for their pads.
fn jog(cell: &mut Cell, y: i64, a: i64, b: i64) {
    let least = (MET3_6.value + BAND_TRACK - 1) / BAND_TRACK + 2 * GRID.value;
    let reach = (VIA3_PAD / 2).max(snap((least - (a - b).abs()) / 2 + GRID.value));
    cell.add(MET3, Rect::new(a.min(b) - reach, y - BAND_TRACK / 2, a.max(b) + reach, y + BAND_TRACK / 2));
}

/// Vias in a grid over the overlap of two wide shapes.
fn via_grid(cell: &mut Cell, layer: Layer, size: i64, space: i64, margin: i64, over: Rect) {
    let inner = over.grow(-margin, -margin);
    let pitch = size + space;
    let across = ((inner.width() - size) / pitch + 1).max(1);
    let down = ((inner.height() - size) / pitch + 1).max(1);
    let x0 = snap(inner.x0 + (inner.width() - (across - 1) * pitch - size) / 2);
    let y0 = snap(inner.y0 + (inner.height() - (down - 1) * pitch - size) / 2);
    for i in 0..across {
        for j in 0..down {
            let (x, y) = (x0 + i * pitch, y0 + j * pitch);
            cell.add(layer, Rect::new(x, y, x + size, y + size));
        }
    }
}

/// A supply trunk's met2, met3 and met4 tied to each other and to a met1 rail where they cross it.
fn tie_trunk(cell: &mut Cell, over: Rect) {
    via_grid(cell, VIA, VIA_1A.value, VIA_2.value, VIA_5A.value, over);
    via_grid(cell, VIA2, VIA2_1A.value, VIA2_2.value, VIA2_5.value, over);
    via_grid(cell, VIA3, VIA3_1.value, VIA3_2.value, VIA3_5.value, over);
}

fn vertical(x: i64, half: i64, y0: i64, y1: i64) -> Rect {
    Rect::new(x - half, y0.min(y1), x + half, y0.max(y1))
}

fn horizontal(y: i64, half: i64, x0: i64, x1: i64) -> Rect {
    Rect::new(x0.min(x1), y - half, x0.max(x1), y + half)
}

/// Left-edge track assignment of horizontal intervals: each takes the lowest track whose
/// last interval ends `space` before it starts.
pub fn band_tracks(intervals: &[(i64, i64)], space: i64) -> Vec<usize> {
    let mut order: Vec<usize> = (0..intervals.len()).collect();
    order.sort_by_key(|&i| intervals[i].0);
    let mut ends: Vec<i64> = Vec::new();
    let mut tracks = vec![0; intervals.len()];
    for i in order {
        let (start, end) = intervals[i];
        match ends.iter().position(|&last| last + space <= start) {
            Some(track) => {
                ends[track] = end;
                tracks[i] = track;
            }
            None => {
                tracks[i] = ends.len();
                ends.push(end);
            }
        }
    }
    tracks
}

/// The clock buffer's shapes mirrored about its top edge, moved by (dx, dy): a second buffer
/// whose VDDD rail lies on the first one's.
fn mirrored(block: &mut Cell, buffer: &Cell, dx: i64, dy: i64) {
    let flat = buffer.flatten();
    let top = clock_buffer::HEIGHT;
    for shape in flat.shapes.iter().filter(|s| s.layer != BOUNDARY) {
        let r = shape.rect;
        block.add(shape.layer, Rect::new(r.x0 + dx, 2 * top - r.y1 + dy, r.x1 + dx, 2 * top - r.y0 + dy));
    }
}

fn via4(cell: &mut Cell, x: i64, y: i64) {
    cell.add(VIA4, Rect::centred(x, y, VIA4_1.value, VIA4_1.value));
    cell.add(MET4, Rect::centred(x, y, VIA4_PAD, VIA4_PAD));
}

/// The switch block under the matrix: rows of switch cells at their own pitch, two clock
/// buffers at the left of each row fed by a spine from the two root buffers, the output buses
/// and VCAS lines joined by trunks at the right, and the tails brought up to pins under the
/// matrix's own.
pub fn draw(description: &Description, matrix: &Cell) -> Result<Cell, String> {
    let plan = plan(description, matrix)?;
    let mut block = Cell::new(&description.switches_name());
    let unary_weight = description.unary_weight();
    let cells: Vec<(u32, Rc<Cell>)> =
        description.weights().into_iter().map(|w| (w, Rc::new(switch_cell::draw(description, w)))).collect();
    let switch = |weight: u32| -> &Rc<Cell> { &cells.iter().find(|(w, _)| *w == weight).unwrap().1 };
    let unary = Rc::clone(switch(unary_weight));
    let buffer = Rc::new(clock_buffer::draw(description.clock));
    let decap = Rc::new(mos_decap::draw(mos_decap::cell_size()));

    let cell_box = unary.outline.unwrap();
    let (cell_w, cell_h) = (cell_box.width(), cell_box.height());
    let gutter = left_gutter(description);
    let column_x = |column: usize| gutter + column as i64 * cell_w;
    let pair_height = 2 * clock_buffer::HEIGHT;
    let band_height = pair_height;
    let row_pitch = LOWER + cell_h + UPPER;
    if pair_height > cell_h + UPPER - MET1_2.value {
        return Err(key("latch", format!(
            "a switch cell of {} um leaves no room for the row's two clock buffers ({} um)",
            cell_h as f64 / 1000.0,
            pair_height as f64 / 1000.0
        )));
    }
    let row_y = |row: usize| band_height + LOWER + row as i64 * row_pitch;
    let rows_top = row_y(plan.rows - 1) + cell_h + UPPER;
    let last_column = column_x(plan.columns - 1);

    let d_x = pin(&unary, "D").centre().0;
    let clk_x = pin(&unary, "CLK").centre().0;
    let vcas_y = pin(&unary, "VCAS").centre().1;
    let a_pin = *pin(&buffer, "A");
    let z_pin = *pin(&buffer, "Z");
    let spine_x = BUFFER_X + a_pin.centre().0;
    let z_x = BUFFER_X + z_pin.x0 + VIA_PAD.0 / 2;
    let (a_y, z_y) = (a_pin.centre().1, z_pin.centre().1);
    let (a_mirror, z_mirror) = (pair_height - a_y, pair_height - z_y);
    let rails = [("VSS", *pin(&unary, "VSS")), ("VDDD", *pin(&unary, "VDDD"))];
    let mirror = |r: Rect| Rect::new(r.x0, pair_height - r.y1, r.x1, pair_height - r.y0);

    // VDDD via4 stacks between the spine and the first column, as many as fit
    let first_stack = spine_x + SPINE_RIGHT + MET4_2.value + VIA4_PAD / 2;
    let last_stack = gutter - MET4_2.value - VIA4_PAD / 2;
    let stack_pitch = VIA4_1.value + VIA4_2.value;
    if last_stack < first_stack || first_stack - VIA4_1.value / 2 - MET5_3.value < VDDD_STRAP {
        return Err(key("clock", "the clock buffer leaves no room for the VDDD stacks in the gutter".to_string()));
    }
    let stacks = ((last_stack - first_stack) / stack_pitch + 1).min(3);
    let vddd_stacks: Vec<i64> = (0..stacks)
        .map(|i| if stacks == 1 { first_stack } else { snap(first_stack + i * (last_stack - first_stack) / (stacks - 1)) })
        .collect();
    let vddd_strap = (VDDD_STRAP, last_stack + VIA4_1.value / 2 + MET5_3.value + GRID.value * 4);

    // a pair of buffers with their rails to the trunks and the met5 straps; `y` is the pair's foot
    let buffers = |block: &mut Cell, y: i64| {
        block.instance(&buffer, BUFFER_X, y);
        mirrored(block, &buffer, BUFFER_X, y);
        for (name, rail) in rails {
            for rail in [rail, mirror(rail)] {
                block.add(MET1, Rect::new(0, y + rail.y0, BUFFER_X, y + rail.y1));
                let trunk = if name == "VSS" { VSS_TRUNK } else { VDDD_TRUNK };
                tie_trunk(block, Rect::new(trunk, y + rail.y0, trunk + TRUNK_WIDTH, y + rail.y1));
                // the VSS strap meets its trunk beside the VDDD rails, clear of both edges
                if name == "VDDD" {
                    let middle = y + rail.centre().1;
                    via4(block, VSS_VIA4_X, middle);
                    for &x in &vddd_stacks {
                        stack(block, x, middle);
                        via4(block, x, middle);
                    }
                }
            }
        }
    };

    // rows: buffers, cells, rib, shield ties
    for row in 0..plan.rows {
        let y = row_y(row);
        buffers(&mut block, y);

        // spine into both buffers, both out to the rib
        stack(&mut block, spine_x, y + a_y);
        stack(&mut block, spine_x, y + a_mirror);
        let rib_y = y + (RIB.0 + RIB.1) / 2;
        via1(&mut block, z_x, y + z_y, false);
        via1(&mut block, z_x, y + z_mirror, false);
        block.add(MET2, vertical(z_x, VIA2_PAD / 2, y + z_mirror, rib_y));
        via2(&mut block, z_x, rib_y);
        let rib_end = last_column + clk_x + VIA2_PAD;
        block.add(MET3, Rect::new(z_x - VIA2_PAD / 2, y + RIB.0, rib_end, y + RIB.1));

        // buses over the row, VCAS line through it, VSS line under the rib
        let top = y + cell_h;
        block.add(MET3, Rect::new(gutter, top + OUTP_BUS.0, last_column + OUTP_TRUNK + OUT_TRUNK_WIDTH, top + OUTP_BUS.1));
        block.add(MET3, Rect::new(gutter, top + OUTN_BUS.0, last_column + OUTN_TRUNK + OUT_TRUNK_WIDTH, top + OUTN_BUS.1));
        block.add(MET3, horizontal(y + vcas_y, VCAS_LINE_HALF, gutter, last_column + VCAS_TRUNK + VCAS_TRUNK_WIDTH));
        block.add(MET3, Rect::new(gutter, y + CHANNEL_SHIELD.0, last_column + cell_w - MET3_2.value, y + CHANNEL_SHIELD.1));

        for column in 0..plan.columns {
            let x = column_x(column) + SHIELD_X;
            stack(&mut block, x, y + TIE_Y);
            via3(&mut block, x, y + (CHANNEL_SHIELD.0 + CHANNEL_SHIELD.1) / 2);
        }
    }

    // cells, with their stacks
    let outp_bus_y = (OUTP_BUS.0 + OUTP_BUS.1) / 2;
    let outn_bus_y = (OUTN_BUS.0 + OUTN_BUS.1) / 2;
    let mut data_tracks: Vec<(String, i64, i64)> = Vec::new();
    let mut tail_tracks: Vec<(String, i64, i64)> = Vec::new();
    for slot in &plan.slots {
        let weight = slot.kind.weight(unary_weight);
        let cell = Rc::clone(switch(weight));
        let (x, y) = (column_x(slot.column), row_y(slot.row));
        block.instance(&cell, x, y);
        let tail = *pin(&cell, "TAIL");
        let tail_y = y + tail.centre().1;

        // clock stub down to the rib, VCAS up to its line
        let clk = pin(&cell, "CLK");
        let rib_y = y + (RIB.0 + RIB.1) / 2;
        block.add(MET2, Rect::new(x + clk.x0 - 20, rib_y, x + clk.x1 + 20, y + clk.y0 + 200));
        via2(&mut block, x + clk_x, rib_y);
        via1(&mut block, x + VCAS_STACK_X, y + vcas_y, false);
        via2(&mut block, x + VCAS_STACK_X, y + vcas_y);

        let d = pin(&cell, "D");
        if slot.kind == Kind::Dummy {
            // D on the VSS rail; TAIL, OUTP and OUTN on the shield
            block.add(VIA, Rect::centred(x + d_x, y + TIE_Y, VIA_1A.value, VIA_1A.value));
            for name in ["OUTP", "OUTN"] {
                let stripe = pin(&cell, name);
                block.add(MET1, Rect::new(x + stripe.x0, y + stripe.y1 - 10, x + stripe.x1, y + tail.y0 + 10));
            }
            stack(&mut block, x + SHIELD_X, tail_y);
            continue;
        }

        // D down to its jog
        let jog_y = y + D_JOG_Y;
        block.add(MET2, Rect::new(x + d.x0 - 20, jog_y, x + d.x1 + 20, y + d.y0 + 200));
        via2(&mut block, x + d_x, jog_y);
        let data_x = x + DATA_X + slot.row as i64 * TRACK_PITCH;
        jog(&mut block, jog_y, data_x, x + d_x);
        via3(&mut block, data_x, jog_y);
        data_tracks.push((slot.kind.data().unwrap(), data_x, jog_y));

        // outputs up to their buses
        let top = y + cell_h;
        for (name, bus_y) in [("OUTP", top + outp_bus_y), ("OUTN", top + outn_bus_y)] {
            let stripe = *pin(&cell, name);
            let sx = x + stripe.centre().0;
            let via_y = y + (stripe.y1 - VIA_PAD.0 / 2).max(stripe.y0 + VIA_PAD.0 / 2);
            via1(&mut block, sx, via_y, true);
            block.add(MET2, vertical(sx, VIA_PAD.1 / 2, via_y, bus_y));
            via2(&mut block, sx, bus_y);
        }

        // tail up to its jog and track
        let tail_x = x + TAIL_X + slot.row as i64 * TRACK_PITCH;
        via1(&mut block, x + TAIL_STACK_X, tail_y, false);
        via2(&mut block, x + TAIL_STACK_X, tail_y);
        jog(&mut block, tail_y, x + TAIL_STACK_X, tail_x);
        via3(&mut block, tail_x, tail_y);
        tail_tracks.push((slot.kind.tail().unwrap(), tail_x, tail_y));
    }

    // shields over every column
    let shield_bottom = row_y(0) + CHANNEL_SHIELD.0;
    let shield_top = rows_top;
    for column in 0..plan.columns {
        let x = column_x(column) + SHIELD_X;
        block.add(MET4, vertical(x, TRACK / 2, shield_bottom, shield_top));
    }

    // data tracks from the bottom edge
    for (name, x, y) in &data_tracks {
        block.add(MET4, vertical(*x, TRACK / 2, 0, *y + VIA3_PAD / 2));
        let pin_rect = vertical(*x, TRACK / 2, 0, PIN_LENGTH);
        block.pin(name, MET4, pin_rect);
    }

    // tail band: each tail from its pin down to a band track, across to its column track
    let mut intervals = Vec::new();
    for (name, track_x, _) in &tail_tracks {
        let pin_x = plan.tails.iter().find(|(n, _)| n == name).ok_or_else(|| format!("the matrix has no pin {}", name))?.1.centre().0;
        let reach = MET3_PAD.1 / 2;
        intervals.push((pin_x.min(*track_x) - reach, pin_x.max(*track_x) + reach, pin_x));
    }
    let tracks = band_tracks(&intervals.iter().map(|&(a, b, _)| (a, b)).collect::<Vec<_>>(), MET3_2.value);
    let band_tracks_used = tracks.iter().max().map_or(0, |t| t + 1) as i64;
    let band_y = |track: usize| rows_top + BAND_MARGIN + BAND_TRACK / 2 + track as i64 * BAND_PITCH;
    let height = rows_top + 2 * BAND_MARGIN + band_tracks_used * BAND_PITCH + PIN_LENGTH;
    for (((name, track_x, tail_y), &(_, _, pin_x)), &track) in tail_tracks.iter().zip(&intervals).zip(&tracks) {
        let y = band_y(track);
        jog(&mut block, y, pin_x, *track_x);
        via3(&mut block, *track_x, y);
        block.add(MET4, vertical(*track_x, TRACK / 2, *tail_y - VIA3_PAD / 2, y + VIA3_PAD / 2));
        via2(&mut block, pin_x, y);
        let half = plan.tails.iter().find(|(n, _)| n == name).unwrap().1.width() / 2;
        block.add(MET2, vertical(pin_x, half, y - VIA2_PAD / 2, height));
        block.pin(name, MET2, vertical(pin_x, half, height - PIN_LENGTH, height));
    }

    // root buffers: CLK up to both inputs, both outputs to the spine
    buffers(&mut block, 0);
    via1(&mut block, spine_x, a_y, false);
    via1(&mut block, spine_x, a_mirror, false);
    block.add(MET2, vertical(spine_x, VIA2_PAD / 2, 0, a_mirror));
    block.pin("CLK", MET2, vertical(spine_x, VIA2_PAD / 2, 0, PIN_LENGTH));
    via1(&mut block, z_x, z_y, false);
    via1(&mut block, z_x, z_mirror, false);
    block.add(MET2, vertical(z_x, VIA2_PAD / 2, z_y, z_mirror));
    via2(&mut block, z_x, z_y);
    jog(&mut block, z_y, spine_x, z_x);
    via3(&mut block, spine_x, z_y);
    let spine_top = row_y(plan.rows - 1) + a_mirror;
    block.add(MET4, Rect::new(spine_x - SPINE_LEFT, z_y - VIA3_PAD / 2, spine_x + SPINE_RIGHT, spine_top + VIA3_PAD / 2));

    // supply trunks on met2 to met4, met5 straps over the gutter with the pins at their feet
    let trunk_top = row_y(plan.rows - 1) + pair_height;
    for x in [VSS_TRUNK, VDDD_TRUNK] {
        for layer in [MET2, MET3, MET4] {
            block.add(layer, Rect::new(x, 0, x + TRUNK_WIDTH, trunk_top));
        }
    }
    for (name, strap) in [("VSS", VSS_STRAP), ("VDDD", vddd_strap)] {
        let metal = Rect::new(strap.0, 0, strap.1, trunk_top);
        block.add(MET5, metal);
        block.pin(name, MET5, Rect::new(strap.0, 0, strap.1, MET5_1.value));
    }

    // decaps on VCAS beside the root, bottom plates on its VSS rail
    let decap_box = decap.outline.unwrap();
    let top_pin = *pin(&decap, "TOP");
    let bottom_pin = *pin(&decap, "BOTTOM");
    let decap_x = [gutter + NWELL_8.value / 2, gutter + NWELL_8.value / 2 + decap_box.width()];
    for &x in &decap_x {
        block.instance(&decap, x, 0);
    }
    block.add(MET1, Rect::new(gutter - 10, bottom_pin.y0, decap_x[1] + bottom_pin.x1, bottom_pin.y1));
    let vcas_band = top_pin.centre().1;
    block.add(MET3, horizontal(vcas_band, VCAS_LINE_HALF, decap_x[0] + top_pin.x0, last_column + VCAS_TRUNK + VCAS_TRUNK_WIDTH));
    for &x in &decap_x {
        for end in [top_pin.x0 + VIA_PAD.0, top_pin.x1 - VIA_PAD.0] {
            via1(&mut block, x + end, vcas_band, false);
            via2(&mut block, x + end, vcas_band);
        }
    }

    // trunks at the right: outputs to the bottom edge, VCAS to the right edge at the top
    let out_top = row_y(plan.rows - 1) + cell_h + UPPER;
    for (name, offset, width, bus) in [
        ("IOUTP", OUTP_TRUNK, OUT_TRUNK_WIDTH, OUTP_BUS),
        ("IOUTN", OUTN_TRUNK, OUT_TRUNK_WIDTH, OUTN_BUS),
    ] {
        let x = last_column + offset;
        block.add(MET4, Rect::new(x, 0, x + width, out_top));
        block.pin(name, MET4, Rect::new(x, 0, x + width, PIN_LENGTH));
        for row in 0..plan.rows {
            let top = row_y(row) + cell_h;
            let over = Rect::new(x, top + bus.0, x + width, top + bus.1);
            via_grid(&mut block, VIA3, VIA3_1.value, VIA3_2.value, 100, over);
        }
    }
    let vcas_x = last_column + VCAS_TRUNK;
    let vcas_trunk = Rect::new(vcas_x, vcas_band - VCAS_LINE_HALF, vcas_x + VCAS_TRUNK_WIDTH, height);
    block.add(MET4, vcas_trunk);
    let vcas_pin = Rect::new(vcas_x, height - 2 * PIN_LENGTH, plan.width, height);
    block.add(MET4, vcas_pin);
    block.pin("VCAS", MET4, vcas_pin);
    for y in std::iter::once(vcas_band).chain((0..plan.rows).map(|row| row_y(row) + vcas_y)) {
        via_grid(&mut block, VIA3, VIA3_1.value, VIA3_2.value, 100, horizontal(y, VCAS_LINE_HALF, vcas_x, vcas_x + VCAS_TRUNK_WIDTH));
    }

    let outline = Rect::new(0, 0, plan.width, height);
    block.add(BOUNDARY, outline);
    block.outline = Some(outline);
    Ok(block)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::array::{self, sequence::Sequence};
    use std::path::Path;

    fn description() -> Description {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("descriptions/dac10.toml");
        crate::description::read(&path).unwrap()
    }

    fn matrix(description: &Description) -> Cell {
        array::tiler::draw(description, &Sequence::read(description).unwrap()).unwrap()
    }

    #[test]
    fn every_cell_has_one_slot() {
        let description = description();
        let plan = plan(&description, &matrix(&description)).unwrap();
        assert_eq!((plan.columns, plan.rows), (8, 9));
        let mut tails: Vec<String> = plan.slots.iter().filter_map(|s| s.kind.tail()).collect();
        tails.sort();
        tails.dedup();
        assert_eq!(tails.len(), 67);
        assert_eq!(plan.slots.iter().filter(|s| s.kind == Kind::Dummy).count(), 5);
        let mut places: Vec<(usize, usize)> = plan.slots.iter().map(|s| (s.column, s.row)).collect();
        places.sort();
        places.dedup();
        assert_eq!(places.len(), 72);
    }

    #[test]
    fn binary_cells_take_the_top_of_their_columns() {
        let description = description();
        let plan = plan(&description, &matrix(&description)).unwrap();
        for (index, &column) in description.binary_columns.iter().enumerate() {
            let bit = 3 - index as u32;
            let slot = plan.slots.iter().find(|s| s.kind == Kind::Binary(bit)).unwrap();
            assert_eq!((slot.column, slot.row), (column as usize, 8), "weight {}", 1 << bit);
        }
    }

    #[test]
    fn a_wider_block_is_refused() {
        let mut description = description();
        let matrix = matrix(&description);
        description.columns = 9;
        let error = plan(&description, &matrix).unwrap_err();
        assert!(error.starts_with("key switches.columns:") && error.contains("wider than"), "{}", error);
    }

    #[test]
    fn a_full_column_is_refused() {
        let mut description = description();
        let matrix = matrix(&description);
        description.binary_columns = vec![2, 2, 4, 5];
        let error = plan(&description, &matrix).unwrap_err();
        assert!(error.starts_with("key switches.binary_columns:"), "{}", error);
    }

    #[test]
    fn band_tracks_pack_from_the_left() {
        assert_eq!(band_tracks(&[(0, 10), (20, 30), (5, 25)], 5), vec![0, 0, 1]);
        assert_eq!(band_tracks(&[(20, 30), (0, 10)], 5), vec![0, 0]);
        assert_eq!(band_tracks(&[(0, 10), (14, 30)], 5), vec![0, 1]);
        assert_eq!(band_tracks(&[(0, 10), (15, 30)], 5), vec![0, 0]);
    }

    #[test]
    fn tail_pins_stand_under_the_matrix_pins() {
        let description = description();
        let matrix = matrix(&description);
        let block = draw(&description, &matrix).unwrap();
        let height = block.outline.unwrap().height();
        for (name, rect) in matrix.pins.iter().filter(|p| p.name.starts_with('T')).map(|p| (&p.name, p.rect)) {
            let own = block.pins.iter().find(|p| &p.name == name).unwrap();
            assert_eq!((own.rect.x0, own.rect.x1), (rect.x0, rect.x1), "{}", name);
            assert_eq!(own.rect.y1, height, "{}", name);
        }
        assert_eq!(block.outline.unwrap().width(), matrix.outline.unwrap().width());
    }
}
