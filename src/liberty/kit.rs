use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use super::header::{Header, OperatingConditions, Template, Units};
use super::syntax::{parse, Attribute, Group};
use super::validate::check_table;
use crate::table::Table;

const DELAY_TABLES: [&str; 4] = [
    "cell_rise",
    "rise_transition",
    "cell_fall",
    "fall_transition",
];

#[derive(Clone, Debug)]
pub struct KitLibrary {
    path: PathBuf,
    root: Group,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitCell {
    pub name: String,
    pub area: f64,
    pub pins: Vec<KitPin>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitPin {
    pub name: String,
    pub direction: String,
    pub max_capacitance: Option<f64>,
    pub timing: Vec<KitTiming>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitTiming {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub tables: Vec<(String, Table)>,
}

pub fn read_kit(path: &Path) -> Result<KitLibrary> {
    let text = fs::read_to_string(path)
        .with_context(|| format!("cannot read kit Liberty {}", path.display()))?;
    let root =
        parse(&text).with_context(|| format!("kit Liberty {} does not parse", path.display()))?;
    Ok(KitLibrary {
        path: path.to_path_buf(),
        root,
    })
}

impl KitLibrary {
    pub fn header(&self) -> Result<Header> {
        let root = &self.root;
        let units = self.units()?;

        Ok(Header {
            library_name: root.name().to_string(),
            delay_model: self.text(root, "delay_model")?,
            time_unit: self.text(root, "time_unit")?,
            voltage_unit: self.text(root, "voltage_unit")?,
            current_unit: self.text(root, "current_unit")?,
            pulling_resistance_unit: self.text(root, "pulling_resistance_unit")?,
            leakage_power_unit: self.text(root, "leakage_power_unit")?,
            capacitive_load_unit: self.capacitive_load_unit()?,
            input_threshold_pct_rise: self.number(root, "input_threshold_pct_rise")?,
            input_threshold_pct_fall: self.number(root, "input_threshold_pct_fall")?,
            output_threshold_pct_rise: self.number(root, "output_threshold_pct_rise")?,
            output_threshold_pct_fall: self.number(root, "output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: self.number(root, "slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: self.number(root, "slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: self.number(root, "slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: self.number(root, "slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: self.number(root, "slew_derate_from_library")?,
            nom_process: self.number(root, "nom_process")?,
            nom_temperature: self.number(root, "nom_temperature")?,
            nom_voltage: self.number(root, "nom_voltage")? * units.voltage,
            operating_conditions: self.operating_conditions(units)?,
            delay_template: self.delay_template(units)?,
        })
    }

    pub fn cell(&self, name: &str) -> Result<KitCell> {
        let cell = self
            .root
            .groups("cell")
            .find(|group| group.name() == name)
            .ok_or_else(|| anyhow!("kit Liberty {}: no cell {name}", self.path.display()))?;
        let units = self.units()?;

        let mut pins = Vec::new();
        for pin in cell.groups("pin") {
            for pin_name in &pin.args {
                pins.push(self.pin(pin, pin_name, units)?);
            }
        }

        Ok(KitCell {
            name: name.to_string(),
            area: self.number(cell, "area")?,
            pins,
        })
    }

    fn units(&self) -> Result<Units> {
        let root = &self.root;
        Units::from_strings(
            &self.text(root, "time_unit")?,
            &self.capacitive_load_unit()?,
            &self.text(root, "voltage_unit")?,
        )
        .with_context(|| format!("kit Liberty {}: bad units", self.path.display()))
    }

    fn capacitive_load_unit(&self) -> Result<(f64, String)> {
        let attribute = self.attribute(&self.root, "capacitive_load_unit")?;
        match attribute.values.as_slice() {
            [count, unit] => Ok((self.parse_number(attribute, count)?, unit.clone())),
            _ => bail!(
                "kit Liberty {} line {}: capacitive_load_unit needs a count and a unit",
                self.path.display(),
                attribute.line
            ),
        }
    }

    fn operating_conditions(&self, units: Units) -> Result<OperatingConditions> {
        let chosen = match self.root.attribute("default_operating_conditions") {
            Some(default) => {
                let name = default.text();
                self.root
                    .groups("operating_conditions")
                    .find(|group| group.name() == name)
            }
            None => self.root.groups("operating_conditions").next(),
        };
        let group = chosen.ok_or_else(|| {
            anyhow!(
                "kit Liberty {}: no operating_conditions",
                self.path.display()
            )
        })?;

        Ok(OperatingConditions {
            name: group.name().to_string(),
            process: self.number(group, "process")?,
            temperature: self.number(group, "temperature")?,
            voltage: self.number(group, "voltage")? * units.voltage,
        })
    }

    fn delay_template(&self, units: Units) -> Result<Template> {
        let name = self
            .root
            .groups("cell")
            .flat_map(|cell| cell.groups("pin"))
            .flat_map(|pin| pin.groups("timing"))
            .flat_map(|timing| timing.groups.iter())
            .find(|table| DELAY_TABLES.contains(&table.kind.as_str()))
            .map(|table| table.name().to_string())
            .ok_or_else(|| {
                anyhow!(
                    "kit Liberty {}: no cell has a delay table",
                    self.path.display()
                )
            })?;
        let group = self.template_group(&name)?;

        let variable_1 = self.text(group, "variable_1")?;
        let variable_2 = self.text(group, "variable_2")?;
        let index_1 = self.numbers(group, "index_1", units.of_variable(&variable_1)?)?;
        let index_2 = self.numbers(group, "index_2", units.of_variable(&variable_2)?)?;
        Ok(Template {
            name,
            variable_1,
            variable_2,
            index_1,
            index_2,
        })
    }

    fn template_group(&self, name: &str) -> Result<&Group> {
        self.root
            .groups("lu_table_template")
            .find(|group| group.name() == name)
            .ok_or_else(|| {
                anyhow!(
                    "kit Liberty {}: no lu_table_template {name}",
                    self.path.display()
                )
            })
    }

    fn pin(&self, pin: &Group, name: &str, units: Units) -> Result<KitPin> {
        let max_capacitance = match pin.attribute("max_capacitance") {
            Some(attribute) => {
                let value = self.parse_number(attribute, attribute.text())?;
                if !(value.is_finite() && value > 0.0) {
                    bail!(
                        "kit Liberty {} line {}: pin {name} max_capacitance {} is not a capacitance",
                        self.path.display(),
                        attribute.line,
                        attribute.text().trim()
                    );
                }
                Some(value * units.cap)
            }
            None => None,
        };

        let mut timing = Vec::new();
        for group in pin.groups("timing") {
            let mut tables = Vec::new();
            for table in group
                .groups
                .iter()
                .filter(|table| DELAY_TABLES.contains(&table.kind.as_str()))
            {
                tables.push((table.kind.clone(), self.table(table, units)?));
            }

            // Liberty's default when timing_type is absent
            let timing_type = match group.attribute("timing_type") {
                Some(attribute) => attribute.text().to_string(),
                None => "combinational".to_string(),
            };
            timing.push(KitTiming {
                related_pin: self.text(group, "related_pin")?,
                timing_type,
                timing_sense: group
                    .attribute("timing_sense")
                    .map(|attribute| attribute.text().to_string())
                    .unwrap_or_default(),
                tables,
            });
        }

        Ok(KitPin {
            name: name.to_string(),
            direction: self.text(pin, "direction")?,
            max_capacitance,
            timing,
        })
    }

    fn table(&self, group: &Group, units: Units) -> Result<Table> {
        let template = self.template_group(group.name())?;
        let variable_1 = self.text(template, "variable_1")?;
        let variable_2 = self.text(template, "variable_2")?;

        // a table's own index overrides its template's
        let source_1 = if group.attribute("index_1").is_some() {
            group
        } else {
            template
        };
        let source_2 = if group.attribute("index_2").is_some() {
            group
        } else {
            template
        };
        let index_1 = self.numbers(source_1, "index_1", units.of_variable(&variable_1)?)?;
        let index_2 = self.numbers(source_2, "index_2", units.of_variable(&variable_2)?)?;

        let attribute = self.attribute(group, "values")?;
        let mut values = Vec::new();
        for row in &attribute.values {
            let row = number_list(row)
                .map(|number| number.map(|number| number * units.time))
                .collect::<Result<Vec<f64>>>()
                .with_context(|| {
                    format!(
                        "kit Liberty {} line {}",
                        self.path.display(),
                        attribute.line
                    )
                })?;
            values.push(row);
        }

        let table = Table {
            index_1,
            index_2,
            values,
        };
        check_table(&table).with_context(|| {
            format!(
                "kit Liberty {} line {}: {}",
                self.path.display(),
                group.line,
                group.kind
            )
        })?;
        Ok(table)
    }

    fn attribute<'a>(&self, group: &'a Group, name: &str) -> Result<&'a Attribute> {
        group.attribute(name).ok_or_else(|| {
            if group.kind == "library" {
                anyhow!("kit Liberty {}: no {name}", self.path.display())
            } else {
                anyhow!(
                    "kit Liberty {}: no {name} in {} ({}) at line {}",
                    self.path.display(),
                    group.kind,
                    group.args.join(", "),
                    group.line
                )
            }
        })
    }

    fn text(&self, group: &Group, name: &str) -> Result<String> {
        Ok(self.attribute(group, name)?.text().to_string())
    }

    fn number(&self, group: &Group, name: &str) -> Result<f64> {
        let attribute = self.attribute(group, name)?;
        self.parse_number(attribute, attribute.text())
    }

    fn parse_number(&self, attribute: &Attribute, text: &str) -> Result<f64> {
        text.trim().parse::<f64>().map_err(|_| {
            anyhow!(
                "kit Liberty {} line {}: {} {text:?} is not a number",
                self.path.display(),
                attribute.line,
                attribute.name
            )
        })
    }

    fn numbers(&self, group: &Group, name: &str, scale: f64) -> Result<Vec<f64>> {
        let attribute = self.attribute(group, name)?;
        attribute
            .values
            .iter()
            .flat_map(|value| number_list(value))
            .map(|number| number.map(|number| number * scale))
            .collect::<Result<Vec<f64>>>()
            .with_context(|| {
                format!(
                    "kit Liberty {} line {}: {name}",
                    self.path.display(),
                    attribute.line
                )
            })
    }
}

pub(super) fn number_list(text: &str) -> impl Iterator<Item = Result<f64>> + '_ {
    text.split(',')
        .map(str::trim)
        .filter(|item| !item.is_empty())
        .map(|item| {
            item.parse::<f64>()
                .map_err(|_| anyhow!("{item:?} is not a number"))
        })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::test_support::*;

    const HEADER_FIELDS: [&str; 19] = [
        "delay_model",
        "time_unit",
        "voltage_unit",
        "current_unit",
        "pulling_resistance_unit",
        "leakage_power_unit",
        "capacitive_load_unit",
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
        "nom_process",
        "nom_temperature",
        "nom_voltage",
    ];

    #[test]
    fn kit_headers_parse_at_every_corner() {
        for (corner, voltage, temperature) in [
            ("typ_1p20V_25C", 1.2, 25.0),
            ("slow_1p08V_125C", 1.08, 125.0),
            ("fast_1p32V_m40C", 1.32, -40.0),
        ] {
            let header = read_kit(&kit_path(corner)).unwrap().header().unwrap();
            assert_eq!(header.library_name, format!("sg13g2_stdcell_{corner}"));
            assert_eq!(header.delay_model, "table_lookup");
            assert_eq!(header.time_unit, "1ns");
            assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
            assert_eq!(header.voltage_unit, "1V");
            assert_eq!(header.pulling_resistance_unit, "1kohm");
            assert_eq!(header.nom_voltage, voltage);
            assert_eq!(header.nom_temperature, temperature);
            assert_eq!(header.operating_conditions.voltage, voltage);
            assert_eq!(header.operating_conditions.temperature, temperature);
            assert_eq!(header.input_threshold_pct_rise, 50.0);
            assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
            assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
            assert_eq!(header.slew_derate_from_library, 1.0);
            assert_eq!(header.delay_template.name, "TIMING_DELAY_7x7ds1");
            assert_eq!(header.delay_template.variable_1, "input_net_transition");
            assert_eq!(
                header.delay_template.variable_2,
                "total_output_net_capacitance"
            );
            assert_eq!(header.delay_template.index_1.len(), 7);
            assert_eq!(header.delay_template.index_2.len(), 7);
            assert!(near(header.delay_template.index_1[0], 0.0186e-9, 1e-9));
        }
    }

    #[test]
    fn kit_dfrbp_1_reads_in_si_units() {
        let cell = read_kit(&kit_path("typ_1p20V_25C"))
            .unwrap()
            .cell("sg13g2_dfrbp_1")
            .unwrap();
        assert_eq!(cell.area, 52.6176);

        let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        for name in ["Q", "Q_N", "CLK", "D", "RESET_B"] {
            assert!(names.contains(&name), "{name} missing from {names:?}");
        }

        let q = cell.pins.iter().find(|pin| pin.name == "Q").unwrap();
        assert_eq!(q.direction, "output");
        assert!(near(q.max_capacitance.unwrap(), 0.3e-12, 1e-9));

        let clocked = q
            .timing
            .iter()
            .find(|timing| timing.related_pin == "CLK")
            .unwrap();
        assert_eq!(clocked.timing_type, "rising_edge");
        assert_eq!(clocked.timing_sense, "non_unate");
        let kinds: Vec<&str> = clocked
            .tables
            .iter()
            .map(|(kind, _)| kind.as_str())
            .collect();
        assert_eq!(kinds, DELAY_TABLES);
        for (_, table) in &clocked.tables {
            assert_eq!(table.values.len(), 7);
            assert!(table.values.iter().all(|row| row.len() == 7));
            assert!(near(table.index_1[0], 0.0186e-9, 1e-9));
            assert!(table
                .values
                .iter()
                .flatten()
                .all(|value| *value > 0.0 && *value < 1e-8));
        }

        let clear = q
            .timing
            .iter()
            .find(|timing| timing.timing_type == "clear")
            .unwrap();
        assert_eq!(clear.related_pin, "RESET_B");
        let d = cell.pins.iter().find(|pin| pin.name == "D").unwrap();
        assert!(d.timing.iter().all(|timing| timing.tables.is_empty()));
    }

    #[test]
    fn kit_dfrbp_2_carries_its_own_load_index() {
        let cell = read_kit(&kit_path("typ_1p20V_25C"))
            .unwrap()
            .cell("sg13g2_dfrbp_2")
            .unwrap();
        let q = cell.pins.iter().find(|pin| pin.name == "Q").unwrap();
        assert!(near(q.max_capacitance.unwrap(), 0.6e-12, 1e-9));

        let (_, table) = &q.timing[0].tables[0];
        assert_eq!(table.index_2.len(), 7);
        assert!(near(*table.index_2.last().unwrap(), 0.6e-12, 1e-9));
        assert_eq!(table.values.len(), table.index_1.len());
    }

    #[test]
    fn missing_header_field_is_named() {
        for field in HEADER_FIELDS {
            let text: String = SMALL_KIT
                .lines()
                .filter(|line| {
                    let line = line.trim_start();
                    !(line.starts_with(&format!("{field} :"))
                        || line.starts_with(&format!("{field} (")))
                })
                .map(|line| format!("{line}\n"))
                .collect();
            let path = scratch_file(&format!("without-{field}"), &text);
            let message = error_text(read_kit(&path).unwrap().header());
            assert!(
                message.contains(&format!("no {field}")),
                "{field}: {message}"
            );
            assert!(
                message.contains(&path.display().to_string()),
                "{field}: {message}"
            );
        }

        let text = SMALL_KIT.replace("cell_rise (delay_2x3)", "cell_rise (delay_9x9)");
        let message = error_text(
            read_kit(&scratch_file("without-template", &text))
                .unwrap()
                .header(),
        );
        assert!(
            message.contains("no lu_table_template delay_9x9"),
            "{message}"
        );
    }

    #[test]
    fn missing_cell_is_named() {
        let kit = read_kit(&scratch_file("missing-cell", SMALL_KIT)).unwrap();
        assert_eq!(kit.cell("test_buffer").unwrap().area, 5.5);
        let message = error_text(kit.cell("test_nosuch_1"));
        assert!(message.contains("no cell test_nosuch_1"), "{message}");
    }

    #[test]
    fn garbled_table_is_named() {
        let kit = read_kit(&scratch_file("garbled-index", &SMALL_KIT.replace("index_1 (\"0.01, 0.1\")", "index_1 (\"0.01, x\")")));
        let message = match kit {
            Ok(kit) => error_text(kit.cell("test_buffer")),
            Err(error) => format!("{error:#}"),
        };
        assert!(message.contains("index_1") && message.contains("\"x\" is not a number"), "{message}");

        let short = SMALL_KIT.replace("\"0.1, 0.2, 0.3\", \\\n", "");
        assert_ne!(short, SMALL_KIT);
        let path = scratch_file("short-values", &short);
        let message = match read_kit(&path) {
            Ok(kit) => error_text(kit.cell("test_buffer")),
            Err(error) => format!("{error:#}"),
        };
        assert!(message.contains("1 rows for 2 index_1 points"), "{message}");
        assert!(message.contains(&path.display().to_string()), "{message}");
    }

    #[test]
    fn non_positive_max_capacitance_is_refused() {
        let kit = read_kit(&scratch_file("max-cap", SMALL_KIT)).unwrap();
        assert!(kit.cell("test_buffer").is_ok());
        let tiny = scratch_file("max-cap-tiny", &SMALL_KIT.replace("max_capacitance : 0.1;", "max_capacitance : 1e-300;"));
        assert!(read_kit(&tiny).unwrap().cell("test_buffer").is_ok());
        for value in ["0", "-0.1"] {
            let path = scratch_file("max-cap", &SMALL_KIT.replace("max_capacitance : 0.1;", &format!("max_capacitance : {value};")));
            let message = match read_kit(&path) {
                Ok(kit) => error_text(kit.cell("test_buffer")),
                Err(error) => format!("{error:#}"),
            };
            assert!(message.contains("max_capacitance") && message.contains(&path.display().to_string()), "{value}: {message}");
        }
    }

    #[test]
    fn missing_file_is_named() {
        let path =
            std::env::temp_dir().join("nokit/libs.ref/nokit_stdcell/lib/nokit_stdcell_typ.lib");
        let path = path.as_path();
        let message = error_text(read_kit(path));
        assert!(message.contains(&path.display().to_string()), "{message}");
    }

    #[test]
    fn garbled_files_fail() {
        let unclosed = SMALL_KIT.trim_end().trim_end_matches('}');
        let message = error_text(read_kit(&scratch_file("unclosed", unclosed)));
        assert!(message.contains("unbalanced brace"), "{message}");

        let extra = format!("{SMALL_KIT}}}\n");
        let message = error_text(read_kit(&scratch_file("extra-brace", &extra)));
        assert!(message.contains("unbalanced brace"), "{message}");

        for (name, text) in [
            (
                "open-comment",
                SMALL_KIT
                    .replace("/* hand-written", "/* never closed")
                    .replace("reader tests */", "reader tests"),
            ),
            ("open-quote", SMALL_KIT.replace("\"1ns\"", "\"1ns")),
            (
                "no-colon",
                SMALL_KIT.replace("nom_process : 1;", "nom_process 1;"),
            ),
            (
                "not-library",
                SMALL_KIT.replace("library (busarc_test)", "cell (busarc_test)"),
            ),
        ] {
            assert!(
                read_kit(&scratch_file(name, &text)).is_err(),
                "{name} parsed"
            );
        }

        let bad_number = SMALL_KIT.replace("nom_voltage : 1.2;", "nom_voltage : high;");
        let message = error_text(
            read_kit(&scratch_file("bad-number", &bad_number))
                .unwrap()
                .header(),
        );
        assert!(
            message.contains("nom_voltage \"high\" is not a number"),
            "{message}"
        );
    }
}
