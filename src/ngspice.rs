use crate::children;
use crate::files::write_atomic;
use crate::lock::Lock;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::io::Read;
use std::path::{Path, PathBuf};
use std::process::Command;

#[derive(Clone, Debug)]
pub struct Run {
    pub measures: BTreeMap<String, f64>,
    pub cpu_seconds: f64,
}

pub fn version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("--version")
        .output()
        .context("ngspice is not on PATH")?;
    let text = String::from_utf8_lossy(&output.stdout);
    for word in text.split_whitespace() {
        if let Some(number) = word.strip_prefix("ngspice-") {
            return Ok(format!("ngspice-{number}"));
        }
    }
    bail!("cannot read the ngspice version from: {}", text.trim())
}

// Measures the deck asks for
pub fn expected_measures(deck: &str) -> Vec<String> {
    deck.lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            let command = words.next()?.to_ascii_lowercase();
            if command == "meas"
                || command == "measure"
                || command == ".meas"
                || command == ".measure"
            {
                words.nth(1).map(str::to_ascii_lowercase)
            } else {
                None
            }
        })
        .collect()
}

pub fn parse_output(deck: &str, output: &str) -> Result<BTreeMap<String, f64>> {
    // error lines
    for line in output.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("error")
            || lower.contains("aborted")
            || lower.contains("failed")
            || lower.contains("too small")
        {
            bail!("ngspice reported: {}", line.trim());
        }
    }

    // printed measures
    let wanted = expected_measures(deck);
    if wanted.is_empty() {
        bail!("deck asks for no measure");
    }
    let mut measures = BTreeMap::new();
    for line in output.lines() {
        let Some((name, rest)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim().to_ascii_lowercase();
        if !wanted.contains(&name) {
            continue;
        }
        let Some(word) = rest.split_whitespace().next() else {
            bail!("measure {name} has no value: '{}'", line.trim());
        };
        let value: f64 = word
            .parse()
            .with_context(|| format!("measure {name} printed '{word}'"))?;
        if !value.is_finite() {
            bail!("measure {name} is not finite: {word}");
        }
        if measures.insert(name.clone(), value).is_some() {
            bail!("measure {name} printed twice");
        }
    }

    // measures never printed
    let missing: Vec<&String> = wanted
        .iter()
        .filter(|name| !measures.contains_key(*name))
        .collect();
    if !missing.is_empty() {
        bail!(
            "measures not printed: {}",
            missing
                .iter()
                .map(|s| s.as_str())
                .collect::<Vec<_>>()
                .join(", ")
        );
    }
    Ok(measures)
}

// RUN

// One ngspice at a time per folder
pub fn run(folder: &Path, deck: &str, key: &str) -> Result<Run> {
    run_holding(folder, deck, key, None)
}

// Folder lock passed on to ngspice
pub fn run_holding(folder: &Path, deck: &str, key: &str, lock: Option<&Lock>) -> Result<Run> {
    let deck_path = folder.join("deck.sp");
    let log_path = folder.join("deck.log");
    std::fs::write(&deck_path, deck).with_context(|| format!("writing {}", deck_path.display()))?;

    // Output comes back through a pipe rather than a file, so a full disk cannot
    // cut the log short and pass for a run that printed too little.
    let (mut reader, writer) = std::io::pipe().context("opening a pipe for ngspice")?;
    let errors = writer.try_clone().context("opening a pipe for ngspice")?;
    let mut command = Command::new("ngspice");
    command
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("PDK", crate::kit::KIT_NAME)
        .env("OMP_NUM_THREADS", "1")
        .stdin(std::process::Stdio::null())
        .stdout(writer)
        .stderr(errors);
    let child = children::spawn(&mut command, lock.map(Lock::fd))
        .with_context(|| format!("starting ngspice in {}", folder.display()))?;

    // The command holds this side's copies of the write end, and the read below
    // ends only once every copy is closed.
    drop(command);
    let mut output = Vec::new();
    let read = reader.read_to_end(&mut output);
    drop(reader);
    let (status, cpu_seconds) =
        children::wait(child).with_context(|| format!("ngspice in {}", folder.display()))?;
    read.with_context(|| format!("reading the output of ngspice in {}", folder.display()))?;
    let text = String::from_utf8_lossy(&output).into_owned();

    // log and verdict
    let logged = std::fs::write(&log_path, &text)
        .with_context(|| format!("cannot write the deck log {}", log_path.display()));
    let parsed = if status.success() {
        parse_output(deck, &text)
    } else {
        Err(anyhow::anyhow!("ngspice ended with {status}"))
    };
    let error = match (parsed, logged) {
        (Ok(measures), Ok(())) => {
            return Ok(Run {
                measures,
                cpu_seconds,
            })
        }
        (Ok(_), Err(unlogged)) => return Err(unlogged),
        (Err(error), Ok(())) => error,
        (Err(error), Err(unlogged)) => error.context(format!("{unlogged:#}")),
    };

    // failed deck kept for the report
    Err(match keep_failed(folder, key, deck, &text) {
        Ok((kept_deck, kept_log)) => error.context(format!(
            "deck kept as {} and its log as {}",
            kept_deck.display(),
            kept_log.display()
        )),
        Err(keep_error) => error.context(format!("failed deck not kept: {keep_error:#}")),
    })
}

fn keep_failed(folder: &Path, key: &str, deck: &str, log: &str) -> Result<(PathBuf, PathBuf)> {
    let failed = std::path::absolute(folder.join("failed"))
        .with_context(|| format!("resolving {}", folder.display()))?;
    let kept_deck = failed.join(format!("{key}.sp"));
    let kept_log = failed.join(format!("{key}.log"));
    write_atomic(&kept_deck, deck)?;
    write_atomic(&kept_log, log)?;
    Ok((kept_deck, kept_log))
}

#[cfg(test)]
mod tests {
    use super::*;

    const DECK: &str = ".control\ntran 1p 1n\nmeas tran delay_q_rise trig v(a) val=0.6 rise=1 targ v(q) val=0.6 rise=1\nmeas tran slew_q_rise find v(q) at=1n\n.endc\n";

    #[test]
    fn measures_are_parsed() {
        let out = "No. of Data Rows : 275\ndelay_q_rise        =  1.775668e-10 targ=  2.19e-09 trig=  2.01e-09\nslew_q_rise = 2.9e-11\n";
        let measures = parse_output(DECK, out).unwrap();
        assert_eq!(measures["delay_q_rise"], 1.775668e-10);
        assert_eq!(measures["slew_q_rise"], 2.9e-11);
    }

    #[test]
    fn missing_measure_fails() {
        let out = "delay_q_rise = 1.7e-10\n";
        let error = parse_output(DECK, out).unwrap_err();
        assert!(error.to_string().contains("slew_q_rise"), "{error}");
    }

    #[test]
    fn garbled_measure_fails() {
        assert!(parse_output(DECK, "delay_q_rise = 1.7e-1x0\nslew_q_rise = 2e-11\n").is_err());
        assert!(parse_output(DECK, "delay_q_rise = nan\nslew_q_rise = 2e-11\n").is_err());
        assert!(parse_output(DECK, "delay_q_rise =\nslew_q_rise = 2e-11\n").is_err());
    }

    #[test]
    fn error_lines_fail() {
        let ok = "delay_q_rise = 1.7e-10\nslew_q_rise = 2e-11\n";
        assert!(parse_output(DECK, ok).is_ok());
        for bad in [
            "Error: measure  dqf  trig(TRIG) : out of interval",
            " meas tran slew_q_rise find v(q) at=1n failed!",
            "doAnalyses: TRAN:  Timestep too small; time = 2e-08",
            "tran simulation(s) aborted",
        ] {
            assert!(
                parse_output(DECK, &format!("{ok}{bad}\n")).is_err(),
                "{bad}"
            );
        }
    }

    #[test]
    fn deck_without_measures_fails() {
        assert!(parse_output(".control\ntran 1p 1n\n.endc\n", "").is_err());
    }

    fn scratch(name: &str) -> PathBuf {
        let dir =
            std::env::temp_dir().join(format!("busarc-ngspice-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    const RC: &str = "* rc\nV1 a 0 PULSE(0 1 1n 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 0.1n 20n\nmeas tran top max v(b)\n.endc\n.end\n";

    #[test]
    fn small_deck_runs() {
        let folder = scratch("small");
        let run = run(&folder, RC, "rc").unwrap();
        assert!(
            run.measures["top"] > 0.9 && run.measures["top"] < 1.0,
            "{:?}",
            run.measures
        );
        assert!(!folder.join("failed").exists());
    }

    #[test]
    fn failed_run_names_kept_deck_and_log() {
        let folder = scratch("failed");
        let deck = RC.replace(
            "meas tran top max v(b)",
            "meas tran top max v(b)\nmeas tran never when v(b)=5",
        );
        let error = format!("{:#}", run(&folder, &deck, "k1").unwrap_err());
        let failed = std::path::absolute(folder.join("failed")).unwrap();
        for kept in ["k1.sp", "k1.log"] {
            assert!(
                error.contains(&failed.join(kept).display().to_string()),
                "{error}"
            );
            assert!(failed.join(kept).is_file());
        }
    }

    // Every measure printed, still failed
    #[test]
    fn nonzero_exit_fails_and_keeps_the_deck() {
        let folder = scratch("exit");
        let deck = RC.replace(".endc", "quit 3\n.endc");
        let error = format!("{:#}", run(&folder, &deck, "k4").unwrap_err());
        assert!(error.contains("exit status: 3"), "{error}");
        let failed = std::path::absolute(folder.join("failed")).unwrap();
        for kept in ["k4.sp", "k4.log"] {
            assert!(
                error.contains(&failed.join(kept).display().to_string()),
                "{error}"
            );
        }
        assert!(std::fs::read_to_string(failed.join("k4.log"))
            .unwrap()
            .contains("top"));
        assert!(run(&folder, &RC.replace(".endc", "quit 0\n.endc"), "k5").is_ok());
    }

    #[test]
    fn failed_deck_that_cannot_be_kept_says_so() {
        let folder = scratch("unkept");
        std::fs::write(folder.join("failed"), "in the way").unwrap();
        let deck = RC.replace("max v(b)", "when v(b)=5");
        let error = format!("{:#}", run(&folder, &deck, "k2").unwrap_err());
        assert!(
            error.contains("not kept")
                && error.contains(&folder.join("failed").display().to_string()),
            "{error}"
        );
    }

    // named as a write failure
    #[test]
    fn log_that_cannot_be_written_is_named() {
        let folder = scratch("log");
        let log = folder.join("deck.log");
        std::fs::create_dir_all(&log).unwrap();
        let error = format!("{:#}", run(&folder, RC, "k6").unwrap_err());
        assert!(
            error.contains("cannot write the deck log")
                && error.contains(&log.display().to_string()),
            "{error}"
        );
        assert!(
            !error.contains("not printed") && !folder.join("failed").exists(),
            "{error}"
        );

        // failed deck, log named
        let deck = RC.replace("max v(b)", "when v(b)=5");
        let error = format!("{:#}", run(&folder, &deck, "k7").unwrap_err());
        assert!(
            error.contains(&log.display().to_string())
                && error.contains("failed")
                && error.contains("deck kept as"),
            "{error}"
        );
        assert!(std::fs::read_to_string(folder.join("failed/k7.log"))
            .unwrap()
            .contains("top"));

        std::fs::remove_dir_all(&log).unwrap();
        run(&folder, RC, "k6").unwrap();
        assert!(std::fs::read_to_string(&log).unwrap().contains("top"));
    }

    // more output than a pipe holds
    #[test]
    fn long_output_is_read_whole() {
        let folder = scratch("long");
        let deck = RC.replace("tran 0.1n 20n", "tran 1p 20n\nprint v(a) v(b)");
        let run = run(&folder, &deck, "long").unwrap();
        assert!(run.measures["top"] > 0.9);
        let log = std::fs::read_to_string(folder.join("deck.log")).unwrap();
        assert!(
            log.len() > 10 * 65536 && log.contains("top"),
            "{} bytes",
            log.len()
        );
    }

    #[test]
    fn missing_folder_is_named() {
        let folder = scratch("gone").join("w9");
        let error = format!("{:#}", run(&folder, RC, "k3").unwrap_err());
        assert!(
            error.contains(&folder.join("deck.sp").display().to_string()),
            "{error}"
        );
    }
}
