use super::rings::{self, um, Layout};
use crate::array::floorplan::Floorplan;
use crate::array::sequence::Sequence;
use crate::description::{self, Description, BLOCK_UNITS};
use crate::geometry::Rect;
use crate::primitives::unit_source;
use crate::tech::{Layer, MET1, MET1_LABEL, MET2, MET2_LABEL, VIA};
use gds21::{GdsElement, GdsLibrary};
use std::collections::{BTreeMap, HashMap, HashSet};
use std::path::Path;

const UNIT: &str = "unit_source";

/// Side of the square buckets that the shapes are sorted into before they are compared.
const BUCKET: i64 = 4000;

/// A unit of the matrix: its block slot (column, row) and its number inside the block.
type Unit = ((u32, u32), u32);

/// A tail pin and the units that its cell owns.
struct Tail {
    name: String,
    units: Vec<Unit>,
    binary: bool,
}

#[derive(Debug)]
pub struct Report {
    pub faults: Vec<String>,
    pub wrong_tails: usize,
    pub tails: usize,
    pub units: usize,
}

impl Report {
    pub fn passes(&self) -> bool {
        self.faults.is_empty()
    }

    pub fn summary(&self) -> String {
        let verdict = if self.passes() {
            "all in their slots".to_string()
        } else if self.wrong_tails == 0 {
            format!("{} {}", self.faults.len(), plural(self.faults.len(), "fault"))
        } else {
            let others = self.faults.len() - self.wrong_tails;
            let mut text = format!("{} {} wrong", self.wrong_tails, plural(self.wrong_tails, "tail"));
            if others > 0 {
                text.push_str(&format!(", {} other {}", others, plural(others, "fault")));
            }
            text
        };
        format!("{} tails, {} units, {}", self.tails, self.units, verdict)
    }
}

fn plural(count: usize, word: &str) -> String {
    if count == 1 {
        word.to_string()
    } else {
        format!("{}s", word)
    }
}

pub fn run(path: &Path, gds: Option<&Path>) -> Result<bool, String> {
    let description = description::read(path).map_err(|e| e.to_string())?;
    let default = Path::new("build/gds").join(format!("{}.gds", description.sources_name()));
    let report = check(&description, gds.unwrap_or(&default))?;
    for line in &report.faults {
        println!("{}", line);
    }
    println!("{}", report.summary());
    println!("{}", if report.passes() { "order pass" } else { "order FAIL" });
    Ok(report.passes())
}

pub fn check(description: &Description, file: &Path) -> Result<Report, String> {
    let sequence = Sequence::read(description)?;
    let library = rings::read_library(file).map_err(|e| format!("{}: {}", file.display(), e))?;
    judge(&library, description, &sequence).map_err(|e| format!("{}: {}", file.display(), e))
}

pub fn judge(library: &GdsLibrary, description: &Description, sequence: &Sequence) -> Result<Report, String> {
    rings::check_units(library)?;
    let top = description.sources_name();
    let layout = Layout::new(library)?;
    let structure = *layout
        .structs
        .get(top.as_str())
        .ok_or_else(|| format!("no structure {}", top))?;
    layout.validate(&top, &[], &mut Vec::new(), &mut HashSet::new())?;
    let origins: Vec<(i64, i64)> = layout
        .references(&top)
        .filter(|(name, _, _)| *name == UNIT)
        .map(|(_, x, y)| (x, y))
        .collect();
    if origins.is_empty() {
        return Err(format!("{} places no {}", top, UNIT));
    }

    // drain pad and rails of the description's unit, which the file's unit must draw
    let unit = unit_source::draw(description.unit);
    let plan = Floorplan::new(description, &unit);
    let pin = |name: &str| unit.pins.iter().find(|p| p.name == name).expect("unit pin").rect;
    let (drain, rails) = (pin("D"), [("VDDA", pin("VDDA")), ("VBIAS", pin("VBIAS"))]);
    let mut unit_metal = Vec::new();
    layout.flatten(UNIT, MET1, 0, 0, &mut unit_metal)?;
    for (name, rect) in std::iter::once(("D", drain)).chain(rails) {
        if !unit_metal.iter().any(|r| covers(r, &rect)) {
            return Err(format!(
                "{} draws no met1 over the {} pin ({}, {}) to ({}, {}) um of the description's unit",
                UNIT,
                name,
                um(rect.x0),
                um(rect.y0),
                um(rect.x1),
                um(rect.y1)
            ));
        }
    }

    // conductors, with the drain pad and both rails on met1 for each placed unit
    let mut met1 = Vec::new();
    let mut met2 = Vec::new();
    let mut vias = Vec::new();
    layout.flatten(&top, MET1, 0, 0, &mut met1)?;
    layout.flatten(&top, MET2, 0, 0, &mut met2)?;
    layout.flatten(&top, VIA, 0, 0, &mut vias)?;
    let first_pad = met1.len();
    met1.extend(origins.iter().map(|&(x, y)| drain.shift(x, y)));
    let first_rail = met1.len();
    for (_, rail) in rails {
        met1.extend(origins.iter().map(|&(x, y)| rail.shift(x, y)));
    }
    let nets = Nets::new(met1, met2, &vias);

    let mut faults = Vec::new();
    let placed = place_units(&plan, &origins, &mut faults);

    // units of each net
    let mut reached: HashMap<usize, Vec<Unit>> = HashMap::new();
    for (unit, &reference) in &placed {
        reached.entry(nets.root(first_pad + reference)).or_default().push(*unit);
    }

    // what the sequence and the binary pattern give each tail
    let pattern = plan.binary_pattern();
    let mut tails: Vec<Tail> = sequence
        .unary
        .iter()
        .enumerate()
        .map(|(k, &slot)| Tail {
            name: format!("TU{}", k),
            units: (0..BLOCK_UNITS).map(|index| (slot, index)).collect(),
            binary: false,
        })
        .collect();
    for bit in 0..description.binary_bits() {
        tails.push(Tail {
            name: format!("TB{}", bit),
            units: (0..BLOCK_UNITS)
                .filter(|&index| pattern[index as usize] == 1 << bit)
                .map(|index| (sequence.binary, index))
                .collect(),
            binary: true,
        });
    }
    let spares: Vec<Unit> = (0..BLOCK_UNITS)
        .filter(|&index| pattern[index as usize] == 0)
        .map(|index| (sequence.binary, index))
        .collect();

    // labels on met1 and met2, and the net under each
    let mut labels: BTreeMap<&str, Vec<(Layer, i64, i64)>> = BTreeMap::new();
    for element in &structure.elems {
        if let GdsElement::GdsTextElem(text) = element {
            for (label, layer) in [(MET1_LABEL, MET1), (MET2_LABEL, MET2)] {
                if (text.layer, text.texttype) == label.gds {
                    labels
                        .entry(text.string.as_str())
                        .or_default()
                        .push((layer, text.xy.x as i64, text.xy.y as i64));
                }
            }
        }
    }
    let known: HashSet<&str> = tails.iter().map(|t| t.name.as_str()).collect();
    let mut named: HashMap<usize, Vec<&str>> = HashMap::new();

    // the unit rails name their nets too, so that a tail on a supply is told without a label
    for (kind, (name, _)) in rails.iter().enumerate() {
        let roots: HashSet<usize> = (0..origins.len())
            .map(|reference| nets.root(first_rail + kind * origins.len() + reference))
            .collect();
        for root in roots {
            named.entry(root).or_default().push(name);
        }
    }
    for (name, points) in &labels {
        if !known.contains(name) {
            for &(layer, x, y) in points {
                if let Some(root) = nets.at(layer, x, y) {
                    named.entry(root).or_default().push(name);
                }
            }
        }
    }
    let mut nets_of_tails: Vec<Result<usize, String>> = Vec::new();
    for tail in &tails {
        let points = labels.get(tail.name.as_str()).map(|p| p.as_slice()).unwrap_or(&[]);
        let net = match points {
            [] => Err("has no label on met2".to_string()),
            [(layer, _, _)] if *layer == MET1 => Err("has its label on met1, not on met2".to_string()),
            [(layer, x, y)] => nets
                .at(*layer, *x, *y)
                .ok_or_else(|| format!("label at ({}, {}) um sits on no met2", um(*x), um(*y))),
            many => Err(format!("is labelled {} times", many.len())),
        };
        if let Ok(root) = net {
            named.entry(root).or_default().push(&tail.name);
        }
        nets_of_tails.push(net);
    }

    // one line per wrong tail
    let mut wrong_tails = 0;
    for (tail, net) in tails.iter().zip(nets_of_tails) {
        let line = match net {
            Err(trouble) => Some(trouble),
            Ok(root) => {
                let mut units = reached.get(&root).cloned().unwrap_or_default();
                units.sort_unstable();
                let mut expected = tail.units.clone();
                expected.sort_unstable();
                let mut others: Vec<&str> = named[&root].iter().copied().filter(|n| *n != tail.name).collect();
                others.sort_unstable();
                others.dedup();
                (units != expected || !others.is_empty()).then(|| {
                    let mut text = format!("{}, {}", reaches(&units), owed(tail, sequence.binary));
                    if !others.is_empty() {
                        text.push_str(&format!(", joined to {}", others.join(" ")));
                    }
                    text
                })
            }
        };
        if let Some(line) = line {
            faults.push(format!("{:<5}{}", tail.name, line));
            wrong_tails += 1;
        }
    }

    // tail labels that the description does not have
    for name in labels.keys() {
        let tail_like = ["TU", "TB"].iter().any(|prefix| {
            name.strip_prefix(prefix)
                .is_some_and(|n| !n.is_empty() && n.bytes().all(|b| b.is_ascii_digit()))
        });
        if tail_like && !known.contains(name) {
            faults.push(format!("{:<5}is no tail of the description", name));
        }
    }

    for spare in &spares {
        let Some(&reference) = placed.get(spare) else { continue };
        let on: Vec<&str> = named
            .get(&nets.root(first_pad + reference))
            .into_iter()
            .flatten()
            .copied()
            .filter(|name| known.contains(name))
            .collect();
        if !on.is_empty() {
            let ((column, row), index) = spare;
            faults.push(format!(
                "spare unit {} of slot {} {} is on {}",
                index,
                column,
                row,
                on.join(" ")
            ));
        }
    }

    Ok(Report {
        faults,
        wrong_tails,
        tails: tails.len(),
        units: tails.iter().map(|t| t.units.len()).sum(),
    })
}

/// Matches the placed units to the floorplan. The file's matrix is moved so that its lowest
/// unit origins line up with the floorplan's, since the compiler moves the whole cell to put
/// its outline at the origin.
fn place_units(plan: &Floorplan, origins: &[(i64, i64)], faults: &mut Vec<String>) -> HashMap<Unit, usize> {
    let mut positions = HashMap::new();
    for slot in plan.slots() {
        for index in 0..BLOCK_UNITS {
            positions.insert(plan.unit_origin(slot, index), (slot, index));
        }
    }
    let dx = origins.iter().map(|o| o.0).min().unwrap();
    let dy = origins.iter().map(|o| o.1).min().unwrap();

    let mut placed = HashMap::new();
    let mut astray = Vec::new();
    let mut twice = Vec::new();
    for (reference, &(x, y)) in origins.iter().enumerate() {
        match positions.get(&(x - dx, y - dy)) {
            None => astray.push((x, y)),
            Some(unit) => {
                if placed.insert(*unit, reference).is_some() {
                    twice.push(*unit);
                }
            }
        }
    }
    if let Some((x, y)) = astray.first() {
        faults.push(format!(
            "{} {} at no unit position of the floorplan, the first at ({}, {}) um",
            astray.len(),
            plural(astray.len(), UNIT),
            um(*x),
            um(*y)
        ));
    }
    if let Some(((column, row), index)) = twice.first() {
        faults.push(format!(
            "{} unit {} placed more than once, the first unit {} of slot {} {}",
            twice.len(),
            plural(twice.len(), "position"),
            index,
            column,
            row
        ));
    }
    let mut empty: Vec<&Unit> = positions.values().filter(|unit| !placed.contains_key(*unit)).collect();
    empty.sort_unstable();
    if let Some(((column, row), index)) = empty.first() {
        faults.push(format!(
            "{} unit {} without a {}, the first unit {} of slot {} {}",
            empty.len(),
            plural(empty.len(), "position"),
            UNIT,
            index,
            column,
            row
        ));
    }
    placed
}

/// The units that a tail reaches, block by block.
fn reaches(units: &[Unit]) -> String {
    let mut blocks: BTreeMap<(u32, u32), Vec<u32>> = BTreeMap::new();
    for (slot, index) in units {
        blocks.entry(*slot).or_default().push(*index);
    }
    let block =
        |((column, row), indices): (&(u32, u32), &Vec<u32>)| format!("slot {} {}{}", column, row, which(indices));
    let count = format!("{} {}", units.len(), plural(units.len(), "unit"));
    match blocks.len() {
        0 => "reaches no unit".to_string(),
        1 => format!("reaches {} of {}", count, block(blocks.iter().next().unwrap())),
        _ => {
            let parts: Vec<String> = blocks
                .iter()
                .map(|(slot, indices)| format!("{} of {}", indices.len(), block((slot, indices))))
                .collect();
            format!("reaches {}, {}", count, parts.join(" and "))
        }
    }
}

/// Names the units of a block that are reached, unless it is all of them.
fn which(indices: &[u32]) -> String {
    let list = |numbers: Vec<u32>| {
        let words: Vec<String> = numbers.iter().map(|n| n.to_string()).collect();
        format!("{} {}", plural(numbers.len(), "unit"), words.join(" "))
    };
    if indices.len() == BLOCK_UNITS as usize {
        String::new()
    } else if indices.len() * 2 <= BLOCK_UNITS as usize {
        format!(" ({})", list(indices.to_vec()))
    } else {
        format!(
            " (all but {})",
            list((0..BLOCK_UNITS).filter(|i| !indices.contains(i)).collect())
        )
    }
}

/// Where the sequence or the binary pattern puts a tail.
fn owed(tail: &Tail, binary: (u32, u32)) -> String {
    if tail.binary {
        let indices: Vec<u32> = tail.units.iter().map(|u| u.1).collect();
        format!(
            "the binary pattern gives it slot {} {}{}",
            binary.0,
            binary.1,
            which(&indices)
        )
    } else {
        let (column, row) = tail.units[0].0;
        format!("the sequence puts it at {} {}", column, row)
    }
}

fn covers(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1
}

/// Shapes on one layer that share an edge or overlap; a common corner alone does not join
/// them, as on silicon.
fn joined(a: &Rect, b: &Rect) -> bool {
    let across = a.x1.min(b.x1) - a.x0.max(b.x0);
    let down = a.y1.min(b.y1) - a.y0.max(b.y0);
    across >= 0 && down >= 0 && (across > 0 || down > 0)
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x1.min(b.x1) > a.x0.max(b.x0) && a.y1.min(b.y1) > a.y0.max(b.y0)
}

/// Rectangles sorted into square buckets by the area they cover.
struct Buckets {
    rects: Vec<Rect>,
    cells: HashMap<(i64, i64), Vec<usize>>,
}

impl Buckets {
    fn new(rects: Vec<Rect>) -> Buckets {
        let mut cells: HashMap<(i64, i64), Vec<usize>> = HashMap::new();
        for (index, rect) in rects.iter().enumerate() {
            for key in keys(rect) {
                cells.entry(key).or_default().push(index);
            }
        }
        Buckets { rects, cells }
    }

    /// Every shape that shares a bucket with the rectangle, some of them more than once.
    fn near<'a>(&'a self, rect: &Rect) -> impl Iterator<Item = usize> + 'a {
        keys(rect).flat_map(move |key| self.cells.get(&key).into_iter().flatten().copied())
    }
}

fn keys(rect: &Rect) -> impl Iterator<Item = (i64, i64)> {
    let (i0, i1) = (rect.x0.div_euclid(BUCKET), rect.x1.div_euclid(BUCKET));
    let (j0, j1) = (rect.y0.div_euclid(BUCKET), rect.y1.div_euclid(BUCKET));
    (i0..=i1).flat_map(move |i| (j0..=j1).map(move |j| (i, j)))
}

/// Nets of met1 and met2 shapes; met1 shapes come first in the numbering, then met2.
struct Nets {
    parent: Vec<usize>,
    met1: Buckets,
    met2: Buckets,
}

impl Nets {
    fn new(met1: Vec<Rect>, met2: Vec<Rect>, vias: &[Rect]) -> Nets {
        let first_met2 = met1.len();
        let mut parent: Vec<usize> = (0..met1.len() + met2.len()).collect();
        let (met1, met2) = (Buckets::new(met1), Buckets::new(met2));

        // same layer
        for (layer, offset) in [(&met1, 0), (&met2, first_met2)] {
            for members in layer.cells.values() {
                for (n, &a) in members.iter().enumerate() {
                    for &b in &members[n + 1..] {
                        if joined(&layer.rects[a], &layer.rects[b]) {
                            union(&mut parent, offset + a, offset + b);
                        }
                    }
                }
            }
        }

        // through the vias
        for via in vias {
            let below = met1.near(via).filter(|&i| overlaps(&met1.rects[i], via));
            let above = met2
                .near(via)
                .filter(|&i| overlaps(&met2.rects[i], via))
                .map(|i| first_met2 + i);
            let touched: Vec<usize> = below.chain(above).collect();
            for pair in touched.windows(2) {
                union(&mut parent, pair[0], pair[1]);
            }
        }
        Nets { parent, met1, met2 }
    }

    fn root(&self, mut node: usize) -> usize {
        while self.parent[node] != node {
            node = self.parent[node];
        }
        node
    }

    /// Net of the met1 or met2 under a point, edges included.
    fn at(&self, layer: Layer, x: i64, y: i64) -> Option<usize> {
        let (shapes, offset) = if layer == MET1 {
            (&self.met1, 0)
        } else {
            (&self.met2, self.met1.rects.len())
        };
        let point = Rect::new(x, y, x, y);
        shapes
            .near(&point)
            .find(|&i| covers(&shapes.rects[i], &point))
            .map(|i| self.root(offset + i))
    }
}

fn union(parent: &mut [usize], a: usize, b: usize) {
    let find = |parent: &mut [usize], mut node: usize| {
        while parent[node] != node {
            parent[node] = parent[parent[node]];
            node = parent[node];
        }
        node
    };
    let (a, b) = (find(parent, a), find(parent, b));
    if a != b {
        parent[a.max(b)] = a.min(b);
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::array::tiler;
    use crate::geometry::{Cell, Pin};
    use crate::views::gds;
    use gds21::GdsStrans;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    struct Case {
        description: Description,
        sequence: Sequence,
        cell: Cell,
    }

    impl Case {
        fn new() -> Case {
            let description = description::read(&root().join("tests/cases/descriptions/good.toml")).unwrap();
            let sequence = Sequence::read(&description).unwrap();
            let cell = tiler::draw(&description, &sequence).unwrap();
            Case {
                description,
                sequence,
                cell,
            }
        }

        fn library(&self) -> GdsLibrary {
            gds::library(&self.cell).unwrap()
        }

        fn judge(&self) -> Report {
            self.judge_library(&self.library())
        }

        fn judge_library(&self, library: &GdsLibrary) -> Report {
            judge(library, &self.description, &self.sequence).unwrap()
        }

        fn refused(&self, library: &GdsLibrary) -> String {
            judge(library, &self.description, &self.sequence).unwrap_err()
        }

        fn tail(&self, slot: (u32, u32)) -> String {
            format!("TU{}", self.sequence.unary.iter().position(|s| *s == slot).unwrap())
        }

        fn pin(&mut self, name: &str) -> &mut Pin {
            self.cell.pins.iter_mut().find(|p| p.name == name).unwrap()
        }

        fn unit(&self) -> Cell {
            unit_source::draw(self.description.unit)
        }

        /// A unit's origin in the drawn cell, which the compiler has moved.
        fn origin(&self, slot: (u32, u32), index: u32) -> (i64, i64) {
            let units = self.cell.references.iter().filter(|r| r.cell.name == UNIT);
            let dx = units.clone().map(|r| r.dx).min().unwrap();
            let dy = units.map(|r| r.dy).min().unwrap();
            let (x, y) = Floorplan::new(&self.description, &self.unit()).unit_origin(slot, index);
            (x + dx, y + dy)
        }

        fn drain(&self, slot: (u32, u32), index: u32) -> Rect {
            self.unit_pin(slot, index, "D")
        }

        /// A pin of a unit where the drawn cell has it.
        fn unit_pin(&self, slot: (u32, u32), index: u32, name: &str) -> Rect {
            let (x, y) = self.origin(slot, index);
            self.unit()
                .pins
                .iter()
                .find(|p| p.name == name)
                .unwrap()
                .rect
                .shift(x, y)
        }

        /// The met1 bar of a block row that runs under a tail's track.
        fn bar(&mut self, slot: (u32, u32), index: u32, tail: &str) -> &mut Rect {
            let pad = self.drain(slot, index);
            let track = self.pin(tail).rect.centre().0;
            let found = self.cell.shapes.iter_mut().find(|s| {
                s.layer == MET1 && s.rect.y0 == pad.y0 && s.rect.y1 == pad.y1 && s.rect.x0 < track && track < s.rect.x1
            });
            &mut found.unwrap().rect
        }

        /// The via that joins a block row's bar to a track.
        fn via(&self, slot: (u32, u32), index: u32, tail: &str) -> Rect {
            let (_, cy) = self.drain(slot, index).centre();
            let track = self.cell.pins.iter().find(|p| p.name == tail).unwrap().rect.centre().0;
            let side = crate::tech::VIA_1A.value;
            Rect::centred(track, cy, side, side)
        }
    }

    fn top<'a>(library: &'a mut GdsLibrary, name: &str) -> &'a mut gds21::GdsStruct {
        library.structs.iter_mut().find(|s| s.name == name).unwrap()
    }

    fn lines(report: &Report) -> Vec<&str> {
        report.faults.iter().map(|f| f.as_str()).collect()
    }

    /// The report's lines where their order follows the names that the sequence gives.
    fn sorted(report: &Report) -> Vec<String> {
        let mut lines: Vec<String> = report.faults.clone();
        lines.sort();
        lines
    }

    fn sorted_of(mut expected: Vec<String>) -> Vec<String> {
        expected.sort();
        expected
    }

    #[test]
    fn drawn_matrix_passes() {
        let report = Case::new().judge();
        assert!(report.passes(), "{:?}", report.faults);
        assert_eq!(report.summary(), "67 tails, 1023 units, all in their slots");
    }

    #[test]
    fn swapped_tails_fail_by_name() {
        let mut case = Case::new();
        case.pin("TU0").name = "TU1".to_string();
        case.cell
            .pins
            .iter_mut()
            .filter(|p| p.name == "TU1")
            .nth(1)
            .unwrap()
            .name = "TU0".to_string();
        let report = case.judge();
        let (first, second) = (case.sequence.unary[0], case.sequence.unary[1]);
        assert_eq!(
            lines(&report),
            [
                format!(
                    "TU0  reaches 16 units of slot {} {}, the sequence puts it at {} {}",
                    second.0, second.1, first.0, first.1
                ),
                format!(
                    "TU1  reaches 16 units of slot {} {}, the sequence puts it at {} {}",
                    first.0, first.1, second.0, second.1
                ),
            ]
        );
        assert_eq!(report.summary(), "67 tails, 1023 units, 2 tails wrong");
    }

    #[test]
    fn row_joined_to_the_track_above_fails() {
        let mut case = Case::new();
        let (lower, upper) = (case.tail((0, 0)), case.tail((0, 1)));
        let own = case.via((0, 0), 0, &lower);
        let wrong = case.via((0, 0), 0, &upper);
        let bar = *case.bar((0, 0), 0, &lower);
        assert!(covers(&bar, &wrong), "the upper track does not cross the bar");
        let via = case
            .cell
            .shapes
            .iter_mut()
            .find(|s| s.layer == VIA && s.rect == own)
            .unwrap();
        via.rect = wrong;
        let report = case.judge();
        assert_eq!(
            sorted(&report),
            sorted_of(vec![
                format!(
                    "{:<5}reaches 18 units, 2 of slot 0 0 (units 0 1) and 16 of slot 0 1, the sequence puts it at 0 1",
                    upper
                ),
                format!(
                    "{:<5}reaches 14 units of slot 0 0 (all but units 0 1), the sequence puts it at 0 0",
                    lower
                ),
            ])
        );
    }

    #[test]
    fn bar_that_meets_a_pad_edge_holds_and_one_grid_short_does_not() {
        let mut case = Case::new();
        let tail = case.tail((0, 0));
        let pad = case.drain((0, 0), 1);
        case.bar((0, 0), 0, &tail).x1 = pad.x0;
        assert!(case.judge().passes());
        case.bar((0, 0), 0, &tail).x1 = pad.x0 - 5;
        assert_eq!(
            lines(&case.judge()),
            [format!(
                "{:<5}reaches 15 units of slot 0 0 (all but unit 1), the sequence puts it at 0 0",
                tail
            )]
        );
    }

    #[test]
    fn via_that_leaves_its_bar_by_one_grid_fails() {
        let mut case = Case::new();
        let tail = case.tail((2, 3));
        let own = case.via((2, 3), 4, &tail);
        let bar = *case.bar((2, 3), 4, &tail);
        let via = case
            .cell
            .shapes
            .iter_mut()
            .find(|s| s.layer == VIA && s.rect == own)
            .unwrap();
        via.rect = own.shift(0, bar.y1 - own.y0 - 5);
        assert!(case.judge().passes());
        let via = case
            .cell
            .shapes
            .iter_mut()
            .find(|s| s.layer == VIA && s.rect.x0 == own.x0 && s.rect.y0 == bar.y1 - 5);
        via.unwrap().rect = own.shift(0, bar.y1 - own.y0);
        assert_eq!(
            lines(&case.judge()),
            [format!(
                "{:<5}reaches 14 units of slot 2 3 (all but units 4 5), the sequence puts it at 2 3",
                tail
            )]
        );
    }

    #[test]
    fn via_that_shorts_two_tails_fails_on_both() {
        let mut case = Case::new();
        let (lower, upper) = (case.tail((0, 0)), case.tail((0, 1)));
        let extra = case.via((0, 0), 3, &upper);
        case.cell.add(VIA, extra);
        let report = case.judge();
        assert_eq!(
            sorted(&report),
            sorted_of(vec![
                format!(
                    "{:<5}reaches 32 units, 16 of slot 0 0 and 16 of slot 0 1, the sequence puts it at 0 1, joined to {}",
                    upper, lower
                ),
                format!(
                    "{:<5}reaches 32 units, 16 of slot 0 0 and 16 of slot 0 1, the sequence puts it at 0 0, joined to {}",
                    lower, upper
                ),
            ])
        );
    }

    #[test]
    fn bar_that_shorts_two_binary_tails_fails() {
        // the track of TB0 passes over row 3 of the 2 x 8 binary block, whose two units are TB1's
        let mut case = Case::new();
        let binary = case.sequence.binary;
        let extra = case.via(binary, 6, "TB0");
        assert!(covers(case.bar(binary, 6, "TB1"), &extra));
        case.cell.add(VIA, extra);
        let report = case.judge();
        assert_eq!(
            lines(&report),
            [
                "TB0  reaches 3 units of slot 3 4 (units 6 7 8), the binary pattern gives it slot 3 4 (unit 8), joined to TB1",
                "TB1  reaches 3 units of slot 3 4 (units 6 7 8), the binary pattern gives it slot 3 4 (units 6 7), joined to TB0",
            ]
        );
    }

    #[test]
    fn drain_tied_to_the_bias_rail_fails() {
        let mut case = Case::new();
        let pad = case.drain((0, 0), 0);
        let rail = case.unit_pin((0, 0), 0, "VBIAS");
        case.cell.add(MET1, Rect::new(pad.x0, pad.y0, pad.x1, rail.y1));
        assert_eq!(
            lines(&case.judge()),
            [format!(
                "{:<5}reaches 16 units of slot 0 0, the sequence puts it at 0 0, joined to VBIAS",
                case.tail((0, 0))
            )]
        );
    }

    #[test]
    fn drain_tied_to_its_supply_rail_fails() {
        // the rows' source rails meet only in the met3 straps, which the check does not trace,
        // so the spare in another row stays apart
        let mut case = Case::new();
        let pad = case.drain((6, 5), 12);
        let rail = case.unit_pin((6, 5), 12, "VDDA");
        case.cell.add(MET1, Rect::new(pad.x0, rail.y0, pad.x1, pad.y1));
        let tail = case.tail((6, 5));
        assert_eq!(
            lines(&case.judge()),
            [format!("{:<5}reaches 16 units of slot 6 5, the sequence puts it at 6 5, joined to VDDA", tail)]
        );
    }

    #[test]
    fn spare_on_a_tail_fails() {
        let mut case = Case::new();
        let binary = case.sequence.binary;
        let spare = case.drain(binary, 9);
        case.bar(binary, 8, "TB0").x1 = spare.x1;
        let report = case.judge();
        assert_eq!(
            lines(&report),
            [
                "TB0  reaches 2 units of slot 3 4 (units 8 9), the binary pattern gives it slot 3 4 (unit 8), \
                 joined to VDDA",
                "spare unit 9 of slot 3 4 is on TB0",
            ]
        );
        assert_eq!(report.summary(), "67 tails, 1023 units, 1 tail wrong, 1 other fault");
    }

    #[test]
    fn missing_stray_and_doubled_labels_fail() {
        let mut case = Case::new();
        case.cell.pins.retain(|p| p.name != "TU5");
        assert_eq!(lines(&case.judge()), ["TU5  has no label on met2"]);

        let mut case = Case::new();
        let twice = case.pin("TB2").clone();
        case.cell.pins.push(twice);
        assert_eq!(lines(&case.judge()), ["TB2  is labelled 2 times"]);

        // the second label elsewhere on the same track fails alike
        let mut case = Case::new();
        let mut twice = case.pin("TU40").clone();
        twice.rect = twice.rect.shift(0, 400);
        case.cell.pins.push(twice);
        assert_eq!(lines(&case.judge()), ["TU40 is labelled 2 times"]);

        let mut case = Case::new();
        let pin = case.pin("TU62");
        pin.rect = pin.rect.shift(0, -2000);
        let report = case.judge();
        assert_eq!(report.faults.len(), 1);
        assert!(report.faults[0].starts_with("TU62 label at ("), "{:?}", report.faults);
        assert!(
            report.faults[0].ends_with(") um sits on no met2"),
            "{:?}",
            report.faults
        );

        let mut case = Case::new();
        let mut extra = case.pin("TU3").clone();
        extra.name = "TU63".to_string();
        case.cell.pins.push(extra);
        assert_eq!(
            lines(&case.judge()),
            [
                "TU3  reaches 16 units of slot 2 1, the sequence puts it at 2 1, joined to TU63".replace(
                    "2 1",
                    &format!("{} {}", case.sequence.unary[3].0, case.sequence.unary[3].1)
                ),
                "TU63 is no tail of the description".to_string(),
            ]
        );
    }

    #[test]
    fn tail_labels_on_met1_fail() {
        let case = Case::new();
        let mut library = case.library();
        for element in &mut top(&mut library, "dac10_sources").elems {
            if let GdsElement::GdsTextElem(text) = element {
                if text.string == "TB3" {
                    text.layer = 68;
                }
            }
        }
        assert_eq!(
            lines(&case.judge_library(&library)),
            ["TB3  has its label on met1, not on met2"]
        );

        // a second label on met1 counts as well
        let mut library = case.library();
        let structure = top(&mut library, "dac10_sources");
        let mut copy = structure
            .elems
            .iter()
            .find_map(|e| match e {
                GdsElement::GdsTextElem(text) if text.string == "TU9" => Some(text.clone()),
                _ => None,
            })
            .unwrap();
        copy.layer = 68;
        structure.elems.push(GdsElement::GdsTextElem(copy));
        assert_eq!(lines(&case.judge_library(&library)), ["TU9  is labelled 2 times"]);
    }

    #[test]
    fn misplaced_or_missing_units_fail() {
        let mut case = Case::new();
        let (x, y) = case.origin((5, 6), 3);
        let unit = case
            .cell
            .references
            .iter_mut()
            .find(|r| r.cell.name == UNIT && (r.dx, r.dy) == (x, y))
            .unwrap();
        unit.dx += 5;
        let report = case.judge();
        let tail = case.tail((5, 6));
        assert_eq!(
            lines(&report),
            [
                format!(
                    "1 unit_source at no unit position of the floorplan, the first at ({}, {}) um",
                    um(x + 5),
                    um(y)
                ),
                "1 unit position without a unit_source, the first unit 3 of slot 5 6".to_string(),
                format!(
                    "{:<5}reaches 15 units of slot 5 6 (all but unit 3), the sequence puts it at 5 6",
                    tail
                ),
            ]
        );

        let mut case = Case::new();
        let (x, y) = case.origin((1, 1), 0);
        let copy = case
            .cell
            .references
            .iter()
            .find(|r| (r.dx, r.dy) == (x, y))
            .unwrap()
            .clone();
        let gone = case.origin((1, 2), 7);
        case.cell
            .references
            .retain(|r| !(r.cell.name == UNIT && (r.dx, r.dy) == gone));
        case.cell.references.push(copy);
        let report = case.judge();
        assert_eq!(report.faults.len(), 3, "{:?}", report.faults);
        assert_eq!(
            report.faults[0],
            "1 unit position placed more than once, the first unit 0 of slot 1 1"
        );
        assert_eq!(
            report.faults[1],
            "1 unit position without a unit_source, the first unit 7 of slot 1 2"
        );
        assert!(report.faults[2].starts_with(&format!("{:<5}reaches 15 units", case.tail((1, 2)))));
    }

    #[test]
    fn unreadable_layouts_are_refused() {
        let case = Case::new();

        let mut library = case.library();
        top(&mut library, "dac10_sources").name = "dac9_sources".to_string();
        assert_eq!(case.refused(&library), "no structure dac10_sources");

        let mut library = case.library();
        top(&mut library, "dac10_sources")
            .elems
            .retain(|e| !matches!(e, GdsElement::GdsStructRef(r) if r.name == UNIT));
        assert_eq!(case.refused(&library), "dac10_sources places no unit_source");

        let mut library = case.library();
        for element in &mut top(&mut library, "dac10_sources").elems {
            if let GdsElement::GdsStructRef(reference) = element {
                if reference.name == UNIT {
                    reference.strans = Some(GdsStrans {
                        reflected: true,
                        ..Default::default()
                    });
                    break;
                }
            }
        }
        assert!(case.refused(&library).contains("mirrored, rotated or magnified"));

        // a unit of another size draws its drain pad elsewhere
        let mut library = case.library();
        let pad = case.unit().pins.iter().find(|p| p.name == "D").unwrap().rect;
        top(&mut library, UNIT).elems.retain(|e| match e {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == MET1.gds => {
                let r = rings::polygon_rects(&b.xy).unwrap()[0];
                !covers(&r, &pad)
            }
            _ => true,
        });
        assert!(case
            .refused(&library)
            .starts_with("unit_source draws no met1 over the D pin"));

        let mut library = case.library();
        library.units = gds21::GdsUnits::new(1e-3, 1e-8);
        assert!(case.refused(&library).contains("database unit"));
    }

    #[test]
    fn missing_or_garbled_inputs_are_refused() {
        let case = Case::new();
        let absent = root().join("tests/cases/order/absent.gds");
        let err = check(&case.description, &absent).unwrap_err();
        assert!(err.contains("absent.gds: can't read"), "{}", err);

        let garbled = root().join("tests/cases/rings/garbled_stream.txt");
        let err = check(&case.description, &garbled).unwrap_err();
        assert!(err.contains("garbled_stream.txt: not a readable GDS stream"), "{}", err);

        let mut description = case.description.clone();
        description.sequence_path = root().join("tests/cases/sequence/garbled.sequence");
        let err = check(&description, &garbled).unwrap_err();
        assert!(err.contains("garbled.sequence: line 5: not a slot number"), "{}", err);

        description.sequence_path = root().join("tests/cases/sequence/short.sequence");
        let err = check(&description, &garbled).unwrap_err();
        assert!(err.contains("short.sequence"), "{}", err);

        description.sequence_path = root().join("tests/cases/order/absent.sequence");
        let err = check(&description, &garbled).unwrap_err();
        assert!(err.contains("can't read the sequence"), "{}", err);
    }

    #[test]
    fn shapes_join_on_an_edge_and_not_at_a_corner_or_a_grid_apart() {
        let a = Rect::new(0, 0, 1000, 300);
        assert!(joined(&a, &Rect::new(1000, 0, 2000, 300)));
        assert!(joined(&a, &Rect::new(995, 295, 2000, 600)));
        assert!(!joined(&a, &Rect::new(1005, 0, 2000, 300)));
        assert!(!joined(&a, &Rect::new(1000, 300, 2000, 600)));
        assert!(!joined(&a, &Rect::new(0, 305, 1000, 600)));

        let via = Rect::new(995, 100, 1145, 250);
        assert!(overlaps(&a, &via));
        assert!(!overlaps(&a, &via.shift(5, 0)));
    }

    #[test]
    fn nets_follow_vias_across_buckets_and_below_the_origin() {
        // a met1 bar from far below the origin, a via at each end, and met2 stubs
        let met1 = vec![Rect::new(-9000, -9000, 15000, -8700), Rect::new(30000, 0, 31000, 300)];
        let met2 = vec![
            Rect::new(-9000, -9100, -8600, -5000),
            Rect::new(14700, -20000, 15000, -8800),
            Rect::new(14700, -5000, 15000, 0),
        ];
        let vias = [
            Rect::new(-8900, -8950, -8750, -8800),
            Rect::new(14800, -8950, 14950, -8800),
        ];
        let nets = Nets::new(met1, met2, &vias);
        assert_eq!(nets.root(0), nets.root(2));
        assert_eq!(nets.root(0), nets.root(3));
        assert_ne!(nets.root(0), nets.root(4));
        assert_ne!(nets.root(0), nets.root(1));
        assert_eq!(nets.at(MET2, 14850, -20000), Some(nets.root(0)));
        assert_eq!(nets.at(MET2, 14850, -2000), Some(nets.root(4)));
        assert_eq!(nets.at(MET2, 30500, 0), None);
        assert_eq!(nets.at(MET1, 30500, 0), Some(nets.root(1)));
    }

    #[test]
    fn reach_is_told_block_by_block() {
        let full: Vec<Unit> = (0..16).map(|i| ((1, 7), i)).collect();
        assert_eq!(reaches(&full), "reaches 16 units of slot 1 7");
        assert_eq!(reaches(&[]), "reaches no unit");
        assert_eq!(reaches(&[((3, 4), 9)]), "reaches 1 unit of slot 3 4 (unit 9)");
        let mut mixed = full[..9].to_vec();
        mixed.push(((0, 2), 4));
        mixed.push(((0, 2), 5));
        assert_eq!(
            reaches(&mixed),
            "reaches 11 units, 2 of slot 0 2 (units 4 5) and 9 of slot 1 7 (all but units 9 10 11 12 13 14 15)"
        );
    }
}
