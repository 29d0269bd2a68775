//! Ranking runs and weak spots of kit cells

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use sharq::cell::Cell;
use sharq::kit::Kit;
use sharq::logic::{self, Level};
use sharq::netlist::read_library;
use sharq::rank;
use sharq::set::{SetRow, Status};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/rank").join(name)
}

/// Run `sharq rank` on a case folder from a fresh working folder of its own.
fn rank_case(name: &str) -> (Output, PathBuf) {
    rank_case_with(name, &[])
}

/// Run `sharq rank` on a case folder with further arguments.
fn rank_case_with(name: &str, arguments: &[&str]) -> (Output, PathBuf) {
    let folder = [name].iter().chain(arguments).map(|part| part.trim_start_matches('-')).collect::<Vec<_>>().join("_");
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rank").join(folder);
    if work.exists() {
        fs::remove_dir_all(&work).unwrap();
    }
    fs::create_dir_all(&work).unwrap();
    let out = work.join("ranking.md");
    println!("ranking {name} in {}", work.display());
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .arg("rank")
        .arg("--results")
        .arg(case(name))
        .arg("--out")
        .arg(&out)
        .args(arguments)
        .current_dir(&work)
        .output()
        .expect("sharq runs");
    println!("{}", String::from_utf8_lossy(&output.stdout));
    println!("{}", String::from_utf8_lossy(&output.stderr));
    (output, out)
}

fn refused(name: &str) -> String {
    refused_with(name, &[])
}

fn refused_with(name: &str, arguments: &[&str]) -> String {
    let (output, out) = rank_case_with(name, arguments);
    assert!(!output.status.success(), "{name} was ranked");
    assert!(!out.exists(), "{name} left a ranking behind");
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn kit_cell(name: &str) -> Cell {
    let kit = Kit::from_env().expect("kit");
    let cdl = read_library(&kit.cdl()).expect("cdl");
    let spice = read_library(&kit.spice()).expect("spice");
    Cell::load(&cdl, &spice, name).expect("cell")
}

// Results files

#[test]
fn ranks_the_untouched_sample() {
    let (output, out) = rank_case("complete");
    assert!(output.status.success(), "complete sample refused");
    let text = fs::read_to_string(out).unwrap();
    assert!(text.contains("| sg13g2_inv_8 | 490.87 | 300.60 | 146.65 | 45.05 |"), "{text}");
    assert!(
        text.contains("flips the chain against the NMOS devices MN1 and MN2 that hold it low."),
        "{text}"
    );
}

#[test]
fn refuses_a_file_cut_to_two_thirds() {
    let message = refused("two_thirds");
    assert!(message.contains("two_thirds/set_typ_0p80V_25C.csv is incomplete"), "{message}");
    assert!(
        message.contains("sg13g2_nand2b_1 lacks the row (vector A_N=1 B=0, node Y, polarity n)"),
        "{message}"
    );
}

#[test]
fn refuses_a_file_without_one_row() {
    let message = refused("row_removed");
    assert!(message.contains("row_removed/set_typ_1p00V_25C.csv is incomplete"), "{message}");
    assert!(
        message.contains("sg13g2_nand2b_1 lacks the row (vector A_N=0 B=1, node Y, polarity p)"),
        "{message}"
    );
}

#[test]
fn refuses_a_row_that_the_listing_does_not_list() {
    let message = refused("extra_row");
    assert!(message.contains("extra_row/set_typ_0p60V_25C.csv is incomplete"), "{message}");
    assert!(
        message.contains("sg13g2_nand2b_1 has the row (vector A_N=1 B=0, node net1, polarity p), which study_rows.csv does not list"),
        "{message}"
    );
}

#[test]
fn ranks_the_corners_present_and_names_the_missing_one() {
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rank").join("missing_file_default_out");
    if work.exists() {
        fs::remove_dir_all(&work).unwrap();
    }
    let results = work.join("results");
    fs::create_dir_all(&results).unwrap();
    for entry in fs::read_dir(case("missing_file")).unwrap() {
        let entry = entry.unwrap();
        fs::copy(entry.path(), results.join(entry.file_name())).unwrap();
    }
    println!("ranking missing_file in {} without --out", work.display());
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .arg("rank")
        .arg("--results")
        .arg(&results)
        .current_dir(&work)
        .output()
        .expect("sharq runs");
    let message = String::from_utf8_lossy(&output.stderr);
    println!("{}", String::from_utf8_lossy(&output.stdout));
    println!("{message}");
    assert!(output.status.success(), "three corners were not ranked");
    assert!(message.contains("typ_0p60V_25C: no results file"), "{message}");

    let text = fs::read_to_string(results.join("ranking.md")).expect("ranking.md beside the results");
    assert!(text.contains("- typ_0p60V_25C: no results file"), "{text}");
    for corner in ["typ_1p20V_25C", "typ_1p00V_25C", "typ_0p80V_25C"] {
        assert!(text.contains(&format!("## {corner} (")), "{corner} is not ranked: {text}");
    }
    assert!(!text.contains("## typ_0p60V_25C"), "{text}");
    assert!(text.contains("| Cell | 1.20 V | 1.00 V | 0.80 V |\n"), "{text}");
    assert!(text.contains("| sg13g2_inv_8 | 490.87 | 300.60 | 146.65 |\n"), "{text}");
}

#[test]
fn refuses_a_folder_without_any_results_file() {
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rank").join("no_file");
    if work.exists() {
        fs::remove_dir_all(&work).unwrap();
    }
    let results = work.join("results");
    fs::create_dir_all(&results).unwrap();
    fs::copy(case("complete").join("study_rows.csv"), results.join("study_rows.csv")).unwrap();
    println!("ranking the folder {}, which holds only its listing", results.display());
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .arg("rank")
        .arg("--results")
        .arg(&results)
        .current_dir(&work)
        .output()
        .expect("sharq runs");
    let message = String::from_utf8_lossy(&output.stderr);
    println!("{message}");
    assert!(!output.status.success(), "an empty folder was ranked");
    assert!(!results.join("ranking.md").exists(), "an empty folder left a ranking behind");
    for corner in ["typ_1p20V_25C", "typ_1p00V_25C", "typ_0p80V_25C", "typ_0p60V_25C"] {
        assert!(message.contains(&format!("{corner}: no results file")), "{message}");
    }
    assert!(message.contains("holds no set_CORNER.csv"), "{message}");
}

#[test]
fn refuses_the_file_of_0p6_v_without_the_weak_spot_of_nand2b() {
    let message = refused("weak_spot_removed");
    assert!(message.contains("weak_spot_removed/set_typ_0p60V_25C.csv is incomplete"), "{message}");
    assert!(message.contains("sg13g2_nand2b_1 lacks the row (vector A_N=0 B=1, node Y, polarity p), which study_rows.csv lists"), "{message}");
}

#[test]
fn refuses_a_chosen_corner_without_its_file() {
    let message = refused_with("missing_file", &["--corner", "typ_1p20V_25C", "--corner", "typ_0p60V_25C"]);
    assert!(message.contains("the corner typ_0p60V_25C was chosen, but"), "{message}");
    assert!(message.contains("missing_file/set_typ_0p60V_25C.csv does not exist"), "{message}");
    let message = refused_with("complete", &["--corner", "typ_0p70V_25C"]);
    assert!(message.contains("the corner typ_0p70V_25C is not listed in"), "{message}");
}

#[test]
fn ranks_the_chosen_corners_once_each() {
    let (output, out) = rank_case_with("missing_file", &["--corner", "typ_1p00V_25C", "--corner", "typ_1p20V_25C", "--corner", "typ_1p00V_25C"]);
    assert!(output.status.success());
    let text = fs::read_to_string(out).unwrap();
    assert!(text.contains("| Cell | 1.00 V | 1.20 V |\n"), "{text}");
    assert_eq!(text.matches("## typ_1p00V_25C (").count(), 1, "{text}");
    assert!(!text.contains("left out") && !text.contains("## typ_0p80V_25C"), "{text}");
}

#[test]
fn a_ranking_written_elsewhere_names_the_folder_it_read() {
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rank").join("elsewhere");
    if work.exists() {
        fs::remove_dir_all(&work).unwrap();
    }
    fs::create_dir_all(work.join("results")).unwrap();
    for entry in fs::read_dir(case("complete")).unwrap() {
        let entry = entry.unwrap();
        fs::copy(entry.path(), work.join("results").join(entry.file_name())).unwrap();
    }
    println!("ranking results/ into out/ranking.md in {}", work.display());
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .args(["rank", "--results", "results", "--out", "out/ranking.md"])
        .current_dir(&work)
        .output()
        .expect("sharq runs");
    println!("{}", String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success());
    let text = fs::read_to_string(work.join("out/ranking.md")).unwrap();
    assert!(text.contains("Generated by `sharq rank` from the set_CORNER.csv files in `results`; do not edit."), "{text}");
    assert!(!text.contains("beside it"), "{text}");
}

#[test]
fn refuses_a_folder_without_a_listing() {
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rank").join("no_listing");
    if work.exists() {
        fs::remove_dir_all(&work).unwrap();
    }
    fs::create_dir_all(work.join("results")).unwrap();
    fs::copy(case("complete").join("set_typ_1p20V_25C.csv"), work.join("results/set_typ_1p20V_25C.csv")).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .args(["rank", "--results", "results"])
        .current_dir(&work)
        .output()
        .expect("sharq runs");
    let message = String::from_utf8_lossy(&output.stderr);
    println!("{message}");
    assert!(!output.status.success() && !work.join("results/ranking.md").exists());
    assert!(message.contains("results/study_rows.csv is missing") && message.contains("sharq rows"), "{message}");
}

#[test]
fn refuses_a_garbled_file() {
    let message = refused("garbled");
    assert!(message.contains("garbled/set_typ_1p20V_25C.csv:6: the row is garbled"), "{message}");
}

// Weak spots of sg13g2_mux2_1

#[test]
fn net3_of_mux2_is_held_high_through_mn3() {
    let cell = kit_cell("sg13g2_mux2_1");
    let high: Vec<_> = logic::all_vectors(&cell)
        .into_iter()
        .filter(|vector| logic::evaluate(&cell, vector).unwrap()["net3"] == Level::One)
        .collect();
    let labels: Vec<String> = high.iter().map(|vector| vector.label(&cell.inputs())).collect();
    println!("net3 is high at {labels:?}");
    assert_eq!(high.len(), 1);

    let devices = rank::restoring_devices(&cell, &high[0], "net3", true).unwrap();
    println!("net3 is held by {devices:?}");
    assert_eq!(devices, ["MN3", "MP1", "MP2"]);

    // MN3 leads from net6 only to net3, a dead end
    let devices = rank::restoring_devices(&cell, &high[0], "net6", true).unwrap();
    assert_eq!(devices, ["MP1", "MP2"]);
}

#[test]
fn describes_the_stack_node_net3_of_mux2() {
    let cell = kit_cell("sg13g2_mux2_1");
    let text = rank::describe_node(Some(&cell), "net3");
    println!("net3: {text}");
    assert_eq!(text, "the stack node net3 between MN3 and MN4");
    let text = rank::describe_node(Some(&cell), "Sb");
    assert_eq!(text, "the internal net Sb, which drives the gates of MN2 and MP3");
}

#[test]
fn the_mux2_net3_sentence_names_the_mixed_path() {
    let cell = kit_cell("sg13g2_mux2_1");
    let row = SetRow {
        cell: cell.name.clone(),
        vector: "A0=0 A1=1 S=0".to_string(),
        node: "net3".to_string(),
        polarity: "n".to_string(),
        status: Status::Ok,
        qcrit_fc: Some(40.0),
        qlo_fc: 39.9,
        let_crit: Some(40.0 / 21.6),
        depth: 4,
        window_ns: 1.0,
        collection_um: 2.0,
        search: sharq::set::Limits::default().key(),
        devices: "MN4:off MN3:on".to_string(),
    };
    let text = rank::corner_section("typ_1p20V_25C", 1.2, &[row], &[cell]).unwrap();
    println!("{text}");
    assert!(
        text.contains(
            "- sg13g2_mux2_1 is weakest at the stack node net3 between MN3 and MN4 with A0=0 A1=1 S=0, \
             where a falling strike of 40.00 fC flips the chain against MN3, MP1 and MP2, which hold it high."
        ),
        "{text}"
    );
}
