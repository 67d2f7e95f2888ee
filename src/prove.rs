use std::fmt::Write as _;
use std::path::Path;

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

pub const BOUND_PERCENT: f64 = 5.0;
pub const BOUND_SECONDS: f64 = 2e-12;

pub fn bound(measured: f64) -> f64 {
    (measured.abs() * BOUND_PERCENT / 100.0).max(BOUND_SECONDS)
}

pub fn ratio(predicted: f64, measured: f64) -> f64 {
    (predicted - measured).abs() / bound(measured)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Quantity {
    Delay,
    Transition,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum PointKind {
    Anchor,
    Grid,
    Between,
    Added,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PointCheck {
    pub arc: String,
    pub quantity: Quantity,
    pub kind: PointKind,
    pub slew: f64,
    pub load: f64,
    pub predicted: f64,
    pub measured: f64,
}

impl PointCheck {
    pub fn ratio(&self) -> f64 {
        ratio(self.predicted, self.measured)
    }

    pub fn passes(&self) -> bool {
        self.ratio() <= 1.0
    }

    pub fn percent(&self) -> f64 {
        100.0 * (self.predicted - self.measured).abs() / self.measured.abs()
    }
}

// Greatest share of the bound, first point on a tie.
pub fn worst(checks: &[PointCheck]) -> Result<&PointCheck> {
    greatest(checks, PointCheck::ratio, "error ratio")
}

// Greatest relative error, which can sit at another point than the worst ratio
// because the bound has a 2 ps floor.
pub fn worst_percent(checks: &[PointCheck]) -> Result<&PointCheck> {
    greatest(checks, PointCheck::percent, "relative error")
}

fn greatest<'a>(
    checks: &'a [PointCheck],
    figure: fn(&PointCheck) -> f64,
    name: &str,
) -> Result<&'a PointCheck> {
    let mut worst: Option<(&PointCheck, f64)> = None;
    for check in checks {
        let value = figure(check);
        if value.is_nan() {
            bail!(
                "{} {:?} at slew {:e} s, load {:e} F has no {name} (predicted {}, measured {})",
                check.arc,
                check.quantity,
                check.slew,
                check.load,
                check.predicted,
                check.measured
            );
        }
        match worst {
            Some((_, kept)) if value <= kept => {}
            _ => worst = Some((check, value)),
        }
    }
    match worst {
        Some((check, _)) => Ok(check),
        None => bail!("no points to check"),
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Summary {
    pub count: usize,
    pub worst_ratio: f64,
    pub median_ratio: f64,
    pub worst_percent: f64,
}

pub fn summarize(checks: &[PointCheck]) -> Result<Summary> {
    let worst = worst(checks)?;

    // Median ratio
    let mut ratios: Vec<f64> = checks.iter().map(PointCheck::ratio).collect();
    ratios.sort_by(f64::total_cmp);
    let mid = ratios.len() / 2;
    let median_ratio = if ratios.len() % 2 == 1 {
        ratios[mid]
    } else {
        (ratios[mid - 1] + ratios[mid]) / 2.0
    };

    Ok(Summary {
        count: checks.len(),
        worst_ratio: worst.ratio(),
        median_ratio,
        worst_percent: worst_percent(checks)?.percent(),
    })
}

fn quantity_name(quantity: Quantity) -> &'static str {
    match quantity {
        Quantity::Delay => "delay",
        Quantity::Transition => "transition",
    }
}

fn kind_name(kind: PointKind) -> &'static str {
    match kind {
        PointKind::Anchor => "anchor",
        PointKind::Grid => "grid",
        PointKind::Between => "between",
        PointKind::Added => "added",
    }
}

fn csv_field(text: &str) -> String {
    if text.contains([',', '"', '\n']) {
        format!("\"{}\"", text.replace('"', "\"\""))
    } else {
        text.to_string()
    }
}

pub fn write_csv(path: &Path, checks: &[PointCheck]) -> Result<()> {
    let mut text = String::from(
        "arc,quantity,kind,slew_ns,load_pf,predicted_ps,measured_ps,error_ps,bound_ps,ratio\n",
    );
    for check in checks {
        writeln!(
            text,
            "{},{},{},{:.6},{:.6},{:.4},{:.4},{:.4},{:.4},{:.5}",
            csv_field(&check.arc),
            quantity_name(check.quantity),
            kind_name(check.kind),
            check.slew * 1e9,
            check.load * 1e12,
            check.predicted * 1e12,
            check.measured * 1e12,
            (check.predicted - check.measured) * 1e12,
            bound(check.measured) * 1e12,
            check.ratio()
        )?;
    }
    crate::files::write_atomic(path, text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(predicted: f64, measured: f64) -> PointCheck {
        PointCheck {
            arc: "sg13g2_dfrbp_1/CLK->Q/rise".to_string(),
            quantity: Quantity::Delay,
            kind: PointKind::Grid,
            slew: 0.1e-9,
            load: 10e-15,
            predicted,
            measured,
        }
    }

    #[test]
    fn bound_switches_at_forty_picoseconds() {
        let close = |a: f64, b: f64| (a - b).abs() < 1e-24;
        assert!(close(bound(100e-12), 5e-12));
        assert!(close(bound(-100e-12), 5e-12));
        assert!(close(bound(40e-12), 2e-12));
        assert_eq!(bound(10e-12), 2e-12);
        assert_eq!(bound(0.0), 2e-12);
    }

    #[test]
    fn percent_limit_edges() {
        assert!(check(100e-12 + 4.99e-12, 100e-12).passes());
        assert!(check(100e-12 - 4.99e-12, 100e-12).passes());
        assert!(!check(100e-12 + 5.01e-12, 100e-12).passes());
        assert!(!check(100e-12 - 5.01e-12, 100e-12).passes());
    }

    #[test]
    fn absolute_limit_edges() {
        assert!(check(10e-12 + 1.99e-12, 10e-12).passes());
        assert!(check(10e-12 - 1.99e-12, 10e-12).passes());
        assert!(!check(10e-12 + 2.01e-12, 10e-12).passes());
        assert!(!check(10e-12 - 2.01e-12, 10e-12).passes());
    }

    #[test]
    fn nan_never_passes() {
        assert!(ratio(f64::NAN, 1e-10).is_nan());
        assert!(ratio(1e-10, f64::NAN).is_nan());
        assert!(!check(f64::NAN, 1e-10).passes());
        assert!(!check(1e-10, f64::NAN).passes());
    }

    #[test]
    fn worst_in_both_orders() {
        let small = check(101e-12, 100e-12);
        let large = check(104e-12, 100e-12);

        let forward = [small.clone(), large.clone()];
        assert_eq!(worst(&forward).unwrap().predicted, 104e-12);

        let backward = [large, small];
        assert_eq!(worst(&backward).unwrap().predicted, 104e-12);
    }

    #[test]
    fn worst_takes_first_on_tie() {
        let mut first = check(103e-12, 100e-12);
        first.arc = "first".to_string();
        let mut second = first.clone();
        second.arc = "second".to_string();

        let checks = [check(100e-12, 100e-12), first, second];
        assert_eq!(worst(&checks).unwrap().arc, "first");
    }

    #[test]
    fn empty_and_nan_are_errors() {
        assert!(worst(&[]).is_err());
        assert!(summarize(&[]).is_err());

        let checks = [
            check(104e-12, 100e-12),
            check(f64::NAN, 100e-12),
            check(100e-12, 100e-12),
        ];
        assert!(worst(&checks).is_err());
        assert!(summarize(&checks).is_err());
    }

    // 1,049 against 1,000 ps is 4.9% and 0.98 of the bound; 20.8 against 19.0 ps
    // is 9.5% but 0.90 of the bound under the 2 ps floor.
    #[test]
    fn worst_percent_has_its_own_point_in_both_orders() {
        let delay = check(1049e-12, 1000e-12);
        let mut transition = check(20.8e-12, 19.0e-12);
        transition.quantity = Quantity::Transition;
        for checks in [
            [delay.clone(), transition.clone()],
            [transition.clone(), delay.clone()],
        ] {
            assert_eq!(worst(&checks).unwrap().quantity, Quantity::Delay);
            assert_eq!(
                worst_percent(&checks).unwrap().quantity,
                Quantity::Transition
            );
            let summary = summarize(&checks).unwrap();
            assert!(
                (summary.worst_ratio - 0.98).abs() < 1e-9,
                "{}",
                summary.worst_ratio
            );
            assert!(
                (summary.worst_percent - 180.0 / 19.0).abs() < 1e-9,
                "{}",
                summary.worst_percent
            );
        }
        assert!(worst_percent(&[check(0.0, 0.0)]).is_err());
        assert!(worst_percent(&[check(f64::NAN, 1e-12)]).is_err());
        assert!(worst_percent(&[]).is_err());
    }

    #[test]
    fn summary_of_four_points() {
        let checks = [
            check(101e-12, 100e-12),
            check(104e-12, 100e-12),
            check(102e-12, 100e-12),
            check(100e-12, 100e-12),
        ];
        let summary = summarize(&checks).unwrap();
        assert_eq!(summary.count, 4);
        assert!((summary.worst_ratio - 0.8).abs() < 1e-9);
        assert!((summary.median_ratio - 0.3).abs() < 1e-9);
        assert!((summary.worst_percent - 4.0).abs() < 1e-9);
    }

    #[test]
    fn csv_has_header_and_units() {
        let path = std::env::temp_dir().join(format!("prove-{}.csv", std::process::id()));
        write_csv(&path, &[check(104e-12, 100e-12)]).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_file(&path).unwrap();

        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(
            lines[0],
            "arc,quantity,kind,slew_ns,load_pf,predicted_ps,measured_ps,error_ps,bound_ps,ratio"
        );
        assert_eq!(
            lines[1],
            "sg13g2_dfrbp_1/CLK->Q/rise,delay,grid,0.100000,0.010000,104.0000,100.0000,4.0000,5.0000,0.80000"
        );
    }
}
