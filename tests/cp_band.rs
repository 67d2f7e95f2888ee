use busarc::cell::CpReference;
use busarc::report::{band_serves, cp_ratio, cp_within, CP_BAND_HIGH, CP_BAND_LOW};
use std::path::Path;

// Clean ratios of fitted Cp over the ramped node, one per arc edge and corner
fn clean_ratios(text: &str, source: &str) -> Result<Vec<(String, f64)>, String> {
    let mut lines = text
        .lines()
        .enumerate()
        .skip_while(|(_, line)| line.starts_with('#'));
    let header = lines.next();
    if header.map(|(_, line)| line) != Some("cell,corner,arc,edge,fitted_ff,ramped_ff,held_ff") {
        let number = header.map_or(1, |(index, _)| index + 1);
        return Err(format!(
            "{source}:{number}: not the header of a Cp ratio table"
        ));
    }
    let mut ratios = Vec::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        let number = |field: &str| field.parse::<f64>().ok().filter(|value| *value > 0.0);
        let (Some(fitted), Some(ramped), Some(_held)) = (
            fields.get(4).and_then(|field| number(field)),
            fields.get(5).and_then(|field| number(field)),
            fields.get(6).and_then(|field| number(field)),
        ) else {
            return Err(format!("{source}:{}: garbled row '{line}'", index + 1));
        };
        if fields.len() != 7 {
            return Err(format!("{source}:{}: garbled row '{line}'", index + 1));
        }
        ratios.push((
            format!("{}/{}/{}/{}", fields[0], fields[1], fields[2], fields[3]),
            cp_ratio(fitted, ramped),
        ));
    }
    Ok(ratios)
}

fn committed() -> Vec<(String, f64)> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cp_ratios.csv");
    let text = std::fs::read_to_string(&path).unwrap();
    clean_ratios(&text, "cp_ratios.csv").unwrap()
}

fn reference() -> CpReference {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2_cp_tt.csv");
    CpReference::load(&path).unwrap()
}

// (cell, arc, edge) of a key cell/corner/arc/edge
fn edge_of(key: &str) -> (String, String, String) {
    let parts: Vec<&str> = key.split('/').collect();
    (parts[0].into(), parts[2].into(), parts[3].into())
}

#[test]
fn no_single_band_serves_the_committed_ratios() {
    let ratios = committed();
    for corner in ["tt", "ss", "ff"] {
        assert!(
            ratios
                .iter()
                .any(|(key, _)| key.split('/').nth(1) == Some(corner)),
            "no ratio at {corner}"
        );
    }
    let values: Vec<f64> = ratios.iter().map(|(_, ratio)| *ratio).collect();
    let reversed: Vec<f64> = values.iter().rev().copied().collect();
    for order in [&values, &reversed] {
        let error = band_serves(CP_BAND_LOW, CP_BAND_HIGH, order)
            .unwrap_err()
            .to_string();
        assert!(error.contains("clean ratio 0.510 lies outside"), "{error}");
    }
}

// The two clock gates' fall edges at ff lie 1.43 and 1.41 times their own tt
// ratio, just past the factor, and stand on the pending list as cp: rows.
const LISTED: [&str; 2] = [
    "sg13g2_slgcp_1/ff/CLK->GCLK/fall",
    "sg13g2_lgcp_1/ff/CLK->GCLK/fall",
];

#[test]
fn own_clean_ratio_holds_every_edge_but_the_listed() {
    let reference = reference();
    let mut outside = Vec::new();
    for (key, ratio) in committed() {
        let (cell, arc, edge) = edge_of(&key);
        let clean = reference
            .get(&cell, &arc, &edge)
            .unwrap_or_else(|| panic!("{key} has no clean ratio at tt"));
        if !cp_within(ratio, 1.0, clean) {
            outside.push(key);
        }
    }
    assert_eq!(outside, LISTED);
}

// The fall edge of sg13g2_slgcp_1 at ff already sits 1.43 times above its tt
// ratio, so a halved Cp lands back inside the factor there (0.72).
#[test]
fn doubled_and_halved_cp_fall_outside_on_every_edge_but_the_listed() {
    let reference = reference();
    let mut inside = Vec::new();
    for (key, ratio) in committed() {
        let (cell, arc, edge) = edge_of(&key);
        let clean = reference.get(&cell, &arc, &edge).unwrap();
        for (factor, name) in [(2.0, "doubled"), (0.5, "halved")] {
            if cp_within(factor * ratio, 1.0, clean) {
                inside.push(format!("{key} {name}"));
            }
        }
    }
    assert_eq!(inside, [format!("{} halved", LISTED[0])]);
}

#[test]
fn garbled_ratio_table_is_named() {
    let header = "cell,corner,arc,edge,fitted_ff,ramped_ff,held_ff\n";
    for (text, word) in [
        ("", "cp.csv:1: not the header"),
        (
            "cell,corner,arc,edge,fitted_ff,ramped_ff\n",
            "cp.csv:1: not the header",
        ),
        ("a,tt,CLK->Q,rise,2.1,2.9\n", "cp.csv:2: garbled row"),
        ("a,tt,CLK->Q,rise,2.1,x,1.9\n", "cp.csv:2: garbled row"),
        ("a,tt,CLK->Q,rise,2.1,0,1.9\n", "cp.csv:2: garbled row"),
        ("a,tt,CLK->Q,rise,2.1,2.9,1.9,7\n", "cp.csv:2: garbled row"),
    ] {
        let text = if text.starts_with("a,") {
            format!("{header}{text}")
        } else {
            text.to_string()
        };
        let error = clean_ratios(&text, "cp.csv").unwrap_err();
        assert!(error.contains(word), "{text}: {error}");
    }
    let ratios =
        clean_ratios(&format!("{header}a,tt,CLK->Q,rise,2.0,2.5,1.6\n"), "cp.csv").unwrap();
    assert_eq!(ratios, [("a/tt/CLK->Q/rise".to_string(), 0.8)]);
}
