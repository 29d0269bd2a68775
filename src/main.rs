//! SHARQ command line

use std::path::PathBuf;

use clap::{Args, Parser, Subcommand};

use sharq::histogram::{self, HistogramOptions};
use sharq::liberty::{self, LibertyOptions};
use sharq::listing::{self, RowsOptions};
use sharq::map::{self, MapOptions};
use sharq::nodes::{self, NodesOptions};
use sharq::paths::{self, PathsOptions};
use sharq::plot::{self, PlotOptions};
use sharq::rank::{self, RankOptions};
use sharq::replay::{self, ReplayOptions};
use sharq::set::{self, SetOptions};
use sharq::stuck::coverage::{self, CoverageOptions};
use sharq::stuck::on::{self, StuckOnOptions};
use sharq::stuck::open;
use sharq::stuck::open_run::{self, ConvergeOptions, OpenOptions};
use sharq::stuck::vth::{self, VthOptions};
use sharq::summary::{self, SummaryOptions};
use sharq::{run, strike, study};

#[derive(Parser)]
#[command(
    name = "sharq",
    version,
    about = "Critical charges of single-event transients, stuck-on and stuck-open faults in the combinational cells of sg13g2_stdcell, with replay, ranking, plot, coverage and holding times, the threshold voltages of the kit's low-voltage devices, NLDM Liberty of the cells at the nominal supply with their critical charges, a Yosys map of a design onto such a library, and timed paths of mapped designs in OpenSTA against ngspice"
)]
struct Cli {
    /// Parallel ngspice runs, from 1 to four for each core this process may use (default: one a core). Each run is one single-threaded ngspice process, so more only wait for a core and hold memory
    #[arg(long, global = true, value_parser = jobs, allow_negative_numbers = true)]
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
    /// Write the rows that complete results files hold, from the operating points of the cells
    Rows(RowsArgs),
    /// Rank the cells at each supply from complete results files
    Rank(RankArgs),
    /// Replay published critical charges in fresh decks
    Replay(ReplayArgs),
    /// Draw the least critical charge of each cell against supply
    Plot(PlotArgs),
    /// Draw and tabulate the errors of the Liberty against the kit's tables from signoff's reference file
    Histogram(HistogramArgs),
    /// Measure |Vtn| and |Vtp| of sg13_lv_nmos and sg13_lv_pmos by constant current, with an operating-point check
    Vth(VthArgs),
    /// Permanent faults of single devices
    Stuck(StuckArgs),
    /// Write the fault coverage of each cell and corner from complete results files
    Coverage(CoverageArgs),
    /// Characterise NLDM Liberty of the cells: one fragment a cell, merged into the corner's library
    Liberty(LibertyArgs),
    /// Map a design onto a Liberty library with Yosys and ABC, and check that only the library's cells are left
    #[command(long_about = MAP_ABOUT)]
    Map(MapArgs),
    /// Time the worst paths of a mapped design in OpenSTA and in ngspice, and compare them
    Paths(PathsArgs),
    /// Tell for each supply which cells survive the given LET values, with their fault coverage, holding times and weak spots
    Summary(SummaryArgs),
}

const MAP_ABOUT: &str = "Map a design onto a Liberty library with Yosys and ABC (synth/map.ys), and check that only the library's cells are left.

The library is refused before Yosys runs when it does not read, or when no cell is a NAND2 equivalent (a two-input cell whose truth table has one or three ones), because ABC cannot map onto it. The map fails when Yosys exits non-zero or prints an error, when its sat pass does not prove the written netlist equal to the design, when an instance is not a cell of the library, or when a generic gate is left.

Files, with DESIGN the top module and CORNER the library's file name without sharq_sg13g2_ and .lib:
  OUT/DESIGN_CORNER.v    the mapped netlist, which Yosys writes as DESIGN_CORNER.unchecked.v and
                         which is renamed only when every check passes
  OUT/DESIGN_CORNER.log  Yosys's log
  OUT/DESIGN_CORNER.ys   the filled script
  OUT/tmp/               Yosys's and ABC's temporary files";

#[derive(Args)]
struct MapArgs {
    /// Liberty library to map onto, such as lib/sharq_sg13g2_typ_1p20V_25C.lib
    #[arg(long)]
    liberty: PathBuf,
    /// Verilog design, such as synth/rca4.v
    #[arg(long)]
    design: PathBuf,
    /// Top module (default: the design's file name without .v)
    #[arg(long)]
    top: Option<String>,
    /// Folder of the netlist, log and script
    #[arg(long, default_value = "build/map")]
    out: PathBuf,
}

impl MapArgs {
    fn options(self) -> MapOptions {
        MapOptions { liberty: self.liberty, design: self.design, top: self.top, out: self.out }
    }
}

#[derive(Args)]
struct PathsArgs {
    /// Mapped gate-level Verilog of one flat module
    #[arg(long)]
    netlist: PathBuf,
    /// Liberty library that the netlist is mapped onto
    #[arg(long, default_value = "lib/sharq_sg13g2_typ_1p20V_25C.lib")]
    library: PathBuf,
    /// Corner of the library (only typ_1p20V_25C has one)
    #[arg(long, default_value = paths::CORNER)]
    corner: String,
    /// Report to write
    #[arg(long, default_value = "build/results/paths.md")]
    out: PathBuf,
    /// Folder of the OpenSTA and ngspice runs (default: build/runs/PID/paths)
    #[arg(long)]
    runs: Option<PathBuf>,
}

impl PathsArgs {
    fn options(self) -> PathsOptions {
        PathsOptions { netlist: self.netlist, library: self.library, corner: self.corner, out: self.out, runs: self.runs }
    }
}

#[derive(Args)]
#[command(args_conflicts_with_subcommands = true)]
struct LibertyArgs {
    #[command(subcommand)]
    command: Option<LibertyCommand>,
    /// Cells (default: the six of the study)
    #[arg(long = "cell")]
    cells: Vec<String>,
    /// Corners (default: typ_1p20V_25C, the only one whose grid is built)
    #[arg(long = "corner")]
    corners: Vec<String>,
    /// Folder of cells/CORNER/CELL.lib and the merged libraries
    #[arg(long, default_value = "build/lib")]
    out: PathBuf,
    /// Folder holding set_CORNER.csv, whose critical charges go on the output pins
    #[arg(long, default_value = "build/results")]
    results: PathBuf,
    /// Characterise every cell again instead of keeping fragments made with the same settings
    #[arg(long)]
    fresh: bool,
    /// Rounds of midpoint refinement before a table that still misses fails its cell
    #[arg(long, default_value_t = liberty::REFINEMENT_LIMITS.rounds, value_parser = at_least_one, allow_negative_numbers = true)]
    rounds: usize,
    /// Points an axis of a table may grow to (at least the 7 of the start grid)
    #[arg(long, default_value_t = liberty::REFINEMENT_LIMITS.axis_points, value_parser = at_least_one, allow_negative_numbers = true)]
    axis_points: usize,
}

#[derive(Subcommand)]
enum LibertyCommand {
    /// Join the fragments of each corner into one library beside them
    Merge(MergeArgs),
    /// Run the start grid at the decks' settings and at half the step with tighter tolerances, and print how far each entry moves
    Converge(LibertyConvergeArgs),
}

#[derive(Args)]
struct MergeArgs {
    /// Folder of cells/CORNER/CELL.lib
    #[arg(long, default_value = "build/lib")]
    out: PathBuf,
    /// Corners (default: typ_1p20V_25C)
    #[arg(long = "corner")]
    corners: Vec<String>,
}

#[derive(Args)]
struct LibertyConvergeArgs {
    /// Cells (default: the six of the study)
    #[arg(long = "cell")]
    cells: Vec<String>,
    /// Corners (default: typ_1p20V_25C)
    #[arg(long = "corner")]
    corners: Vec<String>,
}

impl LibertyArgs {
    fn options(self) -> LibertyOptions {
        LibertyOptions {
            cells: self.cells,
            corners: self.corners,
            out: self.out,
            results: self.results,
            fresh: self.fresh,
            limits: liberty::grid::Limits { rounds: self.rounds, axis_points: self.axis_points },
        }
    }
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
    /// Largest time step after the input edge (s), from 2e-7 to 1e-4. Below 2e-7 s ngspice stops some decks with "Timestep too small"
    #[arg(long, default_value_t = open::DEFAULT_HOLD_STEP_S, value_parser = hold_step, allow_hyphen_values = true)]
    hold_step: f64,
}

impl OpenArgs {
    fn options(self) -> OpenOptions {
        OpenOptions { cells: self.selection.cells, corners: self.selection.corners, out: self.out, hold_step: self.hold_step }
    }
}

#[derive(Args)]
struct ConvergeArgs {
    /// Corners (default: all four)
    #[arg(long = "corner")]
    corners: Vec<String>,
    /// Folder holding hold_sample_CORNER.csv
    #[arg(long, default_value = "build/results")]
    results: PathBuf,
    /// Coarsest hold step (s); each further step is half the one before
    #[arg(long, default_value_t = 40e-6, value_parser = positive_finite, allow_hyphen_values = true)]
    coarsest: f64,
    /// Halvings of the coarsest step, at least 1
    #[arg(long, default_value_t = 5, value_parser = at_least_one, allow_negative_numbers = true)]
    halvings: usize,
}

impl ConvergeArgs {
    fn options(self) -> ConvergeOptions {
        ConvergeOptions { corners: self.corners, results: self.results, coarsest: self.coarsest, halvings: self.halvings }
    }
}

#[derive(Args)]
struct StuckOnArgs {
    #[command(flatten)]
    selection: Selection,
    /// Folder of stuck_on_CORNER.csv; rows of other cells already there are kept
    #[arg(long, default_value = "build/results")]
    out: PathBuf,
}

impl StuckOnArgs {
    fn options(self) -> StuckOnOptions {
        StuckOnOptions { cells: self.selection.cells, corners: self.selection.corners, out: self.out }
    }
}

#[derive(Args)]
struct CoverageArgs {
    /// Folder holding study_rows.csv, stuck_on_CORNER.csv and stuck_open_CORNER.csv
    #[arg(long, default_value = "build/results")]
    results: PathBuf,
    /// Report to write (default: coverage.md in the results folder)
    #[arg(long)]
    out: Option<PathBuf>,
    /// Corners, each of which must have both files (default: every listed corner that has a file)
    #[arg(long = "corner")]
    corners: Vec<String>,
}

impl CoverageArgs {
    fn options(self) -> CoverageOptions {
        CoverageOptions { results: self.results, out: self.out, corners: self.corners }
    }
}

#[derive(Args)]
struct RowsArgs {
    /// Cells (default: the six of the study)
    #[arg(long = "cell")]
    cells: Vec<String>,
    /// Listing to write
    #[arg(long, default_value = "build/results/study_rows.csv")]
    out: PathBuf,
}

impl RowsArgs {
    fn options(self) -> RowsOptions {
        RowsOptions { cells: self.cells, out: self.out }
    }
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

/// A hold step that the decks can take.
fn hold_step(text: &str) -> Result<f64, String> {
    let step = positive_finite(text)?;
    open::check_hold_step(step).map_err(|error| error.to_string())?;
    Ok(step)
}

/// Jobs a core may take.
const JOBS_PER_CORE: usize = 4;

/// A count of parallel runs that the cores can serve.
fn jobs(text: &str) -> Result<usize, String> {
    let count = at_least_one(text)?;
    let cores = std::thread::available_parallelism().map_err(|error| format!("cannot count the cores to limit --jobs: {error}"))?.get();
    jobs_within(count, cores)
}

fn jobs_within(count: usize, cores: usize) -> Result<usize, String> {
    let most = JOBS_PER_CORE * cores;
    if count > most {
        return Err(format!(
            "{count} is more than {most}, four runs for each of the {cores} cores this process may use; each run is one single-threaded ngspice process, so more runs only wait for a core and hold memory"
        ));
    }
    Ok(count)
}

/// Deepest chain behind the cell. The chain-delay deck holds each input level for 10 ns, and a
/// stage of sg13g2_inv_1 takes about 286 ps at 0.6 V (1144.6 ps for four in the committed run),
/// so 32 stages (about 9.2 ns) are the most whose delay it measures at every corner.
const DEEPEST_CHAIN: usize = 32;

fn depth(text: &str) -> Result<usize, String> {
    let count = at_least_one(text)?;
    if count > DEEPEST_CHAIN {
        return Err(format!(
            "{count} is more than {DEEPEST_CHAIN} stages; the chain-delay deck holds each input level for 10 ns, which {DEEPEST_CHAIN} stages of sg13g2_inv_1 at 0.6 V fill"
        ));
    }
    Ok(count)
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

impl NodesArgs {
    fn options(self) -> NodesOptions {
        NodesOptions { cells: self.selection.cells, corners: self.selection.corners, check: self.check }
    }
}

#[derive(Args)]
struct SetArgs {
    #[command(flatten)]
    selection: Selection,
    /// Inverter stages behind the cell, from 1 to 32. The chain-delay deck holds each input level for 10 ns, which 32 stages at 0.6 V fill
    #[arg(long, default_value_t = 4, value_parser = depth, allow_negative_numbers = true)]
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

impl SetArgs {
    fn options(self) -> SetOptions {
        SetOptions {
            cells: self.selection.cells,
            corners: self.selection.corners,
            depth: self.depth,
            period: self.period,
            collection_um: self.collection_um,
            batch: self.batch,
            out: self.out,
            fresh: self.fresh,
        }
    }
}

#[derive(Args)]
struct RankArgs {
    /// Folder holding study_rows.csv and set_CORNER.csv
    #[arg(long, default_value = "build/results")]
    results: PathBuf,
    /// Ranking to write (default: ranking.md in the results folder)
    #[arg(long)]
    out: Option<PathBuf>,
    /// Corners, each of which must have its file (default: every listed corner that has one)
    #[arg(long = "corner")]
    corners: Vec<String>,
}

impl RankArgs {
    fn options(self) -> RankOptions {
        RankOptions { results: self.results, out: self.out, corners: self.corners }
    }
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
    /// Rerun every stuck-on row of the cell, faulty and fault-free, instead of the critical charges
    #[arg(long, conflicts_with = "hold")]
    stuck_on: bool,
    /// Rerun the cell's rows of the holding-time sample instead of the critical charges
    #[arg(long)]
    hold: bool,
}

impl ReplayArgs {
    fn options(self) -> ReplayOptions {
        ReplayOptions { cell: self.cell, corner: self.corner, results: self.results, stuck_on: self.stuck_on, hold: self.hold }
    }
}

#[derive(Args)]
struct PlotArgs {
    /// Folder holding study_rows.csv and set_CORNER.csv
    #[arg(long, default_value = "build/results")]
    results: PathBuf,
    /// Picture to write, SVG (default: qcrit_vs_supply.svg in the results folder)
    #[arg(long)]
    out: Option<PathBuf>,
    /// Corners, each of which must have its file (default: every listed corner that has one)
    #[arg(long = "corner")]
    corners: Vec<String>,
}

impl PlotArgs {
    fn options(self) -> PlotOptions {
        PlotOptions { results: self.results, out: self.out, corners: self.corners }
    }
}

#[derive(Args)]
struct HistogramArgs {
    /// Reference file of signoff (default: build/signoff/sharq/models/reference.CORNER.csv)
    #[arg(long)]
    reference: Option<PathBuf>,
    /// Corner that names the reference file and the picture
    #[arg(long, default_value = "typ_1p20V_25C")]
    corner: String,
    /// Signoff run that wrote the reference file, as the report names it (default: the file's path)
    #[arg(long)]
    run: Option<String>,
    /// Folder of reference_CORNER.svg and reference.md
    #[arg(long, default_value = "build/results")]
    out: PathBuf,
}

impl HistogramArgs {
    fn options(self) -> HistogramOptions {
        HistogramOptions { reference: self.reference, corner: self.corner, run: self.run, out: self.out }
    }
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

impl VthArgs {
    fn options(self) -> VthOptions {
        VthOptions { corners: self.corners, out: self.out }
    }
}

#[derive(Args)]
struct SummaryArgs {
    /// Folder holding set_CORNER.csv, stuck_on_CORNER.csv and stuck_open_CORNER.csv
    #[arg(long, default_value = "build/results")]
    results: PathBuf,
    /// Summary to write (default: summary.md in the results folder)
    #[arg(long)]
    out: Option<PathBuf>,
    /// LET (MeV·cm²/mg) that each cell is judged against, repeated for more (default: 1 and 3)
    #[arg(long = "let", value_parser = positive_finite, allow_hyphen_values = true)]
    lets: Vec<f64>,
    /// Corners (default: every corner with results)
    #[arg(long = "corner")]
    corners: Vec<String>,
}

impl SummaryArgs {
    fn options(self) -> SummaryOptions {
        SummaryOptions { results: self.results, out: self.out, lets: self.lets, corners: self.corners }
    }
}

fn main() {
    let cli = Cli::parse();
    note_other_kit();
    if let Some(jobs) = cli.jobs {
        rayon::ThreadPoolBuilder::new().num_threads(jobs).build_global().expect("thread pool");
    }
    let result = match cli.command {
        Command::Cells => study::cells_command(),
        Command::Corners => study::corners_command(),
        Command::Nodes(args) => nodes::nodes_command(args.options()),
        Command::Set(args) => set::set_command(args.options()),
        Command::Rows(args) => listing::rows_command(args.options()),
        Command::Rank(args) => rank::rank_command(args.options()),
        Command::Replay(args) => replay::replay_command(args.options()),
        Command::Plot(args) => plot::plot_command(args.options()),
        Command::Histogram(args) => histogram::histogram_command(args.options()),
        Command::Vth(args) => vth::vth_command(args.options()),
        Command::Stuck(args) => match args.command {
            StuckCommand::On(args) => on::stuck_on_command(args.options()),
            StuckCommand::Open(args) => open_run::stuck_open_command(args.options()),
            StuckCommand::Converge(args) => open_run::converge_command(args.options()),
        },
        Command::Coverage(args) => coverage::coverage_command(args.options()),
        Command::Liberty(args) => match args.command {
            Some(LibertyCommand::Merge(merge)) => liberty::merge_command(&merge.out, &merge.corners),
            Some(LibertyCommand::Converge(converge)) => liberty::converge_command(&converge.cells, &converge.corners),
            None => liberty::liberty_command(args.options()),
        },
        Command::Map(args) => map::map_command(args.options()),
        Command::Paths(args) => paths::paths_command(args.options()),
        Command::Summary(args) => summary::summary_command(args.options()),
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
        assert!(about.contains("Liberty of the cells at the nominal supply"), "{about}");
        assert!(!about.contains("energy") && !about.contains("power"), "{about}");
    }

    /// Parse `arguments` after `sharq`.
    fn parse(arguments: &[&str]) -> Command {
        let mut line = vec!["sharq"];
        line.extend(arguments);
        Cli::try_parse_from(line).unwrap_or_else(|error| panic!("{arguments:?}: {error}")).command
    }

    #[test]
    fn every_command_reads_and_writes_build_results_by_default() {
        let results = PathBuf::from("build/results");
        let Command::Rank(rank) = parse(&["rank"]) else { panic!("rank") };
        assert_eq!((&rank.results, &rank.out, rank.corners.len()), (&results, &None, 0));
        let Command::Plot(plot) = parse(&["plot"]) else { panic!("plot") };
        assert_eq!((&plot.results, &plot.out, plot.corners.len()), (&results, &None, 0));
        let Command::Coverage(coverage) = parse(&["coverage"]) else { panic!("coverage") };
        assert_eq!((&coverage.results, &coverage.out, coverage.corners.len()), (&results, &None, 0));
        let Command::Rows(rows) = parse(&["rows"]) else { panic!("rows") };
        assert_eq!(rows.out, results.join("study_rows.csv"));
        let Command::Liberty(liberty) = parse(&["liberty"]) else { panic!("liberty") };
        assert_eq!((&liberty.results, &liberty.out), (&results, &PathBuf::from("build/lib")));
        let Command::Stuck(StuckArgs { command: StuckCommand::Converge(converge) }) = parse(&["stuck", "converge"]) else { panic!("converge") };
        assert_eq!(converge.results, results);
        let Command::Paths(paths) = parse(&["paths", "--netlist", "n.v"]) else { panic!("paths") };
        assert_eq!(paths.out, results.join("paths.md"));
        let Command::Histogram(histogram) = parse(&["histogram"]) else { panic!("histogram") };
        assert_eq!(histogram.out, results);
        let Command::Set(set) = parse(&["set"]) else { panic!("set") };
        assert_eq!(set.out, results);
        let Command::Vth(vth) = parse(&["vth"]) else { panic!("vth") };
        assert_eq!(vth.out, results.join("thresholds.csv"));
        let Command::Stuck(StuckArgs { command: StuckCommand::On(on) }) = parse(&["stuck", "on"]) else { panic!("stuck on") };
        assert_eq!(on.out, results);
        let Command::Stuck(StuckArgs { command: StuckCommand::Open(open) }) = parse(&["stuck", "open"]) else { panic!("stuck open") };
        assert_eq!(open.out, results);

        // The replay alone reads the published files, as signoff's benches need
        let Command::Replay(replay) = parse(&["replay", "--cell", "sg13g2_inv_8"]) else { panic!("replay") };
        assert_eq!(replay.results, None);
        println!("every default checked");
    }

    #[test]
    fn no_default_names_reports_or_lib_as_a_place_to_write() {
        let mut command = Cli::command();
        command.build();
        let mut found = Vec::new();
        let mut stack = vec![("sharq".to_string(), &command)];
        while let Some((path, command)) = stack.pop() {
            for argument in command.get_arguments() {
                for value in argument.get_default_values() {
                    let value = value.to_string_lossy();
                    println!("{path} --{} = {value}", argument.get_id());
                    let writes = !matches!(argument.get_id().as_str(), "library");
                    if writes && (value.starts_with("reports") || value.starts_with("lib/") || value == "lib") {
                        found.push(format!("{path} --{} {value}", argument.get_id()));
                    }
                }
            }
            for sub in command.get_subcommands() {
                stack.push((format!("{path} {}", sub.get_name()), sub));
            }
        }
        assert!(found.is_empty(), "defaults that name reports/ or lib/: {found:?}");
    }

    #[test]
    fn counts_start_at_one() {
        assert!(at_least_one("0").is_err());
        assert_eq!(at_least_one("1"), Ok(1));
        assert!(at_least_one("-1").is_err());
        assert!(at_least_one("2.5").is_err());
    }

    #[test]
    fn jobs_stop_at_four_a_core() {
        assert_eq!(jobs_within(8, 2), Ok(8));
        let error = jobs_within(9, 2).unwrap_err();
        println!("{error}");
        assert!(error.contains("more than 8") && error.contains("2 cores"), "{error}");
        assert_eq!(jobs_within(1, 1), Ok(1));
        assert!(jobs_within(5, 1).is_err());
        let cores = std::thread::available_parallelism().unwrap().get();
        assert_eq!(jobs(&(4 * cores).to_string()), Ok(4 * cores));
        assert!(jobs(&(4 * cores + 1).to_string()).is_err());
        assert!(jobs("0").is_err());
    }

    #[test]
    fn depth_stops_at_32_stages() {
        assert_eq!(depth("32"), Ok(32));
        let error = depth("33").unwrap_err();
        println!("{error}");
        assert!(error.contains("more than 32") && error.contains("10 ns"), "{error}");
        assert!(depth("0").is_err());
    }

    #[test]
    fn hold_step_stops_at_the_least_and_the_largest() {
        assert_eq!(hold_step("2e-7"), Ok(2e-7));
        let error = hold_step("1.99e-7").unwrap_err();
        println!("{error}");
        assert!(error.contains("Timestep too small") && error.contains("least"), "{error}");
        assert!(hold_step("1e-12").is_err());
        assert_eq!(hold_step("1e-4"), Ok(1e-4));
        assert!(hold_step("1.01e-4").unwrap_err().contains("largest step is 1e-4 s"));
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
