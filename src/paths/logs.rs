use anyhow::{bail, Result};

// Match the bare words, because Yosys, ABC and OpenSTA each format their
// warnings and errors differently. Any line that holds either word fails.
pub fn alarms(text: &str) -> Vec<(usize, &str)> {
    text.lines()
        .enumerate()
        .filter(|(_, line)| {
            let lower = line.to_ascii_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .map(|(number, line)| (number + 1, line))
        .collect()
}

pub fn check(tool: &str, log: &str, text: &str) -> Result<()> {
    let found = alarms(text);
    if found.is_empty() {
        return Ok(());
    }
    let shown: Vec<String> = found
        .iter()
        .take(8)
        .map(|(number, line)| format!("  {number}: {line}"))
        .collect();
    let more = match found.len() {
        0..=8 => String::new(),
        count => format!("\n  and {} more", count - 8),
    };
    bail!(
        "{tool} printed {} warning or error lines (log {log}):\n{}{more}",
        found.len(),
        shown.join("\n")
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases")
            .join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|_| panic!("cannot read {}", path.display()))
    }

    #[test]
    fn captured_yosys_warning_fails() {
        let text = case("yosys_abc_warning.txt");
        let lines: Vec<usize> = alarms(&text).iter().map(|(number, _)| *number).collect();
        assert_eq!(lines, vec![7, 8, 16]);
        let message = format!("{:#}", check("yosys", "yosys.log", &text).unwrap_err());
        assert!(
            message.starts_with("yosys printed 3 warning or error lines (log yosys.log)"),
            "{message}"
        );
        assert!(
            message.contains("Merged scl conversion failed"),
            "{message}"
        );
    }

    #[test]
    fn captured_sta_warning_and_error_fail() {
        let text = case("sta_net_missing.txt");
        let message = format!("{:#}", check("sta", "sta.log", &text).unwrap_err());
        assert!(message.contains("2 warning or error lines"), "{message}");
        assert!(message.contains("Warning 361"), "{message}");
        assert!(message.contains("Error 2204"), "{message}");
    }

    #[test]
    fn clean_log_passes() {
        assert!(check("yosys", "yosys.log", &case("yosys_clean.txt")).is_ok());
        assert!(check("sta", "sta.log", "").is_ok());
    }

    #[test]
    fn any_spelling_fails() {
        for line in [
            "ERROR: Module `\\x' is not part of the design.",
            "Warnings: 1 unique messages, 1 total",
            "ABC: Error: The network is combinational.",
            "Build succeeded: 0 errors, 0 warnings",
            "WARNING found in abc",
        ] {
            let text = format!("clean line\n{line}\nclean line\n");
            assert_eq!(alarms(&text), vec![(2, line)], "{line}");
        }
    }

    #[test]
    fn long_lists_are_cut() {
        let text = "Warning: x\n".repeat(11);
        let message = format!("{:#}", check("yosys", "yosys.log", &text).unwrap_err());
        assert!(message.contains("11 warning or error lines"));
        assert!(message.ends_with("and 3 more"), "{message}");
    }
}
