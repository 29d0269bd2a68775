//! Stuck-on runs of kit cells

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use sharq::cell::Cell;
use sharq::kit::{self, Corner, Kit};
use sharq::netlist::read_library;
use sharq::run::{self, Job};
use sharq::stuck::on::{self, StuckOnRow};

fn kit_cell(kit: &Kit, name: &str) -> Cell {
    let cdl = read_library(&kit.cdl()).expect("cdl");
    let spice = read_library(&kit.spice()).expect("spice");
    Cell::load(&cdl, &spice, name).expect("cell")
}

fn corner(kit: &Kit, name: &str) -> Corner {
    let header = kit::read_liberty_header(&kit.liberty_typ()).expect("header");
    kit::select_corners(&kit::default_corners(&header), &[name.to_string()]).expect("corner").remove(0)
}

fn workspace(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("stuck_on").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// Every row of sg13g2_nand2b_1 at 1.2 V, run into `folder`.
fn nand2b_rows(kit: &Kit, folder: &Path) -> Vec<StuckOnRow> {
    let cell = kit_cell(kit, "sg13g2_nand2b_1");
    let corner = corner(kit, "typ_1p20V_25C");
    let rows = on::run_cell(kit, &cell, &corner, folder).expect("stuck-on runs");
    for row in &rows {
        println!(
            "{} {:<10} level {:.4} V (fault-free {:.4} V), supply {:.4e} µA (fault-free {:.4e} µA, limit {:.4e} µA), logic {}, current {}",
            row.device,
            row.vector,
            row.level_v,
            row.fault_free_v,
            row.supply_ua,
            row.fault_free_ua,
            row.limit_ua,
            row.logic.text(),
            row.current.text()
        );
    }
    rows
}

fn find<'a>(rows: &'a [StuckOnRow], device: &str, vector: &str) -> &'a StuckOnRow {
    rows.iter().find(|row| row.device == device && row.vector == vector).expect("row")
}

/// The run folders of sharq processes under `work/build/runs`.
fn process_folders(work: &Path) -> Vec<PathBuf> {
    let runs = work.join("build/runs");
    let Ok(entries) = fs::read_dir(&runs) else { return Vec::new() };
    entries.map(|entry| entry.unwrap().path()).filter(|path| path.is_dir()).collect()
}

fn sharq(work: &Path, arguments: &[&str]) -> Output {
    println!("sharq {}", arguments.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_sharq")).args(arguments).current_dir(work).output().expect("sharq runs");
    println!("{}", String::from_utf8_lossy(&output.stdout));
    println!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

#[test]
fn nand2b_rows_follow_the_hand_argument_at_1p2_v() {
    let kit = Kit::from_env().expect("kit");
    let rows = nand2b_rows(&kit, &workspace("nand2b_hand"));
    assert_eq!(rows.len(), 24);
    let order: Vec<(&str, &str)> = rows.iter().map(|row| (row.device.as_str(), row.vector.as_str())).collect();
    assert_eq!(order[..5], [("MN0", "A_N=0 B=0"), ("MN0", "A_N=0 B=1"), ("MN0", "A_N=1 B=0"), ("MN0", "A_N=1 B=1"), ("MN1", "A_N=0 B=0")]);
    assert_eq!(order[23], ("MP2", "A_N=1 B=1"));

    // Y is NOT(NOT A_N AND B) without a fault
    let fault_free: Vec<bool> = rows[..4].iter().map(|row| row.fault_free_v > 0.6).collect();
    assert_eq!(fault_free, [true, false, true, true]);

    // Fight MP0 with MN1 and MN2 in series, where B=0 would have cut the stack at MN2
    let fight = find(&rows, "MN2", "A_N=0 B=0");
    assert!(fight.level_v < fight.fault_free_v - 0.12 && fight.level_v > 0.12, "{fight:?}");
    assert!(fight.supply_ua > 1000.0 * fight.fault_free_ua && fight.current.is_yes(), "{fight:?}");

    // Leave the row unchanged where the gate is on already
    for vector in ["A_N=0 B=0", "A_N=1 B=0"] {
        let row = find(&rows, "MP0", vector);
        assert!((row.level_v - row.fault_free_v).abs() < 2e-3, "{row:?}");
        assert!((row.supply_ua - row.fault_free_ua).abs() < 0.01 * row.fault_free_ua, "{row:?}");
        assert!(!row.logic.is_yes() && !row.current.is_yes(), "{row:?}");
    }

    // An NMOS gate tied to VDD takes its gate current from the cell's supply instead of
    // from vin_B, so only the level is unchanged there and the current stays below the limit.
    for vector in ["A_N=0 B=1", "A_N=1 B=1"] {
        let row = find(&rows, "MN2", vector);
        println!("MN2 at {vector}: supply moves by {:.3e} µA", row.supply_ua - row.fault_free_ua);
        assert!((row.level_v - row.fault_free_v).abs() < 2e-3, "{row:?}");
        assert!(!row.logic.is_yes() && !row.current.is_yes(), "{row:?}");
    }
}

/// Current into `up` from MP0 and out of `down` into the MN1 and MN2 stack, both paths held at `probe` (µA).
fn path_currents(kit: &Kit, corner: &Corner, probe: f64, folder: &Path) -> (f64, f64) {
    let deck = format!(
        "hand check of the sg13g2_nand2b_1 paths at A_N=0 B=0 with MN2 stuck on, each path alone\n\
         {models}\
         vdd VDD 0 {vdd}\n\
         vss VSS 0 0\n\
         vup up 0 {probe}\n\
         vdown down 0 {probe}\n\
         * MP0 with its gate at B=0\n\
         xmp0 up VSS VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 m=1\n\
         * MN1 with its gate at net2=1 over MN2 with its gate tied to VDD\n\
         xmn1 down VDD mid VSS sg13_lv_nmos w=740n l=130n ng=1 m=1\n\
         xmn2 mid VDD VSS VSS sg13_lv_nmos w=740n l=130n ng=1 m=1\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         let up_ua = i(vup) * 1e6\n\
         let down_ua = -i(vdown) * 1e6\n\
         print up_ua down_ua\n\
         .endc\n\
         .end\n",
        models = kit.model_lines(corner),
        vdd = corner.vdd
    );
    let outcome = run::run_job(&Job { folder: folder.to_path_buf(), deck }, &kit.pdk_root, &[]).expect("path run");
    (outcome.get("up_ua").unwrap(), outcome.get("down_ua").unwrap())
}

#[test]
fn a_contention_level_matches_the_divider_of_its_two_paths() {
    let kit = Kit::from_env().expect("kit");
    let corner = corner(&kit, "typ_1p20V_25C");
    let work = workspace("divider");
    let rows = nand2b_rows(&kit, &work.join("cell"));
    let fight = find(&rows, "MN2", "A_N=0 B=0");
    let vdd = corner.vdd;

    // Take each path's on-resistance at the probe and move the probe to the divider's level
    let mut probe = vdd / 2.0;
    let mut settled = None;
    for step in 0..60 {
        let (up, down) = path_currents(&kit, &corner, probe, &work.join(format!("paths_{step:02}")));
        let pull_up = (vdd - probe) / up * 1e3;
        let pull_down = probe / down * 1e3;
        let divided = vdd * pull_down / (pull_up + pull_down);
        println!("step {step}: probe {probe:.5} V, MP0 {pull_up:.3} kΩ, MN1+MN2 {pull_down:.3} kΩ, divider {divided:.5} V");
        if (divided - probe).abs() < 1e-4 {
            settled = Some((divided, up));
            break;
        }
        probe = divided;
    }
    let (expected, current) = settled.expect("the divider settles within 60 steps");
    println!("MN2 stuck on at A_N=0 B=0: divider {expected:.4} V against level_v {:.4} V", fight.level_v);
    println!("MP0 current there {current:.3} µA against supply_ua {:.3} µA", fight.supply_ua);
    assert!((expected - fight.level_v).abs() < 0.01 * vdd);
    assert!((current - fight.supply_ua).abs() < 0.01 * fight.supply_ua);
}

#[test]
fn the_command_keeps_other_cells_and_refuses_a_garbled_file() {
    let work = workspace("command");
    let out = work.join("results");
    let file = out.join("stuck_on_typ_1p20V_25C.csv");

    // Run two cells one after the other into the same file
    for cell in ["sg13g2_nand2b_1", "sg13g2_inv_8"] {
        let output = sharq(&work, &["--jobs", "2", "stuck", "on", "--cell", cell, "--corner", "typ_1p20V_25C", "--out", "results"]);
        assert!(output.status.success(), "{cell} failed");
    }
    let text = fs::read_to_string(&file).unwrap();
    let title = text.lines().next().unwrap();
    assert!(title.starts_with(&format!("# Generated by sharq stuck on {} from commit ", env!("CARGO_PKG_VERSION"))), "{text}");
    assert!(title.contains(" for typ_1p20V_25C, supply 1.20 V, "), "{text}");
    assert!(text.starts_with(&format!("{title}\n{}\n", on::HEADER.join(","))), "{text}");
    let rows = on::read_rows(&file).unwrap();
    assert_eq!(rows.len(), 28);
    assert_eq!(rows[0].cell, "sg13g2_inv_8");
    assert_eq!(rows[4].cell, "sg13g2_nand2b_1");

    // The second run removed the first one's folder when it started
    let folders = process_folders(&work);
    assert_eq!(folders.len(), 1, "{folders:?}");
    assert!(folders[0].join("stuck_on/typ_1p20V_25C/sg13g2_inv_8/fault_free/deck.sp").is_file());
    assert!(!folders[0].join("stuck_on/typ_1p20V_25C/sg13g2_nand2b_1").exists());

    // A garbled file stops the run before any simulation
    fs::remove_dir_all(work.join("build")).unwrap();
    let garbled = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/stuck_on/garbled_number.csv");
    fs::copy(garbled, &file).unwrap();
    let output = sharq(&work, &["stuck", "on", "--cell", "sg13g2_inv_8", "--corner", "typ_1p20V_25C", "--out", "results"]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(message.contains("stuck_on_typ_1p20V_25C.csv:7: the row is garbled"), "{message}");
    assert!(!work.join("build").exists());
}

#[test]
fn coverage_of_nand2b_at_four_corners_and_refusals() {
    let work = workspace("coverage");
    let output = sharq(&work, &["stuck", "on", "--cell", "sg13g2_nand2b_1", "--out", "results"]);
    assert!(output.status.success());

    // Take the published stuck-open summaries of the cell beside the new stuck-on files,
    // with a listing of that one cell
    let corners = ["typ_1p20V_25C", "typ_1p00V_25C", "typ_0p80V_25C", "typ_0p60V_25C"];
    let reports = Path::new(env!("CARGO_MANIFEST_DIR")).join("reports");
    for corner in corners {
        let name = format!("stuck_open_{corner}.csv");
        let published = fs::read_to_string(reports.join(&name)).unwrap();
        let kept: Vec<&str> = published.lines().filter(|line| line.starts_with('#') || line.starts_with("cell,") || line.starts_with("sg13g2_nand2b_1,")).collect();
        fs::write(work.join("results").join(&name), kept.join("\n") + "\n").unwrap();
    }
    let output = sharq(&work, &["rows", "--cell", "sg13g2_nand2b_1", "--out", "results/study_rows.csv"]);
    assert!(output.status.success());

    // Count the faults of every corner
    let output = sharq(&work, &["coverage", "--results", "results"]);
    assert!(output.status.success());
    let text = fs::read_to_string(work.join("results/coverage.md")).unwrap();
    assert!(text.contains("## Stuck-open coverage"), "{text}");
    for corner in corners {
        assert!(text.contains(&format!("| sg13g2_nand2b_1 | {corner} | 6 | 6 (100.0%) | 12 of 72 | none |")), "{corner}: {text}");
    }
    for corner in corners {
        assert!(text.contains(&format!("| sg13g2_nand2b_1 | {corner} | 6 |")), "{corner}: {text}");
    }
    assert!(text.contains("| sg13g2_nand2b_1 | typ_1p20V_25C | 6 | 3 (50.0%) | 6 (100.0%) |"), "{text}");

    // Refuse a file without one row
    let path = work.join("results/stuck_on_typ_0p80V_25C.csv");
    let full = fs::read_to_string(&path).unwrap();
    let cut: Vec<&str> = full.lines().filter(|line| !line.contains(",MP1,A_N=1 B=0,")).collect();
    assert_eq!(cut.len() + 1, full.lines().count());
    fs::write(&path, cut.join("\n") + "\n").unwrap();
    let output = sharq(&work, &["coverage", "--results", "results", "--out", "cut.md"]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && !work.join("cut.md").exists());
    assert!(message.contains("stuck_on_typ_0p80V_25C.csv is incomplete: sg13g2_nand2b_1 lacks the row MP1 at A_N=1 B=0"), "{message}");

    // Leave out, and name, a corner without its stuck-open summary
    fs::write(&path, &full).unwrap();
    let open = work.join("results/stuck_open_typ_0p60V_25C.csv");
    fs::remove_file(&open).unwrap();
    let output = sharq(&work, &["coverage", "--results", "results", "--out", "cut.md"]);
    assert!(output.status.success());
    let text = fs::read_to_string(work.join("cut.md")).unwrap();
    assert!(text.contains("- typ_0p60V_25C: no stuck_open_typ_0p60V_25C.csv"), "{text}");
    assert!(text.contains("| sg13g2_nand2b_1 | typ_0p60V_25C | 6 | 3 (50.0%) |") && !text.contains("| sg13g2_nand2b_1 | typ_0p60V_25C | 6 | 6 (100.0%) | 12 of 72"), "{text}");

    // Refuse a chosen corner without its file
    let output = sharq(&work, &["coverage", "--results", "results", "--out", "chosen.md", "--corner", "typ_0p60V_25C"]);
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && !work.join("chosen.md").exists());
    assert!(message.contains("stuck_open_typ_0p60V_25C.csv does not exist"), "{message}");
}
