//! Everything a run needs before the first deck: the pad's configuration,
//! the kit header and cell, the corner, the flattened netlist, the
//! one-section model copy, and each pin's node and logic levels.
use crate::condition::levels_of_when;
use crate::config::PadConfig;
use crate::error::{Error, Result};
use crate::liberty;
use crate::model::{Corner, LibHeader, PgPin};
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
}

/// Node name for a pin in a deck: brackets become underscores.
pub fn node_of(pin: &str) -> String {
    pin.replace('[', "_").replace(']', "_")
}

pub fn kit_netlist_path() -> PathBuf {
    crate::config::kit_root().join("libs.ref/sky130_fd_io/spice/sky130_fd_io.spice")
}

impl Setup {
    pub fn new(cfg: PadConfig, work: &Path) -> Result<Setup> {
        let lib_path = cfg.kit_liberty_path();
        if !lib_path.exists() {
            return Err(Error::Kit(format!("kit Liberty {} does not exist", lib_path.display())));
        }
        let header = liberty::header::read_header(&lib_path)?;
        let kit_lib = liberty::ast::parse_file(&lib_path)?;
        let cell = liberty::kit::find_cell(&kit_lib, &cfg.pad)?;
        let pg_pins = liberty::kit::pg_pins(cell)?;
        let corner = Corner {
            name: cfg.corner_name()?,
            model_section: cfg.model_section.clone(),
            temperature_c: header.nom_temperature,
            supplies: header.voltage_map.clone(),
        };

        let kit_netlist = kit_netlist_path();
        let nl = netlist::parse::parse_file(&kit_netlist)?;
        let sub = nl
            .subckt(&cfg.pad)
            .ok_or_else(|| Error::Kit(format!("{}: no subckt {}", kit_netlist.display(), cfg.pad)))?;
        let substitutions_file = crate::config::repo_root().join("config/substitutions.toml");
        let subs = netlist::subst::load_substitutions(&substitutions_file)?;
        let flat = netlist::flatten::flatten(&nl, &cfg.pad, &subs)?;
        let flat_text = netlist::write::write_flat_subckt(&flat);
        let flat_netlist = work.join("netlists").join(format!("{}.flat.spice", cfg.pad));
        crate::error::write(&flat_netlist, &flat_text)?;

        let models = crate::models::one_section_copy(&crate::models::combined_lib(), &cfg.model_section, work)?;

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
        Ok(Setup { cfg, header, corner, kit_lib, pins, models, flat_netlist, flat, kit_netlist, substitutions_file, when_levels, work: work.to_path_buf() })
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

    /// The pad instance line: `X_PAD <nodes in subckt order> <pad>`.
    pub fn instance(&self) -> String {
        let mut s = String::from("X_PAD");
        for (i, p) in self.pins.iter().enumerate() {
            if i % 8 == 0 {
                s.push_str("\n+");
            }
            s.push(' ');
            s.push_str(&p.node);
        }
        s.push_str(&format!("\n+ {}", self.cfg.pad));
        s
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

    /// The voltage `pct` % of the way from `lo` to `hi`.
    pub fn level(pct: f64, lo: f64, hi: f64) -> f64 {
        lo + pct / 100.0 * (hi - lo)
    }
}
