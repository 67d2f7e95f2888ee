use std::collections::BTreeSet;

use anyhow::{bail, ensure, Context, Result};

use super::model::{Cell, Direction, Library, Pin, Sequential, Timing};
use crate::table::Table;

const CLOCK_GATE_KINDS: [&str; 4] = [
    "latch_posedge",
    "latch_negedge",
    "none_posedge",
    "none_negedge",
];
const CLOCK_GATE_CONTROLS: [&str; 7] = [
    "",
    "_precontrol",
    "_postcontrol",
    "_precontrol_obs",
    "_postcontrol_obs",
    "_control",
    "_control_obs",
];

pub(super) fn validate(library: &Library) -> Result<()> {
    // header
    let header = &library.header;
    let units = header.units().context("library header units")?;
    units.of_variable(&header.delay_template.variable_1)?;
    units.of_variable(&header.delay_template.variable_2)?;
    ensure!(
        is_identifier(&library.name),
        "library name {:?} is not a plain name",
        library.name
    );
    ensure!(
        is_identifier(&header.operating_conditions.name),
        "operating conditions name {:?} is not a plain name",
        header.operating_conditions.name
    );
    for comment in &library.comments {
        ensure!(
            !comment.contains("*/"),
            "comment {comment:?} would close the comment block"
        );
    }

    // cells
    let mut cell_names = BTreeSet::new();
    for cell in &library.cells {
        ensure!(
            cell_names.insert(&cell.name),
            "cell {} appears twice",
            cell.name
        );
        validate_cell(cell).with_context(|| format!("cell {}", cell.name))?;
    }
    Ok(())
}

fn validate_cell(cell: &Cell) -> Result<()> {
    ensure!(
        is_identifier(&cell.name),
        "name {:?} is not a plain name",
        cell.name
    );
    ensure!(
        cell.area.is_finite() && cell.area >= 0.0,
        "area {} is not a size",
        cell.area
    );

    // pin names
    let mut pins = BTreeSet::new();
    for pin in &cell.pins {
        ensure!(
            is_identifier(&pin.name),
            "pin name {:?} is not a plain name",
            pin.name
        );
        ensure!(
            pin.name != "VDD" && pin.name != "VSS",
            "pin {} clashes with a supply pin",
            pin.name
        );
        ensure!(
            pins.insert(pin.name.as_str()),
            "pin {} appears twice",
            pin.name
        );
    }

    // state names
    let mut known = pins.clone();
    if let Some(sequential) = &cell.sequential {
        let (state, inverted_state) = sequential.state();
        for name in [state, inverted_state] {
            ensure!(
                is_identifier(name),
                "state name {name:?} is not a plain name"
            );
            ensure!(!pins.contains(name), "state name {name} is also a pin");
            known.insert(name);
        }
        validate_sequential(sequential, &pins)?;
    }

    for pin in &cell.pins {
        validate_pin(pin, &pins, &known).with_context(|| format!("pin {}", pin.name))?;
    }
    Ok(())
}

fn validate_sequential(sequential: &Sequential, pins: &BTreeSet<&str>) -> Result<()> {
    let expressions = match sequential {
        Sequential::Ff {
            clocked_on,
            next_state,
            clear,
            preset,
            ..
        } => with_clear_preset(
            vec![
                ("clocked_on", clocked_on.as_str()),
                ("next_state", next_state.as_str()),
            ],
            clear,
            preset,
        ),
        Sequential::Latch {
            enable,
            data_in,
            clear,
            preset,
            ..
        } => with_clear_preset(
            vec![("enable", enable.as_str()), ("data_in", data_in.as_str())],
            clear,
            preset,
        ),
        Sequential::ClockGate {
            kind,
            clock,
            enable,
            test_enable,
        } => clock_gate_pins(kind, clock, enable, test_enable.as_deref(), pins)?,
    };

    for (field, expression) in expressions {
        for name in
            expression_names(expression).with_context(|| format!("{field} {expression:?}"))?
        {
            ensure!(
                pins.contains(name),
                "{field} {expression:?} names {name}, which is not a pin"
            );
        }
    }
    Ok(())
}

fn with_clear_preset<'a>(
    mut list: Vec<(&'static str, &'a str)>,
    clear: &'a Option<String>,
    preset: &'a Option<String>,
) -> Vec<(&'static str, &'a str)> {
    list.extend(clear.as_deref().map(|clear| ("clear", clear)));
    list.extend(preset.as_deref().map(|preset| ("preset", preset)));
    list
}

fn clock_gate_pins<'a>(
    kind: &str,
    clock: &'a str,
    enable: &'a str,
    test_enable: Option<&'a str>,
    pins: &BTreeSet<&str>,
) -> Result<Vec<(&'static str, &'a str)>> {
    let known_kind = CLOCK_GATE_KINDS.iter().any(|base| {
        kind.strip_prefix(base)
            .is_some_and(|control| CLOCK_GATE_CONTROLS.contains(&control))
    });
    ensure!(
        known_kind,
        "clock gate kind {kind:?} is not a Liberty clock_gating_integrated_cell value"
    );
    ensure!(
        test_enable.is_none() || kind.contains("control"),
        "clock gate kind {kind} has no place for a test enable"
    );

    let mut list = vec![("clock", clock), ("enable", enable)];
    list.extend(test_enable.map(|test_enable| ("test_enable", test_enable)));
    for (field, name) in &list {
        ensure!(
            pins.contains(name),
            "clock gate {field} {name} is not a pin"
        );
    }
    Ok(list)
}

fn validate_pin(pin: &Pin, pins: &BTreeSet<&str>, known: &BTreeSet<&str>) -> Result<()> {
    if let Some((mean, rise, fall)) = pin.capacitance {
        for value in [mean, rise, fall] {
            ensure!(
                value.is_finite() && value >= 0.0,
                "capacitance {value} is not a capacitance"
            );
        }
    }
    validate_range(pin, "rise", pin.rise_capacitance_range, |(_, rise, _)| rise)?;
    validate_range(pin, "fall", pin.fall_capacitance_range, |(_, _, fall)| fall)?;
    if let Some(max_capacitance) = pin.max_capacitance {
        ensure!(
            max_capacitance.is_finite() && max_capacitance > 0.0,
            "max_capacitance {max_capacitance} is not a capacitance"
        );
    }
    if let Some(function) = &pin.function {
        for name in expression_names(function).with_context(|| format!("function {function:?}"))? {
            ensure!(
                known.contains(name),
                "function {function:?} names {name}, which is neither pin nor state"
            );
        }
    }
    for (name, value) in &pin.extra {
        ensure!(
            is_identifier(name),
            "attribute name {name:?} is not a plain name"
        );
        ensure!(
            !value.trim().is_empty() && !value.contains([';', '\n', '{', '}']),
            "attribute {name} has an unusable value {value:?}"
        );
    }

    for timing in &pin.timing {
        validate_timing(timing, pin, pins)?;
    }
    Ok(())
}

fn validate_range(
    pin: &Pin,
    edge: &str,
    range: Option<(f64, f64)>,
    written: fn((f64, f64, f64)) -> f64,
) -> Result<()> {
    let Some((low, high)) = range else {
        return Ok(());
    };
    let name = format!("{edge}_capacitance_range");
    let Some(value) = pin.capacitance.map(written) else {
        bail!("{name} ({low}, {high}) without {edge}_capacitance");
    };
    ensure!(
        low.is_finite() && high.is_finite() && low >= 0.0,
        "{name} ({low}, {high}) is not a range of capacitances"
    );
    ensure!(
        low <= high,
        "{name} ({low}, {high}) has its low end above its high end"
    );
    ensure!(
        low <= value && value <= high,
        "{name} ({low}, {high}) does not hold {edge}_capacitance {value}"
    );
    Ok(())
}

fn validate_timing(timing: &Timing, pin: &Pin, pins: &BTreeSet<&str>) -> Result<()> {
    let context = || format!("timing from {}", timing.related_pin);
    ensure!(
        pin.direction == Direction::Output,
        "timing from {} sits on input pin {}; delay tables belong on an output",
        timing.related_pin,
        pin.name
    );
    let related: Vec<&str> = timing.related_pin.split_whitespace().collect();
    ensure!(!related.is_empty(), "a timing group has no related_pin");
    for name in related {
        ensure!(
            pins.contains(name),
            "related_pin {name} is not a pin of the cell"
        );
        ensure!(name != pin.name, "related_pin {name} is the pin itself");
    }

    ensure!(
        is_identifier(&timing.timing_type),
        "{}: timing_type {:?} is not a plain name",
        context(),
        timing.timing_type
    );
    ensure!(
        timing.timing_sense.is_empty() || is_identifier(&timing.timing_sense),
        "{}: timing_sense {:?} is not a plain name",
        context(),
        timing.timing_sense
    );
    ensure!(timing.tables().next().is_some(), "{}: no table", context());
    for (name, table) in timing.tables() {
        check_table(table).with_context(|| format!("{}: {name}", context()))?;
    }
    Ok(())
}

pub(super) fn check_table(table: &Table) -> Result<()> {
    check_index("index_1", &table.index_1)?;
    check_index("index_2", &table.index_2)?;
    ensure!(
        table.values.len() == table.index_1.len(),
        "values have {} rows for {} index_1 points",
        table.values.len(),
        table.index_1.len()
    );
    for (i, row) in table.values.iter().enumerate() {
        ensure!(
            row.len() == table.index_2.len(),
            "values row {i} has {} entries for {} index_2 points",
            row.len(),
            table.index_2.len()
        );
        ensure!(
            row.iter().all(|value| value.is_finite()),
            "values row {i} holds NaN or infinity"
        );
    }
    Ok(())
}

fn check_index(name: &str, index: &[f64]) -> Result<()> {
    ensure!(!index.is_empty(), "{name} is empty");
    ensure!(
        index.iter().all(|value| value.is_finite()),
        "{name} holds NaN or infinity"
    );
    ensure!(
        index.iter().all(|value| *value >= 0.0),
        "{name} holds a negative point"
    );
    ensure!(
        index.windows(2).all(|pair| pair[0] < pair[1]),
        "{name} is not increasing"
    );
    Ok(())
}

fn is_identifier(text: &str) -> bool {
    let mut chars = text.chars();
    chars
        .next()
        .is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn expression_names(expression: &str) -> Result<Vec<&str>> {
    let mut names = Vec::new();
    let mut rest = expression;
    while let Some(c) = rest.chars().next() {
        if c.is_ascii_alphabetic() || c == '_' {
            let end = rest
                .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
                .unwrap_or(rest.len());
            names.push(&rest[..end]);
            rest = &rest[end..];
        } else if c == '0' || c == '1' || c.is_whitespace() || "!'*&+|^()".contains(c) {
            rest = &rest[c.len_utf8()..];
        } else {
            bail!("unexpected character {c:?}");
        }
    }
    ensure!(!expression.trim().is_empty(), "expression is empty");
    Ok(names)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::test_support::*;

    #[test]
    fn invalid_libraries_are_refused() {
        type Breakage = fn(&mut Library);
        let cases: [(&str, Breakage, &str); 12] = [
            (
                "NaN value",
                |l| {
                    l.cells[0].pins[0].timing[0]
                        .cell_rise
                        .as_mut()
                        .unwrap()
                        .values[2][3] = f64::NAN
                },
                "NaN",
            ),
            (
                "negative index",
                |l| {
                    l.cells[0].pins[0].timing[0]
                        .cell_fall
                        .as_mut()
                        .unwrap()
                        .index_1[0] = -1e-12
                },
                "negative",
            ),
            (
                "unordered index",
                |l| {
                    l.cells[0].pins[0].timing[0]
                        .rise_transition
                        .as_mut()
                        .unwrap()
                        .index_2
                        .swap(3, 4)
                },
                "not increasing",
            ),
            (
                "NaN index",
                |l| {
                    l.cells[0].pins[0].timing[0]
                        .rise_transition
                        .as_mut()
                        .unwrap()
                        .index_2[0] = f64::NAN
                },
                "NaN",
            ),
            (
                "ragged row",
                |l| {
                    l.cells[0].pins[0].timing[0]
                        .fall_transition
                        .as_mut()
                        .unwrap()
                        .values[5]
                        .pop();
                },
                "values row 5 has 8 entries",
            ),
            (
                "missing row",
                |l| {
                    l.cells[0].pins[0].timing[0]
                        .cell_rise
                        .as_mut()
                        .unwrap()
                        .values
                        .pop();
                },
                "values have 7 rows",
            ),
            (
                "timing on an input",
                |l| {
                    let timing = l.cells[0].pins[0].timing[0].clone();
                    l.cells[0].pins[2].timing.push(timing);
                },
                "sits on input pin D",
            ),
            (
                "related pin absent",
                |l| l.cells[0].pins[0].timing[0].related_pin = "CK".to_string(),
                "related_pin CK is not a pin",
            ),
            (
                "function names nothing",
                |l| l.cells[0].pins[0].function = Some("IQX".to_string()),
                "names IQX",
            ),
            (
                "clear names nothing",
                |l| {
                    if let Some(Sequential::Ff { clear, .. }) = &mut l.cells[0].sequential {
                        *clear = Some("!RST".to_string());
                    }
                },
                "names RST",
            ),
            (
                "twin pins",
                |l| {
                    let twin = l.cells[0].pins[1].clone();
                    l.cells[0].pins.push(twin);
                },
                "pin CLK appears twice",
            ),
            (
                "comment closer",
                |l| l.comments.push("ends */ early".to_string()),
                "close the comment",
            ),
        ];

        for (name, breakage, expected) in cases {
            let mut library = flop_library();
            breakage(&mut library);
            let message = error_text(validate(&library));
            assert!(message.contains(expected), "{name}: {message}");
        }

        let mut library = flop_library();
        library.cells[0].sequential = Some(Sequential::ClockGate {
            kind: "latch_sideways".to_string(),
            clock: "CLK".to_string(),
            enable: "D".to_string(),
            test_enable: None,
        });
        assert!(error_text(validate(&library)).contains("latch_sideways"));
    }

    // D is written with rise 1.4 fF and fall 1.6 fF.
    #[test]
    fn capacitance_range_must_hold_its_value() {
        for (rise, fall, expected) in [
            (Some((1.3e-15, 1.5e-15)), Some((1.5e-15, 1.7e-15)), None),
            (Some((1.4e-15, 1.4e-15)), Some((1.6e-15, 1.6e-15)), None),
            (
                Some((1.41e-15, 1.5e-15)),
                None,
                Some("does not hold rise_capacitance"),
            ),
            (
                Some((1.3e-15, 1.39e-15)),
                None,
                Some("does not hold rise_capacitance"),
            ),
            (
                None,
                Some((1.61e-15, 1.7e-15)),
                Some("does not hold fall_capacitance"),
            ),
            (
                None,
                Some((1.5e-15, 1.59e-15)),
                Some("does not hold fall_capacitance"),
            ),
            (
                Some((1.5e-15, 1.3e-15)),
                None,
                Some("low end above its high end"),
            ),
            (
                None,
                Some((1.7e-15, 1.5e-15)),
                Some("low end above its high end"),
            ),
            (Some((f64::NAN, 1.5e-15)), None, Some("not a range")),
        ] {
            let mut library = flop_library();
            let d = &mut library.cells[0].pins[2];
            assert_eq!(d.name, "D");
            (d.rise_capacitance_range, d.fall_capacitance_range) = (rise, fall);
            match expected {
                None => validate(&library).unwrap(),
                Some(expected) => {
                    let message = error_text(validate(&library));
                    assert!(
                        message.contains(expected) && message.contains("pin D"),
                        "{rise:?} {fall:?}: {message}"
                    );
                }
            }
        }

        let mut library = flop_library();
        let d = &mut library.cells[0].pins[2];
        d.capacitance = None;
        d.fall_capacitance_range = Some((1.5e-15, 1.7e-15));
        let message = error_text(validate(&library));
        assert!(message.contains("without fall_capacitance"), "{message}");
    }

    #[test]
    fn clock_gate_names_real_pins() {
        let gate = |kind: &str, enable: &str, test_enable: Option<&str>| {
            let mut library = flop_library();
            library.cells[0].sequential = Some(Sequential::ClockGate {
                kind: kind.to_string(),
                clock: "CLK".to_string(),
                enable: enable.to_string(),
                test_enable: test_enable.map(str::to_string),
            });
            validate(&library)
        };

        gate("latch_posedge_precontrol", "D", Some("RESET_B")).unwrap();
        for (kind, enable, test_enable, expected) in [
            (
                "latch_posedge",
                "D",
                Some("RESET_B"),
                "no place for a test enable",
            ),
            (
                "latch_posedge",
                "EN",
                None,
                "clock gate enable EN is not a pin",
            ),
            (
                "latch_posedge_precontrol",
                "D",
                Some("SE"),
                "clock gate test_enable SE is not a pin",
            ),
        ] {
            let message = error_text(gate(kind, enable, test_enable));
            assert!(message.contains(expected), "{kind} {enable}: {message}");
        }
    }
}
