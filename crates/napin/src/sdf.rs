//! SDF 3.0 for the pad ring: one CELL for the pad instance with the arc's
//! conditional IOPATH, and a strict reader for the IOPATHs napin writes.
//!
//! The COND text is the arc's Liberty `sdf_cond`, verbatim: OpenSTA
//! annotates a conditional IOPATH only on the Liberty arc whose `sdf_cond`
//! is the same text (it compares them ignoring blanks).
use crate::error::{Error, Result};
use crate::model::CellModel;
use crate::verilog::{arc_literals, parse_sdf_cond, SpecifyDelays};
use std::fmt::Write as _;
use std::path::Path;

/// Decimals of the ns values written: 1 fs steps.
pub const SDF_DECIMALS: usize = 6;

fn sdf_err(msg: impl Into<String>) -> Error {
    Error::Check { check: "sdf".into(), msg: msg.into() }
}

/// SDF 3.0 (`TIMESCALE 1ns`) for `design`, holding one CELL for instance
/// `inst` of `cell`: `(COND <sdf_cond> (IOPATH <related_pin> <pin> (r:r:r)
/// (f:f:f)))` with the delays given.
pub fn write_ring_sdf(cell: &CellModel, inst: &str, delays: &SpecifyDelays, design: &str) -> Result<String> {
    let arc = delays.find_arc(cell)?;
    arc_literals(arc)?; // when and sdf_cond must agree and parse
    for (name, v) in [("rise_s", delays.rise_s), ("fall_s", delays.fall_s)] {
        if !v.is_finite() || v < 0.0 {
            return Err(sdf_err(format!("{} -> {}: {name} = {v:e} is not a finite non-negative delay", arc.related_pin, arc.pin)));
        }
    }
    for (what, s) in [("instance", inst), ("design", design)] {
        if s.is_empty() || !s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(sdf_err(format!("{what} name `{s}` is not a plain identifier")));
        }
    }
    let r = format!("{:.*}", SDF_DECIMALS, delays.rise_s * 1e9);
    let f = format!("{:.*}", SDF_DECIMALS, delays.fall_s * 1e9);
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
    let _ = writeln!(
        s,
        "        (COND {} (IOPATH {} {} ({r}:{r}:{r}) ({f}:{f}:{f})))",
        arc.sdf_cond.trim(),
        arc.related_pin,
        arc.pin
    );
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
    /// (min, typ, max) of the rising and falling output
    pub rise_s: [f64; 3],
    pub fall_s: [f64; 3],
    /// decimals printed in the values (all six values share them)
    pub decimals: usize,
}

/// Read back the IOPATH lines of an SDF that napin wrote (`path` names the
/// file in errors). The TIMESCALE must be 1ns; every IOPATH must be inside a
/// CELL with an INSTANCE and carry a COND; a line napin does not write
/// between the header and the IOPATHs is an error.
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
            let (rise, dr) = triple(rise_t).map_err(|m| perr(n, m))?;
            let (fall, df) = triple(fall_t).map_err(|m| perr(n, m))?;
            if dr != df {
                return Err(perr(n, "rise and fall printed with different decimals".into()));
            }
            out.push(IoPath { instance: inst, cond, from, to, rise_s: rise, fall_s: fall, decimals: dr });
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
    }
}
