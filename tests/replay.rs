//! Replay checks

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use sharq::replay::{self, Polarity, Setup, Status, Strike, Subckt};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/replay")
        .join(name)
}

fn pdk_root() -> PathBuf {
    PathBuf::from(
        std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the folder that holds ihp-sg13g2"),
    )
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

/// Setup at tt, 25 C, 1.2 V, with a header written into its own folder.
fn setup_1p2(cell: &str, results: PathBuf, folder: &str) -> Setup {
    let out_dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(folder);
    fs::create_dir_all(&out_dir).unwrap();
    let header = out_dir.join("header.spice");
    let models = pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    fs::write(
        &header,
        format!(
            ".lib {} mos_tt\n.temp 25\n.param vdd=1.2\n",
            models.display()
        ),
    )
    .unwrap();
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

// Netlist

#[test]
fn cuts_the_cell_and_names_its_pins() {
    let cell = kit_cell("sg13g2_nand2b_1");
    println!(
        "nand2b_1: pins {:?}, {} devices",
        cell.pins,
        cell.devices.len()
    );
    assert_eq!(cell.output(), "Y");
    assert_eq!(cell.inputs(), ["A_N", "B"]);
    assert_eq!(cell.devices.len(), 6);
    assert!(
        cell.text
            .starts_with(".subckt sg13g2_nand2b_1 Y A_N B VDD VSS")
    );
    assert!(cell.text.ends_with(".ends"));
    let nets: Vec<String> = cell.nets().into_iter().collect();
    assert_eq!(nets, ["A_N", "B", "VDD", "VSS", "Y", "net1", "net2"]);
}

#[test]
fn a_netlist_without_the_cell_fails() {
    let text = fs::read_to_string(kit_netlist()).unwrap();
    let inverter = replay::cut_subckt(&text, "sg13g2_inv_1").unwrap();
    assert!(replay::cut_subckt(&inverter.text, "sg13g2_nand2b_1").is_none());

    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("replay_no_subckt");
    fs::create_dir_all(&folder).unwrap();
    let netlist = folder.join("cells.spice");
    fs::write(&netlist, &inverter.text).unwrap();
    let mut setup = setup_1p2(
        "sg13g2_nand2b_1",
        case("nand2b_1_good.csv"),
        "replay_no_subckt",
    );
    setup.netlist = netlist;
    let message = error_text(replay::replay(&setup).unwrap_err());
    println!("no subckt: {message}");
    assert!(
        message.contains("subckt sg13g2_nand2b_1 is absent from")
            && message.contains("cells.spice")
    );
}

// Results file

#[test]
fn reads_a_good_file() {
    let cell = kit_cell("sg13g2_nand2b_1");
    let rows = replay::read_rows(&case("nand2b_1_good.csv"), &cell).unwrap();
    println!("good file: {} rows of sg13g2_nand2b_1", rows.len());
    assert_eq!(rows.len(), 9);
    assert_eq!(rows[0].line, 3, "the comment line and the header come first");
    assert_eq!(rows[0].vector, [false, false]);
    assert_eq!(rows[0].qcrit_fc, Some(68.0186));
    assert_eq!(rows[2].status, Status::Masked);
    assert_eq!(rows[2].qcrit_fc, None);
    assert_eq!(rows[2].qlo_fc, 5836.8);
    assert_eq!(rows[8].polarity, Polarity::P);
}

#[test]
fn a_missing_file_fails() {
    let cell = kit_cell("sg13g2_nand2b_1");
    let message = error_text(replay::read_rows(&case("set_absent.csv"), &cell).unwrap_err());
    println!("missing file: {message}");
    assert!(message.contains("set_absent.csv"));
}

#[test]
fn a_wrong_header_fails() {
    let cell = kit_cell("sg13g2_nand2b_1");
    let message = error_text(replay::read_rows(&case("wrong_header.csv"), &cell).unwrap_err());
    println!("wrong header: {message}");
    assert!(message.contains("wrong_header.csv line 1"));
    assert!(message.contains("q_crit_fc"));
}

#[test]
fn a_garbled_number_fails() {
    let cell = kit_cell("sg13g2_nand2b_1");
    let message = error_text(replay::read_rows(&case("garbled_number.csv"), &cell).unwrap_err());
    println!("garbled number: {message}");
    assert!(message.contains("garbled_number.csv line 6"));
    assert!(message.contains("qcrit_fc is not a number: \"50.68.90\""));
}

#[test]
fn a_vector_with_wrong_pins_fails() {
    let cell = kit_cell("sg13g2_nand2b_1");
    let message = error_text(replay::read_rows(&case("wrong_pins.csv"), &cell).unwrap_err());
    println!("wrong pins: {message}");
    assert!(message.contains("wrong_pins.csv line 7"));
    assert!(message.contains("B=0 A_N=1"));
}

#[test]
fn an_absent_cell_fails() {
    let cell = kit_cell("sg13g2_nand2b_1");
    let message = error_text(replay::read_rows(&case("cell_absent.csv"), &cell).unwrap_err());
    println!("absent cell: {message}");
    assert!(
        message.contains("cell sg13g2_nand2b_1 is absent from")
            && message.contains("cell_absent.csv")
    );
}

#[test]
fn vectors_must_give_every_input_in_order() {
    let inputs = ["A_N".to_string(), "B".to_string()];
    assert_eq!(
        replay::parse_vector("A_N=1 B=0", &inputs).unwrap(),
        [true, false]
    );
    for wrong in [
        "A_N=1",
        "A_N=1 B=0 C=1",
        "B=0 A_N=1",
        "A_N=1 B=2",
        "A=1 B=0",
        "A_N=1  B",
    ] {
        println!("vector {wrong:?} is refused");
        assert!(replay::parse_vector(wrong, &inputs).is_err(), "{wrong}");
    }
    assert_eq!(replay::format_vector(&inputs, &[false, true]), "A_N=0 B=1");
}

// Rules

#[test]
fn margin_changes_over_at_16_667_fc() {
    let limit = 0.5 / 0.03;
    println!("margin limit {limit:.4} fC");
    assert!((replay::margin(limit) - 0.5).abs() < 1e-12);
    assert_eq!(replay::margin(16.6), 0.5);
    assert!((replay::margin(16.7) - 0.501).abs() < 1e-12);
    assert_eq!(replay::margin(1.0), 0.5);
    assert!((replay::margin(100.0) - 3.0).abs() < 1e-12);
}

#[test]
fn propagation_with_a_high_chain_output() {
    assert!(replay::propagated(true, 0.59, 1.2, 1.2));
    assert!(!replay::propagated(true, 0.61, 1.2, 1.2));
    // An overshoot above the supply is not a flip.
    assert!(!replay::propagated(true, 1.1, 1.5, 1.2));
}

#[test]
fn propagation_with_a_low_chain_output() {
    assert!(replay::propagated(false, 0.0, 0.31, 0.6));
    assert!(!replay::propagated(false, 0.0, 0.29, 0.6));
    assert!(!replay::propagated(false, -0.3, 0.1, 0.6));
}

#[test]
fn let_within_half_a_percent() {
    // 10.8 fC/um/LET over 2 um is 21.6 fC per unit LET.
    assert!(replay::let_consistent(100.0, 100.4 / 21.6, 2.0));
    assert!(replay::let_consistent(100.0, 99.6 / 21.6, 2.0));
    assert!(!replay::let_consistent(100.0, 100.6 / 21.6, 2.0));
    assert!(!replay::let_consistent(100.0, 99.4 / 21.6, 2.0));
}

#[test]
fn pulse_amplitude_for_a_charge() {
    // 1 mA over 164 ps - 50 ps carries 114 fC.
    assert!((replay::amplitude(114.0) - 1e-3).abs() < 1e-15);
}

#[test]
fn sensitive_nodes_from_levels() {
    let cell = kit_cell("sg13g2_nand2b_1");

    // Levels measured at A_N=0 B=0, tt, 1.2 V
    let levels: BTreeMap<String, f64> = [
        ("A_N", 0.0),
        ("B", 0.0),
        ("Y", 1.2),
        ("net1", 1.03107),
        ("net2", 1.2),
    ]
    .into_iter()
    .map(|(net, level)| (net.to_string(), level))
    .collect();
    let expected = replay::expected_entries(&cell, &levels, 1.2).unwrap();
    let want: BTreeSet<(String, Polarity)> = [
        ("Y", Polarity::N),
        ("net1", Polarity::N),
        ("net2", Polarity::N),
    ]
    .into_iter()
    .map(|(net, polarity)| (net.to_string(), polarity))
    .collect();
    assert_eq!(expected, want);

    // Every net low but the inverter output
    let levels: BTreeMap<String, f64> = [
        ("A_N", 1.2),
        ("B", 1.2),
        ("Y", 0.0),
        ("net1", 0.0),
        ("net2", 0.0),
    ]
    .into_iter()
    .map(|(net, level)| (net.to_string(), level))
    .collect();
    let expected = replay::expected_entries(&cell, &levels, 1.2).unwrap();
    let want: BTreeSet<(String, Polarity)> = [("Y", Polarity::P), ("net2", Polarity::P)]
        .into_iter()
        .map(|(net, polarity)| (net.to_string(), polarity))
        .collect();
    assert_eq!(expected, want);
}

// Simulation

fn strike(charge_fc: f64, polarity: Polarity) -> Strike {
    Strike {
        node: "Y".into(),
        polarity,
        charge_fc,
        window_ns: 1.0,
    }
}

#[test]
fn inv_8_output_flips_on_a_large_charge_only() {
    let setup = setup_1p2("sg13g2_inv_8", PathBuf::new(), "replay_inv_8_strikes");
    let cell = kit_cell("sg13g2_inv_8");
    let chain = kit_cell("sg13g2_inv_1");

    // Output high, n-strikes
    let folder = setup.out_dir.join("a0");
    let strikes = [strike(1000.0, Polarity::N), strike(0.1, Polarity::N)];
    let run =
        replay::run_vector(&setup, &cell, Some(&chain), &[false], 4, &strikes, &folder).unwrap();
    println!(
        "A=0: Y at {:.4} V, chain at {:.4} V, extremes {:?}",
        run.levels["Y"], run.chain_level, run.extremes
    );
    assert!(run.levels["Y"] > 1.19);
    assert!(run.chain_high());
    let flips: Vec<bool> = run
        .extremes
        .iter()
        .map(|(low, high)| replay::propagated(true, *low, *high, 1.2))
        .collect();
    assert_eq!(flips, [true, false]);

    // Output low, p-strikes
    let folder = setup.out_dir.join("a1");
    let strikes = [strike(1000.0, Polarity::P), strike(0.1, Polarity::P)];
    let run =
        replay::run_vector(&setup, &cell, Some(&chain), &[true], 4, &strikes, &folder).unwrap();
    println!(
        "A=1: Y at {:.4} V, chain at {:.4} V, extremes {:?}",
        run.levels["Y"], run.chain_level, run.extremes
    );
    assert!(run.levels["Y"] < 0.01);
    assert!(!run.chain_high());
    let flips: Vec<bool> = run
        .extremes
        .iter()
        .map(|(low, high)| replay::propagated(false, *low, *high, 1.2))
        .collect();
    assert_eq!(flips, [true, false]);
}

#[test]
fn an_aborted_strike_fails_the_batch() {
    let setup = setup_1p2("sg13g2_inv_8", PathBuf::new(), "replay_inv_8_abort");
    let cell = kit_cell("sg13g2_inv_8");
    let chain = kit_cell("sg13g2_inv_1");

    // I0 = 1e9 A is 1.14e14 fC; the strikes either side of it complete.
    let strikes = [
        strike(1000.0, Polarity::N),
        strike(1.14e14, Polarity::N),
        strike(0.1, Polarity::N),
    ];
    let folder = setup.out_dir.join("a0");
    let message = error_text(
        replay::run_vector(&setup, &cell, Some(&chain), &[false], 4, &strikes, &folder)
            .unwrap_err(),
    );
    println!("aborted batch: {message}");
    assert!(message.contains("run.log"));

    // ngspice writes the abort on stderr, which the log holds after stdout, so the missing sentinel
    // of the same strike can be the first complaint.
    assert!(
        message.contains("sentinel_1")
            || message.contains("Timestep too small")
            || message.contains("aborted")
    );
    let log = fs::read_to_string(folder.join("run.log")).unwrap();
    assert!(log.contains("Timestep too small"));
    assert!(log.contains("sentinel_0") && log.contains("sentinel_2"));
}

#[test]
fn inv_8_replay_counts_wrong_and_missing_rows() {
    let setup = setup_1p2(
        "sg13g2_inv_8",
        case("inv_8_misses.csv"),
        "replay_inv_8_misses",
    );
    let summary = replay::replay(&setup).unwrap();
    for miss in &summary.misses {
        println!("miss: {miss}");
    }
    assert_eq!(summary.replayed, 2);
    assert!(summary.unreplayed.is_empty());

    // Wrong polarity at A=0, and its charge cannot flip a high output
    assert!(
        summary
            .misses
            .iter()
            .any(|miss| miss.starts_with("A=0: Y p is published but not sensitive"))
    );
    assert!(
        summary
            .misses
            .iter()
            .any(|miss| miss.starts_with("line 3: A=0 Y p, published 20 fC: at 20.6000 fC it must propagate"))
    );

    // Nothing published at A=1
    assert!(
        summary
            .misses
            .iter()
            .any(|miss| miss.starts_with("A=1: Y p is sensitive but not published"))
    );
    assert!(
        summary
            .misses
            .iter()
            .any(|miss| miss.starts_with("A=1: output Y has no critical charge"))
    );

    // The true row at A=0 passes both runs
    assert!(!summary.misses.iter().any(|miss| miss.contains("line 2:")));
    assert_eq!(summary.misses.len(), 4);
}

#[test]
fn negative_charges_are_misses_not_errors() {
    let setup = setup_1p2("sg13g2_inv_8", case("inv_8_negative.csv"), "replay_inv_8_negative");
    let summary = replay::replay(&setup).unwrap();
    for miss in &summary.misses {
        println!("miss: {miss}");
    }
    let has = |start: &str| summary.misses.iter().any(|miss| miss.starts_with(start));
    assert!(has("line 2: the top charge tried, -5836.8 fC, is not positive"));
    assert!(has("line 3: qcrit_fc -45 is not positive"));
    assert!(has("line 3: let_crit -2.083333 is not positive"));
    assert!(has("line 3: qlo_fc -44.9 is negative"));
    assert!(has("A=0: output Y has no critical charge"));
}

#[test]
fn nand2b_1_replay_passes_its_internal_nets() {
    let setup = setup_1p2("sg13g2_nand2b_1", case("nand2b_1_good.csv"), "replay_nand2b_1_good");
    let summary = replay::replay(&setup).unwrap();
    for miss in &summary.misses {
        println!("miss: {miss}");
    }
    println!("nand2b_1: {} rows replayed, {} misses", summary.replayed, summary.misses.len());
    assert_eq!(summary.replayed, 9);
    assert!(summary.misses.is_empty());
    assert!(summary.unreplayed.is_empty());
}

#[test]
fn nand2b_1_output_left_out_behind_an_on_nmos_is_a_miss() {
    // Y is 1 at A_N=0 B=0 with MN1 on and MN2 off, and its junction still collects charge.
    let setup = setup_1p2("sg13g2_nand2b_1", case("nand2b_1_no_output_n.csv"), "replay_nand2b_1_no_output_n");
    let summary = replay::replay(&setup).unwrap();
    for miss in &summary.misses {
        println!("miss: {miss}");
    }
    let has = |start: &str| summary.misses.iter().any(|miss| miss.starts_with(start));
    assert!(has("A_N=0 B=0: Y n is sensitive but not published"));
    assert!(has("A_N=0 B=0: output Y has no critical charge"));
    assert_eq!(summary.misses.len(), 2);
}

// Stuck-on rerun

#[test]
fn rewiring_moves_only_the_gate_of_the_named_device_to_its_on_rail() {
    let cell = kit_cell("sg13g2_nand2b_1");
    let text = replay::stuck_on::rewire(&cell, "MN2", "nand2b_stuck").unwrap();
    println!("{text}");
    assert!(text.starts_with(".subckt nand2b_stuck Y A_N B VDD VSS"));
    assert!(text.contains("XN2 net1 VDD VSS VSS sg13_lv_nmos"));
    assert_eq!(text.lines().count(), cell.text.lines().count());
    let changed = text.lines().zip(cell.text.lines()).filter(|(a, b)| a != b).count();
    assert_eq!(changed, 2, "the title and one device line");

    let text = replay::stuck_on::rewire(&cell, "MP1", "nand2b_stuck").unwrap();
    assert!(text.contains("XP1 net2 VSS VDD VDD sg13_lv_pmos"));
    let error = error_text(replay::stuck_on::rewire(&cell, "MN7", "x").unwrap_err());
    assert!(error.contains("MN7 is not a device of sg13g2_nand2b_1"), "{error}");
}

fn stuck_on_case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/stuck_on").join(name)
}

#[test]
fn the_stuck_on_rerun_reruns_every_row_of_the_cell() {
    let setup = setup_1p2("sg13g2_nand2b_1", stuck_on_case("complete.csv"), "replay_stuck_on_complete");
    let summary = replay::stuck_on::check(&setup).unwrap();
    replay::stuck_on::print_figures(&summary);
    assert_eq!(summary.checked, 24);
    assert!(summary.unreplayed.is_empty());
    assert!(summary.misses.is_empty(), "{:?}", summary.misses);
    assert!(summary.level_error_pct < 0.01 && summary.current_error_pct < 0.01);

    // One ngspice process for each of the six devices and one for the fault-free cell
    let runs = fs::read_dir(setup.out_dir.join("stuck_on_sg13g2_nand2b_1")).unwrap().count();
    assert_eq!(runs, 7);
}

#[test]
fn a_raised_leakage_row_is_a_miss_of_its_own() {
    let setup = setup_1p2("sg13g2_nand2b_1", case("stuck_on_nand2b_1_raised_1p20V.csv"), "replay_stuck_on_raised");
    let summary = replay::stuck_on::check(&setup).unwrap();
    replay::stuck_on::print_figures(&summary);
    assert_eq!(summary.checked, 24);
    assert_eq!(summary.misses.len(), 1);
    assert!(summary.misses[0].starts_with("line 8: MN1 at A_N=0 B=1, published 2.172184e-7 V and 1.503200e-4 uA"), "{}", summary.misses[0]);
    assert!(summary.misses[0].ends_with("the current lies 10.0080% from the published one, past 10%"), "{}", summary.misses[0]);
    assert!((summary.current_error_pct - 10.008).abs() < 0.001);
    assert!(summary.worst_current.starts_with("line 8: MN1"));
}

#[test]
fn a_garbled_or_missing_stuck_on_file_fails() {
    let setup = setup_1p2("sg13g2_nand2b_1", stuck_on_case("garbled_number.csv"), "replay_stuck_on_garbled");
    let error = error_text(replay::stuck_on::check(&setup).unwrap_err());
    println!("{error}");
    assert!(error.contains("garbled_number.csv line 7: fault_free_ua is not a number: \"5.58.4871e-5\""), "{error}");

    let setup = setup_1p2("sg13g2_nand2b_1", case("no_such_file.csv"), "replay_stuck_on_missing");
    let error = error_text(replay::stuck_on::check(&setup).unwrap_err());
    assert!(error.starts_with("cannot open results"), "{error}");
}

// Exit status of the command

/// Run sharq outside signoff in a folder of its own, with two jobs.
fn sharq(folder: &str, args: &[&str]) -> Output {
    let place = Path::new(env!("CARGO_TARGET_TMPDIR")).join(folder);
    fs::create_dir_all(&place).unwrap();
    println!("running sharq {} in {}", args.join(" "), place.display());
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .arg("--jobs")
        .arg("2")
        .args(args)
        .current_dir(&place)
        .env_remove("SIGNOFF_HEADER")
        .output()
        .expect("sharq runs");
    println!("stdout:\n{}", String::from_utf8_lossy(&output.stdout));
    println!("stderr:\n{}", String::from_utf8_lossy(&output.stderr));
    output
}

#[test]
fn a_raised_charge_fails_the_command_with_its_first_miss() {
    // Y p of sg13g2_nand2b_1 at A_N=0 B=1 published at 8.1685 fC, where 6.1685 fC flips the chain
    let results = case("nand2b_1_raised_0p60V.csv");
    let output = sharq(
        "replay_command_raised",
        &["replay", "--cell", "sg13g2_nand2b_1", "--corner", "typ_0p60V_25C", "--results", results.to_str().unwrap()],
    );
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stdout.contains("misses = 1\nreplayed = 9\nunreplayed = 0\n"));
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr.contains(
        "sharq: replay of sg13g2_nand2b_1 at typ_0p60V_25C fails: line 6: A_N=0 B=1 Y p, published 8.1685 fC: at 7.6685 fC it must not propagate"
    ));
}

#[test]
fn the_stuck_on_command_passes_the_published_rows_and_fails_a_raised_one() {
    let good = stuck_on_case("complete.csv");
    let arguments = |results: &Path| -> Vec<String> {
        ["replay", "--stuck-on", "--cell", "sg13g2_nand2b_1", "--corner", "typ_1p20V_25C", "--results", results.to_str().unwrap()].map(String::from).to_vec()
    };
    let words = arguments(&good);
    let output = sharq("replay_stuck_on_command_good", &words.iter().map(String::as_str).collect::<Vec<_>>());
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.starts_with("checked = 24\nlevel_error_pct = 0.0000\n"), "{stdout}");
    assert!(stdout.ends_with("misses = 0\nunreplayed = 0\n"), "{stdout}");
    assert_eq!(output.status.code(), Some(0));

    let words = arguments(&case("stuck_on_nand2b_1_raised_1p20V.csv"));
    let output = sharq("replay_stuck_on_command_raised", &words.iter().map(String::as_str).collect::<Vec<_>>());
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stdout.contains("current_error_pct = 10.0080\nmisses = 1\nunreplayed = 0\n"), "{stdout}");
    assert_eq!(output.status.code(), Some(1));
    assert!(stderr.contains("sharq: stuck-on rerun of sg13g2_nand2b_1 at typ_1p20V_25C fails: line 8: MN1 at A_N=0 B=1, published 2.172184e-7 V and 1.503200e-4 uA"), "{stderr}");
}
