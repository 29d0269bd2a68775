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

    fn input(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_rise,
            Edge::Fall => self.input_fall,
        }
    }

    fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }

    /// The two slew levels in the order that an edge passes them.
    fn slew_levels(&self, edge: Edge) -> (f64, f64) {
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
    let mut steps: Vec<Option<f64>> = vec![None; points.len()];
    let mut found: Vec<Option<Figures>> = vec![None; points.len()];
    for pass in 1..=STEP_PASSES {
        let todo: Vec<usize> = (0..points.len()).filter(|k| found[*k].is_none()).collect();
        if todo.is_empty() {
            break;
        }
        let place = if pass == 1 { folder.to_path_buf() } else { folder.join(format!("pass{pass}")) };
        let wanted: Vec<(Point, Option<f64>)> = todo.iter().map(|k| (points[*k], steps[*k])).collect();
        let runs = run_arc_pass(kit, corner, edge, thresholds, &wanted, settings, &place)?;
        for (k, (figures, step)) in todo.iter().zip(runs) {
            let enough = figures.transition / settings.steps_per_transition;
            if step <= STEP_SLACK * enough {
                found[*k] = Some(figures);
            } else {
                steps[*k] = Some(enough);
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
fn run_arc_pass(kit: &Kit, corner: &Corner, edge: &ArcEdge, thresholds: &Thresholds, points: &[(Point, Option<f64>)], settings: &Settings, folder: &Path) -> Result<Vec<(Figures, f64)>> {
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
    let oedge = edge.output_edge.name();
    let iedge = edge.input_edge.name();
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
        let tstop = ramp_end + 50e-9;
        let stop = format!("stop when time > {ramp_end:e} when v({output}) {compare} {}", stop_level * vdd);
        let transition = |name: &str| {
            format!(
                "meas tran {name} trig v({output}) val={} {oedge}=1 targ v({output}) val={} {oedge}=1",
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
        writeln!(blocks, "meas tran delay_{k} trig v({input}) val={input_half} {iedge}=1 targ v({output}) val={output_half} {oedge}=1")?;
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
            ("input_edge", iedge.to_string()),
            ("output", edge.output.clone()),
            ("output_edge", oedge.to_string()),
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

    // Read each point, refusing one that did not start at its rail or did not finish its edge
    let log = outcome.folder.join("run.log");
    let start_level = match edge.output_edge {
        Edge::Rise => 0.0,
        Edge::Fall => vdd,
    };
    points
        .iter()
        .enumerate()
        .map(|(k, (point, _))| {
            let place = || format!("point {k} ({:e} s, {:e} F) in {}", point.slew, point.load, log.display());
            let start = outcome.get(&format!("start_{k}"))?;
            if (start - start_level).abs() > 0.1 * vdd {
                bail!("{}: the output starts at {start} V, not at {start_level} V", place());
            }
            let end = outcome.get(&format!("end_{k}"))?;
            if end >= EDGE_START + thresholds.ramp(edge.input_edge, point.slew) + 50e-9 * (1.0 - 1e-6) {
                bail!("{}: the output never finished its edge", place());
            }
            let figures = Figures { delay: outcome.get(&format!("delay_{k}"))?, transition: outcome.get(&format!("transition_{k}"))? };
            if figures.transition <= 0.0 {
                bail!("{}: transition {:e} s is not positive", place(), figures.transition);
            }
            let step = outcome.get(&format!("step_{k}"))?;
            if step <= 0.0 {
                bail!("{}: step {step:e} s is not positive", place());
            }
            Ok((figures, step))
        })
        .collect()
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
                let expected = if *high { vdd } else { 0.0 };
                if (found - expected).abs() > 0.01 * vdd {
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
