//! Corners as stated records. `config/corners.toml` names each corner napin
//! runs and the model section it simulates; the kit Liberty of the pad at
//! that corner (`<pad>_<corner>.lib`) gives the temperature and every
//! supply. Before any simulation the record is cross-checked: the name's
//! process letters against the model section, the name's temperature
//! against the header's `nom_temperature`, the name's two voltages against
//! the header's `VCCD` and `VDDIO`; a temperature outside -40 to 125 C is
//! refused. Any disagreement is an error naming both values.
use crate::error::{Error, Result};
use crate::model::{Corner, LibHeader};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The temperatures napin runs (the kit's corners span this range).
pub const T_MIN_C: f64 = -40.0;
pub const T_MAX_C: f64 = 125.0;
/// Voltages in a corner name have two decimals; the header must agree to
/// this (V).
const V_TOL: f64 = 1e-6;

/// The default corner of `napin run`.
pub const DEFAULT_CORNER: &str = "tt_tt_025C_1v80_3v30";

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerEntry {
    /// section of `libs.tech/combined/sky130.lib.spice`
    pub model_section: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornersFile {
    pub corner: BTreeMap<String, CornerEntry>,
}

/// What a corner's name says: `<core>_<io>_<T>C_<VCCD>_<VDDIO>[_<variant>]`,
/// e.g. `ff_ff_n40C_1v95_5v50` (n = minus; v = decimal point).
#[derive(Debug, Clone, PartialEq)]
pub struct CornerName {
    pub process_core: String,
    pub process_io: String,
    pub temperature_c: f64,
    pub vccd_v: f64,
    pub vddio_v: f64,
    pub variant: Option<String>,
}

fn name_err(name: &str, msg: impl std::fmt::Display) -> Error {
    Error::Check { check: "corner".into(), msg: format!("corner name `{name}`: {msg} (expected <process>_<process>_<T>C_<VCCD>_<VDDIO>, e.g. tt_tt_025C_1v80_3v30)") }
}

fn volts(name: &str, s: &str) -> Result<f64> {
    let (a, b) = s.split_once('v').ok_or_else(|| name_err(name, format!("`{s}` is not a voltage like 1v80")))?;
    if a.is_empty() || b.is_empty() || !a.chars().chain(b.chars()).all(|c| c.is_ascii_digit()) {
        return Err(name_err(name, format!("`{s}` is not a voltage like 1v80")));
    }
    format!("{a}.{b}").parse().map_err(|_| name_err(name, format!("`{s}` is not a voltage")))
}

impl CornerName {
    pub fn parse(name: &str) -> Result<CornerName> {
        let parts: Vec<&str> = name.split('_').collect();
        if parts.len() < 5 {
            return Err(name_err(name, "too few fields"));
        }
        let proc_ok = |p: &str| p.len() == 2 && p.chars().all(|c| matches!(c, 't' | 'f' | 's'));
        if !proc_ok(parts[0]) || !proc_ok(parts[1]) {
            return Err(name_err(name, format!("`{}_{}` are not process letters (tt, ff, ss, fs, sf)", parts[0], parts[1])));
        }
        let t = parts[2].strip_suffix('C').ok_or_else(|| name_err(name, format!("`{}` is not a temperature like 025C or n40C", parts[2])))?;
        let (neg, digits) = match t.strip_prefix('n') {
            Some(d) => (true, d),
            None => (false, t),
        };
        if digits.is_empty() || !digits.chars().all(|c| c.is_ascii_digit()) {
            return Err(name_err(name, format!("`{}` is not a temperature like 025C or n40C", parts[2])));
        }
        let tv: f64 = digits.parse().map_err(|_| name_err(name, "bad temperature"))?;
        Ok(CornerName {
            process_core: parts[0].to_string(),
            process_io: parts[1].to_string(),
            temperature_c: if neg { -tv } else { tv },
            vccd_v: volts(name, parts[3])?,
            vddio_v: volts(name, parts[4])?,
            variant: if parts.len() > 5 { Some(parts[5..].join("_")) } else { None },
        })
    }
}

/// A corner as run: its record and the kit Liberty header it was checked
/// against.
#[derive(Debug, Clone)]
pub struct CornerRecord {
    pub corner: Corner,
    pub header: LibHeader,
}

fn check_err(corner: &str, msg: impl std::fmt::Display) -> Error {
    Error::Check { check: "corner".into(), msg: format!("{corner}: {msg}") }
}

fn in_range(corner: &str, t: f64, from: &str) -> Result<()> {
    if !(T_MIN_C..=T_MAX_C).contains(&t) {
        return Err(check_err(corner, format!("temperature {t} C ({from}) is outside the range napin runs, {T_MIN_C} to {T_MAX_C} C")));
    }
    Ok(())
}

/// Build and cross-check the record of `name` with model section
/// `model_section`, reading the header of `kit_liberty`.
pub fn record(name: &str, model_section: &str, kit_liberty: &Path) -> Result<CornerRecord> {
    let n = CornerName::parse(name)?;
    in_range(name, n.temperature_c, "from the corner's name")?;
    if n.process_core != n.process_io {
        return Err(check_err(
            name,
            format!(
                "process letters `{}` (core devices) and `{}` (I/O devices) differ: each section of sky130.lib.spice sets one corner for every device, so no model section matches",
                n.process_core, n.process_io
            ),
        ));
    }
    if n.process_core != model_section {
        return Err(check_err(name, format!("the name's process `{}` disagrees with the stated model section `{model_section}`", n.process_core)));
    }
    let header = crate::liberty::header::read_header(kit_liberty)?;
    let hp = header.path.display().to_string();
    in_range(name, header.nom_temperature, &format!("nom_temperature of {hp}"))?;
    if (header.nom_temperature - n.temperature_c).abs() > 1e-9 {
        return Err(check_err(name, format!("the name says {} C, nom_temperature of {hp} says {} C", n.temperature_c, header.nom_temperature)));
    }
    for (supply, v) in [("VCCD", n.vccd_v), ("VDDIO", n.vddio_v)] {
        let hv = header.voltage_map.get(supply).copied().ok_or_else(|| check_err(name, format!("{hp} has no voltage_map(\"{supply}\")")))?;
        if (hv - v).abs() > V_TOL {
            return Err(check_err(name, format!("the name says {supply} = {v} V, voltage_map of {hp} says {hv} V")));
        }
    }
    Ok(CornerRecord {
        corner: Corner {
            name: name.to_string(),
            model_section: model_section.to_string(),
            temperature_c: header.nom_temperature,
            supplies: header.voltage_map.clone(),
            kit_liberty: kit_liberty.to_path_buf(),
        },
        header,
    })
}

/// `<project>/config/corners.toml`.
pub fn corners_file() -> Result<PathBuf> {
    Ok(crate::env::project()?.join("config/corners.toml"))
}

/// The stated corners, by name.
pub fn load(path: &Path) -> Result<BTreeMap<String, CornerEntry>> {
    let text = crate::error::read_to_string(path)?;
    let f: CornersFile = toml::from_str(&text).map_err(|e| Error::Config { path: path.into(), msg: e.to_string() })?;
    for (name, e) in &f.corner {
        let n = CornerName::parse(name).map_err(|err| Error::Config { path: path.into(), msg: err.to_string() })?;
        if n.process_core != e.model_section || n.process_io != e.model_section {
            return Err(Error::Config {
                path: path.into(),
                msg: format!("corner `{name}`: model section `{}` disagrees with the name's process letters `{}_{}`", e.model_section, n.process_core, n.process_io),
            });
        }
    }
    Ok(f.corner)
}

/// The kit Liberty of `pad` at `corner`.
pub fn kit_liberty(pad: &str, corner: &str) -> Result<PathBuf> {
    Ok(crate::env::kit_root()?.join("libs.ref/sky130_fd_io/lib").join(format!("{pad}_{corner}.lib")))
}

/// The record of `corner` for `pad`: the corner must be stated in
/// `config/corners.toml` (the error lists the stated ones) and the kit must
/// ship a Liberty of the pad there.
pub fn resolve(pad: &str, corner: &str) -> Result<CornerRecord> {
    let path = corners_file()?;
    let known = load(&path)?;
    let entry = known.get(corner).ok_or_else(|| {
        Error::Check { check: "corner".into(), msg: format!("unknown corner `{corner}`; corners stated in {}: {}", path.display(), known.keys().cloned().collect::<Vec<_>>().join(", ")) }
    })?;
    let lib = kit_liberty(pad, corner)?;
    if !lib.is_file() {
        return Err(check_err(corner, format!("the kit has no Liberty of {pad} at this corner ({} does not exist)", lib.display())));
    }
    record(corner, &entry.model_section, &lib)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn names_parse() {
        let n = CornerName::parse("ff_ff_n40C_1v95_5v50").unwrap();
        assert_eq!((n.temperature_c, n.vccd_v, n.vddio_v), (-40.0, 1.95, 5.5));
        let n = CornerName::parse("tt_tt_025C_1v80_3v30").unwrap();
        assert_eq!((n.process_core.as_str(), n.temperature_c, n.vccd_v, n.vddio_v, n.variant), ("tt", 25.0, 1.8, 3.3, None));
        let n = CornerName::parse("ss_ss_n40C_1v60_1v65_nointpwr").unwrap();
        assert_eq!(n.variant.as_deref(), Some("nointpwr"));
        for bad in ["tt_tt_025_1v80_3v30", "tt_tt_025C_180_3v30", "xx_tt_025C_1v80_3v30", "tt_tt_025C_1v80", "tt_tt_n_C_1v80_3v30"] {
            assert!(CornerName::parse(bad).is_err(), "{bad}");
        }
    }
}
