use anyhow::Result;
use busarc::flow::{self, Options};
use busarc::{drive, histogram, kit, report};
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
    }
}
