use anyhow::{anyhow, bail, ensure, Result};
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Header {
    pub library_name: String,
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub operating_conditions: OperatingConditions,
    pub delay_template: Template,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Template {
    pub name: String,
    pub variable_1: String,
    pub variable_2: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

impl Header {
    pub fn time_scale(&self) -> Result<f64> {
        unit_scale(&self.time_unit, "s")
    }

    pub fn cap_scale(&self) -> Result<f64> {
        let (count, unit) = &self.capacitive_load_unit;
        Ok(count * prefix_scale(unit, "f")?)
    }

    pub(super) fn units(&self) -> Result<Units> {
        Units::from_strings(
            &self.time_unit,
            &self.capacitive_load_unit,
            &self.voltage_unit,
        )
    }
}

#[derive(Clone, Copy, Debug)]
pub(super) struct Units {
    pub(super) time: f64,
    pub(super) cap: f64,
    pub(super) voltage: f64,
}

impl Units {
    pub(super) fn from_strings(
        time_unit: &str,
        capacitive_load_unit: &(f64, String),
        voltage_unit: &str,
    ) -> Result<Units> {
        Ok(Units {
            time: unit_scale(time_unit, "s")?,
            cap: capacitive_load_unit.0 * prefix_scale(&capacitive_load_unit.1, "f")?,
            voltage: unit_scale(voltage_unit, "V")?,
        })
    }

    pub(super) fn of_variable(&self, variable: &str) -> Result<f64> {
        if variable.contains("transition") {
            Ok(self.time)
        } else if variable.contains("capacitance") {
            Ok(self.cap)
        } else {
            bail!("table variable {variable} has no known unit")
        }
    }
}

fn unit_scale(text: &str, base: &str) -> Result<f64> {
    let text = text.trim();
    let split = text
        .find(|c: char| c.is_ascii_alphabetic())
        .ok_or_else(|| anyhow!("unit {text:?} names no unit"))?;
    let (count, unit) = text.split_at(split);
    let count = match count.trim() {
        "" => 1.0,
        count => count
            .parse::<f64>()
            .map_err(|_| anyhow!("unit {text:?} has a bad multiplier"))?,
    };
    Ok(count * prefix_scale(unit, base)?)
}

fn prefix_scale(unit: &str, base: &str) -> Result<f64> {
    let unit = unit.trim();
    ensure!(
        unit.len() >= base.len()
            && unit
                .to_ascii_lowercase()
                .ends_with(&base.to_ascii_lowercase()),
        "unit {unit:?} is not a unit of {base}"
    );
    let scale = match &unit[..unit.len() - base.len()] {
        "" => 1.0,
        "f" | "F" => 1e-15,
        "p" | "P" => 1e-12,
        "n" | "N" => 1e-9,
        "u" | "U" => 1e-6,
        "m" => 1e-3,
        "k" | "K" => 1e3,
        "M" => 1e6,
        prefix => bail!("unit {unit:?} has an unknown prefix {prefix:?}"),
    };
    Ok(scale)
}

#[cfg(test)]
mod tests {
    use crate::liberty::test_support::*;

    #[test]
    fn unit_scales_follow_the_header() {
        let mut header = small_header();
        assert_eq!(header.time_scale().unwrap(), 1e-9);
        assert_eq!(header.cap_scale().unwrap(), 1e-12);

        header.time_unit = "10ps".to_string();
        header.capacitive_load_unit = (1.0, "ff".to_string());
        assert!(near(header.time_scale().unwrap(), 1e-11, 1e-12));
        assert!(near(header.cap_scale().unwrap(), 1e-15, 1e-12));

        header.time_unit = "1parsec".to_string();
        assert!(header.time_scale().is_err());
    }
}
