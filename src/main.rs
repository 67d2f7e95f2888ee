use anyhow::{Context, Result};
use busarc::cell::CellTable;
use busarc::flow::{self, Options};
use busarc::lock::Lock;
use busarc::pool::MAX_WORKERS;
use busarc::wire::itf;
use busarc::wire::rule::{self, Shares};
use busarc::{children, drive, histogram, kit, paths, report, wire};
use clap::{Args, Parser, Subcommand};
use std::path::{Path, PathBuf};

#[derive(Parser)]
#[command(
    name = "busarc",
    version,
    about = "Equivalent-RC stage models of SG13G2 sequential cells, proven against ngspice"
)]
struct Cli {
    #[command(subcommand)]
    command: Option<Command>,
}

#[derive(Subcommand)]
enum Command {
    /// Netlists, anchors, fit, prediction, proof, Liberty and report
    Run(Common),
    /// Cut each cell's subcircuit from the kit into build/netlists
    Netlists(NetlistArgs),
    /// Everything after the netlists, reading build/netlists as it stands
    Characterise(Common),
    /// Compare the misses of a report with signoff/pending
    Pending {
        #[arg(long, default_value = "build/report/tt.json")]
        report: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        #[arg(long, default_value = "cells/sg13g2.toml")]
        cell_table: PathBuf,
    },
    /// Compare the R0 ratio between two corners with that of the output stage's DC drive current
    Drive {
        #[arg(long, default_value = "sg13g2_dfrbp_1", value_parser = parse_name)]
        cell: String,
        #[arg(long, default_value = "CLK->Q")]
        arc: String,
        #[arg(long, default_value = "fall")]
        edge: String,
        #[arg(long, value_delimiter = ',', default_value = "tt,ss", value_parser = parse_name)]
        corners: Vec<String>,
        /// Folder that holds CORNER.json for each corner
        #[arg(long, default_value = "build/report")]
        reports: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "cells/sg13g2.toml")]
        cell_table: PathBuf,
        #[arg(long, default_value = kit::KIT_NAME)]
        kit: String,
    },
    /// Histograms of the tables' error against the kit's, from a sign-off folder
    Histograms {
        #[arg(long)]
        signoff: PathBuf,
        /// Folder with CORNER/*.lib, the libraries that the sign-off judged
        #[arg(long, default_value = "build/lib")]
        libraries: PathBuf,
        #[arg(long, default_value = "build/report")]
        out: PathBuf,
        #[arg(long, value_delimiter = ',', default_value = "tt,ss,ff")]
        corners: Vec<String>,
        #[arg(long, default_value = "cells/sg13g2.toml")]
        cell_table: PathBuf,
        #[arg(long, default_value = histogram::FONT)]
        font: PathBuf,
    },
    /// Map a sample design with Yosys, time it with OpenSTA, and hold one register's clock-to-Q arrival to its table
    Paths(PathsArgs),
    /// Wire loads: per-unit values, the ladder rule, and lines against ngspice
    #[command(subcommand)]
    Wires(WiresCommand),
}

#[derive(Subcommand)]
enum WiresCommand {
    /// Resistance and capacitance per metre of minimum-width wires, from the ITF
    Units(UnitsArgs),
    /// Tabulate the simplest ladder within 1% of a distributed line over the (RT, CT) plane
    Rule(RuleArgs),
    /// Every approximation of the listed lines against a segmented ngspice line behind the real cell
    Check(WiresCheckArgs),
}

#[derive(Args, Clone)]
struct RuleArgs {
    #[arg(long, default_value = "wires/rule.csv")]
    out: PathBuf,
    #[arg(long, default_value = "doc/wires_rule.png")]
    png: PathBuf,
    /// Delay, lower and upper slew thresholds in percent of the swing
    #[arg(long, default_value = "50,20,80", value_parser = parse_shares)]
    thresholds: Shares,
    /// Threads, 1 to 256
    #[arg(short = 'j', long, default_value_t = 2, value_parser = parse_threads)]
    jobs: usize,
}

#[derive(Args, Clone)]
struct UnitsArgs {
    /// ITF file [default: $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf]
    #[arg(long, conflicts_with = "geometry")]
    itf: Option<PathBuf>,
    #[arg(long, value_delimiter = ',', default_value = "Metal1,Metal2,TopMetal1", value_parser = parse_name, conflicts_with = "geometry")]
    layers: Vec<String>,
    /// One point instead of the ITF: W,H,S,T,K,RPSQ in um, um, um, um, -, ohm/sq
    #[arg(long, value_parser = parse_geometry)]
    geometry: Option<itf::Geometry>,
}

#[derive(Args, Clone)]
struct WiresCheckArgs {
    #[arg(long, default_value = "wires/nets.toml")]
    nets: PathBuf,
    /// ci runs the nets marked for CI, release every net
    #[arg(long, default_value = "ci")]
    scope: String,
    /// The kit's typical ITF [default: under PDK_ROOT]
    #[arg(long)]
    itf: Option<PathBuf>,
    #[arg(long, default_value = "wires/rule.csv")]
    rule: PathBuf,
    #[arg(long, default_value = histogram::FONT)]
    font: PathBuf,
    #[command(flatten)]
    place: Place,
}

#[derive(Args, Clone)]
struct PathsArgs {
    #[arg(long)]
    lib: PathBuf,
    /// shift or full, as named in the cases file
    #[arg(long)]
    design: String,
    #[arg(long, default_value = "build/paths")]
    out: PathBuf,
    #[arg(long, default_value = "tests/cases/paths.toml")]
    cases: PathBuf,
    #[arg(long, default_value = "synth/map.tcl")]
    synth_script: PathBuf,
    #[arg(long, default_value = "sta/paths.tcl")]
    sta_script: PathBuf,
    #[arg(long, default_value = "yosys")]
    yosys: String,
    #[arg(long, default_value = "sta")]
    sta: String,
    /// With --corner: a needed cell that stands on this list as left out of that corner is a listed miss
    #[arg(long)]
    pending: Option<PathBuf>,
    #[arg(long)]
    corner: Option<String>,
    /// Cells and arcs that the rows of --pending may name
    #[arg(long, default_value = "cells/sg13g2.toml")]
    cell_table: PathBuf,
}

#[derive(Args, Clone)]
struct Common {
    #[arg(long, value_delimiter = ',', default_value = "sg13g2_dfrbp_1", value_parser = parse_name)]
    cells: Vec<String>,
    #[arg(long, default_value = "tt")]
    corner: String,
    #[command(flatten)]
    place: Place,
}

// Where and how the ngspice runs go
#[derive(Args, Clone)]
struct Place {
    /// Parallel ngspice runs, one thread each, 1 to 256 [default: the machine's cores, at most 256]
    #[arg(short = 'j', long, value_parser = parse_jobs)]
    jobs: Option<usize>,
    #[arg(long, default_value = "build")]
    build: PathBuf,
    #[arg(long, default_value = "cells/sg13g2.toml")]
    cell_table: PathBuf,
    #[arg(long, default_value = kit::KIT_NAME)]
    kit: String,
}

#[derive(Args, Clone)]
struct NetlistArgs {
    #[arg(long, value_delimiter = ',', default_value = "sg13g2_dfrbp_1", value_parser = parse_name)]
    cells: Vec<String>,
    #[arg(long, default_value = "build")]
    build: PathBuf,
    #[arg(long, default_value = "cells/sg13g2.toml")]
    cell_table: PathBuf,
    #[arg(long, default_value = kit::KIT_NAME)]
    kit: String,
}

#[derive(Parser)]
struct Defaults {
    #[command(flatten)]
    common: Common,
}

fn parse_jobs(text: &str) -> std::result::Result<usize, String> {
    let jobs: usize = text
        .parse()
        .map_err(|_| format!("'{text}' is not a whole number of parallel ngspice runs"))?;
    busarc::pool::check_workers(jobs).map_err(|error| error.to_string())
}

fn parse_threads(text: &str) -> std::result::Result<usize, String> {
    match text.parse::<usize>() {
        Ok(threads) if (1..=MAX_WORKERS).contains(&threads) => Ok(threads),
        _ => Err(format!(
            "'{text}' is not a whole number of threads from 1 to {MAX_WORKERS}"
        )),
    }
}

fn parse_shares(text: &str) -> std::result::Result<Shares, String> {
    Shares::parse(text).map_err(|error| error.to_string())
}

// one name of a comma list
fn parse_name(text: &str) -> std::result::Result<String, String> {
    match text.trim() {
        "" => Err("empty name in the list".to_string()),
        name => Ok(name.to_string()),
    }
}

fn parse_geometry(text: &str) -> std::result::Result<itf::Geometry, String> {
    let values = text
        .split(',')
        .map(|word| {
            let word = word.trim();
            word.parse::<f64>()
                .map_err(|_| format!("'{word}' is not a number"))
        })
        .collect::<std::result::Result<Vec<f64>, String>>()?;
    let [width, thickness, spacing, gap, permittivity, rpsq] = values[..] else {
        return Err(format!(
            "takes six values W,H,S,T,K,RPSQ, not {}",
            values.len()
        ));
    };
    let micrometre = 1e-6;
    itf::Geometry::new(
        width * micrometre,
        thickness * micrometre,
        spacing * micrometre,
        gap * micrometre,
        permittivity,
        rpsq,
    )
    .map_err(|error| error.to_string())
}

fn options(common: &Common) -> Result<Options> {
    let place = &common.place;
    let workers = match place.jobs {
        Some(jobs) => jobs,
        None => std::thread::available_parallelism()
            .map(|n| n.get())
            .unwrap_or(1)
            .min(MAX_WORKERS),
    };
    Ok(Options {
        root: std::env::current_dir()?,
        build: place.build.clone(),
        cell_table: place.cell_table.clone(),
        kit: place.kit.clone(),
        cells: common.cells.clone(),
        corner: kit::kit_corner(&common.corner)?,
        workers,
    })
}

fn characterise(options: &Options) -> Result<()> {
    let summary = flow::characterise(options)?;
    let [_, markdown] = report::report_paths(&options.build.join("report"), &summary.corner);
    eprintln!("report: {}", markdown.display());
    for (key, reason) in report::misses(&summary) {
        eprintln!("miss {key}: {reason}");
    }

    // A miss is a result, but a run that could not measure is a check that did not run.
    if !summary.failed_runs.is_empty() {
        for failed in &summary.failed_runs {
            eprintln!("could not measure: {failed}");
        }
        anyhow::bail!(
            "{} runs at {} could not be measured, so no library was written",
            summary.failed_runs.len(),
            summary.corner
        );
    }
    Ok(())
}

// one busarc per build folder
fn hold_build(build: &Path) -> Result<Lock> {
    std::fs::create_dir_all(build).with_context(|| format!("creating {}", build.display()))?;
    Lock::take(
        &build.join("busarc.lock"),
        &format!("build folder {}", build.display()),
    )
}

fn main() -> Result<()> {
    kit::absolute_pdk_root()?;
    let cli = Cli::parse();
    children::end_on_signals()?;
    let command = match cli.command {
        Some(command) => command,
        None => Command::Run(Defaults::parse_from(["busarc"]).common),
    };
    match command {
        Command::Run(common) => {
            let options = options(&common)?;
            flow::check_request(
                &options.kit,
                &options.cell_table,
                &options.cells,
                &[options.corner.clone()],
                true,
            )?;
            let _build = hold_build(&options.build)?;
            flow::write_netlists(&options)?;
            characterise(&options)
        }
        Command::Netlists(args) => {
            flow::check_request(&args.kit, &args.cell_table, &args.cells, &[], true)?;
            let _build = hold_build(&args.build)?;
            kit::write_cell_netlists(&args.build, &args.kit, &args.cells)
        }
        Command::Characterise(common) => {
            let options = options(&common)?;
            flow::check_request(
                &options.kit,
                &options.cell_table,
                &options.cells,
                &[options.corner.clone()],
                false,
            )?;
            let _build = hold_build(&options.build)?;
            characterise(&options)
        }
        Command::Pending {
            report: path,
            pending,
            cell_table,
        } => {
            let rows = report::read_checked_pending(&pending, &CellTable::load(&cell_table)?)?;
            let summary = report::read(&path)?;
            report::check_pending(&summary, &rows)?;
            eprintln!("pending list matches the misses of {}", path.display());
            Ok(())
        }
        Command::Drive {
            cell,
            arc,
            edge,
            corners,
            reports,
            build,
            cell_table,
            kit: kit_name,
        } => {
            let request = drive::Request {
                root: std::env::current_dir()?,
                build,
                reports,
                cell_table,
                kit: kit_name,
                target: drive::target(&cell, &arc, &edge)?,
                corners: corners
                    .iter()
                    .map(|name| kit::kit_corner(name))
                    .collect::<Result<_>>()?,
            };
            drive::corners(&request.corners)?;
            flow::check_request(
                &request.kit,
                &request.root.join(&request.cell_table),
                &[cell],
                &request.corners,
                false,
            )?;
            let _build = hold_build(&request.build)?;
            let (drives, comparison) = drive::run(&request)?;
            println!("{}", drive::table(&request.target, &drives, &comparison));
            Ok(())
        }
        Command::Histograms {
            signoff,
            libraries,
            out,
            corners,
            cell_table,
            font,
        } => {
            let options = histogram::Options {
                signoff,
                libraries,
                out,
                corners,
                cell_table,
                font,
            };
            for path in histogram::run(&options)? {
                eprintln!("histograms: {}", path.display());
            }
            Ok(())
        }
        Command::Paths(args) => paths_command(args),
        Command::Wires(WiresCommand::Units(args)) => units_command(args),
        Command::Wires(WiresCommand::Rule(args)) => wires_rule(args),
        Command::Wires(WiresCommand::Check(args)) => wires_check(args),
    }
}

fn wires_check(args: WiresCheckArgs) -> Result<()> {
    let scope = wire::result::Scope::parse(&args.scope)?;
    let nets = wire::nets::Nets::load(&args.nets)?;
    let common = Common {
        cells: nets.cells(),
        corner: nets.corner.clone(),
        place: args.place.clone(),
    };
    let flow_options = options(&common)?;
    flow::check_request(
        &flow_options.kit,
        &flow_options.cell_table,
        &flow_options.cells,
        &[flow_options.corner.clone()],
        true,
    )?;
    let itf = match args.itf {
        Some(path) => path,
        None => itf::kit_itf()?,
    };
    let request = wire::check::Request {
        flow: flow_options,
        nets,
        net_file: args.nets,
        itf,
        rule: args.rule,
        scope,
        font: args.font,
    };
    let inputs = wire::check::inputs(&request)?;
    let _build = hold_build(&request.flow.build)?;
    flow::write_netlists(&request.flow)?;
    let summary = wire::check::run(&request, inputs)?;
    let [markdown, _, _] = wire::report::paths(&request.flow.build.join("report"));
    eprintln!("report: {}", markdown.display());
    let verdict = &summary.verdict;
    if !verdict.missed.is_empty() || verdict.checked == 0 || !summary.failed_runs.is_empty() {
        for miss in &verdict.missed {
            println!("wire gate missed on {miss}");
        }
        for run in &summary.failed_runs {
            println!("wire run failed: {run}");
        }
        anyhow::bail!(
            "wire gate: {} of {} checked arc edges missed, {} runs failed",
            verdict.missed.len(),
            verdict.checked,
            summary.failed_runs.len()
        );
    }
    println!(
        "wire gate: {} checked arc edges within the bound, worst {:.2} ({})",
        verdict.checked,
        verdict.worst.as_ref().map_or(f64::NAN, |worst| worst.1),
        verdict.worst.as_ref().map_or("", |worst| worst.0.as_str())
    );
    Ok(())
}

fn wires_rule(args: RuleArgs) -> Result<()> {
    let options = rule::Options {
        out: args.out,
        png: args.png,
        shares: args.thresholds,
        threads: args.jobs,
        font: PathBuf::from(histogram::FONT),
    };
    let outcome = rule::run(&options)?;
    eprintln!(
        "wires rule: {} points on {} threads in {:.1} s, worst error of a named model at a cell centre {:.2}%, {} and {}",
        outcome.points,
        options.threads,
        outcome.seconds,
        outcome.worst_centre * 100.0,
        options.out.display(),
        options.png.display()
    );
    Ok(())
}

fn units_command(args: UnitsArgs) -> Result<()> {
    if let Some(geometry) = args.geometry {
        let (r_per_m, c_per_m) = geometry.units();
        let mut point = serde_json::to_value(&geometry)?;
        point["r_per_m"] = r_per_m.into();
        point["c_per_m"] = c_per_m.into();
        println!("{point}");
        return Ok(());
    }
    let path = match args.itf {
        Some(path) => path,
        None => itf::kit_itf()?,
    };
    let stack = itf::read(&path)?;
    for name in &args.layers {
        println!("{}", serde_json::to_string(&itf::layer(&stack, name)?)?);
    }
    Ok(())
}

fn paths_command(args: PathsArgs) -> Result<()> {
    let listed = match (&args.pending, &args.corner) {
        (Some(pending), Some(corner)) => {
            kit::kit_corner(corner)?;
            report::left_out_cells(
                &report::read_checked_pending(pending, &CellTable::load(&args.cell_table)?)?,
                corner,
            )
        }
        (None, None) => Vec::new(),
        _ => anyhow::bail!("--pending and --corner go together"),
    };
    let options = paths::Options {
        liberty: args.lib,
        design: args.design,
        out: args.out,
        cases: args.cases,
        synth_script: args.synth_script,
        sta_script: args.sta_script,
        yosys: args.yosys,
        sta: args.sta,
        listed,
    };
    let label = format!("{} {}", options.liberty.display(), options.design);
    let outcome = paths::run(&options).with_context(|| format!("paths {label}"))?;

    if !outcome.left_out.is_empty() {
        println!(
            "paths {label}: not mapped, {} left out of the library (listed in the pending list)",
            outcome.left_out.join(", ")
        );
        return Ok(());
    }
    let cells: Vec<String> = outcome
        .cells
        .iter()
        .map(|(cell, count)| format!("{count} {cell}"))
        .collect();
    println!("paths {label}: mapped {}, as expected", cells.join(", "));
    for comparison in &outcome.comparisons {
        println!(
            "paths {label}: {} ({}) {} {}, slew {:.3} ps, load {:.3} fF{}: OpenSTA {:.3} ps, table {:.3} ps, {:+.4} ps apart",
            comparison.register,
            comparison.cell,
            comparison.arc,
            if comparison.rising { "rise" } else { "fall" },
            comparison.slew * 1e12,
            comparison.load * 1e15,
            if comparison.outside { " (outside the table, extrapolated)" } else { "" },
            comparison.sta_arrival * 1e12,
            comparison.lookup * 1e12,
            comparison.difference() * 1e12
        );
    }
    println!("paths {label}: logs in {}", outcome.dir.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use clap::CommandFactory;

    fn parse(words: &[&str]) -> std::result::Result<Cli, clap::Error> {
        Cli::try_parse_from(std::iter::once("busarc").chain(words.iter().copied()))
    }

    fn jobs(words: &[&str]) -> Option<usize> {
        match parse(words).unwrap().command {
            Some(Command::Run(common) | Command::Characterise(common)) => common.place.jobs,
            _ => panic!("not a run"),
        }
    }

    #[test]
    fn jobs_just_inside_and_past_the_limits() {
        assert_eq!(jobs(&["run", "-j", "1"]), Some(1));
        assert_eq!(jobs(&["run", "-j", "256"]), Some(256));
        assert_eq!(jobs(&["characterise", "--jobs", "3"]), Some(3));
        assert_eq!(jobs(&["run"]), None);
        assert!(parse(&["run", "-j", "-1"]).is_err());
        for bad in [
            "0",
            "257",
            "18446744073709551615",
            "18446744073709551616",
            "two",
            "",
        ] {
            let error = parse(&["run", "-j", bad])
                .err()
                .unwrap_or_else(|| panic!("-j {bad} accepted"));
            assert_eq!(
                error.kind(),
                clap::error::ErrorKind::ValueValidation,
                "{bad}"
            );
        }
        let error = parse(&["run", "-j", "0"]).err().unwrap().to_string();
        assert!(error.contains("between 1 and 256"), "{error}");
    }

    #[test]
    fn help_states_the_limit() {
        let mut cli = Cli::command();
        let help = cli
            .find_subcommand_mut("run")
            .unwrap()
            .render_help()
            .to_string();
        assert!(help.contains(&format!("1 to {MAX_WORKERS}")), "{help}");
    }

    fn units(words: &[&str]) -> std::result::Result<UnitsArgs, clap::Error> {
        let words: Vec<&str> = ["wires", "units"]
            .into_iter()
            .chain(words.iter().copied())
            .collect();
        match parse(&words)?.command {
            Some(Command::Wires(WiresCommand::Units(args))) => Ok(args),
            _ => panic!("not wires units"),
        }
    }

    #[test]
    fn wire_units_options() {
        let args = units(&[]).unwrap();
        assert_eq!(args.layers, ["Metal1", "Metal2", "TopMetal1"]);
        assert!(args.itf.is_none() && args.geometry.is_none());
        let args = units(&["--itf", "a.itf", "--layers", "Metal3, Metal4"]).unwrap();
        assert_eq!(args.layers, ["Metal3", "Metal4"]);
        assert_eq!(args.itf.unwrap(), Path::new("a.itf"));

        let geometry = units(&["--geometry", "0.2,0.49,0.21,0.5,4.1,0.088"])
            .unwrap()
            .geometry
            .unwrap();
        assert_eq!(geometry.width, 0.2e-6);
        assert_eq!(geometry.gap, 0.5e-6);
        assert_eq!(geometry.permittivity, 4.1);
        assert_eq!(geometry.rpsq, 0.088);
        for (bad, expected) in [
            ("0.2,0.49,0.21,0.5,4.1", "six values"),
            ("0.2,0.49,0.21,0.5,4.1,0.088,1", "six values"),
            ("0.2,0.49,x,0.5,4.1,0.088", "'x' is not a number"),
            ("0,0.49,0.21,0.5,4.1,0.088", "W = 0 is not above zero"),
            ("0.2,0.49,0.21,-0.5,4.1,0.088", "not above zero"),
            ("0.2,0.49,0.21,0.5,0.99,0.088", "below 1"),
        ] {
            let error = units(&["--geometry", bad]).err().expect(bad).to_string();
            assert!(error.contains(expected), "{bad}: {error}");
        }
        units(&["--geometry", "1e-9,0.49,0.21,0.5,1,0.088"]).unwrap();
        for other in [&["--itf", "a.itf"][..], &["--layers", "Metal1"]] {
            let words: Vec<&str> = ["--geometry", "0.2,0.49,0.21,0.5,4.1,0.088"]
                .into_iter()
                .chain(other.iter().copied())
                .collect();
            assert!(units(&words).is_err(), "{other:?}");
        }
        assert!(parse(&["wires"]).is_err());
    }

    #[test]
    fn version_is_printed() {
        let error = parse(&["--version"]).err().unwrap();
        assert_eq!(error.kind(), clap::error::ErrorKind::DisplayVersion);
        assert!(error.to_string().contains(env!("CARGO_PKG_VERSION")));
    }

    // cells from the cell table
    #[test]
    fn netlists_takes_only_its_own_options() {
        assert!(parse(&[
            "netlists",
            "--cells",
            "sg13g2_dfrbp_1,sg13g2_dlhq_1",
            "--build",
            "b",
            "--kit",
            "nokit",
            "--cell-table",
            "c.toml"
        ])
        .is_ok());
        for other in [&["--corner", "tt"][..], &["-j", "2"]] {
            let words: Vec<&str> = std::iter::once("netlists")
                .chain(other.iter().copied())
                .collect();
            assert!(parse(&words).is_err(), "{other:?}");
        }
        let mut cli = Cli::command();
        let help = cli
            .find_subcommand_mut("netlists")
            .unwrap()
            .render_help()
            .to_string();
        for option in ["--cells", "--build", "--kit", "--cell-table"] {
            assert!(help.contains(option), "{help}");
        }
        for option in ["--corner", "--jobs"] {
            assert!(!help.contains(option), "{help}");
        }
    }

    fn rule_args(words: &[&str]) -> std::result::Result<RuleArgs, clap::Error> {
        match parse(words)?.command {
            Some(Command::Wires(WiresCommand::Rule(args))) => Ok(args),
            _ => panic!("not wires rule"),
        }
    }

    #[test]
    fn wires_rule_defaults_and_limits() {
        let args = rule_args(&["wires", "rule"]).unwrap();
        assert_eq!(args.out, PathBuf::from("wires/rule.csv"));
        assert_eq!(args.png, PathBuf::from("doc/wires_rule.png"));
        assert_eq!(args.thresholds, Shares::KIT);
        assert_eq!(args.jobs, 2);

        let args = rule_args(&["wires", "rule", "--thresholds", "40,30,70", "-j", "1"]).unwrap();
        assert_eq!(args.thresholds, Shares::new(40.0, 30.0, 70.0).unwrap());
        assert_eq!(args.jobs, 1);
        assert_eq!(
            rule_args(&["wires", "rule", "-j", "256"]).unwrap().jobs,
            256
        );
        for bad in ["0", "257", "two", ""] {
            assert!(rule_args(&["wires", "rule", "-j", bad]).is_err(), "{bad}");
        }
        for bad in ["50,80,20", "50,20", "50,20,100", "50,20,x"] {
            assert!(
                rule_args(&["wires", "rule", "--thresholds", bad]).is_err(),
                "{bad}"
            );
        }
        assert!(parse(&["wires"]).is_err());
        assert!(parse(&["wires", "sizes"]).is_err());
        assert!(parse(&["wires", "units", "--geometry", "1,2,3"]).is_err());
    }

    fn cells(words: &[&str]) -> std::result::Result<Vec<String>, clap::Error> {
        match parse(words)?.command {
            Some(Command::Run(common) | Command::Characterise(common)) => Ok(common.cells),
            Some(Command::Netlists(args)) => Ok(args.cells),
            _ => panic!("no cell list"),
        }
    }

    #[test]
    fn cell_names_are_trimmed_and_never_empty() {
        assert_eq!(cells(&["run"]).unwrap(), ["sg13g2_dfrbp_1"]);
        assert_eq!(
            cells(&["run", "--cells", " sg13g2_dfrbp_1 ,sg13g2_dlhq_1\t"]).unwrap(),
            ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
        );
        assert_eq!(
            cells(&["netlists", "--cells=sg13g2_dlhq_1"]).unwrap(),
            ["sg13g2_dlhq_1"]
        );
        for list in [
            "sg13g2_dfrbp_1,",
            ",sg13g2_dfrbp_1",
            "sg13g2_dfrbp_1,,sg13g2_dlhq_1",
            " ",
            "",
        ] {
            for command in ["run", "characterise", "netlists"] {
                let error = cells(&[command, "--cells", list]).expect_err(list);
                assert!(
                    error.to_string().contains("empty name"),
                    "{command} '{list}': {error}"
                );
            }
        }
        let error = parse(&["drive", "--corners", "tt,"])
            .err()
            .expect("an empty corner");
        assert!(error.to_string().contains("empty name"), "{error}");
        match parse(&["drive", "--corners", "tt, ss ", "--cell", " sg13g2_dfrbp_1"])
            .unwrap()
            .command
        {
            Some(Command::Drive { corners, cell, .. }) => {
                assert_eq!(corners, ["tt", "ss"]);
                assert_eq!(cell, "sg13g2_dfrbp_1");
            }
            _ => panic!("not drive"),
        }
    }
}
