use crate::geometry::{Cell, Rect};
use crate::tech::*;

/// Diffusion length of a contacted source or drain: licon with its gate spacing on each side.
pub const CONTACT_SPAN: i64 = 2 * LICON_5C.value + LICON_1.value;

/// Uncontacted diffusion between two gates in series.
pub const JOINT_SPAN: i64 = 300;

/// Poly beyond the diffusion on a side without a contact.
pub const GATE_EXTENSION: i64 = 150;

/// Centre of a gate contact row measured from the diffusion edge. Chosen so that the
/// contact's li clears the li of the diffusion contacts by li.3.
pub const GATE_CONTACT_OFFSET: i64 = 370;

/// Half height of the li and poly pads over a row of poly licons.
pub const PAD_HALF_HEIGHT: i64 = LICON_1.value / 2 + LI_5.value + 10;

pub fn snap(value: i64) -> i64 {
    value.div_euclid(GRID.value) * GRID.value
}

/// Device type of a row; it sets the source and drain implant.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    Nmos,
    Pmos,
}

impl Polarity {
    pub fn implant(self) -> Layer {
        match self {
            Polarity::Nmos => NSDM,
            Polarity::Pmos => PSDM,
        }
    }
}

pub enum Piece<'a> {
    Contact(&'a str),
    Gate(&'a str, i64),
    Joint,
}

pub struct Contact {
    pub net: String,
    pub li: Rect,
    pub cuts: Vec<Rect>,
}

pub struct Gate {
    pub net: String,
    pub poly: Rect,
}

pub struct Row {
    pub diff: Rect,
    pub contacts: Vec<Contact>,
    pub gates: Vec<Gate>,
}

/// Cut positions along one axis: as many cuts of `size` at `pitch` as fit in `length`
/// with `margin` at both ends, centred.
pub fn cut_offsets(length: i64, margin: i64, size: i64, pitch: i64) -> Vec<i64> {
    let room = length - 2 * margin - size;
    if room < 0 {
        return Vec::new();
    }
    let count = room / pitch + 1;
    let used = (count - 1) * pitch + size;
    let start = snap((length - used) / 2);
    (0..count).map(|i| start + i * pitch).collect()
}

/// `count` of the offsets, spread from the first to the last, or the middle one for a count
/// of one; all of them when there are no more than `count`.
pub fn spread(offsets: Vec<i64>, count: usize) -> Vec<i64> {
    if count == 0 || count >= offsets.len() {
        return offsets;
    }
    if count == 1 {
        return vec![offsets[offsets.len() / 2]];
    }
    let last = offsets.len() - 1;
    (0..count).map(|i| offsets[i * last / (count - 1)]).collect()
}

/// `count` of the offsets, each at the middle of an equal share of the row, so that no
/// point of the row is further than half a share from one.
pub fn spread_centred(offsets: Vec<i64>, count: usize) -> Vec<i64> {
    if count == 0 || count >= offsets.len() {
        return offsets;
    }
    let length = offsets.len();
    (0..count).map(|i| offsets[(2 * i + 1) * length / (2 * count)]).collect()
}

/// Diffusion length of a row of pieces.
pub fn row_length(pieces: &[Piece]) -> i64 {
    pieces
        .iter()
        .map(|piece| match piece {
            Piece::Contact(_) => CONTACT_SPAN,
            Piece::Gate(_, length) => *length,
            Piece::Joint => JOINT_SPAN,
        })
        .sum()
}

/// Draws a row of thick-oxide PMOS devices that share one diffusion strip, left to right.
pub fn draw_row(cell: &mut Cell, x0: i64, y0: i64, width: i64, pieces: &[Piece]) -> Row {
    draw_row_of(cell, Polarity::Pmos, x0, y0, width, pieces)
}

/// Draws a row of thick-oxide devices of either type on one diffusion strip, left to right.
pub fn draw_row_of(cell: &mut Cell, polarity: Polarity, x0: i64, y0: i64, width: i64, pieces: &[Piece]) -> Row {
    draw_row_with(cell, polarity, x0, y0, width, pieces, None)
}

/// As draw_row_of, with at most `count` licons in each source or drain column, spread from
/// end to end, for devices that carry microamps.
pub fn draw_row_sparse(cell: &mut Cell, polarity: Polarity, x0: i64, y0: i64, width: i64, pieces: &[Piece], count: usize) -> Row {
    draw_row_with(cell, polarity, x0, y0, width, pieces, Some(count))
}

fn draw_row_with(cell: &mut Cell, polarity: Polarity, x0: i64, y0: i64, width: i64, pieces: &[Piece], count: Option<usize>) -> Row {
    let pitch = LICON_1.value + LICON_2.value;
    let mut x = x0;
    let mut contacts = Vec::new();
    let mut gates = Vec::new();

    for piece in pieces {
        match piece {
            Piece::Contact(net) => {
                let cut_x = x + LICON_5C.value;
                let mut offsets = cut_offsets(width, LICON_5C.value, LICON_1.value, pitch);
                if let Some(count) = count {
                    offsets = spread(offsets, count);
                }
                let cuts: Vec<Rect> = offsets
                    .into_iter()
                    .map(|dy| Rect::new(cut_x, y0 + dy, cut_x + LICON_1.value, y0 + dy + LICON_1.value))
                    .collect();
                for cut in &cuts {
                    cell.add(LICON, *cut);
                }
                let first = cuts.first().expect("diffusion too narrow for a contact");
                let last = cuts.last().unwrap();
                let li = Rect::new(first.x0, first.y0 - LI_5.value, last.x1, last.y1 + LI_5.value);
                cell.add(LI, li);
                contacts.push(Contact {
                    net: net.to_string(),
                    li,
                    cuts,
                });
                x += CONTACT_SPAN;
            }
            Piece::Gate(net, length) => {
                let poly = Rect::new(x, y0 - GATE_EXTENSION, x + length, y0 + width + GATE_EXTENSION);
                cell.add(POLY, poly);
                gates.push(Gate {
                    net: net.to_string(),
                    poly,
                });
                x += length;
            }
            Piece::Joint => x += JOINT_SPAN,
        }
    }

    let diff = Rect::new(x0, y0, x, y0 + width);
    cell.add(DIFF, diff);
    cell.add(polarity.implant(), diff.grow(PSD_5A.value, PSD_5A.value));
    Row {
        diff,
        contacts,
        gates,
    }
}

/// Contacts a gate above (`above` true) or below its diffusion. Returns the li pad and the cuts.
pub fn gate_contact(cell: &mut Cell, gate: &Gate, diff: &Rect, above: bool) -> (Rect, Vec<Rect>) {
    let cy = gate_stub(cell, gate, diff, above);
    poly_contact(cell, gate.poly.x0, gate.poly.x1, cy)
}

/// As gate_contact, with at most `count` licons spread along the gate.
pub fn gate_contact_sparse(cell: &mut Cell, gate: &Gate, diff: &Rect, above: bool, count: usize) -> (Rect, Vec<Rect>) {
    let cy = gate_stub(cell, gate, diff, above);
    poly_contact_with(cell, gate.poly.x0, gate.poly.x1, cy, Some(count))
}

/// As gate_contact, with one licon at the middle of the gate, so that the pad of a long
/// gate is no wider than that of a short one.
pub fn gate_contact_single(cell: &mut Cell, gate: &Gate, diff: &Rect, above: bool) -> (Rect, Vec<Rect>) {
    let cy = gate_stub(cell, gate, diff, above);
    poly_contact_single(cell, gate.poly.centre().0, cy)
}

/// Poly from the gate to its contact row. Returns the row's centre.
fn gate_stub(cell: &mut Cell, gate: &Gate, diff: &Rect, above: bool) -> i64 {
    let cy = if above {
        diff.y1 + GATE_CONTACT_OFFSET
    } else {
        diff.y0 - GATE_CONTACT_OFFSET
    };
    let pad_edge = if above {
        cy + LICON_1.value / 2 + LICON_8A.value
    } else {
        cy - LICON_1.value / 2 - LICON_8A.value
    };
    let stub = if above {
        Rect::new(gate.poly.x0, gate.poly.y1, gate.poly.x1, pad_edge)
    } else {
        Rect::new(gate.poly.x0, pad_edge, gate.poly.x1, gate.poly.y0)
    };
    cell.add(POLY, stub);
    cy
}

/// Least poly width that takes one licon with licon.8 on both sides.
pub const SINGLE_CUT_SPAN: i64 = LICON_1.value + 2 * LICON_8.value;

/// One poly licon centred near (cx, cy), on the grid. Returns the li pad and the cut.
pub fn poly_contact_single(cell: &mut Cell, cx: i64, cy: i64) -> (Rect, Vec<Rect>) {
    let x0 = snap(cx) - SINGLE_CUT_SPAN / 2;
    poly_contact(cell, x0, x0 + SINGLE_CUT_SPAN, cy)
}

/// Contacts poly that spans x0..x1 and covers cy with licon.8a to spare. Returns the li pad
/// and the cuts.
pub fn poly_contact(cell: &mut Cell, x0: i64, x1: i64, cy: i64) -> (Rect, Vec<Rect>) {
    poly_contact_with(cell, x0, x1, cy, None)
}

fn poly_contact_with(cell: &mut Cell, x0: i64, x1: i64, cy: i64, count: Option<usize>) -> (Rect, Vec<Rect>) {
    let pitch = LICON_1.value + LICON_2.value;
    let mut offsets = cut_offsets(x1 - x0, LICON_8.value, LICON_1.value, pitch);
    if let Some(count) = count {
        offsets = spread(offsets, count);
    }
    let cuts: Vec<Rect> = offsets
        .into_iter()
        .map(|dx| Rect::centred(x0 + dx + LICON_1.value / 2, cy, LICON_1.value, LICON_1.value))
        .collect();
    let first = *cuts.first().expect("gate too short for a contact");
    let last = *cuts.last().unwrap();

    for cut in &cuts {
        cell.add(LICON, *cut);
    }
    let span = Rect::new(first.x0, first.y0, last.x1, last.y1);
    cell.add(NPC, span.grow(NPC_ENCLOSURE.value, NPC_ENCLOSURE.value));
    let li = Rect::new(span.x0, cy - PAD_HALF_HEIGHT, span.x1, cy + PAD_HALF_HEIGHT);
    cell.add(LI, li);
    (li, cuts)
}

/// mcons along the span of a row or column of licons, at the mcon pitch, which is wider
/// than the licon pitch. Returns the span that they cover.
pub fn mcons(cell: &mut Cell, cuts: &[Rect], vertical: bool) -> Rect {
    let row = mcon_row(cuts, vertical);
    for mcon in &row {
        cell.add(MCON, *mcon);
    }
    row.iter().fold(row[0], |acc, m| acc.union(m))
}

/// As mcons, with only the mcons of that row nearest to each of `near`. Returns the span
/// that the whole row would cover, so that met1 over it is drawn as over a full row.
pub fn mcons_sparse(cell: &mut Cell, cuts: &[Rect], vertical: bool, near: &[Rect]) -> Rect {
    let row = mcon_row(cuts, vertical);
    let along = |r: &Rect| if vertical { r.centre().1 } else { r.centre().0 };
    let mut picked: Vec<usize> = near
        .iter()
        .map(|target| (0..row.len()).min_by_key(|&i| (along(&row[i]) - along(target)).abs()).unwrap())
        .collect();
    picked.sort();
    picked.dedup();
    for i in picked {
        cell.add(MCON, row[i]);
    }
    row.iter().fold(row[0], |acc, m| acc.union(m))
}

fn mcon_row(cuts: &[Rect], vertical: bool) -> Vec<Rect> {
    let first = cuts.first().expect("mcons over no cuts");
    let span = cuts.iter().fold(*first, |acc, c| acc.union(c));
    let pitch = MCON_1.value + MCON_2.value;
    let size = MCON_1.value;
    let (length, across) = if vertical { (span.height(), span.width()) } else { (span.width(), span.height()) };
    assert!(across >= size, "cut row narrower than an mcon");
    let row: Vec<Rect> = cut_offsets(length, 0, size, pitch)
        .into_iter()
        .map(|offset| {
            if vertical {
                Rect::new(span.x0, span.y0 + offset, span.x0 + size, span.y0 + offset + size)
            } else {
                Rect::new(span.x0 + offset, span.y0, span.x0 + offset + size, span.y0 + size)
            }
        })
        .collect();
    assert!(!row.is_empty(), "cut row shorter than an mcon");
    row
}

/// mcons over a row or column of licons, and met1 that covers them with met1.5 on the long sides.
pub fn strap(cell: &mut Cell, cuts: &[Rect], vertical: bool) -> Rect {
    let span = mcons(cell, cuts, vertical);
    strap_metal(cell, span, vertical)
}

/// As strap, with mcons only next to each of `near`; the met1 is that of a full strap.
pub fn strap_sparse(cell: &mut Cell, cuts: &[Rect], vertical: bool, near: &[Rect]) -> Rect {
    let span = mcons_sparse(cell, cuts, vertical, near);
    strap_metal(cell, span, vertical)
}

fn strap_metal(cell: &mut Cell, span: Rect, vertical: bool) -> Rect {
    let (dx, dy) = if vertical {
        (MET1_5.value, MET1_4.value)
    } else {
        (MET1_4.value, MET1_5.value)
    };
    let mut metal = span.grow(dx, dy);
    while metal.area() < MET1_6.value {
        metal = if vertical { metal.grow(0, GRID.value) } else { metal.grow(GRID.value, 0) };
    }
    cell.add(MET1, metal);
    metal
}

/// Contacted n-tap strip in the n-well, for the well tie. Returns the li strip and the cuts.
pub fn ntap_strip(cell: &mut Cell, x0: i64, y0: i64, x1: i64) -> (Rect, Vec<Rect>) {
    tap_strip(cell, NSDM, x0, y0, x1)
}

/// An n-tap strip with `count` licons spread from end to end, for a tile repeated so often
/// that every cut would weigh on the extracted netlist.
pub fn ntap_strip_sparse(cell: &mut Cell, x0: i64, y0: i64, x1: i64, count: usize) -> (Rect, Vec<Rect>) {
    tap_strip_of(cell, NSDM, x0, y0, x1, Cuts::Ends(count))
}

/// An n-tap strip with `count` licons, each in the middle of an equal share of its length.
pub fn ntap_strip_centred(cell: &mut Cell, x0: i64, y0: i64, x1: i64, count: usize) -> (Rect, Vec<Rect>) {
    tap_strip_of(cell, NSDM, x0, y0, x1, Cuts::Centred(count))
}

/// Contacted p-tap strip on the substrate. Returns the li strip and the cuts.
pub fn ptap_strip(cell: &mut Cell, x0: i64, y0: i64, x1: i64) -> (Rect, Vec<Rect>) {
    tap_strip(cell, PSDM, x0, y0, x1)
}

/// A p-tap strip with `count` licons, each in the middle of an equal share of its length.
pub fn ptap_strip_centred(cell: &mut Cell, x0: i64, y0: i64, x1: i64, count: usize) -> (Rect, Vec<Rect>) {
    tap_strip_of(cell, PSDM, x0, y0, x1, Cuts::Centred(count))
}

/// Licons for a centred tap strip from x0 to x1, one for each `pitch` of its length or part
/// of it.
pub fn tap_cuts(x0: i64, x1: i64, pitch: i64) -> usize {
    let length = (x1 - x0).abs();
    (((length + pitch - 1) / pitch) as usize).max(1)
}

enum Cuts {
    All,
    Ends(usize),
    Centred(usize),
}

fn tap_strip(cell: &mut Cell, implant: Layer, x0: i64, y0: i64, x1: i64) -> (Rect, Vec<Rect>) {
    tap_strip_of(cell, implant, x0, y0, x1, Cuts::All)
}

fn tap_strip_of(cell: &mut Cell, implant: Layer, x0: i64, y0: i64, x1: i64, pick: Cuts) -> (Rect, Vec<Rect>) {
    let height = DIFFTAP_14.value;
    let tap = Rect::new(x0, y0, x1, y0 + height);
    cell.add(TAP, tap);
    cell.add(implant, tap.grow(PSD_5A.value, PSD_5A.value));
    let pitch = LICON_1.value + LICON_2.value;
    let cy = y0 + height / 2;
    let cut = |dx: i64| Rect::centred(x0 + dx + LICON_1.value / 2, cy, LICON_1.value, LICON_1.value);
    let all = cut_offsets(x1 - x0, LICON_7.value, LICON_1.value, pitch);
    let first = cut(*all.first().expect("tap too short for a contact"));
    let last = cut(*all.last().unwrap());
    let offsets = match pick {
        Cuts::All => all,
        Cuts::Ends(count) => spread(all, count),
        Cuts::Centred(count) => spread_centred(all, count),
    };
    let cuts: Vec<Rect> = offsets.into_iter().map(cut).collect();
    for cut in &cuts {
        cell.add(LICON, *cut);
    }

    // li over the whole row of cut places, so that mcons can go anywhere along it
    let li = Rect::new(first.x0 - LI_5.value, first.y0, last.x1 + LI_5.value, last.y1);
    cell.add(LI, li);
    (li, cuts)
}

/// The row of cut places under a tap strip's li, for mcons anywhere along the strip.
pub fn tap_row(li: &Rect) -> Rect {
    li.grow(-LI_5.value, 0)
}

/// Half width of met1 beyond the centre of an mcon that it covers with met1.5.
pub const MCON_REACH: i64 = MCON_1.value / 2 + MET1_5.value;

/// One mcon centred on (cx, cy); the li under it is the caller's.
pub fn mcon_at(cell: &mut Cell, cx: i64, cy: i64) -> Rect {
    let mcon = Rect::centred(cx, cy, MCON_1.value, MCON_1.value);
    cell.add(MCON, mcon);
    mcon
}

/// Horizontal met1 track of the given half height between two mcon centres.
pub fn track(cell: &mut Cell, from: i64, to: i64, cy: i64, half_height: i64) -> Rect {
    assert!(half_height >= MCON_1.value / 2 + MET1_4.value, "track too thin for its mcons");
    let metal = Rect::new(from.min(to) - MCON_REACH, cy - half_height, from.max(to) + MCON_REACH, cy + half_height);
    cell.add(MET1, metal);
    metal
}

/// Size of the met1 and met2 pads around a via: via.4a on two sides, via.5a on the others.
pub const VIA_PAD: (i64, i64) = (VIA_1A.value + 2 * VIA_5A.value, VIA_1A.value + 2 * VIA_4A.value);

/// A via centred on (cx, cy). The met1 and met2 that enclose it are the caller's.
pub fn via_at(cell: &mut Cell, cx: i64, cy: i64) -> Rect {
    let via = Rect::centred(cx, cy, VIA_1A.value, VIA_1A.value);
    cell.add(VIA, via);
    via
}

/// mcon and via stacked on li at (cx, cy), with the met1 pad between them. Returns the via.
pub fn li_to_met2(cell: &mut Cell, cx: i64, cy: i64) -> Rect {
    mcon_at(cell, cx, cy);
    cell.add(MET1, Rect::centred(cx, cy, VIA_PAD.0, VIA_PAD.1));
    via_at(cell, cx, cy)
}

/// Vertical met2 stripe over a via, with met2.4 on its sides and met2.5 at the via end,
/// running to the height `to`.
pub fn stripe(cell: &mut Cell, via: &Rect, to: i64) -> Rect {
    let (cx, _) = via.centre();
    let half = VIA_1A.value / 2 + MET2_4.value;
    let metal = if to >= via.y1 {
        Rect::new(cx - half, via.y0 - MET2_5.value, cx + half, to)
    } else {
        Rect::new(cx - half, to, cx + half, via.y1 + MET2_5.value)
    };
    cell.add(MET2, metal);
    metal
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_fit_with_margin() {
        let offsets = cut_offsets(500, 60, 170, 340);
        assert_eq!(offsets, vec![165]);
        let offsets = cut_offsets(6000, 60, 170, 340);
        assert_eq!(offsets.len(), 17);
        assert!(offsets[0] >= 60);
        assert!(offsets.last().unwrap() + 170 <= 6000 - 60);
        assert!(cut_offsets(200, 60, 170, 340).is_empty());
    }

    #[test]
    fn spread_keeps_both_ends() {
        let offsets: Vec<i64> = (0..10).map(|i| i * 340).collect();
        assert_eq!(spread(offsets.clone(), 3), vec![0, 1360, 3060]);
        assert_eq!(spread(offsets.clone(), 2), vec![0, 3060]);
        assert_eq!(spread(offsets.clone(), 10), offsets);
        assert_eq!(spread(offsets.clone(), 11), offsets);
        assert_eq!(spread(offsets.clone(), 1), vec![1700]);
        assert_eq!(spread(offsets.clone(), 0), offsets);
        assert!(spread(Vec::new(), 3).is_empty());
    }

    #[test]
    fn sparse_row_spreads_its_column_cuts() {
        let pieces = [Piece::Contact("S"), Piece::Gate("G", 500), Piece::Contact("D")];
        let mut cell = Cell::new("row");
        let full = draw_row_of(&mut cell, Polarity::Nmos, 0, 0, 5000, &pieces);
        let mut cell = Cell::new("row");
        let sparse = draw_row_sparse(&mut cell, Polarity::Nmos, 0, 0, 5000, &pieces, 3);
        for (dense, thin) in full.contacts.iter().zip(&sparse.contacts) {
            assert_eq!(thin.cuts.len(), 3);
            assert_eq!(thin.li, dense.li);
            assert_eq!((thin.cuts[0], thin.cuts[2]), (dense.cuts[0], *dense.cuts.last().unwrap()));
        }
        let mut cell = Cell::new("row");
        let narrow = draw_row_sparse(&mut cell, Polarity::Nmos, 0, 0, 500, &pieces, 3);
        assert_eq!(narrow.contacts[0].cuts.len(), 1);
    }

    #[test]
    fn sparse_strap_keeps_the_full_metal() {
        let cuts: Vec<Rect> = (0..12).map(|i| Rect::new(0, i * 340, 170, i * 340 + 170)).collect();
        let mut cell = Cell::new("full");
        let full = strap(&mut cell, &cuts, true);
        let all = cell.shapes_on(MCON).count();
        let mut cell = Cell::new("sparse");
        let near = [cuts[11], cuts[0], cuts[0], cuts[5]];
        let thin = strap_sparse(&mut cell, &cuts, true, &near);
        assert_eq!(thin, full);
        let picked: Vec<Rect> = cell.shapes_on(MCON).copied().collect();
        assert_eq!(picked.len(), 3);
        assert!(all > picked.len());
        for target in [cuts[0], cuts[5], cuts[11]] {
            let gap = picked.iter().map(|m| (m.centre().1 - target.centre().1).abs()).min().unwrap();
            assert!(gap <= (MCON_1.value + MCON_2.value) / 2);
        }
    }

    #[test]
    fn tap_cuts_keep_within_the_pitch() {
        assert_eq!(tap_cuts(0, 1000, 10000), 1);
        assert_eq!(tap_cuts(0, 10000, 10000), 1);
        assert_eq!(tap_cuts(0, 10001, 10000), 2);
        assert_eq!(tap_cuts(20001, 0, 10000), 3);
        assert_eq!(tap_cuts(0, 0, 10000), 1);
    }

    #[test]
    fn centred_cuts_sit_in_their_shares() {
        let offsets: Vec<i64> = (0..8).map(|i| i * 340).collect();
        assert_eq!(spread_centred(offsets.clone(), 2), vec![680, 2040]);
        assert_eq!(spread_centred(offsets.clone(), 1), vec![1360]);
        assert_eq!(spread_centred(offsets.clone(), 8), offsets);
        assert_eq!(spread_centred(offsets.clone(), 0), offsets);
        let mut cell = Cell::new("tap");
        let (li, cuts) = ntap_strip_centred(&mut cell, 0, 0, 20000, 2);
        let tap = *cell.shapes_on(TAP).next().unwrap();
        assert_eq!(cuts.len(), 2);
        assert!(cuts[0].x0 - tap.x0 > 3000 && tap.x1 - cuts[1].x1 > 3000);
        let (full, _) = ntap_strip(&mut Cell::new("full"), 0, 0, 20000);
        assert_eq!(li, full);
        assert!(cuts.iter().all(|c| c.x0 >= tap_row(&li).x0 && c.x1 <= tap_row(&li).x1));
    }

    #[test]
    fn row_spans_add_up() {
        let mut cell = Cell::new("row");
        let row = draw_row(
            &mut cell,
            0,
            0,
            500,
            &[Piece::Contact("S"), Piece::Gate("G", 3000), Piece::Joint, Piece::Gate("G", 3000), Piece::Contact("D")],
        );
        assert_eq!(row.diff.width(), 2 * CONTACT_SPAN + 6000 + JOINT_SPAN);
        assert_eq!(row.gates.len(), 2);
        assert_eq!(row.gates[1].poly.x0 - row.gates[0].poly.x1, JOINT_SPAN);
        let spacing = row.gates[0].poly.x0 - row.contacts[0].cuts[0].x1;
        assert!(spacing >= LICON_11.value);
        assert!(JOINT_SPAN >= POLY_7.value && JOINT_SPAN >= POLY_2.value);
    }
    #[test]
    fn polarity_picks_the_implant() {
        let pieces = [Piece::Contact("S"), Piece::Gate("G", 500), Piece::Contact("D")];
        let mut cell = Cell::new("row");
        let row = draw_row_of(&mut cell, Polarity::Nmos, 0, 0, 420, &pieces);
        assert_eq!(cell.shapes_on(NSDM).count(), 1);
        assert_eq!(cell.shapes_on(PSDM).count(), 0);
        assert_eq!(row.diff.width(), row_length(&pieces));

        let mut cell = Cell::new("row");
        draw_row(&mut cell, 0, 0, 420, &pieces);
        assert_eq!(cell.shapes_on(PSDM).count(), 1);
        assert_eq!(cell.shapes_on(NSDM).count(), 0);
    }

    #[test]
    fn taps_take_the_opposite_implant() {
        let mut cell = Cell::new("taps");
        let (li, cuts) = ptap_strip(&mut cell, 0, 0, 2000);
        ntap_strip(&mut cell, 0, 2000, 2000);
        assert_eq!(cell.shapes_on(PSDM).count(), 1);
        assert_eq!(cell.shapes_on(NSDM).count(), 1);
        let tap = cell.shapes_on(TAP).next().unwrap();
        assert!(cuts[0].x0 - tap.x0 >= LICON_7.value);
        assert!(li.x0 <= cuts[0].x0 - LI_5.value);
    }

    #[test]
    fn single_contact_stays_narrow_on_long_gates() {
        let mut cell = Cell::new("gate");
        let row = draw_row(&mut cell, 0, 0, 500, &[Piece::Contact("S"), Piece::Gate("G", 1505), Piece::Contact("D")]);
        let (pad, cuts) = gate_contact_single(&mut cell, &row.gates[0], &row.diff, false);
        assert_eq!(cuts.len(), 1);
        assert_eq!(pad.width(), LICON_1.value);
        let poly = row.gates[0].poly;
        assert!(cuts[0].x0 - poly.x0 >= LICON_8.value && poly.x1 - cuts[0].x1 >= LICON_8.value);
        for value in [cuts[0].x0, cuts[0].x1, pad.y0, pad.y1] {
            assert_eq!(value % GRID.value, 0);
        }
        let (_, cuts) = gate_contact(&mut cell, &row.gates[0], &row.diff, true);
        assert!(cuts.len() > 1);
    }

    #[test]
    fn via_stack_meets_the_enclosures() {
        let mut cell = Cell::new("via");
        let via = li_to_met2(&mut cell, 1000, 1000);
        let up = stripe(&mut cell, &via, 3000);
        let pad = *cell.shapes_on(MET1).next().unwrap();
        let mcon = *cell.shapes_on(MCON).next().unwrap();
        let enclosure = |outer: &Rect, inner: &Rect| {
            let sides = [inner.x0 - outer.x0, outer.x1 - inner.x1, inner.y0 - outer.y0, outer.y1 - inner.y1];
            (*sides.iter().min().unwrap(), sides[0].min(sides[1]).max(sides[2].min(sides[3])))
        };
        assert_eq!(enclosure(&pad, &via), (VIA_4A.value, VIA_5A.value));
        let (least, _) = enclosure(&pad, &mcon);
        assert!(least >= MET1_4.value);
        assert!(pad.area() >= MET1_6.value);
        assert_eq!(enclosure(&up, &via), (MET2_4.value, MET2_5.value));
        assert_eq!(up.y1, 3000);
        let down = stripe(&mut cell, &via, 0);
        assert_eq!(down.y0, 0);
        assert!(down.area() >= MET2_6.value);
    }

    #[test]
    fn track_covers_its_mcons() {
        let mut cell = Cell::new("track");
        let a = mcon_at(&mut cell, 0, 0);
        let b = mcon_at(&mut cell, 2000, 0);
        let metal = track(&mut cell, 2000, 0, 0, 130);
        assert_eq!(a.x0 - metal.x0, MET1_5.value);
        assert_eq!(metal.x1 - b.x1, MET1_5.value);
        assert!(metal.y1 - a.y1 >= MET1_4.value);
    }
}
