use super::law::Law;
use super::nets::Set;
use super::predict::{Far, Wire};
use crate::prove::ratio;
use crate::result::{Edge, RunStats};
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Scope {
    Ci,
    Release,
}

impl Scope {
    pub fn parse(name: &str) -> Result<Scope> {
        match name {
            "ci" => Ok(Scope::Ci),
            "release" => Ok(Scope::Release),
            other => bail!("unknown scope '{other}': ci or release"),
        }
    }
}

// RESULTS

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct LayerUnits {
    pub layer: String,
    pub r_per_m: f64,
    pub c_per_m: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DriverLaw {
    pub cell: String,
    pub arc: String,
    pub edge: Edge,
    pub r0: f64,
    pub k_tr: f64,
    pub law: Law,
}

// One arc edge of one net
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct EdgeCheck {
    pub net: String,
    pub cell: String,
    pub layer: String,
    pub length_um: f64,
    pub set: String,
    pub arc: String,
    pub edge: Edge,
    pub slew: f64,
    pub wire: Wire,
    pub rt: f64,
    pub ct: f64,
    pub model: Option<String>,
    pub sections: Option<usize>,
    pub reference: Option<Far>,
    pub near: Option<Far>,
    pub lumped: Far,
    pub elmore: Far,
    pub fitted: Option<Far>, // the stage as fitted, a resistor, on the chosen ladder
    pub ladder: Option<Far>, // the stage with its driver law on the chosen ladder
    pub playback: Option<Far>,
    pub failure: Option<String>,
}

impl EdgeCheck {
    pub fn gated(&self) -> bool {
        self.set == Set::Checked.name()
    }

    // (delay, transition) ratios of the gated prediction to the bound
    pub fn ratios(&self) -> Option<(f64, f64)> {
        let reference = self.reference?;
        let ladder = self.ladder?;
        Some((
            ratio(ladder.delay, reference.delay),
            ratio(ladder.transition, reference.transition),
        ))
    }

    pub fn label(&self) -> String {
        format!("{} {} {}", self.net, self.arc, self.edge)
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Convergence {
    pub net: String,
    pub sections: usize,
    pub converged: usize,
    pub worst_delay: f64,      // s, largest difference over the arc edges
    pub worst_transition: f64, // s
    pub worst_share: f64,      // of the bound
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Verdict {
    pub checked: usize,
    pub missed: Vec<String>,
    pub worst: Option<(String, f64)>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct WireSummary {
    pub corner: String,
    pub scope: Scope,
    pub slew: f64,
    pub far: f64,
    pub sections: usize,
    pub units: Vec<LayerUnits>,
    pub laws: Vec<DriverLaw>,
    pub edges: Vec<EdgeCheck>,
    pub convergence: Option<Convergence>,
    pub verdict: Verdict,
    pub stats: RunStats,
    pub failed_runs: Vec<String>,
}

// GATE

// Every checked arc edge in scope must have been measured and predicted, and
// its far-end delay and transition must both lie within the bound.
pub fn verdict(edges: &[EdgeCheck]) -> Verdict {
    let mut missed = Vec::new();
    let mut worst: Option<(String, f64)> = None;
    let mut checked = 0;
    for edge in edges.iter().filter(|edge| edge.gated()) {
        checked += 1;
        let Some((delay, transition)) = edge.ratios() else {
            let reason = edge
                .failure
                .clone()
                .unwrap_or_else(|| "no reference or prediction".into());
            missed.push(format!("{}: {reason}", edge.label()));
            continue;
        };
        // a NaN on either ratio is the larger
        let larger = if delay.is_nan() || transition.is_nan() {
            f64::NAN
        } else {
            delay.max(transition)
        };
        if !(larger <= 1.0) {
            missed.push(format!(
                "{}: delay at {delay:.2} and transition at {transition:.2} of the bound",
                edge.label()
            ));
        }
        if worst
            .as_ref()
            .is_none_or(|kept| !kept.1.is_nan() && !(larger <= kept.1))
        {
            worst = Some((edge.label(), larger));
        }
    }
    Verdict {
        checked,
        missed,
        worst,
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::prove::bound;

    // ratios of exactly 1.0 come out exact at these two
    pub(crate) const DELAY: f64 = 300e-12;
    pub(crate) const TRANSITION: f64 = 150e-12;

    pub(crate) fn reference() -> Far {
        Far {
            delay: DELAY,
            transition: TRANSITION,
        }
    }

    // An arc edge whose ladder lies the given shares of the bound late
    pub(crate) fn edge(net: &str, set: Set, delay: f64, transition: f64) -> EdgeCheck {
        let predicted = Far {
            delay: DELAY + delay * bound(DELAY),
            transition: TRANSITION + transition * bound(TRANSITION),
        };
        EdgeCheck {
            net: net.into(),
            cell: "sg13g2_dfrbp_1".into(),
            layer: "Metal2".into(),
            length_um: 500.0,
            set: set.name().into(),
            arc: "CLK->Q".into(),
            edge: Edge::Rise,
            slew: 96.6e-12,
            wire: Wire {
                resistance: 500.0,
                capacitance: 40e-15,
                far: 10e-15,
            },
            rt: 3.2,
            ct: 0.25,
            model: Some("pi2".into()),
            sections: Some(2),
            reference: Some(reference()),
            near: None,
            lumped: predicted,
            elmore: predicted,
            fitted: Some(predicted),
            ladder: Some(predicted),
            playback: None,
            failure: None,
        }
    }

    fn checked(net: &str, delay: f64, transition: f64) -> EdgeCheck {
        edge(net, Set::Checked, delay, transition)
    }

    fn named(verdict: &Verdict, prefix: &str) -> bool {
        verdict.missed.iter().any(|miss| miss.starts_with(prefix))
    }

    // GATE

    #[test]
    fn all_within_the_bound_pass() {
        let verdict = verdict(&[checked("a", 0.4, 0.9), checked("b", -0.95, 0.1)]);
        assert_eq!(verdict.checked, 2);
        assert!(verdict.missed.is_empty(), "{:?}", verdict.missed);
    }

    #[test]
    fn edges_just_past_the_bound_are_named() {
        let verdict = verdict(&[
            checked("late", 1.001, 0.5),
            checked("fine", 0.999, 0.999),
            checked("slow", 0.5, 1.001),
            checked("early", -1.001, 0.0),
        ]);
        assert_eq!(verdict.checked, 4);
        assert_eq!(verdict.missed.len(), 3, "{:?}", verdict.missed);
        assert!(named(&verdict, "late CLK->Q rise: delay at 1.00"));
        assert!(named(
            &verdict,
            "slow CLK->Q rise: delay at 0.50 and transition at 1.00"
        ));
        assert!(named(&verdict, "early"));
        assert!(!named(&verdict, "fine"));
    }

    #[test]
    fn a_ratio_of_exactly_one_passes() {
        let edges = [checked("late", 1.0, 1.0), checked("early", -1.0, -1.0)];
        for edge in &edges {
            assert_eq!(edge.ratios(), Some((1.0, 1.0)));
        }
        let verdict = verdict(&edges);
        assert!(verdict.missed.is_empty(), "{:?}", verdict.missed);
        assert_eq!(verdict.worst.unwrap().1, 1.0);
    }

    #[test]
    fn the_worst_is_picked_in_either_order() {
        let (small, large) = (checked("small", 0.3, 0.2), checked("large", 0.1, 0.7));
        for edges in [[small.clone(), large.clone()], [large, small]] {
            let (label, worst) = verdict(&edges).worst.unwrap();
            assert_eq!(label, "large CLK->Q rise");
            assert!((worst - 0.7).abs() < 1e-12, "{worst}");
        }
    }

    fn with_nan(net: &str, delay: bool, transition: bool) -> EdgeCheck {
        let mut edge = checked(net, 0.2, 0.2);
        let ladder = edge.ladder.as_mut().unwrap();
        if delay {
            ladder.delay = f64::NAN;
        }
        if transition {
            ladder.transition = f64::NAN;
        }
        edge
    }

    #[test]
    fn nan_on_both_ratios_is_missed_and_the_worst() {
        let alone = verdict(&[with_nan("garbled", true, true)]);
        assert!(named(&alone, "garbled"), "{:?}", alone.missed);
        assert!(alone.worst.unwrap().1.is_nan());

        let after = verdict(&[checked("fine", 0.9, 0.1), with_nan("garbled", true, true)]);
        assert!(named(&after, "garbled"));
        assert_eq!(after.worst.unwrap().0, "garbled CLK->Q rise");
    }

    #[test]
    fn nan_on_one_ratio_is_missed() {
        for (delay, transition) in [(true, false), (false, true)] {
            let verdict = verdict(&[with_nan("garbled", delay, transition)]);
            assert!(
                named(&verdict, "garbled"),
                "NaN delay {delay}, transition {transition}: {:?}",
                verdict.missed
            );
            assert!(verdict.worst.unwrap().1.is_nan());
        }
    }

    #[test]
    fn nan_stays_the_worst_before_a_finite_ratio() {
        let verdict = verdict(&[with_nan("garbled", true, true), checked("fine", 0.9, 0.1)]);
        assert_eq!(verdict.worst.unwrap().0, "garbled CLK->Q rise");
    }

    #[test]
    fn an_edge_without_reference_or_prediction_fails_with_its_reason() {
        let mut unmeasured = checked("unmeasured", 0.1, 0.1);
        unmeasured.reference = None;
        unmeasured.failure = Some("the reference line run failed".into());
        let mut unpredicted = checked("unpredicted", 0.1, 0.1);
        unpredicted.ladder = None;
        let verdict = verdict(&[unmeasured, unpredicted, checked("fine", 0.1, 0.1)]);
        assert_eq!(verdict.checked, 3);
        assert_eq!(
            verdict.missed,
            [
                "unmeasured CLK->Q rise: the reference line run failed",
                "unpredicted CLK->Q rise: no reference or prediction"
            ]
        );
    }

    #[test]
    fn rule_edges_are_never_gated() {
        let mut unmeasured = edge("unmeasured", Set::Rule, 0.0, 0.0);
        unmeasured.reference = None;
        let verdict = verdict(&[
            edge("far off", Set::Rule, 5.0, 5.0),
            unmeasured,
            checked("fine", 0.2, 0.3),
        ]);
        assert_eq!(verdict.checked, 1);
        assert!(verdict.missed.is_empty(), "{:?}", verdict.missed);
        assert_eq!(verdict.worst.unwrap().0, "fine CLK->Q rise");
    }

    #[test]
    fn no_checked_edge_leaves_nothing_checked() {
        for edges in [vec![], vec![edge("rule", Set::Rule, 0.1, 0.1)]] {
            let verdict = verdict(&edges);
            assert_eq!(verdict.checked, 0);
            assert!(verdict.worst.is_none());
        }
    }
}
