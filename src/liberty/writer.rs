//! Liberty text

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

use crate::kit::LibertyHeader;
use crate::liberty::arcs::Sense;
use crate::liberty::grid::Table;

/// User attributes on each output pin, with their Liberty types.
pub const DEFINES: [(&str, &str); 4] =
    [("sharq_qcrit_fc", "float"), ("sharq_let_crit", "float"), ("sharq_weak_node", "string"), ("sharq_weak_vector", "string")];

/// Name of the delay and transition template of one table size.
///
/// Every table carries its own index, but ABC's reader takes the template's index size for
/// each table and crashes where a template has no index, so each size gets its own template.
pub fn template_name(slews: usize, loads: usize) -> String {
    format!("delay_template_{slews}x{loads}")
}

/// A template group of one table size, with a placeholder index of 1 to N on each axis.
pub fn template_text(slews: usize, loads: usize) -> String {
    let index = |points: usize| (1..=points).map(|value| value.to_string()).collect::<Vec<_>>().join(", ");
    format!(
        "  lu_table_template ({}) {{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}\n",
        template_name(slews, loads),
        index(slews),
        index(loads)
    )
}

/// Units of the values written, from the header.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time: f64,
    pub capacitance: f64,
    pub leakage: f64,
}

fn unit(text: &str, known: &[(&str, f64)], what: &str) -> Result<f64> {
    let text = text.trim().trim_matches('"').replace(' ', "");
    let split = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).with_context(|| format!("{what} {text} has no unit"))?;
    let (number, suffix) = text.split_at(split);
    let number: f64 = number.parse().with_context(|| format!("{what} {text} has no number"))?;
    let scale = known.iter().find(|(name, _)| name.eq_ignore_ascii_case(suffix)).map(|(_, scale)| *scale).with_context(|| format!("{what} {text} is no unit that sharq writes"))?;
    Ok(number * scale)
}

impl Units {
    pub fn of(header: &LibertyHeader) -> Result<Units> {
        let time = unit(header.attribute("time_unit").context("no time_unit")?, &[("ns", 1e-9), ("ps", 1e-12)], "time_unit")?;
        let leakage = unit(header.attribute("leakage_power_unit").context("no leakage_power_unit")?, &[("pW", 1e-12), ("nW", 1e-9), ("uW", 1e-6)], "leakage_power_unit")?;
        let (number, suffix) = header.capacitive_load_unit.split_once(',').context("capacitive_load_unit has no comma")?;
        let capacitance = unit(&format!("{number}{suffix}"), &[("pf", 1e-12), ("ff", 1e-15)], "capacitive_load_unit")?;
        Ok(Units { time, capacitance, leakage })
    }
}

/// A number with six significant digits and no trailing zeros.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let decimals = (5 - value.abs().log10().floor() as i32).max(0) as usize;
    let text = format!("{value:.decimals$}");
    let text = if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text };
    if text == "-0" { "0".to_string() } else { text }
}

/// One conditional or default timing group.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub related_pin: String,
    pub sense: Sense,
    /// `when` and `sdf_cond`, or None for the default group
    pub condition: Option<(String, String)>,
    /// cell_rise and rise_transition, where the output rises
    pub rise: Option<(Table, Table)>,
    /// cell_fall and fall_transition, where the output falls
    pub fall: Option<(Table, Table)>,
}

/// The worst critical charge of an output.
#[derive(Debug, Clone, PartialEq)]
pub struct WeakSpot {
    pub qcrit_fc: f64,
    pub let_crit: f64,
    pub node: String,
    pub vector: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    /// F
    pub max_capacitance: f64,
    pub weak_spot: Option<WeakSpot>,
    pub timing: Vec<TimingGroup>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    /// F
    pub rise_capacitance: f64,
    /// F
    pub fall_capacitance: f64,
    /// s
    pub max_transition: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellModel {
    pub name: String,
    /// um2
    pub area: f64,
    /// The kit's footprint, within which repair steps may swap cells
    pub footprint: String,
    /// `when` and supply power (W) of every input state
    pub leakage: Vec<(String, f64)>,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
}

impl CellModel {
    /// The mean leakage of the input states (W).
    pub fn cell_leakage(&self) -> f64 {
        self.leakage.iter().map(|(_, power)| power).sum::<f64>() / self.leakage.len() as f64
    }

    /// The (slews, loads) size of every table of the cell.
    pub fn table_sizes(&self) -> BTreeSet<(usize, usize)> {
        let mut sizes = BTreeSet::new();
        for group in self.outputs.iter().flat_map(|pin| &pin.timing) {
            for (delay, transition) in group.rise.iter().chain(&group.fall) {
                for table in [delay, transition] {
                    sizes.insert((table.slews.len(), table.loads.len()));
                }
            }
        }
        sizes
    }
}

/// The library group's opening and header, up to its first cell.
pub fn header_text(library: &str, header: &LibertyHeader) -> String {
    let mut text = String::new();
    let conditions = &header.operating_conditions;
    writeln!(text, "library ({library}) {{").unwrap();
    for (name, value) in &header.attributes {
        if name == "default_operating_conditions" {
            continue;
        }
        writeln!(text, "  {name} : {value};").unwrap();
        if name == "delay_model" {
            writeln!(text, "  capacitive_load_unit ({});", header.capacitive_load_unit).unwrap();
        }
    }
    writeln!(text, "  operating_conditions ({}) {{", conditions.name).unwrap();
    writeln!(text, "    process : {};", number(conditions.process)).unwrap();
    writeln!(text, "    temperature : {};", number(conditions.temperature)).unwrap();
    writeln!(text, "    voltage : {};", number(conditions.voltage)).unwrap();
    writeln!(text, "  }}").unwrap();
    writeln!(text, "  default_operating_conditions : {};", conditions.name).unwrap();
    for (name, kind) in DEFINES {
        writeln!(text, "  define ({name}, pin, {kind});").unwrap();
    }
    text
}

fn index_text(values: &[f64], scale: f64) -> String {
    values.iter().map(|value| number(value / scale)).collect::<Vec<_>>().join(", ")
}

fn table_text(text: &mut String, kind: &str, table: &Table, units: &Units) {
    let pad = "        ";
    writeln!(text, "{pad}{kind} ({}) {{", template_name(table.slews.len(), table.loads.len())).unwrap();
    writeln!(text, "{pad}  index_1 (\"{}\");", index_text(&table.slews, units.time)).unwrap();
    writeln!(text, "{pad}  index_2 (\"{}\");", index_text(&table.loads, units.capacitance)).unwrap();
    writeln!(text, "{pad}  values ( \\").unwrap();
    for (row, values) in table.values.iter().enumerate() {
        let end = if row + 1 == table.values.len() { " \\" } else { ", \\" };
        writeln!(text, "{pad}    \"{}\"{end}", index_text(values, units.time)).unwrap();
    }
    writeln!(text, "{pad}  );").unwrap();
    writeln!(text, "{pad}}}").unwrap();
}

fn string(value: &str) -> Result<String> {
    if value.contains('"') || value.contains('\\') {
        bail!("{value:?} cannot be written as a Liberty string");
    }
    Ok(format!("\"{value}\""))
}

/// The cell group, indented inside a library.
pub fn cell_text(cell: &CellModel, units: &Units) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "  cell ({}) {{", cell.name)?;
    writeln!(text, "    area : {};", number(cell.area))?;
    writeln!(text, "    cell_footprint : {};", string(&cell.footprint)?)?;
    writeln!(text, "    cell_leakage_power : {};", number(cell.cell_leakage() / units.leakage))?;
    for (when, power) in &cell.leakage {
        writeln!(text, "    leakage_power () {{")?;
        writeln!(text, "      value : {};", number(power / units.leakage))?;
        writeln!(text, "      when : {};", string(when)?)?;
        writeln!(text, "    }}")?;
    }
    for pin in &cell.outputs {
        writeln!(text, "    pin ({}) {{", pin.name)?;
        writeln!(text, "      direction : output;")?;
        writeln!(text, "      function : {};", string(&pin.function)?)?;
        writeln!(text, "      max_capacitance : {};", number(pin.max_capacitance / units.capacitance))?;
        if let Some(spot) = &pin.weak_spot {
            writeln!(text, "      sharq_qcrit_fc : {};", number(spot.qcrit_fc))?;
            writeln!(text, "      sharq_let_crit : {};", number(spot.let_crit))?;
            writeln!(text, "      sharq_weak_node : {};", string(&spot.node)?)?;
            writeln!(text, "      sharq_weak_vector : {};", string(&spot.vector)?)?;
        }
        for group in &pin.timing {
            writeln!(text, "      timing () {{")?;
            writeln!(text, "        related_pin : {};", string(&group.related_pin)?)?;
            writeln!(text, "        timing_sense : {};", group.sense.liberty())?;
            writeln!(text, "        timing_type : combinational;")?;
            if let Some((when, sdf)) = &group.condition {
                writeln!(text, "        when : {};", string(when)?)?;
                writeln!(text, "        sdf_cond : {};", string(sdf)?)?;
            }
            if let Some((delay, transition)) = &group.rise {
                table_text(&mut text, "cell_rise", delay, units);
                table_text(&mut text, "rise_transition", transition, units);
            }
            if let Some((delay, transition)) = &group.fall {
                table_text(&mut text, "cell_fall", delay, units);
                table_text(&mut text, "fall_transition", transition, units);
            }
            writeln!(text, "      }}")?;
        }
        writeln!(text, "    }}")?;
    }
    for pin in &cell.inputs {
        writeln!(text, "    pin ({}) {{", pin.name)?;
        writeln!(text, "      direction : input;")?;
        writeln!(text, "      capacitance : {};", number((pin.rise_capacitance + pin.fall_capacitance) / 2.0 / units.capacitance))?;
        writeln!(text, "      rise_capacitance : {};", number(pin.rise_capacitance / units.capacitance))?;
        writeln!(text, "      fall_capacitance : {};", number(pin.fall_capacitance / units.capacitance))?;
        writeln!(text, "      max_transition : {};", number(pin.max_transition / units.time))?;
        writeln!(text, "    }}")?;
    }
    writeln!(text, "  }}")?;
    Ok(text)
}

/// A whole one-cell library: comment lines, the header, the cell's templates and its group.
pub fn fragment_text(comments: &[String], body: &str) -> String {
    let mut text = String::new();
    for line in comments {
        writeln!(text, "/* {line} */").unwrap();
    }
    text.push_str(body);
    text
}

/// The library group of one cell, below the comment lines of its fragment.
pub fn fragment_body(header: &str, cell: &CellModel, units: &Units) -> Result<String> {
    let mut text = header.to_string();
    for (slews, loads) in cell.table_sizes() {
        text.push_str(&template_text(slews, loads));
    }
    text.push_str(&cell_text(cell, units)?);
    text.push_str("}\n");
    Ok(text)
}

/// A fragment split into its comment lines, header, templates and cell group.
#[derive(Debug, Clone, PartialEq)]
pub struct Fragment {
    pub comments: Vec<String>,
    /// Everything below the comment lines
    pub body: String,
    pub header: String,
    /// Template groups by name
    pub templates: BTreeMap<String, String>,
    pub cell_name: String,
    pub cell: String,
}

/// Split a fragment that `fragment_text` wrote, refusing anything else.
pub fn split_fragment(text: &str, label: &str) -> Result<Fragment> {
    let mut comments = Vec::new();
    let mut lines = text.lines().enumerate().peekable();
    while let Some((_, line)) = lines.peek() {
        let Some(inner) = line.strip_prefix("/* ").and_then(|rest| rest.strip_suffix(" */")) else { break };
        comments.push(inner.to_string());
        lines.next();
    }
    let rest: Vec<(usize, &str)> = lines.collect();
    let Some((first, opening)) = rest.first() else { bail!("{label}: no library group") };
    if !opening.starts_with("library (") {
        bail!("{label}:{}: expected the library group, found {opening:?}", first + 1);
    }
    let cells: Vec<usize> = rest.iter().enumerate().filter(|(_, (_, line))| line.starts_with("  cell (")).map(|(at, _)| at).collect();
    let [cell_at] = cells.as_slice() else {
        bail!("{label}: a fragment holds one cell group, this one {}", cells.len());
    };
    let Some((last_number, last)) = rest.last() else { bail!("{label}: empty") };
    if *last != "}" {
        bail!("{label}:{}: the library group does not close on the last line", last_number + 1);
    }
    let join = |part: &[(usize, &str)]| part.iter().map(|(_, line)| format!("{line}\n")).collect::<String>();

    // Templates stand between the header and the cell
    let templates_at = rest[..*cell_at].iter().position(|(_, line)| line.starts_with("  lu_table_template (")).unwrap_or(*cell_at);
    let mut templates = BTreeMap::new();
    let mut at = templates_at;
    while at < *cell_at {
        let (number, line) = rest[at];
        let Some(name) = line.strip_prefix("  lu_table_template (").and_then(|tail| tail.strip_suffix(") {")) else {
            bail!("{label}:{}: expected a template group, found {line:?}", number + 1);
        };
        let Some(length) = rest[at..*cell_at].iter().position(|(_, line)| *line == "  }") else {
            bail!("{label}:{}: the template {name} does not close", number + 1);
        };
        if templates.insert(name.to_string(), join(&rest[at..=at + length])).is_some() {
            bail!("{label}:{}: the template {name} is given twice", number + 1);
        }
        at += length + 1;
    }

    let cell_line = rest[*cell_at].1;
    let cell_name = cell_line.trim_start_matches("  cell (").split(')').next().unwrap_or_default().to_string();
    let cell = join(&rest[*cell_at..rest.len() - 1]);
    if cell.matches('{').count() != cell.matches('}').count() {
        bail!("{label}: the braces of cell {cell_name} do not pair");
    }
    Ok(Fragment { comments, body: join(&rest), header: join(&rest[..templates_at]), templates, cell_name, cell })
}

/// The merged library of fragments that share one header, with the templates of all.
pub fn merge(comments: &[String], fragments: &[Fragment]) -> Result<String> {
    let Some(first) = fragments.first() else { bail!("no fragment to merge") };
    let mut templates: BTreeMap<&str, (&str, &str)> = BTreeMap::new();
    for fragment in fragments {
        if fragment.header != first.header {
            bail!("the header of {} differs from that of {}", fragment.cell_name, first.cell_name);
        }
        if fragments.iter().filter(|other| other.cell_name == fragment.cell_name).count() > 1 {
            bail!("{} is in two fragments", fragment.cell_name);
        }
        for (name, text) in &fragment.templates {
            match templates.get(name.as_str()) {
                Some((held, owner)) if held != text => bail!("the template {name} of {} differs from that of {owner}", fragment.cell_name),
                Some(_) => {}
                None => {
                    templates.insert(name, (text, &fragment.cell_name));
                }
            }
        }
    }
    let mut text = String::new();
    for line in comments {
        writeln!(text, "/* {line} */")?;
    }
    text.push_str(&first.header);
    for (template, _) in templates.values() {
        text.push_str(template);
    }
    for fragment in fragments {
        text.push_str(&fragment.cell);
    }
    text.push_str("}\n");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_keep_six_significant_digits() {
        assert_eq!(number(0.0186), "0.0186");
        assert_eq!(number(0.0421143), "0.0421143");
        assert_eq!(number(1.2), "1.2");
        assert_eq!(number(184.81666), "184.817");
        assert_eq!(number(-0.00123456789), "-0.00123457");
        assert_eq!(number(2507.4), "2507.4");
        assert_eq!(number(0.0), "0");
        assert_eq!(number(1.5e-7), "0.00000015");
    }

    #[test]
    fn a_fragment_splits_back_into_its_parts_and_a_garbled_one_is_refused() {
        let header = "library (x) {\n  time_unit : \"1ns\";\n";
        let body = format!("{header}{}  cell (a) {{\n    area : 1;\n  }}\n}}\n", template_text(2, 3));
        let text = fragment_text(&["Generated by a test".to_string()], &body);
        let fragment = split_fragment(&text, "case.lib").unwrap();
        assert_eq!(fragment.comments, ["Generated by a test"]);
        assert_eq!(fragment.body, body);
        assert_eq!(fragment.header, header);
        assert_eq!(fragment.templates.keys().collect::<Vec<_>>(), ["delay_template_2x3"]);
        assert_eq!(fragment.cell_name, "a");
        assert_eq!(fragment.cell, "  cell (a) {\n    area : 1;\n  }\n");
        assert!(split_fragment(&text.replace("}\n", ""), "case.lib").is_err());
        assert!(split_fragment(&text.replacen("library (x)", "librar (x)", 1), "case.lib").is_err());
        let two = text.replace("  cell (a) {\n    area : 1;\n  }\n", "  cell (a) {\n  }\n  cell (b) {\n  }\n");
        let error = split_fragment(&two, "case.lib").unwrap_err().to_string();
        assert!(error.contains("one cell group"), "{error}");
        let open_template = text.replacen("    index_2 (\"1, 2, 3\");\n  }\n", "    index_2 (\"1, 2, 3\");\n", 1);
        let error = split_fragment(&open_template, "case.lib").unwrap_err().to_string();
        assert!(error.contains("does not close"), "{error}");

        // Merging refuses two headers and a cell given twice
        let other = split_fragment(&text.replace("1ns", "1ps"), "other.lib").unwrap();
        assert!(merge(&[], &[fragment.clone(), other]).is_err());
        assert!(merge(&[], &[fragment.clone(), fragment.clone()]).is_err());
        assert!(merge(&[], &[]).is_err());
        let merged = merge(&["merged".to_string()], std::slice::from_ref(&fragment)).unwrap();
        assert!(merged.starts_with("/* merged */\nlibrary (x) {\n  time_unit : \"1ns\";\n  lu_table_template (delay_template_2x3) {"), "{merged}");

        // Templates of two cells are joined once each, and one name with two texts is refused
        let second = |templates: &str| {
            let body = format!("{header}{templates}  cell (b) {{\n    area : 2;\n  }}\n}}\n");
            split_fragment(&fragment_text(&[], &body), "second.lib").unwrap()
        };
        let joined = merge(&[], &[fragment.clone(), second(&(template_text(2, 3) + &template_text(4, 4)))]).unwrap();
        assert_eq!(joined.matches("lu_table_template (delay_template_2x3)").count(), 1, "{joined}");
        assert_eq!(joined.matches("lu_table_template (delay_template_4x4)").count(), 1, "{joined}");
        let clash = template_text(2, 3).replace("1, 2, 3", "1, 2, 4");
        let error = merge(&[], &[fragment, second(&clash)]).unwrap_err().to_string();
        assert!(error.contains("the template delay_template_2x3 of b differs from that of a"), "{error}");
    }

    #[test]
    fn each_table_size_has_a_template_with_an_index_of_that_size() {
        let text = template_text(13, 10);
        println!("{text}");
        assert!(text.starts_with("  lu_table_template (delay_template_13x10) {\n"));
        assert!(text.contains("    index_1 (\"1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13\");\n"));
        assert!(text.contains("    index_2 (\"1, 2, 3, 4, 5, 6, 7, 8, 9, 10\");\n"));
    }

    #[test]
    fn units_come_from_the_header_and_unknown_ones_are_refused() {
        assert_eq!(unit("\"1ns\"", &[("ns", 1e-9)], "time_unit").unwrap(), 1e-9);
        assert_eq!(unit("\"1pW\"", &[("pW", 1e-12)], "leakage_power_unit").unwrap(), 1e-12);
        assert!(unit("\"1fs\"", &[("ns", 1e-9)], "time_unit").is_err());
        assert!(unit("\"ns\"", &[("ns", 1e-9)], "time_unit").is_err());
    }

    #[test]
    fn strings_with_quotes_are_refused() {
        assert!(string("A1=0 A2=1").is_ok());
        assert!(string("a\"b").is_err());
    }

    const HEADER: &str = include_str!("../../tests/cases/liberty/header.lib");

    fn units_with(line: &str, replacement: &str) -> Result<Units> {
        assert!(HEADER.contains(line), "{line}");
        Units::of(&crate::kit::parse_liberty_header(&HEADER.replacen(line, replacement, 1), "header.lib").expect("the header parses"))
    }

    #[test]
    fn units_of_the_kit_header_and_of_each_other_known_unit() {
        let units = Units::of(&crate::kit::parse_liberty_header(HEADER, "header.lib").unwrap()).unwrap();
        println!("{units:?}");
        assert_eq!(units, Units { time: 1e-9, capacitance: 1e-12, leakage: 1e-12 });
        assert_eq!(units_with("time_unit : \"1ns\";", "time_unit : \"1ps\";").unwrap().time, 1e-12);
        assert_eq!(units_with("(1,pf)", "(1,ff)").unwrap().capacitance, 1e-15);
        assert_eq!(units_with("\"1pW\"", "\"1nW\"").unwrap().leakage, 1e-9);
        assert_eq!(units_with("\"1pW\"", "\"1uW\"").unwrap().leakage, 1e-6);
    }

    #[test]
    fn units_refuse_a_missing_or_unknown_unit_and_a_load_unit_without_a_comma() {
        // Missing: the parser keeps every attribute, so time_unit is dropped from the parsed header
        let mut header = crate::kit::parse_liberty_header(HEADER, "header.lib").unwrap();
        header.attributes.retain(|(name, _)| name != "time_unit");
        let error = Units::of(&header).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("no time_unit"), "{error}");

        for (line, replacement, expected) in [
            ("time_unit : \"1ns\";", "time_unit : \"1fs\";", "time_unit 1fs is no unit that sharq writes"),
            ("time_unit : \"1ns\";", "time_unit : \"ns\";", "time_unit ns has no number"),
            ("(1,pf)", "(1pf)", "capacitive_load_unit has no comma"),
            ("(1,pf)", "(1,nf)", "capacitive_load_unit 1nf is no unit that sharq writes"),
            ("\"1pW\"", "\"1mW\"", "leakage_power_unit 1mW is no unit that sharq writes"),
            ("\"1pW\"", "\"1fW\"", "leakage_power_unit 1fW is no unit that sharq writes"),
        ] {
            let error = units_with(line, replacement).unwrap_err().to_string();
            println!("{replacement}: {error}");
            assert!(error.contains(expected), "{error}");
        }
    }
}
