//! Verilog writers: the pad's behavioural model with a `specify` block, and
//! a small pad ring (`napin_ring`) for OpenSTA.
//!
//! Everything about the arc (pin, related pin, `when`, `sdf_cond`, tables)
//! is taken from the `CellModel` given, and so is the model's logic: the
//! Liberty `function` of each output, and the `function` and `three_state`
//! of the arc's pin (the `CellModel` pins carry the kit cell's). What napin
//! adds is which states drive with a delay: the arc's pin drives its
//! function only in the measured arc's condition and `x` in every other
//! state with its driver enabled. A cell that lacks a function the model
//! needs is an error, never a silent default.
use crate::error::{Error, Result};
use crate::model::{CellModel, Edge, TimingArc};
use std::collections::BTreeMap;
use std::fmt::Write as _;

pub use crate::condition::{parse_sdf_cond, parse_when, Literal};
use crate::condition::is_signal;

/// Delays written into a `specify` path (and into SDF) for one arc of a
/// cell, with the point of the arc's tables they were taken at. Seconds
/// and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct SpecifyDelays {
    /// the arc: `pin`, `related_pin` and `when` as in `TimingArc`
    pub pin: String,
    pub related_pin: String,
    pub when: String,
    /// output rising (Liberty `cell_rise`) and falling (`cell_fall`)
    pub rise_s: f64,
    pub fall_s: f64,
    /// input transition on `related_pin` for the rising and the falling
    /// output (they differ when the driver of `related_pin` is asymmetric)
    pub input_transition_rise_s: f64,
    pub input_transition_fall_s: f64,
    /// total output net capacitance on `pin`
    pub total_cap_f: f64,
    /// total output net capacitance seen by the falling output; an STA tool
    /// adds the pin's own fall_capacitance, which can differ from its
    /// rise_capacitance
    pub total_cap_fall_f: f64,
}

impl SpecifyDelays {
    /// Look the delays up in arc `arc_index` of `cell`: `cell_rise` at
    /// (`transition_rise_s`, `total_cap_f`), `cell_fall` at
    /// (`transition_fall_s`, `total_cap_fall_f`). A point outside a table is
    /// an error.
    pub fn from_tables(
        cell: &CellModel,
        arc_index: usize,
        transition_rise_s: f64,
        transition_fall_s: f64,
        total_cap_f: f64,
        total_cap_fall_f: f64,
    ) -> Result<SpecifyDelays> {
        let arc = cell.arcs.get(arc_index).ok_or_else(|| {
            Error::Check { check: "specify".into(), msg: format!("cell {} has no arc #{arc_index}", cell.name) }
        })?;
        let (rise, fall) = liberty_delays(cell, arc, transition_rise_s, transition_fall_s, total_cap_f, total_cap_fall_f)?;
        Ok(SpecifyDelays {
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            when: arc.when.clone(),
            rise_s: rise,
            fall_s: fall,
            input_transition_rise_s: transition_rise_s,
            input_transition_fall_s: transition_fall_s,
            total_cap_f,
            total_cap_fall_f,
        })
    }

    /// The arc of `cell` these delays are for (same pin, related pin and
    /// `when`); exactly one must match.
    pub fn find_arc<'a>(&self, cell: &'a CellModel) -> Result<&'a TimingArc> {
        let hits: Vec<&TimingArc> = cell
            .arcs
            .iter()
            .filter(|a| a.pin == self.pin && a.related_pin == self.related_pin && a.when.trim() == self.when.trim())
            .collect();
        match hits.len() {
            1 => Ok(hits[0]),
            n => Err(Error::Check {
                check: "specify".into(),
                msg: format!(
                    "cell {}: {n} arcs {} -> {} when \"{}\" (exactly one needed)",
                    cell.name, self.related_pin, self.pin, self.when
                ),
            }),
        }
    }

    /// The same arc's `cell_rise` / `cell_fall` at this point, interpolated
    /// from `cell`'s tables: what a Liberty reader would compute.
    pub fn liberty_values(&self, cell: &CellModel) -> Result<(f64, f64)> {
        let arc = self.find_arc(cell)?;
        liberty_delays(cell, arc, self.input_transition_rise_s, self.input_transition_fall_s, self.total_cap_f, self.total_cap_fall_f)
    }

    fn validate(&self) -> Result<()> {
        for (name, v) in [
            ("rise_s", self.rise_s),
            ("fall_s", self.fall_s),
            ("input_transition_rise_s", self.input_transition_rise_s),
            ("input_transition_fall_s", self.input_transition_fall_s),
            ("total_cap_f", self.total_cap_f),
            ("total_cap_fall_f", self.total_cap_fall_f),
        ] {
            if !v.is_finite() || v < 0.0 {
                return Err(Error::Check {
                    check: "specify".into(),
                    msg: format!("{} -> {}: {name} = {v:e} is not a finite non-negative value", self.related_pin, self.pin),
                });
            }
        }
        Ok(())
    }
}

/// `cell_rise` at (`tr_rise`, `cap_rise`) and `cell_fall` at (`tr_fall`, `cap_fall`).
fn liberty_delays(cell: &CellModel, arc: &TimingArc, tr_rise: f64, tr_fall: f64, cap_rise: f64, cap_fall: f64) -> Result<(f64, f64)> {
    let missing = |what: &str| Error::Check {
        check: "specify".into(),
        msg: format!("cell {} arc {} -> {} has no {what} table", cell.name, arc.related_pin, arc.pin),
    };
    let rise = arc.cell_rise.as_ref().ok_or_else(|| missing("cell_rise"))?.interp(tr_rise, cap_rise)?;
    let fall = arc.cell_fall.as_ref().ok_or_else(|| missing("cell_fall"))?.interp(tr_fall, cap_fall)?;
    Ok((rise, fall))
}


/// The edges of an arc an STA tool can time: the output edge whose delay
/// table and transition table the arc both holds (`cell_rise` with
/// `rise_transition`, `cell_fall` with `fall_transition`), rise first. An
/// arc holding a delay table without its transition table (or the other
/// way round) is refused: napin's release leaves a delay table out with its
/// transition table and never writes one alone, and OpenSTA reads a delay
/// table alone with a warning (`Warning 1210: ... missing fall_transition`)
/// and a zero slew. An arc holding no table is refused too.
pub fn arc_edges(cell: &CellModel, arc: &TimingArc) -> Result<Vec<Edge>> {
    let bad = |msg: String| Error::Check {
        check: "arc".into(),
        msg: format!("cell {} arc {} -> {} when \"{}\": {msg}", cell.name, arc.related_pin, arc.pin, arc.when.trim()),
    };
    let mut edges = Vec::new();
    for (edge, (dn, d), (tn, t)) in [
        (Edge::Rise, ("cell_rise", &arc.cell_rise), ("rise_transition", &arc.rise_transition)),
        (Edge::Fall, ("cell_fall", &arc.cell_fall), ("fall_transition", &arc.fall_transition)),
    ] {
        match (d.is_some(), t.is_some()) {
            (true, true) => edges.push(edge),
            (false, false) => {}
            (true, false) => return Err(bad(format!("holds {dn} without {tn}: a delay table goes with its transition table (napin's release never writes one alone)"))),
            (false, true) => return Err(bad(format!("holds {tn} without {dn}: a transition table goes with its delay table (napin's release never writes one alone)"))),
        }
    }
    if edges.is_empty() {
        return Err(bad("holds no delay table".into()));
    }
    Ok(edges)
}

/// The Liberty tables of one output edge: (delay, transition).
pub fn edge_tables(edge: Edge) -> (&'static str, &'static str) {
    match edge {
        Edge::Rise => ("cell_rise", "rise_transition"),
        Edge::Fall => ("cell_fall", "fall_transition"),
    }
}

/// An edge as the text of reports: `rise`, `fall`.
pub fn edge_name(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

/// The pin literals of an arc's condition. Its `when` and its `sdf_cond`
/// must name the same pins at the same values (in any order).
pub fn arc_literals(arc: &TimingArc) -> Result<Vec<Literal>> {
    let mut w = parse_when(&arc.when)?;
    let mut s = parse_sdf_cond(&arc.sdf_cond)?;
    w.sort();
    s.sort();
    if w != s {
        return Err(Error::Check {
            check: "condition".into(),
            msg: format!(
                "arc {} -> {}: when \"{}\" and sdf_cond \"{}\" do not state the same pin values",
                arc.related_pin, arc.pin, arc.when, arc.sdf_cond
            ),
        });
    }
    parse_when(&arc.when)
}

/// A condition as a Verilog expression: `(A == 1'b0) && (B[2] == 1'b1)`.
pub fn verilog_cond(lits: &[Literal]) -> String {
    lits.iter()
        .map(|l| format!("({} == 1'b{})", l.signal, if l.value { 1 } else { 0 }))
        .collect::<Vec<_>>()
        .join(" && ")
}

/// Delay in ns with 6 decimals: 1 fs steps under `timescale 1ns/1fs`.
pub fn ns6(seconds: f64) -> String {
    format!("{:.6}", seconds * 1e9)
}

/// Outputs the ring (`RingPlan`) may wire to `core_out`, in order of
/// preference. Only the ring's wiring uses this list; what the model's
/// outputs do is written from their Liberty functions.
pub const RECEIVER_OUTPUTS: &[&str] = &["IN", "IN_H"];

/// A Liberty pin function (`function`, `three_state`) as an expression.
/// The grammar read is the Liberty one: `!A` and `A'` invert, `^` is XOR,
/// `&`, `*` or a blank between two operands is AND, `|` and `+` are OR,
/// `0` and `1` are constants; binding from tightest: inversion, XOR, AND,
/// OR (as OpenSTA reads it). A pin is `NAME` or a bus bit `NAME[digits]`.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum LibExpr {
    Const(bool),
    Pin(String),
    Not(Box<LibExpr>),
    And(Box<LibExpr>, Box<LibExpr>),
    Or(Box<LibExpr>, Box<LibExpr>),
    Xor(Box<LibExpr>, Box<LibExpr>),
}

/// A Verilog net level: `0`, `1`, `x` or `z`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Level {
    L0,
    L1,
    X,
    Z,
}

impl Level {
    pub fn of_bool(b: bool) -> Level {
        if b {
            Level::L1
        } else {
            Level::L0
        }
    }

    /// The level as Verilog's `%b` prints it.
    pub fn as_char(self) -> char {
        match self {
            Level::L0 => '0',
            Level::L1 => '1',
            Level::X => 'x',
            Level::Z => 'z',
        }
    }

    pub fn from_char(c: char) -> Option<Level> {
        match c {
            '0' => Some(Level::L0),
            '1' => Some(Level::L1),
            'x' | 'X' => Some(Level::X),
            'z' | 'Z' => Some(Level::Z),
            _ => None,
        }
    }

    /// As an operand of a Verilog bitwise operator: z reads as x.
    fn operand(self) -> Level {
        if self == Level::Z {
            Level::X
        } else {
            self
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Pin(String),
    Const(bool),
    Open,
    Close,
    Not,
    Postfix,
    And,
    Or,
    Xor,
}

fn fn_err(text: &str, msg: impl std::fmt::Display) -> Error {
    Error::Check { check: "function".into(), msg: format!("Liberty function \"{text}\": {msg}") }
}

fn lex(text: &str) -> Result<Vec<Tok>> {
    let c: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut i = 0;
    while i < c.len() {
        let ch = c[i];
        match ch {
            ' ' | '\t' | '\n' | '\r' => {
                i += 1;
                continue;
            }
            '(' => out.push(Tok::Open),
            ')' => out.push(Tok::Close),
            '!' => out.push(Tok::Not),
            '\'' => out.push(Tok::Postfix),
            '&' | '*' => out.push(Tok::And),
            '|' | '+' => out.push(Tok::Or),
            '^' => out.push(Tok::Xor),
            '0' | '1' if !c.get(i + 1).is_some_and(|n| n.is_ascii_alphanumeric() || *n == '_') => out.push(Tok::Const(ch == '1')),
            _ if ch.is_ascii_alphabetic() || ch == '_' => {
                let start = i;
                while i < c.len() && (c[i].is_ascii_alphanumeric() || c[i] == '_') {
                    i += 1;
                }
                if i < c.len() && c[i] == '[' {
                    while i < c.len() && c[i] != ']' {
                        i += 1;
                    }
                    i += 1;
                }
                let name: String = c[start..i.min(c.len())].iter().collect();
                if !is_signal(&name) {
                    return Err(fn_err(text, format!("`{name}` is not a pin or bus bit")));
                }
                out.push(Tok::Pin(name));
                continue;
            }
            _ => return Err(fn_err(text, format!("unexpected `{ch}`"))),
        }
        i += 1;
    }
    Ok(out)
}

struct FnParser<'a> {
    toks: Vec<Tok>,
    pos: usize,
    text: &'a str,
}

impl FnParser<'_> {
    fn peek(&self) -> Option<&Tok> {
        self.toks.get(self.pos)
    }
    fn or(&mut self) -> Result<LibExpr> {
        let mut l = self.and()?;
        while self.peek() == Some(&Tok::Or) {
            self.pos += 1;
            l = LibExpr::Or(Box::new(l), Box::new(self.and()?));
        }
        Ok(l)
    }
    fn and(&mut self) -> Result<LibExpr> {
        let mut l = self.xor()?;
        loop {
            match self.peek() {
                Some(Tok::And) => self.pos += 1,
                // two operands side by side: Liberty's implicit AND
                Some(Tok::Pin(_)) | Some(Tok::Const(_)) | Some(Tok::Open) | Some(Tok::Not) => {}
                _ => return Ok(l),
            }
            l = LibExpr::And(Box::new(l), Box::new(self.xor()?));
        }
    }
    fn xor(&mut self) -> Result<LibExpr> {
        let mut l = self.unary()?;
        while self.peek() == Some(&Tok::Xor) {
            self.pos += 1;
            l = LibExpr::Xor(Box::new(l), Box::new(self.unary()?));
        }
        Ok(l)
    }
    fn unary(&mut self) -> Result<LibExpr> {
        if self.peek() == Some(&Tok::Not) {
            self.pos += 1;
            return Ok(LibExpr::Not(Box::new(self.unary()?)));
        }
        let mut e = self.primary()?;
        while self.peek() == Some(&Tok::Postfix) {
            self.pos += 1;
            e = LibExpr::Not(Box::new(e));
        }
        Ok(e)
    }
    fn primary(&mut self) -> Result<LibExpr> {
        let t = self.peek().cloned();
        self.pos += 1;
        match t {
            Some(Tok::Pin(p)) => Ok(LibExpr::Pin(p)),
            Some(Tok::Const(b)) => Ok(LibExpr::Const(b)),
            Some(Tok::Open) => {
                let e = self.or()?;
                if self.peek() != Some(&Tok::Close) {
                    return Err(fn_err(self.text, "a `(` is not closed"));
                }
                self.pos += 1;
                Ok(e)
            }
            Some(other) => Err(fn_err(self.text, format!("unexpected {other:?}"))),
            None => Err(fn_err(self.text, "ends where an operand is expected")),
        }
    }
}

impl LibExpr {
    /// Parse a Liberty function; anything left over or malformed is an error.
    pub fn parse(text: &str) -> Result<LibExpr> {
        let toks = lex(text)?;
        if toks.is_empty() {
            return Err(fn_err(text, "empty"));
        }
        let mut p = FnParser { toks, pos: 0, text };
        let e = p.or()?;
        if p.pos != p.toks.len() {
            return Err(fn_err(text, format!("unexpected {:?}", p.toks[p.pos])));
        }
        Ok(e)
    }

    /// The pins the expression reads, in order of first use.
    pub fn pins(&self) -> Vec<String> {
        fn walk(e: &LibExpr, out: &mut Vec<String>) {
            match e {
                LibExpr::Const(_) => {}
                LibExpr::Pin(p) => {
                    if !out.contains(p) {
                        out.push(p.clone())
                    }
                }
                LibExpr::Not(a) => walk(a, out),
                LibExpr::And(a, b) | LibExpr::Or(a, b) | LibExpr::Xor(a, b) => {
                    walk(a, out);
                    walk(b, out)
                }
            }
        }
        let mut out = Vec::new();
        walk(self, &mut out);
        out
    }

    /// The expression in Verilog's bitwise operators, parenthesised.
    pub fn verilog(&self) -> String {
        match self {
            LibExpr::Const(b) => format!("1'b{}", *b as u8),
            LibExpr::Pin(p) => p.clone(),
            LibExpr::Not(a) => format!("~{}", a.verilog()),
            LibExpr::And(a, b) => format!("({} & {})", a.verilog(), b.verilog()),
            LibExpr::Or(a, b) => format!("({} | {})", a.verilog(), b.verilog()),
            LibExpr::Xor(a, b) => format!("({} ^ {})", a.verilog(), b.verilog()),
        }
    }

    /// The level Verilog gives the expression written by `verilog()`,
    /// with each pin at `level(pin)`: a bare pin passes its level (z
    /// included), an operator reads z as x.
    pub fn eval(&self, level: &dyn Fn(&str) -> Level) -> Level {
        use Level::*;
        match self {
            LibExpr::Const(b) => Level::of_bool(*b),
            LibExpr::Pin(p) => level(p),
            LibExpr::Not(a) => match a.eval(level).operand() {
                L0 => L1,
                L1 => L0,
                _ => X,
            },
            LibExpr::And(a, b) => match (a.eval(level).operand(), b.eval(level).operand()) {
                (L0, _) | (_, L0) => L0,
                (L1, L1) => L1,
                _ => X,
            },
            LibExpr::Or(a, b) => match (a.eval(level).operand(), b.eval(level).operand()) {
                (L1, _) | (_, L1) => L1,
                (L0, L0) => L0,
                _ => X,
            },
            LibExpr::Xor(a, b) => match (a.eval(level).operand(), b.eval(level).operand()) {
                (L0, L0) | (L1, L1) => L0,
                (L0, L1) | (L1, L0) => L1,
                _ => X,
            },
        }
    }
}

/// What napin's behavioural model of a cell does, read from the cell's
/// Liberty pin functions (`CellModel` pins carry the kit cell's
/// `function` and `three_state`) and the one arc written as its specify
/// path.
#[derive(Debug, Clone, PartialEq)]
pub struct ModelLogic {
    /// the arc's pin (PAD) and related pin (OUT)
    pub pad: String,
    pub data: String,
    /// Liberty `function` of the arc's pin, as written in the cell and parsed
    pub pad_function_text: String,
    pub pad_function: LibExpr,
    /// Liberty `three_state` of the arc's pin: while it is 1 the pin is
    /// released; `None` when the cell gives none (the pin always drives)
    pub pad_three_state_text: Option<String>,
    pub pad_three_state: Option<LibExpr>,
    /// the arc's condition: with the driver enabled, the arc's pin drives
    /// its function only while this holds, and `x` otherwise
    pub timed: Vec<Literal>,
    /// output pins written from their Liberty functions, in port order:
    /// (pin, function text, function)
    pub outputs: Vec<(String, String, LibExpr)>,
    /// other arcs of the cell from the same related pin to the same pin
    /// (their `when`), which this model does not write
    pub unwritten_arcs: Vec<String>,
}

impl ModelLogic {
    /// The model's logic for `arc` of `cell`. Errors: the arc's pin has no
    /// `function`, or one that does not name the arc's related pin; a
    /// function or three_state that does not parse or names a pin the cell
    /// lacks as an input (or, for a receiver, the arc's pin); the arc's
    /// condition does not hold three_state at 0; another output or inout
    /// with a three_state, or another inout with a function.
    pub fn of(cell: &CellModel, arc: &TimingArc) -> Result<ModelLogic> {
        let bad = |msg: String| Error::Check { check: "verilog".into(), msg: format!("cell {}: {msg}", cell.name) };
        let ports = Ports::of(cell)?;
        let timed = arc_literals(arc)?;
        let pad_pin = cell
            .signal_pins()
            .find(|p| p.name == arc.pin)
            .ok_or_else(|| bad(format!("no pin {}", arc.pin)))?;
        let pad_function_text = pad_pin
            .function
            .clone()
            .ok_or_else(|| bad(format!("pin {} has no Liberty function; the model is written from it", arc.pin)))?;
        let pad_function = LibExpr::parse(&pad_function_text)?;
        let input = |p: &str| ports.direction_of(p) == Some("input");
        let fpins = pad_function.pins();
        if !fpins.contains(&arc.related_pin) {
            return Err(bad(format!(
                "the function \"{pad_function_text}\" of {} does not read {}, the arc's related pin",
                arc.pin, arc.related_pin
            )));
        }
        for p in &fpins {
            if !input(p) {
                return Err(bad(format!("the function \"{pad_function_text}\" of {} reads {p}, which is not an input", arc.pin)));
            }
        }
        let (pad_three_state_text, pad_three_state) = match &pad_pin.three_state {
            Some(t) => {
                let e = LibExpr::parse(t)?;
                for p in e.pins() {
                    if !input(&p) {
                        return Err(bad(format!("the three_state \"{t}\" of {} reads {p}, which is not an input", arc.pin)));
                    }
                }
                let off = e.eval(&|p| timed.iter().find(|l| l.signal == p).map(|l| Level::of_bool(l.value)).unwrap_or(Level::X));
                if off != Level::L0 {
                    return Err(bad(format!(
                        "the arc's condition \"{}\" does not hold the three_state \"{t}\" of {} at 0",
                        arc.when.trim(),
                        arc.pin
                    )));
                }
                (Some(t.clone()), Some(e))
            }
            None => (None, None),
        };
        let mut outputs = Vec::new();
        for p in cell.signal_pins() {
            if p.name == arc.pin {
                continue;
            }
            if p.three_state.is_some() {
                return Err(bad(format!("pin {} has a three_state; the model writes a driver only for {}", p.name, arc.pin)));
            }
            let f = match &p.function {
                Some(f) => f,
                None => continue,
            };
            if p.direction != "output" {
                return Err(bad(format!("{} pin {} has a function; the model writes functions of outputs only", p.direction, p.name)));
            }
            let e = LibExpr::parse(f)?;
            for q in e.pins() {
                if !(input(&q) || q == arc.pin) {
                    return Err(bad(format!("the function \"{f}\" of {} reads {q}, which is neither an input nor {}", p.name, arc.pin)));
                }
            }
            outputs.push((p.name.clone(), f.clone(), e));
        }
        let unwritten_arcs = cell
            .arcs
            .iter()
            .filter(|a| a.pin == arc.pin && a.related_pin == arc.related_pin && a.when.trim() != arc.when.trim())
            .map(|a| a.when.trim().to_string())
            .collect();
        Ok(ModelLogic {
            pad: arc.pin.clone(),
            data: arc.related_pin.clone(),
            pad_function_text,
            pad_function,
            pad_three_state_text,
            pad_three_state,
            timed,
            outputs,
            unwritten_arcs,
        })
    }

    /// What the model drives on the arc's pin with the inputs at
    /// `level(pin)`: `z` while three_state is 1, the function while the
    /// arc's condition holds, `x` otherwise (as the written `?:` gives it
    /// for unknown selects: equal branches pass, others give x).
    pub fn pad_drive(&self, level: &dyn Fn(&str) -> Level) -> Level {
        let merge = |a: Level, b: Level| if a == b { a } else { Level::X };
        let on = self.pad_function.eval(level);
        let timed = self.timed.iter().fold(Level::L1, |acc, l| {
            let v = match level(&l.signal).operand() {
                Level::X => Level::X,
                v => Level::of_bool((v == Level::L1) == l.value),
            };
            match (acc, v) {
                (Level::L0, _) | (_, Level::L0) => Level::L0,
                (Level::L1, Level::L1) => Level::L1,
                _ => Level::X,
            }
        });
        let enabled = match timed {
            Level::L1 => on,
            Level::L0 => Level::X,
            _ => merge(on, Level::X),
        };
        match self.pad_three_state.as_ref().map(|t| t.eval(level).operand()) {
            None | Some(Level::L0) => enabled,
            Some(Level::L1) => Level::Z,
            _ => merge(Level::Z, enabled),
        }
    }
}

/// `DM[2]`, `DM[1]`, `DM[0]` at 1, 1, 0 as `DM=3'b110`; scalar pins as
/// `OE_N=0`. A bus given on only some bits is written bit by bit.
fn describe_levels(cell: &CellModel, lits: &[Literal]) -> String {
    let mut parts = Vec::new();
    let mut done = std::collections::BTreeSet::new();
    for l in lits {
        if done.contains(&l.signal) {
            continue;
        }
        let bus = cell.buses.iter().find(|b| b.pins.iter().any(|p| p.name == l.signal));
        if let Some(b) = bus {
            let vals: Option<Vec<bool>> =
                b.pins.iter().map(|p| lits.iter().find(|m| m.signal == p.name).map(|m| m.value)).collect();
            if let Some(vals) = vals {
                let bits: String = vals.iter().map(|v| if *v { '1' } else { '0' }).collect();
                parts.push(format!("{}={}'b{bits}", b.name, vals.len()));
                for p in &b.pins {
                    done.insert(p.name.clone());
                }
                continue;
            }
        }
        parts.push(format!("{}={}", l.signal, l.value as u8));
        done.insert(l.signal.clone());
    }
    parts.join(", ")
}

/// Port directions of a cell by name (scalar pins and buses), and the bits
/// each bus has. Errors on a name that is not a Verilog identifier, an
/// unknown direction or a name used twice.
/// (name, direction, optional bus range (from, to))
type PortDecl = (String, String, Option<(i32, i32)>);

struct Ports {
    /// in declaration order
    list: Vec<PortDecl>,
}

impl Ports {
    fn of(cell: &CellModel) -> Result<Ports> {
        let bad = |msg: String| Error::Check { check: "verilog".into(), msg: format!("cell {}: {msg}", cell.name) };
        let mut list = Vec::new();
        let mut seen = std::collections::BTreeSet::new();
        for p in &cell.pins {
            list.push((p.name.clone(), p.direction.clone(), None));
        }
        for b in &cell.buses {
            list.push((b.name.clone(), b.direction.clone(), Some((b.bit_from, b.bit_to))));
            let lo = b.bit_from.min(b.bit_to);
            let hi = b.bit_from.max(b.bit_to);
            if b.pins.len() as i32 != hi - lo + 1 {
                return Err(bad(format!("bus {} [{}:{}] declares {} bit pins", b.name, b.bit_from, b.bit_to, b.pins.len())));
            }
        }
        for pg in &cell.pg_pins {
            list.push((pg.name.clone(), "inout".into(), None));
        }
        for (name, dir, _) in &list {
            if !is_signal(name) || name.contains('[') {
                return Err(bad(format!("port name `{name}` is not a plain Verilog identifier")));
            }
            if !matches!(dir.as_str(), "input" | "output" | "inout") {
                return Err(bad(format!("port {name} has direction `{dir}`")));
            }
            if !seen.insert(name.clone()) {
                return Err(bad(format!("port {name} declared twice")));
            }
        }
        Ok(Ports { list })
    }

    fn direction_of(&self, signal: &str) -> Option<&str> {
        let (base, bit) = match signal.find('[') {
            Some(i) => (&signal[..i], signal[i + 1..signal.len() - 1].parse::<i32>().ok()),
            None => (signal, None),
        };
        self.list.iter().find(|(n, _, _)| n == base).and_then(|(_, d, range)| match (range, bit) {
            (None, None) => Some(d.as_str()),
            (Some((a, b)), Some(i)) if i >= (*a).min(*b) && i <= (*a).max(*b) => Some(d.as_str()),
            _ => None,
        })
    }
}

/// The behavioural Verilog model of `cell` with a `specify` path for the arc
/// `delays` names, under `timescale 1ns/1fs`. The logic is the cell's
/// Liberty pin functions (see `ModelLogic`); the arc's pin drives its
/// function only in the arc's condition, `x` in every other state with its
/// driver enabled, and `z` while its `three_state` is 1.
pub fn write_pad_model(cell: &CellModel, delays: &SpecifyDelays) -> Result<String> {
    delays.validate()?;
    let arc = delays.find_arc(cell)?;
    let bad = |msg: String| Error::Check { check: "verilog".into(), msg: format!("cell {}: {msg}", cell.name) };
    if arc.timing_type != "combinational" {
        return Err(bad(format!("arc {} -> {} is `{}`; only combinational arcs are written", arc.related_pin, arc.pin, arc.timing_type)));
    }
    let ports = Ports::of(cell)?;
    let lits = arc_literals(arc)?;
    for l in &lits {
        if ports.direction_of(&l.signal) != Some("input") {
            return Err(bad(format!("condition pin {} is not an input of the cell", l.signal)));
        }
    }
    match ports.direction_of(&arc.related_pin) {
        Some("input") => {}
        _ => return Err(bad(format!("related_pin {} is not an input", arc.related_pin))),
    }
    match ports.direction_of(&arc.pin) {
        Some("output") | Some("inout") => {}
        _ => return Err(bad(format!("pin {} is not an output or inout", arc.pin))),
    }
    if let Some((n, _, _)) = ports.list.iter().find(|(n, _, _)| n.starts_with("napin_")) {
        return Err(bad(format!("port {n}: names starting napin_ are the model's own wires")));
    }
    let logic = ModelLogic::of(cell, arc)?;
    let (pad, data) = (&arc.pin, &arc.related_pin);

    // pins the model reads: the functions, the three_state, the arc's condition
    let mut read: Vec<String> = logic.pad_function.pins();
    if let Some(t) = &logic.pad_three_state {
        read.extend(t.pins());
    }
    read.extend(lits.iter().map(|l| l.signal.clone()));
    for (_, _, e) in &logic.outputs {
        read.extend(e.pins());
    }
    let base = |s: &str| s.split('[').next().unwrap_or(s).to_string();
    let unread: Vec<&str> = ports
        .list
        .iter()
        .filter(|(n, d, _)| d == "input" && !read.iter().any(|r| base(r) == *n))
        .map(|(n, _, _)| n.as_str())
        .collect();
    let undriven: Vec<&str> = ports
        .list
        .iter()
        .filter(|(n, d, _)| {
            (d == "output" || d == "inout")
                && n != pad
                && !logic.outputs.iter().any(|(o, _, _)| base(o) == *n)
                && !cell.pg_pins.iter().any(|pg| pg.name == *n)
        })
        .map(|(n, _, _)| n.as_str())
        .collect();
    // the pins of the arc's condition that three_state does not name: the
    // mode the measured arc is for
    let ts_pins = logic.pad_three_state.as_ref().map(|t| t.pins()).unwrap_or_default();
    let mode_lits: Vec<Literal> = lits.iter().filter(|l| !ts_pins.contains(&l.signal)).cloned().collect();
    let mut mode_pins: Vec<String> = Vec::new();
    for l in &mode_lits {
        let b = base(&l.signal);
        if !mode_pins.contains(&b) {
            mode_pins.push(b);
        }
    }

    let mut v = String::new();
    let c = |v: &mut String, s: String| {
        let _ = writeln!(v, "// {s}");
    };
    c(&mut v, format!("{} : behavioural model with specify path delays, written by napin.", cell.name));
    c(&mut v, "The logic is the cell's Liberty pin functions (function, three_state), as".into());
    c(&mut v, "the library napin writes carries them; napin adds which states drive with".into());
    c(&mut v, "a measured delay.".into());
    for (o, f, _) in &logic.outputs {
        c(&mut v, format!("  {o} = {f}  (Liberty function of {o}, with no delay)"));
    }
    c(&mut v, format!("  {pad}: Liberty function \"{}\", three_state \"{}\".", logic.pad_function_text, logic.pad_three_state_text.as_deref().unwrap_or("none")));
    match &logic.pad_three_state_text {
        Some(t) => c(&mut v, format!("    While {t} is 1, {pad} is released ('bz).")),
        None => c(&mut v, format!("    The cell gives no three_state: {pad} is never released.")),
    }
    c(&mut v, format!("    With the driver enabled, {pad} drives \"{}\" only in the state of the measured", logic.pad_function_text));
    c(&mut v, format!("    {data} -> {pad} arc, with the delays of the specify path below:"));
    c(&mut v, format!("      {}  ({})", arc.when.trim(), describe_levels(cell, &lits)));
    if mode_pins.is_empty() {
        c(&mut v, format!("    In every other enabled state {pad} is driven 'bx."));
    } else {
        c(&mut v, format!("    In every other enabled state (another value of {}) no arc", mode_pins.join(" or ")));
        c(&mut v, format!("    was measured and {pad} is driven 'bx, not {data}."));
    }
    if !logic.unwritten_arcs.is_empty() {
        c(&mut v, format!("    Arcs of the library not written as a specify path here (driven 'bx in this model): {}", logic.unwritten_arcs.join(" ; ")));
    }
    c(&mut v, format!("    Changes of {pad} caused by pins other than {data} take no delay: no arc for them is written."));
    if !unread.is_empty() {
        c(&mut v, format!("  Inputs that no function, three_state or arc condition names are not read: {}.", unread.join(", ")));
    }
    if !undriven.is_empty() {
        c(&mut v, format!("  Pins with no Liberty function are not driven: {}.", undriven.join(", ")));
    }
    c(&mut v, "  Supply pins are ports with no behaviour.".into());
    let _ = writeln!(v, "`timescale 1ns/1fs");
    let names: Vec<&str> = ports.list.iter().map(|(n, _, _)| n.as_str()).collect();
    let _ = writeln!(v, "module {} (", cell.name);
    for (i, n) in names.iter().enumerate() {
        let _ = writeln!(v, "    {n}{}", if i + 1 < names.len() { "," } else { "" });
    }
    let _ = writeln!(v, ");");
    for (name, dir, range) in &ports.list {
        match range {
            Some((a, b)) => {
                let _ = writeln!(v, "  {dir} [{a}:{b}] {name};");
            }
            None => {
                let _ = writeln!(v, "  {dir} {name};");
            }
        }
    }
    let _ = writeln!(v);
    let off = match &logic.pad_three_state {
        Some(t) => t.verilog(),
        None => "1'b0".to_string(),
    };
    let _ = writeln!(v, "  // three_state of {pad}: {pad} released while 1");
    let _ = writeln!(v, "  wire napin_pad_off = {off};");
    let _ = writeln!(v, "  // the measured arc's condition, as in the specify path");
    let _ = writeln!(v, "  wire napin_pad_timed = {};", verilog_cond(&lits));
    let _ = writeln!(
        v,
        "  assign {pad} = napin_pad_off ? 1'bz : napin_pad_timed ? {} : 1'bx;",
        logic.pad_function.verilog()
    );
    for (o, _, e) in &logic.outputs {
        let _ = writeln!(v, "  assign {o} = {};", e.verilog());
    }
    let _ = writeln!(v);
    let _ = writeln!(v, "  specify");
    let _ = writeln!(
        v,
        "    // {} -> {} when \"{}\": cell_rise at input transition {} ns, cell_fall at {} ns,",
        arc.related_pin,
        arc.pin,
        arc.when.trim(),
        ns6(delays.input_transition_rise_s),
        ns6(delays.input_transition_fall_s)
    );
    let _ = writeln!(v, "    // at total output net capacitance {:.6} pF (rise) and {:.6} pF (fall)", delays.total_cap_f * 1e12, delays.total_cap_fall_f * 1e12);
    let _ = writeln!(
        v,
        "    if ({}) ({} => {}) = ({}, {});",
        verilog_cond(&lits),
        arc.related_pin,
        arc.pin,
        ns6(delays.rise_s),
        ns6(delays.fall_s)
    );
    let _ = writeln!(v, "  endspecify");
    let _ = writeln!(v, "endmodule");
    Ok(v)
}

/// How `napin_ring` wires the pad: a core-side buffer from the kit's
/// sky130_fd_sc_hd drives the arc's related pin, the arc's pin is the ring's
/// `pad` port, the receiver output is `core_out`, and `ties` hold pad inputs
/// at constants (the arc's condition plus the static pins given).
#[derive(Debug, Clone, PartialEq)]
pub struct RingPlan {
    pub pad_cell: String,
    pub pad_inst: String,
    pub driver_cell: String,
    pub driver_inst: String,
    pub driver_in: String,
    pub driver_out: String,
    pub data_pin: String,
    pub pad_pin: String,
    pub receiver_pin: String,
    /// the output edges the arc holds both tables of ([`arc_edges`]): the
    /// edges the ring is timed on
    pub edges: Vec<Edge>,
    /// scalar pins: name -> value; buses: every bit of the bus
    pub ties: Vec<Literal>,
    /// buses as (name, from, to), to write their ties as one constant
    buses: Vec<(String, i32, i32)>,
}

/// Instance names used in `napin_ring`.
pub const RING_PAD_INST: &str = "u_pad";
pub const RING_DRIVER_INST: &str = "u_buf";
/// The core-side driver, from the kit's sky130_fd_sc_hd, and its pins.
pub const RING_DRIVER_CELL: &str = "sky130_fd_sc_hd__buf_2";
pub const RING_DRIVER_IN: &str = "A";
pub const RING_DRIVER_OUT: &str = "X";

impl RingPlan {
    /// The ring for arc `arc_index` of `cell`: its condition's literals tied
    /// as stated, plus `static_ties` (pins the condition does not name). A
    /// static tie that contradicts the condition, names no input, or ties
    /// only part of a bus is an error, and so is an arc with a delay table
    /// without its transition table ([`arc_edges`]).
    pub fn for_arc(cell: &CellModel, arc_index: usize, static_ties: &[Literal]) -> Result<RingPlan> {
        let bad = |msg: String| Error::Check { check: "ring".into(), msg: format!("cell {}: {msg}", cell.name) };
        let arc = cell.arcs.get(arc_index).ok_or_else(|| bad(format!("no arc #{arc_index}")))?;
        let edges = arc_edges(cell, arc)?;
        let ports = Ports::of(cell)?;
        let mut ties = arc_literals(arc)?;
        for s in static_ties {
            match ties.iter().find(|l| l.signal == s.signal) {
                Some(l) if l.value != s.value => {
                    return Err(bad(format!("static tie {}={} contradicts the arc condition \"{}\"", s.signal, s.value as u8, arc.when)))
                }
                Some(_) => {}
                None => ties.push(s.clone()),
            }
        }
        for l in &ties {
            if ports.direction_of(&l.signal) != Some("input") {
                return Err(bad(format!("tie {} is not an input of the cell", l.signal)));
            }
            if l.signal == arc.related_pin {
                return Err(bad(format!("tie {} is the arc's related pin", l.signal)));
            }
        }
        let mut buses = Vec::new();
        for b in &cell.buses {
            let n = ties.iter().filter(|l| l.signal.starts_with(&format!("{}[", b.name))).count();
            let width = (b.bit_from - b.bit_to).unsigned_abs() as usize + 1;
            if n != 0 && n != width {
                return Err(bad(format!("bus {} is tied on {n} of its {width} bits; tie all or none", b.name)));
            }
            buses.push((b.name.clone(), b.bit_from, b.bit_to));
        }
        let receiver = RECEIVER_OUTPUTS
            .iter()
            .find(|r| ports.direction_of(r) == Some("output"))
            .ok_or_else(|| bad(format!("no receiver output (one of {RECEIVER_OUTPUTS:?})")))?;
        Ok(RingPlan {
            pad_cell: cell.name.clone(),
            pad_inst: RING_PAD_INST.into(),
            driver_cell: RING_DRIVER_CELL.into(),
            driver_inst: RING_DRIVER_INST.into(),
            driver_in: RING_DRIVER_IN.into(),
            driver_out: RING_DRIVER_OUT.into(),
            data_pin: arc.related_pin.clone(),
            pad_pin: arc.pin.clone(),
            receiver_pin: receiver.to_string(),
            edges,
            ties,
            buses,
        })
    }
}

/// Static pin levels (pin -> 0/1, as a configuration states them) as
/// literals; a level other than 0 or 1 is an error.
pub fn literals_from_levels(levels: &BTreeMap<String, u8>) -> Result<Vec<Literal>> {
    levels
        .iter()
        .map(|(k, v)| match v {
            0 | 1 => Ok(Literal { signal: k.clone(), value: *v == 1 }),
            _ => Err(Error::Check { check: "ring".into(), msg: format!("static pin {k} has level {v}; 0 or 1 needed") }),
        })
        .collect()
}

/// The pad ring `napin_ring (core_in, core_out, pad)`. Supply pins of both
/// cells are left unconnected (OpenSTA reads them as the cells' pg_pins).
pub fn write_ring(plan: &RingPlan) -> String {
    let mut v = String::new();
    let _ = writeln!(v, "// napin_ring: one {} driven by a core-side {}, written by napin", plan.pad_cell, plan.driver_cell);
    let _ = writeln!(v, "// for OpenSTA. Pad inputs are tied to the constants of the characterised");
    let _ = writeln!(v, "// arc's condition and the static pins given; supply pins are unconnected.");
    let _ = writeln!(v, "module napin_ring (core_in, core_out, pad);");
    let _ = writeln!(v, "  input core_in;");
    let _ = writeln!(v, "  output core_out;");
    let _ = writeln!(v, "  inout pad;");
    let _ = writeln!(v, "  wire core_to_pad;");
    let _ = writeln!(
        v,
        "  {} {} (.{}(core_in), .{}(core_to_pad));",
        plan.driver_cell, plan.driver_inst, plan.driver_in, plan.driver_out
    );
    let _ = writeln!(v, "  {} {} (", plan.pad_cell, plan.pad_inst);
    let mut conns = vec![
        format!(".{}(core_to_pad)", plan.data_pin),
        format!(".{}(pad)", plan.pad_pin),
        format!(".{}(core_out)", plan.receiver_pin),
    ];
    for (name, from, to) in &plan.buses {
        let bits: Vec<i32> = if from >= to { (*to..=*from).rev().collect() } else { (*from..=*to).collect() };
        let vals: Option<Vec<bool>> = bits
            .iter()
            .map(|i| plan.ties.iter().find(|l| l.signal == format!("{name}[{i}]")).map(|l| l.value))
            .collect();
        if let Some(vals) = vals {
            let s: String = vals.iter().map(|b| if *b { '1' } else { '0' }).collect();
            conns.push(format!(".{name}({}'b{s})", bits.len()));
        }
    }
    for l in plan.ties.iter().filter(|l| !l.signal.contains('[')) {
        conns.push(format!(".{}(1'b{})", l.signal, l.value as u8));
    }
    for (i, c) in conns.iter().enumerate() {
        let _ = writeln!(v, "    {c}{}", if i + 1 < conns.len() { "," } else { "" });
    }
    let _ = writeln!(v, "  );");
    let _ = writeln!(v, "endmodule");
    v
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sdf_cond_and_when_parse_to_the_same_literals() {
        let w = parse_when("!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW").unwrap();
        let s = parse_sdf_cond("OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0").unwrap();
        assert_eq!(w, s);
        assert_eq!(w.len(), 5);
        assert_eq!(w[1], Literal { signal: "DM[2]".into(), value: true });
        assert_eq!(parse_when("(  !OE_N & DM[2] )").unwrap().len(), 2);
    }

    #[test]
    fn garbled_conditions_are_errors() {
        for bad in ["", "OE_N==1'b2", "OE_N | SLOW", "OE_N & OE_N", "DM[x]==1'b1", "A & & B", "(A & B"] {
            assert!(parse_sdf_cond(bad).is_err(), "{bad}");
        }
        for bad in ["", "!OE_N | SLOW", "A & !A", "DM[]", "A & (B | C)"] {
            assert!(parse_when(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn liberty_functions_parse_with_liberty_precedence() {
        let e = LibExpr::parse("(PAD&!INP_DIS)").unwrap();
        assert_eq!(e.verilog(), "(PAD & ~INP_DIS)");
        assert_eq!(e.pins(), vec!["PAD".to_string(), "INP_DIS".to_string()]);
        assert_eq!(LibExpr::parse("(OUT)").unwrap().verilog(), "OUT");
        assert_eq!(LibExpr::parse("1").unwrap(), LibExpr::Const(true));
        assert_eq!(LibExpr::parse(" 0 ").unwrap().verilog(), "1'b0");
        // a blank is AND; XOR binds tighter than AND, AND tighter than OR
        assert_eq!(LibExpr::parse("A B").unwrap().verilog(), "(A & B)");
        assert_eq!(LibExpr::parse("A+B*C").unwrap().verilog(), "(A | (B & C))");
        assert_eq!(LibExpr::parse("A&B^C").unwrap().verilog(), "(A & (B ^ C))");
        assert_eq!(LibExpr::parse("A'|!(B|C)").unwrap().verilog(), "(~A | ~(B | C))");
        assert_eq!(LibExpr::parse("DM[2] * !DM[0]").unwrap().pins(), vec!["DM[2]".to_string(), "DM[0]".to_string()]);
        for bad in ["", "A &", "(A", "A)", "A $ B", "DM[x]", "2", "!"] {
            assert!(LibExpr::parse(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn liberty_functions_evaluate_as_verilog_does() {
        let e = LibExpr::parse("(PAD&!INP_DIS)").unwrap();
        let at = |pad: Level, dis: Level| e.eval(&move |p: &str| if p == "PAD" { pad } else { dis });
        assert_eq!(at(Level::L1, Level::L0), Level::L1);
        assert_eq!(at(Level::L1, Level::L1), Level::L0);
        assert_eq!(at(Level::X, Level::L1), Level::L0);
        assert_eq!(at(Level::Z, Level::L1), Level::L0);
        assert_eq!(at(Level::Z, Level::L0), Level::X);
        // a bare pin passes z, as `assign Y = A;` does
        assert_eq!(LibExpr::parse("A").unwrap().eval(&|_| Level::Z), Level::Z);
    }

    #[test]
    fn verilog_condition_text() {
        let s = parse_sdf_cond("OE_N==1'b0 & DM[2]==1'b1").unwrap();
        assert_eq!(verilog_cond(&s), "(OE_N == 1'b0) && (DM[2] == 1'b1)");
        assert_eq!(ns6(1.2345678e-9), "1.234568");
        assert_eq!(ns6(1e-15), "0.000001");
    }
}
