//! Stuck-open faults

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use serde::de::DeserializeOwned;
use serde::{Deserialize, Serialize};

use crate::cell::{Cell, STUDY_CELLS, VDD, VSS, flat_net};
use crate::deck;
use crate::kit::{Corner, Kit};
use crate::logic::{self, Level, Vector};
use crate::operating_point::VectorLevels;
use crate::run::{self, Job};
use crate::set;
use crate::stuck::vth;

pub const TEMPLATE: &str = include_str!("../../templates/stuck_open.sp");

/// 20–80% input slew (s), the kit's smallest index.
pub const SLEW_S: f64 = 18.6e-12;
/// Start of the input ramp (s).
pub const EDGE_START_S: f64 = 100e-12;
/// End of every run (s).
pub const HORIZON_S: f64 = 10e-3;
/// Largest time step of the hold phase (s), fixed by the convergence study in doc/method.md.
pub const DEFAULT_HOLD_STEP_S: f64 = 5e-6;
/// Least hold step (s). Below it ngspice stops some decks with "Timestep too small", and the
/// graded breakpoints, whose count grows as one over the step, fill the memory.
pub const LEAST_HOLD_STEP_S: f64 = 2e-7;
/// The step is also held to a share of the time since the input's 50% crossing, hold step /
/// `GRADED_UNTIL_S`, from `GRADED_FROM_S` until `GRADED_UNTIL_S` after it.
pub const GRADED_FROM_S: f64 = 1e-12;
/// Step across the input ramp (s), which sets the level a floating net takes by coupling.
pub const RAMP_STEP_S: f64 = 1e-12;
pub const GRADED_UNTIL_S: f64 = 100e-6;
/// Chain depth of the critical-charge bench, whose delay sets the clock period of a corner.
pub const WINDOW_DEPTH: usize = 4;
/// Load on the cell output.
pub const LOAD_CELL: &str = "sg13g2_inv_1";
/// A net has settled when it moves by less than this share of the supply over the last
/// `SETTLE_SPAN` of the horizon.
pub const SETTLE_SHARE: f64 = 0.01;
pub const SETTLE_SPAN: f64 = 0.1;
/// Largest change of a holding time when the hold step is halved, in percent.
pub const CONVERGENCE_PCT: f64 = 0.5;

/// Largest hold step (s): ten steps in the last tenth of the horizon, where a net is judged settled.
pub fn largest_hold_step_s() -> f64 {
    HORIZON_S * SETTLE_SPAN / 10.0
}

/// Refuse a hold step outside the range that the decks can take.
pub fn check_hold_step(step_s: f64) -> Result<()> {
    if !step_s.is_finite() || step_s <= 0.0 {
        bail!("the hold step {step_s:e} s is not a positive finite time");
    }
    if step_s < LEAST_HOLD_STEP_S {
        bail!(
            "the hold step {step_s:e} s is below the least of {LEAST_HOLD_STEP_S:e} s; ngspice stops some decks with \"Timestep too small\" at 1e-7 s, and the graded breakpoints grow as one over the step"
        );
    }
    let largest = largest_hold_step_s();
    if step_s > largest {
        bail!("the hold step {step_s:e} s leaves fewer than ten steps in the last tenth of the horizon; the largest step is {largest:e} s");
    }
    Ok(())
}

/// The full ramp: the 20–80% slew covers 60% of it.
pub fn ramp_s() -> f64 {
    SLEW_S / 0.6
}

/// The input's 50% crossing, from which every holding time and the detection time count.
pub fn midpoint_s() -> f64 {
    EDGE_START_S + ramp_s() / 2.0
}

/// Breakpoints that grade the step after the edge: each lies a share hold step /
/// `GRADED_UNTIL_S` later than the one before, counted from the input's 50% crossing.
///
/// A uniform step alone resolves a holding time of 10 µs with only a few points, and
/// halving a 2.5 µs step still moved one by 0.77%. Tying the share to the hold step lets one
/// halving refine both parts of the run.
pub fn graded_breakpoints(hold_step_s: f64) -> Vec<f64> {
    let share = hold_step_s / GRADED_UNTIL_S;

    // Resolve the ramp, where coupling sets the held level, with the midpoint on the grid
    let steps = (ramp_s() / RAMP_STEP_S).round() as usize;
    let mut times: Vec<f64> = (1..steps).map(|step| EDGE_START_S + step as f64 * ramp_s() / steps as f64).collect();
    times.push(midpoint_s());
    times.sort_by(f64::total_cmp);

    // Grade from the midpoint on, past the end of the ramp
    let ramp_end = EDGE_START_S + ramp_s();
    let mut since = GRADED_FROM_S;
    while since < GRADED_UNTIL_S && share > 0.0 {
        let time = midpoint_s() + since;
        if time > ramp_end + RAMP_STEP_S {
            times.push(time);
        }
        since *= 1.0 + share;
    }
    times.dedup_by(|later, earlier| *later - *earlier < 1e-15);
    times
}

/// How a run starts: from the operating point at v1, or with the nets that the fault
/// already leaves floating at v1 set to VDD or to 0.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Start {
    Op,
    High,
    Low,
}

impl Start {
    /// What a pair label gains for this start.
    pub fn suffix(self) -> &'static str {
        match self {
            Start::Op => "",
            Start::High => " (high)",
            Start::Low => " (low)",
        }
    }
}

impl fmt::Display for Start {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.pad(match self {
            Start::Op => "op",
            Start::High => "high",
            Start::Low => "low",
        })
    }
}

/// Discharge: held high where the fault-free level is low. Charge: the opposite.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Discharge,
    Charge,
}

impl Direction {
    /// VDD − |Vtp| for a discharge, |Vtn| for a charge.
    pub fn threshold_v(self, vdd: f64, vtn: f64, vtp: f64) -> f64 {
        match self {
            Direction::Discharge => vdd - vtp,
            Direction::Charge => vtn,
        }
    }

    /// Whether a level already lies past `level` in the direction the net moves.
    fn past(self, voltage: f64, level: f64) -> bool {
        match self {
            Direction::Discharge => voltage <= level,
            Direction::Charge => voltage >= level,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Status {
    Crossed,
    SettlesShort,
    BeyondHorizon,
}

/// `yes` and `no` columns.
mod yes_no {
    use serde::{Deserialize, Deserializer, Serializer, de::Error};

    pub fn serialize<S: Serializer>(value: &bool, serializer: S) -> Result<S::Ok, S::Error> {
        serializer.serialize_str(if *value { "yes" } else { "no" })
    }

    pub fn deserialize<'de, D: Deserializer<'de>>(deserializer: D) -> Result<bool, D::Error> {
        match String::deserialize(deserializer)?.as_str() {
            "yes" => Ok(true),
            "no" => Ok(false),
            other => Err(D::Error::custom(format!("{other:?} is neither yes nor no"))),
        }
    }
}

/// One run of a pair in `stuck_open_pairs_CORNER.csv`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PairRow {
    pub cell: String,
    pub device: String,
    pub v1: String,
    pub v2: String,
    pub start: Start,
    pub output_v: f64,
    pub fault_free_v: f64,
    #[serde(with = "yes_no")]
    pub detects: bool,
}

/// One floating net of one run in `stuck_open_hold_CORNER.csv` and `hold_sample_CORNER.csv`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct HoldRow {
    pub cell: String,
    pub device: String,
    pub v1: String,
    pub v2: String,
    pub start: Start,
    /// Nets set to the start level by `.ic`, separated by spaces; empty from the operating point
    pub held_nets: String,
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

impl HoldRow {
    /// `v1 -> v2`, with the start of a run from a held level.
    pub fn pair_label(&self) -> String {
        format!("{} -> {}{}", self.v1, self.v2, self.start.suffix())
    }

    /// The earliest holding time that ends after the input's 50% crossing.
    pub fn earliest_s(&self) -> Option<f64> {
        self.earliest_beyond(0.0)
    }

    /// The earliest holding time longer than `least_s`.
    pub fn earliest_beyond(&self, least_s: f64) -> Option<f64> {
        [self.half_s, self.threshold_s]
            .into_iter()
            .flatten()
            .filter(|time| *time > least_s)
            .reduce(f64::min)
    }
}

/// One (cell, device) in `stuck_open_CORNER.csv`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SummaryRow {
    pub cell: String,
    pub device: String,
    pub pairs: usize,
    pub detecting_pairs: usize,
    #[serde(with = "yes_no")]
    pub detected: bool,
    pub first_detecting_pair: Option<String>,
    pub shortest_half_s: Option<f64>,
    pub shortest_half_pair: Option<String>,
    pub shortest_threshold_s: Option<f64>,
    pub shortest_threshold_pair: Option<String>,
}

pub const PAIRS_HEADER: [&str; 8] = ["cell", "device", "v1", "v2", "start", "output_v", "fault_free_v", "detects"];
pub const HOLD_HEADER: [&str; 16] = [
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
pub const SUMMARY_HEADER: [&str; 10] = [
    "cell",
    "device",
    "pairs",
    "detecting_pairs",
    "detected",
    "first_detecting_pair",
    "shortest_half_s",
    "shortest_half_pair",
    "shortest_threshold_s",
    "shortest_threshold_pair",
];

/// What each file holds, for its generator line.
pub const PAIRS_WHAT: &str = "every ordered vector pair of each stuck-open device";
pub const HOLD_WHAT: &str = "holding times of the nets that each fault leaves floating";
pub const SUMMARY_WHAT: &str = "detection and shortest holding times of each stuck-open device";
pub const SAMPLE_WHAT: &str = "hold rows that the independent rerun replays, chosen per corner";

/// Start of every generator line this command writes.
pub const GENERATOR_START: &str = "# Generated by sharq stuck open";

/// Settings of a run.
#[derive(Debug, Clone, PartialEq)]
pub struct Bench {
    /// Largest time step after the input edge (s)
    pub hold_step_s: f64,
}

impl Default for Bench {
    fn default() -> Bench {
        Bench { hold_step_s: DEFAULT_HOLD_STEP_S }
    }
}

impl Bench {
    /// What a file holds and the settings that made its rows, as its generator line gives them.
    pub fn settings(&self, what: &str) -> String {
        format!(
            "{what}; hold step {:e} s graded over the first {:e} s, horizon {:e} s, clock period from a chain of depth {WINDOW_DEPTH}",
            self.hold_step_s, GRADED_UNTIL_S, HORIZON_S
        )
    }

    /// A generator line that names no corner, to compare settings with.
    pub fn generator(&self, what: &str) -> String {
        crate::results::generator_line("stuck open", "", &self.settings(what))
    }

    /// The first line of the file of `corner`.
    pub fn generator_at(&self, what: &str, corner: &Corner) -> String {
        crate::results::generator_line("stuck open", &crate::results::corner_place(corner), &self.settings(what))
    }
}

/// Conditions of one corner.
#[derive(Debug, Clone)]
pub struct Conditions {
    pub corner: Corner,
    /// Clock period T (ns), the corner's window of the critical-charge search
    pub period_ns: f64,
    pub vtn: f64,
    pub vtp: f64,
}

impl Conditions {
    pub fn half(&self) -> f64 {
        self.corner.vdd / 2.0
    }

    /// When the output is compared with the fault-free one (s).
    pub fn detection_s(&self) -> f64 {
        midpoint_s() + self.period_ns * 1e-9
    }
}

/// Clock period and thresholds of each corner, with the chain runs and threshold runs under `folder`.
///
/// The period is the corner's window of the critical-charge search, from the chain delay
/// behind a fixed sg13g2_inv_1 at the corner and at the nominal corner. The thresholds are
/// measured once for each process and temperature.
pub fn measure_conditions(kit: &Kit, chain: &Cell, corners: &[Corner], nominal: &Corner, folder: &Path) -> Result<Vec<Conditions>> {
    let mut delay_corners = corners.to_vec();
    if !delay_corners.contains(nominal) {
        delay_corners.push(nominal.clone());
    }
    let delays: Vec<(String, f64)> = delay_corners
        .par_iter()
        .map(|corner| {
            let delay = set::driven_chain_delay(kit, chain, corner, WINDOW_DEPTH, &folder.join("delay").join(&corner.name))?;
            Ok((corner.name.clone(), delay))
        })
        .collect::<Result<_>>()?;
    let delays: BTreeMap<String, f64> = delays.into_iter().collect();

    // Thresholds, one measurement a process and temperature
    let thresholds: Vec<vth::Published> = vth::group_corners(corners)
        .par_iter()
        .map(|group| {
            let path = folder.join("vth").join(vth::folder_name(&group.process, group.temp_c));
            let thresholds = vth::measure(kit, &group.process, group.temp_c, &path)?;
            Ok(vth::Published { thresholds, corners: group.corners.clone() })
        })
        .collect::<Result<_>>()?;

    corners
        .iter()
        .map(|corner| {
            let period_ns = set::window_ns(None, delays[&corner.name], delays[&nominal.name]).with_context(|| format!("at {}", corner.name))?;
            let found = vth::for_corner(&thresholds, &corner.name)?;
            Ok(Conditions { corner: corner.clone(), period_ns, vtn: found.vtn(), vtp: found.vtp() })
        })
        .collect()
}

// Pure decisions

/// Whether a level reads as high.
pub fn is_high(voltage: f64, vdd: f64) -> bool {
    voltage >= vdd / 2.0
}

/// A run detects the fault when its output lies on the other side of VDD/2 from the fault-free output.
pub fn detects(output_v: f64, fault_free_v: f64, vdd: f64) -> bool {
    is_high(output_v, vdd) != is_high(fault_free_v, vdd)
}

/// What the run shows of one net against one level.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Trace {
    /// Level at the input's 50% crossing
    pub held_v: f64,
    /// Last crossing of the level before the horizon, where ngspice found one (s, from t = 0)
    pub crossing_s: Option<f64>,
    /// Level at the horizon
    pub end_v: f64,
    /// Largest minus smallest level over the last `SETTLE_SPAN` of the horizon
    pub late_swing_v: f64,
}

/// Holding time of a net to one level, counted from the input's 50% crossing.
///
/// The holding time ends where the net passes the level for good, so a coupling dip that
/// recovers does not count: a net crosses when it lies past the level at the horizon, and
/// its time is its last crossing. A net already past the level at the 50% crossing that
/// stays there holds it for no time. A net on its held side at the horizon has settled
/// short when it moved by less than `SETTLE_SHARE` of the supply over the last
/// `SETTLE_SPAN` of the horizon, and runs beyond the horizon otherwise. A net that ends past
/// the level without a crossing from its held side is refused, because the measure must
/// then have missed it.
pub fn holding_time(direction: Direction, level_v: f64, trace: &Trace, vdd: f64, horizon_s: f64) -> Result<(Status, Option<f64>)> {
    for (name, value) in [("held", trace.held_v), ("end", trace.end_v), ("late swing", trace.late_swing_v)] {
        if !value.is_finite() {
            bail!("the {name} level is not a finite number");
        }
    }
    if let Some(at) = trace.crossing_s {
        if !at.is_finite() {
            bail!("the crossing time is not a finite number");
        }
    }
    let ends_past = direction.past(trace.end_v, level_v);
    let held_past = direction.past(trace.held_v, level_v);
    match trace.crossing_s {
        Some(at) if ends_past && at <= horizon_s && (at >= midpoint_s() || held_past) => {
            return Ok((Status::Crossed, Some((at - midpoint_s()).max(0.0))));
        }
        Some(at) if ends_past && at <= horizon_s => bail!(
            "the net lies at {:.4} V at the input's 50% crossing, short of {level_v:.4} V, but its last crossing is at {at:e} s, before it",
            trace.held_v
        ),
        None if ends_past && held_past => return Ok((Status::Crossed, Some(0.0))),
        None if ends_past => bail!(
            "the net goes from {:.4} V to {:.4} V, past {level_v:.4} V, but no crossing was measured",
            trace.held_v,
            trace.end_v
        ),
        _ => {}
    }
    if trace.late_swing_v < SETTLE_SHARE * vdd {
        Ok((Status::SettlesShort, None))
    } else {
        Ok((Status::BeyondHorizon, None))
    }
}

/// The least time among rows, with the row; ties go to the first row.
pub fn shortest<'a>(rows: impl IntoIterator<Item = (&'a HoldRow, Option<f64>)>) -> Option<(&'a HoldRow, f64)> {
    let mut best: Option<(&HoldRow, f64)> = None;
    for (row, time) in rows {
        let Some(time) = time else { continue };
        if best.is_none_or(|(_, least)| time < least) {
            best = Some((row, time));
        }
    }
    best
}

/// The summary of one fault from its runs and hold rows (both in pair order).
pub fn summarize(cell: &str, device: &str, pairs: usize, runs: &[PairRow], holds: &[HoldRow]) -> SummaryRow {
    // Group runs by pair; a pair run from both held levels detects only when both runs do
    let mut verdicts: Vec<((&str, &str), bool)> = Vec::new();
    for run in runs {
        let key = (run.v1.as_str(), run.v2.as_str());
        match verdicts.iter_mut().find(|(pair, _)| *pair == key) {
            Some((_, detected)) => *detected &= run.detects,
            None => verdicts.push((key, run.detects)),
        }
    }
    let detecting: Vec<&(&str, &str)> = verdicts.iter().filter(|(_, detected)| *detected).map(|(pair, _)| pair).collect();
    let half = shortest(holds.iter().map(|row| (row, row.half_s)));
    let threshold = shortest(holds.iter().map(|row| (row, row.threshold_s)));
    SummaryRow {
        cell: cell.to_string(),
        device: device.to_string(),
        pairs,
        detecting_pairs: detecting.len(),
        detected: !detecting.is_empty(),
        first_detecting_pair: detecting.first().map(|(v1, v2)| format!("{v1} -> {v2}")),
        shortest_half_s: half.map(|(_, time)| time),
        shortest_half_pair: half.map(|(row, _)| row.pair_label()),
        shortest_threshold_s: threshold.map(|(_, time)| time),
        shortest_threshold_pair: threshold.map(|(row, _)| row.pair_label()),
    }
}

/// The row that every corner's sample carries: sg13g2_nor3_2, MN0 cut, 000 → 100, on Y.
pub const FIXED_SAMPLE: (&str, &str, &str, &str, &str) = ("sg13g2_nor3_2", "MN0", "A=0 B=0 C=0", "A=1 B=0 C=0", "Y");

/// Hold rows of one cell that the independent rerun replays.
///
/// At most four, in file order: the discharge and the charge with the shortest time longer
/// than the clock period, the internal net with the shortest such time among the rest, and
/// the first remaining row that does not cross one of its levels. A row is ranked by the
/// earlier of its two times. Times within one clock period are passed over, because such a
/// net has lost its wrong level before the next edge, mostly by charge sharing as the inputs
/// switch, so it tests no leakage. The row of `FIXED_SAMPLE` is added where the cell has it.
pub fn sample_of_cell<'a>(rows: &'a [HoldRow], outputs: &[&str], period_s: f64) -> Vec<&'a HoldRow> {
    let mut picked: Vec<usize> = Vec::new();
    let pick = |picked: &mut Vec<usize>, found: Option<usize>| {
        if let Some(index) = found {
            if !picked.contains(&index) {
                picked.push(index);
            }
        }
    };
    let least = |picked: &Vec<usize>, keep: &dyn Fn(&HoldRow) -> bool| {
        let mut best: Option<(usize, f64)> = None;
        for (index, row) in rows.iter().enumerate() {
            if picked.contains(&index) || !keep(row) {
                continue;
            }
            if let Some(time) = row.earliest_beyond(period_s) {
                if best.is_none_or(|(_, least)| time < least) {
                    best = Some((index, time));
                }
            }
        }
        best.map(|(index, _)| index)
    };

    let discharge = least(&picked, &|row| row.direction == Direction::Discharge);
    pick(&mut picked, discharge);
    let charge = least(&picked, &|row| row.direction == Direction::Charge);
    pick(&mut picked, charge);
    let internal = least(&picked, &|row| !outputs.contains(&row.net.as_str()));
    pick(&mut picked, internal);
    let open = rows.iter().enumerate().position(|(index, row)| {
        !picked.contains(&index) && (row.half_status != Status::Crossed || row.threshold_status != Status::Crossed)
    });
    pick(&mut picked, open);

    let (cell, device, v1, v2, net) = FIXED_SAMPLE;
    let fixed = rows.iter().position(|row| {
        row.cell == cell && row.device == device && row.v1 == v1 && row.v2 == v2 && row.start == Start::Op && row.net == net
    });
    pick(&mut picked, fixed);

    picked.sort_unstable();
    picked.into_iter().map(|index| &rows[index]).collect()
}

/// A corner's sample must give the rerun a finite discharge, a finite charge and an internal net.
pub fn check_sample(corner: &str, rows: &[HoldRow], outputs: &BTreeMap<String, Vec<String>>) -> Result<()> {
    let is_output = |row: &HoldRow| outputs.get(&row.cell).is_some_and(|pins| pins.contains(&row.net));
    let finite = |direction: Direction| rows.iter().any(|row| row.direction == direction && row.earliest_s().is_some());
    let mut missing = Vec::new();
    if !finite(Direction::Discharge) {
        missing.push("a finite discharge");
    }
    if !finite(Direction::Charge) {
        missing.push("a finite charge");
    }
    if !rows.iter().any(|row| !is_output(row)) {
        missing.push("an internal net");
    }
    if !missing.is_empty() {
        bail!("the hold sample of {corner} ({} rows) lacks {}", rows.len(), missing.join(" and "));
    }
    Ok(())
}

/// What becomes of a corner's sample once the run's rows are merged.
#[derive(Debug)]
pub enum SampleVerdict {
    /// The sample meets the rule and is written
    Formed,
    /// The folder holds only part of the library and its rows miss the rule, so no sample is written
    NotFormed(String),
    /// The folder holds the whole library and its rows miss the rule
    Refused(anyhow::Error),
}

/// Judge a corner's sample against the rule of `check_sample`.
///
/// The sample belongs to the library, so a miss fails the run only when the summary rows of
/// the folder cover every cell of the study. A folder that holds part of the library gets
/// no sample, with the reason.
pub fn judge_sample(corner: &str, rows: &[HoldRow], outputs: &BTreeMap<String, Vec<String>>, summary: &[SummaryRow]) -> SampleVerdict {
    let Err(error) = check_sample(corner, rows, outputs) else { return SampleVerdict::Formed };
    let present: BTreeSet<&str> = summary.iter().map(|row| row.cell.as_str()).collect();
    let absent: Vec<&str> = STUDY_CELLS.iter().copied().filter(|cell| !present.contains(cell)).collect();
    if absent.is_empty() {
        return SampleVerdict::Refused(error);
    }
    let held = STUDY_CELLS.len() - absent.len();
    SampleVerdict::NotFormed(format!(
        "the sample is drawn from the whole library, the folder holds {held} of its {} cells (without {}), and {error:#}",
        STUDY_CELLS.len(),
        absent.join(", ")
    ))
}

// Planning

/// A net that the fault leaves floating at v2, with the way it would move.
#[derive(Debug, Clone, PartialEq)]
pub struct Watched {
    pub net: String,
    /// From the fault-free level at v2: discharge where it is 0, charge where it is 1
    pub direction: Direction,
}

/// One ordered pair of vectors of a fault.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub v1: usize,
    pub v2: usize,
    /// Nets that the fault already leaves floating at v1; the pair then runs from both held levels
    pub held: Vec<String>,
    pub watched: Vec<Watched>,
}

impl Pair {
    pub fn starts(&self) -> &'static [Start] {
        if self.held.is_empty() { &[Start::Op] } else { &[Start::High, Start::Low] }
    }
}

/// Every pair of one stuck-open device.
#[derive(Debug, Clone)]
pub struct FaultPlan {
    pub intact: Cell,
    pub faulty: Cell,
    pub device: String,
    pub vectors: Vec<Vector>,
    pub pairs: Vec<Pair>,
}

/// Nets that float in the faulty cell whatever its floating gates hold, and that the intact cell drives.
pub fn left_floating(intact: &Cell, faulty: &Cell, vector: &Vector) -> Result<Vec<(String, Level)>> {
    let fault_free = logic::evaluate(intact, vector)?;
    let branches = logic::evaluate_held(faulty, vector)?;
    let inputs = intact.inputs();
    let mut nets = Vec::new();
    for net in intact.nets() {
        if net == VDD || net == VSS || inputs.contains(&net) {
            continue;
        }
        let driven = fault_free.get(net).copied();
        let floats = branches.iter().all(|levels| levels.get(net) == Some(&Level::Z));
        if let (true, Some(level @ (Level::Zero | Level::One))) = (floats, driven) {
            nets.push((net.to_string(), level));
        }
    }
    Ok(nets)
}

/// Plan every ordered pair of distinct vectors of one device cut at its source.
pub fn plan_fault(intact: &Cell, device: &str) -> Result<FaultPlan> {
    let faulty = intact.with_source_cut(device)?;
    let vectors = logic::all_vectors(intact);
    let floating: Vec<Vec<(String, Level)>> = vectors
        .iter()
        .map(|vector| left_floating(intact, &faulty, vector))
        .collect::<Result<_>>()
        .with_context(|| format!("{} with {device} cut", intact.name))?;
    let mut pairs = Vec::new();
    for v1 in 0..vectors.len() {
        for v2 in 0..vectors.len() {
            if v1 == v2 {
                continue;
            }
            pairs.push(Pair {
                v1,
                v2,
                held: floating[v1].iter().map(|(net, _)| net.clone()).collect(),
                watched: floating[v2]
                    .iter()
                    .map(|(net, level)| Watched {
                        net: net.clone(),
                        direction: if *level == Level::Zero { Direction::Discharge } else { Direction::Charge },
                    })
                    .collect(),
            });
        }
    }
    Ok(FaultPlan { intact: intact.clone(), faulty, device: device.to_string(), vectors, pairs })
}

/// One ngspice process: the pairs that start alike.
#[derive(Debug, Clone)]
pub struct DeckPlan {
    /// Nets set by `.ic`, empty for the runs from the operating point
    pub held: Vec<String>,
    pub pairs: Vec<usize>,
    /// Folder name under the fault's folder
    pub name: String,
}

impl DeckPlan {
    pub fn runs(&self) -> usize {
        self.pairs.len() * if self.held.is_empty() { 1 } else { 2 }
    }
}

impl FaultPlan {
    pub fn label(&self, index: usize) -> String {
        self.vectors[index].label(&self.intact.inputs())
    }

    /// Keep only the pairs that `keep` names by their vector labels.
    pub fn retain(&mut self, keep: impl Fn(&str, &str) -> bool) {
        let inputs = self.intact.inputs();
        let vectors = self.vectors.clone();
        self.pairs.retain(|pair| keep(&vectors[pair.v1].label(&inputs), &vectors[pair.v2].label(&inputs)));
    }

    /// Runs of all pairs: one for a pair from the operating point, two for one from held levels.
    pub fn runs(&self) -> usize {
        self.pairs.iter().map(|pair| pair.starts().len()).sum()
    }

    /// Pairs whose first vector already leaves a net floating.
    pub fn held_pairs(&self) -> usize {
        self.pairs.iter().filter(|pair| !pair.held.is_empty()).count()
    }

    /// The pairs from the operating point in one deck, and those from held levels in one deck
    /// for each set of held nets, because `.ic` cannot change inside a loop.
    pub fn decks(&self) -> Vec<DeckPlan> {
        let mut decks = Vec::new();
        let from_op: Vec<usize> = (0..self.pairs.len()).filter(|index| self.pairs[*index].held.is_empty()).collect();
        if !from_op.is_empty() {
            decks.push(DeckPlan { held: Vec::new(), pairs: from_op, name: "op".to_string() });
        }
        let mut held: BTreeMap<&Vec<String>, Vec<usize>> = BTreeMap::new();
        for (index, pair) in self.pairs.iter().enumerate() {
            if !pair.held.is_empty() {
                held.entry(&pair.held).or_default().push(index);
            }
        }
        for (number, (nets, pairs)) in held.into_iter().enumerate() {
            decks.push(DeckPlan { held: nets.clone(), pairs, name: format!("held_{:02}", number + 1) });
        }
        decks
    }
}

// Runs

/// What one deck gives.
#[derive(Debug, Clone, Default)]
pub struct DeckOutcome {
    /// (pair index, start) and the rows of that run
    pub runs: Vec<((usize, Start), PairRow, Vec<HoldRow>)>,
}

fn seconds(value: f64) -> String {
    format!("{value:.6e}")
}

/// Round to six significant digits, so that files compare at 0.1% and read back equal.
pub fn significant(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let digits = 5 - value.abs().log10().floor() as i32;
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

/// Round a level to the microvolt.
pub fn microvolts(value: f64) -> f64 {
    (value * 1e6).round() / 1e6 + 0.0
}

/// End of one run: the horizon where a net floats at v2, else two detection times.
///
/// A pair that leaves no net floating at v2 drives every net there as the intact cell does,
/// so nothing after the detection time can change its outcome.
pub fn run_stop_s(pair: &Pair, conditions: &Conditions) -> f64 {
    if pair.watched.is_empty() { 2.0 * conditions.detection_s() } else { HORIZON_S * (1.0 + 1e-6) }
}

/// The deck of one group of pairs.
pub fn deck_text(kit: &Kit, plan: &FaultPlan, deck: &DeckPlan, load: &Cell, conditions: &Conditions, bench: &Bench) -> Result<String> {
    let vdd = conditions.corner.vdd;
    let inputs = plan.intact.inputs();
    let net = |name: &str| flat_net("dut", name);
    let output = net(plan.intact.outputs()[0]);

    // Input ramps, their levels set by alterparam
    let mut levels: Vec<String> = (0..inputs.len()).flat_map(|index| [format!("first_{index}=0"), format!("second_{index}=0")]).collect();
    let mut sources = String::new();
    let ramp_end = EDGE_START_S + ramp_s();
    for (index, pin) in inputs.iter().enumerate() {
        sources.push_str(&format!(
            "vin_{pin} {} 0 PWL(0 {{first_{index}}} {} {{first_{index}}} {} {{second_{index}}})\n",
            net(pin),
            seconds(EDGE_START_S),
            seconds(ramp_end)
        ));
    }

    // Held nets start from one level
    let initial = if deck.held.is_empty() {
        String::new()
    } else {
        levels.push("start_level=0".to_string());
        let nodes: Vec<String> = deck.held.iter().map(|held| format!("v({})={{start_level}}", net(held))).collect();
        format!(".ic {}\n", nodes.join(" "))
    };

    let load_lines = load.emit("load", &|pin| match pin {
        "A" => output.clone(),
        "Y" => "load_out".to_string(),
        other => flat_net("load", other),
    });

    // Breakpoints of a source that drives nothing
    let mut grid = String::from("vgrid sharq_grid 0 PWL(0 0");
    for (count, time) in graded_breakpoints(bench.hold_step_s).iter().enumerate() {
        if count % 8 == 0 {
            grid.push_str("\n+");
        }
        grid.push_str(&format!(" {} 0", seconds(*time)));
    }
    grid.push_str(")\n");

    let late = HORIZON_S * (1.0 - SETTLE_SPAN);
    let mut blocks = String::new();
    let mut index = 0;
    for pair_index in &deck.pairs {
        let pair = &plan.pairs[*pair_index];
        for start in pair.starts() {
            blocks.push_str(&format!("* run {index}: {} -> {}{}\n", plan.label(pair.v1), plan.label(pair.v2), start.suffix()));
            for (bit, (first, second)) in plan.vectors[pair.v1].bits.iter().zip(&plan.vectors[pair.v2].bits).enumerate() {
                let level = |on: bool| if on { vdd } else { 0.0 };
                blocks.push_str(&format!("alterparam first_{bit} = {}\n", level(*first)));
                blocks.push_str(&format!("alterparam second_{bit} = {}\n", level(*second)));
            }
            match start {
                Start::Op => {}
                Start::High => blocks.push_str(&format!("alterparam start_level = {vdd}\n")),
                Start::Low => blocks.push_str("alterparam start_level = 0\n"),
            }
            blocks.push_str("reset\n");
            let tstop = run_stop_s(pair, conditions);
            blocks.push_str(&format!("tran 1p {} 0 {}\n", seconds(tstop), seconds(bench.hold_step_s.min(tstop / 50.0))));
            blocks.push_str(&format!("meas tran out_{index} find v({output}) at={}\n", seconds(conditions.detection_s())));
            for (j, watched) in pair.watched.iter().enumerate() {
                let node = net(&watched.net);
                let threshold = watched.direction.threshold_v(vdd, conditions.vtn, conditions.vtp);
                let from = seconds(midpoint_s());
                blocks.push_str(&format!("meas tran held_{index}_{j} find v({node}) at={from}\n"));
                // Leave FROM out of the crossing measures: with it, ngspice 45 misses a last crossing
                // and interpolates a first one from the wrong interval.
                let to = seconds(HORIZON_S);
                blocks.push_str(&format!("meas tran half_{index}_{j} when v({node})={} cross=last to={to}\n", conditions.half()));
                blocks.push_str(&format!("meas tran thr_{index}_{j} when v({node})={threshold} cross=last to={to}\n"));
                blocks.push_str(&format!("meas tran end_{index}_{j} find v({node}) at={}\n", seconds(HORIZON_S)));
                blocks.push_str(&format!("meas tran top_{index}_{j} max v({node}) from={} to={}\n", seconds(late), seconds(HORIZON_S)));
                blocks.push_str(&format!("meas tran bottom_{index}_{j} min v({node}) from={} to={}\n", seconds(late), seconds(HORIZON_S)));
            }
            blocks.push_str(&format!("let sentinel_{index} = v(VDD)[length(time) - 1]\n"));
            blocks.push_str(&format!("let tend_{index} = time[length(time) - 1]\n"));
            blocks.push_str(&format!("print sentinel_{index} tend_{index}\n"));
            blocks.push_str("destroy all\n");
            index += 1;
        }
    }

    deck::fill(
        TEMPLATE,
        &deck::values([
            ("device", plan.device.clone()),
            ("cell", plan.intact.name.clone()),
            ("runs", deck.runs().to_string()),
            ("start", if deck.held.is_empty() { "the operating point".to_string() } else { format!("held levels of {}", deck.held.join(" ")) }),
            ("corner", conditions.corner.name.clone()),
            ("models", kit.model_lines(&conditions.corner)),
            ("vdd", format!("{vdd}")),
            ("levels", levels.join(" ")),
            ("sources", sources),
            ("cell_lines", plan.faulty.emit("dut", &net)),
            ("load_lines", load_lines),
            ("initial", initial),
            ("grid", grid),
            ("blocks", blocks),
        ]),
    )
}

/// Names of the measures that the log says failed (`meas tran NAME ... failed!`).
fn failed_measures(log: &str) -> BTreeSet<String> {
    log.lines()
        .filter(|line| line.trim_end().ends_with("failed!"))
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            match (words.next(), words.next(), words.next()) {
                (Some("meas"), Some("tran"), Some(name)) => Some(name.to_string()),
                _ => None,
            }
        })
        .collect()
}

/// Run one deck and read its rows.
pub fn run_deck(
    kit: &Kit,
    plan: &FaultPlan,
    deck: &DeckPlan,
    load: &Cell,
    fault_free: &[VectorLevels],
    conditions: &Conditions,
    bench: &Bench,
    folder: &Path,
) -> Result<DeckOutcome> {
    let text = deck_text(kit, plan, deck, load, conditions, bench)?;
    let outcome = run::run_job(&Job { folder: folder.to_path_buf(), deck: text }, &kit.pdk_root, &["half_", "thr_"])?;
    read_deck(plan, deck, fault_free, conditions, &outcome)
}

/// Rows of a finished deck. Every run must end at the horizon with its sentinel, and a
/// crossing measure must either give a time or be named as failed in the log.
pub fn read_deck(plan: &FaultPlan, deck: &DeckPlan, fault_free: &[VectorLevels], conditions: &Conditions, outcome: &run::Outcome) -> Result<DeckOutcome> {
    let vdd = conditions.corner.vdd;
    let log_path = outcome.folder.join("run.log");
    let failed = failed_measures(&outcome.log);
    let output = plan.intact.outputs()[0];
    let mut result = DeckOutcome::default();
    let mut index = 0;
    for pair_index in &deck.pairs {
        let pair = &plan.pairs[*pair_index];
        let v1 = plan.label(pair.v1);
        let v2 = plan.label(pair.v2);
        let measured = fault_free[pair.v2].measured.as_ref().context("no fault-free operating point")?;
        let fault_free_of = |net: &str| measured.get(net).copied().with_context(|| format!("no fault-free level of {net} at {v2}"));
        for start in pair.starts() {
            let context = || format!("run {index} ({v1} -> {v2}{}) in {}", start.suffix(), log_path.display());
            let sentinel = outcome.get(&format!("sentinel_{index}")).with_context(context)?;
            if (sentinel - vdd).abs() > 1e-6 * vdd.max(1.0) {
                bail!("sentinel reads {sentinel} instead of {vdd}: {}", context());
            }
            let end = outcome.get(&format!("tend_{index}")).with_context(context)?;
            let tstop = run_stop_s(pair, conditions);
            if end < tstop * (1.0 - 1e-6) {
                bail!("the run ended at {end:e} s, before {tstop:e} s: {}", context());
            }

            // Detection
            let output_v = outcome.get(&format!("out_{index}")).with_context(context)?;
            let fault_free_output = fault_free_of(output)?;
            let row = PairRow {
                cell: plan.intact.name.clone(),
                device: plan.device.clone(),
                v1: v1.clone(),
                v2: v2.clone(),
                start: *start,
                output_v: microvolts(output_v),
                fault_free_v: microvolts(fault_free_output),
                detects: detects(output_v, fault_free_output, vdd),
            };

            // Holding times of the nets left floating whose held level is wrong
            let mut holds = Vec::new();
            for (j, watched) in pair.watched.iter().enumerate() {
                let name = |what: &str| format!("{what}_{index}_{j}");
                let held_v = outcome.get(&name("held")).with_context(context)?;
                let fault_free_v = fault_free_of(&watched.net)?;
                if is_high(held_v, vdd) == is_high(fault_free_v, vdd) {
                    continue;
                }
                let direction = if is_high(held_v, vdd) { Direction::Discharge } else { Direction::Charge };
                if direction != watched.direction {
                    bail!("{} at {v2} is fault-free at {fault_free_v} V, which its switch level contradicts: {}", watched.net, context());
                }
                let crossing = |what: &str| -> Result<Option<f64>> {
                    match outcome.measures.get(&name(what)) {
                        Some(value) => Ok(Some(*value)),
                        None if failed.contains(&name(what)) => Ok(None),
                        None => bail!("measure {} is neither printed nor reported as failed: {}", name(what), context()),
                    }
                };
                let end_v = outcome.get(&name("end")).with_context(context)?;
                let top = outcome.get(&name("top")).with_context(context)?;
                let bottom = outcome.get(&name("bottom")).with_context(context)?;
                let trace = |crossing_s| Trace { held_v, crossing_s, end_v, late_swing_v: top - bottom };
                let threshold_v = direction.threshold_v(vdd, conditions.vtn, conditions.vtp);
                let judge = |level: f64, what: &str| {
                    holding_time(direction, level, &trace(crossing(what)?), vdd, HORIZON_S)
                        .with_context(|| format!("{} to {level} V: {}", watched.net, context()))
                };
                let (half_status, half_s) = judge(conditions.half(), "half")?;
                let (threshold_status, threshold_s) = judge(threshold_v, "thr")?;
                holds.push(HoldRow {
                    cell: plan.intact.name.clone(),
                    device: plan.device.clone(),
                    v1: v1.clone(),
                    v2: v2.clone(),
                    start: *start,
                    held_nets: if *start == Start::Op { String::new() } else { deck.held.join(" ") },
                    net: watched.net.clone(),
                    direction,
                    held_v: microvolts(held_v),
                    fault_free_v: microvolts(fault_free_v),
                    threshold_v: microvolts(threshold_v),
                    half_s: half_s.map(significant),
                    threshold_s: threshold_s.map(significant),
                    end_v: microvolts(end_v),
                    half_status,
                    threshold_status,
                });
            }
            result.runs.push(((*pair_index, *start), row, holds));
            index += 1;
        }
    }
    Ok(result)
}

/// Rows of a whole fault, in pair order and high before low.
#[derive(Debug, Clone, Default)]
pub struct FaultRows {
    pub pairs: Vec<PairRow>,
    pub holds: Vec<HoldRow>,
}

pub fn collect(outcomes: Vec<DeckOutcome>) -> FaultRows {
    let mut runs: Vec<_> = outcomes.into_iter().flat_map(|outcome| outcome.runs).collect();
    runs.sort_by_key(|(key, _, _)| *key);
    let mut rows = FaultRows::default();
    for (_, pair, holds) in runs {
        rows.pairs.push(pair);
        rows.holds.extend(holds);
    }
    rows
}

/// Run every deck of a fault, one after the other, in `folder/DECK`.
pub fn run_fault(
    kit: &Kit,
    plan: &FaultPlan,
    load: &Cell,
    fault_free: &[VectorLevels],
    conditions: &Conditions,
    bench: &Bench,
    folder: &Path,
) -> Result<FaultRows> {
    let outcomes = plan
        .decks()
        .iter()
        .map(|deck| run_deck(kit, plan, deck, load, fault_free, conditions, bench, &folder.join(&deck.name)))
        .collect::<Result<Vec<_>>>()?;
    Ok(collect(outcomes))
}

// Files

pub fn pairs_path(dir: &Path, corner: &str) -> PathBuf {
    dir.join(format!("stuck_open_pairs_{corner}.csv"))
}

pub fn hold_path(dir: &Path, corner: &str) -> PathBuf {
    dir.join(format!("stuck_open_hold_{corner}.csv"))
}

pub fn summary_path(dir: &Path, corner: &str) -> PathBuf {
    dir.join(format!("stuck_open_{corner}.csv"))
}

pub fn sample_path(dir: &Path, corner: &str) -> PathBuf {
    dir.join(format!("hold_sample_{corner}.csv"))
}

/// A file as read: its generator line and its rows with their line numbers.
#[derive(Debug, Clone)]
pub struct Table<T> {
    pub path: PathBuf,
    pub generator: String,
    pub rows: Vec<(u64, T)>,
}

/// Read a file of this command, refusing a missing generator line or header and any garbled row with its file and line.
///
/// Comment lines above the generator line are notes and are passed over.
pub fn read_table<T: DeserializeOwned>(path: &Path, header: &[&str]) -> Result<Table<T>> {
    let label = path.display().to_string();
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {label}"))?;
    let generator = crate::results::preamble(&label, &text, GENERATOR_START, header)?.generator;
    let rows = crate::results::read(path, Some(header))?;
    Ok(Table { path: path.to_path_buf(), generator, rows })
}

fn finite(name: &str, value: f64) -> Result<()> {
    if !value.is_finite() {
        bail!("{name} is not a finite number");
    }
    Ok(())
}

/// A hold row whose times agree with its statuses and whose levels are numbers.
pub fn check_hold_row(row: &HoldRow) -> Result<()> {
    for (name, value) in [("held_v", row.held_v), ("fault_free_v", row.fault_free_v), ("threshold_v", row.threshold_v), ("end_v", row.end_v)] {
        finite(name, value)?;
    }
    for (name, status, time) in [("half", row.half_status, row.half_s), ("threshold", row.threshold_status, row.threshold_s)] {
        match (status, time) {
            (Status::Crossed, Some(time)) if time.is_finite() && time >= 0.0 => {}
            (Status::Crossed, _) => bail!("{name}_status is crossed but {name}_s is not a time"),
            (_, Some(_)) => bail!("{name}_s is given but {name}_status is not crossed"),
            (_, None) => {}
        }
    }
    Ok(())
}

/// A summary row whose counts, flags and pairs agree.
pub fn check_summary_row(row: &SummaryRow) -> Result<()> {
    if row.detecting_pairs > row.pairs {
        bail!("{} detecting pairs of {}", row.detecting_pairs, row.pairs);
    }
    if row.detected != (row.detecting_pairs > 0) || row.detected != row.first_detecting_pair.is_some() {
        bail!("detected, detecting_pairs and first_detecting_pair disagree");
    }
    for (name, time, pair) in [("half", row.shortest_half_s, &row.shortest_half_pair), ("threshold", row.shortest_threshold_s, &row.shortest_threshold_pair)] {
        match (time, pair) {
            (Some(time), Some(_)) if time.is_finite() && time >= 0.0 => {}
            (None, None) => {}
            _ => bail!("shortest_{name}_s and shortest_{name}_pair disagree"),
        }
    }
    Ok(())
}

pub fn read_pairs(path: &Path) -> Result<Table<PairRow>> {
    let table: Table<PairRow> = read_table(path, &PAIRS_HEADER)?;
    for (line, row) in &table.rows {
        finite("output_v", row.output_v).and(finite("fault_free_v", row.fault_free_v)).with_context(|| format!("{}:{line}: the row is refused", path.display()))?;
    }
    Ok(table)
}

pub fn read_holds(path: &Path) -> Result<Table<HoldRow>> {
    let table: Table<HoldRow> = read_table(path, &HOLD_HEADER)?;
    for (line, row) in &table.rows {
        check_hold_row(row).with_context(|| format!("{}:{line}: the row is refused", path.display()))?;
    }
    Ok(table)
}

pub fn read_summary(path: &Path) -> Result<Table<SummaryRow>> {
    let table: Table<SummaryRow> = read_table(path, &SUMMARY_HEADER)?;
    for (line, row) in &table.rows {
        check_summary_row(row).with_context(|| format!("{}:{line}: the row is refused", path.display()))?;
    }
    Ok(table)
}

/// Write rows through a temporary file and a rename.
pub fn write_table<T: Serialize>(path: &Path, generator: &str, rows: &[T]) -> Result<()> {
    crate::results::write_rows(path, generator, rows)
}

/// Rows of other cells already in a file, which a run of some cells keeps.
///
/// A file made with other settings is refused when it holds such rows, so one file never
/// mixes two hold steps. Only the settings of the two generator lines are compared, so rows
/// of another version or commit are kept.
pub fn kept_rows<T: Clone>(table: Option<&Table<T>>, generator: &str, cell_of: impl Fn(&T) -> &str, rerun: &[&str]) -> Result<Vec<T>> {
    let Some(table) = table else { return Ok(Vec::new()) };
    let kept: Vec<T> = table.rows.iter().map(|(_, row)| row).filter(|row| !rerun.contains(&cell_of(row))).cloned().collect();
    if !kept.is_empty() && !crate::results::same_settings(&table.generator, generator, "sharq stuck open") {
        bail!(
            "{}: its rows of other cells were made with other settings ({}); remove it or write elsewhere",
            table.path.display(),
            table.generator
        );
    }
    Ok(kept)
}

/// Sort rows by cell, then device, keeping the order inside each fault.
pub fn sort_by_fault<T>(rows: &mut [T], key: impl Fn(&T) -> (&str, &str)) {
    rows.sort_by(|a, b| key(a).cmp(&key(b)));
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests_support::nand2b;

    fn hold(pair: &str, net: &str, direction: Direction, half_s: Option<f64>, threshold_s: Option<f64>) -> HoldRow {
        let (v1, v2) = pair.split_once(" -> ").unwrap_or((pair, "A_N=0 B=0"));
        let status = |time: Option<f64>| if time.is_some() { Status::Crossed } else { Status::SettlesShort };
        HoldRow {
            cell: "sg13g2_nand2b_1".to_string(),
            device: "MP0".to_string(),
            v1: v1.to_string(),
            v2: v2.to_string(),
            start: Start::Op,
            held_nets: String::new(),
            net: net.to_string(),
            direction,
            held_v: 1.2,
            fault_free_v: 0.0,
            threshold_v: 0.7493,
            half_s,
            threshold_s,
            end_v: 0.1,
            half_status: status(half_s),
            threshold_status: status(threshold_s),
        }
    }

    #[test]
    fn the_ramp_lasts_31_ps_and_crosses_half_at_115_5_ps() {
        println!("ramp {:e} s, 50% at {:e} s", ramp_s(), midpoint_s());
        assert!((ramp_s() - 31e-12).abs() < 1e-18);
        assert!((midpoint_s() - 115.5e-12).abs() < 1e-18);
    }

    #[test]
    fn the_graded_step_keeps_its_share_of_the_time_since_the_edge() {
        let ramp_end = EDGE_START_S + ramp_s();
        for hold in [10e-6, 5e-6] {
            let times = graded_breakpoints(hold);
            let share = hold / GRADED_UNTIL_S;
            println!("{hold:e} s: {} breakpoints, from {:e} to {:e} s", times.len(), times[0], times[times.len() - 1]);

            // One picosecond across the ramp, with the midpoint on the grid
            assert!(times.iter().any(|time| (time - midpoint_s()).abs() < 1e-18));
            for pair in times.windows(2).filter(|pair| pair[1] <= ramp_end) {
                assert!(pair[1] > pair[0] && pair[1] - pair[0] <= RAMP_STEP_S * (1.0 + 1e-9), "{pair:?}");
            }

            // A share of the time since the midpoint after it
            for pair in times.windows(2).filter(|pair| pair[0] > ramp_end) {
                let since = pair[0] - midpoint_s();
                assert!(pair[1] - pair[0] <= share * since * (1.0 + 1e-9) + RAMP_STEP_S);
                assert!(pair[1] - pair[0] <= hold);
            }
            assert!(times[times.len() - 1] - midpoint_s() < GRADED_UNTIL_S);
        }
        assert!(graded_breakpoints(5e-6).len() > graded_breakpoints(10e-6).len());
    }

    #[test]
    fn significant_keeps_six_digits() {
        assert_eq!(significant(1.8121523e-4), 1.81215e-4);
        assert_eq!(significant(9.9999934e-3), 9.99999e-3);
        assert_eq!(significant(9.9999996e-3), 1e-2);
        assert_eq!(significant(0.0), 0.0);
        assert_eq!(microvolts(0.74930000001), 0.7493);
    }

    #[test]
    fn a_plan_cuts_nand2b_mn0_and_runs_every_ordered_pair() {
        let plan = plan_fault(&nand2b(), "MN0").unwrap();
        assert_eq!(plan.pairs.len(), 12);
        // net2 floats wherever A_N=1, so pairs from those vectors start from both held levels
        for pair in &plan.pairs {
            let a_n = plan.vectors[pair.v1].bits[0];
            assert_eq!(pair.held, if a_n { vec!["net2".to_string()] } else { vec![] }, "{pair:?}");
        }
        assert_eq!(plan.held_pairs(), 6);
        assert_eq!(plan.runs(), 18);
        let decks = plan.decks();
        assert_eq!(decks.iter().map(|deck| deck.runs()).sum::<usize>(), 18);
        assert_eq!(decks[0].name, "op");
        assert_eq!(decks[1].held, ["net2"]);
    }

    #[test]
    fn holding_time_counts_from_the_midpoint_and_ends_at_the_horizon() {
        let vdd = 1.2;
        let trace = |crossing_s, end_v| Trace { held_v: 1.25, crossing_s, end_v, late_swing_v: 0.2 };
        let inside = HORIZON_S - 1e-9;
        let (status, time) = holding_time(Direction::Discharge, 0.6, &trace(Some(inside), 0.599), vdd, HORIZON_S).unwrap();
        println!("crossing at {inside:e} s: {status:?} {time:?}");
        assert_eq!(status, Status::Crossed);
        assert!((time.unwrap() - (inside - midpoint_s())).abs() < 1e-15);

        // Just past the horizon the net still lies on its held side and is still moving
        let (status, time) = holding_time(Direction::Discharge, 0.6, &trace(None, 0.601), vdd, HORIZON_S).unwrap();
        println!("crossing just past the horizon: {status:?} {time:?}");
        assert_eq!((status, time), (Status::BeyondHorizon, None));
        let late = holding_time(Direction::Discharge, 0.6, &trace(Some(HORIZON_S + 1e-9), 0.599), vdd, HORIZON_S).unwrap();
        assert_eq!(late, (Status::BeyondHorizon, None));
    }

    #[test]
    fn a_level_just_short_of_a_threshold_settles_short_or_runs_beyond() {
        let vdd = 1.2;
        let threshold = 1.2 - 0.4507;
        let settled = Trace { held_v: 1.25, crossing_s: None, end_v: threshold + 1e-4, late_swing_v: 0.0119 };
        assert_eq!(holding_time(Direction::Discharge, threshold, &settled, vdd, HORIZON_S).unwrap(), (Status::SettlesShort, None));
        let moving = Trace { late_swing_v: 0.0121, ..settled };
        assert_eq!(holding_time(Direction::Discharge, threshold, &moving, vdd, HORIZON_S).unwrap(), (Status::BeyondHorizon, None));

        // A charge just short of |Vtn|
        let charge = Trace { held_v: -0.05, crossing_s: None, end_v: 0.4531, late_swing_v: 0.001 };
        assert_eq!(holding_time(Direction::Charge, 0.4532, &charge, vdd, HORIZON_S).unwrap(), (Status::SettlesShort, None));

        // A dip past the level that recovers is no crossing
        let dip = Trace { crossing_s: Some(2.6e-10), ..settled };
        assert_eq!(holding_time(Direction::Discharge, threshold, &dip, vdd, HORIZON_S).unwrap(), (Status::SettlesShort, None));

        // Past the level at the end without a crossing is a missed measure
        let missed = Trace { end_v: threshold - 1e-4, ..settled };
        assert!(holding_time(Direction::Discharge, threshold, &missed, vdd, HORIZON_S).is_err());
    }

    #[test]
    fn either_threshold_may_come_first() {
        // 1.2 V discharge: VDD − |Vtp| = 0.7493 V lies above VDD/2; 0.6 V: 0.1493 V lies below
        for (vdd, upper_at, lower_at) in [(1.2, 150e-6, 180e-6), (0.6, 120e-6, 140e-6)] {
            let threshold = Direction::Discharge.threshold_v(vdd, 0.4532, 0.4507);
            let (upper, lower) = if threshold > vdd / 2.0 { (threshold, vdd / 2.0) } else { (vdd / 2.0, threshold) };
            let time = |level: f64, at: f64| {
                let trace = Trace { held_v: vdd, crossing_s: Some(at), end_v: 0.0, late_swing_v: 0.0 };
                holding_time(Direction::Discharge, level, &trace, vdd, HORIZON_S).unwrap().1.unwrap()
            };
            let upper_s = time(upper, upper_at);
            let lower_s = time(lower, lower_at);
            println!("{vdd} V discharge: {upper:.4} V after {upper_s:e} s, {lower:.4} V after {lower_s:e} s");
            assert!(upper_s < lower_s);
        }

        // A charge: |Vtn| = 0.4532 V lies below VDD/2 at 1.2 V and above it at 0.6 V
        for (vdd, half_at, threshold_at) in [(1.2, 2e-4, 1e-4), (0.6, 1e-4, 2e-4)] {
            let time = |level: f64, at: f64| {
                let trace = Trace { held_v: 0.0, crossing_s: Some(at), end_v: vdd, late_swing_v: 0.0 };
                holding_time(Direction::Charge, level, &trace, vdd, HORIZON_S).unwrap().1.unwrap()
            };
            let half_s = time(vdd / 2.0, half_at);
            let threshold_s = time(0.4532, threshold_at);
            println!("{vdd} V charge: VDD/2 after {half_s:e} s, |Vtn| after {threshold_s:e} s");
            assert_eq!(half_s < threshold_s, vdd < 1.0);
        }

        // A net already past the threshold at the midpoint that stays there holds it for no time
        let early = Trace { held_v: 0.7, crossing_s: None, end_v: 0.0, late_swing_v: 0.0 };
        assert_eq!(holding_time(Direction::Discharge, 0.7493, &early, 1.2, HORIZON_S).unwrap(), (Status::Crossed, Some(0.0)));
        let before = Trace { crossing_s: Some(90e-12), ..early };
        assert_eq!(holding_time(Direction::Discharge, 0.7493, &before, 1.2, HORIZON_S).unwrap(), (Status::Crossed, Some(0.0)));

        // A last crossing before the midpoint of a net that was short of the level then is refused
        let odd = Trace { held_v: 1.2, crossing_s: Some(90e-12), end_v: 0.0, late_swing_v: 0.0 };
        assert!(holding_time(Direction::Discharge, 0.7493, &odd, 1.2, HORIZON_S).is_err());
    }

    #[test]
    fn detection_compares_sides_of_half_the_supply() {
        assert!(detects(0.0002, 1.2, 1.2));
        assert!(!detects(0.61, 1.2, 1.2));
        assert!(detects(0.59, 1.2, 1.2));
        assert!(!detects(0.0, 0.001, 0.6));
    }

    #[test]
    fn the_shortest_time_is_the_least_in_either_order() {
        let long = hold("A_N=0 B=1", "Y", Direction::Discharge, Some(2e-4), Some(1.5e-4));
        let short = hold("A_N=1 B=1", "Y", Direction::Discharge, Some(1e-4), Some(1.9e-4));
        for rows in [vec![long.clone(), short.clone()], vec![short.clone(), long.clone()]] {
            let summary = summarize("sg13g2_nand2b_1", "MP0", 12, &[], &rows);
            println!("{summary:?}");
            assert_eq!(summary.shortest_half_s, Some(1e-4));
            assert_eq!(summary.shortest_half_pair.as_deref(), Some("A_N=1 B=1 -> A_N=0 B=0"));
            assert_eq!(summary.shortest_threshold_s, Some(1.5e-4));
            assert_eq!(summary.shortest_threshold_pair.as_deref(), Some("A_N=0 B=1 -> A_N=0 B=0"));
        }
        let none = summarize("sg13g2_nand2b_1", "MP0", 12, &[], &[hold("A_N=0 B=1", "Y", Direction::Discharge, None, None)]);
        assert_eq!((none.shortest_half_s, none.shortest_half_pair), (None, None));
    }

    #[test]
    fn a_pair_from_held_levels_detects_only_when_both_runs_do() {
        let run = |v1: &str, start: Start, detects: bool| PairRow {
            cell: "c".to_string(),
            device: "MP0".to_string(),
            v1: v1.to_string(),
            v2: "A=1".to_string(),
            start,
            output_v: 0.0,
            fault_free_v: 1.2,
            detects,
        };
        let runs = [run("A=0", Start::High, true), run("A=0", Start::Low, false), run("B=1", Start::Op, true)];
        let summary = summarize("c", "MP0", 2, &runs, &[]);
        assert_eq!(summary.detecting_pairs, 1);
        assert_eq!(summary.first_detecting_pair.as_deref(), Some("B=1 -> A=1"));
        let both = [run("A=0", Start::High, true), run("A=0", Start::Low, true)];
        assert_eq!(summarize("c", "MP0", 2, &both, &[]).detecting_pairs, 1);
    }

    #[test]
    fn the_sample_picks_the_shortest_discharge_charge_and_internal_net_in_either_order() {
        let rows = vec![
            hold("A_N=1 B=1 -> A_N=0 B=1", "Y", Direction::Discharge, Some(3e-4), None),
            hold("A_N=0 B=1 -> A_N=0 B=0", "Y", Direction::Discharge, Some(2e-4), Some(1e-4)),
            hold("A_N=1 B=0 -> A_N=0 B=0", "Y", Direction::Charge, Some(5e-5), Some(6e-5)),
            hold("A_N=1 B=1 -> A_N=0 B=0", "Y", Direction::Charge, Some(4e-5), None),
            hold("A_N=0 B=1 -> A_N=1 B=1", "net2", Direction::Discharge, Some(4e-4), Some(4.5e-4)),
            hold("A_N=0 B=0 -> A_N=1 B=1", "net2", Direction::Discharge, Some(3.5e-4), Some(3.6e-4)),
        ];
        let mut reversed = rows.clone();
        reversed.reverse();
        for rows in [rows, reversed] {
            let sample = sample_of_cell(&rows, &["Y"], 1e-9);
            let picked: Vec<String> = sample.iter().map(|row| format!("{} {}", row.pair_label(), row.net)).collect();
            println!("{picked:?}");
            assert_eq!(sample.len(), 4);
            for expected in [
                "A_N=0 B=1 -> A_N=0 B=0 Y",
                "A_N=1 B=1 -> A_N=0 B=0 Y",
                "A_N=0 B=0 -> A_N=1 B=1 net2",
                "A_N=1 B=1 -> A_N=0 B=1 Y",
            ] {
                assert!(picked.iter().any(|row| row == expected), "{expected} missing from {picked:?}");
            }
        }
    }

    #[test]
    fn the_sample_passes_over_times_within_the_clock_period() {
        let rows = vec![
            hold("A_N=1 B=0 -> A_N=0 B=0", "net1", Direction::Charge, Some(6.4e-11), Some(4.3e-11)),
            hold("A_N=0 B=1 -> A_N=0 B=0", "Y", Direction::Charge, Some(1.808e-4), Some(9.08e-5)),
        ];
        let sample = sample_of_cell(&rows, &["Y"], 1e-9);
        let picked: Vec<String> = sample.iter().map(|row| format!("{} {}", row.pair_label(), row.net)).collect();
        println!("{picked:?}");
        assert_eq!(picked, ["A_N=0 B=1 -> A_N=0 B=0 Y"]);

        // Just longer than the period, the internal net is the shortest charge
        let sample = sample_of_cell(&rows, &["Y"], 4.29e-11);
        assert_eq!(sample.len(), 1);
        assert_eq!(sample[0].net, "net1");
        let sample = sample_of_cell(&rows, &["Y"], 6.4e-11);
        assert_eq!(sample[0].net, "Y");
    }

    #[test]
    fn a_tie_on_time_puts_the_first_row_in_the_sample_in_either_order() {
        // Two MP0 rows of sg13g2_nand2b_1 at 1.2 V print the same 9.06559e-05 s
        let first = hold("A_N=0 B=1 -> A_N=0 B=0", "Y", Direction::Discharge, Some(1.2e-4), Some(9.06559e-5));
        let second = hold("A_N=1 B=1 -> A_N=0 B=0", "Y", Direction::Discharge, Some(1.3e-4), Some(9.06559e-5));
        for rows in [[first.clone(), second.clone()], [second, first]] {
            let sample = sample_of_cell(&rows, &["Y"], 1e-9);
            let picked: Vec<String> = sample.iter().map(|row| row.pair_label()).collect();
            println!("{:?} gives {picked:?}", rows.iter().map(HoldRow::pair_label).collect::<Vec<_>>());
            assert_eq!(picked, [rows[0].pair_label()]);
        }
    }

    #[test]
    fn a_sample_is_refused_only_when_the_folder_holds_the_whole_library() {
        let outputs: BTreeMap<String, Vec<String>> = [("sg13g2_nand2b_1".to_string(), vec!["Y".to_string()])].into();
        let charge = hold("A_N=1 B=0", "Y", Direction::Charge, None, Some(2e-4));
        let internal = hold("A_N=1 B=1", "net2", Direction::Charge, Some(3e-4), None);
        let short = [charge.clone(), internal.clone()];
        let summary = |cells: &[&str]| -> Vec<SummaryRow> {
            cells
                .iter()
                .map(|cell| SummaryRow {
                    cell: cell.to_string(),
                    device: "MP0".to_string(),
                    pairs: 12,
                    detecting_pairs: 0,
                    detected: false,
                    first_detecting_pair: None,
                    shortest_half_s: None,
                    shortest_half_pair: None,
                    shortest_threshold_s: None,
                    shortest_threshold_pair: None,
                })
                .collect()
        };

        // One cell, five and six of the library
        let verdict = judge_sample("typ_0p60V_25C", &short, &outputs, &summary(&["sg13g2_nand2b_1"]));
        println!("{verdict:?}");
        let SampleVerdict::NotFormed(reason) = verdict else { panic!("{verdict:?}") };
        assert!(reason.contains("holds 1 of its 6 cells") && reason.contains("lacks a finite discharge"), "{reason}");
        let five: Vec<&str> = STUDY_CELLS.iter().copied().filter(|cell| *cell != "sg13g2_inv_8").collect();
        let verdict = judge_sample("typ_0p60V_25C", &short, &outputs, &summary(&five));
        let SampleVerdict::NotFormed(reason) = verdict else { panic!("{verdict:?}") };
        assert!(reason.contains("holds 5 of its 6 cells (without sg13g2_inv_8)"), "{reason}");
        let verdict = judge_sample("typ_0p60V_25C", &short, &outputs, &summary(&STUDY_CELLS));
        println!("{verdict:?}");
        let SampleVerdict::Refused(error) = verdict else { panic!("{verdict:?}") };
        assert!(error.to_string().contains("lacks a finite discharge"), "{error}");

        // A sample that meets the rule is formed from part of the library too
        let discharge = hold("A_N=0 B=1", "Y", Direction::Discharge, Some(1e-4), None);
        let whole = [discharge, charge, internal];
        for cells in [&["sg13g2_nand2b_1"][..], &STUDY_CELLS[..]] {
            assert!(matches!(judge_sample("typ_1p20V_25C", &whole, &outputs, &summary(cells)), SampleVerdict::Formed));
        }
    }

    #[test]
    fn a_hold_step_outside_the_range_is_refused() {
        assert!(check_hold_step(LEAST_HOLD_STEP_S).is_ok());
        let error = check_hold_step(LEAST_HOLD_STEP_S * 0.999).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("Timestep too small"), "{error}");
        assert!(check_hold_step(largest_hold_step_s()).is_ok());
        assert!(check_hold_step(largest_hold_step_s() * 1.001).is_err());
        for bad in [0.0, -1e-6, f64::NAN, f64::INFINITY] {
            assert!(check_hold_step(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn a_sample_without_a_finite_discharge_charge_or_internal_net_fails() {
        let outputs: BTreeMap<String, Vec<String>> = [("sg13g2_nand2b_1".to_string(), vec!["Y".to_string()])].into();
        let discharge = hold("A_N=0 B=1", "Y", Direction::Discharge, Some(1e-4), None);
        let charge = hold("A_N=1 B=0", "Y", Direction::Charge, None, Some(2e-4));
        let internal = hold("A_N=1 B=1", "net2", Direction::Discharge, None, None);
        let whole = [discharge.clone(), charge.clone(), internal.clone()];
        assert!(check_sample("typ_1p20V_25C", &whole, &outputs).is_ok());
        for (left_out, missing) in [(0, "a finite discharge"), (1, "a finite charge"), (2, "an internal net")] {
            let rows: Vec<HoldRow> = whole.iter().enumerate().filter(|(index, _)| *index != left_out).map(|(_, row)| row.clone()).collect();
            let error = check_sample("typ_0p60V_25C", &rows, &outputs).unwrap_err().to_string();
            println!("{error}");
            assert!(error.contains(missing) && error.contains("typ_0p60V_25C"), "{error}");
        }

        // A discharge that crosses nothing is not finite
        let open_discharge = hold("A_N=0 B=1", "Y", Direction::Discharge, None, None);
        let error = check_sample("typ_0p60V_25C", &[open_discharge, charge, internal], &outputs).unwrap_err().to_string();
        assert!(error.contains("a finite discharge"), "{error}");
    }

    #[test]
    fn a_rerun_keeps_rows_of_other_cells_and_refuses_other_settings() {
        let generator = Bench::default().generator(HOLD_WHAT);
        let mut other_cell = hold("A=0 B=0 C=0 -> A=1 B=0 C=0", "Y", Direction::Discharge, None, Some(1.85e-4));
        other_cell.cell = "sg13g2_nor3_2".to_string();
        let table = Table {
            path: PathBuf::from("stuck_open_hold_typ_1p20V_25C.csv"),
            generator: generator.clone(),
            rows: vec![(3, hold("A_N=0 B=1 -> A_N=0 B=0", "Y", Direction::Charge, Some(1.8e-4), Some(9e-5))), (4, other_cell.clone())],
        };
        let cell_of = |row: &HoldRow| row.cell.clone();
        let kept = kept_rows(Some(&table), &generator, |row| row.cell.as_str(), &["sg13g2_nand2b_1"]).unwrap();
        assert_eq!(kept.iter().map(cell_of).collect::<Vec<_>>(), ["sg13g2_nor3_2"]);

        // Rows made with another hold step are not mixed in
        let coarse = Bench { hold_step_s: 10e-6 }.generator(HOLD_WHAT);
        let error = kept_rows(Some(&table), &coarse, |row| row.cell.as_str(), &["sg13g2_nand2b_1"]).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("other settings"), "{error}");
        let all = kept_rows(Some(&table), &coarse, |row| row.cell.as_str(), &["sg13g2_nand2b_1", "sg13g2_nor3_2"]).unwrap();
        assert!(all.is_empty());
        assert!(kept_rows::<HoldRow>(None, &coarse, |row| row.cell.as_str(), &[]).unwrap().is_empty());
    }

    #[test]
    fn rows_of_another_version_or_commit_are_kept_and_other_settings_refused() {
        let corner = Corner { name: "typ_1p20V_25C".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 };
        let ours = Bench::default().generator_at(HOLD_WHAT, &corner);
        let older = ours.replace(&format!(" {} from commit {} ", crate::results::VERSION, crate::results::commit_word()), " 0.0.9 from commit 0123456789ab ");
        assert_ne!(older, ours);

        // The published form, without version, commit or corner
        let published = "# Generated by sharq stuck open (holding times of the nets that each fault leaves floating; hold step 5e-6 s graded over the first 1e-4 s, horizon 1e-2 s, clock period from a chain of depth 4); do not edit";
        let mut other_cell = hold("A=0 B=0 C=0 -> A=1 B=0 C=0", "Y", Direction::Discharge, None, Some(1.85e-4));
        other_cell.cell = "sg13g2_nor3_2".to_string();
        for found in [published, older.as_str(), ours.as_str()] {
            println!("kept under {found}");
            let table = Table { path: PathBuf::from("hold.csv"), generator: found.to_string(), rows: vec![(3, other_cell.clone())] };
            let kept = kept_rows(Some(&table), &Bench::default().generator(HOLD_WHAT), |row| row.cell.as_str(), &["sg13g2_nand2b_1"]).unwrap();
            assert_eq!(kept.len(), 1);

            // Another hold step is refused under every form
            let coarse = Bench { hold_step_s: 10e-6 }.generator_at(HOLD_WHAT, &corner);
            let error = kept_rows(Some(&table), &coarse, |row| row.cell.as_str(), &["sg13g2_nand2b_1"]).unwrap_err().to_string();
            assert!(error.contains("other settings"), "{error}");
        }

        // Another kind of file and a garbled line are refused
        for found in [Bench::default().generator(SUMMARY_WHAT), ours.replace("; do not edit", "")] {
            let table = Table { path: PathBuf::from("hold.csv"), generator: found, rows: vec![(3, other_cell.clone())] };
            assert!(kept_rows(Some(&table), &ours, |row| row.cell.as_str(), &["sg13g2_nand2b_1"]).is_err());
        }
    }

    #[test]
    fn a_rewrite_of_equal_rows_keeps_the_header_and_a_change_takes_ours() {
        let corner = Corner { name: "typ_0p60V_25C".to_string(), process: "tt".to_string(), vdd: 0.6, temp: 25.0 };
        let rows = vec![hold("A_N=0 B=1 -> A_N=0 B=0", "Y", Direction::Charge, Some(1.80806e-4), Some(9.08132e-5))];
        let path = std::env::temp_dir().join(format!("sharq_stuck_open_kept_{}.csv", std::process::id()));
        let ours = Bench::default().generator_at(HOLD_WHAT, &corner);
        let older = ours.replace(&format!(" {} from commit {} ", crate::results::VERSION, crate::results::commit_word()), " 0.0.9 from commit 0123456789ab ");
        write_table(&path, &older, &rows).unwrap();
        let found = fs::read_to_string(&path).unwrap();
        assert!(found.starts_with(&older));

        // Equal rows leave the file as it is
        println!("rewrite with equal rows");
        write_table(&path, &ours, &rows).unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), found);
        read_holds(&path).unwrap();

        // A changed row takes this binary's line
        println!("rewrite with one time changed");
        let mut changed = rows.clone();
        changed[0].half_s = Some(1.80807e-4);
        write_table(&path, &ours, &changed).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        fs::remove_file(&path).unwrap();
        assert!(text.starts_with(&format!("{ours}\n")), "{text}");
        assert!(ours.contains(" for typ_0p60V_25C, supply 0.60 V, process tt, 25 °C (holding times"), "{ours}");
    }

    #[test]
    fn hold_rows_written_are_rows_read() {
        let rows = vec![
            hold("A_N=0 B=1 -> A_N=0 B=0", "Y", Direction::Charge, Some(1.80806e-4), Some(9.08132e-5)),
            hold("A_N=1 B=0 -> A_N=0 B=0", "net2", Direction::Charge, None, None),
        ];
        let path = std::env::temp_dir().join(format!("sharq_stuck_open_hold_{}.csv", std::process::id()));
        let generator = Bench::default().generator(HOLD_WHAT);
        write_table(&path, &generator, &rows).unwrap();
        let table = read_holds(&path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        fs::remove_file(&path).unwrap();
        println!("{text}");
        assert!(text.starts_with(&format!("{generator}\n{}\n", HOLD_HEADER.join(","))));
        assert_eq!(table.rows.iter().map(|(_, row)| row.clone()).collect::<Vec<_>>(), rows);
        assert_eq!(table.rows[1].0, 4);
    }

    #[test]
    fn hold_rows_with_times_that_contradict_their_status_are_refused() {
        let mut row = hold("A_N=0 B=1", "Y", Direction::Discharge, Some(1e-4), None);
        assert!(check_hold_row(&row).is_ok());
        row.half_status = Status::BeyondHorizon;
        assert!(check_hold_row(&row).is_err());
        row.half_status = Status::Crossed;
        row.threshold_status = Status::Crossed;
        assert!(check_hold_row(&row).is_err());
    }

    /// A hold file of the given lines above two rows, and the reader's answer.
    fn read_hold_text(name: &str, top: &[&str]) -> (String, Result<Table<HoldRow>>) {
        let rows = vec![
            hold("A_N=0 B=1 -> A_N=0 B=0", "Y", Direction::Charge, Some(1.80806e-4), Some(9.08132e-5)),
            hold("A_N=1 B=0 -> A_N=0 B=0", "net2", Direction::Charge, None, None),
        ];
        let mut body = Vec::new();
        let mut writer = csv::WriterBuilder::new().has_headers(false).from_writer(&mut body);
        for row in &rows {
            writer.serialize(row).unwrap();
        }
        writer.flush().unwrap();
        drop(writer);
        let text = format!("{}\n{}", top.join("\n"), String::from_utf8(body).unwrap());
        let path = std::env::temp_dir().join(format!("sharq_stuck_open_{name}_{}.csv", std::process::id()));
        fs::write(&path, &text).unwrap();
        let read = read_holds(&path);
        fs::remove_file(&path).unwrap();
        println!("{text}");
        (path.display().to_string(), read)
    }

    #[test]
    fn a_note_above_the_generator_line_is_passed_over() {
        let generator = Bench::default().generator(HOLD_WHAT);
        let header = HOLD_HEADER.join(",");
        let (_, read) = read_hold_text("note_above", &["# Test input: two rows", &generator, &header]);
        let table = read.unwrap();
        assert_eq!(table.generator, generator);
        assert_eq!(table.rows.iter().map(|(line, _)| *line).collect::<Vec<_>>(), [4, 5]);

        // Rows keep their own line numbers in a refusal
        let (path, read) = read_hold_text("note_above_garbled", &["# Test input: two rows", "# with a second note", &generator, &header, "sg13g2_nand2b_1,MP0,x"]);
        let error = format!("{:#}", read.unwrap_err());
        println!("{error}");
        assert!(error.contains(&format!("{path}:5: the row is garbled")), "{error}");
    }

    #[test]
    fn a_note_without_the_generator_line_is_refused() {
        let header = HOLD_HEADER.join(",");
        let (path, read) = read_hold_text("note_alone", &["# Test input: two rows", &header]);
        let error = format!("{:#}", read.unwrap_err());
        println!("{error}");
        assert!(error.contains(&format!("{path}:2: no generator line of sharq stuck open")), "{error}");

        // Another command's generator line is no note
        let (path, read) = read_hold_text("other_generator", &["# Test input: two rows", "# Generated by sharq vth (constant-current threshold voltages, each checked by an operating point); do not edit", &header]);
        let error = format!("{:#}", read.unwrap_err());
        println!("{error}");
        assert!(error.contains(&format!("{path}:2: the generator line is not that of sharq stuck open")), "{error}");
    }

    #[test]
    fn a_note_between_the_generator_line_and_the_header_is_refused() {
        let generator = Bench::default().generator(HOLD_WHAT);
        let header = HOLD_HEADER.join(",");
        let (path, read) = read_hold_text("note_below", &[&generator, "# Test input: two rows", &header]);
        let error = format!("{:#}", read.unwrap_err());
        println!("{error}");
        assert!(error.contains(&format!("{path}:2: the header is not {header}: # Test input")), "{error}");
    }
}
