//! The pad's ports as the reference decks see them: the ports of the top
//! subckt of the netlist as written (a text scan), each one's supply
//! voltage or logic levels from the kit Liberty (a signal pin's
//! `related_power_pin` / `related_ground_pin`, each pg_pin's
//! `voltage_name`, the header's `voltage_map`), and the bias lines and the
//! instance line of a deck.
use crate::config::PadConfig;
use crate::deck::num;
use crate::error::{Error, Result};
use crate::liberty::{ast::Group, kit};
use crate::model::LibHeader;
use std::collections::BTreeMap;
use std::path::Path;

/// One port of the pad.
#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    /// the deck node it is wired to
    pub node: String,
    pub kind: PortKind,
}

#[derive(Debug, Clone, PartialEq)]
pub enum PortKind {
    /// a pg_pin: its `voltage_name` and that voltage
    Supply { voltage_name: String, volts: f64 },
    /// a signal pin: its Liberty direction and logic levels
    Signal { direction: String, v_low: f64, v_high: f64 },
}

impl Port {
    /// (low, high) of a signal pin; an error for a supply.
    pub fn levels(&self) -> Result<(f64, f64)> {
        match &self.kind {
            PortKind::Signal { v_low, v_high, .. } => Ok((*v_low, *v_high)),
            PortKind::Supply { .. } => Err(Error::Check { check: "reference".into(), msg: format!("{} is a supply pin, not a signal", self.name) }),
        }
    }
    pub fn is_input(&self) -> bool {
        matches!(&self.kind, PortKind::Signal { direction, .. } if direction == "input")
    }
}

/// The deck node of a pin: brackets of a bus bit become underscores
/// (`DM[2]` -> `DM_2_`).
pub fn node_name(pin: &str) -> String {
    pin.chars().map(|c| if c == '[' || c == ']' { '_' } else { c }).collect()
}

/// The ports of `.subckt <top>` in `path` as written, by a text scan:
/// continuation lines (`+`) joined, parameters (`name=value`, `params:`)
/// dropped. No such subckt, or one with no port, is an error naming the
/// file (and the line).
pub fn subckt_ports(path: &Path, top: &str) -> Result<Vec<String>> {
    let text = crate::error::read_to_string(path)?;
    let lines: Vec<&str> = text.lines().collect();
    for (i, line) in lines.iter().enumerate() {
        let mut w = line.split_whitespace();
        let is_sub = w.next().map(|k| k.eq_ignore_ascii_case(".subckt")).unwrap_or(false);
        if !is_sub || !w.next().map(|n| n.eq_ignore_ascii_case(top)).unwrap_or(false) {
            continue;
        }
        let mut words: Vec<String> = w.map(String::from).collect();
        for next in &lines[i + 1..] {
            match next.trim_start().strip_prefix('+') {
                Some(rest) => words.extend(rest.split_whitespace().map(String::from)),
                None => break,
            }
        }
        let ports: Vec<String> = words.into_iter().take_while(|x| !x.contains('=') && !x.eq_ignore_ascii_case("params:")).collect();
        if ports.is_empty() {
            return Err(Error::parse(path, i + 1, format!(".subckt {top} has no ports")));
        }
        return Ok(ports);
    }
    Err(Error::Kit(format!("{}: no .subckt {top}", path.display())))
}

/// Each port of `ports` (the netlist's order) as a supply or a signal pin
/// of the kit cell `cell`, with its voltages from `header`. A port that is
/// neither a pg_pin nor a pin of the cell is an error, and so is a pin of
/// the cell that is not a port.
pub fn pad_ports(cell: &Group, header: &LibHeader, ports: &[String]) -> Result<Vec<Port>> {
    let lib = cell.path().display().to_string();
    let volts_of = |voltage_name: &str| -> Result<f64> {
        header.voltage_map.get(voltage_name).copied().ok_or_else(|| Error::Kit(format!("{lib}: voltage_map has no \"{voltage_name}\"")))
    };
    let pgs = kit::pg_pins(cell)?;
    let pg_volts = |pg: &str| -> Result<f64> {
        let p = pgs.iter().find(|p| p.name == pg).ok_or_else(|| Error::Kit(format!("{lib}: cell {} has no pg_pin {pg}", cell.name().unwrap_or("?"))))?;
        volts_of(&p.voltage_name)
    };
    let mut out = Vec::new();
    for name in ports {
        let node = node_name(name);
        if let Some(p) = pgs.iter().find(|p| &p.name == name) {
            out.push(Port { name: name.clone(), node, kind: PortKind::Supply { voltage_name: p.voltage_name.clone(), volts: volts_of(&p.voltage_name)? } });
            continue;
        }
        let d = kit::pin_decl(cell, name)?;
        out.push(Port { name: name.clone(), node, kind: PortKind::Signal { direction: d.direction.clone(), v_low: pg_volts(&d.related_ground_pin)?, v_high: pg_volts(&d.related_power_pin)? } });
    }
    let (pins, buses) = kit::all_pins(cell)?;
    for p in pins.iter().chain(buses.iter().flat_map(|b| b.pins.iter())).map(|p| &p.name).chain(pgs.iter().map(|p| &p.name)) {
        if !ports.contains(p) {
            return Err(Error::Kit(format!("{lib}: pin {p} of cell {} is not a port of the netlist's subckt", cell.name().unwrap_or("?"))));
        }
    }
    Ok(out)
}

pub fn port<'a>(ports: &'a [Port], name: &str) -> Result<&'a Port> {
    ports.iter().find(|p| p.name == name).ok_or_else(|| Error::Kit(format!("the pad has no pin {name}")))
}

/// The logic levels of a deck: `state` (a capacitance state's levels)
/// over the arc's `when` over the `[static]` pins.
pub fn logic_levels(cfg: &PadConfig, state: Option<&BTreeMap<String, u8>>) -> Result<BTreeMap<String, u8>> {
    let mut m: BTreeMap<String, u8> = cfg.static_pins.iter().map(|(k, v)| (k.clone(), v.value)).collect();
    for (k, v) in crate::condition::levels_of_when(&cfg.arc.when)? {
        m.insert(k, v);
    }
    if let Some(s) = state {
        for (k, v) in s {
            m.insert(k.clone(), *v);
        }
    }
    for (k, v) in &m {
        if *v > 1 {
            return Err(Error::Config { path: cfg.path.clone(), msg: format!("level of {k} is {v}, not 0 or 1") });
        }
    }
    Ok(m)
}

/// Whether a measured pin starts at its high level: its logic level if it
/// has one; low if it is terminated or not an input; an input with no
/// level is an error.
pub fn starts_high(p: &Port, levels: &BTreeMap<String, u8>, terminated: bool) -> Result<bool> {
    match levels.get(&p.name) {
        Some(l) => Ok(*l == 1),
        None if terminated || !p.is_input() => Ok(false),
        None => Err(Error::Check { check: "reference".into(), msg: format!("input pin {} gets no level", p.name) }),
    }
}

/// The deck's sources for every port not in `driven`: each supply at its
/// voltage, each signal pin with a level at its low or high voltage, each
/// terminated pin through its resistor to ground; other outputs and inout
/// pins stay open. An input pin with none of these is an error.
pub fn bias_lines(ports: &[Port], levels: &BTreeMap<String, u8>, termination: &BTreeMap<String, f64>, driven: &[&str]) -> Result<String> {
    let mut s = String::new();
    for p in ports {
        if driven.contains(&p.name.as_str()) {
            continue;
        }
        match &p.kind {
            PortKind::Supply { voltage_name, volts } => s.push_str(&format!("VB_{} {} 0 {}  $ supply {voltage_name}\n", p.node, p.node, num(*volts))),
            PortKind::Signal { v_low, v_high, direction } => {
                if let Some(l) = levels.get(&p.name) {
                    s.push_str(&format!("VB_{} {} 0 {}  $ logic {l}\n", p.node, p.node, num(if *l == 1 { *v_high } else { *v_low })));
                } else if let Some(r) = termination.get(&p.name) {
                    s.push_str(&format!("RB_{} {} 0 {}  $ termination\n", p.node, p.node, num(*r)));
                } else if direction == "input" {
                    return Err(Error::Check { check: "reference".into(), msg: format!("input pin {} gets no level (no state level, not in the arc's when, not static, not terminated)", p.name) });
                }
            }
        }
    }
    for k in levels.keys().chain(termination.keys()) {
        port(ports, k)?;
    }
    Ok(s)
}

/// `X_PAD <nodes in the subckt's port order> <top>`.
pub fn instance_line(ports: &[Port], top: &str) -> String {
    let mut s = String::from("X_PAD");
    for (i, p) in ports.iter().enumerate() {
        if i % 8 == 0 {
            s.push_str("\n+");
        }
        s.push(' ');
        s.push_str(&p.node);
    }
    s.push_str(&format!("\n+ {top}"));
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn bus_bits_become_node_names() {
        assert_eq!(node_name("DM[2]"), "DM_2_");
        assert_eq!(node_name("PAD"), "PAD");
    }
    #[test]
    fn ports_are_read_across_continuation_lines() {
        let dir = std::env::temp_dir().join(format!("napin-ref-ports-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let f = dir.join("a.spice");
        std::fs::write(&f, "* x\n.subckt other A B\n.ends\n.SUBCKT top P1 P2\n+ P3 w=1\nM1 a b c d n\n.ends\n.subckt bare\n.ends\n").unwrap();
        assert_eq!(subckt_ports(&f, "top").unwrap(), ["P1", "P2", "P3"]);
        assert!(subckt_ports(&f, "bare").unwrap_err().to_string().contains(":8:"));
        assert!(subckt_ports(&f, "none").is_err());
        std::fs::remove_dir_all(&dir).ok();
    }
    fn sig(name: &str, dir: &str, hi: f64) -> Port {
        Port { name: name.into(), node: node_name(name), kind: PortKind::Signal { direction: dir.into(), v_low: 0.0, v_high: hi } }
    }
    #[test]
    fn bias_sets_levels_terminations_and_refuses_a_floating_input() {
        let ports = vec![
            Port { name: "VDD".into(), node: "VDD".into(), kind: PortKind::Supply { voltage_name: "VCCD".into(), volts: 1.8 } },
            sig("A", "input", 1.8),
            sig("B", "input", 3.3),
            sig("BUS", "inout", 3.3),
            sig("Y", "output", 1.8),
        ];
        let lv: BTreeMap<String, u8> = [("A".to_string(), 1u8), ("B".to_string(), 0)].into();
        let term: BTreeMap<String, f64> = [("BUS".to_string(), 1e6)].into();
        let b = bias_lines(&ports, &lv, &term, &[]).unwrap();
        assert!(b.contains("VB_VDD VDD 0 1.800000000e0") && b.contains("VB_A A 0 1.800000000e0") && b.contains("VB_B B 0 0.000000000e0"), "{b}");
        assert!(b.contains("RB_BUS BUS 0 1.000000000e6") && !b.contains(" Y "), "{b}");
        // a driven pin gets no bias line
        assert!(!bias_lines(&ports, &lv, &term, &["A"]).unwrap().contains("VB_A"));
        // an input with no level fails
        let lv2: BTreeMap<String, u8> = [("A".to_string(), 1u8)].into();
        assert!(bias_lines(&ports, &lv2, &term, &[]).unwrap_err().to_string().contains("B gets no level"));
        // a level for a pin the pad lacks fails
        let lv3: BTreeMap<String, u8> = [("A".to_string(), 1u8), ("B".to_string(), 0), ("NOPE".to_string(), 0)].into();
        assert!(bias_lines(&ports, &lv3, &term, &[]).is_err());
        assert!(starts_high(&ports[1], &lv, false).unwrap());
        assert!(!starts_high(&ports[3], &lv, true).unwrap());
        assert!(starts_high(&ports[2], &BTreeMap::new(), false).is_err());
    }
}
