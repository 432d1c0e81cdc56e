// Cell functions, legal inputs and arcs

use std::collections::BTreeMap;

/// A boolean expression in Liberty's syntax: names, 0, 1, !, &, |, ^ and parentheses.
#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Const(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr, String> {
        let tokens = tokens(text)?;
        let mut at = 0;
        let expr = or(&tokens, &mut at).map_err(|e| format!("expression {text:?}: {e}"))?;
        if at != tokens.len() {
            return Err(format!("expression {text:?}: unexpected {:?}", tokens[at]));
        }
        Ok(expr)
    }

    pub fn eval(&self, levels: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Const(v) => *v,
            Expr::Pin(name) => *levels.get(name).ok_or(format!("the expression names {name}, which is no input"))?,
            Expr::Not(a) => !a.eval(levels)?,
            Expr::And(a, b) => a.eval(levels)? && b.eval(levels)?,
            Expr::Or(a, b) => a.eval(levels)? || b.eval(levels)?,
            Expr::Xor(a, b) => a.eval(levels)? ^ b.eval(levels)?,
        })
    }
}

fn tokens(text: &str) -> Result<Vec<String>, String> {
    let mut out = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c.is_whitespace() {
            i += 1;
        } else if "!&|^()".contains(c) {
            out.push(c.to_string());
            i += 1;
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            out.push(chars[start..i].iter().collect());
        } else {
            return Err(format!("expression {text:?}: unexpected character {c:?}"));
        }
    }
    Ok(out)
}

fn or(t: &[String], at: &mut usize) -> Result<Expr, String> {
    let mut left = xor(t, at)?;
    while t.get(*at).map(String::as_str) == Some("|") {
        *at += 1;
        left = Expr::Or(Box::new(left), Box::new(xor(t, at)?));
    }
    Ok(left)
}

fn xor(t: &[String], at: &mut usize) -> Result<Expr, String> {
    let mut left = and(t, at)?;
    while t.get(*at).map(String::as_str) == Some("^") {
        *at += 1;
        left = Expr::Xor(Box::new(left), Box::new(and(t, at)?));
    }
    Ok(left)
}

fn and(t: &[String], at: &mut usize) -> Result<Expr, String> {
    let mut left = unary(t, at)?;
    while t.get(*at).map(String::as_str) == Some("&") {
        *at += 1;
        left = Expr::And(Box::new(left), Box::new(unary(t, at)?));
    }
    Ok(left)
}

fn unary(t: &[String], at: &mut usize) -> Result<Expr, String> {
    let token = t.get(*at).ok_or("ends early")?.clone();
    *at += 1;
    match token.as_str() {
        "!" => Ok(Expr::Not(Box::new(unary(t, at)?))),
        "(" => {
            let inner = or(t, at)?;
            if t.get(*at).map(String::as_str) != Some(")") {
                return Err("a parenthesis is not closed".into());
            }
            *at += 1;
            Ok(inner)
        }
        "0" => Ok(Expr::Const(false)),
        "1" => Ok(Expr::Const(true)),
        word if word.chars().next().is_some_and(|c| c.is_ascii_alphabetic()) => Ok(Expr::Pin(word.to_string())),
        other => Err(format!("unexpected {other:?}")),
    }
}

/// An input vector, one level an input in the cell's input order.
pub type Vector = Vec<bool>;

/// One move between legal vectors: the pins that switch together and the vectors either side.
#[derive(Clone, Debug, PartialEq)]
pub struct Change {
    pub moved: Vec<usize>,
    pub before: Vector,
    pub after: Vector,
}

/// A cell's logic as the characteriser sees it.
pub struct Logic {
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, Expr)>,
    pub legal: Expr,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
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
}

/// An arc from one input to one output, with every change that makes it, by output edge.
#[derive(Clone, Debug)]
pub struct Arc {
    pub related: usize,
    pub output: usize,
    pub sense: Sense,
    pub rise: Vec<Change>,
    pub fall: Vec<Change>,
}

impl Logic {
    pub fn new(inputs: &[&str], outputs: &[(&str, &str)], legal: Option<&str>) -> Result<Logic, String> {
        let outputs = outputs
            .iter()
            .map(|(name, text)| Ok((name.to_string(), Expr::parse(text)?)))
            .collect::<Result<Vec<_>, String>>()?;
        let legal = Expr::parse(legal.unwrap_or("1"))?;
        let logic = Logic { inputs: inputs.iter().map(|s| s.to_string()).collect(), outputs, legal };

        // every name must be an input
        let zero = logic.levels(&vec![false; logic.inputs.len()]);
        for (_, expr) in &logic.outputs {
            expr.eval(&zero)?;
        }
        logic.legal.eval(&zero)?;
        Ok(logic)
    }

    pub fn levels(&self, vector: &[bool]) -> BTreeMap<String, bool> {
        self.inputs.iter().cloned().zip(vector.iter().copied()).collect()
    }

    pub fn allowed(&self, vector: &[bool]) -> bool {
        self.legal.eval(&self.levels(vector)).unwrap_or(false)
    }

    pub fn output(&self, index: usize, vector: &[bool]) -> bool {
        self.outputs[index].1.eval(&self.levels(vector)).expect("checked when made")
    }

    /// Every legal vector, in counting order with the first input as the highest bit.
    pub fn vectors(&self) -> Vec<Vector> {
        let n = self.inputs.len();
        (0..1u32 << n)
            .map(|code| (0..n).map(|i| code >> (n - 1 - i) & 1 == 1).collect::<Vector>())
            .filter(|v| self.allowed(v))
            .collect()
    }

    /// The moves from a legal vector: one pin that may switch alone, or two that may switch only
    /// together (a complementary pair, or two lines of a one-hot group).
    pub fn moves(&self, vector: &[bool]) -> Vec<Change> {
        let flip = |pins: &[usize]| -> Vector {
            let mut v = vector.to_vec();
            for &p in pins {
                v[p] = !v[p];
            }
            v
        };
        let n = self.inputs.len();
        let bound: Vec<usize> = (0..n).filter(|&p| !self.allowed(&flip(&[p]))).collect();
        let mut out: Vec<Change> = (0..n)
            .filter(|p| !bound.contains(p))
            .map(|p| Change { moved: vec![p], before: vector.to_vec(), after: flip(&[p]) })
            .collect();
        for (i, &a) in bound.iter().enumerate() {
            for &b in &bound[i + 1..] {
                let after = flip(&[a, b]);
                if self.allowed(&after) {
                    out.push(Change { moved: vec![a, b], before: vector.to_vec(), after });
                }
            }
        }
        out
    }

    /// Every arc of the cell. A change belongs to the arc of each pin that it moves, and only
    /// changes with the fewest moved pins are kept for a pin, as signoff takes them.
    pub fn arcs(&self) -> Vec<Arc> {
        let changes: Vec<Change> = self.vectors().iter().flat_map(|v| self.moves(v)).collect();
        let mut arcs = Vec::new();
        for output in 0..self.outputs.len() {
            for related in 0..self.inputs.len() {
                let making: Vec<&Change> = changes
                    .iter()
                    .filter(|c| c.moved.contains(&related) && self.output(output, &c.before) != self.output(output, &c.after))
                    .collect();
                let Some(fewest) = making.iter().map(|c| c.moved.len()).min() else { continue };
                let making: Vec<&Change> = making.into_iter().filter(|c| c.moved.len() == fewest).collect();
                let same = making.iter().all(|c| c.after[related] == self.output(output, &c.after));
                let opposite = making.iter().all(|c| c.after[related] != self.output(output, &c.after));
                let sense = if same {
                    Sense::Positive
                } else if opposite {
                    Sense::Negative
                } else {
                    Sense::Non
                };
                let rise = making.iter().filter(|c| self.output(output, &c.after)).map(|c| (*c).clone()).collect();
                let fall = making.iter().filter(|c| !self.output(output, &c.after)).map(|c| (*c).clone()).collect();
                arcs.push(Arc { related, output, sense, rise, fall });
            }
        }
        arcs
    }
}

/// The slowest of several side states, entry by entry: each table is rows of values.
pub fn slowest(tables: &[Vec<Vec<f64>>]) -> Result<Vec<Vec<f64>>, String> {
    let first = tables.first().ok_or("no side state was simulated")?;
    let mut out = first.clone();
    for table in &tables[1..] {
        if table.len() != out.len() || table.iter().zip(&out).any(|(a, b)| a.len() != b.len()) {
            return Err("side states gave tables of different shapes".into());
        }
        for (row, other) in out.iter_mut().zip(table) {
            for (value, next) in row.iter_mut().zip(other) {
                if *next > *value {
                    *value = *next;
                }
            }
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn booth() -> Logic {
        Logic::new(
            &["NEG", "NEGB", "ONE", "TWO", "X0", "X1", "ZERO"],
            &[("PP", "((X1&ONE)|(X0&TWO))^NEG")],
            Some("(NEG ^ NEGB) & ((ONE & !TWO & !ZERO) | (!ONE & TWO & !ZERO) | (!ONE & !TWO & ZERO))"),
        )
        .unwrap()
    }

    #[test]
    fn expressions_follow_liberty_precedence() {
        println!("test: ! binds before &, & before ^, ^ before |");
        let e = Expr::parse("!A&B|C^D").unwrap();
        let mut levels = BTreeMap::new();
        for code in 0..16u32 {
            let [a, b, c, d] = [code & 8 != 0, code & 4 != 0, code & 2 != 0, code & 1 != 0];
            levels.insert("A".into(), a);
            levels.insert("B".into(), b);
            levels.insert("C".into(), c);
            levels.insert("D".into(), d);
            assert_eq!(e.eval(&levels).unwrap(), (!a && b) || (c ^ d));
        }
    }

    #[test]
    fn garbled_expressions_are_refused() {
        println!("test: an open parenthesis, a stray character and an unknown pin are refused");
        assert!(Expr::parse("(A&B").is_err());
        assert!(Expr::parse("A+B").is_err());
        assert!(Logic::new(&["A"], &[("Y", "!B")], None).is_err());
    }

    #[test]
    fn mux_select_is_non_unate_and_data_positive() {
        println!("test: mux2p_1's S arc is non-unate, A0 and A1 positive, each with two side states an edge");
        let mux = Logic::new(&["A0", "A1", "S"], &[("Y", "(S&A1)|(!S&A0)")], None).unwrap();
        let arcs = mux.arcs();
        assert_eq!(arcs.len(), 3);
        for arc in &arcs {
            let expected = if mux.inputs[arc.related] == "S" { Sense::Non } else { Sense::Positive };
            assert_eq!(arc.sense, expected);
            assert_eq!((arc.rise.len(), arc.fall.len()), (2, 2));
        }
    }

    #[test]
    fn booth_controls_move_in_pairs() {
        println!("test: booth_sel_1 has 24 legal vectors, its controls move in pairs and X1 alone");
        let logic = booth();
        assert_eq!(logic.vectors().len(), 24);
        let arcs = logic.arcs();
        let one = arcs.iter().find(|a| logic.inputs[a.related] == "ONE").unwrap();
        assert!(one.rise.iter().chain(&one.fall).all(|c| c.moved.len() == 2));
        assert_eq!(one.sense, Sense::Non);
        let x1 = arcs.iter().find(|a| logic.inputs[a.related] == "X1").unwrap();
        assert!(x1.rise.iter().all(|c| c.moved.len() == 1 && c.before[2]));
        assert_eq!(x1.sense, Sense::Non);
        assert_eq!(arcs.len(), 7);
    }

    #[test]
    fn slowest_takes_each_entry_in_either_order() {
        println!("test: the slowest side state is taken entry by entry, whichever comes first");
        let a = vec![vec![1.0, 5.0], vec![3.0, 2.0]];
        let b = vec![vec![2.0, 4.0], vec![3.5, 1.0]];
        let want = vec![vec![2.0, 5.0], vec![3.5, 2.0]];
        assert_eq!(slowest(&[a.clone(), b.clone()]).unwrap(), want);
        assert_eq!(slowest(&[b, a]).unwrap(), want);
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[vec![vec![1.0]], vec![vec![1.0, 2.0]]]).is_err());
    }
}
