//! Verdict per supply

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::cell::Cell;
use crate::liberty::COMMIT;
use crate::listing::{self, Kind, Listing};
use crate::rank;
use crate::results;
use crate::set::{SetRow, Status};
use crate::strike;
use crate::stuck::coverage;
use crate::stuck::on::StuckOnRow;
use crate::stuck::open::SummaryRow;
use crate::study::Study;

/// LET values of the reference paper (MeV·cm²/mg).
pub const DEFAULT_LETS: [f64; 2] = [1.0, 3.0];

/// The published files of one corner, read and checked.
pub struct CornerFiles {
    pub corner: String,
    pub vdd: f64,
    pub cells: Vec<Cell>,
    pub set: Vec<SetRow>,
    pub stuck_on: Vec<StuckOnRow>,
    pub stuck_open: Vec<SummaryRow>,
    /// Devices of each cell that the listing gives for the stuck-on and stuck-open faults
    pub on_devices: BTreeMap<String, Vec<String>>,
    pub open_devices: BTreeMap<String, Vec<String>>,
}

/// Read and check the files of the corners to summarise, from the highest supply down, with
/// the listed corners that have none of their files.
///
/// Each file must hold every row that `study_rows.csv` lists, as for rank, plot and coverage,
/// and a corner that has some of its three files but not all is refused.
pub fn read_corners(context: &Study, results: &Path, chosen: &[String]) -> Result<(Vec<CornerFiles>, Vec<String>)> {
    let listing = Listing::read(results)?;
    let listed: Vec<String> = listing.corners().into_iter().map(|corner| corner.name).collect();
    let mut candidates: Vec<String> = Vec::new();
    for name in chosen {
        if !listed.contains(name) {
            bail!("the corner {name} is not listed in {}; it lists {}", listing.path.display(), listed.join(", "));
        }
        if !candidates.contains(name) {
            candidates.push(name.clone());
        }
    }
    if candidates.is_empty() {
        candidates = listed;
    }

    // Take the corners with all three files, name those with none, and refuse one with some
    let mut names: Vec<String> = Vec::new();
    let mut missing: Vec<String> = Vec::new();
    for name in candidates {
        let absent: Vec<String> = [Kind::Strike, Kind::StuckOn, Kind::StuckOpen]
            .iter()
            .map(|kind| results.join(kind.file_name(&name)))
            .filter(|path| !path.exists())
            .map(|path| path.display().to_string())
            .collect();
        match absent.len() {
            0 => names.push(name),
            3 if !chosen.is_empty() => bail!("{} holds no results of {name}", results.display()),
            3 => {
                eprintln!("sharq: {name}: no results files in {}", results.display());
                missing.push(name);
            }
            _ => bail!("{} is missing, while {} holds other files of {name}", absent.join(" and "), results.display()),
        }
    }
    if names.is_empty() {
        bail!("{} holds the results of none of the corners {}", results.display(), missing.join(", "));
    }
    let set = listing::read_set(results, &listing, &names)?;
    let stuck_on = listing::read_stuck_on(results, &listing, &names)?;
    let stuck_open = listing::read_stuck_open(results, &listing, &names)?;

    let mut corners = Vec::new();
    for name in names.iter().map(String::as_str) {
        let find_set = set.taken.iter().find(|taken| taken.corner == name);
        let find_on = stuck_on.taken.iter().find(|taken| taken.corner == name);
        let find_open = stuck_open.taken.iter().find(|taken| taken.corner == name);
        let (Some(set_file), Some(on_file), Some(open_file)) = (find_set, find_on, find_open) else {
            let lacking: Vec<String> = [
                (find_set.is_none(), Kind::Strike),
                (find_on.is_none(), Kind::StuckOn),
                (find_open.is_none(), Kind::StuckOpen),
            ]
            .iter()
            .filter(|(absent, _)| *absent)
            .map(|(_, kind)| results.join(kind.file_name(name)).display().to_string())
            .collect();
            bail!("{} is missing, while {} holds other files of {name}", lacking.join(" and "), results.display());
        };
        for (line, row) in set_file.rows.iter().enumerate() {
            check_set_row(row).with_context(|| format!("{}: row {} is refused", set_file.path.display(), line + 1))?;
        }

        // Take the cells and devices that the listing gives
        let cell_names: Vec<String> = listing.cells(name, Kind::Strike).iter().map(|cell| cell.to_string()).collect();
        let mut on_devices = BTreeMap::new();
        let mut open_devices = BTreeMap::new();
        for cell in &cell_names {
            on_devices.insert(cell.clone(), listing.names(name, cell, Kind::StuckOn));
            open_devices.insert(cell.clone(), listing.names(name, cell, Kind::StuckOpen));
        }
        let cells = context.cells(&cell_names)?;
        println!(
            "{name}: {} cells, {} strike rows, {} stuck-on rows, {} stuck-open rows",
            cells.len(),
            set_file.rows.len(),
            on_file.rows.len(),
            open_file.rows.len()
        );
        corners.push(CornerFiles {
            corner: name.to_string(),
            vdd: set_file.vdd,
            cells,
            set: set_file.rows.clone(),
            stuck_on: on_file.rows.clone(),
            stuck_open: open_file.rows.clone(),
            on_devices,
            open_devices,
        });
    }
    corners.sort_by(|a, b| b.vdd.total_cmp(&a.vdd));

    Ok((corners, missing))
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
    let stuck_on = coverage::coverage(&cell.name, devices(&files.on_devices, &cell.name)?, &on_rows);
    let open_rows: Vec<&SummaryRow> = files.stuck_open.iter().filter(|row| row.cell == cell.name).collect();
    let stuck_open = coverage::open_coverage(&cell.name, devices(&files.open_devices, &cell.name)?, &open_rows)?;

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

fn devices<'a>(listed: &'a BTreeMap<String, Vec<String>>, cell: &str) -> Result<&'a [String]> {
    match listed.get(cell) {
        Some(devices) if !devices.is_empty() => Ok(devices),
        _ => bail!("the listing gives no devices of {cell}"),
    }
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
pub fn collection_depth(columns: &[(Vec<CellFigures>, &CornerFiles)]) -> Result<f64> {
    let mut depths: Vec<f64> = Vec::new();
    for (_, files) in columns {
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

    // Read the corners, from the highest supply down
    let (present, missing) = read_corners(&context, &args.results, &args.corners)?;

    // Gather the figures of every cell
    let mut columns = Vec::new();
    for files in &present {
        let mut figures = Vec::new();
        for cell in &files.cells {
            figures.push(cell_figures(cell, files, &lets).with_context(|| format!("{} at {}", cell.name, files.corner))?);
        }
        rank_order(&mut figures);
        columns.push((figures, files));
    }
    let collection_um = collection_depth(&columns)?;

    // Write the summary
    let mut text = preface(&args.results, collection_um, &lets, &missing)?;
    for (figures, files) in &columns {
        text.push_str(&supply_section(&files.corner, files.vdd, figures, &files.cells, &lets)?);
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
        let listed: Vec<String> = devices.iter().map(|device| device.to_string()).collect();
        let by_cell = |names: &Vec<String>| BTreeMap::from([("sg13g2_nand2b_1".to_string(), names.clone())]);
        CornerFiles {
            corner: "typ_0p60V_25C".to_string(),
            vdd: 0.6,
            cells: vec![cell],
            set,
            stuck_on,
            stuck_open,
            on_devices: by_cell(&listed),
            open_devices: by_cell(&listed),
        }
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
