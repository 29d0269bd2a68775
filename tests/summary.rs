//! Summary of the published results

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use sharq::strike;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/summary").join(name)
}

/// A fresh working folder of the test's own.
fn work(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("summary").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// Run `sharq summary` with `arguments` from `folder`.
fn summary(folder: &Path, arguments: &[&str]) -> Output {
    println!("sharq summary {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .args(["--jobs", "2", "summary"])
        .args(arguments)
        .current_dir(folder)
        .output()
        .expect("sharq runs");
    println!("{}", String::from_utf8_lossy(&output.stdout));
    println!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

fn path_text(path: &Path) -> String {
    path.to_str().unwrap().to_string()
}

/// Rows of a published CSV file by column name, split here rather than by sharq's readers.
fn csv_rows(path: &Path) -> Vec<BTreeMap<String, String>> {
    let text = fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let mut lines = text.lines().filter(|line| !line.starts_with('#'));
    let header: Vec<&str> = lines.next().expect("a header").split(',').collect();
    lines
        .map(|line| {
            let fields: Vec<&str> = line.split(',').collect();
            assert_eq!(fields.len(), header.len(), "{}: {line}", path.display());
            header.iter().zip(fields).map(|(name, field)| (name.to_string(), field.to_string())).collect()
        })
        .collect()
}

/// The table row of `cell` in the section of `heading`, split into its cells.
fn table_row(text: &str, heading: &str, cell: &str) -> Vec<String> {
    let start = text.find(heading).unwrap_or_else(|| panic!("no section {heading}"));
    let section = &text[start + heading.len()..];
    let section = &section[..section.find("\n## ").unwrap_or(section.len())];
    let line = section
        .lines()
        .find(|line| line.starts_with(&format!("| {cell} |")))
        .unwrap_or_else(|| panic!("no row of {cell} in {heading}"));
    line.trim_matches('|').split('|').map(|field| field.trim().to_string()).collect()
}

/// Seconds of a time as the summary writes it.
fn seconds(text: &str) -> f64 {
    let (value, unit) = text.split_once(' ').unwrap_or_else(|| panic!("{text} has no unit"));
    let scale = match unit {
        "ps" => 1e-12,
        "ns" => 1e-9,
        "µs" => 1e-6,
        "ms" => 1e-3,
        _ => panic!("{text}: unknown unit"),
    };
    value.parse::<f64>().unwrap() * scale
}

fn number(text: &str) -> f64 {
    text.parse().unwrap_or_else(|_| panic!("{text} is not a number"))
}

#[test]
fn the_nand2b_row_at_0p6_v_holds_the_published_figures() {
    let folder = work("published");
    let out = folder.join("summary.md");
    let output = summary(&folder, &["--results", &path_text(&root().join("reports")), "--out", &path_text(&out)]);
    assert!(output.status.success(), "the published results were refused");
    let text = fs::read_to_string(&out).unwrap();
    let row = table_row(&text, "## 0.60 V (typ_0p60V_25C)", "sg13g2_nand2b_1");
    println!("{row:?}");
    assert_eq!(row.len(), 13, "{row:?}");

    // Least critical charge and its LET, from the set file
    let set: Vec<_> = csv_rows(&root().join("reports/set_typ_0p60V_25C.csv")).into_iter().filter(|row| row["cell"] == "sg13g2_nand2b_1").collect();
    let weak = set
        .iter()
        .filter(|row| row["status"] == "ok")
        .min_by(|a, b| number(&a["qcrit_fc"]).total_cmp(&number(&b["qcrit_fc"])))
        .unwrap();
    let (least, let_crit) = (number(&weak["qcrit_fc"]), number(&weak["let_crit"]));
    println!("least {least} fC at {} {}, let_crit {let_crit}", weak["node"], weak["vector"]);
    assert!((number(&row[1]) - least).abs() <= 0.005, "{} against {least}", row[1]);
    assert!((number(&row[2]) - let_crit).abs() <= 0.0005, "{} against {let_crit}", row[2]);

    // Hand check: 6.1685 fC / (10.8 fC/µm per MeV·cm²/mg × 2 µm) = 0.285579
    assert_eq!(strike::FC_PER_LET_UM, 10.8);
    let recomputed = least / (10.8 * number(&weak["collection_um"]));
    println!("recomputed LET {recomputed}");
    assert!((recomputed - 0.285579).abs() < 1e-6 && (recomputed - let_crit).abs() < 1e-6, "{recomputed}");

    // LET 1 and 3 deposit 21.6 and 64.8 fC over 2 µm, both above 6.17 fC
    assert_eq!((row[3].as_str(), row[4].as_str()), ("no", "no"));
    assert!(text.contains("LET 1 deposits 21.6 fC and LET 3 deposits 64.8 fC"), "{text}");

    // Nodes, masked and late
    let count = |status: &str| set.iter().filter(|row| row["status"] == status).count().to_string();
    assert_eq!(row[5], set.len().to_string());
    assert_eq!((row[6].clone(), row[7].clone()), (count("masked"), count("late")));

    // Stuck-open devices detected, from the summary file
    let open: Vec<_> = csv_rows(&root().join("reports/stuck_open_typ_0p60V_25C.csv")).into_iter().filter(|row| row["cell"] == "sg13g2_nand2b_1").collect();
    let detected = open.iter().filter(|row| row["detected"] == "yes").count();
    assert_eq!(row[8], format!("{detected} of {}", open.len()));

    // Stuck-on devices detected by logic and by current
    let on: Vec<_> = csv_rows(&root().join("reports/stuck_on_typ_0p60V_25C.csv")).into_iter().filter(|row| row["cell"] == "sg13g2_nand2b_1").collect();
    let mut devices: Vec<&str> = on.iter().map(|row| row["device"].as_str()).collect();
    devices.sort();
    devices.dedup();
    let by = |column: &str| devices.iter().filter(|device| on.iter().any(|row| row["device"] == **device && row[column] == "yes")).count();
    println!("stuck-on: {} devices, {} by logic, {} by current", devices.len(), by("logic"), by("current"));
    assert_eq!(row[9], format!("{} of {}", by("logic"), devices.len()));
    assert_eq!(row[10], format!("{} of {}", by("current"), devices.len()));

    // Shortest holding times, to three significant digits
    for (column, field) in [("shortest_half_s", &row[11]), ("shortest_threshold_s", &row[12])] {
        let least = open.iter().filter(|row| !row[column].is_empty()).map(|row| number(&row[column])).reduce(f64::min).unwrap();
        println!("{column}: {least} s, written {field}");
        assert!((seconds(field) - least).abs() <= least * 5e-3, "{field} against {least}");
    }

    // The weak spot in the ranking's words
    assert!(text.contains("- sg13g2_nand2b_1 is weakest at its output Y with A_N=0 B=1, where a rising strike of 6.17 fC flips the chain against the NMOS devices MN1 and MN2 that hold it low."), "{text}");
    assert!(text.starts_with("Generated by `sharq summary` "), "{text}");
    for column in ["| Nodes |", "| Masked |", "| Late |"] {
        assert!(text.contains(column), "{column} is not explained");
    }
}

#[test]
fn sections_run_from_the_highest_supply_down() {
    let folder = work("order");
    let out = folder.join("summary.md");
    let output = summary(&folder, &["--results", &path_text(&root().join("reports")), "--out", &path_text(&out), "--corner", "typ_0p60V_25C", "--corner", "typ_1p20V_25C"]);
    assert!(output.status.success());
    let text = fs::read_to_string(&out).unwrap();
    let high = text.find("## 1.20 V").unwrap();
    let low = text.find("## 0.60 V").unwrap();
    assert!(high < low, "{text}");
    assert!(!text.contains("## 1.00 V") && !text.contains("## 0.80 V"), "{text}");
}

#[test]
fn one_cell_at_one_corner_names_the_corners_left_out() {
    let folder = work("one_cell");
    let results = folder.join("results");
    fs::create_dir_all(&results).unwrap();
    for entry in fs::read_dir(case("one_cell")).unwrap() {
        let entry = entry.unwrap();
        fs::copy(entry.path(), results.join(entry.file_name())).unwrap();
    }
    let output = summary(&folder, &["--results", "results"]);
    assert!(output.status.success(), "one cell was refused");
    let text = fs::read_to_string(results.join("summary.md")).expect("summary.md in the results folder");
    println!("{text}");
    assert!(text.starts_with(&format!("Generated by `sharq summary` {} from commit ", env!("CARGO_PKG_VERSION"))), "{text}");
    assert!(text.lines().next().unwrap().ends_with(" on results; do not edit."), "{text}");
    assert!(text.contains("left out: typ_1p20V_25C, typ_1p00V_25C, typ_0p80V_25C."), "{text}");
    assert!(String::from_utf8_lossy(&output.stderr).contains("typ_1p20V_25C: no results files"));
}

#[test]
fn a_let_just_past_the_critical_let_decides_on_both_sides() {
    // let_crit of the nand2b_1 weak spot at 0.6 V is 0.285579
    let folder = work("let");
    let out = folder.join("summary.md");
    let output = summary(&folder, &["--results", &path_text(&case("one_cell")), "--out", &path_text(&out), "--let", "0.2855", "--let", "0.2856", "--let", "0.2855"]);
    assert!(output.status.success());
    let text = fs::read_to_string(&out).unwrap();
    let row = table_row(&text, "## 0.60 V (typ_0p60V_25C)", "sg13g2_nand2b_1");
    println!("{row:?}");
    assert_eq!(row.len(), 13, "a repeated --let is dropped: {row:?}");
    assert_eq!((row[3].as_str(), row[4].as_str()), ("yes", "no"));
    assert!(text.contains("| Survives LET 0.2855 | Survives LET 0.2856 |"), "{text}");
    assert!(text.contains("sg13g2_nand2b_1 survives LET 0.2855 but not LET 0.2856."), "{text}");
}

#[test]
fn a_missing_file_fails() {
    let folder = work("missing");
    let out = folder.join("summary.md");
    let output = summary(&folder, &["--results", &path_text(&case("missing_stuck_on")), "--out", &path_text(&out)]);
    assert!(!output.status.success(), "a corner without its stuck-on file was summarised");
    assert!(!out.exists());
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(message.contains("missing_stuck_on/stuck_on_typ_0p60V_25C.csv is missing"), "{message}");
}

#[test]
fn a_corner_asked_for_without_results_fails() {
    let folder = work("asked");
    let out = folder.join("summary.md");
    let output = summary(&folder, &["--results", &path_text(&case("one_cell")), "--out", &path_text(&out), "--corner", "typ_1p20V_25C"]);
    assert!(!output.status.success());
    assert!(!out.exists());
    assert!(String::from_utf8_lossy(&output.stderr).contains("holds no results of typ_1p20V_25C"));

    let output = summary(&folder, &["--results", &path_text(&folder), "--out", &path_text(&out)]);
    assert!(!output.status.success(), "an empty folder was summarised");
    assert!(String::from_utf8_lossy(&output.stderr).contains("study_rows.csv is missing"));

    // A listing alone, with no results of any corner
    fs::copy(case("one_cell").join("study_rows.csv"), folder.join("study_rows.csv")).unwrap();
    let output = summary(&folder, &["--results", &path_text(&folder), "--out", &path_text(&out)]);
    assert!(!output.status.success(), "a folder without results was summarised");
    assert!(String::from_utf8_lossy(&output.stderr).contains("holds the results of none of the corners"));
}

#[test]
fn a_garbled_set_or_stuck_open_file_fails_with_its_line() {
    for (name, expected) in [
        ("garbled_set", "garbled_set/set_typ_0p60V_25C.csv:6: the row is garbled"),
        ("garbled_stuck_open", "garbled_stuck_open/stuck_open_typ_0p60V_25C.csv:7: the row is garbled"),
    ] {
        let folder = work(name);
        let out = folder.join("summary.md");
        let output = summary(&folder, &["--results", &path_text(&case(name)), "--out", &path_text(&out)]);
        assert!(!output.status.success(), "{name} was summarised");
        assert!(!out.exists());
        let message = String::from_utf8_lossy(&output.stderr);
        assert!(message.contains(expected), "{message}");
    }
}

#[test]
fn a_let_that_is_not_positive_is_refused() {
    let folder = work("bad_let");
    for value in ["0", "-1", "nan"] {
        let output = summary(&folder, &["--results", &path_text(&case("one_cell")), "--let", value]);
        assert!(!output.status.success(), "--let {value} was taken");
    }
    assert!(!case("one_cell").join("summary.md").exists());
}
