use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};

// Write beside, rename over
pub fn write_atomic(path: &Path, contents: impl AsRef<[u8]>) -> Result<()> {
    let partial = partial_path(path)?;
    if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent)
            .with_context(|| format!("creating {}", parent.display()))?;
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
    let name = path
        .file_name()
        .ok_or_else(|| anyhow!("{} names no file", path.display()))?;
    let mut partial = name.to_os_string();
    partial.push(".partial");
    Ok(path.with_file_name(partial))
}

pub fn remove_path(path: &Path) -> Result<()> {
    let removed = match std::fs::symlink_metadata(path) {
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(()),
        Err(error) => Err(error),
        Ok(meta) if meta.is_dir() => std::fs::remove_dir_all(path),
        Ok(_) => std::fs::remove_file(path),
    };
    removed.with_context(|| format!("removing {}", path.display()))
}

fn exists(path: &Path) -> Result<bool> {
    match std::fs::symlink_metadata(path) {
        Ok(_) => Ok(true),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(false),
        Err(error) => Err(error).with_context(|| format!("reading {}", path.display())),
    }
}

// Rename, never over an existing `to`
fn shift(from: &Path, to: &Path) -> Result<bool> {
    if !exists(from)? {
        return Ok(false);
    }
    if exists(to)? {
        bail!(
            "cannot move {} to {}, which is in the way",
            from.display(),
            to.display()
        );
    }
    if let Some(parent) = to.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent)
            .with_context(|| format!("creating {}", parent.display()))?;
    }
    std::fs::rename(from, to)
        .with_context(|| format!("moving {} to {}", from.display(), to.display()))?;
    Ok(true)
}

// STAGING

// The subfolders record how far a swap got, so that a killed run can be settled.
// `new` holds the staged set, `earlier` the outputs moved aside, and `new` becomes
// `going` once every earlier output is aside.
const NEW: &str = "new";
const EARLIER: &str = "earlier";
const GOING: &str = "going";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Leftover {
    Staged,   // killed before its swap
    PutBack,  // killed while the earlier outputs went aside
    Finished, // killed while the new ones went in
}

#[derive(Debug)]
pub struct Staging {
    folder: PathBuf,
    base: PathBuf,
    targets: Vec<PathBuf>, // every path that the swap replaces, under base
}

impl Staging {
    // Settle a staging folder left by a killed run first, so that the earlier
    // outputs it may hold go back into place.
    pub fn open(
        base: &Path,
        folder: &Path,
        targets: Vec<PathBuf>,
    ) -> Result<(Staging, Option<Leftover>)> {
        let staging = Staging {
            folder: folder.to_path_buf(),
            base: base.to_path_buf(),
            targets,
        };
        for target in &staging.targets {
            staging.relative(target)?;
        }
        let leftover = staging.settle().with_context(|| {
            format!(
                "settling {}, left by a run that was killed",
                folder.display()
            )
        })?;
        Ok((staging, leftover))
    }

    fn relative<'a>(&self, path: &'a Path) -> Result<&'a Path> {
        match path.strip_prefix(&self.base) {
            Ok(relative) if !relative.as_os_str().is_empty() => Ok(relative),
            _ => bail!(
                "{} does not lie inside {}",
                path.display(),
                self.base.display()
            ),
        }
    }

    fn inside(&self, part: &str, path: &Path) -> Result<PathBuf> {
        Ok(self.folder.join(part).join(self.relative(path)?))
    }

    // staged location of a target
    pub fn path(&self, path: &Path) -> Result<PathBuf> {
        if !self.targets.iter().any(|target| path.starts_with(target)) {
            bail!(
                "{} is not among the outputs that the swap puts in place",
                path.display()
            );
        }
        self.inside(NEW, path)
    }

    fn settle(&self) -> Result<Option<Leftover>> {
        if !exists(&self.folder)? {
            return Ok(None);
        }
        let leftover = if exists(&self.folder.join(GOING))? {
            Leftover::Finished
        } else if exists(&self.folder.join(EARLIER))? {
            Leftover::PutBack
        } else {
            Leftover::Staged
        };
        for target in &self.targets {
            match leftover {
                Leftover::Finished => shift(&self.inside(GOING, target)?, target)?,
                Leftover::PutBack => shift(&self.inside(EARLIER, target)?, target)?,
                Leftover::Staged => false,
            };
        }
        self.clear()?;
        Ok(Some(leftover))
    }

    pub fn swap(self) -> Result<()> {
        let new = self.folder.join(NEW);
        if let Err(error) = std::fs::create_dir_all(&new) {
            return Err(self.undo(
                anyhow::Error::new(error).context(format!("creating {}", new.display())),
                &[],
                &[],
            ));
        }

        // earlier outputs aside
        let mut aside = Vec::new();
        for target in &self.targets {
            match self
                .inside(EARLIER, target)
                .and_then(|earlier| shift(target, &earlier))
            {
                Ok(true) => aside.push(target),
                Ok(false) => {}
                Err(error) => return Err(self.undo(error, &[], &aside)),
            }
        }

        // new outputs in place
        let going = self.folder.join(GOING);
        if let Err(error) = std::fs::rename(&new, &going) {
            let error = anyhow::Error::new(error).context(format!(
                "moving {} to {}",
                new.display(),
                going.display()
            ));
            return Err(self.undo(error, &[], &aside));
        }
        let mut placed = Vec::new();
        for target in &self.targets {
            match self
                .inside(GOING, target)
                .and_then(|staged| shift(&staged, target))
            {
                Ok(true) => placed.push(target),
                Ok(false) => {}
                Err(error) => return Err(self.undo(error, &placed, &aside)),
            }
        }

        // earlier outputs removed
        self.clear()
            .context("the new outputs are in place, but the earlier ones are not all removed")
    }

    fn undo(&self, error: anyhow::Error, placed: &[&PathBuf], aside: &[&PathBuf]) -> anyhow::Error {
        // placed outputs back to staging
        let mut stuck = Vec::new();
        for target in placed {
            if let Err(undone) = self
                .inside(GOING, target)
                .and_then(|staged| shift(target, &staged))
            {
                stuck.push(format!("{undone:#}"));
            }
        }
        let going = self.folder.join(GOING);
        if stuck.is_empty() && going.exists() {
            if let Err(undone) = std::fs::rename(&going, self.folder.join(NEW)) {
                stuck.push(format!("moving {} back: {undone}", going.display()));
            }
        }

        // earlier outputs back
        for target in aside {
            if let Err(undone) = self
                .inside(EARLIER, target)
                .and_then(|earlier| shift(&earlier, target))
            {
                stuck.push(format!("{undone:#}"));
            }
        }

        if !stuck.is_empty() {
            return error.context(format!(
                "cannot swap in the new outputs, and could not put every earlier one back ({}), so {} is kept as it stands",
                stuck.join("; "),
                self.folder.display()
            ));
        }
        match self.clear() {
            Ok(()) => error.context("cannot swap in the new outputs, so the earlier ones were put back and the new ones removed"),
            Err(cleared) => error.context(format!("cannot swap in the new outputs, so the earlier ones were put back, but {cleared:#}")),
        }
    }

    // Failed staged write, earlier outputs untouched
    pub fn discard(self, error: anyhow::Error) -> anyhow::Error {
        match self.clear() {
            Ok(()) => error.context(format!(
                "cannot stage the new outputs, so the earlier ones are kept and {} is removed",
                self.folder.display()
            )),
            Err(cleared) => error.context(format!(
                "cannot stage the new outputs, so the earlier ones are kept, but {cleared:#}"
            )),
        }
    }

    // Earlier outputs go before `going`, so a kill in between still reads as a
    // finished swap.
    fn clear(&self) -> Result<()> {
        remove_path(&self.folder.join(EARLIER))?;
        remove_path(&self.folder)?;

        // parent too, once empty
        if let Some(parent) = self.folder.parent().filter(|parent| *parent != self.base) {
            let _ = std::fs::remove_dir(parent);
        }
        Ok(())
    }
}

#[cfg(test)]
pub(crate) mod tests {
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
        assert!(
            format!("{error:#}").contains(&blocker.display().to_string()),
            "{error:#}"
        );
        assert!(write_atomic(Path::new("/"), "x").is_err());
    }

    // Files and links under `dir`
    pub(crate) fn snapshot(dir: &Path) -> std::collections::BTreeMap<PathBuf, Vec<u8>> {
        let mut found = std::collections::BTreeMap::new();
        let mut folders = vec![dir.to_path_buf()];
        while let Some(folder) = folders.pop() {
            for entry in std::fs::read_dir(&folder).unwrap() {
                let path = entry.unwrap().path();
                let meta = std::fs::symlink_metadata(&path).unwrap();
                if meta.is_symlink() {
                    found.insert(
                        path.clone(),
                        std::fs::read_link(&path)
                            .unwrap()
                            .into_os_string()
                            .into_encoded_bytes(),
                    );
                } else if meta.is_dir() {
                    folders.push(path);
                } else {
                    found.insert(path.clone(), std::fs::read(&path).unwrap());
                }
            }
        }
        found
    }

    struct Bench {
        base: PathBuf,
        folder: PathBuf,
        targets: Vec<PathBuf>,
    }

    impl Bench {
        fn new(name: &str) -> Bench {
            let base = scratch(name);
            std::fs::create_dir_all(&base).unwrap();
            let targets = [
                "lib/tt/a.lib.partial",
                "lib/tt/a.lib",
                "fit/tt",
                "report/tt.json",
                "report/tt.md",
            ];
            Bench {
                folder: base.join("staging/tt"),
                targets: targets.iter().map(|target| base.join(target)).collect(),
                base,
            }
        }

        fn open(&self) -> Result<(Staging, Option<Leftover>)> {
            Staging::open(&self.base, &self.folder, self.targets.clone())
        }

        fn staging(&self) -> Staging {
            let (staging, leftover) = self.open().unwrap();
            assert_eq!(leftover, None);
            staging
        }

        fn earlier(&self) -> std::collections::BTreeMap<PathBuf, Vec<u8>> {
            for (path, text) in [
                ("lib/tt/a.lib", "earlier lib"),
                ("fit/tt/a.json", "earlier fit"),
                ("report/tt.md", "earlier md"),
                ("lib/ss/a.lib", "other corner"),
            ] {
                write_atomic(&self.base.join(path), text).unwrap();
            }
            snapshot(&self.base)
        }

        fn new_set(&self, staging: &Staging) {
            write_atomic(
                &staging.path(&self.base.join("lib/tt/a.lib")).unwrap(),
                "new lib",
            )
            .unwrap();
            write_atomic(
                &staging.path(&self.base.join("fit/tt/b.json")).unwrap(),
                "new fit",
            )
            .unwrap();
            write_atomic(
                &staging.path(&self.base.join("report/tt.json")).unwrap(),
                "new json",
            )
            .unwrap();
        }

        fn read(&self, path: &str) -> Option<String> {
            std::fs::read_to_string(self.base.join(path)).ok()
        }
    }

    #[test]
    fn swap_puts_the_new_set_in_place() {
        let bench = Bench::new("swap");
        bench.earlier();
        write_atomic(&bench.base.join("lib/tt/a.lib.partial"), "half a file").unwrap();
        let staging = bench.staging();
        bench.new_set(&staging);
        staging.swap().unwrap();
        assert_eq!(bench.read("lib/tt/a.lib").as_deref(), Some("new lib"));
        assert_eq!(bench.read("fit/tt/b.json").as_deref(), Some("new fit"));
        assert_eq!(bench.read("report/tt.json").as_deref(), Some("new json"));
        assert_eq!(bench.read("lib/ss/a.lib").as_deref(), Some("other corner"));

        // outputs missing from the new set
        for gone in [
            "fit/tt/a.json",
            "report/tt.md",
            "lib/tt/a.lib.partial",
            "staging",
        ] {
            assert!(!bench.base.join(gone).exists(), "{gone} left");
        }

        // an empty set clears the corner
        bench.staging().swap().unwrap();
        let left: Vec<PathBuf> = snapshot(&bench.base).into_keys().collect();
        assert_eq!(left, [bench.base.join("lib/ss/a.lib")]);
    }

    #[test]
    fn staged_path_must_be_a_target() {
        let bench = Bench::new("targets");
        let staging = bench.staging();
        assert_eq!(
            staging.path(&bench.base.join("lib/tt/a.lib")).unwrap(),
            bench.folder.join("new/lib/tt/a.lib")
        );
        assert_eq!(
            staging.path(&bench.base.join("fit/tt/c.json")).unwrap(),
            bench.folder.join("new/fit/tt/c.json")
        );
        for outside in [
            "lib/tt/b.lib",
            "lib/ss/a.lib",
            "fit",
            "report",
            "report/ss.md",
        ] {
            let error = staging
                .path(&bench.base.join(outside))
                .unwrap_err()
                .to_string();
            assert!(
                error.contains(outside) && error.contains("not among the outputs"),
                "{error}"
            );
        }
        assert!(staging.path(Path::new("elsewhere/a.lib")).is_err());
        let error = Staging::open(
            &bench.base,
            &bench.folder,
            vec![PathBuf::from("elsewhere/a.lib")],
        )
        .unwrap_err()
        .to_string();
        assert!(
            error.contains("elsewhere/a.lib") && error.contains("does not lie inside"),
            "{error}"
        );
    }

    // report folder blocked by a file
    #[test]
    fn swap_that_cannot_move_an_output_aside_puts_back() {
        let bench = Bench::new("aside");
        bench.earlier();
        std::fs::remove_dir_all(bench.base.join("report")).unwrap();
        std::fs::write(
            bench.base.join("report"),
            "a file where the report folder goes",
        )
        .unwrap();
        let before = snapshot(&bench.base);
        let staging = bench.staging();
        bench.new_set(&staging);
        let error = format!("{:#}", staging.swap().unwrap_err());
        assert!(
            error.contains(&bench.base.join("report/tt.json").display().to_string())
                && error.contains("earlier ones were put back"),
            "{error}"
        );
        assert_eq!(snapshot(&bench.base), before);
    }

    // dangling link at the report folder
    #[test]
    fn swap_that_fails_midway_puts_back() {
        let bench = Bench::new("midway");
        bench.earlier();
        std::fs::remove_dir_all(bench.base.join("report")).unwrap();
        std::os::unix::fs::symlink(bench.base.join("nowhere"), bench.base.join("report")).unwrap();
        let before = snapshot(&bench.base);
        let staging = bench.staging();
        bench.new_set(&staging);
        let error = format!("{:#}", staging.swap().unwrap_err());
        assert!(
            error.contains(&bench.base.join("report").display().to_string())
                && error.contains("earlier ones were put back"),
            "{error}"
        );
        assert_eq!(snapshot(&bench.base), before);

        // nearest valid case
        std::fs::remove_file(bench.base.join("report")).unwrap();
        let staging = bench.staging();
        bench.new_set(&staging);
        staging.swap().unwrap();
        assert_eq!(bench.read("report/tt.json").as_deref(), Some("new json"));
    }

    #[test]
    fn discarded_staging_leaves_the_earlier_outputs() {
        let bench = Bench::new("discard");
        let before = bench.earlier();
        let staging = bench.staging();
        bench.new_set(&staging);
        let error = format!(
            "{:#}",
            staging.discard(anyhow!("writing x: No space left on device"))
        );
        assert!(
            error.contains("earlier ones are kept") && error.contains("No space left"),
            "{error}"
        );
        assert_eq!(snapshot(&bench.base), before);
    }

    // Every state a killed run leaves
    #[test]
    fn staging_left_by_a_killed_run_is_settled() {
        // killed while staging
        let bench = Bench::new("killed-staging");
        let before = bench.earlier();
        bench.new_set(&bench.staging());
        let (_, leftover) = bench.open().unwrap();
        assert_eq!(leftover, Some(Leftover::Staged));
        assert_eq!(snapshot(&bench.base), before);

        // killed with only the library aside
        let bench = Bench::new("killed-aside");
        let before = bench.earlier();
        bench.new_set(&bench.staging());
        shift(
            &bench.base.join("lib/tt/a.lib"),
            &bench.folder.join("earlier/lib/tt/a.lib"),
        )
        .unwrap();
        let (_, leftover) = bench.open().unwrap();
        assert_eq!(leftover, Some(Leftover::PutBack));
        assert_eq!(snapshot(&bench.base), before);

        // killed while placing the library
        let bench = Bench::new("killed-placing");
        bench.earlier();
        bench.new_set(&bench.staging());
        for target in ["lib/tt/a.lib", "fit/tt", "report/tt.md"] {
            shift(
                &bench.base.join(target),
                &bench.folder.join("earlier").join(target),
            )
            .unwrap();
        }
        std::fs::rename(bench.folder.join("new"), bench.folder.join("going")).unwrap();
        shift(
            &bench.folder.join("going/lib/tt/a.lib"),
            &bench.base.join("lib/tt/a.lib"),
        )
        .unwrap();
        let (_, leftover) = bench.open().unwrap();
        assert_eq!(leftover, Some(Leftover::Finished));
        let mut after: Vec<(PathBuf, Vec<u8>)> = snapshot(&bench.base).into_iter().collect();
        after.sort();
        let expected = [
            ("fit/tt/b.json", "new fit"),
            ("lib/ss/a.lib", "other corner"),
            ("lib/tt/a.lib", "new lib"),
            ("report/tt.json", "new json"),
        ];
        assert_eq!(
            after,
            expected.map(|(path, text)| (bench.base.join(path), text.as_bytes().to_vec()))
        );

        // blocked put-back keeps the staging
        let bench = Bench::new("killed-blocked");
        bench.earlier();
        write_atomic(&bench.folder.join("earlier/lib/tt/a.lib"), "earlier lib").unwrap();
        let error = format!("{:#}", bench.open().unwrap_err());
        assert!(
            error.contains("in the way")
                && error.contains(&bench.base.join("lib/tt/a.lib").display().to_string()),
            "{error}"
        );
        assert!(bench.folder.join("earlier/lib/tt/a.lib").exists());
    }
}
