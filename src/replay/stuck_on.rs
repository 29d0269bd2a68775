//! Independent rerun of the stuck-on rows

use std::collections::BTreeSet;
use std::fs;
use std::path::Path;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use super::verdict::{self, Figures};
use super::{NMOS, PMOS, Setup, Subckt, format_vector, load_subckt, parse_vector};
use crate::run::{self, Job};

/// Columns of `reports/stuck_on_CORNER.csv`, in order.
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

/// One published stuck-on row of the cell under check.
#[derive(Debug, Clone, PartialEq)]
pub struct OnRow {
    pub line: u64,
    pub device: String,
    pub vector: Vec<bool>,
    pub level_v: f64,
    pub fault_free_v: f64,
    pub supply_ua: f64,
    pub fault_free_ua: f64,
    pub limit_ua: f64,
    pub logic: bool,
    pub current: bool,
}

/// What the rerun found.
#[derive(Debug, Clone, Default)]
pub struct Summary {
    /// Published rows rerun
    pub checked: usize,
    /// Largest level difference over the rows, in percent of the supply
    pub level_error_pct: f64,
    /// Largest current difference over the rows, in percent of the published current
    pub current_error_pct: f64,
    /// Rows whose flags or limit disagree with the published numbers, and rows past a bound
    pub misses: Vec<String>,
    /// Published rows of the cell that were not rerun, one text each
    pub unreplayed: Vec<String>,
    /// Rows of the largest level and current differences, with their figures
    pub worst_level: String,
    pub worst_current: String,
}

/// Bounds of the rerun: the output level in percent of the supply, the supply current in percent.
pub const LEVEL_BOUND_PCT: f64 = 5.0;
pub const CURRENT_BOUND_PCT: f64 = 10.0;

impl Summary {
    /// The figures that decide the exit status, with the worst level and current held to their bounds.
    pub fn figures(&self, setup: &Setup) -> Figures {
        let mut past_bounds = Vec::new();
        if self.level_error_pct > LEVEL_BOUND_PCT {
            past_bounds.push(format!("{}: the level lies {:.4}% of the supply from the published one, past {LEVEL_BOUND_PCT}%", self.worst_level, self.level_error_pct));
        }
        if self.current_error_pct > CURRENT_BOUND_PCT {
            past_bounds.push(format!("{}: the current lies {:.4}% from the published one, past {CURRENT_BOUND_PCT}%", self.worst_current, self.current_error_pct));
        }
        Figures {
            check: "stuck-on rerun",
            cell: setup.cell.clone(),
            corner: setup.corner.clone(),
            replayed: self.checked,
            unreplayed: self.unreplayed.clone(),
            misses: self.misses.clone(),
            past_bounds,
            ..Figures::default()
        }
    }
}

/// Read the rows of one cell, checking every row of the file.
pub fn read_rows(path: &Path, subckt: &Subckt) -> Result<Vec<OnRow>> {
    let place = path.display();
    let file = fs::File::open(path).with_context(|| format!("cannot open results {place}"))?;
    let mut reader = csv::ReaderBuilder::new().comment(Some(b'#')).from_reader(file);
    let header = reader.headers().with_context(|| format!("{place}: cannot read the header"))?.clone();
    if header.iter().ne(HEADER.iter().copied()) {
        bail!("{place}: header is \"{}\", expected \"{}\"", header.iter().collect::<Vec<_>>().join(","), HEADER.join(","));
    }

    let inputs = subckt.inputs();
    let mut rows = Vec::new();
    for record in reader.records() {
        let record = record.with_context(|| format!("cannot read {place}"))?;
        let line = record.position().map_or(0, |position| position.line());
        let row = parse_row(&record).with_context(|| format!("{place} line {line}"))?;
        if record.get(0) != Some(subckt.name.as_str()) {
            continue;
        }
        let (device, vector_text, mut row) = row;
        row.line = line;
        row.vector = parse_vector(vector_text, &inputs).with_context(|| format!("{place} line {line}"))?;
        if device_line(subckt, &device).is_none() {
            bail!("{place} line {line}: {device} is not a device of {}", subckt.name);
        }
        row.device = device;
        rows.push(row);
    }
    if rows.is_empty() {
        bail!("cell {} is absent from {place}", subckt.name);
    }
    Ok(rows)
}

fn parse_row(record: &csv::StringRecord) -> Result<(String, &str, OnRow)> {
    let field = |index: usize| record.get(index).unwrap_or("").trim();
    let number = |index: usize| -> Result<f64> {
        field(index)
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .with_context(|| format!("{} is not a number: {:?}", HEADER[index], field(index)))
    };
    let flag = |index: usize| -> Result<bool> {
        match field(index) {
            "yes" => Ok(true),
            "no" => Ok(false),
            other => bail!("{} must be yes or no, not {other:?}", HEADER[index]),
        }
    };
    if record.len() != HEADER.len() {
        bail!("{} fields, expected {}", record.len(), HEADER.len());
    }
    let device = field(1).to_string();
    if device.is_empty() {
        bail!("device is empty");
    }
    let row = OnRow {
        line: 0,
        device: String::new(),
        vector: Vec::new(),
        level_v: number(3)?,
        fault_free_v: number(4)?,
        supply_ua: number(5)?,
        fault_free_ua: number(6)?,
        limit_ua: number(7)?,
        logic: flag(8)?,
        current: flag(9)?,
    };
    Ok((device, record.get(2).unwrap_or("").trim(), row))
}

/// Disagreements between the published flags and limit and the published numbers.
pub fn rule_misses(rows: &[OnRow], vdd: f64) -> Vec<String> {
    let mut misses = Vec::new();
    let largest = rows.iter().map(|row| row.fault_free_ua).fold(f64::NEG_INFINITY, f64::max);
    let limit = 10.0 * largest;
    for row in rows {
        if (row.limit_ua - limit).abs() > 1e-3 * limit.abs() {
            misses.push(format!("line {}: {} limit_ua {} is not ten times the largest fault-free current, {limit}", row.line, row.device, row.limit_ua));
        }
        let logic = (row.level_v >= vdd / 2.0) != (row.fault_free_v >= vdd / 2.0);
        if row.logic != logic {
            misses.push(format!("line {}: {} logic is {} for {} V against {} V", row.line, row.device, yes_no(row.logic), row.level_v, row.fault_free_v));
        }
        if row.current != (row.supply_ua > row.limit_ua) {
            misses.push(format!("line {}: {} current is {} for {} uA against {} uA", row.line, row.device, yes_no(row.current), row.supply_ua, row.limit_ua));
        }
    }
    misses
}

fn yes_no(value: bool) -> &'static str {
    if value { "yes" } else { "no" }
}

/// Index of a device's first line in the subcircuit text, matched without the element letter.
pub(super) fn device_line(subckt: &Subckt, device: &str) -> Option<usize> {
    let key = device.get(1..)?;
    subckt.text.lines().position(|line| {
        line.split_whitespace()
            .next()
            .is_some_and(|name| name.len() > 1 && name[1..].eq_ignore_ascii_case(key) && matches!(&name[..1], "X" | "x" | "M" | "m"))
    })
}

/// The subcircuit text, renamed, with one device's gate moved to its on rail.
pub fn rewire(subckt: &Subckt, device: &str, name: &str) -> Result<String> {
    let index = device_line(subckt, device).with_context(|| format!("{device} is not a device of {}", subckt.name))?;
    let lines: Vec<&str> = subckt.text.lines().collect();
    let words: Vec<&str> = lines[index].split_whitespace().collect();
    let model = subckt
        .devices
        .iter()
        .find(|candidate| candidate.name.eq_ignore_ascii_case(words[0]))
        .map(|candidate| candidate.model.as_str())
        .with_context(|| format!("{} has no model", words[0]))?;
    let rail_name = match model {
        NMOS => "VDD",
        PMOS => "VSS",
        other => bail!("{device} is a {other}, which has no on rail here"),
    };
    let rail = subckt
        .pins
        .iter()
        .find(|pin| pin.eq_ignore_ascii_case(rail_name))
        .with_context(|| format!("{} has no {rail_name} pin", subckt.name))?;
    if words.len() < 5 {
        bail!("the line of {device} does not hold its four terminals");
    }

    // Replace the gate, the second terminal, and rename the subcircuit
    let mut edited: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
    let mut moved = words.clone();
    moved[2] = rail;
    edited[index] = moved.join(" ");
    let first: Vec<&str> = lines[0].split_whitespace().collect();
    let mut renamed = first.clone();
    renamed[1] = name;
    edited[0] = renamed.join(" ");
    Ok(edited.join("\n"))
}

/// Output level and supply current of one copy at one vector.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub level_v: f64,
    pub supply_ua: f64,
}

/// One copy of the cell at every vector in one ngspice run: with `device` stuck on, or fault-free.
pub fn deck(setup: &Setup, subckt: &Subckt, device: Option<&str>, vectors: &[Vec<bool>]) -> Result<String> {
    let header = fs::canonicalize(&setup.header).with_context(|| format!("header {} is missing", setup.header.display()))?;
    let inputs = subckt.inputs();
    let (name, text, what) = match device {
        Some(device) => {
            let name = format!("{}_stuck_on_{}", subckt.name, device.to_ascii_lowercase());
            let text = rewire(subckt, device, &name)?;
            (name, text, format!("with {device} on"))
        }
        None => (subckt.name.clone(), subckt.text.clone(), "fault-free".to_string()),
    };

    // Ports of the copy
    let ports: Vec<String> = subckt
        .pins
        .iter()
        .map(|pin| {
            if pin.eq_ignore_ascii_case("VSS") {
                "0".to_string()
            } else if pin.eq_ignore_ascii_case("VDD") {
                "supply".to_string()
            } else if pin == subckt.output() {
                "out".to_string()
            } else {
                format!("in_{}", pin.to_ascii_lowercase())
            }
        })
        .collect();
    let sources: Vec<String> = inputs.iter().enumerate().map(|(index, input)| format!("vin{index} in_{} 0 0", input.to_ascii_lowercase())).collect();

    // Set the inputs and take an operating point at each vector
    let mut points = String::new();
    for (number, vector) in vectors.iter().enumerate() {
        if vector.len() != inputs.len() {
            bail!("vector {number} has {} bits for the {} inputs of {}", vector.len(), inputs.len(), subckt.name);
        }
        points.push_str(&format!("* {}\n", format_vector(&inputs, vector)));
        for (index, bit) in vector.iter().enumerate() {
            points.push_str(&format!("alter vin{index} dc = {}\n", if *bit { setup.vdd } else { 0.0 }));
        }
        points.push_str(&format!(
            "op\nlet level_{number} = v(out)\nlet current_{number} = -i(vsupply)\nprint level_{number} current_{number}\n"
        ));
    }

    Ok(format!(
        "* SHARQ independent stuck-on run: {cell} {what}, at {count} vectors\n\
         .include \"{header}\"\n\n\
         * Cell cut from the netlist\n\
         {text}\n\n\
         * Supply and inputs\n\
         vsupply supply 0 'vdd'\n\
         {sources}\n\n\
         xcell {ports} {name}\n\n\
         .control\n\
         set num_threads=1\n\
         {points}\
         .endc\n\
         .end\n",
        cell = subckt.name,
        count = vectors.len(),
        header = header.display(),
        sources = sources.join("\n"),
        ports = ports.join(" "),
    ))
}

/// Run one copy at the vectors given and read its level and current at each.
pub fn rerun(setup: &Setup, subckt: &Subckt, device: Option<&str>, vectors: &[Vec<bool>]) -> Result<Vec<Point>> {
    let folder = setup.out_dir.join(format!("stuck_on_{}", setup.cell)).join(device.unwrap_or("fault_free"));
    let job = Job { folder: folder.clone(), deck: deck(setup, subckt, device, vectors)? };
    let outcome = run::run_job(&job, &setup.pdk_root, &[])?;
    let inputs = subckt.inputs();
    let mut points = Vec::new();
    for (number, vector) in vectors.iter().enumerate() {
        let point = Point { level_v: outcome.get(&format!("level_{number}"))?, supply_ua: outcome.get(&format!("current_{number}"))? * 1e6 };

        // A current that does not flow out of the supply means a broken deck, not a figure
        if point.supply_ua <= 0.0 {
            bail!("{}: the supply current at {} is {} uA, not positive", folder.join("run.log").display(), format_vector(&inputs, vector), point.supply_ua);
        }
        points.push(point);
    }
    Ok(points)
}

/// Percent difference of a rerun value from a published one, relative to `scale`.
pub fn error_pct(published: f64, rerun: f64, scale: f64) -> f64 {
    (published - rerun).abs() / scale.abs() * 100.0
}

/// How far one published row lies from its rerun.
#[derive(Debug, Clone, PartialEq)]
pub struct RowError {
    /// Worse of the faulty and fault-free levels, in percent of the supply
    pub level_pct: f64,
    /// Worse of the faulty and fault-free supply currents, in percent of the published current
    pub current_pct: f64,
    /// The row with its published and rerun figures
    pub text: String,
}

/// Compare one row with the faulty and the fault-free copy at its vector.
pub fn judge_row(row: &OnRow, inputs: &[String], faulty: Point, clean: Point, vdd: f64) -> Result<RowError> {
    let place = format!("line {}: {} at {}", row.line, row.device, format_vector(inputs, &row.vector));
    for (name, value) in [("supply_ua", row.supply_ua), ("fault_free_ua", row.fault_free_ua)] {
        if value <= 0.0 {
            bail!("{place}: the published {name} is {value}, and a current error is taken relative to it, so it must be positive");
        }
    }
    Ok(RowError {
        level_pct: error_pct(row.level_v, faulty.level_v, vdd).max(error_pct(row.fault_free_v, clean.level_v, vdd)),
        current_pct: error_pct(row.supply_ua, faulty.supply_ua, row.supply_ua).max(error_pct(row.fault_free_ua, clean.supply_ua, row.fault_free_ua)),
        text: format!(
            "{place}, published {:.6e} V and {:.6e} uA (fault-free {:.6e} V and {:.6e} uA), rerun {:.6e} V and {:.6e} uA (fault-free {:.6e} V and {:.6e} uA)",
            row.level_v, row.supply_ua, row.fault_free_v, row.fault_free_ua, faulty.level_v, faulty.supply_ua, clean.level_v, clean.supply_ua
        ),
    })
}

/// The miss of a row past either bound, naming each bound passed.
pub fn past_bounds(error: &RowError) -> Option<String> {
    let mut past = Vec::new();
    if error.level_pct > LEVEL_BOUND_PCT {
        past.push(format!("the level lies {:.4}% of the supply from the published one, past {LEVEL_BOUND_PCT}%", error.level_pct));
    }
    if error.current_pct > CURRENT_BOUND_PCT {
        past.push(format!("the current lies {:.4}% from the published one, past {CURRENT_BOUND_PCT}%", error.current_pct));
    }
    (!past.is_empty()).then(|| format!("{}: {}", error.text, past.join(", and ")))
}

/// Fold the rows' errors into the summary: the worst of each figure, the first such row on a tie.
pub fn add_errors(summary: &mut Summary, errors: &[RowError]) {
    for error in errors {
        summary.checked += 1;
        if summary.worst_level.is_empty() || error.level_pct > summary.level_error_pct {
            summary.level_error_pct = error.level_pct;
            summary.worst_level = error.text.clone();
        }
        if summary.worst_current.is_empty() || error.current_pct > summary.current_error_pct {
            summary.current_error_pct = error.current_pct;
            summary.worst_current = error.text.clone();
        }
        summary.misses.extend(past_bounds(error));
    }
}

/// Rerun every published row of the cell, and check the flags and limit of every row.
pub fn check(setup: &Setup) -> Result<Summary> {
    let subckt = load_subckt(&setup.netlist, &setup.cell)?;
    let rows = read_rows(&setup.results, &subckt)?;
    let inputs = subckt.inputs();

    // Gather the vectors of each device and of the fault-free copy, in file order
    let mut devices: Vec<(String, Vec<Vec<bool>>)> = Vec::new();
    let mut clean_vectors: Vec<Vec<bool>> = Vec::new();
    for row in &rows {
        let index = match devices.iter().position(|(device, _)| *device == row.device) {
            Some(index) => index,
            None => {
                devices.push((row.device.clone(), Vec::new()));
                devices.len() - 1
            }
        };
        if !devices[index].1.contains(&row.vector) {
            devices[index].1.push(row.vector.clone());
        }
        if !clean_vectors.contains(&row.vector) {
            clean_vectors.push(row.vector.clone());
        }
    }
    eprintln!(
        "replay: {} at {}, {} rows, rerunning {} devices and the fault-free cell at {} vectors",
        setup.cell,
        setup.corner,
        rows.len(),
        devices.len(),
        clean_vectors.len()
    );

    // Run the fault-free copy and each faulty copy, one ngspice process each
    let mut copies: Vec<(Option<&str>, &[Vec<bool>])> = vec![(None, clean_vectors.as_slice())];
    copies.extend(devices.iter().map(|(device, vectors)| (Some(device.as_str()), vectors.as_slice())));
    let runs: Vec<Vec<Point>> = copies
        .par_iter()
        .map(|(device, vectors)| {
            let points = rerun(setup, &subckt, *device, vectors)?;
            eprintln!("replay: {} rerun at {} vectors", device.unwrap_or("fault-free cell"), vectors.len());
            Ok(points)
        })
        .collect::<Result<_>>()?;

    // Compare each row with the rerun at its vector
    let point = |copy: usize, vector: &Vec<bool>| -> Point {
        let index = copies[copy].1.iter().position(|candidate| candidate == vector).expect("every row's vector was run");
        runs[copy][index]
    };
    let mut errors = Vec::new();
    for row in &rows {
        let copy = 1 + devices.iter().position(|(device, _)| *device == row.device).expect("every row's device was run");
        errors.push(judge_row(row, &inputs, point(copy, &row.vector), point(0, &row.vector), setup.vdd)?);
    }

    let rerun_lines: BTreeSet<u64> = rows.iter().map(|row| row.line).collect();
    let mut summary = Summary { unreplayed: verdict::unreplayed(&setup.results, &setup.cell, &rerun_lines)?, misses: rule_misses(&rows, setup.vdd), ..Summary::default() };
    add_errors(&mut summary, &errors);
    summary.misses.sort();
    Ok(summary)
}

/// Print the misses on stderr and the figures on stdout.
pub fn print_figures(summary: &Summary) {
    for miss in &summary.misses {
        eprintln!("miss: {miss}");
    }
    if !summary.worst_level.is_empty() {
        eprintln!("worst level: {}", summary.worst_level);
        eprintln!("worst current: {}", summary.worst_current);
    }
    println!("checked = {}", summary.checked);
    println!("level_error_pct = {:.4}", summary.level_error_pct);
    println!("current_error_pct = {:.4}", summary.current_error_pct);
    println!("misses = {}", summary.misses.len());
    for row in &summary.unreplayed {
        eprintln!("not rerun: {row}");
    }
    println!("unreplayed = {}", summary.unreplayed.len());
}
#[cfg(test)]
mod tests {
    use super::*;

    fn row(device: &str, supply: f64, fault_free: f64, level: f64) -> OnRow {
        OnRow {
            line: 2,
            device: device.to_string(),
            vector: vec![false, true],
            level_v: level,
            fault_free_v: 0.0,
            supply_ua: supply,
            fault_free_ua: fault_free,
            limit_ua: 0.0,
            logic: level >= 0.6,
            current: false,
        }
    }

    #[test]
    fn the_limit_must_be_ten_times_the_largest_fault_free_current() {
        // Fault-free currents 2e-5 and 5e-5 uA in both orders; the limit is 5e-4 uA
        let mut rows = vec![row("MN0", 1.0, 2e-5, 0.0), row("MN1", 1.0, 5e-5, 0.0)];
        for row in &mut rows {
            row.limit_ua = 5e-4;
            row.current = true;
        }
        assert!(rule_misses(&rows, 1.2).is_empty());
        rows.reverse();
        assert!(rule_misses(&rows, 1.2).is_empty());

        // The least current times ten is a miss on every row
        for row in &mut rows {
            row.limit_ua = 2e-4;
        }
        assert_eq!(rule_misses(&rows, 1.2).len(), 2);
    }

    #[test]
    fn flags_follow_the_numbers_on_each_side_of_their_bounds() {
        // A level just above and just below vdd/2 against a fault-free 0
        let mut high = row("MN0", 1.0, 1e-5, 0.6001);
        high.limit_ua = 1e-4;
        high.current = true;
        let mut low = row("MN1", 1.0, 1e-5, 0.5999);
        low.limit_ua = 1e-4;
        low.current = true;
        assert!(rule_misses(&[high.clone(), low.clone()], 1.2).is_empty());
        high.logic = false;
        low.logic = true;
        assert_eq!(rule_misses(&[high, low], 1.2).len(), 2);

        // A current just past and just short of the limit
        let mut past = row("MN0", 1.0001e-4, 1e-5, 0.0);
        past.limit_ua = 1e-4;
        past.current = true;
        let mut short = row("MN1", 0.9999e-4, 1e-5, 0.0);
        short.limit_ua = 1e-4;
        assert!(rule_misses(&[past.clone(), short.clone()], 1.2).is_empty());
        past.current = false;
        short.current = true;
        assert_eq!(rule_misses(&[past, short], 1.2).len(), 2);
    }

    #[test]
    fn level_and_current_fail_just_past_their_bounds() {
        let setup = Setup {
            cell: "sg13g2_nand2b_1".into(),
            corner: "typ_1p20V_25C".into(),
            vdd: 1.2,
            header: "header.spice".into(),
            netlist: "cells.spice".into(),
            chain_netlist: "cells.spice".into(),
            results: "stuck_on.csv".into(),
            out_dir: "runs".into(),
            pdk_root: "kit".into(),
        };
        let worst = "line 5: MP2 at A_N=0 B=1".to_string();
        let summary = Summary { checked: 1, worst_level: worst.clone(), worst_current: worst, ..Summary::default() };
        for (level, current, passes) in [(5.0, 10.0, true), (5.0001, 0.0, false), (0.0, 10.0001, false)] {
            let figures = Summary { level_error_pct: level, current_error_pct: current, ..summary.clone() }.figures(&setup);
            println!("{level} {current}: {:?}", figures.past_bounds);
            assert_eq!(verdict::decide(&figures, false).is_ok(), passes);
            verdict::decide(&figures, true).unwrap();
        }
    }

    #[test]
    fn errors_are_relative_to_their_scale() {
        assert!((error_pct(0.63, 0.60, 1.2) - 2.5).abs() < 1e-9);
        assert!((error_pct(22.0, 20.0, 20.0) - 10.0).abs() < 1e-9);
        assert!((error_pct(10.0, 20.0, 20.0) - 50.0).abs() < 1e-9);
    }

    // A row of sg13g2_nand2b_1 at 1.2 V and its rerun points, equal to the published figures
    fn published() -> (OnRow, Point, Point) {
        let mut published = row("MN1", 1.352760e-4, 1.352759e-4, 2.172184e-7);
        published.fault_free_v = 2.172185e-7;
        let faulty = Point { level_v: published.level_v, supply_ua: published.supply_ua };
        let clean = Point { level_v: published.fault_free_v, supply_ua: published.fault_free_ua };
        (published, faulty, clean)
    }

    fn inputs() -> Vec<String> {
        vec!["A_N".to_string(), "B".to_string()]
    }

    #[test]
    fn a_row_equal_to_its_rerun_has_no_error() {
        let (published, faulty, clean) = published();
        let error = judge_row(&published, &inputs(), faulty, clean, 1.2).unwrap();
        println!("{}", error.text);
        assert_eq!((error.level_pct, error.current_pct), (0.0, 0.0));
        assert!(error.text.starts_with("line 2: MN1 at A_N=0 B=1, published 2.172184e-7 V and 1.352760e-4 uA"), "{}", error.text);
        assert!(past_bounds(&error).is_none());
    }

    #[test]
    fn each_level_fails_just_past_five_percent_of_the_supply() {
        let (published, faulty, clean) = published();

        // 0.06 V is 5% of 1.2 V; the faulty level, then the fault-free one, moved to it and past it
        for moved_clean in [false, true] {
            for (shift, passes) in [(0.0599, true), (0.0601, false)] {
                let (mut faulty, mut clean) = (faulty, clean);
                if moved_clean {
                    clean.level_v += shift;
                } else {
                    faulty.level_v += shift;
                }
                let error = judge_row(&published, &inputs(), faulty, clean, 1.2).unwrap();
                println!("fault-free moved {moved_clean}, {shift} V: {:.4}%", error.level_pct);
                assert_eq!(past_bounds(&error).is_none(), passes);
                assert_eq!(error.current_pct, 0.0);
            }
        }
    }

    #[test]
    fn each_current_fails_just_past_ten_percent_of_the_published_one() {
        let (published, faulty, clean) = published();

        // Relative to the published current, so a picoampere leakage is held as tightly as a fight
        for moved_clean in [false, true] {
            for (factor, passes) in [(1.0999, true), (1.1001, false), (0.9001, true), (0.8999, false)] {
                let (mut faulty, mut clean) = (faulty, clean);
                if moved_clean {
                    clean.supply_ua *= factor;
                } else {
                    faulty.supply_ua *= factor;
                }
                let error = judge_row(&published, &inputs(), faulty, clean, 1.2).unwrap();
                println!("fault-free moved {moved_clean}, factor {factor}: {:.4}%", error.current_pct);
                assert_eq!(past_bounds(&error).is_none(), passes);
                assert_eq!(error.level_pct, 0.0);
            }
        }
    }

    #[test]
    fn a_published_current_that_is_not_positive_fails() {
        let (mut published, faulty, clean) = published();
        published.fault_free_ua = 0.0;
        let message = judge_row(&published, &inputs(), faulty, clean, 1.2).unwrap_err().to_string();
        assert!(message.contains("the published fault_free_ua is 0"), "{message}");
        published.fault_free_ua = 1e-4;
        published.supply_ua = -1e-4;
        assert!(judge_row(&published, &inputs(), faulty, clean, 1.2).is_err());
    }

    #[test]
    fn the_worst_row_is_picked_in_either_order() {
        let error = |text: &str, level_pct: f64, current_pct: f64| RowError { level_pct, current_pct, text: text.to_string() };
        let rows = [error("line 3", 0.5, 12.0), error("line 4", 6.0, 0.25)];
        for ordered in [rows.to_vec(), rows.iter().rev().cloned().collect()] {
            let mut summary = Summary::default();
            add_errors(&mut summary, &ordered);
            assert_eq!(summary.checked, 2);
            assert_eq!((summary.level_error_pct, summary.worst_level.as_str()), (6.0, "line 4"));
            assert_eq!((summary.current_error_pct, summary.worst_current.as_str()), (12.0, "line 3"));

            // Each row past a bound is a miss of its own
            assert_eq!(summary.misses.len(), 2);
            assert!(summary.misses.iter().any(|miss| miss.starts_with("line 3: the current lies 12.0000%")));
            assert!(summary.misses.iter().any(|miss| miss.starts_with("line 4: the level lies 6.0000% of the supply")));
        }

        // A row past both bounds is one miss that names both
        let mut summary = Summary::default();
        add_errors(&mut summary, &[error("line 5", 5.01, 10.01)]);
        assert_eq!(summary.misses, ["line 5: the level lies 5.0100% of the supply from the published one, past 5%, and the current lies 10.0100% from the published one, past 10%"]);

        // On a tie the first row in file order is named
        let mut summary = Summary::default();
        add_errors(&mut summary, &[error("line 7", 1.0, 1.0), error("line 8", 1.0, 1.0)]);
        assert_eq!((summary.worst_level.as_str(), summary.worst_current.as_str()), ("line 7", "line 7"));
        assert!(summary.misses.is_empty());
    }

    #[test]
    fn the_deck_runs_one_copy_at_every_vector() {
        let header = std::env::temp_dir().join(format!("sharq_stuck_on_deck_{}.spice", std::process::id()));
        fs::write(&header, ".param vdd=1.2\n").unwrap();
        let subckt = super::super::cut_subckt(
            ".subckt sg13g2_nand2b_1 Y A_N B VDD VSS\nMN0 net1 A_N VSS VSS sg13_lv_nmos w=1u l=0.13u\nMP0 Y net1 VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n",
            "sg13g2_nand2b_1",
        )
        .unwrap();
        let setup = Setup {
            cell: subckt.name.clone(),
            corner: "typ_1p20V_25C".into(),
            vdd: 1.2,
            header: header.clone(),
            netlist: "cells.spice".into(),
            chain_netlist: "cells.spice".into(),
            results: "stuck_on.csv".into(),
            out_dir: "runs".into(),
            pdk_root: "kit".into(),
        };
        let vectors = vec![vec![false, true], vec![true, false]];
        let faulty = deck(&setup, &subckt, Some("MN0"), &vectors).unwrap();
        println!("{faulty}");
        assert!(faulty.contains("MN0 net1 VDD VSS VSS sg13_lv_nmos"));
        assert!(faulty.contains("xcell out in_a_n in_b supply 0 sg13g2_nand2b_1_stuck_on_mn0"));
        assert!(faulty.contains("alter vin0 dc = 0\nalter vin1 dc = 1.2\nop\nlet level_0 = v(out)\nlet current_0 = -i(vsupply)\n"));
        assert!(faulty.contains("alter vin0 dc = 1.2\nalter vin1 dc = 0\nop\nlet level_1 = v(out)\n"));
        assert_eq!(faulty.matches("\nop\n").count(), 2);

        let clean = deck(&setup, &subckt, None, &vectors).unwrap();
        assert!(clean.contains("MN0 net1 A_N VSS VSS sg13_lv_nmos"));
        assert!(clean.contains("xcell out in_a_n in_b supply 0 sg13g2_nand2b_1\n"));

        // A vector of the wrong width and a missing header fail
        assert!(deck(&setup, &subckt, None, &[vec![true]]).is_err());
        fs::remove_file(&header).unwrap();
        let message = deck(&setup, &subckt, None, &vectors).unwrap_err().to_string();
        assert!(message.starts_with("header ") && message.ends_with(" is missing"), "{message}");
    }
}
