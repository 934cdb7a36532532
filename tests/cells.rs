use codtile::{description, netlist, views::spice};
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn hand_written(cell: &str) -> Vec<String> {
    let text = std::fs::read_to_string(root().join("cells").join(format!("{}.spice", cell))).unwrap();
    spice::device_lines(&text)
}

// the hand-written schematics must keep up with the description and the unit fit
#[test]
fn cells_match_the_description() {
    let description = description::read(&root().join("descriptions/dac10.toml")).unwrap();
    for subckt in [netlist::unit_source(description.unit), netlist::switch_pair(description.switch)] {
        let generated: Vec<String> = subckt.devices.iter().map(spice::device_line).collect();
        assert_eq!(hand_written(&subckt.name), generated, "cells/{}.spice", subckt.name);
    }
}
