use super::family::FamilyWork;
use crate::result::{CoarseTable, EdgeResult, QUANTITIES, REFINE_MAX_ADDED, REFINE_TOLERANCE};
use crate::table;
use anyhow::{anyhow, bail, Context, Result};

// A between point lies inside a written interval in its axis. It is the midpoint of
// the written interval that holds the kit interval's midpoint, or of the one just
// below where that midpoint became a written point itself.
pub fn between(kit: &[f64], written: &[f64], interval: usize) -> Result<f64> {
    let (Some(a), Some(b)) = (kit.get(interval), kit.get(interval + 1)) else {
        bail!(
            "between point names interval {interval} of an index with {} points",
            kit.len()
        )
    };
    let middle = 0.5 * (a + b);
    let upper = match on_index(written, middle) {
        Some(position) => position,
        None => written
            .iter()
            .position(|&x| x > middle)
            .ok_or_else(|| anyhow!("kit midpoint {middle:e} lies past the written index"))?,
    };
    if upper == 0 {
        bail!("kit midpoint {middle:e} lies below the written index");
    }
    Ok(0.5 * (written[upper - 1] + written[upper]))
}

pub(crate) fn merge(base: &[f64], added: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = base.iter().chain(added).copied().collect();
    all.sort_by(|a, b| a.partial_cmp(b).unwrap());
    all.dedup_by(|a, b| table::same_point(*a, *b));
    all
}

pub(crate) fn on_index(index: &[f64], value: f64) -> Option<usize> {
    index.iter().position(|&x| table::same_point(x, value))
}

// WRITTEN GRID
impl FamilyWork<'_> {
    // kit grid plus refined points
    pub(crate) fn written_grid(&self, edges: &[EdgeResult]) -> (Vec<f64>, Vec<f64>) {
        let mut added_1 = Vec::new();
        let mut added_2 = Vec::new();
        for result in edges {
            let Some(stage) = result.stage else { continue };
            for quantity in QUANTITIES {
                let model = move |s: f64, c: f64| quantity.of(&stage, s, c);
                let (refined_1, refined_2) = table::refine(
                    &self.index_1,
                    &self.index_2,
                    &model,
                    REFINE_TOLERANCE,
                    REFINE_MAX_ADDED,
                );
                added_1.extend(
                    refined_1
                        .into_iter()
                        .filter(|x| on_index(&self.index_1, *x).is_none()),
                );
                added_2.extend(
                    refined_2
                        .into_iter()
                        .filter(|x| on_index(&self.index_2, *x).is_none()),
                );
            }
        }
        (
            merge(&self.index_1, &added_1),
            merge(&self.index_2, &added_2),
        )
    }

    pub(crate) fn coarse(
        &self,
        result: &mut EdgeResult,
        written: &(Vec<f64>, Vec<f64>),
    ) -> Result<()> {
        let Some(stage) = result.stage else {
            return Ok(());
        };
        for quantity in QUANTITIES {
            let model = move |s: f64, c: f64| quantity.of(&stage, s, c);
            let left = table::coarse(&written.0, &written.1, &model, REFINE_TOLERANCE)
                .with_context(|| {
                    format!(
                        "{} {} {} {quantity:?} on its written grid",
                        self.cell.name, result.arc, result.edge
                    )
                })?;
            let total = (written.0.len() - 1) * (written.1.len() - 1);
            result.coarse.push(CoarseTable {
                quantity,
                cells: left.cells,
                total,
                worst: left.worst,
            });
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn merged_index_keeps_order_and_drops_repeats() {
        assert_eq!(merge(&[1.0, 3.0], &[2.0, 3.0, 0.5]), [0.5, 1.0, 2.0, 3.0]);
        assert_eq!(on_index(&[1.0, 2.0], 2.0), Some(1));
        assert_eq!(on_index(&[1.0, 2.0], 1.5), None);
    }

    #[test]
    fn between_points_lie_between_written_points() {
        let kit = [1.0, 3.0, 7.0, 15.0];

        // unrefined index: the kit midpoint
        assert_eq!(between(&kit, &kit, 1).unwrap(), 5.0);

        // kit midpoint written, interval below
        let refined = [1.0, 2.0, 3.0, 5.0, 7.0, 11.0, 15.0];
        assert_eq!(between(&kit, &refined, 0).unwrap(), 1.5);
        assert_eq!(between(&kit, &refined, 1).unwrap(), 4.0);

        // kit midpoint inside an added interval
        let uneven = [1.0, 3.0, 4.0, 7.0, 9.0, 15.0];
        assert_eq!(between(&kit, &uneven, 1).unwrap(), 5.5);
        assert_eq!(between(&kit, &uneven, 2).unwrap(), 12.0);

        for written in [&kit[..], &refined[..], &uneven[..]] {
            for interval in 0..kit.len() - 1 {
                let value = between(&kit, written, interval).unwrap();
                assert!(on_index(written, value).is_none(), "{value} is written");
                assert!(value > kit[interval] && value < kit[interval + 1]);
            }
        }
        assert!(between(&kit, &kit, 3).is_err());
        assert!(between(&kit, &[8.0, 15.0], 0).is_err());
        assert!(between(&kit, &[1.0, 1.5], 1).is_err());
    }
}
