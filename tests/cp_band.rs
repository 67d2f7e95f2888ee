use busarc::report::{band_serves, cp_ratio, CP_BAND_HIGH, CP_BAND_LOW};
use std::path::Path;

// Clean ratios of fitted Cp over the ramped node, one per arc edge and corner
fn clean_ratios(text: &str, source: &str) -> Result<Vec<(String, f64)>, String> {
    let mut lines = text.lines().enumerate();
    let header = lines.next().map(|(_, line)| line);
    if header != Some("cell,corner,arc,edge,fitted_ff,ramped_ff,held_ff") {
        return Err(format!("{source}:1: not the header of a Cp ratio table"));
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
        ratios.push((fields[1].to_string(), cp_ratio(fitted, ramped)));
    }
    Ok(ratios)
}

#[test]
fn band_serves_the_committed_ratios() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cp_ratios.csv");
    let text = std::fs::read_to_string(&path).unwrap();
    let ratios = clean_ratios(&text, "cp_ratios.csv").unwrap();
    for corner in ["tt", "ss", "ff"] {
        assert!(
            ratios.iter().any(|(of, _)| of == corner),
            "no ratio at {corner}"
        );
    }
    let values: Vec<f64> = ratios.iter().map(|(_, ratio)| *ratio).collect();
    band_serves(CP_BAND_LOW, CP_BAND_HIGH, &values).unwrap();

    // the same rows in the other order
    let reversed: Vec<f64> = values.iter().rev().copied().collect();
    band_serves(CP_BAND_LOW, CP_BAND_HIGH, &reversed).unwrap();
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
    assert_eq!(ratios, [("tt".to_string(), 0.8)]);
}
