//! Declared fix-ups of an extracted netlist, each counted so that a run
//! prints and reports it as a kit finding:
//!
//! - capacitors of value zero (Magic's `ext2spice cthresh 0` writes every
//!   coupling it found, 0 included) are dropped;
//! - a node that only capacitors touch (no device, resistor or pin: no DC
//!   path, a singular matrix in ngspice) is an error naming the netlist;
//!   Magic's `ext2spice resistor tee on` leaves none on the kit's pads, so
//!   nothing is moved;
//! - MOSFETs in parallel (same model, W, L, gate, bulk, and the same two
//!   diffusion nodes in either order; the fingers Magic extracts one by
//!   one) become one device with `m` = their count and the mean of their
//!   junction areas and perimeters, per node. BSIM4's junction currents and
//!   charges are linear in area and perimeter, so the sum is unchanged,
//!   except where a sidewall perimeter is clamped at zero after the gate
//!   edge is taken off: a group with a finger whose PD or PS is below its W
//!   is left as it is. The independent check runs Magic's netlist as
//!   written, with no merge.
use super::flatten::{Device, DeviceKind, Flat};
use super::parse::spice_number;
use crate::error::{Error, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, HashMap};
use std::path::Path;

/// What the fix-ups did, for the report.
#[derive(Debug, Clone, Default, PartialEq, Serialize, Deserialize)]
pub struct Fixups {
    pub zero_caps_dropped: usize,
    pub caps_kept: usize,
    pub mos_before: usize,
    pub mos_after: usize,
    /// groups of two or more parallel MOSFETs written as one
    pub merged_groups: usize,
    /// MOSFETs in parallel groups left unmerged (a perimeter below W)
    pub left_unmerged: usize,
}

/// Drop every capacitor whose value is zero; returns how many.
pub fn drop_zero_caps(flat: &mut Flat) -> Result<usize> {
    let mut dropped = 0;
    let mut keep = Vec::with_capacity(flat.devices.len());
    for d in flat.devices.drain(..) {
        if d.kind == DeviceKind::Capacitor {
            let v = d.param("c").and_then(spice_number).ok_or_else(|| Error::Kit(format!("capacitor {} has no numeric value", d.path)))?;
            if v == 0.0 {
                dropped += 1;
                continue;
            }
        }
        keep.push(d);
    }
    flat.devices = keep;
    Ok(dropped)
}

/// An error naming `source` if a node other than a pin or ground is
/// touched by capacitors only.
pub fn check_cap_only_nodes(flat: &Flat, source: &Path) -> Result<()> {
    // node -> (capacitor terminals, first capacitor line, other terminals)
    let mut seen: BTreeMap<String, (usize, usize, usize)> = BTreeMap::new();
    for d in &flat.devices {
        for n in &d.nodes {
            let e = seen.entry(n.to_ascii_lowercase()).or_insert((0, d.line, 0));
            if d.kind == DeviceKind::Capacitor {
                if e.0 == 0 {
                    e.1 = d.line;
                }
                e.0 += 1;
            } else {
                e.2 += 1;
            }
        }
    }
    let pins: Vec<String> = flat.pins.iter().map(|p| p.to_ascii_lowercase()).collect();
    let bad: Vec<(&String, &(usize, usize, usize))> =
        seen.iter().filter(|(n, (c, _, o))| *c > 0 && *o == 0 && n.as_str() != "0" && !pins.contains(n)).collect();
    if let Some((n, (c, line, _))) = bad.first() {
        return Err(Error::parse(
            source,
            *line,
            format!(
                "node {n} is connected to {c} capacitor(s) and nothing else (no DC path: ngspice's matrix is singular); {} such node(s) in all",
                bad.len()
            ),
        ));
    }
    Ok(())
}

fn num_param(d: &Device, key: &str) -> Option<f64> {
    d.param(key).and_then(spice_number)
}

/// Parameters a mergeable MOSFET may carry.
const MERGE_PARAMS: &[&str] = &["w", "l", "ad", "as", "pd", "ps", "m"];

/// Merge parallel MOSFETs as the module documentation describes. Returns
/// (groups merged, devices left unmerged because of a perimeter below W).
pub fn merge_parallel(flat: &mut Flat) -> (usize, usize) {
    // group key -> indices of the members, in netlist order
    let mut groups: HashMap<(String, u64, u64, String, String, String, String), Vec<usize>> = HashMap::new();
    for (i, d) in flat.devices.iter().enumerate() {
        if !d.is_mos() || d.nodes.len() != 4 || d.params.iter().any(|(k, _)| !MERGE_PARAMS.iter().any(|m| m.eq_ignore_ascii_case(k))) {
            continue;
        }
        let (Some(w), Some(l)) = (d.w_um, d.l_um) else { continue };
        if ["ad", "as", "pd", "ps"].iter().any(|k| num_param(d, k).is_none()) {
            continue;
        }
        let (a, b) = (d.nodes[0].clone(), d.nodes[2].clone());
        let (lo, hi) = if a <= b { (a, b) } else { (b, a) };
        let key = (d.reference.to_ascii_lowercase(), w.to_bits(), l.to_bits(), d.nodes[1].clone(), d.nodes[3].clone(), lo, hi);
        groups.entry(key).or_default().push(i);
    }
    let mut merged = 0;
    let mut unmerged = 0;
    let mut drop = vec![false; flat.devices.len()];
    let mut replace: Vec<(usize, Device)> = Vec::new();
    for members in groups.into_values().filter(|m| m.len() > 1) {
        let devs: Vec<&Device> = members.iter().map(|&i| &flat.devices[i]).collect();
        let w = devs[0].w_um.unwrap_or(0.0);
        if devs.iter().any(|d| num_param(d, "pd").unwrap_or(0.0) < w || num_param(d, "ps").unwrap_or(0.0) < w) {
            unmerged += devs.len();
            continue;
        }
        let first = devs[0];
        let dnode = first.nodes[0].clone();
        let (mut m, mut ad, mut as_, mut pd, mut ps) = (0.0, 0.0, 0.0, 0.0, 0.0);
        for d in &devs {
            let k = d.m;
            let (a_d, a_s, p_d, p_s) =
                (num_param(d, "ad").unwrap_or(0.0), num_param(d, "as").unwrap_or(0.0), num_param(d, "pd").unwrap_or(0.0), num_param(d, "ps").unwrap_or(0.0));
            // the group key makes {drain, source} the same two nodes, so the
            // member's drain is on the first member's drain node or on its
            // source node (swapped); if both are one node it does not matter
            if d.nodes[0] == dnode {
                ad += k * a_d;
                as_ += k * a_s;
                pd += k * p_d;
                ps += k * p_s;
            } else {
                ad += k * a_s;
                as_ += k * a_d;
                pd += k * p_s;
                ps += k * p_d;
            }
            m += k;
        }
        let mut nd = first.clone();
        let set = |params: &mut Vec<(String, String)>, key: &str, v: f64| match params.iter_mut().find(|(k, _)| k.eq_ignore_ascii_case(key)) {
            Some(p) => p.1 = format!("{v}"),
            None => params.push((key.to_string(), format!("{v}"))),
        };
        set(&mut nd.params, "ad", ad / m);
        set(&mut nd.params, "as", as_ / m);
        set(&mut nd.params, "pd", pd / m);
        set(&mut nd.params, "ps", ps / m);
        set(&mut nd.params, "m", m);
        nd.m = m;
        replace.push((members[0], nd));
        for &i in &members[1..] {
            drop[i] = true;
        }
        merged += 1;
    }
    for (i, d) in replace {
        flat.devices[i] = d;
    }
    let mut i = 0;
    flat.devices.retain(|_| {
        let keep = !drop[i];
        i += 1;
        keep
    });
    (merged, unmerged)
}

/// All fix-ups of an extracted netlist, in order: zero capacitors dropped,
/// the capacitor-only node check, parallel MOSFETs merged.
pub fn apply(flat: &mut Flat, source: &Path) -> Result<Fixups> {
    let mos = |f: &Flat| f.devices.iter().filter(|d| d.is_mos()).count();
    let mos_before = mos(flat);
    let zero_caps_dropped = drop_zero_caps(flat)?;
    check_cap_only_nodes(flat, source)?;
    let (merged_groups, left_unmerged) = merge_parallel(flat);
    Ok(Fixups {
        zero_caps_dropped,
        caps_kept: flat.count(DeviceKind::Capacitor),
        mos_before,
        mos_after: mos(flat),
        merged_groups,
        left_unmerged,
    })
}
