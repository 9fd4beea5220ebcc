//! The committed list of expected kit misses: every entry whose kit
//! comparison (check e) is known to miss, by pad, corner, netlist class and
//! entry id. A run's kit verdicts must agree with the list exactly: a miss
//! not on the list, a listed miss that now passes, and a listed entry the
//! run did not judge each fail.
//!
//! ```toml
//! [[miss]]
//! pad = "sky130_fd_io__top_gpiov2"
//! corner = "tt_tt_025C_1v80_3v30"
//! class = "plain"          # netlist class: "plain" or "extracted"
//! entry = "PAD<-OUT:cell_rise"
//! ```
//!
//! An empty list is written `miss = []`; a file without `miss` is an error.
use crate::error::{Error, Result};
use crate::model::NetlistClass;
use crate::verify::gate::Verdict;
use serde::{Deserialize, Serialize};
use std::path::Path;

/// The check whose verdicts the list is about.
const KIT: &str = "kit";

/// One row of the list: an entry expected to miss the kit comparison.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MissKey {
    pub pad: String,
    pub corner: String,
    /// netlist class: a `NetlistClass` name, "plain" or "extracted"
    pub class: String,
    /// `PAD<-OUT:cell_rise`, `PAD:capacitance`, ...
    pub entry: String,
}

impl std::fmt::Display for MissKey {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{} (pad {}, corner {}, class {})", self.entry, self.pad, self.corner, self.class)
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct MissFile {
    miss: Vec<toml::Spanned<MissKey>>,
}

fn class_names() -> String {
    NetlistClass::ALL.iter().map(|c| c.name()).collect::<Vec<_>>().join(", ")
}

/// 1-based line of a byte offset.
fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].bytes().filter(|&b| b == b'\n').count() + 1
}

/// Read the list. Errors name the file, and the row (1-based) and line
/// where there is one: a file that cannot be read or is not TOML, a field
/// other than pad, corner, class and entry, a missing field, an empty
/// field or one with blanks at either end, a class that is not a
/// `NetlistClass` name, a row given twice.
pub fn load(path: &Path) -> Result<Vec<MissKey>> {
    let text = crate::error::read_to_string(path)?;
    let file: MissFile = toml::from_str(&text).map_err(|e| match e.span() {
        Some(s) => {
            let line = line_of(&text, s.start);
            // the row is the count of `[[miss]]` headers up to that line
            let rows = text.lines().take(line).filter(|l| l.trim_start().starts_with("[[miss]]")).count();
            let row = if rows > 0 { format!(", row {rows}") } else { String::new() };
            Error::parse(path, line, format!("expected kit misses{row}: {}", e.message()))
        }
        None => Error::Config { path: path.into(), msg: format!("expected kit misses: {}", e.message()) },
    })?;
    let mut rows: Vec<MissKey> = Vec::with_capacity(file.miss.len());
    for (i, s) in file.miss.iter().enumerate() {
        let line = line_of(&text, s.span().start);
        let row = s.get_ref();
        let err = |msg: String| Error::parse(path, line, format!("expected kit misses, row {}: {msg}", i + 1));
        for (name, v) in [("pad", &row.pad), ("corner", &row.corner), ("class", &row.class), ("entry", &row.entry)] {
            if v.trim().is_empty() {
                return Err(err(format!("`{name}` is empty")));
            }
            if v.trim() != v {
                return Err(err(format!("`{name}` = \"{v}\" has blanks at an end")));
            }
        }
        if NetlistClass::parse(&row.class).is_none() {
            return Err(err(format!("class `{}` is not one of {}", row.class, class_names())));
        }
        if let Some(j) = rows.iter().position(|r| r == row) {
            return Err(err(format!("repeats row {}: {row}", j + 1)));
        }
        rows.push(row.clone());
    }
    Ok(rows)
}

/// How one run's kit verdicts stand against the list.
#[derive(Debug, Clone, PartialEq)]
pub struct MissComparison {
    /// kit verdicts that fail and are not listed, with the verdict's figure
    pub new_misses: Vec<(MissKey, String)>,
    /// listed entries whose kit verdict passes
    pub now_passing: Vec<MissKey>,
    /// listed entries with no kit verdict in the run
    pub not_judged: Vec<MissKey>,
    /// listed entries whose kit verdict fails, as expected
    pub matched: Vec<MissKey>,
}

/// Compare the kit verdicts of one run of (pad, corner, class) with the
/// list. Only rows of that triple, and only verdicts of the kit check, are
/// compared. A listed entry is `matched` when one of its kit verdicts
/// fails and `now_passing` when it has kit verdicts and all pass.
///
/// Panics if `class` is not a `NetlistClass` name (a caller mistake).
pub fn compare(expected: &[MissKey], pad: &str, corner: &str, class: &str, verdicts: &[Verdict]) -> MissComparison {
    assert!(NetlistClass::parse(class).is_some(), "netlist class `{class}` is not one of {}", class_names());
    let key = |entry: &str| MissKey { pad: pad.into(), corner: corner.into(), class: class.into(), entry: entry.into() };
    let listed: Vec<&MissKey> = expected.iter().filter(|m| m.pad == pad && m.corner == corner && m.class == class).collect();
    let kit: Vec<&Verdict> = verdicts.iter().filter(|v| v.check == KIT).collect();
    let mut c = MissComparison {
        new_misses: Vec::new(),
        now_passing: Vec::new(),
        not_judged: Vec::new(),
        matched: Vec::new(),
    };
    for v in kit.iter().filter(|v| !v.pass) {
        if !listed.iter().any(|m| m.entry == v.entry) {
            c.new_misses.push((key(&v.entry), format!("{:.4} against {} ({})", v.value, v.limit, v.detail)));
        }
    }
    for m in listed {
        let vs: Vec<&&Verdict> = kit.iter().filter(|v| v.entry == m.entry).collect();
        if vs.is_empty() {
            c.not_judged.push(m.clone());
        } else if vs.iter().any(|v| !v.pass) {
            c.matched.push(m.clone());
        } else {
            c.now_passing.push(m.clone());
        }
    }
    c
}

impl MissComparison {
    /// `Ok` only when the run has no new miss, no listed miss that now
    /// passes and no listed entry without a kit verdict; otherwise an
    /// `Error::Check` naming the list and every such entry.
    pub fn require(&self, list_path: &Path) -> Result<()> {
        let mut bad = Vec::new();
        for (k, figure) in &self.new_misses {
            bad.push(format!("new kit miss, not on the list: {k}: {figure}"));
        }
        for k in &self.now_passing {
            bad.push(format!("listed miss now passes the kit check (shorten the list): {k}"));
        }
        for k in &self.not_judged {
            bad.push(format!("listed miss has no kit verdict in this run: {k}"));
        }
        if bad.is_empty() {
            return Ok(());
        }
        Err(Error::Check {
            check: "expected kit misses".into(),
            msg: format!("{}:\n  {}", list_path.display(), bad.join("\n  ")),
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lines_of_offsets() {
        let t = "a\nbb\nc";
        assert_eq!(line_of(t, 0), 1);
        assert_eq!(line_of(t, 2), 2);
        assert_eq!(line_of(t, 5), 3);
        assert_eq!(line_of(t, 99), 3);
    }
}
