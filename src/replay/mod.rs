//! Independent replay of critical charges

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use crate::run::{self, Job};

pub mod command;
pub mod hold;
pub mod stuck_on;
pub mod verdict;

pub use command::{ReplayOptions, replay_command};

const TEMPLATE: &str = include_str!("../../templates/replay_vector.sp");

/// Columns of `reports/set_CORNER.csv`, in order.
pub const HEADER: [&str; 13] = [
    "cell",
    "vector",
    "node",
    "polarity",
    "status",
    "qcrit_fc",
    "qlo_fc",
    "let_crit",
    "depth",
    "window_ns",
    "collection_um",
    "search",
    "devices",
];

/// Chain stage and load, cut from the kit netlist.
pub const CHAIN_CELL: &str = "sg13g2_inv_1";

/// Strike start in seconds.
pub const STRIKE_START: f64 = 100e-12;

/// Pulse time constants in seconds.
pub const TAU_A: f64 = 164e-12;
pub const TAU_B: f64 = 50e-12;

/// Maximum time step of every replay run in seconds. It differs from the product's 5 ps on purpose.
pub const MAX_STEP: f64 = 2e-12;

/// Deposited charge per µm of collection depth per unit LET, in fC.
pub const FC_PER_UM_LET: f64 = 10.8;

const NMOS: &str = "sg13_lv_nmos";
const PMOS: &str = "sg13_lv_pmos";

/// What replay needs to check one cell at one corner.
#[derive(Debug, Clone)]
pub struct Setup {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub chain_netlist: PathBuf,
    pub results: PathBuf,
    pub out_dir: PathBuf,
    pub pdk_root: PathBuf,
}

/// Rows replayed and the reason for every miss.
#[derive(Debug, Clone, Default)]
pub struct Summary {
    pub replayed: usize,
    pub misses: Vec<String>,
    /// Published rows of the cell with no strike run, one text each
    pub unreplayed: Vec<String>,
}

impl Summary {
    /// The figures that decide the exit status.
    pub fn figures(&self, setup: &Setup) -> verdict::Figures {
        verdict::Figures {
            check: "replay",
            cell: setup.cell.clone(),
            corner: setup.corner.clone(),
            replayed: self.replayed,
            unreplayed: self.unreplayed.clone(),
            misses: self.misses.clone(),
            ..verdict::Figures::default()
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Polarity {
    /// Pulls the node down (current from the node to VSS).
    N,
    /// Pulls the node up (current from VDD into the node).
    P,
}

impl fmt::Display for Polarity {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Polarity::N => "n",
            Polarity::P => "p",
        })
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Status {
    Ok,
    Masked,
    Late,
}

/// One transistor line of a subcircuit.
#[derive(Debug, Clone)]
pub struct Device {
    pub name: String,
    pub terminals: [String; 4],
    pub model: String,
}

/// A subcircuit as the kit writes it, with its text kept verbatim.
#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub pins: Vec<String>,
    pub devices: Vec<Device>,
    pub text: String,
}

impl Subckt {
    /// The first pin. Every combinational cell of sg13g2_stdcell lists its single output (Y or X) first.
    pub fn output(&self) -> &str {
        &self.pins[0]
    }

    /// Pins other than the output and the rails, in `.subckt` order.
    pub fn inputs(&self) -> Vec<String> {
        self.pins[1..]
            .iter()
            .filter(|pin| !is_rail(pin))
            .cloned()
            .collect()
    }

    /// Pins and device terminals, each once.
    pub fn nets(&self) -> BTreeSet<String> {
        let mut nets: BTreeSet<String> = self.pins.iter().cloned().collect();
        for device in &self.devices {
            nets.extend(device.terminals.iter().cloned());
        }
        nets
    }

    /// The net as the replay deck names it.
    fn deck_net(&self, net: &str) -> String {
        if net.eq_ignore_ascii_case("VDD") {
            "vdd".into()
        } else if net.eq_ignore_ascii_case("VSS") {
            "vss".into()
        } else if self.pins.iter().any(|pin| pin == net) {
            format!("pin_{}", net.to_ascii_lowercase())
        } else {
            format!("xdut.{}", net.to_ascii_lowercase())
        }
    }
}

fn is_rail(net: &str) -> bool {
    net.eq_ignore_ascii_case("VDD") || net.eq_ignore_ascii_case("VSS")
}

/// One published row of the results file.
#[derive(Debug, Clone)]
pub struct Row {
    pub line: u64,
    pub vector: Vec<bool>,
    pub node: String,
    pub polarity: Polarity,
    pub status: Status,
    pub qcrit_fc: Option<f64>,
    pub qlo_fc: f64,
    pub let_crit: Option<f64>,
    pub depth: usize,
    pub window_ns: f64,
    pub collection_um: f64,
}

/// One strike of a batch: a charge on a node, judged over its own window.
#[derive(Debug, Clone)]
pub struct Strike {
    pub node: String,
    pub polarity: Polarity,
    pub charge_fc: f64,
    pub window_ns: f64,
}

/// What one batch measured at one input vector.
#[derive(Debug, Clone)]
pub struct VectorRun {
    /// Operating-point voltage of every cell net except the rails.
    pub levels: BTreeMap<String, f64>,
    /// Operating-point voltage of the last chain stage.
    pub chain_level: f64,
    /// Supply at the operating point.
    pub supply: f64,
    /// Minimum and maximum of the chain output over each strike's window.
    pub extremes: Vec<(f64, f64)>,
}

impl VectorRun {
    pub fn chain_high(&self) -> bool {
        self.chain_level >= self.supply / 2.0
    }
}

// Setup

/// Build the setup from the variables that signoff gives a bench command.
pub fn setup_from_signoff_env(cell: &str, results: Option<PathBuf>) -> Result<Setup> {
    let variable = |name: &str| {
        std::env::var(name).with_context(|| format!("environment variable {name} is not set"))
    };
    let corner = variable("SIGNOFF_CORNER")?;
    let vdd_text = variable("SIGNOFF_VDD")?;
    let vdd: f64 = vdd_text
        .trim()
        .parse()
        .ok()
        .filter(|value: &f64| value.is_finite() && *value > 0.0)
        .with_context(|| format!("SIGNOFF_VDD is not a supply voltage: {vdd_text:?}"))?;
    let pdk_root = PathBuf::from(variable("PDK_ROOT")?);
    let chain_netlist = pdk_root
        .join(run::PDK_NAME)
        .join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice");
    let results = results.unwrap_or_else(|| PathBuf::from(format!("reports/set_{corner}.csv")));
    Ok(Setup {
        cell: cell.to_string(),
        corner,
        vdd,
        header: variable("SIGNOFF_HEADER")?.into(),
        netlist: variable("SIGNOFF_NETLIST")?.into(),
        chain_netlist,
        results,
        out_dir: variable("SIGNOFF_DIR")?.into(),
        pdk_root,
    })
}

// Netlist

/// Cut a subcircuit out of a SPICE netlist, keeping its text verbatim.
pub fn cut_subckt(text: &str, name: &str) -> Option<Subckt> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|line| {
        let mut words = line.split_whitespace();
        words
            .next()
            .is_some_and(|word| word.eq_ignore_ascii_case(".subckt"))
            && words
                .next()
                .is_some_and(|word| word.eq_ignore_ascii_case(name))
    })?;
    let length = lines[start..].iter().position(|line| {
        line.split_whitespace()
            .next()
            .is_some_and(|word| word.eq_ignore_ascii_case(".ends"))
    })?;
    let body = &lines[start..=start + length];

    // Join continuation lines before reading cards
    let mut cards: Vec<String> = Vec::new();
    for line in body {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = cards.last_mut() {
                last.push(' ');
                last.push_str(rest);
            }
        } else if !trimmed.is_empty() && !trimmed.starts_with('*') {
            cards.push(trimmed.to_string());
        }
    }

    let pins = cards[0]
        .split_whitespace()
        .skip(2)
        .take_while(|word| !word.contains('='))
        .map(str::to_string)
        .collect();
    let devices = cards[1..cards.len() - 1]
        .iter()
        .filter_map(|card| {
            let words: Vec<&str> = card.split_whitespace().collect();
            let first = words.first()?.chars().next()?.to_ascii_uppercase();
            if !matches!(first, 'X' | 'M') || words.len() < 6 {
                return None;
            }
            Some(Device {
                name: words[0].to_string(),
                terminals: [1, 2, 3, 4].map(|index| words[index].to_string()),
                model: words[5].to_string(),
            })
        })
        .collect();
    Some(Subckt {
        name: name.to_string(),
        pins,
        devices,
        text: body.join("\n"),
    })
}

fn load_subckt(path: &Path, name: &str) -> Result<Subckt> {
    let text = fs::read_to_string(path)
        .with_context(|| format!("cannot read netlist {}", path.display()))?;
    let subckt = cut_subckt(&text, name)
        .with_context(|| format!("subckt {name} is absent from {}", path.display()))?;
    check_subckt(&subckt, path)?;
    Ok(subckt)
}

fn check_subckt(subckt: &Subckt, path: &Path) -> Result<()> {
    let name = &subckt.name;
    let place = path.display();
    for rail in ["VDD", "VSS"] {
        if !subckt.pins.iter().any(|pin| pin.eq_ignore_ascii_case(rail)) {
            bail!("subckt {name} in {place} has no {rail} pin");
        }
    }
    if subckt.pins.len() < 3 || is_rail(subckt.output()) {
        bail!("subckt {name} in {place} does not list its output pin first");
    }
    if subckt.devices.is_empty() {
        bail!("subckt {name} in {place} holds no device");
    }
    if let Some(device) = subckt
        .devices
        .iter()
        .find(|device| device.model != NMOS && device.model != PMOS)
    {
        bail!(
            "subckt {name} in {place}: device {} uses model {}, expected {NMOS} or {PMOS}",
            device.name,
            device.model
        );
    }
    Ok(())
}

// Results file

/// Read the rows of one cell, checking every row of the file.
pub fn read_rows(path: &Path, subckt: &Subckt) -> Result<Vec<Row>> {
    let place = path.display();
    let file = fs::File::open(path).with_context(|| format!("cannot open results {place}"))?;
    let mut reader = csv::ReaderBuilder::new()
        .has_headers(true)
        .comment(Some(b'#'))
        .from_reader(file);
    let header = reader
        .headers()
        .with_context(|| format!("{place} line 1: cannot read the header"))?
        .clone();
    if header.iter().ne(HEADER.iter().copied()) {
        bail!(
            "{place} line 1: header is \"{}\", expected \"{}\"",
            header.iter().collect::<Vec<_>>().join(","),
            HEADER.join(",")
        );
    }

    let inputs = subckt.inputs();
    let nets = subckt.nets();
    let mut rows = Vec::new();
    let mut seen: BTreeMap<(Vec<bool>, String, Polarity), u64> = BTreeMap::new();
    for record in reader.records() {
        let record = record.with_context(|| format!("cannot read {place}"))?;
        let line = record.position().map_or(0, |position| position.line());
        let ours = record.get(0).map(str::trim) == Some(subckt.name.as_str());
        let row = parse_row(&record, ours.then_some(inputs.as_slice()))
            .with_context(|| format!("{place} line {line}"))?;
        let Some(mut row) = row else {
            continue;
        };
        row.line = line;
        if !nets.contains(&row.node) {
            bail!(
                "{place} line {line}: node {} is not a net of {}",
                row.node,
                subckt.name
            );
        }
        let key = (row.vector.clone(), row.node.clone(), row.polarity);
        if let Some(first) = seen.insert(key, line) {
            bail!("{place} line {line}: repeats the row on line {first}");
        }
        rows.push(row);
    }
    if rows.is_empty() {
        bail!("cell {} is absent from {place}", subckt.name);
    }
    Ok(rows)
}

/// Parse a row. Rows of other cells are checked but give `None`, because their pins are unknown here.
fn parse_row(record: &csv::StringRecord, inputs: Option<&[String]>) -> Result<Option<Row>> {
    let field = |index: usize| record.get(index).unwrap_or("").trim();
    let number = |index: usize| -> Result<f64> {
        let text = field(index);
        text.parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .with_context(|| format!("{} is not a number: {text:?}", HEADER[index]))
    };
    let positive = |index: usize| -> Result<f64> {
        let value = number(index)?;
        if value <= 0.0 {
            bail!("{} must be positive, not {value}", HEADER[index]);
        }
        Ok(value)
    };

    let polarity = match field(3) {
        "n" => Polarity::N,
        "p" => Polarity::P,
        other => bail!("polarity must be n or p, not {other:?}"),
    };
    let status = match field(4) {
        "ok" => Status::Ok,
        "masked" => Status::Masked,
        "late" => Status::Late,
        other => bail!("status must be ok, masked or late, not {other:?}"),
    };

    // Critical charge and LET exist only for ok rows
    let (qcrit_fc, let_crit) = if status == Status::Ok {
        (Some(number(5)?), Some(number(7)?))
    } else {
        for index in [5, 7] {
            if !field(index).is_empty() {
                bail!("{} must be empty for a {} row", HEADER[index], field(4));
            }
        }
        (None, None)
    };
    let qlo_fc = number(6)?;
    let depth: usize = field(8)
        .parse()
        .ok()
        .filter(|depth| *depth >= 1)
        .with_context(|| format!("depth is not a stage count: {:?}", field(8)))?;
    let window_ns = positive(9)?;
    let collection_um = positive(10)?;
    let node = field(2).to_string();
    if node.is_empty() {
        bail!("node is empty");
    }

    if field(0).is_empty() {
        bail!("cell is empty");
    }
    let Some(inputs) = inputs else {
        return Ok(None);
    };
    Ok(Some(Row {
        line: 0,
        vector: parse_vector(field(1), inputs)?,
        node,
        polarity,
        status,
        qcrit_fc,
        qlo_fc,
        let_crit,
        depth,
        window_ns,
        collection_um,
    }))
}

/// Read `A_N=0 B=1` against the cell's inputs in `.subckt` order.
pub fn parse_vector(text: &str, inputs: &[String]) -> Result<Vec<bool>> {
    let wrong = || {
        anyhow::anyhow!(
            "vector {text:?} does not give the inputs {} in that order, each 0 or 1",
            inputs.join(" ")
        )
    };
    let words: Vec<&str> = text.split_whitespace().collect();
    if words.len() != inputs.len() {
        return Err(wrong());
    }
    words
        .iter()
        .zip(inputs)
        .map(|(word, input)| match word.split_once('=') {
            Some((pin, "0")) if pin == input => Ok(false),
            Some((pin, "1")) if pin == input => Ok(true),
            _ => Err(wrong()),
        })
        .collect()
}

/// Write a vector as the results file does.
pub fn format_vector(inputs: &[String], vector: &[bool]) -> String {
    inputs
        .iter()
        .zip(vector)
        .map(|(input, bit)| format!("{input}={}", u8::from(*bit)))
        .collect::<Vec<_>>()
        .join(" ")
}

// Rules

/// Replay margin around a critical charge: 3% of it, and never under 0.5 fC.
pub fn margin(charge_fc: f64) -> f64 {
    (0.03 * charge_fc).max(0.5)
}

/// Whether the chain output passed vdd/2, away from its fault-free level, inside the window.
pub fn propagated(chain_high: bool, minimum: f64, maximum: f64, vdd: f64) -> bool {
    if chain_high {
        minimum < vdd / 2.0
    } else {
        maximum > vdd / 2.0
    }
}

/// Whether the critical LET stands for the critical charge within 0.5%.
pub fn let_consistent(qcrit_fc: f64, let_crit: f64, collection_um: f64) -> bool {
    (FC_PER_UM_LET * collection_um * let_crit - qcrit_fc).abs() <= 0.005 * qcrit_fc
}

/// Pulse amplitude I0 in amperes for a collected charge in fC.
pub fn amplitude(charge_fc: f64) -> f64 {
    charge_fc * 1e-15 / (TAU_A - TAU_B)
}

/// The (net, polarity) pairs that the operating point makes strike-sensitive.
pub fn expected_entries(
    subckt: &Subckt,
    levels: &BTreeMap<String, f64>,
    vdd: f64,
) -> Result<BTreeSet<(String, Polarity)>> {
    let mut expected = BTreeSet::new();
    for device in &subckt.devices {
        for net in [&device.terminals[0], &device.terminals[2]] {
            if is_rail(net) {
                continue;
            }
            let level = *levels
                .get(net)
                .with_context(|| format!("no operating point for net {net}"))?;
            let high = level >= vdd / 2.0;
            if device.model == NMOS && high {
                expected.insert((net.clone(), Polarity::N));
            }
            if device.model == PMOS && !high {
                expected.insert((net.clone(), Polarity::P));
            }
        }
    }
    Ok(expected)
}

// Deck and batch run

/// Write the deck that measures the operating point at a vector and then runs each strike.
pub fn vector_deck(
    setup: &Setup,
    subckt: &Subckt,
    chain: Option<&Subckt>,
    vector: &[bool],
    depth: usize,
    strikes: &[Strike],
) -> Result<String> {
    let inputs = subckt.inputs();
    let header = fs::canonicalize(&setup.header)
        .with_context(|| format!("header {} is missing", setup.header.display()))?;
    let chain_out = format!("chain{depth}");

    // Cell text, with the chain stage unless the cell is that stage
    let mut subckts = subckt.text.clone();
    if let Some(chain) = chain.filter(|chain| !chain.name.eq_ignore_ascii_case(&subckt.name)) {
        subckts.push_str("\n\n");
        subckts.push_str(&chain.text);
    }

    // Inputs held at a rail
    let input_lines: Vec<String> = inputs
        .iter()
        .zip(vector)
        .enumerate()
        .map(|(index, (input, bit))| {
            let level = if *bit { "'vdd'" } else { "0" };
            format!("vin{index} {} 0 {level}", subckt.deck_net(input))
        })
        .collect();

    // Cell, chain and load
    let ports: Vec<String> = subckt.pins.iter().map(|pin| subckt.deck_net(pin)).collect();
    let mut instances = vec![format!("xdut {} {}", ports.join(" "), subckt.name)];
    let mut previous = subckt.deck_net(subckt.output());
    for stage in 1..=depth {
        instances.push(format!(
            "xchain{stage} chain{stage} {previous} vdd vss {CHAIN_CELL}"
        ));
        previous = format!("chain{stage}");
    }
    instances.push(format!("xload load {previous} vdd vss {CHAIN_CELL}"));

    // One source per struck node and polarity
    let mut sources: Vec<(String, Polarity)> = Vec::new();
    for strike in strikes {
        let key = (strike.node.clone(), strike.polarity);
        if !sources.contains(&key) {
            sources.push(key);
        }
    }
    let amplitudes = sources
        .iter()
        .enumerate()
        .map(|(index, _)| format!(".param amp{index}=0"))
        .collect::<Vec<_>>()
        .join("\n");
    let strike_lines = sources
        .iter()
        .enumerate()
        .map(|(index, (node, polarity))| {
            let net = subckt.deck_net(node);
            let (from, to) = match polarity {
                Polarity::N => (net.as_str(), "vss"),
                Polarity::P => ("vdd", net.as_str()),
            };
            format!(
                "bstrike{index} {from} {to} i = 'amp{index} * ((time > ts) ? \
                 (exp(-(time - ts)/taua) - exp(-(time - ts)/taub)) : 0)'"
            )
        })
        .collect::<Vec<_>>()
        .join("\n");

    // Operating point of every net
    let mut levels = Vec::new();
    for (index, net) in level_nets(subckt).iter().enumerate() {
        levels.push(format!(
            "meas dc level_{index} find v({}) at=0",
            subckt.deck_net(net)
        ));
    }
    levels.push(format!("meas dc level_chain find v({chain_out}) at=0"));
    levels.push("meas dc level_supply find v(vdd) at=0".to_string());

    // One transient per strike, each with its own sentinel
    let mut runs = Vec::new();
    for (number, strike) in strikes.iter().enumerate() {
        let active = sources
            .iter()
            .position(|(node, polarity)| *node == strike.node && *polarity == strike.polarity)
            .unwrap_or_default();
        let stop = STRIKE_START + strike.window_ns * 1e-9;

        // Run one step past the window, because FIND at the very last time point can fail by rounding.
        let end = stop + MAX_STEP;
        runs.push(format!(
            "* Strike {number}: {} {} {:.4} fC",
            strike.node, strike.polarity, strike.charge_fc
        ));
        for index in 0..sources.len() {
            let value = if index == active {
                amplitude(strike.charge_fc.max(0.0))
            } else {
                0.0
            };
            runs.push(format!("alterparam amp{index} = {value:.9e}"));
        }
        runs.push("reset".to_string());
        runs.push(format!("tran {MAX_STEP:e} {end:.6e} 0 {MAX_STEP:e}"));
        runs.push(format!(
            "meas tran vmin_{number} min v({chain_out}) from={STRIKE_START:.6e} to={stop:.6e}"
        ));
        runs.push(format!(
            "meas tran vmax_{number} max v({chain_out}) from={STRIKE_START:.6e} to={stop:.6e}"
        ));
        runs.push(format!(
            "meas tran sentinel_{number} find v(vdd) at={stop:.6e}"
        ));
        runs.push(String::new());
    }

    let fields = [
        ("cell", subckt.name.clone()),
        ("vector", format_vector(&inputs, vector)),
        ("header", header.display().to_string()),
        ("subckts", subckts),
        ("amplitudes", amplitudes),
        ("inputs", input_lines.join("\n")),
        ("instances", instances.join("\n")),
        ("strikes", strike_lines),
        ("levels", levels.join("\n")),
        ("runs", runs.join("\n")),
    ];
    let mut deck = TEMPLATE.to_string();
    for (name, value) in fields {
        deck = deck.replace(&format!("{{{name}}}"), &value);
    }
    Ok(deck)
}

/// Cell nets whose operating point is read, in a fixed order.
fn level_nets(subckt: &Subckt) -> Vec<String> {
    subckt
        .nets()
        .into_iter()
        .filter(|net| !is_rail(net))
        .collect()
}

/// Run one batch at a vector and read its operating point and extremes.
pub fn run_vector(
    setup: &Setup,
    subckt: &Subckt,
    chain: Option<&Subckt>,
    vector: &[bool],
    depth: usize,
    strikes: &[Strike],
    folder: &Path,
) -> Result<VectorRun> {
    let deck = vector_deck(setup, subckt, chain, vector, depth, strikes)?;
    let job = Job {
        folder: folder.to_path_buf(),
        deck,
    };
    let outcome = run::run_job(&job, &setup.pdk_root, &[])?;

    let mut levels = BTreeMap::new();
    for (index, net) in level_nets(subckt).into_iter().enumerate() {
        levels.insert(net, outcome.get(&format!("level_{index}"))?);
    }
    let chain_level = outcome.get("level_chain")?;
    let supply = outcome.get("level_supply")?;
    let log = folder.join("run.log");
    if (supply - setup.vdd).abs() > 1e-6 * setup.vdd {
        bail!(
            "{}: the header sets the supply to {supply} V, not {} V",
            log.display(),
            setup.vdd
        );
    }
    if (0.25 * supply..=0.75 * supply).contains(&chain_level) {
        bail!(
            "{}: the chain output rests at {chain_level} V, not at a logic level",
            log.display()
        );
    }

    let mut extremes = Vec::new();
    for number in 0..strikes.len() {
        outcome
            .get(&format!("sentinel_{number}"))
            .with_context(|| format!("strike {number} did not finish"))?;
        extremes.push((
            outcome.get(&format!("vmin_{number}"))?,
            outcome.get(&format!("vmax_{number}"))?,
        ));
    }
    Ok(VectorRun {
        levels,
        chain_level,
        supply,
        extremes,
    })
}

// Replay

/// One run of a row and whether it must propagate.
#[derive(Debug, Clone)]
struct Trial {
    row: usize,
    charge_fc: f64,
    must_propagate: bool,
}

#[derive(Debug, Clone)]
struct Batch {
    vector: Vec<bool>,
    depth: usize,
    trials: Vec<Trial>,
}

/// Replay every published row of the cell and collect the misses.
pub fn replay(setup: &Setup) -> Result<Summary> {
    let started = Instant::now();
    let subckt = load_subckt(&setup.netlist, &setup.cell)?;
    let chain = if subckt.name.eq_ignore_ascii_case(CHAIN_CELL) {
        None
    } else {
        Some(load_subckt(&setup.chain_netlist, CHAIN_CELL)?)
    };
    let rows = read_rows(&setup.results, &subckt)?;
    let inputs = subckt.inputs();

    // Plan one batch per vector and chain depth
    let batches = plan_batches(&rows, inputs.len());
    let trials: usize = batches.iter().map(|batch| batch.trials.len()).sum();
    eprintln!(
        "replay: {} at {}, {} rows, {} batches, {trials} runs",
        setup.cell,
        setup.corner,
        rows.len(),
        batches.len()
    );

    // Run the batches in parallel
    let outcomes: Vec<VectorRun> = batches
        .par_iter()
        .map(|batch| {
            let bits: String = batch
                .vector
                .iter()
                .map(|bit| if *bit { '1' } else { '0' })
                .collect();
            let folder = setup
                .out_dir
                .join(format!("replay_{}_{bits}_d{}", setup.cell, batch.depth));
            let strikes: Vec<Strike> = batch
                .trials
                .iter()
                .map(|trial| Strike {
                    node: rows[trial.row].node.clone(),
                    polarity: rows[trial.row].polarity,
                    charge_fc: trial.charge_fc,
                    window_ns: rows[trial.row].window_ns,
                })
                .collect();
            let clock = Instant::now();
            let result = run_vector(
                setup,
                &subckt,
                chain.as_ref(),
                &batch.vector,
                batch.depth,
                &strikes,
                &folder,
            );
            eprintln!(
                "replay: {} done, {} runs in {:.1} s",
                format_vector(&inputs, &batch.vector),
                strikes.len(),
                clock.elapsed().as_secs_f64()
            );
            result
        })
        .collect::<Result<_>>()?;

    let mut summary = judge(setup.vdd, &subckt, &rows, &batches, &outcomes)?;

    // Count the published rows that no strike ran
    let rerun: BTreeSet<u64> = batches
        .iter()
        .zip(&outcomes)
        .flat_map(|(batch, outcome)| batch.trials.iter().zip(&outcome.extremes).map(|(trial, _)| rows[trial.row].line))
        .collect();
    summary.unreplayed = verdict::unreplayed(&setup.results, &setup.cell, &rerun)?;
    eprintln!(
        "replay: {} at {}, {} misses, {:.1} s",
        setup.cell,
        setup.corner,
        summary.misses.len(),
        started.elapsed().as_secs_f64()
    );
    Ok(summary)
}

fn plan_batches(rows: &[Row], input_count: usize) -> Vec<Batch> {
    let default_depth = rows[0].depth;
    let mut batches = Vec::new();
    for code in 0..1usize << input_count {
        // First input is the most significant bit
        let vector: Vec<bool> = (0..input_count)
            .map(|index| code >> (input_count - 1 - index) & 1 == 1)
            .collect();
        let here: Vec<usize> = (0..rows.len())
            .filter(|index| rows[*index].vector == vector)
            .collect();
        let depths: BTreeSet<usize> = here.iter().map(|index| rows[*index].depth).collect();
        if depths.is_empty() {
            batches.push(Batch {
                vector,
                depth: default_depth,
                trials: Vec::new(),
            });
            continue;
        }
        for depth in depths {
            let mut trials = Vec::new();
            for &index in here.iter().filter(|index| rows[**index].depth == depth) {
                let row = &rows[index];
                match row.qcrit_fc {
                    Some(charge) => {
                        let step = margin(charge);
                        // A charge under its margin is checked at zero, which must not propagate.
                        trials.push(Trial {
                            row: index,
                            charge_fc: (charge - step).max(0.0),
                            must_propagate: false,
                        });
                        trials.push(Trial {
                            row: index,
                            charge_fc: charge + step,
                            must_propagate: true,
                        });
                    }
                    None => trials.push(Trial {
                        row: index,
                        charge_fc: row.qlo_fc,
                        must_propagate: false,
                    }),
                }
            }
            batches.push(Batch {
                vector: vector.clone(),
                depth,
                trials,
            });
        }
    }
    batches
}

fn judge(
    vdd: f64,
    subckt: &Subckt,
    rows: &[Row],
    batches: &[Batch],
    outcomes: &[VectorRun],
) -> Result<Summary> {
    let inputs = subckt.inputs();
    let output = subckt.output();
    let mut summary = Summary::default();
    let mut judged_vectors: BTreeSet<Vec<bool>> = BTreeSet::new();

    for (batch, outcome) in batches.iter().zip(outcomes) {
        let vector_text = format_vector(&inputs, &batch.vector);

        // Compare published nodes with the operating point once per vector
        if judged_vectors.insert(batch.vector.clone()) {
            let published: BTreeSet<(String, Polarity)> = rows
                .iter()
                .filter(|row| row.vector == batch.vector)
                .map(|row| (row.node.clone(), row.polarity))
                .collect();
            let expected = expected_entries(subckt, &outcome.levels, vdd)?;
            for (node, polarity) in published.difference(&expected) {
                let level = outcome.levels.get(node).copied().unwrap_or(f64::NAN);
                summary.misses.push(format!(
                    "{vector_text}: {node} {polarity} is published but not sensitive ({node} at {level:.4} V)"
                ));
            }
            for (node, polarity) in expected.difference(&published) {
                let level = outcome.levels[node];
                summary.misses.push(format!(
                    "{vector_text}: {node} {polarity} is sensitive but not published ({node} at {level:.4} V)"
                ));
            }
            let output_ok = rows.iter().any(|row| {
                row.vector == batch.vector && row.node == output && row.status == Status::Ok
            });
            if !output_ok {
                summary.misses.push(format!(
                    "{vector_text}: output {output} has no critical charge"
                ));
            }
        }

        // Judge each strike
        let high = outcome.chain_high();
        for (trial, (minimum, maximum)) in batch.trials.iter().zip(&outcome.extremes) {
            let row = &rows[trial.row];
            let passed = propagated(high, *minimum, *maximum, outcome.supply);
            let extreme = if high { minimum } else { maximum };
            eprintln!(
                "replay: line {}: {vector_text} {} {} at {:.4} fC, chain output reached {:.4} V, {}",
                row.line,
                row.node,
                row.polarity,
                trial.charge_fc,
                extreme,
                if passed { "propagated" } else { "held" }
            );
            if passed != trial.must_propagate {
                let expected = if trial.must_propagate {
                    "must propagate, but the chain output went no further than"
                } else {
                    "must not propagate, but the chain output reached"
                };
                summary.misses.push(format!(
                    "line {}: {vector_text} {} {}, {}: at {:.4} fC it {expected} {:.4} V",
                    row.line,
                    row.node,
                    row.polarity,
                    published(row),
                    trial.charge_fc,
                    extreme
                ));
            }
        }
    }

    // A charge that parses but is not physical is a wrong result, so it is a miss
    for row in rows {
        let charges = [("qcrit_fc", row.qcrit_fc), ("let_crit", row.let_crit)];
        for (name, value) in charges {
            if let Some(value) = value
                && value <= 0.0
            {
                summary.misses.push(format!("line {}: {name} {value} is not positive", row.line));
            }
        }
        if row.status == Status::Ok && row.qlo_fc < 0.0 {
            summary.misses.push(format!("line {}: qlo_fc {} is negative", row.line, row.qlo_fc));
        }
        if row.status != Status::Ok && row.qlo_fc <= 0.0 {
            summary.misses.push(format!(
                "line {}: the top charge tried, {} fC, is not positive",
                row.line, row.qlo_fc
            ));
        }
    }

    // Check that each LET stands for its charge
    for row in rows {
        if let (Some(charge), Some(value)) = (row.qcrit_fc, row.let_crit)
            && !let_consistent(charge, value, row.collection_um)
        {
            summary.misses.push(format!(
                "line {}: let_crit {value} over {} um gives {:.4} fC, not qcrit_fc {charge}",
                row.line,
                row.collection_um,
                FC_PER_UM_LET * row.collection_um * value
            ));
        }
    }

    summary.replayed = rows.len();
    Ok(summary)
}

/// The published charge of a row, or the charge up to which it was searched.
fn published(row: &Row) -> String {
    match (row.qcrit_fc, row.status) {
        (Some(charge), _) => format!("published {charge} fC"),
        (None, Status::Late) => format!("published late up to {} fC", row.qlo_fc),
        (None, _) => format!("published masked up to {} fC", row.qlo_fc),
    }
}

/// Print the misses and rows not rerun on stderr and the figures on stdout.
pub fn print_figures(summary: &Summary) {
    for miss in &summary.misses {
        eprintln!("miss: {miss}");
    }
    for row in &summary.unreplayed {
        eprintln!("not rerun: {row}");
    }
    println!("misses = {}", summary.misses.len());
    println!("replayed = {}", summary.replayed);
    println!("unreplayed = {}", summary.unreplayed.len());
}
