//! Liberty characterisation of kit cells

use std::fs;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};
use std::thread::sleep;
use std::time::{Duration, Instant};

use sharq::cell::{Cell, STUDY_CELLS, flat_net};
use sharq::deck;
use sharq::kit::{self, Corner, Kit};
use sharq::liberty::arcs::Edge;
use sharq::liberty::bench::{self, ChargeBench, ChargeRun, Thresholds};
use sharq::liberty::{self, function, writer};
use sharq::netlist::read_library;
use sharq::run::{self, Job};
use sharq::study::Study;

const CORNER: &str = "typ_1p20V_25C";

fn kit_cell(kit: &Kit, name: &str) -> Cell {
    let cdl = read_library(&kit.cdl()).expect("cdl");
    let spice = read_library(&kit.spice()).expect("spice");
    Cell::load(&cdl, &spice, name).expect("cell")
}

fn corner(kit: &Kit) -> Corner {
    let header = kit::read_liberty_header(&kit.liberty_typ()).expect("header");
    kit::select_corners(&kit::default_corners(&header), &[CORNER.to_string()]).expect("corner").remove(0)
}

fn workspace(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("liberty").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn reports() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("reports")
}

fn sharq_command(work: &Path, arguments: &[&str]) -> Command {
    println!("sharq {}", arguments.join(" "));
    let mut command = Command::new(env!("CARGO_BIN_EXE_sharq"));
    command.args(arguments).current_dir(work).env("PDK", "ihp-sg13g2");
    command
}

/// The run folders of sharq processes under `work/build/runs`.
fn process_folders(work: &Path) -> Vec<PathBuf> {
    let runs = work.join("build/runs");
    let Ok(entries) = fs::read_dir(&runs) else { return Vec::new() };
    entries.map(|entry| entry.unwrap().path()).filter(|path| path.is_dir()).collect()
}

fn run(mut command: Command) -> Output {
    let output = command.output().expect("sharq runs");
    println!("{}", String::from_utf8_lossy(&output.stdout));
    println!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

fn within(value: f64, reference: f64, pct: f64) -> bool {
    (value - reference).abs() <= pct / 100.0 * reference.abs()
}

#[test]
fn a_known_capacitance_reads_back_its_rise_and_fall_values() {
    let kit = Kit::from_env().expect("kit");
    let corner = corner(&kit);
    let header = kit::read_liberty_header(&kit.liberty_typ()).unwrap();
    let thresholds = Thresholds::of(&header).unwrap();
    let folder = workspace("known_capacitance");

    // A pin that takes 3 fF on a rise and 5 fF on a fall, so that a swap shows
    let node = flat_net("dut", "A");
    let known = ChargeBench {
        title: "a known capacitance",
        pin: "A",
        dut_lines: format!("bknown {node} 0 I = (ddt(v({node})) > 0 ? 3e-15 : 5e-15) * ddt(v({node}))\n"),
        load_lines: String::new(),
        side_pins: Vec::new(),
        slew: 18.6e-12,
    };
    // One deck an edge, because ngspice's ddt in a B source reads zero in a second tran of a deck
    let mut found = Vec::new();
    for edge in Edge::BOTH {
        let run = ChargeRun { side: Vec::new(), edge, settled: Vec::new() };
        found.extend(bench::run_charges(&kit, &corner, &known, &thresholds, &[run], &folder.join(edge.name())).unwrap());
    }
    println!("rise {:.4} fF, fall {:.4} fF", found[0] * 1e15, found[1] * 1e15);
    assert!(within(found[0], 3e-15, 1.0), "rise {:e}", found[0]);
    assert!(within(found[1], 5e-15, 1.0), "fall {:e}", found[1]);

    // The same bound refuses a doubled value and an exchange of rise and fall
    assert!(!within(2.0 * found[0], 3e-15, 1.0) && !within(found[0] / 2.0, 3e-15, 1.0));
    assert!(!within(found[1], 3e-15, 1.0) && !within(found[0], 5e-15, 1.0));
}

#[test]
fn a_cell_pin_takes_a_charge_that_settles_and_a_garbled_side_input_is_refused() {
    let kit = Kit::from_env().expect("kit");
    let corner = corner(&kit);
    let header = kit::read_liberty_header(&kit.liberty_typ()).unwrap();
    let thresholds = Thresholds::of(&header).unwrap();
    let cell = kit_cell(&kit, "sg13g2_nand2b_1");
    let folder = workspace("nand2b_capacitance");
    let bench = bench::cell_charge_bench(&cell, "B", 18.6e-12, 1e-15);
    // A_N=0 B rising pulls Y low, and B falling lets it rise again
    let side = vec![("A_N".to_string(), false)];
    let runs = [
        ChargeRun { side: side.clone(), edge: Edge::Rise, settled: vec![("Y".to_string(), false)] },
        ChargeRun { side: side.clone(), edge: Edge::Fall, settled: vec![("Y".to_string(), true)] },
    ];
    let found = bench::run_charges(&kit, &corner, &bench, &thresholds, &runs, &folder.join("ok")).unwrap();
    println!("B of sg13g2_nand2b_1 at A_N=0: rise {:.4} fF, fall {:.4} fF", found[0] * 1e15, found[1] * 1e15);
    assert!(found.iter().all(|c| (0.5e-15..10e-15).contains(c)), "{found:?}");

    // An output that ends on the wrong level, and a side input with no source, are refused
    let wrong_level = [ChargeRun { side: side.clone(), edge: Edge::Rise, settled: vec![("Y".to_string(), true)] }];
    let error = bench::run_charges(&kit, &corner, &bench, &thresholds, &wrong_level, &folder.join("level")).unwrap_err().to_string();
    assert!(error.contains("not within 1% of 1.2 V"), "{error}");
    let wrong = [ChargeRun { side: vec![("C".to_string(), false)], edge: Edge::Rise, settled: Vec::new() }];
    let error = bench::run_charges(&kit, &corner, &bench, &thresholds, &wrong, &folder.join("wrong")).unwrap_err().to_string();
    assert!(error.contains("side input C has no source"), "{error}");
}

/// Mean power (W) that every source gives a cell held at one input state, from a transient run.
fn transient_power(kit: &Kit, corner: &Corner, cell: &Cell, bits: &[bool], folder: &Path) -> f64 {
    let inputs = cell.inputs();
    let sources: String = inputs
        .iter()
        .zip(bits)
        .map(|(pin, high)| format!("vsig_{pin} {} 0 {}\n", flat_net("dut", pin), if *high { corner.vdd } else { 0.0 }))
        .collect();
    let terms: Vec<String> = std::iter::once("v(VDD) * i(vsupply)".to_string())
        .chain(inputs.iter().map(|pin| format!("v({}) * i(vsig_{pin})", flat_net("dut", pin))))
        .collect();
    let text = format!(
        "leakage of {} by a transient average\n{}vsupply VDD 0 {}\nvground VSS 0 0\n{sources}{}.control\nset num_threads=1\ntran 1n 1u\necho\nlet total = -({})\nmeas tran mean_power avg total from=100n to=1u\n.endc\n.end\n",
        cell.name,
        kit.model_lines(corner),
        corner.vdd,
        cell.emit("dut", &|net| flat_net("dut", net)),
        terms.join(" + ")
    );
    let outcome = run::run_job(&Job { folder: folder.to_path_buf(), deck: text }, &kit.pdk_root, &[]).unwrap();
    outcome.get("mean_power").unwrap()
}

#[test]
fn leakage_of_two_states_agrees_with_the_transient_average_of_the_power_of_every_source() {
    let kit = Kit::from_env().expect("kit");
    let corner = corner(&kit);
    let study = Study::open().unwrap();
    let cell = kit_cell(&kit, "sg13g2_a221oi_1");
    let folder = workspace("leakage");
    let published = liberty::leakage(&study, &cell, &corner, &folder).unwrap();
    for (when, power) in &published {
        println!("{when}: {:.3} pW", power * 1e12);
    }

    // The least and the largest state, read again as the mean of a transient run
    let order = |a: &&(String, f64), b: &&(String, f64)| a.1.total_cmp(&b.1);
    let least = published.iter().min_by(order).unwrap();
    let largest = published.iter().max_by(order).unwrap();
    let bits = |when: &str| -> Vec<bool> { when.split('&').map(|literal| !literal.starts_with('!')).collect() };
    let mut averages = Vec::new();
    for (index, (when, power)) in [least, largest].into_iter().enumerate() {
        let second = transient_power(&kit, &corner, &cell, &bits(when), &folder.join(format!("transient_{index}")));
        println!("{when}: operating point {:.3} pW, transient average {:.3} pW", power * 1e12, second * 1e12);
        assert!(within(*power, second, 2.0), "{when}: {power:e} W against {second:e} W");
        averages.push(second);
    }

    // The two states differ enough that an exchange or a factor of 2 fails the same bound
    assert!(!within(least.1, averages[1], 2.0) && !within(largest.1, averages[0], 2.0));
    assert!(!within(2.0 * least.1, averages[0], 2.0) && !within(largest.1 / 2.0, averages[1], 2.0));
}

/// The pins of a cell in the kit's Liberty, with their directions and output functions.
fn kit_pins(text: &str, cell: &str) -> (Vec<(String, String, Option<String>)>, f64) {
    let start = text.find(&format!("  cell ({cell}) {{")).expect("cell in the kit's Liberty");
    let rest = &text[start + 1..];
    let end = rest.find("\n  cell (").unwrap_or(rest.len());
    let mut pins: Vec<(String, String, Option<String>)> = Vec::new();
    let mut area = f64::NAN;
    for line in rest[..end].lines() {
        let line = line.trim();
        if let Some(name) = line.strip_prefix("pin (").and_then(|rest| rest.strip_suffix(") {")) {
            pins.push((name.to_string(), String::new(), None));
        } else if let Some(direction) = line.strip_prefix("direction : ") {
            pins.last_mut().expect("pin").1 = direction.trim_end_matches(';').trim_matches('"').to_string();
        } else if let Some(function) = line.strip_prefix("function : ") {
            pins.last_mut().expect("pin").2 = Some(function.trim_end_matches(';').trim_matches('"').to_string());
        } else if let Some(value) = line.strip_prefix("area : ") {
            area = value.trim_end_matches(';').parse().expect("area");
        }
    }
    (pins, area)
}

#[test]
fn functions_pins_directions_and_areas_are_the_kits() {
    let kit = Kit::from_env().expect("kit");
    let text = fs::read_to_string(kit.liberty_typ()).unwrap();
    let areas = kit::read_lef_areas(&kit.lef()).unwrap();
    for name in STUDY_CELLS {
        let cell = kit_cell(&kit, name);
        let inputs = cell.inputs();
        let (pins, kit_area) = kit_pins(&text, name);
        println!("{name}: area {} um2 (kit's Liberty {kit_area}), pins {pins:?}", areas[name]);
        assert!((areas[name] - kit_area).abs() < 1e-6, "{name}");
        let mut ours: Vec<(String, String)> = inputs.iter().map(|pin| (pin.to_string(), "input".to_string())).collect();
        ours.extend(cell.outputs().iter().map(|pin| (pin.to_string(), "output".to_string())));
        let mut theirs: Vec<(String, String)> = pins.iter().map(|(pin, direction, _)| (pin.clone(), direction.clone())).collect();
        ours.sort();
        theirs.sort();
        assert_eq!(ours, theirs, "{name}");
        for (output, table) in liberty::truth_tables(&cell).unwrap() {
            let written = function::from_truth_table(&inputs, &table).unwrap();
            let shipped = pins.iter().find(|(pin, _, _)| *pin == output).and_then(|(_, _, f)| f.clone()).expect("function");
            println!("  {output} = {written} (kit: {shipped})");
            assert_eq!(function::truth_table_of(&written, &inputs).unwrap(), function::truth_table_of(&shipped, &inputs).unwrap(), "{name}");
        }
    }
}

#[test]
fn the_written_header_reads_back_as_the_kits() {
    let kit = Kit::from_env().expect("kit");
    let shipped = kit::read_liberty_header(&kit.liberty_typ()).unwrap();
    let text = writer::header_text(&liberty::library_name(CORNER), &shipped) + "  cell (x) {\n";
    println!("{text}");
    let written = kit::parse_liberty_header(&text, "written header").unwrap();
    assert_eq!(written, shipped);
    assert!(text.starts_with("library (sharq_sg13g2_typ_1p20V_25C) {\n  delay_model : table_lookup;\n"), "{text}");
}

fn yosys_cells(path: &Path) -> usize {
    let output = Command::new("yosys").arg("-p").arg(format!("read_liberty -lib {}", path.display())).output().expect("yosys runs");
    let log = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "yosys failed on {}: {log}", path.display());
    assert!(!log.contains("ERROR"), "{log}");
    let line = log.lines().find(|line| line.starts_with("Imported ")).unwrap_or_else(|| panic!("no import line for {}: {log}", path.display()));
    println!("{}: {line}", path.display());
    line.split_whitespace().nth(1).and_then(|count| count.parse().ok()).expect("cell count")
}

fn opensta_reads(path: &Path, work: &Path) {
    let script = work.join("read.tcl");
    fs::write(&script, format!("read_liberty {}\nputs \"read [llength [get_lib_cells */*]] cells\"\n", path.display())).unwrap();
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script).output().expect("sta runs");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    println!("{}: {}", path.display(), log.trim());
    assert!(output.status.success(), "{log}");
    assert!(!log.contains("Warning") && !log.contains("Error"), "{log}");
}

#[test]
fn fragments_read_in_yosys_and_opensta_and_a_stopped_run_keeps_its_finished_cell() {
    let work = workspace("fragments");
    let results = reports();
    let arguments = ["--jobs", "1", "liberty", "--cell", "sg13g2_inv_8", "--cell", "sg13g2_nand2b_1", "--out", "lib", "--results", results.to_str().unwrap()];
    let first = work.join("lib/cells/typ_1p20V_25C/sg13g2_inv_8.lib");
    let second = work.join("lib/cells/typ_1p20V_25C/sg13g2_nand2b_1.lib");
    let merged = work.join("lib/sharq_sg13g2_typ_1p20V_25C.lib");

    // One job at a time, stopped once the first cell is written
    let mut child = sharq_command(&work, &arguments).stdout(Stdio::null()).stderr(Stdio::null()).process_group(0).spawn().unwrap();
    let started = Instant::now();
    while !first.exists() {
        assert!(child.try_wait().unwrap().is_none(), "the run ended before it was stopped");
        assert!(started.elapsed() < Duration::from_secs(600), "no fragment after 600 s");
        sleep(Duration::from_millis(50));
    }
    let group = format!("-{}", child.id());
    assert!(Command::new("kill").args(["-s", "KILL", "--", &group]).status().unwrap().success());
    child.wait().unwrap();
    println!("stopped after {:.1} s", started.elapsed().as_secs_f64());
    assert!(!second.exists() && !merged.exists());
    let kept = fs::read(&first).unwrap();

    // The rerun keeps the finished cell, characterises the other and merges both
    let mut arguments = arguments.to_vec();
    arguments[1] = "2";
    let output = run(sharq_command(&work, &arguments));
    assert!(output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("sg13g2_inv_8.lib kept, made with the same settings"), "{stderr}");
    assert_eq!(fs::read(&first).unwrap(), kept);
    assert!(String::from_utf8_lossy(&output.stdout).contains("lib/sharq_sg13g2_typ_1p20V_25C.lib left unmerged: no fragment of sg13g2_a221oi_1"));

    // Every fragment is a whole library of one cell, and the merged one holds both
    for path in [&first, &second] {
        assert_eq!(yosys_cells(path), 1);
        opensta_reads(path, &work);
        let text = fs::read_to_string(path).unwrap();
        assert!(text.starts_with("/* Generated by sharq liberty"), "{}", &text[..200]);
        assert!(text.contains("sharq_qcrit_fc : "), "no critical charge in {}", path.display());
    }
    assert!(!merged.exists(), "a library of two cells took the corner's name");
    let text = fs::read_to_string(&second).unwrap();

    // nand2b: B is negative unate under A_N=0, A_N positive under B=1, and each has a default group
    assert!(text.contains("when : \"B\";\n        sdf_cond : \"(B == 1'b1)\";"), "no condition of A_N");
    assert!(text.contains("when : \"!A_N\";\n        sdf_cond : \"(A_N == 1'b0)\";"), "no condition of B");
    assert_eq!(text.matches("timing () {").count(), 2 + 2, "timing groups");
}

#[test]
fn a_results_file_without_a_listed_row_is_refused_before_any_arc_runs() {
    let work = workspace("missing_row");
    let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/missing_row");
    let output = run(sharq_command(&work, &["liberty", "--cell", "sg13g2_nand2b_1", "--out", "lib", "--results", cases.to_str().unwrap()]));
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.contains("set_typ_1p20V_25C.csv is incomplete") && stderr.contains("lacks the row (vector A_N=0 B=1, node Y, polarity p)"), "{stderr}");
    assert!(process_folders(&work).iter().all(|folder| !folder.join("liberty").exists()), "an arc ran");
    assert!(!work.join("lib/cells").exists(), "a fragment folder was made");
}

#[test]
fn a_missing_results_file_and_a_corner_without_a_grid_are_refused() {
    let work = workspace("refusals");
    let output = run(sharq_command(&work, &["liberty", "--cell", "sg13g2_inv_8", "--out", "lib", "--results", "nowhere"]));
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read nowhere/set_typ_1p20V_25C.csv"));
    let output = run(sharq_command(&work, &["liberty", "--corner", "typ_0p60V_25C", "--out", "lib"]));
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("the Liberty grid of typ_0p60V_25C is not built yet"));
    let output = run(sharq_command(&work, &["liberty", "merge", "--out", "lib"]));
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("has no fragment of sg13g2_a221oi_1"));
    assert!(!work.join("build").exists(), "a run folder was made");
}

#[test]
fn every_template_of_the_liberty_step_has_a_title_line() {
    for template in [bench::ARC, bench::CAPACITANCE, bench::LEAKAGE] {
        let title = template.lines().next().unwrap();
        assert!(!title.starts_with('.') && !title.is_empty(), "{title}");
        assert!(deck::fill(template, &deck::values([])).is_err(), "{title} has no field");
    }
}

fn abc_reads(path: &Path) {
    let output = Command::new("yosys-abc").arg("-c").arg(format!("read_lib -v {}", path.display())).env("TMPDIR", "/tmp").output().expect("yosys-abc runs");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    println!("{}: exit {:?}", path.display(), output.status.code());
    assert!(output.status.success(), "yosys-abc read_lib failed on {}: {log}", path.display());
    assert!(!log.contains("Templates are not defined") && !log.contains("rror"), "{log}");
}

#[test]
fn every_committed_library_reads_in_abc_yosys_and_opensta_and_maps_the_half_adder() {
    let work = workspace("committed");
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib");
    let merged = root.join(format!("{}.lib", liberty::library_name(CORNER)));
    for name in STUDY_CELLS {
        let path = liberty::fragment_path(&root, CORNER, name);
        abc_reads(&path);
        assert_eq!(yosys_cells(&path), 1);
        opensta_reads(&path, &work);
    }
    abc_reads(&merged);
    assert_eq!(yosys_cells(&merged), 6);
    opensta_reads(&merged, &work);

    // The half adder through ABC's mapper onto the six cells
    let design = Path::new(env!("CARGO_MANIFEST_DIR")).join("synth/half_adder.v");
    let script = format!(
        "read_verilog {}; synth -top half_adder; abc -liberty {} -script +strash;map;topo; opt_clean; stat; write_verilog -noattr {}",
        design.display(),
        merged.display(),
        work.join("half_adder_mapped.v").display()
    );
    let output = Command::new("yosys").arg("-p").arg(&script).env("TMPDIR", "/tmp").output().expect("yosys runs");
    let log = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{log}");
    assert!(!log.contains("ERROR"), "{log}");
    let mapped = fs::read_to_string(work.join("half_adder_mapped.v")).unwrap();
    println!("{mapped}");
    assert!(!mapped.contains("\\$_"), "a generic gate is left");
    let instances: Vec<&str> = mapped.lines().filter_map(|line| line.trim().split_whitespace().next()).filter(|word| word.starts_with("sg13g2_")).collect();
    assert!(!instances.is_empty(), "no cell mapped");
    assert!(instances.iter().all(|cell| STUDY_CELLS.contains(cell)), "{instances:?}");
}

#[test]
fn a_cell_past_its_axis_limit_fails_alone_and_the_other_is_written() {
    // sg13g2_nand2b_1 converges within 13 points an axis and sg13g2_inv_8 needs 16 (run of 81841d6)
    let work = workspace("failed_cell");
    let results = reports();
    let arguments = ["--jobs", "2", "liberty", "--cell", "sg13g2_inv_8", "--cell", "sg13g2_nand2b_1", "--axis-points", "13", "--out", "lib", "--results", results.to_str().unwrap()];
    let output = run(sharq_command(&work, &arguments));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "a run with a failed cell exited 0");
    assert!(stderr.contains("liberty: sg13g2_inv_8 failed at typ_1p20V_25C and has no fragment: "), "{stderr}");
    assert!(stderr.contains("sg13g2_inv_8 at typ_1p20V_25C failed (their reasons are above); every other cell was written"), "{stderr}");
    assert!(!stderr.contains("sg13g2_nand2b_1 failed"), "{stderr}");
    let written = work.join("lib/cells/typ_1p20V_25C/sg13g2_nand2b_1.lib");
    assert_eq!(yosys_cells(&written), 1);
    assert!(!work.join("lib/cells/typ_1p20V_25C/sg13g2_inv_8.lib").exists());
    assert!(!work.join("lib/sharq_sg13g2_typ_1p20V_25C.lib").exists());
}
