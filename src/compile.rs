use crate::description::Description;
use crate::geometry::Cell;
use crate::netlist::{self, Subckt};
use crate::primitives;
use crate::views;
use std::fs;
use std::path::{Path, PathBuf};

pub struct Views {
    pub cell: String,
    pub gds: Vec<u8>,
    pub lef: String,
    pub spice: String,
}

pub fn layout(description: &Description, name: &str) -> Result<Cell, String> {
    match name {
        "unit_source" => Ok(primitives::unit_source::draw(description.unit)),
        "switch_pair" => Ok(primitives::switch_pair::draw(description.switch)),
        _ => Err(format!("no layout generator for cell {}", name)),
    }
}

pub fn schematic(description: &Description, name: &str) -> Result<Subckt, String> {
    match name {
        "unit_source" => Ok(netlist::unit_source(description.unit)),
        "switch_pair" => Ok(netlist::switch_pair(description.switch)),
        _ => Err(format!("no netlist for cell {}", name)),
    }
}

pub fn views(description: &Description) -> Result<Vec<Views>, String> {
    let source = description.path.display().to_string();
    description
        .cells()
        .into_iter()
        .map(|name| {
            let cell = layout(description, name)?;
            Ok(Views {
                cell: name.to_string(),
                gds: views::gds::bytes(&cell)?,
                lef: views::lef::text(&cell, &source)?,
                spice: views::spice::text(&schematic(description, name)?, &source),
            })
        })
        .collect()
}

/// Writes every view, or none: files go to temporary names first and are renamed at the end.
pub fn write(all: &[Views], out: &Path) -> Result<Vec<PathBuf>, String> {
    let mut staged: Vec<(PathBuf, PathBuf)> = Vec::new();
    let result = (|| {
        for views in all {
            for (folder, extension, data) in [
                ("gds", "gds", views.gds.as_slice()),
                ("lef", "lef", views.lef.as_bytes()),
                ("spice", "spice", views.spice.as_bytes()),
            ] {
                let dir = out.join(folder);
                fs::create_dir_all(&dir).map_err(|e| format!("{}: {}", dir.display(), e))?;
                let path = dir.join(format!("{}.{}", views.cell, extension));
                let temporary = dir.join(format!(".{}.{}.partial", views.cell, extension));
                fs::write(&temporary, data).map_err(|e| format!("{}: {}", temporary.display(), e))?;
                staged.push((temporary, path));
            }
        }
        Ok(())
    })();
    if let Err(e) = result {
        for (temporary, _) in &staged {
            let _ = fs::remove_file(temporary);
        }
        return Err(e);
    }
    let mut written = Vec::new();
    for (temporary, path) in staged {
        fs::rename(&temporary, &path).map_err(|e| format!("{}: {}", path.display(), e))?;
        written.push(path);
    }
    Ok(written)
}
