//! Ranking and weak spots

use std::cmp::Ordering;
use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::PathBuf;

use anyhow::{Context, Result, bail};

use crate::cell::{Cell, Channel, Transistor, VDD, VSS};
use crate::logic::{self, Vector, conducts};
use crate::nodes::{self, Polarity};
use crate::operating_point::VectorLevels;
use crate::listing::{self, Listing};
use crate::results;
use crate::set::{self, SetRow, Status, by_cell};
use crate::study::Study;

/// The (node, vector) with the least critical charge; ties go to the first in name order.
pub fn worst_spot<'a>(rows: &[&'a SetRow]) -> Option<&'a SetRow> {
    let mut worst: Option<&SetRow> = None;
    for row in rows {
        let Some(charge) = row.qcrit_fc else { continue };
        let better = match worst {
            None => true,
            Some(current) => {
                let held = current.qcrit_fc.expect("only rows with a charge are kept");
                charge < held || (charge == held && (&row.node, &row.vector) < (&current.node, &current.vector))
            }
        };
        if better {
            worst = Some(row);
        }
    }
    worst
}

/// Compare names with their digit runs read as numbers, so MN2 comes before MN10.
pub fn natural_order(left: &str, right: &str) -> Ordering {
    let (mut left, mut right) = (left, right);
    loop {
        let (Some(a), Some(b)) = (left.chars().next(), right.chars().next()) else {
            return left.len().cmp(&right.len());
        };
        if a.is_ascii_digit() && b.is_ascii_digit() {
            let (left_run, left_rest) = split_digits(left);
            let (right_run, right_rest) = split_digits(right);
            let (left_value, right_value) = (left_run.trim_start_matches('0'), right_run.trim_start_matches('0'));
            let order = left_value
                .len()
                .cmp(&right_value.len())
                .then(left_value.cmp(right_value))
                .then(left_run.len().cmp(&right_run.len()));
            if order != Ordering::Equal {
                return order;
            }
            (left, right) = (left_rest, right_rest);
        } else {
            if a != b {
                return a.cmp(&b);
            }
            (left, right) = (&left[a.len_utf8()..], &right[b.len_utf8()..]);
        }
    }
}

fn split_digits(text: &str) -> (&str, &str) {
    let end = text.find(|c: char| !c.is_ascii_digit()).unwrap_or(text.len());
    text.split_at(end)
}

/// `MP0`, `MP0 and MP1`, `MP0, MP1 and MP2`
pub fn join_names<S: AsRef<str>>(names: &[S]) -> String {
    match names {
        [] => String::new(),
        [only] => only.as_ref().to_string(),
        [first @ .., last] => {
            let head: Vec<&str> = first.iter().map(AsRef::as_ref).collect();
            format!("{} and {}", head.join(", "), last.as_ref())
        }
    }
}

/// Names in natural order, each once.
fn sorted_names<'a>(names: impl IntoIterator<Item = &'a str>) -> Vec<String> {
    let mut sorted: Vec<String> = names.into_iter().map(str::to_string).collect();
    sorted.sort_by(|a, b| natural_order(a, b));
    sorted.dedup();
    sorted
}

/// How a net of the cell reads in a sentence.
pub fn describe_node(cell: Option<&Cell>, node: &str) -> String {
    let Some(cell) = cell else {
        return format!("net {node}");
    };
    if cell.outputs().contains(&node) {
        return format!("its output {node}");
    }
    let gates = sorted_names(cell.transistors.iter().filter(|t| t.gate == node).map(|t| t.name.as_str()));
    if gates.is_empty() {
        let stack = sorted_names(
            cell.transistors
                .iter()
                .filter(|t| t.diffusions().contains(&node))
                .map(|t| t.name.as_str()),
        );
        format!("the stack node {node} between {}", join_names(&stack))
    } else {
        format!("the internal net {node}, which drives the gates of {}", join_names(&gates))
    }
}

/// Parse `A_N=0 B=1` against the cell's inputs.
pub fn parse_vector(cell: &Cell, label: &str) -> Result<Vector> {
    let inputs = cell.inputs();
    let pairs: Vec<&str> = label.split_whitespace().collect();
    if pairs.len() != inputs.len() {
        bail!("vector {label} does not give the {} inputs of {}", inputs.len(), cell.name);
    }
    let mut bits = Vec::new();
    for (pair, pin) in pairs.iter().zip(&inputs) {
        match pair.split_once('=') {
            Some((name, "0")) if name == *pin => bits.push(false),
            Some((name, "1")) if name == *pin => bits.push(true),
            _ => bail!("vector {label}: {pair} is not {pin}=0 or {pin}=1"),
        }
    }
    Ok(Vector { bits })
}

/// The conducting transistors on every path from `node` to the rail that holds it.
///
/// A path may pass through devices of either channel but never through the other rail.
/// Branches that end without reaching the rail are left out.
pub fn restoring_devices(cell: &Cell, vector: &Vector, node: &str, held_high: bool) -> Result<Vec<String>> {
    let levels = logic::evaluate(cell, vector)?;
    let rail = if held_high { VDD } else { VSS };
    let on: Vec<&Transistor> = cell
        .transistors
        .iter()
        .filter(|t| levels.get(&t.gate).is_some_and(|gate| conducts(t.channel, *gate) == Some(true)))
        .collect();

    // Collect the devices of every simple path that ends on the rail
    let mut walk = Walk {
        on: &on,
        rail,
        visited: vec![node],
        path: Vec::new(),
        used: BTreeSet::new(),
    };
    walk.from(node);
    Ok(sorted_names(walk.used.iter().map(|index| on[*index].name.as_str())))
}

struct Walk<'a> {
    on: &'a [&'a Transistor],
    rail: &'a str,
    visited: Vec<&'a str>,
    path: Vec<usize>,
    used: BTreeSet<usize>,
}

impl<'a> Walk<'a> {
    fn from(&mut self, net: &'a str) {
        if net == self.rail {
            self.used.extend(self.path.iter().copied());
            return;
        }
        if net == VDD || net == VSS {
            return;
        }
        for (index, t) in self.on.iter().enumerate() {
            let [drain, source] = t.diffusions();
            let next = if drain == net {
                source
            } else if source == net {
                drain
            } else {
                continue;
            };
            if self.visited.contains(&next) {
                continue;
            }
            self.visited.push(next);
            self.path.push(index);
            self.from(next);
            self.path.pop();
            self.visited.pop();
        }
    }
}

fn holding_phrase(cell: &Cell, row: &SetRow) -> Result<String> {
    let held_high = Polarity::parse(&row.polarity)? == Polarity::N;
    let vector = parse_vector(cell, &row.vector)?;
    let devices = restoring_devices(cell, &vector, &row.node, held_high)?;
    let (rail, level) = if held_high { (VDD, "high") } else { (VSS, "low") };
    let channels: BTreeSet<Channel> = cell
        .transistors
        .iter()
        .filter(|t| devices.contains(&t.name))
        .map(|t| t.channel)
        .collect();
    let names = join_names(&devices);
    let phrase = match (devices.len(), channels.first()) {
        (0, _) => format!(" while no conducting path joins it to {rail}"),
        (1, Some(channel)) => format!(" against the single {} {names} that holds it {level}", kind(*channel)),
        (_, Some(channel)) if channels.len() == 1 => format!(" against the {} devices {names} that hold it {level}", kind(*channel)),
        _ => format!(" against {names}, which hold it {level}"),
    };
    Ok(phrase)
}

fn kind(channel: Channel) -> &'static str {
    match channel {
        Channel::N => "NMOS",
        Channel::P => "PMOS",
    }
}

/// One (vector, node, polarity) of a cell.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Entry {
    pub vector: String,
    pub node: String,
    pub polarity: String,
}

impl Entry {
    fn of_row(row: &SetRow) -> Entry {
        Entry {
            vector: row.vector.clone(),
            node: row.node.clone(),
            polarity: row.polarity.clone(),
        }
    }
}

impl std::fmt::Display for Entry {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "(vector {}, node {}, polarity {})", self.vector, self.node, self.polarity)
    }
}

/// The entries that `sharq nodes` lists for a cell at one corner, in its order.
pub fn listed_entries(cell: &Cell, levels: &[VectorLevels], vdd: f64) -> Result<Vec<Entry>> {
    let inputs = cell.inputs();
    let mut entries = Vec::new();
    for vector_levels in levels {
        let vector = vector_levels.vector.label(&inputs);
        for node in nodes::sensitive(cell, vector_levels, vdd)? {
            entries.push(Entry {
                vector: vector.clone(),
                node: node.net,
                polarity: node.polarity.code().to_string(),
            });
        }
    }
    Ok(entries)
}

/// Refuse results of a cell that lack a listed entry, hold one twice or hold one not listed.
pub fn check_complete(cell: &str, listed: &[Entry], rows: &[&SetRow]) -> Result<()> {
    let found: Vec<Entry> = rows.iter().map(|row| Entry::of_row(row)).collect();

    // Listed entries, in the order of sharq nodes
    if let Some(missing) = listed.iter().find(|entry| !found.contains(entry)) {
        bail!("{cell} lacks the row {missing}, which sharq nodes lists");
    }

    // Rows, in file order
    for (index, entry) in found.iter().enumerate() {
        if !listed.contains(entry) {
            bail!("{cell} has the row {entry}, which sharq nodes does not list");
        }
        if found[..index].contains(entry) {
            bail!("{cell} has the row {entry} twice");
        }
    }
    Ok(())
}

/// Least critical charge of every cell at every corner, as a table.
pub fn supply_table(columns: &[(String, f64, Vec<SetRow>)]) -> Result<String> {
    let mut cells: Vec<String> = Vec::new();
    for (_, _, rows) in columns {
        for name in by_cell(rows).keys() {
            if !cells.iter().any(|cell| cell == name) {
                cells.push(name.to_string());
            }
        }
    }
    let mut text = String::new();
    write!(text, "| Cell |")?;
    for (_, vdd, _) in columns {
        write!(text, " {vdd:.2} V |")?;
    }
    writeln!(text)?;
    writeln!(text, "|---|{}", "---|".repeat(columns.len()))?;
    for cell in &cells {
        write!(text, "| {cell} |")?;
        for (_, _, rows) in columns {
            let grouped = by_cell(rows);
            let charge = grouped.get(cell.as_str()).and_then(|cell_rows| worst_spot(cell_rows)).and_then(|row| row.qcrit_fc);
            match charge {
                Some(charge) => write!(text, " {charge:.2} |")?,
                None => write!(text, " none |")?,
            }
        }
        writeln!(text)?;
    }
    writeln!(text)?;
    Ok(text)
}

/// The testbench behind the ranking: one depth and collection depth, and one window a corner.
pub fn settings_section(columns: &[(String, f64, Vec<SetRow>)]) -> Result<String> {
    let one = |what: &str, values: Vec<String>| -> Result<String> {
        let distinct: BTreeSet<String> = values.into_iter().collect();
        match distinct.len() {
            1 => Ok(distinct.into_iter().next().expect("one value")),
            0 => bail!("no rows give the {what}"),
            _ => bail!("rows differ in the {what}: {}", distinct.into_iter().collect::<Vec<_>>().join(", ")),
        }
    };
    let all: Vec<&SetRow> = columns.iter().flat_map(|(_, _, rows)| rows).collect();
    let depth = one("chain depth", all.iter().map(|row| row.depth.to_string()).collect())?;
    let collection = one("collection depth", all.iter().map(|row| format!("{}", row.collection_um)).collect())?;

    let mut text = String::new();
    writeln!(text, "## Testbench
")?;
    writeln!(
        text,
        "Each cell drives a chain of {depth} sg13g2_inv_1 stages. A strike counts when the chain output passes VDD/2 inside the window of its corner, \
         which scales with the delay of the same chain behind a fixed sg13g2_inv_1 driver. \
         The LET columns convert charge over a collection depth of {collection} µm.\n"
    )?;
    writeln!(text, "| Corner | Supply (V) | Window (ns) |\n|---|---|---|")?;
    for (corner, vdd, rows) in columns {
        let window = one(&format!("window at {corner}"), rows.iter().map(|row| format!("{}", row.window_ns)).collect())?;
        writeln!(text, "| {corner} | {vdd:.2} | {window} |")?;
    }
    writeln!(text)?;
    Ok(text)
}

/// One corner's section of the ranking.
pub fn corner_section(corner: &str, vdd: f64, rows: &[SetRow], cells: &[Cell]) -> Result<String> {
    let grouped = by_cell(rows);
    if grouped.is_empty() {
        bail!("no results at {corner}");
    }
    let mut ranked = Vec::new();
    for (name, cell_rows) in &grouped {
        let Some(worst) = worst_spot(cell_rows) else {
            bail!("{name} has no critical charge at {corner}");
        };
        let masked = cell_rows.iter().filter(|row| row.status == Status::Masked).count();
        let late = cell_rows.iter().filter(|row| row.status == Status::Late).count();
        ranked.push((*name, worst, cell_rows.len(), masked, late));
    }
    ranked.sort_by(|a, b| {
        let (qa, qb) = (a.1.qcrit_fc.unwrap_or(0.0), b.1.qcrit_fc.unwrap_or(0.0));
        qb.total_cmp(&qa).then(a.0.cmp(b.0))
    });

    let mut text = String::new();
    writeln!(text, "## {corner} ({vdd:.2} V)\n")?;
    writeln!(text, "| Rank | Cell | Least critical charge (fC) | LET (MeV·cm²/mg) | Node | Strike | Vector | Nodes | Masked | Late |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|")?;
    for (index, (name, worst, count, masked, late)) in ranked.iter().enumerate() {
        writeln!(
            text,
            "| {} | {name} | {:.2} | {:.3} | {} | {} | {} | {count} | {masked} | {late} |",
            index + 1,
            worst.qcrit_fc.unwrap_or(0.0),
            worst.let_crit.unwrap_or(0.0),
            worst.node,
            worst.polarity,
            worst.vector
        )?;
    }
    writeln!(text)?;
    for (name, worst, _, _, _) in &ranked {
        let cell = cells.iter().find(|cell| cell.name == *name);
        writeln!(text, "- {}", weak_spot_sentence(name, corner, worst, cell)?)?;
    }
    writeln!(text)?;
    Ok(text)
}

/// The sentence on a cell's weak spot, which the ranking and the summary share.
pub fn weak_spot_sentence(name: &str, corner: &str, worst: &SetRow, cell: Option<&Cell>) -> Result<String> {
    let edge = if worst.polarity == "n" { "falling" } else { "rising" };
    let holding = match cell {
        Some(cell) => holding_phrase(cell, worst).with_context(|| format!("{name} at {corner}"))?,
        None => String::new(),
    };
    Ok(format!(
        "{name} is weakest at {} with {}, where a {edge} strike of {:.2} fC flips the chain{holding}.",
        describe_node(cell, &worst.node),
        worst.vector,
        worst.qcrit_fc.unwrap_or(0.0)
    ))
}

/// Settings of `sharq rank`.
pub struct RankOptions {
    pub results: PathBuf,
    pub out: Option<PathBuf>,
    pub corners: Vec<String>,
}

pub fn rank_command(args: RankOptions) -> Result<()> {
    let out = args.out.unwrap_or_else(|| args.results.join("ranking.md"));

    // Take the complete files of the corners present
    let listing = Listing::read(&args.results)?;
    let files = listing::read_set(&args.results, &listing, &args.corners)?;
    for taken in &files.taken {
        for (cell, rows) in set::by_cell(&taken.rows) {
            println!("{cell} at {}: {} rows, as listed", taken.corner, rows.len());
        }
    }
    let columns: Vec<(String, f64, Vec<SetRow>)> = files.taken.into_iter().map(|taken| (taken.corner, taken.vdd, taken.rows)).collect();

    // Load the netlists that the weak-spot sentences describe
    let mut names: Vec<String> = Vec::new();
    for (_, _, rows) in &columns {
        for name in set::by_cell(rows).keys() {
            if !names.iter().any(|known| known == name) {
                names.push(name.to_string());
            }
        }
    }
    let context = Study::open()?;
    let cells = context.cells(&names)?;

    // Write the ranking
    let mut text = String::from("# Ranking of the cells by critical charge\n\n");
    text.push_str(&format!("{}, on the set_CORNER.csv files in `{}`; do not edit.\n\n", results::report_stamp("rank"), args.results.display()));
    text.push_str("At each supply the cells are ranked from the largest least critical charge (the sturdiest) to the smallest. ");
    text.push_str("The least critical charge of a cell is that of its weak spot, the node and input vector that flip the inverter chain with the least charge.\n\n");
    if !files.missing.is_empty() {
        text.push_str("These corners are left out:\n\n");
        for name in &files.missing {
            text.push_str(&format!("- {name}: no results file\n"));
        }
        text.push('\n');
    }
    text.push_str(&settings_section(&columns)?);
    text.push_str("## Least critical charge (fC) by supply\n\n");
    text.push_str(&supply_table(&columns)?);
    for (name, vdd, rows) in &columns {
        text.push_str(&corner_section(name, *vdd, rows, &cells)?);
    }
    results::write_atomic(&out, text.as_bytes())?;
    println!("ranking of {} corners written to {}", columns.len(), out.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests_support::nand2b;

    fn row(node: &str, vector: &str, charge: Option<f64>) -> SetRow {
        SetRow {
            cell: "c".to_string(),
            vector: vector.to_string(),
            node: node.to_string(),
            polarity: "n".to_string(),
            status: if charge.is_some() { Status::Ok } else { Status::Masked },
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

    #[test]
    fn picks_the_least_charge_in_either_order() {
        let small = row("net2", "A=1", Some(8.3));
        let large = row("Y", "A=0", Some(62.9));
        assert_eq!(worst_spot(&[&small, &large]).unwrap().node, "net2");
        assert_eq!(worst_spot(&[&large, &small]).unwrap().node, "net2");
    }

    #[test]
    fn a_tie_goes_to_the_first_name() {
        let a = row("net1", "A=1", Some(5.0));
        let b = row("Y", "A=0", Some(5.0));
        assert_eq!(worst_spot(&[&a, &b]).unwrap().node, "Y");
        assert_eq!(worst_spot(&[&b, &a]).unwrap().node, "Y");
    }

    #[test]
    fn masked_nodes_have_no_charge_to_rank() {
        let masked = row("net1", "A=1", None);
        let found = row("Y", "A=0", Some(40.0));
        assert_eq!(worst_spot(&[&masked, &found]).unwrap().node, "Y");
        assert!(worst_spot(&[&masked]).is_none());
    }

    #[test]
    fn names_the_devices_that_hold_the_node() {
        let cell = nand2b();
        let low = parse_vector(&cell, "A_N=0 B=1").unwrap();
        assert_eq!(restoring_devices(&cell, &low, "Y", false).unwrap(), ["MN1", "MN2"]);
        let high = parse_vector(&cell, "A_N=1 B=0").unwrap();
        assert_eq!(restoring_devices(&cell, &high, "Y", true).unwrap(), ["MP0", "MP2"]);
        assert!(parse_vector(&cell, "A_N=0").is_err());
        assert!(parse_vector(&cell, "B=0 A_N=1").is_err());
    }

    #[test]
    fn follows_the_path_through_either_channel() {
        // A_N=0 B=0: MN1 ties net1 to Y, which MP0 holds high, while MN2 is off
        let cell = nand2b();
        let vector = parse_vector(&cell, "A_N=0 B=0").unwrap();
        assert_eq!(restoring_devices(&cell, &vector, "net1", true).unwrap(), ["MN1", "MP0"]);
        assert_eq!(restoring_devices(&cell, &vector, "Y", true).unwrap(), ["MP0"]);
    }

    #[test]
    fn a_floating_node_has_no_holding_path() {
        let cell = nand2b();
        let vector = parse_vector(&cell, "A_N=1 B=0").unwrap();
        assert!(restoring_devices(&cell, &vector, "net1", true).unwrap().is_empty());
        assert!(restoring_devices(&cell, &vector, "net1", false).unwrap().is_empty());
    }

    #[test]
    fn sentences_for_one_device_one_channel_mixed_and_none() {
        let cell = nand2b();
        let strike = |node: &str, vector: &str, polarity: &str| {
            let mut struck = row(node, vector, Some(10.0));
            struck.polarity = polarity.to_string();
            let phrase = holding_phrase(&cell, &struck).unwrap();
            println!("{node} {polarity} at {vector}:{phrase}");
            phrase
        };
        assert_eq!(strike("Y", "A_N=0 B=0", "n"), " against the single PMOS MP0 that holds it high");
        assert_eq!(strike("Y", "A_N=0 B=1", "p"), " against the NMOS devices MN1 and MN2 that hold it low");
        assert_eq!(strike("Y", "A_N=1 B=0", "n"), " against the PMOS devices MP0 and MP2 that hold it high");
        assert_eq!(strike("net1", "A_N=0 B=0", "n"), " against MN1 and MP0, which hold it high");
        assert_eq!(strike("net1", "A_N=1 B=0", "n"), " while no conducting path joins it to VDD");
        assert_eq!(strike("net1", "A_N=1 B=0", "p"), " while no conducting path joins it to VSS");
    }

    #[test]
    fn a_garbled_polarity_or_vector_fails_the_sentence() {
        let cell = nand2b();
        let mut struck = row("Y", "A_N=0 B=1", Some(10.0));
        struck.polarity = "x".to_string();
        assert!(holding_phrase(&cell, &struck).is_err());
        let struck = row("Y", "A_N=0 B=2", Some(10.0));
        assert!(holding_phrase(&cell, &struck).is_err());
    }

    #[test]
    fn sorts_names_by_their_numbers() {
        assert_eq!(natural_order("MN2", "MN10"), Ordering::Less);
        assert_eq!(natural_order("MN10", "MN2"), Ordering::Greater);
        assert_eq!(natural_order("MN3", "MP1"), Ordering::Less);
        assert_eq!(natural_order("MP1", "MP1"), Ordering::Equal);
        assert_eq!(natural_order("MP1", "MP1a"), Ordering::Less);
        assert_eq!(sorted_names(["MP2", "MN10", "MN2", "MP2", "MN3"]), ["MN2", "MN3", "MN10", "MP2"]);
    }

    #[test]
    fn joins_one_two_and_three_names() {
        assert_eq!(join_names(&["MP0"]), "MP0");
        assert_eq!(join_names(&["MP0", "MP1"]), "MP0 and MP1");
        assert_eq!(join_names(&["MP0", "MP1", "MP2"]), "MP0, MP1 and MP2");
        assert_eq!(join_names::<&str>(&[]), "");
    }

    #[test]
    fn describes_the_stack_node_of_nand2b() {
        let text = describe_node(Some(&nand2b()), "net1");
        println!("net1: {text}");
        assert_eq!(text, "the stack node net1 between MN1 and MN2");
    }

    #[test]
    fn describes_the_internal_net_of_nand2b() {
        let text = describe_node(Some(&nand2b()), "net2");
        println!("net2: {text}");
        assert_eq!(text, "the internal net net2, which drives the gates of MN1 and MP2");
    }

    #[test]
    fn describes_an_output_and_a_net_without_a_cell() {
        assert_eq!(describe_node(Some(&nand2b()), "Y"), "its output Y");
        assert_eq!(describe_node(None, "net1"), "net net1");
    }

    fn entry(vector: &str, node: &str, polarity: &str) -> Entry {
        Entry {
            vector: vector.to_string(),
            node: node.to_string(),
            polarity: polarity.to_string(),
        }
    }

    fn rows_of(entries: &[Entry]) -> Vec<SetRow> {
        entries
            .iter()
            .map(|listed| {
                let mut found = row(&listed.node, &listed.vector, Some(10.0));
                found.polarity = listed.polarity.clone();
                found
            })
            .collect()
    }

    fn nand2b_listed() -> Vec<Entry> {
        vec![
            entry("A_N=0 B=0", "Y", "n"),
            entry("A_N=0 B=0", "net2", "n"),
            entry("A_N=0 B=0", "net1", "n"),
            entry("A_N=0 B=1", "Y", "p"),
            entry("A_N=0 B=1", "net2", "n"),
        ]
    }

    #[test]
    fn accepts_every_listed_row_in_any_order() {
        let listed = nand2b_listed();
        let mut rows = rows_of(&listed);
        rows.reverse();
        let borrowed: Vec<&SetRow> = rows.iter().collect();
        check_complete("sg13g2_nand2b_1", &listed, &borrowed).unwrap();
    }

    #[test]
    fn names_the_first_missing_row() {
        let listed = nand2b_listed();
        let rows = rows_of(&listed);
        let kept: Vec<&SetRow> = rows.iter().enumerate().filter(|(index, _)| *index != 2 && *index != 3).map(|(_, kept)| kept).collect();
        let error = check_complete("sg13g2_nand2b_1", &listed, &kept).unwrap_err().to_string();
        println!("{error}");
        assert_eq!(error, "sg13g2_nand2b_1 lacks the row (vector A_N=0 B=0, node net1, polarity n), which sharq nodes lists");
        let error = check_complete("sg13g2_nand2b_1", &listed, &[]).unwrap_err().to_string();
        assert!(error.contains("(vector A_N=0 B=0, node Y, polarity n)"), "{error}");
    }

    #[test]
    fn refuses_a_row_that_is_not_listed() {
        let listed = nand2b_listed();
        let mut rows = rows_of(&listed);
        rows[1].polarity = "p".to_string();
        let mut extra = rows_of(&listed);
        extra.extend(rows_of(&[entry("A_N=1 B=0", "net1", "p")]));
        let borrowed: Vec<&SetRow> = extra.iter().collect();
        let error = check_complete("sg13g2_nand2b_1", &listed, &borrowed).unwrap_err().to_string();
        println!("{error}");
        assert_eq!(error, "sg13g2_nand2b_1 has the row (vector A_N=1 B=0, node net1, polarity p), which sharq nodes does not list");

        // A flipped polarity leaves its listed row missing first
        let borrowed: Vec<&SetRow> = rows.iter().collect();
        let error = check_complete("sg13g2_nand2b_1", &listed, &borrowed).unwrap_err().to_string();
        assert!(error.contains("lacks the row (vector A_N=0 B=0, node net2, polarity n)"), "{error}");
    }

    #[test]
    fn refuses_a_row_given_twice() {
        let listed = nand2b_listed();
        let mut rows = rows_of(&listed);
        rows.push(rows[3].clone());
        let borrowed: Vec<&SetRow> = rows.iter().collect();
        let error = check_complete("sg13g2_nand2b_1", &listed, &borrowed).unwrap_err().to_string();
        assert!(error.contains("(vector A_N=0 B=1, node Y, polarity p) twice"), "{error}");
    }

    #[test]
    fn ranks_the_sturdier_cell_first() {
        let mut weak = row("Y", "A=0", Some(3.0));
        weak.cell = "weak".to_string();
        let mut strong = row("Y", "A=0", Some(30.0));
        strong.cell = "strong".to_string();
        let text = corner_section("typ", 1.2, &[weak, strong], &[]).unwrap();
        let first = text.find("| 1 | strong").unwrap();
        let second = text.find("| 2 | weak").unwrap();
        assert!(first < second, "{text}");
    }

    #[test]
    fn settings_name_one_window_a_corner_and_refuse_a_second() {
        let fast = vec![row("Y", "A=0", Some(40.0)), row("Y", "A=1", Some(41.0))];
        let mut slow = vec![row("Y", "A=0", Some(5.0))];
        slow[0].window_ns = 10.9794;
        let columns = vec![("typ_1p20V_25C".to_string(), 1.2, fast.clone()), ("typ_0p60V_25C".to_string(), 0.6, slow.clone())];
        let text = settings_section(&columns).unwrap();
        assert!(text.contains("chain of 4 sg13g2_inv_1 stages"), "{text}");
        assert!(text.contains("collection depth of 2 µm"), "{text}");
        assert!(text.contains("| typ_1p20V_25C | 1.20 | 1 |") && text.contains("| typ_0p60V_25C | 0.60 | 10.9794 |"), "{text}");

        // Two windows at one corner, in either order
        let mut mixed = fast.clone();
        mixed[1].window_ns = 1.5;
        for rows in [mixed.clone(), mixed.into_iter().rev().collect()] {
            let error = settings_section(&[("typ_1p20V_25C".to_string(), 1.2, rows)]).unwrap_err().to_string();
            assert!(error.contains("window at typ_1p20V_25C: 1, 1.5"), "{error}");
        }

        // Two depths
        slow[0].depth = 6;
        let error = settings_section(&[("a".to_string(), 1.2, fast), ("b".to_string(), 0.6, slow)]).unwrap_err().to_string();
        assert!(error.contains("chain depth: 4, 6"), "{error}");
    }
}
