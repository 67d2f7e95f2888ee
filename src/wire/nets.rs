use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Nets {
    pub corner: String,
    pub slew_ps: f64,
    pub far_ff: f64,
    pub sections: usize,  // reference ladder
    pub converged: usize, // once, on the longest checked line
    pub line: Vec<Lines>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Lines {
    pub cell: String,
    pub layer: String,
    #[serde(default)]
    pub slew_ps: Option<f64>, // in place of the list's own
    #[serde(default)]
    pub far_ff: Option<f64>,
    pub rule: Vec<f64>,
    pub checked: Vec<f64>,
    #[serde(default)]
    pub ci: Vec<f64>,
    #[serde(default)]
    pub playback: Option<f64>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Set {
    Rule,
    Checked,
}

impl Set {
    pub fn name(self) -> &'static str {
        match self {
            Set::Rule => "rule",
            Set::Checked => "checked",
        }
    }
}

// One line of one driver, in um
#[derive(Clone, Debug, PartialEq)]
pub struct Net {
    pub cell: String,
    pub layer: String,
    pub length_um: f64,
    pub slew_ps: f64,
    pub far_ff: f64,
    pub set: Set,
    pub ci: bool,
    pub playback: bool,
    pub setting: String, // the slew or far load where it differs from the list's
}

impl Net {
    pub fn name(&self) -> String {
        format!(
            "{}/{}/{}um{}",
            self.cell, self.layer, self.length_um, self.setting
        )
    }
}

// Two lengths closer than this are the same line
const SAME_LENGTH_UM: f64 = 1e-6;

impl Nets {
    pub fn load(path: &Path) -> Result<Nets> {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Nets::parse(&text).with_context(|| format!("net list {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Nets> {
        let nets: Nets = toml::from_str(text)?;
        nets.check()?;
        Ok(nets)
    }

    fn check(&self) -> Result<()> {
        if !(self.slew_ps > 0.0 && self.slew_ps.is_finite()) {
            bail!("slew_ps {} must be above zero", self.slew_ps);
        }
        check_far(self.far_ff)?;
        if self.sections < 2 {
            bail!("sections {} must be at least 2", self.sections);
        }
        if self.converged <= self.sections {
            bail!(
                "converged {} must exceed sections {}",
                self.converged,
                self.sections
            );
        }
        if self.line.is_empty() {
            bail!("no [[line]] entry");
        }

        // one entry per driver, layer, slew and far load
        for (position, lines) in self.line.iter().enumerate() {
            let name = format!("{}/{}{}", lines.cell, lines.layer, self.setting(lines));
            if lines.cell.trim().is_empty() || lines.layer.trim().is_empty() {
                bail!("line entry {} has an empty cell or layer", position + 1);
            }
            if self.line[..position].iter().any(|other| {
                other.cell == lines.cell
                    && other.layer == lines.layer
                    && self.setting(other) == self.setting(lines)
            }) {
                bail!("{name} stands twice");
            }
            if let Some(slew) = lines.slew_ps {
                if !(slew > 0.0 && slew.is_finite()) {
                    bail!("{name}: slew_ps {slew} must be above zero");
                }
            }
            if let Some(far) = lines.far_ff {
                check_far(far).with_context(|| name.clone())?;
            }
            lines.check().with_context(|| name.clone())?;
        }

        // one playback length per layer
        for layer in self.layers() {
            let count = self
                .line
                .iter()
                .filter(|lines| lines.layer == layer && lines.playback.is_some())
                .count();
            if count != 1 {
                bail!("layer {layer} has {count} playback lengths, not one");
            }
        }
        Ok(())
    }

    // suffix of an entry whose slew or far load is its own
    fn setting(&self, lines: &Lines) -> String {
        let mut setting = String::new();
        if let Some(slew) = lines.slew_ps.filter(|&slew| slew != self.slew_ps) {
            setting.push_str(&format!("/{slew}ps"));
        }
        if let Some(far) = lines.far_ff.filter(|&far| far != self.far_ff) {
            setting.push_str(&format!("/{far}fF"));
        }
        setting
    }

    pub fn nets(&self) -> Vec<Net> {
        let mut nets = Vec::new();
        for lines in &self.line {
            for (set, lengths) in [(Set::Rule, &lines.rule), (Set::Checked, &lines.checked)] {
                for &length_um in lengths {
                    nets.push(Net {
                        cell: lines.cell.clone(),
                        layer: lines.layer.clone(),
                        length_um,
                        slew_ps: lines.slew_ps.unwrap_or(self.slew_ps),
                        far_ff: lines.far_ff.unwrap_or(self.far_ff),
                        setting: self.setting(lines),
                        set,
                        ci: lines.ci.iter().any(|&l| same(l, length_um)),
                        playback: lines.playback.is_some_and(|l| same(l, length_um)),
                    });
                }
            }
        }
        nets
    }

    // CI runs its own lengths, the release every length
    pub fn in_scope(&self, release: bool) -> Vec<Net> {
        self.nets()
            .into_iter()
            .filter(|net| release || net.ci)
            .collect()
    }

    pub fn cells(&self) -> Vec<String> {
        let mut cells: Vec<String> = Vec::new();
        for lines in &self.line {
            if !cells.contains(&lines.cell) {
                cells.push(lines.cell.clone());
            }
        }
        cells
    }

    pub fn layers(&self) -> Vec<String> {
        let mut layers: Vec<String> = Vec::new();
        for lines in &self.line {
            if !layers.contains(&lines.layer) {
                layers.push(lines.layer.clone());
            }
        }
        layers
    }
}

// The ladder rule's CT starts at 1e-4, so a line needs a far load
fn check_far(far: f64) -> Result<()> {
    if !(far > 0.0 && far.is_finite()) {
        bail!("far_ff {far} must be above zero, since the ladder rule starts at CT = 1e-4");
    }
    Ok(())
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() < SAME_LENGTH_UM
}

impl Lines {
    fn check(&self) -> Result<()> {
        for (list, lengths) in [
            ("rule", &self.rule),
            ("checked", &self.checked),
            ("ci", &self.ci),
        ] {
            for (position, &length) in lengths.iter().enumerate() {
                if !(length > 0.0 && length.is_finite()) {
                    bail!("{list} length {length} um must be above zero");
                }
                if lengths[..position].iter().any(|&other| same(other, length)) {
                    bail!("{list} length {length} um stands twice");
                }
            }
        }

        // the gate judges lengths that set nothing
        for &length in &self.checked {
            if self.rule.iter().any(|&other| same(other, length)) {
                bail!("length {length} um is both a rule and a checked length");
            }
        }
        for &length in &self.ci {
            if !self.checked.iter().any(|&other| same(other, length)) {
                bail!("ci length {length} um is not a checked length");
            }
        }
        if let Some(length) = self.playback {
            if !self.ci.iter().any(|&other| same(other, length)) {
                bail!("playback length {length} um is not a CI length");
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
corner = "tt"
slew_ps = 96.6
far_ff = 5.0
sections = 200
converged = 400

[[line]]
cell = "sg13g2_dfrbp_2"
layer = "Metal1"
rule = [1000, 3000]
checked = [1500, 2900]
ci = [1500, 2900]
playback = 1500
"#;

    fn with(from: &str, to: &str) -> Result<Nets> {
        assert!(GOOD.contains(from), "{from}");
        Nets::parse(&GOOD.replace(from, to))
    }

    fn refused(from: &str, to: &str, says: &str) {
        let error = format!("{:#}", with(from, to).unwrap_err());
        assert!(error.contains(says), "{error}");
    }

    #[test]
    fn lists_become_nets() {
        let nets = Nets::parse(GOOD).unwrap().nets();
        assert_eq!(nets.len(), 4);
        assert_eq!(nets[0].set, Set::Rule);
        assert_eq!(nets[3].name(), "sg13g2_dfrbp_2/Metal1/2900um");
        assert!(nets[3].ci && !nets[3].playback);
        assert!(nets[2].playback && nets[2].ci);
        assert!(!nets[0].ci);
    }

    #[test]
    fn shared_length_is_refused() {
        refused(
            "checked = [1500, 2900]",
            "checked = [1500, 3000]",
            "both a rule and a checked length",
        );
        assert!(with("checked = [1500, 2900]", "checked = [1500, 2900, 3000.001]").is_ok());
    }

    #[test]
    fn lengths_just_past_zero() {
        refused(
            "rule = [1000, 3000]",
            "rule = [0, 3000]",
            "must be above zero",
        );
        assert!(with("rule = [1000, 3000]", "rule = [1e-3, 3000]").is_ok());
        refused("rule = [1000, 3000]", "rule = [1000, 1000]", "stands twice");
    }

    #[test]
    fn ci_and_playback_are_checked_lengths() {
        refused(
            "ci = [1500, 2900]",
            "ci = [1500, 3000]",
            "ci length 3000 um is not a checked length",
        );
        refused(
            "playback = 1500",
            "playback = 1000",
            "playback length 1000 um is not a CI length",
        );
        refused("playback = 1500", "", "layer Metal1 has 0 playback lengths");
    }

    #[test]
    fn settings_just_past_their_limits() {
        refused("sections = 200", "sections = 1", "at least 2");
        refused("converged = 400", "converged = 200", "must exceed sections");
        assert!(with("converged = 400", "converged = 201").is_ok());
        refused("far_ff = 5.0", "far_ff = 0.0", "must be above zero");
        assert!(with("far_ff = 5.0", "far_ff = 1e-9").is_ok());
        refused("slew_ps = 96.6", "slew_ps = 0.0", "above zero");
    }

    #[test]
    fn an_entry_of_its_own_slew_or_far_load() {
        let heavy = "\n[[line]]\ncell = \"sg13g2_dfrbp_2\"\nlayer = \"Metal1\"\nfar_ff = 250.0\nslew_ps = 2507.4\nrule = []\nchecked = [1900]\n";
        let nets = Nets::parse(&format!("{GOOD}{heavy}")).unwrap().nets();
        let last = nets.last().unwrap();
        assert_eq!(last.name(), "sg13g2_dfrbp_2/Metal1/1900um/2507.4ps/250fF");
        assert_eq!((last.slew_ps, last.far_ff), (2507.4, 250.0));
        assert_eq!(nets[0].name(), "sg13g2_dfrbp_2/Metal1/1000um");
        assert_eq!((nets[0].slew_ps, nets[0].far_ff), (96.6, 5.0));

        // the list's own values are no new entry
        let same = heavy.replace("far_ff = 250.0\nslew_ps = 2507.4", "far_ff = 5.0");
        let error = format!("{:#}", Nets::parse(&format!("{GOOD}{same}")).unwrap_err());
        assert!(
            error.contains("sg13g2_dfrbp_2/Metal1 stands twice"),
            "{error}"
        );
        for bad in ["far_ff = 0.0", "slew_ps = 0.0", "slew_ps = -1.0"] {
            let text = heavy.replace("far_ff = 250.0", bad);
            assert!(Nets::parse(&format!("{GOOD}{text}")).is_err(), "{bad}");
        }
    }

    #[test]
    fn garbled_and_repeated_entries_are_refused() {
        assert!(with("slew_ps = 96.6", "slew_ps = fast").is_err());
        assert!(with("far_ff = 5.0", "far_ff = 5.0\nfar_load = 1").is_err());
        assert!(with("corner = \"tt\"\n", "").is_err());
        let twice = format!("{GOOD}\n[[line]]\ncell = \"sg13g2_dfrbp_2\"\nlayer = \"Metal1\"\nrule = [10]\nchecked = [20]\n");
        let error = format!("{:#}", Nets::parse(&twice).unwrap_err());
        assert!(error.contains("stands twice"), "{error}");
    }
}
