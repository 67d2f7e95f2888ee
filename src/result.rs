use crate::cell::{CellDef, Family, Group, Timeline};
use crate::prove;
use crate::stage::{Anchor, Form, Stage};
use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt;
use std::path::PathBuf;

// A written table is refined until bilinear reading stays within this share of
// the stage, with at most this many added points per arc edge and quantity.
pub const REFINE_TOLERANCE: f64 = 0.01;
pub const REFINE_MAX_ADDED: usize = 8;

// EDGES AND QUANTITIES
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

pub const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

impl Edge {
    pub fn from_rising(rises: bool) -> Edge {
        if rises {
            Edge::Rise
        } else {
            Edge::Fall
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    // forced-ramp direction
    pub fn direction(self) -> &'static str {
        match self {
            Edge::Rise => "up",
            Edge::Fall => "down",
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.name())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Quantity {
    Delay,
    Transition,
}

pub const QUANTITIES: [Quantity; 2] = [Quantity::Delay, Quantity::Transition];

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Transition => "transition",
        }
    }

    pub fn of(self, stage: &Stage, slew: f64, load: f64) -> f64 {
        match self {
            Quantity::Delay => stage.delay(slew, load),
            Quantity::Transition => stage.transition(slew, load),
        }
    }
}

// ARC CLASSES
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum ArcClass {
    FlopClock,
    LatchEnable,
    LatchData,
    ClockGate,
}

pub const ARC_CLASSES: [ArcClass; 4] = [
    ArcClass::FlopClock,
    ArcClass::LatchEnable,
    ArcClass::LatchData,
    ArcClass::ClockGate,
];

impl ArcClass {
    pub fn of(cell: &CellDef, family: &Family) -> ArcClass {
        match (cell.group, family.timeline) {
            (Group::ClockGate, _) => ArcClass::ClockGate,
            (_, Timeline::Flop) => ArcClass::FlopClock,
            (_, Timeline::LatchGate) => ArcClass::LatchEnable,
            (_, Timeline::Combinational) => ArcClass::LatchData,
        }
    }

    pub fn label(self) -> &'static str {
        match self {
            ArcClass::FlopClock => "flop clock arcs",
            ArcClass::LatchEnable => "latch enable arcs",
            ArcClass::LatchData => "latch data arcs",
            ArcClass::ClockGate => "clock-gate arcs",
        }
    }

    // The proof table keeps flop clock and latch enable arcs together.
    pub fn group(self) -> ArcGroup {
        match self {
            ArcClass::FlopClock | ArcClass::LatchEnable => ArcGroup::Edge,
            ArcClass::LatchData => ArcGroup::LatchData,
            ArcClass::ClockGate => ArcGroup::ClockGate,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum ArcGroup {
    #[serde(rename = "edge arcs")]
    Edge,
    #[serde(rename = "latch data arcs")]
    LatchData,
    #[serde(rename = "clock-gate arcs")]
    ClockGate,
}

impl ArcGroup {
    pub fn label(self) -> &'static str {
        match self {
            ArcGroup::Edge => "edge arcs",
            ArcGroup::LatchData => "latch data arcs",
            ArcGroup::ClockGate => "clock-gate arcs",
        }
    }
}

// POINTS
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum PointKind {
    Anchor,
    Grid,
    Between,
    Added,
}

impl PointKind {
    pub fn name(self) -> &'static str {
        match self {
            PointKind::Anchor => "anchor",
            PointKind::Grid => "grid",
            PointKind::Between => "between",
            PointKind::Added => "added",
        }
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PointCheck {
    pub arc: String,
    pub quantity: Quantity,
    pub kind: PointKind,
    pub slew: f64,
    pub load: f64,
    pub predicted: f64,
    pub measured: f64,
}

impl PointCheck {
    pub fn ratio(&self) -> f64 {
        prove::ratio(self.predicted, self.measured)
    }

    pub fn passes(&self) -> bool {
        self.ratio() <= 1.0
    }

    pub fn percent(&self) -> f64 {
        100.0 * (self.predicted - self.measured).abs() / self.measured.abs()
    }
}

// greatest ratio, first on a tie
pub fn worst(checks: &[PointCheck]) -> Result<&PointCheck> {
    greatest(checks, PointCheck::ratio, "error ratio")
}

// Greatest relative error, which can sit at another point than the worst ratio
// because the bound has a 2 ps floor.
pub fn worst_percent(checks: &[PointCheck]) -> Result<&PointCheck> {
    greatest(checks, PointCheck::percent, "relative error")
}

fn greatest<'a>(
    checks: &'a [PointCheck],
    figure: fn(&PointCheck) -> f64,
    name: &str,
) -> Result<&'a PointCheck> {
    let mut worst: Option<(&PointCheck, f64)> = None;
    for check in checks {
        let value = figure(check);
        if value.is_nan() {
            bail!(
                "{} {:?} at slew {:e} s, load {:e} F has no {name} (predicted {}, measured {})",
                check.arc,
                check.quantity,
                check.slew,
                check.load,
                check.predicted,
                check.measured
            );
        }
        match worst {
            Some((_, kept)) if value <= kept => {}
            _ => worst = Some((check, value)),
        }
    }
    match worst {
        Some((check, _)) => Ok(check),
        None => bail!("no points to check"),
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PointSummary {
    pub count: usize,
    pub worst_ratio: f64,
    pub median_ratio: f64,
    pub worst_percent: f64,
}

pub fn summarize(checks: &[PointCheck]) -> Result<PointSummary> {
    let worst = worst(checks)?;
    let ratios: Vec<f64> = checks.iter().map(PointCheck::ratio).collect();
    let median_ratio =
        median(&ratios).ok_or_else(|| anyhow!("{} has a ratio that is not finite", worst.arc))?;
    Ok(PointSummary {
        count: checks.len(),
        worst_ratio: worst.ratio(),
        median_ratio,
        worst_percent: worst_percent(checks)?.percent(),
    })
}

// STATISTICS
// None when a value is not finite, so a broken figure never reads as a median.
pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted: Vec<f64> = values.iter().copied().filter(|v| v.is_finite()).collect();
    if sorted.is_empty() || sorted.len() != values.len() {
        return None;
    }
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 0 {
        0.5 * (sorted[middle - 1] + sorted[middle])
    } else {
        sorted[middle]
    })
}

pub fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

// ARC EDGES, ARCS AND CELLS
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct EdgeResult {
    pub arc: String, // CLK->Q
    pub output: String,
    pub edge: Edge,
    #[serde(default)]
    pub side: String, // side state of the runs
    #[serde(default)]
    pub side_delays: Vec<(String, f64)>, // middle anchor, per allowed side state
    pub anchors: Vec<Anchor>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub stage: Option<Stage>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub failure: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub worst_ratio: Option<f64>, // none when no point was checked
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub worst_percent: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub cp_node: Option<NodeCp>,
    #[serde(default)]
    pub cp_reference: Option<f64>, // clean ratio at tt
    #[serde(default)]
    pub coarse: Vec<CoarseTable>, // per quantity, on the written grid
}

impl EdgeResult {
    pub fn key(&self) -> (String, Edge) {
        (self.output.clone(), self.edge)
    }
}

// cells left above REFINE_TOLERANCE after refinement
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CoarseTable {
    pub quantity: Quantity,
    pub cells: usize,
    pub total: usize,
    pub worst: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcResult {
    pub family: String,
    pub class: ArcGroup,
    pub arc: String,
    pub output: String,
    pub related_pin: String,
    pub passed: bool,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub worst_ratio: Option<f64>,
    pub reason: String,
}

// INPUT PIN CAPACITANCE
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum PinClass {
    ClockOrEnable,
    Data,
    Reset,
    Scan,
}

impl PinClass {
    pub fn as_str(self) -> &'static str {
        match self {
            PinClass::ClockOrEnable => "clock or enable",
            PinClass::Data => "data",
            PinClass::Reset => "reset",
            PinClass::Scan => "scan",
        }
    }
}

impl fmt::Display for PinClass {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(self.as_str())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinRun {
    pub rise: f64, // farads, over the rising ramp alone
    pub fall: f64,
    pub rise_settled: f64, // farads, ramp and the settling after it
    pub fall_settled: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SideRun {
    pub state: String,
    pub run: PinRun,
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitCapacitance {
    pub capacitance: f64,
    pub rise: f64,
    pub fall: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub pin: String,
    pub class: PinClass,
    pub capacitance: f64,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub rise_capacitance_range: (f64, f64),
    pub fall_capacitance_range: (f64, f64),
    pub rise_settled: f64,
    pub fall_settled: f64,
    pub runs: Vec<SideRun>, // in the order of the pin's side states
    pub kit: KitCapacitance,
}

// OUTPUT NODE CAPACITANCE
pub type NodeCaps = BTreeMap<String, f64>; // up, down, and per forced state

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct OutputNode {
    pub held: NodeCaps,   // stage gate held by the cell
    pub ramped: NodeCaps, // stage gate ramped against the output
}

pub type OutputCaps = BTreeMap<String, OutputNode>; // per output

// farads per edge direction
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct NodeCp {
    pub held: f64,
    pub ramped: f64,
}

// stage form per family
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct FamilyRule {
    pub family: String,
    pub arc: String, // steepest arc edge
    pub ratio: f64,
    pub form: Form,
    pub anchors: usize, // per side state
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellResult {
    pub cell: String,
    pub corner: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub written: BTreeMap<String, (Vec<f64>, Vec<f64>)>, // per family: written index_1, index_2
    #[serde(default)]
    pub rules: Vec<FamilyRule>,
    pub edges: Vec<EdgeResult>,
    pub arcs: Vec<ArcResult>,
    pub pin_caps: Vec<PinCapacitance>,
    pub output_caps: OutputCaps,
    pub anchor_runs: usize,
    #[serde(default)]
    pub side_runs: usize,
    pub proof_runs: usize,
    pub cap_runs: usize,
}

impl CellResult {
    pub fn new(cell: &str, corner: &str, index_1: Vec<f64>, index_2: Vec<f64>) -> CellResult {
        CellResult {
            cell: cell.to_string(),
            corner: corner.to_string(),
            index_1,
            index_2,
            written: BTreeMap::new(),
            rules: Vec::new(),
            edges: Vec::new(),
            arcs: Vec::new(),
            pin_caps: Vec::new(),
            output_caps: BTreeMap::new(),
            anchor_runs: 0,
            side_runs: 0,
            proof_runs: 0,
            cap_runs: 0,
        }
    }
}

// RUNS
#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct RunStats {
    pub fresh: usize,
    pub cached: usize,
    pub failed: usize,
    #[serde(default)]
    pub refused: usize, // finished runs whose values were refused
    pub cpu_seconds: Vec<f64>,
}

pub enum FailedRun {
    Unfinished {
        label: String,
        error: String,
    },
    Refused {
        label: String,
        entry: PathBuf,
        error: String,
    },
    Capacitance {
        cell: String,
        corner: String,
        error: String,
    },
}

impl fmt::Display for FailedRun {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            FailedRun::Unfinished { label, error } => write!(f, "{label}: {error}"),
            FailedRun::Refused {
                label,
                entry,
                error,
            } => write!(
                f,
                "{label}: values refused (cache entry {}): {error}",
                entry.display()
            ),
            FailedRun::Capacitance {
                cell,
                corner,
                error,
            } => write!(f, "{cell}/{corner} capacitance: {error}"),
        }
    }
}

// failed and refused runs
#[derive(Clone, Debug, Default)]
pub struct RunLog {
    stats: RunStats,
    failed_runs: Vec<String>,
}

impl RunLog {
    pub fn finished(&mut self, cached: bool, cpu_seconds: f64) {
        if cached {
            self.stats.cached += 1;
        } else {
            self.stats.fresh += 1;
        }
        self.stats.cpu_seconds.push(cpu_seconds);
    }

    pub fn list(&mut self, run: FailedRun) {
        match run {
            FailedRun::Unfinished { .. } => self.stats.failed += 1,
            FailedRun::Refused { .. } => self.stats.refused += 1,
            FailedRun::Capacitance { .. } => {}
        }
        self.failed_runs.push(run.to_string());
    }

    pub fn failed_runs(&self) -> &[String] {
        &self.failed_runs
    }

    pub fn stats(&self) -> &RunStats {
        &self.stats
    }
}

// SUMMARY OF A CORNER
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Summary {
    pub corner: String,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub library: Option<String>,
    pub cells: Vec<CellResult>,
    pub checks: Vec<PointCheck>,
    pub stats: RunStats,
    pub failed_runs: Vec<String>,
}

#[cfg(test)]
mod tests {
    use super::*;

    fn check(predicted: f64, measured: f64) -> PointCheck {
        PointCheck {
            arc: "sg13g2_dfrbp_1/CLK->Q/rise".to_string(),
            quantity: Quantity::Delay,
            kind: PointKind::Grid,
            slew: 0.1e-9,
            load: 10e-15,
            predicted,
            measured,
        }
    }

    #[test]
    fn percent_limit_edges() {
        assert!(check(100e-12 + 4.99e-12, 100e-12).passes());
        assert!(check(100e-12 - 4.99e-12, 100e-12).passes());
        assert!(!check(100e-12 + 5.01e-12, 100e-12).passes());
        assert!(!check(100e-12 - 5.01e-12, 100e-12).passes());
    }

    #[test]
    fn absolute_limit_edges() {
        assert!(check(10e-12 + 1.99e-12, 10e-12).passes());
        assert!(check(10e-12 - 1.99e-12, 10e-12).passes());
        assert!(!check(10e-12 + 2.01e-12, 10e-12).passes());
        assert!(!check(10e-12 - 2.01e-12, 10e-12).passes());
    }

    #[test]
    fn nan_never_passes() {
        assert!(!check(f64::NAN, 1e-10).passes());
        assert!(!check(1e-10, f64::NAN).passes());
    }

    #[test]
    fn worst_in_both_orders() {
        let small = check(101e-12, 100e-12);
        let large = check(104e-12, 100e-12);

        let forward = [small.clone(), large.clone()];
        assert_eq!(worst(&forward).unwrap().predicted, 104e-12);

        let backward = [large, small];
        assert_eq!(worst(&backward).unwrap().predicted, 104e-12);
    }

    #[test]
    fn worst_takes_first_on_tie() {
        let mut first = check(103e-12, 100e-12);
        first.arc = "first".to_string();
        let mut second = first.clone();
        second.arc = "second".to_string();

        let checks = [check(100e-12, 100e-12), first, second];
        assert_eq!(worst(&checks).unwrap().arc, "first");
    }

    #[test]
    fn empty_and_nan_are_errors() {
        assert!(worst(&[]).is_err());
        assert!(summarize(&[]).is_err());

        let checks = [
            check(104e-12, 100e-12),
            check(f64::NAN, 100e-12),
            check(100e-12, 100e-12),
        ];
        assert!(worst(&checks).is_err());
        assert!(summarize(&checks).is_err());
    }

    // 1,049 against 1,000 ps is 4.9% and 0.98 of the bound; 20.8 against 19.0 ps
    // is 9.5% but 0.90 of the bound under the 2 ps floor.
    #[test]
    fn worst_percent_has_its_own_point_in_both_orders() {
        let delay = check(1049e-12, 1000e-12);
        let mut transition = check(20.8e-12, 19.0e-12);
        transition.quantity = Quantity::Transition;
        for checks in [
            [delay.clone(), transition.clone()],
            [transition.clone(), delay.clone()],
        ] {
            assert_eq!(worst(&checks).unwrap().quantity, Quantity::Delay);
            assert_eq!(
                worst_percent(&checks).unwrap().quantity,
                Quantity::Transition
            );
            let summary = summarize(&checks).unwrap();
            assert!(
                (summary.worst_ratio - 0.98).abs() < 1e-9,
                "{}",
                summary.worst_ratio
            );
            assert!(
                (summary.worst_percent - 180.0 / 19.0).abs() < 1e-9,
                "{}",
                summary.worst_percent
            );
        }
        assert!(worst_percent(&[check(0.0, 0.0)]).is_err());
        assert!(worst_percent(&[check(f64::NAN, 1e-12)]).is_err());
        assert!(worst_percent(&[]).is_err());
    }

    #[test]
    fn summary_of_four_points() {
        let checks = [
            check(101e-12, 100e-12),
            check(104e-12, 100e-12),
            check(102e-12, 100e-12),
            check(100e-12, 100e-12),
        ];
        let summary = summarize(&checks).unwrap();
        assert_eq!(summary.count, 4);
        assert!((summary.worst_ratio - 0.8).abs() < 1e-9);
        assert!((summary.median_ratio - 0.3).abs() < 1e-9);
        assert!((summary.worst_percent - 4.0).abs() < 1e-9);
    }

    // An infinite prediction has a worst point but no median ratio.
    #[test]
    fn summary_with_an_infinite_ratio_fails() {
        let checks = [check(f64::INFINITY, 100e-12), check(100e-12, 100e-12)];
        assert!(worst(&checks).is_ok());
        let error = summarize(&checks).unwrap_err().to_string();
        assert!(error.contains("sg13g2_dfrbp_1/CLK->Q/rise"), "{error}");
    }

    #[test]
    fn median_in_both_orders() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[1.0, 2.0, 3.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0]), Some(2.5));
        assert_eq!(median(&[1.0, 4.0]), Some(2.5));
        assert_eq!(median(&[]), None);
        assert_eq!(median(&[1.0, f64::NAN]), None);
        assert_eq!(median(&[f64::INFINITY, 1.0]), None);
    }

    #[test]
    fn mean_of_unequal_values() {
        assert_eq!(mean(&[1.0, 2.0, 6.0]), 3.0);
        assert_eq!(mean(&[6.0, 2.0, 1.0]), 3.0);
        assert!(mean(&[]).is_nan());
    }

    fn json<T: Serialize>(value: T) -> String {
        serde_json::to_string(&value).unwrap()
    }

    // The report and fit files keep the strings they were written with.
    #[test]
    fn enums_write_their_report_strings() {
        assert_eq!(json(Edge::Rise), "\"rise\"");
        assert_eq!(json(Edge::Fall), "\"fall\"");
        assert_eq!(json(Quantity::Transition), "\"Transition\"");
        assert_eq!(json(PointKind::Between), "\"Between\"");
        for group in [ArcGroup::Edge, ArcGroup::LatchData, ArcGroup::ClockGate] {
            assert_eq!(json(group), format!("\"{}\"", group.label()));
        }
        assert_eq!(json(ArcGroup::Edge), "\"edge arcs\"");
        assert!(serde_json::from_str::<Edge>("\"up\"").is_err());
        assert!(serde_json::from_str::<ArcGroup>("\"edge\"").is_err());
    }

    #[test]
    fn edges_name_their_deck_direction() {
        assert_eq!(Edge::Rise.direction(), "up");
        assert_eq!(Edge::Fall.direction(), "down");
        assert_eq!(Edge::from_rising(true), Edge::Rise);
        assert_eq!(Edge::from_rising(false), Edge::Fall);
        assert_eq!(format!("{}", Edge::Fall), "fall");
    }

    #[test]
    fn arc_classes_of_the_cell_table() {
        let cells = crate::cell::CellTable::load(
            &std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml"),
        )
        .unwrap();
        for (cell, family, class, group) in [
            ("sg13g2_dfrbp_1", "clk", ArcClass::FlopClock, ArcGroup::Edge),
            (
                "sg13g2_dlhq_1",
                "gate",
                ArcClass::LatchEnable,
                ArcGroup::Edge,
            ),
            (
                "sg13g2_dlhq_1",
                "data",
                ArcClass::LatchData,
                ArcGroup::LatchData,
            ),
            (
                "sg13g2_slgcp_1",
                "clk",
                ArcClass::ClockGate,
                ArcGroup::ClockGate,
            ),
        ] {
            let cell = cells.get(cell).unwrap();
            let family = cell.family.iter().find(|f| f.name == family).unwrap();
            assert_eq!(ArcClass::of(cell, family), class);
            assert_eq!(class.group(), group);
        }
    }

    // Failed and refused runs are counted apart, and a capacitance that could not
    // be measured is listed without a count of its own.
    #[test]
    fn run_log_lists_and_counts() {
        let mut log = RunLog::default();
        log.finished(true, 1.0);
        log.finished(false, 2.0);
        log.list(FailedRun::Unfinished {
            label: "anchor x".into(),
            error: "ngspice ended with exit status: 1".into(),
        });
        log.list(FailedRun::Refused {
            label: "prove x".into(),
            entry: PathBuf::from("cache/ab"),
            error: "run has no measure delay_q_rise".into(),
        });
        log.list(FailedRun::Capacitance {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "tt".into(),
            error: "no output capacitance run".into(),
        });
        let stats = log.stats();
        assert_eq!(
            (stats.cached, stats.fresh, stats.failed, stats.refused),
            (1, 1, 1, 1)
        );
        assert_eq!(stats.cpu_seconds, [1.0, 2.0]);
        assert_eq!(
            log.failed_runs(),
            [
                "anchor x: ngspice ended with exit status: 1",
                "prove x: values refused (cache entry cache/ab): run has no measure delay_q_rise",
                "sg13g2_dfrbp_1/tt capacitance: no output capacitance run",
            ]
        );
    }
}
