use crate::geometry::{Cell, Rect};
use crate::tech::{label_layers, Layer};
use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};
use std::rc::Rc;

/// Fixed time stamps, so that the same description gives the same bytes.
fn stamp() -> GdsDateTimes {
    let time = NaiveDate::from_ymd_opt(2000, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes {
        modified: time,
        accessed: time,
    }
}

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

fn boundary(layer: Layer, r: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.gds.0,
        datatype: layer.gds.1,
        xy: vec![point(r.x0, r.y0), point(r.x1, r.y0), point(r.x1, r.y1), point(r.x0, r.y1), point(r.x0, r.y0)],
        ..Default::default()
    })
}

/// One structure; labels only where `labelled`, since an instance's pins are no ports of
/// the level above.
fn structure(cell: &Cell, labelled: bool) -> GdsStruct {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = stamp();

    for shape in &cell.shapes {
        structure.elems.push(boundary(shape.layer, &shape.rect));
    }

    for reference in &cell.references {
        structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: reference.cell.name.clone(),
            xy: point(reference.dx, reference.dy),
            ..Default::default()
        }));
    }

    if !labelled {
        return structure;
    }
    for pin in &cell.pins {
        let (label, pin_layer) = label_layers(pin.layer).expect("pin on a layer with no label purpose");
        structure.elems.push(boundary(pin_layer, &pin.rect));
        let (cx, cy) = pin.rect.centre();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: label.gds.0,
            texttype: label.gds.1,
            xy: point(cx, cy),
            ..Default::default()
        }));
    }
    structure
}

/// Cells placed below `cell`, each once, deepest first.
fn below(cell: &Cell, found: &mut Vec<Rc<Cell>>) -> Result<(), String> {
    for reference in &cell.references {
        if let Some(known) = found.iter().find(|c| c.name == reference.cell.name) {
            if !Rc::ptr_eq(known, &reference.cell) {
                return Err(format!("two different cells called {} under {}", known.name, cell.name));
            }
            continue;
        }
        below(&reference.cell, found)?;
        if !found.iter().any(|c| c.name == reference.cell.name) {
            found.push(Rc::clone(&reference.cell));
        }
    }
    Ok(())
}

pub fn library(cell: &Cell) -> Result<GdsLibrary, String> {
    let mut cells = Vec::new();
    below(cell, &mut cells)?;
    if cells.iter().any(|c| c.name == cell.name) {
        return Err(format!("{} places itself", cell.name));
    }
    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = stamp();
    library.units = GdsUnits::new(1e-3, 1e-9);
    for inner in &cells {
        library.structs.push(structure(inner, false));
    }
    library.structs.push(structure(cell, true));
    Ok(library)
}

pub fn bytes(cell: &Cell) -> Result<Vec<u8>, String> {
    let mut out = Vec::new();
    library(cell)?
        .write(&mut out)
        .map_err(|e| format!("gds of {}: {:?}", cell.name, e))?;
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{DIFF, MET1, MET2};

    #[test]
    fn round_trip_keeps_shapes_and_labels() {
        let mut cell = Cell::new("probe");
        cell.add(DIFF, Rect::new(0, 0, 500, 290));
        cell.pin("A", MET1, Rect::new(0, 0, 290, 290));
        let data = bytes(&cell).unwrap();
        let back = GdsLibrary::from_bytes(data.clone()).unwrap();
        assert_eq!(back.structs.len(), 1);
        assert_eq!(back.structs[0].name, "probe");
        assert_eq!(back.structs[0].elems.len(), 3);
        assert_eq!(bytes(&cell).unwrap(), data);
    }
    #[test]
    fn instances_become_references_to_unlabelled_structures() {
        let mut part = Cell::new("part");
        part.add(DIFF, Rect::new(0, 0, 500, 290));
        part.pin("A", MET1, Rect::new(0, 0, 290, 290));
        let part = Rc::new(part);
        let mut whole = Cell::new("whole");
        whole.instance(&part, 1000, 0);
        whole.instance(&part, 2000, 0);
        whole.pin("B", MET1, Rect::new(0, 0, 290, 290));
        let back = GdsLibrary::from_bytes(bytes(&whole).unwrap()).unwrap();
        let names: Vec<_> = back.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, vec!["part", "whole"]);
        assert_eq!(back.structs[0].elems.len(), 1);
        let references = back.structs[1].elems.iter().filter(|e| matches!(e, GdsElement::GdsStructRef(_)));
        assert_eq!(references.count(), 2);

        let mut other = Cell::new("part");
        other.add(DIFF, Rect::new(0, 0, 100, 100));
        whole.instance(&Rc::new(other), 0, 0);
        assert!(bytes(&whole).unwrap_err().contains("two different cells called part"));
    }

    #[test]
    fn met2_pins_take_their_label_and_pin_layers() {
        let mut cell = Cell::new("probe");
        cell.add(MET2, Rect::new(0, 0, 260, 1000));
        cell.pin("S", MET2, Rect::new(0, 0, 260, 1000));
        let back = GdsLibrary::from_bytes(bytes(&cell).unwrap()).unwrap();
        let mut found = (false, false);
        for elem in &back.structs[0].elems {
            match elem {
                GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (69, 16) => found.0 = true,
                GdsElement::GdsTextElem(t) if (t.layer, t.texttype) == (69, 5) && t.string == "S" => found.1 = true,
                _ => {}
            }
        }
        assert_eq!(found, (true, true));
    }
}
