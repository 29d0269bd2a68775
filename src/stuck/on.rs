//! Stuck-on faults

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use crate::cell::{Cell, flat_net};
use crate::deck;
use crate::kit::{self, Corner, Kit};
use crate::logic;
use crate::results;
use crate::run::{self, Job};
use crate::study::{Study, duration, runs_folder};

/// What a results file holds, for its generator line.
pub const RESULTS_WHAT: &str = "output level and supply current of every stuck-on fault";

/// First line of the results file of `corner`.
pub fn results_title(corner: &Corner) -> String {
    results::generator_line("stuck on", &results::corner_place(corner), RESULTS_WHAT)
}

/// Columns of the results file, in order.
pub const HEADER: [&str; 10] = [
    "cell",
    "device",
    "vector",
    "level_v",
    "fault_free_v",
    "supply_ua",
    "fault_free_ua",
    "limit_ua",
    "logic",
    "current",
];

/// Run folder of the fault-free cell, beside one folder a device.
pub const FAULT_FREE: &str = "fault_free";

/// A supply current above this multiple of the largest fault-free one detects the fault.
pub const CURRENT_FACTOR: f64 = 10.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Flag {
    Yes,
    No,
}

impl Flag {
    pub fn of(detected: bool) -> Flag {
        if detected { Flag::Yes } else { Flag::No }
    }

    pub fn is_yes(self) -> bool {
        self == Flag::Yes
    }

    pub fn text(self) -> &'static str {
        match self {
            Flag::Yes => "yes",
            Flag::No => "no",
        }
    }
}

/// One row of `stuck_on_CORNER.csv`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StuckOnRow {
    pub cell: String,
    pub device: String,
    pub vector: String,
    pub level_v: f64,
    pub fault_free_v: f64,
    pub supply_ua: f64,
    pub fault_free_ua: f64,
    pub limit_ua: f64,
    pub logic: Flag,
    pub current: Flag,
}

/// Output level and supply current at one vector.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub level_v: f64,
    pub supply_ua: f64,
}

/// Current limit of a cell at a corner (µA): ten times its largest fault-free current.
pub fn limit_ua(fault_free_ua: &[f64]) -> Result<f64> {
    if let Some(bad) = fault_free_ua.iter().find(|current| !current.is_finite()) {
        bail!("fault-free current {bad} µA is not a number");
    }
    let Some(largest) = fault_free_ua.iter().copied().reduce(f64::max) else {
        bail!("no fault-free current to set the limit from");
    };
    if largest <= 0.0 {
        bail!("the largest fault-free current is {largest} µA, so no current limit can be set");
    }
    Ok(CURRENT_FACTOR * largest)
}

/// High or low against half the supply, as `nodes` decides it.
fn is_high(level_v: f64, vdd: f64) -> bool {
    level_v >= vdd / 2.0
}

/// The fault shows at the output: its level lies on the other side of VDD/2 from the fault-free one.
pub fn detected_by_logic(level_v: f64, fault_free_v: f64, vdd: f64) -> bool {
    is_high(level_v, vdd) != is_high(fault_free_v, vdd)
}

/// The fault shows in the supply current.
pub fn detected_by_current(supply_ua: f64, limit_ua: f64) -> bool {
    supply_ua > limit_ua
}

/// A value as the results file holds it, seven significant digits.
pub fn written(value: f64) -> f64 {
    number_text(value).parse().expect("a formatted number parses")
}

fn number_text(value: f64) -> String {
    format!("{value:.6e}")
}

/// Devices of a cell in name order, the order of the results file.
pub fn device_names(cell: &Cell) -> Vec<&str> {
    let mut names: Vec<&str> = cell.transistors.iter().map(|t| t.name.as_str()).collect();
    names.sort();
    names
}

/// Operating point of `cell` (faulty or not) at every vector, in one ngspice run.
pub fn measure(kit: &Kit, cell: &Cell, corner: &Corner, fault: &str, folder: &Path) -> Result<Vec<Point>> {
    let inputs = cell.inputs();
    let outputs = cell.outputs();
    let [output] = outputs.as_slice() else {
        bail!("{} has {} outputs; stuck-on runs take cells with one", cell.name, outputs.len());
    };
    let vectors = logic::all_vectors(cell);

    // Write the sources and one operating point a vector
    let sources: String = inputs
        .iter()
        .map(|pin| format!("vin_{pin} {} 0 0\n", flat_net("dut", pin)))
        .collect();
    let mut blocks = String::new();
    for (index, vector) in vectors.iter().enumerate() {
        for (pin, bit) in inputs.iter().zip(&vector.bits) {
            let level = if *bit { corner.vdd } else { 0.0 };
            writeln!(blocks, "alter vin_{pin} dc = {level}")?;
        }
        writeln!(blocks, "op")?;
        writeln!(blocks, "let level_{index} = v({})", flat_net("dut", output))?;
        writeln!(blocks, "let supply_{index} = -i(vdd_cell)")?;
        writeln!(blocks, "print level_{index} supply_{index}")?;
    }
    let text = deck::fill(
        deck::STUCK_ON,
        &deck::values([
            ("cell", cell.name.clone()),
            ("fault", fault.to_string()),
            ("corner", corner.name.clone()),
            ("models", kit.model_lines(corner)),
            ("vdd", format!("{}", corner.vdd)),
            ("sources", sources),
            ("cell_lines", cell.emit("dut", &|net| flat_net("dut", net))),
            ("vectors", blocks),
        ]),
    )?;
    let outcome = run::run_job(&Job { folder: folder.to_path_buf(), deck: text }, &kit.pdk_root, &[])?;

    (0..vectors.len())
        .map(|index| {
            Ok(Point {
                level_v: outcome.get(&format!("level_{index}"))?,
                supply_ua: outcome.get(&format!("supply_{index}"))? * 1e6,
            })
        })
        .collect()
}

/// Rows of one cell from its fault-free points and the points of each device stuck on.
///
/// Every value is rounded as the file holds it before the rules are applied, so a
/// reader of the file reaches the same `logic` and `current`.
pub fn rows(cell: &Cell, vdd: f64, fault_free: &[Point], faults: &[(&str, Vec<Point>)]) -> Result<Vec<StuckOnRow>> {
    let inputs = cell.inputs();
    let labels: Vec<String> = logic::all_vectors(cell).iter().map(|vector| vector.label(&inputs)).collect();
    if fault_free.len() != labels.len() {
        bail!("{}: {} fault-free points for {} vectors", cell.name, fault_free.len(), labels.len());
    }
    let currents: Vec<f64> = fault_free.iter().map(|point| written(point.supply_ua)).collect();
    let limit = written(limit_ua(&currents).with_context(|| format!("{} fault-free", cell.name))?);

    let mut rows = Vec::new();
    for (device, points) in faults {
        if points.len() != labels.len() {
            bail!("{} {device}: {} points for {} vectors", cell.name, points.len(), labels.len());
        }
        for ((label, point), free) in labels.iter().zip(points).zip(fault_free) {
            let level_v = written(point.level_v);
            let fault_free_v = written(free.level_v);
            let supply_ua = written(point.supply_ua);
            rows.push(StuckOnRow {
                cell: cell.name.clone(),
                device: device.to_string(),
                vector: label.clone(),
                level_v,
                fault_free_v,
                supply_ua,
                fault_free_ua: written(free.supply_ua),
                limit_ua: limit,
                logic: Flag::of(detected_by_logic(level_v, fault_free_v, vdd)),
                current: Flag::of(detected_by_current(supply_ua, limit)),
            });
        }
    }
    Ok(rows)
}

/// Run the fault-free cell and every device stuck on, one folder each under `folder`.
pub fn run_cell(kit: &Kit, cell: &Cell, corner: &Corner, folder: &Path) -> Result<Vec<StuckOnRow>> {
    let devices = device_names(cell);
    let mut runs: Vec<Option<&str>> = vec![None];
    runs.extend(devices.iter().map(|device| Some(*device)));

    let measured: Vec<Vec<Point>> = runs
        .par_iter()
        .map(|device| match device {
            None => measure(kit, cell, corner, "fault-free", &folder.join(FAULT_FREE))
                .with_context(|| format!("{} fault-free at {}", cell.name, corner.name)),
            Some(device) => {
                let faulty = cell.with_gate_on(device)?;
                measure(kit, &faulty, corner, &format!("{device} stuck on"), &folder.join(device))
                    .with_context(|| format!("{} {device} stuck on at {}", cell.name, corner.name))
            }
        })
        .collect::<Result<_>>()?;

    let faults: Vec<(&str, Vec<Point>)> = devices.into_iter().zip(measured[1..].iter().cloned()).collect();
    rows(cell, corner.vdd, &measured[0], &faults)
}

/// Read a results file; lines that start with # are comments.
pub fn read_rows(path: &Path) -> Result<Vec<StuckOnRow>> {
    let mut rows = Vec::new();
    for (line, row) in results::read::<StuckOnRow>(path, Some(&HEADER))? {
        let numbers = [row.level_v, row.fault_free_v, row.supply_ua, row.fault_free_ua, row.limit_ua];
        if numbers.iter().any(|value| !value.is_finite()) {
            bail!("{}:{line}: the row holds a value that is not a finite number", path.display());
        }
        rows.push(row);
    }
    Ok(rows)
}

/// One results file, held by cell and written whole after every change.
#[derive(Debug)]
pub struct ResultsFile {
    pub path: PathBuf,
    pub cells: BTreeMap<String, Vec<StuckOnRow>>,
    title: String,
    /// The file as the run found it
    before: Option<String>,
}

impl ResultsFile {
    /// Read the results file of `corner` at `path` if it exists; a garbled file is refused.
    pub fn open(path: &Path, corner: &Corner) -> Result<ResultsFile> {
        let mut cells: BTreeMap<String, Vec<StuckOnRow>> = BTreeMap::new();
        let mut before = None;
        if path.exists() {
            for row in read_rows(path)? {
                cells.entry(row.cell.clone()).or_default().push(row);
            }
            before = Some(std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?);
        }
        Ok(ResultsFile { path: path.to_path_buf(), cells, title: results_title(corner), before })
    }

    /// Put the rows of one cell in place of any it had.
    pub fn replace(&mut self, cell: &str, rows: Vec<StuckOnRow>) {
        self.cells.insert(cell.to_string(), rows);
    }

    pub fn row_count(&self) -> usize {
        self.cells.values().map(Vec::len).sum()
    }

    /// Write through a temporary file and a rename, so a stopped run never leaves half a file.
    ///
    /// Rows that come out as the run found them are written back with the header they had.
    pub fn write(&self) -> Result<()> {
        let mut text = Vec::new();
        let mut writer = csv::Writer::from_writer(&mut text);
        writer.write_record(HEADER)?;
        for row in self.cells.values().flatten() {
            let numbers = [row.level_v, row.fault_free_v, row.supply_ua, row.fault_free_ua, row.limit_ua].map(number_text);
            let mut record = vec![row.cell.clone(), row.device.clone(), row.vector.clone()];
            record.extend(numbers);
            record.push(row.logic.text().to_string());
            record.push(row.current.text().to_string());
            writer.write_record(&record)?;
        }
        writer.flush()?;
        drop(writer);
        results::write_body(&self.path, &self.title, &String::from_utf8(text)?, self.before.as_deref())
    }
}

/// Settings of `sharq stuck on`.
pub struct StuckOnOptions {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub out: PathBuf,
}

pub fn stuck_on_command(args: StuckOnOptions) -> Result<()> {
    let context = Study::open()?;
    let cells = context.cells(&args.cells)?;
    let corners = kit::select_corners(&context.corners, &args.corners)?;

    // Read the results files before any simulation, so a garbled one stops the run at once
    let mut files = BTreeMap::new();
    for corner in &corners {
        let path = args.out.join(format!("stuck_on_{}.csv", corner.name));
        files.insert(corner.name.clone(), Mutex::new(ResultsFile::open(&path, corner)?));
    }

    // Run every cell at every corner and write its rows as soon as they are in
    let pairs: Vec<(&Corner, &Cell)> = corners.iter().flat_map(|corner| cells.iter().map(move |cell| (corner, cell))).collect();
    let faults: usize = cells.iter().map(|cell| cell.transistors.len()).sum::<usize>() * corners.len();
    eprintln!("stuck on: {} cells at {} corners, {faults} faults", cells.len(), corners.len());
    let started = Instant::now();
    let done = Mutex::new(0usize);
    pairs.par_iter().try_for_each(|(corner, cell)| -> Result<()> {
        let folder = runs_folder(&["stuck_on", &corner.name, &cell.name])?;
        let rows = run_cell(&context.kit, cell, corner, &folder)?;
        let by_logic = rows.iter().filter(|row| row.logic.is_yes()).count();
        let by_current = rows.iter().filter(|row| row.current.is_yes()).count();
        let count = rows.len();
        {
            let mut file = files[&corner.name].lock().expect("results lock");
            file.replace(&cell.name, rows);
            file.write()?;
        }
        let mut done = done.lock().expect("progress lock");
        *done += 1;
        eprintln!(
            "stuck on: {} at {} finished, {count} rows, {by_logic} detect by logic and {by_current} by current; {} of {} done after {}",
            cell.name,
            corner.name,
            *done,
            pairs.len(),
            duration(started.elapsed().as_secs_f64())
        );
        Ok(())
    })?;
    for file in files.values() {
        let file = file.lock().expect("results lock");
        println!("{} rows in {}", file.row_count(), file.path.display());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;
    use crate::cell::tests_support::nand2b;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/stuck_on").join(name)
    }

    fn point(level_v: f64, supply_ua: f64) -> Point {
        Point { level_v, supply_ua }
    }

    #[test]
    fn a_current_just_past_ten_times_the_largest_is_detected() {
        let limit = limit_ua(&[4.0e-5, 1.5e-5, 3.0e-5]).unwrap();
        println!("limit {limit:e} µA");
        assert!(detected_by_current(4.0001e-4, limit));
        assert!(!detected_by_current(3.9999e-4, limit));
        assert!(!detected_by_current(limit, limit));
    }

    #[test]
    fn the_limit_is_ten_times_the_largest_fault_free_current_in_either_order() {
        let rising = limit_ua(&[2.0e-5, 7.0e-5]).unwrap();
        let falling = limit_ua(&[7.0e-5, 2.0e-5]).unwrap();
        println!("limits {rising:e} and {falling:e} µA");
        for limit in [rising, falling] {
            assert!((limit - 7.0e-4).abs() < 1e-12, "{limit:e}");
        }
    }

    #[test]
    fn the_limit_refuses_no_current_or_a_bad_one() {
        assert!(limit_ua(&[]).is_err());
        assert!(limit_ua(&[0.0, -1e-6]).is_err());
        assert!(limit_ua(&[1e-5, f64::NAN]).is_err());
        assert!(limit_ua(&[1e-5, f64::INFINITY]).is_err());
    }

    #[test]
    fn a_level_just_across_half_the_supply_is_detected() {
        // Fault-free 1
        assert!(detected_by_logic(0.5999, 1.2, 1.2));
        assert!(!detected_by_logic(0.6001, 1.2, 1.2));

        // Fault-free 0
        assert!(detected_by_logic(0.3001, 0.0, 0.6));
        assert!(!detected_by_logic(0.2999, 0.0, 0.6));
    }

    #[test]
    fn rows_round_before_they_decide() {
        let cell = nand2b();
        let fault_free = [point(1.2, 5.0e-5), point(2e-7, 1.0e-4), point(1.2, 7.0e-5), point(1.2, 6.0e-5)];
        let just_over = 1.0000004e-3;
        let faults = [("MN2", vec![point(0.85, 147.4), point(2e-7, 1.2e-4), point(1.2, just_over), point(0.59999, 9.0e-5)])];
        let rows = rows(&cell, 1.2, &fault_free, &faults).unwrap();
        for row in &rows {
            println!("{} {} {} V {} µA limit {} µA {} {}", row.device, row.vector, row.level_v, row.supply_ua, row.limit_ua, row.logic.text(), row.current.text());
        }
        assert_eq!(rows.len(), 4);
        assert_eq!(rows[0].vector, "A_N=0 B=0");
        assert_eq!(rows[0].limit_ua, 1.0e-3);
        assert_eq!((rows[0].logic, rows[0].current), (Flag::No, Flag::Yes));

        // Rounded to the limit itself, so not past it
        assert_eq!(rows[2].supply_ua, 1.0e-3);
        assert_eq!(rows[2].current, Flag::No);
        assert_eq!(rows[3].logic, Flag::Yes);
    }

    #[test]
    fn rows_refuse_a_short_run() {
        let cell = nand2b();
        let fault_free = [point(1.2, 5.0e-5); 4];
        assert!(rows(&cell, 1.2, &fault_free[..3], &[]).is_err());
        assert!(rows(&cell, 1.2, &fault_free, &[("MN2", vec![point(1.2, 5.0e-5); 3])]).is_err());
    }

    #[test]
    fn a_missing_or_garbled_results_file_fails_with_file_and_line() {
        let missing = format!("{:#}", read_rows(&case("no_such_file.csv")).unwrap_err());
        println!("{missing}");
        assert!(missing.contains("no_such_file.csv"), "{missing}");

        for (name, line) in [
            ("garbled_number.csv", 7),
            ("garbled_flag.csv", 12),
            ("short_row.csv", 20),
            ("not_finite.csv", 5),
            ("wrong_header.csv", 2),
        ] {
            let error = format!("{:#}", read_rows(&case(name)).unwrap_err());
            println!("{name}: {error}");
            assert!(error.contains(&format!("{name}:{line}:")), "{name}: {error}");
        }
    }

    #[test]
    fn results_files_keep_other_cells_and_round_trip() {
        let folder = std::env::temp_dir().join(format!("sharq_stuck_on_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("stuck_on_typ_1p20V_25C.csv");
        fs::copy(case("complete.csv"), &path).unwrap();

        // Replace one cell and keep the other
        let corner = corner_1p20();
        let mut file = ResultsFile::open(&path, &corner).unwrap();
        let before = file.row_count();
        let mut other = file.cells["sg13g2_nand2b_1"].clone();
        for row in &mut other {
            row.cell = "sg13g2_inv_8".to_string();
        }
        other.truncate(2);
        file.replace("sg13g2_inv_8", other);
        file.write().unwrap();
        let again = ResultsFile::open(&path, &corner).unwrap();
        assert_eq!(again.row_count(), before + 2);
        assert_eq!(again.cells.keys().collect::<Vec<_>>(), ["sg13g2_inv_8", "sg13g2_nand2b_1"]);
        assert!(!folder.join("stuck_on_typ_1p20V_25C.csv.partial").exists());

        // Write what was read, byte for byte
        let text = fs::read_to_string(&path).unwrap();
        again.write().unwrap();
        let rewritten = fs::read_to_string(&path).unwrap();
        fs::remove_dir_all(&folder).unwrap();
        assert!(text.starts_with(&format!("{}\n", results_title(&corner))));
        assert_eq!(rewritten, text);
        let complete = fs::read_to_string(case("complete.csv")).unwrap();
        assert!(text.ends_with(complete.split_once('\n').unwrap().1.split_once('\n').unwrap().1));
    }

    fn corner_1p20() -> Corner {
        Corner { name: "typ_1p20V_25C".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 }
    }

    #[test]
    fn equal_rows_keep_the_header_of_the_run_that_made_them() {
        let folder = std::env::temp_dir().join(format!("sharq_stuck_on_kept_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("stuck_on_typ_1p20V_25C.csv");
        let corner = corner_1p20();
        let complete = fs::read_to_string(case("complete.csv")).unwrap();
        let older = "# Generated by sharq stuck on 0.0.9 from commit 0123456789ab for typ_1p20V_25C, supply 1.20 V, process tt, 25 °C (output level and supply current of every stuck-on fault); do not edit";
        let found = format!("{older}\n{}", complete.split_once('\n').unwrap().1);
        fs::write(&path, &found).unwrap();

        // Rerun the cell to the same rows
        println!("rerun with equal rows");
        let mut file = ResultsFile::open(&path, &corner).unwrap();
        let rows = file.cells["sg13g2_nand2b_1"].clone();
        file.replace("sg13g2_nand2b_1", rows.clone());
        file.write().unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), found);

        // One changed level takes this binary's header
        println!("rerun with one level changed");
        let mut changed = rows;
        changed[0].level_v = 1.1;
        file.replace("sg13g2_nand2b_1", changed);
        file.write().unwrap();
        let text = fs::read_to_string(&path).unwrap();
        fs::remove_dir_all(&folder).unwrap();
        assert!(text.starts_with(&format!("{}\n", results_title(&corner))), "{text}");
        assert!(text.contains(",1.100000e0,"), "{text}");
    }
}
