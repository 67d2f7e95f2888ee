use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};

use crate::table::Table;

// HEADER

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Header {
    pub library_name: String,
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub operating_conditions: OperatingConditions,
    pub delay_template: Template,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Template {
    pub name: String,
    pub variable_1: String,
    pub variable_2: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

impl Header {
    pub fn time_scale(&self) -> Result<f64> {
        unit_scale(&self.time_unit, "s")
    }

    pub fn cap_scale(&self) -> Result<f64> {
        let (count, unit) = &self.capacitive_load_unit;
        Ok(count * prefix_scale(unit, "f")?)
    }

    fn units(&self) -> Result<Units> {
        Units::from_strings(
            &self.time_unit,
            &self.capacitive_load_unit,
            &self.voltage_unit,
        )
    }
}

#[derive(Clone, Copy, Debug)]
struct Units {
    time: f64,
    cap: f64,
    voltage: f64,
}

impl Units {
    fn from_strings(
        time_unit: &str,
        capacitive_load_unit: &(f64, String),
        voltage_unit: &str,
    ) -> Result<Units> {
        Ok(Units {
            time: unit_scale(time_unit, "s")?,
            cap: capacitive_load_unit.0 * prefix_scale(&capacitive_load_unit.1, "f")?,
            voltage: unit_scale(voltage_unit, "V")?,
        })
    }

    fn of_variable(&self, variable: &str) -> Result<f64> {
        if variable.contains("transition") {
            Ok(self.time)
        } else if variable.contains("capacitance") {
            Ok(self.cap)
        } else {
            bail!("table variable {variable} has no known unit")
        }
    }
}

fn unit_scale(text: &str, base: &str) -> Result<f64> {
    let text = text.trim();
    let split = text
        .find(|c: char| c.is_ascii_alphabetic())
        .ok_or_else(|| anyhow!("unit {text:?} names no unit"))?;
    let (count, unit) = text.split_at(split);
    let count = match count.trim() {
        "" => 1.0,
        count => count
            .parse::<f64>()
            .map_err(|_| anyhow!("unit {text:?} has a bad multiplier"))?,
    };
    Ok(count * prefix_scale(unit, base)?)
}

fn prefix_scale(unit: &str, base: &str) -> Result<f64> {
    let unit = unit.trim();
    ensure!(
        unit.len() >= base.len()
            && unit
                .to_ascii_lowercase()
                .ends_with(&base.to_ascii_lowercase()),
        "unit {unit:?} is not a unit of {base}"
    );
    let scale = match &unit[..unit.len() - base.len()] {
        "" => 1.0,
        "f" | "F" => 1e-15,
        "p" | "P" => 1e-12,
        "n" | "N" => 1e-9,
        "u" | "U" => 1e-6,
        "m" => 1e-3,
        "k" | "K" => 1e3,
        "M" => 1e6,
        prefix => bail!("unit {unit:?} has an unknown prefix {prefix:?}"),
    };
    Ok(scale)
}

// KIT LIBERTY

const DELAY_TABLES: [&str; 4] = [
    "cell_rise",
    "rise_transition",
    "cell_fall",
    "fall_transition",
];

#[derive(Clone, Debug)]
pub struct KitLibrary {
    path: PathBuf,
    root: Group,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitCell {
    pub name: String,
    pub area: f64,
    pub pins: Vec<KitPin>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitPin {
    pub name: String,
    pub direction: String,
    pub max_capacitance: Option<f64>,
    pub timing: Vec<KitTiming>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitTiming {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub tables: Vec<(String, Table)>,
}

pub fn read_kit(path: &Path) -> Result<KitLibrary> {
    let text = fs::read_to_string(path)
        .with_context(|| format!("cannot read kit Liberty {}", path.display()))?;
    let root =
        parse(&text).with_context(|| format!("kit Liberty {} does not parse", path.display()))?;
    Ok(KitLibrary {
        path: path.to_path_buf(),
        root,
    })
}

impl KitLibrary {
    pub fn header(&self) -> Result<Header> {
        let root = &self.root;
        let units = self.units()?;

        Ok(Header {
            library_name: root.name().to_string(),
            delay_model: self.text(root, "delay_model")?,
            time_unit: self.text(root, "time_unit")?,
            voltage_unit: self.text(root, "voltage_unit")?,
            current_unit: self.text(root, "current_unit")?,
            pulling_resistance_unit: self.text(root, "pulling_resistance_unit")?,
            leakage_power_unit: self.text(root, "leakage_power_unit")?,
            capacitive_load_unit: self.capacitive_load_unit()?,
            input_threshold_pct_rise: self.number(root, "input_threshold_pct_rise")?,
            input_threshold_pct_fall: self.number(root, "input_threshold_pct_fall")?,
            output_threshold_pct_rise: self.number(root, "output_threshold_pct_rise")?,
            output_threshold_pct_fall: self.number(root, "output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: self.number(root, "slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: self.number(root, "slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: self.number(root, "slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: self.number(root, "slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: self.number(root, "slew_derate_from_library")?,
            nom_process: self.number(root, "nom_process")?,
            nom_temperature: self.number(root, "nom_temperature")?,
            nom_voltage: self.number(root, "nom_voltage")? * units.voltage,
            operating_conditions: self.operating_conditions(units)?,
            delay_template: self.delay_template(units)?,
        })
    }

    pub fn cell(&self, name: &str) -> Result<KitCell> {
        let cell = self
            .root
            .groups("cell")
            .find(|group| group.name() == name)
            .ok_or_else(|| anyhow!("kit Liberty {}: no cell {name}", self.path.display()))?;
        let units = self.units()?;

        let mut pins = Vec::new();
        for pin in cell.groups("pin") {
            for pin_name in &pin.args {
                pins.push(self.pin(pin, pin_name, units)?);
            }
        }

        Ok(KitCell {
            name: name.to_string(),
            area: self.number(cell, "area")?,
            pins,
        })
    }

    fn units(&self) -> Result<Units> {
        let root = &self.root;
        Units::from_strings(
            &self.text(root, "time_unit")?,
            &self.capacitive_load_unit()?,
            &self.text(root, "voltage_unit")?,
        )
        .with_context(|| format!("kit Liberty {}: bad units", self.path.display()))
    }

    fn capacitive_load_unit(&self) -> Result<(f64, String)> {
        let attribute = self.attribute(&self.root, "capacitive_load_unit")?;
        match attribute.values.as_slice() {
            [count, unit] => Ok((self.parse_number(attribute, count)?, unit.clone())),
            _ => bail!(
                "kit Liberty {} line {}: capacitive_load_unit needs a count and a unit",
                self.path.display(),
                attribute.line
            ),
        }
    }

    fn operating_conditions(&self, units: Units) -> Result<OperatingConditions> {
        let chosen = match self.root.attribute("default_operating_conditions") {
            Some(default) => {
                let name = default.text();
                self.root
                    .groups("operating_conditions")
                    .find(|group| group.name() == name)
            }
            None => self.root.groups("operating_conditions").next(),
        };
        let group = chosen.ok_or_else(|| {
            anyhow!(
                "kit Liberty {}: no operating_conditions",
                self.path.display()
            )
        })?;

        Ok(OperatingConditions {
            name: group.name().to_string(),
            process: self.number(group, "process")?,
            temperature: self.number(group, "temperature")?,
            voltage: self.number(group, "voltage")? * units.voltage,
        })
    }

    fn delay_template(&self, units: Units) -> Result<Template> {
        let name = self
            .root
            .groups("cell")
            .flat_map(|cell| cell.groups("pin"))
            .flat_map(|pin| pin.groups("timing"))
            .flat_map(|timing| timing.groups.iter())
            .find(|table| DELAY_TABLES.contains(&table.kind.as_str()))
            .map(|table| table.name().to_string())
            .ok_or_else(|| {
                anyhow!(
                    "kit Liberty {}: no cell has a delay table",
                    self.path.display()
                )
            })?;
        let group = self.template_group(&name)?;

        let variable_1 = self.text(group, "variable_1")?;
        let variable_2 = self.text(group, "variable_2")?;
        let index_1 = self.numbers(group, "index_1", units.of_variable(&variable_1)?)?;
        let index_2 = self.numbers(group, "index_2", units.of_variable(&variable_2)?)?;
        Ok(Template {
            name,
            variable_1,
            variable_2,
            index_1,
            index_2,
        })
    }

    fn template_group(&self, name: &str) -> Result<&Group> {
        self.root
            .groups("lu_table_template")
            .find(|group| group.name() == name)
            .ok_or_else(|| {
                anyhow!(
                    "kit Liberty {}: no lu_table_template {name}",
                    self.path.display()
                )
            })
    }

    fn pin(&self, pin: &Group, name: &str, units: Units) -> Result<KitPin> {
        let max_capacitance = match pin.attribute("max_capacitance") {
            Some(attribute) => Some(self.parse_number(attribute, attribute.text())? * units.cap),
            None => None,
        };

        let mut timing = Vec::new();
        for group in pin.groups("timing") {
            let mut tables = Vec::new();
            for table in group
                .groups
                .iter()
                .filter(|table| DELAY_TABLES.contains(&table.kind.as_str()))
            {
                tables.push((table.kind.clone(), self.table(table, units)?));
            }

            // Liberty's default when timing_type is absent
            let timing_type = match group.attribute("timing_type") {
                Some(attribute) => attribute.text().to_string(),
                None => "combinational".to_string(),
            };
            timing.push(KitTiming {
                related_pin: self.text(group, "related_pin")?,
                timing_type,
                timing_sense: group
                    .attribute("timing_sense")
                    .map(|attribute| attribute.text().to_string())
                    .unwrap_or_default(),
                tables,
            });
        }

        Ok(KitPin {
            name: name.to_string(),
            direction: self.text(pin, "direction")?,
            max_capacitance,
            timing,
        })
    }

    fn table(&self, group: &Group, units: Units) -> Result<Table> {
        let template = self.template_group(group.name())?;
        let variable_1 = self.text(template, "variable_1")?;
        let variable_2 = self.text(template, "variable_2")?;

        // a table's own index overrides its template's
        let source_1 = if group.attribute("index_1").is_some() {
            group
        } else {
            template
        };
        let source_2 = if group.attribute("index_2").is_some() {
            group
        } else {
            template
        };
        let index_1 = self.numbers(source_1, "index_1", units.of_variable(&variable_1)?)?;
        let index_2 = self.numbers(source_2, "index_2", units.of_variable(&variable_2)?)?;

        let attribute = self.attribute(group, "values")?;
        let mut values = Vec::new();
        for row in &attribute.values {
            let row = number_list(row)
                .map(|number| number.map(|number| number * units.time))
                .collect::<Result<Vec<f64>>>()
                .with_context(|| {
                    format!(
                        "kit Liberty {} line {}",
                        self.path.display(),
                        attribute.line
                    )
                })?;
            values.push(row);
        }

        let table = Table {
            index_1,
            index_2,
            values,
        };
        check_table(&table).with_context(|| {
            format!(
                "kit Liberty {} line {}: {}",
                self.path.display(),
                group.line,
                group.kind
            )
        })?;
        Ok(table)
    }

    fn attribute<'a>(&self, group: &'a Group, name: &str) -> Result<&'a Attribute> {
        group.attribute(name).ok_or_else(|| {
            if group.kind == "library" {
                anyhow!("kit Liberty {}: no {name}", self.path.display())
            } else {
                anyhow!(
                    "kit Liberty {}: no {name} in {} ({}) at line {}",
                    self.path.display(),
                    group.kind,
                    group.args.join(", "),
                    group.line
                )
            }
        })
    }

    fn text(&self, group: &Group, name: &str) -> Result<String> {
        Ok(self.attribute(group, name)?.text().to_string())
    }

    fn number(&self, group: &Group, name: &str) -> Result<f64> {
        let attribute = self.attribute(group, name)?;
        self.parse_number(attribute, attribute.text())
    }

    fn parse_number(&self, attribute: &Attribute, text: &str) -> Result<f64> {
        text.trim().parse::<f64>().map_err(|_| {
            anyhow!(
                "kit Liberty {} line {}: {} {text:?} is not a number",
                self.path.display(),
                attribute.line,
                attribute.name
            )
        })
    }

    fn numbers(&self, group: &Group, name: &str, scale: f64) -> Result<Vec<f64>> {
        let attribute = self.attribute(group, name)?;
        attribute
            .values
            .iter()
            .flat_map(|value| number_list(value))
            .map(|number| number.map(|number| number * scale))
            .collect::<Result<Vec<f64>>>()
            .with_context(|| {
                format!(
                    "kit Liberty {} line {}: {name}",
                    self.path.display(),
                    attribute.line
                )
            })
    }
}

fn number_list(text: &str) -> impl Iterator<Item = Result<f64>> + '_ {
    text.split(',')
        .map(str::trim)
        .filter(|item| !item.is_empty())
        .map(|item| {
            item.parse::<f64>()
                .map_err(|_| anyhow!("{item:?} is not a number"))
        })
}

// LIBERTY SYNTAX

#[derive(Clone, Debug, PartialEq)]
struct Group {
    kind: String,
    args: Vec<String>,
    attributes: Vec<Attribute>,
    groups: Vec<Group>,
    line: usize,
}

#[derive(Clone, Debug, PartialEq)]
struct Attribute {
    name: String,
    values: Vec<String>,
    line: usize,
}

impl Group {
    fn name(&self) -> &str {
        self.args.first().map(String::as_str).unwrap_or("")
    }

    fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes
            .iter()
            .find(|attribute| attribute.name == name)
    }

    fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }
}

impl Attribute {
    fn text(&self) -> &str {
        self.values.first().map(String::as_str).unwrap_or("")
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Quoted(String),
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Colon,
    Semicolon,
    Comma,
}

#[derive(Clone, Debug)]
struct Lexeme {
    token: Token,
    line: usize,
    starts_line: bool,
}

fn parse(text: &str) -> Result<Group> {
    let lexemes = lex(text)?;
    ensure!(!lexemes.is_empty(), "the file holds no library group");
    let mut parser = Parser {
        lexemes: &lexemes,
        position: 0,
    };

    let root = match parser.statement()? {
        Statement::Group(group) if group.kind == "library" => group,
        _ => bail!("the file does not open with a library group"),
    };
    if let Some(lexeme) = parser.peek() {
        if lexeme.token == Token::BraceClose {
            bail!("line {}: unbalanced brace", lexeme.line);
        }
        bail!("line {}: text after the library group", lexeme.line);
    }
    Ok(root)
}

fn lex(text: &str) -> Result<Vec<Lexeme>> {
    let chars: Vec<char> = text.chars().collect();
    let mut lexemes = Vec::new();
    let mut line = 1;
    let mut starts_line = true;
    let mut i = 0;

    while i < chars.len() {
        let c = chars[i];
        let token_line = line;
        let punctuation = match c {
            '(' => Some(Token::Open),
            ')' => Some(Token::Close),
            '{' => Some(Token::BraceOpen),
            '}' => Some(Token::BraceClose),
            ':' => Some(Token::Colon),
            ';' => Some(Token::Semicolon),
            ',' => Some(Token::Comma),
            _ => None,
        };

        let token = if let Some(token) = punctuation {
            i += 1;
            token
        } else if c == '\n' {
            line += 1;
            starts_line = true;
            i += 1;
            continue;
        } else if c.is_whitespace() {
            i += 1;
            continue;
        } else if let Some(next) = continuation_end(&chars, i) {
            line += 1;
            i = next;
            continue;
        } else if c == '/' && chars.get(i + 1) == Some(&'*') {
            let mut j = i + 2;
            loop {
                match chars.get(j) {
                    None => bail!("line {token_line}: comment is never closed"),
                    Some('*') if chars.get(j + 1) == Some(&'/') => break,
                    Some('\n') => {
                        line += 1;
                        starts_line = true;
                    }
                    Some(_) => {}
                }
                j += 1;
            }
            i = j + 2;
            continue;
        } else if c == '"' {
            let mut quoted = String::new();
            let mut j = i + 1;
            loop {
                match chars.get(j) {
                    None => bail!("line {token_line}: quoted string is never closed"),
                    Some('"') => break,
                    Some('\\') => {
                        if let Some(next) = continuation_end(&chars, j) {
                            line += 1;
                            j = next;
                            continue;
                        }
                        if chars.get(j + 1) == Some(&'"') {
                            quoted.push('"');
                            j += 1;
                        } else {
                            quoted.push('\\');
                        }
                    }
                    Some('\n') => {
                        line += 1;
                        quoted.push('\n');
                    }
                    Some(&other) => quoted.push(other),
                }
                j += 1;
            }
            i = j + 1;
            Token::Quoted(quoted)
        } else {
            let start = i;
            while i < chars.len() && !ends_word(&chars, i) {
                i += 1;
            }
            Token::Word(chars[start..i].iter().collect())
        };

        lexemes.push(Lexeme {
            token,
            line: token_line,
            starts_line,
        });
        starts_line = false;
    }
    Ok(lexemes)
}

fn continuation_end(chars: &[char], i: usize) -> Option<usize> {
    if chars.get(i) != Some(&'\\') {
        return None;
    }
    let mut j = i + 1;
    while matches!(chars.get(j), Some(' ' | '\t' | '\r')) {
        j += 1;
    }
    (chars.get(j) == Some(&'\n')).then_some(j + 1)
}

fn ends_word(chars: &[char], i: usize) -> bool {
    let c = chars[i];
    c.is_whitespace()
        || "(){}:;,\"".contains(c)
        || (c == '/' && chars.get(i + 1) == Some(&'*'))
        || continuation_end(chars, i).is_some()
}

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

struct Parser<'a> {
    lexemes: &'a [Lexeme],
    position: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Lexeme> {
        self.lexemes.get(self.position)
    }

    fn next(&mut self) -> Option<&Lexeme> {
        let lexeme = self.lexemes.get(self.position);
        self.position += 1;
        lexeme
    }

    fn last_line(&self) -> usize {
        self.lexemes.last().map(|lexeme| lexeme.line).unwrap_or(1)
    }

    fn statement(&mut self) -> Result<Statement> {
        let last_line = self.last_line();
        let (name, line) = match self.next() {
            Some(Lexeme {
                token: Token::Word(name),
                line,
                ..
            }) => (name.clone(), *line),
            Some(lexeme) => bail!(
                "line {}: expected a name, found {:?}",
                lexeme.line,
                lexeme.token
            ),
            None => bail!("line {last_line}: the file ends where a statement should be"),
        };

        match self.next().map(|lexeme| lexeme.token.clone()) {
            Some(Token::Colon) => self.simple_attribute(name, line).map(Statement::Attribute),
            Some(Token::Open) => {
                let args = self.arguments(line)?;
                match self.peek().map(|lexeme| &lexeme.token) {
                    Some(Token::BraceOpen) => {
                        self.position += 1;
                        self.group_body(name, args, line).map(Statement::Group)
                    }
                    Some(Token::Semicolon) => {
                        self.position += 1;
                        Ok(Statement::Attribute(Attribute {
                            name,
                            values: args,
                            line,
                        }))
                    }
                    _ => Ok(Statement::Attribute(Attribute {
                        name,
                        values: args,
                        line,
                    })),
                }
            }
            _ => bail!("line {line}: expected ':' or '(' after {name}"),
        }
    }

    fn simple_attribute(&mut self, name: String, line: usize) -> Result<Attribute> {
        let mut words = Vec::new();
        while let Some(lexeme) = self.peek() {
            match &lexeme.token {
                Token::Word(word) | Token::Quoted(word)
                    if words.is_empty() || !lexeme.starts_line =>
                {
                    words.push(word.clone());
                    self.position += 1;
                }
                Token::Semicolon => {
                    self.position += 1;
                    break;
                }
                _ => break,
            }
        }
        ensure!(!words.is_empty(), "line {line}: {name} has no value");
        Ok(Attribute {
            name,
            values: vec![words.join(" ")],
            line,
        })
    }

    fn arguments(&mut self, line: usize) -> Result<Vec<String>> {
        let mut args = Vec::new();
        let mut pieces: Vec<String> = Vec::new();
        loop {
            match self.next().map(|lexeme| lexeme.token.clone()) {
                Some(Token::Word(piece) | Token::Quoted(piece)) => pieces.push(piece),
                Some(Token::Comma) => args.push(std::mem::take(&mut pieces).join(" ")),
                Some(Token::Close) => {
                    if !pieces.is_empty() || !args.is_empty() {
                        args.push(pieces.join(" "));
                    }
                    return Ok(args);
                }
                _ => bail!("line {line}: parenthesis is never closed"),
            }
        }
    }

    fn group_body(&mut self, kind: String, args: Vec<String>, line: usize) -> Result<Group> {
        let mut group = Group {
            kind,
            args,
            attributes: Vec::new(),
            groups: Vec::new(),
            line,
        };
        loop {
            match self.peek().map(|lexeme| &lexeme.token) {
                None => bail!(
                    "unbalanced brace: {} ({}) opened at line {line} is never closed",
                    group.kind,
                    group.args.join(", ")
                ),
                Some(Token::BraceClose) => {
                    self.position += 1;
                    return Ok(group);
                }
                Some(Token::Semicolon) => self.position += 1,
                Some(_) => match self.statement()? {
                    Statement::Attribute(attribute) => group.attributes.push(attribute),
                    Statement::Group(child) => group.groups.push(child),
                },
            }
        }
    }
}

// OUR LIBRARY

pub const CLOCK_GATE_STATE: (&str, &str) = ("IQ", "IQN");

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Library {
    pub name: String,
    pub header: Header,
    pub comments: Vec<String>,
    pub cells: Vec<Cell>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub pins: Vec<Pin>,
    pub sequential: Option<Sequential>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Sequential {
    Ff {
        state: (String, String),
        clocked_on: String,
        next_state: String,
        clear: Option<String>,
        preset: Option<String>,
    },
    Latch {
        state: (String, String),
        enable: String,
        data_in: String,
        clear: Option<String>,
        preset: Option<String>,
    },
    ClockGate {
        kind: String,
        clock: String,
        enable: String,
        test_enable: Option<String>,
    },
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub clock: bool,
    pub capacitance: Option<(f64, f64, f64)>,
    pub function: Option<String>,
    pub max_capacitance: Option<f64>,
    pub timing: Vec<Timing>,
    pub extra: Vec<(String, String)>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub cell_rise: Option<Table>,
    pub rise_transition: Option<Table>,
    pub cell_fall: Option<Table>,
    pub fall_transition: Option<Table>,
}

impl Timing {
    fn tables(&self) -> impl Iterator<Item = (&'static str, &Table)> + '_ {
        [
            ("cell_rise", &self.cell_rise),
            ("rise_transition", &self.rise_transition),
            ("cell_fall", &self.cell_fall),
            ("fall_transition", &self.fall_transition),
        ]
        .into_iter()
        .filter_map(|(name, table)| table.as_ref().map(|table| (name, table)))
    }
}

impl Sequential {
    fn state(&self) -> (&str, &str) {
        match self {
            Sequential::Ff { state, .. } | Sequential::Latch { state, .. } => (&state.0, &state.1),
            Sequential::ClockGate { .. } => CLOCK_GATE_STATE,
        }
    }
}

pub fn write(path: &Path, library: &Library) -> Result<()> {
    let text = render(library)?;
    fs::write(path, text).with_context(|| format!("cannot write Liberty {}", path.display()))
}

pub fn render(library: &Library) -> Result<String> {
    validate(library)?;
    let header = &library.header;
    let units = header.units()?;
    let template = &header.delay_template;
    let scale_1 = units.of_variable(&template.variable_1)?;
    let scale_2 = units.of_variable(&template.variable_2)?;

    let mut shapes: BTreeMap<(usize, usize), &Table> = BTreeMap::new();
    for timing in library
        .cells
        .iter()
        .flat_map(|cell| &cell.pins)
        .flat_map(|pin| &pin.timing)
    {
        for (_, table) in timing.tables() {
            shapes
                .entry((table.index_1.len(), table.index_2.len()))
                .or_insert(table);
        }
    }

    let mut out = Writer::default();
    out.open(format!("library ({})", library.name));

    // comments
    if !library.comments.is_empty() {
        out.line("/*");
        for comment in &library.comments {
            out.line(format!("  {comment}"));
        }
        out.line("*/");
    }

    // units and thresholds
    out.line(format!("delay_model : {};", header.delay_model));
    out.line(format!("time_unit : \"{}\";", header.time_unit));
    out.line(format!("voltage_unit : \"{}\";", header.voltage_unit));
    out.line(format!("current_unit : \"{}\";", header.current_unit));
    out.line(format!(
        "pulling_resistance_unit : \"{}\";",
        header.pulling_resistance_unit
    ));
    out.line(format!(
        "leakage_power_unit : \"{}\";",
        header.leakage_power_unit
    ));
    out.line(format!(
        "capacitive_load_unit ({}, {});",
        number(header.capacitive_load_unit.0),
        header.capacitive_load_unit.1
    ));
    for (name, value) in [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        (
            "output_threshold_pct_rise",
            header.output_threshold_pct_rise,
        ),
        (
            "output_threshold_pct_fall",
            header.output_threshold_pct_fall,
        ),
        (
            "slew_lower_threshold_pct_rise",
            header.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_lower_threshold_pct_fall",
            header.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_rise",
            header.slew_upper_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_fall",
            header.slew_upper_threshold_pct_fall,
        ),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("nom_process", header.nom_process),
        ("nom_temperature", header.nom_temperature),
        ("nom_voltage", header.nom_voltage / units.voltage),
    ] {
        out.line(format!("{name} : {};", number(value)));
    }

    // operating point and supplies
    let conditions = &header.operating_conditions;
    out.open(format!("operating_conditions ({})", conditions.name));
    out.line(format!("process : {};", number(conditions.process)));
    out.line(format!("temperature : {};", number(conditions.temperature)));
    out.line(format!(
        "voltage : {};",
        number(conditions.voltage / units.voltage)
    ));
    out.close();
    out.line(format!(
        "default_operating_conditions : {};",
        conditions.name
    ));
    out.line(format!(
        "voltage_map (VDD, {});",
        number(header.nom_voltage / units.voltage)
    ));
    out.line("voltage_map (VSS, 0);");

    // table templates
    for ((length_1, length_2), table) in &shapes {
        out.open(format!(
            "lu_table_template ({})",
            template_name(*length_1, *length_2)
        ));
        out.line(format!("variable_1 : {};", template.variable_1));
        out.line(format!("variable_2 : {};", template.variable_2));
        out.line(format!(
            "index_1 (\"{}\");",
            numbers(&table.index_1, scale_1)
        ));
        out.line(format!(
            "index_2 (\"{}\");",
            numbers(&table.index_2, scale_2)
        ));
        out.close();
    }

    for cell in &library.cells {
        render_cell(&mut out, cell, units, scale_1, scale_2);
    }

    out.close();
    Ok(out.text)
}

fn render_cell(out: &mut Writer, cell: &Cell, units: Units, scale_1: f64, scale_2: f64) {
    out.open(format!("cell ({})", cell.name));
    out.line(format!("area : {};", number(cell.area)));

    // supplies
    for (name, pg_type) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        out.open(format!("pg_pin ({name})"));
        out.line(format!("pg_type : {pg_type};"));
        out.line(format!("voltage_name : {name};"));
        out.close();
    }

    if let Some(Sequential::ClockGate { kind, .. }) = &cell.sequential {
        out.line(format!("clock_gating_integrated_cell : \"{kind}\";"));
    }

    for pin in &cell.pins {
        out.open(format!("pin ({})", pin.name));
        let direction = match pin.direction {
            Direction::Input => "input",
            Direction::Output => "output",
        };
        out.line(format!("direction : {direction};"));
        out.line("related_power_pin : VDD;");
        out.line("related_ground_pin : VSS;");
        if pin.clock {
            out.line("clock : true;");
        }
        if let Some((mean, rise, fall)) = pin.capacitance {
            out.line(format!("capacitance : {};", number(mean / units.cap)));
            out.line(format!("rise_capacitance : {};", number(rise / units.cap)));
            out.line(format!("fall_capacitance : {};", number(fall / units.cap)));
        }
        if let Some(function) = &pin.function {
            out.line(format!("function : \"{function}\";"));
        }
        if let Some(max_capacitance) = pin.max_capacitance {
            out.line(format!(
                "max_capacitance : {};",
                number(max_capacitance / units.cap)
            ));
        }
        for (name, value) in &pin.extra {
            out.line(format!("{name} : {value};"));
        }

        for timing in &pin.timing {
            out.open("timing ()");
            out.line(format!("related_pin : \"{}\";", timing.related_pin));
            out.line(format!("timing_type : {};", timing.timing_type));
            if !timing.timing_sense.is_empty() {
                out.line(format!("timing_sense : {};", timing.timing_sense));
            }
            for (name, table) in timing.tables() {
                out.open(format!(
                    "{name} ({})",
                    template_name(table.index_1.len(), table.index_2.len())
                ));
                out.line(format!(
                    "index_1 (\"{}\");",
                    numbers(&table.index_1, scale_1)
                ));
                out.line(format!(
                    "index_2 (\"{}\");",
                    numbers(&table.index_2, scale_2)
                ));
                out.line("values ( \\");
                for (i, row) in table.values.iter().enumerate() {
                    let separator = if i + 1 < table.values.len() {
                        ", \\"
                    } else {
                        " \\"
                    };
                    out.line(format!("  \"{}\"{separator}", numbers(row, units.time)));
                }
                out.line(");");
                out.close();
            }
            out.close();
        }
        out.close();
    }

    // state
    match &cell.sequential {
        Some(Sequential::Ff {
            state,
            clocked_on,
            next_state,
            clear,
            preset,
        }) => {
            out.open(format!("ff ({}, {})", state.0, state.1));
            out.line(format!("clocked_on : \"{clocked_on}\";"));
            out.line(format!("next_state : \"{next_state}\";"));
            render_clear_preset(out, clear, preset);
            out.close();
        }
        Some(Sequential::Latch {
            state,
            enable,
            data_in,
            clear,
            preset,
        }) => {
            out.open(format!("latch ({}, {})", state.0, state.1));
            out.line(format!("enable : \"{enable}\";"));
            out.line(format!("data_in : \"{data_in}\";"));
            render_clear_preset(out, clear, preset);
            out.close();
        }
        Some(Sequential::ClockGate {
            kind,
            clock,
            enable,
            test_enable,
        }) if kind.starts_with("latch_") => {
            // Write the gate's state as a latch group rather than a statetable with an
            // internal pin, so the output function can name IQ and both tools see a latch.
            let transparent = if kind.starts_with("latch_posedge") {
                format!("!{clock}")
            } else {
                clock.clone()
            };
            let data_in = match test_enable {
                Some(test_enable) if kind.contains("precontrol") => {
                    format!("({enable} + {test_enable})")
                }
                _ => enable.clone(),
            };
            out.open(format!(
                "latch ({}, {})",
                CLOCK_GATE_STATE.0, CLOCK_GATE_STATE.1
            ));
            out.line(format!("enable : \"{transparent}\";"));
            out.line(format!("data_in : \"{data_in}\";"));
            out.close();
        }
        _ => {}
    }

    out.close();
}

fn render_clear_preset(out: &mut Writer, clear: &Option<String>, preset: &Option<String>) {
    if let Some(clear) = clear {
        out.line(format!("clear : \"{clear}\";"));
    }
    if let Some(preset) = preset {
        out.line(format!("preset : \"{preset}\";"));
    }
}

fn template_name(length_1: usize, length_2: usize) -> String {
    format!("delay_template_{length_1}x{length_2}")
}

#[derive(Default)]
struct Writer {
    text: String,
    depth: usize,
}

impl Writer {
    fn line(&mut self, text: impl AsRef<str>) {
        for _ in 0..self.depth {
            self.text.push_str("  ");
        }
        self.text.push_str(text.as_ref());
        self.text.push('\n');
    }

    fn open(&mut self, head: impl AsRef<str>) {
        self.line(format!("{} {{", head.as_ref()));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }
}

fn numbers(values: &[f64], scale: f64) -> String {
    values
        .iter()
        .map(|value| number(value / scale))
        .collect::<Vec<_>>()
        .join(", ")
}

fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }

    // Round to six significant digits first, so that 999999.7 picks its exponent after rounding.
    let scientific = format!("{value:.5e}");
    let (mantissa, exponent) = scientific.split_once('e').unwrap_or((&scientific, "0"));
    let exponent: i32 = exponent.parse().unwrap_or(0);
    if (-5..6).contains(&exponent) {
        let decimals = (5 - exponent).max(0) as usize;
        trim_zeros(format!("{value:.decimals$}"))
    } else {
        format!("{}e{exponent}", trim_zeros(mantissa.to_string()))
    }
}

fn trim_zeros(text: String) -> String {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

// VALIDATION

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

fn validate(library: &Library) -> Result<()> {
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
    let expressions: Vec<(&str, &str)> = match sequential {
        Sequential::Ff {
            clocked_on,
            next_state,
            clear,
            preset,
            ..
        } => {
            let mut list = vec![
                ("clocked_on", clocked_on.as_str()),
                ("next_state", next_state.as_str()),
            ];
            list.extend(clear.as_deref().map(|clear| ("clear", clear)));
            list.extend(preset.as_deref().map(|preset| ("preset", preset)));
            list
        }
        Sequential::Latch {
            enable,
            data_in,
            clear,
            preset,
            ..
        } => {
            let mut list = vec![("enable", enable.as_str()), ("data_in", data_in.as_str())];
            list.extend(clear.as_deref().map(|clear| ("clear", clear)));
            list.extend(preset.as_deref().map(|preset| ("preset", preset)));
            list
        }
        Sequential::ClockGate {
            kind,
            clock,
            enable,
            test_enable,
        } => {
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
            let mut list = vec![("clock", clock.as_str()), ("enable", enable.as_str())];
            list.extend(
                test_enable
                    .as_deref()
                    .map(|test_enable| ("test_enable", test_enable)),
            );
            for (field, name) in &list {
                ensure!(
                    pins.contains(name),
                    "clock gate {field} {name} is not a pin"
                );
            }
            list
        }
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

fn validate_pin(pin: &Pin, pins: &BTreeSet<&str>, known: &BTreeSet<&str>) -> Result<()> {
    if let Some((mean, rise, fall)) = pin.capacitance {
        for value in [mean, rise, fall] {
            ensure!(
                value.is_finite() && value >= 0.0,
                "capacitance {value} is not a capacitance"
            );
        }
    }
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
    }
    Ok(())
}

fn check_table(table: &Table) -> Result<()> {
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

    const SMALL_KIT: &str = r#"/* hand-written library for the reader tests */
library (busarc_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (busarc_test_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : busarc_test_typ;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (test_buffer) {
    area : 5.5;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          values ( \
            "0.1, 0.2, 0.3", \
            "0.4, 0.5, 0.6" \
          );
        }
      }
    }
  }
}
"#;

    const HEADER_FIELDS: [&str; 19] = [
        "delay_model",
        "time_unit",
        "voltage_unit",
        "current_unit",
        "pulling_resistance_unit",
        "leakage_power_unit",
        "capacitive_load_unit",
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
        "nom_process",
        "nom_temperature",
        "nom_voltage",
    ];

    fn kit_path(corner: &str) -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit root for these tests");
        Path::new(&root)
            .join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
            .join(format!("sg13g2_stdcell_{corner}.lib"))
    }

    struct ScratchFile(PathBuf);

    impl std::ops::Deref for ScratchFile {
        type Target = Path;

        fn deref(&self) -> &Path {
            &self.0
        }
    }

    impl Drop for ScratchFile {
        fn drop(&mut self) {
            let _ = fs::remove_file(&self.0);
        }
    }

    // Tests run in parallel, so every file gets a number of its own.
    fn scratch_file(name: &str, text: &str) -> ScratchFile {
        static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let count = COUNT.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let file_name = format!("busarc-liberty-{}-{count}-{name}.lib", std::process::id());
        let path = std::env::temp_dir().join(file_name);
        fs::write(&path, text).unwrap();
        ScratchFile(path)
    }

    fn near(actual: f64, expected: f64, relative: f64) -> bool {
        (actual - expected).abs() <= relative * expected.abs().max(f64::MIN_POSITIVE)
    }

    fn error_text(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.expect_err("an error"))
    }

    fn small_header() -> Header {
        read_kit(&scratch_file("small-header", SMALL_KIT))
            .unwrap()
            .header()
            .unwrap()
    }

    fn synthetic_table(slews: &[f64], loads: &[f64], intrinsic: f64) -> Table {
        let values = slews
            .iter()
            .map(|slew| {
                loads
                    .iter()
                    .map(|load| intrinsic + 0.3 * slew + 2500.0 * load)
                    .collect()
            })
            .collect();
        Table {
            index_1: slews.to_vec(),
            index_2: loads.to_vec(),
            values,
        }
    }

    fn grid_8x9() -> (Vec<f64>, Vec<f64>) {
        let slews = [0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1.2, 2.4]
            .map(|ns| ns * 1e-9)
            .to_vec();
        let loads = [0.5, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 400.0]
            .map(|ff| ff * 1e-15)
            .to_vec();
        (slews, loads)
    }

    fn pin(name: &str, direction: Direction) -> Pin {
        Pin {
            name: name.to_string(),
            direction,
            clock: false,
            capacitance: None,
            function: None,
            max_capacitance: None,
            timing: Vec::new(),
            extra: Vec::new(),
        }
    }

    fn delay_timing(
        related_pin: &str,
        timing_type: &str,
        timing_sense: &str,
        table: &Table,
    ) -> Timing {
        Timing {
            related_pin: related_pin.to_string(),
            timing_type: timing_type.to_string(),
            timing_sense: timing_sense.to_string(),
            cell_rise: Some(table.clone()),
            rise_transition: Some(table.clone()),
            cell_fall: Some(table.clone()),
            fall_transition: Some(table.clone()),
        }
    }

    fn flop_library() -> Library {
        let (slews, loads) = grid_8x9();
        let table = synthetic_table(&slews, &loads, 150e-12);

        let mut q = pin("Q", Direction::Output);
        q.function = Some("IQ".to_string());
        q.max_capacitance = Some(0.4e-12);
        q.timing
            .push(delay_timing("CLK", "rising_edge", "non_unate", &table));
        let mut clk = pin("CLK", Direction::Input);
        clk.clock = true;
        clk.capacitance = Some((2.0e-15, 2.1e-15, 1.9e-15));
        let mut d = pin("D", Direction::Input);
        d.capacitance = Some((1.5e-15, 1.4e-15, 1.6e-15));
        let mut reset = pin("RESET_B", Direction::Input);
        reset.capacitance = Some((3.0e-15, 3.0e-15, 3.0e-15));

        Library {
            name: "busarc_flop".to_string(),
            header: small_header(),
            comments: vec!["synthetic tables for the round trip test".to_string()],
            cells: vec![Cell {
                name: "test_dfrbp".to_string(),
                area: 40.5,
                pins: vec![q, clk, d, reset],
                sequential: Some(Sequential::Ff {
                    state: ("IQ".to_string(), "IQN".to_string()),
                    clocked_on: "CLK".to_string(),
                    next_state: "D".to_string(),
                    clear: Some("!RESET_B".to_string()),
                    preset: None,
                }),
            }],
        }
    }

    // UNITS

    #[test]
    fn unit_scales_follow_the_header() {
        let mut header = small_header();
        assert_eq!(header.time_scale().unwrap(), 1e-9);
        assert_eq!(header.cap_scale().unwrap(), 1e-12);

        header.time_unit = "10ps".to_string();
        header.capacitive_load_unit = (1.0, "ff".to_string());
        assert!(near(header.time_scale().unwrap(), 1e-11, 1e-12));
        assert!(near(header.cap_scale().unwrap(), 1e-15, 1e-12));

        header.time_unit = "1parsec".to_string();
        assert!(header.time_scale().is_err());
    }

    #[test]
    fn numbers_keep_six_significant_digits() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(0.0186), "0.0186");
        assert_eq!(number(52.6176), "52.6176");
        assert_eq!(number(0.1 + 0.2), "0.3");
        assert_eq!(number(-40.0), "-40");
        assert_eq!(number(0.123456789), "0.123457");
        assert_eq!(number(999999.7), "1e6");
        assert_eq!(number(1.27008e6), "1.27008e6");
        assert_eq!(number(2.5e-7), "2.5e-7");
    }

    // READING THE KIT

    #[test]
    fn kit_headers_parse_at_every_corner() {
        for (corner, voltage, temperature) in [
            ("typ_1p20V_25C", 1.2, 25.0),
            ("slow_1p08V_125C", 1.08, 125.0),
            ("fast_1p32V_m40C", 1.32, -40.0),
        ] {
            let header = read_kit(&kit_path(corner)).unwrap().header().unwrap();
            assert_eq!(header.library_name, format!("sg13g2_stdcell_{corner}"));
            assert_eq!(header.delay_model, "table_lookup");
            assert_eq!(header.time_unit, "1ns");
            assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
            assert_eq!(header.voltage_unit, "1V");
            assert_eq!(header.pulling_resistance_unit, "1kohm");
            assert_eq!(header.nom_voltage, voltage);
            assert_eq!(header.nom_temperature, temperature);
            assert_eq!(header.operating_conditions.voltage, voltage);
            assert_eq!(header.operating_conditions.temperature, temperature);
            assert_eq!(header.input_threshold_pct_rise, 50.0);
            assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
            assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
            assert_eq!(header.slew_derate_from_library, 1.0);
            assert_eq!(header.delay_template.name, "TIMING_DELAY_7x7ds1");
            assert_eq!(header.delay_template.variable_1, "input_net_transition");
            assert_eq!(
                header.delay_template.variable_2,
                "total_output_net_capacitance"
            );
            assert_eq!(header.delay_template.index_1.len(), 7);
            assert_eq!(header.delay_template.index_2.len(), 7);
            assert!(near(header.delay_template.index_1[0], 0.0186e-9, 1e-9));
        }
    }

    #[test]
    fn kit_dfrbp_1_reads_in_si_units() {
        let cell = read_kit(&kit_path("typ_1p20V_25C"))
            .unwrap()
            .cell("sg13g2_dfrbp_1")
            .unwrap();
        assert_eq!(cell.area, 52.6176);

        let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        for name in ["Q", "Q_N", "CLK", "D", "RESET_B"] {
            assert!(names.contains(&name), "{name} missing from {names:?}");
        }

        let q = cell.pins.iter().find(|pin| pin.name == "Q").unwrap();
        assert_eq!(q.direction, "output");
        assert!(near(q.max_capacitance.unwrap(), 0.3e-12, 1e-9));

        let clocked = q
            .timing
            .iter()
            .find(|timing| timing.related_pin == "CLK")
            .unwrap();
        assert_eq!(clocked.timing_type, "rising_edge");
        assert_eq!(clocked.timing_sense, "non_unate");
        let kinds: Vec<&str> = clocked
            .tables
            .iter()
            .map(|(kind, _)| kind.as_str())
            .collect();
        assert_eq!(kinds, DELAY_TABLES);
        for (_, table) in &clocked.tables {
            assert_eq!(table.values.len(), 7);
            assert!(table.values.iter().all(|row| row.len() == 7));
            assert!(near(table.index_1[0], 0.0186e-9, 1e-9));
            assert!(table
                .values
                .iter()
                .flatten()
                .all(|value| *value > 0.0 && *value < 1e-8));
        }

        let clear = q
            .timing
            .iter()
            .find(|timing| timing.timing_type == "clear")
            .unwrap();
        assert_eq!(clear.related_pin, "RESET_B");
        let d = cell.pins.iter().find(|pin| pin.name == "D").unwrap();
        assert!(d.timing.iter().all(|timing| timing.tables.is_empty()));
    }

    #[test]
    fn kit_dfrbp_2_carries_its_own_load_index() {
        let cell = read_kit(&kit_path("typ_1p20V_25C"))
            .unwrap()
            .cell("sg13g2_dfrbp_2")
            .unwrap();
        let q = cell.pins.iter().find(|pin| pin.name == "Q").unwrap();
        assert!(near(q.max_capacitance.unwrap(), 0.6e-12, 1e-9));

        let (_, table) = &q.timing[0].tables[0];
        assert_eq!(table.index_2.len(), 7);
        assert!(near(*table.index_2.last().unwrap(), 0.6e-12, 1e-9));
        assert_eq!(table.values.len(), table.index_1.len());
    }

    #[test]
    fn missing_header_field_is_named() {
        for field in HEADER_FIELDS {
            let text: String = SMALL_KIT
                .lines()
                .filter(|line| {
                    let line = line.trim_start();
                    !(line.starts_with(&format!("{field} :"))
                        || line.starts_with(&format!("{field} (")))
                })
                .map(|line| format!("{line}\n"))
                .collect();
            let path = scratch_file(&format!("without-{field}"), &text);
            let message = error_text(read_kit(&path).unwrap().header());
            assert!(
                message.contains(&format!("no {field}")),
                "{field}: {message}"
            );
            assert!(
                message.contains(&path.display().to_string()),
                "{field}: {message}"
            );
        }

        let text = SMALL_KIT.replace("cell_rise (delay_2x3)", "cell_rise (delay_9x9)");
        let message = error_text(
            read_kit(&scratch_file("without-template", &text))
                .unwrap()
                .header(),
        );
        assert!(
            message.contains("no lu_table_template delay_9x9"),
            "{message}"
        );
    }

    #[test]
    fn missing_cell_is_named() {
        let kit = read_kit(&scratch_file("missing-cell", SMALL_KIT)).unwrap();
        assert_eq!(kit.cell("test_buffer").unwrap().area, 5.5);
        let message = error_text(kit.cell("test_nosuch_1"));
        assert!(message.contains("no cell test_nosuch_1"), "{message}");
    }

    #[test]
    fn missing_file_is_named() {
        let path = std::env::temp_dir().join("nokit/libs.ref/nokit_stdcell/lib/nokit_stdcell_typ.lib");
        let path = path.as_path();
        let message = error_text(read_kit(path));
        assert!(message.contains(&path.display().to_string()), "{message}");
    }

    #[test]
    fn garbled_files_fail() {
        let unclosed = SMALL_KIT.trim_end().trim_end_matches('}');
        let message = error_text(read_kit(&scratch_file("unclosed", unclosed)));
        assert!(message.contains("unbalanced brace"), "{message}");

        let extra = format!("{SMALL_KIT}}}\n");
        let message = error_text(read_kit(&scratch_file("extra-brace", &extra)));
        assert!(message.contains("unbalanced brace"), "{message}");

        for (name, text) in [
            (
                "open-comment",
                SMALL_KIT
                    .replace("/* hand-written", "/* never closed")
                    .replace("reader tests */", "reader tests"),
            ),
            ("open-quote", SMALL_KIT.replace("\"1ns\"", "\"1ns")),
            (
                "no-colon",
                SMALL_KIT.replace("nom_process : 1;", "nom_process 1;"),
            ),
            (
                "not-library",
                SMALL_KIT.replace("library (busarc_test)", "cell (busarc_test)"),
            ),
        ] {
            assert!(
                read_kit(&scratch_file(name, &text)).is_err(),
                "{name} parsed"
            );
        }

        let bad_number = SMALL_KIT.replace("nom_voltage : 1.2;", "nom_voltage : high;");
        let message = error_text(
            read_kit(&scratch_file("bad-number", &bad_number))
                .unwrap()
                .header(),
        );
        assert!(
            message.contains("nom_voltage \"high\" is not a number"),
            "{message}"
        );
    }

    #[test]
    fn syntax_handles_continuations_comments_and_quotes() {
        let text = "library (x) {\n  /* a { comment } */\n  comment : \"two \\\n words\";\n  index_1 ( \\\n \"1, 2\", \\\n \"3\" );\n  define (a, b, c);\n  group (\"a b\") { value : 1 }\n}\n";
        let root = parse(text).unwrap();
        assert_eq!(root.name(), "x");
        assert_eq!(root.attribute("comment").unwrap().text(), "two  words");
        assert_eq!(root.attribute("index_1").unwrap().values, ["1, 2", "3"]);
        assert_eq!(root.attribute("define").unwrap().values, ["a", "b", "c"]);
        let group = root.groups("group").next().unwrap();
        assert_eq!(group.name(), "a b");
        assert_eq!(group.attribute("value").unwrap().text(), "1");
        assert_eq!(group.line, 9);
    }

    // WRITING OUR LIBRARY

    #[test]
    fn rendered_flop_reads_back() {
        let library = flop_library();
        let text = render(&library).unwrap();
        assert!(text.starts_with("library (busarc_flop) {\n  /*\n"));
        assert!(text.contains("lu_table_template (delay_template_8x9)"));
        assert!(text.contains("voltage_map (VDD, 1.2);"));
        assert!(text.contains("voltage_map (VSS, 0);"));
        assert!(text.contains("default_operating_conditions : busarc_test_typ;"));
        assert!(
            text.contains("pg_type : primary_power;") && text.contains("pg_type : primary_ground;")
        );
        assert_eq!(text.matches("related_power_pin : VDD;").count(), 4);
        assert_eq!(text.matches("related_ground_pin : VSS;").count(), 4);
        assert_eq!(text.matches("cell_rise (delay_template_8x9)").count(), 1);
        assert!(text.contains("ff (IQ, IQN)") && text.contains("clear : \"!RESET_B\";"));
        assert!(text.contains("function : \"IQ\";"));
        assert!(text.contains("clock : true;"));

        let path = scratch_file("flop", "");
        write(&path, &library).unwrap();
        let kit = read_kit(&path).unwrap();

        let header = kit.header().unwrap();
        assert_eq!(header.library_name, "busarc_flop");
        assert_eq!(header.delay_template.name, "delay_template_8x9");
        assert_eq!(
            header.operating_conditions,
            library.header.operating_conditions
        );
        assert_eq!(header.nom_voltage, library.header.nom_voltage);
        assert_eq!(
            header.slew_derate_from_library,
            library.header.slew_derate_from_library
        );

        let cell = kit.cell("test_dfrbp").unwrap();
        assert_eq!(cell.area, 40.5);
        let q = cell.pins.iter().find(|pin| pin.name == "Q").unwrap();
        assert!(near(q.max_capacitance.unwrap(), 0.4e-12, 1e-9));
        assert_eq!(q.timing.len(), 1);
        assert_eq!(q.timing[0].timing_type, "rising_edge");

        let written = library.cells[0].pins[0].timing[0]
            .cell_rise
            .as_ref()
            .unwrap();
        for (kind, table) in &q.timing[0].tables {
            assert_eq!(table.index_1.len(), 8, "{kind}");
            assert_eq!(table.index_2.len(), 9, "{kind}");
            for (read, expected) in table.index_1.iter().zip(&written.index_1) {
                assert!(near(*read, *expected, 1e-6));
            }
            for (read, expected) in table.index_2.iter().zip(&written.index_2) {
                assert!(near(*read, *expected, 1e-6));
            }
            for (read, expected) in table
                .values
                .iter()
                .flatten()
                .zip(written.values.iter().flatten())
            {
                assert!(near(*read, *expected, 1e-5), "{read} against {expected}");
            }
        }
    }

    #[test]
    fn latch_and_clock_gate_render() {
        let (slews, loads) = grid_8x9();
        let table = synthetic_table(&slews, &loads[..7], 90e-12);
        let mut library = flop_library();

        let mut latch_q = pin("Q", Direction::Output);
        latch_q.function = Some("IQ".to_string());
        latch_q
            .timing
            .push(delay_timing("GATE", "rising_edge", "non_unate", &table));
        latch_q
            .timing
            .push(delay_timing("D", "combinational", "positive_unate", &table));
        let mut gate = pin("GATE", Direction::Input);
        gate.clock = true;
        library.cells.push(Cell {
            name: "test_dlhq".to_string(),
            area: 30.0,
            pins: vec![latch_q, pin("D", Direction::Input), gate],
            sequential: Some(Sequential::Latch {
                state: ("IQ".to_string(), "IQN".to_string()),
                enable: "GATE".to_string(),
                data_in: "D".to_string(),
                clear: None,
                preset: None,
            }),
        });

        let mut gclk = pin("GCLK", Direction::Output);
        gclk.function = Some(format!("CLK * {}", CLOCK_GATE_STATE.0));
        gclk.extra
            .push(("clock_gate_out_pin".to_string(), "true".to_string()));
        gclk.timing.push(delay_timing(
            "CLK",
            "combinational",
            "positive_unate",
            &table,
        ));
        let mut clk = pin("CLK", Direction::Input);
        clk.clock = true;
        clk.extra
            .push(("clock_gate_clock_pin".to_string(), "true".to_string()));
        let mut enable = pin("GATE", Direction::Input);
        enable
            .extra
            .push(("clock_gate_enable_pin".to_string(), "true".to_string()));
        library.cells.push(Cell {
            name: "test_lgcp".to_string(),
            area: 27.0,
            pins: vec![gclk, clk, enable],
            sequential: Some(Sequential::ClockGate {
                kind: "latch_posedge".to_string(),
                clock: "CLK".to_string(),
                enable: "GATE".to_string(),
                test_enable: None,
            }),
        });

        let text = render(&library).unwrap();
        assert!(text.contains("lu_table_template (delay_template_8x7)"));
        assert!(text.contains("lu_table_template (delay_template_8x9)"));
        assert!(text.contains("latch (IQ, IQN)"));
        assert!(text.contains("clock_gating_integrated_cell : \"latch_posedge\";"));
        assert!(text.contains("enable : \"!CLK\";"));
        assert!(text.contains("clock_gate_enable_pin : true;"));

        let path = scratch_file("latch-gate", &text);
        let kit = read_kit(&path).unwrap();
        let gate_cell = kit.cell("test_lgcp").unwrap();
        assert_eq!(gate_cell.pins[0].timing[0].tables[0].1.index_2.len(), 7);
    }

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
            let message = error_text(render(&library));
            assert!(message.contains(expected), "{name}: {message}");
        }

        let mut library = flop_library();
        library.cells[0].sequential = Some(Sequential::ClockGate {
            kind: "latch_sideways".to_string(),
            clock: "CLK".to_string(),
            enable: "D".to_string(),
            test_enable: None,
        });
        assert!(error_text(render(&library)).contains("latch_sideways"));
    }
}
