use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result};

use super::header::{Header, Units};
use super::validate::validate;
use crate::table::Table;

use super::format::number;
use super::model::*;

#[derive(Clone, Copy)]
struct Scale {
    units: Units,
    index_1: f64,
    index_2: f64,
}

pub fn write(path: &Path, library: &Library) -> Result<()> {
    let text = render(library)?;
    crate::files::write_atomic(path, text)
        .with_context(|| format!("cannot write Liberty {}", path.display()))
}

pub fn render(library: &Library) -> Result<String> {
    validate(library)?;
    let header = &library.header;
    let units = header.units()?;
    let scale = Scale {
        units,
        index_1: units.of_variable(&header.delay_template.variable_1)?,
        index_2: units.of_variable(&header.delay_template.variable_2)?,
    };

    let mut out = Writer::default();
    out.open(format!("library ({})", library.name));
    render_comments(&mut out, &library.comments);
    render_units(&mut out, header)?;
    render_thresholds(&mut out, header, units);
    render_operating_point(&mut out, header, units);
    render_templates(&mut out, library, scale);
    for cell in &library.cells {
        render_cell(&mut out, cell, scale);
    }
    out.close();
    Ok(out.text)
}

// LIBRARY HEADER

fn render_comments(out: &mut Writer, comments: &[String]) {
    if comments.is_empty() {
        return;
    }
    out.line("/*");
    for comment in comments {
        out.line(format!("  {comment}"));
    }
    out.line("*/");
}

fn render_units(out: &mut Writer, header: &Header) -> Result<()> {
    let written = header.written_units()?;
    out.line(format!("delay_model : {};", header.delay_model));
    out.line(format!("time_unit : \"{}\";", written.time));
    out.line(format!("voltage_unit : \"{}\";", written.voltage));
    out.line(format!("current_unit : \"{}\";", written.current));
    out.line(format!(
        "pulling_resistance_unit : \"{}\";",
        written.resistance
    ));
    out.line(format!("leakage_power_unit : \"{}\";", written.power));
    out.line(format!(
        "capacitive_load_unit ({}, {});",
        written.load.0, written.load.1
    ));
    Ok(())
}

fn render_thresholds(out: &mut Writer, header: &Header, units: Units) {
    for (name, value) in [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        (
            "output_threshold_pct_rise",
            header.output_threshold_pct_rise,
        ),
        (
            "output_threshold_pct_fall",
            header.output_threshold_pct_fall,
        ),
        (
            "slew_lower_threshold_pct_rise",
            header.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_lower_threshold_pct_fall",
            header.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_rise",
            header.slew_upper_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_fall",
            header.slew_upper_threshold_pct_fall,
        ),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("nom_process", header.nom_process),
        ("nom_temperature", header.nom_temperature),
        ("nom_voltage", header.nom_voltage / units.voltage),
    ] {
        out.line(format!("{name} : {};", number(value)));
    }
}

fn render_operating_point(out: &mut Writer, header: &Header, units: Units) {
    let conditions = &header.operating_conditions;
    out.open(format!("operating_conditions ({})", conditions.name));
    out.line(format!("process : {};", number(conditions.process)));
    out.line(format!("temperature : {};", number(conditions.temperature)));
    out.line(format!(
        "voltage : {};",
        number(conditions.voltage / units.voltage)
    ));
    out.close();
    out.line(format!(
        "default_operating_conditions : {};",
        conditions.name
    ));

    // supplies
    out.line(format!(
        "voltage_map (VDD, {});",
        number(header.nom_voltage / units.voltage)
    ));
    out.line("voltage_map (VSS, 0);");
}

fn render_templates(out: &mut Writer, library: &Library, scale: Scale) {
    // first table of each shape
    let mut shapes: BTreeMap<(usize, usize), &Table> = BTreeMap::new();
    for timing in library
        .cells
        .iter()
        .flat_map(|cell| &cell.pins)
        .flat_map(|pin| &pin.timing)
    {
        for (_, table) in timing.tables() {
            shapes
                .entry((table.index_1.len(), table.index_2.len()))
                .or_insert(table);
        }
    }

    // one template per shape
    let template = &library.header.delay_template;
    for ((length_1, length_2), table) in &shapes {
        out.open(format!(
            "lu_table_template ({})",
            template_name(*length_1, *length_2)
        ));
        out.line(format!("variable_1 : {};", template.variable_1));
        out.line(format!("variable_2 : {};", template.variable_2));
        render_indices(out, table, scale);
        out.close();
    }
}

// CELLS

fn render_cell(out: &mut Writer, cell: &Cell, scale: Scale) {
    out.open(format!("cell ({})", cell.name));
    out.line(format!("area : {};", number(cell.area)));

    // supplies
    for (name, pg_type) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        out.open(format!("pg_pin ({name})"));
        out.line(format!("pg_type : {pg_type};"));
        out.line(format!("voltage_name : {name};"));
        out.close();
    }

    if let Some(Sequential::ClockGate { kind, .. }) = &cell.sequential {
        out.line(format!("clock_gating_integrated_cell : \"{kind}\";"));
    }

    for pin in &cell.pins {
        render_pin(out, pin, scale);
    }

    if let Some(sequential) = &cell.sequential {
        render_state(out, sequential);
    }
    out.close();
}

fn render_pin(out: &mut Writer, pin: &Pin, scale: Scale) {
    let cap = scale.units.cap;
    out.open(format!("pin ({})", pin.name));
    let direction = match pin.direction {
        Direction::Input => "input",
        Direction::Output => "output",
    };
    out.line(format!("direction : {direction};"));
    out.line("related_power_pin : VDD;");
    out.line("related_ground_pin : VSS;");
    if pin.clock {
        out.line("clock : true;");
    }
    if let Some((mean, rise, fall)) = pin.capacitance {
        let range = |range: Option<(f64, f64)>, name: &str, out: &mut Writer| {
            if let Some((low, high)) = range {
                out.line(format!(
                    "{name}_capacitance_range ({}, {});",
                    number(low / cap),
                    number(high / cap)
                ));
            }
        };
        out.line(format!("capacitance : {};", number(mean / cap)));
        out.line(format!("rise_capacitance : {};", number(rise / cap)));
        range(pin.rise_capacitance_range, "rise", out);
        out.line(format!("fall_capacitance : {};", number(fall / cap)));
        range(pin.fall_capacitance_range, "fall", out);
    }
    if let Some(function) = &pin.function {
        out.line(format!("function : \"{function}\";"));
    }
    if let Some(max_capacitance) = pin.max_capacitance {
        out.line(format!(
            "max_capacitance : {};",
            number(max_capacitance / cap)
        ));
    }
    for (name, value) in &pin.extra {
        out.line(format!("{name} : {value};"));
    }

    // timing groups
    for timing in &pin.timing {
        render_timing(out, timing, scale);
    }
    out.close();
}

fn render_timing(out: &mut Writer, timing: &Timing, scale: Scale) {
    out.open("timing ()");
    out.line(format!("related_pin : \"{}\";", timing.related_pin));
    out.line(format!("timing_type : {};", timing.timing_type));
    if !timing.timing_sense.is_empty() {
        out.line(format!("timing_sense : {};", timing.timing_sense));
    }
    for (name, table) in timing.tables() {
        out.open(format!(
            "{name} ({})",
            template_name(table.index_1.len(), table.index_2.len())
        ));
        render_indices(out, table, scale);
        out.line("values ( \\");
        for (i, row) in table.values.iter().enumerate() {
            let separator = if i + 1 < table.values.len() {
                ", \\"
            } else {
                " \\"
            };
            out.line(format!(
                "  \"{}\"{separator}",
                numbers(row, scale.units.time)
            ));
        }
        out.line(");");
        out.close();
    }
    out.close();
}

fn render_indices(out: &mut Writer, table: &Table, scale: Scale) {
    out.line(format!(
        "index_1 (\"{}\");",
        numbers(&table.index_1, scale.index_1)
    ));
    out.line(format!(
        "index_2 (\"{}\");",
        numbers(&table.index_2, scale.index_2)
    ));
}

// STATE

fn render_state(out: &mut Writer, sequential: &Sequential) {
    match sequential {
        Sequential::Ff {
            state,
            clocked_on,
            next_state,
            clear,
            preset,
        } => {
            out.open(format!("ff ({}, {})", state.0, state.1));
            out.line(format!("clocked_on : \"{clocked_on}\";"));
            out.line(format!("next_state : \"{next_state}\";"));
            render_clear_preset(out, clear, preset);
            out.close();
        }
        Sequential::Latch {
            state,
            enable,
            data_in,
            clear,
            preset,
        } => {
            out.open(format!("latch ({}, {})", state.0, state.1));
            out.line(format!("enable : \"{enable}\";"));
            out.line(format!("data_in : \"{data_in}\";"));
            render_clear_preset(out, clear, preset);
            out.close();
        }
        Sequential::ClockGate {
            kind,
            clock,
            enable,
            test_enable,
        } if kind.starts_with("latch_") => {
            render_gate_latch(out, kind, clock, enable, test_enable.as_deref());
        }
        Sequential::ClockGate { .. } => {}
    }
}

// The gate state is written as a latch group, not as a statetable with an internal pin.
// The output function can then name IQ, and both timing tools see a latch.
fn render_gate_latch(
    out: &mut Writer,
    kind: &str,
    clock: &str,
    enable: &str,
    test_enable: Option<&str>,
) {
    let transparent = if kind.starts_with("latch_posedge") {
        format!("!{clock}")
    } else {
        clock.to_string()
    };
    let data_in = match test_enable {
        Some(test_enable) if kind.contains("precontrol") => {
            format!("({enable} + {test_enable})")
        }
        _ => enable.to_string(),
    };
    out.open(format!(
        "latch ({}, {})",
        CLOCK_GATE_STATE.0, CLOCK_GATE_STATE.1
    ));
    out.line(format!("enable : \"{transparent}\";"));
    out.line(format!("data_in : \"{data_in}\";"));
    out.close();
}

fn render_clear_preset(out: &mut Writer, clear: &Option<String>, preset: &Option<String>) {
    if let Some(clear) = clear {
        out.line(format!("clear : \"{clear}\";"));
    }
    if let Some(preset) = preset {
        out.line(format!("preset : \"{preset}\";"));
    }
}

// TEXT

fn template_name(length_1: usize, length_2: usize) -> String {
    format!("delay_template_{length_1}x{length_2}")
}

fn numbers(values: &[f64], scale: f64) -> String {
    values
        .iter()
        .map(|value| number(value / scale))
        .collect::<Vec<_>>()
        .join(", ")
}

#[derive(Default)]
struct Writer {
    text: String,
    depth: usize,
}

impl Writer {
    fn line(&mut self, text: impl AsRef<str>) {
        for _ in 0..self.depth {
            self.text.push_str("  ");
        }
        self.text.push_str(text.as_ref());
        self.text.push('\n');
    }

    fn open(&mut self, head: impl AsRef<str>) {
        self.line(format!("{} {{", head.as_ref()));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::header::{Header, OperatingConditions, Template};
    use crate::liberty::kit::read_kit;
    use crate::liberty::test_support::*;
    use std::fs;

    #[test]
    fn render_refuses_an_invalid_library() {
        let mut library = flop_library();
        library.comments.push("ends */ early".to_string());
        assert!(error_text(render(&library)).contains("close the comment"));
    }

    #[test]
    fn rendered_flop_has_its_groups() {
        let text = render(&flop_library()).unwrap();
        assert!(text.starts_with("library (busarc_flop) {\n  /*\n"));
        assert!(text.contains("lu_table_template (delay_template_8x9)"));
        assert!(text.contains("voltage_map (VDD, 1.2);"));
        assert!(text.contains("voltage_map (VSS, 0);"));
        assert!(text.contains("default_operating_conditions : busarc_test_typ;"));
        assert!(
            text.contains("pg_type : primary_power;") && text.contains("pg_type : primary_ground;")
        );
        assert_eq!(text.matches("related_power_pin : VDD;").count(), 4);
        assert_eq!(text.matches("related_ground_pin : VSS;").count(), 4);
        assert_eq!(text.matches("cell_rise (delay_template_8x9)").count(), 1);
        assert!(text.contains("ff (IQ, IQN)") && text.contains("clear : \"!RESET_B\";"));
        assert!(text.contains("function : \"IQ\";"));
        assert!(text.contains("clock : true;"));
    }

    #[test]
    fn rendered_flop_reads_back() {
        let library = flop_library();
        let path = scratch_file("flop", "");
        write(&path, &library).unwrap();
        let kit = read_kit(&path).unwrap();

        let header = kit.header().unwrap();
        assert_eq!(header.library_name, "busarc_flop");
        assert_eq!(header.delay_template.name, "delay_template_8x9");
        assert_eq!(
            header.operating_conditions,
            library.header.operating_conditions
        );
        assert_eq!(header.nom_voltage, library.header.nom_voltage);
        assert_eq!(
            header.slew_derate_from_library,
            library.header.slew_derate_from_library
        );

        let cell = kit.cell("test_dfrbp").unwrap();
        assert_eq!(cell.area, 40.5);
        let q = cell.pins.iter().find(|pin| pin.name == "Q").unwrap();
        assert!(near(q.max_capacitance.unwrap(), 0.4e-12, 1e-9));
        assert_eq!(q.timing.len(), 1);
        assert_eq!(q.timing[0].timing_type, "rising_edge");

        let written = library.cells[0].pins[0].timing[0]
            .cell_rise
            .as_ref()
            .unwrap();
        for (kind, table) in &q.timing[0].tables {
            assert_eq!(table.index_1.len(), 8, "{kind}");
            assert_eq!(table.index_2.len(), 9, "{kind}");
            for (read, expected) in table.index_1.iter().zip(&written.index_1) {
                assert!(near(*read, *expected, 1e-6));
            }
            for (read, expected) in table.index_2.iter().zip(&written.index_2) {
                assert!(near(*read, *expected, 1e-6));
            }
            for (read, expected) in table
                .values
                .iter()
                .flatten()
                .zip(written.values.iter().flatten())
            {
                assert!(near(*read, *expected, 1e-5), "{read} against {expected}");
            }
        }
    }

    fn test_latch(table: &Table) -> Cell {
        let mut q = pin("Q", Direction::Output);
        q.function = Some("IQ".to_string());
        q.timing
            .push(delay_timing("GATE", "rising_edge", "non_unate", table));
        q.timing
            .push(delay_timing("D", "combinational", "positive_unate", table));
        let mut gate = pin("GATE", Direction::Input);
        gate.clock = true;
        Cell {
            name: "test_dlhq".to_string(),
            area: 30.0,
            pins: vec![q, pin("D", Direction::Input), gate],
            sequential: Some(Sequential::Latch {
                state: ("IQ".to_string(), "IQN".to_string()),
                enable: "GATE".to_string(),
                data_in: "D".to_string(),
                clear: None,
                preset: None,
            }),
        }
    }

    fn test_clock_gate(table: &Table) -> Cell {
        let mut gclk = pin("GCLK", Direction::Output);
        gclk.function = Some(format!("CLK * {}", CLOCK_GATE_STATE.0));
        gclk.extra
            .push(("clock_gate_out_pin".to_string(), "true".to_string()));
        gclk.timing.push(delay_timing(
            "CLK",
            "combinational",
            "positive_unate",
            table,
        ));
        let mut clk = pin("CLK", Direction::Input);
        clk.clock = true;
        clk.extra
            .push(("clock_gate_clock_pin".to_string(), "true".to_string()));
        let mut enable = pin("GATE", Direction::Input);
        enable
            .extra
            .push(("clock_gate_enable_pin".to_string(), "true".to_string()));
        Cell {
            name: "test_lgcp".to_string(),
            area: 27.0,
            pins: vec![gclk, clk, enable],
            sequential: Some(Sequential::ClockGate {
                kind: "latch_posedge".to_string(),
                clock: "CLK".to_string(),
                enable: "GATE".to_string(),
                test_enable: None,
            }),
        }
    }

    #[test]
    fn latch_and_clock_gate_render() {
        let (slews, loads) = grid_8x9();
        let table = synthetic_table(&slews, &loads[..7], 90e-12);
        let mut library = flop_library();
        library.cells.push(test_latch(&table));
        library.cells.push(test_clock_gate(&table));

        let text = render(&library).unwrap();
        assert!(text.contains("lu_table_template (delay_template_8x7)"));
        assert!(text.contains("lu_table_template (delay_template_8x9)"));
        assert!(text.contains("latch (IQ, IQN)"));
        assert!(text.contains("clock_gating_integrated_cell : \"latch_posedge\";"));
        assert!(text.contains("enable : \"!CLK\";"));
        assert!(text.contains("clock_gate_enable_pin : true;"));

        let path = scratch_file("latch-gate", &text);
        let kit = read_kit(&path).unwrap();
        let gate_cell = kit.cell("test_lgcp").unwrap();
        assert_eq!(gate_cell.pins[0].timing[0].tables[0].1.index_2.len(), 7);
    }

    // GOLDEN FILE

    fn golden_header() -> Header {
        Header {
            library_name: "busarc_golden".to_string(),
            delay_model: "table_lookup".to_string(),
            time_unit: "1ns".to_string(),
            voltage_unit: "1V".to_string(),
            current_unit: "1uA".to_string(),
            pulling_resistance_unit: "1kohm".to_string(),
            leakage_power_unit: "1pW".to_string(),
            capacitive_load_unit: (1.0, "pf".to_string()),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
            nom_process: 1.0,
            nom_temperature: 25.0,
            nom_voltage: 1.2,
            operating_conditions: OperatingConditions {
                name: "busarc_golden_typ".to_string(),
                process: 1.0,
                temperature: 25.0,
                voltage: 1.2,
            },
            delay_template: Template {
                name: "delay_template_2x3".to_string(),
                variable_1: "input_net_transition".to_string(),
                variable_2: "total_output_net_capacitance".to_string(),
                index_1: vec![0.02e-9, 0.2e-9],
                index_2: vec![1e-15, 10e-15, 100e-15],
            },
        }
    }

    fn golden_table(slews: &[f64], loads: &[f64], picoseconds: &[&[f64]]) -> Table {
        Table {
            index_1: slews.to_vec(),
            index_2: loads.to_vec(),
            values: picoseconds
                .iter()
                .map(|row| row.iter().map(|value| value * 1e-12).collect())
                .collect(),
        }
    }

    fn golden_timing(
        related_pin: &str,
        timing_type: &str,
        timing_sense: &str,
        slews: &[f64],
        loads: &[f64],
        tables: [&[&[f64]]; 4],
    ) -> Timing {
        let [cell_rise, rise_transition, cell_fall, fall_transition] =
            tables.map(|values| Some(golden_table(slews, loads, values)));
        Timing {
            related_pin: related_pin.to_string(),
            timing_type: timing_type.to_string(),
            timing_sense: timing_sense.to_string(),
            cell_rise,
            rise_transition,
            cell_fall,
            fall_transition,
        }
    }

    fn input(name: &str, capacitance: (f64, f64, f64)) -> Pin {
        let (_, rise, fall) = capacitance;
        let mut pin = pin(name, Direction::Input);
        pin.capacitance = Some(capacitance);
        pin.rise_capacitance_range = Some((rise - 0.1e-15, rise + 0.2e-15));
        pin.fall_capacitance_range = Some((fall - 0.2e-15, fall + 0.1e-15));
        pin
    }

    fn golden_flop() -> Cell {
        let mut q = pin("Q", Direction::Output);
        q.function = Some("IQ".to_string());
        q.max_capacitance = Some(0.3e-12);
        q.timing.push(golden_timing(
            "CLK",
            "rising_edge",
            "non_unate",
            &[0.02e-9, 0.2e-9],
            &[1e-15, 10e-15, 100e-15],
            [
                &[&[151.0, 173.5, 402.25], &[180.0, 202.5, 431.0]],
                &[&[21.0, 52.0, 388.0], &[35.0, 60.5, 390.0]],
                &[&[162.0, 181.0, 360.75], &[190.5, 209.0, 389.0]],
                &[&[18.0, 40.0, 270.0], &[30.0, 47.5, 272.0]],
            ],
        ));
        let mut clk = input("CLK", (2.0e-15, 2.1e-15, 1.9e-15));
        clk.clock = true;

        Cell {
            name: "golden_dfrbp_1".to_string(),
            area: 52.6176,
            pins: vec![
                q,
                clk,
                input("D", (1.5e-15, 1.4e-15, 1.6e-15)),
                input("RESET_B", (3.0e-15, 3.0e-15, 3.0e-15)),
            ],
            sequential: Some(Sequential::Ff {
                state: ("IQ".to_string(), "IQN".to_string()),
                clocked_on: "CLK".to_string(),
                next_state: "D".to_string(),
                clear: Some("!RESET_B".to_string()),
                preset: None,
            }),
        }
    }

    fn golden_latch() -> Cell {
        let mut q = pin("Q", Direction::Output);
        q.function = Some("IQ".to_string());
        q.max_capacitance = Some(0.3e-12);
        q.timing.push(golden_timing(
            "GATE",
            "rising_edge",
            "non_unate",
            &[0.02e-9, 0.2e-9],
            &[1e-15, 100e-15],
            [
                &[&[120.0, 350.0], &[141.0, 371.0]],
                &[&[20.0, 380.0], &[31.0, 382.0]],
                &[&[130.0, 330.0], &[152.0, 352.0]],
                &[&[17.0, 265.0], &[28.0, 268.0]],
            ],
        ));
        let mut gate = input("GATE", (1.8e-15, 1.9e-15, 1.7e-15));
        gate.clock = true;

        Cell {
            name: "golden_dlhq_1".to_string(),
            area: 38.1024,
            pins: vec![q, input("D", (1.6e-15, 1.6e-15, 1.6e-15)), gate],
            sequential: Some(Sequential::Latch {
                state: ("IQ".to_string(), "IQN".to_string()),
                enable: "GATE".to_string(),
                data_in: "D".to_string(),
                clear: None,
                preset: None,
            }),
        }
    }

    fn golden_clock_gate() -> Cell {
        let mut gclk = pin("GCLK", Direction::Output);
        gclk.function = Some(format!("CLK * {}", CLOCK_GATE_STATE.0));
        gclk.max_capacitance = Some(0.3e-12);
        gclk.extra
            .push(("clock_gate_out_pin".to_string(), "true".to_string()));
        gclk.timing.push(golden_timing(
            "CLK",
            "combinational",
            "positive_unate",
            &[0.02e-9, 0.1e-9, 0.2e-9],
            &[1e-15, 100e-15],
            [
                &[&[60.0, 290.0], &[66.0, 296.0], &[75.0, 305.0]],
                &[&[15.0, 370.0], &[22.0, 371.0], &[30.0, 373.0]],
                &[&[58.0, 250.0], &[64.0, 256.0], &[73.0, 265.0]],
                &[&[12.0, 255.0], &[19.0, 257.0], &[27.0, 260.0]],
            ],
        ));
        let mut clk = input("CLK", (2.4e-15, 2.5e-15, 2.3e-15));
        clk.clock = true;
        clk.extra
            .push(("clock_gate_clock_pin".to_string(), "true".to_string()));
        let mut gate = input("GATE", (1.2e-15, 1.2e-15, 1.2e-15));
        gate.extra
            .push(("clock_gate_enable_pin".to_string(), "true".to_string()));
        let mut sce = input("SCE", (1.3e-15, 1.3e-15, 1.3e-15));
        sce.extra
            .push(("clock_gate_test_pin".to_string(), "true".to_string()));

        Cell {
            name: "golden_slgcp_1".to_string(),
            area: 34.4736,
            pins: vec![clk, gate, sce, gclk],
            sequential: Some(Sequential::ClockGate {
                kind: "latch_posedge_precontrol".to_string(),
                clock: "CLK".to_string(),
                enable: "GATE".to_string(),
                test_enable: Some("SCE".to_string()),
            }),
        }
    }

    fn golden_library() -> Library {
        Library {
            name: "busarc_golden".to_string(),
            header: golden_header(),
            comments: vec!["Tables made up for the writer test.".to_string()],
            cells: vec![golden_flop(), golden_latch(), golden_clock_gate()],
        }
    }

    fn first_difference(rendered: &str, golden: &str) -> String {
        let mut rendered_lines = rendered.lines();
        let mut golden_lines = golden.lines();
        for number in 1.. {
            match (rendered_lines.next(), golden_lines.next()) {
                (None, None) => break,
                (left, right) if left != right => {
                    return format!("line {number}: rendered {left:?}, golden {right:?}")
                }
                _ => {}
            }
        }
        "the line ends differ".to_string()
    }

    // After an intended change to the writer, rewrite the golden file with
    // BUSARC_REWRITE_GOLDEN=1 cargo test --release golden and review its diff.
    #[test]
    fn render_matches_golden_file() {
        let path = golden_path();
        let rendered = render(&golden_library()).unwrap();
        if std::env::var_os("BUSARC_REWRITE_GOLDEN").is_some() {
            fs::write(&path, &rendered).unwrap();
        }
        let golden = fs::read_to_string(&path)
            .unwrap_or_else(|error| panic!("cannot read golden file {}: {error}", path.display()));
        assert!(
            rendered == golden,
            "render differs from {}, {}",
            path.display(),
            first_difference(&rendered, &golden)
        );
    }
}
