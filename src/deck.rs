use crate::cell::{CellDef, Expect, Timeline};
use crate::kit::{Corner, Netlist};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

pub const SLEW_SHARE: f64 = 0.6; // 20-80% of a straight ramp
pub const STEP_MAX: f64 = 20e-12;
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

pub fn expected(expect: &Expect, slew: f64, load: f64) -> Window {
    let resistance = expect.drive_kohm * 1e3;
    Window {
        delay: expect.intrinsic_ns * 1e-9 + 0.5 * slew / SLEW_SHARE + std::f64::consts::LN_2 * resistance * load,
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
    pub last_crossing: f64,
}

// TIMELINE
// Reset, clock in a one, drop the clock, drop D, clock in a zero. Each stimulus
// waits until the previous output has settled.
pub fn flop_times(slew: f64, window: &Window) -> FlopTimes {
    let ramp = slew / SLEW_SHARE;
    let settle = window.delay + SETTLE_TRANSITIONS * window.transition;
    let reset = MARGIN;
    let edge1 = reset + RESET_RAMP + 4.0 * MARGIN;
    let edge2 = (edge1 + ramp).max(edge1 + 0.5 * ramp + settle) + MARGIN;
    let data = edge2 + ramp + MARGIN;
    let edge3 = data + DATA_RAMP + SETUP;
    let last_crossing = edge3 + 0.5 * ramp + window.delay + window.transition;
    let stop = edge3 + ramp.max(0.5 * ramp + settle) + MARGIN;
    FlopTimes { reset, edge1, edge2, data, edge3, ramp, stop, last_crossing }
}

pub fn check_stop(stop: f64, last_crossing: f64) -> Result<()> {
    if !(stop > last_crossing) {
        bail!(
            "deck refused: stop time {:.4} ns falls before the last expected crossing at {:.4} ns",
            stop * 1e9,
            last_crossing * 1e9
        );
    }
    Ok(())
}

#[derive(Clone, Debug)]
pub struct Thresholds {
    pub input: f64,
    pub output: f64,
    pub low: f64,
    pub high: f64,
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
        let Some(length) = rest[start..].find('}') else { bail!("unclosed placeholder in deck template") };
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
    BTreeMap::from([
        ("cell", setting.netlist.cell.clone()),
        ("models", setting.models.to_string()),
        ("ngspice", setting.ngspice.to_string()),
        ("section", setting.corner.section()),
        ("temp", format!("{}", setting.corner.temp)),
        ("vdd", format!("{vdd}")),
        ("netlist", setting.netlist.text.clone()),
        ("v_in", format!("{:.6}", vdd * thresholds.input)),
        ("v_out", format!("{:.6}", vdd * thresholds.output)),
        ("v_low", format!("{:.6}", vdd * thresholds.low)),
        ("v_high", format!("{:.6}", vdd * thresholds.high)),
    ])
}

// Ports outside `connected` are left open on nodes of their own.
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

// One instance per measured output so that each output carries the table's
// load while its sibling is left open, as in a single-output table.
pub fn instances(netlist: &Netlist, outputs: &[String], inputs: &[String], load: f64) -> Result<String> {
    let mut lines = Vec::new();
    for output in outputs {
        if !netlist.ports.contains(output) {
            bail!("{} has no port {output}", netlist.cell);
        }
        let tag = output.to_ascii_lowercase();
        let mut connected = inputs.to_vec();
        connected.push(output.clone());
        lines.push(instance(netlist, &connected, &tag));
        lines.push(format!("cload_{tag} {output} 0 {:.6}f", load * 1e15));
    }
    Ok(lines.join("\n"))
}

pub fn timing_deck(template: &str, cell: &CellDef, family_index: usize, setting: &Setting, slew: f64, load: f64) -> Result<String> {
    let family = &cell.family[family_index];
    let window = expected(&cell.expect, slew, load);
    let mut values = common(setting);
    let inputs: Vec<String> = cell.inputs().map(|pin| pin.name.clone()).collect();
    values.insert("instances", instances(setting.netlist, &family.outputs, &inputs, load)?);
    values.insert("slew_ns", format!("{:.6}", slew * 1e9));
    values.insert("load_pf", format!("{:.6}", load * 1e12));
    match family.timeline {
        Timeline::Flop => {
            let times = flop_times(slew, &window);
            check_stop(times.stop, times.last_crossing)
                .with_context(|| format!("{} family {}", cell.name, family.name))?;
            values.insert("t_reset", seconds(times.reset));
            values.insert("t_reset_end", seconds(times.reset + RESET_RAMP));
            values.insert("t_edge1", seconds(times.edge1));
            values.insert("t_edge1_end", seconds(times.edge1 + times.ramp));
            values.insert("t_edge2", seconds(times.edge2));
            values.insert("t_edge2_end", seconds(times.edge2 + times.ramp));
            values.insert("t_data", seconds(times.data));
            values.insert("t_data_end", seconds(times.data + DATA_RAMP));
            values.insert("t_edge3", seconds(times.edge3));
            values.insert("t_edge3_end", seconds(times.edge3 + times.ramp));
            values.insert("tstep", seconds(1e-12));
            values.insert("tstop", seconds(times.stop));
            values.insert("tmax", seconds(STEP_MAX));
        }
    }
    render(template, &values)
}

// CHARGE OVER SWING
pub const PIN_RAMP: f64 = 100e-12;

pub fn pin_cap_deck(template: &str, cell: &CellDef, pin: &str, state: &str, setting: &Setting) -> Result<String> {
    let levels = crate::cell::parse_state(state)?;
    let vdd = setting.corner.vdd;
    let mut sources = Vec::new();
    for input in cell.inputs() {
        if input.name == pin {
            continue;
        }
        let Some(level) = levels.get(&input.name) else {
            bail!("{}: side state '{state}' of {pin} leaves {} unset", cell.name, input.name);
        };
        let volts = if *level { vdd } else { 0.0 };
        sources.push(format!("v{} {} 0 {volts}", input.name.to_ascii_lowercase(), input.name));
    }
    let start = 1e-9;
    let hold = 2e-9;
    let mut values = common(setting);
    let inputs: Vec<String> = cell.inputs().map(|pin| pin.name.clone()).collect();
    values.insert("instances", instance(setting.netlist, &inputs, "dut"));
    values.insert("pin", pin.to_string());
    values.insert("state", state.to_string());
    values.insert("sources", sources.join("\n"));
    values.insert("t_rise", seconds(start));
    values.insert("t_rise_end", seconds(start + PIN_RAMP));
    values.insert("t_fall", seconds(start + PIN_RAMP + hold));
    values.insert("t_fall_end", seconds(start + 2.0 * PIN_RAMP + hold));
    values.insert("t_fall_settled", seconds(start + 2.0 * PIN_RAMP + 2.0 * hold));
    values.insert("tstop", seconds(start + 2.0 * PIN_RAMP + 2.0 * hold));
    values.insert("tmax", seconds(5e-12));
    render(template, &values)
}

// OUTPUT NODE CAPACITANCE
// Each output is forced by a source through ramps of length T and 2T while the
// cell holds it at one rail. The driver's own current scales with the ramp
// length and the capacitive charge does not. With q the integral of the source
// current, C = (q(2T) - 2 q(T)) / swing on a rising ramp and the negative of
// that on a falling one.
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

pub fn force_schedule(outputs: &[String], ramp: f64) -> (Vec<ForceRamp>, f64) {
    let mut ramps = Vec::new();
    let mut time = 1e-9;
    for (phase, state) in FORCE_STATES.iter().enumerate() {
        if phase == 1 {
            time += 3e-9; // room for the clock edge that sets the state
        }
        for (index, output) in outputs.iter().enumerate() {
            // the inverted output starts high in both phases' first half
            let starts_high = (index % 2 == 1) == (phase == 0);
            for (step, double) in [false, false, true, true].into_iter().enumerate() {
                let up = (step % 2 == 0) != starts_high;
                let length = if double { 2.0 * ramp } else { ramp };
                ramps.push(ForceRamp { output: output.clone(), state, up, double, start: time, length });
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

pub fn output_cap_deck(template: &str, cell: &CellDef, setting: &Setting, ramp: f64) -> Result<(String, Vec<ForceRamp>)> {
    let mut values = common(setting);
    let outputs: Vec<String> = cell.pin.iter().filter(|p| p.direction == crate::cell::Direction::Output).map(|p| p.name.clone()).collect();
    let (ramps, end) = force_schedule(&outputs, ramp);
    let vdd = setting.corner.vdd;
    let mut forces = Vec::new();
    let mut measures = Vec::new();
    for output in &outputs {
        let mine: Vec<&ForceRamp> = ramps.iter().filter(|r| &r.output == output).collect();
        let first = if mine[0].up { 0.0 } else { vdd };
        let mut points = vec![format!("0 {first}")];
        for ramp in &mine {
            let (from, to) = if ramp.up { (0.0, vdd) } else { (vdd, 0.0) };
            points.push(format!("{} {from} {} {to}", seconds(ramp.start), seconds(ramp.start + ramp.length)));
            measures.push(format!(
                "meas tran {} integ i(vforce_{}) from={} to={}",
                ramp.measure(),
                output.to_ascii_lowercase(),
                seconds(ramp.start),
                seconds(ramp.start + ramp.length)
            ));
        }
        forces.push(format!("vforce_{} {output} 0 pwl({})", output.to_ascii_lowercase(), points.join(" ")));
    }
    let set_edge = ramps.iter().find(|r| r.state == "set").map(|r| r.start).unwrap_or(end) - 2e-9;
    let mut connected: Vec<String> = cell.inputs().map(|pin| pin.name.clone()).collect();
    connected.extend(outputs.iter().cloned());
    values.insert("instances", instance(setting.netlist, &connected, "dut"));
    values.insert("forces", forces.join("\n"));
    values.insert("measures", measures.join("\n"));
    values.insert("t_set", seconds(set_edge));
    values.insert("t_set_end", seconds(set_edge + 50e-12));
    values.insert("t_clock", seconds(set_edge + 0.5e-9));
    values.insert("t_clock_end", seconds(set_edge + 0.55e-9));
    values.insert("tstop", seconds(end));
    values.insert("tmax", seconds(ramp / 10.0));
    Ok((render(template, &values)?, ramps))
}

pub fn load_template(root: &Path, relative: &str) -> Result<String> {
    let path = root.join(relative);
    std::fs::read_to_string(&path).with_context(|| format!("reading deck template {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn expect() -> Expect {
        Expect { intrinsic_ns: 0.5, drive_kohm: 5.0 }
    }

    #[test]
    fn render_fills_and_refuses_unknown() {
        let values = BTreeMap::from([("a", "1".to_string())]);
        assert_eq!(render("x {a} y", &values).unwrap(), "x 1 y");
        assert!(render("x {b}", &values).is_err());
        assert!(render("x {a", &values).is_err());
    }

    #[test]
    fn flop_timeline_at_largest_slew_and_load() {
        let slew = 2.5074e-9;
        let window = expected(&expect(), slew, 0.6e-12);
        let times = flop_times(slew, &window);
        let ramp = slew / SLEW_SHARE;
        assert!((times.ramp - 4.179e-9).abs() < 1e-12);
        assert!(times.edge2 >= times.edge1 + ramp);
        assert!(times.edge2 >= times.edge1 + 0.5 * ramp + window.delay + 3.0 * window.transition);
        assert!(times.data >= times.edge2 + ramp);
        assert!(times.edge3 > times.data);
        assert!(times.stop > times.last_crossing);
        assert!(times.stop > 25e-9, "stop {}", times.stop);
        check_stop(times.stop, times.last_crossing).unwrap();
    }

    #[test]
    fn short_stop_is_refused() {
        let slew = 2.5074e-9;
        let times = flop_times(slew, &expected(&expect(), slew, 0.3e-12));
        let error = check_stop(times.last_crossing - 1e-12, times.last_crossing).unwrap_err();
        assert!(error.to_string().contains("refused"));
        assert!(check_stop(f64::NAN, times.last_crossing).is_err());
    }

    #[test]
    fn instances_leave_sibling_open() {
        let netlist = crate::kit::extract_subckt(".subckt dff Q Q_N CLK VDD VSS\n.ends\n", "dff").unwrap();
        let text = instances(&netlist, &["Q".into(), "Q_N".into()], &["CLK".into()], 1e-15).unwrap();
        assert!(text.contains("xq Q open_q_q_n CLK VDD VSS dff"), "{text}");
        assert!(text.contains("xq_n open_q_n_q Q_N CLK VDD VSS dff"), "{text}");
        assert!(text.contains("cload_q Q 0 1.000000f"));
        assert!(instances(&netlist, &["Z".into()], &[], 1e-15).is_err());
    }
}
