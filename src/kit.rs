//! Kit files, corners and the Liberty header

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
        for path in [kit.cdl(), kit.spice(), kit.liberty_typ(), kit.mos_corners(), kit.spiceinit()] {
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
}

/// `  nom_voltage : 1.2;` gives ("nom_voltage", "1.2").
fn simple_attribute(input: &str) -> IResult<&str, (&str, &str)> {
    let (input, _) = space0(input)?;
    let (input, name) = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_')(input)?;
    let (input, _) = (space0, char(':'), space0).parse(input)?;
    let (input, value) = take_till(|c| c == ';')(input)?;
    let (input, _) = char(';')(input)?;
    Ok((input, (name, value.trim().trim_matches('"'))))
}

/// Read the header of a Liberty file, up to its first cell group.
pub fn read_liberty_header(path: &Path) -> Result<LibertyHeader> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse_liberty_header(&text, &path.display().to_string())
}

pub fn parse_liberty_header(text: &str, label: &str) -> Result<LibertyHeader> {
    let mut found: Vec<(String, String, usize)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        if line.trim_start().starts_with("cell ") || line.trim_start().starts_with("cell(") {
            break;
        }
        if let Ok((rest, (name, value))) = simple_attribute(line) {
            if rest.trim().is_empty() || rest.trim().starts_with("/*") {
                found.push((name.to_string(), value.to_string(), index + 1));
            }
        }
    }
    let number = |name: &str| -> Result<f64> {
        let (_, value, line) = found
            .iter()
            .find(|(key, _, _)| key == name)
            .with_context(|| format!("{label}: the header has no {name}"))?;
        value
            .parse()
            .with_context(|| format!("{label}:{line}: {name} is not a number: {value}"))
    };
    let time_unit = found
        .iter()
        .find(|(key, _, _)| key == "time_unit")
        .map(|(_, value, _)| value.clone())
        .with_context(|| format!("{label}: the header has no time_unit"))?;
    Ok(LibertyHeader {
        nom_voltage: number("nom_voltage")?,
        nom_temperature: number("nom_temperature")?,
        time_unit,
        input_threshold_pct_rise: number("input_threshold_pct_rise")?,
        output_threshold_pct_rise: number("output_threshold_pct_rise")?,
        slew_lower_threshold_pct_rise: number("slew_lower_threshold_pct_rise")?,
        slew_upper_threshold_pct_rise: number("slew_upper_threshold_pct_rise")?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "library (x) {\n  time_unit : \"1ns\";\n  nom_voltage : 1.2;\n  nom_temperature : 25;\n  input_threshold_pct_rise : 50;\n  output_threshold_pct_rise : 50;\n  slew_lower_threshold_pct_rise : 20;\n  slew_upper_threshold_pct_rise : 80;\n  cell (a) {\n  nom_voltage : 9;\n";

    #[test]
    fn reads_the_header_and_stops_at_the_first_cell() {
        let header = parse_liberty_header(HEADER, "case").unwrap();
        assert_eq!(header.nom_voltage, 1.2);
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
    }

    #[test]
    fn refuses_a_missing_or_garbled_supply() {
        let missing = HEADER.replace("  nom_voltage : 1.2;\n", "");
        let error = parse_liberty_header(&missing, "case").unwrap_err().to_string();
        assert!(error.contains("nom_voltage"), "{error}");
        let garbled = HEADER.replace("1.2;", "1.2V;");
        let error = parse_liberty_header(&garbled, "case").unwrap_err().to_string();
        assert!(error.contains("case:3"), "{error}");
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
}
