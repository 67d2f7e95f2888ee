use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

// The crate's Liberty reader gives no input pin capacitance, so this small
// reader takes the cells, their pins and the table templates from the file.
// Capacitances stay in the library's unit.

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
    // For a max path OpenSTA takes the top of rise_capacitance_range on a
    // rising load pin, then rise_capacitance, then capacitance; a pin with
    // none of them adds nothing.
    pub fn for_max_path(&self, rising: bool) -> f64 {
        let (range, edge) = if rising { (self.rise_range, self.rise) } else { (self.fall_range, self.fall) };
        range.map(|(_, top)| top).or(edge).or(self.capacitance).unwrap_or(0.0)
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct LibraryCell {
    pub sequential: bool,
    pub has_function: bool,
    pub pins: BTreeMap<String, PinCapacitance>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct LibraryPins {
    pub cells: BTreeMap<String, LibraryCell>,
}

impl LibraryPins {
    pub fn has_combinational_cell(&self) -> bool {
        self.cells.values().any(|cell| !cell.sequential && cell.has_function)
    }

    pub fn pin(&self, cell: &str, pin: &str) -> Result<&PinCapacitance> {
        let found = self.cells.get(cell).ok_or_else(|| anyhow!("library holds no cell {cell}"))?;
        found.pins.get(pin).ok_or_else(|| anyhow!("library cell {cell} has no pin {pin}"))
    }
}

pub fn read(path: &Path) -> Result<LibraryPins> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read library {}", path.display()))?;
    parse(&text).with_context(|| format!("library {}", path.display()))
}

pub fn parse(text: &str) -> Result<LibraryPins> {
    let root = tree(text)?;
    if root.kind != "library" {
        bail!("the file holds a {} group, not a library", root.kind);
    }

    for template in root.groups.iter().filter(|group| group.kind == "lu_table_template") {
        check_template(template)?;
    }

    let mut cells = BTreeMap::new();
    for cell in root.groups.iter().filter(|group| group.kind == "cell") {
        let name = cell.name()?;
        let mut found = LibraryCell {
            sequential: cell.groups.iter().any(|group| SEQUENTIAL_GROUPS.contains(&group.kind.as_str()))
                || cell.attribute("clock_gating_integrated_cell").is_some(),
            ..LibraryCell::default()
        };
        for pin in cell.groups.iter().filter(|group| group.kind == "pin") {
            found.has_function |= pin.attribute("function").is_some();
            let capacitance = PinCapacitance {
                direction: pin.attribute("direction").unwrap_or_default().to_string(),
                capacitance: pin.number("capacitance")?,
                rise: pin.number("rise_capacitance")?,
                fall: pin.number("fall_capacitance")?,
                rise_range: pin.range("rise_capacitance_range")?,
                fall_range: pin.range("fall_capacitance_range")?,
            };
            for pin_name in &pin.args {
                if found.pins.insert(pin_name.clone(), capacitance.clone()).is_some() {
                    bail!("cell {name} has pin {pin_name} twice");
                }
            }
        }
        if cells.insert(name.to_string(), found).is_some() {
            bail!("cell {name} appears twice");
        }
    }
    Ok(LibraryPins { cells })
}

const SEQUENTIAL_GROUPS: [&str; 5] = ["ff", "latch", "ff_bank", "latch_bank", "statetable"];

// The lookup reads index_1 as the input slew and index_2 as the load.
fn check_template(template: &Node) -> Result<()> {
    let variable_1 = template.attribute("variable_1").unwrap_or_default();
    let variable_2 = template.attribute("variable_2").unwrap_or_default();
    let holds_load = [variable_1, variable_2].contains(&"total_output_net_capacitance");
    if holds_load && (variable_1, variable_2) != ("input_net_transition", "total_output_net_capacitance") {
        bail!(
            "line {}: template {} orders its axes {variable_1}, {variable_2}, the lookup needs input_net_transition, total_output_net_capacitance",
            template.line,
            template.args.join(", ")
        );
    }
    Ok(())
}

// SYNTAX

#[derive(Debug, Default)]
struct Node {
    kind: String,
    args: Vec<String>,
    line: usize,
    attributes: Vec<(String, String)>,
    groups: Vec<Node>,
}

impl Node {
    fn name(&self) -> Result<&str> {
        match self.args.as_slice() {
            [name] => Ok(name),
            _ => bail!("line {}: {} group needs one name", self.line, self.kind),
        }
    }

    fn attribute(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str())
    }

    fn number(&self, name: &str) -> Result<Option<f64>> {
        match self.attribute(name) {
            None => Ok(None),
            Some(text) => Ok(Some(self.capacitance(name, text)?)),
        }
    }

    fn range(&self, name: &str) -> Result<Option<(f64, f64)>> {
        let Some(text) = self.attribute(name) else { return Ok(None) };
        let values = text
            .split(',')
            .map(|part| self.capacitance(name, part.trim()))
            .collect::<Result<Vec<f64>>>()?;
        match values.as_slice() {
            [low, high] if low <= high => Ok(Some((*low, *high))),
            _ => bail!("line {}: {name} ({text}) in {} is not a range", self.line, self.args.join(", ")),
        }
    }

    fn capacitance(&self, name: &str, text: &str) -> Result<f64> {
        match text.parse::<f64>() {
            Ok(value) if value.is_finite() && value >= 0.0 => Ok(value),
            _ => bail!("line {}: {name} {text:?} in {} is not a capacitance", self.line, self.args.join(", ")),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Colon,
    End,
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut line = 1;
    let mut i = 0;

    while i < chars.len() {
        let c = chars[i];
        match c {
            '\n' => {
                out.push((Token::End, line));
                line += 1;
                i += 1;
            }
            '\\' if chars.get(i + 1) == Some(&'\n') => {
                line += 1;
                i += 2;
            }
            '\\' if chars.get(i + 1) == Some(&'\r') && chars.get(i + 2) == Some(&'\n') => {
                line += 1;
                i += 3;
            }
            '/' if chars.get(i + 1) == Some(&'*') => {
                let start = line;
                i += 2;
                loop {
                    match chars.get(i) {
                        None => bail!("line {start}: comment is not closed"),
                        Some('*') if chars.get(i + 1) == Some(&'/') => break,
                        Some('\n') => line += 1,
                        _ => {}
                    }
                    i += 1;
                }
                i += 2;
            }
            '"' => {
                let start = line;
                let mut word = String::new();
                i += 1;
                loop {
                    match chars.get(i) {
                        None => bail!("line {start}: quote is not closed"),
                        Some('"') => break,
                        Some('\\') if chars.get(i + 1) == Some(&'\n') => {
                            line += 1;
                            i += 1;
                        }
                        Some('\n') => {
                            line += 1;
                            word.push('\n');
                        }
                        Some(&other) => word.push(other),
                    }
                    i += 1;
                }
                out.push((Token::Word(word), line));
                i += 1;
            }
            '(' => {
                out.push((Token::Open, line));
                i += 1;
            }
            ')' => {
                out.push((Token::Close, line));
                i += 1;
            }
            '{' => {
                out.push((Token::BraceOpen, line));
                i += 1;
            }
            '}' => {
                out.push((Token::BraceClose, line));
                i += 1;
            }
            ':' => {
                out.push((Token::Colon, line));
                i += 1;
            }
            ';' => {
                out.push((Token::End, line));
                i += 1;
            }
            ',' => i += 1,
            c if c.is_whitespace() => i += 1,
            _ => {
                let mut word = String::new();
                while let Some(&next) = chars.get(i) {
                    if next.is_whitespace() || "(){}:;,\"".contains(next) {
                        break;
                    }
                    word.push(next);
                    i += 1;
                }
                out.push((Token::Word(word), line));
            }
        }
    }
    Ok(out)
}

fn tree(text: &str) -> Result<Node> {
    let tokens = tokens(text)?;
    let mut position = 0;
    skip_ends(&tokens, &mut position);
    let root = statement(&tokens, &mut position)?.ok_or_else(|| anyhow!("the file holds no group"))?;
    let Statement::Group(root) = root else { bail!("the file does not begin with a group") };
    skip_ends(&tokens, &mut position);
    if position != tokens.len() {
        bail!("line {}: text after the library group", tokens[position].1);
    }
    Ok(root)
}

enum Statement {
    Group(Node),
    Attribute(String, String),
}

fn skip_ends(tokens: &[(Token, usize)], position: &mut usize) {
    while matches!(tokens.get(*position), Some((Token::End, _))) {
        *position += 1;
    }
}

fn statement(tokens: &[(Token, usize)], position: &mut usize) -> Result<Option<Statement>> {
    let Some((token, line)) = tokens.get(*position) else { return Ok(None) };
    let line = *line;
    let Token::Word(name) = token else { bail!("line {line}: expected a name, found {token:?}") };
    *position += 1;

    match tokens.get(*position) {
        Some((Token::Colon, _)) => {
            *position += 1;
            let mut words = Vec::new();
            while let Some((token, _)) = tokens.get(*position) {
                *position += 1;
                match token {
                    Token::Word(word) => words.push(word.clone()),
                    Token::End => break,
                    other => bail!("line {line}: {other:?} inside the value of {name}"),
                }
            }
            Ok(Some(Statement::Attribute(name.clone(), words.join(" "))))
        }
        Some((Token::Open, _)) => {
            *position += 1;
            let mut args = Vec::new();
            loop {
                match tokens.get(*position) {
                    Some((Token::Word(word), _)) => args.push(word.clone()),
                    Some((Token::Close, _)) => break,
                    Some((Token::End, _)) => {}
                    _ => bail!("line {line}: the arguments of {name} are not closed"),
                }
                *position += 1;
            }
            *position += 1;

            if !matches!(tokens.get(*position), Some((Token::BraceOpen, _))) {
                return Ok(Some(Statement::Attribute(name.clone(), args.join(", "))));
            }
            *position += 1;
            let mut node = Node { kind: name.clone(), args, line, ..Node::default() };
            loop {
                skip_ends(tokens, position);
                match tokens.get(*position) {
                    Some((Token::BraceClose, _)) => break,
                    None => bail!("line {line}: {name} group is not closed"),
                    _ => match statement(tokens, position)? {
                        Some(Statement::Group(group)) => node.groups.push(group),
                        Some(Statement::Attribute(key, value)) => node.attributes.push((key, value)),
                        None => bail!("line {line}: {name} group is not closed"),
                    },
                }
            }
            *position += 1;
            Ok(Some(Statement::Group(node)))
        }
        _ => bail!("line {line}: {name} is neither an attribute nor a group"),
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
        assert!(format!("{:#}", library.pin("nokit_flop", "D").unwrap_err()).contains("no cell nokit_flop"));
        assert!(format!("{:#}", library.pin("flop", "SCE").unwrap_err()).contains("cell flop has no pin SCE"));
    }

    #[test]
    fn swapped_template_axes_are_refused() {
        let swapped = SMALL
            .replace("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance")
            .replace("variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition");
        let message = format!("{:#}", parse(&swapped).unwrap_err());
        assert!(message.contains("template delay_2x2 orders its axes"), "{message}");
    }

    #[test]
    fn garbled_libraries_fail() {
        let cases = [
            (SMALL.replace("capacitance : 0.002;", "capacitance : much;"), "\"much\" in D is not a capacitance"),
            (SMALL.replace("capacitance : 0.002;", "capacitance : -0.002;"), "is not a capacitance"),
            (SMALL.replace("(0.0018, 0.0024)", "(0.0024, 0.0018)"), "(0.0024, 0.0018) in SCD is not a range"),
            (SMALL.replace("(0.0018, 0.0024)", "(0.0018)"), "is not a range"),
            (SMALL.trim_end().trim_end_matches('}').to_string(), "library group is not closed"),
            (format!("{SMALL}}}\n"), "text after the library group"),
            (SMALL.replace("comment } */", "comment }"), "comment is not closed"),
            (SMALL.replace("\"IQ\"", "\"IQ"), "quote is not closed"),
            (SMALL.replace("library (small)", "cell (small)"), "not a library"),
            (SMALL.replace("pin (CLK) {", "pin (D) {"), "cell flop has pin D twice"),
            (SMALL.replace("cell (gate)", "cell (flop)"), "cell flop appears twice"),
            (SMALL.replace("area : 10;", "area 10;"), "area is neither"),
            (String::new(), "holds no group"),
        ];
        for (text, expected) in cases {
            let message = format!("{:#}", parse(&text).unwrap_err());
            assert!(message.contains(expected), "{expected}: {message}");
        }
    }
}
