//! Fault coverage

use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::PathBuf;

use anyhow::{Context, Result, bail};

use crate::listing::{self, Kind, Listing};
use crate::stuck::on::{self, Flag, StuckOnRow};
use crate::stuck::open::{self, SummaryRow};

/// Stuck-on coverage of one cell at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Coverage {
    pub cell: String,
    pub faults: usize,
    pub by_logic: usize,
    pub by_current: usize,
    /// Devices that no vector detects, each with the detection it lacks
    pub undetected: Vec<(String, &'static str)>,
}

/// Stuck-open coverage of one cell at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct OpenCoverage {
    pub cell: String,
    pub faults: usize,
    pub detected: usize,
    pub pairs: usize,
    pub detecting_pairs: usize,
    /// Devices that no pair detects
    pub undetected: Vec<String>,
}

/// Count the stuck-open faults of a cell from its summary rows, one a device.
pub fn open_coverage(cell: &str, devices: &[String], rows: &[&SummaryRow]) -> Result<OpenCoverage> {
    let mut found = OpenCoverage { cell: cell.to_string(), faults: devices.len(), detected: 0, pairs: 0, detecting_pairs: 0, undetected: Vec::new() };
    for device in devices {
        let own: Vec<&&SummaryRow> = rows.iter().filter(|row| row.device == *device).collect();
        let [row] = own.as_slice() else {
            bail!("{cell} {device} has {} stuck-open summary rows, not one", own.len());
        };
        if row.detected != (row.detecting_pairs > 0) {
            bail!("{cell} {device}: detected is {} with {} detecting pairs", row.detected, row.detecting_pairs);
        }
        found.pairs += row.pairs;
        found.detecting_pairs += row.detecting_pairs;
        if row.detected {
            found.detected += 1;
        } else {
            found.undetected.push(device.to_string());
        }
    }
    Ok(found)
}

/// Refuse the rows of a cell unless they hold one set of fault-free values a vector and the
/// limit and flags that the rules give. Completeness is checked against the listing first.
pub fn check_cell(cell: &str, vdd: f64, rows: &[&StuckOnRow]) -> Result<()> {
    // Compare the fault-free values of each vector across devices
    let mut fault_free: BTreeMap<&str, &StuckOnRow> = BTreeMap::new();
    for row in rows {
        let first = *fault_free.entry(&row.vector).or_insert(row);
        if (first.fault_free_v, first.fault_free_ua) != (row.fault_free_v, row.fault_free_ua) {
            bail!(
                "{cell} {} at {}: the fault-free values differ from those in the row of {}",
                row.device,
                row.vector,
                first.device
            );
        }
    }

    // Apply the limit and the rules again
    let currents: Vec<f64> = fault_free.values().map(|row| row.fault_free_ua).collect();
    let limit = on::written(on::limit_ua(&currents)?);
    for row in rows {
        if row.limit_ua != limit {
            bail!(
                "{cell} {} at {}: limit_ua is {:e} but ten times the largest fault-free current is {limit:e}",
                row.device,
                row.vector,
                row.limit_ua
            );
        }
        let logic = Flag::of(on::detected_by_logic(row.level_v, row.fault_free_v, vdd));
        let current = Flag::of(on::detected_by_current(row.supply_ua, row.limit_ua));
        if (row.logic, row.current) != (logic, current) {
            bail!(
                "{cell} {} at {}: logic {} and current {}, where the rules give {} and {}",
                row.device,
                row.vector,
                row.logic.text(),
                row.current.text(),
                logic.text(),
                current.text()
            );
        }
    }
    Ok(())
}

/// Faults that at least one vector detects, by logic and by current.
pub fn coverage(cell: &str, devices: &[String], rows: &[&StuckOnRow]) -> Coverage {
    let mut by_logic = 0;
    let mut by_current = 0;
    let mut undetected = Vec::new();
    for device in devices {
        let own = || rows.iter().filter(|row| row.device == *device);
        let logic = own().any(|row| row.logic.is_yes());
        let current = own().any(|row| row.current.is_yes());
        by_logic += usize::from(logic);
        by_current += usize::from(current);
        let lacks = match (logic, current) {
            (true, true) => continue,
            (false, true) => "logic",
            (true, false) => "current",
            (false, false) => "logic and current",
        };
        undetected.push((device.to_string(), lacks));
    }
    Coverage { cell: cell.to_string(), faults: devices.len(), by_logic, by_current, undetected }
}

fn share(count: usize, total: usize) -> String {
    format!("{count} ({:.1}%)", 100.0 * count as f64 / total as f64)
}

/// The coverage report of every corner, in the order given, with the files left out.
pub fn report(results: &str, corners: &[(String, Vec<Coverage>)], open: &[(String, Vec<OpenCoverage>)], left_out: &[String]) -> Result<String> {
    let mut text = String::from("# Fault coverage\n\n");
    writeln!(text, "{}, on the stuck_on_CORNER.csv and stuck_open_CORNER.csv files in `{results}`; do not edit.\n", crate::results::report_stamp("coverage"))?;
    text.push_str("A stuck-on fault ties the gate of one transistor to the rail that turns it on. ");
    text.push_str("A vector detects it by logic when the output lies on the other side of VDD/2 from the fault-free output, ");
    text.push_str("and by current when the supply current of the cell exceeds ten times the largest fault-free current of the cell at that corner. ");
    text.push_str("A fault counts as detected when at least one vector detects it.\n\n");
    text.push_str("A stuck-open fault moves the source of one transistor onto a private node. ");
    text.push_str("An ordered pair of vectors detects it when the output, one clock period after the second vector, lies on the other side of VDD/2 from the fault-free output. ");
    text.push_str("A pair whose first vector already leaves a net floating runs from both held levels and detects the fault only when both runs do.\n\n");
    if !left_out.is_empty() {
        text.push_str("These corners are left out of the table of their kind for want of a results file:\n\n");
        for file in left_out {
            writeln!(text, "- {file}")?;
        }
        text.push('\n');
    }

    // Coverage of each cell, corners side by side
    let mut cells: Vec<&str> = Vec::new();
    for (_, coverages) in corners {
        for coverage in coverages {
            if !cells.contains(&coverage.cell.as_str()) {
                cells.push(&coverage.cell);
            }
        }
    }
    text.push_str("## Stuck-on coverage\n\n");
    text.push_str("| Cell | Corner | Faults | Detected by logic | Detected by current |\n|---|---|---|---|---|\n");
    for cell in &cells {
        for (corner, coverages) in corners {
            let Some(coverage) = coverages.iter().find(|coverage| coverage.cell == *cell) else {
                bail!("{corner} has no coverage of {cell}");
            };
            writeln!(
                text,
                "| {cell} | {corner} | {} | {} | {} |",
                coverage.faults,
                share(coverage.by_logic, coverage.faults),
                share(coverage.by_current, coverage.faults)
            )?;
        }
    }
    for (corner, coverages) in corners {
        let faults: usize = coverages.iter().map(|coverage| coverage.faults).sum();
        let by_logic: usize = coverages.iter().map(|coverage| coverage.by_logic).sum();
        let by_current: usize = coverages.iter().map(|coverage| coverage.by_current).sum();
        writeln!(
            text,
            "| All {} cells | {corner} | {faults} | {} | {} |",
            coverages.len(),
            share(by_logic, faults),
            share(by_current, faults)
        )?;
    }

    // Faults that a detection misses
    text.push_str("\n## Undetected faults\n\n");
    let mut missed = String::new();
    for cell in &cells {
        for (corner, coverages) in corners {
            for coverage in coverages.iter().filter(|coverage| coverage.cell == *cell) {
                for lacks in ["logic", "current", "logic and current"] {
                    let devices: Vec<&str> = coverage
                        .undetected
                        .iter()
                        .filter(|(_, missing)| *missing == lacks)
                        .map(|(device, _)| device.as_str())
                        .collect();
                    if !devices.is_empty() {
                        writeln!(missed, "| {cell} | {corner} | {lacks} | {} |", devices.join(", "))?;
                    }
                }
            }
        }
    }
    if missed.is_empty() {
        text.push_str("Every fault is detected by logic and by current.\n");
    } else {
        text.push_str("No vector detects these faults by the means named beside them.\n\n");
        text.push_str("| Cell | Corner | Not detected by | Devices stuck on |\n|---|---|---|---|\n");
        text.push_str(&missed);
    }

    // Stuck-open coverage of each cell
    text.push_str("\n## Stuck-open coverage\n\n");
    text.push_str("| Cell | Corner | Faults | Detected | Detecting pairs | Not detected |\n|---|---|---|---|---|---|\n");
    for cell in &cells {
        for (corner, coverages) in open {
            let Some(coverage) = coverages.iter().find(|coverage| coverage.cell == *cell) else {
                bail!("{corner} has no stuck-open coverage of {cell}");
            };
            let missing = if coverage.undetected.is_empty() { "none".to_string() } else { coverage.undetected.join(", ") };
            writeln!(
                text,
                "| {cell} | {corner} | {} | {} | {} of {} | {missing} |",
                coverage.faults,
                share(coverage.detected, coverage.faults),
                coverage.detecting_pairs,
                coverage.pairs
            )?;
        }
    }
    for (corner, coverages) in open {
        let faults: usize = coverages.iter().map(|coverage| coverage.faults).sum();
        let detected: usize = coverages.iter().map(|coverage| coverage.detected).sum();
        writeln!(text, "| All {} cells | {corner} | {faults} | {} | | |", coverages.len(), share(detected, faults))?;
    }
    Ok(text)
}

fn sorted(mut cells: Vec<&str>) -> Vec<&str> {
    cells.sort();
    cells
}

/// Settings of `sharq coverage`.
pub struct CoverageOptions {
    pub results: PathBuf,
    pub out: Option<PathBuf>,
    pub corners: Vec<String>,
}

pub fn coverage_command(args: CoverageOptions) -> Result<()> {
    let out = args.out.unwrap_or_else(|| args.results.join("coverage.md"));

    // Take the complete files of the corners present
    let listing = Listing::read(&args.results)?;
    let stuck_on = listing::read_stuck_on(&args.results, &listing, &args.corners)?;
    let stuck_open = listing::read_stuck_open(&args.results, &listing, &args.corners)?;
    let mut left_out: Vec<String> = Vec::new();
    for (missing, kind) in [(&stuck_on.missing, Kind::StuckOn), (&stuck_open.missing, Kind::StuckOpen)] {
        left_out.extend(missing.iter().map(|corner| format!("{corner}: no {}", kind.file_name(corner))));
    }

    // Check each cell of each file, then count
    let mut columns = Vec::new();
    for taken in &stuck_on.taken {
        let mut coverages = Vec::new();
        for cell in sorted(listing.cells(&taken.corner, Kind::StuckOn)) {
            let own: Vec<&on::StuckOnRow> = taken.rows.iter().filter(|row| row.cell == cell).collect();
            check_cell(cell, taken.vdd, &own).with_context(|| format!("{} is refused", taken.path.display()))?;
            let found = coverage(cell, &listing.names(&taken.corner, cell, Kind::StuckOn), &own);
            println!("{cell} at {}: {} faults, {} detected by logic, {} by current", taken.corner, found.faults, found.by_logic, found.by_current);
            coverages.push(found);
        }
        columns.push((taken.corner.clone(), coverages));
    }
    let mut open_columns = Vec::new();
    for taken in &stuck_open.taken {
        let mut coverages = Vec::new();
        for cell in sorted(listing.cells(&taken.corner, Kind::StuckOpen)) {
            let own: Vec<&open::SummaryRow> = taken.rows.iter().filter(|row| row.cell == cell).collect();
            let devices = listing.names(&taken.corner, cell, Kind::StuckOpen);
            let found = open_coverage(cell, &devices, &own).with_context(|| format!("{} is refused", taken.path.display()))?;
            println!("{cell} at {}: {} stuck-open faults, {} detected", taken.corner, found.faults, found.detected);
            coverages.push(found);
        }
        open_columns.push((taken.corner.clone(), coverages));
    }

    // Write the report
    let text = report(&args.results.display().to_string(), &columns, &open_columns, &left_out)?;
    if let Some(parent) = out.parent() {
        fs::create_dir_all(parent)?;
    }
    crate::results::write_atomic(&out, text.as_bytes())?;
    println!("coverage of {} corners of stuck-on and {} of stuck-open faults written to {}", columns.len(), open_columns.len(), out.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;
    use crate::cell::tests_support::nand2b;
    use crate::listing::{Key, Listed, check_complete};
    use crate::logic;
    use crate::stuck::on::read_rows;

    fn complete() -> Vec<StuckOnRow> {
        read_rows(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/stuck_on/complete.csv")).unwrap()
    }

    /// The stuck rows that a listing of nand2b at 1.2 V holds.
    fn listing() -> Listing {
        let cell = nand2b();
        let inputs = cell.inputs();
        let mut rows = Vec::new();
        let listed = |kind: Kind, device: &str, vector: String| Listed {
            corner: "typ_1p20V_25C".to_string(),
            supply_v: 1.2,
            cell: "sg13g2_nand2b_1".to_string(),
            kind,
            name: device.to_string(),
            vector,
            polarity: String::new(),
        };
        for device in on::device_names(&cell) {
            for vector in logic::all_vectors(&cell) {
                rows.push(listed(Kind::StuckOn, device, vector.label(&inputs)));
            }
            rows.push(listed(Kind::StuckOpen, device, String::new()));
        }
        Listing { path: PathBuf::from("study_rows.csv"), rows }
    }

    fn devices() -> Vec<String> {
        listing().names("typ_1p20V_25C", "sg13g2_nand2b_1", Kind::StuckOn)
    }

    fn check(rows: &[StuckOnRow]) -> Result<()> {
        let found: Vec<(&str, Key)> = rows.iter().map(|row| (row.cell.as_str(), Key::stuck_on(row))).collect();
        check_complete(&listing(), "typ_1p20V_25C", Kind::StuckOn, &found)?;
        let borrowed: Vec<&StuckOnRow> = rows.iter().collect();
        check_cell("sg13g2_nand2b_1", 1.2, &borrowed)
    }

    fn refusal(rows: &[StuckOnRow]) -> String {
        let error = check(rows).unwrap_err().to_string();
        println!("{error}");
        error
    }

    #[test]
    fn a_complete_cell_passes_and_is_counted() {
        let rows = complete();
        check(&rows).unwrap();
        let borrowed: Vec<&StuckOnRow> = rows.iter().collect();
        let coverage = coverage("sg13g2_nand2b_1", &devices(), &borrowed);
        println!("{coverage:?}");
        assert_eq!(coverage.faults, 6);
        assert_eq!((coverage.by_logic, coverage.by_current), (3, 6));
    }

    #[test]
    fn a_missing_row_is_named() {
        let mut rows = complete();
        let gone = rows.remove(9);
        let error = refusal(&rows);
        assert_eq!(error, format!("sg13g2_nand2b_1 lacks the row {} at {}, which study_rows.csv lists", gone.device, gone.vector));
    }

    #[test]
    fn an_extra_or_repeated_row_is_refused() {
        let mut rows = complete();
        let mut extra = rows[0].clone();
        extra.device = "MN7".to_string();
        rows.push(extra);
        assert!(refusal(&rows).contains("MN7 at A_N=0 B=0, which study_rows.csv does not list"));

        let mut rows = complete();
        rows.push(rows[3].clone());
        assert!(refusal(&rows).contains("twice"));
    }

    #[test]
    fn fault_free_values_must_agree_across_devices() {
        let mut rows = complete();
        rows[5].fault_free_ua *= 1.01;
        assert!(refusal(&rows).contains("fault-free values differ"));
    }

    #[test]
    fn a_limit_or_flag_against_the_rules_is_refused() {
        let mut rows = complete();
        rows[2].limit_ua *= 0.5;
        assert!(refusal(&rows).contains("limit_ua"));

        let mut rows = complete();
        let flipped = if rows[1].current.is_yes() { Flag::No } else { Flag::Yes };
        rows[1].current = flipped;
        assert!(refusal(&rows).contains("where the rules give"));
    }

    #[test]
    fn coverage_counts_a_fault_once_and_names_what_it_lacks() {
        let mut rows = complete();
        for row in &mut rows {
            row.logic = Flag::No;
            row.current = Flag::No;
        }

        // Two vectors of MN2 detect by logic, one of MP0 by current
        for row in rows.iter_mut().filter(|row| row.device == "MN2").take(2) {
            row.logic = Flag::Yes;
        }
        rows.iter_mut().find(|row| row.device == "MP0").unwrap().current = Flag::Yes;
        let borrowed: Vec<&StuckOnRow> = rows.iter().collect();
        let coverage = coverage("sg13g2_nand2b_1", &devices(), &borrowed);
        println!("{coverage:?}");
        assert_eq!((coverage.faults, coverage.by_logic, coverage.by_current), (6, 1, 1));
        assert!(coverage.undetected.contains(&("MN2".to_string(), "current")));
        assert!(coverage.undetected.contains(&("MP0".to_string(), "logic")));
        assert!(coverage.undetected.contains(&("MN0".to_string(), "logic and current")));
    }

    #[test]
    fn the_report_counts_both_kinds_and_names_what_is_missed() {
        let coverage = Coverage {
            cell: "sg13g2_a221oi_1".to_string(),
            faults: 10,
            by_logic: 7,
            by_current: 9,
            undetected: vec![("MN4".to_string(), "current"), ("MP0".to_string(), "logic"), ("MP3".to_string(), "logic")],
        };
        let open = OpenCoverage {
            cell: "sg13g2_a221oi_1".to_string(),
            faults: 10,
            detected: 9,
            pairs: 9920,
            detecting_pairs: 678,
            undetected: vec!["MP4".to_string()],
        };
        let left_out = ["typ_0p60V_25C: no stuck_on_typ_0p60V_25C.csv".to_string()];
        let text = report("reports", &[("typ_1p20V_25C".to_string(), vec![coverage])], &[("typ_1p20V_25C".to_string(), vec![open])], &left_out).unwrap();
        println!("{text}");
        assert!(text.contains(&format!(
            "Generated by `sharq coverage` {} from commit {}, on the stuck_on_CORNER.csv and stuck_open_CORNER.csv files in `reports`; do not edit.",
            env!("CARGO_PKG_VERSION"),
            crate::results::commit_word()
        )));
        assert!(text.contains("- typ_0p60V_25C: no stuck_on_typ_0p60V_25C.csv\n"), "{text}");
        assert!(text.contains("| sg13g2_a221oi_1 | typ_1p20V_25C | 10 | 9 (90.0%) | 678 of 9920 | MP4 |"));
        assert!(text.contains("| All 1 cells | typ_1p20V_25C | 10 | 9 (90.0%) | | |"));
        assert!(text.contains("| sg13g2_a221oi_1 | typ_1p20V_25C | 10 | 7 (70.0%) | 9 (90.0%) |"));
        assert!(text.contains("| sg13g2_a221oi_1 | typ_1p20V_25C | logic | MP0, MP3 |"));
        assert!(text.contains("| sg13g2_a221oi_1 | typ_1p20V_25C | current | MN4 |"));
    }

    fn summary(device: &str, detecting: usize) -> SummaryRow {
        SummaryRow {
            cell: "nand2b".to_string(),
            device: device.to_string(),
            pairs: 12,
            detecting_pairs: detecting,
            detected: detecting > 0,
            first_detecting_pair: None,
            shortest_half_s: None,
            shortest_half_pair: None,
            shortest_threshold_s: None,
            shortest_threshold_pair: None,
        }
    }

    #[test]
    fn stuck_open_coverage_counts_devices_and_refuses_a_missing_extra_or_inconsistent_row() {
        let rows: Vec<SummaryRow> = ["MP2", "MP1", "MP0", "MN1", "MN0", "MN2"].iter().enumerate().map(|(index, device)| summary(device, index % 3)).collect();
        let all: Vec<&SummaryRow> = rows.iter().collect();
        let found = open_coverage("nand2b", &devices(), &all).unwrap();
        println!("{found:?}");
        assert_eq!((found.faults, found.detected, found.pairs, found.detecting_pairs), (6, 4, 72, 6));
        assert_eq!(found.undetected, ["MN1", "MP2"]);

        // The listing names a missing or extra device first
        let open_keys = |rows: &[&SummaryRow]| -> Vec<(&'static str, Key)> { rows.iter().map(|row| ("sg13g2_nand2b_1", Key::stuck_open(row))).collect() };
        let missing: Vec<&SummaryRow> = rows.iter().skip(1).collect();
        let error = check_complete(&listing(), "typ_1p20V_25C", Kind::StuckOpen, &open_keys(&missing)).unwrap_err().to_string();
        assert_eq!(error, "sg13g2_nand2b_1 lacks the row of MP2, which study_rows.csv lists");
        assert!(open_coverage("nand2b", &devices(), &missing).unwrap_err().to_string().contains("MP2 has 0 stuck-open summary rows"));
        let extra_row = summary("MN7", 1);
        let mut extra = all.clone();
        extra.push(&extra_row);
        let error = check_complete(&listing(), "typ_1p20V_25C", Kind::StuckOpen, &open_keys(&extra)).unwrap_err().to_string();
        assert_eq!(error, "sg13g2_nand2b_1 has the row of MN7, which study_rows.csv does not list");

        let mut wrong = rows[1].clone();
        wrong.detected = false;
        let mut inconsistent = all.clone();
        inconsistent[1] = &wrong;
        assert!(open_coverage("nand2b", &devices(), &inconsistent).unwrap_err().to_string().contains("detected is false with 1 detecting pairs"));
    }
}
