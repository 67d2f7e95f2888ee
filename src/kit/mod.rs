use anyhow::{anyhow, bail, Context, Result};
use sha2::{Digest, Sha256};
use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

mod netlist;
pub mod output_stage;

pub use netlist::{check_ports, netlist_path, read_netlist, write_cell_netlists};

pub const KIT_NAME: &str = "ihp-sg13g2";
pub const MODEL_FILE_LIMIT: usize = 64; // files followed from one corner section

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

    // Only a kit corner equal in every field counts, because only those have a kit
    // Liberty header to match.
    pub fn shipped(&self) -> bool {
        kit_corner(&self.name).is_ok_and(|kit| kit == *self)
    }
}

// A relative PDK_ROOT is made absolute once, before any thread starts, because
// worker folders and ngspice children would resolve it from their own folders.
pub fn absolute_pdk_root() -> Result<()> {
    let Some(root) = std::env::var_os("PDK_ROOT") else {
        return Ok(());
    };
    if root.is_empty() || Path::new(&root).is_absolute() {
        return Ok(());
    }
    let absolute = std::path::absolute(&root)
        .with_context(|| format!("resolving PDK_ROOT {}", Path::new(&root).display()))?;
    std::env::set_var("PDK_ROOT", absolute);
    Ok(())
}

pub fn kit_corner(name: &str) -> Result<Corner> {
    let (process, vdd, temp) = match name {
        "tt" => ("tt", 1.20, 25.0),
        "ss" => ("ss", 1.08, 125.0),
        "ff" => ("ff", 1.32, -40.0),
        _ => bail!("unknown corner '{name}': the kit corners are tt, ss and ff"),
    };
    Ok(Corner {
        name: name.into(),
        process: process.into(),
        vdd,
        temp,
    })
}

impl Kit {
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit> {
        if name != KIT_NAME {
            bail!("kit '{name}' is not supported: BUSARC characterises {KIT_NAME} only");
        }
        let root = std::path::absolute(pdk_root)
            .with_context(|| format!("resolving PDK_ROOT {}", pdk_root.display()))?
            .join(name);
        if !root.is_dir() {
            bail!("kit '{name}' not found under {}", pdk_root.display());
        }
        let kit = Kit {
            name: name.into(),
            root,
        };
        for path in [
            kit.stdcell_spice(),
            kit.corner_lib(),
            kit.spiceinit(),
            kit.lef(),
        ] {
            if !path.is_file() {
                bail!("kit '{name}' is missing {}", path.display());
            }
        }
        Ok(kit)
    }

    pub fn from_env(name: &str) -> Result<Kit> {
        let root = std::env::var_os("PDK_ROOT").ok_or_else(|| anyhow!("PDK_ROOT is not set"))?;
        if root.is_empty() {
            bail!("PDK_ROOT is set but empty");
        }
        Kit::open(Path::new(&root), name)
    }

    pub fn stdcell_spice(&self) -> PathBuf {
        self.root
            .join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    pub fn lef(&self) -> PathBuf {
        self.root
            .join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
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

    // MODEL FILES
    // Every file that the corner section pulls in is checked before the first deck.
    // A missing one would fail every deck alike and be named only in the ngspice logs.
    pub fn check_models(&self, corner: &Corner) -> Result<()> {
        let init = self.read_spiceinit()?;
        for (path, line) in &init.osdi {
            if !path.is_file() {
                bail!(
                    "{} line {line}: OSDI file {} is missing",
                    self.spiceinit().display(),
                    path.display()
                );
            }
        }

        let corner_lib = self.corner_lib();
        let name = corner_lib
            .file_name()
            .unwrap_or_default()
            .to_string_lossy()
            .into_owned();
        let Some(found) = resolve(&name, None, &init.sourcepath) else {
            bail!(
                "{name} is on no folder of the sourcepath that {} sets ({})",
                self.spiceinit().display(),
                shown(&init.sourcepath)
            );
        };
        let section = corner.section();
        let lines = section_lines(&found, &section)?
            .ok_or_else(|| anyhow!("{} has no section {section}", found.display()))?;
        let source = (found.clone(), Some(section.to_ascii_lowercase()));
        let mut walk = Walk {
            sourcepath: &init.sourcepath,
            visited: BTreeSet::from([source.clone()]),
            open: vec![source],
        };
        walk.follow(&found, lines)
    }

    fn read_spiceinit(&self) -> Result<SpiceInit> {
        let path = self.spiceinit();
        let text = read(&path)?;
        let pdk_root = self
            .root
            .parent()
            .ok_or_else(|| anyhow!("kit root {} has no parent", self.root.display()))?;
        let file = InitFile {
            path: &path,
            pdk_root,
            kit: &self.name,
        };

        let mut init = SpiceInit {
            sourcepath: Vec::new(),
            osdi: Vec::new(),
        };
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let line = line.trim();
            let mut words = line.split_whitespace();
            let command = words.next().unwrap_or("").to_ascii_lowercase();
            let rest = line[command.len()..].trim();
            match command.as_str() {
                "set" | "setcs" if rest.starts_with("sourcepath") => {
                    init.sourcepath = file.sourcepath(rest, number, &init.sourcepath)?;
                }
                "osdi" => init.osdi.push((file.osdi(rest, number)?, number)),
                _ => {}
            }
        }
        Ok(init)
    }

    pub fn subckt(&self, cell: &str) -> Result<Netlist> {
        let path = self.stdcell_spice();
        let text = read(&path)?;
        let netlist =
            extract_subckt(&text, cell).with_context(|| format!("in {}", path.display()))?;
        Ok(Netlist {
            source_sha256: sha256_hex(text.as_bytes()),
            ..netlist
        })
    }

    // everything a run reads besides the deck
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

struct SpiceInit {
    sourcepath: Vec<PathBuf>,
    osdi: Vec<(PathBuf, usize)>, // file, line
}

struct InitFile<'a> {
    path: &'a Path,
    pdk_root: &'a Path,
    kit: &'a str,
}

impl InitFile<'_> {
    fn expand(&self, word: &str, line: usize) -> Result<PathBuf> {
        let word = word.trim_matches(|c| c == '\'' || c == '"');
        let expanded = word
            .replace("$PDK_ROOT", &self.pdk_root.to_string_lossy())
            .replace("$PDK", self.kit);
        if expanded.contains('$') {
            bail!("{} line {line}: {word} names a variable other than $PDK_ROOT, $PDK and $sourcepath", self.path.display());
        }
        Ok(PathBuf::from(expanded))
    }

    // $sourcepath stands for the list so far, and a list without it replaces that list.
    fn sourcepath(&self, rest: &str, line: usize, previous: &[PathBuf]) -> Result<Vec<PathBuf>> {
        let list = rest["sourcepath".len()..]
            .trim_start()
            .trim_start_matches('=')
            .trim();
        let Some(list) = list
            .strip_prefix('(')
            .and_then(|list| list.strip_suffix(')'))
        else {
            bail!(
                "{} line {line}: sourcepath is not a list in parentheses",
                self.path.display()
            );
        };
        let mut paths = Vec::new();
        for word in list.split_whitespace() {
            if word == "$sourcepath" {
                paths.extend(previous.iter().cloned());
            } else {
                paths.push(self.expand(word, line)?);
            }
        }
        Ok(paths)
    }

    fn osdi(&self, rest: &str, line: usize) -> Result<PathBuf> {
        let file = self.expand(rest, line)?;
        if !file.is_absolute() {
            bail!("{} line {line}: OSDI file {} is not an absolute path, so ngspice would look for it in each worker folder", self.path.display(), file.display());
        }
        Ok(file)
    }
}

type Source = (PathBuf, Option<String>); // file, section

struct Walk<'a> {
    sourcepath: &'a [PathBuf],
    visited: BTreeSet<Source>,
    open: Vec<Source>, // chain down to the file being read
}

impl Walk<'_> {
    // .include and .lib lines of one file
    fn follow(&mut self, file: &Path, lines: Vec<(usize, String)>) -> Result<()> {
        for (number, line) in lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            let command = words[0].to_ascii_lowercase();
            let (name, section) = match (command.as_str(), words.as_slice()) {
                (command, [_, name, ..]) if command.starts_with(".inc") => (unquote(name), None),
                (".lib", [_, name, section, ..]) => (unquote(name), Some(unquote(section))),
                _ => continue,
            };
            let here = || format!("{} line {number}", file.display());
            let Some(found) = resolve(name, file.parent(), self.sourcepath) else {
                bail!(
                    "{}: model file {name} is missing (looked beside the file that names it and on the sourcepath {})",
                    here(),
                    shown(self.sourcepath)
                );
            };
            let source = (found.clone(), section.map(str::to_ascii_lowercase));
            if self.open.contains(&source) {
                bail!("{}: {name} includes itself", here());
            }
            if !self.visited.insert(source.clone()) {
                continue;
            }
            if self.visited.len() > MODEL_FILE_LIMIT {
                bail!(
                    "{}: more than {MODEL_FILE_LIMIT} model files follow from the corner section",
                    here()
                );
            }
            let inner = match section {
                Some(section) => section_lines(&found, section)
                    .with_context(here)?
                    .ok_or_else(|| {
                        anyhow!("{}: {} has no section {section}", here(), found.display())
                    })?,
                None => whole_lines(&found).with_context(here)?,
            };
            self.open.push(source);
            self.follow(&found, inner)?;
            self.open.pop();
        }
        Ok(())
    }
}

// numbered lines of one .lib section
fn section_lines(path: &Path, section: &str) -> Result<Option<Vec<(usize, String)>>> {
    let text = read(path)?;
    let mut inside = false;
    let mut lines = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [command, name]
                if command.eq_ignore_ascii_case(".lib")
                    && unquote(name).eq_ignore_ascii_case(section) =>
            {
                inside = true
            }
            [command, ..] if inside && command.to_ascii_lowercase().starts_with(".endl") => {
                return Ok(Some(lines))
            }
            [command, ..] if inside && command.starts_with('.') => {
                lines.push((index + 1, line.trim().to_string()))
            }
            _ => {}
        }
    }
    if inside {
        bail!("{}: section {section} has no .endl", path.display());
    }
    Ok(None)
}

// The sections that an included file defines are left out, because they count only
// where a .lib line names them.
fn whole_lines(path: &Path) -> Result<Vec<(usize, String)>> {
    let text = read(path)?;
    let mut defining = false;
    let mut lines = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [command, _] if command.eq_ignore_ascii_case(".lib") => defining = true,
            [command, ..] if command.to_ascii_lowercase().starts_with(".endl") => defining = false,
            [command, ..] if !defining && command.starts_with('.') => {
                lines.push((index + 1, line.trim().to_string()))
            }
            _ => {}
        }
    }
    Ok(lines)
}

// Same order as ngspice: worker folder (never holds a model file), each
// sourcepath folder, then the folder of the file that names it.
fn resolve(name: &str, beside: Option<&Path>, sourcepath: &[PathBuf]) -> Option<PathBuf> {
    let name = Path::new(name);
    if name.is_absolute() {
        return name.is_file().then(|| name.to_path_buf());
    }
    sourcepath
        .iter()
        .map(PathBuf::as_path)
        .chain(beside)
        .map(|folder| folder.join(name))
        .find(|path| path.is_file())
}

fn unquote(word: &str) -> &str {
    word.trim_matches(|c| c == '"' || c == '\'')
}

// each folder once, in order
fn shown(paths: &[PathBuf]) -> String {
    let mut shown: Vec<String> = Vec::new();
    for path in paths {
        let path = path.display().to_string();
        if !shown.contains(&path) {
            shown.push(path);
        }
    }
    shown.join(", ")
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
    if lines
        .last()
        .map(|l| !l.to_ascii_lowercase().starts_with(".ends"))
        .unwrap_or(true)
    {
        bail!("subcircuit {cell} has no .ends");
    }
    lines.push(String::new());
    Ok(Netlist {
        cell: cell.into(),
        ports,
        text: lines.join("\n"),
        source_sha256: String::new(),
    })
}

pub fn lef_size(text: &str, cell: &str) -> Result<(f64, f64)> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width
                    .parse()
                    .with_context(|| format!("LEF SIZE of {cell}"))?;
                let height: f64 = height
                    .parse()
                    .with_context(|| format!("LEF SIZE of {cell}"))?;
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

    #[test]
    fn shipped_corners_are_the_kit_corners() {
        for name in ["tt", "ss", "ff"] {
            assert!(kit_corner(name).unwrap().shipped(), "{name}");
        }
        let mut corner = kit_corner("tt").unwrap();
        corner.vdd = 1.1;
        assert!(!corner.shipped());
        let mut corner = kit_corner("ss").unwrap();
        corner.name = "ss_cold".into();
        assert!(!corner.shipped());
    }

    // MODEL FILES
    // temporary kit tree for Kit::open
    struct FakeKit {
        pdk_root: PathBuf,
    }

    impl FakeKit {
        fn new(name: &str, corner_lib: &str, spiceinit: &str) -> FakeKit {
            static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
            let count = COUNT.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
            let pdk_root = std::env::temp_dir()
                .join(format!("busarc-kit-{}-{count}-{name}", std::process::id()));
            let _ = fs::remove_dir_all(&pdk_root);
            let fake = FakeKit { pdk_root };
            for path in [
                "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
                "libs.tech/ngspice/osdi/psp103.osdi",
            ] {
                fake.write(path, "");
            }
            fake.write("libs.tech/ngspice/models/cornerMOSlv.lib", corner_lib);
            fake.write("libs.tech/ngspice/.spiceinit", spiceinit);
            fake
        }

        fn write(&self, path: &str, text: &str) -> PathBuf {
            let path = self.pdk_root.join(KIT_NAME).join(path);
            fs::create_dir_all(path.parent().unwrap()).unwrap();
            fs::write(&path, text).unwrap();
            path
        }

        fn check(&self, process: &str) -> Result<()> {
            let mut corner = kit_corner("tt").unwrap();
            corner.process = process.into();
            Kit::open(&self.pdk_root, KIT_NAME)
                .unwrap()
                .check_models(&corner)
        }
    }

    impl Drop for FakeKit {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.pdk_root);
        }
    }

    const SPICEINIT: &str = "* sourcepath as the kit sets it\nsetcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )\n\nosdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n";
    const CORNER_LIB: &str = "* corners\n.LIB mos_tt\n  .param a = 1\n  .include mos_mod.lib\n.ENDL mos_tt\n\n.LIB mos_ss\n  .include \"mos_missing.lib\"\n.ENDL mos_ss\n\n.LIB mos_ff\n  .lib 'extra.lib' fast\n.ENDL mos_ff\n";
    const MOS_MOD: &str = ".subckt n d g s b\n.include mos_parm.lib\n.ends\n.subckt p d g s b\n.include mos_parm.lib\n.ends\n.lib unused\n.include never_there.lib\n.endl\n";

    fn fake_kit(name: &str) -> FakeKit {
        let fake = FakeKit::new(name, CORNER_LIB, SPICEINIT);
        fake.write("libs.tech/ngspice/models/mos_mod.lib", MOS_MOD);
        fake.write("libs.tech/ngspice/models/mos_parm.lib", "* parameters\n");
        fake.write(
            "libs.tech/ngspice/models/extra.lib",
            "* sections\n.lib fast\n.include mos_mod.lib\n.endl fast\n",
        );
        fake
    }

    #[test]
    fn model_files_are_followed_through_the_section() {
        let fake = fake_kit("followed");
        fake.check("tt").unwrap();
        fake.check("ff").unwrap();

        let message = format!("{:#}", fake.check("ss").unwrap_err());
        assert!(
            message.contains("cornerMOSlv.lib line 8: model file mos_missing.lib is missing"),
            "{message}"
        );

        let message = format!("{:#}", fake.check("xx").unwrap_err());
        assert!(
            message.contains("cornerMOSlv.lib has no section mos_xx"),
            "{message}"
        );
    }

    #[test]
    fn missing_file_deeper_down_is_named_with_its_includer() {
        let fake = fake_kit("deeper");
        fs::remove_file(
            fake.pdk_root
                .join(KIT_NAME)
                .join("libs.tech/ngspice/models/mos_parm.lib"),
        )
        .unwrap();
        let message = format!("{:#}", fake.check("tt").unwrap_err());
        assert!(
            message.contains("mos_mod.lib line 2: model file mos_parm.lib is missing"),
            "{message}"
        );
        assert!(message.contains("libs.tech/ngspice/models"), "{message}");
    }

    #[test]
    fn missing_lib_section_is_named() {
        let fake = fake_kit("section");
        fake.write(
            "libs.tech/ngspice/models/extra.lib",
            "* sections\n.lib slow\n.endl slow\n",
        );
        let message = format!("{:#}", fake.check("ff").unwrap_err());
        assert!(
            message.contains("cornerMOSlv.lib line 12: ")
                && message.contains("extra.lib has no section fast"),
            "{message}"
        );

        fake.write(
            "libs.tech/ngspice/models/extra.lib",
            "* sections\n.lib fast\n.include mos_mod.lib\n",
        );
        let message = format!("{:#}", fake.check("ff").unwrap_err());
        assert!(message.contains("section fast has no .endl"), "{message}");
    }

    #[test]
    fn file_beside_its_includer_is_found() {
        let fake = FakeKit::new(
            "beside",
            ".lib mos_tt\n.include sub/deeper.lib\n.endl\n",
            SPICEINIT,
        );
        fake.write(
            "libs.tech/ngspice/models/sub/deeper.lib",
            ".include leaf.lib\n",
        );
        fake.write("libs.tech/ngspice/models/sub/leaf.lib", "* leaf\n");
        fake.check("tt").unwrap();
        fs::remove_file(
            fake.pdk_root
                .join(KIT_NAME)
                .join("libs.tech/ngspice/models/sub/leaf.lib"),
        )
        .unwrap();
        let message = format!("{:#}", fake.check("tt").unwrap_err());
        assert!(
            message.contains("deeper.lib line 1: model file leaf.lib is missing"),
            "{message}"
        );
    }

    #[test]
    fn include_loop_is_refused() {
        let fake = FakeKit::new(
            "loop",
            ".lib mos_tt\n.include first.lib\n.endl\n",
            SPICEINIT,
        );
        fake.write(
            "libs.tech/ngspice/models/first.lib",
            ".include second.lib\n",
        );
        fake.write(
            "libs.tech/ngspice/models/second.lib",
            "* back\n.inc first.lib\n",
        );
        let message = format!("{:#}", fake.check("tt").unwrap_err());
        assert!(
            message.contains("second.lib line 2: first.lib includes itself"),
            "{message}"
        );
    }

    // chain just inside and past MODEL_FILE_LIMIT
    #[test]
    fn model_file_count_just_inside_and_past() {
        for (files, passes) in [(MODEL_FILE_LIMIT - 1, true), (MODEL_FILE_LIMIT, false)] {
            let fake = FakeKit::new(
                "chain",
                ".lib mos_tt\n.include chain_1.lib\n.endl\n",
                SPICEINIT,
            );
            for number in 1..=files {
                let next = if number < files {
                    format!(".include chain_{}.lib\n", number + 1)
                } else {
                    String::new()
                };
                fake.write(
                    &format!("libs.tech/ngspice/models/chain_{number}.lib"),
                    &next,
                );
            }
            let result = fake.check("tt");
            assert_eq!(result.is_ok(), passes, "{files} files: {result:?}");
            if let Err(error) = result {
                assert!(
                    error
                        .to_string()
                        .contains(&format!("more than {MODEL_FILE_LIMIT} model files")),
                    "{error}"
                );
            }
        }
    }

    #[test]
    fn spiceinit_paths_are_checked() {
        let fake = fake_kit("osdi");
        fs::remove_file(
            fake.pdk_root
                .join(KIT_NAME)
                .join("libs.tech/ngspice/osdi/psp103.osdi"),
        )
        .unwrap();
        let message = format!("{:#}", fake.check("tt").unwrap_err());
        assert!(
            message.contains(".spiceinit line 4: OSDI file")
                && message.contains("psp103.osdi is missing"),
            "{message}"
        );

        for (text, expected) in [
            (
                "setcs sourcepath = ( $HOME/models )\n",
                "line 1: $HOME/models names a variable other than",
            ),
            (
                "osdi 'psp103.osdi'\n",
                "line 1: OSDI file psp103.osdi is not an absolute path",
            ),
            (
                "setcs sourcepath = $PDK_ROOT/$PDK/libs.tech/ngspice/models\n",
                "line 1: sourcepath is not a list in parentheses",
            ),
            (
                "* no sourcepath\n",
                "cornerMOSlv.lib is on no folder of the sourcepath",
            ),
        ] {
            let fake = FakeKit::new("spiceinit", CORNER_LIB, text);
            let message = format!("{:#}", fake.check("tt").unwrap_err());
            assert!(message.contains(expected), "{text}: {message}");
        }

        // later sourcepath line without $sourcepath
        let replaced = format!("{SPICEINIT}setcs sourcepath = ( $PDK_ROOT/$PDK/libs.ref )\n");
        let fake = FakeKit::new("replaced", CORNER_LIB, &replaced);
        let message = format!("{:#}", fake.check("tt").unwrap_err());
        assert!(
            message.contains("is on no folder of the sourcepath"),
            "{message}"
        );
    }

    #[test]
    fn real_kit_models_pass_at_every_corner() {
        let kit = Kit::from_env(KIT_NAME).unwrap();
        for name in ["tt", "ss", "ff"] {
            kit.check_models(&kit_corner(name).unwrap()).unwrap();
        }
    }

    #[test]
    fn relative_pdk_root_gives_an_absolute_kit_root() {
        let pdk_root = std::path::absolute(
            std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit root for this test"),
        )
        .unwrap();
        let here = std::env::current_dir().unwrap();
        let mut relative = PathBuf::new();
        for _ in here.components().skip(1) {
            relative.push("..");
        }
        relative.push(pdk_root.strip_prefix("/").unwrap());
        assert!(relative.is_relative());

        let kit = Kit::open(&relative, KIT_NAME).unwrap();
        assert!(kit.root.is_absolute(), "{}", kit.root.display());
        assert!(kit.corner_lib().is_file());
        kit.check_models(&kit_corner("tt").unwrap()).unwrap();
    }
}
