//! Plot runs on complete, incomplete and partial results

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/rank").join(name)
}

/// Run `sharq plot` on a case folder without a kit, from a fresh working folder of its own.
fn plot_case(name: &str, arguments: &[&str]) -> (Output, PathBuf) {
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("plot").join([name].iter().chain(arguments).map(|part| part.trim_start_matches('-')).collect::<Vec<_>>().join("_"));
    if work.exists() {
        fs::remove_dir_all(&work).unwrap();
    }
    fs::create_dir_all(&work).unwrap();
    let out = work.join("qcrit_vs_supply.svg");
    println!("plotting {name} {arguments:?} in {} with PDK_ROOT pointing nowhere", work.display());
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .arg("plot")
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
    let (output, out) = plot_case(name, arguments);
    assert!(!output.status.success(), "{name} was drawn");
    assert!(!out.exists(), "{name} left a picture behind");
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn draws_the_complete_sample_without_a_kit() {
    let (output, out) = plot_case("complete", &[]);
    assert!(output.status.success());
    let text = fs::read_to_string(out).unwrap();
    assert!(text.contains("sg13g2_inv_8") && text.contains("sg13g2_nand2b_1"), "{}", &text[..300]);
    assert!(String::from_utf8_lossy(&output.stdout).contains("2 cells at 4 corners drawn"));
}

#[test]
fn refuses_the_file_of_0p6_v_without_the_weak_spot_of_nand2b() {
    let message = refused("weak_spot_removed", &[]);
    assert!(message.contains("weak_spot_removed/set_typ_0p60V_25C.csv is incomplete"), "{message}");
    assert!(message.contains("sg13g2_nand2b_1 lacks the row (vector A_N=0 B=1, node Y, polarity p)"), "{message}");
}

#[test]
fn refuses_a_file_without_one_row_or_with_one_not_listed() {
    let message = refused("row_removed", &[]);
    assert!(message.contains("row_removed/set_typ_1p00V_25C.csv is incomplete"), "{message}");
    let message = refused("extra_row", &[]);
    assert!(message.contains("which study_rows.csv does not list"), "{message}");
}

#[test]
fn draws_the_corners_present_and_names_the_missing_one() {
    let (output, out) = plot_case("missing_file", &[]);
    assert!(output.status.success());
    assert!(out.exists());
    assert!(String::from_utf8_lossy(&output.stderr).contains("typ_0p60V_25C: no results file"));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains("left out for want of a results file: typ_0p60V_25C"), "{stdout}");
    assert!(stdout.contains("2 cells at 3 corners drawn"), "{stdout}");
}

#[test]
fn refuses_a_chosen_corner_without_its_file() {
    let message = refused("missing_file", &["--corner", "typ_0p60V_25C"]);
    assert!(message.contains("the corner typ_0p60V_25C was chosen, but") && message.contains("does not exist"), "{message}");
}

#[test]
fn draws_one_chosen_corner() {
    let (output, _) = plot_case("missing_file", &["--corner", "typ_0p80V_25C"]);
    assert!(output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).contains("2 cells at 1 corners drawn"));
}

#[test]
fn refuses_a_garbled_file() {
    let message = refused("garbled", &[]);
    assert!(message.contains("garbled/set_typ_1p20V_25C.csv:6: the row is garbled"), "{message}");
}
