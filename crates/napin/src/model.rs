//! Plain typed records passed between stages. SI units everywhere
//! (seconds, farads, volts); unit scaling happens only in the writers.
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::PathBuf;

/// What napin reads from the header of a kit Liberty file.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LibHeader {
    pub path: PathBuf,
    /// `library ("name")`
    pub library: String,
    /// `time_unit : "1ns"` as seconds
    pub time_unit_s: f64,
    /// `capacitive_load_unit(1.0, "pf")` as farads
    pub cap_unit_f: f64,
    /// `voltage_unit : "1V"` as volts
    pub voltage_unit_v: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    /// `default_max_transition` as seconds: the limit a tool applies to a
    /// pin that gives no `max_transition` of its own
    pub default_max_transition_s: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    /// `voltage_map("VDDIO", 3.3)` entries, volts
    pub voltage_map: BTreeMap<String, f64>,
}

/// A two-dimensional lookup table: `values[i][j]` at `(index_1[i], index_2[j])`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table2 {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Serialize, Deserialize, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

/// Charge-based pin capacitance, one value per edge of the pin's own ramp,
/// with the first stage switching (the Liberty values) and held.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PinCap {
    pub pin: String,
    pub rise_f: f64,
    pub fall_f: f64,
    /// the ramp's 0-100 % time on the pin, a stated input
    pub ramp_s: f64,
    /// what the rest of the pad was doing (for the report)
    pub condition: String,
    /// the bias state's name in the pad's configuration
    #[serde(default)]
    pub state: String,
    /// the same edges with every first-stage output net held at its level
    /// before the edge (`None` until the held deck has run)
    #[serde(default)]
    pub held_rise_f: Option<f64>,
    #[serde(default)]
    pub held_fall_f: Option<f64>,
    /// the held nodes and their levels before each edge, from the
    /// switching run
    #[serde(default)]
    pub held: Vec<HeldLevel>,
}

/// A first-stage output node and its level before each edge of the pin.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct HeldLevel {
    /// the deck node, `X_PAD.<net of the flat netlist>`
    pub node: String,
    pub before_rise_v: f64,
    pub before_fall_v: f64,
}

impl PinCap {
    /// Liberty `capacitance`: the mean of rise and fall, as the kit writes it.
    pub fn capacitance_f(&self) -> f64 {
        0.5 * (self.rise_f + self.fall_f)
    }
    /// The Miller part of each edge: switching minus held.
    pub fn miller_f(&self) -> Option<(f64, f64)> {
        Some((self.rise_f - self.held_rise_f?, self.fall_f - self.held_fall_f?))
    }
    /// The Miller share of each edge: the Miller part over the switching
    /// value.
    pub fn miller_share(&self) -> Option<(f64, f64)> {
        let (r, f) = self.miller_f()?;
        Some((r / self.rise_f, f / self.fall_f))
    }
}

/// One Liberty timing group with its four tables (seconds, farads).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct TimingArc {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: String,
    pub sdf_cond: String,
    /// index_1: input net transition (s), index_2: total output net capacitance (F)
    pub cell_rise: Option<Table2>,
    pub cell_fall: Option<Table2>,
    pub rise_transition: Option<Table2>,
    pub fall_transition: Option<Table2>,
}

impl TimingArc {
    /// The four tables by their Liberty group names.
    pub fn tables(&self) -> [(&'static str, &Option<Table2>); 4] {
        [
            ("cell_rise", &self.cell_rise),
            ("cell_fall", &self.cell_fall),
            ("rise_transition", &self.rise_transition),
            ("fall_transition", &self.fall_transition),
        ]
    }

    /// How verdicts and the unmet list name an entry of this arc:
    /// `PAD<-OUT:cell_rise`.
    pub fn entry(&self, what: &str) -> String {
        format!("{}<-{}:{what}", self.pin, self.related_pin)
    }

    /// The class of arcs this arc is judged with against the kit: the
    /// kit gate takes one median per table kind over every arc of a class
    /// (the specification's "median error ... against the kit's shipped
    /// timing tables"), e.g. `OUT-to-PAD combinational` over every drive
    /// mode measured.
    pub fn arc_class(&self) -> String {
        format!("{}-to-{} {}", self.related_pin, self.pin, self.timing_type)
    }

    /// How the kit gate names a table kind of this arc's class:
    /// `OUT-to-PAD combinational:cell_rise`.
    pub fn class_entry(&self, table: &str) -> String {
        format!("{}:{table}", self.arc_class())
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PgPin {
    pub name: String,
    pub voltage_name: String,
    /// "primary_power" or "primary_ground"
    pub pg_type: String,
}

/// A signal pin of a cell. Capacitances in farads; `None` is "not written".
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PinDecl {
    pub name: String,
    /// "input", "output" or "inout"
    pub direction: String,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    pub is_pad: bool,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub capacitance_f: Option<f64>,
    pub rise_capacitance_f: Option<f64>,
    pub fall_capacitance_f: Option<f64>,
    /// "analog" for the pad's analog pins, as the kit marks them
    pub signal_voltage_type: Option<String>,
    /// Liberty `max_capacitance` (F): the largest total load napin's own
    /// tables of this pin were measured at (see `liberty::limits`)
    #[serde(default)]
    pub max_capacitance_f: Option<f64>,
    /// Liberty `max_transition` (s): the greatest transition napin's own
    /// tables hold for this pin (see `liberty::limits`)
    #[serde(default)]
    pub max_transition_s: Option<f64>,
    /// Liberty `output_voltage`: the name of a library-level
    /// `output_voltage` group, one of the cell's `output_voltages`
    #[serde(default)]
    pub output_voltage: Option<String>,
    /// Liberty `input_voltage`: the name of a library-level
    /// `input_voltage` group, one of the cell's `input_voltages`
    #[serde(default)]
    pub input_voltage: Option<String>,
}

impl PinDecl {
    /// A pin with only its interface: no value of any kind.
    pub fn interface(name: &str, direction: &str, related_power_pin: &str, related_ground_pin: &str) -> PinDecl {
        PinDecl {
            name: name.into(),
            direction: direction.into(),
            related_power_pin: related_power_pin.into(),
            related_ground_pin: related_ground_pin.into(),
            is_pad: false,
            function: None,
            three_state: None,
            capacitance_f: None,
            rise_capacitance_f: None,
            fall_capacitance_f: None,
            signal_voltage_type: None,
            max_capacitance_f: None,
            max_transition_s: None,
            output_voltage: None,
            input_voltage: None,
        }
    }

    /// The three capacitance entries by their Liberty attribute names.
    pub fn caps(&self) -> [(&'static str, Option<f64>); 3] {
        [
            ("capacitance", self.capacitance_f),
            ("rise_capacitance", self.rise_capacitance_f),
            ("fall_capacitance", self.fall_capacitance_f),
        ]
    }

    /// How verdicts and the unmet list name an entry of this pin:
    /// `PAD:capacitance`.
    pub fn entry(&self, attr: &str) -> String {
        format!("{}:{attr}", self.name)
    }
}

/// A library-level Liberty `output_voltage (name)` group (volts): the
/// output levels of a driver, `vol`/`voh` with the stated load current
/// flowing and `vomin`/`vomax` with none (napin's reading; see
/// `measure::output_voltage`).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct OutputVoltage {
    pub name: String,
    pub vol_v: f64,
    pub voh_v: f64,
    pub vomin_v: f64,
    pub vomax_v: f64,
}

/// A library-level Liberty `input_voltage (name)` group (volts). Nothing
/// fills it yet: it waits for napin's receiver measurement.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct InputVoltage {
    pub name: String,
    pub vil_v: f64,
    pub vih_v: f64,
    pub vimin_v: f64,
    pub vimax_v: f64,
}

/// The name napin gives the library-level voltage group of `pin` of
/// `cell`: `<cell>__<pin>` (brackets of a bus bit become `_`), unique when
/// the libraries of several pads are merged.
pub fn voltage_group_name(cell: &str, pin: &str) -> String {
    format!("{cell}__{}", pin.replace(['[', ']'], "_"))
}

/// A bus of pins such as `DM[2:0]`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct BusDecl {
    pub name: String,
    /// name of the library-level `type` group
    pub bus_type: String,
    pub bit_from: i32,
    pub bit_to: i32,
    pub direction: String,
    /// one entry per bit, named `DM[2]` and so on
    pub pins: Vec<PinDecl>,
}

/// Everything napin writes about one pad at one corner.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub pad_cell: bool,
    pub dont_use: bool,
    pub dont_touch: bool,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<PinDecl>,
    pub buses: Vec<BusDecl>,
    /// timing arcs, each attached to `arc.pin`
    pub arcs: Vec<TimingArc>,
    /// library-level `output_voltage` groups that the cell's pins name
    #[serde(default)]
    pub output_voltages: Vec<OutputVoltage>,
    /// library-level `input_voltage` groups that the cell's pins name
    /// (nothing fills them yet)
    #[serde(default)]
    pub input_voltages: Vec<InputVoltage>,
}

impl CellModel {
    /// Every signal pin: the scalar pins, then each bus's bits.
    pub fn signal_pins(&self) -> impl Iterator<Item = &PinDecl> {
        self.pins.iter().chain(self.buses.iter().flat_map(|b| b.pins.iter()))
    }

    pub fn signal_pins_mut(&mut self) -> impl Iterator<Item = &mut PinDecl> {
        self.pins.iter_mut().chain(self.buses.iter_mut().flat_map(|b| b.pins.iter_mut()))
    }

    /// Give `pin` the output levels `ov`: the group is added to
    /// `output_voltages` and the pin names it. An unknown pin, or a group
    /// of that name already there with other values, is an error.
    pub fn set_output_voltage(&mut self, pin: &str, ov: OutputVoltage) -> crate::error::Result<()> {
        let err = |msg: String| crate::error::Error::Check { check: "output_voltage".into(), msg };
        if !self.signal_pins().any(|p| p.name == pin) {
            return Err(err(format!("cell {} has no pin {pin}", self.name)));
        }
        match self.output_voltages.iter().find(|o| o.name == ov.name) {
            Some(o) if *o != ov => return Err(err(format!("cell {}: output_voltage `{}` is already {:?}, not {:?}", self.name, ov.name, o, ov))),
            Some(_) => {}
            None => self.output_voltages.push(ov.clone()),
        }
        let p = self.signal_pins_mut().find(|p| p.name == pin).expect("pin checked above");
        p.output_voltage = Some(ov.name);
        Ok(())
    }
}

/// A corner as a run used it: every value read from the kit.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Corner {
    /// e.g. "tt_tt_025C_1v80_3v30", taken from the kit Liberty's file name
    pub name: String,
    /// section of combined/sky130.lib.spice, e.g. "tt"
    pub model_section: String,
    pub temperature_c: f64,
    /// supply net name -> volts, from the kit Liberty's voltage_map
    pub supplies: BTreeMap<String, f64>,
    /// the kit Liberty of the pad at this corner (header read, tables
    /// compared against)
    #[serde(default)]
    pub kit_liberty: PathBuf,
}

/// The netlist a run simulates: the kit's plain SPICE netlist, or a flat
/// Magic extraction of the kit's layout (devices with their junction
/// areas, wiring capacitance and the drawn resistors; no wire resistance).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum NetlistClass {
    Plain,
    Extracted,
}

impl NetlistClass {
    pub const ALL: [NetlistClass; 2] = [NetlistClass::Plain, NetlistClass::Extracted];

    pub fn name(&self) -> &'static str {
        match self {
            NetlistClass::Plain => "plain",
            NetlistClass::Extracted => "extracted",
        }
    }

    pub fn parse(s: &str) -> Option<NetlistClass> {
        Self::ALL.into_iter().find(|c| c.name() == s)
    }

    /// The specification's limit on the median error against the kit's
    /// shipped tables: 25 % for plain netlists, 10 % for extracted ones.
    pub fn kit_median_limit(&self) -> f64 {
        match self {
            NetlistClass::Plain => 0.25,
            NetlistClass::Extracted => 0.10,
        }
    }
}

impl std::fmt::Display for NetlistClass {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(self.name())
    }
}
