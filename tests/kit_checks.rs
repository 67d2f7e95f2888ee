mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use busarc::cell::CellTable;
use busarc::deck::{stage_iv_deck, timing_deck, Setting, Template, Thresholds, STAGE_IV_TEMPLATE};
use busarc::kit::{kit_corner, Corner, Kit, Netlist, KIT_NAME};
use busarc::liberty::{read_kit, KitLibrary};

const TYPICAL_LIBERTY: &str = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
const MOS_MODELS: &str = "libs.tech/ngspice/models/sg13g2_moslv_mod.lib";

fn scratch(name: &str) -> PathBuf {
    common::scratch("kit-checks", name)
}

fn replaced(text: String, pairs: &[(&str, &str)]) -> String {
    let mut text = text;
    for (from, to) in pairs {
        assert_eq!(text.matches(from).count(), 1, "{from}");
        text = text.replace(from, to);
    }
    text
}

// A stand-in ngspice that answers --version and notes every deck it is given,
// with the PDK_ROOT it sees, before it fails the deck.
fn fake_ngspice(dir: &Path) -> (PathBuf, PathBuf) {
    let notes = dir.join("ngspice-runs");
    let body = format!(
        "if [ -d \"$PDK_ROOT/{KIT_NAME}\" ]; then found=yes; else found=no; fi\necho \"$PDK_ROOT $found\" >> '{}'\nexit 1",
        notes.display()
    );
    (common::stand_in_ngspice(dir, &body), notes)
}

fn busarc(args: &[&str], pdk_root: &Path, bin: &Path) -> Output {
    let path = common::path_with(bin);
    Command::new(env!("CARGO_BIN_EXE_busarc"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(args)
        .env("PDK_ROOT", pdk_root)
        .env("PATH", path)
        .env_remove("RUST_BACKTRACE")
        .output()
        .unwrap()
}

fn setting<'a>(
    corner: &'a Corner,
    netlist: &'a Netlist,
    thresholds: &'a Thresholds,
) -> Setting<'a> {
    Setting {
        corner,
        netlist,
        models: "models",
        ngspice: "ngspice-45",
        thresholds,
    }
}

fn earlier_outputs(build: &Path) -> [PathBuf; 2] {
    let outputs = [
        build.join("lib/tt/busarc_tt.lib"),
        build.join("report/tt.md"),
    ];
    for path in &outputs {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, "earlier run").unwrap();
    }
    outputs
}

// A kit that the run must refuse before its first deck, losing nothing.
fn refused_before_any_run(
    name: &str,
    file: &str,
    edit: impl Fn(String) -> Option<String>,
    expected: &[String],
) {
    let dir = scratch(name);
    let pdk = common::temporary_kit(&dir, file, edit);
    let (bin, notes) = fake_ngspice(&dir);
    let build = dir.join("build");
    let earlier = earlier_outputs(&build);
    let output = busarc(
        &[&common::SAMPLE_RUN[..], &[build.to_str().unwrap()]].concat(),
        &pdk,
        &bin,
    );
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    for text in expected {
        assert!(said.contains(text.as_str()), "{text} not in: {said}");
    }
    assert!(!notes.exists(), "a deck ran: {said}");
    assert!(earlier.iter().all(|path| path.exists()), "{said}");
    let _ = std::fs::remove_dir_all(&dir);
}

// MODEL FILES
#[test]
fn missing_model_file_is_named_before_any_run() {
    refused_before_any_run(
        "missing-models",
        MOS_MODELS,
        |_| None,
        &["cornerMOSlv.lib line 114: model file sg13g2_moslv_mod.lib is missing".to_string()],
    );
}

#[test]
fn drive_names_a_missing_model_file() {
    let dir = scratch("drive-models");
    let pdk = common::temporary_kit(&dir, MOS_MODELS, |_| None);
    let (bin, notes) = fake_ngspice(&dir);
    let build = dir.join("build");
    let output = busarc(
        &["netlists", "--build", build.to_str().unwrap()],
        &pdk,
        &bin,
    );
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );

    let reports = common::drive_reports(&dir);

    let output = busarc(
        &[
            "drive",
            "--corners",
            "tt,ss",
            "--build",
            build.to_str().unwrap(),
            "--reports",
            reports.to_str().unwrap(),
        ],
        &pdk,
        &bin,
    );
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    assert!(
        said.contains("cornerMOSlv.lib line 114: model file sg13g2_moslv_mod.lib is missing"),
        "{said}"
    );
    assert!(!notes.exists(), "a deck ran: {said}");
    let _ = std::fs::remove_dir_all(&dir);
}

// The ngspice children must see an absolute PDK_ROOT, since they run in the worker folders.
#[test]
fn relative_pdk_root_reaches_ngspice_absolute() {
    let dir = scratch("relative");
    let (bin, notes) = fake_ngspice(&dir);
    let root = std::path::absolute(common::pdk_root()).unwrap();
    let mut relative = PathBuf::new();
    for _ in Path::new(env!("CARGO_MANIFEST_DIR")).components().skip(1) {
        relative.push("..");
    }
    relative.push(root.strip_prefix("/").unwrap());
    assert!(relative.is_relative());

    let build = dir.join("build");
    let output = busarc(
        &[&common::SAMPLE_RUN[..], &[build.to_str().unwrap()]].concat(),
        &relative,
        &bin,
    );
    let said = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{said}");
    assert!(said.contains("could not be measured"), "{said}");

    let seen = std::fs::read_to_string(&notes).unwrap_or_else(|_| panic!("no deck ran: {said}"));
    assert!(!seen.is_empty());
    for line in seen.lines() {
        let (value, found) = line.rsplit_once(' ').unwrap();
        assert!(Path::new(value).is_absolute(), "{line}");
        assert_eq!(found, "yes", "{line}");
    }
    let _ = std::fs::remove_dir_all(&dir);
}

// KIT LIBERTY
#[test]
fn header_of_another_operating_point_is_refused_before_any_run() {
    let edit = |text: String| {
        Some(replaced(
            text,
            &[
                ("nom_voltage : 1.2;", "nom_voltage : 1.08;"),
                ("nom_temperature : 25;", "nom_temperature : 125;"),
                (
                    "    temperature : 25;\n    voltage : 1.2;",
                    "    temperature : 125;\n    voltage : 1.08;",
                ),
            ],
        ))
    };
    refused_before_any_run(
        "slow-header",
        TYPICAL_LIBERTY,
        edit,
        &["sg13g2_stdcell_typ_1p20V_25C.lib line 48: nom_voltage is 1.08 V, but the decks of corner tt run at 1.2 V".to_string()],
    );
}

#[test]
fn unit_line_edited_is_refused_before_any_run() {
    for (name, from, to, expected) in [
        (
            "time-unit",
            "time_unit : \"1ns\";",
            "time_unit : \"1ps\";",
            "line 28: time_unit \"1ps\" does not match the numbers",
        ),
        (
            "load-unit",
            "capacitive_load_unit (1,pf);",
            "capacitive_load_unit (1,ff);",
            "line 24: capacitive_load_unit (1, ff) does not match the numbers",
        ),
        (
            "unknown-unit",
            "time_unit : \"1ns\";",
            "time_unit : \"1parsec\";",
            "line 28: time_unit \"1parsec\" is not a unit of time",
        ),
    ] {
        refused_before_any_run(
            name,
            TYPICAL_LIBERTY,
            |text| Some(replaced(text, &[(from, to)])),
            &[format!("sg13g2_stdcell_typ_1p20V_25C.lib {expected}")],
        );
    }
}

// The tt file with every unit line in equal units renders the same decks, so every
// simulated value is the same.
#[test]
fn kit_in_equal_units_renders_the_same_decks() {
    let kit = Kit::from_env(KIT_NAME).unwrap();
    let path = kit.liberty("tt").unwrap();
    let text = replaced(
        std::fs::read_to_string(&path).unwrap(),
        &[
            ("time_unit : \"1ns\";", "time_unit : \"1000ps\";"),
            (
                "capacitive_load_unit (1,pf);",
                "capacitive_load_unit (1000,ff);",
            ),
            ("voltage_unit : \"1V\";", "voltage_unit : \"1000mV\";"),
            (
                "pulling_resistance_unit : \"1kohm\";",
                "pulling_resistance_unit : \"1000ohm\";",
            ),
        ],
    );
    let dir = scratch("equal-units");
    let scaled_path = dir.join("sg13g2_stdcell_typ_1p20V_25C.lib");
    std::fs::write(&scaled_path, text).unwrap();
    let real = read_kit(&path).unwrap();
    let scaled = read_kit(&scaled_path).unwrap();

    let decks = |library: &KitLibrary| -> Vec<String> {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let corner = kit_corner("tt").unwrap();
        let header = library.header().unwrap().at_corner(&corner);
        let thresholds = busarc::flow::thresholds(&header).unwrap();
        let netlist = kit.subckt("sg13g2_dfrbp_1").unwrap();
        let setting = setting(&corner, &netlist, &thresholds);
        let table = CellTable::load(&root.join("cells/sg13g2.toml")).unwrap();
        let cell = table.get("sg13g2_dfrbp_1").unwrap();
        let kit_cell = library.cell(&cell.name).unwrap();
        let mut decks = Vec::new();
        for (family_index, family) in cell.family.iter().enumerate() {
            let template = Template::load(root, &family.deck).unwrap();
            for output in &family.outputs {
                let pin = kit_cell
                    .pins
                    .iter()
                    .find(|pin| &pin.name == output)
                    .unwrap();
                let timing = pin
                    .timing
                    .iter()
                    .find(|timing| {
                        timing.related_pin == family.related_pin
                            && timing.timing_type == family.timing_type.as_str()
                    })
                    .unwrap();
                for (_, grid) in &timing.tables {
                    for &slew in &grid.index_1 {
                        for &load in &grid.index_2 {
                            for side in &family.side {
                                decks.push(
                                    timing_deck(
                                        &template.text,
                                        cell,
                                        family_index,
                                        side,
                                        &setting,
                                        slew,
                                        load,
                                    )
                                    .unwrap(),
                                );
                            }
                        }
                    }
                }
            }
        }
        decks
    };
    let (expected, found) = (decks(&real), decks(&scaled));
    assert!(expected.len() >= 49, "{} decks", expected.len());
    assert_eq!(expected.len(), found.len());
    for (position, (a, b)) in expected.iter().zip(&found).enumerate() {
        assert!(a == b, "deck {position} differs");
    }
    let _ = std::fs::remove_dir_all(&dir);
}

// Every output of every cell in the table gets a stage current deck whose
// elements all have names of their own, for both edges.
#[test]
fn stage_current_decks_of_every_cell_name_each_element_once() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env(KIT_NAME).unwrap();
    let corner = kit_corner("tt").unwrap();
    let library = read_kit(&kit.liberty("tt").unwrap()).unwrap();
    let thresholds =
        busarc::flow::thresholds(&library.header().unwrap().at_corner(&corner)).unwrap();
    let template = Template::load(root, STAGE_IV_TEMPLATE).unwrap();
    let table = CellTable::load(&root.join("cells/sg13g2.toml")).unwrap();
    let mut decks = 0;
    for cell in &table.cell {
        let netlist = kit.subckt(&cell.name).unwrap();
        let setting = setting(&corner, &netlist, &thresholds);
        for output in cell.outputs() {
            for rises in [true, false] {
                let deck = stage_iv_deck(&template.text, cell, &setting, &output.name, rises)
                    .unwrap_or_else(|error| panic!("{} {}: {error:#}", cell.name, output.name));
                let top = deck.split(".ends").last().unwrap();
                let mut names: Vec<String> = top
                    .lines()
                    .map(str::trim)
                    .filter(|line| {
                        line.starts_with(|c: char| c.is_ascii_alphabetic())
                            && !line.starts_with('.')
                    })
                    .filter_map(|line| line.split_whitespace().next())
                    .map(str::to_ascii_lowercase)
                    .filter(|name| name.starts_with('v') || name.starts_with('x'))
                    .collect();
                let count = names.len();
                names.sort();
                names.dedup();
                assert_eq!(
                    names.len(),
                    count,
                    "{} {}: {names:?}",
                    cell.name,
                    output.name
                );
                decks += 1;
            }
        }
    }
    assert!(decks >= 16, "{decks} decks");
}
