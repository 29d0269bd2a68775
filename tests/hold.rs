//! Holding-time rerun checks

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use sharq::replay::hold::{self, Direction, HoldRow, Rerun, Start, Status};
use sharq::replay::{self, Setup, Subckt};

const PROBE_HALF_S: f64 = 180.8e-6;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/hold").join(name)
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the folder that holds ihp-sg13g2"))
}

fn kit_netlist() -> PathBuf {
    pdk_root().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
}

fn kit_cell(name: &str) -> Subckt {
    let text = fs::read_to_string(kit_netlist()).expect("kit SPICE netlist");
    replay::cut_subckt(&text, name).expect("cell in the kit netlist")
}

fn error_text(error: anyhow::Error) -> String {
    format!("{error:#}")
}

/// Setup at tt, 25 C, 1.2 V outside signoff, with a header written into its own folder.
fn setup_1p2(cell: &str, results: PathBuf, folder: &str) -> Setup {
    let out_dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(folder);
    fs::create_dir_all(&out_dir).unwrap();
    let header = out_dir.join("header.spice");
    let models = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    fs::write(&header, format!(".lib {} mos_tt\n.temp 25\n.param vdd=1.2\n", models.display())).unwrap();
    Setup {
        cell: cell.into(),
        corner: "typ_1p20V_25C".into(),
        vdd: 1.2,
        header,
        netlist: kit_netlist(),
        chain_netlist: kit_netlist(),
        results,
        out_dir,
        pdk_root: pdk_root(),
    }
}

fn read_case(name: &str) -> hold::Sample {
    hold::read_sample(&case(name), &[&kit_netlist()]).unwrap()
}

fn read_error(name: &str) -> String {
    let message = error_text(hold::read_sample(&case(name), &[&kit_netlist()]).unwrap_err());
    println!("{name}: {message}");
    message
}

fn row_of<'a>(sample: &'a hold::Sample, cell: &str) -> &'a HoldRow {
    sample.rows.iter().find(|row| row.cell == cell).expect("row of the cell")
}

// Sample file

#[test]
fn reads_every_row_with_its_own_cell() {
    let sample = read_case("complete.csv");
    println!("complete: {} rows over {} cells", sample.rows.len(), sample.cells.len());
    assert_eq!(sample.rows.len(), 4);
    assert_eq!(sample.cells.len(), 3);
    let first = &sample.rows[0];
    assert_eq!(first.line, 3, "the generator line and the header come first");
    assert_eq!((first.v1.as_slice(), first.v2.as_slice()), ([false, true].as_slice(), [false, false].as_slice()));
    assert_eq!(first.start, Start::Op);
    assert_eq!(first.direction, Direction::Charge);
    assert_eq!(first.half_s, Some(1.808e-4));
    let nor = row_of(&sample, "sg13g2_nor3_2");
    assert_eq!((nor.half_s, nor.half_status), (None, Status::SettlesShort));
    assert_eq!(nor.v2, [true, false, false]);
}

#[test]
fn a_complete_sample_has_no_gap() {
    assert!(hold::sample_gaps(&read_case("complete.csv")).is_empty());
}

#[test]
fn the_sample_rule_fails_for_each_missing_kind() {
    for (name, gap) in [
        ("no_discharge.csv", "a finite discharge time"),
        ("no_charge.csv", "a finite charge time"),
        ("no_internal.csv", "an internal net"),
    ] {
        let gaps = hold::sample_gaps(&read_case(name));
        println!("{name}: lacks {gaps:?}");
        assert_eq!(gaps, [gap]);
    }
}

#[test]
fn a_missing_file_fails_with_its_name() {
    let message = read_error("hold_sample_absent.csv");
    assert!(message.contains("cannot read sample") && message.contains("hold_sample_absent.csv"));
}

#[test]
fn a_garbled_number_fails_with_file_and_line() {
    let message = read_error("garbled_number.csv");
    assert!(message.contains("garbled_number.csv line 4"));
    assert!(message.contains("held_v is not a number: \"1.3.0\""));
}

#[test]
fn a_time_without_its_crossing_fails_with_file_and_line() {
    let message = read_error("time_without_crossing.csv");
    assert!(message.contains("time_without_crossing.csv line 5"));
    assert!(message.contains("half_s is given for a settles_short row"));
}

#[test]
fn a_truncated_file_fails_with_file_and_line() {
    let message = read_error("truncated.csv");
    assert!(message.contains("truncated.csv line 5: 8 fields, expected 16"), "{message}");
}

#[test]
fn a_file_without_its_generator_line_fails() {
    let message = read_error("no_generator.csv");
    assert!(message.contains("no_generator.csv line 1"));
}

#[test]
fn a_device_the_cell_lacks_fails_with_file_and_line() {
    let message = read_error("unknown_device.csv");
    assert!(message.contains("unknown_device.csv line 3"));
    assert!(message.contains("\"MP7\" is not a device of sg13g2_nand2b_1"));
}

// Cut source

#[test]
fn the_cut_source_sits_on_a_private_node_that_no_other_line_holds() {
    let cell = kit_cell("sg13g2_nand2b_1");
    for (device, line) in [
        ("MP0", "XP0 Y B hold_open_source VDD sg13_lv_pmos"),
        ("MN1", "XN1 Y net2 hold_open_source VSS sg13_lv_nmos"),
    ] {
        let text = hold::cut_source(&cell, device, "nand2b_open").unwrap();
        println!("{device}:\n{text}");
        assert!(text.starts_with(".subckt nand2b_open Y A_N B VDD VSS"));

        // Only the title and the device line change
        assert_eq!(text.lines().count(), cell.text.lines().count());
        let changed: Vec<&str> = text.lines().zip(cell.text.lines()).filter(|(new, old)| new != old).map(|(new, _)| new).collect();
        assert_eq!(changed.len(), 2);
        assert!(changed[1].starts_with(line), "{}", changed[1]);

        // The private node is the source of that device alone, so nothing else connects to it
        let holding: Vec<&str> = text.lines().filter(|text_line| text_line.contains(hold::PRIVATE_NODE)).collect();
        assert_eq!(holding, [changed[1]]);
        let rewired = replay::cut_subckt(&text, "nand2b_open").unwrap();
        let touching: Vec<(&str, usize)> = rewired
            .devices
            .iter()
            .flat_map(|each| each.terminals.iter().enumerate().filter(|(_, net)| *net == hold::PRIVATE_NODE).map(move |(index, _)| (each.name.as_str(), index)))
            .collect();
        assert_eq!(touching, [(&changed[1][..3], 2)]);
        assert!(!rewired.pins.iter().any(|pin| pin == hold::PRIVATE_NODE));
    }
    let message = error_text(hold::cut_source(&cell, "MN7", "x").unwrap_err());
    assert!(message.contains("MN7 is not a device of sg13g2_nand2b_1"), "{message}");
}

#[test]
fn the_deck_holds_both_copies_the_edge_and_a_held_level_where_asked() {
    let sample = read_case("complete.csv");
    let setup = setup_1p2("sg13g2_nand2b_1", case("complete.csv"), "hold_deck");
    let cell = kit_cell("sg13g2_nand2b_1");
    let load = kit_cell("sg13g2_inv_1");
    let thresholds = hold::Thresholds { vtn: 0.4532, vtp: 0.4507 };
    let mut row = sample.rows[1].clone();
    let deck = hold::deck(&setup, &cell, &load, &row, thresholds, hold::MAX_STEP).unwrap();
    println!("{deck}");
    assert!(deck.contains(".subckt sg13g2_nand2b_1_open_mn0 Y A_N B VDD VSS"));
    assert!(deck.contains("XN0 net2 A_N hold_open_source VSS sg13_lv_nmos"));
    assert!(deck.contains(".subckt sg13g2_inv_1 Y A VDD VSS"));
    assert!(deck.contains("vin0 in_a_n 0 pwl(0 0 1.0000e-10 0 1.1550e-10 'vdd/2' 1.3100e-10 'vdd')"));
    assert!(deck.contains("vin1 in_b 0 'vdd'"));
    assert!(deck.contains("xfaulty out_faulty in_a_n in_b vdd 0 sg13g2_nand2b_1_open_mn0"));
    assert!(deck.contains("xclean out_clean in_a_n in_b vdd 0 sg13g2_nand2b_1"));
    assert!(deck.contains("meas tran t_discharge when v(xfaulty.net2)=7.493000e-1 cross=last to=1e-2"));
    assert!(!deck.contains(".ic"));
    row.start = Start::High;
    row.held_nets = vec!["net2".to_string()];
    let deck = hold::deck(&setup, &cell, &load, &row, thresholds, hold::MAX_STEP).unwrap();
    assert!(deck.contains(".ic v(xfaulty.net2)=1.200000"));
    row.start = Start::Low;
    let deck = hold::deck(&setup, &cell, &load, &row, thresholds, hold::MAX_STEP).unwrap();
    assert!(deck.contains(".ic v(xfaulty.net2)=0"));

    // Every held net starts at the level, not only the watched one
    row.held_nets = vec!["net1".to_string(), "net2".to_string()];
    let deck = hold::deck(&setup, &cell, &load, &row, thresholds, hold::MAX_STEP).unwrap();
    assert!(deck.contains(".ic v(xfaulty.net1)=0 v(xfaulty.net2)=0"), "{deck}");
}

// Runs

#[test]
fn thresholds_by_constant_current_at_tt() {
    let setup = setup_1p2("sg13g2_nand2b_1", PathBuf::new(), "hold_thresholds");
    let thresholds = hold::measure_thresholds(&setup).unwrap();
    println!("|Vtn| {:.4} V, |Vtp| {:.4} V at {:.2} nA", thresholds.vtn, thresholds.vtp, hold::VTH_CRITERION * 1e9);
    assert!((hold::VTH_CRITERION - 769.2308e-9).abs() < 1e-13);
    for value in [thresholds.vtn, thresholds.vtp] {
        assert!((0.3..0.6).contains(&value), "{value}");
    }
}

#[test]
fn nand2b_1_with_the_source_of_mp0_cut_charges_y_in_about_181_us() {
    let setup = setup_1p2("sg13g2_nand2b_1", PathBuf::new(), "hold_nand2b_1_mp0");
    let sample = read_case("complete.csv");
    let row = row_of(&sample, "sg13g2_nand2b_1");
    assert_eq!((row.device.as_str(), row.net.as_str()), ("MP0", "Y"));
    let thresholds = hold::measure_thresholds(&setup).unwrap();
    let measured = hold::rerun_row(&setup, &kit_cell("sg13g2_nand2b_1"), &kit_cell("sg13g2_inv_1"), row, thresholds, hold::MAX_STEP, &setup.out_dir.join("row")).unwrap();
    let rerun = Rerun::new(&measured, thresholds, 1.2).unwrap();
    assert_eq!(rerun.direction, Direction::Charge);
    assert!(rerun.fault_free_v > 1.19);
    let half = rerun.half_s.expect("Y reaches VDD/2");
    let threshold = rerun.threshold_s.expect("Y reaches |Vtn|");
    println!(
        "MP0 cut, A_N=0 B=1 to A_N=0 B=0: Y {} from {:.4} V, to VDD/2 in {half:.4e} s, to |Vtn| {:.4} V in {threshold:.4e} s, {:.4} V at 10 ms (fault-free {:.4} V)",
        rerun.direction, rerun.held_v, rerun.threshold_v, rerun.end_v, rerun.fault_free_v
    );
    println!("against the review's probe of {PROBE_HALF_S:e} s: {:+.2}%", (half - PROBE_HALF_S) / PROBE_HALF_S * 100.0);
    assert!((half - PROBE_HALF_S).abs() < 0.2 * PROBE_HALF_S);
    assert_eq!(rerun.status(rerun.half_s, 1.2), Status::Crossed);
}

#[test]
fn halving_the_step_moves_the_study_rows_by_under_half_a_percent() {
    let setup = setup_1p2("sg13g2_nand2b_1", PathBuf::new(), "hold_halving");
    let sample = read_case("complete.csv");
    let thresholds = hold::measure_thresholds(&setup).unwrap();
    let load = kit_cell("sg13g2_inv_1");
    for cell in ["sg13g2_nand2b_1", "sg13g2_nor3_2"] {
        let row = row_of(&sample, cell);
        let subckt = kit_cell(cell);
        let run = |step: f64, name: &str| {
            let measured = hold::rerun_row(&setup, &subckt, &load, row, thresholds, step, &setup.out_dir.join(format!("{cell}_{name}"))).unwrap();
            Rerun::new(&measured, thresholds, 1.2).unwrap()
        };
        let full = run(hold::MAX_STEP, "full");
        let half = run(hold::MAX_STEP / 2.0, "half");
        let mut compared = 0;
        for (name, coarse, fine) in [("VDD/2", full.half_s, half.half_s), ("threshold", full.threshold_s, half.threshold_s)] {
            assert_eq!(coarse.is_some(), fine.is_some(), "{cell} {name}");
            if let (Some(coarse), Some(fine)) = (coarse, fine) {
                let change = (coarse - fine).abs() / fine * 100.0;
                println!("{cell} {} {row_device}: to {name} {coarse:.5e} s at {:.4e} s, {fine:.5e} s at half that, {change:.3}%", row.net, hold::MAX_STEP, row_device = row.device);
                assert!(change < 0.5, "{cell} {name}: {change}%");
                compared += 1;
            }
        }
        assert!(compared > 0);
        assert!((full.end_v - half.end_v).abs() < 1e-3);
    }
}

#[test]
fn the_review_probe_of_nor3_2_passes_and_a_published_non_crossing_that_crosses_is_a_miss() {
    // sg13g2_nor3_2 MN0, 000 to 100: design review T2 and T4 values
    let setup = setup_1p2("sg13g2_nor3_2", case("nand2b_1_not_crossing.csv"), "hold_nor3_2_review");
    let summary = hold::check(&setup).unwrap();
    hold::print_figures(&summary);
    assert_eq!(summary.replayed, 1);
    assert!(summary.misses.is_empty());
    assert!(summary.worst_time_error_pct.is_some_and(|worst| worst < 5.0));

    // sg13g2_nand2b_1 MP0, published as settling at 0.40 V
    let setup = setup_1p2("sg13g2_nand2b_1", case("nand2b_1_not_crossing.csv"), "hold_nand2b_1_not_crossing");
    let summary = hold::check(&setup).unwrap();
    hold::print_figures(&summary);
    assert_eq!(summary.replayed, 1);
    assert_eq!(summary.sample_gaps, ["a finite charge time", "an internal net"]);
    let has = |text: &str| summary.misses.iter().any(|miss| miss.starts_with("line 3: ") && miss.contains(text));
    assert!(has("half_s published settles_short, but the rerun reaches VDD/2"));
    assert!(has("threshold_s published settles_short, but the rerun reaches the threshold"));
    assert!(has("end_v 0.4 V against"));
    assert_eq!(summary.misses.len(), 3);
    assert_eq!(summary.worst_time_error_pct, None);
}

#[test]
fn a_cell_without_rows_replays_none_and_runs_nothing() {
    let setup = setup_1p2("sg13g2_xor2_1", case("complete.csv"), "hold_xor2_1_absent");
    let summary = hold::check(&setup).unwrap();
    hold::print_figures(&summary);
    assert_eq!(summary.replayed, 0);
    assert!(summary.misses.is_empty());
    assert!(summary.sample_gaps.is_empty());
    assert!(!setup.out_dir.join("hold_thresholds").exists());
}

#[test]
fn other_cells_come_from_the_kit_when_the_netlist_holds_one_cell() {
    // Signoff's netlist holds only the bench's cell, as here
    let setup = setup_1p2("sg13g2_xor2_1", case("complete.csv"), "hold_one_cell_netlist");
    let netlist = setup.out_dir.join("cells.spice");
    fs::write(&netlist, format!("{}\n", kit_cell("sg13g2_xor2_1").text)).unwrap();
    let summary = hold::check(&Setup { netlist: netlist.clone(), ..setup.clone() }).unwrap();
    assert_eq!(summary.replayed, 0);
    assert!(summary.sample_gaps.is_empty(), "{:?}", summary.sample_gaps);

    // A cell in neither netlist fails with both names
    let message = error_text(hold::check(&Setup { netlist: netlist.clone(), chain_netlist: netlist.clone(), ..setup }).unwrap_err());
    println!("short netlists: {message}");
    assert!(message.contains("complete.csv line 3: subckt sg13g2_nand2b_1 is absent from"), "{message}");
    assert!(message.matches("cells.spice").count() == 2, "{message}");
}

#[test]
fn a_row_that_cannot_run_fails_the_command() {
    // The header sets 1.2 V, so a setup at 1.0 V meets a supply it did not ask for
    let setup = Setup { vdd: 1.0, ..setup_1p2("sg13g2_nand2b_1", case("complete.csv"), "hold_wrong_supply") };
    let message = error_text(hold::check(&setup).unwrap_err());
    println!("wrong supply: {message}");
    assert!(message.contains("complete.csv line ") && message.contains("the supply is 1.2 V, not 1 V"));

    // Without models ngspice cannot build the deck
    let setup = setup_1p2("sg13g2_nand2b_1", case("complete.csv"), "hold_no_models");
    fs::write(&setup.header, ".param vdd=1.2\n").unwrap();
    let message = error_text(hold::check(&setup).unwrap_err());
    println!("no models: {message}");
    assert!(message.contains("run.log"));
}

// Exit status of the command

/// Run sharq in a folder of its own with two jobs, inside signoff when `signoff` gives its variables.
fn sharq(folder: &str, args: &[&str], signoff: &[(&str, String)]) -> Output {
    let place = Path::new(env!("CARGO_TARGET_TMPDIR")).join(folder);
    fs::create_dir_all(&place).unwrap();
    println!("running sharq {} in {}", args.join(" "), place.display());
    let mut command = Command::new(env!("CARGO_BIN_EXE_sharq"));
    command.arg("--jobs").arg("2").args(args).current_dir(&place).env_remove("SIGNOFF_HEADER");
    for (name, value) in signoff {
        command.env(name, value);
    }
    let output = command.output().expect("sharq runs");
    println!("stdout:\n{}", String::from_utf8_lossy(&output.stdout));
    println!("stderr:\n{}", String::from_utf8_lossy(&output.stderr));
    output
}

#[test]
fn a_changed_threshold_time_fails_the_command_with_its_first_miss() {
    // MP0 of sg13g2_nand2b_1 from A_N=1 B=1 crosses |Vtn| after 1.2045e-6 s, published as 2.20568e-6 s
    let results = case("nand2b_1_threshold_changed_0p60V.csv");
    let output = sharq(
        "hold_command_threshold_changed",
        &["replay", "--hold", "--cell", "sg13g2_nand2b_1", "--corner", "typ_0p60V_25C", "--results", results.to_str().unwrap()],
        &[],
    );
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stdout.contains("replayed = 3\nmisses = 1\nsample_complete = 1\nunreplayed = 0\n"));
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr.contains("sharq: hold rerun of sg13g2_nand2b_1 at typ_0p60V_25C fails: line 13: MP0 net1, threshold_s 2.20568e-6 s against"));
}

#[test]
fn a_sample_cut_to_nine_lines_fails_the_command() {
    let results = case("cut_to_9_lines_0p60V.csv");
    let output = sharq(
        "hold_command_cut",
        &["replay", "--hold", "--cell", "sg13g2_nand2b_1", "--corner", "typ_0p60V_25C", "--results", results.to_str().unwrap()],
        &[],
    );
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains("replayed = 0\nmisses = 0\nsample_complete = 1\nunreplayed = 0\n"));
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("sharq: hold rerun of sg13g2_nand2b_1 at typ_0p60V_25C fails: nothing was replayed"));
}

#[test]
fn inside_signoff_the_cut_sample_prints_its_figures_and_passes() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("hold_command_cut_signoff");
    fs::create_dir_all(&folder).unwrap();
    let header = folder.join("header.spice");
    fs::write(&header, "* header of no run\n").unwrap();
    let signoff = [
        ("SIGNOFF_HEADER", header.display().to_string()),
        ("SIGNOFF_NETLIST", kit_netlist().display().to_string()),
        ("SIGNOFF_CORNER", "typ_0p60V_25C".to_string()),
        ("SIGNOFF_VDD", "0.6".to_string()),
        ("SIGNOFF_DIR", folder.display().to_string()),
    ];
    let results = case("cut_to_9_lines_0p60V.csv");
    let output = sharq(
        "hold_command_cut_signoff",
        &["replay", "--hold", "--cell", "sg13g2_nand2b_1", "--results", results.to_str().unwrap()],
        &signoff,
    );
    assert!(String::from_utf8_lossy(&output.stdout).contains("replayed = 0\nmisses = 0\nsample_complete = 1\nunreplayed = 0\n"));
    assert_eq!(output.status.code(), Some(0));
}

#[test]
fn the_published_sample_reads_the_same_under_the_new_generator_line() {
    let published = Path::new(env!("CARGO_MANIFEST_DIR")).join("reports/hold_sample_typ_1p20V_25C.csv");
    let text = fs::read_to_string(&published).unwrap();
    let corner = sharq::kit::Corner { name: "typ_1p20V_25C".into(), process: "tt".into(), vdd: 1.2, temp: 25.0 };
    let line = sharq::stuck::open::Bench::default().generator_at(sharq::stuck::open::SAMPLE_WHAT, &corner);
    let renamed = Path::new(env!("CARGO_TARGET_TMPDIR")).join("hold_sample_new_line.csv");
    fs::write(&renamed, format!("{line}\n{}", text.split_once('\n').unwrap().1)).unwrap();
    println!("{line}");

    // Same rows on the same lines under either line
    let old = hold::read_sample(&published, &[&kit_netlist()]).unwrap();
    let new = hold::read_sample(&renamed, &[&kit_netlist()]).unwrap();
    println!("{} rows under each line", old.rows.len());
    assert!(!old.rows.is_empty());
    assert_eq!(format!("{:?}", old.rows), format!("{:?}", new.rows));
}
