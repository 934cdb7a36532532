use crate::array::{self, sequence::Sequence};
use crate::bias;
use crate::description::{Description, Ring};
use crate::geometry::Cell;
use crate::netlist::{self, Subckt};
use crate::primitives;
use crate::views;
use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::rc::Rc;

pub struct Views {
    pub cell: String,
    pub gds: Vec<u8>,
    pub lef: String,
    pub spice: String,
}

/// The weight in a name such as switch_cell_8, where the description has that weight. The
/// bias tile's replica adds a switch pair of its own weight.
fn weight(description: &Description, name: &str, prefix: &str) -> Option<u32> {
    let weight = name.strip_prefix(prefix)?.parse().ok()?;
    let replica = prefix == "switch_pair_" && weight == bias::replica_units(description);
    (description.weights().contains(&weight) || replica).then_some(weight)
}

fn ring(description: &Description, name: &str) -> Option<Ring> {
    description.rings.iter().copied().find(|ring| ring.name() == name)
}

pub fn layout(description: &Description, name: &str) -> Result<Cell, String> {
    if let Some(weight) = weight(description, name, "switch_pair_") {
        return Ok(primitives::switch_pair::draw(description.pair(weight)));
    }
    if let Some(weight) = weight(description, name, "switch_cell_") {
        return Ok(primitives::switch_cell::draw(description, weight));
    }
    if let Some(ring) = ring(description, name) {
        return array::tiler::ring(description, ring);
    }
    if name == description.sources_name() {
        return array::tiler::draw(description, &Sequence::read(description)?);
    }
    if name == description.switches_name() {
        let matrix = array::tiler::draw(description, &Sequence::read(description)?)?;
        return primitives::switch_block::draw(description, &matrix);
    }
    match name {
        "clock_buffer" => Ok(primitives::clock_buffer::draw(description.clock)),
        "unit_source" => Ok(primitives::unit_source::draw(description.unit)),
        "latch_driver" => Ok(primitives::latch_driver::draw(description.latch)),
        "mos_decap" => Ok(primitives::mos_decap::draw(primitives::mos_decap::cell_size())),
        "diode_mirror" => Ok(primitives::diode_mirror::draw_diode(&primitives::diode_mirror::Parts::new(description))),
        "aid_mirror" => Ok(primitives::diode_mirror::draw_aid(&primitives::diode_mirror::Parts::new(description))),
        "bias_tile" => primitives::bias_tile::draw(&bias_blocks(description)?),
        _ => Err(format!("no layout generator for cell {}", name)),
    }
}

/// The cells that the bias tile places whole, with their ports.
fn bias_blocks(description: &Description) -> Result<HashMap<String, primitives::bias_tile::Block>, String> {
    let mut blocks = HashMap::new();
    for name in ["diode_mirror", "aid_mirror", "mos_decap"] {
        let block = primitives::bias_tile::Block {
            cell: Rc::new(layout(description, name)?),
            ports: schematic(description, name)?.ports,
        };
        blocks.insert(name.to_string(), block);
    }
    Ok(blocks)
}

pub fn schematic(description: &Description, name: &str) -> Result<Subckt, String> {
    if let Some(weight) = weight(description, name, "switch_pair_") {
        return Ok(netlist::switch_pair(description.pair(weight)));
    }
    if let Some(weight) = weight(description, name, "switch_cell_") {
        return Ok(netlist::switch_cell(description.pair(weight), description.load(weight)));
    }
    match ring(description, name) {
        Some(Ring::Dummy) => return Ok(netlist::dummy_ring(description)),
        Some(ring) => return Ok(netlist::tap_ring(ring)),
        None => {}
    }
    if name == description.sources_name() {
        return Ok(netlist::sources(description, &Sequence::read(description)?));
    }
    if name == description.switches_name() {
        let matrix = array::tiler::draw(description, &Sequence::read(description)?)?;
        let plan = primitives::switch_block::plan(description, &matrix)?;
        return Ok(netlist::switches(description, &plan));
    }
    match name {
        "clock_buffer" => Ok(netlist::clock_buffer(description.clock)),
        "unit_source" => Ok(netlist::unit_source(description.unit)),
        "latch_driver" => Ok(netlist::latch_driver(description.latch)),
        "mos_decap" => Ok(netlist::mos_decap()),
        "diode_mirror" => Ok(netlist::diode_mirror(description)),
        "aid_mirror" => Ok(netlist::aid_mirror(description)),
        "bias_tile" => Ok(netlist::bias_tile()),
        _ => Err(format!("no netlist for cell {}", name)),
    }
}

/// Views of the named cells, or of every cell of the description where none is named.
pub fn views(description: &Description, only: &[String]) -> Result<Vec<Views>, String> {
    let source = description.path.display().to_string();
    let cells = description.cells();
    if let Some(unknown) = only.iter().find(|name| !cells.contains(name)) {
        return Err(format!("the description has no cell {}", unknown));
    }
    cells
        .iter()
        .filter(|name| only.is_empty() || only.contains(name))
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
