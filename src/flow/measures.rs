use crate::cell::{CellDef, Family};
use crate::deck;
use crate::result::{Edge, EDGES};
use anyhow::{bail, Result};
use std::collections::BTreeMap;

pub const RAIL_SHARE: f64 = 0.01;

// (output, edge) to (delay, transition)
pub type Values = BTreeMap<(String, Edge), (f64, f64)>;

pub fn measure(measures: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    match measures.get(&name.to_ascii_lowercase()) {
        Some(&value) => Ok(value),
        None => bail!("run has no measure {name}"),
    }
}

pub(crate) fn pair(values: &Values, key: &(String, Edge)) -> Result<(f64, f64)> {
    match values.get(key) {
        Some(&found) => Ok(found),
        None => bail!("no measured delay and transition for {} {}", key.0, key.1),
    }
}

// measure names from the cell table
pub fn edge_values(
    measures: &BTreeMap<String, f64>,
    cell: &CellDef,
    family: &Family,
    vdd: f64,
) -> Result<Values> {
    let rails = deck::rail_measures(cell, family);
    for name in &rails {
        let Some(&value) = measures.get(name) else {
            bail!("run has no rail measure {name}")
        };
        if name.starts_with("low_") && !(value <= RAIL_SHARE * vdd) {
            bail!("{name} = {value:.4} V: output did not start at its low rail");
        }
        if name.starts_with("high_") && !(value >= (1.0 - RAIL_SHARE) * vdd) {
            bail!("{name} = {value:.4} V: output did not start at its high rail");
        }
    }
    for (name, high) in deck::stop_measures(cell, family) {
        let Some(&value) = measures.get(&name) else {
            bail!("run has no stop measure {name}")
        };
        let (rail, volts) = if high { ("high", vdd) } else { ("low", 0.0) };
        if !((value - volts).abs() <= RAIL_SHARE * vdd) {
            bail!("{name} = {value:.4} V: output had not settled within {}% of VDD of its {rail} rail at the stop time", RAIL_SHARE * 100.0);
        }
    }

    // delay and transition per output edge
    let mut values = BTreeMap::new();
    for output in &family.outputs {
        for edge in EDGES {
            let delay = measure(measures, &deck::delay_measure(output, edge.name()))?;
            let slew = measure(measures, &deck::slew_measure(output, edge.name()))?;
            if !(delay > 0.0 && slew > 0.0) {
                bail!("run gives no positive delay and slew for {output} {edge}: {delay:e} s, {slew:e} s");
            }
            values.insert((output.clone(), edge), (delay, slew));
        }
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::CellTable;
    use std::path::Path;

    fn measures(low: f64, high: f64) -> BTreeMap<String, f64> {
        BTreeMap::from([
            ("low_q_1".to_string(), low),
            ("high_q_3".to_string(), high),
            ("delay_q_rise".to_string(), 2e-10),
            ("slew_q_rise".to_string(), 2e-11),
            ("delay_q_fall".to_string(), 1.8e-10),
            ("slew_q_fall".to_string(), 1.5e-11),
            ("low_q_stop".to_string(), 0.0),
        ])
    }

    fn cells() -> CellTable {
        CellTable::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/sg13g2.toml")).unwrap()
    }

    // single output Q, flop timeline
    fn one_output(cells: &CellTable) -> (&CellDef, &Family) {
        let cell = cells.get("sg13g2_sdfrbpq_1").unwrap();
        (cell, &cell.family[0])
    }

    #[test]
    fn rails_just_inside_and_past() {
        let cells = cells();
        let (cell, family) = one_output(&cells);
        assert!(edge_values(&measures(0.0119, 1.1881), cell, family, 1.2).is_ok());
        assert!(edge_values(&measures(0.0121, 1.1881), cell, family, 1.2).is_err());
        assert!(edge_values(&measures(0.0119, 1.1879), cell, family, 1.2).is_err());
    }

    #[test]
    fn missing_rail_measure_fails() {
        let cells = cells();
        let (cell, family) = one_output(&cells);
        let mut missing = measures(0.0, 1.2);
        missing.remove("low_q_1");
        let error = edge_values(&missing, cell, family, 1.2).unwrap_err();
        assert!(error.to_string().contains("low_q_1"), "{error}");
        let mut garbled = measures(0.0, 1.2);
        garbled.insert("high_q_3".into(), f64::NAN);
        assert!(edge_values(&garbled, cell, family, 1.2).is_err());
    }

    // The stop check takes the distance from the rail, so overshoot counts too.
    #[test]
    fn stop_level_just_inside_and_past() {
        let cells = cells();
        let (cell, family) = one_output(&cells);
        let with_stop = |value: f64| {
            let mut found = measures(0.0, 1.2);
            found.insert("low_q_stop".into(), value);
            edge_values(&found, cell, family, 1.2)
        };
        for value in [0.0119, -0.0119] {
            assert!(with_stop(value).is_ok(), "{value}");
        }
        for value in [0.0121, -0.0121, f64::NAN] {
            let error = with_stop(value).unwrap_err().to_string();
            assert!(
                error.contains("low_q_stop") && error.contains("low rail"),
                "{error}"
            );
        }
        let mut missing = measures(0.0, 1.2);
        missing.remove("low_q_stop");
        let error = edge_values(&missing, cell, family, 1.2)
            .unwrap_err()
            .to_string();
        assert!(error.contains("low_q_stop"), "{error}");
    }

    // Q_N ends high, Q low
    #[test]
    fn stop_level_of_each_rail() {
        let cells = cells();
        let cell = cells.get("sg13g2_dfrbp_1").unwrap();
        let family = &cell.family[0];
        let run = |q: f64, qn: f64| {
            let mut found = BTreeMap::new();
            for (name, value) in [
                ("low_q_1", 0.0),
                ("high_qn_1", 1.2),
                ("high_q_3", 1.2),
                ("low_qn_3", 0.0),
                ("low_q_stop", q),
                ("high_qn_stop", qn),
            ] {
                found.insert(name.to_string(), value);
            }
            for output in ["q", "qn"] {
                for edge in EDGES {
                    found.insert(format!("delay_{output}_{edge}"), 2e-10);
                    found.insert(format!("slew_{output}_{edge}"), 2e-11);
                }
            }
            edge_values(&found, cell, family, 1.2)
        };
        assert!(run(0.0119, 1.1881).is_ok());
        assert!(run(0.0, 1.2119).is_ok());
        for (q, qn, name) in [
            (0.0, 1.1879, "high_qn_stop"),
            (0.0, 1.2121, "high_qn_stop"),
            (1.1881, 0.0119, "low_q_stop"),
            (0.0121, 1.2, "low_q_stop"),
        ] {
            let error = run(q, qn).unwrap_err().to_string();
            assert!(error.contains(name), "{q} {qn}: {error}");
        }
    }

    #[test]
    fn edge_values_need_every_edge() {
        let cells = cells();
        let (cell, family) = one_output(&cells);
        let values = edge_values(&measures(0.0, 1.2), cell, family, 1.2).unwrap();
        assert_eq!(values[&("Q".to_string(), Edge::Rise)], (2e-10, 2e-11));
        let mut missing = measures(0.0, 1.2);
        missing.remove("slew_q_fall");
        assert!(edge_values(&missing, cell, family, 1.2).is_err());
        let mut negative = measures(0.0, 1.2);
        negative.insert("delay_q_fall".into(), -1e-12);
        assert!(edge_values(&negative, cell, family, 1.2).is_err());
    }

    #[test]
    fn missing_delay_or_slew_is_named() {
        let cells = cells();
        let (cell, family) = one_output(&cells);
        for name in ["delay_q_rise", "slew_q_fall"] {
            let mut missing = measures(0.0, 1.2);
            missing.remove(name);
            let error = edge_values(&missing, cell, family, 1.2).unwrap_err();
            assert!(error.to_string().contains(name), "{error}");
        }
        let values = edge_values(&measures(0.0, 1.2), cell, family, 1.2).unwrap();
        assert_eq!(
            pair(&values, &("Q".into(), Edge::Fall)).unwrap(),
            (1.8e-10, 1.5e-11)
        );
        let error = pair(&values, &("Q_N".into(), Edge::Fall)).unwrap_err();
        assert!(error.to_string().contains("Q_N fall"), "{error}");
    }
}
