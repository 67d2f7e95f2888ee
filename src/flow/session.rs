use crate::cell::{CellTable, CpReference};
use crate::deck::{Setting, Thresholds};
use crate::kit::{check_ports, Corner, Kit, Netlist};
use crate::liberty;
use crate::pool::{Job, Outcome, Pool};
use crate::result::{FailedRun, RunLog};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

// SESSION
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
    pub cp_reference: CpReference,
    pub header: liberty::Header,
    pub kit_library: liberty::KitLibrary,
    pub thresholds: Thresholds,
    pub models: String,
    pub ngspice: String,
    pub pool: Pool,
    pub log: std::cell::RefCell<RunLog>,
}

impl Session {
    pub fn open(options: &Options) -> Result<Session> {
        let kit = Kit::from_env(&options.kit)?;
        kit.check_models(&options.corner)?;
        let table = CellTable::load(&options.cell_table)?;
        let cp_reference = CpReference::load(&CpReference::path_for(&options.cell_table))?;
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
            cp_reference,
            header,
            kit_library,
            thresholds,
            pool,
            log: Default::default(),
        })
    }

    pub(crate) fn run(&self, jobs: &[Job]) -> Vec<Outcome> {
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

    pub(crate) fn refused(&self, outcome: &Outcome, error: &anyhow::Error) {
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

pub fn setting<'a>(
    context: &'a Session,
    options: &'a Options,
    netlist: &'a Netlist,
) -> Setting<'a> {
    Setting {
        corner: &options.corner,
        netlist,
        models: &context.models,
        ngspice: &context.ngspice,
        thresholds: &context.thresholds,
    }
}

// REQUEST CHECKS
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

// Check the whole request before the build folder is taken, so that a refused
// command leaves nothing behind.
pub fn check_request(
    kit: &str,
    cell_table: &Path,
    cells: &[String],
    corners: &[Corner],
    cut: bool,
) -> Result<()> {
    check_cell_list(cells)?;
    // kit and corners
    let kit = Kit::from_env(kit)?;
    for corner in corners {
        kit.check_models(corner)?;
    }
    // cells in the table, ports in the kit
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

#[cfg(test)]
mod tests {
    use super::*;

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
