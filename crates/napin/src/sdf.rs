//! SDF 3.0 for the pad ring: one CELL for the pad instance with the arc's
//! conditional IOPATH, and a strict reader for the IOPATHs napin writes.
//!
//! The COND text is the arc's Liberty `sdf_cond`, verbatim: OpenSTA
//! annotates a conditional IOPATH only on the Liberty arc whose `sdf_cond`
//! is the same text (it compares them ignoring blanks).
//!
//! An arc that holds one output edge only (its other delay table left out
//! with its transition table) is written with the SDF's empty value `()`
//! for the other edge: no delay is given for it. OpenSTA 3.1 reads `()`
//! without a message and annotates only the edge given (`tools_sta`'s
//! one-edge tests read its report back).
use crate::error::{Error, Result};
use crate::model::{CellModel, Edge, TimingArc};
use crate::verilog::{arc_edges, arc_literals, edge_name, parse_sdf_cond, SpecifyDelays};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// Decimals of the ns values written: 1 fs steps.
pub const SDF_DECIMALS: usize = 6;

fn sdf_err(msg: impl Into<String>) -> Error {
    Error::Check { check: "sdf".into(), msg: msg.into() }
}

/// One edge's delay for the ring's SDF, with the point of the arc's delay
/// table it was read at. Seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeDelay {
    pub delay_s: f64,
    /// input transition on the arc's related pin
    pub input_transition_s: f64,
    /// total output net capacitance on the arc's pin for this edge
    pub total_cap_f: f64,
}

/// The delays written into the ring's SDF for one arc: one per output edge
/// the arc holds ([`arc_edges`]); an edge the arc lacks has none.
#[derive(Debug, Clone, PartialEq)]
pub struct RingDelays {
    /// the arc: `pin`, `related_pin` and `when` as in `TimingArc`
    pub pin: String,
    pub related_pin: String,
    pub when: String,
    /// by the edge at the arc's pin (Liberty `cell_rise` for `Rise`)
    pub edges: BTreeMap<Edge, EdgeDelay>,
}

impl RingDelays {
    /// Read arc `arc_index` of `cell` at `points` (edge -> (input
    /// transition, total output capacitance)): `cell_rise` for `Rise`,
    /// `cell_fall` for `Fall`. The edges given must be the arc's
    /// ([`arc_edges`]); a point outside a table is an error.
    pub fn from_tables(cell: &CellModel, arc_index: usize, points: &BTreeMap<Edge, (f64, f64)>) -> Result<RingDelays> {
        let arc = cell.arcs.get(arc_index).ok_or_else(|| sdf_err(format!("cell {} has no arc #{arc_index}", cell.name)))?;
        let held = arc_edges(cell, arc)?;
        let given: Vec<Edge> = points.keys().copied().collect();
        if given != held {
            return Err(sdf_err(format!(
                "cell {} arc {} -> {}: delays asked for the {} edge(s), the arc holds the {} edge(s)",
                cell.name,
                arc.related_pin,
                arc.pin,
                names(&given),
                names(&held)
            )));
        }
        let mut edges = BTreeMap::new();
        for (&e, &(tr, cap)) in points {
            let t = match e {
                Edge::Rise => arc.cell_rise.as_ref(),
                Edge::Fall => arc.cell_fall.as_ref(),
            }
            .expect("arc_edges holds the table");
            edges.insert(e, EdgeDelay { delay_s: t.interp(tr, cap)?, input_transition_s: tr, total_cap_f: cap });
        }
        Ok(RingDelays { pin: arc.pin.clone(), related_pin: arc.related_pin.clone(), when: arc.when.clone(), edges })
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
            n => Err(sdf_err(format!(
                "cell {}: {n} arcs {} -> {} when \"{}\" (exactly one needed)",
                cell.name, self.related_pin, self.pin, self.when
            ))),
        }
    }

    /// The delay of `edge`, when the arc holds it.
    pub fn delay_s(&self, edge: Edge) -> Option<f64> {
        self.edges.get(&edge).map(|d| d.delay_s)
    }

    /// The same delays as [`SpecifyDelays`] (the Verilog model's), which
    /// needs both edges: an error when one is missing.
    pub fn both(&self) -> Result<SpecifyDelays> {
        let (Some(r), Some(f)) = (self.edges.get(&Edge::Rise), self.edges.get(&Edge::Fall)) else {
            return Err(sdf_err(format!(
                "{} -> {}: delays of the {} edge only; the Verilog model needs both",
                self.related_pin,
                self.pin,
                names(&self.edges.keys().copied().collect::<Vec<_>>())
            )));
        };
        Ok(SpecifyDelays {
            pin: self.pin.clone(),
            related_pin: self.related_pin.clone(),
            when: self.when.clone(),
            rise_s: r.delay_s,
            fall_s: f.delay_s,
            input_transition_rise_s: r.input_transition_s,
            input_transition_fall_s: f.input_transition_s,
            total_cap_f: r.total_cap_f,
            total_cap_fall_f: f.total_cap_f,
        })
    }
}

impl From<&SpecifyDelays> for RingDelays {
    fn from(d: &SpecifyDelays) -> RingDelays {
        let mut edges = BTreeMap::new();
        edges.insert(Edge::Rise, EdgeDelay { delay_s: d.rise_s, input_transition_s: d.input_transition_rise_s, total_cap_f: d.total_cap_f });
        edges.insert(Edge::Fall, EdgeDelay { delay_s: d.fall_s, input_transition_s: d.input_transition_fall_s, total_cap_f: d.total_cap_fall_f });
        RingDelays { pin: d.pin.clone(), related_pin: d.related_pin.clone(), when: d.when.clone(), edges }
    }
}

/// Edges as text: `rise`, `rise and fall`.
pub fn names(edges: &[Edge]) -> String {
    let v: Vec<&str> = edges.iter().map(|e| edge_name(*e)).collect();
    if v.is_empty() {
        "no".into()
    } else {
        v.join(" and ")
    }
}

/// SDF 3.0 (`TIMESCALE 1ns`) for `design`, holding one CELL for instance
/// `inst` of `cell`: `(COND <sdf_cond> (IOPATH <related_pin> <pin> (r:r:r)
/// (f:f:f)))` with the delays given, `()` for the edge the arc lacks. The
/// delays must hold exactly the edges the arc holds ([`arc_edges`]): an
/// edge written for a table the arc lacks would be dropped by OpenSTA, and
/// one left out for a table it holds would leave OpenSTA's own value there.
pub fn write_ring_sdf(cell: &CellModel, inst: &str, delays: &RingDelays, design: &str) -> Result<String> {
    let arc = delays.find_arc(cell)?;
    arc_literals(arc)?; // when and sdf_cond must agree and parse
    let held = arc_edges(cell, arc)?;
    let given: Vec<Edge> = delays.edges.keys().copied().collect();
    if given != held {
        return Err(sdf_err(format!(
            "{} -> {}: delays for the {} edge(s), the arc holds the {} edge(s)",
            arc.related_pin,
            arc.pin,
            names(&given),
            names(&held)
        )));
    }
    for (e, d) in &delays.edges {
        if !d.delay_s.is_finite() || d.delay_s < 0.0 {
            return Err(sdf_err(format!("{} -> {}: {} delay = {:e} s is not a finite non-negative delay", arc.related_pin, arc.pin, edge_name(*e), d.delay_s)));
        }
    }
    for (what, s) in [("instance", inst), ("design", design)] {
        if s.is_empty() || !s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(sdf_err(format!("{what} name `{s}` is not a plain identifier")));
        }
    }
    let value = |e: Edge| match delays.delay_s(e) {
        Some(v) => {
            let t = format!("{:.*}", SDF_DECIMALS, v * 1e9);
            format!("({t}:{t}:{t})")
        }
        None => "()".to_string(),
    };
    let (r, f) = (value(Edge::Rise), value(Edge::Fall));
    let mut s = String::new();
    let _ = writeln!(s, "(DELAYFILE");
    let _ = writeln!(s, "  (SDFVERSION \"3.0\")");
    let _ = writeln!(s, "  (DESIGN \"{design}\")");
    let _ = writeln!(s, "  (VENDOR \"napin\")");
    let _ = writeln!(s, "  (PROGRAM \"napin\")");
    let _ = writeln!(s, "  (VERSION \"{}\")", env!("CARGO_PKG_VERSION"));
    let _ = writeln!(s, "  (DIVIDER /)");
    let _ = writeln!(s, "  (TIMESCALE 1ns)");
    let _ = writeln!(s, "  (CELL");
    let _ = writeln!(s, "    (CELLTYPE \"{}\")", cell.name);
    let _ = writeln!(s, "    (INSTANCE {inst})");
    let _ = writeln!(s, "    (DELAY");
    let _ = writeln!(s, "      (ABSOLUTE");
    let _ = writeln!(s, "        (COND {} (IOPATH {} {} {r} {f}))", arc.sdf_cond.trim(), arc.related_pin, arc.pin);
    let _ = writeln!(s, "      )");
    let _ = writeln!(s, "    )");
    let _ = writeln!(s, "  )");
    let _ = writeln!(s, ")");
    Ok(s)
}

/// One conditional IOPATH as napin writes it, values in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct IoPath {
    pub instance: String,
    pub cond: String,
    pub from: String,
    pub to: String,
    /// (min, typ, max) of the rising and falling output; `None` for the
    /// empty value `()` (no delay given for that edge)
    pub rise_s: Option<[f64; 3]>,
    pub fall_s: Option<[f64; 3]>,
    /// decimals printed in the values (all values share them)
    pub decimals: usize,
}

/// Read back the IOPATH lines of an SDF that napin wrote (`path` names the
/// file in errors). The TIMESCALE must be 1ns; every IOPATH must be inside a
/// CELL with an INSTANCE and carry a COND and two values, at most one of
/// them empty (`()`); a line napin does not write between the header and
/// the IOPATHs is an error.
pub fn read_iopaths(path: &Path, text: &str) -> Result<Vec<IoPath>> {
    let perr = |line: usize, msg: String| Error::parse(path, line, msg);
    let mut timescale = false;
    let mut instance: Option<String> = None;
    let mut out = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        let n = i + 1;
        let t = raw.trim();
        if t.is_empty() || t == ")" || t == "(DELAYFILE" || t == "(CELL" || t == "(DELAY" || t == "(ABSOLUTE" {
            continue;
        }
        if let Some(rest) = t.strip_prefix("(TIMESCALE ") {
            if rest != "1ns)" {
                return Err(perr(n, format!("TIMESCALE `{rest}`: napin writes 1ns")));
            }
            timescale = true;
        } else if let Some(rest) = t.strip_prefix("(INSTANCE ") {
            let name = rest.strip_suffix(')').ok_or_else(|| perr(n, "unclosed INSTANCE".into()))?;
            instance = Some(name.trim().to_string());
        } else if let Some(rest) = t.strip_prefix("(COND ") {
            let inst = instance.clone().ok_or_else(|| perr(n, "IOPATH outside a CELL with an INSTANCE".into()))?;
            if !timescale {
                return Err(perr(n, "IOPATH before TIMESCALE".into()));
            }
            let k = rest.find("(IOPATH ").ok_or_else(|| perr(n, "COND without IOPATH".into()))?;
            let cond = rest[..k].trim().to_string();
            parse_sdf_cond(&cond).map_err(|e| perr(n, e.to_string()))?;
            let body = rest[k + "(IOPATH ".len()..]
                .strip_suffix("))")
                .ok_or_else(|| perr(n, "IOPATH line does not end in `)))`".into()))?;
            let mut parts = body.split_whitespace();
            let from = parts.next().ok_or_else(|| perr(n, "IOPATH without ports".into()))?.to_string();
            let to = parts.next().ok_or_else(|| perr(n, "IOPATH without its output port".into()))?.to_string();
            let rise_t = parts.next().ok_or_else(|| perr(n, "IOPATH without a rise triple".into()))?;
            let fall_t = parts.next().ok_or_else(|| perr(n, "IOPATH without a fall triple".into()))?;
            if parts.next().is_some() {
                return Err(perr(n, "IOPATH with more than two triples".into()));
            }
            let rise = value(rise_t).map_err(|m| perr(n, m))?;
            let fall = value(fall_t).map_err(|m| perr(n, m))?;
            let decimals = match (rise, fall) {
                (None, None) => return Err(perr(n, "IOPATH with two empty values `()`".into())),
                (Some((_, dr)), Some((_, df))) if dr != df => return Err(perr(n, "rise and fall printed with different decimals".into())),
                (Some((_, d)), _) | (None, Some((_, d))) => d,
            };
            out.push(IoPath { instance: inst, cond, from, to, rise_s: rise.map(|v| v.0), fall_s: fall.map(|v| v.0), decimals });
        } else if t.starts_with("(SDFVERSION ")
            || t.starts_with("(DESIGN ")
            || t.starts_with("(VENDOR ")
            || t.starts_with("(PROGRAM ")
            || t.starts_with("(VERSION ")
            || t.starts_with("(DIVIDER ")
            || t.starts_with("(CELLTYPE ")
        {
            continue;
        } else {
            return Err(perr(n, format!("unexpected line `{t}`")));
        }
    }
    if out.is_empty() {
        return Err(Error::parse(path, 0, "no IOPATH"));
    }
    Ok(out)
}

/// `()` (no value) -> `None`; otherwise a [`triple`].
fn value(t: &str) -> std::result::Result<Option<([f64; 3], usize)>, String> {
    if t == "()" {
        Ok(None)
    } else {
        triple(t).map(Some)
    }
}

/// `(a:b:c)` in ns -> seconds, with the decimals printed.
fn triple(t: &str) -> std::result::Result<([f64; 3], usize), String> {
    let inner = t
        .strip_prefix('(')
        .and_then(|s| s.strip_suffix(')'))
        .ok_or_else(|| format!("triple `{t}` is not `(min:typ:max)`"))?;
    let vals: Vec<&str> = inner.split(':').collect();
    if vals.len() != 3 {
        return Err(format!("triple `{t}` does not hold three values"));
    }
    let mut out = [0.0; 3];
    let mut decimals = None;
    for (k, v) in vals.iter().enumerate() {
        let x: f64 = v.parse().map_err(|_| format!("`{v}` in `{t}` is not a number"))?;
        if !x.is_finite() {
            return Err(format!("`{v}` in `{t}` is not finite"));
        }
        let d = v.split_once('.').map_or(0, |(_, f)| f.len());
        if decimals.is_some_and(|p| p != d) {
            return Err(format!("`{t}` mixes decimals"));
        }
        decimals = Some(d);
        out[k] = x * 1e-9;
    }
    Ok((out, decimals.unwrap_or(0)))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn triples_parse_strictly() {
        let (v, d) = triple("(1.500000:1.500000:1.500000)").unwrap();
        assert_eq!(d, 6);
        assert!((v[1] - 1.5e-9).abs() < 1e-21);
        assert!(triple("(1.5:1.5)").is_err());
        assert!(triple("(1.5:x:1.5)").is_err());
        assert!(triple("(1.50:1.5:1.5)").is_err());
        assert!(triple("1.5:1.5:1.5").is_err());
        assert!(triple("()").is_err());
        assert_eq!(value("()").unwrap(), None);
        assert!(value("( )").is_err());
        assert!(value("(1.5:1.5:1.5)").unwrap().is_some());
    }
}
