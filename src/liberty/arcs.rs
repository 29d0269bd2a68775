//! Timing arcs and their side states, from the cell's function

use std::fmt;

use anyhow::{Result, bail};

use crate::liberty::function::{self, Term};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.pad(self.name())
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }

    /// The output edge that an input edge gives at a unate state.
    pub fn output_edge(self, input: Edge) -> Edge {
        match self {
            Sense::Positive => input,
            Sense::Negative => input.opposite(),
            Sense::Non => panic!("a side state is unate"),
        }
    }
}

/// Levels of the other inputs under which the output follows the pin.
#[derive(Debug, Clone, PartialEq)]
pub struct SideState {
    pub term: Term,
    pub sense: Sense,
}

impl SideState {
    /// The full input vector with the pin at `level`, the first input the most significant bit.
    pub fn vector(&self, width: usize, pin: usize, level: bool) -> Vec<bool> {
        let mut bits = vec![false; width];
        bits[pin] = level;
        for (input, value) in &self.term {
            bits[*input] = *value;
        }
        bits
    }

    /// `A2=1 B1=0`, or `none` for a one-input cell.
    pub fn label(&self, inputs: &[&str]) -> String {
        if self.term.is_empty() {
            return "none".to_string();
        }
        self.term.iter().map(|(input, level)| format!("{}={}", inputs[*input], u8::from(*level))).collect::<Vec<_>>().join(" ")
    }
}

/// Every arc from one input pin to one output.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub pin: usize,
    pub output: String,
    pub states: Vec<SideState>,
}

impl Arc {
    /// Sense of the default group: unate where every state agrees, else non-unate.
    pub fn default_sense(&self) -> Sense {
        let first = self.states[0].sense;
        if self.states.iter().all(|state| state.sense == first) { first } else { Sense::Non }
    }

    /// The (state, input edge) pairs that move the output along `output_edge`.
    pub fn edges_to(&self, output_edge: Edge) -> Vec<(usize, Edge)> {
        let mut found = Vec::new();
        for (index, state) in self.states.iter().enumerate() {
            for input in Edge::BOTH {
                if state.sense.output_edge(input) == output_edge {
                    found.push((index, input));
                }
            }
        }
        found
    }
}

/// Arcs of one output from its truth table (`table[index]`, the first input the most significant bit).
///
/// A pin gets a side state for every level of the other inputs at which its two levels give
/// different outputs. States come in vector order.
pub fn arcs_of(inputs: &[&str], output: &str, table: &[bool]) -> Result<Vec<Arc>> {
    let width = inputs.len();
    if table.len() != 1 << width {
        bail!("{output}: a truth table of {width} inputs has {} rows, not {}", 1 << width, table.len());
    }
    let index = |bits: &[bool]| bits.iter().fold(0usize, |acc, bit| acc << 1 | usize::from(*bit));
    let mut arcs = Vec::new();
    for pin in 0..width {
        let mut states = Vec::new();
        for side in 0..1usize << (width - 1) {
            // Spread the side bits over the other inputs, most significant first
            let others: Vec<usize> = (0..width).filter(|input| *input != pin).collect();
            let term: Term = others.iter().enumerate().map(|(k, input)| (*input, side >> (others.len() - 1 - k) & 1 == 1)).collect();
            let state = SideState { term, sense: Sense::Positive };
            let low = table[index(&state.vector(width, pin, false))];
            let high = table[index(&state.vector(width, pin, true))];
            if low == high {
                continue;
            }
            states.push(SideState { sense: if high { Sense::Positive } else { Sense::Negative }, ..state });
        }
        if states.is_empty() {
            bail!("{output} does not depend on {}", inputs[pin]);
        }
        arcs.push(Arc { pin, output: output.to_string(), states });
    }
    Ok(arcs)
}

/// Check that each state's `when` holds exactly at its own side levels, read back by the expression reader.
pub fn check_conditions(inputs: &[&str], arc: &Arc) -> Result<()> {
    let width = inputs.len();
    for state in &arc.states {
        if state.term.is_empty() {
            continue;
        }
        let text = function::when_text(inputs, &state.term);
        for index in 0..1usize << width {
            let bits: Vec<bool> = (0..width).map(|bit| index >> (width - 1 - bit) & 1 == 1).collect();
            let level = |name: &str| inputs.iter().position(|input| *input == name).map(|bit| bits[bit]);
            let holds = function::evaluate(&text, &level)?;
            let expected = state.term.iter().all(|(input, value)| bits[*input] == *value);
            if holds != expected {
                bail!("when \"{text}\" of {} reads wrong at vector {index}", inputs[arc.pin]);
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(width: usize, f: &dyn Fn(&[bool]) -> bool) -> Vec<bool> {
        (0..1usize << width).map(|index| f(&(0..width).map(|bit| index >> (width - 1 - bit) & 1 == 1).collect::<Vec<_>>())).collect()
    }

    #[test]
    fn the_six_cells_have_37_side_states() {
        let cases: [(&[&str], &dyn Fn(&[bool]) -> bool, &[usize]); 6] = [
            (&["A1", "A2", "B1", "B2", "C1"], &|v| !((v[0] && v[1]) || (v[2] && v[3]) || v[4]), &[3, 3, 3, 3, 9]),
            (&["A0", "A1", "S"], &|v| if v[2] { v[1] } else { v[0] }, &[2, 2, 2]),
            (&["A", "B"], &|v| v[0] ^ v[1], &[2, 2]),
            (&["A", "B", "C"], &|v| !(v[0] || v[1] || v[2]), &[1, 1, 1]),
            (&["A_N", "B"], &|v| !(!v[0] && v[1]), &[1, 1]),
            (&["A"], &|v| !v[0], &[1]),
        ];
        let mut total = 0;
        for (inputs, f, counts) in cases {
            let arcs = arcs_of(inputs, "Y", &table(inputs.len(), f)).unwrap();
            let found: Vec<usize> = arcs.iter().map(|arc| arc.states.len()).collect();
            for arc in &arcs {
                let labels: Vec<String> = arc.states.iter().map(|s| format!("{} {:?}", s.label(inputs), s.sense)).collect();
                println!("{} -> Y ({:?}): {}", inputs[arc.pin], arc.default_sense(), labels.join(", "));
                check_conditions(inputs, arc).unwrap();
            }
            assert_eq!(found, counts, "{inputs:?}");
            total += found.iter().sum::<usize>();
        }
        assert_eq!(total, 37);
    }

    #[test]
    fn senses_follow_the_function_at_each_state() {
        // mux2: S is positive with A0=0 A1=1 and negative with A0=1 A1=0
        let inputs = ["A0", "A1", "S"];
        let arcs = arcs_of(&inputs, "X", &table(3, &|v| if v[2] { v[1] } else { v[0] })).unwrap();
        let select = &arcs[2];
        assert_eq!(select.states[0].label(&inputs), "A0=0 A1=1");
        assert_eq!(select.states[0].sense, Sense::Positive);
        assert_eq!(select.states[1].label(&inputs), "A0=1 A1=0");
        assert_eq!(select.states[1].sense, Sense::Negative);
        assert_eq!(select.default_sense(), Sense::Non);
        assert_eq!(arcs[0].default_sense(), Sense::Positive);

        // nand2b: A_N positive, B negative
        let arcs = arcs_of(&["A_N", "B"], "Y", &table(2, &|v| !(!v[0] && v[1]))).unwrap();
        assert_eq!((arcs[0].default_sense(), arcs[1].default_sense()), (Sense::Positive, Sense::Negative));

        // xor2: A rises to X rising with B=0 and X falling with B=1
        let arcs = arcs_of(&["A", "B"], "X", &table(2, &|v| v[0] ^ v[1])).unwrap();
        assert_eq!(arcs[0].edges_to(Edge::Rise), [(0, Edge::Rise), (1, Edge::Fall)]);
        assert_eq!(arcs[0].edges_to(Edge::Fall), [(0, Edge::Fall), (1, Edge::Rise)]);
    }

    #[test]
    fn refuses_an_input_that_the_output_ignores() {
        let error = arcs_of(&["A", "B"], "Y", &table(2, &|v| !v[0])).unwrap_err().to_string();
        assert!(error.contains("does not depend on B"), "{error}");
        assert!(arcs_of(&["A"], "Y", &[true]).is_err());
    }
}
