use crate::geometry::{Cell, Rect};
use crate::tech::{LI, MET1, MET2, MET3, MET4, MET5};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

const SUPPLIES: &[&str] = &["VDDA", "VDDD"];
const GROUNDS: &[&str] = &["VSS"];

pub fn library(cell: &Cell) -> LefLibrary {
    let outline = cell.outline.expect("cell without an outline");
    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.origin = Some(LefPoint::new(um(0), um(0)));
    lef_macro.size = Some((um(outline.width()), um(outline.height())));

    let mut names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    names.dedup();
    for name in names {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for pin in cell.pins.iter().filter(|p| p.name == name) {
            let layer_name = pin.layer.name.to_string();
            match layers.iter_mut().find(|l| l.layer_name == layer_name) {
                Some(layer) => layer.geometries.push(rect(&pin.rect)),
                None => layers.push(LefLayerGeometries {
                    layer_name,
                    geometries: vec![rect(&pin.rect)],
                    ..Default::default()
                }),
            }
        }
        let use_ = if SUPPLIES.contains(&name) {
            LefPinUse::Power
        } else if GROUNDS.contains(&name) {
            LefPinUse::Ground
        } else {
            LefPinUse::Analog
        };
        lef_macro.pins.push(LefPin {
            name: name.to_string(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ..Default::default()
        });
    }

    // a composed cell is covered whole, layer by layer; a primitive lists its shapes
    if !cell.references.is_empty() {
        let flat = cell.flatten();
        for layer in [LI, MET1, MET2, MET3, MET4, MET5] {
            let cover = flat.shapes_on(layer).fold(None, |acc: Option<Rect>, r| Some(acc.map_or(*r, |a| a.union(r))));
            if let Some(cover) = cover {
                lef_macro.obs.push(LefLayerGeometries {
                    layer_name: layer.name.to_string(),
                    geometries: vec![rect(&cover)],
                    ..Default::default()
                });
            }
        }
        return LefLibrary {
            macros: vec![lef_macro],
            version: Some(LefDecimal::new(58, 1)),
            ..Default::default()
        };
    }

    // every metal shape that is not a pin is an obstruction
    for layer in [LI, MET1, MET2, MET3, MET4, MET5] {
        let geometries: Vec<LefGeometry> = cell
            .shapes_on(layer)
            .filter(|r| !cell.pins.iter().any(|p| p.layer == layer && p.rect == **r))
            .map(rect)
            .collect();
        if !geometries.is_empty() {
            lef_macro.obs.push(LefLayerGeometries {
                layer_name: layer.name.to_string(),
                geometries,
                ..Default::default()
            });
        }
    }

    LefLibrary {
        macros: vec![lef_macro],
        version: Some(LefDecimal::new(58, 1)),
        ..Default::default()
    }
}

pub fn text(cell: &Cell, source: &str) -> Result<String, String> {
    let text = library(cell)
        .to_string()
        .map_err(|e| format!("lef of {}: {:?}", cell.name, e))?;

    // lef21 0.2 ends the MACRO line with a semicolon, which LEF readers (lef21's own too)
    // refuse, so the line is written again without it
    let written = format!("MACRO {} ; ", cell.name);
    if !text.contains(&written) {
        return Err(format!("lef of {}: no MACRO line in the writer's output", cell.name));
    }
    let header = format!("# {} written by codtile from {}; do not edit\n", cell.name, source);
    Ok(header + &text.replacen(&written, &format!("MACRO {}", cell.name), 1))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::Rect;

    #[test]
    fn pins_and_size_are_written() {
        let mut cell = Cell::new("probe");
        cell.add(MET1, Rect::new(0, 0, 1000, 290));
        cell.pin("VDDA", MET1, Rect::new(0, 0, 1000, 290));
        cell.add(LI, Rect::new(0, 400, 170, 800));
        cell.outline = Some(Rect::new(0, 0, 1000, 1200));
        let text = text(&cell, "probe.toml").unwrap();
        assert!(text.contains("MACRO probe"));
        assert!(text.contains("SIZE 1 BY 1.2"));
        assert!(text.contains("PIN VDDA"));
        assert!(text.contains("USE POWER"));
        assert!(text.contains("OBS"));
        let path = std::env::temp_dir().join(format!("codtile-lef-{}.lef", std::process::id()));
        std::fs::write(&path, &text).unwrap();
        let back = LefLibrary::open(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert_eq!(back.macros[0].pins.len(), 1);
    }

    #[test]
    fn met2_is_pinned_or_obstructed() {
        let mut cell = Cell::new("probe");
        cell.add(MET2, Rect::new(0, 0, 260, 1000));
        cell.pin("S", MET2, Rect::new(0, 0, 260, 1000));
        cell.add(MET2, Rect::new(600, 0, 860, 1000));
        cell.add(MET1, Rect::new(0, 1200, 1000, 1490));
        cell.pin("VSS", MET1, Rect::new(0, 1200, 1000, 1490));
        cell.outline = Some(Rect::new(0, 0, 1000, 1500));
        let text = text(&cell, "probe.toml").unwrap();
        let pin = &text[text.find("PIN S").unwrap()..text.find("END S").unwrap()];
        assert!(pin.contains("LAYER met2"));
        assert!(pin.contains("USE ANALOG"));
        let ground = &text[text.find("PIN VSS").unwrap()..text.find("END VSS").unwrap()];
        assert!(ground.contains("USE GROUND"));
        let obstruction = &text[text.find("OBS").unwrap()..];
        assert!(obstruction.contains("LAYER met2"));
        assert!(obstruction.contains("RECT 0.6 0 0.86 1"));
    }
}
