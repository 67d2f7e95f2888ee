use super::law::Law;
use super::nets::Net;
use super::predict::{Far, Wire};
use crate::cell::{CellDef, CellTable};
use crate::deck::{self, Line, Load, Template};
use crate::flow::{self, edge_values, measure, FittedFamily, Options, Session};
use crate::kit::Netlist;
use crate::liberty::KitLibrary;
use crate::pool::{Job, Outcome};
use crate::result::{Edge, EdgeResult, EDGES};
use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;
use std::collections::BTreeMap;

// (output, edge) to far and near ends
pub type EndValues = BTreeMap<(String, Edge), Far>;

#[derive(Clone, Debug, Default, Serialize)]
pub struct Ends {
    pub far: EndValues,
    pub near: EndValues,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize)]
pub enum Kind {
    Reference,
    Converged,
    Playback(usize),
}

impl Kind {
    fn label(self) -> String {
        match self {
            Kind::Reference => "line".into(),
            Kind::Converged => "converged line".into(),
            Kind::Playback(0) => "playback lumped".into(),
            Kind::Playback(sections) => format!("playback {sections}-section"),
        }
    }
}

pub struct Driver {
    pub cell: CellDef,
    pub netlist: Netlist,
    pub families: Vec<FittedFamily>,
}

impl Driver {
    pub fn edges(&self) -> impl Iterator<Item = &EdgeResult> {
        self.families.iter().flat_map(|family| family.edges.iter())
    }
}

// DRIVERS

pub fn fit_drivers(options: &Options, context: &Session) -> Result<Vec<Driver>> {
    let mut drivers = Vec::new();
    for name in &options.cells {
        let cell = context.table.get(name)?.clone();
        let checked = flow::check_cell(context, options, &cell)?;
        eprintln!("fitting {name} at {} from its anchors", options.corner.name);
        let (netlist, families) = flow::fit_cell(context, options, &cell, checked)?;
        for family in &families {
            if let Some(reason) = &family.failure {
                bail!(
                    "{name} family {}: {reason}",
                    cell.family[family.family_index].name
                );
            }
        }
        drivers.push(Driver {
            cell,
            netlist,
            families,
        });
    }
    Ok(drivers)
}

// The output stage's current over the swing, one DC sweep per arc edge
pub fn driver_laws(
    options: &Options,
    context: &Session,
    drivers: &[Driver],
) -> Result<BTreeMap<(String, String, Edge), Law>> {
    let template = Template::load(&options.root, deck::STAGE_IV_TEMPLATE)?;
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for driver in drivers {
        let setting = flow::setting(context, options, &driver.netlist);
        for edge in driver.edges() {
            let rises = edge.edge == Edge::Rise;
            jobs.push(Job {
                label: format!(
                    "stage current {}/{} {}",
                    driver.cell.name, edge.output, edge.edge
                ),
                deck: deck::stage_iv_deck(
                    &template.text,
                    &driver.cell,
                    &setting,
                    &edge.output,
                    rises,
                )?,
            });
            keys.push((driver.cell.name.clone(), edge.output.clone(), edge.edge));
        }
    }

    let outcomes = context.run(&jobs);
    let mut laws = BTreeMap::new();
    let mut failed = Vec::new();
    for (outcome, key) in outcomes.iter().zip(keys) {
        match law_of(outcome) {
            Ok(law) => {
                laws.insert(key, law);
            }
            Err(error) => {
                context.refused(outcome, &error);
                failed.push(format!("{error:#}"));
            }
        }
    }
    if !failed.is_empty() {
        bail!("stage current runs failed: {}", failed.join("; "));
    }
    Ok(laws)
}

fn law_of(outcome: &Outcome) -> Result<Law> {
    let run = outcome
        .result
        .as_ref()
        .map_err(|error| anyhow!("{}: {error}", outcome.label))?;
    let mut currents = Vec::new();
    for point in 0..deck::STAGE_IV_POINTS {
        currents.push(measure(&run.measures, &deck::stage_iv_measure(point))?.abs());
    }
    Law::from_currents(&currents).with_context(|| outcome.label.clone())
}

// Lines of a net must stay within the driver's max_capacitance
pub fn wire_of(
    kit_library: &KitLibrary,
    table: &CellTable,
    net: &Net,
    per_unit: (f64, f64),
    far: f64,
) -> Result<Wire> {
    let length = net.length_um * 1e-6;
    let wire = Wire {
        resistance: per_unit.0 * length,
        capacitance: per_unit.1 * length,
        far,
    };
    let kit_cell = kit_library.cell(&net.cell)?;
    let cell = table.get(&net.cell)?;
    for family in &cell.family {
        for output in &family.outputs {
            let limit = kit_cell
                .pins
                .iter()
                .find(|pin| &pin.name == output)
                .and_then(|pin| pin.max_capacitance)
                .ok_or_else(|| anyhow!("the kit gives {} {output} no max_capacitance", net.cell))?;
            within_limit(&net.name(), output, wire.total(), limit)?;
        }
    }
    Ok(wire)
}

fn within_limit(net: &str, output: &str, total: f64, limit: f64) -> Result<()> {
    if !(total <= limit) {
        bail!(
            "{net}: line and far load of {:.2} fF exceed the max_capacitance of {output}, {:.2} fF",
            total * 1e15,
            limit * 1e15
        );
    }
    Ok(())
}

fn load(wire: &Wire, sections: usize) -> Load {
    if sections == 0 {
        return Load::Lumped(wire.total());
    }
    Load::Line(Line {
        resistance: wire.resistance,
        capacitance: wire.capacitance,
        sections,
        far: wire.far,
    })
}

// DECKS

pub struct Planned {
    pub net: usize,
    pub kind: Kind,
    pub family: usize,
    pub outputs: Vec<String>,
}

// One deck per side state that the family's outputs were fitted with
pub struct DeckRequest<'a> {
    pub options: &'a Options,
    pub context: &'a Session,
    pub driver: &'a Driver,
    pub slew: f64,
}

pub fn jobs_for(
    request: &DeckRequest,
    net_index: usize,
    net: &Net,
    wire: &Wire,
    kind: Kind,
    sections: usize,
) -> Result<(Vec<Job>, Vec<Planned>)> {
    let driver = request.driver;
    let setting = flow::setting(request.context, request.options, &driver.netlist);
    let mut jobs = Vec::new();
    let mut planned = Vec::new();
    for family in &driver.families {
        let mut sides: Vec<usize> = family.sides.values().copied().collect();
        sides.sort_unstable();
        sides.dedup();
        for side in sides {
            let mut outputs: Vec<String> = family
                .sides
                .iter()
                .filter(|(_, &chosen)| chosen == side)
                .map(|((output, _), _)| output.clone())
                .collect();
            outputs.dedup();
            let deck = deck::output_deck(
                &family.template.text,
                &driver.cell,
                family.family_index,
                &driver.cell.family[family.family_index].side[side],
                &setting,
                request.slew,
                &load(wire, sections),
            )
            .with_context(|| net.name())?;
            jobs.push(Job {
                label: format!("{} {}", kind.label(), net.name()),
                deck,
            });
            planned.push(Planned {
                net: net_index,
                kind,
                family: family.family_index,
                outputs,
            });
        }
    }
    Ok((jobs, planned))
}

// MEASURES

pub fn ends_of(
    outcome: &Outcome,
    cell: &CellDef,
    family_index: usize,
    outputs: &[String],
    vdd: f64,
    lumped: bool,
) -> Result<Ends> {
    let run = outcome
        .result
        .as_ref()
        .map_err(|error| anyhow!("{}: {error}", outcome.label))?;
    let family = &cell.family[family_index];
    let far = edge_values(&run.measures, cell, family, vdd)?;
    let mut ends = Ends::default();
    for output in outputs {
        for edge in EDGES {
            let key = (output.clone(), edge);
            let (delay, transition) = far
                .get(&key)
                .copied()
                .ok_or_else(|| anyhow!("no far-end values for {output} {edge}"))?;
            let at_far = Far { delay, transition };
            let at_near = if lumped {
                at_far
            } else {
                near_end(&run.measures, output, edge)?
            };
            ends.far.insert(key.clone(), at_far);
            ends.near.insert(key, at_near);
        }
    }
    Ok(ends)
}

fn near_end(measures: &BTreeMap<String, f64>, output: &str, edge: Edge) -> Result<Far> {
    let delay = measure(
        measures,
        &deck::near_measure(&deck::delay_measure(output, edge.name())),
    )?;
    let transition = measure(
        measures,
        &deck::near_measure(&deck::slew_measure(output, edge.name())),
    )?;
    if !(delay > 0.0 && transition > 0.0) {
        bail!("no positive near-end delay and transition for {output} {edge}: {delay:e} s, {transition:e} s");
    }
    Ok(Far { delay, transition })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ngspice::Run;

    // LIMIT

    #[test]
    fn a_line_just_over_the_limit_is_refused() {
        let limit = 300e-15;
        assert!(within_limit("net", "Q", limit * (1.0 - 1e-9), limit).is_ok());
        assert!(within_limit("net", "Q", limit, limit).is_ok());
        let error = within_limit("net", "Q", limit * (1.0 + 1e-9), limit)
            .unwrap_err()
            .to_string();
        assert!(
            error.contains(
                "net: line and far load of 300.00 fF exceed the max_capacitance of Q, 300.00 fF"
            ),
            "{error}"
        );
    }

    #[test]
    fn a_garbled_total_or_limit_is_refused() {
        assert!(within_limit("net", "Q", f64::NAN, 300e-15).is_err());
        assert!(within_limit("net", "Q", 100e-15, f64::NAN).is_err());
    }

    // MEASURES

    fn outcome(measures: &[(String, f64)]) -> Outcome {
        Outcome {
            label: "stage current sg13g2_dfrbp_1/Q rise".into(),
            key: "key".into(),
            cached: false,
            result: Ok(Run {
                measures: measures.iter().cloned().collect(),
                cpu_seconds: 0.1,
            }),
        }
    }

    fn near_measures(delay: f64, transition: f64) -> BTreeMap<String, f64> {
        BTreeMap::from([
            ("near_delay_q_rise".to_string(), delay),
            ("near_slew_q_rise".to_string(), transition),
        ])
    }

    #[test]
    fn near_end_reads_its_own_measures() {
        let found = near_end(&near_measures(180e-12, 90e-12), "Q", Edge::Rise).unwrap();
        assert_eq!(
            found,
            Far {
                delay: 180e-12,
                transition: 90e-12
            }
        );
        let error = near_end(&near_measures(180e-12, 90e-12), "Q", Edge::Fall)
            .unwrap_err()
            .to_string();
        assert!(error.contains("near_delay_q_fall"), "{error}");
    }

    #[test]
    fn near_end_refuses_values_at_or_below_zero() {
        for (delay, transition) in [(0.0, 90e-12), (180e-12, -1e-15), (f64::NAN, 90e-12)] {
            let error = near_end(&near_measures(delay, transition), "Q", Edge::Rise)
                .unwrap_err()
                .to_string();
            assert!(error.contains("no positive near-end delay"), "{error}");
        }
        assert!(near_end(&near_measures(1e-18, 1e-18), "Q", Edge::Rise).is_ok());
    }

    fn currents(values: impl Fn(usize) -> f64) -> Vec<(String, f64)> {
        (0..deck::STAGE_IV_POINTS)
            .map(|point| (deck::stage_iv_measure(point), values(point)))
            .collect()
    }

    #[test]
    fn law_of_takes_the_current_magnitude() {
        // a source current is negative for a rising output
        let points = deck::STAGE_IV_POINTS as f64;
        let found = law_of(&outcome(&currents(|point| {
            -2e-3 * (1.0 - point as f64 / points)
        })))
        .unwrap();
        let resistor = Law::resistor(deck::STAGE_IV_POINTS);
        assert!((found.scale - 1.0).abs() < 1e-12, "{found:?}");
        for (found, wanted) in found.shape.iter().zip(&resistor.shape) {
            assert!((found - wanted).abs() < 1e-12, "{found} against {wanted}");
        }
    }

    #[test]
    fn law_of_refuses_a_missing_or_failed_run() {
        let mut measures = currents(|_| 1e-3);
        measures.remove(7);
        let error = format!("{:#}", law_of(&outcome(&measures)).unwrap_err());
        assert!(error.contains("i_stage_7"), "{error}");

        let error = format!(
            "{:#}",
            law_of(&outcome(&currents(|point| if point == 5 {
                0.0
            } else {
                1e-3
            })))
            .unwrap_err()
        );
        assert!(
            error.contains("stage current sg13g2_dfrbp_1/Q rise"),
            "{error}"
        );
        assert!(error.contains("point 5"), "{error}");

        let failed = Outcome {
            result: Err("ngspice ended with status 1".into()),
            ..outcome(&[])
        };
        let error = format!("{:#}", law_of(&failed).unwrap_err());
        assert!(error.contains("ngspice ended with status 1"), "{error}");
    }
}
