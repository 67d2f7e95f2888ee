use super::measures::measure;
use super::session::{Options, Session};
use super::templates::Templates;
use crate::cell::CellDef;
use crate::deck::{self, Setting};
use crate::liberty::KitCell;
use crate::pin_cap;
use crate::pool::{Job, Outcome};
use crate::result::{
    CellResult, Edge, FailedRun, NodeCaps, NodeCp, OutputCaps, OutputNode, PinCapacitance, SideRun,
};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;

pub(crate) type Caps = (Vec<PinCapacitance>, OutputCaps, usize);

// A capacitance that could not be measured is a failed run like any other, so
// the report still comes out and the command fails at its end.
pub(crate) fn cell_capacitances(
    context: &Session,
    options: &Options,
    cell: &CellDef,
    setting: &Setting,
    templates: &Templates,
    result: &mut CellResult,
) {
    let listed = context.log.borrow().failed_runs().len();
    let (pin_caps, output_caps, cap_runs) =
        match capacitances(context, options, cell, setting, templates) {
            Ok(caps) => caps,
            Err(error) => {
                let mut log = context.log.borrow_mut();
                if log.failed_runs().len() == listed {
                    log.list(FailedRun::Capacitance {
                        cell: cell.name.clone(),
                        corner: options.corner.name.clone(),
                        error: format!("{error:#}"),
                    });
                }
                (Vec::new(), BTreeMap::new(), 0)
            }
        };
    for edge in &mut result.edges {
        edge.cp_reference = context
            .cp_reference
            .get(&cell.name, &edge.arc, edge.edge.name());
        let direction = edge.edge.direction();
        edge.cp_node = output_caps.get(&edge.output).and_then(|node| {
            Some(NodeCp {
                held: *node.held.get(direction)?,
                ramped: *node.ramped.get(direction)?,
            })
        });
    }
    (result.pin_caps, result.output_caps, result.cap_runs) = (pin_caps, output_caps, cap_runs);
}

fn capacitances(
    context: &Session,
    options: &Options,
    cell: &CellDef,
    setting: &Setting,
    templates: &Templates,
) -> Result<Caps> {
    let vdd = options.corner.vdd;
    let kit_cell = context.kit_library.cell(&cell.name)?;
    let (mut jobs, owners) = pin_cap_jobs(options, cell, setting, templates)?;
    let ramp = cell.output_cap.ramp_ps * 1e-12;
    let template = &templates.output_cap;
    let (held_deck, ramps) = deck::output_cap_deck(&template.text, cell, setting, ramp)
        .with_context(|| template.name())?;
    let (ramped_deck, _) = deck::switching_cap_deck(&template.text, cell, setting, ramp)
        .with_context(|| template.name())?;
    let label = format!(
        "{}/{} output node capacitance",
        cell.name, options.corner.name
    );
    jobs.push(Job {
        label: label.clone(),
        deck: held_deck,
    });
    jobs.push(Job {
        label: format!("{label}, stage gate ramped"),
        deck: ramped_deck,
    });
    let outcomes = context.run(&jobs);

    // read every run
    let (pin_runs, output_runs) = outcomes.split_at(outcomes.len().saturating_sub(2));
    let pin_caps = read_pin_caps(cell, &kit_cell, pin_runs, &owners, vdd)?;
    let output_caps = output_nodes(output_runs, &ramps, vdd)?;
    Ok((pin_caps, output_caps, jobs.len()))
}

// Held run, then ramped run; a value missing from either fails the pair.
pub(crate) fn output_nodes(
    runs: &[Outcome],
    ramps: &[deck::ForceRamp],
    vdd: f64,
) -> Result<OutputCaps> {
    let [held, ramped] = runs else {
        bail!(
            "{} of the 2 output node capacitance runs came back",
            runs.len()
        );
    };
    let held_caps = node_caps(held, ramps, vdd)?;
    let mut ramped_caps = node_caps(ramped, ramps, vdd)?;
    let mut output_caps = OutputCaps::new();
    for (output, held_node) in held_caps {
        let ramped_node = ramped_caps
            .remove(&output)
            .ok_or_else(|| anyhow!("{}: no value for {output}", ramped.label))?;
        output_caps.insert(
            output,
            OutputNode {
                held: held_node,
                ramped: ramped_node,
            },
        );
    }
    Ok(output_caps)
}

fn node_caps(
    outcome: &Outcome,
    ramps: &[deck::ForceRamp],
    vdd: f64,
) -> Result<BTreeMap<String, NodeCaps>> {
    let run = outcome
        .result
        .as_ref()
        .map_err(|e| anyhow!("{}: {e}", outcome.label))?;
    output_node_caps(&run.measures, ramps, vdd).with_context(|| outcome.label.clone())
}

// one deck per input and side state
fn pin_cap_jobs(
    options: &Options,
    cell: &CellDef,
    setting: &Setting,
    templates: &Templates,
) -> Result<(Vec<Job>, Vec<(String, String)>)> {
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for pin in cell.inputs() {
        for state in &pin.states {
            jobs.push(Job {
                label: format!(
                    "{}/{} capacitance {} ({state})",
                    cell.name, options.corner.name, pin.name
                ),
                deck: deck::pin_cap_deck(&templates.pin_cap.text, cell, &pin.name, state, setting)
                    .with_context(|| templates.pin_cap.name())?,
            });
            owners.push((pin.name.clone(), state.clone()));
        }
    }
    Ok((jobs, owners))
}

// Runs come back in job order, so each pin's side states stay in table order.
fn read_pin_caps(
    cell: &CellDef,
    kit_cell: &KitCell,
    outcomes: &[Outcome],
    owners: &[(String, String)],
    vdd: f64,
) -> Result<Vec<PinCapacitance>> {
    let mut runs: BTreeMap<&str, Vec<SideRun>> = BTreeMap::new();
    for (outcome, (pin, state)) in outcomes.iter().zip(owners) {
        let run = outcome
            .result
            .as_ref()
            .map_err(|e| anyhow!("{}: {e}", outcome.label))?;
        let run =
            pin_cap::pin_run(pin, &run.measures, vdd).with_context(|| outcome.label.clone())?;
        runs.entry(pin).or_default().push(SideRun {
            state: state.clone(),
            run,
        });
    }

    // written figures beside the kit's
    let mut pin_caps = Vec::new();
    for pin in cell.inputs() {
        let kit_pin = kit_cell
            .pins
            .iter()
            .find(|kit_pin| kit_pin.name == pin.name)
            .ok_or_else(|| anyhow!("kit Liberty {} has no pin {}", cell.name, pin.name))?;
        pin_caps.push(pin_cap::written(
            &pin.name,
            pin_cap::pin_class(cell, &pin.name)?,
            runs.remove(pin.name.as_str()).unwrap_or_default(),
            pin_cap::kit_capacitance(&cell.name, kit_pin)?,
        )?);
    }
    Ok(pin_caps)
}

// output node capacitance
pub fn output_node_caps(
    measures: &BTreeMap<String, f64>,
    ramps: &[deck::ForceRamp],
    vdd: f64,
) -> Result<BTreeMap<String, NodeCaps>> {
    let mut output_caps: BTreeMap<String, NodeCaps> = BTreeMap::new();
    for ramp in ramps.iter().filter(|r| !r.double) {
        let mut twin = ramp.clone();
        twin.double = true;
        let capacitance = deck::node_capacitance(
            ramp.up,
            measure(measures, &ramp.measure())?,
            measure(measures, &twin.measure())?,
            vdd,
        );
        if !(capacitance > 0.0) {
            bail!("{} gave a capacitance of {capacitance:e} F", ramp.measure());
        }
        let direction = Edge::from_rising(ramp.up).direction();
        let entry = output_caps.entry(ramp.output.clone()).or_default();
        let count = entry.entry(format!("{direction}_count")).or_insert(0.0);
        *count += 1.0;
        let count = *count;
        let mean = entry.entry(direction.to_string()).or_insert(0.0);
        *mean += (capacitance - *mean) / count;
        entry.insert(format!("{direction}_{}", ramp.state), capacitance);
    }
    for caps in output_caps.values_mut() {
        caps.retain(|key, _| !key.ends_with("_count"));
    }
    Ok(output_caps)
}

#[cfg(test)]
mod tests {
    use super::*;

    // Forced ramps whose charges give 1 fF up and 2 fF down on every state.
    fn forced(vdd: f64) -> (Vec<deck::ForceRamp>, BTreeMap<String, f64>) {
        let (ramps, _) = deck::force_schedule(
            &[("Q".to_string(), false), ("Q_N".to_string(), true)],
            20e-12,
        );
        let mut charges = BTreeMap::new();
        for ramp in &ramps {
            let once = 5e-15;
            let charge = match (ramp.double, ramp.up) {
                (false, _) => once,
                (true, true) => 2.0 * once + 1e-15 * vdd,
                (true, false) => 2.0 * once - 2e-15 * vdd,
            };
            charges.insert(ramp.measure(), charge);
        }
        (ramps, charges)
    }

    fn outcome(label: &str, measures: &BTreeMap<String, f64>) -> Outcome {
        Outcome {
            label: label.into(),
            key: String::new(),
            cached: false,
            result: Ok(crate::ngspice::Run {
                measures: measures.clone(),
                cpu_seconds: 1.0,
            }),
        }
    }

    #[test]
    fn held_and_ramped_values_stay_apart() {
        let (ramps, held) = forced(1.2);
        let ramped: BTreeMap<String, f64> = held
            .iter()
            .map(|(name, charge)| {
                let extra = if name.ends_with("_2t") {
                    0.5e-15 * 1.2
                } else {
                    0.0
                };
                let sign = if name.contains("_up_") { 1.0 } else { -1.0 };
                (name.clone(), charge + sign * extra)
            })
            .collect();
        let runs = [outcome("held", &held), outcome("ramped", &ramped)];
        let caps = output_nodes(&runs, &ramps, 1.2).unwrap();
        for output in ["Q", "Q_N"] {
            let node = &caps[output];
            assert!((node.held["up"] - 1e-15).abs() < 1e-24, "{caps:?}");
            assert!((node.ramped["up"] - 1.5e-15).abs() < 1e-24, "{caps:?}");
            assert!((node.held["down"] - 2e-15).abs() < 1e-24, "{caps:?}");
            assert!((node.ramped["down"] - 2.5e-15).abs() < 1e-24, "{caps:?}");
        }
    }

    #[test]
    fn missing_ramped_measure_fails() {
        let (ramps, held) = forced(1.2);
        let mut ramped = held.clone();
        ramped.remove(&ramps[5].measure());
        let runs = [
            outcome("held", &held),
            outcome("stage gate ramped", &ramped),
        ];
        let error = format!("{:#}", output_nodes(&runs, &ramps, 1.2).unwrap_err());
        assert!(
            error.contains("stage gate ramped") && error.contains(&ramps[5].measure()),
            "{error}"
        );

        // a failed ramped run, or none at all
        let mut failed = outcome("stage gate ramped", &held);
        failed.result = Err("ngspice exited with status 1".into());
        let error = output_nodes(&[outcome("held", &held), failed], &ramps, 1.2)
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("stage gate ramped: ngspice exited"),
            "{error}"
        );
        assert!(output_nodes(&[outcome("held", &held)], &ramps, 1.2).is_err());
    }

    #[test]
    fn output_node_caps_need_every_ramp() {
        let (ramps, charges) = forced(1.2);
        let caps = output_node_caps(&charges, &ramps, 1.2).unwrap();
        for output in ["Q", "Q_N"] {
            assert!((caps[output]["up"] - 1e-15).abs() < 1e-24, "{caps:?}");
            assert!((caps[output]["down"] - 2e-15).abs() < 1e-24, "{caps:?}");
        }
        for ramp in [&ramps[0], &ramps[3], &ramps[ramps.len() - 1]] {
            let mut missing = charges.clone();
            missing.remove(&ramp.measure());
            let error = output_node_caps(&missing, &ramps, 1.2).unwrap_err();
            assert!(error.to_string().contains(&ramp.measure()), "{error}");
        }
    }
}
