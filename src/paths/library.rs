//! Liberty cells for timing and logic

use std::fs;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::liberty::arcs::Edge;
use crate::liberty::grid::Table;

/// One statement of a Liberty file.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub arguments: Vec<String>,
    pub simple: Vec<(String, String)>,
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
    pub line: usize,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.simple.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str())
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.complex.iter().find(|(key, _)| key == name).map(|(_, values)| values.as_slice())
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    fn name(&self) -> &str {
        self.arguments.first().map_or("", String::as_str)
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Quoted(String),
    Symbol(char),
}

fn tokenize(text: &str, label: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        match c {
            '\n' => {
                line += 1;
                at += 1;
            }
            c if c.is_whitespace() => at += 1,
            // A backslash ends a line that goes on below
            '\\' => at += 1,
            '/' if chars.get(at + 1) == Some(&'*') => {
                let opened = line;
                at += 2;
                loop {
                    if at + 1 >= chars.len() {
                        bail!("{label}:{opened}: a comment does not close");
                    }
                    if chars[at] == '*' && chars[at + 1] == '/' {
                        at += 2;
                        break;
                    }
                    if chars[at] == '\n' {
                        line += 1;
                    }
                    at += 1;
                }
            }
            '"' => {
                let opened = line;
                let start = at + 1;
                at = start;
                while at < chars.len() && chars[at] != '"' {
                    if chars[at] == '\n' {
                        line += 1;
                    }
                    at += 1;
                }
                if at >= chars.len() {
                    bail!("{label}:{opened}: a string does not close");
                }
                tokens.push((Token::Quoted(chars[start..at].iter().collect()), opened));
                at += 1;
            }
            '(' | ')' | '{' | '}' | ':' | ';' | ',' => {
                tokens.push((Token::Symbol(c), line));
                at += 1;
            }
            _ => {
                let start = at;
                while at < chars.len() && !chars[at].is_whitespace() && !"(){}:;,\"\\".contains(chars[at]) {
                    at += 1;
                }
                tokens.push((Token::Word(chars[start..at].iter().collect()), line));
            }
        }
    }
    Ok(tokens)
}

struct Reader<'a> {
    tokens: &'a [(Token, usize)],
    at: usize,
    label: &'a str,
}

impl Reader<'_> {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(0, |(_, line)| *line)
    }

    fn next(&mut self) -> Result<Token> {
        let token = self.tokens.get(self.at).map(|(token, _)| token.clone());
        self.at += 1;
        token.with_context(|| format!("{}:{}: the file ends inside a group", self.label, self.line()))
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|(token, _)| token)
    }

    fn expect(&mut self, wanted: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Symbol(found) if found == wanted => Ok(()),
            other => bail!("{}:{line}: expected '{wanted}', found {other:?}", self.label),
        }
    }

    fn value(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Token::Word(word) => Ok(word),
            Token::Quoted(text) => Ok(text),
            other => bail!("{}:{line}: expected a value, found {other:?}", self.label),
        }
    }

    /// The statements of a group body, up to its closing brace.
    fn body(&mut self, group: &mut Group) -> Result<()> {
        loop {
            if self.peek() == Some(&Token::Symbol('}')) {
                self.at += 1;
                return Ok(());
            }
            let line = self.line();
            let Token::Word(name) = self.next()? else {
                bail!("{}:{line}: expected an attribute or a group", self.label);
            };
            match self.next()? {
                Token::Symbol(':') => {
                    let value = self.value()?;
                    self.expect(';')?;
                    group.simple.push((name, value));
                }
                Token::Symbol('(') => {
                    let arguments = self.arguments()?;
                    match self.next()? {
                        Token::Symbol('{') => {
                            let mut inner = Group { kind: name, arguments, simple: Vec::new(), complex: Vec::new(), groups: Vec::new(), line };
                            self.body(&mut inner)?;
                            group.groups.push(inner);
                        }
                        Token::Symbol(';') => group.complex.push((name, arguments)),
                        other => bail!("{}:{line}: {name} (...) is followed by {other:?}", self.label),
                    }
                }
                other => bail!("{}:{line}: {name} is followed by {other:?}", self.label),
            }
        }
    }

    fn arguments(&mut self) -> Result<Vec<String>> {
        let mut arguments = Vec::new();
        if self.peek() == Some(&Token::Symbol(')')) {
            self.at += 1;
            return Ok(arguments);
        }
        loop {
            arguments.push(self.value()?);
            let line = self.line();
            match self.next()? {
                Token::Symbol(',') => {}
                Token::Symbol(')') => return Ok(arguments),
                other => bail!("{}:{line}: expected ',' or ')', found {other:?}", self.label),
            }
        }
    }
}

/// Parse the library group of a Liberty text.
pub fn parse_liberty(text: &str, label: &str) -> Result<Group> {
    let tokens = tokenize(text, label)?;
    let mut reader = Reader { tokens: &tokens, at: 0, label };
    let line = reader.line();
    match (reader.next()?, reader.next()?) {
        (Token::Word(kind), Token::Symbol('(')) if kind == "library" => {}
        _ => bail!("{label}:{line}: the file does not open with a library group"),
    }
    let arguments = reader.arguments()?;
    reader.expect('{')?;
    let mut library = Group { kind: "library".to_string(), arguments, simple: Vec::new(), complex: Vec::new(), groups: Vec::new(), line };
    reader.body(&mut library)?;
    if reader.at != tokens.len() {
        bail!("{label}:{}: text after the library group", reader.line());
    }
    Ok(library)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinDirection {
    Input,
    Output,
}

/// One timing group of an output pin.
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub when: Option<String>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub line: usize,
}

impl Timing {
    /// The delay table of an output edge.
    pub fn delay(&self, output_edge: Edge) -> &Table {
        match output_edge {
            Edge::Rise => &self.cell_rise,
            Edge::Fall => &self.cell_fall,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct LibraryPin {
    pub name: String,
    pub direction: PinDirection,
    pub function: Option<String>,
    pub timings: Vec<Timing>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LibraryCell {
    pub name: String,
    pub pins: Vec<LibraryPin>,
}

impl LibraryCell {
    pub fn pin(&self, name: &str) -> Option<&LibraryPin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn inputs(&self) -> Vec<&str> {
        self.pins.iter().filter(|pin| pin.direction == PinDirection::Input).map(|pin| pin.name.as_str()).collect()
    }

    pub fn outputs(&self) -> Vec<&LibraryPin> {
        self.pins.iter().filter(|pin| pin.direction == PinDirection::Output).collect()
    }
}

/// The cells of a library with their units.
#[derive(Debug, Clone, PartialEq)]
pub struct CellLibrary {
    pub name: String,
    pub cells: Vec<LibraryCell>,
    /// Seconds in one time unit of the file
    pub time_unit: f64,
    /// Farads in one capacitance unit of the file
    pub capacitance_unit: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
}

impl CellLibrary {
    pub fn cell(&self, name: &str) -> Option<&LibraryCell> {
        self.cells.iter().find(|cell| cell.name == name)
    }
}

fn scale(text: &str, units: &[(&str, f64)], what: &str, label: &str) -> Result<f64> {
    let text = text.trim().to_ascii_lowercase();
    let split = text.find(|c: char| c.is_ascii_alphabetic()).with_context(|| format!("{label}: the {what} unit {text} has no unit name"))?;
    let (count, unit) = text.split_at(split);
    let count: f64 = count.trim().parse().with_context(|| format!("{label}: the {what} unit {text} is garbled"))?;
    let (_, factor) = units.iter().find(|(name, _)| *name == unit.trim()).with_context(|| format!("{label}: the {what} unit {text} is not known"))?;
    Ok(count * factor)
}

fn numbers(text: &str, what: &str, label: &str, line: usize) -> Result<Vec<f64>> {
    text.split(',')
        .map(|item| {
            let item = item.trim();
            item.parse::<f64>().ok().filter(|value| value.is_finite()).with_context(|| format!("{label}:{line}: {what} holds {item:?}, not a number"))
        })
        .collect()
}

fn table(group: &Group, library: &Group, label: &str) -> Result<Table> {
    let template_name = group.name();
    let template = library
        .groups_of("lu_table_template")
        .find(|template| template.name() == template_name)
        .with_context(|| format!("{label}:{}: {} names template {template_name}, which the library does not define", group.line, group.kind))?;
    if template.attribute("variable_1") != Some("input_net_transition") || template.attribute("variable_2") != Some("total_output_net_capacitance") {
        bail!("{label}:{}: template {template_name} is not indexed by input slew and then output load", template.line);
    }
    let axis = |name: &str| -> Result<Vec<f64>> {
        let values = group.complex(name).with_context(|| format!("{label}:{}: {} has no {name}", group.line, group.kind))?;
        let [text] = values else { bail!("{label}:{}: {name} of {} is not one string", group.line, group.kind) };
        let axis = numbers(text, name, label, group.line)?;
        if axis.len() < 2 || axis.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("{label}:{}: {name} of {} does not rise", group.line, group.kind);
        }
        Ok(axis)
    };
    let slews = axis("index_1")?;
    let loads = axis("index_2")?;
    let rows = group.complex("values").with_context(|| format!("{label}:{}: {} has no values", group.line, group.kind))?;
    if rows.len() != slews.len() {
        bail!("{label}:{}: {} has {} rows for {} slews", group.line, group.kind, rows.len(), slews.len());
    }
    let values = rows
        .iter()
        .map(|row| {
            let row = numbers(row, "values", label, group.line)?;
            if row.len() != loads.len() {
                bail!("{label}:{}: a row of {} has {} values for {} loads", group.line, group.kind, row.len(), loads.len());
            }
            Ok(row)
        })
        .collect::<Result<Vec<_>>>()?;
    Ok(Table { slews, loads, values })
}

fn timing(group: &Group, library: &Group, label: &str) -> Result<Timing> {
    let related_pin = group.attribute("related_pin").with_context(|| format!("{label}:{}: a timing group has no related_pin", group.line))?.to_string();
    let one = |kind: &str| -> Result<Table> {
        let mut found = group.groups_of(kind);
        let first = found.next().with_context(|| format!("{label}:{}: the timing group of {related_pin} has no {kind}", group.line))?;
        if found.next().is_some() {
            bail!("{label}:{}: the timing group of {related_pin} has two {kind}", group.line);
        }
        table(first, library, label)
    };
    Ok(Timing {
        when: group.attribute("when").map(str::to_string),
        cell_rise: one("cell_rise")?,
        cell_fall: one("cell_fall")?,
        rise_transition: one("rise_transition")?,
        fall_transition: one("fall_transition")?,
        line: group.line,
        related_pin,
    })
}

/// The cells, pins, functions and delay tables of a Liberty text.
pub fn read_cells(text: &str, label: &str) -> Result<CellLibrary> {
    let library = parse_liberty(text, label)?;
    let attribute = |name: &str| library.attribute(name).with_context(|| format!("{label}: the library has no {name}"));
    let time_unit = scale(attribute("time_unit")?, &[("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6)], "time", label)?;
    let load_unit = library.complex("capacitive_load_unit").with_context(|| format!("{label}: the library has no capacitive_load_unit"))?;
    let [count, unit] = load_unit else { bail!("{label}: capacitive_load_unit is garbled") };
    let capacitance_unit = scale(&format!("{count}{unit}"), &[("ff", 1e-15), ("pf", 1e-12)], "capacitance", label)?;
    let number = |name: &str| -> Result<f64> { attribute(name)?.parse().with_context(|| format!("{label}: {name} is not a number")) };

    let mut cells = Vec::new();
    for cell in library.groups_of("cell") {
        let mut pins = Vec::new();
        for pin in cell.groups_of("pin") {
            let direction = match pin.attribute("direction") {
                Some("input") => PinDirection::Input,
                Some("output") => PinDirection::Output,
                other => bail!("{label}:{}: pin {} of {} has direction {other:?}", pin.line, pin.name(), cell.name()),
            };
            let timings = pin.groups_of("timing").map(|group| timing(group, &library, label)).collect::<Result<Vec<_>>>()?;
            pins.push(LibraryPin { name: pin.name().to_string(), direction, function: pin.attribute("function").map(str::to_string), timings });
        }
        if cells.iter().any(|known: &LibraryCell| known.name == cell.name()) {
            bail!("{label}:{}: cell {} is given twice", cell.line, cell.name());
        }
        cells.push(LibraryCell { name: cell.name().to_string(), pins });
    }
    if cells.is_empty() {
        bail!("{label}: the library holds no cell");
    }
    Ok(CellLibrary {
        name: library.name().to_string(),
        cells,
        time_unit,
        capacitance_unit,
        nom_voltage: number("nom_voltage")?,
        nom_temperature: number("nom_temperature")?,
    })
}

pub fn read_library_cells(path: &Path) -> Result<CellLibrary> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    read_cells(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    pub const LIBRARY: &str = r#"/* case */
library (case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (inv) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_template_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.002");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.04" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.002");
          values ("1, 2", "3, 4");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.002");
          values ("1, 2", "3, 4");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.002");
          values ("1, 2", "3, 4");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
"#;

    #[test]
    fn reads_units_functions_and_tables() {
        let library = read_cells(LIBRARY, "case.lib").unwrap();
        assert_eq!(library.time_unit, 1e-9);
        assert_eq!(library.capacitance_unit, 1e-12);
        let cell = library.cell("inv").unwrap();
        assert_eq!(cell.inputs(), ["A"]);
        let output = cell.pin("Y").unwrap();
        assert_eq!(output.function.as_deref(), Some("!A"));
        let timing = &output.timings[0];
        assert_eq!(timing.when.as_deref(), Some("!B"));
        assert_eq!(timing.cell_rise.values, [[0.01, 0.02], [0.03, 0.04]]);
        assert!((timing.cell_rise.interpolate(0.15, 0.0015).unwrap() - 0.025).abs() < 1e-12);
    }

    #[test]
    fn refuses_a_garbled_library() {
        let cases = [
            ("a short row", LIBRARY.replace("\"0.03, 0.04\"", "\"0.03\""), "1 values for 2 loads"),
            ("a word in a row", LIBRARY.replace("0.03, 0.04", "0.03, x"), "not a number"),
            ("a missing table", LIBRARY.replacen("fall_transition (delay_template_2x2)", "other (delay_template_2x2)", 1), "no fall_transition"),
            ("an unknown template", LIBRARY.replacen("cell_rise (delay_template_2x2)", "cell_rise (delay_template_9x9)", 1), "does not define"),
            ("swapped variables", LIBRARY.replace("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance"), "not indexed"),
            ("a falling index", LIBRARY.replacen("\"0.1, 0.2\"", "\"0.2, 0.1\"", 1), "does not rise"),
            ("an unknown unit", LIBRARY.replace("\"1ns\"", "\"1fortnight\""), "not known"),
            ("a missing brace", LIBRARY.replacen("  }\n}\n", "", 1), "ends inside a group"),
            ("a missing semicolon", LIBRARY.replace("direction : input;", "direction : input"), "expected ';'"),
            ("an open comment", format!("{LIBRARY}/* tail"), "does not close"),
        ];
        for (what, text, expected) in cases {
            let error = read_cells(&text, "case.lib").err().unwrap_or_else(|| panic!("{what} was read"));
            let message = format!("{error:#}");
            println!("{what}: {message}");
            assert!(message.contains(expected) && message.starts_with("case.lib"), "{what}: {message}");
        }
    }
}
