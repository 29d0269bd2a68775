//! Options refused before any run

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// A fresh folder with an empty kit root and a working folder of its own.
fn fresh(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("options").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(folder.join("kit")).unwrap();
    fs::create_dir_all(folder.join("work")).unwrap();
    folder
}

/// Run sharq against an empty PDK_ROOT, so that any step past the parse fails on the first kit file.
fn sharq(name: &str, arguments: &[&str]) -> (Output, PathBuf) {
    let folder = fresh(name);
    let work = folder.join("work");
    println!("sharq {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .args(arguments)
        .env("PDK", "ihp-sg13g2")
        .env("PDK_ROOT", folder.join("kit"))
        .current_dir(&work)
        .output()
        .expect("sharq runs");
    println!("  exit {:?}: {}", output.status.code(), String::from_utf8_lossy(&output.stderr).lines().next().unwrap_or(""));
    (output, work)
}

fn assert_nothing_ran(work: &Path) {
    let left: Vec<_> = fs::read_dir(work).unwrap().map(|entry| entry.unwrap().file_name()).collect();
    assert!(left.is_empty(), "the working folder holds {left:?}");
}

/// The option's value must be refused by the parser, with the option named.
fn refused(option: &str, arguments: &[&str]) {
    let name = format!("refused{}_{}", option, arguments.join("_").replace(['/', ' '], "_"));
    let (output, work) = sharq(&name, arguments);
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{arguments:?} was not refused by the parser: {message}");
    assert!(message.contains("invalid value"), "{arguments:?}: {message}");
    assert!(message.contains(&format!("'{option} <")), "{arguments:?} does not name {option}: {message}");
    assert!(!message.contains("kit file"), "{arguments:?} reached the kit: {message}");
    assert_nothing_ran(&work);
}

/// The options must parse, so the run goes on to the kit and fails there.
fn parsed(arguments: &[&str]) {
    let name = format!("parsed_{}", arguments.join("_").replace(['/', ' '], "_"));
    let (output, work) = sharq(&name, arguments);
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{arguments:?}: {message}");
    assert!(message.contains("kit file") && message.contains("is missing"), "{arguments:?} stopped before the kit: {message}");
    assert_nothing_ran(&work);
}

// Jobs and batch

#[test]
fn jobs_of_zero_is_refused_and_one_parses() {
    refused("--jobs", &["--jobs", "0", "corners"]);
    refused("--jobs", &["corners", "--jobs", "0"]);
    refused("--jobs", &["set", "--jobs", "-1"]);
    refused("--jobs", &["set", "--jobs", "2.5"]);
    parsed(&["--jobs", "1", "corners"]);
    parsed(&["set", "--jobs", "1", "--cell", "sg13g2_inv_8"]);
    refused("--jobs", &["stuck", "on", "--jobs", "0"]);
    parsed(&["stuck", "on", "--jobs", "1", "--cell", "sg13g2_inv_8"]);
    parsed(&["rows", "--jobs", "1"]);
}

#[test]
fn batch_of_zero_is_refused_and_one_parses() {
    refused("--batch", &["set", "--batch", "0"]);
    refused("--batch", &["set", "--batch", "-4"]);
    parsed(&["set", "--batch", "1"]);
}

// Chain depth

#[test]
fn depth_of_zero_is_refused_and_one_parses() {
    refused("--depth", &["set", "--depth", "0"]);
    refused("--depth", &["set", "--depth", "-1"]);
    parsed(&["set", "--depth", "1"]);
}

// Period and collection depth

#[test]
fn period_must_be_positive_and_finite() {
    for value in ["0", "-0", "-1e-12", "-1", "nan", "NaN", "inf", "-inf", "1ns"] {
        refused("--period", &["set", "--period", value]);
    }
    refused("--period", &["set", "--period=-2"]);
    parsed(&["set", "--period", "1e-12"]);
    parsed(&["set", "--period", "1"]);
}

#[test]
fn collection_depth_must_be_positive_and_finite() {
    for value in ["0", "-2", "NaN", "inf", "-inf"] {
        refused("--collection-um", &["set", "--collection-um", value]);
    }
    parsed(&["set", "--collection-um", "1e-6"]);
}

// Hold step of the stuck-open runs

#[test]
fn hold_step_must_be_positive_finite_and_leave_ten_steps_in_the_last_tenth() {
    for value in ["0", "-1e-6", "nan", "inf", "1.01e-4"] {
        refused("--hold-step", &["stuck", "open", "--hold-step", value]);
    }
    parsed(&["stuck", "open", "--hold-step", "1e-4"]);
    parsed(&["stuck", "open", "--hold-step", "2.5e-6"]);
}
