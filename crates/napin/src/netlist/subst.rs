//! The declared device-substitution table (`config/substitutions.toml`).
//!
//! A row replaces the model of a kit device with a given W and L by another
//! model. Every use is returned as an [`AppliedSubstitution`] so that a run's
//! report prints it as a kit finding; nothing is substituted silently.
use crate::error::{read_to_string, Error, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

/// One row of the table.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Substitution {
    /// the kit's device name, e.g. `sky130_fd_pr__esd_nfet_g5v0d10v5`
    pub reference: String,
    /// W as the netlist writes it (microns under the models' `scale=1.0u`)
    pub w: f64,
    /// L as the netlist writes it (microns)
    pub l: f64,
    pub replacement: String,
    pub reason: String,
}

/// A substitution that a flattening applied to one device.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct AppliedSubstitution {
    /// hierarchical instance name of the device in the flat netlist
    pub instance_path: String,
    pub reference: String,
    pub replacement: String,
    pub w: f64,
    pub l: f64,
    pub reason: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Table {
    #[serde(default)]
    substitution: Vec<Substitution>,
}

/// Relative tolerance for matching W and L: `5.40` matches `5.4`.
const REL_TOL: f64 = 1e-9;

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= REL_TOL * a.abs().max(b.abs()).max(1.0)
}

impl Substitution {
    /// Whether a device `reference` with `w`, `l` (microns) matches this row.
    pub fn matches(&self, reference: &str, w: f64, l: f64) -> bool {
        self.reference.eq_ignore_ascii_case(reference) && same(self.w, w) && same(self.l, l)
    }
}

/// Load and check the table. An empty or garbled row, a non-positive size,
/// a replacement equal to the reference or a repeated row is an error.
pub fn load_substitutions(path: &Path) -> Result<Vec<Substitution>> {
    let text = read_to_string(path)?;
    let cfg = |msg: String| Error::Config { path: path.to_path_buf(), msg };
    let table: Table = toml::from_str(&text).map_err(|e| cfg(e.to_string().trim_end().to_string()))?;
    let rows = table.substitution;
    if rows.is_empty() {
        return Err(cfg("no [[substitution]] rows".into()));
    }
    for (i, r) in rows.iter().enumerate() {
        let row = i + 1;
        if r.reference.trim().is_empty() || r.replacement.trim().is_empty() {
            return Err(cfg(format!("row {row}: empty reference or replacement")));
        }
        if r.reason.trim().is_empty() {
            return Err(cfg(format!("row {row} ({}): empty reason", r.reference)));
        }
        if !(r.w.is_finite() && r.w > 0.0 && r.l.is_finite() && r.l > 0.0) {
            return Err(cfg(format!("row {row} ({}): w={} l={} must be positive", r.reference, r.w, r.l)));
        }
        if r.reference.eq_ignore_ascii_case(&r.replacement) {
            return Err(cfg(format!("row {row}: replacement equals reference {}", r.reference)));
        }
        for (j, o) in rows[..i].iter().enumerate() {
            if o.matches(&r.reference, r.w, r.l) {
                return Err(cfg(format!("row {row} repeats row {} ({} w={} l={})", j + 1, r.reference, r.w, r.l)));
            }
        }
    }
    Ok(rows)
}
