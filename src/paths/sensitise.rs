//! Logic simulation of a mapped design and the side vectors of a path

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use crate::liberty::arcs::Edge;
use crate::liberty::function;
use crate::paths::library::{CellLibrary, PinDirection};
use crate::paths::sta::ReportedPath;
use crate::paths::verilog::{Module, Net, PortDirection};

/// Side inputs of one design at most, so that a search stays within 65,536 vectors.
pub const SIDE_INPUT_LIMIT: usize = 16;

/// One instance ready to evaluate: its functions and the nets of its pins.
#[derive(Debug, Clone)]
struct Gate {
    inputs: Vec<(String, Net)>,
    /// (function, output net) of every output
    outputs: Vec<(String, Net)>,
}

/// The design's gates in an order in which each is evaluated after its drivers.
#[derive(Debug, Clone)]
pub struct Logic {
    gates: Vec<Gate>,
    inputs: Vec<(String, Net)>,
}

/// Levels of every net.
pub type Levels = BTreeMap<Net, bool>;

impl Logic {
    /// Check every instance against its library cell and order the gates.
    pub fn new(module: &Module, library: &CellLibrary) -> Result<Logic> {
        let mut gates = Vec::new();
        let mut drivers: BTreeMap<Net, String> = BTreeMap::new();
        let inputs: Vec<(String, Net)> = module.inputs().iter().map(|port| (port.name.clone(), port.net.clone())).collect();
        for (name, net) in &inputs {
            drivers.insert(net.clone(), format!("input {name}"));
        }
        for instance in &module.instances {
            let cell = library.cell(&instance.cell).with_context(|| format!("line {}: instance {} is a {}, which the library lacks", instance.line, instance.name, instance.cell))?;
            for (pin, _) in &instance.connections {
                if cell.pin(pin).is_none() {
                    bail!("line {}: {} has no pin {pin} (instance {})", instance.line, cell.name, instance.name);
                }
            }
            let mut gate = Gate { inputs: Vec::new(), outputs: Vec::new() };
            for pin in &cell.pins {
                let net = instance.net_of(&pin.name).with_context(|| format!("line {}: pin {} of instance {} is not connected", instance.line, pin.name, instance.name))?;
                match pin.direction {
                    PinDirection::Input => gate.inputs.push((pin.name.clone(), net.clone())),
                    PinDirection::Output => {
                        let function = pin.function.clone().with_context(|| format!("{} pin {} has no function", cell.name, pin.name))?;
                        if let Net::Constant(_) = net {
                            bail!("line {}: output {} of instance {} is tied to a constant", instance.line, pin.name, instance.name);
                        }
                        if let Some(other) = drivers.insert(net.clone(), format!("instance {}", instance.name)) {
                            bail!("line {}: net {} is driven by {other} and by instance {}", instance.line, net.label(), instance.name);
                        }
                        gate.outputs.push((function, net.clone()));
                    }
                }
            }
            gates.push(gate);
        }

        // Order the gates after their drivers
        let mut known: Vec<Net> = inputs.iter().map(|(_, net)| net.clone()).collect();
        let ready = |gate: &Gate, known: &[Net]| gate.inputs.iter().all(|(_, net)| matches!(net, Net::Constant(_)) || known.contains(net));
        let mut ordered = Vec::new();
        let mut waiting = gates;
        while !waiting.is_empty() {
            let (now, later): (Vec<Gate>, Vec<Gate>) = waiting.into_iter().partition(|gate| ready(gate, &known));
            if now.is_empty() {
                let stuck: Vec<String> = later.iter().flat_map(|gate| gate.inputs.iter()).filter(|(_, net)| !known.contains(net) && !drivers.contains_key(net)).map(|(_, net)| net.label()).collect();
                match stuck.first() {
                    Some(net) => bail!("net {net} has no driver"),
                    None => bail!("the design holds a combinational loop"),
                }
            }
            for gate in &now {
                known.extend(gate.outputs.iter().map(|(_, net)| net.clone()));
            }
            ordered.extend(now);
            waiting = later;
        }
        for port in module.outputs() {
            if matches!(port.net, Net::Named(_)) && !drivers.contains_key(&port.net) {
                bail!("output {} has no driver", port.name);
            }
        }
        Ok(Logic { gates: ordered, inputs })
    }

    /// Every net's level with the input ports at `levels`.
    pub fn evaluate(&self, levels: &BTreeMap<String, bool>) -> Result<Levels> {
        let mut nets = Levels::new();
        for (name, net) in &self.inputs {
            let level = levels.get(name).with_context(|| format!("input {name} has no level"))?;
            nets.insert(net.clone(), *level);
        }
        for gate in &self.gates {
            let level_of = |net: &Net| match net {
                Net::Constant(level) => Some(*level),
                named => nets.get(named).copied(),
            };
            let pins: Vec<(&str, bool)> = gate.inputs.iter().map(|(pin, net)| (pin.as_str(), level_of(net).expect("gates are ordered"))).collect();
            let mut values = Vec::new();
            for (text, net) in &gate.outputs {
                let value = function::evaluate(text, &|name| pins.iter().find(|(pin, _)| *pin == name).map(|(_, level)| *level))?;
                values.push((net.clone(), value));
            }
            nets.extend(values);
        }
        Ok(nets)
    }
}

/// Levels of the side inputs, in port order.
pub type Vector = Vec<(String, bool)>;

pub fn vector_label(vector: &Vector) -> String {
    vector.iter().map(|(port, level)| format!("{port}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

fn level_of(levels: &Levels, net: &Net) -> Result<bool> {
    match net {
        Net::Constant(level) => Ok(*level),
        named => levels.get(named).copied().with_context(|| format!("net {} has no level", named.label())),
    }
}

/// Whether a net goes from `before` to `after` with `edge`.
fn moves(before: bool, after: bool, edge: Edge) -> bool {
    match edge {
        Edge::Rise => !before && after,
        Edge::Fall => before && !after,
    }
}

/// Why a side vector does not carry the edge along exactly the path's pins, or None if it does.
pub fn blocking_reason(module: &Module, library: &CellLibrary, logic: &Logic, path: &ReportedPath, side: &Vector) -> Result<Option<String>> {
    let mut levels: BTreeMap<String, bool> = side.iter().cloned().collect();
    let initial = path.start_edge == Edge::Fall;
    levels.insert(path.start.clone(), initial);
    let before = logic.evaluate(&levels)?;
    levels.insert(path.start.clone(), !initial);
    let after = logic.evaluate(&levels)?;
    for arc in &path.arcs {
        let instance = module.instance(&arc.instance).with_context(|| format!("the path passes {}, which the netlist lacks", arc.instance))?;
        let cell = library.cell(&instance.cell).with_context(|| format!("the library lacks {}", instance.cell))?;
        for (pin, net) in &instance.connections {
            let input = cell.pin(pin).is_some_and(|found| found.direction == PinDirection::Input);
            let (from, to) = (level_of(&before, net)?, level_of(&after, net)?);
            let wanted = if *pin == arc.input_pin {
                Some(arc.input_edge)
            } else if *pin == arc.output_pin {
                Some(arc.output_edge)
            } else {
                None
            };
            match wanted {
                Some(edge) if !moves(from, to, edge) => return Ok(Some(format!("{}/{pin} does not {}", arc.instance, edge.name()))),
                None if from != to && input => return Ok(Some(format!("side pin {}/{pin} switches too", arc.instance))),
                _ => {}
            }
        }
    }
    Ok(None)
}

/// Check that the reported path runs along the netlist's nets from its start port to its end port.
pub fn check_connected(module: &Module, path: &ReportedPath) -> Result<()> {
    let start = module.port(&path.start).with_context(|| format!("the path starts at {}, which is no port", path.start))?;
    if start.direction != PortDirection::Input {
        bail!("the path starts at {}, which is no input", path.start);
    }
    let mut net = start.net.clone();
    for arc in &path.arcs {
        let instance = module.instance(&arc.instance).with_context(|| format!("the path passes {}, which the netlist lacks", arc.instance))?;
        if instance.cell != arc.cell {
            bail!("the path calls {} a {}, but the netlist has a {}", arc.instance, arc.cell, instance.cell);
        }
        if instance.net_of(&arc.input_pin) != Some(&net) {
            bail!("{}/{} is not on net {}", arc.instance, arc.input_pin, net.label());
        }
        net = instance.net_of(&arc.output_pin).with_context(|| format!("{} has no pin {}", arc.instance, arc.output_pin))?.clone();
    }
    let end = module.port(&path.end).with_context(|| format!("the path ends at {}, which is no port", path.end))?;
    if end.direction != PortDirection::Output || end.net != net {
        bail!("the path ends at {}, which is not the output on net {}", path.end, net.label());
    }
    Ok(())
}

/// Every side vector, in counting order with the first side input as the most significant bit,
/// that carries the path's edge along exactly its pins.
pub fn sensitising_vectors(module: &Module, library: &CellLibrary, logic: &Logic, path: &ReportedPath) -> Result<Vec<Vector>> {
    check_connected(module, path)?;
    let side: Vec<String> = module.inputs().iter().map(|port| port.name.clone()).filter(|name| *name != path.start).collect();
    if side.len() > SIDE_INPUT_LIMIT {
        bail!("{} side inputs, more than the {SIDE_INPUT_LIMIT} that the search takes", side.len());
    }
    let mut kept = Vec::new();
    for index in 0..1usize << side.len() {
        let vector: Vector = side.iter().enumerate().map(|(bit, name)| (name.clone(), index >> (side.len() - 1 - bit) & 1 == 1)).collect();
        if blocking_reason(module, library, logic, path, &vector)?.is_none() {
            kept.push(vector);
        }
    }
    Ok(kept)
}

/// The index of the largest delay, the first one on a tie; None for no delays.
pub fn slowest(delays: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, delay) in delays.iter().enumerate() {
        if best.is_none_or(|found| *delay > delays[found]) {
            best = Some(index);
        }
    }
    best
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_slowest_vector_wins_in_either_order_and_a_tie_goes_to_the_first() {
        assert_eq!(slowest(&[1.0, 2.0]), Some(1));
        assert_eq!(slowest(&[2.0, 1.0]), Some(0));
        assert_eq!(slowest(&[3.0, 5.0, 5.0]), Some(1));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn an_edge_moves_only_in_its_own_direction() {
        assert!(moves(false, true, Edge::Rise) && !moves(true, false, Edge::Rise) && !moves(true, true, Edge::Rise));
        assert!(moves(true, false, Edge::Fall) && !moves(false, true, Edge::Fall) && !moves(false, false, Edge::Fall));
    }
}
