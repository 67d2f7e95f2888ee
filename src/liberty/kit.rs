use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use super::format::number;
use super::header::{
    load_unit_scale, unit_scale, Axis, Header, OperatingConditions, Quantity, Template, Units,
};
use super::syntax::{parse, Attribute, Group};
use super::validate::check_table;
use crate::kit::Corner;
use crate::table::Table;

// An index point outside these ranges cannot be meant. They catch a unit line changed
// without its numbers, which would otherwise scale every deck by a thousand.
pub const SLEW_RANGE: (f64, f64) = (0.1e-12, 100e-9);
pub const LOAD_RANGE: (f64, f64) = (0.01e-15, 100e-12);

// header against the corner
pub const VOLTAGE_TOLERANCE: f64 = 1e-4; // V
pub const TEMPERATURE_TOLERANCE: f64 = 0.01; // C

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
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub rise_capacitance_range: Option<(f64, f64)>,
    pub fall_capacitance_range: Option<(f64, f64)>,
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

    // A corner that the kit does not ship has no header to check against.
    pub fn check_corner(&self, corner: &Corner) -> Result<()> {
        let units = self.units()?;
        let conditions = self.conditions_group()?;
        let in_conditions = format!("operating_conditions ({}) ", conditions.name());
        for (group, label, prefix) in [
            (&self.root, String::new(), "nom_"),
            (conditions, in_conditions, ""),
        ] {
            for (quantity, wanted, scale, tolerance, unit) in [
                ("voltage", corner.vdd, units.voltage, VOLTAGE_TOLERANCE, "V"),
                ("temperature", corner.temp, 1.0, TEMPERATURE_TOLERANCE, "C"),
            ] {
                let name = format!("{prefix}{quantity}");
                let attribute = self.attribute(group, &name)?;
                let found = self.parse_number(attribute, attribute.text())? * scale;
                if !((found - wanted).abs() <= tolerance) {
                    bail!(
                        "kit Liberty {} line {}: {label}{name} is {} {unit}, but the decks of corner {} run at {} {unit}",
                        self.path.display(),
                        attribute.line,
                        number(found),
                        corner.name,
                        number(wanted)
                    );
                }
            }
        }
        Ok(())
    }

    fn units(&self) -> Result<Units> {
        Ok(Units {
            time: self.unit(Quantity::Time, "time_unit")?,
            cap: self.load_unit()?,
            voltage: self.unit(Quantity::Voltage, "voltage_unit")?,
            resistance: self.unit(Quantity::Resistance, "pulling_resistance_unit")?,
            current: self.unit(Quantity::Current, "current_unit")?,
            power: self.unit(Quantity::Power, "leakage_power_unit")?,
        })
    }

    fn unit(&self, quantity: Quantity, name: &str) -> Result<f64> {
        let attribute = self.attribute(&self.root, name)?;
        unit_scale(quantity, attribute.text()).map_err(|reason| {
            anyhow!(
                "kit Liberty {} line {}: {name} {reason}",
                self.path.display(),
                attribute.line
            )
        })
    }

    fn load_unit(&self) -> Result<f64> {
        let attribute = self.attribute(&self.root, "capacitive_load_unit")?;
        let (count, unit) = self.capacitive_load_unit()?;
        load_unit_scale(count, &unit).map_err(|reason| {
            anyhow!(
                "kit Liberty {} line {}: capacitive_load_unit {reason}",
                self.path.display(),
                attribute.line
            )
        })
    }

    // Slews and loads must lie in SLEW_RANGE and LOAD_RANGE once converted, so the
    // error names the unit line, whose text is the likelier fault than the numbers.
    fn index(&self, group: &Group, name: &str, variable: &str, units: Units) -> Result<Vec<f64>> {
        let axis = Units::axis(variable).with_context(|| {
            format!(
                "kit Liberty {} line {}: {} ({})",
                self.path.display(),
                group.line,
                group.kind,
                group.name()
            )
        })?;
        let scale = units.of_axis(axis);
        let values = self.numbers(group, name, scale)?;
        let (unit_name, (low, high), shown, range) = match axis {
            Axis::Slew => ("time_unit", SLEW_RANGE, 1e12, "ps"),
            Axis::Load => ("capacitive_load_unit", LOAD_RANGE, 1e15, "fF"),
        };
        let Some(value) = values.iter().find(|value| !(low..=high).contains(*value)) else {
            return Ok(values);
        };

        // blame the unit line
        let unit = self.attribute(&self.root, unit_name)?;
        let unit_text = match axis {
            Axis::Slew => format!("{:?}", unit.text()),
            Axis::Load => format!("({})", unit.values.join(", ")),
        };
        bail!(
            "kit Liberty {} line {}: {unit_name} {unit_text} does not match the numbers: {name} of {} ({}) at line {} holds {}, which reads {} {range}, outside {} to {} {range}",
            self.path.display(),
            unit.line,
            group.kind,
            group.name(),
            self.attribute(group, name)?.line,
            number(value / scale),
            number(value * shown),
            number(low * shown),
            number(high * shown)
        )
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
        let group = self.conditions_group()?;
        Ok(OperatingConditions {
            name: group.name().to_string(),
            process: self.number(group, "process")?,
            temperature: self.number(group, "temperature")?,
            voltage: self.number(group, "voltage")? * units.voltage,
        })
    }

    fn conditions_group(&self) -> Result<&Group> {
        let chosen = match self.root.attribute("default_operating_conditions") {
            Some(default) => {
                let name = default.text();
                self.root
                    .groups("operating_conditions")
                    .find(|group| group.name() == name)
            }
            None => self.root.groups("operating_conditions").next(),
        };
        chosen.ok_or_else(|| {
            anyhow!(
                "kit Liberty {}: no operating_conditions",
                self.path.display()
            )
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
        let index_1 = self.index(group, "index_1", &variable_1, units)?;
        let index_2 = self.index(group, "index_2", &variable_2, units)?;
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
        let capacitance = |attribute| self.pin_capacitance(pin, name, attribute, units);
        let range = |attribute| self.pin_capacitance_range(pin, name, attribute, units);

        // delay tables per arc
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
            capacitance: capacitance("capacitance")?,
            rise_capacitance: capacitance("rise_capacitance")?,
            fall_capacitance: capacitance("fall_capacitance")?,
            rise_capacitance_range: range("rise_capacitance_range")?,
            fall_capacitance_range: range("fall_capacitance_range")?,
            max_capacitance: capacitance("max_capacitance")?,
            timing,
        })
    }

    fn pin_capacitance(
        &self,
        pin: &Group,
        name: &str,
        attribute: &str,
        units: Units,
    ) -> Result<Option<f64>> {
        let Some(found) = pin.attribute(attribute) else {
            return Ok(None);
        };
        let value = self.parse_number(found, found.text())?;
        if !(value.is_finite() && value > 0.0) {
            bail!(
                "kit Liberty {} line {}: pin {name} {attribute} {} is not a capacitance",
                self.path.display(),
                found.line,
                found.text().trim()
            );
        }
        Ok(Some(value * units.cap))
    }

    // A range is written as two numbers, least first.
    fn pin_capacitance_range(
        &self,
        pin: &Group,
        name: &str,
        attribute: &str,
        units: Units,
    ) -> Result<Option<(f64, f64)>> {
        let Some(found) = pin.attribute(attribute) else {
            return Ok(None);
        };
        let refused = || {
            anyhow!(
                "kit Liberty {} line {}: pin {name} {attribute} ({}) is not two capacitances, least first",
                self.path.display(),
                found.line,
                found.values.join(", ")
            )
        };
        let values = found
            .values
            .iter()
            .flat_map(|value| number_list(value))
            .collect::<Result<Vec<f64>>>()
            .map_err(|_| refused())?;
        match values.as_slice() {
            [least, greatest]
                if least.is_finite()
                    && *least > 0.0
                    && greatest.is_finite()
                    && least <= greatest =>
            {
                Ok(Some((least * units.cap, greatest * units.cap)))
            }
            _ => Err(refused()),
        }
    }

    fn table(&self, group: &Group, units: Units) -> Result<Table> {
        let template = self.template_group(group.name())?;
        let variable_1 = self.text(template, "variable_1")?;
        let variable_2 = self.text(template, "variable_2")?;

        // own index over the template's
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
        let index_1 = self.index(source_1, "index_1", &variable_1, units)?;
        let index_2 = self.index(source_2, "index_2", &variable_2, units)?;

        // values in seconds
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
    use crate::liberty::model::{Cell, Direction, Library, Sequential, Timing};
    use crate::liberty::test_support::*;
    use crate::liberty::writer::render;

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
        let kit = read_kit(&scratch_file(
            "garbled-index",
            &SMALL_KIT.replace("index_1 (\"0.01, 0.1\")", "index_1 (\"0.01, x\")"),
        ));
        let message = match kit {
            Ok(kit) => error_text(kit.cell("test_buffer")),
            Err(error) => format!("{error:#}"),
        };
        assert!(
            message.contains("index_1") && message.contains("\"x\" is not a number"),
            "{message}"
        );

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
        let tiny = scratch_file(
            "max-cap-tiny",
            &SMALL_KIT.replace("max_capacitance : 0.1;", "max_capacitance : 1e-300;"),
        );
        assert!(read_kit(&tiny).unwrap().cell("test_buffer").is_ok());
        for value in ["0", "-0.1"] {
            let path = scratch_file(
                "max-cap",
                &SMALL_KIT.replace(
                    "max_capacitance : 0.1;",
                    &format!("max_capacitance : {value};"),
                ),
            );
            let message = match read_kit(&path) {
                Ok(kit) => error_text(kit.cell("test_buffer")),
                Err(error) => format!("{error:#}"),
            };
            assert!(
                message.contains("max_capacitance")
                    && message.contains(&path.display().to_string()),
                "{value}: {message}"
            );
        }
    }

    #[test]
    fn kit_dfrbp_1_reads_pin_capacitances() {
        let cell = read_kit(&kit_path("typ_1p20V_25C"))
            .unwrap()
            .cell("sg13g2_dfrbp_1")
            .unwrap();
        let clock = cell.pins.iter().find(|pin| pin.name == "CLK").unwrap();
        assert!(near(clock.capacitance.unwrap(), 2.79631e-15, 1e-9));
        assert!(near(clock.rise_capacitance.unwrap(), 2.96996e-15, 1e-9));
        assert!(near(clock.fall_capacitance.unwrap(), 2.53584e-15, 1e-9));
        let (least, greatest) = clock.rise_capacitance_range.unwrap();
        assert!(near(least, 2.71744e-15, 1e-9) && near(greatest, 3.16917e-15, 1e-9));
        let (least, greatest) = clock.fall_capacitance_range.unwrap();
        assert!(near(least, 2.53584e-15, 1e-9) && near(greatest, 3.07487e-15, 1e-9));
        for pin in &cell.pins {
            assert_eq!(
                pin.capacitance.is_some(),
                pin.direction == "input",
                "{}",
                pin.name
            );
        }
    }

    #[test]
    fn garbled_pin_capacitance_is_refused_with_its_line() {
        let with_ranges = SMALL_KIT.replace(
            "capacitance : 0.002;",
            "capacitance : 0.002;\n  rise_capacitance : 0.0021;\n  fall_capacitance : 0.0019;\n  rise_capacitance_range (0.002, 0.0022);\n  fall_capacitance_range (0.0018, 0.0019);",
        );
        let pin = read_kit(&scratch_file("pin-cap", &with_ranges))
            .unwrap()
            .cell("test_buffer")
            .unwrap()
            .pins
            .remove(0);
        assert!(near(pin.capacitance.unwrap(), 2.0e-15, 1e-9));
        assert!(near(pin.fall_capacitance.unwrap(), 1.9e-15, 1e-9));
        let (least, greatest) = pin.rise_capacitance_range.unwrap();
        assert!(near(least, 2.0e-15, 1e-9) && near(greatest, 2.2e-15, 1e-9));

        let equal_ends = with_ranges.replace("(0.0018, 0.0019)", "(0.0019, 0.0019)");
        let kit = read_kit(&scratch_file("pin-cap-equal", &equal_ends)).unwrap();
        assert!(kit.cell("test_buffer").is_ok());

        for (attribute, from, to, line) in [
            (
                "capacitance",
                "capacitance : 0.002;",
                "capacitance : 2fF;",
                38,
            ),
            ("rise_capacitance", "0.0021;", "-0.0021;", 39),
            ("fall_capacitance", "0.0019;", "0;", 40),
            (
                "rise_capacitance_range",
                "(0.002, 0.0022)",
                "(0.002, x)",
                41,
            ),
            ("rise_capacitance_range", "(0.002, 0.0022)", "(0.002)", 41),
            (
                "fall_capacitance_range",
                "(0.0018, 0.0019)",
                "(0.0019, 0.0018)",
                42,
            ),
        ] {
            let path = scratch_file("pin-cap-garbled", &with_ranges.replacen(from, to, 1));
            let message = match read_kit(&path) {
                Ok(kit) => error_text(kit.cell("test_buffer")),
                Err(error) => format!("{error:#}"),
            };
            assert!(
                message.contains(&format!("line {line}: "))
                    && message.contains(attribute)
                    && message.contains(&path.display().to_string()),
                "{to}: {message}"
            );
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
                    .replace("/* small library", "/* never closed")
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

    // UNITS
    const KIT_CELLS: [&str; 7] = [
        "sg13g2_dfrbp_1",
        "sg13g2_dfrbp_2",
        "sg13g2_sdfrbpq_1",
        "sg13g2_dlhq_1",
        "sg13g2_dllrq_1",
        "sg13g2_slgcp_1",
        "sg13g2_lgcp_1",
    ];

    fn typical_text() -> String {
        fs::read_to_string(kit_path("typ_1p20V_25C")).unwrap()
    }

    fn edited(text: &str, from: &str, to: &str) -> String {
        assert_eq!(text.matches(from).count(), 1, "{from}");
        text.replace(from, to)
    }

    fn case_path(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases")
            .join(name)
    }

    #[test]
    fn kit_in_equal_units_reads_the_same() {
        let real = read_kit(&kit_path("typ_1p20V_25C")).unwrap();
        let mut text = typical_text();
        for (from, to) in [
            ("time_unit : \"1ns\";", "time_unit : \"1000ps\";"),
            (
                "capacitive_load_unit (1,pf);",
                "capacitive_load_unit (1000,ff);",
            ),
            ("voltage_unit : \"1V\";", "voltage_unit : \"1000mV\";"),
            (
                "pulling_resistance_unit : \"1kohm\";",
                "pulling_resistance_unit : \"1000ohm\";",
            ),
            ("current_unit : \"1uA\";", "current_unit : \"1000nA\";"),
            (
                "leakage_power_unit : \"1pW\";",
                "leakage_power_unit : \"1000fW\";",
            ),
        ] {
            text = edited(&text, from, to);
        }
        let scaled = read_kit(&scratch_file("equal-units", &text)).unwrap();
        assert_eq!(scaled.units().unwrap(), real.units().unwrap());

        let expected = real.header().unwrap();
        let mut header = scaled.header().unwrap();
        assert_eq!(header.time_unit, "1000ps");
        assert_eq!(header.capacitive_load_unit, (1000.0, "ff".to_string()));
        header.time_unit = expected.time_unit.clone();
        header.capacitive_load_unit = expected.capacitive_load_unit.clone();
        header.voltage_unit = expected.voltage_unit.clone();
        header.pulling_resistance_unit = expected.pulling_resistance_unit.clone();
        header.current_unit = expected.current_unit.clone();
        header.leakage_power_unit = expected.leakage_power_unit.clone();
        assert_eq!(header, expected);

        for cell in KIT_CELLS {
            assert_eq!(
                scaled.cell(cell).unwrap(),
                real.cell(cell).unwrap(),
                "{cell}"
            );
        }
    }

    fn same_reading(first: f64, second: f64) -> bool {
        near(first, second, 1e-12)
    }

    fn same_table(first: &Table, second: &Table) -> bool {
        let pairs = first
            .index_1
            .iter()
            .zip(&second.index_1)
            .chain(first.index_2.iter().zip(&second.index_2))
            .chain(
                first
                    .values
                    .iter()
                    .flatten()
                    .zip(second.values.iter().flatten()),
            );
        first.index_1.len() == second.index_1.len()
            && first.index_2.len() == second.index_2.len()
            && first.values.len() == second.values.len()
            && pairs.into_iter().all(|(a, b)| same_reading(*a, *b))
    }

    #[test]
    fn small_kit_in_ns_and_ps_reads_the_same() {
        let nanoseconds = read_kit(&case_path("kit_units_ns.lib")).unwrap();
        let picoseconds = read_kit(&case_path("kit_units_ps.lib")).unwrap();

        let (first, second) = (nanoseconds.header().unwrap(), picoseconds.header().unwrap());
        assert_eq!(
            (first.time_unit.as_str(), second.time_unit.as_str()),
            ("1ns", "1ps")
        );
        assert!(same_reading(first.nom_voltage, 1.2) && same_reading(second.nom_voltage, 1.2));
        assert!(same_reading(second.operating_conditions.voltage, 1.2));
        for (a, b) in first
            .delay_template
            .index_1
            .iter()
            .zip(&second.delay_template.index_1)
            .chain(
                first
                    .delay_template
                    .index_2
                    .iter()
                    .zip(&second.delay_template.index_2),
            )
        {
            assert!(same_reading(*a, *b), "{a} against {b}");
        }

        let (first, second) = (
            nanoseconds.cell("units_dfrbp_1").unwrap(),
            picoseconds.cell("units_dfrbp_1").unwrap(),
        );
        assert_eq!(first.pins.len(), second.pins.len());
        for (a, b) in first.pins.iter().zip(&second.pins) {
            assert_eq!(a.max_capacitance.is_some(), b.max_capacitance.is_some());
            if let (Some(x), Some(y)) = (a.max_capacitance, b.max_capacitance) {
                assert!(same_reading(x, y), "{}: {x} against {y}", a.name);
            }
            for (x, y) in a.timing.iter().zip(&b.timing) {
                for ((kind, table), (_, other)) in x.tables.iter().zip(&y.tables) {
                    assert!(same_table(table, other), "{} {kind}", a.name);
                }
            }
        }
        let q_n = first.pins.iter().find(|pin| pin.name == "Q_N").unwrap();
        assert!(near(
            *q_n.timing[0].tables[0].1.index_2.last().unwrap(),
            0.6e-12,
            1e-12
        ));
    }

    fn scaled_line(line: &str) -> bool {
        let line = line.trim_start();
        [
            "index_1",
            "index_2",
            "\"",
            "capacitance",
            "rise_capacitance",
            "fall_capacitance",
            "max_capacitance",
            "nom_voltage",
            "voltage :",
            "voltage_map (VDD",
        ]
        .iter()
        .any(|key| line.starts_with(key))
    }

    fn line_numbers(line: &str) -> Vec<f64> {
        let line = line.trim().trim_end_matches(['\\', ' ', ',']);
        let body = match (line.find('"'), line.find(':'), line.find(',')) {
            (Some(start), _, _) => &line[start..],
            (None, Some(colon), _) => &line[colon + 1..],
            (None, None, Some(comma)) => &line[comma + 1..],
            _ => "",
        };
        body.split(',')
            .map(|item| item.trim_matches(|c: char| "\"(); ".contains(c)))
            .filter(|item| !item.is_empty())
            .map(|item| {
                item.parse::<f64>()
                    .unwrap_or_else(|_| panic!("{item:?} in {line:?}"))
            })
            .collect()
    }

    fn unit_library(kit: &KitLibrary) -> Library {
        let corner = crate::kit::kit_corner("tt").unwrap();
        let read = kit.cell("units_dfrbp_1").unwrap();
        let mut pins = Vec::new();
        for kit_pin in &read.pins {
            let direction = if kit_pin.direction == "output" {
                Direction::Output
            } else {
                Direction::Input
            };
            let mut entry = pin(&kit_pin.name, direction);
            entry.max_capacitance = kit_pin.max_capacitance;
            if direction == Direction::Input {
                entry.capacitance = Some((1.9e-15, 2.0e-15, 1.8e-15));
            } else {
                entry.function = Some(if kit_pin.name == "Q" { "IQ" } else { "IQN" }.to_string());
            }
            for timing in &kit_pin.timing {
                let table = |kind: &str| {
                    timing
                        .tables
                        .iter()
                        .find(|(name, _)| name == kind)
                        .map(|(_, table)| table.clone())
                };
                entry.timing.push(Timing {
                    related_pin: timing.related_pin.clone(),
                    timing_type: timing.timing_type.clone(),
                    timing_sense: timing.timing_sense.clone(),
                    cell_rise: table("cell_rise"),
                    rise_transition: table("rise_transition"),
                    cell_fall: table("cell_fall"),
                    fall_transition: table("fall_transition"),
                });
            }
            pins.push(entry);
        }
        Library {
            name: "busarc_tt".to_string(),
            header: kit.header().unwrap().at_corner(&corner),
            comments: Vec::new(),
            cells: vec![Cell {
                name: read.name.clone(),
                area: read.area,
                pins,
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

    // every value times 1000
    #[test]
    fn library_is_written_in_the_kit_units() {
        let nanoseconds = unit_library(&read_kit(&case_path("kit_units_ns.lib")).unwrap());
        let mut picoseconds = nanoseconds.clone();
        picoseconds.header = read_kit(&case_path("kit_units_ps.lib"))
            .unwrap()
            .header()
            .unwrap()
            .at_corner(&crate::kit::kit_corner("tt").unwrap());
        let first = render(&nanoseconds).unwrap();
        let second = render(&picoseconds).unwrap();
        assert!(
            second.contains("time_unit : \"1ps\";")
                && second.contains("capacitive_load_unit (1, ff);")
        );
        assert!(second.contains("voltage_map (VDD, 1200);"));
        assert_eq!(first.lines().count(), second.lines().count());

        let mut scaled = 0;
        for (a, b) in first.lines().zip(second.lines()) {
            let key = a.trim_start();
            if key.contains("_unit") {
                continue;
            }
            if !scaled_line(a) {
                assert_eq!(a, b);
                continue;
            }
            let (x, y) = (line_numbers(a), line_numbers(b));
            assert!(!x.is_empty() && x.len() == y.len(), "{a} against {b}");
            for (x, y) in x.iter().zip(&y) {
                assert!(near(*y, 1000.0 * x, 1e-9), "{a} against {b}");
            }
            scaled += 1;
        }
        assert!(scaled > 40, "only {scaled} lines scaled");
    }

    // unit lines edited, numbers kept
    #[test]
    fn unit_line_edited_without_its_numbers_is_refused() {
        for (from, to, line, expected) in [
            ("time_unit : \"1ns\";", "time_unit : \"1ps\";", 28, "time_unit \"1ps\" does not match the numbers: index_1 of lu_table_template (TIMING_DELAY_7x7ds1)"),
            ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", 24, "capacitive_load_unit (1, ff) does not match the numbers: index_2 of lu_table_template (TIMING_DELAY_7x7ds1)"),
        ] {
            let path = scratch_file("unit-edited", &edited(&typical_text(), from, to));
            let message = error_text(read_kit(&path).unwrap().header());
            assert!(message.contains(&format!("{} line {line}: ", path.display())), "{message}");
            assert!(message.contains(expected), "{message}");
        }

        let path = scratch_file(
            "time-edited",
            &edited(
                &typical_text(),
                "time_unit : \"1ns\";",
                "time_unit : \"1ps\";",
            ),
        );
        let message = error_text(read_kit(&path).unwrap().header());
        assert!(
            message.contains("holds 0.0186, which reads 0.0186 ps, outside 0.1 to 100000 ps"),
            "{message}"
        );
        let path = scratch_file(
            "load-edited",
            &edited(
                &typical_text(),
                "capacitive_load_unit (1,pf);",
                "capacitive_load_unit (1,ff);",
            ),
        );
        let message = error_text(read_kit(&path).unwrap().header());
        assert!(
            message.contains("holds 0.001, which reads 0.001 fF, outside 0.01 to 100000 fF"),
            "{message}"
        );
    }

    #[test]
    fn unknown_unit_is_refused_with_its_line() {
        for (from, to, line, expected) in [
            (
                "time_unit : \"1ns\";",
                "time_unit : \"1parsec\";",
                28,
                "time_unit \"1parsec\" is not a unit of time",
            ),
            (
                "capacitive_load_unit (1,pf);",
                "capacitive_load_unit (1,xf);",
                24,
                "capacitive_load_unit (1, xf) is not a unit of capacitance",
            ),
            (
                "voltage_unit : \"1V\";",
                "voltage_unit : \"1kV\";",
                29,
                "voltage_unit \"1kV\" is not a unit of voltage",
            ),
            (
                "pulling_resistance_unit : \"1kohm\";",
                "pulling_resistance_unit : \"1furlong\";",
                27,
                "pulling_resistance_unit \"1furlong\" is not a unit of resistance",
            ),
            (
                "current_unit : \"1uA\";",
                "current_unit : \"1kA\";",
                25,
                "current_unit \"1kA\" is not a unit of current",
            ),
            (
                "leakage_power_unit : \"1pW\";",
                "leakage_power_unit : \"1W\";",
                26,
                "leakage_power_unit \"1W\" is not a unit of power",
            ),
            (
                "time_unit : \"1ns\";",
                "time_unit : \"0ns\";",
                28,
                "time_unit \"0ns\" has a multiplier that is not a positive number",
            ),
        ] {
            let path = scratch_file("unknown-unit", &edited(&typical_text(), from, to));
            let kit = read_kit(&path).unwrap();
            for message in [
                error_text(kit.header()),
                error_text(kit.cell("sg13g2_dfrbp_1")),
            ] {
                assert!(
                    message.contains(&format!("{} line {line}: {expected}", path.display())),
                    "{message}"
                );
            }
        }
    }

    // both bounds, template and own index
    #[test]
    fn index_guard_just_inside_and_past() {
        let template_1 = "index_1 (\"0.01, 0.1\");";
        let template_2 = "index_2 (\"0.001, 0.01, 0.1\");";
        for (from, inside, past, unit, line) in [
            (
                template_1,
                "index_1 (\"0.000101, 0.1\");",
                "index_1 (\"0.000099, 0.1\");",
                "time_unit \"1ns\"",
                4,
            ),
            (
                template_1,
                "index_1 (\"0.01, 99.9\");",
                "index_1 (\"0.01, 100.1\");",
                "time_unit \"1ns\"",
                4,
            ),
            (
                template_2,
                "index_2 (\"0.0000101, 0.01, 0.1\");",
                "index_2 (\"0.0000099, 0.01, 0.1\");",
                "capacitive_load_unit (1, pf)",
                9,
            ),
            (
                template_2,
                "index_2 (\"0.001, 0.01, 99.9\");",
                "index_2 (\"0.001, 0.01, 100.1\");",
                "capacitive_load_unit (1, pf)",
                9,
            ),
        ] {
            let kit = read_kit(&scratch_file(
                "guard-inside",
                &edited(SMALL_KIT, from, inside),
            ))
            .unwrap();
            assert!(
                kit.header().is_ok(),
                "{inside}: {}",
                error_text(kit.header())
            );
            assert!(kit.cell("test_buffer").is_ok(), "{inside}");

            let path = scratch_file("guard-past", &edited(SMALL_KIT, from, past));
            let kit = read_kit(&path).unwrap();
            for message in [
                error_text(kit.header()),
                error_text(kit.cell("test_buffer")),
            ] {
                assert!(
                    message.contains(&format!(
                        "{} line {line}: {unit} does not match the numbers",
                        path.display()
                    )),
                    "{past}: {message}"
                );
                assert!(
                    message.contains("lu_table_template (delay_2x3) at line 31")
                        || message.contains("lu_table_template (delay_2x3) at line 32"),
                    "{message}"
                );
            }
        }

        // own index past the load bound
        let own = SMALL_KIT.replace(
            "cell_rise (delay_2x3) {\n",
            "cell_rise (delay_2x3) {\n      index_2 (\"0.001, 0.01, 100.1\");\n",
        );
        let path = scratch_file("guard-own-index", &own);
        let kit = read_kit(&path).unwrap();
        assert!(kit.header().is_ok());
        let message = error_text(kit.cell("test_buffer"));
        assert!(message.contains("line 9: capacitive_load_unit (1, pf) does not match the numbers: index_2 of cell_rise (delay_2x3) at line 48 holds 100.1"), "{message}");
        let own = own.replace("100.1", "99.9");
        assert!(read_kit(&scratch_file("guard-own-inside", &own))
            .unwrap()
            .cell("test_buffer")
            .is_ok());
    }

    // OPERATING POINT
    #[test]
    fn kit_headers_match_their_corners() {
        for (corner, file) in [
            ("tt", "typ_1p20V_25C"),
            ("ss", "slow_1p08V_125C"),
            ("ff", "fast_1p32V_m40C"),
        ] {
            let kit = read_kit(&kit_path(file)).unwrap();
            kit.check_corner(&crate::kit::kit_corner(corner).unwrap())
                .unwrap();
        }
        let path = kit_path("typ_1p20V_25C");
        let message = error_text(
            read_kit(&path)
                .unwrap()
                .check_corner(&crate::kit::kit_corner("ss").unwrap()),
        );
        assert!(
            message.contains(&format!(
                "{} line 48: nom_voltage is 1.2 V, but the decks of corner ss run at 1.08 V",
                path.display()
            )),
            "{message}"
        );
    }

    // tt header edited to 1.08 V, 125 C
    #[test]
    fn header_of_another_operating_point_is_refused() {
        let tt = crate::kit::kit_corner("tt").unwrap();
        let mut text = typical_text();
        for (from, to) in [
            ("nom_voltage : 1.2;", "nom_voltage : 1.08;"),
            ("nom_temperature : 25;", "nom_temperature : 125;"),
            (
                "    temperature : 25;\n    voltage : 1.2;",
                "    temperature : 125;\n    voltage : 1.08;",
            ),
        ] {
            text = edited(&text, from, to);
        }
        let path = scratch_file("slow-typical", &text);
        let message = error_text(read_kit(&path).unwrap().check_corner(&tt));
        assert!(
            message.contains(&format!(
                "{} line 48: nom_voltage is 1.08 V, but the decks of corner tt run at 1.2 V",
                path.display()
            )),
            "{message}"
        );

        let text = edited(&text, "nom_voltage : 1.08;", "nom_voltage : 1.2;");
        let text = edited(&text, "nom_temperature : 125;", "nom_temperature : 25;");
        let path = scratch_file("slow-conditions", &text);
        let message = error_text(read_kit(&path).unwrap().check_corner(&tt));
        assert!(message.contains(&format!("{} line 59: operating_conditions (sg13g2_stdcell_typ_1p20V_25C) voltage is 1.08 V, but the decks of corner tt run at 1.2 V", path.display())), "{message}");

        let text = edited(&text, "    voltage : 1.08;", "    voltage : 1.2;");
        let path = scratch_file("slow-temperature", &text);
        let message = error_text(read_kit(&path).unwrap().check_corner(&tt));
        assert!(message.contains(&format!("{} line 58: operating_conditions (sg13g2_stdcell_typ_1p20V_25C) temperature is 125 C, but the decks of corner tt run at 25 C", path.display())), "{message}");
    }

    #[test]
    fn operating_point_tolerance_just_inside_and_past() {
        let tt = crate::kit::kit_corner("tt").unwrap();
        assert!(read_kit(&scratch_file("point", SMALL_KIT))
            .unwrap()
            .check_corner(&tt)
            .is_ok());
        for (from, inside, past, line, name) in [
            (
                "nom_voltage : 1.2;",
                ["nom_voltage : 1.20009;", "nom_voltage : 1.19991;"],
                ["nom_voltage : 1.20011;", "nom_voltage : 1.19989;"],
                21,
                "nom_voltage",
            ),
            (
                "nom_temperature : 25;",
                ["nom_temperature : 25.009;", "nom_temperature : 24.991;"],
                ["nom_temperature : 25.011;", "nom_temperature : 24.989;"],
                20,
                "nom_temperature",
            ),
            (
                "\nvoltage : 1.2;",
                ["\nvoltage : 1.20009;", "\nvoltage : 1.19991;"],
                ["\nvoltage : 1.20011;", "\nvoltage : 1.19989;"],
                25,
                "operating_conditions (busarc_test_typ) voltage",
            ),
            (
                "\ntemperature : 25;",
                ["\ntemperature : 25.009;", "\ntemperature : 24.991;"],
                ["\ntemperature : 25.011;", "\ntemperature : 24.989;"],
                24,
                "operating_conditions (busarc_test_typ) temperature",
            ),
        ] {
            for inside in inside {
                let kit = read_kit(&scratch_file(
                    "point-inside",
                    &edited(SMALL_KIT, from, inside),
                ))
                .unwrap();
                assert!(kit.check_corner(&tt).is_ok(), "{inside}");
            }
            for past in past {
                let path = scratch_file("point-past", &edited(SMALL_KIT, from, past));
                let message = error_text(read_kit(&path).unwrap().check_corner(&tt));
                assert!(
                    message.contains(&format!("{} line {line}: {name} is ", path.display())),
                    "{past}: {message}"
                );
            }
        }

        // compared in SI: 1200 mV is 1.2 V
        let millivolts = SMALL_KIT
            .replace("voltage_unit : \"1V\";", "voltage_unit : \"1mV\";")
            .replace("voltage : 1.2;", "voltage : 1200;");
        assert!(read_kit(&scratch_file("point-mv", &millivolts))
            .unwrap()
            .check_corner(&tt)
            .is_ok());
        let message = error_text(
            read_kit(&scratch_file("point-mv-ss", &millivolts))
                .unwrap()
                .check_corner(&crate::kit::kit_corner("ss").unwrap()),
        );
        assert!(
            message.contains("nom_voltage is 1.2 V, but the decks of corner ss run at 1.08 V"),
            "{message}"
        );

        let garbled = edited(
            SMALL_KIT,
            "nom_temperature : 25;",
            "nom_temperature : warm;",
        );
        let message = error_text(
            read_kit(&scratch_file("point-garbled", &garbled))
                .unwrap()
                .check_corner(&tt),
        );
        assert!(
            message.contains("line 20: nom_temperature \"warm\" is not a number"),
            "{message}"
        );
    }
}
