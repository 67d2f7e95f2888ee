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
// the swing following the law. The far edge is scaled by the stage's own edge
// over the law's edge on the lumped total, so that a line of no resistance gives
// the stage's transition.
pub fn ladder(stage: &Stage, slew: f64, wire: &Wire, sections: usize, law: &Law) -> Result<Far> {
    let levels = stage.levels;
    let shares = [share(levels.delay), share(levels.start), share(levels.end)];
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
