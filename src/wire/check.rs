use super::itf;
use super::law::Law;
use super::nets::{Net, Nets, Set};
use super::predict::{self, Far, Wire};
use super::report;
use super::rule::{Rule, Shares};
use super::runs::{self, DeckRequest, Driver, Ends, Kind, Planned};
use crate::flow::{Options, Session};
use crate::prove::ratio;
use crate::result::{Edge, RunStats};
use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::PathBuf;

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

pub struct Request {
    pub flow: Options,
    pub nets: Nets,
    pub net_file: PathBuf,
    pub itf: PathBuf,
    pub rule: PathBuf,
    pub scope: Scope,
    pub font: PathBuf,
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
        let larger = delay.max(transition);
        if !(larger <= 1.0) {
            missed.push(format!(
                "{}: delay at {delay:.2} and transition at {transition:.2} of the bound",
                edge.label()
            ));
        }
        if worst.as_ref().is_none_or(|kept| !(larger <= kept.1)) {
            worst = Some((edge.label(), larger));
        }
    }
    Verdict {
        checked,
        missed,
        worst,
    }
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
    fn models(&self, net: &Net, wire: &Wire) -> Result<Vec<(String, Edge, Result<usize>)>> {
        let mut models = Vec::new();
        for edge in self.driver(&net.cell)?.edges() {
            let choice = match &edge.stage {
                None => Err(anyhow!("{} {} has no fitted stage", edge.arc, edge.edge)),
                Some(stage) => {
                    let (rt, ct) = wire.ratios(stage.r0);
                    self.rule
                        .choose(rt, ct)
                        .map(|model| model.sections())
                        .map_err(|error| anyhow!("ladder rule: {error:#}"))
                }
            };
            models.push((edge.output.clone(), edge.edge, choice));
        }
        Ok(models)
    }
}

pub fn run(request: &Request) -> Result<WireSummary> {
    let context = Session::open(&request.flow)?;
    let shares = Shares::of(&context.thresholds)?;
    let rule = Rule::read(&request.rule, &shares)?;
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
    let nets = request.nets.in_scope(request.scope == Scope::Release);
    let far = request.nets.far_ff * 1e-15;
    let slew = request.nets.slew_ps * 1e-12;

    // every line checked against its driver's limit first
    let mut wires = Vec::new();
    for net in &nets {
        let layer = units
            .iter()
            .find(|units| units.layer == net.layer)
            .ok_or_else(|| anyhow!("no per-unit values for {}", net.layer))?;
        wires.push(runs::wire_of(
            &context,
            net,
            (layer.r_per_m, layer.c_per_m),
            far,
        )?);
    }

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
            slew,
        };
        let mut kinds = vec![(Kind::Reference, request.nets.sections)];
        if Some(index) == longest {
            kinds.push((Kind::Converged, request.nets.converged));
        }
        let models = planning.models(net, wire)?;
        if net.playback {
            let mut sections: Vec<usize> = models
                .iter()
                .filter_map(|(_, _, choice)| choice.as_ref().ok().copied())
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
            &plan.outputs,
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
        for (edge, (_, _, choice)) in driver.edges().zip(&choices[index]) {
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
            edges.push(edge_check(
                net, wire, edge, choice, law, slew, index, &ends,
            )?);
        }
    }

    // summary
    let convergence = longest.map(|index| convergence(&nets[index], index, &ends, request));
    let convergence = convergence.transpose()?;
    let mut law_rows = Vec::new();
    for driver in &drivers {
        for edge in driver.edges() {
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
        slew,
        far,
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

#[allow(clippy::too_many_arguments)]
fn edge_check(
    net: &Net,
    wire: &Wire,
    edge: &crate::result::EdgeResult,
    choice: &Result<usize>,
    law: &Law,
    slew: f64,
    index: usize,
    ends: &BTreeMap<(usize, Kind), Ends>,
) -> Result<EdgeCheck> {
    let stage = edge.stage.as_ref().ok_or_else(|| {
        anyhow!(
            "{} {} {} has no fitted stage",
            net.cell,
            edge.arc,
            edge.edge
        )
    })?;
    let key = (edge.output.clone(), edge.edge);
    let end = |kind: Kind| {
        ends.get(&(index, kind))
            .and_then(|ends| ends.far.get(&key))
            .copied()
    };
    let (rt, ct) = wire.ratios(stage.r0);
    let mut failure = None;
    let (mut fitted, mut ladder, mut playback) = (None, None, None);
    match choice {
        Ok(sections) => {
            let resistor = Law::resistor(law.shape.len());
            match (
                predict::ladder(stage, slew, wire, *sections, &resistor),
                predict::ladder(stage, slew, wire, *sections, law),
            ) {
                (Ok(a), Ok(b)) => {
                    fitted = Some(a);
                    ladder = Some(b);
                }
                (Err(error), _) | (_, Err(error)) => failure = Some(format!("{error:#}")),
            }
            playback = end(Kind::Playback(*sections));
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
        wire: *wire,
        rt,
        ct,
        model: choice.as_ref().ok().map(|&n| model_name(n)),
        sections: choice.as_ref().ok().copied(),
        reference,
        near: ends
            .get(&(index, Kind::Reference))
            .and_then(|ends| ends.near.get(&key))
            .copied(),
        lumped: predict::lumped(stage, slew, wire),
        elmore: predict::elmore(stage, slew, wire),
        fitted,
        ladder,
        playback,
        failure,
    })
}

pub fn model_name(sections: usize) -> String {
    match sections {
        0 => "lumped".into(),
        n => format!("pi{n}"),
    }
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
    request: &Request,
) -> Result<Convergence> {
    let coarse = ends
        .get(&(index, Kind::Reference))
        .ok_or_else(|| anyhow!("{}: no {}-section run", net.name(), request.nets.sections))?;
    let fine = ends
        .get(&(index, Kind::Converged))
        .ok_or_else(|| anyhow!("{}: no {}-section run", net.name(), request.nets.converged))?;
    let mut worst = Convergence {
        net: net.name(),
        sections: request.nets.sections,
        converged: request.nets.converged,
        worst_delay: 0.0,
        worst_transition: 0.0,
        worst_share: 0.0,
    };
    for (key, reference) in &fine.far {
        let found = coarse.far.get(key).ok_or_else(|| {
            anyhow!(
                "{}: no {} {} at {} sections",
                net.name(),
                key.0,
                key.1,
                request.nets.sections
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
