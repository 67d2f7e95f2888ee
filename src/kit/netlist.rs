use super::{Kit, Netlist};
use crate::cell::CellDef;
use anyhow::{anyhow, Context, Result};
use std::path::{Path, PathBuf};

pub fn netlist_path(build: &Path, cell: &str) -> PathBuf {
    build.join("netlists").join(format!("{cell}.sp"))
}

pub fn write_cell_netlists(build: &Path, kit: &str, cells: &[String]) -> Result<()> {
    let kit = Kit::from_env(kit)?;
    for cell in cells {
        let netlist = kit.subckt(cell)?;
        let text = format!(
            "* {} sha256 {}\n{}",
            "sg13g2_stdcell.spice", netlist.source_sha256, netlist.text
        );
        let path = netlist_path(build, cell);
        crate::files::write_atomic(&path, text)?;
        eprintln!("netlist {cell}: {}", path.display());
    }
    Ok(())
}

// The error names the netlist file, the kit file it was cut from and the cell table.
pub fn check_ports(
    cell: &CellDef,
    netlist: &Netlist,
    file: &Path,
    cell_table: &Path,
) -> Result<()> {
    cell.check_ports(&netlist.ports).with_context(|| {
        let source = std::fs::read_to_string(file)
            .ok()
            .and_then(|text| {
                match text
                    .lines()
                    .next()?
                    .split_whitespace()
                    .collect::<Vec<_>>()
                    .as_slice()
                {
                    ["*", source, "sha256", _] => Some(format!(" (cut from {source})")),
                    _ => None,
                }
            })
            .unwrap_or_default();
        format!(
            "cell {}: the subcircuit in {}{source} does not match its pins in {}",
            cell.name,
            file.display(),
            cell_table.display()
        )
    })
}

pub fn read_netlist(build: &Path, cell: &str) -> Result<Netlist> {
    let path = netlist_path(build, cell);
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("reading {} (run `busarc netlists` first)", path.display()))?;
    let source = text
        .lines()
        .next()
        .and_then(|line| line.split_whitespace().last())
        .filter(|word| word.len() == 64)
        .ok_or_else(|| anyhow!("{} has no kit digest line", path.display()))?;
    let netlist = crate::kit::extract_subckt(&text, cell)
        .with_context(|| format!("in {}", path.display()))?;
    Ok(Netlist {
        source_sha256: source.to_string(),
        ..netlist
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn garbled_netlist_is_named() {
        let build = std::env::temp_dir().join(format!("busarc-netlist-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        let path = netlist_path(&build, "sg13g2_dfrbp_1");
        let error = format!("{:#}", read_netlist(&build, "sg13g2_dfrbp_1").unwrap_err());
        assert!(
            error.contains(&path.display().to_string()) && error.contains("busarc netlists"),
            "{error}"
        );

        let digest = format!("* sg13g2_stdcell.spice sha256 {}\n", "0".repeat(64));
        let subckt = ".subckt sg13g2_dfrbp_1 Q D CLK RESET_B VDD VSS\nXN Q D VSS VSS sg13_lv_nmos w=1u l=130n\n";
        for (text, word) in [
            (format!("{subckt}.ends\n"), "no kit digest line"),
            (format!("{digest}{subckt}"), ".ends"),
            (String::new(), "no kit digest line"),
        ] {
            crate::files::write_atomic(&path, &text).unwrap();
            let error = format!("{:#}", read_netlist(&build, "sg13g2_dfrbp_1").unwrap_err());
            assert!(
                error.contains(&path.display().to_string()) && error.contains(word),
                "{error}"
            );
        }
        crate::files::write_atomic(&path, format!("{digest}{subckt}.ends\n")).unwrap();
        assert_eq!(
            read_netlist(&build, "sg13g2_dfrbp_1").unwrap().ports,
            ["Q", "D", "CLK", "RESET_B", "VDD", "VSS"]
        );
        let _ = std::fs::remove_dir_all(&build);
    }
}
