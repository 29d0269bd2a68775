//! Cells and functions of a Liberty library

use std::fs;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::liberty::function;
use crate::paths::library::{Group, parse_liberty};

/// A cell with its pins in the order the library gives them.
#[derive(Debug, Clone, PartialEq)]
pub struct LibraryCell {
    pub name: String,
    pub line: usize,
    pub inputs: Vec<String>,
    /// Each output with its truth table over `inputs` (the first input the most significant
    /// bit), or none where the pin has no `function`
    pub outputs: Vec<(String, Option<Vec<bool>>)>,
}

impl LibraryCell {
    /// The truth table of a two-input cell with one output that has a function.
    pub fn two_input_table(&self) -> Option<&[bool]> {
        match (self.inputs.len(), self.outputs.as_slice()) {
            (2, [(_, Some(table))]) => Some(table),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub cells: Vec<LibraryCell>,
}

impl Library {
    pub fn has_cell(&self, name: &str) -> bool {
        self.cells.iter().any(|cell| cell.name == name)
    }

    /// Cells of one input and one output that invert it.
    pub fn inverters(&self) -> Vec<&str> {
        let inverts = |cell: &LibraryCell| cell.inputs.len() == 1 && matches!(cell.outputs.as_slice(), [(_, Some(table))] if table == &[true, false]);
        self.cells.iter().filter(|cell| inverts(cell)).map(|cell| cell.name.as_str()).collect()
    }
}

/// Read the cells, pins and functions of a Liberty file.
pub fn read_library(path: &Path) -> Result<Library> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read the library {}", path.display()))?;
    parse_library(&text, &path.display().to_string())
}

pub fn parse_library(text: &str, label: &str) -> Result<Library> {
    let library = parse_liberty(text, label)?;
    let Some(name) = library.arguments.first() else { bail!("{label}:{}: the library has no name", library.line) };

    let mut cells: Vec<LibraryCell> = Vec::new();
    for group in library.groups_of("cell") {
        let cell = read_cell(group, label)?;
        if let Some(first) = cells.iter().find(|other| other.name == cell.name) {
            bail!("{label}:{}: cell {} is given twice (first at line {})", cell.line, cell.name, first.line);
        }
        cells.push(cell);
    }
    if cells.is_empty() {
        bail!("{label}: the library {name} has no cell");
    }
    Ok(Library { name: name.clone(), cells })
}

fn read_cell(group: &Group, label: &str) -> Result<LibraryCell> {
    let [name] = group.arguments.as_slice() else { bail!("{label}:{}: a cell group takes one name", group.line) };

    // Sort the pins by direction
    let mut inputs = Vec::new();
    let mut outputs: Vec<(String, Option<(String, usize)>)> = Vec::new();
    for pin in group.groups_of("pin") {
        let Some(direction) = pin.attribute("direction") else {
            bail!("{label}:{}: pin {} of {name} has no direction", pin.line, pin.arguments.join(", "));
        };
        for pin_name in &pin.arguments {
            match direction {
                "input" => inputs.push(pin_name.clone()),
                "output" | "inout" => outputs.push((pin_name.clone(), pin.attribute("function").map(|text| (text.to_string(), pin.line)))),
                "internal" => {}
                other => bail!("{label}:{}: pin {pin_name} of {name} has the direction {other}", pin.line),
            }
        }
    }

    // Tabulate the output functions
    let names: Vec<&str> = inputs.iter().map(String::as_str).collect();
    let outputs = outputs
        .into_iter()
        .map(|(pin, function)| {
            let table = function
                .map(|(text, line)| function::truth_table_of(&text, &names).with_context(|| format!("{label}:{line}: the function of {name} pin {pin}")))
                .transpose()?;
            Ok((pin, table))
        })
        .collect::<Result<Vec<_>>>()?;
    Ok(LibraryCell { name: name.clone(), line: group.line, inputs, outputs })
}

/// A two-input function with an odd number of ones: NAND, AND, OR or NOR up to inverted inputs.
pub fn nand2_equivalent(table: &[bool]) -> bool {
    table.len() == 4 && table.iter().filter(|&&one| one).count() % 2 == 1
}

/// Refuse a library without a NAND2 equivalent, on which ABC's mapper stops.
pub fn check_nand2(library: &Library, label: &str) -> Result<()> {
    let two_input: Vec<(&str, &[bool])> = library.cells.iter().filter_map(|cell| cell.two_input_table().map(|table| (cell.name.as_str(), table))).collect();
    if two_input.iter().any(|(_, table)| nand2_equivalent(table)) {
        return Ok(());
    }
    let found = if two_input.is_empty() {
        "it has no two-input cell".to_string()
    } else {
        let listed: Vec<String> = two_input.iter().map(|(name, table)| format!("{name} ({} ones)", table.iter().filter(|&&one| one).count())).collect();
        format!("its two-input cells are {}", listed.join(", "))
    };
    bail!(
        "{label}: no cell is a NAND2 equivalent, a two-input cell whose truth table has one or three ones (NAND, AND, OR or NOR up to inverted inputs), and {found}. \
         ABC cannot map onto such a library (\"Could not match both phases of AIG node\"), so Yosys was not run"
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn library_text(cells: &str) -> String {
        format!("/* test library */\nlibrary (test) {{\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n{cells}}}\n")
    }

    fn cell_text(name: &str, inputs: &[&str], function: &str) -> String {
        let mut text = format!("  cell ({name}) {{\n    area : 1.5;\n    pin (Y) {{\n      direction : output;\n      function : \"{function}\";\n");
        text.push_str("      timing () {\n        related_pin : \"A\";\n        values ( \"1, 2\", \\\n          \"3, 4\");\n      }\n    }\n");
        for input in inputs {
            text.push_str(&format!("    pin ({input}) {{\n      direction : input;\n    }}\n"));
        }
        text.push_str("  }\n");
        text
    }

    fn table(ones: &[usize]) -> Vec<bool> {
        (0..4).map(|index| ones.contains(&index)).collect()
    }

    #[test]
    fn the_nand2_rule_takes_one_or_three_ones() {
        for (ones, expected) in [(vec![], false), (vec![3], true), (vec![1, 2], false), (vec![0, 1, 2], true), (vec![0, 1, 2, 3], false)] {
            let truth = table(&ones);
            println!("{} ones: {truth:?} -> {}", ones.len(), nand2_equivalent(&truth));
            assert_eq!(nand2_equivalent(&truth), expected, "{ones:?}");
        }
        assert!(!nand2_equivalent(&[true, false]), "a one-input table is no NAND2");
        assert!(!nand2_equivalent(&[true, false, false, false, false, false, false, false]), "a three-input table is no NAND2");
    }

    #[test]
    fn reads_cells_pins_and_functions() {
        let text = library_text(&(cell_text("nand2b", &["A_N", "B"], "A_N+!B") + &cell_text("inv", &["A"], "!A")));
        let library = parse_library(&text, "test.lib").unwrap();
        assert_eq!(library.name, "test");
        assert_eq!(library.cells.len(), 2);
        let nand2b = &library.cells[0];
        println!("{nand2b:?}");
        assert_eq!(nand2b.inputs, vec!["A_N", "B"]);
        assert_eq!(nand2b.two_input_table(), Some(&[true, false, true, true][..]));
        assert_eq!(library.cells[1].two_input_table(), None);
        assert!(library.has_cell("inv") && !library.has_cell("buf"));
        assert_eq!(library.inverters(), vec!["inv"]);
        let buffer = parse_library(&library_text(&cell_text("buf", &["A"], "A")), "test.lib").unwrap();
        assert!(buffer.inverters().is_empty());
        assert!(check_nand2(&library, "test.lib").is_ok());
    }

    #[test]
    fn a_library_without_a_nand2_equivalent_is_named() {
        let text = library_text(&(cell_text("xor2", &["A", "B"], "(A^B)") + &cell_text("inv", &["A"], "!A")));
        let library = parse_library(&text, "test.lib").unwrap();
        let message = check_nand2(&library, "test.lib").unwrap_err().to_string();
        println!("{message}");
        assert!(message.contains("no cell is a NAND2 equivalent") && message.contains("xor2 (2 ones)"), "{message}");
        let library = parse_library(&library_text(&cell_text("inv", &["A"], "!A")), "test.lib").unwrap();
        let message = check_nand2(&library, "test.lib").unwrap_err().to_string();
        assert!(message.contains("it has no two-input cell"), "{message}");
    }

    #[test]
    fn a_garbled_library_is_refused_with_its_line() {
        let good = library_text(&cell_text("nand2b", &["A_N", "B"], "A_N+!B"));
        let cases = [
            (good[..good.len() - 10].to_string(), "the file ends inside a group"),
            (good.replace("direction : input;", "direction input;"), "direction is followed by"),
            (good.replace("A_N+!B", "A_N+!C"), "the function of nand2b pin Y"),
            (good.replace("A_N+!B", "A_N+*B"), "the function of nand2b pin Y"),
            (good.replace("      direction : input;\n", ""), "has no direction"),
            (good.replace("/* test library */", "/* test library"), "a comment does not close"),
            (good.replace("\"1ns\"", "\"1ns"), "a string does not close"),
            (good.replace("time_unit : \"1ns\";", "time_unit : ;"), "expected a value"),
            (good.clone() + "cell (x) { }\n", "text after the library group"),
            (library_text(""), "has no cell"),
            (library_text(&(cell_text("a", &["A"], "!A") + &cell_text("a", &["A"], "!A"))), "is given twice"),
            (String::new(), "the file ends inside a group"),
        ];
        assert!(parse_library(&good, "test.lib").is_ok());
        for (text, expected) in cases {
            let message = format!("{:#}", parse_library(&text, "test.lib").unwrap_err());
            println!("{message}");
            assert!(message.starts_with("test.lib") && message.contains(expected), "{message}");
        }
    }

    #[test]
    fn a_missing_library_is_refused() {
        let message = read_library(Path::new("tests/cases/map/no_such.lib")).unwrap_err().to_string();
        assert!(message.contains("cannot read the library tests/cases/map/no_such.lib"), "{message}");
    }
}
