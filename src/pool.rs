use crate::cache::{self, Cache, Lookup};
use crate::lock::Lock;
use crate::ngspice::{self, Run};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

// One ngspice per worker folder
pub const MAX_WORKERS: usize = 256;

#[derive(Clone, Debug)]
pub struct Job {
    pub label: String,
    pub deck: String,
}

#[derive(Debug)]
pub struct Outcome {
    pub label: String,
    pub key: String,
    pub cached: bool,
    pub result: std::result::Result<Run, String>,
}

struct Worker {
    folder: PathBuf,
    lock: Lock,
}

pub struct Pool {
    pub workers: usize,
    pub run_root: PathBuf,
    pub spiceinit: PathBuf,
    pub cache: Cache,
    ready: Mutex<Vec<Worker>>,
}

pub fn check_workers(workers: usize) -> Result<usize> {
    if workers == 0 || workers > MAX_WORKERS {
        bail!("{workers} parallel ngspice runs asked for: -j must lie between 1 and {MAX_WORKERS}");
    }
    Ok(workers)
}

impl Pool {
    pub fn new(build: &Path, spiceinit: &Path, workers: usize) -> Result<Pool> {
        let workers = check_workers(workers)?;
        let run_root = build.join("run");
        std::fs::create_dir_all(&run_root)
            .with_context(|| format!("creating {}", run_root.display()))?;
        Ok(Pool {
            workers,
            run_root,
            spiceinit: spiceinit.to_path_buf(),
            cache: Cache::new(&build.join("cache"))?,
            ready: Mutex::new(Vec::new()),
        })
    }

    // WORKER FOLDERS

    // made on first use, held locked
    fn prepare(&self, count: usize) -> Result<()> {
        let mut ready = self.ready.lock().unwrap();
        while ready.len() < count {
            let folder = self.run_root.join(format!("w{}", ready.len()));
            std::fs::create_dir_all(&folder)
                .with_context(|| format!("creating {}", folder.display()))?;
            let lock = Lock::take(
                &folder.join("lock"),
                &format!("worker folder {}", folder.display()),
            )?;
            std::fs::copy(&self.spiceinit, folder.join(".spiceinit")).with_context(|| {
                format!(
                    "copying {} into {}",
                    self.spiceinit.display(),
                    folder.display()
                )
            })?;
            ready.push(Worker { folder, lock });
        }
        Ok(())
    }

    // RUN

    // outcomes in job order
    pub fn run(&self, jobs: &[Job]) -> Vec<Outcome> {
        let progress = Progress {
            done: AtomicUsize::new(0),
            total: jobs.len(),
        };
        let slots: Vec<Mutex<Option<Outcome>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
        let uncached = self.from_cache(jobs, &slots, &progress);
        self.simulate(jobs, &uncached, &slots, &progress);
        slots
            .into_iter()
            .map(|slot| slot.into_inner().unwrap().expect("every job ran"))
            .collect()
    }

    // Cache hits first
    fn from_cache(
        &self,
        jobs: &[Job],
        slots: &[Mutex<Option<Outcome>>],
        progress: &Progress,
    ) -> Vec<usize> {
        let mut uncached = Vec::new();
        for (position, job) in jobs.iter().enumerate() {
            match self.cache.get(&job.deck) {
                Lookup::Hit(run) => {
                    let outcome = Outcome {
                        label: job.label.clone(),
                        key: cache::key(&job.deck),
                        cached: true,
                        result: Ok(run),
                    };
                    progress.report(&outcome);
                    *slots[position].lock().unwrap() = Some(outcome);
                }
                Lookup::Bad(reason) => {
                    eprintln!("cache entry rerun: {reason}");
                    uncached.push(position);
                }
                Lookup::Miss => uncached.push(position),
            }
        }
        uncached
    }

    fn simulate(
        &self,
        jobs: &[Job],
        uncached: &[usize],
        slots: &[Mutex<Option<Outcome>>],
        progress: &Progress,
    ) {
        let count = self.workers.min(uncached.len());
        if let Err(error) = self.prepare(count) {
            let reason = format!("{error:#}");
            eprintln!("{} ngspice runs not started: {reason}", uncached.len());
            for &position in uncached {
                let job = &jobs[position];
                *slots[position].lock().unwrap() = Some(Outcome {
                    label: job.label.clone(),
                    key: cache::key(&job.deck),
                    cached: false,
                    result: Err(reason.clone()),
                });
            }
            return;
        }

        let ready = self.ready.lock().unwrap();
        let next = AtomicUsize::new(0);
        std::thread::scope(|scope| {
            for worker in ready.iter().take(count) {
                let next = &next;
                scope.spawn(move || loop {
                    let Some(&position) = uncached.get(next.fetch_add(1, Ordering::SeqCst)) else {
                        break;
                    };
                    let outcome = self.one(worker, &jobs[position]);
                    progress.report(&outcome);
                    *slots[position].lock().unwrap() = Some(outcome);
                });
            }
        });
    }

    // Keep a run whose only fault is the cache write, because its values are sound.
    fn one(&self, worker: &Worker, job: &Job) -> Outcome {
        let key = cache::key(&job.deck);
        let result =
            ngspice::run_holding(&worker.folder, &job.deck, &key, Some(&worker.lock)).map(|run| {
                if let Err(error) = self.cache.put(&job.deck, &run) {
                    eprintln!("warning: {} kept but not cached: {error:#}", job.label);
                }
                run
            });
        Outcome {
            label: job.label.clone(),
            key,
            cached: false,
            result: result.map_err(|e| format!("{e:#}")),
        }
    }
}

struct Progress {
    done: AtomicUsize,
    total: usize,
}

impl Progress {
    fn report(&self, outcome: &Outcome) {
        let count = self.done.fetch_add(1, Ordering::SeqCst) + 1;
        let state = match (&outcome.result, outcome.cached) {
            (Ok(_), true) => "cached".to_string(),
            (Ok(run), false) => format!("ok {:.1} s", run.cpu_seconds),
            (Err(error), _) => format!("FAILED: {error}"),
        };
        eprintln!("[{count}/{}] {} {state}", self.total, outcome.label);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const RC: &str = "* rc\nV1 a 0 PULSE(0 1 1n 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 0.1n 20n\nmeas tran top max v(b)\n.endc\n.end\n";

    fn scratch(name: &str) -> (PathBuf, PathBuf) {
        let build = std::env::temp_dir().join(format!("busarc-pool-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        std::fs::create_dir_all(&build).unwrap();
        let spiceinit = build.join("spiceinit");
        std::fs::write(&spiceinit, "").unwrap();
        (build, spiceinit)
    }

    fn jobs(count: usize) -> Vec<Job> {
        jobs_from(0, count)
    }

    fn jobs_from(first: usize, count: usize) -> Vec<Job> {
        (first..first + count)
            .map(|index| Job {
                label: format!("rc {index}"),
                deck: format!("* job {index}\n{RC}"),
            })
            .collect()
    }

    fn warm(pool: &Pool, jobs: &[Job]) {
        for job in jobs {
            let measures = std::collections::BTreeMap::from([("top".to_string(), 0.99)]);
            pool.cache
                .put(
                    &job.deck,
                    &Run {
                        measures,
                        cpu_seconds: 0.1,
                    },
                )
                .unwrap();
        }
    }

    fn worker_folders(build: &Path) -> usize {
        std::fs::read_dir(build.join("run"))
            .unwrap()
            .filter(|entry| {
                entry
                    .as_ref()
                    .unwrap()
                    .file_name()
                    .to_string_lossy()
                    .starts_with('w')
            })
            .count()
    }

    #[test]
    fn worker_count_limits() {
        assert!(check_workers(0)
            .unwrap_err()
            .to_string()
            .contains("between 1 and 256"));
        assert_eq!(check_workers(1).unwrap(), 1);
        assert_eq!(check_workers(MAX_WORKERS).unwrap(), MAX_WORKERS);
        assert!(check_workers(MAX_WORKERS + 1).is_err());
        assert!(check_workers(usize::MAX).is_err());

        let (build, spiceinit) = scratch("limits");
        assert!(Pool::new(&build, &spiceinit, 0).is_err());
        assert!(Pool::new(&build, &spiceinit, MAX_WORKERS + 1).is_err());
        assert!(!build.join("run").exists());
    }

    #[test]
    fn folders_follow_the_jobs() {
        let (build, spiceinit) = scratch("folders");
        let pool = Pool::new(&build, &spiceinit, 8).unwrap();
        assert_eq!(worker_folders(&build), 0);
        let outcomes = pool.run(&jobs(2));
        assert!(
            outcomes
                .iter()
                .all(|outcome| outcome.result.is_ok() && !outcome.cached),
            "{outcomes:?}"
        );
        assert_eq!(worker_folders(&build), 2);
        assert!(pool.run(&jobs(2)).iter().all(|outcome| outcome.cached));
        assert!(pool.run(&[]).is_empty());
        assert_eq!(worker_folders(&build), 2);
        assert_eq!(pool.run(&jobs(3)).len(), 3);
        assert_eq!(worker_folders(&build), 2);
        assert!(pool
            .run(&jobs_from(3, 3))
            .iter()
            .all(|outcome| outcome.result.is_ok() && !outcome.cached));
        assert_eq!(worker_folders(&build), 3);
    }

    // Warm cache, no worker folder
    #[test]
    fn cached_jobs_need_no_worker_folder() {
        let (build, spiceinit) = scratch("cached");
        let pool = Pool::new(&build, &spiceinit, 8).unwrap();
        let jobs = jobs(3);
        warm(&pool, &jobs);
        let outcomes = pool.run(&jobs);
        assert!(
            outcomes
                .iter()
                .all(|outcome| outcome.cached && outcome.result.is_ok()),
            "{outcomes:?}"
        );
        assert_eq!(worker_folders(&build), 0);

        std::fs::write(build.join("run/w0"), "in the way").unwrap();
        let outcomes = pool.run(&jobs);
        assert!(
            outcomes
                .iter()
                .all(|outcome| outcome.cached && outcome.result.is_ok()),
            "{outcomes:?}"
        );
    }

    #[test]
    fn warm_cache_past_the_worker_count_makes_no_folder() {
        let (build, spiceinit) = scratch("warm");
        let pool = Pool::new(&build, &spiceinit, 8).unwrap();
        let jobs = jobs(9);
        warm(&pool, &jobs);
        assert!(pool
            .run(&jobs)
            .iter()
            .all(|outcome| outcome.cached && outcome.result.is_ok()));
        assert_eq!(worker_folders(&build), 0);

        // one deck for ngspice, one folder
        std::fs::remove_file(pool.cache.entry_path(&cache::key(&jobs[4].deck))).unwrap();
        let outcomes = pool.run(&jobs);
        assert!(
            !outcomes[4].cached && outcomes[4].result.is_ok(),
            "{outcomes:?}"
        );
        assert_eq!(outcomes.iter().filter(|outcome| outcome.cached).count(), 8);
        assert_eq!(worker_folders(&build), 1);
    }

    #[test]
    fn blocked_run_folder_fails_only_the_uncached_jobs() {
        let (build, spiceinit) = scratch("blocked");
        let pool = Pool::new(&build, &spiceinit, 4).unwrap();
        let jobs = jobs(2);
        warm(&pool, &jobs[..1]);
        std::fs::remove_dir(build.join("run")).unwrap();
        std::fs::write(build.join("run"), "in the way").unwrap();

        let outcomes = pool.run(&jobs);
        assert!(
            outcomes[0].cached && outcomes[0].result.as_ref().unwrap().measures["top"] == 0.99,
            "{outcomes:?}"
        );
        let error = outcomes[1].result.as_ref().unwrap_err();
        assert!(
            !outcomes[1].cached && error.contains(&build.join("run/w0").display().to_string()),
            "{error}"
        );
        assert!(build.join("run").is_file());
    }

    #[test]
    fn second_pool_on_one_build_is_refused() {
        let (build, spiceinit) = scratch("second");
        let first = Pool::new(&build, &spiceinit, 1).unwrap();
        assert!(first.run(&jobs(1))[0].result.is_ok());
        let second = Pool::new(&build, &spiceinit, 1).unwrap();
        let refused = second.run(&jobs_from(1, 1));
        let error = refused[0].result.as_ref().unwrap_err();
        assert!(
            error.contains("in use")
                && error.contains(&build.join("run/w0/lock").display().to_string()),
            "{error}"
        );
        assert!(second.run(&jobs(1))[0].cached);

        // retried, see lock::retake
        drop(first);
        let freed = (0..200).any(|_| {
            let started = second.run(&jobs_from(1, 1))[0].result.is_ok();
            if !started {
                std::thread::sleep(std::time::Duration::from_millis(10));
            }
            started
        });
        assert!(freed);
    }

    #[test]
    fn failed_cache_write_keeps_the_run() {
        let (build, spiceinit) = scratch("cache");
        let pool = Pool::new(&build, &spiceinit, 1).unwrap();
        let job = &jobs(1)[0];
        let entry = build
            .join("cache")
            .join(format!("{}.json", cache::key(&job.deck)));
        std::fs::create_dir_all(&entry).unwrap();
        let outcome = pool.run(std::slice::from_ref(job)).remove(0);
        let run = outcome.result.expect("values kept");
        assert!(run.measures["top"] > 0.9 && !outcome.cached);
        assert!(entry.is_dir());
    }

    #[test]
    fn missing_spiceinit_is_named() {
        let (build, spiceinit) = scratch("spiceinit");
        std::fs::remove_file(&spiceinit).unwrap();
        let pool = Pool::new(&build, &spiceinit, 2).unwrap();
        for outcome in pool.run(&jobs(2)) {
            let error = outcome.result.unwrap_err();
            assert!(error.contains(&spiceinit.display().to_string()), "{error}");
        }

        let blocked = build.join("file");
        std::fs::write(&blocked, "x").unwrap();
        let error = format!("{:#}", Pool::new(&blocked, &spiceinit, 1).err().unwrap());
        assert!(
            error.contains(&blocked.join("run").display().to_string()),
            "{error}"
        );
    }
}
