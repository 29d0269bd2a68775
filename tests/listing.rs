//! Cell and corner lists

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use sharq::kit::{self, Kit};

fn work(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("listing").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn sharq(name: &str, arguments: &[&str], environment: &[(&str, &Path)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_sharq"));
    command.args(arguments).current_dir(work(name));
    for (key, value) in environment {
        command.env(key, value);
    }
    println!("sharq {}", arguments.join(" "));
    let output = command.output().expect("sharq runs");
    println!("{}", String::from_utf8_lossy(&output.stdout));
    println!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the folder that holds ihp-sg13g2"))
}

/// Check the four corners of `sharq corners`, with the nominal supply of the kit's header.
fn assert_four_corners(stdout: &str) {
    let kit = Kit::from_env().expect("kit");
    let header = kit::read_liberty_header(&kit.liberty_typ()).expect("Liberty header");
    let rows: Vec<Vec<&str>> = stdout.lines().skip(1).map(|line| line.split_whitespace().collect()).collect();
    let nominal = format!("{:.2}", header.nom_voltage);
    let expected = [
        ["typ_1p20V_25C", "tt", nominal.as_str(), "25"],
        ["typ_1p00V_25C", "tt", "1.00", "25"],
        ["typ_0p80V_25C", "tt", "0.80", "25"],
        ["typ_0p60V_25C", "tt", "0.60", "25"],
    ];
    assert_eq!(rows, expected, "{stdout}");
    assert!(stdout.starts_with("corner"), "{stdout}");
}

// Cells

#[test]
fn lists_the_six_cells() {
    let output = sharq("cells", &["cells"], &[]);
    assert!(output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    let names: Vec<&str> = stdout.lines().collect();
    assert_eq!(
        names,
        ["sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_nor3_2", "sg13g2_nand2b_1", "sg13g2_inv_8"]
    );
}

// Corners

#[test]
fn lists_the_four_corners_with_the_nominal_supply_of_the_kit() {
    let root = pdk_root();
    let output = sharq("corners", &["corners"], &[("PDK_ROOT", &root), ("PDK", Path::new("ihp-sg13g2"))]);
    assert!(output.status.success());
    assert!(output.stderr.is_empty(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_four_corners(&String::from_utf8_lossy(&output.stdout));
}

#[test]
fn corners_fail_without_the_kit() {
    let empty = work("corners_empty_kit");
    let output = sharq("corners_without_kit", &["corners"], &[("PDK_ROOT", &empty)]);
    assert!(!output.status.success(), "corners listed without a kit");
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(message.contains("kit file") && message.contains("is missing"), "{message}");
}

// Another kit in PDK

#[test]
fn another_kit_in_pdk_is_noted_and_ihp_sg13g2_is_used() {
    let root = pdk_root();
    let output = sharq("corners_nokit", &["corners"], &[("PDK_ROOT", &root), ("PDK", Path::new("nokit"))]);
    assert!(output.status.success());
    assert_eq!(String::from_utf8_lossy(&output.stderr), "sharq: PDK is nokit; ihp-sg13g2 is used\n");
    assert_four_corners(&String::from_utf8_lossy(&output.stdout));
}
