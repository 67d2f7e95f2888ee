use crate::cell::CellTable;
use crate::files;
use crate::kit::kit_corner;
use crate::pin_cap::{self, Figure, PinComparison};
use crate::prove::{self, bound};
use crate::result::{
    median, summarize, worst, CellResult, EdgeResult, PointCheck, PointKind, Quantity, Summary,
    REFINE_MAX_ADDED, REFINE_TOLERANCE,
};
use crate::stage::{Form, SLEW_DOMINATED};
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

pub fn cp_ratio(fitted: f64, node: f64) -> f64 {
    fitted / node
}

// No single band holds every clean ratio while catching a doubled or halved Cp
// (the clock gates read 0.51 at tt, the flops up to 1.25), so each arc edge is
// held to its own clean ratio at tt within this factor either way.
pub const CP_FACTOR: f64 = 1.4;

// band of the first fit
pub const CP_BAND_LOW: f64 = 0.65;
pub const CP_BAND_HIGH: f64 = 1.30;

pub fn cp_within(fitted: f64, ramped: f64, reference: f64) -> bool {
    let off = cp_ratio(fitted, ramped) / reference;
    reference > 0.0 && in_band(off, 1.0 / CP_FACTOR, CP_FACTOR)
}

fn in_band(ratio: f64, low: f64, high: f64) -> bool {
    ratio >= low && ratio <= high
}

// A band serves when it holds every clean ratio, while a doubled Cp on the
// edge with the lowest ratio and a halved Cp on the edge with the highest
// both fall outside it.
pub fn band_serves(low: f64, high: f64, ratios: &[f64]) -> Result<()> {
    if ratios.is_empty() {
        bail!("no clean Cp ratio to judge the band {low:.2} to {high:.2} by");
    }
    if let Some(bad) = ratios
        .iter()
        .find(|ratio| !(ratio.is_finite() && **ratio > 0.0))
    {
        bail!("clean Cp ratio {bad} is not a positive number");
    }
    let lowest = ratios.iter().copied().fold(f64::INFINITY, f64::min);
    let highest = ratios.iter().copied().fold(0.0, f64::max);
    let mut problems = Vec::new();
    for ratio in [lowest, highest] {
        if !in_band(ratio, low, high) {
            problems.push(format!("the clean ratio {ratio:.3} lies outside it"));
        }
    }
    if in_band(2.0 * lowest, low, high) {
        problems.push(format!(
            "a doubled Cp on the lowest clean ratio {lowest:.3} reads {:.3}, inside it",
            2.0 * lowest
        ));
    }
    if in_band(0.5 * highest, low, high) {
        problems.push(format!(
            "a halved Cp on the highest clean ratio {highest:.3} reads {:.3}, inside it",
            0.5 * highest
        ));
    }
    if !problems.is_empty() {
        problems.dedup();
        bail!("Cp band {low:.2} to {high:.2}: {}", problems.join("; "));
    }
    Ok(())
}

// one arc edge's reading
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CpCheck {
    pub fitted: f64,
    pub ramped: f64,
    pub held: f64,
    pub reference: Option<f64>,
}

impl CpCheck {
    pub fn ramped_ratio(&self) -> f64 {
        cp_ratio(self.fitted, self.ramped)
    }

    pub fn held_ratio(&self) -> f64 {
        cp_ratio(self.fitted, self.held)
    }

    // over the clean tt ratio
    pub fn off(&self) -> Option<f64> {
        self.reference
            .map(|reference| self.ramped_ratio() / reference)
    }

    pub fn within(&self) -> bool {
        self.reference
            .is_some_and(|reference| cp_within(self.fitted, self.ramped, reference))
    }
}

pub fn cp_check(edge: &EdgeResult) -> Option<CpCheck> {
    let (stage, node) = (edge.stage?, edge.cp_node?);
    Some(CpCheck {
        fitted: stage.cp,
        ramped: node.ramped,
        held: node.held,
        reference: edge.cp_reference,
    })
}

pub const R0_TOLERANCE: f64 = 0.1;

// R0 FROM THE SLOPE
// A second reading of R0 from the direct runs: at the smallest slew the delay
// grows by ln2 * R0 per farad between the two largest loads.
pub fn slope_resistance(checks: &[PointCheck], arc: &str) -> Option<f64> {
    let delays: Vec<&PointCheck> = checks
        .iter()
        .filter(|c| c.arc == arc && c.quantity == Quantity::Delay)
        .collect();
    let slew = delays.iter().map(|c| c.slew).fold(f64::INFINITY, f64::min);
    let mut row: Vec<(f64, f64)> = delays
        .iter()
        .filter(|c| c.slew == slew && c.kind != PointKind::Between)
        .map(|c| (c.load, c.measured))
        .collect();
    row.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
    row.dedup_by(|a, b| a.0 == b.0);
    let [.., (load_1, delay_1), (load_2, delay_2)] = row.as_slice() else {
        return None;
    };
    let resistance = (delay_2 - delay_1) / (load_2 - load_1) / std::f64::consts::LN_2;
    resistance.is_finite().then_some(resistance)
}

// MISSES
// misses as pending keys
pub fn misses(summary: &Summary) -> Vec<(String, String)> {
    let mut rows = Vec::new();
    for cell in &summary.cells {
        arc_misses(cell, &mut rows);
        refine_misses(cell, &mut rows);
        for edge in &cell.edges {
            edge_misses(&summary.checks, cell, edge, &mut rows);
        }
    }
    rows
}

fn arc_misses(cell: &CellResult, rows: &mut Vec<(String, String)>) {
    for arc in cell.arcs.iter().filter(|a| !a.passed) {
        rows.push((
            format!("{}/{}/{}", cell.cell, cell.corner, arc.arc),
            format!("left out: {}", arc.reason),
        ));
    }
    if !cell.arcs.iter().any(|a| a.passed) {
        rows.push((
            format!("busarc:liberty:{}/{}/present", cell.cell, cell.corner),
            "no arc passed the proof".into(),
        ));
    }
}

fn refine_misses(cell: &CellResult, rows: &mut Vec<(String, String)>) {
    for arc in &cell.arcs {
        let coarse: Vec<String> = cell
            .edges
            .iter()
            .filter(|edge| edge.arc == arc.arc)
            .flat_map(|edge| {
                edge.coarse
                    .iter()
                    .filter(|table| table.cells > 0)
                    .map(move |table| (edge, table))
            })
            .map(|(edge, table)| {
                format!(
                    "{} {:?} keeps {} of {} cells above {}%, worst {:.2}%",
                    edge.edge,
                    table.quantity,
                    table.cells,
                    table.total,
                    REFINE_TOLERANCE * 100.0,
                    table.worst * 100.0
                )
            })
            .collect();
        if !coarse.is_empty() {
            rows.push((format!("refine:{}/{}/{}", cell.cell, cell.corner, arc.arc), format!("after refinement with at most {REFINE_MAX_ADDED} added points per edge and quantity, {}", coarse.join("; "))));
        }
    }
}

fn edge_misses(
    checks: &[PointCheck],
    cell: &CellResult,
    edge: &EdgeResult,
    rows: &mut Vec<(String, String)>,
) {
    let name = format!("{}/{}/{}", cell.cell, edge.arc, edge.edge);
    if let (Some(stage), Some(slope)) = (edge.stage, slope_resistance(checks, &name)) {
        if (stage.r0 / slope - 1.0).abs() > R0_TOLERANCE {
            rows.push((
                format!(
                    "r0:{}/{}/{}/{}",
                    cell.cell, cell.corner, edge.arc, edge.edge
                ),
                format!(
                    "fitted R0 {:.0} ohm against {slope:.0} ohm from the slope of the direct runs",
                    stage.r0
                ),
            ));
        }
    }
    if let Some(check) = cp_check(edge).filter(|check| !check.within()) {
        let against = match (check.reference, check.off()) {
            (Some(reference), Some(off)) => format!(
                "off its clean ratio at tt ({reference:.3}) by a factor of {off:.2}, beyond {CP_FACTOR}"
            ),
            _ => "no clean ratio at tt to hold it to".to_string(),
        };
        rows.push((
            format!(
                "cp:{}/{}/{}/{}",
                cell.cell, cell.corner, edge.arc, edge.edge
            ),
            format!(
                "{against}: the fitted Cp of {} {} is {:.3} fF against {:.3} fF at the switching node, a ratio of {:.3}, and {:.3} fF held, a ratio of {:.2}",
                edge.arc,
                edge.edge,
                check.fitted * 1e15,
                check.ramped * 1e15,
                check.ramped_ratio(),
                check.held * 1e15,
                check.held_ratio()
            ),
        ));
    }
}

pub fn read_pending(path: &Path) -> Result<Vec<(String, String)>> {
    Ok(pending_lines(path)?
        .into_iter()
        .map(|(_, key, reason)| (key, reason))
        .collect())
}

// rows with line numbers
fn pending_lines(path: &Path) -> Result<Vec<(usize, String, String)>> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let mut parts = line.splitn(2, char::is_whitespace);
        let key = parts.next().unwrap_or_default().to_string();
        let reason = parts.next().unwrap_or_default().trim().to_string();
        if reason.is_empty() {
            bail!("{}:{}: row {key} has no reason", path.display(), number + 1);
        }
        rows.push((number + 1, key, reason));
    }
    Ok(rows)
}

// KEYS THAT CAN MATCH
pub const SIGNOFF_NAME: &str = "busarc";
pub const SIGNOFF_VARIANTS: [&str; 2] = ["ci", "release"];
pub const SIGNOFF_CHECKS: [&str; 9] = [
    "lock",
    "logic",
    "liberty",
    "arcs",
    "reference",
    "spec",
    "rebuilt",
    "goals",
    "faults",
];
pub const UNBUILT: [&str; 3] = ["part", "fault", "next"];

// The rows of a pending list, each checked against the cell table. A row that
// could never match a miss, or a key that stands twice, fails with its line.
pub fn read_checked_pending(path: &Path, cells: &CellTable) -> Result<Vec<(String, String)>> {
    let rows = pending_lines(path)?;
    let mut problems = Vec::new();
    let mut seen: Vec<(String, usize)> = Vec::new();
    for (line, key, _) in &rows {
        let plain = plain_key(key);
        match seen.iter().find(|(earlier, _)| *earlier == plain) {
            Some((_, first)) => problems.push(format!(
                "{}:{line}: {key} repeats the key of line {first}",
                path.display()
            )),
            None => seen.push((plain, *line)),
        }
        if let Err(error) = check_key(key, cells) {
            problems.push(format!("{}:{line}: {key}: {error:#}", path.display()));
        }
    }
    if !problems.is_empty() {
        bail!(
            "pending list {} has rows that can never match:\n  {}",
            path.display(),
            problems.join("\n  ")
        );
    }
    Ok(rows
        .into_iter()
        .map(|(_, key, reason)| (key, reason))
        .collect())
}

pub fn check_key(key: &str, cells: &CellTable) -> Result<()> {
    if GATE_KEYS
        .iter()
        .any(|gate| plain_key(key).starts_with(gate))
    {
        bail!("an accuracy gate may not stand on the pending list");
    }
    let Some((prefix, rest)) = key.split_once(':') else {
        return check_arc_key(key, cells, false);
    };
    match prefix {
        "cp" | "r0" => check_arc_key(rest, cells, true),
        "refine" => check_arc_key(rest, cells, false),
        _ if UNBUILT.contains(&prefix) => match rest {
            "" => bail!("the row names no {prefix}"),
            _ => Ok(()),
        },
        SIGNOFF_NAME => check_signoff_key(rest, cells),
        _ => match prefix
            .strip_prefix(SIGNOFF_NAME)
            .and_then(|rest| rest.strip_prefix('-'))
        {
            Some(variant) if SIGNOFF_VARIANTS.contains(&variant) => check_signoff_key(rest, cells),
            Some(variant) => bail!(
                "{variant} is not a signoff variant ({})",
                SIGNOFF_VARIANTS.join(", ")
            ),
            None => bail!("unknown prefix {prefix}:"),
        },
    }
}

// CELL/CORNER/ARC, or CELL/CORNER/ARC/EDGE
fn check_arc_key(text: &str, cells: &CellTable, with_edge: bool) -> Result<()> {
    let parts: Vec<&str> = text.split('/').collect();
    let (name, corner, arc) = match (parts.as_slice(), with_edge) {
        ([name, corner, arc], false) | ([name, corner, arc, _], true) => (*name, *corner, *arc),
        (_, false) => bail!("'{text}' is not CELL/CORNER/ARC"),
        (_, true) => bail!("'{text}' is not CELL/CORNER/ARC/EDGE"),
    };
    let cell = cells.get(name)?;
    kit_corner(corner)?;
    let known = cell.family.iter().any(|family| {
        family
            .outputs
            .iter()
            .any(|output| format!("{}->{output}", family.related_pin) == arc)
    });
    if !known {
        bail!("{name} has no arc {arc} in the cell table");
    }
    if with_edge && !matches!(parts[3], "rise" | "fall") {
        bail!("edge {} is neither rise nor fall", parts[3]);
    }
    Ok(())
}

// CHECK or CHECK:ITEM, where liberty:CELL/CORNER/present and
// liberty:CORNER/present must name a cell and a corner that exist.
fn check_signoff_key(text: &str, cells: &CellTable) -> Result<()> {
    let (check, item) = match text.split_once(':') {
        Some((check, item)) => (check, Some(item)),
        None => (text, None),
    };
    if !SIGNOFF_CHECKS.contains(&check) {
        bail!("signoff has no check {check}");
    }
    let Some(item) = item else { return Ok(()) };
    if item.is_empty() {
        bail!("the row names an empty item of {check}");
    }
    if let (true, Some(place)) = (check == "liberty", item.strip_suffix("/present")) {
        match place.split('/').collect::<Vec<_>>().as_slice() {
            [corner] => kit_corner(corner).map(|_| ())?,
            [name, corner] => {
                cells.get(name)?;
                kit_corner(corner)?;
            }
            _ => bail!("'{item}' is not CELL/CORNER/present or CORNER/present"),
        }
    }
    Ok(())
}

// An accuracy gate never stands on the list: signoff's arcs and reference
// checks, and our own proof, paths, ladder and median figures.
pub const GATE_KEYS: [&str; 6] = [
    "busarc:arcs",
    "busarc:reference",
    "proof:",
    "paths:",
    "ladder:",
    "median:",
];

pub fn gate_rows(pending: &[(String, String)]) -> Vec<String> {
    pending
        .iter()
        .filter(|(key, _)| {
            GATE_KEYS
                .iter()
                .any(|gate| plain_key(key).starts_with(gate))
        })
        .map(|(key, _)| key.clone())
        .collect()
}

// cells left out at a corner
pub fn left_out_cells(pending: &[(String, String)], corner: &str) -> Vec<String> {
    let tail = format!("/{corner}/present");
    pending
        .iter()
        .filter_map(|(key, _)| {
            plain_key(key)
                .strip_prefix("busarc:liberty:")?
                .strip_suffix(&tail)
                .map(str::to_string)
        })
        .filter(|cell| !cell.is_empty() && !cell.contains('/'))
        .collect()
}

// busarc-release:... counts as busarc:...
pub fn plain_key(key: &str) -> String {
    match key.split_once(':') {
        Some((name, rest)) if name.starts_with("busarc-") => format!("busarc:{rest}"),
        _ => key.to_string(),
    }
}

// A miss must stand on the list, and an own row of this corner whose arc now
// passes must come off it.
pub fn check_pending(summary: &Summary, pending: &[(String, String)]) -> Result<()> {
    let plain: Vec<String> = pending.iter().map(|(key, _)| plain_key(key)).collect();
    let listed: BTreeSet<&str> = plain.iter().map(String::as_str).collect();
    let missed = misses(summary);
    let mut problems: Vec<String> = gate_rows(pending)
        .into_iter()
        .map(|key| format!("{key} is an accuracy gate and may not stand in signoff/pending"))
        .collect();
    for (key, reason) in &missed {
        if !listed.contains(key.as_str()) {
            problems.push(format!(
                "{key} missed ({reason}) but is not in signoff/pending"
            ));
        }
    }
    for failed in &summary.failed_runs {
        problems.push(format!(
            "run could not be measured, so its check did not run: {failed}"
        ));
    }
    if summary.cells.is_empty() {
        problems.push(format!(
            "report for {} holds no cell, so nothing was checked",
            summary.corner
        ));
    }
    let missed_keys: BTreeSet<&str> = missed.iter().map(|(key, _)| key.as_str()).collect();
    let stale = |key: &str| listed.contains(key) && !missed_keys.contains(key);
    for cell in &summary.cells {
        stale_rows(cell, &stale, &mut problems);
    }
    if !problems.is_empty() {
        bail!("pending list out of step:\n  {}", problems.join("\n  "));
    }
    Ok(())
}

// stale own rows
fn stale_rows(cell: &CellResult, stale: &dyn Fn(&str) -> bool, problems: &mut Vec<String>) {
    for arc in &cell.arcs {
        let key = format!("{}/{}/{}", cell.cell, cell.corner, arc.arc);
        if stale(&key) {
            problems.push(format!("{key} passed but still stands in signoff/pending"));
        }
        let key = format!("refine:{key}");
        if stale(&key) {
            problems.push(format!(
                "{key} has no table cell above {}% but still stands in signoff/pending",
                REFINE_TOLERANCE * 100.0
            ));
        }
    }
    for edge in &cell.edges {
        for check in ["cp", "r0"] {
            let key = format!(
                "{check}:{}/{}/{}/{}",
                cell.cell, cell.corner, edge.arc, edge.edge
            );
            if stale(&key) {
                if edge.stage.is_none() {
                    problems.push(format!("{key} stands in signoff/pending, but the edge has no fit, so its comparison did not run"));
                } else {
                    problems.push(format!(
                        "{key} is within tolerance but still stands in signoff/pending"
                    ));
                }
            }
        }
    }
}

// REPORT
fn full_sweep(cell: &CellResult) -> usize {
    cell.index_1.len() * cell.index_2.len()
}

// between points per arc edge
fn between_counts(summary: &Summary) -> String {
    let mut per_edge: BTreeMap<&str, usize> = BTreeMap::new();
    for check in summary
        .checks
        .iter()
        .filter(|c| c.kind == PointKind::Between && c.quantity == Quantity::Delay)
    {
        *per_edge.entry(check.arc.as_str()).or_default() += 1;
    }
    let counts: BTreeSet<usize> = per_edge.values().copied().collect();
    match counts.len() {
        0 => "none".to_string(),
        _ => counts
            .iter()
            .map(usize::to_string)
            .collect::<Vec<_>>()
            .join(" or "),
    }
}

fn coarse_cells(edge: &EdgeResult) -> String {
    if edge.coarse.is_empty() {
        return "none".into();
    }
    let parts: Vec<String> = edge
        .coarse
        .iter()
        .map(|table| {
            let name = table.quantity.name();
            if table.cells == 0 {
                format!("{name} 0 of {}", table.total)
            } else {
                format!(
                    "{name} {} of {} (worst {:.2}%)",
                    table.cells,
                    table.total,
                    table.worst * 100.0
                )
            }
        })
        .collect();
    parts.join(", ")
}

fn class_of(cell: &CellResult, arc: &str) -> &'static str {
    cell.arcs
        .iter()
        .find(|a| a.arc == arc)
        .map(|a| a.class.label())
        .unwrap_or("unclassed arcs")
}

pub fn render(summary: &Summary) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# BUSARC report, corner {}\n", summary.corner)?;
    match (&summary.library, summary.failed_runs.len()) {
        (Some(path), _) => writeln!(out, "Library written: `{path}`.\n")?,
        (None, 0) => writeln!(out, "No library written: no arc passed the proof.\n")?,
        (None, failed) => writeln!(
            out,
            "No library written: {failed} runs could not be measured (see Failed runs).\n"
        )?,
    }

    render_runs(&mut out, summary)?;
    render_forms(&mut out, summary)?;
    render_side_states(&mut out, summary)?;
    render_stats(&mut out, summary)?;
    render_proof(&mut out, summary)?;
    render_classes(&mut out, summary)?;
    render_capacitance(&mut out, summary)?;
    render_misses(&mut out, summary)?;
    Ok(out)
}

fn render_runs(out: &mut String, summary: &Summary) -> Result<()> {
    writeln!(out, "## Runs\n")?;
    writeln!(out, "| Cell | Families | Anchor decks (shared by the family's tables) | Side-state decks | Full sweep per table | Proof decks | Capacitance decks |")?;
    writeln!(out, "| --- | --- | --- | --- | --- | --- | --- |")?;
    for cell in &summary.cells {
        writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} | {} |",
            cell.cell,
            cell.written.len(),
            cell.anchor_runs,
            cell.side_runs,
            full_sweep(cell),
            cell.proof_runs,
            cell.cap_runs
        )?;
    }
    Ok(())
}

fn render_forms(out: &mut String, summary: &Summary) -> Result<()> {
    writeln!(out, "\n## Stage form\n")?;
    writeln!(out, "A family is slew-dominated when, on any arc edge, its transition at the smallest load and the slowest anchor slew exceeds {SLEW_DOMINATED} times the one at the fastest. Such a family takes the root floor and eight more anchors. The ratio is read from the nine anchors before any proof run.\n")?;
    writeln!(
        out,
        "| Cell | Family | Steepest arc edge | Slew ratio | Verdict | Anchors per side state |"
    )?;
    writeln!(out, "| --- | --- | --- | --- | --- | --- |")?;
    for cell in &summary.cells {
        for rule in &cell.rules {
            let verdict = match rule.form {
                Form::Root => "slew-dominated, root floor",
                Form::Linear => "linear floor",
            };
            writeln!(
                out,
                "| {} | {} | {} | {:.2} | {verdict} | {} |",
                cell.cell, rule.family, rule.arc, rule.ratio, rule.anchors
            )?;
        }
    }
    Ok(())
}

fn render_side_states(out: &mut String, summary: &Summary) -> Result<()> {
    let searched: Vec<_> = summary
        .cells
        .iter()
        .flat_map(|cell| cell.edges.iter().map(move |edge| (cell, edge)))
        .filter(|(_, edge)| edge.side_delays.len() > 1)
        .collect();
    if !searched.is_empty() {
        writeln!(out, "\nSide states were searched at the middle anchor. Each arc keeps the state whose rise and fall delays add up to the most. The last column is how much faster the kept state is than the slowest state of that edge alone.\n")?;
        writeln!(out, "| Arc edge | Kept side state | Delays over the allowed states | Short of the edge's slowest |")?;
        writeln!(out, "| --- | --- | --- | --- |")?;
        for (cell, edge) in searched {
            let delays: Vec<String> = edge
                .side_delays
                .iter()
                .map(|(state, delay)| format!("{state}: {:.2} ps", delay * 1e12))
                .collect();
            let kept = edge
                .side_delays
                .iter()
                .find(|(state, _)| *state == edge.side)
                .map(|(_, delay)| *delay)
                .unwrap_or(f64::NAN);
            let slowest = edge
                .side_delays
                .iter()
                .map(|(_, delay)| *delay)
                .fold(f64::NEG_INFINITY, f64::max);
            writeln!(
                out,
                "| {}/{}/{} | {} | {} | {:.2} ps |",
                cell.cell,
                edge.arc,
                edge.edge,
                edge.side,
                delays.join(", "),
                (slowest - kept) * 1e12
            )?;
        }
    }
    Ok(())
}

fn render_stats(out: &mut String, summary: &Summary) -> Result<()> {
    let stats = &summary.stats;
    let cpu = median(&stats.cpu_seconds)
        .map(|m| format!("{m:.2} s"))
        .unwrap_or_else(|| "none".into());
    writeln!(
        out,
        "\nThis run simulated {} decks, took {} from the cache, had {} fail and refused the values of {}. Per deck, as each was simulated (cached ones included), the median CPU time is {cpu} and the total {:.0} s.\n",
        stats.fresh,
        stats.cached,
        stats.failed,
        stats.refused,
        stats.cpu_seconds.iter().sum::<f64>().abs()
    )?;
    Ok(())
}

fn render_proof(out: &mut String, summary: &Summary) -> Result<()> {
    writeln!(out, "## Proof\n")?;
    writeln!(
        out,
        "Bound: {}% or {} ps, whichever is larger. Every written grid point was checked, anchors against their own runs and all others against direct runs, and so were the between points of each family ({} per arc edge), each inside a written interval in both axes. A written table is refined where bilinear reading leaves the stage by more than {}%, with at most {} added points per arc edge and quantity, and the Coarse column counts the table cells still above that.\n",
        prove::BOUND_PERCENT,
        prove::BOUND_SECONDS * 1e12,
        between_counts(summary),
        REFINE_TOLERANCE * 100.0,
        REFINE_MAX_ADDED
    )?;
    writeln!(
        out,
        "The fitted Cp is divided by the output node's charge over swing with the stage gate ramped against the output, and that ratio must lie within a factor of {CP_FACTOR} of the arc edge's clean ratio at tt (in brackets, from the table beside the cell table). The node with the gate held by the cell is listed beside it.\n"
    )?;
    writeln!(out, "| Arc edge | Written | Worst / bound | Delay worst / bound | Transition worst / bound | Worst point | Worst error | Points | Coarse | Fitted Cp | Ramped node | Cp / ramped | Held node | Cp / held | Fitted R0 | R0 from slope |")?;
    writeln!(
        out,
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    )?;
    for cell in &summary.cells {
        for edge in &cell.edges {
            proof_row(out, summary, cell, edge)?;
        }
    }
    Ok(())
}

fn proof_row(
    out: &mut String,
    summary: &Summary,
    cell: &CellResult,
    edge: &EdgeResult,
) -> Result<()> {
    let name = format!("{}/{}/{}", cell.cell, edge.arc, edge.edge);
    let mine: Vec<PointCheck> = summary
        .checks
        .iter()
        .filter(|c| c.arc == name)
        .cloned()
        .collect();
    let written = cell.arcs.iter().any(|a| a.arc == edge.arc && a.passed);
    let [cp, ramped, ramped_ratio, held, held_ratio] = cp_columns(edge);
    let fitted_r0 = edge
        .stage
        .map(|s| format!("{:.0} ohm", s.r0))
        .unwrap_or_default();
    let slope_r0 = slope_resistance(&summary.checks, &name)
        .map(|r| format!("{r:.0} ohm"))
        .unwrap_or_else(|| "none".into());
    let quantity_worst = |quantity: Quantity| -> String {
        let list: Vec<PointCheck> = mine
            .iter()
            .filter(|c| c.quantity == quantity)
            .cloned()
            .collect();
        worst(&list)
            .map(|w| format!("{:.2}", w.ratio()))
            .unwrap_or_else(|_| "none".into())
    };
    let point = worst(&mine)
        .map(|w| {
            format!(
                "{} at {:.1} ps, {:.1} fF: {:.2} ps against {:.2} ps",
                w.quantity.name(),
                w.slew * 1e12,
                w.load * 1e15,
                w.predicted * 1e12,
                w.measured * 1e12
            )
        })
        .unwrap_or_else(|_| "none".into());
    writeln!(
                out,
                "| {name} | {} | {} | {} | {} | {point} | {} | {} | {} | {cp} | {ramped} | {ramped_ratio} | {held} | {held_ratio} | {fitted_r0} | {slope_r0} |",
                if written { "yes" } else { "no" },
                edge.worst_ratio.map(|r| format!("{r:.2}")).unwrap_or_else(|| "none".into()),
                quantity_worst(Quantity::Delay),
                quantity_worst(Quantity::Transition),
                edge.worst_percent.map(|p| format!("{p:.2}%")).unwrap_or_else(|| "none".into()),
                mine.len(),
                coarse_cells(edge)
            )?;
    Ok(())
}

// fitted, ramped, ratio, held, ratio
fn cp_columns(edge: &EdgeResult) -> [String; 5] {
    let farads = |value: f64| format!("{:.3} fF", value * 1e15);
    match (cp_check(edge), edge.stage) {
        (Some(check), _) => [
            farads(check.fitted),
            farads(check.ramped),
            match check.reference {
                Some(reference) => format!("{:.3} ({reference:.3})", check.ramped_ratio()),
                None => format!("{:.3} (no clean ratio)", check.ramped_ratio()),
            },
            farads(check.held),
            format!("{:.2}", check.held_ratio()),
        ],
        (None, Some(stage)) => [
            farads(stage.cp),
            "not measured".into(),
            "none".into(),
            "not measured".into(),
            "none".into(),
        ],
        (None, None) => ["no fit".into(), "".into(), "".into(), "".into(), "".into()],
    }
}

fn render_classes(out: &mut String, summary: &Summary) -> Result<()> {
    writeln!(out, "\n## Arc classes\n")?;
    writeln!(
        out,
        "| Class | Quantity | Points | Worst / bound | Median / bound |"
    )?;
    writeln!(out, "| --- | --- | --- | --- | --- |")?;
    let mut classes: Vec<(&str, Quantity, Vec<PointCheck>)> = Vec::new();
    for cell in &summary.cells {
        for check in summary
            .checks
            .iter()
            .filter(|c| c.arc.starts_with(&format!("{}/", cell.cell)))
        {
            let arc = check.arc.split('/').nth(1).unwrap_or("");
            let class = class_of(cell, arc);
            match classes
                .iter_mut()
                .find(|(c, q, _)| *c == class && *q == check.quantity)
            {
                Some((_, _, list)) => list.push(check.clone()),
                None => classes.push((class, check.quantity, vec![check.clone()])),
            }
        }
    }
    for (class, quantity, list) in &classes {
        let summary = summarize(list)?;
        writeln!(
            out,
            "| {class} | {quantity:?} | {} | {:.2} | {:.2} |",
            summary.count, summary.worst_ratio, summary.median_ratio
        )?;
    }
    Ok(())
}

// INPUT PIN CAPACITANCE
fn render_capacitance(out: &mut String, summary: &Summary) -> Result<()> {
    let comparisons: Vec<PinComparison> = summary
        .cells
        .iter()
        .flat_map(|cell| {
            cell.pin_caps
                .iter()
                .map(|caps| pin_cap::compare_pin(&cell.cell, caps))
        })
        .collect();
    writeln!(out, "\n## Input pin capacitance\n")?;
    writeln!(
        out,
        "Each figure is the mean over the pin's side states of the charge drawn during the pin's own 100 ps ramp, divided by the supply. The difference is relative to the kit."
    )?;
    writeln!(out, "\n| Cell | Pin | Class | Capacitance | Kit | Difference | Rise | Kit | Difference | Fall | Kit | Difference |")?;
    writeln!(
        out,
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    )?;
    for comparison in &comparisons {
        write!(
            out,
            "| {} | {} | {} |",
            comparison.cell, comparison.pin, comparison.class
        )?;
        for figure in FIGURES {
            let compared = comparison.figure(figure);
            write!(
                out,
                " {} | {} | {} |",
                femtofarads(compared.ours),
                femtofarads(compared.kit),
                signed_percent(compared.difference)
            )?;
        }
        writeln!(out)?;
    }
    render_pin_classes(out, &comparisons)?;
    render_settling(out, summary)
}

const FIGURES: [Figure; 3] = [Figure::Capacitance, Figure::Rise, Figure::Fall];

fn render_pin_classes(out: &mut String, comparisons: &[PinComparison]) -> Result<()> {
    if comparisons.is_empty() {
        return Ok(());
    }
    writeln!(
        out,
        "\nThe differences per pin class are reported, not gated.\n"
    )?;
    writeln!(out, "| Class | Pins | Capacitance median | Capacitance worst | Rise median | Rise worst | Fall median | Fall worst |")?;
    writeln!(out, "| --- | --- | --- | --- | --- | --- | --- | --- |")?;
    let by_figure = FIGURES
        .iter()
        .map(|&figure| pin_cap::class_summaries(comparisons, figure))
        .collect::<Result<Vec<_>>>()?;
    for (row, class) in by_figure[0].iter().enumerate() {
        write!(out, "| {} | {} |", class.class, class.pins)?;
        for summaries in &by_figure {
            let summary = &summaries[row];
            write!(
                out,
                " {} | {} |",
                signed_percent(summary.median),
                signed_percent(summary.worst)
            )?;
        }
        writeln!(out)?;
    }
    Ok(())
}

// Sign-off tools may integrate the pin current past the ramp, so the settled
// charge is shown beside the written one.
fn render_settling(out: &mut String, summary: &Summary) -> Result<()> {
    writeln!(out, "\n### Window and settling\n")?;
    writeln!(
        out,
        "| Cell | Pin | Side state | Rise window | Rise settled | Fall window | Fall settled |"
    )?;
    writeln!(out, "| --- | --- | --- | --- | --- | --- | --- |")?;
    for cell in &summary.cells {
        for caps in &cell.pin_caps {
            for side in &caps.runs {
                let run = &side.run;
                writeln!(
                    out,
                    "| {} | {} | {} | {} | {} | {} | {} |",
                    cell.cell,
                    caps.pin,
                    side.state,
                    femtofarads(run.rise),
                    femtofarads(run.rise_settled),
                    femtofarads(run.fall),
                    femtofarads(run.fall_settled)
                )?;
            }
        }
    }
    Ok(())
}

fn femtofarads(value: f64) -> String {
    format!("{:.3} fF", value * 1e15)
}

fn signed_percent(value: f64) -> String {
    format!("{:+.1}%", 100.0 * value)
}

fn render_misses(out: &mut String, summary: &Summary) -> Result<()> {
    let misses = misses(summary);
    writeln!(out, "\n## Misses\n")?;
    if misses.is_empty() {
        writeln!(out, "None.")?;
    }
    for (key, reason) in &misses {
        writeln!(out, "- `{key}`: {reason}")?;
    }
    if !summary.failed_runs.is_empty() {
        writeln!(out, "\n## Failed runs\n")?;
        for failed in &summary.failed_runs {
            writeln!(out, "- {failed}")?;
        }
    }
    Ok(())
}

pub fn report_paths(dir: &Path, corner: &str) -> [std::path::PathBuf; 2] {
    [
        dir.join(format!("{corner}.json")),
        dir.join(format!("{corner}.md")),
    ]
}

fn csv_field(text: &str) -> String {
    if text.contains([',', '"', '\n']) {
        format!("\"{}\"", text.replace('"', "\"\""))
    } else {
        text.to_string()
    }
}

// errors csv
pub fn write_errors(path: &Path, checks: &[PointCheck]) -> Result<()> {
    let mut text = String::from(
        "arc,quantity,kind,slew_ns,load_pf,predicted_ps,measured_ps,error_ps,bound_ps,ratio\n",
    );
    for check in checks {
        writeln!(
            text,
            "{},{},{},{:.6},{:.6},{:.4},{:.4},{:.4},{:.4},{:.5}",
            csv_field(&check.arc),
            check.quantity.name(),
            check.kind.name(),
            check.slew * 1e9,
            check.load * 1e12,
            check.predicted * 1e12,
            check.measured * 1e12,
            (check.predicted - check.measured) * 1e12,
            bound(check.measured) * 1e12,
            check.ratio()
        )?;
    }
    files::write_atomic(path, text)
}

// Every number stands as a number: a value that serde would write as null
// (NaN, an infinity or a stray None) is refused before anything is written.
pub fn write(dir: &Path, summary: &Summary) -> Result<()> {
    let value = serde_json::to_value(summary)?;
    if let Some(place) = first_null(&value, "report") {
        bail!("report for {} holds no number at {place}", summary.corner);
    }
    let [json, markdown] = report_paths(dir, &summary.corner);
    let text = render(summary)?;
    files::write_atomic(&json, serde_json::to_string_pretty(&value)?)?;
    files::write_atomic(&markdown, text)
}

fn first_null(value: &serde_json::Value, place: &str) -> Option<String> {
    match value {
        serde_json::Value::Null => Some(place.to_string()),
        serde_json::Value::Array(items) => items
            .iter()
            .enumerate()
            .find_map(|(i, item)| first_null(item, &format!("{place}[{i}]"))),
        serde_json::Value::Object(map) => map
            .iter()
            .find_map(|(key, item)| first_null(item, &format!("{place}.{key}"))),
        _ => None,
    }
}

// The writer never writes null, so a null comes from an edit or a fault.
pub fn read(path: &Path) -> Result<Summary> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let value: serde_json::Value =
        serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    if let Some(place) = first_null(&value, "report") {
        bail!(
            "{} holds null at {place}, where the writer puts a number",
            path.display()
        );
    }
    serde_json::from_value(value).with_context(|| format!("parsing {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::result::{ArcGroup, ArcResult, CoarseTable, Edge, EdgeResult, NodeCp, RunStats};
    use crate::stage::Stage;

    fn stage(cp: f64) -> Stage {
        let levels = crate::stage::Levels {
            delay: 2f64.ln(),
            start: 1.25f64.ln(),
            end: 5f64.ln(),
        };
        Stage {
            a: 1e-10,
            b: 0.0,
            c: 0.0,
            r0: 3e3,
            cp,
            tau0: 5e-11,
            tau1: 0.0,
            tau2: 0.0,
            alpha: 0.5,
            k_tr: 0.7,
            floor: crate::stage::Floor::Linear,
            levels,
        }
    }

    fn summary(passed: bool, cp: f64) -> Summary {
        let edge = EdgeResult {
            arc: "CLK->Q".into(),
            output: "Q".into(),
            edge: Edge::Rise,
            side: String::new(),
            side_delays: vec![],
            anchors: Vec::new(),
            stage: Some(stage(cp)),
            failure: None,
            worst_ratio: Some(0.5),
            worst_percent: Some(2.5),
            cp_node: Some(NodeCp {
                held: 1.1e-15,
                ramped: 2e-15,
            }),
            cp_reference: Some(0.8),
            coarse: vec![
                CoarseTable {
                    quantity: Quantity::Delay,
                    cells: 0,
                    total: 144,
                    worst: 0.004,
                },
                CoarseTable {
                    quantity: Quantity::Transition,
                    cells: 0,
                    total: 144,
                    worst: 0.009,
                },
            ],
        };
        let arc = ArcResult {
            family: "clk".into(),
            class: ArcGroup::Edge,
            arc: "CLK->Q".into(),
            output: "Q".into(),
            related_pin: "CLK".into(),
            passed,
            worst_ratio: Some(if passed { 0.5 } else { 1.5 }),
            reason: if passed {
                String::new()
            } else {
                "rise delay 1.5 times the bound".into()
            },
        };
        Summary {
            corner: "tt".into(),
            library: None,
            cells: vec![CellResult {
                edges: vec![edge],
                arcs: vec![arc],
                anchor_runs: 8,
                proof_runs: 53,
                cap_runs: 7,
                ..CellResult::new("sg13g2_dfrbp_1", "tt", vec![], vec![])
            }],
            checks: vec![],
            stats: RunStats::default(),
            failed_runs: vec![],
        }
    }

    fn row(key: &str) -> (String, String) {
        (key.to_string(), "reason".to_string())
    }

    fn delay(load: f64, measured: f64, slew: f64) -> PointCheck {
        PointCheck {
            arc: "x/CLK->Q/rise".into(),
            quantity: Quantity::Delay,
            kind: PointKind::Grid,
            slew,
            load,
            predicted: measured,
            measured,
        }
    }

    #[test]
    fn slope_resistance_by_hand() {
        // 4 kohm: 0.12 pF more load adds ln2 * 4e3 * 0.12e-12 = 332.7 ps
        let extra = std::f64::consts::LN_2 * 4e3 * 0.12e-12;
        let checks = [
            delay(0.3e-12, 1e-9 + extra, 18.6e-12),
            delay(0.18e-12, 1e-9, 18.6e-12),
            delay(0.1e-12, 0.5e-9, 18.6e-12),
            delay(0.3e-12, 9e-9, 2.5e-9),
        ];
        let found = slope_resistance(&checks, "x/CLK->Q/rise").unwrap();
        assert!((found - 4e3).abs() < 1e-6, "{found}");
        assert!(slope_resistance(&checks[..1], "x/CLK->Q/rise").is_none());
        assert!(slope_resistance(&checks, "x/CLK->Q/fall").is_none());
    }

    #[test]
    fn r0_far_from_its_slope_is_a_miss() {
        let mut far = summary(true, 2e-15);
        let extra = std::f64::consts::LN_2 * 3.35e3 * 0.12e-12;
        far.checks = vec![
            delay(0.18e-12, 1e-9, 18.6e-12),
            delay(0.3e-12, 1e-9 + extra, 18.6e-12),
        ];
        for check in &mut far.checks {
            check.arc = "sg13g2_dfrbp_1/CLK->Q/rise".into();
        }
        let keys: Vec<String> = misses(&far).into_iter().map(|(key, _)| key).collect();
        assert_eq!(keys, ["r0:sg13g2_dfrbp_1/tt/CLK->Q/rise"]);
        let extra = std::f64::consts::LN_2 * 3.0e3 * 0.12e-12;
        far.checks[1].measured = 1e-9 + extra;
        assert!(misses(&far).is_empty());
    }

    // A written table that keeps a cell above the refinement's tolerance is a
    // listed miss of its arc, and its row must go once the table is fine.
    #[test]
    fn a_coarse_table_is_a_refine_row() {
        let mut coarse = summary(true, 2e-15);
        coarse.cells[0].edges[0].coarse[1].cells = 3;
        coarse.cells[0].edges[0].coarse[1].worst = 0.0183;
        let found = misses(&coarse);
        assert_eq!(found.len(), 1, "{found:?}");
        assert_eq!(found[0].0, "refine:sg13g2_dfrbp_1/tt/CLK->Q");
        assert!(
            found[0]
                .1
                .contains("rise Transition keeps 3 of 144 cells above 1%, worst 1.83%"),
            "{}",
            found[0].1
        );
        assert!(check_pending(&coarse, &[row("refine:sg13g2_dfrbp_1/tt/CLK->Q")]).is_ok());
        assert!(check_pending(&coarse, &[]).is_err());
        let text = render(&coarse).unwrap();
        assert!(
            text.contains("delay 0 of 144, transition 3 of 144 (worst 1.83%)"),
            "{text}"
        );

        let fine = summary(true, 2e-15);
        assert!(misses(&fine).is_empty());
        let error = check_pending(&fine, &[row("refine:sg13g2_dfrbp_1/tt/CLK->Q")]).unwrap_err();
        assert!(
            error.to_string().contains("no table cell above 1%"),
            "{error}"
        );
    }

    // The full sweep is the kit grid of the cell, not a fixed 49.
    #[test]
    fn full_sweep_follows_the_kit_grid() {
        let mut small = summary(true, 2e-15);
        small.cells[0].index_1 = vec![1e-11, 2e-11, 4e-11];
        small.cells[0].index_2 = vec![1e-15, 2e-15, 4e-15, 8e-15, 1.6e-14];
        let text = render(&small).unwrap();
        assert!(
            text.contains("| sg13g2_dfrbp_1 | 0 | 8 | 0 | 15 | 53 | 7 |"),
            "{text}"
        );
        assert!(
            text.contains("between points of each family (none per arc edge)"),
            "{text}"
        );

        // between points counted from the proof, per arc edge
        let between = |arc: &str, slew: f64| PointCheck {
            kind: PointKind::Between,
            arc: arc.into(),
            ..delay(2e-15, 1e-10, slew)
        };
        small.checks = vec![
            between("a/CLK->Q/rise", 1e-11),
            between("a/CLK->Q/rise", 2e-11),
            between("a/CLK->Q/fall", 1e-11),
        ];
        let text = render(&small).unwrap();
        assert!(text.contains("(1 or 2 per arc edge)"), "{text}");
    }

    #[test]
    fn cp_factor_edges_around_the_clean_ratio() {
        let clean = 0.8;
        assert!(cp_within(clean * 1.399e-15, 1e-15, clean));
        assert!(!cp_within(clean * 1.401e-15, 1e-15, clean));
        assert!(cp_within(clean / 1.399 * 1e-15, 1e-15, clean));
        assert!(!cp_within(clean / 1.401 * 1e-15, 1e-15, clean));
        assert!(!cp_within(1e-15, 0.0, clean));
        assert!(!cp_within(f64::NAN, 1e-15, clean));
        assert!(!cp_within(1e-15, 1e-15, 0.0));
    }

    #[test]
    fn cp_without_a_clean_ratio_is_a_miss() {
        let check = CpCheck {
            fitted: 2e-15,
            ramped: 2.5e-15,
            held: 1.8e-15,
            reference: None,
        };
        assert!(!check.within());
        assert_eq!(check.off(), None);
        let held = CpCheck {
            reference: Some(0.8),
            ..check
        };
        assert!(held.within());
        assert!((held.off().unwrap() - 1.0).abs() < 1e-12);
    }

    #[test]
    fn band_must_hold_the_clean_ratios_and_catch_a_factor_of_two() {
        band_serves(0.65, 1.30, &[0.69, 1.22]).unwrap();
        band_serves(0.65, 1.30, &[1.22, 0.69]).unwrap();
        band_serves(0.65, 1.30, &[1.0]).unwrap();

        // a clean ratio just past each end
        for (ratios, word) in [
            (vec![0.649, 1.0], "clean ratio 0.649 lies outside"),
            (vec![1.0, 1.301], "clean ratio 1.301 lies outside"),
        ] {
            let error = band_serves(0.65, 1.30, &ratios).unwrap_err().to_string();
            assert!(error.contains(word), "{ratios:?}: {error}");
        }

        // 40% around one passes a doubled 0.69 and a halved 1.22
        for ratios in [[0.69, 1.22], [1.22, 0.69]] {
            let error = band_serves(0.60, 1.40, &ratios).unwrap_err().to_string();
            assert!(
                error.contains("doubled Cp on the lowest clean ratio 0.690 reads 1.380")
                    && error.contains("halved Cp on the highest clean ratio 1.220 reads 0.610"),
                "{ratios:?}: {error}"
            );
        }

        // a doubled lowest just inside and just outside the top
        assert!(band_serves(0.60, 1.30, &[0.649, 1.0]).is_err());
        assert!(band_serves(0.60, 1.30, &[0.651, 1.0]).is_ok());
        assert!(band_serves(0.60, 1.30, &[1.0, 0.651]).is_ok());

        // a halved highest just inside and just outside the bottom
        assert!(band_serves(0.65, 1.40, &[1.0, 1.31]).is_err());
        assert!(band_serves(0.65, 1.40, &[1.0, 1.29]).is_ok());
        assert!(band_serves(0.65, 1.40, &[1.29, 1.0]).is_ok());

        // missing or garbled ratios
        assert!(band_serves(0.65, 1.30, &[])
            .unwrap_err()
            .to_string()
            .contains("no clean Cp ratio"));
        for bad in [f64::NAN, 0.0, -1.0, f64::INFINITY] {
            assert!(band_serves(0.65, 1.30, &[1.0, bad]).is_err(), "{bad}");
        }
    }

    #[test]
    fn a_listed_miss_passes_and_an_unlisted_one_fails() {
        let missed = summary(false, 2e-15);
        let rows = [
            row("sg13g2_dfrbp_1/tt/CLK->Q"),
            row("busarc:liberty:sg13g2_dfrbp_1/tt/present"),
        ];
        assert!(check_pending(&missed, &rows).is_ok());
        assert!(check_pending(&missed, &rows[..1]).is_err());
        let error = check_pending(&missed, &[]).unwrap_err();
        assert!(
            error.to_string().contains("sg13g2_dfrbp_1/tt/CLK->Q"),
            "{error}"
        );
    }

    #[test]
    fn a_passing_arc_must_leave_the_list() {
        let passed = summary(true, 2e-15);
        assert!(check_pending(&passed, &[]).is_ok());
        assert!(check_pending(&passed, &[row("sg13g2_dfrbp_1/tt/CLK->Q")]).is_err());
    }

    #[test]
    fn cp_miss_is_listed() {
        let far = summary(true, 3e-15);
        let keys: Vec<String> = misses(&far).into_iter().map(|(key, _)| key).collect();
        assert_eq!(keys, ["cp:sg13g2_dfrbp_1/tt/CLK->Q/rise"]);
        assert!(check_pending(&far, &[]).is_err());
        assert!(check_pending(&far, &[row("cp:sg13g2_dfrbp_1/tt/CLK->Q/rise")]).is_ok());
        assert!(check_pending(
            &summary(true, 2e-15),
            &[row("cp:sg13g2_dfrbp_1/tt/CLK->Q/rise")]
        )
        .is_err());
    }

    #[test]
    fn gate_rows_fail() {
        let passed = summary(true, 2e-15);
        for key in [
            "busarc:arcs:sg13g2_dfrbp_1",
            "busarc:reference",
            "paths:shift",
        ] {
            assert!(check_pending(&passed, &[row(key)]).is_err(), "{key}");
        }
        assert!(check_pending(&passed, &[row("busarc:liberty:ss/present")]).is_ok());
        assert!(check_pending(&passed, &[row("busarc-release:arcs:sg13g2_dfrbp_1")]).is_err());
    }

    #[test]
    fn left_out_cells_per_corner() {
        let rows = [
            row("busarc-release:liberty:sg13g2_slgcp_1/tt/present"),
            row("busarc:liberty:sg13g2_dlhq_1/ss/present"),
            row("busarc:liberty:ff/present"),
            row("sg13g2_slgcp_1/tt/CLK->GCLK"),
        ];
        assert_eq!(left_out_cells(&rows, "tt"), ["sg13g2_slgcp_1"]);
        assert_eq!(left_out_cells(&rows, "ss"), ["sg13g2_dlhq_1"]);
        assert!(left_out_cells(&rows, "ff").is_empty());
        assert!(left_out_cells(&[], "tt").is_empty());
    }

    #[test]
    fn a_variant_row_stands_for_its_miss() {
        let missed = summary(false, 2e-15);
        let narrowed = [
            row("sg13g2_dfrbp_1/tt/CLK->Q"),
            row("busarc-release:liberty:sg13g2_dfrbp_1/tt/present"),
        ];
        assert!(check_pending(&missed, &narrowed).is_ok());
        assert_eq!(
            plain_key("busarc-ci:liberty:tt/present"),
            "busarc:liberty:tt/present"
        );
        assert_eq!(
            plain_key("busarcs:liberty:tt/present"),
            "busarcs:liberty:tt/present"
        );
        assert_eq!(
            plain_key("cp:sg13g2_dfrbp_1/tt/CLK->Q/rise"),
            "cp:sg13g2_dfrbp_1/tt/CLK->Q/rise"
        );
    }

    #[test]
    fn pending_rows_need_a_reason() {
        let path = std::env::temp_dir().join(format!("busarc-pending-{}", std::process::id()));
        std::fs::write(&path, "part:wires  not built yet\n").unwrap();
        assert_eq!(
            read_pending(&path).unwrap(),
            [("part:wires".to_string(), "not built yet".to_string())]
        );
        std::fs::write(&path, "part:wires\n").unwrap();
        assert!(read_pending(&path).is_err());
        assert!(read_pending(Path::new("/nonexistent/pending")).is_err());
    }

    // ROWS THAT CAN NEVER MATCH
    fn table() -> CellTable {
        CellTable::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml")).unwrap()
    }

    fn pending_case(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/pending")
            .join(name)
    }

    #[test]
    fn committed_pending_list_passes_its_check() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
        assert_eq!(
            read_checked_pending(&path, &table()).unwrap(),
            read_pending(&path).unwrap()
        );
    }

    #[test]
    fn every_key_form_passes() {
        let rows = read_checked_pending(&pending_case("every_form"), &table()).unwrap();
        assert_eq!(rows.len(), 13);
    }

    #[test]
    fn rows_that_never_match_name_file_and_line() {
        for (name, words) in [
            ("duplicate", &[":3: sg13g2_dfrbp_2/ss/CLK->Q repeats the key of line 1"][..]),
            ("duplicate_variant", &[":3: busarc-release:liberty:sg13g2_slgcp_1/tt/present repeats the key of line 1"]),
            ("prefix", &[":2: cq:sg13g2_dfrbp_1/tt/CLK->Q/rise: unknown prefix cq:"]),
            ("arc", &[":2: sg13g2_dfrbp_1/tt/CLK->QN: sg13g2_dfrbp_1 has no arc CLK->QN in the cell table"]),
        ] {
            let path = pending_case(name);
            let error = format!("{:#}", read_checked_pending(&path, &table()).unwrap_err());
            for word in words {
                assert!(error.contains(&format!("{}{word}", path.display())), "{name}: {word} not in {error}");
            }
        }
    }

    fn key_error(key: &str) -> String {
        format!("{:#}", check_key(key, &table()).expect_err(key))
    }

    #[test]
    fn own_keys_name_a_known_cell_corner_arc_and_edge() {
        for key in [
            "sg13g2_dfrbp_1/tt/CLK->Q",
            "cp:sg13g2_dfrbp_1/ff/CLK->Q_N/rise",
            "r0:sg13g2_dllrq_1/ss/GATE_N->Q/fall",
            "refine:sg13g2_dlhq_1/tt/D->Q",
        ] {
            check_key(key, &table()).unwrap();
        }
        for (key, word) in [
            ("nocell/tt/CLK->Q", "cell nocell is not in the cell table"),
            ("sg13g2_dfrbp_1/nokit/CLK->Q", "unknown corner 'nokit'"),
            ("sg13g2_dfrbp_1/tt/Q->CLK", "no arc Q->CLK"),
            ("sg13g2_dlhq_1/tt/CLK->Q", "no arc CLK->Q"),
            ("sg13g2_dfrbp_1/tt/CLK->Q/rise", "is not CELL/CORNER/ARC"),
            ("sg13g2_dfrbp_1/tt", "is not CELL/CORNER/ARC"),
            ("cp:sg13g2_dfrbp_1/tt/CLK->Q", "is not CELL/CORNER/ARC/EDGE"),
            (
                "cp:sg13g2_dfrbp_1/tt/CLK->Q/up",
                "edge up is neither rise nor fall",
            ),
            ("r0:sg13g2_dfrbp_1/tt/CLK->Q/Rise", "edge Rise"),
            (
                "refine:sg13g2_dfrbp_1/tt/CLK->Q/rise",
                "is not CELL/CORNER/ARC",
            ),
            ("cp:sg13g2_dfrbp_1/TT/CLK->Q/rise", "unknown corner 'TT'"),
        ] {
            let error = key_error(key);
            assert!(error.contains(word), "{key}: {word} not in {error}");
        }
    }

    #[test]
    fn signoff_keys_name_a_check_and_a_known_cell() {
        for key in [
            "busarc:goals",
            "busarc:liberty:ss/present",
            "busarc-ci:liberty:sg13g2_dfrbp_1/ff/present",
            "busarc:liberty:sg13g2_dfrbp_1/pins",
            "busarc-release:faults:drop_cp",
        ] {
            check_key(key, &table()).unwrap();
        }
        for (key, word) in [
            (
                "busarc-relase:liberty:ss/present",
                "relase is not a signoff variant",
            ),
            ("busarcs:liberty:ss/present", "unknown prefix busarcs:"),
            ("busarc:libery:ss/present", "signoff has no check libery"),
            ("busarc:liberty:", "empty item"),
            (
                "busarc:liberty:nocell/tt/present",
                "cell nocell is not in the cell table",
            ),
            (
                "busarc:liberty:sg13g2_dfrbp_1/nokit/present",
                "unknown corner 'nokit'",
            ),
            ("busarc:liberty:nokit/present", "unknown corner 'nokit'"),
            (
                "busarc:liberty:sg13g2_dfrbp_1/tt/x/present",
                "is not CELL/CORNER/present",
            ),
            ("busarc-release:arcs:sg13g2_dfrbp_1", "accuracy gate"),
            ("busarc:reference", "accuracy gate"),
            ("median:tt", "accuracy gate"),
            ("part:", "names no part"),
            ("next:", "names no next"),
            ("Part:wires", "unknown prefix Part:"),
        ] {
            let error = key_error(key);
            assert!(error.contains(word), "{key}: {word} not in {error}");
        }
    }

    #[test]
    fn duplicates_in_either_order_and_every_problem_listed() {
        let path =
            std::env::temp_dir().join(format!("busarc-pending-twice-{}", std::process::id()));
        let rows = [
            "busarc:liberty:sg13g2_slgcp_1/tt/present  a",
            "part:wires  b",
            "busarc-release:liberty:sg13g2_slgcp_1/tt/present  c",
            "cq:x  d",
        ];
        for (order, repeated, first) in [
            ([0, 1, 2, 3], ":3: busarc-release", "line 1"),
            ([2, 1, 0, 3], ":3: busarc:liberty", "line 1"),
        ] {
            let text: String = order.iter().map(|&i| format!("{}\n", rows[i])).collect();
            std::fs::write(&path, text).unwrap();
            let error = format!("{:#}", read_checked_pending(&path, &table()).unwrap_err());
            assert!(
                error.contains(repeated) && error.contains(first) && error.contains(":4: cq:x"),
                "{error}"
            );
        }
        std::fs::write(
            &path,
            "part:wires  b\nbusarc-release:liberty:sg13g2_slgcp_1/tt/present  c\n",
        )
        .unwrap();
        assert_eq!(read_checked_pending(&path, &table()).unwrap().len(), 2);
        std::fs::write(&path, b"part:wires  b\n\xff\n").unwrap();
        assert!(read_checked_pending(&path, &table()).is_err());
        let _ = std::fs::remove_file(&path);
        assert!(read_checked_pending(Path::new("/nonexistent/pending"), &table()).is_err());
    }

    // a run that could not measure: no fit, no worst, one failed run
    fn unmeasured() -> Summary {
        let mut failed = summary(false, 2e-15);
        let edge = &mut failed.cells[0].edges[0];
        (
            edge.stage,
            edge.worst_ratio,
            edge.worst_percent,
            edge.cp_node,
        ) = (None, None, None, None);
        edge.failure = Some("anchor run failed: ngspice exited with status 1".into());
        failed.cells[0].arcs[0].worst_ratio = None;
        failed.cells[0].arcs[0].reason = "rise anchor run failed".into();
        failed.failed_runs =
            vec!["anchor sg13g2_dfrbp_1/tt/clk: ngspice exited with status 1".into()];
        failed
    }

    fn scratch(name: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("busarc-report-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        dir
    }

    #[test]
    fn unmeasured_run_reads_back_without_null() {
        let dir = scratch("unmeasured");
        write(&dir, &unmeasured()).unwrap();
        let text = std::fs::read_to_string(dir.join("tt.json")).unwrap();
        assert!(!text.contains("null"), "{text}");
        let back = read(&dir.join("tt.json")).unwrap();
        assert_eq!(back.cells[0].edges[0].worst_ratio, None);
        assert_eq!(misses(&back)[0].0, "sg13g2_dfrbp_1/tt/CLK->Q");
        let markdown = std::fs::read_to_string(dir.join("tt.md")).unwrap();
        assert!(
            markdown.contains("1 runs could not be measured"),
            "{markdown}"
        );

        // listed or not, a run that could not measure fails the pending check
        let listed = [
            row("sg13g2_dfrbp_1/tt/CLK->Q"),
            row("busarc:liberty:sg13g2_dfrbp_1/tt/present"),
        ];
        let error = check_pending(&back, &listed).unwrap_err().to_string();
        assert!(
            error.contains("could not be measured") && error.contains("status 1"),
            "{error}"
        );
        let mut measured = back.clone();
        measured.failed_runs.clear();
        assert!(check_pending(&measured, &listed).is_ok());
    }

    #[test]
    fn a_number_that_is_no_number_is_refused() {
        let dir = scratch("nan");
        let mut bad = summary(true, 2e-15);
        bad.cells[0].edges[0].stage.as_mut().unwrap().cp = f64::NAN;
        let error = write(&dir, &bad).unwrap_err().to_string();
        assert!(error.contains("cp"), "{error}");
        assert!(!dir.join("tt.json").exists() && !dir.join("tt.md").exists());
        bad.cells[0].edges[0].stage.as_mut().unwrap().cp = f64::INFINITY;
        assert!(write(&dir, &bad).is_err());
        write(&dir, &summary(true, 2e-15)).unwrap();
        assert!(read(&dir.join("tt.json")).is_ok());
    }

    #[test]
    fn report_number_of_the_wrong_type_is_refused() {
        let dir = scratch("string");
        write(&dir, &summary(true, 2e-15)).unwrap();
        let path = dir.join("tt.json");
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(
            &path,
            text.replacen("\"worst_ratio\": 0.5", "\"worst_ratio\": \"big\"", 1),
        )
        .unwrap();
        let error = format!("{:#}", read(&path).unwrap_err());
        assert!(
            error.contains(&path.display().to_string()) && error.contains("big"),
            "{error}"
        );
    }

    #[test]
    fn null_in_a_report_is_refused() {
        let dir = scratch("null");
        write(&dir, &summary(true, 2e-15)).unwrap();
        let path = dir.join("tt.json");
        let text = std::fs::read_to_string(&path).unwrap();
        let edited = text.replacen("\"worst_ratio\": 0.5", "\"worst_ratio\": null", 1);
        assert_ne!(edited, text);
        std::fs::write(&path, edited).unwrap();
        let error = format!("{:#}", read(&path).unwrap_err());
        assert!(
            error.contains(&path.display().to_string()) && error.contains("worst_ratio"),
            "{error}"
        );
    }

    #[test]
    fn report_without_cells_fails_the_pending_check() {
        let mut empty = summary(true, 2e-15);
        empty.cells.clear();
        assert!(check_pending(&empty, &[]).is_err());
        assert!(check_pending(&empty, &[row("cp:sg13g2_dfrbp_1/tt/CLK->Q_N/fall")]).is_err());
        assert!(check_pending(&summary(true, 2e-15), &[]).is_ok());
    }

    // An edge with no fitted stage had no Cp comparison, so its listed row was never checked.
    fn data_pin(rise: f64, fall: f64) -> crate::result::PinCapacitance {
        let run = crate::result::PinRun {
            rise: rise * 1e-15,
            fall: fall * 1e-15,
            rise_settled: 1.2 * rise * 1e-15,
            fall_settled: 1.2 * fall * 1e-15,
        };
        let kit = crate::result::KitCapacitance {
            capacitance: 1e-15,
            rise: 1e-15,
            fall: 1e-15,
        };
        let side = crate::result::SideRun {
            state: "CLK=1 RESET_B=1".into(),
            run,
        };
        pin_cap::written("D", crate::result::PinClass::Data, vec![side], kit).unwrap()
    }

    // D reads +20% against the kit on one flop and -10% on the other.
    #[test]
    fn pin_capacitance_rows_and_class_line() {
        let mut small = summary(true, 2e-15);
        let mut other = small.cells[0].clone();
        other.cell = "sg13g2_dfrbp_2".into();
        small.cells[0].pin_caps = vec![data_pin(1.1, 1.3)];
        other.pin_caps = vec![data_pin(0.95, 0.85)];
        small.cells.push(other);

        for _ in 0..2 {
            let text = render(&small).unwrap();
            for line in [
                "| sg13g2_dfrbp_1 | D | data | 1.200 fF | 1.000 fF | +20.0% | 1.100 fF | 1.000 fF | +10.0% | 1.300 fF | 1.000 fF | +30.0% |",
                "| sg13g2_dfrbp_2 | D | data | 0.900 fF | 1.000 fF | -10.0% | 0.950 fF | 1.000 fF | -5.0% | 0.850 fF | 1.000 fF | -15.0% |",
                "| data | 2 | +5.0% | +20.0% | +2.5% | +10.0% | +7.5% | +30.0% |",
                "| sg13g2_dfrbp_1 | D | CLK=1 RESET_B=1 | 1.100 fF | 1.320 fF | 1.300 fF | 1.560 fF |",
                "reported, not gated",
            ] {
                assert!(text.contains(line), "{line} not in:\n{text}");
            }
            small.cells.reverse();
        }

        small.cells[0].pin_caps[0].kit.rise = f64::NAN;
        let message = format!("{:#}", render(&small).unwrap_err());
        assert!(message.contains("data pins"), "{message}");
    }

    #[test]
    fn cp_row_of_an_unfitted_edge_is_not_called_within_tolerance() {
        let mut unfitted = unmeasured();
        unfitted.failed_runs.clear();
        let rows = [
            row("sg13g2_dfrbp_1/tt/CLK->Q"),
            row("busarc:liberty:sg13g2_dfrbp_1/tt/present"),
            row("cp:sg13g2_dfrbp_1/tt/CLK->Q/rise"),
        ];
        if let Err(error) = check_pending(&unfitted, &rows) {
            assert!(!error.to_string().contains("within tolerance"), "{error}");
        }
        let error = check_pending(&summary(true, 2e-15), &rows[2..])
            .unwrap_err()
            .to_string();
        assert!(error.contains("within tolerance"), "{error}");
    }

    #[test]
    fn garbled_pending_list_is_named() {
        let path =
            std::env::temp_dir().join(format!("busarc-pending-garbled-{}", std::process::id()));
        std::fs::write(&path, b"part:wires  not built yet\n\xff\xfe\n").unwrap();
        let error = format!("{:#}", read_pending(&path).unwrap_err());
        assert!(error.contains(&path.display().to_string()), "{error}");
        let _ = std::fs::remove_file(&path);
    }

    #[test]
    fn garbled_report_fails() {
        let dir = scratch("garbled");
        write(&dir, &summary(true, 2e-15)).unwrap();
        let text = std::fs::read_to_string(dir.join("tt.json")).unwrap();
        std::fs::write(dir.join("tt.json"), &text[..text.len() / 2]).unwrap();
        assert!(read(&dir.join("tt.json")).is_err());
        assert!(read(&dir.join("none.json")).is_err());
    }

    #[test]
    fn csv_has_header_and_units() {
        let path = std::env::temp_dir().join(format!("prove-{}.csv", std::process::id()));
        let check = PointCheck {
            arc: "sg13g2_dfrbp_1/CLK->Q/rise".to_string(),
            quantity: Quantity::Delay,
            kind: PointKind::Grid,
            slew: 0.1e-9,
            load: 10e-15,
            predicted: 104e-12,
            measured: 100e-12,
        };
        write_errors(&path, &[check]).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_file(&path).unwrap();

        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(
            lines[0],
            "arc,quantity,kind,slew_ns,load_pf,predicted_ps,measured_ps,error_ps,bound_ps,ratio"
        );
        assert_eq!(
            lines[1],
            "sg13g2_dfrbp_1/CLK->Q/rise,delay,grid,0.100000,0.010000,104.0000,100.0000,4.0000,5.0000,0.80000"
        );
    }
}
