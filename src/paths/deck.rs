//! ngspice decks of timed paths

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::cell::{VDD, VSS};
use crate::deck;
use crate::kit::{Corner, Kit};
use crate::liberty::arcs::Edge;
use crate::liberty::bench::{STEP_PASSES, STEP_SLACK, Settings, Thresholds};
use crate::netlist::{Library, Subckt};
use crate::paths::sensitise::Vector;
use crate::paths::sta::ReportedPath;
use crate::paths::verilog::{Instance, Module, Net};
use crate::run::{self, Job};

pub const TEMPLATE: &str = include_str!("../../templates/path.sp");

/// Time at which the start's ramp begins (s).
pub const EDGE_START: f64 = 20e-12;

/// Names of the deck that no net may take.
const RESERVED: [&str; 4] = ["vdd", "vss", "0", "gnd"];

/// The SPICE node of every net of a design. ngspice folds case, so names are lowered, and
/// characters other than letters, digits and `_` become `_`; two nets that meet are refused.
#[derive(Debug, Clone)]
pub struct Nodes {
    names: BTreeMap<Net, String>,
}

pub fn spice_name(text: &str) -> String {
    text.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c.to_ascii_lowercase() } else { '_' }).collect()
}

impl Nodes {
    pub fn of(module: &Module) -> Result<Nodes> {
        let mut names: BTreeMap<Net, String> = BTreeMap::new();
        let mut owners: BTreeMap<String, String> = BTreeMap::new();
        let nets = module.ports.iter().map(|port| &port.net).chain(module.instances.iter().flat_map(|instance| instance.connections.iter().map(|(_, net)| net)));
        for net in nets {
            let Net::Named(name) = net else { continue };
            if names.contains_key(net) {
                continue;
            }
            let node = spice_name(name);
            if RESERVED.contains(&node.as_str()) {
                bail!("net {name} would take the deck's own node {node}");
            }
            if let Some(owner) = owners.insert(node.clone(), name.clone()) {
                bail!("nets {owner} and {name} would share the node {node}");
            }
            names.insert(net.clone(), node);
        }
        let mut elements: BTreeMap<String, &str> = BTreeMap::new();
        for instance in &module.instances {
            if let Some(owner) = elements.insert(element_name(&instance.name), &instance.name) {
                bail!("instances {owner} and {} would share the element {}", instance.name, element_name(&instance.name));
            }
        }
        Ok(Nodes { names })
    }

    pub fn node(&self, net: &Net) -> String {
        match net {
            Net::Constant(true) => VDD.to_string(),
            Net::Constant(false) => VSS.to_string(),
            named => self.names.get(named).cloned().unwrap_or_else(|| panic!("net {} has no node", named.label())),
        }
    }
}

fn element_name(instance: &str) -> String {
    format!("x{}", spice_name(instance))
}

/// The X line of one instance: its nets in the order of the kit subcircuit's ports, with the
/// rails added by name. A pin that the subcircuit lacks, or one left unconnected, is refused.
pub fn x_line(instance: &Instance, subckt: &Subckt, node: &dyn Fn(&Net) -> String) -> Result<String> {
    if instance.cell != subckt.name {
        bail!("instance {} is a {}, not a {}", instance.name, instance.cell, subckt.name);
    }
    for (pin, _) in &instance.connections {
        if !subckt.pins.contains(pin) || pin == VDD || pin == VSS {
            bail!("instance {} connects {pin}, which is no signal port of {} (ports {})", instance.name, subckt.name, subckt.pins.join(" "));
        }
    }
    let mut words = vec![element_name(&instance.name)];
    for port in &subckt.pins {
        let word = match port.as_str() {
            VDD => VDD.to_string(),
            VSS => VSS.to_string(),
            _ => node(instance.net_of(port).with_context(|| format!("instance {} leaves port {port} of {} unconnected", instance.name, subckt.name))?),
        };
        words.push(word);
    }
    words.push(subckt.name.clone());
    Ok(words.join(" "))
}

/// The X lines of every instance, against the kit's subcircuits.
pub fn instance_lines(module: &Module, subckts: &Library, nodes: &Nodes) -> Result<String> {
    let mut text = String::new();
    for instance in &module.instances {
        let subckt = subckts.get(&instance.cell).with_context(|| format!("{}: no subcircuit {} for instance {}", subckts.file.display(), instance.cell, instance.name))?;
        writeln!(text, "{}", x_line(instance, subckt, &|net| nodes.node(net))?)?;
    }
    Ok(text)
}

/// Everything a path deck needs besides the path.
pub struct Bench<'a> {
    pub kit: &'a Kit,
    pub corner: &'a Corner,
    pub module: &'a Module,
    pub subckts: &'a Library,
    pub nodes: &'a Nodes,
    pub thresholds: &'a Thresholds,
    pub settings: &'a Settings,
    pub input_slew: f64,
    pub output_load: f64,
}

/// What ngspice measured along one path (s).
#[derive(Debug, Clone, PartialEq)]
pub struct SpiceTiming {
    /// From the start's crossing to the end's
    pub delay: f64,
    /// From the start's crossing to each arc's output crossing
    pub arrivals: Vec<f64>,
    /// 20% to 80% transition of the start and of each arc's output
    pub transitions: Vec<f64>,
    pub step: f64,
    pub passes: usize,
    pub folder: PathBuf,
}

/// A net of the path, its edge, and where it comes from for messages.
struct Stage {
    node: String,
    edge: Edge,
    place: String,
}

fn stages(bench: &Bench, path: &ReportedPath) -> Result<Vec<Stage>> {
    let start = bench.module.port(&path.start).with_context(|| format!("no input {}", path.start))?;
    let mut stages = vec![Stage { node: bench.nodes.node(&start.net), edge: path.start_edge, place: format!("input {}", path.start) }];
    for arc in &path.arcs {
        let instance = bench.module.instance(&arc.instance).with_context(|| format!("no instance {}", arc.instance))?;
        let net = instance.net_of(&arc.output_pin).with_context(|| format!("{} has no pin {}", arc.instance, arc.output_pin))?;
        stages.push(Stage { node: bench.nodes.node(net), edge: arc.output_edge, place: format!("net {} ({}/{}, {})", net.label(), arc.instance, arc.output_pin, arc.cell) });
    }
    Ok(stages)
}

/// The end of a run whose edge never arrives: four times the STA delay and a nanosecond after the ramp.
fn stop_time(bench: &Bench, path: &ReportedPath) -> f64 {
    EDGE_START + bench.thresholds.ramp(path.start_edge, bench.input_slew) + 4.0 * path.arrival + 1e-9
}

fn rail(high: bool, vdd: f64) -> String {
    if high { format!("{vdd}") } else { "0".to_string() }
}

/// The deck of one path at one largest step.
pub fn deck_text(bench: &Bench, path: &ReportedPath, side: &Vector, step: f64, title: &str) -> Result<String> {
    let vdd = bench.corner.vdd;
    let thresholds = bench.thresholds;
    let stages = stages(bench, path)?;
    let start = &stages[0];

    // Sources
    let mut sides = String::new();
    for (port, level) in side {
        let net = &bench.module.port(port).with_context(|| format!("no input {port}"))?.net;
        writeln!(sides, "vin_{} {} 0 {}", spice_name(port), bench.nodes.node(net), rail(*level, vdd))?;
    }
    let ramp = thresholds.ramp(path.start_edge, bench.input_slew);
    let ramp_end = EDGE_START + ramp;
    let (from, to) = match path.start_edge {
        Edge::Rise => (rail(false, vdd), rail(true, vdd)),
        Edge::Fall => (rail(true, vdd), rail(false, vdd)),
    };
    let start_line = format!("vin_{} {} 0 pwl(0 {from} {EDGE_START:e} {from} {ramp_end:e} {to})", spice_name(&path.start), start.node);
    let mut loads = String::new();
    for port in bench.module.outputs() {
        writeln!(loads, "cload_{} {} 0 {:e}", spice_name(&port.name), bench.nodes.node(&port.net), bench.output_load)?;
    }

    // Stop once every net of the path has passed its far slew level by half the remaining
    // swing, or at a generous multiple of the STA delay
    let stop_time = stop_time(bench, path);
    let mut stop = format!("stop when time > {ramp_end:e}");
    for stage in &stages[1..] {
        let (_, second) = thresholds.slew_levels(stage.edge);
        match stage.edge {
            Edge::Rise => write!(stop, " when v({}) > {}", stage.node, (1.0 + second) / 2.0 * vdd)?,
            Edge::Fall => write!(stop, " when v({}) < {}", stage.node, second / 2.0 * vdd)?,
        }
    }

    // Measures of every net along the path
    let mut analysis = String::new();
    writeln!(analysis, "{stop}")?;
    writeln!(analysis, "tran {step:e} {stop_time:e} 0 {step:e}")?;
    writeln!(analysis, "echo")?;
    let start_half = thresholds.input(path.start_edge) * vdd;
    for (k, stage) in stages.iter().enumerate() {
        let (first, second) = thresholds.slew_levels(stage.edge);
        let edge = stage.edge.name();
        writeln!(analysis, "meas tran level_{k} find v({}) at=0", stage.node)?;
        if k > 0 {
            let half = thresholds.output(stage.edge) * vdd;
            writeln!(analysis, "meas tran arrival_{k} trig v({}) val={start_half} {}=1 targ v({}) val={half} {edge}=1", start.node, path.start_edge.name(), stage.node)?;
        }
        writeln!(analysis, "meas tran transition_{k} trig v({node}) val={} {edge}=1 targ v({node}) val={} {edge}=1", first * vdd, second * vdd, node = stage.node)?;
    }
    writeln!(analysis, "let end_time = time[length(time) - 1]")?;
    writeln!(analysis, "print end_time")?;

    deck::fill(
        TEMPLATE,
        &deck::values([
            ("title", title.to_string()),
            ("corner", bench.corner.name.clone()),
            ("models", bench.kit.model_lines(bench.corner).trim_end().to_string()),
            ("cells", bench.subckts.file.display().to_string()),
            ("vdd", format!("{vdd}")),
            ("sides", sides.trim_end().to_string()),
            ("start", start_line),
            ("instances", instance_lines(bench.module, bench.subckts, bench.nodes)?.trim_end().to_string()),
            ("loads", loads.trim_end().to_string()),
            ("tolerances", bench.settings.options()),
            ("analysis", analysis.trim_end().to_string()),
        ]),
    )
}

/// Run the deck of a path, refining the step until it is fine enough for the fastest edge
/// measured along the path.
pub fn run_path(bench: &Bench, path: &ReportedPath, side: &Vector, title: &str, folder: &Path) -> Result<SpiceTiming> {
    let per = bench.settings.steps_per_transition;
    let fastest_reported = path.slews().into_iter().fold(f64::INFINITY, f64::min);
    let mut step = fastest_reported / per;
    for pass in 1..=STEP_PASSES {
        let place = folder.join(format!("pass{pass}"));
        let text = deck_text(bench, path, side, step, title)?;
        let outcome = run::run_job(&Job { folder: place.clone(), deck: text }, &bench.kit.pdk_root, &["arrival_", "transition_"])?;
        let log = place.join("run.log");
        let measures = |name: &str| outcome.measures.get(name).copied();
        let timing = read_timing(bench, path, &measures, step, pass, &place).with_context(|| format!("{title} in {}", log.display()))?;
        match refined_step(step, &timing.transitions, per) {
            None => return Ok(timing),
            Some(finer) => step = finer,
        }
    }
    bail!("{title}: the step did not settle in {STEP_PASSES} passes ({})", folder.display())
}

/// The step of a further pass when `step` exceeds its slack over the fastest measured edge,
/// or None when the pass is kept.
pub fn refined_step(step: f64, transitions: &[f64], per: f64) -> Option<f64> {
    let fastest = transitions.iter().copied().fold(f64::INFINITY, f64::min);
    (step > STEP_SLACK * fastest / per).then_some(fastest / per)
}

/// Read a path's figures, naming the first net that the edge does not reach.
pub fn read_timing(bench: &Bench, path: &ReportedPath, measures: &dyn Fn(&str) -> Option<f64>, step: f64, pass: usize, folder: &Path) -> Result<SpiceTiming> {
    let vdd = bench.corner.vdd;
    let stages = stages(bench, path)?;
    let mut arrivals = Vec::new();
    let mut transitions = Vec::new();
    for (k, stage) in stages.iter().enumerate() {
        let level = measures(&format!("level_{k}")).with_context(|| format!("measure level_{k} is missing"))?;
        let expected = if stage.edge == Edge::Rise { 0.0 } else { vdd };
        if (level - expected).abs() > 0.1 * vdd {
            bail!("the {} edge does not reach {}: it starts at {level:.4} V, not at {expected} V", path.start_edge.name(), stage.place);
        }
        if k > 0 {
            let arrival = measures(&format!("arrival_{k}")).with_context(|| format!("the edge does not reach {}: it never makes its {} crossing", stage.place, stage.edge.name()))?;
            if arrival <= 0.0 {
                bail!("{} crosses {arrival:e} s after the start, not after it", stage.place);
            }
            arrivals.push(arrival);
        }
        let transition = measures(&format!("transition_{k}")).with_context(|| format!("the transition of {} is not measured: it never finishes its {} edge", stage.place, stage.edge.name()))?;
        if transition <= 0.0 {
            bail!("the transition of {} is {transition:e} s", stage.place);
        }
        transitions.push(transition);
    }
    if (transitions[0] - bench.input_slew).abs() > 1e-3 * bench.input_slew {
        bail!("the start's ramp measures {:e} s, not the set slew {:e} s", transitions[0], bench.input_slew);
    }
    let end_time = measures("end_time").context("end_time is missing")?;
    let stop_time = stop_time(bench, path);
    if end_time >= stop_time * (1.0 - 1e-9) {
        bail!("the run reached its stop time of {stop_time:e} s before every net of the path finished its edge");
    }
    Ok(SpiceTiming { delay: *arrivals.last().context("the path has no arc")?, arrivals, transitions, step, passes: pass, folder: folder.to_path_buf() })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_text;
    use crate::paths::sta::ReportedArc;
    use crate::paths::verilog::parse_module;

    const SUBCKTS: &str = ".subckt sg13g2_nand2b_1 Y A_N B VDD VSS
MN0 net1 A_N VSS VSS sg13_lv_nmos w=420n l=130n
.ends
.subckt sg13g2_inv_8 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=420n l=130n
.ends
";

    const NETLIST: &str = "module order(a, b, y);
  input a;
  input [1:0] b;
  output y;
  wire n;
  sg13g2_nand2b_1 _3_ (.B(b[1]), .Y(n), .A_N(a));
  sg13g2_inv_8 _4_ (.Y(y), .A(n));
endmodule
";

    #[test]
    fn an_instance_gets_its_x_line_in_the_order_of_the_subcircuit_ports() {
        let subckts = parse_text(SUBCKTS, "case.spice").unwrap();
        let module = parse_module(NETLIST, "case.v").unwrap();
        let nodes = Nodes::of(&module).unwrap();
        let nand = x_line(&module.instances[0], &subckts[0], &|net| nodes.node(net)).unwrap();
        let inverter = x_line(&module.instances[1], &subckts[1], &|net| nodes.node(net)).unwrap();
        println!("{nand}\n{inverter}");
        assert_eq!(nand, "x_3_ n a b_1_ VDD VSS sg13g2_nand2b_1");
        assert_eq!(inverter, "x_4_ y n VDD VSS sg13g2_inv_8");
    }

    fn thresholds() -> Thresholds {
        Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
        }
    }

    fn arc(instance: &str, cell: &str, input: (&str, Edge), output: (&str, Edge)) -> ReportedArc {
        ReportedArc {
            instance: instance.to_string(),
            cell: cell.to_string(),
            input_pin: input.0.to_string(),
            input_edge: input.1,
            input_slew: 100e-12,
            output_pin: output.0.to_string(),
            output_edge: output.1,
            output_slew: 40e-12,
            load: 10e-15,
            delay: 50e-12,
        }
    }

    /// a falls at A_N of _3_, n falls, and y rises behind _4_.
    fn case_path() -> ReportedPath {
        ReportedPath {
            start: "a".to_string(),
            start_edge: Edge::Fall,
            start_slew: 100e-12,
            arcs: vec![arc("_3_", "sg13g2_nand2b_1", ("A_N", Edge::Fall), ("Y", Edge::Fall)), arc("_4_", "sg13g2_inv_8", ("A", Edge::Fall), ("Y", Edge::Rise))],
            end: "y".to_string(),
            end_edge: Edge::Rise,
            end_load: 10e-15,
            arrival: 100e-12,
        }
    }

    fn good_measures() -> BTreeMap<String, f64> {
        [
            ("level_0", 1.2),
            ("transition_0", 100e-12),
            ("level_1", 1.2),
            ("arrival_1", 50e-12),
            ("transition_1", 40e-12),
            ("level_2", 0.0),
            ("arrival_2", 90e-12),
            ("transition_2", 30e-12),
            ("end_time", 0.5e-9),
        ]
        .into_iter()
        .map(|(name, value)| (name.to_string(), value))
        .collect()
    }

    /// Read `measures` against the case path, with `change` applied first.
    fn read_with(change: &dyn Fn(&mut BTreeMap<String, f64>)) -> Result<SpiceTiming> {
        let subckts = Library { file: PathBuf::from("case.spice"), subckts: parse_text(SUBCKTS, "case.spice").unwrap() };
        let module = parse_module(NETLIST, "case.v").unwrap();
        let nodes = Nodes::of(&module).unwrap();
        let kit = Kit { pdk_root: PathBuf::from("/nonexistent") };
        let corner = Corner { name: "case".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 };
        let thresholds = thresholds();
        let settings = Settings::DEFAULT;
        let bench = Bench { kit: &kit, corner: &corner, module: &module, subckts: &subckts, nodes: &nodes, thresholds: &thresholds, settings: &settings, input_slew: 100e-12, output_load: 10e-15 };
        let mut measures = good_measures();
        change(&mut measures);
        read_timing(&bench, &case_path(), &|name| measures.get(name).copied(), 0.5e-12, 1, Path::new("case"))
    }

    fn refusal(change: &dyn Fn(&mut BTreeMap<String, f64>)) -> String {
        let message = format!("{:#}", read_with(change).expect_err("the run was read"));
        println!("{message}");
        message
    }

    #[test]
    fn a_whole_run_gives_the_delay_to_the_end() {
        let timing = read_with(&|_| {}).unwrap();
        assert_eq!(timing.delay, 90e-12);
        assert_eq!(timing.arrivals, [50e-12, 90e-12]);
        assert_eq!(timing.transitions, [100e-12, 40e-12, 30e-12]);
    }

    #[test]
    fn a_net_that_starts_off_its_rail_is_refused_just_past_a_tenth_of_the_supply() {
        // y rises from 0 V and n falls from 1.2 V, each allowed 0.12 V
        for (name, inside, past) in [("level_2", [0.119, -0.119], [0.121, -0.121]), ("level_1", [1.081, 1.319], [1.079, 1.321])] {
            for level in inside {
                assert!(read_with(&|measures| {
                    measures.insert(name.to_string(), level);
                })
                .is_ok());
            }
            for level in past {
                let message = refusal(&|measures| {
                    measures.insert(name.to_string(), level);
                });
                assert!(message.contains("the fall edge does not reach net") && message.contains("it starts at"), "{message}");
            }
        }
    }

    #[test]
    fn a_missing_crossing_names_the_net_where_the_edge_stops() {
        let message = refusal(&|measures| {
            measures.remove("arrival_2");
        });
        assert!(message.contains("the edge does not reach net y (_4_/Y, sg13g2_inv_8): it never makes its rise crossing"), "{message}");
        let message = refusal(&|measures| {
            measures.remove("transition_1");
        });
        assert!(message.contains("the transition of net n (_3_/Y, sg13g2_nand2b_1) is not measured"), "{message}");
        let message = refusal(&|measures| {
            measures.insert("arrival_1".to_string(), -1e-12);
        });
        assert!(message.contains("not after it"), "{message}");
        let message = refusal(&|measures| {
            measures.remove("end_time");
        });
        assert!(message.contains("end_time is missing"), "{message}");
    }

    #[test]
    fn the_start_ramp_must_measure_the_set_slew_within_a_thousandth() {
        for inside in [100.09e-12, 99.91e-12] {
            assert!(read_with(&|measures| {
                measures.insert("transition_0".to_string(), inside);
            })
            .is_ok());
        }
        for past in [100.11e-12, 99.89e-12] {
            let message = refusal(&|measures| {
                measures.insert("transition_0".to_string(), past);
            });
            assert!(message.contains("not the set slew"), "{message}");
        }
    }

    #[test]
    fn a_run_that_reached_its_stop_time_is_refused() {
        // 20 ps, a ramp of 166.7 ps, four STA delays of 100 ps and a nanosecond
        let stop = 20e-12 + 100e-12 / 0.6 + 400e-12 + 1e-9;
        assert!(read_with(&|measures| {
            measures.insert("end_time".to_string(), stop * (1.0 - 2e-9));
        })
        .is_ok());
        let message = refusal(&|measures| {
            measures.insert("end_time".to_string(), stop);
        });
        assert!(message.contains("reached its stop time"), "{message}");
    }

    #[test]
    fn a_step_just_over_its_slack_is_refined_and_one_just_under_is_kept() {
        // The fastest edge is 100 ps in either order: 2 ps a step, and 1.5 times that is 3 ps
        for transitions in [[100e-12, 300e-12], [300e-12, 100e-12]] {
            assert_eq!(refined_step(2.999e-12, &transitions, 50.0), None);
            let finer = refined_step(3.001e-12, &transitions, 50.0).expect("refined");
            assert!((finer - 2e-12).abs() < 1e-24);
        }
    }

    #[test]
    fn an_unknown_or_missing_pin_and_a_shared_node_are_refused() {
        let subckts = parse_text(SUBCKTS, "case.spice").unwrap();
        let cases = [
            (NETLIST.replace(".B(b[1])", ".C(b[1])"), "connects C, which is no signal port"),
            (NETLIST.replace(".B(b[1]), ", ""), "leaves port B of sg13g2_nand2b_1 unconnected"),
            (NETLIST.replace(".B(b[1])", ".B(b[1]), .VDD(a)"), "connects VDD"),
        ];
        for (text, expected) in cases {
            let module = parse_module(&text, "case.v").unwrap();
            let nodes = Nodes::of(&module).unwrap();
            let error = x_line(&module.instances[0], &subckts[0], &|net| nodes.node(net)).unwrap_err().to_string();
            println!("{error}");
            assert!(error.contains(expected), "{error}");
        }
        let shared = parse_module(&NETLIST.replace("wire n;", "wire n;\n  wire N;").replace(".A(n)", ".A(N)"), "case.v").unwrap();
        let error = Nodes::of(&shared).unwrap_err().to_string();
        assert!(error.contains("would share the node n"), "{error}");
        let reserved = parse_module(&NETLIST.replace("wire n;", "wire vdd;").replace("(n)", "(vdd)"), "case.v").unwrap();
        assert!(Nodes::of(&reserved).unwrap_err().to_string().contains("deck's own node"));
    }
}
