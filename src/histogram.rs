use crate::cell::CellTable;
use crate::result::{median, ArcClass, Quantity, ARC_CLASSES, QUANTITIES};
use anyhow::{anyhow, bail, Context, Result};
use plotters::coord::Shift;
use plotters::prelude::*;
use serde_json::Value;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::SystemTime;

pub const FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";
pub const HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";

// 1% bins, open at both ends
pub const LOWEST: i64 = -15;
pub const BINS: usize = 30;
pub const BAR_WIDTH: usize = 50;

// ARC_CLASSES

// transition shown as slew
pub fn quantity_label(quantity: Quantity) -> &'static str {
    match quantity {
        Quantity::Delay => "delay",
        Quantity::Transition => "slew",
    }
}

pub fn table_quantity(table: &str) -> Result<Quantity> {
    match table {
        "cell_rise" | "cell_fall" => Ok(Quantity::Delay),
        "rise_transition" | "fall_transition" => Ok(Quantity::Transition),
        _ => bail!("table {table} is not cell_rise, cell_fall, rise_transition or fall_transition"),
    }
}

// RELATED-OUTPUT arc to its class
pub fn arc_class(
    cells: &CellTable,
    cell: &str,
    arc: &str,
    timing_type: Option<&str>,
) -> Result<ArcClass> {
    let definition = cells.get(cell)?;
    let (related, output) = arc
        .split_once('-')
        .ok_or_else(|| anyhow!("arc {arc} of {cell} is not named RELATED-OUTPUT"))?;
    let family = definition
        .family
        .iter()
        .find(|family| {
            family.related_pin == related && family.outputs.iter().any(|name| name == output)
        })
        .ok_or_else(|| anyhow!("arc {arc} of {cell} is not in the cell table"))?;
    if let Some(timing_type) = timing_type {
        if timing_type != family.timing_type.as_str() {
            bail!(
                "arc {arc} of {cell} has timing_type {timing_type}, the cell table {}",
                family.timing_type
            );
        }
    }
    Ok(ArcClass::of(definition, family))
}

// REFERENCE ROWS

pub fn relative_error(own: f64, kit: f64) -> f64 {
    100.0 * (own - kit) / kit.abs()
}

#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub class: ArcClass,
    pub quantity: Quantity,
    pub error: f64,
}

pub fn reference_path(signoff: &Path, corner: &str) -> PathBuf {
    signoff
        .join("models")
        .join(format!("reference.{corner}.csv"))
}

pub fn read_reference(path: &Path, cells: &CellTable) -> Result<Vec<Entry>> {
    let text = fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let mut lines = text.lines();
    match lines.next() {
        None => bail!("{}: empty file", path.display()),
        Some(header) if header.trim() == HEADER => {}
        Some(header) => bail!("{}:1: header '{header}' is not '{HEADER}'", path.display()),
    }
    let mut entries = Vec::new();
    for (number, line) in lines.enumerate() {
        entries.push(
            entry(line, cells).with_context(|| format!("{}:{}", path.display(), number + 2))?,
        );
    }
    if entries.is_empty() {
        bail!("{}: no rows under the header", path.display());
    }
    Ok(entries)
}

fn entry(line: &str, cells: &CellTable) -> Result<Entry> {
    let fields: Vec<&str> = line.trim_end().split(',').collect();
    let [cell, arc, timing_type, table, index, own, kit] = fields.as_slice() else {
        bail!("{} columns, not 7: '{line}'", fields.len());
    };
    if index.trim().is_empty() {
        bail!("empty index");
    }
    let own = number(own, "own_ps")?;
    let kit = number(kit, "kit_ps")?;
    if kit <= 0.0 {
        bail!("kit_ps {kit} is not above zero, so the relative error is undefined");
    }
    Ok(Entry {
        class: arc_class(cells, cell, arc, Some(timing_type))?,
        quantity: table_quantity(table)?,
        error: relative_error(own, kit),
    })
}

fn number(text: &str, column: &str) -> Result<f64> {
    let value: f64 = text
        .trim()
        .parse()
        .map_err(|_| anyhow!("{column} '{text}' is not a number"))?;
    if !value.is_finite() {
        bail!("{column} '{text}' is not finite");
    }
    Ok(value)
}

// HISTOGRAM

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Bin {
    Below,
    At(usize),
    Above,
}

// half-open bins
pub fn bin(error: f64) -> Bin {
    let step = error.floor() - LOWEST as f64;
    if step < 0.0 {
        Bin::Below
    } else if step >= BINS as f64 {
        Bin::Above
    } else {
        Bin::At(step as usize)
    }
}

pub fn lower_edge(index: usize) -> i64 {
    LOWEST + index as i64
}

pub fn highest() -> i64 {
    lower_edge(BINS)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Histogram {
    pub below: usize,
    pub counts: [usize; BINS],
    pub above: usize,
    pub points: usize,
    pub median: Option<f64>,
}

pub fn histogram(errors: &[f64]) -> Histogram {
    let mut found = Histogram {
        below: 0,
        counts: [0; BINS],
        above: 0,
        points: errors.len(),
        median: median(errors),
    };
    for &error in errors {
        match bin(error) {
            Bin::Below => found.below += 1,
            Bin::At(index) => found.counts[index] += 1,
            Bin::Above => found.above += 1,
        }
    }
    found
}

pub fn errors_of(entries: &[Entry], class: ArcClass, quantity: Quantity) -> Vec<f64> {
    entries
        .iter()
        .filter(|entry| entry.class == class && entry.quantity == quantity)
        .map(|entry| entry.error)
        .collect()
}

// at least one character if nonempty
pub fn bar(count: usize, fullest: usize) -> String {
    if count == 0 {
        return String::new();
    }
    "#".repeat((count * BAR_WIDTH).div_ceil(fullest.max(1)).max(1))
}

// SIGNOFF'S ARCS ITEMS

#[derive(Clone, Debug, PartialEq)]
pub struct ArcItem {
    pub name: String,
    pub corner: String,
    pub class: ArcClass,
    pub quantity: Quantity,
    pub table: f64,
    pub ngspice: (f64, f64),
}

pub fn read_arc_items(path: &Path, cells: &CellTable, corners: &[String]) -> Result<Vec<ArcItem>> {
    let text = fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let report: Value =
        serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    let items = report
        .pointer("/checks/arcs/items")
        .and_then(Value::as_array)
        .ok_or_else(|| anyhow!("{}: no list checks.arcs.items", path.display()))?;
    let mut found = Vec::new();
    for (number, item) in items.iter().enumerate() {
        let Some(table) = item.get("table_ps") else {
            continue;
        };
        let name = item.get("name").and_then(Value::as_str).unwrap_or_default();
        let parsed = arc_item(name, table, item.get("ngspice_ps"), cells)
            .with_context(|| format!("{}: arcs item {} '{name}'", path.display(), number + 1))?;
        if corners.contains(&parsed.corner) {
            found.push(parsed);
        }
    }
    for corner in corners {
        if !found.iter().any(|item| &item.corner == corner) {
            bail!(
                "{}: the arcs check has no delay or slew item at {corner}",
                path.display()
            );
        }
    }
    Ok(found)
}

// CELL/CORNER/QUANTITY/ARC/EDGE, then /between off the grid
fn arc_item(
    name: &str,
    table: &Value,
    ngspice: Option<&Value>,
    cells: &CellTable,
) -> Result<ArcItem> {
    let parts: Vec<&str> = name.split('/').collect();
    let (cell, corner, quantity, arc, edge) = match parts.as_slice() {
        [cell, corner, quantity, arc, edge] | [cell, corner, quantity, arc, edge, "between"] => {
            (*cell, *corner, *quantity, *arc, *edge)
        }
        _ => bail!("name is not CELL/CORNER/QUANTITY/ARC/EDGE[/between]"),
    };
    let quantity = match quantity {
        "delay" => Quantity::Delay,
        "slew" => Quantity::Transition,
        _ => bail!("quantity {quantity} is not delay or slew"),
    };
    if !matches!(edge, "rise" | "fall") {
        bail!("edge {edge} is not rise or fall");
    }
    let table = table
        .as_f64()
        .filter(|value| value.is_finite() && *value != 0.0)
        .ok_or_else(|| anyhow!("table_ps {table} is not a nonzero number"))?;
    let values: Vec<f64> = match ngspice.and_then(Value::as_array) {
        Some(list) => list
            .iter()
            .map(|value| value.as_f64().filter(|v| v.is_finite() && *v != 0.0))
            .collect::<Option<_>>()
            .unwrap_or_default(),
        None => Vec::new(),
    };
    if values.is_empty() {
        bail!("ngspice_ps is not a list of nonzero numbers");
    }
    let low = values.iter().copied().fold(f64::INFINITY, f64::min);
    let high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    Ok(ArcItem {
        name: name.to_string(),
        corner: corner.to_string(),
        class: arc_class(cells, cell, arc, None)?,
        quantity,
        table,
        ngspice: (low, high),
    })
}

// TEXT REPORT

pub struct Corner {
    pub name: String,
    pub entries: Vec<Entry>,
}

fn percent(value: Option<f64>) -> String {
    value.map_or("none".to_string(), |value| format!("{value:.2}"))
}

fn range(low: f64, high: f64, digits: usize) -> String {
    let (low, high) = (format!("{low:.digits$}"), format!("{high:.digits$}"));
    if low == high {
        low
    } else {
        format!("{low} to {high}")
    }
}

fn text_histogram(out: &mut String, found: &Histogram) {
    let fullest = found
        .counts
        .iter()
        .copied()
        .chain([found.below, found.above])
        .max()
        .unwrap_or(0);

    // rows with the open bins
    let mut rows = vec![(format!("< {LOWEST}"), found.below)];
    for (index, &count) in found.counts.iter().enumerate() {
        rows.push((
            format!("[{}, {})", lower_edge(index), lower_edge(index + 1)),
            count,
        ));
    }
    rows.push((format!(">= {}", highest()), found.above));
    writeln!(out, "```").unwrap();
    for (label, count) in rows {
        writeln!(
            out,
            "{label:>10} | {:<BAR_WIDTH$} {count:>6}",
            bar(count, fullest)
        )
        .unwrap();
    }
    writeln!(out, "```").unwrap();
}

pub fn text_report(signoff: &Path, corners: &[Corner], items: &[ArcItem]) -> String {
    let mut out = String::new();
    writeln!(out, "# Error histograms\n").unwrap();
    writeln!(
        out,
        "The histograms show the relative error of our Liberty tables against the kit's, 100 (own - kit) / |kit| in percent, \
         at every table point that signoff's reference check compared in `{}`. \
         The bins are 1 % wide from {LOWEST} % to {} %, with one open bin on each side, and a bin holds its lower edge but not its upper one. \
         A bar is scaled to the fullest bin of its histogram, and a bin with any point shows at least one character.\n",
        reference_path(signoff, "CORNER").display(),
        highest()
    )
    .unwrap();
    for corner in corners {
        corner_section(&mut out, corner);
    }
    signoff_items(&mut out, items);
    out
}

fn corner_section(out: &mut String, corner: &Corner) {
    writeln!(out, "## {}\n", corner.name).unwrap();

    // medians per class
    writeln!(
        out,
        "| Arcs | Delay points | Delay median (%) | Slew points | Slew median (%) |"
    )
    .unwrap();
    writeln!(out, "| --- | ---: | ---: | ---: | ---: |").unwrap();
    for class in ARC_CLASSES {
        let delay = histogram(&errors_of(&corner.entries, class, Quantity::Delay));
        let slew = histogram(&errors_of(&corner.entries, class, Quantity::Transition));
        writeln!(
            out,
            "| {} | {} | {} | {} | {} |",
            class.label(),
            delay.points,
            percent(delay.median),
            slew.points,
            percent(slew.median)
        )
        .unwrap();
    }

    // median magnitude
    let magnitudes: Vec<f64> = corner
        .entries
        .iter()
        .map(|entry| entry.error.abs())
        .collect();
    writeln!(
        out,
        "\nOver all {} points, the median magnitude of the error is {} %.\n",
        magnitudes.len(),
        percent(median(&magnitudes))
    )
    .unwrap();

    // histogram per class and quantity
    for class in ARC_CLASSES {
        for quantity in QUANTITIES {
            let found = histogram(&errors_of(&corner.entries, class, quantity));
            writeln!(
                out,
                "### {}, {}, {}\n",
                corner.name,
                class.label(),
                quantity_label(quantity)
            )
            .unwrap();
            match found.median {
                Some(middle) => {
                    writeln!(out, "{} points, median {middle:.2} %.\n", found.points).unwrap();
                    text_histogram(out, &found);
                    writeln!(out).unwrap();
                }
                None => writeln!(out, "The reference file has no point of this class.\n").unwrap(),
            }
        }
    }
}

fn signoff_items(out: &mut String, items: &[ArcItem]) {
    writeln!(out, "## Tables against signoff's ngspice\n").unwrap();
    writeln!(
        out,
        "The arcs check of signoff simulates each table at a few points. The error is 100 (table - ngspice) / ngspice in percent. \
         Where the check gives two ngspice values, both are shown and the error is taken against each.\n"
    )
    .unwrap();
    writeln!(
        out,
        "| Item | Arcs | Table (ps) | ngspice (ps) | Error (%) |"
    )
    .unwrap();
    writeln!(out, "| --- | --- | ---: | ---: | ---: |").unwrap();
    for item in items {
        let (low, high) = item.ngspice;
        let errors = (
            relative_error(item.table, high),
            relative_error(item.table, low),
        );
        writeln!(
            out,
            "| {} | {} | {:.2} | {} | {} |",
            item.name,
            item.class.label(),
            item.table,
            range(low, high, 2),
            range(errors.0, errors.1, 2)
        )
        .unwrap();
    }
}

// PLOTS

// Plotters draws text only with a registered font, so the font is read once here and kept.
pub fn register_font(path: &Path) -> Result<()> {
    let bytes = fs::read(path).with_context(|| {
        format!(
            "reading font file {} (Debian package fonts-dejavu-core)",
            path.display()
        )
    })?;
    let bytes: &'static [u8] = Box::leak(bytes.into_boxed_slice());
    plotters::style::register_font("sans-serif", FontStyle::Normal, bytes)
        .map_err(|_| anyhow!("font file {} is not a usable font", path.display()))
}

fn plot_error<E: std::fmt::Display>(error: E) -> anyhow::Error {
    anyhow!("drawing: {error}")
}

pub fn plot_path(out: &Path, corner: &str, quantity: Quantity) -> PathBuf {
    out.join(format!(
        "histogram_{corner}_{}.png",
        quantity_label(quantity)
    ))
}

pub fn draw(path: &Path, corner: &str, quantity: Quantity, entries: &[Entry]) -> Result<()> {
    let root = BitMapBackend::new(path, (1600, 1000)).into_drawing_area();
    root.fill(&WHITE).map_err(plot_error)?;
    let root = root.margin(12, 0, 0, 0);
    let title = format!(
        "{corner}, {}: relative error against the kit (%)",
        quantity_label(quantity)
    );
    let body = root
        .titled(&title, ("sans-serif", 30))
        .map_err(plot_error)?;
    for (area, class) in body.split_evenly((2, 2)).iter().zip(ARC_CLASSES) {
        draw_class(area, class, quantity, entries)?;
    }
    root.present()
        .map_err(plot_error)
        .with_context(|| format!("writing {}", path.display()))
}

fn draw_class(
    area: &DrawingArea<BitMapBackend, Shift>,
    class: ArcClass,
    quantity: Quantity,
    entries: &[Entry],
) -> Result<()> {
    let found = histogram(&errors_of(entries, class, quantity));
    let Some(middle) = found.median else {
        area.draw_text(
            &format!("{}: no points in the reference file", class.label()),
            &("sans-serif", 22).into_text_style(area),
            (60, 40),
        )
        .map_err(plot_error)?;
        return Ok(());
    };
    let caption = format!(
        "{}, {} points, median {middle:.2} %",
        class.label(),
        found.points
    );
    draw_bars(area, &found, middle, caption)?;

    // counts past the axis
    let outside = format!(
        "{} below {LOWEST} %, {} at or above {} %",
        found.below,
        found.above,
        highest()
    );
    area.draw_text(
        &outside,
        &("sans-serif", 16).into_text_style(area),
        (100, 50),
    )
    .map_err(plot_error)?;
    Ok(())
}

fn draw_bars(
    area: &DrawingArea<BitMapBackend, Shift>,
    found: &Histogram,
    middle: f64,
    caption: String,
) -> Result<()> {
    let fullest = found.counts.iter().copied().max().unwrap_or(0).max(1);
    let mut chart = ChartBuilder::on(area)
        .caption(caption, ("sans-serif", 22))
        .margin(16)
        .x_label_area_size(50)
        .y_label_area_size(70)
        .build_cartesian_2d(
            LOWEST as f64..highest() as f64,
            0..fullest + fullest / 10 + 1,
        )
        .map_err(plot_error)?;
    chart
        .configure_mesh()
        .disable_x_mesh()
        .light_line_style(WHITE)
        .x_labels(7)
        .x_label_formatter(&|value| format!("{value:.0}"))
        .x_desc("relative error (%)")
        .y_desc("table points")
        .label_style(("sans-serif", 16))
        .draw()
        .map_err(plot_error)?;

    // bars of the bins inside
    chart
        .draw_series(
            found
                .counts
                .iter()
                .enumerate()
                .filter(|(_, &count)| count > 0)
                .map(|(index, &count)| {
                    Rectangle::new(
                        [
                            (lower_edge(index) as f64 + 0.04, 0),
                            (lower_edge(index + 1) as f64 - 0.04, count),
                        ],
                        BLUE.mix(0.6).filled(),
                    )
                }),
        )
        .map_err(plot_error)?;

    // median line, if on the axis
    if (LOWEST as f64..highest() as f64).contains(&middle) {
        chart
            .draw_series([PathElement::new(
                vec![(middle, 0), (middle, fullest)],
                RED.stroke_width(2),
            )])
            .map_err(plot_error)?;
    }
    Ok(())
}

// SIGNOFF'S FILES AGAINST THE LIBRARIES

// libraries per corner
pub fn corner_libraries(libraries: &Path, corner: &str) -> Result<Vec<PathBuf>> {
    let folder = libraries.join(corner);
    let entries = fs::read_dir(&folder).with_context(|| {
        format!(
            "corner {corner}: reading library folder {}",
            folder.display()
        )
    })?;
    let mut found = Vec::new();
    for entry in entries {
        let path = entry
            .with_context(|| format!("reading library folder {}", folder.display()))?
            .path();
        if path.extension().is_some_and(|extension| extension == "lib") && path.is_file() {
            found.push(path);
        }
    }
    if found.is_empty() {
        bail!(
            "corner {corner}: no Liberty file in {}, so the sign-off cannot be matched to a library",
            folder.display()
        );
    }
    found.sort();
    Ok(found)
}

fn modified(path: &Path) -> Result<SystemTime> {
    fs::metadata(path)
        .and_then(|metadata| metadata.modified())
        .with_context(|| format!("reading the modification time of {}", path.display()))
}

// Refuse a signoff file older than any library that it covers, because it then
// holds the verdict on an earlier build.
pub fn check_newer(file: &Path, libraries: &[PathBuf]) -> Result<()> {
    if !file.is_file() {
        bail!(
            "{} is missing; run signoff on the libraries before the histograms",
            file.display()
        );
    }
    let written = modified(file)?;
    for library in libraries {
        let built = modified(library)?;
        if let Ok(gap) = built.duration_since(written) {
            if !gap.is_zero() {
                bail!(
                    "{} is older than {} by {:.3} s, so it judged an earlier library; run signoff again",
                    file.display(),
                    library.display(),
                    gap.as_secs_f64()
                );
            }
        }
    }
    Ok(())
}

// STEP

pub struct Options {
    pub signoff: PathBuf,
    pub libraries: PathBuf, // CORNER/*.lib below it
    pub out: PathBuf,
    pub corners: Vec<String>,
    pub cell_table: PathBuf,
    pub font: PathBuf,
}

// all inputs before any output
pub fn run(options: &Options) -> Result<Vec<PathBuf>> {
    let cells = CellTable::load(&options.cell_table)?;
    if options.corners.is_empty() {
        bail!("no corner named");
    }

    // reference rows per corner
    let mut corners: Vec<Corner> = Vec::new();
    let mut covered = Vec::new();
    for name in &options.corners {
        if corners.iter().any(|corner| &corner.name == name) {
            bail!("corner {name} is named twice");
        }
        let path = reference_path(&options.signoff, name);
        if !path.is_file() {
            bail!("corner {name}: {} is missing", path.display());
        }
        let libraries = corner_libraries(&options.libraries, name)?;
        check_newer(&path, &libraries).with_context(|| format!("corner {name}"))?;
        corners.push(Corner {
            name: name.clone(),
            entries: read_reference(&path, &cells)?,
        });
        covered.extend(libraries);
    }

    // signoff items and font
    let report = options.signoff.join("report.json");
    check_newer(&report, &covered)?;
    let items = read_arc_items(&report, &cells, &options.corners)?;
    register_font(&options.font)?;

    // report, then plots
    fs::create_dir_all(&options.out)
        .with_context(|| format!("creating {}", options.out.display()))?;
    let report = options.out.join("histograms.md");
    crate::files::write_atomic(&report, text_report(&options.signoff, &corners, &items))?;
    let mut written = vec![report];
    for corner in &corners {
        for quantity in QUANTITIES {
            let path = plot_path(&options.out, &corner.name, quantity);
            draw(&path, &corner.name, quantity, &corner.entries)?;
            written.push(path);
        }
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::time::Duration;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    fn cells() -> CellTable {
        CellTable::load(&root().join("cells/sg13g2.toml")).unwrap()
    }

    fn case() -> PathBuf {
        root().join("tests/cases/histogram")
    }

    fn case_entries() -> Vec<Entry> {
        read_reference(&reference_path(&case(), "tt"), &cells()).unwrap()
    }

    fn scratch(name: &str) -> PathBuf {
        let dir =
            std::env::temp_dir().join(format!("busarc-histogram-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    // Rows of the case give +10, -5, +12, -25 and +4 %. The swapped sign gives
    // -4, a ratio 0.04, and dividing by our own value 3.85.
    #[test]
    fn median_by_a_second_route() {
        let errors = errors_of(&case_entries(), ArcClass::FlopClock, Quantity::Delay);
        assert_eq!(errors.len(), 5);
        let found = histogram(&errors);
        let middle = found.median.unwrap();
        assert!((middle - 4.0).abs() < 1e-9, "{middle}");

        let selected: Vec<f64> = errors
            .iter()
            .copied()
            .filter(|&value| {
                let below = errors.iter().filter(|&&other| other < value).count();
                let above = errors.iter().filter(|&&other| other > value).count();
                below == 2 && above == 2
            })
            .collect();
        assert_eq!(selected.len(), 1);
        assert!((selected[0] - middle).abs() < 1e-12);

        let Bin::At(index) = bin(middle) else {
            panic!("median outside the bins")
        };
        let before = found.below + found.counts[..index].iter().sum::<usize>();
        assert!(before < 3 && before + found.counts[index] >= 3, "{before}");
        assert_eq!(lower_edge(index), 4);
        assert_eq!(found.below, 1);
    }

    #[test]
    fn bin_edges_and_just_past() {
        assert_eq!(bin(-15.0), Bin::At(0));
        assert_eq!(bin(-15.000001), Bin::Below);
        assert_eq!(bin(14.999999), Bin::At(BINS - 1));
        assert_eq!(bin(15.0), Bin::Above);
        assert_eq!(bin(2.0), Bin::At(17));
        assert_eq!(bin(1.9999999), Bin::At(16));
        assert_eq!(bin(0.0), Bin::At(15));
        assert_eq!(bin(-1e-12), Bin::At(14));
        let slews = errors_of(&case_entries(), ArcClass::FlopClock, Quantity::Transition);
        assert_eq!(
            slews.iter().map(|&error| bin(error)).collect::<Vec<_>>(),
            [Bin::At(17), Bin::At(16)]
        );
    }

    #[test]
    fn bars_scale_to_the_fullest_bin() {
        assert_eq!(bar(0, 10), "");
        assert_eq!(bar(10, 10).len(), BAR_WIDTH);
        assert_eq!(bar(1, 1000).len(), 1);
        assert_eq!(bar(5, 10).len(), BAR_WIDTH / 2);
    }

    #[test]
    fn class_of_each_family() {
        let cells = cells();
        assert_eq!(
            arc_class(&cells, "sg13g2_dfrbp_1", "CLK-Q_N", Some("rising_edge")).unwrap(),
            ArcClass::FlopClock
        );
        assert_eq!(
            arc_class(&cells, "sg13g2_sdfrbpq_1", "CLK-Q", None).unwrap(),
            ArcClass::FlopClock
        );
        assert_eq!(
            arc_class(&cells, "sg13g2_dllrq_1", "GATE_N-Q", Some("falling_edge")).unwrap(),
            ArcClass::LatchEnable
        );
        assert_eq!(
            arc_class(&cells, "sg13g2_dlhq_1", "D-Q", Some("combinational")).unwrap(),
            ArcClass::LatchData
        );
        assert_eq!(
            arc_class(&cells, "sg13g2_slgcp_1", "CLK-GCLK", Some("combinational")).unwrap(),
            ArcClass::ClockGate
        );
        let classes: Vec<ArcClass> = case_entries().iter().map(|entry| entry.class).collect();
        assert_eq!(
            &classes[7..],
            [
                ArcClass::LatchEnable,
                ArcClass::LatchData,
                ArcClass::ClockGate
            ]
        );
    }

    #[test]
    fn arcs_outside_the_table_are_named() {
        let cells = cells();
        for (cell, arc, timing_type, words) in [
            (
                "nocell_1",
                "CLK-Q",
                None,
                ["nocell_1", "not in the cell table"],
            ),
            (
                "sg13g2_dfrbp_1",
                "D-Q",
                None,
                ["D-Q", "not in the cell table"],
            ),
            (
                "sg13g2_dfrbp_1",
                "CLK-GCLK",
                None,
                ["CLK-GCLK", "not in the cell table"],
            ),
            ("sg13g2_dfrbp_1", "CLKQ", None, ["CLKQ", "RELATED-OUTPUT"]),
            (
                "sg13g2_dfrbp_1",
                "CLK-Q",
                Some("falling_edge"),
                ["falling_edge", "rising_edge"],
            ),
        ] {
            let error = format!(
                "{:#}",
                arc_class(&cells, cell, arc, timing_type).unwrap_err()
            );
            for word in words {
                assert!(error.contains(word), "{word} not in: {error}");
            }
        }
    }

    #[test]
    fn garbled_rows_fail_with_file_and_line() {
        let dir = scratch("garbled");
        let good = fs::read_to_string(reference_path(&case(), "tt")).unwrap();
        let cases = [
            (
                "columns",
                good.replacen(",0 1,190,200", ",0 1,190,200,7", 1),
                ":3",
            ),
            (
                "number",
                good.replacen(",0 2,56,50", ",0 2,5x6,50", 1),
                ":4",
            ),
            (
                "infinite",
                good.replacen(",0 2,56,50", ",0 2,56,inf", 1),
                ":4",
            ),
            ("zero", good.replacen(",0 2,56,50", ",0 2,56,0", 1), ":4"),
            (
                "negative zero",
                good.replacen(",0 2,56,50", ",0 2,56,-0.0", 1),
                ":4",
            ),
            (
                "just below",
                good.replacen(",0 2,56,50", ",0 2,56,-0.001", 1),
                ":4",
            ),
            (
                "negative",
                good.replacen(",0 2,56,50", ",0 2,56,-50", 1),
                ":4",
            ),
            ("table", good.replacen("cell_fall", "cell_fal", 1), ":9"),
            (
                "cell",
                good.replacen("sg13g2_slgcp_1", "nokit_slgcp_1", 1),
                ":11",
            ),
            (
                "blank",
                good.replacen("\nsg13g2_dlhq_1", "\n\nsg13g2_dlhq_1", 1),
                ":9",
            ),
            (
                "header",
                good.lines().skip(1).collect::<Vec<_>>().join("\n"),
                ":1",
            ),
            ("empty", String::new(), "empty file"),
            ("bare", format!("{HEADER}\n"), "no rows"),
        ];
        for (name, text, place) in cases {
            let path = dir.join(format!("{name}.csv"));
            fs::write(&path, text).unwrap();
            let error = format!("{:#}", read_reference(&path, &cells()).unwrap_err());
            assert!(
                error.contains(&path.display().to_string()) && error.contains(place),
                "{name}: {error}"
            );
        }
        let missing = dir.join("reference.ss.csv");
        assert!(
            format!("{:#}", read_reference(&missing, &cells()).unwrap_err())
                .contains("reference.ss.csv")
        );
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn kit_value_just_above_zero_reads() {
        let dir = scratch("small");
        let good = fs::read_to_string(reference_path(&case(), "tt")).unwrap();
        let path = dir.join("reference.tt.csv");
        fs::write(&path, good.replacen(",0 2,56,50", ",0 2,56,0.001", 1)).unwrap();
        let entries = read_reference(&path, &cells()).unwrap();
        assert_eq!(entries.len(), case_entries().len());
        assert!(entries
            .iter()
            .any(|entry| entry.error == relative_error(56.0, 0.001)));
        for (kit, word) in [
            ("-0.001", "kit_ps -0.001 is not above zero"),
            ("0", "kit_ps 0 is not above zero"),
        ] {
            fs::write(
                &path,
                good.replacen(",0 2,56,50", &format!(",0 2,56,{kit}"), 1),
            )
            .unwrap();
            let error = format!("{:#}", read_reference(&path, &cells()).unwrap_err());
            assert!(
                error.contains(&format!("{}:4", path.display())) && error.contains(word),
                "{error}"
            );
        }
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn carriage_returns_read_alike() {
        let dir = scratch("crlf");
        let good = fs::read_to_string(reference_path(&case(), "tt")).unwrap();
        let path = dir.join("reference.tt.csv");
        fs::write(&path, good.replace('\n', "\r\n")).unwrap();
        assert_eq!(read_reference(&path, &cells()).unwrap(), case_entries());
        fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn arc_items_by_corner() {
        let path = case().join("report.json");
        let items = read_arc_items(&path, &cells(), &["tt".to_string()]).unwrap();
        assert_eq!(items.len(), 2);
        assert_eq!(
            (items[0].class, items[0].quantity),
            (ArcClass::FlopClock, Quantity::Delay)
        );
        assert_eq!(
            (items[1].class, items[1].quantity, items[1].ngspice),
            (ArcClass::LatchData, Quantity::Transition, (50.0, 60.0))
        );
        assert_eq!(
            read_arc_items(&path, &cells(), &["tt".to_string(), "ss".to_string()])
                .unwrap()
                .len(),
            3
        );
        let error = format!(
            "{:#}",
            read_arc_items(&path, &cells(), &["ff".to_string()]).unwrap_err()
        );
        assert!(error.contains("no delay or slew item at ff"), "{error}");
    }

    #[test]
    fn garbled_arc_items_fail() {
        let dir = scratch("items");
        let good = fs::read_to_string(case().join("report.json")).unwrap();
        let cases = [
            (
                "section",
                good.replacen("\"arcs\"", "\"arks\"", 1),
                "checks.arcs.items",
            ),
            (
                "ngspice",
                good.replacen("\"ngspice_ps\": [100.0, 100.0]", "\"ngspice\": [100.0]", 1),
                "ngspice_ps",
            ),
            (
                "value",
                good.replacen("[100.0, 100.0]", "[100.0, \"x\"]", 1),
                "ngspice_ps",
            ),
            (
                "name",
                good.replacen("tt/delay/CLK-Q/fall", "tt/delay/CLK-Q", 1),
                "CELL/CORNER",
            ),
            (
                "quantity",
                good.replacen("tt/delay/CLK-Q/fall", "tt/power/CLK-Q/fall", 1),
                "power",
            ),
            (
                "arc",
                good.replacen("tt/delay/CLK-Q/fall", "tt/delay/RESET_B-Q/fall", 1),
                "RESET_B-Q",
            ),
            ("json", good.replacen('{', "", 1), "parsing"),
        ];
        for (name, text, word) in cases {
            let path = dir.join(format!("{name}.json"));
            fs::write(&path, text).unwrap();
            let error = format!(
                "{:#}",
                read_arc_items(&path, &cells(), &["tt".to_string()]).unwrap_err()
            );
            assert!(
                error.contains(&path.display().to_string()) && error.contains(word),
                "{name}: {error}"
            );
        }
        fs::remove_dir_all(&dir).unwrap();
    }

    // SIGNED-OFF CASES

    const BUILT: u64 = 1_700_000_000;

    fn at(seconds: u64, millis: i64) -> SystemTime {
        let base = SystemTime::UNIX_EPOCH + Duration::from_secs(seconds);
        if millis >= 0 {
            base + Duration::from_millis(millis as u64)
        } else {
            base - Duration::from_millis(millis.unsigned_abs())
        }
    }

    fn touch(path: &Path, time: SystemTime) {
        fs::File::options()
            .write(true)
            .open(path)
            .unwrap()
            .set_modified(time)
            .unwrap();
        assert_eq!(modified(path).unwrap(), time);
    }

    struct SignedOff {
        dir: PathBuf,
        signoff: PathBuf,
        libraries: PathBuf,
    }

    impl SignedOff {
        fn csv(&self, corner: &str) -> PathBuf {
            reference_path(&self.signoff, corner)
        }

        fn report(&self) -> PathBuf {
            self.signoff.join("report.json")
        }

        fn library(&self, corner: &str, name: &str) -> PathBuf {
            self.libraries.join(corner).join(name)
        }

        fn options(&self, out: &str, corners: &[&str], font: &str) -> Options {
            Options {
                signoff: self.signoff.clone(),
                libraries: self.libraries.clone(),
                out: self.dir.join(out),
                corners: corners.iter().map(|corner| corner.to_string()).collect(),
                cell_table: root().join("cells/sg13g2.toml"),
                font: PathBuf::from(font),
            }
        }

        fn error(&self, corners: &[&str]) -> String {
            format!(
                "{:#}",
                run(&self.options("out", corners, FONT)).unwrap_err()
            )
        }
    }

    // The case's report and tt rows for each corner, one library per corner, and
    // signoff's files a minute after the libraries.
    fn signed_off(name: &str, corners: &[&str]) -> SignedOff {
        let dir = scratch(name);
        let found = SignedOff {
            signoff: dir.join("signoff"),
            libraries: dir.join("lib"),
            dir,
        };
        fs::create_dir_all(found.signoff.join("models")).unwrap();
        fs::copy(case().join("report.json"), found.report()).unwrap();
        for corner in corners {
            fs::copy(reference_path(&case(), "tt"), found.csv(corner)).unwrap();
            fs::create_dir_all(found.libraries.join(corner)).unwrap();
            let library = found.library(corner, &format!("busarc_{corner}.lib"));
            fs::write(&library, "library (busarc) {\n}\n").unwrap();
            touch(&library, at(BUILT, 0));
            touch(&found.csv(corner), at(BUILT + 60, 0));
        }
        touch(&found.report(), at(BUILT + 60, 0));
        found
    }

    #[test]
    fn step_writes_report_and_plots() {
        let case = signed_off("step", &["tt"]);
        let written = run(&case.options("out", &["tt"], FONT)).unwrap();
        assert_eq!(written.len(), 3);
        let text = fs::read_to_string(case.dir.join("out/histograms.md")).unwrap();
        assert!(
            text.contains("### tt, flop clock arcs, delay\n\n5 points, median 4.00 %."),
            "{text}"
        );
        assert!(
            text.contains("| flop clock arcs | 5 | 4.00 | 2 | 2.00 |"),
            "{text}"
        );
        assert!(text.contains("| sg13g2_dllrq_1/tt/slew/D-Q/rise/between | latch data arcs | 48.00 | 50.00 to 60.00 | -20.00 to -4.00 |"), "{text}");
        for path in &written[1..] {
            assert_eq!(&fs::read(path).unwrap()[1..4], b"PNG");
        }
        fs::remove_dir_all(&case.dir).unwrap();
    }

    #[test]
    fn missing_corner_or_font_fails_before_writing() {
        let case = signed_off("missing", &["tt"]);
        let error = format!(
            "{:#}",
            run(&case.options("a", &["tt", "ss"], FONT)).unwrap_err()
        );
        assert!(error.contains("reference.ss.csv"), "{error}");
        let error = format!(
            "{:#}",
            run(&case.options("b", &["tt"], "/nonexistent/DejaVuSans.ttf")).unwrap_err()
        );
        assert!(
            error.contains("font file /nonexistent/DejaVuSans.ttf"),
            "{error}"
        );
        assert!(format!(
            "{:#}",
            run(&case.options("c", &["tt", "tt"], FONT)).unwrap_err()
        )
        .contains("twice"));
        assert!(!case.dir.join("a").exists() && !case.dir.join("b").exists());
        fs::remove_dir_all(&case.dir).unwrap();
    }

    // FILES OLDER THAN THE LIBRARIES

    #[test]
    fn missing_report_fails() {
        let case = signed_off("no-report", &["tt"]);
        fs::remove_file(case.report()).unwrap();
        let error = case.error(&["tt"]);
        assert!(
            error.contains(&format!("{} is missing", case.report().display())),
            "{error}"
        );
        assert!(!case.dir.join("out").exists());
        fs::remove_dir_all(&case.dir).unwrap();
    }

    #[test]
    fn missing_csv_fails() {
        let case = signed_off("no-csv", &["tt", "ss"]);
        fs::remove_file(case.csv("ss")).unwrap();
        let error = case.error(&["tt", "ss"]);
        assert!(
            error.contains(&format!(
                "corner ss: {} is missing",
                case.csv("ss").display()
            )),
            "{error}"
        );
        assert!(!case.dir.join("out").exists());
        fs::remove_dir_all(&case.dir).unwrap();
    }

    #[test]
    fn files_just_newer_than_every_library_pass() {
        let case = signed_off("newer", &["tt", "ss"]);
        let second = case.library("tt", "busarc_extra.lib");
        fs::write(&second, "library (busarc) {\n}\n").unwrap();
        touch(&second, at(BUILT + 60, -1));
        touch(&case.library("ss", "busarc_ss.lib"), at(BUILT + 60, -1));
        assert_eq!(
            run(&case.options("out", &["tt", "ss"], FONT))
                .unwrap()
                .len(),
            5
        );
        fs::remove_dir_all(&case.dir).unwrap();
    }

    #[test]
    fn report_older_than_any_library_fails() {
        for (corner, name) in [("tt", "busarc_extra.lib"), ("ss", "busarc_ss.lib")] {
            let case = signed_off("old-report", &["tt", "ss"]);
            let library = case.library(corner, name);
            fs::write(&library, "library (busarc) {\n}\n").unwrap();
            touch(&library, at(BUILT + 60, 1));
            touch(&case.csv(corner), at(BUILT + 60, 2));
            let error = case.error(&["tt", "ss"]);
            assert!(
                error.contains(&format!(
                    "{} is older than {} by 0.001 s",
                    case.report().display(),
                    library.display()
                )),
                "{corner}: {error}"
            );
            assert!(!case.dir.join("out").exists());
            fs::remove_dir_all(&case.dir).unwrap();
        }
    }

    #[test]
    fn csv_older_than_its_own_library_fails() {
        let case = signed_off("old-csv", &["tt", "ss"]);
        let library = case.library("ss", "busarc_ss.lib");
        touch(&library, at(BUILT + 30, 0));
        touch(&case.csv("ss"), at(BUILT + 30, -1));
        let error = case.error(&["tt", "ss"]);
        assert!(
            error.contains(&format!(
                "corner ss: {} is older than {} by 0.001 s",
                case.csv("ss").display(),
                library.display()
            )),
            "{error}"
        );
        fs::remove_dir_all(&case.dir).unwrap();
    }

    // tt's rows are not held to the ss library
    #[test]
    fn csv_is_held_to_its_own_corner_only() {
        let case = signed_off("own-corner", &["tt", "ss"]);
        touch(&case.csv("tt"), at(BUILT + 10, 0));
        touch(&case.library("ss", "busarc_ss.lib"), at(BUILT + 20, 0));
        assert!(run(&case.options("out", &["tt", "ss"], FONT)).is_ok());
        fs::remove_dir_all(&case.dir).unwrap();
    }

    #[test]
    fn corner_without_a_library_fails() {
        let case = signed_off("no-library", &["tt"]);
        let folder = case.libraries.join("tt");
        fs::remove_file(case.library("tt", "busarc_tt.lib")).unwrap();
        fs::write(folder.join("busarc_tt.lib.old"), "").unwrap();
        let error = case.error(&["tt"]);
        assert!(
            error.contains(&format!("no Liberty file in {}", folder.display())),
            "{error}"
        );
        fs::remove_dir_all(&folder).unwrap();
        let error = case.error(&["tt"]);
        assert!(
            error.contains(&format!("reading library folder {}", folder.display())),
            "{error}"
        );
        fs::remove_dir_all(&case.dir).unwrap();
    }
}
