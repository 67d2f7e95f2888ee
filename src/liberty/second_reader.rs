use std::cell::RefCell;
use std::fs;
use std::path::Path;
use std::sync::Once;

use liberty_db::timing::TimingTableLookUp;
use liberty_db::{DefaultCtx, PinId};

use super::kit::number_list;
use super::syntax::{parse, Attribute, Group};
use super::test_support::golden_path;

type Library = liberty_db::Library<DefaultCtx>;
type TheirCell = liberty_db::Cell<DefaultCtx>;
type TheirPin = liberty_db::Pin<DefaultCtx>;
type TheirTiming = liberty_db::Timing<DefaultCtx>;

const TABLES: [&str; 4] = [
    "cell_rise",
    "rise_transition",
    "cell_fall",
    "fall_transition",
];

// READING

fn read_both(path: &Path) -> Result<(Group, Library), String> {
    let text = fs::read_to_string(path)
        .map_err(|error| format!("cannot read {}: {error}", path.display()))?;
    read_text(&text, path)
}

fn read_text(text: &str, path: &Path) -> Result<(Group, Library), String> {
    let ours = parse(text).map_err(|error| format!("{}: our parser: {error:#}", path.display()))?;

    listen();
    REPORTS.with(|reports| reports.borrow_mut().clear());
    let theirs = Library::parse_lib(text, Some(path))
        .map_err(|error| format!("{}: liberty-db: {error}", path.display()))?;
    let reports = REPORTS.with(|reports| reports.take());
    if !reports.is_empty() {
        return Err(format!(
            "{}: liberty-db reported:\n{}",
            path.display(),
            reports.join("\n")
        ));
    }
    Ok((ours, theirs))
}

// LIBERTY-DB REPORTS

// liberty-db logs what it cannot build (a function it cannot parse, for example) and reads on.
// The records are collected per thread, because the tests run in parallel, and fail the test.
thread_local! {
    static REPORTS: RefCell<Vec<String>> = const { RefCell::new(Vec::new()) };
}

struct Listener;

impl log::Log for Listener {
    fn enabled(&self, metadata: &log::Metadata) -> bool {
        metadata.level() <= log::Level::Warn
    }

    fn log(&self, record: &log::Record) {
        if self.enabled(record.metadata()) {
            let report = format!("{} {}", record.level(), record.args());
            REPORTS.with(|reports| reports.borrow_mut().push(report));
        }
    }

    fn flush(&self) {}
}

static LISTENER: Listener = Listener;

fn listen() {
    static ONCE: Once = Once::new();
    ONCE.call_once(|| {
        log::set_logger(&LISTENER).expect("no other logger in the tests");
        log::set_max_level(log::LevelFilter::Warn);
    });
}

// COMPARISON

struct Comparison {
    differences: Vec<String>,
    tables: usize,
}

fn compare(ours: &Group, theirs: &Library) -> Comparison {
    let mut comparison = Comparison {
        differences: Vec::new(),
        tables: 0,
    };

    let mut our_cells: Vec<&str> = ours.groups("cell").map(Group::name).collect();
    let mut their_cells: Vec<&str> = theirs.cell.iter().map(|cell| cell.name.as_str()).collect();
    our_cells.sort_unstable();
    their_cells.sort_unstable();
    if our_cells != their_cells {
        comparison
            .differences
            .push(format!("cells {our_cells:?} against {their_cells:?}"));
    }

    for cell in ours.groups("cell") {
        if let Some(their_cell) = theirs.cell.get(cell.name()) {
            comparison.cell(cell, their_cell);
        }
    }
    comparison
}

impl Comparison {
    fn cell(&mut self, cell: &Group, theirs: &TheirCell) {
        let pins: Vec<&Group> = cell.groups("pin").collect();
        if pins.len() != theirs.pin.len() {
            self.differences.push(format!(
                "{}: {} pins against {}",
                cell.name(),
                pins.len(),
                theirs.pin.len()
            ));
        }
        for pin in pins {
            let place = format!("{}/{}", cell.name(), pin.name());
            match theirs.pin.get(&PinId::from(pin.name())) {
                Some(their_pin) => self.pin(&place, pin, their_pin),
                None => self
                    .differences
                    .push(format!("{place}: liberty-db has no such pin")),
            }
        }
    }

    fn pin(&mut self, place: &str, pin: &Group, theirs: &TheirPin) {
        // direction and capacitance
        let direction = theirs.direction.map(|direction| direction.to_string());
        if direction.as_deref() != text(pin, "direction") {
            self.differences.push(format!(
                "{place}: direction {:?} against {direction:?}",
                text(pin, "direction")
            ));
        }
        for (name, their_value) in [
            ("capacitance", theirs.capacitance),
            ("rise_capacitance", theirs.rise_capacitance),
            ("fall_capacitance", theirs.fall_capacitance),
        ] {
            match number(pin, name) {
                Ok(value) if value == their_value => {}
                Ok(value) => self
                    .differences
                    .push(format!("{place}: {name} {value:?} against {their_value:?}")),
                Err(error) => self.differences.push(format!("{place}: {error}")),
            }
        }

        for (name, their_range) in [
            ("rise_capacitance_range", theirs.rise_capacitance_range),
            ("fall_capacitance_range", theirs.fall_capacitance_range),
        ] {
            let range = match pin.attribute(name) {
                None => Ok(None),
                Some(_) => numbers(pin, name).and_then(|values| match values[..] {
                    [low, high] => Ok(Some((low, high))),
                    _ => Err(format!("{name} has {} values", values.len())),
                }),
            };
            match range {
                Ok(range) if range == their_range => {}
                Ok(range) => self
                    .differences
                    .push(format!("{place}: {name} {range:?} against {their_range:?}")),
                Err(error) => self.differences.push(format!("{place}: {error}")),
            }
        }

        // timing groups
        let timings: Vec<&Group> = pin.groups("timing").collect();
        if timings.len() != theirs.timing.len() {
            self.differences.push(format!(
                "{place}: {} timing groups against {}",
                timings.len(),
                theirs.timing.len()
            ));
        }
        for timing in timings {
            let related_pin = text(timing, "related_pin").unwrap_or_default();
            let timing_type = text(timing, "timing_type").unwrap_or_default();
            let arc = format!("{place} from {related_pin} {timing_type}");
            let their_timing = theirs.timing.iter().find(|their_timing| {
                their_timing.related_pin.to_string() == related_pin
                    && their_timing
                        .timing_type
                        .map(|kind| kind.to_string())
                        .as_deref()
                        == Some(timing_type)
            });
            match their_timing {
                Some(their_timing) => self.timing(&arc, timing, their_timing),
                None => self
                    .differences
                    .push(format!("{arc}: liberty-db has no such timing group")),
            }
        }
    }

    fn timing(&mut self, arc: &str, timing: &Group, theirs: &TheirTiming) {
        let sense = theirs.timing_sense.map(|sense| sense.to_string());
        if sense.as_deref() != text(timing, "timing_sense") {
            self.differences.push(format!(
                "{arc}: timing_sense {:?} against {sense:?}",
                text(timing, "timing_sense")
            ));
        }

        for (kind, their_table) in TABLES.into_iter().zip([
            &theirs.cell_rise,
            &theirs.rise_transition,
            &theirs.cell_fall,
            &theirs.fall_transition,
        ]) {
            match (timing.groups(kind).next(), their_table) {
                (None, None) => {}
                (Some(table), Some(their_table)) => {
                    self.tables += 1;
                    if let Err(error) = compare_table(table, their_table) {
                        self.differences.push(format!("{arc} {kind}: {error}"));
                    }
                }
                (table, _) => self.differences.push(format!(
                    "{arc} {kind}: present to us {}, to liberty-db {}",
                    table.is_some(),
                    their_table.is_some()
                )),
            }
        }
    }
}

fn text<'a>(group: &'a Group, name: &str) -> Option<&'a str> {
    group.attribute(name).map(|attribute| attribute.text())
}

fn number(group: &Group, name: &str) -> Result<Option<f64>, String> {
    text(group, name)
        .map(|value| {
            value
                .parse::<f64>()
                .map_err(|_| format!("{name} {value:?} is not a number"))
        })
        .transpose()
}

fn numbers(group: &Group, name: &str) -> Result<Vec<f64>, String> {
    let attribute = group.attribute(name).ok_or_else(|| format!("no {name}"))?;
    attribute
        .values
        .iter()
        .flat_map(|value| number_list(value))
        .collect::<anyhow::Result<Vec<f64>>>()
        .map_err(|error| format!("{name}: {error}"))
}

fn compare_table(table: &Group, theirs: &TimingTableLookUp<DefaultCtx>) -> Result<(), String> {
    for (name, their_values) in [
        ("index_1", &theirs.index_1),
        ("index_2", &theirs.index_2),
        ("values", &theirs.values),
    ] {
        let values = numbers(table, name)?;
        if &values != their_values {
            return Err(format!("{name} {values:?} against {their_values:?}"));
        }
    }
    Ok(())
}

fn assert_agree(path: &Path, tables: usize) {
    let (ours, theirs) = read_both(path).unwrap_or_else(|error| panic!("{error}"));
    let comparison = compare(&ours, &theirs);
    assert!(
        comparison.differences.is_empty(),
        "{}:\n{}",
        path.display(),
        comparison.differences.join("\n")
    );
    assert_eq!(
        comparison.tables,
        tables,
        "{}: tables compared",
        path.display()
    );
}

// TESTS

#[test]
fn second_reader_agrees_on_the_sample_library() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/samples/busarc_tt.lib");
    let text = fs::read_to_string(&path).unwrap();
    assert_agree(&path, text.matches("cell_rise (").count() * TABLES.len());
}

#[test]
fn second_reader_agrees_on_the_golden_file() {
    assert_agree(&golden_path(), 3 * TABLES.len());
}

// attribute of CLK in the golden file's first cell
fn clock_attribute<'a>(library: &'a mut Group, name: &str) -> &'a mut Attribute {
    let cell = library
        .groups
        .iter_mut()
        .find(|group| group.kind == "cell")
        .unwrap();
    let pin = cell
        .groups
        .iter_mut()
        .find(|group| group.name() == "CLK")
        .unwrap();
    pin.attributes
        .iter_mut()
        .find(|attribute| attribute.name == name)
        .unwrap()
}

#[test]
fn comparison_names_what_differs() {
    let (mut ours, theirs) = read_both(&golden_path()).unwrap();
    clock_attribute(&mut ours, "capacitance").values = vec!["0.0021".to_string()];
    let differences = compare(&ours, &theirs).differences;
    assert_eq!(differences.len(), 1, "{differences:?}");
    assert!(
        differences[0].contains("golden_dfrbp_1/CLK: capacitance"),
        "{differences:?}"
    );
}

#[test]
fn comparison_names_a_range_that_differs() {
    for (values, expected) in [
        (
            vec!["0.002, 0.0024"],
            "rise_capacitance_range Some((0.002, 0.0024))",
        ),
        (vec!["0.002"], "rise_capacitance_range has 1 values"),
    ] {
        let (mut ours, theirs) = read_both(&golden_path()).unwrap();
        clock_attribute(&mut ours, "rise_capacitance_range").values =
            values.iter().map(|value| value.to_string()).collect();
        let differences = compare(&ours, &theirs).differences;
        assert_eq!(differences.len(), 1, "{differences:?}");
        assert!(
            differences[0].contains("golden_dfrbp_1/CLK: ") && differences[0].contains(expected),
            "{differences:?}"
        );
    }
}

#[test]
fn liberty_db_reports_fail_the_reading() {
    let path = golden_path();
    let golden = fs::read_to_string(&path).unwrap();
    for (name, old, new, expected) in [
        (
            "unknown attribute",
            "clock_gate_test_pin : true;",
            "clock_gate_test_pin : true;\n      made_up_pin_word : true;",
            "undefined made_up_pin_word",
        ),
        (
            "broken function",
            "function : \"CLK * IQ\";",
            "function : \"CLK * (IQ\";",
            "liberty-db reported",
        ),
    ] {
        let text = golden.replace(old, new);
        assert_ne!(text, golden, "{name}: {old} is not in the golden file");
        let error = read_text(&text, &path)
            .err()
            .unwrap_or_else(|| panic!("{name} read"));
        assert!(error.contains(expected), "{name}: {error}");
    }
}

#[test]
fn unreadable_library_is_named() {
    let path = golden_path();
    let text = fs::read_to_string(&path).unwrap();
    let cut = &text[..text.len() / 2];
    let error = read_text(cut, &path).expect_err("half a library read");
    assert!(error.contains(&path.display().to_string()), "{error}");

    let missing = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/nokit.lib");
    let error = read_both(&missing).expect_err("a missing file read");
    assert!(error.contains("nokit.lib"), "{error}");
}
