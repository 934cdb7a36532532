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
pub const CLEARANCE: i64 = 500;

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
/// of, and its channel, which starts at `top`.
#[derive(Clone, Debug)]
pub struct Row {
    pub terminals: Vec<Terminal>,
    pub obstacles: Vec<Rect>,
    pub top: i64,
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
    /// row, net, stripe and the pin that it starts on
    pub stripes: Vec<(usize, String, Rect, Rect)>,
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

/// Bottom of the stripe of a pin.
fn stripe_foot(terminal: &Terminal) -> i64 {
    if terminal.layer == MET2 {
        return terminal.rect.y0;
    }
    let (_, _, cy) = via_range(&terminal.rect).unwrap();
    cy - VIA_1A.value / 2 - END
}

/// A column for every pin of a row, at least COLUMN_PITCH apart, with a stripe that keeps
/// met2.2 from every obstacle that is not part of its own pin. Pins with the fewest choices
/// go first.
pub fn columns(row: &Row) -> Result<Vec<i64>, String> {
    let mut choices = Vec::new();
    for terminal in &row.terminals {
        choices.push(candidates(terminal)?);
    }
    let mut order: Vec<usize> = (0..row.terminals.len()).collect();
    order.sort_by_key(|&i| (choices[i].len(), row.terminals[i].rect.x0, row.terminals[i].rect.y0));

    let mut taken: Vec<Option<i64>> = vec![None; row.terminals.len()];
    for i in order {
        let terminal = &row.terminals[i];
        let foot = stripe_foot(terminal);
        let own: Vec<&Rect> = row.obstacles.iter().filter(|o| terminal.layer == MET2 && touches(o, &terminal.rect)).collect();
        let free = |x: i64| {
            if taken.iter().flatten().any(|c| (c - x).abs() < COLUMN_PITCH) {
                return false;
            }
            let keep = Rect::new(x - STRIPE / 2, foot, x + STRIPE / 2, row.top).grow(MET2_2.value, MET2_2.value);
            row.obstacles.iter().all(|o| own.contains(&o) || !overlaps(o, &keep))
        };
        let x = choices[i]
            .iter()
            .copied()
            .find(|&x| free(x))
            .ok_or_else(|| format!("no free column for the {} pin at {:?}", terminal.net, terminal.rect))?;
        taken[i] = Some(x);
    }
    Ok(taken.into_iter().map(Option::unwrap).collect())
}

fn via2_at(cell: &mut Cell, cx: i64, cy: i64) {
    cell.add(VIA2, Rect::centred(cx, cy, VIA2_1A.value, VIA2_1A.value));
}

/// Draws stripes, tracks and spines for every row. `left` is the tile's left edge, where
/// edge tracks start, and `right` the end of the rows, where through tracks stop.
pub fn route(cell: &mut Cell, rows: &[Row], spines: &[Spine], left: i64, right: i64) -> Result<Routing, String> {
    let mut routing = Routing::default();
    let mut reaches: Vec<Vec<(i64, i64)>> = Vec::new();
    let spans: Vec<Vec<(i64, i64)>> = rows.iter().map(|r| r.channel.spans(r.top)).collect();

    // stripes
    for (index, row) in rows.iter().enumerate() {
        let xs = columns(row)?;
        let mut reach: Vec<(i64, i64)> = vec![(i64::MAX, i64::MIN); row.channel.tracks.len()];
        for (terminal, x) in row.terminals.iter().zip(xs) {
            let track = row
                .channel
                .tracks
                .iter()
                .position(|t| t.net == terminal.net)
                .ok_or_else(|| format!("row {} has no track for {}", index, terminal.net))?;
            let (y0, y1) = spans[index][track];
            let cy = snap((y0 + y1) / 2);
            if terminal.layer == MET1 {
                let (_, _, via_y) = via_range(&terminal.rect).unwrap();
                via_at(cell, x, via_y);
            }
            let stripe = Rect::new(x - STRIPE / 2, stripe_foot(terminal), x + STRIPE / 2, cy + VIA2_1A.value / 2 + END);
            cell.add(MET2, stripe);
            via2_at(cell, x, cy);
            reach[track] = (reach[track].0.min(x - TRACK_REACH), reach[track].1.max(x + TRACK_REACH));
            routing.stripes.push((index, terminal.net.clone(), stripe, terminal.rect));
        }
        reaches.push(reach);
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
            let (y0, y1) = spans[index][k];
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

/// met2 of different nets keeps met2.2, and every stripe lands on a track of its own net
/// in its own row.
fn check(routing: &Routing) -> Result<(), String> {
    let mut wires: Vec<(&str, &Rect)> = routing.stripes.iter().map(|(_, n, r, _)| (n.as_str(), r)).collect();
    wires.extend(routing.spines.iter().map(|(n, r)| (n.as_str(), r)));
    for (i, (net, a)) in wires.iter().enumerate() {
        for (other, b) in &wires[i + 1..] {
            if net != other && overlaps(&a.grow(MET2_2.value, MET2_2.value), b) {
                return Err(format!("met2 of {} and {} too close at {:?}", net, other, a));
            }
        }
    }
    for (row, net, stripe, _) in &routing.stripes {
        let (cx, _) = stripe.centre();
        let via = Rect::centred(cx, stripe.y1 - END - VIA2_1A.value / 2, VIA2_1A.value, VIA2_1A.value);
        let landing = routing.tracks.iter().filter(|(r, _, t)| r == row && overlaps(t, &via));
        let nets: Vec<&str> = landing.map(|(_, n, _)| n.as_str()).collect();
        if nets != [net.as_str()] {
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

    fn row(terminals: Vec<Terminal>, top: i64) -> Row {
        let names: Vec<String> = terminals.iter().map(|t| t.net.clone()).collect();
        Row {
            terminals,
            obstacles: Vec::new(),
            top,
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
        let xs = columns(&row).unwrap();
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
        let error = columns(&row(terminals, 1000)).unwrap_err();
        assert!(error.contains("no free column"));
        let error = columns(&row(vec![pin("A", 0, 0, 250, 320)], 1000)).unwrap_err();
        assert!(error.contains("too small for a via"));
    }

    #[test]
    fn stripes_keep_clear_of_other_met2() {
        let mut row = row(vec![pin("A", 0, 0, 3000, 290)], 2000);
        row.obstacles.push(Rect::new(1300, 500, 1700, 1500));
        let x = columns(&row).unwrap()[0];
        assert!(x + STRIPE / 2 + MET2_2.value <= 1300 || x - STRIPE / 2 - MET2_2.value >= 1700);
        // a met2 pin owns the met2 that touches it
        let mut own = row.clone();
        own.terminals = vec![Terminal {
            net: "A".to_string(),
            layer: MET2,
            rect: Rect::new(1360, 400, 1640, 700),
        }];
        assert_eq!(columns(&own).unwrap(), vec![1500]);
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
        for (row, net, stripe, pin) in &routing.stripes {
            assert!(stripe.y0 <= pin.y1 && stripe.y0 >= pin.y0 - END - VIA_1A.value);
            let track = routing.tracks.iter().find(|(r, n, _)| r == row && n == net).unwrap().2;
            assert!(track.y0 < stripe.y1 && stripe.y1 <= track.y1 + END + VIA2_1A.value);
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
    fn a_pin_without_a_track_is_an_error() {
        let mut lonely = row(vec![pin("A", 0, 0, 1000, 290)], 1000);
        lonely.channel = Channel::new(&nets(&["B"]));
        let mut cell = Cell::new("probe");
        assert!(route(&mut cell, &[lonely], &[], 0, 1000).unwrap_err().contains("no track for A"));
    }
}
