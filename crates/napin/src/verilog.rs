//! Verilog writers: the pad's behavioural model with a `specify` block, and
//! a small pad ring (`napin_ring`) for OpenSTA.
//!
//! Everything about the arc (pin, related pin, `when`, `sdf_cond`, tables)
//! is taken from the `CellModel` given. What the behavioural model itself
//! assumes about the pad (which pins enable the driver, which outputs follow
//! PAD) is named in the constants below; a cell that lacks one of those pins
//! is an error, never a silent default.
use crate::error::{Error, Result};
use crate::model::{CellModel, TimingArc};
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

/// The behavioural model's drive condition. This first version models one
/// mode only: the output enabled (OE_N low) in the push-pull strong drive
/// mode DM = 3'b110. Any other state of these pins releases PAD ('bz).
pub const DRIVE_ENABLE: &[(&str, bool)] = &[("OE_N", false), ("DM[2]", true), ("DM[1]", true), ("DM[0]", false)];

/// Outputs of the behavioural model that follow PAD with no delay.
pub const RECEIVER_OUTPUTS: &[&str] = &["IN", "IN_H"];

/// Outputs of the behavioural model held at a constant.
pub const TIE_OUTPUTS: &[(&str, bool)] = &[("TIE_HI_ESD", true), ("TIE_LO_ESD", false)];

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
/// `delays` names, under `timescale 1ns/1fs`.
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
    for (sig, val) in DRIVE_ENABLE {
        if ports.direction_of(sig) != Some("input") {
            return Err(bad(format!("the behavioural model needs input {sig} (drive enable); the cell has none")));
        }
        if !lits.iter().any(|l| l.signal == *sig && l.value == *val) {
            return Err(bad(format!(
                "arc condition \"{}\" does not hold {sig} at {} : it is not the push-pull mode this model drives",
                arc.when,
                *val as u8
            )));
        }
    }

    let mut v = String::new();
    let _ = writeln!(v, "// {} : behavioural model with specify path delays, written by napin.", cell.name);
    let _ = writeln!(v, "// Behaviour is simplified and is napin's, not the kit's model:");
    let _ = writeln!(
        v,
        "//   {} follows {} only while {} (first version: the output enabled in",
        arc.pin,
        arc.related_pin,
        DRIVE_ENABLE.iter().map(|(s, b)| format!("{s}={}", *b as u8)).collect::<Vec<_>>().join(", ")
    );
    let _ = writeln!(v, "//   the push-pull mode DM=3'b110 only); in every other state {} is released ('bz).", arc.pin);
    let _ = writeln!(v, "//   Receiver outputs follow {} with no delay; supply pins are ports with no behaviour.", arc.pin);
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
    let enable: Vec<Literal> = DRIVE_ENABLE.iter().map(|(s, b)| Literal { signal: s.to_string(), value: *b }).collect();
    let _ = writeln!(v);
    let _ = writeln!(v, "  wire napin_drive = {};", verilog_cond(&enable));
    let _ = writeln!(v, "  assign {} = napin_drive ? {} : 1'bz;", arc.pin, arc.related_pin);
    for r in RECEIVER_OUTPUTS {
        if ports.direction_of(r) == Some("output") {
            let _ = writeln!(v, "  assign {r} = {};", arc.pin);
        }
    }
    for (t, val) in TIE_OUTPUTS {
        if ports.direction_of(t) == Some("output") {
            let _ = writeln!(v, "  assign {t} = 1'b{};", *val as u8);
        }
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
    /// only part of a bus is an error.
    pub fn for_arc(cell: &CellModel, arc_index: usize, static_ties: &[Literal]) -> Result<RingPlan> {
        let bad = |msg: String| Error::Check { check: "ring".into(), msg: format!("cell {}: {msg}", cell.name) };
        let arc = cell.arcs.get(arc_index).ok_or_else(|| bad(format!("no arc #{arc_index}")))?;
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
    fn verilog_condition_text() {
        let s = parse_sdf_cond("OE_N==1'b0 & DM[2]==1'b1").unwrap();
        assert_eq!(verilog_cond(&s), "(OE_N == 1'b0) && (DM[2] == 1'b1)");
        assert_eq!(ns6(1.2345678e-9), "1.234568");
        assert_eq!(ns6(1e-15), "0.000001");
    }
}
