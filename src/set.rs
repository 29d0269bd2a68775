//! Critical-charge search

use std::collections::BTreeMap;
use std::fs;
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{Context, Result, bail};
use indicatif::ProgressBar;
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use crate::cell::{Cell, flat_net};
use crate::deck;
use crate::kit::{self, Corner, Kit};
use crate::logic::{self, Level, Vector};
use crate::nodes::{self, Polarity, Sensitive};
use crate::operating_point::VectorLevels;
use crate::results;
use crate::run::{self, Job};
use crate::strike;
use crate::study::{Study, duration, measure_all, progress, runs_folder};

/// Clock window at the nominal corner (ns).
pub const NOMINAL_PERIOD_NS: f64 = 1.0;
/// Largest time step in a strike run (s): a tenth of the shorter time constant.
pub const STRIKE_MAX_STEP: f64 = strike::TAU_B / 10.0;
/// Chain cell.
pub const CHAIN_CELL: &str = "sg13g2_inv_1";
/// Fixed driver of the chain whose delay sets a corner's window.
pub const DRIVER_CELL: &str = "sg13g2_inv_1";

/// Count limits and tolerances of the search.
#[derive(Debug, Clone)]
pub struct Limits {
    pub doublings: u32,
    /// Largest charge tried (fC)
    pub top_fc: f64,
    /// Runs allowed while narrowing
    pub max_steps: usize,
    pub rel_tol: f64,
    pub abs_tol_fc: f64,
    /// Charges evaluated by one ngspice process
    pub batch: usize,
}

impl Default for Limits {
    fn default() -> Limits {
        Limits {
            doublings: 10,
            top_fc: strike::qcoll_fc(51.2e-3),
            max_steps: 30,
            rel_tol: 0.005,
            abs_tol_fc: 0.05,
            batch: 4,
        }
    }
}

impl Limits {
    /// Charges of the bracket: the start doubled at most `doublings` times, then the top.
    pub fn ladder(&self, start_fc: f64) -> Vec<f64> {
        let mut ladder = Vec::new();
        let mut charge = start_fc;
        for _ in 0..=self.doublings {
            if !(charge < self.top_fc) {
                break;
            }
            ladder.push(charge);
            charge *= 2.0;
        }
        ladder.push(self.top_fc);
        ladder
    }

    /// The settings that decide a result, as the `search` column records them.
    pub fn key(&self) -> String {
        format!(
            "CV x2^{} to {} fC; {}% or {} fC in {} runs; {} a process",
            self.doublings,
            self.top_fc,
            self.rel_tol * 100.0,
            self.abs_tol_fc,
            self.max_steps,
            self.batch
        )
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Status {
    Ok,
    Masked,
    Late,
}

/// Outcome of one search.
#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    pub status: Status,
    /// Smallest charge seen to propagate (fC); none for masked and late nodes
    pub qcrit_fc: Option<f64>,
    /// Largest charge seen not to propagate below it, or the top charge tried
    pub qlo_fc: f64,
    pub runs: usize,
}

/// Decides propagation for batches of charges.
pub trait Oracle {
    /// Whether each charge flips the chain output inside the window.
    fn in_window(&mut self, charges: &[f64]) -> Result<Vec<bool>>;
    /// Whether the chain output flips after the window at this charge.
    fn after_window(&mut self, charge: f64) -> Result<bool>;
}

/// Bracket by doubling from `start_fc`, then narrow with batches of evenly spaced charges.
pub fn search(oracle: &mut dyn Oracle, limits: &Limits, start_fc: f64) -> Result<Found> {
    if !(start_fc.is_finite() && start_fc > 0.0) {
        bail!("the first charge of a search must be positive, not {start_fc} fC");
    }
    let batch = limits.batch.max(1);
    let ladder = limits.ladder(start_fc);

    // Bracket
    let mut runs = 0;
    let mut lo = 0.0;
    let mut hi = None;
    for group in ladder.chunks(batch) {
        let flips = oracle.in_window(group)?;
        runs += group.len();
        if let Some(first) = flips.iter().position(|flip| *flip) {
            hi = Some(group[first]);
            if first > 0 {
                lo = group[first - 1];
            }
            break;
        }
        lo = *group.last().expect("non-empty group");
    }
    let Some(mut hi) = hi else {
        let top = limits.top_fc;
        let late = oracle.after_window(top)?;
        return Ok(Found {
            status: if late { Status::Late } else { Status::Masked },
            qcrit_fc: None,
            qlo_fc: top,
            runs: runs + 1,
        });
    };

    // Narrow
    let mut steps = 0;
    while hi - lo >= limits.rel_tol * hi && hi - lo >= limits.abs_tol_fc {
        if steps >= limits.max_steps {
            bail!(
                "search did not narrow to {:.2}% or {} fC within {} runs (bracket {lo:.4} to {hi:.4} fC)",
                limits.rel_tol * 100.0,
                limits.abs_tol_fc,
                limits.max_steps
            );
        }
        let count = batch.min(limits.max_steps - steps);
        let charges: Vec<f64> = (1..=count)
            .map(|j| lo + (hi - lo) * j as f64 / (count + 1) as f64)
            .collect();
        let flips = oracle.in_window(&charges)?;
        steps += count;
        if let Some(first) = flips.iter().position(|flip| *flip) {
            hi = charges[first];
            if first > 0 {
                lo = charges[first - 1];
            }
        } else {
            lo = *charges.last().expect("non-empty batch");
        }
    }
    Ok(Found {
        status: Status::Ok,
        qcrit_fc: Some(hi),
        qlo_fc: lo,
        runs: runs + steps,
    })
}

/// One published row of `set_CORNER.csv`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SetRow {
    pub cell: String,
    pub vector: String,
    pub node: String,
    pub polarity: String,
    pub status: Status,
    pub qcrit_fc: Option<f64>,
    pub qlo_fc: f64,
    pub let_crit: Option<f64>,
    pub depth: usize,
    pub window_ns: f64,
    pub collection_um: f64,
    pub search: String,
    pub devices: String,
}

fn round(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

/// Testbench settings shared by every search of a run.
#[derive(Debug, Clone)]
pub struct Bench {
    pub depth: usize,
    /// Window at every corner, where given; otherwise scaled by the chain delay
    pub period_ns: Option<f64>,
    pub collection_um: f64,
    pub limits: Limits,
}

/// The emitted chain: `depth` sg13g2_inv_1 stages behind `input`, and one more as load.
pub fn chain_lines(chain: &Cell, input: &str, depth: usize) -> (String, String) {
    let mut text = String::new();
    let mut previous = input.to_string();
    for stage in 1..=depth + 1 {
        let output = if stage > depth { "chain_load".to_string() } else { format!("chain_{stage}") };
        let instance = format!("c{stage}");
        let from = previous.clone();
        let to = output.clone();
        text.push_str(&chain.emit(&instance, &|net| match net {
            "A" => from.clone(),
            "Y" => to.clone(),
            other => flat_net(&instance, other),
        }));
        previous = output;
    }
    (text, format!("chain_{depth}"))
}

fn input_sources(cell: &Cell, vector: &Vector, vdd: f64) -> String {
    cell.inputs()
        .iter()
        .zip(&vector.bits)
        .map(|(pin, bit)| format!("vin_{pin} {} 0 {}\n", flat_net("dut", pin), if *bit { vdd } else { 0.0 }))
        .collect()
}

/// An input whose toggle flips the output, and the vector it starts from.
fn sensitizing_edge(cell: &Cell) -> Result<(Vector, usize)> {
    let output = cell.outputs()[0];
    for vector in logic::all_vectors(cell) {
        let before = logic::evaluate(cell, &vector)?[output];
        for (index, bit) in vector.bits.iter().enumerate() {
            if *bit {
                continue;
            }
            let mut flipped = vector.clone();
            flipped.bits[index] = true;
            if logic::evaluate(cell, &flipped)?[output] != before {
                return Ok((vector, index));
            }
        }
    }
    bail!("{}: no single input flips {output}", cell.name)
}

/// Fault-free delay from the cell's output to the chain's output (s), mean of both edges.
pub fn chain_delay(kit: &Kit, cell: &Cell, chain: &Cell, corner: &Corner, depth: usize, folder: &Path) -> Result<f64> {
    let (vector, toggled) = sensitizing_edge(cell)?;
    let inputs = cell.inputs();
    let mut sources = String::new();
    for (index, (pin, bit)) in inputs.iter().zip(&vector.bits).enumerate() {
        let node = flat_net("dut", pin);
        if index == toggled {
            let v = corner.vdd;
            sources.push_str(&format!("vin_{pin} {node} 0 PWL(0 0 100p 0 120p {v} 10.1n {v} 10.12n 0)\n"));
        } else {
            sources.push_str(&format!("vin_{pin} {node} 0 {}\n", if *bit { corner.vdd } else { 0.0 }));
        }
    }
    let output = flat_net("dut", cell.outputs()[0]);
    let (chain_text, chain_out) = chain_lines(chain, &output, depth);
    let text = deck::fill(
        deck::CHAIN_DELAY,
        &deck::values([
            ("cell", cell.name.clone()),
            ("corner", corner.name.clone()),
            ("models", kit.model_lines(corner)),
            ("vdd", format!("{}", corner.vdd)),
            ("sources", sources),
            ("cell_lines", cell.emit("dut", &|net| flat_net("dut", net))),
            ("chain_lines", chain_text),
            ("tstop", "20.11n".to_string()),
            ("last", "20.1n".to_string()),
            ("tmax", "5p".to_string()),
            ("cell_out", output),
            ("chain_out", chain_out),
            ("half", format!("{}", corner.vdd / 2.0)),
        ]),
    )?;
    let outcome = run::run_job(&Job { folder: folder.to_path_buf(), deck: text }, &kit.pdk_root, &[])?;
    check_sentinel(outcome.get("sentinel")?, corner.vdd, &outcome.folder)?;
    let first = outcome.get("chain_first")?;
    let second = outcome.get("chain_second")?;
    if first <= 0.0 || second <= 0.0 {
        bail!("chain delay is not positive in {}", outcome.folder.display());
    }
    Ok((first + second) / 2.0)
}

/// Delay of the chain behind the fixed driver at a corner (s), which sets the corner's window.
pub fn driven_chain_delay(kit: &Kit, chain: &Cell, corner: &Corner, depth: usize, folder: &Path) -> Result<f64> {
    if chain.name != DRIVER_CELL {
        bail!("the window is measured behind {DRIVER_CELL}, not {}", chain.name);
    }
    chain_delay(kit, chain, chain, corner, depth, folder)
}

fn check_sentinel(value: f64, vdd: f64, folder: &Path) -> Result<()> {
    if (value - vdd).abs() > 1e-6 * vdd.max(1.0) {
        bail!("sentinel reads {value} instead of {vdd} in {}", folder.display());
    }
    Ok(())
}

/// Window (ns) at a corner: the override, or the nominal period scaled by the chain delay.
///
/// A chain slower than half the window is refused, because strikes one stage behind the
/// output would then be masked by the window rather than by the cell.
pub fn window_ns(period_ns: Option<f64>, delay_corner: f64, delay_nominal: f64) -> Result<f64> {
    let window = match period_ns {
        Some(period) => period,
        None => NOMINAL_PERIOD_NS * delay_corner / delay_nominal,
    };
    if delay_corner * 1e9 > window / 2.0 {
        bail!(
            "chain delay {:.1} ps exceeds half the {:.3} ns window; shorten --depth or lengthen --period",
            delay_corner * 1e12,
            window
        );
    }
    Ok(window)
}

/// A run may end before `last` only where it stopped at a flip.
pub fn check_end(flipped: bool, end: f64, last: f64) -> Result<()> {
    if !flipped && end < last * (1.0 - 1e-9) {
        bail!("the run ended at {end:e} s, before {last:e} s, without a flip");
    }
    Ok(())
}

/// Whether the chain output's extreme over an interval crossed VDD/2. A value exactly at VDD/2
/// is no flip, as the deck's `stop when` line also requires a strict crossing.
pub fn flipped(chain_high: bool, extreme: f64, vdd: f64) -> bool {
    if chain_high { extreme < vdd / 2.0 } else { extreme > vdd / 2.0 }
}

/// Runs strikes on one node through ngspice.
pub struct SpiceOracle<'a> {
    pub kit: &'a Kit,
    pub cell: &'a Cell,
    pub chain: &'a Cell,
    pub corner: &'a Corner,
    pub vector: &'a Vector,
    pub node: &'a Sensitive,
    /// Fault-free level of the chain output
    pub chain_high: bool,
    pub depth: usize,
    pub window_ns: f64,
    pub folder: PathBuf,
    pub batches: usize,
}

impl SpiceOracle<'_> {
    fn run(&mut self, charges: &[f64], tail: bool) -> Result<Vec<(bool, Option<bool>)>> {
        let vdd = self.corner.vdd;
        let start = strike::STRIKE_START;
        let window_end = start + self.window_ns * 1e-9;
        // Run a little past the last measured point, because the final time point can
        // land a rounding error short of tstop and void a FIND ... AT there.
        let last = if tail { start + 3.0 * self.window_ns * 1e-9 } else { window_end };
        let tstop = last + 10e-12;
        let extreme = if self.chain_high { "min" } else { "max" };
        let node = flat_net("dut", &self.node.net);
        let (from, to) = match self.node.polarity {
            Polarity::N => (node.as_str(), "VSS"),
            Polarity::P => ("VDD", node.as_str()),
        };
        let output = flat_net("dut", self.cell.outputs()[0]);
        let (chain_text, chain_out) = chain_lines(self.chain, &output, self.depth);
        let i0_list: Vec<String> = charges.iter().map(|q| format!("{:e}", strike::i0_for_charge(*q))).collect();
        let tail_measure = if tail {
            format!("  meas tran vtail_$&k {extreme} v({chain_out}) from={window_end:e} to={last:e}\n")
        } else {
            String::new()
        };

        // Stop a run once the chain output passes vdd/2, because the rest cannot undo a flip.
        // The run up to that point takes the same steps as a whole one, so no result moves.
        let stop_line = if tail {
            String::new()
        } else {
            let sense = if self.chain_high { "<" } else { ">" };
            format!("  stop when v({chain_out}) {sense} {}\n", vdd / 2.0)
        };
        let text = deck::fill(
            deck::SET_STRIKE,
            &deck::values([
                ("cell", self.cell.name.clone()),
                ("corner", self.corner.name.clone()),
                ("node", self.node.net.clone()),
                ("polarity", self.node.polarity.to_string()),
                ("vector", self.vector.label(&self.cell.inputs())),
                ("models", self.kit.model_lines(self.corner)),
                ("vdd", format!("{vdd}")),
                ("sources", input_sources(self.cell, self.vector, vdd)),
                ("cell_lines", self.cell.emit("dut", &|net| flat_net("dut", net))),
                ("chain_lines", chain_text),
                ("strike_from", from.to_string()),
                ("strike_to", to.to_string()),
                ("exp_source", strike::exp_source("i0", start)),
                ("i0_list", i0_list.join(" ")),
                ("tstop", format!("{tstop:e}")),
                ("tmax", format!("{STRIKE_MAX_STEP:e}")),
                ("extreme", extreme.to_string()),
                ("chain_out", chain_out),
                ("ts", format!("{start:e}")),
                ("window_end", format!("{window_end:e}")),
                ("tail_measure", tail_measure),
                ("stop_line", stop_line),
            ]),
        )?;
        let folder = self.folder.join(format!("batch_{:02}", self.batches));
        self.batches += 1;
        let outcome = run::run_job(&Job { folder, deck: text }, &self.kit.pdk_root, &[])?;

        let flipped = |value: f64| flipped(self.chain_high, value, vdd);
        (0..charges.len())
            .map(|k| {
                check_sentinel(outcome.get(&format!("sentinel_{k}"))?, vdd, &outcome.folder)?;
                let inside = flipped(outcome.get(&format!("vext_{k}"))?);
                let end = outcome.get(&format!("tend_{k}"))?;
                check_end(inside, end, last).with_context(|| format!("run {k} in {}", outcome.folder.join("run.log").display()))?;
                let after = if tail { Some(flipped(outcome.get(&format!("vtail_{k}"))?)) } else { None };
                Ok((inside, after))
            })
            .collect()
    }
}

impl Oracle for SpiceOracle<'_> {
    fn in_window(&mut self, charges: &[f64]) -> Result<Vec<bool>> {
        Ok(self.run(charges, false)?.into_iter().map(|(inside, _)| inside).collect())
    }

    fn after_window(&mut self, charge: f64) -> Result<bool> {
        let (inside, after) = self.run(&[charge], true)?[0];
        Ok(inside || after.unwrap_or(false))
    }
}

/// Everything one search needs.
pub struct Task<'a> {
    pub kit: &'a Kit,
    pub cell: &'a Cell,
    pub chain: &'a Cell,
    pub corner: &'a Corner,
    pub levels: &'a VectorLevels,
    pub node: Sensitive,
    pub window_ns: f64,
    pub folder: PathBuf,
}

/// First charge of a search (fC): the struck net's capacitance from the netlist times the supply.
pub fn start_charge(cell: &Cell, chain: &Cell, net: &str, vdd: f64) -> f64 {
    let mut capacitance = cell.net_capacitance(net);
    if cell.outputs().contains(&net) {
        capacitance += chain.net_capacitance(chain.inputs()[0]);
    }
    capacitance * vdd * 1e15
}

/// A finished search: its row and the strike runs it took.
#[derive(Debug, Clone)]
pub struct Searched {
    pub row: SetRow,
    pub runs: usize,
}

impl Task<'_> {
    /// The row this search fills.
    pub fn key(&self) -> RowKey {
        (
            self.cell.name.clone(),
            self.levels.vector.label(&self.cell.inputs()),
            self.node.net.clone(),
            self.node.polarity.to_string(),
        )
    }
}

/// Search one node and give its published row.
pub fn run_task(task: &Task, bench: &Bench) -> Result<Searched> {
    let inputs = task.cell.inputs();
    let vector_label = task.levels.vector.label(&inputs);
    let output = task.cell.outputs()[0];
    let output_high = task.levels.is_high(output, task.corner.vdd)?;
    if !matches!(task.levels.switch.get(output), Some(Level::One | Level::Zero)) {
        bail!("{}: output {output} is not driven at {vector_label}", task.cell.name);
    }
    let chain_high = output_high == (bench.depth % 2 == 0);
    let mut oracle = SpiceOracle {
        kit: task.kit,
        cell: task.cell,
        chain: task.chain,
        corner: task.corner,
        vector: &task.levels.vector,
        node: &task.node,
        chain_high,
        depth: bench.depth,
        window_ns: task.window_ns,
        folder: task.folder.clone(),
        batches: 0,
    };
    let start = start_charge(task.cell, task.chain, &task.node.net, task.corner.vdd);
    let found = search(&mut oracle, &bench.limits, start).with_context(|| {
        format!("{} {} {} at {vector_label} ({})", task.cell.name, task.node.net, task.node.polarity, task.corner.name)
    })?;
    Ok(Searched {
        row: SetRow {
            cell: task.cell.name.clone(),
            vector: vector_label,
            node: task.node.net.clone(),
            polarity: task.node.polarity.to_string(),
            status: found.status,
            qcrit_fc: found.qcrit_fc.map(|q| round(q, 4)),
            qlo_fc: round(found.qlo_fc, 4),
            let_crit: found.qcrit_fc.map(|q| round(strike::let_from_charge(q, bench.collection_um), 6)),
            depth: bench.depth,
            window_ns: round(task.window_ns, 4),
            collection_um: bench.collection_um,
            search: bench.limits.key(),
            devices: task.node.devices_text(),
        },
        runs: found.runs,
    })
}

/// What a results file holds, for its generator line.
pub const RESULTS_WHAT: &str = "critical charge of each sensitive node";

/// First line of the results file of `corner`.
pub fn results_title(corner: &Corner) -> String {
    results::generator_line("set", &results::corner_place(corner), RESULTS_WHAT)
}

/// Read a results file; lines that start with # are comments.
pub fn read_rows(path: &Path) -> Result<Vec<SetRow>> {
    Ok(results::read(path, None)?.into_iter().map(|(_, row)| row).collect())
}

/// Key of a row: cell, vector, node and polarity.
pub type RowKey = (String, String, String, String);

pub fn row_key(row: &SetRow) -> RowKey {
    (row.cell.clone(), row.vector.clone(), row.node.clone(), row.polarity.clone())
}

/// One results file, held in memory and written whole after every change.
#[derive(Debug)]
pub struct ResultsFile {
    pub path: PathBuf,
    pub rows: BTreeMap<RowKey, SetRow>,
    title: String,
    /// The file as the run found it
    before: Option<String>,
}

impl ResultsFile {
    /// Read the results file of `corner` at `path` if it exists. A garbled file, or one that repeats a row, is refused.
    pub fn open(path: &Path, corner: &Corner) -> Result<ResultsFile> {
        let mut rows = BTreeMap::new();
        let mut before = None;
        if path.exists() {
            for row in read_rows(path)? {
                let key = row_key(&row);
                if rows.insert(key.clone(), row).is_some() {
                    bail!("{}: the row {} {} {} {} is given twice", path.display(), key.0, key.1, key.2, key.3);
                }
            }
            before = Some(fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?);
        }
        Ok(ResultsFile { path: path.to_path_buf(), rows, title: results_title(corner), before })
    }

    /// Write through a temporary file and a rename, so a stopped run never leaves half a file.
    ///
    /// Rows that come out as the run found them are written back with the header they had,
    /// although rows were dropped and searched again in between.
    pub fn write(&self) -> Result<()> {
        let body = results::csv_body(self.rows.values())?;
        results::write_body(&self.path, &self.title, &body, self.before.as_deref())
    }
}

/// Whether a row was made with exactly these settings.
pub fn same_settings(row: &SetRow, bench: &Bench, window_ns: f64) -> bool {
    row.depth == bench.depth
        && row.window_ns == round(window_ns, 4)
        && row.collection_um == bench.collection_um
        && row.search == bench.limits.key()
}

/// Rows of cells that a run keeps must carry the run's settings, so that one file holds one testbench.
///
/// The window is compared where it is known: before any run with `--period`, and otherwise
/// once the chain delay has set it (`window_ns`).
pub fn check_kept_settings(file: &ResultsFile, rerun: &[&str], bench: &Bench, window_ns: Option<f64>) -> Result<()> {
    let window = window_ns.or(bench.period_ns).map(|window| round(window, 4));
    for row in file.rows.values().filter(|row| !rerun.contains(&row.cell.as_str())) {
        let mut differ = Vec::new();
        if row.depth != bench.depth {
            differ.push(format!("depth {} against {}", row.depth, bench.depth));
        }
        if row.collection_um != bench.collection_um {
            differ.push(format!("collection depth {} µm against {} µm", row.collection_um, bench.collection_um));
        }
        if row.search != bench.limits.key() {
            differ.push(format!("search \"{}\" against \"{}\"", row.search, bench.limits.key()));
        }
        if let Some(window) = window
            && row.window_ns != window
        {
            differ.push(format!("window {} ns against {window} ns", row.window_ns));
        }
        if !differ.is_empty() {
            bail!(
                "{}: the row {} {} {} {} of a cell that this run keeps was made with other settings ({}); remove the file or write elsewhere",
                file.path.display(),
                row.cell,
                row.vector,
                row.node,
                row.polarity,
                differ.join(", ")
            );
        }
    }
    Ok(())
}

/// Rows grouped by cell.
pub fn by_cell(rows: &[SetRow]) -> BTreeMap<&str, Vec<&SetRow>> {
    let mut cells: BTreeMap<&str, Vec<&SetRow>> = BTreeMap::new();
    for row in rows {
        cells.entry(&row.cell).or_default().push(row);
    }
    cells
}

/// Settings of `sharq set`.
pub struct SetOptions {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub depth: usize,
    pub period: Option<f64>,
    pub collection_um: f64,
    pub batch: usize,
    pub out: PathBuf,
    pub fresh: bool,
}

pub fn set_command(args: SetOptions) -> Result<()> {
    let context = Study::open()?;
    let cells = context.cells(&args.cells)?;
    let corners = kit::select_corners(&context.corners, &args.corners)?;

    let bench = Bench {
        depth: args.depth,
        period_ns: args.period,
        collection_um: args.collection_um,
        limits: Limits { batch: args.batch, ..Limits::default() },
    };
    let rerun: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();

    // Read the results files and check the settings of the rows kept before any simulation
    let mut files = BTreeMap::new();
    for corner in &corners {
        let path = args.out.join(format!("set_{}.csv", corner.name));
        let file = ResultsFile::open(&path, corner)?;
        check_kept_settings(&file, &rerun, &bench, None)?;
        files.insert(corner.name.clone(), file);
    }
    let chain = context.cell(CHAIN_CELL)?;
    let nominal = context.corners[0].clone();

    // Chain delay behind the fixed driver, once per corner and at the nominal one
    let mut delay_corners = corners.clone();
    if !delay_corners.contains(&nominal) {
        delay_corners.push(nominal.clone());
    }
    let delays: Result<Vec<_>> = delay_corners
        .par_iter()
        .map(|corner| {
            let folder = runs_folder(&["delay", &corner.name])?;
            let delay = driven_chain_delay(&context.kit, &chain, corner, bench.depth, &folder)?;
            Ok((corner.name.clone(), delay))
        })
        .collect();
    let delays: BTreeMap<String, f64> = delays?.into_iter().collect();
    let mut windows = BTreeMap::new();
    for corner in &corners {
        let here = delays[&corner.name];
        let window = window_ns(bench.period_ns, here, delays[&nominal.name]).with_context(|| format!("at {}", corner.name))?;
        eprintln!("{}: chain delay {:.1} ps behind {}, window {:.4} ns", corner.name, here * 1e12, DRIVER_CELL, window);
        check_kept_settings(&files[&corner.name], &rerun, &bench, Some(window))?;
        windows.insert(corner.name.clone(), window);
    }

    // Sensitive nodes from the operating point
    let measured = measure_all(&context, &cells, &corners)?;
    let mut tasks = Vec::new();
    for corner in &corners {
        for cell in &cells {
            let key = (cell.name.clone(), corner.name.clone());
            for (index, levels) in measured[&key].iter().enumerate() {
                for node in nodes::sensitive(cell, levels, corner.vdd)? {
                    let folder = runs_folder(&["set", &corner.name, &cell.name, &format!("v{index:02}_{}_{}", node.net, node.polarity)])?;
                    tasks.push(Task {
                        kit: &context.kit,
                        cell,
                        chain: &chain,
                        corner,
                        levels,
                        node,
                        window_ns: windows[&corner.name],
                        folder,
                    });
                }
            }
        }
    }

    // Keep finished rows made with the same settings and drop every other row of these cells
    let mut pending = Vec::new();
    let mut kept = 0;
    for corner in &corners {
        let file = files.get_mut(&corner.name).expect("file of every corner");
        let here: Vec<&Task> = tasks.iter().filter(|task| task.corner == corner).collect();
        let wanted: BTreeMap<RowKey, &Task> = here.iter().map(|task| (task.key(), *task)).collect();
        let before = file.rows.len();
        file.rows.retain(|key, row| {
            if !cells.iter().any(|cell| cell.name == key.0) {
                return true;
            }
            !args.fresh && wanted.get(key).is_some_and(|task| same_settings(row, &bench, task.window_ns))
        });
        let dropped = before - file.rows.len();
        if dropped > 0 {
            eprintln!("{}: {dropped} rows dropped, to be searched again", file.path.display());
            file.write()?;
        }
        for task in here {
            if file.rows.contains_key(&task.key()) {
                kept += 1;
            } else {
                pending.push(task);
            }
        }
    }
    if kept > 0 {
        eprintln!("{kept} searches already in the results with the same settings, skipped");
    }

    // Searches, each written as soon as it finishes
    let files: BTreeMap<String, Mutex<ResultsFile>> = files.into_iter().map(|(name, file)| (name, Mutex::new(file))).collect();
    let report = Progress::new(&pending);
    let outcome: Result<()> = pending.par_iter().try_for_each(|task| {
        let started = Instant::now();
        let searched = run_task(task, &bench)?;
        {
            let mut file = files[&task.corner.name].lock().expect("results lock");
            file.rows.insert(row_key(&searched.row), searched.row);
            file.write()?;
        }
        report.finished(task, searched.runs, started.elapsed().as_secs_f64());
        Ok(())
    });
    report.close();
    outcome?;
    report.summary(kept);
    for file in files.values() {
        let file = file.lock().expect("results lock");
        println!("{} rows in {}", file.rows.len(), file.path.display());
    }
    Ok(())
}

/// Progress of the searches: a bar on a terminal, plain lines elsewhere.
struct Progress {
    total: usize,
    started: Instant,
    bar: Option<ProgressBar>,
    state: Mutex<ProgressState>,
}

#[derive(Default)]
struct ProgressState {
    done: usize,
    runs: usize,
    seconds: f64,
    left: BTreeMap<(String, String), usize>,
}

impl Progress {
    fn new(tasks: &[&Task]) -> Progress {
        let mut state = ProgressState::default();
        for task in tasks {
            *state.left.entry((task.cell.name.clone(), task.corner.name.clone())).or_default() += 1;
        }
        let bar = std::io::stderr().is_terminal().then(|| progress(tasks.len(), "critical charge"));
        Progress { total: tasks.len(), started: Instant::now(), bar, state: Mutex::new(state) }
    }

    fn say(&self, line: String) {
        match &self.bar {
            Some(bar) => bar.println(line),
            None => eprintln!("{line}"),
        }
    }

    fn finished(&self, task: &Task, runs: usize, seconds: f64) {
        let mut state = self.state.lock().expect("progress lock");
        state.done += 1;
        state.runs += runs;
        state.seconds += seconds;
        let key = (task.cell.name.clone(), task.corner.name.clone());
        let left = state.left.get_mut(&key).expect("counted task");
        *left -= 1;
        let cell_done = *left == 0;
        let done = state.done;
        drop(state);

        if let Some(bar) = &self.bar {
            bar.inc(1);
        }
        let elapsed = self.started.elapsed().as_secs_f64();
        let remaining = elapsed / done as f64 * (self.total - done) as f64;
        if cell_done {
            self.say(format!("set: {} at {} finished; {done} of {} searches done, about {} left", key.0, key.1, self.total, duration(remaining)));
        } else if done % 20 == 0 && self.bar.is_none() {
            self.say(format!("set: {done} of {} searches done, about {} left", self.total, duration(remaining)));
        }
    }

    fn close(&self) {
        if let Some(bar) = &self.bar {
            bar.finish();
        }
    }

    fn summary(&self, kept: usize) {
        let state = self.state.lock().expect("progress lock");
        if state.done == 0 {
            eprintln!("set: nothing left to search, {kept} rows kept from earlier runs");
            return;
        }
        let count = state.done as f64;
        eprintln!(
            "set: {} searches in {}, {kept} kept from earlier runs; {:.1} strike runs and {:.2} s of wall time a search",
            state.done,
            duration(self.started.elapsed().as_secs_f64()),
            state.runs as f64 / count,
            state.seconds / count
        );
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;

    /// Flips inside the window from `threshold` fC, or only after it.
    struct Step {
        threshold: f64,
        late_from: Option<f64>,
        batches: usize,
    }

    impl Oracle for Step {
        fn in_window(&mut self, charges: &[f64]) -> Result<Vec<bool>> {
            self.batches += 1;
            Ok(charges.iter().map(|q| *q >= self.threshold).collect())
        }

        fn after_window(&mut self, charge: f64) -> Result<bool> {
            Ok(self.late_from.is_some_and(|from| charge >= from))
        }
    }

    fn step(threshold: f64) -> Step {
        Step { threshold, late_from: None, batches: 0 }
    }

    #[test]
    fn a_flip_needs_the_extreme_strictly_past_half_the_supply() {
        for vdd in [1.2, 0.6] {
            let half = vdd / 2.0;
            let below = half * (1.0 - 1e-9);
            let above = half * (1.0 + 1e-9);
            println!("VDD {vdd} V: extremes {below:e}, {half:e}, {above:e} V");

            // High chain: its minimum must fall below VDD/2
            assert!(flipped(true, below, vdd));
            assert!(!flipped(true, half, vdd), "a high chain at exactly VDD/2 counted as a flip");
            assert!(!flipped(true, above, vdd));

            // Low chain: its maximum must rise above VDD/2
            assert!(flipped(false, above, vdd));
            assert!(!flipped(false, half, vdd), "a low chain at exactly VDD/2 counted as a flip");
            assert!(!flipped(false, below, vdd));
        }
    }

    #[test]
    fn finds_the_threshold_within_tolerance() {
        let limits = Limits::default();
        let found = search(&mut step(23.4), &limits, 5.7).unwrap();
        assert_eq!(found.status, Status::Ok);
        let hi = found.qcrit_fc.unwrap();
        assert!(hi >= 23.4 && found.qlo_fc < 23.4, "{found:?}");
        assert!(hi - found.qlo_fc < 0.005 * hi || hi - found.qlo_fc < 0.05);
    }

    #[test]
    fn a_threshold_at_the_top_charge_is_found() {
        let limits = Limits::default();
        let found = search(&mut step(limits.top_fc), &limits, 5.7).unwrap();
        assert_eq!(found.status, Status::Ok);
        assert_eq!(found.qcrit_fc, Some(limits.top_fc));
    }

    #[test]
    fn a_threshold_just_past_the_top_is_masked() {
        let limits = Limits::default();
        let found = search(&mut step(limits.top_fc * 1.0001), &limits, 5.7).unwrap();
        assert_eq!(found.status, Status::Masked);
        assert_eq!(found.qcrit_fc, None);
        assert_eq!(found.qlo_fc, limits.top_fc);
        assert_eq!(found.runs, 12);
    }

    #[test]
    fn a_node_that_never_propagates_is_masked_and_a_slow_one_late() {
        let limits = Limits::default();
        let mut never = step(f64::INFINITY);
        assert_eq!(search(&mut never, &limits, 5.7).unwrap().status, Status::Masked);
        let mut slow = Step { threshold: f64::INFINITY, late_from: Some(100.0), batches: 0 };
        assert_eq!(search(&mut slow, &limits, 5.7).unwrap().status, Status::Late);
    }

    #[test]
    fn narrowing_stops_at_its_run_limit() {
        // Bisection from (0, 5.7] fC to 0.05 fC needs 7 runs.
        let limits = Limits { batch: 1, ..Limits::default() };
        let threshold = 1.0;
        let needed = search(&mut step(threshold), &limits, 5.7).unwrap().runs - 1;
        assert_eq!(needed, 7);
        let enough = Limits { max_steps: needed, ..limits.clone() };
        assert!(search(&mut step(threshold), &enough, 5.7).is_ok());
        let short = Limits { max_steps: needed - 1, ..limits };
        let error = search(&mut step(threshold), &short, 5.7).unwrap_err().to_string();
        assert!(error.contains("within 6 runs"), "{error}");
    }

    #[test]
    fn batches_divide_the_bracket() {
        let limits = Limits::default();
        let mut oracle = step(23.4);
        let found = search(&mut oracle, &limits, 5.7).unwrap();
        assert!(oracle.batches <= 5, "{} batches, {found:?}", oracle.batches);
    }

    #[test]
    fn window_scales_with_the_chain_and_refuses_a_slow_one() {
        let window = window_ns(None, 750e-12, 100e-12).unwrap();
        assert!((window - 7.5).abs() < 1e-12);
        assert!(window_ns(Some(1.0), 499e-12, 100e-12).is_ok());
        assert!(window_ns(Some(1.0), 501e-12, 100e-12).is_err());
    }

    #[test]
    fn the_ladder_doubles_from_the_estimate_and_ends_at_the_top() {
        let limits = Limits::default();
        assert_eq!(limits.ladder(1000.0), [1000.0, 2000.0, 4000.0, limits.top_fc]);
        assert_eq!(limits.ladder(limits.top_fc), [limits.top_fc]);
        assert_eq!(limits.ladder(9000.0), [limits.top_fc]);

        // At most ten doublings, then the top
        let ladder = limits.ladder(0.1);
        assert_eq!(ladder.len(), 12);
        assert_eq!(ladder[10], 102.4);
        assert_eq!(ladder[11], limits.top_fc);
    }

    #[test]
    fn a_search_starts_at_its_estimate_and_refuses_a_bad_one() {
        let limits = Limits::default();
        let low = search(&mut step(23.4), &limits, 3.0).unwrap();
        let high = search(&mut step(23.4), &limits, 40.0).unwrap();
        for found in [&low, &high] {
            let hi = found.qcrit_fc.unwrap();
            assert!(hi >= 23.4 && found.qlo_fc < 23.4 && hi - found.qlo_fc < 0.005 * hi, "{found:?}");
        }
        let masked = search(&mut step(f64::INFINITY), &limits, 3.0).unwrap();
        assert_eq!(masked.qlo_fc, limits.top_fc);
        for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(search(&mut step(23.4), &limits, bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn only_a_flipped_run_may_end_early() {
        let last = 1.1e-9;
        assert!(check_end(false, last, last).is_ok());
        assert!(check_end(true, 0.3e-9, last).is_ok());
        assert!(check_end(false, 0.3e-9, last).is_err());
        assert!(check_end(false, last * (1.0 - 1e-6), last).is_err());
    }

    #[test]
    fn the_search_key_names_every_limit() {
        let limits = Limits::default();
        assert_eq!(limits.key(), "CV x2^10 to 5836.8 fC; 0.5% or 0.05 fC in 30 runs; 4 a process");
        assert_ne!(Limits { batch: 2, ..Limits::default() }.key(), limits.key());
        assert_ne!(Limits { max_steps: 29, ..Limits::default() }.key(), limits.key());
    }

    fn published(node: &str, charge: f64) -> SetRow {
        SetRow {
            cell: "sg13g2_nand2b_1".to_string(),
            vector: "A_N=0 B=1".to_string(),
            node: node.to_string(),
            polarity: "n".to_string(),
            status: Status::Ok,
            qcrit_fc: Some(charge),
            qlo_fc: charge - 0.1,
            let_crit: Some(round(strike::let_from_charge(charge, 2.0), 6)),
            depth: 4,
            window_ns: 1.5232,
            collection_um: 2.0,
            search: Limits::default().key(),
            devices: "MN0:off".to_string(),
        }
    }

    #[test]
    fn a_row_is_kept_only_with_every_setting_equal() {
        let bench = Bench { depth: 4, period_ns: None, collection_um: 2.0, limits: Limits::default() };
        let row = published("net2", 50.7);
        assert!(same_settings(&row, &bench, 1.52317));
        assert!(!same_settings(&row, &bench, 1.5233));
        assert!(!same_settings(&row, &Bench { depth: 5, ..bench.clone() }, 1.5232));
        assert!(!same_settings(&row, &Bench { collection_um: 1.0, ..bench.clone() }, 1.5232));
        let limits = Limits { rel_tol: 0.01, ..Limits::default() };
        assert!(!same_settings(&row, &Bench { limits, ..bench }, 1.5232));
    }

    fn corner_1p00() -> Corner {
        Corner { name: "typ_1p00V_25C".to_string(), process: "tt".to_string(), vdd: 1.0, temp: 25.0 }
    }

    #[test]
    fn rows_kept_from_other_cells_must_carry_the_settings_of_the_run() {
        let bench = Bench { depth: 4, period_ns: None, collection_um: 2.0, limits: Limits::default() };
        let mut other = published("Y", 33.16);
        other.cell = "sg13g2_xor2_1".to_string();
        let rows = [published("net2", 50.7), other.clone()];
        let file = ResultsFile {
            path: PathBuf::from("set_typ_1p00V_25C.csv"),
            rows: rows.iter().map(|row| (row_key(row), row.clone())).collect(),
            title: results_title(&corner_1p00()),
            before: None,
        };
        let rerun = ["sg13g2_nand2b_1"];
        assert!(check_kept_settings(&file, &rerun, &bench, None).is_ok());
        assert!(check_kept_settings(&file, &rerun, &bench, Some(1.52317)).is_ok());

        // One setting off in each way, on the kept row only
        for (changed, expected) in [
            (Bench { depth: 5, ..bench.clone() }, "depth 4 against 5"),
            (Bench { collection_um: 2.5, ..bench.clone() }, "collection depth 2 µm against 2.5 µm"),
            (Bench { limits: Limits { batch: 3, ..Limits::default() }, ..bench.clone() }, "search"),
            (Bench { period_ns: Some(1.5233), ..bench.clone() }, "window 1.5232 ns against 1.5233 ns"),
        ] {
            let error = check_kept_settings(&file, &rerun, &changed, None).unwrap_err().to_string();
            println!("{error}");
            assert!(error.contains(expected) && error.contains("sg13g2_xor2_1 A_N=0 B=1 Y n"), "{error}");
            assert!(check_kept_settings(&file, &["sg13g2_nand2b_1", "sg13g2_xor2_1"], &changed, None).is_ok());
        }
        let error = check_kept_settings(&file, &rerun, &bench, Some(1.5233)).unwrap_err().to_string();
        assert!(error.contains("window 1.5232 ns against 1.5233 ns"), "{error}");
    }

    #[test]
    fn results_files_round_trip_and_refuse_garbled_or_repeated_rows() {
        let folder = std::env::temp_dir().join(format!("sharq_results_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("set_typ_1p00V_25C.csv");
        let corner = corner_1p00();

        // Write two rows in reverse order and read them back sorted
        let mut file = ResultsFile::open(&path, &corner).unwrap();
        assert!(file.rows.is_empty());
        for row in [published("net2", 50.7), published("Y", 49.8)] {
            file.rows.insert(row_key(&row), row);
        }
        file.write().unwrap();
        let first = fs::read_to_string(&path).unwrap();
        assert!(first.starts_with(&format!("{}\n", results_title(&corner))));
        assert!(!folder.join("set_typ_1p00V_25C.csv.partial").exists());
        let again = ResultsFile::open(&path, &corner).unwrap();
        assert_eq!(again.rows.keys().map(|key| key.2.as_str()).collect::<Vec<_>>(), ["Y", "net2"]);
        again.write().unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), first);

        // A repeated row and a garbled number
        let lines: Vec<&str> = first.lines().collect();
        fs::write(&path, format!("{first}{}\n", lines[2])).unwrap();
        let error = ResultsFile::open(&path, &corner).unwrap_err().to_string();
        assert!(error.contains("given twice"), "{error}");
        fs::write(&path, first.replace("50.7,", "50.7.1,")).unwrap();
        let error = format!("{:#}", ResultsFile::open(&path, &corner).unwrap_err());
        fs::remove_dir_all(&folder).unwrap();
        assert!(error.contains("set_typ_1p00V_25C.csv:4: the row is garbled"), "{error}");
    }

    #[test]
    fn the_title_names_the_version_commit_corner_and_supply() {
        let title = results_title(&corner_1p00());
        println!("{title}");
        assert_eq!(
            title,
            format!(
                "# Generated by sharq set {} from commit {} for typ_1p00V_25C, supply 1.00 V, process tt, 25 °C (critical charge of each sensitive node); do not edit",
                env!("CARGO_PKG_VERSION"),
                crate::results::commit_word()
            )
        );
        let parsed = results::Generator::parse(&title, "sharq set").unwrap();
        assert_eq!(parsed.commit.as_deref(), Some(crate::results::commit_word()));
    }

    #[test]
    fn equal_rows_keep_the_header_of_the_run_that_made_them() {
        let folder = std::env::temp_dir().join(format!("sharq_results_kept_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("set_typ_1p00V_25C.csv");
        let corner = corner_1p00();
        let older = "# Generated by sharq set 0.0.9 from commit 0123456789ab for typ_1p00V_25C, supply 1.00 V, process tt, 25 °C (critical charge of each sensitive node); do not edit";

        // Write the rows under the header of an older commit
        let rows = [published("Y", 49.8), published("net2", 50.7)];
        let body = results::csv_body(&rows).unwrap();
        let found = format!("{older}\n{body}");
        fs::write(&path, &found).unwrap();

        // Drop one row, write, then search it again to the same value, as set --fresh does
        println!("rerun with equal rows");
        let mut file = ResultsFile::open(&path, &corner).unwrap();
        let key = row_key(&rows[1]);
        file.rows.remove(&key);
        file.write().unwrap();
        let between = fs::read_to_string(&path).unwrap();
        assert!(between.starts_with(&results_title(&corner)), "{between}");
        file.rows.insert(key.clone(), rows[1].clone());
        file.write().unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), found);

        // A changed row takes this binary's header
        println!("rerun with one row changed");
        let mut file = ResultsFile::open(&path, &corner).unwrap();
        file.rows.insert(key, published("net2", 50.8));
        file.write().unwrap();
        let changed = fs::read_to_string(&path).unwrap();
        fs::remove_dir_all(&folder).unwrap();
        assert!(changed.starts_with(&format!("{}\n", results_title(&corner))), "{changed}");
        assert!(changed.contains(",50.8,"), "{changed}");
    }
}
