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
    pub arc: ArcConfig,
    #[serde(rename = "static")]
    pub static_pins: BTreeMap<String, StaticPin>,
    #[serde(default)]
    pub termination: BTreeMap<String, Termination>,
    pub capacitance: CapConfig,
    pub output_voltage: OutputVoltageConfig,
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
    /// 0-100 % ramps at which every pin is also measured, switching and
    /// held, for the datasheet only (never written to Liberty); the
    /// Liberty values are measured at [`PadConfig::liberty_cap_transition_s`]
    pub datasheet_ramps_s: Vec<f64>,
    /// PAD's capacitance is also measured at these ramps, for the report
    pub ramp_sweep_s: Vec<f64>,
    /// how many pins one deck measures, one after another
    pub pins_per_deck: usize,
    /// named bias states: the other pins' levels and the loads
    pub states: BTreeMap<String, CapState>,
    /// every pin whose capacitance is measured, with its bias state
    pub pins: BTreeMap<String, CapPin>,
}

/// A bias state of the pad while a pin's capacitance is measured: levels
/// that override the arc's `when` and the static pins, and capacitors on
/// other pins.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapState {
    #[serde(default)]
    pub levels: BTreeMap<String, u8>,
    #[serde(default)]
    pub loads_f: BTreeMap<String, f64>,
    pub reason: String,
}

/// A measured pin: the bias state it is measured in, and why that one.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CapPin {
    pub state: String,
    pub reason: String,
    /// measured in a deck of its own, not after or before other pins
    #[serde(default)]
    pub alone: bool,
}

/// The DC output levels of the pad's driver (Liberty `output_voltage`):
/// PAD's voltage with the driver on in the arc's mode, OUT low and high,
/// with no load current (vomin, vomax) and with `load_current_a` flowing
/// into PAD while it drives low (vol) and out of it while it drives high
/// (voh).
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OutputVoltageConfig {
    pub load_current_a: f64,
    pub reason: String,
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


/// The pads with a configuration in `dir` (file stems, sorted).
pub fn known_pads(dir: &Path) -> Result<Vec<String>> {
    let mut v: Vec<String> = std::fs::read_dir(dir)
        .map_err(|e| Error::io(dir, e))?
        .filter_map(|e| e.ok())
        .filter_map(|e| e.file_name().to_str().and_then(|n| n.strip_suffix(".toml")).map(String::from))
        .collect();
    v.sort();
    Ok(v)
}

impl PadConfig {
    /// The Liberty transition of the ramp at which the pin capacitances
    /// written to Liberty are measured: the smallest input transition of
    /// the slew index (`grid.input_transition_s`), the field's convention
    /// (a linear edge; the ramp's 0-100 % time follows from the kit
    /// header's slew thresholds and derate).
    pub fn liberty_cap_transition_s(&self) -> f64 {
        self.grid.input_transition_s.iter().copied().fold(f64::INFINITY, f64::min)
    }

    pub fn load(path: &Path) -> Result<PadConfig> {
        let text = crate::error::read_to_string(path)?;
        let mut c: PadConfig = toml::from_str(&text).map_err(|e| Error::Config { path: path.into(), msg: e.to_string() })?;
        c.path = path.to_path_buf();
        c.validate()?;
        Ok(c)
    }

    /// `<project>/config/pads/<pad>.toml`; an unknown pad is an error
    /// listing the known ones.
    pub fn for_pad(pad: &str) -> Result<PadConfig> {
        let dir = crate::env::project()?.join("config/pads");
        let path = dir.join(format!("{pad}.toml"));
        if !path.is_file() {
            return Err(Error::Config { path: dir.clone(), msg: format!("unknown pad `{pad}`; pads configured: {}", known_pads(&dir)?.join(", ")) });
        }
        Self::load(&path)
    }

    fn err(&self, msg: impl Into<String>) -> Error {
        Error::Config { path: self.path.clone(), msg: msg.into() }
    }

    /// Every pin named by `--pin` must be one of `capacitance.pins`; the
    /// error names the first that is not and lists the configured ones.
    pub fn check_pins(&self, pins: &[String]) -> Result<()> {
        match pins.iter().find(|p| !self.capacitance.pins.contains_key(*p)) {
            None => Ok(()),
            Some(p) => Err(self.err(format!(
                "--pin {p}: not one of capacitance.pins of {} ({})",
                self.pad,
                self.capacitance.pins.keys().cloned().collect::<Vec<_>>().join(", ")
            ))),
        }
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
        let c = &self.capacitance;
        if c.datasheet_ramps_s.iter().chain(&c.ramp_sweep_s).any(|r| !(*r > 0.0)) {
            return Err(self.err("every capacitance.datasheet_ramps_s and capacitance.ramp_sweep_s must be positive"));
        }
        if !(self.output_voltage.load_current_a > 0.0) || self.output_voltage.reason.trim().is_empty() {
            return Err(self.err("output_voltage needs a positive load_current_a and a reason"));
        }
        if c.pins_per_deck == 0 {
            return Err(self.err("capacitance.pins_per_deck must be at least 1"));
        }
        if c.pins.is_empty() {
            return Err(self.err("capacitance.pins names no pin"));
        }
        for (name, st) in &c.states {
            if st.reason.trim().is_empty() {
                return Err(self.err(format!("capacitance.states.{name} has no reason")));
            }
            if let Some((p, _)) = st.levels.iter().find(|(_, v)| **v > 1) {
                return Err(self.err(format!("capacitance.states.{name}.levels.{p} must be 0 or 1")));
            }
            if let Some((p, _)) = st.loads_f.iter().find(|(_, v)| !(**v > 0.0)) {
                return Err(self.err(format!("capacitance.states.{name}.loads_f.{p} must be positive")));
            }
        }
        for (pin, cp) in &c.pins {
            if !c.states.contains_key(&cp.state) {
                return Err(self.err(format!(
                    "capacitance.pins.{pin}: state `{}` is not one of capacitance.states ({})",
                    cp.state,
                    c.states.keys().cloned().collect::<Vec<_>>().join(", ")
                )));
            }
            if cp.reason.trim().is_empty() {
                return Err(self.err(format!("capacitance.pins.{pin} has no reason")));
            }
        }
        if !c.pins.contains_key(&self.arc.pin) || !c.pins.contains_key(&self.arc.related_pin) {
            return Err(self.err(format!("capacitance.pins must hold the arc's pins {} and {}", self.arc.pin, self.arc.related_pin)));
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

}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn shipped_config_loads_and_names_its_corner() {
        let c = PadConfig::for_pad("sky130_fd_io__top_gpiov2").unwrap();
        assert_eq!(c.pad, "sky130_fd_io__top_gpiov2");
    }
    #[test]
    fn unknown_pad_fails() {
        let e = PadConfig::for_pad("nokit_pad").unwrap_err().to_string();
        assert!(e.contains("unknown pad `nokit_pad`") && e.contains("sky130_fd_io__top_gpiov2"), "{e}");
    }
}
