//! Independent rerun of a stuck-on fault

use std::fs;
use std::path::Path;

use anyhow::{Context, Result, bail};

use std::collections::BTreeSet;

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
    pub checked: usize,
    /// Largest level difference, in percent of the supply
    pub level_error_pct: f64,
    /// Largest current difference, in percent of the rerun's current
    pub current_error_pct: f64,
    pub misses: Vec<String>,
    /// Published rows of the cell that were neither rerun nor checked, one text each
    pub unreplayed: Vec<String>,
    /// The rerun row and its figures, for messages
    pub rerun: String,
}

/// Bounds of the rerun: the output level in percent of the supply, the supply current in percent.
pub const LEVEL_BOUND_PCT: f64 = 5.0;
pub const CURRENT_BOUND_PCT: f64 = 10.0;

impl Summary {
    /// The figures that decide the exit status, with the level and current held to their bounds.
    pub fn figures(&self, setup: &Setup) -> Figures {
        let mut past_bounds = Vec::new();
        if self.level_error_pct > LEVEL_BOUND_PCT {
            past_bounds.push(format!("{}: the level lies {:.4}% of the supply from the published one, past {LEVEL_BOUND_PCT}%", self.rerun, self.level_error_pct));
        }
        if self.current_error_pct > CURRENT_BOUND_PCT {
            past_bounds.push(format!("{}: the current lies {:.4}% from the published one, past {CURRENT_BOUND_PCT}%", self.rerun, self.current_error_pct));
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

/// The row to rerun: the largest supply current, the first such row on a tie.
pub fn choose(rows: &[OnRow]) -> Option<&OnRow> {
    let mut chosen: Option<&OnRow> = None;
    for row in rows {
        if chosen.is_none_or(|best| row.supply_ua > best.supply_ua) {
            chosen = Some(row);
        }
    }
    chosen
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

/// The deck that holds the faulty and the fault-free cell side by side at one vector.
pub fn deck(setup: &Setup, subckt: &Subckt, row: &OnRow) -> Result<String> {
    let header = fs::canonicalize(&setup.header).with_context(|| format!("header {} is missing", setup.header.display()))?;
    let faulty_name = format!("{}_stuck_on_{}", subckt.name, row.device.to_ascii_lowercase());
    let faulty = rewire(subckt, &row.device, &faulty_name)?;
    let inputs = subckt.inputs();

    // Ports of one copy
    let ports = |tag: &str| -> Vec<String> {
        subckt
            .pins
            .iter()
            .map(|pin| {
                if pin.eq_ignore_ascii_case("VSS") {
                    "0".to_string()
                } else if pin.eq_ignore_ascii_case("VDD") {
                    format!("supply_{tag}")
                } else if pin == subckt.output() {
                    format!("out_{tag}")
                } else {
                    format!("in_{}", pin.to_ascii_lowercase())
                }
            })
            .collect()
    };
    let sources: Vec<String> = inputs
        .iter()
        .zip(&row.vector)
        .enumerate()
        .map(|(index, (input, bit))| format!("vin{index} in_{} 0 {}", input.to_ascii_lowercase(), if *bit { "'vdd'" } else { "0" }))
        .collect();

    Ok(format!(
        "* SHARQ independent stuck-on run: {cell} with {device} on, at {vector}\n\
         .include \"{header}\"\n\n\
         * Cell cut from the netlist, and a copy with the gate of {device} on its on rail\n\
         {clean}\n\n{faulty}\n\n\
         * Supplies and inputs\n\
         vfaulty supply_faulty 0 'vdd'\n\
         vclean supply_clean 0 'vdd'\n\
         {sources}\n\n\
         xfaulty {faulty_ports} {faulty_name}\n\
         xclean {clean_ports} {cell}\n\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         let level_faulty = v(out_faulty)\n\
         let level_clean = v(out_clean)\n\
         let current_faulty = -i(vfaulty)\n\
         let current_clean = -i(vclean)\n\
         print level_faulty level_clean current_faulty current_clean\n\
         .endc\n\
         .end\n",
        cell = subckt.name,
        device = row.device,
        vector = format_vector(&inputs, &row.vector),
        header = header.display(),
        clean = subckt.text,
        sources = sources.join("\n"),
        faulty_ports = ports("faulty").join(" "),
        clean_ports = ports("clean").join(" "),
    ))
}

/// Percent difference of a rerun value from a published one, relative to `scale`.
pub fn error_pct(published: f64, rerun: f64, scale: f64) -> f64 {
    (published - rerun).abs() / scale.abs() * 100.0
}

/// Rerun the cell's largest-current row and compare it, and check the flags of every row.
pub fn check(setup: &Setup) -> Result<Summary> {
    let subckt = load_subckt(&setup.netlist, &setup.cell)?;
    let rows = read_rows(&setup.results, &subckt)?;
    let row = choose(&rows).expect("rows are not empty");
    let inputs = subckt.inputs();
    eprintln!(
        "replay: {} at {}, {} rows, rerunning {} at {} ({} uA published)",
        setup.cell,
        setup.corner,
        rows.len(),
        row.device,
        format_vector(&inputs, &row.vector),
        row.supply_ua
    );

    let folder = setup.out_dir.join(format!("stuck_on_{}", setup.cell));
    let job = Job { folder: folder.clone(), deck: deck(setup, &subckt, row)? };
    let outcome = run::run_job(&job, &setup.pdk_root, &[])?;
    let level = outcome.get("level_faulty")?;
    let level_clean = outcome.get("level_clean")?;
    let current = outcome.get("current_faulty")? * 1e6;
    let current_clean = outcome.get("current_clean")? * 1e6;
    eprintln!("replay: level {level:.6} V (published {}), fault-free {level_clean:.6} V (published {})", row.level_v, row.fault_free_v);
    eprintln!("replay: supply {current:.6e} uA (published {}), fault-free {current_clean:.6e} uA (published {})", row.supply_ua, row.fault_free_ua);
    if current <= 0.0 || current_clean <= 0.0 {
        bail!("{}: a supply current is not positive", folder.join("run.log").display());
    }

    // Count the published rows that were not read and checked
    let read: BTreeSet<u64> = rows.iter().map(|row| row.line).collect();
    let rerun = format!(
        "line {}: {} at {}, published {} V and {} uA, rerun {level:.6} V and {current:.6e} uA",
        row.line,
        row.device,
        format_vector(&inputs, &row.vector),
        row.level_v,
        row.supply_ua
    );

    let mut summary = Summary {
        checked: 1,
        unreplayed: verdict::unreplayed(&setup.results, &setup.cell, &read)?,
        rerun,
        level_error_pct: error_pct(row.level_v, level, setup.vdd).max(error_pct(row.fault_free_v, level_clean, setup.vdd)),
        current_error_pct: error_pct(row.supply_ua, current, current).max(error_pct(row.fault_free_ua, current_clean, current_clean)),
        misses: rule_misses(&rows, setup.vdd),
    };
    summary.misses.sort();
    Ok(summary)
}

/// Print the misses on stderr and the figures on stdout.
pub fn print_figures(summary: &Summary) {
    for miss in &summary.misses {
        eprintln!("miss: {miss}");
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
    fn chooses_the_largest_current_in_either_order() {
        let small = row("MN0", 2.0, 1e-5, 0.0);
        let large = row("MP2", 35.0, 1e-5, 0.3);
        assert_eq!(choose(&[small.clone(), large.clone()]).unwrap().device, "MP2");
        assert_eq!(choose(&[large.clone(), small.clone()]).unwrap().device, "MP2");
        let tie = row("MN1", 35.0, 1e-5, 0.3);
        assert_eq!(choose(&[large.clone(), tie.clone()]).unwrap().device, "MP2");
        assert_eq!(choose(&[tie, large]).unwrap().device, "MN1");
        assert!(choose(&[]).is_none());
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
        let summary = Summary { checked: 1, rerun: "line 5: MP2 at A_N=0 B=1".into(), ..Summary::default() };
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
}
