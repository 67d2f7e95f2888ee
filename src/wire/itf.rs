use crate::kit::{Kit, KIT_NAME};
use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;
use std::fs;
use std::path::{Path, PathBuf};

pub const VACUUM_PERMITTIVITY: f64 = 8.8541878128e-12; // F/m
const MICROMETRE: f64 = 1e-6;

// STACK
#[derive(Clone, Debug, PartialEq)]
pub struct Stack {
    pub path: PathBuf,
    pub technology: Option<String>,
    pub entries: Vec<Entry>, // file order, top of the stack first
}

#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub line: usize,
    pub name: String,
    pub kind: Kind,
}

// lengths in m, areas in m2
#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    Dielectric {
        thickness: f64,
        er: f64,
    },
    Conductor {
        thickness: f64,
        width: f64,
        spacing: f64,
        rpsq: f64,
        layer_type: Option<String>,
    },
    Via {
        from: String,
        to: String,
        area: f64,
        rpv: f64,
    },
}

impl Kind {
    fn label(&self) -> &'static str {
        match self {
            Kind::Dielectric { .. } => "dielectric",
            Kind::Conductor { .. } => "conductor",
            Kind::Via { .. } => "via",
        }
    }
}

pub fn kit_itf() -> Result<PathBuf> {
    Ok(Kit::from_env(KIT_NAME)?.itf())
}

// READING
pub fn read(path: &Path) -> Result<Stack> {
    let text =
        fs::read_to_string(path).with_context(|| format!("reading ITF {}", path.display()))?;
    parse(path, &text)
}

pub fn parse(path: &Path, text: &str) -> Result<Stack> {
    let mut stack = Stack {
        path: path.to_path_buf(),
        technology: None,
        entries: Vec::new(),
    };
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let content = raw.split('$').next().unwrap_or_default().trim();
        if content.is_empty() {
            continue;
        }
        let at_line = |error: anyhow::Error| anyhow!("{} line {line}: {error}", path.display());
        match parse_line(content).map_err(at_line)? {
            Line::Technology(name) => {
                if stack.technology.is_some() {
                    return Err(at_line(anyhow!("TECHNOLOGY is given twice")));
                }
                stack.technology = Some(name);
            }
            Line::Entry(name, kind) => stack.entries.push(Entry { line, name, kind }),
        }
    }
    check_names(&stack)?;
    Ok(stack)
}

enum Line {
    Technology(String),
    Entry(String, Kind),
}

fn parse_line(content: &str) -> Result<Line> {
    let (keyword, rest) = content
        .split_once(char::is_whitespace)
        .unwrap_or((content, ""));
    let keyword = keyword.split('=').next().unwrap_or_default();
    if keyword == "TECHNOLOGY" {
        let rest = content["TECHNOLOGY".len()..].trim_start();
        let name = rest
            .strip_prefix('=')
            .ok_or_else(|| anyhow!("TECHNOLOGY has no '='"))?
            .trim();
        if name.is_empty() || name.contains(char::is_whitespace) {
            bail!("TECHNOLOGY takes one name, not '{name}'");
        }
        return Ok(Line::Technology(name.into()));
    }
    if !matches!(keyword, "DIELECTRIC" | "CONDUCTOR" | "VIA") {
        bail!("unknown keyword '{keyword}'");
    }

    let (name, inside) = braces(keyword, rest)?;
    let mut fields = Fields::new(keyword, &name, inside)?;
    let kind = match keyword {
        "DIELECTRIC" => Kind::Dielectric {
            thickness: fields.length("THICKNESS")?,
            er: fields.permittivity("ER")?,
        },
        "CONDUCTOR" => Kind::Conductor {
            thickness: fields.length("THICKNESS")?,
            width: fields.length("WMIN")?,
            spacing: fields.length("SMIN")?,
            rpsq: fields.positive("RPSQ")?,
            layer_type: fields.optional("LAYER_TYPE"),
        },
        _ => Kind::Via {
            from: fields.word("FROM")?,
            to: fields.word("TO")?,
            area: fields.positive("AREA")? * MICROMETRE * MICROMETRE,
            rpv: fields.positive("RPV")?,
        },
    };
    fields.finish()?;
    Ok(Line::Entry(name, kind))
}

// name and the text between the braces
fn braces<'a>(keyword: &str, rest: &'a str) -> Result<(String, &'a str)> {
    let open = rest
        .find('{')
        .ok_or_else(|| anyhow!("{keyword} has no '{{'"))?;
    let name = rest[..open].trim();
    if name.is_empty() || name.contains(char::is_whitespace) || name.contains('=') {
        bail!("{keyword} takes one name before '{{', not '{name}'");
    }
    let body = &rest[open + 1..];
    let close = body
        .find('}')
        .ok_or_else(|| anyhow!("unclosed brace after {keyword} {name}"))?;
    let inside = &body[..close];
    if inside.contains('{') {
        bail!("a second '{{' inside {keyword} {name}");
    }
    let after = body[close + 1..].trim();
    if !after.is_empty() {
        bail!("'{after}' after the closing brace of {keyword} {name}");
    }
    Ok((name.to_string(), inside))
}

struct Fields {
    owner: String,
    pairs: Vec<(String, String)>,
    used: Vec<bool>,
}

impl Fields {
    fn new(keyword: &str, name: &str, inside: &str) -> Result<Fields> {
        let owner = format!("{keyword} {name}");
        let spaced = inside.replace('=', " = ");
        let words: Vec<&str> = spaced.split_whitespace().collect();
        let mut pairs: Vec<(String, String)> = Vec::new();
        let mut index = 0;
        while index < words.len() {
            let key = words[index];
            if key == "=" {
                bail!("'=' without a key in {owner}");
            }
            if words.get(index + 1) != Some(&"=") {
                bail!("key {key} of {owner} has no '='");
            }

            // Spaces may stand around '=', so a word followed by '=' is the next key.
            let value = match (words.get(index + 2), words.get(index + 3)) {
                (Some(&value), next) if value != "=" && next != Some(&"=") => value,
                _ => bail!("key {key} of {owner} has no value"),
            };
            if pairs.iter().any(|(seen, _)| seen == key) {
                bail!("key {key} is given twice in {owner}");
            }
            pairs.push((key.to_string(), value.to_string()));
            index += 3;
        }
        let used = vec![false; pairs.len()];
        Ok(Fields { owner, pairs, used })
    }

    fn optional(&mut self, key: &str) -> Option<String> {
        let index = self.pairs.iter().position(|(name, _)| name == key)?;
        self.used[index] = true;
        Some(self.pairs[index].1.clone())
    }

    fn word(&mut self, key: &str) -> Result<String> {
        self.optional(key)
            .ok_or_else(|| anyhow!("{} has no {key}", self.owner))
    }

    fn number(&mut self, key: &str) -> Result<f64> {
        let text = self.word(key)?;
        match text.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => bail!("{key}={text} of {} is not a number", self.owner),
        }
    }

    fn positive(&mut self, key: &str) -> Result<f64> {
        let value = self.number(key)?;
        if value <= 0.0 {
            bail!("{key}={value} of {} is not above zero", self.owner);
        }
        Ok(value)
    }

    fn length(&mut self, key: &str) -> Result<f64> {
        Ok(self.positive(key)? * MICROMETRE)
    }

    fn permittivity(&mut self, key: &str) -> Result<f64> {
        let value = self.number(key)?;
        if value < 1.0 {
            bail!("{key}={value} of {} is below 1", self.owner);
        }
        Ok(value)
    }

    // Keys that the reader does not know (ETCH, RHO and the like) would change the
    // geometry unseen, so they are refused.
    fn finish(self) -> Result<()> {
        match self.used.iter().position(|used| !used) {
            Some(index) => bail!("unknown key {} in {}", self.pairs[index].0, self.owner),
            None => Ok(()),
        }
    }
}

// The kit's file lists oxTopMetal2 twice, so only conductors and vias must have
// names of their own.
fn check_names(stack: &Stack) -> Result<()> {
    for (index, entry) in stack.entries.iter().enumerate() {
        if matches!(entry.kind, Kind::Dielectric { .. }) {
            continue;
        }
        if let Some(first) = stack.entries[..index]
            .iter()
            .find(|other| other.name == entry.name && other.kind.label() == entry.kind.label())
        {
            bail!(
                "{} line {}: {} {} is already on line {}",
                stack.path.display(),
                entry.line,
                entry.kind.label(),
                entry.name,
                first.line
            );
        }
        if let Kind::Via { from, to, .. } = &entry.kind {
            for end in [from, to] {
                let found = stack.entries.iter().any(|other| {
                    other.name == *end && matches!(other.kind, Kind::Conductor { .. })
                });
                if !found {
                    bail!(
                        "{} line {}: via {} names {end}, which is not a conductor of the file",
                        stack.path.display(),
                        entry.line,
                        entry.name
                    );
                }
            }
        }
    }
    Ok(())
}

// FORMULAS
pub fn resistance_per_metre(rpsq: f64, thickness: f64, width: f64) -> f64 {
    let resistivity = rpsq * thickness;
    resistivity / (thickness * width)
}

pub fn capacitance_per_metre(
    permittivity: f64,
    width: f64,
    thickness: f64,
    spacing: f64,
    gap: f64,
) -> f64 {
    let aspect = thickness / width;
    2.0 * permittivity * VACUUM_PERMITTIVITY * width * (1.0 / gap + aspect / spacing)
}

// SI units, K and RPSQ in ohm/sq
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Geometry {
    #[serde(rename = "W")]
    pub width: f64,
    #[serde(rename = "H")]
    pub thickness: f64,
    #[serde(rename = "S")]
    pub spacing: f64,
    #[serde(rename = "T")]
    pub gap: f64,
    #[serde(rename = "K")]
    pub permittivity: f64,
    #[serde(rename = "RPSQ")]
    pub rpsq: f64,
}

impl Geometry {
    pub fn new(
        width: f64,
        thickness: f64,
        spacing: f64,
        gap: f64,
        permittivity: f64,
        rpsq: f64,
    ) -> Result<Geometry> {
        for (symbol, value) in [
            ("W", width),
            ("H", thickness),
            ("S", spacing),
            ("T", gap),
            ("RPSQ", rpsq),
        ] {
            if !(value.is_finite() && value > 0.0) {
                bail!("{symbol} = {value} is not above zero");
            }
        }
        if !(permittivity.is_finite() && permittivity >= 1.0) {
            bail!("K = {permittivity} is below 1");
        }
        Ok(Geometry {
            width,
            thickness,
            spacing,
            gap,
            permittivity,
            rpsq,
        })
    }

    // (ohm/m, F/m)
    pub fn units(&self) -> (f64, f64) {
        (
            resistance_per_metre(self.rpsq, self.thickness, self.width),
            capacitance_per_metre(
                self.permittivity,
                self.width,
                self.thickness,
                self.spacing,
                self.gap,
            ),
        )
    }
}

// LAYER GEOMETRY
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Layer {
    pub name: String,
    #[serde(flatten)]
    pub geometry: Geometry,
    pub r_per_m: f64,
    pub c_per_m: f64,
    pub k_entry: String, // dielectric the layer is embedded in
    pub k_series: f64,   // series permittivity of the dielectrics in T
    pub plate: Plate,
    pub t_entries: Vec<GapEntry>,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
#[serde(tag = "kind", rename_all = "lowercase")]
pub enum Plate {
    Conductor { name: String },
    Field { name: String }, // the top of this dielectric
}

#[derive(Clone, Debug, PartialEq, Serialize)]
#[serde(tag = "kind", rename_all = "lowercase")]
pub enum GapEntry {
    Dielectric {
        name: String,
        thickness: f64,
        er: f64,
    },
    Conductor {
        name: String,
        thickness: f64,
    }, // the plate, subtracted
}

impl GapEntry {
    pub fn name(&self) -> &str {
        match self {
            GapEntry::Dielectric { name, .. } | GapEntry::Conductor { name, .. } => name,
        }
    }

    pub fn share(&self) -> f64 {
        match self {
            GapEntry::Dielectric { thickness, .. } => *thickness,
            GapEntry::Conductor { thickness, .. } => -thickness,
        }
    }
}

fn is_routing(kind: &Kind) -> bool {
    matches!(
        kind,
        Kind::Conductor {
            layer_type: None,
            ..
        }
    )
}

// A conductor sits in the dielectric listed directly above it, with its bottom on the
// top of the dielectric listed directly below it. The plate under a layer is the next
// routing conductor down. Device layers (a LAYER_TYPE such as GATE or DIFFUSION) are
// not plates, and with none left the plate is the field surface, the top of the
// lowest dielectric of the stack.
pub fn layer(stack: &Stack, name: &str) -> Result<Layer> {
    let file = stack.path.display();
    let layers: Vec<&Entry> = stack
        .entries
        .iter()
        .filter(|entry| !matches!(entry.kind, Kind::Via { .. }))
        .collect();
    let Some(position) = layers
        .iter()
        .position(|entry| entry.name == name && matches!(entry.kind, Kind::Conductor { .. }))
    else {
        match stack.entries.iter().find(|entry| entry.name == name) {
            Some(entry) => bail!(
                "{file} line {}: {name} is a {}, not a conductor",
                entry.line,
                entry.kind.label()
            ),
            None => bail!("{file}: no layer {name}"),
        }
    };
    let entry = layers[position];
    let Kind::Conductor {
        thickness,
        width,
        spacing,
        rpsq,
        ..
    } = entry.kind
    else {
        unreachable!("position found a conductor");
    };

    // K
    let (k_entry, permittivity) = match position.checked_sub(1).map(|above| layers[above]) {
        Some(Entry {
            name,
            kind: Kind::Dielectric { er, .. },
            ..
        }) => (name.clone(), *er),
        _ => bail!(
            "{file} line {}: no dielectric is listed directly above {name}",
            entry.line
        ),
    };

    // T
    let mut t_entries = Vec::new();
    let mut plate = None;
    for below in &layers[position + 1..] {
        match &below.kind {
            Kind::Dielectric { thickness, er } => t_entries.push(GapEntry::Dielectric {
                name: below.name.clone(),
                thickness: *thickness,
                er: *er,
            }),
            Kind::Conductor { thickness, .. } if is_routing(&below.kind) => {
                t_entries.push(GapEntry::Conductor {
                    name: below.name.clone(),
                    thickness: *thickness,
                });
                plate = Some(Plate::Conductor {
                    name: below.name.clone(),
                });
                break;
            }
            _ => {}
        }
    }
    let plate = match plate {
        Some(plate) => plate,
        None => match layers.last() {
            Some(
                lowest @ Entry {
                    kind: Kind::Dielectric { .. },
                    ..
                },
            ) if position + 1 < layers.len() => {
                t_entries.pop();
                Plate::Field {
                    name: lowest.name.clone(),
                }
            }
            _ => bail!(
                "{file}: the stack under {name} ends without a dielectric for the field surface"
            ),
        },
    };
    let gap: f64 = t_entries.iter().map(GapEntry::share).sum();
    if gap <= 0.0 {
        let names: Vec<&str> = t_entries.iter().map(GapEntry::name).collect();
        bail!(
            "{file}: the gap under {name} ({}) is {:.4} um, not above zero",
            if names.is_empty() {
                "no entries".to_string()
            } else {
                names.join(", ")
            },
            gap / MICROMETRE + 0.0
        );
    }

    let (series_thickness, series_sum) = t_entries
        .iter()
        .filter_map(|term| match term {
            GapEntry::Dielectric { thickness, er, .. } => Some((*thickness, thickness / er)),
            GapEntry::Conductor { .. } => None,
        })
        .fold((0.0, 0.0), |(total, ratio), (thickness, share)| {
            (total + thickness, ratio + share)
        });

    let geometry = Geometry::new(width, thickness, spacing, gap, permittivity, rpsq)
        .with_context(|| format!("{file} line {}: {name}", entry.line))?;
    let (r_per_m, c_per_m) = geometry.units();
    Ok(Layer {
        name: name.to_string(),
        geometry,
        r_per_m,
        c_per_m,
        k_entry,
        k_series: series_thickness / series_sum,
        plate,
        t_entries,
    })
}

// (ohm/m, F/m)
pub fn layer_units(stack: &Stack, name: &str) -> Result<(f64, f64)> {
    let layer = layer(stack, name)?;
    Ok((layer.r_per_m, layer.c_per_m))
}

// TESTS
#[cfg(test)]
mod tests {
    use super::*;

    const FILE: &str = "test.itf";

    fn stack(text: &str) -> Result<Stack> {
        parse(Path::new(FILE), text)
    }

    fn refused(text: &str) -> String {
        format!("{:#}", stack(text).expect_err(text))
    }

    fn kit_stack() -> Stack {
        let path = kit_itf().expect("PDK_ROOT must name a root that holds the kit");
        read(&path).unwrap()
    }

    fn near(value: f64, expected: f64, tolerance: f64) -> bool {
        ((value - expected) / expected).abs() < tolerance
    }

    fn names(layer: &Layer) -> Vec<(&str, f64)> {
        layer
            .t_entries
            .iter()
            .map(|term| (term.name(), term.share() / MICROMETRE))
            .collect()
    }

    const SMALL: &str = "TECHNOLOGY = small\n\
        DIELECTRIC ox2 {THICKNESS=1.0 ER=4.0}\n\
        CONDUCTOR M2 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\n\
        DIELECTRIC ox1 {THICKNESS=0.9 ER=4.0}\n\
        CONDUCTOR M1 {THICKNESS=0.4 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\n\
        DIELECTRIC field {THICKNESS=0.6 ER=3.9}\n\
        DIELECTRIC base {THICKNESS=0.3 ER=8.0}\n\
        VIA V1 {FROM=M1 TO=M2 AREA=0.04 RPV=5}\n";

    // KIT FILE
    #[test]
    fn kit_file_is_read_in_order() {
        let stack = kit_stack();
        assert_eq!(stack.technology.as_deref(), Some("sg13g2"));
        let order: Vec<&str> = stack
            .entries
            .iter()
            .map(|entry| entry.name.as_str())
            .collect();
        assert_eq!(
            order,
            [
                "air",
                "nitTop",
                "oxTopMetal2",
                "oxTopMetal2",
                "TopMetal2",
                "oxTopMetal1",
                "TopMetal1",
                "ox5",
                "Metal5",
                "ox4",
                "Metal4",
                "ox3",
                "Metal3",
                "ox2",
                "Metal2",
                "ox1",
                "Metal1",
                "dummyOx",
                "nitride",
                "GatPoly",
                "fox",
                "Activ",
                "Trench",
                "TopVia2",
                "TopVia1",
                "Via4",
                "Via3",
                "Via2",
                "Via1",
                "ContIntActiv",
                "Cont"
            ]
        );
        assert_eq!(stack.entries.last().unwrap().line, 53);
        match &stack.entries[19].kind {
            Kind::Conductor {
                layer_type,
                thickness,
                ..
            } => {
                assert_eq!(layer_type.as_deref(), Some("GATE"));
                assert!(near(*thickness, 0.16e-6, 1e-12));
            }
            other => panic!("{other:?}"),
        }
        match &stack.entries[30].kind {
            Kind::Via {
                from,
                to,
                area,
                rpv,
            } => {
                assert_eq!((from.as_str(), to.as_str()), ("GatPoly", "Metal1"));
                assert!(near(*area, 0.0256e-12, 1e-12));
                assert_eq!(*rpv, 15.0);
            }
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn kit_gap_entries() {
        let stack = kit_stack();
        let metal1 = layer(&stack, "Metal1").unwrap();
        assert_eq!(
            metal1
                .t_entries
                .iter()
                .map(GapEntry::name)
                .collect::<Vec<_>>(),
            ["dummyOx", "nitride", "fox"]
        );
        assert_eq!(
            metal1.plate,
            Plate::Field {
                name: "Trench".into()
            }
        );
        assert_eq!(metal1.k_entry, "ox1");
        assert!(near(metal1.geometry.gap, 1.08e-6, 1e-12));
        assert!(near(metal1.k_series, 4.0984, 1e-4), "{}", metal1.k_series);

        let metal2 = layer(&stack, "Metal2").unwrap();
        assert_eq!(names(&metal2).len(), 2);
        assert_eq!(names(&metal2)[0].0, "ox1");
        assert!(near(names(&metal2)[0].1, 0.92, 1e-12));
        assert_eq!(names(&metal2)[1].0, "Metal1");
        assert!(near(names(&metal2)[1].1, -0.42, 1e-12));
        assert!(near(metal2.geometry.gap, 0.50e-6, 1e-12));
        assert_eq!(metal2.k_entry, "ox2");

        let top = layer(&stack, "TopMetal1").unwrap();
        assert_eq!(
            top.t_entries.iter().map(GapEntry::name).collect::<Vec<_>>(),
            ["ox5", "Metal5"]
        );
        assert_eq!(
            top.plate,
            Plate::Conductor {
                name: "Metal5".into()
            }
        );
        assert!(near(top.geometry.gap, 0.85e-6, 1e-12));
        assert_eq!(top.k_entry, "oxTopMetal1");
    }

    #[test]
    fn kit_values_at_minimum_width() {
        let stack = kit_stack();
        let per_micrometre = |name| {
            let (resistance, capacitance) = layer_units(&stack, name).unwrap();
            (resistance * MICROMETRE, capacitance * MICROMETRE * 1e15)
        };
        let (resistance, capacitance) = per_micrometre("Metal1");
        assert!(near(resistance, 0.6875, 1e-12), "{resistance}");
        assert!(near(capacitance, 0.18017, 1e-4), "{capacitance}");
        let (resistance, capacitance) = per_micrometre("Metal2");
        assert!(near(resistance, 0.44, 1e-12), "{resistance}");
        assert!(near(capacitance, 0.19845, 1e-4), "{capacitance}");
        let (resistance, capacitance) = per_micrometre("TopMetal1");
        assert!(near(resistance, 0.012, 1e-12), "{resistance}");
        assert!(near(capacitance, 0.22493, 1e-4), "{capacitance}");
    }

    #[test]
    fn missing_kit_layer_and_file_are_named() {
        let stack = kit_stack();
        let message = format!("{:#}", layer(&stack, "Metal9").unwrap_err());
        assert!(
            message.contains("sg13g2_typ.itf: no layer Metal9"),
            "{message}"
        );
        let message = format!("{:#}", layer(&stack, "ox1").unwrap_err());
        assert!(message.contains("ox1 is a dielectric"), "{message}");
        let message = format!("{:#}", layer(&stack, "Via1").unwrap_err());
        assert!(message.contains("Via1 is a via"), "{message}");

        let missing = Path::new("nokit/sg13g2_typ.itf");
        let message = format!("{:#}", read(missing).unwrap_err());
        assert!(
            message.contains("reading ITF nokit/sg13g2_typ.itf"),
            "{message}"
        );
    }

    // GARBLED LINES
    #[test]
    fn garbled_lines_are_refused_with_their_line() {
        for (line, expected) in [
            (
                "CONDUCTR M3 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}",
                "unknown keyword 'CONDUCTR'",
            ),
            (
                "CONDUCTOR M3 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1",
                "unclosed brace",
            ),
            (
                "CONDUCTOR M3 THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}",
                "has no '{'",
            ),
            (
                "CONDUCTOR M3 {THICKNESS=0.5 WMIN 0.2 SMIN=0.2 RPSQ=0.1}",
                "key WMIN of CONDUCTOR M3 has no '='",
            ),
            (
                "CONDUCTOR M3 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ}",
                "key RPSQ of CONDUCTOR M3 has no '='",
            ),
            (
                "CONDUCTOR M3 {THICKNESS=0.5 WMIN= SMIN=0.2 RPSQ=0.1}",
                "has no value",
            ),
            (
                "CONDUCTOR M3 {THICKNESS=0.5 WMIN=0.2 SMIN=0,2 RPSQ=0.1}",
                "SMIN=0,2 of CONDUCTOR M3 is not a number",
            ),
            (
                "CONDUCTOR M3 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=inf}",
                "RPSQ=inf of CONDUCTOR M3 is not a number",
            ),
            (
                "CONDUCTOR M3 {THICKNESS=0.5 WMIN=0.2 RPSQ=0.1}",
                "CONDUCTOR M3 has no SMIN",
            ),
            ("DIELECTRIC ox3 {THICKNESS=1.0}", "DIELECTRIC ox3 has no ER"),
            ("VIA V2 {FROM=M1 AREA=0.04 RPV=5}", "VIA V2 has no TO"),
            (
                "CONDUCTOR M3 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1 ETCH=0.01}",
                "unknown key ETCH",
            ),
            (
                "CONDUCTOR M3 {THICKNESS=0.5 THICKNESS=0.6 WMIN=0.2 SMIN=0.2 RPSQ=0.1}",
                "THICKNESS is given twice",
            ),
            (
                "CONDUCTOR M3 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1} x",
                "'x' after the closing brace",
            ),
            (
                "CONDUCTOR {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}",
                "takes one name",
            ),
            ("TECHNOLOGY sg13g2", "TECHNOLOGY has no '='"),
            ("TECHNOLOGY = small", "TECHNOLOGY is given twice"),
        ] {
            // The garbled line goes after line 4 of the small stack, so it is line 5.
            let mut lines: Vec<&str> = SMALL.lines().collect();
            lines.insert(4, line);
            let message = refused(&lines.join("\n"));
            assert!(
                message.starts_with(&format!("{FILE} line 5: ")),
                "{line}: {message}"
            );
            assert!(message.contains(expected), "{line}: {message}");
        }
    }

    #[test]
    fn comments_tabs_and_spaced_keys_are_read() {
        let text = "$ header\n\n\tTECHNOLOGY=small $ name\n\
            DIELECTRIC\tox2 { THICKNESS = 1.0\tER=4.0 }  \n\
            CONDUCTOR  M2\t{THICKNESS=0.5 WMIN=0.2 SMIN =0.2 RPSQ= 0.1 }\n\
            DIELECTRIC field {THICKNESS=0.3 ER=4.0}\n\
            DIELECTRIC base {THICKNESS=0.3 ER=8.0}\n";
        let stack = stack(text).unwrap();
        assert_eq!(stack.technology.as_deref(), Some("small"));
        assert_eq!(stack.entries.len(), 4);
        assert_eq!(stack.entries[1].line, 5);
        let m2 = layer(&stack, "M2").unwrap();
        assert!(near(m2.geometry.gap, 0.3e-6, 1e-12));
        assert_eq!(
            m2.plate,
            Plate::Field {
                name: "base".into()
            }
        );
    }

    #[test]
    fn names_across_the_file() {
        let twice = format!("{SMALL}CONDUCTOR M1 {{THICKNESS=0.4 WMIN=0.2 SMIN=0.2 RPSQ=0.1}}\n");
        let message = refused(&twice);
        assert!(
            message.contains("line 9: conductor M1 is already on line 5"),
            "{message}"
        );
        let message = refused(&SMALL.replace("TO=M2", "TO=M9"));
        assert!(
            message.contains("line 8: via V1 names M9, which is not a conductor"),
            "{message}"
        );
        let message = format!("{:#}", layer(&stack(SMALL).unwrap(), "M3").unwrap_err());
        assert_eq!(message, "test.itf: no layer M3");
    }

    // LIMITS
    #[test]
    fn thickness_width_and_spacing_must_be_above_zero() {
        for key in ["THICKNESS", "WMIN", "SMIN", "RPSQ"] {
            let line = "CONDUCTOR M2 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}";
            let field = |value: &str| {
                let start = line.find(&format!("{key}=")).unwrap() + key.len() + 1;
                let end = start + line[start..].find([' ', '}']).unwrap();
                SMALL.replace(line, &format!("{}{value}{}", &line[..start], &line[end..]))
            };
            for value in ["0", "-0.1"] {
                let message = refused(&field(value));
                assert!(message.contains("line 3: "), "{key}={value}: {message}");
                assert!(
                    message.contains("not above zero"),
                    "{key}={value}: {message}"
                );
            }
            stack(&field("0.000001")).unwrap();
        }
        let message = refused(&SMALL.replace("{THICKNESS=1.0 ER=4.0}", "{THICKNESS=0 ER=4.0}"));
        assert!(message.contains("line 2: "), "{message}");
        stack(&SMALL.replace("{THICKNESS=1.0 ER=4.0}", "{THICKNESS=1e-9 ER=4.0}")).unwrap();
    }

    #[test]
    fn permittivity_of_one_is_the_floor() {
        let message = refused(&SMALL.replace("ER=4.0}\nCONDUCTOR M2", "ER=0.999}\nCONDUCTOR M2"));
        assert!(message.contains("line 2: ER=0.999"), "{message}");
        assert!(message.contains("below 1"), "{message}");
        stack(&SMALL.replace("ER=4.0}\nCONDUCTOR M2", "ER=1.0}\nCONDUCTOR M2")).unwrap();
    }

    #[test]
    fn gap_to_the_plate_must_be_above_zero() {
        let closed = stack(&SMALL.replace("THICKNESS=0.9", "THICKNESS=0.4")).unwrap();
        let message = format!("{:#}", layer(&closed, "M2").unwrap_err());
        assert!(message.contains("gap under M2 (ox1, M1)"), "{message}");
        assert!(message.contains("not above zero"), "{message}");
        let open = stack(&SMALL.replace("THICKNESS=0.9", "THICKNESS=0.400001")).unwrap();
        let gap = layer(&open, "M2").unwrap().geometry.gap;
        assert!(near(gap, 1e-12, 1e-3), "{gap}");
    }

    #[test]
    fn stack_ends_need_a_dielectric() {
        let text = "CONDUCTOR top {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\n\
            DIELECTRIC base {THICKNESS=0.3 ER=8.0}\n";
        let message = format!("{:#}", layer(&stack(text).unwrap(), "top").unwrap_err());
        assert!(
            message.contains("line 1: no dielectric is listed directly above top"),
            "{message}"
        );

        let text = "DIELECTRIC ox {THICKNESS=1.0 ER=4.0}\n\
            CONDUCTOR M1 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\n\
            DIELECTRIC field {THICKNESS=0.6 ER=3.9}\n\
            CONDUCTOR Active {THICKNESS=0.3 WMIN=0.2 SMIN=0.2 RPSQ=1 LAYER_TYPE=DIFFUSION}\n";
        let message = format!("{:#}", layer(&stack(text).unwrap(), "M1").unwrap_err());
        assert!(message.contains("ends without a dielectric"), "{message}");

        let text = "DIELECTRIC ox {THICKNESS=1.0 ER=4.0}\n\
            CONDUCTOR M1 {THICKNESS=0.5 WMIN=0.2 SMIN=0.2 RPSQ=0.1}\n\
            DIELECTRIC base {THICKNESS=0.6 ER=3.9}\n";
        let message = format!("{:#}", layer(&stack(text).unwrap(), "M1").unwrap_err());
        assert!(
            message.contains("gap under M1 (no entries) is 0.0000 um"),
            "{message}"
        );
    }

    // FORMULAS
    #[test]
    fn geometry_limits() {
        let good = [0.2e-6, 0.49e-6, 0.21e-6, 0.5e-6, 4.1, 0.088];
        let build = |values: [f64; 6]| {
            Geometry::new(
                values[0], values[1], values[2], values[3], values[4], values[5],
            )
        };
        build(good).unwrap();
        for index in [0, 1, 2, 3, 5] {
            for value in [0.0, -1e-9, f64::NAN, f64::INFINITY] {
                let mut values = good;
                values[index] = value;
                let message = build(values).unwrap_err().to_string();
                assert!(
                    message.contains("not above zero"),
                    "{index} {value}: {message}"
                );
            }
            let mut values = good;
            values[index] = f64::MIN_POSITIVE;
            build(values).unwrap();
        }
        let mut values = good;
        values[4] = 0.999;
        assert!(build(values).unwrap_err().to_string().contains("below 1"));
        values[4] = 1.0;
        build(values).unwrap();
    }

    #[test]
    fn formulas_at_metal2() {
        let (resistance, capacitance) = Geometry::new(0.2e-6, 0.49e-6, 0.21e-6, 0.5e-6, 4.1, 0.088)
            .unwrap()
            .units();
        assert!(near(resistance, 0.088 / 0.2e-6, 1e-12));
        let expected = 2.0 * 4.1 * VACUUM_PERMITTIVITY * (0.2 / 0.5 + 0.49 / 0.21);
        assert!(near(capacitance, expected, 1e-12));
        assert!(near(
            resistance_per_metre(0.088, 1.0, 0.2e-6),
            0.44e6,
            1e-12
        ));
    }
}
