use super::itf;
use super::law::Law;
use super::nets::{Net, Nets, Set};
use super::predict::{self, Far, Wire};
use super::report;
use super::result::{verdict, Convergence, DriverLaw, EdgeCheck, LayerUnits, Scope, WireSummary};
use super::rule::{Model, Rule, Shares};
use super::runs::{self, DeckRequest, Driver, EndKey, Ends, Kind, Planned};
use crate::cell::CellTable;
use crate::flow::{self, Options, Session};
use crate::kit::Kit;
use crate::liberty;
use crate::prove::ratio;
use anyhow::{anyhow, Result};
use std::collections::BTreeMap;
use std::path::PathBuf;

pub struct Request {
    pub flow: Options,
    pub nets: Nets,
    pub net_file: PathBuf,
    pub itf: PathBuf,
    pub rule: PathBuf,
    pub scope: Scope,
    pub font: PathBuf,
}

// RUN

struct Planning<'a> {
    drivers: &'a [Driver],
    rule: &'a Rule,
}

impl Planning<'_> {
    fn driver(&self, name: &str) -> Result<&Driver> {
        self.drivers
            .iter()
            .find(|driver| driver.cell.name == name)
            .ok_or_else(|| anyhow!("no fitted driver {name}"))
    }

    // rule's choice per arc edge, or the reason there is none
    fn models(&self, net: &Net, wire: &Wire) -> Result<Vec<Result<Model>>> {
        let mut models = Vec::new();
        for (_, edge) in self.driver(&net.cell)?.edges() {
            let choice = match &edge.stage {
                None => Err(anyhow!("{} {} has no fitted stage", edge.arc, edge.edge)),
                Some(stage) => {
                    let (rt, ct) = wire.ratios(stage.r0);
                    self.rule
                        .choose(rt, ct)
                        .map_err(|error| anyhow!("ladder rule: {error:#}"))
                }
            };
            models.push(choice);
        }
        Ok(models)
    }
}

// Everything that a run reads besides its decks, checked before the build
// folder is taken
pub struct Inputs {
    pub units: Vec<LayerUnits>,
    pub rule: Rule,
    pub nets: Vec<Net>,
    pub wires: Vec<Wire>,
}

pub fn inputs(request: &Request) -> Result<Inputs> {
    let kit = Kit::from_env(&request.flow.kit)?;
    let corner = &request.flow.corner;
    kit.check_models(corner)?;
    let kit_library = liberty::read_kit(&kit.liberty(&corner.process)?)?;
    if corner.shipped() {
        kit_library.check_corner(corner)?;
    }
    let thresholds = flow::thresholds(&kit_library.header()?.at_corner(corner))?;
    let rule = Rule::read(&request.rule, &Shares::of(&thresholds)?)?;
    let table = CellTable::load(&request.flow.cell_table)?;

    // per-unit values of every layer in the list
    let stack = itf::read(&request.itf)?;
    let mut units = Vec::new();
    for layer in request.nets.layers() {
        let (r_per_m, c_per_m) = itf::layer_units(&stack, &layer)?;
        units.push(LayerUnits {
            layer,
            r_per_m,
            c_per_m,
        });
    }

    // every line against its driver's limit
    let nets = request.nets.in_scope(request.scope == Scope::Release);
    let mut wires = Vec::new();
    for net in &nets {
        let layer = units
            .iter()
            .find(|units| units.layer == net.layer)
            .ok_or_else(|| anyhow!("no per-unit values for {}", net.layer))?;
        wires.push(runs::wire_of(
            &kit_library,
            &table,
            net,
            (layer.r_per_m, layer.c_per_m),
            net.far_ff * 1e-15,
        )?);
    }
    Ok(Inputs {
        units,
        rule,
        nets,
        wires,
    })
}

pub fn run(request: &Request, inputs: Inputs) -> Result<WireSummary> {
    let Inputs {
        units,
        rule,
        nets,
        wires,
    } = inputs;
    let context = Session::open(&request.flow)?;

    // anchors and stage currents
    let drivers = runs::fit_drivers(&request.flow, &context)?;
    let laws = runs::driver_laws(&request.flow, &context, &drivers)?;
    let planning = Planning {
        drivers: &drivers,
        rule: &rule,
    };

    // decks: reference, one converged line, playback
    let longest = longest_checked(&nets, &wires);
    let mut jobs = Vec::new();
    let mut planned: Vec<Planned> = Vec::new();
    let mut choices = Vec::new();
    for (index, (net, wire)) in nets.iter().zip(&wires).enumerate() {
        let deck_request = DeckRequest {
            options: &request.flow,
            context: &context,
            driver: planning.driver(&net.cell)?,
            slew: net.slew_ps * 1e-12,
        };
        let mut kinds = vec![(Kind::Reference, request.nets.sections)];
        if Some(index) == longest {
            kinds.push((Kind::Converged, request.nets.converged));
        }
        let models = planning.models(net, wire)?;
        if net.playback {
            let mut sections: Vec<usize> = models
                .iter()
                .filter_map(|choice| choice.as_ref().ok().map(Model::sections))
                .collect();
            sections.sort_unstable();
            sections.dedup();
            kinds.extend(sections.into_iter().map(|n| (Kind::Playback(n), n)));
        }
        for (kind, sections) in kinds {
            let (more, plans) = runs::jobs_for(&deck_request, index, net, wire, kind, sections)?;
            jobs.extend(more);
            planned.extend(plans);
        }
        choices.push(models);
    }
    eprintln!("{} line decks for {} nets", jobs.len(), nets.len());
    let outcomes = context.run(&jobs);

    // ends per net and kind
    let mut ends: BTreeMap<(usize, Kind), Ends> = BTreeMap::new();
    for (outcome, plan) in outcomes.iter().zip(&planned) {
        let owner = planning.driver(&nets[plan.net].cell)?;
        let lumped = plan.kind == Kind::Playback(0);
        match runs::ends_of(
            outcome,
            &owner.cell,
            plan.family,
            &plan.keys,
            request.flow.corner.vdd,
            lumped,
        ) {
            Ok(found) => {
                let entry = ends.entry((plan.net, plan.kind)).or_default();
                entry.far.extend(found.far);
                entry.near.extend(found.near);
            }
            Err(error) => context.refused(outcome, &error),
        }
    }

    // predictions per arc edge
    let mut edges = Vec::new();
    for (index, (net, wire)) in nets.iter().zip(&wires).enumerate() {
        let driver = planning.driver(&net.cell)?;
        for ((family, edge), choice) in driver.edges().zip(&choices[index]) {
            let law = laws
                .get(&(net.cell.clone(), edge.output.clone(), edge.edge))
                .ok_or_else(|| {
                    anyhow!(
                        "no driver law for {} {} {}",
                        net.cell,
                        edge.output,
                        edge.edge
                    )
                })?;
            let found = Found {
                index,
                family,
                ends: &ends,
            };
            edges.push(edge_check(net, wire, edge, choice, law, &found)?);
        }
    }

    // summary
    let convergence = longest.map(|index| convergence(&nets[index], index, &ends, &request.nets));
    let convergence = convergence.transpose()?;
    let mut law_rows = Vec::new();
    for driver in &drivers {
        for (_, edge) in driver.edges() {
            let stage = edge.stage.as_ref().ok_or_else(|| {
                anyhow!(
                    "{} {} {} has no fitted stage",
                    driver.cell.name,
                    edge.arc,
                    edge.edge
                )
            })?;
            law_rows.push(DriverLaw {
                cell: driver.cell.name.clone(),
                arc: edge.arc.clone(),
                edge: edge.edge,
                r0: stage.r0,
                k_tr: stage.k_tr,
                law: laws[&(driver.cell.name.clone(), edge.output.clone(), edge.edge)].clone(),
            });
        }
    }
    let failed_runs = context.log.borrow().failed_runs().to_vec();
    let summary = WireSummary {
        corner: request.flow.corner.name.clone(),
        scope: request.scope,
        slew: request.nets.slew_ps * 1e-12,
        far: request.nets.far_ff * 1e-15,
        sections: request.nets.sections,
        units,
        laws: law_rows,
        verdict: verdict(&edges),
        edges,
        convergence,
        stats: context.log.borrow().stats().clone(),
        failed_runs,
    };
    report::write(
        &request.flow.build.join("report"),
        &summary,
        &rule,
        &request.font,
    )?;
    Ok(summary)
}

// Measured ends of one net, read with the arc edge's own family
struct Found<'a> {
    index: usize,
    family: usize,
    ends: &'a BTreeMap<(usize, Kind), Ends>,
}

impl Found<'_> {
    fn far(&self, kind: Kind, key: &EndKey) -> Option<Far> {
        self.ends
            .get(&(self.index, kind))
            .and_then(|ends| ends.far.get(key))
            .copied()
    }

    fn near(&self, key: &EndKey) -> Option<Far> {
        self.ends
            .get(&(self.index, Kind::Reference))
            .and_then(|ends| ends.near.get(key))
            .copied()
    }
}

fn edge_check(
    net: &Net,
    wire: &Wire,
    edge: &crate::result::EdgeResult,
    choice: &Result<Model>,
    law: &Law,
    found: &Found,
) -> Result<EdgeCheck> {
    let slew = net.slew_ps * 1e-12;
    let stage = edge.stage.as_ref().ok_or_else(|| {
        anyhow!(
            "{} {} {} has no fitted stage",
            net.cell,
            edge.arc,
            edge.edge
        )
    })?;
    let key = (found.family, edge.output.clone(), edge.edge);
    let end = |kind: Kind| found.far(kind, &key);
    let (rt, ct) = wire.ratios(stage.r0);
    let mut failure = None;
    let (mut fitted, mut ladder, mut playback) = (None, None, None);
    match choice {
        Ok(model) => {
            let sections = model.sections();
            let resistor = Law::resistor(law.shape.len());
            match (
                predict::ladder(stage, slew, wire, sections, &resistor),
                predict::ladder(stage, slew, wire, sections, law),
            ) {
                (Ok(a), Ok(b)) => {
                    fitted = Some(a);
                    ladder = Some(b);
                }
                (Err(error), _) | (_, Err(error)) => failure = Some(format!("{error:#}")),
            }
            playback = end(Kind::Playback(sections));
        }
        Err(error) => failure = Some(format!("{error:#}")),
    }
    let reference = end(Kind::Reference);
    if reference.is_none() && failure.is_none() {
        failure = Some("the reference line run failed".into());
    }
    Ok(EdgeCheck {
        net: net.name(),
        cell: net.cell.clone(),
        layer: net.layer.clone(),
        length_um: net.length_um,
        set: net.set.name().into(),
        arc: edge.arc.clone(),
        edge: edge.edge,
        slew,
        wire: *wire,
        rt,
        ct,
        model: choice.as_ref().ok().map(Model::to_string),
        sections: choice.as_ref().ok().map(Model::sections),
        reference,
        near: found.near(&key),
        lumped: predict::lumped(stage, slew, wire),
        elmore: predict::elmore(stage, slew, wire),
        fitted,
        ladder,
        playback,
        failure,
    })
}

// The longest checked line, by its own time constant
fn longest_checked(nets: &[Net], wires: &[Wire]) -> Option<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (index, (net, wire)) in nets.iter().zip(wires).enumerate() {
        if net.set != Set::Checked {
            continue;
        }
        let constant = wire.resistance * wire.capacitance;
        if best.is_none_or(|(_, kept)| constant > kept) {
            best = Some((index, constant));
        }
    }
    best.map(|(index, _)| index)
}

fn convergence(
    net: &Net,
    index: usize,
    ends: &BTreeMap<(usize, Kind), Ends>,
    nets: &Nets,
) -> Result<Convergence> {
    let coarse = ends
        .get(&(index, Kind::Reference))
        .ok_or_else(|| anyhow!("{}: no {}-section run", net.name(), nets.sections))?;
    let fine = ends
        .get(&(index, Kind::Converged))
        .ok_or_else(|| anyhow!("{}: no {}-section run", net.name(), nets.converged))?;
    let mut worst = Convergence {
        net: net.name(),
        sections: nets.sections,
        converged: nets.converged,
        worst_delay: 0.0,
        worst_transition: 0.0,
        worst_share: 0.0,
    };
    for (key, reference) in &fine.far {
        let found = coarse.far.get(key).ok_or_else(|| {
            anyhow!(
                "{}: no {} {} at {} sections",
                net.name(),
                key.1,
                key.2,
                nets.sections
            )
        })?;
        worst.worst_delay = worst.worst_delay.max((found.delay - reference.delay).abs());
        worst.worst_transition = worst
            .worst_transition
            .max((found.transition - reference.transition).abs());
        worst.worst_share = worst
            .worst_share
            .max(ratio(found.delay, reference.delay))
            .max(ratio(found.transition, reference.transition));
    }
    Ok(worst)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::result::Edge;
    use crate::wire::result::tests::{DELAY, TRANSITION};
    // LONGEST LINE

    fn net(set: Set, length_um: f64) -> Net {
        Net {
            cell: "sg13g2_dfrbp_1".into(),
            layer: "Metal2".into(),
            length_um,
            slew_ps: 96.6,
            far_ff: 10.0,
            set,
            ci: true,
            playback: false,
            setting: String::new(),
        }
    }

    fn wire(resistance: f64, capacitance: f64) -> Wire {
        Wire {
            resistance,
            capacitance,
            far: 10e-15,
        }
    }

    #[test]
    fn longest_checked_takes_the_largest_time_constant() {
        // the shorter line has the larger time constant
        let nets = [net(Set::Checked, 900.0), net(Set::Checked, 600.0)];
        let wires = [wire(300.0, 90e-15), wire(1000.0, 60e-15)];
        assert_eq!(longest_checked(&nets, &wires), Some(1));
        let (nets, wires) = ([nets[1].clone(), nets[0].clone()], [wires[1], wires[0]]);
        assert_eq!(longest_checked(&nets, &wires), Some(0));

        let nets = [net(Set::Checked, 600.0), net(Set::Rule, 2000.0)];
        let wires = [wire(1000.0, 60e-15), wire(4000.0, 200e-15)];
        assert_eq!(longest_checked(&nets, &wires), Some(0));
        assert_eq!(longest_checked(&nets[1..], &wires[1..]), None);
    }

    // CONVERGENCE

    fn nets() -> Nets {
        Nets {
            corner: "tt".into(),
            slew_ps: 50.0,
            far_ff: 10.0,
            sections: 200,
            converged: 400,
            line: Vec::new(),
        }
    }

    fn ends(values: &[(Edge, f64, f64)]) -> Ends {
        let mut ends = Ends::default();
        for &(edge, delay, transition) in values {
            ends.far
                .insert((0, "Q".into(), edge), Far { delay, transition });
        }
        ends
    }

    #[test]
    fn convergence_fails_when_a_run_is_missing() {
        let line = net(Set::Checked, 600.0);
        let run = ends(&[(Edge::Rise, DELAY, TRANSITION)]);
        for (kind, missing) in [(Kind::Converged, "200"), (Kind::Reference, "400")] {
            let ends = BTreeMap::from([((3, kind), run.clone())]);
            let error = convergence(&line, 3, &ends, &nets())
                .unwrap_err()
                .to_string();
            assert!(
                error.contains(&format!("no {missing}-section run")),
                "{error}"
            );
        }

        // a fine edge with no coarse one
        let ends = BTreeMap::from([
            ((3, Kind::Reference), run.clone()),
            (
                (3, Kind::Converged),
                ends(&[
                    (Edge::Rise, DELAY, TRANSITION),
                    (Edge::Fall, DELAY, TRANSITION),
                ]),
            ),
        ]);
        let error = convergence(&line, 3, &ends, &nets())
            .unwrap_err()
            .to_string();
        assert!(error.contains("no Q fall at 200 sections"), "{error}");
    }

    #[test]
    fn convergence_takes_the_worst_difference() {
        let line = net(Set::Checked, 600.0);
        let coarse = ends(&[
            (Edge::Rise, DELAY, TRANSITION),
            (Edge::Fall, DELAY, TRANSITION),
        ]);
        let (larger, smaller) = ((303e-12, 149e-12), (301e-12, 150.5e-12));
        for (rise, fall) in [(larger, smaller), (smaller, larger)] {
            let fine = ends(&[(Edge::Rise, rise.0, rise.1), (Edge::Fall, fall.0, fall.1)]);
            let ends = BTreeMap::from([
                ((0, Kind::Reference), coarse.clone()),
                ((0, Kind::Converged), fine),
            ]);
            let found = convergence(&line, 0, &ends, &nets()).unwrap();
            assert_eq!((found.sections, found.converged), (200, 400));
            assert!((found.worst_delay - 3e-12).abs() < 1e-18, "{found:?}");
            assert!((found.worst_transition - 1e-12).abs() < 1e-18, "{found:?}");

            // 3 ps against the 15.15 ps bound of 303 ps
            assert!((found.worst_share - 0.198_019_8).abs() < 1e-6, "{found:?}");
        }
    }

    #[test]
    fn each_family_reads_its_own_ends() {
        // a latch's gate and data families both drive Q
        let mut reference = Ends::default();
        for (family, delay) in [(0, 1064.2e-12), (1, 1045.0e-12)] {
            let far = Far {
                delay,
                transition: 800e-12,
            };
            reference.far.insert((family, "Q".into(), Edge::Rise), far);
            reference.near.insert((family, "Q".into(), Edge::Rise), far);
        }
        let ends = BTreeMap::from([((2, Kind::Reference), reference)]);
        let key = |family| (family, "Q".to_string(), Edge::Rise);
        for (family, delay) in [(0, 1064.2e-12), (1, 1045.0e-12)] {
            let found = Found {
                index: 2,
                family,
                ends: &ends,
            };
            assert_eq!(
                found.far(Kind::Reference, &key(family)).unwrap().delay,
                delay
            );
            assert_eq!(found.near(&key(family)).unwrap().delay, delay);
            assert!(found.far(Kind::Converged, &key(family)).is_none());
        }
        let other = Found {
            index: 3,
            family: 0,
            ends: &ends,
        };
        assert!(other.far(Kind::Reference, &key(0)).is_none());
    }
}
