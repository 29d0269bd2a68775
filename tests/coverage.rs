//! Coverage runs on complete, incomplete and partial results

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CORNERS: [&str; 4] = ["typ_1p20V_25C", "typ_1p00V_25C", "typ_0p80V_25C", "typ_0p60V_25C"];

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/coverage").join(name)
}

/// Run `sharq coverage` on a case folder without a kit, from a fresh working folder of its own.
fn coverage_case(name: &str, arguments: &[&str]) -> (Output, PathBuf) {
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("coverage").join([name].iter().chain(arguments).map(|part| part.trim_start_matches('-')).collect::<Vec<_>>().join("_"));
    if work.exists() {
        fs::remove_dir_all(&work).unwrap();
    }
    fs::create_dir_all(&work).unwrap();
    let out = work.join("coverage.md");
    println!("counting {name} {arguments:?} in {} with PDK_ROOT pointing nowhere", work.display());
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .arg("coverage")
        .arg("--results")
        .arg(case(name))
        .arg("--out")
        .arg(&out)
        .args(arguments)
        .env("PDK_ROOT", work.join("no_kit"))
        .current_dir(&work)
        .output()
        .expect("sharq runs");
    println!("{}", String::from_utf8_lossy(&output.stdout));
    println!("{}", String::from_utf8_lossy(&output.stderr));
    (output, out)
}

fn refused(name: &str, arguments: &[&str]) -> String {
    let (output, out) = coverage_case(name, arguments);
    assert!(!output.status.success(), "{name} was counted");
    assert!(!out.exists(), "{name} left a report behind");
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn counts_the_complete_sample_without_a_kit() {
    let (output, out) = coverage_case("complete", &[]);
    assert!(output.status.success());
    let text = fs::read_to_string(out).unwrap();
    for corner in CORNERS {
        assert!(text.contains(&format!("| sg13g2_nand2b_1 | {corner} | 6 | 6 (100.0%) | 12 of 72 | none |")), "{corner}: {text}");
    }
    assert!(text.contains("| sg13g2_nand2b_1 | typ_1p20V_25C | 6 | 3 (50.0%) | 6 (100.0%) |"), "{text}");
    assert!(text.contains("| sg13g2_nand2b_1 | typ_0p60V_25C | logic | MN0, MN1, MN2 |"), "{text}");
    assert!(!text.contains("left out"), "{text}");
}

#[test]
fn refuses_a_stuck_on_file_without_one_row() {
    let message = refused("row_removed", &[]);
    assert!(message.contains("row_removed/stuck_on_typ_0p60V_25C.csv is incomplete"), "{message}");
    assert!(message.contains("sg13g2_nand2b_1 lacks the row MP1 at A_N=1 B=0, which study_rows.csv lists"), "{message}");
}

#[test]
fn refuses_a_stuck_open_summary_without_one_device() {
    let message = refused("device_removed", &[]);
    assert!(message.contains("device_removed/stuck_open_typ_0p80V_25C.csv is incomplete"), "{message}");
    assert!(message.contains("sg13g2_nand2b_1 lacks the row of MN2, which study_rows.csv lists"), "{message}");
}

#[test]
fn counts_the_corners_present_and_names_the_missing_one() {
    let (output, out) = coverage_case("missing_file", &[]);
    assert!(output.status.success());
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(message.contains("typ_0p60V_25C: no results file"), "{message}");
    let text = fs::read_to_string(out).unwrap();
    assert!(text.contains("- typ_0p60V_25C: no stuck_on_typ_0p60V_25C.csv\n- typ_0p60V_25C: no stuck_open_typ_0p60V_25C.csv\n"), "{text}");
    for corner in &CORNERS[..3] {
        assert!(text.contains(&format!("| sg13g2_nand2b_1 | {corner} | 6 | 6 (100.0%) | 12 of 72 | none |")), "{corner}: {text}");
    }
    assert!(!text.contains("| sg13g2_nand2b_1 | typ_0p60V_25C |"), "{text}");
}

#[test]
fn refuses_a_chosen_corner_without_its_files() {
    let message = refused("missing_file", &["--corner", "typ_0p60V_25C"]);
    assert!(message.contains("the corner typ_0p60V_25C was chosen, but") && message.contains("stuck_on_typ_0p60V_25C.csv does not exist"), "{message}");
}

#[test]
fn counts_one_chosen_corner() {
    let (output, out) = coverage_case("missing_file", &["--corner", "typ_1p00V_25C"]);
    assert!(output.status.success());
    let text = fs::read_to_string(out).unwrap();
    assert!(text.contains("| All 1 cells | typ_1p00V_25C | 6 |"), "{text}");
    assert!(!text.contains("typ_1p20V_25C") && !text.contains("left out"), "{text}");
}

#[test]
fn refuses_a_garbled_file() {
    let message = refused("garbled", &[]);
    assert!(message.contains("garbled/stuck_on_typ_1p20V_25C.csv:7: the row is garbled"), "{message}");
}
