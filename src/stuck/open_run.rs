//! Stuck-open runs and the hold-step study

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{Context, Result, bail};
use rayon::prelude::*;

use crate::cell::Cell;
use crate::kit::{self, Corner};
use crate::operating_point::VectorLevels;
use crate::set;
use crate::stuck::open::{self, FaultPlan};
use crate::study::{Study, duration, measure_all, runs_folder};

/// Settings of `sharq stuck open`.
pub struct OpenOptions {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub out: PathBuf,
    pub hold_step: f64,
}

/// Settings of `sharq stuck converge`.
pub struct ConvergeOptions {
    pub corners: Vec<String>,
    pub results: PathBuf,
    pub coarsest: f64,
    pub halvings: usize,
}

/// Clock period and thresholds of each corner, measured once for the run.
fn stuck_conditions(context: &Study, corners: &[Corner], folder: &str) -> Result<Vec<open::Conditions>> {
    let chain = context.cell(set::CHAIN_CELL)?;
    let conditions = open::measure_conditions(&context.kit, &chain, corners, &context.corners[0], &runs_folder(&[folder])?)?;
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

/// Rows of other cells that a run keeps in the files of one corner.
#[derive(Debug, Default)]
pub struct KeptRows {
    pub pairs: Vec<open::PairRow>,
    pub holds: Vec<open::HoldRow>,
    pub summary: Vec<open::SummaryRow>,
    pub sample: Vec<open::HoldRow>,
}

impl KeptRows {
    /// Read the four files of a corner and keep the rows of cells not in `rerun`.
    ///
    /// A garbled file is refused, and so is a file whose kept rows were made with other
    /// settings than `bench`, so that the run stops before its first simulation.
    pub fn read(dir: &Path, corner: &str, bench: &open::Bench, rerun: &[&str]) -> Result<KeptRows> {
        fn kept<T: Clone>(path: PathBuf, read: fn(&Path) -> Result<open::Table<T>>, generator: &str, cell_of: fn(&T) -> &str, rerun: &[&str]) -> Result<Vec<T>> {
            let table = if path.exists() { Some(read(&path)?) } else { None };
            open::kept_rows(table.as_ref(), generator, cell_of, rerun)
        }
        Ok(KeptRows {
            pairs: kept(open::pairs_path(dir, corner), open::read_pairs, &bench.generator(open::PAIRS_WHAT), |row| &row.cell, rerun)?,
            holds: kept(open::hold_path(dir, corner), open::read_holds, &bench.generator(open::HOLD_WHAT), |row| &row.cell, rerun)?,
            summary: kept(open::summary_path(dir, corner), open::read_summary, &bench.generator(open::SUMMARY_WHAT), |row| &row.cell, rerun)?,
            sample: kept(open::sample_path(dir, corner), open::read_holds, &bench.generator(open::SAMPLE_WHAT), |row| &row.cell, rerun)?,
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

pub fn stuck_open_command(args: OpenOptions) -> Result<()> {
    let started = Instant::now();
    let context = Study::open()?;
    let cells = context.cells(&args.cells)?;
    let corners = kit::select_corners(&context.corners, &args.corners)?;
    open::check_hold_step(args.hold_step)?;
    let bench = open::Bench { hold_step_s: args.hold_step };
    let rerun: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();

    // Read the files and check their settings before any simulation
    let mut files = Vec::new();
    for corner in &corners {
        files.push(KeptRows::read(&args.out, &corner.name, &bench, &rerun)?);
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
    let report = OpenProgress::new(tasks.iter().map(|task| (task.corner, task.plan)), plans.len() * corners.len(), runs * corners.len());
    let outcomes: Result<Vec<(usize, usize, open::DeckOutcome)>> = tasks
        .par_iter()
        .map(|task| {
            let plan = &plans[task.plan];
            let here = &conditions[task.corner];
            let folder = runs_folder(&["stuck_open", &here.corner.name, &plan.intact.name, &plan.device, &task.deck.name])?;
            let outcome = open::run_deck(&context.kit, plan, &task.deck, &load, task.fault_free, here, &bench, &folder)?;
            if let Some(line) = report.finished(task.corner, task.plan, task.deck.runs(), plan, &here.corner.name) {
                eprintln!("{line}");
            }
            Ok((task.corner, task.plan, outcome))
        })
        .collect();
    let mut grouped: BTreeMap<(usize, usize), Vec<open::DeckOutcome>> = BTreeMap::new();
    for (corner, plan, outcome) in outcomes? {
        grouped.entry((corner, plan)).or_default().push(outcome);
    }

    // Files of each corner
    let mut refused = Vec::new();
    for (corner_index, (corner, kept)) in corners.iter().zip(files).enumerate() {
        let KeptRows { pairs: mut pair_rows, holds: mut hold_rows, summary: mut summary_rows, sample: mut sample_rows } = kept;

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
        open::write_table(&open::pairs_path(out, &corner.name), &bench.generator_at(open::PAIRS_WHAT, corner), &pair_rows)?;
        open::write_table(&open::hold_path(out, &corner.name), &bench.generator_at(open::HOLD_WHAT, corner), &hold_rows)?;
        open::write_table(&open::summary_path(out, &corner.name), &bench.generator_at(open::SUMMARY_WHAT, corner), &summary_rows)?;

        // The sample must serve the rerun at this corner, once the folder holds the whole library
        let mut outputs: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for name in sample_rows.iter().map(|row| row.cell.clone()).collect::<std::collections::BTreeSet<_>>() {
            let cell = context.cell(&name)?;
            outputs.insert(name, cell.outputs().iter().map(|pin| pin.to_string()).collect());
        }
        let sample = open::sample_path(out, &corner.name);
        let mut sample_written = false;
        match open::judge_sample(&corner.name, &sample_rows, &outputs, &summary_rows) {
            open::SampleVerdict::Formed => {
                open::write_table(&sample, &bench.generator_at(open::SAMPLE_WHAT, corner), &sample_rows)?;
                sample_written = true;
            }
            open::SampleVerdict::Refused(error) => refused.push(format!("{error:#}; {} was not written", sample.display())),
            open::SampleVerdict::NotFormed(reason) => {
                // Remove an earlier sample, because its rows of the cells just run are out of date
                let removed = if sample.exists() {
                    std::fs::remove_file(&sample).with_context(|| format!("cannot remove {}", sample.display()))?;
                    format!("; the earlier {} was removed", sample.display())
                } else {
                    String::new()
                };
                println!("{}: no hold sample was formed: {reason}{removed}", corner.name);
            }
        }

        print_coverage(corner, &summary_rows, &rerun);
        println!(
            "{}: {} runs, {} hold rows, {} in {}",
            corner.name,
            pair_rows.len(),
            hold_rows.len(),
            if sample_written { format!("{} sample rows", sample_rows.len()) } else { "no sample".to_string() },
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
    /// Count the decks of each (corner, plan) among the tasks.
    fn new(decks: impl Iterator<Item = (usize, usize)>, faults: usize, runs: usize) -> OpenProgress {
        let mut state = OpenState::default();
        for key in decks {
            *state.decks_left.entry(key).or_default() += 1;
        }
        OpenProgress { faults, runs, started: Instant::now(), state: Mutex::new(state) }
    }

    /// Count a finished deck of `runs` runs, and give the line to print when it was the fault's last.
    fn finished(&self, corner: usize, plan_index: usize, runs: usize, plan: &FaultPlan, corner_name: &str) -> Option<String> {
        let mut state = self.state.lock().expect("progress lock");
        state.runs_done += runs;
        let left = state.decks_left.get_mut(&(corner, plan_index)).expect("counted deck");
        *left -= 1;
        if *left > 0 {
            return None;
        }
        state.faults_done += 1;
        let (done, runs_done) = (state.faults_done, state.runs_done);
        drop(state);
        let elapsed = self.started.elapsed().as_secs_f64();
        let remaining = elapsed / runs_done as f64 * (self.runs - runs_done) as f64;
        Some(format!(
            "stuck open: {} {} at {corner_name} finished ({} runs); {done} of {} faults, {runs_done} of {} runs done, about {} left",
            plan.intact.name,
            plan.device,
            plan.runs(),
            self.faults,
            self.runs,
            duration(remaining)
        ))
    }
}

/// A hold row's key inside its fault: pair, start and net.
fn hold_key(row: &open::HoldRow) -> (String, String, open::Start, String) {
    (row.v1.clone(), row.v2.clone(), row.start, row.net.clone())
}

/// Refuse a ladder whose coarsest or finest step the decks cannot take.
pub fn check_ladder(coarsest: f64, halvings: usize) -> Result<()> {
    open::check_hold_step(coarsest).context("--coarsest")?;
    let finest = coarsest / 2f64.powf(halvings as f64);
    open::check_hold_step(finest).with_context(|| format!("--coarsest {coarsest:e} s halved {halvings} times"))
}

pub fn converge_command(args: ConvergeOptions) -> Result<()> {
    check_ladder(args.coarsest, args.halvings)?;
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
            let folder = runs_folder(&["stuck_open_converge", &format!("step_{:e}", steps[*step]), &here.corner.name, &plan.intact.name, &plan.device])?;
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
    use super::*;
    use crate::cell::tests_support::nand2b;

    fn folder(name: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("sharq_open_run_{name}_{}", std::process::id()));
        if path.exists() {
            std::fs::remove_dir_all(&path).unwrap();
        }
        std::fs::create_dir_all(&path).unwrap();
        path
    }

    /// Drive the progress with the decks of every fault, longest first as the run orders them, and keep its lines.
    fn progress_lines(plans: &[FaultPlan], corners: usize) -> Vec<String> {
        let mut decks: Vec<(usize, usize, usize)> = Vec::new();
        for corner in 0..corners {
            for (index, plan) in plans.iter().enumerate() {
                decks.extend(plan.decks().iter().map(|deck| (corner, index, deck.runs())));
            }
        }
        decks.sort_by_key(|(_, _, runs)| std::cmp::Reverse(*runs));
        let runs: usize = plans.iter().map(FaultPlan::runs).sum::<usize>() * corners;
        let report = OpenProgress::new(decks.iter().map(|(corner, plan, _)| (*corner, *plan)), plans.len() * corners, runs);
        let names = ["typ_1p20V_25C", "typ_0p60V_25C"];
        decks.iter().filter_map(|(corner, plan, runs)| report.finished(*corner, *plan, *runs, &plans[*plan], names[*corner])).collect()
    }

    #[test]
    fn a_one_cell_run_prints_one_finished_line_a_fault() {
        let cell = nand2b();
        let plans: Vec<FaultPlan> = cell.transistors.iter().map(|transistor| open::plan_fault(&cell, &transistor.name).unwrap()).collect();
        let runs: usize = plans.iter().map(FaultPlan::runs).sum();
        for corners in [1, 2] {
            let lines = progress_lines(&plans, corners);
            for line in &lines {
                println!("{line}");
            }
            let faults = plans.len() * corners;
            assert_eq!(lines.len(), faults);
            for (corner, name) in ["typ_1p20V_25C", "typ_0p60V_25C"].iter().take(corners).enumerate() {
                for plan in &plans {
                    let named = lines.iter().filter(|line| line.starts_with(&format!("stuck open: nand2b {} at {name} finished ({} runs)", plan.device, plan.runs()))).count();
                    assert_eq!(named, 1, "{} at corner {corner}", plan.device);
                }
            }
            let last = lines.last().unwrap();
            assert!(last.contains(&format!("; {faults} of {faults} faults, {} of {} runs done", runs * corners, runs * corners)), "{last}");
        }
    }

    #[test]
    fn kept_rows_with_other_settings_are_refused_before_the_run() {
        let dir = folder("settings");
        let corner = "typ_1p20V_25C";
        let bench = open::Bench::default();
        let row = open::SummaryRow {
            cell: "sg13g2_nor3_2".to_string(),
            device: "MN0".to_string(),
            pairs: 56,
            detecting_pairs: 0,
            detected: false,
            first_detecting_pair: None,
            shortest_half_s: None,
            shortest_half_pair: None,
            shortest_threshold_s: None,
            shortest_threshold_pair: None,
        };
        open::write_table(&open::summary_path(&dir, corner), &bench.generator(open::SUMMARY_WHAT), &[row]).unwrap();

        // The same settings keep the row, another hold step is refused
        let kept = KeptRows::read(&dir, corner, &bench, &["sg13g2_nand2b_1"]).unwrap();
        assert_eq!(kept.summary.len(), 1);
        assert!(kept.pairs.is_empty() && kept.holds.is_empty() && kept.sample.is_empty());
        let error = format!("{:#}", KeptRows::read(&dir, corner, &open::Bench { hold_step_s: 1e-5 }, &["sg13g2_nand2b_1"]).unwrap_err());
        println!("{error}");
        assert!(error.contains("stuck_open_typ_1p20V_25C.csv") && error.contains("other settings"), "{error}");

        // Rerunning the cell of every kept row takes any settings
        let kept = KeptRows::read(&dir, corner, &open::Bench { hold_step_s: 1e-5 }, &["sg13g2_nor3_2"]).unwrap();
        assert!(kept.summary.is_empty());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn a_garbled_file_to_merge_with_is_refused_with_its_line() {
        let dir = folder("garbled");
        let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/stuck_open");
        for (name, target, line) in [
            ("summary_garbled.csv", open::summary_path(&dir, "typ_1p20V_25C"), 4),
            ("hold_garbled.csv", open::sample_path(&dir, "typ_0p60V_25C"), 6),
        ] {
            std::fs::copy(case.join(name), &target).unwrap();
            let corner = if line == 4 { "typ_1p20V_25C" } else { "typ_0p60V_25C" };
            let error = format!("{:#}", KeptRows::read(&dir, corner, &open::Bench::default(), &["sg13g2_inv_8"]).unwrap_err());
            println!("{error}");
            assert!(error.contains(&format!("{}:{line}: the row is garbled", target.display())), "{error}");
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn a_ladder_below_the_least_hold_step_is_refused() {
        assert!(check_ladder(40e-6, 5).is_ok());
        let least = open::LEAST_HOLD_STEP_S;
        assert!(check_ladder(least * 4.0, 2).is_ok());
        let error = format!("{:#}", check_ladder(least * 4.0, 3).unwrap_err());
        println!("{error}");
        assert!(error.contains("halved 3 times") && error.contains("Timestep too small"), "{error}");
        assert!(check_ladder(40e-6, 100_000).is_err());
        assert!(format!("{:#}", check_ladder(2e-4, 1).unwrap_err()).contains("--coarsest"));
    }
}
