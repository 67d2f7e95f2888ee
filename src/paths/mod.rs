pub mod logs;
pub mod lookup;
pub mod pins;
pub mod sdc;
pub mod sta_output;

use std::collections::BTreeMap;
use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use crate::liberty::{self, KitLibrary};
use crate::table::Table;

use self::pins::LibraryPins;
use self::sdc::Constraints;
use self::sta_output::{ArcReport, NetPin, PathPoint, StaOutput};

pub const ARRIVAL_TOLERANCE: f64 = 0.5e-12;

// OpenSTA prints six decimals of the library unit, so a slew or load read
// back from its report agrees with ours to within one unit of the last digit.
const PRINTED_RESOLUTION: f64 = 1e-6;

#[derive(Clone, Debug)]
pub struct Options {
    pub liberty: PathBuf,
    pub design: String,
    pub out: PathBuf,
    pub cases: PathBuf,
    pub synth_script: PathBuf,
    pub sta_script: PathBuf,
    pub yosys: String,
    pub sta: String,
    pub listed: Vec<String>, // cells listed as left out of this library
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cases {
    pub design: PathBuf,
    pub designs: BTreeMap<String, DesignCase>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DesignCase {
    pub top: String,
    pub sdc: PathBuf,
    pub observed_net: String,
    pub observed_cell: String, // the register that drives observed_net
    pub observed_pin: String,
    pub clock_pin: String,
    pub cells: BTreeMap<String, usize>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub register: String,
    pub cell: String,
    pub arc: String,
    pub rising: bool,
    pub slew: f64,
    pub load: f64,
    pub sta_arrival: f64,
    pub lookup: f64,
    pub outside: bool,
}

impl Comparison {
    pub fn difference(&self) -> f64 {
        self.sta_arrival - self.lookup
    }
}

#[derive(Clone, Debug)]
pub struct Outcome {
    pub dir: PathBuf,
    pub cells: BTreeMap<String, usize>,
    pub comparisons: Vec<Comparison>,
    pub left_out: Vec<String>,
}

pub fn read_cases(path: &Path) -> Result<Cases> {
    let text = fs::read_to_string(path)
        .with_context(|| format!("cannot read cases file {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("cases file {} does not parse", path.display()))
}

pub fn run(options: &Options) -> Result<Outcome> {
    let cases = read_cases(&options.cases)?;
    let case = design_case(&cases, options)?;

    // A listed cell that the library lacks leaves the design unmapped as a listed miss.
    let library_pins = pins::read(&options.liberty)?;
    let missing = missing_cells(case, &library_pins, options)?;
    if !missing.is_empty() {
        return Ok(Outcome {
            dir: options.out.clone(),
            cells: BTreeMap::new(),
            comparisons: Vec::new(),
            left_out: missing,
        });
    }

    // compared arc and units
    check_compared_arc(case, &library_pins, options)?;
    let kit = liberty::read_kit(&options.liberty)?;
    let units = library_units(&kit, options)?;

    // constraints
    let constraints = sdc::read(&case.sdc)?;
    let clock_slew = constraints.clock_transition()? * units.time;

    // output folder, stale results removed
    let stem = options
        .liberty
        .file_stem()
        .ok_or_else(|| anyhow!("library path {} names no file", options.liberty.display()))?;
    let dir = options.out.join(stem).join(&options.design);
    fs::create_dir_all(&dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let netlist = dir.join("mapped.v");
    let stat = dir.join("stat.json");
    for stale in [&netlist, &stat] {
        if stale.exists() {
            fs::remove_file(stale).with_context(|| format!("cannot remove {}", stale.display()))?;
        }
    }

    // map and time
    let cells = map_design(options, &cases, case, &library_pins, &dir)?;
    let output = time_design(options, case, &dir)?;

    // one register against the table
    let comparisons = compare(
        &output,
        &kit,
        &library_pins,
        &constraints,
        case,
        units,
        clock_slew,
    )?;
    Ok(Outcome {
        dir,
        cells,
        comparisons,
        left_out: Vec::new(),
    })
}

fn design_case<'a>(cases: &'a Cases, options: &Options) -> Result<&'a DesignCase> {
    let case = cases.designs.get(&options.design).ok_or_else(|| {
        let known: Vec<&str> = cases.designs.keys().map(String::as_str).collect();
        anyhow!(
            "no design {} in {}; it holds {}",
            options.design,
            options.cases.display(),
            known.join(", ")
        )
    })?;
    if !case.cells.contains_key(&case.observed_cell) {
        bail!(
            "design {} in {} compares {}, which is not among its cells",
            options.design,
            options.cases.display(),
            case.observed_cell
        );
    }
    Ok(case)
}

fn missing_cells(
    case: &DesignCase,
    library_pins: &LibraryPins,
    options: &Options,
) -> Result<Vec<String>> {
    let missing: Vec<String> = case
        .cells
        .keys()
        .filter(|cell| !library_pins.cells.contains_key(*cell))
        .cloned()
        .collect();
    for cell in &missing {
        if !options.listed.contains(cell) {
            bail!(
                "library {} holds no {cell}, which design {} needs",
                options.liberty.display(),
                options.design
            );
        }
    }
    Ok(missing)
}

// Refuse a library without the compared arc, because OpenSTA would only warn of an
// unconstrained endpoint.
fn check_compared_arc(
    case: &DesignCase,
    library_pins: &LibraryPins,
    options: &Options,
) -> Result<()> {
    let arc = (case.clock_pin.clone(), case.observed_pin.clone());
    if !library_pins
        .cells
        .get(&case.observed_cell)
        .is_some_and(|cell| cell.edge_arcs.contains(&arc))
    {
        bail!(
            "library {} lacks the edge arc {} to {} of {}, which design {} compares",
            options.liberty.display(),
            case.clock_pin,
            case.observed_pin,
            case.observed_cell,
            options.design
        );
    }
    Ok(())
}

fn library_units(kit: &KitLibrary, options: &Options) -> Result<Units> {
    let header = kit.header()?;
    if header.slew_derate_from_library != 1.0 {
        bail!(
            "library {} sets slew_derate_from_library {}, the lookup assumes 1",
            options.liberty.display(),
            header.slew_derate_from_library
        );
    }
    Ok(Units {
        time: header.time_scale()?,
        cap: header.cap_scale()?,
    })
}

// MAPPING
fn map_design(
    options: &Options,
    cases: &Cases,
    case: &DesignCase,
    library_pins: &LibraryPins,
    dir: &Path,
) -> Result<BTreeMap<String, usize>> {
    let combinational = if library_pins.has_combinational_cell() {
        "1"
    } else {
        "0"
    };
    let stat = dir.join("stat.json");
    let yosys_log = dir.join("yosys.log");
    let mut yosys = Command::new(&options.yosys);
    yosys
        .arg("-c")
        .arg(&options.synth_script)
        .env("TMPDIR", "/tmp")
        .env("BUSARC_LIBERTY", &options.liberty)
        .env("BUSARC_DESIGN", &cases.design)
        .env("BUSARC_TOP", &case.top)
        .env("BUSARC_COMBINATIONAL", combinational)
        .env("BUSARC_STAT", &stat)
        .env("BUSARC_NETLIST", dir.join("mapped.v"));
    let text = run_tool("yosys", yosys, &yosys_log)?;
    logs::check("yosys", &yosys_log.display().to_string(), &text)?;

    // mapped cell counts
    let cells = read_cell_counts(&stat)?;
    check_counts(&case.cells, &cells)
        .with_context(|| format!("design {} on {}", options.design, options.liberty.display()))?;
    Ok(cells)
}

// TIMING
fn time_design(options: &Options, case: &DesignCase, dir: &Path) -> Result<StaOutput> {
    let sta_log = dir.join("sta.log");
    let mut sta = Command::new(&options.sta);
    sta.args(["-no_init", "-no_splash", "-exit"])
        .arg(&options.sta_script)
        .env("BUSARC_LIBERTY", &options.liberty)
        .env("BUSARC_NETLIST", dir.join("mapped.v"))
        .env("BUSARC_TOP", &case.top)
        .env("BUSARC_SDC", &case.sdc)
        .env("BUSARC_OBSERVED_NET", &case.observed_net)
        .env("BUSARC_CLOCK_PIN", &case.clock_pin);
    let text = run_tool("sta", sta, &sta_log)?;
    logs::check("sta", &sta_log.display().to_string(), &text)?;
    sta_output::parse(&text).with_context(|| format!("OpenSTA output in {}", sta_log.display()))
}

#[derive(Clone, Copy, Debug)]
pub struct Units {
    pub time: f64,
    pub cap: f64,
}

fn run_tool(name: &str, mut command: Command, log: &Path) -> Result<String> {
    let output = match command.output() {
        Ok(output) => output,
        Err(error) if error.kind() == ErrorKind::NotFound => {
            bail!(
                "{name} is missing: {:?} is not on PATH",
                command.get_program()
            )
        }
        Err(error) => return Err(error).with_context(|| format!("cannot start {name}")),
    };
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    fs::write(log, &text).with_context(|| format!("cannot write {}", log.display()))?;
    if !output.status.success() {
        let first = logs::alarms(&text)
            .first()
            .map(|(_, line)| line.to_string())
            .unwrap_or_default();
        bail!(
            "{name} failed ({}), log {}: {first}",
            output.status,
            log.display()
        );
    }
    Ok(text)
}

pub fn read_cell_counts(path: &Path) -> Result<BTreeMap<String, usize>> {
    let text = fs::read_to_string(path)
        .with_context(|| format!("cannot read Yosys statistics {}", path.display()))?;
    let json: serde_json::Value = serde_json::from_str(&text)
        .with_context(|| format!("Yosys statistics {} do not parse", path.display()))?;
    let counts = json
        .pointer("/design/num_cells_by_type")
        .and_then(|counts| counts.as_object())
        .ok_or_else(|| {
            anyhow!(
                "Yosys statistics {} hold no design cell counts",
                path.display()
            )
        })?;
    counts
        .iter()
        .map(|(cell, count)| {
            let count = count.as_u64().ok_or_else(|| {
                anyhow!(
                    "Yosys statistics {}: count of {cell} is {count}",
                    path.display()
                )
            })?;
            Ok((cell.clone(), count as usize))
        })
        .collect()
}

pub fn check_counts(
    expected: &BTreeMap<String, usize>,
    mapped: &BTreeMap<String, usize>,
) -> Result<()> {
    let mut misses = Vec::new();
    for cell in expected
        .keys()
        .chain(mapped.keys().filter(|cell| !expected.contains_key(*cell)))
    {
        let want = expected.get(cell).copied().unwrap_or(0);
        let got = mapped.get(cell).copied().unwrap_or(0);
        if want != got {
            misses.push(format!("{cell} mapped {got}, expected {want}"));
        }
    }
    if !misses.is_empty() {
        bail!("mapped cell counts differ: {}", misses.join("; "));
    }
    Ok(())
}

// LOAD AND LOOKUP

pub fn observed_load(
    output: &StaOutput,
    library_pins: &LibraryPins,
    constraints: &Constraints,
    rising: bool,
) -> Result<f64> {
    // input pins
    let mut load = 0.0;
    for pin in &output.pins {
        match pin.direction.as_str() {
            "output" => {}
            "input" => {
                load += library_pins
                    .pin(&pin.cell, &pin.library_pin)?
                    .for_max_path(rising)
            }
            other => bail!(
                "pin {} on net {} is {other}, the load sum takes inputs only",
                pin.name,
                output.net
            ),
        }
    }

    // output ports
    for port in &output.ports {
        match port.direction.as_str() {
            "output" => load += constraints.port_load(&port.name),
            other => bail!(
                "port {} on net {} is {other}, the load sum takes outputs only",
                port.name,
                output.net
            ),
        }
    }
    Ok(load)
}

fn compare(
    output: &StaOutput,
    kit: &KitLibrary,
    library_pins: &LibraryPins,
    constraints: &Constraints,
    case: &DesignCase,
    units: Units,
    clock_slew: f64,
) -> Result<Vec<Comparison>> {
    // driver and its clock arc
    let (driver, register) = observed_driver(output, case)?;
    let clock_pin = format!("{register}/{}", case.clock_pin);
    let (timing_type, tables) = clock_arc(kit, &driver.cell, &driver.library_pin, &case.clock_pin)?;
    let clock_rising = match timing_type.as_str() {
        "rising_edge" => true,
        "falling_edge" => false,
        other => bail!(
            "{} {} to {} is {other}",
            driver.cell,
            case.clock_pin,
            driver.library_pin
        ),
    };

    // both output edges
    let mut comparisons = Vec::new();
    for rising in [true, false] {
        let (clock, out) = edge_points(output, rising, &clock_pin, driver)?;
        if clock.rising != clock_rising {
            bail!(
                "OpenSTA launches {} on the other clock edge than the {timing_type} table",
                driver.name
            );
        }
        if out.rising != rising {
            bail!(
                "the {} path report of OpenSTA shows {} on the other edge",
                if rising { "rise" } else { "fall" },
                driver.name
            );
        }

        // slew and load as printed
        check_clock_slew(clock, clock_slew, units, &clock_pin)?;
        let load = observed_load(output, library_pins, constraints, rising)? * units.cap;
        check_printed_load(out, load, units, &driver.name)?;

        // table lookup
        let table = edge_table(&tables, rising, driver, case)?;
        let found = lookup::bilinear(table, clock_slew, load)?;
        comparisons.push(Comparison {
            register: register.to_string(),
            cell: driver.cell.clone(),
            arc: format!("{} to {}", case.clock_pin, driver.library_pin),
            rising,
            slew: clock_slew,
            load,
            sta_arrival: (out.time - clock.time) * units.time,
            lookup: found.value,
            outside: found.outside,
        });
    }

    // arrival within the limit
    for comparison in &comparisons {
        check_arrival(comparison)?;
    }
    Ok(comparisons)
}

// Single driver and its register
fn observed_driver<'a>(output: &'a StaOutput, case: &DesignCase) -> Result<(&'a NetPin, &'a str)> {
    let drivers: Vec<_> = output
        .pins
        .iter()
        .filter(|pin| pin.direction == "output")
        .collect();
    let [driver] = drivers.as_slice() else {
        bail!(
            "net {} has {} driver pins, the comparison needs one",
            output.net,
            drivers.len()
        );
    };
    if driver.cell != case.observed_cell || driver.library_pin != case.observed_pin {
        bail!(
            "net {} is driven by {} {}, the case compares {} {}",
            output.net,
            driver.cell,
            driver.library_pin,
            case.observed_cell,
            case.observed_pin
        );
    }
    let register = driver
        .name
        .strip_suffix(&format!("/{}", driver.library_pin))
        .ok_or_else(|| {
            anyhow!(
                "driver pin {} does not end in /{}",
                driver.name,
                driver.library_pin
            )
        })?;
    Ok((driver, register))
}

// Clock and output points of one path report
fn edge_points<'a>(
    output: &'a StaOutput,
    rising: bool,
    clock_pin: &str,
    driver: &NetPin,
) -> Result<(&'a PathPoint, &'a PathPoint)> {
    let edge = if rising { "rise" } else { "fall" };
    let arc: &ArcReport = output
        .arcs
        .iter()
        .find(|arc| arc.rising == rising)
        .ok_or_else(|| anyhow!("OpenSTA printed no {edge} path report"))?;
    let clock = arc.point(clock_pin)?;
    let out = arc.point(&driver.name)?;
    Ok((clock, out))
}

fn check_clock_slew(
    clock: &PathPoint,
    clock_slew: f64,
    units: Units,
    clock_pin: &str,
) -> Result<()> {
    let sta_slew = clock.slew * units.time;
    if (sta_slew - clock_slew).abs() > PRINTED_RESOLUTION * units.time {
        bail!(
            "OpenSTA sees slew {:.6} at {clock_pin}, the SDC sets {:.6}; is the clock propagated?",
            clock.slew,
            clock_slew / units.time
        );
    }
    Ok(())
}

fn check_printed_load(out: &PathPoint, load: f64, units: Units, driver: &str) -> Result<()> {
    let sta_cap = out
        .cap
        .ok_or_else(|| anyhow!("OpenSTA printed no load on {driver}"))?
        * units.cap;
    if (sta_cap - load).abs() > PRINTED_RESOLUTION * units.cap {
        bail!(
            "OpenSTA sees load {:.6} on {driver}, the library pins and set_load sum to {:.6}",
            sta_cap / units.cap,
            load / units.cap
        );
    }
    Ok(())
}

fn edge_table<'a>(
    tables: &'a [(String, Table)],
    rising: bool,
    driver: &NetPin,
    case: &DesignCase,
) -> Result<&'a Table> {
    let kind = if rising { "cell_rise" } else { "cell_fall" };
    tables
        .iter()
        .find(|(name, _)| name == kind)
        .map(|(_, table)| table)
        .ok_or_else(|| {
            anyhow!(
                "{} {} to {} has no {kind} table",
                driver.cell,
                case.clock_pin,
                driver.library_pin
            )
        })
}

fn clock_arc(
    kit: &KitLibrary,
    cell: &str,
    pin: &str,
    clock_pin: &str,
) -> Result<(String, Vec<(String, Table)>)> {
    let found = kit.cell(cell)?;
    let output = found
        .pins
        .iter()
        .find(|candidate| candidate.name == pin)
        .ok_or_else(|| anyhow!("library cell {cell} has no pin {pin}"))?;
    let arcs: Vec<_> = output
        .timing
        .iter()
        .filter(|timing| timing.related_pin == clock_pin && timing.timing_type.ends_with("_edge"))
        .collect();
    match arcs.as_slice() {
        [arc] => Ok((arc.timing_type.clone(), arc.tables.clone())),
        [] => bail!("library cell {cell} has no edge arc from {clock_pin} to {pin}"),
        _ => bail!(
            "library cell {cell} has {} edge arcs from {clock_pin} to {pin}",
            arcs.len()
        ),
    }
}

pub fn check_arrival(comparison: &Comparison) -> Result<()> {
    let difference = comparison.difference();
    if difference.is_nan() || difference.abs() > ARRIVAL_TOLERANCE {
        bail!(
            "{} {} {}: OpenSTA arrives at {:.3} ps, the table gives {:.3} ps, {:+.3} ps apart (limit {:.1} ps)",
            comparison.register,
            comparison.arc,
            if comparison.rising { "rise" } else { "fall" },
            comparison.sta_arrival * 1e12,
            comparison.lookup * 1e12,
            difference * 1e12,
            ARRIVAL_TOLERANCE * 1e12
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::sta_output::NetPort;
    use super::*;

    fn manifest(path: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
    }

    fn counts(pairs: &[(&str, usize)]) -> BTreeMap<String, usize> {
        pairs
            .iter()
            .map(|(cell, count)| (cell.to_string(), *count))
            .collect()
    }

    #[test]
    fn equal_counts_pass() {
        let expected = counts(&[("sg13g2_dfrbp_1", 4), ("sg13g2_dlhq_1", 1)]);
        assert!(check_counts(&expected, &expected.clone()).is_ok());
    }

    #[test]
    fn count_mismatch_fails_both_ways() {
        let expected = counts(&[("sg13g2_dfrbp_1", 4)]);
        for (mapped, message) in [
            (
                counts(&[("sg13g2_dfrbp_1", 3)]),
                "sg13g2_dfrbp_1 mapped 3, expected 4",
            ),
            (
                counts(&[("sg13g2_dfrbp_1", 5)]),
                "sg13g2_dfrbp_1 mapped 5, expected 4",
            ),
            (counts(&[]), "sg13g2_dfrbp_1 mapped 0, expected 4"),
            (
                counts(&[("sg13g2_dfrbp_1", 4), ("$_NOT_", 1)]),
                "$_NOT_ mapped 1, expected 0",
            ),
            (
                counts(&[("sg13g2_dfrbpq_1", 4)]),
                "sg13g2_dfrbp_1 mapped 0, expected 4; sg13g2_dfrbpq_1 mapped 4, expected 0",
            ),
        ] {
            let text = format!("{:#}", check_counts(&expected, &mapped).unwrap_err());
            assert!(text.contains(message), "{text}");
        }
    }

    #[test]
    fn garbled_statistics_fail() {
        let directory =
            std::env::temp_dir().join(format!("busarc-paths-stat-{}", std::process::id()));
        fs::create_dir_all(&directory).unwrap();
        let write = |name: &str, text: &str| {
            let path = directory.join(name);
            fs::write(&path, text).unwrap();
            path
        };

        let good = write(
            "good.json",
            r#"{"design": {"num_cells_by_type": {"sg13g2_dfrbp_1": 4}}}"#,
        );
        assert_eq!(
            read_cell_counts(&good).unwrap(),
            counts(&[("sg13g2_dfrbp_1", 4)])
        );

        for (name, text, expected) in [
            (
                "cut.json",
                r#"{"design": {"num_cells_by_type": {"#,
                "do not parse",
            ),
            (
                "modules.json",
                r#"{"modules": {}}"#,
                "hold no design cell counts",
            ),
            (
                "negative.json",
                r#"{"design": {"num_cells_by_type": {"sg13g2_dfrbp_1": -4}}}"#,
                "count of sg13g2_dfrbp_1 is -4",
            ),
        ] {
            let message = format!("{:#}", read_cell_counts(&write(name, text)).unwrap_err());
            assert!(message.contains(expected), "{name}: {message}");
        }
        let message = format!(
            "{:#}",
            read_cell_counts(&directory.join("absent.json")).unwrap_err()
        );
        assert!(
            message.contains("cannot read Yosys statistics"),
            "{message}"
        );
        fs::remove_dir_all(&directory).unwrap();
    }

    fn comparison(difference: f64) -> Comparison {
        Comparison {
            register: "_4_".into(),
            cell: "sg13g2_dfrbp_1".into(),
            arc: "CLK to Q".into(),
            rising: true,
            slew: 75e-12,
            load: 11.9e-15,
            sta_arrival: 174e-12 + difference,
            lookup: 174e-12,
            outside: false,
        }
    }

    #[test]
    fn arrival_limit_both_signs() {
        for difference in [0.499e-12, -0.499e-12, 0.0] {
            assert!(
                check_arrival(&comparison(difference)).is_ok(),
                "{difference}"
            );
        }
        for difference in [0.501e-12, -0.501e-12, f64::NAN] {
            let message = format!("{:#}", check_arrival(&comparison(difference)).unwrap_err());
            assert!(message.contains("limit 0.5 ps"), "{message}");
        }
    }

    // SMALL LIBRARY AGAINST A REPORT

    // OpenSTA reports 0.174476 ns rising and 0.153333 ns falling on tests/cases/paths_small.lib.
    // The bilinear values from the four table corners are 0.17447578 ns and 0.15333313 ns
    // at 75 ps, 11.9 fF and 12.3 fF.

    struct Small {
        kit: KitLibrary,
        pins: LibraryPins,
        constraints: Constraints,
        case: DesignCase,
    }

    fn small() -> Small {
        let library = manifest("tests/cases/paths_small.lib");
        let sdc = fs::read_to_string(manifest("sta/shift.sdc")).unwrap();
        Small {
            kit: liberty::read_kit(&library).unwrap(),
            pins: pins::read(&library).unwrap(),
            constraints: sdc::parse(&sdc).unwrap(),
            case: DesignCase {
                top: "shift_register".into(),
                sdc: "sta/shift.sdc".into(),
                observed_net: "q[0]".into(),
                observed_cell: "sg13g2_dfrbp_1".into(),
                observed_pin: "Q".into(),
                clock_pin: "CLK".into(),
                cells: counts(&[("sg13g2_dfrbp_1", 4)]),
            },
        }
    }

    fn point(pin: &str, rising: bool, cap: Option<f64>, slew: f64, time: f64) -> PathPoint {
        PathPoint {
            pin: pin.into(),
            cell: "sg13g2_dfrbp_1".into(),
            rising,
            cap,
            slew,
            delay: time,
            time,
        }
    }

    fn report(output_pin: &str, rise: (f64, f64), fall: (f64, f64), clock_slew: f64) -> StaOutput {
        let arc = |rising: bool, (cap, time): (f64, f64)| ArcReport {
            rising,
            points: vec![
                point("_4_/CLK", true, None, clock_slew, 0.0),
                point(&format!("_4_/{output_pin}"), rising, Some(cap), 0.06, time),
            ],
        };
        StaOutput {
            net: "shift.q[0]".into(),
            pins: vec![
                NetPin {
                    name: "_5_/D".into(),
                    direction: "input".into(),
                    cell: "sg13g2_dfrbp_1".into(),
                    library_pin: "D".into(),
                },
                NetPin {
                    name: format!("_4_/{output_pin}"),
                    direction: "output".into(),
                    cell: "sg13g2_dfrbp_1".into(),
                    library_pin: output_pin.into(),
                },
            ],
            ports: vec![NetPort {
                name: "q[0]".into(),
                direction: "output".into(),
            }],
            arcs: vec![arc(true, rise), arc(false, fall)],
        }
    }

    fn run_compare(output: &StaOutput) -> Result<Vec<Comparison>> {
        compare_on(output, "Q")
    }

    fn compare_on(output: &StaOutput, observed_pin: &str) -> Result<Vec<Comparison>> {
        let mut small = small();
        small.case.observed_pin = observed_pin.into();
        let units = Units {
            time: 1e-9,
            cap: 1e-12,
        };
        let slew = small.constraints.clock_transition().unwrap() * units.time;
        compare(
            output,
            &small.kit,
            &small.pins,
            &small.constraints,
            &small.case,
            units,
            slew,
        )
    }

    const RISE: (f64, f64) = (0.0119, 0.174476);
    const FALL: (f64, f64) = (0.0123, 0.153333);

    #[test]
    fn small_library_agrees_with_its_report() {
        let comparisons = run_compare(&report("Q", RISE, FALL, 0.075)).unwrap();
        assert_eq!(comparisons.len(), 2);
        assert!((comparisons[0].lookup - 0.17447578125e-9).abs() < 1e-18);
        assert!((comparisons[1].lookup - 0.153333125e-9).abs() < 1e-18);
        assert!((comparisons[0].load - 11.9e-15).abs() < 1e-21);
        assert!((comparisons[1].load - 12.3e-15).abs() < 1e-21);
        assert!(comparisons.iter().all(|comparison| !comparison.outside));
    }

    #[test]
    fn doubled_arrival_fails() {
        let message = format!(
            "{:#}",
            run_compare(&report("Q", (RISE.0, 2.0 * RISE.1), FALL, 0.075)).unwrap_err()
        );
        assert!(message.contains("_4_ CLK to Q rise"), "{message}");
    }

    #[test]
    fn swapped_edges_fail() {
        let message = format!(
            "{:#}",
            run_compare(&report("Q", (RISE.0, FALL.1), (FALL.0, RISE.1), 0.075)).unwrap_err()
        );
        assert!(message.contains("_4_ CLK to Q rise"), "{message}");
    }

    #[test]
    fn other_output_table_fails() {
        let message = format!(
            "{:#}",
            run_compare(&report("Q_N", RISE, FALL, 0.075)).unwrap_err()
        );
        assert!(
            message.contains("driven by sg13g2_dfrbp_1 Q_N, the case compares sg13g2_dfrbp_1 Q"),
            "{message}"
        );
        let message = format!(
            "{:#}",
            compare_on(&report("Q_N", RISE, FALL, 0.075), "Q_N").unwrap_err()
        );
        assert!(message.contains("_4_ CLK to Q_N rise"), "{message}");
        let message = format!(
            "{:#}",
            compare_on(&report("Q", RISE, FALL, 0.075), "Q_N").unwrap_err()
        );
        assert!(
            message.contains("driven by sg13g2_dfrbp_1 Q, the case compares sg13g2_dfrbp_1 Q_N"),
            "{message}"
        );
    }

    // TIMED ARC BEFORE THE TOOLS

    // A Yosys that is not on PATH shows whether the step got as far as mapping.
    fn without_yosys(liberty: &Path, cases: &Path, name: &str) -> String {
        let out =
            std::env::temp_dir().join(format!("busarc-paths-arc-{name}-{}", std::process::id()));
        let options = Options {
            liberty: liberty.to_path_buf(),
            design: "shift".into(),
            out: out.clone(),
            cases: cases.to_path_buf(),
            synth_script: manifest("synth/map.tcl"),
            sta_script: manifest("sta/paths.tcl"),
            yosys: "nokit-yosys".into(),
            sta: "nokit-sta".into(),
            listed: Vec::new(),
        };
        let message = format!("{:#}", run(&options).expect_err("the step must fail"));
        let _ = fs::remove_dir_all(&out);
        message
    }

    fn edited(name: &str, source: &str, edit: impl Fn(&str) -> String) -> PathBuf {
        let text = fs::read_to_string(manifest(source)).unwrap();
        let changed = edit(&text);
        assert_ne!(changed, text, "{name}");
        let path = std::env::temp_dir().join(format!("busarc-paths-{}-{name}", std::process::id()));
        fs::write(&path, changed).unwrap();
        path
    }

    #[test]
    fn library_without_the_timed_arc_names_cell_and_arc() {
        let cases = manifest("tests/cases/paths.toml");
        let message = without_yosys(&manifest("tests/cases/paths_small.lib"), &cases, "kept");
        assert!(message.contains("yosys is missing"), "{message}");

        // broken CLK to Q arcs
        let text = fs::read_to_string(manifest("tests/cases/paths_small.lib")).unwrap();
        let start = text.find("function : \"IQ\";").unwrap();
        let end = start + text[start..].find("    pin (Q_N)").unwrap();
        let block = &text[start..end];
        let timing = block.find("      timing ()").unwrap();
        for (name, replacement) in [
            ("no-q-arc", format!("{}    }}\n", &block[..timing])),
            (
                "d-to-q",
                block.replacen("related_pin : \"CLK\"", "related_pin : \"D\"", 1),
            ),
            (
                "combinational",
                block.replacen(
                    "timing_type : rising_edge",
                    "timing_type : combinational",
                    1,
                ),
            ),
        ] {
            let liberty = edited(
                &format!("{name}.lib"),
                "tests/cases/paths_small.lib",
                |text| text.replacen(block, &replacement, 1),
            );
            let message = without_yosys(&liberty, &cases, name);
            let _ = fs::remove_file(&liberty);
            assert!(
                message.contains(&format!(
                    "{} lacks the edge arc CLK to Q of sg13g2_dfrbp_1, which design shift compares",
                    liberty.display()
                )),
                "{name}: {message}"
            );
        }

        let unknown = edited("cases-pin.toml", "tests/cases/paths.toml", |text| {
            text.replacen("observed_pin = \"Q\"", "observed_pin = \"QQ\"", 1)
        });
        let message = without_yosys(&manifest("tests/cases/paths_small.lib"), &unknown, "pin");
        let _ = fs::remove_file(&unknown);
        assert!(
            message.contains("lacks the edge arc CLK to QQ of sg13g2_dfrbp_1"),
            "{message}"
        );
    }

    #[test]
    fn compared_cell_must_be_one_of_the_design() {
        let cases = edited("cases-cell.toml", "tests/cases/paths.toml", |text| {
            text.replacen(
                "observed_cell = \"sg13g2_dfrbp_1\"",
                "observed_cell = \"sg13g2_dlhq_1\"",
                1,
            )
        });
        let message = without_yosys(&manifest("tests/cases/paths_small.lib"), &cases, "cell");
        let _ = fs::remove_file(&cases);
        assert!(
            message.contains("design shift in")
                && message.contains("compares sg13g2_dlhq_1, which is not among its cells"),
            "{message}"
        );
        let cases = edited("cases-no-cell.toml", "tests/cases/paths.toml", |text| {
            text.replacen("observed_cell = \"sg13g2_dfrbp_1\"\n", "", 1)
        });
        let message = without_yosys(&manifest("tests/cases/paths_small.lib"), &cases, "no-cell");
        let _ = fs::remove_file(&cases);
        assert!(
            message.contains("does not parse") && message.contains("observed_cell"),
            "{message}"
        );
    }

    #[test]
    fn slew_and_load_agree_to_the_printed_digit() {
        assert!(run_compare(&report("Q", RISE, FALL, 0.075 + 0.9e-6)).is_ok());
        let message = format!(
            "{:#}",
            run_compare(&report("Q", RISE, FALL, 0.075 + 1.1e-6)).unwrap_err()
        );
        assert!(message.contains("is the clock propagated"), "{message}");
        let message = format!(
            "{:#}",
            run_compare(&report("Q", RISE, FALL, 0.0)).unwrap_err()
        );
        assert!(message.contains("slew 0.000000 at _4_/CLK"), "{message}");

        assert!(run_compare(&report("Q", (RISE.0 - 0.9e-6, RISE.1), FALL, 0.075)).is_ok());
        for cap in [RISE.0 - 1.1e-6, RISE.0 + 1.1e-6] {
            let message = format!(
                "{:#}",
                run_compare(&report("Q", (cap, RISE.1), FALL, 0.075)).unwrap_err()
            );
            assert!(message.contains("sum to 0.011900"), "{message}");
        }
    }

    #[test]
    fn unexpected_report_shapes_fail() {
        let mut falling_clock = report("Q", RISE, FALL, 0.075);
        falling_clock.arcs[0].points[0].rising = false;
        assert!(
            format!("{:#}", run_compare(&falling_clock).unwrap_err()).contains("other clock edge")
        );

        let mut wrong_edge = report("Q", RISE, FALL, 0.075);
        wrong_edge.arcs[1].points[1].rising = true;
        assert!(format!("{:#}", run_compare(&wrong_edge).unwrap_err())
            .contains("fall path report of OpenSTA shows _4_/Q on the other edge"));

        let mut two_drivers = report("Q", RISE, FALL, 0.075);
        two_drivers.pins[0].direction = "output".into();
        assert!(format!("{:#}", run_compare(&two_drivers).unwrap_err()).contains("2 driver pins"));

        let mut inout = report("Q", RISE, FALL, 0.075);
        inout.ports[0].direction = "inout".into();
        assert!(format!("{:#}", run_compare(&inout).unwrap_err())
            .contains("port q[0] on net shift.q[0] is inout"));

        let mut no_fall = report("Q", RISE, FALL, 0.075);
        no_fall.arcs.pop();
        assert!(format!("{:#}", run_compare(&no_fall).unwrap_err()).contains("no fall path report"));

        let mut unknown_cell = report("Q", RISE, FALL, 0.075);
        unknown_cell.pins[0].cell = "nokit_dfrbp_1".into();
        assert!(format!("{:#}", run_compare(&unknown_cell).unwrap_err())
            .contains("no cell nokit_dfrbp_1"));
    }
}
