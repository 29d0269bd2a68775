//! Upper and lower limits of --jobs, --depth and --hold-step, refused before any run

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// Run sharq against an empty PDK_ROOT, so that any step past the parse fails on the first kit file.
fn sharq(name: &str, arguments: &[&str]) -> (Output, PathBuf) {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("stuck_open_limits").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(folder.join("kit")).unwrap();
    fs::create_dir_all(folder.join("work")).unwrap();
    println!("sharq {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .args(arguments)
        .env("PDK", "ihp-sg13g2")
        .env("PDK_ROOT", folder.join("kit"))
        .current_dir(folder.join("work"))
        .output()
        .expect("sharq runs");
    println!("  exit {:?}: {}", output.status.code(), String::from_utf8_lossy(&output.stderr).trim());
    (output, folder.join("work"))
}

fn assert_nothing_ran(work: &Path) {
    let left: Vec<_> = fs::read_dir(work).unwrap().map(|entry| entry.unwrap().file_name()).collect();
    assert!(left.is_empty(), "the working folder holds {left:?}");
}

/// The parser must refuse the value with `reason` in its message.
fn refused(name: &str, arguments: &[&str], reason: &str) {
    let (output, work) = sharq(name, arguments);
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{arguments:?} was not refused by the parser: {message}");
    assert!(message.contains("invalid value") && message.contains(reason), "{arguments:?}: {message}");
    assert_nothing_ran(&work);
}

/// The value must parse, so the run goes on to the kit and fails there.
fn parsed(name: &str, arguments: &[&str]) {
    let (output, work) = sharq(name, arguments);
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{arguments:?}: {message}");
    assert!(message.contains("kit file") && message.contains("is missing"), "{arguments:?} stopped before the kit: {message}");
    assert_nothing_ran(&work);
}

#[test]
fn jobs_stop_at_four_a_core() {
    let cores = std::thread::available_parallelism().unwrap().get();
    let most = (4 * cores).to_string();
    let past = (4 * cores + 1).to_string();
    println!("{cores} cores");
    parsed("jobs_at_limit", &["--jobs", &most, "stuck", "open", "--cell", "sg13g2_inv_8"]);
    refused("jobs_past_limit", &["--jobs", &past, "stuck", "open", "--cell", "sg13g2_inv_8"], &format!("more than {most}, four runs for each of the {cores} cores"));
    refused("jobs_huge", &["--jobs", "100000", "set"], "single-threaded ngspice");
}

#[test]
fn depth_stops_at_32_stages() {
    parsed("depth_at_limit", &["set", "--depth", "32", "--cell", "sg13g2_inv_8"]);
    refused("depth_past_limit", &["set", "--depth", "33"], "more than 32 stages");
}

#[test]
fn hold_step_stops_at_2e_7() {
    parsed("hold_step_at_limit", &["stuck", "open", "--hold-step", "2e-7"]);
    refused("hold_step_past_limit", &["stuck", "open", "--hold-step", "1.99e-7"], "Timestep too small");
    refused("hold_step_tiny", &["stuck", "open", "--hold-step", "1e-12"], "below the least of 2e-7 s");
}

#[test]
fn a_converge_ladder_below_the_least_step_is_refused() {
    let (output, work) = sharq("ladder_too_fine", &["stuck", "converge", "--coarsest", "4e-6", "--halvings", "5"]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{message}");
    assert!(message.contains("halved 5 times") && message.contains("Timestep too small"), "{message}");
    assert_nothing_ran(&work);
    parsed("ladder_at_limit", &["stuck", "converge", "--coarsest", "6.4e-6", "--halvings", "5"]);
}

#[test]
fn a_deck_stopped_by_a_short_timestep_names_it_before_its_failed_measures() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/stuck_open/timestep_too_small.txt");
    let log = fs::read_to_string(&path).unwrap();
    let error = sharq::run::check_log(&log, &["half_", "thr_"]).unwrap_err().to_string();
    println!("{error}");
    assert!(error.starts_with("line 70: \"Timestep too small\": doAnalyses: TRAN:  Timestep too small; time = 2.81908e-10"), "{error}");
}
