//! Operating points of a cell

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::cell::{Cell, VDD, VSS, flat_net};
use crate::deck;
use crate::kit::{Corner, Kit};
use crate::logic::{self, Level, Vector};
use crate::run::{self, Job};

/// Every net's level at a vector: switch level, with measured voltages where given.
#[derive(Debug, Clone)]
pub struct VectorLevels {
    pub vector: Vector,
    pub switch: BTreeMap<String, Level>,
    /// Operating-point voltages of every net, where measured
    pub measured: Option<BTreeMap<String, f64>>,
}

impl VectorLevels {
    /// High or low for the strike rule; a measured voltage decides against vdd/2.
    pub fn is_high(&self, net: &str, vdd: f64) -> Result<bool> {
        if let Some(measured) = &self.measured {
            let voltage = measured.get(net).with_context(|| format!("no operating point of {net}"))?;
            return Ok(*voltage >= vdd / 2.0);
        }
        match self.switch.get(net) {
            Some(Level::One) => Ok(true),
            Some(Level::Zero) => Ok(false),
            Some(level) => bail!("{net} is at {level} and no operating point was measured"),
            None => bail!("no level of {net}"),
        }
    }
}

/// Measure every net of a cell at every vector in one ngspice run.
pub fn measure_levels(kit: &Kit, cell: &Cell, corner: &Corner, folder: &Path) -> Result<Vec<VectorLevels>> {
    let inputs = cell.inputs();
    let vectors = logic::all_vectors(cell);
    let nets: Vec<&str> = cell.nets().into_iter().filter(|net| *net != VDD && *net != VSS).collect();

    // Sources and one block per vector
    let sources: String = inputs
        .iter()
        .map(|pin| format!("vin_{pin} {} 0 0\n", flat_net("dut", pin)))
        .collect();
    let mut blocks = String::new();
    for (index, vector) in vectors.iter().enumerate() {
        for (pin, bit) in inputs.iter().zip(&vector.bits) {
            let level = if *bit { corner.vdd } else { 0.0 };
            blocks.push_str(&format!("alter vin_{pin} dc = {level}\n"));
        }
        // A sweep of two points of a source that drives nothing, so find ... at=0 succeeds
        blocks.push_str("dc vdummy 0 1 1\n");
        for (net_index, net) in nets.iter().enumerate() {
            blocks.push_str(&format!("meas dc lvl_{index}_{net_index} find v({}) at=0\n", flat_net("dut", net)));
        }
    }
    let text = deck::fill(
        deck::OP_LEVELS,
        &deck::values([
            ("cell", cell.name.clone()),
            ("corner", corner.name.clone()),
            ("models", kit.model_lines(corner)),
            ("vdd", format!("{}", corner.vdd)),
            ("sources", sources),
            ("cell_lines", cell.emit("dut", &|net| flat_net("dut", net))),
            ("vectors", blocks),
        ]),
    )?;
    let outcome = run::run_job(
        &Job {
            folder: folder.to_path_buf(),
            deck: text,
        },
        &kit.pdk_root,
        &[],
    )?;

    vectors
        .into_iter()
        .enumerate()
        .map(|(index, vector)| {
            let mut measured = BTreeMap::new();
            for (net_index, net) in nets.iter().enumerate() {
                measured.insert(net.to_string(), outcome.get(&format!("lvl_{index}_{net_index}"))?);
            }
            for pin in &inputs {
                measured.remove(*pin);
            }
            let switch = logic::evaluate(cell, &vector)?;
            Ok(VectorLevels {
                vector,
                switch,
                measured: Some(measured),
            })
        })
        .collect()
}
