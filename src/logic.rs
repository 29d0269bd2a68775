//! Switch-level evaluation

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

use anyhow::{Result, bail};

use crate::cell::{Cell, Channel, VDD, VSS};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Level {
    Zero,
    One,
    /// Connected to neither rail
    Z,
    /// Connected to both rails
    X,
}

impl fmt::Display for Level {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let text = match self {
            Level::Zero => "0",
            Level::One => "1",
            Level::Z => "Z",
            Level::X => "X",
        };
        f.pad(text)
    }
}

/// Levels of the inputs, in the cell's input pin order.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Vector {
    pub bits: Vec<bool>,
}

impl Vector {
    /// Vector `index` of `width` inputs; the first input is the most significant bit.
    pub fn from_index(index: usize, width: usize) -> Vector {
        Vector {
            bits: (0..width).map(|bit| index >> (width - 1 - bit) & 1 == 1).collect(),
        }
    }

    /// `A_N=0 B=1`
    pub fn label(&self, inputs: &[&str]) -> String {
        inputs
            .iter()
            .zip(&self.bits)
            .map(|(pin, bit)| format!("{pin}={}", u8::from(*bit)))
            .collect::<Vec<_>>()
            .join(" ")
    }
}

/// Every vector of a cell, in index order.
pub fn all_vectors(cell: &Cell) -> Vec<Vector> {
    let width = cell.inputs().len();
    (0..1usize << width).map(|index| Vector::from_index(index, width)).collect()
}

/// Whether a transistor conducts with its gate at `gate`.
pub fn conducts(channel: Channel, gate: Level) -> Option<bool> {
    match (channel, gate) {
        (Channel::N, Level::One) | (Channel::P, Level::Zero) => Some(true),
        (Channel::N, Level::Zero) | (Channel::P, Level::One) => Some(false),
        _ => None,
    }
}

/// Net levels of a cell at a vector.
///
/// Nets are solved one channel-connected group at a time, once the gates of its
/// transistors are known, so multi-stage cells (nand2b, mux2, xor2) resolve in order.
pub fn evaluate(cell: &Cell, vector: &Vector) -> Result<BTreeMap<String, Level>> {
    let mut levels = driven_pins(cell, vector)?;
    let groups = channel_groups(cell);
    let mut pending: Vec<&BTreeSet<String>> = groups.iter().collect();
    while !pending.is_empty() {
        let index = next_ready(cell, &pending, &levels)?;
        let group = pending.remove(index);
        let solved = solve_group(cell, group, &levels)?;
        levels.extend(solved);
    }
    Ok(levels)
}

/// Net levels of a cell whose floating nets may drive gates, once for every level they may hold.
///
/// A stuck-open device can leave a net floating that gates a later stage (net2 of
/// sg13g2_nand2b_1 with MN0 cut). That net keeps the level it held, so the later stage is
/// solved once with it at 0 and once at 1. The floating net itself stays Z in every map.
pub fn evaluate_held(cell: &Cell, vector: &Vector) -> Result<Vec<BTreeMap<String, Level>>> {
    let levels = driven_pins(cell, vector)?;
    let groups = channel_groups(cell);
    let mut found = Vec::new();
    settle_held(cell, groups.iter().collect(), levels, BTreeMap::new(), &mut found)?;
    Ok(found)
}

fn settle_held(
    cell: &Cell,
    mut pending: Vec<&BTreeSet<String>>,
    mut levels: BTreeMap<String, Level>,
    held: BTreeMap<String, Level>,
    found: &mut Vec<BTreeMap<String, Level>>,
) -> Result<()> {
    while !pending.is_empty() {
        let index = next_ready(cell, &pending, &levels)?;

        // Branch on a floating gate whose held level is not chosen yet
        let group = pending[index];
        let open_gate = cell
            .transistors
            .iter()
            .filter(|t| touches(group, t.diffusions()))
            .map(|t| &t.gate)
            .find(|gate| levels[*gate] == Level::Z && !held.contains_key(*gate));
        if let Some(gate) = open_gate {
            for level in [Level::Zero, Level::One] {
                let mut held = held.clone();
                held.insert(gate.clone(), level);
                settle_held(cell, pending.clone(), levels.clone(), held, found)?;
            }
            return Ok(());
        }

        // Solve with held levels on the floating gates
        let mut gates = levels.clone();
        gates.extend(held.iter().map(|(net, level)| (net.clone(), *level)));
        let solved = solve_group(cell, group, &gates)?;
        pending.remove(index);
        levels.extend(solved);
    }
    found.push(levels);
    Ok(())
}

/// The first pending group whose gates all have levels.
fn next_ready(cell: &Cell, pending: &[&BTreeSet<String>], levels: &BTreeMap<String, Level>) -> Result<usize> {
    let ready = pending.iter().position(|group| {
        cell.transistors
            .iter()
            .filter(|t| touches(group, t.diffusions()))
            .all(|t| levels.contains_key(&t.gate))
    });
    let Some(index) = ready else {
        let stuck: Vec<_> = pending.iter().flat_map(|group| group.iter().cloned()).collect();
        bail!("{}: nets {} wait on each other (a loop of gates)", cell.name, stuck.join(" "));
    };
    Ok(index)
}

/// Rails and inputs at a vector.
fn driven_pins(cell: &Cell, vector: &Vector) -> Result<BTreeMap<String, Level>> {
    let inputs = cell.inputs();
    if vector.bits.len() != inputs.len() {
        bail!("{} has {} inputs, the vector {}", cell.name, inputs.len(), vector.bits.len());
    }
    let mut levels: BTreeMap<String, Level> = BTreeMap::new();
    levels.insert(VDD.to_string(), Level::One);
    levels.insert(VSS.to_string(), Level::Zero);
    for (pin, bit) in inputs.iter().zip(&vector.bits) {
        levels.insert(pin.to_string(), if *bit { Level::One } else { Level::Zero });
    }
    Ok(levels)
}

fn touches(group: &BTreeSet<String>, diffusions: [&str; 2]) -> bool {
    diffusions.iter().any(|net| group.contains(*net))
}

/// Non-rail nets joined by source and drain, grouped.
fn channel_groups(cell: &Cell) -> Vec<BTreeSet<String>> {
    let mut groups: Vec<BTreeSet<String>> = Vec::new();
    for transistor in &cell.transistors {
        let nets: BTreeSet<String> = transistor
            .diffusions()
            .iter()
            .filter(|net| **net != VDD && **net != VSS)
            .map(|net| net.to_string())
            .collect();
        if nets.is_empty() {
            continue;
        }
        let (joined, mut rest): (Vec<_>, Vec<_>) = groups.into_iter().partition(|group| !group.is_disjoint(&nets));
        let mut merged = nets;
        for group in joined {
            merged.extend(group);
        }
        rest.push(merged);
        groups = rest;
    }
    groups
}

fn solve_group(cell: &Cell, group: &BTreeSet<String>, levels: &BTreeMap<String, Level>) -> Result<BTreeMap<String, Level>> {
    let mut edges: Vec<(&str, &str)> = Vec::new();
    for transistor in cell.transistors.iter().filter(|t| touches(group, t.diffusions())) {
        match conducts(transistor.channel, levels[&transistor.gate]) {
            Some(true) => edges.push((&transistor.drain, &transistor.source)),
            Some(false) => {}
            None => bail!(
                "{}: gate {} of {} is at {}, so its channel is undetermined",
                cell.name,
                transistor.gate,
                transistor.name,
                levels[&transistor.gate]
            ),
        }
    }
    let to_vdd = reach(VDD, &edges);
    let to_vss = reach(VSS, &edges);
    Ok(group
        .iter()
        .map(|net| {
            let level = match (to_vdd.contains(net.as_str()), to_vss.contains(net.as_str())) {
                (true, false) => Level::One,
                (false, true) => Level::Zero,
                (true, true) => Level::X,
                (false, false) => Level::Z,
            };
            (net.clone(), level)
        })
        .collect())
}

/// Nets that `start` reaches over conducting channels, without passing through the other rail.
fn reach<'a>(start: &'a str, edges: &[(&'a str, &'a str)]) -> BTreeSet<&'a str> {
    let mut seen: BTreeSet<&str> = BTreeSet::from([start]);
    let mut frontier = vec![start];
    while let Some(net) = frontier.pop() {
        if net != start && (net == VDD || net == VSS) {
            continue;
        }
        for (a, b) in edges {
            for (from, to) in [(a, b), (b, a)] {
                if *from == net && seen.insert(to) {
                    frontier.push(to);
                }
            }
        }
    }
    seen
}

/// Output levels at every vector.
pub fn truth_table(cell: &Cell) -> Result<Vec<(Vector, Vec<Level>)>> {
    all_vectors(cell)
        .into_iter()
        .map(|vector| {
            let levels = evaluate(cell, &vector)?;
            let outputs = cell.outputs().iter().map(|pin| levels[*pin]).collect();
            Ok((vector, outputs))
        })
        .collect()
}

/// Sum of products of one output, in Liberty's syntax.
pub fn function(cell: &Cell, output: &str) -> Result<String> {
    let inputs = cell.inputs();
    let index = cell.outputs().iter().position(|pin| *pin == output);
    let Some(index) = index else {
        bail!("{} has no output {output}", cell.name);
    };
    let mut terms = Vec::new();
    for (vector, outputs) in truth_table(cell)? {
        match outputs[index] {
            Level::One => terms.push(
                inputs
                    .iter()
                    .zip(&vector.bits)
                    .map(|(pin, bit)| if *bit { pin.to_string() } else { format!("!{pin}") })
                    .collect::<Vec<_>>()
                    .join("&"),
            ),
            Level::Zero => {}
            level => bail!("{}: {output} is {level} at {}", cell.name, vector.label(&inputs)),
        }
    }
    Ok(match terms.len() {
        0 => "0".to_string(),
        _ => terms.iter().map(|term| format!("({term})")).collect::<Vec<_>>().join("|"),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests_support::nand2b;

    #[test]
    fn nand2b_is_not_a_and_b() {
        let cell = nand2b();
        let table = truth_table(&cell).unwrap();
        let outputs: Vec<Level> = table.iter().map(|(_, out)| out[0]).collect();
        assert_eq!(outputs, [Level::One, Level::Zero, Level::One, Level::One]);
        assert_eq!(function(&cell, "Y").unwrap(), "(!A_N&!B)|(A_N&!B)|(A_N&B)");
    }

    #[test]
    fn a_stack_node_between_two_off_devices_floats() {
        let cell = nand2b();
        let levels = evaluate(&cell, &Vector::from_index(2, 2)).unwrap();
        assert_eq!(levels["net2"], Level::Zero);
        assert_eq!(levels["net1"], Level::Z);
        let levels = evaluate(&cell, &Vector::from_index(0, 2)).unwrap();
        assert_eq!(levels["net1"], Level::One);
    }

    #[test]
    fn a_floating_gate_net_is_solved_both_ways() {
        // MN0 cut at A_N=1 B=1: net2 floats and gates MP2 and MN1, so Y follows its held level
        let cell = nand2b().with_source_cut("MN0").unwrap();
        let vector = Vector::from_index(3, 2);
        assert!(evaluate(&cell, &vector).is_err());
        let maps = evaluate_held(&cell, &vector).unwrap();
        let outputs: Vec<(Level, Level)> = maps.iter().map(|levels| (levels["net2"], levels["Y"])).collect();
        println!("net2 and Y: {outputs:?}");
        assert_eq!(outputs, [(Level::Z, Level::One), (Level::Z, Level::Zero)]);

        // Without a floating gate there is one map, equal to the plain evaluation
        let intact = nand2b();
        let maps = evaluate_held(&intact, &vector).unwrap();
        assert_eq!(maps, [evaluate(&intact, &vector).unwrap()]);
    }

    #[test]
    fn labels_follow_the_pin_order() {
        assert_eq!(Vector::from_index(1, 2).label(&["A_N", "B"]), "A_N=0 B=1");
    }

    #[test]
    fn refuses_a_short_vector() {
        assert!(evaluate(&nand2b(), &Vector::from_index(0, 1)).is_err());
    }
}
