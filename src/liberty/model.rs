use serde::{Deserialize, Serialize};

use super::header::Header;
use crate::table::Table;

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
    pub capacitance: Option<(f64, f64, f64)>, // mean, rise, fall
    pub rise_capacitance_range: Option<(f64, f64)>,
    pub fall_capacitance_range: Option<(f64, f64)>,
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
    pub(super) fn tables(&self) -> impl Iterator<Item = (&'static str, &Table)> + '_ {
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
    pub(super) fn state(&self) -> (&str, &str) {
        match self {
            Sequential::Ff { state, .. } | Sequential::Latch { state, .. } => (&state.0, &state.1),
            Sequential::ClockGate { .. } => CLOCK_GATE_STATE,
        }
    }
}
