//! Deck templates with `{name}` fields

use std::collections::BTreeMap;

use anyhow::{Result, bail};

/// Every template of the product, embedded so that the binary runs from any folder.
pub const OP_LEVELS: &str = include_str!("../templates/op_levels.sp");
pub const SET_STRIKE: &str = include_str!("../templates/set_strike.sp");
pub const CHAIN_DELAY: &str = include_str!("../templates/chain_delay.sp");
pub const STUCK_ON: &str = include_str!("../templates/stuck_on.sp");

/// Fill `{name}` fields; `{{` and `}}` stand for SPICE's own braces.
///
/// A field with no value, or a value that no field takes, is refused, so a renamed
/// field cannot leave a stale number in a deck.
pub fn fill(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut text = String::with_capacity(template.len() * 2);
    let mut used: Vec<&str> = Vec::new();
    let mut rest = template;
    while let Some(start) = rest.find(['{', '}']) {
        text.push_str(&rest[..start]);
        let tail = &rest[start..];
        if let Some(after) = tail.strip_prefix("{{") {
            text.push('{');
            rest = after;
        } else if let Some(after) = tail.strip_prefix("}}") {
            text.push('}');
            rest = after;
        } else if tail.starts_with('}') {
            bail!("template has a lone '}}' near: {}", first_line(tail));
        } else {
            let Some(end) = tail.find('}') else {
                bail!("template field is not closed near: {}", first_line(tail));
            };
            let name = &tail[1..end];
            let Some(value) = values.get(name) else {
                bail!("template field {{{name}}} has no value");
            };
            text.push_str(value);
            used.push(name);
            rest = &tail[end + 1..];
        }
    }
    text.push_str(rest);
    if let Some(unused) = values.keys().find(|key| !used.contains(key)) {
        bail!("no template field takes the value {unused}");
    }
    Ok(text)
}

fn first_line(text: &str) -> &str {
    text.lines().next().unwrap_or("")
}

/// Build a value map from pairs.
pub fn values<const N: usize>(pairs: [(&'static str, String); N]) -> BTreeMap<&'static str, String> {
    pairs.into_iter().collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_fields_and_keeps_spice_braces() {
        let text = fill("vdd VDD 0 {vdd}\nI1 a b EXP(0 {{i0}} 1p)\n", &values([("vdd", "1.2".to_string())])).unwrap();
        assert_eq!(text, "vdd VDD 0 1.2\nI1 a b EXP(0 {i0} 1p)\n");
    }

    #[test]
    fn refuses_a_missing_or_unused_value() {
        assert!(fill("{vdd} {temp}", &values([("vdd", "1".to_string())])).is_err());
        assert!(fill("{vdd}", &values([("vdd", "1".to_string()), ("temp", "25".to_string())])).is_err());
        assert!(fill("{vdd", &values([("vdd", "1".to_string())])).is_err());
    }

    #[test]
    fn every_template_has_a_title_line() {
        for template in [OP_LEVELS, SET_STRIKE, CHAIN_DELAY, STUCK_ON, crate::stuck::open::TEMPLATE, crate::paths::deck::TEMPLATE] {
            let title = template.lines().next().unwrap();
            assert!(!title.starts_with('.') && !title.is_empty(), "{title}");
        }
    }
}
