use crate::cache::{self, Cache, Lookup};
use crate::ngspice::{self, Run};
use anyhow::{Context, Result};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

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

pub struct Pool {
    pub workers: usize,
    pub run_root: PathBuf,
    pub spiceinit: PathBuf,
    pub cache: Cache,
}

impl Pool {
    pub fn new(build: &Path, spiceinit: &Path, workers: usize) -> Result<Pool> {
        let workers = workers.max(1);
        let run_root = build.join("run");
        for index in 0..workers {
            let folder = run_root.join(format!("w{index}"));
            std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
            std::fs::copy(spiceinit, folder.join(".spiceinit"))
                .with_context(|| format!("copying {} into {}", spiceinit.display(), folder.display()))?;
        }
        Ok(Pool { workers, run_root, spiceinit: spiceinit.to_path_buf(), cache: Cache::new(&build.join("cache"))? })
    }

    // Results come back in job order. A failed run is never cached and never
    // turned into a number.
    pub fn run(&self, jobs: &[Job]) -> Vec<Outcome> {
        let next = AtomicUsize::new(0);
        let done = AtomicUsize::new(0);
        let slots: Vec<Mutex<Option<Outcome>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
        let total = jobs.len();
        std::thread::scope(|scope| {
            for index in 0..self.workers.min(total.max(1)) {
                let folder = self.run_root.join(format!("w{index}"));
                let (next, done, slots) = (&next, &done, &slots);
                scope.spawn(move || loop {
                    let position = next.fetch_add(1, Ordering::SeqCst);
                    let Some(job) = jobs.get(position) else { break };
                    let outcome = self.one(&folder, job);
                    let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                    let state = match (&outcome.result, outcome.cached) {
                        (Ok(_), true) => "cached".to_string(),
                        (Ok(run), false) => format!("ok {:.1} s", run.cpu_seconds),
                        (Err(error), _) => format!("FAILED: {error}"),
                    };
                    eprintln!("[{count}/{total}] {} {state}", job.label);
                    *slots[position].lock().unwrap() = Some(outcome);
                });
            }
        });
        slots.into_iter().map(|slot| slot.into_inner().unwrap().expect("every job ran")).collect()
    }

    fn one(&self, folder: &Path, job: &Job) -> Outcome {
        let key = cache::key(&job.deck);
        match self.cache.get(&job.deck) {
            Lookup::Hit(run) => return Outcome { label: job.label.clone(), key, cached: true, result: Ok(run) },
            Lookup::Bad(reason) => eprintln!("cache entry rerun: {reason}"),
            Lookup::Miss => {}
        }
        let result = ngspice::run(folder, &job.deck, &key).and_then(|run| {
            self.cache.put(&job.deck, &run)?;
            Ok(run)
        });
        Outcome { label: job.label.clone(), key, cached: false, result: result.map_err(|e| format!("{e:#}")) }
    }
}
