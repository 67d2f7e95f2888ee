use anyhow::{anyhow, bail, Result};

#[derive(Clone, Debug, PartialEq)]
pub struct NetPin {
    pub name: String,
    pub direction: String,
    pub cell: String,
    pub library_pin: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct NetPort {
    pub name: String,
    pub direction: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PathPoint {
    pub pin: String,
    pub cell: String,
    pub rising: bool,
    pub cap: Option<f64>,
    pub slew: f64,
    pub delay: f64,
    pub time: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ArcReport {
    pub rising: bool,
    pub points: Vec<PathPoint>,
}

impl ArcReport {
    pub fn point(&self, pin: &str) -> Result<&PathPoint> {
        let edge = if self.rising { "rise" } else { "fall" };
        self.points
            .iter()
            .find(|point| point.pin == pin)
            .ok_or_else(|| anyhow!("the {edge} path report of OpenSTA has no line for pin {pin}"))
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct StaOutput {
    pub net: String,
    pub pins: Vec<NetPin>,
    pub ports: Vec<NetPort>,
    pub arcs: Vec<ArcReport>,
}

// busarc tags and their path reports
pub fn parse(text: &str) -> Result<StaOutput> {
    let mut output = StaOutput::default();
    let mut finished = false;
    let mut net = None;

    for (number, line) in text.lines().enumerate() {
        let line_number = number + 1;
        let words: Vec<&str> = line.split_whitespace().collect();
        if finished && !words.is_empty() {
            bail!("line {line_number}: OpenSTA printed after the end tag: {line}");
        }

        match words.as_slice() {
            ["busarc", "net", name] => {
                if net.replace(name.to_string()).is_some() {
                    bail!("line {line_number}: a second net tag");
                }
            }
            ["busarc", "pin", name, direction, cell, library_pin] => output.pins.push(NetPin {
                name: name.to_string(),
                direction: direction.to_string(),
                cell: cell.to_string(),
                library_pin: library_pin.to_string(),
            }),
            ["busarc", "port", name, direction] => output.ports.push(NetPort {
                name: name.to_string(),
                direction: direction.to_string(),
            }),
            ["busarc", "arc", edge] => {
                let rising = match *edge {
                    "rise" => true,
                    "fall" => false,
                    other => bail!("line {line_number}: arc tag names edge {other}"),
                };
                output.arcs.push(ArcReport {
                    rising,
                    points: Vec::new(),
                });
            }
            ["busarc", "end"] => finished = true,
            ["busarc", ..] => bail!("line {line_number}: tag not understood: {line}"),
            _ => {
                if let Some(arc) = output.arcs.last_mut() {
                    if let Some(point) = path_point(&words, line_number)? {
                        arc.points.push(point);
                    }
                }
            }
        }
    }

    if !finished {
        bail!("OpenSTA stopped before the end of its script");
    }
    output.net = net.ok_or_else(|| anyhow!("OpenSTA named no observed net"))?;
    Ok(output)
}

// A pin line of a path report with fields {slew cap input_pins} reads
// [cap] slew delay time edge pin (cell), the cap standing on driver pins only.
fn path_point(words: &[&str], line_number: usize) -> Result<Option<PathPoint>> {
    let Some(edge_at) = words.iter().position(|word| *word == "^" || *word == "v") else {
        return Ok(None);
    };
    let [pin, cell] = &words[edge_at + 1..] else {
        return Ok(None);
    };
    let Some(cell) = cell
        .strip_prefix('(')
        .and_then(|cell| cell.strip_suffix(')'))
    else {
        return Ok(None);
    };
    if cell == "in" || cell == "out" {
        return Ok(None);
    }

    let numbers = words[..edge_at]
        .iter()
        .map(|word| {
            word.parse::<f64>()
                .map_err(|_| anyhow!("line {line_number}: {word:?} in a path line is not a number"))
        })
        .collect::<Result<Vec<f64>>>()?;
    let (cap, slew, delay, time) = match numbers.as_slice() {
        [slew, delay, time] => (None, *slew, *delay, *time),
        [cap, slew, delay, time] => (Some(*cap), *slew, *delay, *time),
        _ => bail!(
            "line {line_number}: path line for {pin} has {} numbers",
            numbers.len()
        ),
    };
    Ok(Some(PathPoint {
        pin: pin.to_string(),
        cell: cell.to_string(),
        rising: words[edge_at] == "^",
        cap,
        slew,
        delay,
        time,
    }))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "\
busarc net shift.q[0]
busarc pin _5_/D input sg13g2_dfrbp_1 D
busarc pin _4_/Q output sg13g2_dfrbp_1 Q
busarc port q[0] output
busarc arc rise
Startpoint: _4_ (rising edge-triggered flip-flop clocked by clk)

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000   clock clk (rise edge)
                           0.000000    0.000000   clock network delay (propagated)
               0.075000    0.000000    0.000000 ^ _4_/CLK (sg13g2_dfrbp_1)
   0.011604    0.059484    0.245140    0.245140 ^ _4_/Q (sg13g2_dfrbp_1)
               0.059484    0.000000    0.245140 ^ q[0] (out)
                                       0.245140   data arrival time
                                       3.254860   slack (MET)
busarc arc fall
               0.075000    0.000000    0.000000 ^ _4_/CLK (sg13g2_dfrbp_1)
   0.012652    0.048744    0.226380    0.226380 v _4_/Q (sg13g2_dfrbp_1)
               0.048744    0.000000    0.226380 v q[0] (out)
busarc end
";

    #[test]
    fn reads_tags_and_path_lines() {
        let output = parse(SAMPLE).unwrap();
        assert_eq!(output.net, "shift.q[0]");
        assert_eq!(output.pins.len(), 2);
        assert_eq!(output.pins[1].direction, "output");
        assert_eq!(output.pins[1].library_pin, "Q");
        assert_eq!(
            output.ports,
            vec![NetPort {
                name: "q[0]".into(),
                direction: "output".into()
            }]
        );

        let rise = &output.arcs[0];
        assert!(rise.rising);
        assert_eq!(rise.points.len(), 2);
        let clock = rise.point("_4_/CLK").unwrap();
        assert!(clock.rising);
        assert_eq!((clock.cap, clock.slew, clock.time), (None, 0.075, 0.0));
        let q = rise.point("_4_/Q").unwrap();
        assert_eq!(
            (q.cap, q.slew, q.delay, q.time),
            (Some(0.011604), 0.059484, 0.245140, 0.245140)
        );
        assert_eq!(q.cell, "sg13g2_dfrbp_1");

        let fall = &output.arcs[1];
        assert!(!fall.rising);
        assert!(!fall.point("_4_/Q").unwrap().rising);
        assert!(format!("{:#}", fall.point("_4_/Q_N").unwrap_err()).contains("fall path report"));
    }

    #[test]
    fn truncated_or_garbled_output_fails() {
        let message = |text: &str| format!("{:#}", parse(text).unwrap_err());
        assert!(message(&SAMPLE.replace("busarc end\n", "")).contains("stopped before the end"));
        assert!(message(&SAMPLE.replace("busarc net shift.q[0]\n", "")).contains("no observed net"));
        assert!(message(&format!("{SAMPLE}late line\n")).contains("after the end tag"));
        assert!(
            message(&SAMPLE.replace("busarc arc fall", "busarc arc sideways"))
                .contains("edge sideways")
        );
        assert!(
            message(&SAMPLE.replace("busarc port q[0] output", "busarc port q[0]"))
                .contains("tag not understood")
        );
        assert!(
            message(&SAMPLE.replace("0.011604    0.059484", "0.011604    fast"))
                .contains("\"fast\"")
        );
        assert!(
            message(&SAMPLE.replace("   0.011604    0.059484    0.245140", "0.245140"))
                .contains("has 2 numbers")
        );
        assert!(message(&format!("busarc net a\n{SAMPLE}")).contains("second net tag"));
    }
}
