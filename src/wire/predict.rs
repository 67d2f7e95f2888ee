use super::ladder::{self, Net, Switched};
use super::law::Law;
use crate::stage::{crossing_time, Stage};
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};

// A line of total resistance and capacitance into a far load
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Wire {
    pub resistance: f64,
    pub capacitance: f64,
    pub far: f64,
}

// Far-end delay and transition
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Far {
    pub delay: f64,
    pub transition: f64,
}

impl Wire {
    pub fn total(&self) -> f64 {
        self.capacitance + self.far
    }

    // The paper's ratios, CT = Cl / Cw and RT = R0 / Rw
    pub fn ratios(&self, r0: f64) -> (f64, f64) {
        (r0 / self.resistance, self.far / self.capacitance)
    }
}

fn share(level: f64) -> f64 {
    1.0 - (-level).exp()
}

// APPROXIMATIONS

// The line's resistance ignored
pub fn lumped(stage: &Stage, slew: f64, wire: &Wire) -> Far {
    Far {
        delay: stage.delay(slew, wire.total()),
        transition: stage.transition(slew, wire.total()),
    }
}

// The lumped stage keeps its turn-on, and the line adds its own Elmore delay at
// the delay level. Its edge adds in quadrature at the slew levels.
pub fn elmore(stage: &Stage, slew: f64, wire: &Wire) -> Far {
    let line = wire.resistance * (wire.capacitance / 2.0 + wire.far);
    let levels = stage.levels;
    Far {
        delay: stage.delay(slew, wire.total()) + levels.delay * line,
        transition: stage
            .transition(slew, wire.total())
            .hypot((levels.end - levels.start) * line),
    }
}

// The switched stage drives Cp and the pi ladder in time, with its current over
// the swing following the law, scaled to cross the edge's delay share as R0 does. The far edge is scaled by the stage's own edge
// over the law's edge on the lumped total, so that a line of no resistance gives
// the stage's transition.
pub fn ladder(stage: &Stage, slew: f64, wire: &Wire, sections: usize, law: &Law) -> Result<Far> {
    let levels = stage.levels;
    let shares = [share(levels.delay), share(levels.start), share(levels.end)];
    let law = law.normalised(shares[0])?;
    let switched = Switched::of(stage, slew)?;
    let driver = ladder::Lawful::new(switched, law.clone());
    let net = if sections == 0 {
        Net::lumped(stage.cp, wire.capacitance, wire.far)
    } else {
        Net::line(
            stage.cp,
            wire.resistance,
            wire.capacitance,
            sections,
            wire.far,
        )
    };
    let found = ladder::crossings(&driver, &net, &shares)
        .with_context(|| format!("{sections}-section ladder"))?;
    let [delay, start, end] = [found.far[0], found.far[1], found.far[2]];

    // lumped edges of the stage and of the law
    let tau = stage.tau(slew);
    let q = |level: f64| level * stage.r0 * (stage.cp + wire.total());
    let stage_edge = crossing_time(q(levels.end), tau, stage.alpha)
        - crossing_time(q(levels.start), tau, stage.alpha);
    let law_edge = crossing_time(q(law.level(shares[2])?), tau, stage.alpha)
        - crossing_time(q(law.level(shares[1])?), tau, stage.alpha);
    let edge = (end - start) * stage_edge / law_edge;
    Ok(Far {
        delay: stage.t_int(slew) + delay,
        transition: stage.k_tr * edge.hypot(stage.floor(slew)),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::Thresholds;
    use crate::stage::{Floor, Levels};

    const SLEW: f64 = 50e-12;

    fn stage() -> Stage {
        Stage {
            a: 75e-12,
            b: -0.054,
            c: 1.07e-5,
            r0: 1600.0,
            cp: 5.7e-15,
            tau0: 61e-12,
            tau1: 0.0018,
            tau2: -1.6e-7,
            alpha: 0.5,
            k_tr: 0.67,
            floor: Floor::Linear,
            levels: Levels::new(&Thresholds::new(50.0, 50.0, 20.0, 80.0).unwrap(), true),
        }
    }

    fn wire(resistance: f64) -> Wire {
        Wire {
            resistance,
            capacitance: 40e-15,
            far: 10e-15,
        }
    }

    fn long_line() -> Wire {
        Wire {
            resistance: 3000.0,
            capacitance: 200e-15,
            far: 10e-15,
        }
    }

    // flat to half the swing, then straight to zero
    fn flat_to_middle() -> Law {
        let currents: Vec<f64> = (0..24)
            .map(|k| if k <= 12 { 1.0 } else { (24 - k) as f64 / 12.0 })
            .collect();
        Law::from_currents(&currents).unwrap()
    }

    fn relative(found: f64, wanted: f64) -> f64 {
        (found - wanted).abs() / wanted
    }

    // HAND CALCULATIONS

    // At 50 ps into 40 + 10 fF:
    // t_int = 75 - 0.054 * 50 + 1.07e-5 * sqrt(111e-12) = 185.031 ps
    // tau = 61 + 0.0018 * 50 - 1.6e-7 * sqrt(50e-12) = 59.959 ps, knee tau / 1.5 = 39.972 ps
    // R0 (Cp + Cw + Cl) = 1600 * 55.7 fF = 89.12 ps
    // 50%: q = ln 2 * 89.12 = 61.773 ps, past the knee, 61.773 + 59.959 - 39.972 = 81.759 ps
    // 20%: q = 19.887 ps, below the knee, 59.959 * (19.887 / 39.972)^(2/3) = 37.646 ps
    // 80%: q = 143.433 ps, past the knee, 163.419 ps
    // transition 0.67 * hypot(163.419 - 37.646, 0.0018 * 50) = 84.268 ps
    const DELAY: f64 = 185.031e-12 + 81.759e-12;
    const TRANSITION: f64 = 84.268e-12;

    #[test]
    fn lumped_by_hand() {
        let found = lumped(&stage(), SLEW, &wire(500.0));
        assert!(relative(found.delay, DELAY) < 1e-5, "{found:?}");
        assert!(relative(found.transition, TRANSITION) < 1e-5, "{found:?}");
        assert_eq!(found.delay, stage().delay(SLEW, 50e-15));
        assert_eq!(found.transition, stage().transition(SLEW, 50e-15));
    }

    #[test]
    fn elmore_by_hand() {
        // line 500 * (20 + 10) fF = 15 ps
        // delay 266.790 + ln 2 * 15 = 277.188 ps
        // transition hypot(84.268, ln 4 * 15 = 20.794) = 86.796 ps
        let found = elmore(&stage(), SLEW, &wire(500.0));
        assert!(relative(found.delay, 277.188e-12) < 1e-5, "{found:?}");
        assert!(relative(found.transition, 86.796e-12) < 1e-5, "{found:?}");
        assert_eq!(
            elmore(&stage(), SLEW, &wire(0.0)),
            lumped(&stage(), SLEW, &wire(0.0))
        );
    }

    // LADDER

    #[test]
    fn a_line_of_no_resistance_gives_the_stage() {
        let wanted = lumped(&stage(), SLEW, &wire(1e-3));
        for law in [Law::resistor(24), flat_to_middle()] {
            for sections in [0, 4] {
                let found = ladder(&stage(), SLEW, &wire(1e-3), sections, &law).unwrap();
                assert!(
                    relative(found.delay, wanted.delay) < 1e-3,
                    "{sections} sections, {law:?}: {found:?} against {wanted:?}"
                );
                assert!(
                    relative(found.transition, wanted.transition) < 1e-3,
                    "{sections} sections, {law:?}: {found:?} against {wanted:?}"
                );
            }
        }
    }

    #[test]
    fn a_line_of_no_resistance_gives_the_stage_at_other_thresholds() {
        for rises in [true, false] {
            let mut shifted = stage();
            shifted.levels = Levels::new(&Thresholds::new(50.0, 40.0, 20.0, 80.0).unwrap(), rises);
            let wanted = lumped(&shifted, SLEW, &wire(1e-3));
            let found = ladder(&shifted, SLEW, &wire(1e-3), 4, &flat_to_middle()).unwrap();
            assert!(
                relative(found.delay, wanted.delay) < 1e-3,
                "rises {rises}: {found:?} against {wanted:?}"
            );
            assert!(
                relative(found.transition, wanted.transition) < 1e-3,
                "rises {rises}: {found:?} against {wanted:?}"
            );
        }
    }

    #[test]
    fn a_resistive_line_is_later_than_its_lumped_load() {
        let line = long_line();
        let found = ladder(&stage(), SLEW, &line, 50, &Law::resistor(24)).unwrap();
        let lumped = lumped(&stage(), SLEW, &line);
        assert!(found.delay > lumped.delay, "{found:?} against {lumped:?}");
    }

    #[test]
    fn a_flat_driver_law_speeds_up_a_resistive_line() {
        let line = long_line();
        let resistor = ladder(&stage(), SLEW, &line, 50, &Law::resistor(24)).unwrap();
        let flat = ladder(&stage(), SLEW, &line, 50, &flat_to_middle()).unwrap();
        assert!(flat.delay < resistor.delay, "{flat:?} against {resistor:?}");
    }

    #[test]
    fn a_garbled_line_is_refused() {
        let law = Law::resistor(24);
        for (wire, sections) in [
            (
                Wire {
                    capacitance: f64::NAN,
                    ..wire(500.0)
                },
                4,
            ),
            (
                Wire {
                    far: -1e-15,
                    ..wire(500.0)
                },
                4,
            ),
            (wire(0.0), 4),
            (wire(f64::NAN), 4),
            (wire(500.0), ladder::MAX_SECTIONS + 1),
        ] {
            assert!(
                ladder(&stage(), SLEW, &wire, sections, &law).is_err(),
                "{wire:?} in {sections} sections"
            );
        }
        assert!(ladder(&stage(), SLEW, &wire(0.0), 0, &law).is_ok());
    }
}
