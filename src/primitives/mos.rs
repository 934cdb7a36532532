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
const PAD_HALF_HEIGHT: i64 = LICON_1.value / 2 + LI_5.value + 10;

pub fn snap(value: i64) -> i64 {
    value.div_euclid(GRID.value) * GRID.value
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

/// Draws a row of thick-oxide PMOS devices that share one diffusion strip, left to right.
pub fn draw_row(cell: &mut Cell, x0: i64, y0: i64, width: i64, pieces: &[Piece]) -> Row {
    let pitch = LICON_1.value + LICON_2.value;
    let mut x = x0;
    let mut contacts = Vec::new();
    let mut gates = Vec::new();

    for piece in pieces {
        match piece {
            Piece::Contact(net) => {
                let cut_x = x + LICON_5C.value;
                let cuts: Vec<Rect> = cut_offsets(width, LICON_5C.value, LICON_1.value, pitch)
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
    cell.add(PSDM, diff.grow(PSD_5A.value, PSD_5A.value));
    Row {
        diff,
        contacts,
        gates,
    }
}

/// Contacts a gate above (`above` true) or below its diffusion. Returns the li pad and the cuts.
pub fn gate_contact(cell: &mut Cell, gate: &Gate, diff: &Rect, above: bool) -> (Rect, Vec<Rect>) {
    let cy = if above {
        diff.y1 + GATE_CONTACT_OFFSET
    } else {
        diff.y0 - GATE_CONTACT_OFFSET
    };
    let pitch = LICON_1.value + LICON_2.value;
    let cuts: Vec<Rect> = cut_offsets(gate.poly.width(), LICON_8.value, LICON_1.value, pitch)
        .into_iter()
        .map(|dx| Rect::centred(gate.poly.x0 + dx + LICON_1.value / 2, cy, LICON_1.value, LICON_1.value))
        .collect();
    let first = *cuts.first().expect("gate too short for a contact");
    let last = *cuts.last().unwrap();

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
    let first = cuts.first().expect("mcons over no cuts");
    let span = cuts.iter().fold(*first, |acc, c| acc.union(c));
    let pitch = MCON_1.value + MCON_2.value;
    let size = MCON_1.value;
    let (length, across) = if vertical { (span.height(), span.width()) } else { (span.width(), span.height()) };
    assert!(across >= size, "cut row narrower than an mcon");
    let mut covered: Option<Rect> = None;
    for offset in cut_offsets(length, 0, size, pitch) {
        let mcon = if vertical {
            Rect::new(span.x0, span.y0 + offset, span.x0 + size, span.y0 + offset + size)
        } else {
            Rect::new(span.x0 + offset, span.y0, span.x0 + offset + size, span.y0 + size)
        };
        cell.add(MCON, mcon);
        covered = Some(covered.map_or(mcon, |c| c.union(&mcon)));
    }
    covered.expect("cut row shorter than an mcon")
}

/// mcons over a row or column of licons, and met1 that covers them with met1.5 on the long sides.
pub fn strap(cell: &mut Cell, cuts: &[Rect], vertical: bool) -> Rect {
    let span = mcons(cell, cuts, vertical);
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
    let height = DIFFTAP_14.value;
    let tap = Rect::new(x0, y0, x1, y0 + height);
    cell.add(TAP, tap);
    cell.add(NSDM, tap.grow(PSD_5A.value, PSD_5A.value));
    let pitch = LICON_1.value + LICON_2.value;
    let cy = y0 + height / 2;
    let cuts: Vec<Rect> = cut_offsets(x1 - x0, LICON_7.value, LICON_1.value, pitch)
        .into_iter()
        .map(|dx| Rect::centred(x0 + dx + LICON_1.value / 2, cy, LICON_1.value, LICON_1.value))
        .collect();
    for cut in &cuts {
        cell.add(LICON, *cut);
    }
    let first = cuts.first().expect("tap too short for a contact");
    let last = cuts.last().unwrap();
    let li = Rect::new(first.x0 - LI_5.value, first.y0, last.x1 + LI_5.value, last.y1);
    cell.add(LI, li);
    (li, cuts)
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
}
