mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

// A stand-in ngspice that answers every deck at once with values of a plain RC
// stage read off the deck's title line, so that the whole flow runs without a
// simulation. The deck whose title holds `refused` starts Q off its low rail.
fn stage_ngspice(dir: &Path, refused: &str) -> PathBuf {
    let body = format!(
        r#"exec awk -v refused='{refused}' '
NR == 1 {{
  if (match($0, /slew [0-9.]+ ns/)) {{ split(substr($0, RSTART, RLENGTH), w, " "); slew = w[2] * 1e-9 }}
  if (match($0, /load [0-9.]+ pF/)) {{ split(substr($0, RSTART, RLENGTH), w, " "); load = w[2] * 1e-12 }}
  bad = refused != "" && index($0, refused) > 0
}}
$1 == "vdd" && $2 == "VDD" {{ vdd = $4 }}
$1 == "meas" {{ names[++count] = $3 }}
END {{
  for (k = 1; k <= count; k++) {{
    name = names[k]
    if (name ~ /^low_q_/) value = bad ? 0.5 * vdd : 0
    else if (name ~ /^low_/) value = 0
    else if (name ~ /^high_/) value = vdd
    else if (name ~ /^delay_/) value = 100e-12 + 0.5 * slew + 0.6931 * 5000 * load
    else if (name ~ /^slew_/) value = 20e-12 + 0.1 * slew + 1.3863 * 5000 * load
    else if (name ~ /^charge_rise/) value = -2e-15 * vdd
    else if (name ~ /^charge_fall/) value = 2e-15 * vdd
    else if (name ~ /_up_1t$/) value = 1e-15
    else if (name ~ /_up_2t$/) value = 2e-15 + 1e-15 * vdd
    else if (name ~ /_down_1t$/) value = -1e-15
    else if (name ~ /_down_2t$/) value = -2e-15 - 1e-15 * vdd
    else continue
    printf "%s = %.9e\n", name, value
  }}
}}' "$2""#
    );
    common::stand_in_ngspice(dir, &body)
}

fn run(build: &Path, bin: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_busarc"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(common::SAMPLE_RUN)
        .arg(build)
        .env("PATH", common::path_with(bin))
        .env_remove("RUST_BACKTRACE")
        .output()
        .unwrap()
}

fn report(build: &Path) -> serde_json::Value {
    serde_json::from_str(
        &std::fs::read_to_string(build.join("report/tt.json")).expect("report written"),
    )
    .unwrap()
}

// One proof deck of sg13g2_dfrbp_1 is read by all four arc edges, at kit slew
// index 1 and load index 2, which no anchor takes.
#[test]
fn a_refused_proof_run_is_counted_once() {
    let dir = common::scratch("refused", "once");
    let build = dir.join("build");
    let output = run(
        &build,
        &stage_ngspice(&dir, "slew 0.096600 ns, load 0.039000 pF"),
    );
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    assert_eq!(said.matches("could not measure:").count(), 1, "{said}");
    assert!(
        said.contains("1 runs at tt could not be measured"),
        "{said}"
    );
    assert!(
        said.contains("low_q_1") && said.contains("values refused"),
        "{said}"
    );

    let report = report(&build);
    assert_eq!(
        report["failed_runs"].as_array().unwrap().len(),
        1,
        "{report}"
    );
    assert_eq!(report["stats"]["refused"], 1, "{report}");
    assert_eq!(report["stats"]["failed"], 0, "{report}");
    let markdown = std::fs::read_to_string(build.join("report/tt.md")).unwrap();
    assert!(
        markdown.contains("1 runs could not be measured")
            && markdown.contains("refused the values of 1"),
        "{markdown}"
    );
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn no_refused_run_counts_none() {
    let dir = common::scratch("refused", "none");
    let build = dir.join("build");
    let output = run(&build, &stage_ngspice(&dir, ""));
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(0), "{said}");
    assert!(!said.contains("could not measure"), "{said}");
    let report = report(&build);
    assert!(
        report["failed_runs"].as_array().unwrap().is_empty(),
        "{report}"
    );
    assert_eq!(report["stats"]["refused"], 0, "{report}");
    let _ = std::fs::remove_dir_all(&dir);
}
