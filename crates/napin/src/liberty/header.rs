//! Read the header of a Liberty file into `model::LibHeader` (SI units),
//! and spell SI units back as Liberty unit strings for the writer.
use super::ast::{parse_file, parse_number, Group};
use crate::error::{Error, Result};
use crate::model::LibHeader;
use std::collections::BTreeMap;
use std::path::Path;

/// The library-level attributes `read_header` requires, in the order it
/// reads them. `voltage_map` must appear at least once.
pub const REQUIRED_HEADER_ATTRS: &[&str] = &[
    "time_unit",
    "capacitive_load_unit",
    "voltage_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "voltage_map",
];

/// Parse a Liberty file and read its header. A path that does not exist
/// is an `Error::Io` naming the path.
pub fn read_header(path: &Path) -> Result<LibHeader> {
    if !path.is_file() {
        return Err(Error::io(path, std::io::Error::new(std::io::ErrorKind::NotFound, "no such Liberty file")));
    }
    let root = parse_file(path)?;
    header_from_group(&root)
}

/// Read the header from a parsed library group (`path` taken from the group).
pub fn header_from_group(root: &Group) -> Result<LibHeader> {
    let path = root.path().to_path_buf();
    if root.kind != "library" {
        return Err(Error::parse(&path, root.line, format!("top-level group is `{}`, not `library`", root.kind)));
    }
    let library = match root.args.as_slice() {
        [name] if !name.trim().is_empty() => name.clone(),
        _ => return Err(root.attr_error("library", "the library group needs exactly one name")),
    };

    let tu = root.req_simple("time_unit")?;
    let time_unit_s = parse_time_unit(tu).ok_or_else(|| {
        root.attr_error(
            "time_unit",
            format!("line {}: `{tu}` is not a time unit such as \"1ns\" (ps, ns, us)", line_of(root, "time_unit")),
        )
    })?;

    let cap = root
        .complex("capacitive_load_unit")?
        .ok_or_else(|| root.attr_error("capacitive_load_unit", "missing"))?;
    let cap_unit_f = match cap {
        [n, u] => parse_cap_unit(n, u),
        _ => None,
    }
    .ok_or_else(|| {
        root.attr_error(
            "capacitive_load_unit",
            format!(
                "line {}: `({})` is not (number, \"pf\" or \"ff\")",
                line_of(root, "capacitive_load_unit"),
                cap.join(", ")
            ),
        )
    })?;

    let vu = root.req_simple("voltage_unit")?;
    let voltage_unit_v = parse_voltage_unit(vu).ok_or_else(|| {
        root.attr_error(
            "voltage_unit",
            format!("line {}: `{vu}` is not a voltage unit such as \"1V\" or \"1mV\"", line_of(root, "voltage_unit")),
        )
    })?;

    let pct = |name: &str| -> Result<f64> {
        let v = root.attr_f64(name)?;
        if !(0.0..=100.0).contains(&v) {
            return Err(root.attr_error(name, format!("line {}: {v} is not a percentage in [0, 100]", line_of(root, name))));
        }
        Ok(v)
    };
    let input_threshold_pct_rise = pct("input_threshold_pct_rise")?;
    let input_threshold_pct_fall = pct("input_threshold_pct_fall")?;
    let output_threshold_pct_rise = pct("output_threshold_pct_rise")?;
    let output_threshold_pct_fall = pct("output_threshold_pct_fall")?;
    let slew_lower_threshold_pct_rise = pct("slew_lower_threshold_pct_rise")?;
    let slew_lower_threshold_pct_fall = pct("slew_lower_threshold_pct_fall")?;
    let slew_upper_threshold_pct_rise = pct("slew_upper_threshold_pct_rise")?;
    let slew_upper_threshold_pct_fall = pct("slew_upper_threshold_pct_fall")?;
    for (lo, hi, lname, hname) in [
        (
            slew_lower_threshold_pct_rise,
            slew_upper_threshold_pct_rise,
            "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_rise",
        ),
        (
            slew_lower_threshold_pct_fall,
            slew_upper_threshold_pct_fall,
            "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_fall",
        ),
    ] {
        if lo >= hi {
            return Err(root.attr_error(lname, format!("line {}: {lo} is not below {hname} {hi}", line_of(root, lname))));
        }
    }
    let slew_derate_from_library = root.attr_f64("slew_derate_from_library")?;
    if !(slew_derate_from_library > 0.0 && slew_derate_from_library <= 1.0) {
        return Err(root.attr_error(
            "slew_derate_from_library",
            format!(
                "line {}: {slew_derate_from_library} is not in (0, 1]",
                line_of(root, "slew_derate_from_library")
            ),
        ));
    }
    let dmt = root.attr_f64("default_max_transition")?;
    if !(dmt > 0.0) {
        return Err(root.attr_error(
            "default_max_transition",
            format!("line {}: {dmt} is not a positive transition", line_of(root, "default_max_transition")),
        ));
    }
    let nom_process = root.attr_f64("nom_process")?;
    let nom_temperature = root.attr_f64("nom_temperature")?;
    if !(-273.15..=1000.0).contains(&nom_temperature) {
        return Err(root.attr_error(
            "nom_temperature",
            format!("line {}: {nom_temperature} C is not a temperature", line_of(root, "nom_temperature")),
        ));
    }
    let nom_voltage = root.attr_f64("nom_voltage")?;
    if nom_voltage <= 0.0 {
        return Err(root.attr_error(
            "nom_voltage",
            format!("line {}: {nom_voltage} is not a positive voltage", line_of(root, "nom_voltage")),
        ));
    }

    let mut voltage_map = BTreeMap::new();
    for a in root.attrs_named("voltage_map") {
        let args = match &a.value {
            super::ast::AttrValue::Complex(v) => v,
            super::ast::AttrValue::Simple(_) => return Err(root.attr_error("voltage_map", format!("line {}: expected voltage_map (name, volts)", a.line))),
        };
        let (name, v) = match args.as_slice() {
            [n, v] if !n.trim().is_empty() => (n.clone(), parse_number(v)),
            _ => (String::new(), None),
        };
        let v = v.ok_or_else(|| root.attr_error("voltage_map", format!("line {}: `({})` is not (name, volts)", a.line, args.join(", "))))?;
        if voltage_map.insert(name.clone(), v * voltage_unit_v).is_some() {
            return Err(root.attr_error("voltage_map", format!("line {}: `{name}` mapped twice", a.line)));
        }
    }
    if voltage_map.is_empty() {
        return Err(root.attr_error("voltage_map", "missing (no voltage_map entries)"));
    }

    Ok(LibHeader {
        path,
        library,
        time_unit_s,
        cap_unit_f,
        voltage_unit_v,
        input_threshold_pct_rise,
        input_threshold_pct_fall,
        output_threshold_pct_rise,
        output_threshold_pct_fall,
        slew_lower_threshold_pct_rise,
        slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_rise,
        slew_upper_threshold_pct_fall,
        slew_derate_from_library,
        default_max_transition_s: dmt * time_unit_s,
        nom_process,
        nom_temperature,
        nom_voltage: nom_voltage * voltage_unit_v,
        voltage_map,
    })
}

/// The line of the first attribute `name` of `g` (the group's line if none).
fn line_of(g: &Group, name: &str) -> usize {
    g.attrs_named(name).next().map(|a| a.line).unwrap_or(g.line)
}

/// Split `"10ps"` into (10, "ps").
fn split_unit(s: &str) -> Option<(f64, String)> {
    let s = s.trim();
    let k = s.find(|c: char| c.is_ascii_alphabetic())?;
    let n = parse_number(&s[..k])?;
    if n <= 0.0 {
        return None;
    }
    Some((n, s[k..].trim().to_ascii_lowercase()))
}

/// `"1ns"` -> 1e-9 s. Units ps, ns, us.
pub fn parse_time_unit(s: &str) -> Option<f64> {
    let (n, u) = split_unit(s)?;
    let scale = match u.as_str() {
        "ps" => 1e-12,
        "ns" => 1e-9,
        "us" => 1e-6,
        _ => return None,
    };
    Some(n * scale)
}

/// `"1V"` -> 1.0 V, `"1mV"` -> 1e-3 V.
pub fn parse_voltage_unit(s: &str) -> Option<f64> {
    let (n, u) = split_unit(s)?;
    let scale = match u.as_str() {
        "v" => 1.0,
        "mv" => 1e-3,
        _ => return None,
    };
    Some(n * scale)
}

/// `capacitive_load_unit (1.0, "pf")` -> 1e-12 F. Units pf, ff.
pub fn parse_cap_unit(n: &str, u: &str) -> Option<f64> {
    let n = parse_number(n).filter(|n| *n > 0.0)?;
    let scale = match u.trim().to_ascii_lowercase().as_str() {
        "pf" => 1e-12,
        "ff" => 1e-15,
        _ => return None,
    };
    Some(n * scale)
}

/// Spell `x` (in SI) in the unit of `units` whose mantissa lands in [1, 1000).
fn spell(x: f64, units: &[(f64, &str)], what: &str) -> Result<(String, String)> {
    if !(x.is_finite() && x > 0.0) {
        return Err(Error::Config {
            path: "(library header)".into(),
            msg: format!("{what} unit {x:e} is not positive"),
        });
    }
    for &(scale, name) in units {
        let m = x / scale;
        if (1.0 - 1e-9..1000.0 * (1.0 - 1e-12)).contains(&m) {
            return Ok((fmt_num(m), name.to_string()));
        }
    }
    Err(Error::Config {
        path: "(library header)".into(),
        msg: format!("{what} unit {x:e} has no Liberty spelling"),
    })
}

/// 1e-9 -> `"1ns"`.
pub fn time_unit_text(s: f64) -> Result<String> {
    let (m, u) = spell(s, &[(1e-12, "ps"), (1e-9, "ns"), (1e-6, "us")], "time")?;
    Ok(format!("{m}{u}"))
}

/// 1.0 -> `"1V"`.
pub fn voltage_unit_text(v: f64) -> Result<String> {
    let (m, u) = spell(v, &[(1e-3, "mV"), (1.0, "V")], "voltage")?;
    Ok(format!("{m}{u}"))
}

/// 1e-12 -> (`"1"`, `"pf"`).
pub fn cap_unit_args(f: f64) -> Result<(String, String)> {
    spell(f, &[(1e-15, "ff"), (1e-12, "pf")], "capacitance")
}

/// A number with 10 significant digits, trailing zeros dropped; plain
/// decimals for magnitudes 1e-5..1e10, an exponent otherwise.
pub fn fmt_num(x: f64) -> String {
    if x == 0.0 || !x.is_finite() {
        return if x.is_finite() { "0".into() } else { format!("{x}") };
    }
    let e = format!("{x:.9e}");
    let (mant, exp) = match e.split_once('e') {
        Some((m, x)) => (m.to_string(), x.parse::<i32>().unwrap_or(0)),
        None => (e.clone(), 0),
    };
    if (-5..10).contains(&exp) {
        let decimals = (9 - exp).max(0) as usize;
        let s = format!("{x:.decimals$}");
        trim_zeros(&s)
    } else {
        format!("{}e{}", trim_zeros(&mant), exp)
    }
}

fn trim_zeros(s: &str) -> String {
    if s.contains('.') {
        let t = s.trim_end_matches('0').trim_end_matches('.');
        if t == "-0" {
            "0".into()
        } else {
            t.to_string()
        }
    } else {
        s.to_string()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn units() {
        assert_eq!(parse_time_unit("1ns"), Some(1e-9));
        assert_eq!(parse_time_unit("1ps"), Some(1e-12));
        assert_eq!(parse_time_unit("10ps"), Some(10e-12));
        assert_eq!(parse_time_unit("1us"), Some(1e-6));
        assert_eq!(parse_time_unit("1 fortnight"), None);
        assert_eq!(parse_time_unit("ns"), None);
        assert_eq!(parse_time_unit("0ns"), None);
        assert_eq!(parse_cap_unit("1.000000", "pf"), Some(1e-12));
        assert_eq!(parse_cap_unit("1", "ff"), Some(1e-15));
        assert_eq!(parse_cap_unit("1", "parsec"), None);
        assert_eq!(parse_voltage_unit("1V"), Some(1.0));
        assert_eq!(parse_voltage_unit("1mV"), Some(1e-3));
        assert_eq!(time_unit_text(1e-9).unwrap(), "1ns");
        assert_eq!(time_unit_text(1e-12).unwrap(), "1ps");
        assert_eq!(time_unit_text(10e-12).unwrap(), "10ps");
        assert_eq!(time_unit_text(1e-6).unwrap(), "1us");
        assert_eq!(voltage_unit_text(1.0).unwrap(), "1V");
        assert_eq!(voltage_unit_text(1e-3).unwrap(), "1mV");
        assert_eq!(cap_unit_args(1e-12).unwrap(), ("1".to_string(), "pf".to_string()));
        assert_eq!(cap_unit_args(1e-15).unwrap(), ("1".to_string(), "ff".to_string()));
        assert!(time_unit_text(0.0).is_err());
    }

    #[test]
    fn number_format_keeps_ten_digits() {
        assert_eq!(fmt_num(0.0), "0");
        assert_eq!(fmt_num(3.0909335), "3.0909335");
        assert_eq!(fmt_num(1.12721e-3), "0.00112721");
        assert_eq!(fmt_num(3.09e-9 / 1e-9), "3.09");
        assert_eq!(fmt_num(-40.0), "-40");
        assert_eq!(fmt_num(1.234567891234e-12), "1.234567891e-12");
        assert_eq!(fmt_num(551.117), "551.117");
        assert_eq!(fmt_num(9.99999999999), "10");
        for x in [1.0 / 3.0, 2.0 / 3.0 * 1e-7, 123456.789012345, -7.123456789e-3] {
            let back: f64 = fmt_num(x).parse().unwrap();
            assert!(((back - x) / x).abs() < 1e-9, "{x} -> {}", fmt_num(x));
        }
    }
}
