//! Cell model from the kit's CDL and SPICE netlists

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

use anyhow::{Result, bail};

use crate::netlist::{Device, Library, Subckt};

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";

/// The six combinational cells of the study.
pub const STUDY_CELLS: [&str; 6] = [
    "sg13g2_a221oi_1",
    "sg13g2_mux2_1",
    "sg13g2_xor2_1",
    "sg13g2_nor3_2",
    "sg13g2_nand2b_1",
    "sg13g2_inv_8",
];

/// The study's cells that `names` choose, each once, in the order given; all six where none is
/// named. A name outside the study is refused with the list of the six.
pub fn study_cells(names: &[String]) -> Result<Vec<String>> {
    if names.is_empty() {
        return Ok(STUDY_CELLS.iter().map(|name| name.to_string()).collect());
    }
    let mut chosen: Vec<String> = Vec::new();
    for name in names {
        if !STUDY_CELLS.contains(&name.as_str()) {
            bail!("{name} is not a cell of the study, whose cells are {}", STUDY_CELLS.join(", "));
        }
        if !chosen.contains(name) {
            chosen.push(name.clone());
        }
    }
    Ok(chosen)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Supply,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Channel {
    N,
    P,
}

impl Channel {
    pub fn model(self) -> &'static str {
        match self {
            Channel::N => "sg13_lv_nmos",
            Channel::P => "sg13_lv_pmos",
        }
    }
}

/// One transistor with sizes from the CDL and junctions from the SPICE netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    /// The CDL name, such as MN0
    pub name: String,
    pub channel: Channel,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub w: f64,
    pub l: f64,
    pub ng: f64,
    pub m: f64,
    pub ad: f64,
    pub as_: f64,
    pub pd: f64,
    pub ps: f64,
}

impl Transistor {
    /// Drain and source, the two diffusion terminals.
    pub fn diffusions(&self) -> [&str; 2] {
        [&self.drain, &self.source]
    }
}

/// Capacitance per unit of gate area, junction area, junction perimeter and width.
struct UnitCapacitance {
    /// F/m²
    gate: f64,
    /// F/m²
    area: f64,
    /// F/m
    perimeter: f64,
    /// F/m of width, at each diffusion
    overlap: f64,
}

impl UnitCapacitance {
    fn of(channel: Channel) -> UnitCapacitance {
        match channel {
            Channel::N => UnitCapacitance { gate: 10.1e-3, area: 0.83e-3, perimeter: 0.022e-9, overlap: 0.58e-9 },
            Channel::P => UnitCapacitance { gate: 9.4e-3, area: 0.72e-3, perimeter: 0.030e-9, overlap: 0.42e-9 },
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub pins: Vec<Pin>,
    pub transistors: Vec<Transistor>,
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

fn channel_of(device: &Device) -> Option<Channel> {
    match device.model.as_str() {
        "sg13_lv_nmos" => Some(Channel::N),
        "sg13_lv_pmos" => Some(Channel::P),
        _ => None,
    }
}

fn required(device: &Device, name: &str, file: &str) -> Result<f64> {
    match device.param(name) {
        Some(value) => Ok(value),
        None => bail!("{file}:{}: {} has no {name}", device.line, device.name),
    }
}

impl Cell {
    /// Build a cell from both netlists, refusing any disagreement between them.
    pub fn load(cdl: &Library, spice: &Library, name: &str) -> Result<Cell> {
        let cdl_file = cdl.file.display().to_string();
        let spice_file = spice.file.display().to_string();
        let Some(schematic) = cdl.get(name) else {
            bail!("{cdl_file}: cell {name} is missing");
        };
        let Some(simulated) = spice.get(name) else {
            bail!("{spice_file}: cell {name} is missing");
        };
        if schematic.pins != simulated.pins {
            bail!(
                "{spice_file}:{}: pins of {name} are {} but {cdl_file}:{} gives {}",
                simulated.line,
                simulated.pins.join(" "),
                schematic.line,
                schematic.pins.join(" ")
            );
        }
        let pins = pin_directions(schematic, &cdl_file)?;

        // Match devices by name without the element letter
        let spice_by_key: BTreeMap<&str, &Device> =
            simulated.devices.iter().map(|device| (device.key(), device)).collect();
        let cdl_keys: BTreeSet<&str> = schematic.devices.iter().map(Device::key).collect();
        if let Some(extra) = simulated.devices.iter().find(|device| !cdl_keys.contains(device.key())) {
            bail!("{spice_file}:{}: device {} of {name} has no counterpart in {cdl_file}", extra.line, extra.name);
        }

        let mut transistors = Vec::new();
        for device in &schematic.devices {
            let Some(twin) = spice_by_key.get(device.key()) else {
                bail!("{cdl_file}:{}: device {} of {name} has no counterpart in {spice_file}", device.line, device.name);
            };
            let Some(channel) = channel_of(device) else {
                bail!("{cdl_file}:{}: device {} of {name} is a {}, which sharq does not model", device.line, device.name, device.model);
            };
            if twin.model != device.model {
                bail!("{spice_file}:{}: {} is a {} but the CDL gives {}", twin.line, twin.name, twin.model, device.model);
            }
            if device.nodes.len() != 4 || twin.nodes != device.nodes {
                bail!(
                    "{spice_file}:{}: terminals of {} are {} but {cdl_file}:{} gives {}",
                    twin.line,
                    twin.name,
                    twin.nodes.join(" "),
                    device.line,
                    device.nodes.join(" ")
                );
            }
            for key in ["w", "l", "ng", "m"] {
                let left = required(device, key, &cdl_file)?;
                let right = required(twin, key, &spice_file)?;
                if !same(left, right) {
                    bail!("{spice_file}:{}: {} has {key}={right:e} but {cdl_file}:{} gives {left:e}", twin.line, twin.name, device.line);
                }
            }
            transistors.push(Transistor {
                name: device.name.clone(),
                channel,
                drain: device.nodes[0].clone(),
                gate: device.nodes[1].clone(),
                source: device.nodes[2].clone(),
                bulk: device.nodes[3].clone(),
                w: required(device, "w", &cdl_file)?,
                l: required(device, "l", &cdl_file)?,
                ng: required(device, "ng", &cdl_file)?,
                m: required(device, "m", &cdl_file)?,
                ad: required(twin, "ad", &spice_file)?,
                as_: required(twin, "as", &spice_file)?,
                pd: required(twin, "pd", &spice_file)?,
                ps: required(twin, "ps", &spice_file)?,
            });
        }
        Ok(Cell {
            name: name.to_string(),
            pins,
            transistors,
        })
    }

    pub fn inputs(&self) -> Vec<&str> {
        self.pins_of(Direction::Input)
    }

    pub fn outputs(&self) -> Vec<&str> {
        self.pins_of(Direction::Output)
    }

    fn pins_of(&self, direction: Direction) -> Vec<&str> {
        self.pins
            .iter()
            .filter(|pin| pin.direction == direction)
            .map(|pin| pin.name.as_str())
            .collect()
    }

    /// Every net in first-seen order, rails included.
    pub fn nets(&self) -> Vec<&str> {
        let mut nets: Vec<&str> = self.pins.iter().map(|pin| pin.name.as_str()).collect();
        for transistor in &self.transistors {
            for net in [&transistor.drain, &transistor.gate, &transistor.source] {
                if !nets.contains(&net.as_str()) {
                    nets.push(net);
                }
            }
        }
        nets
    }

    /// Capacitance of a net (F) from the netlist's geometry, for the start of a search.
    ///
    /// The per-unit values come from one ngspice probe of sg13_lv devices at tt, 25 C, charged
    /// over 0 to 1.2 V, so the estimate is rough at other supplies. It only places the
    /// first charge of a bracket, never a published number.
    pub fn net_capacitance(&self, net: &str) -> f64 {
        let mut total = 0.0;
        for t in &self.transistors {
            let unit = UnitCapacitance::of(t.channel);
            if t.gate == net {
                total += unit.gate * t.w * t.l * t.m;
            }
            if t.drain == net {
                total += (unit.area * t.ad + unit.perimeter * t.pd + unit.overlap * t.w) * t.m;
            }
            if t.source == net {
                total += (unit.area * t.as_ + unit.perimeter * t.ps + unit.overlap * t.w) * t.m;
            }
        }
        total
    }

    /// A copy with the gate of `device` tied to the rail that turns it on (VDD for an NMOS, VSS for a PMOS).
    pub fn with_gate_on(&self, device: &str) -> Result<Cell> {
        let mut faulty = self.clone();
        let Some(transistor) = faulty.transistors.iter_mut().find(|t| t.name == device) else {
            bail!("{} has no device {device}", self.name);
        };
        transistor.gate = match transistor.channel {
            Channel::N => VDD.to_string(),
            Channel::P => VSS.to_string(),
        };
        Ok(faulty)
    }

    /// A copy with one device stuck open: its source moves onto a private node of its own.
    ///
    /// The gate and the drain junction stay where they were, so the device loads its nets
    /// as before but its channel connects the drain to nothing.
    pub fn with_source_cut(&self, device: &str) -> Result<Cell> {
        let Some(index) = self.transistors.iter().position(|t| t.name == device) else {
            let known: Vec<&str> = self.transistors.iter().map(|t| t.name.as_str()).collect();
            bail!("{} has no device {device}; its devices are {}", self.name, known.join(" "));
        };
        let private = open_node(device);
        if self.nets().contains(&private.as_str()) {
            bail!("{} already has a net named {private}", self.name);
        }
        let mut faulty = self.clone();
        faulty.transistors[index].source = private;
        Ok(faulty)
    }

    /// One X line per transistor; `net` names each cell net in the deck.
    pub fn emit(&self, instance: &str, net: &dyn Fn(&str) -> String) -> String {
        let mut text = String::new();
        for t in &self.transistors {
            writeln!(
                text,
                "X{instance}_{} {} {} {} {} {} w={:e} l={:e} ng={} m={} ad={:e} as={:e} pd={:e} ps={:e}",
                t.name,
                net(&t.drain),
                net(&t.gate),
                net(&t.source),
                net(&t.bulk),
                t.channel.model(),
                t.w,
                t.l,
                t.ng,
                t.m,
                t.ad,
                t.as_,
                t.pd,
                t.ps
            )
            .expect("write to a string");
        }
        text
    }
}

/// The private node that a stuck-open device's source is moved onto.
pub fn open_node(device: &str) -> String {
    format!("open_{device}")
}

/// Rails keep their names; every other net is prefixed by the instance.
pub fn flat_net(instance: &str, net: &str) -> String {
    if net == VDD || net == VSS {
        net.to_string()
    } else {
        format!("{instance}_{net}")
    }
}

fn pin_directions(schematic: &Subckt, file: &str) -> Result<Vec<Pin>> {
    let mut pins = Vec::new();
    for pin in &schematic.pins {
        let Some((_, code)) = schematic.pininfo.iter().find(|(name, _)| name == pin) else {
            bail!("{file}:{}: pin {pin} of {} has no *.PININFO direction", schematic.line, schematic.name);
        };
        let direction = match (code, pin.as_str()) {
            ('I', _) => Direction::Input,
            ('O', _) => Direction::Output,
            ('B', VDD | VSS) => Direction::Supply,
            _ => bail!("{file}:{}: pin {pin} of {} has direction {code}, which sharq does not model", schematic.line, schematic.name),
        };
        pins.push(Pin {
            name: pin.clone(),
            direction,
        });
    }
    Ok(pins)
}

#[cfg(test)]
pub mod tests_support {
    use super::*;
    use crate::netlist::{Library, parse_text};
    use std::path::PathBuf;

    /// sg13g2_nand2b_1 as the kit draws it, for unit tests
    pub fn nand2b() -> Cell {
        let cdl = ".SUBCKT nand2b Y A_N B VDD VSS\n*.PININFO A_N:I B:I Y:O VDD:B VSS:B\nMP2 Y net2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1\nMP1 net2 A_N VDD VDD sg13_lv_pmos m=1 w=840n l=130n ng=1\nMP0 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n ng=1\nMN1 Y net2 net1 VSS sg13_lv_nmos m=1 w=740n l=130n ng=1\nMN0 net2 A_N VSS VSS sg13_lv_nmos m=1 w=550n l=130n ng=1\nMN2 net1 B VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1\n.ENDS\n";
        let spice = cdl
            .replace("*.PININFO A_N:I B:I Y:O VDD:B VSS:B\n", "")
            .replace("\nM", "\nX")
            .replace("ng=1", "ng=1 ad=1e-13 as=1e-13 pd=1e-6 ps=1e-6");
        let library = |text: &str, file: &str| Library {
            file: PathBuf::from(file),
            subckts: parse_text(text, file).unwrap(),
        };
        Cell::load(&library(cdl, "case.cdl"), &library(&spice, "case.spice"), "nand2b").unwrap()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn study_cells_are_chosen_once_each_and_others_refused_with_the_list() {
        assert_eq!(study_cells(&[]).unwrap(), STUDY_CELLS);
        let twice = ["sg13g2_inv_8".to_string(), "sg13g2_xor2_1".to_string(), "sg13g2_inv_8".to_string()];
        assert_eq!(study_cells(&twice).unwrap(), ["sg13g2_inv_8", "sg13g2_xor2_1"]);
        let error = study_cells(&["foo".to_string()]).unwrap_err().to_string();
        assert!(error.starts_with("foo is not a cell of the study, whose cells are sg13g2_a221oi_1, sg13g2_mux2_1"), "{error}");
        assert!(study_cells(&["sg13g2_nand2_1".to_string()]).is_err());
    }
    use crate::netlist::parse_text;
    use std::path::PathBuf;

    const CDL: &str = ".SUBCKT inv Y A VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\nMP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n.ENDS\n";
    const SPICE: &str = ".subckt inv Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1\nXP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1\n.ends\n";

    fn library(text: &str, file: &str) -> Library {
        Library {
            file: PathBuf::from(file),
            subckts: parse_text(text, file).unwrap(),
        }
    }

    fn load(cdl: &str, spice: &str) -> Result<Cell> {
        Cell::load(&library(cdl, "a.cdl"), &library(spice, "a.spice"), "inv")
    }

    #[test]
    fn net_capacitance_adds_junctions_overlap_and_gates() {
        // Y: NMOS 0.2088 + 0.0475 + 0.4292 fF, PMOS 0.2742 + 0.0876 + 0.4704 fF
        // A: gates 10.1 fF/um2 x 0.740 x 0.130 + 9.4 fF/um2 x 1.12 x 0.130
        let cell = load(CDL, SPICE).unwrap();
        let output = cell.net_capacitance("Y") * 1e15;
        let input = cell.net_capacitance("A") * 1e15;
        println!("inv: Y {output:.4} fF, A {input:.4} fF");
        assert!((output - 1.5177).abs() < 0.001, "{output}");
        assert!((input - 2.3402).abs() < 0.001, "{input}");
        assert_eq!(cell.net_capacitance("nowhere"), 0.0);
    }

    #[test]
    fn joins_sizes_and_junctions() {
        let cell = load(CDL, SPICE).unwrap();
        assert_eq!(cell.inputs(), ["A"]);
        assert_eq!(cell.outputs(), ["Y"]);
        let nmos = &cell.transistors[0];
        assert_eq!(nmos.name, "MN0");
        assert_eq!(nmos.w, 740e-9);
        assert_eq!(nmos.ad, 2.516e-13);
    }

    #[test]
    fn refuses_a_width_mismatch() {
        let spice = SPICE.replace("w=740.00n", "w=741.00n");
        let error = load(CDL, &spice).unwrap_err().to_string();
        assert!(error.starts_with("a.spice:2:") && error.contains("w="), "{error}");
    }

    #[test]
    fn refuses_a_length_or_finger_mismatch() {
        assert!(load(CDL, &SPICE.replacen("l=130.00n", "l=260.00n", 1)).is_err());
        assert!(load(CDL, &SPICE.replacen("ng=1", "ng=2", 1)).is_err());
    }

    #[test]
    fn refuses_a_terminal_mismatch() {
        let spice = SPICE.replace("XN0 Y A VSS VSS", "XN0 A Y VSS VSS");
        let error = load(CDL, &spice).unwrap_err().to_string();
        assert!(error.contains("terminals"), "{error}");
    }

    #[test]
    fn refuses_a_missing_cell_or_device() {
        let other = CDL.replace(".SUBCKT inv", ".SUBCKT buf");
        assert!(load(&other, SPICE).unwrap_err().to_string().contains("a.cdl: cell inv is missing"));
        let spice = SPICE.replace("XP0", "XP9");
        assert!(load(CDL, &spice).is_err());
    }

    #[test]
    fn refuses_a_missing_junction() {
        let spice = SPICE.replacen(" ad=2.516e-13", "", 1);
        let error = load(CDL, &spice).unwrap_err().to_string();
        assert!(error.contains("has no ad"), "{error}");
    }

    /// Terminals of every emitted X line, by device name.
    fn terminals(text: &str) -> Vec<(String, Vec<String>)> {
        text.lines()
            .map(|line| {
                let fields: Vec<&str> = line.split_whitespace().collect();
                (fields[0].to_string(), fields[1..5].iter().map(|field| field.to_string()).collect())
            })
            .collect()
    }

    #[test]
    fn a_cut_source_touches_only_its_own_device() {
        let cell = tests_support::nand2b();
        let net = |net: &str| flat_net("dut", net);
        let intact = terminals(&cell.emit("dut", &net));
        for device in ["MN1", "MP0"] {
            let faulty = cell.with_source_cut(device).unwrap();
            let cut = terminals(&faulty.emit("dut", &net));
            let private = net(&open_node(device));
            let touching: Vec<_> = cut.iter().filter(|(_, nodes)| nodes.contains(&private)).collect();
            println!("{device}: {private} on {:?}", touching);
            assert_eq!(touching.len(), 1);
            assert_eq!(touching[0].0, format!("Xdut_{device}"));
            assert_eq!(touching[0].1.iter().filter(|node| **node == private).count(), 1);
            assert_eq!(touching[0].1[2], private);
            for ((name, before), (_, after)) in intact.iter().zip(&cut) {
                if *name == format!("Xdut_{device}") {
                    assert_eq!([&before[0], &before[1], &before[3]], [&after[0], &after[1], &after[3]]);
                } else {
                    assert_eq!(before, after);
                }
            }
        }
    }

    #[test]
    fn refuses_to_cut_an_unknown_device() {
        let cell = tests_support::nand2b();
        let error = cell.with_source_cut("MN7").unwrap_err().to_string();
        assert!(error.contains("no device MN7"), "{error}");
    }

    #[test]
    fn stuck_on_ties_the_gate_to_its_on_rail() {
        let cell = tests_support::nand2b();
        let nmos = cell.with_gate_on("MN2").unwrap();
        let pmos = cell.with_gate_on("MP0").unwrap();
        let gate = |cell: &Cell, name: &str| cell.transistors.iter().find(|t| t.name == name).unwrap().gate.clone();
        println!("MN2 gate {}, MP0 gate {}", gate(&nmos, "MN2"), gate(&pmos, "MP0"));
        assert_eq!(gate(&nmos, "MN2"), VDD);
        assert_eq!(gate(&pmos, "MP0"), VSS);

        // Leave every other device and the original cell as drawn
        for (faulty, device) in [(&nmos, "MN2"), (&pmos, "MP0")] {
            for (before, after) in cell.transistors.iter().zip(&faulty.transistors) {
                if before.name != device {
                    assert_eq!(before, after);
                }
            }
        }
        assert_eq!(gate(&cell, "MN2"), "B");
        assert_eq!(gate(&cell, "MP0"), "B");
    }

    #[test]
    fn stuck_on_refuses_an_unknown_device() {
        let error = tests_support::nand2b().with_gate_on("MN9").unwrap_err().to_string();
        assert_eq!(error, "nand2b has no device MN9");
    }

    #[test]
    fn emits_flat_lines() {
        let cell = load(CDL, SPICE).unwrap();
        let text = cell.emit("dut", &|net| flat_net("dut", net));
        assert!(text.starts_with("Xdut_MN0 dut_Y dut_A VSS VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7"), "{text}");
    }
}
