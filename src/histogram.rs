//! Liberty errors against the kit's tables

use std::collections::BTreeSet;
use std::fmt::Write;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use plotters::coord::Shift;
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};

use crate::liberty::COMMIT;
use crate::plot::COLORS;

/// Columns of signoff's reference file, in order.
pub const HEADER: [&str; 7] = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"];

/// Width of one bin of the histogram (%).
pub const BIN_WIDTH: f64 = 1.0;

const WIDTH: u32 = 900;
const HEIGHT: u32 = 540;

/// Delay tables and transition (slew) tables.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Delay,
    Slew,
}

impl Kind {
    pub const ALL: [Kind; 2] = [Kind::Delay, Kind::Slew];

    pub fn of_table(table: &str) -> Option<Kind> {
        match table {
            "cell_rise" | "cell_fall" => Some(Kind::Delay),
            "rise_transition" | "fall_transition" => Some(Kind::Slew),
            _ => None,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "Delay",
            Kind::Slew => "Slew",
        }
    }
}

/// One delay or slew entry with its error against the kit.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub index: String,
    pub kind: Kind,
    /// (own − kit)/kit in percent
    pub error: f64,
    /// Line of the input file
    pub line: u64,
}

/// Median, median magnitude and worst of a group of entries.
#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub count: usize,
    pub median: f64,
    pub median_magnitude: f64,
    pub worst: Entry,
}

/// One row of the report: a cell or every cell, and a table kind or both.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub cell: Option<String>,
    pub kind: Option<Kind>,
    pub summary: Summary,
}

/// Counts of a histogram over `bins` bins of `width` from `low`.
#[derive(Debug, Clone, PartialEq)]
pub struct Bins {
    pub low: f64,
    pub width: f64,
    pub counts: Vec<usize>,
    pub below: usize,
    pub above: usize,
}

impl Bins {
    pub fn high(&self) -> f64 {
        self.low + self.width * self.counts.len() as f64
    }

    pub fn total(&self) -> usize {
        self.counts.iter().sum::<usize>() + self.below + self.above
    }
}

/// Read signoff's reference file, refusing anything that would make an error unsound.
pub fn read_entries(path: &Path) -> Result<Vec<Entry>> {
    if !path.exists() {
        bail!("{} is missing", path.display());
    }
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let label = path.display();

    // Split lines here, because the csv reader numbers the lines of a CRLF file one short
    let mut entries = Vec::new();
    let mut header_seen = false;
    for (number, row) in text.lines().enumerate() {
        let line = number as u64 + 1;
        if row.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = row.split(',').collect();

        // Check the header line
        if !header_seen {
            if fields != HEADER {
                bail!("{label}:{line}: the header is `{row}`, not `{}`", HEADER.join(","));
            }
            header_seen = true;
            continue;
        }

        // Take one entry apart
        if fields.len() != HEADER.len() {
            bail!("{label}:{line}: {} fields, not {}", fields.len(), HEADER.len());
        }
        let table = fields[3];
        let kind = Kind::of_table(table).ok_or_else(|| {
            anyhow!("{label}:{line}: unknown table `{table}` (cell_rise, cell_fall, rise_transition or fall_transition)")
        })?;
        let number = |column: usize| -> Result<f64> {
            let text = fields[column].trim();
            match text.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => bail!("{label}:{line}: {} `{text}` is not a finite number", HEADER[column]),
            }
        };
        let own = number(5)?;
        let kit = number(6)?;
        if kit <= 0.0 {
            bail!("{label}:{line}: kit_ps is {kit}, and an error needs a kit entry above zero");
        }
        entries.push(Entry {
            cell: fields[0].to_string(),
            arc: fields[1].to_string(),
            table: table.to_string(),
            index: fields[4].to_string(),
            kind,
            error: (own - kit) / kit * 100.0,
            line,
        });
    }

    if !header_seen {
        bail!("{label}:1: the file is empty, with no header `{}`", HEADER.join(","));
    }
    if entries.is_empty() {
        bail!("{label}:2: no entries below the header");
    }
    Ok(entries)
}

/// Median; an even count takes the mean of the middle two.
pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    match sorted.len() {
        0 => None,
        count if count % 2 == 1 => Some(sorted[middle]),
        _ => Some((sorted[middle - 1] + sorted[middle]) / 2.0),
    }
}

/// The entry of largest error magnitude; ties go to the first in the file.
pub fn worst<'a>(entries: &[&'a Entry]) -> Option<&'a Entry> {
    let mut found: Option<&Entry> = None;
    for entry in entries {
        if found.is_none_or(|held| entry.error.abs() > held.error.abs()) {
            found = Some(entry);
        }
    }
    found
}

pub fn summarize(entries: &[&Entry]) -> Option<Summary> {
    let errors: Vec<f64> = entries.iter().map(|entry| entry.error).collect();
    let magnitudes: Vec<f64> = errors.iter().map(|error| error.abs()).collect();
    Some(Summary {
        count: entries.len(),
        median: median(&errors)?,
        median_magnitude: median(&magnitudes)?,
        worst: worst(entries)?.clone(),
    })
}

/// Overall groups (delay, slew, both), then each cell's in name order.
pub fn groups(entries: &[Entry]) -> Vec<Group> {
    let cells: BTreeSet<&str> = entries.iter().map(|entry| entry.cell.as_str()).collect();
    let mut groups = Vec::new();
    for cell in std::iter::once(None).chain(cells.into_iter().map(Some)) {
        for kind in [Some(Kind::Delay), Some(Kind::Slew), None] {
            let chosen: Vec<&Entry> = entries
                .iter()
                .filter(|entry| cell.is_none_or(|cell| entry.cell == cell) && kind.is_none_or(|kind| entry.kind == kind))
                .collect();
            if let Some(summary) = summarize(&chosen) {
                groups.push(Group { cell: cell.map(str::to_string), kind, summary });
            }
        }
    }
    groups
}

/// Range of whole bins from the bin edge at or below the least value to the first edge above the largest.
pub fn bin_range(values: &[f64], width: f64) -> Option<(f64, usize)> {
    let least = values.iter().copied().reduce(f64::min)?;
    let most = values.iter().copied().reduce(f64::max)?;
    let first = (least / width).floor();
    let past = (most / width).floor() + 1.0;
    Some((first * width, (past - first) as usize))
}

/// Count `values` into bins that are closed below, the last one closed at both ends.
pub fn count_bins(values: &[f64], low: f64, width: f64, bins: usize) -> Bins {
    let mut counts = vec![0; bins];
    let (mut below, mut above) = (0, 0);
    let high = low + width * bins as f64;
    for value in values {
        if *value < low {
            below += 1;
        } else if *value > high {
            above += 1;
        } else {
            let bin = (((value - low) / width).floor() as usize).min(bins - 1);
            counts[bin] += 1;
        }
    }
    Bins { low, width, counts, below, above }
}

/// Percent with its sign and a true minus, to two decimals.
pub fn signed(value: f64) -> String {
    signed_to(value, 2)
}

fn signed_to(value: f64, decimals: usize) -> String {
    let text = format!("{value:+.decimals$}%");
    text.replacen('-', "\u{2212}", 1)
}

fn thousands(count: usize) -> String {
    let digits = count.to_string();
    let mut text = String::new();
    for (position, digit) in digits.chars().enumerate() {
        if position > 0 && (digits.len() - position).is_multiple_of(3) {
            text.push(',');
        }
        text.push(digit);
    }
    text
}

fn plot_error<E: std::fmt::Debug>(error: E) -> anyhow::Error {
    anyhow!("cannot draw the histogram: {error:?}")
}

/// One series of the picture.
struct Series {
    kind: Kind,
    bins: Bins,
    median: f64,
    least: f64,
    most: f64,
    color: RGBColor,
}

fn draw<DB: DrawingBackend>(root: &DrawingArea<DB, Shift>, corner: &str, series: &[Series]) -> Result<()> {
    let (low, high) = (series[0].bins.low, series[0].bins.high());
    let tallest = series.iter().flat_map(|one| one.bins.counts.iter().copied()).max().unwrap_or(0).max(1);
    let top = tallest as f64 * 1.12;

    // Set up the frame
    root.fill(&WHITE).map_err(plot_error)?;
    let mut chart = ChartBuilder::on(root)
        .caption(format!("Liberty against the kit's tables at {corner}"), ("sans-serif", 24))
        .margin(14)
        .x_label_area_size(50)
        .y_label_area_size(72)
        .build_cartesian_2d(low..high, 0.0..top)
        .map_err(plot_error)?;

    // Draw the axes
    chart
        .configure_mesh()
        .x_desc("Error (own \u{2212} kit)/kit (%)")
        .y_desc(format!("Entries per {BIN_WIDTH}% bin"))
        .x_labels(18)
        .x_label_formatter(&|value| format!("{value:.0}").replacen('-', "\u{2212}", 1))
        .y_label_formatter(&|value| format!("{value:.0}"))
        .x_max_light_lines(0)
        .y_max_light_lines(1)
        .axis_desc_style(("sans-serif", 18))
        .label_style(("sans-serif", 14))
        .light_line_style(RGBColor(235, 235, 235))
        .draw()
        .map_err(plot_error)?;

    // Draw each series as shaded bars with a step outline
    for one in series {
        let color = one.color;
        let bars = one.bins.counts.iter().enumerate().filter(|(_, count)| **count > 0).map(|(bin, count)| {
            let left = one.bins.low + one.bins.width * bin as f64;
            Rectangle::new([(left, 0.0), (left + one.bins.width, *count as f64)], color.mix(0.3).filled())
        });
        chart.draw_series(bars).map_err(plot_error)?;

        let mut outline = vec![(one.bins.low, 0.0)];
        for (bin, count) in one.bins.counts.iter().enumerate() {
            let left = one.bins.low + one.bins.width * bin as f64;
            outline.push((left, *count as f64));
            outline.push((left + one.bins.width, *count as f64));
        }
        outline.push((one.bins.high(), 0.0));
        let entries: usize = one.bins.total();
        chart
            .draw_series(LineSeries::new(outline, color.stroke_width(2)))
            .map_err(plot_error)?
            .label(format!("{} ({} entries)", one.kind.name(), thousands(entries)))
            .legend(move |(x, y)| Rectangle::new([(x, y - 6), (x + 20, y + 6)], color.mix(0.3).filled().stroke_width(2)));
    }

    // Mark each median, the lesser labelled to the left of its line
    let lower = series.iter().enumerate().min_by(|left, right| left.1.median.total_cmp(&right.1.median)).map(|(order, _)| order);
    for (order, one) in series.iter().enumerate() {
        let color = one.color;
        chart
            .draw_series(DashedLineSeries::new([(one.median, 0.0), (one.median, top)], 8, 5, color.stroke_width(2)))
            .map_err(plot_error)?;
        let left_side = Some(order) == lower;
        let (anchor, shift) = if left_side { (HPos::Right, -6) } else { (HPos::Left, 6) };
        let style = ("sans-serif", 15).into_font().color(&color).pos(Pos::new(anchor, VPos::Top));
        let label = format!("{} median {}", one.kind.name(), signed(one.median));
        chart
            .draw_series(std::iter::once(EmptyElement::at((one.median, top)) + Text::new(label, (shift, 6), style)))
            .map_err(plot_error)?;
    }

    // Say under the legend where the extreme entries lie, because their bins are too low to see
    let least = series.iter().flat_map(|one| [one.least, one.most]).fold(f64::INFINITY, f64::min);
    let most = series.iter().flat_map(|one| [one.least, one.most]).fold(f64::NEG_INFINITY, f64::max);
    let style = ("sans-serif", 14).into_font().color(&BLACK).pos(Pos::new(HPos::Right, VPos::Top));
    for (row, note) in ["Every entry lies in a bin,".to_string(), format!("from {} to {}", signed(least), signed(most))].into_iter().enumerate() {
        chart
            .draw_series(std::iter::once(EmptyElement::at((high, top)) + Text::new(note, (-12, 76 + 18 * row as i32), style.clone())))
            .map_err(plot_error)?;
    }

    // Draw the legend
    chart
        .configure_series_labels()
        .position(SeriesLabelPosition::UpperRight)
        .background_style(WHITE.mix(0.9))
        .border_style(BLACK)
        .label_font(("sans-serif", 15))
        .draw()
        .map_err(plot_error)?;
    Ok(())
}

/// The histogram as SVG text, with the generator comment behind the opening tag.
pub fn render(entries: &[Entry], corner: &str, input: &Path) -> Result<String> {
    let errors: Vec<f64> = entries.iter().map(|entry| entry.error).collect();
    let (low, bins) = bin_range(&errors, BIN_WIDTH).ok_or_else(|| anyhow!("no entries to draw"))?;
    let mut series = Vec::new();
    for (kind, color) in Kind::ALL.into_iter().zip([COLORS[0], COLORS[1]]) {
        let values: Vec<f64> = entries.iter().filter(|entry| entry.kind == kind).map(|entry| entry.error).collect();
        let Some(middle) = median(&values) else { bail!("no {} entries to draw", kind.name().to_lowercase()) };
        let counted = count_bins(&values, low, BIN_WIDTH, bins);
        if counted.below + counted.above > 0 {
            bail!("{} {} entries fall outside the bins", counted.below + counted.above, kind.name().to_lowercase());
        }
        let least = values.iter().copied().fold(f64::INFINITY, f64::min);
        let most = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        series.push(Series { kind, bins: counted, median: middle, least, most, color });
    }

    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, (WIDTH, HEIGHT)).into_drawing_area();
        draw(&root, corner, &series)?;
        root.present().map_err(plot_error)?;
    }
    let tag_end = text
        .find("<svg")
        .and_then(|start| text[start..].find('>').map(|end| start + end + 1))
        .ok_or_else(|| anyhow!("the SVG backend wrote no <svg> tag"))?;
    let comment = format!("\n<!-- Generated by sharq histogram from commit {COMMIT} on {}; do not edit -->", input.display());
    text.insert_str(tag_end, &comment);
    Ok(text)
}

fn place(entry: &Entry, with_cell: bool) -> String {
    let cell = if with_cell { format!("{} ", entry.cell) } else { String::new() };
    format!("{cell}{} {} at index {} (line {})", entry.arc, entry.table, entry.index, entry.line)
}

/// The report of medians and worsts as Markdown.
pub fn report(entries: &[Entry], corner: &str, input: &Path, run: &str, picture: &str) -> Result<String> {
    let errors: Vec<f64> = entries.iter().map(|entry| entry.error).collect();
    let (low, bins) = bin_range(&errors, BIN_WIDTH).ok_or_else(|| anyhow!("no entries to report"))?;
    let high = low + BIN_WIDTH * bins as f64;
    let groups = groups(entries);
    let kind_name = |kind: Option<Kind>| kind.map_or("Both", Kind::name);

    let mut text = String::new();
    writeln!(text, "Generated by `sharq histogram` from commit {COMMIT} on `{}`; do not edit.", input.display())?;
    writeln!(text)?;
    writeln!(text, "# Liberty against the kit's tables at {corner}")?;
    writeln!(text)?;
    writeln!(
        text,
        "The entries come from signoff's `reference` check ({run}). It compares every delay and slew entry of the library with the kit's table at the same index. Each error is (own \u{2212} kit)/kit in percent. The worst error is the one of largest magnitude, with its sign, and the median magnitude is the median of the errors without their signs. `{picture}` shows the errors in bins of {BIN_WIDTH}% from {} to {}, which hold all {} entries.",
        signed_to(low, 0),
        signed_to(high, 0),
        thousands(entries.len())
    )?;

    // Write the overall table
    writeln!(text)?;
    writeln!(text, "## Overall")?;
    writeln!(text)?;
    writeln!(text, "| Tables | Entries | Median | Median magnitude | Worst | Where |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for group in groups.iter().filter(|group| group.cell.is_none()) {
        let summary = &group.summary;
        writeln!(
            text,
            "| {} | {} | {} | {:.2}% | {} | {} |",
            kind_name(group.kind),
            thousands(summary.count),
            signed(summary.median),
            summary.median_magnitude,
            signed(summary.worst.error),
            place(&summary.worst, true)
        )?;
    }

    // Write one row a cell and table kind
    writeln!(text)?;
    writeln!(text, "## By cell")?;
    writeln!(text)?;
    writeln!(text, "| Cell | Tables | Entries | Median | Median magnitude | Worst | Where |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    for group in groups.iter().filter(|group| group.cell.is_some()) {
        let summary = &group.summary;
        writeln!(
            text,
            "| {} | {} | {} | {} | {:.2}% | {} | {} |",
            group.cell.as_deref().unwrap_or_default(),
            kind_name(group.kind),
            thousands(summary.count),
            signed(summary.median),
            summary.median_magnitude,
            signed(summary.worst.error),
            place(&summary.worst, false)
        )?;
    }
    Ok(text)
}

fn write_file(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent)?;
    }
    fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// Settings of `sharq histogram`.
pub struct HistogramOptions {
    pub reference: Option<PathBuf>,
    pub corner: String,
    pub run: Option<String>,
    pub out: PathBuf,
}

/// Default input: the reference file of signoff's run folder.
pub fn default_reference(corner: &str) -> PathBuf {
    PathBuf::from(format!("build/signoff/sharq/models/reference.{corner}.csv"))
}

pub fn histogram_command(args: HistogramOptions) -> Result<()> {
    let input = args.reference.unwrap_or_else(|| default_reference(&args.corner));
    let entries = read_entries(&input)?;
    println!("{} entries read from {}", entries.len(), input.display());

    // Draw the picture and write the report
    let picture = format!("reference_{}.svg", args.corner);
    let run = args.run.unwrap_or_else(|| input.display().to_string());
    let svg = render(&entries, &args.corner, &input)?;
    let markdown = report(&entries, &args.corner, &input, &run, &picture)?;
    let (svg_path, report_path) = (args.out.join(&picture), args.out.join("reference.md"));
    write_file(&svg_path, &svg)?;
    write_file(&report_path, &markdown)?;

    for group in groups(&entries).iter().filter(|group| group.cell.is_none()) {
        let summary = &group.summary;
        println!(
            "{}: {} entries, median {}, median magnitude {:.2}%, worst {} at {}",
            group.kind.map_or("Both", Kind::name),
            summary.count,
            signed(summary.median),
            summary.median_magnitude,
            signed(summary.worst.error),
            place(&summary.worst, true)
        );
    }
    println!("wrote {} and {}", svg_path.display(), report_path.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn entry(cell: &str, kind: Kind, error: f64, line: u64) -> Entry {
        let table = if kind == Kind::Delay { "cell_rise" } else { "rise_transition" };
        Entry {
            cell: cell.to_string(),
            arc: "A-Y".to_string(),
            table: table.to_string(),
            index: "0 0".to_string(),
            kind,
            error,
            line,
        }
    }

    fn fixture() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/reference/reference.typ_1p20V_25C.csv")
    }

    /// Write `text` to a file of its own and read it back.
    fn read_text(name: &str, text: &str) -> Result<Vec<Entry>> {
        let folder = std::env::temp_dir().join(format!("sharq_histogram_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("{name}.csv"));
        fs::write(&path, text).unwrap();
        let result = read_entries(&path);
        fs::remove_file(&path).unwrap();
        result
    }

    fn refusal(name: &str, text: &str) -> String {
        let error = format!("{:#}", read_text(name, text).unwrap_err());
        println!("{name}: {error}");
        error
    }

    const GOOD_HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

    #[test]
    fn the_median_of_an_even_count_is_the_mean_of_the_middle_two() {
        println!("medians of 4, 3 and 1 values in two orders");
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), Some(2.5));
        assert_eq!(median(&[1.0, 2.0, 3.0, 10.0]), Some(2.5));
        assert_eq!(median(&[3.0, -1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[2.0, 3.0, -1.0]), Some(2.0));
        assert_eq!(median(&[-7.5]), Some(-7.5));
        assert_eq!(median(&[]), None);
    }

    #[test]
    fn the_worst_is_the_largest_magnitude_with_its_sign_in_either_order() {
        println!("worst of -9% and +8%, and of +9.5% and -9%, both orders");
        let minus_nine = entry("c", Kind::Delay, -9.0, 2);
        let plus_eight = entry("c", Kind::Delay, 8.0, 3);
        assert_eq!(worst(&[&minus_nine, &plus_eight]).unwrap().error, -9.0);
        assert_eq!(worst(&[&plus_eight, &minus_nine]).unwrap().error, -9.0);

        let plus_more = entry("c", Kind::Delay, 9.5, 4);
        assert_eq!(worst(&[&minus_nine, &plus_more]).unwrap().error, 9.5);
        assert_eq!(worst(&[&plus_more, &minus_nine]).unwrap().error, 9.5);
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn each_group_gets_its_own_median_and_worst_in_either_order() {
        println!("two cells, two kinds, entries given forwards and backwards");
        let forwards = vec![
            entry("a", Kind::Delay, 1.0, 2),
            entry("a", Kind::Delay, -9.0, 3),
            entry("a", Kind::Delay, 8.0, 4),
            entry("a", Kind::Slew, 2.0, 5),
            entry("a", Kind::Slew, 4.0, 6),
            entry("b", Kind::Delay, -3.0, 7),
            entry("b", Kind::Slew, 12.0, 8),
            entry("b", Kind::Slew, -11.0, 9),
        ];
        let backwards: Vec<Entry> = forwards.iter().rev().cloned().collect();
        for entries in [forwards, backwards] {
            let found = groups(&entries);
            let pick = |cell: Option<&str>, kind: Option<Kind>| {
                found.iter().find(|group| group.cell.as_deref() == cell && group.kind == kind).unwrap().summary.clone()
            };

            let delay_a = pick(Some("a"), Some(Kind::Delay));
            assert_eq!((delay_a.count, delay_a.median, delay_a.worst.error), (3, 1.0, -9.0));
            let slew_a = pick(Some("a"), Some(Kind::Slew));
            assert_eq!((slew_a.median, slew_a.worst.error), (3.0, 4.0));
            let slew_b = pick(Some("b"), Some(Kind::Slew));
            assert_eq!((slew_b.median, slew_b.median_magnitude, slew_b.worst.error), (0.5, 11.5, 12.0));

            let delay = pick(None, Some(Kind::Delay));
            assert_eq!((delay.count, delay.median, delay.worst.error), (4, -1.0, -9.0));
            let both = pick(None, None);
            assert_eq!((both.count, both.median, both.median_magnitude, both.worst.error), (8, 1.5, 6.0, 12.0));
            assert_eq!(found.len(), 9);
        }
    }

    #[test]
    fn the_fixture_gives_the_worked_median_and_worst() {
        println!("reading {}", fixture().display());
        let entries = read_entries(&fixture()).unwrap();
        assert_eq!(entries.len(), 22);
        let found = groups(&entries);
        let pick = |cell: Option<&str>, kind: Option<Kind>| {
            found.iter().find(|group| group.cell.as_deref() == cell && group.kind == kind).unwrap().summary.clone()
        };
        let close = |found: f64, expected: f64| assert!((found - expected).abs() < 1e-9, "{found} against {expected}");

        // Delays of sg13g2_inv_8: the fifth of nine sorted errors is line 5 (cell_fall 0 3)
        let delay = pick(Some("sg13g2_inv_8"), Some(Kind::Delay));
        assert_eq!(delay.count, 9);
        close(delay.median, (23.0505 - 25.0778) / 25.0778 * 100.0);
        assert_eq!(delay.worst.line, 10);
        close(delay.worst.error, (142.02 - 112.62) / 112.62 * 100.0);

        // Slews of sg13g2_inv_8: the fifth of nine is line 15, and −26.02% beats +19.53%
        let slew = pick(Some("sg13g2_inv_8"), Some(Kind::Slew));
        close(slew.median, (21.55 - 24.7597) / 24.7597 * 100.0);
        close(slew.worst.error, (6.06841 - 8.20287) / 8.20287 * 100.0);

        // sg13g2_nand2b_1 has four delays, so its median is the mean of lines 21 and 23
        let nand = pick(Some("sg13g2_nand2b_1"), Some(Kind::Delay));
        close(nand.median, ((234.776 - 200.948) / 200.948 + (314.851 - 263.533) / 263.533) * 50.0);

        // All 22: the mean of the 11th and 12th, lines 7 and 19, and +26.11% beats −26.02%
        let both = pick(None, None);
        close(both.median, ((63.6107 - 68.3698) / 68.3698 + (207.219 - 191.443) / 191.443) * 50.0);
        assert_eq!(both.worst.line, 10);
        println!("median {} and worst {}", signed(both.median), signed(both.worst.error));
    }

    #[test]
    fn a_missing_file_is_refused() {
        let path = std::env::temp_dir().join("sharq_histogram_absent/reference.nokit.csv");
        let error = read_entries(&path).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("reference.nokit.csv is missing"), "{error}");
    }

    #[test]
    fn a_wrong_header_is_refused() {
        let error = refusal("header", "cell,arc,timing_type,table,index,kit_ps,own_ps\nc,A-Y,combinational,cell_rise,0 0,1,2\n");
        assert!(error.contains("header.csv:1: the header is `cell,arc,timing_type,table,index,kit_ps,own_ps`"), "{error}");
    }

    #[test]
    fn an_unparsed_number_is_refused() {
        let error = refusal("own", &format!("{GOOD_HEADER}c,A-Y,combinational,cell_rise,0 0,10,11\nc,A-Y,combinational,cell_rise,0 1,1O.5,11\n"));
        assert!(error.contains("own.csv:3: own_ps `1O.5` is not a finite number"), "{error}");
        let error = refusal("kit", &format!("{GOOD_HEADER}c,A-Y,combinational,cell_rise,0 0,10,\n"));
        assert!(error.contains("kit.csv:2: kit_ps `` is not a finite number"), "{error}");
        let error = refusal("nan", &format!("{GOOD_HEADER}c,A-Y,combinational,cell_rise,0 0,NaN,11\n"));
        assert!(error.contains("nan.csv:2: own_ps `NaN` is not a finite number"), "{error}");
    }

    #[test]
    fn a_kit_entry_of_zero_or_less_is_refused() {
        let error = refusal("zero", &format!("{GOOD_HEADER}c,A-Y,combinational,cell_rise,0 0,10,0\n"));
        assert!(error.contains("zero.csv:2: kit_ps is 0, and an error needs a kit entry above zero"), "{error}");
        let error = refusal("negative", &format!("{GOOD_HEADER}c,A-Y,combinational,cell_rise,0 0,10,11\nc,A-Y,combinational,cell_fall,0 0,10,-1e-3\n"));
        assert!(error.contains("negative.csv:3: kit_ps is -0.001"), "{error}");
        println!("a kit entry just above zero is taken");
        let entries = read_text("small", &format!("{GOOD_HEADER}c,A-Y,combinational,cell_rise,0 0,2e-3,1e-3\n")).unwrap();
        assert!((entries[0].error - 100.0).abs() < 1e-9, "{entries:?}");
    }

    #[test]
    fn an_unknown_table_is_refused() {
        let error = refusal("table", &format!("{GOOD_HEADER}c,A-Y,combinational,cell_rise,0 0,10,11\nc,A-Y,combinational,rise_power,0 0,10,11\n"));
        assert!(error.contains("table.csv:3: unknown table `rise_power`"), "{error}");
    }

    #[test]
    fn a_short_row_is_refused() {
        let error = refusal("short", &format!("{GOOD_HEADER}c,A-Y,combinational,cell_rise,10,11\n"));
        assert!(error.contains("short.csv:2: 6 fields, not 7"), "{error}");
    }

    #[test]
    fn an_empty_file_is_refused() {
        let error = refusal("empty", "");
        assert!(error.contains("empty.csv:1: the file is empty"), "{error}");
        let error = refusal("bare", GOOD_HEADER);
        assert!(error.contains("bare.csv:2: no entries below the header"), "{error}");
    }

    #[test]
    fn bin_counts_add_up_to_the_entries_with_values_on_the_edges() {
        println!("values on the lowest edge, inner edges and the largest value on an edge");
        let values = [-2.0, -1.0, -0.5, 0.0, 0.999, 1.0, 2.5, 3.0];
        let (low, bins) = bin_range(&values, 1.0).unwrap();
        assert_eq!((low, bins), (-2.0, 6));
        let counted = count_bins(&values, low, 1.0, bins);
        assert_eq!(counted.counts, [1, 2, 2, 1, 1, 1]);
        assert_eq!((counted.below, counted.above), (0, 0));
        assert_eq!(counted.total(), values.len());
        assert_eq!(counted.counts.iter().sum::<usize>(), values.len());

        println!("a fixed range: the top edge is in the last bin, and values beyond it are counted, not dropped");
        let counted = count_bins(&values, -1.0, 1.0, 3);
        assert_eq!(counted.counts, [2, 2, 1]);
        assert_eq!((counted.below, counted.above), (1, 2));
        assert_eq!(counted.total(), values.len());

        println!("one value alone, and negative values only");
        let (low, bins) = bin_range(&[-4.0], 1.0).unwrap();
        assert_eq!(count_bins(&[-4.0], low, 1.0, bins).counts, [1]);
        let (low, bins) = bin_range(&[-3.2, -0.1], 1.0).unwrap();
        assert_eq!((low, bins), (-4.0, 4));
        assert_eq!(count_bins(&[-3.2, -0.1], low, 1.0, bins).counts, [1, 0, 0, 1]);
    }

    #[test]
    fn the_picture_and_report_name_their_generator_medians_and_input() {
        let entries = read_entries(&fixture()).unwrap();
        let input = Path::new("tests/fixtures/reference/reference.typ_1p20V_25C.csv");
        let svg = render(&entries, "typ_1p20V_25C", input).unwrap();
        assert_eq!(svg, render(&entries, "typ_1p20V_25C", input).unwrap());
        let opening = svg.find("<svg").unwrap();
        assert!(svg[opening..].contains(&format!("<!-- Generated by sharq histogram from commit {COMMIT} on {}", input.display())));
        assert!(svg.contains("Delay median +8.87%") && svg.contains("Slew median \u{2212}12.96%"), "{svg}");
        assert!(svg.contains("Delay (13 entries)") && svg.contains("Slew (9 entries)"), "{svg}");

        let text = report(&entries, "typ_1p20V_25C", input, "case run", "reference_typ_1p20V_25C.svg").unwrap();
        println!("{text}");
        let first = text.lines().next().unwrap();
        assert_eq!(first, format!("Generated by `sharq histogram` from commit {COMMIT} on `{}`; do not edit.", input.display()));
        assert!(text.contains("(case run)"), "{text}");
        assert!(text.contains("bins of 1% from \u{2212}27% to +27%, which hold all 22 entries"), "{text}");
        assert!(text.contains("| Both | 22 | +0.64% |"), "{text}");
        assert!(text.contains("| sg13g2_inv_8 | Slew | 9 | \u{2212}12.96% | 19.43% | \u{2212}26.02% | A-Y fall_transition at index 0 1 (line 12) |"), "{text}");
    }
}
