use crate::cell::{CellDef, Expect, Family, Group, Side, Timeline, TimingSense, TimingType};
use crate::kit::output_stage::StageGate;
use crate::kit::{Corner, Netlist};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const STEP_MAX: f64 = 20e-12;
pub const STOP_READ: f64 = 1e-12; // outputs are read this long before the stop
const MARGIN: f64 = 0.2e-9;
const SETUP: f64 = 0.5e-9;
const DATA_RAMP: f64 = 50e-12;
const RESET_RAMP: f64 = 100e-12;

// Output settles to within 1% of its rail about 3 transitions after its 50% point.
const SETTLE_TRANSITIONS: f64 = 3.0;

#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub delay: f64,
    pub transition: f64,
}

pub fn expected(expect: &Expect, ramp: f64, load: f64) -> Window {
    let resistance = expect.drive_kohm * 1e3;
    Window {
        delay: expect.intrinsic_ns * 1e-9 + 0.5 * ramp + std::f64::consts::LN_2 * resistance * load,
        transition: 50e-12 + 4f64.ln() * resistance * load,
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct FlopTimes {
    pub reset: f64,
    pub edge1: f64,
    pub edge2: f64,
    pub data: f64,
    pub edge3: f64,
    pub ramp: f64,
    pub stop: f64,
}

// TIMELINES

// Clear, capture one, capture zero
pub fn flop_times(ramp: f64, window: &Window) -> FlopTimes {
    let reset = MARGIN;
    let edge1 = reset + RESET_RAMP + 4.0 * MARGIN;
    let (edge2, data, edge3, stop) = second_capture(ramp, window, edge1);
    FlopTimes {
        reset,
        edge1,
        edge2,
        data,
        edge3,
        ramp,
        stop,
    }
}

// Times after the first capture
fn second_capture(ramp: f64, window: &Window, edge1: f64) -> (f64, f64, f64, f64) {
    let settle = window.delay + SETTLE_TRANSITIONS * window.transition;
    let edge2 = (edge1 + ramp).max(edge1 + 0.5 * ramp + settle) + MARGIN;
    let data = edge2 + ramp + MARGIN;
    let edge3 = data + DATA_RAMP + SETUP;
    let stop = edge3 + ramp.max(0.5 * ramp + settle) + MARGIN;
    (edge2, data, edge3, stop)
}

#[derive(Clone, Debug, PartialEq)]
pub struct LatchTimes {
    pub close: f64,
    pub data_up: f64,
    pub edge1: f64,
    pub edge2: f64,
    pub data: f64,
    pub edge3: f64,
    pub ramp: f64,
    pub stop: f64,
}

// Close, raise data, open twice
pub fn latch_times(ramp: f64, window: &Window) -> LatchTimes {
    let close = 2.0 * MARGIN;
    let data_up = close + RESET_RAMP + MARGIN;
    let edge1 = data_up + DATA_RAMP + SETUP;
    let (edge2, data, edge3, stop) = second_capture(ramp, window, edge1);
    LatchTimes {
        close,
        data_up,
        edge1,
        edge2,
        data,
        edge3,
        ramp,
        stop,
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct ToggleTimes {
    pub edge1: f64,
    pub edge2: f64,
    pub ramp: f64,
    pub stop: f64,
}

// Related pin up, then down
pub fn toggle_times(ramp: f64, window: &Window) -> ToggleTimes {
    let settle = window.delay + SETTLE_TRANSITIONS * window.transition;
    let edge1 = 4.0 * MARGIN;
    let edge2 = (edge1 + ramp).max(edge1 + 0.5 * ramp + settle) + MARGIN;
    let stop = edge2 + ramp.max(0.5 * ramp + settle) + MARGIN;
    ToggleTimes {
        edge1,
        edge2,
        ramp,
        stop,
    }
}

// THRESHOLDS

// Percent of VDD
#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub input_pct: f64,
    pub output_pct: f64,
    pub lower_pct: f64,
    pub upper_pct: f64,
}

impl Thresholds {
    pub fn new(
        input_pct: f64,
        output_pct: f64,
        lower_pct: f64,
        upper_pct: f64,
    ) -> Result<Thresholds> {
        for (name, value) in [
            ("input_threshold_pct", input_pct),
            ("output_threshold_pct", output_pct),
            ("slew_lower_threshold_pct", lower_pct),
            ("slew_upper_threshold_pct", upper_pct),
        ] {
            if !(value > 0.0 && value < 100.0) {
                bail!("{name} {value} lies outside 0 to 100 percent");
            }
        }
        if !(lower_pct < upper_pct) {
            bail!("slew_lower_threshold_pct {lower_pct} is not below slew_upper_threshold_pct {upper_pct}");
        }
        Ok(Thresholds {
            input_pct,
            output_pct,
            lower_pct,
            upper_pct,
        })
    }

    // Exactly 0.6 for 20/80
    pub fn slew_share(&self) -> f64 {
        (self.upper_pct - self.lower_pct) / 100.0
    }

    // Full swing of a linear ramp
    pub fn ramp(&self, slew: f64) -> f64 {
        slew / self.slew_share()
    }
}

pub struct Setting<'a> {
    pub corner: &'a Corner,
    pub netlist: &'a Netlist,
    pub models: &'a str,
    pub ngspice: &'a str,
    pub thresholds: &'a Thresholds,
}

pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut rest = template;
    while let Some(start) = rest.find('{') {
        out.push_str(&rest[..start]);
        let Some(length) = rest[start..].find('}') else {
            bail!("unclosed placeholder in deck template")
        };
        let key = &rest[start + 1..start + length];
        match values.get(key) {
            Some(value) => out.push_str(value),
            None => bail!("deck template placeholder {{{key}}} has no value"),
        }
        rest = &rest[start + length + 1..];
    }
    out.push_str(rest);
    Ok(out)
}

pub fn seconds(value: f64) -> String {
    format!("{:.6}n", value * 1e9)
}

fn common<'a>(setting: &Setting<'a>) -> BTreeMap<&'static str, String> {
    let vdd = setting.corner.vdd;
    let thresholds = setting.thresholds;
    let volts = |percent: f64| format!("{:.6}", vdd * (percent / 100.0));
    BTreeMap::from([
        ("cell", setting.netlist.cell.clone()),
        ("models", setting.models.to_string()),
        ("ngspice", setting.ngspice.to_string()),
        ("section", setting.corner.section()),
        ("temp", format!("{}", setting.corner.temp)),
        ("vdd", format!("{vdd}")),
        ("netlist", setting.netlist.text.clone()),
        ("v_in", volts(thresholds.input_pct)),
        ("v_out", volts(thresholds.output_pct)),
        ("v_low", volts(thresholds.lower_pct)),
        ("v_high", volts(thresholds.upper_pct)),
    ])
}

// Ports outside `connected` float
pub fn instance(netlist: &Netlist, connected: &[String], tag: &str) -> String {
    let nodes: Vec<String> = netlist
        .ports
        .iter()
        .map(|port| {
            if connected.contains(port) || port == "VDD" || port == "VSS" {
                port.clone()
            } else {
                format!("open_{tag}_{}", port.to_ascii_lowercase())
            }
        })
        .collect();
    format!("x{tag} {} {}", nodes.join(" "), netlist.cell)
}

// Place one instance per measured output, so that each output carries the load
// while its sibling stays open as in a single-output table.
pub fn instances(
    netlist: &Netlist,
    outputs: &[String],
    inputs: &[String],
    load: f64,
) -> Result<String> {
    output_instances(netlist, outputs, inputs, &Load::Lumped(load))
}

// A distributed line of pi sections from the cell's output to a far node
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub resistance: f64,
    pub capacitance: f64,
    pub sections: usize,
    pub far: f64, // load at the far end
}

#[derive(Clone, Debug, PartialEq)]
pub enum Load {
    Lumped(f64),
    Line(Line),
}

impl Load {
    // Lumped load whose expected delay and transition cover the line's own
    pub fn total(&self) -> f64 {
        match self {
            Load::Lumped(load) => *load,
            Load::Line(line) => line.capacitance + line.far,
        }
    }

    pub fn planned(&self, drive_ohm: f64) -> f64 {
        match self {
            Load::Lumped(load) => *load,
            Load::Line(line) => (line.capacitance + line.far) * (1.0 + line.resistance / drive_ohm),
        }
    }
}

pub fn near_node(output: &str) -> String {
    format!("{}_near", output.to_ascii_lowercase())
}

pub fn output_instances(
    netlist: &Netlist,
    outputs: &[String],
    inputs: &[String],
    load: &Load,
) -> Result<String> {
    let mut lines = Vec::new();
    for output in outputs {
        if !netlist.ports.contains(output) {
            bail!("{} has no port {output}", netlist.cell);
        }
        let tag = output.to_ascii_lowercase();
        let mut connected = inputs.to_vec();
        connected.push(output.clone());
        let placed = instance(netlist, &connected, &tag);
        match load {
            Load::Lumped(load) => {
                lines.push(placed);
                lines.push(format!("cload_{tag} {output} 0 {:.6}f", load * 1e15));
            }
            Load::Line(line) => {
                // the measured node is the far end
                let near = near_node(output);
                let renamed: Vec<&str> = placed
                    .split(' ')
                    .map(|node| if node == output { near.as_str() } else { node })
                    .collect();
                lines.push(renamed.join(" "));
                lines.push(ladder(&tag, &near, output, line)?);
            }
        }
    }
    Ok(lines.join("\n"))
}

// Pi sections: half a section's capacitance at each end, a whole one inside
pub fn ladder(tag: &str, near: &str, far: &str, line: &Line) -> Result<String> {
    let Line {
        resistance,
        capacitance,
        sections,
        far: load,
    } = *line;
    if sections == 0 {
        bail!("a line on {far} needs at least one section");
    }
    let finite = resistance.is_finite() && capacitance.is_finite() && load.is_finite();
    if !(finite && resistance > 0.0 && capacitance > 0.0 && load >= 0.0) {
        bail!("line on {far} has resistance {resistance}, capacitance {capacitance} and far load {load}; the first two must be above zero and the load finite and not negative");
    }
    let node = |k: usize| match k {
        0 => near.to_string(),
        k if k == sections => far.to_string(),
        k => format!("line_{tag}_{k}"),
    };
    let segment_r = resistance / sections as f64;
    let segment_c = capacitance / sections as f64;
    let mut lines = vec![format!(
        "* line on {far}: {sections} sections, {resistance:.6e} ohm, {capacitance:.6e} F, far load {load:.6e} F"
    )];
    for k in 1..=sections {
        lines.push(format!(
            "rline_{tag}_{k} {} {} {segment_r:.6e}",
            node(k - 1),
            node(k)
        ));
    }
    for k in 0..=sections {
        let share = if k == 0 || k == sections { 0.5 } else { 1.0 };
        lines.push(format!(
            "cline_{tag}_{k} {} 0 {:.6e}",
            node(k),
            share * segment_c
        ));
    }
    lines.push(format!("cload_{tag} {far} 0 {:.6}f", load * 1e15));
    Ok(lines.join("\n"))
}

// MEASURES
#[derive(Clone, Debug, PartialEq)]
pub struct MeasuredEdge {
    pub number: usize,
    pub time: f64, // input ramp start
    pub input: String,
    pub input_rises: bool,
    pub level: bool, // final state, or the input when combinational
}

pub fn output_tag(output: &str) -> String {
    output.to_ascii_lowercase().replace('_', "")
}

pub fn edge_name(rises: bool) -> &'static str {
    if rises {
        "rise"
    } else {
        "fall"
    }
}

// other rail before each edge
pub fn rail_measure(output: &str, edge: &MeasuredEdge, rises: bool) -> String {
    format!(
        "{}_{}_{}",
        if rises { "low" } else { "high" },
        output_tag(output),
        edge.number
    )
}

pub fn output_rises(cell: &CellDef, family: &Family, output: &str, edge: &MeasuredEdge) -> bool {
    match family.timeline {
        Timeline::Combinational => {
            edge.level != (family.timing_sense == TimingSense::NegativeUnate)
        }
        _ => edge.level != cell.inverted(output),
    }
}

// Deck timeline
pub struct Plan {
    pub times: Vec<(&'static str, &'static str, f64, f64)>, // name, end name, start, length
    pub edges: Vec<MeasuredEdge>,
    pub stop: f64,
}

pub fn plan(cell: &CellDef, family: &Family, ramp: f64, load: f64) -> Plan {
    let window = expected(&cell.expect, ramp, load);
    let active_rises = family.timing_type != TimingType::FallingEdge;
    let related = family.related_pin.clone();
    let edge = |number, time, input_rises, level| MeasuredEdge {
        number,
        time,
        input: related.clone(),
        input_rises,
        level,
    };
    match family.timeline {
        Timeline::Flop => {
            let t = flop_times(ramp, &window);
            Plan {
                times: vec![
                    ("t_reset", "t_reset_end", t.reset, RESET_RAMP),
                    ("t_edge1", "t_edge1_end", t.edge1, ramp),
                    ("t_edge2", "t_edge2_end", t.edge2, ramp),
                    ("t_data", "t_data_end", t.data, DATA_RAMP),
                    ("t_edge3", "t_edge3_end", t.edge3, ramp),
                ],
                edges: vec![
                    edge(1, t.edge1, active_rises, true),
                    edge(3, t.edge3, active_rises, false),
                ],
                stop: t.stop,
            }
        }
        Timeline::LatchGate => {
            let t = latch_times(ramp, &window);
            Plan {
                times: vec![
                    ("t_close", "t_close_end", t.close, RESET_RAMP),
                    ("t_data_up", "t_data_up_end", t.data_up, DATA_RAMP),
                    ("t_edge1", "t_edge1_end", t.edge1, ramp),
                    ("t_edge2", "t_edge2_end", t.edge2, ramp),
                    ("t_data", "t_data_end", t.data, DATA_RAMP),
                    ("t_edge3", "t_edge3_end", t.edge3, ramp),
                ],
                edges: vec![
                    edge(1, t.edge1, active_rises, true),
                    edge(3, t.edge3, active_rises, false),
                ],
                stop: t.stop,
            }
        }
        Timeline::Combinational => {
            let t = toggle_times(ramp, &window);
            Plan {
                times: vec![
                    ("t_edge1", "t_edge1_end", t.edge1, ramp),
                    ("t_edge2", "t_edge2_end", t.edge2, ramp),
                ],
                edges: vec![edge(1, t.edge1, true, true), edge(2, t.edge2, false, false)],
                stop: t.stop,
            }
        }
    }
}

pub fn measure_lines(cell: &CellDef, family: &Family, edges: &[MeasuredEdge]) -> String {
    // rail and timing measures per edge
    let mut rails = vec!["* rails before each measured edge".to_string()];
    let mut timing = Vec::new();
    for edge in edges {
        timing.push(format!(
            "* {} {} at {}",
            edge.input,
            edge_name(edge.input_rises),
            seconds(edge.time)
        ));
        for output in &family.outputs {
            let rises = output_rises(cell, family, output, edge);
            let name = edge_name(rises);
            let td = seconds(edge.time);
            rails.push(format!(
                "meas tran {} find v({output}) at={td}",
                rail_measure(output, edge, rises)
            ));
            timing.extend(timing_pair(
                edge,
                output,
                rises,
                &delay_measure(output, name),
                &slew_measure(output, name),
            ));
        }
    }
    rails.push(String::new());
    rails.extend(timing);

    // outputs at the stop
    if let Some(last) = edges.last() {
        rails.push(String::new());
        rails.push("* outputs at the stop time".to_string());
        for (output, name, _) in stop_levels(cell, family, last) {
            rails.push(format!(
                "meas tran {name} find v({output}) at={{t_stop_read}}"
            ));
        }
    }
    rails.join("\n")
}

fn timing_pair(
    edge: &MeasuredEdge,
    node: &str,
    rises: bool,
    delay: &str,
    slew: &str,
) -> [String; 2] {
    let trig_edge = edge_name(edge.input_rises);
    let name = edge_name(rises);
    let td = seconds(edge.time);
    let (from, to) = if rises {
        ("{v_low}", "{v_high}")
    } else {
        ("{v_high}", "{v_low}")
    };
    [
        format!(
            "meas tran {delay} trig v({}) val={{v_in}} {trig_edge}=1 td={td} targ v({node}) val={{v_out}} {name}=1 td={td}",
            edge.input
        ),
        format!(
            "meas tran {slew} trig v({node}) val={from} {name}=1 td={td} targ v({node}) val={to} {name}=1 td={td}"
        ),
    ]
}

// Delay and transition at the driving end of each line
pub fn near_measure_lines(cell: &CellDef, family: &Family, edges: &[MeasuredEdge]) -> String {
    let mut lines = vec!["* driving ends of the lines".to_string()];
    for edge in edges {
        for output in &family.outputs {
            let rises = output_rises(cell, family, output, edge);
            let name = edge_name(rises);
            lines.extend(timing_pair(
                edge,
                &near_node(output),
                rises,
                &near_measure(&delay_measure(output, name)),
                &near_measure(&slew_measure(output, name)),
            ));
        }
    }
    lines.join("\n")
}

pub fn near_measure(measure: &str) -> String {
    format!("near_{measure}")
}

// Read the stop measures STOP_READ early, because ngspice can end a hair short of
// the tran stop time (by 1e-23 s at some loads) and refuses an at= past its last point.
pub fn stop_measure(output: &str, high: bool) -> String {
    format!(
        "{}_{}_stop",
        if high { "high" } else { "low" },
        output_tag(output)
    )
}

fn stop_levels<'a>(
    cell: &CellDef,
    family: &'a Family,
    last: &MeasuredEdge,
) -> Vec<(&'a String, String, bool)> {
    let mut levels = Vec::new();
    for output in &family.outputs {
        let high = output_rises(cell, family, output, last);
        levels.push((output, stop_measure(output, high), high));
    }
    levels
}

// Stop measures, true for VDD
pub fn stop_measures(cell: &CellDef, family: &Family) -> Vec<(String, bool)> {
    let plan = plan(cell, family, 1e-10, 1e-15);
    let Some(last) = plan.edges.last() else {
        return Vec::new();
    };
    stop_levels(cell, family, last)
        .into_iter()
        .map(|(_, name, high)| (name, high))
        .collect()
}

pub fn delay_measure(output: &str, edge: &str) -> String {
    format!("delay_{}_{edge}", output_tag(output))
}

pub fn slew_measure(output: &str, edge: &str) -> String {
    format!("slew_{}_{edge}", output_tag(output))
}

// Rail measures of a family
pub fn rail_measures(cell: &CellDef, family: &Family) -> Vec<String> {
    let mut rails = Vec::new();
    for edge in &plan(cell, family, 1e-10, 1e-15).edges {
        for output in &family.outputs {
            rails.push(rail_measure(
                output,
                edge,
                output_rises(cell, family, output, edge),
            ));
        }
    }
    rails
}

// Every timing measure of a family
pub fn timing_measures(cell: &CellDef, family: &Family) -> Vec<String> {
    let mut names = rail_measures(cell, family);
    for output in &family.outputs {
        for rises in [true, false] {
            names.push(delay_measure(output, edge_name(rises)));
            names.push(slew_measure(output, edge_name(rises)));
        }
    }
    names.extend(
        stop_measures(cell, family)
            .into_iter()
            .map(|(name, _)| name),
    );
    names
}

pub fn side_sources(state: &str, vdd: f64) -> Result<String> {
    let levels = crate::cell::parse_state(state)?;
    Ok(levels
        .iter()
        .map(|(pin, level)| {
            format!(
                "v{} {pin} 0 {}",
                pin.to_ascii_lowercase(),
                if *level { vdd } else { 0.0 }
            )
        })
        .collect::<Vec<_>>()
        .join("\n"))
}

fn levels(vdd: f64, active_high: bool) -> (String, String) {
    let (on, off) = if active_high { (vdd, 0.0) } else { (0.0, vdd) };
    (format!("{on}"), format!("{off}"))
}

pub fn timing_deck(
    template: &str,
    cell: &CellDef,
    family_index: usize,
    side: &Side,
    setting: &Setting,
    slew: f64,
    load: f64,
) -> Result<String> {
    output_deck(
        template,
        cell,
        family_index,
        side,
        setting,
        slew,
        &Load::Lumped(load),
    )
}

pub fn output_deck(
    template: &str,
    cell: &CellDef,
    family_index: usize,
    side: &Side,
    setting: &Setting,
    slew: f64,
    load: &Load,
) -> Result<String> {
    let family = &cell.family[family_index];
    let context = || format!("{} family {}", cell.name, family.name);
    let vdd = setting.corner.vdd;
    let planned = load.planned(cell.expect.drive_kohm * 1e3);
    let plan = plan(cell, family, setting.thresholds.ramp(slew), planned);

    // instances and table point
    let mut values = common(setting);
    let inputs: Vec<String> = cell.inputs().map(|pin| pin.name.clone()).collect();
    values.insert(
        "instances",
        output_instances(setting.netlist, &family.outputs, &inputs, load)?,
    );
    values.insert("slew_ns", format!("{:.6}", slew * 1e9));
    values.insert("load_pf", format!("{:.6}", load.total() * 1e12));
    values.insert("related", family.related_pin.clone());
    values.insert(
        "state",
        if side.state.is_empty() {
            "none".into()
        } else {
            side.state.clone()
        },
    );

    // side and control levels
    values.insert("side_sources", side_sources(&side.state, vdd)?);
    if let Some(data) = &side.data {
        values.insert("data", data.clone());
    }
    let (active, idle) = levels(vdd, family.timing_type != TimingType::FallingEdge);
    values.insert("active", active);
    values.insert("idle", idle);
    if family.timeline == Timeline::Flop {
        let reset = cell.reset()?;
        let (on, off) = levels(vdd, reset.active_high);
        values.insert("reset", reset.pin);
        values.insert("reset_on", on);
        values.insert("reset_off", off);
    }

    // timeline and measures
    for &(name, end, start, length) in &plan.times {
        values.insert(name, seconds(start));
        values.insert(end, seconds(start + length));
    }
    values.insert("tstep", seconds(1e-12));
    values.insert("tstop", seconds(plan.stop));
    values.insert("t_stop_read", seconds(plan.stop - STOP_READ));
    values.insert("tmax", seconds(STEP_MAX));
    let mut measures = measure_lines(cell, family, &plan.edges);
    if let Load::Line(_) = load {
        measures.push_str("\n\n");
        measures.push_str(&near_measure_lines(cell, family, &plan.edges));
    }
    let measures = render(&measures, &values)?;
    values.insert("measures", measures);
    render(template, &values).with_context(context)
}

// CHARGE OVER SWING
pub const PIN_RAMP: f64 = 100e-12;
pub const PIN_CAP_TEMPLATE: &str = "decks/pin_cap.sp";
pub const CHARGE_RISE: &str = "charge_rise";
pub const CHARGE_FALL: &str = "charge_fall";
pub const CHARGE_RISE_SETTLED: &str = "charge_rise_settled";
pub const CHARGE_FALL_SETTLED: &str = "charge_fall_settled";

pub fn pin_cap_deck(
    template: &str,
    cell: &CellDef,
    pin: &str,
    state: &str,
    setting: &Setting,
) -> Result<String> {
    let mut values = held_pin_values(cell, pin, state, setting)?;

    // rise, hold, fall, hold
    let start = 1e-9;
    let hold = 2e-9;
    values.insert("t_rise", seconds(start));
    values.insert("t_rise_end", seconds(start + PIN_RAMP));
    values.insert("t_fall", seconds(start + PIN_RAMP + hold));
    values.insert("t_fall_end", seconds(start + 2.0 * PIN_RAMP + hold));
    values.insert(
        "t_fall_settled",
        seconds(start + 2.0 * PIN_RAMP + 2.0 * hold),
    );
    values.insert("tstop", seconds(start + 2.0 * PIN_RAMP + 2.0 * hold));

    // 20 points on each ramp. A 1 ps cap moved no window charge of
    // sg13g2_dfrbp_1 by more than 0.1%.
    values.insert("tmax", seconds(5e-12));
    render(template, &values)
}

// SMALL-SIGNAL PIN CAPACITANCE
// C = -Im(i(vpin)) / omega, because ngspice counts a source current positive
// from its plus node into the source. At 1 MHz every internal node follows the
// pin in phase. The slowest ones begin to lag near 100 MHz, where D of
// sg13g2_dfrbp_1 with CLK low already reads 28% low.
pub const PIN_CAP_AC_TEMPLATE: &str = "decks/pin_cap_ac.sp";
pub const CURRENT_IMAG: &str = "current_imag";
pub const AC_FREQUENCY: f64 = 1e6;

pub fn pin_cap_ac_deck(
    template: &str,
    cell: &CellDef,
    pin: &str,
    state: &str,
    setting: &Setting,
) -> Result<String> {
    let mut values = held_pin_values(cell, pin, state, setting)?;
    values.insert("v_mid", format!("{:.6}", 0.5 * setting.corner.vdd));
    values.insert("frequency", format!("{AC_FREQUENCY:e}"));
    values.insert("f_start", format!("{:e}", 0.5 * AC_FREQUENCY));
    values.insert("f_stop", format!("{:e}", 1.5 * AC_FREQUENCY));
    render(template, &values)
}

// Every input other than `pin` is held at its level in `state`.
fn held_pin_values(
    cell: &CellDef,
    pin: &str,
    state: &str,
    setting: &Setting,
) -> Result<BTreeMap<&'static str, String>> {
    let levels = crate::cell::parse_state(state)?;
    let vdd = setting.corner.vdd;

    // side sources
    let mut sources = Vec::new();
    for input in cell.inputs() {
        if input.name == pin {
            continue;
        }
        let Some(level) = levels.get(&input.name) else {
            bail!(
                "{}: side state '{state}' of {pin} leaves {} unset",
                cell.name,
                input.name
            );
        };
        let volts = if *level { vdd } else { 0.0 };
        sources.push(format!(
            "v{} {} 0 {volts}",
            input.name.to_ascii_lowercase(),
            input.name
        ));
    }
    let mut values = common(setting);
    let inputs: Vec<String> = cell.inputs().map(|pin| pin.name.clone()).collect();
    values.insert("instances", instance(setting.netlist, &inputs, "dut"));
    values.insert("pin", pin.to_string());
    values.insert("state", state.to_string());
    values.insert("sources", sources.join("\n"));
    Ok(values)
}

// OUTPUT NODE CAPACITANCE

// Each output is forced through ramps of length T and 2T while the cell holds it
// at one rail. The driver current scales with the ramp length and the capacitive
// charge does not, so with q the integral of the source current,
// C = (q(2T) - 2 q(T)) / swing on a rising ramp and the negative on a falling one.
pub const FORCE_STATES: [&str; 2] = ["reset", "set"];

#[derive(Clone, Debug, PartialEq)]
pub struct ForceRamp {
    pub output: String,
    pub state: &'static str,
    pub up: bool,
    pub double: bool,
    pub start: f64,
    pub length: f64,
}

impl ForceRamp {
    pub fn measure(&self) -> String {
        format!(
            "charge_{}_{}_{}_{}",
            self.output.to_ascii_lowercase(),
            self.state,
            if self.up { "up" } else { "down" },
            if self.double { "2t" } else { "1t" }
        )
    }
}

pub fn force_schedule(outputs: &[(String, bool)], ramp: f64) -> (Vec<ForceRamp>, f64) {
    let mut ramps = Vec::new();
    let mut time = 1e-9;
    for (phase, state) in FORCE_STATES.iter().enumerate() {
        if phase == 1 {
            time += 3e-9; // room for the clock edge that sets the state
        }
        for (output, inverted) in outputs {
            let starts_high = (phase == 1) != *inverted;
            for (step, double) in [false, false, true, true].into_iter().enumerate() {
                let up = (step % 2 == 0) != starts_high;
                let length = if double { 2.0 * ramp } else { ramp };
                ramps.push(ForceRamp {
                    output: output.clone(),
                    state,
                    up,
                    double,
                    start: time,
                    length,
                });
                time += 1e-9;
            }
        }
    }
    (ramps, time)
}

pub fn node_capacitance(up: bool, once: f64, twice: f64, swing: f64) -> f64 {
    let sign = if up { 1.0 } else { -1.0 };
    sign * (twice - 2.0 * once) / swing
}

pub fn output_cap_deck(
    template: &str,
    cell: &CellDef,
    setting: &Setting,
    ramp: f64,
) -> Result<(String, Vec<ForceRamp>)> {
    forced_output_deck(template, cell, setting, &[], ramp)
}

// The same schedule with the gate of every output stage cut loose and driven
// from the opposite rail through each forced ramp, as it moves while the stage
// switches. The gate-drain overlap then takes charge for twice the swing.
pub fn switching_cap_deck(
    template: &str,
    cell: &CellDef,
    setting: &Setting,
    ramp: f64,
) -> Result<(String, Vec<ForceRamp>)> {
    let outputs: Vec<String> = cell.outputs().map(|pin| pin.name.clone()).collect();
    let (netlist, gates) =
        crate::kit::output_stage::split_output_stages(setting.netlist, &outputs)?;
    let setting = Setting {
        corner: setting.corner,
        netlist: &netlist,
        models: setting.models,
        ngspice: setting.ngspice,
        thresholds: setting.thresholds,
    };
    forced_output_deck(template, cell, &setting, &gates, ramp)
}

fn forced_output_deck(
    template: &str,
    cell: &CellDef,
    setting: &Setting,
    gates: &[StageGate],
    ramp: f64,
) -> Result<(String, Vec<ForceRamp>)> {
    let mut values = common(setting);
    let vdd = setting.corner.vdd;
    let outputs: Vec<(String, bool)> = cell
        .outputs()
        .map(|p| (p.name.clone(), cell.inverted(&p.name)))
        .collect();
    let (ramps, end) = force_schedule(&outputs, ramp);
    let (mut forces, measures) = force_sources(&outputs, &ramps, vdd);
    if !gates.is_empty() {
        forces.push("* output stage gates against the outputs".into());
        forces.extend(gate_sources(gates, &ramps, vdd));
    }
    state_pins(cell, vdd, &mut values)?;

    // set edge ahead of its ramps
    let set_edge = ramps
        .iter()
        .find(|r| r.state == "set")
        .map(|r| r.start)
        .unwrap_or(end)
        - 2e-9;

    // instance and timeline
    let mut connected: Vec<String> = cell.inputs().map(|pin| pin.name.clone()).collect();
    connected.extend(outputs.iter().map(|(name, _)| name.clone()));
    connected.extend(gates.iter().map(|gate| gate.port.clone()));
    values.insert("instances", instance(setting.netlist, &connected, "dut"));
    values.insert("forces", forces.join("\n"));
    values.insert("measures", measures.join("\n"));
    values.insert("t_open_end", seconds(0.5e-9));
    values.insert("t_open_end_ramp", seconds(0.55e-9));
    values.insert("t_set", seconds(set_edge));
    values.insert("t_set_end", seconds(set_edge + 50e-12));
    values.insert("t_clock", seconds(set_edge + 0.5e-9));
    values.insert("t_clock_end", seconds(set_edge + 0.55e-9));
    values.insert("t_clock_off", seconds(set_edge + 1.0e-9));
    values.insert("t_clock_off_end", seconds(set_edge + 1.05e-9));
    values.insert("tstop", seconds(end));
    values.insert("tmax", seconds(ramp / 10.0));
    Ok((render(template, &values)?, ramps))
}

// OUTPUT STAGE CURRENT
pub const STAGE_IV_TEMPLATE: &str = "decks/stage_iv.sp";
pub const STAGE_IV_POINTS: usize = 24;

pub fn stage_iv_measure(point: usize) -> String {
    format!("i_stage_{point}")
}

// Output voltage of each current point, from the rail the output leaves to the
// rail it reaches, so point 0 is the stage's full drive.
pub fn stage_iv_volts(vdd: f64, rises: bool, point: usize) -> f64 {
    let share = point as f64 / STAGE_IV_POINTS as f64;
    if rises {
        share * vdd
    } else {
        (1.0 - share) * vdd
    }
}

// The stage's gate is cut loose and held fully on for the edge, and the output
// is swept by a DC source, so the current is the stage's own at every level.
pub fn stage_iv_deck(
    template: &str,
    cell: &CellDef,
    setting: &Setting,
    output: &str,
    rises: bool,
) -> Result<String> {
    let (netlist, gates) =
        crate::kit::output_stage::split_output_stages(setting.netlist, &[output.to_string()])?;
    let gate = gates
        .first()
        .ok_or_else(|| anyhow::anyhow!("{}: no output stage for {output}", cell.name))?;
    let setting = Setting {
        corner: setting.corner,
        netlist: &netlist,
        models: setting.models,
        ngspice: setting.ngspice,
        thresholds: setting.thresholds,
    };
    let vdd = setting.corner.vdd;
    let mut values = common(&setting);
    let inputs: Vec<String> = cell.inputs().map(|pin| pin.name.clone()).collect();
    let held: Vec<String> = inputs
        .iter()
        .map(|pin| format!("vin_{} {pin} 0 0", pin.to_ascii_lowercase()))
        .collect();
    let mut connected = inputs.clone();
    connected.push(output.to_string());
    connected.push(gate.port.clone());

    // Held inputs take a prefix of their own, so that a pin named GATE or STAGE
    // cannot clash with the deck's own sources. The pull-up is on for a rising output.
    values.insert("output", output.to_string());
    values.insert("port", gate.port.clone());
    values.insert("gate_level", format!("{}", if rises { 0.0 } else { vdd }));
    values.insert("held", held.join("\n"));
    values.insert("instance", instance(setting.netlist, &connected, "dut"));
    // one step past each rail, so that both rails lie inside the sweep
    let step = vdd / (4 * STAGE_IV_POINTS) as f64;
    values.insert("v_step", format!("{step:.6}"));
    values.insert("v_start", format!("{:.6}", -step));
    values.insert("v_stop", format!("{:.6}", vdd + step));
    let measures: Vec<String> = (0..STAGE_IV_POINTS)
        .map(|point| {
            format!(
                "meas dc {} find i(vforce) at={:.6}",
                stage_iv_measure(point),
                stage_iv_volts(vdd, rises, point)
            )
        })
        .collect();
    values.insert("measures", measures.join("\n"));
    render(template, &values)
}

// mirrored gate breakpoints
fn ramp_points(ramps: &[&ForceRamp], vdd: f64, mirrored: bool) -> String {
    let level = |high: bool| if high != mirrored { vdd } else { 0.0 };
    let mut points = vec![format!("0 {}", level(!ramps[0].up))];
    for ramp in ramps {
        points.push(format!(
            "{} {} {} {}",
            seconds(ramp.start),
            level(!ramp.up),
            seconds(ramp.start + ramp.length),
            level(ramp.up)
        ));
    }
    points.join(" ")
}

// Force sources and charge measures
fn force_sources(
    outputs: &[(String, bool)],
    ramps: &[ForceRamp],
    vdd: f64,
) -> (Vec<String>, Vec<String>) {
    let mut forces = Vec::new();
    let mut measures = Vec::new();
    for (output, _) in outputs {
        let mine: Vec<&ForceRamp> = ramps.iter().filter(|r| &r.output == output).collect();
        for ramp in &mine {
            measures.push(format!(
                "meas tran {} integ i(vforce_{}) from={} to={}",
                ramp.measure(),
                output.to_ascii_lowercase(),
                seconds(ramp.start),
                seconds(ramp.start + ramp.length)
            ));
        }
        forces.push(format!(
            "vforce_{} {output} 0 pwl({})",
            output.to_ascii_lowercase(),
            ramp_points(&mine, vdd, false)
        ));
    }
    (forces, measures)
}

pub fn gate_sources(gates: &[StageGate], ramps: &[ForceRamp], vdd: f64) -> Vec<String> {
    gates
        .iter()
        .map(|gate| {
            let mine: Vec<&ForceRamp> = ramps.iter().filter(|r| r.output == gate.output).collect();
            format!(
                "v{} {} 0 pwl({})",
                gate.port,
                gate.port,
                ramp_points(&mine, vdd, true)
            )
        })
        .collect()
}

// Pins that set the held state
fn state_pins(cell: &CellDef, vdd: f64, values: &mut BTreeMap<&'static str, String>) -> Result<()> {
    let side = &cell.output_cap.side;
    values.insert("side_sources", side_sources(&side.state, vdd)?);
    if let Some(data) = &side.data {
        values.insert("data", data.clone());
    }
    if let Some(clock) = &cell.clocked_on {
        values.insert("clock", crate::cell::control(clock)?.pin);
    }
    if cell.group == Group::Ff {
        let reset = cell.reset()?;
        let (on, off) = levels(vdd, reset.active_high);
        values.insert("reset", reset.pin);
        values.insert("reset_on", on);
        values.insert("reset_off", off);
    }
    if cell.group == Group::Latch {
        let enable = cell.latch_enable()?;
        let (active, idle) = levels(vdd, enable.active_high);
        values.insert("enable", enable.pin);
        values.insert("active", active);
        values.insert("idle", idle);
    }
    Ok(())
}

// TEMPLATES
pub struct Template {
    pub path: PathBuf,
    pub text: String,
}

impl Template {
    pub fn load(root: &Path, relative: &str) -> Result<Template> {
        let path = root.join(relative);
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("reading deck template {}", path.display()))?;
        Ok(Template { path, text })
    }

    pub fn name(&self) -> String {
        format!("deck template {}", self.path.display())
    }

    pub fn require_placeholder(&self, key: &str) -> Result<()> {
        if !self.text.contains(&format!("{{{key}}}")) {
            bail!("{} has no {{{key}}} placeholder", self.name());
        }
        Ok(())
    }

    // Every read measure asked once
    pub fn check_measures(&self, deck: &str, needed: &[String]) -> Result<()> {
        let asked = crate::ngspice::expected_measures(deck);
        if asked.is_empty() {
            bail!("{} asks for no measure", self.name());
        }
        for (position, name) in asked.iter().enumerate() {
            if asked[..position].contains(name) {
                bail!("{} asks for measure {name} twice", self.name());
            }
        }
        let missing: Vec<&str> = needed
            .iter()
            .filter(|name| !asked.contains(&name.to_ascii_lowercase()))
            .map(String::as_str)
            .collect();
        if !missing.is_empty() {
            bail!(
                "{} does not ask for measure {}",
                self.name(),
                missing.join(", ")
            );
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn test_setting<'a>(
        corner: &'a Corner,
        netlist: &'a Netlist,
        thresholds: &'a Thresholds,
    ) -> Setting<'a> {
        Setting {
            corner,
            netlist,
            models: "m",
            ngspice: "ngspice-45",
            thresholds,
        }
    }

    fn expect() -> Expect {
        Expect {
            intrinsic_ns: 0.5,
            drive_kohm: 5.0,
        }
    }

    #[test]
    fn render_fills_and_refuses_unknown() {
        let values = BTreeMap::from([("a", "1".to_string())]);
        assert_eq!(render("x {a} y", &values).unwrap(), "x 1 y");
        assert!(render("x {b}", &values).is_err());
        assert!(render("x {a", &values).is_err());
    }

    fn kit_thresholds() -> Thresholds {
        Thresholds::new(50.0, 50.0, 20.0, 80.0).unwrap()
    }

    #[test]
    fn flop_timeline_at_largest_slew_and_load() {
        let ramp = kit_thresholds().ramp(2.5074e-9);
        let window = expected(&expect(), ramp, 0.6e-12);
        let times = flop_times(ramp, &window);
        assert!((times.ramp - 4.179e-9).abs() < 1e-12);
        assert!(times.edge2 >= times.edge1 + ramp);
        assert!(times.edge2 >= times.edge1 + 0.5 * ramp + window.delay + 3.0 * window.transition);
        assert!(times.data >= times.edge2 + ramp);
        assert!(times.edge3 > times.data);
        assert!(times.stop >= times.edge3 + 0.5 * ramp + window.delay + 3.0 * window.transition);
        assert!(times.stop > 25e-9, "stop {}", times.stop);
    }

    // THRESHOLDS
    #[test]
    fn kit_slew_share_is_exactly_the_old_one() {
        let thresholds = kit_thresholds();
        assert_eq!(thresholds.slew_share().to_bits(), 0.6f64.to_bits());
        assert_eq!(
            thresholds.ramp(75e-12).to_bits(),
            (75e-12f64 / 0.6).to_bits()
        );
        assert_eq!(
            Thresholds::new(50.0, 50.0, 30.0, 70.0)
                .unwrap()
                .slew_share(),
            0.4
        );
        assert_eq!(
            Thresholds::new(50.0, 50.0, 10.0, 90.0)
                .unwrap()
                .slew_share(),
            0.8
        );
        assert_eq!(
            Thresholds::new(50.0, 50.0, 30.0, 80.0).unwrap().ramp(1e-10),
            2e-10
        );
    }

    #[test]
    fn thresholds_past_their_limits_are_refused() {
        for (values, word) in [
            ([0.0, 50.0, 20.0, 80.0], "input_threshold_pct 0"),
            ([50.0, 100.0, 20.0, 80.0], "output_threshold_pct 100"),
            ([50.0, 50.0, -1.0, 80.0], "slew_lower_threshold_pct -1"),
            ([50.0, 50.0, 20.0, 100.0], "slew_upper_threshold_pct 100"),
            ([50.0, 50.0, f64::NAN, 80.0], "slew_lower_threshold_pct NaN"),
            ([50.0, 50.0, 60.0, 60.0], "not below"),
            ([50.0, 50.0, 80.0, 20.0], "not below"),
        ] {
            let error = Thresholds::new(values[0], values[1], values[2], values[3])
                .unwrap_err()
                .to_string();
            assert!(error.contains(word), "{values:?}: {error}");
        }
        for values in [[0.1, 99.9, 59.9, 60.0], [50.0, 50.0, 0.1, 99.9]] {
            assert!(
                Thresholds::new(values[0], values[1], values[2], values[3]).is_ok(),
                "{values:?}"
            );
        }
    }

    #[test]
    fn instances_leave_sibling_open() {
        let netlist =
            crate::kit::extract_subckt(".subckt dff Q Q_N CLK VDD VSS\n.ends\n", "dff").unwrap();
        let text = instances(
            &netlist,
            &["Q".into(), "Q_N".into()],
            &["CLK".into()],
            1e-15,
        )
        .unwrap();
        assert!(text.contains("xq Q open_q_q_n CLK VDD VSS dff"), "{text}");
        assert!(
            text.contains("xq_n open_q_n_q Q_N CLK VDD VSS dff"),
            "{text}"
        );
        assert!(text.contains("cload_q Q 0 1.000000f"));
        assert!(instances(&netlist, &["Z".into()], &[], 1e-15).is_err());
    }

    // DECKS OF THE COMMITTED CELL TABLE
    fn table() -> crate::cell::CellTable {
        crate::cell::CellTable::load(
            &Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml"),
        )
        .unwrap()
    }

    fn render_family(
        cell: &CellDef,
        family_index: usize,
        side: usize,
        slew: f64,
        load: f64,
    ) -> String {
        let ports: Vec<&str> = cell.pin.iter().map(|pin| pin.name.as_str()).collect();
        let text = format!(".subckt {} {} VDD VSS\n.ends\n", cell.name, ports.join(" "));
        let netlist = crate::kit::extract_subckt(&text, &cell.name).unwrap();
        let corner = crate::kit::kit_corner("tt").unwrap();
        let thresholds = kit_thresholds();
        let setting = test_setting(&corner, &netlist, &thresholds);
        let family = &cell.family[family_index];
        let template = Template::load(Path::new(env!("CARGO_MANIFEST_DIR")), &family.deck)
            .unwrap()
            .text;
        timing_deck(
            &template,
            cell,
            family_index,
            &family.side[side],
            &setting,
            slew,
            load,
        )
        .unwrap()
    }

    fn time_of(deck: &str, name: &str) -> f64 {
        let line = deck
            .lines()
            .find(|line| line.starts_with(&format!("meas tran {name} ")))
            .unwrap_or_else(|| panic!("no {name} in\n{deck}"));
        let value = line
            .split("td=")
            .nth(1)
            .or_else(|| line.split("at=").nth(1))
            .unwrap();
        value
            .split_whitespace()
            .next()
            .unwrap()
            .trim_end_matches('n')
            .parse::<f64>()
            .unwrap()
            * 1e-9
    }

    fn stop_of(deck: &str) -> f64 {
        let line = deck.lines().find(|line| line.starts_with("tran ")).unwrap();
        line.split_whitespace()
            .nth(2)
            .unwrap()
            .trim_end_matches('n')
            .parse::<f64>()
            .unwrap()
            * 1e-9
    }

    #[test]
    fn toggle_timeline_at_largest_slew_and_load() {
        let ramp = kit_thresholds().ramp(2.5074e-9);
        let window = expected(&expect(), ramp, 0.3e-12);
        let times = toggle_times(ramp, &window);
        assert!(times.edge1 > 0.0);
        assert!(times.edge2 >= times.edge1 + ramp);
        assert!(times.edge2 >= times.edge1 + 0.5 * ramp + window.delay + 3.0 * window.transition);
        assert!(times.stop >= times.edge2 + ramp);
        assert!(times.stop >= times.edge2 + 0.5 * ramp + window.delay + 3.0 * window.transition);
    }

    #[test]
    fn latch_timeline_at_largest_slew_and_load() {
        let ramp = kit_thresholds().ramp(2.5074e-9);
        let window = expected(&expect(), ramp, 0.3e-12);
        let times = latch_times(ramp, &window);
        assert!(times.data_up > times.close + RESET_RAMP);
        assert!(times.edge1 >= times.data_up + DATA_RAMP + SETUP);
        assert!(times.edge2 >= times.edge1 + ramp);
        assert!(times.edge2 >= times.edge1 + 0.5 * ramp + window.delay + 3.0 * window.transition);
        assert!(times.data >= times.edge2 + ramp);
        assert!(times.edge3 >= times.data + DATA_RAMP + SETUP);
        assert!(times.stop >= times.edge3 + 0.5 * ramp + window.delay + 3.0 * window.transition);
    }

    #[test]
    fn latch_data_deck_at_largest_slew_and_load() {
        let cells = table();
        let cell = cells.get("sg13g2_dlhq_1").unwrap();
        let (slew, load) = (2.5074e-9, 0.3e-12);
        let deck = render_family(cell, 1, 0, slew, load);
        let ramp = kit_thresholds().ramp(slew);
        let times = toggle_times(ramp, &expected(&cell.expect, ramp, load));
        assert!(deck.contains("vgate GATE 0 1.2"), "{deck}");
        assert!(
            deck.contains(&format!(
                "vin D 0 pwl(0 0 {} 0 {} 1.2",
                seconds(times.edge1),
                seconds(times.edge1 + ramp)
            )),
            "{deck}"
        );
        assert!(
            deck.contains("meas tran delay_q_rise trig v(D) val=0.600000 rise=1"),
            "{deck}"
        );
        assert!(
            deck.contains("meas tran delay_q_fall trig v(D) val=0.600000 fall=1"),
            "{deck}"
        );
        assert!((time_of(&deck, "low_q_1") - times.edge1).abs() < 1e-15);
        assert!((time_of(&deck, "high_q_2") - times.edge2).abs() < 1e-15);
        assert!((stop_of(&deck) - times.stop).abs() < 1e-15);
        assert!(stop_of(&deck) >= times.edge2 + ramp);
        assert!(
            deck.contains(&format!(
                "meas tran low_q_stop find v(Q) at={}\n",
                seconds(times.stop - STOP_READ)
            )),
            "{deck}"
        );
    }

    #[test]
    fn clock_gate_deck_at_largest_slew_and_load() {
        let cells = table();
        let cell = cells.get("sg13g2_slgcp_1").unwrap();
        let (slew, load) = (2.5074e-9, 0.3e-12);
        let ramp = kit_thresholds().ramp(slew);
        for side in 0..cell.family[0].side.len() {
            let deck = render_family(cell, 0, side, slew, load);
            let times = toggle_times(ramp, &expected(&cell.expect, ramp, load));
            assert!(
                deck.contains("meas tran delay_gclk_rise trig v(CLK) val=0.600000 rise=1"),
                "{deck}"
            );
            assert!(
                deck.contains("meas tran delay_gclk_fall trig v(CLK) val=0.600000 fall=1"),
                "{deck}"
            );
            assert!((time_of(&deck, "low_gclk_1") - times.edge1).abs() < 1e-15);
            assert!((time_of(&deck, "high_gclk_2") - times.edge2).abs() < 1e-15);
            assert!((stop_of(&deck) - times.stop).abs() < 1e-15);
            assert!((time_of(&deck, "low_gclk_stop") - (times.stop - STOP_READ)).abs() < 1e-15);
            for word in cell.family[0].side[side].state.split_whitespace() {
                let (pin, level) = word.split_once('=').unwrap();
                let volts = if level == "1" { "1.2" } else { "0" };
                assert!(
                    deck.contains(&format!("v{} {pin} 0 {volts}\n", pin.to_ascii_lowercase())),
                    "{word} in {deck}"
                );
            }
        }
    }

    #[test]
    fn latch_gate_deck_follows_the_enable_sense() {
        let cells = table();
        let (slew, load) = (0.0186e-9, 1e-15);
        let high = render_family(cells.get("sg13g2_dlhq_1").unwrap(), 0, 0, slew, load);
        let low = render_family(cells.get("sg13g2_dllrq_1").unwrap(), 0, 0, slew, load);
        assert!(high.contains("venable GATE 0 pwl(0 1.2 "), "{high}");
        assert!(
            high.contains("delay_q_rise trig v(GATE) val=0.600000 rise=1"),
            "{high}"
        );
        assert!(low.contains("venable GATE_N 0 pwl(0 0 "), "{low}");
        assert!(
            low.contains("delay_q_rise trig v(GATE_N) val=0.600000 fall=1"),
            "{low}"
        );
        assert!(low.contains("vreset_b RESET_B 0 1.2"), "{low}");
    }

    #[test]
    fn flop_deck_measures_both_outputs() {
        let cells = table();
        let deck = render_family(cells.get("sg13g2_dfrbp_1").unwrap(), 0, 0, 0.0186e-9, 1e-15);
        for name in [
            "low_q_1",
            "high_qn_1",
            "high_q_3",
            "low_qn_3",
            "delay_q_rise",
            "delay_qn_fall",
            "delay_q_fall",
            "delay_qn_rise",
            "slew_qn_rise",
        ] {
            assert!(
                deck.contains(&format!("meas tran {name} ")),
                "{name} in {deck}"
            );
        }
        assert!(deck.contains("vrst RESET_B 0 pwl(0 0 "), "{deck}");

        // last edge clocks a zero
        let read = stop_of(&deck) - STOP_READ;
        assert!(
            (time_of(&deck, "low_q_stop") - read).abs() < 1e-15,
            "{deck}"
        );
        assert!(
            (time_of(&deck, "high_qn_stop") - read).abs() < 1e-15,
            "{deck}"
        );
    }

    // OUTPUT NODE CAPACITANCE
    fn pwl_points(deck: &str, source: &str) -> Vec<(String, f64)> {
        let line = deck
            .lines()
            .find(|line| line.starts_with(&format!("{source} ")))
            .unwrap_or_else(|| panic!("no {source} in\n{deck}"));
        let words: Vec<&str> = line
            .split_once("pwl(")
            .unwrap()
            .1
            .trim_end_matches(')')
            .split_whitespace()
            .collect();
        words
            .chunks(2)
            .map(|pair| (pair[0].to_string(), pair[1].parse().unwrap()))
            .collect()
    }

    // both output stages and one inner device
    const STAGED_DFRBP: &str = ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n\
XP16 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=130n\n\
XN16 Q net1 VSS VSS sg13_lv_nmos w=740n l=130n\n\
XP14 Q_N net5 VDD VDD sg13_lv_pmos w=1.12u l=130n\n\
XN14 Q_N net5 VSS VSS sg13_lv_nmos w=740n l=130n\n\
XP15 net1 net5 VDD VDD sg13_lv_pmos w=1.12u l=130n\n.ends\n";

    // sg13g2_dfrbp_1 with its output stages at tt
    fn with_staged_dfrbp(check: impl FnOnce(&CellDef, &Setting)) {
        let cells = table();
        let cell = cells.get("sg13g2_dfrbp_1").unwrap();
        let netlist = crate::kit::extract_subckt(STAGED_DFRBP, &cell.name).unwrap();
        let corner = crate::kit::kit_corner("tt").unwrap();
        let thresholds = kit_thresholds();
        check(cell, &test_setting(&corner, &netlist, &thresholds));
    }

    #[test]
    fn stage_gates_ramp_against_their_outputs() {
        with_staged_dfrbp(|cell, setting| {
            let template =
                Template::load(Path::new(env!("CARGO_MANIFEST_DIR")), &cell.output_cap.deck)
                    .unwrap()
                    .text;
            let (held, held_ramps) = output_cap_deck(&template, cell, &setting, 20e-12).unwrap();
            let (ramped, ramps) = switching_cap_deck(&template, cell, &setting, 20e-12).unwrap();
            assert_eq!(held_ramps, ramps);
            assert!(!held.contains("stage_"), "{held}");

            // stage devices alone take the new ports
            assert!(
                ramped.contains(
                    ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS stage_q stage_q_n\n"
                ),
                "{ramped}"
            );
            assert!(ramped.contains("XN16 Q stage_q VSS VSS"), "{ramped}");
            assert!(ramped.contains("XP14 Q_N stage_q_n VDD VDD"), "{ramped}");
            assert!(ramped.contains("XP15 net1 net5 VDD VDD"), "{ramped}");
            assert!(
                ramped
                    .contains("xdut Q Q_N CLK D RESET_B VDD VSS stage_q stage_q_n sg13g2_dfrbp_1"),
                "{ramped}"
            );

            // mirrored breakpoints, single and double ramps alike
            for output in ["q", "q_n"] {
                let force = pwl_points(&ramped, &format!("vforce_{output}"));
                let gate = pwl_points(&ramped, &format!("vstage_{output}"));
                assert_eq!(force, pwl_points(&held, &format!("vforce_{output}")));
                assert_eq!(force.len(), gate.len());
                assert_eq!(force.len(), 1 + 2 * 8);
                for ((force_time, force_volts), (gate_time, gate_volts)) in force.iter().zip(&gate)
                {
                    assert_eq!(force_time, gate_time);
                    assert!(
                        (force_volts + gate_volts - 1.2).abs() < 1e-12,
                        "{force:?} {gate:?}"
                    );
                }
            }
            let mine: Vec<&ForceRamp> = ramps.iter().filter(|r| r.output == "Q").collect();
            let gate = pwl_points(&ramped, "vstage_q");
            for (index, ramp) in mine.iter().enumerate() {
                let (start, end) = (&gate[1 + 2 * index], &gate[2 + 2 * index]);
                assert_eq!(start.0, seconds(ramp.start));
                assert_eq!(end.0, seconds(ramp.start + ramp.length));
                assert_eq!(start.1 > end.1, ramp.up, "{ramp:?}");
            }
            assert!(mine.iter().any(|r| r.double) && mine.iter().any(|r| !r.double));

            // a cell without a stage is refused
            let bare = crate::kit::extract_subckt(
                ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n",
                &cell.name,
            )
            .unwrap();
            let setting = Setting {
                netlist: &bare,
                ..*setting
            };
            let error = switching_cap_deck(&template, cell, &setting, 20e-12)
                .unwrap_err()
                .to_string();
            assert!(
                error.contains("sg13g2_dfrbp_1: output Q has no output stage"),
                "{error}"
            );
        });
    }

    // Inverted, negative-unate and latch outputs
    #[test]
    fn stop_measures_follow_the_last_edge() {
        let cells = table();
        let names = |cell: &str, family: usize| {
            let cell = cells.get(cell).unwrap();
            stop_measures(cell, &cell.family[family])
        };
        assert_eq!(
            names("sg13g2_dfrbp_1", 0),
            [
                ("low_q_stop".to_string(), false),
                ("high_qn_stop".to_string(), true)
            ]
        );
        assert_eq!(
            names("sg13g2_sdfrbpq_1", 0),
            [("low_q_stop".to_string(), false)]
        );
        assert_eq!(
            names("sg13g2_dlhq_1", 0),
            [("low_q_stop".to_string(), false)]
        );
        assert_eq!(
            names("sg13g2_dlhq_1", 1),
            [("low_q_stop".to_string(), false)]
        );
        assert_eq!(
            names("sg13g2_dllrq_1", 0),
            [("low_q_stop".to_string(), false)]
        );
        assert_eq!(
            names("sg13g2_slgcp_1", 0),
            [("low_gclk_stop".to_string(), false)]
        );
        for cell in &cells.cell {
            for family in &cell.family {
                let stops = stop_measures(cell, family);
                assert_eq!(
                    stops.len(),
                    family.outputs.len(),
                    "{} {}",
                    cell.name,
                    family.name
                );
                assert!(stops
                    .iter()
                    .all(|(name, _)| timing_measures(cell, family).contains(name)));
            }
        }
    }

    // ramps and measures at 30/70, 10/90
    #[test]
    fn ramp_and_measures_follow_the_thresholds() {
        let cells = table();
        let cell = cells.get("sg13g2_dfrbp_1").unwrap();
        let ports: Vec<&str> = cell.pin.iter().map(|pin| pin.name.as_str()).collect();
        let netlist = crate::kit::extract_subckt(
            &format!(".subckt {} {} VDD VSS\n.ends\n", cell.name, ports.join(" ")),
            &cell.name,
        )
        .unwrap();
        let corner = crate::kit::kit_corner("tt").unwrap();
        let template = Template::load(Path::new(env!("CARGO_MANIFEST_DIR")), &cell.family[0].deck)
            .unwrap()
            .text;
        let slew = 0.1e-9;
        for (lower, upper, share, v_low, v_high) in [
            (30.0, 70.0, 0.4, "0.360000", "0.840000"),
            (10.0, 90.0, 0.8, "0.120000", "1.080000"),
        ] {
            let thresholds = Thresholds::new(50.0, 50.0, lower, upper).unwrap();
            let setting = test_setting(&corner, &netlist, &thresholds);
            let deck = timing_deck(
                &template,
                cell,
                0,
                &cell.family[0].side[0],
                &setting,
                slew,
                1e-15,
            )
            .unwrap();
            let clock = deck.lines().find(|line| line.starts_with("vclk ")).unwrap();
            let points: Vec<f64> = clock
                .split_once("pwl(")
                .unwrap()
                .1
                .trim_end_matches(')')
                .split_whitespace()
                .map(|word| word.trim_end_matches('n').parse::<f64>().unwrap())
                .collect();
            for edge in [2, 6, 10] {
                let length = (points[edge + 2] - points[edge]) * 1e-9;
                assert!(
                    (length - slew / share).abs() < 2e-15,
                    "{lower}/{upper}: {clock}"
                );
            }
            assert!(
                deck.contains(&format!("slew_q_rise trig v(Q) val={v_low} rise=1")),
                "{deck}"
            );
            assert!(
                deck.contains(&format!("targ v(Q) val={v_high} rise=1")),
                "{deck}"
            );
            assert!(
                deck.contains(&format!("slew_qn_fall trig v(Q_N) val={v_high} fall=1")),
                "{deck}"
            );
        }
    }

    // LINES

    fn line(sections: usize) -> Line {
        Line {
            resistance: 1000.0,
            capacitance: 40e-15,
            sections,
            far: 10e-15,
        }
    }

    #[test]
    fn two_sections_have_half_capacitance_at_both_ends() {
        let text = ladder("q", "q_near", "Q", &line(2)).unwrap();
        let lines: Vec<&str> = text.lines().skip(1).collect();
        assert_eq!(
            lines,
            [
                "rline_q_1 q_near line_q_1 5.000000e2",
                "rline_q_2 line_q_1 Q 5.000000e2",
                "cline_q_0 q_near 0 1.000000e-14",
                "cline_q_1 line_q_1 0 2.000000e-14",
                "cline_q_2 Q 0 1.000000e-14",
                "cload_q Q 0 10.000000f",
            ]
        );
    }

    #[test]
    fn a_line_past_its_limits_is_refused() {
        let refused = [
            line(0),
            Line {
                resistance: 0.0,
                ..line(2)
            },
            Line {
                far: -1e-18,
                ..line(2)
            },
            Line {
                capacitance: f64::NAN,
                ..line(2)
            },
            Line {
                far: f64::INFINITY,
                ..line(2)
            },
        ];
        for line in refused {
            assert!(ladder("q", "q_near", "Q", &line).is_err(), "{line:?}");
        }
        let unloaded = Line {
            far: 0.0,
            ..line(1)
        };
        assert!(ladder("q", "q_near", "Q", &unloaded).is_ok());
    }

    #[test]
    fn an_infinite_line_resistance_is_refused() {
        let line = Line {
            resistance: f64::INFINITY,
            ..line(2)
        };
        assert!(ladder("q", "q_near", "Q", &line).is_err());
    }

    #[test]
    fn a_line_moves_only_the_output_port_to_the_near_node() {
        let netlist =
            crate::kit::extract_subckt(".subckt dff Q Q_N CLK D RESET_B VDD VSS\n.ends\n", "dff")
                .unwrap();
        let inputs = ["CLK".to_string(), "D".into(), "RESET_B".into()];
        let text = output_instances(
            &netlist,
            &["Q".into(), "Q_N".into()],
            &inputs,
            &Load::Line(line(2)),
        )
        .unwrap();
        let placed: Vec<&str> = text.lines().filter(|line| line.starts_with('x')).collect();
        assert_eq!(
            placed,
            [
                "xq q_near open_q_q_n CLK D RESET_B VDD VSS dff",
                "xq_n open_q_n_q q_n_near CLK D RESET_B VDD VSS dff"
            ]
        );
        assert!(text.contains("rline_q_1 q_near line_q_1 "), "{text}");
        assert!(text.contains("rline_q_n_2 line_q_n_1 Q_N "), "{text}");
        assert!(text.contains("cload_q_n Q_N 0 10.000000f"), "{text}");
        assert!(output_instances(&netlist, &["Q".into()], &inputs, &Load::Line(line(0))).is_err());
    }

    #[test]
    fn near_measures_sit_on_the_near_node() {
        let cells = table();
        let cell = cells.get("sg13g2_dfrbp_1").unwrap();
        let family = &cell.family[0];
        let edges = plan(cell, family, 100e-12, 50e-15).edges;
        let text = near_measure_lines(cell, family, &edges);
        let near: Vec<&str> = text
            .lines()
            .filter(|line| line.starts_with("meas "))
            .collect();
        let far = measure_lines(cell, family, &edges);
        let timed = far.lines().filter(|line| line.contains(" targ ")).count();
        assert_eq!(near.len(), timed);
        for name in [
            "delay_q_rise",
            "slew_q_fall",
            "delay_qn_fall",
            "slew_qn_rise",
        ] {
            assert!(
                text.contains(&format!("meas tran near_{name} ")),
                "{name} in {text}"
            );
        }
        for line in near {
            let node = if line.contains("_qn_") {
                "q_n_near"
            } else {
                "q_near"
            };
            let (trig, targ) = line.split_once(" targ ").unwrap();
            assert!(targ.starts_with(&format!("v({node}) ")), "{line}");
            if line.contains("near_slew_") {
                assert!(trig.contains(&format!("trig v({node}) ")), "{line}");
            } else {
                assert!(trig.contains("trig v(CLK) val={v_in} "), "{line}");
            }
        }
        assert!(
            text.contains("meas tran near_slew_q_rise trig v(q_near) val={v_low} rise=1 "),
            "{text}"
        );
    }

    // OUTPUT STAGE CURRENT

    #[test]
    fn stage_current_starts_at_the_rail_the_output_leaves() {
        let last = STAGE_IV_POINTS - 1;
        assert_eq!(stage_iv_volts(1.2, true, 0), 0.0);
        assert_eq!(stage_iv_volts(1.2, false, 0), 1.2);
        assert!((stage_iv_volts(1.2, true, 6) - 0.3).abs() < 1e-12);
        assert!((stage_iv_volts(1.2, false, 6) - 0.9).abs() < 1e-12);
        assert!((stage_iv_volts(1.2, true, last) - 1.15).abs() < 1e-12);
        assert!((stage_iv_volts(1.2, false, last) - 0.05).abs() < 1e-12);
    }

    #[test]
    fn stage_current_deck_holds_the_gate_for_the_edge() {
        with_staged_dfrbp(|cell, setting| {
            let template = Template::load(Path::new(env!("CARGO_MANIFEST_DIR")), STAGE_IV_TEMPLATE)
                .unwrap()
                .text;
            let deck = |rises: bool| stage_iv_deck(&template, cell, &setting, "Q", rises).unwrap();

            let rising = deck(true);
            assert!(rising.contains("vstage stage_q 0 0\n"), "{rising}");
            assert!(
                rising.contains("meas dc i_stage_0 find i(vforce) at=0.000000\n"),
                "{rising}"
            );
            let falling = deck(false);
            assert!(falling.contains("vstage stage_q 0 1.2\n"), "{falling}");
            assert!(
                falling.contains("meas dc i_stage_0 find i(vforce) at=1.200000\n"),
                "{falling}"
            );

            for deck in [&rising, &falling] {
                assert!(deck.contains("vforce Q 0 0\n"), "{deck}");
                for held in ["vin_clk CLK 0 0", "vin_d D 0 0", "vin_reset_b RESET_B 0 0"] {
                    assert!(deck.contains(held), "{held} in {deck}");
                }
                assert!(
                    deck.contains(
                        "xdut Q open_dut_q_n CLK D RESET_B VDD VSS stage_q sg13g2_dfrbp_1"
                    ),
                    "{deck}"
                );
                assert!(deck.contains("XN16 Q stage_q VSS VSS"), "{deck}");
                assert!(
                    deck.contains("dc vforce -0.012500 1.212500 0.012500"),
                    "{deck}"
                );
            }

            // no stage to cut
            assert!(stage_iv_deck(&template, cell, &setting, "CLK", true).is_err());
            let bare = crate::kit::extract_subckt(
                ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n",
                &cell.name,
            )
            .unwrap();
            let setting = Setting {
                netlist: &bare,
                ..*setting
            };
            assert!(stage_iv_deck(&template, cell, &setting, "Q", true).is_err());
        });
    }
}
