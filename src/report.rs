use crate::files;
use crate::flow::{CellResult, Summary};
use crate::prove::{self, PointCheck, Quantity};
use anyhow::{bail, Context, Result};
use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::Path;

pub const FULL_SWEEP: usize = 49;

pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted: Vec<f64> = values.iter().copied().filter(|v| v.is_finite()).collect();
    if sorted.is_empty() || sorted.len() != values.len() {
        return None;
    }
    sorted.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 0 { 0.5 * (sorted[middle - 1] + sorted[middle]) } else { sorted[middle] })
}

pub fn cp_ratio(fitted: f64, node: f64) -> f64 {
    fitted / node
}

pub fn cp_within(fitted: f64, node: f64) -> bool {
    (cp_ratio(fitted, node) - 1.0).abs() <= CP_TOLERANCE
}

pub const CP_TOLERANCE: f64 = 0.4;
pub const R0_TOLERANCE: f64 = 0.1;

// R0 FROM THE SLOPE
// A second reading of R0 from the direct runs: at the smallest slew the delay
// grows by ln2 * R0 per farad between the two largest loads.
pub fn slope_resistance(checks: &[PointCheck], arc: &str) -> Option<f64> {
    let delays: Vec<&PointCheck> = checks.iter().filter(|c| c.arc == arc && c.quantity == Quantity::Delay).collect();
    let slew = delays.iter().map(|c| c.slew).fold(f64::INFINITY, f64::min);
    let mut row: Vec<(f64, f64)> = delays
        .iter()
        .filter(|c| c.slew == slew && c.kind != prove::PointKind::Between)
        .map(|c| (c.load, c.measured))
        .collect();
    row.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
    row.dedup_by(|a, b| a.0 == b.0);
    let [.., (load_1, delay_1), (load_2, delay_2)] = row.as_slice() else { return None };
    let resistance = (delay_2 - delay_1) / (load_2 - load_1) / std::f64::consts::LN_2;
    resistance.is_finite().then_some(resistance)
}

// MISSES
// Every arc left out and every Cp comparison outside its tolerance, as the
// keys that signoff/pending must carry.
pub fn misses(summary: &Summary) -> Vec<(String, String)> {
    let mut rows = Vec::new();
    for cell in &summary.cells {
        for arc in cell.arcs.iter().filter(|a| !a.passed) {
            rows.push((format!("{}/{}/{}", cell.cell, cell.corner, arc.arc), format!("left out: {}", arc.reason)));
        }
        if !cell.arcs.iter().any(|a| a.passed) {
            rows.push((format!("busarc:liberty:{}/{}/present", cell.cell, cell.corner), "no arc passed the proof".into()));
        }
        for edge in &cell.edges {
            let name = format!("{}/{}/{}", cell.cell, edge.arc, edge.edge);
            if let (Some(stage), Some(slope)) = (edge.stage, slope_resistance(&summary.checks, &name)) {
                if (stage.r0 / slope - 1.0).abs() > R0_TOLERANCE {
                    rows.push((
                        format!("r0:{}/{}/{}/{}", cell.cell, cell.corner, edge.arc, edge.edge),
                        format!("fitted R0 {:.0} ohm against {slope:.0} ohm from the slope of the direct runs", stage.r0),
                    ));
                }
            }
            if let (Some(stage), Some(node)) = (edge.stage, edge.cp_node) {
                if !cp_within(stage.cp, node) {
                    rows.push((
                        format!("cp:{}/{}/{}/{}", cell.cell, cell.corner, edge.arc, edge.edge),
                        format!("fitted Cp {:.3} fF against {:.3} fF at the node, ratio {:.2}", stage.cp * 1e15, node * 1e15, stage.cp / node),
                    ));
                }
            }
        }
    }
    rows
}

pub fn read_pending(path: &Path) -> Result<Vec<(String, String)>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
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
        rows.push((key, reason));
    }
    Ok(rows)
}

// An accuracy gate never stands on the list: signoff's arcs and reference
// checks, and our own proof, paths, ladder and median figures.
pub const GATE_KEYS: [&str; 6] = ["busarc:arcs", "busarc:reference", "proof:", "paths:", "ladder:", "median:"];

pub fn gate_rows(pending: &[(String, String)]) -> Vec<String> {
    pending
        .iter()
        .filter(|(key, _)| GATE_KEYS.iter().any(|gate| plain_key(key).starts_with(gate)))
        .map(|(key, _)| key.clone())
        .collect()
}

// Cells that stand on the list as left out at a corner (busarc:liberty:CELL/CORNER/present).
pub fn left_out_cells(pending: &[(String, String)], corner: &str) -> Vec<String> {
    let tail = format!("/{corner}/present");
    pending
        .iter()
        .filter_map(|(key, _)| plain_key(key).strip_prefix("busarc:liberty:")?.strip_suffix(&tail).map(str::to_string))
        .filter(|cell| !cell.is_empty() && !cell.contains('/'))
        .collect()
}

// A row narrowed to one signoff variant (busarc-release:...) counts as busarc:...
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
            problems.push(format!("{key} missed ({reason}) but is not in signoff/pending"));
        }
    }
    for failed in &summary.failed_runs {
        problems.push(format!("run could not be measured, so its check did not run: {failed}"));
    }
    if summary.cells.is_empty() {
        problems.push(format!("report for {} holds no cell, so nothing was checked", summary.corner));
    }
    let missed_keys: BTreeSet<&str> = missed.iter().map(|(key, _)| key.as_str()).collect();
    for cell in &summary.cells {
        for arc in &cell.arcs {
            let key = format!("{}/{}/{}", cell.cell, cell.corner, arc.arc);
            if listed.contains(key.as_str()) && !missed_keys.contains(key.as_str()) {
                problems.push(format!("{key} passed but still stands in signoff/pending"));
            }
        }
        for edge in &cell.edges {
            for check in ["cp", "r0"] {
                let key = format!("{check}:{}/{}/{}/{}", cell.cell, cell.corner, edge.arc, edge.edge);
                if listed.contains(key.as_str()) && !missed_keys.contains(key.as_str()) {
                    if edge.stage.is_none() {
                        problems.push(format!("{key} stands in signoff/pending, but the edge has no fit, so its comparison did not run"));
                    } else {
                        problems.push(format!("{key} is within tolerance but still stands in signoff/pending"));
                    }
                }
            }
        }
    }
    if !problems.is_empty() {
        bail!("pending list out of step:\n  {}", problems.join("\n  "));
    }
    Ok(())
}

// REPORT
fn class_of<'a>(cell: &'a CellResult, arc: &str) -> &'a str {
    cell.arcs.iter().find(|a| a.arc == arc).map(|a| a.class.as_str()).unwrap_or("unclassed arcs")
}

pub fn render(summary: &Summary) -> Result<String> {
    let mut out = String::new();
    writeln!(out, "# BUSARC report, corner {}\n", summary.corner)?;
    match (&summary.library, summary.failed_runs.len()) {
        (Some(path), _) => writeln!(out, "Library written: `{path}`.\n")?,
        (None, 0) => writeln!(out, "No library written: no arc passed the proof.\n")?,
        (None, failed) => writeln!(out, "No library written: {failed} runs could not be measured (see Failed runs).\n")?,
    }

    writeln!(out, "## Runs\n")?;
    writeln!(out, "| Cell | Families | Anchor decks (shared by the family's tables) | Side-state decks | Full sweep per table | Proof decks | Capacitance decks |")?;
    writeln!(out, "| --- | --- | --- | --- | --- | --- | --- |")?;
    for cell in &summary.cells {
        writeln!(
            out,
            "| {} | {} | {} | {} | {FULL_SWEEP} | {} | {} |",
            cell.cell,
            cell.written.len(),
            cell.anchor_runs,
            cell.side_runs,
            cell.proof_runs,
            cell.cap_runs
        )?;
    }

    let searched: Vec<_> = summary.cells.iter().flat_map(|cell| cell.edges.iter().map(move |edge| (cell, edge))).filter(|(_, edge)| edge.side_delays.len() > 1).collect();
    if !searched.is_empty() {
        writeln!(out, "\nSide states were searched at the middle anchor. Each arc keeps the state whose rise and fall delays add up to the most. The last column is how much faster the kept state is than the slowest state of that edge alone.\n")?;
        writeln!(out, "| Arc edge | Kept side state | Delays over the allowed states | Short of the edge's slowest |")?;
        writeln!(out, "| --- | --- | --- | --- |")?;
        for (cell, edge) in searched {
            let delays: Vec<String> = edge.side_delays.iter().map(|(state, delay)| format!("{state}: {:.2} ps", delay * 1e12)).collect();
            let kept = edge.side_delays.iter().find(|(state, _)| *state == edge.side).map(|(_, delay)| *delay).unwrap_or(f64::NAN);
            let slowest = edge.side_delays.iter().map(|(_, delay)| *delay).fold(f64::NEG_INFINITY, f64::max);
            writeln!(out, "| {}/{}/{} | {} | {} | {:.2} ps |", cell.cell, edge.arc, edge.edge, edge.side, delays.join(", "), (slowest - kept) * 1e12)?;
        }
    }
    let stats = &summary.stats;
    let cpu = median(&stats.cpu_seconds).map(|m| format!("{m:.2} s")).unwrap_or_else(|| "none".into());
    writeln!(
        out,
        "\nThis run simulated {} decks, took {} from the cache and had {} fail. Per deck, as each was simulated (cached ones included), the median CPU time is {cpu} and the total {:.0} s.\n",
        stats.fresh,
        stats.cached,
        stats.failed,
        stats.cpu_seconds.iter().sum::<f64>().abs()
    )?;

    writeln!(out, "## Proof\n")?;
    writeln!(out, "Bound: {}% or {} ps, whichever is larger. Every written grid point was checked, anchors against their own runs and all others against direct runs, and so were the 12 between points of each family, each inside a written interval in both axes.\n", prove::BOUND_PERCENT, prove::BOUND_SECONDS * 1e12)?;
    writeln!(out, "| Arc edge | Written | Worst / bound | Delay worst / bound | Transition worst / bound | Worst point | Worst error | Points | Fitted Cp | Node C | Cp ratio | Fitted R0 | R0 from slope |")?;
    writeln!(out, "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")?;
    for cell in &summary.cells {
        for edge in &cell.edges {
            let name = format!("{}/{}/{}", cell.cell, edge.arc, edge.edge);
            let mine: Vec<PointCheck> = summary.checks.iter().filter(|c| c.arc == name).cloned().collect();
            let written = cell.arcs.iter().any(|a| a.arc == edge.arc && a.passed);
            let (cp, node, ratio) = match (edge.stage, edge.cp_node) {
                (Some(stage), Some(node)) => (format!("{:.3} fF", stage.cp * 1e15), format!("{:.3} fF", node * 1e15), format!("{:.2}", stage.cp / node)),
                (Some(stage), None) => (format!("{:.3} fF", stage.cp * 1e15), "not measured".into(), "none".into()),
                _ => ("no fit".into(), "".into(), "".into()),
            };
            let fitted_r0 = edge.stage.map(|s| format!("{:.0} ohm", s.r0)).unwrap_or_default();
            let slope_r0 = slope_resistance(&summary.checks, &name).map(|r| format!("{r:.0} ohm")).unwrap_or_else(|| "none".into());
            let quantity_worst = |quantity: Quantity| -> String {
                let list: Vec<PointCheck> = mine.iter().filter(|c| c.quantity == quantity).cloned().collect();
                prove::worst(&list).map(|w| format!("{:.2}", w.ratio())).unwrap_or_else(|_| "none".into())
            };
            let point = prove::worst(&mine)
                .map(|w| {
                    format!(
                        "{} at {:.1} ps, {:.1} fF: {:.2} ps against {:.2} ps",
                        if w.quantity == Quantity::Delay { "delay" } else { "transition" },
                        w.slew * 1e12,
                        w.load * 1e15,
                        w.predicted * 1e12,
                        w.measured * 1e12
                    )
                })
                .unwrap_or_else(|_| "none".into());
            writeln!(
                out,
                "| {name} | {} | {} | {} | {} | {point} | {} | {} | {cp} | {node} | {ratio} | {fitted_r0} | {slope_r0} |",
                if written { "yes" } else { "no" },
                edge.worst_ratio.map(|r| format!("{r:.2}")).unwrap_or_else(|| "none".into()),
                quantity_worst(Quantity::Delay),
                quantity_worst(Quantity::Transition),
                edge.worst_percent.map(|p| format!("{p:.2}%")).unwrap_or_else(|| "none".into()),
                mine.len()
            )?;
        }
    }

    writeln!(out, "\n## Arc classes\n")?;
    writeln!(out, "| Class | Quantity | Points | Worst / bound | Median / bound |")?;
    writeln!(out, "| --- | --- | --- | --- | --- |")?;
    let mut classes: Vec<(&str, Quantity, Vec<PointCheck>)> = Vec::new();
    for cell in &summary.cells {
        for check in summary.checks.iter().filter(|c| c.arc.starts_with(&format!("{}/", cell.cell))) {
            let arc = check.arc.split('/').nth(1).unwrap_or("");
            let class = class_of(cell, arc);
            match classes.iter_mut().find(|(c, q, _)| *c == class && *q == check.quantity) {
                Some((_, _, list)) => list.push(check.clone()),
                None => classes.push((class, check.quantity, vec![check.clone()])),
            }
        }
    }
    for (class, quantity, list) in &classes {
        let summary = prove::summarize(list)?;
        writeln!(out, "| {class} | {quantity:?} | {} | {:.2} | {:.2} |", summary.count, summary.worst_ratio, summary.median_ratio)?;
    }

    writeln!(out, "\n## Capacitance\n")?;
    writeln!(out, "| Cell | Pin | Rise mean | Fall mean | Range over side states |")?;
    writeln!(out, "| --- | --- | --- | --- | --- |")?;
    for cell in &summary.cells {
        for caps in &cell.pin_caps {
            let all: Vec<f64> = caps.rise.iter().chain(&caps.fall).copied().collect();
            let low = all.iter().copied().fold(f64::INFINITY, f64::min);
            let high = all.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            let mean = |v: &[f64]| v.iter().sum::<f64>() / v.len() as f64;
            writeln!(
                out,
                "| {} | {} | {:.3} fF | {:.3} fF | {:.3} to {:.3} fF |",
                cell.cell,
                caps.pin,
                mean(&caps.rise) * 1e15,
                mean(&caps.fall) * 1e15,
                low * 1e15,
                high * 1e15
            )?;
        }
    }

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
    Ok(out)
}

pub fn report_paths(dir: &Path, corner: &str) -> [std::path::PathBuf; 2] {
    [dir.join(format!("{corner}.json")), dir.join(format!("{corner}.md"))]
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
        serde_json::Value::Array(items) => items.iter().enumerate().find_map(|(i, item)| first_null(item, &format!("{place}[{i}]"))),
        serde_json::Value::Object(map) => map.iter().find_map(|(key, item)| first_null(item, &format!("{place}.{key}"))),
        _ => None,
    }
}

// The writer never writes null, so a null comes from an edit or a fault.
pub fn read(path: &Path) -> Result<Summary> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let value: serde_json::Value = serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    if let Some(place) = first_null(&value, "report") {
        bail!("{} holds null at {place}, where the writer puts a number", path.display());
    }
    serde_json::from_value(value).with_context(|| format!("parsing {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;
    use crate::flow::{ArcResult, EdgeResult, RunStats};
    use crate::stage::Stage;

    fn stage(cp: f64) -> Stage {
        let levels = crate::stage::Levels { delay: 2f64.ln(), start: 1.25f64.ln(), end: 5f64.ln() };
        Stage { a: 1e-10, b: 0.0, c: 0.0, r0: 3e3, cp, tau0: 5e-11, tau1: 0.0, tau2: 0.0, alpha: 0.5, k_tr: 0.7, levels }
    }

    fn summary(passed: bool, cp: f64) -> Summary {
        let edge = EdgeResult {
            arc: "CLK->Q".into(),
            output: "Q".into(),
            edge: "rise".into(),
            side: String::new(),
            side_delays: vec![],
            anchors: Vec::new(),
            stage: Some(stage(cp)),
            failure: None,
            worst_ratio: Some(0.5),
            worst_percent: Some(2.5),
            cp_node: Some(2e-15),
        };
        let arc = ArcResult {
            family: "clk".into(),
            class: "edge arcs".into(),
            arc: "CLK->Q".into(),
            output: "Q".into(),
            related_pin: "CLK".into(),
            passed,
            worst_ratio: Some(if passed { 0.5 } else { 1.5 }),
            reason: if passed { String::new() } else { "rise delay 1.5 times the bound".into() },
        };
        Summary {
            corner: "tt".into(),
            library: None,
            cells: vec![CellResult {
                cell: "sg13g2_dfrbp_1".into(),
                corner: "tt".into(),
                index_1: vec![],
                index_2: vec![],
                written: BTreeMap::new(),
                edges: vec![edge],
                arcs: vec![arc],
                pin_caps: vec![],
                output_caps: Default::default(),
                anchor_runs: 8,
                side_runs: 0,
                proof_runs: 53,
                cap_runs: 7,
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
        PointCheck { arc: "x/CLK->Q/rise".into(), quantity: Quantity::Delay, kind: prove::PointKind::Grid, slew, load, predicted: measured, measured }
    }

    #[test]
    fn slope_resistance_by_hand() {
        // 4 kohm: 0.12 pF more load adds ln2 * 4e3 * 0.12e-12 = 332.7 ps
        let extra = std::f64::consts::LN_2 * 4e3 * 0.12e-12;
        let checks = [delay(0.3e-12, 1e-9 + extra, 18.6e-12), delay(0.18e-12, 1e-9, 18.6e-12), delay(0.1e-12, 0.5e-9, 18.6e-12), delay(0.3e-12, 9e-9, 2.5e-9)];
        let found = slope_resistance(&checks, "x/CLK->Q/rise").unwrap();
        assert!((found - 4e3).abs() < 1e-6, "{found}");
        assert!(slope_resistance(&checks[..1], "x/CLK->Q/rise").is_none());
        assert!(slope_resistance(&checks, "x/CLK->Q/fall").is_none());
    }

    #[test]
    fn r0_far_from_its_slope_is_a_miss() {
        let mut far = summary(true, 2e-15);
        let extra = std::f64::consts::LN_2 * 3.35e3 * 0.12e-12;
        far.checks = vec![delay(0.18e-12, 1e-9, 18.6e-12), delay(0.3e-12, 1e-9 + extra, 18.6e-12)];
        for check in &mut far.checks {
            check.arc = "sg13g2_dfrbp_1/CLK->Q/rise".into();
        }
        let keys: Vec<String> = misses(&far).into_iter().map(|(key, _)| key).collect();
        assert_eq!(keys, ["r0:sg13g2_dfrbp_1/tt/CLK->Q/rise"]);
        let extra = std::f64::consts::LN_2 * 3.0e3 * 0.12e-12;
        far.checks[1].measured = 1e-9 + extra;
        assert!(misses(&far).is_empty());
    }

    #[test]
    fn median_in_both_orders() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[1.0, 2.0, 3.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0]), Some(2.5));
        assert_eq!(median(&[1.0, 4.0]), Some(2.5));
        assert_eq!(median(&[]), None);
        assert_eq!(median(&[1.0, f64::NAN]), None);
    }

    #[test]
    fn cp_tolerance_edges() {
        assert!(cp_within(1.399e-15, 1e-15));
        assert!(!cp_within(1.401e-15, 1e-15));
        assert!(cp_within(0.601e-15, 1e-15));
        assert!(!cp_within(0.599e-15, 1e-15));
    }

    #[test]
    fn a_listed_miss_passes_and_an_unlisted_one_fails() {
        let missed = summary(false, 2e-15);
        let rows = [row("sg13g2_dfrbp_1/tt/CLK->Q"), row("busarc:liberty:sg13g2_dfrbp_1/tt/present")];
        assert!(check_pending(&missed, &rows).is_ok());
        assert!(check_pending(&missed, &rows[..1]).is_err());
        let error = check_pending(&missed, &[]).unwrap_err();
        assert!(error.to_string().contains("sg13g2_dfrbp_1/tt/CLK->Q"), "{error}");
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
        assert!(check_pending(&summary(true, 2e-15), &[row("cp:sg13g2_dfrbp_1/tt/CLK->Q/rise")]).is_err());
    }

    #[test]
    fn gate_rows_fail() {
        let passed = summary(true, 2e-15);
        for key in ["busarc:arcs:sg13g2_dfrbp_1", "busarc:reference", "paths:shift"] {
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
        let narrowed = [row("sg13g2_dfrbp_1/tt/CLK->Q"), row("busarc-release:liberty:sg13g2_dfrbp_1/tt/present")];
        assert!(check_pending(&missed, &narrowed).is_ok());
        assert_eq!(plain_key("busarc-ci:liberty:tt/present"), "busarc:liberty:tt/present");
        assert_eq!(plain_key("busarcs:liberty:tt/present"), "busarcs:liberty:tt/present");
        assert_eq!(plain_key("cp:sg13g2_dfrbp_1/tt/CLK->Q/rise"), "cp:sg13g2_dfrbp_1/tt/CLK->Q/rise");
    }

    #[test]
    fn pending_rows_need_a_reason() {
        let path = std::env::temp_dir().join(format!("busarc-pending-{}", std::process::id()));
        std::fs::write(&path, "part:wires  not built yet\n").unwrap();
        assert_eq!(read_pending(&path).unwrap(), [("part:wires".to_string(), "not built yet".to_string())]);
        std::fs::write(&path, "part:wires\n").unwrap();
        assert!(read_pending(&path).is_err());
        assert!(read_pending(Path::new("/nonexistent/pending")).is_err());
    }

    // a run that could not measure: no fit, no worst, one failed run
    fn unmeasured() -> Summary {
        let mut failed = summary(false, 2e-15);
        let edge = &mut failed.cells[0].edges[0];
        (edge.stage, edge.worst_ratio, edge.worst_percent, edge.cp_node) = (None, None, None, None);
        edge.failure = Some("anchor run failed: ngspice exited with status 1".into());
        failed.cells[0].arcs[0].worst_ratio = None;
        failed.cells[0].arcs[0].reason = "rise anchor run failed".into();
        failed.failed_runs = vec!["anchor sg13g2_dfrbp_1/tt/clk: ngspice exited with status 1".into()];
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
        assert!(markdown.contains("1 runs could not be measured"), "{markdown}");

        // listed or not, a run that could not measure fails the pending check
        let listed = [row("sg13g2_dfrbp_1/tt/CLK->Q"), row("busarc:liberty:sg13g2_dfrbp_1/tt/present")];
        let error = check_pending(&back, &listed).unwrap_err().to_string();
        assert!(error.contains("could not be measured") && error.contains("status 1"), "{error}");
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
        std::fs::write(&path, text.replacen("\"worst_ratio\": 0.5", "\"worst_ratio\": \"big\"", 1)).unwrap();
        let error = format!("{:#}", read(&path).unwrap_err());
        assert!(error.contains(&path.display().to_string()) && error.contains("big"), "{error}");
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
        assert!(error.contains(&path.display().to_string()) && error.contains("worst_ratio"), "{error}");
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
        let error = check_pending(&summary(true, 2e-15), &rows[2..]).unwrap_err().to_string();
        assert!(error.contains("within tolerance"), "{error}");
    }

    #[test]
    fn garbled_pending_list_is_named() {
        let path = std::env::temp_dir().join(format!("busarc-pending-garbled-{}", std::process::id()));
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
}
