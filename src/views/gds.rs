use crate::geometry::{Cell, Rect};
use crate::tech::{label_layers, Layer};
use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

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

pub fn library(cell: &Cell) -> GdsLibrary {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = stamp();

    for shape in &cell.shapes {
        structure.elems.push(boundary(shape.layer, &shape.rect));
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

    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = stamp();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library
}

pub fn bytes(cell: &Cell) -> Result<Vec<u8>, String> {
    let mut out = Vec::new();
    library(cell)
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
