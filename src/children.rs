use anyhow::{bail, Context, Result};
use std::collections::BTreeSet;
use std::io::Write;
use std::os::fd::RawFd;
use std::os::unix::process::{CommandExt, ExitStatusExt};
use std::process::{Child, Command, ExitStatus};
use std::sync::{Mutex, MutexGuard};

// Started and not yet reaped. A listed PID cannot be reused, because the child
// stays a zombie until it leaves the list.
static LIVE: Mutex<BTreeSet<libc::pid_t>> = Mutex::new(BTreeSet::new());

fn live() -> MutexGuard<'static, BTreeSet<libc::pid_t>> {
    LIVE.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

// START

// The child gets SIGKILL when its starting thread ends (not the process), so that
// thread must wait for it. `keep` stays open across exec to hold the folder lock.
pub fn spawn(command: &mut Command, keep: Option<RawFd>) -> std::io::Result<Child> {
    let parent = std::process::id() as libc::pid_t;
    unsafe {
        command.pre_exec(move || {
            if libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL as libc::c_ulong) != 0 {
                return Err(std::io::Error::last_os_error());
            }

            // parent gone before prctl took hold
            if libc::getppid() != parent {
                return Err(std::io::Error::from_raw_os_error(libc::ESRCH));
            }

            if let Some(fd) = keep {
                let flags = libc::fcntl(fd, libc::F_GETFD);
                if flags < 0 || libc::fcntl(fd, libc::F_SETFD, flags & !libc::FD_CLOEXEC) < 0 {
                    return Err(std::io::Error::last_os_error());
                }
            }
            Ok(())
        });
    }

    // Spawn under the list lock to avoid a child that starts after the interrupt sweep.
    let mut live = live();
    let child = command.spawn()?;
    live.insert(child.id() as libc::pid_t);
    Ok(child)
}

// WAIT

// Use wait4 for the CPU time, because RUSAGE_CHILDREN mixes in the other workers.
pub fn wait(child: Child) -> Result<(ExitStatus, f64)> {
    let pid = child.id() as libc::pid_t;
    loop {
        let mut info: libc::siginfo_t = unsafe { std::mem::zeroed() };
        if unsafe {
            libc::waitid(
                libc::P_PID,
                pid as libc::id_t,
                &mut info,
                libc::WEXITED | libc::WNOWAIT,
            )
        } == 0
        {
            break;
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            // An interrupt reaps the child under this thread, so the wait fails
            // with ECHILD. Take the list first, which the watcher holds until exit,
            // so that no error is printed after the interrupt line.
            live().remove(&pid);
            bail!("waiting for PID {pid}: {error}");
        }
    }
    live().remove(&pid);

    let mut status: libc::c_int = 0;
    let mut usage = std::mem::MaybeUninit::<libc::rusage>::zeroed();
    if unsafe { libc::wait4(pid, &mut status, 0, usage.as_mut_ptr()) } < 0 {
        bail!("reaping PID {pid}: {}", std::io::Error::last_os_error());
    }
    let usage = unsafe { usage.assume_init() };
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    Ok((
        ExitStatus::from_raw(status),
        seconds(usage.ru_utime) + seconds(usage.ru_stime),
    ))
}

// SIGNALS

// Call this before any other thread starts, because threads inherit the signal
// mask. std clears the mask again in each child.
pub fn end_on_signals() -> Result<()> {
    let mut set: libc::sigset_t = unsafe { std::mem::zeroed() };
    unsafe {
        libc::sigemptyset(&mut set);
        libc::sigaddset(&mut set, libc::SIGINT);
        libc::sigaddset(&mut set, libc::SIGTERM);
    }
    let blocked = unsafe { libc::pthread_sigmask(libc::SIG_BLOCK, &set, std::ptr::null_mut()) };
    if blocked != 0 {
        bail!(
            "blocking SIGINT and SIGTERM: {}",
            std::io::Error::from_raw_os_error(blocked)
        );
    }
    std::thread::Builder::new()
        .name("signals".into())
        .spawn(move || loop {
            let mut signal: libc::c_int = 0;
            if unsafe { libc::sigwait(&set, &mut signal) } == 0 {
                end(signal);
            }
        })
        .context("starting the signal watcher")?;
    Ok(())
}

fn end(signal: libc::c_int) -> ! {
    // held until exit
    let live = live();
    for &pid in live.iter() {
        unsafe { libc::kill(pid, libc::SIGKILL) };
    }
    for &pid in live.iter() {
        unsafe { libc::waitpid(pid, std::ptr::null_mut(), 0) };
    }
    let name = if signal == libc::SIGINT {
        "SIGINT"
    } else {
        "SIGTERM"
    };
    let runs = if live.len() == 1 { "run" } else { "runs" };

    // Keep stderr locked until exit, so that a run that ended just before the
    // interrupt cannot report after this line.
    let mut stderr = std::io::stderr().lock();
    let _ = writeln!(
        stderr,
        "busarc interrupted by {name}, {} ngspice {runs} ended",
        live.len()
    );
    std::process::exit(128 + signal)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::lock::{Held, Lock};

    fn sleeper() -> Command {
        let mut command = Command::new("sleep");
        command.arg("30");
        command
    }

    #[test]
    fn child_ends_with_the_thread_that_started_it() {
        let child = std::thread::spawn(|| spawn(&mut sleeper(), None).unwrap())
            .join()
            .unwrap();
        let (status, _) = wait(child).unwrap();
        assert_eq!(status.signal(), Some(libc::SIGKILL), "{status}");
    }

    #[test]
    fn child_keeps_its_folder_locked() {
        let path =
            std::env::temp_dir().join(format!("busarc-children-lock-{}", std::process::id()));
        let Held::Taken(lock) = Lock::try_take(&path).unwrap() else {
            panic!("{} is held", path.display())
        };
        let child = spawn(&mut sleeper(), Some(lock.fd())).unwrap();
        let pid = child.id() as libc::pid_t;
        assert!(live().contains(&pid));
        drop(lock);
        assert!(matches!(Lock::try_take(&path).unwrap(), Held::Busy(_)));

        unsafe { libc::kill(pid, libc::SIGKILL) };
        let (status, _) = wait(child).unwrap();
        assert_eq!(status.signal(), Some(libc::SIGKILL));
        assert!(!live().contains(&pid));
        assert!(matches!(crate::lock::retake(&path), Held::Taken(_)));
    }

    #[test]
    fn exit_code_and_cpu_time_come_back() {
        let mut command = Command::new("sh");
        command.args(["-c", "exit 3"]);
        let (status, seconds) = wait(spawn(&mut command, None).unwrap()).unwrap();
        assert_eq!(status.code(), Some(3));
        assert!(seconds >= 0.0);
        assert!(spawn(&mut Command::new("/nonexistent/ngspice"), None).is_err());
    }

    // error returned without an interrupt
    #[test]
    fn child_reaped_elsewhere_is_an_error() {
        let child = spawn(&mut Command::new("true"), None).unwrap();
        let pid = child.id() as libc::pid_t;
        assert_eq!(unsafe { libc::waitpid(pid, std::ptr::null_mut(), 0) }, pid);
        let error = wait(child).unwrap_err().to_string();
        assert!(error.contains(&format!("waiting for PID {pid}")), "{error}");
        assert!(!live().contains(&pid));
    }
}
