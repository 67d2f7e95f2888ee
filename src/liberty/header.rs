use anyhow::{anyhow, bail, Result};

use serde::{Deserialize, Serialize};

use super::format::number;
use crate::kit::Corner;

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
        unit_scale(Quantity::Time, &self.time_unit)
    }

    pub fn cap_scale(&self) -> Result<f64> {
        let (count, unit) = &self.capacitive_load_unit;
        load_unit_scale(*count, unit)
    }

    pub fn at_corner(&self, corner: &Corner) -> Header {
        let name = conditions_name(corner);
        Header {
            nom_temperature: corner.temp,
            nom_voltage: corner.vdd,
            operating_conditions: OperatingConditions {
                name,
                process: self.operating_conditions.process,
                temperature: corner.temp,
                voltage: corner.vdd,
            },
            ..self.clone()
        }
    }

    // "1ns", or ("1", "pf") for load
    pub(super) fn written_units(&self) -> Result<WrittenUnits> {
        let units = self.units()?;
        let text = |quantity: Quantity, scale: f64| -> Result<String> {
            let (multiplier, unit) = written_unit(quantity, scale).ok_or_else(|| {
                anyhow!(
                    "no written form for a {} unit of {scale:e}",
                    quantity.name()
                )
            })?;
            Ok(format!("{}{unit}", number(multiplier)))
        };
        let (multiplier, load_unit) = written_unit(Quantity::Capacitance, units.cap)
            .ok_or_else(|| anyhow!("no written form for a load unit of {:e}", units.cap))?;
        Ok(WrittenUnits {
            time: text(Quantity::Time, units.time)?,
            voltage: text(Quantity::Voltage, units.voltage)?,
            current: text(Quantity::Current, units.current)?,
            resistance: text(Quantity::Resistance, units.resistance)?,
            power: text(Quantity::Power, units.power)?,
            load: (number(multiplier), load_unit),
        })
    }

    pub(super) fn units(&self) -> Result<Units> {
        Ok(Units {
            time: unit_scale(Quantity::Time, &self.time_unit)?,
            cap: self.cap_scale()?,
            voltage: unit_scale(Quantity::Voltage, &self.voltage_unit)?,
            resistance: unit_scale(Quantity::Resistance, &self.pulling_resistance_unit)?,
            current: unit_scale(Quantity::Current, &self.current_unit)?,
            power: unit_scale(Quantity::Power, &self.leakage_power_unit)?,
        })
    }
}

// tt_1p20V_25C, ff_1p32V_m40C
pub fn conditions_name(corner: &Corner) -> String {
    let volts = format!("{:.6}", corner.vdd);
    let (whole, fraction) = volts.split_once('.').unwrap_or((&volts, ""));
    let fraction = fraction.trim_end_matches('0');
    let fraction = format!("{fraction:0<2}");
    let degrees = number(corner.temp);
    format!(
        "{}_{}p{fraction}V_{}C",
        corner.process,
        whole.replace('-', "m"),
        degrees.replace('-', "m").replace('.', "p")
    )
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub(super) struct Units {
    pub(super) time: f64,
    pub(super) cap: f64,
    pub(super) voltage: f64,
    pub(super) resistance: f64,
    pub(super) current: f64,
    pub(super) power: f64,
}

pub(super) struct WrittenUnits {
    pub(super) time: String,
    pub(super) voltage: String,
    pub(super) current: String,
    pub(super) resistance: String,
    pub(super) power: String,
    pub(super) load: (String, String),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(super) enum Axis {
    Slew,
    Load,
}

impl Units {
    pub(super) fn axis(variable: &str) -> Result<Axis> {
        if variable.contains("transition") {
            Ok(Axis::Slew)
        } else if variable.contains("capacitance") {
            Ok(Axis::Load)
        } else {
            bail!("table variable {variable} has no known unit")
        }
    }

    pub(super) fn of_axis(&self, axis: Axis) -> f64 {
        match axis {
            Axis::Slew => self.time,
            Axis::Load => self.cap,
        }
    }

    pub(super) fn of_variable(&self, variable: &str) -> Result<f64> {
        Ok(self.of_axis(Self::axis(variable)?))
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(super) enum Quantity {
    Time,
    Capacitance,
    Voltage,
    Resistance,
    Current,
    Power,
}

impl Quantity {
    fn name(self) -> &'static str {
        match self {
            Quantity::Time => "time",
            Quantity::Capacitance => "capacitance",
            Quantity::Voltage => "voltage",
            Quantity::Resistance => "resistance",
            Quantity::Current => "current",
            Quantity::Power => "power",
        }
    }

    fn base(self) -> &'static str {
        match self {
            Quantity::Time => "s",
            Quantity::Capacitance => "f",
            Quantity::Voltage => "V",
            Quantity::Resistance => "ohm",
            Quantity::Current => "A",
            Quantity::Power => "W",
        }
    }

    // Any other prefix is refused to avoid scaling a kit in an unknown unit silently.
    fn prefixes(self) -> &'static [(&'static str, i32)] {
        match self {
            Quantity::Time => &[("p", -12), ("n", -9)],
            Quantity::Capacitance => &[("f", -15), ("p", -12)],
            Quantity::Voltage => &[("m", -3), ("", 0)],
            Quantity::Resistance => &[("", 0), ("k", 3)],
            Quantity::Current => &[("n", -9), ("u", -6), ("m", -3), ("", 0)],
            Quantity::Power => &[("f", -15), ("p", -12), ("n", -9), ("u", -6), ("m", -3)],
        }
    }

    fn accepted(self) -> String {
        let units: Vec<String> = self
            .prefixes()
            .iter()
            .map(|(prefix, _)| format!("{prefix}{}", self.base()))
            .collect();
        units.join(", ")
    }
}

// "10ps" or "1kohm"
pub(super) fn unit_scale(quantity: Quantity, text: &str) -> Result<f64> {
    let trimmed = text.trim();
    let split = trimmed
        .find(|c: char| c.is_ascii_alphabetic())
        .ok_or_else(|| anyhow!("{text:?} names no unit of {}", quantity.name()))?;
    let (count, unit) = trimmed.split_at(split);
    let count = match count.trim() {
        "" => 1.0,
        count => count
            .parse::<f64>()
            .map_err(|_| anyhow!("{text:?} has a multiplier that is not a number"))?,
    };
    scale(quantity, count, unit).map_err(|reason| anyhow!("{text:?} {reason}"))
}

// capacitive_load_unit (1, pf)
pub(super) fn load_unit_scale(count: f64, unit: &str) -> Result<f64> {
    scale(Quantity::Capacitance, count, unit)
        .map_err(|reason| anyhow!("({}, {}) {reason}", number(count), unit.trim()))
}

fn scale(quantity: Quantity, count: f64, unit: &str) -> std::result::Result<f64, String> {
    if !(count.is_finite() && count > 0.0) {
        return Err("has a multiplier that is not a positive number".to_string());
    }
    let unit = unit.trim();
    let base = quantity.base();
    let prefix = unit
        .len()
        .checked_sub(base.len())
        .filter(|&split| unit.is_char_boundary(split) && unit[split..].eq_ignore_ascii_case(base))
        .map(|split| &unit[..split]);
    let exponent = prefix.and_then(|prefix| {
        quantity
            .prefixes()
            .iter()
            .find(|(known, _)| {
                *known == prefix || (*known != "m" && known.eq_ignore_ascii_case(prefix))
            })
            .map(|(_, exponent)| *exponent)
    });
    let Some(exponent) = exponent else {
        return Err(format!(
            "is not a unit of {} that busarc converts ({})",
            quantity.name(),
            quantity.accepted()
        ));
    };

    let scale = with_exponent(count, exponent);
    if written_unit(quantity, scale).is_none() {
        return Err(format!(
            "has no form of 1, 10 or 100 times {} that a library can state",
            quantity.accepted()
        ));
    }
    Ok(scale)
}

// Divide by an exact power of ten, so that 1000ps and 1ns give the same scale bit for bit.
fn with_exponent(count: f64, exponent: i32) -> f64 {
    let power = [1.0, 1e3, 1e6, 1e9, 1e12, 1e15][(exponent.unsigned_abs() / 3) as usize];
    if exponent < 0 {
        count / power
    } else {
        count * power
    }
}

// Only multipliers of 1, 10 and 100 are written, because OpenSTA warns on any other
// (a kit's 1000ps is written as 1ns).
pub(super) fn written_unit(quantity: Quantity, scale: f64) -> Option<(f64, String)> {
    quantity.prefixes().iter().find_map(|(prefix, exponent)| {
        [1.0, 10.0, 100.0]
            .into_iter()
            .find(|&multiplier| {
                (with_exponent(multiplier, *exponent) - scale).abs() <= 1e-9 * scale
            })
            .map(|multiplier| (multiplier, format!("{prefix}{}", quantity.base())))
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::kit_corner;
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

    #[test]
    fn equal_units_give_equal_scales() {
        for (quantity, first, second) in [
            (Quantity::Time, "1ns", "1000ps"),
            (Quantity::Voltage, "1V", "1000mV"),
            (Quantity::Resistance, "1kohm", "1000ohm"),
            (Quantity::Current, "1uA", "1000nA"),
            (Quantity::Current, "1mA", "1000uA"),
            (Quantity::Power, "1pW", "1000fW"),
            (Quantity::Power, "1nW", "1000pW"),
        ] {
            assert_eq!(
                unit_scale(quantity, first).unwrap(),
                unit_scale(quantity, second).unwrap(),
                "{first} against {second}"
            );
        }
        assert_eq!(unit_scale(Quantity::Time, "1ns").unwrap(), 1e-9);
        assert_eq!(unit_scale(Quantity::Time, "1 NS").unwrap(), 1e-9);
        assert_eq!(unit_scale(Quantity::Resistance, "1kohm").unwrap(), 1e3);
        assert_eq!(unit_scale(Quantity::Power, "1pW").unwrap(), 1e-12);
        assert_eq!(load_unit_scale(1.0, "pf").unwrap(), 1e-12);
        assert_eq!(load_unit_scale(1000.0, "ff").unwrap(), 1e-12);
        assert_eq!(load_unit_scale(1.0, "FF").unwrap(), 1e-15);
    }

    #[test]
    fn units_we_do_not_convert_are_refused() {
        for (quantity, text, expected) in [
            (
                Quantity::Time,
                "1parsec",
                "is not a unit of time that busarc converts (ps, ns)",
            ),
            (Quantity::Time, "1furlong", "is not a unit of time"),
            (Quantity::Time, "1us", "is not a unit of time"),
            (Quantity::Time, "1s", "is not a unit of time"),
            (Quantity::Time, "ten ns", "is not a unit of time"),
            (Quantity::Time, "x1ns", "is not a unit of time"),
            (Quantity::Time, "0ns", "not a positive number"),
            (Quantity::Time, "-1ns", "not a positive number"),
            (Quantity::Time, "1", "names no unit"),
            (Quantity::Time, "", "names no unit"),
            (
                Quantity::Voltage,
                "1kV",
                "is not a unit of voltage that busarc converts (mV, V)",
            ),
            (Quantity::Voltage, "1MV", "is not a unit of voltage"),
            (Quantity::Voltage, "1uV", "is not a unit of voltage"),
            (Quantity::Resistance, "1Mohm", "is not a unit of resistance"),
            (
                Quantity::Resistance,
                "1furlong",
                "is not a unit of resistance",
            ),
            (Quantity::Current, "1kA", "is not a unit of current"),
            (Quantity::Power, "1W", "is not a unit of power"),
        ] {
            let message = error_text(unit_scale(quantity, text));
            assert!(message.contains(expected), "{text}: {message}");
            assert!(
                message.contains(&format!("{text:?}")) || text.is_empty(),
                "{text}: {message}"
            );
        }
        for (count, unit, expected) in [
            (
                1.0,
                "xf",
                "(1, xf) is not a unit of capacitance that busarc converts (ff, pf)",
            ),
            (1.0, "nf", "is not a unit of capacitance"),
            (1.0, "f", "is not a unit of capacitance"),
            (0.0, "pf", "not a positive number"),
            (-1.0, "pf", "not a positive number"),
            (f64::NAN, "pf", "not a positive number"),
        ] {
            let message = error_text(load_unit_scale(count, unit));
            assert!(message.contains(expected), "({count}, {unit}): {message}");
        }
    }

    #[test]
    fn units_are_written_with_multipliers_of_1_10_or_100() {
        let standard = flop_library();
        let mut scaled = standard.clone();
        scaled.header.time_unit = "1000ps".to_string();
        scaled.header.capacitive_load_unit = (1000.0, "ff".to_string());
        scaled.header.voltage_unit = "1000mV".to_string();
        scaled.header.pulling_resistance_unit = "1000ohm".to_string();
        scaled.header.current_unit = "1000nA".to_string();
        scaled.header.leakage_power_unit = "1000fW".to_string();
        let text = crate::liberty::render(&scaled).unwrap();
        assert_eq!(text, crate::liberty::render(&standard).unwrap());
        for line in [
            "time_unit : \"1ns\";",
            "voltage_unit : \"1V\";",
            "current_unit : \"1uA\";",
            "pulling_resistance_unit : \"1kohm\";",
            "leakage_power_unit : \"1pW\";",
            "capacitive_load_unit (1, pf);",
        ] {
            assert!(text.contains(line), "{line} missing");
        }

        let mut tens = standard.clone();
        tens.header.time_unit = "10ps".to_string();
        tens.header.capacitive_load_unit = (100.0, "ff".to_string());
        tens.header.voltage_unit = "0.1V".to_string();
        let text = crate::liberty::render(&tens).unwrap();
        assert!(text.contains("time_unit : \"10ps\";"), "{text}");
        assert!(text.contains("capacitive_load_unit (100, ff);"), "{text}");
        assert!(text.contains("voltage_unit : \"100mV\";"), "{text}");

        for (quantity, text) in [
            (Quantity::Time, "1000ns"),
            (Quantity::Time, "0.5ns"),
            (Quantity::Time, "1000000ps"),
            (Quantity::Voltage, "1000V"),
            (Quantity::Resistance, "1000kohm"),
        ] {
            let message = error_text(unit_scale(quantity, text));
            assert!(
                message.contains("has no form of 1, 10 or 100 times"),
                "{text}: {message}"
            );
        }
        let message = error_text(load_unit_scale(1000.0, "pf"));
        assert!(message.contains("(1000, pf) has no form"), "{message}");
    }

    #[test]
    fn conditions_are_named_by_process_voltage_and_temperature() {
        let names: Vec<String> = ["tt", "ss", "ff"]
            .iter()
            .map(|name| conditions_name(&kit_corner(name).unwrap()))
            .collect();
        assert_eq!(names, ["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C"]);

        let mut corner = kit_corner("ss").unwrap();
        (corner.vdd, corner.temp) = (0.9, 0.0);
        assert_eq!(conditions_name(&corner), "ss_0p90V_0C");
        (corner.vdd, corner.temp) = (1.125, 27.5);
        assert_eq!(conditions_name(&corner), "ss_1p125V_27p5C");
        (corner.vdd, corner.temp) = (1.2, -12.5);
        assert_eq!(conditions_name(&corner), "ss_1p20V_m12p5C");
    }

    // kit header off the tt corner
    #[test]
    fn written_operating_point_is_the_corner() {
        let slow = small_header();
        let mut slow_text = SMALL_KIT.replace("nom_voltage : 1.2;", "nom_voltage : 1.08;");
        slow_text = slow_text.replace("nom_temperature : 25;", "nom_temperature : 125;");
        slow_text = slow_text.replace("\ntemperature : 25;", "\ntemperature : 125;");
        slow_text = slow_text.replace("\nvoltage : 1.2;", "\nvoltage : 1.08;");
        let kit_header = crate::liberty::read_kit(&scratch_file("slow-header", &slow_text))
            .unwrap()
            .header()
            .unwrap();
        assert_eq!(kit_header.nom_voltage, 1.08);
        assert_eq!(kit_header.operating_conditions.temperature, 125.0);

        let corner = kit_corner("tt").unwrap();
        let written = kit_header.at_corner(&corner);
        assert_eq!(written.nom_voltage, 1.2);
        assert_eq!(written.nom_temperature, 25.0);
        assert_eq!(
            written.operating_conditions,
            OperatingConditions {
                name: "tt_1p20V_25C".to_string(),
                process: 1.0,
                temperature: 25.0,
                voltage: 1.2
            }
        );
        assert_eq!(written.delay_template, slow.delay_template);
        assert_eq!(written.time_unit, slow.time_unit);

        let mut library = flop_library();
        library.header = written;
        let text = crate::liberty::render(&library).unwrap();
        for line in [
            "nom_voltage : 1.2;",
            "nom_temperature : 25;",
            "operating_conditions (tt_1p20V_25C) {",
            "    temperature : 25;",
            "    voltage : 1.2;",
            "default_operating_conditions : tt_1p20V_25C;",
            "voltage_map (VDD, 1.2);",
        ] {
            assert!(text.contains(line), "{line} missing");
        }
        let header_text = &text[..text.find("lu_table_template").unwrap()];
        assert!(
            !header_text.contains("1.08") && !header_text.contains("125"),
            "{header_text}"
        );
    }

    #[test]
    fn corner_off_the_kit_takes_its_own_point() {
        let mut corner = kit_corner("ss").unwrap();
        (corner.name, corner.vdd, corner.temp) = ("ss_low".to_string(), 0.9, 85.0);
        assert!(!corner.shipped());
        let written = small_header().at_corner(&corner);
        assert_eq!(written.operating_conditions.name, "ss_0p90V_85C");
        assert_eq!((written.nom_voltage, written.nom_temperature), (0.9, 85.0));
        assert_eq!(
            (
                written.operating_conditions.voltage,
                written.operating_conditions.temperature
            ),
            (0.9, 85.0)
        );
    }
}
