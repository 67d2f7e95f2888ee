use super::predict::Far;
use super::result::{EdgeCheck, Scope, WireSummary};
use super::rule::{self, Rule};
use crate::prove::ratio;
use anyhow::{Context, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

pub const MARKDOWN: &str = "wires.md";
pub const JSON: &str = "wires.json";
pub const PLANE: &str = "wires_rule.png";

pub fn paths(dir: &Path) -> [PathBuf; 3] {
    [dir.join(MARKDOWN), dir.join(JSON), dir.join(PLANE)]
}

pub fn write(dir: &Path, summary: &WireSummary, rule: &Rule, font: &Path) -> Result<()> {
    std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    let [markdown, json, plane] = paths(dir);
    let points: Vec<(f64, f64)> = summary
        .edges
        .iter()
        .filter(|edge| edge.gated())
        .map(|edge| (edge.rt, edge.ct))
        .collect();
    crate::histogram::register_font(font)?;
    rule::draw_with(rule, &points, &plane)?;
    std::fs::write(&json, serde_json::to_string_pretty(summary)?)
        .with_context(|| format!("writing {}", json.display()))?;
    std::fs::write(&markdown, text(summary))
        .with_context(|| format!("writing {}", markdown.display()))
}

fn ps(seconds: f64) -> String {
    format!("{:.1}", seconds * 1e12)
}

fn percent(predicted: f64, measured: f64) -> String {
    format!("{:+.1}%", 100.0 * (predicted / measured - 1.0))
}

fn share(predicted: f64, measured: f64) -> String {
    format!("{:.2}", ratio(predicted, measured))
}

fn or_dash<T>(value: Option<T>, show: impl Fn(T) -> String) -> String {
    value.map_or_else(|| "-".into(), show)
}

// MARKDOWN

pub fn text(summary: &WireSummary) -> String {
    let mut out = String::new();
    let stats = &summary.stats;
    let _ = writeln!(out, "# Wires at {}\n", summary.corner);
    let _ = writeln!(
        out,
        "Scope {}: {} arc edges on {} nets, {} of them gated. Clock slew {} ps and far load {:.1} fF unless a net's name gives its own, reference lines of {} pi sections. This run simulated {} decks, took {} from the cache, had {} fail and refused the values of {}.\n",
        match summary.scope {
            Scope::Ci => "ci",
            Scope::Release => "release",
        },
        summary.edges.len(),
        nets(summary),
        summary.verdict.checked,
        ps(summary.slew),
        summary.far * 1e15,
        summary.sections,
        stats.fresh,
        stats.cached,
        stats.failed,
        stats.refused
    );
    verdict_section(&mut out, summary);
    units_section(&mut out, summary);
    law_section(&mut out, summary);
    gate_section(&mut out, summary);
    line_section(&mut out, summary);
    approximation_section(&mut out, summary);
    convergence_section(&mut out, summary);
    playback_section(&mut out, summary);
    failed_section(&mut out, summary);
    out
}

fn nets(summary: &WireSummary) -> usize {
    let mut names: Vec<&str> = summary.edges.iter().map(|edge| edge.net.as_str()).collect();
    names.sort_unstable();
    names.dedup();
    names.len()
}

fn verdict_section(out: &mut String, summary: &WireSummary) {
    let verdict = &summary.verdict;
    let _ = writeln!(out, "## Gate\n");
    let _ = writeln!(
        out,
        "The pi ladder that the rule chooses, driven by the stage with its measured driver law, must give every checked arc edge its far-end delay and transition within 5% or 2 ps of the 200-section line, whichever is larger."
    );
    if verdict.missed.is_empty() && verdict.checked > 0 {
        let _ = writeln!(
            out,
            "All {} checked arc edges pass, the worst at {} of the bound ({}).\n",
            verdict.checked,
            or_dash(verdict.worst.as_ref(), |worst| format!("{:.2}", worst.1)),
            or_dash(verdict.worst.as_ref(), |worst| worst.0.clone())
        );
    } else {
        let _ = writeln!(
            out,
            "**Missed** on {} of {} checked arc edges:\n",
            verdict.missed.len(),
            verdict.checked
        );
        for miss in &verdict.missed {
            let _ = writeln!(out, "- {miss}");
        }
        if verdict.checked == 0 {
            let _ = writeln!(out, "- no checked arc edge was in scope");
        }
        let _ = writeln!(out);
    }
}

fn units_section(out: &mut String, summary: &WireSummary) {
    let _ = writeln!(out, "## Per-unit values\n");
    let _ = writeln!(out, "| Layer | Rw_unit (ohm/um) | Cw_unit (fF/um) |");
    let _ = writeln!(out, "| --- | --- | --- |");
    for layer in &summary.units {
        let _ = writeln!(
            out,
            "| {} | {:.4} | {:.4} |",
            layer.layer,
            layer.r_per_m * 1e-6,
            layer.c_per_m * 1e9
        );
    }
    let _ = writeln!(out);
}

fn law_section(out: &mut String, summary: &WireSummary) {
    let _ = writeln!(out, "## Driver laws\n");
    let _ = writeln!(
        out,
        "Output stage current at a share of the swing done, over its current at the start, from a DC sweep with the stage's gate fully on. The scale keeps the lumped 50% crossing of R0.\n"
    );
    let _ = writeln!(
        out,
        "| Cell | Arc | Edge | R0 (ohm) | k_tr | Scale | 25% | 50% | 75% | 90% |"
    );
    let _ = writeln!(
        out,
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    );
    for row in &summary.laws {
        let at = |v: f64| format!("{:.3}", row.law.current(v) / row.law.scale);
        let _ = writeln!(
            out,
            "| {} | {} | {} | {:.0} | {:.3} | {:.3} | {} | {} | {} | {} |",
            row.cell,
            row.arc,
            row.edge,
            row.r0,
            row.k_tr,
            row.law.scale,
            at(0.25),
            at(0.5),
            at(0.75),
            at(0.9)
        );
    }
    let _ = writeln!(out);
}

fn gate_section(out: &mut String, summary: &WireSummary) {
    let _ = writeln!(out, "## Checked lines\n");
    let _ = writeln!(
        out,
        "The rule's regions with each checked arc edge marked are in `{PLANE}`.\n"
    );
    let _ = writeln!(
        out,
        "| Net | Arc | Edge | RT | CT | Model | Line delay (ps) | Ladder | Ratio | Line transition (ps) | Ladder | Ratio |"
    );
    let _ = writeln!(
        out,
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    );
    for edge in summary.edges.iter().filter(|edge| edge.gated()) {
        gate_row(out, edge);
    }
    let _ = writeln!(out);
}

fn gate_row(out: &mut String, edge: &EdgeCheck) {
    let pair = |pick: fn(&Far) -> f64| match (edge.reference, edge.ladder) {
        (Some(reference), Some(ladder)) => [
            ps(pick(&reference)),
            ps(pick(&ladder)),
            share(pick(&ladder), pick(&reference)),
        ],
        _ => [
            or_dash(edge.reference, |far| ps(pick(&far))),
            or_dash(edge.ladder, |far| ps(pick(&far))),
            "-".into(),
        ],
    };
    let [d_ref, d_pred, d_ratio] = pair(|far| far.delay);
    let [t_ref, t_pred, t_ratio] = pair(|far| far.transition);
    let _ = writeln!(
        out,
        "| {} | {} | {} | {:.3} | {:.4} | {} | {d_ref} | {d_pred} | {d_ratio} | {t_ref} | {t_pred} | {t_ratio} |",
        edge.net,
        edge.arc,
        edge.edge,
        edge.rt,
        edge.ct,
        edge.model.clone().unwrap_or_else(|| "none".into())
    );
}

// Largest error by size over the net's arc edges, with its sign
fn worst_error(edges: &[&EdgeCheck], pick: impl Fn(&EdgeCheck) -> Option<(f64, f64)>) -> String {
    let mut worst: Option<f64> = None;
    for edge in edges {
        let Some((predicted, measured)) = pick(edge) else {
            return "-".into();
        };
        let error = 100.0 * (predicted / measured - 1.0);
        if worst.is_none_or(|kept| !(error.abs() <= kept.abs())) {
            worst = Some(error);
        }
    }
    or_dash(worst, |error| format!("{error:+.1}%"))
}

fn line_section(out: &mut String, summary: &WireSummary) {
    let _ = writeln!(
        out,
        "## Worst error per line
"
    );
    let _ = writeln!(
        out,
        "Largest error over the four arc edges of each line against the 200-section line, delay then transition.\n"
    );
    let _ = writeln!(
        out,
        "| Set | Net | Models | Lumped C | Elmore | Stage as fitted | Driver law |"
    );
    let _ = writeln!(out, "| --- | --- | --- | --- | --- | --- | --- |");
    let mut names: Vec<&str> = summary.edges.iter().map(|edge| edge.net.as_str()).collect();
    names.dedup();
    for name in names {
        let edges: Vec<&EdgeCheck> = summary
            .edges
            .iter()
            .filter(|edge| edge.net == name)
            .collect();
        let first = edges[0];
        let mut models: Vec<String> = edges.iter().filter_map(|edge| edge.model.clone()).collect();
        models.sort();
        models.dedup();
        let both = |pick: fn(&EdgeCheck) -> Option<Far>| {
            format!(
                "{} / {}",
                worst_error(&edges, |edge| Some((
                    pick(edge)?.delay,
                    edge.reference?.delay
                ))),
                worst_error(&edges, |edge| Some((
                    pick(edge)?.transition,
                    edge.reference?.transition
                )))
            )
        };
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} | {} |",
            first.set,
            first.net,
            models.join(", "),
            both(|edge| Some(edge.lumped)),
            both(|edge| Some(edge.elmore)),
            both(|edge| edge.fitted),
            both(|edge| edge.ladder)
        );
    }
    let _ = writeln!(out);
}

fn approximation_section(out: &mut String, summary: &WireSummary) {
    let _ = writeln!(out, "## Every approximation\n");
    let _ = writeln!(
        out,
        "Error against the 200-section line, delay then transition. Lumped C and Elmore are reported, not gated. \"Stage as fitted\" drives the chosen ladder with R0 as a resistor, the stage that the lumped tables were fitted with. Lines of the `rule` set were looked at in choosing the method, so they are in-sample and not gated.\n"
    );
    let _ = writeln!(
        out,
        "| Set | Net | Arc | Edge | Lumped C | Elmore | Stage as fitted | Driver law |"
    );
    let _ = writeln!(out, "| --- | --- | --- | --- | --- | --- | --- | --- |");
    let mut rows: Vec<&EdgeCheck> = summary.edges.iter().collect();
    rows.sort_by(|a, b| {
        (&a.layer, &a.cell, &a.set)
            .cmp(&(&b.layer, &b.cell, &b.set))
            .then(a.length_um.total_cmp(&b.length_um))
    });
    for edge in rows {
        let Some(reference) = edge.reference else {
            continue;
        };
        let both = |far: Far| {
            format!(
                "{} / {}",
                percent(far.delay, reference.delay),
                percent(far.transition, reference.transition)
            )
        };
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} | {} | {} |",
            edge.set,
            edge.net,
            edge.arc,
            edge.edge,
            both(edge.lumped),
            both(edge.elmore),
            or_dash(edge.fitted, both),
            or_dash(edge.ladder, both)
        );
    }
    let _ = writeln!(out);
}

fn convergence_section(out: &mut String, summary: &WireSummary) {
    let _ = writeln!(out, "## Reference convergence\n");
    match &summary.convergence {
        Some(found) => {
            let _ = writeln!(
                out,
                "{} at {} sections against {}: the far-end delay moves by at most {:.3} ps and the transition by {:.3} ps, {:.3} of the bound.\n",
                found.net,
                found.sections,
                found.converged,
                found.worst_delay * 1e12,
                found.worst_transition * 1e12,
                found.worst_share
            );
        }
        None => {
            let _ = writeln!(
                out,
                "No checked line was in scope, so none was run twice.\n"
            );
        }
    }
}

fn playback_section(out: &mut String, summary: &WireSummary) {
    let _ = writeln!(out, "## Ladder playback\n");
    let _ = writeln!(
        out,
        "The chosen ladder behind the real cell in ngspice. Ladder error is the playback against the 200-section line, and stage error is the prediction against the playback, each as a share of the bound, delay then transition.\n"
    );
    let _ = writeln!(
        out,
        "| Net | Arc | Edge | Model | Ladder error | Stage error |"
    );
    let _ = writeln!(out, "| --- | --- | --- | --- | --- | --- |");
    for edge in summary.edges.iter().filter(|edge| edge.playback.is_some()) {
        let (Some(playback), Some(reference), Some(ladder)) =
            (edge.playback, edge.reference, edge.ladder)
        else {
            continue;
        };
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} / {} | {} / {} |",
            edge.net,
            edge.arc,
            edge.edge,
            edge.model.clone().unwrap_or_default(),
            share(playback.delay, reference.delay),
            share(playback.transition, reference.transition),
            share(ladder.delay, playback.delay),
            share(ladder.transition, playback.transition)
        );
    }
    let _ = writeln!(out);
}

fn failed_section(out: &mut String, summary: &WireSummary) {
    if summary.failed_runs.is_empty() {
        return;
    }
    let _ = writeln!(out, "## Failed runs\n");
    for run in &summary.failed_runs {
        let _ = writeln!(out, "- {run}");
    }
    let _ = writeln!(out);
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::result::RunStats;
    use crate::wire::nets::Set;
    use crate::wire::result::tests::{edge, reference};
    use crate::wire::result::verdict;

    fn summary(edges: Vec<EdgeCheck>) -> WireSummary {
        WireSummary {
            corner: "tt".into(),
            scope: Scope::Ci,
            slew: 50e-12,
            far: 10e-15,
            sections: 200,
            units: Vec::new(),
            laws: Vec::new(),
            verdict: verdict(&edges),
            edges,
            convergence: None,
            stats: RunStats::default(),
            failed_runs: Vec::new(),
        }
    }

    #[test]
    fn a_missing_edge_is_named_under_missed() {
        let mut missing = edge("long", Set::Checked, 0.0, 0.0);
        missing.ladder = None;
        let text = text(&summary(vec![
            edge("short", Set::Checked, 0.3, 0.2),
            missing,
        ]));
        assert!(
            text.contains("**Missed** on 1 of 2 checked arc edges"),
            "{text}"
        );
        assert!(
            text.contains("- long CLK->Q rise: no reference or prediction"),
            "{text}"
        );
        assert!(!text.contains("- short"), "{text}");
    }

    #[test]
    fn a_clean_run_says_all_pass() {
        let clean = text(&summary(vec![edge("short", Set::Checked, 0.3, -0.5)]));
        assert!(
            clean.contains(
                "All 1 checked arc edges pass, the worst at 0.50 of the bound (short CLK->Q rise)."
            ),
            "{clean}"
        );
        assert!(!clean.contains("Missed"), "{clean}");

        let empty = text(&summary(vec![edge("rule", Set::Rule, 0.3, 0.2)]));
        assert!(
            empty.contains("**Missed** on 0 of 0 checked arc edges"),
            "{empty}"
        );
        assert!(
            empty.contains("- no checked arc edge was in scope"),
            "{empty}"
        );
    }

    #[test]
    fn approximation_error_by_hand() {
        // lumped 270 ps against 300 ps is -10.0%, 168 ps against 150 ps +12.0%
        let mut row = edge("short", Set::Checked, 0.0, 0.0);
        row.lumped = Far {
            delay: 270e-12,
            transition: 168e-12,
        };
        assert_eq!(row.reference, Some(reference()));
        let text = text(&summary(vec![row]));
        let line = text
            .lines()
            .find(|line| line.starts_with("| checked | short |") && line.contains("CLK->Q"))
            .unwrap_or_else(|| panic!("no row in {text}"));
        assert_eq!(
            line,
            "| checked | short | CLK->Q | rise | -10.0% / +12.0% | +0.0% / +0.0% | +0.0% / +0.0% | +0.0% / +0.0% |"
        );
    }

    #[test]
    fn worst_per_line_by_size_in_both_orders() {
        // -6.0% outweighs +5.0% on delay, +4.0% outweighs -2.0% on transition
        let lumped = |delay: f64, transition: f64| Far {
            delay: 300e-12 * (1.0 + delay),
            transition: 150e-12 * (1.0 + transition),
        };
        let mut first = edge("short", Set::Checked, 0.0, 0.0);
        first.lumped = lumped(0.05, -0.02);
        let mut second = edge("short", Set::Checked, 0.0, 0.0);
        second.edge = crate::result::Edge::Fall;
        second.lumped = lumped(-0.06, 0.04);
        for rows in [
            vec![first.clone(), second.clone()],
            vec![second.clone(), first.clone()],
        ] {
            let text = text(&summary(rows));
            let line = text
                .lines()
                .find(|line| line.starts_with("| checked | short |") && !line.contains("CLK->Q"))
                .unwrap_or_else(|| panic!("no line row in {text}"));
            assert!(line.contains("| -6.0% / +4.0% |"), "{line}");
        }

        // a missing reference leaves a dash
        let mut bare = first.clone();
        bare.reference = None;
        let text = text(&summary(vec![bare, second]));
        assert!(text.contains("| - / - |"), "{text}");
    }
}
