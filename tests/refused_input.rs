mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const KIT_SPICE: &str = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
const DFRBP_PORTS: &str = ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS";

fn scratch(name: &str) -> PathBuf {
    common::scratch("refused", name)
}

// TEMPORARY KIT
// Returns the PDK_ROOT of a kit whose cell netlist file carries the edit.
fn edited_kit(dir: &Path, edit: impl Fn(&str) -> String) -> PathBuf {
    common::temporary_kit(dir, KIT_SPICE, |text| {
        let edited = edit(&text);
        assert_ne!(edited, text, "the edit must change {KIT_SPICE}");
        Some(edited)
    })
}

// A stand-in ngspice that fails every deck, so that nothing is simulated.
fn failing_ngspice(dir: &Path) -> String {
    common::path_with(&common::stand_in_ngspice(dir, "exit 1"))
}

fn busarc(words: &[&str], environment: &[(&str, &Path)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_busarc"));
    command
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(words)
        .env_remove("RUST_BACKTRACE");
    for (name, value) in environment {
        command.env(name, value);
    }
    command.output().unwrap()
}

fn said(output: &Output) -> String {
    format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    )
}

fn build_word(build: &Path) -> &str {
    build.to_str().unwrap()
}

// An earlier run's library and report in the build folder.
fn earlier_outputs(build: &Path) -> [PathBuf; 2] {
    let outputs = [
        build.join("lib/tt/busarc_tt.lib"),
        build.join("report/tt.md"),
    ];
    for path in &outputs {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, "earlier run").unwrap();
    }
    outputs
}

// REFUSED WIRE CHECKS
#[test]
fn refused_wire_checks_leave_no_build_folder() {
    let dir = scratch("no-wire-folder");
    let build = dir.join("build");
    let cases: [(&[&str], &[&str]); 6] = [
        (&["--scope", "nokit"], &["unknown scope 'nokit'"]),
        (&["--kit", "nokit"], &["kit 'nokit' is not supported"]),
        (
            &["--nets", "tests/cases/wires/shared_length.toml"],
            &[
                "shared_length.toml",
                "length 600 um is both a rule and a checked length",
            ],
        ),
        (
            &[
                "--nets",
                "tests/cases/wires/over_the_limit.toml",
                "--scope",
                "release",
            ],
            &["sg13g2_dfrbp_1/Metal1/2000um", "max_capacitance"],
        ),
        (
            &["--rule", "tests/cases/wires/unknown_model_rule.csv"],
            &["unknown_model_rule.csv", "pi5"],
        ),
        (
            &["--itf", "tests/cases/wires/no_such.itf"],
            &["no_such.itf"],
        ),
    ];
    for (words, expected) in cases {
        let mut all = vec!["wires", "check"];
        all.extend(words);
        refused_without_folder(&all, expected, &build);
    }
}

fn refused_without_folder(words: &[&str], expected: &[&str], build: &Path) {
    let mut all = words.to_vec();
    all.extend(["--build", build_word(build)]);
    let output = busarc(&all, &[]);
    let text = said(&output);
    assert!(!output.status.success(), "{words:?} passed: {text}");
    for word in expected {
        assert!(text.contains(word), "{words:?}: {word} not in {text}");
    }
    assert!(
        !build.exists(),
        "{words:?} left {} behind: {text}",
        build.display()
    );
}

// REFUSED COMMANDS LEAVE NO BUILD FOLDER
#[test]
fn refused_commands_leave_no_build_folder() {
    let dir = scratch("no-folder");
    let build = dir.join("build");
    let cases: [(&[&str], &[&str]); 12] = [
        (
            &["run", "--kit", "nokit"],
            &["kit 'nokit' is not supported"],
        ),
        (
            &["run", "--cells", "nocell"],
            &["cells/sg13g2.toml", "cell nocell is not in the cell table"],
        ),
        (
            &["run", "--cells", "sg13g2_dfrbp_1,nocell"],
            &["cell nocell is not in the cell table"],
        ),
        (
            &["run", "--cells=sg13g2_dfrbp_1,"],
            &["empty name in the list"],
        ),
        (
            &["run", "--cells", "sg13g2_dfrbp_1, ,sg13g2_dlhq_1"],
            &["empty name in the list"],
        ),
        (
            &["run", "--cells", "sg13g2_dfrbp_1,sg13g2_dfrbp_1 "],
            &["cell sg13g2_dfrbp_1 is named twice"],
        ),
        (&["run", "--corner", "nokit"], &["unknown corner 'nokit'"]),
        (
            &[
                "run",
                "--cell-table",
                "tests/cases/cells/repeated_family.toml",
            ],
            &["repeated_family.toml", "family clk is given twice"],
        ),
        (
            &["characterise", "--cells", "nocell"],
            &["cell nocell is not in the cell table"],
        ),
        (
            &["netlists", "--cells", "nocell"],
            &["cell nocell is not in the cell table"],
        ),
        (
            &["netlists", "--kit", "nokit"],
            &["kit 'nokit' is not supported"],
        ),
        (
            &["drive", "--corners", "tt,nokit"],
            &["unknown corner 'nokit'"],
        ),
    ];
    for (words, expected) in cases {
        refused_without_folder(words, expected, &build);
    }

    for words in [
        &["drive", "--corners", "tt,tt"][..],
        &["drive", "--corners", "tt"],
        &["drive", "--cell", "nocell"],
        &["drive", "--arc", "CLKQ"],
        &["drive", "--edge", "up"],
        &["drive", "--kit", "nokit"],
        &["characterise", "--kit", "nokit"],
    ] {
        let mut all = words.to_vec();
        all.extend(["--build", build_word(&build)]);
        let output = busarc(&all, &[]);
        assert!(!output.status.success(), "{words:?}: {}", said(&output));
        assert!(!build.exists(), "{words:?} left {} behind", build.display());
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn pdk_root_unset_leaves_no_build_folder() {
    let dir = scratch("no-pdk");
    let build = dir.join("build");
    let output = Command::new(env!("CARGO_BIN_EXE_busarc"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["run", "--build", build_word(&build)])
        .env_remove("PDK_ROOT")
        .output()
        .unwrap();
    assert!(
        said(&output).contains("PDK_ROOT is not set"),
        "{}",
        said(&output)
    );
    assert!(!build.exists());
    let _ = std::fs::remove_dir_all(&dir);
}

// NEAREST VALID COMMANDS GET PAST THE CHECK
#[test]
fn spaces_around_cell_names_are_trimmed() {
    let dir = scratch("trimmed");
    let build = dir.join("build");
    let output = busarc(
        &[
            "netlists",
            "--cells",
            " sg13g2_dfrbp_1 , sg13g2_dlhq_1",
            "--build",
            build_word(&build),
        ],
        &[],
    );
    assert!(output.status.success(), "{}", said(&output));
    for cell in ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"] {
        assert!(
            build.join(format!("netlists/{cell}.sp")).is_file(),
            "{cell}"
        );
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn valid_run_and_drive_take_the_build_folder() {
    let dir = scratch("valid");
    let build = dir.join("build");

    // without ngspice the run stops after the netlists, inside the build folder
    let output = busarc(
        &[
            "run",
            "--cells",
            "sg13g2_dfrbp_1",
            "--build",
            build_word(&build),
        ],
        &[("PATH", Path::new("/nonexistent"))],
    );
    assert!(
        said(&output).contains("ngspice is not on PATH"),
        "{}",
        said(&output)
    );
    assert!(
        build.join("busarc.lock").is_file() && build.join("netlists/sg13g2_dfrbp_1.sp").is_file()
    );

    // drive reads the reports, then misses the netlist of a fresh build folder
    let reports = common::drive_reports(&dir);
    let fresh = dir.join("fresh");
    let output = busarc(
        &[
            "drive",
            "--corners",
            "tt, ss",
            "--reports",
            reports.to_str().unwrap(),
            "--build",
            build_word(&fresh),
        ],
        &[],
    );
    assert!(
        said(&output).contains("run `busarc netlists` first"),
        "{}",
        said(&output)
    );
    assert!(fresh.join("busarc.lock").is_file());
    let _ = std::fs::remove_dir_all(&dir);
}

// PORTS OF THE KIT'S SUBCIRCUIT
#[test]
fn kit_subcircuit_with_other_ports_is_refused_before_the_lock() {
    for (tag, ports, words) in [
        (
            "extra",
            ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B SCAN VDD VSS",
            &["port SCAN is not a pin of the cell"][..],
        ),
        (
            "dropped",
            ".subckt sg13g2_dfrbp_1 Q Q_N CLK D VDD VSS",
            &["port RESET_B is missing"],
        ),
        (
            "twice",
            ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B D VDD VSS",
            &["port D is given twice"],
        ),
    ] {
        let dir = scratch(&format!("kit-{tag}"));
        let pdk_root = edited_kit(&dir, |text| text.replacen(DFRBP_PORTS, ports, 1));
        let build = dir.join("build");
        for command in ["run", "netlists"] {
            let output = busarc(
                &[
                    command,
                    "--cells",
                    "sg13g2_dfrbp_1",
                    "--build",
                    build_word(&build),
                ],
                &[("PDK_ROOT", &pdk_root)],
            );
            let text = said(&output);
            assert!(!output.status.success(), "{tag} {command}: {text}");
            for word in [
                &[
                    "cell sg13g2_dfrbp_1",
                    "sg13g2_stdcell.spice",
                    "cells/sg13g2.toml",
                ][..],
                words,
            ]
            .concat()
            {
                assert!(text.contains(word), "{tag} {command}: {word} not in {text}");
            }
            assert!(!build.exists(), "{tag} {command}");
        }
        let _ = std::fs::remove_dir_all(&dir);
    }
}

#[test]
fn kit_ports_in_another_order_pass() {
    let dir = scratch("kit-order");
    let pdk_root = edited_kit(&dir, |text| {
        text.replacen(
            DFRBP_PORTS,
            ".subckt sg13g2_dfrbp_1 VSS VDD RESET_B D CLK Q_N Q",
            1,
        )
    });
    let build = dir.join("build");
    let output = busarc(
        &[
            "netlists",
            "--cells",
            "sg13g2_dfrbp_1",
            "--build",
            build_word(&build),
        ],
        &[("PDK_ROOT", &pdk_root)],
    );
    assert!(output.status.success(), "{}", said(&output));
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn cell_missing_from_the_kit_is_refused_before_the_lock() {
    let dir = scratch("kit-no-cell");
    let pdk_root = edited_kit(&dir, |text| text.replace("sg13g2_dlhq_1", "nokit_dlhq_1"));
    let build = dir.join("build");
    let output = busarc(
        &[
            "netlists",
            "--cells",
            "sg13g2_dfrbp_1,sg13g2_dlhq_1",
            "--build",
            build_word(&build),
        ],
        &[("PDK_ROOT", &pdk_root)],
    );
    let text = said(&output);
    assert!(
        text.contains("no subcircuit sg13g2_dlhq_1") && text.contains("sg13g2_stdcell.spice"),
        "{text}"
    );
    assert!(!build.exists());
    let output = busarc(
        &[
            "netlists",
            "--cells",
            "sg13g2_dfrbp_1",
            "--build",
            build_word(&build),
        ],
        &[("PDK_ROOT", &pdk_root)],
    );
    assert!(output.status.success(), "{}", said(&output));
    let _ = std::fs::remove_dir_all(&dir);
}

// PORTS OF AN EDITED NETLIST IN THE BUILD FOLDER
fn cut_netlist(dir: &Path) -> PathBuf {
    let build = dir.join("build");
    let output = busarc(
        &[
            "netlists",
            "--cells",
            "sg13g2_dfrbp_1",
            "--build",
            build_word(&build),
        ],
        &[],
    );
    assert!(output.status.success(), "{}", said(&output));
    build
}

fn drop_reset(build: &Path) -> PathBuf {
    let netlist = build.join("netlists/sg13g2_dfrbp_1.sp");
    let text = std::fs::read_to_string(&netlist).unwrap();
    let edited = text.replacen(DFRBP_PORTS, ".subckt sg13g2_dfrbp_1 Q Q_N CLK D VDD VSS", 1);
    assert_ne!(edited, text);
    std::fs::write(&netlist, edited).unwrap();
    netlist
}

// characterise on the netlist that cut_netlist wrote, with the stand-in on PATH
fn characterise_cut(build: &Path, path: &str) -> Output {
    busarc(
        &[
            "characterise",
            "--cells",
            "sg13g2_dfrbp_1",
            "-j",
            "2",
            "--build",
            build_word(build),
        ],
        &[("PATH", Path::new(path))],
    )
}

#[test]
fn edited_netlist_is_refused_before_any_deck() {
    let dir = scratch("netlist-dropped");
    let build = cut_netlist(&dir);
    let netlist = drop_reset(&build);
    let earlier = earlier_outputs(&build);
    let path = failing_ngspice(&dir);
    let output = characterise_cut(&build, &path);
    let text = said(&output);
    assert_eq!(output.status.code(), Some(1), "{text}");
    for word in [
        "cell sg13g2_dfrbp_1",
        &netlist.display().to_string(),
        "cut from sg13g2_stdcell.spice",
        "cells/sg13g2.toml",
        "port RESET_B is missing",
    ] {
        assert!(text.contains(word), "{word} not in {text}");
    }
    assert!(!text.contains("could not be measured"), "{text}");
    assert!(
        earlier
            .iter()
            .all(|path| std::fs::read_to_string(path).unwrap() == "earlier run"),
        "{text}"
    );
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn unedited_netlist_reaches_the_decks() {
    let dir = scratch("netlist-kept");
    let build = cut_netlist(&dir);
    let path = failing_ngspice(&dir);
    let output = characterise_cut(&build, &path);
    let text = said(&output);
    assert!(
        text.contains("could not be measured") && !text.contains("does not match its pins"),
        "{text}"
    );
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn drive_refuses_an_edited_netlist_before_its_runs() {
    let dir = scratch("drive-ports");
    let build = cut_netlist(&dir);
    let reports = common::drive_reports(&dir);
    let path = failing_ngspice(&dir);
    let words = [
        "drive",
        "--reports",
        reports.to_str().unwrap(),
        "--build",
        build_word(&build),
    ];

    let output = busarc(&words, &[("PATH", Path::new(&path))]);
    assert!(
        said(&output).contains("drive run at tt gave no current"),
        "{}",
        said(&output)
    );

    drop_reset(&build);
    let output = busarc(&words, &[("PATH", Path::new(&path))]);
    let text = said(&output);
    assert!(
        text.contains("port RESET_B is missing") && text.contains("cut from sg13g2_stdcell.spice"),
        "{text}"
    );
    assert!(!text.contains("gave no current"), "{text}");
    let _ = std::fs::remove_dir_all(&dir);
}

// PENDING ROWS
#[test]
fn pending_rows_are_checked_before_the_report_is_read() {
    for (case, word) in [
        (
            "duplicate",
            "duplicate:3: sg13g2_dfrbp_2/ss/CLK->Q repeats the key of line 1",
        ),
        (
            "prefix",
            "prefix:2: cq:sg13g2_dfrbp_1/tt/CLK->Q/rise: unknown prefix cq:",
        ),
        ("arc", "arc:2: sg13g2_dfrbp_1/tt/CLK->QN"),
    ] {
        let pending = format!("tests/cases/pending/{case}");
        let output = busarc(
            &[
                "pending",
                "--report",
                "build/report/nokit.json",
                "--pending",
                &pending,
            ],
            &[],
        );
        assert!(said(&output).contains(word), "{case}: {}", said(&output));
    }
    let output = busarc(
        &[
            "pending",
            "--report",
            "build/report/nokit.json",
            "--pending",
            "signoff/pending",
        ],
        &[],
    );
    assert!(
        said(&output).contains("reading build/report/nokit.json"),
        "{}",
        said(&output)
    );

    let output = busarc(
        &[
            "pending",
            "--report",
            "build/report/nokit.json",
            "--pending",
            "signoff/pending",
            "--cell-table",
            "tests/cases/cells/repeated_pin.toml",
        ],
        &[],
    );
    assert!(
        said(&output).contains("pin D is given twice"),
        "{}",
        said(&output)
    );
}

#[test]
fn paths_checks_the_pending_rows_and_corner_before_mapping() {
    let dir = scratch("paths-pending");
    let out = dir.join("paths");
    let words = |pending: &'static str, corner: &'static str| {
        [
            "paths",
            "--lib",
            "tests/cases/paths_small.lib",
            "--design",
            "full",
            "--yosys",
            "nokit-yosys",
            "--pending",
            pending,
            "--corner",
            corner,
        ]
    };
    for (pending, corner, word) in [
        (
            "tests/cases/pending/arc",
            "tt",
            "arc:2: sg13g2_dfrbp_1/tt/CLK->QN",
        ),
        ("signoff/pending", "nokit", "unknown corner 'nokit'"),
        ("signoff/pending", "tt", "holds no sg13g2_dlhq_1"),
    ] {
        let mut all = words(pending, corner).to_vec();
        all.extend(["--out", out.to_str().unwrap()]);
        let output = busarc(&all, &[]);
        assert!(
            !output.status.success() && said(&output).contains(word),
            "{pending} {corner}: {}",
            said(&output)
        );
    }
    assert!(!out.exists());
    let _ = std::fs::remove_dir_all(&dir);
}
