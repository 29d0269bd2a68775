//! Published results against the node lists

use std::path::Path;

use rayon::prelude::*;
use sharq::cell::{Cell, STUDY_CELLS};
use sharq::kit::{self, Kit};
use sharq::netlist::read_library;
use sharq::{operating_point, rank, set};

#[test]
fn every_published_cell_holds_exactly_the_rows_that_sharq_nodes_lists() {
    let kit = Kit::from_env().expect("kit");
    let header = kit::read_liberty_header(&kit.liberty_typ()).expect("header");
    let cdl = read_library(&kit.cdl()).expect("cdl");
    let spice = read_library(&kit.spice()).expect("spice");
    let cells: Vec<Cell> = STUDY_CELLS.iter().map(|name| Cell::load(&cdl, &spice, name).expect("cell")).collect();
    let corners = kit::default_corners(&header);
    let reports = Path::new(env!("CARGO_MANIFEST_DIR")).join("reports");

    let pairs: Vec<_> = corners.iter().flat_map(|corner| cells.iter().map(move |cell| (corner, cell))).collect();
    let outcomes: Vec<String> = pairs
        .par_iter()
        .map(|(corner, cell)| {
            let rows = set::read_rows(&reports.join(format!("set_{}.csv", corner.name))).expect("published file");
            let grouped = set::by_cell(&rows);
            let found = grouped.get(cell.name.as_str()).cloned().unwrap_or_default();
            let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("published").join(&corner.name).join(&cell.name);
            let levels = operating_point::measure_levels(&kit, cell, corner, &folder).expect("operating point");
            let listed = rank::listed_entries(cell, &levels, corner.vdd).expect("node list");
            let verdict = match rank::check_complete(&cell.name, &listed, &found) {
                Ok(()) => "equal".to_string(),
                Err(error) => format!("{error:#}"),
            };
            println!("{} at {}: {} listed, {} published, {verdict}", cell.name, corner.name, listed.len(), found.len());
            verdict
        })
        .collect();
    assert_eq!(outcomes.len(), 24);
    let unequal: Vec<&String> = outcomes.iter().filter(|verdict| *verdict != "equal").collect();
    assert!(unequal.is_empty(), "{unequal:#?}");
}
