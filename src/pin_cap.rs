use crate::cell::{control, CellDef, Direction};
use crate::deck;
use crate::liberty::KitPin;
use crate::result::{mean, median, KitCapacitance, PinCapacitance, PinClass, PinRun, SideRun};
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

const SCAN_PINS: [&str; 2] = ["SCD", "SCE"];

// ONE RUN
// A rising pin draws charge from its source, which ngspice reads as a negative
// source current, so the rising charges change sign.
pub fn pin_run(pin: &str, measures: &BTreeMap<String, f64>, vdd: f64) -> Result<PinRun> {
    if !(vdd.is_finite() && vdd > 0.0) {
        bail!("pin {pin}: supply {vdd} V cannot turn charge into capacitance");
    }
    let capacitance = |name: &str, sign: f64| -> Result<f64> {
        let charge = *measures
            .get(name)
            .ok_or_else(|| anyhow!("pin {pin}: measure {name} is missing"))?;
        if !charge.is_finite() {
            bail!("pin {pin}: measure {name} is {charge}, not a charge");
        }
        let value = sign * charge / vdd;
        if !(value > 0.0) {
            bail!("pin {pin}: measure {name} = {charge:e} C gives {value:e} F, not a positive capacitance");
        }
        Ok(value)
    };
    Ok(PinRun {
        rise: capacitance(deck::CHARGE_RISE, -1.0)?,
        fall: capacitance(deck::CHARGE_FALL, 1.0)?,
        rise_settled: capacitance(deck::CHARGE_RISE_SETTLED, -1.0)?,
        fall_settled: capacitance(deck::CHARGE_FALL_SETTLED, 1.0)?,
    })
}

pub fn ac_capacitance(pin: &str, measures: &BTreeMap<String, f64>) -> Result<f64> {
    let name = deck::CURRENT_IMAG;
    let current = *measures
        .get(name)
        .ok_or_else(|| anyhow!("pin {pin}: measure {name} is missing"))?;
    let value = -current / (2.0 * std::f64::consts::PI * deck::AC_FREQUENCY);
    if !(value.is_finite() && value > 0.0) {
        bail!("pin {pin}: measure {name} = {current:e} A gives {value:e} F, not a positive capacitance");
    }
    Ok(value)
}

// WRITTEN FIGURES
pub fn written(
    pin: &str,
    class: PinClass,
    runs: Vec<SideRun>,
    kit: KitCapacitance,
) -> Result<PinCapacitance> {
    if runs.is_empty() {
        bail!("pin {pin}: no capacitance run");
    }
    let figure = |read: fn(&PinRun) -> f64| -> Vec<f64> {
        runs.iter().map(|side| read(&side.run)).collect()
    };
    let (rises, falls) = (figure(|run| run.rise), figure(|run| run.fall));
    let (rise, fall) = (mean(&rises), mean(&falls));
    Ok(PinCapacitance {
        pin: pin.to_string(),
        class,
        capacitance: 0.5 * (rise + fall),
        rise_capacitance: rise,
        fall_capacitance: fall,
        rise_capacitance_range: range(&rises),
        fall_capacitance_range: range(&falls),
        rise_settled: mean(&figure(|run| run.rise_settled)),
        fall_settled: mean(&figure(|run| run.fall_settled)),
        runs,
        kit,
    })
}

fn range(values: &[f64]) -> (f64, f64) {
    values.iter().fold(
        (f64::INFINITY, f64::NEG_INFINITY),
        |(least, greatest), &value| (least.min(value), greatest.max(value)),
    )
}

// PIN CLASS
// The enable of a latch and of a clock gate counts with the clocks.
pub fn pin_class(cell: &CellDef, pin: &str) -> Result<PinClass> {
    let Some(definition) = cell
        .pin(pin)
        .filter(|definition| definition.direction == Direction::Input)
    else {
        bail!("{}: {pin} is not an input of the cell", cell.name);
    };
    let named_by = |fields: &[&Option<String>]| -> Result<bool> {
        for expression in fields.iter().filter_map(|field| field.as_deref()) {
            if control(expression)?.pin == pin {
                return Ok(true);
            }
        }
        Ok(false)
    };
    Ok(
        if definition.clock || named_by(&[&cell.clocked_on, &cell.enable])? {
            PinClass::ClockOrEnable
        } else if named_by(&[&cell.clear, &cell.preset])? {
            PinClass::Reset
        } else if named_by(&[&cell.test_enable])? || SCAN_PINS.contains(&pin) {
            PinClass::Scan
        } else {
            PinClass::Data
        },
    )
}

// KIT COMPARISON
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Compared {
    pub ours: f64,
    pub kit: f64,
    pub difference: f64, // (ours - kit) / kit
}

impl Compared {
    pub fn new(ours: f64, kit: f64) -> Compared {
        Compared {
            ours,
            kit,
            difference: (ours - kit) / kit,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinComparison {
    pub cell: String,
    pub pin: String,
    pub class: PinClass,
    pub capacitance: Compared,
    pub rise: Compared,
    pub fall: Compared,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Figure {
    Capacitance,
    Rise,
    Fall,
}

impl PinComparison {
    pub fn figure(&self, figure: Figure) -> Compared {
        match figure {
            Figure::Capacitance => self.capacitance,
            Figure::Rise => self.rise,
            Figure::Fall => self.fall,
        }
    }
}

pub fn kit_capacitance(cell: &str, kit: &KitPin) -> Result<KitCapacitance> {
    let value = |attribute: &str, value: Option<f64>| {
        value.ok_or_else(|| anyhow!("kit cell {cell} pin {}: no {attribute}", kit.name))
    };
    Ok(KitCapacitance {
        capacitance: value("capacitance", kit.capacitance)?,
        rise: value("rise_capacitance", kit.rise_capacitance)?,
        fall: value("fall_capacitance", kit.fall_capacitance)?,
    })
}

pub fn compare_pin(cell: &str, ours: &PinCapacitance) -> PinComparison {
    PinComparison {
        cell: cell.to_string(),
        pin: ours.pin.clone(),
        class: ours.class,
        capacitance: Compared::new(ours.capacitance, ours.kit.capacitance),
        rise: Compared::new(ours.rise_capacitance, ours.kit.rise),
        fall: Compared::new(ours.fall_capacitance, ours.kit.fall),
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct ClassSummary {
    pub class: PinClass,
    pub pins: usize,
    pub median: f64,
    pub worst: f64, // largest in magnitude, sign kept
}

// One row per class present, in class order. Of two equally large
// differences the first in `comparisons` stands as the worst.
pub fn class_summaries(comparisons: &[PinComparison], figure: Figure) -> Result<Vec<ClassSummary>> {
    let mut classes: BTreeMap<PinClass, Vec<f64>> = BTreeMap::new();
    for comparison in comparisons {
        classes
            .entry(comparison.class)
            .or_default()
            .push(comparison.figure(figure).difference);
    }
    let mut summaries = Vec::new();
    for (class, differences) in classes {
        let median = median(&differences)
            .ok_or_else(|| anyhow!("{class} pins: a relative difference is not finite"))?;
        let worst = differences
            .iter()
            .copied()
            .fold(differences[0], |kept, value| {
                if value.abs() > kept.abs() {
                    value
                } else {
                    kept
                }
            });
        summaries.push(ClassSummary {
            class,
            pins: differences.len(),
            median,
            worst,
        });
    }
    Ok(summaries)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::CellTable;
    use std::path::Path;

    fn measures(
        rise: f64,
        fall: f64,
        rise_settled: f64,
        fall_settled: f64,
    ) -> BTreeMap<String, f64> {
        BTreeMap::from([
            (deck::CHARGE_RISE.to_string(), rise),
            (deck::CHARGE_FALL.to_string(), fall),
            (deck::CHARGE_RISE_SETTLED.to_string(), rise_settled),
            (deck::CHARGE_FALL_SETTLED.to_string(), fall_settled),
        ])
    }

    fn near(actual: f64, expected: f64) -> bool {
        (actual - expected).abs() <= 1e-9 * expected.abs()
    }

    fn run(rise: f64, fall: f64) -> SideRun {
        SideRun {
            state: format!("rise {rise:e}"),
            run: PinRun {
                rise,
                fall,
                rise_settled: 1.2 * rise,
                fall_settled: 1.2 * fall,
            },
        }
    }

    const KIT: KitCapacitance = KitCapacitance {
        capacitance: 2.6e-15,
        rise: 3.0e-15,
        fall: 2.5e-15,
    };

    fn written_data(pin: &str, runs: &[SideRun]) -> Result<PinCapacitance> {
        written(pin, PinClass::Data, runs.to_vec(), KIT)
    }

    fn table() -> CellTable {
        CellTable::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml")).unwrap()
    }

    #[test]
    fn charges_become_capacitances() {
        let found = pin_run("CLK", &measures(-3.6e-15, 3.0e-15, -4.8e-15, 4.2e-15), 1.2).unwrap();
        assert!(near(found.rise, 3.0e-15));
        assert!(near(found.fall, 2.5e-15));
        assert!(near(found.rise_settled, 4.0e-15));
        assert!(near(found.fall_settled, 3.5e-15));
    }

    #[test]
    fn missing_or_garbled_charge_is_named() {
        let good = measures(-3.6e-15, 3.0e-15, -4.8e-15, 4.2e-15);
        for name in [
            deck::CHARGE_RISE,
            deck::CHARGE_FALL,
            deck::CHARGE_RISE_SETTLED,
            deck::CHARGE_FALL_SETTLED,
        ] {
            let mut missing = good.clone();
            missing.remove(name);
            let message = format!("{:#}", pin_run("D", &missing, 1.2).unwrap_err());
            assert!(
                message.contains("pin D") && message.contains(&format!("{name} is missing")),
                "{message}"
            );

            let wrong_sign = -good[name];
            let just_positive = if good[name] > 0.0 { 1e-30 } else { -1e-30 };
            for (value, passes) in [
                (f64::NAN, false),
                (f64::INFINITY, false),
                (0.0, false),
                (wrong_sign, false),
                (just_positive, true),
            ] {
                let mut edited = good.clone();
                edited.insert(name.to_string(), value);
                let result = pin_run("D", &edited, 1.2);
                assert_eq!(result.is_ok(), passes, "{name} = {value}");
                if let Err(error) = result {
                    let message = format!("{error:#}");
                    assert!(
                        message.contains("pin D") && message.contains(name),
                        "{message}"
                    );
                }
            }
        }
        assert!(pin_run("D", &good, 0.0).is_err());
    }

    #[test]
    fn ac_current_becomes_capacitance() {
        let omega = 2.0 * std::f64::consts::PI * deck::AC_FREQUENCY;
        let found = BTreeMap::from([(deck::CURRENT_IMAG.to_string(), -omega * 2e-15)]);
        assert!(near(ac_capacitance("D", &found).unwrap(), 2e-15));
        for current in [omega * 2e-15, 0.0, f64::NAN] {
            let found = BTreeMap::from([(deck::CURRENT_IMAG.to_string(), current)]);
            let message = format!("{:#}", ac_capacitance("D", &found).unwrap_err());
            assert!(
                message.contains("pin D") && message.contains(deck::CURRENT_IMAG),
                "{message}"
            );
        }
        let message = format!("{:#}", ac_capacitance("D", &BTreeMap::new()).unwrap_err());
        assert!(message.contains("current_imag is missing"), "{message}");
    }

    #[test]
    fn written_figures_in_either_order() {
        let (first, second) = (run(3.0e-15, 2.0e-15), run(3.4e-15, 2.6e-15));
        for runs in [
            [first.clone(), second.clone()],
            [second.clone(), first.clone()],
        ] {
            let found = written_data("CLK", &runs).unwrap();
            assert!(near(found.rise_capacitance, 3.2e-15));
            assert!(near(found.fall_capacitance, 2.3e-15));
            assert!(near(found.capacitance, 2.75e-15));
            assert!(near(found.rise_capacitance_range.0, 3.0e-15));
            assert!(near(found.rise_capacitance_range.1, 3.4e-15));
            assert!(near(found.fall_capacitance_range.0, 2.0e-15));
            assert!(near(found.fall_capacitance_range.1, 2.6e-15));
            assert!(near(found.rise_settled, 1.2 * 3.2e-15));
            assert_eq!((found.runs, found.kit), (runs.to_vec(), KIT));
        }

        // one pin whose least rise and least fall come from different states
        let found = written_data("D", &[run(1.0e-15, 2.0e-15), run(1.5e-15, 1.8e-15)]).unwrap();
        assert_eq!(found.rise_capacitance_range, (1.0e-15, 1.5e-15));
        assert_eq!(found.fall_capacitance_range, (1.8e-15, 2.0e-15));

        let message = format!("{:#}", written_data("D", &[]).unwrap_err());
        assert!(message.contains("pin D"), "{message}");
    }

    #[test]
    fn every_class_on_the_cell_table() {
        let table = table();
        let expected = [
            ("sg13g2_dfrbp_1", "CLK", PinClass::ClockOrEnable),
            ("sg13g2_dfrbp_1", "D", PinClass::Data),
            ("sg13g2_dfrbp_1", "RESET_B", PinClass::Reset),
            ("sg13g2_dfrbp_2", "CLK", PinClass::ClockOrEnable),
            ("sg13g2_dfrbp_2", "D", PinClass::Data),
            ("sg13g2_dfrbp_2", "RESET_B", PinClass::Reset),
            ("sg13g2_sdfrbpq_1", "CLK", PinClass::ClockOrEnable),
            ("sg13g2_sdfrbpq_1", "D", PinClass::Data),
            ("sg13g2_sdfrbpq_1", "RESET_B", PinClass::Reset),
            ("sg13g2_sdfrbpq_1", "SCD", PinClass::Scan),
            ("sg13g2_sdfrbpq_1", "SCE", PinClass::Scan),
            ("sg13g2_dlhq_1", "GATE", PinClass::ClockOrEnable),
            ("sg13g2_dlhq_1", "D", PinClass::Data),
            ("sg13g2_dllrq_1", "GATE_N", PinClass::ClockOrEnable),
            ("sg13g2_dllrq_1", "D", PinClass::Data),
            ("sg13g2_dllrq_1", "RESET_B", PinClass::Reset),
            ("sg13g2_slgcp_1", "CLK", PinClass::ClockOrEnable),
            ("sg13g2_slgcp_1", "GATE", PinClass::ClockOrEnable),
            ("sg13g2_slgcp_1", "SCE", PinClass::Scan),
            ("sg13g2_lgcp_1", "CLK", PinClass::ClockOrEnable),
            ("sg13g2_lgcp_1", "GATE", PinClass::ClockOrEnable),
        ];
        for (cell, pin, class) in expected {
            assert_eq!(
                pin_class(table.get(cell).unwrap(), pin).unwrap(),
                class,
                "{cell} {pin}"
            );
        }
        let inputs: usize = table.cell.iter().map(|cell| cell.inputs().count()).sum();
        assert_eq!(inputs, expected.len());

        let flop = table.get("sg13g2_dfrbp_1").unwrap();
        for pin in ["Q", "NOSUCH"] {
            let message = format!("{:#}", pin_class(flop, pin).unwrap_err());
            assert!(
                message.contains("sg13g2_dfrbp_1") && message.contains(pin),
                "{message}"
            );
        }
    }

    fn kit_pin(
        name: &str,
        capacitance: Option<f64>,
        rise: Option<f64>,
        fall: Option<f64>,
    ) -> KitPin {
        KitPin {
            name: name.to_string(),
            direction: "input".to_string(),
            capacitance,
            rise_capacitance: rise,
            fall_capacitance: fall,
            rise_capacitance_range: None,
            fall_capacitance_range: None,
            max_capacitance: None,
            timing: Vec::new(),
        }
    }

    #[test]
    fn pin_beside_the_kit() {
        let kit = kit_pin("CLK", Some(2.6e-15), Some(3.0e-15), Some(2.5e-15));
        let read = kit_capacitance("sg13g2_dfrbp_1", &kit).unwrap();
        assert_eq!(read, KIT);
        let ours = written(
            "CLK",
            PinClass::ClockOrEnable,
            vec![run(3.3e-15, 2.5e-15)],
            read,
        )
        .unwrap();
        let found = compare_pin("sg13g2_dfrbp_1", &ours);
        assert_eq!(found.class, PinClass::ClockOrEnable);
        assert!(near(found.capacitance.ours, 2.9e-15));
        assert!(near(found.capacitance.difference, 0.3 / 2.6));
        assert!(near(found.rise.difference, 0.1));
        assert!(found.fall.difference.abs() < 1e-12);

        let below = compare_pin(
            "sg13g2_dfrbp_1",
            &written_data("CLK", &[run(2.7e-15, 2.0e-15)]).unwrap(),
        );
        assert!(near(below.rise.difference, -0.1));

        for (attribute, kit) in [
            (
                "capacitance",
                kit_pin("CLK", None, Some(3.0e-15), Some(2.5e-15)),
            ),
            (
                "rise_capacitance",
                kit_pin("CLK", Some(2.6e-15), None, Some(2.5e-15)),
            ),
            (
                "fall_capacitance",
                kit_pin("CLK", Some(2.6e-15), Some(3.0e-15), None),
            ),
        ] {
            let message = format!("{:#}", kit_capacitance("sg13g2_dfrbp_1", &kit).unwrap_err());
            assert!(
                message.contains(&format!("pin CLK: no {attribute}"))
                    && message.contains("sg13g2_dfrbp_1"),
                "{message}"
            );
        }
    }

    fn comparison(class: PinClass, difference: f64) -> PinComparison {
        let compared = Compared::new(1.0 + difference, 1.0);
        PinComparison {
            cell: "cell".to_string(),
            pin: "pin".to_string(),
            class,
            capacitance: compared,
            rise: Compared::new(1.0, 1.0),
            fall: compared,
        }
    }

    #[test]
    fn class_median_and_worst_in_either_order() {
        let data = [0.1, -0.3, 0.2, 0.05];
        let reset = [0.4, -0.2];
        let mut rows: Vec<PinComparison> = data
            .iter()
            .map(|&value| comparison(PinClass::Data, value))
            .chain(
                reset
                    .iter()
                    .map(|&value| comparison(PinClass::Reset, value)),
            )
            .collect();
        for _ in 0..2 {
            let summaries = class_summaries(&rows, Figure::Capacitance).unwrap();
            assert_eq!(summaries.len(), 2);
            let (data, reset) = (&summaries[0], &summaries[1]);
            assert_eq!((data.class, data.pins), (PinClass::Data, 4));
            assert!((data.median - 0.075).abs() < 1e-12, "{}", data.median);
            assert!((data.worst + 0.3).abs() < 1e-12, "{}", data.worst);
            assert_eq!((reset.class, reset.pins), (PinClass::Reset, 2));
            assert!((reset.median - 0.1).abs() < 1e-12, "{}", reset.median);
            assert!((reset.worst - 0.4).abs() < 1e-12, "{}", reset.worst);
            rows.reverse();
        }

        let odd = [
            comparison(PinClass::Scan, 0.3),
            comparison(PinClass::Scan, -0.1),
            comparison(PinClass::Scan, 0.2),
        ];
        let summary = &class_summaries(&odd, Figure::Fall).unwrap()[0];
        assert!((summary.median - 0.2).abs() < 1e-12 && (summary.worst - 0.3).abs() < 1e-12);
        let summary = &class_summaries(&odd, Figure::Rise).unwrap()[0];
        assert_eq!((summary.median, summary.worst), (0.0, 0.0));

        let garbled = [
            comparison(PinClass::Data, 0.1),
            comparison(PinClass::Data, f64::NAN),
        ];
        let message = format!(
            "{:#}",
            class_summaries(&garbled, Figure::Capacitance).unwrap_err()
        );
        assert!(message.contains("data pins"), "{message}");
    }
}
