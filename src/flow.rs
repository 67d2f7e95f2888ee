use crate::cell::{anchor_points, CellDef, CellTable, Direction, Family, Group};
use crate::deck::{self, Setting, Thresholds};
use crate::kit::{Corner, Kit, Netlist};
use crate::liberty;
use crate::pool::{Job, Outcome, Pool};
use crate::prove::{self, PointCheck, PointKind, Quantity};
use crate::stage::{self, Anchor, Stage};
use crate::table::{self, Table};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const EDGES: [&str; 2] = ["rise", "fall"];
pub const REFINE_TOLERANCE: f64 = 0.01;
pub const REFINE_MAX_ADDED: usize = 8;
pub const RAIL_SHARE: f64 = 0.01;

#[derive(Clone, Debug)]
pub struct Options {
    pub root: PathBuf,
    pub build: PathBuf,
    pub cell_table: PathBuf,
    pub kit: String,
    pub cells: Vec<String>,
    pub corner: Corner,
    pub workers: usize,
}

// RESULTS
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct EdgeResult {
    pub arc: String, // CLK->Q
    pub output: String,
    pub edge: String,
    pub anchors: Vec<Anchor>,
    pub stage: Option<Stage>,
    pub failure: Option<String>,
    pub worst_ratio: f64,
    pub worst_percent: f64,
    pub cp_node: Option<f64>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcResult {
    pub family: String,
    pub arc: String,
    pub output: String,
    pub related_pin: String,
    pub passed: bool,
    pub worst_ratio: f64,
    pub reason: String,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PinCap {
    pub pin: String,
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellResult {
    pub cell: String,
    pub corner: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub written_index_1: Vec<f64>,
    pub written_index_2: Vec<f64>,
    pub edges: Vec<EdgeResult>,
    pub arcs: Vec<ArcResult>,
    pub pin_caps: Vec<PinCap>,
    pub output_caps: BTreeMap<String, BTreeMap<String, f64>>,
    pub anchor_runs: usize,
    pub proof_runs: usize,
    pub cap_runs: usize,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct RunStats {
    pub fresh: usize,
    pub cached: usize,
    pub failed: usize,
    pub cpu_seconds: Vec<f64>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Summary {
    pub corner: String,
    pub library: Option<String>,
    pub cells: Vec<CellResult>,
    pub checks: Vec<PointCheck>,
    pub stats: RunStats,
    pub failed_runs: Vec<String>,
}

pub struct Session {
    pub kit: Kit,
    pub table: CellTable,
    pub header: liberty::Header,
    pub kit_library: liberty::KitLibrary,
    pub thresholds: Thresholds,
    pub models: String,
    pub ngspice: String,
    pub pool: Pool,
    pub stats: std::cell::RefCell<RunStats>,
    pub failed_runs: std::cell::RefCell<Vec<String>>,
}

// NETLISTS
pub fn netlist_path(build: &Path, cell: &str) -> PathBuf {
    build.join("netlists").join(format!("{cell}.sp"))
}

pub fn write_netlists(options: &Options) -> Result<()> {
    let kit = Kit::from_env(&options.kit)?;
    let dir = options.build.join("netlists");
    std::fs::create_dir_all(&dir)?;
    for cell in &options.cells {
        let netlist = kit.subckt(cell)?;
        let text = format!("* {} sha256 {}\n{}", "sg13g2_stdcell.spice", netlist.source_sha256, netlist.text);
        std::fs::write(netlist_path(&options.build, cell), text)?;
        eprintln!("netlist {cell}: {}", netlist_path(&options.build, cell).display());
    }
    Ok(())
}

pub fn read_netlist(build: &Path, cell: &str) -> Result<Netlist> {
    let path = netlist_path(build, cell);
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("reading {} (run `busarc netlists` first)", path.display()))?;
    let source = text
        .lines()
        .next()
        .and_then(|line| line.split_whitespace().last())
        .filter(|word| word.len() == 64)
        .ok_or_else(|| anyhow!("{} has no kit digest line", path.display()))?;
    let netlist = crate::kit::extract_subckt(&text, cell).with_context(|| format!("in {}", path.display()))?;
    Ok(Netlist { source_sha256: source.to_string(), ..netlist })
}

// SETUP
impl Session {
    pub fn open(options: &Options) -> Result<Session> {
        let kit = Kit::from_env(&options.kit)?;
        kit.check_section(&options.corner)?;
        let table = CellTable::load(&options.cell_table)?;
        let kit_library = liberty::read_kit(&kit.liberty(&options.corner.process)?)?;
        let header = kit_library.header()?;
        let thresholds = thresholds(&header)?;
        let pool = Pool::new(&options.build, &kit.spiceinit(), options.workers)?;
        Ok(Session {
            models: kit.model_digest()?,
            ngspice: crate::ngspice::version()?,
            kit,
            table,
            header,
            kit_library,
            thresholds,
            pool,
            stats: Default::default(),
            failed_runs: Default::default(),
        })
    }

    fn run(&self, jobs: &[Job]) -> Vec<Outcome> {
        let outcomes = self.pool.run(jobs);
        let mut stats = self.stats.borrow_mut();
        for outcome in &outcomes {
            match (&outcome.result, outcome.cached) {
                (Ok(run), true) => {
                    stats.cached += 1;
                    stats.cpu_seconds.push(run.cpu_seconds);
                }
                (Ok(run), false) => {
                    stats.fresh += 1;
                    stats.cpu_seconds.push(run.cpu_seconds);
                }
                (Err(error), _) => {
                    stats.failed += 1;
                    self.failed_runs.borrow_mut().push(format!("{}: {error}", outcome.label));
                }
            }
        }
        outcomes
    }
}

pub fn thresholds(header: &liberty::Header) -> Result<Thresholds> {
    let pairs = [
        ("input_threshold_pct", header.input_threshold_pct_rise, header.input_threshold_pct_fall),
        ("output_threshold_pct", header.output_threshold_pct_rise, header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct", header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct", header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall),
    ];
    for (name, rise, fall) in pairs {
        if rise != fall {
            bail!("{name}_rise {rise} differs from {name}_fall {fall}; decks use one threshold per kind");
        }
    }
    if header.slew_derate_from_library != 1.0 {
        bail!("slew_derate_from_library {} is not 1; decks measure the table's transition directly", header.slew_derate_from_library);
    }
    Ok(Thresholds {
        input: header.input_threshold_pct_rise / 100.0,
        output: header.output_threshold_pct_rise / 100.0,
        low: header.slew_lower_threshold_pct_rise / 100.0,
        high: header.slew_upper_threshold_pct_rise / 100.0,
    })
}

pub fn output_tag(output: &str) -> String {
    output.to_ascii_lowercase().replace('_', "")
}

// Rails before each edge, then one (delay, transition) pair per output edge.
pub fn edge_values(measures: &BTreeMap<String, f64>, outputs: &[String], vdd: f64) -> Result<BTreeMap<(String, String), (f64, f64)>> {
    for (name, value) in measures {
        if name.starts_with("low_") && *value > RAIL_SHARE * vdd {
            bail!("{name} = {value:.4} V: output did not start at its low rail");
        }
        if name.starts_with("high_") && *value < (1.0 - RAIL_SHARE) * vdd {
            bail!("{name} = {value:.4} V: output did not start at its high rail");
        }
    }
    let mut values = BTreeMap::new();
    for output in outputs {
        let tag = output_tag(output);
        for edge in EDGES {
            let delay = measures.get(&format!("delay_{tag}_{edge}"));
            let slew = measures.get(&format!("slew_{tag}_{edge}"));
            match (delay, slew) {
                (Some(&delay), Some(&slew)) if delay > 0.0 && slew > 0.0 => {
                    values.insert((output.clone(), edge.to_string()), (delay, slew));
                }
                _ => bail!("deck gives no positive delay and slew for {output} {edge}"),
            }
        }
    }
    Ok(values)
}

fn kit_grid(kit_cell: &liberty::KitCell, family: &Family) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut grid: Option<(Vec<f64>, Vec<f64>)> = None;
    for output in &family.outputs {
        let pin = kit_cell
            .pins
            .iter()
            .find(|pin| &pin.name == output)
            .ok_or_else(|| anyhow!("kit Liberty {} has no pin {output}", kit_cell.name))?;
        let timing = pin
            .timing
            .iter()
            .find(|timing| timing.related_pin == family.related_pin && timing.timing_type == family.timing_type)
            .ok_or_else(|| anyhow!("kit Liberty {}/{output} has no {} arc from {}", kit_cell.name, family.timing_type, family.related_pin))?;
        let (_, table) = timing
            .tables
            .iter()
            .find(|(name, _)| name == "cell_rise" || name == "cell_fall")
            .ok_or_else(|| anyhow!("kit Liberty {}/{output} arc has no delay table", kit_cell.name))?;
        let this = (table.index_1.clone(), table.index_2.clone());
        match &grid {
            Some(previous) if previous != &this => bail!("{} outputs of family {} have different kit grids", kit_cell.name, family.name),
            _ => grid = Some(this),
        }
    }
    let grid = grid.ok_or_else(|| anyhow!("family {} has no output", family.name))?;
    if grid.0.len() < 3 || grid.1.len() < 3 {
        bail!("{} kit grid is smaller than 3x3", kit_cell.name);
    }
    Ok(grid)
}

fn midpoint(index: &[f64], interval: usize) -> Result<f64> {
    match (index.get(interval), index.get(interval + 1)) {
        (Some(a), Some(b)) => Ok(0.5 * (a + b)),
        _ => bail!("between point names interval {interval} of an index with {} points", index.len()),
    }
}

fn merge(base: &[f64], added: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = base.iter().chain(added).copied().collect();
    all.sort_by(|a, b| a.partial_cmp(b).unwrap());
    all.dedup_by(|a, b| (*a - *b).abs() <= 1e-9 * b.abs().max(1e-30));
    all
}

fn on_index(index: &[f64], value: f64) -> Option<usize> {
    index.iter().position(|x| (x - value).abs() <= 1e-9 * value.abs().max(1e-30))
}

// CHARACTERISE ONE CELL
pub fn characterise_cell(context: &Session, options: &Options, cell: &CellDef) -> Result<(CellResult, Vec<PointCheck>)> {
    let netlist = read_netlist(&options.build, &cell.name)?;
    let kit_cell = context.kit_library.cell(&cell.name)?;
    let setting = Setting {
        corner: &options.corner,
        netlist: &netlist,
        models: &context.models,
        ngspice: &context.ngspice,
        thresholds: &context.thresholds,
    };
    let vdd = options.corner.vdd;
    let mut edges = Vec::new();
    let mut arcs = Vec::new();
    let mut checks = Vec::new();
    let mut anchor_runs = 0;
    let mut proof_runs = 0;
    let mut grids = None;

    for (family_index, family) in cell.family.iter().enumerate() {
        let template = deck::load_template(&options.root, &family.deck)?;
        let (index_1, index_2) = kit_grid(&kit_cell, family)?;
        let label = |s: f64, c: f64| format!("{}/{}/{} slew {:.4} ns load {:.4} pF", cell.name, options.corner.name, family.name, s * 1e9, c * 1e12);

        // ANCHORS
        let points = anchor_points(index_1.len(), index_2.len());
        let mut jobs = Vec::new();
        for &(i, j) in &points {
            let (s, c) = (index_1[i], index_2[j]);
            jobs.push(Job { label: format!("anchor {}", label(s, c)), deck: deck::timing_deck(&template, cell, family_index, &setting, s, c)? });
        }
        let outcomes = context.run(&jobs);
        anchor_runs += jobs.len();
        let mut anchor_values = Vec::new();
        let mut anchor_failure = None;
        for (outcome, &(i, j)) in outcomes.iter().zip(&points) {
            match outcome.result.as_ref().map_err(|e| anyhow!(e.clone())).and_then(|run| edge_values(&run.measures, &family.outputs, vdd)) {
                Ok(values) => anchor_values.push(((index_1[i], index_2[j]), values)),
                Err(error) => {
                    context.failed_runs.borrow_mut().push(format!("{}: {error:#}", outcome.label));
                    anchor_failure = Some(format!("anchor run failed: {}: {error:#}", outcome.label));
                }
            }
        }

        // FIT
        let mut family_edges = Vec::new();
        for output in &family.outputs {
            for edge in EDGES {
                let arc = format!("{}->{}", family.related_pin, output);
                let anchors: Vec<Anchor> = anchor_values
                    .iter()
                    .map(|((slew, load), values)| {
                        let (delay, transition) = values[&(output.clone(), edge.to_string())];
                        Anchor { slew: *slew, load: *load, delay, transition }
                    })
                    .collect();
                let (stage, failure) = match &anchor_failure {
                    Some(reason) => (None, Some(reason.clone())),
                    None => match stage::fit(&anchors, (index_1[0], *index_1.last().unwrap())) {
                        Ok(fit) => (Some(fit.stage), None),
                        Err(error) => (None, Some(format!("fit failed: {error:#}"))),
                    },
                };
                family_edges.push(EdgeResult {
                    arc,
                    output: output.clone(),
                    edge: edge.to_string(),
                    anchors,
                    stage,
                    failure,
                    worst_ratio: f64::NAN,
                    worst_percent: f64::NAN,
                    cp_node: None,
                });
            }
        }

        // PREDICT
        let mut added_1 = Vec::new();
        let mut added_2 = Vec::new();
        for result in &family_edges {
            let Some(stage) = result.stage else { continue };
            for quantity in [Quantity::Delay, Quantity::Transition] {
                let model = move |s: f64, c: f64| match quantity {
                    Quantity::Delay => stage.delay(s, c),
                    Quantity::Transition => stage.transition(s, c),
                };
                let (refined_1, refined_2) = table::refine(&index_1, &index_2, &model, REFINE_TOLERANCE, REFINE_MAX_ADDED);
                added_1.extend(refined_1.into_iter().filter(|x| on_index(&index_1, *x).is_none()));
                added_2.extend(refined_2.into_iter().filter(|x| on_index(&index_2, *x).is_none()));
            }
        }
        let written_1 = merge(&index_1, &added_1);
        let written_2 = merge(&index_2, &added_2);

        // PROOF POINTS
        let mut proof_points = Vec::new();
        for &s in &written_1 {
            for &c in &written_2 {
                let on_kit = on_index(&index_1, s).zip(on_index(&index_2, c));
                if let Some((i, j)) = on_kit {
                    if points.contains(&(i, j)) {
                        continue;
                    }
                }
                proof_points.push((s, c, if on_kit.is_some() { PointKind::Grid } else { PointKind::Added }));
            }
        }
        for &[i, j] in &family.between {
            proof_points.push((midpoint(&index_1, i)?, midpoint(&index_2, j)?, PointKind::Between));
        }
        let mut jobs = Vec::new();
        for &(s, c, kind) in &proof_points {
            jobs.push(Job { label: format!("prove {kind:?} {}", label(s, c)), deck: deck::timing_deck(&template, cell, family_index, &setting, s, c)? });
        }
        let outcomes = if anchor_failure.is_none() { context.run(&jobs) } else { Vec::new() };
        proof_runs += outcomes.len();

        // CHECK
        for result in &mut family_edges {
            let Some(stage) = result.stage else { continue };
            let key = (result.output.clone(), result.edge.clone());
            let name = format!("{}/{}/{}", cell.name, result.arc, result.edge);
            let delay_table = Table::from_fn(&written_1, &written_2, |s, c| stage.delay(s, c));
            let transition_table = Table::from_fn(&written_1, &written_2, |s, c| stage.transition(s, c));
            let mut mine = Vec::new();
            for anchor in &result.anchors {
                mine.push(check(&name, Quantity::Delay, PointKind::Anchor, anchor.slew, anchor.load, stage.delay(anchor.slew, anchor.load), anchor.delay));
                mine.push(check(&name, Quantity::Transition, PointKind::Anchor, anchor.slew, anchor.load, stage.transition(anchor.slew, anchor.load), anchor.transition));
            }
            let mut run_failure = None;
            for (outcome, &(s, c, kind)) in outcomes.iter().zip(&proof_points) {
                let values = outcome
                    .result
                    .as_ref()
                    .map_err(|e| anyhow!(e.clone()))
                    .and_then(|run| edge_values(&run.measures, &family.outputs, vdd));
                match values {
                    Ok(values) => {
                        let (delay, transition) = values[&key];
                        mine.push(check(&name, Quantity::Delay, kind, s, c, delay_table.bilinear(s, c)?, delay));
                        mine.push(check(&name, Quantity::Transition, kind, s, c, transition_table.bilinear(s, c)?, transition));
                    }
                    Err(error) => run_failure = Some(format!("proof run failed: {}: {error:#}", outcome.label)),
                }
            }
            let worst = prove::worst(&mine)?;
            result.worst_ratio = worst.ratio();
            result.worst_percent = 100.0 * (worst.predicted - worst.measured).abs() / worst.measured.abs();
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
            checks.extend(mine);
        }

        // ARCS
        for output in &family.outputs {
            let arc = format!("{}->{}", family.related_pin, output);
            let mine: Vec<&EdgeResult> = family_edges.iter().filter(|e| &e.output == output).collect();
            let failures: Vec<String> = mine.iter().filter_map(|e| e.failure.as_ref().map(|f| format!("{} {f}", e.edge))).collect();
            let worst_ratio = mine.iter().map(|e| e.worst_ratio).fold(f64::NAN, f64::max);
            arcs.push(ArcResult {
                family: family.name.clone(),
                arc,
                output: output.clone(),
                related_pin: family.related_pin.clone(),
                passed: failures.is_empty(),
                worst_ratio,
                reason: failures.join("; "),
            });
        }
        edges.extend(family_edges);
        grids.get_or_insert((index_1, index_2, written_1, written_2));
    }

    // CAPACITANCES
    let (pin_caps, output_caps, cap_runs) = capacitances(context, options, cell, &setting)?;
    for edge in &mut edges {
        let direction = if edge.edge == "rise" { "up" } else { "down" };
        edge.cp_node = output_caps.get(&edge.output).and_then(|caps| caps.get(direction)).copied();
    }

    let (index_1, index_2, written_index_1, written_index_2) = grids.ok_or_else(|| anyhow!("{} has no family", cell.name))?;
    Ok((
        CellResult {
            cell: cell.name.clone(),
            corner: options.corner.name.clone(),
            index_1,
            index_2,
            written_index_1,
            written_index_2,
            edges,
            arcs,
            pin_caps,
            output_caps,
            anchor_runs,
            proof_runs,
            cap_runs,
        },
        checks,
    ))
}

fn check(arc: &str, quantity: Quantity, kind: PointKind, slew: f64, load: f64, predicted: f64, measured: f64) -> PointCheck {
    PointCheck { arc: arc.to_string(), quantity, kind, slew, load, predicted, measured }
}

type Caps = (Vec<PinCap>, BTreeMap<String, BTreeMap<String, f64>>, usize);

fn capacitances(context: &Session, options: &Options, cell: &CellDef, setting: &Setting) -> Result<Caps> {
    let vdd = options.corner.vdd;
    let template = deck::load_template(&options.root, "decks/pin_cap.sp")?;
    let mut jobs = Vec::new();
    let mut owners = Vec::new();
    for pin in cell.inputs() {
        for state in &pin.states {
            jobs.push(Job {
                label: format!("{}/{} capacitance {} ({state})", cell.name, options.corner.name, pin.name),
                deck: deck::pin_cap_deck(&template, cell, &pin.name, state, setting)?,
            });
            owners.push(pin.name.clone());
        }
    }
    let out_template = deck::load_template(&options.root, &cell.output_cap.deck)?;
    let (out_deck, ramps) = deck::output_cap_deck(&out_template, cell, setting, cell.output_cap.ramp_ps * 1e-12)?;
    jobs.push(Job { label: format!("{}/{} output node capacitance", cell.name, options.corner.name), deck: out_deck });
    let outcomes = context.run(&jobs);
    let mut pin_caps: Vec<PinCap> = Vec::new();
    for (outcome, pin) in outcomes.iter().zip(&owners) {
        let run = outcome.result.as_ref().map_err(|e| anyhow!("{}: {e}", outcome.label))?;
        let rise = -run.measures["charge_rise"] / vdd;
        let fall = run.measures["charge_fall"] / vdd;
        if !(rise > 0.0 && fall > 0.0) {
            bail!("{}: charge over swing gave {rise:e} F rise, {fall:e} F fall", outcome.label);
        }
        match pin_caps.iter_mut().find(|p| &p.pin == pin) {
            Some(entry) => {
                entry.rise.push(rise);
                entry.fall.push(fall);
            }
            None => pin_caps.push(PinCap { pin: pin.clone(), rise: vec![rise], fall: vec![fall] }),
        }
    }
    let last = outcomes.last().ok_or_else(|| anyhow!("no output capacitance run"))?;
    let run = last.result.as_ref().map_err(|e| anyhow!("{}: {e}", last.label))?;
    let mut output_caps: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    for ramp in ramps.iter().filter(|r| !r.double) {
        let mut twin = ramp.clone();
        twin.double = true;
        let capacitance = deck::node_capacitance(ramp.up, run.measures[&ramp.measure()], run.measures[&twin.measure()], vdd);
        if !(capacitance > 0.0) {
            bail!("{}: {} gave a capacitance of {capacitance:e} F", last.label, ramp.measure());
        }
        let direction = if ramp.up { "up" } else { "down" };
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
    Ok((pin_caps, output_caps, jobs.len()))
}

// LIBERTY
fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

pub fn liberty_cell(context: &Session, cell: &CellDef, result: &CellResult) -> Result<Option<liberty::Cell>> {
    let kit_cell = context.kit_library.cell(&cell.name)?;
    if !result.arcs.iter().any(|arc| arc.passed) {
        return Ok(None);
    }
    let mut pins = Vec::new();
    for pin in &cell.pin {
        let mut entry = liberty::Pin {
            name: pin.name.clone(),
            direction: match pin.direction {
                Direction::Input => liberty::Direction::Input,
                Direction::Output => liberty::Direction::Output,
            },
            clock: pin.clock,
            capacitance: None,
            function: pin.function.clone(),
            max_capacitance: None,
            timing: Vec::new(),
            extra: Vec::new(),
        };
        match pin.direction {
            Direction::Input => {
                let caps = result
                    .pin_caps
                    .iter()
                    .find(|c| c.pin == pin.name)
                    .ok_or_else(|| anyhow!("{}: no capacitance measured for {}", cell.name, pin.name))?;
                let (rise, fall) = (mean(&caps.rise), mean(&caps.fall));
                entry.capacitance = Some((0.5 * (rise + fall), rise, fall));
            }
            Direction::Output => {
                entry.max_capacitance = kit_cell.pins.iter().find(|p| p.name == pin.name).and_then(|p| p.max_capacitance);
                for arc in result.arcs.iter().filter(|a| a.output == pin.name && a.passed) {
                    let family = cell.family.iter().find(|f| f.name == arc.family).unwrap();
                    let table_for = |edge: &str, quantity: Quantity| -> Result<Table> {
                        let found = result
                            .edges
                            .iter()
                            .find(|e| e.output == pin.name && e.arc == arc.arc && e.edge == edge)
                            .and_then(|e| e.stage)
                            .ok_or_else(|| anyhow!("{} {} {edge} has no stage", cell.name, arc.arc))?;
                        Ok(Table::from_fn(&result.written_index_1, &result.written_index_2, |s, c| match quantity {
                            Quantity::Delay => found.delay(s, c),
                            Quantity::Transition => found.transition(s, c),
                        }))
                    };
                    entry.timing.push(liberty::Timing {
                        related_pin: family.related_pin.clone(),
                        timing_type: family.timing_type.clone(),
                        timing_sense: family.timing_sense.clone(),
                        cell_rise: Some(table_for("rise", Quantity::Delay)?),
                        rise_transition: Some(table_for("rise", Quantity::Transition)?),
                        cell_fall: Some(table_for("fall", Quantity::Delay)?),
                        fall_transition: Some(table_for("fall", Quantity::Transition)?),
                    });
                }
            }
        }
        pins.push(entry);
    }
    let sequential = match cell.group {
        Group::Ff => Some(liberty::Sequential::Ff {
            state: (cell.state[0].clone(), cell.state[1].clone()),
            clocked_on: cell.clocked_on.clone().unwrap_or_default(),
            next_state: cell.next_state.clone().unwrap_or_default(),
            clear: cell.clear.clone(),
            preset: cell.preset.clone(),
        }),
        Group::Latch => Some(liberty::Sequential::Latch {
            state: (cell.state[0].clone(), cell.state[1].clone()),
            enable: cell.enable.clone().unwrap_or_default(),
            data_in: cell.data_in.clone().unwrap_or_default(),
            clear: cell.clear.clone(),
            preset: cell.preset.clone(),
        }),
        Group::ClockGate => bail!("{}: clock gates are not written yet", cell.name),
    };
    Ok(Some(liberty::Cell { name: cell.name.clone(), area: context.kit.lef_area(&cell.name)?, pins, sequential }))
}

// MAIN JOB
pub fn characterise(options: &Options) -> Result<Summary> {
    let context = Session::open(options)?;
    let mut cells = Vec::new();
    let mut checks = Vec::new();
    let mut written = Vec::new();
    for name in &options.cells {
        let cell = context.table.get(name)?;
        eprintln!("characterising {name} at {}", options.corner.name);
        let (result, mine) = characterise_cell(&context, options, cell)?;
        if let Some(lib_cell) = liberty_cell(&context, cell, &result)? {
            written.push(lib_cell);
        }
        let fit_dir = options.build.join("fit").join(&options.corner.name);
        std::fs::create_dir_all(&fit_dir)?;
        std::fs::write(fit_dir.join(format!("{name}.json")), serde_json::to_string_pretty(&result)?)?;
        cells.push(result);
        checks.extend(mine);
    }

    let prove_dir = options.build.join("prove").join(&options.corner.name);
    std::fs::create_dir_all(&prove_dir)?;
    prove::write_csv(&prove_dir.join("errors.csv"), &checks)?;

    let library_path = options.build.join("lib").join(&options.corner.name).join(format!("busarc_{}.lib", options.corner.name));
    let library = if written.is_empty() {
        // A library from an earlier run must not stand in for this one.
        if library_path.exists() {
            std::fs::remove_file(&library_path).with_context(|| format!("removing {}", library_path.display()))?;
        }
        None
    } else {
        let name = format!("busarc_{}", options.corner.name);
        let mut header = context.header.clone();
        header.library_name = name.clone();
        let mut comments = vec![format!(
            "Written by busarc from ngspice runs at {} ({}, {} V, {} C); tables predicted by the fitted stage and proven against direct runs.",
            options.corner.name,
            options.corner.section(),
            options.corner.vdd,
            options.corner.temp
        )];
        if options.corner.extrapolated() {
            comments.push(format!("Temperature {} C lies outside -40 to 125 C: the device models are extrapolated.", options.corner.temp));
        }
        let library = liberty::Library { name: name.clone(), header, comments, cells: written };
        std::fs::create_dir_all(library_path.parent().unwrap())?;
        liberty::write(&library_path, &library)?;
        Some(library_path.display().to_string())
    };
    let summary = Summary {
        corner: options.corner.name.clone(),
        library,
        cells,
        checks,
        stats: context.stats.borrow().clone(),
        failed_runs: context.failed_runs.borrow().clone(),
    };
    Ok(summary)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measures(low: f64, high: f64) -> BTreeMap<String, f64> {
        BTreeMap::from([
            ("low_q_1".to_string(), low),
            ("high_q_3".to_string(), high),
            ("delay_q_rise".to_string(), 2e-10),
            ("slew_q_rise".to_string(), 2e-11),
            ("delay_q_fall".to_string(), 1.8e-10),
            ("slew_q_fall".to_string(), 1.5e-11),
        ])
    }

    #[test]
    fn rails_just_inside_and_past() {
        let outputs = ["Q".to_string()];
        assert!(edge_values(&measures(0.0119, 1.1881), &outputs, 1.2).is_ok());
        assert!(edge_values(&measures(0.0121, 1.1881), &outputs, 1.2).is_err());
        assert!(edge_values(&measures(0.0119, 1.1879), &outputs, 1.2).is_err());
    }

    #[test]
    fn edge_values_need_every_edge() {
        let outputs = ["Q".to_string()];
        let values = edge_values(&measures(0.0, 1.2), &outputs, 1.2).unwrap();
        assert_eq!(values[&("Q".to_string(), "rise".to_string())], (2e-10, 2e-11));
        let mut missing = measures(0.0, 1.2);
        missing.remove("slew_q_fall");
        assert!(edge_values(&missing, &outputs, 1.2).is_err());
        let mut negative = measures(0.0, 1.2);
        negative.insert("delay_q_fall".into(), -1e-12);
        assert!(edge_values(&negative, &outputs, 1.2).is_err());
    }

    #[test]
    fn merged_index_keeps_order_and_drops_repeats() {
        assert_eq!(merge(&[1.0, 3.0], &[2.0, 3.0, 0.5]), [0.5, 1.0, 2.0, 3.0]);
        assert_eq!(on_index(&[1.0, 2.0], 2.0), Some(1));
        assert_eq!(on_index(&[1.0, 2.0], 1.5), None);
    }

    #[test]
    fn between_points_are_midpoints() {
        assert_eq!(midpoint(&[1.0, 3.0, 7.0], 1).unwrap(), 5.0);
        assert!(midpoint(&[1.0, 3.0], 1).is_err());
    }
}
