//! First-stage devices on a pin of a flattened pad.
use super::flatten::{is_pr_res_model, Device, DeviceKind, Flat};
use crate::error::{Error, Result};
use serde::{Deserialize, Serialize};
use std::collections::{HashMap, HashSet, VecDeque};

/// How many non-metal resistors in series [`first_stage`] follows from a
/// pin; metal resistors (the kit's straps and shorts) do not count. On
/// sky130_fd_io__top_gpiov2 PAD, depth 1 reaches the input receiver's gates
/// behind the sky130_fd_io__res250only_small ESD resistor, depth 3 the
/// strong-slow driver and depth 4 the weak driver drains; depths 5 to 10
/// reach no further device.
pub const RES_DEPTH: usize = 4;

/// A metal resistor: an `R` line with a sky130_fd_pr metal model.
fn is_metal(d: &Device) -> bool {
    d.element == 'R' && is_pr_res_model(&d.reference)
}

/// The devices that a pin sees first.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct FirstStage {
    /// the pin as the flat netlist spells it
    pub pin: String,
    /// the pin's net, then nets reached from it only through resistors
    /// (at most [`RES_DEPTH`] non-metal ones in series), nearest first;
    /// another top pin ends a path and is not listed
    pub nets: Vec<String>,
    /// indices into `Flat::devices`: MOSFETs whose gate is on `nets`
    pub gate_devices: Vec<usize>,
    /// MOSFETs with drain or source on `nets`
    pub diffusion_devices: Vec<usize>,
    /// resistors with a terminal on `nets`
    pub resistors: Vec<usize>,
}

/// The first-stage devices on top pin `pin` of `flat`, following series
/// resistors up to [`RES_DEPTH`] non-metal ones deep.
pub fn first_stage(flat: &Flat, pin: &str) -> Result<FirstStage> {
    first_stage_depth(flat, pin, RES_DEPTH)
}

/// [`first_stage`] with an explicit depth (0: the pin's net and what metal
/// resistors tie to it).
pub fn first_stage_depth(flat: &Flat, pin: &str, depth: usize) -> Result<FirstStage> {
    let check = || format!("first stage of {}", flat.top);
    let pin_name = flat
        .pin(pin)
        .ok_or_else(|| Error::Check { check: check(), msg: format!("{} has no pin {pin}", flat.top) })?
        .to_string();
    let other_pins: HashSet<String> =
        flat.pins.iter().filter(|p| **p != pin_name).map(|p| p.to_ascii_lowercase()).collect();
    let is_res = |k: DeviceKind| k == DeviceKind::Resistor;

    // 0-1 breadth-first search: a metal resistor (an `R` line with a
    // sky130_fd_pr metal model, as the kit writes its straps and shorts)
    // costs 0, any other resistor costs 1.
    let mut adj: HashMap<String, Vec<(String, usize)>> = HashMap::new();
    for d in flat.devices.iter().filter(|d| is_res(d.kind) && d.nodes.len() >= 2) {
        // the two resistor ends; a third terminal is the body
        let (a, b) = (d.nodes[0].to_ascii_lowercase(), d.nodes[1].to_ascii_lowercase());
        let cost = if is_metal(d) { 0 } else { 1 };
        adj.entry(a.clone()).or_default().push((d.nodes[1].clone(), cost));
        adj.entry(b).or_default().push((d.nodes[0].clone(), cost));
    }
    let mut dist: HashMap<String, usize> = HashMap::new();
    let mut nets: Vec<String> = Vec::new();
    let mut queue: VecDeque<(String, usize)> = VecDeque::from([(pin_name.clone(), 0)]);
    while let Some((net, dn)) = queue.pop_front() {
        let key = net.to_ascii_lowercase();
        if dist.contains_key(&key) {
            continue;
        }
        dist.insert(key.clone(), dn);
        nets.push(net);
        for (to, cost) in adj.get(&key).map(|v| v.as_slice()).unwrap_or(&[]) {
            let tkey = to.to_ascii_lowercase();
            let dt = dn + cost;
            if dt > depth || to == "0" || other_pins.contains(&tkey) || dist.contains_key(&tkey) {
                continue;
            }
            if *cost == 0 {
                queue.push_front((to.clone(), dt));
            } else {
                queue.push_back((to.clone(), dt));
            }
        }
    }
    let seen: HashSet<String> = dist.into_keys().collect();

    let on = |n: &str| seen.contains(&n.to_ascii_lowercase());
    let mut gate_devices = Vec::new();
    let mut diffusion_devices = Vec::new();
    let mut resistors = Vec::new();
    for (i, d) in flat.devices.iter().enumerate() {
        if let Some((dr, g, s, _b)) = d.dgsb() {
            if on(g) {
                gate_devices.push(i);
            }
            if on(dr) || on(s) {
                diffusion_devices.push(i);
            }
        } else if is_res(d.kind) && d.nodes.iter().take(2).any(|n| on(n)) {
            resistors.push(i);
        }
    }
    if gate_devices.is_empty() && diffusion_devices.is_empty() && resistors.is_empty() {
        return Err(Error::Check { check: check(), msg: format!("pin {pin_name} reaches no device") });
    }
    Ok(FirstStage { pin: pin_name, nets, gate_devices, diffusion_devices, resistors })
}

/// A readable account of a first stage: its nets, then one line per
/// device (role, path, model, W, L, m) for the report.
pub fn describe(flat: &Flat, fs: &FirstStage) -> String {
    let mut out = format!("{} pin {}: nets {}\n", flat.top, fs.pin, fs.nets.join(", "));
    let um = |x: Option<f64>| x.map(|v| format!("{v}")).unwrap_or_else(|| "-".into());
    for (role, list) in [("gate", &fs.gate_devices), ("diffusion", &fs.diffusion_devices), ("resistor", &fs.resistors)]
    {
        for &i in list {
            if let Some(d) = flat.devices.get(i) {
                out.push_str(&format!(
                    "  {role} {} {} W={} L={} m={} ({}:{})\n",
                    d.path,
                    d.reference,
                    um(d.w_um),
                    um(d.l_um),
                    d.m,
                    d.parent,
                    d.line
                ));
            }
        }
    }
    out
}

/// The nets a first stage drives: every drain and source net of the
/// MOSFETs whose gate is on the pin's nets, other than a top pin of the
/// pad (supplies, grounds and signal pins: the deck drives those), ground
/// and the pin's own nets. A stacked stage's inner nets are among them.
/// Holding all of them at their levels keeps the stage from switching:
/// the Miller part of the pin's capacitance is what switching adds.
/// Sorted by name, each once. A pin whose first stage has no gate-connected
/// device (a bus that only reaches transistor channels) drives no net and
/// gets an empty list.
pub fn held_nets(flat: &Flat, fs: &FirstStage) -> Vec<String> {
    let pins: HashSet<String> = flat.pins.iter().map(|p| p.to_ascii_lowercase()).collect();
    let own: HashSet<String> = fs.nets.iter().map(|n| n.to_ascii_lowercase()).collect();
    let mut seen: HashSet<String> = HashSet::new();
    let mut out = Vec::new();
    for &i in &fs.gate_devices {
        if let Some((d, _g, s, _b)) = flat.devices[i].dgsb() {
            for n in [d, s] {
                let k = n.to_ascii_lowercase();
                if k == "0" || pins.contains(&k) || own.contains(&k) || !seen.insert(k) {
                    continue;
                }
                out.push(n.to_string());
            }
        }
    }
    out.sort_by_key(|n| n.to_ascii_lowercase());
    out
}

/// Every net of `flat` (device terminals and pins), lower-cased: what a
/// held net must be one of.
pub fn all_nets(flat: &Flat) -> HashSet<String> {
    let mut s: HashSet<String> = flat.pins.iter().map(|p| p.to_ascii_lowercase()).collect();
    for d in &flat.devices {
        for n in &d.nodes {
            s.insert(n.to_ascii_lowercase());
        }
    }
    s
}
