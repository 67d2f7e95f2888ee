use anyhow::{anyhow, bail, Result};
use serde::{Deserialize, Serialize};

use crate::deck::Thresholds;
use crate::prove::bound;
use crate::table::same_point;

// CROSSING LEVELS

// L = ln(1 / (1 - p)) after a share p of the swing, at the delay threshold and
// at the two slew thresholds in the order that the output edge passes them.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Levels {
    pub delay: f64,
    pub start: f64,
    pub end: f64,
}

impl Levels {
    // A falling output passes the upper threshold first, after a share 1 - upper.
    pub fn new(thresholds: &Thresholds, rises: bool) -> Levels {
        let (delay, start, end) = if rises {
            (
                thresholds.output_pct,
                thresholds.lower_pct,
                thresholds.upper_pct,
            )
        } else {
            (
                100.0 - thresholds.output_pct,
                100.0 - thresholds.upper_pct,
                100.0 - thresholds.lower_pct,
            )
        };
        Levels {
            delay: level(delay),
            start: level(start),
            end: level(end),
        }
    }
}

// Take the ratio from whole percents, because 100 / 80 and 100 / 20 are exact
// and give ln 1.25 and ln 5 to the bit, where 1 / (1 - 0.8) does not.
fn level(percent: f64) -> f64 {
    (100.0 / (100.0 - percent)).ln()
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Stage {
    pub a: f64,
    pub b: f64,
    pub c: f64,
    pub r0: f64,
    pub cp: f64,
    pub tau0: f64,
    pub tau1: f64,
    pub tau2: f64,
    pub alpha: f64,
    pub k_tr: f64,
    #[serde(default)]
    pub floor: Floor,
    pub levels: Levels,
}

// Transition floor that a slow input edge sets. The root form is linear for
// short ramps and grows as the square root of long ones, as in Horowitz's
// ramp-input result, for arcs whose output follows a gate that tracks the ramp.
#[derive(Clone, Copy, Debug, Default, PartialEq, Serialize, Deserialize)]
#[serde(tag = "form", rename_all = "snake_case")]
pub enum Floor {
    #[default]
    Linear, // tau1 * s
    Root {
        k_f: f64,
        s_k: f64,
    }, // k_f * s / sqrt(1 + s / s_k)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Form {
    Linear,
    Root,
}

impl Stage {
    // The square root bends at the stage's own turn-on time rather than at zero slew, as in
    // Horowitz's ramp-input delay, so fast inputs see a finite slope.
    pub fn t_int(&self, slew: f64) -> f64 {
        self.a + self.b * slew + self.c * (slew + self.tau0).sqrt()
    }

    pub fn tau(&self, slew: f64) -> f64 {
        self.tau0 + self.tau1 * slew + self.tau2 * slew.sqrt()
    }

    pub fn crossing(&self, slew: f64, load: f64, level: f64) -> f64 {
        crossing_time(
            level * self.r0 * (self.cp + load),
            self.tau(slew),
            self.alpha,
        )
    }

    pub fn delay(&self, slew: f64, load: f64) -> f64 {
        self.t_int(slew) + self.crossing(slew, load, self.levels.delay)
    }

    // The floor adds in quadrature, so it fades once the load sets the edge.
    pub fn transition(&self, slew: f64, load: f64) -> f64 {
        let swing = self.crossing(slew, load, self.levels.end)
            - self.crossing(slew, load, self.levels.start);
        self.k_tr * swing.hypot(self.floor(slew))
    }

    pub fn floor(&self, slew: f64) -> f64 {
        match self.floor {
            Floor::Linear => self.tau1 * slew,
            Floor::Root { k_f, s_k } => k_f * slew / (1.0 + slew / s_k).sqrt(),
        }
    }

    pub fn form(&self) -> Form {
        match self.floor {
            Floor::Linear => Form::Linear,
            Floor::Root { .. } => Form::Root,
        }
    }
}

pub fn crossing_time(q: f64, tau: f64, alpha: f64) -> f64 {
    // driver fully on at t_int
    if tau <= 0.0 {
        return q;
    }

    let knee = tau / (alpha + 1.0);
    if q <= knee {
        tau * (q / knee).powf(1.0 / (alpha + 1.0))
    } else {
        q + tau - knee
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Anchor {
    pub slew: f64,
    pub load: f64,
    pub delay: f64,
    pub transition: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Fit {
    pub stage: Stage,
    pub cost: f64,
    pub iterations: usize,
    pub worst_ratio: f64,
}

// SLEW-DOMINATED RULE

// A family whose output edge at the smallest load grows by more than this from
// the fastest to the slowest anchor slew takes the root floor.
pub const SLEW_DOMINATED: f64 = 2.0;

pub fn form_of(ratio: f64) -> Form {
    if ratio > SLEW_DOMINATED {
        Form::Root
    } else {
        Form::Linear
    }
}

// slowest over fastest, smallest load
pub fn slew_ratio(anchors: &[Anchor], slews: (f64, f64), load: f64) -> Result<f64> {
    let at = |slew: f64| {
        anchors
            .iter()
            .find(|a| same_point(a.slew, slew) && same_point(a.load, load))
            .map(|a| a.transition)
            .ok_or_else(|| {
                anyhow!(
                    "no anchor at slew {:.1} ps and load {:.2} fF for the slew ratio",
                    slew * 1e12,
                    load * 1e15
                )
            })
    };
    let (fastest, slowest) = (at(slews.0)?, at(slews.1)?);
    if !(positive(fastest) && slowest.is_finite()) {
        bail!("slew ratio of {slowest:e} over {fastest:e} is not a ratio of transitions");
    }
    Ok(slowest / fastest)
}

// FIT PARAMETERS

const COUNT: usize = 12;

const NAMES: [&str; COUNT] = [
    "a", "b", "c", "r0", "cp", "tau0", "tau1", "tau2", "alpha", "k_tr", "k_f", "s_k",
];

// the root floor's own two
const ROOT_ONLY: [usize; 2] = [10, 11];

const MAX_ITERATIONS: usize = 1000;

// Box of the positive parameters in multiples of the anchor scales (r0 in time per load,
// cp in load, tau0 and s_k in time), moved as logarithms. Only cp and tau0 may end on their floors
// (zero), and alpha on either edge (a driver that switches at once).
const LIMITS: [Option<(f64, f64)>; COUNT] = [
    None,
    None,
    None,
    Some((1e-4, 1e4)),
    Some((1e-6, 1e2)),
    Some((1e-6, 1e2)),
    None,
    None,
    Some((0.05, 20.0)),
    Some((0.05, 20.0)),
    Some((1e-4, 1e2)),
    Some((1e-3, 1e3)),
];

fn edges(k: usize) -> (f64, f64) {
    match LIMITS[k] {
        Some((low, high)) => (low.ln(), high.ln()),
        None => (f64::NEG_INFINITY, f64::INFINITY),
    }
}

fn edge_allowed(k: usize, ceiling: bool) -> bool {
    matches!((NAMES[k], ceiling), ("cp" | "tau0", false) | ("alpha", _))
}

type Params = [f64; COUNT];

struct Problem<'a> {
    anchors: &'a [Anchor],
    slews: (f64, f64),
    levels: Levels,
    form: Form,
    time: f64,
    load: f64,
}

impl Problem<'_> {
    fn free(&self, k: usize) -> bool {
        self.form == Form::Root || !ROOT_ONLY.contains(&k)
    }

    fn stage(&self, p: &Params) -> Stage {
        let root = self.time.sqrt();
        let floor = match self.form {
            Form::Linear => Floor::Linear,
            Form::Root => Floor::Root {
                k_f: p[10].exp(),
                s_k: p[11].exp() * self.time,
            },
        };
        Stage {
            a: p[0] * self.time,
            b: p[1],
            c: p[2] * root,
            r0: p[3].exp() * self.time / self.load,
            cp: p[4].exp() * self.load,
            tau0: p[5].exp() * self.time,
            tau1: p[6],
            tau2: p[7] * root,
            alpha: p[8].exp(),
            k_tr: p[9].exp(),
            floor,
            levels: self.levels,
        }
    }

    fn params(&self, stage: &Stage) -> Params {
        let root = self.time.sqrt();
        let (k_f, s_k) = match stage.floor {
            Floor::Linear => (1.0, self.time),
            Floor::Root { k_f, s_k } => (k_f, s_k),
        };
        let mut p = [
            stage.a / self.time,
            stage.b,
            stage.c / root,
            (stage.r0 * self.load / self.time).ln(),
            (stage.cp / self.load).ln(),
            (stage.tau0 / self.time).ln(),
            stage.tau1,
            stage.tau2 / root,
            stage.alpha.ln(),
            stage.k_tr.ln(),
            k_f.ln(),
            (s_k / self.time).ln(),
        ];
        clamp(&mut p);
        p
    }

    fn residuals(&self, p: &Params) -> Vec<f64> {
        let stage = self.stage(p);
        let mut r = Vec::with_capacity(2 * self.anchors.len());
        for anchor in self.anchors {
            r.push((stage.delay(anchor.slew, anchor.load) - anchor.delay) / bound(anchor.delay));
            r.push(
                (stage.transition(anchor.slew, anchor.load) - anchor.transition)
                    / bound(anchor.transition),
            );
        }
        r
    }

    fn feasible(&self, p: &Params) -> bool {
        lowest_tau(&self.stage(p), self.slews) > 0.0
    }

    fn jacobian(&self, p: &Params) -> Vec<[f64; COUNT]> {
        let h = 1e-6;
        let mut rows = vec![[0.0; COUNT]; 2 * self.anchors.len()];
        for k in (0..COUNT).filter(|&k| self.free(k)) {
            let mut up = *p;
            up[k] += h;
            let mut down = *p;
            down[k] -= h;
            let r_up = self.residuals(&up);
            let r_down = self.residuals(&down);
            for (row, (u, d)) in rows.iter_mut().zip(r_up.iter().zip(&r_down)) {
                row[k] = (u - d) / (2.0 * h);
            }
        }
        rows
    }
}

fn clamp(p: &mut Params) {
    for (k, value) in p.iter_mut().enumerate() {
        let (floor, ceiling) = edges(k);
        *value = value.clamp(floor, ceiling);
    }
}

fn positive(value: f64) -> bool {
    value > 0.0 && value.is_finite()
}

fn sum_of_squares(r: &[f64]) -> f64 {
    r.iter().map(|v| v * v).sum()
}

fn lowest_tau(stage: &Stage, slews: (f64, f64)) -> f64 {
    let (low, high) = (slews.0.sqrt(), slews.1.sqrt());
    let at = |u: f64| stage.tau0 + stage.tau2 * u + stage.tau1 * u * u;
    let mut lowest = at(low).min(at(high));
    if stage.tau1 > 0.0 {
        let vertex = -stage.tau2 / (2.0 * stage.tau1);
        if vertex > low && vertex < high {
            lowest = lowest.min(at(vertex));
        }
    }
    lowest
}

fn solve<const N: usize>(mut matrix: [[f64; N]; N], mut rhs: [f64; N]) -> Option<[f64; N]> {
    for col in 0..N {
        let pivot =
            (col..N).max_by(|&i, &j| matrix[i][col].abs().total_cmp(&matrix[j][col].abs()))?;
        if !positive(matrix[pivot][col].abs()) {
            return None;
        }
        matrix.swap(col, pivot);
        rhs.swap(col, pivot);
        for row in col + 1..N {
            let factor = matrix[row][col] / matrix[col][col];
            for k in col..N {
                matrix[row][k] -= factor * matrix[col][k];
            }
            rhs[row] -= factor * rhs[col];
        }
    }

    let mut x = [0.0; N];
    for row in (0..N).rev() {
        let tail: f64 = (row + 1..N).map(|k| matrix[row][k] * x[k]).sum();
        x[row] = (rhs[row] - tail) / matrix[row][row];
    }
    x.iter().all(|v| v.is_finite()).then_some(x)
}

// LEVENBERG-MARQUARDT

struct Descent {
    params: Params,
    cost: f64,
    iterations: usize,
    converged: bool,
}

fn descend(problem: &Problem, start: Params) -> Descent {
    let residuals = problem.residuals(&start);
    let mut walk = Walk {
        cost: sum_of_squares(&residuals),
        params: start,
        residuals,
        lambda: 1e-3,
        iterations: 0,
    };

    while walk.iterations < MAX_ITERATIONS {
        if walk.cost < 1e-24 {
            return walk.finish(true);
        }

        let (mut normal, mut gradient) =
            normal_equations(&problem.jacobian(&walk.params), &walk.residuals);
        freeze(problem, &walk.params, &mut normal, &mut gradient);
        if gradient.iter().all(|g| g.abs() < 1e-15) {
            return walk.finish(true);
        }

        if walk.damped_steps(problem, &normal, &gradient) {
            return walk.finish(true);
        }
    }

    walk.finish(false)
}

struct Walk {
    params: Params,
    residuals: Vec<f64>,
    cost: f64,
    lambda: f64,
    iterations: usize,
}

impl Walk {
    fn finish(self, converged: bool) -> Descent {
        Descent {
            params: self.params,
            cost: self.cost,
            iterations: self.iterations,
            converged,
        }
    }

    // Damped steps, true once settled
    fn damped_steps(
        &mut self,
        problem: &Problem,
        normal: &[[f64; COUNT]; COUNT],
        gradient: &[f64; COUNT],
    ) -> bool {
        let largest = (0..COUNT).map(|k| normal[k][k]).fold(0.0, f64::max);
        let damping: [f64; COUNT] = std::array::from_fn(|k| normal[k][k].max(1e-9 * largest));

        loop {
            self.iterations += 1;
            let mut damped = *normal;
            for k in 0..COUNT {
                damped[k][k] += self.lambda * damping[k];
            }

            // keep a lower, feasible step
            if let Some(step) = solve(damped, gradient.map(|g| -g)) {
                let mut trial = self.params;
                for k in 0..COUNT {
                    trial[k] += step[k];
                }
                clamp(&mut trial);
                let trial_r = problem.residuals(&trial);
                let trial_cost = sum_of_squares(&trial_r);

                if trial_cost < self.cost && problem.feasible(&trial) {
                    let moved = (0..COUNT)
                        .map(|k| (trial[k] - self.params[k]).abs())
                        .fold(0.0, f64::max);
                    let settled = self.cost - trial_cost <= 1e-12 * self.cost || moved < 1e-12;
                    self.params = trial;
                    self.residuals = trial_r;
                    self.cost = trial_cost;
                    self.lambda = (self.lambda / 10.0).max(1e-12);
                    return settled;
                }
            }

            // No damped step lowers the cost any more, so this is a minimum to working precision.
            self.lambda *= 10.0;
            if self.lambda > 1e14 {
                return true;
            }
            if self.iterations >= MAX_ITERATIONS {
                return false;
            }
        }
    }
}

fn normal_equations(
    jacobian: &[[f64; COUNT]],
    residuals: &[f64],
) -> ([[f64; COUNT]; COUNT], [f64; COUNT]) {
    let mut normal = [[0.0; COUNT]; COUNT];
    let mut gradient = [0.0; COUNT];
    for (row, residual) in jacobian.iter().zip(residuals) {
        for i in 0..COUNT {
            gradient[i] += row[i] * residual;
            for j in 0..COUNT {
                normal[i][j] += row[i] * row[j];
            }
        }
    }
    (normal, gradient)
}

// frozen parameters
fn freeze(
    problem: &Problem,
    p: &Params,
    normal: &mut [[f64; COUNT]; COUNT],
    gradient: &mut [f64; COUNT],
) {
    for k in 0..COUNT {
        let (floor, ceiling) = edges(k);
        let pushed_down = p[k] <= floor && gradient[k] > 0.0;
        let pushed_up = p[k] >= ceiling && gradient[k] < 0.0;
        if pushed_down || pushed_up || !problem.free(k) {
            for i in 0..COUNT {
                normal[k][i] = 0.0;
                normal[i][k] = 0.0;
            }
            normal[k][k] = 1.0;
            gradient[k] = 0.0;
        }
    }
}

// STARTING POINTS

fn first_guess(anchors: &[Anchor], levels: Levels) -> Result<Stage> {
    // Load slopes at one slew
    let mut widest: Option<(&Anchor, &Anchor)> = None;
    for (n, low) in anchors.iter().enumerate() {
        for high in &anchors[n + 1..] {
            if low.slew != high.slew || low.load == high.load {
                continue;
            }
            let (low, high) = if low.load < high.load {
                (low, high)
            } else {
                (high, low)
            };
            let span = high.load - low.load;
            if widest.is_none_or(|(l, h)| span > h.load - l.load) {
                widest = Some((low, high));
            }
        }
    }
    let Some((low, high)) = widest else {
        bail!("anchors need two loads at one slew to set the drive resistance");
    };
    let span = high.load - low.load;

    // drive and parasitic from that pair
    let r0 = (high.delay - low.delay) / span / levels.delay;
    if !positive(r0) {
        bail!(
            "delay does not grow with load between the anchors at slew {:e}",
            low.slew
        );
    }
    let k_tr = (high.transition - low.transition) / span / ((levels.end - levels.start) * r0);
    if !positive(k_tr) {
        bail!(
            "transition does not grow with load between the anchors at slew {:e}",
            low.slew
        );
    }
    let cp_seen = low.transition / (k_tr * (levels.end - levels.start) * r0) - low.load;
    let cp = cp_seen.max(0.1 * low.load);

    Ok(Stage {
        a: 0.0,
        b: 0.0,
        c: 0.0,
        r0,
        cp,
        tau0: 0.0,
        tau1: 0.0,
        tau2: 0.0,
        alpha: 1.0,
        k_tr,
        floor: Floor::Linear,
        levels,
    })
}

// Root floor through the slowest anchor at the smallest load, less the edge
// that the fastest anchor there shows.
fn root_guess(anchors: &[Anchor], stage: &Stage, s_k: f64) -> Floor {
    let smallest = anchors.iter().map(|a| a.load).fold(f64::INFINITY, f64::min);
    let row = anchors.iter().filter(|a| a.load == smallest);
    let fastest = row.clone().min_by(|x, y| x.slew.total_cmp(&y.slew));
    let slowest = row.max_by(|x, y| x.slew.total_cmp(&y.slew));
    let (Some(fastest), Some(slowest)) = (fastest, slowest) else {
        return Floor::Root { k_f: 0.01, s_k };
    };
    let edge = (slowest.transition.powi(2) - fastest.transition.powi(2))
        .max(0.25 * slowest.transition.powi(2))
        .sqrt()
        / stage.k_tr;
    let slew = slowest.slew.max(f64::MIN_POSITIVE);
    Floor::Root {
        k_f: edge * (1.0 + slew / s_k).sqrt() / slew,
        s_k,
    }
}

fn with_intrinsic_delay(anchors: &[Anchor], mut stage: Stage, time: f64) -> Stage {
    stage.a = 0.0;
    stage.b = 0.0;
    stage.c = 0.0;

    // Intrinsic delay by least squares
    let mut normal = [[0.0; 3]; 3];
    let mut rhs = [0.0; 3];
    for anchor in anchors {
        let s = anchor.slew / time;
        let basis = [1.0, s, (s + stage.tau0 / time).sqrt()];
        let rest = (anchor.delay - stage.delay(anchor.slew, anchor.load)) / time;
        for i in 0..3 {
            rhs[i] += basis[i] * rest;
            for j in 0..3 {
                normal[i][j] += basis[i] * basis[j];
            }
        }
    }
    // Lift the diagonal by a hair so that the solve survives anchors on fewer than three slews.
    for (i, row) in normal.iter_mut().enumerate() {
        row[i] *= 1.0 + 1e-12;
    }

    match solve(normal, rhs) {
        Some([a, b, c]) => {
            stage.a = a * time;
            stage.b = b;
            stage.c = c * time.sqrt();
        }
        None => stage.a = rhs[0] / anchors.len() as f64 * time,
    }
    stage
}

// bends, as parts of the largest slew
const BENDS: [f64; 2] = [1.0 / 30.0, 1.0 / 3.0];

// Turn-on time in RCs, exponent
const STARTS: [(f64, f64); 6] = [
    (1.0, 0.3),
    (3.0, 0.3),
    (10.0, 0.3),
    (1.0, 1.0),
    (3.0, 1.0),
    (10.0, 1.0),
];

// FIT

fn checked(anchors: &[Anchor], slews: (f64, f64)) -> Result<()> {
    let (low, high) = slews;
    if !(low.is_finite() && high.is_finite() && low >= 0.0 && high >= low) {
        bail!("slew range [{low:e}, {high:e}] is not a range of non-negative slews");
    }
    if anchors.len() < 5 {
        bail!(
            "a stage fit needs at least 5 anchors, has {}",
            anchors.len()
        );
    }
    for (n, anchor) in anchors.iter().enumerate() {
        let Anchor {
            slew,
            load,
            delay,
            transition,
        } = *anchor;
        if !(slew >= low && slew <= high) {
            bail!("anchor {n}: slew {slew:e} lies outside [{low:e}, {high:e}]");
        }
        if !positive(load) {
            bail!("anchor {n}: load {load:e} is not a positive capacitance");
        }
        if !delay.is_finite() {
            bail!("anchor {n}: delay {delay:e} is not finite");
        }
        if !positive(transition) {
            bail!("anchor {n}: transition {transition:e} is not a positive time");
        }
    }
    Ok(())
}

pub fn fit(anchors: &[Anchor], slews: (f64, f64), levels: Levels, form: Form) -> Result<Fit> {
    checked(anchors, slews)?;

    // Anchor scales
    let time = anchors
        .iter()
        .map(|anchor| anchor.delay.abs().max(anchor.transition))
        .fold(0.0, f64::max);
    let load = anchors.iter().map(|anchor| anchor.load).fold(0.0, f64::max);
    let smallest_load = anchors
        .iter()
        .map(|anchor| anchor.load)
        .fold(f64::INFINITY, f64::min);
    let problem = Problem {
        anchors,
        slews,
        levels,
        form,
        time,
        load,
    };

    // best of the descents
    let best = best_descent(&problem, smallest_load)?;
    let stage = problem.stage(&best.params);
    in_range(&problem, &best, &stage)?;

    // worst anchor miss
    let worst_ratio = problem
        .residuals(&best.params)
        .iter()
        .map(|r| r.abs())
        .fold(0.0, f64::max);

    Ok(Fit {
        stage,
        cost: best.cost,
        iterations: best.iterations,
        worst_ratio,
    })
}

// Descents from fixed starts
fn best_descent(problem: &Problem, smallest_load: f64) -> Result<Descent> {
    let guess = first_guess(problem.anchors, problem.levels)?;
    let floors: Vec<Floor> = match problem.form {
        Form::Linear => vec![Floor::Linear],
        Form::Root => BENDS
            .iter()
            .map(|part| root_guess(problem.anchors, &guess, part * problem.slews.1))
            .collect(),
    };
    let mut best: Option<Descent> = None;
    for floor in &floors {
        for (scale, alpha) in STARTS {
            let mut stage = guess;
            stage.tau0 = scale * stage.r0 * (stage.cp + smallest_load);
            stage.alpha = alpha;
            stage.floor = *floor;
            let stage = with_intrinsic_delay(problem.anchors, stage, problem.time);

            let descent = descend(problem, problem.params(&stage));
            if descent.converged && best.as_ref().is_none_or(|b| descent.cost < b.cost) {
                best = Some(descent);
            }
        }
    }
    let Some(best) = best else {
        bail!(
            "stage fit did not converge within {MAX_ITERATIONS} iterations from any of {} starts",
            STARTS.len() * floors.len()
        );
    };
    Ok(best)
}

// Range checks
fn in_range(problem: &Problem, best: &Descent, stage: &Stage) -> Result<()> {
    if !best.cost.is_finite() {
        bail!("stage fit ended on a cost that is not finite");
    }
    let values = [
        stage.a,
        stage.b,
        stage.c,
        stage.r0,
        stage.cp,
        stage.tau0,
        stage.tau1,
        stage.tau2,
        stage.alpha,
        stage.k_tr,
        best.params[10].exp(),
        best.params[11].exp() * problem.time,
    ];
    for k in (0..COUNT).filter(|&k| problem.free(k)) {
        let (floor, ceiling) = edges(k);
        let on_floor = best.params[k] <= floor && !edge_allowed(k, false);
        let on_ceiling = best.params[k] >= ceiling && !edge_allowed(k, true);
        if !values[k].is_finite() || on_floor || on_ceiling {
            bail!(
                "stage fit gave {} = {:e}, out of range",
                NAMES[k],
                values[k]
            );
        }
    }
    if !positive(lowest_tau(stage, problem.slews)) {
        bail!("stage fit gave a turn-on time tau that is not positive over the slew range");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    // Levels of the 20/50/80 header
    const LEVEL_20: f64 = 0.223_143_551_314_209_76;
    const LEVEL_50: f64 = std::f64::consts::LN_2;
    const LEVEL_80: f64 = 1.609_437_912_434_100_3;

    fn thresholds(lower: f64, upper: f64) -> Thresholds {
        Thresholds::new(50.0, 50.0, lower, upper).unwrap()
    }

    fn kit_levels() -> Levels {
        Levels::new(&thresholds(20.0, 80.0), true)
    }

    fn known() -> Stage {
        Stage {
            a: 140e-12,
            b: 0.02,
            c: 7e-6,
            r0: 4000.0,
            cp: 3e-15,
            tau0: 40e-12,
            tau1: 0.01,
            tau2: 1e-6,
            alpha: 1.5,
            k_tr: 0.75,
            floor: Floor::Linear,
            levels: kit_levels(),
        }
    }

    fn grid() -> (Vec<f64>, Vec<f64>) {
        let slews = (0..7).map(|k| 20e-12 * 2.2_f64.powi(k)).collect();
        let loads = (0..7).map(|k| 1e-15 * 2.6_f64.powi(k)).collect();
        (slews, loads)
    }

    const LAYOUT: [(usize, usize); 8] = [
        (0, 0),
        (0, 6),
        (6, 0),
        (6, 6),
        (3, 3),
        (3, 0),
        (0, 1),
        (6, 1),
    ];

    // the eight more of a slew-dominated family, with the quarter load as index 1
    const ROOT_LAYOUT: [(usize, usize); 8] = [
        (1, 0),
        (2, 0),
        (4, 0),
        (5, 0),
        (2, 1),
        (4, 1),
        (5, 1),
        (6, 1),
    ];

    fn anchors_at(stage: &Stage, layout: &[(usize, usize)]) -> Vec<Anchor> {
        let (slews, loads) = grid();
        layout
            .iter()
            .map(|&(i, j)| Anchor {
                slew: slews[i],
                load: loads[j],
                delay: stage.delay(slews[i], loads[j]),
                transition: stage.transition(slews[i], loads[j]),
            })
            .collect()
    }

    fn anchors_of(stage: &Stage) -> Vec<Anchor> {
        anchors_at(stage, &LAYOUT)
    }

    fn integrated_crossing(stage: &Stage, slew: f64, load: f64, level: f64) -> f64 {
        let tau = stage.tau(slew);
        let conductance = |t: f64| (t / tau).powf(stage.alpha).min(1.0) / stage.r0;
        let target = level * (stage.cp + load);
        let dt = tau * 1e-5;
        let mut t = 0.0;
        let mut charge = 0.0;
        loop {
            let step = (conductance(t) + conductance(t + dt)) / 2.0 * dt;
            if charge + step >= target {
                return t + dt * (target - charge) / step;
            }
            charge += step;
            t += dt;
        }
    }

    #[test]
    fn crossing_during_turn_on_matches_integration() {
        let stage = known();
        let (slew, load) = (100e-12, 1e-15);
        let q = LEVEL_50 * stage.r0 * (stage.cp + load);
        assert!(q < stage.tau(slew) / (stage.alpha + 1.0));

        let closed = stage.crossing(slew, load, LEVEL_50);
        let numeric = integrated_crossing(&stage, slew, load, LEVEL_50);
        assert!(
            (closed - numeric).abs() < 1e-3 * numeric,
            "{closed:e} vs {numeric:e}"
        );
    }

    #[test]
    fn crossing_after_turn_on_matches_integration() {
        let stage = known();
        let (slew, load) = (100e-12, 50e-15);
        let q = LEVEL_80 * stage.r0 * (stage.cp + load);
        assert!(q > stage.tau(slew) / (stage.alpha + 1.0));

        let closed = stage.crossing(slew, load, LEVEL_80);
        let numeric = integrated_crossing(&stage, slew, load, LEVEL_80);
        assert!(
            (closed - numeric).abs() < 1e-3 * numeric,
            "{closed:e} vs {numeric:e}"
        );
    }

    #[test]
    fn crossing_is_continuous_at_the_knee() {
        let (tau, alpha) = (30e-12, 2.0);
        let knee = tau / (alpha + 1.0);
        let below = crossing_time(knee * (1.0 - 1e-9), tau, alpha);
        let above = crossing_time(knee * (1.0 + 1e-9), tau, alpha);
        assert!((below - tau).abs() < 1e-6 * tau);
        assert!((above - tau).abs() < 1e-6 * tau);
        assert_eq!(crossing_time(5e-12, 0.0, 2.0), 5e-12);
    }

    #[test]
    fn delay_and_transition_are_built_from_crossings() {
        let stage = known();
        let (slew, load) = (300e-12, 20e-15);
        let delay = stage.t_int(slew) + stage.crossing(slew, load, 2.0_f64.ln());
        let swing =
            stage.crossing(slew, load, 5.0_f64.ln()) - stage.crossing(slew, load, 1.25_f64.ln());
        let transition = stage.k_tr * (swing * swing + (stage.tau1 * slew).powi(2)).sqrt();
        assert!((stage.delay(slew, load) - delay).abs() < 1e-24);
        assert!((stage.transition(slew, load) - transition).abs() < 1e-24);
    }

    #[test]
    fn fit_recovers_a_known_stage() {
        let truth = known();
        let (slews, loads) = grid();
        let range = (slews[0], slews[6]);
        let fit = fit(&anchors_of(&truth), range, kit_levels(), Form::Linear).unwrap();
        assert!(fit.worst_ratio < 1e-3, "{fit:?}");

        // Held-out points and centres
        let mut points = Vec::new();
        for i in 0..7 {
            for j in 0..7 {
                if !LAYOUT.contains(&(i, j)) {
                    points.push((slews[i], loads[j]));
                }
            }
        }
        for i in 0..6 {
            for j in 0..6 {
                points.push((
                    (slews[i] + slews[i + 1]) / 2.0,
                    (loads[j] + loads[j + 1]) / 2.0,
                ));
            }
        }
        for (slew, load) in points {
            let delay = crate::prove::ratio(fit.stage.delay(slew, load), truth.delay(slew, load));
            let transition = crate::prove::ratio(
                fit.stage.transition(slew, load),
                truth.transition(slew, load),
            );
            assert!(delay <= 0.005, "delay at {slew:e}, {load:e}: {delay}");
            assert!(
                transition <= 0.005,
                "transition at {slew:e}, {load:e}: {transition}"
            );
        }

        assert!((fit.stage.r0 - truth.r0).abs() < 0.01 * truth.r0, "{fit:?}");
        assert!(
            (fit.stage.k_tr - truth.k_tr).abs() < 0.01 * truth.k_tr,
            "{fit:?}"
        );
    }

    #[test]
    fn fit_refuses_garbage() {
        let (slews, _) = grid();
        let range = (slews[0], slews[6]);

        let mut anchors = anchors_of(&known());
        anchors[4].delay = f64::NAN;
        let error = fit(&anchors, range, kit_levels(), Form::Linear)
            .unwrap_err()
            .to_string();
        assert!(error.contains("delay"), "{error}");

        let mut anchors = anchors_of(&known());
        anchors[2].transition = -10e-12;
        let error = fit(&anchors, range, kit_levels(), Form::Linear)
            .unwrap_err()
            .to_string();
        assert!(error.contains("transition"), "{error}");

        let mut anchors = anchors_of(&known());
        anchors[0].slew = 1e-6;
        assert!(fit(&anchors, range, kit_levels(), Form::Linear).is_err());

        assert!(fit(
            &anchors_of(&known())[..3],
            range,
            kit_levels(),
            Form::Linear
        )
        .is_err());
    }

    #[test]
    fn fit_names_a_quantity_that_does_not_grow_with_load() {
        let (slews, _) = grid();
        let range = (slews[0], slews[6]);

        let mut anchors = anchors_of(&known());
        for anchor in &mut anchors {
            anchor.transition = 30e-12;
        }
        let error = fit(&anchors, range, kit_levels(), Form::Linear)
            .unwrap_err()
            .to_string();
        assert!(error.contains("transition does not grow"), "{error}");

        let mut anchors = anchors_of(&known());
        for anchor in &mut anchors {
            anchor.delay = 200e-12 - 1e3 * anchor.load;
        }
        let error = fit(&anchors, range, kit_levels(), Form::Linear)
            .unwrap_err()
            .to_string();
        assert!(error.contains("delay does not grow"), "{error}");
    }

    #[test]
    fn slow_input_sets_a_transition_floor() {
        let mut stage = known();
        stage.tau1 = 0.02;
        let (slew, load) = (2e-9, 1e-15);
        let swing = stage.crossing(slew, load, LEVEL_80) - stage.crossing(slew, load, LEVEL_20);
        assert!(stage.transition(slew, load) > stage.k_tr * swing);
        assert!(stage.transition(slew, load) >= stage.k_tr * 0.02 * slew);

        let heavy = 1e-12;
        let swing = stage.crossing(slew, heavy, LEVEL_80) - stage.crossing(slew, heavy, LEVEL_20);
        assert!(
            (stage.transition(slew, heavy) - stage.k_tr * swing).abs() < 0.001 * stage.k_tr * swing
        );
    }

    #[test]
    fn root_floor_is_linear_then_a_square_root() {
        let stage = Stage {
            floor: Floor::Root {
                k_f: 0.2,
                s_k: 100e-12,
            },
            ..known()
        };
        assert_eq!(stage.form(), Form::Root);
        let short: f64 = 1e-18;
        assert!((stage.floor(short) / (0.2 * short) - 1.0).abs() < 1e-6);
        let long: f64 = 1e-6;
        let root = 0.2 * (long * 100e-12).sqrt();
        assert!((stage.floor(long) / root - 1.0).abs() < 1e-3);
        assert_eq!(stage.floor(0.0), 0.0);

        // tau1 no longer sets the floor
        let other = Stage { tau1: 0.5, ..stage };
        assert_eq!(other.floor(300e-12), stage.floor(300e-12));
        assert_eq!(known().floor(300e-12), known().tau1 * 300e-12);
    }

    #[test]
    fn fit_recovers_a_known_root_floor() {
        let truth = Stage {
            tau1: 0.005,
            floor: Floor::Root {
                k_f: 0.3,
                s_k: 120e-12,
            },
            ..known()
        };
        let (slews, loads) = grid();
        let mut anchors = anchors_of(&truth);
        anchors.extend(anchors_at(&truth, &ROOT_LAYOUT));
        let found = fit(&anchors, (slews[0], slews[6]), kit_levels(), Form::Root).unwrap();
        assert!(found.worst_ratio < 1e-3, "{found:?}");
        for i in 0..7 {
            let (slew, load) = (slews[i], loads[0]);
            let transition = crate::prove::ratio(
                found.stage.transition(slew, load),
                truth.transition(slew, load),
            );
            assert!(transition <= 0.005, "transition at {slew:e}: {transition}");
        }

        // the linear form cannot follow it
        let linear = fit(&anchors, (slews[0], slews[6]), kit_levels(), Form::Linear).unwrap();
        assert_eq!(linear.stage.floor, Floor::Linear);
        assert!(linear.worst_ratio > 10.0 * found.worst_ratio, "{linear:?}");
    }

    #[test]
    fn linear_form_leaves_the_root_parameters_alone() {
        let (slews, _) = grid();
        let found = fit(
            &anchors_of(&known()),
            (slews[0], slews[6]),
            kit_levels(),
            Form::Linear,
        )
        .unwrap();
        assert_eq!(found.stage.floor, Floor::Linear);
    }

    #[test]
    fn rule_just_under_at_and_over_two() {
        assert_eq!(form_of(1.999_999), Form::Linear);
        assert_eq!(form_of(2.0), Form::Linear);
        assert_eq!(form_of(2.000_001), Form::Root);
        assert_eq!(form_of(f64::NAN), Form::Linear);
    }

    #[test]
    fn slew_ratio_reads_its_two_anchors() {
        let (slews, loads) = grid();
        let anchors = anchors_of(&known());
        let ratio = slew_ratio(&anchors, (slews[0], slews[6]), loads[0]).unwrap();
        let wanted =
            known().transition(slews[6], loads[0]) / known().transition(slews[0], loads[0]);
        assert!((ratio - wanted).abs() < 1e-12 * wanted);

        let error = slew_ratio(&anchors, (slews[0], slews[5]), loads[0]).unwrap_err();
        assert!(error.to_string().contains("no anchor at slew"), "{error}");
        let mut zero = anchors.clone();
        zero[0].transition = 0.0;
        assert!(slew_ratio(&zero, (slews[0], slews[6]), loads[0]).is_err());
    }

    // LEVELS FROM THE HEADER
    fn levels_of(output: f64, lower: f64, upper: f64, rises: bool) -> Levels {
        Levels::new(&Thresholds::new(50.0, output, lower, upper).unwrap(), rises)
    }

    fn close(found: f64, wanted: f64) -> bool {
        (found - wanted).abs() <= 1e-15 * wanted
    }

    #[test]
    fn kit_levels_are_the_old_constants_to_the_bit() {
        for rises in [true, false] {
            let found = levels_of(50.0, 20.0, 80.0, rises);
            assert_eq!(found.delay.to_bits(), LEVEL_50.to_bits());
            assert_eq!(found.start.to_bits(), LEVEL_20.to_bits());
            assert_eq!(found.end.to_bits(), LEVEL_80.to_bits());
        }
    }

    #[test]
    fn symmetric_thresholds_give_the_same_levels_both_ways() {
        for rises in [true, false] {
            let found = levels_of(50.0, 30.0, 70.0, rises);
            assert!(close(found.start, (1.0f64 / 0.7).ln()), "{found:?}");
            assert!(close(found.end, (1.0f64 / 0.3).ln()), "{found:?}");
            let found = levels_of(50.0, 10.0, 90.0, rises);
            assert!(close(found.start, (1.0f64 / 0.9).ln()), "{found:?}");
            assert!(close(found.end, 10f64.ln()), "{found:?}");
        }
    }

    // A rising output passes 30% after 0.3 of its swing and 80% after 0.8; a
    // falling one passes 80% after 0.2 and 30% after 0.7.
    #[test]
    fn uneven_thresholds_differ_between_the_edges() {
        let rise = levels_of(40.0, 30.0, 80.0, true);
        assert!(close(rise.delay, (1.0f64 / 0.6).ln()), "{rise:?}");
        assert!(close(rise.start, (1.0f64 / 0.7).ln()), "{rise:?}");
        assert!(close(rise.end, 5f64.ln()), "{rise:?}");
        let fall = levels_of(40.0, 30.0, 80.0, false);
        assert!(close(fall.delay, (1.0f64 / 0.4).ln()), "{fall:?}");
        assert!(close(fall.start, 1.25f64.ln()), "{fall:?}");
        assert!(close(fall.end, (1.0f64 / 0.3).ln()), "{fall:?}");
    }

    // Once the load sets the edge, a 30/70 transition is the 20/80 one scaled
    // by the ratio of the level spans.
    #[test]
    fn stage_uses_its_own_levels() {
        let mut stage = known();
        let (slew, load) = (20e-12, 2e-12);
        let kit = stage.transition(slew, load);
        stage.levels = levels_of(50.0, 30.0, 70.0, true);
        let narrow = stage.transition(slew, load);
        let ratio = (7.0f64 / 3.0).ln() / 4f64.ln();
        assert!(
            (narrow / kit - ratio).abs() < 1e-3,
            "{narrow:e} against {kit:e}"
        );

        stage.levels = levels_of(40.0, 30.0, 70.0, true);
        let at_half = stage.t_int(slew) + stage.crossing(slew, load, LEVEL_50);
        assert!(stage.delay(slew, load) < at_half);
    }

    #[test]
    fn fit_carries_the_levels_it_was_given() {
        let levels = levels_of(50.0, 30.0, 70.0, false);
        let truth = Stage { levels, ..known() };
        let (slews, _) = grid();
        let found = fit(
            &anchors_of(&truth),
            (slews[0], slews[6]),
            levels,
            Form::Linear,
        )
        .unwrap();
        assert_eq!(found.stage.levels, levels);
        assert!(found.worst_ratio < 1e-3, "{found:?}");
        assert!(
            (found.stage.r0 - truth.r0).abs() < 0.01 * truth.r0,
            "{found:?}"
        );
    }
}
