//! NLDM Liberty of the study's cells

pub mod arcs;
pub mod bench;
pub mod function;
pub mod grid;
pub mod writer;

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use crate::cell::{Cell, STUDY_CELLS};
use crate::kit::{self, Corner};
use crate::logic::{self, Level};
use crate::rank;
use crate::results;
use crate::set::{self, SetRow, Status};
use crate::study::{self, Study, duration, measure_all, runs_folder};

use arcs::{Arc, Edge, Sense};
use bench::{ArcEdge, ChargeRun, Settings, Thresholds};
use grid::{Figures, Limits, Point, Refined, Table, Tolerance};
use writer::{CellModel, Fragment, InputPin, OutputPin, TimingGroup, Units, WeakSpot};

/// Points of each axis of the start grid.
pub const START_POINTS: usize = 7;

/// Ends of the kit's index at typ_1p20V_25C: input slew (s), and output load (F) of a cell of drive 1.
pub const NOMINAL_SLEWS: (f64, f64) = (18.6e-12, 2.5074e-9);
pub const NOMINAL_LOADS: (f64, f64) = (1e-15, 300e-15);

/// A midpoint whose interpolation misses its direct run by more than this gets grid points.
pub const REFINEMENT: Tolerance = Tolerance { pct: 2.0, abs: 1e-12 };

/// Counts that end a refinement that does not converge.
pub const REFINEMENT_LIMITS: Limits = Limits { rounds: 6, axis_points: 20 };

/// Largest change of an entry that the convergence study accepts (%).
pub const CONVERGENCE_PCT: f64 = 0.5;

/// The library's name before its corner.
pub const LIBRARY_PREFIX: &str = "sharq_sg13g2";

/// Commit that the binary was built from, as `git describe` gave it.
pub const COMMIT: &str = env!("SHARQ_COMMIT");

/// The drive strength that a kit cell's name ends in (`_2` is 2).
pub fn drive_strength(cell: &str) -> Result<f64> {
    let suffix = cell.rsplit('_').next().unwrap_or_default();
    match suffix.parse::<u32>() {
        Ok(drive) if drive >= 1 => Ok(drive as f64),
        _ => bail!("{cell} does not end in a drive strength"),
    }
}

pub fn library_name(corner: &str) -> String {
    format!("{LIBRARY_PREFIX}_{corner}")
}

pub fn fragment_path(out: &Path, corner: &str, cell: &str) -> PathBuf {
    out.join("cells").join(corner).join(format!("{cell}.lib"))
}

pub fn library_path(out: &Path, corner: &str) -> PathBuf {
    out.join(format!("{}.lib", library_name(corner)))
}

/// The start grid of a cell at the nominal corner.
pub fn start_grid(cell: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let drive = drive_strength(cell)?;
    Ok((
        grid::geometric(NOMINAL_SLEWS.0, NOMINAL_SLEWS.1, START_POINTS),
        grid::geometric(NOMINAL_LOADS.0, NOMINAL_LOADS.1 * drive, START_POINTS),
    ))
}

/// Refuse a corner whose grid is not defined yet.
pub fn check_corner(corner: &Corner, nominal: &Corner) -> Result<()> {
    if corner.name != nominal.name {
        bail!("the Liberty grid of {} is not built yet; sharq liberty characterises {} only", corner.name, nominal.name);
    }
    Ok(())
}

/// The output levels of a cell at every vector, as truth tables.
pub fn truth_tables(cell: &Cell) -> Result<Vec<(String, Vec<bool>)>> {
    let table = logic::truth_table(cell)?;
    let inputs = cell.inputs();
    cell.outputs()
        .iter()
        .enumerate()
        .map(|(index, output)| {
            let bits = table
                .iter()
                .map(|(vector, levels)| match levels[index] {
                    Level::One => Ok(true),
                    Level::Zero => Ok(false),
                    level => bail!("{}: {output} is {level} at {}", cell.name, vector.label(&inputs)),
                })
                .collect::<Result<Vec<bool>>>()?;
            Ok((output.to_string(), bits))
        })
        .collect()
}

/// The weak spot of a cell's rows: the least critical charge, from the ranking's own choice.
pub fn weak_spot(rows: &[&SetRow]) -> Option<WeakSpot> {
    let row = rank::worst_spot(rows)?;
    Some(WeakSpot {
        qcrit_fc: row.qcrit_fc.expect("the worst spot has a charge"),
        let_crit: row.let_crit.expect("a row with a charge has a LET"),
        node: row.node.clone(),
        vector: row.vector.clone(),
    })
}

/// A short hash of a file's bytes, so a fragment can tell which results it was made from.
fn fingerprint(bytes: &[u8]) -> String {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in bytes {
        hash ^= u64::from(*byte);
        hash = hash.wrapping_mul(0x0100_0000_01b3);
    }
    format!("{hash:016x}")
}

/// Everything that fixes a fragment's numbers, the commit of the code among them, written into it.
pub fn settings_line(settings: &Settings, limits: Limits, results_bytes: &[u8]) -> String {
    format!(
        "settings: commit {COMMIT}; start grid {START_POINTS}x{START_POINTS} from {:e} s and {:e} F x drive, midpoints within {}% or {:e} s, at most {} rounds and {} points an axis; {}; critical charges of a results file of hash {}",
        NOMINAL_SLEWS.0,
        NOMINAL_LOADS.0,
        REFINEMENT.pct,
        REFINEMENT.abs,
        limits.rounds,
        limits.axis_points,
        settings.describe(),
        fingerprint(results_bytes)
    )
}

/// The settings line of a fragment, sealed with the hash of the fragment's body.
pub fn sealed_settings(settings: &str, body: &str) -> String {
    format!("{settings}; body {}", fingerprint(body.as_bytes()))
}

/// A fragment read back whole: its body matches the hash on its settings line, and that line
/// names the binary's own commit.
#[derive(Debug, Clone)]
pub struct CheckedFragment {
    pub fragment: Fragment,
    /// The settings line without its hash
    pub settings: String,
}

/// Read a fragment and refuse one that was edited, cut or made by other code.
pub fn check_fragment(text: &str, label: &str) -> Result<CheckedFragment> {
    let fragment = writer::split_fragment(text, label)?;
    let line = fragment.comments.iter().find(|line| line.starts_with("settings: ")).with_context(|| format!("{label} has no settings line"))?;
    let Some((settings, hash)) = line.rsplit_once("; body ") else {
        bail!("{label}: the settings line carries no hash of the body");
    };
    if hash != fingerprint(fragment.body.as_bytes()) {
        bail!("{label}: the body does not match the hash on its settings line, so it was changed after it was written");
    }
    let commit = settings.strip_prefix("settings: commit ").and_then(|rest| rest.split(';').next()).unwrap_or_default();
    if commit != COMMIT {
        bail!("{label} was made by commit {commit}, not by {COMMIT} of this binary");
    }
    Ok(CheckedFragment { settings: settings.to_string(), fragment })
}

/// Read and check the fragment at `path`.
pub fn read_fragment(path: &Path) -> Result<CheckedFragment> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    check_fragment(&text, &path.display().to_string())
}

/// One table group of an arc: the edges of every side state that move the output one way.
struct Group<'a> {
    arc: &'a Arc,
    output_edge: Edge,
    edges: Vec<(usize, Edge)>,
}

/// How one table group ended, for the report.
#[derive(Debug, Clone)]
pub struct GroupReport {
    pub pin: String,
    pub output: String,
    pub output_edge: Edge,
    pub edges: usize,
    pub slews: usize,
    pub loads: usize,
    pub added_slews: Vec<f64>,
    pub added_loads: Vec<f64>,
    pub rounds: usize,
    pub runs: usize,
    pub midpoints: usize,
    pub worst: Option<grid::Miss>,
}

/// What a cell's characterisation measured besides its tables.
#[derive(Debug, Clone)]
pub struct CellReport {
    pub cell: String,
    pub groups: Vec<GroupReport>,
    /// (arc, side states, default sense)
    pub arcs: Vec<(String, Vec<String>, Sense)>,
    pub seconds: f64,
}

fn arc_edge<'a>(cell: &'a Cell, arc: &Arc, state: usize, input_edge: Edge) -> ArcEdge<'a> {
    let inputs = cell.inputs();
    let side_state = &arc.states[state];
    ArcEdge {
        cell,
        pin: inputs[arc.pin].to_string(),
        input_edge,
        output: arc.output.clone(),
        output_edge: side_state.sense.output_edge(input_edge),
        side: side_state.term.iter().map(|(input, level)| (inputs[*input].to_string(), *level)).collect(),
        state_label: side_state.label(&inputs),
    }
}

fn group_folder(root: &Path, cell: &Cell, group: &Group) -> PathBuf {
    root.join(format!("{}_to_{}_{}", cell.inputs()[group.arc.pin], group.arc.output, group.output_edge))
}

/// Refine one group's grid, running its edges in parallel each round.
#[allow(clippy::too_many_arguments)]
fn refine_group(study: &Study, cell: &Cell, corner: &Corner, group: &Group, thresholds: &Thresholds, settings: &Settings, limits: Limits, start: &(Vec<f64>, Vec<f64>), folder: &Path) -> Result<Refined> {
    let mut round = 0;
    grid::refine(group.edges.len(), &start.0, &start.1, REFINEMENT, limits, &mut |needed| {
        round += 1;
        group
            .edges
            .par_iter()
            .zip(needed)
            .map(|((state, input_edge), points)| {
                let edge = arc_edge(cell, group.arc, *state, *input_edge);
                let place = folder.join(format!("state{state}_{input_edge}")).join(format!("round{round}"));
                bench::run_arc(&study.kit, corner, &edge, thresholds, points, settings, &place)
                    .with_context(|| format!("{} {} {input_edge} at {}", cell.name, edge.pin, edge.state_label))
            })
            .collect()
    })
    .with_context(|| format!("{} {} to {} {}", cell.name, cell.inputs()[group.arc.pin], group.arc.output, group.output_edge))
}

fn table_from(refined: &Refined, value: &dyn Fn(usize, usize) -> f64) -> Table {
    Table {
        slews: refined.slews.clone(),
        loads: refined.loads.clone(),
        values: (0..refined.slews.len()).map(|i| (0..refined.loads.len()).map(|j| value(i, j)).collect()).collect(),
    }
}

/// Delay and transition tables of one edge of a group, or of its slowest entries.
fn tables(refined: &Refined, edge: Option<usize>) -> (Table, Table) {
    let at = |i: usize, j: usize| -> Figures {
        match edge {
            Some(edge) => refined.figures[edge][i][j],
            None => grid::slowest(&refined.figures.iter().map(|figures| figures[i][j]).collect::<Vec<_>>()),
        }
    };
    (table_from(refined, &|i, j| at(i, j).delay), table_from(refined, &|i, j| at(i, j).transition))
}

/// Capacitance of every input: rise and fall, each the mean over every level of the other inputs.
pub fn input_capacitances(study: &Study, cell: &Cell, corner: &Corner, thresholds: &Thresholds, slew: f64, load: f64, folder: &Path) -> Result<Vec<(String, f64, f64)>> {
    let inputs = cell.inputs();
    let tables = truth_tables(cell)?;
    inputs
        .par_iter()
        .enumerate()
        .map(|(pin_index, pin)| {
            let bench = bench::cell_charge_bench(cell, pin, slew, load);
            let others: Vec<usize> = (0..inputs.len()).filter(|input| *input != pin_index).collect();
            let mut runs = Vec::new();
            for side in 0..1usize << others.len() {
                let levels: Vec<(usize, bool)> = others.iter().enumerate().map(|(k, input)| (*input, side >> (others.len() - 1 - k) & 1 == 1)).collect();
                for edge in Edge::BOTH {
                    // The vector after the edge, whose outputs the window must end on
                    let mut index = if edge == Edge::Rise { 1 << (inputs.len() - 1 - pin_index) } else { 0 };
                    for (input, high) in &levels {
                        if *high {
                            index |= 1 << (inputs.len() - 1 - input);
                        }
                    }
                    runs.push(ChargeRun {
                        side: levels.iter().map(|(input, high)| (inputs[*input].to_string(), *high)).collect(),
                        edge,
                        settled: tables.iter().map(|(output, table)| (output.clone(), table[index])).collect(),
                    });
                }
            }
            let found = bench::run_charges(&study.kit, corner, &bench, thresholds, &runs, &folder.join(format!("capacitance_{pin}")))?;
            let mean = |edge: Edge| {
                let values: Vec<f64> = runs.iter().zip(&found).filter(|(run, _)| run.edge == edge).map(|(_, value)| *value).collect();
                values.iter().sum::<f64>() / values.len() as f64
            };
            Ok((pin.to_string(), mean(Edge::Rise), mean(Edge::Fall)))
        })
        .collect()
}

/// Leakage power of the cell at every input state (W), from every source, with the state's `when`.
pub fn leakage(study: &Study, cell: &Cell, corner: &Corner, folder: &Path) -> Result<Vec<(String, f64)>> {
    let powers = bench::run_leakage(&study.kit, corner, cell, &folder.join("leakage"))?;
    let inputs = cell.inputs();
    Ok(logic::all_vectors(cell)
        .iter()
        .zip(powers)
        .map(|(vector, power)| {
            let term = vector.bits.iter().enumerate().map(|(input, bit)| (input, *bit)).collect();
            (function::when_text(&inputs, &term), power)
        })
        .collect())
}

/// What the kit and the results give a cell's group besides its measurements.
#[derive(Debug, Clone)]
pub struct CellAttributes {
    /// um2, from the LEF
    pub area: f64,
    pub footprint: String,
    pub spot: Option<WeakSpot>,
}

/// Characterise one cell at one corner.
#[allow(clippy::too_many_arguments)]
pub fn characterise(study: &Study, cell: &Cell, corner: &Corner, thresholds: &Thresholds, settings: &Settings, limits: Limits, attributes: CellAttributes, folder: &Path) -> Result<(CellModel, CellReport)> {
    let CellAttributes { area, footprint, spot } = attributes;
    let started = Instant::now();
    let inputs = cell.inputs();
    let start = start_grid(&cell.name)?;

    // Derive functions and arcs from the truth table
    let mut functions = Vec::new();
    let mut all_arcs = Vec::new();
    for (output, table) in truth_tables(cell)? {
        let text = function::from_truth_table(&inputs, &table)?;
        if function::truth_table_of(&text, &inputs)? != table {
            bail!("{}: the function {text} of {output} does not read back as its truth table", cell.name);
        }
        for arc in arcs::arcs_of(&inputs, &output, &table)? {
            arcs::check_conditions(&inputs, &arc)?;
            all_arcs.push(arc);
        }
        functions.push((output, text));
    }
    let groups: Vec<Group> = all_arcs
        .iter()
        .flat_map(|arc| Edge::BOTH.into_iter().map(move |output_edge| Group { arc, output_edge, edges: arc.edges_to(output_edge) }))
        .collect();

    // Run the tables of every group, the capacitances and the leakage in parallel
    let (refined, (capacitances, leakage)) = rayon::join(
        || -> Result<Vec<Refined>> {
            groups
                .par_iter()
                .map(|group| {
                    let refined = refine_group(study, cell, corner, group, thresholds, settings, limits, &start, &group_folder(folder, cell, group))?;
                    eprintln!(
                        "liberty: {} {} to {} {}: {} edges, {}x{} grid after {} rounds ({} runs)",
                        cell.name,
                        inputs[group.arc.pin],
                        group.arc.output,
                        group.output_edge,
                        group.edges.len(),
                        refined.slews.len(),
                        refined.loads.len(),
                        refined.rounds,
                        refined.runs
                    );
                    Ok(refined)
                })
                .collect()
        },
        || {
            rayon::join(
                || input_capacitances(study, cell, corner, thresholds, start.0[0], start.1[0], folder),
                || leakage(study, cell, corner, folder),
            )
        },
    );
    let refined = refined?;
    let capacitances = capacitances?;
    let leakage = leakage?;

    // Build the timing groups: one a side state with its condition, then the default of the slowest entries
    let mut outputs = Vec::new();
    for (output, text) in &functions {
        let mut timing = Vec::new();
        for (arc_index, arc) in all_arcs.iter().enumerate().filter(|(_, arc)| &arc.output == output) {
            let of_arc: Vec<(usize, &Group)> = groups.iter().enumerate().filter(|(_, group)| std::ptr::eq(group.arc, &all_arcs[arc_index])).collect();
            let tables_of = |output_edge: Edge, state: Option<usize>| -> Option<(Table, Table)> {
                let (index, group) = of_arc.iter().find(|(_, group)| group.output_edge == output_edge)?;
                match state {
                    Some(state) => {
                        let edge = group.edges.iter().position(|(s, _)| *s == state)?;
                        Some(tables(&refined[*index], Some(edge)))
                    }
                    None => Some(tables(&refined[*index], None)),
                }
            };
            for (state_index, state) in arc.states.iter().enumerate() {
                if state.term.is_empty() {
                    continue;
                }
                timing.push(TimingGroup {
                    related_pin: inputs[arc.pin].to_string(),
                    sense: state.sense,
                    condition: Some((function::when_text(&inputs, &state.term), function::sdf_text(&inputs, &state.term))),
                    rise: tables_of(Edge::Rise, Some(state_index)),
                    fall: tables_of(Edge::Fall, Some(state_index)),
                });
            }
            timing.push(TimingGroup {
                related_pin: inputs[arc.pin].to_string(),
                sense: arc.default_sense(),
                condition: None,
                rise: tables_of(Edge::Rise, None),
                fall: tables_of(Edge::Fall, None),
            });
        }
        outputs.push(OutputPin {
            name: output.clone(),
            function: text.clone(),
            max_capacitance: *start.1.last().expect("loads"),
            weak_spot: spot.clone(),
            timing,
        });
    }
    let model = CellModel {
        name: cell.name.clone(),
        area,
        footprint,
        leakage,
        inputs: capacitances
            .into_iter()
            .map(|(name, rise, fall)| InputPin { name, rise_capacitance: rise, fall_capacitance: fall, max_transition: *start.0.last().expect("slews") })
            .collect(),
        outputs,
    };

    // Report each group
    let report = CellReport {
        cell: cell.name.clone(),
        groups: groups
            .iter()
            .zip(&refined)
            .map(|(group, refined)| GroupReport {
                pin: inputs[group.arc.pin].to_string(),
                output: group.arc.output.clone(),
                output_edge: group.output_edge,
                edges: group.edges.len(),
                slews: refined.slews.len(),
                loads: refined.loads.len(),
                added_slews: refined.added_slews.clone(),
                added_loads: refined.added_loads.clone(),
                rounds: refined.rounds,
                runs: refined.runs,
                midpoints: refined.midpoints,
                worst: refined.worst.clone(),
            })
            .collect(),
        arcs: all_arcs
            .iter()
            .map(|arc| (format!("{} to {}", inputs[arc.pin], arc.output), arc.states.iter().map(|s| s.label(&inputs)).collect(), arc.default_sense()))
            .collect(),
        seconds: started.elapsed().as_secs_f64(),
    };
    Ok((model, report))
}

/// What `sharq liberty` is asked to do.
#[derive(Debug, Clone)]
pub struct LibertyOptions {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub out: PathBuf,
    pub results: PathBuf,
    pub fresh: bool,
    pub limits: Limits,
}

/// The corners to characterise: the nominal one unless others are named, and those refused for now.
fn liberty_corners(corners: &[Corner], names: &[String]) -> Result<Vec<Corner>> {
    let nominal = &corners[0];
    let chosen = if names.is_empty() { vec![nominal.clone()] } else { kit::select_corners(corners, names)? };
    for corner in &chosen {
        check_corner(corner, nominal)?;
    }
    Ok(chosen)
}

/// Refuse refinement limits that leave no room to refine the start grid.
pub fn check_limits(limits: Limits) -> Result<()> {
    if limits.rounds < 1 {
        bail!("--rounds must be at least 1");
    }
    if limits.axis_points < START_POINTS {
        bail!("--axis-points must be at least {START_POINTS}, the points of the start grid");
    }
    Ok(())
}

/// Make the output folder and prove that it takes a file, before any simulation.
pub fn check_out(out: &Path) -> Result<()> {
    if out.exists() && !out.is_dir() {
        bail!("--out {} is not a folder", out.display());
    }
    fs::create_dir_all(out).with_context(|| format!("cannot make the --out folder {}", out.display()))?;
    let probe = out.join(format!(".sharq_probe_{}", std::process::id()));
    fs::write(&probe, b"").with_context(|| format!("cannot write into the --out folder {}", out.display()))?;
    fs::remove_file(&probe).with_context(|| format!("cannot remove {}", probe.display()))?;
    Ok(())
}

/// Rows of a results file whose charges a library may carry. Every ok row has a positive,
/// finite critical charge and LET, no other row has either, and every row shares the chain
/// depth, window and collection depth of the first.
pub fn checked_rows(path: &Path) -> Result<Vec<SetRow>> {
    let rows: Vec<(u64, SetRow)> = results::read(path, None)?;
    let Some((_, first)) = rows.first() else { bail!("{} holds no row", path.display()) };
    let positive = |value: Option<f64>| value.is_some_and(|value| value.is_finite() && value > 0.0);
    let shown = |value: Option<f64>| value.map_or("empty".to_string(), |value| value.to_string());
    for (line, row) in &rows {
        let place = format!("{}:{line}: the row {} {} {} {}", path.display(), row.cell, row.vector, row.node, row.polarity);
        if row.status == Status::Ok {
            if !positive(row.qcrit_fc) {
                bail!("{place} is ok with a critical charge of {} fC, not a positive number", shown(row.qcrit_fc));
            }
            if !positive(row.let_crit) {
                bail!("{place} is ok with a critical LET of {}, not a positive number", shown(row.let_crit));
            }
        } else if row.qcrit_fc.is_some() || row.let_crit.is_some() {
            bail!("{place} is {:?} but gives a critical charge or LET", row.status);
        }
        if row.depth != first.depth {
            bail!("{place} is at chain depth {}, the file's first row at {}", row.depth, first.depth);
        }
        if row.window_ns != first.window_ns {
            bail!("{place} has a window of {} ns, the file's first row {} ns", row.window_ns, first.window_ns);
        }
        if row.collection_um != first.collection_um {
            bail!("{place} has a collection depth of {} um, the file's first row {} um", row.collection_um, first.collection_um);
        }
    }
    Ok(rows.into_iter().map(|(_, row)| row).collect())
}

/// Weak spots of every cell at a corner, from a results file that holds every listed row.
fn weak_spots(study: &Study, cells: &[Cell], corner: &Corner, path: &Path) -> Result<BTreeMap<String, WeakSpot>> {
    let rows = checked_rows(path)?;
    let measured = measure_all(study, cells, std::slice::from_ref(corner))?;
    let grouped = set::by_cell(&rows);
    let mut spots = BTreeMap::new();
    for cell in cells {
        let listed = rank::listed_entries(cell, &measured[&(cell.name.clone(), corner.name.clone())], corner.vdd)?;
        let found = grouped.get(cell.name.as_str()).cloned().unwrap_or_default();
        rank::check_complete(&cell.name, &listed, &found).with_context(|| format!("{} is incomplete", path.display()))?;
        let spot = weak_spot(&found).with_context(|| format!("{}: {} has no critical charge", path.display(), cell.name))?;
        spots.insert(cell.name.clone(), spot);
    }
    Ok(spots)
}

/// Whether the fragment at `path` can be kept by a run of `settings` and `header`, or why not.
pub fn reusable(path: &Path, settings: &str, header: &str) -> Result<()> {
    let found = read_fragment(path)?;
    if found.settings != settings {
        bail!("{} was made with other settings", path.display());
    }
    if found.fragment.header != header {
        bail!("{}: the header differs from the one that this binary writes from the kit", path.display());
    }
    Ok(())
}

/// Study cells whose fragment at `out` cannot be kept by a run of `settings` and `header`.
fn stale_fragments(out: &Path, corner: &str, settings: &str, header: &str) -> Vec<&'static str> {
    STUDY_CELLS.iter().filter(|name| reusable(&fragment_path(out, corner, name), settings, header).is_err()).copied().collect()
}

pub fn liberty_command(options: LibertyOptions) -> Result<()> {
    let started = Instant::now();

    // Refuse wrong options before the kit is read
    let names = study::study_cells(&options.cells)?;
    check_limits(options.limits)?;
    check_out(&options.out)?;

    let study = Study::open()?;
    let corners = liberty_corners(&study.corners, &options.corners)?;
    let cells = study.cells(&names)?;
    let header = kit::read_liberty_header(&study.kit.liberty_typ())?;
    let thresholds = Thresholds::of(&header)?;
    let units = Units::of(&header)?;
    let areas = kit::read_lef_areas(&study.kit.lef())?;
    let footprints = kit::read_liberty_footprints(&study.kit.liberty_typ())?;
    let settings = Settings::DEFAULT;
    let mut failed = Vec::new();

    for corner in &corners {
        // Read the critical charges first, so that a wrong results file stops the run at once
        let results = options.results.join(format!("set_{}.csv", corner.name));
        let results_bytes = fs::read(&results).with_context(|| format!("cannot read {}", results.display()))?;
        let spots = weak_spots(&study, &cells, corner, &results)?;
        let settings_text = settings_line(&settings, options.limits, &results_bytes);
        let header_text = writer::header_text(&library_name(&corner.name), &header);
        let folder = options.out.join("cells").join(&corner.name);
        fs::create_dir_all(&folder).with_context(|| format!("cannot make {}", folder.display()))?;

        // Keep fragments of this binary, these settings and this header whose body is whole
        let mut pending = Vec::new();
        for cell in &cells {
            let path = fragment_path(&options.out, &corner.name, &cell.name);
            if options.fresh || !path.exists() {
                pending.push(cell);
                continue;
            }
            match reusable(&path, &settings_text, &header_text) {
                Ok(()) => eprintln!("liberty: {} kept, made with the same settings", path.display()),
                Err(reason) => {
                    eprintln!("liberty: {reason:#}; characterising again");
                    pending.push(cell);
                }
            }
        }

        // Write each fragment as soon as its cell is done; a failed cell stops no other
        let outcomes: Vec<(&Cell, Result<CellReport>)> = pending
            .par_iter()
            .map(|cell| {
                let outcome = (|| -> Result<CellReport> {
                    let area = *areas.get(&cell.name).with_context(|| format!("{} has no MACRO {}", study.kit.lef().display(), cell.name))?;
                    let footprint = footprints.get(&cell.name).cloned().with_context(|| format!("{} gives {} no cell_footprint", study.kit.liberty_typ().display(), cell.name))?;
                    let attributes = CellAttributes { area, footprint, spot: spots.get(&cell.name).cloned() };
                    let runs = runs_folder(&["liberty", &corner.name, &cell.name])?;
                    let (model, report) = characterise(&study, cell, corner, &thresholds, &settings, options.limits, attributes, &runs)?;
                    let body = writer::fragment_body(&header_text, &model, &units)?;
                    let comments = vec![
                        format!("Generated by sharq liberty {} from commit {COMMIT}; do not edit.", env!("CARGO_PKG_VERSION")),
                        format!("{} at {} ({}, {} V, {} C), from the kit's SPICE netlist with the models of cornerMOSlv.lib.", cell.name, corner.name, corner.process, corner.vdd, corner.temp),
                        sealed_settings(&settings_text, &body),
                    ];
                    let path = fragment_path(&options.out, &corner.name, &cell.name);
                    results::write_atomic(&path, writer::fragment_text(&comments, &body).as_bytes())?;
                    eprintln!("liberty: {} written in {}", path.display(), duration(report.seconds));
                    Ok(report)
                })();
                (*cell, outcome)
            })
            .collect();

        let mut reports = Vec::new();
        let mut failures = Vec::new();
        for (cell, outcome) in outcomes {
            match outcome {
                Ok(report) => reports.push(report),
                Err(error) => failures.push((cell, format!("{error:#}"))),
            }
        }
        reports.sort_by_key(|report| STUDY_CELLS.iter().position(|name| *name == report.cell).unwrap_or(usize::MAX));
        for report in &reports {
            print_report(report);
        }

        // Name each failed cell, and leave it no fragment of older settings
        for (cell, reason) in &failures {
            let path = fragment_path(&options.out, &corner.name, &cell.name);
            if path.exists() {
                fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
            }
            eprintln!("liberty: {} failed at {} and has no fragment: {reason}", cell.name, corner.name);
            failed.push(format!("{} at {}", cell.name, corner.name));
        }

        // Merge only a whole library
        let library = library_path(&options.out, &corner.name);
        let stale = stale_fragments(&options.out, &corner.name, &settings_text, &header_text);
        if stale.is_empty() {
            merge_corner(&options.out, &corner.name, &header_text)?;
        } else {
            println!("{} left unmerged: no fragment of {} made with these settings", library.display(), stale.join(", "));
        }
    }
    eprintln!("liberty: {} cells at {} corner(s) in {}", cells.len(), corners.len(), duration(started.elapsed().as_secs_f64()));
    if !failed.is_empty() {
        bail!("{} failed (their reasons are above); every other cell was written", failed.join(", "));
    }
    Ok(())
}

fn print_report(report: &CellReport) {
    println!("{} ({} s)", report.cell, report.seconds.round());
    for (arc, states, sense) in &report.arcs {
        println!("  {arc}: {} side state(s) {}; default {}", states.len(), states.join(", "), sense.liberty());
    }
    for group in &report.groups {
        let worst = group.worst.as_ref().map_or("none".to_string(), |w| format!("{} {:+.2}% at ({:e} s, {:e} F), {:.2} of its bound", w.what, w.error_pct(), w.point.slew, w.point.load, w.share));
        println!(
            "  {} to {} {}: {} edge(s), {}x{} grid, slews added {:?}, loads added {:?}, {} rounds, {} runs, {} midpoint figures, worst {}",
            group.pin, group.output, group.output_edge, group.edges, group.slews, group.loads, group.added_slews, group.added_loads, group.rounds, group.runs, group.midpoints, worst
        );
    }
}

/// Join the fragments of a corner into its library, in the study's order. Every cell of the
/// study must have a fragment of this binary, of one settings line and of `header`, whose body
/// matches its hash.
pub fn merge_corner(out: &Path, corner: &str, header: &str) -> Result<PathBuf> {
    let folder = out.join("cells").join(corner);
    let missing: Vec<&str> = STUDY_CELLS.iter().filter(|name| !fragment_path(out, corner, name).exists()).copied().collect();
    if !missing.is_empty() {
        bail!("{} has no fragment of {}; the library of {corner} is written only when every cell of the study has one", folder.display(), missing.join(", "));
    }

    // Check every fragment, and name each one refused
    let mut fragments = Vec::new();
    let mut refused = Vec::new();
    for name in STUDY_CELLS {
        let path = fragment_path(out, corner, name);
        let checked = read_fragment(&path).and_then(|found| {
            if found.fragment.cell_name != name {
                bail!("{} holds cell {}", path.display(), found.fragment.cell_name);
            }
            if found.fragment.header != header {
                bail!("{}: the header differs from the one that this binary writes from the kit", path.display());
            }
            Ok(found)
        });
        match checked {
            Ok(found) => fragments.push(found),
            Err(error) => refused.push(format!("{error:#}")),
        }
    }
    if !refused.is_empty() {
        bail!("refused fragments of {corner}:\n  {}", refused.join("\n  "));
    }
    let others: Vec<&str> = fragments.iter().filter(|found| found.settings != fragments[0].settings).map(|found| found.fragment.cell_name.as_str()).collect();
    if !others.is_empty() {
        bail!("the fragments of {} were made with other settings than that of {}; rerun sharq liberty", others.join(", "), fragments[0].fragment.cell_name);
    }

    let names: Vec<&str> = fragments.iter().map(|found| found.fragment.cell_name.as_str()).collect();
    let comments = vec![
        format!("Generated by sharq liberty merge {} from commit {COMMIT}; do not edit.", env!("CARGO_PKG_VERSION")),
        format!("Cells, from the fragments in cells/{corner}: {}.", names.join(", ")),
        fragments[0].settings.clone(),
    ];
    let text = writer::merge(&comments, &fragments.iter().map(|found| found.fragment.clone()).collect::<Vec<Fragment>>())?;
    let path = library_path(out, corner);
    results::write_atomic(&path, text.as_bytes())?;
    println!("{} cells merged into {}", names.len(), path.display());
    Ok(path)
}

pub fn merge_command(out: &Path, corners: &[String]) -> Result<()> {
    let kit = kit::Kit::from_env()?;
    let header = kit::read_liberty_header(&kit.liberty_typ())?;
    for corner in liberty_corners(&Study::corners_of(&kit)?, corners)? {
        merge_corner(out, &corner.name, &writer::header_text(&library_name(&corner.name), &header))?;
    }
    Ok(())
}

/// The largest change between two runs of the same points, and where it lies.
#[derive(Debug, Clone, PartialEq)]
pub struct Change {
    /// Percent of the finer run's value
    pub pct: f64,
    pub index: usize,
    pub what: &'static str,
    pub value: f64,
    pub reference: f64,
}

/// The largest change of a delay or transition from `reference` runs to `runs` of the same
/// points; a count that differs, or a figure that is not finite or a reference of zero, fails.
pub fn largest_change(runs: &[Figures], reference: &[Figures]) -> Result<Option<Change>> {
    if runs.len() != reference.len() {
        bail!("{} figures against {} of the finer run", runs.len(), reference.len());
    }
    let mut worst: Option<Change> = None;
    for (index, (x, y)) in runs.iter().zip(reference).enumerate() {
        for (what, value, base) in [("delay", x.delay, y.delay), ("transition", x.transition, y.transition)] {
            if !value.is_finite() || !base.is_finite() || base == 0.0 {
                bail!("point {index}: the {what} {value:e} s against {base:e} s cannot be compared");
            }
            let pct = (value - base).abs() / base.abs() * 100.0;
            if worst.as_ref().is_none_or(|w| pct > w.pct) {
                worst = Some(Change { pct, index, what, value, reference: base });
            }
        }
    }
    Ok(worst)
}

/// Fail a change of an entry past the convergence bound.
pub fn check_convergence(change_pct: f64) -> Result<()> {
    if !change_pct.is_finite() || change_pct > CONVERGENCE_PCT {
        bail!("halving the step and tightening the tolerances moves an entry by {change_pct:.3}%, more than {CONVERGENCE_PCT}%");
    }
    Ok(())
}

/// Compare every entry of the start grid and its midpoints at the default settings and at half the step with tolerances a tenth as wide.
pub fn converge_command(cells: &[String], corners: &[String]) -> Result<()> {
    let study = Study::open()?;
    let corners = liberty_corners(&study.corners, corners)?;
    let cells = study.cells(cells)?;
    let header = kit::read_liberty_header(&study.kit.liberty_typ())?;
    let thresholds = Thresholds::of(&header)?;
    let coarse = Settings::DEFAULT;
    let fine = coarse.finer();
    eprintln!("liberty converge: {} against {}", coarse.describe(), fine.describe());

    // Run every edge of every cell in one pool
    struct Job<'a> {
        corner: &'a Corner,
        cell: &'a Cell,
        arc: Arc,
        state: usize,
        input_edge: Edge,
        points: Vec<Point>,
    }
    let mut jobs = Vec::new();
    for corner in &corners {
        for cell in &cells {
            let inputs = cell.inputs();
            let (slews, loads) = start_grid(&cell.name)?;
            let mut points = Vec::new();
            for slew in &slews {
                for load in &loads {
                    points.push(Point { slew: *slew, load: *load });
                }
            }
            points.extend(grid::midpoints(&slews, &loads));
            for (output, table) in truth_tables(cell)? {
                for arc in arcs::arcs_of(&inputs, &output, &table)? {
                    for state in 0..arc.states.len() {
                        for input_edge in Edge::BOTH {
                            jobs.push(Job { corner, cell, arc: arc.clone(), state, input_edge, points: points.clone() });
                        }
                    }
                }
            }
        }
    }
    let runs: Vec<(String, String, Vec<Figures>, Vec<Figures>)> = jobs
        .par_iter()
        .map(|job| {
            let edge = arc_edge(job.cell, &job.arc, job.state, job.input_edge);
            let name = format!("{}_{}_state{}", edge.pin, job.input_edge, job.state);
            let folder = runs_folder(&["liberty_converge", &job.corner.name, &job.cell.name, &name])?;
            let (a, b) = rayon::join(
                || bench::run_arc(&study.kit, job.corner, &edge, &thresholds, &job.points, &coarse, &folder.join("default")),
                || bench::run_arc(&study.kit, job.corner, &edge, &thresholds, &job.points, &fine, &folder.join("finer")),
            );
            Ok((format!("{} at {}", job.cell.name, job.corner.name), format!("{} {} at {}", edge.pin, job.input_edge, edge.state_label), a?, b?))
        })
        .collect::<Result<Vec<_>>>()?;

    // Pick the largest change of each cell, then of all
    let mut cell_changes = Vec::new();
    let mut compared_all = 0;
    println!("{CONVERGE_HEADER}");
    let mut labels: Vec<&String> = Vec::new();
    for (cell, _, _, _) in &runs {
        if !labels.contains(&cell) {
            labels.push(cell);
        }
    }
    for job_cell in labels {
        let mut changes = Vec::new();
        let mut compared = 0;
        for ((cell, place, a, b), job) in runs.iter().zip(&jobs) {
            if cell != job_cell {
                continue;
            }
            compared += 2 * job.points.len();
            let Some(found) = largest_change(a, b).with_context(|| format!("{job_cell} {place}"))? else { continue };
            let point = job.points[found.index];
            changes.push((format!("{place}, {} at ({:e} s, {:e} F): {:e} s against {:e} s", found.what, point.slew, point.load, found.value, found.reference), found.pct));
        }
        let (place, change) = largest_of(&changes).with_context(|| job_cell.clone())?;
        println!("{}", converge_row(job_cell, compared, change, &place));
        compared_all += compared;
        cell_changes.push((format!("{job_cell} {place}"), change));
    }
    let (place, change) = largest_of(&cell_changes)?;
    check_convergence(change).with_context(|| place.clone())?;
    println!("{compared_all} entries compared; halving the step and tightening the tolerances moves none by more than {CONVERGENCE_PCT}% (largest {change:.3}%, {place})");
    Ok(())
}

/// The largest of labelled changes (%) with its label, the first of equal ones; an empty list,
/// or a change that is not a number, fails.
pub fn largest_of(changes: &[(String, f64)]) -> Result<(String, f64)> {
    let mut largest: Option<&(String, f64)> = None;
    for change in changes {
        if !change.1.is_finite() {
            bail!("{}: the change {} is not a number", change.0, change.1);
        }
        if largest.is_none_or(|(_, pct)| change.1 > *pct) {
            largest = Some(change);
        }
    }
    largest.cloned().context("no entry compared")
}

/// Title and rule of the convergence table.
pub const CONVERGE_HEADER: &str = "| Cell | Entries compared | Largest change | Where |\n|---|---|---|---|";

/// One cell's row of the convergence table.
pub fn converge_row(cell: &str, compared: usize, change_pct: f64, place: &str) -> String {
    format!("| {cell} | {compared} | {change_pct:.3}% | {place} |")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::set::Status;

    #[test]
    fn the_default_tables_take_the_slowest_state_at_each_entry() {
        // Two edges, each slower at some entries, in both orders
        let figures = |delay: f64, transition: f64| Figures { delay, transition };
        let first = vec![vec![figures(1e-10, 4e-10), figures(3e-10, 2e-10)]];
        let second = vec![vec![figures(2e-10, 3e-10), figures(1.5e-10, 5e-10)]];
        for edges in [vec![first.clone(), second.clone()], vec![second, first]] {
            let refined = grid::Refined {
                slews: vec![1e-11],
                loads: vec![1e-15, 2e-15],
                figures: edges,
                added_slews: Vec::new(),
                added_loads: Vec::new(),
                rounds: 1,
                runs: 4,
                midpoints: 0,
                worst: None,
            };
            let (delay, transition) = tables(&refined, None);
            assert_eq!(delay.values, vec![vec![2e-10, 3e-10]]);
            assert_eq!(transition.values, vec![vec![4e-10, 5e-10]]);
            let (delay, _) = tables(&refined, Some(1));
            assert_eq!(delay.values[0], vec![refined.figures[1][0][0].delay, refined.figures[1][0][1].delay]);
        }
    }

    fn row(node: &str, vector: &str, charge: Option<f64>) -> SetRow {
        SetRow {
            cell: "sg13g2_nand2b_1".to_string(),
            vector: vector.to_string(),
            node: node.to_string(),
            polarity: "n".to_string(),
            status: if charge.is_some() { Status::Ok } else { Status::Masked },
            qcrit_fc: charge,
            qlo_fc: charge.unwrap_or(5836.8) * 0.99,
            let_crit: charge.map(|q| q / 21.6),
            depth: 4,
            window_ns: 1.0,
            collection_um: 2.0,
            search: "case".to_string(),
            devices: String::new(),
        }
    }

    #[test]
    fn the_weak_spot_is_the_least_charge_in_either_order() {
        let low = row("Y", "A_N=0 B=1", Some(49.78));
        let high = row("net1", "A_N=0 B=0", Some(62.9));
        let masked = row("net2", "A_N=1 B=0", None);
        for rows in [vec![&low, &high, &masked], vec![&masked, &high, &low]] {
            let spot = weak_spot(&rows).unwrap();
            println!("{spot:?}");
            assert_eq!(spot.qcrit_fc, 49.78);
            assert_eq!(spot.node, "Y");
            assert_eq!(spot.vector, "A_N=0 B=1");
            assert!((spot.let_crit - 49.78 / 21.6).abs() < 1e-12);
        }
        assert!(weak_spot(&[&masked]).is_none());
    }

    #[test]
    fn drive_strength_comes_from_the_name() {
        assert_eq!(drive_strength("sg13g2_inv_8").unwrap(), 8.0);
        assert_eq!(drive_strength("sg13g2_nor3_2").unwrap(), 2.0);
        assert_eq!(drive_strength("sg13g2_a221oi_1").unwrap(), 1.0);
        assert!(drive_strength("sg13g2_inv").is_err());
        assert!(drive_strength("sg13g2_inv_0").is_err());
        let (_, loads) = start_grid("sg13g2_inv_8").unwrap();
        assert_eq!((loads[0], loads[6]), (1e-15, 2.4e-12));
    }

    fn figures(delay: f64, transition: f64) -> Figures {
        Figures { delay, transition }
    }

    #[test]
    fn the_convergence_bound_holds_just_inside_and_fails_just_past() {
        assert!(check_convergence(0.499).is_ok());
        assert!(check_convergence(0.5).is_ok());
        assert!(check_convergence(0.501).is_err());
        assert!(check_convergence(f64::NAN).is_err());
    }

    #[test]
    fn the_largest_change_is_found_in_either_order() {
        let reference = [figures(100e-12, 50e-12), figures(200e-12, 80e-12)];
        // 0.3% on the first delay, 0.45% on the second transition
        let runs = [figures(100.3e-12, 50e-12), figures(200e-12, 80.36e-12)];
        let found = largest_change(&runs, &reference).unwrap().unwrap();
        println!("{found:?}");
        assert_eq!((found.index, found.what), (1, "transition"));
        assert!((found.pct - 0.45).abs() < 1e-9);
        let swapped = largest_change(&[runs[1], runs[0]], &[reference[1], reference[0]]).unwrap().unwrap();
        assert_eq!((swapped.index, swapped.what), (0, "transition"));
        assert!((swapped.pct - 0.45).abs() < 1e-9);
        assert!(largest_change(&[], &[]).unwrap().is_none());
    }

    #[test]
    fn a_change_that_cannot_be_compared_fails() {
        let reference = [figures(100e-12, 50e-12)];
        assert!(largest_change(&[figures(f64::NAN, 50e-12)], &reference).is_err());
        assert!(largest_change(&[figures(100e-12, 50e-12)], &[figures(0.0, 50e-12)]).is_err());
        assert!(largest_change(&[figures(100e-12, 50e-12)], &[]).is_err());
    }

    #[test]
    fn fingerprints_differ_for_one_changed_byte() {
        assert_ne!(fingerprint(b"qcrit 49.78"), fingerprint(b"qcrit 49.79"));
        assert_eq!(fingerprint(b"same"), fingerprint(b"same"));
    }

    #[test]
    fn the_largest_labelled_change_is_picked_in_either_order_and_an_empty_list_fails() {
        let small = ("A rise at B=1".to_string(), 0.12);
        let large = ("B fall at A=0".to_string(), 0.31);
        for changes in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let picked = largest_of(&changes).unwrap();
            println!("{changes:?}: {picked:?}");
            assert_eq!(picked, large);
        }
        let even = ("A fall at B=1".to_string(), 0.31);
        assert_eq!(largest_of(&[large.clone(), even.clone()]).unwrap(), large);
        assert_eq!(largest_of(&[even.clone(), large.clone()]).unwrap(), even);
        assert_eq!(largest_of(std::slice::from_ref(&small)).unwrap(), small);
        let error = largest_of(&[]).unwrap_err().to_string();
        assert!(error.contains("no entry compared"), "{error}");
        assert!(largest_of(&[small, ("C rise".to_string(), f64::NAN)]).is_err());
    }

    #[test]
    fn a_converge_row_puts_each_figure_under_its_heading() {
        let row = converge_row("sg13g2_nand2b_1 at typ_1p20V_25C", 392, 0.04217, "B rise at A_N=0, delay at (1.86e-11 s, 1e-15 F)");
        println!("{CONVERGE_HEADER}\n{row}");
        assert_eq!(row, "| sg13g2_nand2b_1 at typ_1p20V_25C | 392 | 0.042% | B rise at A_N=0, delay at (1.86e-11 s, 1e-15 F) |");
        let columns = |line: &str| -> Vec<String> { line.trim_matches('|').split(" | ").map(|cell| cell.trim().to_string()).collect() };
        let headings = columns(CONVERGE_HEADER.lines().next().unwrap());
        let values = columns(&row);
        assert_eq!(headings.len(), values.len());
        let under = |heading: &str| values[headings.iter().position(|h| h == heading).expect("a heading")].clone();
        assert_eq!(under("Entries compared"), "392");
        assert_eq!(under("Largest change"), "0.042%");
        assert_eq!(under("Cell"), "sg13g2_nand2b_1 at typ_1p20V_25C");
        assert_eq!(CONVERGE_HEADER.lines().nth(1).unwrap().matches("---").count(), headings.len());
    }

    const CASE_HEADER: &str = "library (x) {\n  time_unit : \"1ns\";\n";

    fn case_body(cell: &str, header: &str) -> String {
        format!("{header}{}  cell ({cell}) {{\n    area : 1;\n  }}\n}}\n", writer::template_text(2, 2))
    }

    fn case_fragment(cell: &str, settings: &str, header: &str) -> String {
        let body = case_body(cell, header);
        writer::fragment_text(&["Generated by a test".to_string(), sealed_settings(settings, &body)], &body)
    }

    fn own_settings() -> String {
        format!("settings: commit {COMMIT}; case")
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("sharq_liberty_{name}_{}", std::process::id()));
        if folder.exists() {
            fs::remove_dir_all(&folder).unwrap();
        }
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn a_fragment_that_was_edited_cut_or_made_by_other_code_is_refused() {
        let text = case_fragment("sg13g2_inv_8", &own_settings(), CASE_HEADER);
        let found = check_fragment(&text, "case.lib").unwrap();
        assert_eq!(found.settings, own_settings());
        assert_eq!(found.fragment.cell_name, "sg13g2_inv_8");

        // A value, a unit or a line of the body changed after it was written
        for (from, to) in [("area : 1;", "area : -1;"), ("\"1ns\"", "\"1ps\""), ("    index_1 (\"1, 2\");\n", "")] {
            assert!(text.contains(from), "{from}");
            let error = check_fragment(&text.replacen(from, to, 1), "case.lib").unwrap_err().to_string();
            println!("{from} -> {to}: {error}");
            assert!(error.contains("case.lib: the body does not match the hash on its settings line"), "{error}");
        }

        // Another commit, and a settings line without a hash
        let other = case_fragment("sg13g2_inv_8", "settings: commit 0123456789ab; case", CASE_HEADER);
        let error = check_fragment(&other, "case.lib").unwrap_err().to_string();
        assert!(error.contains(&format!("case.lib was made by commit 0123456789ab, not by {COMMIT} of this binary")), "{error}");
        let bare = text.replace(&format!("; body {}", fingerprint(case_body("sg13g2_inv_8", CASE_HEADER).as_bytes())), "");
        let error = check_fragment(&bare, "case.lib").unwrap_err().to_string();
        assert!(error.contains("carries no hash"), "{error}");
        let unsettled = text.replace("/* settings: ", "/* setting: ");
        assert!(check_fragment(&unsettled, "case.lib").unwrap_err().to_string().contains("has no settings line"));
    }

    #[test]
    fn a_rerun_keeps_only_a_whole_fragment_of_its_own_settings_and_header() {
        let folder = scratch("reusable");
        let path = folder.join("sg13g2_inv_8.lib");
        fs::write(&path, case_fragment("sg13g2_inv_8", &own_settings(), CASE_HEADER)).unwrap();
        assert!(reusable(&path, &own_settings(), CASE_HEADER).is_ok());
        let error = reusable(&path, &format!("{}; other", own_settings()), CASE_HEADER).unwrap_err().to_string();
        assert!(error.contains("was made with other settings"), "{error}");
        let error = reusable(&path, &own_settings(), "library (y) {\n").unwrap_err().to_string();
        assert!(error.contains("the header differs"), "{error}");
        let edited = fs::read_to_string(&path).unwrap().replace("area : 1;", "area : 2;");
        fs::write(&path, edited).unwrap();
        assert!(reusable(&path, &own_settings(), CASE_HEADER).unwrap_err().to_string().contains("does not match the hash"));
        assert!(reusable(&folder.join("absent.lib"), &own_settings(), CASE_HEADER).is_err());
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_library_is_merged_only_from_a_whole_set_of_sound_fragments() {
        let folder = scratch("merge");
        let corner = "typ_1p20V_25C";
        let write = |name: &str, text: &str| fs::write(fragment_path(&folder, corner, name), text).unwrap();
        fs::create_dir_all(folder.join("cells").join(corner)).unwrap();
        for name in STUDY_CELLS {
            write(name, &case_fragment(name, &own_settings(), CASE_HEADER));
        }
        let library = merge_corner(&folder, corner, CASE_HEADER).unwrap();
        let text = fs::read_to_string(&library).unwrap();
        assert_eq!(text.matches("  cell (").count(), 6);
        assert_eq!(text.matches("lu_table_template (delay_template_2x2)").count(), 1);
        fs::remove_file(&library).unwrap();

        // Each fault is named, and no library is written
        let refusals = [
            ("sg13g2_xor2_1", None, "has no fragment of sg13g2_xor2_1"),
            ("sg13g2_xor2_1", Some(case_fragment("sg13g2_xor2_1", &own_settings(), CASE_HEADER).replace("area : 1;", "area : -1;")), "sg13g2_xor2_1.lib: the body does not match"),
            ("sg13g2_xor2_1", Some(case_fragment("sg13g2_xor2_1", "settings: commit 0123456789ab; case", CASE_HEADER)), "sg13g2_xor2_1.lib was made by commit 0123456789ab"),
            ("sg13g2_inv_8", Some(case_fragment("sg13g2_inv_8", &format!("{}; other", own_settings()), CASE_HEADER)), "the fragments of sg13g2_inv_8 were made with other settings than that of sg13g2_a221oi_1"),
            ("sg13g2_a221oi_1", Some(case_fragment("sg13g2_a221oi_1", &format!("{}; other", own_settings()), CASE_HEADER)), "the fragments of sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_nor3_2, sg13g2_nand2b_1, sg13g2_inv_8 were made with other settings than that of sg13g2_a221oi_1"),
            ("sg13g2_nor3_2", Some(case_fragment("sg13g2_nor3_2", &own_settings(), "library (x) {\n  time_unit : \"1ps\";\n")), "sg13g2_nor3_2.lib: the header differs"),
            ("sg13g2_nor3_2", Some(case_fragment("sg13g2_mux2_1", &own_settings(), CASE_HEADER)), "sg13g2_nor3_2.lib holds cell sg13g2_mux2_1"),
        ];
        for (name, replacement, expected) in refusals {
            match &replacement {
                Some(text) => write(name, text),
                None => fs::remove_file(fragment_path(&folder, corner, name)).unwrap(),
            }
            let error = format!("{:#}", merge_corner(&folder, corner, CASE_HEADER).unwrap_err());
            println!("{name}: {error}");
            assert!(error.contains(expected), "{error}");
            assert!(!library.exists());
            write(name, &case_fragment(name, &own_settings(), CASE_HEADER));
        }
        assert!(merge_corner(&folder, corner, CASE_HEADER).is_ok());
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn the_settings_line_records_the_results_by_hash_and_the_limits() {
        let limits = REFINEMENT_LIMITS;
        let line = settings_line(&Settings::DEFAULT, limits, b"cell,vector\n");
        println!("{line}");
        assert!(line.starts_with(&format!("settings: commit {COMMIT}; ")), "{line}");
        assert!(line.contains("at most 6 rounds and 20 points an axis"), "{line}");
        assert!(line.ends_with(&format!("critical charges of a results file of hash {}", fingerprint(b"cell,vector\n"))), "{line}");
        assert_ne!(line, settings_line(&Settings::DEFAULT, limits, b"cell,vector\r\n"));
        assert_ne!(line, settings_line(&Settings::DEFAULT, Limits { rounds: 5, axis_points: 20 }, b"cell,vector\n"));
        assert_ne!(line, settings_line(&Settings::DEFAULT, Limits { rounds: 6, axis_points: 19 }, b"cell,vector\n"));
    }

    #[test]
    fn limits_below_the_start_grid_and_an_out_that_is_a_file_are_refused() {
        assert!(check_limits(Limits { rounds: 1, axis_points: START_POINTS }).is_ok());
        assert!(check_limits(Limits { rounds: 1, axis_points: START_POINTS - 1 }).unwrap_err().to_string().contains("at least 7"));
        assert!(check_limits(Limits { rounds: 0, axis_points: 20 }).is_err());
        let folder = scratch("out");
        let file = folder.join("file");
        fs::write(&file, b"").unwrap();
        assert!(check_out(&file).unwrap_err().to_string().contains("is not a folder"));
        let error = format!("{:#}", check_out(&file.join("lib")).unwrap_err());
        assert!(error.contains("cannot make the --out folder") && error.contains("file/lib"), "{error}");
        assert!(check_out(&folder.join("lib")).is_ok());
        assert_eq!(fs::read_dir(folder.join("lib")).unwrap().count(), 0, "the probe file stays");
        fs::remove_dir_all(&folder).unwrap();
    }

    /// The published results at the nominal corner with one field of one row changed.
    fn published_with(row: usize, column: &str, value: &str) -> String {
        let text = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("reports/set_typ_1p20V_25C.csv")).unwrap();
        let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
        let header_at = lines.iter().position(|line| line.starts_with("cell,")).unwrap();
        let column = lines[header_at].split(',').position(|name| name == column).unwrap();
        let mut fields: Vec<String> = lines[header_at + row].split(',').map(str::to_string).collect();
        fields[column] = value.to_string();
        lines[header_at + row] = fields.join(",");
        lines.join("\n") + "\n"
    }

    #[test]
    fn charges_that_a_library_cannot_carry_are_refused_with_their_row() {
        let folder = scratch("charges");
        let path = folder.join("set_typ_1p20V_25C.csv");
        fs::write(&path, published_with(1, "depth", "4")).unwrap();
        let rows = checked_rows(&path).unwrap();
        assert_eq!(rows.len(), 110);
        assert_eq!(rows[0].status, Status::Ok);

        // Row 1 is ok, so it must carry a positive, finite charge and LET
        let cases = [
            ("qcrit_fc", "-490.856", "is ok with a critical charge of -490.856 fC, not a positive number"),
            ("qcrit_fc", "0", "is ok with a critical charge of 0 fC"),
            ("qcrit_fc", "NaN", "is ok with a critical charge of NaN fC"),
            ("qcrit_fc", "inf", "is ok with a critical charge of inf fC"),
            ("qcrit_fc", "", "is ok with a critical charge of empty fC"),
            ("let_crit", "", "is ok with a critical LET of empty"),
            ("let_crit", "-1", "is ok with a critical LET of -1"),
            ("depth", "6", "is at chain depth 6, the file's first row at 4"),
            ("window_ns", "1.5", "has a window of 1.5 ns, the file's first row 1 ns"),
            ("collection_um", "1", "has a collection depth of 1 um, the file's first row 2 um"),
        ];
        for (column, value, expected) in cases {
            // A row past the first, so that the first sets the file's settings
            let row = if ["depth", "window_ns", "collection_um"].contains(&column) { 5 } else { 1 };
            fs::write(&path, published_with(row, column, value)).unwrap();
            let error = format!("{:#}", checked_rows(&path).unwrap_err());
            println!("{column} = {value:?}: {error}");
            assert!(error.contains(expected), "{error}");
            assert!(error.contains(&format!("set_typ_1p20V_25C.csv:{}: the row ", row + 2)), "{error}");
        }

        // A masked row with a charge
        let masked = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("reports/set_typ_1p20V_25C.csv")).unwrap();
        let line = masked.lines().position(|line| line.contains(",masked,")).unwrap();
        let row = line - 1;
        fs::write(&path, published_with(row, "qcrit_fc", "12.5")).unwrap();
        let error = format!("{:#}", checked_rows(&path).unwrap_err());
        assert!(error.contains("is Masked but gives a critical charge or LET"), "{error}");
        fs::write(&path, "").unwrap();
        assert!(checked_rows(&path).is_err());
        fs::remove_dir_all(&folder).unwrap();
    }
}
