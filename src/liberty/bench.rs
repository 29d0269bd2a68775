//! Testbenches of arcs and input capacitance

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::cell::{Cell, flat_net};
use crate::deck;
use crate::kit::{Corner, Kit, LibertyHeader};
use crate::logic;
use crate::liberty::arcs::Edge;
use crate::liberty::grid::{Figures, Point};
use crate::run::{self, Job};

pub const ARC: &str = include_str!("../../templates/liberty_arc.sp");
pub const CAPACITANCE: &str = include_str!("../../templates/liberty_capacitance.sp");
pub const LEAKAGE: &str = include_str!("../../templates/liberty_leakage.sp");

/// Time at which every input edge starts (s).
pub const EDGE_START: f64 = 20e-12;

/// Time that an arc run is given after the input ramp to finish its output edge (s).
pub const ARC_TAIL: f64 = 50e-9;

/// Simulator settings of the arc decks.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Settings {
    /// Time steps across the output transition: the largest step is the transition of a coarse
    /// first run of the same point divided by this
    pub steps_per_transition: f64,
    pub reltol: f64,
    pub abstol: f64,
    pub vntol: f64,
    /// reltol of the coarse run, which only sizes the step of the measured one
    pub coarse_reltol: f64,
}

impl Settings {
    /// Fixed by the convergence study of `sharq liberty converge`.
    pub const DEFAULT: Settings = Settings { steps_per_transition: 50.0, reltol: 1e-4, abstol: 1e-12, vntol: 1e-6, coarse_reltol: 1e-3 };

    /// Half the step and tolerances a tenth as wide, for the convergence study.
    pub fn finer(&self) -> Settings {
        Settings {
            steps_per_transition: self.steps_per_transition * 2.0,
            reltol: self.reltol / 10.0,
            abstol: self.abstol / 10.0,
            vntol: self.vntol / 10.0,
            coarse_reltol: self.coarse_reltol,
        }
    }

    pub fn options(&self) -> String {
        format!("reltol={:e} abstol={:e} vntol={:e}", self.reltol, self.abstol, self.vntol)
    }

    /// The text that a fragment records, so that a rerun can tell whether it was made alike.
    pub fn describe(&self) -> String {
        format!("gear, largest step = output transition / {} (transition of a coarse run at reltol={:e}), {}", self.steps_per_transition, self.coarse_reltol, self.options())
    }
}

/// Measurement levels of the library, as shares of the supply.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
}

impl Thresholds {
    pub fn of(header: &LibertyHeader) -> Result<Thresholds> {
        let share = |name: &str| -> Result<f64> {
            let text = header.attribute(name).with_context(|| format!("the header has no {name}"))?;
            let value: f64 = text.trim_matches('"').parse().with_context(|| format!("{name} is not a number: {text}"))?;
            if !(0.0..=100.0).contains(&value) {
                bail!("{name} is {value}, not a percentage");
            }
            Ok(value / 100.0)
        };
        let thresholds = Thresholds {
            input_rise: share("input_threshold_pct_rise")?,
            input_fall: share("input_threshold_pct_fall")?,
            output_rise: share("output_threshold_pct_rise")?,
            output_fall: share("output_threshold_pct_fall")?,
            slew_lower_rise: share("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: share("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: share("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: share("slew_upper_threshold_pct_fall")?,
        };
        let derate = header.attribute("slew_derate_from_library").unwrap_or("1");
        if derate.parse::<f64>().ok() != Some(1.0) {
            bail!("slew_derate_from_library is {derate}; the driver ramp assumes 1");
        }
        if thresholds.slew_upper_rise <= thresholds.slew_lower_rise || thresholds.slew_upper_fall <= thresholds.slew_lower_fall {
            bail!("the slew thresholds of the header are not in order");
        }
        Ok(thresholds)
    }

    /// Full length of a straight ramp whose slew, between the slew thresholds of its edge, is `slew`.
    pub fn ramp(&self, edge: Edge, slew: f64) -> f64 {
        match edge {
            Edge::Rise => slew / (self.slew_upper_rise - self.slew_lower_rise),
            Edge::Fall => slew / (self.slew_upper_fall - self.slew_lower_fall),
        }
    }

    pub fn input(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_rise,
            Edge::Fall => self.input_fall,
        }
    }

    pub fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }

    /// The two slew levels in the order that an edge passes them.
    pub fn slew_levels(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.slew_lower_rise, self.slew_upper_rise),
            Edge::Fall => (self.slew_upper_fall, self.slew_lower_fall),
        }
    }
}

/// One edge of one arc: the pin that switches, its edge, and the levels of the other inputs.
#[derive(Debug, Clone)]
pub struct ArcEdge<'a> {
    pub cell: &'a Cell,
    pub pin: String,
    pub input_edge: Edge,
    pub output: String,
    pub output_edge: Edge,
    /// (input, level) of every other input
    pub side: Vec<(String, bool)>,
    pub state_label: String,
}

fn level(high: bool, vdd: f64) -> String {
    if high { format!("{vdd}") } else { "0".to_string() }
}

fn side_sources(side: &[(String, bool)], vdd: f64) -> String {
    side.iter().map(|(pin, high)| format!("vin_{pin} {} 0 {}\n", flat_net("dut", pin), level(*high, vdd))).collect()
}

/// A step that exceeds its measured transition over `steps_per_transition` by more than this
/// share is too coarse, and the point runs again with a step from that transition.
pub const STEP_SLACK: f64 = 1.5;

/// Passes over an arc edge's points: the first sizes each step by a coarse run, later ones by the
/// transition that the pass before measured.
pub const STEP_PASSES: usize = 3;

/// Run the points of one arc edge and read their delays and transitions.
///
/// A coarse run at a slow input and a small load can take steps longer than the output's whole
/// edge and so overstate its transition many times (13 times on sg13g2_mux2_1 S at 2.5074 ns and
/// 1.8 fF), which leaves the measured run too few steps across the edge. Such a point is run
/// again with a step from the transition just measured, up to `STEP_PASSES` passes in all.
#[allow(clippy::too_many_arguments)]
pub fn run_arc(kit: &Kit, corner: &Corner, edge: &ArcEdge, thresholds: &Thresholds, points: &[Point], settings: &Settings, folder: &Path) -> Result<Vec<Figures>> {
    settle_steps(points, settings, folder, &mut |pass, wanted| {
        let place = if pass == 1 { folder.to_path_buf() } else { folder.join(format!("pass{pass}")) };
        run_arc_pass(kit, corner, edge, thresholds, wanted, settings, &place)
    })
}

/// Each point of a pass with its step, or None for a coarse run.
type PassPoints = [(Point, Option<f64>)];

/// The figures of each point of a pass and the step that it took.
type PassRuns = Vec<(Figures, f64)>;

/// Whether a run's step is fine enough for the transition that it measured.
fn step_kept(step: f64, transition: f64, settings: &Settings) -> bool {
    step <= STEP_SLACK * transition / settings.steps_per_transition
}

/// Run passes over the points until each one's step is kept, each pass with the points still
/// open; `run_pass` gets the pass number and each point with its step, or None for a coarse run.
fn settle_steps(
    points: &[Point],
    settings: &Settings,
    folder: &Path,
    run_pass: &mut dyn FnMut(usize, &PassPoints) -> Result<PassRuns>,
) -> Result<Vec<Figures>> {
    let mut steps: Vec<Option<f64>> = vec![None; points.len()];
    let mut found: Vec<Option<Figures>> = vec![None; points.len()];
    for pass in 1..=STEP_PASSES {
        let todo: Vec<usize> = (0..points.len()).filter(|k| found[*k].is_none()).collect();
        if todo.is_empty() {
            break;
        }
        let wanted: Vec<(Point, Option<f64>)> = todo.iter().map(|k| (points[*k], steps[*k])).collect();
        let runs = run_pass(pass, &wanted)?;
        if runs.len() != todo.len() {
            bail!("pass {pass} in {}: {} runs for {} points", folder.display(), runs.len(), todo.len());
        }
        for (k, (figures, step)) in todo.iter().zip(runs) {
            if step_kept(step, figures.transition, settings) {
                found[*k] = Some(figures);
            } else {
                steps[*k] = Some(figures.transition / settings.steps_per_transition);
            }
        }
    }
    points
        .iter()
        .zip(&found)
        .map(|(point, figures)| {
            figures.with_context(|| format!("({:e} s, {:e} F) in {}: the step did not settle in {STEP_PASSES} passes", point.slew, point.load, folder.display()))
        })
        .collect()
}

/// One ngspice process over points, each with its step or with a coarse run to size it; gives
/// the figures and the step that each point took.
#[allow(clippy::too_many_arguments)]
fn run_arc_pass(kit: &Kit, corner: &Corner, edge: &ArcEdge, thresholds: &Thresholds, points: &PassPoints, settings: &Settings, folder: &Path) -> Result<PassRuns> {
    let vdd = corner.vdd;
    let input = flat_net("dut", &edge.pin);
    let output = flat_net("dut", &edge.output);
    let (from, to) = match edge.input_edge {
        Edge::Rise => ("0".to_string(), format!("{vdd}")),
        Edge::Fall => (format!("{vdd}"), "0".to_string()),
    };
    let (first, second) = thresholds.slew_levels(edge.output_edge);
    let (compare, stop_level) = match edge.output_edge {
        Edge::Rise => (">", (1.0 + second) / 2.0),
        Edge::Fall => ("<", second / 2.0),
    };
    let input_half = thresholds.input(edge.input_edge) * vdd;
    let output_half = thresholds.output(edge.output_edge) * vdd;
    let output_edge = edge.output_edge.name();
    let input_edge = edge.input_edge.name();
    let ramp_text = |point: &Point| {
        let end = EDGE_START + thresholds.ramp(edge.input_edge, point.slew);
        format!("0 {from} {EDGE_START:e} {from} {end:e} {to}")
    };

    // The ramp and the load are altered in place, because a reset of the circuit costs as much
    // as a run. A coarse run at a loose reltol sizes the step where none is given. An
    // interrupted run leaves its progress line open, so each tran is followed by an echo before
    // anything is measured.
    let mut blocks = String::new();
    for (k, (point, step)) in points.iter().enumerate() {
        let ramp = thresholds.ramp(edge.input_edge, point.slew);
        let ramp_end = EDGE_START + ramp;
        let tstop = ramp_end + ARC_TAIL;
        let stop = format!("stop when time > {ramp_end:e} when v({output}) {compare} {}", stop_level * vdd);
        let transition = |name: &str| {
            format!(
                "meas tran {name} trig v({output}) val={} {output_edge}=1 targ v({output}) val={} {output_edge}=1",
                first * vdd,
                second * vdd
            )
        };
        writeln!(blocks, "* point {k}: slew {:e} s, load {:e} F", point.slew, point.load)?;
        writeln!(blocks, "alter @vin_{}[pwl] = [ {} ]", edge.pin, ramp_text(point))?;
        writeln!(blocks, "alter cload = {:e}", point.load)?;
        match step {
            Some(step) => writeln!(blocks, "set step = {step:e}")?,
            None => {
                writeln!(blocks, "option reltol={:e}", settings.coarse_reltol)?;
                writeln!(blocks, "{stop}")?;
                writeln!(blocks, "tran {:e} {tstop:e}", ramp / 4.0)?;
                writeln!(blocks, "echo")?;
                writeln!(blocks, "{}", transition(&format!("coarse_{k}")))?;
                writeln!(blocks, "let coarse_step_{k} = coarse_{k} / {}", settings.steps_per_transition)?;
                writeln!(blocks, "set step = $&coarse_step_{k}")?;
                writeln!(blocks, "destroy all")?;
                writeln!(blocks, "delete all")?;
            }
        }
        writeln!(blocks, "option reltol={:e}", settings.reltol)?;
        writeln!(blocks, "{stop}")?;
        writeln!(blocks, "tran $step {tstop:e} 0 $step")?;
        writeln!(blocks, "echo")?;
        writeln!(blocks, "meas tran start_{k} find v({output}) at=0")?;
        writeln!(blocks, "meas tran delay_{k} trig v({input}) val={input_half} {input_edge}=1 targ v({output}) val={output_half} {output_edge}=1")?;
        writeln!(blocks, "{}", transition(&format!("transition_{k}")))?;
        writeln!(blocks, "let end_{k} = time[length(time) - 1]")?;
        writeln!(blocks, "let step_{k} = $step")?;
        writeln!(blocks, "print end_{k} step_{k}")?;
        writeln!(blocks, "destroy all")?;
        writeln!(blocks, "delete all")?;
    }
    let text = deck::fill(
        ARC,
        &deck::values([
            ("pin", edge.pin.clone()),
            ("input_edge", input_edge.to_string()),
            ("output", edge.output.clone()),
            ("output_edge", output_edge.to_string()),
            ("cell", edge.cell.name.clone()),
            ("state", edge.state_label.clone()),
            ("corner", corner.name.clone()),
            ("models", kit.model_lines(corner)),
            ("vdd", format!("{vdd}")),
            ("first_ramp", ramp_text(&points[0].0)),
            ("first_load", format!("{:e}", points[0].0.load)),
            ("sources", side_sources(&edge.side, vdd)),
            ("input_net", input),
            ("cell_lines", edge.cell.emit("dut", &|net| flat_net("dut", net))),
            ("output_net", output),
            ("tolerances", settings.options()),
            ("points", blocks),
        ]),
    )?;
    let outcome = run::run_job(&Job { folder: folder.to_path_buf(), deck: text }, &kit.pdk_root, &[])?;

    // Read each point
    let log = outcome.folder.join("run.log");
    points
        .iter()
        .enumerate()
        .map(|(k, (point, _))| {
            let place = format!("point {k} ({:e} s, {:e} F) in {}", point.slew, point.load, log.display());
            let ramp_end = EDGE_START + thresholds.ramp(edge.input_edge, point.slew);
            read_point(&|name| outcome.get(name), k, edge.output_edge, vdd, ramp_end, &place)
        })
        .collect()
}

/// Read the figures and the step of point `k` from `measure`, refusing a run whose output did not
/// start within 10% of the supply of its rail or that reached its stop time before the edge ended.
fn read_point(measure: &dyn Fn(&str) -> Result<f64>, k: usize, output_edge: Edge, vdd: f64, ramp_end: f64, place: &str) -> Result<(Figures, f64)> {
    let start_level = match output_edge {
        Edge::Rise => 0.0,
        Edge::Fall => vdd,
    };
    let start = measure(&format!("start_{k}"))?;
    if (start - start_level).abs() > 0.1 * vdd {
        bail!("{place}: the output starts at {start} V, not at {start_level} V");
    }

    // A run that never met its stop condition ends at tstop, give or take rounding
    let end = measure(&format!("end_{k}"))?;
    if end >= ramp_end + ARC_TAIL * (1.0 - 1e-6) {
        bail!("{place}: the output never finished its edge");
    }

    let figures = Figures { delay: measure(&format!("delay_{k}"))?, transition: measure(&format!("transition_{k}"))? };
    if figures.transition <= 0.0 {
        bail!("{place}: transition {:e} s is not positive", figures.transition);
    }
    let step = measure(&format!("step_{k}"))?;
    if step <= 0.0 {
        bail!("{place}: step {step:e} s is not positive");
    }
    Ok((figures, step))
}

/// One run of the capacitance deck: the side levels, the edge of the driven pin, and the level
/// that each output must have settled to by the end of the window.
#[derive(Debug, Clone, PartialEq)]
pub struct ChargeRun {
    pub side: Vec<(String, bool)>,
    pub edge: Edge,
    pub settled: Vec<(String, bool)>,
}

/// What drives and loads the pin in a capacitance deck.
#[derive(Debug, Clone)]
pub struct ChargeBench<'a> {
    pub title: &'a str,
    pub pin: &'a str,
    /// The cell's devices, or the known capacitance of a check, named by `flat_net("dut", ...)`
    pub dut_lines: String,
    /// Output loads, as deck lines
    pub load_lines: String,
    /// Every side input that a run sets
    pub side_pins: Vec<String>,
    pub slew: f64,
}

/// Time after the ramp over which the pin's charge is still counted (s).
pub const CHARGE_WINDOW: f64 = 500e-12;

/// Rise or fall capacitance (F) of each run: the charge that the driver gives the pin over its
/// ramp and the window after it, divided by the swing. A rise counts the charge delivered, a fall
/// the charge returned. Every output must have settled within 1% of the supply of its level by
/// the end of the window, so the charge of its swing through the gate-drain overlap is counted.
/// Charge that floating internal nets draw later through devices in weak inversion is left out,
/// because it does not load the driver's edge.
pub fn run_charges(kit: &Kit, corner: &Corner, bench: &ChargeBench, thresholds: &Thresholds, runs: &[ChargeRun], folder: &Path) -> Result<Vec<f64>> {
    let vdd = corner.vdd;
    let ramp = thresholds.ramp(Edge::Rise, bench.slew).max(thresholds.ramp(Edge::Fall, bench.slew));
    let ramp_end = EDGE_START + ramp;
    let window_end = ramp_end + CHARGE_WINDOW;
    let tstop = window_end + 10e-12;
    let step = ramp / 50.0;
    let ramp_text = |edge: Edge| match edge {
        Edge::Rise => format!("0 0 {EDGE_START:e} 0 {ramp_end:e} {vdd}"),
        Edge::Fall => format!("0 {vdd} {EDGE_START:e} {vdd} {ramp_end:e} 0"),
    };
    let sources: String = bench.side_pins.iter().map(|pin| format!("vin_{pin} {} 0 0\n", flat_net("dut", pin))).collect();

    let mut blocks = String::new();
    for (k, run) in runs.iter().enumerate() {
        writeln!(blocks, "* run {k}: {} {}", bench.pin, run.edge)?;
        for (pin, high) in &run.side {
            if !bench.side_pins.contains(pin) {
                bail!("{}: side input {pin} has no source", bench.title);
            }
            writeln!(blocks, "alter vin_{pin} dc = {}", level(*high, vdd))?;
        }
        writeln!(blocks, "alter @vin_{}[pwl] = [ {} ]", bench.pin, ramp_text(run.edge))?;
        writeln!(blocks, "tran {step:e} {tstop:e} 0 {step:e}")?;
        writeln!(blocks, "echo")?;
        writeln!(blocks, "meas tran charge_{k} integ i(vin_{}) from=0 to={window_end:e}", bench.pin)?;
        for (index, (net, _)) in run.settled.iter().enumerate() {
            writeln!(blocks, "meas tran settled_{k}_{index} find v({}) at={window_end:e}", flat_net("dut", net))?;
        }
        writeln!(blocks, "destroy all")?;
    }
    let text = deck::fill(
        CAPACITANCE,
        &deck::values([
            ("pin", bench.pin.to_string()),
            ("cell", bench.title.to_string()),
            ("corner", corner.name.clone()),
            ("models", kit.model_lines(corner)),
            ("vdd", format!("{vdd}")),
            ("sources", sources),
            ("slew", format!("{:e}", bench.slew)),
            ("input_net", flat_net("dut", bench.pin)),
            ("first_ramp", ramp_text(Edge::Rise)),
            ("cell_lines", bench.dut_lines.clone()),
            ("load_lines", bench.load_lines.clone()),
            ("tolerances", Settings::DEFAULT.finer().options()),
            ("runs", blocks),
        ]),
    )?;
    let outcome = run::run_job(&Job { folder: folder.to_path_buf(), deck: text }, &kit.pdk_root, &[])?;
    let log = outcome.folder.join("run.log");

    // The source's current flows into its positive node, so the charge it delivers is -integ
    runs.iter()
        .enumerate()
        .map(|(k, run)| {
            for (index, (net, high)) in run.settled.iter().enumerate() {
                let found = outcome.get(&format!("settled_{k}_{index}"))?;
                if !settled(found, *high, vdd) {
                    let expected = if *high { vdd } else { 0.0 };
                    bail!("run {k} in {}: {net} is at {found} V, not within 1% of {expected} V, {CHARGE_WINDOW:e} s after the ramp", log.display());
                }
            }
            let charge = outcome.get(&format!("charge_{k}"))?;
            let delivered = match run.edge {
                Edge::Rise => -charge,
                Edge::Fall => charge,
            };
            Ok(delivered / vdd)
        })
        .collect()
}

/// Whether an output at `found` V lies within 1% of the supply of the rail that it must hold.
fn settled(found: f64, high: bool, vdd: f64) -> bool {
    let expected = if high { vdd } else { 0.0 };
    (found - expected).abs() <= 0.01 * vdd
}

/// The power that every source gives a cell (W), supply and inputs together, at each vector of
/// `logic::all_vectors`, from one operating point a vector. An input held high also feeds the gate
/// current of its devices, which the kit's leakage counts too.
pub fn run_leakage(kit: &Kit, corner: &Corner, cell: &Cell, folder: &Path) -> Result<Vec<f64>> {
    let vdd = corner.vdd;
    let inputs = cell.inputs();
    let vectors = logic::all_vectors(cell);
    let sources: String = inputs.iter().map(|pin| format!("vin_{pin} {} 0 0\n", flat_net("dut", pin))).collect();
    let delivered: Vec<String> = std::iter::once("v(VDD) * i(vdd_cell)".to_string())
        .chain(inputs.iter().map(|pin| format!("v({}) * i(vin_{pin})", flat_net("dut", pin))))
        .collect();
    let mut blocks = String::new();
    for (k, vector) in vectors.iter().enumerate() {
        writeln!(blocks, "* state {k}: {}", vector.label(&inputs))?;
        for (pin, high) in inputs.iter().zip(&vector.bits) {
            writeln!(blocks, "alter vin_{pin} dc = {}", level(*high, vdd))?;
        }
        writeln!(blocks, "op")?;
        writeln!(blocks, "let power_{k} = -({})", delivered.join(" + "))?;
        writeln!(blocks, "print power_{k}")?;
        writeln!(blocks, "destroy all")?;
    }
    let text = deck::fill(
        LEAKAGE,
        &deck::values([
            ("cell", cell.name.clone()),
            ("corner", corner.name.clone()),
            ("models", kit.model_lines(corner)),
            ("vdd", format!("{vdd}")),
            ("sources", sources),
            ("cell_lines", cell.emit("dut", &|net| flat_net("dut", net))),
            ("states", blocks),
        ]),
    )?;
    let outcome = run::run_job(&Job { folder: folder.to_path_buf(), deck: text }, &kit.pdk_root, &[])?;
    (0..vectors.len())
        .map(|k| {
            let power = outcome.get(&format!("power_{k}"))?;
            if power <= 0.0 {
                bail!("state {k} in {}: the sources give {power:e} W, not a positive power", outcome.folder.join("run.log").display());
            }
            Ok(power)
        })
        .collect()
}

/// The devices of a cell for a capacitance deck, and its output loads.
pub fn cell_charge_bench<'a>(cell: &'a Cell, pin: &'a str, slew: f64, load: f64) -> ChargeBench<'a> {
    ChargeBench {
        title: &cell.name,
        pin,
        dut_lines: cell.emit("dut", &|net| flat_net("dut", net)),
        load_lines: cell.outputs().iter().map(|output| format!("cload_{output} {} 0 {load:e}\n", flat_net("dut", output))).collect(),
        side_pins: cell.inputs().iter().filter(|input| **input != pin).map(|input| input.to_string()).collect(),
        slew,
    }
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::kit::parse_liberty_header;

    const HEADER: &str = include_str!("../../tests/cases/liberty/header.lib");

    /// The case header with one attribute line replaced.
    fn header_with(line: &str, replacement: &str) -> Result<LibertyHeader> {
        assert!(HEADER.contains(line), "{line}");
        parse_liberty_header(&HEADER.replacen(line, replacement, 1), "header.lib")
    }

    fn thresholds_with(line: &str, replacement: &str) -> Result<Thresholds> {
        Thresholds::of(&header_with(line, replacement).expect("the header parses"))
    }

    #[test]
    fn thresholds_of_the_kit_header_are_shares_of_the_supply() {
        let thresholds = Thresholds::of(&parse_liberty_header(HEADER, "header.lib").unwrap()).unwrap();
        println!("{thresholds:?}");
        assert_eq!((thresholds.input_rise, thresholds.output_fall), (0.5, 0.5));
        assert_eq!((thresholds.slew_lower_rise, thresholds.slew_upper_fall), (0.2, 0.8));
    }

    #[test]
    fn thresholds_refuse_a_missing_garbled_or_out_of_range_attribute() {
        // Missing: the parser keeps every attribute, so one is dropped from the parsed header
        let mut header = parse_liberty_header(HEADER, "header.lib").unwrap();
        header.attributes.retain(|(name, _)| name != "input_threshold_pct_fall");
        let error = Thresholds::of(&header).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("the header has no input_threshold_pct_fall"), "{error}");

        // Not a number
        let error = thresholds_with("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 5O;").unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("input_threshold_pct_fall is not a number"), "{error}");

        // Just inside and just past each end of 0..100
        assert!(thresholds_with("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 100;").is_ok());
        assert!(thresholds_with("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 0;").is_ok());
        for past in ["100.001", "-0.001"] {
            let error = thresholds_with("output_threshold_pct_fall : 50;", &format!("output_threshold_pct_fall : {past};")).unwrap_err().to_string();
            println!("{error}");
            assert!(error.contains("not a percentage"), "{error}");
        }
    }

    #[test]
    fn slew_thresholds_out_of_order_are_refused_for_rise_and_for_fall() {
        for edge in ["rise", "fall"] {
            let line = format!("slew_upper_threshold_pct_{edge} : 80;");
            let upper = |value: &str| format!("slew_upper_threshold_pct_{edge} : {value};");
            assert!(thresholds_with(&line, &upper("20.01")).is_ok(), "{edge}");
            for value in ["20", "19.99", "10"] {
                let error = thresholds_with(&line, &upper(value)).unwrap_err().to_string();
                println!("{edge} upper {value}: {error}");
                assert!(error.contains("not in order"), "{error}");
            }
        }
    }

    #[test]
    fn a_slew_derate_other_than_one_is_refused() {
        assert!(thresholds_with("slew_derate_from_library : 1;", "slew_derate_from_library : 1.0;").is_ok());
        for value in ["0.999", "1.001", "0.5", "one"] {
            let error = thresholds_with("slew_derate_from_library : 1;", &format!("slew_derate_from_library : {value};")).unwrap_err().to_string();
            println!("{value}: {error}");
            assert!(error.contains("slew_derate_from_library is"), "{error}");
        }
    }

    #[test]
    fn a_step_just_under_its_slack_is_kept_and_one_just_over_is_not() {
        let settings = Settings::DEFAULT;
        // 100 ps over 50 steps is 2 ps a step, and 1.5 times that is 3 ps
        let transition = 100e-12;
        assert!(step_kept(2.999e-12, transition, &settings));
        assert!(step_kept(2e-12, transition, &settings));
        assert!(!step_kept(3.001e-12, transition, &settings));
        assert!(!step_kept(30e-12, transition, &settings));
        // The finer settings take twice the steps, so the same step no longer passes
        assert!(!step_kept(2.999e-12, transition, &settings.finer()));
        assert!(step_kept(1.499e-12, transition, &settings.finer()));
    }

    fn point(k: usize) -> Point {
        Point { slew: 18.6e-12 * (k + 1) as f64, load: 1e-15 }
    }

    type Calls = Vec<(usize, Vec<(Point, Option<f64>)>)>;

    /// A pass runner whose points measure `transitions[k][pass - 1]`; a point's coarse run takes
    /// `coarse[k]` and a later pass the step that it is given. Records each pass's points.
    fn runner<'a>(coarse: &'a [f64], transitions: &'a [Vec<f64>], calls: &'a mut Calls) -> impl FnMut(usize, &PassPoints) -> Result<PassRuns> + 'a {
        move |pass, wanted| {
            calls.push((pass, wanted.to_vec()));
            Ok(wanted
                .iter()
                .map(|(point, step)| {
                    let k = (0..coarse.len()).find(|k| *point == self::point(*k)).expect("a known point");
                    let transition = transitions[k][pass - 1];
                    (Figures { delay: transition / 2.0, transition }, step.unwrap_or(coarse[k]))
                })
                .collect())
        }
    }

    #[test]
    fn a_coarse_step_just_over_the_slack_runs_again_and_one_just_under_is_kept() {
        let settings = Settings::DEFAULT;
        let points = [point(0), point(1)];
        // Both measure 100 ps; point 0's coarse step is just under 3 ps and point 1's just over
        let coarse = [2.999e-12, 3.001e-12];
        let transitions = [vec![100e-12, 99e-12, 99e-12], vec![100e-12, 99e-12, 99e-12]];
        let mut calls = Vec::new();
        let found = settle_steps(&points, &settings, Path::new("case"), &mut runner(&coarse, &transitions, &mut calls)).unwrap();
        println!("{calls:?}");
        assert_eq!(calls.len(), 2);
        assert_eq!(calls[1], (2, vec![(points[1], Some(2e-12))]));
        assert_eq!(found[0].transition, 100e-12);
        assert_eq!(found[1].transition, 99e-12);
    }

    #[test]
    fn a_point_that_settles_on_the_third_pass_is_kept_and_one_that_needs_a_fourth_fails() {
        let settings = Settings::DEFAULT;
        let points = [point(0), point(1)];
        // Each pass's step is a fiftieth of the last transition; halving transitions never
        // meet 1.5 times a fiftieth of themselves, and one that stays does
        let coarse = [20e-12, 20e-12];
        let transitions = [vec![400e-12, 200e-12, 200e-12], vec![400e-12, 200e-12, 100e-12]];
        let mut calls = Vec::new();
        let error = settle_steps(&points, &settings, Path::new("case"), &mut runner(&coarse, &transitions, &mut calls)).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("(3.72e-11 s, 1e-15 F) in case: the step did not settle in 3 passes"), "{error}");
        assert!(!error.contains("1.86e-11"), "{error}");
        assert_eq!(calls.iter().map(|(pass, wanted)| (*pass, wanted.len())).collect::<Vec<_>>(), [(1, 2), (2, 2), (3, 2)]);
        assert_eq!(calls[2].1, [(points[0], Some(4e-12)), (points[1], Some(4e-12))]);

        // Without the point that needs a fourth pass, the other is kept from its third
        let mut calls = Vec::new();
        let found = settle_steps(&points[..1], &settings, Path::new("case"), &mut runner(&coarse[..1], &transitions[..1], &mut calls)).unwrap();
        println!("{found:?}");
        assert_eq!(calls.len(), 3);
        assert_eq!(found, [Figures { delay: 100e-12, transition: 200e-12 }]);
    }

    #[test]
    fn a_pass_that_returns_too_few_runs_fails() {
        let error = settle_steps(&[point(0)], &Settings::DEFAULT, Path::new("case"), &mut |_, _| Ok(Vec::new())).unwrap_err().to_string();
        assert!(error.contains("0 runs for 1 points"), "{error}");
    }

    fn measures(start: f64, end: f64) -> BTreeMap<String, f64> {
        [("start_3", start), ("end_3", end), ("delay_3", 50e-12), ("transition_3", 80e-12), ("step_3", 1.6e-12)].into_iter().map(|(name, value)| (name.to_string(), value)).collect()
    }

    fn read(output_edge: Edge, start: f64, end: f64) -> Result<(Figures, f64)> {
        let values = measures(start, end);
        read_point(&|name| values.get(name).copied().with_context(|| format!("no {name}")), 3, output_edge, 1.2, 100e-12, "point 3")
    }

    #[test]
    fn an_arc_run_that_starts_off_its_rail_is_refused_just_past_a_tenth_of_the_supply() {
        let end = 1e-9;
        // A rising output starts at 0 V and a falling one at 1.2 V, each allowed 0.12 V
        for (edge, inside, past) in [(Edge::Rise, [0.119, -0.119], [0.121, -0.121]), (Edge::Fall, [1.081, 1.319], [1.079, 1.321])] {
            for start in inside {
                let (figures, step) = read(edge, start, end).unwrap();
                assert_eq!((figures.delay, figures.transition, step), (50e-12, 80e-12, 1.6e-12));
            }
            for start in past {
                let error = read(edge, start, end).unwrap_err().to_string();
                println!("{edge} from {start} V: {error}");
                assert!(error.starts_with("point 3: the output starts at"), "{error}");
            }
        }
    }

    #[test]
    fn an_arc_run_that_reached_its_stop_time_is_refused() {
        // The ramp ends at 100 ps, so tstop is 50.1 ns and the limit 50 fs before it
        let tstop = 100e-12 + ARC_TAIL;
        for edge in Edge::BOTH {
            let start = if edge == Edge::Rise { 0.0 } else { 1.2 };
            assert!(read(edge, start, tstop - 60e-15).is_ok(), "{edge}");
            assert!(read(edge, start, 1e-9).is_ok(), "{edge}");
            for end in [tstop - 40e-15, tstop] {
                let error = read(edge, start, end).unwrap_err().to_string();
                println!("{edge} ending at {end:e} s: {error}");
                assert!(error.contains("never finished its edge"), "{error}");
            }
        }
    }

    #[test]
    fn an_arc_run_with_a_missing_or_non_positive_figure_is_refused() {
        let mut values = measures(0.0, 1e-9);
        values.insert("transition_3".to_string(), 0.0);
        let get = |values: &BTreeMap<String, f64>| read_point(&|name| values.get(name).copied().with_context(|| format!("no {name}")), 3, Edge::Rise, 1.2, 100e-12, "point 3");
        assert!(get(&values).unwrap_err().to_string().contains("transition 0e0 s is not positive"));
        values.insert("transition_3".to_string(), 80e-12);
        values.insert("step_3".to_string(), -1e-12);
        assert!(get(&values).unwrap_err().to_string().contains("is not positive"));
        values.remove("delay_3");
        assert!(get(&values).unwrap_err().to_string().contains("no delay_3"));
    }

    #[test]
    fn an_output_settles_within_one_percent_of_its_rail() {
        let vdd = 1.2;
        // High: 0.5% off is kept, 1.5% off is refused, below and above the rail
        assert!(settled(vdd * 0.995, true, vdd));
        assert!(settled(vdd * 1.005, true, vdd));
        assert!(!settled(vdd * 0.985, true, vdd));
        assert!(!settled(vdd * 1.015, true, vdd));
        // Low
        assert!(settled(0.005 * vdd, false, vdd));
        assert!(settled(-0.005 * vdd, false, vdd));
        assert!(!settled(0.015 * vdd, false, vdd));
        assert!(!settled(-0.015 * vdd, false, vdd));
        // The wrong rail
        assert!(!settled(vdd, false, vdd) && !settled(0.0, true, vdd));
    }
}
