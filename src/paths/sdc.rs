use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

// Units of the library that OpenSTA reads first
#[derive(Clone, Debug, PartialEq)]
pub struct Constraints {
    pub clock_port: String,
    pub input_transition: BTreeMap<String, f64>,
    pub load: BTreeMap<String, f64>,
}

impl Constraints {
    pub fn clock_transition(&self) -> Result<f64> {
        self.input_transition
            .get(&self.clock_port)
            .copied()
            .ok_or_else(|| {
                anyhow!(
                    "SDC sets no set_input_transition on clock port {}",
                    self.clock_port
                )
            })
    }

    pub fn port_load(&self, port: &str) -> f64 {
        self.load.get(port).copied().unwrap_or(0.0)
    }
}

pub fn read(path: &Path) -> Result<Constraints> {
    let text =
        fs::read_to_string(path).with_context(|| format!("cannot read SDC {}", path.display()))?;
    parse(&text).with_context(|| format!("SDC {}", path.display()))
}

// commands the lookup depends on
pub fn parse(text: &str) -> Result<Constraints> {
    let mut clock_ports = Vec::new();
    let mut input_transition = BTreeMap::new();
    let mut load = BTreeMap::new();

    for (number, line) in text.lines().enumerate() {
        let line_number = number + 1;
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[0] {
            "create_clock" => {
                clock_ports.extend(ports_of(line, line_number)?);
            }
            "set_input_transition" => {
                let (value, ports) = value_and_ports(line, line_number)?;
                insert_once(
                    &mut input_transition,
                    ports,
                    value,
                    "set_input_transition",
                    line_number,
                )?;
            }
            "set_load" => {
                let (value, ports) = value_and_ports(line, line_number)?;
                insert_once(&mut load, ports, value, "set_load", line_number)?;
            }
            "set_clock_transition"
            | "set_driving_cell"
            | "set_drive"
            | "set_wire_load_model"
            | "set_wire_load_mode"
            | "set_annotated_transition"
            | "set_timing_derate" => {
                bail!(
                    "line {line_number}: {} changes what the lookup assumes, and is not read",
                    words[0]
                );
            }
            _ => {}
        }
    }

    // one clock port
    let clock_port = match clock_ports.as_slice() {
        [port] => port.clone(),
        [] => bail!("no create_clock on a port"),
        ports => bail!(
            "the lookup needs one clock port, create_clock names {}",
            ports.join(", ")
        ),
    };
    Ok(Constraints {
        clock_port,
        input_transition,
        load,
    })
}

fn insert_once(
    map: &mut BTreeMap<String, f64>,
    ports: Vec<String>,
    value: f64,
    command: &str,
    line_number: usize,
) -> Result<()> {
    for port in ports {
        if map.insert(port.clone(), value).is_some() {
            bail!("line {line_number}: {command} on port {port} a second time");
        }
    }
    Ok(())
}

fn value_and_ports(line: &str, line_number: usize) -> Result<(f64, Vec<String>)> {
    let head = line.split('[').next().unwrap_or_default();
    let words: Vec<&str> = head.split_whitespace().collect();
    let value = match words.as_slice() {
        [_, value] => value
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite() && *value >= 0.0)
            .ok_or_else(|| anyhow!("line {line_number}: {value:?} is not a value"))?,
        _ => bail!(
            "line {line_number}: only the form `{} VALUE [get_ports ...]` is read",
            words[0]
        ),
    };
    Ok((value, ports_of(line, line_number)?))
}

fn ports_of(line: &str, line_number: usize) -> Result<Vec<String>> {
    let start = line
        .find("[get_ports ")
        .ok_or_else(|| anyhow!("line {line_number}: names its objects without [get_ports ...]"))?;
    let rest = &line[start + "[get_ports ".len()..];
    let rest = rest.trim_start();

    let (list, after) = if let Some(braced) = rest.strip_prefix('{') {
        let end = braced
            .find('}')
            .ok_or_else(|| anyhow!("line {line_number}: unclosed brace"))?;
        (&braced[..end], &braced[end + 1..])
    } else {
        let end = rest
            .find(']')
            .ok_or_else(|| anyhow!("line {line_number}: unclosed bracket"))?;
        (&rest[..end], &rest[end..])
    };
    if after.trim() != "]" {
        bail!("line {line_number}: text after [get_ports ...] is not read");
    }

    let ports: Vec<String> = list.split_whitespace().map(str::to_string).collect();
    if ports.is_empty() {
        bail!("line {line_number}: get_ports names no port");
    }
    if let Some(pattern) = ports
        .iter()
        .find(|port| port.contains('*') || port.contains('?'))
    {
        bail!("line {line_number}: port pattern {pattern} is not read, name each port");
    }
    Ok(ports)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "\
create_clock -name clk -period 4 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.075 [get_ports clk]
set_input_transition 0.1 [get_ports {reset_n d}]
set_load 0.01 [get_ports {q[0] q[1]}]
";

    fn message(text: &str) -> String {
        format!("{:#}", parse(text).unwrap_err())
    }

    #[test]
    fn reads_clock_transitions_and_loads() {
        let constraints = parse(SAMPLE).unwrap();
        assert_eq!(constraints.clock_port, "clk");
        assert_eq!(constraints.clock_transition().unwrap(), 0.075);
        assert_eq!(constraints.input_transition["d"], 0.1);
        assert_eq!(constraints.port_load("q[1]"), 0.01);
        assert_eq!(constraints.port_load("q[2]"), 0.0);
    }

    #[test]
    fn clock_without_transition_is_named() {
        let text = SAMPLE.replace("set_input_transition 0.075 [get_ports clk]\n", "");
        let constraints = parse(&text).unwrap();
        let message = format!("{:#}", constraints.clock_transition().unwrap_err());
        assert!(
            message.contains("no set_input_transition on clock port clk"),
            "{message}"
        );
    }

    #[test]
    fn one_clock_port_only() {
        assert!(
            message(&SAMPLE.replace("create_clock -name clk -period 4 [get_ports clk]\n", ""))
                .contains("no create_clock")
        );
        let two = SAMPLE.replace(
            "[get_ports clk]\nset_propagated",
            "[get_ports {clk clk2}]\nset_propagated",
        );
        assert!(message(&two).contains("one clock port, create_clock names clk, clk2"));
    }

    #[test]
    fn forms_not_read_are_refused() {
        let cases = [
            (
                "set_input_transition -rise 0.075 [get_ports clk]",
                "only the form",
            ),
            (
                "set_input_transition 0.075 [all_inputs]",
                "without [get_ports",
            ),
            ("set_load 0.01 [get_ports q*]", "pattern q* is not read"),
            ("set_load fast [get_ports q]", "\"fast\" is not a value"),
            ("set_load -0.01 [get_ports q]", "\"-0.01\" is not a value"),
            ("set_load 0.01 [get_ports {q[2]} -quiet]", "text after"),
            ("set_load 0.01 [get_ports {q[2]", "unclosed brace"),
            ("set_load 0.01 [get_ports {}]", "names no port"),
            ("set_load 0.02 [get_ports q[1]]", "text after"),
            (
                "set_load 0.02 [get_ports {q[1]}]",
                "set_load on port q[1] a second time",
            ),
            (
                "set_input_transition 0.02 [get_ports clk]",
                "on port clk a second time",
            ),
            (
                "set_clock_transition 0.02 [all_clocks]",
                "set_clock_transition changes",
            ),
            (
                "set_driving_cell -lib_cell x [get_ports clk]",
                "set_driving_cell changes",
            ),
        ];
        for (line, expected) in cases {
            let message = message(&format!("{SAMPLE}{line}\n"));
            assert!(message.contains(expected), "{line}: {message}");
            assert!(message.contains("line 6"), "{line}: {message}");
        }
    }
}
