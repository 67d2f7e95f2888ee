use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

pub const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellTable {
    pub cell: Vec<CellDef>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellDef {
    pub name: String,
    pub group: Group,
    pub state: [String; 2],
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub enable: Option<String>,
    pub data_in: Option<String>,
    pub clock_gate: Option<String>, // clock_gating_integrated_cell
    pub test_enable: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub expect: Expect,
    pub pin: Vec<PinDef>,
    pub family: Vec<Family>,
    pub output_cap: OutputCap,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Group {
    Ff,
    Latch,
    ClockGate,
}

// Coarse guesses that size a deck's timeline. A crossing measured outside the window fails the run.
#[derive(Clone, Copy, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Expect {
    pub intrinsic_ns: f64,
    pub drive_kohm: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinDef {
    pub name: String,
    pub direction: Direction,
    #[serde(default)]
    pub clock: bool,
    pub function: Option<String>,
    #[serde(default)]
    pub states: Vec<String>, // side states for charge over swing, "D=0 RESET_B=1"
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Direction {
    Input,
    Output,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Family {
    pub name: String,
    pub deck: String,
    pub timeline: Timeline,
    pub related_pin: String,
    pub timing_type: TimingType,
    pub timing_sense: TimingSense,
    pub outputs: Vec<String>,
    pub side: Vec<Side>,          // allowed side states, slowest one kept
    pub between: Vec<[usize; 2]>, // (slew interval, load interval) midpoints
}

// Liberty arc words
#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum TimingType {
    Combinational,
    RisingEdge,
    FallingEdge,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl TimingType {
    pub fn as_str(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
            TimingType::FallingEdge => "falling_edge",
        }
    }
}

impl TimingSense {
    pub fn as_str(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }
}

impl fmt::Display for TimingType {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.as_str())
    }
}

impl fmt::Display for TimingSense {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.as_str())
    }
}

// Held levels and data pin
#[derive(Clone, Debug, Default, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Side {
    #[serde(default)]
    pub state: String,
    pub data: Option<String>,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Timeline {
    Flop,          // clear, clock in a one, clock in a zero
    LatchGate,     // open the latch on a one, then on a zero
    Combinational, // related pin up, then down
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputCap {
    pub deck: String,
    pub ramp_ps: f64,
    #[serde(default)]
    pub side: Side,
}

// Control pin and asserted level
#[derive(Clone, Debug, PartialEq)]
pub struct Control {
    pub pin: String,
    pub active_high: bool,
}

pub fn control(expression: &str) -> Result<Control> {
    let text = expression.trim();
    let (pin, active_high) = match text.strip_prefix('!') {
        Some(rest) => (rest.trim(), false),
        None => (text, true),
    };
    if pin.is_empty() || !pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("'{expression}' is not a single pin or its negation");
    }
    Ok(Control {
        pin: pin.to_string(),
        active_high,
    })
}

// CLEAN CP RATIOS AT TT

// per (cell, arc, edge), beside the cell table
#[derive(Clone, Debug, Default, PartialEq)]
pub struct CpReference {
    pub ratios: BTreeMap<(String, String, String), f64>,
}

pub const CP_REFERENCE_HEADER: &str = "cell,arc,edge,ratio";

impl CpReference {
    pub fn path_for(cell_table: &Path) -> PathBuf {
        let stem = cell_table
            .file_stem()
            .map(|stem| stem.to_string_lossy().into_owned())
            .unwrap_or_default();
        cell_table.with_file_name(format!("{stem}_cp_tt.csv"))
    }

    // A missing table leaves every edge without a clean ratio, which the
    // cross-check then lists; a garbled one stops the run.
    pub fn load(path: &Path) -> Result<CpReference> {
        if !path.exists() {
            return Ok(CpReference::default());
        }
        let text =
            std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        CpReference::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, source: &str) -> Result<CpReference> {
        let mut lines = text
            .lines()
            .enumerate()
            .filter(|(_, line)| !line.starts_with('#'));
        match lines.next() {
            Some((_, line)) if line == CP_REFERENCE_HEADER => {}
            Some((index, _)) => bail!(
                "{source}:{}: not the header {CP_REFERENCE_HEADER}",
                index + 1
            ),
            None => bail!("{source}: no header {CP_REFERENCE_HEADER}"),
        }
        let mut ratios = BTreeMap::new();
        for (index, line) in lines {
            let fields: Vec<&str> = line.split(',').collect();
            let ratio = fields.get(3).and_then(|field| field.parse::<f64>().ok());
            let (4, Some(ratio)) = (fields.len(), ratio.filter(|r| r.is_finite() && *r > 0.0))
            else {
                bail!("{source}:{}: garbled row '{line}'", index + 1);
            };
            let key = (
                fields[0].to_string(),
                fields[1].to_string(),
                fields[2].to_string(),
            );
            if ratios.insert(key, ratio).is_some() {
                bail!("{source}:{}: '{line}' repeats its arc edge", index + 1);
            }
        }
        Ok(CpReference { ratios })
    }

    pub fn get(&self, cell: &str, arc: &str, edge: &str) -> Option<f64> {
        self.ratios
            .get(&(cell.to_string(), arc.to_string(), edge.to_string()))
            .copied()
    }
}

// ANCHORS

// slew index, fractional load position
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct AnchorPoint {
    pub slew: usize,
    pub load: f64,
}

const fn point(slew: usize, load: f64) -> AnchorPoint {
    AnchorPoint { slew, load }
}

pub const QUARTER: f64 = 0.25; // into the first load interval

impl AnchorPoint {
    pub fn at(&self, index_1: &[f64], index_2: &[f64]) -> (f64, f64) {
        let below = self.load.floor() as usize;
        let part = self.load - below as f64;
        let load = if part == 0.0 {
            index_2[below]
        } else {
            index_2[below] + part * (index_2[below + 1] - index_2[below])
        };
        (index_1[self.slew], load)
    }
}

// Nine anchors of every family
pub fn anchor_points(slews: usize, loads: usize) -> Vec<AnchorPoint> {
    let (last_slew, last_load) = ((slews - 1), (loads - 1) as f64);
    let (mid_slew, mid_load) = (slews / 2, (loads / 2) as f64);
    vec![
        point(0, 0.0),
        point(0, last_load),
        point(last_slew, 0.0),
        point(last_slew, last_load),
        point(mid_slew, mid_load),
        point(mid_slew, 0.0),
        point(0, 1.0),
        point(last_slew, 1.0),
        point(mid_slew, QUARTER),
    ]
}

// The floor of a slew-dominated family bends between the first two anchor
// slews, so it takes every other slew at the smallest load and at the quarter.
pub fn slew_dominated_points(slews: usize) -> Vec<AnchorPoint> {
    let mid_slew = slews / 2;
    let at_smallest = (1..slews - 1).filter(|&i| i != mid_slew);
    let at_quarter = (2..slews).filter(|&i| i != mid_slew);
    at_smallest
        .map(|i| point(i, 0.0))
        .chain(at_quarter.map(|i| point(i, QUARTER)))
        .collect()
}

// CELL TABLE
impl CellTable {
    pub fn load(path: &Path) -> Result<CellTable> {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        CellTable::parse(&text).with_context(|| format!("cell table {}", path.display()))
    }

    fn parse(text: &str) -> Result<CellTable> {
        let table: CellTable = match toml::from_str(text) {
            Ok(table) => table,
            Err(error) => {
                let error = anyhow::Error::new(error);
                return Err(match failing_cell(text) {
                    Some(name) => error.context(format!("cell {name}")),
                    None => error,
                });
            }
        };
        for (position, cell) in table.cell.iter().enumerate() {
            if table.cell[..position]
                .iter()
                .any(|earlier| earlier.name == cell.name)
            {
                bail!("cell {} is given twice", cell.name);
            }
            cell.validate()?;
        }
        Ok(table)
    }

    pub fn get(&self, name: &str) -> Result<&CellDef> {
        match self.cell.iter().find(|cell| cell.name == name) {
            Some(cell) => Ok(cell),
            None => bail!("cell {name} is not in the cell table"),
        }
    }
}

impl CellDef {
    pub fn pin(&self, name: &str) -> Option<&PinDef> {
        self.pin.iter().find(|pin| pin.name == name)
    }

    pub fn inputs(&self) -> impl Iterator<Item = &PinDef> {
        self.pin
            .iter()
            .filter(|pin| pin.direction == Direction::Input)
    }

    pub fn outputs(&self) -> impl Iterator<Item = &PinDef> {
        self.pin
            .iter()
            .filter(|pin| pin.direction == Direction::Output)
    }

    pub fn reset(&self) -> Result<Control> {
        let clear = self
            .clear
            .as_deref()
            .ok_or_else(|| anyhow!("{}: the flop timeline needs a clear pin", self.name))?;
        control(clear).with_context(|| format!("{}: clear", self.name))
    }

    pub fn latch_enable(&self) -> Result<Control> {
        let enable = self
            .enable
            .as_deref()
            .ok_or_else(|| anyhow!("{}: a latch needs enable", self.name))?;
        control(enable).with_context(|| format!("{}: enable", self.name))
    }

    // Ports in any order
    pub fn check_ports(&self, ports: &[String]) -> Result<()> {
        let mut problems = Vec::new();
        for (position, port) in ports.iter().enumerate() {
            if ports[..position].contains(port) {
                problems.push(format!("port {port} is given twice"));
            } else if self.pin(port).is_none() && !SUPPLIES.contains(&port.as_str()) {
                problems.push(format!("port {port} is not a pin of the cell"));
            }
        }
        for name in self.pin.iter().map(|pin| pin.name.as_str()).chain(SUPPLIES) {
            if !ports.iter().any(|port| port == name) {
                problems.push(format!("port {name} is missing"));
            }
        }
        if !problems.is_empty() {
            bail!("{}", problems.join(", "));
        }
        Ok(())
    }

    // Output on the inverted state
    pub fn inverted(&self, output: &str) -> bool {
        self.pin(output).and_then(|pin| pin.function.as_deref()) == Some(self.state[1].as_str())
    }

    // CHECKS
    pub fn validate(&self) -> Result<()> {
        let name = &self.name;
        self.check_lists()?;
        self.check_group()?;
        self.check_settings()?;
        self.check_controls()?;
        self.check_pin_states()?;
        for family in &self.family {
            self.validate_family(family)
                .with_context(|| format!("{name}: family {}", family.name))?;
        }

        // one family per arc
        let arcs = self.family.iter().flat_map(|family| {
            family
                .outputs
                .iter()
                .map(|output| format!("{}->{output}", family.related_pin))
        });
        if let Some(arc) = repeated(arcs) {
            bail!("{name}: arc {arc} is measured by two families");
        }

        // output capacitance side
        let driven = self.output_cap_pins().context("output_cap")?;
        self.check_side(&self.output_cap.side, &driven)
            .with_context(|| format!("{name}: output_cap"))?;
        Ok(())
    }

    fn check_lists(&self) -> Result<()> {
        let name = &self.name;
        if self.pin.is_empty() || self.family.is_empty() {
            bail!("{name}: needs at least one pin and one family");
        }
        if let Some(pin) = repeated(self.pin.iter().map(|pin| &pin.name)) {
            bail!("{name}: pin {pin} is given twice");
        }
        if let Some(family) = repeated(self.family.iter().map(|family| &family.name)) {
            bail!("{name}: family {family} is given twice");
        }
        Ok(())
    }

    fn check_group(&self) -> Result<()> {
        let name = &self.name;
        match self.group {
            Group::Ff if self.clocked_on.is_none() || self.next_state.is_none() => {
                bail!("{name}: an ff needs clocked_on and next_state")
            }
            Group::Latch if self.enable.is_none() || self.data_in.is_none() => {
                bail!("{name}: a latch needs enable and data_in")
            }
            Group::ClockGate
                if self.clock_gate.is_none()
                    || self.clocked_on.is_none()
                    || self.enable.is_none() =>
            {
                bail!("{name}: a clock gate needs clock_gate, clocked_on and enable")
            }
            _ => Ok(()),
        }
    }

    fn check_settings(&self) -> Result<()> {
        let name = &self.name;
        if !(positive(self.expect.intrinsic_ns) && positive(self.expect.drive_kohm)) {
            bail!("{name}: expect values must be positive");
        }
        if !positive(self.output_cap.ramp_ps) {
            bail!(
                "{name}: output_cap ramp_ps must be positive, not {}",
                self.output_cap.ramp_ps
            );
        }
        if self.state.iter().any(String::is_empty) || self.state[0] == self.state[1] {
            bail!("{name}: state needs two different names");
        }
        Ok(())
    }

    fn check_controls(&self) -> Result<()> {
        let name = &self.name;
        let controls = [
            ("clocked_on", &self.clocked_on),
            ("clear", &self.clear),
            ("preset", &self.preset),
            ("enable", &self.enable),
            ("data_in", &self.data_in),
            ("test_enable", &self.test_enable),
        ];
        for (field, expression) in controls {
            let Some(expression) = expression else {
                continue;
            };
            let pin = control(expression)
                .with_context(|| format!("{name}: {field}"))?
                .pin;
            if self.pin(&pin).map(|p| p.direction) != Some(Direction::Input) {
                bail!("{name}: {field} names {pin}, which is not an input");
            }
        }
        Ok(())
    }

    // Input capacitance side states
    fn check_pin_states(&self) -> Result<()> {
        let name = &self.name;
        for pin in &self.pin {
            if pin.direction == Direction::Input && pin.states.is_empty() {
                bail!(
                    "{name}: input {} has no side states for its capacitance",
                    pin.name
                );
            }
            for state in &pin.states {
                let levels =
                    parse_state(state).with_context(|| format!("{name}: pin {}", pin.name))?;
                for pin_name in levels.keys() {
                    if self.pin(pin_name).map(|p| p.direction) != Some(Direction::Input)
                        || pin_name == &pin.name
                    {
                        bail!("{name}: side state '{state}' of {} names {pin_name}, which is not another input", pin.name);
                    }
                }
            }
        }
        Ok(())
    }

    fn validate_family(&self, family: &Family) -> Result<()> {
        self.check_family_lists(family)?;
        self.check_timeline(family)?;
        self.check_family_sides(family)?;
        if let Some([slew, load]) = repeated(&family.between) {
            bail!("between [{slew}, {load}] is given twice");
        }
        Ok(())
    }

    fn check_family_lists(&self, family: &Family) -> Result<()> {
        if self.pin(&family.related_pin).map(|p| p.direction) != Some(Direction::Input) {
            bail!("related_pin {} is not an input", family.related_pin);
        }
        if family.outputs.is_empty() {
            bail!("measures no output");
        }
        if let Some(output) = repeated(&family.outputs) {
            bail!("measures {output} twice");
        }
        for output in &family.outputs {
            if self.pin(output).map(|p| p.direction) != Some(Direction::Output) {
                bail!("measures {output}, which is not an output");
            }
        }
        if family.between.is_empty() {
            bail!("empty between list");
        }
        if family.side.is_empty() {
            bail!("no side state; write side = [{{ state = \"\" }}] for none");
        }
        Ok(())
    }

    // Timeline against arc and group
    fn check_timeline(&self, family: &Family) -> Result<()> {
        let edge = matches!(
            family.timing_type,
            TimingType::RisingEdge | TimingType::FallingEdge
        );
        match family.timeline {
            Timeline::Flop | Timeline::LatchGate => {
                if !edge {
                    bail!(
                        "timeline {:?} needs timing_type rising_edge or falling_edge, not {}",
                        family.timeline,
                        family.timing_type
                    );
                }
                for output in &family.outputs {
                    let function = self.pin(output).and_then(|p| p.function.as_deref());
                    if function != Some(self.state[0].as_str())
                        && function != Some(self.state[1].as_str())
                    {
                        bail!(
                            "{output} must carry {} or {} on a {:?} timeline",
                            self.state[0],
                            self.state[1],
                            family.timeline
                        );
                    }
                }
            }
            Timeline::Combinational => {
                if family.timing_type != TimingType::Combinational {
                    bail!(
                        "timeline combinational needs timing_type combinational, not {}",
                        family.timing_type
                    );
                }
                if !matches!(
                    family.timing_sense,
                    TimingSense::PositiveUnate | TimingSense::NegativeUnate
                ) {
                    bail!(
                        "timeline combinational needs a unate timing_sense, not {}",
                        family.timing_sense
                    );
                }
            }
        }
        if family.timeline == Timeline::Flop && self.group != Group::Ff {
            bail!("timeline flop on a cell that is not an ff");
        }
        if family.timeline == Timeline::LatchGate
            && (self.group != Group::Latch || self.latch_enable()?.pin != family.related_pin)
        {
            bail!(
                "timeline latch_gate needs a latch whose enable is {}",
                family.related_pin
            );
        }
        Ok(())
    }

    fn check_family_sides(&self, family: &Family) -> Result<()> {
        let mut driven = vec![family.related_pin.clone()];
        if family.timeline == Timeline::Flop {
            driven.push(self.reset()?.pin);
        }
        for side in &family.side {
            match (family.timeline, &side.data) {
                (Timeline::Combinational, Some(data)) => {
                    bail!("side data {data}: a combinational timeline has no data pin")
                }
                (Timeline::Flop | Timeline::LatchGate, None) => {
                    bail!("side state '{}' names no data pin", side.state)
                }
                _ => {}
            }
            self.check_side(side, &driven)?;
        }

        // Compare side states as level sets, because the same levels in another order give the same deck.
        let mut sides = Vec::new();
        for side in &family.side {
            sides.push((parse_state(&side.state)?, side.data.as_deref()));
        }
        if let Some(position) = (0..sides.len()).find(|&i| sides[..i].contains(&sides[i])) {
            let side = &family.side[position];
            let data = side
                .data
                .as_deref()
                .map(|data| format!(" with data {data}"))
                .unwrap_or_default();
            bail!("side state '{}'{data} is given twice", side.state);
        }
        Ok(())
    }

    // Pins the output capacitance deck drives
    fn output_cap_pins(&self) -> Result<Vec<String>> {
        Ok(match self.group {
            Group::Ff => vec![
                control(self.clocked_on.as_deref().unwrap_or_default())?.pin,
                self.reset()?.pin,
            ],
            Group::Latch => vec![self.latch_enable()?.pin],
            Group::ClockGate => vec![control(self.clocked_on.as_deref().unwrap_or_default())?.pin],
        })
    }

    // Every input driven, data or held
    fn check_side(&self, side: &Side, driven: &[String]) -> Result<()> {
        let levels = parse_state(&side.state)?;
        let mut covered: Vec<&str> = driven.iter().map(String::as_str).collect();
        if let Some(data) = &side.data {
            if self.pin(data).map(|p| p.direction) != Some(Direction::Input)
                || covered.contains(&data.as_str())
            {
                bail!("side data {data} is not a free input");
            }
            covered.push(data);
        }
        for pin in levels.keys() {
            if self.pin(pin).map(|p| p.direction) != Some(Direction::Input)
                || covered.contains(&pin.as_str())
            {
                bail!(
                    "side state '{}' sets {pin}, which is not a free input",
                    side.state
                );
            }
            covered.push(pin);
        }
        for input in self.inputs() {
            if !covered.contains(&input.name.as_str()) {
                bail!(
                    "side state '{}' leaves input {} undriven",
                    side.state,
                    input.name
                );
            }
        }
        Ok(())
    }
}

fn repeated<T: PartialEq>(items: impl IntoIterator<Item = T>) -> Option<T> {
    let mut seen = Vec::new();
    for item in items {
        if seen.contains(&item) {
            return Some(item);
        }
        seen.push(item);
    }
    None
}

fn positive(value: f64) -> bool {
    value.is_finite() && value > 0.0
}

// Read each cell alone to find the failing one, because a TOML error gives the line but not the cell.
fn failing_cell(text: &str) -> Option<String> {
    let document: toml::Table = toml::from_str(text).ok()?;
    let cells = document.get("cell")?.as_array()?;
    let failing = cells
        .iter()
        .find(|cell| CellDef::deserialize((*cell).clone()).is_err())?;
    Some(
        failing
            .get("name")
            .and_then(toml::Value::as_str)
            .unwrap_or("without a name")
            .to_string(),
    )
}

pub fn parse_state(state: &str) -> Result<BTreeMap<String, bool>> {
    let mut levels = BTreeMap::new();
    for word in state.split_whitespace() {
        let Some((pin, level)) = word.split_once('=') else {
            bail!("side state word '{word}' is not PIN=0 or PIN=1");
        };
        let level = match level {
            "0" => false,
            "1" => true,
            _ => bail!("side state word '{word}' is not PIN=0 or PIN=1"),
        };
        if levels.insert(pin.to_string(), level).is_some() {
            bail!("side state '{state}' sets {pin} twice");
        }
    }
    Ok(levels)
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
[[cell]]
name = "sg13g2_dfrbp_1"
group = "ff"
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"
expect = { intrinsic_ns = 0.5, drive_kohm = 5.0 }
output_cap = { deck = "decks/ff_out_cap.sp", ramp_ps = 20, side = { data = "D" } }
pin = [
  { name = "CLK", direction = "input", clock = true, states = ["D=0 RESET_B=1"] },
  { name = "D", direction = "input", states = ["CLK=0 RESET_B=1"] },
  { name = "RESET_B", direction = "input", states = ["CLK=0 D=0"] },
  { name = "Q", direction = "output", function = "IQ" },
]
[[cell.family]]
name = "clk"
deck = "decks/ff_clk.sp"
timeline = "flop"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
outputs = ["Q"]
side = [{ data = "D" }]
between = [[0, 0]]
"#;

    fn parse(text: &str) -> Result<CellTable> {
        CellTable::parse(text)
    }

    #[test]
    fn good_table_parses() {
        let table = parse(GOOD).unwrap();
        assert_eq!(
            table.get("sg13g2_dfrbp_1").unwrap().family[0].outputs,
            ["Q"]
        );
        assert!(table.get("nocell").is_err());
    }

    #[test]
    fn missing_field_is_named() {
        let error = parse(&GOOD.replace("timeline = \"flop\"\n", "")).unwrap_err();
        assert!(format!("{error:#}").contains("timeline"), "{error:#}");
    }

    #[test]
    fn garbled_fields_fail() {
        assert!(parse(&GOOD.replace("drive_kohm = 5.0", "drive_kohm = \"five\"")).is_err());
        assert!(parse(&GOOD.replace("group = \"ff\"", "group = \"flop\"")).is_err());
        assert!(parse(&GOOD.replace("outputs = [\"Q\"]", "outputs = [\"Z\"]")).is_err());
        assert!(parse(&GOOD.replace("D=0 RESET_B=1", "D=x RESET_B=1")).is_err());
        assert!(parse(&GOOD.replace("D=0 RESET_B=1", "Q=0")).is_err());
        assert!(parse(&GOOD.replace("between = [[0, 0]]", "between = []")).is_err());
        assert!(
            parse(&GOOD.replace("name = \"CLK\"", "name = \"CLK\", colour = \"red\"")).is_err()
        );
    }

    fn named_error(text: &str, words: &[&str]) {
        let error = format!("{:#}", parse(text).unwrap_err());
        for word in words {
            assert!(error.contains(word), "{word} not named in: {error}");
        }
    }

    #[test]
    fn side_states_are_checked() {
        named_error(&GOOD.replace("side = [{ data = \"D\" }]\n", ""), &["side"]);
        named_error(
            &GOOD.replace("side = [{ data = \"D\" }]", "side = []"),
            &["clk", "no side state"],
        );
        named_error(
            &GOOD.replace(
                "side = [{ data = \"D\" }]",
                "side = [{ state = \"RESET_B=1\" }]",
            ),
            &["names no data pin"],
        );
        named_error(
            &GOOD.replace("side = [{ data = \"D\" }]", "side = [{ data = \"CLK\" }]"),
            &["CLK", "not a free input"],
        );
        named_error(
            &GOOD.replace(
                "side = [{ data = \"D\" }]",
                "side = [{ data = \"D\", state = \"RESET_B=1\" }]",
            ),
            &["RESET_B", "not a free input"],
        );
        named_error(
            &GOOD.replace("side = { data = \"D\" }", "side = { }"),
            &["output_cap", "leaves input D undriven"],
        );
        named_error(
            &GOOD.replace(
                "side = [{ data = \"D\" }]",
                "side = [{ data = \"D\", state = \"D=x\" }]",
            ),
            &["D=x"],
        );
    }

    #[test]
    fn timelines_must_fit_the_arc() {
        named_error(
            &GOOD.replace("timeline = \"flop\"", "timeline = \"combinational\""),
            &["timing_type combinational"],
        );
        named_error(
            &GOOD.replace("timeline = \"flop\"", "timeline = \"latch_gate\""),
            &["latch_gate"],
        );
        named_error(
            &GOOD.replace(
                "timing_type = \"rising_edge\"",
                "timing_type = \"combinational\"",
            ),
            &["rising_edge or falling_edge"],
        );
        named_error(&GOOD.replace("clear = \"!RESET_B\"\n", ""), &["clear"]);
        named_error(
            &GOOD.replace("timeline = \"flop\"", "timeline = \"pulse\""),
            &["timeline", "pulse"],
        );
    }

    #[test]
    fn liberty_word_typos_name_the_cell() {
        named_error(
            &GOOD.replace(
                "timing_type = \"rising_edge\"",
                "timing_type = \"rising_egde\"",
            ),
            &["cell sg13g2_dfrbp_1", "rising_egde"],
        );
        named_error(
            &GOOD.replace(
                "timing_sense = \"non_unate\"",
                "timing_sense = \"non_unite\"",
            ),
            &["cell sg13g2_dfrbp_1", "non_unite"],
        );
        named_error(
            &GOOD.replace(
                "timing_type = \"rising_edge\"",
                "timing_type = \"setup_rising\"",
            ),
            &["cell sg13g2_dfrbp_1", "setup_rising"],
        );
        named_error(
            &GOOD.replace("name = \"sg13g2_dfrbp_1\"\n", ""),
            &["cell without a name", "name"],
        );
    }

    #[test]
    fn typo_in_committed_table_names_its_cell() {
        let text = std::fs::read_to_string(
            Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml"),
        )
        .unwrap();
        for (field, word, typo, cell) in [
            (
                "timing_type",
                "falling_edge",
                "falling_egde",
                "sg13g2_dllrq_1",
            ),
            (
                "timing_sense",
                "positive_unate",
                "positive_unite",
                "sg13g2_dlhq_1",
            ),
        ] {
            let broken = text.replacen(
                &format!("{field} = \"{word}\""),
                &format!("{field} = \"{typo}\""),
                1,
            );
            assert_ne!(broken, text, "{field} = {word} is not in the table");
            let path = std::env::temp_dir()
                .join(format!("busarc-cells-{}-{typo}.toml", std::process::id()));
            std::fs::write(&path, broken).unwrap();
            let error = format!("{:#}", CellTable::load(&path).unwrap_err());
            let _ = std::fs::remove_file(&path);
            assert!(
                error.contains(&format!("cell {cell}:")) && error.contains(typo),
                "{error}"
            );
        }
    }

    #[test]
    fn deck_settings_must_be_positive() {
        for (setting, value) in [
            ("ramp_ps = 20", "ramp_ps"),
            ("intrinsic_ns = 0.5", "intrinsic_ns"),
            ("drive_kohm = 5.0", "drive_kohm"),
        ] {
            assert!(
                parse(&GOOD.replace(setting, &format!("{value} = 5e-324"))).is_ok(),
                "{value} at the smallest positive value"
            );
            for refused in ["0", "-0.0", "-5e-324", "-20", "nan", "inf"] {
                let error =
                    parse(&GOOD.replace(setting, &format!("{value} = {refused}"))).unwrap_err();
                assert!(
                    format!("{error:#}").contains("sg13g2_dfrbp_1"),
                    "{value} = {refused}: {error:#}"
                );
            }
        }
        named_error(
            &GOOD.replace("ramp_ps = 20", "ramp_ps = 0"),
            &["sg13g2_dfrbp_1", "ramp_ps"],
        );
    }

    #[test]
    fn pin_references_are_checked() {
        named_error(
            &GOOD.replace("clocked_on = \"CLK\"", "clocked_on = \"CLKX\""),
            &["sg13g2_dfrbp_1", "clocked_on", "CLKX"],
        );
        named_error(
            &GOOD.replace("clear = \"!RESET_B\"", "clear = \"!Q\""),
            &["clear", "Q", "not an input"],
        );
        named_error(
            &GOOD.replace("clear = \"!RESET_B\"", "clear = \"!(RESET_B*D)\""),
            &["clear", "single pin"],
        );
        named_error(
            &GOOD.replace(
                "clocked_on = \"CLK\"",
                "clocked_on = \"CLK\"\npreset = \"!SET_B\"",
            ),
            &["preset", "SET_B"],
        );
        named_error(
            &GOOD.replace("state = [\"IQ\", \"IQN\"]", "state = [\"IQ\", \"IQ\"]"),
            &["state"],
        );
        named_error(
            &GOOD.replace("state = [\"IQ\", \"IQN\"]", "state = [\"IQ\", \"\"]"),
            &["state"],
        );
    }

    #[test]
    fn zero_ramp_in_committed_table_names_cell_and_file() {
        let text = std::fs::read_to_string(
            Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml"),
        )
        .unwrap();
        let broken = text.replacen("ramp_ps = 20", "ramp_ps = 0", 1);
        assert_ne!(broken, text);
        let path =
            std::env::temp_dir().join(format!("busarc-cells-{}-ramp.toml", std::process::id()));
        std::fs::write(&path, broken).unwrap();
        let error = format!("{:#}", CellTable::load(&path).unwrap_err());
        let _ = std::fs::remove_file(&path);
        assert!(
            error.contains(&path.display().to_string())
                && error.contains("sg13g2_dfrbp_1")
                && error.contains("ramp_ps"),
            "{error}"
        );
    }

    #[test]
    fn unreadable_table_names_its_file() {
        let path =
            std::env::temp_dir().join(format!("busarc-cells-{}-garbled.toml", std::process::id()));
        for (text, word) in [
            (format!("{GOOD}[[cell]\n"), "TOML parse error"),
            (String::new(), "cell"),
            ("\u{0}\u{17}".to_string(), "TOML parse error"),
        ] {
            std::fs::write(&path, &text).unwrap();
            let error = format!("{:#}", CellTable::load(&path).unwrap_err());
            assert!(
                error.contains(&path.display().to_string()) && error.contains(word),
                "{error}"
            );
        }
        let _ = std::fs::remove_file(&path);
        let error = format!("{:#}", CellTable::load(&path).unwrap_err());
        assert!(error.contains(&path.display().to_string()), "{error}");
    }

    // REPEATS
    fn case(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/cells")
            .join(name)
    }

    fn load_text(tag: &str, text: &str) -> Result<CellTable> {
        let path =
            std::env::temp_dir().join(format!("busarc-cells-{}-{tag}.toml", std::process::id()));
        std::fs::write(&path, text).unwrap();
        let table = CellTable::load(&path);
        let _ = std::fs::remove_file(&path);
        table
    }

    #[test]
    fn repeats_name_the_table_and_the_cell() {
        for (file, words) in [
            (
                "repeated_cell.toml",
                &["cell sg13g2_dfrbp_1 is given twice"][..],
            ),
            (
                "repeated_family.toml",
                &["sg13g2_dfrbp_1: family clk is given twice"],
            ),
            (
                "repeated_pin.toml",
                &["sg13g2_dfrbp_1: pin D is given twice"],
            ),
            (
                "repeated_output.toml",
                &["sg13g2_dfrbp_1: family clk", "measures Q twice"],
            ),
        ] {
            let path = case(file);
            let error = format!("{:#}", CellTable::load(&path).unwrap_err());
            assert!(
                error.contains(&format!("cell table {}", path.display())),
                "{file}: {error}"
            );
            for word in words {
                assert!(error.contains(word), "{file}: {word} not in {error}");
            }
            assert!(!error.contains("decks/"), "{file}: {error}");
        }
    }

    #[test]
    fn nearest_tables_without_a_repeat_load() {
        let text = std::fs::read_to_string(case("repeated_cell.toml")).unwrap();
        let second = text.rfind("name = \"sg13g2_dfrbp_1\"").unwrap();
        let renamed = format!(
            "{}name = \"sg13g2_dfrbp_2\"{}",
            &text[..second],
            &text[second + "name = \"sg13g2_dfrbp_1\"".len()..]
        );
        assert_eq!(load_text("two-cells", &renamed).unwrap().cell.len(), 2);

        // family split, one output each
        let text = std::fs::read_to_string(case("repeated_family.toml")).unwrap();
        let second = text.rfind("[[cell.family]]").unwrap();
        let (first, last) = text.split_at(second);
        let split = format!(
            "{}{}",
            first.replace("outputs = [\"Q\", \"Q_N\"]", "outputs = [\"Q\"]"),
            last.replace("name = \"clk\"", "name = \"clk_n\"")
                .replace("outputs = [\"Q\", \"Q_N\"]", "outputs = [\"Q_N\"]")
        );
        assert_eq!(
            load_text("split-family", &split).unwrap().cell[0]
                .family
                .len(),
            2
        );

        // renamed but measuring the same arcs
        let renamed = format!(
            "{first}{}",
            last.replace("name = \"clk\"", "name = \"clk_n\"")
        );
        let error = format!("{:#}", load_text("renamed-family", &renamed).unwrap_err());
        assert!(
            error.contains("arc CLK->Q is measured by two families"),
            "{error}"
        );

        let text = std::fs::read_to_string(case("repeated_pin.toml")).unwrap();
        let once = text.replacen(
            "  { name = \"D\", direction = \"input\", states = [\"CLK=0 RESET_B=1\"] },\n",
            "",
            1,
        );
        assert!(load_text("one-pin", &once).is_ok());
        let text = std::fs::read_to_string(case("repeated_output.toml")).unwrap();
        assert!(load_text(
            "two-outputs",
            &text.replace("[\"Q\", \"Q_N\", \"Q\"]", "[\"Q\", \"Q_N\"]")
        )
        .is_ok());
    }

    #[test]
    fn repeated_side_state_or_between_point_is_refused() {
        let sides = |list: &str| GOOD.replace("side = [{ data = \"D\" }]", list);
        assert!(parse(&sides(
            "side = [{ data = \"D\" }, { data = \"D\", state = \"RESET_B=1\" }]"
        ))
        .is_err());
        named_error(
            &sides("side = [{ data = \"D\" }, { data = \"D\" }]"),
            &[
                "sg13g2_dfrbp_1: family clk",
                "side state '' with data D is given twice",
            ],
        );

        // same levels, either order
        let latch = r#"
[[cell]]
name = "sg13g2_dllrq_1"
group = "latch"
state = ["IQ", "IQN"]
enable = "!GATE_N"
data_in = "D"
clear = "!RESET_B"
expect = { intrinsic_ns = 0.6, drive_kohm = 5.0 }
output_cap = { deck = "decks/latch_out_cap.sp", ramp_ps = 20, side = { state = "RESET_B=1", data = "D" } }
pin = [
  { name = "D", direction = "input", states = ["GATE_N=1 RESET_B=1"] },
  { name = "GATE_N", direction = "input", clock = true, states = ["D=0 RESET_B=1"] },
  { name = "RESET_B", direction = "input", states = ["D=0 GATE_N=1"] },
  { name = "Q", direction = "output", function = "IQ" },
]
[[cell.family]]
name = "data"
deck = "decks/toggle.sp"
timeline = "combinational"
related_pin = "D"
timing_type = "combinational"
timing_sense = "positive_unate"
outputs = ["Q"]
side = [SIDES]
between = [[0, 0]]
"#;
        assert!(parse(&latch.replace("SIDES", "{ state = \"GATE_N=0 RESET_B=1\" }")).is_ok());
        for pair in [
            "{ state = \"GATE_N=0 RESET_B=1\" }, { state = \"RESET_B=1 GATE_N=0\" }",
            "{ state = \"RESET_B=1 GATE_N=0\" }, { state = \"GATE_N=0 RESET_B=1\" }",
        ] {
            named_error(
                &latch.replace("SIDES", pair),
                &["sg13g2_dllrq_1: family data", "is given twice"],
            );
        }

        let points = |list: &str| GOOD.replace("between = [[0, 0]]", list);
        assert!(parse(&points("between = [[0, 1], [1, 0]]")).is_ok());
        named_error(
            &points("between = [[0, 1], [1, 0], [0, 1]]"),
            &[
                "sg13g2_dfrbp_1: family clk",
                "between [0, 1] is given twice",
            ],
        );
    }

    // PORTS
    fn ports(list: &str) -> Vec<String> {
        list.split_whitespace().map(String::from).collect()
    }

    #[test]
    fn ports_in_any_order_pass() {
        let table = parse(GOOD).unwrap();
        let cell = table.get("sg13g2_dfrbp_1").unwrap();
        cell.check_ports(&ports("Q CLK D RESET_B VDD VSS")).unwrap();
        cell.check_ports(&ports("VSS VDD RESET_B D CLK Q")).unwrap();
    }

    #[test]
    fn extra_missing_or_repeated_port_is_named() {
        let table = parse(GOOD).unwrap();
        let cell = table.get("sg13g2_dfrbp_1").unwrap();
        for (list, words) in [
            (
                "Q CLK D RESET_B SCAN VDD VSS",
                &["port SCAN is not a pin of the cell"][..],
            ),
            ("Q CLK D VDD VSS", &["port RESET_B is missing"]),
            ("Q CLK D RESET_B VDD", &["port VSS is missing"]),
            ("Q CLK D RESET_B D VDD VSS", &["port D is given twice"]),
            (
                "Q CLK D reset_b VDD VSS",
                &["port reset_b is not a pin", "port RESET_B is missing"],
            ),
            (
                "Q CLK D SCAN VDD VSS",
                &["port SCAN is not a pin", "port RESET_B is missing"],
            ),
            ("", &["port Q is missing", "port VSS is missing"]),
        ] {
            let error = cell.check_ports(&ports(list)).unwrap_err().to_string();
            for word in words {
                assert!(error.contains(word), "{list}: {word} not in {error}");
            }
        }
    }

    #[test]
    fn control_pins() {
        assert_eq!(
            control("!RESET_B").unwrap(),
            Control {
                pin: "RESET_B".into(),
                active_high: false
            }
        );
        assert_eq!(
            control("GATE").unwrap(),
            Control {
                pin: "GATE".into(),
                active_high: true
            }
        );
        assert!(control("!(A*B)").is_err());
        assert!(control("").is_err());
    }

    #[test]
    fn committed_table_loads() {
        let table = CellTable::load(
            &std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml"),
        )
        .unwrap();
        assert_eq!(table.cell.len(), 7);
        let latch = table.get("sg13g2_dllrq_1").unwrap();
        assert_eq!(
            latch.latch_enable().unwrap(),
            Control {
                pin: "GATE_N".into(),
                active_high: false
            }
        );
        assert!(table.get("sg13g2_dfrbp_1").unwrap().inverted("Q_N"));
        assert!(!table.get("sg13g2_dfrbp_1").unwrap().inverted("Q"));
    }

    #[test]
    fn anchors_on_seven_by_seven() {
        let found: Vec<(usize, f64)> = anchor_points(7, 7)
            .iter()
            .map(|p| (p.slew, p.load))
            .collect();
        assert_eq!(
            found,
            [
                (0, 0.0),
                (0, 6.0),
                (6, 0.0),
                (6, 6.0),
                (3, 3.0),
                (3, 0.0),
                (0, 1.0),
                (6, 1.0),
                (3, 0.25)
            ]
        );
        let extra: Vec<(usize, f64)> = slew_dominated_points(7)
            .iter()
            .map(|p| (p.slew, p.load))
            .collect();
        assert_eq!(
            extra,
            [
                (1, 0.0),
                (2, 0.0),
                (4, 0.0),
                (5, 0.0),
                (2, 0.25),
                (4, 0.25),
                (5, 0.25),
                (6, 0.25)
            ]
        );
    }

    #[test]
    fn clean_cp_ratios_read_and_refuse() {
        let good = "# generated\ncell,arc,edge,ratio\na,CLK->Q,rise,0.75\na,CLK->Q,fall,0.88\n";
        let reference = CpReference::parse(good, "cp.csv").unwrap();
        assert_eq!(reference.get("a", "CLK->Q", "rise"), Some(0.75));
        assert_eq!(reference.get("a", "CLK->Q", "fall"), Some(0.88));
        assert_eq!(reference.get("a", "CLK->Q_N", "rise"), None);
        for (text, word) in [
            ("", "cp.csv: no header"),
            ("cell,arc,ratio\n", "cp.csv:1: not the header"),
            ("# x\ncell,arc,ratio\n", "cp.csv:2: not the header"),
            (
                "cell,arc,edge,ratio\na,CLK->Q,rise\n",
                "cp.csv:2: garbled row",
            ),
            (
                "cell,arc,edge,ratio\na,CLK->Q,rise,x\n",
                "cp.csv:2: garbled row",
            ),
            (
                "cell,arc,edge,ratio\na,CLK->Q,rise,-1\n",
                "cp.csv:2: garbled row",
            ),
            (
                "cell,arc,edge,ratio\na,CLK->Q,rise,1\na,CLK->Q,rise,1\n",
                "cp.csv:3: 'a,CLK->Q,rise,1' repeats",
            ),
        ] {
            let error = CpReference::parse(text, "cp.csv").unwrap_err().to_string();
            assert!(error.contains(word), "{text:?}: {error}");
        }
        let missing = CpReference::load(Path::new("/nonexistent/table_cp_tt.csv")).unwrap();
        assert!(missing.ratios.is_empty());
        assert_eq!(
            CpReference::path_for(Path::new("cells/sg13g2.toml")),
            Path::new("cells/sg13g2_cp_tt.csv")
        );
    }

    #[test]
    fn quarter_load_lies_in_the_first_interval() {
        let (slews, loads) = ([18.6e-12, 2507.4e-12], [1e-15, 23.4e-15, 300e-15]);
        let (s, c) = point(1, QUARTER).at(&slews, &loads);
        assert_eq!(s, 2507.4e-12);
        assert!((c - 6.6e-15).abs() < 1e-27, "{c:e}");
        assert_eq!(point(0, 2.0).at(&slews, &loads), (18.6e-12, 300e-15));
        let wide = [1e-15, 46.8e-15];
        assert!((point(0, QUARTER).at(&slews, &wide).1 - 12.45e-15).abs() < 1e-27);
    }
}
