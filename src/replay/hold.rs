//! Independent rerun of holding times

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::fs;
use std::path::Path;
use std::time::Instant;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use super::verdict::{self, Figures};
use super::{CHAIN_CELL, NMOS, PMOS, Setup, Subckt, check_subckt, cut_subckt, format_vector, is_rail, load_subckt, parse_vector, stuck_on};
use crate::run::{self, Job, Outcome};

/// Columns of `reports/hold_sample_CORNER.csv`, in order.
pub const HEADER: [&str; 16] = [
    "cell",
    "device",
    "v1",
    "v2",
    "start",
    "held_nets",
    "net",
    "direction",
    "held_v",
    "fault_free_v",
    "threshold_v",
    "half_s",
    "threshold_s",
    "end_v",
    "half_status",
    "threshold_status",
];

/// Input edge: start, full ramp of an 18.6 ps 20-80% slew, and its 50% crossing, in seconds.
pub const EDGE_START: f64 = 100e-12;
pub const EDGE_RAMP: f64 = 31e-12;
pub const EDGE_MIDDLE: f64 = EDGE_START + EDGE_RAMP / 2.0;

/// Hold horizon in seconds.
pub const HORIZON: f64 = 10e-3;

/// Maximum step of the hold phase, a 12000th of the horizon (0.833 µs). It differs from the
/// product's step on purpose.
pub const MAX_STEP: f64 = HORIZON / 12000.0;

/// Breakpoints of the rerun's own: every half picosecond across the input ramp, then a
/// geometric grid that grows by 4% a point until 100 µs after the edge. Coupling during the
/// ramp sets the level that a floating net starts its hold phase from, and a coarse step
/// there moves every later time.
pub const RAMP_GRID: f64 = 0.5e-12;
pub const GRID_GROWTH: f64 = 1.04;
pub const GRID_UNTIL: f64 = 100e-6;

/// Bounds: times within 5% or 2 ps, levels within 5% of the supply, thresholds within 1%.
pub const TIME_SHARE: f64 = 0.05;
pub const TIME_FLOOR: f64 = 2e-12;
pub const LEVEL_SHARE: f64 = 0.05;
pub const THRESHOLD_SHARE: f64 = 0.01;

/// A net settles when it moves by less than this share of the supply over the last tenth of the horizon.
pub const SETTLE_SHARE: f64 = 0.01;

/// Threshold testbench: W and L in µm, |Vds| in V, and the criterion 100 nA × W/L in A.
pub const VTH_WIDTH_UM: f64 = 1.0;
pub const VTH_LENGTH_UM: f64 = 0.13;
pub const VTH_VDS: f64 = 0.05;
pub const VTH_CRITERION: f64 = 100e-9 * VTH_WIDTH_UM / VTH_LENGTH_UM;

/// Node that takes the cut source. It appears nowhere else in the kit's cells.
pub const PRIVATE_NODE: &str = "hold_open_source";

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Start {
    Op,
    High,
    Low,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    /// Held high, fault-free low.
    Discharge,
    /// Held low, fault-free high.
    Charge,
}

impl fmt::Display for Direction {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Direction::Discharge => "discharge",
            Direction::Charge => "charge",
        })
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Status {
    Crossed,
    SettlesShort,
    BeyondHorizon,
}

impl fmt::Display for Status {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Status::Crossed => "crossed",
            Status::SettlesShort => "settles_short",
            Status::BeyondHorizon => "beyond_horizon",
        })
    }
}

/// One published row of the sample.
#[derive(Debug, Clone, PartialEq)]
pub struct HoldRow {
    pub line: u64,
    pub cell: String,
    pub device: String,
    pub v1: Vec<bool>,
    pub v2: Vec<bool>,
    pub start: Start,
    /// Nets that start at VDD or 0 for a `high` or `low` row
    pub held_nets: Vec<String>,
    pub net: String,
    pub direction: Direction,
    pub held_v: f64,
    pub fault_free_v: f64,
    pub threshold_v: f64,
    pub half_s: Option<f64>,
    pub threshold_s: Option<f64>,
    pub end_v: f64,
    pub half_status: Status,
    pub threshold_status: Status,
}

/// Every row of the file, with the subcircuit of each cell named in it.
#[derive(Debug, Clone)]
pub struct Sample {
    pub rows: Vec<HoldRow>,
    pub cells: BTreeMap<String, Subckt>,
}

/// |Vtn| and |Vtp| in volts, from the rerun's own sweep.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub vtn: f64,
    pub vtp: f64,
}

impl Thresholds {
    /// VDD − |Vtp| for a discharge, |Vtn| for a charge.
    pub fn level(&self, direction: Direction, vdd: f64) -> f64 {
        match direction {
            Direction::Discharge => vdd - self.vtp,
            Direction::Charge => self.vtn,
        }
    }
}

/// What a rerun deck measured, with crossing times as ngspice gives them (from time zero).
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Measured {
    pub held_v: f64,
    pub late_min_v: f64,
    pub late_max_v: f64,
    pub end_v: f64,
    pub fault_free_v: f64,
    /// Last crossings of VDD/2, VDD − |Vtp| and |Vtn| before the horizon, in either sense
    pub half_last: Option<f64>,
    pub discharge_last: Option<f64>,
    pub charge_last: Option<f64>,
}

/// A rerun read in its own direction, with times from the input's 50% crossing.
#[derive(Debug, Clone, PartialEq)]
pub struct Rerun {
    pub direction: Direction,
    pub held_v: f64,
    pub end_v: f64,
    pub fault_free_v: f64,
    /// Movement over the last tenth of the horizon.
    pub late_swing_v: f64,
    pub threshold_v: f64,
    pub half_s: Option<f64>,
    pub threshold_s: Option<f64>,
}

/// What the rerun found for one cell, with the sample rule of the whole file.
#[derive(Debug, Clone, Default)]
pub struct Summary {
    pub replayed: usize,
    pub misses: Vec<String>,
    /// Largest time difference in percent of the rerun's time, over every published finite time.
    pub worst_time_error_pct: Option<f64>,
    /// Kinds of row that the whole sample lacks.
    pub sample_gaps: Vec<&'static str>,
    /// Published rows of the cell that were not rerun, one text each
    pub unreplayed: Vec<String>,
}

impl Summary {
    /// The figures that decide the exit status.
    pub fn figures(&self, setup: &Setup) -> Figures {
        Figures {
            check: "hold rerun",
            cell: setup.cell.clone(),
            corner: setup.corner.clone(),
            replayed: self.replayed,
            unreplayed: self.unreplayed.clone(),
            misses: self.misses.clone(),
            sample_gaps: self.sample_gaps.clone(),
            ..Figures::default()
        }
    }
}

// Sample file

/// Read every row of the sample, each against its cell's subcircuit from the first of
/// `netlists` that holds it.
pub fn read_sample(path: &Path, netlists: &[&Path]) -> Result<Sample> {
    let place = path.display();
    let text = fs::read_to_string(path).with_context(|| format!("cannot read sample {place}"))?;
    // Take a written sample or a test input, each named on its first line
    if !text.lines().next().is_some_and(|line| line.starts_with("# Generated by") || line.starts_with("# Test input:")) {
        bail!("{place} line 1: the \"# Generated by\" line is missing");
    }
    let mut texts = Vec::new();
    for netlist in netlists {
        texts.push((*netlist, fs::read_to_string(netlist).with_context(|| format!("cannot read netlist {}", netlist.display()))?));
    }

    // Check the header, the first line that is not a comment
    let header_line = text.lines().position(|line| !line.starts_with('#')).map_or(text.lines().count() + 1, |index| index + 1);
    let mut reader = csv::ReaderBuilder::new().comment(Some(b'#')).flexible(true).from_reader(text.as_bytes());
    let header = reader.headers().with_context(|| format!("{place} line {header_line}: cannot read the header"))?.clone();
    if header.iter().ne(HEADER.iter().copied()) {
        bail!("{place} line {header_line}: header is \"{}\", expected \"{}\"", header.iter().collect::<Vec<_>>().join(","), HEADER.join(","));
    }

    let mut cells: BTreeMap<String, Subckt> = BTreeMap::new();
    let mut rows = Vec::new();
    let mut seen: BTreeMap<(String, String, Vec<bool>, Vec<bool>, Start, String), u64> = BTreeMap::new();
    for record in reader.records() {
        let record = record.with_context(|| format!("cannot read {place}"))?;
        let line = record.position().map_or(0, |position| position.line());
        let at = || format!("{place} line {line}");

        // Cut each cell once, the first time a row names it
        let name = record.get(0).unwrap_or("").trim();
        if !name.is_empty() && !cells.contains_key(name) {
            let Some((netlist, subckt)) = texts.iter().find_map(|(netlist, text)| cut_subckt(text, name).map(|subckt| (netlist, subckt))) else {
                let names: Vec<String> = netlists.iter().map(|netlist| netlist.display().to_string()).collect();
                bail!("{}: subckt {name} is absent from {}", at(), names.join(" and "));
            };
            check_subckt(&subckt, netlist).with_context(at)?;
            cells.insert(name.to_string(), subckt);
        }
        let subckt = cells.get(name);
        let mut row = parse_row(&record, subckt).with_context(at)?;
        row.line = line;

        let key = (row.cell.clone(), row.device.clone(), row.v1.clone(), row.v2.clone(), row.start, row.net.clone());
        if let Some(first) = seen.insert(key, line) {
            bail!("{}: repeats the row on line {first}", at());
        }
        rows.push(row);
    }
    Ok(Sample { rows, cells })
}

fn parse_row(record: &csv::StringRecord, subckt: Option<&Subckt>) -> Result<HoldRow> {
    if record.len() != HEADER.len() {
        bail!("{} fields, expected {}", record.len(), HEADER.len());
    }
    let field = |index: usize| record.get(index).unwrap_or("").trim();
    let number = |index: usize| -> Result<f64> {
        field(index).parse::<f64>().ok().filter(|value| value.is_finite()).with_context(|| format!("{} is not a number: {:?}", HEADER[index], field(index)))
    };
    let time = |index: usize| -> Result<Option<f64>> { if field(index).is_empty() { Ok(None) } else { number(index).map(Some) } };
    let status = |index: usize| -> Result<Status> {
        match field(index) {
            "crossed" => Ok(Status::Crossed),
            "settles_short" => Ok(Status::SettlesShort),
            "beyond_horizon" => Ok(Status::BeyondHorizon),
            other => bail!("{} must be crossed, settles_short or beyond_horizon, not {other:?}", HEADER[index]),
        }
    };

    let Some(subckt) = subckt else {
        bail!("cell is empty");
    };
    let device = field(1).to_string();
    if stuck_on::device_line(subckt, &device).is_none() {
        bail!("{device:?} is not a device of {}", subckt.name);
    }
    let inputs = subckt.inputs();
    let v1 = parse_vector(field(2), &inputs).context("v1")?;
    let v2 = parse_vector(field(3), &inputs).context("v2")?;
    if v1 == v2 {
        bail!("v1 and v2 are the same vector");
    }
    let start = match field(4) {
        "op" => Start::Op,
        "high" => Start::High,
        "low" => Start::Low,
        other => bail!("start must be op, high or low, not {other:?}"),
    };
    let held_nets: Vec<String> = field(5).split_whitespace().map(str::to_string).collect();
    if (start == Start::Op) != held_nets.is_empty() {
        bail!("held_nets must be empty exactly for a row that starts from the operating point");
    }
    let net = field(6).to_string();
    for name in held_nets.iter().chain([&net]) {
        if !subckt.nets().contains(name) || is_rail(name) || inputs.contains(name) {
            bail!("net {name:?} is not an output or internal net of {}", subckt.name);
        }
    }
    let direction = match field(7) {
        "discharge" => Direction::Discharge,
        "charge" => Direction::Charge,
        other => bail!("direction must be discharge or charge, not {other:?}"),
    };

    // A time is given exactly when its level is crossed
    let half_s = time(11)?;
    let threshold_s = time(12)?;
    let half_status = status(14)?;
    let threshold_status = status(15)?;
    for (index, value, reach) in [(11, half_s, half_status), (12, threshold_s, threshold_status)] {
        if value.is_some() != (reach == Status::Crossed) {
            bail!("{} is {} for a {reach} row", HEADER[index], if value.is_some() { "given" } else { "empty" });
        }
    }

    Ok(HoldRow {
        line: 0,
        cell: subckt.name.clone(),
        device,
        v1,
        v2,
        start,
        held_nets,
        net,
        direction,
        held_v: number(8)?,
        fault_free_v: number(9)?,
        threshold_v: number(10)?,
        half_s,
        threshold_s,
        end_v: number(13)?,
        half_status,
        threshold_status,
    })
}

/// Kinds of row that the sample lacks: a finite discharge time, a finite charge time, an internal net.
pub fn sample_gaps(sample: &Sample) -> Vec<&'static str> {
    let finite = |direction: Direction| sample.rows.iter().any(|row| row.direction == direction && (row.half_s.is_some() || row.threshold_s.is_some()));
    let internal = sample.rows.iter().any(|row| sample.cells.get(&row.cell).is_some_and(|subckt| !subckt.pins.contains(&row.net)));
    let mut gaps = Vec::new();
    if !finite(Direction::Discharge) {
        gaps.push("a finite discharge time");
    }
    if !finite(Direction::Charge) {
        gaps.push("a finite charge time");
    }
    if !internal {
        gaps.push("an internal net");
    }
    gaps
}

// Decks

/// The subcircuit text, renamed, with the source of one device moved onto a private node.
pub fn cut_source(subckt: &Subckt, device: &str, name: &str) -> Result<String> {
    let index = stuck_on::device_line(subckt, device).with_context(|| format!("{device} is not a device of {}", subckt.name))?;
    if subckt.text.to_ascii_lowercase().contains(PRIVATE_NODE) {
        bail!("{} already uses the name {PRIVATE_NODE}", subckt.name);
    }
    let lines: Vec<&str> = subckt.text.lines().collect();
    let words: Vec<&str> = lines[index].split_whitespace().collect();
    if words.len() < 6 {
        bail!("the line of {device} does not hold its four terminals and model");
    }

    // Replace the source, the third terminal, and rename the subcircuit
    let mut edited: Vec<String> = lines.iter().map(|line| line.to_string()).collect();
    let mut moved = words.clone();
    moved[3] = PRIVATE_NODE;
    edited[index] = moved.join(" ");
    let mut title: Vec<&str> = lines[0].split_whitespace().collect();
    title[1] = name;
    edited[0] = title.join(" ");
    Ok(edited.join("\n"))
}

/// The DC sweep of one sg13_lv_nmos and one sg13_lv_pmos that finds |Vtn| and |Vtp|.
pub fn threshold_deck(setup: &Setup) -> Result<String> {
    let header = fs::canonicalize(&setup.header).with_context(|| format!("header {} is missing", setup.header.display()))?;
    Ok(format!(
        "* SHARQ independent holding-time run: thresholds by constant current\n\
         .include \"{header}\"\n\n\
         * Gate sweep, the PMOS gate mirrored below ground\n\
         vgate gate_n 0 0\n\
         egate gate_p 0 gate_n 0 -1\n\
         vdrain_n drain_n 0 {vds:e}\n\
         vdrain_p drain_p 0 {minus_vds:e}\n\
         xnmos drain_n gate_n 0 0 {NMOS} w={VTH_WIDTH_UM}u l={VTH_LENGTH_UM}u ng=1\n\
         xpmos drain_p gate_p 0 0 {PMOS} w={VTH_WIDTH_UM}u l={VTH_LENGTH_UM}u ng=1\n\n\
         .control\n\
         set num_threads=1\n\
         dc vgate 0 1.2 0.5m\n\
         let current_n = -i(vdrain_n)\n\
         let current_p = i(vdrain_p)\n\
         meas dc start_n find current_n at=0\n\
         meas dc start_p find current_p at=0\n\
         meas dc vth_n when current_n={criterion:.6e} cross=1\n\
         meas dc vth_p when current_p={criterion:.6e} cross=1\n\
         .endc\n\
         .end\n",
        header = header.display(),
        vds = VTH_VDS,
        minus_vds = -VTH_VDS,
        criterion = VTH_CRITERION,
    ))
}

/// Run the threshold sweep in its own folder.
pub fn measure_thresholds(setup: &Setup) -> Result<Thresholds> {
    let folder = setup.out_dir.join("hold_thresholds");
    let job = Job { folder: folder.clone(), deck: threshold_deck(setup)? };
    let outcome = run::run_job(&job, &setup.pdk_root, &[])?;
    let log = folder.join("run.log");
    for device in ["n", "p"] {
        let start = outcome.get(&format!("start_{device}"))?;
        if start >= VTH_CRITERION {
            bail!("{}: the {device}-channel device draws {start:e} A at zero gate voltage, above the criterion", log.display());
        }
    }
    let thresholds = Thresholds { vtn: outcome.get("vth_n")?, vtp: outcome.get("vth_p")? };
    for value in [thresholds.vtn, thresholds.vtp] {
        if !(0.05..1.15).contains(&value) {
            bail!("{}: threshold {value} V lies outside the sweep", log.display());
        }
    }
    Ok(thresholds)
}

/// The net as the rerun deck names it, in the faulty (`faulty`) or fault-free (`clean`) copy.
fn deck_net(subckt: &Subckt, net: &str, copy: &str) -> String {
    if net.eq_ignore_ascii_case("VDD") {
        "vdd".into()
    } else if net.eq_ignore_ascii_case("VSS") {
        "0".into()
    } else if net == subckt.output() {
        format!("out_{copy}")
    } else if subckt.pins.iter().any(|pin| pin == net) {
        format!("in_{}", net.to_ascii_lowercase())
    } else {
        format!("x{copy}.{}", net.to_ascii_lowercase())
    }
}

/// The deck that reruns one row: the faulty cell and a fault-free copy, each with its own load.
pub fn deck(setup: &Setup, subckt: &Subckt, load: &Subckt, row: &HoldRow, thresholds: Thresholds, step: f64) -> Result<String> {
    let header = fs::canonicalize(&setup.header).with_context(|| format!("header {} is missing", setup.header.display()))?;
    let faulty_name = format!("{}_open_{}", subckt.name, row.device.to_ascii_lowercase());
    let faulty = cut_source(subckt, &row.device, &faulty_name)?;
    let inputs = subckt.inputs();
    let vdd = setup.vdd;

    // Load text, unless the cell is the load itself
    let load_text = if load.name.eq_ignore_ascii_case(&subckt.name) { String::new() } else { load.text.clone() };

    // Inputs hold v1, then ramp to v2 with a breakpoint at the 50% crossing
    let sources: Vec<String> = inputs
        .iter()
        .zip(row.v1.iter().zip(&row.v2))
        .enumerate()
        .map(|(index, (input, (first, second)))| {
            let node = deck_net(subckt, input, "faulty");
            let level = |bit: bool| if bit { "'vdd'" } else { "0" };
            if first == second {
                format!("vin{index} {node} 0 {}", level(*first))
            } else {
                format!(
                    "vin{index} {node} 0 pwl(0 {from} {EDGE_START:.4e} {from} {EDGE_MIDDLE:.4e} 'vdd/2' {end:.4e} {to})",
                    from = level(*first),
                    to = level(*second),
                    end = EDGE_START + EDGE_RAMP,
                )
            }
        })
        .collect();

    // Cell copies and their loads
    let ports = |copy: &str| subckt.pins.iter().map(|pin| deck_net(subckt, pin, copy)).collect::<Vec<_>>().join(" ");
    let instances = [
        format!("xfaulty {} {faulty_name}", ports("faulty")),
        format!("xclean {} {}", ports("clean"), subckt.name),
        format!("xload_faulty load_faulty out_faulty vdd 0 {CHAIN_CELL}"),
        format!("xload_clean load_clean out_clean vdd 0 {CHAIN_CELL}"),
    ];

    // Held levels given at the start, for the nets that already float at v1
    let node = deck_net(subckt, &row.net, "faulty");
    let clean_node = deck_net(subckt, &row.net, "clean");
    let start_level = match row.start {
        Start::Op => None,
        Start::High => Some(format!("{vdd:.6}")),
        Start::Low => Some("0".to_string()),
    };
    let initial = match start_level {
        None => String::new(),
        Some(level) => {
            let nodes: Vec<String> = row.held_nets.iter().map(|name| format!("v({})={level}", deck_net(subckt, name, "faulty"))).collect();
            format!(".ic {}\n", nodes.join(" "))
        }
    };

    // Breakpoints of a source that drives nothing
    let points: Vec<String> = grid().iter().map(|time| format!("{time:.6e} 0")).collect();
    let grid_source = format!("vgrid hold_grid 0 pwl(0 0 {})\nrgrid hold_grid 0 1meg", points.join(" "));

    let half = vdd / 2.0;
    let discharge = thresholds.level(Direction::Discharge, vdd);
    let charge = thresholds.level(Direction::Charge, vdd);
    let late = 0.9 * HORIZON;

    // Run one step past the horizon, because FIND at the very last time point can fail by rounding.
    let stop = HORIZON + step;
    Ok(format!(
        "* SHARQ independent holding-time run: {cell} with the source of {device} cut, {v1} to {v2}, {net}\n\
         .include \"{header}\"\n\n\
         * Cell cut from the netlist, a copy with the source of {device} on its own node, and the load\n\
         {clean}\n\n{faulty}\n\n{load_text}\n\n\
         * Supply and inputs\n\
         vsupply vdd 0 'vdd'\n\
         {sources}\n\
         {grid_source}\n\n\
         {instances}\n\
         {initial}\n\
         .control\n\
         set num_threads=1\n\
         * Gear, because trapezoidal integration rings on the slow leakage ramp at a microsecond step,\n\
         * and tight tolerances, because a net left millivolts short of a level crosses it at a time\n\
         * that those millivolts set.\n\
         option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14\n\
         tran 1p {stop:.6e} 0 {step:.6e}\n\
         meas tran supply_level find v(vdd) at={EDGE_MIDDLE:e}\n\
         meas tran held_level find v({node}) at={EDGE_MIDDLE:e}\n\
         meas tran late_min min v({node}) from={late:e} to={HORIZON:e}\n\
         meas tran late_max max v({node}) from={late:e} to={HORIZON:e}\n\
         meas tran end_level find v({node}) at={HORIZON:e}\n\
         meas tran free_level find v({clean_node}) at={HORIZON:e}\n\
         meas tran t_half when v({node})={half:.6e} cross=last to={HORIZON:e}\n\
         meas tran t_discharge when v({node})={discharge:.6e} cross=last to={HORIZON:e}\n\
         meas tran t_charge when v({node})={charge:.6e} cross=last to={HORIZON:e}\n\
         .endc\n\
         .end\n",
        cell = subckt.name,
        device = row.device,
        v1 = format_vector(&inputs, &row.v1),
        v2 = format_vector(&inputs, &row.v2),
        net = row.net,
        header = header.display(),
        clean = subckt.text,
        sources = sources.join("\n"),
        instances = instances.join("\n"),
    ))
}

/// Crossing measures that fail when the level is never crossed.
const CROSSINGS: [&str; 3] = ["t_half", "t_discharge", "t_charge"];

/// The rerun's breakpoints, in seconds.
pub fn grid() -> Vec<f64> {
    let steps = (EDGE_RAMP / RAMP_GRID).round() as usize;
    let mut times: Vec<f64> = (1..steps).map(|step| EDGE_START + step as f64 * EDGE_RAMP / steps as f64).collect();
    let mut time = EDGE_START + EDGE_RAMP + RAMP_GRID;
    while time < EDGE_MIDDLE + GRID_UNTIL {
        times.push(time);
        time = EDGE_MIDDLE + (time - EDGE_MIDDLE) * GRID_GROWTH;
    }
    times
}

/// Read the measures of a rerun deck.
pub fn read_measured(outcome: &Outcome, vdd: f64) -> Result<Measured> {
    let supply = outcome.get("supply_level")?;
    if (supply - vdd).abs() > 1e-6 * vdd {
        bail!("{}: the supply is {supply} V, not {vdd} V", outcome.folder.join("run.log").display());
    }
    let crossing = |name: &str| outcome.measures.get(name).copied();
    Ok(Measured {
        held_v: outcome.get("held_level")?,
        late_min_v: outcome.get("late_min")?,
        late_max_v: outcome.get("late_max")?,
        end_v: outcome.get("end_level")?,
        fault_free_v: outcome.get("free_level")?,
        half_last: crossing("t_half"),
        discharge_last: crossing("t_discharge"),
        charge_last: crossing("t_charge"),
    })
}

/// Build, run and read one row's deck.
pub fn rerun_row(setup: &Setup, subckt: &Subckt, load: &Subckt, row: &HoldRow, thresholds: Thresholds, step: f64, folder: &Path) -> Result<Measured> {
    let job = Job { folder: folder.to_path_buf(), deck: deck(setup, subckt, load, row, thresholds, step)? };
    let outcome = run::run_job(&job, &setup.pdk_root, &CROSSINGS)?;
    read_measured(&outcome, setup.vdd)
}

impl Rerun {
    /// Read a rerun in the direction of its own held level.
    ///
    /// A level counts as reached when the net lies past it at the horizon, at the last crossing
    /// before the horizon, or at once when the net was past it already at the input's 50%
    /// crossing. A net that returns across the level before the horizon has not reached it.
    /// A net that ends past a level it did not pass at the edge, with no crossing after the
    /// edge, is refused.
    pub fn new(measured: &Measured, thresholds: Thresholds, vdd: f64) -> Result<Rerun> {
        let direction = if measured.held_v >= vdd / 2.0 { Direction::Discharge } else { Direction::Charge };
        let threshold_v = thresholds.level(direction, vdd);
        let last_threshold = match direction {
            Direction::Discharge => measured.discharge_last,
            Direction::Charge => measured.charge_last,
        };
        let past = |value: f64, level: f64| match direction {
            Direction::Discharge => value <= level,
            Direction::Charge => value >= level,
        };
        let reached = |last: Option<f64>, level: f64| -> Result<Option<f64>> {
            if !past(measured.end_v, level) {
                return Ok(None);
            }
            match last {
                Some(time) if time > EDGE_MIDDLE => Ok(Some(time - EDGE_MIDDLE)),
                _ if past(measured.held_v, level) => Ok(Some(0.0)),
                _ => bail!(
                    "the net moves from {:.6} V to {:.6} V across {level:.6} V with no crossing measured after the edge",
                    measured.held_v,
                    measured.end_v
                ),
            }
        };
        Ok(Rerun {
            direction,
            held_v: measured.held_v,
            end_v: measured.end_v,
            fault_free_v: measured.fault_free_v,
            late_swing_v: measured.late_max_v - measured.late_min_v,
            threshold_v,
            half_s: reached(measured.half_last, vdd / 2.0)?,
            threshold_s: reached(last_threshold, threshold_v)?,
        })
    }

    /// Crossed, or else settled or still moving at the horizon.
    pub fn status(&self, time: Option<f64>, vdd: f64) -> Status {
        if time.is_some() {
            Status::Crossed
        } else if self.late_swing_v < SETTLE_SHARE * vdd {
            Status::SettlesShort
        } else {
            Status::BeyondHorizon
        }
    }
}

// Rules

/// Whether a published time lies within 5% or 2 ps of the rerun, whichever is larger.
pub fn time_agrees(published: f64, rerun: f64) -> bool {
    (published - rerun).abs() <= (TIME_SHARE * rerun.abs()).max(TIME_FLOOR)
}

/// Time difference in percent of the rerun's time, taken as 2 ps at least.
pub fn time_error_pct(published: f64, rerun: f64) -> f64 {
    (published - rerun).abs() / rerun.abs().max(TIME_FLOOR) * 100.0
}

/// Whether a published level lies within 5% of the supply of the rerun.
pub fn level_agrees(published: f64, rerun: f64, vdd: f64) -> bool {
    (published - rerun).abs() <= LEVEL_SHARE * vdd
}

/// Whether a published threshold lies within 1% of the rerun's own.
pub fn threshold_agrees(published: f64, rerun: f64) -> bool {
    (published - rerun).abs() <= THRESHOLD_SHARE * rerun.abs()
}

/// Misses of one row against its rerun, and the error of every published finite time.
pub fn judge(row: &HoldRow, rerun: &Rerun, thresholds: Thresholds, vdd: f64) -> (Vec<String>, Vec<f64>) {
    let mut misses = Vec::new();
    let mut errors = Vec::new();
    let mut miss = |text: String| misses.push(format!("line {}: {} {}, {}", row.line, row.device, row.net, text));

    // Direction and levels
    if rerun.direction != row.direction {
        miss(format!("published {}, but the rerun holds {} at {:.4} V at the input's 50% crossing", row.direction, row.net, rerun.held_v));
    }
    if (rerun.fault_free_v >= vdd / 2.0) == (rerun.held_v >= vdd / 2.0) {
        miss(format!("the rerun's fault-free level {:.4} V lies on the held side of VDD/2 ({:.4} V)", rerun.fault_free_v, rerun.held_v));
    }
    for (name, published, measured) in [("held_v", row.held_v, rerun.held_v), ("fault_free_v", row.fault_free_v, rerun.fault_free_v)] {
        if !level_agrees(published, measured, vdd) {
            miss(format!("{name} {published} V against {measured:.4} V in the rerun, more than 5% of the supply apart"));
        }
    }
    let own = thresholds.level(row.direction, vdd);
    if !threshold_agrees(row.threshold_v, own) {
        let name = match row.direction {
            Direction::Discharge => "VDD - |Vtp|",
            Direction::Charge => "|Vtn|",
        };
        miss(format!("threshold_v {} V for a {}, but the rerun's {name} is {own:.4} V", row.threshold_v, row.direction));
    }

    // Times and statuses
    let pairs = [
        ("half_s", "VDD/2", vdd / 2.0, row.half_s, row.half_status, rerun.half_s),
        ("threshold_s", "the threshold", rerun.threshold_v, row.threshold_s, row.threshold_status, rerun.threshold_s),
    ];
    let checks_end = row.half_s.is_none() || row.threshold_s.is_none();
    for (name, label, level, published, published_status, measured) in pairs {
        let status = rerun.status(measured, vdd);
        match (published, measured) {
            (Some(time), Some(own_time)) => {
                errors.push(time_error_pct(time, own_time));
                if !time_agrees(time, own_time) {
                    miss(format!("{name} {time:e} s against {own_time:.4e} s in the rerun, outside 5% or 2 ps"));
                }
            }
            (Some(time), None) => {
                miss(format!("{name} {time:e} s, but the rerun does not reach {label} ({level:.4} V) within the horizon: {status}, {:.4} V at the end", rerun.end_v));
            }
            (None, Some(own_time)) => {
                miss(format!("{name} published {published_status}, but the rerun reaches {label} ({level:.4} V) after {own_time:.4e} s"));
            }
            (None, None) => {
                if status != published_status {
                    miss(format!("{name} published {published_status}, but the rerun is {status}: it moves {:.4} V over the last tenth of the horizon", rerun.late_swing_v));
                }
            }
        }
    }
    if checks_end && !level_agrees(row.end_v, rerun.end_v, vdd) {
        miss(format!("end_v {} V against {:.4} V in the rerun, more than 5% of the supply apart", row.end_v, rerun.end_v));
    }
    (misses, errors)
}

/// The largest of the errors, none when there are none.
pub fn worst(errors: &[f64]) -> Option<f64> {
    errors.iter().copied().reduce(f64::max)
}

// Rerun

/// Rerun every row of the cell and apply the sample rule to the whole file.
pub fn check(setup: &Setup) -> Result<Summary> {
    let started = Instant::now();
    let subckt = load_subckt(&setup.netlist, &setup.cell)?;
    // Other cells' rows only count for the sample rule, so the kit's netlist may serve them
    let sample = read_sample(&setup.results, &[&setup.netlist, &setup.chain_netlist])?;
    let rows: Vec<&HoldRow> = sample.rows.iter().filter(|row| row.cell == subckt.name).collect();
    let inputs = subckt.inputs();

    // Judge the sample as a whole
    let mut summary = Summary { sample_gaps: sample_gaps(&sample), ..Summary::default() };
    for gap in &summary.sample_gaps {
        eprintln!("hold: the sample in {} holds no row with {gap}", setup.results.display());
    }
    eprintln!("hold: {} at {}, {} rows of {} in the sample", setup.cell, setup.corner, rows.len(), sample.rows.len());
    if rows.is_empty() {
        summary.unreplayed = verdict::unreplayed(&setup.results, &setup.cell, &BTreeSet::new())?;
        return Ok(summary);
    }

    // Measure the thresholds
    let thresholds = measure_thresholds(setup)?;
    eprintln!(
        "hold: |Vtn| {:.4} V, |Vtp| {:.4} V, so VDD - |Vtp| is {:.4} V",
        thresholds.vtn,
        thresholds.vtp,
        thresholds.level(Direction::Discharge, setup.vdd)
    );

    // Rerun the rows in parallel
    let load = load_subckt(&setup.chain_netlist, CHAIN_CELL)?;
    let reruns: Vec<Rerun> = rows
        .par_iter()
        .map(|row| {
            let clock = Instant::now();
            let folder = setup.out_dir.join(format!("hold_{}_line{}", setup.cell, row.line));
            let measured = rerun_row(setup, &subckt, &load, row, thresholds, MAX_STEP, &folder).with_context(|| format!("{} line {}", setup.results.display(), row.line))?;
            let rerun = Rerun::new(&measured, thresholds, setup.vdd).with_context(|| format!("{} line {}", setup.results.display(), row.line))?;
            eprintln!(
                "hold: line {}: {} {} to {}, {} {}, half {}, threshold {}, end {:.4} V, {:.1} s",
                row.line,
                row.device,
                format_vector(&inputs, &row.v1),
                format_vector(&inputs, &row.v2),
                row.net,
                rerun.direction,
                seconds(rerun.half_s),
                seconds(rerun.threshold_s),
                rerun.end_v,
                clock.elapsed().as_secs_f64()
            );
            Ok(rerun)
        })
        .collect::<Result<_>>()?;

    // Judge each row
    let mut errors = Vec::new();
    for (row, rerun) in rows.iter().zip(&reruns) {
        let (misses, row_errors) = judge(row, rerun, thresholds, setup.vdd);
        summary.misses.extend(misses);
        errors.extend(row_errors);
    }
    summary.replayed = rows.len();
    summary.worst_time_error_pct = worst(&errors);

    // Count the published rows that were not rerun
    let rerun: BTreeSet<u64> = rows.iter().zip(&reruns).map(|(row, _)| row.line).collect();
    summary.unreplayed = verdict::unreplayed(&setup.results, &setup.cell, &rerun)?;
    eprintln!("hold: {} at {}, {} misses, {:.1} s", setup.cell, setup.corner, summary.misses.len(), started.elapsed().as_secs_f64());
    Ok(summary)
}

fn seconds(time: Option<f64>) -> String {
    time.map_or_else(|| "not reached".to_string(), |time| format!("{time:.4e} s"))
}

/// Print the misses on stderr and the figures on stdout.
pub fn print_figures(summary: &Summary) {
    for miss in &summary.misses {
        eprintln!("miss: {miss}");
    }
    println!("replayed = {}", summary.replayed);
    println!("misses = {}", summary.misses.len());
    println!("sample_complete = {}", u8::from(summary.sample_gaps.is_empty()));
    for row in &summary.unreplayed {
        eprintln!("not rerun: {row}");
    }
    println!("unreplayed = {}", summary.unreplayed.len());

    // A cell with no finite time prints no error figure rather than a zero
    match summary.worst_time_error_pct {
        Some(worst) => println!("worst_time_error_pct = {worst:.4}"),
        None => eprintln!("hold: no finite time of this cell was compared, so worst_time_error_pct is not printed"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.2;
    const THRESHOLDS: Thresholds = Thresholds { vtn: 0.4532, vtp: 0.4507 };

    /// MP0 of sg13g2_nand2b_1 cut, A_N=0 B=1 to A_N=0 B=0: Y held low and charging.
    fn charge_row() -> HoldRow {
        HoldRow {
            line: 3,
            cell: "sg13g2_nand2b_1".into(),
            device: "MP0".into(),
            v1: vec![false, true],
            v2: vec![false, false],
            start: Start::Op,
            held_nets: Vec::new(),
            net: "Y".into(),
            direction: Direction::Charge,
            held_v: -0.06,
            fault_free_v: 1.2,
            threshold_v: 0.4532,
            half_s: Some(180e-6),
            threshold_s: Some(90e-6),
            end_v: 0.855,
            half_status: Status::Crossed,
            threshold_status: Status::Crossed,
        }
    }

    fn charge_rerun() -> Rerun {
        Rerun {
            direction: Direction::Charge,
            held_v: -0.06,
            end_v: 0.855,
            fault_free_v: 1.2,
            late_swing_v: 1e-6,
            threshold_v: 0.4532,
            half_s: Some(180e-6),
            threshold_s: Some(90e-6),
        }
    }

    fn judged(row: &HoldRow, rerun: &Rerun) -> Vec<String> {
        let (misses, _) = judge(row, rerun, THRESHOLDS, VDD);
        for miss in &misses {
            println!("miss: {miss}");
        }
        misses
    }

    #[test]
    fn two_picoseconds_rule_a_short_time_on_both_sides() {
        // 5% of 20 ps is 1 ps, so the 2 ps floor decides
        let rerun = 20e-12;
        assert!(time_agrees(21.99e-12, rerun));
        assert!(!time_agrees(22.01e-12, rerun));
        assert!(time_agrees(18.01e-12, rerun));
        assert!(!time_agrees(17.99e-12, rerun));
    }

    #[test]
    fn five_percent_rules_a_long_time_on_both_sides() {
        let rerun = 180e-6;
        assert!(time_agrees(188.99e-6, rerun));
        assert!(!time_agrees(189.01e-6, rerun));
        assert!(time_agrees(171.01e-6, rerun));
        assert!(!time_agrees(170.99e-6, rerun));
        assert!((time_error_pct(189e-6, rerun) - 5.0).abs() < 1e-9);
    }

    #[test]
    fn levels_agree_within_five_percent_of_the_supply_on_both_sides() {
        assert!(level_agrees(0.855 + 0.0599, 0.855, VDD));
        assert!(!level_agrees(0.855 + 0.0601, 0.855, VDD));
        assert!(level_agrees(0.855 - 0.0599, 0.855, VDD));
        assert!(!level_agrees(0.855 - 0.0601, 0.855, VDD));
    }

    #[test]
    fn a_matching_row_has_no_miss() {
        assert!(judged(&charge_row(), &charge_rerun()).is_empty());
    }

    #[test]
    fn a_time_just_past_its_bound_is_a_miss_in_either_direction() {
        for time in [189.1e-6, 170.9e-6] {
            let mut row = charge_row();
            row.half_s = Some(time);
            let misses = judged(&row, &charge_rerun());
            assert_eq!(misses.len(), 1);
            assert!(misses[0].starts_with("line 3: MP0 Y, half_s"));
        }
    }

    #[test]
    fn a_published_non_crossing_that_crosses_in_the_rerun_is_a_miss() {
        let mut row = charge_row();
        row.half_s = None;
        row.half_status = Status::SettlesShort;
        row.end_v = 0.5;
        let misses = judged(&row, &charge_rerun());
        assert_eq!(misses.len(), 2);
        assert!(misses[0].contains("half_s published settles_short, but the rerun reaches VDD/2"));
        assert!(misses[1].contains("end_v 0.5 V against 0.8550 V"));
    }

    #[test]
    fn a_published_crossing_that_the_rerun_misses_is_a_miss() {
        let mut rerun = charge_rerun();
        rerun.half_s = None;
        rerun.end_v = 0.58;
        let misses = judged(&charge_row(), &rerun);
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("the rerun does not reach VDD/2"));
    }

    #[test]
    fn a_non_crossing_row_checks_its_end_level_and_status() {
        // Settles at 0.660 V, short of VDD/2 for a discharge
        let row = HoldRow {
            direction: Direction::Discharge,
            held_v: 1.2,
            fault_free_v: 0.0,
            threshold_v: 0.7493,
            half_s: None,
            half_status: Status::SettlesShort,
            threshold_s: Some(181.5e-6),
            end_v: 0.660,
            ..charge_row()
        };
        let rerun = Rerun {
            direction: Direction::Discharge,
            held_v: 1.2,
            end_v: 0.660,
            fault_free_v: 0.0,
            late_swing_v: 0.002,
            threshold_v: 0.7493,
            half_s: None,
            threshold_s: Some(181.5e-6),
        };
        assert!(judged(&row, &rerun).is_empty());

        // End levels just inside and just past 5% of the supply
        for (end, misses) in [(0.7199, 0), (0.7201, 1), (0.6001, 0), (0.5999, 1)] {
            let published = HoldRow { end_v: end, ..row.clone() };
            assert_eq!(judged(&published, &rerun).len(), misses, "end_v {end}");
        }

        // Still moving by 1% of the supply is no longer settled
        let moving = Rerun { late_swing_v: 0.012, ..rerun.clone() };
        let misses = judged(&row, &moving);
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("published settles_short, but the rerun is beyond_horizon"));
    }

    #[test]
    fn exchanged_thresholds_are_caught_in_both_directions() {
        // A discharge timed to |Vtn|, at 1.2 V and at 0.6 V
        for vdd in [1.2, 0.6] {
            let row = HoldRow { direction: Direction::Discharge, held_v: vdd, fault_free_v: 0.0, threshold_v: THRESHOLDS.vtn, ..charge_row() };
            let rerun = Rerun { direction: Direction::Discharge, held_v: vdd, fault_free_v: 0.0, threshold_v: vdd - THRESHOLDS.vtp, end_v: 0.0, ..charge_rerun() };
            let (misses, _) = judge(&row, &rerun, THRESHOLDS, vdd);
            println!("{vdd} V: {misses:?}");
            assert_eq!(misses.len(), 1);
            assert!(misses[0].contains("threshold_v 0.4532 V for a discharge"));
        }

        // A charge timed to VDD - |Vtp|
        let row = HoldRow { threshold_v: VDD - THRESHOLDS.vtp, ..charge_row() };
        let misses = judged(&row, &charge_rerun());
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("for a charge, but the rerun's |Vtn| is 0.4532 V"));

        // 1% of 0.4532 V is 4.5 mV
        for (value, misses) in [(0.4576, 0), (0.4579, 1), (0.4488, 0), (0.4485, 1)] {
            let row = HoldRow { threshold_v: value, ..charge_row() };
            assert_eq!(judged(&row, &charge_rerun()).len(), misses, "threshold_v {value}");
        }
    }

    #[test]
    fn a_direction_the_rerun_contradicts_is_a_miss() {
        let row = HoldRow { direction: Direction::Discharge, threshold_v: VDD - THRESHOLDS.vtp, ..charge_row() };
        let misses = judged(&row, &charge_rerun());
        assert!(misses.iter().any(|miss| miss.contains("published discharge, but the rerun holds Y at -0.0600 V")));
    }

    #[test]
    fn the_rerun_reads_its_own_direction_and_takes_the_last_crossing_of_a_level_it_ends_past() {
        let measured = Measured {
            held_v: 1.19,
            late_min_v: 0.3,
            late_max_v: 0.31,
            end_v: 0.65,
            fault_free_v: 0.0,
            half_last: Some(2e-6),
            discharge_last: Some(HORIZON - 1e-9),
            charge_last: None,
        };

        // Held high, it ends below the discharge threshold but above VDD/2 after a dip
        let rerun = Rerun::new(&measured, THRESHOLDS, VDD).unwrap();
        assert_eq!(rerun.direction, Direction::Discharge);
        assert!((rerun.threshold_s.unwrap() - (HORIZON - 1e-9 - EDGE_MIDDLE)).abs() < 1e-15);
        assert_eq!(rerun.half_s, None);
        assert_eq!(rerun.status(rerun.half_s, VDD), Status::SettlesShort);
        assert!((rerun.threshold_v - 0.7493).abs() < 1e-12);

        // Held low and ending above |Vtn|, the last crossing counts
        let low = Measured { held_v: 0.01, end_v: 0.86, charge_last: Some(9.1e-5), half_last: Some(1.8e-4), ..measured.clone() };
        let rerun = Rerun::new(&low, THRESHOLDS, VDD).unwrap();
        assert_eq!(rerun.direction, Direction::Charge);
        assert!((rerun.half_s.unwrap() - (1.8e-4 - EDGE_MIDDLE)).abs() < 1e-15);
        assert!((rerun.threshold_s.unwrap() - (9.1e-5 - EDGE_MIDDLE)).abs() < 1e-15);

        // A level passed already at the edge, with no later crossing, is reached at once
        let past = Measured { held_v: 0.7, end_v: 0.2, discharge_last: Some(100e-12), ..measured.clone() };
        let rerun = Rerun::new(&past, THRESHOLDS, VDD).unwrap();
        assert_eq!(rerun.threshold_s, Some(0.0));

        // Ending past a level without a crossing after the edge is refused, not read as zero
        let missing = Measured { end_v: 0.2, half_last: None, ..measured };
        let message = format!("{:#}", Rerun::new(&missing, THRESHOLDS, VDD).unwrap_err());
        println!("{message}");
        assert!(message.contains("no crossing measured after the edge"), "{message}");
    }

    #[test]
    fn the_grid_resolves_the_ramp_and_grows_by_its_share() {
        let times = grid();
        let ramp_end = EDGE_START + EDGE_RAMP;
        for pair in times.windows(2) {
            assert!(pair[1] > pair[0]);
            if pair[1] <= ramp_end {
                assert!(pair[1] - pair[0] <= RAMP_GRID * (1.0 + 1e-9));
            } else if pair[0] > ramp_end {
                assert!(pair[1] - pair[0] <= (GRID_GROWTH - 1.0) * (pair[0] - EDGE_MIDDLE) * (1.0 + 1e-9) + RAMP_GRID);
            }
        }
        assert!(*times.last().unwrap() < EDGE_MIDDLE + GRID_UNTIL);
        println!("{} breakpoints", times.len());
    }

    #[test]
    fn the_worst_error_is_the_largest_in_either_order() {
        assert_eq!(worst(&[1.5, 3.25]), Some(3.25));
        assert_eq!(worst(&[3.25, 1.5]), Some(3.25));
        assert_eq!(worst(&[]), None);
    }
}
