use super::mos::*;
use crate::geometry::{Cell, Rect};
use crate::tech::*;

/// Spacing from the diffusion to the tap below it when nothing runs between them.
const TAP_GAP: i64 = 400;

/// The tap runs this far past the left end of the diffusion, so that the body pin has a via
/// column clear of the source column.
pub const TAP_REACH: i64 = 600;

/// met1 of a lone contact at either end of the strip runs this far outwards, so that with
/// a gate of 0.5 um the via columns of source, gate and drain sit a stripe pitch apart.
const ARM: i64 = 200;

/// Clearance from an NMOS cell's diffusion and tap to its outline at the sides. Two NMOS
/// cells that abut keep their hvntm 0.73 um apart, over hvntm.2, and a PMOS cell that abuts
/// keeps its well 0.55 um from the n-diffusion and 0.88 um of p-diffusion from the p-tap.
pub const NMOS_MARGIN: i64 = 550;

/// Clearance above and below an NMOS cell, for the implants.
const NMOS_MARGIN_Y: i64 = 200;

/// Licons in each contact column, and the length of tap that each tap licon serves from its
/// middle, which keeps every diffusion inside the latch-up distance of LU.3. The tile's
/// devices carry microamps, and every cut adds to its extracted netlist.
const COLUMN_CUTS: usize = 3;
const TAP_PITCH: i64 = 20_000;

/// met1 around a via, along the side with via.5a and across it with via.4a.
pub const VIA_ALONG: i64 = VIA_1A.value + 2 * VIA_5A.value;
pub const VIA_ACROSS: i64 = VIA_1A.value + 2 * VIA_4A.value;

/// met1 bar below the diffusion that joins the contacts of the first net with more than one.
const BAR_TOP: i64 = -240;

/// li bar further down that joins the contacts of the second such net, and its pad.
const LI_BAR_CENTRE: i64 = -815;

/// Top of the tap below the diffusion for no, one or two joined contact nets.
const TAP_TOPS: [i64; 3] = [-TAP_GAP, BAR_TOP - VIA_ACROSS - 160, -1110];

/// Draws one diffusion strip of thick-oxide devices, left to right, with its own tap below
/// the strip: a p-tap for NMOS, an n-tap in the strip's own n-well for PMOS. Every gate is
/// contacted above the strip. Pins are on met1, one for each contact net, one for each run
/// of gates on one net, and B on the tap; each can take a via with the enclosures of
/// via.4a and via.5a.
pub fn draw(name: &str, polarity: Polarity, width: i64, pieces: &[Piece]) -> Cell {
    let mut cell = Cell::new(name);
    let row = draw_row_sparse(&mut cell, polarity, 0, 0, width, pieces, COLUMN_CUTS);
    let diff = row.diff;

    // gates, one licon each, joined along each run on one net
    let mut runs: Vec<(String, Rect, Vec<Rect>)> = Vec::new();
    for gate in &row.gates {
        let (pad, cuts) = gate_contact_single(&mut cell, gate, &diff, true);
        match runs.last_mut() {
            Some((net, li, all)) if *net == gate.net => {
                *li = li.union(&pad);
                all.extend(cuts);
            }
            _ => runs.push((gate.net.clone(), pad, cuts)),
        }
    }
    for (net, li, cuts) in &runs {
        cell.add(LI, *li);
        for cut in cuts {
            let (cx, cy) = cut.centre();
            mcon_at(&mut cell, cx, cy);
        }
        let (first, last) = (cuts[0].centre(), cuts.last().unwrap().centre());
        let bar = Rect::new(first.0 - VIA_ALONG / 2, first.1 - VIA_ACROSS / 2, last.0 + VIA_ALONG / 2, first.1 + VIA_ACROSS / 2);
        cell.add(MET1, bar);
        cell.pin(net, MET1, bar);
    }

    // contacts, by net in order of appearance
    let mut nets: Vec<&str> = Vec::new();
    for contact in &row.contacts {
        if !nets.contains(&contact.net.as_str()) {
            nets.push(contact.net.as_str());
        }
    }
    let mut joined = 0;
    for net in nets {
        let contacts: Vec<_> = row.contacts.iter().filter(|c| c.net == net).collect();
        if contacts.len() == 1 {
            let mut metal = tall_strap(&mut cell, &contacts[0].cuts);
            if contacts[0].li.x0 == row.contacts[0].li.x0 {
                metal.x0 -= ARM;
            }
            if contacts[0].li.x0 == row.contacts.last().unwrap().li.x0 {
                metal.x1 += ARM;
            }
            cell.add(MET1, metal);
            cell.pin(net, MET1, metal);
            continue;
        }
        match joined {
            0 => {
                let bar_y0 = BAR_TOP - VIA_ACROSS;
                let mut bar: Option<Rect> = None;
                for contact in &contacts {
                    let metal = tall_strap(&mut cell, &contact.cuts);
                    cell.add(MET1, Rect::new(metal.x0, bar_y0, metal.x1, metal.y1));
                    let piece = Rect::new(metal.x0, bar_y0, metal.x1, BAR_TOP);
                    bar = Some(bar.map_or(piece, |b| b.union(&piece)));
                }
                let bar = bar.unwrap();
                cell.add(MET1, bar);
                cell.pin(net, MET1, bar);
            }
            1 => {
                let half = LI_1.value / 2;
                let li_bar = Rect::new(contacts[0].li.x0, LI_BAR_CENTRE - half, contacts.last().unwrap().li.x1, LI_BAR_CENTRE + half);
                cell.add(LI, li_bar);
                for contact in &contacts {
                    cell.add(LI, Rect::new(contact.li.x0, li_bar.y0, contact.li.x1, contact.li.y1));
                }
                let cx = contacts[0].cuts[0].centre().0;
                mcon_at(&mut cell, cx, LI_BAR_CENTRE);
                let pad = Rect::centred(cx, LI_BAR_CENTRE, VIA_ALONG, VIA_ACROSS);
                cell.add(MET1, pad);
                cell.pin(net, MET1, pad);
            }
            _ => panic!("{}: more than two contact nets with several contacts", name),
        }
        joined += 1;
    }

    // tap and body pin
    let tap_y1 = TAP_TOPS[joined];
    let tap_y0 = tap_y1 - DIFFTAP_14.value;
    let tap_x0 = diff.x0 - TAP_REACH;
    let count = tap_cuts(tap_x0, diff.x1, TAP_PITCH);
    let (li, cuts) = match polarity {
        Polarity::Nmos => ptap_strip_centred(&mut cell, tap_x0, tap_y0, diff.x1, count),
        Polarity::Pmos => ntap_strip_centred(&mut cell, tap_x0, tap_y0, diff.x1, count),
    };
    mcons_sparse(&mut cell, &[tap_row(&li)], false, &cuts);
    let rail = Rect::new(tap_x0, tap_y0, diff.x1, tap_y1);
    cell.add(MET1, rail);
    cell.pin("B", MET1, rail);

    // outline, and the n-well of a PMOS strip
    let active = diff.union(&rail);
    let drawn = cell.bbox().unwrap();
    let outline = match polarity {
        Polarity::Pmos => {
            let well = active.grow(DIFFTAP_17.value.max(DIFFTAP_19.value), DIFFTAP_17.value.max(DIFFTAP_19.value));
            cell.add(NWELL, well);
            Rect::new(well.x0, well.y0, well.x1, snap_up(drawn.y1.max(well.y1)))
        }
        Polarity::Nmos => Rect::new(
            active.x0 - NMOS_MARGIN,
            active.y0 - NMOS_MARGIN_Y,
            active.x1 + NMOS_MARGIN,
            snap_up(drawn.y1 + NMOS_MARGIN_Y),
        ),
    };
    cell.add(HVI, outline);
    cell.add(BOUNDARY, outline);
    cell.outline = Some(outline);
    cell.normalise();
    cell
}

fn snap_up(value: i64) -> i64 {
    snap(value + GRID.value - 1)
}

/// A vertical strap over a contact, at least VIA_ALONG long so that it takes a via.
fn tall_strap(cell: &mut Cell, cuts: &[Rect]) -> Rect {
    let metal = strap_sparse(cell, cuts, true, cuts);
    if metal.height() >= VIA_ALONG {
        return metal;
    }
    let (_, cy) = metal.centre();
    let grown = metal.union(&Rect::new(metal.x0, cy - VIA_ALONG / 2, metal.x1, cy + VIA_ALONG / 2));
    cell.add(MET1, grown);
    grown
}

/// Pieces of one device of `fingers` fingers, source first: S G D G S and so on.
pub fn fingers(length: i64, fingers: usize) -> Vec<Piece<'static>> {
    let mut pieces = vec![Piece::Contact("S")];
    for finger in 0..fingers {
        pieces.push(Piece::Gate("G", length));
        pieces.push(Piece::Contact(if finger % 2 == 0 { "D" } else { "S" }));
    }
    pieces
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pin(cell: &Cell, name: &str) -> Rect {
        cell.pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no pin {}", name)).rect
    }

    fn takes_via(rect: &Rect) -> bool {
        (rect.width() >= VIA_ALONG && rect.height() >= VIA_ACROSS) || (rect.width() >= VIA_ACROSS && rect.height() >= VIA_ALONG)
    }

    fn apart(a: &Rect, b: &Rect) -> i64 {
        let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
        let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
        dx.max(dy)
    }

    #[test]
    fn single_device_has_four_pins_that_take_vias() {
        for polarity in [Polarity::Nmos, Polarity::Pmos] {
            for width in [420, 500, 4000] {
                let cell = draw("probe", polarity, width, &fingers(500, 1));
                let mut names: Vec<_> = cell.pins.iter().map(|p| p.name.as_str()).collect();
                names.sort();
                assert_eq!(names, vec!["B", "D", "G", "S"]);
                assert!(cell.pins.iter().all(|p| p.layer == MET1 && takes_via(&p.rect)));
                for (i, a) in cell.pins.iter().enumerate() {
                    for b in &cell.pins[i + 1..] {
                        assert!(apart(&a.rect, &b.rect) >= MET1_2.value, "{} and {}", a.name, b.name);
                    }
                }
            }
        }
    }

    #[test]
    fn fingers_join_sources_on_met1_and_drains_on_li() {
        let cell = draw("probe", Polarity::Nmos, 1600, &fingers(1000, 4));
        assert_eq!(cell.pins.len(), 4);
        assert_eq!(cell.shapes_on(POLY).filter(|p| p.height() > 1600).count(), 4);
        let (source, drain, tap) = (pin(&cell, "S"), pin(&cell, "D"), pin(&cell, "B"));
        let diff = *cell.shapes_on(DIFF).next().unwrap();
        assert!(source.y1 < diff.y0 && drain.y1 < source.y0 && tap.y1 < drain.y0);
        assert!(apart(&source, &drain) >= MET1_2.value && apart(&drain, &tap) >= MET1_2.value);
        let bar = cell.shapes_on(LI).find(|r| r.y1 < diff.y0 && r.height() == LI_1.value && r.width() > 1000).unwrap();
        let tap_li = cell.shapes_on(LI).filter(|r| r.y1 < bar.y0).map(|r| r.y1).max().unwrap();
        assert!(bar.y0 - tap_li >= LI_3.value);
    }

    #[test]
    fn wide_columns_take_few_cuts() {
        let cell = draw("probe", Polarity::Pmos, 4000, &fingers(500, 2));
        let diff = *cell.shapes_on(DIFF).next().unwrap();
        let in_diff = cell.shapes_on(LICON).filter(|c| c.y0 >= diff.y0 && c.y1 <= diff.y1).count();
        assert_eq!(in_diff, 3 * COLUMN_CUTS);
        let tap = *cell.shapes_on(TAP).next().unwrap();
        let on_tap = cell.shapes_on(LICON).filter(|c| c.y0 >= tap.y0 && c.y1 <= tap.y1).count();
        assert_eq!(on_tap, tap_cuts(tap.x0, tap.x1, TAP_PITCH));
        let mcons_on_tap = cell.shapes_on(MCON).filter(|c| c.y0 >= tap.y0 && c.y1 <= tap.y1).count();
        assert_eq!(mcons_on_tap, on_tap);
    }

    #[test]
    fn series_gates_on_one_net_share_a_pin() {
        let pieces = [
            Piece::Contact("S"),
            Piece::Gate("G1", 500),
            Piece::Joint,
            Piece::Gate("G2", 3050),
            Piece::Joint,
            Piece::Gate("G2", 3050),
            Piece::Contact("D"),
        ];
        let cell = draw("probe", Polarity::Pmos, 550, &pieces);
        let mut names: Vec<_> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        names.sort();
        assert_eq!(names, vec!["B", "D", "G1", "G2", "S"]);
        assert!(apart(&pin(&cell, "G1"), &pin(&cell, "G2")) >= MET1_2.value);
        assert_eq!(cell.shapes_on(DIFF).count(), 1);
    }

    #[test]
    fn pmos_well_is_the_outline_at_the_sides() {
        let cell = draw("probe", Polarity::Pmos, 1000, &fingers(500, 1));
        let well = *cell.shapes_on(NWELL).next().unwrap();
        let outline = cell.outline.unwrap();
        assert_eq!((well.x0, well.x1, well.y0), (outline.x0, outline.x1, outline.y0));
        let tap = *cell.shapes_on(TAP).next().unwrap();
        let diff = *cell.shapes_on(DIFF).next().unwrap();
        assert!(tap.x0 - well.x0 >= DIFFTAP_19.value && diff.x0 - well.x0 >= DIFFTAP_17.value);
        assert!(diff.y0 - tap.y1 >= DIFFTAP_3.value);

        let cell = draw("probe", Polarity::Nmos, 1000, &fingers(500, 1));
        assert_eq!(cell.shapes_on(NWELL).count(), 0);
        let outline = cell.outline.unwrap();
        let tap = *cell.shapes_on(TAP).next().unwrap();
        assert_eq!(tap.x0 - outline.x0, NMOS_MARGIN);
        let diff = *cell.shapes_on(DIFF).next().unwrap();
        assert!(diff.y0 - tap.y1 >= DIFFTAP_15B.value);
    }

    #[test]
    #[should_panic(expected = "more than two contact nets")]
    fn three_joined_nets_are_refused() {
        let pieces = [
            Piece::Contact("A"),
            Piece::Gate("G", 500),
            Piece::Contact("B1"),
            Piece::Gate("G", 500),
            Piece::Contact("C"),
            Piece::Gate("G", 500),
            Piece::Contact("A"),
            Piece::Gate("G", 500),
            Piece::Contact("B1"),
            Piece::Gate("G", 500),
            Piece::Contact("C"),
        ];
        draw("probe", Polarity::Nmos, 500, &pieces);
    }
}
