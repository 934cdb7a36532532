use gds21::{GdsElement, GdsLibrary};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn good() -> String {
    root().join("tests/cases/descriptions/good.toml").display().to_string()
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("codtile-order-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn codtile(args: &[&str], folder: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_codtile"))
        .args(args)
        .current_dir(folder)
        .output()
        .unwrap()
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).to_string()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

/// Builds good.toml into a scratch folder and returns the folder and the sources GDS.
fn built(name: &str) -> (PathBuf, PathBuf) {
    let dir = scratch(name);
    let out = dir.join("build");
    let result = codtile(&["build", &good(), "--out", out.to_str().unwrap()], &dir);
    assert!(result.status.success(), "{}", stderr(&result));
    let gds = out.join("gds/dac10_sources.gds");
    (dir, gds)
}

fn check(gds: &Path) -> Output {
    check_with(Path::new(&good()), gds)
}

fn check_with(description: &Path, gds: &Path) -> Output {
    codtile(
        &[
            "check-order",
            description.to_str().unwrap(),
            "--gds",
            gds.to_str().unwrap(),
        ],
        root(),
    )
}

#[test]
fn built_matrix_passes() {
    let (dir, gds) = built("pass");
    let output = check(&gds);
    assert_eq!(output.status.code(), Some(0), "{}{}", stdout(&output), stderr(&output));
    assert_eq!(
        stdout(&output),
        "67 tails, 1023 units, all in their slots\norder pass\n"
    );

    // the default path is read from the working folder
    let output = codtile(&["check-order", &good()], &dir);
    assert_eq!(output.status.code(), Some(0), "{}{}", stdout(&output), stderr(&output));
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn swapped_labels_fail_with_exit_one() {
    let (dir, gds) = built("swap");
    let mut library = GdsLibrary::load(&gds).unwrap();
    let top = library.structs.iter_mut().find(|s| s.name == "dac10_sources").unwrap();
    for element in &mut top.elems {
        if let GdsElement::GdsTextElem(text) = element {
            text.string = match text.string.as_str() {
                "TU0" => "TU1".to_string(),
                "TU1" => "TU0".to_string(),
                other => other.to_string(),
            };
        }
    }
    let swapped = dir.join("swapped.gds");
    library.save(&swapped).unwrap();

    let output = check(&swapped);
    let text = stdout(&output);
    assert_eq!(output.status.code(), Some(1), "{}{}", text, stderr(&output));
    let sequence = std::fs::read_to_string(root().join("descriptions/dac10.sequence")).unwrap();
    let slot = |name: &str| {
        let line = sequence
            .lines()
            .find(|l| l.split_whitespace().next() == Some(name))
            .unwrap();
        line.split_whitespace().skip(1).collect::<Vec<_>>().join(" ")
    };
    let (first, second) = (slot("T0"), slot("T1"));
    assert_eq!(
        text,
        format!(
            "TU0  reaches 16 units of slot {}, the sequence puts it at {}\n\
             TU1  reaches 16 units of slot {}, the sequence puts it at {}\n\
             67 tails, 1023 units, 2 tails wrong\n\
             order FAIL\n",
            second, first, first, second
        )
    );
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn missing_or_garbled_inputs_exit_two() {
    let dir = scratch("missing");
    let output = codtile(&["check-order", &good()], &dir);
    assert_eq!(output.status.code(), Some(2));
    assert!(
        stderr(&output).contains("build/gds/dac10_sources.gds"),
        "{}",
        stderr(&output)
    );
    assert!(stdout(&output).is_empty());

    let garbled = root().join("tests/cases/rings/garbled_stream.txt");
    let output = check(&garbled);
    assert_eq!(output.status.code(), Some(2));
    assert!(
        stderr(&output).contains("not a readable GDS stream"),
        "{}",
        stderr(&output)
    );
    assert!(stdout(&output).is_empty());

    let description = root().join("tests/cases/order/garbled_sequence.toml");
    let output = check_with(&description, &garbled);
    assert_eq!(output.status.code(), Some(2));
    assert!(
        stderr(&output).contains("garbled.sequence: line 5"),
        "{}",
        stderr(&output)
    );

    let description = root().join("tests/cases/descriptions/no_sequence.toml");
    let output = check_with(&description, &garbled);
    assert_eq!(output.status.code(), Some(2));
    assert!(
        stderr(&output).contains("can't read the sequence"),
        "{}",
        stderr(&output)
    );

    let description = root().join("tests/cases/descriptions/garbled.toml");
    let output = codtile(&["check-order", description.to_str().unwrap()], &dir);
    assert_eq!(output.status.code(), Some(2));
    assert!(stderr(&output).contains("garbled.toml"), "{}", stderr(&output));
    std::fs::remove_dir_all(&dir).unwrap();
}
