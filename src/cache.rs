use crate::files::write_atomic;
use crate::kit::sha256_hex;
use crate::ngspice::{self, Run};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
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
    #[serde(default)]
    sha256: Option<String>, // see Entry::digest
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

impl Entry {
    // SHA-256 of these lines: the deck key, then name=value for each measure in
    // name order, then cpu_seconds=value, every value in Rust's {:e} form.
    fn digest(&self) -> String {
        let mut text = format!("{}\n", self.deck_sha256);
        for (name, value) in &self.measures {
            text.push_str(&format!("{name}={value:e}\n"));
        }
        text.push_str(&format!("cpu_seconds={:e}\n", self.cpu_seconds));
        sha256_hex(text.as_bytes())
    }
}

impl Cache {
    pub fn new(dir: &Path) -> Result<Cache> {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
        Ok(Cache {
            dir: dir.to_path_buf(),
        })
    }

    pub fn entry_path(&self, key: &str) -> PathBuf {
        self.dir.join(format!("{key}.json"))
    }

    pub fn get(&self, deck: &str) -> Lookup {
        let key = key(deck);
        let path = self.entry_path(&key);
        let text = match std::fs::read_to_string(&path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Lookup::Miss,
            Err(error) => return Lookup::Bad(format!("reading {}: {error}", path.display())),
        };
        match parse_entry(&text, &key, deck) {
            Ok(run) => Lookup::Hit(run),
            Err(error) => Lookup::Bad(format!("{}: {error}", path.display())),
        }
    }

    pub fn put(&self, deck: &str, run: &Run) -> Result<()> {
        let key = key(deck);
        let mut entry = Entry {
            deck_sha256: key.clone(),
            measures: run.measures.clone(),
            cpu_seconds: run.cpu_seconds,
            sha256: None,
        };
        entry.sha256 = Some(entry.digest());
        write_atomic(
            &self.entry_path(&key),
            serde_json::to_string_pretty(&entry)?,
        )
    }
}

fn parse_entry(text: &str, key: &str, deck: &str) -> Result<Run> {
    let entry: Entry = serde_json::from_str(text)?;
    if entry.deck_sha256 != key {
        bail!(
            "stored deck digest {} differs from the deck's {key}",
            entry.deck_sha256
        );
    }
    let stored = entry.sha256.as_deref().ok_or_else(|| {
        anyhow!("entry has no sha256 of its own (written before entries carried one)")
    })?;
    let digest = entry.digest();
    if stored != digest {
        bail!("entry sha256 {stored} differs from {digest} over its deck key and values");
    }
    if entry.measures.values().any(|v| !v.is_finite()) || !entry.cpu_seconds.is_finite() {
        bail!("stored values are not finite");
    }

    // asked measures, no others
    let wanted: BTreeSet<String> = ngspice::expected_measures(deck).into_iter().collect();
    let missing: Vec<&str> = wanted
        .iter()
        .filter(|name| !entry.measures.contains_key(*name))
        .map(String::as_str)
        .collect();
    let extra: Vec<&str> = entry
        .measures
        .keys()
        .filter(|name| !wanted.contains(*name))
        .map(String::as_str)
        .collect();
    if wanted.is_empty() || !missing.is_empty() || !extra.is_empty() {
        bail!(
            "stored measures do not match the deck (missing: {}, not asked for: {})",
            if missing.is_empty() {
                "none".to_string()
            } else {
                missing.join(", ")
            },
            if extra.is_empty() {
                "none".to_string()
            } else {
                extra.join(", ")
            }
        );
    }
    Ok(Run {
        measures: entry.measures,
        cpu_seconds: entry.cpu_seconds,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const DECK: &str = ".control\ntran 1p 1n\nmeas tran charge_rise integ i(vin) from=1n to=2n\nmeas tran charge_fall integ i(vin) from=3n to=4n\n.endc\n";

    fn scratch(name: &str) -> Cache {
        let dir = std::env::temp_dir().join(format!("busarc-cache-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        Cache::new(&dir).unwrap()
    }

    fn run() -> Run {
        let measures = BTreeMap::from([
            ("charge_rise".to_string(), -1.9554762570674258e-15),
            ("charge_fall".to_string(), 1.6095996695066921e-15),
        ]);
        Run {
            measures,
            cpu_seconds: 0.42,
        }
    }

    fn stored(cache: &Cache, deck: &str) -> serde_json::Value {
        serde_json::from_str(&std::fs::read_to_string(cache.entry_path(&key(deck))).unwrap())
            .unwrap()
    }

    fn store(cache: &Cache, deck: &str, entry: &serde_json::Value) {
        std::fs::write(
            cache.entry_path(&key(deck)),
            serde_json::to_string_pretty(entry).unwrap(),
        )
        .unwrap();
    }

    fn reason(lookup: Lookup) -> String {
        match lookup {
            Lookup::Bad(reason) => reason,
            other => panic!("expected a bad entry, got {other:?}"),
        }
    }

    #[test]
    fn stored_run_is_found() {
        let cache = scratch("hit");
        assert!(matches!(cache.get(DECK), Lookup::Miss));
        cache.put(DECK, &run()).unwrap();
        match cache.get(DECK) {
            Lookup::Hit(found) => {
                assert!(
                    (found.measures["charge_rise"] / -1.9554762570674258e-15 - 1.0).abs() < 1e-15
                );
                assert_eq!(found.measures.len(), 2);
            }
            other => panic!("{other:?}"),
        }
        assert!(matches!(cache.get(&DECK.replace("4n", "5n")), Lookup::Miss));
    }

    #[test]
    fn garbled_entry_is_bad() {
        let cache = scratch("garbled");
        cache.put(DECK, &run()).unwrap();
        std::fs::write(cache.entry_path(&key(DECK)), "{ \"deck_sha256\": ").unwrap();
        assert!(matches!(cache.get(DECK), Lookup::Bad(_)));
    }

    #[test]
    fn empty_or_binary_entry_is_bad() {
        let cache = scratch("empty");
        for text in [&b""[..], b"\x00\x17garbage{{", b"null", b"[]"] {
            std::fs::write(cache.entry_path(&key(DECK)), text).unwrap();
            assert!(reason(cache.get(DECK))
                .contains(&cache.entry_path(&key(DECK)).display().to_string()));
        }
        cache.put(DECK, &run()).unwrap();
        assert!(matches!(cache.get(DECK), Lookup::Hit(_)));
    }

    #[test]
    fn wrong_deck_digest_is_bad() {
        let cache = scratch("digest");
        cache.put(DECK, &run()).unwrap();
        let text = std::fs::read_to_string(cache.entry_path(&key(DECK))).unwrap();
        std::fs::write(
            cache.entry_path(&key(DECK)),
            text.replace(&key(DECK), &key("deck b")),
        )
        .unwrap();
        assert!(matches!(cache.get(DECK), Lookup::Bad(_)));
    }

    #[test]
    fn value_edited_by_one_percent_is_bad() {
        let cache = scratch("edited");
        cache.put(DECK, &run()).unwrap();
        let path = cache.entry_path(&key(DECK));
        let original = std::fs::read_to_string(&path).unwrap();
        let value = stored(&cache, DECK)["measures"]["charge_fall"]
            .as_f64()
            .unwrap();
        let edited: Vec<String> = original
            .lines()
            .map(|line| {
                if line.contains("\"charge_fall\"") {
                    format!(
                        "    \"charge_fall\": {:e}{}",
                        value * 1.01,
                        if line.ends_with(',') { "," } else { "" }
                    )
                } else {
                    line.to_string()
                }
            })
            .collect();
        assert_ne!(edited.join("\n"), original);
        std::fs::write(&path, edited.join("\n")).unwrap();
        assert!(reason(cache.get(DECK)).contains("sha256"));

        std::fs::write(&path, &original).unwrap();
        assert!(matches!(cache.get(DECK), Lookup::Hit(_)));
    }

    #[test]
    fn entry_without_its_digest_is_bad() {
        let cache = scratch("undigested");
        cache.put(DECK, &run()).unwrap();
        let mut entry = stored(&cache, DECK);
        entry.as_object_mut().unwrap().remove("sha256");
        store(&cache, DECK, &entry);
        assert!(reason(cache.get(DECK)).contains("no sha256"));
    }

    // digest made over the short entry
    #[test]
    fn entry_missing_a_measure_is_bad() {
        let cache = scratch("short");
        let mut short = run();
        short.measures.remove("charge_rise");
        cache.put(DECK, &short).unwrap();
        assert!(reason(cache.get(DECK)).contains("missing: charge_rise"));

        let mut long = run();
        long.measures.insert("charge_extra".into(), 1e-15);
        cache.put(DECK, &long).unwrap();
        assert!(reason(cache.get(DECK)).contains("not asked for: charge_extra"));

        cache.put(DECK, &run()).unwrap();
        assert!(matches!(cache.get(DECK), Lookup::Hit(_)));
    }

    #[test]
    fn values_survive_the_round_trip() {
        let cache = scratch("round");
        let mut state: u64 = 0x2545f4914f6cdd1d;
        for _ in 0..200 {
            state ^= state << 13;
            state ^= state >> 7;
            state ^= state << 17;
            let value = f64::from_bits((state >> 12) | 0x3cd0_0000_0000_0000);
            let measures = BTreeMap::from([
                ("charge_rise".to_string(), -value),
                ("charge_fall".to_string(), value),
            ]);
            cache
                .put(
                    DECK,
                    &Run {
                        measures,
                        cpu_seconds: 1.0,
                    },
                )
                .unwrap();
            assert!(matches!(cache.get(DECK), Lookup::Hit(_)), "{value:e}");
        }
    }

    #[test]
    fn entry_that_cannot_be_written_names_its_path() {
        let cache = scratch("blocked");
        std::fs::create_dir_all(cache.entry_path(&key(DECK))).unwrap();
        let error = format!("{:#}", cache.put(DECK, &run()).unwrap_err());
        assert!(
            error.contains(&cache.entry_path(&key(DECK)).display().to_string()),
            "{error}"
        );
        assert!(matches!(cache.get(DECK), Lookup::Bad(_)));

        let file = cache.dir.join("plain");
        std::fs::write(&file, "x").unwrap();
        let error = format!("{:#}", Cache::new(&file.join("cache")).unwrap_err());
        assert!(
            error.contains(&file.join("cache").display().to_string()),
            "{error}"
        );
    }

    #[test]
    fn key_follows_the_netlist() {
        let netlist =
            ".subckt dff Q D VDD VSS\nXN16 Q n1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n.ends\n";
        let longer = netlist.replace("l=130.00n", "l=260.00n");
        assert_ne!(
            key(&format!("* deck\n{netlist}")),
            key(&format!("* deck\n{longer}"))
        );
    }
}
