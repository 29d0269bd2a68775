//! Kit files, corners and the Liberty header

use std::collections::BTreeMap;
use std::env;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use nom::IResult;
use nom::Parser;
use nom::bytes::complete::{take_till, take_while1};
use nom::character::complete::{char, space0};

use crate::paths::library::{Group, parse_liberty};
use crate::run::PDK_NAME;

/// Where the kit lies and what it holds.
#[derive(Debug, Clone)]
pub struct Kit {
    pub pdk_root: PathBuf,
}

impl Kit {
    /// The kit under `$PDK_ROOT`, which must hold ihp-sg13g2.
    pub fn from_env() -> Result<Kit> {
        let root = env::var_os("PDK_ROOT").context("PDK_ROOT is not set")?;
        Kit::open(Path::new(&root), PDK_NAME)
    }

    /// The kit `name` under `pdk_root`; only ihp-sg13g2 is served.
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit> {
        if name != PDK_NAME {
            bail!("kit {name} is not served; sharq characterises {PDK_NAME} only");
        }
        let kit = Kit {
            pdk_root: pdk_root.to_path_buf(),
        };
        for path in [kit.cdl(), kit.spice(), kit.liberty_typ(), kit.lef(), kit.mos_corners(), kit.spiceinit()] {
            if !path.is_file() {
                bail!("kit file {} is missing", path.display());
            }
        }
        Ok(kit)
    }

    fn base(&self) -> PathBuf {
        self.pdk_root.join(PDK_NAME)
    }

    pub fn cdl(&self) -> PathBuf {
        self.base().join("libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
    }

    pub fn spice(&self) -> PathBuf {
        self.base().join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    }

    pub fn liberty_typ(&self) -> PathBuf {
        self.base().join("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    }

    pub fn mos_corners(&self) -> PathBuf {
        self.base().join("libs.tech/ngspice/models/cornerMOSlv.lib")
    }

    pub fn lef(&self) -> PathBuf {
        self.base().join("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.base().join("libs.tech/ngspice/.spiceinit")
    }

    /// Model lines of a corner for a deck.
    pub fn model_lines(&self, corner: &Corner) -> String {
        format!(
            ".lib {} mos_{}\n.temp {}\n",
            self.mos_corners().display(),
            corner.process,
            corner.temp
        )
    }
}

/// A characterisation corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// The four corners of the specification; the nominal supply comes from the kit's header.
pub fn default_corners(header: &LibertyHeader) -> Vec<Corner> {
    let corner = |name: &str, vdd: f64| Corner {
        name: name.to_string(),
        process: "tt".to_string(),
        vdd,
        temp: 25.0,
    };
    vec![
        corner("typ_1p20V_25C", header.nom_voltage),
        corner("typ_1p00V_25C", 1.0),
        corner("typ_0p80V_25C", 0.8),
        corner("typ_0p60V_25C", 0.6),
    ]
}

/// Pick corners by name, each once in the order first given, refusing an unknown one.
pub fn select_corners(all: &[Corner], names: &[String]) -> Result<Vec<Corner>> {
    if names.is_empty() {
        return Ok(all.to_vec());
    }
    let mut chosen: Vec<Corner> = Vec::new();
    for name in names {
        let Some(corner) = all.iter().find(|corner| &corner.name == name) else {
            let known: Vec<_> = all.iter().map(|c| c.name.as_str()).collect();
            bail!("unknown corner {name}; known: {}", known.join(", "));
        };
        if !chosen.iter().any(|picked| &picked.name == name) {
            chosen.push(corner.clone());
        }
    }
    Ok(chosen)
}

/// What a Liberty cell group says of its logic.
#[derive(Debug, Clone, PartialEq)]
pub enum CellKind {
    Combinational,
    /// A clock or bus-hold pin, or a ff, latch or statetable group, named
    Sequential(String),
    /// The output that can float and the condition that releases it
    ThreeState { pin: String, condition: String },
}

impl fmt::Display for CellKind {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            CellKind::Combinational => write!(f, "is combinational"),
            CellKind::Sequential(why) => write!(f, "is sequential ({why})"),
            CellKind::ThreeState { pin, condition } => write!(f, "is three-state (output {pin} floats when {condition} is true)"),
        }
    }
}

/// The kind of one cell group: sequential wins over three-state.
pub fn cell_kind(cell: &Group) -> CellKind {
    let pins: Vec<&Group> = cell.groups_of("pin").collect();
    if let Some(pin) = pins.iter().find(|pin| pin.attribute("clock") == Some("true")) {
        return CellKind::Sequential(format!("clock pin {}", pin.arguments.join(",")));
    }
    if let Some(pin) = pins.iter().find(|pin| pin.attribute("driver_type") == Some("bus_hold")) {
        return CellKind::Sequential(format!("bus-hold pin {}", pin.arguments.join(",")));
    }
    if let Some(storage) = cell.groups.iter().find(|group| ["ff", "latch", "statetable"].contains(&group.kind.as_str())) {
        return CellKind::Sequential(format!("a {} group", storage.kind));
    }
    if let Some(pin) = pins.iter().find(|pin| pin.attribute("three_state").is_some()) {
        return CellKind::ThreeState { pin: pin.arguments.join(","), condition: pin.attribute("three_state").unwrap_or_default().to_string() };
    }
    CellKind::Combinational
}

/// The kind of cell `name` in a Liberty file, or None where the file has no such cell.
pub fn read_cell_kind(path: &Path, name: &str) -> Result<Option<CellKind>> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let library = parse_liberty(&text, &path.display().to_string())?;
    Ok(library.groups_of("cell").find(|cell| cell.arguments.first().is_some_and(|first| first == name)).map(cell_kind))
}

/// Library-level attributes of the kit's Liberty that SHARQ keeps.
#[derive(Debug, Clone, PartialEq)]
pub struct LibertyHeader {
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub time_unit: String,
    pub input_threshold_pct_rise: f64,
    pub output_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_rise: f64,
    /// Units, thresholds, derate and nominal conditions, as written, in `KEPT_ATTRIBUTES` order
    pub attributes: Vec<(String, String)>,
    /// The arguments of `capacitive_load_unit`, such as `1,pf`
    pub capacitive_load_unit: String,
    pub operating_conditions: OperatingConditions,
}

/// One `operating_conditions` group.
#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub temperature: f64,
    pub voltage: f64,
}

/// Simple attributes of the header that a written library repeats.
pub const KEPT_ATTRIBUTES: [&str; 19] = [
    "delay_model",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "voltage_unit",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
];

impl LibertyHeader {
    /// A kept attribute as written, quotes included.
    pub fn attribute(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find(|(key, _)| key == name).map(|(_, value)| value.as_str())
    }
}

/// `  nom_voltage : 1.2;` gives ("nom_voltage", "1.2").
fn simple_attribute(input: &str) -> IResult<&str, (&str, &str)> {
    let (input, _) = space0(input)?;
    let (input, name) = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_')(input)?;
    let (input, _) = (space0, char(':'), space0).parse(input)?;
    let (input, value) = take_till(|c| c == ';')(input)?;
    let (input, _) = char(';')(input)?;
    Ok((input, (name, value.trim())))
}

/// `  capacitive_load_unit (1,pf);` or `  operating_conditions (typ) {` gives the name, the
/// arguments and whether a group opens.
fn group_or_complex(input: &str) -> IResult<&str, (&str, &str, bool)> {
    let (input, _) = space0(input)?;
    let (input, name) = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_')(input)?;
    let (input, _) = (space0, char('(')).parse(input)?;
    let (input, arguments) = take_till(|c| c == ')')(input)?;
    let (input, _) = (char(')'), space0).parse(input)?;
    let opens = input.starts_with('{');
    let (input, _) = if opens { char('{')(input)? } else { char(';')(input)? };
    Ok((input, (name, arguments.trim(), opens)))
}

fn ends_cleanly(rest: &str) -> bool {
    rest.trim().is_empty() || rest.trim().starts_with("/*")
}

/// Read the header of a Liberty file, up to its first cell group.
pub fn read_liberty_header(path: &Path) -> Result<LibertyHeader> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_liberty_header(&text, &path.display().to_string())
}

pub fn parse_liberty_header(text: &str, label: &str) -> Result<LibertyHeader> {
    let mut found: Vec<(String, String, usize)> = Vec::new();
    let mut capacitive_load_unit = None;
    let mut conditions: Vec<(String, usize, Vec<(String, String, usize)>)> = Vec::new();
    let mut depth = 0usize;
    let mut in_conditions = false;
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim_start();
        if trimmed.starts_with("cell ") || trimmed.starts_with("cell(") {
            break;
        }

        // Groups: the library, operating_conditions, and others whose insides are skipped
        if let Ok((rest, (name, arguments, opens))) = group_or_complex(line) {
            if opens {
                depth += 1;
                in_conditions = depth == 2 && name == "operating_conditions";
                if in_conditions {
                    conditions.push((arguments.trim_matches('"').to_string(), index + 1, Vec::new()));
                }
                if !ends_cleanly(rest) && !rest.trim_start().starts_with('}') {
                    bail!("{label}:{}: a group must open at the end of its line", index + 1);
                }
                continue;
            }
            if depth == 1 && name == "capacitive_load_unit" && ends_cleanly(rest) {
                capacitive_load_unit = Some(arguments.replace(' ', ""));
            }
            continue;
        }
        if trimmed.starts_with('}') {
            depth = depth.saturating_sub(1);
            in_conditions = false;
            continue;
        }
        if let Ok((rest, (name, value))) = simple_attribute(line) {
            if !ends_cleanly(rest) {
                continue;
            }
            if in_conditions {
                if let Some((_, _, attributes)) = conditions.last_mut() {
                    attributes.push((name.to_string(), value.to_string(), index + 1));
                }
            } else if depth == 1 {
                found.push((name.to_string(), value.to_string(), index + 1));
            }
        }
    }

    let raw = |name: &str| -> Result<(String, usize)> {
        found
            .iter()
            .find(|(key, _, _)| key == name)
            .map(|(_, value, line)| (value.clone(), *line))
            .with_context(|| format!("{label}: the header has no {name}"))
    };
    let number = |name: &str| -> Result<f64> {
        let (value, line) = raw(name)?;
        value
            .trim_matches('"')
            .parse()
            .with_context(|| format!("{label}:{line}: {name} is not a number: {value}"))
    };
    let mut attributes = Vec::new();
    for name in KEPT_ATTRIBUTES {
        attributes.push((name.to_string(), raw(name)?.0));
    }

    // The operating conditions that default_operating_conditions names
    let (default_name, default_line) = raw("default_operating_conditions")?;
    let default_name = default_name.trim_matches('"').to_string();
    let Some((name, group_line, group)) = conditions.iter().find(|(name, _, _)| *name == default_name) else {
        bail!("{label}:{default_line}: default_operating_conditions names {default_name}, which no operating_conditions group defines");
    };
    let condition = |key: &str| -> Result<f64> {
        let (_, value, line) = group
            .iter()
            .find(|(found, _, _)| found == key)
            .with_context(|| format!("{label}:{group_line}: operating_conditions ({name}) has no {key}"))?;
        value.parse().with_context(|| format!("{label}:{line}: {key} is not a number: {value}"))
    };
    let operating_conditions = OperatingConditions {
        name: name.clone(),
        process: condition("process")?,
        temperature: condition("temperature")?,
        voltage: condition("voltage")?,
    };

    Ok(LibertyHeader {
        nom_voltage: number("nom_voltage")?,
        nom_temperature: number("nom_temperature")?,
        time_unit: raw("time_unit")?.0.trim_matches('"').to_string(),
        input_threshold_pct_rise: number("input_threshold_pct_rise")?,
        output_threshold_pct_rise: number("output_threshold_pct_rise")?,
        slew_lower_threshold_pct_rise: number("slew_lower_threshold_pct_rise")?,
        slew_upper_threshold_pct_rise: number("slew_upper_threshold_pct_rise")?,
        attributes,
        capacitive_load_unit: capacitive_load_unit.with_context(|| format!("{label}: the header has no capacitive_load_unit"))?,
        operating_conditions,
    })
}

/// The `cell_footprint` of every cell of a Liberty file.
pub fn read_liberty_footprints(path: &Path) -> Result<BTreeMap<String, String>> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_liberty_footprints(&text, &path.display().to_string())
}

pub fn parse_liberty_footprints(text: &str, label: &str) -> Result<BTreeMap<String, String>> {
    let mut footprints = BTreeMap::new();
    let mut current: Option<String> = None;
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if let Some(name) = trimmed.strip_prefix("cell (").and_then(|rest| rest.split(')').next()) {
            current = Some(name.trim().trim_matches('"').to_string());
        } else if let Some(value) = trimmed.strip_prefix("cell_footprint") {
            let Some(cell) = current.take() else { bail!("{label}:{}: cell_footprint outside a cell", index + 1) };
            let value = value.trim_start().strip_prefix(':').and_then(|value| value.trim().strip_suffix(';'));
            let Some(value) = value.map(|value| value.trim().trim_matches('"')).filter(|value| !value.is_empty()) else {
                bail!("{label}:{}: the cell_footprint of {cell} is garbled", index + 1);
            };
            if footprints.insert(cell.clone(), value.to_string()).is_some() {
                bail!("{label}:{}: {cell} is given twice", index + 1);
            }
        }
    }
    Ok(footprints)
}

/// Cell areas (um2) from the SIZE of each MACRO of a LEF file.
pub fn read_lef_areas(path: &Path) -> Result<BTreeMap<String, f64>> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_lef_areas(&text, &path.display().to_string())
}

pub fn parse_lef_areas(text: &str, label: &str) -> Result<BTreeMap<String, f64>> {
    let mut areas = BTreeMap::new();
    let mut current: Option<(String, usize)> = None;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => current = Some((name.to_string(), index + 1)),
            ["SIZE", width, "BY", height, ";"] => {
                let Some((name, _)) = &current else { continue };
                let number = |text: &str| -> Result<f64> {
                    text.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0).with_context(|| format!("{label}:{}: SIZE of {name} is not a positive number: {text}", index + 1))
                };
                let area = number(width)? * number(height)?;
                if areas.insert(name.clone(), area).is_some() {
                    bail!("{label}:{}: {name} has a second SIZE", index + 1);
                }
            }
            ["END", name] if current.as_ref().is_some_and(|(open, _)| open == name) => {
                let (open, line) = current.take().expect("open macro");
                if !areas.contains_key(&open) {
                    bail!("{label}:{line}: MACRO {open} has no SIZE");
                }
            }
            _ => {}
        }
    }
    Ok(areas)
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "library (x) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : \"1uA\";
  leakage_power_unit : \"1pW\";
  pulling_resistance_unit : \"1kohm\";
  time_unit : \"1ns\";
  voltage_unit : \"1V\";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (other) {
    process : 3;
    temperature : 125;
    voltage : 1.08;
  }
  operating_conditions (typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  wire_load (\"Zero\") {
    area : 0.01;
    fanout_length (1, 0.01);
  }
  default_operating_conditions : typ;
  cell (a) {
  nom_voltage : 9;
";

    #[test]
    fn reads_the_header_and_stops_at_the_first_cell() {
        let header = parse_liberty_header(HEADER, "case").unwrap();
        println!("{header:?}");
        assert_eq!(header.nom_voltage, 1.2);
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
        assert_eq!(header.attribute("current_unit"), Some("\"1uA\""));
        assert_eq!(header.attribute("delay_model"), Some("table_lookup"));
        assert_eq!(header.attributes.len(), KEPT_ATTRIBUTES.len());
        assert_eq!(header.capacitive_load_unit, "1,pf");
        assert_eq!(header.operating_conditions, OperatingConditions { name: "typ".to_string(), process: 1.0, temperature: 25.0, voltage: 1.2 });
    }

    #[test]
    fn refuses_a_missing_or_garbled_supply() {
        let missing = HEADER.replace("  nom_voltage : 1.2;\n", "");
        let error = parse_liberty_header(&missing, "case").unwrap_err().to_string();
        assert!(error.contains("nom_voltage"), "{error}");
        let garbled = HEADER.replace("1.2;\n  output", "1.2V;\n  output");
        let error = parse_liberty_header(&garbled, "case").unwrap_err().to_string();
        assert!(error.contains("case:13"), "{error}");
    }

    #[test]
    fn refuses_a_header_without_a_kept_attribute() {
        for name in KEPT_ATTRIBUTES {
            let text: String = HEADER.lines().filter(|line| !line.trim_start().starts_with(&format!("{name} :"))).map(|line| format!("{line}\n")).collect();
            let error = parse_liberty_header(&text, "case").unwrap_err().to_string();
            assert!(error.contains(name), "{name}: {error}");
        }
        let text = HEADER.replace("  capacitive_load_unit (1,pf);\n", "");
        assert!(parse_liberty_header(&text, "case").unwrap_err().to_string().contains("capacitive_load_unit"));
    }

    #[test]
    fn refuses_default_conditions_that_no_group_defines_or_that_lack_a_value() {
        let text = HEADER.replace("default_operating_conditions : typ;", "default_operating_conditions : fast;");
        let error = parse_liberty_header(&text, "case").unwrap_err().to_string();
        assert!(error.contains("fast") && error.contains("case:"), "{error}");
        let text = HEADER.replace("    voltage : 1.2;\n", "");
        let error = parse_liberty_header(&text, "case").unwrap_err().to_string();
        assert!(error.contains("voltage") && error.contains("operating_conditions (typ)"), "{error}");
        let text = HEADER.replace("    voltage : 1.2;", "    voltage : high;");
        let error = parse_liberty_header(&text, "case").unwrap_err().to_string();
        assert!(error.contains("voltage is not a number"), "{error}");
    }

    #[test]
    fn the_kit_header_holds_every_kept_attribute() {
        let kit = Kit::from_env().expect("kit");
        let header = read_liberty_header(&kit.liberty_typ()).unwrap();
        println!("{header:?}");
        assert_eq!(header.operating_conditions.voltage, header.nom_voltage);
        assert_eq!(header.capacitive_load_unit, "1,pf");
    }

    const LEF: &str = "MACRO inv\n  CLASS CORE ;\n  SIZE 1.44 BY 3.78 ;\n  PIN A\n  END A\nEND inv\nMACRO nand\n  SIZE 1.92 BY 3.78 ;\nEND nand\n";

    #[test]
    fn reads_each_macro_area() {
        let areas = parse_lef_areas(LEF, "case.lef").unwrap();
        println!("{areas:?}");
        assert!((areas["inv"] - 5.4432).abs() < 1e-9);
        assert!((areas["nand"] - 7.2576).abs() < 1e-9);
        assert_eq!(areas.len(), 2);
    }

    #[test]
    fn refuses_a_macro_without_a_size_or_with_a_garbled_one() {
        let error = parse_lef_areas(&LEF.replace("  SIZE 1.92 BY 3.78 ;\n", ""), "case.lef").unwrap_err().to_string();
        assert!(error.contains("case.lef:7") && error.contains("nand"), "{error}");
        let error = parse_lef_areas(&LEF.replace("1.44 BY", "1.4x BY"), "case.lef").unwrap_err().to_string();
        assert!(error.contains("case.lef:3"), "{error}");
        let error = parse_lef_areas(&LEF.replace("1.44 BY", "-1.44 BY"), "case.lef").unwrap_err().to_string();
        assert!(error.contains("case.lef:3"), "{error}");
    }

    #[test]
    fn the_kit_lef_gives_the_areas_of_the_study() {
        let kit = Kit::from_env().expect("kit");
        let areas = read_lef_areas(&kit.lef()).unwrap();
        println!("xor2_1 {} um2, inv_8 {} um2", areas["sg13g2_xor2_1"], areas["sg13g2_inv_8"]);
        assert!((areas["sg13g2_xor2_1"] - 3.84 * 3.78).abs() < 1e-9);
    }

    #[test]
    fn refuses_another_kit() {
        let error = Kit::open(Path::new("/nonexistent"), "nokit").unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
    }

    #[test]
    fn refuses_a_missing_kit_file() {
        let error = Kit::open(Path::new("/nonexistent"), PDK_NAME).unwrap_err().to_string();
        assert!(error.contains("missing"), "{error}");
    }

    #[test]
    fn refuses_an_unknown_corner() {
        let header = parse_liberty_header(HEADER, "case").unwrap();
        let corners = default_corners(&header);
        assert!(select_corners(&corners, &["typ_0p50V_25C".to_string()]).is_err());
        let picked = select_corners(&corners, &["typ_0p60V_25C".to_string()]).unwrap();
        assert_eq!(picked[0].vdd, 0.6);
    }

    #[test]
    fn a_repeated_corner_is_chosen_once_in_the_order_first_given() {
        let corners = default_corners(&parse_liberty_header(HEADER, "case").unwrap());
        let names = ["typ_0p60V_25C", "typ_1p20V_25C", "typ_0p60V_25C", "typ_1p20V_25C"].map(String::from);
        let picked: Vec<String> = select_corners(&corners, &names).unwrap().into_iter().map(|corner| corner.name).collect();
        println!("{names:?} gives {picked:?}");
        assert_eq!(picked, ["typ_0p60V_25C", "typ_1p20V_25C"]);
        let error = select_corners(&corners, &["typ_1p20V_25C".to_string(), "typ_0p50V_25C".to_string()]).unwrap_err().to_string();
        assert!(error.starts_with("unknown corner typ_0p50V_25C; known: typ_1p20V_25C"), "{error}");
    }

    #[test]
    fn a_cell_kind_comes_from_its_clock_pin_storage_group_or_three_state_output() {
        let text = "library (x) {
  cell (comb) { pin (A) { direction : input; } pin (Y) { direction : output; function : \"!A\"; } }
  cell (flop) { pin (CLK) { direction : input; clock : true; } ff (IQ,IQN) { next_state : \"D\"; clocked_on : \"CLK\"; } }
  cell (holder) { pin (SH) { direction : inout; driver_type : bus_hold; } }
  cell (keeper) { statetable (\"D\", \"Q\") { table : \"H : - : H\"; } pin (Q) { direction : output; } }
  cell (tri) { pin (Z) { direction : output; function : \"A\"; three_state : \"TE_B\"; } }
}
";
        let library = parse_liberty(text, "case.lib").unwrap();
        let kinds: Vec<(String, CellKind)> = library.groups_of("cell").map(|cell| (cell.arguments[0].clone(), cell_kind(cell))).collect();
        for (name, kind) in &kinds {
            println!("{name} {kind}");
        }
        assert_eq!(kinds[0].1, CellKind::Combinational);
        assert_eq!(kinds[1].1, CellKind::Sequential("clock pin CLK".to_string()));
        assert_eq!(kinds[2].1, CellKind::Sequential("bus-hold pin SH".to_string()));
        assert_eq!(kinds[3].1, CellKind::Sequential("a statetable group".to_string()));
        assert_eq!(kinds[4].1.to_string(), "is three-state (output Z floats when TE_B is true)");
    }

    #[test]
    fn the_kit_names_its_sequential_and_three_state_cells() {
        let Ok(kit) = Kit::from_env() else { panic!("PDK_ROOT must hold ihp-sg13g2") };
        let path = kit.liberty_typ();
        for (name, expected) in [
            ("sg13g2_nand2_1", "is combinational"),
            ("sg13g2_dfrbp_1", "is sequential (clock pin CLK)"),
            ("sg13g2_dlhq_1", "is sequential (clock pin GATE)"),
            ("sg13g2_sighold", "is sequential (bus-hold pin SH)"),
            ("sg13g2_ebufn_2", "is three-state (output Z floats when TE_B is true)"),
            ("sg13g2_einvn_2", "is three-state (output Z floats when TE_B is true)"),
        ] {
            let kind = read_cell_kind(&path, name).unwrap().unwrap_or_else(|| panic!("{name} is not in {}", path.display()));
            println!("{name} {kind}");
            assert_eq!(kind.to_string(), expected);
        }
        assert_eq!(read_cell_kind(&path, "foo").unwrap(), None);
        assert!(read_cell_kind(Path::new("no/such.lib"), "foo").is_err());
    }

    #[test]
    fn footprints_come_from_each_cell_and_a_garbled_one_is_refused() {
        let text = "library (x) {\n  cell (sg13g2_inv_8) {\n    area : 18.144;\n    cell_footprint : \"inv\";\n  }\n  cell (\"sg13g2_xor2_1\") {\n    cell_footprint : xor2;\n  }\n}\n";
        let footprints = parse_liberty_footprints(text, "case.lib").unwrap();
        assert_eq!(footprints.get("sg13g2_inv_8").map(String::as_str), Some("inv"));
        assert_eq!(footprints.get("sg13g2_xor2_1").map(String::as_str), Some("xor2"));
        let error = parse_liberty_footprints(&text.replace("\"inv\";", "\"inv\""), "case.lib").unwrap_err().to_string();
        assert!(error.contains("case.lib:4: the cell_footprint of sg13g2_inv_8 is garbled"), "{error}");
        let error = parse_liberty_footprints("  cell_footprint : \"inv\";\n", "case.lib").unwrap_err().to_string();
        assert!(error.contains("case.lib:1: cell_footprint outside a cell"), "{error}");
    }
}
