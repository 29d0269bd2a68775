//! OpenSTA runs and their path reports

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};

use crate::liberty::arcs::Edge;
use crate::liberty::grid::significant;

/// The script that reads, constrains and times a mapped design.
pub const SCRIPT: &str = include_str!("../../sta/paths.tcl");

/// One cell arc of a reported path, in seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct ReportedArc {
    pub instance: String,
    pub cell: String,
    pub input_pin: String,
    pub input_edge: Edge,
    pub input_slew: f64,
    pub output_pin: String,
    pub output_edge: Edge,
    pub output_slew: f64,
    pub load: f64,
    pub delay: f64,
}

impl ReportedArc {
    /// `_35_/A`, as OpenSTA names the pin.
    pub fn input_name(&self) -> String {
        format!("{}/{}", self.instance, self.input_pin)
    }
}

/// A path from an input port to an output port.
#[derive(Debug, Clone, PartialEq)]
pub struct ReportedPath {
    pub start: String,
    pub start_edge: Edge,
    pub start_slew: f64,
    pub arcs: Vec<ReportedArc>,
    pub end: String,
    pub end_edge: Edge,
    pub end_load: f64,
    /// The data arrival time at the end (s)
    pub arrival: f64,
}

impl ReportedPath {
    /// Every slew along the path, the start's included.
    pub fn slews(&self) -> Vec<f64> {
        std::iter::once(self.start_slew).chain(self.arcs.iter().map(|arc| arc.output_slew)).collect()
    }

    /// The pins that the path passes, in order, for comparison.
    pub fn pins(&self) -> Vec<(String, Edge)> {
        let mut pins = vec![(self.start.clone(), self.start_edge)];
        for arc in &self.arcs {
            pins.push((arc.input_name(), arc.input_edge));
            pins.push((format!("{}/{}", arc.instance, arc.output_pin), arc.output_edge));
        }
        pins.push((self.end.clone(), self.end_edge));
        pins
    }
}

/// One path to time under case analysis.
#[derive(Debug, Clone, PartialEq)]
pub struct Query {
    pub label: String,
    /// (input port, level) of every side input
    pub cases: Vec<(String, bool)>,
    pub start: String,
    pub start_edge: Edge,
    /// Input pins along the path, such as `_35_/A`
    pub through: Vec<String>,
    pub end: String,
    pub end_edge: Edge,
}

/// The settings of one OpenSTA run, in the library's units.
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub library: PathBuf,
    pub netlist: PathBuf,
    pub top: String,
    /// Seconds and farads in one unit of the library
    pub time_unit: f64,
    pub capacitance_unit: f64,
    pub input_slew: f64,
    pub output_load: f64,
}

/// A Tcl word in braces; a name that braces cannot hold is refused.
fn tcl_word(text: &str) -> Result<String> {
    if text.is_empty() || text.contains(['{', '}', '\\', '"', '\n']) {
        bail!("the name {text:?} cannot be passed to OpenSTA");
    }
    Ok(format!("{{{text}}}"))
}

fn absolute(path: &Path) -> Result<String> {
    let path = fs::canonicalize(path).with_context(|| format!("cannot find {}", path.display()))?;
    tcl_word(&path.display().to_string())
}

/// The caller's part of the script: settings, and the queries if any.
pub fn settings_text(run: &Run, queries: Option<&[Query]>) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "set library {}", absolute(&run.library)?)?;
    writeln!(text, "set netlist {}", absolute(&run.netlist)?)?;
    writeln!(text, "set top {}", tcl_word(&run.top)?)?;
    writeln!(text, "set input_slew {}", significant(run.input_slew / run.time_unit, 9))?;
    writeln!(text, "set output_load {}", significant(run.output_load / run.capacitance_unit, 9))?;
    if let Some(queries) = queries {
        writeln!(text, "set queries {{")?;
        for query in queries {
            let mut cases = Vec::new();
            for (port, level) in &query.cases {
                cases.push(format!("{} {}", tcl_word(port)?, u8::from(*level)));
            }
            let through = query.through.iter().map(|pin| tcl_word(pin)).collect::<Result<Vec<_>>>()?;
            writeln!(
                text,
                "  {{{} {{{}}} {} {} {{{}}} {} {}}}",
                tcl_word(&query.label)?,
                cases.join(" "),
                query.start_edge.name(),
                tcl_word(&query.start)?,
                through.join(" "),
                query.end_edge.name(),
                tcl_word(&query.end)?
            )?;
        }
        writeln!(text, "}}")?;
    }
    writeln!(text, "source paths.tcl")?;
    Ok(text)
}

/// Run the script in `folder` and read every path it reports, by label; None where OpenSTA
/// finds no path. Every label in `expected` must be reported, and no other.
pub fn run_sta(run: &Run, queries: Option<&[Query]>, expected: &[String], folder: &Path) -> Result<BTreeMap<String, Option<ReportedPath>>> {
    if folder.exists() {
        fs::remove_dir_all(folder).with_context(|| format!("cannot clear {}", folder.display()))?;
    }
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    fs::write(folder.join("paths.tcl"), SCRIPT)?;
    fs::write(folder.join("run.tcl"), settings_text(run, queries)?)?;
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "run.tcl"])
        .current_dir(folder)
        .output()
        .context("cannot start OpenSTA (is sta on PATH?)")?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    let log_path = folder.join("sta.log");
    fs::write(&log_path, &log)?;
    if !output.status.success() {
        bail!("OpenSTA exited with {} in {}", output.status, log_path.display());
    }
    read_log(&log, run, expected).with_context(|| format!("in {}", log_path.display()))
}

/// Check the log and read each labelled report.
pub fn read_log(log: &str, run: &Run, expected: &[String]) -> Result<BTreeMap<String, Option<ReportedPath>>> {
    for (number, line) in log.lines().enumerate() {
        let trimmed = line.trim_start();
        if trimmed.starts_with("Warning") || trimmed.starts_with("Error") || trimmed.contains(" Error:") {
            bail!("line {}: {}", number + 1, line.trim());
        }
    }

    // The settings that OpenSTA took
    let settings = log.lines().find_map(|line| line.strip_prefix("sharq settings ")).context("the script printed no settings line")?;
    let values: Vec<f64> = settings.split_whitespace().map(|word| word.parse::<f64>()).collect::<Result<_, _>>().with_context(|| format!("garbled settings line: {settings}"))?;
    let [slew, load, default_arcs] = values.as_slice() else { bail!("garbled settings line: {settings}") };
    if !close(*slew * run.time_unit, run.input_slew) || !close(*load * run.capacitance_unit, run.output_load) {
        bail!("OpenSTA took an input slew of {slew} and a load of {load} in library units");
    }
    if *default_arcs != 0.0 {
        bail!("OpenSTA kept sta_cond_default_arcs_enabled at {default_arcs}");
    }

    // Blocks between the script's markers
    let mut blocks: BTreeMap<String, Option<ReportedPath>> = BTreeMap::new();
    let lines: Vec<&str> = log.lines().collect();
    let mut at = 0;
    while at < lines.len() {
        let Some(label) = lines[at].strip_prefix("sharq path ") else {
            at += 1;
            continue;
        };
        let end_marker = format!("sharq end {label}");
        let Some(length) = lines[at + 1..].iter().position(|line| *line == end_marker) else {
            bail!("line {}: the report of {label} does not end", at + 1);
        };
        let body = &lines[at + 1..at + 1 + length];
        let path = parse_report(body, at + 2, run).with_context(|| format!("the report of {label}"))?;
        if blocks.insert(label.to_string(), path).is_some() {
            bail!("line {}: {label} is reported twice", at + 1);
        }
        at += length + 2;
    }
    for label in expected {
        if !blocks.contains_key(label) {
            bail!("no report of {label}");
        }
    }
    if let Some(extra) = blocks.keys().find(|label| !expected.contains(label)) {
        bail!("a report of {extra}, which was not asked for");
    }
    Ok(blocks)
}

fn close(value: f64, reference: f64) -> bool {
    (value - reference).abs() <= 1e-6 * reference.abs()
}

/// One row of the path table.
#[derive(Debug)]
struct Row<'a> {
    numbers: Vec<f64>,
    edge: Edge,
    words: Vec<&'a str>,
    line: usize,
}

fn row(line: &str, number: usize) -> Result<Option<Row<'_>>> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let Some(arrow) = words.iter().position(|word| *word == "^" || *word == "v") else {
        return Ok(None);
    };
    let numbers = words[..arrow]
        .iter()
        .map(|word| word.parse::<f64>().ok().filter(|value| value.is_finite()))
        .collect::<Option<Vec<f64>>>()
        .with_context(|| format!("line {number}: garbled numbers in {:?}", line.trim()))?;
    let edge = if words[arrow] == "^" { Edge::Rise } else { Edge::Fall };
    Ok(Some(Row { numbers, edge, words: words[arrow + 1..].to_vec(), line: number }))
}

/// `_35_/Y (sg13g2_inv_8)` gives ("_35_", "Y", "sg13g2_inv_8").
fn cell_pin<'a>(row: &Row<'a>) -> Result<(&'a str, &'a str, &'a str)> {
    let [pin, cell] = row.words.as_slice() else { bail!("line {}: expected a pin and its cell, found {:?}", row.line, row.words.join(" ")) };
    let cell = cell.strip_prefix('(').and_then(|cell| cell.strip_suffix(')')).with_context(|| format!("line {}: garbled cell {cell}", row.line))?;
    let (instance, pin) = pin.rsplit_once('/').with_context(|| format!("line {}: {pin} is not a pin of an instance", row.line))?;
    Ok((instance, pin, cell))
}

/// Read one report of `report_checks -format full -fields {slew cap input_pins}`.
pub fn parse_report(lines: &[&str], first_line: usize, run: &Run) -> Result<Option<ReportedPath>> {
    let meaningful: Vec<&str> = lines.iter().map(|line| line.trim()).filter(|line| !line.is_empty()).collect();
    if meaningful == ["No paths found."] {
        return Ok(None);
    }
    let field = |name: &str| -> Result<&str> {
        lines.iter().find_map(|line| line.trim().strip_prefix(name)).map(str::trim).with_context(|| format!("no {name} line"))
    };
    let start_name = field("Startpoint:")?.strip_suffix("(input port)").map(str::trim).context("the startpoint is not an input port")?;
    let end_name = field("Endpoint:")?.strip_suffix("(output port)").map(str::trim).context("the endpoint is not an output port")?;
    if field("Path Type:")? != "max" {
        bail!("the path is not a max path");
    }
    let header = lines.iter().position(|line| line.split_whitespace().collect::<Vec<_>>() == ["Cap", "Slew", "Delay", "Time", "Description"]).context("no Cap Slew Delay Time header")?;
    let arrival_at = lines.iter().position(|line| line.trim_end().ends_with("data arrival time")).context("no data arrival time")?;
    let arrival_words: Vec<&str> = lines[arrival_at].split_whitespace().collect();
    let arrival: f64 = match arrival_words.as_slice() {
        [value, "data", "arrival", "time"] => value.parse().with_context(|| format!("line {}: garbled arrival {value}", first_line + arrival_at))?,
        _ => bail!("line {}: garbled arrival line", first_line + arrival_at),
    };

    // Rows of the table
    let mut rows = Vec::new();
    for (offset, line) in lines.iter().enumerate().take(arrival_at).skip(header + 1) {
        let number = first_line + offset;
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.chars().all(|c| c == '-') {
            continue;
        }
        match row(line, number)? {
            Some(row) => rows.push(row),
            None => bail!("line {number}: unread row {trimmed:?}"),
        }
    }
    let time = run.time_unit;
    let cap = run.capacitance_unit;
    let mut rows = rows.into_iter();

    // External delay and the start port
    let external = rows.next().context("the table is empty")?;
    if external.words != ["input", "external", "delay"] || external.numbers != [0.0, 0.0] {
        bail!("line {}: expected no input external delay", external.line);
    }
    let start = rows.next().context("the table ends before the start port")?;
    let [_, start_slew, start_delay, start_time] = start.numbers.as_slice() else { bail!("line {}: the start port row has {} numbers", start.line, start.numbers.len()) };
    if start.words != [start_name, "(in)"] || *start_delay != 0.0 || *start_time != 0.0 {
        bail!("line {}: expected {start_name} (in) at time 0", start.line);
    }
    let start_edge = external.edge;
    if start.edge != start_edge {
        bail!("line {}: the start port changes edge", start.line);
    }

    // Cells: an input pin row, then an output pin row of the same instance
    let mut arcs = Vec::new();
    let mut last_time = 0.0;
    loop {
        let input = rows.next().context("the table ends before the end port")?;
        if input.words.len() == 2 && input.words[1] == "(out)" {
            let [slew, delay, out_time] = input.numbers.as_slice() else { bail!("line {}: the end port row has {} numbers", input.line, input.numbers.len()) };
            if input.words[0] != end_name {
                bail!("line {}: the path ends at {}, not at the endpoint {end_name}", input.line, input.words[0]);
            }
            if *delay != 0.0 || !close_time(*out_time, last_time) || !close_time(arrival, *out_time) {
                bail!("line {}: the end port row does not close the path at {last_time}", input.line);
            }
            let Some(last) = arcs.last() else { bail!("line {}: the path passes no cell", input.line) };
            let last: &ReportedArc = last;
            if input.edge != last.output_edge || !close_time(*slew * time, last.output_slew) {
                bail!("line {}: the end port's edge or slew differs from its driver's", input.line);
            }
            if rows.next().is_some() {
                bail!("line {}: rows after the end port", input.line);
            }
            return Ok(Some(ReportedPath {
                start: start_name.to_string(),
                start_edge,
                start_slew: start_slew * time,
                end_load: last.load,
                arcs,
                end: end_name.to_string(),
                end_edge: input.edge,
                arrival: arrival * time,
            }));
        }
        let [input_slew, wire, input_time] = input.numbers.as_slice() else { bail!("line {}: an input pin row has {} numbers", input.line, input.numbers.len()) };
        if *wire != 0.0 || !close_time(*input_time, last_time) {
            bail!("line {}: a wire delay of {wire} is not modelled", input.line);
        }
        let (instance, input_pin, cell) = cell_pin(&input)?;
        let output = rows.next().context("the table ends after an input pin")?;
        let [load, output_slew, delay, output_time] = output.numbers.as_slice() else { bail!("line {}: an output pin row has {} numbers", output.line, output.numbers.len()) };
        let (output_instance, output_pin, output_cell) = cell_pin(&output)?;
        if output_instance != instance || output_cell != cell {
            bail!("line {}: the arc leaves {output_instance}, not {instance}", output.line);
        }
        if *delay <= 0.0 || !close_time(*output_time, last_time + delay) {
            bail!("line {}: the arc's delay {delay} does not add up to its time {output_time}", output.line);
        }
        last_time = *output_time;
        arcs.push(ReportedArc {
            instance: instance.to_string(),
            cell: cell.to_string(),
            input_pin: input_pin.to_string(),
            input_edge: input.edge,
            input_slew: input_slew * time,
            output_pin: output_pin.to_string(),
            output_edge: output.edge,
            output_slew: output_slew * time,
            load: load * cap,
            delay: delay * time,
        });
    }
}

/// Times printed to six decimals agree within rounding.
fn close_time(value: f64, reference: f64) -> bool {
    (value - reference).abs() <= 2e-6 * (1.0 + reference.abs())
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub const REPORT: &str = "Startpoint: b[1] (input port)
Endpoint: s[3] (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 v input external delay
   0.024529    0.100000    0.000000    0.000000 v b[1] (in)
               0.100000    0.000000    0.000000 v _35_/A (sg13g2_inv_8)
   0.007935    0.026312    0.034837    0.034837 ^ _35_/Y (sg13g2_inv_8)
               0.026312    0.000000    0.034837 ^ _38_/B (sg13g2_xor2_1)
   0.010000    0.251162    0.225288    0.260125 ^ _38_/X (sg13g2_xor2_1)
               0.251162    0.000000    0.260125 ^ s[3] (out)
                                       0.260125   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)
";

    pub fn case_run() -> Run {
        Run {
            library: PathBuf::from("case.lib"),
            netlist: PathBuf::from("case.v"),
            top: "case".to_string(),
            time_unit: 1e-9,
            capacitance_unit: 1e-12,
            input_slew: 100e-12,
            output_load: 10e-15,
        }
    }

    fn log_of(report: &str) -> String {
        format!("sharq settings 0.1 0.01 0\nsharq path s[3] rise\n{report}\nsharq end s[3] rise\n")
    }

    fn read(log: &str) -> Result<BTreeMap<String, Option<ReportedPath>>> {
        read_log(log, &case_run(), &["s[3] rise".to_string()])
    }

    #[test]
    fn reads_every_arc_with_its_slew_load_and_delay() {
        let paths = read(&log_of(REPORT)).unwrap();
        let path = paths["s[3] rise"].as_ref().unwrap();
        println!("{path:#?}");
        assert_eq!((path.start.as_str(), path.start_edge, path.end.as_str(), path.end_edge), ("b[1]", Edge::Fall, "s[3]", Edge::Rise));
        assert_eq!(path.arcs.len(), 2);
        let xor = &path.arcs[1];
        assert_eq!((xor.instance.as_str(), xor.input_pin.as_str(), xor.output_pin.as_str()), ("_38_", "B", "X"));
        assert!((xor.input_slew - 26.312e-12).abs() < 1e-18);
        assert!((xor.load - 10e-15).abs() < 1e-21);
        assert!((xor.delay - 225.288e-12).abs() < 1e-18);
        assert!((path.arrival - 260.125e-12).abs() < 1e-18);
        assert_eq!(path.pins()[1], ("_35_/A".to_string(), Edge::Fall));
    }

    #[test]
    fn no_paths_found_reads_as_none() {
        let paths = read(&log_of("No paths found.\n")).unwrap();
        assert_eq!(paths["s[3] rise"], None);
    }

    #[test]
    fn refuses_garbled_output() {
        let cases = [
            ("a warning", format!("Warning: rca4.v line 5, module sg13g2_xor2_1 not found.\n{}", log_of(REPORT)), "Warning"),
            ("an error", format!("{}Error: unknown port Y.\n", log_of(REPORT)), "Error"),
            ("no settings line", log_of(REPORT).replace("sharq settings 0.1 0.01 0\n", ""), "no settings line"),
            ("default arcs kept", log_of(REPORT).replace("0.01 0\n", "0.01 1\n"), "sta_cond_default_arcs_enabled"),
            ("another slew", log_of(REPORT).replace("settings 0.1 ", "settings 0.2 "), "input slew"),
            ("a missing report", "sharq settings 0.1 0.01 0\n".to_string(), "no report of s[3] rise"),
            ("an open report", log_of(REPORT).replace("sharq end s[3] rise\n", ""), "does not end"),
            ("a garbled number", log_of(&REPORT.replace("0.225288", "0.22x288")), "garbled numbers"),
            ("a wrong sum", log_of(&REPORT.replace("0.225288", "0.125288")), "does not add up"),
            ("a wire delay", log_of(&REPORT.replace("0.026312    0.000000    0.034837 ^ _38_/B", "0.026312    0.001000    0.035837 ^ _38_/B")), "wire delay"),
            ("an arc split across instances", log_of(&REPORT.replace("^ _38_/X", "^ _39_/X")), "leaves _39_"),
            ("a missing arrival", log_of(&REPORT.replace("data arrival time", "arrival")), "no data arrival time"),
            ("a clocked start", log_of(&REPORT.replace("b[1] (input port)", "r/Q (rising edge-triggered flip-flop)")), "not an input port"),
            ("a cut table", log_of(&REPORT.replace("               0.251162    0.000000    0.260125 ^ s[3] (out)\n", "")), "before the end port"),
            ("an unread row", log_of(&REPORT.replace("v input external delay", "v input external delay\n   clock network delay")), "unread row"),
            ("another endpoint", log_of(&REPORT.replace("^ s[3] (out)", "^ s[2] (out)")), "not at the endpoint"),
        ];
        for (what, log, expected) in cases {
            let error = read(&log).err().unwrap_or_else(|| panic!("{what} was read"));
            let message = format!("{error:#}");
            println!("{what}: {message}");
            assert!(message.contains(expected), "{what}: {message}");
        }
    }

    #[test]
    fn queries_are_written_as_tcl_lists_and_odd_names_are_refused() {
        let query = Query {
            label: "p0 v3".to_string(),
            cases: vec![("a[0]".to_string(), true), ("ci".to_string(), false)],
            start: "b[1]".to_string(),
            start_edge: Edge::Fall,
            through: vec!["_35_/A".to_string(), "_38_/B".to_string()],
            end: "s[3]".to_string(),
            end_edge: Edge::Rise,
        };
        let mut run = case_run();
        run.library = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("Cargo.toml");
        run.netlist = run.library.clone();
        let text = settings_text(&run, Some(std::slice::from_ref(&query))).unwrap();
        println!("{text}");
        assert!(text.contains("  {{p0 v3} {{a[0]} 1 {ci} 0} fall {b[1]} {{_35_/A} {_38_/B}} rise {s[3]}}\n"), "{text}");
        assert!(text.contains("set input_slew 0.1\n") && text.contains("set output_load 0.01\n"), "{text}");
        let mut odd = query;
        odd.start = "b{1}".to_string();
        assert!(settings_text(&run, Some(&[odd])).is_err());
    }
}
