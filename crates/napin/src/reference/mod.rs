//! The independent reference (check d): its own decks (`templates/reference/`,
//! runnable by hand in ngspice) on the class's netlist as written (the
//! kit's plain netlist, or Magic's extraction before napin's fix-ups;
//! never napin's flattened copy), measured with ngspice's own `.meas`
//! (charge by `INTEG`, division by `PARAM`, delay and transition by
//! `TRIG`/`TARG`), and read back here.
//!
//! It shares no code with napin's measurement: nothing of `measure`,
//! `flow` or `setup` is used here (a test reads these files and fails if
//! one names them). What it computes itself, from the pad configuration
//! and the kit Liberty: each pin's levels (its `related_power_pin` and
//! `related_ground_pin`, their pg_pins' `voltage_name`, the header's
//! `voltage_map`), the supplies, the other pins' levels (a capacitance
//! state's `levels`, else the arc's `when`, else `[static]`), the
//! terminations and loads, the instance line (the ports of the netlist's
//! subckt read by a text scan, wired by name), the thresholds and the
//! ramps (0-100 % time of a Liberty transition t = t * slew_derate /
//! (upper - lower slew threshold)), the substitutions (a text scan), the
//! deck plans and time grids ([`grid`]).
//!
//! What it shares with napin, as inputs: the parsed pad configuration
//! (`config`), the kit Liberty read by napin's Liberty parser
//! (`liberty::{ast, header, kit}`), the `when` parser (`condition`), the
//! one-section model copy (`models`), the runner and its cache (`runner`),
//! the `{{SLOT}}` filling of templates (`deck`), and the names of the
//! first-stage nets the Miller decks hold, which the caller computes with
//! napin's netlist reader (`netlist::stage`) and hands over as deck node
//! names in [`RefInputs::held`].
//!
//! Time grid: inside every ramp of a capacitance deck a PWL point at
//! least every ramp/[`grid::pieces_of`] (20 pieces in the 1 ns and in the
//! 16.67 ps Liberty ramp; napin's decks use 10 and 6) and in a region
//! around each edge every [`grid::edge_step`] (half of napin's largest
//! step or less: a test compares both with napin's constants). Between the edge regions the pad holds [`grid::HOLD_S`]
//! before each edge, a settled start, and ngspice's truncation-error
//! control chooses the step there. Arc decks: the window over
//! [`grid::ARC_STEPS_PER_WINDOW`] (250), within 5 and 250 ps.
pub mod arc;
pub mod cap;
pub mod dc;
pub mod grid;
pub mod pins;
pub mod subst;

use crate::config::PadConfig;
use crate::error::{Error, Result};
use crate::liberty::ast::Group;
use crate::model::{LibHeader, NetlistClass};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::PathBuf;

pub use arc::{arc_jobs, arcs_from_runs, limits_from_runs};
pub use cap::{cap_jobs, caps_from_runs, miller_from_runs, miller_jobs, pad_cap_f};
pub use dc::{dc_from_runs, dc_jobs};
pub use subst::overrides;

/// What the caller hands the reference: plain data.
#[derive(Debug, Clone)]
pub struct RefInputs {
    pub cfg: PadConfig,
    /// the kit Liberty of the pad at the corner, parsed, and its header
    pub kit_lib: Group,
    pub header: LibHeader,
    pub temperature_c: f64,
    /// the one-section model copy the decks include
    pub models: PathBuf,
    /// the class's netlist as written and its top subckt
    pub netlist: PathBuf,
    pub top: String,
    /// `config/substitutions.toml`
    pub substitutions_file: PathBuf,
    /// the class's `.spiceinit` lines
    pub spiceinit: String,
    /// the work folder (the substituted copy goes under `netlists/`)
    pub work: PathBuf,
    pub class: NetlistClass,
    /// per measured pin, the first-stage nodes the Miller decks hold, as
    /// deck node names (`X_PAD.<net>`)
    pub held: BTreeMap<String, Vec<String>>,
    /// the pins whose capacitance is measured, each one of
    /// `capacitance.pins`
    pub pins: Vec<String>,
}

/// A pin's capacitance at one ramp, switching and with its first stage
/// held.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct RefCap {
    pub pin: String,
    /// the ramp's 0-100 % time
    pub ramp_s: f64,
    pub rise_f: f64,
    pub fall_f: f64,
    /// with each first-stage node held by a capacitor (`None` until the
    /// Miller deck has run)
    pub held_rise_f: Option<f64>,
    pub held_fall_f: Option<f64>,
    /// each held node's level before the pin's first and second edge, as
    /// the reference's switching deck measured them
    pub levels: Vec<(f64, f64)>,
}

impl RefCap {
    /// A reference of the switching values alone.
    pub fn new(pin: &str, ramp_s: f64, rise_f: f64, fall_f: f64) -> RefCap {
        RefCap { pin: pin.into(), ramp_s, rise_f, fall_f, held_rise_f: None, held_fall_f: None, levels: Vec::new() }
    }
    /// Whether this reference is at `ramp_s` (to a millionth).
    pub fn at_ramp(&self, ramp_s: f64) -> bool {
        same_ramp(self.ramp_s, ramp_s)
    }
}

/// Two ramps equal to a millionth.
pub fn same_ramp(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-6 * a.abs().max(b.abs())
}

/// One reference point of an arc.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct RefPoint {
    /// Liberty input transition (s)
    pub slew_s: f64,
    /// external load (F)
    pub load_f: f64,
    pub cell_rise_s: f64,
    pub cell_fall_s: f64,
    pub rise_transition_s: f64,
    pub fall_transition_s: f64,
    /// "positive_unate" or "negative_unate", from the output's levels
    pub sense: String,
}

/// The reference for the pad's Liberty limits, at the grid's corner
/// (largest input transition, largest load).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct RefLimits {
    /// the arc's output pin (`PAD`) and input pin (`OUT`)
    pub pin: String,
    pub related_pin: String,
    pub corner: RefPoint,
    /// the input's own transition on the related pin at the corner,
    /// between the slew thresholds over the derate (the larger edge)
    pub input_transition_s: f64,
    /// the reference's own PAD capacitance at the Liberty ramp
    pub pad_cap_f: f64,
    /// the grid's largest external load
    pub max_load_f: f64,
}

/// The driver's DC output levels on the arc's pin.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct RefOutputVoltage {
    pub pin: String,
    pub vol_v: f64,
    pub voh_v: f64,
    pub vomin_v: f64,
    pub vomax_v: f64,
    pub load_current_a: f64,
}

/// What every deck of one [`RefInputs`] shares, worked out once.
pub(crate) struct Context {
    pub ports: Vec<pins::Port>,
    pub th: grid::Thresholds,
    pub overrides: PathBuf,
}

impl RefInputs {
    pub(crate) fn context(&self) -> Result<Context> {
        let cell = crate::liberty::kit::find_cell(&self.kit_lib, &self.cfg.pad)?;
        let names = pins::subckt_ports(&self.netlist, &self.top)?;
        let ports = pins::pad_ports(cell, &self.header, &names)?;
        let th = grid::Thresholds::from_header(&self.header)?;
        let out = self.work.join("netlists").join(format!("{}.{}.reference_overrides.spice", self.cfg.pad, self.class.name()));
        let overrides = subst::overrides(&self.netlist, &self.substitutions_file, &out)?;
        Ok(Context { ports, th, overrides })
    }

    /// The Liberty ramp (0-100 %) of the capacitance decks: the ramp of the
    /// slew index's smallest transition.
    pub fn liberty_ramp_s(&self) -> Result<f64> {
        grid::Thresholds::from_header(&self.header)?.one_ramp(self.cfg.liberty_cap_transition_s())
    }

    /// Every ramp of the capacitance decks: the Liberty ramp, then the
    /// datasheet ramps (each once).
    pub fn ramps_s(&self) -> Result<Vec<f64>> {
        let mut r = vec![self.liberty_ramp_s()?];
        for &x in &self.cfg.capacitance.datasheet_ramps_s {
            if !r.iter().any(|y| same_ramp(*y, x)) {
                r.push(x);
            }
        }
        Ok(r)
    }

    pub(crate) fn err(&self, msg: impl Into<String>) -> Error {
        Error::Check { check: "reference".into(), msg: format!("{} {}: {}", self.cfg.pad, self.class.name(), msg.into()) }
    }
}
