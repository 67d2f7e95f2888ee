use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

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

// Coarse guesses that size a deck's timeline; a measured crossing outside the window fails the run.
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
    pub timing_type: String,
    pub timing_sense: String,
    pub outputs: Vec<String>,
    pub between: Vec<[usize; 2]>, // (slew interval, load interval) midpoints
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Timeline {
    Flop,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputCap {
    pub deck: String,
    pub ramp_ps: f64,
}

// ANCHORS
// Eight fixed (slew index, load index) points: the four corners, the middle,
// the middle slew at the smallest load, and the second load at both slew ends.
pub fn anchor_points(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    let (last_slew, last_load) = (slews - 1, loads - 1);
    let (mid_slew, mid_load) = (slews / 2, loads / 2);
    vec![
        (0, 0),
        (0, last_load),
        (last_slew, 0),
        (last_slew, last_load),
        (mid_slew, mid_load),
        (mid_slew, 0),
        (0, 1),
        (last_slew, 1),
    ]
}

impl CellTable {
    pub fn load(path: &Path) -> Result<CellTable> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let table: CellTable = toml::from_str(&text).with_context(|| format!("cell table {}", path.display()))?;
        for cell in &table.cell {
            cell.validate().with_context(|| format!("cell table {}", path.display()))?;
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
        self.pin.iter().filter(|pin| pin.direction == Direction::Input)
    }

    pub fn validate(&self) -> Result<()> {
        let name = &self.name;
        if self.pin.is_empty() || self.family.is_empty() {
            bail!("{name}: needs at least one pin and one family");
        }
        match self.group {
            Group::Ff if self.clocked_on.is_none() || self.next_state.is_none() => {
                bail!("{name}: an ff needs clocked_on and next_state")
            }
            Group::Latch | Group::ClockGate if self.enable.is_none() => bail!("{name}: a latch needs enable"),
            _ => {}
        }
        if !(self.expect.intrinsic_ns > 0.0 && self.expect.drive_kohm > 0.0) {
            bail!("{name}: expect values must be positive");
        }
        for pin in &self.pin {
            if pin.direction == Direction::Input && pin.states.is_empty() {
                bail!("{name}: input {} has no side states for its capacitance", pin.name);
            }
            for state in &pin.states {
                let levels = parse_state(state).with_context(|| format!("{name}: pin {}", pin.name))?;
                for pin_name in levels.keys() {
                    if self.pin(pin_name).map(|p| p.direction) != Some(Direction::Input) || pin_name == &pin.name {
                        bail!("{name}: side state '{state}' of {} names {pin_name}, which is not another input", pin.name);
                    }
                }
            }
        }
        for family in &self.family {
            if self.pin(&family.related_pin).map(|p| p.direction) != Some(Direction::Input) {
                bail!("{name}: family {} has related_pin {} that is not an input", family.name, family.related_pin);
            }
            for output in &family.outputs {
                if self.pin(output).map(|p| p.direction) != Some(Direction::Output) {
                    bail!("{name}: family {} measures {output}, which is not an output", family.name);
                }
            }
            if family.between.is_empty() {
                bail!("{name}: family {} has an empty between list", family.name);
            }
        }
        Ok(())
    }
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
output_cap = { deck = "decks/ff_out_cap.sp", ramp_ps = 20 }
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
between = [[0, 0]]
"#;

    fn parse(text: &str) -> Result<CellTable> {
        let table: CellTable = toml::from_str(text)?;
        for cell in &table.cell {
            cell.validate()?;
        }
        Ok(table)
    }

    #[test]
    fn good_table_parses() {
        let table = parse(GOOD).unwrap();
        assert_eq!(table.get("sg13g2_dfrbp_1").unwrap().family[0].outputs, ["Q"]);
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
        assert!(parse(&GOOD.replace("name = \"CLK\"", "name = \"CLK\", colour = \"red\"")).is_err());
    }

    #[test]
    fn anchors_on_seven_by_seven() {
        let points = anchor_points(7, 7);
        assert_eq!(points, [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3), (3, 0), (0, 1), (6, 1)]);
    }
}
