//! Files to merge with, refused before the first simulation

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const CORNER: &str = "typ_1p20V_25C";

fn reports(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("reports").join(name)
}

fn case(folder: &str, name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(folder).join(name)
}

/// A working folder with an empty `results` folder and a `bin` folder without ngspice.
fn workspace(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("stuck_open_merge").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(folder.join("results")).unwrap();
    fs::create_dir_all(folder.join("bin")).unwrap();
    folder
}

/// Run sharq with a PATH that holds no ngspice, so that any simulation fails, and give its exit code and stderr.
fn refused_before_any_run(folder: &Path, arguments: &[&str]) -> String {
    println!("sharq {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .args(arguments)
        .current_dir(folder)
        .env("PDK", "ihp-sg13g2")
        .env("PATH", folder.join("bin"))
        .output()
        .expect("sharq runs");
    let message = String::from_utf8_lossy(&output.stderr).into_owned();
    println!("  exit {:?}: {message}", output.status.code());
    assert_eq!(output.status.code(), Some(1), "{message}");
    assert!(!message.contains("cannot start ngspice"), "a simulation was started: {message}");
    assert!(!folder.join("build/runs").exists(), "a run folder was made");
    message
}

#[test]
fn stuck_open_refuses_published_files_of_another_hold_step() {
    let folder = workspace("open_hold_step");
    let summary = format!("stuck_open_{CORNER}.csv");
    fs::copy(reports(&summary), folder.join("results").join(&summary)).unwrap();
    let message = refused_before_any_run(&folder, &["--jobs", "2", "stuck", "open", "--cell", "sg13g2_nand2b_1", "--corner", CORNER, "--hold-step", "1e-5", "--out", "results"]);
    assert!(message.contains(&format!("results/{summary}")) && message.contains("other settings"), "{message}");
}

#[test]
fn stuck_open_refuses_a_garbled_sample() {
    let folder = workspace("open_garbled");
    let sample = folder.join("results").join(format!("hold_sample_{CORNER}.csv"));
    fs::copy(case("stuck_open", "hold_garbled.csv"), &sample).unwrap();
    let message = refused_before_any_run(&folder, &["--jobs", "2", "stuck", "open", "--cell", "sg13g2_inv_8", "--corner", CORNER, "--out", "results"]);
    assert!(message.contains(&format!("hold_sample_{CORNER}.csv:6: the row is garbled")), "{message}");
}

#[test]
fn set_refuses_published_rows_of_another_depth_or_collection_depth() {
    let folder = workspace("set_depth");
    let name = format!("set_{CORNER}.csv");
    fs::copy(reports(&name), folder.join("results").join(&name)).unwrap();
    let message = refused_before_any_run(&folder, &["--jobs", "2", "set", "--cell", "sg13g2_nand2b_1", "--corner", CORNER, "--depth", "5", "--out", "results"]);
    assert!(message.contains(&format!("results/{name}")) && message.contains("depth 4 against 5"), "{message}");
    let message = refused_before_any_run(&folder, &["--jobs", "2", "set", "--cell", "sg13g2_nand2b_1", "--corner", CORNER, "--collection-um", "3", "--out", "results"]);
    assert!(message.contains("collection depth 2 µm against 3 µm"), "{message}");
}

#[test]
fn set_refuses_a_garbled_results_file() {
    let folder = workspace("set_garbled");
    let name = format!("set_{CORNER}.csv");
    let text = fs::read_to_string(reports(&name)).unwrap();
    let (line, _) = text.lines().enumerate().find(|(_, line)| line.starts_with("sg13g2_inv_8,")).unwrap();
    let garbled: Vec<String> = text.lines().enumerate().map(|(index, row)| if index == line { row.replacen(",ok,", ",maybe,", 1) } else { row.to_string() }).collect();
    fs::write(folder.join("results").join(&name), garbled.join("\n") + "\n").unwrap();
    let message = refused_before_any_run(&folder, &["--jobs", "2", "set", "--cell", "sg13g2_nand2b_1", "--corner", CORNER, "--out", "results"]);
    assert!(message.contains(&format!("{name}:{}: the row is garbled", line + 1)), "{message}");
}

#[test]
fn stuck_on_refuses_a_garbled_results_file() {
    let folder = workspace("on_garbled");
    fs::copy(case("stuck_on", "garbled_flag.csv"), folder.join("results").join(format!("stuck_on_{CORNER}.csv"))).unwrap();
    let message = refused_before_any_run(&folder, &["--jobs", "2", "stuck", "on", "--cell", "sg13g2_inv_8", "--corner", CORNER, "--out", "results"]);
    assert!(message.contains(&format!("stuck_on_{CORNER}.csv:12:")), "{message}");
}
