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
use crate::error::Result;
use crate::liberty::{self, ast::Group, KitLib};
use crate::model::{CellModel, TimingArc};
use std::path::Path;

/// The attributes napin writes in a timing group; each is read here.
const TIMING_ATTRS: &[&str] = &["related_pin", "timing_type", "timing_sense", "when", "sdf_cond"];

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
    for p in out.signal_pins_mut() {
        let k = liberty::kit::pin_caps(cell, &p.name, &lib.header)?;
        p.capacitance_f = k.capacitance_f;
        p.rise_capacitance_f = k.rise_capacitance_f;
        p.fall_capacitance_f = k.fall_capacitance_f;
    }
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
