//! Threshold voltages: the measurement, its check and the thresholds file

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use sharq::kit::Kit;
use sharq::stuck::vth::{self, Bench, Device};

/// The run folders of sharq processes under `work/build/runs`.
fn process_folders(work: &Path) -> Vec<PathBuf> {
    let runs = work.join("build/runs");
    let Ok(entries) = fs::read_dir(&runs) else { return Vec::new() };
    entries.map(|entry| entry.unwrap().path()).filter(|path| path.is_dir()).collect()
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/vth").join(name)
}

fn folder(parts: &[&str]) -> PathBuf {
    let mut path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("vth");
    for part in parts {
        path.push(part);
    }
    path
}

/// The reader's refusal of a case, printed.
fn refused(name: &str) -> String {
    let error = vth::read_thresholds(&case(name)).expect_err(name);
    let message = format!("{error:#}");
    println!("{name}: {message}");
    message
}

// Thresholds files

#[test]
fn reads_a_whole_file() {
    let published = vth::read_thresholds(&case("good.csv")).unwrap();
    assert_eq!(published.len(), 1);
    assert_eq!(published[0].corners.len(), 4);
    let tt = vth::for_corner(&published, "typ_0p60V_25C").unwrap();
    assert_eq!((tt.vtn(), tt.vtp()), (0.4532, 0.4507));
    assert_eq!(tt.p.check_id_na, 769.37);
}

#[test]
fn a_garbled_number_fails_with_file_and_line() {
    let message = refused("garbled.csv");
    assert!(message.contains("tests/cases/vth/garbled.csv:5"), "{message}");
    assert!(message.contains("garbled"), "{message}");
}

#[test]
fn a_file_cut_inside_a_row_fails_with_file_and_line() {
    let message = refused("truncated.csv");
    assert!(message.contains("tests/cases/vth/truncated.csv:5"), "{message}");
}

#[test]
fn a_file_cut_after_the_nmos_row_is_incomplete() {
    let message = refused("no_pmos.csv");
    assert!(message.contains("tests/cases/vth/no_pmos.csv:4"), "{message}");
    assert!(message.contains("no sg13_lv_pmos row"), "{message}");
    let message = refused("header_only.csv");
    assert!(message.contains("header_only.csv") && message.contains("no rows"), "{message}");
}

#[test]
fn a_file_without_its_generator_line_or_with_a_failed_check_is_refused() {
    let message = refused("no_generator.csv");
    assert!(message.contains("no_generator.csv:1"), "{message}");
    let message = refused("check_off.csv");
    assert!(message.contains("check_off.csv:5") && message.contains("10.501%"), "{message}");
}

#[test]
fn a_missing_file_fails_with_its_name() {
    let message = refused("absent.csv");
    assert!(message.contains("cannot read") && message.contains("tests/cases/vth/absent.csv"), "{message}");
}

// Runs

#[test]
fn thresholds_at_tt_25c_lie_between_0p3_and_0p6_v_and_pass_their_check() {
    let kit = Kit::from_env().expect("kit");
    let thresholds = vth::measure(&kit, "tt", 25.0, &folder(&["measure", "tt_25C"])).expect("thresholds");
    for device in Device::BOTH {
        let measured = thresholds.device(device);
        println!(
            "{device} at tt 25 C: |Vth| = {:.4} V, check {:.2} nA against {:.2} nA ({:+.3}%)",
            measured.vth_v, measured.check_id_na, thresholds.criterion_na, measured.check_error_pct
        );
        assert!((0.3..=0.6).contains(&measured.vth_v), "{device}: {measured:?}");
        assert!(measured.check_error_pct.abs() < 10.0, "{device}: {measured:?}");
    }
    assert_eq!(thresholds.criterion_na, 769.23);
}

#[test]
fn a_threshold_50_mv_off_fails_the_check() {
    let kit = Kit::from_env().expect("kit");
    let bench = Bench::default();
    let swept = vth::sweep(&kit, &bench, "tt", 25.0, &folder(&["offset", "sweep"])).expect("sweep");
    for offset in [-0.05, 0.05] {
        let tag = if offset > 0.0 { "above" } else { "below" };
        let (vtn, vtp) = (swept.vtn_v + offset, swept.vtp_v + offset);
        let checked = vth::check_point(&kit, &bench, "tt", 25.0, vtn, vtp, &folder(&["offset", tag])).expect("check run");
        for (device, id) in [(Device::Nmos, checked.id_n_na), (Device::Pmos, checked.id_p_na)] {
            let judged = vth::judge(device, "tt", 25.0, id, bench.criterion_na());
            println!(
                "{device} {offset:+} V off: {id:.2} nA, {:+.1}%: {}",
                vth::check_error_pct(id, bench.criterion_na()),
                judged.as_ref().map_or_else(|error| format!("{error}"), |_| "passes".to_string())
            );
            let message = judged.expect_err("a threshold 50 mV off passed").to_string();
            assert!(message.contains(device.model()) && message.contains("tt"), "{message}");
        }
    }
}

#[test]
fn a_sweep_that_never_reaches_the_criterion_is_refused() {
    let kit = Kit::from_env().expect("kit");
    let short = Bench {
        vgs_max_v: 0.2,
        ..Bench::default()
    };
    let error = vth::measure_with(&kit, &short, "tt", 25.0, &folder(&["short"])).expect_err("a short sweep was taken");
    let message = format!("{error:#}");
    println!("{message}");
    assert!(message.contains("sg13_lv_nmos (tt, 25 °C)"), "{message}");
    assert!(message.contains("never reaches the criterion 769.23 nA"), "{message}");
    assert!(!folder(&["short", "check"]).exists(), "the check ran after a refused sweep");
}

#[test]
fn the_command_writes_one_measurement_for_the_corners_it_serves() {
    let work = folder(&["command"]);
    if work.exists() {
        fs::remove_dir_all(&work).unwrap();
    }
    fs::create_dir_all(&work).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .args(["vth", "--corner", "typ_0p60V_25C", "--corner", "typ_1p20V_25C", "--out", "out/thresholds.csv"])
        .current_dir(&work)
        .output()
        .expect("sharq runs");
    println!("{}", String::from_utf8_lossy(&output.stdout));
    println!("{}", String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success());
    let path = work.join("out/thresholds.csv");
    let text = fs::read_to_string(&path).unwrap();
    assert!(text.starts_with(&format!("# Generated by sharq vth {} from commit ", env!("CARGO_PKG_VERSION"))), "{text}");
    assert!(text.lines().next().unwrap().contains(" for process tt at 25 °C, serving typ_0p60V_25C typ_1p20V_25C ("), "{text}");
    assert_eq!(text.lines().nth(1), Some(vth::HEADER.join(",").as_str()));
    assert_eq!(text.lines().count(), 4, "{text}");
    let published = vth::read_thresholds(&path).unwrap();
    assert_eq!(published.len(), 1);
    assert_eq!(published[0].corners, ["typ_0p60V_25C", "typ_1p20V_25C"]);
    let folders = process_folders(&work);
    assert_eq!(folders.len(), 1, "{folders:?}");
    assert!(folders[0].join("vth/tt_25C/sweep/run.log").is_file());
    assert!(folders[0].join("vth/tt_25C/check/run.log").is_file());
}

#[test]
fn the_command_refuses_an_unknown_corner_and_writes_nothing() {
    let work = folder(&["unknown_corner"]);
    if work.exists() {
        fs::remove_dir_all(&work).unwrap();
    }
    fs::create_dir_all(&work).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_sharq"))
        .args(["vth", "--corner", "typ_0p50V_25C", "--out", "thresholds.csv"])
        .current_dir(&work)
        .output()
        .expect("sharq runs");
    let message = String::from_utf8_lossy(&output.stderr);
    println!("{message}");
    assert_eq!(output.status.code(), Some(1), "{message}");
    assert!(message.contains("unknown corner typ_0p50V_25C"), "{message}");
    assert!(!work.join("thresholds.csv").exists() && !work.join("build").exists());
}

#[test]
fn the_published_thresholds_serve_the_four_corners() {
    let kit = Kit::from_env().expect("kit");
    let header = sharq::kit::read_liberty_header(&kit.liberty_typ()).expect("header");
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("reports/thresholds.csv");
    let published = vth::read_thresholds(&path).expect("published thresholds");
    for corner in sharq::kit::default_corners(&header) {
        let thresholds = vth::for_corner(&published, &corner.name).expect("thresholds of the corner");
        println!("{}: |Vtn| = {} V, |Vtp| = {} V", corner.name, thresholds.vtn(), thresholds.vtp());
        assert_eq!((thresholds.process.as_str(), thresholds.temp_c), (corner.process.as_str(), corner.temp));
    }
    assert_eq!(published.len(), 1);
}
