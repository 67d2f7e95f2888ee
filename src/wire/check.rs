use super::itf;
use super::nets::{Net, Nets, Set};
use crate::cell::CellDef;
use crate::deck::{self, Line, Load};
use crate::flow::{self, edge_values, measure, FittedFamily, Options, Session, Values};
use crate::kit::Netlist;
use crate::pool::{Job, Outcome};
use crate::result::{Edge, EdgeResult, EDGES};
use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::PathBuf;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Scope {
    Ci,
    Release,
}

pub struct Request {
    pub flow: Options,
    pub nets: Nets,
    pub net_file: PathBuf,
    pub itf: PathBuf,
    pub scope: Scope,
}

// Line of a net once the layer's per-unit values are known
#[derive(Clone, Debug, Serialize)]
pub struct Wire {
    pub resistance: f64,
    pub capacitance: f64,
    pub far: f64,
}

impl Wire {
    pub fn load(&self, sections: usize) -> Load {
        if sections == 0 {
            return Load::Lumped(self.capacitance + self.far);
        }
        Load::Line(Line {
            resistance: self.resistance,
            capacitance: self.capacitance,
            sections,
            far: self.far,
        })
    }
}

// Far and near ends of one deck, per (output, edge)
#[derive(Clone, Debug, Default, Serialize)]
pub struct Ends {
    pub far: Values,
    pub near: Values,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize)]
pub enum Kind {
    Reference,
    Converged,
    Playback(usize),
}

pub struct Driver {
    pub cell: CellDef,
    pub netlist: Netlist,
    pub families: Vec<FittedFamily>,
}

impl Driver {
    pub fn edges(&self) -> impl Iterator<Item = (&FittedFamily, &EdgeResult)> {
        self.families
            .iter()
            .flat_map(|family| family.edges.iter().map(move |edge| (family, edge)))
    }
}

// DRIVERS

pub fn in_scope(nets: &Nets, scope: Scope) -> Vec<Net> {
    nets.nets()
        .into_iter()
        .filter(|net| scope == Scope::Release || net.ci)
        .collect()
}

pub fn fit_drivers(request: &Request, context: &Session) -> Result<Vec<Driver>> {
    let mut drivers = Vec::new();
    for name in &request.flow.cells {
        let cell = context.table.get(name)?.clone();
        let checked = flow::check_cell(context, &request.flow, &cell)?;
        eprintln!(
            "fitting {name} at {} from its anchors",
            request.flow.corner.name
        );
        let (netlist, families) = flow::fit_cell(context, &request.flow, &cell, checked)?;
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

// Lines on a layer must stay within the driver's max_capacitance
pub fn wire_of(
    request: &Request,
    context: &Session,
    net: &Net,
    per_unit: (f64, f64),
) -> Result<Wire> {
    let length = net.length_um * 1e-6;
    let wire = Wire {
        resistance: per_unit.0 * length,
        capacitance: per_unit.1 * length,
        far: request.nets.far_ff * 1e-15,
    };
    let kit_cell = context.kit_library.cell(&net.cell)?;
    let cell = context.table.get(&net.cell)?;
    for family in &cell.family {
        for output in &family.outputs {
            let limit = kit_cell
                .pins
                .iter()
                .find(|pin| &pin.name == output)
                .and_then(|pin| pin.max_capacitance)
                .ok_or_else(|| anyhow!("kit gives {} {output} no max_capacitance", net.cell))?;
            let total = wire.capacitance + wire.far;
            if total > limit {
                bail!(
                    "{}: line and far load {:.2} fF exceed {output}'s max_capacitance {:.2} fF",
                    net.name(),
                    total * 1e15,
                    limit * 1e15
                );
            }
        }
    }
    Ok(wire)
}

// DECKS

pub struct Planned {
    pub net: usize,
    pub kind: Kind,
    pub family: usize,
    pub side: usize,
    pub outputs: Vec<String>,
}

pub fn jobs_for(
    request: &Request,
    context: &Session,
    driver: &Driver,
    net_index: usize,
    net: &Net,
    wire: &Wire,
    kind: Kind,
) -> Result<(Vec<Job>, Vec<Planned>)> {
    let sections = match kind {
        Kind::Reference => request.nets.sections,
        Kind::Converged => request.nets.converged,
        Kind::Playback(sections) => sections,
    };
    let setting = flow::setting(context, &request.flow, &driver.netlist);
    let slew = request.nets.slew_ps * 1e-12;
    let mut jobs = Vec::new();
    let mut planned = Vec::new();
    for family in &driver.families {
        let mut sides: Vec<usize> = family.sides.values().copied().collect();
        sides.sort_unstable();
        sides.dedup();
        for side in sides {
            let outputs: Vec<String> = family
                .sides
                .iter()
                .filter(|(_, &chosen)| chosen == side)
                .map(|((output, _), _)| output.clone())
                .collect();
            let deck = deck::output_deck(
                &family.template.text,
                &driver.cell,
                family.family_index,
                &driver.cell.family[family.family_index].side[side],
                &setting,
                slew,
                &wire.load(sections),
            )
            .with_context(|| net.name())?;
            jobs.push(Job {
                label: format!("{} {}", label(kind), net.name()),
                deck,
            });
            planned.push(Planned {
                net: net_index,
                kind,
                family: family.family_index,
                side,
                outputs,
            });
        }
    }
    Ok((jobs, planned))
}

fn label(kind: Kind) -> String {
    match kind {
        Kind::Reference => "line".into(),
        Kind::Converged => "converged line".into(),
        Kind::Playback(0) => "playback lumped".into(),
        Kind::Playback(sections) => format!("playback {sections}-section"),
    }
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
    let far =
        edge_values(&run.measures, cell, family, vdd).with_context(|| outcome.label.clone())?;
    let mut ends = Ends::default();
    for output in outputs {
        for edge in EDGES {
            let key = (output.clone(), edge);
            let found = far
                .get(&key)
                .copied()
                .ok_or_else(|| anyhow!("{}: no {output} {edge}", outcome.label))?;
            ends.far.insert(key.clone(), found);
            let near = if lumped {
                found
            } else {
                near_pair(&run.measures, output, edge).with_context(|| outcome.label.clone())?
            };
            ends.near.insert(key, near);
        }
    }
    Ok(ends)
}

fn near_pair(measures: &BTreeMap<String, f64>, output: &str, edge: Edge) -> Result<(f64, f64)> {
    let delay = measure(
        measures,
        &deck::near_measure(&deck::delay_measure(output, edge.name())),
    )?;
    let slew = measure(
        measures,
        &deck::near_measure(&deck::slew_measure(output, edge.name())),
    )?;
    if !(delay > 0.0 && slew > 0.0) {
        bail!("no positive near-end delay and slew for {output} {edge}: {delay:e} s, {slew:e} s");
    }
    Ok((delay, slew))
}

pub fn per_unit_values(request: &Request) -> Result<BTreeMap<String, (f64, f64)>> {
    let stack = itf::read(&request.itf)?;
    let mut values = BTreeMap::new();
    for layer in request.nets.layers() {
        values.insert(layer.clone(), itf::layer_units(&stack, &layer)?);
    }
    Ok(values)
}

pub fn set_name(set: Set) -> &'static str {
    set.name()
}

// RUN

pub struct Measured {
    pub drivers: Vec<Driver>,
    pub nets: Vec<(Net, Wire)>,
    pub ends: BTreeMap<(usize, Kind), Ends>,
    pub failures: Vec<String>,
}

pub fn measure_nets(
    request: &Request,
    context: &Session,
    kinds: &dyn Fn(&Net, &Wire, &Driver) -> Result<Vec<Kind>>,
) -> Result<Measured> {
    let per_unit = per_unit_values(request)?;
    let drivers = fit_drivers(request, context)?;
    let driver = |name: &str| {
        drivers
            .iter()
            .find(|driver| driver.cell.name == name)
            .ok_or_else(|| anyhow!("no driver {name}"))
    };

    // every deck before the first run
    let mut nets = Vec::new();
    let mut jobs = Vec::new();
    let mut planned = Vec::new();
    for net in in_scope(&request.nets, request.scope) {
        let wire = wire_of(request, context, &net, per_unit[&net.layer])?;
        let owner = driver(&net.cell)?;
        for kind in kinds(&net, &wire, owner)? {
            let (more, plans) = jobs_for(request, context, owner, nets.len(), &net, &wire, kind)?;
            jobs.extend(more);
            planned.extend(plans);
        }
        nets.push((net, wire));
    }

    // runs and their ends
    eprintln!("{} line decks", jobs.len());
    let outcomes = context.run(&jobs);
    let mut ends: BTreeMap<(usize, Kind), Ends> = BTreeMap::new();
    let mut failures = Vec::new();
    for (outcome, plan) in outcomes.iter().zip(&planned) {
        let owner = driver(&nets[plan.net].0.cell)?;
        let lumped = plan.kind == Kind::Playback(0);
        match ends_of(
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
            Err(error) => {
                context.refused(outcome, &error);
                failures.push(format!("{error:#}"));
            }
        }
    }
    Ok(Measured {
        drivers,
        nets,
        ends,
        failures,
    })
}

// Stage current over the swing, normalised to its full drive, per arc edge
pub fn driver_laws(
    request: &Request,
    context: &Session,
    drivers: &[Driver],
) -> Result<BTreeMap<(String, String, Edge), Vec<f64>>> {
    let template = crate::deck::Template::load(&request.flow.root, deck::STAGE_IV_TEMPLATE)?;
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for driver in drivers {
        let setting = flow::setting(context, &request.flow, &driver.netlist);
        for (_, edge) in driver.edges() {
            jobs.push(Job {
                label: format!(
                    "stage current {} {} {}",
                    driver.cell.name, edge.output, edge.edge
                ),
                deck: deck::stage_iv_deck(
                    &template.text,
                    &driver.cell,
                    &setting,
                    &edge.output,
                    edge.edge == Edge::Rise,
                )?,
            });
            keys.push((driver.cell.name.clone(), edge.output.clone(), edge.edge));
        }
    }
    let outcomes = context.run(&jobs);
    let mut laws = BTreeMap::new();
    for (outcome, key) in outcomes.iter().zip(keys) {
        let run = outcome
            .result
            .as_ref()
            .map_err(|e| anyhow!("{}: {e}", outcome.label))?;
        let mut currents = Vec::new();
        for point in 0..deck::STAGE_IV_POINTS {
            currents.push(measure(&run.measures, &deck::stage_iv_measure(point))?.abs());
        }
        laws.insert(key, currents);
    }
    Ok(laws)
}

pub fn run(request: &Request) -> Result<()> {
    let context = Session::open(&request.flow)?;
    let measured = measure_nets(request, &context, &|net, _, _| {
        Ok(if net.playback {
            vec![Kind::Reference, Kind::Converged]
        } else {
            vec![Kind::Reference]
        })
    })?;
    let laws = driver_laws(request, &context, &measured.drivers)?;
    let out = request.flow.build.join("wires");
    std::fs::create_dir_all(&out)?;
    let mut dump = Vec::new();
    for (index, (net, wire)) in measured.nets.iter().enumerate() {
        let owner = measured
            .drivers
            .iter()
            .find(|d| d.cell.name == net.cell)
            .unwrap();
        for (_, edge) in owner.edges() {
            let key = (edge.output.clone(), edge.edge);
            let mut entry = serde_json::json!({
                "net": net.name(), "r": wire.resistance, "c": wire.capacitance, "far_load": wire.far,
                "output": edge.output, "edge": edge.edge.name(), "stage": edge.stage,
                "slew": request.nets.slew_ps * 1e-12,
                "law": laws.get(&(net.cell.clone(), edge.output.clone(), edge.edge)),
            });
            for ((n, kind), ends) in &measured.ends {
                if *n == index {
                    entry[format!("{kind:?}")] =
                        serde_json::json!({"far": ends.far.get(&key), "near": ends.near.get(&key)});
                }
            }
            dump.push(entry);
        }
    }
    std::fs::write(
        out.join("measured.json"),
        serde_json::to_string_pretty(&dump)?,
    )?;
    if !measured.failures.is_empty() {
        bail!(
            "{} line runs failed: {}",
            measured.failures.len(),
            measured.failures.join("; ")
        );
    }
    Ok(())
}
