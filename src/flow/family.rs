use super::measures::{edge_values, pair, Values};
use super::session::Session;
use crate::cell::{anchor_points, slew_dominated_points, AnchorPoint, CellDef, Family};
use crate::deck::{self, Setting, Template};
use crate::pool::{Job, Outcome};
use crate::result::{ArcResult, Edge, EdgeResult, FamilyRule, PointCheck, PointKind, EDGES};
use crate::stage::{self, Anchor, Form, Levels};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

// A delay within SIDE_TIE of the slowest so far keeps the earlier state, because
// states off the arc's path differ only by solver noise (some 0.02 ps).
pub const SIDE_TIE: f64 = 0.05e-12;

pub fn slowest(delays: &[f64]) -> Result<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (index, &delay) in delays.iter().enumerate() {
        if !delay.is_finite() {
            bail!("side state {index} has no finite delay ({delay})");
        }
        if best.is_none_or(|(_, kept)| delay > kept + SIDE_TIE) {
            best = Some((index, delay));
        }
    }
    best.map(|(index, _)| index)
        .ok_or_else(|| anyhow!("no side state to choose from"))
}

pub(crate) struct FamilyWork<'a> {
    pub(crate) context: &'a Session,
    pub(crate) cell: &'a CellDef,
    pub(crate) family_index: usize,
    pub(crate) family: &'a Family,
    pub(crate) setting: &'a Setting<'a>,
    pub(crate) template: Template,
    pub(crate) index_1: Vec<f64>,
    pub(crate) index_2: Vec<f64>,
    pub(crate) keys: Vec<(String, Edge)>, // (output, edge)
    pub(crate) failure: Option<String>,
}

pub(crate) struct Sides {
    pub(crate) chosen: BTreeMap<(String, Edge), usize>,
    pub(crate) delays: BTreeMap<(String, Edge), Vec<(String, f64)>>,
    pub(crate) runs: usize,
}

impl Sides {
    pub(crate) fn side(&self, key: &(String, Edge)) -> Result<usize> {
        match self.chosen.get(key) {
            Some(&side) => Ok(side),
            None => bail!("no side state chosen for {} {}", key.0, key.1),
        }
    }
}

pub(crate) type ProofRun = std::result::Result<Values, String>;

// anchor runs per side state
pub(crate) type AnchorValues = BTreeMap<usize, Vec<((f64, f64), Values)>>;

// largest ratio, the first of equals
pub fn steepest(ratios: &[(String, f64)]) -> Result<(String, f64)> {
    let mut best: Option<&(String, f64)> = None;
    for entry in ratios {
        if !entry.1.is_finite() {
            bail!("{} has no finite slew ratio ({})", entry.0, entry.1);
        }
        if best.is_none_or(|kept| entry.1 > kept.1) {
            best = Some(entry);
        }
    }
    best.cloned()
        .ok_or_else(|| anyhow!("no arc edge to take the slew ratio of"))
}

impl<'a> FamilyWork<'a> {
    pub(crate) fn new(
        context: &'a Session,
        cell: &'a CellDef,
        family_index: usize,
        setting: &'a Setting<'a>,
        template: Template,
        (index_1, index_2): (Vec<f64>, Vec<f64>),
    ) -> FamilyWork<'a> {
        let family = &cell.family[family_index];
        FamilyWork {
            context,
            cell,
            family_index,
            family,
            setting,
            template,
            index_1,
            index_2,
            keys: family
                .outputs
                .iter()
                .flat_map(|output| EDGES.map(|edge| (output.clone(), edge)))
                .collect(),
            failure: None,
        }
    }
}

impl FamilyWork<'_> {
    pub(crate) fn label(&self, s: f64, c: f64, side: usize) -> String {
        let state = if self.family.side.len() > 1 {
            format!(" side {}", self.family.side[side].state)
        } else {
            String::new()
        };
        format!(
            "{}/{}/{} slew {:.4} ns load {:.4} pF{state}",
            self.cell.name,
            self.setting.corner.name,
            self.family.name,
            s * 1e9,
            c * 1e12
        )
    }

    pub(crate) fn deck(&self, side: usize, s: f64, c: f64) -> Result<String> {
        deck::timing_deck(
            &self.template.text,
            self.cell,
            self.family_index,
            &self.family.side[side],
            self.setting,
            s,
            c,
        )
        .with_context(|| self.template.name())
    }

    pub(crate) fn values(&self, outcome: &Outcome) -> Result<Values> {
        outcome
            .result
            .as_ref()
            .map_err(|e| anyhow!(e.clone()))
            .and_then(|run| {
                edge_values(
                    &run.measures,
                    self.cell,
                    self.family,
                    self.setting.corner.vdd,
                )
            })
    }

    // Only a finished run with refused values is listed here, because Session::run
    // has already listed the runs that ngspice could not finish.
    pub(crate) fn fail(&mut self, what: &str, outcome: &Outcome, error: &anyhow::Error) {
        self.context.refused(outcome, error);
        self.failure = Some(format!("{what} run failed: {}: {error:#}", outcome.label));
    }

    // An arc keeps the state with the largest sum of rise and fall delay, so that
    // both of its tables come from one state.
    pub(crate) fn side_states(&mut self) -> Result<Sides> {
        let mut sides = Sides {
            chosen: self.keys.iter().map(|key| (key.clone(), 0)).collect(),
            delays: BTreeMap::new(),
            runs: 0,
        };
        if self.family.side.len() < 2 {
            return Ok(sides);
        }

        // one run per state, middle point
        let middle = (
            self.index_1[self.index_1.len() / 2],
            self.index_2[self.index_2.len() / 2],
        );
        let mut jobs = Vec::new();
        for side in 0..self.family.side.len() {
            jobs.push(Job {
                label: format!("side {}", self.label(middle.0, middle.1, side)),
                deck: self.deck(side, middle.0, middle.1)?,
            });
        }
        let outcomes = self.context.run(&jobs);
        sides.runs = jobs.len() - 1; // the chosen state's run is an anchor too

        // values per state
        let mut found = Vec::new();
        for outcome in &outcomes {
            match self.values(outcome) {
                Ok(values) => found.push(values),
                Err(error) => self.fail("side-state", outcome, &error),
            }
        }
        if self.failure.is_none() {
            self.choose_sides(&found, &mut sides)?;
        }
        Ok(sides)
    }

    fn choose_sides(&self, found: &[Values], sides: &mut Sides) -> Result<()> {
        for output in &self.family.outputs {
            let arc_keys: Vec<&(String, Edge)> =
                self.keys.iter().filter(|(o, _)| o == output).collect();
            let mut sums = Vec::new();
            for values in found {
                sums.push(
                    arc_keys
                        .iter()
                        .map(|key| pair(values, key).map(|found| found.0))
                        .sum::<Result<f64>>()?,
                );
            }
            let side = slowest(&sums)?;
            for key in arc_keys {
                sides.chosen.insert(key.clone(), side);
                let delays = found
                    .iter()
                    .map(|values| pair(values, key).map(|found| found.0))
                    .collect::<Result<Vec<f64>>>()?;
                sides.delays.insert(
                    key.clone(),
                    self.family
                        .side
                        .iter()
                        .map(|side| side.state.clone())
                        .zip(delays)
                        .collect(),
                );
            }
        }
        Ok(())
    }

    // Every arc edge of the family reads the same proof runs, so a refused run is
    // listed once, here, and each edge that reads it fails.
    fn proof_runs(
        &self,
        runs_on: &[usize],
        proof: &[(f64, f64, PointKind)],
    ) -> Result<Vec<ProofRun>> {
        let mut jobs = Vec::new();
        for &side in runs_on {
            for &(s, c, kind) in proof {
                jobs.push(Job {
                    label: format!("prove {kind:?} {}", self.label(s, c, side)),
                    deck: self.deck(side, s, c)?,
                });
            }
        }
        let outcomes = if self.failure.is_none() {
            self.context.run(&jobs)
        } else {
            Vec::new()
        };
        Ok(outcomes
            .iter()
            .map(|outcome| {
                self.values(outcome).map_err(|error| {
                    self.context.refused(outcome, &error);
                    format!("{}: {error:#}", outcome.label)
                })
            })
            .collect())
    }

    pub(crate) fn anchors(
        &mut self,
        runs_on: &[usize],
        points: &[AnchorPoint],
    ) -> Result<(AnchorValues, usize)> {
        // anchor runs per side state
        let mut jobs = Vec::new();
        for &side in runs_on {
            for point in points {
                let (s, c) = point.at(&self.index_1, &self.index_2);
                jobs.push(Job {
                    label: format!("anchor {}", self.label(s, c, side)),
                    deck: self.deck(side, s, c)?,
                });
            }
        }
        let outcomes = if self.failure.is_none() {
            self.context.run(&jobs)
        } else {
            Vec::new()
        };

        // values by side state
        let mut found = AnchorValues::new();
        for (position, outcome) in outcomes.iter().enumerate() {
            let side = runs_on[position / points.len()];
            let point = points[position % points.len()];
            match self.values(outcome) {
                Ok(values) => found
                    .entry(side)
                    .or_default()
                    .push((point.at(&self.index_1, &self.index_2), values)),
                Err(error) => self.fail("anchor", outcome, &error),
            }
        }
        Ok((found, outcomes.len()))
    }

    fn edge_anchors(
        &self,
        sides: &Sides,
        anchor_values: &AnchorValues,
        key: &(String, Edge),
    ) -> Result<Vec<Anchor>> {
        let side = sides.side(key)?;
        let mut anchors = Vec::new();
        for ((slew, load), values) in anchor_values
            .get(&side)
            .map(Vec::as_slice)
            .unwrap_or_default()
        {
            let (delay, transition) = pair(values, key)?;
            anchors.push(Anchor {
                slew: *slew,
                load: *load,
                delay,
                transition,
            });
        }
        Ok(anchors)
    }

    // steepest arc edge decides
    pub(crate) fn rule(&self, sides: &Sides, anchor_values: &AnchorValues) -> Result<FamilyRule> {
        let slews = (self.index_1[0], *self.index_1.last().unwrap());
        let mut ratios = Vec::new();
        for key in &self.keys {
            let anchors = self.edge_anchors(sides, anchor_values, key)?;
            let ratio = stage::slew_ratio(&anchors, slews, self.index_2[0])
                .with_context(|| format!("{} {}", key.0, key.1))?;
            ratios.push((
                format!("{}->{} {}", self.family.related_pin, key.0, key.1),
                ratio,
            ));
        }
        let (arc, ratio) = steepest(&ratios)?;
        Ok(FamilyRule {
            family: self.family.name.clone(),
            arc,
            ratio,
            form: stage::form_of(ratio),
            anchors: 0,
        })
    }

    pub(crate) fn fit(
        &self,
        sides: &Sides,
        anchor_values: &AnchorValues,
        form: Form,
    ) -> Result<Vec<EdgeResult>> {
        let mut edges = Vec::new();
        for key in &self.keys {
            let (output, edge) = key;
            let side = sides.side(key)?;
            let anchors = self.edge_anchors(sides, anchor_values, key)?;

            // fit unless a run failed
            let levels = Levels::new(self.setting.thresholds, *edge == Edge::Rise);
            let (stage, failure) = match &self.failure {
                Some(reason) => (None, Some(reason.clone())),
                None => match stage::fit(
                    &anchors,
                    (self.index_1[0], *self.index_1.last().unwrap()),
                    levels,
                    form,
                ) {
                    Ok(fit) => (Some(fit.stage), None),
                    Err(error) => (None, Some(format!("fit failed: {error:#}"))),
                },
            };
            edges.push(EdgeResult {
                arc: format!("{}->{}", self.family.related_pin, output),
                output: output.clone(),
                edge: *edge,
                side: self.family.side[side].state.clone(),
                side_delays: sides.delays.get(key).cloned().unwrap_or_default(),
                anchors,
                stage,
                failure,
                worst_ratio: None,
                worst_percent: None,
                cp_node: None,
                cp_reference: None,
                coarse: Vec::new(),
            });
        }
        Ok(edges)
    }
}

pub(crate) struct FamilyResult {
    pub(crate) rule: Option<FamilyRule>,
    pub(crate) edges: Vec<EdgeResult>,
    pub(crate) arcs: Vec<ArcResult>,
    pub(crate) checks: Vec<PointCheck>,
    pub(crate) written: (Vec<f64>, Vec<f64>),
    pub(crate) anchor_runs: usize,
    pub(crate) side_runs: usize,
    pub(crate) proof_runs: usize,
}

pub(crate) struct FittedFamily {
    pub(crate) sides: Sides,
    pub(crate) runs_on: Vec<usize>,
    pub(crate) points: Vec<AnchorPoint>,
    pub(crate) rule: Option<FamilyRule>,
    pub(crate) edges: Vec<EdgeResult>,
    pub(crate) anchor_runs: usize,
}

// FAMILY STEPS
pub(crate) fn fit_family(work: &mut FamilyWork) -> Result<FittedFamily> {
    let sides = work.side_states()?;
    let mut runs_on: Vec<usize> = sides.chosen.values().copied().collect();
    runs_on.sort_unstable();
    runs_on.dedup();

    // nine anchors and the rule
    let mut points = anchor_points(work.index_1.len(), work.index_2.len());
    let (mut anchor_values, mut anchor_runs) = work.anchors(&runs_on, &points)?;
    let mut rule = match work.failure {
        Some(_) => None,
        None => Some(work.rule(&sides, &anchor_values)?),
    };

    // more anchors for a slew-dominated family
    let form = rule.as_ref().map_or(Form::Linear, |rule| rule.form);
    if form == Form::Root {
        let extra = slew_dominated_points(work.index_1.len());
        let (more, runs) = work.anchors(&runs_on, &extra)?;
        for (side, values) in more {
            anchor_values.entry(side).or_default().extend(values);
        }
        anchor_runs += runs;
        points.extend(extra);
    }
    if let Some(rule) = &mut rule {
        rule.anchors = points.len();
    }
    let edges = work.fit(&sides, &anchor_values, form)?;
    Ok(FittedFamily {
        sides,
        runs_on,
        points,
        rule,
        edges,
        anchor_runs,
    })
}

pub(crate) fn characterise_family(mut work: FamilyWork) -> Result<FamilyResult> {
    let FittedFamily {
        sides,
        runs_on,
        points,
        rule,
        mut edges,
        anchor_runs,
    } = fit_family(&mut work)?;

    // written grid and proof
    let written = work.written_grid(&edges);
    for result in &mut edges {
        work.coarse(result, &written)?;
    }
    let proof = work.proof_points(&written, &points)?;
    let runs = work.proof_runs(&runs_on, &proof)?;

    // checks of each edge
    let mut checks = Vec::new();
    for result in &mut edges {
        let chosen = sides.side(&result.key())?;
        let position = runs_on.iter().position(|&side| side == chosen).unwrap_or(0);
        let mine: Vec<&ProofRun> = runs
            .iter()
            .skip(position * proof.len())
            .take(proof.len())
            .collect();
        checks.extend(work.check(result, &written, &proof, &mine)?);
    }
    Ok(FamilyResult {
        rule,
        arcs: work.arcs(&edges),
        edges,
        checks,
        written,
        anchor_runs,
        side_runs: sides.runs,
        proof_runs: runs.len(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn family_follows_its_steepest_edge() {
        let entry = |name: &str, ratio: f64| (name.to_string(), ratio);
        let (rise, fall) = (entry("rise", 1.4), entry("fall", 2.6));
        assert_eq!(steepest(&[rise.clone(), fall.clone()]).unwrap(), fall);
        assert_eq!(steepest(&[fall.clone(), rise.clone()]).unwrap(), fall);
        let equal = entry("other", 2.6);
        assert_eq!(steepest(&[fall.clone(), equal.clone()]).unwrap(), fall);
        assert!(steepest(&[]).is_err());
        assert!(steepest(&[rise, entry("bad", f64::NAN)]).is_err());
    }

    #[test]
    fn slowest_side_state_in_both_orders_and_ties() {
        assert_eq!(slowest(&[2.0e-10, 2.1e-10]).unwrap(), 1);
        assert_eq!(slowest(&[2.1e-10, 2.0e-10]).unwrap(), 0);
        assert_eq!(slowest(&[2.0e-10, 2.0e-10, 1.9e-10]).unwrap(), 0);
        assert_eq!(slowest(&[1.9e-10, 2.0e-10, 2.0e-10]).unwrap(), 1);

        // tie just inside and just past SIDE_TIE
        assert_eq!(slowest(&[2.0e-10, 2.0e-10 + 0.04e-12]).unwrap(), 0);
        assert_eq!(slowest(&[2.0e-10, 2.0e-10 + 0.06e-12]).unwrap(), 1);
        assert_eq!(slowest(&[2.0e-10 + 0.06e-12, 2.0e-10]).unwrap(), 0);
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[2.0e-10, f64::NAN]).is_err());
    }
}
