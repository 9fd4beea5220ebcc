//! Everything a run needs before the first deck: the pad's configuration,
//! the kit header and cell, the corner, the netlist class and its flat
//! netlist (the kit's plain netlist flattened, or Magic's extraction of
//! the kit's layout with the declared fix-ups), the one-section model
//! copy, and each pin's node and logic levels.
use crate::condition::levels_of_when;
use crate::config::PadConfig;
use crate::corner::CornerRecord;
use crate::error::{Error, Result};
use crate::liberty;
use crate::model::{Corner, LibHeader, NetlistClass, PgPin};
use crate::netlist;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone)]
pub struct PinInfo {
    pub name: String,
    /// PININFO direction of the kit netlist: 'I', 'O' or 'B'
    pub dir: char,
    /// node name used in decks
    pub node: String,
    /// supply pin (pg_pin) or `None` for a signal pin
    pub pg: Option<PgPin>,
    /// signal pins: voltage of the related power and ground pins
    pub v_high: f64,
    pub v_low: f64,
}

pub struct Setup {
    pub cfg: PadConfig,
    pub class: NetlistClass,
    /// the Magic extraction (class `extracted` only)
    pub extraction: Option<crate::extract::Extraction>,
    /// what the fix-ups did (class `extracted` only)
    pub fixups: Option<netlist::fixup::Fixups>,
    /// the netlist the independent check includes as written (the kit's
    /// plain netlist, or Magic's output), the subckt it instantiates and
    /// that subckt's ports in their written order
    pub ref_netlist: PathBuf,
    pub ref_top: String,
    pub ref_ports: Vec<String>,
    /// lines for the `.spiceinit` of every deck of this class
    pub spiceinit: String,
    pub header: LibHeader,
    pub corner: Corner,
    pub kit_lib: liberty::ast::Group,
    pub pins: Vec<PinInfo>,
    pub models: PathBuf,
    pub flat_netlist: PathBuf,
    pub flat: netlist::flatten::Flat,
    pub kit_netlist: PathBuf,
    pub substitutions_file: PathBuf,
    /// pin levels set by the arc's `when`
    pub when_levels: BTreeMap<String, u8>,
    pub work: PathBuf,
    /// pins whose capacitance this run measures (empty: every configured
    /// pin); the arc's pins are always measured
    pub only_pins: Vec<String>,
}

/// Node name for a pin in a deck: brackets become underscores.
pub fn node_of(pin: &str) -> String {
    pin.replace('[', "_").replace(']', "_")
}

pub fn kit_netlist_path() -> Result<PathBuf> {
    Ok(crate::env::kit_root()?.join("libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"))
}

/// The ports of `.subckt name` as written in `path`, by a plain text scan
/// (continuation lines joined; independent of napin's netlist reader, for
/// the reference decks).
pub fn subckt_ports_by_text(path: &Path, name: &str) -> Result<Vec<String>> {
    let text = crate::error::read_to_string(path)?;
    let mut ports: Option<Vec<String>> = None;
    for (i, line) in text.lines().enumerate() {
        let t = line.trim();
        if let Some(p) = ports.as_mut() {
            match t.strip_prefix('+') {
                Some(rest) => {
                    p.extend(rest.split_whitespace().take_while(|w| !w.contains('=')).map(String::from));
                    continue;
                }
                None => return Ok(ports.unwrap_or_default()),
            }
        }
        let mut w = t.split_whitespace();
        if w.next().map(|k| k.eq_ignore_ascii_case(".subckt")).unwrap_or(false) && w.next().map(|n| n.eq_ignore_ascii_case(name)).unwrap_or(false) {
            let p: Vec<String> = w.take_while(|x| !x.contains('=') && !x.eq_ignore_ascii_case("params:")).map(String::from).collect();
            if p.is_empty() && !text.lines().nth(i + 1).map(|l| l.trim_start().starts_with('+')).unwrap_or(false) {
                return Err(Error::parse(path, i + 1, format!(".subckt {name} has no ports")));
            }
            ports = Some(p);
        }
    }
    ports.ok_or_else(|| Error::Kit(format!("{}: no .subckt {name}", path.display())))
}

/// Every pin that the capacitance settings name (measured pins, the
/// states' levels and loads) must be a pin of the pad: an unknown one is an
/// error naming the setting.
pub fn check_cap_pins(cfg: &PadConfig, pins: &[PinInfo]) -> Result<()> {
    let known = |k: &str| pins.iter().any(|p| p.name == k);
    let bad = |what: String| Error::Config { path: cfg.path.clone(), msg: format!("{what} is not a pin of {}", cfg.pad) };
    for k in cfg.capacitance.pins.keys() {
        if !known(k) {
            return Err(bad(format!("capacitance.pins: `{k}`")));
        }
    }
    for (name, st) in &cfg.capacitance.states {
        for k in st.levels.keys() {
            if !known(k) {
                return Err(bad(format!("capacitance.states.{name}.levels: `{k}`")));
            }
        }
        for k in st.loads_f.keys() {
            if !known(k) {
                return Err(bad(format!("capacitance.states.{name}.loads_f: `{k}`")));
            }
        }
    }
    Ok(())
}

impl Setup {
    /// Everything for `cfg`'s pad at the checked corner `rec` (see
    /// [`crate::corner::resolve`]) on netlist class `class`.
    pub fn new(cfg: PadConfig, rec: &CornerRecord, class: NetlistClass, work: &Path) -> Result<Setup> {
        let lib_path = rec.corner.kit_liberty.clone();
        let header = rec.header.clone();
        let kit_lib = liberty::ast::parse_file(&lib_path)?;
        let cell = liberty::kit::find_cell(&kit_lib, &cfg.pad)?;
        let pg_pins = liberty::kit::pg_pins(cell)?;
        let corner: Corner = rec.corner.clone();

        let kit_netlist = kit_netlist_path()?;
        let nl = netlist::parse::parse_file(&kit_netlist)?;
        let sub = nl
            .subckt(&cfg.pad)
            .ok_or_else(|| Error::Kit(format!("{}: no subckt {}", kit_netlist.display(), cfg.pad)))?;
        let substitutions_file = crate::env::project()?.join("config/substitutions.toml");
        let subs = netlist::subst::load_substitutions(&substitutions_file)?;
        let (flat, extraction, fixups, ref_netlist, ref_top, spiceinit) = match class {
            NetlistClass::Plain => {
                let flat = netlist::flatten::flatten(&nl, &cfg.pad, &subs)?;
                (flat, None, None, kit_netlist.clone(), cfg.pad.clone(), String::new())
            }
            NetlistClass::Extracted => {
                let req = crate::extract::ExtractRequest::for_kit(&cfg.pad, cfg.extracted.style())?;
                let ex = crate::extract::extract(&req, work)?;
                let enl = netlist::parse::parse_file(&ex.netlist)?;
                let mut flat = netlist::flatten::flatten(&enl, &ex.flat_cell, &subs)?;
                let fx = netlist::fixup::apply(&mut flat, &ex.netlist)?;
                let (net, top) = (ex.netlist.clone(), ex.flat_cell.clone());
                (flat, Some(ex), Some(fx), net, top, cfg.extracted.spiceinit.clone())
            }
        };
        let flat_text = netlist::write::write_flat_subckt(&flat);
        let flat_netlist = work.join("netlists").join(format!("{}.{}.flat.spice", cfg.pad, class.name()));
        crate::error::write(&flat_netlist, &flat_text)?;
        let ref_ports = subckt_ports_by_text(&ref_netlist, &ref_top)?;
        // the simulated netlist's ports are the kit cell's pins, by name
        let mut a: Vec<String> = flat.pins.clone();
        let mut b: Vec<String> = sub.pins.clone();
        a.sort();
        b.sort();
        if a != b {
            return Err(Error::Kit(format!(
                "{} netlist of {} ({}) has ports {:?}, the kit netlist's subckt has {:?}",
                class.name(),
                cfg.pad,
                ref_netlist.display(),
                a,
                b
            )));
        }

        let models = crate::models::one_section_copy(&crate::models::combined_lib()?, &corner.model_section, work)?;

        // pins in subckt order, with their levels read from the kit Liberty
        let volts_of_pg = |pg: &str| -> Result<f64> {
            let p = pg_pins
                .iter()
                .find(|p| p.name == pg)
                .ok_or_else(|| Error::Kit(format!("{}: cell {} has no pg_pin {pg}", lib_path.display(), cfg.pad)))?;
            header.voltage_map.get(&p.voltage_name).copied().ok_or_else(|| Error::Attr {
                path: lib_path.clone(),
                attr: format!("voltage_map(\"{}\")", p.voltage_name),
                msg: "missing".into(),
            })
        };
        let mut pins = Vec::new();
        for p in &sub.pins {
            let dir = *sub.pininfo.get(p).ok_or_else(|| Error::Kit(format!("{}: pin {p} of {} has no PININFO", kit_netlist.display(), cfg.pad)))?;
            if let Some(pg) = pg_pins.iter().find(|g| &g.name == p) {
                let v = volts_of_pg(&pg.name)?;
                pins.push(PinInfo { name: p.clone(), dir, node: node_of(p), pg: Some(pg.clone()), v_high: v, v_low: v });
            } else {
                let d = liberty::kit::pin_decl(cell, p)?;
                pins.push(PinInfo {
                    name: p.clone(),
                    dir,
                    node: node_of(p),
                    pg: None,
                    v_high: volts_of_pg(&d.related_power_pin)?,
                    v_low: volts_of_pg(&d.related_ground_pin)?,
                });
            }
        }
        let when_levels = levels_of_when(&cfg.arc.when)?;
        for k in when_levels.keys().chain(cfg.static_pins.keys()).chain(cfg.termination.keys()) {
            if !pins.iter().any(|p| &p.name == k) {
                return Err(Error::Config { path: cfg.path.clone(), msg: format!("pin `{k}` is not a pin of {}", cfg.pad) });
            }
        }
        check_cap_pins(&cfg, &pins)?;
        Ok(Setup {
            cfg,
            class,
            extraction,
            fixups,
            ref_netlist,
            ref_top,
            ref_ports,
            spiceinit,
            header,
            corner,
            kit_lib,
            pins,
            models,
            flat_netlist,
            flat,
            kit_netlist,
            substitutions_file,
            when_levels,
            work: work.to_path_buf(),
            only_pins: Vec::new(),
        })
    }

    /// Measure only these pins' capacitance (and the arc's pins); each must
    /// be one of `capacitance.pins`.
    pub fn select_pins(&mut self, pins: &[String]) -> Result<()> {
        self.cfg.check_pins(pins)?;
        self.only_pins = pins.to_vec();
        Ok(())
    }

    /// Whether this run measures `pin`'s capacitance.
    pub fn pin_selected(&self, pin: &str) -> bool {
        self.only_pins.is_empty() || pin == self.cfg.arc.pin || pin == self.cfg.arc.related_pin || self.only_pins.iter().any(|p| p == pin)
    }

    /// The level of input `pin` in a deck with `levels` over the arc's
    /// `when` and the static pins; a terminated pin and a pin that is not
    /// an input (no level) are 0.
    pub fn level_in(&self, pin: &str, levels: &BTreeMap<String, u8>) -> Result<u8> {
        if let Some(l) = levels.get(pin).or_else(|| self.when_levels.get(pin)).copied().or_else(|| self.cfg.static_pins.get(pin).map(|s| s.value)) {
            return Ok(l);
        }
        // a terminated pin, or a pin that is not an input (PAD), starts low
        if self.cfg.termination.contains_key(pin) || self.pin(pin)?.dir != 'I' {
            return Ok(0);
        }
        Err(Error::Config { path: self.cfg.path.clone(), msg: format!("pin {pin} gets no level (not in the state, the arc's when, static or termination)") })
    }

    pub fn pin(&self, name: &str) -> Result<&PinInfo> {
        self.pins.iter().find(|p| p.name == name).ok_or_else(|| Error::Kit(format!("{} has no pin {name}", self.cfg.pad)))
    }

    /// Supply sources, static and mode pins, terminations, for a deck in
    /// which the pins in `driven` are driven by the deck itself. `levels`
    /// overrides the arc's `when` and the static values. Every input pin
    /// must get a level from somewhere; an input left over is an error.
    pub fn bias(&self, levels: &BTreeMap<String, u8>, driven: &[&str]) -> Result<String> {
        let mut out = String::new();
        for p in &self.pins {
            if driven.contains(&p.name.as_str()) {
                continue;
            }
            if let Some(pg) = &p.pg {
                out.push_str(&format!("V_{} {} 0 {}  $ pg_pin {} ({})\n", p.node, p.node, crate::deck::num(p.v_high), pg.name, pg.voltage_name));
                continue;
            }
            let level = levels
                .get(&p.name)
                .or_else(|| self.when_levels.get(&p.name))
                .copied()
                .or_else(|| self.cfg.static_pins.get(&p.name).map(|s| s.value));
            if let Some(l) = level {
                let v = if l == 1 { p.v_high } else { p.v_low };
                out.push_str(&format!("V_{} {} 0 {}  $ logic {l}\n", p.node, p.node, crate::deck::num(v)));
                continue;
            }
            if let Some(t) = self.cfg.termination.get(&p.name) {
                out.push_str(&format!("R_{} {} 0 {}\n", p.node, p.node, crate::deck::num(t.resistor_to_ground_ohm)));
                continue;
            }
            if p.dir == 'I' {
                return Err(Error::Config { path: self.cfg.path.clone(), msg: format!("input pin {} gets no level (not in the arc's when, static or termination)", p.name) });
            }
            // outputs and inout pins tied inside the pad (PAD_A_*) stay open
        }
        Ok(out)
    }

    /// The pad instance line of napin's decks: `X_PAD <nodes> <subckt>`,
    /// each port of the flat netlist's subckt mapped to its deck node by
    /// name (never by position: the layout's port order is not the
    /// schematic's).
    pub fn instance(&self) -> Result<String> {
        self.instance_of(&self.flat.pins, &self.flat.top)
    }

    /// The instance line of the reference decks, for the netlist they
    /// include as written.
    pub fn ref_instance(&self) -> Result<String> {
        self.instance_of(&self.ref_ports, &self.ref_top)
    }

    fn instance_of(&self, ports: &[String], subckt: &str) -> Result<String> {
        let mut s = String::from("X_PAD");
        for (i, port) in ports.iter().enumerate() {
            let p = self
                .pins
                .iter()
                .find(|p| &p.name == port)
                .ok_or_else(|| Error::Kit(format!("subckt {subckt}: port {port} is not a pin of {}", self.cfg.pad)))?;
            if i % 8 == 0 {
                s.push_str("\n+");
            }
            s.push(' ');
            s.push_str(&p.node);
        }
        if ports.len() != self.pins.len() {
            return Err(Error::Kit(format!("subckt {subckt} has {} ports, {} has {} pins", ports.len(), self.cfg.pad, self.pins.len())));
        }
        s.push_str(&format!("\n+ {subckt}"));
        Ok(s)
    }

    /// Slew thresholds as fractions, for an edge of the given direction.
    pub fn slew_fracs(&self, rise: bool) -> (f64, f64) {
        let h = &self.header;
        if rise {
            (h.slew_lower_threshold_pct_rise / 100.0, h.slew_upper_threshold_pct_rise / 100.0)
        } else {
            (h.slew_lower_threshold_pct_fall / 100.0, h.slew_upper_threshold_pct_fall / 100.0)
        }
    }

    /// 0-100 % ramp time of a source whose Liberty transition is `slew_s`:
    /// the threshold-to-threshold time is `slew_s * slew_derate_from_library`,
    /// between the rise or the fall slew thresholds.
    pub fn ramp_of_slew(&self, slew_s: f64, rise: bool) -> f64 {
        let (lo, hi) = self.slew_fracs(rise);
        slew_s * self.header.slew_derate_from_library / (hi - lo)
    }

    /// The 0-100 % ramp of the capacitance decks whose values go to
    /// Liberty: the ramp of the Liberty transition
    /// [`PadConfig::liberty_cap_transition_s`]. One ramp serves both edges,
    /// so the header's rise and fall slew thresholds must give the same
    /// ramp; otherwise this is an error.
    pub fn liberty_cap_ramp_s(&self) -> Result<f64> {
        let t = self.cfg.liberty_cap_transition_s();
        let (r, f) = (self.ramp_of_slew(t, true), self.ramp_of_slew(t, false));
        if (r - f).abs() > 1e-9 * r {
            return Err(Error::Check { check: "capacitance".into(), msg: format!("the header's rise and fall slew thresholds give ramps {r:e} and {f:e} s for the transition {t:e} s; one ramp per deck is built") });
        }
        Ok(r)
    }

    /// The voltage `pct` % of the way from `lo` to `hi`.
    pub fn level(pct: f64, lo: f64, hi: f64) -> f64 {
        lo + pct / 100.0 * (hi - lo)
    }
}

impl crate::reference::RefInputs {
    /// The reference's inputs for this run: Setup's plain data (no method
    /// of Setup is called and its pins are not read), and for each measured
    /// pin the first-stage nodes to hold, from napin's netlist reader on the
    /// flat netlist (`netlist::stage`), as deck node names `X_PAD.<net>`.
    pub fn from_setup(s: &Setup) -> Result<crate::reference::RefInputs> {
        let cap_pins = &s.cfg.capacitance.pins;
        let pins: Vec<String> = cap_pins
            .keys()
            .filter(|p| s.only_pins.is_empty() || s.only_pins.contains(p) || **p == s.cfg.arc.pin || **p == s.cfg.arc.related_pin)
            .cloned()
            .collect();
        let mut held = BTreeMap::new();
        for p in &pins {
            let fs = netlist::stage::first_stage(&s.flat, p)?;
            let nets = netlist::stage::held_nets(&s.flat, &fs);
            held.insert(p.clone(), nets.iter().map(|n| format!("X_PAD.{n}")).collect());
        }
        Ok(crate::reference::RefInputs {
            cfg: s.cfg.clone(),
            kit_lib: s.kit_lib.clone(),
            header: s.header.clone(),
            temperature_c: s.corner.temperature_c,
            models: s.models.clone(),
            netlist: s.ref_netlist.clone(),
            top: s.ref_top.clone(),
            substitutions_file: s.substitutions_file.clone(),
            spiceinit: s.spiceinit.clone(),
            work: s.work.clone(),
            class: s.class,
            held,
            pins,
        })
    }
}
