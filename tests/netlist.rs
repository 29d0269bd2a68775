//! Kit netlists and refused inputs

use std::path::{Path, PathBuf};

use sharq::cell::Cell;
use sharq::kit::{self, Kit};
use sharq::netlist::read_library;

const CELLS: [&str; 7] = [
    "sg13g2_a221oi_1",
    "sg13g2_mux2_1",
    "sg13g2_xor2_1",
    "sg13g2_nor3_2",
    "sg13g2_nand2b_1",
    "sg13g2_inv_8",
    "sg13g2_inv_1",
];

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/netlist").join(name)
}

fn load_case(cdl: &str, spice: &str) -> String {
    let cdl = match read_library(&case(cdl)) {
        Ok(library) => library,
        Err(error) => return error.to_string(),
    };
    let spice = match read_library(&case(spice)) {
        Ok(library) => library,
        Err(error) => return error.to_string(),
    };
    match Cell::load(&cdl, &spice, "sg13g2_inv_1") {
        Ok(_) => "loaded".to_string(),
        Err(error) => error.to_string(),
    }
}

#[test]
fn every_cell_of_the_study_agrees_between_cdl_and_spice() {
    let kit = Kit::from_env().expect("kit");
    let cdl = read_library(&kit.cdl()).expect("kit CDL parses");
    let spice = read_library(&kit.spice()).expect("kit SPICE parses");
    for name in CELLS {
        let cell = Cell::load(&cdl, &spice, name).unwrap_or_else(|error| panic!("{error}"));
        println!("{name}: {} transistors, inputs {:?}", cell.transistors.len(), cell.inputs());
        assert_eq!(cell.outputs().len(), 1, "{name}");
        assert!(cell.transistors.iter().all(|t| t.ad > 0.0 && t.ps > 0.0), "{name}");
    }
}

#[test]
fn corners_equal_the_locked_ones_and_the_nominal_supply_the_kit_header() {
    let kit = Kit::from_env().expect("kit");
    let header = kit::read_liberty_header(&kit.liberty_typ()).expect("header");
    let limits = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/sharq.limits.toml")).expect("limits");
    let limits: toml::Table = limits.parse().expect("limits parse");
    let number = |value: &toml::Value| value.as_float().or_else(|| value.as_integer().map(|v| v as f64)).expect("a number");
    let locked: Vec<(String, String, f64, f64)> = limits["corner"]
        .as_array()
        .expect("corners")
        .iter()
        .map(|corner| {
            let name = corner["name"].as_str().expect("name").to_string();
            let process = corner["process"].as_str().expect("process").to_string();
            (name, process, number(&corner["vdd"]), number(&corner["temp"]))
        })
        .collect();

    // Compare name, process, supply and temperature of each corner
    let ours = kit::default_corners(&header);
    assert_eq!(ours.len(), locked.len());
    for (corner, (name, process, vdd, temp)) in ours.iter().zip(&locked) {
        println!("{}: {} {} V {} C", corner.name, corner.process, corner.vdd, corner.temp);
        assert_eq!(&corner.name, name);
        assert_eq!(&corner.process, process, "{name}");
        assert_eq!(corner.vdd, *vdd, "{name}");
        assert_eq!(corner.temp, *temp, "{name}");
    }
    assert_eq!(ours[0].vdd, header.nom_voltage);
}

#[test]
fn a_clean_pair_loads() {
    assert_eq!(load_case("inv_1.cdl", "continued.spice"), "loaded");
}

#[test]
fn refused_inputs_name_file_and_line() {
    let expectations = [
        ("garbled_value.cdl", "continued.spice", "garbled_value.cdl:4:"),
        ("inv_1.cdl", "truncated.spice", "truncated.spice:2:"),
        ("inv_1.cdl", "loose_continuation.spice", "loose_continuation.spice:2:"),
        ("inv_1.cdl", "long_nmos.spice", "long_nmos.spice:3:"),
        ("inv_1.cdl", "swapped_terminals.spice", "swapped_terminals.spice:4:"),
        ("no_pininfo.cdl", "continued.spice", "no_pininfo.cdl:2:"),
        ("inv_1.cdl", "extra_device.spice", "extra_device.spice:5:"),
        ("missing.cdl", "continued.spice", "missing.cdl:0: cannot read"),
    ];
    for (cdl, spice, expected) in expectations {
        let message = load_case(cdl, spice);
        println!("{cdl} + {spice}: {message}");
        assert!(message.contains(expected), "{cdl} + {spice}: {message}");
    }
}

#[test]
fn a_missing_cell_is_refused() {
    let kit = Kit::from_env().expect("kit");
    let cdl = read_library(&kit.cdl()).expect("kit CDL parses");
    let spice = read_library(&kit.spice()).expect("kit SPICE parses");
    let error = Cell::load(&cdl, &spice, "sg13g2_nokit_1").unwrap_err().to_string();
    assert!(error.contains("sg13g2_nokit_1 is missing"), "{error}");
}
