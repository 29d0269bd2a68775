//! SHARQ commands

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::io::IsTerminal;
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{Context, Result, bail};
use clap::{Args, Parser, Subcommand};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;

use sharq::cell::{Cell, STUDY_CELLS};
use sharq::kit::{self, Corner, Kit};
use sharq::netlist::{Library, read_library};
use sharq::nodes::{self, VectorLevels};
use sharq::set::{self, Bench, Limits};
use sharq::stuck::open::{self, FaultPlan};
use sharq::stuck::{coverage, on, vth};
use sharq::{rank, replay, run, strike};

#[derive(Parser)]
#[command(
    name = "sharq",
    version,
    about = "Critical charges of single-event transients, stuck-on and stuck-open faults in the combinational cells of sg13g2_stdcell, with replay, ranking, plot, coverage and holding times, and the threshold voltages of the kit's low-voltage devices"
)]
struct Cli {
    /// Parallel ngspice runs, at least 1 (default: one a core)
    #[arg(long, global = true, value_parser = at_least_one, allow_negative_numbers = true)]
    jobs: Option<usize>,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// List the six cells of the study
    Cells,
    /// List the corners with their process, supply and temperature
    Corners,
    /// Print the strike-sensitive nodes of a cell at every vector
    Nodes(NodesArgs),
    /// Search the critical charge of every sensitive node
    Set(SetArgs),
    /// Rank the cells at each supply from published results
    Rank(RankArgs),
    /// Replay published critical charges in fresh decks
    Replay(ReplayArgs),
    /// Draw the least critical charge of each cell against supply
    Plot(PlotArgs),
    /// Measure |Vtn| and |Vtp| of sg13_lv_nmos and sg13_lv_pmos by constant current, with an operating-point check
    Vth(VthArgs),
    /// Permanent faults of single devices
    Stuck(StuckArgs),
    /// Write the fault coverage of each cell and corner from published results
    Coverage(CoverageArgs),
}

#[derive(Args)]
struct StuckArgs {
    #[command(subcommand)]
    command: StuckCommand,
}

#[derive(Subcommand)]
enum StuckCommand {
    /// Tie each device's gate to its on rail and measure output level and supply current at every vector
    On(StuckOnArgs),
    /// Cut the source of each device in turn and run every ordered vector pair: detection and holding times
    Open(OpenArgs),
    /// Rerun the hold sample at halved hold steps and print how far each holding time moves
    Converge(ConvergeArgs),
}

#[derive(Args)]
struct OpenArgs {
    #[command(flatten)]
    selection: Selection,
    /// Folder of the pairs, hold, summary and sample files; rows of other cells already there are kept
    #[arg(long, default_value = "build/results")]
    out: PathBuf,
    /// Largest time step after the input edge (s)
    #[arg(long, default_value_t = open::DEFAULT_HOLD_STEP_S, value_parser = hold_step, allow_hyphen_values = true)]
    hold_step: f64,
}

#[derive(Args)]
struct ConvergeArgs {
    /// Corners (default: all four)
    #[arg(long = "corner")]
    corners: Vec<String>,
    /// Folder holding hold_sample_CORNER.csv
    #[arg(long, default_value = "reports")]
    results: PathBuf,
    /// Coarsest hold step (s); each further step is half the one before
    #[arg(long, default_value_t = 40e-6, value_parser = positive_finite, allow_hyphen_values = true)]
    coarsest: f64,
    /// Halvings of the coarsest step, at least 1
    #[arg(long, default_value_t = 5, value_parser = at_least_one, allow_negative_numbers = true)]
    halvings: usize,
}

#[derive(Args)]
struct StuckOnArgs {
    #[command(flatten)]
    selection: Selection,
    /// Folder of stuck_on_CORNER.csv; rows of other cells already there are kept
    #[arg(long, default_value = "build/results")]
    out: PathBuf,
}

#[derive(Args)]
struct CoverageArgs {
    /// Folder holding stuck_on_CORNER.csv of every corner
    #[arg(long, default_value = "reports")]
    results: PathBuf,
    /// Report to write (default: coverage.md in the results folder)
    #[arg(long)]
    out: Option<PathBuf>,
}

/// A count of one or more.
fn at_least_one(text: &str) -> Result<usize, String> {
    match text.trim().parse::<usize>() {
        Ok(count) if count >= 1 => Ok(count),
        _ => Err(format!("{text} is not a whole number of at least 1")),
    }
}

/// A number above zero, refusing NaN and infinities.
fn positive_finite(text: &str) -> Result<f64, String> {
    let value: f64 = text.trim().parse().map_err(|_| format!("{text} is not a number"))?;
    if !value.is_finite() || value <= 0.0 {
        return Err(format!("{text} is not a positive finite number"));
    }
    Ok(value)
}

/// A hold step that leaves at least ten steps in the last tenth of the horizon.
fn hold_step(text: &str) -> Result<f64, String> {
    let step = positive_finite(text)?;
    let largest = open::HORIZON_S * open::SETTLE_SPAN / 10.0;
    if step > largest {
        return Err(format!("{text} s leaves fewer than ten steps in the last tenth of the horizon; the largest step is {largest:e} s"));
    }
    Ok(step)
}

#[derive(Args)]
struct Selection {
    /// Cells (default: the six of the study)
    #[arg(long = "cell")]
    cells: Vec<String>,
    /// Corners (default: all four)
    #[arg(long = "corner")]
    corners: Vec<String>,
}

#[derive(Args)]
struct NodesArgs {
    #[command(flatten)]
    selection: Selection,
    /// Compare switch levels with the operating point and write the differences
    #[arg(long)]
    check: Option<PathBuf>,
}

#[derive(Args)]
struct SetArgs {
    #[command(flatten)]
    selection: Selection,
    /// Inverter stages behind the cell, at least 1
    #[arg(long, default_value_t = 4, value_parser = at_least_one, allow_negative_numbers = true)]
    depth: usize,
    /// Clock window (ns) at every corner, in place of the scaled one
    #[arg(long, value_parser = positive_finite, allow_hyphen_values = true)]
    period: Option<f64>,
    /// Collection depth (µm) for the LET
    #[arg(long, default_value_t = strike::DEFAULT_COLLECTION_UM, value_parser = positive_finite, allow_hyphen_values = true)]
    collection_um: f64,
    /// Charges evaluated by one ngspice process, at least 1
    #[arg(long, default_value_t = 4, value_parser = at_least_one, allow_negative_numbers = true)]
    batch: usize,
    /// Folder of set_CORNER.csv; rows of other cells already there are kept
    #[arg(long, default_value = "build/results")]
    out: PathBuf,
    /// Search every node again instead of keeping finished rows made with the same settings
    #[arg(long)]
    fresh: bool,
}

#[derive(Args)]
struct RankArgs {
    /// Folder holding set_CORNER.csv
    #[arg(long, default_value = "reports")]
    results: PathBuf,
    /// Ranking to write (default: ranking.md in the results folder)
    #[arg(long)]
    out: Option<PathBuf>,
}

#[derive(Args)]
struct ReplayArgs {
    /// Cell whose published rows are replayed
    #[arg(long)]
    cell: String,
    /// Corner, outside signoff (inside, SIGNOFF_CORNER decides)
    #[arg(long)]
    corner: Option<String>,
    /// Results file (default: reports/set_CORNER.csv, reports/stuck_on_CORNER.csv with --stuck-on, or reports/hold_sample_CORNER.csv with --hold)
    #[arg(long)]
    results: Option<PathBuf>,
    /// Rerun the cell's largest-current stuck-on row instead of the critical charges
    #[arg(long, conflicts_with = "hold")]
    stuck_on: bool,
    /// Rerun the cell's rows of the holding-time sample instead of the critical charges
    #[arg(long)]
    hold: bool,
}

fn main() {
    let cli = Cli::parse();
    note_other_kit();
    if let Some(jobs) = cli.jobs {
        rayon::ThreadPoolBuilder::new().num_threads(jobs).build_global().expect("thread pool");
    }
    let result = match cli.command {
        Command::Cells => cells_command(),
        Command::Corners => corners_command(),
        Command::Nodes(args) => nodes_command(args),
        Command::Set(args) => set_command(args),
        Command::Rank(args) => rank_command(args),
        Command::Replay(args) => replay_command(args),
        Command::Plot(args) => plot_command(args),
        Command::Vth(args) => vth_command(args),
        Command::Stuck(args) => match args.command {
            StuckCommand::On(args) => stuck_on_command(args),
            StuckCommand::Open(args) => stuck_open_command(args),
            StuckCommand::Converge(args) => converge_command(args),
        },
        Command::Coverage(args) => coverage_command(args),
    };
    if let Err(error) = result {
        eprintln!("sharq: {error:#}");
        std::process::exit(1);
    }
}

/// Say so when PDK names another kit. Every ngspice run is given PDK=ihp-sg13g2 whatever the caller set.
fn note_other_kit() {
    let Some(name) = std::env::var_os("PDK") else { return };
    let name = name.to_string_lossy();
    if !name.is_empty() && name != run::PDK_NAME {
        eprintln!("sharq: PDK is {name}; {} is used", run::PDK_NAME);
    }
}

/// The kit, its netlists and its corners.
struct Study {
    kit: Kit,
    cdl: Library,
    spice: Library,
    corners: Vec<Corner>,
}

impl Study {
    fn open() -> Result<Study> {
        let kit = Kit::from_env()?;
        Ok(Study {
            cdl: read_library(&kit.cdl())?,
            spice: read_library(&kit.spice())?,
            corners: Study::corners_of(&kit)?,
            kit,
        })
    }

    /// The four corners, with the nominal supply from the kit's Liberty header.
    fn corners_of(kit: &Kit) -> Result<Vec<Corner>> {
        let header = kit::read_liberty_header(&kit.liberty_typ())?;
        Ok(kit::default_corners(&header))
    }

    fn cell(&self, name: &str) -> Result<Cell> {
        Cell::load(&self.cdl, &self.spice, name)
    }

    fn cells(&self, names: &[String]) -> Result<Vec<Cell>> {
        if names.is_empty() {
            return STUDY_CELLS.iter().map(|name| self.cell(name)).collect();
        }
        names.iter().map(|name| self.cell(name)).collect()
    }
}

fn progress(total: usize, what: &str) -> ProgressBar {
    let bar = ProgressBar::new(total as u64);
    bar.set_style(
        ProgressStyle::with_template("{msg} [{bar:30}] {pos}/{len} {elapsed}")
            .expect("progress template")
            .progress_chars("=> "),
    );
    bar.set_message(what.to_string());
    bar
}

fn runs_folder(parts: &[&str]) -> PathBuf {
    let mut path = PathBuf::from("build/runs");
    for part in parts {
        path.push(part);
    }
    path
}

/// Operating points of every (cell, corner), in parallel.
fn measure_all(context: &Study, cells: &[Cell], corners: &[Corner]) -> Result<BTreeMap<(String, String), Vec<VectorLevels>>> {
    let pairs: Vec<(&Cell, &Corner)> = cells.iter().flat_map(|cell| corners.iter().map(move |corner| (cell, corner))).collect();
    let measured: Result<Vec<_>> = pairs
        .par_iter()
        .map(|(cell, corner)| {
            let folder = runs_folder(&["op", &corner.name, &cell.name]);
            let levels = nodes::measure_levels(&context.kit, cell, corner, &folder)?;
            Ok(((cell.name.clone(), corner.name.clone()), levels))
        })
        .collect();
    Ok(measured?.into_iter().collect())
}

fn cells_command() -> Result<()> {
    for name in STUDY_CELLS {
        println!("{name}");
    }
    Ok(())
}

fn corners_command() -> Result<()> {
    let kit = Kit::from_env()?;
    let corners = Study::corners_of(&kit)?;
    println!("{:<16} {:<8} {:<11} temperature (°C)", "corner", "process", "supply (V)");
    for corner in &corners {
        println!("{:<16} {:<8} {:<11.2} {}", corner.name, corner.process, corner.vdd, corner.temp);
    }
    Ok(())
}

fn nodes_command(args: NodesArgs) -> Result<()> {
    let context = Study::open()?;
    let cells = context.cells(&args.selection.cells)?;
    let corner_names = if args.selection.corners.is_empty() && args.check.is_none() {
        vec![context.corners[0].name.clone()]
    } else {
        args.selection.corners.clone()
    };
    let corners = kit::select_corners(&context.corners, &corner_names)?;
    let measured = measure_all(&context, &cells, &corners)?;

    if let Some(report) = args.check {
        return write_level_check(&report, &cells, &corners, &measured);
    }
    for corner in &corners {
        for cell in &cells {
            println!("{} at {} ({} V)", cell.name, corner.name, corner.vdd);
            println!("{:<24} {:<8} {:<8} {:<9} devices", "vector", "node", "strike", "level (V)");
            for levels in &measured[&(cell.name.clone(), corner.name.clone())] {
                for node in nodes::sensitive(cell, levels, corner.vdd)? {
                    let voltage = levels.measured.as_ref().and_then(|m| m.get(&node.net)).copied().unwrap_or(f64::NAN);
                    println!(
                        "{:<24} {:<8} {:<8} {:<9.3} {}",
                        levels.vector.label(&cell.inputs()),
                        node.net,
                        node.polarity,
                        voltage,
                        node.devices_text()
                    );
                }
            }
            println!();
        }
    }
    Ok(())
}

fn write_level_check(
    report: &Path,
    cells: &[Cell],
    corners: &[Corner],
    measured: &BTreeMap<(String, String), Vec<VectorLevels>>,
) -> Result<()> {
    let mut text = String::from("# Switch levels against the operating point\n\n");
    text.push_str("Generated by `sharq nodes --check`; do not edit.\n\n");
    text.push_str("Every net of each cell is compared at every vector with an ngspice operating point. ");
    text.push_str("A disagreement is a 0 or 1 on the wrong side of VDD/2. ");
    text.push_str("Floating (Z) nets and levels more than 10% of the supply from their rail are listed with their voltage; ");
    text.push_str("the strike polarity of such a net follows the measured voltage.\n\n");
    let mut disagreements = 0;
    let mut compared = 0;
    let mut table = String::from("| Corner | Cell | Vector | Net | Switch level | Voltage (V) | Disagrees |\n|---|---|---|---|---|---|---|\n");
    for corner in corners {
        for cell in cells {
            let levels = &measured[&(cell.name.clone(), corner.name.clone())];
            compared += levels.iter().map(|l| l.measured.as_ref().map_or(0, |m| m.len())).sum::<usize>();
            for note in nodes::compare_levels(cell, levels, corner.vdd)? {
                disagreements += usize::from(note.disagrees);
                table.push_str(&format!(
                    "| {} | {} | {} | {} | {} | {:.3} | {} |\n",
                    corner.name,
                    cell.name,
                    note.vector,
                    note.net,
                    note.switch,
                    note.voltage,
                    if note.disagrees { "yes" } else { "no" }
                ));
            }
        }
    }
    text.push_str(&format!(
        "{compared} net levels of {} cells at {} corners were compared; {disagreements} disagree.\n\n",
        cells.len(),
        corners.len()
    ));
    text.push_str(&table);
    if let Some(parent) = report.parent() {
        fs::create_dir_all(parent)?;
    }
    fs::write(report, text)?;
    println!("{compared} levels compared, {disagreements} disagreements; see {}", report.display());
    Ok(())
}

fn set_command(args: SetArgs) -> Result<()> {
    let context = Study::open()?;
    let cells = context.cells(&args.selection.cells)?;
    let corners = kit::select_corners(&context.corners, &args.selection.corners)?;

    // Read the results files before any simulation, so a garbled one stops the run at once
    let mut files = BTreeMap::new();
    for corner in &corners {
        let path = args.out.join(format!("set_{}.csv", corner.name));
        files.insert(corner.name.clone(), set::ResultsFile::open(&path)?);
    }
    let chain = context.cell(set::CHAIN_CELL)?;
    let nominal = context.corners[0].clone();
    let bench = Bench {
        depth: args.depth,
        period_ns: args.period,
        collection_um: args.collection_um,
        limits: Limits { batch: args.batch, ..Limits::default() },
    };

    // Chain delay behind the fixed driver, once per corner and at the nominal one
    let mut delay_corners = corners.clone();
    if !delay_corners.contains(&nominal) {
        delay_corners.push(nominal.clone());
    }
    let delays: Result<Vec<_>> = delay_corners
        .par_iter()
        .map(|corner| {
            let folder = runs_folder(&["delay", &corner.name]);
            let delay = set::driven_chain_delay(&context.kit, &chain, corner, bench.depth, &folder)?;
            Ok((corner.name.clone(), delay))
        })
        .collect();
    let delays: BTreeMap<String, f64> = delays?.into_iter().collect();
    let mut windows = BTreeMap::new();
    for corner in &corners {
        let here = delays[&corner.name];
        let window = set::window_ns(bench.period_ns, here, delays[&nominal.name]).with_context(|| format!("at {}", corner.name))?;
        eprintln!("{}: chain delay {:.1} ps behind {}, window {:.4} ns", corner.name, here * 1e12, set::DRIVER_CELL, window);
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
                    let folder = runs_folder(&["set", &corner.name, &cell.name, &format!("v{index:02}_{}_{}", node.net, node.polarity)]);
                    tasks.push(set::Task {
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
        let here: Vec<&set::Task> = tasks.iter().filter(|task| task.corner == corner).collect();
        let wanted: BTreeMap<set::RowKey, &set::Task> = here.iter().map(|task| (task.key(), *task)).collect();
        let before = file.rows.len();
        file.rows.retain(|key, row| {
            if !cells.iter().any(|cell| cell.name == key.0) {
                return true;
            }
            !args.fresh && wanted.get(key).is_some_and(|task| set::same_settings(row, &bench, task.window_ns))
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
    let files: BTreeMap<String, Mutex<set::ResultsFile>> = files.into_iter().map(|(name, file)| (name, Mutex::new(file))).collect();
    let report = Progress::new(&pending);
    let outcome: Result<()> = pending.par_iter().try_for_each(|task| {
        let started = Instant::now();
        let searched = set::run_task(task, &bench)?;
        {
            let mut file = files[&task.corner.name].lock().expect("results lock");
            file.rows.insert(set::row_key(&searched.row), searched.row);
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
    fn new(tasks: &[&set::Task]) -> Progress {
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

    fn finished(&self, task: &set::Task, runs: usize, seconds: f64) {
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

/// `3 min 05 s`, or `42 s`.
fn duration(seconds: f64) -> String {
    let whole = seconds.round() as u64;
    if whole < 60 { format!("{whole} s") } else { format!("{} min {:02} s", whole / 60, whole % 60) }
}

fn rank_command(args: RankArgs) -> Result<()> {
    let context = Study::open()?;
    let out = args.out.unwrap_or_else(|| args.results.join("ranking.md"));

    // Read the corners that have results
    let mut columns = Vec::new();
    let mut present = Vec::new();
    let mut paths = Vec::new();
    let mut missing = Vec::new();
    for corner in &context.corners {
        let path = args.results.join(format!("set_{}.csv", corner.name));
        if !path.exists() {
            eprintln!("sharq: {}: no results file ({})", corner.name, path.display());
            missing.push(corner.name.clone());
            continue;
        }
        columns.push((corner.name.clone(), corner.vdd, set::read_rows(&path)?));
        present.push(corner.clone());
        paths.push(path);
    }
    if columns.is_empty() {
        bail!("{} holds no set_CORNER.csv for any of the corners {}", args.results.display(), missing.join(", "));
    }
    let mut names: Vec<String> = Vec::new();
    for (_, _, rows) in &columns {
        for name in set::by_cell(rows).keys() {
            if !names.iter().any(|known| known == name) {
                names.push(name.to_string());
            }
        }
    }
    if names.is_empty() {
        bail!("{} holds no results", args.results.display());
    }
    let cells = context.cells(&names)?;

    // Compare each file with the nodes that sharq nodes lists
    println!("checking {} cells at {} corners against their operating points", cells.len(), present.len());
    let measured = measure_all(&context, &cells, &present)?;
    for ((corner, (_, _, rows)), path) in present.iter().zip(&columns).zip(&paths) {
        let grouped = set::by_cell(rows);
        for cell in &cells {
            let listed = rank::listed_entries(cell, &measured[&(cell.name.clone(), corner.name.clone())], corner.vdd)?;
            let found = grouped.get(cell.name.as_str()).cloned().unwrap_or_default();
            rank::check_complete(&cell.name, &listed, &found).with_context(|| format!("{} is incomplete", path.display()))?;
            println!("{} at {}: {} rows, as listed", cell.name, corner.name, found.len());
        }
    }

    // Write the ranking
    let mut text = String::from("# Ranking of the cells by critical charge\n\n");
    text.push_str("Generated by `sharq rank` from the set_CORNER.csv files beside it; do not edit.\n\n");
    text.push_str("At each supply the cells are ranked from the largest least critical charge (the sturdiest) to the smallest. ");
    text.push_str("The least critical charge of a cell is that of its weak spot, the node and input vector that flip the inverter chain with the least charge.\n\n");
    if !missing.is_empty() {
        text.push_str("These corners are left out:\n\n");
        for name in &missing {
            text.push_str(&format!("- {name}: no results file\n"));
        }
        text.push('\n');
    }
    text.push_str(&rank::settings_section(&columns)?);
    text.push_str("## Least critical charge (fC) by supply\n\n");
    text.push_str(&rank::supply_table(&columns)?);
    for (name, vdd, rows) in &columns {
        text.push_str(&rank::corner_section(name, *vdd, rows, &cells)?);
    }
    fs::write(&out, text).with_context(|| format!("cannot write {}", out.display()))?;
    println!("ranking of {} corners written to {}", columns.len(), out.display());
    Ok(())
}

fn replay_command(args: ReplayArgs) -> Result<()> {
    // Inside signoff every input is signoff's own copy
    let explicit_results = args.results.is_some();
    let mut setup = if std::env::var_os("SIGNOFF_HEADER").is_some() {
        if args.corner.is_some() {
            bail!("--corner is set by signoff through SIGNOFF_CORNER");
        }
        replay::setup_from_signoff_env(&args.cell, args.results)?
    } else {
        let context = Study::open()?;
        let Some(name) = args.corner else {
            bail!("outside signoff, --corner names the corner to replay");
        };
        let corner = kit::select_corners(&context.corners, &[name])?.remove(0);
        let out_dir = runs_folder(&["replay", &corner.name, &args.cell]);
        fs::create_dir_all(&out_dir)?;
        let header = out_dir.join("header.spice");
        fs::write(&header, format!("{}.param vdd={}\n", context.kit.model_lines(&corner), corner.vdd))?;
        replay::Setup {
            cell: args.cell.clone(),
            corner: corner.name.clone(),
            vdd: corner.vdd,
            header,
            netlist: context.kit.spice(),
            chain_netlist: context.kit.spice(),
            results: args.results.unwrap_or_else(|| PathBuf::from(format!("reports/set_{}.csv", corner.name))),
            out_dir,
            pdk_root: context.kit.pdk_root.clone(),
        }
    };
    if args.stuck_on {
        if !explicit_results {
            setup.results = PathBuf::from(format!("reports/stuck_on_{}.csv", setup.corner));
        }
        let summary = replay::stuck_on::check(&setup)?;
        replay::stuck_on::print_figures(&summary);
        return Ok(());
    }
    if args.hold {
        if !explicit_results {
            setup.results = PathBuf::from(format!("reports/hold_sample_{}.csv", setup.corner));
        }
        let summary = replay::hold::check(&setup)?;
        replay::hold::print_figures(&summary);
        return Ok(());
    }
    let summary = replay::replay(&setup)?;
    replay::print_figures(&summary);
    Ok(())
}

fn stuck_on_command(args: StuckOnArgs) -> Result<()> {
    let context = Study::open()?;
    let cells = context.cells(&args.selection.cells)?;
    let corners = kit::select_corners(&context.corners, &args.selection.corners)?;

    // Read the results files before any simulation, so a garbled one stops the run at once
    let mut files = BTreeMap::new();
    for corner in &corners {
        let path = args.out.join(format!("stuck_on_{}.csv", corner.name));
        files.insert(corner.name.clone(), Mutex::new(on::ResultsFile::open(&path)?));
    }

    // Run every cell at every corner and write its rows as soon as they are in
    let pairs: Vec<(&Corner, &Cell)> = corners.iter().flat_map(|corner| cells.iter().map(move |cell| (corner, cell))).collect();
    let faults: usize = cells.iter().map(|cell| cell.transistors.len()).sum::<usize>() * corners.len();
    eprintln!("stuck on: {} cells at {} corners, {faults} faults", cells.len(), corners.len());
    let started = Instant::now();
    let done = Mutex::new(0usize);
    pairs.par_iter().try_for_each(|(corner, cell)| -> Result<()> {
        let folder = runs_folder(&["stuck_on", &corner.name, &cell.name]);
        let rows = on::run_cell(&context.kit, cell, corner, &folder)?;
        let by_logic = rows.iter().filter(|row| row.logic.is_yes()).count();
        let by_current = rows.iter().filter(|row| row.current.is_yes()).count();
        let count = rows.len();
        {
            let mut file = files[&corner.name].lock().expect("results lock");
            file.replace(&cell.name, rows);
            file.write()?;
        }
        let mut done = done.lock().expect("progress lock");
        *done += 1;
        eprintln!(
            "stuck on: {} at {} finished, {count} rows, {by_logic} detect by logic and {by_current} by current; {} of {} done after {}",
            cell.name,
            corner.name,
            *done,
            pairs.len(),
            duration(started.elapsed().as_secs_f64())
        );
        Ok(())
    })?;
    for file in files.values() {
        let file = file.lock().expect("results lock");
        println!("{} rows in {}", file.row_count(), file.path.display());
    }
    Ok(())
}

fn coverage_command(args: CoverageArgs) -> Result<()> {
    let context = Study::open()?;
    let out = args.out.unwrap_or_else(|| args.results.join("coverage.md"));

    // Read every corner; a missing file stops the report
    let mut files = Vec::new();
    for corner in &context.corners {
        let path = args.results.join(format!("stuck_on_{}.csv", corner.name));
        if !path.exists() {
            bail!("{} is missing; run sharq stuck on for {} first", path.display(), corner.name);
        }
        let rows = on::read_rows(&path)?;
        files.push((corner, path, rows));
    }
    let mut names: Vec<String> = files.iter().flat_map(|(_, _, rows)| rows.iter().map(|row| row.cell.clone())).collect();
    names.sort();
    names.dedup();
    if names.is_empty() {
        bail!("{} holds no stuck-on results", args.results.display());
    }
    let cells = context.cells(&names)?;

    // Check each cell of each file, then count
    let mut columns = Vec::new();
    for (corner, path, rows) in &files {
        let mut coverages = Vec::new();
        for cell in &cells {
            let own: Vec<&on::StuckOnRow> = rows.iter().filter(|row| row.cell == cell.name).collect();
            coverage::check_cell(cell, corner.vdd, &own).with_context(|| format!("{} is refused", path.display()))?;
            let found = coverage::coverage(cell, &own);
            println!(
                "{} at {}: {} faults, {} detected by logic, {} by current",
                cell.name, corner.name, found.faults, found.by_logic, found.by_current
            );
            coverages.push(found);
        }
        columns.push((corner.name.clone(), coverages));
    }

    // Stuck-open summaries of every corner
    let mut open_columns = Vec::new();
    for corner in &context.corners {
        let path = args.results.join(format!("stuck_open_{}.csv", corner.name));
        if !path.exists() {
            bail!("{} is missing; run sharq stuck open for {} first", path.display(), corner.name);
        }
        let table = open::read_summary(&path)?;
        let mut coverages = Vec::new();
        for cell in &cells {
            let own: Vec<&open::SummaryRow> = table.rows.iter().map(|(_, row)| row).filter(|row| row.cell == cell.name).collect();
            let found = coverage::open_coverage(cell, &own).with_context(|| format!("{} is refused", path.display()))?;
            println!("{} at {}: {} stuck-open faults, {} detected", cell.name, corner.name, found.faults, found.detected);
            coverages.push(found);
        }
        open_columns.push((corner.name.clone(), coverages));
    }

    // Write the report
    let text = coverage::report(&args.results.display().to_string(), &columns, &open_columns)?;
    if let Some(parent) = out.parent() {
        fs::create_dir_all(parent)?;
    }
    fs::write(&out, text).with_context(|| format!("cannot write {}", out.display()))?;
    println!("coverage of {} cells at {} corners written to {}", cells.len(), columns.len(), out.display());
    Ok(())
}

#[derive(Args)]
struct PlotArgs {
    /// Folder holding set_CORNER.csv
    #[arg(long, default_value = "reports")]
    results: PathBuf,
    /// Picture to write (SVG)
    #[arg(long, default_value = "reports/qcrit_vs_supply.svg")]
    out: PathBuf,
}

fn plot_command(args: PlotArgs) -> Result<()> {
    let context = Study::open()?;
    let columns = sharq::plot::read_columns(&args.results, &context.corners)?;
    let curves = sharq::plot::least_charges(&columns)?;
    sharq::plot::write(&curves, &args.out)?;
    println!("{} cells at {} corners drawn in {}", curves.curves.len(), columns.len(), args.out.display());
    Ok(())
}

#[derive(Args)]
struct VthArgs {
    /// Corners (default: all four); corners of one process and temperature share one measurement
    #[arg(long = "corner")]
    corners: Vec<String>,
    /// Thresholds file to write
    #[arg(long, default_value = "build/results/thresholds.csv")]
    out: PathBuf,
}

fn vth_command(args: VthArgs) -> Result<()> {
    let kit = Kit::from_env()?;
    let corners = kit::select_corners(&Study::corners_of(&kit)?, &args.corners)?;
    let groups = vth::group_corners(&corners);
    let bench = vth::Bench::default();
    eprintln!(
        "vth: {} corners, {} measurement(s) of W = {} µm, L = {} µm, |Vds| = {} V at {:.2} nA",
        corners.len(),
        groups.len(),
        bench.w_um,
        bench.l_um,
        bench.vds_v,
        bench.criterion_na()
    );
    let measured: Result<Vec<vth::Published>> = groups
        .par_iter()
        .map(|group| {
            let folder = runs_folder(&["vth", &vth::folder_name(&group.process, group.temp_c)]);
            let thresholds = vth::measure(&kit, &group.process, group.temp_c, &folder)?;
            for device in vth::Device::BOTH {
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
            Ok(vth::Published { thresholds, corners: group.corners.clone() })
        })
        .collect();
    let published = measured?;
    vth::write_thresholds(&args.out, &published)?;
    println!("{} rows written to {}", 2 * published.len(), args.out.display());
    Ok(())
}

/// Clock period and thresholds of each corner, measured once for the run.
fn stuck_conditions(context: &Study, corners: &[Corner], folder: &str) -> Result<Vec<open::Conditions>> {
    let chain = context.cell(set::CHAIN_CELL)?;
    let conditions = open::measure_conditions(&context.kit, &chain, corners, &context.corners[0], &runs_folder(&[folder]))?;
    for here in &conditions {
        eprintln!(
            "{}: clock period {:.4} ns, |Vtn| {:.4} V, |Vtp| {:.4} V, so VDD/2 = {:.4} V and VDD - |Vtp| = {:.4} V",
            here.corner.name,
            here.period_ns,
            here.vtn,
            here.vtp,
            here.half(),
            here.corner.vdd - here.vtp
        );
    }
    Ok(conditions)
}

/// The files of one corner as they stand before the run.
struct OpenFiles {
    pairs: Option<open::Table<open::PairRow>>,
    holds: Option<open::Table<open::HoldRow>>,
    summary: Option<open::Table<open::SummaryRow>>,
    sample: Option<open::Table<open::HoldRow>>,
}

impl OpenFiles {
    fn read(dir: &Path, corner: &str) -> Result<OpenFiles> {
        fn existing<T>(path: PathBuf, read: fn(&Path) -> Result<T>) -> Result<Option<T>> {
            if path.exists() { read(&path).map(Some) } else { Ok(None) }
        }
        Ok(OpenFiles {
            pairs: existing(open::pairs_path(dir, corner), open::read_pairs)?,
            holds: existing(open::hold_path(dir, corner), open::read_holds)?,
            summary: existing(open::summary_path(dir, corner), open::read_summary)?,
            sample: existing(open::sample_path(dir, corner), open::read_holds)?,
        })
    }
}

/// One deck of one fault at one corner.
struct OpenTask<'a> {
    corner: usize,
    plan: usize,
    deck: open::DeckPlan,
    fault_free: &'a [VectorLevels],
}

fn stuck_open_command(args: OpenArgs) -> Result<()> {
    let started = Instant::now();
    let context = Study::open()?;
    let cells = context.cells(&args.selection.cells)?;
    let corners = kit::select_corners(&context.corners, &args.selection.corners)?;
    let bench = open::Bench { hold_step_s: args.hold_step };

    // Read the files before any simulation, so a garbled one stops the run at once
    let mut files = Vec::new();
    for corner in &corners {
        files.push(OpenFiles::read(&args.out, &corner.name)?);
    }

    // Plans of every fault
    let load = context.cell(open::LOAD_CELL)?;
    let mut plans: Vec<FaultPlan> = Vec::new();
    for cell in &cells {
        for transistor in &cell.transistors {
            plans.push(open::plan_fault(cell, &transistor.name)?);
        }
    }
    let pairs: usize = plans.iter().map(|plan| plan.pairs.len()).sum();
    let held: usize = plans.iter().map(FaultPlan::held_pairs).sum();
    let runs: usize = plans.iter().map(FaultPlan::runs).sum();
    eprintln!(
        "stuck open: {} faults of {} cells, {pairs} pairs a corner; {held} of them start from both held levels, so {runs} runs a corner ({held} extra)",
        plans.len(),
        cells.len()
    );
    eprintln!(
        "stuck open: {} corners, {} runs in all ({} extra for held levels), hold step {:e} s",
        corners.len(),
        runs * corners.len(),
        held * corners.len(),
        bench.hold_step_s
    );

    let conditions = stuck_conditions(&context, &corners, "stuck_open")?;
    let measured = measure_all(&context, &cells, &corners)?;

    // Decks, longest first so that the pool ends together
    let mut tasks = Vec::new();
    for (corner_index, corner) in corners.iter().enumerate() {
        for (plan_index, plan) in plans.iter().enumerate() {
            let fault_free = &measured[&(plan.intact.name.clone(), corner.name.clone())];
            for deck in plan.decks() {
                tasks.push(OpenTask { corner: corner_index, plan: plan_index, deck, fault_free });
            }
        }
    }
    tasks.sort_by_key(|task| std::cmp::Reverse(task.deck.runs()));
    let report = OpenProgress::new(&tasks, plans.len() * corners.len(), runs * corners.len());
    let outcomes: Result<Vec<(usize, usize, open::DeckOutcome)>> = tasks
        .par_iter()
        .map(|task| {
            let plan = &plans[task.plan];
            let here = &conditions[task.corner];
            let folder = runs_folder(&["stuck_open", &here.corner.name, &plan.intact.name, &plan.device, &task.deck.name]);
            let outcome = open::run_deck(&context.kit, plan, &task.deck, &load, task.fault_free, here, &bench, &folder)?;
            report.finished(task, plan, here);
            Ok((task.corner, task.plan, outcome))
        })
        .collect();
    let mut grouped: BTreeMap<(usize, usize), Vec<open::DeckOutcome>> = BTreeMap::new();
    for (corner, plan, outcome) in outcomes? {
        grouped.entry((corner, plan)).or_default().push(outcome);
    }

    // Files of each corner
    let rerun: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
    let mut refused = Vec::new();
    for (corner_index, (corner, existing)) in corners.iter().zip(&files).enumerate() {
        let mut pair_rows = open::kept_rows(existing.pairs.as_ref(), &bench.generator(open::PAIRS_WHAT), |row: &open::PairRow| &row.cell, &rerun)?;
        let mut hold_rows = open::kept_rows(existing.holds.as_ref(), &bench.generator(open::HOLD_WHAT), |row: &open::HoldRow| &row.cell, &rerun)?;
        let mut summary_rows = open::kept_rows(existing.summary.as_ref(), &bench.generator(open::SUMMARY_WHAT), |row: &open::SummaryRow| &row.cell, &rerun)?;
        let mut sample_rows = open::kept_rows(existing.sample.as_ref(), &bench.generator(open::SAMPLE_WHAT), |row: &open::HoldRow| &row.cell, &rerun)?;

        let mut new_holds: BTreeMap<&str, Vec<open::HoldRow>> = BTreeMap::new();
        for (plan_index, plan) in plans.iter().enumerate() {
            let outcomes = grouped.remove(&(corner_index, plan_index)).unwrap_or_default();
            let rows = open::collect(outcomes);
            if rows.pairs.len() != plan.runs() {
                bail!("{} {} at {}: {} runs read, {} planned", plan.intact.name, plan.device, corner.name, rows.pairs.len(), plan.runs());
            }
            summary_rows.push(open::summarize(&plan.intact.name, &plan.device, plan.pairs.len(), &rows.pairs, &rows.holds));
            pair_rows.extend(rows.pairs);
            new_holds.entry(plan.intact.name.as_str()).or_default().extend(rows.holds.iter().cloned());
            hold_rows.extend(rows.holds);
        }
        let period_s = conditions[corner_index].period_ns * 1e-9;
        for cell in &cells {
            let rows = new_holds.get(cell.name.as_str()).map(Vec::as_slice).unwrap_or_default();
            sample_rows.extend(open::sample_of_cell(rows, &cell.outputs(), period_s).into_iter().cloned());
        }
        open::sort_by_fault(&mut pair_rows, |row| (&row.cell, &row.device));
        open::sort_by_fault(&mut hold_rows, |row| (&row.cell, &row.device));
        open::sort_by_fault(&mut summary_rows, |row| (&row.cell, &row.device));
        open::sort_by_fault(&mut sample_rows, |row| (&row.cell, &row.device));

        let out = &args.out;
        open::write_table(&open::pairs_path(out, &corner.name), &bench.generator(open::PAIRS_WHAT), &pair_rows)?;
        open::write_table(&open::hold_path(out, &corner.name), &bench.generator(open::HOLD_WHAT), &hold_rows)?;
        open::write_table(&open::summary_path(out, &corner.name), &bench.generator(open::SUMMARY_WHAT), &summary_rows)?;

        // The sample must serve the rerun at this corner
        let mut outputs: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for name in sample_rows.iter().map(|row| row.cell.clone()).collect::<std::collections::BTreeSet<_>>() {
            let cell = context.cell(&name)?;
            outputs.insert(name, cell.outputs().iter().map(|pin| pin.to_string()).collect());
        }
        let sample = open::sample_path(out, &corner.name);
        match open::check_sample(&corner.name, &sample_rows, &outputs) {
            Ok(()) => open::write_table(&sample, &bench.generator(open::SAMPLE_WHAT), &sample_rows)?,
            Err(error) => refused.push(format!("{error:#}; {} was not written", sample.display())),
        }

        print_coverage(corner, &summary_rows, &rerun);
        println!(
            "{}: {} runs, {} hold rows, {} sample rows in {}",
            corner.name,
            pair_rows.len(),
            hold_rows.len(),
            sample_rows.len(),
            out.display()
        );
    }
    eprintln!(
        "stuck open: {} runs in {} ({held} pairs a corner ran from both held levels, {} extra runs in all)",
        runs * corners.len(),
        duration(started.elapsed().as_secs_f64()),
        held * corners.len()
    );
    if !refused.is_empty() {
        bail!("{}", refused.join("\n"));
    }
    Ok(())
}

/// Faults detected of each cell run at a corner.
fn print_coverage(corner: &Corner, rows: &[open::SummaryRow], cells: &[&str]) {
    println!("{} ({} V): stuck-open faults detected", corner.name, corner.vdd);
    for cell in cells {
        let faults: Vec<&open::SummaryRow> = rows.iter().filter(|row| row.cell == *cell).collect();
        let detected = faults.iter().filter(|row| row.detected).count();
        let missed: Vec<&str> = faults.iter().filter(|row| !row.detected).map(|row| row.device.as_str()).collect();
        let missed = if missed.is_empty() { String::new() } else { format!(", missed: {}", missed.join(" ")) };
        println!("  {cell:<18} {detected}/{}{missed}", faults.len());
    }
}

/// Progress of the stuck-open decks: a line a finished fault.
struct OpenProgress {
    faults: usize,
    runs: usize,
    started: Instant,
    state: Mutex<OpenState>,
}

#[derive(Default)]
struct OpenState {
    decks_left: BTreeMap<(usize, usize), usize>,
    faults_done: usize,
    runs_done: usize,
}

impl OpenProgress {
    fn new(tasks: &[OpenTask], faults: usize, runs: usize) -> OpenProgress {
        let mut state = OpenState::default();
        for task in tasks {
            *state.decks_left.entry((task.corner, task.plan)).or_default() += 1;
        }
        OpenProgress { faults, runs, started: Instant::now(), state: Mutex::new(state) }
    }

    fn finished(&self, task: &OpenTask, plan: &FaultPlan, conditions: &open::Conditions) {
        let mut state = self.state.lock().expect("progress lock");
        state.runs_done += task.deck.runs();
        let left = state.decks_left.get_mut(&(task.corner, task.plan)).expect("counted deck");
        *left -= 1;
        if *left > 0 {
            return;
        }
        state.faults_done += 1;
        let (done, runs_done) = (state.faults_done, state.runs_done);
        drop(state);
        let elapsed = self.started.elapsed().as_secs_f64();
        let remaining = elapsed / runs_done as f64 * (self.runs - runs_done) as f64;
        eprintln!(
            "stuck open: {} {} at {} finished ({} runs); {done} of {} faults, {runs_done} of {} runs done, about {} left",
            plan.intact.name,
            plan.device,
            conditions.corner.name,
            plan.runs(),
            self.faults,
            self.runs,
            duration(remaining)
        );
    }
}

/// A hold row's key inside its fault: pair, start and net.
fn hold_key(row: &open::HoldRow) -> (String, String, open::Start, String) {
    (row.v1.clone(), row.v2.clone(), row.start, row.net.clone())
}

fn converge_command(args: ConvergeArgs) -> Result<()> {
    let context = Study::open()?;
    let corners = kit::select_corners(&context.corners, &args.corners)?;

    // Sample rows grouped by corner and fault
    let mut faults: BTreeMap<(usize, String, String), Vec<open::HoldRow>> = BTreeMap::new();
    for (corner_index, corner) in corners.iter().enumerate() {
        let table = open::read_holds(&open::sample_path(&args.results, &corner.name))?;
        for (_, row) in table.rows {
            faults.entry((corner_index, row.cell.clone(), row.device.clone())).or_default().push(row);
        }
    }
    if faults.is_empty() {
        bail!("the hold samples in {} hold no rows", args.results.display());
    }
    let mut steps: Vec<f64> = (0..=args.halvings).map(|halving| args.coarsest / f64::powi(2.0, halving as i32)).collect();
    for step in [open::DEFAULT_HOLD_STEP_S, open::DEFAULT_HOLD_STEP_S / 2.0] {
        if !steps.iter().any(|known| (known / step - 1.0).abs() < 1e-9) {
            steps.push(step);
        }
    }
    steps.sort_by(|a, b| b.total_cmp(a));
    let rows: usize = faults.values().map(Vec::len).sum();
    eprintln!("converge: {rows} sample rows of {} faults at {} corners, hold steps {:?} s", faults.len(), corners.len(), steps);

    let conditions = stuck_conditions(&context, &corners, "stuck_open_converge")?;
    let cells: Vec<Cell> = context.cells(&faults.keys().map(|(_, cell, _)| cell.clone()).collect::<std::collections::BTreeSet<_>>().into_iter().collect::<Vec<_>>())?;
    let measured = measure_all(&context, &cells, &corners)?;
    let load = context.cell(open::LOAD_CELL)?;

    // Plans that keep only the sampled pairs
    let mut plans = Vec::new();
    for ((corner, cell_name, device), sampled) in &faults {
        let cell = cells.iter().find(|cell| &cell.name == cell_name).expect("loaded cell");
        let mut plan = open::plan_fault(cell, device)?;
        let wanted: Vec<(String, String)> = sampled.iter().map(|row| (row.v1.clone(), row.v2.clone())).collect();
        plan.retain(|v1, v2| wanted.iter().any(|(a, b)| a == v1 && b == v2));
        plans.push((*corner, plan, sampled));
    }

    // Every step, in parallel over steps and faults
    let jobs: Vec<(usize, usize)> = (0..steps.len()).flat_map(|step| (0..plans.len()).map(move |plan| (step, plan))).collect();
    let results: Result<Vec<(usize, usize, open::FaultRows)>> = jobs
        .par_iter()
        .map(|(step, plan_index)| {
            let (corner, plan, _) = &plans[*plan_index];
            let here = &conditions[*corner];
            let bench = open::Bench { hold_step_s: steps[*step] };
            let folder = runs_folder(&["stuck_open_converge", &format!("step_{:e}", steps[*step]), &here.corner.name, &plan.intact.name, &plan.device]);
            let fault_free = &measured[&(plan.intact.name.clone(), here.corner.name.clone())];
            let rows = open::run_fault(&context.kit, plan, &load, fault_free, here, &bench, &folder)?;
            Ok((*step, *plan_index, rows))
        })
        .collect();
    let mut found: BTreeMap<(usize, usize), open::FaultRows> = BTreeMap::new();
    for (step, plan, rows) in results? {
        found.insert((step, plan), rows);
    }

    // Compare each step with its half
    println!("| Hold step | Halved | Times compared | Largest change | Where |");
    println!("|---|---|---|---|---|");
    let mut default_passes = None;
    for step in 0..steps.len() {
        let Some(half) = (step + 1..steps.len()).find(|finer| (steps[*finer] * 2.0 / steps[step] - 1.0).abs() < 1e-9) else {
            continue;
        };
        let mut compared = 0;
        let mut worst: Option<(f64, String)> = None;
        let mut broken = Vec::new();
        for (plan_index, (corner, _, sampled)) in plans.iter().enumerate() {
            let coarse = &found[&(step, plan_index)].holds;
            let fine = &found[&(half, plan_index)].holds;
            for row in sampled.iter() {
                let key = hold_key(row);
                let place = format!("{} {} {} {} at {}", row.cell, row.device, row.pair_label(), row.net, corners[*corner].name);
                let (Some(a), Some(b)) = (coarse.iter().find(|r| hold_key(r) == key), fine.iter().find(|r| hold_key(r) == key)) else {
                    broken.push(format!("{place}: no hold row at one of the steps"));
                    continue;
                };
                for (what, x, y, sx, sy) in [("VDD/2", a.half_s, b.half_s, a.half_status, b.half_status), ("threshold", a.threshold_s, b.threshold_s, a.threshold_status, b.threshold_status)] {
                    match (x, y) {
                        (Some(x), Some(y)) => {
                            compared += 1;
                            let change = if y == 0.0 { if x == 0.0 { 0.0 } else { f64::INFINITY } } else { (x - y).abs() / y * 100.0 };
                            if worst.as_ref().is_none_or(|(least, _)| change > *least) {
                                worst = Some((change, format!("{place}, to {what}: {x:e} s against {y:e} s")));
                            }
                        }
                        (None, None) => {}
                        _ => broken.push(format!("{place}, to {what}: {sx:?} against {sy:?}")),
                    }
                }
            }
        }
        let (change, place) = worst.unwrap_or((0.0, "no time crossed".to_string()));
        let verdict = if broken.is_empty() { format!("{change:.3}%") } else { format!("{change:.3}%, and {} status changes ({})", broken.len(), broken.join("; ")) };
        println!("| {:e} s | {:e} s | {compared} | {verdict} | {place} |", steps[step], steps[half]);
        if (steps[step] / open::DEFAULT_HOLD_STEP_S - 1.0).abs() < 1e-9 {
            default_passes = Some(broken.is_empty() && change <= open::CONVERGENCE_PCT);
        }
    }
    match default_passes {
        Some(true) => {
            println!("the default hold step {:e} s moves no holding time of the sample by more than {}% when halved", open::DEFAULT_HOLD_STEP_S, open::CONVERGENCE_PCT);
            Ok(())
        }
        Some(false) => bail!("halving the default hold step {:e} s moves a holding time of the sample by more than {}%", open::DEFAULT_HOLD_STEP_S, open::CONVERGENCE_PCT),
        None => bail!("the default hold step was not compared with its half"),
    }
}

#[cfg(test)]
mod tests {
    use clap::CommandFactory;

    use super::*;

    /// Collect every argument without help, below `command` too.
    fn bare_arguments(command: &clap::Command, path: &str, bare: &mut Vec<String>, count: &mut usize) {
        for argument in command.get_arguments() {
            *count += 1;
            let name = argument.get_long().map_or_else(|| argument.get_id().to_string(), |long| format!("--{long}"));
            println!("{path} {name}");
            if argument.get_help().is_none_or(|help| help.to_string().trim().is_empty()) {
                bare.push(format!("{path} {name}"));
            }
        }
        for sub in command.get_subcommands() {
            if sub.get_about().is_none() {
                bare.push(format!("{path} {} (no about line)", sub.get_name()));
            }
            bare_arguments(sub, &format!("{path} {}", sub.get_name()), bare, count);
        }
    }

    #[test]
    fn the_command_line_is_consistent() {
        Cli::command().debug_assert();
    }

    #[test]
    fn every_argument_has_help() {
        let mut command = Cli::command();
        command.build();
        let mut bare = Vec::new();
        let mut count = 0;
        bare_arguments(&command, "sharq", &mut bare, &mut count);
        println!("{count} arguments checked");
        assert!(count > 20, "only {count} arguments found");
        assert!(bare.is_empty(), "arguments without help: {bare:?}");
    }

    #[test]
    fn the_about_line_names_only_what_is_built() {
        let about = Cli::command().get_about().map(|about| about.to_string()).unwrap_or_default();
        println!("{about}");
        assert!(about.contains("single-event transients") && about.contains("stuck-on") && about.contains("stuck-open"), "{about}");
        assert!(!about.to_lowercase().contains("liberty"), "{about}");
    }

    #[test]
    fn counts_start_at_one() {
        assert!(at_least_one("0").is_err());
        assert_eq!(at_least_one("1"), Ok(1));
        assert!(at_least_one("-1").is_err());
        assert!(at_least_one("2.5").is_err());
    }

    #[test]
    fn lengths_and_times_are_positive_and_finite() {
        for text in ["0", "-0", "-1e-12", "nan", "NaN", "inf", "-inf", "infinity", "", "1ns"] {
            assert!(positive_finite(text).is_err(), "{text:?} was taken");
        }
        assert_eq!(positive_finite("1e-12"), Ok(1e-12));
        assert_eq!(positive_finite("2"), Ok(2.0));
    }
}
