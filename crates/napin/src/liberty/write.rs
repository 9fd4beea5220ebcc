//! Write napin's cells as a Liberty library. The header's units, thresholds
//! and derate come from the kit header (`LibHeader`); every value is
//! scaled from SI by those units here and nowhere else.
//!
//! Besides the header and the cells, the writer hoists each cell's
//! `output_voltage` and `input_voltage` groups to library level in the
//! kit's form (`output_voltage (NAME) { vol : ..; voh : ..; vomin : ..;
//! vomax : ..; }`), each name once, and prints each note of
//! [`LibraryOut::notes`] as a `/* */` comment on the line before the entry
//! it names.
use super::ast::{Group, Source};
use super::header::{cap_unit_args, fmt_num, time_unit_text, voltage_unit_text};
use crate::error::{Error, Result};
use crate::model::{BusDecl, CellModel, Corner, InputVoltage, LibHeader, OutputVoltage, PinDecl, Table2, TimingArc};
use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;
use std::sync::Arc;

/// What a written library says about itself.
#[derive(Debug, Clone, PartialEq)]
pub struct LibraryOut {
    /// `library (name)`
    pub name: String,
    /// units, thresholds, derate, nominal values and voltage_map
    pub header: LibHeader,
    /// names the `operating_conditions` group; its temperature must equal
    /// `header.nom_temperature` and its supplies the header's voltage_map
    pub corner: Corner,
    /// printed as a `/* */` block above the library
    pub comment: String,
    /// notes on entries, keyed by the verdict entry id: `PIN:attribute`
    /// for an attribute of a pin group (`PAD:capacitance`,
    /// `PAD:max_capacitance`, `DM[2]:rise_capacitance`; see
    /// [`PinDecl::entry`]) and `PIN<-RELATED:table` for a table group of a
    /// timing group (`PAD<-OUT:cell_rise`; see [`TimingArc::entry`]; a key
    /// that several arcs share, such as two modes of one arc, notes the
    /// table of each). Each is printed as a `/* */` comment on the line
    /// before that attribute or group; a key that names no written entry
    /// is an error.
    pub notes: BTreeMap<String, String>,
}

/// Liberty `pg_type` values the writer accepts.
const PG_TYPES: &[&str] = &[
    "primary_power",
    "primary_ground",
    "backup_power",
    "backup_ground",
    "internal_power",
    "internal_ground",
];
const SENSES: &[&str] = &["positive_unate", "negative_unate", "non_unate"];
const DIRECTIONS: &[&str] = &["input", "output", "inout", "internal"];

/// The four delay tables of an arc, in the order they are written.
fn arc_tables(a: &TimingArc) -> [(&'static str, &Option<Table2>); 4] {
    [
        ("cell_rise", &a.cell_rise),
        ("rise_transition", &a.rise_transition),
        ("cell_fall", &a.cell_fall),
        ("fall_transition", &a.fall_transition),
    ]
}

/// Template name for a table shape.
pub fn template_name(n1: usize, n2: usize) -> String {
    format!("napin_del_{n1}x{n2}")
}

struct Builder {
    seq: usize,
    src: Arc<Source>,
    notes: BTreeMap<String, String>,
    /// the keys of `notes` attached so far
    used: BTreeSet<String>,
}

impl Builder {
    fn next(&mut self) -> usize {
        self.seq += 1;
        self.seq
    }
    fn group(&mut self, kind: &str, args: &[&str]) -> Group {
        let line = self.next();
        Group::new(kind, args.iter().map(|s| s.to_string()).collect(), line, self.src.clone())
    }
    fn set(&mut self, g: &mut Group, name: &str, value: impl Into<String>) {
        let line = self.next();
        g.push_simple(name, value, line);
    }
    fn num(&mut self, g: &mut Group, name: &str, value: f64) {
        self.set(g, name, fmt_num(value));
    }
    fn complex(&mut self, g: &mut Group, name: &str, args: Vec<String>) {
        let line = self.next();
        g.push_complex(name, args, line);
    }
    fn quoted(&mut self, g: &mut Group, name: &str, value: impl Into<String>) {
        let line = self.next();
        g.push_quoted(name, value, line);
    }
    /// The note keyed `key`, if any, marked as used.
    fn note(&mut self, key: &str) -> Option<String> {
        let n = self.notes.get(key).cloned()?;
        self.used.insert(key.to_string());
        Some(n)
    }
}

/// Write `cells` as one library. Errors name the library, cell, pin or arc
/// whose data cannot be written as given (unknown pin, invalid table,
/// unknown supply, a text with a `"` in it, ...).
pub fn write_library(lib: &LibraryOut, cells: &[CellModel]) -> Result<String> {
    let label = PathBuf::from(format!("(library {} being written)", lib.name));
    let err = |attr: &str, msg: String| Error::Attr {
        path: label.clone(),
        attr: attr.to_string(),
        msg,
    };
    let h = &lib.header;
    check_text(&lib.name, "library", &err)?;
    if lib.name.trim().is_empty() {
        return Err(err("library", "empty library name".into()));
    }
    // no cell is a valid library: a released library whose every cell was
    // left out
    check_corner(lib, &err)?;

    // distinct table shapes and bus types over all cells
    let mut shapes = BTreeSet::new();
    let mut types: BTreeMap<String, (i32, i32)> = BTreeMap::new();
    let mut names = BTreeSet::new();
    for c in cells {
        if !names.insert(c.name.as_str()) {
            return Err(err("cell", format!("cell `{}` given twice", c.name)));
        }
        check_cell(c, h, &err)?;
        for a in &c.arcs {
            for (_, t) in arc_tables(a) {
                if let Some(t) = t {
                    shapes.insert((t.index_1.len(), t.index_2.len()));
                }
            }
        }
        for b in &c.buses {
            match types.get(&b.bus_type) {
                Some(&(f, t)) if (f, t) != (b.bit_from, b.bit_to) => {
                    return Err(err(
                        "bus_type",
                        format!(
                            "type `{}` used as [{f}:{t}] and as [{}:{}] (bus {} of {})",
                            b.bus_type, b.bit_from, b.bit_to, b.name, c.name
                        ),
                    ))
                }
                _ => {
                    types.insert(b.bus_type.clone(), (b.bit_from, b.bit_to));
                }
            }
        }
    }

    let (ovs, ivs) = voltage_groups(cells, &err)?;

    let mut b = Builder {
        seq: 0,
        src: Source::new(label.clone()),
        notes: lib.notes.clone(),
        used: BTreeSet::new(),
    };
    let mut root = b.group("library", &[&lib.name]);
    b.set(&mut root, "delay_model", "table_lookup");
    b.set(&mut root, "time_unit", time_unit_text(h.time_unit_s)?);
    b.set(&mut root, "voltage_unit", voltage_unit_text(h.voltage_unit_v)?);
    b.set(&mut root, "current_unit", "1mA");
    b.set(&mut root, "pulling_resistance_unit", "1kohm");
    b.set(&mut root, "leakage_power_unit", "1nW");
    let (cm, cu) = cap_unit_args(h.cap_unit_f)?;
    b.complex(&mut root, "capacitive_load_unit", vec![cm, cu]);
    b.set(&mut root, "bus_naming_style", "%s[%d]");
    b.num(&mut root, "input_threshold_pct_rise", h.input_threshold_pct_rise);
    b.num(&mut root, "input_threshold_pct_fall", h.input_threshold_pct_fall);
    b.num(&mut root, "output_threshold_pct_rise", h.output_threshold_pct_rise);
    b.num(&mut root, "output_threshold_pct_fall", h.output_threshold_pct_fall);
    b.num(&mut root, "slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise);
    b.num(&mut root, "slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall);
    b.num(&mut root, "slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise);
    b.num(&mut root, "slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall);
    b.num(&mut root, "slew_derate_from_library", h.slew_derate_from_library);
    if !(h.default_max_transition_s.is_finite() && h.default_max_transition_s > 0.0) {
        return Err(err("default_max_transition", format!("{:e} s is not a positive transition", h.default_max_transition_s)));
    }
    b.num(&mut root, "default_max_transition", h.default_max_transition_s / h.time_unit_s);
    b.num(&mut root, "nom_process", h.nom_process);
    b.num(&mut root, "nom_temperature", h.nom_temperature);
    b.num(&mut root, "nom_voltage", h.nom_voltage / h.voltage_unit_v);
    for (name, v) in &h.voltage_map {
        check_text(name, "voltage_map", &err)?;
        b.complex(&mut root, "voltage_map", vec![name.clone(), fmt_num(v / h.voltage_unit_v)]);
    }
    // declared whether or not a cell uses it, so that the headers of all
    // libraries napin writes are identical and merge
    b.complex(&mut root, "define", vec!["signal_voltage_type".into(), "pin".into(), "string".into()]);
    for o in &ovs {
        let mut g = b.group("output_voltage", &[&o.name]);
        let v = h.voltage_unit_v;
        b.num(&mut g, "vol", o.vol_v / v);
        b.num(&mut g, "voh", o.voh_v / v);
        b.num(&mut g, "vomin", o.vomin_v / v);
        b.num(&mut g, "vomax", o.vomax_v / v);
        root.groups.push(g);
    }
    for i in &ivs {
        let mut g = b.group("input_voltage", &[&i.name]);
        let v = h.voltage_unit_v;
        b.num(&mut g, "vil", i.vil_v / v);
        b.num(&mut g, "vih", i.vih_v / v);
        b.num(&mut g, "vimin", i.vimin_v / v);
        b.num(&mut g, "vimax", i.vimax_v / v);
        root.groups.push(g);
    }

    check_text(&lib.corner.name, "operating_conditions", &err)?;
    let mut oc = b.group("operating_conditions", &[&lib.corner.name]);
    b.num(&mut oc, "process", h.nom_process);
    b.num(&mut oc, "temperature", lib.corner.temperature_c);
    b.num(&mut oc, "voltage", h.nom_voltage / h.voltage_unit_v);
    b.set(&mut oc, "tree_type", "balanced_tree");
    root.groups.push(oc);
    b.set(&mut root, "default_operating_conditions", lib.corner.name.clone());

    for &(n1, n2) in &shapes {
        let name = template_name(n1, n2);
        let mut t = b.group("lu_table_template", &[&name]);
        b.set(&mut t, "variable_1", "input_net_transition");
        b.set(&mut t, "variable_2", "total_output_net_capacitance");
        b.complex(&mut t, "index_1", vec![placeholder(n1)]);
        b.complex(&mut t, "index_2", vec![placeholder(n2)]);
        root.groups.push(t);
    }
    for (name, &(from, to)) in &types {
        let mut t = b.group("type", &[name]);
        b.set(&mut t, "base_type", "array");
        b.set(&mut t, "data_type", "bit");
        b.set(&mut t, "bit_width", ((from - to).abs() + 1).to_string());
        b.set(&mut t, "bit_from", from.to_string());
        b.set(&mut t, "bit_to", to.to_string());
        b.set(&mut t, "downto", if from >= to { "true" } else { "false" });
        root.groups.push(t);
    }
    for c in cells {
        let g = cell_group(&mut b, c, h)?;
        root.groups.push(g);
    }

    let unused: Vec<&String> = b.notes.keys().filter(|k| !b.used.contains(*k)).collect();
    if !unused.is_empty() {
        return Err(err(
            "notes",
            format!(
                "note on {} names no entry written in the library (a pin attribute `PIN:attribute` or a table `PIN<-RELATED:table`)",
                unused.iter().map(|k| format!("`{k}`")).collect::<Vec<_>>().join(", ")
            ),
        ));
    }

    let mut out = String::new();
    if !lib.comment.trim().is_empty() {
        out.push_str("/*\n");
        for l in lib.comment.replace("*/", "* /").lines() {
            out.push_str(&format!(" * {l}\n").replace(" * \n", " *\n"));
        }
        out.push_str(" */\n");
    }
    out.push_str(&root.to_text());
    Ok(out)
}

fn placeholder(n: usize) -> String {
    (1..=n).map(|i| i.to_string()).collect::<Vec<_>>().join(", ")
}

fn check_text(s: &str, what: &str, err: &dyn Fn(&str, String) -> Error) -> Result<()> {
    if s.contains('"') || s.contains('\n') || s.contains('\\') {
        return Err(err(what, format!("`{s}` holds a quote, backslash or newline")));
    }
    Ok(())
}

fn check_corner(lib: &LibraryOut, err: &dyn Fn(&str, String) -> Error) -> Result<()> {
    let h = &lib.header;
    if (lib.corner.temperature_c - h.nom_temperature).abs() > 1e-9 {
        return Err(err(
            "nom_temperature",
            format!(
                "corner `{}` is at {} C but the header's nom_temperature is {} C",
                lib.corner.name, lib.corner.temperature_c, h.nom_temperature
            ),
        ));
    }
    for (name, v) in &lib.corner.supplies {
        match h.voltage_map.get(name) {
            None => {
                return Err(err(
                    "voltage_map",
                    format!("corner `{}` supply `{name}` is not in the header's voltage_map", lib.corner.name),
                ))
            }
            Some(m) if (m - v).abs() > 1e-9 * m.abs().max(1.0) => {
                return Err(err(
                    "voltage_map",
                    format!("corner `{}` has {name} = {v} V, the header's voltage_map {m} V", lib.corner.name),
                ))
            }
            _ => {}
        }
    }
    Ok(())
}

fn check_cap(v: Option<f64>, what: &str, pin: &str, cell: &str, err: &dyn Fn(&str, String) -> Error) -> Result<()> {
    if let Some(c) = v {
        if !(c.is_finite() && c >= 0.0) {
            return Err(err(what, format!("pin `{pin}` of `{cell}`: {c:e} F is not a capacitance")));
        }
    }
    Ok(())
}

fn check_cell(c: &CellModel, h: &LibHeader, err: &dyn Fn(&str, String) -> Error) -> Result<()> {
    check_text(&c.name, "cell", err)?;
    if !(c.area.is_finite() && c.area >= 0.0) {
        return Err(err("area", format!("cell `{}`: area {} is not valid", c.name, c.area)));
    }
    let mut names: BTreeSet<String> = BTreeSet::new();
    let mut pg: BTreeMap<&str, &str> = BTreeMap::new();
    for p in &c.pg_pins {
        check_text(&p.name, "pg_pin", err)?;
        if !names.insert(p.name.clone()) {
            return Err(err("pg_pin", format!("cell `{}`: `{}` declared twice", c.name, p.name)));
        }
        if !h.voltage_map.contains_key(&p.voltage_name) {
            return Err(err(
                "voltage_name",
                format!("cell `{}` pg_pin `{}`: `{}` is not in the voltage_map", c.name, p.name, p.voltage_name),
            ));
        }
        if !PG_TYPES.contains(&p.pg_type.as_str()) {
            return Err(err(
                "pg_type",
                format!("cell `{}` pg_pin `{}`: `{}` is not a pg_type", c.name, p.name, p.pg_type),
            ));
        }
        pg.insert(&p.name, &p.pg_type);
    }
    let mut check_pin = |p: &PinDecl| -> Result<()> {
        for s in [Some(&p.name), Some(&p.related_power_pin), Some(&p.related_ground_pin)]
            .into_iter()
            .flatten()
            .chain(p.function.iter())
            .chain(p.three_state.iter())
            .chain(p.signal_voltage_type.iter())
        {
            check_text(s, "pin", err)?;
        }
        if !names.insert(p.name.clone()) {
            return Err(err("pin", format!("cell `{}`: `{}` declared twice", c.name, p.name)));
        }
        if !DIRECTIONS.contains(&p.direction.as_str()) {
            return Err(err("direction", format!("cell `{}` pin `{}`: `{}`", c.name, p.name, p.direction)));
        }
        match pg.get(p.related_power_pin.as_str()) {
            Some(t) if t.ends_with("_power") => {}
            _ => {
                return Err(err(
                    "related_power_pin",
                    format!(
                        "cell `{}` pin `{}`: `{}` is not a power pg_pin of the cell",
                        c.name, p.name, p.related_power_pin
                    ),
                ))
            }
        }
        match pg.get(p.related_ground_pin.as_str()) {
            Some(t) if t.ends_with("_ground") => {}
            _ => {
                return Err(err(
                    "related_ground_pin",
                    format!(
                        "cell `{}` pin `{}`: `{}` is not a ground pg_pin of the cell",
                        c.name, p.name, p.related_ground_pin
                    ),
                ))
            }
        }
        check_cap(p.capacitance_f, "capacitance", &p.name, &c.name, err)?;
        check_cap(p.rise_capacitance_f, "rise_capacitance", &p.name, &c.name, err)?;
        check_cap(p.fall_capacitance_f, "fall_capacitance", &p.name, &c.name, err)?;
        for (what, v, unit) in [("max_capacitance", p.max_capacitance_f, "F"), ("max_transition", p.max_transition_s, "s")] {
            if let Some(x) = v {
                if !(x.is_finite() && x > 0.0) {
                    return Err(err(what, format!("pin `{}` of `{}`: {x:e} {unit} is not a positive limit", p.name, c.name)));
                }
            }
        }
        if let Some(n) = &p.output_voltage {
            if !c.output_voltages.iter().any(|o| &o.name == n) {
                return Err(err("output_voltage", format!("pin `{}` of `{}` names `{n}`, which is not one of the cell's output_voltages", p.name, c.name)));
            }
        }
        if let Some(n) = &p.input_voltage {
            if !c.input_voltages.iter().any(|i| &i.name == n) {
                return Err(err("input_voltage", format!("pin `{}` of `{}` names `{n}`, which is not one of the cell's input_voltages", p.name, c.name)));
            }
        }
        Ok(())
    };
    for p in &c.pins {
        check_pin(p)?;
    }
    for bus in &c.buses {
        check_bus(bus, &c.name, err)?;
        for p in &bus.pins {
            check_pin(p)?;
        }
    }
    let bus_names: BTreeSet<&str> = c.buses.iter().map(|b| b.name.as_str()).collect();
    for a in &c.arcs {
        let what = format!("cell `{}` arc {} -> {} ({}, when `{}`)", c.name, a.related_pin, a.pin, a.timing_type, a.when);
        for s in [&a.pin, &a.related_pin, &a.timing_type, &a.timing_sense, &a.when, &a.sdf_cond] {
            check_text(s, "timing", err)?;
        }
        if !names.contains(&a.pin) || c.pg_pins.iter().any(|p| p.name == a.pin) {
            return Err(err("timing", format!("{what}: pin `{}` is not a signal pin of the cell", a.pin)));
        }
        if a.related_pin.split_whitespace().next().is_none() {
            return Err(err("related_pin", format!("{what}: empty related_pin")));
        }
        for r in a.related_pin.split_whitespace() {
            if !(names.contains(r) || bus_names.contains(r)) || c.pg_pins.iter().any(|p| p.name == r) {
                return Err(err("related_pin", format!("{what}: `{r}` is not a signal pin of the cell")));
            }
        }
        if !a.timing_sense.is_empty() && !SENSES.contains(&a.timing_sense.as_str()) {
            return Err(err("timing_sense", format!("{what}: `{}`", a.timing_sense)));
        }
        let mut any = false;
        for (name, t) in arc_tables(a) {
            if let Some(t) = t {
                any = true;
                t.validate().map_err(|e| err(name, format!("{what}: {e}")))?;
            }
        }
        if !any {
            return Err(err("timing", format!("{what}: no table to write")));
        }
        // a delay without its transition (or the reverse) draws a warning
        // from OpenSTA ("missing rise_transition"); refuse to write it
        for (d, s, dn, sn) in [
            (&a.cell_rise, &a.rise_transition, "cell_rise", "rise_transition"),
            (&a.cell_fall, &a.fall_transition, "cell_fall", "fall_transition"),
        ] {
            if d.is_some() != s.is_some() {
                let (has, lacks) = if d.is_some() { (dn, sn) } else { (sn, dn) };
                return Err(err(lacks, format!("{what}: {has} is given without {lacks}")));
            }
        }
    }
    Ok(())
}

/// A Liberty identifier: a letter or `_`, then letters, digits and `_`.
fn is_ident(s: &str) -> bool {
    s.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') && s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// One library-level voltage group as the writer checks it: its kind
/// (`output_voltage`), name, four values with their attribute names, in
/// the order `low, high, min, max`.
struct VGroup<'a> {
    kind: &'static str,
    name: &'a str,
    vals: [(&'static str, f64); 4],
}

impl VGroup<'_> {
    /// Finite values with `min <= low < high <= max`.
    fn check(&self, cell: &str, err: &dyn Fn(&str, String) -> Error) -> Result<()> {
        let [lo, hi, mn, mx] = self.vals;
        let what = format!("{} `{}` of `{cell}`", self.kind, self.name);
        if !is_ident(self.name) {
            return Err(err(self.kind, format!("{what}: the name is not a Liberty identifier")));
        }
        if let Some((n, v)) = self.vals.iter().find(|(_, v)| !v.is_finite()) {
            return Err(err(self.kind, format!("{what}: {n} {v} is not a voltage")));
        }
        for (a, b, strict) in [(mn, lo, false), (lo, hi, true), (hi, mx, false)] {
            let ok = if strict { a.1 < b.1 } else { a.1 <= b.1 };
            if !ok {
                return Err(err(
                    self.kind,
                    format!("{what}: {} {} V is not {} {} {} V", a.0, a.1, if strict { "below" } else { "at most" }, b.0, b.1),
                ));
            }
        }
        Ok(())
    }
}

/// Every cell's output_voltage and input_voltage groups, each name once,
/// in the order first given. A group's values must be finite and ordered
/// (`vomin <= vol < voh <= vomax`, likewise for inputs), and its name a
/// Liberty identifier; the same name with other values (in one cell or
/// two) is an error naming both cells; a group that no pin of its cell
/// names is an error.
fn voltage_groups(cells: &[CellModel], err: &dyn Fn(&str, String) -> Error) -> Result<(Vec<OutputVoltage>, Vec<InputVoltage>)> {
    let mut ovs: Vec<(OutputVoltage, &str)> = Vec::new();
    let mut ivs: Vec<(InputVoltage, &str)> = Vec::new();
    for c in cells {
        for o in &c.output_voltages {
            VGroup { kind: "output_voltage", name: &o.name, vals: [("vol", o.vol_v), ("voh", o.voh_v), ("vomin", o.vomin_v), ("vomax", o.vomax_v)] }.check(&c.name, err)?;
            if !c.signal_pins().any(|p| p.output_voltage.as_deref() == Some(o.name.as_str())) {
                return Err(err("output_voltage", format!("output_voltage `{}` of `{}` is named by no pin of the cell", o.name, c.name)));
            }
            match ovs.iter().find(|(x, _)| x.name == o.name) {
                Some((x, _)) if x == o => {}
                Some((x, other)) => {
                    return Err(err(
                        "output_voltage",
                        format!("output_voltage `{}` is {x:?} in cell `{other}` but {o:?} in cell `{}`", o.name, c.name),
                    ))
                }
                None => ovs.push((o.clone(), &c.name)),
            }
        }
        for i in &c.input_voltages {
            VGroup { kind: "input_voltage", name: &i.name, vals: [("vil", i.vil_v), ("vih", i.vih_v), ("vimin", i.vimin_v), ("vimax", i.vimax_v)] }.check(&c.name, err)?;
            if !c.signal_pins().any(|p| p.input_voltage.as_deref() == Some(i.name.as_str())) {
                return Err(err("input_voltage", format!("input_voltage `{}` of `{}` is named by no pin of the cell", i.name, c.name)));
            }
            match ivs.iter().find(|(x, _)| x.name == i.name) {
                Some((x, _)) if x == i => {}
                Some((x, other)) => {
                    return Err(err(
                        "input_voltage",
                        format!("input_voltage `{}` is {x:?} in cell `{other}` but {i:?} in cell `{}`", i.name, c.name),
                    ))
                }
                None => ivs.push((i.clone(), &c.name)),
            }
        }
    }
    Ok((ovs.into_iter().map(|x| x.0).collect(), ivs.into_iter().map(|x| x.0).collect()))
}

fn check_bus(bus: &BusDecl, cell: &str, err: &dyn Fn(&str, String) -> Error) -> Result<()> {
    check_text(&bus.name, "bus", err)?;
    check_text(&bus.bus_type, "bus_type", err)?;
    if bus.bus_type.trim().is_empty() {
        return Err(err("bus_type", format!("cell `{cell}` bus `{}`: empty bus_type", bus.name)));
    }
    if !DIRECTIONS.contains(&bus.direction.as_str()) {
        return Err(err("direction", format!("cell `{cell}` bus `{}`: `{}`", bus.name, bus.direction)));
    }
    let step = if bus.bit_from >= bus.bit_to { -1 } else { 1 };
    let want: Vec<String> = {
        let mut v = Vec::new();
        let mut i = bus.bit_from;
        loop {
            v.push(format!("{}[{i}]", bus.name));
            if i == bus.bit_to {
                break;
            }
            i += step;
        }
        v
    };
    let got: Vec<String> = bus.pins.iter().map(|p| p.name.clone()).collect();
    if want != got {
        return Err(err(
            "bus",
            format!(
                "cell `{cell}` bus `{}` [{}:{}]: pins {got:?}, expected {want:?}",
                bus.name, bus.bit_from, bus.bit_to
            ),
        ));
    }
    Ok(())
}

fn cell_group(b: &mut Builder, c: &CellModel, h: &LibHeader) -> Result<Group> {
    let mut g = b.group("cell", &[&c.name]);
    b.num(&mut g, "area", c.area);
    b.set(&mut g, "pad_cell", c.pad_cell.to_string());
    b.set(&mut g, "dont_use", c.dont_use.to_string());
    b.set(&mut g, "dont_touch", c.dont_touch.to_string());
    for p in &c.pg_pins {
        let mut pg = b.group("pg_pin", &[&p.name]);
        b.set(&mut pg, "voltage_name", p.voltage_name.clone());
        b.set(&mut pg, "pg_type", p.pg_type.clone());
        g.groups.push(pg);
    }
    for bus in &c.buses {
        let mut bg = b.group("bus", &[&bus.name]);
        b.set(&mut bg, "bus_type", bus.bus_type.clone());
        b.set(&mut bg, "direction", bus.direction.clone());
        for p in &bus.pins {
            let pg = pin_group(b, p, c, h)?;
            bg.groups.push(pg);
        }
        g.groups.push(bg);
    }
    for p in &c.pins {
        let pg = pin_group(b, p, c, h)?;
        g.groups.push(pg);
    }
    Ok(g)
}

fn pin_group(b: &mut Builder, p: &PinDecl, c: &CellModel, h: &LibHeader) -> Result<Group> {
    let mut g = b.group("pin", &[&p.name]);
    b.set(&mut g, "direction", p.direction.clone());
    b.set(&mut g, "related_power_pin", p.related_power_pin.clone());
    b.set(&mut g, "related_ground_pin", p.related_ground_pin.clone());
    if p.is_pad {
        b.set(&mut g, "is_pad", "true");
    }
    if let Some(f) = &p.function {
        b.set(&mut g, "function", f.clone());
    }
    if let Some(t) = &p.three_state {
        // quoted, as the kit writes it (a Liberty string attribute)
        b.quoted(&mut g, "three_state", t.clone());
    }
    if let Some(s) = &p.signal_voltage_type {
        b.set(&mut g, "signal_voltage_type", s.clone());
    }
    if let Some(n) = &p.output_voltage {
        b.set(&mut g, "output_voltage", n.clone());
    }
    if let Some(n) = &p.input_voltage {
        b.set(&mut g, "input_voltage", n.clone());
    }
    for (name, v) in [
        ("capacitance", p.capacitance_f),
        ("rise_capacitance", p.rise_capacitance_f),
        ("fall_capacitance", p.fall_capacitance_f),
        ("max_capacitance", p.max_capacitance_f),
    ] {
        if let Some(v) = v {
            b.num(&mut g, name, v / h.cap_unit_f);
        }
    }
    if let Some(v) = p.max_transition_s {
        b.num(&mut g, "max_transition", v / h.time_unit_s);
    }
    for k in 0..g.attrs.len() {
        let key = p.entry(&g.attrs[k].name);
        g.attrs[k].comment = b.note(&key);
    }
    for a in c.arcs.iter().filter(|a| a.pin == p.name) {
        let mut t = b.group("timing", &[]);
        b.set(&mut t, "related_pin", a.related_pin.clone());
        if !a.timing_type.is_empty() {
            b.set(&mut t, "timing_type", a.timing_type.clone());
        }
        if !a.timing_sense.is_empty() {
            b.set(&mut t, "timing_sense", a.timing_sense.clone());
        }
        if !a.when.is_empty() {
            b.set(&mut t, "when", a.when.clone());
        }
        if !a.sdf_cond.is_empty() {
            b.set(&mut t, "sdf_cond", a.sdf_cond.clone());
        }
        for (name, tab) in arc_tables(a) {
            if let Some(tab) = tab {
                let tmpl = template_name(tab.index_1.len(), tab.index_2.len());
                let mut tg = b.group(name, &[&tmpl]);
                tg.comment = b.note(&a.entry(name));
                let list = |v: &[f64], s: f64| v.iter().map(|x| fmt_num(x / s)).collect::<Vec<_>>().join(", ");
                b.complex(&mut tg, "index_1", vec![list(&tab.index_1, h.time_unit_s)]);
                b.complex(&mut tg, "index_2", vec![list(&tab.index_2, h.cap_unit_f)]);
                b.complex(&mut tg, "values", tab.values.iter().map(|r| list(r, h.time_unit_s)).collect());
                t.groups.push(tg);
            }
        }
        g.groups.push(t);
    }
    Ok(g)
}
