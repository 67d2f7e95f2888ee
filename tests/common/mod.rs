#![allow(dead_code)] // each test file takes what it needs

use std::os::unix::fs::{symlink, PermissionsExt};
use std::path::{Path, PathBuf};

pub const KIT: &str = "ihp-sg13g2";

// sample cell at tt, followed by the build folder
pub const SAMPLE_RUN: [&str; 8] = [
    "run",
    "--cells",
    "sg13g2_dfrbp_1",
    "--corner",
    "tt",
    "-j",
    "2",
    "--build",
];

pub fn pdk_root() -> PathBuf {
    PathBuf::from(
        std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit root for these tests"),
    )
}

pub fn scratch(group: &str, name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("busarc-{group}-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

// TEMPORARY KIT
// A copy of the kit under DIR/pdk made of symlinks, with `file` as an edited
// real copy, or left out where the edit gives no text. Returns its PDK_ROOT.
pub fn temporary_kit(dir: &Path, file: &str, edit: impl Fn(String) -> Option<String>) -> PathBuf {
    let root = dir.join("pdk");
    let mut from = pdk_root().join(KIT);
    let mut into = root.join(KIT);
    std::fs::create_dir_all(&into).unwrap();
    let parts: Vec<&str> = file.split('/').collect();
    for (depth, part) in parts.iter().enumerate() {
        for entry in std::fs::read_dir(&from).unwrap() {
            let entry = entry.unwrap();
            if entry.file_name() != *part {
                symlink(entry.path(), into.join(entry.file_name())).unwrap();
            }
        }
        from.push(part);
        into.push(part);
        if depth + 1 < parts.len() {
            std::fs::create_dir_all(&into).unwrap();
        }
    }
    if let Some(text) = edit(std::fs::read_to_string(&from).unwrap()) {
        std::fs::write(&into, text).unwrap();
    }
    root
}

// STAND-IN NGSPICE
// A script that answers --version as ngspice 45 does and runs `body` for each
// deck instead of a simulation. Returns its folder, to go first on PATH.
pub fn stand_in_ngspice(dir: &Path, body: &str) -> PathBuf {
    let bin = dir.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let script = bin.join("ngspice");
    let text = format!("#!/bin/sh\nif [ \"$1\" = --version ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\n{body}\n");
    std::fs::write(&script, text).unwrap();
    std::fs::set_permissions(&script, std::fs::Permissions::from_mode(0o755)).unwrap();
    bin
}

pub fn path_with(bin: &Path) -> String {
    format!(
        "{}:{}",
        bin.display(),
        std::env::var("PATH").unwrap_or_default()
    )
}

// DRIVE REPORTS
// The committed tt report under DIR/reports, and the same report as ss, so
// that `busarc drive` gets past its reports to the netlist and the runs.
pub fn drive_reports(dir: &Path) -> PathBuf {
    let reports = dir.join("reports");
    std::fs::create_dir_all(&reports).unwrap();
    let tt = std::fs::read_to_string(
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/drive/tt.json"),
    )
    .unwrap();
    std::fs::write(reports.join("tt.json"), &tt).unwrap();
    std::fs::write(
        reports.join("ss.json"),
        tt.replace("\"corner\": \"tt\"", "\"corner\": \"ss\""),
    )
    .unwrap();
    reports
}
