use anyhow::{bail, Result};
use std::fmt;

use super::law::Law;
use crate::stage::Stage;

// DRIVERS

// Node 0 is pulled from 0 to the rail 1 through g(t), which is zero before t = 0.
// With a law the current is g(t) times the law's current at the node's share of
// the swing, and without one the driver is a resistor, g(t) * (1 - v).
pub trait Driver {
    fn conductance(&self, time: f64) -> f64; // siemens
    fn settles(&self) -> f64; // g is constant from here on
    fn law(&self) -> Option<&Law> {
        None
    }
}

fn check_r0(r0: f64) -> Result<()> {
    if !(r0.is_finite() && r0 > 0.0) {
        bail!("driver resistance R0 {r0:e} ohm is not finite and above zero");
    }
    Ok(())
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Step {
    r0: f64,
}

impl Step {
    pub fn new(r0: f64) -> Result<Step> {
        check_r0(r0)?;
        Ok(Step { r0 })
    }
}

impl Driver for Step {
    fn conductance(&self, time: f64) -> f64 {
        if time < 0.0 {
            0.0
        } else {
            1.0 / self.r0
        }
    }

    fn settles(&self) -> f64 {
        0.0
    }
}

// The stage's driver with time counted from t_int.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Switched {
    r0: f64,
    tau: f64,
    alpha: f64,
}

impl Switched {
    pub fn new(r0: f64, tau: f64, alpha: f64) -> Result<Switched> {
        check_r0(r0)?;
        if !(tau.is_finite() && tau >= 0.0) {
            bail!("turn-on time tau {tau:e} s is not finite and at or above zero");
        }
        if !(alpha.is_finite() && alpha > 0.0) {
            bail!("turn-on exponent alpha {alpha} is not finite and above zero");
        }
        Ok(Switched { r0, tau, alpha })
    }

    // A fitted tau at or below zero is a driver fully on at t_int, as in crossing_time.
    pub fn of(stage: &Stage, slew: f64) -> Result<Switched> {
        Switched::new(stage.r0, stage.tau(slew).max(0.0), stage.alpha)
    }
}

impl Driver for Switched {
    fn conductance(&self, time: f64) -> f64 {
        if time < 0.0 {
            0.0
        } else if time >= self.tau {
            1.0 / self.r0
        } else {
            (time / self.tau).powf(self.alpha) / self.r0
        }
    }

    fn settles(&self) -> f64 {
        self.tau
    }
}

// The switched stage whose current over the swing follows the output stage's law
#[derive(Clone, Debug, PartialEq)]
pub struct Lawful {
    switched: Switched,
    law: Law,
}

impl Lawful {
    pub fn new(switched: Switched, law: Law) -> Lawful {
        Lawful { switched, law }
    }
}

impl Driver for Lawful {
    fn conductance(&self, time: f64) -> f64 {
        self.switched.conductance(time)
    }

    fn settles(&self) -> f64 {
        self.switched.settles()
    }

    fn law(&self) -> Option<&Law> {
        Some(&self.law)
    }
}

// NET

pub const MAX_SECTIONS: usize = 10_000;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Net {
    pub near: f64,        // F, at the driver node
    pub resistance: f64,  // ohm, whole line
    pub capacitance: f64, // F, whole line
    pub sections: usize,  // pi sections, 0 lumps the line at the driver node
    pub load: f64,        // F, at the far end
}

impl Net {
    pub fn lumped(near: f64, capacitance: f64, load: f64) -> Net {
        Net {
            near,
            resistance: 0.0,
            capacitance,
            sections: 0,
            load,
        }
    }

    pub fn line(near: f64, resistance: f64, capacitance: f64, sections: usize, load: f64) -> Net {
        Net {
            near,
            resistance,
            capacitance,
            sections,
            load,
        }
    }

    pub fn total(&self) -> f64 {
        self.near + self.capacitance + self.load
    }

    // delay at the far node in the Elmore sense, for the pi ladder and the lumped net alike
    pub fn elmore(&self, r0: f64) -> f64 {
        let line = if self.sections == 0 {
            0.0
        } else {
            self.resistance * (self.capacitance / 2.0 + self.load)
        };
        r0 * self.total() + line
    }

    fn check(&self) -> Result<()> {
        for (name, value) in [
            ("near capacitance", self.near),
            ("line capacitance", self.capacitance),
            ("load capacitance", self.load),
        ] {
            if !(value.is_finite() && value >= 0.0) {
                bail!("{self}: {name} {value:e} F is not finite and at or above zero");
            }
        }
        if !(self.total() > 0.0) {
            bail!("{self}: no capacitance to charge");
        }
        if self.sections > MAX_SECTIONS {
            bail!("{self}: more than {MAX_SECTIONS} sections");
        }
        if self.sections > 0 && !(self.resistance.is_finite() && self.resistance > 0.0) {
            bail!(
                "{self}: line resistance {:e} ohm is not finite and above zero",
                self.resistance
            );
        }
        Ok(())
    }

    fn nodes(&self) -> Vec<f64> {
        let count = self.sections;
        if count == 0 {
            return vec![self.total()];
        }
        let inner = self.capacitance / count as f64;
        let mut nodes = vec![inner; count + 1];
        nodes[0] = self.near + inner / 2.0;
        nodes[count] = inner / 2.0 + self.load;
        nodes
    }
}

impl fmt::Display for Net {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        if self.sections == 0 {
            write!(
                f,
                "lumped net of near {:e} F, line {:e} F and load {:e} F",
                self.near, self.capacitance, self.load
            )
        } else {
            write!(
                f,
                "net of near {:e} F, line {:e} ohm and {:e} F in {} pi sections, load {:e} F",
                self.near, self.resistance, self.capacitance, self.sections, self.load
            )
        }
    }
}

// STEPS

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Steps {
    pub per_scale: f64, // longest step is the Elmore estimate over this
    pub ramp: f64,      // shorter steps of this share of the time elapsed
}

impl Steps {
    pub const DEFAULT: Steps = Steps {
        per_scale: 1000.0,
        ramp: 0.005,
    };

    pub fn halved(self) -> Steps {
        Steps {
            per_scale: 2.0 * self.per_scale,
            ramp: self.ramp / 2.0,
        }
    }
}

// Every share is reached well inside this many Elmore estimates past the turn-on,
// because the slowest time constant of an RC line lies below its Elmore delay.
const BUDGET_SCALES: f64 = 16.0;

// The first steps resolve the driver node's own time constant, or this share of
// the Elmore estimate when that node holds next to no capacitance.
const SMALLEST_START: f64 = 1e-10;

// BDF2 stays stable for a step ratio below 1 + sqrt(2).
const GROWTH: f64 = 1.25;

// A step is kept until it falls this far behind the ramp, so that most steps
// reuse the factors of the one before.
const STRIDE: f64 = 1.1;

// CROSSINGS

#[derive(Clone, Debug, PartialEq)]
pub struct Crossings {
    pub shares: Vec<f64>,
    pub near: Vec<f64>, // s, at the driver node
    pub far: Vec<f64>,  // s, at the far end
    pub steps: usize,
}

pub fn crossings(driver: &dyn Driver, net: &Net, shares: &[f64]) -> Result<Crossings> {
    crossings_with(driver, net, shares, Steps::DEFAULT)
}

pub fn crossings_with(
    driver: &dyn Driver,
    net: &Net,
    shares: &[f64],
    steps: Steps,
) -> Result<Crossings> {
    net.check()?;
    if shares.is_empty() {
        bail!("{net}: no share of the swing asked for");
    }
    for &share in shares {
        if !(share > 0.0 && share < 1.0) {
            bail!("{net}: share {share} of the swing lies outside 0 to 1");
        }
    }
    if !(steps.per_scale >= 1.0 && steps.ramp > 0.0 && steps.ramp <= 0.5) {
        bail!("{steps:?} is not a usable step setting");
    }
    let settles = driver.settles();
    let full = driver.conductance(settles);
    if !(settles.is_finite() && settles >= 0.0) {
        bail!("driver settles at {settles:e} s, not at a finite time from zero");
    }
    check_r0(1.0 / full)?;

    // step plan
    let capacitances = net.nodes();
    let scale = settles + net.elmore(1.0 / full);
    let longest = scale / steps.per_scale;
    let lowest = shares.iter().copied().fold(1.0, f64::min);
    let mut start = capacitances[0] / full;
    if settles > 0.0 {
        start = start.min(settles);
    }
    let start = (lowest * start).max(SMALLEST_START * scale);
    let ramp_steps = (1.0 + STRIDE * (longest / (steps.ramp * start)).ln().max(0.0)) / steps.ramp;
    let budget = (ramp_steps + BUDGET_SCALES * steps.per_scale) as usize + 100;

    let link = if net.sections == 0 {
        0.0
    } else {
        net.sections as f64 / net.resistance
    };
    let mut matrix = Tridiagonal::new(capacitances.clone(), link);
    let count = capacitances.len();
    let mut now = vec![0.0; count];
    let mut before = vec![0.0; count];
    let mut next = vec![0.0; count];
    let mut near = vec![f64::NAN; shares.len()];
    let mut far = vec![f64::NAN; shares.len()];
    let mut time: f64 = 0.0;
    let mut previous: Option<f64> = None;

    for step in 1..=budget {
        // step size
        let wanted = (steps.ramp * time.max(start)).min(longest);
        let mut size = match previous {
            Some(previous) if STRIDE * previous >= wanted => previous,
            Some(previous) => wanted.min(GROWTH * previous),
            None => wanted,
        };
        if time < settles {
            let gap = settles - time;
            if gap <= size {
                size = gap;
            } else if gap < 2.0 * size {
                size = gap / 2.0;
            }
        }

        // BDF2 weights, backward Euler first
        let (a0, a2) = match previous {
            None => (1.0, 0.0),
            Some(previous) => {
                let ratio = size / previous;
                (
                    (1.0 + 2.0 * ratio) / (1.0 + ratio),
                    ratio * ratio / (1.0 + ratio),
                )
            }
        };
        let reached = if settles - time == size {
            settles
        } else {
            time + size
        };
        let conductance = driver.conductance(reached);

        // Solve for the change over the step. The line's own conductance can exceed
        // the driver's and the capacitances' by nine decades, and the whole voltage
        // would then lose the digits that set the crossing.
        let last = count - 1;
        for i in 0..count {
            let mut pulled = 0.0;
            if i > 0 {
                pulled += now[i - 1] - now[i];
            }
            if i < last {
                pulled += now[i + 1] - now[i];
            }
            next[i] = a2 * capacitances[i] / size * (now[i] - before[i]) + link * pulled;
        }
        // law taken straight through the step
        let (drive, slope) = match driver.law() {
            None => (1.0 - now[0], -1.0),
            Some(law) => (law.current(now[0]), law.slope(now[0])),
        };
        next[0] += conductance * drive;
        matrix.factor(a0 / size, -conductance * slope);
        matrix.solve(&mut next);
        for (value, old) in next.iter_mut().zip(&now) {
            *value += old;
        }

        // crossings inside the step
        for (k, &share) in shares.iter().enumerate() {
            for (times, node) in [(&mut near, 0), (&mut far, count - 1)] {
                if times[k].is_nan() && next[node] >= share {
                    let rise = next[node] - now[node];
                    times[k] = time + size * (share - now[node]) / rise;
                }
            }
        }

        std::mem::swap(&mut before, &mut now);
        std::mem::swap(&mut now, &mut next);
        time = reached;
        previous = Some(size);

        if near.iter().chain(&far).all(|t| !t.is_nan()) {
            return Ok(Crossings {
                shares: shares.to_vec(),
                near,
                far,
                steps: step,
            });
        }
    }

    let (node, share) = shares
        .iter()
        .enumerate()
        .find_map(|(k, &share)| {
            if far[k].is_nan() {
                Some(("far", share))
            } else if near[k].is_nan() {
                Some(("near", share))
            } else {
                None
            }
        })
        .unwrap_or(("far", shares[0]));
    bail!(
        "{net}: share {share} of the swing not reached at the {node} node within {budget} steps ({time:e} s)"
    )
}

// TRIDIAGONAL SOLVE

// Nodes joined by one conductance, each to ground through its capacitance times
// the BDF weight, and node 0 to the rail through the driver. The factors are
// kept while the weight and the driver stay the same.
struct Tridiagonal {
    capacitances: Vec<f64>,
    link: f64,
    key: Option<(f64, f64)>,
    inverse: Vec<f64>, // 1 / pivot
    carry: Vec<f64>,   // link / pivot
}

impl Tridiagonal {
    fn new(capacitances: Vec<f64>, link: f64) -> Tridiagonal {
        let count = capacitances.len();
        Tridiagonal {
            capacitances,
            link,
            key: None,
            inverse: vec![0.0; count],
            carry: vec![0.0; count],
        }
    }

    fn factor(&mut self, weight: f64, conductance: f64) {
        if self.key == Some((weight, conductance)) {
            return;
        }
        let last = self.capacitances.len() - 1;
        let mut carried = 0.0;
        for i in 0..=last {
            let links = match (i == 0, i == last) {
                (true, true) => 0.0,
                (true, false) | (false, true) => 1.0,
                (false, false) => 2.0,
            };
            let mut pivot = weight * self.capacitances[i] + links * self.link;
            if i == 0 {
                pivot += conductance;
            }
            pivot -= self.link * carried;
            self.inverse[i] = 1.0 / pivot;
            self.carry[i] = self.link * self.inverse[i];
            carried = self.carry[i];
        }
        self.key = Some((weight, conductance));
    }

    fn solve(&self, values: &mut [f64]) {
        for i in 1..values.len() {
            values[i] += self.carry[i - 1] * values[i - 1];
        }
        let last = values.len() - 1;
        values[last] *= self.inverse[last];
        for i in (0..last).rev() {
            values[i] = values[i] * self.inverse[i] + self.carry[i] * values[i + 1];
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::Thresholds;
    use crate::stage::{crossing_time, Floor, Levels};

    const SHARES: [f64; 5] = [0.1, 0.2, 0.5, 0.8, 0.9];

    fn level(share: f64) -> f64 {
        (1.0 / (1.0 - share)).ln()
    }

    fn relative(found: f64, wanted: f64) -> f64 {
        (found - wanted).abs() / wanted
    }

    fn stage(r0: f64, cp: f64, tau0: f64, alpha: f64) -> Stage {
        Stage {
            a: 100e-12,
            b: 0.0,
            c: 0.0,
            r0,
            cp,
            tau0,
            tau1: 0.0,
            tau2: 0.0,
            alpha,
            k_tr: 1.0,
            floor: Floor::Linear,
            levels: Levels::new(&Thresholds::new(50.0, 50.0, 20.0, 80.0).unwrap(), true),
        }
    }

    // LUMPED NETS

    #[test]
    fn lumped_step_is_an_rc_charge() {
        let (r0, near, line, load) = (2e3, 0.2e-12, 0.5e-12, 0.3e-12);
        let net = Net::lumped(near, line, load);
        let found = crossings(&Step::new(r0).unwrap(), &net, &SHARES).unwrap();
        for (k, &share) in SHARES.iter().enumerate() {
            let wanted = r0 * net.total() * level(share);
            assert!(relative(found.far[k], wanted) < 1e-4, "{share}: {found:?}");
            assert_eq!(found.near[k], found.far[k]);
        }
    }

    #[test]
    fn lumped_switched_driver_follows_the_stage_on_both_sides_of_its_knee() {
        for alpha in [0.6, 1.5, 4.0] {
            let (r0, cp, load) = (4e3, 3e-15, 10e-15);
            let stage = stage(r0, cp, 100e-12, alpha);
            let driver = Switched::of(&stage, 0.0).unwrap();
            let net = Net::lumped(cp, 0.0, load);
            let found = crossings(&driver, &net, &SHARES).unwrap();

            let knee = stage.tau(0.0) / (alpha + 1.0);
            let q = |share: f64| level(share) * r0 * (cp + load);
            assert!(q(0.1) < knee && q(0.9) > knee, "alpha {alpha}");
            for (k, &share) in SHARES.iter().enumerate() {
                let wanted = crossing_time(q(share), stage.tau(0.0), alpha);
                assert!(
                    relative(found.far[k], wanted) < 1e-4,
                    "alpha {alpha}, share {share}: {:e} against {wanted:e}",
                    found.far[k]
                );
            }
        }
    }

    #[test]
    fn switched_driver_with_no_turn_on_is_a_step() {
        let net = Net::lumped(1e-15, 0.0, 5e-15);
        let step = crossings(&Step::new(1e3).unwrap(), &net, &SHARES).unwrap();
        let switched = crossings(&Switched::new(1e3, 0.0, 2.0).unwrap(), &net, &SHARES).unwrap();
        assert_eq!(step.far, switched.far);
    }

    // DRIVER LAWS

    // current falling as 1 - v^2, so it stays near full drive early on
    fn saturated() -> Law {
        let currents: Vec<f64> = (0..24).map(|k| 1.0 - (k as f64 / 24.0).powi(2)).collect();
        Law::from_currents(&currents).unwrap()
    }

    #[test]
    fn lumped_lawful_driver_crosses_at_the_law_levels() {
        let (r0, cp, load) = (4e3, 3e-15, 10e-15);
        let stage = stage(r0, cp, 100e-12, 1.5);
        let law = saturated();
        assert!((law.level(0.5).unwrap() - level(0.5)).abs() < 1e-12);
        assert!((law.level(0.9).unwrap() - level(0.9)).abs() > 0.1);
        let driver = Lawful::new(Switched::of(&stage, 0.0).unwrap(), law.clone());
        let found = crossings(&driver, &Net::lumped(cp, 0.0, load), &SHARES).unwrap();
        for (k, &share) in SHARES.iter().enumerate() {
            let q = law.level(share).unwrap() * r0 * (cp + load);
            let wanted = crossing_time(q, stage.tau(0.0), stage.alpha);
            assert!(
                relative(found.far[k], wanted) < 1e-4,
                "{share}: {:e} against {wanted:e}",
                found.far[k]
            );
        }
    }

    #[test]
    fn resistor_law_is_the_switched_driver() {
        let switched = Switched::of(&stage(4e3, 3e-15, 60e-12, 1.5), 0.0).unwrap();
        let lawful = Lawful::new(switched, Law::resistor(24));
        for net in [
            Net::lumped(3e-15, 0.0, 10e-15),
            Net::line(3e-15, 2e3, 20e-15, 8, 5e-15),
        ] {
            let alone = crossings(&switched, &net, &SHARES).unwrap();
            let with_law = crossings(&lawful, &net, &SHARES).unwrap();
            for k in 0..SHARES.len() {
                assert!(relative(with_law.near[k], alone.near[k]) < 1e-9, "{net}");
                assert!(relative(with_law.far[k], alone.far[k]) < 1e-9, "{net}");
            }
        }
    }

    // LINES

    // Far end of a distributed line from an ideal source and with no load.
    fn distributed_far(time: f64) -> f64 {
        let mut sum = 0.0;
        for n in 0..2000 {
            let odd = (2 * n + 1) as f64;
            let term = (-odd * odd * std::f64::consts::PI.powi(2) * time / 4.0).exp() / odd;
            sum += if n % 2 == 0 { term } else { -term };
        }
        1.0 - 4.0 / std::f64::consts::PI * sum
    }

    fn series_crossing(share: f64) -> f64 {
        let (mut low, mut high) = (1e-6, 10.0);
        for _ in 0..200 {
            let middle = (low + high) / 2.0;
            if distributed_far(middle) < share {
                low = middle;
            } else {
                high = middle;
            }
        }
        (low + high) / 2.0
    }

    #[test]
    fn thousand_sections_follow_the_distributed_line() {
        let net = Net::line(0.0, 1.0, 1.0, 1000, 0.0);
        let shares = [0.2, 0.5, 0.8];
        let found = crossings(&Step::new(1e-6).unwrap(), &net, &shares).unwrap();
        for (k, &share) in shares.iter().enumerate() {
            let wanted = series_crossing(share);
            assert!(
                relative(found.far[k], wanted) < 1e-3,
                "{share}: {:e} against {wanted:e}",
                found.far[k]
            );
        }
    }

    // Two nodes of one pi section: x = 1 - v follows x' = A x from x = 1.
    fn one_section(r0: f64, net: &Net, time: f64) -> [f64; 2] {
        let c0 = net.near + net.capacitance / 2.0;
        let c1 = net.capacitance / 2.0 + net.load;
        let link = 1.0 / net.resistance;
        let a = [
            [-(1.0 / r0 + link) / c0, link / c0],
            [link / c1, -link / c1],
        ];
        let trace = a[0][0] + a[1][1];
        let determinant = a[0][0] * a[1][1] - a[0][1] * a[1][0];
        let root = (trace * trace / 4.0 - determinant).sqrt();
        let (l1, l2) = (trace / 2.0 + root, trace / 2.0 - root);
        let (e1, e2) = ((l1 * time).exp(), (l2 * time).exp());
        let mut x = [0.0; 2];
        for (i, value) in x.iter_mut().enumerate() {
            for j in 0..2 {
                let identity = if i == j { 1.0 } else { 0.0 };
                *value +=
                    (e1 * (a[i][j] - l2 * identity) - e2 * (a[i][j] - l1 * identity)) / (l1 - l2);
            }
        }
        [1.0 - x[0], 1.0 - x[1]]
    }

    fn one_section_crossing(r0: f64, net: &Net, node: usize, share: f64) -> f64 {
        let (mut low, mut high) = (0.0, 100.0 * net.elmore(r0));
        for _ in 0..200 {
            let middle = (low + high) / 2.0;
            if one_section(r0, net, middle)[node] < share {
                low = middle;
            } else {
                high = middle;
            }
        }
        (low + high) / 2.0
    }

    #[test]
    fn one_section_matches_its_two_node_solution() {
        let r0 = 500.0;
        let net = Net::line(2e-15, 3e3, 40e-15, 1, 10e-15);
        let found = crossings(&Step::new(r0).unwrap(), &net, &SHARES).unwrap();
        for (k, &share) in SHARES.iter().enumerate() {
            let near = one_section_crossing(r0, &net, 0, share);
            let far = one_section_crossing(r0, &net, 1, share);
            assert!(relative(found.near[k], near) < 1e-4, "near {share}");
            assert!(relative(found.far[k], far) < 1e-4, "far {share}");
            assert!(found.near[k] < found.far[k]);
        }
    }

    // HALVED STEPS

    fn moved_by_halving(driver: &dyn Driver, net: &Net) -> f64 {
        let coarse = crossings_with(driver, net, &SHARES, Steps::DEFAULT).unwrap();
        let fine = crossings_with(driver, net, &SHARES, Steps::DEFAULT.halved()).unwrap();
        let mut worst: f64 = 0.0;
        for k in 0..SHARES.len() {
            worst = worst
                .max(relative(coarse.near[k], fine.near[k]))
                .max(relative(coarse.far[k], fine.far[k]));
        }
        worst
    }

    #[test]
    fn halving_the_step_moves_no_crossing_by_a_ten_thousandth() {
        let switched = Switched::of(&stage(4e3, 3e-15, 60e-12, 1.5), 0.0).unwrap();
        let cases: [(&dyn Driver, Net); 5] = [
            (&Step::new(1e3).unwrap(), Net::lumped(1e-15, 5e-15, 2e-15)),
            (&switched, Net::lumped(3e-15, 0.0, 10e-15)),
            (
                &Step::new(1e-6).unwrap(),
                Net::line(0.0, 1.0, 1.0, 1000, 0.0),
            ),
            (
                &Step::new(1e-2).unwrap(),
                Net::line(0.0, 1.0, 1.0, 1000, 1e-4),
            ),
            (&switched, Net::line(3e-15, 2e3, 20e-15, 1000, 5e-15)),
        ];
        for (driver, net) in cases {
            let moved = moved_by_halving(driver, &net);
            assert!(moved < 1e-4, "{net}: {moved:e}");
        }
    }

    // REFUSED INPUT

    fn refused(driver: &dyn Driver, net: &Net, shares: &[f64]) -> String {
        crossings(driver, net, shares).unwrap_err().to_string()
    }

    #[test]
    fn a_share_beyond_the_budget_is_named() {
        let step = Step::new(1e3).unwrap();
        let net = Net::line(0.0, 1e3, 1e-12, 10, 0.0);
        let error = refused(&step, &net, &[0.5, 1.0 - 1e-13]);
        assert!(error.contains("not reached at the far node"), "{error}");
        assert!(error.contains("0.9999999999999"), "{error}");
        assert!(error.contains("10 pi sections"), "{error}");

        // just inside the budget
        let share = 1.0 - (-14.0f64).exp();
        assert!(crossings(&step, &net, &[share]).is_ok());
    }

    #[test]
    fn shares_outside_zero_to_one_are_refused() {
        let step = Step::new(1e3).unwrap();
        let net = Net::lumped(0.0, 1e-12, 0.0);
        for share in [0.0, 1.0, -0.5, 1.5, f64::NAN] {
            let error = refused(&step, &net, &[0.5, share]);
            assert!(error.contains("outside 0 to 1"), "{share}: {error}");
        }
        assert!(refused(&step, &net, &[]).contains("no share"));
        assert!(crossings(&step, &net, &[1e-9, 1.0 - 1e-6]).is_ok());
    }

    #[test]
    fn negative_or_missing_capacitance_is_refused() {
        let step = Step::new(1e3).unwrap();
        for (net, name) in [
            (Net::line(-1e-18, 1e3, 1e-12, 10, 0.0), "near"),
            (Net::line(0.0, 1e3, -1e-12, 10, 0.0), "line capacitance"),
            (Net::line(0.0, 1e3, 1e-12, 10, -1e-15), "load"),
            (Net::lumped(0.0, f64::NAN, 0.0), "line capacitance"),
        ] {
            let error = refused(&step, &net, &[0.5]);
            assert!(error.contains(name), "{error}");
        }
        let error = refused(&step, &Net::lumped(0.0, 0.0, 0.0), &[0.5]);
        assert!(error.contains("no capacitance"), "{error}");
        assert!(crossings(&step, &Net::lumped(0.0, 0.0, 1e-18), &[0.5]).is_ok());
    }

    #[test]
    fn bad_resistance_or_size_is_refused() {
        for r0 in [0.0, -1.0, f64::INFINITY, f64::NAN] {
            assert!(Step::new(r0).is_err(), "{r0}");
            assert!(Switched::new(r0, 1e-12, 1.0).is_err(), "{r0}");
        }
        assert!(Switched::new(1e3, -1e-12, 1.0).is_err());
        assert!(Switched::new(1e3, 1e-12, 0.0).is_err());
        assert!(Switched::new(1e3, 1e-12, f64::NAN).is_err());

        let step = Step::new(1e3).unwrap();
        let error = refused(&step, &Net::line(0.0, 0.0, 1e-12, 4, 0.0), &[0.5]);
        assert!(error.contains("line resistance"), "{error}");
        let error = refused(
            &step,
            &Net::line(0.0, 1e3, 1e-12, MAX_SECTIONS + 1, 0.0),
            &[0.5],
        );
        assert!(error.contains("sections"), "{error}");
        assert!(crossings(
            &step,
            &Net::line(0.0, 1e3, 1e-12, MAX_SECTIONS, 0.0),
            &[0.5]
        )
        .is_ok());
    }
}
