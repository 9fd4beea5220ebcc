//! Read a library napin wrote back into a `CellModel`, so the checks judge
//! what the file says (in its own header's units), not what the program
//! meant to write.
use crate::error::Result;
use crate::liberty::{self, KitLib};
use crate::model::{CellModel, TimingArc};
use std::path::Path;

/// The measured entries of `like`'s pins and arcs, as `path` holds them.
/// An entry `like` has that the file lacks stays `None`.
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
    for a in &like.arcs {
        let g = match liberty::kit::timing_group(cell, &a.pin, &a.related_pin, &a.when) {
            Ok(g) => g,
            Err(_) => continue, // arc not in this file
        };
        let table = |n: &str| -> Result<Option<crate::model::Table2>> {
            if g.groups_of(n).next().is_some() {
                Ok(Some(liberty::kit::read_table(g, n, &lib.header)?))
            } else {
                Ok(None)
            }
        };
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
    out.arcs = arcs;
    Ok(out)
}
