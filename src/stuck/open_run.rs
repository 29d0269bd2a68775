//! Stuck-open runs and the hold-step study

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{Result, bail};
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

pub fn stuck_open_command(args: OpenOptions) -> Result<()> {
    let started = Instant::now();
    let context = Study::open()?;
    let cells = context.cells(&args.cells)?;
    let corners = kit::select_corners(&context.corners, &args.corners)?;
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
        open::write_table(&open::pairs_path(out, &corner.name), &bench.generator_at(open::PAIRS_WHAT, corner), &pair_rows)?;
        open::write_table(&open::hold_path(out, &corner.name), &bench.generator_at(open::HOLD_WHAT, corner), &hold_rows)?;
        open::write_table(&open::summary_path(out, &corner.name), &bench.generator_at(open::SUMMARY_WHAT, corner), &summary_rows)?;

        // The sample must serve the rerun at this corner
        let mut outputs: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for name in sample_rows.iter().map(|row| row.cell.clone()).collect::<std::collections::BTreeSet<_>>() {
            let cell = context.cell(&name)?;
            outputs.insert(name, cell.outputs().iter().map(|pin| pin.to_string()).collect());
        }
        let sample = open::sample_path(out, &corner.name);
        match open::check_sample(&corner.name, &sample_rows, &outputs) {
            Ok(()) => open::write_table(&sample, &bench.generator_at(open::SAMPLE_WHAT, corner), &sample_rows)?,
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

pub fn converge_command(args: ConvergeOptions) -> Result<()> {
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
