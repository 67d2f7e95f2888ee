use anyhow::{Context, Result};
use busarc::flow::{self, Options};
use busarc::{drive, histogram, kit, paths, report};
use clap::{Args, Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "busarc", about = "Equivalent-RC stage models of SG13G2 sequential cells, proven against ngspice")]
struct Cli {
    #[command(subcommand)]
    command: Option<Command>,
}

#[derive(Subcommand)]
enum Command {
    /// Netlists, anchors, fit, prediction, proof, Liberty and report
    Run(Common),
    /// Cut each cell's subcircuit from the kit into build/netlists
    Netlists(Common),
    /// Everything after the netlists, reading build/netlists as it stands
    Characterise(Common),
    /// Compare the misses of a report with signoff/pending
    Pending {
        #[arg(long, default_value = "build/report/tt.json")]
        report: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Compare the R0 ratio between two corners with that of the output stage's DC drive current
    Drive {
        #[arg(long, default_value = "sg13g2_dfrbp_1")]
        cell: String,
        #[arg(long, default_value = "CLK->Q")]
        arc: String,
        #[arg(long, default_value = "fall")]
        edge: String,
        #[arg(long, value_delimiter = ',', default_value = "tt,ss")]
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
}

#[derive(Args, Clone)]
struct Common {
    #[arg(long, value_delimiter = ',', default_value = "sg13g2_dfrbp_1")]
    cells: Vec<String>,
    #[arg(long, default_value = "tt")]
    corner: String,
    /// Parallel ngspice runs, one thread each
    #[arg(short = 'j', long)]
    jobs: Option<usize>,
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

fn options(common: &Common) -> Result<Options> {
    let workers = match common.jobs {
        Some(jobs) => jobs,
        None => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
    };
    Ok(Options {
        root: std::env::current_dir()?,
        build: common.build.clone(),
        cell_table: common.cell_table.clone(),
        kit: common.kit.clone(),
        cells: common.cells.clone(),
        corner: kit::kit_corner(&common.corner)?,
        workers,
    })
}

fn characterise(options: &Options) -> Result<()> {
    let summary = flow::characterise(options)?;
    let dir = options.build.join("report");
    report::write(&dir, &summary)?;
    eprintln!("report: {}", dir.join(format!("{}.md", summary.corner)).display());
    for (key, reason) in report::misses(&summary) {
        eprintln!("miss {key}: {reason}");
    }

    // A miss is a result, but a run that could not measure is a check that did not run.
    if !summary.failed_runs.is_empty() {
        for failed in &summary.failed_runs {
            eprintln!("could not measure: {failed}");
        }
        anyhow::bail!("{} runs at {} could not be measured, so no library was written", summary.failed_runs.len(), summary.corner);
    }
    Ok(())
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    let command = match cli.command {
        Some(command) => command,
        None => Command::Run(Defaults::parse_from(["busarc"]).common),
    };
    match command {
        Command::Run(common) => {
            let options = options(&common)?;
            flow::write_netlists(&options)?;
            characterise(&options)
        }
        Command::Netlists(common) => flow::write_netlists(&options(&common)?),
        Command::Characterise(common) => characterise(&options(&common)?),
        Command::Pending { report: path, pending } => {
            let summary = report::read(&path)?;
            report::check_pending(&summary, &report::read_pending(&pending)?)?;
            eprintln!("pending list matches the misses of {}", path.display());
            Ok(())
        }
        Command::Drive { cell, arc, edge, corners, reports, build, cell_table, kit: kit_name } => {
            let request = drive::Request {
                root: std::env::current_dir()?,
                build,
                reports,
                cell_table,
                kit: kit_name,
                target: drive::target(&cell, &arc, &edge)?,
                corners: corners.iter().map(|name| kit::kit_corner(name)).collect::<Result<_>>()?,
            };
            let (drives, comparison) = drive::run(&request)?;
            println!("{}", drive::table(&request.target, &drives, &comparison));
            Ok(())
        }
        Command::Histograms { signoff, out, corners, cell_table, font } => {
            let options = histogram::Options { signoff, out, corners, cell_table, font };
            for path in histogram::run(&options)? {
                eprintln!("histograms: {}", path.display());
            }
            Ok(())
        }
        Command::Paths(args) => paths_command(args),
    }
}

fn paths_command(args: PathsArgs) -> Result<()> {
    let listed = match (&args.pending, &args.corner) {
        (Some(pending), Some(corner)) => report::left_out_cells(&report::read_pending(pending)?, corner),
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
        println!("paths {label}: not mapped, {} left out of the library (listed in the pending list)", outcome.left_out.join(", "));
        return Ok(());
    }
    let cells: Vec<String> = outcome.cells.iter().map(|(cell, count)| format!("{count} {cell}")).collect();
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
