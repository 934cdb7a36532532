use super::mos::*;
use super::{device, rings, switch_pair, unit_source};
use crate::bias::{self, Part};
use crate::description::Description;
use crate::geometry::{Cell, Rect};
use crate::tech::*;
use std::rc::Rc;

/// Inner-node bar and p-tap below an NMOS strip, from the strip's lower edge. The bar keeps
/// li.3 from the tap's li.
const INNER_DROP: i64 = 400;
const TAP_DROP: i64 = 800;

/// The p-tap runs this far beyond the strips at both ends; the VSS via sits on its left end.
const TAP_REACH: i64 = 1000;
const TAP_VIA: i64 = 700;

/// Licons in each contact column and on each gate of a strip, and the length of the p-tap
/// below that each of its licons serves from its middle. The strips carry tens of
/// microamps, and every cut adds to the tile's extracted netlist.
const COLUMN_CUTS: usize = 3;
const GATE_CUTS: usize = 3;
const TAP_PITCH: i64 = 20_000;

/// Space between the strips, and from the second strip to the switch pair.
const STRIP_GAP: i64 = 3000;
const FIRST_STRIP: i64 = 20_000;

/// Half height of the met1 bars and tracks that take a via: via.4a above and below.
const TRACK_HALF: i64 = VIA_1A.value / 2 + VIA_4A.value;
const RAIL_HALF: i64 = 145;

/// Channel tracks above the gate rows, and the replica row above them; the row keeps nwell.8
/// from the switch pair's well.
const TRACK_OFFSET: i64 = 630;
const TRACK_PITCH: i64 = 600;
const ROW_OFFSET: i64 = 400;

/// VCAS leaves the pair's rail on its left, clear of the stripes over the pair.
const VCAS_OFFSET: i64 = 500;
const VDDA_OFFSET: i64 = 2000;

/// The outline's lower edge below the p-tap's implant.
const BOTTOM_MARGIN: i64 = 175;

const PIN_LENGTH: i64 = 500;

/// XKT's well starts this far right of the aid row's VDDA stripe.
const KEEPER_OFFSET: i64 = 1000;

/// Half width of a met2 stripe over a via, and its reach beyond the via's centre at an end.
const STRIPE_HALF: i64 = VIA_1A.value / 2 + MET2_4.value;
const STRIPE_END: i64 = VIA_1A.value / 2 + MET2_5.value;

/// Cells that the mirrors place. A parent that places both mirrors passes the same parts
/// to each, so that its GDS holds one structure of each name.
pub struct Parts {
    pub unit: Rc<Cell>,
    pub dummy: Rc<Cell>,
    pub pair: Rc<Cell>,
    pub units: u32,
}

impl Parts {
    pub fn new(description: &Description) -> Parts {
        let unit = unit_source::draw(description.unit);
        let dummy = rings::dummy_unit(&unit);
        let units = bias::replica_units(description);
        Parts {
            unit: Rc::new(unit),
            dummy: Rc::new(dummy),
            pair: Rc::new(switch_pair::draw(description.pair(units))),
            units,
        }
    }
}

fn part<'a>(parts: &'a [Part], name: &str) -> &'a Part {
    parts.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no device {}", name))
}

fn pin(cell: &Cell, name: &str) -> Rect {
    cell.pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("{} without pin {}", cell.name, name)).rect
}

/// A via with met1 around it that meets via.4a and via.5a on its own.
fn landing(cell: &mut Cell, x: i64, y: i64) {
    cell.add(MET1, Rect::centred(x, y, VIA_PAD.0, VIA_PAD.1));
    via_at(cell, x, y);
}

/// Vertical met2 between two via centres.
fn riser(cell: &mut Cell, x: i64, from: i64, to: i64) {
    cell.add(MET2, Rect::new(x - STRIPE_HALF, from.min(to) - STRIPE_END, x + STRIPE_HALF, from.max(to) + STRIPE_END));
}

/// Vertical met2 from a via centre to the top edge, labelled there.
fn port(cell: &mut Cell, name: &str, x: i64, from: i64, top: i64) {
    let stripe = Rect::new(x - STRIPE_HALF, from - STRIPE_END, x + STRIPE_HALF, top);
    cell.add(MET2, stripe);
    cell.pin(name, MET2, Rect::new(stripe.x0, stripe.y0.max(top - PIN_LENGTH), stripe.x1, top));
}

fn track(cell: &mut Cell, from: i64, to: i64, y: i64) {
    let reach = VIA_PAD.0 / 2;
    cell.add(MET1, Rect::new(from.min(to) - reach, y - TRACK_HALF, from.max(to) + reach, y + TRACK_HALF));
}

/// Via positions of one NMOS composite.
pub struct Composite {
    pub diff: Rect,
    pub source: i64,
    pub gate: (i64, i64),
    pub out: (i64, i64),
}

/// Diffusion length of a composite.
pub fn composite_length(lower: &Part, upper: &Part) -> i64 {
    (upper.fingers as i64 + 2) * CONTACT_SPAN + lower.length + upper.fingers as i64 * upper.length
}

/// A long device at the source end of a strip and the fingers of a short one beyond it, on one
/// diffusion: source, lower gate, inner node, then fingers that alternate output and inner
/// node. Gates are contacted above, the inner node joins below, the outputs on met1 across
/// the middle of the strip. The source's li runs down to the p-tap that the caller draws
/// TAP_DROP below the strip.
fn composite(cell: &mut Cell, x0: i64, y0: i64, lower: &Part, upper: &Part) -> Composite {
    assert_eq!(lower.width, upper.width, "{} and {} differ in width", lower.name, upper.name);
    assert_eq!(lower.gate, upper.gate, "{} and {} differ in gate", lower.name, upper.name);
    assert_eq!(lower.drain, upper.source, "{} does not feed {}", lower.name, upper.name);
    let inner = lower.drain;
    let mut pieces = vec![Piece::Contact(lower.source), Piece::Gate(lower.gate, lower.length), Piece::Contact(inner)];
    for finger in 0..upper.fingers {
        pieces.push(Piece::Gate(upper.gate, upper.length));
        pieces.push(Piece::Contact(if finger % 2 == 0 { upper.drain } else { inner }));
    }
    let row = draw_row_sparse(cell, Polarity::Nmos, x0, y0, lower.width, &pieces, COLUMN_CUTS);

    // gates
    let mut pad: Option<Rect> = None;
    let mut covered: Option<Rect> = None;
    let mut cuts = Vec::new();
    for gate in &row.gates {
        let (li, gate_cuts) = gate_contact_sparse(cell, gate, &row.diff, true, GATE_CUTS);
        let span = mcons_sparse(cell, &gate_cuts, false, &gate_cuts);
        pad = Some(pad.map_or(li, |all| all.union(&li)));
        covered = Some(covered.map_or(span, |all| all.union(&span)));
        cuts.extend(gate_cuts);
    }
    cell.add(LI, pad.unwrap());
    let span = cuts.iter().fold(cuts[0], |acc, c| acc.union(c));
    cell.add(NPC, span.grow(NPC_ENCLOSURE.value, NPC_ENCLOSURE.value));
    let covered = covered.unwrap();
    let gate_y = row.diff.y1 + GATE_CONTACT_OFFSET;
    cell.add(MET1, Rect::new(covered.x0 - MET1_5.value, gate_y - RAIL_HALF, covered.x1 + MET1_5.value, gate_y + RAIL_HALF));
    let gate_x = snap(row.gates[0].poly.centre().0);

    // source to the tap, inner node below, outputs across the middle
    let tap_y = y0 - TAP_DROP + DIFFTAP_14.value / 2;
    let mut bar: Option<Rect> = None;
    let mut outs: Vec<Rect> = Vec::new();
    let mut source = None;
    for contact in &row.contacts {
        let li = contact.li;
        if contact.net == lower.source {
            cell.add(LI, Rect::new(li.x0, tap_y, li.x1, li.y1));
            source = Some(li.centre().0);
        } else if contact.net == inner {
            cell.add(LI, Rect::new(li.x0, y0 - INNER_DROP, li.x1, li.y1));
            let foot = Rect::new(li.x0, y0 - INNER_DROP, li.x1, y0 - INNER_DROP + LI_1.value);
            bar = Some(bar.map_or(foot, |all| all.union(&foot)));
        } else {
            outs.push(strap_sparse(cell, &contact.cuts, true, &contact.cuts));
        }
    }
    cell.add(LI, bar.expect("composite without an inner contact"));
    let out_y = snap(row.diff.centre().1);
    let (first, last) = (outs[0], *outs.last().unwrap());
    cell.add(MET1, Rect::new(first.x0, out_y - TRACK_HALF, last.x1, out_y + TRACK_HALF));
    let out_x = snap((first.centre().0 + last.centre().0) / 2);
    landing(cell, gate_x, gate_y);
    landing(cell, out_x, out_y);

    Composite {
        diff: row.diff,
        source: source.expect("composite without a source contact"),
        gate: (gate_x, gate_y),
        out: (out_x, out_y),
    }
}

/// Places of the replica row, the pair and the channel between them and the strips, whose
/// lower edge is at y = 0.
struct Plan {
    strips: [i64; 2],
    tracks: [i64; 2],
    row_y: i64,
    pair: (i64, i64),
    top: i64,
    vss_x: i64,
    vdda_x: i64,
}

impl Plan {
    fn new(parts: &Parts, length: i64, width: i64) -> Plan {
        let second = FIRST_STRIP + length + STRIP_GAP;
        let pair_x = second + length + STRIP_GAP;
        let pair_diff = *parts.pair.shapes_on(DIFF).next().expect("pair without diffusion");
        let gate_y = width + GATE_CONTACT_OFFSET;
        let tracks = [gate_y + TRACK_OFFSET, gate_y + TRACK_OFFSET + TRACK_PITCH];
        let row_y = tracks[1] + ROW_OFFSET;
        let unit = parts.unit.outline.unwrap();
        Plan {
            strips: [FIRST_STRIP, second],
            tracks,
            row_y,
            pair: (pair_x, -pair_diff.y0),
            top: row_y + unit.height(),
            vss_x: FIRST_STRIP - TAP_VIA,
            vdda_x: pair_x + parts.pair.outline.unwrap().width() + VDDA_OFFSET,
        }
    }
}

/// Via heights on the replica row's rails.
struct Rails {
    vwell: i64,
    vdda: i64,
    gate: i64,
    drain: i64,
}

/// Dummy, the replica's units and dummy, by abutment; their drains joined on met1.
fn replica_row(cell: &mut Cell, parts: &Parts, plan: &Plan) -> Rails {
    let pitch = parts.unit.outline.unwrap().width();
    let count = parts.units as i64;
    cell.instance(&parts.dummy, 0, plan.row_y);
    for index in 1..=count {
        cell.instance(&parts.unit, index * pitch, plan.row_y);
    }
    cell.instance(&parts.dummy, (count + 1) * pitch, plan.row_y);

    let drain = pin(&parts.unit, "D");
    cell.add(
        MET1,
        Rect::new(pitch + drain.x0, plan.row_y + drain.y0, count * pitch + drain.x1, plan.row_y + drain.y1),
    );
    Rails {
        vwell: plan.row_y + pin(&parts.unit, "VWELL").centre().1,
        vdda: plan.row_y + pin(&parts.unit, "VDDA").centre().1,
        gate: plan.row_y + pin(&parts.unit, "VBIAS").centre().1,
        drain: plan.row_y + drain.centre().1,
    }
}

/// The row's well-tie rail joined to its source rail at `x`, where the mirror's VDDA enters,
/// which must lie over a replica unit: the dummies' source rails are on the well tie.
fn tie_well(cell: &mut Cell, parts: &Parts, x: i64, rails: &Rails) {
    let pitch = parts.unit.outline.unwrap().width();
    let reach = VIA_PAD.0 / 2 + MET1_2.value;
    assert!(x - reach >= pitch && x + reach <= (parts.units as i64 + 1) * pitch, "VDDA enters over a dummy");
    cell.add(MET1, Rect::new(x - VIA_PAD.0 / 2, rails.vwell, x + VIA_PAD.0 / 2, rails.vdda));
}

/// Via centres on the switch pair's nets.
struct Pair {
    s: (i64, i64),
    sb: (i64, i64),
    tail: (i64, i64),
    out: (i64, i64),
    vcas: (i64, i64),
}

/// The replica's switch pair, its outputs joined across the strip on met1.
fn replica_pair(cell: &mut Cell, parts: &Parts, plan: &Plan) -> Pair {
    let (x, y) = plan.pair;
    cell.instance(&parts.pair, x, y);
    let at = |name: &str| pin(&parts.pair, name).shift(x, y);
    let (outp, outn) = (at("OUTP"), at("OUTN"));
    let out_y = snap((outp.y0 + outp.y1) / 2);
    cell.add(MET1, Rect::new(outp.x0, out_y - TRACK_HALF, outn.x1, out_y + TRACK_HALF));
    let out = (outn.centre().0, outn.y1 - STRIPE_END);

    let vcas = at("VCAS");
    let vcas_x = x - VCAS_OFFSET;
    cell.add(MET1, Rect::new(vcas_x - VIA_PAD.0 / 2, vcas.y0, vcas.x0 + VIA_PAD.0, vcas.y1));

    let (s, sb) = (at("S").centre(), at("SB").centre());
    let tail = snap((sb.0 + out.0) / 2);
    let pair = Pair {
        s,
        sb,
        tail: (tail, at("TAIL").centre().1),
        out,
        vcas: (vcas_x, vcas.centre().1),
    };
    for (px, py) in [pair.s, pair.sb, pair.tail, pair.out, pair.vcas] {
        landing(cell, px, py);
    }
    pair
}

/// p-tap on VSS under the strips, and the VSS stripe at its left end. An mcon sits at the
/// foot of each source column, where the strip's current leaves the li.
fn ptap(cell: &mut Cell, plan: &Plan, x1: i64, sources: &[i64]) {
    let x0 = plan.strips[0] - TAP_REACH;
    let (li, cuts) = ptap_strip_centred(cell, x0, -TAP_DROP, x1, tap_cuts(x0, x1, TAP_PITCH));
    let tap_y = -TAP_DROP + DIFFTAP_14.value / 2;
    let mut near = cuts.clone();
    near.extend(sources.iter().map(|&x| Rect::centred(x, tap_y, MCON_1.value, MCON_1.value)));
    strap_sparse(cell, &[tap_row(&li)], false, &near);
    landing(cell, plan.vss_x, -TAP_DROP + DIFFTAP_14.value / 2);
}

fn finish(cell: &mut Cell, parts: &Parts, plan: &Plan) {
    let width = (parts.units as i64 + 2) * parts.unit.outline.unwrap().width();
    let bottom = -TAP_DROP - PSD_5A.value - BOTTOM_MARGIN;
    let outline = Rect::new(0, bottom.min(plan.pair.1), width, plan.top);
    cell.add(HVI, outline);
    cell.add(BOUNDARY, outline);
    cell.outline = Some(outline);
    cell.normalise();
}

/// IREF into the NMOS diode, and the replica that its leg pulls down to VBIAS. Every port
/// is a met2 stripe that ends on the top edge.
pub fn draw_diode(parts: &Parts) -> Cell {
    let table = bias::DIODE_MIRROR;
    let (diode, diode_upper) = (part(table, "XD1"), part(table, "XD2"));
    let (leg, leg_upper) = (part(table, "XL1"), part(table, "XL2"));
    let length = composite_length(diode, diode_upper);
    let plan = Plan::new(parts, length, diode.width);
    let mut cell = Cell::new("diode_mirror");

    let rails = replica_row(&mut cell, parts, &plan);
    let pair = replica_pair(&mut cell, parts, &plan);
    let diode = composite(&mut cell, plan.strips[0], 0, diode, diode_upper);
    let leg = composite(&mut cell, plan.strips[1], 0, leg, leg_upper);
    ptap(&mut cell, &plan, leg.diff.x1 + TAP_REACH, &[diode.source, leg.source]);
    let [vss_y, iref_y] = plan.tracks;

    // IREF: diode gate and drain, leg gate
    track(&mut cell, diode.gate.0, leg.gate.0, iref_y);
    for (x, y) in [diode.out, leg.gate] {
        riser(&mut cell, x, y, iref_y);
        landing(&mut cell, x, iref_y);
    }
    landing(&mut cell, diode.gate.0, iref_y);
    port(&mut cell, "IREF", diode.gate.0, diode.gate.1, plan.top);

    // VBIAS: leg drain, pair outputs, unit gates
    riser(&mut cell, pair.out.0, pair.out.1, rails.gate);
    landing(&mut cell, pair.out.0, rails.gate);
    landing(&mut cell, leg.out.0, rails.gate);
    port(&mut cell, "VBIAS", leg.out.0, leg.out.1, plan.top);

    // VCAS straight up
    port(&mut cell, "VCAS", pair.vcas.0, pair.vcas.1, plan.top);

    // VDDA: the pair's SB and the supply rail
    riser(&mut cell, pair.sb.0, pair.sb.1, rails.vdda);
    landing(&mut cell, pair.sb.0, rails.vdda);
    landing(&mut cell, plan.vdda_x, rails.vdda);
    tie_well(&mut cell, parts, plan.vdda_x, &rails);
    port(&mut cell, "VDDA", plan.vdda_x, rails.vdda, plan.top);

    // VSS: taps and the pair's S
    track(&mut cell, plan.vss_x, pair.s.0, vss_y);
    riser(&mut cell, pair.s.0, pair.s.1, vss_y);
    landing(&mut cell, pair.s.0, vss_y);
    landing(&mut cell, plan.vss_x, vss_y);
    port(&mut cell, "VSS", plan.vss_x, -TAP_DROP + DIFFTAP_14.value / 2, plan.top);

    // T: pair tail to the units' drains
    riser(&mut cell, pair.tail.0, pair.tail.1, rails.drain);
    landing(&mut cell, pair.tail.0, rails.drain);

    // ports in the schematic's order
    let order = ["IREF", "VBIAS", "VCAS", "VDDA", "VSS"];
    cell.pins.sort_by_key(|p| order.iter().position(|n| *n == p.name));
    finish(&mut cell, parts, &plan);
    cell
}

/// One aid row: the replica on GA, switched by AIDB, and a leg on GN that reaches VBIAS
/// through XS. The leg is drawn as the diode mirror's composites, in the diode's place, with
/// XS where the diode mirror has its leg.
pub fn draw_aid(parts: &Parts) -> Cell {
    let table = bias::AID_MIRROR;
    let (leg, leg_upper, switch) = (part(table, "XL1"), part(table, "XL2"), part(table, "XS"));
    let length = composite_length(leg, leg_upper);
    let plan = Plan::new(parts, length, leg.width);
    let mut cell = Cell::new("aid_mirror");

    let rails = replica_row(&mut cell, parts, &plan);
    let pair = replica_pair(&mut cell, parts, &plan);
    let leg = composite(&mut cell, plan.strips[0], 0, leg, leg_upper);

    // XS beside the leg, level with its output bar
    let pieces = [Piece::Contact(switch.source), Piece::Gate(switch.gate, switch.length), Piece::Contact(switch.drain)];
    let xs_y = leg.out.1 - switch.width / 2;
    let xs = draw_row_of(&mut cell, Polarity::Nmos, plan.strips[1], xs_y, switch.width, &pieces);
    let (gate_li, _) = gate_contact(&mut cell, &xs.gates[0], &xs.diff, true);
    let aid = (gate_li.centre().0, gate_li.centre().1);
    li_to_met2(&mut cell, aid.0, aid.1);
    let source = xs.contacts[0].li.centre().0;
    li_to_met2(&mut cell, source, leg.out.1);
    let drain = strap(&mut cell, &xs.contacts[1].cuts, true);
    let vbias_x = drain.x1 + VDDA_OFFSET / 4;
    cell.add(MET1, Rect::new(drain.x0, leg.out.1 - TRACK_HALF, vbias_x + VIA_PAD.0 / 2, leg.out.1 + TRACK_HALF));
    landing(&mut cell, vbias_x, leg.out.1);
    ptap(&mut cell, &plan, xs.diff.x1 + TAP_REACH, &[leg.source]);
    let [_, vbias_y] = plan.tracks;

    // NA: leg drain to XS source on met2
    cell.add(
        MET2,
        Rect::new(leg.out.0 - STRIPE_END, leg.out.1 - STRIPE_HALF, source + STRIPE_END, leg.out.1 + STRIPE_HALF),
    );

    // GA, GN, AID
    landing(&mut cell, leg.out.0 + plan.strips[1] - plan.strips[0], rails.gate);
    port(&mut cell, "GA", leg.out.0 + plan.strips[1] - plan.strips[0], rails.gate, plan.top);
    port(&mut cell, "GN", leg.gate.0, leg.gate.1, plan.top);
    port(&mut cell, "AID", aid.0, aid.1, plan.top);

    // AIDB and VCAS straight up
    port(&mut cell, "AIDB", pair.s.0, pair.s.1, plan.top);
    port(&mut cell, "VCAS", pair.vcas.0, pair.vcas.1, plan.top);

    // VBIAS: XS drain and the pair's outputs
    track(&mut cell, vbias_x, pair.out.0, vbias_y);
    riser(&mut cell, vbias_x, leg.out.1, vbias_y);
    landing(&mut cell, vbias_x, vbias_y);
    landing(&mut cell, pair.out.0, vbias_y);
    port(&mut cell, "VBIAS", pair.out.0, pair.out.1, plan.top);

    // VDDA and VSS
    riser(&mut cell, pair.sb.0, pair.sb.1, rails.vdda);
    landing(&mut cell, pair.sb.0, rails.vdda);
    landing(&mut cell, plan.vdda_x, rails.vdda);
    tie_well(&mut cell, parts, plan.vdda_x, &rails);
    port(&mut cell, "VDDA", plan.vdda_x, rails.vdda, plan.top);
    port(&mut cell, "VSS", plan.vss_x, -TAP_DROP + DIFFTAP_14.value / 2, plan.top);

    // T
    riser(&mut cell, pair.tail.0, pair.tail.1, rails.drain);
    landing(&mut cell, pair.tail.0, rails.drain);

    keeper(&mut cell, part(table, "XKT"), &plan, &rails);

    let order = ["GA", "GN", "AID", "AIDB", "AIDD", "VBIAS", "VCAS", "VDDA", "VSS"];
    cell.pins.sort_by_key(|p| order.iter().position(|n| *n == p.name));
    finish(&mut cell, parts, &plan);
    cell
}

/// XKT in its own n-well right of the VDDA stripe, nwell.8 below the replica row: drain
/// to the units' drains, source and body to the row's VDDA rail, gate to the AIDD port.
fn keeper(cell: &mut Cell, keeper: &Part, plan: &Plan, rails: &Rails) {
    assert!(keeper.drain == "T" && keeper.source == "VDDA" && keeper.body == "VDDA", "{} is not drawn as a tail keeper", keeper.name);
    let drawn = device::draw("aid_keeper", Polarity::Pmos, keeper.width, &device::fingers(keeper.length, keeper.fingers));
    let height = drawn.outline.unwrap().height();
    let pins = cell.place(&drawn, plan.vdda_x + KEEPER_OFFSET, plan.row_y - NWELL_8.value - height, &[HVI, BOUNDARY]);
    let at = |name: &str| pins.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("{} without pin {}", keeper.name, name)).rect;
    let centre = |rect: Rect| (snap(rect.centre().0), snap(rect.centre().1));
    let (source, body) = (at("S"), at("B"));

    // body to source, both up to VDDA, drain up to T
    cell.add(MET1, Rect::new(source.x0, body.y0, source.x1, source.y1));
    for (pin, rail) in [("S", rails.vdda), ("D", rails.drain)] {
        let (x, y) = centre(at(pin));
        landing(cell, x, y);
        riser(cell, x, y, rail);
        landing(cell, x, rail);
    }
    let (x, y) = centre(at("G"));
    landing(cell, x, y);
    port(cell, keeper.gate, x, y, plan.top);
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn parts() -> Parts {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("descriptions/dac10.toml");
        Parts::new(&crate::description::read(&path).unwrap())
    }

    fn check_ports(cell: &Cell, expected: &[&str]) {
        let names: Vec<_> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, expected);
        let top = cell.outline.unwrap().y1;
        assert!(cell.pins.iter().all(|p| p.layer == MET2 && p.rect.y1 == top));
        let mut spans: Vec<_> = cell.pins.iter().map(|p| (p.rect.x0, p.rect.x1)).collect();
        spans.sort();
        assert!(spans.windows(2).all(|pair| pair[1].0 - pair[0].0 >= 1000), "{:?}", spans);
    }

    #[test]
    fn every_port_ends_on_the_top_edge() {
        let parts = parts();
        check_ports(&draw_diode(&parts), &["IREF", "VBIAS", "VCAS", "VDDA", "VSS"]);
        check_ports(&draw_aid(&parts), &["GA", "GN", "AID", "AIDB", "AIDD", "VBIAS", "VCAS", "VDDA", "VSS"]);
    }

    #[test]
    fn units_abut_with_a_dummy_at_each_end() {
        let parts = parts();
        let cell = draw_diode(&parts);
        let mut row: Vec<_> = cell.references.iter().filter(|r| r.cell.name != parts.pair.name).collect();
        row.sort_by_key(|r| r.dx);
        assert_eq!(row.len(), parts.units as usize + 2);
        let names: Vec<_> = row.iter().map(|r| r.cell.name.as_str()).collect();
        assert_eq!((names[0], *names.last().unwrap()), ("dummy_unit", "dummy_unit"));
        assert!(names[1..names.len() - 1].iter().all(|n| *n == "unit_source"));
        let pitch = parts.unit.outline.unwrap().width();
        assert!(row.windows(2).all(|pair| pair[1].dx - pair[0].dx == pitch && pair[1].dy == pair[0].dy));
        assert_eq!(cell.outline.unwrap().width(), row.len() as i64 * pitch);
    }

    #[test]
    fn pair_well_keeps_clear_of_the_row() {
        let parts = parts();
        let cell = draw_aid(&parts);
        let placed = |name: &str| {
            let r = cell.references.iter().find(|r| r.cell.name == name).unwrap();
            r.cell.outline.unwrap().shift(r.dx, r.dy)
        };
        assert!(placed("unit_source").y0 - placed(&parts.pair.name).y1 >= NWELL_8.value);
    }

    #[test]
    fn keeper_well_keeps_clear_of_the_other_wells() {
        let cell = draw_aid(&parts());
        let own: Vec<&Rect> = cell.shapes_on(NWELL).collect();
        assert_eq!(own.len(), 1);
        let keeper = own[0];
        let mut others = 0;
        for reference in &cell.references {
            for well in reference.cell.flatten().shapes_on(NWELL) {
                let well = well.shift(reference.dx, reference.dy);
                let apart = (well.x0 - keeper.x1).max(keeper.x0 - well.x1).max(well.y0 - keeper.y1).max(keeper.y0 - well.y1);
                assert!(apart >= NWELL_8.value, "{:?} and {:?}", keeper, well);
                others += 1;
            }
        }
        assert!(others > 0);
    }

    #[test]
    fn composite_follows_the_table() {
        let (lower, upper) = (part(bias::DIODE_MIRROR, "XD1"), part(bias::DIODE_MIRROR, "XD2"));
        let mut cell = Cell::new("probe");
        let composite = composite(&mut cell, 0, 0, lower, upper);
        assert_eq!(composite.diff.height(), lower.width);
        assert_eq!(composite.diff.width(), composite_length(lower, upper));
        let mut gates: Vec<i64> = cell.shapes_on(POLY).filter(|p| p.height() > lower.width).map(|p| p.width()).collect();
        gates.sort();
        assert_eq!(gates, vec![upper.length, upper.length, upper.length, upper.length, lower.length]);
        assert_eq!(cell.shapes_on(DIFF).count(), 1);
        let diff = composite.diff;
        let in_diff = cell.shapes_on(LICON).filter(|c| c.y0 >= diff.y0 && c.y1 <= diff.y1).count();
        assert_eq!(in_diff, (upper.fingers + 2) * COLUMN_CUTS);
    }

    #[test]
    fn every_source_column_has_an_mcon_at_its_foot() {
        let parts = parts();
        let cell = draw_diode(&parts);
        let tap = *cell.shapes_on(TAP).next().unwrap();
        let tap_y = tap.centre().1;
        let source_feet: Vec<i64> = cell
            .shapes_on(LI)
            .filter(|r| r.y0 == tap_y && r.width() == LICON_1.value)
            .map(|r| r.centre().0)
            .collect();
        assert_eq!(source_feet.len(), 2);
        let on_tap: Vec<Rect> = cell.shapes_on(MCON).filter(|m| m.y0 >= tap.y0 && m.y1 <= tap.y1).copied().collect();
        assert!(on_tap.len() < (tap.width() / (MCON_1.value + MCON_2.value)) as usize / 4);
        for x in source_feet {
            assert!(on_tap.iter().any(|m| (m.centre().0 - x).abs() <= (MCON_1.value + MCON_2.value) / 2));
        }
    }

    /// Shapes below the channel that lie wholly inside a strip's box.
    fn strip_shapes(cell: &Cell, x0: i64, length: i64) -> Vec<(Layer, Rect)> {
        let flat = cell.flatten();
        let outline = cell.outline.unwrap();
        let diff = flat.shapes.iter().filter(|s| s.layer == DIFF && (bias::LOWER.0..=bias::LEG_WIDTH).contains(&s.rect.height())).map(|s| s.rect).min_by_key(|r| r.x0).unwrap();
        let origin = (outline.x0 + x0, diff.y0);
        let bounds = Rect::new(-TAP_VIA, -INNER_DROP, length + TAP_VIA, diff.height() + GATE_CONTACT_OFFSET + 500);
        let mut shapes: Vec<(Layer, Rect)> = flat
            .shapes
            .iter()
            .map(|s| (s.layer, s.rect.shift(-origin.0, -origin.1)))
            .filter(|(layer, _)| *layer != MET2 && *layer != HVI && *layer != BOUNDARY)
            .filter(|(_, r)| r.x0 >= bounds.x0 && r.x1 <= bounds.x1 && r.y0 >= bounds.y0 && r.y1 <= bounds.y1)
            .collect();
        shapes.sort_by_key(|(layer, r)| (layer.gds, r.x0, r.y0, r.x1, r.y1));
        shapes
    }

    #[test]
    fn diode_and_legs_are_drawn_alike() {
        let parts = parts();
        let (lower, upper) = (part(bias::DIODE_MIRROR, "XD1"), part(bias::DIODE_MIRROR, "XD2"));
        let length = composite_length(lower, upper);
        let plan = Plan::new(&parts, length, lower.width);
        let diode = draw_diode(&parts);
        let first = strip_shapes(&diode, plan.strips[0], length);
        let leg = strip_shapes(&diode, plan.strips[1], length);
        assert!(first.iter().any(|(layer, _)| *layer == POLY));
        // the legs differ from the diode only in their trimmed width
        let count = |shapes: &[(Layer, Rect)], layer: Layer| shapes.iter().filter(|(l, _)| *l == layer).count();
        for layer in [DIFF, POLY, LICON, MCON] {
            assert_eq!(count(&first, layer), count(&leg, layer));
        }
        assert_eq!(leg, strip_shapes(&draw_aid(&parts), plan.strips[0], length));
    }
}
