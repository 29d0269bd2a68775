//! Mapped gate-level Verilog

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

/// A net of the design after every `assign` is resolved: a named bit or a constant level.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Net {
    Named(String),
    Constant(bool),
}

impl Net {
    pub fn label(&self) -> String {
        match self {
            Net::Named(name) => name.clone(),
            Net::Constant(level) => format!("1'b{}", u8::from(*level)),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PortDirection {
    Input,
    Output,
}

/// One bit of a module port, such as `a[3]` or `ci`.
#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: PortDirection,
    /// The net that the port stands for after aliases are resolved
    pub net: Net,
}

/// One cell instance with its connections by pin name, in the order the file gives them.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub connections: Vec<(String, Net)>,
    pub line: usize,
}

impl Instance {
    pub fn net_of(&self, pin: &str) -> Option<&Net> {
        self.connections.iter().find(|(name, _)| name == pin).map(|(_, net)| net)
    }
}

/// A flat module of cell instances.
#[derive(Debug, Clone, PartialEq)]
pub struct Module {
    pub name: String,
    pub ports: Vec<Port>,
    pub instances: Vec<Instance>,
}

impl Module {
    pub fn inputs(&self) -> Vec<&Port> {
        self.ports.iter().filter(|port| port.direction == PortDirection::Input).collect()
    }

    pub fn outputs(&self) -> Vec<&Port> {
        self.ports.iter().filter(|port| port.direction == PortDirection::Output).collect()
    }

    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|port| port.name == name)
    }

    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|instance| instance.name == name)
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Number(String),
    Symbol(char),
}

/// Tokens with their line numbers; comments are dropped and an escaped name loses its backslash.
fn tokenize(text: &str, label: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() {
            at += 1;
        } else if c == '/' && chars.get(at + 1) == Some(&'/') {
            while at < chars.len() && chars[at] != '\n' {
                at += 1;
            }
        } else if c == '/' && chars.get(at + 1) == Some(&'*') {
            let opened = line;
            at += 2;
            loop {
                if at + 1 >= chars.len() {
                    bail!("{label}:{opened}: a comment does not close");
                }
                if chars[at] == '*' && chars[at + 1] == '/' {
                    at += 2;
                    break;
                }
                if chars[at] == '\n' {
                    line += 1;
                }
                at += 1;
            }
        } else if c == '\\' {
            let start = at + 1;
            at = start;
            while at < chars.len() && !chars[at].is_whitespace() {
                at += 1;
            }
            if at == start {
                bail!("{label}:{line}: an escaped name is empty");
            }
            tokens.push((Token::Word(chars[start..at].iter().collect()), line));
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = at;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_' || chars[at] == '$') {
                at += 1;
            }
            tokens.push((Token::Word(chars[start..at].iter().collect()), line));
        } else if c.is_ascii_digit() {
            let start = at;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '\'' || chars[at] == '_') {
                at += 1;
            }
            tokens.push((Token::Number(chars[start..at].iter().collect()), line));
        } else if "()[]{}:;,.=".contains(c) {
            tokens.push((Token::Symbol(c), line));
            at += 1;
        } else {
            bail!("{label}:{line}: {c:?} is not read in a mapped netlist");
        }
    }
    Ok(tokens)
}

/// The level of a one-bit constant such as `1'b0` or `1'h1`.
fn constant(text: &str) -> Option<bool> {
    let (width, value) = text.split_once('\'')?;
    if width != "1" || value.len() != 2 || !"bhdoBHDO".contains(&value[..1]) {
        return None;
    }
    match &value[1..] {
        "0" => Some(false),
        "1" => Some(true),
        _ => None,
    }
}

/// A bit before aliases are resolved.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
enum Bit {
    Name(String),
    Level(bool),
}

struct Reader<'a> {
    tokens: &'a [(Token, usize)],
    at: usize,
    label: &'a str,
    /// Declared range (msb, lsb) of every bus
    ranges: BTreeMap<String, (i64, i64)>,
    scalars: Vec<String>,
}

impl Reader<'_> {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(0, |(_, line)| *line)
    }

    fn fail<T>(&self, message: String) -> Result<T> {
        bail!("{}:{}: {message}", self.label, self.line())
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|(token, _)| token)
    }

    fn next(&mut self) -> Result<Token> {
        let Some((token, _)) = self.tokens.get(self.at) else {
            return self.fail("the file ends inside a module".to_string());
        };
        self.at += 1;
        Ok(token.clone())
    }

    fn symbol(&mut self, wanted: char) -> Result<()> {
        match self.next()? {
            Token::Symbol(found) if found == wanted => Ok(()),
            other => {
                self.at -= 1;
                self.fail(format!("expected '{wanted}', found {}", describe(&other)))
            }
        }
    }

    fn is_symbol(&self, wanted: char) -> bool {
        self.peek() == Some(&Token::Symbol(wanted))
    }

    fn word(&mut self) -> Result<String> {
        match self.next()? {
            Token::Word(word) => Ok(word),
            other => {
                self.at -= 1;
                self.fail(format!("expected a name, found {}", describe(&other)))
            }
        }
    }

    fn integer(&mut self) -> Result<i64> {
        match self.next()? {
            Token::Number(text) => match text.parse() {
                Ok(value) => Ok(value),
                Err(_) => {
                    self.at -= 1;
                    self.fail(format!("{text} is not an index"))
                }
            },
            other => {
                self.at -= 1;
                self.fail(format!("expected an index, found {}", describe(&other)))
            }
        }
    }

    /// An optional `[msb:lsb]`.
    fn range(&mut self) -> Result<Option<(i64, i64)>> {
        if !self.is_symbol('[') {
            return Ok(None);
        }
        self.symbol('[')?;
        let msb = self.integer()?;
        self.symbol(':')?;
        let lsb = self.integer()?;
        self.symbol(']')?;
        Ok(Some((msb, lsb)))
    }

    /// `input [3:0] a, b;` gives the names, after declaring their range.
    fn declaration(&mut self) -> Result<Vec<String>> {
        let range = self.range()?;
        let mut names = Vec::new();
        loop {
            let name = self.word()?;
            let known = self.ranges.get(&name).copied().map(Some).or_else(|| self.scalars.contains(&name).then_some(None));
            match known {
                Some(previous) if previous != range => return self.fail(format!("{name} is declared with two widths")),
                Some(_) => {}
                None => match range {
                    Some(range) => {
                        self.ranges.insert(name.clone(), range);
                    }
                    None => self.scalars.push(name.clone()),
                },
            }
            names.push(name);
            if self.is_symbol(';') {
                self.symbol(';')?;
                return Ok(names);
            }
            self.symbol(',')?;
        }
    }

    /// The bits of `name`, most significant first.
    fn bits_of(&self, name: &str) -> Vec<String> {
        match self.ranges.get(name) {
            Some(&(msb, lsb)) => {
                let indices: Vec<i64> = if msb >= lsb { (lsb..=msb).rev().collect() } else { (msb..=lsb).collect() };
                indices.into_iter().map(|index| format!("{name}[{index}]")).collect()
            }
            None => vec![name.to_string()],
        }
    }

    fn check_index(&self, name: &str, index: i64) -> Result<()> {
        let Some(&(msb, lsb)) = self.ranges.get(name) else {
            return self.fail(format!("{name} is not a declared bus"));
        };
        if index < msb.min(lsb) || index > msb.max(lsb) {
            return self.fail(format!("{name}[{index}] lies outside [{msb}:{lsb}]"));
        }
        Ok(())
    }

    /// One expression of bits: a name, a bit select, a constant or a concatenation.
    fn expression(&mut self) -> Result<Vec<Bit>> {
        match self.next()? {
            Token::Symbol('{') => {
                let mut bits = Vec::new();
                loop {
                    bits.extend(self.expression()?);
                    if self.is_symbol('}') {
                        self.symbol('}')?;
                        return Ok(bits);
                    }
                    self.symbol(',')?;
                }
            }
            Token::Number(text) => match constant(&text) {
                Some(level) => Ok(vec![Bit::Level(level)]),
                None => {
                    self.at -= 1;
                    self.fail(format!("{text} is not a one-bit constant"))
                }
            },
            Token::Word(name) => {
                if !self.ranges.contains_key(&name) && !self.scalars.contains(&name) {
                    self.at -= 1;
                    return self.fail(format!("{name} is not declared"));
                }
                if self.is_symbol('[') {
                    self.symbol('[')?;
                    let index = self.integer()?;
                    if self.is_symbol(':') {
                        return self.fail(format!("the part select of {name} is not read"));
                    }
                    self.symbol(']')?;
                    self.check_index(&name, index)?;
                    return Ok(vec![Bit::Name(format!("{name}[{index}]"))]);
                }
                Ok(self.bits_of(&name).into_iter().map(Bit::Name).collect())
            }
            other => {
                self.at -= 1;
                self.fail(format!("expected a net, found {}", describe(&other)))
            }
        }
    }
}

fn describe(token: &Token) -> String {
    match token {
        Token::Word(word) => word.clone(),
        Token::Number(number) => number.clone(),
        Token::Symbol(symbol) => format!("'{symbol}'"),
    }
}

/// Joins of bits by `assign`, kept as a forest with a constant or a port as each root.
struct Aliases {
    parent: BTreeMap<Bit, Bit>,
}

impl Aliases {
    fn root(&self, bit: &Bit) -> Bit {
        let mut current = bit.clone();
        while let Some(next) = self.parent.get(&current) {
            current = next.clone();
        }
        current
    }
}

/// An instance as written: name, cell, pins with their bits, and line.
type RawInstance = (String, String, Vec<(String, Option<Bit>)>, usize);

/// Read the one module of a mapped netlist.
pub fn parse_module(text: &str, label: &str) -> Result<Module> {
    let tokens = tokenize(text, label)?;
    let mut reader = Reader { tokens: &tokens, at: 0, label, ranges: BTreeMap::new(), scalars: Vec::new() };

    // Module header
    match reader.next() {
        Ok(Token::Word(word)) if word == "module" => {}
        _ => bail!("{label}: the file does not start with a module"),
    }
    let name = reader.word()?;
    let mut listed = Vec::new();
    reader.symbol('(')?;
    while !reader.is_symbol(')') {
        listed.push(reader.word()?);
        if !reader.is_symbol(')') {
            reader.symbol(',')?;
        }
    }
    reader.symbol(')')?;
    reader.symbol(';')?;

    // Declarations, assignments and instances
    let mut directions: Vec<(String, PortDirection)> = Vec::new();
    let mut joins: Vec<(Bit, Bit, usize)> = Vec::new();
    let mut raw_instances: Vec<RawInstance> = Vec::new();
    loop {
        let line = reader.line();
        let keyword = reader.word()?;
        match keyword.as_str() {
            "endmodule" => break,
            "input" | "output" => {
                let direction = if keyword == "input" { PortDirection::Input } else { PortDirection::Output };
                for port in reader.declaration()? {
                    if !listed.contains(&port) {
                        bail!("{label}:{line}: {port} is declared {keyword} but is not in the port list of {name}");
                    }
                    if directions.iter().any(|(known, _)| *known == port) {
                        bail!("{label}:{line}: {port} is declared twice");
                    }
                    directions.push((port, direction));
                }
            }
            "wire" => {
                reader.declaration()?;
            }
            "inout" | "reg" | "always" | "initial" | "module" | "parameter" | "localparam" | "function" | "task" => {
                bail!("{label}:{line}: {keyword} is not read in a mapped netlist");
            }
            "assign" => {
                let left = reader.expression()?;
                reader.symbol('=')?;
                let right = reader.expression()?;
                reader.symbol(';')?;
                if left.len() != right.len() {
                    bail!("{label}:{line}: the assignment joins {} bits to {}", left.len(), right.len());
                }
                for (target, source) in left.into_iter().zip(right) {
                    joins.push((target, source, line));
                }
            }
            cell => {
                let instance = reader.word()?;
                reader.symbol('(')?;
                let mut connections: Vec<(String, Option<Bit>)> = Vec::new();
                while !reader.is_symbol(')') {
                    if !reader.is_symbol('.') {
                        return reader.fail(format!("instance {instance} connects a pin by position; pins must be named"));
                    }
                    reader.symbol('.')?;
                    let pin = reader.word()?;
                    reader.symbol('(')?;
                    let net = if reader.is_symbol(')') {
                        None
                    } else {
                        let bits = reader.expression()?;
                        let [bit] = bits.as_slice() else {
                            return reader.fail(format!("pin {pin} of {instance} takes {} bits", bits.len()));
                        };
                        Some(bit.clone())
                    };
                    reader.symbol(')')?;
                    if connections.iter().any(|(known, _)| *known == pin) {
                        return reader.fail(format!("pin {pin} of {instance} is connected twice"));
                    }
                    connections.push((pin, net));
                    if !reader.is_symbol(')') {
                        reader.symbol(',')?;
                    }
                }
                reader.symbol(')')?;
                reader.symbol(';')?;
                if raw_instances.iter().any(|(known, ..)| *known == instance) {
                    bail!("{label}:{line}: instance {instance} appears twice");
                }
                raw_instances.push((instance, cell.to_string(), connections, line));
            }
        }
    }
    if reader.at != tokens.len() {
        bail!("{label}:{}: a second module is not read; the netlist must be flat", reader.line());
    }
    for port in &listed {
        if !directions.iter().any(|(known, _)| known == port) {
            bail!("{label}: port {port} of {name} has no direction");
        }
    }

    // Ports, each bit from the least significant
    let mut bits: Vec<(String, PortDirection)> = Vec::new();
    for port in &listed {
        let direction = directions.iter().find(|(known, _)| known == port).expect("checked above").1;
        let mut port_bits = reader.bits_of(port);
        port_bits.reverse();
        bits.extend(port_bits.into_iter().map(|bit| (bit, direction)));
    }

    // Resolve assignments: constants, then inputs, then outputs stand for the nets they join
    let rank = |bit: &Bit| match bit {
        Bit::Level(_) => 0,
        Bit::Name(name) => match bits.iter().find(|(known, _)| known == name) {
            Some((_, PortDirection::Input)) => 1,
            Some((_, PortDirection::Output)) => 2,
            None => 3,
        },
    };
    let mut aliases = Aliases { parent: BTreeMap::new() };
    for (target, source, line) in &joins {
        let (a, b) = (aliases.root(target), aliases.root(source));
        if a == b {
            continue;
        }
        let (keep, join) = if (rank(&a), &a) <= (rank(&b), &b) { (a, b) } else { (b, a) };
        if rank(&keep) == rank(&join) && rank(&keep) < 2 {
            bail!("{label}:{line}: the assignment shorts {} and {}", bit_label(&keep), bit_label(&join));
        }
        aliases.parent.insert(join, keep);
    }
    let net_of = |bit: &Bit| match aliases.root(bit) {
        Bit::Level(level) => Net::Constant(level),
        Bit::Name(name) => Net::Named(name),
    };

    let ports = bits.iter().map(|(name, direction)| Port { name: name.clone(), direction: *direction, net: net_of(&Bit::Name(name.clone())) }).collect();
    let mut instances = Vec::new();
    for (instance, cell, connections, line) in raw_instances {
        let mut resolved = Vec::new();
        for (pin, bit) in connections {
            let bit = bit.with_context(|| format!("{label}:{line}: pin {pin} of {instance} is left open"))?;
            resolved.push((pin, net_of(&bit)));
        }
        instances.push(Instance { name: instance, cell, connections: resolved, line });
    }
    Ok(Module { name, ports, instances })
}

fn bit_label(bit: &Bit) -> String {
    match bit {
        Bit::Name(name) => name.clone(),
        Bit::Level(level) => format!("1'b{}", u8::from(*level)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "/* Generated by Yosys */
module adder(a, b, s, c);
  input [1:0] a;
  wire [1:0] a;
  input b;
  output s;
  output c;
  wire _0_;
  wire \\bit[0].x ;
  wire [2:0] spare;
  sg13g2_xor2_1 _1_ (
    .A(a[0]),
    .B(b),
    .X(_0_)
  );
  sg13g2_inv_8 _2_ (.A(_0_), .Y(s));
  sg13g2_nand2b_1 _3_ (.B(a[1]), .A_N(1'h0), .Y(c));
  assign \\bit[0].x  = s;
  assign { spare[2], spare[0] } = { c, b };
endmodule
";

    #[test]
    fn reads_ports_bit_by_bit_instances_by_pin_name_and_aliases() {
        let module = parse_module(NETLIST, "case.v").unwrap();
        println!("{module:#?}");
        assert_eq!(module.name, "adder");
        let names: Vec<&str> = module.ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(names, ["a[0]", "a[1]", "b", "s", "c"]);
        assert_eq!(module.inputs().len(), 3);
        let nand = module.instance("_3_").unwrap();
        assert_eq!(nand.cell, "sg13g2_nand2b_1");
        assert_eq!(nand.connections[0], ("B".to_string(), Net::Named("a[1]".to_string())));
        assert_eq!(nand.net_of("A_N"), Some(&Net::Constant(false)));
        assert_eq!(module.port("c").unwrap().net, Net::Named("c".to_string()));
    }

    #[test]
    fn an_output_assigned_from_an_inner_net_stands_for_it() {
        let text = "module m(a, y);\n input a;\n output y;\n wire n;\n sg13g2_inv_8 i (.A(a), .Y(n));\n assign y = n;\nendmodule\n";
        let module = parse_module(text, "case.v").unwrap();
        assert_eq!(module.instance("i").unwrap().net_of("Y"), Some(&Net::Named("y".to_string())));
    }

    #[test]
    fn refuses_what_a_mapped_netlist_does_not_hold() {
        let cases = [
            ("a pin by position", NETLIST.replace(".A(_0_), .Y(s)", "_0_, s"), "by position"),
            ("an open pin", NETLIST.replace(".A(_0_)", ".A()"), "left open"),
            ("an undeclared net", NETLIST.replace(".A(_0_)", ".A(_9_)"), "_9_ is not declared"),
            ("a bit outside its bus", NETLIST.replace("a[1]", "a[2]"), "outside [1:0]"),
            ("a part select", NETLIST.replace(".B(a[1])", ".B(a[1:0])"), "part select"),
            ("a wide pin", NETLIST.replace(".B(a[1])", ".B(a)"), "takes 2 bits"),
            ("a second module", format!("{NETLIST}module other(x);\n input x;\nendmodule\n"), "second module"),
            ("an inout", NETLIST.replace("input b;", "inout b;"), "inout is not read"),
            ("an instance twice", NETLIST.replace("_3_ (", "_2_ ("), "appears twice"),
            ("a short of two inputs", NETLIST.replace("assign \\bit[0].x  = s;", "assign b = a[0];"), "shorts"),
            ("a mismatched assignment", NETLIST.replace("{ c, b }", "{ c }"), "joins 2 bits to 1"),
            ("an open comment", NETLIST.replace("/* Generated by Yosys */", "/* Generated"), "does not close"),
            ("a truncated file", NETLIST.replace("endmodule\n", ""), "ends inside a module"),
            ("a wide constant", NETLIST.replace("1'h0", "2'h0"), "not a one-bit constant"),
            ("a port without direction", NETLIST.replace("  output c;\n", "  wire c;\n"), "port c of adder has no direction"),
        ];
        for (what, text, expected) in cases {
            let error = parse_module(&text, "case.v").err().unwrap_or_else(|| panic!("{what} was read"));
            let message = format!("{error:#}");
            println!("{what}: {message}");
            assert!(message.contains(expected) && message.starts_with("case.v"), "{what}: {message}");
        }
    }
}
