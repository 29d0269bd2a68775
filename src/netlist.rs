//! CDL and SPICE subcircuit parser

use std::fs;
use std::path::{Path, PathBuf};

use nom::IResult;
use nom::Parser;
use nom::branch::alt;
use nom::bytes::complete::{tag_no_case, take_while1};
use nom::character::complete::{char, space0, space1};
use nom::combinator::{all_consuming, opt, recognize};
use nom::multi::separated_list0;
use nom::number::complete::recognize_float;
use nom::sequence::preceded;
use thiserror::Error;

/// A refusal that names the file and line.
#[derive(Debug, Error)]
#[error("{file}:{line}: {message}")]
pub struct ParseError {
    pub file: String,
    pub line: usize,
    pub message: String,
}

/// One device line of a subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, f64)>,
    pub line: usize,
}

impl Device {
    /// A parameter's value, by name in any case.
    pub fn param(&self, name: &str) -> Option<f64> {
        self.params
            .iter()
            .find(|(key, _)| key.eq_ignore_ascii_case(name))
            .map(|(_, value)| *value)
    }

    /// The name without its leading element letter (MN0 and XN0 both give N0).
    pub fn key(&self) -> &str {
        let mut chars = self.name.char_indices();
        chars.next();
        chars.next().map_or("", |(index, _)| &self.name[index..])
    }
}

/// One `.SUBCKT` ... `.ENDS` block.
#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub pins: Vec<String>,
    /// Pin directions from `*.PININFO` (I, O or B), where the file gives them.
    pub pininfo: Vec<(String, char)>,
    pub devices: Vec<Device>,
    pub line: usize,
}

/// Every subcircuit of one file.
#[derive(Debug, Clone)]
pub struct Library {
    pub file: PathBuf,
    pub subckts: Vec<Subckt>,
}

impl Library {
    pub fn get(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|subckt| subckt.name == name)
    }
}

/// Read and parse a CDL or SPICE file.
pub fn read_library(path: &Path) -> Result<Library, ParseError> {
    let text = fs::read_to_string(path).map_err(|error| ParseError {
        file: path.display().to_string(),
        line: 0,
        message: format!("cannot read: {error}"),
    })?;
    let subckts = parse_text(&text, &path.display().to_string())?;
    Ok(Library {
        file: path.to_path_buf(),
        subckts,
    })
}

/// Logical lines with the number of their first physical line; `+` lines continue.
fn logical_lines(text: &str, file: &str) -> Result<Vec<(usize, String)>, ParseError> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim_end();
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, previous)) if !previous.starts_with('*') => {
                    previous.push(' ');
                    previous.push_str(rest.trim());
                }
                _ => {
                    return Err(ParseError {
                        file: file.to_string(),
                        line: number,
                        message: "continuation line with nothing to continue".to_string(),
                    });
                }
            }
            continue;
        }
        let trimmed = line.trim_start();
        if trimmed.is_empty() {
            continue;
        }
        if trimmed.starts_with('*') && !is_pininfo(trimmed) {
            continue;
        }
        lines.push((number, trimmed.to_string()));
    }
    Ok(lines)
}

fn is_pininfo(line: &str) -> bool {
    line.len() >= 9 && line[..9].eq_ignore_ascii_case("*.PININFO")
}

fn name_token(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace() && c != '=')(input)
}

/// A number with an optional scale suffix, such as 740.00n, 2.516e-13 or 1meg.
pub fn number_with_unit(input: &str) -> IResult<&str, f64> {
    let (rest, mantissa) = recognize_float(input)?;
    let (rest, suffix) = opt(alt((
        tag_no_case("meg"),
        recognize(nom::character::complete::one_of("fpnumkgtFPNUMKGT")),
    )))
    .parse(rest)?;
    let value: f64 = mantissa.parse().map_err(|_| {
        nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::Float))
    })?;
    let scale = match suffix.map(|s| s.to_ascii_lowercase()) {
        None => 1.0,
        Some(s) => match s.as_str() {
            "f" => 1e-15,
            "p" => 1e-12,
            "n" => 1e-9,
            "u" => 1e-6,
            "m" => 1e-3,
            "k" => 1e3,
            "meg" => 1e6,
            "g" => 1e9,
            _ => 1e12,
        },
    };
    Ok((rest, value * scale))
}

fn parameter(input: &str) -> IResult<&str, (String, f64)> {
    let (rest, name) = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_')(input)?;
    let (rest, _) = (space0, char('='), space0).parse(rest)?;
    let (rest, value) = number_with_unit(rest)?;
    Ok((rest, (name.to_ascii_lowercase(), value)))
}

/// Node and model tokens, then parameters.
fn device_line(input: &str) -> IResult<&str, (&str, Vec<&str>, Vec<(String, f64)>)> {
    let (rest, name) = name_token(input)?;
    let (rest, words) = nom::multi::many0(preceded(space1, nom::sequence::terminated(name_token, nom::combinator::not(preceded(space0, char('=')))))).parse(rest)?;
    let (rest, params) = opt(preceded(space1, separated_list0(space1, parameter))).parse(rest)?;
    let (rest, _) = space0(rest)?;
    Ok((rest, (name, words, params.unwrap_or_default())))
}

fn pininfo_line(input: &str) -> IResult<&str, Vec<(String, char)>> {
    let (rest, _) = tag_no_case("*.PININFO")(input)?;
    let entry = |input| -> IResult<&str, (String, char)> {
        let (rest, name) = take_while1(|c: char| !c.is_whitespace() && c != ':')(input)?;
        let (rest, _) = char(':')(rest)?;
        let (rest, direction) = nom::character::complete::one_of("IOBiob")(rest)?;
        Ok((rest, (name.to_string(), direction.to_ascii_uppercase())))
    };
    let (rest, entries) = preceded(space1, separated_list0(space1, entry)).parse(rest)?;
    let (rest, _) = space0(rest)?;
    Ok((rest, entries))
}

fn words(line: &str) -> Vec<&str> {
    line.split_whitespace().collect()
}

/// Parse the subcircuits of a file's text; `file` names it in refusals.
pub fn parse_text(text: &str, file: &str) -> Result<Vec<Subckt>, ParseError> {
    let refuse = |line: usize, message: String| ParseError {
        file: file.to_string(),
        line,
        message,
    };
    let mut subckts: Vec<Subckt> = Vec::new();
    let mut open: Option<Subckt> = None;

    for (number, line) in logical_lines(text, file)? {
        let head = words(&line)[0].to_ascii_lowercase();

        // Subcircuit bounds
        if head == ".subckt" {
            if let Some(current) = &open {
                return Err(refuse(number, format!(".SUBCKT inside {} (opened at line {})", current.name, current.line)));
            }
            let tokens = words(&line);
            if tokens.len() < 2 {
                return Err(refuse(number, ".SUBCKT without a name".to_string()));
            }
            if let Some(bad) = tokens[2..].iter().find(|token| token.contains('=')) {
                return Err(refuse(number, format!("subcircuit parameters are not read: {bad}")));
            }
            let name = tokens[1].to_string();
            if subckts.iter().any(|subckt| subckt.name == name) {
                return Err(refuse(number, format!("subcircuit {name} is defined twice")));
            }
            open = Some(Subckt {
                name,
                pins: tokens[2..].iter().map(|pin| pin.to_string()).collect(),
                pininfo: Vec::new(),
                devices: Vec::new(),
                line: number,
            });
            continue;
        }
        if head == ".ends" {
            let Some(current) = open.take() else {
                return Err(refuse(number, ".ENDS without .SUBCKT".to_string()));
            };
            if let Some(name) = words(&line).get(1) {
                if *name != current.name {
                    return Err(refuse(number, format!(".ENDS {name} closes {}", current.name)));
                }
            }
            subckts.push(current);
            continue;
        }
        if head.starts_with('.') {
            if open.is_some() {
                return Err(refuse(number, format!("card {head} is not read inside a subcircuit")));
            }
            continue;
        }

        let Some(current) = open.as_mut() else {
            if is_pininfo(&line) {
                return Err(refuse(number, "*.PININFO outside a subcircuit".to_string()));
            }
            return Err(refuse(number, format!("device line outside a subcircuit: {line}")));
        };

        // Pin directions
        if is_pininfo(&line) {
            let (_, entries) = all_consuming(pininfo_line)
                .parse(line.as_str())
                .map_err(|_| refuse(number, format!("garbled *.PININFO: {line}")))?;
            for (pin, _) in &entries {
                if !current.pins.contains(pin) {
                    return Err(refuse(number, format!("*.PININFO names {pin}, which is not a pin of {}", current.name)));
                }
            }
            current.pininfo.extend(entries);
            continue;
        }

        // Device
        let (_, (name, tokens, params)) = all_consuming(device_line)
            .parse(line.as_str())
            .map_err(|_| refuse(number, format!("garbled device line: {line}")))?;
        if tokens.len() < 2 {
            return Err(refuse(number, format!("device {name} has no nodes or no model")));
        }
        if current.devices.iter().any(|device| device.name == name) {
            return Err(refuse(number, format!("device {name} appears twice in {}", current.name)));
        }
        let (model, nodes) = tokens.split_last().expect("two tokens or more");
        current.devices.push(Device {
            name: name.to_string(),
            nodes: nodes.iter().map(|node| node.to_string()).collect(),
            model: model.to_string(),
            params,
            line: number,
        });
    }

    if let Some(current) = open {
        return Err(refuse(current.line, format!("subcircuit {} has no .ENDS (file truncated?)", current.name)));
    }
    Ok(subckts)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_units_and_exponents() {
        assert_eq!(number_with_unit("740.00n").unwrap().1, 740e-9);
        assert!((number_with_unit("2.516e-13").unwrap().1 - 2.516e-13).abs() < 1e-25);
        assert_eq!(number_with_unit("1.12u").unwrap().1, 1.12e-6);
        assert_eq!(number_with_unit("2meg").unwrap().1, 2e6);
        assert_eq!(number_with_unit("3").unwrap().1, 3.0);
    }

    #[test]
    fn joins_continuation_lines() {
        let text = ".subckt a Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\n+ l=130n ng=1\n.ends\n";
        let subckts = parse_text(text, "case").unwrap();
        let device = &subckts[0].devices[0];
        assert_eq!(device.param("l"), Some(130e-9));
        assert_eq!(device.nodes, ["Y", "A", "VSS", "VSS"]);
        assert_eq!(device.model, "sg13_lv_nmos");
        assert_eq!(device.key(), "N0");
    }

    #[test]
    fn reads_pininfo() {
        let text = ".SUBCKT a Y A VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u l=130n ng=1\n.ENDS\n";
        let subckts = parse_text(text, "case").unwrap();
        assert_eq!(subckts[0].pininfo[1], ("Y".to_string(), 'O'));
    }

    #[test]
    fn refuses_a_value_with_a_stray_unit() {
        let text = ".subckt a Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1uq l=130n\n.ends\n";
        let error = parse_text(text, "case.spice").unwrap_err();
        assert_eq!(error.line, 2);
        assert!(error.to_string().starts_with("case.spice:2:"), "{error}");
    }

    #[test]
    fn refuses_a_truncated_file() {
        let text = ".subckt a Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n";
        let error = parse_text(text, "case").unwrap_err();
        assert_eq!(error.line, 1);
        assert!(error.message.contains("no .ENDS"));
    }

    #[test]
    fn refuses_a_loose_continuation() {
        let error = parse_text("+ w=1u\n", "case").unwrap_err();
        assert_eq!(error.line, 1);
    }
}
