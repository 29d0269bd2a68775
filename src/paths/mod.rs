//! Timed paths of a mapped design, OpenSTA against ngspice

pub mod deck;
pub mod library;
pub mod sensitise;
pub mod sta;
pub mod verilog;

use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use crate::kit::{self, Corner};
use crate::liberty::arcs::Edge;
use crate::liberty::bench::{Settings, Thresholds};
use crate::liberty::COMMIT;
use crate::study::{self, Study, duration};

use deck::{Bench, Nodes, SpiceTiming};
use library::CellLibrary;
use sensitise::{Logic, Vector};
use sta::{Query, ReportedPath};
use verilog::Module;

/// The slew of every input (20% to 80%) and the load of every output.
pub const INPUT_SLEW_S: f64 = 100e-12;
pub const OUTPUT_LOAD_F: f64 = 10e-15;

/// The largest error of STA against ngspice that a path may show, in percent.
pub const ERROR_LIMIT_PCT: f64 = 10.0;

/// The only corner with a library.
pub const CORNER: &str = "typ_1p20V_25C";

#[derive(Debug, Clone)]
pub struct PathsOptions {
    pub netlist: PathBuf,
    pub library: PathBuf,
    pub corner: String,
    pub out: PathBuf,
    /// Folder of the OpenSTA and ngspice runs (default: `paths` in the process's run folder)
    pub runs: Option<PathBuf>,
}

/// A mapped design with its library, kit and corner.
pub struct Setup {
    pub study: Study,
    pub corner: Corner,
    pub thresholds: Thresholds,
    pub settings: Settings,
    pub netlist: PathBuf,
    pub library_path: PathBuf,
    pub module: Module,
    pub library: CellLibrary,
    pub logic: Logic,
    pub nodes: Nodes,
}

impl Setup {
    pub fn open(netlist: &Path, library_path: &Path, corner: &str) -> Result<Setup> {
        let study = Study::open()?;
        let corner = kit::select_corners(&study.corners, &[corner.to_string()])?.remove(0);
        let text = fs::read_to_string(netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
        let module = verilog::parse_module(&text, &netlist.display().to_string())?;
        let library = library::read_library_cells(library_path)?;
        if (library.nom_voltage - corner.vdd).abs() > 1e-9 || (library.nom_temperature - corner.temp).abs() > 1e-9 {
            bail!("{} is characterised at {} V and {} C, not at {} ({} V, {} C)", library_path.display(), library.nom_voltage, library.nom_temperature, corner.name, corner.vdd, corner.temp);
        }
        let header = kit::read_liberty_header(library_path)?;
        let thresholds = Thresholds::of(&header).with_context(|| format!("in {}", library_path.display()))?;
        let logic = Logic::new(&module, &library).with_context(|| format!("in {}", netlist.display()))?;
        let nodes = Nodes::of(&module).with_context(|| format!("in {}", netlist.display()))?;

        // Every cell must be one of the study's and the same in the library and in both kit netlists
        let names: Vec<String> = module.instances.iter().map(|instance| instance.cell.clone()).collect();
        study::study_cells(&names).with_context(|| format!("in {}", netlist.display()))?;
        for instance in &module.instances {
            let cell = study.cell(&instance.cell)?;
            let known = library.cell(&instance.cell).expect("the logic checked every cell");
            for pin in &known.pins {
                let direction = cell.pins.iter().find(|found| found.name == pin.name).map(|found| found.direction);
                let expected = match pin.direction {
                    library::PinDirection::Input => crate::cell::Direction::Input,
                    library::PinDirection::Output => crate::cell::Direction::Output,
                };
                if direction != Some(expected) {
                    bail!("pin {} of {} is {:?} in the library but {direction:?} in the kit", pin.name, instance.cell, pin.direction);
                }
            }
        }
        Ok(Setup { study, corner, thresholds, settings: Settings::DEFAULT, netlist: netlist.to_path_buf(), library_path: library_path.to_path_buf(), module, library, logic, nodes })
    }

    pub fn sta_run(&self) -> sta::Run {
        sta::Run {
            library: self.library_path.clone(),
            netlist: self.netlist.clone(),
            top: self.module.name.clone(),
            time_unit: self.library.time_unit,
            capacitance_unit: self.library.capacitance_unit,
            input_slew: INPUT_SLEW_S,
            output_load: OUTPUT_LOAD_F,
        }
    }

    pub fn bench(&self) -> Bench<'_> {
        Bench {
            kit: &self.study.kit,
            corner: &self.corner,
            module: &self.module,
            subckts: &self.study.spice,
            nodes: &self.nodes,
            thresholds: &self.thresholds,
            settings: &self.settings,
            input_slew: INPUT_SLEW_S,
            output_load: OUTPUT_LOAD_F,
        }
    }
}

/// A worst path and the side vector under which it is timed.
#[derive(Debug, Clone)]
pub struct Planned {
    pub label: String,
    pub unconstrained: ReportedPath,
    /// Side vectors that carry the edge along the path
    pub vectors: Vec<Vector>,
    /// The slowest of them in STA, with its path under case analysis
    pub chosen: Option<(Vector, ReportedPath)>,
}

/// `s[3] rise`
pub fn path_label(path: &ReportedPath) -> String {
    format!("{} {}", path.end, path.end_edge.name())
}

/// Time the worst paths, find their sensitising vectors and time each under case analysis.
pub fn plan(setup: &Setup, folder: &Path) -> Result<Vec<Planned>> {
    let run = setup.sta_run();

    // Worst path to each output bit and edge
    let mut expected = Vec::new();
    for port in setup.module.outputs() {
        for edge in Edge::BOTH {
            expected.push(format!("{} {}", port.name, edge.name()));
        }
    }
    let reported = sta::run_sta(&run, None, &expected, &folder.join("sta_worst"))?;
    let mut planned = Vec::new();
    for label in &expected {
        let path = reported[label].clone().with_context(|| format!("OpenSTA finds no path to {label}"))?;
        let vectors = sensitise::sensitising_vectors(&setup.module, &setup.library, &setup.logic, &path).with_context(|| format!("path to {label}"))?;
        println!("{label}: from {} {} through {} cells, {:.2} ps; {} of the side vectors carry the edge", path.start, path.start_edge.name(), path.arcs.len(), path.arrival * 1e12, vectors.len());
        planned.push(Planned { label: label.clone(), unconstrained: path, vectors, chosen: None });
    }

    // Every kept vector under case analysis
    let mut queries = Vec::new();
    for (index, path) in planned.iter().enumerate() {
        for (number, vector) in path.vectors.iter().enumerate() {
            let unconstrained = &path.unconstrained;
            queries.push(Query {
                label: format!("p{index} v{number}"),
                cases: vector.clone(),
                start: unconstrained.start.clone(),
                start_edge: unconstrained.start_edge,
                through: unconstrained.arcs.iter().map(|arc| arc.input_name()).collect(),
                end: unconstrained.end.clone(),
                end_edge: unconstrained.end_edge,
            });
        }
    }
    if queries.is_empty() {
        return Ok(planned);
    }
    let labels: Vec<String> = queries.iter().map(|query| query.label.clone()).collect();
    let timed = sta::run_sta(&run, Some(&queries), &labels, &folder.join("sta_cases"))?;
    for (index, path) in planned.iter_mut().enumerate() {
        let mut cases = Vec::new();
        for number in 0..path.vectors.len() {
            let label = format!("p{index} v{number}");
            let vector = sensitise::vector_label(&path.vectors[number]);
            let case = timed[&label].clone().with_context(|| format!("OpenSTA finds no path to {} under {vector}, which the logic sensitises", path.label))?;
            if case.pins() != path.unconstrained.pins() {
                bail!("OpenSTA times another path to {} under {vector}", path.label);
            }
            cases.push(case);
        }
        let delays: Vec<f64> = cases.iter().map(|case| case.arrival).collect();
        if let Some(slowest) = sensitise::slowest(&delays) {
            path.chosen = Some((path.vectors[slowest].clone(), cases.swap_remove(slowest)));
        }
    }
    Ok(planned)
}

/// A row of the report.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub label: String,
    pub start: String,
    pub start_edge: Edge,
    pub end: String,
    pub end_edge: Edge,
    pub cells: String,
    pub vector: String,
    pub sta_case: Option<f64>,
    pub sta_free: f64,
    pub spice: Option<f64>,
    /// The arc furthest from ngspice, with its error in percent
    pub worst_arc: Option<(String, f64)>,
    pub failure: Option<String>,
}

impl Row {
    /// (STA − ngspice)/ngspice in percent.
    pub fn error_pct(&self) -> Option<f64> {
        match (self.sta_case, self.spice) {
            (Some(sta), Some(spice)) => Some((sta - spice) / spice * 100.0),
            _ => None,
        }
    }
}

fn cells_of(path: &ReportedPath) -> String {
    path.arcs.iter().map(|arc| format!("{}/{} ({})", arc.instance, arc.input_pin, arc.cell)).collect::<Vec<_>>().join(", ")
}

fn folder_name(label: &str) -> String {
    deck::spice_name(label)
}

/// Run the deck of every planned path, two or more at once as the pool allows.
pub fn simulate(setup: &Setup, planned: &[Planned], folder: &Path) -> Vec<Row> {
    let bench = setup.bench();
    planned
        .par_iter()
        .map(|path| {
            let mut row = Row {
                label: path.label.clone(),
                start: path.unconstrained.start.clone(),
                start_edge: path.unconstrained.start_edge,
                end: path.unconstrained.end.clone(),
                end_edge: path.unconstrained.end_edge,
                cells: cells_of(&path.unconstrained),
                vector: String::new(),
                sta_case: None,
                sta_free: path.unconstrained.arrival,
                spice: None,
                worst_arc: None,
                failure: None,
            };
            let Some((vector, case)) = &path.chosen else {
                row.failure = Some("no side vector carries the edge along exactly this path".to_string());
                println!("{}: {}", row.label, row.failure.as_deref().unwrap_or_default());
                return row;
            };
            row.vector = sensitise::vector_label(vector);
            row.sta_case = Some(case.arrival);
            let title = format!("{} of {}, {} {} at {}", path.label, setup.module.name, row.start, row.start_edge.name(), row.vector);
            match deck::run_path(&bench, case, vector, &title, &folder.join(folder_name(&path.label))) {
                Ok(SpiceTiming { delay, step, passes, arrivals, .. }) => {
                    row.spice = Some(delay);
                    row.worst_arc = worst_arc(case, &arrivals);
                    println!("{}: STA {:.2} ps, ngspice {:.2} ps ({:+.2}%), step {:.3} ps, {passes} pass(es)", row.label, case.arrival * 1e12, delay * 1e12, row.error_pct().unwrap_or(f64::NAN), step * 1e12);
                }
                Err(error) => {
                    row.failure = Some(format!("{error:#}"));
                    println!("{}: {error:#}", row.label);
                }
            }
            row
        })
        .collect()
}

/// The arc whose STA delay lies furthest from its ngspice delay, the first one on a tie. An
/// arc's ngspice delay is the difference of the arrivals at its input and its output.
pub fn worst_arc(path: &ReportedPath, arrivals: &[f64]) -> Option<(String, f64)> {
    let mut best: Option<(String, f64)> = None;
    let mut before = 0.0;
    for (arc, arrival) in path.arcs.iter().zip(arrivals) {
        let spice = arrival - before;
        before = *arrival;
        let error = (arc.delay - spice) / spice * 100.0;
        if best.as_ref().is_none_or(|(_, found)| error.abs() > found.abs()) {
            best = Some((format!("{}/{}", arc.instance, arc.input_pin), error));
        }
    }
    best
}

/// The row with the largest error in magnitude, the first one on a tie.
pub fn worst(rows: &[Row]) -> Option<&Row> {
    let mut best: Option<(&Row, f64)> = None;
    for row in rows {
        let Some(error) = row.error_pct() else { continue };
        if best.is_none_or(|(_, found)| error.abs() > found.abs()) {
            best = Some((row, error));
        }
    }
    best.map(|(row, _)| row)
}

/// The median of the errors' magnitudes.
pub fn median_abs(rows: &[Row]) -> Option<f64> {
    let mut errors: Vec<f64> = rows.iter().filter_map(Row::error_pct).map(f64::abs).collect();
    if errors.is_empty() {
        return None;
    }
    errors.sort_by(f64::total_cmp);
    let middle = errors.len() / 2;
    Some(if errors.len() % 2 == 1 { errors[middle] } else { (errors[middle - 1] + errors[middle]) / 2.0 })
}

/// Fail on any path without a figure and on an error past the limit.
pub fn check_rows(rows: &[Row]) -> Result<()> {
    if rows.is_empty() {
        bail!("no path was timed");
    }
    let failed: Vec<String> = rows.iter().filter_map(|row| row.failure.as_ref().map(|reason| format!("{}: {reason}", row.label))).collect();
    if !failed.is_empty() {
        bail!("{} of {} paths have no figure:\n{}", failed.len(), rows.len(), failed.join("\n"));
    }
    let past: Vec<String> = rows
        .iter()
        .filter_map(|row| row.error_pct().filter(|error| error.abs() > ERROR_LIMIT_PCT).map(|error| format!("{} at {error:+.2}%", row.label)))
        .collect();
    if !past.is_empty() {
        bail!("{} of {} paths lie more than {ERROR_LIMIT_PCT}% from ngspice: {}", past.len(), rows.len(), past.join(", "));
    }
    Ok(())
}

fn picoseconds(value: Option<f64>) -> String {
    value.map_or_else(|| "–".to_string(), |value| format!("{:.2}", value * 1e12))
}

/// The report of a run.
pub fn report_text(setup: &Setup, rows: &[Row]) -> String {
    let mut text = format!("# Timed paths of {} at {}\n\n", setup.module.name, setup.corner.name);
    text.push_str(&format!(
        "Generated by `sharq paths` {} from commit {COMMIT}, on `{}` and `{}`; do not edit.\n\n",
        env!("CARGO_PKG_VERSION"),
        setup.netlist.display(),
        setup.library_path.display()
    ));
    text.push_str(&format!(
        "Every input is driven with a slew of {:.0} ps (20% to 80%) and every output is loaded with {:.0} fF. Each path is the longest that OpenSTA reports to its end and edge, timed again with its side inputs held by case analysis at the vector shown, which is the slowest in STA of the vectors that carry the edge along exactly its pins. ngspice runs the same path at the same vector with the kit's transistor netlists. The error is (STA − ngspice)/ngspice, and the limit is {ERROR_LIMIT_PCT}%. The worst arc is the cell whose own delay, from its input's 50% crossing to its output's, lies furthest from ngspice in the same run; it is shown and not limited.\n\n",
        INPUT_SLEW_S * 1e12,
        OUTPUT_LOAD_F * 1e15
    ));
    text.push_str("| Start | End | Edges | Cells | Vector | STA, case analysis (ps) | STA, unconstrained (ps) | ngspice (ps) | Error | Worst arc |\n");
    text.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
    for row in rows {
        let error = match (row.error_pct(), &row.failure) {
            (Some(error), _) => format!("{error:+.2}%"),
            (None, Some(reason)) => format!("failed: {}", reason.replace('\n', " ").replace('|', "/")),
            (None, None) => "–".to_string(),
        };
        text.push_str(&format!(
            "| {} | {} | {} to {} | {} | {} | {} | {} | {} | {} | {} |\n",
            row.start,
            row.end,
            row.start_edge.name(),
            row.end_edge.name(),
            row.cells,
            row.vector,
            picoseconds(row.sta_case),
            picoseconds(Some(row.sta_free)),
            picoseconds(row.spice),
            error,
            row.worst_arc.as_ref().map_or_else(|| "–".to_string(), |(arc, error)| format!("{arc} {error:+.2}%"))
        ));
    }
    text.push('\n');
    match (worst(rows), median_abs(rows)) {
        (Some(row), Some(median)) => text.push_str(&format!(
            "Worst error: {:+.2}% ({}). Median error magnitude: {median:.2}% over {} paths.\n",
            row.error_pct().unwrap_or(f64::NAN),
            row.label,
            rows.iter().filter(|row| row.error_pct().is_some()).count()
        )),
        _ => text.push_str("No path has an error.\n"),
    }
    text
}

pub fn paths_command(options: PathsOptions) -> Result<()> {
    let started = Instant::now();
    let setup = Setup::open(&options.netlist, &options.library, &options.corner)?;
    println!(
        "{}: {} instances, {} inputs, {} outputs; slew {:.0} ps, load {:.0} fF at {}",
        setup.module.name,
        setup.module.instances.len(),
        setup.module.inputs().len(),
        setup.module.outputs().len(),
        INPUT_SLEW_S * 1e12,
        OUTPUT_LOAD_F * 1e15,
        setup.corner.name
    );
    let runs = match &options.runs {
        Some(runs) => runs.clone(),
        None => study::runs_folder(&["paths"])?,
    };
    let folder = runs.join(deck::spice_name(&setup.module.name));
    let planned = plan(&setup, &folder)?;
    let rows = simulate(&setup, &planned, &folder);

    // Write the report, then judge it
    if let Some(parent) = options.out.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    let text = report_text(&setup, &rows);
    let temporary = options.out.with_extension("md.tmp");
    fs::write(&temporary, &text).with_context(|| format!("cannot write {}", temporary.display()))?;
    fs::rename(&temporary, &options.out).with_context(|| format!("cannot write {}", options.out.display()))?;
    println!("{}", text.lines().last().unwrap_or_default());
    println!("wrote {} in {}", options.out.display(), duration(started.elapsed().as_secs_f64()));
    check_rows(&rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(label: &str, sta: f64, spice: f64) -> Row {
        Row {
            label: label.to_string(),
            start: "a".to_string(),
            start_edge: Edge::Rise,
            end: "y".to_string(),
            end_edge: Edge::Fall,
            cells: String::new(),
            vector: String::new(),
            sta_case: Some(sta),
            sta_free: sta,
            spice: Some(spice),
            worst_arc: None,
            failure: None,
        }
    }

    #[test]
    fn the_gate_passes_at_ten_percent_and_fails_just_past_it_on_either_side() {
        for error in [10.0, -10.0, 9.999, -9.999, 0.0] {
            let rows = [row("p", 100.0 + error, 100.0)];
            assert!(check_rows(&rows).is_ok(), "{error}% failed");
        }
        for error in [10.001, -10.001, 25.0] {
            let rows = [row("fine", 100.0, 100.0), row("p", 100.0 + error, 100.0)];
            let message = check_rows(&rows).unwrap_err().to_string();
            println!("{message}");
            assert!(message.contains("1 of 2 paths lie more than 10%") && message.contains("p at"), "{message}");
        }
    }

    #[test]
    fn a_path_without_a_figure_or_no_path_at_all_fails() {
        let mut failed = row("p", 100.0, 100.0);
        failed.spice = None;
        failed.failure = Some("the edge does not reach net n".to_string());
        let message = check_rows(&[row("q", 100.0, 100.0), failed]).unwrap_err().to_string();
        assert!(message.contains("p: the edge does not reach net n"), "{message}");
        assert!(check_rows(&[]).is_err());
    }

    #[test]
    fn the_worst_error_is_the_largest_magnitude_in_either_order() {
        let small = row("small", 103.0, 100.0);
        let large = row("large", 95.0, 100.0);
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().label, "large");
        assert_eq!(worst(&[large.clone(), small.clone()]).unwrap().label, "large");
        let tie = row("tie", 105.0, 100.0);
        assert_eq!(worst(&[large.clone(), tie.clone()]).unwrap().label, "large");
        assert_eq!(worst(&[tie, large]).unwrap().label, "tie");
    }

    #[test]
    fn the_worst_arc_is_the_largest_magnitude_in_either_order() {
        let arc = |instance: &str, delay: f64| sta::ReportedArc {
            instance: instance.to_string(),
            cell: "sg13g2_inv_8".to_string(),
            input_pin: "A".to_string(),
            input_edge: Edge::Rise,
            input_slew: 100e-12,
            output_pin: "Y".to_string(),
            output_edge: Edge::Fall,
            output_slew: 50e-12,
            load: 10e-15,
            delay,
        };
        let path = |arcs: Vec<sta::ReportedArc>| ReportedPath {
            start: "a".to_string(),
            start_edge: Edge::Rise,
            start_slew: 100e-12,
            end_load: 10e-15,
            arrival: arcs.iter().map(|arc| arc.delay).sum(),
            arcs,
            end: "y".to_string(),
            end_edge: Edge::Fall,
        };
        // ngspice gives 100 ps to each arc; STA is 5% over on one and 8% under on the other
        let found = worst_arc(&path(vec![arc("_1_", 105e-12), arc("_2_", 92e-12)]), &[100e-12, 200e-12]).unwrap();
        assert_eq!(found.0, "_2_/A");
        assert!((found.1 + 8.0).abs() < 1e-9);
        let found = worst_arc(&path(vec![arc("_1_", 92e-12), arc("_2_", 105e-12)]), &[100e-12, 200e-12]).unwrap();
        assert_eq!(found.0, "_1_/A");
        assert_eq!(worst_arc(&path(Vec::new()), &[]), None);
    }

    #[test]
    fn the_median_takes_magnitudes_and_the_middle_pair_of_an_even_count() {
        let rows = [row("a", 101.0, 100.0), row("b", 97.0, 100.0), row("c", 102.0, 100.0)];
        assert!((median_abs(&rows).unwrap() - 2.0).abs() < 1e-9);
        let rows = [row("a", 101.0, 100.0), row("b", 97.0, 100.0), row("c", 102.0, 100.0), row("d", 96.0, 100.0)];
        assert!((median_abs(&rows).unwrap() - 2.5).abs() < 1e-9);
        assert_eq!(median_abs(&[]), None);
    }
}
