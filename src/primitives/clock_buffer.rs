use super::mos::*;
use crate::description::ClockSize;
use crate::geometry::{Cell, Rect};
use crate::tech::*;

/// Rails at the latch driver's heights, so that a buffer abuts a row of switch cells and
/// their rails join.
pub const HEIGHT: i64 = 13_235;
const VSS_TOP: i64 = 670;
const VDDD_BOTTOM: i64 = 11_615;

const PTAP_Y: i64 = 380;
const NMOS_Y: i64 = 1_200;

/// Gate contact rows between the strips: the input's, then the first stage output's.
const PAD_STEP: i64 = 2 * PAD_HALF_HEIGHT + LI_3.value;

/// Most NMOS and PMOS strip width, together, that fits between the rails.
pub const STRIPS: i64 = VDDD_BOTTOM - MET1_2.value - NMOS_Y - GATE_CONTACT_OFFSET - PAD_STEP - LICON_1.value / 2 - LICON_9.value;

const WELL_MARGIN: i64 = NWELL_8.value / 2;
const NMOS_MARGIN: i64 = NSDM_1.value / 2 + PSD_5A.value;

/// Strip pieces, left to right: the first stage's output contact, its gate and source,
/// then the second stage's fingers, each pair sharing an output contact.
fn pieces(size: &ClockSize, supply: &'static str) -> Vec<Piece<'static>> {
    let mut pieces = vec![Piece::Contact("Y"), Piece::Gate("A", size.length), Piece::Contact(supply)];
    for _ in 0..size.fingers / 2 {
        pieces.extend([
            Piece::Gate("Y", size.length),
            Piece::Contact("Z"),
            Piece::Gate("Y", size.length),
            Piece::Contact(supply),
        ]);
    }
    pieces
}

/// Pad for a via from met2 onto met1 at (cx, cy).
fn via_pad(cell: &mut Cell, cx: i64, cy: i64) -> Rect {
    let pad = Rect::centred(cx, cy, VIA_PAD.0, VIA_PAD.1);
    cell.add(MET1, pad);
    pad
}

/// Two inverters in series, A to Z, on one NMOS and one PMOS strip with shared gates. The
/// sources are strapped in met1 to the rails, because the output stage drives a row of
/// latches with edges of about 100 ps.
pub fn draw(size: ClockSize) -> Cell {
    let mut cell = Cell::new("clock_buffer");
    let nmos = draw_row_of(&mut cell, Polarity::Nmos, 0, NMOS_Y, size.n_width, &pieces(&size, "VSS"));
    let input_row = nmos.diff.y1 + GATE_CONTACT_OFFSET;
    let stage_row = input_row + PAD_STEP;
    let pmos_y = stage_row + LICON_1.value / 2 + LICON_9.value;
    let pmos = draw_row_of(&mut cell, Polarity::Pmos, 0, pmos_y, size.p_width, &pieces(&size, "VDDD"));
    assert!(pmos.diff.y1 + MET1_2.value < VDDD_BOTTOM, "PMOS strip too wide for the rails");

    // shared gates
    for (n, p) in nmos.gates.iter().zip(&pmos.gates) {
        cell.add(POLY, Rect::new(n.poly.x0, n.poly.y1, n.poly.x1, p.poly.y0));
    }

    // input pad
    let a_x = nmos.gates[0].poly.centre().0;
    poly_contact_single(&mut cell, a_x, input_row);
    mcon_at(&mut cell, a_x, input_row);
    let a = via_pad(&mut cell, a_x, input_row);
    cell.pin("A", MET1, a);

    // first stage output: drain column to the second stage's gate pads
    let (n_y, p_y) = (nmos.contacts[0].li, pmos.contacts[0].li);
    cell.add(LI, Rect::new(n_y.x0, n_y.y1, n_y.x1, p_y.y0));
    let mut stage = Rect::new(n_y.x0, stage_row - LI_1.value / 2, n_y.x1, stage_row + LI_1.value / 2);
    for gate in nmos.gates.iter().skip(1) {
        let (pad, _) = poly_contact_single(&mut cell, gate.poly.centre().0, stage_row);
        stage = stage.union(&pad);
    }
    cell.add(LI, Rect::new(stage.x0, stage_row - LI_1.value / 2, stage.x1, stage_row + LI_1.value / 2));

    // sources to the rails, outputs joined across the gap
    let mut outputs = Vec::new();
    for (n, p) in nmos.contacts.iter().zip(&pmos.contacts).skip(1) {
        let n_strap = strap(&mut cell, &n.cuts, true);
        let p_strap = strap(&mut cell, &p.cuts, true);
        match n.net.as_str() {
            "VSS" => {
                cell.add(MET1, Rect::new(n_strap.x0, 0, n_strap.x1, n_strap.y1));
                cell.add(MET1, Rect::new(p_strap.x0, p_strap.y0, p_strap.x1, HEIGHT));
            }
            _ => {
                let joined = Rect::new(n_strap.x0, n_strap.y0, n_strap.x1, p_strap.y1);
                cell.add(MET1, joined);
                outputs.push(joined);
            }
        }
    }
    let bar_y = (input_row + stage_row) / 2;
    let first = outputs.first().expect("no output finger");
    let last = outputs.last().unwrap();
    let bar = Rect::new(first.x0, bar_y - VIA_PAD.1 / 2, last.x1, bar_y + VIA_PAD.1 / 2);
    assert!(bar.x0 - MET1_2.value >= a.x1, "output bar runs into the input pad");
    cell.add(MET1, bar);
    cell.pin("Z", MET1, bar);

    // outline and wells
    let ntap_y = VDDD_BOTTOM;
    let diff = nmos.diff.union(&pmos.diff);
    let well = Rect::new(
        pmos.diff.x0 - DIFFTAP_17.value,
        pmos.diff.y0 - DIFFTAP_17.value,
        pmos.diff.x1 + DIFFTAP_17.value,
        ntap_y + DIFFTAP_14.value + DIFFTAP_19.value,
    );
    let outline = Rect::new(
        (well.x0 - WELL_MARGIN).min(diff.x0 - NMOS_MARGIN),
        0,
        (well.x1 + WELL_MARGIN).max(diff.x1 + NMOS_MARGIN),
        HEIGHT,
    );
    cell.add(NWELL, well);

    // well tie under VDDD, substrate tie under VSS
    let (_, ntap_cuts) = ntap_strip(&mut cell, pmos.diff.x0, ntap_y, pmos.diff.x1);
    mcons(&mut cell, &ntap_cuts, false);
    let (_, ptap_cuts) = ptap_strip(&mut cell, nmos.diff.x0, PTAP_Y, nmos.diff.x1);
    mcons(&mut cell, &ptap_cuts, false);
    for (name, rail) in [
        ("VSS", Rect::new(outline.x0, 0, outline.x1, VSS_TOP)),
        ("VDDD", Rect::new(outline.x0, VDDD_BOTTOM, outline.x1, HEIGHT)),
    ] {
        cell.add(MET1, rail);
        cell.pin(name, MET1, rail);
    }

    cell.add(HVI, outline);
    cell.add(BOUNDARY, outline);
    cell.outline = Some(outline);
    cell.normalise();
    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    fn size() -> ClockSize {
        ClockSize {
            length: 500,
            n_width: 2000,
            p_width: 4000,
            fingers: 4,
        }
    }

    fn pin(cell: &Cell, name: &str) -> Rect {
        cell.pins.iter().find(|p| p.name == name).unwrap().rect
    }

    #[test]
    fn rails_sit_where_the_latch_driver_has_them() {
        let cell = draw(size());
        assert_eq!(cell.outline.unwrap().height(), HEIGHT);
        assert_eq!((pin(&cell, "VSS").y0, pin(&cell, "VSS").y1), (0, VSS_TOP));
        assert_eq!((pin(&cell, "VDDD").y0, pin(&cell, "VDDD").y1), (VDDD_BOTTOM, HEIGHT));
    }

    #[test]
    fn gates_follow_the_fingers() {
        for fingers in [2, 4, 6] {
            let cell = draw(ClockSize { fingers, ..size() });
            assert_eq!(cell.shapes_on(DIFF).count(), 2, "one strip of each type");
            let nmos = cell.shapes_on(DIFF).map(|r| r.y0).min().unwrap();
            let gates = cell.shapes_on(POLY).filter(|r| r.y0 == nmos - GATE_EXTENSION).count();
            assert_eq!(gates, 1 + fingers);
        }
    }

    #[test]
    fn input_and_output_pins_are_apart() {
        let cell = draw(size());
        let (a, z) = (pin(&cell, "A"), pin(&cell, "Z"));
        assert!(z.x0 - a.x1 >= MET1_2.value);
    }
}
