mod capacitance;
mod family;
mod grid;
mod library;
mod measures;
mod proof;
mod session;
mod templates;

pub use capacitance::output_node_caps;
pub use family::{slowest, SIDE_TIE};
pub use grid::between;
pub use library::{liberty_cell, library_path, open_staging, outputs, publish, staging_folder};
pub use measures::{edge_values, measure, Values, RAIL_SHARE};
pub use session::{check_cell_list, check_request, setting, thresholds, Options, Session};
pub use templates::{check_between, check_cell, CheckedCell, Templates};

use crate::cell::CellDef;
use crate::deck::Template;
use crate::kit::write_cell_netlists;
use crate::kit::Netlist;
use crate::result::{CellResult, PointCheck, Summary};
use crate::result::{Edge, EdgeResult};
use anyhow::Result;
use capacitance::cell_capacitances;
use family::{characterise_family, fit_family, FamilyWork};
use library::library_text;
use std::collections::BTreeMap;

pub fn write_netlists(options: &Options) -> Result<()> {
    write_cell_netlists(&options.build, &options.kit, &options.cells)
}

// Settle a killed swap first, whatever the input. The input is then checked before
// any earlier output goes, so that a refused command loses nothing.
pub fn characterise(options: &Options) -> Result<Summary> {
    let staging = open_staging(&options.build, &options.corner.name)?;
    check_cell_list(&options.cells)?;
    let context = Session::open(options)?;

    // every cell checked before the first run
    let mut checked = Vec::new();
    for name in &options.cells {
        checked.push(check_cell(&context, options, context.table.get(name)?)?);
    }

    // cells in the order asked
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

    // A run that could not measure writes no library, because its command fails.
    let failed_runs = context.log.borrow().failed_runs().to_vec();
    let library = if written.is_empty() || !failed_runs.is_empty() {
        None
    } else {
        Some(library_text(&context, options, written)?)
    };

    // summary and swap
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
    let (index_1, index_2) = grids[0].clone();
    let mut result = CellResult::new(&cell.name, &options.corner.name, index_1, index_2);
    let mut checks = Vec::new();

    // families, then the cell's capacitances
    let family_templates = std::mem::take(&mut templates.families);
    for (family_index, (grid, template)) in grids.into_iter().zip(family_templates).enumerate() {
        let work = FamilyWork::new(context, cell, family_index, &setting, template, grid);
        let done = characterise_family(work)?;
        result.anchor_runs += done.anchor_runs;
        result.side_runs += done.side_runs;
        result.proof_runs += done.proof_runs;
        result.rules.extend(done.rule);
        result.edges.extend(done.edges);
        result.arcs.extend(done.arcs);
        result
            .written
            .insert(cell.family[family_index].name.clone(), done.written);
        checks.extend(done.checks);
    }

    cell_capacitances(context, options, cell, &setting, &templates, &mut result);
    Ok((result, checks))
}

// ANCHOR FITS ALONE

// A family fitted from its anchors, with the template and side states that
// further decks of its outputs use
pub struct FittedFamily {
    pub family_index: usize,
    pub template: Template,
    pub edges: Vec<EdgeResult>,
    pub sides: BTreeMap<(String, Edge), usize>,
    pub anchor_runs: usize,
    pub side_runs: usize,
    pub failure: Option<String>,
}

pub fn fit_cell(
    context: &Session,
    options: &Options,
    cell: &CellDef,
    checked: CheckedCell,
) -> Result<(Netlist, Vec<FittedFamily>)> {
    let CheckedCell {
        netlist,
        grids,
        templates,
    } = checked;
    let setting = setting(context, options, &netlist);
    let mut families = Vec::new();
    for (family_index, (grid, template)) in grids.into_iter().zip(templates.families).enumerate() {
        let mut work = FamilyWork::new(context, cell, family_index, &setting, template, grid);
        let fitted = fit_family(&mut work)?;
        families.push(FittedFamily {
            family_index,
            template: work.template,
            edges: fitted.edges,
            sides: fitted.sides.chosen,
            anchor_runs: fitted.anchor_runs,
            side_runs: fitted.sides.runs,
            failure: work.failure,
        });
    }
    Ok((netlist, families))
}
