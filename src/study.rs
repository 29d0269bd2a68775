//! The study and its runs

use std::collections::BTreeMap;
use std::path::PathBuf;

use anyhow::Result;
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;

use crate::cell::{Cell, STUDY_CELLS};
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

    pub fn cells(&self, names: &[String]) -> Result<Vec<Cell>> {
        if names.is_empty() {
            return STUDY_CELLS.iter().map(|name| self.cell(name)).collect();
        }
        names.iter().map(|name| self.cell(name)).collect()
    }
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

pub fn runs_folder(parts: &[&str]) -> PathBuf {
    let mut path = PathBuf::from("build/runs");
    for part in parts {
        path.push(part);
    }
    path
}

/// Operating points of every (cell, corner), in parallel.
pub fn measure_all(context: &Study, cells: &[Cell], corners: &[Corner]) -> Result<BTreeMap<(String, String), Vec<VectorLevels>>> {
    let pairs: Vec<(&Cell, &Corner)> = cells.iter().flat_map(|cell| corners.iter().map(move |corner| (cell, corner))).collect();
    let measured: Result<Vec<_>> = pairs
        .par_iter()
        .map(|(cell, corner)| {
            let folder = runs_folder(&["op", &corner.name, &cell.name]);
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
