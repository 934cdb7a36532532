use gds21::{
    GdsArrayRef, GdsBoundary, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsUnits,
};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const TOP: &str = "dac10_sources";
const NWELL: (i16, i16) = (64, 20);
const DIFF: (i16, i16) = (65, 20);
const TAP: (i16, i16) = (65, 44);
const POLY: (i16, i16) = (66, 20);
const NSDM: (i16, i16) = (93, 44);
const PSDM: (i16, i16) = (94, 20);
const LI: (i16, i16) = (67, 20);
const MET1: (i16, i16) = (68, 20);
const BOUNDARY: (i16, i16) = (235, 4);

// unit outline and the 4 x 4 matrix at the origin
const UNIT_W: i32 = 2000;
const UNIT_H: i32 = 3000;
const SIDE: i32 = 4;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn description(name: &str) -> String {
    root().join("tests/cases").join(name).display().to_string()
}

fn good() -> String {
    description("descriptions/good.toml")
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("codtile-rings-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn rect(layer: (i16, i16), x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

fn sref(name: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsStructRef(GdsStructRef {
        name: name.to_string(),
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

fn structure(name: &str, elems: Vec<GdsElement>) -> GdsStruct {
    let mut s = GdsStruct::new(name);
    s.elems = elems;
    s
}

/// Four bars of a loop with inner corners (x0, y0) and (x1, y1); side bars run the full height.
fn bars(layer: (i16, i16), x0: i32, y0: i32, x1: i32, y1: i32, width: i32) -> Vec<GdsElement> {
    vec![
        rect(layer, x0 - width, y0 - width, x0, y1 + width),
        rect(layer, x1, y0 - width, x1 + width, y1 + width),
        rect(layer, x0, y0 - width, x1, y0),
        rect(layer, x0, y1, x1, y1 + width),
    ]
}

/// Dummy units around the matrix, drawn from the ring's own origin at the lower left corner.
fn dummy_positions() -> Vec<(i32, i32)> {
    let mut positions = Vec::new();
    for column in 0..SIDE + 2 {
        positions.push((column * UNIT_W, 0));
        positions.push((column * UNIT_W, (SIDE + 1) * UNIT_H));
    }
    for row in 1..SIDE + 1 {
        positions.push((0, row * UNIT_H));
        positions.push(((SIDE + 1) * UNIT_W, row * UNIT_H));
    }
    positions
}

fn clean() -> GdsLibrary {
    let unit = structure(
        "unit_source",
        vec![
            rect(BOUNDARY, 0, 0, UNIT_W, UNIT_H),
            rect(NWELL, 0, 0, UNIT_W, UNIT_H),
            rect(MET1, 200, 200, 1800, 500),
        ],
    );
    let dummy_unit = structure(
        "dummy_unit",
        vec![
            rect(BOUNDARY, 0, 0, UNIT_W, UNIT_H),
            rect(NWELL, 0, 0, UNIT_W, UNIT_H),
            rect(DIFF, 400, 800, 1600, 2200),
            rect(POLY, 300, 1300, 1700, 1700),
            rect(MET1, 200, 200, 1800, 500),
        ],
    );
    let dummy_ring = structure(
        "dummy_ring",
        dummy_positions()
            .iter()
            .map(|&(x, y)| sref("dummy_unit", x, y))
            .collect(),
    );

    // the n-well ring is drawn from its own origin and placed at (-3500, -4500), so the
    // dummy ring's outline is at (1500, 1500) to (13500, 19500) in it
    let mut nwell_ring = bars(TAP, 500, 500, 14500, 20500, 500);
    nwell_ring.extend(bars(NSDM, 625, 625, 14375, 20375, 750));
    nwell_ring.extend(bars(NWELL, 1500, 1500, 13500, 19500, 1830));
    nwell_ring.extend(bars(LI, 500, 500, 14500, 20500, 500));
    nwell_ring.extend(bars(MET1, 1500, 1500, 13500, 19500, 1700));

    // the substrate ring's tap overlaps at its corners
    let mut substrate_ring = vec![
        rect(TAP, -6000, -7000, -5500, 19000),
        rect(TAP, 13500, -7000, 14000, 19000),
        rect(TAP, -6200, -7000, 14200, -6500),
        rect(TAP, -6200, 18500, 14200, 19000),
    ];
    substrate_ring.extend(bars(PSDM, -5500, -6500, 13500, 18500, 750));
    substrate_ring.extend(bars(LI, -5500, -6500, 13500, 18500, 500));
    substrate_ring.extend(bars(MET1, -5500, -6500, 13500, 18500, 700));

    let mut top = Vec::new();
    for column in 0..SIDE {
        for row in 0..SIDE {
            top.push(sref("unit_source", column * UNIT_W, row * UNIT_H));
        }
    }
    top.push(sref("dummy_ring", -UNIT_W, -UNIT_H));
    top.push(sref("nwell_ring", -3500, -4500));
    top.push(sref("substrate_ring", 0, 0));
    top.push(rect(MET1, -1000, 13000, 9000, 14000));

    let mut library = GdsLibrary::new("dac10_sources");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs = vec![
        unit,
        dummy_unit,
        dummy_ring,
        structure("nwell_ring", nwell_ring),
        structure("substrate_ring", substrate_ring),
        structure(TOP, top),
    ];
    library
}

fn cell<'a>(library: &'a mut GdsLibrary, name: &str) -> &'a mut GdsStruct {
    library.structs.iter_mut().find(|s| s.name == name).unwrap()
}

fn drop_refs(library: &mut GdsLibrary, parent: &str, child: &str) {
    cell(library, parent)
        .elems
        .retain(|e| !matches!(e, GdsElement::GdsStructRef(r) if r.name == child));
}

fn drop_struct(library: &mut GdsLibrary, name: &str) {
    library.structs.retain(|s| s.name != name);
}

fn retag(library: &mut GdsLibrary, ring: &str, from: (i16, i16), to: (i16, i16)) {
    for element in &mut cell(library, ring).elems {
        if let GdsElement::GdsBoundary(b) = element {
            if (b.layer, b.datatype) == from {
                (b.layer, b.datatype) = to;
            }
        }
    }
}

fn drop_layer(library: &mut GdsLibrary, ring: &str, layer: (i16, i16)) {
    cell(library, ring)
        .elems
        .retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == layer));
}

/// Index and corners of the top bar of one layer of a ring, the shape that starts highest.
fn top_bar(library: &mut GdsLibrary, ring: &str, layer: (i16, i16)) -> (usize, [i32; 4]) {
    cell(library, ring)
        .elems
        .iter()
        .enumerate()
        .filter_map(|(i, e)| match e {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == layer => {
                let xs = b.xy.iter().map(|p| p.x);
                let ys = b.xy.iter().map(|p| p.y);
                Some((i, [xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?]))
            }
            _ => None,
        })
        .max_by_key(|(_, corners)| corners[1])
        .unwrap()
}

/// Cuts the top bar of one layer across at its middle, leaving a slit `gap` wide.
fn slit(library: &mut GdsLibrary, ring: &str, layer: (i16, i16), gap: i32) {
    let (index, [x0, y0, x1, y1]) = top_bar(library, ring, layer);
    let middle = (x0 + x1) / 10 * 5;
    let elems = &mut cell(library, ring).elems;
    elems[index] = rect(layer, x0, y0, middle, y1);
    elems.push(rect(layer, middle + gap, y0, x1, y1));
}

fn replace_dummy(library: &mut GdsLibrary, index: usize, name: &str) {
    if let GdsElement::GdsStructRef(r) = &mut cell(library, "dummy_ring").elems[index] {
        r.name = name.to_string();
    }
}

fn write(library: &GdsLibrary, dir: &Path) -> PathBuf {
    let path = dir.join("sources.gds");
    library.save(&path).unwrap();
    path
}

fn check(description: &str, gds: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_codtile"))
        .args(["check-rings", description, "--gds", gds.to_str().unwrap()])
        .output()
        .unwrap()
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).to_string()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

/// Runs a fault and expects exit 1 with the given verdict line start for each ring.
fn fails_with(name: &str, fault: impl FnOnce(&mut GdsLibrary), lines: &[&str]) {
    let dir = scratch(name);
    let mut library = clean();
    fault(&mut library);
    let output = check(&good(), &write(&library, &dir));
    let text = stdout(&output);
    assert_eq!(output.status.code(), Some(1), "{}: {}{}", name, text, stderr(&output));
    for line in lines {
        assert!(
            text.lines().any(|l| l.starts_with(line)),
            "{}: no line {:?} in\n{}",
            name,
            line,
            text
        );
    }
    assert!(text.ends_with("rings FAIL\n"), "{}: {}", name, text);
    std::fs::remove_dir_all(&dir).unwrap();
}

/// Runs a fault and expects exit 2 with a message naming the file and holding the words.
fn refused(name: &str, gds: &Path, words: &str) {
    let output = check(&good(), gds);
    let message = stderr(&output);
    assert_eq!(
        output.status.code(),
        Some(2),
        "{}: {}{}",
        name,
        stdout(&output),
        message
    );
    assert!(message.contains(&gds.display().to_string()), "{}: {}", name, message);
    assert!(message.contains(words), "{}: {}", name, message);
    assert!(!stdout(&output).contains("rings pass"), "{}", name);
}

fn refused_fault(name: &str, fault: impl FnOnce(&mut GdsLibrary), words: &str) {
    let dir = scratch(name);
    let mut library = clean();
    fault(&mut library);
    refused(name, &write(&library, &dir), words);
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn clean_rings_pass() {
    let dir = scratch("clean");
    let output = check(&good(), &write(&clean(), &dir));
    assert_eq!(output.status.code(), Some(0), "{}{}", stdout(&output), stderr(&output));
    assert_eq!(
        stdout(&output),
        "dummy_ring       closed, encloses the matrix\n\
         nwell_ring       closed, encloses the matrix\n\
         substrate_ring   closed, encloses the matrix\n\
         rings pass\n"
    );
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn default_path_is_read_from_the_working_folder() {
    let dir = scratch("default");
    std::fs::create_dir_all(dir.join("build/gds")).unwrap();
    let run = || {
        Command::new(env!("CARGO_BIN_EXE_codtile"))
            .args(["check-rings", &good()])
            .current_dir(&dir)
            .output()
            .unwrap()
    };

    let missing = run();
    assert_eq!(missing.status.code(), Some(2));
    assert!(
        stderr(&missing).contains("build/gds/dac10_sources.gds"),
        "{}",
        stderr(&missing)
    );

    clean().save(dir.join("build/gds/dac10_sources.gds")).unwrap();
    let output = run();
    assert_eq!(output.status.code(), Some(0), "{}{}", stdout(&output), stderr(&output));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn one_grid_gap_in_the_nwell_ring_fails() {
    fails_with(
        "gap",
        |library| {
            // the top bar stops 5 nm short of the right bar
            let ring = cell(library, "nwell_ring");
            ring.elems[3] = rect(TAP, 500, 20500, 14495, 21000);
        },
        &[
            "dummy_ring       closed",
            "nwell_ring       open",
            "substrate_ring   closed",
        ],
    );
}

#[test]
fn slit_in_one_layer_of_a_tap_ring_fails() {
    let cases = [
        ("nwell_ring", MET1, 400, "met1"),
        ("nwell_ring", LI, 5, "li1"),
        ("nwell_ring", NWELL, 5, "nwell"),
        ("substrate_ring", MET1, 5, "met1"),
        ("substrate_ring", LI, 400, "li1"),
    ];
    for (ring, layer, gap, name) in cases {
        let open = format!("{:<16} open on {}: the matrix reaches the ring's outside", ring, name);
        let mut lines = vec![open.as_str(), "dummy_ring       closed"];
        lines.push(if ring == "nwell_ring" {
            "substrate_ring   closed"
        } else {
            "nwell_ring       closed"
        });
        fails_with(
            &format!("slit-{}-{}", ring, name),
            |library| slit(library, ring, layer, gap),
            &lines,
        );
    }
}

#[test]
fn slit_metal_over_a_closed_tap_fails() {
    // met1 and li cut by 0.4 um while the tap loop stays whole, which DRC and LVS both pass
    fails_with(
        "metal-slit",
        |library| {
            slit(library, "nwell_ring", MET1, 400);
            slit(library, "nwell_ring", LI, 400);
        },
        &["nwell_ring       open on li1: the matrix reaches the ring's outside"],
    );
}

#[test]
fn nwell_ring_without_nwell_fails() {
    fails_with(
        "no-nwell",
        |library| drop_layer(library, "nwell_ring", NWELL),
        &[
            "nwell_ring       empty: it draws no nwell (64/20)",
            "substrate_ring   closed",
        ],
    );
}

#[test]
fn tap_rings_with_the_wrong_implant_fail() {
    fails_with(
        "substrate-nsdm",
        |library| retag(library, "substrate_ring", PSDM, NSDM),
        &[
            "substrate_ring   wrong implant: tap under nsdm instead of psdm between (-6.200, -7.000) and (14.200, 19.000) um",
            "nwell_ring       closed",
        ],
    );
    fails_with(
        "nwell-psdm-instead",
        |library| retag(library, "nwell_ring", NSDM, PSDM),
        &["nwell_ring       wrong implant: tap under psdm instead of nsdm between (-3.500, -4.500) and (11.500, 16.500) um"],
    );
    fails_with(
        "nwell-psdm-as-well",
        |library| {
            let psdm = bars(PSDM, 625, 625, 14375, 20375, 750);
            cell(library, "nwell_ring").elems.extend(psdm);
        },
        &["nwell_ring       wrong implant: tap under psdm between (-3.500, -4.500) and (11.500, 16.500) um"],
    );
    fails_with(
        "substrate-no-implant",
        |library| drop_layer(library, "substrate_ring", PSDM),
        &["substrate_ring   wrong implant: tap not under psdm between (-6.200, -7.000) and (14.200, 19.000) um"],
    );
}

#[test]
fn implant_one_grid_off_the_tap_fails_and_touching_passes() {
    fails_with(
        "nsdm-short",
        |library| {
            let (index, [x0, y0, x1, _]) = top_bar(library, "nwell_ring", NSDM);
            cell(library, "nwell_ring").elems[index] = rect(NSDM, x0, y0, x1, 20995);
        },
        &["nwell_ring       wrong implant: tap not under nsdm between (-2.875, 16.495) and (10.875, 16.500) um"],
    );
    fails_with(
        "psdm-over",
        |library| {
            cell(library, "nwell_ring")
                .elems
                .push(rect(PSDM, 7000, 20995, 8000, 22000))
        },
        &["nwell_ring       wrong implant: tap under psdm between (3.500, 16.495) and (4.500, 16.500) um"],
    );

    let dir = scratch("psdm-touching");
    let mut library = clean();
    cell(&mut library, "nwell_ring")
        .elems
        .push(rect(PSDM, 7000, 21000, 8000, 22000));
    let output = check(&good(), &write(&library, &dir));
    assert_eq!(output.status.code(), Some(0), "{}{}", stdout(&output), stderr(&output));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn dummy_with_nwell_only_fails() {
    fails_with(
        "bare-dummy",
        |library| {
            library.structs.push(structure(
                "dummy_well",
                vec![rect(BOUNDARY, 0, 0, UNIT_W, UNIT_H), rect(NWELL, 0, 0, UNIT_W, UNIT_H)],
            ));
            replace_dummy(library, 4, "dummy_well");
        },
        &[
            "dummy_ring       bare dummy: dummy_well draws no diff (65/20) and no poly (66/20)",
            "nwell_ring       closed",
        ],
    );
}

#[test]
fn first_bare_dummy_by_name_is_reported_in_either_order() {
    for (first, second) in [("dummy_a", "dummy_b"), ("dummy_b", "dummy_a")] {
        fails_with(
            &format!("bare-{}", first),
            |library| {
                let well = || rect(NWELL, 0, 0, UNIT_W, UNIT_H);
                library
                    .structs
                    .push(structure("dummy_a", vec![well(), rect(DIFF, 400, 800, 1600, 2200)]));
                library
                    .structs
                    .push(structure("dummy_b", vec![well(), rect(POLY, 300, 1300, 1700, 1700)]));
                replace_dummy(library, 4, first);
                replace_dummy(library, 9, second);
            },
            &["dummy_ring       bare dummy: dummy_a draws no poly (66/20)"],
        );
    }
}

#[test]
fn dummy_ring_of_bare_nwell_fails() {
    fails_with(
        "no-dummies",
        |library| {
            let ring = cell(library, "dummy_ring");
            ring.elems = bars(NWELL, UNIT_W, UNIT_H, (SIDE + 1) * UNIT_W, (SIDE + 1) * UNIT_H, UNIT_W);
        },
        &["dummy_ring       no dummies: it places no dummy structure"],
    );
}

#[test]
fn one_grid_slit_in_the_dummy_ring_fails() {
    fails_with(
        "dummy-slit",
        |library| {
            // the third dummy of the bottom row moved 5 nm left over its neighbour
            if let GdsElement::GdsStructRef(r) = &mut cell(library, "dummy_ring").elems[4] {
                assert_eq!((r.xy.x, r.xy.y), (2 * UNIT_W, 0));
                r.xy.x -= 5;
            }
        },
        &[
            "dummy_ring       open on nwell: the matrix reaches the ring's outside",
            "nwell_ring       closed",
        ],
    );
}

#[test]
fn dummy_ring_with_a_unit_left_out_fails() {
    for left_out in [0, 3, 14] {
        fails_with(
            &format!("dummy{}", left_out),
            |library| {
                cell(library, "dummy_ring").elems.remove(left_out);
            },
            &["dummy_ring       open", "nwell_ring       closed"],
        );
    }
}

#[test]
fn each_missing_ring_fails() {
    for ring in ["dummy_ring", "nwell_ring", "substrate_ring"] {
        fails_with(
            &format!("missing-{}", ring),
            |library| {
                drop_refs(library, TOP, ring);
                drop_struct(library, ring);
            },
            &[&format!("{:<16} missing: the file holds no structure {}", ring, ring)],
        );
        fails_with(
            &format!("unplaced-{}", ring),
            |library| drop_refs(library, TOP, ring),
            &[&format!("{:<16} missing: dac10_sources does not place it", ring)],
        );
        fails_with(
            &format!("undefined-{}", ring),
            |library| drop_struct(library, ring),
            &[&format!(
                "{:<16} missing: dac10_sources places it, but the file holds no structure {}",
                ring, ring
            )],
        );
    }
}

#[test]
fn ring_beside_the_matrix_fails() {
    fails_with(
        "beside",
        |library| {
            drop_refs(library, TOP, "nwell_ring");
            cell(library, TOP).elems.push(sref("nwell_ring", 30000, -4500));
        },
        &["nwell_ring       open", "substrate_ring   closed"],
    );
}

#[test]
fn ring_over_the_matrix_fails() {
    fails_with(
        "over",
        |library| {
            drop_refs(library, TOP, "nwell_ring");
            cell(library, TOP).elems.push(sref("nwell_ring", 500, -4500));
        },
        &["nwell_ring       overlaps the matrix: tap over (0.500, 0.000) to (1.000, 12.000) um"],
    );
}

#[test]
fn dummy_ring_one_grid_into_the_matrix_fails() {
    fails_with(
        "dummy-over",
        |library| {
            drop_refs(library, TOP, "dummy_ring");
            cell(library, TOP).elems.push(sref("dummy_ring", -UNIT_W + 5, -UNIT_H));
        },
        &["dummy_ring       overlaps"],
    );
}

#[test]
fn rings_meeting_at_corners_only_fail() {
    fails_with(
        "corners",
        |library| {
            let ring = cell(library, "substrate_ring");
            ring.elems
                .retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == TAP));
            ring.elems.extend([
                rect(TAP, -6000, -6500, -5500, 18500),
                rect(TAP, 13500, -6500, 14000, 18500),
                rect(TAP, -5500, -7000, 13500, -6500),
                rect(TAP, -5500, 18500, 13500, 19000),
            ]);
        },
        &["substrate_ring   open"],
    );
}

#[test]
fn ring_placed_twice_fails() {
    fails_with(
        "twice",
        |library| cell(library, TOP).elems.push(sref("nwell_ring", -3500, -4500)),
        &["nwell_ring       placed 2 times"],
    );
}

#[test]
fn ring_without_its_layer_fails() {
    fails_with(
        "empty",
        |library| {
            cell(library, "nwell_ring")
                .elems
                .retain(|e| !matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == TAP));
        },
        &["nwell_ring       empty: it draws no tap (65/44)"],
    );
}

#[test]
fn only_declared_rings_are_judged() {
    let dir = scratch("two");
    let mut library = clean();
    drop_refs(&mut library, TOP, "substrate_ring");
    drop_struct(&mut library, "substrate_ring");
    let output = check(&description("rings/two_rings.toml"), &write(&library, &dir));
    assert_eq!(output.status.code(), Some(0), "{}{}", stdout(&output), stderr(&output));
    assert_eq!(stdout(&output).lines().count(), 3);

    let none = check(&description("rings/no_rings.toml"), &write(&library, &dir));
    assert_eq!(none.status.code(), Some(2));
    assert!(stderr(&none).contains("matrix.rings"), "{}", stderr(&none));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn transformed_references_are_refused() {
    let turned = |angle: Option<f64>, mag: Option<f64>, reflected: bool| {
        move |library: &mut GdsLibrary| {
            let ring = cell(library, "dummy_ring");
            if let GdsElement::GdsStructRef(r) = &mut ring.elems[5] {
                r.strans = Some(GdsStrans {
                    reflected,
                    abs_mag: false,
                    abs_angle: false,
                    mag,
                    angle,
                });
            }
        }
    };
    let words = "dummy_unit at (4.000, 15.000) um mirrored, rotated or magnified";
    refused_fault("rotated", turned(Some(90.0), None, false), words);
    refused_fault("magnified", turned(None, Some(2.0), false), words);
    refused_fault("mirrored", turned(None, None, true), words);

    // an identity transform written out is read as none
    let dir = scratch("identity");
    let mut library = clean();
    turned(Some(0.0), Some(1.0), false)(&mut library);
    assert_eq!(check(&good(), &write(&library, &dir)).status.code(), Some(0));
    std::fs::remove_dir_all(&dir).unwrap();

    refused_fault(
        "mirrored-unit",
        |library| {
            if let GdsElement::GdsStructRef(r) = &mut cell(library, TOP).elems[0] {
                r.strans = Some(GdsStrans {
                    reflected: true,
                    ..Default::default()
                });
            }
        },
        "unit_source",
    );
}

#[test]
fn arrays_paths_and_dangling_references_are_refused() {
    refused_fault(
        "array",
        |library| {
            cell(library, TOP).elems.push(GdsElement::GdsArrayRef(GdsArrayRef {
                name: "unit_source".to_string(),
                xy: [
                    GdsPoint::new(0, 20000),
                    GdsPoint::new(4000, 20000),
                    GdsPoint::new(0, 23000),
                ],
                cols: 2,
                rows: 1,
                ..Default::default()
            }))
        },
        "array",
    );
    refused_fault(
        "path",
        |library| {
            cell(library, "substrate_ring").elems.push(GdsElement::GdsPath(GdsPath {
                layer: TAP.0,
                datatype: TAP.1,
                xy: GdsPoint::vec(&[(-6000, 0), (-6000, 5000)]),
                width: Some(500),
                ..Default::default()
            }))
        },
        "path on tap",
    );
    refused_fault(
        "met1-path",
        |library| {
            cell(library, "nwell_ring").elems.push(GdsElement::GdsPath(GdsPath {
                layer: MET1.0,
                datatype: MET1.1,
                xy: GdsPoint::vec(&[(0, 5000), (0, 9000)]),
                width: Some(400),
                ..Default::default()
            }))
        },
        "path on met1",
    );
    refused_fault(
        "dangling",
        |library| cell(library, TOP).elems.push(sref("switch_cell_16", 0, -9000)),
        "switch_cell_16",
    );
}

#[test]
fn layouts_without_top_or_matrix_are_refused() {
    refused_fault(
        "no-top",
        |library| cell(library, TOP).name = "dac8_sources".to_string(),
        "no structure dac10_sources",
    );
    refused_fault(
        "no-units",
        |library| drop_refs(library, TOP, "unit_source"),
        "matrix can't be found",
    );
    refused_fault(
        "blank-unit",
        |library| cell(library, "unit_source").elems.clear(),
        "matrix can't be found",
    );
    refused_fault(
        "microns",
        |library| library.units = GdsUnits::new(1.0, 1e-6),
        "database unit",
    );
    refused_fault(
        "twice-defined",
        |library| library.structs.push(structure("nwell_ring", vec![])),
        "defined twice",
    );
}

#[test]
fn missing_garbled_and_cut_files_are_refused() {
    let dir = scratch("files");
    refused("missing", &dir.join("absent.gds"), "can't read");
    refused(
        "garbled",
        &root().join("tests/cases/rings/garbled_stream.txt"),
        "not a readable GDS stream",
    );

    let whole = std::fs::read(write(&clean(), &dir)).unwrap();
    let cut = dir.join("cut.gds");
    std::fs::write(&cut, &whole[..whole.len() / 2]).unwrap();
    refused("cut", &cut, "not a readable GDS stream");

    // month 0 in the library's dates makes the reader panic rather than return an error
    let mut dated = whole.clone();
    dated[12..14].copy_from_slice(&[0, 0]);
    let bad_date = dir.join("bad_date.gds");
    std::fs::write(&bad_date, &dated).unwrap();
    refused("bad date", &bad_date, "the reader stopped");
    std::fs::remove_dir_all(&dir).unwrap();
}
