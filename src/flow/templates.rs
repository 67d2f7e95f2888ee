use super::session::{setting, Options, Session};
use crate::cell::{CellDef, Family};
use crate::deck::{self, Setting, Template};
use crate::kit::{check_ports, netlist_path, read_netlist, Netlist};
use crate::liberty;
use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

// KIT GRID
pub(crate) type Grid = (Vec<f64>, Vec<f64>);

pub(crate) fn kit_grid(
    kit_cell: &liberty::KitCell,
    family: &Family,
) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut grid: Option<(Vec<f64>, Vec<f64>)> = None;
    for output in &family.outputs {
        let pin = kit_cell
            .pins
            .iter()
            .find(|pin| &pin.name == output)
            .ok_or_else(|| anyhow!("kit Liberty {} has no pin {output}", kit_cell.name))?;
        let timing = pin
            .timing
            .iter()
            .find(|timing| {
                timing.related_pin == family.related_pin
                    && timing.timing_type == family.timing_type.as_str()
            })
            .ok_or_else(|| {
                anyhow!(
                    "kit Liberty {}/{output} has no {} arc from {}",
                    kit_cell.name,
                    family.timing_type,
                    family.related_pin
                )
            })?;
        let (_, table) = timing
            .tables
            .iter()
            .find(|(name, _)| name == "cell_rise" || name == "cell_fall")
            .ok_or_else(|| {
                anyhow!(
                    "kit Liberty {}/{output} arc has no delay table",
                    kit_cell.name
                )
            })?;
        let this = (table.index_1.clone(), table.index_2.clone());
        match &grid {
            Some(previous) if previous != &this => bail!(
                "{} outputs of family {} have different kit grids",
                kit_cell.name,
                family.name
            ),
            _ => grid = Some(this),
        }
    }
    let grid = grid.ok_or_else(|| anyhow!("family {} has no output", family.name))?;
    if grid.0.len() < 3 || grid.1.len() < 3 {
        bail!("{} kit grid is smaller than 3x3", kit_cell.name);
    }
    Ok(grid)
}

// between entries on the kit grid
pub fn check_between(
    cell: &CellDef,
    family: &Family,
    slews: usize,
    loads: usize,
    cell_table: &Path,
) -> Result<()> {
    for &[slew, load] in &family.between {
        if slew + 1 >= slews || load + 1 >= loads {
            bail!(
                "cell {} family {} in {}: between [{slew}, {load}] lies outside the kit grid of {slews} slews by {loads} loads",
                cell.name,
                family.name,
                cell_table.display()
            );
        }
    }
    Ok(())
}

pub(crate) fn kit_grids(context: &Session, options: &Options, cell: &CellDef) -> Result<Vec<Grid>> {
    let kit_cell = context.kit_library.cell(&cell.name)?;
    let mut grids: Vec<Grid> = Vec::new();
    for family in &cell.family {
        let grid = kit_grid(&kit_cell, family)?;
        if grids.first().is_some_and(|first| first != &grid) {
            bail!(
                "{}: family {} has another kit grid than the first family",
                cell.name,
                family.name
            );
        }
        check_between(
            cell,
            family,
            grid.0.len(),
            grid.1.len(),
            &options.cell_table,
        )?;
        grids.push(grid);
    }
    if grids.is_empty() {
        bail!("{} has no family", cell.name);
    }
    Ok(grids)
}

// TEMPLATES
pub struct Templates {
    pub families: Vec<Template>,
    pub pin_cap: Template,
    pub output_cap: Template,
}

impl Templates {
    // Each template renders its first deck here, so that one lacking a measure
    // or a placeholder value is refused before anything runs.
    pub fn load(
        root: &Path,
        cell: &CellDef,
        setting: &Setting,
        grids: &[Grid],
    ) -> Result<Templates> {
        let mut families = Vec::new();
        for (family_index, (family, (slews, loads))) in cell.family.iter().zip(grids).enumerate() {
            let template = Template::load(root, &family.deck)?;
            template.require_placeholder("measures")?;
            let side = family
                .side
                .first()
                .ok_or_else(|| anyhow!("{} family {} has no side state", cell.name, family.name))?;
            let first = deck::timing_deck(
                &template.text,
                cell,
                family_index,
                side,
                setting,
                slews[0],
                loads[0],
            )
            .with_context(|| template.name())?;
            template.check_measures(&first, &deck::timing_measures(cell, family))?;
            families.push(template);
        }

        Ok(Templates {
            families,
            pin_cap: pin_cap_template(root, cell, setting)?,
            output_cap: output_cap_template(root, cell, setting)?,
        })
    }
}

fn pin_cap_template(root: &Path, cell: &CellDef, setting: &Setting) -> Result<Template> {
    let pin_cap = Template::load(root, deck::PIN_CAP_TEMPLATE)?;
    let (pin, state) = cell
        .inputs()
        .find_map(|pin| pin.states.first().map(|state| (pin, state)))
        .ok_or_else(|| anyhow!("{} has no input with a side state", cell.name))?;
    let first = deck::pin_cap_deck(&pin_cap.text, cell, &pin.name, state, setting)
        .with_context(|| pin_cap.name())?;
    let needed = [
        deck::CHARGE_RISE,
        deck::CHARGE_FALL,
        deck::CHARGE_RISE_SETTLED,
        deck::CHARGE_FALL_SETTLED,
    ];
    pin_cap.check_measures(&first, &needed.map(String::from))?;
    Ok(pin_cap)
}

fn output_cap_template(root: &Path, cell: &CellDef, setting: &Setting) -> Result<Template> {
    let output_cap = Template::load(root, &cell.output_cap.deck)?;
    output_cap.require_placeholder("measures")?;
    let (first, ramps) = deck::output_cap_deck(
        &output_cap.text,
        cell,
        setting,
        cell.output_cap.ramp_ps * 1e-12,
    )
    .with_context(|| output_cap.name())?;
    let needed: Vec<String> = ramps.iter().map(deck::ForceRamp::measure).collect();
    output_cap.check_measures(&first, &needed)?;
    let (ramped, _) = deck::switching_cap_deck(
        &output_cap.text,
        cell,
        setting,
        cell.output_cap.ramp_ps * 1e-12,
    )
    .with_context(|| output_cap.name())?;
    output_cap.check_measures(&ramped, &needed)?;
    Ok(output_cap)
}

pub struct CheckedCell {
    pub(crate) netlist: Netlist,
    pub(crate) grids: Vec<Grid>,
    pub(crate) templates: Templates,
}

// decks and indexes before any run
pub fn check_cell(context: &Session, options: &Options, cell: &CellDef) -> Result<CheckedCell> {
    let netlist = read_netlist(&options.build, &cell.name)?;
    check_ports(
        cell,
        &netlist,
        &netlist_path(&options.build, &cell.name),
        &options.cell_table,
    )?;
    let grids = kit_grids(context, options, cell)?;
    let templates = Templates::load(
        &options.root,
        cell,
        &setting(context, options, &netlist),
        &grids,
    )?;
    Ok(CheckedCell {
        netlist,
        grids,
        templates,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::CellTable;
    use crate::deck::Thresholds;
    use crate::kit::Corner;
    use std::collections::BTreeMap;
    use std::path::PathBuf;

    fn cells() -> CellTable {
        CellTable::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml")).unwrap()
    }

    struct Bench {
        corner: Corner,
        thresholds: Thresholds,
        netlists: BTreeMap<String, Netlist>,
    }

    impl Bench {
        fn new(cells: &CellTable) -> Bench {
            let mut netlists = BTreeMap::new();
            for cell in &cells.cell {
                let ports: Vec<&str> = cell.pin.iter().map(|pin| pin.name.as_str()).collect();
                let stages: String = cell
                    .outputs()
                    .map(|pin| {
                        let name = &pin.name;
                        format!("XP{name} {name} g{name} VDD VDD sg13_lv_pmos\nXN{name} {name} g{name} VSS VSS sg13_lv_nmos\n")
                    })
                    .collect();
                let text = format!(
                    ".subckt {} {} VDD VSS\n{stages}.ends\n",
                    cell.name,
                    ports.join(" ")
                );
                netlists.insert(
                    cell.name.clone(),
                    crate::kit::extract_subckt(&text, &cell.name).unwrap(),
                );
            }
            Bench {
                corner: crate::kit::kit_corner("tt").unwrap(),
                thresholds: Thresholds::new(50.0, 50.0, 20.0, 80.0).unwrap(),
                netlists,
            }
        }

        fn setting(&self, cell: &CellDef) -> Setting<'_> {
            Setting {
                corner: &self.corner,
                netlist: &self.netlists[&cell.name],
                models: "m",
                ngspice: "ngspice-45",
                thresholds: &self.thresholds,
            }
        }

        fn templates(&self, root: &Path, cell: &CellDef) -> Result<Templates> {
            let grid = (
                vec![
                    0.0186e-9, 0.0372e-9, 0.0744e-9, 0.1488e-9, 0.2976e-9, 0.5952e-9, 1.1904e-9,
                ],
                vec![1e-15, 2e-15, 5e-15, 10e-15, 20e-15, 50e-15, 100e-15],
            );
            Templates::load(
                root,
                cell,
                &self.setting(cell),
                &vec![grid; cell.family.len()],
            )
        }
    }

    // A copy of decks/ with one template edited.
    fn scratch_decks(tag: &str, file: &str, edit: impl Fn(&str) -> String) -> PathBuf {
        let root = std::env::temp_dir().join(format!("busarc-decks-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(root.join("decks")).unwrap();
        for entry in std::fs::read_dir(Path::new(env!("CARGO_MANIFEST_DIR")).join("decks")).unwrap()
        {
            let entry = entry.unwrap();
            std::fs::copy(entry.path(), root.join("decks").join(entry.file_name())).unwrap();
        }
        let path = root.join("decks").join(file);
        let text = std::fs::read_to_string(&path).unwrap();
        let edited = edit(&text);
        assert_ne!(edited, text, "{file} unchanged");
        std::fs::write(&path, edited).unwrap();
        root
    }

    fn refused(tag: &str, file: &str, cell: &str, edit: impl Fn(&str) -> String, words: &[&str]) {
        let cells = cells();
        let bench = Bench::new(&cells);
        let root = scratch_decks(tag, file, edit);
        let error = bench
            .templates(&root, cells.get(cell).unwrap())
            .err()
            .map(|error| format!("{error:#}"));
        let _ = std::fs::remove_dir_all(&root);
        let error = error.unwrap_or_else(|| panic!("{file} with {tag} accepted"));
        let path = root.join("decks").join(file);
        assert!(error.contains(&path.display().to_string()), "{error}");
        for word in words {
            assert!(error.contains(word), "{word} not named in: {error}");
        }
    }

    fn without_line(text: &str, start: &str) -> String {
        text.lines()
            .filter(|line| !line.starts_with(start))
            .map(|line| format!("{line}\n"))
            .collect()
    }

    #[test]
    fn committed_templates_are_accepted() {
        let cells = cells();
        let bench = Bench::new(&cells);
        for cell in &cells.cell {
            let templates = bench
                .templates(Path::new(env!("CARGO_MANIFEST_DIR")), cell)
                .unwrap();
            assert_eq!(templates.families.len(), cell.family.len());
        }
    }

    #[test]
    fn missing_template_is_named() {
        let cells = cells();
        let bench = Bench::new(&cells);
        let root = scratch_decks("gone", "ff_clk.sp", |text| format!("{text}\n"));
        let path = root.join("decks/ff_clk.sp");
        std::fs::remove_file(&path).unwrap();
        let error = format!(
            "{:#}",
            bench
                .templates(&root, cells.get("sg13g2_dfrbp_1").unwrap())
                .err()
                .unwrap()
        );
        let _ = std::fs::remove_dir_all(&root);
        assert!(error.contains(&path.display().to_string()), "{error}");
    }

    #[test]
    fn pin_cap_template_without_a_charge_is_refused() {
        refused(
            "rise",
            "pin_cap.sp",
            "sg13g2_dfrbp_1",
            |text| without_line(text, "meas tran charge_rise"),
            &["charge_rise"],
        );
        refused(
            "fall",
            "pin_cap.sp",
            "sg13g2_dlhq_1",
            |text| without_line(text, "meas tran charge_fall"),
            &["charge_fall"],
        );
        refused(
            "settled",
            "pin_cap.sp",
            "sg13g2_dfrbp_1",
            |text| without_line(text, "meas tran charge_fall_settled"),
            &["charge_fall_settled"],
        );
    }

    #[test]
    fn template_without_any_measure_is_refused() {
        refused(
            "none",
            "pin_cap.sp",
            "sg13g2_dfrbp_1",
            |text| without_line(text, "meas "),
            &["asks for no measure"],
        );
    }

    #[test]
    fn template_asking_twice_is_refused() {
        let twice = |text: &str| {
            text.replace(
                "quit\n",
                "meas tran charge_rise integ i(vpin) from=0 to=1n\nquit\n",
            )
        };
        refused(
            "twice",
            "pin_cap.sp",
            "sg13g2_dfrbp_1",
            twice,
            &["charge_rise twice"],
        );
    }

    #[test]
    fn measures_placeholder_is_required() {
        refused(
            "timing",
            "ff_clk.sp",
            "sg13g2_dfrbp_1",
            |text| text.replace("{measures}", ""),
            &["{measures}"],
        );
        refused(
            "toggle",
            "toggle.sp",
            "sg13g2_slgcp_1",
            |text| text.replace("{measures}", ""),
            &["{measures}"],
        );
        refused(
            "forces",
            "ff_out_cap.sp",
            "sg13g2_dfrbp_1",
            |text| text.replace("{measures}", ""),
            &["{measures}"],
        );
    }

    #[test]
    fn placeholder_errors_name_their_template() {
        refused(
            "unknown",
            "ff_clk.sp",
            "sg13g2_dfrbp_1",
            |text| text.replace("quit\n", "* {nosuch}\nquit\n"),
            &["{nosuch}"],
        );
        refused(
            "unknown",
            "pin_cap.sp",
            "sg13g2_dlhq_1",
            |text| text.replace("quit\n", "* {nosuch}\nquit\n"),
            &["{nosuch}"],
        );
        refused(
            "unknown",
            "latch_out_cap.sp",
            "sg13g2_dlhq_1",
            |text| text.replace("quit\n", "* {nosuch}\nquit\n"),
            &["{nosuch}"],
        );
        refused(
            "unclosed",
            "toggle.sp",
            "sg13g2_dlhq_1",
            |text| text.replace("quit\n", "* {nosuch\nquit\n"),
            &["unclosed"],
        );

        // a data pin that the latch data family's side state does not give
        refused(
            "unfilled",
            "toggle.sp",
            "sg13g2_dlhq_1",
            |text| text.replace("quit\n", "* {data}\nquit\n"),
            &["{data}"],
        );
    }

    // Decks that ask for every measure of the cell table pass; one rail, delay,
    // slew or forced-ramp measure dropped from the deck fails with its name.
    #[test]
    fn each_measure_of_the_cell_table_is_demanded() {
        let cells = cells();
        let bench = Bench::new(&cells);
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cell = cells.get("sg13g2_dfrbp_1").unwrap();
        let family = &cell.family[0];
        let templates = bench.templates(root, cell).unwrap();
        let template = &templates.families[0];
        let full = deck::timing_deck(
            &template.text,
            cell,
            0,
            &family.side[0],
            &bench.setting(cell),
            0.0186e-9,
            1e-15,
        )
        .unwrap();
        let needed = deck::timing_measures(cell, family);
        assert_eq!(needed.len(), 4 + 2 * 2 * 2 + 2, "{needed:?}");
        for name in [
            "low_q_1",
            "high_qn_1",
            "high_q_3",
            "low_qn_3",
            "delay_qn_rise",
            "slew_q_fall",
            "low_q_stop",
            "high_qn_stop",
        ] {
            assert!(needed.contains(&name.to_string()), "{name} in {needed:?}");
        }
        template.check_measures(&full, &needed).unwrap();
        for name in &needed {
            let dropped = without_line(&full, &format!("meas tran {name} "));
            let error = template.check_measures(&dropped, &needed).unwrap_err();
            assert!(
                error.to_string().contains(name.as_str())
                    && error.to_string().contains("ff_clk.sp"),
                "{error}"
            );
        }

        let (forces, ramps) = deck::output_cap_deck(
            &templates.output_cap.text,
            cell,
            &bench.setting(cell),
            20e-12,
        )
        .unwrap();
        let needed: Vec<String> = ramps.iter().map(deck::ForceRamp::measure).collect();
        assert_eq!(needed.len(), 16);
        templates
            .output_cap
            .check_measures(&forces, &needed)
            .unwrap();
        for name in [&needed[0], &needed[7], &needed[15]] {
            let error = templates
                .output_cap
                .check_measures(
                    &without_line(&forces, &format!("meas tran {name} ")),
                    &needed,
                )
                .unwrap_err();
            assert!(error.to_string().contains(name.as_str()), "{error}");
        }
    }

    #[test]
    fn between_entries_must_fit_the_kit_grid() {
        let cells = cells();
        let cell = cells.get("sg13g2_dfrbp_1").unwrap();
        let table = Path::new("cells/sg13g2.toml");
        let mut family = cell.family[0].clone();
        check_between(cell, &family, 7, 7, table).unwrap();
        for (entry, slews, loads) in [
            ([5, 5], 7, 7),
            ([5, 0], 6, 7),
            ([0, 5], 7, 6),
            ([6, 0], 7, 7),
            ([0, 6], 7, 7),
        ] {
            family.between = vec![[0, 0], entry];
            let fits = entry[0] + 1 < slews && entry[1] + 1 < loads;
            let result = check_between(cell, &family, slews, loads, table);
            assert_eq!(result.is_ok(), fits, "{entry:?} on {slews}x{loads}");
            if let Err(error) = result {
                let error = error.to_string();
                assert!(
                    error.contains("sg13g2_dfrbp_1")
                        && error.contains("family clk")
                        && error.contains("cells/sg13g2.toml"),
                    "{error}"
                );
            }
        }
    }
}
