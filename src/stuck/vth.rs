//! Threshold voltages by constant current

use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

use crate::deck;
use crate::kit::{self, Corner, Kit};
use crate::run::{self, Job};
use crate::study::{Study, runs_folder};

/// Gate sweeps of both devices.
pub const SWEEP: &str = include_str!("../../templates/vth_sweep.sp");
/// Operating point at the reported thresholds.
pub const CHECK: &str = include_str!("../../templates/vth_check.sp");

/// Criterion current per square of channel: I = 100 nA × W/L.
pub const NA_PER_SQUARE: f64 = 100.0;

/// Largest deviation, in percent, of the check's drain current from the criterion.
pub const CHECK_BOUND_PCT: f64 = 10.0;

/// What a thresholds file holds, for its generator line.
pub const WHAT: &str = "constant-current threshold voltages, each checked by an operating point";

/// First line of a thresholds file: each process and temperature with the corners it serves.
pub fn generator(published: &[Published]) -> String {
    let groups: Vec<String> = published
        .iter()
        .map(|entry| format!("process {} at {} °C, serving {}", entry.thresholds.process, entry.thresholds.temp_c, entry.corners.join(" ")))
        .collect();
    crate::results::generator_line("vth", &format!("for {}", groups.join("; ")), WHAT)
}

/// Columns of thresholds.csv, in order.
pub const HEADER: [&str; 11] = [
    "process",
    "temp_c",
    "device",
    "w_um",
    "l_um",
    "vds_v",
    "criterion_na",
    "vth_v",
    "check_id_na",
    "check_error_pct",
    "corners",
];

/// The two device types measured.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Device {
    Nmos,
    Pmos,
}

impl Device {
    pub const BOTH: [Device; 2] = [Device::Nmos, Device::Pmos];

    /// The kit's subcircuit name.
    pub fn model(self) -> &'static str {
        match self {
            Device::Nmos => "sg13_lv_nmos",
            Device::Pmos => "sg13_lv_pmos",
        }
    }

    pub fn parse(text: &str) -> Option<Device> {
        Device::BOTH.into_iter().find(|device| device.model() == text)
    }

    /// Suffix of the device's measures in the decks.
    fn tag(self) -> &'static str {
        match self {
            Device::Nmos => "n",
            Device::Pmos => "p",
        }
    }

    /// Sign of the gate and drain voltages: up for the NMOS, down for the PMOS.
    fn sign(self) -> f64 {
        match self {
            Device::Nmos => 1.0,
            Device::Pmos => -1.0,
        }
    }
}

impl fmt::Display for Device {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.pad(self.model())
    }
}

/// The bench of one device and its gate sweep.
#[derive(Debug, Clone, PartialEq)]
pub struct Bench {
    pub w_um: f64,
    pub l_um: f64,
    /// Drain-source voltage magnitude
    pub vds_v: f64,
    /// The gate is swept from 0 to this magnitude
    pub vgs_max_v: f64,
    pub step_v: f64,
}

impl Default for Bench {
    fn default() -> Bench {
        Bench {
            w_um: 1.0,
            l_um: 0.13,
            vds_v: 0.05,
            vgs_max_v: 1.2,
            step_v: 0.001,
        }
    }
}

impl Bench {
    pub fn criterion_na(&self) -> f64 {
        criterion_na(self.w_um, self.l_um)
    }
}

/// The constant-current criterion in nA: 100 nA × W/L.
pub fn criterion_na(w_um: f64, l_um: f64) -> f64 {
    NA_PER_SQUARE * w_um / l_um
}

/// Deviation of a drain current from the criterion, in percent.
pub fn check_error_pct(id_na: f64, criterion_na: f64) -> f64 {
    (id_na - criterion_na) / criterion_na * 100.0
}

/// Whether a deviation lies within the bound (exactly 10% passes).
pub fn within_bound(error_pct: f64) -> bool {
    error_pct.is_finite() && error_pct.abs() <= CHECK_BOUND_PCT
}

/// The deviation of a check, or a refusal that names the device, process and temperature.
pub fn judge(device: Device, process: &str, temp_c: f64, id_na: f64, criterion_na: f64) -> Result<f64> {
    let error = check_error_pct(id_na, criterion_na);
    if !within_bound(error) {
        bail!(
            "{device} ({process}, {temp_c} °C): the drain current at the reported threshold is {id_na:.2} nA, \
             {error:+.2}% from the criterion {criterion_na:.2} nA, past the {CHECK_BOUND_PCT}% bound of the check"
        );
    }
    Ok(error)
}

/// One device's threshold and its check.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub device: Device,
    /// |Vth| in V, rounded to 0.1 mV
    pub vth_v: f64,
    /// Drain current of the operating point at the reported threshold, in nA
    pub check_id_na: f64,
    /// Its deviation from the criterion, in percent
    pub check_error_pct: f64,
}

/// |Vtn| and |Vtp| at one process and temperature, both checked.
#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub process: String,
    pub temp_c: f64,
    pub w_um: f64,
    pub l_um: f64,
    pub vds_v: f64,
    pub criterion_na: f64,
    pub n: Measured,
    pub p: Measured,
}

impl Thresholds {
    /// |Vtn| in V.
    pub fn vtn(&self) -> f64 {
        self.n.vth_v
    }

    /// |Vtp| in V.
    pub fn vtp(&self) -> f64 {
        self.p.vth_v
    }

    pub fn device(&self, device: Device) -> &Measured {
        match device {
            Device::Nmos => &self.n,
            Device::Pmos => &self.p,
        }
    }
}

/// Measure |Vtn| and |Vtp| on the standard bench, with the check made.
///
/// The sweep runs in `folder/sweep` and the check in `folder/check`.
pub fn measure(kit: &Kit, process: &str, temp_c: f64, folder: &Path) -> Result<Thresholds> {
    measure_with(kit, &Bench::default(), process, temp_c, folder)
}

/// Measure on a given bench; fails when a sweep never reaches the criterion or a check is off by more than 10%.
pub fn measure_with(kit: &Kit, bench: &Bench, process: &str, temp_c: f64, folder: &Path) -> Result<Thresholds> {
    let swept = sweep(kit, bench, process, temp_c, &folder.join("sweep"))?;
    let check_folder = folder.join("check");
    let checked = check_point(kit, bench, process, temp_c, swept.vtn_v, swept.vtp_v, &check_folder)?;
    let criterion = bench.criterion_na();
    let mut measured = Vec::new();
    for device in Device::BOTH {
        let (vth, id) = match device {
            Device::Nmos => (swept.vtn_v, checked.id_n_na),
            Device::Pmos => (swept.vtp_v, checked.id_p_na),
        };
        let error = judge(device, process, temp_c, id, criterion)
            .with_context(|| format!("check of the thresholds in {}", check_folder.join("run.log").display()))?;
        measured.push(Measured {
            device,
            vth_v: vth,
            check_id_na: round(id, 2),
            check_error_pct: round(error, 3),
        });
    }
    let p = measured.pop().expect("pmos");
    let n = measured.pop().expect("nmos");
    Ok(Thresholds {
        process: process.to_string(),
        temp_c,
        w_um: bench.w_um,
        l_um: bench.l_um,
        vds_v: bench.vds_v,
        criterion_na: round(criterion, 2),
        n,
        p,
    })
}

/// Thresholds of one sweep, as reported (magnitudes rounded to 0.1 mV).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Swept {
    pub vtn_v: f64,
    pub vtp_v: f64,
}

/// Model lines of a process and temperature.
fn model_lines(kit: &Kit, process: &str, temp_c: f64) -> String {
    format!(".lib {} mos_{process}\n.temp {temp_c}\n", kit.mos_corners().display())
}

/// Sweep each gate away from 0 and read where the drain current first reaches the criterion.
///
/// A sweep that never reaches it, or that starts above it, is refused.
pub fn sweep(kit: &Kit, bench: &Bench, process: &str, temp_c: f64, folder: &Path) -> Result<Swept> {
    let criterion = bench.criterion_na();
    let text = deck::fill(
        SWEEP,
        &deck::values([
            ("process", process.to_string()),
            ("temp", format!("{temp_c}")),
            ("models", model_lines(kit, process, temp_c)),
            ("w_um", format!("{}", bench.w_um)),
            ("l_um", format!("{}", bench.l_um)),
            ("vds", format!("{}", bench.vds_v)),
            ("vgs_max", format!("{}", bench.vgs_max_v)),
            ("step", format!("{}", bench.step_v)),
            ("criterion", format!("{:e}", criterion * 1e-9)),
        ]),
    )?;
    let job = Job {
        folder: folder.to_path_buf(),
        deck: text,
    };
    // Expect the WHEN error of a sweep that misses the criterion, and refuse it below with the currents reached
    let outcome = run::run_job(&job, &kit.pdk_root, &["vth_n", "vth_p"])?;
    let log = folder.join("run.log");
    let mut found = Vec::new();
    for device in Device::BOTH {
        let tag = device.tag();
        let first = outcome.get(&format!("id_{tag}_first"))? * 1e9;
        let top = outcome.get(&format!("id_{tag}_top"))? * 1e9;
        let range = format!("the gate sweep from 0 to {} V", device.sign() * bench.vgs_max_v);
        let currents = format!("drain current {first:.3} nA at 0 V, {top:.3} nA at most");
        if first >= criterion {
            bail!(
                "{device} ({process}, {temp_c} °C): {range} starts above the criterion {criterion:.2} nA ({currents}); see {}",
                log.display()
            );
        }
        let Some(vth) = outcome.measures.get(&format!("vth_{tag}")).copied() else {
            bail!(
                "{device} ({process}, {temp_c} °C): {range} never reaches the criterion {criterion:.2} nA ({currents}); see {}",
                log.display()
            );
        };
        let magnitude = vth * device.sign();
        if !(magnitude > 0.0 && magnitude <= bench.vgs_max_v) {
            bail!(
                "{device} ({process}, {temp_c} °C): the criterion is met at {vth} V, outside {range}; see {}",
                log.display()
            );
        }
        found.push(round(magnitude, 4));
    }
    Ok(Swept {
        vtn_v: found[0],
        vtp_v: found[1],
    })
}

/// Drain currents of the operating-point check, in nA, in the conducting sense.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Checked {
    pub id_n_na: f64,
    pub id_p_na: f64,
}

/// Operating point of both devices with |Vgs| at the given thresholds and |Vds| of the bench.
pub fn check_point(
    kit: &Kit,
    bench: &Bench,
    process: &str,
    temp_c: f64,
    vgs_n: f64,
    vgs_p: f64,
    folder: &Path,
) -> Result<Checked> {
    let text = deck::fill(
        CHECK,
        &deck::values([
            ("process", process.to_string()),
            ("temp", format!("{temp_c}")),
            ("models", model_lines(kit, process, temp_c)),
            ("w_um", format!("{}", bench.w_um)),
            ("l_um", format!("{}", bench.l_um)),
            ("vds", format!("{}", bench.vds_v)),
            ("vgs_n", format!("{vgs_n}")),
            ("vgs_p", format!("{vgs_p}")),
        ]),
    )?;
    let job = Job {
        folder: folder.to_path_buf(),
        deck: text,
    };
    let outcome = run::run_job(&job, &kit.pdk_root, &[])?;
    Ok(Checked {
        id_n_na: outcome.get("check_id_n")? * 1e9,
        id_p_na: outcome.get("check_id_p")? * 1e9,
    })
}

/// Corners that share a process and temperature, and so one measurement.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub process: String,
    pub temp_c: f64,
    pub corners: Vec<String>,
}

/// One group a distinct (process, temperature), in the order the corners first name them.
pub fn group_corners(corners: &[Corner]) -> Vec<Group> {
    let mut groups: Vec<Group> = Vec::new();
    for corner in corners {
        match groups
            .iter_mut()
            .find(|group| group.process == corner.process && group.temp_c == corner.temp)
        {
            Some(group) => {
                if !group.corners.contains(&corner.name) {
                    group.corners.push(corner.name.clone());
                }
            }
            None => groups.push(Group {
                process: corner.process.clone(),
                temp_c: corner.temp,
                corners: vec![corner.name.clone()],
            }),
        }
    }
    groups
}

/// Run folder name of a process and temperature: `tt_25C`, `ss_125C`, `ff_m40C`.
pub fn folder_name(process: &str, temp_c: f64) -> String {
    let temp = format!("{temp_c}").replace('-', "m").replace('.', "p");
    format!("{process}_{temp}C")
}

/// Thresholds with the corners they serve.
#[derive(Debug, Clone, PartialEq)]
pub struct Published {
    pub thresholds: Thresholds,
    pub corners: Vec<String>,
}

/// The thresholds that serve `corner`.
pub fn for_corner<'a>(published: &'a [Published], corner: &str) -> Result<&'a Thresholds> {
    published
        .iter()
        .find(|entry| entry.corners.iter().any(|name| name == corner))
        .map(|entry| &entry.thresholds)
        .with_context(|| format!("no thresholds serve the corner {corner}"))
}

/// One line of thresholds.csv.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Row {
    pub process: String,
    pub temp_c: f64,
    pub device: String,
    pub w_um: f64,
    pub l_um: f64,
    pub vds_v: f64,
    pub criterion_na: f64,
    pub vth_v: f64,
    pub check_id_na: f64,
    pub check_error_pct: f64,
    pub corners: String,
}

/// Rows of the file: the NMOS then the PMOS of each (process, temperature).
pub fn rows(published: &[Published]) -> Vec<Row> {
    let mut rows = Vec::new();
    for entry in published {
        let t = &entry.thresholds;
        for device in Device::BOTH {
            let measured = t.device(device);
            rows.push(Row {
                process: t.process.clone(),
                temp_c: t.temp_c,
                device: device.model().to_string(),
                w_um: t.w_um,
                l_um: t.l_um,
                vds_v: t.vds_v,
                criterion_na: t.criterion_na,
                vth_v: measured.vth_v,
                check_id_na: measured.check_id_na,
                check_error_pct: measured.check_error_pct,
                corners: entry.corners.join(" "),
            });
        }
    }
    rows
}

/// Write thresholds.csv through a temporary file and a rename.
pub fn write_thresholds(path: &Path, published: &[Published]) -> Result<()> {
    crate::results::write_rows(path, &generator(published), rows(published))
}

/// Read thresholds.csv, refusing a garbled or incomplete file with its file and line.
///
/// The file must start with the generator line and the header, with only comment lines
/// above the generator line; every row must hold the standard bench, its criterion, a
/// positive threshold and a check within 10% that agrees with its current; and every
/// (process, temperature) must have exactly one NMOS and one PMOS row serving the same
/// corners.
pub fn read_thresholds(path: &Path) -> Result<Vec<Published>> {
    let label = path.display().to_string();
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {label}"))?;
    let header_line = crate::results::preamble(&label, &text, "# Generated by sharq vth", &HEADER)?.header_line;

    let mut reader = csv::ReaderBuilder::new()
        .comment(Some(b'#'))
        .from_reader(text.as_bytes());
    let headers = reader.headers().with_context(|| format!("{label}:{header_line}: the header is garbled"))?.clone();
    let bench = Bench::default();
    // Collect rows by process and temperature
    let mut found: BTreeMap<(String, u64), BTreeMap<Device, (u64, Row)>> = BTreeMap::new();
    let mut order: Vec<(String, u64)> = Vec::new();
    for record in reader.records() {
        let line = match &record {
            Ok(record) => record.position().map(|position| position.line()),
            Err(error) => error.position().map(|position| position.line()),
        };
        let line = line.unwrap_or(0);
        let where_ = format!("{label}:{line}");
        let row: Row = record
            .and_then(|record| record.deserialize(Some(&headers)))
            .with_context(|| format!("{where_}: the row is garbled"))?;
        let device = check_row(&row, &bench).with_context(|| format!("{where_}: the row is refused"))?;
        let key = (row.process.clone(), row.temp_c.to_bits());
        if !found.contains_key(&key) {
            order.push(key.clone());
        }
        let devices = found.entry(key).or_default();
        if let Some((earlier, _)) = devices.get(&device) {
            bail!("{where_}: {device} at {} and {} °C is given again (first on line {earlier})", row.process, row.temp_c);
        }
        devices.insert(device, (line, row));
    }
    if order.is_empty() {
        bail!("{label}: the file holds no rows; it is incomplete");
    }

    let mut published: Vec<Published> = Vec::new();
    for key in order {
        let devices = &found[&key];
        let present = |device: Device| devices.get(&device);
        let (n, p) = match (present(Device::Nmos), present(Device::Pmos)) {
            (Some(n), Some(p)) => (n, p),
            (Some((line, row)), None) | (None, Some((line, row))) => {
                let missing = if row.device == Device::Nmos.model() { Device::Pmos } else { Device::Nmos };
                bail!(
                    "{label}:{line}: {} at {} °C has no {missing} row; the file is incomplete",
                    row.process,
                    row.temp_c
                );
            }
            (None, None) => unreachable!("a group holds at least one row"),
        };
        if n.1.corners != p.1.corners {
            bail!(
                "{label}:{}: the corners of {} differ from those of {} on line {}",
                p.0,
                Device::Pmos,
                Device::Nmos,
                n.0
            );
        }
        let corners: Vec<String> = n.1.corners.split_whitespace().map(str::to_string).collect();
        for corner in &corners {
            if let Some(other) = published.iter().find(|entry| entry.corners.contains(corner)) {
                bail!(
                    "{label}:{}: the corner {corner} is served by {} at {} °C already",
                    n.0,
                    other.thresholds.process,
                    other.thresholds.temp_c
                );
            }
        }
        let measured = |(_, row): &(u64, Row), device: Device| Measured {
            device,
            vth_v: row.vth_v,
            check_id_na: row.check_id_na,
            check_error_pct: row.check_error_pct,
        };
        published.push(Published {
            thresholds: Thresholds {
                process: n.1.process.clone(),
                temp_c: n.1.temp_c,
                w_um: n.1.w_um,
                l_um: n.1.l_um,
                vds_v: n.1.vds_v,
                criterion_na: n.1.criterion_na,
                n: measured(n, Device::Nmos),
                p: measured(p, Device::Pmos),
            },
            corners,
        });
    }
    Ok(published)
}

/// Check the values of one row against the bench; gives its device.
fn check_row(row: &Row, bench: &Bench) -> Result<Device> {
    let Some(device) = Device::parse(&row.device) else {
        bail!("the device {} is neither {} nor {}", row.device, Device::Nmos, Device::Pmos);
    };
    if row.process.is_empty() || !row.process.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("the process {:?} is not a kit process name", row.process);
    }
    for (name, value) in [
        ("temp_c", row.temp_c),
        ("w_um", row.w_um),
        ("l_um", row.l_um),
        ("vds_v", row.vds_v),
        ("criterion_na", row.criterion_na),
        ("vth_v", row.vth_v),
        ("check_id_na", row.check_id_na),
        ("check_error_pct", row.check_error_pct),
    ] {
        if !value.is_finite() {
            bail!("{name} is not a finite number");
        }
    }
    if (row.w_um, row.l_um, row.vds_v) != (bench.w_um, bench.l_um, bench.vds_v) {
        bail!(
            "the bench W = {} µm, L = {} µm, |Vds| = {} V is not sharq's W = {} µm, L = {} µm, |Vds| = {} V",
            row.w_um,
            row.l_um,
            row.vds_v,
            bench.w_um,
            bench.l_um,
            bench.vds_v
        );
    }
    let criterion = bench.criterion_na();
    if (row.criterion_na - criterion).abs() > 0.006 {
        bail!("criterion_na {} is not 100 nA × W/L = {criterion:.2} nA", row.criterion_na);
    }
    if !(row.vth_v > 0.0 && row.vth_v <= bench.vgs_max_v) {
        bail!("vth_v {} is not a magnitude between 0 and {} V", row.vth_v, bench.vgs_max_v);
    }
    let error = check_error_pct(row.check_id_na, row.criterion_na);
    if (error - row.check_error_pct).abs() > 0.01 {
        bail!(
            "check_error_pct {} does not follow from check_id_na {} and criterion_na {} ({error:.3})",
            row.check_error_pct,
            row.check_id_na,
            row.criterion_na
        );
    }
    if !within_bound(row.check_error_pct) {
        bail!("the check is off by {}%, past the {CHECK_BOUND_PCT}% bound", row.check_error_pct);
    }
    if row.corners.split_whitespace().next().is_none() {
        bail!("the row serves no corner");
    }
    Ok(device)
}

fn round(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

/// Settings of `sharq vth`.
pub struct VthOptions {
    pub corners: Vec<String>,
    pub out: PathBuf,
}

pub fn vth_command(args: VthOptions) -> Result<()> {
    let kit = Kit::from_env()?;
    let corners = kit::select_corners(&Study::corners_of(&kit)?, &args.corners)?;
    let groups = group_corners(&corners);
    let bench = Bench::default();
    eprintln!(
        "vth: {} corners, {} measurement(s) of W = {} µm, L = {} µm, |Vds| = {} V at {:.2} nA",
        corners.len(),
        groups.len(),
        bench.w_um,
        bench.l_um,
        bench.vds_v,
        bench.criterion_na()
    );
    let measured: Result<Vec<Published>> = groups
        .par_iter()
        .map(|group| {
            let folder = runs_folder(&["vth", &folder_name(&group.process, group.temp_c)])?;
            let thresholds = measure(&kit, &group.process, group.temp_c, &folder)?;
            for device in Device::BOTH {
                let m = thresholds.device(device);
                eprintln!(
                    "vth: {device} at {} and {} °C: |Vth| = {:.4} V; check {:.2} nA ({:+.3}%) in {}",
                    group.process,
                    group.temp_c,
                    m.vth_v,
                    m.check_id_na,
                    m.check_error_pct,
                    folder.display()
                );
            }
            Ok(Published { thresholds, corners: group.corners.clone() })
        })
        .collect();
    let published = measured?;
    write_thresholds(&args.out, &published)?;
    println!("{} rows written to {}", 2 * published.len(), args.out.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(name: &str, process: &str, temp: f64) -> Corner {
        Corner {
            name: name.to_string(),
            process: process.to_string(),
            vdd: 1.2,
            temp,
        }
    }

    #[test]
    fn the_criterion_for_one_micron_by_0p13_is_769_23_na() {
        // Hand calculation: 100 nA × 1 µm / 0.13 µm = 10000/13 nA = 769.2308 nA
        let criterion = criterion_na(1.0, 0.13);
        println!("criterion {criterion} nA");
        assert!((criterion - 769.2308).abs() < 1e-4, "{criterion}");
        assert_eq!(Bench::default().criterion_na(), criterion);
        assert_eq!(round(criterion, 2), 769.23);
    }

    #[test]
    fn the_check_passes_just_inside_ten_percent_and_fails_just_past_it_on_both_sides() {
        let criterion = criterion_na(1.0, 0.13);
        for (factor, passes) in [(1.099, true), (1.101, false), (0.901, true), (0.899, false), (1.0, true)] {
            let id = criterion * factor;
            let error = check_error_pct(id, criterion);
            let judged = judge(Device::Nmos, "tt", 25.0, id, criterion);
            println!("{id:.2} nA: {error:+.3}% {}", if judged.is_ok() { "passes" } else { "fails" });
            assert_eq!(within_bound(error), passes, "{factor}");
            assert_eq!(judged.is_ok(), passes, "{factor}");
        }
        assert!(within_bound(10.0) && within_bound(-10.0));
        assert!(!within_bound(f64::NAN) && !within_bound(f64::INFINITY));
    }

    #[test]
    fn a_factor_of_two_on_the_current_fails_the_check_and_names_device_and_process() {
        let criterion = criterion_na(1.0, 0.13);
        for id in [2.0 * criterion, 0.5 * criterion] {
            let error = judge(Device::Pmos, "ss", 125.0, id, criterion).unwrap_err().to_string();
            println!("{error}");
            assert!(error.contains("sg13_lv_pmos") && error.contains("ss") && error.contains("125"), "{error}");
        }
        // A current of the wrong sense is no pass either
        assert!(judge(Device::Nmos, "tt", 25.0, -criterion, criterion).is_err());
    }

    #[test]
    fn the_four_locked_corners_take_one_measurement() {
        let corners: Vec<Corner> = ["typ_1p20V_25C", "typ_1p00V_25C", "typ_0p80V_25C", "typ_0p60V_25C"]
            .iter()
            .map(|name| corner(name, "tt", 25.0))
            .collect();
        let groups = group_corners(&corners);
        assert_eq!(groups.len(), 1);
        assert_eq!((groups[0].process.as_str(), groups[0].temp_c), ("tt", 25.0));
        assert_eq!(groups[0].corners.len(), 4);
        assert_eq!(groups[0].corners[3], "typ_0p60V_25C");
    }

    #[test]
    fn corners_that_differ_in_temperature_take_two_measurements() {
        let corners = vec![
            corner("typ_1p20V_25C", "tt", 25.0),
            corner("typ_1p20V_125C", "tt", 125.0),
            corner("typ_0p60V_25C", "tt", 25.0),
            corner("typ_0p60V_125C", "tt", 125.0),
        ];
        let groups = group_corners(&corners);
        assert_eq!(groups.len(), 2);
        assert_eq!(groups[0].temp_c, 25.0);
        assert_eq!(groups[0].corners, ["typ_1p20V_25C", "typ_0p60V_25C"]);
        assert_eq!(groups[1].temp_c, 125.0);
        assert_eq!(groups[1].corners, ["typ_1p20V_125C", "typ_0p60V_125C"]);
        // Another process at the same temperature is a third
        let mut more = corners.clone();
        more.push(corner("slow_1p08V_25C", "ss", 25.0));
        assert_eq!(group_corners(&more).len(), 3);
        // A corner named twice serves once
        let twice = vec![corner("typ_1p20V_25C", "tt", 25.0), corner("typ_1p20V_25C", "tt", 25.0)];
        assert_eq!(group_corners(&twice)[0].corners, ["typ_1p20V_25C"]);
    }

    #[test]
    fn run_folders_are_named_by_process_and_temperature() {
        assert_eq!(folder_name("tt", 25.0), "tt_25C");
        assert_eq!(folder_name("ff", -40.0), "ff_m40C");
        assert_eq!(folder_name("ss", 27.5), "ss_27p5C");
    }

    #[test]
    fn both_templates_have_a_title_line_and_one_thread() {
        for template in [SWEEP, CHECK] {
            let title = template.lines().next().unwrap();
            assert!(title.starts_with("SHARQ "), "{title}");
            assert!(template.contains("\nset num_threads=1\n"), "{title}");
        }
    }

    #[test]
    fn rows_written_are_rows_read() {
        let measured = |device, vth_v, check_id_na: f64| Measured {
            device,
            vth_v,
            check_id_na,
            check_error_pct: round(check_error_pct(check_id_na, 769.23), 3),
        };
        let published = vec![Published {
            thresholds: Thresholds {
                process: "tt".to_string(),
                temp_c: 25.0,
                w_um: 1.0,
                l_um: 0.13,
                vds_v: 0.05,
                criterion_na: 769.23,
                n: measured(Device::Nmos, 0.4, 770.0),
                p: measured(Device::Pmos, 0.5, 760.0),
            },
            corners: vec!["typ_1p20V_25C".to_string(), "typ_0p60V_25C".to_string()],
        }];
        let path = std::env::temp_dir().join(format!("sharq_vth_roundtrip_{}.csv", std::process::id()));
        write_thresholds(&path, &published).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        println!("{text}");
        assert!(text.starts_with(&format!("{}\n{}\n", generator(&published), HEADER.join(","))), "{text}");
        let first = text.lines().next().unwrap();
        assert!(first.contains(" for process tt at 25 °C, serving typ_1p20V_25C typ_0p60V_25C ("), "{first}");
        let read = read_thresholds(&path).unwrap();
        fs::remove_file(&path).unwrap();
        assert_eq!(read, published);
        assert_eq!(for_corner(&read, "typ_0p60V_25C").unwrap().vtp(), 0.5);
        assert!(for_corner(&read, "typ_1p00V_25C").is_err());
    }

    /// Generator line of the published thresholds.csv, written before lines named the version and commit.
    const PUBLISHED_GENERATOR: &str =
        "# Generated by sharq vth (constant-current threshold voltages, each checked by an operating point); do not edit";

    /// A thresholds file of the given lines above one NMOS and one PMOS row, and the reader's answer.
    fn read_text(name: &str, top: &[&str]) -> (String, Result<Vec<Published>>) {
        let rows = [
            "tt,25.0,sg13_lv_nmos,1.0,0.13,0.05,769.23,0.4532,769.62,0.05,typ_1p20V_25C typ_0p60V_25C",
            "tt,25.0,sg13_lv_pmos,1.0,0.13,0.05,769.23,0.4507,769.37,0.018,typ_1p20V_25C typ_0p60V_25C",
        ];
        let path = std::env::temp_dir().join(format!("sharq_vth_{name}_{}.csv", std::process::id()));
        let text = format!("{}\n{}\n", top.join("\n"), rows.join("\n"));
        fs::write(&path, &text).unwrap();
        let read = read_thresholds(&path);
        fs::remove_file(&path).unwrap();
        println!("{text}");
        (path.display().to_string(), read)
    }

    #[test]
    fn a_note_above_the_generator_line_is_passed_over() {
        let header = HEADER.join(",");
        let (_, read) = read_text("note_above", &["# Test input: one NMOS and one PMOS row", PUBLISHED_GENERATOR, &header]);
        let read = read.unwrap();
        assert_eq!(read.len(), 1);
        assert_eq!((read[0].thresholds.vtn(), read[0].thresholds.vtp()), (0.4532, 0.4507));

        // Rows keep their own line numbers in a refusal
        let garbled = "tt,25.0,sg13_lv_nmos,1.0,0.13,0.05,769.23,0.45O2,769.62,0.05,typ_1p20V_25C";
        let (path, read) = read_text("note_above_garbled", &["# Test input: a garbled row", "# on line 5", PUBLISHED_GENERATOR, &header, garbled]);
        let error = format!("{:#}", read.unwrap_err());
        println!("{error}");
        assert!(error.contains(&format!("{path}:5: the row is garbled")), "{error}");
    }

    #[test]
    fn a_note_without_the_generator_line_is_refused() {
        let header = HEADER.join(",");
        let (path, read) = read_text("note_alone", &["# Test input: one NMOS and one PMOS row", &header]);
        let error = format!("{:#}", read.unwrap_err());
        println!("{error}");
        assert!(error.contains(&format!("{path}:2: no generator line of sharq vth")), "{error}");

        // Another command's generator line is no note
        let stuck_open = crate::stuck::open::Bench::default().generator(crate::stuck::open::HOLD_WHAT);
        let (path, read) = read_text("other_generator", &["# Test input: one NMOS and one PMOS row", &stuck_open, &header]);
        let error = format!("{:#}", read.unwrap_err());
        println!("{error}");
        assert!(error.contains(&format!("{path}:2: the generator line is not that of sharq vth")), "{error}");
    }

    #[test]
    fn a_note_between_the_generator_line_and_the_header_is_refused() {
        let header = HEADER.join(",");
        let (path, read) = read_text("note_below", &[PUBLISHED_GENERATOR, "# Test input: one NMOS and one PMOS row", &header]);
        let error = format!("{:#}", read.unwrap_err());
        println!("{error}");
        assert!(error.contains(&format!("{path}:2: the header is not {header}: # Test input")), "{error}");
    }

    #[test]
    fn the_generator_line_is_read_in_its_published_and_its_new_form() {
        let header = HEADER.join(",");
        let corners = ["typ_1p20V_25C".to_string(), "typ_0p60V_25C".to_string()];
        let measured = |device, vth_v, check_id_na: f64| Measured {
            device,
            vth_v,
            check_id_na,
            check_error_pct: round(check_error_pct(check_id_na, 769.23), 3),
        };
        let thresholds = |process: &str| Thresholds {
            process: process.to_string(),
            temp_c: 25.0,
            w_um: 1.0,
            l_um: 0.13,
            vds_v: 0.05,
            criterion_na: 769.23,
            n: measured(Device::Nmos, 0.4, 770.0),
            p: measured(Device::Pmos, 0.5, 760.0),
        };
        let line = generator(&[Published { thresholds: thresholds("tt"), corners: corners.to_vec() }]);
        assert_eq!(
            line,
            format!(
                "# Generated by sharq vth {} from commit {} for process tt at 25 °C, serving typ_1p20V_25C typ_0p60V_25C ({WHAT}); do not edit",
                env!("CARGO_PKG_VERSION"),
                crate::results::commit_word()
            )
        );

        // Name every process and temperature of a file that serves two
        let two = generator(&[
            Published { thresholds: thresholds("tt"), corners: corners[..1].to_vec() },
            Published { thresholds: Thresholds { temp_c: -40.0, ..thresholds("ff") }, corners: vec!["fast_1p32V_m40C".to_string()] },
        ]);
        println!("{two}");
        assert!(two.contains(" for process tt at 25 °C, serving typ_1p20V_25C; process ff at -40 °C, serving fast_1p32V_m40C ("), "{two}");

        // Read both forms, and refuse a line that lost its version
        for top in [PUBLISHED_GENERATOR, line.as_str()] {
            let (_, read) = read_text("both_forms", &[top, &header]);
            assert_eq!(read.unwrap().len(), 1);
        }
        let garbled = line.replace(&format!(" {} from", env!("CARGO_PKG_VERSION")), " from");
        let (path, read) = read_text("no_version", &[&garbled, &header]);
        let error = format!("{:#}", read.unwrap_err());
        println!("{error}");
        assert!(error.contains(&format!("{path}:1: the generator line does not name a version and commit after sharq vth")), "{error}");
    }
}
