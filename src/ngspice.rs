use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;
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

// Names of every measure that the deck asks for, as ngspice prints them.
pub fn expected_measures(deck: &str) -> Vec<String> {
    deck.lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            let command = words.next()?.to_ascii_lowercase();
            if command == "meas" || command == "measure" || command == ".meas" || command == ".measure" {
                words.nth(1).map(str::to_ascii_lowercase)
            } else {
                None
            }
        })
        .collect()
}

// A run fails on any error line, an aborted analysis, a failed measure, or a
// measure that was asked for and not printed as a number.
pub fn parse_output(deck: &str, output: &str) -> Result<BTreeMap<String, f64>> {
    for line in output.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("error") || lower.contains("aborted") || lower.contains("failed") || lower.contains("too small") {
            bail!("ngspice reported: {}", line.trim());
        }
    }
    let wanted = expected_measures(deck);
    if wanted.is_empty() {
        bail!("deck asks for no measure");
    }
    let mut measures = BTreeMap::new();
    for line in output.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim().to_ascii_lowercase();
        if !wanted.contains(&name) {
            continue;
        }
        let Some(word) = rest.split_whitespace().next() else {
            bail!("measure {name} has no value: '{}'", line.trim());
        };
        let value: f64 = word.parse().with_context(|| format!("measure {name} printed '{word}'"))?;
        if !value.is_finite() {
            bail!("measure {name} is not finite: {word}");
        }
        if measures.insert(name.clone(), value).is_some() {
            bail!("measure {name} printed twice");
        }
    }
    let missing: Vec<&String> = wanted.iter().filter(|name| !measures.contains_key(*name)).collect();
    if !missing.is_empty() {
        bail!("measures not printed: {}", missing.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", "));
    }
    Ok(measures)
}

// RUN
// One ngspice at a time in `folder`, which holds the kit's .spiceinit. A failed
// deck and its log are kept under failed/ for the report.
pub fn run(folder: &Path, deck: &str, key: &str) -> Result<Run> {
    let deck_path = folder.join("deck.sp");
    let log_path = folder.join("deck.log");
    std::fs::write(&deck_path, deck).with_context(|| format!("writing {}", deck_path.display()))?;
    let log = std::fs::File::create(&log_path).with_context(|| format!("creating {}", log_path.display()))?;
    let child = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("PDK", crate::kit::KIT_NAME)
        .env("OMP_NUM_THREADS", "1")
        .stdin(std::process::Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .spawn()
        .context("starting ngspice")?;
    let (status, cpu_seconds) = wait_with_usage(child.id())?;
    let text = String::from_utf8_lossy(&std::fs::read(&log_path)?).into_owned();
    let parsed = if status == 0 {
        parse_output(deck, &text)
    } else {
        Err(anyhow::anyhow!("ngspice exited with status {status}"))
    };
    match parsed {
        Ok(measures) => Ok(Run { measures, cpu_seconds }),
        Err(error) => {
            let failed = folder.join("failed");
            std::fs::create_dir_all(&failed)?;
            std::fs::write(failed.join(format!("{key}.sp")), deck)?;
            std::fs::write(failed.join(format!("{key}.log")), &text)?;
            Err(error.context(format!("run kept as {}", failed.join(format!("{key}.sp")).display())))
        }
    }
}

// wait4 gives the CPU time of this one child, which RUSAGE_CHILDREN cannot
// when several workers run at once.
fn wait_with_usage(pid: u32) -> Result<(i32, f64)> {
    let mut status: libc::c_int = 0;
    let mut usage = std::mem::MaybeUninit::<libc::rusage>::zeroed();
    let result = unsafe { libc::wait4(pid as libc::pid_t, &mut status, 0, usage.as_mut_ptr()) };
    if result < 0 {
        bail!("waiting for ngspice: {}", std::io::Error::last_os_error());
    }
    let usage = unsafe { usage.assume_init() };
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    let code = if libc::WIFEXITED(status) { libc::WEXITSTATUS(status) } else { -1 };
    Ok((code, seconds(usage.ru_utime) + seconds(usage.ru_stime)))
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
            assert!(parse_output(DECK, &format!("{ok}{bad}\n")).is_err(), "{bad}");
        }
    }

    #[test]
    fn deck_without_measures_fails() {
        assert!(parse_output(".control\ntran 1p 1n\n.endc\n", "").is_err());
    }
}
