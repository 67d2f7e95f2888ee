use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::liberty::syntax::{self, Attribute, Group};

// Pin capacitances in library units

#[derive(Clone, Debug, Default, PartialEq)]
pub struct PinCapacitance {
    pub direction: String,
    pub capacitance: Option<f64>,
    pub rise: Option<f64>,
    pub fall: Option<f64>,
    pub rise_range: Option<(f64, f64)>,
    pub fall_range: Option<(f64, f64)>,
}

impl PinCapacitance {
    // On a max path OpenSTA takes the top of rise_capacitance_range of a rising load
    // pin, then rise_capacitance, then capacitance. A pin with none of them adds nothing.
    pub fn for_max_path(&self, rising: bool) -> f64 {
        let (range, edge) = if rising {
            (self.rise_range, self.rise)
        } else {
            (self.fall_range, self.fall)
        };
        range
            .map(|(_, top)| top)
            .or(edge)
            .or(self.capacitance)
            .unwrap_or(0.0)
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct LibraryCell {
    pub sequential: bool,
    pub has_function: bool,
    pub pins: BTreeMap<String, PinCapacitance>,
    pub edge_arcs: Vec<(String, String)>, // (related pin, pin) of each rising_edge or falling_edge arc
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct LibraryPins {
    pub cells: BTreeMap<String, LibraryCell>,
}

impl LibraryPins {
    pub fn has_combinational_cell(&self) -> bool {
        self.cells
            .values()
            .any(|cell| !cell.sequential && cell.has_function)
    }

    pub fn pin(&self, cell: &str, pin: &str) -> Result<&PinCapacitance> {
        let found = self
            .cells
            .get(cell)
            .ok_or_else(|| anyhow!("library holds no cell {cell}"))?;
        found
            .pins
            .get(pin)
            .ok_or_else(|| anyhow!("library cell {cell} has no pin {pin}"))
    }
}

pub fn read(path: &Path) -> Result<LibraryPins> {
    let text = fs::read_to_string(path)
        .with_context(|| format!("cannot read library {}", path.display()))?;
    parse(&text).with_context(|| format!("library {}", path.display()))
}

pub fn parse(text: &str) -> Result<LibraryPins> {
    let root = syntax::parse(text)?;
    for template in root.groups("lu_table_template") {
        check_template(template)?;
    }

    let mut cells = BTreeMap::new();
    for cell in root.groups("cell") {
        let name = cell.name();
        if cells
            .insert(name.to_string(), library_cell(cell)?)
            .is_some()
        {
            bail!("cell {name} appears twice");
        }
    }
    Ok(LibraryPins { cells })
}

fn library_cell(cell: &Group) -> Result<LibraryCell> {
    let name = cell.name();
    let mut found = LibraryCell {
        sequential: cell
            .groups
            .iter()
            .any(|group| SEQUENTIAL_GROUPS.contains(&group.kind.as_str()))
            || cell.attribute("clock_gating_integrated_cell").is_some(),
        ..LibraryCell::default()
    };
    for pin in cell.groups("pin") {
        found.has_function |= pin.attribute("function").is_some();
        let capacitance = pin_capacitance(pin)?;
        for pin_name in &pin.args {
            if found
                .pins
                .insert(pin_name.clone(), capacitance.clone())
                .is_some()
            {
                bail!("cell {name} has pin {pin_name} twice");
            }
        }
        found.edge_arcs.extend(edge_arcs(pin));
    }
    Ok(found)
}

fn pin_capacitance(pin: &Group) -> Result<PinCapacitance> {
    Ok(PinCapacitance {
        direction: pin
            .attribute("direction")
            .map(|a| a.text().to_string())
            .unwrap_or_default(),
        capacitance: number(pin, "capacitance")?,
        rise: number(pin, "rise_capacitance")?,
        fall: number(pin, "fall_capacitance")?,
        rise_range: range(pin, "rise_capacitance_range")?,
        fall_range: range(pin, "fall_capacitance_range")?,
    })
}

// Read only the presence of each edge arc, so that a broken table elsewhere is still
// left for OpenSTA to report.
fn edge_arcs(pin: &Group) -> Vec<(String, String)> {
    let mut arcs = Vec::new();
    for timing in pin.groups("timing") {
        if !timing
            .attribute("timing_type")
            .is_some_and(|kind| kind.text().ends_with("_edge"))
        {
            continue;
        }
        let related = timing
            .attribute("related_pin")
            .map(|a| a.text())
            .unwrap_or_default();
        for related_pin in related.split_whitespace() {
            for pin_name in &pin.args {
                arcs.push((related_pin.to_string(), pin_name.clone()));
            }
        }
    }
    arcs
}

const SEQUENTIAL_GROUPS: [&str; 5] = ["ff", "latch", "ff_bank", "latch_bank", "statetable"];

// index_1 slew, index_2 load
fn check_template(template: &Group) -> Result<()> {
    let variable = |name| {
        template
            .attribute(name)
            .map(|a| a.text())
            .unwrap_or_default()
    };
    let (variable_1, variable_2) = (variable("variable_1"), variable("variable_2"));
    let holds_load = [variable_1, variable_2].contains(&"total_output_net_capacitance");
    if holds_load
        && (variable_1, variable_2) != ("input_net_transition", "total_output_net_capacitance")
    {
        bail!(
            "line {}: template {} orders its axes {variable_1}, {variable_2}, the lookup needs input_net_transition, total_output_net_capacitance",
            template.line,
            template.args.join(", ")
        );
    }
    Ok(())
}

fn number(pin: &Group, name: &str) -> Result<Option<f64>> {
    match pin.attribute(name) {
        None => Ok(None),
        Some(attribute) => Ok(Some(capacitance(pin, attribute, attribute.text())?)),
    }
}

fn range(pin: &Group, name: &str) -> Result<Option<(f64, f64)>> {
    let Some(attribute) = pin.attribute(name) else {
        return Ok(None);
    };
    let values = attribute
        .values
        .iter()
        .map(|text| capacitance(pin, attribute, text.trim()))
        .collect::<Result<Vec<f64>>>()?;
    match values.as_slice() {
        [low, high] if low <= high => Ok(Some((*low, *high))),
        _ => bail!(
            "line {}: {name} ({}) in {} is not a range",
            attribute.line,
            attribute.values.join(", "),
            pin.args.join(", ")
        ),
    }
}

fn capacitance(pin: &Group, attribute: &Attribute, text: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() && value >= 0.0 => Ok(value),
        _ => bail!(
            "line {}: {} {text:?} in {} is not a capacitance",
            attribute.line,
            attribute.name,
            pin.args.join(", ")
        ),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = r#"library (small) {
  /* a { comment } */
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, \
      0.02");
  }
  cell (flop) {
    area : 10;
    pin (D) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.0018, 0.0024);
      fall_capacitance : 0.0019;
      fall_capacitance_range (0.0017, 0.0026);
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (gate) {
    clock_gating_integrated_cell : "latch_posedge";
    pin (GCLK) { direction : output; function : "CLK"; }
  }
}
"#;

    #[test]
    fn reads_pin_capacitances() {
        let library = parse(SMALL).unwrap();
        let d = library.pin("flop", "D").unwrap();
        assert_eq!(d.direction, "input");
        assert_eq!(d.for_max_path(true), 0.0021);
        assert_eq!(d.for_max_path(false), 0.0019);

        let scan = library.pin("flop", "SCD").unwrap();
        assert_eq!(scan.rise_range, Some((0.0018, 0.0024)));
        assert_eq!(scan.for_max_path(true), 0.0024);
        assert_eq!(scan.for_max_path(false), 0.0026);

        let clock = library.pin("flop", "CLK").unwrap();
        assert_eq!(clock.for_max_path(true), 0.003);
        assert_eq!(clock.for_max_path(false), 0.003);
        assert_eq!(library.pin("flop", "Q").unwrap().for_max_path(true), 0.0);
    }

    #[test]
    fn edge_arcs_are_listed_without_their_tables() {
        assert!(parse(SMALL).unwrap().cells["flop"].edge_arcs.is_empty());
        let timed = SMALL.replace(
            "      function : \"IQ\";\n",
            "      function : \"IQ\";\n      timing () { related_pin : \"CLK\"; timing_type : rising_edge; cell_rise (nokit_9x9) { values (\"1\"); } }\n      timing () { related_pin : \"D\"; timing_type : combinational; }\n",
        );
        assert_eq!(
            parse(&timed).unwrap().cells["flop"].edge_arcs,
            [("CLK".to_string(), "Q".to_string())]
        );
        let falling = timed.replace("rising_edge", "falling_edge");
        assert_eq!(parse(&falling).unwrap().cells["flop"].edge_arcs.len(), 1);
        let untyped = timed.replace("timing_type : rising_edge;", "");
        assert!(parse(&untyped).unwrap().cells["flop"].edge_arcs.is_empty());
    }

    #[test]
    fn sorts_sequential_from_combinational() {
        let library = parse(SMALL).unwrap();
        assert!(library.cells["flop"].sequential);
        assert!(library.cells["gate"].sequential);
        assert!(!library.has_combinational_cell());

        let with_inverter = SMALL.replace(
            "  cell (gate) {",
            "  cell (inverter) {\n    pin (Y) { direction : output; function : \"!A\"; }\n    pin (A) { direction : input; capacitance : 0.001; }\n  }\n  cell (gate) {",
        );
        let library = parse(&with_inverter).unwrap();
        assert!(!library.cells["inverter"].sequential);
        assert!(library.has_combinational_cell());
    }

    #[test]
    fn missing_cell_and_pin_are_named() {
        let library = parse(SMALL).unwrap();
        assert!(format!("{:#}", library.pin("nokit_flop", "D").unwrap_err())
            .contains("no cell nokit_flop"));
        assert!(format!("{:#}", library.pin("flop", "SCE").unwrap_err())
            .contains("cell flop has no pin SCE"));
    }

    #[test]
    fn swapped_template_axes_are_refused() {
        let swapped = SMALL
            .replace(
                "variable_1 : input_net_transition",
                "variable_1 : total_output_net_capacitance",
            )
            .replace(
                "variable_2 : total_output_net_capacitance",
                "variable_2 : input_net_transition",
            );
        let message = format!("{:#}", parse(&swapped).unwrap_err());
        assert!(
            message.contains("template delay_2x2 orders its axes"),
            "{message}"
        );
    }

    #[test]
    fn garbled_libraries_fail() {
        let cases = [
            (
                SMALL.replace("capacitance : 0.002;", "capacitance : much;"),
                "\"much\" in D is not a capacitance",
            ),
            (
                SMALL.replace("capacitance : 0.002;", "capacitance : -0.002;"),
                "is not a capacitance",
            ),
            (
                SMALL.replace("(0.0018, 0.0024)", "(0.0024, 0.0018)"),
                "(0.0024, 0.0018) in SCD is not a range",
            ),
            (
                SMALL.replace("(0.0018, 0.0024)", "(0.0018)"),
                "is not a range",
            ),
            (
                SMALL.trim_end().trim_end_matches('}').to_string(),
                "library (small) opened at line 1 is never closed",
            ),
            (format!("{SMALL}}}\n"), "unbalanced brace"),
            (
                SMALL.replace("comment } */", "comment }"),
                "comment is never closed",
            ),
            (
                SMALL.replace("\"IQ\"", "\"IQ"),
                "quoted string is never closed",
            ),
            (
                SMALL.replace("library (small)", "cell (small)"),
                "does not open with a library group",
            ),
            (
                SMALL.replace("pin (CLK) {", "pin (D) {"),
                "cell flop has pin D twice",
            ),
            (
                SMALL.replace("cell (gate)", "cell (flop)"),
                "cell flop appears twice",
            ),
            (
                SMALL.replace("area : 10;", "area 10;"),
                "expected ':' or '(' after area",
            ),
            (String::new(), "holds no library group"),
        ];
        for (text, expected) in cases {
            let message = format!("{:#}", parse(&text).unwrap_err());
            assert!(message.contains(expected), "{expected}: {message}");
        }
    }
}
