use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

// Output stage current over the swing, from the stage's DC sweep with its gate
// fully on. `shape` holds the current at shares k/n of the swing done, over the
// current at the start, and the current is zero at the far rail. The stage's R0
// stays the law's scale: `scale` makes the lumped crossing at the delay share
// that of R0, so a line that shrinks to nothing gives the fitted stage's delay.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Law {
    pub shape: Vec<f64>,
    pub scale: f64,
}

impl Law {
    pub fn from_currents(currents: &[f64]) -> Result<Law> {
        if currents.len() < 2 {
            bail!(
                "a driver law needs at least two current points, got {}",
                currents.len()
            );
        }
        for (point, &current) in currents.iter().enumerate() {
            if !(current > 0.0 && current.is_finite()) {
                bail!("stage current {current:e} A at point {point} is not above zero, so the output would never reach its rail");
            }
        }
        let full = currents[0];
        let shape: Vec<f64> = currents.iter().map(|current| current / full).collect();
        Law { shape, scale: 1.0 }.normalised(0.5)
    }

    // The same shape scaled to cross the delay share where a resistor does
    pub fn normalised(&self, share: f64) -> Result<Law> {
        if !(share > 0.0 && share < 1.0) {
            bail!("delay share {share} lies outside 0 to 1");
        }
        let unscaled = Law {
            shape: self.shape.clone(),
            scale: 1.0,
        };
        Ok(Law {
            scale: unscaled.integral(share) / (1.0 / (1.0 - share)).ln(),
            shape: unscaled.shape,
        })
    }

    // A resistor: current falls straight to zero at the far rail
    pub fn resistor(points: usize) -> Law {
        let shape = (0..points)
            .map(|k| 1.0 - k as f64 / points as f64)
            .collect();
        Law { shape, scale: 1.0 }
    }

    fn knots(&self) -> usize {
        self.shape.len()
    }

    fn node(&self, k: usize) -> f64 {
        self.shape.get(k).copied().unwrap_or(0.0)
    }

    // Current at share v of the swing done, times R0 over the swing
    pub fn current(&self, v: f64) -> f64 {
        let n = self.knots() as f64;
        let v = v.clamp(0.0, 1.0);
        let k = ((v * n).floor() as usize).min(self.knots() - 1);
        let fraction = v * n - k as f64;
        self.scale * (self.node(k) + (self.node(k + 1) - self.node(k)) * fraction)
    }

    pub fn slope(&self, v: f64) -> f64 {
        if !(0.0..1.0).contains(&v) {
            return 0.0;
        }
        let n = self.knots() as f64;
        let k = ((v * n).floor() as usize).min(self.knots() - 1);
        self.scale * (self.node(k + 1) - self.node(k)) * n
    }

    // Integral of dv / current from 0 to p, exact on each straight piece. For a
    // lumped load the share p is reached once the driver's conductance integral
    // reaches level(p) * (Cp + C), as ln(1 / (1 - p)) does for a resistor.
    pub fn level(&self, p: f64) -> Result<f64> {
        if !(p > 0.0 && p < 1.0) {
            bail!("share {p} lies outside 0 to 1");
        }
        Ok(self.integral(p) / self.scale)
    }

    fn integral(&self, p: f64) -> f64 {
        let n = self.knots() as f64;
        let mut total = 0.0;
        for k in 0..self.knots() {
            let start = k as f64 / n;
            if start >= p {
                break;
            }
            let end = ((k + 1) as f64 / n).min(p);
            let (a, b) = (self.node(k), self.node(k + 1));
            let slope = (b - a) * n;
            let at = |v: f64| a + slope * (v - start);
            total += if slope.abs() < 1e-12 * a.abs().max(1e-300) {
                (end - start) / a
            } else {
                (at(end) / at(start)).ln() / slope
            };
        }
        total
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs().max(1e-300)
    }

    #[test]
    fn resistor_gives_the_stage_levels() {
        let law = Law::from_currents(&Law::resistor(24).shape).unwrap();
        assert!(close(law.scale, 1.0, 1e-12));
        for p in [0.2, 0.5, 0.8] {
            assert!(close(law.level(p).unwrap(), (1.0 / (1.0 - p)).ln(), 1e-12));
        }
    }

    // flat to half the swing, then straight to zero
    fn flat_to_middle() -> Law {
        let currents: Vec<f64> = (0..24)
            .map(|k| {
                if k <= 12 {
                    2.0
                } else {
                    2.0 * (24 - k) as f64 / 12.0
                }
            })
            .collect();
        Law::from_currents(&currents).unwrap()
    }

    #[test]
    fn constant_current_to_the_middle() {
        let law = flat_to_middle();
        assert!(close(law.scale, 0.5 / std::f64::consts::LN_2, 1e-12));
        assert!(close(
            law.level(0.5).unwrap(),
            std::f64::consts::LN_2,
            1e-12
        ));
        assert!(close(law.level(0.2).unwrap(), 0.2 / law.scale, 1e-12));
        let tail = 0.5 / law.scale * (0.5f64 / 0.2).ln();
        assert!(close(
            law.level(0.8).unwrap(),
            0.5 / law.scale + tail,
            1e-12
        ));
    }

    #[test]
    fn current_off_the_knots_and_in_the_last_piece() {
        let law = Law {
            shape: vec![1.0, 0.9, 0.6, 0.2],
            scale: 2.0,
        };
        assert!(close(law.current(0.125), 2.0 * 0.95, 1e-12));
        assert!(close(law.current(0.6), 2.0 * (0.6 - 0.4 * 0.4), 1e-12));
        assert!(close(law.current(0.9), 2.0 * 0.2 * 0.4, 1e-12));
        assert!(close(law.slope(0.9), 2.0 * -0.2 * 4.0, 1e-12));
        assert_eq!(law.current(1.0), 0.0);
        assert!(close(law.current(-0.1), 2.0, 1e-12));
    }

    #[test]
    fn bad_currents_are_refused() {
        assert!(Law::from_currents(&[1.0]).is_err());
        assert!(Law::from_currents(&[]).is_err());
        let error = Law::from_currents(&[1.0, 0.5, 0.0])
            .unwrap_err()
            .to_string();
        assert!(error.contains("point 2"), "{error}");
        assert!(Law::from_currents(&[1.0, f64::NAN]).is_err());
        assert!(Law::from_currents(&[1.0, -1e-9]).is_err());
        assert!(Law::from_currents(&[1.0, 1e-30]).is_ok());
    }

    #[test]
    fn normalised_at_another_delay_share() {
        let law = flat_to_middle();
        for share in [0.4, 0.5, 0.6] {
            let scaled = law.normalised(share).unwrap();
            let resistor = (1.0 / (1.0 - share)).ln();
            assert!(close(scaled.level(share).unwrap(), resistor, 1e-12));
        }
        assert!(close(law.normalised(0.5).unwrap().scale, law.scale, 1e-12));
        assert!(law.normalised(0.0).is_err());
        assert!(law.normalised(1.0).is_err());
    }

    #[test]
    fn shares_just_past_their_limits() {
        let law = Law::from_currents(&Law::resistor(8).shape).unwrap();
        assert!(law.level(0.0).is_err());
        assert!(law.level(1.0).is_err());
        assert!(law.level(1e-9).is_ok());
        assert!(law.level(1.0 - 1e-9).is_ok());
    }
}
