//! Boolean functions in Liberty's syntax

use anyhow::{Result, bail};

/// A product of literals: `(input, level)` pairs in input order.
pub type Term = Vec<(usize, bool)>;

/// The prime implicants of the on-set `ones` over `width` inputs (minterm bit 0 is the last input).
fn prime_implicants(ones: &[usize], width: usize) -> Vec<(usize, usize)> {
    // Each implicant is (value, mask): a set bit of mask is a free input
    let mut current: Vec<(usize, usize)> = ones.iter().map(|&one| (one, 0)).collect();
    let mut primes: Vec<(usize, usize)> = Vec::new();
    while !current.is_empty() {
        let mut merged = vec![false; current.len()];
        let mut next: Vec<(usize, usize)> = Vec::new();
        for a in 0..current.len() {
            for b in a + 1..current.len() {
                let (va, ma) = current[a];
                let (vb, mb) = current[b];
                let differ = va ^ vb;
                if ma == mb && differ.count_ones() == 1 && differ & ma == 0 {
                    merged[a] = true;
                    merged[b] = true;
                    let joined = (va & !differ, ma | differ);
                    if !next.contains(&joined) {
                        next.push(joined);
                    }
                }
            }
        }
        for (index, implicant) in current.iter().enumerate() {
            if !merged[index] && !primes.contains(implicant) {
                primes.push(*implicant);
            }
        }
        current = next;
    }
    let full = (1usize << width) - 1;
    primes.sort_by_key(|(value, mask)| (mask.count_ones(), full & !mask, *value));
    primes
}

fn covers((value, mask): (usize, usize), minterm: usize) -> bool {
    minterm & !mask == value & !mask
}

fn literals((_, mask): (usize, usize), width: usize) -> usize {
    width - mask.count_ones() as usize
}

/// A cover of the on-set with the fewest literals: exhaustive over up to 16 primes, else greedy.
fn least_cover(ones: &[usize], width: usize) -> Vec<(usize, usize)> {
    let primes = prime_implicants(ones, width);
    if primes.len() <= 16 {
        let mut best: Option<(usize, usize, u32)> = None;
        for subset in 1u32..(1 << primes.len()) {
            let chosen: Vec<(usize, usize)> = (0..primes.len()).filter(|bit| subset >> bit & 1 == 1).map(|bit| primes[bit]).collect();
            if !ones.iter().all(|&one| chosen.iter().any(|&p| covers(p, one))) {
                continue;
            }
            let cost: usize = chosen.iter().map(|&p| literals(p, width)).sum();
            let key = (cost, chosen.len(), subset);
            if best.is_none_or(|(c, n, s)| key < (c, n, s)) {
                best = Some(key);
            }
        }
        let (_, _, subset) = best.expect("the primes cover the on-set");
        return (0..primes.len()).filter(|bit| subset >> bit & 1 == 1).map(|bit| primes[bit]).collect();
    }
    let mut left: Vec<usize> = ones.to_vec();
    let mut chosen = Vec::new();
    while !left.is_empty() {
        let pick = *primes
            .iter()
            .max_by_key(|&&p| (left.iter().filter(|&&one| covers(p, one)).count(), usize::MAX - literals(p, width)))
            .expect("a prime");
        left.retain(|&one| !covers(pick, one));
        chosen.push(pick);
    }
    chosen
}

fn format_cover(cover: &[(usize, usize)], inputs: &[&str]) -> String {
    let width = inputs.len();

    // Order the terms by the inputs they use, then by their levels
    let mut cover = cover.to_vec();
    cover.sort_by_key(|&(value, mask)| {
        let used: Vec<usize> = (0..width).filter(|bit| mask >> (width - 1 - bit) & 1 == 0).collect();
        let levels: Vec<bool> = used.iter().map(|bit| value >> (width - 1 - bit) & 1 == 1).collect();
        (used, levels)
    });
    let terms: Vec<String> = cover
        .iter()
        .map(|&(value, mask)| {
            let literals: Vec<String> = (0..width)
                .filter(|bit| mask >> (width - 1 - bit) & 1 == 0)
                .map(|bit| if value >> (width - 1 - bit) & 1 == 1 { inputs[bit].to_string() } else { format!("!{}", inputs[bit]) })
                .collect();
            if literals.len() > 1 && cover.len() > 1 { format!("({})", literals.join("*")) } else { literals.join("*") }
        })
        .collect();
    terms.join("+")
}

/// The function of a truth table (`table[index]`, the first input the most significant bit), as the
/// shorter of its least sum of products and the complement of its complement's, in the kit's operators.
pub fn from_truth_table(inputs: &[&str], table: &[bool]) -> Result<String> {
    let width = inputs.len();
    if table.len() != 1 << width {
        bail!("a truth table of {width} inputs has {} rows, not {}", 1 << width, table.len());
    }
    let ones: Vec<usize> = (0..table.len()).filter(|&i| table[i]).collect();
    let zeros: Vec<usize> = (0..table.len()).filter(|&i| !table[i]).collect();
    if ones.is_empty() || zeros.is_empty() {
        bail!("a constant function has no arcs");
    }
    let direct = least_cover(&ones, width);
    let inverse = least_cover(&zeros, width);
    let cost = |cover: &[(usize, usize)]| cover.iter().map(|&p| literals(p, width)).sum::<usize>();
    let text = if cost(&inverse) < cost(&direct) {
        format!("!({})", format_cover(&inverse, inputs))
    } else {
        format_cover(&direct, inputs)
    };
    Ok(text)
}

/// A `when` condition: every input of `term` at its level, joined by `&`.
pub fn when_text(inputs: &[&str], term: &Term) -> String {
    term.iter().map(|(input, level)| if *level { inputs[*input].to_string() } else { format!("!{}", inputs[*input]) }).collect::<Vec<_>>().join("&")
}

/// An `sdf_cond`: the same condition in Verilog's comparisons.
pub fn sdf_text(inputs: &[&str], term: &Term) -> String {
    let parts: Vec<String> = term.iter().map(|(input, level)| format!("{} == 1'b{}", inputs[*input], u8::from(*level))).collect();
    format!("({})", parts.join(" && "))
}

/// Evaluate a Liberty expression (`!`, `'`, `*`, `&`, space, `+`, `|`, `^`, parentheses, 0 and 1)
/// with each name's level from `level`.
pub fn evaluate(text: &str, level: &dyn Fn(&str) -> Option<bool>) -> Result<bool> {
    let tokens = tokenize(text)?;
    let mut parser = Parser { tokens: &tokens, at: 0, level, text };
    let value = parser.or()?;
    if parser.at != tokens.len() {
        bail!("\"{text}\": unexpected {:?}", tokens[parser.at]);
    }
    Ok(value)
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        let token = match c {
            ' ' | '\t' => {
                // A space between two operands is an AND
                let before = tokens.last().is_some_and(|t| matches!(t, Token::Name(_) | Token::Constant(_) | Token::Close | Token::Postfix));
                let rest = chars[at..].iter().find(|c| !c.is_whitespace()).copied();
                let after = rest.is_some_and(|c| c.is_ascii_alphanumeric() || c == '_' || c == '(' || c == '!');
                at += 1;
                if before && after {
                    while at < chars.len() && chars[at].is_whitespace() {
                        at += 1;
                    }
                    tokens.push(Token::And);
                }
                continue;
            }
            '!' => Token::Not,
            '\'' => Token::Postfix,
            '*' | '&' => Token::And,
            '+' | '|' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let start = at;
                while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_') {
                    at += 1;
                }
                let word: String = chars[start..at].iter().collect();
                tokens.push(match word.as_str() {
                    "0" => Token::Constant(false),
                    "1" => Token::Constant(true),
                    _ => Token::Name(word),
                });
                continue;
            }
            other => bail!("\"{text}\": {other:?} is no Liberty operator"),
        };
        tokens.push(token);
        at += 1;
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [Token],
    at: usize,
    level: &'a dyn Fn(&str) -> Option<bool>,
    text: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<bool> {
        let mut value = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            value |= self.xor()?;
        }
        Ok(value)
    }

    fn xor(&mut self) -> Result<bool> {
        let mut value = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            value ^= self.and()?;
        }
        Ok(value)
    }

    fn and(&mut self) -> Result<bool> {
        let mut value = self.unary()?;
        while self.peek() == Some(&Token::And) {
            self.at += 1;
            value &= self.unary()?;
        }
        Ok(value)
    }

    fn unary(&mut self) -> Result<bool> {
        let mut value = match self.peek().cloned() {
            Some(Token::Not) => {
                self.at += 1;
                !self.unary()?
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("\"{}\": a parenthesis is not closed", self.text);
                }
                self.at += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.at += 1;
                let Some(level) = (self.level)(&name) else {
                    bail!("\"{}\": {name} is no input", self.text);
                };
                level
            }
            Some(Token::Constant(value)) => {
                self.at += 1;
                value
            }
            other => bail!("\"{}\": an operand is missing before {other:?}", self.text),
        };
        while self.peek() == Some(&Token::Postfix) {
            self.at += 1;
            value = !value;
        }
        Ok(value)
    }
}

/// The truth table of an expression over `inputs`, the first input the most significant bit.
pub fn truth_table_of(text: &str, inputs: &[&str]) -> Result<Vec<bool>> {
    let width = inputs.len();
    (0..1usize << width)
        .map(|index| {
            let level = |name: &str| inputs.iter().position(|input| *input == name).map(|bit| index >> (width - 1 - bit) & 1 == 1);
            evaluate(text, &level)
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(inputs: &[&str], f: &dyn Fn(&[bool]) -> bool) -> Vec<bool> {
        let width = inputs.len();
        (0..1usize << width).map(|index| f(&(0..width).map(|bit| index >> (width - 1 - bit) & 1 == 1).collect::<Vec<_>>())).collect()
    }

    #[test]
    fn writes_the_six_functions_of_the_study_in_their_shortest_form() {
        let cases: [(&[&str], &dyn Fn(&[bool]) -> bool, &str); 6] = [
            (&["A1", "A2", "B1", "B2", "C1"], &|v| !((v[0] && v[1]) || (v[2] && v[3]) || v[4]), "!((A1*A2)+(B1*B2)+C1)"),
            (&["A0", "A1", "S"], &|v| if v[2] { v[1] } else { v[0] }, "(A0*!S)+(A1*S)"),
            (&["A", "B"], &|v| v[0] ^ v[1], "(!A*B)+(A*!B)"),
            (&["A", "B", "C"], &|v| !(v[0] || v[1] || v[2]), "!A*!B*!C"),
            (&["A_N", "B"], &|v| !(!v[0] && v[1]), "A_N+!B"),
            (&["A"], &|v| !v[0], "!A"),
        ];
        for (inputs, f, expected) in cases {
            let truth = table(inputs, f);
            let text = from_truth_table(inputs, &truth).unwrap();
            println!("{inputs:?}: {text}");
            assert_eq!(text, expected);
            assert_eq!(truth_table_of(&text, inputs).unwrap(), truth);
        }
    }

    #[test]
    fn refuses_a_constant_or_a_short_table() {
        assert!(from_truth_table(&["A"], &[true, true]).is_err());
        assert!(from_truth_table(&["A", "B"], &[true, false]).is_err());
    }

    #[test]
    fn evaluates_the_kits_operators() {
        let inputs = ["A", "B", "C"];
        for (text, f) in [
            ("!((A*B)+C)", &(|v: &[bool]| !((v[0] && v[1]) || v[2])) as &dyn Fn(&[bool]) -> bool),
            ("(A^B)", &|v: &[bool]| v[0] ^ v[1]),
            ("A B + C'", &|v: &[bool]| (v[0] && v[1]) || !v[2]),
            ("!A&B|C", &|v: &[bool]| (!v[0] && v[1]) || v[2]),
            ("(!S*A)+(S*B)".replace('S', "C").as_str(), &|v: &[bool]| if v[2] { v[1] } else { v[0] }),
        ] {
            assert_eq!(truth_table_of(text, &inputs).unwrap(), table(&inputs, f), "{text}");
        }
    }

    #[test]
    fn refuses_garbled_expressions() {
        for text in ["(A*B", "A*", "A $ B", "A*D", "A)"] {
            assert!(truth_table_of(text, &["A", "B"]).is_err(), "{text} was read");
        }
    }

    #[test]
    fn conditions_name_every_side_input() {
        let inputs = ["A1", "A2", "B1", "B2", "C1"];
        let term = vec![(1, true), (2, false), (3, false), (4, false)];
        assert_eq!(when_text(&inputs, &term), "A2&!B1&!B2&!C1");
        assert_eq!(sdf_text(&inputs, &term), "(A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0)");
    }
}
