//! Read what napin compares against, and the interface facts it needs,
//! from a kit Liberty (or from a library napin wrote): cells, pins, pin
//! capacitances, timing groups and their tables, in SI units using the
//! header's units. Pin names and directions are read as interface facts;
//! numeric values read here are for comparison only and are never copied
//! into a written library.
use super::ast::{parse_file, parse_number_list, Group};
use super::header::header_from_group;
use crate::error::{Error, Result};
use crate::model::{BusDecl, InputVoltage, LibHeader, OutputVoltage, PgPin, PinDecl, Table2};
use std::path::Path;

/// A parsed Liberty file and its header.
#[derive(Debug, Clone)]
pub struct KitLib {
    pub root: Group,
    pub header: LibHeader,
}

impl KitLib {
    /// Parse `path` and read its header.
    pub fn open(path: &Path) -> Result<KitLib> {
        if !path.is_file() {
            return Err(Error::io(path, std::io::Error::new(std::io::ErrorKind::NotFound, "no such Liberty file")));
        }
        let root = parse_file(path)?;
        let header = header_from_group(&root)?;
        Ok(KitLib { root, header })
    }
}

/// A kit pin's capacitances, farads.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct KitPinCaps {
    pub capacitance_f: Option<f64>,
    pub rise_capacitance_f: Option<f64>,
    pub fall_capacitance_f: Option<f64>,
}

fn kit_err(g: &Group, msg: impl AsRef<str>) -> Error {
    Error::Kit(format!("{}: {}: {}", g.path().display(), g.describe(), msg.as_ref()))
}

/// The `cell (name)` group of a library.
pub fn find_cell<'a>(lib: &'a Group, name: &str) -> Result<&'a Group> {
    let found: Vec<&Group> = lib.groups_of("cell").filter(|c| c.has_name(name)).collect();
    match found.len() {
        1 => Ok(found[0]),
        0 => Err(kit_err(lib, format!("no cell `{name}`"))),
        n => Err(kit_err(lib, format!("cell `{name}` is declared {n} times"))),
    }
}

/// The pin group and, for a bus bit, its bus.
fn pin_and_bus<'a>(cell: &'a Group, pin: &str) -> Result<(&'a Group, Option<&'a Group>)> {
    let mut found: Vec<(&Group, Option<&Group>)> = cell.groups_of("pin").filter(|p| p.has_name(pin)).map(|p| (p, None)).collect();
    for bus in cell.groups_of("bus") {
        found.extend(bus.groups_of("pin").filter(|p| p.has_name(pin)).map(|p| (p, Some(bus))));
    }
    match found.len() {
        1 => Ok(found[0]),
        0 => {
            if cell.groups_of("bus").any(|b| b.has_name(pin)) {
                Err(kit_err(cell, format!("`{pin}` is a bus, not a pin; name one bit such as `{pin}[0]`")))
            } else {
                Err(kit_err(cell, format!("no pin `{pin}`")))
            }
        }
        n => Err(kit_err(cell, format!("pin `{pin}` is declared {n} times"))),
    }
}

/// The `pin (name)` group of a cell, also a bus bit such as `DM[2]` inside `bus (DM)`.
pub fn pin_group<'a>(cell: &'a Group, pin: &str) -> Result<&'a Group> {
    pin_and_bus(cell, pin).map(|(p, _)| p)
}

/// A pin's capacitance, rise_capacitance and fall_capacitance in farads.
pub fn pin_caps(cell: &Group, pin: &str, hdr: &LibHeader) -> Result<KitPinCaps> {
    let g = pin_group(cell, pin)?;
    let f = |name: &str| -> Result<Option<f64>> { Ok(g.opt_f64(name)?.map(|v| v * hdr.cap_unit_f)) };
    Ok(KitPinCaps {
        capacitance_f: f("capacitance")?,
        rise_capacitance_f: f("rise_capacitance")?,
        fall_capacitance_f: f("fall_capacitance")?,
    })
}

/// A pin's limits and the voltage groups it names, SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct KitPinLimits {
    pub max_capacitance_f: Option<f64>,
    pub max_transition_s: Option<f64>,
    pub output_voltage: Option<String>,
    pub input_voltage: Option<String>,
}

/// A pin's `max_capacitance` (farads), `max_transition` (seconds),
/// `output_voltage` and `input_voltage` (group names), as the pin group
/// gives them (`None` where absent; a bus bit does not inherit them). A
/// value given twice, in the complex form, or not a number is an error.
pub fn pin_limits(cell: &Group, pin: &str, hdr: &LibHeader) -> Result<KitPinLimits> {
    let g = pin_group(cell, pin)?;
    Ok(KitPinLimits {
        max_capacitance_f: g.opt_f64("max_capacitance")?.map(|v| v * hdr.cap_unit_f),
        max_transition_s: g.opt_f64("max_transition")?.map(|v| v * hdr.time_unit_s),
        output_voltage: g.simple("output_voltage")?.map(String::from),
        input_voltage: g.simple("input_voltage")?.map(String::from),
    })
}

/// The four attributes of one library-level voltage group, in SI units,
/// read strictly: one name, exactly these attributes once each, numbers,
/// no child group.
fn voltage_group(g: &Group, attrs: [&str; 4], hdr: &LibHeader) -> Result<(String, [f64; 4])> {
    let name = match g.args.as_slice() {
        [n] if !n.trim().is_empty() => n.clone(),
        _ => return Err(g.attr_error(&g.kind, "the group needs exactly one name")),
    };
    if let Some(a) = g.attrs.iter().find(|a| !attrs.contains(&a.name.as_str())) {
        return Err(g.attr_error(&a.name, format!("line {}: not one of {}", a.line, attrs.join(", "))));
    }
    if let Some(c) = g.groups.first() {
        return Err(g.attr_error(&c.kind, format!("line {}: a group inside {}", c.line, g.describe_short())));
    }
    let mut v = [0.0; 4];
    for (k, a) in attrs.iter().enumerate() {
        v[k] = g.attr_f64(a)? * hdr.voltage_unit_v;
    }
    Ok((name, v))
}

/// Every library-level `output_voltage` group (volts), in file order. A
/// name given twice, or a group that does not read (see above), is an error.
pub fn output_voltages(lib: &Group, hdr: &LibHeader) -> Result<Vec<OutputVoltage>> {
    let mut out: Vec<OutputVoltage> = Vec::new();
    for g in lib.groups_of("output_voltage") {
        let (name, [vol_v, voh_v, vomin_v, vomax_v]) = voltage_group(g, ["vol", "voh", "vomin", "vomax"], hdr)?;
        if out.iter().any(|o| o.name == name) {
            return Err(g.attr_error("output_voltage", format!("`{name}` is given twice")));
        }
        out.push(OutputVoltage { name, vol_v, voh_v, vomin_v, vomax_v });
    }
    Ok(out)
}

/// Every library-level `input_voltage` group (volts), as `output_voltages`.
pub fn input_voltages(lib: &Group, hdr: &LibHeader) -> Result<Vec<InputVoltage>> {
    let mut out: Vec<InputVoltage> = Vec::new();
    for g in lib.groups_of("input_voltage") {
        let (name, [vil_v, vih_v, vimin_v, vimax_v]) = voltage_group(g, ["vil", "vih", "vimin", "vimax"], hdr)?;
        if out.iter().any(|o| o.name == name) {
            return Err(g.attr_error("input_voltage", format!("`{name}` is given twice")));
        }
        out.push(InputVoltage { name, vil_v, vih_v, vimin_v, vimax_v });
    }
    Ok(out)
}

/// A `when` or function string with runs of whitespace collapsed, and
/// blanks next to operators and parentheses dropped, so that
/// `"(  !OE_N & DM[2] )"` and `"(!OE_N & DM[2])"` compare equal.
pub fn normalize_when(s: &str) -> String {
    let collapsed = s.split_whitespace().collect::<Vec<_>>().join(" ");
    let ops = ['(', ')', '&', '|', '!', '^', '*', '+', '\''];
    let chars: Vec<char> = collapsed.chars().collect();
    let mut out = String::new();
    for (i, &c) in chars.iter().enumerate() {
        if c == ' ' {
            let prev = if i > 0 { chars[i - 1] } else { '(' };
            let next = chars.get(i + 1).copied().unwrap_or(')');
            if ops.contains(&prev) || ops.contains(&next) {
                continue;
            }
        }
        out.push(c);
    }
    out
}

fn timing_matches(t: &Group, related_pin: &str, when: &str) -> Result<bool> {
    let rp = t.simple("related_pin")?.unwrap_or("");
    if !rp.split_whitespace().any(|p| p == related_pin) {
        return Ok(false);
    }
    let w = t.simple("when")?.unwrap_or("");
    Ok(normalize_when(w) == normalize_when(when))
}

/// The timing group under `pin` with this related pin and `when` (compared
/// after `normalize_when`; `""` matches a group without `when`). More than
/// one match is an error; see `timing_group_of_type`.
pub fn timing_group<'a>(cell: &'a Group, pin: &str, related_pin: &str, when: &str) -> Result<&'a Group> {
    select_timing(cell, pin, related_pin, when, None)
}

/// As `timing_group`, also requiring `timing_type` (a group without one is `combinational`).
pub fn timing_group_of_type<'a>(cell: &'a Group, pin: &str, related_pin: &str, when: &str, timing_type: &str) -> Result<&'a Group> {
    select_timing(cell, pin, related_pin, when, Some(timing_type))
}

/// As `timing_group`, but `Ok(None)` when the pin holds no timing group
/// with this related pin and `when`. Every other problem is still an error:
/// no such pin, two matching groups, or a `related_pin` or `when` that is
/// given twice or in the complex form.
pub fn opt_timing_group<'a>(cell: &'a Group, pin: &str, related_pin: &str, when: &str) -> Result<Option<&'a Group>> {
    select_timing_opt(cell, pin, related_pin, when, None).map(|(_, _, g)| g)
}

fn select_timing<'a>(cell: &'a Group, pin: &str, related_pin: &str, when: &str, ttype: Option<&str>) -> Result<&'a Group> {
    match select_timing_opt(cell, pin, related_pin, when, ttype)? {
        (_, _, Some(g)) => Ok(g),
        (p, what, None) => Err(kit_err(p, format!("no {what}"))),
    }
}

/// The pin group, a description of what was looked for, and the one
/// matching timing group if there is one; two or more matches is an error.
fn select_timing_opt<'a>(cell: &'a Group, pin: &str, related_pin: &str, when: &str, ttype: Option<&str>) -> Result<(&'a Group, String, Option<&'a Group>)> {
    let p = pin_group(cell, pin)?;
    let mut found = Vec::new();
    for t in p.groups_of("timing") {
        if !timing_matches(t, related_pin, when)? {
            continue;
        }
        if let Some(tt) = ttype {
            if t.simple("timing_type")?.unwrap_or("combinational") != tt {
                continue;
            }
        }
        found.push(t);
    }
    let what = format!(
        "timing group on pin `{pin}` with related_pin `{related_pin}`, when `{when}`{}",
        ttype.map(|t| format!(", timing_type `{t}`")).unwrap_or_default()
    );
    match found.len() {
        0 => Ok((p, what, None)),
        1 => Ok((p, what, Some(found[0]))),
        _ => Err(kit_err(
            p,
            format!(
                "{} matches for {what}: {}",
                found.len(),
                found
                    .iter()
                    .map(|t| format!("line {} ({})", t.line, t.simple("timing_type").ok().flatten().unwrap_or("combinational")))
                    .collect::<Vec<_>>()
                    .join(", ")
            ),
        )),
    }
}

/// A required simple attribute of a timing (or any) group, such as `timing_sense`.
pub fn timing_attr(group: &Group, name: &str) -> Result<String> {
    group.req_simple(name).map(|s| s.to_string())
}

/// The timing tables `read_table` reads.
const READ_TABLES: &[&str] = &["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"];

/// How an index or value of a table scales to SI.
#[derive(Clone, Copy, PartialEq)]
enum Axis {
    Time,
    Cap,
}

fn variable_axis(tmpl: &Group, var: &str) -> Result<Axis> {
    let v = tmpl.req_simple(var)?;
    match v {
        "input_net_transition" | "related_pin_transition" | "constrained_pin_transition" | "input_transition_time" => Ok(Axis::Time),
        "total_output_net_capacitance" => Ok(Axis::Cap),
        other => Err(tmpl.attr_error(var, format!("variable `{other}` is not one napin reads"))),
    }
}

/// One index of a table: the table's own `index_n` if given, else the template's.
fn index_of(table: &Group, tmpl: &Group, name: &str) -> Result<Vec<f64>> {
    let (src, args) = match table.complex(name)? {
        Some(a) => (table, a),
        None => (
            tmpl,
            tmpl.complex(name)?
                .ok_or_else(|| tmpl.attr_error(name, "missing in both the table and its template"))?,
        ),
    };
    match args {
        [s] => parse_number_list(s).ok_or_else(|| src.attr_error(name, format!("`{s}` is not a list of numbers"))),
        _ => Err(src.attr_error(name, format!("expected one quoted list, found {} arguments", args.len()))),
    }
}

/// A two-dimensional timing table (`cell_rise`, `cell_fall`,
/// `rise_transition`, `fall_transition`, `rise_constraint`,
/// `fall_constraint`) of a timing group, in SI units: the `lu_table_template`
/// it names (looked up among the library-level groups of the file the
/// timing group was parsed from) says which variable each index is; time
/// axes and values are scaled by the header's time unit, a
/// `total_output_net_capacitance` axis by its capacitance unit. A template
/// with capacitance as variable_1 is transposed, so that index_1 is always
/// the time axis and index_2 the capacitance axis of a delay table.
/// An unknown template, a scalar or one-dimensional table, or a value grid
/// that does not fit the indices is an error.
pub fn read_table(timing: &Group, table: &str, hdr: &LibHeader) -> Result<Table2> {
    if !READ_TABLES.contains(&table) {
        return Err(timing.attr_error(table, "not a timing table napin reads"));
    }
    let tabs: Vec<&Group> = timing.groups_of(table).collect();
    let t = match tabs.len() {
        1 => tabs[0],
        0 => return Err(timing.attr_error(table, "no such table in this timing group")),
        n => return Err(timing.attr_error(table, format!("given {n} times"))),
    };
    let tname = t.name().ok_or_else(|| t.attr_error(table, "table names no template"))?;
    if tname == "scalar" {
        return Err(t.attr_error(table, "a scalar table, not a two-dimensional one"));
    }
    let tmpl = t
        .library_group("lu_table_template", tname)
        .ok_or_else(|| t.attr_error(table, format!("refers to unknown lu_table_template `{tname}`")))?;
    if tmpl.simple("variable_2")?.is_none() {
        return Err(t.attr_error(table, format!("template `{tname}` has one variable; a two-dimensional table is needed")));
    }
    if tmpl.simple("variable_3")?.is_some() {
        return Err(t.attr_error(table, format!("template `{tname}` has three variables; a two-dimensional table is needed")));
    }
    let ax1 = variable_axis(tmpl, "variable_1")?;
    let ax2 = variable_axis(tmpl, "variable_2")?;
    if ax1 == ax2 && ax1 == Axis::Cap {
        return Err(t.attr_error(table, format!("template `{tname}` has capacitance on both axes")));
    }
    let scale = |a: Axis| if a == Axis::Time { hdr.time_unit_s } else { hdr.cap_unit_f };
    let i1: Vec<f64> = index_of(t, tmpl, "index_1")?.into_iter().map(|v| v * scale(ax1)).collect();
    let i2: Vec<f64> = index_of(t, tmpl, "index_2")?.into_iter().map(|v| v * scale(ax2)).collect();
    let rows = t.complex("values")?.ok_or_else(|| t.attr_error("values", "missing"))?;
    let line = t.attrs_named("values").next().map(|a| a.line).unwrap_or(t.line);
    let mut values = Vec::with_capacity(rows.len());
    for (k, r) in rows.iter().enumerate() {
        let row = parse_number_list(r).ok_or_else(|| t.attr_error("values", format!("line {line}: row {k} `{r}` is not a list of numbers")))?;
        values.push(row.into_iter().map(|v| v * hdr.time_unit_s).collect::<Vec<f64>>());
    }
    let (i1, i2, values) = if ax1 == Axis::Cap {
        let tv: Vec<Vec<f64>> = (0..i2.len())
            .map(|j| values.iter().map(|r| r.get(j).copied().unwrap_or(f64::NAN)).collect())
            .collect();
        (i2, i1, tv)
    } else {
        (i1, i2, values)
    };
    Table2::new(i1, i2, values).map_err(|e| t.attr_error(table, e.to_string()))
}

/// As `read_table`, but `Ok(None)` when the timing group holds no group
/// of that name. A table given twice, an attribute of that name, a name
/// that is not one of the tables `read_table` reads, or a table that does
/// not read is an error.
pub fn opt_table(timing: &Group, table: &str, hdr: &LibHeader) -> Result<Option<Table2>> {
    if let Some(a) = timing.attrs_named(table).next() {
        return Err(timing.attr_error(table, format!("line {}: an attribute, not a table group", a.line)));
    }
    if timing.groups_of(table).next().is_none() && READ_TABLES.contains(&table) {
        return Ok(None);
    }
    read_table(timing, table, hdr).map(Some)
}

fn flag(g: &Group, name: &str) -> Result<bool> {
    Ok(g.opt_bool(name)?.unwrap_or(false))
}

/// The cell's `pg_pin` groups.
pub fn pg_pins(cell: &Group) -> Result<Vec<PgPin>> {
    let mut out = Vec::new();
    for g in cell.groups_of("pg_pin") {
        let voltage_name = g.req_simple("voltage_name")?.to_string();
        let pg_type = g.req_simple("pg_type")?.to_string();
        if g.args.is_empty() {
            return Err(kit_err(g, "pg_pin without a name"));
        }
        for name in &g.args {
            out.push(PgPin {
                name: name.clone(),
                voltage_name: voltage_name.clone(),
                pg_type: pg_type.clone(),
            });
        }
    }
    Ok(out)
}

/// An attribute of a pin, or of its bus when the pin does not give it.
fn inherited<'a>(pin: &'a Group, bus: Option<&'a Group>, name: &str) -> Result<Option<&'a str>> {
    match pin.simple(name)? {
        Some(v) => Ok(Some(v)),
        None => match bus {
            Some(b) => b.simple(name),
            None => Ok(None),
        },
    }
}

fn decl_from(name: &str, pin: &Group, bus: Option<&Group>) -> Result<PinDecl> {
    let req = |attr: &str| -> Result<String> {
        inherited(pin, bus, attr)?
            .map(|s| s.to_string())
            .ok_or_else(|| pin.attr_error(attr, format!("pin `{name}` has no {attr}")))
    };
    let opt = |attr: &str| -> Result<Option<String>> { Ok(inherited(pin, bus, attr)?.map(|s| s.to_string())) };
    let direction = req("direction")?;
    if !matches!(direction.as_str(), "input" | "output" | "inout" | "internal") {
        return Err(pin.attr_error("direction", format!("`{direction}` is not input, output, inout or internal")));
    }
    Ok(PinDecl {
        name: name.to_string(),
        direction,
        related_power_pin: req("related_power_pin")?,
        related_ground_pin: req("related_ground_pin")?,
        is_pad: flag(pin, "is_pad")?,
        function: opt("function")?,
        three_state: opt("three_state")?,
        capacitance_f: None,
        rise_capacitance_f: None,
        fall_capacitance_f: None,
        signal_voltage_type: opt("signal_voltage_type")?,
        max_capacitance_f: None,
        max_transition_s: None,
        output_voltage: None,
        input_voltage: None,
    })
}

/// A pin's interface declaration (direction, related power and ground pins,
/// is_pad, function, three_state, signal_voltage_type; a bus bit inherits
/// what its bus gives). Capacitances, limits and voltage group names are
/// left `None` (values, read by `pin_caps` and `pin_limits`).
pub fn pin_decl(cell: &Group, pin: &str) -> Result<PinDecl> {
    let (g, bus) = pin_and_bus(cell, pin)?;
    decl_from(pin, g, bus)
}

/// Split `DM[2]` into ("DM", 2).
fn bus_bit(name: &str) -> Option<(&str, i32)> {
    let (base, rest) = name.split_once('[')?;
    let idx = rest.strip_suffix(']')?.trim().parse().ok()?;
    Some((base, idx))
}

/// Every signal pin and bus the cell declares. Bus widths come from the
/// library-level `type` group named by `bus_type` in the file the cell was
/// parsed from. A `bundle` is an error (not read).
pub fn all_pins(cell: &Group) -> Result<(Vec<PinDecl>, Vec<BusDecl>)> {
    if let Some(b) = cell.groups_of("bundle").next() {
        return Err(kit_err(b, "bundle groups are not read by napin"));
    }
    let mut pins = Vec::new();
    for g in cell.groups_of("pin") {
        for name in &g.args {
            pins.push(decl_from(name, g, None)?);
        }
    }
    let mut buses = Vec::new();
    for b in cell.groups_of("bus") {
        let name = match b.args.as_slice() {
            [n] => n.clone(),
            _ => return Err(kit_err(b, "a bus needs exactly one name")),
        };
        let bus_type = b.req_simple("bus_type")?.to_string();
        let ty = b
            .library_group("type", &bus_type)
            .ok_or_else(|| b.attr_error("bus_type", format!("no library-level `type ({bus_type})`")))?;
        let from = ty.attr_f64("bit_from")?;
        let to = ty.attr_f64("bit_to")?;
        if from.fract() != 0.0 || to.fract() != 0.0 {
            return Err(ty.attr_error("bit_from", "bit_from and bit_to must be integers"));
        }
        let (from, to) = (from as i32, to as i32);
        let mut bits = Vec::new();
        for g in b.groups_of("pin") {
            for n in &g.args {
                match bus_bit(n) {
                    Some((base, i)) if base == name && i >= from.min(to) && i <= from.max(to) => {}
                    _ => return Err(kit_err(g, format!("pin `{n}` is not a bit of bus `{name}` [{from}:{to}]"))),
                }
            }
        }
        let step = if from >= to { -1 } else { 1 };
        let mut i = from;
        loop {
            let bit = format!("{name}[{i}]");
            let decl = match b.groups_of("pin").find(|g| g.has_name(&bit)) {
                Some(g) => decl_from(&bit, g, Some(b))?,
                None => decl_from(&bit, b, None)?,
            };
            bits.push(decl);
            if i == to {
                break;
            }
            i += step;
        }
        let direction = match b.simple("direction")? {
            Some(d) => d.to_string(),
            None => bits[0].direction.clone(),
        };
        buses.push(BusDecl {
            name,
            bus_type,
            bit_from: from,
            bit_to: to,
            direction,
            pins: bits,
        });
    }
    Ok((pins, buses))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn when_normalisation() {
        assert_eq!(
            normalize_when("(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )"),
            "(!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW)"
        );
        assert_eq!(normalize_when("(!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW)"), "(!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW)");
        // a blank between two names is Liberty's AND and is kept
        assert_eq!(normalize_when("A  B"), "A B");
        assert_ne!(normalize_when("A B"), normalize_when("AB"));
    }

    #[test]
    fn bus_bits() {
        assert_eq!(bus_bit("DM[2]"), Some(("DM", 2)));
        assert_eq!(bus_bit("DM"), None);
        assert_eq!(bus_bit("DM[x]"), None);
    }
}
