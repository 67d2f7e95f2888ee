use busarc::paths::{self, Options};
use std::path::{Path, PathBuf};

fn scratch(name: &str) -> PathBuf {
    std::env::temp_dir().join(format!("busarc-paths-{}-{name}", std::process::id()))
}

fn options(liberty: impl AsRef<Path>, design: &str, name: &str) -> Options {
    Options {
        liberty: liberty.as_ref().to_path_buf(),
        design: design.to_string(),
        out: scratch(name),
        cases: "tests/cases/paths.toml".into(),
        synth_script: "synth/map.tcl".into(),
        sta_script: "sta/paths.tcl".into(),
        yosys: "yosys".into(),
        sta: "sta".into(),
        listed: Vec::new(),
    }
}

fn run(options: &Options) -> anyhow::Result<paths::Outcome> {
    let result = paths::run(options);
    let _ = std::fs::remove_dir_all(&options.out);
    result
}

fn error_text(options: &Options) -> String {
    format!("{:#}", run(options).expect_err("the step must fail"))
}

// The table values at 75 ps and 11.9 fF rising, 12.3 fF falling, worked out
// from the four table corners in tests/cases/paths_small.lib.
#[test]
fn small_library_matches_the_hand_lookup() {
    let outcome = run(&options("tests/cases/paths_small.lib", "shift", "small")).unwrap();
    assert_eq!(outcome.cells.get("sg13g2_dfrbp_1"), Some(&4));
    assert_eq!(outcome.cells.len(), 1);

    let [rise, fall] = outcome.comparisons.as_slice() else {
        panic!("two comparisons")
    };
    assert!(rise.rising && !fall.rising);
    assert!((rise.lookup - 174.47578125e-12).abs() < 1e-18);
    assert!((fall.lookup - 153.333125e-12).abs() < 1e-18);
    for comparison in [rise, fall] {
        assert!(comparison.difference().abs() <= paths::ARRIVAL_TOLERANCE);
        assert_eq!(comparison.cell, "sg13g2_dfrbp_1");
    }
}

#[test]
fn sample_library_maps_the_shift_register() {
    let outcome = run(&options("doc/samples/busarc_tt.lib", "shift", "sample")).unwrap();
    assert_eq!(outcome.comparisons.len(), 2);
}

#[test]
fn missing_cell_is_named_before_mapping() {
    let message = error_text(&options("tests/cases/paths_small.lib", "full", "full"));
    assert!(
        message.contains("holds no sg13g2_dlhq_1, which design full needs"),
        "{message}"
    );
}

#[test]
fn listed_cell_leaves_the_design_unmapped() {
    let mut listed = options("tests/cases/paths_small.lib", "full", "listed");
    listed.listed = vec!["sg13g2_slgcp_1".into(), "sg13g2_dfrbp_2".into()];
    let message = error_text(&listed);
    assert!(message.contains("holds no sg13g2_"), "{message}");

    listed.listed = [
        "sg13g2_slgcp_1",
        "sg13g2_sdfrbpq_1",
        "sg13g2_dlhq_1",
        "sg13g2_dllrq_1",
    ]
    .map(String::from)
    .to_vec();
    let outcome = run(&listed).unwrap();
    assert!(outcome.comparisons.is_empty());
    assert!(outcome.left_out.contains(&"sg13g2_slgcp_1".to_string()));
}

#[test]
fn expected_count_mismatch_fails() {
    let mut options = options("tests/cases/paths_small.lib", "shift", "counts");
    options.cases = "tests/cases/paths_wrong_counts.toml".into();
    let message = error_text(&options);
    assert!(
        message.contains("sg13g2_dfrbp_1 mapped 4, expected 3"),
        "{message}"
    );
}

#[test]
fn sta_warning_fails() {
    let text = std::fs::read_to_string("tests/cases/paths_small.lib").unwrap();
    let last = text.rfind("cell_fall (delay_3x3)").unwrap();
    let broken = format!(
        "{}cell_fall (delay_9x9){}",
        &text[..last],
        &text[last + "cell_fall (delay_3x3)".len()..]
    );
    let directory = scratch("broken-library");
    std::fs::create_dir_all(&directory).unwrap();
    let liberty = directory.join("paths_broken.lib");
    std::fs::write(&liberty, broken).unwrap();

    let message = error_text(&options(&liberty, "shift", "broken"));
    std::fs::remove_dir_all(&directory).unwrap();
    assert!(message.contains("sta printed"), "{message}");
    assert!(message.contains("delay_9x9 not found"), "{message}");
}

#[test]
fn missing_tools_fail() {
    let mut options = options("tests/cases/paths_small.lib", "shift", "tools");
    options.yosys = "nokit-yosys".into();
    let message = error_text(&options);
    assert!(
        message.contains("yosys is missing: \"nokit-yosys\" is not on PATH"),
        "{message}"
    );

    options.yosys = "yosys".into();
    options.sta = "nokit-sta".into();
    let message = error_text(&options);
    assert!(
        message.contains("sta is missing: \"nokit-sta\" is not on PATH"),
        "{message}"
    );
}

#[test]
fn missing_inputs_fail() {
    let message = error_text(&options("build/lib/tt/nokit_tt.lib", "shift", "nolib"));
    assert!(
        message.contains("cannot read library build/lib/tt/nokit_tt.lib"),
        "{message}"
    );

    let message = error_text(&options("tests/cases/paths_small.lib", "ring", "nodesign"));
    assert!(
        message.contains("no design ring in tests/cases/paths.toml; it holds full, shift"),
        "{message}"
    );

    let mut no_script = options("tests/cases/paths_small.lib", "shift", "noscript");
    no_script.synth_script = "synth/nokit.tcl".into();
    let message = error_text(&no_script);
    assert!(message.contains("yosys failed"), "{message}");
}
