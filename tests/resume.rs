//! Stopped and resumed searches

use std::fs;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::thread::sleep;
use std::time::{Duration, Instant};

const CORNER: &str = "typ_1p20V_25C";
const CELL: &str = "sg13g2_nand2b_1";

fn workspace(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn set_command(folder: &Path, jobs: &str) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_sharq"));
    command
        .args(["--jobs", jobs, "set", "--cell", CELL, "--corner", CORNER, "--out", "results"])
        .current_dir(folder)
        .env("PDK", "ihp-sg13g2");
    command
}

fn run(mut command: Command) -> Output {
    let output = command.output().unwrap();
    println!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

fn data_rows(path: &Path) -> usize {
    fs::read_to_string(path).map_or(0, |text| text.lines().filter(|line| line.starts_with("sg13g2_")).count())
}

/// The published rows of the cell at the corner, as a file of its own would hold them.
fn published() -> String {
    let reports = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("reports/set_{CORNER}.csv"));
    let text = fs::read_to_string(reports).unwrap();
    let mut kept: Vec<&str> = text.lines().take(2).collect();
    kept.extend(text.lines().filter(|line| line.starts_with(&format!("{CELL},"))));
    kept.join("\n") + "\n"
}

#[test]
fn a_run_killed_part_way_resumes_to_the_published_file() {
    let folder = workspace("resume_killed");
    let results = folder.join(format!("results/set_{CORNER}.csv"));

    // Start one job at a time in a group of its own and kill the group after three rows
    let mut child = set_command(&folder, "1").stdout(Stdio::null()).stderr(Stdio::null()).process_group(0).spawn().unwrap();
    let started = Instant::now();
    while data_rows(&results) < 3 {
        assert!(child.try_wait().unwrap().is_none(), "the run ended before it was stopped");
        assert!(started.elapsed() < Duration::from_secs(300), "no three rows after 300 s");
        sleep(Duration::from_millis(20));
    }
    let group = format!("-{}", child.id());
    assert!(Command::new("kill").args(["-s", "KILL", "--", &group]).status().unwrap().success());
    child.wait().unwrap();
    let kept = data_rows(&results);
    println!("stopped with {kept} rows after {:.1} s", started.elapsed().as_secs_f64());
    assert!((3..9).contains(&kept), "{kept} rows");

    // Resume: the finished rows are skipped, the rest searched
    let output = run(set_command(&folder, "2"));
    assert!(output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains(&format!("{kept} searches already in the results with the same settings, skipped")), "{stderr}");
    assert!(stderr.contains(&format!("set: {} searches in", 9 - kept)), "{stderr}");
    assert_eq!(fs::read_to_string(&results).unwrap(), published());

    // A third run finds nothing to do and leaves the file as it was
    let output = run(set_command(&folder, "2"));
    assert!(output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("9 searches already in the results"));
    assert_eq!(fs::read_to_string(&results).unwrap(), published());
}

#[test]
fn a_garbled_results_file_stops_the_run_before_any_simulation() {
    let folder = workspace("resume_garbled");
    fs::create_dir_all(folder.join("results")).unwrap();
    let garbled = published().replacen(",ok,", ",ok,6x.1,", 1);
    fs::write(folder.join(format!("results/set_{CORNER}.csv")), garbled).unwrap();
    let output = run(set_command(&folder, "1"));
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains(&format!("set_{CORNER}.csv:3: the row is garbled")), "{stderr}");
    assert!(!folder.join("build").exists(), "a run folder was made");
}

#[test]
fn fresh_searches_every_node_again() {
    let folder = workspace("resume_fresh");
    fs::create_dir_all(folder.join("results")).unwrap();

    // A published file with one charge changed must come back as published
    let wrong = published().replacen(",ok,", ",ok,1", 1);
    fs::write(folder.join(format!("results/set_{CORNER}.csv")), &wrong).unwrap();
    let mut command = set_command(&folder, "2");
    command.arg("--fresh");
    let output = run(command);
    assert!(output.status.success());
    assert!(!String::from_utf8_lossy(&output.stderr).contains("already in the results"));
    assert_eq!(fs::read_to_string(folder.join(format!("results/set_{CORNER}.csv"))).unwrap(), published());
}
