use anyhow::{bail, Context, Result};
use std::fs::{File, OpenOptions};
use std::io::{Read, Seek, Write};
use std::os::fd::{AsRawFd, RawFd};
use std::path::{Path, PathBuf};

// An flock held until drop. The lock belongs to the open file, so a child that
// inherits the descriptor keeps it held after this process is gone.
#[derive(Debug)]
pub struct Lock {
    file: File,
    pub path: PathBuf,
}

#[derive(Debug)]
pub enum Held {
    Taken(Lock),
    Busy(String), // what the holder wrote, usually its PID
}

impl Lock {
    pub fn try_take(path: &Path) -> Result<Held> {
        let mut file = OpenOptions::new()
            .read(true)
            .write(true)
            .create(true)
            .truncate(false)
            .open(path)
            .with_context(|| format!("opening lock file {}", path.display()))?;
        if unsafe { libc::flock(file.as_raw_fd(), libc::LOCK_EX | libc::LOCK_NB) } != 0 {
            let error = std::io::Error::last_os_error();
            if error.raw_os_error() != Some(libc::EWOULDBLOCK) {
                return Err(error).with_context(|| format!("locking {}", path.display()));
            }
            let mut holder = String::new();
            let _ = file.read_to_string(&mut holder);
            return Ok(Held::Busy(holder.trim().to_string()));
        }

        // holder's PID for the next caller
        let written = file
            .set_len(0)
            .and_then(|_| file.rewind())
            .and_then(|_| writeln!(file, "{}", std::process::id()));
        written.with_context(|| format!("writing {}", path.display()))?;
        Ok(Held::Taken(Lock {
            file,
            path: path.to_path_buf(),
        }))
    }

    pub fn take(path: &Path, what: &str) -> Result<Lock> {
        match Lock::try_take(path)? {
            Held::Taken(lock) => Ok(lock),
            Held::Busy(holder) => {
                let holder = if holder.is_empty() {
                    String::new()
                } else {
                    format!(" (PID {holder})")
                };
                bail!("{what} is in use by another busarc{holder} or by an ngspice it started: {} is locked", path.display())
            }
        }
    }

    pub fn fd(&self) -> RawFd {
        self.file.as_raw_fd()
    }
}

// A child that another thread has forked and not yet exec'd holds a copy of
// every descriptor for a moment, so a test that takes a lock again right after
// its release retries a few times.
#[cfg(test)]
pub fn retake(path: &Path) -> Held {
    for _ in 0..200 {
        match Lock::try_take(path).unwrap() {
            Held::Busy(_) => std::thread::sleep(std::time::Duration::from_millis(10)),
            taken => return taken,
        }
    }
    Lock::try_take(path).unwrap()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("busarc-lock-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir.join("lock")
    }

    #[test]
    fn second_holder_is_refused_until_release() {
        let path = scratch("second");
        let first = Lock::take(&path, "folder w0").unwrap();
        let error = Lock::take(&path, "folder w0").unwrap_err().to_string();
        assert!(
            error.contains("folder w0 is in use") && error.contains(&path.display().to_string()),
            "{error}"
        );
        assert!(
            error.contains(&format!("PID {}", std::process::id())),
            "{error}"
        );
        drop(first);
        assert!(matches!(retake(&path), Held::Taken(_)));
    }

    #[test]
    fn lock_that_is_a_folder_is_named() {
        let path = scratch("folder");
        std::fs::create_dir_all(&path).unwrap();
        let error = format!("{:#}", Lock::take(&path, "build folder b").unwrap_err());
        assert!(error.contains(&path.display().to_string()), "{error}");
    }

    #[test]
    fn lock_in_a_missing_folder_names_it() {
        let path = scratch("missing").with_file_name("absent").join("lock");
        let error = format!("{:#}", Lock::take(&path, "folder w0").unwrap_err());
        assert!(error.contains(&path.display().to_string()), "{error}");
    }
}
