use crate::kit::sha256_hex;
use crate::ngspice::Run;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug)]
pub struct Cache {
    pub dir: PathBuf,
}

#[derive(Serialize, Deserialize)]
struct Entry {
    deck_sha256: String,
    measures: BTreeMap<String, f64>,
    cpu_seconds: f64,
}

#[derive(Debug)]
pub enum Lookup {
    Hit(Run),
    Miss,
    Bad(String),
}

pub fn key(deck: &str) -> String {
    sha256_hex(deck.as_bytes())
}

impl Cache {
    pub fn new(dir: &Path) -> Result<Cache> {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        Ok(Cache { dir: dir.to_path_buf() })
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(format!("{key}.json"))
    }

    pub fn entry_path(&self, key: &str) -> PathBuf {
        self.path(key)
    }

    pub fn get(&self, deck: &str) -> Lookup {
        let key = key(deck);
        let path = self.path(&key);
        let Ok(text) = std::fs::read_to_string(&path) else { return Lookup::Miss };
        match parse_entry(&text, &key) {
            Ok(run) => Lookup::Hit(run),
            Err(error) => Lookup::Bad(format!("{}: {error}", path.display())),
        }
    }

    pub fn put(&self, deck: &str, run: &Run) -> Result<()> {
        let key = key(deck);
        let entry = Entry { deck_sha256: key.clone(), measures: run.measures.clone(), cpu_seconds: run.cpu_seconds };
        let path = self.path(&key);
        let partial = self.dir.join(format!("{key}.json.partial"));
        std::fs::write(&partial, serde_json::to_string_pretty(&entry)?)?;
        std::fs::rename(&partial, &path).with_context(|| format!("writing {}", path.display()))
    }
}

fn parse_entry(text: &str, key: &str) -> Result<Run> {
    let entry: Entry = serde_json::from_str(text)?;
    if entry.deck_sha256 != key {
        bail!("stored deck digest {} differs from the deck's {key}", entry.deck_sha256);
    }
    if entry.measures.is_empty() || entry.measures.values().any(|v| !v.is_finite()) {
        bail!("stored measures are empty or not finite");
    }
    Ok(Run { measures: entry.measures, cpu_seconds: entry.cpu_seconds })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> Cache {
        let dir = std::env::temp_dir().join(format!("busarc-cache-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        Cache::new(&dir).unwrap()
    }

    fn run() -> Run {
        Run { measures: BTreeMap::from([("delay_q_rise".to_string(), 1.5e-10)]), cpu_seconds: 1.0 }
    }

    #[test]
    fn stored_run_is_found() {
        let cache = scratch("hit");
        assert!(matches!(cache.get("deck a"), Lookup::Miss));
        cache.put("deck a", &run()).unwrap();
        match cache.get("deck a") {
            Lookup::Hit(found) => assert_eq!(found.measures["delay_q_rise"], 1.5e-10),
            other => panic!("{other:?}"),
        }
        assert!(matches!(cache.get("deck b"), Lookup::Miss));
    }

    #[test]
    fn garbled_entry_is_bad() {
        let cache = scratch("garbled");
        cache.put("deck a", &run()).unwrap();
        std::fs::write(cache.path(&key("deck a")), "{ \"deck_sha256\": ").unwrap();
        assert!(matches!(cache.get("deck a"), Lookup::Bad(_)));
    }

    #[test]
    fn wrong_digest_is_bad() {
        let cache = scratch("digest");
        cache.put("deck a", &run()).unwrap();
        let text = std::fs::read_to_string(cache.path(&key("deck a"))).unwrap();
        std::fs::write(cache.path(&key("deck a")), text.replace(&key("deck a"), &key("deck b"))).unwrap();
        assert!(matches!(cache.get("deck a"), Lookup::Bad(_)));
    }

    #[test]
    fn key_follows_the_netlist() {
        let netlist = ".subckt dff Q D VDD VSS\nXN16 Q n1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n.ends\n";
        let longer = netlist.replace("l=130.00n", "l=260.00n");
        assert_ne!(key(&format!("* deck\n{netlist}")), key(&format!("* deck\n{longer}")));
    }
}
