//! Kit comparison (check e), the specification's rule: the median relative
//! error against the kit's shipped timing tables, one median per table kind
//! per class of arcs, over the kit's own index points, interpolating
//! napin's table (the kit's values are read, never copied). The limit is
//! 25 % for plain netlists and 10 % for extracted ones
//! (`NetlistClass::kit_median_limit`). Pin capacitances are compared with
//! the kit as findings ([`cap_findings`]), not judged: the specification
//! defines pin capacitance by its invariant and judges it against the
//! independent run.
//!
//! A table point is compared at the same input transition and the same
//! external load: the kit indexes its OUT-to-PAD tables by its own PAD
//! capacitance plus the external load (its first index_2 value, 1.12721 pF,
//! is its PAD capacitance 1.117215 pF plus 0.01 pF), napin by napin's PAD
//! capacitance plus the external load, and an STA tool adds each library's
//! own pin capacitance to the same wire load. So the kit's index_2 value x
//! is looked up in napin's table at x - (kit PAD capacitance) + (napin's).
use crate::error::{Error, Result};
use crate::liberty;
use crate::model::{CellModel, LibHeader};
use crate::verify::gate::Verdict;

/// Median of a list; an empty list or a value that is not finite is an error.
pub fn median(v: &[f64]) -> Result<f64> {
    if v.is_empty() || v.iter().any(|x| !x.is_finite()) {
        return Err(Error::Check { check: "kit".into(), msg: "median of an empty or non-finite list".into() });
    }
    let mut s = v.to_vec();
    s.sort_by(|a, b| a.partial_cmp(b).expect("finite"));
    let n = s.len();
    Ok(if n % 2 == 1 { s[n / 2] } else { 0.5 * (s[n / 2 - 1] + s[n / 2]) })
}

/// The kit prints its index values to 1e-5 of its capacitance unit
/// (1.12721 pF for 1.117215 pF + 0.01 pF), so the external load read back
/// from them is off by up to half of that.
pub const KIT_ROUNDING: f64 = 1e-5;

/// `x` moved onto the first or last value of `index` when it lies outside
/// by at most `tol`; otherwise unchanged (and a lookup outside the table
/// stays an error).
pub fn snap(x: f64, index: &[f64], tol: f64) -> f64 {
    match (index.first(), index.last()) {
        (Some(&lo), _) if x < lo && lo - x <= tol => lo,
        (_, Some(&hi)) if x > hi && x - hi <= tol => hi,
        _ => x,
    }
}

/// A kit verdict: passes when the median of `errs` is at most `limit`.
pub fn verdict(entry: &str, errs: &[f64], limit: f64, detail: String) -> Result<Verdict> {
    let m = median(errs)?;
    Ok(Verdict {
        check: "kit".into(),
        entry: entry.into(),
        value: m,
        limit: format!("median {}%", limit * 100.0),
        pass: m <= limit,
        detail,
    })
}

/// One pin capacitance against the kit's: a finding, never a gate. Pin
/// capacitance is defined by the specification's invariant and judged
/// against the independent run; its difference from the kit is reported
/// (the datasheet and the findings report) with its evidence.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct CapFinding {
    /// `PAD:capacitance`, `PAD:rise_capacitance`, ...
    pub entry: String,
    pub pin: String,
    pub attr: String,
    pub ours_f: f64,
    pub kit_f: f64,
    /// (ours - kit) / kit
    pub signed_error: f64,
    /// the kit gives no edge value and its `capacitance` stands for the edge
    pub kit_edge_from_capacitance: bool,
}

/// Every written pin capacitance of `cell` against the kit's value for the
/// same pin and attribute (Liberty: without rise_/fall_capacitance,
/// `capacitance` applies to both edges).
pub fn cap_findings(cell: &CellModel, kit_lib: &liberty::ast::Group, header: &LibHeader) -> Result<Vec<CapFinding>> {
    let kcell = liberty::kit::find_cell(kit_lib, &cell.name)?;
    let mut out = Vec::new();
    for p in cell.signal_pins() {
        if p.caps().iter().all(|(_, c)| c.is_none()) {
            continue;
        }
        let k = liberty::kit::pin_caps(kcell, &p.name, header)?;
        let kc = k.capacitance_f.ok_or_else(|| Error::Check { check: "kit".into(), msg: format!("kit pin {} has no capacitance", p.name) })?;
        for (attr, ours, kit_edge) in [("capacitance", p.capacitance_f, Some(kc)), ("rise_capacitance", p.rise_capacitance_f, k.rise_capacitance_f), ("fall_capacitance", p.fall_capacitance_f, k.fall_capacitance_f)] {
            if let Some(o) = ours {
                let kv = kit_edge.unwrap_or(kc);
                out.push(CapFinding {
                    entry: p.entry(attr),
                    pin: p.name.clone(),
                    attr: attr.to_string(),
                    ours_f: o,
                    kit_f: kv,
                    signed_error: (o - kv) / kv,
                    kit_edge_from_capacitance: kit_edge.is_none(),
                });
            }
        }
    }
    Ok(out)
}

/// The pad's median pin-capacitance error against the kit (the absolute
/// relative error of each pin's `capacitance`): a figure, not a gate.
pub fn median_cap_error(findings: &[CapFinding]) -> Result<f64> {
    let errs: Vec<f64> = findings.iter().filter(|f| f.attr == "capacitance").map(|f| f.signed_error.abs()).collect();
    median(&errs)
}

/// Signed relative errors of one of `a`'s tables at every kit index point,
/// at the kit's external loads (see the module doc).
pub fn table_errors(a: &crate::model::TimingArc, name: &str, t: &crate::model::Table2, g: &liberty::ast::Group, kit_pin_cap: f64, pad_cap_f: f64, header: &LibHeader) -> Result<Vec<f64>> {
    let kt = liberty::kit::read_table(g, name, header)?;
    if kt.index_2.iter().any(|&x2| x2 < kit_pin_cap) {
        return Err(Error::Check {
            check: "kit".into(),
            msg: format!("{}: a kit index_2 value lies below the kit's {} capacitance {kit_pin_cap:e} F", a.entry(name), a.pin),
        });
    }
    let mut signed = Vec::new();
    for (i, &x1) in kt.index_1.iter().enumerate() {
        for (j, &x2) in kt.index_2.iter().enumerate() {
            let x2_ours = snap(x2 - kit_pin_cap + pad_cap_f, &t.index_2, header.cap_unit_f * KIT_ROUNDING);
            let ours = t.interp(x1, x2_ours).map_err(|e| Error::Check {
                check: "kit".into(),
                msg: format!("{}: kit point ({x1:e}, {x2:e}), external load {:e} F, outside napin's grid: {e}", a.entry(name), x2 - kit_pin_cap),
            })?;
            signed.push((ours - kt.values[i][j]) / kt.values[i][j]);
        }
    }
    Ok(signed)
}

/// The kit gate on `cell`'s timing tables, the specification's rule: one
/// verdict per table kind (cell_rise, cell_fall, rise_transition,
/// fall_transition) per class of arcs ([`crate::model::TimingArc::arc_class`]),
/// the median of the relative errors at the kit's index points of every arc
/// of the class against `limit` (25 % plain, 10 % extracted; no wider bound
/// is used). Entries are named `<class>:<table>`; each verdict's detail
/// gives the mean signed error and every arc's own median. Each arc's
/// timing sense is compared with the kit's on its own
/// (`<pin><-<related>:timing_sense`). `pad_cap_f` is napin's capacitance of
/// the arcs' output pin (the table's index_2 minus the external load).
/// Pin capacitances are not judged here (see [`cap_findings`]).
pub fn judge(cell: &CellModel, kit_lib: &liberty::ast::Group, header: &LibHeader, pad_cap_f: f64, limit: f64) -> Result<Vec<Verdict>> {
    let kcell = liberty::kit::find_cell(kit_lib, &cell.name)?;
    let mut out = Vec::new();
    // class -> table -> (signed errors over the class, per-arc medians)
    let mut classes: Vec<(String, Vec<(&'static str, Vec<f64>, Vec<String>)>)> = Vec::new();
    for a in &cell.arcs {
        let g = liberty::kit::timing_group(kcell, &a.pin, &a.related_pin, &a.when)?;
        let kit_pin_cap = liberty::kit::pin_caps(kcell, &a.pin, header)?
            .capacitance_f
            .ok_or_else(|| Error::Check { check: "kit".into(), msg: format!("kit pin {} has no capacitance, so its tables' external loads are unknown", a.pin) })?;
        let class = a.arc_class();
        if !classes.iter().any(|(c, _)| *c == class) {
            classes.push((class.clone(), Vec::new()));
        }
        let tables = &mut classes.iter_mut().find(|(c, _)| *c == class).expect("inserted").1;
        for (name, t) in a.tables() {
            let Some(t) = t else { continue };
            let signed = table_errors(a, name, t, g, kit_pin_cap, pad_cap_f, header)?;
            let arc_median = median(&signed.iter().map(|e| e.abs()).collect::<Vec<_>>())?;
            let note = format!("{} median {:.1}% over {} points", a.entry(name), arc_median * 100.0, signed.len());
            match tables.iter_mut().find(|(n, _, _)| *n == name) {
                Some((_, errs, notes)) => {
                    errs.extend(signed);
                    notes.push(note);
                }
                None => tables.push((name, signed, vec![note])),
            }
        }
        let ks = liberty::kit::timing_attr(g, "timing_sense")?;
        out.push(Verdict {
            check: "kit".into(),
            entry: a.entry("timing_sense"),
            value: if ks == a.timing_sense { 0.0 } else { 1.0 },
            limit: "same as the kit".into(),
            pass: ks == a.timing_sense,
            detail: format!("ours {}, kit {ks}", a.timing_sense),
        });
    }
    for (class, tables) in classes {
        for (name, signed, notes) in tables {
            let errs: Vec<f64> = signed.iter().map(|e| e.abs()).collect();
            let mean_signed = signed.iter().sum::<f64>() / signed.len() as f64;
            out.push(verdict(
                &format!("{class}:{name}"),
                &errs,
                limit,
                format!("{} kit points at the kit's external loads over {} arc(s) of the class; mean signed error {:+.1}%; {}", errs.len(), notes.len(), mean_signed * 100.0, notes.join("; ")),
            )?);
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn snap_only_within_the_rounding() {
        let ix = [1.0, 2.0, 5.0];
        assert_eq!(snap(0.99999, &ix, 1e-4), 1.0);
        assert_eq!(snap(5.00001, &ix, 1e-4), 5.0);
        assert_eq!(snap(0.999, &ix, 1e-4), 0.999);
        assert_eq!(snap(5.001, &ix, 1e-4), 5.001);
        assert_eq!(snap(3.0, &ix, 1e-4), 3.0);
    }

    #[test]
    fn median_odd_even_and_order() {
        assert_eq!(median(&[0.3, 0.1, 0.2]).unwrap(), 0.2);
        assert_eq!(median(&[0.1, 0.2, 0.3]).unwrap(), 0.2);
        assert_eq!(median(&[0.4, 0.1, 0.3, 0.2]).unwrap(), 0.25);
        assert!(median(&[]).is_err());
        assert!(median(&[f64::NAN]).is_err());
    }
    #[test]
    fn median_limit_each_side_for_each_class() {
        use crate::model::NetlistClass;
        for (class, lim) in [(NetlistClass::Plain, 0.25), (NetlistClass::Extracted, 0.10)] {
            assert_eq!(class.kit_median_limit(), lim);
            let v = |m: f64| verdict("e", &[m - 0.05, m, m + 0.05], class.kit_median_limit(), String::new()).unwrap();
            assert!(v(lim - 1e-4).pass, "{class} just under");
            assert!(!v(lim + 1e-4).pass, "{class} just over");
            // the median, not the worst or the least, is judged
            assert!(verdict("e", &[lim + 0.2, lim - 1e-4, 0.0], lim, String::new()).unwrap().pass);
            assert!(!verdict("e", &[lim + 1e-4, lim + 0.2, 0.0], lim, String::new()).unwrap().pass);
        }
    }
}
