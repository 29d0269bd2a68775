//! Checks of Yosys's log and mapped netlist

use std::collections::BTreeMap;

use anyhow::{Result, bail};

use super::library::Library;

/// One cell instance of a mapped module.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub line: usize,
}

/// Declarations of a written netlist that are not instances.
const DECLARATIONS: [&str; 5] = ["input", "output", "inout", "wire", "assign"];

/// Split Verilog into words and single characters, dropping comments and attributes.
fn words(text: &str, label: &str) -> Result<Vec<(String, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut words = Vec::new();
    let mut line = 1;
    let mut at = 0;
    let closing = |at: usize, line: &mut usize, end: &str, what: &str| -> Result<usize> {
        let start = *line;
        let end: Vec<char> = end.chars().collect();
        let mut at = at;
        while at < chars.len() {
            if chars[at..].starts_with(&end) {
                return Ok(at + end.len());
            }
            if chars[at] == '\n' {
                *line += 1;
            }
            at += 1;
        }
        bail!("{label}:{start}: the {what} is not closed")
    };
    while at < chars.len() {
        let c = chars[at];
        if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() {
            at += 1;
        } else if chars[at..].starts_with(&['/', '*']) {
            at = closing(at + 2, &mut line, "*/", "comment")?;
        } else if chars[at..].starts_with(&['(', '*']) && chars.get(at + 2) != Some(&')') {
            at = closing(at + 2, &mut line, "*)", "attribute")?;
        } else if chars[at..].starts_with(&['/', '/']) {
            while at < chars.len() && chars[at] != '\n' {
                at += 1;
            }
        } else if c == '"' {
            at = closing(at + 1, &mut line, "\"", "string")?;
        } else if c == '\\' {
            // Read an escaped name up to the next white space
            let start = at;
            while at < chars.len() && !chars[at].is_whitespace() {
                at += 1;
            }
            words.push((chars[start + 1..at].iter().collect(), line));
        } else if c.is_alphanumeric() || c == '_' || c == '$' || c == '\'' {
            let start = at;
            while at < chars.len() && (chars[at].is_alphanumeric() || "_$'".contains(chars[at])) {
                at += 1;
            }
            words.push((chars[start..at].iter().collect(), line));
        } else {
            words.push((c.to_string(), line));
            at += 1;
        }
    }
    Ok(words)
}

/// Whether `words` are one parenthesised list and nothing after it.
fn closes_at_end(words: &[(String, usize)]) -> bool {
    if words.first().is_none_or(|(word, _)| word != "(") {
        return false;
    }
    let mut depth = 0usize;
    for (index, (word, _)) in words.iter().enumerate() {
        match word.as_str() {
            "(" => depth += 1,
            ")" => {
                depth -= 1;
                if depth == 0 {
                    return index == words.len() - 1;
                }
            }
            _ => {}
        }
    }
    false
}

/// The cell instances of module `top` in a netlist written by `write_verilog -noattr -noexpr`.
pub fn instances(text: &str, top: &str, label: &str) -> Result<Vec<Instance>> {
    let words = words(text, label)?;
    let mut found: Option<Vec<Instance>> = None;
    let mut at = 0;
    while at < words.len() {
        let (word, line) = &words[at];
        if word != "module" {
            bail!("{label}:{line}: {word} outside a module");
        }
        let Some((name, _)) = words.get(at + 1) else { bail!("{label}:{line}: a module without a name") };
        let module_line = *line;
        let mut module = Vec::new();

        // Read statements up to endmodule, each ended by a semicolon
        let Some(header_end) = words[at..].iter().position(|(word, _)| word == ";") else {
            bail!("{label}:{line}: the header of module {name} is not ended");
        };
        at += header_end + 1;
        loop {
            let Some((first, line)) = words.get(at) else { bail!("{label}:{module_line}: module {name} has no endmodule") };
            if first == "endmodule" {
                at += 1;
                break;
            }
            let Some(length) = words[at..].iter().position(|(word, _)| word == ";" || word == "endmodule") else {
                bail!("{label}:{line}: the statement is not ended");
            };
            let statement = &words[at..at + length];
            if words[at + length].0 == "endmodule" {
                bail!("{label}:{line}: the statement is not ended");
            }
            at += length + 1;
            if DECLARATIONS.contains(&first.as_str()) {
                continue;
            }

            // Match TYPE [#( parameters )] NAME ( connections )
            let mut position = 1;
            if statement.get(1).is_some_and(|(word, _)| word == "#") {
                let mut depth = 0;
                position = 2;
                loop {
                    match statement.get(position).map(|(word, _)| word.as_str()) {
                        Some("(") => depth += 1,
                        Some(")") => depth -= 1,
                        None => bail!("{label}:{line}: the parameters of {first} are not closed"),
                        _ => {}
                    }
                    position += 1;
                    if depth == 0 {
                        break;
                    }
                }
            }
            let instance = statement.get(position).map(|(word, _)| word.as_str());
            let connections = &statement[(position + 1).min(statement.len())..];
            let is_name = |word: &str| word.chars().next().is_some_and(|c| c.is_alphabetic() || c == '_' || c == '$');
            match instance {
                Some(instance) if closes_at_end(connections) && is_name(first) && is_name(instance) => {
                    module.push(Instance { cell: first.clone(), name: instance.to_string(), line: *line });
                }
                _ => bail!("{label}:{line}: a statement that is neither a declaration nor a cell instance, starting with {first}"),
            }
        }
        if name == top {
            found = Some(module);
        }
    }
    found.ok_or_else(|| anyhow::anyhow!("{label}: the netlist has no module {top}"))
}

/// Count the instances of each cell, refusing generic gates and cells that the library lacks.
pub fn check_instances(instances: &[Instance], library: &Library, label: &str, library_label: &str) -> Result<BTreeMap<String, usize>> {
    let mut counts: BTreeMap<String, usize> = BTreeMap::new();
    let mut problems = Vec::new();
    for instance in instances {
        if instance.cell.starts_with('$') {
            problems.push(format!("{label}:{}: the generic gate {} ({}) is left unmapped", instance.line, instance.cell, instance.name));
        } else if !library.has_cell(&instance.cell) {
            problems.push(format!("{label}:{}: {} is of {}, which is not a cell of {library_label}", instance.line, instance.name, instance.cell));
        } else {
            *counts.entry(instance.cell.clone()).or_default() += 1;
        }
    }
    if !problems.is_empty() {
        bail!("{}", problems.join("\n"));
    }
    Ok(counts)
}

/// Refuse a log with an error line. ABC's own errors come before Yosys's ERROR line.
pub fn check_log(log: &str, label: &str) -> Result<()> {
    let errors: Vec<&str> = log.lines().filter(|line| line.contains("ERROR") || line.starts_with("ABC: Error")).collect();
    if !errors.is_empty() {
        bail!("{label} reports an error:\n{}", errors.join("\n"));
    }
    Ok(())
}

/// The last statistics of `top` in a Yosys log: its lines up to the chip area, with the
/// count of every cell row.
#[derive(Debug, Clone, PartialEq)]
pub struct Statistics {
    pub lines: Vec<String>,
    pub counts: BTreeMap<String, usize>,
}

pub fn statistics(log: &str, top: &str, label: &str) -> Result<Statistics> {
    let lines: Vec<&str> = log.lines().collect();
    let Some(start) = lines.iter().rposition(|line| line.ends_with("Printing statistics.")) else {
        bail!("{label} holds no statistics");
    };
    let heading = format!("=== {top} ===");
    let Some(offset) = lines[start..].iter().position(|line| line.trim() == heading) else {
        bail!("{label}: the last statistics have no {heading}");
    };
    let first = start + offset;
    let Some(length) = lines[first..].iter().position(|line| line.trim_start().starts_with("Chip area for module")) else {
        bail!("{label}: the statistics of {top} give no chip area, so the library's areas were not read");
    };
    let block: Vec<String> = lines[first..=first + length].iter().map(|line| line.trim_end().to_string()).collect();

    // Count the cell rows: a count, an area or a dash, and a cell name
    let mut counts = BTreeMap::new();
    for line in &block {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if let [count, area, name] = fields.as_slice() {
            let area_like = *area == "-" || area.parse::<f64>().is_ok();
            let cell_like = !["cells", "wires", "ports"].contains(name);
            if let (Ok(count), true, true) = (count.parse::<usize>(), area_like, cell_like) {
                counts.insert(name.to_string(), count);
            }
        }
    }
    Ok(Statistics { lines: block, counts })
}

/// Refuse statistics whose cell counts differ from the netlist's.
pub fn check_counts(statistics: &Statistics, counts: &BTreeMap<String, usize>, label: &str) -> Result<()> {
    if statistics.counts != *counts {
        bail!("the statistics in {label} count {:?}, but the netlist holds {counts:?}", statistics.counts);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::super::library::parse_library;
    use super::*;

    const CLEAN: &str = include_str!("../../tests/cases/map/clean.v");
    const FOREIGN: &str = include_str!("../../tests/cases/map/foreign_cell.v");
    const GENERIC: &str = include_str!("../../tests/cases/map/generic_gate.v");
    const COARSE: &str = include_str!("../../tests/cases/map/coarse_gate.v");
    const LOG: &str = include_str!("../../tests/cases/map/stat.txt");

    fn library() -> Library {
        let mut text = String::from("library (test) {\n");
        for (name, inputs, function) in [("sg13g2_nand2b_1", ["A_N", "B"], "A_N+!B"), ("sg13g2_xor2_1", ["A", "B"], "(!A*B)+(A*!B)")] {
            text.push_str(&format!("  cell ({name}) {{\n    pin (Y) {{\n      direction : output;\n      function : \"{function}\";\n    }}\n"));
            for input in inputs {
                text.push_str(&format!("    pin ({input}) {{\n      direction : input;\n    }}\n"));
            }
            text.push_str("  }\n");
        }
        text.push_str("  cell (sg13g2_inv_8) {\n    pin (Y) {\n      direction : output;\n      function : \"!A\";\n    }\n    pin (A) {\n      direction : input;\n    }\n  }\n}\n");
        parse_library(&text, "test.lib").unwrap()
    }

    #[test]
    fn a_netlist_of_library_cells_passes() {
        let found = instances(CLEAN, "half_adder", "clean.v").unwrap();
        println!("{found:?}");
        assert_eq!(found.len(), 4);
        assert_eq!(found[0], Instance { cell: "sg13g2_inv_8".to_string(), name: "_2_".to_string(), line: 14 });
        let counts = check_instances(&found, &library(), "clean.v", "test.lib").unwrap();
        assert_eq!(counts, BTreeMap::from([("sg13g2_inv_8".to_string(), 2), ("sg13g2_nand2b_1".to_string(), 1), ("sg13g2_xor2_1".to_string(), 1)]));
    }

    #[test]
    fn a_foreign_cell_is_refused() {
        let found = instances(FOREIGN, "half_adder", "foreign_cell.v").unwrap();
        let message = check_instances(&found, &library(), "foreign_cell.v", "test.lib").unwrap_err().to_string();
        println!("{message}");
        assert_eq!(message, "foreign_cell.v:18: _3_ is of sg13g2_and2_1, which is not a cell of test.lib");
    }

    #[test]
    fn a_generic_gate_is_refused() {
        for (text, label, expected) in [(GENERIC, "generic_gate.v", "generic_gate.v:12: the generic gate $_AND_ (_0_) is left unmapped"), (COARSE, "coarse_gate.v", "coarse_gate.v:12: the generic gate $and (_0_) is left unmapped")] {
            let found = instances(text, "half_adder", label).unwrap();
            let message = check_instances(&found, &library(), label, "test.lib").unwrap_err().to_string();
            println!("{message}");
            assert!(message.contains(expected), "{message}");
        }
    }

    #[test]
    fn a_garbled_netlist_or_another_top_is_refused() {
        let cases = [
            (CLEAN.replace("endmodule", ""), "has no endmodule"),
            (CLEAN.replace("  );\n  sg13g2_xor2_1", "  )\n  sg13g2_xor2_1"), "neither a declaration nor a cell instance"),
            (CLEAN.replace("/* Generated", "/* Generated */ */"), "outside a module"),
            (CLEAN.replace("*/", ""), "comment is not closed"),
            (CLEAN.replace("  wire c;", "  wire c;\n  always @* c = a;"), "neither a declaration nor a cell instance"),
            (String::new(), "has no module half_adder"),
        ];
        for (text, expected) in cases {
            let message = instances(&text, "half_adder", "bad.v").unwrap_err().to_string();
            println!("{message}");
            assert!(message.starts_with("bad.v") && message.contains(expected), "{message}");
        }
        let message = instances(CLEAN, "rca4", "clean.v").unwrap_err().to_string();
        assert_eq!(message, "clean.v: the netlist has no module rca4");
    }

    #[test]
    fn an_error_line_fails_the_log() {
        assert!(check_log(LOG, "stat.txt").is_ok());
        for line in ["ERROR: ABC script did not complete successfully", "ABC: Error: Could not match both phases of AIG node 9."] {
            let message = check_log(&format!("{LOG}{line}\n"), "stat.txt").unwrap_err().to_string();
            println!("{message}");
            assert!(message.ends_with(line), "{message}");
        }
    }

    #[test]
    fn statistics_list_the_cells_and_must_agree_with_the_netlist() {
        let stat = statistics(LOG, "half_adder", "stat.txt").unwrap();
        println!("{}", stat.lines.join("\n"));
        assert!(stat.lines[0].contains("=== half_adder ===") && stat.lines.last().unwrap().contains("Chip area for module '\\half_adder': 59.875200"));
        let mut counts = BTreeMap::from([("sg13g2_inv_8".to_string(), 2), ("sg13g2_nand2b_1".to_string(), 1), ("sg13g2_xor2_1".to_string(), 1)]);
        assert_eq!(stat.counts, counts);
        assert!(check_counts(&stat, &counts, "stat.txt").is_ok());

        // Try one count more, one less, and a cell missing
        for change in [3, 1] {
            counts.insert("sg13g2_inv_8".to_string(), change);
            assert!(check_counts(&stat, &counts, "stat.txt").is_err(), "{change}");
        }
        counts.remove("sg13g2_inv_8");
        assert!(check_counts(&stat, &counts, "stat.txt").is_err());

        assert!(statistics(LOG, "rca4", "stat.txt").is_err());
        assert!(statistics(&LOG.replace("Chip area", "Area"), "half_adder", "stat.txt").is_err());
        assert!(statistics("", "half_adder", "stat.txt").is_err());
    }
}
