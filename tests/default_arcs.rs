//! Default arcs of binate pins in OpenSTA

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};

use sharq::kit::Kit;
use sharq::run::{Job, run_job};

const LIBRARY: &str = "lib/cells/typ_1p20V_25C/sg13g2_xor2_1.lib";
const DECK: &str = "tests/cases/liberty/default_arcs/xor2_1_A.sp";
const BOUND_PCT: f64 = 5.0;

const NETLIST: &str = "module xor_path (A, B, X);
  input A;
  input B;
  output X;
  sg13g2_xor2_1 gate (.A(A), .B(B), .X(X));
endmodule
";

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Edge {
    Rise,
    Fall,
}

impl Edge {
    fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    /// The arrow of OpenSTA's path report.
    fn arrow(self) -> &'static str {
        match self {
            Edge::Rise => "^",
            Edge::Fall => "v",
        }
    }
}

/// A rising or falling at a level of B.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
struct TimedPath {
    input: Edge,
    side: u8,
}

impl TimedPath {
    fn output(self) -> Edge {
        if self.side == 0 { self.input } else { self.input.opposite() }
    }

    fn label(self) -> String {
        format!("A {} to X {} at B={}", self.input.word(), self.output().word(), self.side)
    }
}

const PATHS: [TimedPath; 4] = [
    TimedPath { input: Edge::Rise, side: 0 },
    TimedPath { input: Edge::Rise, side: 1 },
    TimedPath { input: Edge::Fall, side: 0 },
    TimedPath { input: Edge::Fall, side: 1 },
];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn workspace() -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("default_arcs");
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// `100p` gives 1e-10.
fn spice_number(text: &str) -> Result<f64> {
    let split = text.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(text.len());
    let (digits, suffix) = text.split_at(split);
    let scale = match suffix.to_ascii_lowercase().as_str() {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        _ => bail!("unknown suffix in {text}"),
    };
    let value: f64 = digits.parse().with_context(|| format!("not a number: {text}"))?;
    Ok(value * scale)
}

/// The slew and load of the deck's first `.param` line.
fn deck_settings(deck: &str) -> Result<(f64, f64)> {
    let line = deck.lines().find(|line| line.starts_with(".param ")).context("the deck has no .param line")?;
    let mut values = BTreeMap::new();
    for pair in line.split_whitespace().skip(1) {
        let (name, value) = pair.split_once('=').with_context(|| format!("garbled parameter {pair}"))?;
        values.insert(name, spice_number(value)?);
    }
    let slew = *values.get("slew").context("the deck sets no slew")?;
    let load = *values.get("load").context("the deck sets no load")?;
    Ok((slew, load))
}

/// Delays of the paths of one OpenSTA run, in seconds.
///
/// Every path is announced by a line `path LABEL` that the script prints, and its report
/// must hold exactly one arc of the cell with the expected output edge.
fn read_opensta(log: &str, paths: &[TimedPath]) -> Result<BTreeMap<TimedPath, f64>> {
    for (number, line) in log.lines().enumerate() {
        if line.contains("Warning") || line.contains("Error") || line.contains("No paths") {
            bail!("OpenSTA line {}: {}", number + 1, line.trim());
        }
    }
    let mut delays = BTreeMap::new();
    for path in paths {
        let marker = format!("path {}", path.label());
        let start = log.find(&marker).with_context(|| format!("no report for {}", path.label()))?;
        let block = &log[start + marker.len()..];
        let block = &block[..block.find("\npath ").unwrap_or(block.len())];
        let cell_lines: Vec<&str> = block.lines().filter(|line| line.contains("gate/X (sg13g2_xor2_1)")).collect();
        let [cell_line] = cell_lines.as_slice() else {
            bail!("{} arcs of the cell in the report of {}", cell_lines.len(), path.label());
        };
        let fields: Vec<&str> = cell_line.split_whitespace().collect();
        let [delay, arrival, arrow, ..] = fields.as_slice() else {
            bail!("garbled arc line for {}: {cell_line}", path.label());
        };
        if *arrow != path.output().arrow() {
            bail!("the report of {} ends on edge {arrow}", path.label());
        }
        let delay: f64 = delay.parse().with_context(|| format!("no delay in {cell_line}"))?;
        let arrival: f64 = arrival.parse().with_context(|| format!("no arrival in {cell_line}"))?;
        let total = block
            .lines()
            .find(|line| line.trim_end().ends_with("data arrival time"))
            .and_then(|line| line.split_whitespace().next())
            .and_then(|value| value.parse::<f64>().ok())
            .with_context(|| format!("no data arrival time for {}", path.label()))?;
        if delay <= 0.0 || arrival != delay || total != arrival {
            bail!("the report of {} has delay {delay}, arrival {arrival} and data arrival {total}", path.label());
        }
        delays.insert(*path, delay * 1e-9);
    }
    Ok(delays)
}

fn opensta(work: &Path, name: &str, enabled: bool, side: Option<u8>, slew: f64, load: f64) -> BTreeMap<TimedPath, f64> {
    let paths: Vec<TimedPath> = PATHS.iter().copied().filter(|path| side.is_none_or(|level| path.side == level)).collect();

    // Write the script
    let library = root().join(LIBRARY);
    assert!(library.is_file(), "{} is missing", library.display());
    let mut script = format!(
        "set ::sta_cond_default_arcs_enabled {}\nread_liberty {}\nread_verilog {}\nlink_design xor_path\n",
        u8::from(enabled),
        library.display(),
        work.join("xor_path.v").display()
    );
    script.push_str(&format!("set_input_transition {:.6} [get_ports A]\n", slew * 1e9));
    if let Some(level) = side {
        script.push_str(&format!("set_case_analysis {level} [get_ports B]\n"));
    }
    script.push_str(&format!("set_load {:.6} [get_ports X]\n", load * 1e12));
    script.push_str("puts \"default arcs $::sta_cond_default_arcs_enabled\"\n");
    for path in &paths {
        script.push_str(&format!(
            "puts \"path {}\"\nreport_checks -{}_from [get_ports A] -{}_to [get_ports X] -path_delay max -unconstrained -digits 6\n",
            path.label(),
            path.input.word(),
            path.output().word()
        ));
    }
    let script_path = work.join(format!("{name}.tcl"));
    fs::write(&script_path, script).unwrap();

    // Run OpenSTA and read every path
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script_path).output().expect("sta runs");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    fs::write(work.join(format!("{name}.log")), &log).unwrap();
    assert!(output.status.success(), "OpenSTA failed on {}: {log}", script_path.display());
    let expected = format!("default arcs {}", u8::from(enabled));
    assert!(log.lines().any(|line| line.trim() == expected), "OpenSTA did not take {expected}: {log}");
    read_opensta(&log, &paths).unwrap_or_else(|error| panic!("{}: {error:#}\n{log}", script_path.display()))
}

fn percent(value: f64, reference: f64) -> f64 {
    (value - reference) / reference * 100.0
}

#[test]
fn opensta_without_default_arcs_agrees_with_ngspice_on_the_xor2_paths() {
    let work = workspace();
    let kit = Kit::from_env().expect("kit");
    let deck = fs::read_to_string(root().join(DECK)).unwrap();
    let (slew, load) = deck_settings(&deck).unwrap();
    println!("slew {:.1} ps (20% to 80%), load {:.2} fF", slew * 1e12, load * 1e15);

    // Run the deck
    println!("running ngspice on {DECK}");
    let job = Job { folder: work.join("ngspice"), deck };
    let outcome = run_job(&job, &kit.pdk_root, &[]).unwrap_or_else(|error| panic!("{error:#}"));
    let spice: BTreeMap<TimedPath, f64> = PATHS
        .iter()
        .map(|path| {
            let name = format!("delay_{}_b{}", path.input.word(), path.side);
            (*path, outcome.get(&name).unwrap_or_else(|error| panic!("{error:#}")))
        })
        .collect();

    // Time the paths with B free and with B held by case analysis
    fs::write(work.join("xor_path.v"), NETLIST).unwrap();
    println!("running OpenSTA with B free");
    let free_on = opensta(&work, "free_enabled", true, None, slew, load);
    let free_off = opensta(&work, "free_disabled", false, None, slew, load);
    let mut case_on = BTreeMap::new();
    let mut case_off = BTreeMap::new();
    for level in [0, 1] {
        println!("running OpenSTA with B held at {level}");
        case_on.extend(opensta(&work, &format!("case{level}_enabled"), true, Some(level), slew, load));
        case_off.extend(opensta(&work, &format!("case{level}_disabled"), false, Some(level), slew, load));
    }

    println!("| Path | ngspice (ps) | Default arcs off (ps) | Default arcs on (ps) | Off, B by case analysis (ps) | On, B by case analysis (ps) |");
    println!("|---|---|---|---|---|---|");
    let mut failures = Vec::new();
    for path in PATHS {
        let reference = spice[&path];
        let cell = |delay: f64| format!("{:.2} ({:+.2}%)", delay * 1e12, percent(delay, reference));
        println!(
            "| {} | {:.2} | {} | {} | {} | {} |",
            path.label(),
            reference * 1e12,
            cell(free_off[&path]),
            cell(free_on[&path]),
            cell(case_off[&path]),
            cell(case_on[&path])
        );
        for (mode, off, on) in [("B free", free_off[&path], free_on[&path]), ("B by case analysis", case_off[&path], case_on[&path])] {
            if percent(off, reference).abs() > BOUND_PCT {
                failures.push(format!("{} ({mode}): {:.2} ps without default arcs against {:.2} ps", path.label(), off * 1e12, reference * 1e12));
            }
            if on < off {
                failures.push(format!("{} ({mode}): {:.2} ps with default arcs is below {:.2} ps without", path.label(), on * 1e12, off * 1e12));
            }
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

fn report(arrow: &str, delay: &str) -> String {
    format!(
        "Startpoint: A (input port)
Endpoint: X (output port)

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 ^ input external delay
   0.000000    0.000000 ^ A (in)
   {delay}    {delay} {arrow} gate/X (sg13g2_xor2_1)
   0.000000    {delay} {arrow} X (out)
               {delay}   data arrival time
"
    )
}

#[test]
fn the_opensta_reader_refuses_a_warning_an_error_a_wrong_edge_and_a_missing_number() {
    let path = PATHS[1];
    let good = format!("path {}\n{}", path.label(), report("v", "0.091434"));
    let delays = read_opensta(&good, &[path]).unwrap();
    assert!((delays[&path] - 91.434e-12).abs() < 1e-18);

    let garbled = [
        ("a warning", format!("Warning: xor_path.v line 5, module sg13g2_xor2_1 not found.\n{good}")),
        ("an error", format!("{good}Error: unknown port Y.\n")),
        ("no paths", format!("path {}\nNo paths found.\n", path.label())),
        ("a missing report", report("v", "0.091434")),
        ("a wrong edge", format!("path {}\n{}", path.label(), report("^", "0.091434"))),
        ("a missing number", format!("path {}\n{}", path.label(), report("v", "n/a"))),
        ("no arc", format!("path {}\n               0.091434   data arrival time\n", path.label())),
    ];
    for (what, log) in garbled {
        let error = read_opensta(&log, &[path]).err().unwrap_or_else(|| panic!("{what} was read"));
        println!("{what}: {error:#}");
    }
}

#[test]
fn the_deck_settings_need_a_slew_and_a_load_in_known_units() {
    let (slew, load) = deck_settings(".param supply=1.2 slew=100p load=5f step=0.5p\n").unwrap();
    assert!((slew - 100e-12).abs() < 1e-24 && (load - 5e-15).abs() < 1e-27);
    for garbled in [".param supply=1.2 load=5f\n", ".param slew=100p\n", ".param slew=100x load=5f\n", ".param slew load=5f\n", "* no parameters\n"] {
        let error = deck_settings(garbled).err().unwrap_or_else(|| panic!("{garbled} was read"));
        println!("{}: {error:#}", garbled.trim());
    }
}
