//! Conditions of timing arcs: a Liberty `when` of `&`-joined pin literals
//! and the matching SDF / Verilog `sdf_cond`, parsed into literals. Used by
//! the configuration (the mode pins a deck sets), the Verilog and SDF
//! writers, and their checks.
use crate::error::{Error, Result};
use std::collections::BTreeMap;

/// One pin held at a constant: `signal` is a scalar pin (`SLOW`) or a bus
/// bit (`DM[2]`).
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Literal {
    pub signal: String,
    pub value: bool,
}

fn cond_err(what: &str, text: &str, msg: impl std::fmt::Display) -> Error {
    Error::Check { check: "condition".into(), msg: format!("{what} \"{text}\": {msg}") }
}

/// A pin name or bus bit: `NAME` or `NAME[digits]`.
pub(crate) fn is_signal(s: &str) -> bool {
    let (base, bit) = match s.find('[') {
        Some(i) => (&s[..i], Some(&s[i..])),
        None => (s, None),
    };
    let base_ok = base.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && base.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    let bit_ok = match bit {
        None => true,
        Some(b) => {
            b.len() > 2 && b.ends_with(']') && b[1..b.len() - 1].chars().all(|c| c.is_ascii_digit())
        }
    };
    base_ok && bit_ok
}

fn strip_outer_parens(t: &str) -> &str {
    let t = t.trim();
    if t.starts_with('(') && t.ends_with(')') {
        // only when the two parentheses enclose the whole expression
        let inner = &t[1..t.len() - 1];
        if !inner.contains('(') && !inner.contains(')') {
            return inner.trim();
        }
    }
    t
}

fn insert_literal(out: &mut Vec<Literal>, what: &str, text: &str, signal: &str, value: bool) -> Result<()> {
    if !is_signal(signal) {
        return Err(cond_err(what, text, format!("`{signal}` is not a pin or bus bit")));
    }
    if out.iter().any(|l| l.signal == signal) {
        return Err(cond_err(what, text, format!("`{signal}` appears twice")));
    }
    out.push(Literal { signal: signal.to_string(), value });
    Ok(())
}

/// Parse an SDF / Verilog condition made only of `&`-joined comparisons
/// `SIG==1'b0` / `SIG==1'b1` (bare `SIG`, `!SIG` and `~SIG` are accepted
/// too). Anything else is an error: napin writes no other form.
pub fn parse_sdf_cond(text: &str) -> Result<Vec<Literal>> {
    let what = "sdf_cond";
    let inner = strip_outer_parens(text);
    if inner.is_empty() {
        return Err(cond_err(what, text, "empty"));
    }
    let mut out = Vec::new();
    for term in inner.split("&&").flat_map(|t| t.split('&')) {
        let t = strip_outer_parens(term);
        if t.is_empty() {
            return Err(cond_err(what, text, "empty term"));
        }
        if let Some((lhs, rhs)) = t.split_once("==") {
            let value = match rhs.trim() {
                "1'b1" | "1'B1" => true,
                "1'b0" | "1'B0" => false,
                other => return Err(cond_err(what, text, format!("`{other}` is not 1'b0 or 1'b1"))),
            };
            insert_literal(&mut out, what, text, lhs.trim(), value)?;
        } else if let Some(s) = t.strip_prefix('!').or_else(|| t.strip_prefix('~')) {
            insert_literal(&mut out, what, text, s.trim(), false)?;
        } else {
            insert_literal(&mut out, what, text, t, true)?;
        }
    }
    Ok(out)
}

/// Parse a Liberty `when` made only of `&`- (or `*`-) joined pin literals
/// `SIG` / `!SIG`.
pub fn parse_when(text: &str) -> Result<Vec<Literal>> {
    let what = "when";
    let inner = strip_outer_parens(text);
    if inner.is_empty() {
        return Err(cond_err(what, text, "empty"));
    }
    let mut out = Vec::new();
    for term in inner.split(['&', '*']) {
        let t = strip_outer_parens(term);
        if t.is_empty() {
            return Err(cond_err(what, text, "empty term"));
        }
        match t.strip_prefix('!') {
            Some(s) => insert_literal(&mut out, what, text, s.trim(), false)?,
            None => insert_literal(&mut out, what, text, t, true)?,
        }
    }
    Ok(out)
}

/// The `sdf_cond` stating the same pin values as a `when`, in its order:
/// `OE_N==1'b0 & DM[2]==1'b1 & ...`.
pub fn sdf_cond_of_when(when: &str) -> Result<String> {
    Ok(parse_when(when)?
        .iter()
        .map(|l| format!("{}==1'b{}", l.signal, if l.value { 1 } else { 0 }))
        .collect::<Vec<_>>()
        .join(" & "))
}

/// The pin levels a `when` sets: pin -> 0 or 1.
pub fn levels_of_when(when: &str) -> Result<BTreeMap<String, u8>> {
    Ok(parse_when(when)?.into_iter().map(|l| (l.signal, l.value as u8)).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn when_of_the_kit_arc() {
        let m = levels_of_when("(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )").unwrap();
        assert_eq!(m["OE_N"], 0);
        assert_eq!(m["DM[2]"], 1);
        assert_eq!(m["DM[1]"], 1);
        assert_eq!(m["DM[0]"], 0);
        assert_eq!(m["SLOW"], 0);
        assert_eq!(m.len(), 5);
    }
    #[test]
    fn garbled_when_fails() {
        assert!(levels_of_when("(!OE_N | DM[2])").is_err());
        assert!(levels_of_when("(OE_N & OE_N)").is_err());
        assert!(levels_of_when("()").is_err());
    }
    #[test]
    fn sdf_cond_follows_when() {
        assert_eq!(
            sdf_cond_of_when("(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )").unwrap(),
            "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0"
        );
    }
}
