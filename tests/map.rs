//! Yosys map of the two designs onto the committed library and cut copies of it

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const LIBRARY: &str = "lib/sharq_sg13g2_typ_1p20V_25C.lib";
const DESIGNS: [&str; 2] = ["half_adder", "rca4"];

fn project(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn workspace(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("map").join(name);
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// Run `sharq map`; without Yosys on PATH when `yosys` is false.
fn sharq_map(liberty: &Path, design: &Path, out: &Path, yosys: bool) -> Output {
    println!("sharq map --liberty {} --design {} --out {}", liberty.display(), design.display(), out.display());
    let mut command = Command::new(env!("CARGO_BIN_EXE_sharq"));
    command.arg("map").arg("--liberty").arg(liberty).arg("--design").arg(design).arg("--out").arg(out).env("PDK", "ihp-sg13g2");
    if !yosys {
        let empty = out.join("empty_path");
        fs::create_dir_all(&empty).unwrap();
        command.env("PATH", &empty);
    }
    let output = command.output().expect("sharq runs");
    println!("{}", String::from_utf8_lossy(&output.stdout));
    println!("{}", String::from_utf8_lossy(&output.stderr));
    output
}

/// The library text without the group `cell (NAME) { ... }`.
fn without_cell(text: &str, name: &str) -> String {
    let opening = format!("  cell ({name}) {{");
    let start = text.find(&opening).unwrap_or_else(|| panic!("{name} is not in the library"));
    let mut depth = 0usize;
    let mut end = start;
    for (offset, c) in text[start..].char_indices() {
        match c {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    end = start + offset + 1;
                    break;
                }
            }
            _ => {}
        }
    }
    assert!(end > start, "the group of {name} is not closed");
    let end = end + text[end..].find('\n').map_or(0, |newline| newline + 1);
    let cut = format!("{}{}", &text[..start], &text[end..]);
    assert!(!cut.contains(&format!("cell ({name})")) && cut.matches("cell (").count() + 1 == text.matches("cell (").count());
    cut
}

fn cell_names(text: &str) -> Vec<String> {
    text.lines().filter_map(|line| line.trim().strip_prefix("cell (")).map(|rest| rest.split(')').next().unwrap().to_string()).collect()
}

/// The cell of every instance in a netlist written with -noexpr: lines `TYPE NAME (`.
fn instance_cells(netlist: &str) -> Vec<String> {
    netlist
        .lines()
        .filter_map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                [cell, _, "("] | [cell, "#("] => Some(cell.to_string()),
                _ => None,
            }
        })
        .collect()
}

/// Check a successful map and return its instance cells.
fn mapped_cells(output: &Output, out: &Path, design: &str, corner: &str, cells: &[String]) -> Vec<String> {
    assert!(output.status.success(), "sharq map failed on {design}");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.contains(&format!("Chip area for module '\\{design}'")), "{stdout}");
    assert!(out.join(format!("{design}_{corner}.log")).is_file() && out.join(format!("{design}_{corner}.ys")).is_file());
    assert!(!out.join(format!("{design}_{corner}.unchecked.v")).exists());
    let log = fs::read_to_string(out.join(format!("{design}_{corner}.log"))).unwrap();
    assert!(log.contains("SAT proof finished - no model found: SUCCESS!"), "{design}: the netlist was not proved equal to the design");
    let netlist = fs::read_to_string(out.join(format!("{design}_{corner}.v"))).unwrap();
    assert!(!netlist.contains('$'), "a generic gate is left in {design}:\n{netlist}");
    let found = instance_cells(&netlist);
    println!("{design}: {} instances", found.len());
    assert!(!found.is_empty(), "{design} has no instance");
    assert!(found.iter().all(|cell| cells.contains(cell)), "{design}: {found:?} against {cells:?}");
    found
}

#[test]
fn the_committed_library_maps_both_designs_onto_its_own_cells() {
    let out = workspace("committed");
    let liberty = project(LIBRARY);
    let cells = cell_names(&fs::read_to_string(&liberty).unwrap());
    assert_eq!(cells.len(), 6);
    for design in DESIGNS {
        let output = sharq_map(&liberty, &project(&format!("synth/{design}.v")), &out, true);
        mapped_cells(&output, &out, design, "typ_1p20V_25C", &cells);
    }
}

#[test]
fn a_library_without_sg13g2_nand2b_1_is_refused_before_yosys_runs() {
    let out = workspace("without_nand2b_1");
    let text = without_cell(&fs::read_to_string(project(LIBRARY)).unwrap(), "sg13g2_nand2b_1");
    let liberty = out.join("without_nand2b_1.lib");
    fs::write(&liberty, text).unwrap();
    let output = sharq_map(&liberty, &project("synth/rca4.v"), &out, false);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    let expected = format!(
        "sharq: {}: no cell is a NAND2 equivalent, a two-input cell whose truth table has one or three ones (NAND, AND, OR or NOR up to inverted inputs), and its two-input cells are sg13g2_xor2_1 (2 ones). ABC cannot map onto such a library (\"Could not match both phases of AIG node\"), so Yosys was not run",
        liberty.display()
    );
    assert!(stderr.lines().any(|line| line == expected), "{stderr}");
    assert!(!stderr.contains("cannot start yosys"), "{stderr}");
    assert!(!out.join("rca4_without_nand2b_1.log").exists() && !out.join("rca4_without_nand2b_1.ys").exists());
}

/// ABC maps onto a library without an inverter with exit 0, but the netlists differ from the
/// designs: the half adder's carry comes out as a + !b.
#[test]
fn a_library_without_sg13g2_inv_8_runs_in_abc_and_its_netlists_are_refused() {
    let out = workspace("without_inv_8");
    let text = without_cell(&fs::read_to_string(project(LIBRARY)).unwrap(), "sg13g2_inv_8");
    let cells = cell_names(&text);
    assert_eq!(cells.len(), 5);
    let liberty = out.join("without_inv_8.lib");
    fs::write(&liberty, text).unwrap();
    for design in DESIGNS {
        let output = sharq_map(&liberty, &project(&format!("synth/{design}.v")), &out, true);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{design} was taken");
        let expected = format!(
            "sharq: the netlist of {design} that ABC wrote differs from the design (Yosys's sat prints inputs where they differ in {}); {} has no inverter, and ABC warns that its mapper may then not work correctly",
            out.join(format!("{design}_without_inv_8.log")).display(),
            liberty.display()
        );
        assert!(stderr.lines().any(|line| line == expected), "{stderr}");

        // ABC finished, and the netlist holds library cells only
        let log = fs::read_to_string(out.join(format!("{design}_without_inv_8.log"))).unwrap();
        assert!(log.contains("genlib library reader cannot detect the invertor gate") && log.contains("SAT proof finished - model found: FAIL!"));
        let netlist = fs::read_to_string(out.join(format!("{design}_without_inv_8.unchecked.v"))).unwrap();
        let found = instance_cells(&netlist);
        println!("{design}: {found:?}");
        assert!(!found.is_empty() && found.iter().all(|cell| cells.contains(cell)) && !netlist.contains('$'));
        assert!(!out.join(format!("{design}_without_inv_8.v")).exists());
    }
}

#[test]
fn a_missing_or_garbled_library_is_refused_before_yosys_runs() {
    let out = workspace("garbled");
    let text = fs::read_to_string(project(LIBRARY)).unwrap();
    let design = project("synth/half_adder.v");

    // Refuse a missing library
    let missing = out.join("missing.lib");
    let output = sharq_map(&missing, &design, &out, false);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains(&format!("cannot read the library {}", missing.display())), "{stderr}");

    // Refuse a library cut short, a function over a pin the cell lacks, and a group that does not close
    let cases = [
        ("truncated.lib", text[..text.len() / 2 + text[text.len() / 2..].find("\n    pin (").unwrap()].to_string(), "the file ends inside a group"),
        ("function.lib", text.replacen("function : \"(!A*B)+(A*!B)\";", "function : \"(!A*C)+(A*!B)\";", 1), "the function of sg13g2_xor2_1 pin X"),
        ("unclosed.lib", text.trim_end().trim_end_matches('}').to_string(), "the file ends inside a group"),
    ];
    for (name, garbled, expected) in cases {
        assert_ne!(garbled, text, "{name} is the committed library");
        let liberty = out.join(name);
        fs::write(&liberty, garbled).unwrap();
        let output = sharq_map(&liberty, &design, &out, false);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{name} was taken");
        assert!(stderr.contains(&format!("{}:", liberty.display())) && stderr.contains(expected), "{name}: {stderr}");
        assert!(!stderr.contains("cannot start yosys"), "{stderr}");
    }
}

#[test]
fn a_design_that_yosys_refuses_fails_the_map() {
    let out = workspace("broken_design");
    let output = sharq_map(&project(LIBRARY), &project("tests/cases/map/broken.v"), &out, true);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("yosys failed on") && stderr.contains("ERROR"), "{stderr}");
    assert!(out.join("broken_typ_1p20V_25C.log").is_file());
    assert!(!out.join("broken_typ_1p20V_25C.v").exists());

    let output = sharq_map(&project(LIBRARY), &out.join("missing.v"), &out, true);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("missing.v is not a file"), "{stderr}");
}
