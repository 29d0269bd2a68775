//! The study and its runs

use std::collections::BTreeMap;
use std::fs::{self, File};
use std::io::ErrorKind;
use std::os::unix::fs::MetadataExt;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use anyhow::{Context, Result, anyhow, bail};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;

use crate::cell::{self, Cell, STUDY_CELLS};
use crate::kit::{self, Corner, Kit};
use crate::netlist::{Library, read_library};
use crate::operating_point::{self, VectorLevels};

/// The kit, its netlists and its corners.
pub struct Study {
    pub kit: Kit,
    pub cdl: Library,
    pub spice: Library,
    pub corners: Vec<Corner>,
}

impl Study {
    pub fn open() -> Result<Study> {
        let kit = Kit::from_env()?;
        Ok(Study {
            cdl: read_library(&kit.cdl())?,
            spice: read_library(&kit.spice())?,
            corners: Study::corners_of(&kit)?,
            kit,
        })
    }

    /// The four corners, with the nominal supply from the kit's Liberty header.
    pub fn corners_of(kit: &Kit) -> Result<Vec<Corner>> {
        let header = kit::read_liberty_header(&kit.liberty_typ())?;
        Ok(kit::default_corners(&header))
    }

    pub fn cell(&self, name: &str) -> Result<Cell> {
        Cell::load(&self.cdl, &self.spice, name)
    }

    /// The study's cells that `names` choose, each once; all six where none is named.
    pub fn cells(&self, names: &[String]) -> Result<Vec<Cell>> {
        study_cells(names)?.iter().map(|name| self.cell(name)).collect()
    }
}

/// The study's cells that `names` choose, each once in the order first given. A kit cell
/// outside the six that is sequential or three-state is refused with that reason as well.
pub fn study_cells(names: &[String]) -> Result<Vec<String>> {
    cell::study_cells(names).map_err(|refusal| {
        let Some(name) = names.iter().find(|name| !STUDY_CELLS.contains(&name.as_str())) else { return refusal };
        match Kit::from_env().and_then(|kit| kit::read_cell_kind(&kit.liberty_typ(), name)) {
            Ok(Some(kit::CellKind::Combinational)) | Ok(None) => refusal,
            Ok(Some(kind)) => anyhow!("{refusal}; {name} {kind}"),
            Err(error) => anyhow!("{refusal} (its kind is unknown: {error:#})"),
        }
    })
}

pub fn progress(total: usize, what: &str) -> ProgressBar {
    let bar = ProgressBar::new(total as u64);
    bar.set_style(
        ProgressStyle::with_template("{msg} [{bar:30}] {pos}/{len} {elapsed}")
            .expect("progress template")
            .progress_chars("=> "),
    );
    bar.set_message(what.to_string());
    bar
}

/// Folder of every process's run folder.
pub const RUNS: &str = "build/runs";

/// A process's own run folder, with the lock that it holds while it lives.
#[derive(Debug)]
pub struct Claim {
    pub folder: PathBuf,
    pub lock: File,
}

static CLAIM: OnceLock<Result<Claim, String>> = OnceLock::new();

/// A folder under this process's own run folder, `build/runs/PID`, claimed on first use.
pub fn runs_folder(parts: &[&str]) -> Result<PathBuf> {
    let claim = CLAIM.get_or_init(|| {
        let holder = std::env::args().collect::<Vec<_>>().join(" ");
        let claim = claim_runs(Path::new(RUNS), std::process::id(), &holder).map_err(|error| format!("{error:#}"));
        if let Ok(claim) = &claim {
            eprintln!("sharq: decks and logs in {}", claim.folder.display());
        }
        claim
    });
    let mut path = claim.as_ref().map_err(|error| anyhow!("{error}"))?.folder.clone();
    for part in parts {
        path.push(part);
    }
    Ok(path)
}

/// Claim `runs/ID` under the lock `runs/ID.lock`, which names the holder, then remove the
/// folders of processes that have ended.
///
/// The lock is written under another name, locked and then renamed, so that a lock file is
/// never seen unlocked while its process lives. The kernel drops the lock when the process
/// ends, however it ends.
pub fn claim_runs(runs: &Path, id: u32, holder: &str) -> Result<Claim> {
    fs::create_dir_all(runs).with_context(|| format!("cannot create {}", runs.display()))?;

    // Lock, then publish the lock
    let lock_path = runs.join(format!("{id}.lock"));
    let fresh = runs.join(format!("{id}.lock.new"));
    fs::write(&fresh, format!("process {id}: {holder}\n")).with_context(|| format!("cannot write {}", fresh.display()))?;
    let lock = File::open(&fresh).with_context(|| format!("cannot open {}", fresh.display()))?;
    lock.try_lock().map_err(|error| anyhow!("cannot lock {}: {error}", fresh.display()))?;
    fs::rename(&fresh, &lock_path).with_context(|| format!("cannot write {}", lock_path.display()))?;

    // Clear a folder left by an ended process of the same id
    let folder = runs.join(id.to_string());
    if folder.exists() {
        fs::remove_dir_all(&folder).with_context(|| format!("cannot clear {}", folder.display()))?;
    }
    fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;

    sweep_runs(runs, id)?;
    Ok(Claim { folder, lock })
}

/// Remove the run folder and lock of every process but `own` whose lock is free.
fn sweep_runs(runs: &Path, own: u32) -> Result<()> {
    let entries = fs::read_dir(runs).with_context(|| format!("cannot read {}", runs.display()))?;
    for entry in entries {
        let name = entry.with_context(|| format!("cannot read {}", runs.display()))?.file_name();
        let Some(id) = name.to_str().and_then(|name| name.strip_suffix(".lock")) else { continue };
        if id.is_empty() || !id.bytes().all(|byte| byte.is_ascii_digit()) || id == own.to_string() {
            continue;
        }
        let lock_path = runs.join(&name);
        let lock = match File::open(&lock_path) {
            Ok(lock) => lock,
            Err(error) if error.kind() == ErrorKind::NotFound => continue,
            Err(error) => return Err(error).with_context(|| format!("cannot open {}", lock_path.display())),
        };
        match lock.try_lock() {
            Ok(()) => {}
            Err(fs::TryLockError::WouldBlock) => continue,
            Err(fs::TryLockError::Error(error)) => return Err(error).with_context(|| format!("cannot lock {}", lock_path.display())),
        }

        // Skip a lock that another sweep removed or a new process of the same id replaced
        let held = lock.metadata()?;
        match fs::metadata(&lock_path) {
            Ok(now) if now.dev() == held.dev() && now.ino() == held.ino() => {}
            _ => continue,
        }
        let folder = runs.join(id);
        if let Err(error) = fs::remove_dir_all(&folder) && error.kind() != ErrorKind::NotFound {
            bail!("cannot remove the run folder {} of an ended process: {error}", folder.display());
        }
        if let Err(error) = fs::remove_file(&lock_path) && error.kind() != ErrorKind::NotFound {
            bail!("cannot remove {}: {error}", lock_path.display());
        }
    }
    Ok(())
}

/// Operating points of every (cell, corner), in parallel.
pub fn measure_all(context: &Study, cells: &[Cell], corners: &[Corner]) -> Result<BTreeMap<(String, String), Vec<VectorLevels>>> {
    let pairs: Vec<(&Cell, &Corner)> = cells.iter().flat_map(|cell| corners.iter().map(move |corner| (cell, corner))).collect();
    let measured: Result<Vec<_>> = pairs
        .par_iter()
        .map(|(cell, corner)| {
            let folder = runs_folder(&["op", &corner.name, &cell.name])?;
            let levels = operating_point::measure_levels(&context.kit, cell, corner, &folder)?;
            Ok(((cell.name.clone(), corner.name.clone()), levels))
        })
        .collect();
    Ok(measured?.into_iter().collect())
}

/// `3 min 05 s`, or `42 s`.
pub fn duration(seconds: f64) -> String {
    let whole = seconds.round() as u64;
    if whole < 60 { format!("{whole} s") } else { format!("{} min {:02} s", whole / 60, whole % 60) }
}

pub fn cells_command() -> Result<()> {
    for name in STUDY_CELLS {
        println!("{name}");
    }
    Ok(())
}

pub fn corners_command() -> Result<()> {
    let kit = Kit::from_env()?;
    let corners = Study::corners_of(&kit)?;
    println!("{:<16} {:<8} {:<11} temperature (°C)", "corner", "process", "supply (V)");
    for corner in &corners {
        println!("{:<16} {:<8} {:<11.2} {}", corner.name, corner.process, corner.vdd, corner.temp);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn runs(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("sharq_runs_{name}_{}", std::process::id()));
        if folder.exists() {
            fs::remove_dir_all(&folder).unwrap();
        }
        folder
    }

    fn entries(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        names.sort();
        names
    }

    #[test]
    fn a_run_folder_stays_while_its_lock_is_held_and_goes_at_the_next_claim_after() {
        let runs = runs("claims");
        let first = claim_runs(&runs, 101, "sharq nodes").unwrap();
        let second = claim_runs(&runs, 102, "sharq rank").unwrap();
        fs::write(first.folder.join("deck.sp"), "* deck\n").unwrap();
        fs::create_dir_all(runs.join("paths")).unwrap();
        println!("two live claims: {:?}", entries(&runs));
        assert_eq!(entries(&runs), ["101", "101.lock", "102", "102.lock", "paths"]);
        assert_eq!(fs::read_to_string(runs.join("101.lock")).unwrap(), "process 101: sharq nodes\n");

        // End the first process; the next claim removes its folder and keeps the live one
        drop(first);
        let third = claim_runs(&runs, 103, "sharq set").unwrap();
        println!("after the first ended: {:?}", entries(&runs));
        assert_eq!(entries(&runs), ["102", "102.lock", "103", "103.lock", "paths"]);
        drop((second, third));
        fs::remove_dir_all(&runs).unwrap();
    }

    #[test]
    fn a_folder_left_by_an_ended_process_of_the_same_id_is_cleared() {
        let runs = runs("same_id");
        fs::create_dir_all(runs.join("7/op")).unwrap();
        fs::write(runs.join("7/op/run.log"), "old\n").unwrap();
        fs::write(runs.join("7.lock"), "process 7: sharq set\n").unwrap();
        fs::create_dir_all(runs.join("8")).unwrap();
        let claim = claim_runs(&runs, 7, "sharq nodes").unwrap();
        println!("{:?}, {:?}", entries(&runs), entries(&claim.folder));
        assert!(entries(&claim.folder).is_empty());
        assert_eq!(fs::read_to_string(runs.join("7.lock")).unwrap(), "process 7: sharq nodes\n");

        // A folder without a lock is no process's, so it stays
        assert_eq!(entries(&runs), ["7", "7.lock", "8"]);
        drop(claim);
        fs::remove_dir_all(&runs).unwrap();
    }

    #[test]
    fn a_run_folder_that_cannot_be_made_is_refused() {
        let runs = runs("blocked");
        fs::create_dir_all(runs.parent().unwrap()).unwrap();
        fs::write(&runs, "a file where the folder goes\n").unwrap();
        let error = claim_runs(&runs, 5, "sharq nodes").unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("cannot create"), "{error}");
        fs::remove_file(&runs).unwrap();
    }
}
