use super::Netlist;
use anyhow::{bail, Result};

const RAILS: [&str; 2] = ["VDD", "VSS"];

// cut-loose stage gate
#[derive(Clone, Debug, PartialEq)]
pub struct StageGate {
    pub output: String,
    pub net: String,  // gate net inside the cell
    pub port: String, // new port that drives the stage alone
    pub devices: Vec<String>,
}

pub fn stage_port(output: &str) -> String {
    format!("stage_{}", output.to_ascii_lowercase())
}

struct Mos {
    line: usize,
    name: String,
    drain: String,
    gate: String,
    source: String,
}

// Subcircuit instances of the kit's devices and M elements alike carry drain,
// gate, source and bulk ahead of the model name.
fn mos(line: usize, words: &[String]) -> Option<Mos> {
    let first = words.first()?.to_ascii_lowercase();
    if !(first.starts_with('x') || first.starts_with('m')) || words.len() < 6 {
        return None;
    }
    let model = words[5].to_ascii_lowercase();
    if !(model.ends_with("nmos") || model.ends_with("pmos")) {
        return None;
    }
    Some(Mos {
        line,
        name: words[0].clone(),
        drain: words[1].clone(),
        gate: words[2].clone(),
        source: words[3].clone(),
    })
}

fn same(a: &str, b: &str) -> bool {
    a.eq_ignore_ascii_case(b)
}

fn is_rail(net: &str) -> bool {
    RAILS.iter().any(|rail| same(rail, net))
}

// continuation lines folded
fn logical_lines(text: &str) -> Vec<Vec<&str>> {
    let mut lines: Vec<Vec<&str>> = Vec::new();
    for line in text.lines() {
        match lines.last_mut() {
            Some(last) if line.trim_start().starts_with('+') => last.push(line),
            _ => lines.push(vec![line]),
        }
    }
    lines
}

fn words_of(physical: &[&str]) -> Vec<String> {
    physical
        .iter()
        .enumerate()
        .flat_map(|(index, line)| {
            let line = if index > 0 {
                line.trim_start().trim_start_matches('+')
            } else {
                line
            };
            line.split_whitespace().map(str::to_string)
        })
        .collect()
}

// Find the stage of every output and give its gate a port of its own. Only the
// stage devices are rewired; every other device keeps the original gate net.
pub fn split_output_stages(
    netlist: &Netlist,
    outputs: &[String],
) -> Result<(Netlist, Vec<StageGate>)> {
    let cell = &netlist.cell;
    let lines = logical_lines(&netlist.text);
    let words: Vec<Vec<String>> = lines.iter().map(|line| words_of(line)).collect();
    let devices: Vec<Mos> = words
        .iter()
        .enumerate()
        .filter_map(|(line, words)| mos(line, words))
        .collect();

    // stage per output
    let mut gates = Vec::new();
    let mut renamed: Vec<(usize, String)> = Vec::new();
    for output in outputs {
        let stage: Vec<&Mos> = devices
            .iter()
            .filter(|device| {
                (same(&device.drain, output) && is_rail(&device.source))
                    || (same(&device.source, output) && is_rail(&device.drain))
            })
            .collect();
        if stage.is_empty() {
            bail!("{cell}: output {output} has no output stage, no device runs from {output} to VDD or VSS");
        }
        let mut nets: Vec<&str> = Vec::new();
        for device in &stage {
            if !nets.iter().any(|net| same(net, &device.gate)) {
                nets.push(&device.gate);
            }
        }
        if nets.len() > 1 {
            let listed: Vec<String> = nets
                .iter()
                .map(|net| {
                    let names: Vec<&str> = stage
                        .iter()
                        .filter(|device| same(&device.gate, net))
                        .map(|device| device.name.as_str())
                        .collect();
                    format!("{net} ({})", names.join(", "))
                })
                .collect();
            bail!(
                "{cell}: the output stage of {output} has {} gate nets, {}",
                nets.len(),
                listed.join(" and ")
            );
        }
        let port = stage_port(output);
        if words.iter().flatten().any(|word| same(word, &port)) {
            bail!("{cell}: the netlist already holds {port}, the port name for the stage gate of {output}");
        }
        renamed.extend(stage.iter().map(|device| (device.line, port.clone())));
        gates.push(StageGate {
            output: output.clone(),
            net: nets[0].to_string(),
            port,
            devices: stage.iter().map(|device| device.name.clone()).collect(),
        });
    }

    // rewritten copy
    let new_ports: Vec<String> = gates.iter().map(|gate| gate.port.clone()).collect();
    let mut text = Vec::new();
    for (index, physical) in lines.iter().enumerate() {
        let line = &words[index];
        if let Some((_, port)) = renamed.iter().find(|(line, _)| *line == index) {
            let mut line = line.clone();
            line[2] = port.clone();
            text.push(line.join(" "));
        } else if line.first().is_some_and(|word| same(word, ".subckt"))
            && line.get(1).is_some_and(|name| name == cell)
        {
            let split = line
                .iter()
                .position(|word| word.contains('=') || same(word, "params:"))
                .unwrap_or(line.len());
            let mut line = line.clone();
            line.splice(split..split, new_ports.iter().cloned());
            text.push(line.join(" "));
        } else {
            text.extend(physical.iter().map(|line| line.to_string()));
        }
    }
    text.push(String::new());
    let mut ports = netlist.ports.clone();
    ports.extend(new_ports);
    let split = Netlist {
        cell: cell.clone(),
        ports,
        text: text.join("\n"),
        source_sha256: netlist.source_sha256.clone(),
    };
    Ok((split, gates))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::extract_subckt;

    const INVERTER: &str = "\
.subckt buf Z A VDD VSS
XP1 mid A VDD VDD sg13_lv_pmos w=1u l=130n
XN1 mid A VSS VSS sg13_lv_nmos w=1u l=130n
XP2 Z mid VDD VDD sg13_lv_pmos w=1.12u l=130n
XN2 VSS mid Z VSS sg13_lv_nmos w=740n l=130n
XP3 fb mid VDD VDD sg13_lv_pmos w=420n l=130n
.ends
";

    fn netlist(text: &str) -> Netlist {
        extract_subckt(text, "buf").unwrap()
    }

    #[test]
    fn stage_gate_becomes_a_port_of_the_stage_alone() {
        let (split, gates) = split_output_stages(&netlist(INVERTER), &["Z".into()]).unwrap();
        assert_eq!(
            gates,
            [StageGate {
                output: "Z".into(),
                net: "mid".into(),
                port: "stage_z".into(),
                devices: vec!["XP2".into(), "XN2".into()],
            }]
        );
        assert_eq!(split.ports, ["Z", "A", "VDD", "VSS", "stage_z"]);
        let lines: Vec<&str> = split.text.lines().collect();
        assert_eq!(lines[0], ".subckt buf Z A VDD VSS stage_z");
        assert_eq!(lines[1], "XP1 mid A VDD VDD sg13_lv_pmos w=1u l=130n");
        assert_eq!(
            lines[3],
            "XP2 Z stage_z VDD VDD sg13_lv_pmos w=1.12u l=130n"
        );
        assert_eq!(lines[4], "XN2 VSS stage_z Z VSS sg13_lv_nmos w=740n l=130n");
        assert_eq!(lines[5], "XP3 fb mid VDD VDD sg13_lv_pmos w=420n l=130n");
        assert_eq!(lines[6], ".ends");
        assert_eq!(
            extract_subckt(&split.text, "buf").unwrap().ports,
            split.ports
        );
    }

    #[test]
    fn continuation_and_parameters_are_kept() {
        let text = ".subckt buf Z A VDD VSS params: k=1\nXP2 Z\n+ mid VDD VDD sg13_lv_pmos w=1u\nXN2 Z mid VSS VSS sg13_lv_nmos\n+ w=1u\n.ends\n";
        let (split, _) = split_output_stages(&netlist(text), &["Z".into()]).unwrap();
        let lines: Vec<&str> = split.text.lines().collect();
        assert_eq!(lines[0], ".subckt buf Z A VDD VSS stage_z params: k=1");
        assert_eq!(lines[1], "XP2 Z stage_z VDD VDD sg13_lv_pmos w=1u");
        assert_eq!(lines[2], "XN2 Z stage_z VSS VSS sg13_lv_nmos w=1u");
    }

    #[test]
    fn two_outputs_get_two_ports() {
        let text = ".subckt buf Q Q_N A VDD VSS\nXP1 Q_N A VDD VDD sg13_lv_pmos\nXN1 Q_N A VSS VSS sg13_lv_nmos\nXP2 Q Q_N VDD VDD sg13_lv_pmos\nXN2 Q Q_N VSS VSS sg13_lv_nmos\n.ends\n";
        let (split, gates) =
            split_output_stages(&netlist(text), &["Q".into(), "Q_N".into()]).unwrap();
        assert_eq!(
            split.ports,
            ["Q", "Q_N", "A", "VDD", "VSS", "stage_q", "stage_q_n"]
        );
        assert_eq!(gates[0].net, "Q_N");
        assert_eq!(gates[1].net, "A");
        assert!(
            split.text.contains("XP2 Q stage_q VDD VDD"),
            "{}",
            split.text
        );
        assert!(
            split.text.contains("XP1 Q_N stage_q_n VDD VDD"),
            "{}",
            split.text
        );
    }

    #[test]
    fn missing_stage_is_named() {
        // Z reaches VSS only through a stack
        let text = ".subckt buf Z A VDD VSS\nXN1 Z A s1 VSS sg13_lv_nmos\nXN2 s1 A VSS VSS sg13_lv_nmos\nR1 Z VDD 1k\n.ends\n";
        let error = split_output_stages(&netlist(text), &["Z".into()])
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("buf") && error.contains("output Z has no output stage"),
            "{error}"
        );
        let error = split_output_stages(&netlist(INVERTER), &["Y".into()])
            .unwrap_err()
            .to_string();
        assert!(error.contains("output Y"), "{error}");
    }

    #[test]
    fn two_gate_nets_are_named() {
        let text = INVERTER.replace("XN2 VSS mid Z", "XN2 VSS A Z");
        let error = split_output_stages(&netlist(&text), &["Z".into()])
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("buf: the output stage of Z has 2 gate nets, mid (XP2) and A (XN2)"),
            "{error}"
        );
    }

    #[test]
    fn taken_port_name_is_refused() {
        let text = INVERTER.replace("fb", "stage_z");
        let error = split_output_stages(&netlist(&text), &["Z".into()])
            .unwrap_err()
            .to_string();
        assert!(error.contains("already holds stage_z"), "{error}");
    }
}
