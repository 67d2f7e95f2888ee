use super::law::Law;
use super::nets::Net;
use super::predict::{Far, Wire};
use crate::cell::{CellDef, CellTable};
use crate::deck::{self, Line, Load, Template};
use crate::flow::{self, edge_values, measure, FittedFamily, Options, Session};
use crate::kit::Netlist;
use crate::liberty::KitLibrary;
use crate::pool::{Job, Outcome};
use crate::result::{Edge, EdgeResult};
use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;
use std::collections::BTreeMap;

// (family, output, edge), since two families can drive one output
pub type EndKey = (usize, String, Edge);
pub type EndValues = BTreeMap<EndKey, Far>;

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
    // (family index, arc edge)
    pub fn edges(&self) -> impl Iterator<Item = (usize, &EdgeResult)> {
        self.families.iter().flat_map(|family| {
            family
                .edges
                .iter()
                .map(move |edge| (family.family_index, edge))
        })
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
        for (_, edge) in driver.edges() {
            // one sweep per output edge, whichever family drives it
            let key = (driver.cell.name.clone(), edge.output.clone(), edge.edge);
            if keys.contains(&key) {
                continue;
            }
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
            keys.push(key);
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
    pub keys: Vec<(String, Edge)>, // the arc edges fitted with this deck's side state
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
            let keys: Vec<(String, Edge)> = family
                .sides
                .iter()
                .filter(|(_, &chosen)| chosen == side)
                .map(|(key, _)| key.clone())
                .collect();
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
                keys,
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
    keys: &[(String, Edge)],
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
    for key in keys {
        let (output, edge) = (&key.0, key.1);
        let (delay, transition) = far
            .get(key)
            .copied()
            .ok_or_else(|| anyhow!("no far-end values for {output} {edge}"))?;
        let at_far = Far { delay, transition };
        let at_near = if lumped {
            at_far
        } else {
            near_end(&run.measures, output, edge)?
        };
        let key = (family_index, output.clone(), edge);
        ends.far.insert(key.clone(), at_far);
        ends.near.insert(key, at_near);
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

    #[test]
    fn ends_hold_only_the_planned_edges_under_their_family() {
        let cells = CellTable::load(
            &std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml"),
        )
        .unwrap();
        let cell = cells.get("sg13g2_dfrbp_1").unwrap();
        let family = &cell.family[0];
        let vdd = 1.2;
        let mut measures: Vec<(String, f64)> = deck::timing_measures(cell, family)
            .into_iter()
            .map(|name| {
                let value = if name.starts_with("low_") {
                    0.0
                } else if name.starts_with("high_") {
                    vdd
                } else {
                    150e-12
                };
                (name, value)
            })
            .collect();
        for output in ["q", "qn"] {
            for edge in ["rise", "fall"] {
                measures.push((format!("near_delay_{output}_{edge}"), 120e-12));
                measures.push((format!("near_slew_{output}_{edge}"), 60e-12));
            }
        }
        let keys = [("Q".to_string(), Edge::Rise)];
        let ends = ends_of(&outcome(&measures), cell, 0, &keys, vdd, false).unwrap();
        assert_eq!(ends.far.len(), 1);
        assert_eq!(ends.far[&(0, "Q".to_string(), Edge::Rise)].delay, 150e-12);
        assert_eq!(ends.near[&(0, "Q".to_string(), Edge::Rise)].delay, 120e-12);

        // the same run read as another family's keeps that family's index
        let ends = ends_of(&outcome(&measures), cell, 0, &keys, vdd, true).unwrap();
        assert_eq!(ends.near[&(0, "Q".to_string(), Edge::Rise)].delay, 150e-12);

        // a missing measure fails the run
        measures.retain(|(name, _)| name != "near_slew_q_rise");
        assert!(ends_of(&outcome(&measures), cell, 0, &keys, vdd, false).is_err());
    }
}
