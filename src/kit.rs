use anyhow::{anyhow, bail, Context, Result};
use sha2::{Digest, Sha256};
use std::fs;
use std::path::{Path, PathBuf};

pub const KIT_NAME: &str = "ihp-sg13g2";

#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String, // tt ss ff
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Debug)]
pub struct Netlist {
    pub cell: String,
    pub ports: Vec<String>,
    pub text: String,
    pub source_sha256: String,
}

impl Corner {
    pub fn section(&self) -> String {
        format!("mos_{}", self.process)
    }

    // Temperatures outside the model range still run, but every output says so.
    pub fn extrapolated(&self) -> bool {
        self.temp < -40.0 || self.temp > 125.0
    }
}

pub fn kit_corner(name: &str) -> Result<Corner> {
    let (process, vdd, temp) = match name {
        "tt" => ("tt", 1.20, 25.0),
        "ss" => ("ss", 1.08, 125.0),
        "ff" => ("ff", 1.32, -40.0),
        _ => bail!("unknown corner '{name}': the kit corners are tt, ss and ff"),
    };
    Ok(Corner { name: name.into(), process: process.into(), vdd, temp })
}

impl Kit {
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit> {
        if name != KIT_NAME {
            bail!("kit '{name}' is not supported: BUSARC characterises {KIT_NAME} only");
        }
        let root = pdk_root.join(name);
        if !root.is_dir() {
            bail!("kit '{name}' not found under {}", pdk_root.display());
        }
        let kit = Kit { name: name.into(), root };
        for path in [kit.stdcell_spice(), kit.corner_lib(), kit.spiceinit(), kit.lef()] {
            if !path.is_file() {
                bail!("kit '{name}' is missing {}", path.display());
            }
        }
        Ok(kit)
    }

    pub fn from_env(name: &str) -> Result<Kit> {
        let root = std::env::var("PDK_ROOT").map_err(|_| anyhow!("PDK_ROOT is not set"))?;
        Kit::open(Path::new(&root), name)
    }

    pub fn stdcell_spice(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    pub fn lef(&self) -> PathBuf {
        self.root.join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    }

    pub fn corner_lib(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/models/cornerMOSlv.lib")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.root.join("libs.tech/ngspice/.spiceinit")
    }

    pub fn itf(&self) -> PathBuf {
        self.root.join("libs.tech/parasitics/itf/sg13g2_typ.itf")
    }

    pub fn liberty(&self, process: &str) -> Result<PathBuf> {
        let file = match process {
            "tt" => "sg13g2_stdcell_typ_1p20V_25C.lib",
            "ss" => "sg13g2_stdcell_slow_1p08V_125C.lib",
            "ff" => "sg13g2_stdcell_fast_1p32V_m40C.lib",
            _ => bail!("no kit Liberty for process '{process}'"),
        };
        let path = self.root.join("libs.ref/sg13g2_stdcell/lib").join(file);
        if !path.is_file() {
            bail!("kit '{}' is missing {}", self.name, path.display());
        }
        Ok(path)
    }

    pub fn check_section(&self, corner: &Corner) -> Result<()> {
        let text = read(&self.corner_lib())?;
        let wanted = corner.section();
        let found = text.lines().any(|line| {
            let mut words = line.split_whitespace();
            matches!(words.next(), Some(w) if w.eq_ignore_ascii_case(".lib"))
                && words.next().is_some_and(|w| w.eq_ignore_ascii_case(&wanted))
        });
        if !found {
            bail!("{} has no section {wanted}", self.corner_lib().display());
        }
        Ok(())
    }

    pub fn subckt(&self, cell: &str) -> Result<Netlist> {
        let path = self.stdcell_spice();
        let text = read(&path)?;
        let netlist = extract_subckt(&text, cell)
            .with_context(|| format!("in {}", path.display()))?;
        Ok(Netlist { source_sha256: sha256_hex(text.as_bytes()), ..netlist })
    }

    // Digest of everything that decides a simulation besides the deck text.
    pub fn model_digest(&self) -> Result<String> {
        let mut files = Vec::new();
        for dir in ["libs.tech/ngspice/models", "libs.tech/ngspice/osdi"] {
            let dir = self.root.join(dir);
            for entry in fs::read_dir(&dir).with_context(|| format!("reading {}", dir.display()))? {
                files.push(entry?.path());
            }
        }
        files.push(self.spiceinit());
        files.sort();
        let mut hasher = Sha256::new();
        for file in files {
            let bytes = fs::read(&file).with_context(|| format!("reading {}", file.display()))?;
            hasher.update(file.file_name().unwrap_or_default().as_encoded_bytes());
            hasher.update(sha256_hex(&bytes).as_bytes());
        }
        Ok(hex(&hasher.finalize()))
    }

    pub fn lef_area(&self, cell: &str) -> Result<f64> {
        let path = self.lef();
        lef_size(&read(&path)?, cell)
            .map(|(width, height)| width * height)
            .with_context(|| format!("in {}", path.display()))
    }
}

pub fn extract_subckt(text: &str, cell: &str) -> Result<Netlist> {
    let mut lines = Vec::new();
    let mut ports = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        let mut words = line.split_whitespace();
        let first = words.next().unwrap_or("").to_ascii_lowercase();
        if !inside && first == ".subckt" && words.next() == Some(cell) {
            inside = true;
            ports = words.map(str::to_string).collect();
        }
        if inside {
            lines.push(line.trim_end().to_string());
            if first == ".ends" {
                break;
            }
        }
    }
    if !inside {
        bail!("no subcircuit {cell}");
    }
    if lines.last().map(|l| !l.to_ascii_lowercase().starts_with(".ends")).unwrap_or(true) {
        bail!("subcircuit {cell} has no .ends");
    }
    lines.push(String::new());
    Ok(Netlist { cell: cell.into(), ports, text: lines.join("\n"), source_sha256: String::new() })
}

pub fn lef_size(text: &str, cell: &str) -> Result<(f64, f64)> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width.parse().with_context(|| format!("LEF SIZE of {cell}"))?;
                let height: f64 = height.parse().with_context(|| format!("LEF SIZE of {cell}"))?;
                return Ok((width, height));
            }
            ["END", name, ..] if inside && *name == cell => break,
            _ => {}
        }
    }
    bail!("no LEF SIZE for {cell}")
}

pub fn read(path: &Path) -> Result<String> {
    fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))
}

pub fn sha256_hex(bytes: &[u8]) -> String {
    hex(&Sha256::digest(bytes))
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const SPICE: &str = "* lib\n.subckt inv_a Y A VDD VSS\nXN Y A VSS VSS nmos\n.ends\n.subckt dff_b Q CLK D VDD VSS\nXN Q D VSS VSS nmos\n.ends\n";

    #[test]
    fn nokit_is_refused() {
        let error = Kit::open(Path::new("/nonexistent"), "nokit").unwrap_err();
        assert!(error.to_string().contains("nokit"), "{error}");
    }

    #[test]
    fn missing_kit_root_is_named() {
        let error = Kit::open(Path::new("/nonexistent"), KIT_NAME).unwrap_err();
        assert!(error.to_string().contains("not found"), "{error}");
    }

    #[test]
    fn subckt_is_cut_with_ports() {
        let netlist = extract_subckt(SPICE, "dff_b").unwrap();
        assert_eq!(netlist.ports, ["Q", "CLK", "D", "VDD", "VSS"]);
        assert!(netlist.text.starts_with(".subckt dff_b"));
        assert!(netlist.text.trim_end().ends_with(".ends"));
        assert!(!netlist.text.contains("inv_a"));
    }

    #[test]
    fn missing_or_open_subckt_fails() {
        assert!(extract_subckt(SPICE, "dff_c").is_err());
        assert!(extract_subckt(".subckt dff_c Q D\nXN Q D 0 0 n\n", "dff_c").is_err());
    }

    #[test]
    fn lef_size_is_read() {
        let lef = "MACRO a\n  SIZE 1 BY 2 ;\nEND a\nMACRO b\n  CLASS CORE ;\n  SIZE 13.92 BY 3.78 ;\nEND b\n";
        assert_eq!(lef_size(lef, "b").unwrap(), (13.92, 3.78));
        assert!(lef_size(lef, "c").is_err());
        assert!(lef_size("MACRO c\n SIZE x BY 2 ;\nEND c\n", "c").is_err());
    }

    #[test]
    fn corners_and_extrapolation() {
        assert_eq!(kit_corner("ss").unwrap().vdd, 1.08);
        assert!(kit_corner("nokit").is_err());
        let mut corner = kit_corner("tt").unwrap();
        corner.temp = 125.0;
        assert!(!corner.extrapolated());
        corner.temp = 125.5;
        assert!(corner.extrapolated());
        corner.temp = -40.0;
        assert!(!corner.extrapolated());
        corner.temp = -40.5;
        assert!(corner.extrapolated());
    }
}
