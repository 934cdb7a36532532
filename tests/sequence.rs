use codtile::array::search;
use codtile::array::sequence::Sequence;
use codtile::checks::gradient::{Figures, LIMIT_LSB, PROFILES};
use codtile::description::{self, Description};
use std::path::PathBuf;
use std::process::{Command, Output};

const Y_SQUARED: usize = 5;

/// Every other profile stays this far under the limit in the y squared case.
const HOLD: f64 = 0.2;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn codtile(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_codtile")).current_dir(root()).args(args).output().unwrap()
}

fn case(name: &str) -> String {
    format!("tests/cases/sequence/{}", name)
}

fn dac10() -> Description {
    description::read(&root().join("descriptions/dac10.toml")).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("codtile-sequence-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).to_string()
}

/// Each profile's printed figure, in profile order.
fn printed(output: &Output) -> Vec<f64> {
    let text = stdout(output);
    PROFILES
        .iter()
        .map(|profile| {
            let line = text
                .lines()
                .find(|line| line.len() > 11 && line[..10].trim_end() == profile.name)
                .unwrap_or_else(|| panic!("no {} line in\n{}", profile.name, text));
            line[11..].trim_end_matches(" LSB").parse::<f64>().unwrap_or_else(|_| panic!("{}", line))
        })
        .collect()
}

fn exit(output: &Output) -> i32 {
    output.status.code().expect("killed by a signal")
}

/// T0 at the bottom left slot, row by row, the binary slot skipped.
fn raster(grid: u32, binary: (u32, u32)) -> Sequence {
    let unary =
        (0..grid).flat_map(|row| (0..grid).map(move |column| (column, row))).filter(|&slot| slot != binary).collect();
    Sequence { grid, binary, unary }
}

fn rerun(test: &str) -> String {
    format!("rerun with: cargo test --release --test sequence {} -- --ignored", test)
}

/// The raster case and the broken sequences made from it.
fn raster_cases() -> Vec<(&'static str, String)> {
    let dac10 = dac10();
    let written =
        format!("written for the tests by write_raster_cases in the sequence tests; {}", rerun("write_raster_cases"));
    let good = raster(dac10.grid, dac10.lsb_slot);

    let mut twice = good.clone();
    twice.unary[5] = twice.unary[4];
    let mut elsewhere = raster(dac10.grid, (4, 4));
    elsewhere.binary = (4, 4);
    let mut short = good.clone();
    short.unary.pop();

    let text = |sequence: &Sequence, what: &str| sequence.text(&[what.to_string(), written.clone()]);
    let raster_order = "a raster order of dac10: T0 at the bottom left slot, row by row, the binary slot skipped";
    vec![
        ("raster.sequence", text(&good, raster_order)),
        ("twice.sequence", text(&twice, "the raster order of dac10 with slot 4 0 turned on twice and slot 5 0 never")),
        ("binary_elsewhere.sequence", text(&elsewhere, "a raster order of dac10 with the binary block at slot 4 4")),
        ("short.sequence", text(&short, "the raster order of dac10 without its last unary cell")),
        ("wrong_grid.sequence", text(&raster(4, (1, 2)), "a raster order of a 4 x 4 grid, which dac10 is not")),
    ]
}

/// Maximise y squared while every other profile stays under HOLD.
fn y_squared_objective(figures: &[f64]) -> f64 {
    let others = figures
        .iter()
        .enumerate()
        .filter(|&(index, _)| index != Y_SQUARED)
        .fold(0.0f64, |most, (_, &figure)| most.max(figure));
    if others > HOLD {
        1.0 + others
    } else {
        -figures[Y_SQUARED]
    }
}

fn y_squared_case() -> String {
    let dac10 = dac10();
    let matrix = search::matrix(&dac10);
    let figures = Figures::new(&matrix);
    let (seed, trials) = (1, 200_000);
    let (order, values) = search::anneal(&figures, seed, trials, y_squared_objective);
    let summary: Vec<String> =
        PROFILES.iter().zip(&values).map(|(profile, value)| format!("{} {:.3}", profile.name, value)).collect();
    search::to_sequence(&matrix, &order).text(&[
        format!(
            "a dac10 order that holds every profile but y squared under {} LSB and fails y squared, for the tests",
            HOLD
        ),
        format!(
            "written by write_y_squared_case in the sequence tests, annealing to the largest y squared \
             with seed {} and {} trials",
            seed, trials
        ),
        rerun("write_y_squared_case"),
        format!("INL in LSB: {}", summary.join(", ")),
    ])
}

fn read_case(name: &str) -> String {
    std::fs::read_to_string(root().join(case(name))).unwrap_or_else(|e| panic!("{}: {}", name, e))
}

#[test]
#[ignore]
fn write_raster_cases() {
    for (name, text) in raster_cases() {
        std::fs::write(root().join(case(name)), text).unwrap();
    }
}

#[test]
#[ignore]
fn write_y_squared_case() {
    std::fs::write(root().join(case("y_squared.sequence")), y_squared_case()).unwrap();
}

#[test]
fn cases_are_what_their_generators_write() {
    for (name, text) in raster_cases() {
        assert_eq!(read_case(name), text, "{} differs from its generator", name);
    }
    assert_eq!(read_case("y_squared.sequence"), y_squared_case());
}

#[test]
fn raster_order_fails_on_y() {
    let output = codtile(&["sequence", "descriptions/dac10.toml", "--check", &case("raster.sequence")]);
    print!("{}", stdout(&output));
    assert_eq!(exit(&output), 1);
    let figures = printed(&output);

    // the architecture's raster figures: 0.17 (x), 1.28 (y), 0.70 and 0.64 (diagonals),
    // 0.13 (x squared), 0.64 (y squared), 0.34 (bowl)
    assert!(stdout(&output).contains("worst      1.280 LSB (y)\nsequence missed\n"));
    for (figure, architecture) in figures.iter().zip([0.17, 1.28, 0.70, 0.64, 0.13, 0.64, 0.34]) {
        assert!((figure - architecture).abs() <= 0.01, "{:?}", figures);
    }
}

#[test]
fn y_squared_case_fails_on_y_squared_only() {
    let output = codtile(&["sequence", "descriptions/dac10.toml", "--check", &case("y_squared.sequence")]);
    print!("{}", stdout(&output));
    assert_eq!(exit(&output), 1);
    let figures = printed(&output);
    for (index, figure) in figures.iter().enumerate() {
        if index == Y_SQUARED {
            assert!(*figure > LIMIT_LSB, "{:?}", figures);
        } else {
            assert!(*figure <= HOLD, "{:?}", figures);
        }
    }
    assert!(stdout(&output).contains("LSB (y squared)\nsequence missed\n"));
}

#[test]
fn worst_is_named_wherever_it_sits() {
    // the raster case is worst in y, the second profile, and the y squared case in the sixth
    let raster = codtile(&["sequence", "descriptions/dac10.toml", "--check", &case("raster.sequence")]);
    let squared = codtile(&["sequence", "descriptions/dac10.toml", "--check", &case("y_squared.sequence")]);
    let worst = |output: &Output| stdout(output).lines().find(|l| l.starts_with("worst")).unwrap().to_string();
    assert!(worst(&raster).ends_with("(y)"), "{}", worst(&raster));
    assert!(worst(&squared).ends_with("(y squared)"), "{}", worst(&squared));
}

#[test]
fn search_repeats_with_the_seed_and_writes_the_committed_sequence() {
    let dir = scratch("repeat");
    let first = dir.join("first.sequence");
    let second = dir.join("second.sequence");
    for out in [&first, &second] {
        let output = codtile(&["sequence", "descriptions/dac10.toml", "--out", out.to_str().unwrap()]);
        assert_eq!(exit(&output), 0, "{}", String::from_utf8_lossy(&output.stderr));
        assert!(printed(&output).iter().all(|&figure| figure <= LIMIT_LSB));
        assert!(stdout(&output).contains("sequence met\n"));
    }
    let text = std::fs::read_to_string(&first).unwrap();
    assert_eq!(text, std::fs::read_to_string(&second).unwrap());
    let header = "# written by `codtile sequence` from descriptions/dac10.toml\n# seed 1, 200000 trials\n";
    assert!(text.starts_with(header), "{}", text);
    assert_eq!(text, std::fs::read_to_string(root().join("descriptions/dac10.sequence")).unwrap());
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn committed_sequences_pass() {
    for (description, sequence) in [
        ("descriptions/dac10.toml", "descriptions/dac10.sequence"),
        ("tests/cases/descriptions/eight_bits.toml", "tests/cases/descriptions/eight_bits.sequence"),
    ] {
        let output = codtile(&["sequence", description, "--check", sequence]);
        print!("{}", stdout(&output));
        assert_eq!(exit(&output), 0, "{}", String::from_utf8_lossy(&output.stderr));
        assert!(printed(&output).iter().all(|&figure| figure <= LIMIT_LSB));
    }
}

#[test]
fn check_writes_nothing() {
    let dir = scratch("check");
    let out = dir.join("never.sequence");
    let output = codtile(&[
        "sequence",
        "descriptions/dac10.toml",
        "--check",
        "descriptions/dac10.sequence",
        "--out",
        out.to_str().unwrap(),
    ]);
    assert_eq!(exit(&output), 0);
    assert!(!out.exists());
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn missed_search_still_writes_its_sequence() {
    // one trial leaves the seed's shuffle, far past the limit
    let dir = scratch("missed");
    let out = dir.join("missed.sequence");
    let output = codtile(&[
        "sequence",
        "tests/cases/descriptions/one_trial.toml",
        "--out",
        out.to_str().unwrap(),
    ]);
    print!("{}", stdout(&output));
    assert_eq!(exit(&output), 1);
    assert!(stdout(&output).contains("sequence missed\n"));
    let text = std::fs::read_to_string(&out).unwrap();
    assert!(text.contains("# seed 1, 1 trials\n"));
    let description = description::read(&root().join("tests/cases/descriptions/one_trial.toml")).unwrap();
    Sequence::read_file(&out, &description).unwrap();
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn bad_inputs_stop_with_exit_2() {
    let dir = scratch("bad");
    let absent_folder = dir.join("absent").join("dac10.sequence");
    for (args, message) in [
        (vec!["tests/cases/descriptions/garbled.toml"], "TOML"),
        (vec!["tests/cases/descriptions/absent.toml"], "can't read"),
        (vec!["tests/cases/descriptions/garbled.toml", "--check", "descriptions/dac10.sequence"], "TOML"),
        (vec!["descriptions/dac10.toml", "--check", &case("absent.sequence")], "can't read the sequence"),
        (vec!["descriptions/dac10.toml", "--check", &case("garbled.sequence")], "not a slot number"),
        (vec!["descriptions/dac10.toml", "--check", &case("wrong_grid.sequence")], "a grid of 4 blocks"),
        (vec!["descriptions/dac10.toml", "--check", &case("twice.sequence")], "slot 4 0 is used twice"),
        (vec!["descriptions/dac10.toml", "--check", &case("binary_elsewhere.sequence")], "binary block at (4, 4)"),
        (vec!["descriptions/dac10.toml", "--check", &case("short.sequence")], "62 unary cells"),
        (vec!["descriptions/dac10.toml", "--out", absent_folder.to_str().unwrap()], "can't write"),
    ] {
        let mut command = vec!["sequence"];
        command.extend(args.iter().copied());
        let output = codtile(&command);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert_eq!(exit(&output), 2, "{:?}: {}", args, stderr);
        assert!(stderr.contains(message), "{:?}: {}", args, stderr);
        assert!(output.stdout.is_empty(), "{:?}", args);
    }
    assert!(!absent_folder.exists());
    std::fs::remove_dir_all(&dir).unwrap();
}
