//! Written capacitance and leakage read back

use std::fs;
use std::path::Path;

use sharq::kit;
use sharq::liberty::bench::Thresholds;
use sharq::liberty::writer::{self, CellModel, InputPin, Units};
use sharq::liberty;
use sharq::study::Study;

const CELL: &str = "sg13g2_nand2b_1";
const CORNER: &str = "typ_1p20V_25C";

/// Six significant digits, as the writer gives them, with room for rounding.
const READ_BACK: f64 = 1e-5;

fn within(value: f64, reference: f64) -> bool {
    (value - reference).abs() <= READ_BACK * reference.abs()
}

/// The number of `name : value;` inside the group that opens on `opening`.
fn attribute(text: &str, opening: &str, name: &str) -> f64 {
    let start = text.find(opening).unwrap_or_else(|| panic!("no {opening:?} in the cell text"));
    let group = &text[start..];
    let group = &group[..group.find("\n    }").expect("the group closes")];
    let line = group.lines().map(str::trim).find(|line| line.starts_with(&format!("{name} : "))).unwrap_or_else(|| panic!("no {name} in {opening:?}"));
    line.trim_start_matches(&format!("{name} : ")).trim_end_matches(';').parse().unwrap_or_else(|_| panic!("{line} is not a number"))
}

/// Every `leakage_power` group as (when, value).
fn leakage_groups(text: &str) -> Vec<(String, f64)> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    lines
        .windows(3)
        .filter(|window| window[0] == "leakage_power () {")
        .map(|window| {
            let value = window[1].strip_prefix("value : ").and_then(|rest| rest.strip_suffix(';')).expect("a value line").parse().expect("a number");
            let when = window[2].strip_prefix("when : \"").and_then(|rest| rest.strip_suffix("\";")).expect("a when line");
            (when.to_string(), value)
        })
        .collect()
}

#[test]
fn written_capacitance_and_leakage_read_back_as_the_bench_figures() {
    let study = Study::open().expect("study");
    let cell = study.cell(CELL).unwrap();
    let corner = kit::select_corners(&study.corners, &[CORNER.to_string()]).unwrap().remove(0);
    let header = kit::read_liberty_header(&study.kit.liberty_typ()).unwrap();
    let thresholds = Thresholds::of(&header).unwrap();
    let units = Units::of(&header).unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("liberty_written");
    if folder.exists() {
        fs::remove_dir_all(&folder).unwrap();
    }

    // The file's units are read back from the header text, apart from Units::of
    assert_eq!(header.capacitive_load_unit, "1,pf");
    assert_eq!(header.attribute("leakage_power_unit"), Some("\"1pW\""));
    let (picofarad, picowatt) = (1e-12, 1e-12);

    // The bench's own figures, at the first point of the start grid as characterise takes them
    let (slews, loads) = liberty::start_grid(CELL).unwrap();
    println!("{CELL} at {CORNER}: capacitance at {:e} s and {:e} F, then leakage", slews[0], loads[0]);
    let capacitances = liberty::input_capacitances(&study, &cell, &corner, &thresholds, slews[0], loads[0], &folder).unwrap();
    let leakage = liberty::leakage(&study, &cell, &corner, &folder).unwrap();
    for (pin, rise, fall) in &capacitances {
        println!("  {pin}: rise {:.6} fF, fall {:.6} fF", rise * 1e15, fall * 1e15);
    }
    for (when, power) in &leakage {
        println!("  {when}: {:.6} pW", power * 1e12);
    }

    // The cell group as the writer gives it
    let model = CellModel {
        name: CELL.to_string(),
        area: kit::read_lef_areas(&study.kit.lef()).unwrap()[CELL],
        footprint: kit::read_liberty_footprints(&study.kit.liberty_typ()).unwrap()[CELL].clone(),
        leakage: leakage.clone(),
        inputs: capacitances
            .iter()
            .map(|(name, rise, fall)| InputPin { name: name.clone(), rise_capacitance: *rise, fall_capacitance: *fall, max_transition: *slews.last().unwrap() })
            .collect(),
        outputs: Vec::new(),
    };
    let text = writer::cell_text(&model, &units).unwrap();
    println!("{text}");

    // Each pin's rise and fall read back, and differ enough that an exchange fails the same bound
    assert_eq!(capacitances.len(), 2);
    for (pin, rise, fall) in &capacitances {
        let opening = format!("    pin ({pin}) {{");
        let written_rise = attribute(&text, &opening, "rise_capacitance") * picofarad;
        let written_fall = attribute(&text, &opening, "fall_capacitance") * picofarad;
        let written_mean = attribute(&text, &opening, "capacitance") * picofarad;
        println!("{pin}: written rise {written_rise:e} F against {rise:e} F, fall {written_fall:e} F against {fall:e} F");
        assert!(within(written_rise, *rise), "{pin} rise");
        assert!(within(written_fall, *fall), "{pin} fall");
        assert!(within(written_mean, (rise + fall) / 2.0), "{pin} capacitance");
        assert!(!within(written_fall, *rise) && !within(written_rise, *fall), "{pin}: rise and fall too close to tell an exchange");
    }

    // Every state's leakage read back, with the least and largest apart beyond the bound
    let written = leakage_groups(&text);
    assert_eq!(written.len(), leakage.len());
    for ((when, power), (written_when, value)) in leakage.iter().zip(&written) {
        println!("{when}: written {:e} W against {power:e} W", value * picowatt);
        assert_eq!(when, written_when);
        assert!(within(value * picowatt, *power), "{when}");
    }
    let order = |a: &&(String, f64), b: &&(String, f64)| a.1.total_cmp(&b.1);
    let least = leakage.iter().min_by(order).unwrap();
    let largest = leakage.iter().max_by(order).unwrap();
    assert!(!within(least.1, largest.1), "the states' leakage is too close to tell an exchange");
    let cell_leakage = attribute(&text, &format!("  cell ({CELL}) {{"), "cell_leakage_power") * picowatt;
    assert!(within(cell_leakage, model.cell_leakage()), "cell_leakage_power");
}
