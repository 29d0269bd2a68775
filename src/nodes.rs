//! Strike-sensitive nodes

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::cell::{Cell, Channel, VDD, VSS};
use crate::kit::{self, Corner};
use crate::logic::{Level, conducts};
use crate::operating_point::VectorLevels;
use crate::results;
use crate::study::{Study, measure_all};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Polarity {
    /// Pulls a node at 1 down (current from the node to VSS)
    N,
    /// Pulls a node at 0 up (current from VDD into the node)
    P,
}

impl Polarity {
    pub fn code(self) -> &'static str {
        match self {
            Polarity::N => "n",
            Polarity::P => "p",
        }
    }

    pub fn parse(text: &str) -> Result<Polarity> {
        match text {
            "n" => Ok(Polarity::N),
            "p" => Ok(Polarity::P),
            _ => bail!("polarity {text} is neither n nor p"),
        }
    }
}

impl fmt::Display for Polarity {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.pad(self.code())
    }
}

/// A diffusion that a strike on a node reaches.
#[derive(Debug, Clone, PartialEq)]
pub struct Junction {
    pub device: String,
    pub on: bool,
}

/// One (net, polarity) at a vector, with the junctions that collect the charge.
#[derive(Debug, Clone, PartialEq)]
pub struct Sensitive {
    pub net: String,
    pub polarity: Polarity,
    pub junctions: Vec<Junction>,
}

impl Sensitive {
    pub fn devices_text(&self) -> String {
        self.junctions
            .iter()
            .map(|junction| format!("{}:{}", junction.device, if junction.on { "on" } else { "off" }))
            .collect::<Vec<_>>()
            .join(" ")
    }
}

/// Strike-sensitive nodes of a cell at one vector.
///
/// A reverse-biased junction collects charge whether its transistor is on or off, so
/// every net at 1 that holds an NMOS diffusion takes an n-strike and every net at 0 that
/// holds a PMOS diffusion takes a p-strike. Rails and inputs hold no such junction.
pub fn sensitive(cell: &Cell, levels: &VectorLevels, vdd: f64) -> Result<Vec<Sensitive>> {
    let mut found = Vec::new();
    for net in cell.nets() {
        if net == VDD || net == VSS {
            continue;
        }
        let touching: Vec<_> = cell
            .transistors
            .iter()
            .filter(|t| t.diffusions().contains(&net))
            .collect();
        if touching.is_empty() {
            continue;
        }
        let high = levels.is_high(net, vdd)?;
        let (polarity, channel) = if high { (Polarity::N, Channel::N) } else { (Polarity::P, Channel::P) };
        let junctions: Vec<Junction> = touching
            .iter()
            .filter(|t| t.channel == channel)
            .map(|t| {
                let gate = levels.switch.get(&t.gate).copied().unwrap_or(Level::X);
                Junction {
                    device: t.name.clone(),
                    on: conducts(t.channel, gate).unwrap_or(false),
                }
            })
            .collect();
        if !junctions.is_empty() {
            found.push(Sensitive {
                net: net.to_string(),
                polarity,
                junctions,
            });
        }
    }
    Ok(found)
}

/// A switch level that the operating point contradicts, or a level far from its rail.
#[derive(Debug, Clone, PartialEq)]
pub struct LevelNote {
    pub vector: String,
    pub net: String,
    pub switch: Level,
    pub voltage: f64,
    pub disagrees: bool,
}

/// Compare switch levels with the measured operating point.
///
/// A 0 or 1 on the wrong side of vdd/2 is a disagreement. A level more than 10% of the
/// supply from its rail, and every Z net, is noted with its voltage.
pub fn compare_levels(cell: &Cell, levels: &[VectorLevels], vdd: f64) -> Result<Vec<LevelNote>> {
    let inputs = cell.inputs();
    let mut notes = Vec::new();
    for vector_levels in levels {
        let measured = vector_levels.measured.as_ref().context("no operating point measured")?;
        for (net, voltage) in measured {
            let switch = *vector_levels.switch.get(net).with_context(|| format!("no switch level of {net}"))?;
            let (disagrees, far) = match switch {
                Level::One => (*voltage < vdd / 2.0, *voltage < 0.9 * vdd),
                Level::Zero => (*voltage >= vdd / 2.0, *voltage > 0.1 * vdd),
                Level::Z | Level::X => (false, true),
            };
            if disagrees || far {
                notes.push(LevelNote {
                    vector: vector_levels.vector.label(&inputs),
                    net: net.clone(),
                    switch,
                    voltage: *voltage,
                    disagrees,
                });
            }
        }
    }
    Ok(notes)
}

/// Settings of `sharq nodes`.
pub struct NodesOptions {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub check: Option<PathBuf>,
}

pub fn nodes_command(args: NodesOptions) -> Result<()> {
    let context = Study::open()?;
    let cells = context.cells(&args.cells)?;
    let corner_names = if args.corners.is_empty() && args.check.is_none() {
        vec![context.corners[0].name.clone()]
    } else {
        args.corners.clone()
    };
    let corners = kit::select_corners(&context.corners, &corner_names)?;
    let measured = measure_all(&context, &cells, &corners)?;

    if let Some(report) = args.check {
        return write_level_check(&report, &cells, &corners, &measured);
    }
    for corner in &corners {
        for cell in &cells {
            println!("{} at {} ({} V)", cell.name, corner.name, corner.vdd);
            println!("{:<24} {:<8} {:<8} {:<9} devices", "vector", "node", "strike", "level (V)");
            for levels in &measured[&(cell.name.clone(), corner.name.clone())] {
                for node in sensitive(cell, levels, corner.vdd)? {
                    let voltage = levels.measured.as_ref().and_then(|m| m.get(&node.net)).copied().unwrap_or(f64::NAN);
                    println!(
                        "{:<24} {:<8} {:<8} {:<9.3} {}",
                        levels.vector.label(&cell.inputs()),
                        node.net,
                        node.polarity,
                        voltage,
                        node.devices_text()
                    );
                }
            }
            println!();
        }
    }
    Ok(())
}

fn write_level_check(
    report: &Path,
    cells: &[Cell],
    corners: &[Corner],
    measured: &BTreeMap<(String, String), Vec<VectorLevels>>,
) -> Result<()> {
    let mut text = String::from("# Switch levels against the operating point\n\n");
    text.push_str(&format!("{}; do not edit.\n\n", results::report_stamp("nodes --check")));
    text.push_str("Every net of each cell is compared at every vector with an ngspice operating point. ");
    text.push_str("A disagreement is a 0 or 1 on the wrong side of VDD/2. ");
    text.push_str("Floating (Z) nets and levels more than 10% of the supply from their rail are listed with their voltage; ");
    text.push_str("the strike polarity of such a net follows the measured voltage.\n\n");
    let mut disagreements = 0;
    let mut compared = 0;
    let mut table = String::from("| Corner | Cell | Vector | Net | Switch level | Voltage (V) | Disagrees |\n|---|---|---|---|---|---|---|\n");
    for corner in corners {
        for cell in cells {
            let levels = &measured[&(cell.name.clone(), corner.name.clone())];
            compared += levels.iter().map(|l| l.measured.as_ref().map_or(0, |m| m.len())).sum::<usize>();
            for note in compare_levels(cell, levels, corner.vdd)? {
                disagreements += usize::from(note.disagrees);
                table.push_str(&format!(
                    "| {} | {} | {} | {} | {} | {:.3} | {} |\n",
                    corner.name,
                    cell.name,
                    note.vector,
                    note.net,
                    note.switch,
                    note.voltage,
                    if note.disagrees { "yes" } else { "no" }
                ));
            }
        }
    }
    text.push_str(&format!(
        "{compared} net levels of {} cells at {} corners were compared; {disagreements} disagree.\n\n",
        cells.len(),
        corners.len()
    ));
    text.push_str(&table);
    // Keep the file, and the commit it names, when only the generator line would change
    results::write_report(report, &text, |line| results::is_report_stamp(line, "nodes --check"))?;
    println!("{compared} levels compared, {disagreements} disagreements; see {}", report.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests_support::nand2b;
    use crate::logic::{self, Vector};

    fn switch_only(cell: &Cell, index: usize) -> VectorLevels {
        let vector = Vector::from_index(index, 2);
        VectorLevels {
            switch: logic::evaluate(cell, &vector).unwrap(),
            vector,
            measured: None,
        }
    }

    fn find<'a>(nodes: &'a [Sensitive], net: &str) -> &'a Sensitive {
        nodes.iter().find(|node| node.net == net).unwrap()
    }

    #[test]
    fn an_output_held_high_through_an_on_nmos_still_takes_an_n_strike() {
        // A_N=0 B=0: net2 is 1, so MN1 next to Y is on and MN2 below it is off.
        let cell = nand2b();
        let nodes = sensitive(&cell, &switch_only(&cell, 0), 1.2).unwrap();
        let output = find(&nodes, "Y");
        assert_eq!(output.polarity, Polarity::N);
        assert_eq!(output.devices_text(), "MN1:on");
        assert_eq!(find(&nodes, "net1").devices_text(), "MN1:on MN2:off");
        assert_eq!(find(&nodes, "net2").polarity, Polarity::N);
    }

    #[test]
    fn a_low_output_takes_a_p_strike() {
        let cell = nand2b();
        let nodes = sensitive(&cell, &switch_only(&cell, 1), 1.2).unwrap();
        let output = find(&nodes, "Y");
        assert_eq!(output.polarity, Polarity::P);
        assert_eq!(output.devices_text(), "MP2:off MP0:off");
    }

    #[test]
    fn a_floating_net_needs_its_operating_point() {
        let cell = nand2b();
        let mut levels = switch_only(&cell, 2);
        assert!(sensitive(&cell, &levels, 1.2).is_err());
        let measured = [("Y", 1.2), ("net2", 0.0), ("net1", 0.049)];
        levels.measured = Some(measured.iter().map(|(net, v)| (net.to_string(), *v)).collect());
        let nodes = sensitive(&cell, &levels, 1.2).unwrap();
        assert!(nodes.iter().all(|node| node.net != "net1"));
    }

    #[test]
    fn flags_a_level_on_the_wrong_side() {
        let cell = nand2b();
        let mut levels = switch_only(&cell, 0);
        let measured = [("Y", 1.2), ("net2", 1.2), ("net1", 0.25)];
        levels.measured = Some(measured.iter().map(|(net, v)| (net.to_string(), *v)).collect());
        let notes = compare_levels(&cell, &[levels], 0.6).unwrap();
        assert_eq!(notes.len(), 1);
        assert!(notes[0].disagrees && notes[0].net == "net1");
    }

    #[test]
    fn the_level_check_names_its_build_and_keeps_a_file_of_equal_body() {
        let folder = std::env::temp_dir().join(format!("sharq_nodes_check_{}", std::process::id()));
        let report = folder.join("nodes_check.md");
        write_level_check(&report, &[], &[], &BTreeMap::new()).unwrap();
        let text = std::fs::read_to_string(&report).unwrap();
        let stamp = format!("Generated by `sharq nodes --check` {} from commit {}; do not edit.", env!("CARGO_PKG_VERSION"), crate::results::commit_word());
        assert_eq!(text.lines().nth(2), Some(stamp.as_str()), "{text}");

        // The published form of the line stays when the body is equal
        println!("equal body under the published line");
        let published = text.replace(&stamp, "Generated by `sharq nodes --check`; do not edit.");
        std::fs::write(&report, &published).unwrap();
        write_level_check(&report, &[], &[], &BTreeMap::new()).unwrap();
        assert_eq!(std::fs::read_to_string(&report).unwrap(), published);

        // A changed body takes this binary's line
        println!("changed body");
        std::fs::write(&report, published.replace("0 net levels", "1 net levels")).unwrap();
        write_level_check(&report, &[], &[], &BTreeMap::new()).unwrap();
        let rewritten = std::fs::read_to_string(&report).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        assert_eq!(rewritten, text);
    }
}
