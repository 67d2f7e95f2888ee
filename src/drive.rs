use crate::cell::CellDef;
use crate::deck::{instance, render, Template};
use crate::kit::{Corner, Netlist};
use anyhow::Context;
use serde_json::Value;
use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

// Measured at ss and tt, the two ratios of sg13g2_dfrbp_1 agree to 0.1% on the
// Q pull-down and 0.4% on the Q_N pull-up, so a 10% bound still has room for
// the other corners and catches a factor of two with a wide margin.
pub const RATIO_BOUND: f64 = 1.1;

pub const TEMPLATE: &str = "decks/drive.sp";
pub const RAIL_MEASURE: &str = "drive_rail";
pub const HALF_MEASURE: &str = "drive_half";
const SWEEP_STEPS: f64 = 20.0;

#[derive(Clone, Debug, PartialEq)]
pub enum DriveError {
    CornerCount(usize),
    SameCorner(String),
    ArcName(String),
    EdgeName(String),
    NoOutput {
        cell: String,
        output: String,
    },
    NoClear {
        cell: String,
        reason: String,
    },
    NotDriven {
        cell: String,
        output: String,
        edge: String,
        held: &'static str,
    },
    ReportMissing {
        path: String,
        reason: String,
    },
    ReportGarbled {
        path: String,
        reason: String,
    },
    ReportCorner {
        path: String,
        found: String,
        wanted: String,
    },
    EdgeMissing {
        path: String,
        cell: String,
        arc: String,
        edge: String,
    },
    NoStage {
        path: String,
        cell: String,
        arc: String,
        edge: String,
    },
    NoMeasure {
        corner: String,
        reason: String,
    },
    CurrentDirection {
        corner: String,
        current: f64,
    },
    RatiosApart {
        r0_ratio: f64,
        dc_ratio: f64,
        bound: f64,
    },
}

impl fmt::Display for DriveError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            DriveError::CornerCount(count) => write!(f, "drive check takes two corners, got {count}"),
            DriveError::SameCorner(corner) => write!(f, "drive check compares {corner} with itself"),
            DriveError::ArcName(arc) => write!(f, "arc '{arc}' is not of the form PIN->OUTPUT"),
            DriveError::EdgeName(edge) => write!(f, "edge '{edge}' is neither rise nor fall"),
            DriveError::NoOutput { cell, output } => write!(f, "{cell} has no output {output}"),
            DriveError::NoClear { cell, reason } => write!(f, "{cell} cannot be held by its clear pin: {reason}"),
            DriveError::NotDriven { cell, output, edge, held } => {
                write!(f, "{cell} holds {output} {held} under clear, so the {edge} stage of {output} is not the one that conducts")
            }
            DriveError::ReportMissing { path, reason } => write!(f, "report {path} missing: {reason}"),
            DriveError::ReportGarbled { path, reason } => write!(f, "report {path} garbled: {reason}"),
            DriveError::ReportCorner { path, found, wanted } => write!(f, "report {path} is for corner {found}, not {wanted}"),
            DriveError::EdgeMissing { path, cell, arc, edge } => write!(f, "report {path} has no arc edge {cell} {arc} {edge}"),
            DriveError::NoStage { path, cell, arc, edge } => write!(f, "report {path} has no fitted stage for {cell} {arc} {edge}"),
            DriveError::NoMeasure { corner, reason } => write!(f, "drive run at {corner} gave no current: {reason}"),
            DriveError::CurrentDirection { corner, current } => {
                write!(f, "drive current at {corner} is {current:e} A, not driven by the held stage")
            }
            DriveError::RatiosApart { r0_ratio, dc_ratio, bound } => write!(
                f,
                "R0 ratio {r0_ratio:.4} and VDD/I ratio {dc_ratio:.4} differ by a factor {:.4}, past the bound {bound}",
                agreement(*r0_ratio, *dc_ratio).max(1.0 / agreement(*r0_ratio, *dc_ratio))
            ),
        }
    }
}

impl std::error::Error for DriveError {}

// ARC EDGE AND HELD STATE
#[derive(Clone, Debug, PartialEq)]
pub struct Target {
    pub cell: String,
    pub arc: String,
    pub output: String,
    pub edge: String,
}

pub fn target(cell: &str, arc: &str, edge: &str) -> Result<Target, DriveError> {
    let output = match arc.split_once("->") {
        Some((pin, output)) if !pin.trim().is_empty() && !output.trim().is_empty() => {
            output.trim().to_string()
        }
        _ => return Err(DriveError::ArcName(arc.to_string())),
    };
    if edge != "rise" && edge != "fall" {
        return Err(DriveError::EdgeName(edge.to_string()));
    }
    Ok(Target {
        cell: cell.into(),
        arc: arc.into(),
        output,
        edge: edge.into(),
    })
}

#[derive(Clone, Debug, PartialEq)]
pub struct Hold {
    pub clear: String,
    pub clear_on: bool,
    pub output_low: bool,
}

// Clear holds the output at one rail. Only the stage that drives that rail
// conducts, so the edge asked for must be the one that ends there.
pub fn hold(cell: &CellDef, target: &Target) -> Result<Hold, DriveError> {
    let control = cell.reset().map_err(|error| DriveError::NoClear {
        cell: cell.name.clone(),
        reason: format!("{error:#}"),
    })?;
    if !cell.outputs().any(|pin| pin.name == target.output) {
        return Err(DriveError::NoOutput {
            cell: cell.name.clone(),
            output: target.output.clone(),
        });
    }
    let output_low = !cell.inverted(&target.output);
    let driven = if output_low { "fall" } else { "rise" };
    if target.edge != driven {
        return Err(DriveError::NotDriven {
            cell: cell.name.clone(),
            output: target.output.clone(),
            edge: target.edge.clone(),
            held: if output_low { "low" } else { "high" },
        });
    }
    Ok(Hold {
        clear: control.pin,
        clear_on: control.active_high,
        output_low,
    })
}

// DECK
pub struct DeckInputs<'a> {
    pub cell: &'a CellDef,
    pub netlist: &'a Netlist,
    pub corner: &'a Corner,
    pub target: &'a Target,
    pub hold: &'a Hold,
    pub models: &'a str,
    pub ngspice: &'a str,
}

// Inputs other than clear sit at 0 V. The forced output is swept over the
// supply and read at the rail opposite the held one, where the stage sees its
// full drain voltage.
pub fn deck(template: &str, inputs: &DeckInputs) -> anyhow::Result<String> {
    let vdd = inputs.corner.vdd;
    let level = |on: bool| {
        if on {
            format!("{vdd}")
        } else {
            "0".to_string()
        }
    };
    let mut sources = Vec::new();
    let mut connected = Vec::new();
    for pin in inputs.cell.inputs() {
        let high = pin.name == inputs.hold.clear && inputs.hold.clear_on;
        sources.push(format!(
            "v{} {} 0 {}",
            pin.name.to_ascii_lowercase(),
            pin.name,
            level(high)
        ));
        connected.push(pin.name.clone());
    }
    connected.push(inputs.target.output.clone());
    let clear_level = level(inputs.hold.clear_on);
    let values = BTreeMap::from([
        ("cell", inputs.cell.name.clone()),
        ("output", inputs.target.output.clone()),
        ("clear", inputs.hold.clear.clone()),
        ("clear_level", clear_level),
        ("models", inputs.models.to_string()),
        ("ngspice", inputs.ngspice.to_string()),
        ("section", inputs.corner.section()),
        ("temp", format!("{}", inputs.corner.temp)),
        ("vdd", format!("{vdd}")),
        ("netlist", inputs.netlist.text.clone()),
        ("sources", sources.join("\n")),
        ("instance", instance(inputs.netlist, &connected, "dut")),
        ("v_step", format!("{:.6}", vdd / SWEEP_STEPS)),
        ("v_rail", level(inputs.hold.output_low)),
        ("v_half", format!("{:.6}", vdd / 2.0)),
        ("rail_measure", RAIL_MEASURE.to_string()),
        ("half_measure", HALF_MEASURE.to_string()),
    ]);
    render(template, &values)
}

// both currents or no run
pub fn checked_deck(template: &Template, inputs: &DeckInputs) -> anyhow::Result<String> {
    let text = deck(&template.text, inputs).with_context(|| template.name())?;
    template.check_measures(&text, &[RAIL_MEASURE.to_string(), HALF_MEASURE.to_string()])?;
    Ok(text)
}

// CURRENTS
#[derive(Clone, Debug, PartialEq)]
pub struct Currents {
    pub rail: f64,
    pub half: f64,
}

// The source current is negative while the cell sinks it, so a held-low
// output reads the negated current.
pub fn currents(
    corner: &str,
    deck: &str,
    output: &str,
    hold: &Hold,
) -> Result<Currents, DriveError> {
    let measures =
        crate::ngspice::parse_output(deck, output).map_err(|error| DriveError::NoMeasure {
            corner: corner.into(),
            reason: format!("{error:#}"),
        })?;
    measured_currents(corner, measures, hold)
}

pub fn measured_currents(
    corner: &str,
    mut measures: BTreeMap<String, f64>,
    hold: &Hold,
) -> Result<Currents, DriveError> {
    let sign = if hold.output_low { -1.0 } else { 1.0 };
    let mut read = |name: &str| -> Result<f64, DriveError> {
        let value = measures.remove(name).ok_or_else(|| DriveError::NoMeasure {
            corner: corner.into(),
            reason: format!("deck does not ask for {name}"),
        })?;
        let current = sign * value;
        if current.is_nan() || current <= 0.0 {
            return Err(DriveError::CurrentDirection {
                corner: corner.into(),
                current: value,
            });
        }
        Ok(current)
    };
    Ok(Currents {
        rail: read(RAIL_MEASURE)?,
        half: read(HALF_MEASURE)?,
    })
}

// REPORTS
pub fn report_r0(path: &Path, corner: &str, target: &Target) -> Result<f64, DriveError> {
    let label = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| DriveError::ReportMissing {
        path: label.clone(),
        reason: error.to_string(),
    })?;
    parse_r0(&text, &label, corner, target)
}

pub fn parse_r0(text: &str, label: &str, corner: &str, target: &Target) -> Result<f64, DriveError> {
    let report: Value =
        serde_json::from_str(text).map_err(|error| garbled(label, error.to_string()))?;
    check_report_corner(&report, label, corner)?;
    let edge = find_edge(&report, label, target)?;
    stage_r0(edge, label, target)
}

fn garbled(label: &str, reason: String) -> DriveError {
    DriveError::ReportGarbled {
        path: label.into(),
        reason,
    }
}

fn check_report_corner(report: &Value, label: &str, corner: &str) -> Result<(), DriveError> {
    let found = report
        .get("corner")
        .and_then(Value::as_str)
        .ok_or_else(|| garbled(label, "no corner".into()))?;
    if found != corner {
        return Err(DriveError::ReportCorner {
            path: label.into(),
            found: found.into(),
            wanted: corner.into(),
        });
    }
    Ok(())
}

// exactly one entry per arc edge
fn find_edge<'a>(report: &'a Value, label: &str, target: &Target) -> Result<&'a Value, DriveError> {
    let cells = report
        .get("cells")
        .and_then(Value::as_array)
        .ok_or_else(|| garbled(label, "no cells list".into()))?;
    let matches = matching_edges(cells, label, target)?;
    match matches.as_slice() {
        [] => Err(DriveError::EdgeMissing {
            path: label.into(),
            cell: target.cell.clone(),
            arc: target.arc.clone(),
            edge: target.edge.clone(),
        }),
        [edge] => Ok(*edge),
        _ => Err(garbled(
            label,
            format!(
                "{} {} {} stands {} times",
                target.cell,
                target.arc,
                target.edge,
                matches.len()
            ),
        )),
    }
}

fn matching_edges<'a>(
    cells: &'a [Value],
    label: &str,
    target: &Target,
) -> Result<Vec<&'a Value>, DriveError> {
    let mut matches = Vec::new();
    for cell in cells {
        if cell.get("cell").and_then(Value::as_str) != Some(target.cell.as_str()) {
            continue;
        }
        let edges = cell
            .get("edges")
            .and_then(Value::as_array)
            .ok_or_else(|| garbled(label, format!("{} has no edges list", target.cell)))?;
        for edge in edges {
            let field = |name: &str| edge.get(name).and_then(Value::as_str);
            if field("arc") == Some(target.arc.as_str())
                && field("output") == Some(target.output.as_str())
                && field("edge") == Some(target.edge.as_str())
            {
                matches.push(edge);
            }
        }
    }
    Ok(matches)
}

fn stage_r0(edge: &Value, label: &str, target: &Target) -> Result<f64, DriveError> {
    let stage = match edge.get("stage") {
        None | Some(Value::Null) => {
            return Err(DriveError::NoStage {
                path: label.into(),
                cell: target.cell.clone(),
                arc: target.arc.clone(),
                edge: target.edge.clone(),
            })
        }
        Some(stage) => stage,
    };
    let r0 = stage.get("r0").and_then(Value::as_f64).ok_or_else(|| {
        garbled(
            label,
            format!(
                "stage of {} {} {} has no numeric r0",
                target.cell, target.arc, target.edge
            ),
        )
    })?;
    if !(r0.is_finite() && r0 > 0.0) {
        return Err(garbled(
            label,
            format!(
                "r0 of {} {} {} is {r0}",
                target.cell, target.arc, target.edge
            ),
        ));
    }
    Ok(r0)
}

// COMPARISON
#[derive(Clone, Debug, PartialEq)]
pub struct CornerDrive {
    pub corner: Corner,
    pub r0: f64,
    pub currents: Currents,
}

impl CornerDrive {
    pub fn resistance(&self) -> f64 {
        self.corner.vdd / self.currents.rail
    }

    pub fn half_resistance(&self) -> f64 {
        self.corner.vdd / self.currents.half
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub r0_ratio: f64,
    pub dc_ratio: f64,
    pub half_ratio: f64,
}

pub fn agreement(r0_ratio: f64, dc_ratio: f64) -> f64 {
    r0_ratio / dc_ratio
}

pub fn within(r0_ratio: f64, dc_ratio: f64, bound: f64) -> bool {
    let factor = agreement(r0_ratio, dc_ratio);
    factor.is_finite() && factor <= bound && factor >= 1.0 / bound
}

// second corner over first
pub fn compare(
    first: &CornerDrive,
    second: &CornerDrive,
    bound: f64,
) -> Result<Comparison, DriveError> {
    let comparison = Comparison {
        r0_ratio: second.r0 / first.r0,
        dc_ratio: second.resistance() / first.resistance(),
        half_ratio: second.half_resistance() / first.half_resistance(),
    };
    if !within(comparison.r0_ratio, comparison.dc_ratio, bound) {
        return Err(DriveError::RatiosApart {
            r0_ratio: comparison.r0_ratio,
            dc_ratio: comparison.dc_ratio,
            bound,
        });
    }
    Ok(comparison)
}

pub fn table(target: &Target, corners: &[CornerDrive], comparison: &Comparison) -> String {
    let mut lines = vec![
        format!("{} {} {}, output {} forced to the opposite rail", target.cell, target.arc, target.edge, target.output),
        "| Corner | VDD (V) | Temp (C) | I at the rail (uA) | I at half VDD (uA) | VDD/I (ohm) | Fitted R0 (ohm) |".to_string(),
        "| --- | --- | --- | --- | --- | --- | --- |".to_string(),
    ];
    for drive in corners {
        lines.push(format!(
            "| {} | {} | {} | {:.2} | {:.2} | {:.0} | {:.0} |",
            drive.corner.name,
            drive.corner.vdd,
            drive.corner.temp,
            drive.currents.rail * 1e6,
            drive.currents.half * 1e6,
            drive.resistance(),
            drive.r0
        ));
    }
    lines.push(format!(
        "R0 ratio {:.4}, VDD/I ratio {:.4} (at half VDD {:.4}), factor {:.4} within {RATIO_BOUND}",
        comparison.r0_ratio,
        comparison.dc_ratio,
        comparison.half_ratio,
        agreement(comparison.r0_ratio, comparison.dc_ratio)
    ));
    lines.join("\n")
}

// RUN
pub struct Request {
    pub root: std::path::PathBuf,
    pub build: std::path::PathBuf,
    pub reports: std::path::PathBuf,
    pub cell_table: std::path::PathBuf,
    pub kit: String,
    pub target: Target,
    pub corners: Vec<Corner>,
}

pub fn corners(corners: &[Corner]) -> Result<(&Corner, &Corner), DriveError> {
    match corners {
        [first, second] if first.name == second.name => {
            Err(DriveError::SameCorner(first.name.clone()))
        }
        [first, second] => Ok((first, second)),
        _ => Err(DriveError::CornerCount(corners.len())),
    }
}

// Reports are read before any run so that a missing arc edge costs no simulation.
pub fn run(request: &Request) -> anyhow::Result<(Vec<CornerDrive>, Comparison)> {
    let (first, second) = corners(&request.corners)?;
    let table = crate::cell::CellTable::load(&request.root.join(&request.cell_table))?;
    let cell = table.get(&request.target.cell)?;
    let held = hold(cell, &request.target)?;
    let r0 = report_r0s(request, [first, second])?;

    // decks for both corners
    let kit = crate::kit::Kit::from_env(&request.kit)?;
    let decks = corner_decks(request, &kit, cell, &held, [first, second])?;

    // one ngspice run per corner
    let mut drives = Vec::new();
    for ((corner, r0), text) in [first, second].into_iter().zip(r0).zip(decks) {
        let currents = run_corner(request, &kit, corner, &text, &held)?;
        drives.push(CornerDrive {
            corner: corner.clone(),
            r0,
            currents,
        });
    }
    compare_drives(drives)
}

fn report_r0s(request: &Request, corners: [&Corner; 2]) -> Result<Vec<f64>, DriveError> {
    let mut r0 = Vec::new();
    for corner in corners {
        r0.push(report_r0(
            &request.reports.join(format!("{}.json", corner.name)),
            &corner.name,
            &request.target,
        )?);
    }
    Ok(r0)
}

fn corner_decks(
    request: &Request,
    kit: &crate::kit::Kit,
    cell: &CellDef,
    held: &Hold,
    corners: [&Corner; 2],
) -> anyhow::Result<Vec<String>> {
    let netlist = crate::kit::read_netlist(&request.build, &request.target.cell)?;
    crate::kit::check_ports(
        cell,
        &netlist,
        &crate::kit::netlist_path(&request.build, &cell.name),
        &request.cell_table,
    )?;
    let template = Template::load(&request.root, TEMPLATE)?;
    let models = kit.model_digest()?;
    let ngspice = crate::ngspice::version()?;

    let mut decks = Vec::new();
    for corner in corners {
        kit.check_models(corner)?;
        let inputs = DeckInputs {
            cell,
            netlist: &netlist,
            corner,
            target: &request.target,
            hold: held,
            models: &models,
            ngspice: &ngspice,
        };
        decks.push(checked_deck(&template, &inputs)?);
    }
    Ok(decks)
}

fn run_corner(
    request: &Request,
    kit: &crate::kit::Kit,
    corner: &Corner,
    text: &str,
    held: &Hold,
) -> anyhow::Result<Currents> {
    let folder = request
        .build
        .join("run")
        .join(format!("drive_{}", corner.name));
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    std::fs::copy(kit.spiceinit(), folder.join(".spiceinit")).with_context(|| {
        format!(
            "copying {} into {}",
            kit.spiceinit().display(),
            folder.display()
        )
    })?;

    let key = format!("drive_{}_{}", request.target.cell, corner.name);
    let measured =
        crate::ngspice::run(&folder, text, &key).map_err(|error| DriveError::NoMeasure {
            corner: corner.name.clone(),
            reason: format!("{error:#}"),
        })?;
    Ok(measured_currents(&corner.name, measured.measures, held)?)
}

// both corners shown on a miss
fn compare_drives(drives: Vec<CornerDrive>) -> anyhow::Result<(Vec<CornerDrive>, Comparison)> {
    match compare(&drives[0], &drives[1], RATIO_BOUND) {
        Ok(comparison) => Ok((drives, comparison)),
        Err(error) => {
            for drive in &drives {
                eprintln!(
                    "{}: R0 {:.0} ohm, VDD/I {:.0} ohm, I {:e} A",
                    drive.corner.name,
                    drive.r0,
                    drive.resistance(),
                    drive.currents.rail
                );
            }
            Err(error.into())
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn test_inputs<'a>(
        cell: &'a CellDef,
        netlist: &'a Netlist,
        corner: &'a Corner,
        target: &'a Target,
        hold: &'a Hold,
    ) -> DeckInputs<'a> {
        DeckInputs {
            cell,
            netlist,
            corner,
            target,
            hold,
            models: "m",
            ngspice: "ngspice-45",
        }
    }
    use crate::kit::kit_corner;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/drive")
            .join(name)
    }

    fn q_fall() -> Target {
        target("sg13g2_dfrbp_1", "CLK->Q", "fall").unwrap()
    }

    fn low() -> Hold {
        Hold {
            clear: "RESET_B".into(),
            clear_on: false,
            output_low: true,
        }
    }

    fn drive(corner: &str, r0: f64, rail: f64) -> CornerDrive {
        CornerDrive {
            corner: kit_corner(corner).unwrap(),
            r0,
            currents: Currents {
                rail,
                half: 0.9 * rail,
            },
        }
    }

    fn table_cell(name: &str) -> CellDef {
        let table = crate::cell::CellTable::load(
            &Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml"),
        )
        .unwrap();
        table.get(name).unwrap().clone()
    }

    // BOUND
    // The VDD/I ratio here is exactly 2, so R0 ratios of 2 * bound and 2 / bound sit on the bound.
    #[test]
    fn bound_just_past_in_both_directions() {
        let tt = drive("tt", 3000.0, 300e-6);
        let ss_current = 1.08 / (2.0 * 1.2 / 300e-6);
        for (factor, passes) in [
            (RATIO_BOUND * 0.999, true),
            (RATIO_BOUND * 1.001, false),
            (1.0 / (RATIO_BOUND * 0.999), true),
            (1.0 / (RATIO_BOUND * 1.001), false),
        ] {
            let ss = drive("ss", 3000.0 * 2.0 * factor, ss_current);
            let result = compare(&tt, &ss, RATIO_BOUND);
            assert_eq!(result.is_ok(), passes, "factor {factor}: {result:?}");
            if !passes {
                assert!(matches!(result, Err(DriveError::RatiosApart { .. })));
            }
        }
    }

    #[test]
    fn factor_of_two_fails_either_way_with_the_loosest_bound() {
        let loosest = 2f64.sqrt();
        assert!(!within(2.0 * 1.5, 1.5, loosest));
        assert!(!within(1.5 / 2.0, 1.5, loosest));
        assert!(within(1.5, 1.5, RATIO_BOUND));
        assert!(!within(f64::NAN, 1.5, RATIO_BOUND));
    }

    #[test]
    fn corner_order_gives_the_same_verdict() {
        let tt = drive("tt", 3166.0, 290e-6);
        let good = drive("ss", 5293.0, 156e-6);
        let bad = drive("ss", 5293.0 * 1.2, 156e-6);
        for (other, passes) in [(&good, true), (&bad, false)] {
            let forward = compare(&tt, other, RATIO_BOUND);
            let backward = compare(other, &tt, RATIO_BOUND);
            assert_eq!(forward.is_ok(), passes);
            assert_eq!(backward.is_ok(), passes);
            if let (Ok(forward), Ok(backward)) = (forward, backward) {
                assert!((forward.r0_ratio * backward.r0_ratio - 1.0).abs() < 1e-12);
                assert!((forward.dc_ratio * backward.dc_ratio - 1.0).abs() < 1e-12);
            }
        }
    }

    // REPORTS
    #[test]
    fn r0_is_read_from_the_report() {
        let r0 = report_r0(&case("tt.json"), "tt", &q_fall()).unwrap();
        assert_eq!(r0, 3165.840036540025);
        let rise = target("sg13g2_dfrbp_1", "CLK->Q", "rise").unwrap();
        assert_eq!(
            report_r0(&case("tt.json"), "tt", &rise).unwrap(),
            3974.581910670198
        );
    }

    #[test]
    fn missing_arc_edge_fails() {
        let error = report_r0(&case("tt_no_q_fall.json"), "tt", &q_fall()).unwrap_err();
        assert!(matches!(error, DriveError::EdgeMissing { .. }), "{error}");
        let other = target("sg13g2_dfrbp_2", "CLK->Q", "fall").unwrap();
        assert!(matches!(
            report_r0(&case("tt.json"), "tt", &other),
            Err(DriveError::EdgeMissing { .. })
        ));
    }

    #[test]
    fn edge_without_stage_fails() {
        let error = report_r0(&case("tt_no_stage.json"), "tt", &q_fall()).unwrap_err();
        assert!(matches!(error, DriveError::NoStage { .. }), "{error}");
    }

    #[test]
    fn garbled_or_missing_report_fails() {
        let error = report_r0(&case("garbled.json"), "tt", &q_fall()).unwrap_err();
        assert!(matches!(error, DriveError::ReportGarbled { .. }), "{error}");
        let error = report_r0(&case("tt_text_r0.json"), "tt", &q_fall()).unwrap_err();
        assert!(matches!(error, DriveError::ReportGarbled { .. }), "{error}");
        let error = report_r0(&case("nonexistent.json"), "tt", &q_fall()).unwrap_err();
        assert!(matches!(error, DriveError::ReportMissing { .. }), "{error}");
        for text in [
            "",
            "[]",
            "{\"corner\": \"tt\"}",
            "{\"corner\": \"tt\", \"cells\": [{\"cell\": \"sg13g2_dfrbp_1\"}]}",
        ] {
            assert!(
                matches!(
                    parse_r0(text, "inline", "tt", &q_fall()),
                    Err(DriveError::ReportGarbled { .. })
                ),
                "{text}"
            );
        }
    }

    #[test]
    fn arc_edge_listed_twice_fails() {
        let edge = r#"{"arc": "CLK->Q", "output": "Q", "edge": "fall", "stage": {"r0": 3000.0}}"#;
        let once = format!(
            r#"{{"corner": "tt", "cells": [{{"cell": "sg13g2_dfrbp_1", "edges": [{edge}]}}]}}"#
        );
        assert_eq!(parse_r0(&once, "inline", "tt", &q_fall()).unwrap(), 3000.0);
        let twice = format!(
            r#"{{"corner": "tt", "cells": [{{"cell": "sg13g2_dfrbp_1", "edges": [{edge}, {edge}]}}]}}"#
        );
        let error = parse_r0(&twice, "inline", "tt", &q_fall()).unwrap_err();
        assert!(
            matches!(&error, DriveError::ReportGarbled { reason, .. } if reason.contains("stands 2 times")),
            "{error}"
        );
    }

    #[test]
    fn report_of_another_corner_fails() {
        let error = report_r0(&case("tt.json"), "ss", &q_fall()).unwrap_err();
        assert!(matches!(error, DriveError::ReportCorner { .. }), "{error}");
    }

    // NGSPICE OUTPUT
    const DECK: &str = ".control\ndc vforce 0 1.2 0.06\nmeas dc drive_rail find i(vforce) at=1.2\nmeas dc drive_half find i(vforce) at=0.600000\n.endc\n";

    #[test]
    fn currents_are_read_and_negated() {
        let output = std::fs::read_to_string(case("ngspice_tt.txt")).unwrap();
        let currents = currents("tt", DECK, &output, &low()).unwrap();
        assert_eq!(currents.rail, 2.899728e-04);
        assert_eq!(currents.half, 2.532684e-04);
    }

    #[test]
    fn output_without_the_measure_fails() {
        let output = std::fs::read_to_string(case("ngspice_no_measure.txt")).unwrap();
        let error = currents("tt", DECK, &output, &low()).unwrap_err();
        assert!(
            matches!(&error, DriveError::NoMeasure { reason, .. } if reason.contains(RAIL_MEASURE)),
            "{error}"
        );
        let output = std::fs::read_to_string(case("ngspice_out_of_interval.txt")).unwrap();
        let error = currents("tt", DECK, &output, &low()).unwrap_err();
        assert!(
            matches!(&error, DriveError::NoMeasure { reason, .. } if reason.contains("out of interval")),
            "{error}"
        );
        let deck_without =
            ".control\ndc vforce 0 1.2 0.06\nmeas dc drive_half find i(vforce) at=0.6\n.endc\n";
        let error = currents("tt", deck_without, "drive_half = -2.5e-04\n", &low()).unwrap_err();
        assert!(matches!(error, DriveError::NoMeasure { .. }), "{error}");
    }

    #[test]
    fn current_against_the_held_stage_fails() {
        let output = "drive_rail = 2.9e-04\ndrive_half = 2.5e-04\n";
        let error = currents("tt", DECK, output, &low()).unwrap_err();
        assert!(
            matches!(error, DriveError::CurrentDirection { .. }),
            "{error}"
        );
        let high = Hold {
            output_low: false,
            ..low()
        };
        assert!(currents("tt", DECK, output, &high).is_ok());
        assert!(matches!(
            currents(
                "tt",
                DECK,
                "drive_rail = 0\ndrive_half = -2.5e-04\n",
                &low()
            ),
            Err(DriveError::CurrentDirection { .. })
        ));
    }

    // HELD STATE AND DECK
    #[test]
    fn clear_holds_q_low_and_q_n_high() {
        let cell = table_cell("sg13g2_dfrbp_1");
        assert_eq!(hold(&cell, &q_fall()).unwrap(), low());
        let q_n = target("sg13g2_dfrbp_1", "CLK->Q_N", "rise").unwrap();
        assert!(!hold(&cell, &q_n).unwrap().output_low);
        let q_rise = target("sg13g2_dfrbp_1", "CLK->Q", "rise").unwrap();
        assert!(matches!(
            hold(&cell, &q_rise),
            Err(DriveError::NotDriven { .. })
        ));
        let q_n_fall = target("sg13g2_dfrbp_1", "CLK->Q_N", "fall").unwrap();
        assert!(matches!(
            hold(&cell, &q_n_fall),
            Err(DriveError::NotDriven { .. })
        ));
        let wrong = target("sg13g2_dfrbp_1", "CLK->Z", "fall").unwrap();
        assert!(matches!(
            hold(&cell, &wrong),
            Err(DriveError::NoOutput { .. })
        ));
    }

    #[test]
    fn cell_without_clear_fails() {
        let cell = table_cell("sg13g2_dlhq_1");
        let edge = target("sg13g2_dlhq_1", "GATE->Q", "fall").unwrap();
        assert!(matches!(
            hold(&cell, &edge),
            Err(DriveError::NoClear { .. })
        ));
    }

    #[test]
    fn two_different_corners_are_needed() {
        let tt = kit_corner("tt").unwrap();
        let ss = kit_corner("ss").unwrap();
        assert!(corners(&[tt.clone(), ss.clone()]).is_ok());
        assert_eq!(
            corners(&[tt.clone(), tt.clone()]),
            Err(DriveError::SameCorner("tt".into()))
        );
        assert_eq!(corners(&[tt.clone()]), Err(DriveError::CornerCount(1)));
        assert_eq!(
            corners(&[tt.clone(), ss, tt]),
            Err(DriveError::CornerCount(3))
        );
    }

    #[test]
    fn arc_names_are_checked() {
        assert!(matches!(
            target("c", "CLKQ", "fall"),
            Err(DriveError::ArcName(_))
        ));
        assert!(matches!(
            target("c", "CLK->", "fall"),
            Err(DriveError::ArcName(_))
        ));
        assert!(matches!(
            target("c", "CLK->Q", "up"),
            Err(DriveError::EdgeName(_))
        ));
        assert_eq!(q_fall().output, "Q");
    }

    #[test]
    fn deck_holds_clear_and_forces_the_output() {
        let cell = table_cell("sg13g2_dfrbp_1");
        let netlist = crate::kit::extract_subckt(
            ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n",
            "sg13g2_dfrbp_1",
        )
        .unwrap();
        let template = Template::load(Path::new(env!("CARGO_MANIFEST_DIR")), TEMPLATE)
            .unwrap()
            .text;
        let corner = kit_corner("ss").unwrap();
        let edge = q_fall();
        let held = hold(&cell, &edge).unwrap();
        let inputs = test_inputs(&cell, &netlist, &corner, &edge, &held);
        let text = deck(&template, &inputs).unwrap();
        for line in [
            ".lib cornerMOSlv.lib mos_ss",
            ".temp 125",
            "vdd VDD 0 1.08",
            "vreset_b RESET_B 0 0",
            "vclk CLK 0 0",
            "vd D 0 0",
            "vforce Q 0 0",
            "xdut Q open_dut_q_n CLK D RESET_B VDD VSS sg13g2_dfrbp_1",
            "dc vforce 0 1.08 0.054000",
            "meas dc drive_rail find i(vforce) at=1.08",
            "meas dc drive_half find i(vforce) at=0.540000",
        ] {
            assert!(text.lines().any(|l| l == line), "{line} in\n{text}");
        }
        let q_n = target("sg13g2_dfrbp_1", "CLK->Q_N", "rise").unwrap();
        let held = hold(&cell, &q_n).unwrap();
        let inputs = DeckInputs {
            target: &q_n,
            hold: &held,
            ..inputs
        };
        let text = deck(&template, &inputs).unwrap();
        assert!(
            text.contains("meas dc drive_rail find i(vforce) at=0\n"),
            "{text}"
        );
        assert!(text.contains("xdut open_dut_q Q_N CLK"), "{text}");
    }

    #[test]
    fn template_without_a_current_is_refused() {
        let cell = table_cell("sg13g2_dfrbp_1");
        let netlist = crate::kit::extract_subckt(
            ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n",
            "sg13g2_dfrbp_1",
        )
        .unwrap();
        let mut template = Template::load(Path::new(env!("CARGO_MANIFEST_DIR")), TEMPLATE).unwrap();
        let corner = kit_corner("tt").unwrap();
        let edge = q_fall();
        let held = hold(&cell, &edge).unwrap();
        let inputs = test_inputs(&cell, &netlist, &corner, &edge, &held);
        checked_deck(&template, &inputs).unwrap();
        let full = template.text.clone();
        for (measure, placeholder) in [
            (HALF_MEASURE, "{half_measure}"),
            (RAIL_MEASURE, "{rail_measure}"),
        ] {
            template.text = full
                .lines()
                .filter(|line| !line.contains(placeholder))
                .map(|line| format!("{line}\n"))
                .collect();
            let error = format!("{:#}", checked_deck(&template, &inputs).unwrap_err());
            assert!(
                error.contains(measure) && error.contains("drive.sp"),
                "{error}"
            );
        }
        template.text = full.replace("quit", "* {nosuch}\nquit");
        let error = format!("{:#}", checked_deck(&template, &inputs).unwrap_err());
        assert!(
            error.contains("{nosuch}") && error.contains("drive.sp"),
            "{error}"
        );
    }
}
