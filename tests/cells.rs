use codtile::{bias, compile, description, views::spice};
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn hand_written(cell: &str) -> Vec<String> {
    let path = root().join("cells").join(format!("{}.spice", cell));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {}", path.display(), e));
    spice::device_lines(&text)
}

// the hand-written schematics must keep up with the description and the unit fit; the
// rings, the matrix, the bias tile and its cells have no hand-written schematic, LVS takes
// the netlister's
#[test]
fn cells_match_the_description() {
    let description = description::read(&root().join("descriptions/dac10.toml")).unwrap();
    let generated: Vec<String> = description
        .rings
        .iter()
        .map(|ring| ring.name().to_string())
        .chain(std::iter::once(description.sources_name()))
        .chain(std::iter::once(bias::replica_pair(&description)))
        .chain(std::iter::once(description.switches_name()))
        .chain(["mos_decap", "diode_mirror", "aid_mirror", "bias_tile"].map(str::to_string))
        .collect();
    for name in description.cells().into_iter().filter(|name| !generated.contains(name)) {
        let subckt = compile::schematic(&description, &name).unwrap();
        assert_eq!(hand_written(&name), spice::body_lines(&subckt), "cells/{}.spice", name);
    }
}
