use super::family::{FamilyWork, ProofRun};
use super::grid::{between, on_index};
use super::measures::pair;
use crate::cell::AnchorPoint;
use crate::result::{
    worst, worst_percent, ArcClass, ArcResult, EdgeResult, PointCheck, PointKind, Quantity,
};
use crate::stage::{Anchor, Stage};
use crate::table::{same_point, Table};
use anyhow::Result;

impl FamilyWork<'_> {
    // A written point that is an anchor is checked against its own anchor run.
    pub(crate) fn proof_points(
        &self,
        written: &(Vec<f64>, Vec<f64>),
        points: &[AnchorPoint],
    ) -> Result<Vec<(f64, f64, PointKind)>> {
        let anchored: Vec<(f64, f64)> = points
            .iter()
            .map(|point| point.at(&self.index_1, &self.index_2))
            .collect();
        let mut proof = Vec::new();
        for &s in &written.0 {
            for &c in &written.1 {
                let is_anchor = anchored
                    .iter()
                    .any(|&(slew, load)| same_point(s, slew) && same_point(c, load));
                if is_anchor {
                    continue;
                }
                let on_kit = on_index(&self.index_1, s).zip(on_index(&self.index_2, c));
                proof.push((
                    s,
                    c,
                    if on_kit.is_some() {
                        PointKind::Grid
                    } else {
                        PointKind::Added
                    },
                ));
            }
        }
        for &[i, j] in &self.family.between {
            let s = between(&self.index_1, &written.0, i)?;
            let c = between(&self.index_2, &written.1, j)?;
            proof.push((s, c, PointKind::Between));
        }
        Ok(proof)
    }

    // anchors, then proof runs in order
    pub(crate) fn check(
        &self,
        result: &mut EdgeResult,
        written: &(Vec<f64>, Vec<f64>),
        proof: &[(f64, f64, PointKind)],
        runs: &[&ProofRun],
    ) -> Result<Vec<PointCheck>> {
        let Some(stage) = result.stage else {
            return Ok(Vec::new());
        };
        let name = format!("{}/{}/{}", self.cell.name, result.arc, result.edge);
        let mut mine = anchor_checks(&name, &stage, &result.anchors);
        let run_failure = proof_checks(&name, &stage, result, written, proof, runs, &mut mine)?;
        judge(result, &mine, run_failure)?;
        Ok(mine)
    }

    pub(crate) fn arcs(&self, edges: &[EdgeResult]) -> Vec<ArcResult> {
        let mut arcs = Vec::new();
        for output in &self.family.outputs {
            let mine: Vec<&EdgeResult> = edges.iter().filter(|e| &e.output == output).collect();
            let failures: Vec<String> = mine
                .iter()
                .filter_map(|e| e.failure.as_ref().map(|f| format!("{} {f}", e.edge)))
                .collect();
            arcs.push(ArcResult {
                family: self.family.name.clone(),
                class: ArcClass::of(self.cell, self.family).group(),
                arc: format!("{}->{}", self.family.related_pin, output),
                output: output.clone(),
                related_pin: self.family.related_pin.clone(),
                passed: failures.is_empty(),
                worst_ratio: mine.iter().filter_map(|e| e.worst_ratio).reduce(f64::max),
                reason: failures.join("; "),
            });
        }
        arcs
    }
}

pub(crate) fn check(
    arc: &str,
    quantity: Quantity,
    kind: PointKind,
    slew: f64,
    load: f64,
    predicted: f64,
    measured: f64,
) -> PointCheck {
    PointCheck {
        arc: arc.to_string(),
        quantity,
        kind,
        slew,
        load,
        predicted,
        measured,
    }
}

fn anchor_checks(name: &str, stage: &Stage, anchors: &[Anchor]) -> Vec<PointCheck> {
    let mut mine = Vec::new();
    for anchor in anchors {
        mine.push(check(
            name,
            Quantity::Delay,
            PointKind::Anchor,
            anchor.slew,
            anchor.load,
            stage.delay(anchor.slew, anchor.load),
            anchor.delay,
        ));
        mine.push(check(
            name,
            Quantity::Transition,
            PointKind::Anchor,
            anchor.slew,
            anchor.load,
            stage.transition(anchor.slew, anchor.load),
            anchor.transition,
        ));
    }
    mine
}

// written tables against direct runs
fn proof_checks(
    name: &str,
    stage: &Stage,
    result: &EdgeResult,
    written: &(Vec<f64>, Vec<f64>),
    proof: &[(f64, f64, PointKind)],
    runs: &[&ProofRun],
    mine: &mut Vec<PointCheck>,
) -> Result<Option<String>> {
    let key = result.key();
    let delay_table = Table::from_fn(&written.0, &written.1, |s, c| stage.delay(s, c));
    let transition_table = Table::from_fn(&written.0, &written.1, |s, c| stage.transition(s, c));
    let mut run_failure = None;
    for (run, &(s, c, kind)) in runs.iter().zip(proof) {
        match run {
            Ok(values) => {
                let (delay, transition) = pair(values, &key)?;
                mine.push(check(
                    name,
                    Quantity::Delay,
                    kind,
                    s,
                    c,
                    delay_table.bilinear(s, c)?,
                    delay,
                ));
                mine.push(check(
                    name,
                    Quantity::Transition,
                    kind,
                    s,
                    c,
                    transition_table.bilinear(s, c)?,
                    transition,
                ));
            }
            Err(reason) => run_failure = Some(format!("proof run failed: {reason}")),
        }
    }
    Ok(run_failure)
}

fn judge(result: &mut EdgeResult, mine: &[PointCheck], run_failure: Option<String>) -> Result<()> {
    let worst = worst(mine)?;
    result.worst_ratio = Some(worst.ratio());
    result.worst_percent = Some(worst_percent(mine)?.percent());
    if run_failure.is_some() {
        result.failure = run_failure;
    } else if !worst.passes() {
        result.failure = Some(format!(
        "{:?} {:?} at slew {:.4} ns load {:.4} pF: {:.2} ps against {:.2} ps, {:.2} times the bound",
        worst.quantity,
        worst.kind,
        worst.slew * 1e9,
        worst.load * 1e12,
        worst.predicted * 1e12,
        worst.measured * 1e12,
        worst.ratio()
    ));
    }
    Ok(())
}
