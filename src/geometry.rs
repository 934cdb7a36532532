use crate::tech::Layer;
use std::rc::Rc;

/// Axis-aligned rectangle in integer nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port label, placed on the metal that carries the net.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A placed instance of another cell, moved by (dx, dy) and not turned.
#[derive(Clone, Debug)]
pub struct Reference {
    pub cell: Rc<Cell>,
    pub dx: i64,
    pub dy: i64,
}

/// One drawn cell: shapes, pins, instances of other cells and the outline that the level
/// above abuts.
#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub outline: Option<Rect>,
    pub references: Vec<Reference>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin {
            name: name.to_string(),
            layer,
            rect,
        });
    }

    pub fn bbox(&self) -> Option<Rect> {
        let own = self.shapes.iter().map(|s| s.rect);
        let placed = self
            .references
            .iter()
            .filter_map(|r| r.cell.outline.or_else(|| r.cell.bbox()).map(|b| b.shift(r.dx, r.dy)));
        let mut rects = own.chain(placed);
        let first = rects.next()?;
        Some(rects.fold(first, |acc, r| acc.union(&r)))
    }

    /// Places an instance of another cell; its pins stay inside it, unlabelled at this level.
    pub fn instance(&mut self, cell: &Rc<Cell>, dx: i64, dy: i64) {
        self.references.push(Reference {
            cell: Rc::clone(cell),
            dx,
            dy,
        });
    }

    /// Every shape, with the instances' shapes moved into place. Pins stay this cell's own.
    pub fn flatten(&self) -> Cell {
        let mut flat = Cell {
            name: self.name.clone(),
            shapes: self.shapes.clone(),
            pins: self.pins.clone(),
            outline: self.outline,
            references: Vec::new(),
        };
        for reference in &self.references {
            let inner = reference.cell.flatten();
            for shape in inner.shapes {
                flat.add(shape.layer, shape.rect.shift(reference.dx, reference.dy));
            }
        }
        flat
    }

    /// Moves everything so that the outline starts at the origin, as LEF expects.
    pub fn normalise(&mut self) {
        let outline = self.outline.or_else(|| self.bbox()).unwrap_or(Rect::new(0, 0, 0, 0));
        let (dx, dy) = (-outline.x0, -outline.y0);
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shift(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.shift(dx, dy);
        }
        for reference in &mut self.references {
            reference.dx += dx;
            reference.dy += dy;
        }
        self.outline = Some(outline.shift(dx, dy));
    }

    /// Copies the shapes of another cell, moved by (dx, dy), and returns its pins moved alike.
    /// Outline markers (boundary and the thick-oxide marker) stay behind: the level above
    /// draws its own over the whole outline.
    pub fn place(&mut self, other: &Cell, dx: i64, dy: i64, skip: &[Layer]) -> Vec<Pin> {
        for shape in other.shapes.iter().filter(|s| !skip.contains(&s.layer)) {
            self.add(shape.layer, shape.rect.shift(dx, dy));
        }
        other
            .pins
            .iter()
            .map(|pin| Pin {
                rect: pin.rect.shift(dx, dy),
                ..pin.clone()
            })
            .collect()
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{DIFF, MET1};

    #[test]
    fn normalise_puts_outline_at_origin() {
        let mut cell = Cell::new("probe");
        cell.add(DIFF, Rect::new(-500, -300, 200, 100));
        cell.pin("A", MET1, Rect::new(-100, -100, 0, 0));
        cell.outline = Some(Rect::new(-600, -400, 300, 200));
        cell.normalise();
        assert_eq!(cell.outline, Some(Rect::new(0, 0, 900, 600)));
        assert_eq!(cell.shapes[0].rect, Rect::new(100, 100, 800, 500));
        assert_eq!(cell.pins[0].rect, Rect::new(500, 300, 600, 400));
    }

    #[test]
    fn place_moves_shapes_and_pins() {
        let mut part = Cell::new("part");
        part.add(DIFF, Rect::new(0, 0, 500, 290));
        part.add(MET1, Rect::new(0, 0, 290, 290));
        part.pin("A", MET1, Rect::new(0, 0, 290, 290));
        let mut whole = Cell::new("whole");
        let pins = whole.place(&part, 1000, -200, &[MET1]);
        assert_eq!(whole.shapes.len(), 1);
        assert_eq!(whole.shapes[0].rect, Rect::new(1000, -200, 1500, 90));
        assert!(whole.pins.is_empty());
        assert_eq!(pins[0].rect, Rect::new(1000, -200, 1290, 90));
    }

    #[test]
    fn flatten_moves_instances_into_place() {
        let mut part = Cell::new("part");
        part.add(DIFF, Rect::new(0, 0, 500, 290));
        part.pin("A", MET1, Rect::new(0, 0, 290, 290));
        part.outline = Some(Rect::new(0, 0, 600, 400));
        let part = Rc::new(part);
        let mut whole = Cell::new("whole");
        whole.add(MET1, Rect::new(-100, -100, 0, 0));
        whole.instance(&part, 1000, 0);
        whole.instance(&part, 2000, 500);
        assert_eq!(whole.bbox(), Some(Rect::new(-100, -100, 2600, 900)));
        whole.normalise();
        assert_eq!(whole.references[1].dx, 2100);
        let flat = whole.flatten();
        assert_eq!(flat.shapes.len(), 3);
        assert_eq!(flat.shapes[2].rect, Rect::new(2100, 600, 2600, 890));
        assert!(flat.pins.is_empty());
    }

    #[test]
    fn rect_orders_corners() {
        let rect = Rect::new(10, 20, -10, -20);
        assert_eq!((rect.x0, rect.y0, rect.x1, rect.y1), (-10, -20, 10, 20));
        assert_eq!(rect.area(), 800);
    }
}
