mod capacitance;
mod family;
mod grid;
mod library;
mod measures;
mod proof;
mod session;
mod templates;

pub use capacitance::{output_node_caps, pin_charge};
pub use family::{slowest, SIDE_TIE};
pub use grid::between;
pub use library::{liberty_cell, library_path, open_staging, outputs, publish, staging_folder};
pub use measures::{edge_values, measure, Values, RAIL_SHARE};
pub use session::{check_cell_list, check_request, thresholds, Session};
pub use templates::{check_between, check_cell, CheckedCell, Templates};

use crate::cell::CellDef;
use crate::kit::{write_cell_netlists, Corner};
use crate::liberty;
use crate::result::{CellResult, FailedRun, PointCheck, Summary, EDGES};
use anyhow::{Context, Result};
use capacitance::capacitances;
use family::{characterise_family, FamilyWork};
use session::setting;
use std::collections::BTreeMap;
use std::path::PathBuf;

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

pub fn write_netlists(options: &Options) -> Result<()> {
    write_cell_netlists(&options.build, &options.kit, &options.cells)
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
