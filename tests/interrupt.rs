mod common;

use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};
use std::time::Duration;

const POLLS: usize = 1200; // of 100 ms each
const POLL: Duration = Duration::from_millis(100);

fn busarc() -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_busarc"));
    command.current_dir(env!("CARGO_MANIFEST_DIR"));
    command
}

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("busarc-interrupt-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn start_run(dir: &Path, jobs: &str) -> Child {
    let log = std::fs::File::create(dir.join("busarc.log")).unwrap();
    busarc()
        .args([
            "run",
            "--cells",
            "sg13g2_dfrbp_1",
            "--corner",
            "tt",
            "-j",
            jobs,
            "--build",
        ])
        .arg(dir.join("build"))
        .stdout(Stdio::null())
        .stderr(log)
        .spawn()
        .unwrap()
}

// (pid, state) of every ngspice whose parent is `parent`
fn ngspice_children(parent: u32) -> Vec<(i32, char)> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir("/proc").unwrap().flatten() {
        let Ok(stat) = std::fs::read_to_string(entry.path().join("stat")) else {
            continue;
        };
        let Some((head, tail)) = stat.rsplit_once(')') else {
            continue;
        };
        let fields: Vec<&str> = tail.split_whitespace().collect();
        if head.ends_with("(ngspice") && fields.get(1) == Some(&parent.to_string().as_str()) {
            found.push((
                entry.file_name().to_string_lossy().parse().unwrap(),
                fields[0].chars().next().unwrap(),
            ));
        }
    }
    found
}

fn children_named(parent: u32, name: &str) -> Vec<i32> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir("/proc").unwrap().flatten() {
        let Ok(stat) = std::fs::read_to_string(entry.path().join("stat")) else {
            continue;
        };
        let Some((head, tail)) = stat.rsplit_once(')') else {
            continue;
        };
        let fields: Vec<&str> = tail.split_whitespace().collect();
        if head.ends_with(&format!("({name}"))
            && fields.get(1) == Some(&parent.to_string().as_str())
            && fields[0] != "Z"
        {
            found.push(entry.file_name().to_string_lossy().parse().unwrap());
        }
    }
    found
}

fn wait_for_ngspice(run: &mut Child, log: &Path) -> Vec<i32> {
    for _ in 0..POLLS {
        let running: Vec<i32> = ngspice_children(run.id())
            .into_iter()
            .filter(|(_, state)| *state != 'Z')
            .map(|(pid, _)| pid)
            .collect();
        if !running.is_empty() {
            return running;
        }
        if let Some(status) = run.try_wait().unwrap() {
            panic!(
                "busarc ended with {status} before any ngspice started: {}",
                std::fs::read_to_string(log).unwrap_or_default()
            );
        }
        std::thread::sleep(POLL);
    }
    panic!(
        "no ngspice started within {POLLS} polls: {}",
        std::fs::read_to_string(log).unwrap_or_default()
    );
}

#[test]
fn sigterm_ends_ngspice_and_the_run() {
    let dir = scratch("term");
    let mut run = start_run(&dir, "2");
    let started = wait_for_ngspice(&mut run, &dir.join("busarc.log"));

    // a second busarc on the same build folder is refused before it writes anything
    let second = busarc()
        .args(["netlists", "--build"])
        .arg(dir.join("build"))
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&second.stderr);
    assert!(!second.status.success());
    assert!(
        said.contains("is in use")
            && said.contains(&dir.join("build/busarc.lock").display().to_string()),
        "{said}"
    );

    unsafe { libc::kill(run.id() as libc::pid_t, libc::SIGTERM) };
    let status = run.wait().unwrap();
    let log = std::fs::read_to_string(dir.join("busarc.log")).unwrap();
    assert_eq!(status.code(), Some(143), "{log}");
    assert!(
        log.contains("busarc interrupted by SIGTERM") && log.contains("ngspice run"),
        "{log}"
    );
    for pid in started {
        assert!(
            !Path::new(&format!("/proc/{pid}")).exists(),
            "ngspice PID {pid} outlived busarc"
        );
    }

    // free again
    let again = busarc()
        .args(["netlists", "--build"])
        .arg(dir.join("build"))
        .output()
        .unwrap();
    assert!(
        again.status.success(),
        "{}",
        String::from_utf8_lossy(&again.stderr)
    );
    let _ = std::fs::remove_dir_all(&dir);
}

// ngspice stands in for a hung run here: a shell that execs sleep, which only
// the interrupt can end.
#[test]
fn sigint_ends_a_hung_ngspice() {
    let dir = scratch("int");
    let bin = dir.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    let fake = "#!/bin/sh\nif [ \"$1\" = --version ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\nexec sleep 600\n";
    std::fs::write(bin.join("ngspice"), fake).unwrap();
    std::fs::set_permissions(
        bin.join("ngspice"),
        std::os::unix::fs::PermissionsExt::from_mode(0o755),
    )
    .unwrap();
    let log = std::fs::File::create(dir.join("busarc.log")).unwrap();
    let mut run = busarc()
        .args(common::SAMPLE_RUN)
        .arg(dir.join("build"))
        .env(
            "PATH",
            format!(
                "{}:{}",
                bin.display(),
                std::env::var("PATH").unwrap_or_default()
            ),
        )
        .stdout(Stdio::null())
        .stderr(log)
        .spawn()
        .unwrap();

    let mut hung = Vec::new();
    for _ in 0..POLLS {
        hung = children_named(run.id(), "sleep");
        if hung.len() == 2 {
            break;
        }
        assert!(
            run.try_wait().unwrap().is_none(),
            "{}",
            std::fs::read_to_string(dir.join("busarc.log")).unwrap_or_default()
        );
        std::thread::sleep(POLL);
    }
    assert_eq!(hung.len(), 2, "two hung runs expected");

    unsafe { libc::kill(run.id() as libc::pid_t, libc::SIGINT) };
    let status = run.wait().unwrap();
    let log = std::fs::read_to_string(dir.join("busarc.log")).unwrap();
    assert_eq!(status.code(), Some(130), "{log}");
    assert!(
        log.contains("busarc interrupted by SIGINT, 2 ngspice runs ended"),
        "{log}"
    );
    assert!(
        log.trim_end().ends_with("2 ngspice runs ended"),
        "output after the interrupt line: {log}"
    );
    for pid in hung {
        assert!(
            !Path::new(&format!("/proc/{pid}")).exists(),
            "PID {pid} outlived busarc"
        );
    }
    assert!(
        !dir.join("build/lib/tt/busarc_tt.lib").exists()
            && !dir.join("build/report/tt.json").exists()
    );
    assert!(!dir.join("build/staging").exists());
    let _ = std::fs::remove_dir_all(&dir);
}

// Orphans of the killed busarc come to this process, which reaps them and reads
// how they ended.
#[test]
fn sigkill_leaves_no_ngspice_running() {
    assert_eq!(unsafe { libc::prctl(libc::PR_SET_CHILD_SUBREAPER, 1) }, 0);
    let dir = scratch("kill");
    let mut run = start_run(&dir, "2");
    let started = wait_for_ngspice(&mut run, &dir.join("busarc.log"));
    unsafe { libc::kill(run.id() as libc::pid_t, libc::SIGKILL) };
    run.wait().unwrap();

    let mut killed = 0;
    for pid in started {
        let mut status = 0;
        let mut polls = 0;
        loop {
            let reaped = unsafe { libc::waitpid(pid, &mut status, libc::WNOHANG) };
            if reaped == pid {
                if libc::WIFSIGNALED(status) && libc::WTERMSIG(status) == libc::SIGKILL {
                    killed += 1;
                }
                break;
            }
            // reaped by busarc before it was killed
            if reaped < 0 {
                break;
            }
            polls += 1;
            assert!(
                polls < POLLS,
                "ngspice PID {pid} still runs after busarc was killed"
            );
            std::thread::sleep(POLL);
        }
    }
    assert!(killed > 0, "no ngspice was ended by the kill");

    // the build and its worker folders are free for the next run
    for lock in ["busarc.lock", "run/w0/lock", "run/w1/lock"] {
        let path = dir.join("build").join(lock);
        assert!(
            matches!(
                busarc::lock::Lock::try_take(&path).unwrap(),
                busarc::lock::Held::Taken(_)
            ),
            "{}",
            path.display()
        );
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn jobs_out_of_range_create_nothing() {
    let dir = scratch("jobs");
    for jobs in ["0", "257", "18446744073709551615"] {
        let output = busarc()
            .args(["run", "-j", jobs, "--build"])
            .arg(dir.join("build"))
            .output()
            .unwrap();
        let said = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{said}");
        assert!(said.contains("between 1 and 256"), "{said}");
        assert!(!dir.join("build").exists());
    }
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn netlist_write_names_its_path() {
    let dir = scratch("netlists");
    std::fs::write(dir.join("netlists"), "in the way").unwrap();
    let error = busarc::kit::write_cell_netlists(
        &dir,
        busarc::kit::KIT_NAME,
        &["sg13g2_dfrbp_1".to_string()],
    )
    .unwrap_err();
    assert!(
        format!("{error:#}").contains(&dir.join("netlists").display().to_string()),
        "{error:#}"
    );

    std::fs::remove_file(dir.join("netlists")).unwrap();
    busarc::kit::write_cell_netlists(&dir, busarc::kit::KIT_NAME, &["sg13g2_dfrbp_1".to_string()])
        .unwrap();
    assert!(busarc::kit::read_netlist(&dir, "sg13g2_dfrbp_1").is_ok());
    let _ = std::fs::remove_dir_all(&dir);
}
