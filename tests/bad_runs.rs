use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("busarc-bad-runs-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

// A stand-in ngspice that answers --version as ngspice 45 does and then fails
// every deck its own way, so that no simulation runs.
fn fake_ngspice(dir: &Path, fault: &str) -> PathBuf {
    let bin = dir.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let script = bin.join("ngspice");
    let text = format!("#!/bin/sh\nif [ \"$1\" = --version ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\n{fault}\n");
    std::fs::write(&script, text).unwrap();
    std::fs::set_permissions(&script, std::fs::Permissions::from_mode(0o755)).unwrap();
    bin
}

// An earlier run's library and report in the scratch build.
fn earlier_outputs(build: &Path) -> [PathBuf; 2] {
    let outputs = [build.join("lib/tt/busarc_tt.lib"), build.join("report/tt.md")];
    for path in &outputs {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, "earlier run").unwrap();
    }
    outputs
}

fn run(build: &Path, path_variable: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_busarc"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["run", "--cells", "sg13g2_dfrbp_1", "--corner", "tt", "-j", "2", "--build"])
        .arg(build)
        .env("PATH", path_variable)
        .env_remove("RUST_BACKTRACE")
        .output()
        .unwrap()
}

fn with_fake(bin: &Path) -> String {
    format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default())
}

// INPUT REFUSED, NOTHING LOST
#[test]
fn ngspice_missing_from_path_loses_nothing() {
    let dir = scratch("no-ngspice");
    let build = dir.join("build");
    let earlier = earlier_outputs(&build);
    let output = run(&build, "/nonexistent");
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    assert!(said.contains("ngspice is not on PATH"), "{said}");
    assert!(earlier.iter().all(|path| path.exists()), "{said}");
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn pdk_root_unset_is_named() {
    let dir = scratch("no-pdk");
    let output = Command::new(env!("CARGO_BIN_EXE_busarc"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["run", "--build"])
        .arg(dir.join("build"))
        .env_remove("PDK_ROOT")
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    assert!(said.contains("PDK_ROOT is not set"), "{said}");
    let _ = std::fs::remove_dir_all(&dir);
}

// RUNS THAT COULD NOT MEASURE
// Each fails the command, names the kept deck and log, and leaves no library.
fn failed_run(name: &str, fault: &str, reason: &str) {
    let dir = scratch(name);
    let build = dir.join("build");
    let earlier = earlier_outputs(&build);
    let output = run(&build, &with_fake(&fake_ngspice(&dir, fault)));
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    assert!(said.contains(reason), "{said}");
    let kept = said.split("deck kept as ").nth(1).and_then(|rest| rest.split_whitespace().next()).expect("a kept deck named");
    assert!(Path::new(kept).is_file(), "{kept}");
    assert!(Path::new(&kept.replace(".sp", ".log")).is_file(), "{kept}");
    // earlier library gone, earlier report replaced
    assert!(!earlier[0].exists(), "{said}");
    assert!(std::fs::read_to_string(&earlier[1]).unwrap().contains("could not be measured"), "{said}");

    // the report lists every run that could not measure, capacitances too
    let report = std::fs::read_to_string(build.join("report/tt.json")).expect("report written");
    assert!(!report.contains("null"));
    assert!(report.contains("capacitance RESET_B") && report.contains("output node capacitance"), "{report}");
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn ngspice_exit_status_fails_the_run() {
    failed_run("exit", "exit 1", "ngspice ended with exit status: 1");
}

#[test]
fn ngspice_ended_by_a_signal_fails_the_run() {
    failed_run("signal", "kill -SEGV $$", "ngspice ended with signal: 11");
}

#[test]
fn ngspice_error_line_fails_the_run() {
    failed_run("error", "echo 'Error: no such vector'; exit 0", "ngspice reported: Error: no such vector");
}
