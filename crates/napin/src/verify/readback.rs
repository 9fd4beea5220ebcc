//! Read a library napin wrote back into a `CellModel`, so the checks judge
//! what the file says (in its own header's units), not what the program
//! meant to write.
//!
//! Only absence reads as absence: a timing group that is not there (no
//! group on the pin with the arc's related pin and `when`), a table group
//! that is not there, or a capacitance attribute that is not there. Every
//! other problem is an error naming the file: a file that does not exist
//! or does not parse, a pin or cell that is not there, two matching timing
//! groups, a table or attribute given twice, a garbled number, a timing
//! group without `timing_type`, `timing_sense`, `when` or `sdf_cond`, a
//! timing group holding an attribute or group that napin does not write,
//! or a timing group that matches no arc of the model.
//!
//! The limits and voltage groups are read strictly against the model: a
//! pin's `max_capacitance`, `max_transition`, `output_voltage` or
//! `input_voltage` that the model gives and the file lacks, that the file
//! gives and the model lacks, or that differs from the model's (beyond
//! the writer's ten significant digits) is an error; so is a library-level
//! `output_voltage` or `input_voltage` group of the cell's that is missing,
//! extra or different, or a group in the file that no pin of any cell
//! names; so is a bus group holding an attribute other than `bus_type` and
//! `direction` (its bits would inherit it unread). Comments (napin's
//! notes) are skipped by the parser.
use crate::error::{Error, Result};
use crate::liberty::{self, ast::Group, KitLib};
use crate::model::{CellModel, InputVoltage, OutputVoltage, TimingArc};
use std::path::Path;

/// Equal to the writer's ten significant digits.
fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()) + 1e-300
}

fn same_opt(a: Option<f64>, b: Option<f64>) -> bool {
    match (a, b) {
        (None, None) => true,
        (Some(x), Some(y)) => same(x, y),
        _ => false,
    }
}

fn show<T: std::fmt::Debug>(v: &Option<T>) -> String {
    match v {
        Some(x) => format!("{x:?}"),
        None => "(absent)".into(),
    }
}

fn mismatch(path: &Path, attr: &str, msg: String) -> Error {
    Error::Attr { path: path.to_path_buf(), attr: attr.to_string(), msg }
}

/// The voltage groups of the file: every one must be named by a pin of
/// some cell in it; those the cell's pins name must be exactly the model's.
fn check_voltage_groups(lib: &KitLib, cell: &Group, like: &CellModel) -> Result<(Vec<OutputVoltage>, Vec<InputVoltage>)> {
    let path = lib.root.path();
    let ovs = liberty::kit::output_voltages(&lib.root, &lib.header)?;
    let ivs = liberty::kit::input_voltages(&lib.root, &lib.header)?;
    // the names every pin of every cell in the file gives, and this cell's
    let mut named_any: Vec<(String, &'static str)> = Vec::new();
    let pins_of = |g: &Group, named: &mut Vec<(String, &'static str)>| -> Result<()> {
        let mut all = Vec::new();
        collect_pins(g, &mut all);
        for p in all {
            for kind in ["output_voltage", "input_voltage"] {
                if let Some(n) = p.simple(kind)? {
                    named.push((n.to_string(), kind));
                }
            }
        }
        Ok(())
    };
    for c in lib.root.groups_of("cell") {
        pins_of(c, &mut named_any)?;
    }
    let mut named_here = Vec::new();
    pins_of(cell, &mut named_here)?;
    let is_named = |v: &[(String, &str)], n: &str, k: &str| v.iter().any(|(m, kk)| m == n && *kk == k);
    for o in &ovs {
        if !is_named(&named_any, &o.name, "output_voltage") {
            return Err(mismatch(path, "output_voltage", format!("group `{}` is named by no pin of any cell", o.name)));
        }
    }
    for i in &ivs {
        if !is_named(&named_any, &i.name, "input_voltage") {
            return Err(mismatch(path, "input_voltage", format!("group `{}` is named by no pin of any cell", i.name)));
        }
    }
    let mut out_o = Vec::new();
    for o in ovs.iter().filter(|o| is_named(&named_here, &o.name, "output_voltage")) {
        match like.output_voltages.iter().find(|w| w.name == o.name) {
            None => return Err(mismatch(path, "output_voltage", format!("group `{}` is in the file, named by a pin of {}, but not in the model", o.name, like.name))),
            Some(w) => {
                for (n, a, b) in [("vol", w.vol_v, o.vol_v), ("voh", w.voh_v, o.voh_v), ("vomin", w.vomin_v, o.vomin_v), ("vomax", w.vomax_v, o.vomax_v)] {
                    if !same(a, b) {
                        return Err(mismatch(path, "output_voltage", format!("group `{}`: {n} reads {b} V, the model has {a} V", o.name)));
                    }
                }
            }
        }
        out_o.push(o.clone());
    }
    for w in &like.output_voltages {
        if !out_o.iter().any(|o| o.name == w.name) {
            return Err(mismatch(path, "output_voltage", format!("group `{}` of {} is missing (or named by no pin of the cell)", w.name, like.name)));
        }
    }
    let mut out_i = Vec::new();
    for i in ivs.iter().filter(|i| is_named(&named_here, &i.name, "input_voltage")) {
        match like.input_voltages.iter().find(|w| w.name == i.name) {
            None => return Err(mismatch(path, "input_voltage", format!("group `{}` is in the file, named by a pin of {}, but not in the model", i.name, like.name))),
            Some(w) => {
                for (n, a, b) in [("vil", w.vil_v, i.vil_v), ("vih", w.vih_v, i.vih_v), ("vimin", w.vimin_v, i.vimin_v), ("vimax", w.vimax_v, i.vimax_v)] {
                    if !same(a, b) {
                        return Err(mismatch(path, "input_voltage", format!("group `{}`: {n} reads {b} V, the model has {a} V", i.name)));
                    }
                }
            }
        }
        out_i.push(i.clone());
    }
    for w in &like.input_voltages {
        if !out_i.iter().any(|i| i.name == w.name) {
            return Err(mismatch(path, "input_voltage", format!("group `{}` of {} is missing (or named by no pin of the cell)", w.name, like.name)));
        }
    }
    Ok((out_o, out_i))
}

/// Every `pin` group of a cell, also the bits inside its buses.
fn collect_pins<'a>(cell: &'a Group, out: &mut Vec<&'a Group>) {
    out.extend(cell.groups_of("pin"));
    for b in cell.groups_of("bus") {
        out.extend(b.groups_of("pin"));
    }
}

/// The attributes napin writes in a timing group; each is read here.
const TIMING_ATTRS: &[&str] = &["related_pin", "timing_type", "timing_sense", "when", "sdf_cond"];

/// The attributes napin writes in a bus group (a bus bit's values are in
/// its own pin group; an attribute here would be inherited unread).
const BUS_ATTRS: &[&str] = &["bus_type", "direction"];

/// Every `timing` group at any depth under `g`.
fn timing_groups<'a>(g: &'a Group, out: &mut Vec<&'a Group>) {
    for c in &g.groups {
        if c.kind == "timing" {
            out.push(c);
        }
        timing_groups(c, out);
    }
}

/// A timing group may hold only what napin writes and this module reads.
fn check_timing_children(t: &Group, arc: &TimingArc) -> Result<()> {
    if let Some(a) = t.attrs.iter().find(|a| !TIMING_ATTRS.contains(&a.name.as_str())) {
        return Err(t.attr_error(&a.name, format!("line {}: not an attribute napin writes in a timing group (arc {})", a.line, arc.entry("*"))));
    }
    if let Some(g) = t.groups.iter().find(|g| !arc.tables().iter().any(|(n, _)| *n == g.kind)) {
        return Err(t.attr_error(&g.kind, format!("line {}: not a table napin writes in a timing group (arc {})", g.line, arc.entry("*"))));
    }
    Ok(())
}

/// A library that may hold no cell: with `like` given, as [`read_back`];
/// with `None`, the file must parse, have a header and hold no cell at
/// all (a released library whose cell was left out whole). `cell` names
/// the cell for the message.
pub fn read_back_opt(path: &Path, like: Option<&CellModel>, cell: &str) -> Result<Option<CellModel>> {
    match like {
        Some(c) => read_back(path, c).map(Some),
        None => {
            let lib = KitLib::open(path)?;
            if let Some(g) = lib.root.groups_of("cell").next() {
                return Err(g.attr_error("cell", format!("line {}: the library should hold no cell ({cell} was left out whole)", g.line)));
            }
            if let Some(g) = lib.root.groups.iter().find(|g| g.kind == "output_voltage" || g.kind == "input_voltage") {
                return Err(g.attr_error(&g.kind, format!("line {}: a library with no cell should hold no voltage group ({cell} was left out whole)", g.line)));
            }
            Ok(None)
        }
    }
}

/// The measured entries of `like`'s pins and arcs, as `path` holds them.
/// An arc of `like` with no timing group in the file is left out; a table
/// or capacitance the file lacks is `None`. Everything else that is wrong
/// with the file is an error (see the module comment).
pub fn read_back(path: &Path, like: &CellModel) -> Result<CellModel> {
    let lib = KitLib::open(path)?;
    let cell = liberty::kit::find_cell(&lib.root, &like.name)?;
    let mut out = like.clone();
    let path = lib.root.path().to_path_buf();
    for b in cell.groups_of("bus") {
        if let Some(a) = b.attrs.iter().find(|a| !BUS_ATTRS.contains(&a.name.as_str())) {
            return Err(b.attr_error(&a.name, format!("line {}: not an attribute napin writes in a bus group", a.line)));
        }
    }
    for p in out.signal_pins_mut() {
        let k = liberty::kit::pin_caps(cell, &p.name, &lib.header)?;
        p.capacitance_f = k.capacitance_f;
        p.rise_capacitance_f = k.rise_capacitance_f;
        p.fall_capacitance_f = k.fall_capacitance_f;
        let l = liberty::kit::pin_limits(cell, &p.name, &lib.header)?;
        for (attr, want, got) in [("max_capacitance", p.max_capacitance_f, l.max_capacitance_f), ("max_transition", p.max_transition_s, l.max_transition_s)] {
            if !same_opt(want, got) {
                return Err(mismatch(&path, attr, format!("pin {} of {}: the file gives {}, the model {}", p.name, like.name, show(&got), show(&want))));
            }
        }
        for (attr, want, got) in [("output_voltage", &p.output_voltage, &l.output_voltage), ("input_voltage", &p.input_voltage, &l.input_voltage)] {
            if want != got {
                return Err(mismatch(&path, attr, format!("pin {} of {}: the file gives {}, the model {}", p.name, like.name, show(got), show(want))));
            }
        }
        p.max_capacitance_f = l.max_capacitance_f;
        p.max_transition_s = l.max_transition_s;
    }
    let (ovs, ivs) = check_voltage_groups(&lib, cell, like)?;
    out.output_voltages = ovs;
    out.input_voltages = ivs;
    let mut arcs = Vec::new();
    let mut read: Vec<&Group> = Vec::new();
    for a in &like.arcs {
        let Some(g) = liberty::kit::opt_timing_group(cell, &a.pin, &a.related_pin, &a.when)? else {
            continue; // no timing group for this arc: not in this file
        };
        if read.iter().any(|r| std::ptr::eq(*r, g)) {
            return Err(g.attr_error("when", format!("matches two arcs of the model; the second is {}, when `{}`", a.entry("*"), a.when)));
        }
        read.push(g);
        check_timing_children(g, a)?;
        let table = |n: &str| liberty::kit::opt_table(g, n, &lib.header);
        arcs.push(TimingArc {
            pin: a.pin.clone(),
            related_pin: a.related_pin.clone(),
            timing_type: liberty::kit::timing_attr(g, "timing_type")?,
            timing_sense: liberty::kit::timing_attr(g, "timing_sense")?,
            when: liberty::kit::timing_attr(g, "when")?,
            sdf_cond: liberty::kit::timing_attr(g, "sdf_cond")?,
            cell_rise: table("cell_rise")?,
            cell_fall: table("cell_fall")?,
            rise_transition: table("rise_transition")?,
            fall_transition: table("fall_transition")?,
        });
    }
    // a timing group no arc of the model matched (a `when` or `related_pin`
    // garbled or missing, or a group napin did not write) would otherwise
    // go unread
    let mut all = Vec::new();
    timing_groups(cell, &mut all);
    if let Some(t) = all.into_iter().find(|t| !read.iter().any(|r| std::ptr::eq(*r, *t))) {
        let show = |n: &str| t.simple(n).ok().flatten().map(|v| format!("`{v}`")).unwrap_or_else(|| "(none)".into());
        return Err(t.attr_error(
            "timing",
            format!("matches no arc of the model of `{}` (related_pin {}, when {})", like.name, show("related_pin"), show("when")),
        ));
    }
    out.arcs = arcs;
    Ok(out)
}
