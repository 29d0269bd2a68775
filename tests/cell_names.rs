//! Cells outside the study, refused by every command

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use sharq::cell::STUDY_CELLS;

const REFUSAL: &str = "is not a cell of the study, whose cells are sg13g2_a221oi_1, sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_nor3_2, sg13g2_nand2b_1, sg13g2_inv_8";

fn sharq(name: &str, arguments: &[&str]) -> (Output, PathBuf) {
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("cell_names").join(name);
    if work.exists() {
        fs::remove_dir_all(&work).unwrap();
    }
    fs::create_dir_all(&work).unwrap();
    println!("sharq {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_sharq")).args(arguments).current_dir(&work).output().expect("sharq runs");
    println!("  exit {:?}: {}", output.status.code(), String::from_utf8_lossy(&output.stderr).trim());
    (output, work)
}

/// The command must fail with the study's wording and `reason` after it, before any run.
fn refused(name: &str, arguments: &[&str], cell: &str, reason: &str) {
    let (output, work) = sharq(name, arguments);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{arguments:?}: {stderr}");
    let expected = format!("sharq: {cell} {REFUSAL}{reason}\n");
    assert!(stderr.ends_with(&expected), "{arguments:?}:\n{stderr}\nwanted the line\n{expected}");
    assert!(!stderr.contains("is missing") && !stderr.contains("loop"), "{stderr}");
    assert!(!work.join("build").exists(), "{arguments:?} ran something");
}

#[test]
fn a_name_that_is_no_kit_cell_is_unknown_to_the_study() {
    refused("nodes_foo", &["nodes", "--cell", "foo", "--corner", "typ_1p20V_25C"], "foo", "");
    refused("set_foo", &["set", "--cell", "sg13g2_inv_8", "--cell", "foo", "--corner", "typ_1p20V_25C", "--out", "results"], "foo", "");
    refused("replay_foo", &["replay", "--cell", "foo", "--corner", "typ_1p20V_25C"], "foo", "");
}

#[test]
fn a_combinational_kit_cell_outside_the_six_is_refused() {
    refused("stuck_on_nand2", &["stuck", "on", "--cell", "sg13g2_nand2_1", "--corner", "typ_1p20V_25C", "--out", "results"], "sg13g2_nand2_1", "");
    refused("liberty_nand2", &["liberty", "--cell", "sg13g2_nand2_1", "--out", "lib"], "sg13g2_nand2_1", "");
}

#[test]
fn a_three_state_kit_cell_is_refused_with_its_floating_output() {
    let reason = "; sg13g2_ebufn_2 is three-state (output Z floats when TE_B is true)";
    refused("nodes_ebufn", &["nodes", "--cell", "sg13g2_ebufn_2", "--corner", "typ_1p20V_25C"], "sg13g2_ebufn_2", reason);
    let reason = "; sg13g2_einvn_2 is three-state (output Z floats when TE_B is true)";
    refused("stuck_open_einvn", &["stuck", "open", "--cell", "sg13g2_einvn_2", "--corner", "typ_1p20V_25C", "--out", "results"], "sg13g2_einvn_2", reason);
}

#[test]
fn a_sequential_kit_cell_is_refused_with_its_clock_pin() {
    let reason = "; sg13g2_dfrbp_1 is sequential (clock pin CLK)";
    refused("set_dfrbp", &["set", "--cell", "sg13g2_dfrbp_1", "--corner", "typ_1p20V_25C", "--out", "results"], "sg13g2_dfrbp_1", reason);
    let reason = "; sg13g2_dlhq_1 is sequential (clock pin GATE)";
    refused("nodes_dlhq", &["nodes", "--cell", "sg13g2_dlhq_1", "--corner", "typ_1p20V_25C"], "sg13g2_dlhq_1", reason);
}

#[test]
fn each_cell_of_the_study_is_taken_once() {
    let mut arguments = vec!["--jobs", "2", "nodes", "--corner", "typ_1p20V_25C", "--corner", "typ_1p20V_25C"];
    for name in STUDY_CELLS.iter().chain(STUDY_CELLS.iter().rev()) {
        arguments.extend(["--cell", name]);
    }
    let (output, _) = sharq("six_twice", &arguments);
    assert!(output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    let titles: Vec<&str> = stdout.lines().filter(|line| line.contains(" at typ_")).collect();
    let expected: Vec<String> = STUDY_CELLS.iter().map(|name| format!("{name} at typ_1p20V_25C (1.2 V)")).collect();
    assert_eq!(titles, expected, "{stdout}");
}
