//! Flattening of one subckt of a parsed netlist into sky130_fd_pr devices.
//!
//! Net names: the top subckt's pins keep their names; every other net is
//! named by the hierarchical path of the instance that holds it, joined
//! with [`SEP`] (`Xopath_q0.XI3.net12`); nets of the top subckt that are
//! not pins keep their own names. SPICE names are case-insensitive, so
//! nets and instances are matched without regard to case; a net keeps the
//! spelling of its first appearance in its subckt (pins first).
//!
//! Parameters: a `.SUBCKT` line may declare `name=value` defaults, and an
//! instance of it may override declared ones. A device parameter whose
//! value is such a name (bare, `{name}` or `'name'`) takes the value in
//! scope. An instance that passes a parameter its subckt does not declare
//! is an error: ngspice 45 rejects that too ("Mismatch: 0 formal but 1
//! actual params"). `m` on a subckt instance multiplies the `m` of every
//! device below it.
use super::parse::{param_value, spice_number, Instance, Netlist, Subckt};
use super::subst::{AppliedSubstitution, Substitution};
use crate::error::{Error, Result};
use serde::{Deserialize, Serialize};
use std::collections::HashMap;

/// Separator of hierarchical instance and net names. ngspice uses the same
/// character when it expands subckts; the kit's instance and net names do
/// not contain it.
pub const SEP: char = '.';

/// What a flat device is, from its sky130_fd_pr name.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum DeviceKind {
    Nmos,
    Pmos,
    Resistor,
    Capacitor,
    Diode,
    Other,
}

/// One sky130_fd_pr device of the flat netlist.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Device {
    /// hierarchical instance name, instance names as written joined by [`SEP`]
    pub path: String,
    /// element letter of the netlist line: `X` (sky130_fd_pr subckt device),
    /// `R` (resistor line with a resistor model or a value) or `C`
    /// (capacitor line with a value, as Magic's extraction writes them)
    pub element: char,
    /// top-level net names; MOSFETs are d g s b
    pub nodes: Vec<String>,
    /// the sky130_fd_pr device (subckt) or resistor model name, after any
    /// substitution; empty for an `R` line with a value and no model
    pub reference: String,
    /// the device's own parameters, values resolved, `m` multiplied by
    /// every enclosing instance's `m`
    pub params: Vec<(String, String)>,
    /// `w` as written, microns under the models' `.option scale=1.0u`
    pub w_um: Option<f64>,
    /// `l` as written, microns
    pub l_um: Option<f64>,
    /// total multiplier: own `m` times every enclosing instance's `m`
    pub m: f64,
    pub kind: DeviceKind,
    /// the subckt whose line this device is, and that line in the netlist file
    pub parent: String,
    pub line: usize,
}

impl Device {
    pub fn is_mos(&self) -> bool {
        matches!(self.kind, DeviceKind::Nmos | DeviceKind::Pmos)
    }

    /// Drain, gate, source, bulk of a MOSFET (sky130_fd_pr order d g s b).
    pub fn dgsb(&self) -> Option<(&str, &str, &str, &str)> {
        if !self.is_mos() || self.nodes.len() < 4 {
            return None;
        }
        Some((&self.nodes[0], &self.nodes[1], &self.nodes[2], &self.nodes[3]))
    }

    /// The element name written to the flat netlist: the path itself when it
    /// already starts with the element letter, else the letter, [`SEP`] and
    /// the path (as ngspice names expanded elements: `r.x1.r1`).
    pub fn spice_name(&self) -> String {
        let starts = self.path.chars().next().map(|c| c.eq_ignore_ascii_case(&self.element)).unwrap_or(false);
        if starts {
            self.path.clone()
        } else {
            format!("{}{SEP}{}", self.element, self.path)
        }
    }

    /// The device's own parameter `key` (case-insensitive).
    pub fn param(&self, key: &str) -> Option<&str> {
        param_value(&self.params, key)
    }
}

/// A flattened subckt.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Flat {
    pub top: String,
    pub pins: Vec<String>,
    /// in netlist order: depth first, instances in written order
    pub devices: Vec<Device>,
    pub substitutions: Vec<AppliedSubstitution>,
}

impl Flat {
    /// Number of devices of `kind`.
    pub fn count(&self, kind: DeviceKind) -> usize {
        self.devices.iter().filter(|d| d.kind == kind).count()
    }

    /// The top pin called `name`: exact spelling first, then without regard to case.
    pub fn pin(&self, name: &str) -> Option<&str> {
        self.pins
            .iter()
            .find(|p| *p == name)
            .or_else(|| self.pins.iter().find(|p| p.eq_ignore_ascii_case(name)))
            .map(|s| s.as_str())
    }
}

/// The sky130_fd_pr subckt devices of the sky130A combined model library
/// (`.subckt` lines reached through `.lib tt` of combined/sky130.lib.spice
/// and its includes on this machine): name, terminal count, kind.
const PR_SUBCKTS: &[(&str, usize, DeviceKind)] = &[
    ("sky130_fd_pr__cap_mim_m3_1", 2, DeviceKind::Other),
    ("sky130_fd_pr__cap_mim_m3_2", 2, DeviceKind::Other),
    ("sky130_fd_pr__cap_var_hvt", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_var_lvt", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_02p7x06p1_m1m2m3m4_shieldl1_fingercap", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_02p7x11p1_m1m2m3m4_shieldl1_fingercap", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_02p7x21p1_m1m2m3m4_shieldl1_fingercap", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_02p7x41p1_m1m2m3m4_shieldl1_fingercap", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_02p9x06p1_m1m2m3m4_shieldl1_fingercap2", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_noshield", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_noshield_o1", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_shieldpo_floatm3", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o1nhv", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o1phv", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o2", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_shieldl1", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1m5_floatm4", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_05p9x05p9_m1m2m3m4_shieldl1_wafflecap", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_06p8x06p1_l1m1m2m3_shieldpom4", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_06p8x06p1_m1m2m3_shieldl1m4", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_noshield", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_noshield_o1", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_shieldpo_floatm3", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_shieldl1", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1m5_floatm4", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p3x11p3_m1m2m3m4_shieldl1_wafflecap", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p3x11p8_l1m1m2m3m4_shieldm5_nhv", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p3x11p8_l1m1m2m3m4_shieldm5_nhv__base", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_shieldpom3", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3_shieldm4", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3_shieldpom4", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldm5", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldpom5", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldpom5_x", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_shieldl1", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3_shieldl1", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3_shieldl1m5_floatm4", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldl1m5", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldm5", 4, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_11p5x11p7_m1m4_noshield", 3, DeviceKind::Other),
    ("sky130_fd_pr__cap_vpp_44p7x23p1_pol1m1m2m3m4m5_noshield", 3, DeviceKind::Other),
    ("sky130_fd_pr__diode_pd2nw_05v5", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pd2nw_05v5_esd", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pd2nw_05v5_esd_v5", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pd2nw_05v5_hvt", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pd2nw_05v5_lvt", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pd2nw_11v0", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pw2nd_05v5", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pw2nd_05v5_defet", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pw2nd_05v5_esd", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pw2nd_05v5_esd_v5", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pw2nd_05v5_lvt", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pw2nd_05v5_nvt", 2, DeviceKind::Diode),
    ("sky130_fd_pr__diode_pw2nd_11v0", 2, DeviceKind::Diode),
    ("sky130_fd_pr__esd_nfet_01v8", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__esd_nfet_05v0_nvt", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__esd_nfet_g5v0d10v5", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__esd_pfet_g5v0d10v5", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__esd_rf_diode_pd2nw_11v0_100", 2, DeviceKind::Diode),
    ("sky130_fd_pr__esd_rf_diode_pd2nw_11v0_200", 2, DeviceKind::Diode),
    ("sky130_fd_pr__esd_rf_diode_pd2nw_11v0_300", 2, DeviceKind::Diode),
    ("sky130_fd_pr__esd_rf_diode_pw2nd_11v0_100", 2, DeviceKind::Diode),
    ("sky130_fd_pr__esd_rf_diode_pw2nd_11v0_200", 2, DeviceKind::Diode),
    ("sky130_fd_pr__esd_rf_diode_pw2nd_11v0_300", 2, DeviceKind::Diode),
    ("sky130_fd_pr__model__parasitic__cap_p2ps", 2, DeviceKind::Other),
    ("sky130_fd_pr__model__parasitic__diode_pd2nw", 2, DeviceKind::Diode),
    ("sky130_fd_pr__model__parasitic__diode_ps2dn", 2, DeviceKind::Diode),
    ("sky130_fd_pr__model__parasitic__diode_ps2dn__extended_drain", 2, DeviceKind::Diode),
    ("sky130_fd_pr__model__parasitic__diode_pw2dn", 2, DeviceKind::Diode),
    ("sky130_fd_pr__model__parasitic__diode_pw2dn_defet", 2, DeviceKind::Diode),
    ("sky130_fd_pr__nfet_01v8", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__nfet_01v8_esd", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__nfet_01v8_lvt", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__nfet_03v3_nvt", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__nfet_05v0_nvt", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__nfet_20v0", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__nfet_20v0_iso", 5, DeviceKind::Nmos),
    ("sky130_fd_pr__nfet_20v0_nvt", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__nfet_20v0_zvt", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__nfet_g5v0d10v5", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__nfet_g5v0d16v0", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__nfet_g5v0d16v0_base", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__npn_05v5_w1p00l1p00", 4, DeviceKind::Other),
    ("sky130_fd_pr__npn_05v5_w1p00l2p00", 4, DeviceKind::Other),
    ("sky130_fd_pr__npn_11v0_w1p00l1p00", 4, DeviceKind::Other),
    ("sky130_fd_pr__pfet_01v8", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__pfet_01v8_hvt", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__pfet_01v8_lvt", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__pfet_01v8_mvt", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__pfet_20v0", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__pfet_g5v0d10v5", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__pfet_g5v0d16v0", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__pfet_g5v0d16v0_base", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__photodiode", 2, DeviceKind::Diode),
    ("sky130_fd_pr__pnp_05v5_w0p68l0p68", 3, DeviceKind::Other),
    ("sky130_fd_pr__pnp_05v5_w3p40l3p40", 3, DeviceKind::Other),
    ("sky130_fd_pr__res_generic_nd", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_generic_nd__hv", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_generic_pd", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_generic_pd__hv", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_generic_po", 2, DeviceKind::Resistor),
    ("sky130_fd_pr__res_high_po", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_high_po_0p35", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_high_po_0p69", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_high_po_1p41", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_high_po_2p85", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_high_po_5p73", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_iso_pw", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_xhigh_po", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_xhigh_po_0p35", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_xhigh_po_0p69", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_xhigh_po_1p41", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_xhigh_po_2p85", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__res_xhigh_po_5p73", 3, DeviceKind::Resistor),
    ("sky130_fd_pr__rf_nfet_01v8_bm02", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm02w1p65l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm02w1p65l0p18", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm02w1p65l0p25", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm02w3p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm02w3p00l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm02w3p00l0p18", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm02w3p00l0p25", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm02w5p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm02w5p00l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm02w5p00l0p18", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm02w5p00l0p25", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04w1p65l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04w1p65l0p18", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04w1p65l0p25", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04w3p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04w3p00l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04w3p00l0p18", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04w3p00l0p25", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04w5p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04w5p00l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04w5p00l0p18", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_bm04w5p00l0p25", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_af02w0p42l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_af02w0p84l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_af02w3p00l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_af04w0p84l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_af04w3p00l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_af08w0p84l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_af08w3p00l0p15", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_bm02", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_bm02w3p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_bm02w5p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_bm02w5p00l0p18", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_bm02w5p00l0p25", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_bm04", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_bm04w3p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_bm04w5p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_bm04w5p00l0p18", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_01v8_lvt_bm04w5p00l0p25", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm02", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm02w3p00l0p50", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm02w5p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm02w5p00l0p50", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm04", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm04w3p00l0p50", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm04w5p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm04w5p00l0p50", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm04w7p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm04w7p00l0p50", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm10", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm10w3p00l0p50", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm10w5p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm10w5p00l0p50", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm10w7p00", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_nfet_g5v0d10v5_bm10w7p00l0p50", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__rf_pfet_01v8_af02w0p84l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_af02w1p68l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_af02w3p00l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_af02w5p00l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_af04w1p68l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02w1p65l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02w1p65l0p18", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02w1p65l0p25", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02w3p00", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02w3p00l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02w3p00l0p18", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02w3p00l0p25", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02w5p00", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02w5p00l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02w5p00l0p18", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm02w5p00l0p25", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04w1p65l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04w1p65l0p18", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04w1p65l0p25", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04w3p00", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04w3p00l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04w3p00l0p18", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04w3p00l0p25", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04w5p00", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04w5p00l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04w5p00l0p18", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_bm04w5p00l0p25", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_mvt_af02w0p84l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_mvt_af02w1p68l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__rf_pfet_01v8_mvt_af04w1p68l0p15", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__special_nfet_01v8", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__special_nfet_latch", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__special_nfet_pass", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__special_nfet_pass_flash", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__special_nfet_pass_lvt", 4, DeviceKind::Nmos),
    ("sky130_fd_pr__special_pfet_01v8_hvt", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__special_pfet_latch", 4, DeviceKind::Pmos),
    ("sky130_fd_pr__special_pfet_pass", 4, DeviceKind::Pmos),
];

/// The sky130_fd_pr resistor models (`.model ... r`) of the same library,
/// used by the kit's `R` lines.
const PR_RES_MODELS: &[&str] = &[
    "sky130_fd_pr__res_generic_l1",
    "sky130_fd_pr__res_generic_m1",
    "sky130_fd_pr__res_generic_m2",
    "sky130_fd_pr__res_generic_m3",
    "sky130_fd_pr__res_generic_m4",
    "sky130_fd_pr__res_generic_m5",
];

/// A known sky130_fd_pr subckt device: terminal count and kind.
pub fn pr_device(name: &str) -> Option<(usize, DeviceKind)> {
    PR_SUBCKTS.iter().find(|(n, _, _)| n.eq_ignore_ascii_case(name)).map(|&(_, t, k)| (t, k))
}

/// Whether `name` is a sky130_fd_pr resistor model for an `R` line.
pub fn is_pr_res_model(name: &str) -> bool {
    PR_RES_MODELS.iter().any(|n| n.eq_ignore_ascii_case(name))
}

/// Flatten subckt `top` of `netlist` down to sky130_fd_pr devices, applying
/// the substitution table `subs`.
pub fn flatten(netlist: &Netlist, top: &str, subs: &[Substitution]) -> Result<Flat> {
    let sub = netlist.subckt(top).ok_or_else(|| Error::Kit(format!("{}: no .SUBCKT {top}", netlist.path.display())))?;
    let mut ctx = Ctx {
        netlist,
        subs,
        devices: Vec::new(),
        applied: Vec::new(),
        net_owner: HashMap::new(),
        names: HashMap::new(),
    };
    let mut nets: HashMap<String, String> = HashMap::new();
    for p in &sub.pins {
        let key = p.to_ascii_lowercase();
        if nets.insert(key.clone(), p.clone()).is_some() {
            return Err(ctx.err(sub.line, format!(".SUBCKT {} lists pin {p} twice", sub.name)));
        }
        ctx.net_owner.insert(key, format!("pin {p} of {}", sub.name));
    }
    let env = declared_env(&ctx, sub, Vec::new())?;
    let mut stack = vec![sub.name.to_ascii_lowercase()];
    ctx.expand(sub, "", nets, 1.0, &env, &mut stack)?;
    Ok(Flat { top: sub.name.clone(), pins: sub.pins.clone(), devices: ctx.devices, substitutions: ctx.applied })
}

type Env = Vec<(String, String)>;

struct Ctx<'a> {
    netlist: &'a Netlist,
    subs: &'a [Substitution],
    devices: Vec<Device>,
    applied: Vec<AppliedSubstitution>,
    /// lowercase global net name -> where it came from, to catch clashes
    net_owner: HashMap<String, String>,
    /// lowercase written element name -> path, to catch clashes
    names: HashMap<String, String>,
}

fn env_get<'e>(env: &'e Env, key: &str) -> Option<&'e str> {
    env.iter().rev().find(|(k, _)| k.eq_ignore_ascii_case(key)).map(|(_, v)| v.as_str())
}

/// Resolve a parameter value against the parameters in scope. A bare name,
/// `{name}` or `'name'` that is in scope takes its value; a bracketed
/// number loses its brackets; any other bracketed expression is an error;
/// anything else is kept as written.
fn resolve(v: &str, env: &Env) -> std::result::Result<String, String> {
    let t = v.trim();
    let braced = t.len() >= 2 && t.starts_with('{') && t.ends_with('}');
    let quoted = t.len() >= 2 && t.starts_with('\'') && t.ends_with('\'');
    let (inner, bracketed) = if braced || quoted { (t[1..t.len() - 1].trim(), true) } else { (t, false) };
    if let Some(val) = env_get(env, inner) {
        return Ok(val.to_string());
    }
    if bracketed {
        if spice_number(inner).is_some() {
            return Ok(inner.to_string());
        }
        return Err(format!("expression `{v}` is not a number or a parameter in scope; expressions are not evaluated"));
    }
    Ok(t.to_string())
}

/// A subckt's declared defaults, then `overrides` (already resolved in the
/// caller's scope) on top.
fn declared_env(ctx: &Ctx, sub: &Subckt, overrides: Env) -> Result<Env> {
    let mut env: Env = Vec::new();
    for (k, v) in &sub.params {
        let val =
            resolve(v, &env).map_err(|m| ctx.err(sub.line, format!(".SUBCKT {} parameter {k}: {m}", sub.name)))?;
        env.push((k.clone(), val));
    }
    env.extend(overrides);
    Ok(env)
}

fn fmt_num(x: f64) -> String {
    format!("{x}")
}

impl<'a> Ctx<'a> {
    fn err(&self, line: usize, msg: String) -> Error {
        Error::parse(&self.netlist.path, line, msg)
    }

    /// The global name of local net `n` in the scope `prefix`, creating it if new.
    fn net(&mut self, nets: &mut HashMap<String, String>, prefix: &str, n: &str, line: usize) -> Result<String> {
        if n == "0" {
            return Ok("0".to_string());
        }
        let key = n.to_ascii_lowercase();
        if let Some(g) = nets.get(&key) {
            return Ok(g.clone());
        }
        let g = if prefix.is_empty() { n.to_string() } else { format!("{prefix}{SEP}{n}") };
        let gkey = g.to_ascii_lowercase();
        if let Some(owner) = self.net_owner.get(&gkey) {
            return Err(self.err(line, format!("net name {g} clashes with {owner}")));
        }
        self.net_owner.insert(gkey, format!("net {n} of {}", if prefix.is_empty() { "the top" } else { prefix }));
        nets.insert(key, g.clone());
        Ok(g)
    }

    fn expand(
        &mut self,
        sub: &'a Subckt,
        prefix: &str,
        mut nets: HashMap<String, String>,
        mult: f64,
        env: &Env,
        stack: &mut Vec<String>,
    ) -> Result<()> {
        for inst in &sub.instances {
            let path = if prefix.is_empty() { inst.name.clone() } else { format!("{prefix}{SEP}{}", inst.name) };
            let mut nodes = Vec::with_capacity(inst.nodes.len());
            for n in &inst.nodes {
                nodes.push(self.net(&mut nets, prefix, n, inst.line)?);
            }
            let ctxmsg = |m: String| format!("{} in .SUBCKT {} ({path}): {m}", inst.name, sub.name);
            let mut params: Env = Vec::with_capacity(inst.params.len());
            for (k, v) in &inst.params {
                let val = resolve(v, env).map_err(|m| self.err(inst.line, ctxmsg(format!("{k}={v}: {m}"))))?;
                params.push((k.clone(), val));
            }
            let own_m = match param_value(&params, "m") {
                Some(v) => spice_number(v).ok_or_else(|| {
                    self.err(inst.line, ctxmsg(format!("m={v} is neither a number nor a parameter in scope")))
                })?,
                None => 1.0,
            };
            let letter = inst.letter();
            let child = if letter == 'X' { self.netlist.subckt(&inst.reference) } else { None };
            if let Some(child) = child {
                self.expand_child(inst, child, &path, nodes, params, mult * own_m, stack)?;
                continue;
            }
            self.device(sub, inst, path, nodes, params, own_m, mult)?;
        }
        Ok(())
    }

    #[allow(clippy::too_many_arguments)]
    fn expand_child(
        &mut self,
        inst: &Instance,
        child: &'a Subckt,
        path: &str,
        nodes: Vec<String>,
        params: Env,
        mult: f64,
        stack: &mut Vec<String>,
    ) -> Result<()> {
        if child.pins.len() != nodes.len() {
            return Err(self.err(
                inst.line,
                format!(
                    "{} ({path}) connects {} nodes to .SUBCKT {} (line {}), which has {} pins",
                    inst.name,
                    nodes.len(),
                    child.name,
                    child.line,
                    child.pins.len()
                ),
            ));
        }
        let key = child.name.to_ascii_lowercase();
        if stack.contains(&key) {
            return Err(self
                .err(inst.line, format!("{} ({path}) instantiates .SUBCKT {} inside itself", inst.name, child.name)));
        }
        let mut overrides: Env = Vec::new();
        for (k, v) in params {
            if k.eq_ignore_ascii_case("m") {
                continue;
            }
            if param_value(&child.params, &k).is_none() {
                return Err(self.err(
                    inst.line,
                    format!(
                        "{} ({path}) passes parameter {k}={v} to .SUBCKT {} (line {}), which does not declare it; ngspice rejects this too",
                        inst.name, child.name, child.line
                    ),
                ));
            }
            overrides.push((k, v));
        }
        let env = declared_env(self, child, overrides)?;
        let mut child_nets: HashMap<String, String> = HashMap::new();
        for (p, g) in child.pins.iter().zip(nodes) {
            if child_nets.insert(p.to_ascii_lowercase(), g).is_some() {
                return Err(self.err(child.line, format!(".SUBCKT {} lists pin {p} twice", child.name)));
            }
        }
        stack.push(key);
        self.expand(child, path, child_nets, mult, &env, stack)?;
        stack.pop();
        Ok(())
    }

    #[allow(clippy::too_many_arguments)]
    fn device(
        &mut self,
        sub: &Subckt,
        inst: &Instance,
        path: String,
        nodes: Vec<String>,
        mut params: Env,
        own_m: f64,
        mult: f64,
    ) -> Result<()> {
        let letter = inst.letter();
        let ctxmsg = |m: String| format!("{} in .SUBCKT {} ({path}): {m}", inst.name, sub.name);
        let (terminals, mut kind) = match letter {
            'X' => {
                if is_pr_res_model(&inst.reference) {
                    return Err(self.err(
                        inst.line,
                        ctxmsg(format!("{} is a resistor model, which an X line cannot instantiate", inst.reference)),
                    ));
                }
                pr_device(&inst.reference).ok_or_else(|| {
                    self.err(
                        inst.line,
                        ctxmsg(format!(
                            "reference `{}` is neither a subckt of this netlist nor a known sky130_fd_pr device",
                            inst.reference
                        )),
                    )
                })?
            }
            'R' => {
                if !inst.reference.is_empty() && !is_pr_res_model(&inst.reference) {
                    return Err(self.err(
                        inst.line,
                        ctxmsg(format!("reference `{}` is not a known sky130_fd_pr resistor model", inst.reference)),
                    ));
                }
                (2, DeviceKind::Resistor)
            }
            'C' => (2, DeviceKind::Capacitor),
            other => return Err(self.err(inst.line, ctxmsg(format!("element letter {other} is not read")))),
        };
        if nodes.len() != terminals {
            return Err(self.err(
                inst.line,
                ctxmsg(format!("{} nodes for {}, which has {terminals} terminals", nodes.len(), inst.reference)),
            ));
        }
        let num = |key: &str| -> Result<Option<f64>> {
            match param_value(&params, key) {
                None => Ok(None),
                Some(v) => spice_number(v).map(Some).ok_or_else(|| {
                    self.err(inst.line, ctxmsg(format!("{key}={v} is neither a number nor a parameter in scope")))
                }),
            }
        };
        let w_um = num("w")?;
        let l_um = num("l")?;
        let m = own_m * mult;
        if mult != 1.0 {
            match params.iter_mut().find(|(k, _)| k.eq_ignore_ascii_case("m")) {
                Some(p) => p.1 = fmt_num(m),
                None => params.push(("m".to_string(), fmt_num(m))),
            }
        }
        let mut reference = inst.reference.clone();
        if let (Some(w), Some(l)) = (w_um, l_um) {
            if let Some(s) = self.subs.iter().find(|s| s.matches(&reference, w, l)) {
                let (t2, k2) = pr_device(&s.replacement).ok_or_else(|| {
                    self.err(
                        inst.line,
                        ctxmsg(format!(
                            "substitution replacement {} is not a known sky130_fd_pr device",
                            s.replacement
                        )),
                    )
                })?;
                if t2 != terminals {
                    return Err(self.err(
                        inst.line,
                        ctxmsg(format!(
                            "substitution replacement {} has {t2} terminals, {reference} has {terminals}",
                            s.replacement
                        )),
                    ));
                }
                self.applied.push(AppliedSubstitution {
                    instance_path: path.clone(),
                    reference: reference.clone(),
                    replacement: s.replacement.clone(),
                    w,
                    l,
                    reason: s.reason.clone(),
                });
                reference = s.replacement.clone();
                kind = k2;
            }
        }
        let dev = Device {
            path,
            element: letter,
            nodes,
            reference,
            params,
            w_um,
            l_um,
            m,
            kind,
            parent: sub.name.clone(),
            line: inst.line,
        };
        let name = dev.spice_name();
        if let Some(prev) = self.names.insert(name.to_ascii_lowercase(), dev.path.clone()) {
            return Err(self.err(inst.line, format!("element name {name} clashes with that of {prev}")));
        }
        self.devices.push(dev);
        Ok(())
    }
}
