//! Run folders of sharq processes

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

fn workspace(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("run_folders").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn command(work: &Path, arguments: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_sharq"));
    command.args(arguments).current_dir(work).stdout(Stdio::piped()).stderr(Stdio::piped());
    command
}

fn show(output: &Output) {
    println!("  exit {:?}", output.status.code());
    println!("{}", String::from_utf8_lossy(&output.stdout));
    println!("{}", String::from_utf8_lossy(&output.stderr));
}

/// The names under `work/build/runs`, sorted.
fn runs_entries(work: &Path) -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(work.join("build/runs")).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

#[test]
fn two_processes_started_together_each_run_in_their_own_folder() {
    let work = workspace("together");
    let arguments = ["--jobs", "2", "nodes", "--cell", "sg13g2_a221oi_1", "--corner", "typ_1p20V_25C"];

    // Start both before waiting for either
    println!("sharq {} (twice at once)", arguments.join(" "));
    let first = command(&work, &arguments).spawn().expect("sharq starts");
    let second = command(&work, &arguments).spawn().expect("sharq starts");
    let ids = [first.id(), second.id()];
    let outputs = [first.wait_with_output().unwrap(), second.wait_with_output().unwrap()];
    for (id, output) in ids.iter().zip(&outputs) {
        println!("process {id}:");
        show(output);
        assert!(output.status.success(), "process {id} failed");
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.contains(&format!("decks and logs in build/runs/{id}")), "{stderr}");
        assert!(work.join(format!("build/runs/{id}/op/typ_1p20V_25C/sg13g2_a221oi_1/run.log")).is_file(), "process {id} left no log");
    }

    // Both print the 32 vectors of the cell, alike
    let stdout = String::from_utf8_lossy(&outputs[0].stdout).into_owned();
    assert!(stdout.starts_with("sg13g2_a221oi_1 at typ_1p20V_25C (1.2 V)\n"), "{stdout}");
    let vectors: std::collections::BTreeSet<&str> = stdout.lines().skip(2).filter(|line| !line.is_empty()).map(|line| &line[..24]).collect();
    assert_eq!(vectors.len(), 32, "{stdout}");
    assert_eq!(outputs[1].stdout, outputs[0].stdout);
    let mut expected: Vec<String> = ids.iter().flat_map(|id| [id.to_string(), format!("{id}.lock")]).collect();
    expected.sort();
    assert_eq!(runs_entries(&work), expected);

    // A third process removes the folders of the two that ended
    let third = command(&work, &arguments).spawn().expect("sharq starts");
    let id = third.id();
    let output = third.wait_with_output().unwrap();
    show(&output);
    assert!(output.status.success());
    println!("left after process {id}: {:?}", runs_entries(&work));
    assert_eq!(runs_entries(&work), [id.to_string(), format!("{id}.lock")]);
    let lock = fs::read_to_string(work.join(format!("build/runs/{id}.lock"))).unwrap();
    assert!(lock.starts_with(&format!("process {id}: ")) && lock.contains("nodes --cell sg13g2_a221oi_1"), "{lock}");
}

#[test]
fn a_repeated_cell_or_corner_runs_once() {
    let work = workspace("repeated");
    let arguments = ["--jobs", "2", "stuck", "on", "--cell", "sg13g2_inv_8", "--cell", "sg13g2_inv_8", "--corner", "typ_1p20V_25C", "--corner", "typ_1p20V_25C", "--out", "results"];
    println!("sharq {}", arguments.join(" "));
    let output = command(&work, &arguments).output().unwrap();
    show(&output);
    assert!(output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("stuck on: 1 cells at 1 corners"), "{stderr}");
    let text = fs::read_to_string(work.join("results/stuck_on_typ_1p20V_25C.csv")).unwrap();
    let rows: Vec<&str> = text.lines().skip(2).collect();
    let distinct: std::collections::BTreeSet<&str> = rows.iter().copied().collect();
    println!("{} rows, {} distinct", rows.len(), distinct.len());
    assert!(!rows.is_empty());
    assert_eq!(distinct.len(), rows.len(), "{text}");
}
