use std::fs;
use std::path::{Path, PathBuf};

use anyhow::Result;

use super::header::Header;
use super::kit::read_kit;
use super::model::{Cell, Direction, Library, Pin, Sequential, Timing};
use crate::table::Table;

pub(super) const SMALL_KIT: &str = r#"/* small library for the reader tests */
library (busarc_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (busarc_test_typ) {
process : 1;
temperature : 25;
voltage : 1.2;
  }
  default_operating_conditions : busarc_test_typ;
  lu_table_template (delay_2x3) {
variable_1 : input_net_transition;
variable_2 : total_output_net_capacitance;
index_1 ("0.01, 0.1");
index_2 ("0.001, 0.01, 0.1");
  }
  cell (test_buffer) {
area : 5.5;
pin (A) {
  direction : "input";
  capacitance : 0.002;
}
pin (X) {
  direction : "output";
  function : "A";
  max_capacitance : 0.1;
  timing () {
    related_pin : "A";
    timing_sense : positive_unate;
    cell_rise (delay_2x3) {
      values ( \
        "0.1, 0.2, 0.3", \
        "0.4, 0.5, 0.6" \
      );
    }
  }
}
  }
}
"#;

pub(super) fn golden_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty_writer.lib")
}

pub(super) fn kit_path(corner: &str) -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit root for these tests");
    Path::new(&root)
        .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
        .join(format!("sg13g2_stdcell_{corner}.lib"))
}

pub(super) struct ScratchFile(PathBuf);

impl std::ops::Deref for ScratchFile {
    type Target = Path;

    fn deref(&self) -> &Path {
        &self.0
    }
}

impl Drop for ScratchFile {
    fn drop(&mut self) {
        let _ = fs::remove_file(&self.0);
    }
}

// Each file is numbered, because the tests run in parallel in one process.
pub(super) fn scratch_file(name: &str, text: &str) -> ScratchFile {
    static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let count = COUNT.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    let file_name = format!("busarc-liberty-{}-{count}-{name}.lib", std::process::id());
    let path = std::env::temp_dir().join(file_name);
    fs::write(&path, text).unwrap();
    ScratchFile(path)
}

pub(super) fn near(actual: f64, expected: f64, relative: f64) -> bool {
    (actual - expected).abs() <= relative * expected.abs().max(f64::MIN_POSITIVE)
}

pub(super) fn error_text(result: Result<impl std::fmt::Debug>) -> String {
    format!("{:#}", result.expect_err("an error"))
}

pub(super) fn small_header() -> Header {
    read_kit(&scratch_file("small-header", SMALL_KIT))
        .unwrap()
        .header()
        .unwrap()
}

pub(super) fn synthetic_table(slews: &[f64], loads: &[f64], intrinsic: f64) -> Table {
    let values = slews
        .iter()
        .map(|slew| {
            loads
                .iter()
                .map(|load| intrinsic + 0.3 * slew + 2500.0 * load)
                .collect()
        })
        .collect();
    Table {
        index_1: slews.to_vec(),
        index_2: loads.to_vec(),
        values,
    }
}

pub(super) fn grid_8x9() -> (Vec<f64>, Vec<f64>) {
    let slews = [0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2, 2.4]
        .map(|ns| ns * 1e-9)
        .to_vec();
    let loads = [0.5, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 400.0]
        .map(|ff| ff * 1e-15)
        .to_vec();
    (slews, loads)
}

pub(super) fn pin(name: &str, direction: Direction) -> Pin {
    Pin {
        name: name.to_string(),
        direction,
        clock: false,
        capacitance: None,
        rise_capacitance_range: None,
        fall_capacitance_range: None,
        function: None,
        max_capacitance: None,
        timing: Vec::new(),
        extra: Vec::new(),
    }
}

pub(super) fn delay_timing(
    related_pin: &str,
    timing_type: &str,
    timing_sense: &str,
    table: &Table,
) -> Timing {
    Timing {
        related_pin: related_pin.to_string(),
        timing_type: timing_type.to_string(),
        timing_sense: timing_sense.to_string(),
        cell_rise: Some(table.clone()),
        rise_transition: Some(table.clone()),
        cell_fall: Some(table.clone()),
        fall_transition: Some(table.clone()),
    }
}

pub(super) fn flop_library() -> Library {
    let (slews, loads) = grid_8x9();
    let table = synthetic_table(&slews, &loads, 150e-12);

    let mut q = pin("Q", Direction::Output);
    q.function = Some("IQ".to_string());
    q.max_capacitance = Some(0.4e-12);
    q.timing
        .push(delay_timing("CLK", "rising_edge", "non_unate", &table));
    let mut clk = pin("CLK", Direction::Input);
    clk.clock = true;
    clk.capacitance = Some((2.0e-15, 2.1e-15, 1.9e-15));
    let mut d = pin("D", Direction::Input);
    d.capacitance = Some((1.5e-15, 1.4e-15, 1.6e-15));
    let mut reset = pin("RESET_B", Direction::Input);
    reset.capacitance = Some((3.0e-15, 3.0e-15, 3.0e-15));

    Library {
        name: "busarc_flop".to_string(),
        header: small_header(),
        comments: vec!["synthetic tables for the round trip test".to_string()],
        cells: vec![Cell {
            name: "test_dfrbp".to_string(),
            area: 40.5,
            pins: vec![q, clk, d, reset],
            sequential: Some(Sequential::Ff {
                state: ("IQ".to_string(), "IQN".to_string()),
                clocked_on: "CLK".to_string(),
                next_state: "D".to_string(),
                clear: Some("!RESET_B".to_string()),
                preset: None,
            }),
        }],
    }
}
