use crate::cell::{anchor_points, CellDef, CellTable, Direction, Family, Group};
use crate::deck::{self, Setting, Template, Thresholds};
use crate::kit::{Corner, Kit, Netlist};
use crate::liberty;
use crate::pool::{Job, Outcome, Pool};
use crate::result::{
    mean, worst, worst_percent, ArcClass, ArcResult, CellResult, CoarseTable, Edge, EdgeResult,
    FailedRun, OutputCaps, PinCap, PointCheck, PointKind, Quantity, RunLog, Summary, EDGES,
    REFINE_MAX_ADDED, REFINE_TOLERANCE,
};
use crate::stage::{self, Anchor, Levels};
use crate::table::{self, Table};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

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

pub struct Session {
    pub kit: Kit,
    pub table: CellTable,
    pub header: liberty::Header,
    pub kit_library: liberty::KitLibrary,
    pub thresholds: Thresholds,
    pub models: String,
    pub ngspice: String,
    pub pool: Pool,
    pub log: std::cell::RefCell<RunLog>,
}

// NETLISTS
pub fn netlist_path(build: &Path, cell: &str) -> PathBuf {
    build.join("netlists").join(format!("{cell}.sp"))
}

pub fn write_netlists(options: &Options) -> Result<()> {
    write_cell_netlists(&options.build, &options.kit, &options.cells)
}

pub fn write_cell_netlists(build: &Path, kit: &str, cells: &[String]) -> Result<()> {
    let kit = Kit::from_env(kit)?;
    for cell in cells {
        let netlist = kit.subckt(cell)?;
        let text = format!(
            "* {} sha256 {}\n{}",
            "sg13g2_stdcell.spice", netlist.source_sha256, netlist.text
        );
        let path = netlist_path(build, cell);
        crate::files::write_atomic(&path, text)?;
        eprintln!("netlist {cell}: {}", path.display());
    }
    Ok(())
}

// The error names the netlist file, the kit file it was cut from and the cell table.
pub fn check_ports(
    cell: &CellDef,
    netlist: &Netlist,
    file: &Path,
    cell_table: &Path,
) -> Result<()> {
    cell.check_ports(&netlist.ports).with_context(|| {
        let source = std::fs::read_to_string(file)
            .ok()
            .and_then(|text| {
                match text
                    .lines()
                    .next()?
                    .split_whitespace()
                    .collect::<Vec<_>>()
                    .as_slice()
                {
                    ["*", source, "sha256", _] => Some(format!(" (cut from {source})")),
                    _ => None,
                }
            })
            .unwrap_or_default();
        format!(
            "cell {}: the subcircuit in {}{source} does not match its pins in {}",
            cell.name,
            file.display(),
            cell_table.display()
        )
    })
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
    let netlist = crate::kit::extract_subckt(&text, cell)
        .with_context(|| format!("in {}", path.display()))?;
    Ok(Netlist {
        source_sha256: source.to_string(),
        ..netlist
    })
}

// SETUP
impl Session {
    pub fn open(options: &Options) -> Result<Session> {
        let kit = Kit::from_env(&options.kit)?;
        kit.check_models(&options.corner)?;
        let table = CellTable::load(&options.cell_table)?;
        let kit_library = liberty::read_kit(&kit.liberty(&options.corner.process)?)?;
        if options.corner.shipped() {
            kit_library.check_corner(&options.corner)?;
        }
        let header = kit_library.header()?.at_corner(&options.corner);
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
            log: Default::default(),
        })
    }

    fn run(&self, jobs: &[Job]) -> Vec<Outcome> {
        let outcomes = self.pool.run(jobs);
        let mut log = self.log.borrow_mut();
        for outcome in &outcomes {
            match &outcome.result {
                Ok(run) => log.finished(outcome.cached, run.cpu_seconds),
                Err(error) => log.list(FailedRun::Unfinished {
                    label: outcome.label.clone(),
                    error: error.clone(),
                }),
            }
        }
        outcomes
    }

    fn refused(&self, outcome: &Outcome, error: &anyhow::Error) {
        if outcome.result.is_ok() {
            self.log.borrow_mut().list(FailedRun::Refused {
                label: outcome.label.clone(),
                entry: self.pool.cache.entry_path(&outcome.key),
                error: format!("{error:#}"),
            });
        }
    }
}

pub fn thresholds(header: &liberty::Header) -> Result<Thresholds> {
    let pairs = [
        (
            "input_threshold_pct",
            header.input_threshold_pct_rise,
            header.input_threshold_pct_fall,
        ),
        (
            "output_threshold_pct",
            header.output_threshold_pct_rise,
            header.output_threshold_pct_fall,
        ),
        (
            "slew_lower_threshold_pct",
            header.slew_lower_threshold_pct_rise,
            header.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct",
            header.slew_upper_threshold_pct_rise,
            header.slew_upper_threshold_pct_fall,
        ),
    ];
    for (name, rise, fall) in pairs {
        if rise != fall {
            bail!("{name}_rise {rise} differs from {name}_fall {fall}; decks use one threshold per kind");
        }
    }
    if header.slew_derate_from_library != 1.0 {
        bail!(
            "slew_derate_from_library {} is not 1; decks measure the table's transition directly",
            header.slew_derate_from_library
        );
    }
    Thresholds::new(
        header.input_threshold_pct_rise,
        header.output_threshold_pct_rise,
        header.slew_lower_threshold_pct_rise,
        header.slew_upper_threshold_pct_rise,
    )
}

// (output, edge) to (delay, transition)
pub type Values = BTreeMap<(String, Edge), (f64, f64)>;

pub fn measure(measures: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    match measures.get(&name.to_ascii_lowercase()) {
        Some(&value) => Ok(value),
        None => bail!("run has no measure {name}"),
    }
}

fn pair(values: &Values, key: &(String, Edge)) -> Result<(f64, f64)> {
    match values.get(key) {
        Some(&found) => Ok(found),
        None => bail!("no measured delay and transition for {} {}", key.0, key.1),
    }
}

// Rails before each edge and at the stop time, then one (delay, transition)
// pair per output edge. The measure names come from the cell table, so a deck
// that drops one fails.
pub fn edge_values(
    measures: &BTreeMap<String, f64>,
    cell: &CellDef,
    family: &Family,
    vdd: f64,
) -> Result<Values> {
    let rails = deck::rail_measures(cell, family);
    for name in &rails {
        let Some(&value) = measures.get(name) else {
            bail!("run has no rail measure {name}")
        };
        if name.starts_with("low_") && !(value <= RAIL_SHARE * vdd) {
            bail!("{name} = {value:.4} V: output did not start at its low rail");
        }
        if name.starts_with("high_") && !(value >= (1.0 - RAIL_SHARE) * vdd) {
            bail!("{name} = {value:.4} V: output did not start at its high rail");
        }
    }
    for (name, high) in deck::stop_measures(cell, family) {
        let Some(&value) = measures.get(&name) else {
            bail!("run has no stop measure {name}")
        };
        let (rail, volts) = if high { ("high", vdd) } else { ("low", 0.0) };
        if !((value - volts).abs() <= RAIL_SHARE * vdd) {
            bail!("{name} = {value:.4} V: output had not settled within {}% of VDD of its {rail} rail at the stop time", RAIL_SHARE * 100.0);
        }
    }
    let mut values = BTreeMap::new();
    for output in &family.outputs {
        for edge in EDGES {
            let delay = measure(measures, &deck::delay_measure(output, edge.name()))?;
            let slew = measure(measures, &deck::slew_measure(output, edge.name()))?;
            if !(delay > 0.0 && slew > 0.0) {
                bail!("run gives no positive delay and slew for {output} {edge}: {delay:e} s, {slew:e} s");
            }
            values.insert((output.clone(), edge), (delay, slew));
        }
    }
    Ok(values)
}

// SIDE STATE
// The slowest delay wins. Delays within SIDE_TIE of the state kept so far are a
// tie, which keeps the first in the cell table's order: states that do not
// touch the arc's path differ only by the solver's noise, some 0.02 ps.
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
            .find(|timing| {
                timing.related_pin == family.related_pin
                    && timing.timing_type == family.timing_type.as_str()
            })
            .ok_or_else(|| {
                anyhow!(
                    "kit Liberty {}/{output} has no {} arc from {}",
                    kit_cell.name,
                    family.timing_type,
                    family.related_pin
                )
            })?;
        let (_, table) = timing
            .tables
            .iter()
            .find(|(name, _)| name == "cell_rise" || name == "cell_fall")
            .ok_or_else(|| {
                anyhow!(
                    "kit Liberty {}/{output} arc has no delay table",
                    kit_cell.name
                )
            })?;
        let this = (table.index_1.clone(), table.index_2.clone());
        match &grid {
            Some(previous) if previous != &this => bail!(
                "{} outputs of family {} have different kit grids",
                kit_cell.name,
                family.name
            ),
            _ => grid = Some(this),
        }
    }
    let grid = grid.ok_or_else(|| anyhow!("family {} has no output", family.name))?;
    if grid.0.len() < 3 || grid.1.len() < 3 {
        bail!("{} kit grid is smaller than 3x3", kit_cell.name);
    }
    Ok(grid)
}

// A between point lies inside a written interval in its axis. It is the midpoint of
// the written interval that holds the kit interval's midpoint, or of the one just
// below where that midpoint became a written point itself.
pub fn between(kit: &[f64], written: &[f64], interval: usize) -> Result<f64> {
    let (Some(a), Some(b)) = (kit.get(interval), kit.get(interval + 1)) else {
        bail!(
            "between point names interval {interval} of an index with {} points",
            kit.len()
        )
    };
    let middle = 0.5 * (a + b);
    let upper = match on_index(written, middle) {
        Some(position) => position,
        None => written
            .iter()
            .position(|&x| x > middle)
            .ok_or_else(|| anyhow!("kit midpoint {middle:e} lies past the written index"))?,
    };
    if upper == 0 {
        bail!("kit midpoint {middle:e} lies below the written index");
    }
    Ok(0.5 * (written[upper - 1] + written[upper]))
}

fn merge(base: &[f64], added: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = base.iter().chain(added).copied().collect();
    all.sort_by(|a, b| a.partial_cmp(b).unwrap());
    all.dedup_by(|a, b| (*a - *b).abs() <= 1e-9 * b.abs().max(1e-30));
    all
}

fn on_index(index: &[f64], value: f64) -> Option<usize> {
    index
        .iter()
        .position(|x| (x - value).abs() <= 1e-9 * value.abs().max(1e-30))
}

// CHARACTERISE ONE CELL
// One family at a time: kit grid, side states, anchors, fit, written grid,
// proof, check. The cell's capacitances follow once all families are done.

struct FamilyWork<'a> {
    context: &'a Session,
    cell: &'a CellDef,
    family_index: usize,
    family: &'a Family,
    setting: &'a Setting<'a>,
    template: Template,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    keys: Vec<(String, Edge)>, // (output, edge)
    failure: Option<String>,
}

struct Sides {
    chosen: BTreeMap<(String, Edge), usize>,
    delays: BTreeMap<(String, Edge), Vec<(String, f64)>>,
    runs: usize,
}

impl Sides {
    fn side(&self, key: &(String, Edge)) -> Result<usize> {
        match self.chosen.get(key) {
            Some(&side) => Ok(side),
            None => bail!("no side state chosen for {} {}", key.0, key.1),
        }
    }
}

impl FamilyWork<'_> {
    fn label(&self, s: f64, c: f64, side: usize) -> String {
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

    fn deck(&self, side: usize, s: f64, c: f64) -> Result<String> {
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

    fn values(&self, outcome: &Outcome) -> Result<Values> {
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

    // Session::run has listed a run that ngspice could not finish, so only a
    // finished run whose values were refused is added here.
    fn fail(&mut self, what: &str, outcome: &Outcome, error: &anyhow::Error) {
        self.context.refused(outcome, error);
        self.failure = Some(format!("{what} run failed: {}: {error:#}", outcome.label));
    }

    // Each allowed state runs once at the middle anchor. An arc keeps the state whose
    // rise and fall delays add up to the most, so its two tables come from one state.
    fn side_states(&mut self) -> Result<Sides> {
        let mut sides = Sides {
            chosen: self.keys.iter().map(|key| (key.clone(), 0)).collect(),
            delays: BTreeMap::new(),
            runs: 0,
        };
        if self.family.side.len() < 2 {
            return Ok(sides);
        }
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
        let mut found = Vec::new();
        for outcome in &outcomes {
            match self.values(outcome) {
                Ok(values) => found.push(values),
                Err(error) => self.fail("side-state", outcome, &error),
            }
        }
        if self.failure.is_some() {
            return Ok(sides);
        }
        for output in &self.family.outputs {
            let arc_keys: Vec<&(String, Edge)> =
                self.keys.iter().filter(|(o, _)| o == output).collect();
            let mut sums = Vec::new();
            for values in &found {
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
        Ok(sides)
    }

    fn anchors(
        &mut self,
        runs_on: &[usize],
        points: &[(usize, usize)],
    ) -> Result<(BTreeMap<usize, Vec<((f64, f64), Values)>>, usize)> {
        let mut jobs = Vec::new();
        for &side in runs_on {
            for &(i, j) in points {
                let (s, c) = (self.index_1[i], self.index_2[j]);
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
        let mut found: BTreeMap<usize, Vec<((f64, f64), Values)>> = BTreeMap::new();
        for (position, outcome) in outcomes.iter().enumerate() {
            let side = runs_on[position / points.len()];
            let (i, j) = points[position % points.len()];
            match self.values(outcome) {
                Ok(values) => found
                    .entry(side)
                    .or_default()
                    .push(((self.index_1[i], self.index_2[j]), values)),
                Err(error) => self.fail("anchor", outcome, &error),
            }
        }
        Ok((found, outcomes.len()))
    }

    fn fit(
        &self,
        sides: &Sides,
        anchor_values: &BTreeMap<usize, Vec<((f64, f64), Values)>>,
    ) -> Result<Vec<EdgeResult>> {
        let mut edges = Vec::new();
        for key in &self.keys {
            let (output, edge) = key;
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
            let levels = Levels::new(self.setting.thresholds, *edge == Edge::Rise);
            let (stage, failure) = match &self.failure {
                Some(reason) => (None, Some(reason.clone())),
                None => match stage::fit(
                    &anchors,
                    (self.index_1[0], *self.index_1.last().unwrap()),
                    levels,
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
                coarse: Vec::new(),
            });
        }
        Ok(edges)
    }

    // The kit grid plus every point where bilinear reading would leave the model by
    // more than REFINE_TOLERANCE, over every fitted edge of the family.
    fn written_grid(&self, edges: &[EdgeResult]) -> (Vec<f64>, Vec<f64>) {
        let mut added_1 = Vec::new();
        let mut added_2 = Vec::new();
        for result in edges {
            let Some(stage) = result.stage else { continue };
            for quantity in [Quantity::Delay, Quantity::Transition] {
                let model = move |s: f64, c: f64| match quantity {
                    Quantity::Delay => stage.delay(s, c),
                    Quantity::Transition => stage.transition(s, c),
                };
                let (refined_1, refined_2) = table::refine(
                    &self.index_1,
                    &self.index_2,
                    &model,
                    REFINE_TOLERANCE,
                    REFINE_MAX_ADDED,
                );
                added_1.extend(
                    refined_1
                        .into_iter()
                        .filter(|x| on_index(&self.index_1, *x).is_none()),
                );
                added_2.extend(
                    refined_2
                        .into_iter()
                        .filter(|x| on_index(&self.index_2, *x).is_none()),
                );
            }
        }
        (
            merge(&self.index_1, &added_1),
            merge(&self.index_2, &added_2),
        )
    }

    fn coarse(&self, result: &mut EdgeResult, written: &(Vec<f64>, Vec<f64>)) -> Result<()> {
        let Some(stage) = result.stage else {
            return Ok(());
        };
        for quantity in [Quantity::Delay, Quantity::Transition] {
            let model = move |s: f64, c: f64| match quantity {
                Quantity::Delay => stage.delay(s, c),
                Quantity::Transition => stage.transition(s, c),
            };
            let left = table::coarse(&written.0, &written.1, &model, REFINE_TOLERANCE)
                .with_context(|| {
                    format!(
                        "{} {} {} {quantity:?} on its written grid",
                        self.cell.name, result.arc, result.edge
                    )
                })?;
            let total = (written.0.len() - 1) * (written.1.len() - 1);
            result.coarse.push(CoarseTable {
                quantity,
                cells: left.cells,
                total,
                worst: left.worst,
            });
        }
        Ok(())
    }

    fn proof_points(
        &self,
        written: &(Vec<f64>, Vec<f64>),
        points: &[(usize, usize)],
    ) -> Result<Vec<(f64, f64, PointKind)>> {
        let mut proof = Vec::new();
        for &s in &written.0 {
            for &c in &written.1 {
                let on_kit = on_index(&self.index_1, s).zip(on_index(&self.index_2, c));
                if let Some((i, j)) = on_kit {
                    if points.contains(&(i, j)) {
                        continue;
                    }
                }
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

    fn check(
        &self,
        result: &mut EdgeResult,
        written: &(Vec<f64>, Vec<f64>),
        proof: &[(f64, f64, PointKind)],
        runs: &[&ProofRun],
    ) -> Result<Vec<PointCheck>> {
        let Some(stage) = result.stage else {
            return Ok(Vec::new());
        };
        let key = result.key();
        let name = format!("{}/{}/{}", self.cell.name, result.arc, result.edge);
        let delay_table = Table::from_fn(&written.0, &written.1, |s, c| stage.delay(s, c));
        let transition_table =
            Table::from_fn(&written.0, &written.1, |s, c| stage.transition(s, c));
        let mut mine = Vec::new();
        for anchor in &result.anchors {
            mine.push(check(
                &name,
                Quantity::Delay,
                PointKind::Anchor,
                anchor.slew,
                anchor.load,
                stage.delay(anchor.slew, anchor.load),
                anchor.delay,
            ));
            mine.push(check(
                &name,
                Quantity::Transition,
                PointKind::Anchor,
                anchor.slew,
                anchor.load,
                stage.transition(anchor.slew, anchor.load),
                anchor.transition,
            ));
        }
        let mut run_failure = None;
        for (run, &(s, c, kind)) in runs.iter().zip(proof) {
            match run {
                Ok(values) => {
                    let (delay, transition) = pair(values, &key)?;
                    mine.push(check(
                        &name,
                        Quantity::Delay,
                        kind,
                        s,
                        c,
                        delay_table.bilinear(s, c)?,
                        delay,
                    ));
                    mine.push(check(
                        &name,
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
        let worst = worst(&mine)?;
        result.worst_ratio = Some(worst.ratio());
        result.worst_percent = Some(worst_percent(&mine)?.percent());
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
        Ok(mine)
    }

    fn arcs(&self, edges: &[EdgeResult]) -> Vec<ArcResult> {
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

type ProofRun = std::result::Result<Values, String>;

struct FamilyResult {
    edges: Vec<EdgeResult>,
    arcs: Vec<ArcResult>,
    checks: Vec<PointCheck>,
    written: (Vec<f64>, Vec<f64>),
    anchor_runs: usize,
    side_runs: usize,
    proof_runs: usize,
}

fn characterise_family(mut work: FamilyWork) -> Result<FamilyResult> {
    let sides = work.side_states()?;
    let mut runs_on: Vec<usize> = sides.chosen.values().copied().collect();
    runs_on.sort_unstable();
    runs_on.dedup();

    let points = anchor_points(work.index_1.len(), work.index_2.len());
    let (anchor_values, anchor_runs) = work.anchors(&runs_on, &points)?;
    let mut edges = work.fit(&sides, &anchor_values)?;

    let written = work.written_grid(&edges);
    for result in &mut edges {
        work.coarse(result, &written)?;
    }
    let proof = work.proof_points(&written, &points)?;
    let mut jobs = Vec::new();
    for &side in &runs_on {
        for &(s, c, kind) in &proof {
            jobs.push(Job {
                label: format!("prove {kind:?} {}", work.label(s, c, side)),
                deck: work.deck(side, s, c)?,
            });
        }
    }
    let outcomes = if work.failure.is_none() {
        work.context.run(&jobs)
    } else {
        Vec::new()
    };

    // Every arc edge of the family reads the same proof runs, so a refused run is
    // listed once, here, and each edge that reads it fails.
    let runs: Vec<ProofRun> = outcomes
        .iter()
        .map(|outcome| {
            work.values(outcome).map_err(|error| {
                work.context.refused(outcome, &error);
                format!("{}: {error:#}", outcome.label)
            })
        })
        .collect();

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
        arcs: work.arcs(&edges),
        edges,
        checks,
        written,
        anchor_runs,
        side_runs: sides.runs,
        proof_runs: outcomes.len(),
    })
}

// DECKS AND INDEXES BEFORE ANY RUN
type Grid = (Vec<f64>, Vec<f64>);

fn setting<'a>(context: &'a Session, options: &'a Options, netlist: &'a Netlist) -> Setting<'a> {
    Setting {
        corner: &options.corner,
        netlist,
        models: &context.models,
        ngspice: &context.ngspice,
        thresholds: &context.thresholds,
    }
}

// A between entry names a slew interval and a load interval of the kit grid.
pub fn check_between(
    cell: &CellDef,
    family: &Family,
    slews: usize,
    loads: usize,
    cell_table: &Path,
) -> Result<()> {
    for &[slew, load] in &family.between {
        if slew + 1 >= slews || load + 1 >= loads {
            bail!(
                "cell {} family {} in {}: between [{slew}, {load}] lies outside the kit grid of {slews} slews by {loads} loads",
                cell.name,
                family.name,
                cell_table.display()
            );
        }
    }
    Ok(())
}

fn kit_grids(context: &Session, options: &Options, cell: &CellDef) -> Result<Vec<Grid>> {
    let kit_cell = context.kit_library.cell(&cell.name)?;
    let mut grids: Vec<Grid> = Vec::new();
    for family in &cell.family {
        let grid = kit_grid(&kit_cell, family)?;
        if grids.first().is_some_and(|first| first != &grid) {
            bail!(
                "{}: family {} has another kit grid than the first family",
                cell.name,
                family.name
            );
        }
        check_between(
            cell,
            family,
            grid.0.len(),
            grid.1.len(),
            &options.cell_table,
        )?;
        grids.push(grid);
    }
    if grids.is_empty() {
        bail!("{} has no family", cell.name);
    }
    Ok(grids)
}

pub struct Templates {
    pub families: Vec<Template>,
    pub pin_cap: Template,
    pub output_cap: Template,
}

impl Templates {
    // Each template renders its first deck here, so that one lacking a measure
    // or a placeholder value is refused before anything runs.
    pub fn load(
        root: &Path,
        cell: &CellDef,
        setting: &Setting,
        grids: &[Grid],
    ) -> Result<Templates> {
        let mut families = Vec::new();
        for (family_index, (family, (slews, loads))) in cell.family.iter().zip(grids).enumerate() {
            let template = Template::load(root, &family.deck)?;
            template.require_placeholder("measures")?;
            let side = family
                .side
                .first()
                .ok_or_else(|| anyhow!("{} family {} has no side state", cell.name, family.name))?;
            let first = deck::timing_deck(
                &template.text,
                cell,
                family_index,
                side,
                setting,
                slews[0],
                loads[0],
            )
            .with_context(|| template.name())?;
            template.check_measures(&first, &deck::timing_measures(cell, family))?;
            families.push(template);
        }

        let pin_cap = Template::load(root, deck::PIN_CAP_TEMPLATE)?;
        let (pin, state) = cell
            .inputs()
            .find_map(|pin| pin.states.first().map(|state| (pin, state)))
            .ok_or_else(|| anyhow!("{} has no input with a side state", cell.name))?;
        let first = deck::pin_cap_deck(&pin_cap.text, cell, &pin.name, state, setting)
            .with_context(|| pin_cap.name())?;
        pin_cap.check_measures(
            &first,
            &[deck::CHARGE_RISE.to_string(), deck::CHARGE_FALL.to_string()],
        )?;

        let output_cap = Template::load(root, &cell.output_cap.deck)?;
        output_cap.require_placeholder("measures")?;
        let (first, ramps) = deck::output_cap_deck(
            &output_cap.text,
            cell,
            setting,
            cell.output_cap.ramp_ps * 1e-12,
        )
        .with_context(|| output_cap.name())?;
        output_cap.check_measures(
            &first,
            &ramps
                .iter()
                .map(deck::ForceRamp::measure)
                .collect::<Vec<_>>(),
        )?;
        Ok(Templates {
            families,
            pin_cap,
            output_cap,
        })
    }
}

pub struct CheckedCell {
    netlist: Netlist,
    grids: Vec<Grid>,
    templates: Templates,
}

// The cell's decks and cell-table indexes, refused before any of its runs.
pub fn check_cell(context: &Session, options: &Options, cell: &CellDef) -> Result<CheckedCell> {
    let netlist = read_netlist(&options.build, &cell.name)?;
    check_ports(
        cell,
        &netlist,
        &netlist_path(&options.build, &cell.name),
        &options.cell_table,
    )?;
    let grids = kit_grids(context, options, cell)?;
    let templates = Templates::load(
        &options.root,
        cell,
        &setting(context, options, &netlist),
        &grids,
    )?;
    Ok(CheckedCell {
        netlist,
        grids,
        templates,
    })
}

pub fn characterise_cell(
    context: &Session,
    options: &Options,
    cell: &CellDef,
    checked: CheckedCell,
) -> Result<(CellResult, Vec<PointCheck>)> {
    let CheckedCell {
        netlist,
        grids,
        mut templates,
    } = checked;
    let setting = setting(context, options, &netlist);
    let mut result = CellResult {
        cell: cell.name.clone(),
        corner: options.corner.name.clone(),
        index_1: grids[0].0.clone(),
        index_2: grids[0].1.clone(),
        written: BTreeMap::new(),
        edges: Vec::new(),
        arcs: Vec::new(),
        pin_caps: Vec::new(),
        output_caps: BTreeMap::new(),
        anchor_runs: 0,
        side_runs: 0,
        proof_runs: 0,
        cap_runs: 0,
    };
    let mut checks = Vec::new();

    let family_templates = std::mem::take(&mut templates.families);
    for (family_index, ((family, (index_1, index_2)), template)) in cell
        .family
        .iter()
        .zip(grids)
        .zip(family_templates)
        .enumerate()
    {
        let work = FamilyWork {
            context,
            cell,
            family_index,
            family,
            setting: &setting,
            template,
            index_1,
            index_2,
            keys: family
                .outputs
                .iter()
                .flat_map(|output| EDGES.map(|edge| (output.clone(), edge)))
                .collect(),
            failure: None,
        };
        let done = characterise_family(work)?;
        result.anchor_runs += done.anchor_runs;
        result.side_runs += done.side_runs;
        result.proof_runs += done.proof_runs;
        result.edges.extend(done.edges);
        result.arcs.extend(done.arcs);
        result.written.insert(family.name.clone(), done.written);
        checks.extend(done.checks);
    }

    // CAPACITANCES
    // A capacitance that could not be measured is a failed run like any other, so
    // the report still comes out and the command fails at its end.
    let listed = context.log.borrow().failed_runs().len();
    let (pin_caps, output_caps, cap_runs) =
        match capacitances(context, options, cell, &setting, &templates) {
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
        edge.cp_node = output_caps
            .get(&edge.output)
            .and_then(|caps| caps.get(edge.edge.direction()))
            .copied();
    }
    (result.pin_caps, result.output_caps, result.cap_runs) = (pin_caps, output_caps, cap_runs);
    Ok((result, checks))
}

fn check(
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

type Caps = (Vec<PinCap>, OutputCaps, usize);

fn capacitances(
    context: &Session,
    options: &Options,
    cell: &CellDef,
    setting: &Setting,
    templates: &Templates,
) -> Result<Caps> {
    let vdd = options.corner.vdd;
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
            owners.push(pin.name.clone());
        }
    }
    let ramp = cell.output_cap.ramp_ps * 1e-12;
    let (out_deck, ramps) = deck::output_cap_deck(&templates.output_cap.text, cell, setting, ramp)
        .with_context(|| templates.output_cap.name())?;
    jobs.push(Job {
        label: format!(
            "{}/{} output node capacitance",
            cell.name, options.corner.name
        ),
        deck: out_deck,
    });
    let outcomes = context.run(&jobs);
    let mut pin_caps: Vec<PinCap> = Vec::new();
    for (outcome, pin) in outcomes.iter().zip(&owners) {
        let run = outcome
            .result
            .as_ref()
            .map_err(|e| anyhow!("{}: {e}", outcome.label))?;
        let (rise, fall) = pin_charge(&run.measures, vdd).with_context(|| outcome.label.clone())?;
        match pin_caps.iter_mut().find(|p| &p.pin == pin) {
            Some(entry) => {
                entry.rise.push(rise);
                entry.fall.push(fall);
            }
            None => pin_caps.push(PinCap {
                pin: pin.clone(),
                rise: vec![rise],
                fall: vec![fall],
            }),
        }
    }
    let last = outcomes
        .last()
        .ok_or_else(|| anyhow!("no output capacitance run"))?;
    let run = last
        .result
        .as_ref()
        .map_err(|e| anyhow!("{}: {e}", last.label))?;
    let output_caps =
        output_node_caps(&run.measures, &ramps, vdd).with_context(|| last.label.clone())?;
    Ok((pin_caps, output_caps, jobs.len()))
}

// Charge over swing of one input, on its rising ramp and on its falling one.
pub fn pin_charge(measures: &BTreeMap<String, f64>, vdd: f64) -> Result<(f64, f64)> {
    let rise = -measure(measures, deck::CHARGE_RISE)? / vdd;
    let fall = measure(measures, deck::CHARGE_FALL)? / vdd;
    if !(rise > 0.0 && fall > 0.0) {
        bail!("charge over swing gave {rise:e} F rise, {fall:e} F fall");
    }
    Ok((rise, fall))
}

// Per output: the mean up and down capacitance, and one value per forced state.
pub fn output_node_caps(
    measures: &BTreeMap<String, f64>,
    ramps: &[deck::ForceRamp],
    vdd: f64,
) -> Result<OutputCaps> {
    let mut output_caps = OutputCaps::new();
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

// LIBERTY

pub fn liberty_cell(
    context: &Session,
    cell: &CellDef,
    result: &CellResult,
) -> Result<Option<liberty::Cell>> {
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
                    .ok_or_else(|| {
                        anyhow!("{}: no capacitance measured for {}", cell.name, pin.name)
                    })?;
                let (rise, fall) = (mean(&caps.rise), mean(&caps.fall));
                entry.capacitance = Some((0.5 * (rise + fall), rise, fall));
            }
            Direction::Output => {
                entry.max_capacitance = kit_cell
                    .pins
                    .iter()
                    .find(|p| p.name == pin.name)
                    .and_then(|p| p.max_capacitance);
                for arc in result
                    .arcs
                    .iter()
                    .filter(|a| a.output == pin.name && a.passed)
                {
                    let family = cell.family.iter().find(|f| f.name == arc.family).unwrap();
                    let table_for = |edge: Edge, quantity: Quantity| -> Result<Table> {
                        let found = result
                            .edges
                            .iter()
                            .find(|e| e.output == pin.name && e.arc == arc.arc && e.edge == edge)
                            .and_then(|e| e.stage)
                            .ok_or_else(|| {
                                anyhow!("{} {} {edge} has no stage", cell.name, arc.arc)
                            })?;
                        let (written_1, written_2) =
                            result.written.get(&arc.family).ok_or_else(|| {
                                anyhow!("{} family {} has no written grid", cell.name, arc.family)
                            })?;
                        Ok(Table::from_fn(
                            written_1,
                            written_2,
                            |s, c| match quantity {
                                Quantity::Delay => found.delay(s, c),
                                Quantity::Transition => found.transition(s, c),
                            },
                        ))
                    };
                    entry.timing.push(liberty::Timing {
                        related_pin: family.related_pin.clone(),
                        timing_type: family.timing_type.to_string(),
                        timing_sense: family.timing_sense.to_string(),
                        cell_rise: Some(table_for(Edge::Rise, Quantity::Delay)?),
                        rise_transition: Some(table_for(Edge::Rise, Quantity::Transition)?),
                        cell_fall: Some(table_for(Edge::Fall, Quantity::Delay)?),
                        fall_transition: Some(table_for(Edge::Fall, Quantity::Transition)?),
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
        Group::ClockGate => Some(liberty::Sequential::ClockGate {
            kind: cell.clock_gate.clone().unwrap_or_default(),
            clock: cell.clocked_on.clone().unwrap_or_default(),
            enable: cell.enable.clone().unwrap_or_default(),
            test_enable: cell.test_enable.clone(),
        }),
    };
    if cell.group == Group::ClockGate {
        for pin in &mut pins {
            let role = if Some(&pin.name) == cell.clocked_on.as_ref() {
                "clock_gate_clock_pin"
            } else if Some(&pin.name) == cell.enable.as_ref() {
                "clock_gate_enable_pin"
            } else if Some(&pin.name) == cell.test_enable.as_ref() {
                "clock_gate_test_pin"
            } else if pin.direction == liberty::Direction::Output {
                "clock_gate_out_pin"
            } else {
                continue;
            };
            pin.extra.push((role.to_string(), "true".to_string()));
        }
    }
    Ok(Some(liberty::Cell {
        name: cell.name.clone(),
        area: context.kit.lef_area(&cell.name)?,
        pins,
        sequential,
    }))
}

// MAIN JOB
pub fn library_path(build: &Path, corner: &str) -> PathBuf {
    build
        .join("lib")
        .join(corner)
        .join(format!("busarc_{corner}.lib"))
}

// Every file and folder that a run at this corner writes.
pub fn outputs(build: &Path, corner: &str) -> Vec<PathBuf> {
    let mut paths = vec![
        library_path(build, corner),
        build.join("fit").join(corner),
        build.join("prove").join(corner),
    ];
    paths.extend(crate::report::report_paths(&build.join("report"), corner));
    paths
}

pub fn staging_folder(build: &Path, corner: &str) -> PathBuf {
    build.join("staging").join(corner)
}

// The partial copy that a killed write may have left goes with each output at
// the swap. A staging folder left by a killed run is settled here, before the
// first deck.
pub fn open_staging(build: &Path, corner: &str) -> Result<crate::files::Staging> {
    let mut targets = Vec::new();
    for path in outputs(build, corner) {
        targets.push(crate::files::partial_path(&path)?);
        targets.push(path);
    }
    let folder = staging_folder(build, corner);
    let (staging, leftover) = crate::files::Staging::open(build, &folder, targets)?;
    match leftover {
        Some(crate::files::Leftover::Staged) => eprintln!("removed {}, left by a run that was killed before its outputs were whole", folder.display()),
        Some(crate::files::Leftover::PutBack) => eprintln!("put back the earlier outputs of {corner} from {}, where a killed run had moved them aside", folder.display()),
        Some(crate::files::Leftover::Finished) => eprintln!("moved the outputs of {corner} in from {}, where a killed run had staged them whole", folder.display()),
        None => {}
    }
    Ok(staging)
}

// Fits, errors, library and report go into the staging folder and are swapped
// in together, so build/ never mixes two runs. The report names the library
// where it will stand after the swap.
pub fn publish(
    staging: crate::files::Staging,
    build: &Path,
    mut summary: Summary,
    library: Option<String>,
) -> Result<Summary> {
    summary.library = library
        .as_ref()
        .map(|_| library_path(build, &summary.corner).display().to_string());
    match write_staging(&staging, build, &summary, library.as_deref()) {
        Ok(()) => staging.swap()?,
        Err(error) => return Err(staging.discard(error)),
    }
    Ok(summary)
}

fn write_staging(
    staging: &crate::files::Staging,
    build: &Path,
    summary: &Summary,
    library: Option<&str>,
) -> Result<()> {
    let corner = &summary.corner;
    for result in &summary.cells {
        let path = staging.path(
            &build
                .join("fit")
                .join(corner)
                .join(format!("{}.json", result.cell)),
        )?;
        crate::files::write_atomic(&path, serde_json::to_string_pretty(result)?)?;
    }
    crate::report::write_errors(
        &staging.path(&build.join("prove").join(corner).join("errors.csv"))?,
        &summary.checks,
    )?;
    if let Some(text) = library {
        let path = staging.path(&library_path(build, corner))?;
        crate::files::write_atomic(&path, text)
            .with_context(|| format!("cannot write Liberty {}", path.display()))?;
    }

    // report::write names its two files itself, in the folder of the staged json
    let [json, _] = crate::report::report_paths(&build.join("report"), corner);
    let staged = staging.path(&json)?;
    crate::report::write(&staged.with_file_name(""), summary)
}

pub fn check_cell_list(cells: &[String]) -> Result<()> {
    if cells.is_empty() {
        bail!("no cell asked for");
    }
    for (position, name) in cells.iter().enumerate() {
        if name.trim().is_empty() {
            bail!("the cell list holds an empty name");
        }
        if name.trim() != name {
            bail!("cell '{name}' has spaces around its name");
        }
        if cells[..position].contains(name) {
            bail!("cell {name} is named twice in the cell list");
        }
    }
    Ok(())
}

// Kit, corners, cell table and cell names, all checked before a command takes
// its build folder, so a refused command leaves nothing behind. With `cut`, each
// cell must also be in the kit's netlist file with the table's pins as ports.
pub fn check_request(
    kit: &str,
    cell_table: &Path,
    cells: &[String],
    corners: &[Corner],
    cut: bool,
) -> Result<()> {
    check_cell_list(cells)?;
    let kit = Kit::from_env(kit)?;
    for corner in corners {
        kit.check_models(corner)?;
    }
    let table = CellTable::load(cell_table)?;
    for name in cells {
        let cell = table
            .get(name)
            .with_context(|| format!("cell table {}", cell_table.display()))?;
        if cut {
            let netlist = kit.subckt(name)?;
            check_ports(cell, &netlist, &kit.stdcell_spice(), cell_table)?;
        }
    }
    Ok(())
}

// Input is checked before the earlier outputs go, so a refused command loses nothing.
// A swap cut short by a kill is settled first, whatever the input.
pub fn characterise(options: &Options) -> Result<Summary> {
    let staging = open_staging(&options.build, &options.corner.name)?;
    check_cell_list(&options.cells)?;
    let context = Session::open(options)?;
    let mut checked = Vec::new();
    for name in &options.cells {
        checked.push(check_cell(&context, options, context.table.get(name)?)?);
    }

    let mut cells = Vec::new();
    let mut checks = Vec::new();
    let mut written = Vec::new();
    for (name, checked) in options.cells.iter().zip(checked) {
        let cell = context.table.get(name)?;
        eprintln!("characterising {name} at {}", options.corner.name);
        let (result, mine) = characterise_cell(&context, options, cell, checked)?;
        if context.log.borrow().failed_runs().is_empty() {
            if let Some(lib_cell) = liberty_cell(&context, cell, &result)? {
                written.push(lib_cell);
            }
        }
        cells.push(result);
        checks.extend(mine);
    }

    // LIBRARY AND OUTPUTS
    // A run that could not measure writes no library, as its command fails.
    let failed_runs = context.log.borrow().failed_runs().to_vec();
    let library = if written.is_empty() || !failed_runs.is_empty() {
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
            comments.push(format!(
                "Temperature {} C lies outside -40 to 125 C: the device models are extrapolated.",
                options.corner.temp
            ));
        }
        let library = liberty::Library {
            name: name.clone(),
            header,
            comments,
            cells: written,
        };
        let text = liberty::render(&library).with_context(|| {
            format!(
                "cannot write Liberty {}",
                library_path(&options.build, &options.corner.name).display()
            )
        })?;
        Some(text)
    };
    let summary = Summary {
        corner: options.corner.name.clone(),
        library: None,
        cells,
        checks,
        stats: context.log.borrow().stats().clone(),
        failed_runs,
    };
    publish(staging, &options.build, summary, library)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::result::RunStats;

    fn measures(low: f64, high: f64) -> BTreeMap<String, f64> {
        BTreeMap::from([
            ("low_q_1".to_string(), low),
            ("high_q_3".to_string(), high),
            ("delay_q_rise".to_string(), 2e-10),
            ("slew_q_rise".to_string(), 2e-11),
            ("delay_q_fall".to_string(), 1.8e-10),
            ("slew_q_fall".to_string(), 1.5e-11),
            ("low_q_stop".to_string(), 0.0),
        ])
    }

    fn cells() -> CellTable {
        CellTable::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml")).unwrap()
    }

    // sg13g2_sdfrbpq_1 has one output, Q, on the flop timeline.
    fn one_output(cells: &CellTable) -> (&CellDef, &Family) {
        let cell = cells.get("sg13g2_sdfrbpq_1").unwrap();
        (cell, &cell.family[0])
    }

    #[test]
    fn rails_just_inside_and_past() {
        let cells = cells();
        let (cell, family) = one_output(&cells);
        assert!(edge_values(&measures(0.0119, 1.1881), cell, family, 1.2).is_ok());
        assert!(edge_values(&measures(0.0121, 1.1881), cell, family, 1.2).is_err());
        assert!(edge_values(&measures(0.0119, 1.1879), cell, family, 1.2).is_err());
    }

    #[test]
    fn missing_rail_measure_fails() {
        let cells = cells();
        let (cell, family) = one_output(&cells);
        let mut missing = measures(0.0, 1.2);
        missing.remove("low_q_1");
        let error = edge_values(&missing, cell, family, 1.2).unwrap_err();
        assert!(error.to_string().contains("low_q_1"), "{error}");
        let mut garbled = measures(0.0, 1.2);
        garbled.insert("high_q_3".into(), f64::NAN);
        assert!(edge_values(&garbled, cell, family, 1.2).is_err());
    }

    // The stop check takes the distance from the rail, so overshoot counts too.
    #[test]
    fn stop_level_just_inside_and_past() {
        let cells = cells();
        let (cell, family) = one_output(&cells);
        let with_stop = |value: f64| {
            let mut found = measures(0.0, 1.2);
            found.insert("low_q_stop".into(), value);
            edge_values(&found, cell, family, 1.2)
        };
        for value in [0.0119, -0.0119] {
            assert!(with_stop(value).is_ok(), "{value}");
        }
        for value in [0.0121, -0.0121, f64::NAN] {
            let error = with_stop(value).unwrap_err().to_string();
            assert!(
                error.contains("low_q_stop") && error.contains("low rail"),
                "{error}"
            );
        }
        let mut missing = measures(0.0, 1.2);
        missing.remove("low_q_stop");
        let error = edge_values(&missing, cell, family, 1.2)
            .unwrap_err()
            .to_string();
        assert!(error.contains("low_q_stop"), "{error}");
    }

    // Q_N of sg13g2_dfrbp_1 must end high, Q low; each value is tried on both.
    #[test]
    fn stop_level_of_each_rail() {
        let cells = cells();
        let cell = cells.get("sg13g2_dfrbp_1").unwrap();
        let family = &cell.family[0];
        let run = |q: f64, qn: f64| {
            let mut found = BTreeMap::new();
            for (name, value) in [
                ("low_q_1", 0.0),
                ("high_qn_1", 1.2),
                ("high_q_3", 1.2),
                ("low_qn_3", 0.0),
                ("low_q_stop", q),
                ("high_qn_stop", qn),
            ] {
                found.insert(name.to_string(), value);
            }
            for output in ["q", "qn"] {
                for edge in EDGES {
                    found.insert(format!("delay_{output}_{edge}"), 2e-10);
                    found.insert(format!("slew_{output}_{edge}"), 2e-11);
                }
            }
            edge_values(&found, cell, family, 1.2)
        };
        assert!(run(0.0119, 1.1881).is_ok());
        assert!(run(0.0, 1.2119).is_ok());
        for (q, qn, name) in [
            (0.0, 1.1879, "high_qn_stop"),
            (0.0, 1.2121, "high_qn_stop"),
            (1.1881, 0.0119, "low_q_stop"),
            (0.0121, 1.2, "low_q_stop"),
        ] {
            let error = run(q, qn).unwrap_err().to_string();
            assert!(error.contains(name), "{q} {qn}: {error}");
        }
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

    #[test]
    fn edge_values_need_every_edge() {
        let cells = cells();
        let (cell, family) = one_output(&cells);
        let values = edge_values(&measures(0.0, 1.2), cell, family, 1.2).unwrap();
        assert_eq!(values[&("Q".to_string(), Edge::Rise)], (2e-10, 2e-11));
        let mut missing = measures(0.0, 1.2);
        missing.remove("slew_q_fall");
        assert!(edge_values(&missing, cell, family, 1.2).is_err());
        let mut negative = measures(0.0, 1.2);
        negative.insert("delay_q_fall".into(), -1e-12);
        assert!(edge_values(&negative, cell, family, 1.2).is_err());
    }

    #[test]
    fn missing_delay_or_slew_is_named() {
        let cells = cells();
        let (cell, family) = one_output(&cells);
        for name in ["delay_q_rise", "slew_q_fall"] {
            let mut missing = measures(0.0, 1.2);
            missing.remove(name);
            let error = edge_values(&missing, cell, family, 1.2).unwrap_err();
            assert!(error.to_string().contains(name), "{error}");
        }
        let values = edge_values(&measures(0.0, 1.2), cell, family, 1.2).unwrap();
        assert_eq!(
            pair(&values, &("Q".into(), Edge::Fall)).unwrap(),
            (1.8e-10, 1.5e-11)
        );
        let error = pair(&values, &("Q_N".into(), Edge::Fall)).unwrap_err();
        assert!(error.to_string().contains("Q_N fall"), "{error}");
    }

    // MEASURES OF THE CAPACITANCE RUNS
    #[test]
    fn pin_charge_needs_both_measures() {
        let full = BTreeMap::from([
            ("charge_rise".to_string(), -2.4e-15),
            ("charge_fall".to_string(), 2.2e-15),
        ]);
        let (rise, fall) = pin_charge(&full, 1.2).unwrap();
        assert!((rise - 2e-15).abs() < 1e-27 && (fall - 2.2e-15 / 1.2).abs() < 1e-27);
        for name in ["charge_rise", "charge_fall"] {
            let mut missing = full.clone();
            missing.remove(name);
            let error = pin_charge(&missing, 1.2).unwrap_err();
            assert!(error.to_string().contains(name), "{error}");
        }
        let mut wrong_sign = full.clone();
        wrong_sign.insert("charge_rise".into(), 2.4e-15);
        assert!(pin_charge(&wrong_sign, 1.2).is_err());
    }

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

    // TEMPLATES AND INDEXES BEFORE ANY RUN
    struct Bench {
        corner: Corner,
        thresholds: Thresholds,
        netlists: BTreeMap<String, Netlist>,
    }

    impl Bench {
        fn new(cells: &CellTable) -> Bench {
            let mut netlists = BTreeMap::new();
            for cell in &cells.cell {
                let ports: Vec<&str> = cell.pin.iter().map(|pin| pin.name.as_str()).collect();
                let text = format!(".subckt {} {} VDD VSS\n.ends\n", cell.name, ports.join(" "));
                netlists.insert(
                    cell.name.clone(),
                    crate::kit::extract_subckt(&text, &cell.name).unwrap(),
                );
            }
            Bench {
                corner: crate::kit::kit_corner("tt").unwrap(),
                thresholds: Thresholds::new(50.0, 50.0, 20.0, 80.0).unwrap(),
                netlists,
            }
        }

        fn setting(&self, cell: &CellDef) -> Setting<'_> {
            Setting {
                corner: &self.corner,
                netlist: &self.netlists[&cell.name],
                models: "m",
                ngspice: "ngspice-45",
                thresholds: &self.thresholds,
            }
        }

        fn templates(&self, root: &Path, cell: &CellDef) -> Result<Templates> {
            let grid = (
                vec![
                    0.0186e-9, 0.0372e-9, 0.0744e-9, 0.1488e-9, 0.2976e-9, 0.5952e-9, 1.1904e-9,
                ],
                vec![1e-15, 2e-15, 5e-15, 10e-15, 20e-15, 50e-15, 100e-15],
            );
            Templates::load(
                root,
                cell,
                &self.setting(cell),
                &vec![grid; cell.family.len()],
            )
        }
    }

    // A copy of decks/ with one template edited.
    fn scratch_decks(tag: &str, file: &str, edit: impl Fn(&str) -> String) -> PathBuf {
        let root = std::env::temp_dir().join(format!("busarc-decks-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(root.join("decks")).unwrap();
        for entry in std::fs::read_dir(Path::new(env!("CARGO_MANIFEST_DIR")).join("decks")).unwrap()
        {
            let entry = entry.unwrap();
            std::fs::copy(entry.path(), root.join("decks").join(entry.file_name())).unwrap();
        }
        let path = root.join("decks").join(file);
        let text = std::fs::read_to_string(&path).unwrap();
        let edited = edit(&text);
        assert_ne!(edited, text, "{file} unchanged");
        std::fs::write(&path, edited).unwrap();
        root
    }

    fn refused(tag: &str, file: &str, cell: &str, edit: impl Fn(&str) -> String, words: &[&str]) {
        let cells = cells();
        let bench = Bench::new(&cells);
        let root = scratch_decks(tag, file, edit);
        let error = bench
            .templates(&root, cells.get(cell).unwrap())
            .err()
            .map(|error| format!("{error:#}"));
        let _ = std::fs::remove_dir_all(&root);
        let error = error.unwrap_or_else(|| panic!("{file} with {tag} accepted"));
        let path = root.join("decks").join(file);
        assert!(error.contains(&path.display().to_string()), "{error}");
        for word in words {
            assert!(error.contains(word), "{word} not named in: {error}");
        }
    }

    fn without_line(text: &str, start: &str) -> String {
        text.lines()
            .filter(|line| !line.starts_with(start))
            .map(|line| format!("{line}\n"))
            .collect()
    }

    #[test]
    fn committed_templates_are_accepted() {
        let cells = cells();
        let bench = Bench::new(&cells);
        for cell in &cells.cell {
            let templates = bench
                .templates(Path::new(env!("CARGO_MANIFEST_DIR")), cell)
                .unwrap();
            assert_eq!(templates.families.len(), cell.family.len());
        }
    }

    #[test]
    fn missing_template_is_named() {
        let cells = cells();
        let bench = Bench::new(&cells);
        let root = scratch_decks("gone", "ff_clk.sp", |text| format!("{text}\n"));
        let path = root.join("decks/ff_clk.sp");
        std::fs::remove_file(&path).unwrap();
        let error = format!(
            "{:#}",
            bench
                .templates(&root, cells.get("sg13g2_dfrbp_1").unwrap())
                .err()
                .unwrap()
        );
        let _ = std::fs::remove_dir_all(&root);
        assert!(error.contains(&path.display().to_string()), "{error}");
    }

    #[test]
    fn pin_cap_template_without_a_charge_is_refused() {
        refused(
            "rise",
            "pin_cap.sp",
            "sg13g2_dfrbp_1",
            |text| without_line(text, "meas tran charge_rise"),
            &["charge_rise"],
        );
        refused(
            "fall",
            "pin_cap.sp",
            "sg13g2_dlhq_1",
            |text| without_line(text, "meas tran charge_fall"),
            &["charge_fall"],
        );
    }

    #[test]
    fn template_without_any_measure_is_refused() {
        refused(
            "none",
            "pin_cap.sp",
            "sg13g2_dfrbp_1",
            |text| without_line(text, "meas "),
            &["asks for no measure"],
        );
    }

    #[test]
    fn template_asking_twice_is_refused() {
        let twice = |text: &str| {
            text.replace(
                "quit\n",
                "meas tran charge_rise integ i(vpin) from=0 to=1n\nquit\n",
            )
        };
        refused(
            "twice",
            "pin_cap.sp",
            "sg13g2_dfrbp_1",
            twice,
            &["charge_rise twice"],
        );
    }

    #[test]
    fn measures_placeholder_is_required() {
        refused(
            "timing",
            "ff_clk.sp",
            "sg13g2_dfrbp_1",
            |text| text.replace("{measures}", ""),
            &["{measures}"],
        );
        refused(
            "toggle",
            "toggle.sp",
            "sg13g2_slgcp_1",
            |text| text.replace("{measures}", ""),
            &["{measures}"],
        );
        refused(
            "forces",
            "ff_out_cap.sp",
            "sg13g2_dfrbp_1",
            |text| text.replace("{measures}", ""),
            &["{measures}"],
        );
    }

    #[test]
    fn placeholder_errors_name_their_template() {
        refused(
            "unknown",
            "ff_clk.sp",
            "sg13g2_dfrbp_1",
            |text| text.replace("quit\n", "* {nosuch}\nquit\n"),
            &["{nosuch}"],
        );
        refused(
            "unknown",
            "pin_cap.sp",
            "sg13g2_dlhq_1",
            |text| text.replace("quit\n", "* {nosuch}\nquit\n"),
            &["{nosuch}"],
        );
        refused(
            "unknown",
            "latch_out_cap.sp",
            "sg13g2_dlhq_1",
            |text| text.replace("quit\n", "* {nosuch}\nquit\n"),
            &["{nosuch}"],
        );
        refused(
            "unclosed",
            "toggle.sp",
            "sg13g2_dlhq_1",
            |text| text.replace("quit\n", "* {nosuch\nquit\n"),
            &["unclosed"],
        );

        // a data pin that the latch data family's side state does not give
        refused(
            "unfilled",
            "toggle.sp",
            "sg13g2_dlhq_1",
            |text| text.replace("quit\n", "* {data}\nquit\n"),
            &["{data}"],
        );
    }

    // Decks that ask for every measure of the cell table pass; one rail, delay,
    // slew or forced-ramp measure dropped from the deck fails with its name.
    #[test]
    fn each_measure_of_the_cell_table_is_demanded() {
        let cells = cells();
        let bench = Bench::new(&cells);
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cell = cells.get("sg13g2_dfrbp_1").unwrap();
        let family = &cell.family[0];
        let templates = bench.templates(root, cell).unwrap();
        let template = &templates.families[0];
        let full = deck::timing_deck(
            &template.text,
            cell,
            0,
            &family.side[0],
            &bench.setting(cell),
            0.0186e-9,
            1e-15,
        )
        .unwrap();
        let needed = deck::timing_measures(cell, family);
        assert_eq!(needed.len(), 4 + 2 * 2 * 2 + 2, "{needed:?}");
        for name in [
            "low_q_1",
            "high_qn_1",
            "high_q_3",
            "low_qn_3",
            "delay_qn_rise",
            "slew_q_fall",
            "low_q_stop",
            "high_qn_stop",
        ] {
            assert!(needed.contains(&name.to_string()), "{name} in {needed:?}");
        }
        template.check_measures(&full, &needed).unwrap();
        for name in &needed {
            let dropped = without_line(&full, &format!("meas tran {name} "));
            let error = template.check_measures(&dropped, &needed).unwrap_err();
            assert!(
                error.to_string().contains(name.as_str())
                    && error.to_string().contains("ff_clk.sp"),
                "{error}"
            );
        }

        let (forces, ramps) = deck::output_cap_deck(
            &templates.output_cap.text,
            cell,
            &bench.setting(cell),
            20e-12,
        )
        .unwrap();
        let needed: Vec<String> = ramps.iter().map(deck::ForceRamp::measure).collect();
        assert_eq!(needed.len(), 16);
        templates
            .output_cap
            .check_measures(&forces, &needed)
            .unwrap();
        for name in [&needed[0], &needed[7], &needed[15]] {
            let error = templates
                .output_cap
                .check_measures(
                    &without_line(&forces, &format!("meas tran {name} ")),
                    &needed,
                )
                .unwrap_err();
            assert!(error.to_string().contains(name.as_str()), "{error}");
        }
    }

    #[test]
    fn between_entries_must_fit_the_kit_grid() {
        let cells = cells();
        let cell = cells.get("sg13g2_dfrbp_1").unwrap();
        let table = Path::new("cells/sg13g2.toml");
        let mut family = cell.family[0].clone();
        check_between(cell, &family, 7, 7, table).unwrap();
        for (entry, slews, loads) in [
            ([5, 5], 7, 7),
            ([5, 0], 6, 7),
            ([0, 5], 7, 6),
            ([6, 0], 7, 7),
            ([0, 6], 7, 7),
        ] {
            family.between = vec![[0, 0], entry];
            let fits = entry[0] + 1 < slews && entry[1] + 1 < loads;
            let result = check_between(cell, &family, slews, loads, table);
            assert_eq!(result.is_ok(), fits, "{entry:?} on {slews}x{loads}");
            if let Err(error) = result {
                let error = error.to_string();
                assert!(
                    error.contains("sg13g2_dfrbp_1")
                        && error.contains("family clk")
                        && error.contains("cells/sg13g2.toml"),
                    "{error}"
                );
            }
        }
    }

    #[test]
    fn merged_index_keeps_order_and_drops_repeats() {
        assert_eq!(merge(&[1.0, 3.0], &[2.0, 3.0, 0.5]), [0.5, 1.0, 2.0, 3.0]);
        assert_eq!(on_index(&[1.0, 2.0], 2.0), Some(1));
        assert_eq!(on_index(&[1.0, 2.0], 1.5), None);
    }

    #[test]
    fn between_points_lie_between_written_points() {
        let kit = [1.0, 3.0, 7.0, 15.0];

        // unrefined index: the kit midpoint
        assert_eq!(between(&kit, &kit, 1).unwrap(), 5.0);

        // kit midpoint written: the interval just below it
        let refined = [1.0, 2.0, 3.0, 5.0, 7.0, 11.0, 15.0];
        assert_eq!(between(&kit, &refined, 0).unwrap(), 1.5);
        assert_eq!(between(&kit, &refined, 1).unwrap(), 4.0);

        // kit midpoint inside an added interval
        let uneven = [1.0, 3.0, 4.0, 7.0, 9.0, 15.0];
        assert_eq!(between(&kit, &uneven, 1).unwrap(), 5.5);
        assert_eq!(between(&kit, &uneven, 2).unwrap(), 12.0);

        for written in [&kit[..], &refined[..], &uneven[..]] {
            for interval in 0..kit.len() - 1 {
                let value = between(&kit, written, interval).unwrap();
                assert!(on_index(written, value).is_none(), "{value} is written");
                assert!(value > kit[interval] && value < kit[interval + 1]);
            }
        }
        assert!(between(&kit, &kit, 3).is_err());
        assert!(between(&kit, &[8.0, 15.0], 0).is_err());
        assert!(between(&kit, &[1.0, 1.5], 1).is_err());
    }

    fn stale_options(name: &str) -> Options {
        let build =
            std::env::temp_dir().join(format!("busarc-stale-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        Options {
            root: PathBuf::from(env!("CARGO_MANIFEST_DIR")),
            build,
            cell_table: PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml"),
            kit: "nokit".into(),
            cells: vec!["sg13g2_dfrbp_1".into()],
            corner: crate::kit::kit_corner("tt").unwrap(),
            workers: 1,
        }
    }

    fn small_summary(failed: &[&str]) -> Summary {
        let cell = CellResult {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "tt".into(),
            index_1: vec![],
            index_2: vec![],
            written: BTreeMap::new(),
            edges: vec![],
            arcs: vec![],
            pin_caps: vec![],
            output_caps: BTreeMap::new(),
            anchor_runs: 0,
            side_runs: 0,
            proof_runs: 0,
            cap_runs: 0,
        };
        Summary {
            corner: "tt".into(),
            library: None,
            cells: vec![cell],
            checks: vec![],
            stats: RunStats::default(),
            failed_runs: failed.iter().map(|run| run.to_string()).collect(),
        }
    }

    fn publish_small(build: &Path, failed: &[&str], library: Option<&str>) -> Result<Summary> {
        publish(
            open_staging(build, "tt")?,
            build,
            small_summary(failed),
            library.map(str::to_string),
        )
    }

    // Every output of an earlier run in place, each with its own bytes.
    fn earlier_run(build: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
        for (path, text) in [
            ("lib/tt/busarc_tt.lib", "earlier library"),
            ("fit/tt/sg13g2_dfrbp_1.json", "earlier fit"),
            (
                "fit/tt/sg13g2_dlhq_1.json",
                "earlier fit of a cell not run now",
            ),
            ("prove/tt/errors.csv", "earlier errors"),
            ("report/tt.json", "earlier report"),
            ("report/tt.md", "earlier report text"),
            ("lib/ss/busarc_ss.lib", "other corner"),
        ] {
            crate::files::write_atomic(&build.join(path), text).unwrap();
        }
        crate::files::tests::snapshot(build)
    }

    fn nothing_staged_or_partial(build: &Path) {
        assert!(
            !build.join("staging").exists(),
            "staging folder left in {}",
            build.display()
        );
        for path in crate::files::tests::snapshot(build).keys() {
            assert!(
                !path.to_string_lossy().ends_with(".partial"),
                "{} left",
                path.display()
            );
        }
    }

    #[test]
    fn earlier_outputs_go_at_the_swap() {
        let options = stale_options("gone");
        let build = &options.build;
        for path in outputs(build, "tt") {
            crate::files::write_atomic(&path.join("x"), "old").unwrap();
        }
        crate::files::write_atomic(&build.join("lib/ss/busarc_ss.lib"), "other corner").unwrap();

        // refused input loses nothing
        assert!(format!("{:#}", characterise(&options).unwrap_err()).contains("nokit"));
        assert!(outputs(build, "tt")
            .iter()
            .all(|path| path.join("x").exists()));
        assert!(!build.join("staging").exists());

        let summary = publish_small(build, &[], Some("new library")).unwrap();
        let library = library_path(build, "tt");
        assert_eq!(summary.library, Some(library.display().to_string()));
        assert_eq!(std::fs::read_to_string(&library).unwrap(), "new library");
        let report = std::fs::read_to_string(build.join("report/tt.json")).unwrap();
        assert!(
            report.contains(&format!("\"library\": \"{}\"", library.display()))
                && !report.contains("staging"),
            "{report}"
        );
        for path in outputs(build, "tt") {
            assert!(
                !path.join("x").exists(),
                "{} left",
                path.join("x").display()
            );
        }
        assert!(
            build.join("fit/tt/sg13g2_dfrbp_1.json").is_file()
                && build.join("prove/tt/errors.csv").is_file()
        );
        assert!(build.join("lib/ss/busarc_ss.lib").exists());
        nothing_staged_or_partial(build);

        // a run without a library takes the earlier one away too
        let summary = publish_small(
            build,
            &["sg13g2_dfrbp_1/tt/clk: ngspice ended with exit status: 1"],
            None,
        )
        .unwrap();
        assert_eq!(summary.library, None);
        assert!(!library.exists() && !library.parent().unwrap().join("x").exists());
        assert!(std::fs::read_to_string(build.join("report/tt.md"))
            .unwrap()
            .contains("could not be measured"));
        nothing_staged_or_partial(build);
    }

    #[test]
    fn an_output_that_cannot_go_is_named() {
        let options = stale_options("stuck");
        let build = &options.build;
        earlier_run(build);
        std::fs::remove_dir_all(build.join("lib")).unwrap();
        crate::files::write_atomic(&build.join("lib"), "a file where the library folder goes")
            .unwrap();
        let before = crate::files::tests::snapshot(build);
        let error = format!(
            "{:#}",
            publish_small(build, &[], Some("new library")).unwrap_err()
        );
        assert!(
            error.contains(&library_path(build, "tt").display().to_string())
                && error.contains("earlier ones were put back"),
            "{error}"
        );
        assert_eq!(crate::files::tests::snapshot(build), before);
        nothing_staged_or_partial(build);
    }

    // A staged file that cannot be written (a file where the staged report
    // folder goes, a folder where a staged fit goes) leaves every earlier output.
    #[test]
    fn staged_write_that_fails_loses_nothing() {
        let options = stale_options("staged");
        let build = &options.build;
        let before = earlier_run(build);
        let blockers = [
            ("new/report", false),
            ("new/fit/tt/sg13g2_dfrbp_1.json", true),
            ("new/lib/tt", false),
        ];
        for (blocker, folder) in blockers {
            let staging = open_staging(build, "tt").unwrap();
            let path = staging_folder(build, "tt").join(blocker);
            if folder {
                std::fs::create_dir_all(path.join("x")).unwrap();
            } else {
                crate::files::write_atomic(&path, "in the way").unwrap();
            }
            let error = publish(
                staging,
                build,
                small_summary(&[]),
                Some("new library".into()),
            )
            .unwrap_err();
            let error = format!("{error:#}");
            assert!(
                error.contains(&path.display().to_string())
                    && error.contains("earlier ones are kept"),
                "{error}"
            );
            assert_eq!(crate::files::tests::snapshot(build), before, "{blocker}");
            nothing_staged_or_partial(build);
        }

        // nearest valid case
        publish_small(build, &[], Some("new library")).unwrap();
        assert_eq!(
            std::fs::read_to_string(library_path(build, "tt")).unwrap(),
            "new library"
        );
        assert!(!build.join("fit/tt/sg13g2_dlhq_1.json").exists());
    }

    #[test]
    fn staging_left_by_a_killed_run_goes_at_the_next_start() {
        let options = stale_options("killed");
        let build = &options.build;
        let before = earlier_run(build);
        let folder = staging_folder(build, "tt");
        for path in ["new/lib/tt/busarc_tt.lib", "new/report/tt.json.partial"] {
            crate::files::write_atomic(&folder.join(path), "left by a killed run").unwrap();
        }
        crate::files::write_atomic(&build.join("staging/ss/new/report/ss.md"), "another corner")
            .unwrap();

        // settled even when the input is then refused
        assert!(characterise(&options).is_err());
        assert!(!folder.exists() && build.join("staging/ss/new/report/ss.md").exists());
        open_staging(build, "tt").unwrap();
        let mut after = crate::files::tests::snapshot(build);
        after.remove(&build.join("staging/ss/new/report/ss.md"));
        assert_eq!(after, before);
    }

    #[test]
    fn garbled_netlist_is_named() {
        let build = std::env::temp_dir().join(format!("busarc-netlist-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        let path = netlist_path(&build, "sg13g2_dfrbp_1");
        let error = format!("{:#}", read_netlist(&build, "sg13g2_dfrbp_1").unwrap_err());
        assert!(
            error.contains(&path.display().to_string()) && error.contains("busarc netlists"),
            "{error}"
        );

        let digest = format!("* sg13g2_stdcell.spice sha256 {}\n", "0".repeat(64));
        let subckt = ".subckt sg13g2_dfrbp_1 Q D CLK RESET_B VDD VSS\nXN Q D VSS VSS sg13_lv_nmos w=1u l=130n\n";
        for (text, word) in [
            (format!("{subckt}.ends\n"), "no kit digest line"),
            (format!("{digest}{subckt}"), ".ends"),
            (String::new(), "no kit digest line"),
        ] {
            crate::files::write_atomic(&path, &text).unwrap();
            let error = format!("{:#}", read_netlist(&build, "sg13g2_dfrbp_1").unwrap_err());
            assert!(
                error.contains(&path.display().to_string()) && error.contains(word),
                "{error}"
            );
        }
        crate::files::write_atomic(&path, format!("{digest}{subckt}.ends\n")).unwrap();
        assert_eq!(
            read_netlist(&build, "sg13g2_dfrbp_1").unwrap().ports,
            ["Q", "D", "CLK", "RESET_B", "VDD", "VSS"]
        );
        let _ = std::fs::remove_dir_all(&build);
    }

    // A report folder that cannot go must not leave the library, fits and errors
    // of the earlier run half removed beside its report.
    #[test]
    fn nothing_goes_unless_every_output_can() {
        let options = stale_options("half");
        let build = &options.build;
        earlier_run(build);
        std::fs::remove_dir_all(build.join("report")).unwrap();
        crate::files::write_atomic(&build.join("report"), "a file where the report folder goes")
            .unwrap();
        let before = crate::files::tests::snapshot(build);
        let error = format!(
            "{:#}",
            publish_small(build, &[], Some("new library")).unwrap_err()
        );
        assert!(
            error.contains(&build.join("report/tt.json").display().to_string()),
            "{error}"
        );
        assert_eq!(crate::files::tests::snapshot(build), before);
        nothing_staged_or_partial(build);
    }

    #[test]
    fn partial_files_go_with_their_outputs() {
        let options = stale_options("partial");
        let build = &options.build;
        let partials = [
            crate::files::partial_path(&library_path(build, "tt")).unwrap(),
            crate::files::partial_path(&build.join("report/tt.json")).unwrap(),
        ];
        for failed in [
            &[][..],
            &["sg13g2_dfrbp_1/tt/clk: ngspice ended with exit status: 1"],
        ] {
            for path in &partials {
                crate::files::write_atomic(path, "half a file").unwrap();
            }
            publish_small(build, failed, None).unwrap();
            for path in &partials {
                assert!(!path.exists(), "{} left", path.display());
            }
            nothing_staged_or_partial(build);
        }
    }

    // A worker folder in the way keeps this test off ngspice if the cells get past the check.
    #[test]
    fn cell_named_twice_is_refused_before_outputs_go() {
        let mut options = stale_options("named-again");
        options.kit = crate::kit::KIT_NAME.into();
        options.cells = vec!["sg13g2_dfrbp_1".into(), "sg13g2_dfrbp_1".into()];
        write_cell_netlists(&options.build, &options.kit, &options.cells[..1]).unwrap();
        for path in outputs(&options.build, "tt") {
            crate::files::write_atomic(&path.join("x"), "old").unwrap();
        }
        crate::files::write_atomic(&options.build.join("run/w0"), "in the way").unwrap();
        let error = format!("{:#}", characterise(&options).unwrap_err());
        assert!(
            error.contains("sg13g2_dfrbp_1") && error.contains("twice"),
            "{error}"
        );
        assert!(outputs(&options.build, "tt")
            .iter()
            .all(|path| path.exists()));
    }

    #[test]
    fn cell_list_without_repeats() {
        let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect::<Vec<_>>();
        assert!(check_cell_list(&names(&["sg13g2_dfrbp_1", "sg13g2_dlhq_1"])).is_ok());
        let error = check_cell_list(&names(&[
            "sg13g2_dfrbp_1",
            "sg13g2_dlhq_1",
            "sg13g2_dfrbp_1",
        ]))
        .unwrap_err()
        .to_string();
        assert!(
            error.contains("sg13g2_dfrbp_1") && error.contains("twice"),
            "{error}"
        );
        assert!(check_cell_list(&[]).is_err());
        for (list, word) in [
            (&["sg13g2_dfrbp_1", ""][..], "empty name"),
            (&[" "], "empty name"),
            (&["sg13g2_dfrbp_1 "], "spaces"),
        ] {
            let error = check_cell_list(&names(list)).unwrap_err().to_string();
            assert!(error.contains(word), "{list:?}: {error}");
        }
    }
}
