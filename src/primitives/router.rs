use super::device::{VIA_ACROSS, VIA_ALONG};
use super::mos::{cut_offsets, snap, via_at};
use crate::geometry::{Cell, Rect};
use crate::tech::*;

/// met2 stripe from a pin up to its track: via2 with via2.4 at the sides.
pub const STRIPE: i64 = VIA2_1A.value + 2 * VIA2_4.value;

/// Least distance between the centres of two stripes.
pub const COLUMN_PITCH: i64 = STRIPE + MET2_2.value;

/// met2 and met3 beyond a via or via2 at the end of a wire.
const END: i64 = MET2_5.value;

pub const SIGNAL_TRACK: i64 = 400;
pub const POWER_TRACK: i64 = 2000;
pub const SIGNAL_SPINE: i64 = STRIPE;
pub const POWER_SPINE: i64 = 1000;

/// Space between a row's cells and the tracks of the channel above it.
pub const CLEARANCE: i64 = 300;

/// A track runs this far past the centre of the last via2 on it.
const TRACK_REACH: i64 = VIA2_1A.value / 2 + 100;

/// Margin of via2s inside a spine.
const SPINE_MARGIN: i64 = 100;

pub const SUPPLIES: [&str; 2] = ["VSS", "VDDA"];

pub fn is_supply(net: &str) -> bool {
    SUPPLIES.contains(&net)
}

/// A pin of a placed cell, on met1 or met2, and the net that it joins.
#[derive(Clone, Debug)]
pub struct Terminal {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One horizontal met3 track of a channel. An edge track starts at the left edge of the
/// tile, where the ports are; a through track runs to the right end of the rows.
#[derive(Clone, Debug, PartialEq)]
pub struct Track {
    pub net: String,
    pub width: i64,
    pub edge: bool,
    pub through: bool,
}

impl Track {
    fn new(net: &str) -> Track {
        Track {
            net: net.to_string(),
            width: if is_supply(net) { POWER_TRACK } else { SIGNAL_TRACK },
            edge: false,
            through: false,
        }
    }
}

/// Tracks of one channel, bottom first.
#[derive(Clone, Debug, PartialEq)]
pub struct Channel {
    pub tracks: Vec<Track>,
}

impl Channel {
    /// VSS at the bottom, the signals in name order, VDDA at the top.
    pub fn new(nets: &[String]) -> Channel {
        let mut names: Vec<&str> = nets.iter().map(String::as_str).collect();
        names.sort();
        names.dedup();
        let mut tracks = Vec::new();
        if names.contains(&"VSS") {
            tracks.push(Track::new("VSS"));
        }
        tracks.extend(names.iter().filter(|n| !is_supply(n)).map(|n| Track::new(n)));
        if names.contains(&"VDDA") {
            tracks.push(Track::new("VDDA"));
        }
        Channel { tracks }
    }

    /// The channel where the ports leave: every port gets a track that starts at the left
    /// edge, and each shielded net runs the whole length between two `ground` tracks.
    pub fn with_ports(nets: &[String], ports: &[&str], shielded: &[&str], ground: &str) -> Channel {
        let mut tracks = vec![Track {
            edge: true,
            through: true,
            ..Track::new(ground)
        }];
        for net in shielded {
            tracks.push(Track {
                edge: true,
                through: true,
                ..Track::new(net)
            });
            tracks.push(Track {
                width: SIGNAL_TRACK,
                edge: true,
                through: true,
                ..Track::new(ground)
            });
        }
        let mut rest: Vec<String> = nets.to_vec();
        rest.extend(ports.iter().map(|p| p.to_string()));
        rest.retain(|n| n != ground && !shielded.contains(&n.as_str()));
        for track in Channel::new(&rest).tracks {
            let edge = ports.contains(&track.net.as_str());
            tracks.push(Track { edge, ..track });
        }
        Channel { tracks }
    }

    pub fn height(&self) -> i64 {
        let widths: i64 = self.tracks.iter().map(|t| t.width).sum();
        2 * CLEARANCE + widths + (self.tracks.len() as i64 - 1).max(0) * MET3_2.value
    }

    /// Track rectangles' y ranges for a channel that starts at y0.
    pub fn spans(&self, y0: i64) -> Vec<(i64, i64)> {
        let mut y = y0 + CLEARANCE;
        self.tracks
            .iter()
            .map(|track| {
                let span = (y, y + track.width);
                y += track.width + MET3_2.value;
                span
            })
            .collect()
    }
}

/// A row of placed cells: their pins, the met2 inside them that a stripe must keep clear
/// of, and its channel, which starts at `base`. Where the row holds no met2 the channel may
/// lie over its cells, and stripes run down as well as up.
#[derive(Clone, Debug)]
pub struct Row {
    pub terminals: Vec<Terminal>,
    pub obstacles: Vec<Rect>,
    pub base: i64,
    pub channel: Channel,
}

/// A vertical met2 wire at the side that joins every track of its net.
#[derive(Clone, Debug, PartialEq)]
pub struct Spine {
    pub net: String,
    pub x0: i64,
    pub x1: i64,
}

/// Nets that have more than one track, each with a spine, from x0 to the right; returns the
/// spines and the x where the last one ends.
pub fn spines(channels: &[&Channel], x0: i64) -> (Vec<Spine>, i64) {
    let mut nets: Vec<&str> = Vec::new();
    for channel in channels {
        nets.extend(channel.tracks.iter().map(|t| t.net.as_str()));
    }
    nets.sort();
    let mut shared: Vec<&str> = nets.windows(2).filter(|w| w[0] == w[1]).map(|w| w[0]).collect();
    shared.dedup();
    let mut x = x0;
    let mut placed = Vec::new();
    for net in shared {
        let width = if is_supply(net) { POWER_SPINE } else { SIGNAL_SPINE };
        placed.push(Spine {
            net: net.to_string(),
            x0: x,
            x1: x + width,
        });
        x += width + MET2_2.value + 60;
    }
    (placed, x)
}

/// Drawn routes, for checks.
#[derive(Clone, Debug, Default)]
pub struct Routing {
    /// row, net, stripe, the pin that it starts on and the height of its via2
    pub stripes: Vec<(usize, String, Rect, Rect, i64)>,
    /// row, net and track
    pub tracks: Vec<(usize, String, Rect)>,
    pub spines: Vec<(String, Rect)>,
}

/// Where a via on a met1 pin may go: its centre's x range and its y.
fn via_range(rect: &Rect) -> Option<(i64, i64, i64)> {
    let cy = snap(rect.centre().1);
    let fits = |along: i64, across: i64| rect.width() >= along && cy - across / 2 >= rect.y0 && cy + across / 2 <= rect.y1;
    let reach = if fits(VIA_ALONG, VIA_ACROSS) {
        VIA_ALONG / 2
    } else if fits(VIA_ACROSS, VIA_ALONG) {
        VIA_ACROSS / 2
    } else {
        return None;
    };
    let lo = snap(rect.x0 + reach + GRID.value - 1);
    let hi = snap(rect.x1 - reach);
    (lo <= hi).then_some((lo, hi, cy))
}

/// Column positions for a pin, nearest the middle first.
fn candidates(terminal: &Terminal) -> Result<Vec<i64>, String> {
    if terminal.layer == MET2 {
        return Ok(vec![snap(terminal.rect.centre().0)]);
    }
    if terminal.layer != MET1 {
        return Err(format!("pin of {} on {}: only met1 and met2 pins are routed", terminal.net, terminal.layer.name));
    }
    let (lo, hi, _) = via_range(&terminal.rect)
        .ok_or_else(|| format!("pin of {} at {:?} is too small for a via", terminal.net, terminal.rect))?;
    let middle = snap((lo + hi) / 2);
    let mut xs: Vec<i64> = (lo / GRID.value..=hi / GRID.value).map(|k| k * GRID.value).collect();
    xs.sort_by_key(|x| ((x - middle).abs(), *x));
    Ok(xs)
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

/// One pin's stripe before its column is known: the track that it lands on, the height of
/// its via2 and of its via, if any, and the y range of its met2.
struct Leg {
    row: usize,
    terminal: usize,
    track: usize,
    via2_y: i64,
    via_y: Option<i64>,
    low: i64,
    high: i64,
}

fn legs(rows: &[Row]) -> Result<Vec<Leg>, String> {
    let via2_reach = VIA2_1A.value / 2 + END;
    let via_reach = VIA_1A.value / 2 + END;
    let mut legs = Vec::new();
    for (index, row) in rows.iter().enumerate() {
        let spans = row.channel.spans(row.base);
        for (k, terminal) in row.terminals.iter().enumerate() {
            let track = row
                .channel
                .tracks
                .iter()
                .position(|t| t.net == terminal.net)
                .ok_or_else(|| format!("row {} has no track for {}", index, terminal.net))?;
            let (y0, y1) = spans[track];
            let via2_y = snap((y0 + y1) / 2);
            let (via_y, low, high) = if terminal.layer == MET1 {
                let (_, _, via_y) = via_range(&terminal.rect).ok_or_else(|| format!("pin of {} at {:?} is too small for a via", terminal.net, terminal.rect))?;
                (Some(via_y), (via_y - via_reach).min(via2_y - via2_reach), (via_y + via_reach).max(via2_y + via2_reach))
            } else {
                (None, terminal.rect.y0.min(via2_y - via2_reach), terminal.rect.y1.max(via2_y + via2_reach))
            };
            legs.push(Leg {
                row: index,
                terminal: k,
                track,
                via2_y,
                via_y,
                low,
                high,
            });
        }
    }
    Ok(legs)
}

/// A column for every pin of every row. Two stripes that come within met2.2 of each other
/// in y stand at least COLUMN_PITCH apart, and every stripe keeps met2.2 from the met2 of
/// the cells that is not part of its own pin. A channel may lie over a row above its own,
/// so stripes of different rows can meet. Pins with the fewest choices go first.
pub fn columns(rows: &[Row]) -> Result<Vec<Vec<i64>>, String> {
    let legs = legs(rows)?;
    let terminal = |leg: &Leg| &rows[leg.row].terminals[leg.terminal];
    let mut choices = Vec::new();
    for leg in &legs {
        choices.push(candidates(terminal(leg))?);
    }
    let obstacles: Vec<&Rect> = rows.iter().flat_map(|r| r.obstacles.iter()).collect();
    let mut order: Vec<usize> = (0..legs.len()).collect();
    order.sort_by_key(|&i| (choices[i].len(), terminal(&legs[i]).rect.x0, terminal(&legs[i]).rect.y0));

    let mut taken: Vec<Option<i64>> = vec![None; legs.len()];
    for i in order {
        let leg = &legs[i];
        let pin = terminal(leg);
        let own: Vec<&&Rect> = obstacles.iter().filter(|o| pin.layer == MET2 && touches(o, &pin.rect)).collect();
        let free = |x: i64| {
            let near = legs.iter().zip(&taken).any(|(other, column)| {
                column.map_or(false, |c| (c - x).abs() < COLUMN_PITCH && other.low < leg.high + MET2_2.value && leg.low < other.high + MET2_2.value)
            });
            let keep = Rect::new(x - STRIPE / 2, leg.low, x + STRIPE / 2, leg.high).grow(MET2_2.value, MET2_2.value);
            !near && obstacles.iter().all(|o| own.contains(&o) || !overlaps(o, &keep))
        };
        let x = choices[i]
            .iter()
            .copied()
            .find(|&x| free(x))
            .ok_or_else(|| format!("no free column for the {} pin at {:?}", pin.net, pin.rect))?;
        taken[i] = Some(x);
    }
    let mut result: Vec<Vec<i64>> = rows.iter().map(|r| vec![0; r.terminals.len()]).collect();
    for (leg, x) in legs.iter().zip(taken) {
        result[leg.row][leg.terminal] = x.unwrap();
    }
    Ok(result)
}

fn via2_at(cell: &mut Cell, cx: i64, cy: i64) {
    cell.add(VIA2, Rect::centred(cx, cy, VIA2_1A.value, VIA2_1A.value));
}

/// Draws stripes, tracks and spines for every row. `left` is the tile's left edge, where
/// edge tracks start, and `right` the end of the rows, where through tracks stop.
pub fn route(cell: &mut Cell, rows: &[Row], spines: &[Spine], left: i64, right: i64) -> Result<Routing, String> {
    let mut routing = Routing::default();
    let columns = columns(rows)?;
    let mut reaches: Vec<Vec<(i64, i64)>> = rows.iter().map(|r| vec![(i64::MAX, i64::MIN); r.channel.tracks.len()]).collect();

    // stripes
    for leg in legs(rows)? {
        let terminal = &rows[leg.row].terminals[leg.terminal];
        let x = columns[leg.row][leg.terminal];
        if let Some(via_y) = leg.via_y {
            via_at(cell, x, via_y);
        }
        let stripe = Rect::new(x - STRIPE / 2, leg.low, x + STRIPE / 2, leg.high);
        cell.add(MET2, stripe);
        via2_at(cell, x, leg.via2_y);
        let reach = &mut reaches[leg.row][leg.track];
        *reach = (reach.0.min(x - TRACK_REACH), reach.1.max(x + TRACK_REACH));
        routing.stripes.push((leg.row, terminal.net.clone(), stripe, terminal.rect, leg.via2_y));
    }

    // tracks
    for (index, row) in rows.iter().enumerate() {
        for (k, track) in row.channel.tracks.iter().enumerate() {
            let (mut x0, mut x1) = reaches[index][k];
            if let Some(spine) = spines.iter().find(|s| s.net == track.net) {
                x0 = x0.min(spine.x0 - SPINE_MARGIN);
                x1 = x1.max(spine.x1 + SPINE_MARGIN);
            }
            if track.edge {
                x0 = left;
            }
            if track.through {
                x1 = x1.max(right);
            }
            if x0 > x1 {
                return Err(format!("track of {} in row {} joins nothing", track.net, index));
            }
            let (y0, y1) = row.channel.spans(row.base)[k];
            let least = MET3_6.value / track.width + 1;
            let rect = Rect::new(x0, y0, x1.max(x0 + least), y1);
            cell.add(MET3, rect);
            routing.tracks.push((index, track.net.clone(), rect));
        }
    }

    // spines
    for spine in spines {
        let ys: Vec<i64> = routing
            .tracks
            .iter()
            .filter(|(_, net, _)| *net == spine.net)
            .map(|(_, _, t)| snap((t.y0 + t.y1) / 2))
            .collect();
        if ys.len() < 2 {
            return Err(format!("spine of {} joins {} track", spine.net, ys.len()));
        }
        let reach = VIA2_1A.value / 2 + END;
        let rect = Rect::new(spine.x0, ys.iter().min().unwrap() - reach, spine.x1, ys.iter().max().unwrap() + reach);
        cell.add(MET2, rect);
        let width = spine.x1 - spine.x0;
        let margin = if width >= VIA2_1A.value + 2 * SPINE_MARGIN { SPINE_MARGIN } else { VIA2_4.value };
        for y in &ys {
            for dx in cut_offsets(width, margin, VIA2_1A.value, VIA2_1A.value + VIA2_2.value) {
                via2_at(cell, spine.x0 + dx + VIA2_1A.value / 2, *y);
            }
        }
        routing.spines.push((spine.net.clone(), rect));
    }

    check(&routing)?;
    Ok(routing)
}

/// met2 keeps met2.2 unless it joins met2 of its own net, every stripe lands on a track of
/// its own net in its own row, and no via2 lands on another net's track.
fn check(routing: &Routing) -> Result<(), String> {
    let mut wires: Vec<(&str, &Rect)> = routing.stripes.iter().map(|(_, n, r, _, _)| (n.as_str(), r)).collect();
    wires.extend(routing.spines.iter().map(|(n, r)| (n.as_str(), r)));
    for (i, (net, a)) in wires.iter().enumerate() {
        for (other, b) in &wires[i + 1..] {
            let near = overlaps(&a.grow(MET2_2.value, MET2_2.value), b);
            if near && (net != other || !touches(a, b)) {
                return Err(format!("met2 of {} and {} too close at {:?}", net, other, a));
            }
        }
    }
    for (row, net, stripe, _, via_y) in &routing.stripes {
        let (cx, _) = stripe.centre();
        let via = Rect::centred(cx, *via_y, VIA2_1A.value, VIA2_1A.value);
        let landing: Vec<_> = routing.tracks.iter().filter(|(_, _, t)| overlaps(t, &via)).collect();
        let nets: Vec<&str> = landing.iter().map(|(_, n, _)| n.as_str()).collect();
        if nets != [net.as_str()] || landing[0].0 != *row {
            return Err(format!("via2 of the {} stripe at {:?} lands on {:?}", net, stripe, nets));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pin(net: &str, x0: i64, y0: i64, x1: i64, y1: i64) -> Terminal {
        Terminal {
            net: net.to_string(),
            layer: MET1,
            rect: Rect::new(x0, y0, x1, y1),
        }
    }

    fn nets(names: &[&str]) -> Vec<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    fn row(terminals: Vec<Terminal>, base: i64) -> Row {
        let names: Vec<String> = terminals.iter().map(|t| t.net.clone()).collect();
        Row {
            terminals,
            obstacles: Vec::new(),
            base,
            channel: Channel::new(&names),
        }
    }

    #[test]
    fn different_nets_never_share_a_column() {
        // a rail under three straps, as in a device cell
        let terminals = vec![
            pin("VSS", -400, -690, 1560, -400),
            pin("A", 120, 50, 410, 370),
            pin("B", 635, 1000, 955, 1260),
            pin("C", 1150, 50, 1440, 370),
        ];
        let row = row(terminals, 2000);
        let xs = columns(&[row.clone()]).unwrap().remove(0);
        for (i, a) in xs.iter().enumerate() {
            for b in &xs[i + 1..] {
                assert!((a - b).abs() >= COLUMN_PITCH);
            }
        }
        assert!(xs[0] <= xs[1] - COLUMN_PITCH);
    }

    #[test]
    fn crowded_pins_are_refused() {
        let terminals = vec![pin("A", 0, 0, 290, 320), pin("B", 300, 0, 590, 320)];
        let error = columns(&[row(terminals, 1000)]).unwrap_err();
        assert!(error.contains("no free column"));
        let error = columns(&[row(vec![pin("A", 0, 0, 250, 320)], 1000)]).unwrap_err();
        assert!(error.contains("too small for a via"));
    }

    #[test]
    fn pitch_is_held_exactly() {
        // two pads that each take one via position, their centres `apart`
        let pads = |apart: i64| vec![pin("A", 0, 0, VIA_ALONG, VIA_ACROSS), pin("B", apart, 0, apart + VIA_ALONG, VIA_ACROSS)];
        let xs = columns(&[row(pads(COLUMN_PITCH), 1000)]).unwrap().remove(0);
        assert_eq!(xs[1] - xs[0], COLUMN_PITCH);
        assert!(columns(&[row(pads(COLUMN_PITCH - GRID.value), 1000)]).is_err());
    }

    #[test]
    fn pins_off_met1_and_met2_are_refused() {
        let mut odd = pin("A", 0, 0, 1000, 1000);
        odd.layer = LI;
        assert!(columns(&[row(vec![odd], 2000)]).unwrap_err().contains("only met1 and met2"));
    }

    #[test]
    fn stripes_keep_clear_of_other_met2() {
        let mut row = row(vec![pin("A", 0, 0, 3000, 290)], 2000);
        row.obstacles.push(Rect::new(1300, 500, 1700, 1500));
        let x = columns(&[row.clone()]).unwrap()[0][0];
        assert!(x + STRIPE / 2 + MET2_2.value <= 1300 || x - STRIPE / 2 - MET2_2.value >= 1700);
        // a met2 pin owns the met2 that touches it
        let mut own = row.clone();
        own.terminals = vec![Terminal {
            net: "A".to_string(),
            layer: MET2,
            rect: Rect::new(1360, 400, 1640, 700),
        }];
        assert_eq!(columns(&[own]).unwrap()[0], vec![1500]);
    }

    #[test]
    fn every_pin_reaches_its_track_and_spines_join_rows() {
        let first = row(vec![pin("VSS", 0, 0, 6000, 290), pin("A", 2000, 400, 2320, 660), pin("VDDA", 0, 800, 6000, 1090)], 1500);
        let top = 1500 + first.channel.height() + 3000;
        let mut second = row(vec![pin("A", 3000, top - 2000, 3320, top - 1740), pin("VSS", 0, top - 1500, 6000, top - 1210)], top);
        second.channel = Channel::with_ports(&nets(&["A", "VSS"]), &["A", "VSS", "VDDA"], &["A"], "VSS");
        let (spines, x) = spines(&[&first.channel, &second.channel], -8000);
        assert!(x < 0);
        let names: Vec<_> = spines.iter().map(|s| s.net.as_str()).collect();
        assert_eq!(names, vec!["A", "VDDA", "VSS"]);
        let mut cell = Cell::new("probe");
        let routing = route(&mut cell, &[first, second.clone()], &spines, -9000, 6000).unwrap();
        for (row, net, stripe, pin, via_y) in &routing.stripes {
            assert!(overlaps(stripe, pin));
            let track = routing.tracks.iter().find(|(r, n, _)| r == row && n == net).unwrap().2;
            assert!(track.y0 < *via_y && *via_y < track.y1 && stripe.y0 < *via_y && *via_y < stripe.y1);
        }
        // the shielded net runs the whole length between two grounds, and leaves at the edge
        let order: Vec<_> = second.channel.tracks.iter().map(|t| t.net.as_str()).collect();
        assert_eq!(&order[..3], &["VSS", "A", "VSS"]);
        let shielded: Vec<_> = routing.tracks.iter().filter(|(r, _, _)| *r == 1).take(3).map(|t| t.2).collect();
        assert!(shielded.iter().all(|t| t.x0 == -9000 && t.x1 >= 6000));
        for (net, spine) in &routing.spines {
            let joined = routing.tracks.iter().filter(|(_, n, t)| n == net && t.x0 <= spine.x0 && t.x1 >= spine.x1).count();
            assert!(joined >= 2, "{}", net);
        }
        assert_eq!(cell.shapes_on(VIA).count(), 5);
    }

    #[test]
    fn stripes_run_down_to_a_channel_over_the_cells() {
        let over = row(vec![pin("A", 0, 5000, 1000, 5290), pin("VSS", 0, 0, 6000, 290)], 500);
        let mut cell = Cell::new("probe");
        let routing = route(&mut cell, &[over], &[], 0, 6000).unwrap();
        let (_, _, stripe, pin, via_y) = &routing.stripes.iter().find(|s| s.1 == "A").unwrap();
        assert!(*via_y < pin.y0 && stripe.y0 < *via_y && stripe.y1 > pin.y0);
    }

    #[test]
    fn a_channel_over_the_next_row_keeps_its_stripes_apart() {
        // the lower row's channel lies over the upper row's cells, so the upper row's
        // stripes must dodge the lower row's stripes running up through it
        let lower = row(vec![pin("A", 0, 0, 4000, 290)], 5000);
        let upper = row(vec![pin("B", 1500, 2500, 2500, 2790), pin("VSS", 0, 2000, 4000, 2290)], 2000 + lower.channel.height() + 3000);
        let mut cell = Cell::new("probe");
        let routing = route(&mut cell, &[lower, upper], &[], 0, 4000).unwrap();
        let a = routing.stripes.iter().find(|s| s.1 == "A").unwrap().2;
        for stripe in routing.stripes.iter().filter(|s| s.0 == 1) {
            assert!(!overlaps(&a.grow(MET2_2.value, MET2_2.value), &stripe.2));
        }
    }

    #[test]
    fn a_pin_without_a_track_is_an_error() {
        let mut lonely = row(vec![pin("A", 0, 0, 1000, 290)], 1000);
        lonely.channel = Channel::new(&nets(&["B"]));
        let mut cell = Cell::new("probe");
        assert!(route(&mut cell, &[lonely], &[], 0, 1000).unwrap_err().contains("no track for A"));
    }
}
