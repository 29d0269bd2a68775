//! Ranking and weak spots

use std::fmt::Write;

use anyhow::{Result, bail};

use crate::cell::{Cell, Channel, VDD, VSS};
use crate::logic::{self, Vector, conducts};
use crate::set::{SetRow, Status, by_cell};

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

/// How a net of the cell reads in a sentence.
pub fn describe_node(cell: Option<&Cell>, node: &str) -> String {
    let Some(cell) = cell else {
        return format!("net {node}");
    };
    if cell.outputs().contains(&node) {
        return format!("its output {node}");
    }
    let gates: Vec<&str> = cell
        .transistors
        .iter()
        .filter(|t| t.gate == node)
        .map(|t| t.name.as_str())
        .collect();
    if gates.is_empty() {
        let stack: Vec<&str> = cell
            .transistors
            .iter()
            .filter(|t| t.diffusions().contains(&node))
            .map(|t| t.name.as_str())
            .collect();
        format!("the stack node {node} between {}", stack.join(" and "))
    } else {
        format!("the internal net {node}, which drives the gates of {}", gates.join(" and "))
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

/// The conducting transistors that hold `node` at its rail against the strike.
pub fn restoring_devices(cell: &Cell, vector: &Vector, node: &str, held_high: bool) -> Result<Vec<String>> {
    let levels = logic::evaluate(cell, vector)?;
    let (channel, rail) = if held_high { (Channel::P, VDD) } else { (Channel::N, VSS) };
    let on: Vec<_> = cell
        .transistors
        .iter()
        .filter(|t| t.channel == channel && conducts(t.channel, levels[&t.gate]) == Some(true))
        .collect();

    // Walk from the node to the rail over conducting channels
    let mut reached = vec![node.to_string()];
    let mut used: Vec<String> = Vec::new();
    let mut grew = true;
    while grew {
        grew = false;
        for t in &on {
            let [a, b] = t.diffusions();
            for (from, to) in [(a, b), (b, a)] {
                if reached.iter().any(|net| net == from) && from != rail && !used.contains(&t.name) {
                    used.push(t.name.clone());
                    if !reached.iter().any(|net| net == to) {
                        reached.push(to.to_string());
                    }
                    grew = true;
                }
            }
        }
    }
    if !reached.iter().any(|net| net == rail) {
        return Ok(Vec::new());
    }
    Ok(used)
}

fn holding_phrase(cell: &Cell, row: &SetRow) -> String {
    let held_high = row.polarity == "n";
    let Ok(vector) = parse_vector(cell, &row.vector) else {
        return String::new();
    };
    let devices = restoring_devices(cell, &vector, &row.node, held_high).unwrap_or_default();
    let kind = if held_high { "PMOS" } else { "NMOS" };
    let level = if held_high { "high" } else { "low" };
    match devices.len() {
        0 => format!(" while no conducting {kind} holds it {level}"),
        1 => format!(" against the single {kind} {} that holds it {level}", devices[0]),
        _ => format!(" against the {kind} devices {} that hold it {level}", devices.join(" and ")),
    }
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
        let edge = if worst.polarity == "n" { "falling" } else { "rising" };
        let holding = cell.map(|cell| holding_phrase(cell, worst)).unwrap_or_default();
        writeln!(
            text,
            "- {name} is weakest at {} with {}, where a {edge} strike of {:.2} fC flips the chain{holding}.",
            describe_node(cell, &worst.node),
            worst.vector,
            worst.qcrit_fc.unwrap_or(0.0)
        )?;
    }
    writeln!(text)?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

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
        let cell = crate::cell::tests_support::nand2b();
        let low = parse_vector(&cell, "A_N=0 B=1").unwrap();
        assert_eq!(restoring_devices(&cell, &low, "Y", false).unwrap(), ["MN1", "MN2"]);
        let high = parse_vector(&cell, "A_N=1 B=0").unwrap();
        assert_eq!(restoring_devices(&cell, &high, "Y", true).unwrap(), ["MP2", "MP0"]);
        assert!(parse_vector(&cell, "A_N=0").is_err());
        assert!(parse_vector(&cell, "B=0 A_N=1").is_err());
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
}
