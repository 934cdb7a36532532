use crate::description::{self, Ring};
use crate::geometry::Rect;
use crate::tech::{Layer, DIFF, LI, MET1, NSDM, NWELL, POLY, PSDM, TAP};
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};
use std::collections::{BTreeSet, HashMap, HashSet, VecDeque};
use std::path::Path;

const UNIT: &str = "unit_source";

/// Layers that must each close a loop around the matrix, in the order they are judged.
pub fn loop_layers(ring: Ring) -> &'static [Layer] {
    match ring {
        Ring::Dummy => &[NWELL],
        Ring::Nwell => &[TAP, LI, MET1, NWELL],
        Ring::Substrate => &[TAP, LI, MET1],
    }
}

/// Layers that every dummy structure of the dummy ring must draw.
pub const DUMMY_LAYERS: [Layer; 2] = [DIFF, POLY];

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Verdict {
    Closed,
    NoStructure,
    Undefined,
    NotPlaced,
    Placed(usize),
    Empty(Layer),
    Overlaps(Layer, Rect),
    Open(Layer),
    NoDummies,
    BareDummy { structure: String, missing: Vec<Layer> },
    WrongImplant(Implant, Rect),
}

/// How a tap ring's implant is wrong, judged over the tap.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Implant {
    Missing(Layer),
    Extra(Layer),
    Swapped { under: Layer, wanted: Layer },
}

impl Verdict {
    pub fn passes(&self) -> bool {
        *self == Verdict::Closed
    }

    pub fn describe(&self, ring: Ring, top: &str) -> String {
        match self {
            Verdict::Closed => "closed, encloses the matrix".to_string(),
            Verdict::NoStructure => format!("missing: the file holds no structure {}", ring.name()),
            Verdict::Undefined => format!(
                "missing: {} places it, but the file holds no structure {}",
                top,
                ring.name()
            ),
            Verdict::NotPlaced => format!("missing: {} does not place it", top),
            Verdict::Placed(count) => format!("placed {} times: {} must place it once", count, top),
            Verdict::Empty(layer) => format!("empty: it draws no {}", layer_name(*layer)),
            Verdict::Overlaps(layer, r) => format!("overlaps the matrix: {} over {} um", layer.name, span(r, "to")),
            Verdict::Open(layer) => format!("open on {}: the matrix reaches the ring's outside", layer.name),
            Verdict::NoDummies => "no dummies: it places no dummy structure".to_string(),
            Verdict::BareDummy { structure, missing } => {
                let layers: Vec<String> = missing
                    .iter()
                    .map(|layer| format!("no {}", layer_name(*layer)))
                    .collect();
                format!("bare dummy: {} draws {}", structure, layers.join(" and "))
            }
            Verdict::WrongImplant(implant, at) => {
                let fault = match implant {
                    Implant::Missing(wanted) => format!("not under {}", wanted.name),
                    Implant::Extra(under) => format!("under {}", under.name),
                    Implant::Swapped { under, wanted } => format!("under {} instead of {}", under.name, wanted.name),
                };
                format!("wrong implant: tap {} between {} um", fault, span(at, "and"))
            }
        }
    }
}

fn layer_name(layer: Layer) -> String {
    format!("{} ({}/{})", layer.name, layer.gds.0, layer.gds.1)
}

fn span(r: &Rect, joint: &str) -> String {
    format!("({}, {}) {} ({}, {})", um(r.x0), um(r.y0), joint, um(r.x1), um(r.y1))
}

pub(crate) fn um(nm: i64) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

pub fn run(description: &Path, gds: Option<&Path>) -> Result<bool, String> {
    let description = description::read(description).map_err(|e| e.to_string())?;
    if description.rings.is_empty() {
        return Err(format!(
            "{}: key matrix.rings: no ring is declared, so there is nothing to check",
            description.path.display()
        ));
    }
    let top = description.sources_name();
    let default = Path::new("build/gds").join(format!("{}.gds", top));
    let file = gds.unwrap_or(&default);
    let verdicts = judge_file(file, &top, &description.rings).map_err(|e| format!("{}: {}", file.display(), e))?;

    let mut pass = true;
    for (ring, verdict) in description.rings.iter().zip(&verdicts) {
        println!("{:<16} {}", ring.name(), verdict.describe(*ring, &top));
        pass &= verdict.passes();
    }
    println!("{}", if pass { "rings pass" } else { "rings FAIL" });
    Ok(pass)
}

pub fn judge_file(file: &Path, top: &str, rings: &[Ring]) -> Result<Vec<Verdict>, String> {
    judge(&read_library(file)?, top, rings)
}

pub(crate) fn read_library(file: &Path) -> Result<GdsLibrary, String> {
    let bytes = std::fs::read(file).map_err(|e| format!("can't read: {}", e))?;
    // gds21 panics on some damaged records, such as a bad date, so the panic is caught and reported
    let library = match std::panic::catch_unwind(|| GdsLibrary::from_bytes(bytes)) {
        Ok(Ok(library)) => library,
        Ok(Err(e)) => {
            let mut text = e.to_string();
            text.truncate(200);
            return Err(format!("not a readable GDS stream: {}", text));
        }
        Err(panic) => {
            let text = panic
                .downcast_ref::<&str>()
                .map(|s| s.to_string())
                .or_else(|| panic.downcast_ref::<String>().cloned())
                .unwrap_or_default();
            return Err(format!("not a readable GDS stream: the reader stopped with {:?}", text));
        }
    };
    Ok(library)
}

pub(crate) fn check_units(library: &GdsLibrary) -> Result<(), String> {
    let db_unit = library.units.db_unit();
    if (db_unit - 1e-9).abs() > 1e-15 {
        return Err(format!(
            "the database unit is {:e} m, not the 1 nm that the compiler writes",
            db_unit
        ));
    }
    Ok(())
}

pub fn judge(library: &GdsLibrary, top: &str, rings: &[Ring]) -> Result<Vec<Verdict>, String> {
    check_units(library)?;
    let layout = Layout::new(library)?;
    if !layout.structs.contains_key(top) {
        return Err(format!("no structure {}", top));
    }
    let ring_names: Vec<&str> = rings.iter().map(|ring| ring.name()).collect();
    layout.validate(top, &ring_names, &mut Vec::new(), &mut HashSet::new())?;
    let matrix = layout.matrix(top)?;
    rings.iter().map(|ring| layout.ring(top, *ring, matrix)).collect()
}

pub(crate) struct Layout<'a> {
    pub(crate) structs: HashMap<&'a str, &'a GdsStruct>,
}

impl<'a> Layout<'a> {
    pub(crate) fn new(library: &'a GdsLibrary) -> Result<Layout<'a>, String> {
        let mut structs = HashMap::new();
        for structure in &library.structs {
            if structs.insert(structure.name.as_str(), structure).is_some() {
                return Err(format!("structure {} is defined twice", structure.name));
            }
        }
        Ok(Layout { structs })
    }

    /// Walks everything that the top structure reaches, once per structure.
    pub(crate) fn validate(
        &self,
        name: &str,
        rings: &[&str],
        stack: &mut Vec<String>,
        done: &mut HashSet<String>,
    ) -> Result<(), String> {
        if stack.iter().any(|s| s == name) {
            return Err(format!("{} places itself through {}", name, stack.join(" > ")));
        }
        if !done.insert(name.to_string()) {
            return Ok(());
        }
        let structure = self.structs[name];
        stack.push(name.to_string());
        for element in &structure.elems {
            match element {
                GdsElement::GdsArrayRef(aref) => {
                    return Err(format!(
                        "{} places {} as an array, which the check does not read",
                        name, aref.name
                    ));
                }
                GdsElement::GdsStructRef(sref) => {
                    if let Some(strans) = &sref.strans {
                        if !identity(strans) {
                            return Err(format!(
                                "{} places {} at ({}, {}) um mirrored, rotated or magnified, which the check does not read",
                                name,
                                sref.name,
                                um(sref.xy.x as i64),
                                um(sref.xy.y as i64)
                            ));
                        }
                    }
                    if !self.structs.contains_key(sref.name.as_str()) {
                        // a declared ring with no structure is judged as missing, not as a broken file
                        if stack.len() == 1 && rings.contains(&sref.name.as_str()) {
                            continue;
                        }
                        return Err(format!("{} places {}, which the file does not hold", name, sref.name));
                    }
                    self.validate(&sref.name, rings, stack, done)?;
                }
                _ => {}
            }
        }
        stack.pop();
        Ok(())
    }

    pub(crate) fn references<'b>(&'b self, name: &str) -> impl Iterator<Item = (&'b str, i64, i64)> + 'b {
        self.structs[name].elems.iter().filter_map(|element| match element {
            GdsElement::GdsStructRef(sref) => Some((sref.name.as_str(), sref.xy.x as i64, sref.xy.y as i64)),
            _ => None,
        })
    }

    /// Bounding box of a structure's drawn elements; labels carry no area and are left out.
    fn bbox(&self, name: &str) -> Option<Rect> {
        let mut boxes = Vec::new();
        for element in &self.structs[name].elems {
            match element {
                GdsElement::GdsBoundary(boundary) => boxes.extend(points_bbox(&boundary.xy)),
                GdsElement::GdsBox(gds_box) => boxes.extend(points_bbox(&gds_box.xy)),
                GdsElement::GdsPath(path) => {
                    let width = path.width.unwrap_or(0).unsigned_abs() as i64;
                    let extension = [path.begin_extn, path.end_extn]
                        .iter()
                        .map(|e| e.unwrap_or(0).unsigned_abs() as i64)
                        .max()
                        .unwrap_or(0);
                    let grow = width / 2 + width % 2 + extension;
                    boxes.extend(points_bbox(&path.xy).map(|r| r.grow(grow, grow)));
                }
                GdsElement::GdsStructRef(sref) => {
                    boxes.extend(
                        self.bbox(&sref.name)
                            .map(|r| r.shift(sref.xy.x as i64, sref.xy.y as i64)),
                    );
                }
                _ => {}
            }
        }
        boxes.into_iter().reduce(|a, b| a.union(&b))
    }

    fn matrix(&self, top: &str) -> Result<Rect, String> {
        let origins: Vec<(i64, i64)> = self
            .references(top)
            .filter(|(name, _, _)| *name == UNIT)
            .map(|(_, x, y)| (x, y))
            .collect();
        if origins.is_empty() {
            return Err(format!("{} places no {}, so the matrix can't be found", top, UNIT));
        }
        let unit = self
            .bbox(UNIT)
            .ok_or_else(|| format!("{} draws nothing, so the matrix can't be found", UNIT))?;
        Ok(matrix(unit, &origins))
    }

    /// Shapes on one layer, flattened through translated references.
    pub(crate) fn flatten(
        &self,
        name: &str,
        layer: Layer,
        dx: i64,
        dy: i64,
        shapes: &mut Vec<Rect>,
    ) -> Result<(), String> {
        let on_layer = |l: i16, d: i16| (l, d) == layer.gds;
        let unreadable = |kind: &str| {
            format!(
                "{} draws a {} on {} ({}/{}), which the check does not read",
                name, kind, layer.name, layer.gds.0, layer.gds.1
            )
        };
        for element in &self.structs[name].elems {
            match element {
                GdsElement::GdsBoundary(boundary) if on_layer(boundary.layer, boundary.datatype) => {
                    let rects = polygon_rects(&boundary.xy).map_err(|e| format!("{}: {}", name, e))?;
                    shapes.extend(rects.iter().map(|r| r.shift(dx, dy)));
                }
                GdsElement::GdsPath(path) if on_layer(path.layer, path.datatype) => return Err(unreadable("path")),
                GdsElement::GdsBox(gds_box) if on_layer(gds_box.layer, gds_box.boxtype) => {
                    return Err(unreadable("box"))
                }
                GdsElement::GdsStructRef(sref) => {
                    self.flatten(&sref.name, layer, dx + sref.xy.x as i64, dy + sref.xy.y as i64, shapes)?;
                }
                _ => {}
            }
        }
        Ok(())
    }

    fn ring(&self, top: &str, ring: Ring, matrix: Rect) -> Result<Verdict, String> {
        let name = ring.name();
        let placements: Vec<(i64, i64)> = self
            .references(top)
            .filter(|(n, _, _)| *n == name)
            .map(|(_, x, y)| (x, y))
            .collect();
        if !self.structs.contains_key(name) {
            return Ok(if placements.is_empty() {
                Verdict::NoStructure
            } else {
                Verdict::Undefined
            });
        }
        let (dx, dy) = match placements.as_slice() {
            [] => return Ok(Verdict::NotPlaced),
            [one] => *one,
            many => return Ok(Verdict::Placed(many.len())),
        };

        // each layer on its own
        for &layer in loop_layers(ring) {
            let shapes = self.shapes(name, layer, dx, dy)?;
            if shapes.is_empty() {
                return Ok(Verdict::Empty(layer));
            }
            match enclosure(matrix, &shapes) {
                Enclosure::Closed => {}
                Enclosure::Overlaps(r) => return Ok(Verdict::Overlaps(layer, r)),
                Enclosure::Open => return Ok(Verdict::Open(layer)),
            }
        }

        // dummies, or the implant over the tap
        let (wanted, unwanted) = match ring {
            Ring::Dummy => return self.dummies(name),
            Ring::Nwell => (NSDM, PSDM),
            Ring::Substrate => (PSDM, NSDM),
        };
        let tap = self.shapes(name, TAP, dx, dy)?;
        let wanted_shapes = self.shapes(name, wanted, dx, dy)?;
        let unwanted_shapes = self.shapes(name, unwanted, dx, dy)?;
        Ok(implant(&tap, wanted, &wanted_shapes, unwanted, &unwanted_shapes))
    }

    fn shapes(&self, name: &str, layer: Layer, dx: i64, dy: i64) -> Result<Vec<Rect>, String> {
        let mut shapes = Vec::new();
        self.flatten(name, layer, dx, dy, &mut shapes)?;
        Ok(shapes)
    }

    /// Every structure that the dummy ring places must be a device, not a bare well.
    fn dummies(&self, ring: &str) -> Result<Verdict, String> {
        let structures: BTreeSet<&str> = self.references(ring).map(|(name, _, _)| name).collect();
        if structures.is_empty() {
            return Ok(Verdict::NoDummies);
        }
        for structure in structures {
            let mut missing = Vec::new();
            for layer in DUMMY_LAYERS {
                if self.shapes(structure, layer, 0, 0)?.is_empty() {
                    missing.push(layer);
                }
            }
            if !missing.is_empty() {
                return Ok(Verdict::BareDummy {
                    structure: structure.to_string(),
                    missing,
                });
            }
        }
        Ok(Verdict::Closed)
    }
}

fn identity(strans: &GdsStrans) -> bool {
    !strans.reflected && strans.mag.unwrap_or(1.0) == 1.0 && strans.angle.unwrap_or(0.0) == 0.0
}

fn points_bbox(points: &[GdsPoint]) -> Option<Rect> {
    points
        .iter()
        .map(|p| Rect::new(p.x as i64, p.y as i64, p.x as i64, p.y as i64))
        .reduce(|a, b| a.union(&b))
}

/// Bounding box of unit outlines placed at the given origins.
pub fn matrix(unit: Rect, origins: &[(i64, i64)]) -> Rect {
    origins
        .iter()
        .map(|&(x, y)| unit.shift(x, y))
        .reduce(|a, b| a.union(&b))
        .expect("at least one unit")
}

/// Cuts a rectilinear polygon into rectangles, slab by slab, with the even-odd rule.
pub fn polygon_rects(points: &[GdsPoint]) -> Result<Vec<Rect>, String> {
    let mut vertices: Vec<(i64, i64)> = points.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    if vertices.len() > 1 && vertices.first() == vertices.last() {
        vertices.pop();
    }
    if vertices.len() < 4 {
        return Err(format!(
            "a boundary of {} corners is not a rectilinear polygon",
            vertices.len()
        ));
    }

    let mut verticals = Vec::new();
    for (i, &(xa, ya)) in vertices.iter().enumerate() {
        let (xb, yb) = vertices[(i + 1) % vertices.len()];
        if xa == xb {
            verticals.push((xa, ya.min(yb), ya.max(yb)));
        } else if ya != yb {
            return Err(format!(
                "a boundary has a slanted edge from ({}, {}) to ({}, {}) um",
                um(xa),
                um(ya),
                um(xb),
                um(yb)
            ));
        }
    }

    let mut ys: Vec<i64> = vertices.iter().map(|v| v.1).collect();
    ys.sort_unstable();
    ys.dedup();
    let mut rects = Vec::new();
    for slab in ys.windows(2) {
        let mid2 = slab[0] + slab[1];
        let mut crossings: Vec<i64> = verticals
            .iter()
            .filter(|(_, lo, hi)| 2 * lo < mid2 && mid2 < 2 * hi)
            .map(|v| v.0)
            .collect();
        crossings.sort_unstable();
        for pair in crossings.chunks(2) {
            if let [x0, x1] = pair {
                if x1 > x0 {
                    rects.push(Rect::new(*x0, slab[0], *x1, slab[1]));
                }
            }
        }
    }
    Ok(rects)
}

/// Judges the implant over a tap ring's tap: all of it under `wanted`, none of it under `unwanted`.
pub fn implant(
    tap: &[Rect],
    wanted: Layer,
    wanted_shapes: &[Rect],
    unwanted: Layer,
    unwanted_shapes: &[Rect],
) -> Verdict {
    let uncovered = subtract(tap, wanted_shapes);
    let crossings = |pieces: &[Rect]| -> Vec<Rect> {
        pieces
            .iter()
            .flat_map(|piece| unwanted_shapes.iter().filter_map(move |s| overlap(piece, s)))
            .collect()
    };

    let swapped = crossings(&uncovered);
    if let Some(at) = bounds(&swapped) {
        return Verdict::WrongImplant(
            Implant::Swapped {
                under: unwanted,
                wanted,
            },
            at,
        );
    }
    if let Some(at) = bounds(&uncovered) {
        return Verdict::WrongImplant(Implant::Missing(wanted), at);
    }
    match bounds(&crossings(tap)) {
        Some(at) => Verdict::WrongImplant(Implant::Extra(unwanted), at),
        None => Verdict::Closed,
    }
}

/// What is left of `shapes` once every cutter is taken out, as rectangles.
pub fn subtract(shapes: &[Rect], cutters: &[Rect]) -> Vec<Rect> {
    let mut pieces = shapes.to_vec();
    for cutter in cutters {
        let mut left = Vec::new();
        for piece in pieces {
            let Some(cut) = overlap(&piece, cutter) else {
                left.push(piece);
                continue;
            };
            let candidates = [
                Rect::new(piece.x0, piece.y0, piece.x1, cut.y0),
                Rect::new(piece.x0, cut.y1, piece.x1, piece.y1),
                Rect::new(piece.x0, cut.y0, cut.x0, cut.y1),
                Rect::new(cut.x1, cut.y0, piece.x1, cut.y1),
            ];
            left.extend(candidates.into_iter().filter(|r| r.area() > 0));
        }
        pieces = left;
    }
    pieces
}

fn bounds(shapes: &[Rect]) -> Option<Rect> {
    shapes.iter().copied().reduce(|a, b| a.union(&b))
}

fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    (a.x0.max(b.x0) < a.x1.min(b.x1) && a.y0.max(b.y0) < a.y1.min(b.y1)).then_some(r)
}

/// How one layer's shapes lie around the matrix.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Enclosure {
    Closed,
    Overlaps(Rect),
    Open,
}

/// Judges whether the shapes close a loop around the matrix.
///
/// The free space is cut into cells at every shape and matrix edge, with one free cell of
/// margin all round, and filled from the matrix. Diagonal steps are allowed so that two
/// shapes that meet only at a corner leave the loop open, as they do on silicon.
pub fn enclosure(matrix: Rect, shapes: &[Rect]) -> Enclosure {
    if let Some(r) = shapes.iter().find_map(|s| overlap(s, &matrix)) {
        return Enclosure::Overlaps(r);
    }

    // compressed grid
    let all = || shapes.iter().chain(std::iter::once(&matrix));
    let axis = |low: fn(&Rect) -> i64, high: fn(&Rect) -> i64| {
        let mut edges: Vec<i64> = all().flat_map(|r| [low(r), high(r)]).collect();
        edges.sort_unstable();
        edges.dedup();
        let (first, last) = (edges[0], edges[edges.len() - 1]);
        edges.insert(0, first - 1);
        edges.push(last + 1);
        edges
    };
    let xs = axis(|r| r.x0, |r| r.x1);
    let ys = axis(|r| r.y0, |r| r.y1);
    let index = |edges: &[i64], value: i64| edges.binary_search(&value).unwrap();
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);

    // covered cells, counted through a summed difference table
    let mut count = vec![0i32; (nx + 1) * (ny + 1)];
    for s in shapes {
        let (i0, i1, j0, j1) = (index(&xs, s.x0), index(&xs, s.x1), index(&ys, s.y0), index(&ys, s.y1));
        count[i0 * (ny + 1) + j0] += 1;
        count[i1 * (ny + 1) + j0] -= 1;
        count[i0 * (ny + 1) + j1] -= 1;
        count[i1 * (ny + 1) + j1] += 1;
    }
    for i in 0..=nx {
        for j in 1..=ny {
            count[i * (ny + 1) + j] += count[i * (ny + 1) + j - 1];
        }
    }
    for i in 1..=nx {
        for j in 0..=ny {
            count[i * (ny + 1) + j] += count[(i - 1) * (ny + 1) + j];
        }
    }
    let covered: Vec<bool> = (0..nx * ny)
        .map(|cell| count[(cell / ny) * (ny + 1) + cell % ny] > 0)
        .collect();

    // fill from the matrix
    let start = (index(&xs, matrix.x0), index(&ys, matrix.y0));
    let mut seen = vec![false; nx * ny];
    seen[start.0 * ny + start.1] = true;
    let mut queue = VecDeque::from([start]);
    while let Some((i, j)) = queue.pop_front() {
        if i == 0 || j == 0 || i == nx - 1 || j == ny - 1 {
            return Enclosure::Open;
        }
        for di in [-1isize, 0, 1] {
            for dj in [-1isize, 0, 1] {
                let (a, b) = ((i as isize + di) as usize, (j as isize + dj) as usize);
                let cell = a * ny + b;
                if !covered[cell] && !seen[cell] {
                    seen[cell] = true;
                    queue.push_back((a, b));
                }
            }
        }
    }
    Enclosure::Closed
}

#[cfg(test)]
mod tests {
    use super::*;

    fn matrix_rect() -> Rect {
        Rect::new(0, 0, 8000, 12000)
    }

    /// Four bars around the matrix at a spacing, the side bars running the full height.
    fn bars(spacing: i64, width: i64) -> Vec<Rect> {
        let m = matrix_rect();
        let (x0, y0, x1, y1) = (m.x0 - spacing, m.y0 - spacing, m.x1 + spacing, m.y1 + spacing);
        vec![
            Rect::new(x0 - width, y0 - width, x0, y1 + width),
            Rect::new(x1, y0 - width, x1 + width, y1 + width),
            Rect::new(x0, y0 - width, x1, y0),
            Rect::new(x0, y1, x1, y1 + width),
        ]
    }

    fn points(corners: &[(i32, i32)]) -> Vec<GdsPoint> {
        let mut xy = GdsPoint::vec(corners);
        xy.push(xy[0].clone());
        xy
    }

    #[test]
    fn abutting_bars_close() {
        assert_eq!(enclosure(matrix_rect(), &bars(1000, 500)), Enclosure::Closed);
    }

    #[test]
    fn overlapping_bars_close() {
        let mut shapes = bars(1000, 500);
        shapes[2] = shapes[2].grow(300, 0);
        shapes[3] = shapes[3].grow(300, 0);
        assert_eq!(enclosure(matrix_rect(), &shapes), Enclosure::Closed);
    }

    #[test]
    fn one_grid_gap_opens() {
        for bar in 0..4 {
            let mut shapes = bars(1000, 500);
            let s = shapes[bar];
            // cut the bar in two with a 5 nm slit across it
            let (a, b) = if bar < 2 {
                (Rect::new(s.x0, s.y0, s.x1, 6000), Rect::new(s.x0, 6005, s.x1, s.y1))
            } else {
                (Rect::new(s.x0, s.y0, 4000, s.y1), Rect::new(4005, s.y0, s.x1, s.y1))
            };
            shapes[bar] = a;
            shapes.push(b);
            assert_eq!(enclosure(matrix_rect(), &shapes), Enclosure::Open, "bar {}", bar);
        }
    }

    #[test]
    fn gap_at_a_corner_opens() {
        let mut shapes = bars(1000, 500);
        shapes[3] = Rect::new(shapes[3].x0, shapes[3].y0, shapes[3].x1 - 5, shapes[3].y1);
        assert_eq!(enclosure(matrix_rect(), &shapes), Enclosure::Open);
    }

    #[test]
    fn bars_meeting_at_corners_only_open() {
        let m = matrix_rect();
        let shapes = [
            Rect::new(m.x0 - 500, m.y0, m.x0, m.y1),
            Rect::new(m.x1, m.y0, m.x1 + 500, m.y1),
            Rect::new(m.x0, m.y0 - 500, m.x1, m.y0),
            Rect::new(m.x0, m.y1, m.x1, m.y1 + 500),
        ];
        assert_eq!(enclosure(m, &shapes), Enclosure::Open);

        // one corner filled still leaves three
        let mut filled = shapes.to_vec();
        filled.push(Rect::new(m.x0 - 500, m.y0 - 500, m.x0, m.y0));
        assert_eq!(enclosure(m, &filled), Enclosure::Open);
    }

    #[test]
    fn ring_touching_the_matrix_edge_closes_and_one_grid_in_overlaps() {
        assert_eq!(enclosure(matrix_rect(), &bars(0, 500)), Enclosure::Closed);
        let overlapping = bars(-5, 500);
        match enclosure(matrix_rect(), &overlapping) {
            Enclosure::Overlaps(r) => assert_eq!(r.width().min(r.height()), 5),
            other => panic!("{:?}", other),
        }
    }

    #[test]
    fn ring_beside_the_matrix_is_open() {
        let beside: Vec<Rect> = bars(1000, 500).iter().map(|r| r.shift(20000, 0)).collect();
        assert_eq!(enclosure(matrix_rect(), &beside), Enclosure::Open);
    }

    #[test]
    fn ring_inside_a_larger_ring_needs_only_one_closed() {
        let mut shapes = bars(1000, 500);
        shapes.extend(bars(3000, 500).into_iter().skip(1));
        assert_eq!(enclosure(matrix_rect(), &shapes), Enclosure::Closed);
    }

    #[test]
    fn matrix_bounds_do_not_depend_on_unit_order() {
        let unit = Rect::new(0, 0, 2000, 3000);
        let mut origins = vec![(6000, 0), (0, 9000), (-2000, 3000), (4000, -3000)];
        let forward = matrix(unit, &origins);
        origins.reverse();
        assert_eq!(matrix(unit, &origins), forward);
        assert_eq!(forward, Rect::new(-2000, -3000, 8000, 12000));
    }

    #[test]
    fn keyhole_polygon_closes() {
        // outer loop, a cut down to the inner loop drawn the other way, and back out
        let ring = points(&[
            (-1500, -1500),
            (9500, -1500),
            (9500, 13500),
            (-1500, 13500),
            (-1500, 4000),
            (-1000, 4000),
            (-1000, 13000),
            (9000, 13000),
            (9000, -1000),
            (-1000, -1000),
            (-1000, 4000),
            (-1500, 4000),
        ]);
        let rects = polygon_rects(&ring).unwrap();
        let area: i64 = rects.iter().map(|r| r.area()).sum();
        assert_eq!(area, 11000 * 15000 - 10000 * 14000);
        assert_eq!(enclosure(matrix_rect(), &rects), Enclosure::Closed);
    }

    #[test]
    fn c_shaped_polygon_is_open() {
        let c = points(&[
            (-1500, -1500),
            (9500, -1500),
            (9500, -1000),
            (-1000, -1000),
            (-1000, 13000),
            (9500, 13000),
            (9500, 13500),
            (-1500, 13500),
        ]);
        assert_eq!(enclosure(matrix_rect(), &polygon_rects(&c).unwrap()), Enclosure::Open);
    }

    #[test]
    fn subtraction_leaves_the_uncovered_area_in_any_order() {
        let tap = [Rect::new(0, 0, 10000, 500), Rect::new(0, 500, 500, 8000)];
        let mut cutters = vec![Rect::new(-100, -100, 6000, 600), Rect::new(6005, -100, 10100, 300)];
        let left = subtract(&tap, &cutters);
        cutters.reverse();
        let reversed = subtract(&tap, &cutters);
        for pieces in [&left, &reversed] {
            let area: i64 = pieces.iter().map(|r| r.area()).sum();
            assert_eq!(area, 4000 * 200 + 5 * 300 + 500 * 7400);
            assert_eq!(bounds(pieces), Some(Rect::new(0, 0, 10000, 8000)));
        }
        assert!(subtract(&tap, &[Rect::new(-1, -1, 10001, 8001)]).is_empty());
    }

    #[test]
    fn implant_verdicts_name_the_fault() {
        let tap = bars(1000, 500);
        let cover: Vec<Rect> = tap.iter().map(|r| r.grow(125, 125)).collect();
        let judge = |wanted: &[Rect], unwanted: &[Rect]| implant(&tap, NSDM, wanted, PSDM, unwanted);
        let whole = Rect::new(-1500, -1500, 9500, 13500);

        assert_eq!(judge(&cover, &[]), Verdict::Closed);
        assert_eq!(
            judge(&[], &cover),
            Verdict::WrongImplant(
                Implant::Swapped {
                    under: PSDM,
                    wanted: NSDM
                },
                whole
            )
        );
        assert_eq!(judge(&[], &[]), Verdict::WrongImplant(Implant::Missing(NSDM), whole));
        assert_eq!(
            judge(&cover, &cover),
            Verdict::WrongImplant(Implant::Extra(PSDM), whole)
        );

        // one grid short at the top, then one grid of the wrong implant over the tap
        let mut short = cover.clone();
        short[3] = Rect::new(short[3].x0, short[3].y0, short[3].x1, 13495);
        assert_eq!(
            judge(&short, &[]),
            Verdict::WrongImplant(Implant::Missing(NSDM), Rect::new(-875, 13495, 8875, 13500))
        );
        let edge = Rect::new(4000, 13495, 5000, 14000);
        assert_eq!(
            judge(&cover, &[edge]),
            Verdict::WrongImplant(Implant::Extra(PSDM), Rect::new(4000, 13495, 5000, 13500))
        );
        assert_eq!(judge(&cover, &[edge.shift(0, 5)]), Verdict::Closed);
    }

    #[test]
    fn slanted_or_short_boundaries_are_refused() {
        assert!(polygon_rects(&points(&[(0, 0), (100, 0), (100, 100), (50, 150)])).is_err());
        assert!(polygon_rects(&points(&[(0, 0), (100, 0), (100, 100)])).is_err());
    }
}
