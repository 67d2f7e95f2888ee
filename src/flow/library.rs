use super::session::{Options, Session};
use crate::cell::{CellDef, Direction, Group, PinDef};
use crate::liberty;
use crate::result::{ArcResult, CellResult, Edge, Quantity, Summary};
use crate::table::Table;
use anyhow::{anyhow, Context, Result};
use std::path::{Path, PathBuf};

// LIBERTY CELL
pub fn liberty_cell(
    context: &Session,
    cell: &CellDef,
    result: &CellResult,
) -> Result<Option<liberty::Cell>> {
    let kit_cell = context.kit_library.cell(&cell.name)?;
    if !result.arcs.iter().any(|arc| arc.passed) {
        return Ok(None);
    }

    // pins, capacitances and passed arcs
    let mut pins = Vec::new();
    for pin in &cell.pin {
        let mut entry = liberty::Pin {
            name: pin.name.clone(),
            direction: match pin.direction {
                Direction::Input => liberty::Direction::Input,
                Direction::Output => liberty::Direction::Output,
            },
            clock: pin.clock,
            capacitance: None,
            rise_capacitance_range: None,
            fall_capacitance_range: None,
            function: pin.function.clone(),
            max_capacitance: None,
            timing: Vec::new(),
            extra: Vec::new(),
        };
        match pin.direction {
            Direction::Input => input_capacitance(cell, result, pin, &mut entry)?,
            Direction::Output => {
                entry.max_capacitance = kit_cell
                    .pins
                    .iter()
                    .find(|p| p.name == pin.name)
                    .and_then(|p| p.max_capacitance);
                for arc in result
                    .arcs
                    .iter()
                    .filter(|a| a.output == pin.name && a.passed)
                {
                    entry.timing.push(arc_timing(cell, result, arc)?);
                }
            }
        }
        pins.push(entry);
    }
    if cell.group == Group::ClockGate {
        mark_clock_gate_pins(cell, &mut pins);
    }
    Ok(Some(liberty::Cell {
        name: cell.name.clone(),
        area: context.kit.lef_area(&cell.name)?,
        pins,
        sequential: Some(sequential(cell)),
    }))
}

fn input_capacitance(
    cell: &CellDef,
    result: &CellResult,
    pin: &PinDef,
    entry: &mut liberty::Pin,
) -> Result<()> {
    let written = result
        .pin_caps
        .iter()
        .find(|caps| caps.pin == pin.name)
        .ok_or_else(|| anyhow!("{}: no capacitance measured for {}", cell.name, pin.name))?;
    entry.capacitance = Some((
        written.capacitance,
        written.rise_capacitance,
        written.fall_capacitance,
    ));
    entry.rise_capacitance_range = Some(written.rise_capacitance_range);
    entry.fall_capacitance_range = Some(written.fall_capacitance_range);
    Ok(())
}

fn arc_timing(cell: &CellDef, result: &CellResult, arc: &ArcResult) -> Result<liberty::Timing> {
    let family = cell.family.iter().find(|f| f.name == arc.family).unwrap();
    let (written_1, written_2) = result
        .written
        .get(&arc.family)
        .ok_or_else(|| anyhow!("{} family {} has no written grid", cell.name, arc.family))?;
    let table_for = |edge: Edge, quantity: Quantity| -> Result<Table> {
        let stage = result
            .edges
            .iter()
            .find(|e| e.output == arc.output && e.arc == arc.arc && e.edge == edge)
            .and_then(|e| e.stage)
            .ok_or_else(|| anyhow!("{} {} {edge} has no stage", cell.name, arc.arc))?;
        Ok(Table::from_fn(written_1, written_2, |s, c| {
            quantity.of(&stage, s, c)
        }))
    };
    Ok(liberty::Timing {
        related_pin: family.related_pin.clone(),
        timing_type: family.timing_type.to_string(),
        timing_sense: family.timing_sense.to_string(),
        cell_rise: Some(table_for(Edge::Rise, Quantity::Delay)?),
        rise_transition: Some(table_for(Edge::Rise, Quantity::Transition)?),
        cell_fall: Some(table_for(Edge::Fall, Quantity::Delay)?),
        fall_transition: Some(table_for(Edge::Fall, Quantity::Transition)?),
    })
}

fn sequential(cell: &CellDef) -> liberty::Sequential {
    match cell.group {
        Group::Ff => liberty::Sequential::Ff {
            state: (cell.state[0].clone(), cell.state[1].clone()),
            clocked_on: cell.clocked_on.clone().unwrap_or_default(),
            next_state: cell.next_state.clone().unwrap_or_default(),
            clear: cell.clear.clone(),
            preset: cell.preset.clone(),
        },
        Group::Latch => liberty::Sequential::Latch {
            state: (cell.state[0].clone(), cell.state[1].clone()),
            enable: cell.enable.clone().unwrap_or_default(),
            data_in: cell.data_in.clone().unwrap_or_default(),
            clear: cell.clear.clone(),
            preset: cell.preset.clone(),
        },
        Group::ClockGate => liberty::Sequential::ClockGate {
            kind: cell.clock_gate.clone().unwrap_or_default(),
            clock: cell.clocked_on.clone().unwrap_or_default(),
            enable: cell.enable.clone().unwrap_or_default(),
            test_enable: cell.test_enable.clone(),
        },
    }
}

fn mark_clock_gate_pins(cell: &CellDef, pins: &mut [liberty::Pin]) {
    for pin in pins {
        let role = if Some(&pin.name) == cell.clocked_on.as_ref() {
            "clock_gate_clock_pin"
        } else if Some(&pin.name) == cell.enable.as_ref() {
            "clock_gate_enable_pin"
        } else if Some(&pin.name) == cell.test_enable.as_ref() {
            "clock_gate_test_pin"
        } else if pin.direction == liberty::Direction::Output {
            "clock_gate_out_pin"
        } else {
            continue;
        };
        pin.extra.push((role.to_string(), "true".to_string()));
    }
}

// LIBRARY AND OUTPUTS
pub(crate) fn library_text(
    context: &Session,
    options: &Options,
    cells: Vec<liberty::Cell>,
) -> Result<String> {
    let corner = &options.corner;
    let name = format!("busarc_{}", corner.name);
    let mut header = context.header.clone();
    header.library_name = name.clone();
    let mut comments = vec![format!(
        "Written by busarc from ngspice runs at {} ({}, {} V, {} C); tables predicted by the fitted stage and proven against direct runs.",
        corner.name,
        corner.section(),
        corner.vdd,
        corner.temp
    )];
    if corner.extrapolated() {
        comments.push(format!(
            "Temperature {} C lies outside -40 to 125 C: the device models are extrapolated.",
            corner.temp
        ));
    }
    let library = liberty::Library {
        name,
        header,
        comments,
        cells,
    };
    liberty::render(&library).with_context(|| {
        format!(
            "cannot write Liberty {}",
            library_path(&options.build, &corner.name).display()
        )
    })
}

pub fn library_path(build: &Path, corner: &str) -> PathBuf {
    build
        .join("lib")
        .join(corner)
        .join(format!("busarc_{corner}.lib"))
}

// outputs of one corner
pub fn outputs(build: &Path, corner: &str) -> Vec<PathBuf> {
    let mut paths = vec![
        library_path(build, corner),
        build.join("fit").join(corner),
        build.join("prove").join(corner),
    ];
    paths.extend(crate::report::report_paths(&build.join("report"), corner));
    paths
}

pub fn staging_folder(build: &Path, corner: &str) -> PathBuf {
    build.join("staging").join(corner)
}

// Each output takes its .partial copy along, so that the swap also clears what a
// killed write left.
pub fn open_staging(build: &Path, corner: &str) -> Result<crate::files::Staging> {
    let mut targets = Vec::new();
    for path in outputs(build, corner) {
        targets.push(crate::files::partial_path(&path)?);
        targets.push(path);
    }
    let folder = staging_folder(build, corner);
    let (staging, leftover) = crate::files::Staging::open(build, &folder, targets)?;
    match leftover {
        Some(crate::files::Leftover::Staged) => eprintln!("removed {}, left by a run that was killed before its outputs were whole", folder.display()),
        Some(crate::files::Leftover::PutBack) => eprintln!("put back the earlier outputs of {corner} from {}, where a killed run had moved them aside", folder.display()),
        Some(crate::files::Leftover::Finished) => eprintln!("moved the outputs of {corner} in from {}, where a killed run had staged them whole", folder.display()),
        None => {}
    }
    Ok(staging)
}

// The report names the library where it will stand after the swap.
pub fn publish(
    staging: crate::files::Staging,
    build: &Path,
    mut summary: Summary,
    library: Option<String>,
) -> Result<Summary> {
    summary.library = library
        .as_ref()
        .map(|_| library_path(build, &summary.corner).display().to_string());
    match write_staging(&staging, build, &summary, library.as_deref()) {
        Ok(()) => staging.swap()?,
        Err(error) => return Err(staging.discard(error)),
    }
    Ok(summary)
}

pub(crate) fn write_staging(
    staging: &crate::files::Staging,
    build: &Path,
    summary: &Summary,
    library: Option<&str>,
) -> Result<()> {
    // fits and errors
    let corner = &summary.corner;
    for result in &summary.cells {
        let path = staging.path(
            &build
                .join("fit")
                .join(corner)
                .join(format!("{}.json", result.cell)),
        )?;
        crate::files::write_atomic(&path, serde_json::to_string_pretty(result)?)?;
    }
    crate::report::write_errors(
        &staging.path(&build.join("prove").join(corner).join("errors.csv"))?,
        &summary.checks,
    )?;

    // library
    if let Some(text) = library {
        let path = staging.path(&library_path(build, corner))?;
        crate::files::write_atomic(&path, text)
            .with_context(|| format!("cannot write Liberty {}", path.display()))?;
    }

    // report::write names its own two files, so it gets the folder of the staged json
    let [json, _] = crate::report::report_paths(&build.join("report"), corner);
    let staged = staging.path(&json)?;
    crate::report::write(&staged.with_file_name(""), summary)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flow::{characterise, Options};
    use crate::kit::write_cell_netlists;
    use crate::result::RunStats;
    use std::collections::BTreeMap;

    fn stale_options(name: &str) -> Options {
        let build =
            std::env::temp_dir().join(format!("busarc-stale-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        Options {
            root: PathBuf::from(env!("CARGO_MANIFEST_DIR")),
            build,
            cell_table: PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml"),
            kit: "nokit".into(),
            cells: vec!["sg13g2_dfrbp_1".into()],
            corner: crate::kit::kit_corner("tt").unwrap(),
            workers: 1,
        }
    }

    fn small_summary(failed: &[&str]) -> Summary {
        let cell = CellResult::new("sg13g2_dfrbp_1", "tt", vec![], vec![]);
        Summary {
            corner: "tt".into(),
            library: None,
            cells: vec![cell],
            checks: vec![],
            stats: RunStats::default(),
            failed_runs: failed.iter().map(|run| run.to_string()).collect(),
        }
    }

    fn publish_small(build: &Path, failed: &[&str], library: Option<&str>) -> Result<Summary> {
        publish(
            open_staging(build, "tt")?,
            build,
            small_summary(failed),
            library.map(str::to_string),
        )
    }

    // earlier run, distinct bytes per output
    fn earlier_run(build: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
        for (path, text) in [
            ("lib/tt/busarc_tt.lib", "earlier library"),
            ("fit/tt/sg13g2_dfrbp_1.json", "earlier fit"),
            (
                "fit/tt/sg13g2_dlhq_1.json",
                "earlier fit of a cell not run now",
            ),
            ("prove/tt/errors.csv", "earlier errors"),
            ("report/tt.json", "earlier report"),
            ("report/tt.md", "earlier report text"),
            ("lib/ss/busarc_ss.lib", "other corner"),
        ] {
            crate::files::write_atomic(&build.join(path), text).unwrap();
        }
        crate::files::tests::snapshot(build)
    }

    fn nothing_staged_or_partial(build: &Path) {
        assert!(
            !build.join("staging").exists(),
            "staging folder left in {}",
            build.display()
        );
        for path in crate::files::tests::snapshot(build).keys() {
            assert!(
                !path.to_string_lossy().ends_with(".partial"),
                "{} left",
                path.display()
            );
        }
    }

    #[test]
    fn earlier_outputs_go_at_the_swap() {
        let options = stale_options("gone");
        let build = &options.build;
        for path in outputs(build, "tt") {
            crate::files::write_atomic(&path.join("x"), "old").unwrap();
        }
        crate::files::write_atomic(&build.join("lib/ss/busarc_ss.lib"), "other corner").unwrap();

        // refused input loses nothing
        assert!(format!("{:#}", characterise(&options).unwrap_err()).contains("nokit"));
        assert!(outputs(build, "tt")
            .iter()
            .all(|path| path.join("x").exists()));
        assert!(!build.join("staging").exists());

        let summary = publish_small(build, &[], Some("new library")).unwrap();
        let library = library_path(build, "tt");
        assert_eq!(summary.library, Some(library.display().to_string()));
        assert_eq!(std::fs::read_to_string(&library).unwrap(), "new library");
        let report = std::fs::read_to_string(build.join("report/tt.json")).unwrap();
        assert!(
            report.contains(&format!("\"library\": \"{}\"", library.display()))
                && !report.contains("staging"),
            "{report}"
        );
        for path in outputs(build, "tt") {
            assert!(
                !path.join("x").exists(),
                "{} left",
                path.join("x").display()
            );
        }
        assert!(
            build.join("fit/tt/sg13g2_dfrbp_1.json").is_file()
                && build.join("prove/tt/errors.csv").is_file()
        );
        assert!(build.join("lib/ss/busarc_ss.lib").exists());
        nothing_staged_or_partial(build);

        // no new library, earlier one removed
        let summary = publish_small(
            build,
            &["sg13g2_dfrbp_1/tt/clk: ngspice ended with exit status: 1"],
            None,
        )
        .unwrap();
        assert_eq!(summary.library, None);
        assert!(!library.exists() && !library.parent().unwrap().join("x").exists());
        assert!(std::fs::read_to_string(build.join("report/tt.md"))
            .unwrap()
            .contains("could not be measured"));
        nothing_staged_or_partial(build);
    }

    // an earlier run, then a file where one output folder goes
    fn publish_over_a_file(build: &Path, folder: &str) -> (BTreeMap<PathBuf, Vec<u8>>, String) {
        earlier_run(build);
        std::fs::remove_dir_all(build.join(folder)).unwrap();
        crate::files::write_atomic(&build.join(folder), "a file where an output folder goes")
            .unwrap();
        let before = crate::files::tests::snapshot(build);
        let error = format!(
            "{:#}",
            publish_small(build, &[], Some("new library")).unwrap_err()
        );
        (before, error)
    }

    #[test]
    fn an_output_that_cannot_go_is_named() {
        let options = stale_options("stuck");
        let build = &options.build;
        let (before, error) = publish_over_a_file(build, "lib");
        assert!(
            error.contains(&library_path(build, "tt").display().to_string())
                && error.contains("earlier ones were put back"),
            "{error}"
        );
        assert_eq!(crate::files::tests::snapshot(build), before);
        nothing_staged_or_partial(build);
    }

    // staged write blocked
    #[test]
    fn staged_write_that_fails_loses_nothing() {
        let options = stale_options("staged");
        let build = &options.build;
        let before = earlier_run(build);
        let blockers = [
            ("new/report", false),
            ("new/fit/tt/sg13g2_dfrbp_1.json", true),
            ("new/lib/tt", false),
        ];
        for (blocker, folder) in blockers {
            let staging = open_staging(build, "tt").unwrap();
            let path = staging_folder(build, "tt").join(blocker);
            if folder {
                std::fs::create_dir_all(path.join("x")).unwrap();
            } else {
                crate::files::write_atomic(&path, "in the way").unwrap();
            }
            let error = publish(
                staging,
                build,
                small_summary(&[]),
                Some("new library".into()),
            )
            .unwrap_err();
            let error = format!("{error:#}");
            assert!(
                error.contains(&path.display().to_string())
                    && error.contains("earlier ones are kept"),
                "{error}"
            );
            assert_eq!(crate::files::tests::snapshot(build), before, "{blocker}");
            nothing_staged_or_partial(build);
        }

        // nearest valid case
        publish_small(build, &[], Some("new library")).unwrap();
        assert_eq!(
            std::fs::read_to_string(library_path(build, "tt")).unwrap(),
            "new library"
        );
        assert!(!build.join("fit/tt/sg13g2_dlhq_1.json").exists());
    }

    #[test]
    fn staging_left_by_a_killed_run_goes_at_the_next_start() {
        let options = stale_options("killed");
        let build = &options.build;
        let before = earlier_run(build);
        let folder = staging_folder(build, "tt");
        for path in ["new/lib/tt/busarc_tt.lib", "new/report/tt.json.partial"] {
            crate::files::write_atomic(&folder.join(path), "left by a killed run").unwrap();
        }
        crate::files::write_atomic(&build.join("staging/ss/new/report/ss.md"), "another corner")
            .unwrap();

        // settled even if input refused
        assert!(characterise(&options).is_err());
        assert!(!folder.exists() && build.join("staging/ss/new/report/ss.md").exists());
        open_staging(build, "tt").unwrap();
        let mut after = crate::files::tests::snapshot(build);
        after.remove(&build.join("staging/ss/new/report/ss.md"));
        assert_eq!(after, before);
    }

    // no partial removal of earlier outputs
    #[test]
    fn nothing_goes_unless_every_output_can() {
        let options = stale_options("half");
        let build = &options.build;
        let (before, error) = publish_over_a_file(build, "report");
        assert!(
            error.contains(&build.join("report/tt.json").display().to_string()),
            "{error}"
        );
        assert_eq!(crate::files::tests::snapshot(build), before);
        nothing_staged_or_partial(build);
    }

    #[test]
    fn partial_files_go_with_their_outputs() {
        let options = stale_options("partial");
        let build = &options.build;
        let partials = [
            crate::files::partial_path(&library_path(build, "tt")).unwrap(),
            crate::files::partial_path(&build.join("report/tt.json")).unwrap(),
        ];
        for failed in [
            &[][..],
            &["sg13g2_dfrbp_1/tt/clk: ngspice ended with exit status: 1"],
        ] {
            for path in &partials {
                crate::files::write_atomic(path, "half a file").unwrap();
            }
            publish_small(build, failed, None).unwrap();
            for path in &partials {
                assert!(!path.exists(), "{} left", path.display());
            }
            nothing_staged_or_partial(build);
        }
    }

    // A worker folder in the way keeps this test off ngspice if the cells get past the check.
    #[test]
    fn cell_named_twice_is_refused_before_outputs_go() {
        let mut options = stale_options("named-again");
        options.kit = crate::kit::KIT_NAME.into();
        options.cells = vec!["sg13g2_dfrbp_1".into(), "sg13g2_dfrbp_1".into()];
        write_cell_netlists(&options.build, &options.kit, &options.cells[..1]).unwrap();
        for path in outputs(&options.build, "tt") {
            crate::files::write_atomic(&path.join("x"), "old").unwrap();
        }
        crate::files::write_atomic(&options.build.join("run/w0"), "in the way").unwrap();
        let error = format!("{:#}", characterise(&options).unwrap_err());
        assert!(
            error.contains("sg13g2_dfrbp_1") && error.contains("twice"),
            "{error}"
        );
        assert!(outputs(&options.build, "tt")
            .iter()
            .all(|path| path.exists()));
    }
}
