use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

// one index point, to a relative 1e-9
pub fn same_point(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn from_fn(index_1: &[f64], index_2: &[f64], f: impl Fn(f64, f64) -> f64) -> Table {
        let values = index_1
            .iter()
            .map(|&x| index_2.iter().map(|&y| f(x, y)).collect())
            .collect();
        Table {
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
            values,
        }
    }

    pub fn bilinear(&self, x: f64, y: f64) -> Result<f64> {
        self.check_shape()?;
        let i = interval(&self.index_1, x, "index_1")?;
        let j = interval(&self.index_2, y, "index_2")?;
        Ok(self.cell_value(i, j, x, y))
    }

    // Extrapolate from the edge interval as OpenSTA does, and flag a point outside.
    pub fn extended(&self, x: f64, y: f64) -> Result<(f64, bool)> {
        self.check_shape()?;
        if !x.is_finite() || !y.is_finite() {
            bail!("lookup point ({x}, {y}) is not finite");
        }
        let i = nearest_interval(&self.index_1, x);
        let j = nearest_interval(&self.index_2, y);
        let inside =
            |index: &[f64], value: f64| value >= index[0] && value <= index[index.len() - 1];
        Ok((
            self.cell_value(i, j, x, y),
            !(inside(&self.index_1, x) && inside(&self.index_2, y)),
        ))
    }

    fn check_shape(&self) -> Result<()> {
        check_index(&self.index_1, "index_1")?;
        check_index(&self.index_2, "index_2")?;
        if self.values.len() != self.index_1.len() {
            bail!(
                "table has {} rows for {} index_1 points",
                self.values.len(),
                self.index_1.len()
            );
        }
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != self.index_2.len() {
                bail!(
                    "table row {i} has {} values for {} index_2 points",
                    row.len(),
                    self.index_2.len()
                );
            }
            if row.iter().any(|value| !value.is_finite()) {
                bail!("table row {i} holds a value that is not finite");
            }
        }
        Ok(())
    }

    fn cell_value(&self, i: usize, j: usize, x: f64, y: f64) -> f64 {
        let t = (x - self.index_1[i]) / (self.index_1[i + 1] - self.index_1[i]);
        let u = (y - self.index_2[j]) / (self.index_2[j + 1] - self.index_2[j]);
        let v = &self.values;
        (1.0 - t) * (1.0 - u) * v[i][j]
            + (1.0 - t) * u * v[i][j + 1]
            + t * (1.0 - u) * v[i + 1][j]
            + t * u * v[i + 1][j + 1]
    }
}

fn check_index(index: &[f64], name: &str) -> Result<()> {
    if index.len() < 2 {
        bail!("{name} needs at least two points, has {}", index.len());
    }
    if index.iter().any(|v| !v.is_finite()) {
        bail!("{name} holds a value that is not finite");
    }
    if index.windows(2).any(|w| w[1] <= w[0]) {
        bail!("{name} is not strictly increasing");
    }
    Ok(())
}

fn nearest_interval(index: &[f64], value: f64) -> usize {
    index
        .partition_point(|&v| v <= value)
        .saturating_sub(1)
        .min(index.len() - 2)
}

fn interval(index: &[f64], value: f64, name: &str) -> Result<usize> {
    let first = index[0];
    let last = index[index.len() - 1];
    if !(value >= first && value <= last) {
        bail!("{value:e} lies outside {name} [{first:e}, {last:e}]");
    }
    Ok(nearest_interval(index, value))
}

// A centre miss is charged to the axis whose edges miss more, so that a model
// curved in one axis alone does not refine the other.
struct Misses {
    along_1: Vec<f64>, // worst counted miss per index_1 interval
    along_2: Vec<f64>,
    cells: Vec<(f64, bool)>, // worst miss per cell, and whether one passed the tolerance
}

fn misses(xs: &[f64], ys: &[f64], model: &dyn Fn(f64, f64) -> f64, tolerance: f64) -> Misses {
    let table = Table::from_fn(xs, ys, model);
    let mut found = Misses {
        along_1: vec![0.0; xs.len() - 1],
        along_2: vec![0.0; ys.len() - 1],
        cells: Vec::new(),
    };
    for i in 0..xs.len() - 1 {
        for j in 0..ys.len() - 1 {
            let xm = (xs[i] + xs[i + 1]) / 2.0;
            let ym = (ys[j] + ys[j + 1]) / 2.0;
            let mut worst = 0.0_f64;
            let mut miss = |x: f64, y: f64| {
                let exact = model(x, y);
                let error = (table.cell_value(i, j, x, y) - exact).abs();
                let relative = error / exact.abs();
                worst = if relative.is_nan() || worst.is_nan() {
                    f64::NAN
                } else {
                    worst.max(relative)
                };
                if error > tolerance * exact.abs() {
                    error / exact.abs()
                } else {
                    0.0
                }
            };

            // edge midpoints, then centre
            let along_x = miss(xm, ys[j]).max(miss(xm, ys[j + 1]));
            let along_y = miss(xs[i], ym).max(miss(xs[i + 1], ym));
            let centre = miss(xm, ym);
            let (centre_x, centre_y) = if along_x >= along_y {
                (centre, 0.0)
            } else {
                (0.0, centre)
            };
            found.along_1[i] = found.along_1[i].max(along_x).max(centre_x);
            found.along_2[j] = found.along_2[j].max(along_y).max(centre_y);
            found
                .cells
                .push((worst, along_x > 0.0 || along_y > 0.0 || centre > 0.0));
        }
    }
    found
}

pub fn refine(
    index_1: &[f64],
    index_2: &[f64],
    model: &dyn Fn(f64, f64) -> f64,
    tolerance: f64,
    max_added: usize,
) -> (Vec<f64>, Vec<f64>) {
    let mut xs = index_1.to_vec();
    let mut ys = index_2.to_vec();
    let mut added = 0;

    while added < max_added && xs.len() >= 2 && ys.len() >= 2 {
        let found = misses(&xs, &ys, model, tolerance);

        // Worst intervals first
        let mut candidates: Vec<(f64, bool, f64)> = Vec::new();
        for (i, &error) in found.along_1.iter().enumerate() {
            if error > 0.0 {
                candidates.push((error, true, (xs[i] + xs[i + 1]) / 2.0));
            }
        }
        for (j, &error) in found.along_2.iter().enumerate() {
            if error > 0.0 {
                candidates.push((error, false, (ys[j] + ys[j + 1]) / 2.0));
            }
        }
        if candidates.is_empty() {
            break;
        }
        candidates.sort_by(|p, q| q.0.total_cmp(&p.0));
        candidates.truncate(max_added - added);

        // midpoints into the indices
        added += candidates.len();
        for (_, is_x, midpoint) in candidates {
            if is_x {
                xs.push(midpoint);
            } else {
                ys.push(midpoint);
            }
        }
        xs.sort_by(f64::total_cmp);
        ys.sort_by(f64::total_cmp);
    }

    (xs, ys)
}

// Cells still missing the model
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Coarse {
    pub cells: usize,
    pub worst: f64,
}

pub fn coarse(
    index_1: &[f64],
    index_2: &[f64],
    model: &dyn Fn(f64, f64) -> f64,
    tolerance: f64,
) -> Result<Coarse> {
    if index_1.len() < 2 || index_2.len() < 2 {
        bail!(
            "a table of {} by {} points has no cell",
            index_1.len(),
            index_2.len()
        );
    }
    let found = misses(index_1, index_2, model, tolerance);
    if let Some(position) = found.cells.iter().position(|(miss, _)| miss.is_nan()) {
        let (i, j) = (
            position / (index_2.len() - 1),
            position % (index_2.len() - 1),
        );
        bail!(
            "the model gives no value in the cell at index_1 {:e}, index_2 {:e}",
            index_1[i],
            index_2[j]
        );
    }
    Ok(Coarse {
        cells: found.cells.iter().filter(|(_, above)| *above).count(),
        worst: found
            .cells
            .iter()
            .map(|(miss, _)| *miss)
            .fold(0.0, f64::max),
    })
}

// Corners of every cell differ, and no plane fits them, so a swapped axis, a
// swapped row or a wrong interval moves the answer.
#[cfg(test)]
pub(crate) fn sample() -> Table {
    Table {
        index_1: vec![1.0, 2.0, 4.0],
        index_2: vec![10.0, 20.0, 50.0],
        values: vec![
            vec![1.0, 2.0, 4.0],
            vec![3.0, 7.0, 8.0],
            vec![5.0, 6.0, 13.0],
        ],
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bilinear_between_grid_points() {
        let table = sample();
        assert!((table.bilinear(1.5, 15.0).unwrap() - 3.25).abs() < 1e-12);
        assert!((table.bilinear(3.5, 26.0).unwrap() - 7.35).abs() < 1e-12);
        assert!((table.bilinear(4.0, 35.0).unwrap() - 9.5).abs() < 1e-12);
        assert!((table.bilinear(1.25, 50.0).unwrap() - 5.0).abs() < 1e-12);
    }

    #[test]
    fn extended_reads_inside_and_past_the_ends() {
        let table = sample();
        assert_eq!(
            table.extended(3.5, 26.0).unwrap(),
            (table.bilinear(3.5, 26.0).unwrap(), false)
        );

        // last interval of both axes, carried past 4.0 and 50.0
        let (value, outside) = table.extended(5.0, 60.0).unwrap();
        assert!(outside);
        assert!((value - 18.833333333333336).abs() < 1e-12);
        assert!(table.extended(0.5, 20.0).unwrap().1);
        assert!(table.extended(f64::NAN, 20.0).is_err());
    }

    #[test]
    fn bilinear_exact_at_grid_points() {
        let table = sample();
        for (i, &x) in table.index_1.iter().enumerate() {
            for (j, &y) in table.index_2.iter().enumerate() {
                assert_eq!(table.bilinear(x, y).unwrap(), table.values[i][j]);
            }
        }
    }

    #[test]
    fn bilinear_refuses_points_off_the_grid() {
        let table = sample();
        assert!(table.bilinear(0.99, 20.0).is_err());
        assert!(table.bilinear(4.01, 20.0).is_err());
        assert!(table.bilinear(2.0, 9.9).is_err());
        assert!(table.bilinear(2.0, 50.1).is_err());
        assert!(table.bilinear(f64::NAN, 20.0).is_err());
    }

    #[test]
    fn bilinear_refuses_malformed_tables() {
        let mut ragged = sample();
        ragged.values[1].pop();
        assert!(ragged.bilinear(2.0, 20.0).is_err());

        let mut short = sample();
        short.values.pop();
        assert!(short.bilinear(2.0, 20.0).is_err());

        let mut unsorted = sample();
        unsorted.index_2 = vec![10.0, 50.0, 20.0];
        assert!(unsorted.bilinear(2.0, 20.0).is_err());

        let single = Table::from_fn(&[1.0], &[1.0, 2.0], |x, y| x + y);
        assert!(single.bilinear(1.0, 1.5).is_err());
    }

    #[test]
    fn from_fn_samples_rows_by_index_1() {
        let table = Table::from_fn(&[1.0, 2.0], &[10.0, 20.0, 30.0], |x, y| x * 100.0 + y);
        assert_eq!(
            table.values,
            vec![vec![110.0, 120.0, 130.0], vec![210.0, 220.0, 230.0]]
        );
    }

    fn bent_past_one(x: f64, y: f64) -> f64 {
        let bend = (x - 1.0).max(0.0);
        (1.0 + y) * (1.0 + bend * bend)
    }

    #[test]
    fn refine_splits_the_curved_interval() {
        let (xs, ys) = refine(&[0.0, 1.0, 2.0], &[0.0, 1.0, 3.0], &bent_past_one, 0.01, 1);
        assert_eq!(xs, vec![0.0, 1.0, 1.5, 2.0]);
        assert_eq!(ys, vec![0.0, 1.0, 3.0]);
    }

    #[test]
    fn refine_keeps_originals_and_stops() {
        let (xs, ys) = refine(&[0.0, 1.0, 2.0], &[0.0, 1.0, 3.0], &bent_past_one, 0.01, 50);
        assert!(xs.len() > 4 && xs.len() < 50);
        for original in [0.0, 1.0, 2.0] {
            assert!(xs.contains(&original));
        }
        assert!(xs
            .iter()
            .filter(|&&x| !(x == 0.0 || x == 1.0 || x == 2.0))
            .all(|&x| x > 1.0 && x < 2.0));
        assert_eq!(ys, vec![0.0, 1.0, 3.0]);

        let table = Table::from_fn(&xs, &ys, bent_past_one);
        for k in 0..=100 {
            let x = 2.0 * k as f64 / 100.0;
            let exact = bent_past_one(x, 2.0);
            assert!((table.bilinear(x, 2.0).unwrap() - exact).abs() <= 0.01 * exact);
        }
    }

    #[test]
    fn refine_counts_against_the_cap() {
        let (xs, ys) = refine(&[0.0, 1.0, 2.0], &[0.0, 1.0, 3.0], &bent_past_one, 1e-6, 3);
        assert_eq!(xs.len() + ys.len(), 6 + 3);
    }

    #[test]
    fn coarse_cells_after_the_cap() {
        let (xs, ys) = refine(&[0.0, 1.0, 2.0], &[0.0, 1.0, 3.0], &bent_past_one, 0.01, 1);
        let left = coarse(&xs, &ys, &bent_past_one, 0.01).unwrap();

        // (1, 2) halves still past 1%
        assert_eq!(left.cells, 4);
        assert!((left.worst - 0.0625 / 1.0625).abs() < 1e-12, "{left:?}");
        let (xs, ys) = refine(&[0.0, 1.0, 2.0], &[0.0, 1.0, 3.0], &bent_past_one, 0.01, 50);
        let left = coarse(&xs, &ys, &bent_past_one, 0.01).unwrap();
        assert_eq!(left.cells, 0);
        assert!(left.worst > 0.0 && left.worst <= 0.01, "{left:?}");
    }

    #[test]
    fn coarse_limit_just_inside_and_past() {
        // one cell, centre off by 2.4%
        let model = |x: f64, _: f64| if x == 0.5 { 1.0 / 1.024 } else { 1.0 };
        let left = coarse(&[0.0, 1.0], &[0.0, 1.0], &model, 0.024 * 1.001).unwrap();
        assert_eq!(left.cells, 0);
        let left = coarse(&[0.0, 1.0], &[0.0, 1.0], &model, 0.024 * 0.999).unwrap();
        assert_eq!(left.cells, 1);
        assert!((left.worst - 0.024).abs() < 1e-12);
    }

    #[test]
    fn coarse_refuses_a_gap() {
        assert!(coarse(&[0.0], &[0.0, 1.0], &bent_past_one, 0.01).is_err());
        let error = coarse(
            &[0.0, 1.0, 2.0],
            &[0.0, 1.0],
            &|x: f64, _: f64| if x > 1.2 { f64::NAN } else { 1.0 + x },
            0.01,
        )
        .unwrap_err();
        assert!(error.to_string().contains("index_1 1e0"), "{error}");
    }

    #[test]
    fn refine_leaves_a_bilinear_model_alone() {
        let model = |x: f64, y: f64| 2.0 + 3.0 * x + 5.0 * y + 7.0 * x * y;
        let (xs, ys) = refine(&[0.0, 1.0, 4.0], &[1.0, 2.0, 5.0], &model, 0.01, 10);
        assert_eq!(xs, vec![0.0, 1.0, 4.0]);
        assert_eq!(ys, vec![1.0, 2.0, 5.0]);
    }
}
