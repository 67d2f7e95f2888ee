mod common;

use std::collections::BTreeMap;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn scratch(name: &str) -> PathBuf {
    common::scratch("bad-runs", name)
}

// An earlier run's library and report in the scratch build.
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

// Every output of an earlier run, each with its own bytes.
fn earlier_run(build: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut outputs = BTreeMap::new();
    for path in [
        "lib/tt/busarc_tt.lib",
        "fit/tt/sg13g2_dfrbp_1.json",
        "prove/tt/errors.csv",
        "report/tt.json",
        "report/tt.md",
    ] {
        let path = build.join(path);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, format!("earlier {}", path.display())).unwrap();
        outputs.insert(path.clone(), std::fs::read(&path).unwrap());
    }
    outputs
}

// Files under the output folders and the staging folder, partial copies included.
fn output_files(build: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    let mut folders: Vec<PathBuf> = ["lib", "fit", "prove", "report", "staging"]
        .iter()
        .map(|name| build.join(name))
        .collect();
    while let Some(folder) = folders.pop() {
        let Ok(entries) = std::fs::read_dir(&folder) else {
            continue;
        };
        for entry in entries {
            let path = entry.unwrap().path();
            if path.is_dir() {
                folders.push(path);
            } else {
                found.push(path);
            }
        }
    }
    found.sort();
    found
}

fn busarc_run(build: &Path, path_variable: &str) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_busarc"));
    command
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(common::SAMPLE_RUN)
        .arg(build)
        .env("PATH", path_variable)
        .env_remove("RUST_BACKTRACE");
    command
}

fn run(build: &Path, path_variable: &str) -> Output {
    busarc_run(build, path_variable).output().unwrap()
}

// A file size limit cuts a write short as a full disk does, without root or a
// mount. SIGXFSZ is ignored, so the write fails with EFBIG instead of ending
// busarc, and the limit and the ignored signal pass on to ngspice.
fn limited(command: &mut Command, bytes: u64) -> &mut Command {
    unsafe {
        command.pre_exec(move || {
            libc::signal(libc::SIGXFSZ, libc::SIG_IGN);
            let limit = libc::rlimit {
                rlim_cur: bytes,
                rlim_max: bytes,
            };
            if libc::setrlimit(libc::RLIMIT_FSIZE, &limit) != 0 {
                return Err(std::io::Error::last_os_error());
            }
            Ok(())
        });
    }
    command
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

    // a library staged by a killed run must not come in with this one
    let left = build.join("staging/tt/new/lib/tt/busarc_tt.lib");
    std::fs::create_dir_all(left.parent().unwrap()).unwrap();
    std::fs::write(&left, "staged by a killed run").unwrap();

    let output = run(
        &build,
        &common::path_with(&common::stand_in_ngspice(&dir, fault)),
    );
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    assert!(said.contains(reason), "{said}");
    let kept = said
        .split("deck kept as ")
        .nth(1)
        .and_then(|rest| rest.split_whitespace().next())
        .expect("a kept deck named");
    assert!(Path::new(kept).is_file(), "{kept}");
    assert!(Path::new(&kept.replace(".sp", ".log")).is_file(), "{kept}");
    // earlier library gone, earlier report replaced
    assert!(!earlier[0].exists(), "{said}");
    assert!(
        std::fs::read_to_string(&earlier[1])
            .unwrap()
            .contains("could not be measured"),
        "{said}"
    );
    assert!(
        said.contains("left by a run that was killed") && !build.join("staging").exists(),
        "{said}"
    );

    // the report lists every run that could not measure, capacitances too
    let report = std::fs::read_to_string(build.join("report/tt.json")).expect("report written");
    assert!(!report.contains("null"));
    assert!(
        report.contains("capacitance RESET_B") && report.contains("output node capacitance"),
        "{report}"
    );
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
    failed_run(
        "error",
        "echo 'Error: no such vector'; exit 0",
        "ngspice reported: Error: no such vector",
    );
}

#[test]
fn ngspice_error_on_stderr_fails_the_run() {
    failed_run(
        "stderr",
        "echo 'Error: no such vector' >&2; exit 0",
        "ngspice reported: Error: no such vector",
    );
}

// WRITES THAT FAIL
// The stand-in puts a file where the staged report folder goes, as a disk
// that fills once the decks are done would.
#[test]
fn staged_write_that_fails_keeps_every_earlier_output() {
    let dir = scratch("staged");
    let build = dir.join("build");
    let earlier = earlier_run(&build);
    let fault =
        "mkdir -p ../../staging/tt/new && echo 'in the way' > ../../staging/tt/new/report; exit 1";
    let output = run(
        &build,
        &common::path_with(&common::stand_in_ngspice(&dir, fault)),
    );
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    let blocked = build.join("staging/tt/new/report").display().to_string();
    assert!(
        said.contains(&blocked) && said.contains("earlier ones are kept"),
        "{said}"
    );
    for (path, bytes) in &earlier {
        assert_eq!(
            &std::fs::read(path).unwrap(),
            bytes,
            "{} changed: {said}",
            path.display()
        );
    }
    assert_eq!(
        output_files(&build),
        earlier.keys().cloned().collect::<Vec<_>>(),
        "{said}"
    );
    assert!(!build.join("staging").exists(), "{said}");
    let _ = std::fs::remove_dir_all(&dir);
}

// The stand-in prints every measure that the deck asks for and then puts a
// folder where busarc writes the deck log.
#[test]
fn deck_log_that_cannot_be_written_is_a_write_failure() {
    let dir = scratch("log");
    let build = dir.join("build");
    let earlier = earlier_run(&build);
    let fault = "awk '$1 == \"meas\" { print $3 \" = 1e-10\" }' deck.sp; mkdir -p deck.log; exit 0";
    let output = run(
        &build,
        &common::path_with(&common::stand_in_ngspice(&dir, fault)),
    );
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    let log = build.join("run/w0/deck.log").display().to_string();
    assert!(
        said.contains(&format!("cannot write the deck log {log}")),
        "{said}"
    );
    assert!(!said.contains("not printed"), "{said}");

    // the run could not measure, so its report replaces the earlier set
    assert!(
        std::fs::read_to_string(build.join("report/tt.md"))
            .unwrap()
            .contains("could not be measured"),
        "{said}"
    );
    assert!(
        !build.join("lib/tt/busarc_tt.lib").exists() && !build.join("staging").exists(),
        "{said}"
    );
    assert_ne!(
        std::fs::read(build.join("report/tt.json")).unwrap(),
        earlier[&build.join("report/tt.json")]
    );
    let _ = std::fs::remove_dir_all(&dir);
}

// The netlist is some 4 kB.
#[test]
fn write_cut_short_leaves_no_partial_file() {
    let dir = scratch("cut-short");
    let build = dir.join("build");
    let netlists = || {
        let mut command = Command::new(env!("CARGO_BIN_EXE_busarc"));
        command
            .current_dir(env!("CARGO_MANIFEST_DIR"))
            .args(["netlists", "--build"])
            .arg(&build)
            .env_remove("RUST_BACKTRACE");
        command
    };
    let output = limited(&mut netlists(), 2048).output().unwrap();
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    let partial = build.join("netlists/sg13g2_dfrbp_1.sp.partial");
    assert!(
        said.contains(&partial.display().to_string()) && said.contains("File too large"),
        "{said}"
    );
    assert!(
        !partial.exists() && !build.join("netlists/sg13g2_dfrbp_1.sp").exists(),
        "{said}"
    );

    let output = limited(&mut netlists(), 8192).output().unwrap();
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(build.join("netlists/sg13g2_dfrbp_1.sp").is_file());
    let _ = std::fs::remove_dir_all(&dir);
}

// 200 kB of output and then every measure, as ngspice prints its measures last,
// against a limit of 100 kB that the netlist and every deck stay under.
#[test]
fn deck_log_cut_short_is_a_write_failure() {
    let dir = scratch("log-cut-short");
    let build = dir.join("build");
    let earlier = earlier_outputs(&build);
    let fault = "yes 'stand-in output' | head -c 200000; awk '$1 == \"meas\" { print $3 \" = 1e-10\" }' deck.sp; exit 0";
    let output = limited(
        &mut busarc_run(
            &build,
            &common::path_with(&common::stand_in_ngspice(&dir, fault)),
        ),
        100_000,
    )
    .output()
    .unwrap();
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    let log = build.join("run/w0/deck.log").display().to_string();
    assert!(
        said.contains(&format!("cannot write the deck log {log}: File too large")),
        "{said}"
    );
    assert!(!said.contains("not printed"), "{said}");
    assert!(
        !earlier[0].exists()
            && std::fs::read_to_string(&earlier[1])
                .unwrap()
                .contains("could not be measured"),
        "{said}"
    );
    assert!(
        output_files(&build)
            .iter()
            .all(|path| !path.to_string_lossy().ends_with(".partial")),
        "{said}"
    );
    let _ = std::fs::remove_dir_all(&dir);
}
