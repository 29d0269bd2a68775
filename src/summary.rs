//! Verdict per supply

use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::cell::Cell;
use crate::kit::Corner;
use crate::liberty::COMMIT;
use crate::rank;
use crate::results;
use crate::set::{SetRow, Status};
use crate::strike;
use crate::stuck::coverage;
use crate::stuck::on::{self, StuckOnRow};
use crate::stuck::open::{self, SummaryRow};
use crate::study::{Study, measure_all};

/// LET values of the reference paper (MeV·cm²/mg).
pub const DEFAULT_LETS: [f64; 2] = [1.0, 3.0];

/// The published files of one corner, read and checked.
pub struct CornerFiles {
    pub cells: Vec<Cell>,
    pub set: Vec<SetRow>,
    pub stuck_on: Vec<StuckOnRow>,
    pub stuck_open: Vec<SummaryRow>,
}

/// Paths of the set, stuck-on and stuck-open files of a corner.
pub fn corner_paths(results: &Path, corner: &str) -> [PathBuf; 3] {
    [
        results.join(format!("set_{corner}.csv")),
        results.join(format!("stuck_on_{corner}.csv")),
        open::summary_path(results, corner),
    ]
}

/// Read and check the three files of a corner, or give None when the folder holds none of them.
///
/// Every file the summary reads passes through here, so the rule for incomplete files can be
/// changed in this one place.
pub fn read_corner(context: &Study, results: &Path, corner: &Corner) -> Result<Option<CornerFiles>> {
    let paths = corner_paths(results, &corner.name);
    let [set_path, on_path, open_path] = &paths;

    // Refuse a corner with some of its files
    let missing: Vec<&PathBuf> = paths.iter().filter(|path| !path.exists()).collect();
    if missing.len() == paths.len() {
        return Ok(None);
    }
    if let Some(first) = missing.first() {
        bail!("{} is missing, while {} holds other files of {}", first.display(), results.display(), corner.name);
    }

    // Parse each file
    let set = read_set(set_path)?;
    let stuck_on = on::read_rows(on_path)?;
    let stuck_open: Vec<SummaryRow> = open::read_summary(open_path)?.rows.into_iter().map(|(_, row)| row).collect();

    // Take the cells of the set file, which the other two must hold as well
    let names = distinct(set.iter().map(|row| row.cell.as_str()));
    if names.is_empty() {
        bail!("{} holds no rows", set_path.display());
    }
    for (path, others) in [
        (on_path, distinct(stuck_on.iter().map(|row| row.cell.as_str()))),
        (open_path, distinct(stuck_open.iter().map(|row| row.cell.as_str()))),
    ] {
        if let Some(lacking) = names.iter().find(|name| !others.contains(name)) {
            bail!("{} has no rows of {lacking}, which {} holds", path.display(), set_path.display());
        }
        if let Some(extra) = others.iter().find(|name| !names.contains(name)) {
            bail!("{} has rows of {extra}, which {} lacks", path.display(), set_path.display());
        }
    }
    let cells = context.cells(&names)?;

    // Compare each file with the nodes, vectors and devices of its cells
    println!("checking {} cells at {} against their operating points", cells.len(), corner.name);
    let measured = measure_all(context, &cells, std::slice::from_ref(corner))?;
    for cell in &cells {
        let levels = &measured[&(cell.name.clone(), corner.name.clone())];
        let listed = rank::listed_entries(cell, levels, corner.vdd)?;
        let set_rows: Vec<&SetRow> = set.iter().filter(|row| row.cell == cell.name).collect();
        rank::check_complete(&cell.name, &listed, &set_rows).with_context(|| format!("{} is incomplete", set_path.display()))?;
        let on_rows: Vec<&StuckOnRow> = stuck_on.iter().filter(|row| row.cell == cell.name).collect();
        coverage::check_cell(cell, corner.vdd, &on_rows).with_context(|| format!("{} is refused", on_path.display()))?;
        let open_rows: Vec<&SummaryRow> = stuck_open.iter().filter(|row| row.cell == cell.name).collect();
        coverage::open_coverage(cell, &open_rows).with_context(|| format!("{} is refused", open_path.display()))?;
        println!("{} at {}: {} strike rows, {} stuck-on rows, {} stuck-open rows", cell.name, corner.name, set_rows.len(), on_rows.len(), open_rows.len());
    }
    Ok(Some(CornerFiles { cells, set, stuck_on, stuck_open }))
}

fn distinct<'a>(names: impl Iterator<Item = &'a str>) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for name in names {
        if !found.iter().any(|known| known == name) {
            found.push(name.to_string());
        }
    }
    found
}

/// Read a set file whose statuses agree with their charges.
pub fn read_set(path: &Path) -> Result<Vec<SetRow>> {
    let mut rows = Vec::new();
    for (line, row) in results::read::<SetRow>(path, None)? {
        check_set_row(&row).with_context(|| format!("{}:{line}: the row is refused", path.display()))?;
        rows.push(row);
    }
    Ok(rows)
}

fn check_set_row(row: &SetRow) -> Result<()> {
    let positive = |value: Option<f64>| value.is_some_and(|value| value.is_finite() && value > 0.0);
    if !(row.collection_um.is_finite() && row.collection_um > 0.0) {
        bail!("collection_um {} is not a positive length", row.collection_um);
    }
    match row.status {
        Status::Ok if positive(row.qcrit_fc) && positive(row.let_crit) => Ok(()),
        Status::Ok => bail!("the status is ok but qcrit_fc or let_crit is not a positive number"),
        _ if row.qcrit_fc.is_none() && row.let_crit.is_none() => Ok(()),
        _ => bail!("a masked or late row gives a critical charge or LET"),
    }
}

/// The figures of one cell at one corner.
#[derive(Debug, Clone)]
pub struct CellFigures {
    pub cell: String,
    pub worst: SetRow,
    pub nodes: usize,
    pub masked: usize,
    pub late: usize,
    /// Whether the cell survives each LET asked for, in order
    pub survives: Vec<bool>,
    pub open_faults: usize,
    pub open_detected: usize,
    pub on_faults: usize,
    pub on_by_logic: usize,
    pub on_by_current: usize,
    pub shortest_half_s: Option<f64>,
    pub shortest_threshold_s: Option<f64>,
}

/// A strike of `let_value` survives when it deposits less than the least critical charge.
pub fn survives(least_fc: f64, let_value: f64, collection_um: f64) -> bool {
    strike::charge_from_let(let_value, collection_um) < least_fc
}

/// The shortest of the given times; none when no time is given.
pub fn shortest(times: impl IntoIterator<Item = Option<f64>>) -> Option<f64> {
    times.into_iter().flatten().reduce(f64::min)
}

/// Gather the figures of a cell from the rows of its corner.
pub fn cell_figures(cell: &Cell, files: &CornerFiles, lets: &[f64]) -> Result<CellFigures> {
    let set_rows: Vec<&SetRow> = files.set.iter().filter(|row| row.cell == cell.name).collect();
    let Some(worst) = rank::worst_spot(&set_rows) else {
        bail!("{} has no critical charge: every node is masked or late", cell.name);
    };
    let least = worst.qcrit_fc.expect("the weak spot has a charge");

    let on_rows: Vec<&StuckOnRow> = files.stuck_on.iter().filter(|row| row.cell == cell.name).collect();
    let stuck_on = coverage::coverage(cell, &on_rows);
    let open_rows: Vec<&SummaryRow> = files.stuck_open.iter().filter(|row| row.cell == cell.name).collect();
    let stuck_open = coverage::open_coverage(cell, &open_rows)?;

    Ok(CellFigures {
        cell: cell.name.clone(),
        worst: worst.clone(),
        nodes: set_rows.len(),
        masked: set_rows.iter().filter(|row| row.status == Status::Masked).count(),
        late: set_rows.iter().filter(|row| row.status == Status::Late).count(),
        survives: lets.iter().map(|value| survives(least, *value, worst.collection_um)).collect(),
        open_faults: stuck_open.faults,
        open_detected: stuck_open.detected,
        on_faults: stuck_on.faults,
        on_by_logic: stuck_on.by_logic,
        on_by_current: stuck_on.by_current,
        shortest_half_s: shortest(open_rows.iter().map(|row| row.shortest_half_s)),
        shortest_threshold_s: shortest(open_rows.iter().map(|row| row.shortest_threshold_s)),
    })
}

/// Order cells as the ranking does: the largest least critical charge first, ties by name.
pub fn rank_order(figures: &mut [CellFigures]) {
    figures.sort_by(|a, b| {
        let (qa, qb) = (a.worst.qcrit_fc.unwrap_or(0.0), b.worst.qcrit_fc.unwrap_or(0.0));
        qb.total_cmp(&qa).then(a.cell.cmp(&b.cell))
    });
}

/// A time to three significant digits in ps, ns, µs or ms; `none` where nothing crosses.
pub fn time_text(seconds: Option<f64>) -> String {
    let Some(seconds) = seconds else { return "none".to_string() };
    if seconds == 0.0 {
        return "0 ps".to_string();
    }

    // Round first, so 999.7 ps reads as 1.00 ns
    let exponent = seconds.abs().log10().floor() as i32;
    let scale = 10f64.powi(2 - exponent);
    let rounded = (seconds * scale).round() / scale;
    let (value, unit) = match rounded {
        value if value < 1e-9 => (value * 1e12, "ps"),
        value if value < 1e-6 => (value * 1e9, "ns"),
        value if value < 1e-3 => (value * 1e6, "µs"),
        value => (value * 1e3, "ms"),
    };
    let decimals = if value >= 100.0 { 0 } else if value >= 10.0 { 1 } else { 2 };
    format!("{value:.decimals$} {unit}")
}

fn let_text(value: f64) -> String {
    format!("LET {value}")
}

fn verb(names: &[&str]) -> &'static str {
    if names.len() == 1 { "survives" } else { "survive" }
}

/// The lead paragraph of a supply: who survives every LET, who survives some and who none.
pub fn lead_paragraph(vdd: f64, figures: &[CellFigures], lets: &[f64]) -> String {
    let every = match lets.len() {
        1 => let_text(lets[0]),
        2 => "both LET values".to_string(),
        _ => "every LET value given".to_string(),
    };
    let none = match lets.len() {
        1 => format!("do not survive {}", let_text(lets[0])),
        2 => "survive neither".to_string(),
        _ => "survive none of them".to_string(),
    };

    // Group the cells by the LET values they survive, in ranking order
    let mut groups: Vec<(&Vec<bool>, Vec<&str>)> = Vec::new();
    for figure in figures {
        match groups.iter_mut().find(|(pattern, _)| **pattern == figure.survives) {
            Some((_, names)) => names.push(&figure.cell),
            None => groups.push((&figure.survives, vec![&figure.cell])),
        }
    }

    let mut sentences = Vec::new();
    if !figures.iter().any(|figure| figure.survives.iter().all(|kept| *kept)) {
        sentences.push(format!("At {vdd:.2} V no cell survives {every}."));
    }
    for (pattern, names) in &groups {
        let list = rank::join_names(names);
        let kept: Vec<String> = lets.iter().zip(pattern.iter()).filter(|(_, kept)| **kept).map(|(value, _)| format!("{value}")).collect();
        let lost: Vec<String> = lets.iter().zip(pattern.iter()).filter(|(_, kept)| !**kept).map(|(value, _)| format!("{value}")).collect();
        let sentence = if lost.is_empty() {
            format!("{list} {} {every}.", verb(names))
        } else if kept.is_empty() {
            if names.len() == 1 && lets.len() == 2 {
                format!("{list} survives neither.")
            } else {
                format!("{list} {none}.")
            }
        } else {
            format!("{list} {} LET {} but not LET {}.", verb(names), rank::join_names(&kept), rank::join_names(&lost))
        };
        sentences.push(sentence);
    }
    sentences.join(" ")
}

/// One supply's section: lead paragraph, table and weak-spot sentences.
pub fn supply_section(corner: &str, vdd: f64, figures: &[CellFigures], cells: &[Cell], lets: &[f64]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "## {vdd:.2} V ({corner})\n")?;
    writeln!(text, "{}\n", lead_paragraph(vdd, figures, lets))?;

    // Table of the cells in ranking order
    write!(text, "| Cell | Least critical charge (fC) | Critical LET (MeV·cm²/mg) |")?;
    for value in lets {
        write!(text, " Survives {} |", let_text(*value))?;
    }
    writeln!(text, " Nodes | Masked | Late | Stuck-open detected | Stuck-on by logic | Stuck-on by current | Shortest hold to VDD/2 | Shortest hold to threshold |")?;
    writeln!(text, "|---|---|---|{}---|---|---|---|---|---|---|---|", "---|".repeat(lets.len()))?;
    for figure in figures {
        write!(
            text,
            "| {} | {:.2} | {:.3} |",
            figure.cell,
            figure.worst.qcrit_fc.unwrap_or(0.0),
            figure.worst.let_crit.unwrap_or(0.0)
        )?;
        for kept in &figure.survives {
            write!(text, " {} |", if *kept { "yes" } else { "no" })?;
        }
        writeln!(
            text,
            " {} | {} | {} | {} of {} | {} of {} | {} of {} | {} | {} |",
            figure.nodes,
            figure.masked,
            figure.late,
            figure.open_detected,
            figure.open_faults,
            figure.on_by_logic,
            figure.on_faults,
            figure.on_by_current,
            figure.on_faults,
            time_text(figure.shortest_half_s),
            time_text(figure.shortest_threshold_s)
        )?;
    }
    writeln!(text)?;

    // Weak spot of each cell, in the ranking's words
    for figure in figures {
        let cell = cells.iter().find(|cell| cell.name == figure.cell);
        writeln!(text, "- {}", rank::weak_spot_sentence(&figure.cell, corner, &figure.worst, cell)?)?;
    }
    writeln!(text)?;
    Ok(text)
}

/// The opening of the summary: generator line, title and the meaning of the columns.
pub fn preface(results: &Path, collection_um: f64, lets: &[f64], missing: &[String]) -> Result<String> {
    let mut text = String::new();
    writeln!(
        text,
        "Generated by `sharq summary` {} from commit {COMMIT} on {}; do not edit.\n",
        env!("CARGO_PKG_VERSION"),
        results.display()
    )?;
    writeln!(text, "# Which cells to trust at each supply\n")?;
    writeln!(
        text,
        "Each supply has a section, from the highest down, with its cells in the order of the ranking (the largest least critical charge first). \
         The least critical charge of a cell is that of its weak spot, the node and input vector that flip the inverter chain with the least charge, \
         and the critical LET is the `let_crit` that the set file gives for that row.\n"
    )?;
    let charges: Vec<String> = lets.iter().map(|value| format!("LET {value} deposits {:.1} fC", strike::charge_from_let(*value, collection_um))).collect();
    writeln!(
        text,
        "A cell survives an LET when a strike of that LET deposits less than its least critical charge. \
         The charge is {} fC/µm per MeV·cm²/mg over the collection depth of the rows, {collection_um} µm, so {}.\n",
        strike::FC_PER_LET_UM,
        rank::join_names(&charges)
    )?;
    writeln!(text, "| Column | Meaning |\n|---|---|")?;
    writeln!(text, "| Nodes | The strikes searched for the cell: every sensitive node at every input vector, with its polarity |")?;
    writeln!(text, "| Masked | Strikes that do not flip the chain up to the top charge of the search, inside the clock window or in the two windows after it |")?;
    writeln!(text, "| Late | Strikes that flip the chain only after the clock window |")?;
    writeln!(text, "| Stuck-open detected | Devices whose cut source some ordered pair of input vectors detects, of the cell's devices |")?;
    writeln!(text, "| Stuck-on by logic, by current | Devices whose gate tied on some vector detects by the output level or by the supply current, of the cell's devices |")?;
    writeln!(
        text,
        "| Shortest hold to VDD/2, to threshold | The shortest time over the cell's stuck-open faults for which a floating net holds its wrong level, to VDD/2 and to VDD − \\|Vtp\\| or \\|Vtn\\|. A time shorter than the clock period is charge sharing that is over before the next edge, and `none` means that no net crosses the level within the horizon |\n"
    )?;
    if !missing.is_empty() {
        writeln!(text, "These corners have no results in {} and are left out: {}.\n", results.display(), missing.join(", "))?;
    }
    Ok(text)
}

/// The one collection depth of every row.
pub fn collection_depth(columns: &[(&Corner, Vec<CellFigures>, &CornerFiles)]) -> Result<f64> {
    let mut depths: Vec<f64> = Vec::new();
    for (_, _, files) in columns {
        for row in &files.set {
            if !depths.contains(&row.collection_um) {
                depths.push(row.collection_um);
            }
        }
    }
    match depths.as_slice() {
        [one] => Ok(*one),
        [] => bail!("no rows give the collection depth"),
        _ => bail!("rows differ in the collection depth: {:?} µm", depths),
    }
}

/// Settings of `sharq summary`.
pub struct SummaryOptions {
    pub results: PathBuf,
    pub out: Option<PathBuf>,
    pub lets: Vec<f64>,
    pub corners: Vec<String>,
}

pub fn summary_command(args: SummaryOptions) -> Result<()> {
    let context = Study::open()?;
    let out = args.out.clone().unwrap_or_else(|| args.results.join("summary.md"));
    let mut lets: Vec<f64> = Vec::new();
    for value in if args.lets.is_empty() { DEFAULT_LETS.to_vec() } else { args.lets.clone() } {
        if !lets.contains(&value) {
            lets.push(value);
        }
    }

    // Choose the corners, from the highest supply down
    let mut chosen: Vec<&Corner> = Vec::new();
    for name in &args.corners {
        let Some(corner) = context.corners.iter().find(|corner| corner.name == *name) else {
            let known: Vec<&str> = context.corners.iter().map(|corner| corner.name.as_str()).collect();
            bail!("unknown corner {name}; the corners are {}", known.join(", "));
        };
        if !chosen.iter().any(|known| known.name == corner.name) {
            chosen.push(corner);
        }
    }
    let asked = !chosen.is_empty();
    if !asked {
        chosen = context.corners.iter().collect();
    }
    chosen.sort_by(|a, b| b.vdd.total_cmp(&a.vdd));

    // Read each corner; one asked for by name must be there
    let mut present = Vec::new();
    let mut missing = Vec::new();
    for corner in chosen {
        match read_corner(&context, &args.results, corner)? {
            Some(files) => present.push((corner, files)),
            None if asked => bail!("{} holds no results of {}", args.results.display(), corner.name),
            None => {
                eprintln!("sharq: {}: no results files in {}", corner.name, args.results.display());
                missing.push(corner.name.clone());
            }
        }
    }
    if present.is_empty() {
        bail!("{} holds the results of none of the corners {}", args.results.display(), missing.join(", "));
    }

    // Gather the figures of every cell
    let mut columns = Vec::new();
    for (corner, files) in &present {
        let mut figures = Vec::new();
        for cell in &files.cells {
            figures.push(cell_figures(cell, files, &lets).with_context(|| format!("{} at {}", cell.name, corner.name))?);
        }
        rank_order(&mut figures);
        columns.push((*corner, figures, files));
    }
    let collection_um = collection_depth(&columns)?;

    // Write the summary
    let mut text = preface(&args.results, collection_um, &lets, &missing)?;
    for (corner, figures, files) in &columns {
        text.push_str(&supply_section(&corner.name, corner.vdd, figures, &files.cells, &lets)?);
    }
    results::write_atomic(&out, text.as_bytes())?;
    println!("summary of {} corners written to {}", columns.len(), out.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests_support::nand2b;
    use crate::stuck::on::Flag;

    fn strike_row(node: &str, vector: &str, status: Status, charge: Option<f64>) -> SetRow {
        SetRow {
            cell: "sg13g2_nand2b_1".to_string(),
            vector: vector.to_string(),
            node: node.to_string(),
            polarity: "n".to_string(),
            status,
            qcrit_fc: charge,
            qlo_fc: 0.0,
            let_crit: charge.map(|q| q / 21.6),
            depth: 4,
            window_ns: 1.0,
            collection_um: 2.0,
            search: crate::set::Limits::default().key(),
            devices: String::new(),
        }
    }

    fn open_row(device: &str, half: Option<f64>, threshold: Option<f64>) -> SummaryRow {
        let pair = |time: Option<f64>| time.map(|_| "A_N=0 B=1 -> A_N=1 B=1".to_string());
        SummaryRow {
            cell: "sg13g2_nand2b_1".to_string(),
            device: device.to_string(),
            pairs: 12,
            detecting_pairs: 1,
            detected: true,
            first_detecting_pair: Some("A_N=0 B=0 -> A_N=1 B=1".to_string()),
            shortest_half_s: half,
            shortest_half_pair: pair(half),
            shortest_threshold_s: threshold,
            shortest_threshold_pair: pair(threshold),
        }
    }

    fn on_row(device: &str, vector: &str, logic: bool, current: bool) -> StuckOnRow {
        StuckOnRow {
            cell: "sg13g2_nand2b_1".to_string(),
            device: device.to_string(),
            vector: vector.to_string(),
            level_v: 0.0,
            fault_free_v: 0.0,
            supply_ua: 0.0,
            fault_free_ua: 0.0,
            limit_ua: 0.0,
            logic: Flag::of(logic),
            current: Flag::of(current),
        }
    }

    fn files(set: Vec<SetRow>, stuck_open: Vec<SummaryRow>) -> CornerFiles {
        let mut cell = nand2b();
        cell.name = "sg13g2_nand2b_1".to_string();
        let devices = ["MN0", "MN1", "MN2", "MP0", "MP1", "MP2"];
        let stuck_on = devices.iter().enumerate().map(|(index, device)| on_row(device, "A_N=0 B=0", index < 2, index < 5)).collect();
        CornerFiles { cells: vec![cell], set, stuck_on, stuck_open }
    }

    fn open_rows(first: (Option<f64>, Option<f64>), second: (Option<f64>, Option<f64>)) -> Vec<SummaryRow> {
        let mut rows = vec![open_row("MN0", first.0, first.1), open_row("MP0", second.0, second.1)];
        rows.extend(["MN1", "MN2", "MP1", "MP2"].iter().map(|device| open_row(device, None, None)));
        rows
    }

    #[test]
    fn survives_just_below_the_critical_let_and_not_just_above() {
        // 6.1685 fC over 2 µm is LET 0.285579
        let critical = 6.1685 / (10.8 * 2.0);
        println!("critical LET {critical}");
        assert!(survives(6.1685, critical * 0.999, 2.0));
        assert!(!survives(6.1685, critical * 1.001, 2.0));
        assert!(!survives(21.6, 1.0, 2.0), "a strike that deposits exactly the least charge flips the chain");
        assert!(survives(21.61, 1.0, 2.0));
        assert!(!survives(21.59, 1.0, 2.0));
        assert!(survives(64.81, 3.0, 2.0) && !survives(64.79, 3.0, 2.0));
    }

    #[test]
    fn the_least_charge_is_picked_in_either_order() {
        let small = strike_row("Y", "A_N=0 B=1", Status::Ok, Some(6.1685));
        let large = strike_row("net1", "A_N=0 B=0", Status::Ok, Some(9.9719));
        let masked = strike_row("net2", "A_N=0 B=0", Status::Masked, None);
        for set in [vec![small.clone(), large.clone(), masked.clone()], vec![masked, large, small]] {
            let corner = files(set, open_rows((None, None), (None, None)));
            let found = cell_figures(&corner.cells[0], &corner, &DEFAULT_LETS).unwrap();
            assert_eq!(found.worst.qcrit_fc, Some(6.1685));
            assert_eq!((found.nodes, found.masked, found.late), (3, 1, 0));
            assert_eq!(found.survives, [false, false]);
        }
    }

    #[test]
    fn the_shortest_times_are_picked_in_either_order() {
        let set = vec![strike_row("Y", "A_N=0 B=1", Status::Ok, Some(30.0))];
        for (first, second) in [((Some(4.75e-9), Some(2.5e-4)), (Some(1.1e-4), Some(9.7e-7))), ((Some(1.1e-4), Some(9.7e-7)), (Some(4.75e-9), Some(2.5e-4)))] {
            let corner = files(set.clone(), open_rows(first, second));
            let found = cell_figures(&corner.cells[0], &corner, &DEFAULT_LETS).unwrap();
            println!("{:?} {:?}", found.shortest_half_s, found.shortest_threshold_s);
            assert_eq!((found.shortest_half_s, found.shortest_threshold_s), (Some(4.75e-9), Some(9.7e-7)));
            assert_eq!(found.survives, [true, false]);
            assert_eq!((found.open_detected, found.open_faults), (6, 6));
            assert_eq!((found.on_by_logic, found.on_by_current, found.on_faults), (2, 5, 6));
        }
        assert_eq!(shortest([None, None]), None);
        assert_eq!(shortest([None, Some(0.0), Some(1e-9)]), Some(0.0));
    }

    #[test]
    fn a_cell_without_a_charge_or_with_a_missing_device_fails() {
        let masked = vec![strike_row("net2", "A_N=0 B=0", Status::Masked, None)];
        let corner = files(masked, open_rows((None, None), (None, None)));
        let error = cell_figures(&corner.cells[0], &corner, &DEFAULT_LETS).unwrap_err().to_string();
        assert!(error.contains("has no critical charge"), "{error}");

        let mut rows = open_rows((None, None), (None, None));
        rows.pop();
        let corner = files(vec![strike_row("Y", "A_N=0 B=1", Status::Ok, Some(30.0))], rows);
        let error = cell_figures(&corner.cells[0], &corner, &DEFAULT_LETS).unwrap_err().to_string();
        assert!(error.contains("MP2 has 0 stuck-open summary rows"), "{error}");
    }

    #[test]
    fn the_ranking_order_puts_the_larger_charge_first_in_either_order() {
        let corner = files(vec![strike_row("Y", "A_N=0 B=1", Status::Ok, Some(30.0))], open_rows((None, None), (None, None)));
        let base = cell_figures(&corner.cells[0], &corner, &DEFAULT_LETS).unwrap();
        let with = |name: &str, charge: f64| {
            let mut figure = base.clone();
            figure.cell = name.to_string();
            figure.worst.qcrit_fc = Some(charge);
            figure
        };
        for mut figures in [vec![with("weak", 5.67), with("sturdy", 44.89)], vec![with("sturdy", 44.89), with("weak", 5.67)]] {
            rank_order(&mut figures);
            assert_eq!(figures.iter().map(|figure| figure.cell.as_str()).collect::<Vec<_>>(), ["sturdy", "weak"]);
        }
    }

    #[test]
    fn garbled_strike_rows_are_refused() {
        let mut row = strike_row("Y", "A_N=0 B=1", Status::Ok, Some(6.1685));
        check_set_row(&row).unwrap();
        row.qcrit_fc = None;
        assert!(check_set_row(&row).unwrap_err().to_string().contains("status is ok"));
        let mut row = strike_row("net2", "A_N=0 B=0", Status::Masked, None);
        check_set_row(&row).unwrap();
        row.let_crit = Some(0.3);
        assert!(check_set_row(&row).unwrap_err().to_string().contains("masked or late"));
        let mut row = strike_row("Y", "A_N=0 B=1", Status::Ok, Some(6.1685));
        row.collection_um = 0.0;
        assert!(check_set_row(&row).is_err());
    }

    #[test]
    fn times_read_in_their_unit() {
        for (seconds, text) in [
            (None, "none"),
            (Some(0.0), "0 ps"),
            (Some(15.7e-12), "15.7 ps"),
            (Some(4.75135e-9), "4.75 ns"),
            (Some(9.72938e-7), "973 ns"),
            (Some(0.000114069), "114 µs"),
            (Some(9.997e-10), "1.00 ns"),
            (Some(2.5e-3), "2.50 ms"),
        ] {
            assert_eq!(time_text(seconds), text, "{seconds:?}");
        }
    }

    #[test]
    fn the_lead_paragraph_names_who_survives_what() {
        let corner = files(vec![strike_row("Y", "A_N=0 B=1", Status::Ok, Some(30.0))], open_rows((None, None), (None, None)));
        let base = cell_figures(&corner.cells[0], &corner, &DEFAULT_LETS).unwrap();
        let with = |name: &str, survives: [bool; 2]| {
            let mut figure = base.clone();
            figure.cell = name.to_string();
            figure.survives = survives.to_vec();
            figure
        };
        let text = lead_paragraph(1.2, &[with("a", [true, true]), with("b", [true, false]), with("c", [true, false]), with("d", [false, false])], &DEFAULT_LETS);
        println!("{text}");
        assert_eq!(text, "a survives both LET values. b and c survive LET 1 but not LET 3. d survives neither.");
        let text = lead_paragraph(0.6, &[with("a", [true, false]), with("b", [false, false]), with("c", [false, false])], &DEFAULT_LETS);
        println!("{text}");
        assert_eq!(text, "At 0.60 V no cell survives both LET values. a survives LET 1 but not LET 3. b and c survive neither.");
    }
}
