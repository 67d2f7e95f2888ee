use anyhow::Result;

use crate::table::Table;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Lookup {
    pub value: f64,
    pub outside: bool,
}

// OpenSTA extrapolation, flagged outside
pub fn bilinear(table: &Table, slew: f64, load: f64) -> Result<Lookup> {
    let (value, outside) = table.extended(slew, load)?;
    Ok(Lookup { value, outside })
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::table::sample;

    fn value(slew: f64, load: f64) -> Lookup {
        bilinear(&sample(), slew, load).unwrap()
    }

    #[test]
    fn grid_points_are_exact() {
        let table = sample();
        for (i, &slew) in table.index_1.iter().enumerate() {
            for (j, &load) in table.index_2.iter().enumerate() {
                let lookup = value(slew, load);
                assert_eq!(lookup.value, table.values[i][j]);
                assert!(!lookup.outside);
            }
        }
    }

    #[test]
    fn off_the_grid_in_both_axes() {
        // centre of the first cell
        let lookup = value(1.5, 15.0);
        assert!((lookup.value - 3.25).abs() < 1e-12);
        assert!(!lookup.outside);

        // t = 0.25, u = 0.7
        let expected = 0.75 * 0.3 * 2.0 + 0.75 * 0.7 * 4.0 + 0.25 * 0.3 * 7.0 + 0.25 * 0.7 * 8.0;
        assert!((value(1.25, 41.0).value - expected).abs() < 1e-12);
    }

    #[test]
    fn last_interval_of_both_axes() {
        // t = 0.75, u = 0.2
        let expected = 0.25 * 0.8 * 7.0 + 0.25 * 0.2 * 8.0 + 0.75 * 0.8 * 6.0 + 0.75 * 0.2 * 13.0;
        let lookup = value(3.5, 26.0);
        assert!((lookup.value - expected).abs() < 1e-12);
        assert!((lookup.value - 7.35).abs() < 1e-12);
        assert!(!lookup.outside);
    }

    #[test]
    fn axes_are_not_interchangeable() {
        let square = Table {
            index_1: vec![0.0, 1.0],
            index_2: vec![0.0, 1.0],
            values: vec![vec![1.0, 2.0], vec![5.0, 11.0]],
        };
        let along_slew = bilinear(&square, 0.5, 0.0).unwrap().value;
        let along_load = bilinear(&square, 0.0, 0.5).unwrap().value;
        assert_eq!(along_slew, 3.0);
        assert_eq!(along_load, 1.5);
    }

    #[test]
    fn outside_points_extrapolate_from_the_edge_intervals() {
        // past the last slew and load
        let t = 1.5;
        let u = 40.0 / 30.0;
        let expected =
            (1.0 - t) * (1.0 - u) * 7.0 + (1.0 - t) * u * 8.0 + t * (1.0 - u) * 6.0 + t * u * 13.0;
        let lookup = value(5.0, 60.0);
        assert!((lookup.value - expected).abs() < 1e-12);
        assert!(lookup.outside);

        // t = -0.5 below the first slew
        let expected = 1.5 * 0.5 * 1.0 + 1.5 * 0.5 * 2.0 - 0.5 * 0.5 * 3.0 - 0.5 * 0.5 * 7.0;
        let lookup = value(0.5, 15.0);
        assert!((lookup.value - expected).abs() < 1e-12);
        assert!(lookup.outside);

        // Just past the last load
        assert!(value(4.0, 50.0 + 1e-9).outside);
        assert!(!value(4.0, 50.0).outside);
    }

    #[test]
    fn bad_points_and_tables_are_refused() {
        let message = |result: Result<Lookup>| format!("{:#}", result.unwrap_err());
        assert!(message(bilinear(&sample(), f64::NAN, 20.0)).contains("not finite"));
        assert!(message(bilinear(&sample(), 2.0, f64::INFINITY)).contains("not finite"));

        let mut ragged = sample();
        ragged.values[1].pop();
        assert!(message(bilinear(&ragged, 2.0, 20.0)).contains("row 1 has 2 values"));

        let mut short = sample();
        short.values.pop();
        assert!(message(bilinear(&short, 2.0, 20.0)).contains("2 rows for 3"));

        let mut unsorted = sample();
        unsorted.index_2 = vec![10.0, 50.0, 20.0];
        assert!(
            message(bilinear(&unsorted, 2.0, 20.0)).contains("index_2 is not strictly increasing")
        );

        let mut hole = sample();
        hole.values[2][0] = f64::NAN;
        assert!(message(bilinear(&hole, 2.0, 20.0)).contains("row 2 holds a value"));

        let single = Table {
            index_1: vec![1.0],
            index_2: vec![1.0, 2.0],
            values: vec![vec![1.0, 2.0]],
        };
        assert!(message(bilinear(&single, 1.0, 1.5))
            .contains("index_1 needs at least two points, has 1"));
    }
}
