use super::mos::*;
use crate::description::LatchSize;
use crate::geometry::{Cell, Rect};
use crate::tech::*;

const COLUMN_GAP: i64 = DIFFTAP_15A.value;

const RAIL_HALF: i64 = 145;

/// Half height of a met1 track: a via on it gets via.4a above and below.
const TRACK_HALF: i64 = VIA_1A.value / 2 + VIA_4A.value;

const TRACK_PITCH: i64 = 2 * TRACK_HALF + MET1_2.value;

const LI_HALF: i64 = LI_1.value / 2;

/// Keeps the n-tap implant clear of the PMOS implant.
const TAP_GAP: i64 = 400;

/// Second keeper gate contact row above the first: each pad clears the li that leaves the
/// other one.
const PAD_STEP: i64 = 2 * PAD_HALF_HEIGHT + LI_3.value;

// half of the spacing rules, kept from the outline so that neighbours abut
const NMOS_MARGIN: i64 = NSDM_1.value / 2 + PSD_5A.value;
const WELL_MARGIN: i64 = NWELL_8.value / 2;
const PTAP_MARGIN: i64 = DIFFTAP_20.value / 2;

struct Levels {
    ptap: i64,
    /// nearest the stacks first
    channel: [i64; 3],
    stack: i64,
    upper: [i64; 2],
    keeper: i64,
    pads: [i64; 2],
    pmos: i64,
    ntap: i64,
}

impl Levels {
    fn new(size: &LatchSize) -> Levels {
        let ptap = PTAP_MARGIN;
        let rail_top = ptap + DIFFTAP_14.value / 2 + RAIL_HALF;
        let lowest = rail_top + MET1_2.value + TRACK_HALF;
        let channel = [lowest + 2 * TRACK_PITCH, lowest + TRACK_PITCH, lowest];
        let stack = channel[0] + GATE_CONTACT_OFFSET;

        let first = stack + size.stack_width + GATE_CONTACT_OFFSET;
        let upper = [first, first + TRACK_PITCH];

        // keeper poly clears the poly pads of the slave stack by poly.2
        let pad_top = first + LICON_1.value / 2 + LICON_8A.value;
        let keeper = pad_top + POLY_2.value + GATE_EXTENSION;

        let pad = keeper + size.keeper_n_width + GATE_CONTACT_OFFSET;
        let pads = [pad, pad + PAD_STEP];
        let pmos = pads[1] + LICON_1.value / 2 + LICON_9.value;
        let tallest = size.inverter_p_width.max(size.keeper_p_width);
        Levels {
            ptap,
            channel,
            stack,
            upper,
            keeper,
            pads,
            pmos,
            ntap: pmos + tallest + TAP_GAP,
        }
    }
}

/// Centres a row's middle contact on `centre`, so that the rows of a column line up.
fn place(cell: &mut Cell, polarity: Polarity, centre: i64, y0: i64, width: i64, pieces: &[Piece]) -> Row {
    let middle = pieces.len() / 2;
    let x0 = centre - CONTACT_SPAN / 2 - row_length(&pieces[..middle]);
    draw_row_of(cell, polarity, x0, y0, width, pieces)
}

fn half_length(pieces: &[Piece]) -> i64 {
    row_length(&pieces[..pieces.len() / 2])
}

fn jog(cell: &mut Cell, lower: &Rect, upper: &Rect, y: i64) {
    cell.add(LI, Rect::new(lower.x0, lower.y1, lower.x1, y + LI_HALF));
    cell.add(
        LI,
        Rect::new(lower.x0.min(upper.x0), y - LI_HALF, lower.x1.max(upper.x1), y + LI_HALF),
    );
    cell.add(LI, Rect::new(upper.x0, y - LI_HALF, upper.x1, upper.y0));
}

fn gate_to_track(cell: &mut Cell, gate: &Gate, diff: &Rect, y: i64) -> i64 {
    let (pad, _) = gate_contact_single(cell, gate, diff, false);
    let (cx, cy) = pad.centre();
    if y < cy {
        cell.add(LI, Rect::new(pad.x0, y - LI_HALF, pad.x1, pad.y1));
    }
    mcon_at(cell, cx, y);
    cx
}

fn contact_to_track(cell: &mut Cell, contact: &Contact, y: i64) -> i64 {
    let li = contact.li;
    cell.add(LI, Rect::new(li.x0, y - LI_HALF, li.x1, li.y1));
    let (cx, _) = li.centre();
    mcon_at(cell, cx, y);
    cx
}

fn centre_x(rect: &Rect) -> i64 {
    rect.centre().0
}

struct Latch {
    stack: Row,
    keeper_n: Row,
    keeper_p: Row,
}

struct LatchNets<'a> {
    left: &'a str,
    right: &'a str,
    stack: [&'a str; 4],
}

fn stack_pieces<'a>(size: &LatchSize, nets: &LatchNets<'a>) -> Vec<Piece<'a>> {
    vec![
        Piece::Contact(nets.left),
        Piece::Gate(nets.stack[0], size.length),
        Piece::Joint,
        Piece::Gate(nets.stack[1], size.length),
        Piece::Contact("VSS"),
        Piece::Gate(nets.stack[2], size.length),
        Piece::Joint,
        Piece::Gate(nets.stack[3], size.length),
        Piece::Contact(nets.right),
    ]
}

fn keeper_pieces<'a>(nets: &LatchNets<'a>, supply: &'a str, length: i64) -> Vec<Piece<'a>> {
    vec![
        Piece::Contact(nets.left),
        Piece::Gate(nets.right, length),
        Piece::Contact(supply),
        Piece::Gate(nets.left, length),
        Piece::Contact(nets.right),
    ]
}

fn latch_half(size: &LatchSize) -> i64 {
    let nets = LatchNets {
        left: "",
        right: "",
        stack: [""; 4],
    };
    half_length(&stack_pieces(size, &nets))
        .max(half_length(&keeper_pieces(&nets, "", size.length)))
        .max(half_length(&keeper_pieces(&nets, "", size.keeper_p_length)))
        + CONTACT_SPAN / 2
}

fn draw_latch(cell: &mut Cell, centre: i64, at: &Levels, size: &LatchSize, nets: &LatchNets) -> Latch {
    let stack = place(
        cell,
        Polarity::Nmos,
        centre,
        at.stack,
        size.stack_width,
        &stack_pieces(size, nets),
    );
    let keeper_n = place(
        cell,
        Polarity::Nmos,
        centre,
        at.keeper,
        size.keeper_n_width,
        &keeper_pieces(nets, "VSS", size.length),
    );
    let keeper_p = place(
        cell,
        Polarity::Pmos,
        centre,
        at.pmos,
        size.keeper_p_width,
        &keeper_pieces(nets, "VDDD", size.keeper_p_length),
    );

    // keeper source to stack source
    let (low, high) = (stack.contacts[1].li, keeper_n.contacts[1].li);
    cell.add(LI, Rect::new(low.x0, low.y1, low.x1, high.y0));

    // outputs, stack to keeper
    jog(cell, &stack.contacts[0].li, &keeper_n.contacts[0].li, at.upper[0]);
    jog(cell, &stack.contacts[2].li, &keeper_n.contacts[2].li, at.upper[1]);

    // gates shared by both keepers
    let mut spans = Vec::new();
    for (n, p) in keeper_n.gates.iter().zip(&keeper_p.gates) {
        let (x0, x1) = (n.poly.x0.max(p.poly.x0), n.poly.x1.min(p.poly.x1));
        cell.add(POLY, Rect::new(x0, n.poly.y1, x1, p.poly.y0));
        spans.push((x0, x1));
    }

    // cross-coupling, in li over the other gate's poly
    let (left_pad, _) = poly_contact_single(cell, (spans[0].0 + spans[0].1) / 2, at.pads[0]);
    let (right_pad, _) = poly_contact_single(cell, (spans[1].0 + spans[1].1) / 2, at.pads[1]);
    jog(cell, &keeper_n.contacts[2].li, &keeper_p.contacts[2].li, at.pads[0]);
    let right_end = keeper_n.contacts[2].li.x0.min(keeper_p.contacts[2].li.x0);
    cell.add(
        LI,
        Rect::new(left_pad.x0, at.pads[0] - LI_HALF, right_end, at.pads[0] + LI_HALF),
    );
    jog(cell, &keeper_n.contacts[0].li, &keeper_p.contacts[0].li, at.pads[1]);
    let left_end = keeper_n.contacts[0].li.x1.max(keeper_p.contacts[0].li.x1);
    cell.add(
        LI,
        Rect::new(left_end, at.pads[1] - LI_HALF, right_pad.x1, at.pads[1] + LI_HALF),
    );

    Latch {
        stack,
        keeper_n,
        keeper_p,
    }
}

fn inverter_pieces<'a>(size: &LatchSize, supply: &'a str) -> Vec<Piece<'a>> {
    vec![
        Piece::Contact("DB"),
        Piece::Gate("D", size.length),
        Piece::Contact(supply),
        Piece::Gate("CLK", size.length),
        Piece::Contact("CLKB"),
    ]
}

/// Master latch, inverters and slave latch side by side. S and SB leave on met2 at the top
/// edge for the switch pair above; D and CLK at the bottom edge.
pub fn draw(size: LatchSize) -> Cell {
    let mut cell = Cell::new("latch_driver");
    let at = Levels::new(&size);

    // columns
    let latch_half = latch_half(&size);
    let inverter_half = half_length(&inverter_pieces(&size, "")) + CONTACT_SPAN / 2;
    let master_centre = latch_half;
    let inverter_centre = master_centre + latch_half + COLUMN_GAP + inverter_half;
    let slave_centre = inverter_centre + inverter_half + COLUMN_GAP + latch_half;

    let master_nets = LatchNets {
        left: "QM",
        right: "QMB",
        stack: ["CLKB", "DB", "D", "CLKB"],
    };
    let master = draw_latch(&mut cell, master_centre, &at, &size, &master_nets);
    let slave_nets = LatchNets {
        left: "S",
        right: "SB",
        stack: ["CLK", "QM", "QMB", "CLK"],
    };
    let slave = draw_latch(&mut cell, slave_centre, &at, &size, &slave_nets);

    // inverters
    let inverter_n = place(
        &mut cell,
        Polarity::Nmos,
        inverter_centre,
        at.stack,
        size.inverter_n_width,
        &inverter_pieces(&size, "VSS"),
    );
    let inverter_p = place(
        &mut cell,
        Polarity::Pmos,
        inverter_centre,
        at.pmos,
        size.inverter_p_width,
        &inverter_pieces(&size, "VDDD"),
    );
    for (n, p) in inverter_n.gates.iter().zip(&inverter_p.gates) {
        cell.add(POLY, Rect::new(n.poly.x0, n.poly.y1, n.poly.x1, p.poly.y0));
    }
    for i in [0, 2] {
        let (n, p) = (inverter_n.contacts[i].li, inverter_p.contacts[i].li);
        cell.add(LI, Rect::new(n.x0, n.y1, n.x1, p.y0));
    }

    // outline
    let nmos = [
        &master.stack,
        &master.keeper_n,
        &slave.stack,
        &slave.keeper_n,
        &inverter_n,
    ];
    let pmos = [&master.keeper_p, &slave.keeper_p, &inverter_p];
    let nmos_span = span(&nmos);
    let pmos_span = span(&pmos);
    let well_enclosure = WELL_MARGIN + DIFFTAP_17.value;
    let well_top = at.ntap + DIFFTAP_14.value + DIFFTAP_19.value;
    let outline = Rect::new(
        (nmos_span.x0 - NMOS_MARGIN).min(pmos_span.x0 - well_enclosure),
        0,
        (nmos_span.x1 + NMOS_MARGIN).max(pmos_span.x1 + well_enclosure),
        well_top + WELL_MARGIN,
    );

    // one implant over each type, as the rows sit closer than nsdm.1
    cell.add(NSDM, nmos_span.grow(PSD_5A.value, PSD_5A.value));
    cell.add(PSDM, pmos_span.grow(PSD_5A.value, PSD_5A.value));

    // well tie under VDDD
    let well = Rect::new(
        outline.x0 + WELL_MARGIN,
        at.pmos - DIFFTAP_17.value,
        outline.x1 - WELL_MARGIN,
        well_top,
    );
    cell.add(NWELL, well);
    let (ntap_li, ntap_cuts) = ntap_strip(
        &mut cell,
        well.x0 + DIFFTAP_19.value,
        at.ntap,
        well.x1 - DIFFTAP_19.value,
    );
    mcons(&mut cell, &ntap_cuts, false);
    for row in pmos {
        let li = row.contacts[1].li;
        cell.add(LI, Rect::new(li.x0, li.y1, li.x1, ntap_li.y0));
    }
    let ntap_centre = at.ntap + DIFFTAP_14.value / 2;
    let vddd = Rect::new(outline.x0, ntap_centre - RAIL_HALF, outline.x1, outline.y1);
    cell.add(MET1, vddd);
    cell.pin("VDDD", MET1, vddd);

    // substrate tie under VSS
    let (ptap_li, ptap_cuts) = ptap_strip(&mut cell, outline.x0 + PTAP_MARGIN, at.ptap, outline.x1 - PTAP_MARGIN);
    mcons(&mut cell, &ptap_cuts, false);
    for row in [&master.stack, &slave.stack, &inverter_n] {
        let li = row.contacts[1].li;
        cell.add(LI, Rect::new(li.x0, ptap_li.y1, li.x1, li.y0));
    }
    let ptap_centre = at.ptap + DIFFTAP_14.value / 2;
    let vss = Rect::new(outline.x0, 0, outline.x1, ptap_centre + RAIL_HALF);
    cell.add(MET1, vss);
    cell.pin("VSS", MET1, vss);

    // stack gates under the stacks
    let [clkb_y, middle_y, db_y] = at.channel;
    let (master_diff, slave_diff, inverter_diff) = (master.stack.diff, slave.stack.diff, inverter_n.diff);
    let clkb = [
        gate_to_track(&mut cell, &master.stack.gates[0], &master_diff, clkb_y),
        gate_to_track(&mut cell, &master.stack.gates[3], &master_diff, clkb_y),
        contact_to_track(&mut cell, &inverter_n.contacts[2], clkb_y),
    ];
    track(&mut cell, min(&clkb), max(&clkb), clkb_y, TRACK_HALF);

    let d = [
        gate_to_track(&mut cell, &master.stack.gates[2], &master_diff, middle_y),
        gate_to_track(&mut cell, &inverter_n.gates[0], &inverter_diff, middle_y),
    ];
    track(&mut cell, min(&d), max(&d), middle_y, TRACK_HALF);

    let clk = [
        gate_to_track(&mut cell, &inverter_n.gates[1], &inverter_diff, middle_y),
        gate_to_track(&mut cell, &slave.stack.gates[0], &slave_diff, middle_y),
        gate_to_track(&mut cell, &slave.stack.gates[3], &slave_diff, middle_y),
    ];
    track(&mut cell, min(&clk), max(&clk), middle_y, TRACK_HALF);

    let db = [
        gate_to_track(&mut cell, &master.stack.gates[1], &master_diff, db_y),
        contact_to_track(&mut cell, &inverter_n.contacts[0], db_y),
    ];
    track(&mut cell, min(&db), max(&db), db_y, TRACK_HALF);

    // D and CLK ports
    let d_x = master_centre + latch_half + COLUMN_GAP / 2;
    let clk_x = inverter_centre + inverter_half + COLUMN_GAP / 2;
    for (name, x) in [("D", d_x), ("CLK", clk_x)] {
        let via = via_at(&mut cell, x, middle_y);
        let pin = stripe(&mut cell, &via, outline.y0);
        cell.pin(name, MET2, pin);
    }

    // master outputs to slave stack
    let [qm_y, qmb_y] = at.upper;
    let (qm_pad, _) = gate_contact_single(&mut cell, &slave.stack.gates[1], &slave_diff, true);
    let (qmb_pad, _) = gate_contact_single(&mut cell, &slave.stack.gates[2], &slave_diff, true);
    cell.add(LI, Rect::new(qmb_pad.x0, qmb_pad.y0, qmb_pad.x1, qmb_y + LI_HALF));
    let qm = [centre_x(&master.keeper_n.contacts[0].li), centre_x(&qm_pad)];
    let qmb = [centre_x(&master.stack.contacts[2].li), centre_x(&qmb_pad)];
    for (ends, y) in [(qm, qm_y), (qmb, qmb_y)] {
        for x in ends {
            mcon_at(&mut cell, x, y);
        }
        track(&mut cell, ends[0], ends[1], y, TRACK_HALF);
    }

    // S and SB ports
    let s = li_to_met2(&mut cell, centre_x(&slave.keeper_n.contacts[0].li), at.pads[1]);
    let pin = stripe(&mut cell, &s, outline.y1);
    cell.pin("S", MET2, pin);
    let sb = li_to_met2(&mut cell, centre_x(&slave.keeper_n.contacts[2].li), at.pads[0]);
    let pin = stripe(&mut cell, &sb, outline.y1);
    cell.pin("SB", MET2, pin);

    cell.add(HVI, outline);
    cell.add(BOUNDARY, outline);
    cell.outline = Some(outline);
    cell.normalise();
    cell
}

fn span(rows: &[&Row]) -> Rect {
    rows.iter().skip(1).fold(rows[0].diff, |all, row| all.union(&row.diff))
}

fn min(values: &[i64]) -> i64 {
    *values.iter().min().unwrap()
}

fn max(values: &[i64]) -> i64 {
    *values.iter().max().unwrap()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn size() -> LatchSize {
        LatchSize {
            length: 500,
            stack_width: 4000,
            keeper_n_width: 2000,
            keeper_p_width: 420,
            keeper_p_length: 1000,
            inverter_n_width: 500,
            inverter_p_width: 1000,
        }
    }

    fn larger() -> LatchSize {
        LatchSize {
            stack_width: 6000,
            keeper_n_width: 3000,
            keeper_p_width: 840,
            keeper_p_length: 1500,
            inverter_n_width: 1000,
            inverter_p_width: 2000,
            ..size()
        }
    }

    fn pin(cell: &Cell, name: &str) -> Rect {
        let pins: Vec<_> = cell.pins.iter().filter(|p| p.name == name).collect();
        assert_eq!(pins.len(), 1, "{} has {} pins", name, pins.len());
        pins[0].rect
    }

    #[test]
    fn every_port_has_one_pin() {
        let cell = draw(size());
        let mut names: Vec<_> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        names.sort();
        assert_eq!(names, vec!["CLK", "D", "S", "SB", "VDDD", "VSS"]);
        for pin in &cell.pins {
            let layer = if pin.name.starts_with("V") { MET1 } else { MET2 };
            assert_eq!(pin.layer, layer, "{}", pin.name);
            assert!(cell.shapes.iter().any(|s| s.layer == pin.layer && s.rect == pin.rect));
        }
    }

    #[test]
    fn rails_span_the_width_at_both_edges() {
        for size in [size(), larger()] {
            let cell = draw(size);
            let outline = cell.outline.unwrap();
            let (vddd, vss) = (pin(&cell, "VDDD"), pin(&cell, "VSS"));
            for rail in [vddd, vss] {
                assert_eq!((rail.x0, rail.x1), (outline.x0, outline.x1));
            }
            assert_eq!(vddd.y1, outline.y1);
            assert_eq!(vss.y0, outline.y0);
        }
    }

    #[test]
    fn stripes_reach_their_edges() {
        for size in [size(), larger()] {
            let cell = draw(size);
            let outline = cell.outline.unwrap();
            for name in ["S", "SB"] {
                assert_eq!(pin(&cell, name).y1, outline.y1, "{}", name);
            }
            for name in ["D", "CLK"] {
                assert_eq!(pin(&cell, name).y0, outline.y0, "{}", name);
            }
            let mut stripes: Vec<Rect> = cell.shapes_on(MET2).copied().collect();
            stripes.sort_by_key(|r| r.x0);
            assert_eq!(stripes.len(), 4);
            for pair in stripes.windows(2) {
                let apart = pair[1].x0 - pair[0].x1 >= MET2_2.value;
                assert!(apart || pair[1].y0 >= pair[0].y1 || pair[0].y0 >= pair[1].y1);
            }
        }
    }

    #[test]
    fn shapes_sit_on_the_grid() {
        let cell = draw(larger());
        let outline = cell.outline.unwrap();
        let rects = cell.shapes.iter().map(|s| s.rect).chain(std::iter::once(outline));
        for r in rects {
            for value in [r.x0, r.y0, r.x1, r.y1] {
                assert_eq!(value % GRID.value, 0, "{:?} is off the grid", r);
            }
        }
    }

    #[test]
    fn inner_shapes_keep_half_their_spacing_from_the_outline() {
        let room = |layer: Layer| match layer {
            NWELL => WELL_MARGIN,
            NSDM | PSDM => NSDM_1.value / 2,
            DIFF | TAP => DIFFTAP_15A.value / 2,
            POLY => POLY_2.value / 2,
            NPC => NPC_1.value / 2,
            LICON | LI => LI_3.value / 2,
            MCON => MCON_2.value / 2,
            MET1 | MET2 | VIA => MET2_2.value / 2,
            _ => 0,
        };
        for size in [size(), larger()] {
            let cell = draw(size);
            let outline = cell.outline.unwrap();
            for shape in &cell.shapes {
                if cell.pins.iter().any(|p| p.rect == shape.rect) {
                    continue;
                }
                let r = shape.rect;
                let gap = (r.x0 - outline.x0)
                    .min(r.y0 - outline.y0)
                    .min(outline.x1 - r.x1)
                    .min(outline.y1 - r.y1);
                assert!(
                    gap >= room(shape.layer),
                    "{} {:?} is {} from the outline",
                    shape.layer.name,
                    r,
                    gap
                );
            }
        }
    }

    #[test]
    fn devices_follow_the_size() {
        let size = larger();
        let cell = draw(size);
        let mut heights: Vec<i64> = cell.shapes_on(DIFF).map(|r| r.height()).collect();
        heights.sort();
        let mut expected = vec![
            size.inverter_n_width,
            size.inverter_p_width,
            size.keeper_n_width,
            size.keeper_n_width,
            size.keeper_p_width,
            size.keeper_p_width,
            size.stack_width,
            size.stack_width,
        ];
        expected.sort();
        assert_eq!(heights, expected);

        let ptap = cell.shapes_on(TAP).min_by_key(|t| t.y0).unwrap();
        assert!(cell.shapes_on(DIFF).all(|d| d.y0 - ptap.y1 >= DIFFTAP_15B.value));

        // the well holds the PMOS rows and the n-tap only
        let well = cell.shapes_on(NWELL).next().unwrap();
        let inside = cell.shapes_on(DIFF).filter(|d| d.y0 >= well.y0).count();
        assert_eq!(inside, 3);
        for diff in cell.shapes_on(DIFF) {
            if diff.y0 >= well.y0 {
                assert!(diff.y0 - well.y0 >= DIFFTAP_17.value && diff.x0 - well.x0 >= DIFFTAP_17.value);
            } else {
                assert!(well.y0 - diff.y1 >= DIFFTAP_9.value);
            }
        }
    }

    #[test]
    fn fits_the_width_target() {
        let outline = draw(size()).outline.unwrap();
        assert!(outline.width() <= 14_000, "{} nm wide", outline.width());
    }
}
