use anyhow::{anyhow, bail, Context, Result};
use plotters::prelude::*;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use crate::deck::Thresholds;
use crate::histogram::register_font;
use crate::wire::ladder::{crossings, Net, Step};

// MODELS

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Model {
    Lumped,    // all of Cw at the driver node
    Pi(usize), // pi sections
}

// simplest first
pub const CANDIDATES: [Model; 9] = [
    Model::Lumped,
    Model::Pi(1),
    Model::Pi(2),
    Model::Pi(3),
    Model::Pi(4),
    Model::Pi(6),
    Model::Pi(8),
    Model::Pi(12),
    Model::Pi(16),
];

pub const EXACT_SECTIONS: usize = 1000;
pub const TOLERANCE: f64 = 0.01;

impl Model {
    pub fn sections(&self) -> usize {
        match self {
            Model::Lumped => 0,
            Model::Pi(sections) => *sections,
        }
    }

    pub fn parse(name: &str) -> Option<Model> {
        CANDIDATES
            .into_iter()
            .find(|model| model.to_string() == name)
    }
}

impl fmt::Display for Model {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Model::Lumped => write!(f, "lumped"),
            Model::Pi(sections) => write!(f, "pi{sections}"),
        }
    }
}

const NO_MODEL: &str = "none";

fn cell_name(cell: Option<Model>) -> String {
    cell.map_or_else(|| NO_MODEL.to_string(), |model| model.to_string())
}

// SHARES

// Percent of the swing, as in the library header.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Shares {
    pub delay_pct: f64,
    pub lower_pct: f64,
    pub upper_pct: f64,
}

impl Shares {
    pub const KIT: Shares = Shares {
        delay_pct: 50.0,
        lower_pct: 20.0,
        upper_pct: 80.0,
    };

    pub fn new(delay_pct: f64, lower_pct: f64, upper_pct: f64) -> Result<Shares> {
        for (name, value) in [
            ("delay", delay_pct),
            ("lower slew", lower_pct),
            ("upper slew", upper_pct),
        ] {
            if !(value > 0.0 && value < 100.0) {
                bail!("{name} threshold {value} lies outside 0 to 100 percent");
            }
        }
        if !(lower_pct < upper_pct) {
            bail!("lower slew threshold {lower_pct} is not below the upper {upper_pct}");
        }
        Ok(Shares {
            delay_pct,
            lower_pct,
            upper_pct,
        })
    }

    pub fn of(thresholds: &Thresholds) -> Result<Shares> {
        Shares::new(
            thresholds.output_pct,
            thresholds.lower_pct,
            thresholds.upper_pct,
        )
    }

    pub fn parse(text: &str) -> Result<Shares> {
        let fields: Vec<&str> = text.split(',').map(str::trim).collect();
        let [delay, lower, upper] = fields.as_slice() else {
            bail!("thresholds '{text}' are not three percents, delay,lower,upper");
        };
        let number = |field: &str| {
            field
                .parse::<f64>()
                .map_err(|_| anyhow!("threshold '{field}' of '{text}' is not a number"))
        };
        Shares::new(number(delay)?, number(lower)?, number(upper)?)
    }

    // A falling far end passes the upper threshold first, after a share 1 - upper.
    fn edges(&self) -> [Edge; 2] {
        let share = |percent: f64| percent / 100.0;
        let mirror = |percent: f64| (100.0 - percent) / 100.0;
        [
            Edge {
                delay: share(self.delay_pct),
                start: share(self.lower_pct),
                end: share(self.upper_pct),
            },
            Edge {
                delay: mirror(self.delay_pct),
                start: mirror(self.upper_pct),
                end: mirror(self.lower_pct),
            },
        ]
    }

    fn all(&self) -> Vec<f64> {
        let mut all: Vec<f64> = Vec::new();
        for edge in self.edges() {
            for share in [edge.delay, edge.start, edge.end] {
                if !all.contains(&share) {
                    all.push(share);
                }
            }
        }
        all
    }
}

impl fmt::Display for Shares {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{},{},{}",
            self.delay_pct, self.lower_pct, self.upper_pct
        )
    }
}

#[derive(Clone, Copy, Debug)]
struct Edge {
    delay: f64,
    start: f64,
    end: f64,
}

// ERRORS AT ONE POINT

// Far-end crossings of an ideal R0 step into a line of Rw = Cw = 1.
fn far_end(rt: f64, ct: f64, sections: usize, shares: &[f64]) -> Result<Vec<f64>> {
    let net = if sections == 0 {
        Net::lumped(0.0, 1.0, ct)
    } else {
        Net::line(0.0, 1.0, 1.0, sections, ct)
    };
    Ok(crossings(&Step::new(rt)?, &net, shares)?.far)
}

fn relative(model: f64, exact: f64) -> f64 {
    (model - exact).abs() / exact
}

// Worst relative error of each candidate's far-end delay and transition against
// the exact line, over both edges, in the order of CANDIDATES.
pub fn errors(rt: f64, ct: f64, shares: &Shares) -> Result<Vec<f64>> {
    if !(rt.is_finite() && rt > 0.0 && ct.is_finite() && ct >= 0.0) {
        bail!("RT {rt} and CT {ct} are not a point of the plane");
    }
    let all = shares.all();
    let at = |times: &[f64], share: f64| times[all.iter().position(|&s| s == share).unwrap()];
    let exact = far_end(rt, ct, EXACT_SECTIONS, &all)?;
    let mut found = Vec::with_capacity(CANDIDATES.len());
    for model in CANDIDATES {
        let times = far_end(rt, ct, model.sections(), &all)?;
        let mut worst: f64 = 0.0;
        for edge in shares.edges() {
            let delay = relative(at(&times, edge.delay), at(&exact, edge.delay));
            let transition = relative(
                at(&times, edge.end) - at(&times, edge.start),
                at(&exact, edge.end) - at(&exact, edge.start),
            );
            worst = worst.max(delay).max(transition);
        }
        if worst.is_nan() {
            bail!("RT {rt}, CT {ct}: {model} has no error figure");
        }
        found.push(worst);
    }
    Ok(found)
}

// Simplest candidate within the tolerance at every one of the corners.
pub fn simplest(corners: &[&[f64]]) -> Option<Model> {
    CANDIDATES.iter().enumerate().find_map(|(k, &model)| {
        corners
            .iter()
            .all(|errors| errors[k] <= TOLERANCE)
            .then_some(model)
    })
}

// GRID

pub const RT_DECADES: (i32, i32) = (-2, 4);
pub const CT_DECADES: (i32, i32) = (-4, 3);
pub const PER_DECADE: i32 = 4;

// Four significant digits, so the values in the file are the values computed.
pub fn grid(decades: (i32, i32)) -> Vec<f64> {
    (decades.0 * PER_DECADE..=decades.1 * PER_DECADE)
        .map(|k| {
            let value = 10f64.powf(k as f64 / PER_DECADE as f64);
            format!("{value:.3e}").parse().unwrap()
        })
        .collect()
}

// geometric middles of neighbouring grid values
pub fn centres(grid: &[f64]) -> Vec<f64> {
    grid.windows(2)
        .map(|pair| (pair[0] * pair[1]).sqrt())
        .collect()
}

// SURVEY

// Errors at every grid point, [rt][ct][candidate].
#[derive(Clone, Debug)]
pub struct Survey {
    pub rt: Vec<f64>,
    pub ct: Vec<f64>,
    pub errors: Vec<Vec<Vec<f64>>>,
}

impl Survey {
    pub fn compute(
        rt: &[f64],
        ct: &[f64],
        shares: &Shares,
        threads: usize,
        progress: &(dyn Fn(usize, usize) + Sync),
    ) -> Result<Survey> {
        if threads == 0 {
            bail!("no thread to compute the survey");
        }
        if rt.is_empty() || ct.is_empty() {
            bail!("a survey needs RT and CT values");
        }
        let total = rt.len() * ct.len();
        let next = AtomicUsize::new(0);
        let done = AtomicUsize::new(0);
        let failed = AtomicBool::new(false);
        let found: Mutex<Vec<Option<Result<Vec<f64>>>>> =
            Mutex::new((0..total).map(|_| None).collect());

        std::thread::scope(|scope| {
            for _ in 0..threads.min(total) {
                scope.spawn(|| loop {
                    let index = next.fetch_add(1, Ordering::Relaxed);
                    if index >= total || failed.load(Ordering::Relaxed) {
                        break;
                    }
                    let result = errors(rt[index / ct.len()], ct[index % ct.len()], shares);
                    if result.is_err() {
                        failed.store(true, Ordering::Relaxed);
                    }
                    found.lock().unwrap()[index] = Some(result);
                    progress(done.fetch_add(1, Ordering::Relaxed) + 1, total);
                });
            }
        });

        let mut errors = vec![Vec::with_capacity(ct.len()); rt.len()];
        for (index, result) in found.into_inner().unwrap().into_iter().enumerate() {
            let (i, j) = (index / ct.len(), index % ct.len());
            match result {
                Some(result) => errors[i].push(
                    result.with_context(|| format!("survey point RT {}, CT {}", rt[i], ct[j]))?,
                ),
                None => bail!(
                    "survey point RT {}, CT {} left out after an earlier failure",
                    rt[i],
                    ct[j]
                ),
            }
        }
        Ok(Survey {
            rt: rt.to_vec(),
            ct: ct.to_vec(),
            errors,
        })
    }

    pub fn cells(&self) -> Vec<Vec<Option<Model>>> {
        (0..self.rt.len() - 1)
            .map(|i| {
                (0..self.ct.len() - 1)
                    .map(|j| {
                        simplest(&[
                            &self.errors[i][j],
                            &self.errors[i][j + 1],
                            &self.errors[i + 1][j],
                            &self.errors[i + 1][j + 1],
                        ])
                    })
                    .collect()
            })
            .collect()
    }

    // The lookup hands every RT above the table to its top row, which holds only
    // while no model's error grows towards the top. Errors under a hundredth of
    // the tolerance are at the integration's own accuracy and pass as they are.
    pub fn check_top(&self) -> Result<()> {
        let last = self.rt.len() - 1;
        for (j, ct) in self.ct.iter().enumerate() {
            for (k, model) in CANDIDATES.iter().enumerate() {
                let (below, top) = (self.errors[last - 1][j][k], self.errors[last][j][k]);
                if top > below && top > TOLERANCE / 100.0 {
                    bail!(
                        "{model} at CT {ct}: error grows from {below:e} at RT {} to {top:e} at RT {}, so the top row cannot stand for larger RT",
                        self.rt[last - 1],
                        self.rt[last]
                    );
                }
            }
        }
        Ok(())
    }
}

// LOOKUP

#[derive(Clone, Debug, PartialEq)]
pub enum Refusal {
    NotAPoint { rt: f64, ct: f64 },
    BelowTable { rt: f64, lowest: f64 },
    OutsideCt { ct: f64, lowest: f64, highest: f64 },
    NoModel { rt: (f64, f64), ct: (f64, f64) },
}

impl fmt::Display for Refusal {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Refusal::NotAPoint { rt, ct } => {
                write!(f, "RT {rt} and CT {ct} are not finite and above zero")
            }
            Refusal::BelowTable { rt, lowest } => write!(
                f,
                "RT {rt} lies below the ladder rule's lowest RT {lowest}, where no model was checked"
            ),
            Refusal::OutsideCt {
                ct,
                lowest,
                highest,
            } => write!(
                f,
                "CT {ct} lies outside the ladder rule's CT range {lowest} to {highest}"
            ),
            Refusal::NoModel { rt, ct } => write!(
                f,
                "no ladder model holds {}% between RT {} and {}, CT {} and {}",
                TOLERANCE * 100.0,
                rt.0,
                rt.1,
                ct.0,
                ct.1
            ),
        }
    }
}

impl std::error::Error for Refusal {}

#[derive(Clone, Debug, PartialEq)]
pub struct Rule {
    pub shares: Shares,
    pub rt: Vec<f64>,
    pub ct: Vec<f64>,
    pub cells: Vec<Vec<Option<Model>>>, // [rt band][ct band]
}

// bands whose closed range holds the value
fn bands(grid: &[f64], value: f64) -> Vec<usize> {
    (0..grid.len() - 1)
        .filter(|&k| grid[k] <= value && value <= grid[k + 1])
        .collect()
}

// none is the strictest
fn strictness(cell: Option<Model>) -> (bool, Option<Model>) {
    (cell.is_none(), cell)
}

impl Rule {
    pub fn choose(&self, rt: f64, ct: f64) -> Result<Model> {
        if !(rt.is_finite() && rt > 0.0 && ct.is_finite() && ct > 0.0) {
            return Err(Refusal::NotAPoint { rt, ct }.into());
        }
        let (rt_low, rt_high) = (self.rt[0], self.rt[self.rt.len() - 1]);
        let (ct_low, ct_high) = (self.ct[0], self.ct[self.ct.len() - 1]);
        if rt < rt_low {
            return Err(Refusal::BelowTable { rt, lowest: rt_low }.into());
        }
        if ct < ct_low || ct > ct_high {
            return Err(Refusal::OutsideCt {
                ct,
                lowest: ct_low,
                highest: ct_high,
            }
            .into());
        }

        let rows = bands(&self.rt, rt.min(rt_high));
        let columns = bands(&self.ct, ct);
        let mut strictest: Option<(usize, usize)> = None;
        for &i in &rows {
            for &j in &columns {
                let stricter = match strictest {
                    None => true,
                    Some((a, b)) => strictness(self.cells[i][j]) > strictness(self.cells[a][b]),
                };
                if stricter {
                    strictest = Some((i, j));
                }
            }
        }
        let (i, j) = strictest.ok_or_else(|| anyhow!("RT {rt}, CT {ct} falls in no cell"))?;
        self.cells[i][j].ok_or_else(|| {
            Refusal::NoModel {
                rt: (self.rt[i], self.rt[i + 1]),
                ct: (self.ct[j], self.ct[j + 1]),
            }
            .into()
        })
    }
}

// FILE

const GENERATOR: &str = "# generated by busarc wires rule";

pub fn criterion() -> String {
    format!(
        "simplest model whose far-end delay and transition lie within {}% of a {EXACT_SECTIONS}-section line for an ideal R0 step at the four corners of its cell, rows by lower RT and columns by CT band, written by this generator alone",
        TOLERANCE * 100.0
    )
}

pub fn first_line(shares: &Shares, lines: usize) -> String {
    format!(
        "{GENERATOR} --thresholds {shares}; {lines} lines; {}",
        criterion()
    )
}

fn numbers(line: &str, label: &str) -> Result<Vec<f64>> {
    let mut fields = line.split(',');
    if fields.next() != Some(label) {
        bail!("'{line}' does not start with {label}");
    }
    let mut values = Vec::new();
    for field in fields {
        let value: f64 = field
            .parse()
            .map_err(|_| anyhow!("{label} value '{field}' is not a number"))?;
        if !(value.is_finite() && value > 0.0) {
            bail!("{label} value {field} is not finite and above zero");
        }
        if let Some(&before) = values.last() {
            if value <= before {
                bail!("{label} values {before} and {value} do not increase");
            }
        }
        values.push(value);
    }
    if values.len() < 2 {
        bail!("{label} holds {} values, not two or more", values.len());
    }
    Ok(values)
}

impl Rule {
    pub fn from_survey(survey: &Survey, shares: &Shares) -> Rule {
        Rule {
            shares: *shares,
            rt: survey.rt.clone(),
            ct: survey.ct.clone(),
            cells: survey.cells(),
        }
    }

    // Cells are set by their corners alone, so each named model is held to its
    // cell's centre as well. Returns the worst error found there.
    pub fn check_centres(&self, centres: &Survey) -> Result<f64> {
        let mut worst: f64 = 0.0;
        for (i, row) in self.cells.iter().enumerate() {
            for (j, &cell) in row.iter().enumerate() {
                let Some(model) = cell else {
                    continue;
                };
                let k = CANDIDATES.iter().position(|&m| m == model).unwrap();
                let error = centres.errors[i][j][k];
                if !(error <= TOLERANCE) {
                    bail!(
                        "the cell of RT {} to {}, CT {} to {} names {model}, which misses {}% at its centre with {error:e}",
                        self.rt[i],
                        self.rt[i + 1],
                        self.ct[j],
                        self.ct[j + 1],
                        TOLERANCE * 100.0
                    );
                }
                worst = worst.max(error);
            }
        }
        Ok(worst)
    }

    pub fn to_text(&self) -> String {
        let join = |values: &[f64]| {
            values
                .iter()
                .map(|value| value.to_string())
                .collect::<Vec<_>>()
                .join(",")
        };
        let mut lines = vec![
            format!("thresholds,{}", self.shares),
            format!("ct,{}", join(&self.ct)),
            format!("rt,{}", join(&self.rt)),
        ];
        for (i, row) in self.cells.iter().enumerate() {
            let names: Vec<String> = row.iter().map(|&cell| cell_name(cell)).collect();
            lines.push(format!("{},{}", self.rt[i], names.join(",")));
        }
        let mut text = first_line(&self.shares, lines.len() + 1);
        for line in lines {
            text.push('\n');
            text.push_str(&line);
        }
        text.push('\n');
        text
    }

    // Errors name the line. The caller passes the thresholds of its library.
    pub fn parse(text: &str, shares: &Shares) -> Result<Rule> {
        let lines: Vec<&str> = text.lines().collect();
        let at = |number: usize| lines.get(number - 1).copied();

        // first line
        let first = at(1).ok_or_else(|| anyhow!("line 1: missing, the file is empty"))?;
        let Some(rest) = first.strip_prefix(GENERATOR) else {
            bail!("line 1: '{first}' is not the generator's first line '{GENERATOR} ...'");
        };
        let parts: Vec<&str> = rest.split("; ").collect();
        let [arguments, count, _] = parts.as_slice() else {
            bail!("line 1: '{first}' does not hold arguments, line count and criterion");
        };
        let count: usize = count
            .strip_suffix(" lines")
            .and_then(|count| count.parse().ok())
            .ok_or_else(|| anyhow!("line 1: '{count}' is not a line count"))?;
        if count != lines.len() {
            bail!(
                "line 1: the file says {count} lines and holds {}",
                lines.len()
            );
        }

        // thresholds
        let written = at(2)
            .and_then(|line| line.strip_prefix("thresholds,"))
            .ok_or_else(|| anyhow!("line 2: not a thresholds line"))?;
        let written = Shares::parse(written).context("line 2")?;
        if written != *shares {
            bail!("line 2: thresholds {written} differ from the library's {shares}");
        }
        if arguments.trim() != format!("--thresholds {written}") {
            bail!("line 1: arguments '{arguments}' differ from the thresholds of line 2");
        }
        if first != first_line(&written, count) {
            bail!("line 1: '{first}' is not '{}'", first_line(&written, count));
        }

        // grid
        let ct = numbers(at(3).unwrap_or(""), "ct").context("line 3")?;
        let rt = numbers(at(4).unwrap_or(""), "rt").context("line 4")?;

        // rows
        let mut cells: Vec<Option<Vec<Option<Model>>>> = vec![None; rt.len() - 1];
        let mut first_at = vec![0; rt.len() - 1];
        for (offset, line) in lines.iter().enumerate().skip(4) {
            let number = offset + 1;
            let mut fields = line.split(',');
            let label = fields.next().unwrap_or("");
            let value: f64 = label
                .parse()
                .map_err(|_| anyhow!("line {number}: row label '{label}' is not a number"))?;
            let Some(i) = rt[..rt.len() - 1].iter().position(|&edge| edge == value) else {
                bail!("line {number}: row label {value} is not a lower RT edge of line 4");
            };
            if cells[i].is_some() {
                bail!(
                    "line {number}: the row of RT {value} stands twice, first at line {}",
                    first_at[i]
                );
            }
            let expected = cells.iter().position(Option::is_none).unwrap_or(i);
            if i != expected {
                bail!(
                    "line {number}: the row of RT {value} comes where RT {} belongs",
                    rt[expected]
                );
            }
            let mut row = Vec::with_capacity(ct.len() - 1);
            for name in fields {
                let cell = if name == NO_MODEL {
                    None
                } else {
                    Some(Model::parse(name).ok_or_else(|| {
                        let known: Vec<String> =
                            CANDIDATES.iter().map(|model| model.to_string()).collect();
                        anyhow!(
                            "line {number}: unknown model '{name}' (the models are {} and {NO_MODEL})",
                            known.join(", ")
                        )
                    })?)
                };
                row.push(cell);
            }
            if row.len() != ct.len() - 1 {
                bail!(
                    "line {number}: {} cells, not the {} CT bands of line 3",
                    row.len(),
                    ct.len() - 1
                );
            }
            cells[i] = Some(row);
            first_at[i] = number;
        }
        let cells = cells
            .into_iter()
            .enumerate()
            .map(|(i, row)| {
                row.ok_or_else(|| {
                    anyhow!(
                        "line {}: the row of RT {} is missing",
                        lines.len() + 1,
                        rt[i]
                    )
                })
            })
            .collect::<Result<_>>()?;

        Ok(Rule {
            shares: written,
            rt,
            ct,
            cells,
        })
    }

    pub fn read(path: &Path, shares: &Shares) -> Result<Rule> {
        let text = fs::read_to_string(path)
            .with_context(|| format!("reading the ladder rule {}", path.display()))?;
        Rule::parse(&text, shares).with_context(|| format!("ladder rule {}", path.display()))
    }
}

// PLANE PICTURE

fn colour(cell: Option<Model>) -> RGBColor {
    match cell {
        None => RGBColor(215, 48, 39),
        Some(Model::Lumped) => RGBColor(235, 235, 235),
        Some(Model::Pi(1)) => RGBColor(253, 231, 37),
        Some(Model::Pi(2)) => RGBColor(181, 222, 43),
        Some(Model::Pi(3)) => RGBColor(110, 206, 88),
        Some(Model::Pi(4)) => RGBColor(53, 183, 121),
        Some(Model::Pi(6)) => RGBColor(31, 158, 137),
        Some(Model::Pi(8)) => RGBColor(38, 130, 142),
        Some(Model::Pi(12)) => RGBColor(49, 104, 142),
        Some(Model::Pi(_)) => RGBColor(62, 73, 137),
    }
}

fn plot_error<E: fmt::Display>(error: E) -> anyhow::Error {
    anyhow!("drawing: {error}")
}

pub fn draw(rule: &Rule, path: &Path) -> Result<()> {
    draw_with(rule, &[], path)
}

// The plane with points marked, such as the arc edges of the checked lines. A
// point above the top RT is drawn at the top.
pub fn draw_with(rule: &Rule, points: &[(f64, f64)], path: &Path) -> Result<()> {
    let root = BitMapBackend::new(path, (1500, 1000)).into_drawing_area();
    root.fill(&WHITE).map_err(plot_error)?;
    let (plane, side) = root.split_horizontally(1260);
    let title = format!(
        "Simplest ladder within {}% of a {EXACT_SECTIONS}-section line (thresholds {})",
        TOLERANCE * 100.0,
        rule.shares
    );
    let last = |grid: &[f64]| grid[grid.len() - 1];
    let mut chart = ChartBuilder::on(&plane)
        .caption(title, ("sans-serif", 26))
        .margin(20)
        .x_label_area_size(70)
        .y_label_area_size(100)
        .build_cartesian_2d(
            (rule.rt[0]..last(&rule.rt)).log_scale(),
            (rule.ct[0]..last(&rule.ct)).log_scale(),
        )
        .map_err(plot_error)?;
    chart
        .configure_mesh()
        .disable_mesh()
        .x_desc("RT = R0 / Rw")
        .y_desc("CT = Cl / Cw")
        .x_label_formatter(&|value| format!("{value:e}"))
        .y_label_formatter(&|value| format!("{value:e}"))
        .label_style(("sans-serif", 18))
        .axis_desc_style(("sans-serif", 22))
        .draw()
        .map_err(plot_error)?;

    // cells
    let mut shown: Vec<Option<Model>> = Vec::new();
    for (i, row) in rule.cells.iter().enumerate() {
        for (j, &cell) in row.iter().enumerate() {
            if !shown.contains(&cell) {
                shown.push(cell);
            }
            chart
                .draw_series([Rectangle::new(
                    [(rule.rt[i], rule.ct[j]), (rule.rt[i + 1], rule.ct[j + 1])],
                    colour(cell).filled(),
                )])
                .map_err(plot_error)?;
        }
    }
    shown.sort_by_key(|&cell| strictness(cell));

    // marked points
    let top = last(&rule.rt);
    chart
        .draw_series(
            points
                .iter()
                .map(|&(rt, ct)| Cross::new((rt.min(top), ct), 7, BLACK.stroke_width(2))),
        )
        .map_err(plot_error)?;

    // legend
    let text = ("sans-serif", 22).into_text_style(&side);
    side.draw_text("model", &text, (20, 90))
        .map_err(plot_error)?;
    for (k, &cell) in shown.iter().enumerate() {
        let y = 130 + 40 * k as i32;
        side.draw(&Rectangle::new(
            [(20, y), (56, y + 28)],
            colour(cell).filled(),
        ))
        .map_err(plot_error)?;
        side.draw(&Rectangle::new([(20, y), (56, y + 28)], BLACK))
            .map_err(plot_error)?;
        side.draw_text(&cell_name(cell), &text, (70, y + 3))
            .map_err(plot_error)?;
    }

    root.present()
        .map_err(plot_error)
        .with_context(|| format!("writing {}", path.display()))
}

// STEP

pub struct Options {
    pub out: PathBuf,
    pub png: PathBuf,
    pub shares: Shares,
    pub threads: usize,
    pub font: PathBuf,
}

pub struct Outcome {
    pub rule: Rule,
    pub points: usize,
    pub worst_centre: f64,
    pub seconds: f64,
}

fn make_folder(path: &Path) -> Result<()> {
    if let Some(folder) = path
        .parent()
        .filter(|folder| !folder.as_os_str().is_empty())
    {
        fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    }
    Ok(())
}

// font first, so a missing one fails before the survey
pub fn run(options: &Options) -> Result<Outcome> {
    register_font(&options.font)?;
    let started = Instant::now();
    let rt = grid(RT_DECADES);
    let ct = grid(CT_DECADES);
    let (rt_middle, ct_middle) = (centres(&rt), centres(&ct));
    let corners = rt.len() * ct.len();
    let total = corners + rt_middle.len() * ct_middle.len();
    let stride = total.div_ceil(20);
    let progress = |done: usize| {
        if done % stride == 0 || done == total {
            eprintln!("wires rule: {done} of {total} points");
        }
    };

    // corners, then centres
    let survey = Survey::compute(&rt, &ct, &options.shares, options.threads, &|done, _| {
        progress(done)
    })?;
    survey.check_top()?;
    let rule = Rule::from_survey(&survey, &options.shares);
    let middles = Survey::compute(
        &rt_middle,
        &ct_middle,
        &options.shares,
        options.threads,
        &|done, _| progress(corners + done),
    )?;
    let worst_centre = rule.check_centres(&middles)?;

    // read back before writing
    let text = rule.to_text();
    if Rule::parse(&text, &options.shares)? != rule {
        bail!("the ladder rule does not read back as written");
    }
    make_folder(&options.out)?;
    fs::write(&options.out, text).with_context(|| format!("writing {}", options.out.display()))?;
    make_folder(&options.png)?;
    draw(&rule, &options.png)?;
    Ok(Outcome {
        rule,
        points: total,
        worst_centre,
        seconds: started.elapsed().as_secs_f64(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::histogram::FONT;

    const NEAR: f64 = 1e-9; // relative step off a grid line

    fn committed_path() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("wires/rule.csv")
    }

    fn committed_text() -> String {
        fs::read_to_string(committed_path()).unwrap()
    }

    fn committed() -> Rule {
        Rule::read(&committed_path(), &Shares::KIT).unwrap()
    }

    fn middle(grid: &[f64], k: usize) -> f64 {
        (grid[k] * grid[k + 1]).sqrt()
    }

    fn refusal(rule: &Rule, rt: f64, ct: f64) -> Refusal {
        rule.choose(rt, ct)
            .unwrap_err()
            .downcast::<Refusal>()
            .unwrap_or_else(|error| panic!("RT {rt}, CT {ct}: {error}"))
    }

    fn index(model: Model) -> usize {
        CANDIDATES.iter().position(|&m| m == model).unwrap()
    }

    // COMMITTED TABLE

    #[test]
    fn committed_file_is_what_the_writer_writes() {
        let rule = committed();
        assert_eq!(rule.to_text(), committed_text());
        assert_eq!(rule.rt, grid(RT_DECADES));
        assert_eq!(rule.ct, grid(CT_DECADES));
        assert_eq!(rule.shares, Shares::KIT);
    }

    #[test]
    fn every_boundary_picks_each_side() {
        let rule = committed();
        let mut boundaries = 0;
        for i in 0..rule.cells.len() {
            for j in 0..rule.cells[i].len() {
                let here = rule.cells[i][j];

                // across RT
                if i + 1 < rule.cells.len() && rule.cells[i + 1][j] != here {
                    let (edge, ct) = (rule.rt[i + 1], middle(&rule.ct, j));
                    let above = rule.cells[i + 1][j];
                    assert_eq!(rule.choose(edge * (1.0 - NEAR), ct).ok(), here);
                    assert_eq!(rule.choose(edge * (1.0 + NEAR), ct).ok(), above);
                    assert_eq!(rule.choose(edge, ct).ok(), here.max(above));
                    boundaries += 1;
                }

                // across CT
                if j + 1 < rule.cells[i].len() && rule.cells[i][j + 1] != here {
                    let (rt, edge) = (middle(&rule.rt, i), rule.ct[j + 1]);
                    let beyond = rule.cells[i][j + 1];
                    assert_eq!(rule.choose(rt, edge * (1.0 - NEAR)).ok(), here);
                    assert_eq!(rule.choose(rt, edge * (1.0 + NEAR)).ok(), beyond);
                    assert_eq!(rule.choose(rt, edge).ok(), here.max(beyond));
                    boundaries += 1;
                }
            }
        }
        assert!(boundaries >= 10, "{boundaries} boundaries");
    }

    #[test]
    fn outer_edges_just_inside_and_just_past() {
        let rule = committed();
        let (rows, columns) = (rule.cells.len(), rule.cells[0].len());
        let (rt_low, rt_high) = (rule.rt[0], rule.rt[rows]);
        let (ct_low, ct_high) = (rule.ct[0], rule.ct[columns]);

        for j in 0..columns {
            let ct = middle(&rule.ct, j);
            assert_eq!(
                rule.choose(rt_low * (1.0 + NEAR), ct).ok(),
                rule.cells[0][j]
            );
            assert_eq!(rule.choose(rt_low, ct).ok(), rule.cells[0][j]);
            assert!(matches!(
                refusal(&rule, rt_low * (1.0 - NEAR), ct),
                Refusal::BelowTable { .. }
            ));
            for rt in [
                rt_high * (1.0 - NEAR),
                rt_high,
                rt_high * (1.0 + NEAR),
                1e12,
            ] {
                assert_eq!(rule.choose(rt, ct).ok(), rule.cells[rows - 1][j], "{rt}");
            }
        }
        for i in 0..rows {
            let rt = middle(&rule.rt, i);
            assert_eq!(
                rule.choose(rt, ct_low * (1.0 + NEAR)).ok(),
                rule.cells[i][0]
            );
            assert_eq!(rule.choose(rt, ct_low).ok(), rule.cells[i][0]);
            assert_eq!(
                rule.choose(rt, ct_high * (1.0 - NEAR)).ok(),
                rule.cells[i][columns - 1]
            );
            assert_eq!(rule.choose(rt, ct_high).ok(), rule.cells[i][columns - 1]);
            for ct in [ct_low * (1.0 - NEAR), ct_high * (1.0 + NEAR)] {
                assert!(matches!(refusal(&rule, rt, ct), Refusal::OutsideCt { .. }));
            }
        }

        for (rt, ct) in [
            (0.0, 1.0),
            (-1.0, 1.0),
            (f64::NAN, 1.0),
            (1.0, 0.0),
            (1.0, f64::INFINITY),
            (f64::INFINITY, 1.0),
        ] {
            assert!(matches!(refusal(&rule, rt, ct), Refusal::NotAPoint { .. }));
        }
    }

    // A cell is recomputed with the exact line: its model holds at all four corners
    // and the next simpler one misses at one of them at least.
    #[test]
    fn spot_cells_hold_their_model_and_no_simpler_one() {
        let rule = committed();
        let mut picked: Vec<(usize, usize, Model)> = Vec::new();
        for model in CANDIDATES {
            let cells: Vec<(usize, usize)> = (0..rule.cells.len())
                .flat_map(|i| (0..rule.cells[i].len()).map(move |j| (i, j)))
                .filter(|&(i, j)| rule.cells[i][j] == Some(model))
                .collect();
            if let Some(&(i, j)) = cells.get(cells.len() / 2) {
                picked.push((i, j, model));
            }
        }
        let simpler: Vec<_> = picked.iter().filter(|p| p.2 != Model::Lumped).collect();
        assert!(simpler.len() >= 4, "{picked:?}");

        let survey = |i: usize, j: usize| {
            Survey::compute(
                &rule.rt[i..i + 2],
                &rule.ct[j..j + 2],
                &Shares::KIT,
                2,
                &|_, _| {},
            )
            .unwrap()
        };
        for &(i, j, model) in &picked {
            let corners = survey(i, j);
            let errors: Vec<&[f64]> = corners
                .errors
                .iter()
                .flatten()
                .map(|e| e.as_slice())
                .collect();
            let k = index(model);
            for e in &errors {
                assert!(e[k] <= TOLERANCE, "{model} at cell {i},{j}: {e:?}");
            }
            if k > 0 {
                assert!(
                    errors.iter().any(|e| e[k - 1] > TOLERANCE),
                    "{} holds at cell {i},{j}: {errors:?}",
                    CANDIDATES[k - 1]
                );
            }
        }
    }

    // Above the table every model's error keeps falling, so the top row stands for it.
    #[test]
    fn errors_fall_above_the_top_row() {
        let rule = committed();
        let top = rule.rt[rule.rt.len() - 1];
        let ct = [rule.ct[0], 1.0, rule.ct[rule.ct.len() - 1]];
        let survey = Survey::compute(
            &[top, 10.0 * top, 100.0 * top],
            &ct,
            &Shares::KIT,
            2,
            &|_, _| {},
        )
        .unwrap();
        for j in 0..ct.len() {
            for (k, model) in CANDIDATES.iter().enumerate() {
                let errors: Vec<f64> = survey.errors.iter().map(|row| row[j][k]).collect();
                assert!(errors[0] <= TOLERANCE / 10.0, "{model}: {errors:?}");
                assert!(
                    errors
                        .windows(2)
                        .all(|w| w[1] < w[0] || w[1] < TOLERANCE / 100.0),
                    "{model} at CT {}: {errors:?}",
                    ct[j]
                );
            }
            assert!(survey.errors[2][j][0] < survey.errors[1][j][0]);
            assert!(survey.errors[1][j][0] < survey.errors[0][j][0]);
        }
        survey.check_top().unwrap();
    }

    // SYNTHETIC TABLES

    fn small(cells: Vec<Vec<Option<Model>>>) -> Rule {
        Rule {
            shares: Shares::KIT,
            rt: vec![1.0, 10.0, 100.0],
            ct: vec![0.1, 1.0, 10.0],
            cells,
        }
    }

    #[test]
    fn grid_lines_take_the_stricter_cell_in_either_order() {
        let (two, four) = (Some(Model::Pi(2)), Some(Model::Pi(4)));
        for (low, high) in [(two, four), (four, two)] {
            let rule = small(vec![vec![low, low], vec![high, high]]);
            assert_eq!(rule.choose(10.0, 0.5).ok(), four);
            let rule = small(vec![vec![low, high], vec![low, high]]);
            assert_eq!(rule.choose(5.0, 1.0).ok(), four);
            let rule = small(vec![
                vec![low, Some(Model::Lumped)],
                vec![Some(Model::Pi(1)), high],
            ]);
            assert_eq!(rule.choose(10.0, 1.0).ok(), four);
        }
    }

    #[test]
    fn a_cell_with_no_model_is_refused() {
        let rule = small(vec![
            vec![Some(Model::Pi(2)), None],
            vec![Some(Model::Lumped), Some(Model::Pi(1))],
        ]);
        assert!(matches!(refusal(&rule, 5.0, 5.0), Refusal::NoModel { .. }));
        assert!(matches!(refusal(&rule, 10.0, 1.0), Refusal::NoModel { .. }));
        assert!(matches!(refusal(&rule, 5.0, 1.0), Refusal::NoModel { .. }));
        assert_eq!(rule.choose(5.0, 1.0 - NEAR).ok(), Some(Model::Pi(2)));
        let error = rule.choose(5.0, 5.0).unwrap_err().to_string();
        assert!(error.contains("RT 1 and 10, CT 1 and 10"), "{error}");

        // written and read as none
        let text = rule.to_text();
        assert!(
            text.lines().nth(4).unwrap().ends_with(",pi2,none"),
            "{text}"
        );
        assert_eq!(Rule::parse(&text, &Shares::KIT).unwrap(), rule);
    }

    #[test]
    fn simplest_takes_the_least_model_that_holds_everywhere() {
        let mut loose = vec![0.5; CANDIDATES.len()];
        let mut tight = vec![0.5; CANDIDATES.len()];
        loose[3..].fill(0.001);
        tight[5..].fill(0.001);
        for corners in [[&loose, &tight], [&tight, &loose]] {
            let corners: Vec<&[f64]> = corners.iter().map(|e| e.as_slice()).collect();
            assert_eq!(simplest(&corners), Some(CANDIDATES[5]));
        }
        let mut edge = loose.clone();
        edge[1] = TOLERANCE;
        assert_eq!(simplest(&[&edge]), Some(CANDIDATES[1]));
        edge[1] = TOLERANCE * (1.0 + 1e-12);
        assert_eq!(simplest(&[&edge]), Some(CANDIDATES[3]));
        let mut nan = tight.clone();
        nan[5] = f64::NAN;
        assert_eq!(simplest(&[&nan]), Some(CANDIDATES[6]));
        assert_eq!(simplest(&[&vec![0.5; CANDIDATES.len()]]), None);
    }

    #[test]
    fn survey_is_the_same_on_one_and_two_threads() {
        let (rt, ct) = ([0.3, 3.0], [0.01, 1.0]);
        let one = Survey::compute(&rt, &ct, &Shares::KIT, 1, &|_, _| {}).unwrap();
        let two = Survey::compute(&rt, &ct, &Shares::KIT, 2, &|_, _| {}).unwrap();
        assert_eq!(one.errors, two.errors);
        assert_eq!(one.errors[1][0], errors(3.0, 0.01, &Shares::KIT).unwrap());
        assert!(Survey::compute(&rt, &ct, &Shares::KIT, 0, &|_, _| {}).is_err());
        let error = Survey::compute(&[0.0, 1.0], &ct, &Shares::KIT, 2, &|_, _| {})
            .unwrap_err()
            .to_string();
        assert!(error.contains("RT 0"), "{error}");
    }

    // SHARES

    #[test]
    fn thresholds_parse_and_refuse() {
        assert_eq!(Shares::parse("50,20,80").unwrap(), Shares::KIT);
        assert_eq!(Shares::parse(" 50, 20 ,80").unwrap(), Shares::KIT);
        for bad in [
            "50,80,20",
            "50,20",
            "50,20,80,90",
            "50,20,x",
            "0,20,80",
            "50,20,100",
            "",
        ] {
            assert!(Shares::parse(bad).is_err(), "{bad}");
        }
        let library = Thresholds::new(50.0, 40.0, 30.0, 70.0).unwrap();
        assert_eq!(
            Shares::of(&library).unwrap(),
            Shares::new(40.0, 30.0, 70.0).unwrap()
        );
    }

    #[test]
    fn uneven_thresholds_give_two_edges() {
        let shares = Shares::new(40.0, 30.0, 80.0).unwrap();
        let [rise, fall] = shares.edges();
        assert_eq!((rise.delay, rise.start, rise.end), (0.4, 0.3, 0.8));
        assert_eq!((fall.delay, fall.start, fall.end), (0.6, 0.2, 0.7));
        assert_eq!(shares.all(), [0.4, 0.3, 0.8, 0.6, 0.2, 0.7]);
        assert_eq!(Shares::KIT.all(), [0.5, 0.2, 0.8]);
    }

    // GARBLED FILES

    fn refused_text(text: &str, shares: &Shares) -> String {
        format!("{:#}", Rule::parse(text, shares).unwrap_err())
    }

    // Lines of the committed file with one line changed and the count kept true.
    fn changed(change: impl Fn(&mut Vec<String>)) -> String {
        let mut lines: Vec<String> = committed_text().lines().map(String::from).collect();
        change(&mut lines);
        let count = lines.len();
        if let Some(first) = lines.first_mut() {
            if let Some(start) = first.find("; ") {
                let end = first[start + 2..].find(" lines").unwrap() + start + 2;
                first.replace_range(start + 2..end, &count.to_string());
            }
        }
        lines.iter().map(|line| format!("{line}\n")).collect()
    }

    fn replace_field(line: &mut String, field: usize, value: &str) {
        let mut fields: Vec<&str> = line.split(',').collect();
        fields[field] = value;
        *line = fields.join(",");
    }

    #[test]
    fn garbled_files_are_refused_with_their_line() {
        let kit = Shares::KIT;
        let cases: Vec<(String, &str)> = vec![
            (String::new(), "line 1: missing"),
            (
                changed(|lines| {
                    lines.remove(0);
                }),
                "line 1: 'thresholds",
            ),
            (
                changed(|lines| lines[0] = lines[0].replace("1%", "2%")),
                "line 1: '# generated",
            ),
            (
                changed(|lines| lines[0] = lines[0].replace("# generated by", "# written by")),
                "line 1:",
            ),
            (
                changed(|lines| lines[0] = lines[0].replace("50,20,80", "50,30,70")),
                "line 1: arguments",
            ),
            (
                committed_text().replace("; 28 lines;", "; 29 lines;"),
                "line 1: the file says 29 lines and holds 28",
            ),
            (
                changed(|lines| {
                    lines.pop();
                }),
                "line 28: the row of RT 5623 is missing",
            ),
            (
                changed(|lines| lines[1] = "thresholds,50,20".into()),
                "line 2",
            ),
            (
                changed(|lines| lines[1] = "threshold,50,20,80".into()),
                "line 2: not a thresholds line",
            ),
            (
                changed(|lines| replace_field(&mut lines[2], 3, "0.0003x")),
                "line 3: ct value '0.0003x' is not a number",
            ),
            (
                changed(|lines| replace_field(&mut lines[3], 5, "ten")),
                "line 4: rt value 'ten' is not a number",
            ),
            (
                changed(|lines| replace_field(&mut lines[2], 3, "0.0001")),
                "line 3: ct values 0.0001778 and 0.0001 do not increase",
            ),
            (
                changed(|lines| replace_field(&mut lines[3], 2, "0.01")),
                "line 4: rt values 0.01 and 0.01 do not increase",
            ),
            (
                changed(|lines| replace_field(&mut lines[3], 2, "-1")),
                "line 4: rt value -1 is not finite",
            ),
            (
                changed(|lines| replace_field(&mut lines[2], 0, "rt")),
                "line 3: 'rt,",
            ),
            (
                changed(|lines| replace_field(&mut lines[4], 1, "pi5")),
                "line 5: unknown model 'pi5'",
            ),
            (
                changed(|lines| replace_field(&mut lines[9], 28, "Lumped")),
                "line 10: unknown model 'Lumped'",
            ),
            (
                changed(|lines| {
                    let line = lines[9].rsplit_once(',').unwrap().0.to_string();
                    lines[9] = line;
                }),
                "line 10: 27 cells, not the 28 CT bands",
            ),
            (
                changed(|lines| lines[9].push_str(",pi1")),
                "line 10: 29 cells",
            ),
            (
                changed(|lines| replace_field(&mut lines[5], 0, "0.01")),
                "line 6: the row of RT 0.01 stands twice, first at line 5",
            ),
            (
                changed(|lines| {
                    let row = lines[6].clone();
                    lines.insert(7, row);
                    lines.pop();
                }),
                "line 8: the row of RT 0.03162 stands twice, first at line 7",
            ),
            (
                changed(|lines| lines.swap(5, 6)),
                "line 6: the row of RT 0.03162 comes where RT 0.01778 belongs",
            ),
            (
                changed(|lines| replace_field(&mut lines[4], 0, "0.02")),
                "line 5: row label 0.02 is not a lower RT edge",
            ),
            (
                changed(|lines| replace_field(&mut lines[4], 0, "10000")),
                "line 5: row label 10000 is not a lower RT edge",
            ),
            (
                changed(|lines| replace_field(&mut lines[4], 0, "low")),
                "line 5: row label 'low'",
            ),
            (
                changed(|lines| lines.push(String::new())),
                "line 29: row label ''",
            ),
        ];
        for (text, wanted) in &cases {
            let error = refused_text(text, &kit);
            assert!(error.contains(wanted), "wanted '{wanted}', got: {error}");
        }

        let library = Shares::new(50.0, 30.0, 70.0).unwrap();
        let error = refused_text(&committed_text(), &library);
        assert!(
            error.contains("line 2: thresholds 50,20,80 differ from the library's 50,30,70"),
            "{error}"
        );
        let error = format!(
            "{:#}",
            Rule::read(Path::new("/nonexistent/rule.csv"), &kit).unwrap_err()
        );
        assert!(error.contains("/nonexistent/rule.csv"), "{error}");
        assert!(Rule::parse(&changed(|_| {}), &kit).is_ok());
    }

    // PICTURE

    #[test]
    fn a_missing_font_stops_the_run_before_the_survey() {
        let folder = std::env::temp_dir().join(format!("busarc-rule-font-{}", std::process::id()));
        let options = Options {
            out: folder.join("rule.csv"),
            png: folder.join("rule.png"),
            shares: Shares::KIT,
            threads: 1,
            font: PathBuf::from("/nonexistent/DejaVuSans.ttf"),
        };
        let error = format!("{:#}", run(&options).err().unwrap());
        assert!(
            error.contains("font file /nonexistent/DejaVuSans.ttf"),
            "{error}"
        );
        assert!(!options.out.exists() && !options.png.exists());
    }

    #[test]
    fn the_plane_is_drawn() {
        register_font(Path::new(FONT)).unwrap();
        let folder = std::env::temp_dir().join(format!("busarc-rule-png-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("rule.png");
        let rule = small(vec![
            vec![Some(Model::Pi(2)), None],
            vec![Some(Model::Lumped), Some(Model::Pi(1))],
        ]);
        draw(&rule, &path).unwrap();
        let bytes = fs::read(&path).unwrap();
        assert!(bytes.starts_with(b"\x89PNG"), "{} bytes", bytes.len());
        fs::remove_dir_all(&folder).unwrap();
    }
}
