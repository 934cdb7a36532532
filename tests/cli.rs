use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn codtile(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_codtile")).args(args).output().unwrap()
}

fn case(name: &str) -> String {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/descriptions")
        .join(name)
        .display()
        .to_string()
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("codtile-cli-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

#[test]
fn build_writes_three_views_of_each_cell() {
    let out = scratch("good");
    let result = codtile(&["build", &case("good.toml"), "--out", out.to_str().unwrap()]);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let mut cells = vec!["unit_source".to_string(), "latch_driver".to_string()];
    for weight in [16, 8, 4, 2, 1] {
        cells.push(format!("switch_pair_{}", weight));
        cells.push(format!("switch_cell_{}", weight));
    }
    for name in ["dummy_ring", "nwell_ring", "substrate_ring", "dac10_sources"] {
        cells.push(name.to_string());
    }
    for cell in &cells {
        for (folder, extension) in [("gds", "gds"), ("lef", "lef"), ("spice", "spice")] {
            assert!(out.join(folder).join(format!("{}.{}", cell, extension)).is_file());
        }
    }
    let leftovers = std::fs::read_dir(out.join("gds")).unwrap().filter(|e| {
        e.as_ref().unwrap().file_name().to_string_lossy().ends_with(".partial")
    });
    assert_eq!(leftovers.count(), 0);
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn bad_descriptions_stop_with_file_and_key_and_write_nothing() {
    for (name, key) in [
        ("garbled.toml", "TOML"),
        ("absent.toml", "can't read"),
        ("unknown_key.toml", "switch.width_um"),
        ("zero_bits.toml", "key bits"),
        ("too_many_unary.toml", "key unary_bits"),
        ("zero_current.toml", "key unit_current_ua"),
        ("missing_fit.toml", "key unit.fit"),
        ("narrow_switch.toml", "key switch.unit_w_um"),
        ("narrow_cascode.toml", "key cascode.unit_w_um"),
        ("wide_cascode.toml", "key cascode.unit_w_um"),
        ("tiny_load.toml", "key latch.load_unit_w_um"),
        ("missing_latch_key.toml", "keeper_p_l_um"),
        ("unknown_latch_key.toml", "key latch.stack_width_um"),
        ("odd_unary.toml", "key unary_bits"),
        ("short_block.toml", "key bits"),
        ("ring_twice.toml", "key matrix.rings"),
        ("unknown_ring.toml", "key matrix.rings"),
        ("lsb_off_centre.toml", "key matrix.lsb_slot"),
        ("bad_block.toml", "key matrix.block"),
        ("unknown_matrix_key.toml", "key matrix.channels"),
        ("no_sequence.toml", "can't read the sequence"),
        ("wide_strap.toml", "key feed.strap_w_um"),
        ("wide_block.toml", "key switches.columns"),
        ("missing_binary.toml", "key switches.binary_columns"),
        ("full_column.toml", "key switches.binary_columns"),
        ("odd_clock_fingers.toml", "key clock.fingers"),
        ("wide_clock.toml", "key clock.p_w_um"),
    ] {
        let out = scratch(name);
        let result = codtile(&["build", &case(name), "--out", out.to_str().unwrap()]);
        let message = String::from_utf8_lossy(&result.stderr);
        assert!(!result.status.success(), "{} passed", name);
        assert!(message.contains(name), "{}: {}", name, message);
        assert!(message.contains(key), "{}: {}", name, message);
        assert!(!out.exists(), "{} left output behind", name);
    }
}

#[test]
fn build_of_named_cells_writes_only_those() {
    let out = scratch("named");
    let result = codtile(&["build", &case("good.toml"), "--out", out.to_str().unwrap(), "--cell", "switch_pair_1"]);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    let written: Vec<_> = std::fs::read_dir(out.join("gds")).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(written, vec![std::ffi::OsString::from("switch_pair_1.gds")]);
    std::fs::remove_dir_all(&out).unwrap();

    let out = scratch("unknown");
    let result = codtile(&["build", &case("good.toml"), "--out", out.to_str().unwrap(), "--cell", "switch_cell_3"]);
    assert_eq!(result.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&result.stderr).contains("no cell switch_cell_3"));
    assert!(!out.exists());
}

#[test]
fn budget_prints_the_required_sigma() {
    let result = codtile(&["budget", &case("good.toml")]);
    let text = String::from_utf8_lossy(&result.stdout);
    assert!(result.status.success(), "{}", text);
    assert!(text.contains("required sigma(Iu)/Iu  2.087 %"), "{}", text);
    assert!(text.contains("budget met"));

    let result = codtile(&["budget", &case("eight_bits.toml")]);
    let text = String::from_utf8_lossy(&result.stdout);
    assert!(text.contains("required sigma(Iu)/Iu  4.200 %"), "{}", text);
}

#[test]
fn budget_fails_just_past_the_limit() {
    let result = codtile(&["budget", &case("past_budget.toml")]);
    let text = String::from_utf8_lossy(&result.stdout);
    assert_eq!(result.status.code(), Some(1), "{}", text);
    assert!(text.contains("budget missed"), "{}", text);
}

#[test]
fn budget_of_a_garbled_description_fails() {
    let result = codtile(&["budget", &case("garbled.toml")]);
    assert_eq!(result.status.code(), Some(2));
}
