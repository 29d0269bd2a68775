//! Kit files, corners and the Liberty header

use std::collections::BTreeMap;
use std::env;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use nom::IResult;
use nom::Parser;
use nom::bytes::complete::{take_till, take_while1};
use nom::character::complete::{char, space0};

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

/// Pick corners by name, refusing an unknown one.
pub fn select_corners(all: &[Corner], names: &[String]) -> Result<Vec<Corner>> {
    if names.is_empty() {
        return Ok(all.to_vec());
    }
    names
        .iter()
        .map(|name| {
            all.iter()
                .find(|corner| &corner.name == name)
                .cloned()
                .with_context(|| {
                    let known: Vec<_> = all.iter().map(|c| c.name.as_str()).collect();
                    format!("unknown corner {name}; known: {}", known.join(", "))
                })
        })
        .collect()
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
