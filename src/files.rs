use anyhow::{anyhow, Context, Result};
use std::path::{Path, PathBuf};

// Written beside the target and renamed over it, so a reader never sees half a file
// and an interrupted run leaves the old file or none.
pub fn write_atomic(path: &Path, contents: impl AsRef<[u8]>) -> Result<()> {
    let partial = partial_path(path)?;
    if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("creating {}", parent.display()))?;
    }
    if let Err(error) = std::fs::write(&partial, contents) {
        let _ = std::fs::remove_file(&partial);
        return Err(error).with_context(|| format!("writing {}", partial.display()));
    }
    std::fs::rename(&partial, path).with_context(|| {
        let _ = std::fs::remove_file(&partial);
        format!("renaming {} to {}", partial.display(), path.display())
    })
}

pub fn partial_path(path: &Path) -> Result<PathBuf> {
    let name = path.file_name().ok_or_else(|| anyhow!("{} names no file", path.display()))?;
    let mut partial = name.to_os_string();
    partial.push(".partial");
    Ok(path.with_file_name(partial))
}

// A file or folder from an earlier run, gone before this run writes anything.
pub fn remove_stale(path: &Path) -> Result<()> {
    let removed = match std::fs::symlink_metadata(path) {
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(()),
        Err(error) => Err(error),
        Ok(meta) if meta.is_dir() => std::fs::remove_dir_all(path),
        Ok(_) => std::fs::remove_file(path),
    };
    removed.with_context(|| format!("removing {} from an earlier run", path.display()))
}

// All or none: each path is first renamed aside, and every one is put back if
// any cannot be, so a clearing that fails leaves the earlier outputs whole.
pub fn remove_all(paths: &[PathBuf]) -> Result<()> {
    let mut aside: Vec<(PathBuf, PathBuf)> = Vec::new();
    for path in paths {
        let moved = aside_path(path).and_then(|stale| {
            remove_stale(&stale)?;
            match std::fs::symlink_metadata(path) {
                Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(None),
                Err(error) => Err(error).with_context(|| format!("removing {} from an earlier run", path.display())),
                Ok(_) => std::fs::rename(path, &stale)
                    .map(|_| Some(stale))
                    .with_context(|| format!("removing {} from an earlier run", path.display())),
            }
        });
        match moved {
            Ok(Some(stale)) => aside.push((path.clone(), stale)),
            Ok(None) => {}
            Err(error) => {
                let unrestored: Vec<String> = aside
                    .iter()
                    .filter(|(path, stale)| std::fs::rename(stale, path).is_err())
                    .map(|(path, stale)| format!("{} (now {})", path.display(), stale.display()))
                    .collect();
                if unrestored.is_empty() {
                    return Err(error.context("cannot clear the outputs of an earlier run, so none was removed"));
                }
                return Err(error.context(format!("cannot clear the outputs of an earlier run, and could not put back {}", unrestored.join(", "))));
            }
        }
    }
    for (_, stale) in &aside {
        remove_stale(stale)?;
    }
    Ok(())
}

pub fn aside_path(path: &Path) -> Result<PathBuf> {
    let name = path.file_name().ok_or_else(|| anyhow!("{} names no file", path.display()))?;
    let mut aside = name.to_os_string();
    aside.push(".stale");
    Ok(path.with_file_name(aside))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("busarc-files-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        dir
    }

    #[test]
    fn write_replaces_whole_file() {
        let dir = scratch("write");
        let path = dir.join("sub").join("a.lib");
        write_atomic(&path, "first").unwrap();
        write_atomic(&path, "second").unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "second");
        assert!(!partial_path(&path).unwrap().exists());
    }

    #[test]
    fn write_error_names_path() {
        let dir = scratch("blocked");
        std::fs::create_dir_all(&dir).unwrap();
        let blocker = dir.join("file");
        std::fs::write(&blocker, "x").unwrap();
        let error = write_atomic(&blocker.join("a.lib"), "x").unwrap_err();
        assert!(format!("{error:#}").contains(&blocker.display().to_string()), "{error:#}");
        assert!(write_atomic(Path::new("/"), "x").is_err());
    }

    #[test]
    fn stale_file_and_folder_go() {
        let dir = scratch("stale");
        std::fs::create_dir_all(dir.join("fit")).unwrap();
        std::fs::write(dir.join("fit").join("a.json"), "{}").unwrap();
        std::fs::write(dir.join("a.lib"), "x").unwrap();
        remove_stale(&dir.join("fit")).unwrap();
        remove_stale(&dir.join("a.lib")).unwrap();
        remove_stale(&dir.join("never")).unwrap();
        assert!(!dir.join("fit").exists() && !dir.join("a.lib").exists());
    }

    #[test]
    fn all_go_or_none() {
        let dir = scratch("all");
        let paths = [dir.join("lib/a.lib"), dir.join("fit"), dir.join("report/tt.md"), dir.join("never")];
        write_atomic(&paths[0], "old").unwrap();
        write_atomic(&paths[1].join("a.json"), "{}").unwrap();
        write_atomic(&paths[2], "old").unwrap();
        write_atomic(&aside_path(&paths[1]).unwrap().join("b.json"), "left by a killed clearing").unwrap();
        remove_all(&paths).unwrap();
        for path in &paths {
            assert!(!path.exists() && !aside_path(path).unwrap().exists(), "{} left", path.display());
        }

        // third path blocked by a file where its folder goes: the first two come back
        write_atomic(&paths[0], "old").unwrap();
        write_atomic(&paths[1].join("a.json"), "{}").unwrap();
        std::fs::remove_dir_all(dir.join("report")).unwrap();
        write_atomic(&dir.join("report"), "a file").unwrap();
        let error = format!("{:#}", remove_all(&paths).unwrap_err());
        assert!(error.contains("report/tt.md") && error.contains("none was removed"), "{error}");
        assert_eq!(std::fs::read_to_string(&paths[0]).unwrap(), "old");
        assert!(paths[1].join("a.json").exists() && !aside_path(&paths[0]).unwrap().exists());

        // blocked first: nothing moved either
        let error = format!("{:#}", remove_all(&[paths[2].clone(), paths[0].clone()]).unwrap_err());
        assert!(error.contains("none was removed"), "{error}");
        assert!(paths[0].exists());
    }
}
