//! Per-pad configuration (`config/pads/<pad>.toml`): which kit files, which
//! arc, the static pins with a reason each, the grid and the checked points.
use crate::error::{Error, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PadConfig {
    pub pad: String,
    pub kit_liberty: String,
    pub model_section: String,
    pub arc: ArcConfig,
    #[serde(rename = "static")]
    pub static_pins: BTreeMap<String, StaticPin>,
    #[serde(default)]
    pub termination: BTreeMap<String, Termination>,
    pub capacitance: CapConfig,
    pub grid: GridConfig,
    pub independent: IndependentConfig,
    pub extracted: ExtractedConfig,
    #[serde(skip)]
    pub path: PathBuf,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArcConfig {
    pub pin: String,
    pub related_pin: String,
    pub when: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StaticPin {
    pub value: u8,
    pub reason: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Termination {
    pub resistor_to_ground_ohm: f64,
    pub reason: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapConfig {
    pub ramp_s: f64,
    /// PAD's capacitance is also measured at these ramps, for the report
    pub ramp_sweep_s: Vec<f64>,
    #[serde(default)]
    pub pad_overrides: BTreeMap<String, u8>,
    pub out_pad_load_f: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridConfig {
    pub input_transition_s: Vec<f64>,
    pub load_f: Vec<f64>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct IndependentConfig {
    /// points seen when the load grid was chosen: run and judged, and
    /// marked as used in every report
    pub used_for_grid: Vec<[f64; 2]>,
    /// unseen points, fixed by a written rule before any result at them
    pub points: Vec<[f64; 2]>,
}

impl IndependentConfig {
    /// Every point the independent check runs, with whether it was used
    /// to choose the grid: the unseen points first.
    pub fn all_points(&self) -> Vec<([f64; 2], bool)> {
        self.points.iter().map(|p| (*p, false)).chain(self.used_for_grid.iter().map(|p| (*p, true))).collect()
    }
}

/// Settings of the netlist class `extracted`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ExtractedConfig {
    /// Magic extraction style; empty keeps the kit magicrc's default
    pub style: String,
    /// lines for the run folder's `.spiceinit` of every extracted deck
    pub spiceinit: String,
}

impl ExtractedConfig {
    pub fn style(&self) -> Option<String> {
        let s = self.style.trim();
        if s.is_empty() {
            None
        } else {
            Some(s.to_string())
        }
    }
}

/// `$PDK_ROOT` (default /opt/pdk) joined with the kit name sky130A.
pub fn kit_root() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let pdk = std::env::var("NAPIN_PDK").unwrap_or_else(|_| "sky130A".into());
    PathBuf::from(root).join(pdk)
}

/// The workspace root (holds config/, templates/, tcl/).
pub fn repo_root() -> PathBuf {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    std::fs::canonicalize(&p).unwrap_or(p)
}

impl PadConfig {
    pub fn load(path: &Path) -> Result<PadConfig> {
        let text = crate::error::read_to_string(path)?;
        let mut c: PadConfig = toml::from_str(&text).map_err(|e| Error::Config { path: path.into(), msg: e.to_string() })?;
        c.path = path.to_path_buf();
        c.validate()?;
        Ok(c)
    }

    pub fn for_pad(pad: &str) -> Result<PadConfig> {
        Self::load(&repo_root().join("config/pads").join(format!("{pad}.toml")))
    }

    fn err(&self, msg: impl Into<String>) -> Error {
        Error::Config { path: self.path.clone(), msg: msg.into() }
    }

    fn validate(&self) -> Result<()> {
        for (p, s) in &self.static_pins {
            if s.value > 1 {
                return Err(self.err(format!("static.{p}.value must be 0 or 1")));
            }
            if s.reason.trim().is_empty() {
                return Err(self.err(format!("static.{p} has no reason")));
            }
        }
        for (p, t) in &self.termination {
            if !(t.resistor_to_ground_ohm > 0.0) || t.reason.trim().is_empty() {
                return Err(self.err(format!("termination.{p} needs a positive resistor and a reason")));
            }
        }
        for (name, v) in [("grid.input_transition_s", &self.grid.input_transition_s), ("grid.load_f", &self.grid.load_f)] {
            if v.len() < 3 {
                return Err(self.err(format!("{name} needs at least 3 points")));
            }
            if v.windows(2).any(|w| w[1] <= w[0]) || v.iter().any(|x| !(*x > 0.0)) {
                return Err(self.err(format!("{name} must be positive and strictly increasing")));
            }
        }
        if !(self.capacitance.ramp_s > 0.0) {
            return Err(self.err("capacitance.ramp_s must be positive"));
        }
        let (s, l) = (&self.grid.input_transition_s, &self.grid.load_f);
        if self.independent.points.len() < 6 {
            return Err(self.err("independent.points needs at least six unseen points"));
        }
        for (p, _) in self.independent.all_points() {
            let inside = p[0] > s[0] && p[0] < s[s.len() - 1] && p[1] > l[0] && p[1] < l[l.len() - 1];
            let off = !s.iter().any(|x| (x - p[0]).abs() <= 1e-6 * x) && !l.iter().any(|x| (x - p[1]).abs() <= 1e-6 * x);
            if !inside || !off {
                return Err(self.err(format!("independent point {p:?} must lie inside the grid and off it in both axes")));
            }
        }
        // the unseen points must reach the first and the last interval of each axis
        let u = &self.independent.points;
        for (axis, grid, k) in [("input transition", s, 0usize), ("load", l, 1usize)] {
            let n = grid.len();
            if !u.iter().any(|p| p[k] < grid[1]) || !u.iter().any(|p| p[k] > grid[n - 2]) {
                return Err(self.err(format!("independent.points: none in the first or none in the last {axis} interval of the grid")));
            }
        }
        Ok(())
    }

    /// The kit Liberty of this pad and corner.
    pub fn kit_liberty_path(&self) -> PathBuf {
        kit_root().join("libs.ref/sky130_fd_io/lib").join(&self.kit_liberty)
    }

    /// The corner name, read off the kit Liberty's file name
    /// (`<pad>_<corner>.lib`).
    pub fn corner_name(&self) -> Result<String> {
        let stem = self.kit_liberty.strip_suffix(".lib").ok_or_else(|| self.err("kit_liberty must end in .lib"))?;
        let rest = stem
            .strip_prefix(&self.pad)
            .and_then(|r| r.strip_prefix('_'))
            .ok_or_else(|| self.err(format!("kit_liberty `{}` is not named after pad `{}`", self.kit_liberty, self.pad)))?;
        Ok(rest.to_string())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn shipped_config_loads_and_names_its_corner() {
        let c = PadConfig::for_pad("sky130_fd_io__top_gpiov2").unwrap();
        assert_eq!(c.corner_name().unwrap(), "tt_tt_025C_1v80_3v30");
        assert_eq!(c.model_section, "tt");
    }
    #[test]
    fn unknown_pad_fails() {
        assert!(PadConfig::for_pad("nokit_pad").is_err());
    }
}
