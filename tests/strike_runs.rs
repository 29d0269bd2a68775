//! Strike runs through ngspice

use std::path::PathBuf;

use rayon::prelude::*;
use sharq::cell::{Cell, STUDY_CELLS};
use sharq::kit::{self, Corner, Kit};
use sharq::netlist::read_library;
use sharq::nodes::{self, Polarity, Sensitive};
use sharq::operating_point;
use sharq::set::{self, Oracle, SpiceOracle};
use sharq::strike;

struct Fixture {
    kit: Kit,
    corners: Vec<Corner>,
    cells: Vec<Cell>,
    chain: Cell,
}

fn fixture() -> Fixture {
    let kit = Kit::from_env().expect("kit");
    let header = kit::read_liberty_header(&kit.liberty_typ()).expect("header");
    let cdl = read_library(&kit.cdl()).expect("cdl");
    let spice = read_library(&kit.spice()).expect("spice");
    let cells = STUDY_CELLS.iter().map(|name| Cell::load(&cdl, &spice, name).expect("cell")).collect();
    let chain = Cell::load(&cdl, &spice, set::CHAIN_CELL).expect("chain");
    Fixture {
        corners: kit::default_corners(&header),
        kit,
        cells,
        chain,
    }
}

fn folder(parts: &[&str]) -> PathBuf {
    let mut path = PathBuf::from(env!("CARGO_TARGET_TMPDIR"));
    for part in parts {
        path.push(part);
    }
    path
}

/// Outcomes of strikes on the output of `cell` at vector 0 and `corner`.
fn strike_output(fixture: &Fixture, cell: &Cell, corner: &Corner, charges: &[f64], tag: &str) -> anyhow::Result<Vec<bool>> {
    let nominal = &fixture.corners[0];
    let here = set::driven_chain_delay(&fixture.kit, &fixture.chain, corner, 4, &folder(&[tag, &cell.name, &corner.name, "delay"]))?;
    let there = if corner == nominal {
        here
    } else {
        set::driven_chain_delay(&fixture.kit, &fixture.chain, nominal, 4, &folder(&[tag, &cell.name, &corner.name, "delay_nominal"]))?
    };
    let window = set::window_ns(None, here, there)?;
    let levels = operating_point::measure_levels(&fixture.kit, cell, corner, &folder(&[tag, &cell.name, &corner.name, "op"]))?;
    let vector_levels = &levels[0];
    let output = cell.outputs()[0];
    let high = vector_levels.is_high(output, corner.vdd)?;
    let node: Sensitive = nodes::sensitive(cell, vector_levels, corner.vdd)?
        .into_iter()
        .find(|node| node.net == output)
        .expect("the output is always sensitive");
    assert_eq!(node.polarity, if high { Polarity::N } else { Polarity::P });
    let mut oracle = SpiceOracle {
        kit: &fixture.kit,
        cell,
        chain: &fixture.chain,
        corner,
        vector: &vector_levels.vector,
        node: &node,
        chain_high: high,
        depth: 4,
        window_ns: window,
        folder: folder(&[tag, &cell.name, &corner.name, "strike"]),
        batches: 0,
    };
    oracle.in_window(charges)
}

#[test]
fn a_large_output_strike_propagates_inside_the_window_at_every_corner() {
    let fixture = fixture();
    let top = set::Limits::default().top_fc;
    let pairs: Vec<(&Cell, &Corner)> = fixture
        .cells
        .iter()
        .flat_map(|cell| fixture.corners.iter().map(move |corner| (cell, corner)))
        .collect();
    let misses: Vec<String> = pairs
        .par_iter()
        .filter_map(|(cell, corner)| {
            let flips = strike_output(&fixture, cell, corner, &[top], "large");
            println!("{} at {}: {flips:?}", cell.name, corner.name);
            match flips {
                Ok(flips) if flips == [true] => None,
                other => Some(format!("{} at {}: {other:?}", cell.name, corner.name)),
            }
        })
        .collect();
    assert!(misses.is_empty(), "{misses:#?}");
}

#[test]
fn a_strike_that_does_not_propagate_is_read_as_such() {
    let fixture = fixture();
    let inv_8 = &fixture.cells[5];
    let flips = strike_output(&fixture, inv_8, &fixture.corners[0], &[0.1, 2000.0], "quiet").expect("runs");
    assert_eq!(flips, [false, true]);
}

#[test]
fn an_aborted_iteration_fails_the_batch() {
    let fixture = fixture();
    let inv_8 = &fixture.cells[5];
    // A peak of 1e9 A stops the transient with "Timestep too small".
    let absurd = strike::qcoll_fc(1e9);
    let error = strike_output(&fixture, inv_8, &fixture.corners[0], &[10.0, absurd, 20.0], "abort").unwrap_err();
    let message = format!("{error:#}");
    println!("{message}");
    assert!(message.contains("Timestep too small") || message.contains("aborted") || message.contains("sentinel"), "{message}");
}
