//! Stuck-open faults: the cut, detection, held levels and the files

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use sharq::cell::{Cell, Channel, STUDY_CELLS, flat_net, open_node};
use sharq::kit::{self, Corner, Kit};
use sharq::netlist::read_library;
use sharq::operating_point;
use sharq::results;
use sharq::stuck::open::{self, Bench, Start};

struct Setup {
    kit: Kit,
    cells: BTreeMap<String, Cell>,
    corners: Vec<Corner>,
}

fn setup() -> Setup {
    let kit = Kit::from_env().expect("kit");
    let header = kit::read_liberty_header(&kit.liberty_typ()).expect("header");
    let cdl = read_library(&kit.cdl()).expect("cdl");
    let spice = read_library(&kit.spice()).expect("spice");
    let cells = STUDY_CELLS
        .iter()
        .chain(&[open::LOAD_CELL])
        .map(|name| (name.to_string(), Cell::load(&cdl, &spice, name).expect("cell")))
        .collect();
    Setup { kit, cells, corners: kit::default_corners(&header) }
}

fn folder(parts: &[&str]) -> PathBuf {
    let mut path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("stuck_open");
    for part in parts {
        path.push(part);
    }
    path
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/stuck_open").join(name)
}

/// Every run of the given pairs of one fault at the nominal corner, with the rows it gave.
fn run_pairs(setup: &Setup, cell: &str, device: &str, keep: &dyn Fn(&str, &str) -> bool) -> (open::FaultPlan, open::FaultRows) {
    let corner = &setup.corners[0];
    let intact = &setup.cells[cell];
    let load = &setup.cells[open::LOAD_CELL];
    let base = folder(&[&corner.name, cell, device]);
    let conditions = open::measure_conditions(&setup.kit, load, std::slice::from_ref(corner), corner, &base).expect("conditions");
    let fault_free = operating_point::measure_levels(&setup.kit, intact, corner, &base.join("fault_free")).expect("operating point");
    let mut plan = open::plan_fault(intact, device).expect("plan");
    plan.retain(keep);
    println!("{cell} {device} at {}: {} pairs, {} runs, clock period {} ns", corner.name, plan.pairs.len(), plan.runs(), conditions[0].period_ns);
    let rows = open::run_fault(&setup.kit, &plan, load, &fault_free, &conditions[0], &Bench::default(), &base.join("runs")).expect("runs");
    (plan, rows)
}

// The cut

#[test]
fn every_cut_source_of_the_six_cells_touches_only_its_own_device() {
    let setup = setup();
    let mut checked = 0;
    for name in STUDY_CELLS {
        let cell = &setup.cells[name];
        let net = |net: &str| flat_net("dut", net);
        let intact: Vec<Vec<String>> = cell.emit("dut", &net).lines().map(|line| line.split_whitespace().map(str::to_string).collect()).collect();
        for transistor in &cell.transistors {
            let faulty = cell.with_source_cut(&transistor.name).expect("cut");
            let lines: Vec<Vec<String>> = faulty.emit("dut", &net).lines().map(|line| line.split_whitespace().map(str::to_string).collect()).collect();
            let private = net(&open_node(&transistor.name));
            let instance = format!("Xdut_{}", transistor.name);

            // The private node appears once, as the source of its own device
            let places: Vec<(usize, usize)> = lines
                .iter()
                .enumerate()
                .flat_map(|(row, fields)| fields.iter().enumerate().filter(|(_, field)| **field == private).map(move |(column, _)| (row, column)))
                .collect();
            assert_eq!(places.len(), 1, "{name} {}: {private} at {places:?}", transistor.name);
            let (row, column) = places[0];
            assert_eq!((lines[row][0].as_str(), column), (instance.as_str(), 3), "{name} {}", transistor.name);

            // Drain, gate and bulk stay, and every other device is as the kit draws it
            for (before, after) in intact.iter().zip(&lines) {
                if before[0] == instance {
                    assert_eq!([&before[1], &before[2], &before[4]], [&after[1], &after[2], &after[4]]);
                    assert_eq!(before[5..], after[5..]);
                } else {
                    assert_eq!(before, after);
                }
            }
            checked += 1;
        }
        println!("{name}: {} devices cut, each private node on one terminal", cell.transistors.len());
    }
    assert_eq!(checked, 46);
}

// Detection

#[test]
fn nand2b_mn0_and_mp1_are_detected_with_their_pairs() {
    let setup = setup();
    for (device, expected) in [("MN0", "A_N=0 B=1 -> A_N=1 B=1"), ("MP1", "A_N=1 B=1 -> A_N=0 B=1")] {
        let (plan, rows) = run_pairs(&setup, "sg13g2_nand2b_1", device, &|_, _| true);
        let summary = open::summarize("sg13g2_nand2b_1", device, plan.pairs.len(), &rows.pairs, &rows.holds);
        let detecting: Vec<String> = rows
            .pairs
            .iter()
            .filter(|run| run.detects)
            .map(|run| format!("{} -> {}{} (output {} V against {} V)", run.v1, run.v2, run.start.suffix(), run.output_v, run.fault_free_v))
            .collect();
        println!("sg13g2_nand2b_1 {device}: detected by {} of {} pairs, first {:?}", summary.detecting_pairs, summary.pairs, summary.first_detecting_pair);
        for run in &detecting {
            println!("  {run}");
        }
        assert!(summary.detected, "{device} is not detected");
        assert!(detecting.iter().any(|run| run.starts_with(&format!("{expected} "))), "{device}: {expected} does not detect");
    }
}

#[test]
fn a221oi_a1_pmos_cut_misses_01000_to_01100_from_both_held_levels() {
    let setup = setup();
    let cell = &setup.cells["sg13g2_a221oi_1"];
    let device = cell
        .transistors
        .iter()
        .find(|t| t.channel == Channel::P && t.gate == "A1")
        .map(|t| t.name.clone())
        .expect("a PMOS gated by A1");
    assert_eq!(device, "MP0");
    let v1 = "A1=0 A2=1 B1=0 B2=0 C1=0";
    let v2 = "A1=0 A2=1 B1=1 B2=0 C1=0";
    let (plan, rows) = run_pairs(&setup, "sg13g2_a221oi_1", &device, &|a, b| a == v1 && b == v2);
    assert_eq!(plan.pairs.len(), 1);
    println!("held at v1: {:?}", plan.pairs[0].held);
    assert!(plan.pairs[0].held.contains(&"Y".to_string()));
    for run in &rows.pairs {
        println!("{} -> {}{}: output {} V, fault-free {} V, detects {}", run.v1, run.v2, run.start.suffix(), run.output_v, run.fault_free_v, run.detects);
    }
    let starts: Vec<Start> = rows.pairs.iter().map(|run| run.start).collect();
    assert_eq!(starts, [Start::High, Start::Low]);
    assert!(!rows.pairs[0].detects, "held high, Y keeps the fault-free 1");
    assert!(rows.pairs[1].detects, "held low, Y shows the fault");
    let summary = open::summarize("sg13g2_a221oi_1", &device, 1, &rows.pairs, &rows.holds);
    assert_eq!(summary.detecting_pairs, 0);

    // Count the pairs of the whole fault that run twice
    let whole = open::plan_fault(cell, &device).unwrap();
    println!("{device}: {} of {} pairs start from both held levels", whole.held_pairs(), whole.pairs.len());
    assert_eq!(whole.pairs.len(), 992);
    assert!(whole.held_pairs() > 0);
}

// Files

fn refused_holds(name: &str) -> String {
    let message = format!("{:#}", open::read_holds(&case(name)).expect_err(name));
    println!("{name}: {message}");
    message
}

fn refused_summary(name: &str) -> String {
    let message = format!("{:#}", open::read_summary(&case(name)).expect_err(name));
    println!("{name}: {message}");
    message
}

#[test]
fn reads_whole_hold_and_summary_files() {
    let holds = open::read_holds(&case("hold_good.csv")).unwrap();
    assert_eq!(holds.rows.len(), 4);
    assert_eq!(holds.rows[0].0, 4);
    assert_eq!(holds.rows[0].1.half_s, Some(0.000180806));
    assert_eq!(holds.rows[1].1.threshold_status, open::Status::SettlesShort);
    let summary = open::read_summary(&case("summary_good.csv")).unwrap();
    assert_eq!(summary.rows.len(), 3);
    assert!(!summary.rows[2].1.detected && summary.rows[2].1.first_detecting_pair.is_none());
}

#[test]
fn a_garbled_or_cut_hold_file_fails_with_file_and_line() {
    let message = refused_holds("hold_garbled.csv");
    assert!(message.contains("tests/cases/stuck_open/hold_garbled.csv:6: the row is garbled"), "{message}");
    let message = refused_holds("hold_truncated.csv");
    assert!(message.contains("hold_truncated.csv:5"), "{message}");
    let message = refused_holds("hold_bad_direction.csv");
    assert!(message.contains("hold_bad_direction.csv:4"), "{message}");
    let message = refused_holds("hold_time_without_crossing.csv");
    assert!(message.contains("hold_time_without_crossing.csv:5: the row is refused") && message.contains("half_s"), "{message}");
}

#[test]
fn a_hold_file_without_its_generator_line_or_header_fails() {
    let message = refused_holds("hold_no_generator.csv");
    assert!(message.contains("hold_no_generator.csv:1"), "{message}");
    let message = refused_holds("hold_wrong_header.csv");
    assert!(message.contains("hold_wrong_header.csv:3"), "{message}");
    let message = refused_holds("absent.csv");
    assert!(message.contains("cannot read") && message.contains("tests/cases/stuck_open/absent.csv"), "{message}");
}

#[test]
fn a_garbled_or_inconsistent_summary_fails_with_file_and_line() {
    let message = refused_summary("summary_garbled.csv");
    assert!(message.contains("summary_garbled.csv:4: the row is garbled"), "{message}");
    let message = refused_summary("summary_counts_disagree.csv");
    assert!(message.contains("summary_counts_disagree.csv:5: the row is refused"), "{message}");
    let message = refused_summary("summary_time_without_pair.csv");
    assert!(message.contains("summary_time_without_pair.csv:5") && message.contains("shortest_half"), "{message}");
    let message = refused_summary("summary_empty.csv");
    assert!(message.contains("summary_empty.csv:1"), "{message}");
    let message = refused_summary("absent.csv");
    assert!(message.contains("cannot read"), "{message}");
}

#[test]
fn a_sample_file_without_a_finite_charge_fails_the_corner() {
    let sample = open::read_holds(&case("sample_no_finite_charge.csv")).unwrap();
    let rows: Vec<open::HoldRow> = sample.rows.into_iter().map(|(_, row)| row).collect();
    let outputs: BTreeMap<String, Vec<String>> =
        [("sg13g2_nand2b_1", "Y"), ("sg13g2_nor3_2", "Y")].iter().map(|(cell, pin)| (cell.to_string(), vec![pin.to_string()])).collect();
    let message = format!("{:#}", open::check_sample("typ_0p60V_25C", &rows, &outputs).unwrap_err());
    println!("{message}");
    assert!(message.contains("typ_0p60V_25C") && message.contains("lacks a finite charge"), "{message}");
}


// Published files

#[test]
fn the_published_summaries_and_samples_are_whole_and_serve_the_rerun() {
    let setup = setup();
    let reports = Path::new(env!("CARGO_MANIFEST_DIR")).join("reports");
    let generator = |what: &str| Bench::default().generator(what);
    let (fixed_cell, fixed_device, fixed_v1, fixed_v2, fixed_net) = open::FIXED_SAMPLE;
    for corner in &setup.corners {
        let summary = open::read_summary(&open::summary_path(&reports, &corner.name)).expect("summary");
        assert!(results::same_settings(&summary.generator, &generator(open::SUMMARY_WHAT), "sharq stuck open"), "{}", summary.path.display());
        let mut faults = 0;
        for name in STUDY_CELLS {
            let cell = &setup.cells[name];
            let vectors = 1usize << cell.inputs().len();
            for transistor in &cell.transistors {
                let rows: Vec<&open::SummaryRow> =
                    summary.rows.iter().map(|(_, row)| row).filter(|row| row.cell == name && row.device == transistor.name).collect();
                assert_eq!(rows.len(), 1, "{name} {} at {}", transistor.name, corner.name);
                assert_eq!(rows[0].pairs, vectors * (vectors - 1));
                faults += 1;
            }
        }
        assert_eq!(summary.rows.len(), faults);

        let sample = open::read_holds(&open::sample_path(&reports, &corner.name)).expect("sample");
        assert!(results::same_settings(&sample.generator, &generator(open::SAMPLE_WHAT), "sharq stuck open"), "{}", sample.path.display());
        let rows: Vec<open::HoldRow> = sample.rows.into_iter().map(|(_, row)| row).collect();
        let outputs: BTreeMap<String, Vec<String>> =
            setup.cells.values().map(|cell| (cell.name.clone(), cell.outputs().iter().map(|pin| pin.to_string()).collect())).collect();
        open::check_sample(&corner.name, &rows, &outputs).expect("sample serves the rerun");
        for name in STUDY_CELLS {
            let count = rows.iter().filter(|row| row.cell == name).count();
            let limit = if name == fixed_cell { 5 } else { 4 };
            assert!(count <= limit, "{name} has {count} sample rows at {}", corner.name);
        }
        let fixed = rows.iter().any(|row| {
            (row.cell.as_str(), row.device.as_str(), row.v1.as_str(), row.v2.as_str(), row.net.as_str())
                == (fixed_cell, fixed_device, fixed_v1, fixed_v2, fixed_net)
        });
        println!("{}: {} faults, {} sample rows, {} detected", corner.name, faults, rows.len(), summary.rows.iter().filter(|(_, row)| row.detected).count());
        assert!(fixed, "{} lacks the sg13g2_nor3_2 MN0 row", corner.name);
    }
}
