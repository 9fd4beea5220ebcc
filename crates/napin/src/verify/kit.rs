//! Kit comparison (check e): the median relative error of each written
//! table and capacitance against the kit's entry for the same arc or pin,
//! at the kit's own index points, interpolating napin's table (the kit's
//! values are read, never copied). The specification's limit is 25 % for
//! plain netlists and 10 % for extracted ones
//! (`NetlistClass::kit_median_limit`).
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

/// Compare every measured entry of `cell` with the kit library, each
/// table's median against `limit`. `pad_cap_f` is napin's capacitance of
/// the arcs' output pin (the table's index_2 minus the external load).
pub fn judge(cell: &CellModel, kit_lib: &liberty::ast::Group, header: &LibHeader, pad_cap_f: f64, limit: f64) -> Result<Vec<Verdict>> {
    let kcell = liberty::kit::find_cell(kit_lib, &cell.name)?;
    let mut out = Vec::new();
    for p in cell.signal_pins() {
        if p.caps().iter().all(|(_, c)| c.is_none()) {
            continue;
        }
        let k = liberty::kit::pin_caps(kcell, &p.name, header)?;
        // Liberty: without rise_/fall_capacitance, `capacitance` applies to both edges
        let kc = k.capacitance_f.ok_or_else(|| Error::Check { check: "kit".into(), msg: format!("kit pin {} has no capacitance", p.name) })?;
        for (attr, ours, kit) in [
            ("capacitance", p.capacitance_f, Some(kc)),
            ("rise_capacitance", p.rise_capacitance_f, k.rise_capacitance_f.or(Some(kc))),
            ("fall_capacitance", p.fall_capacitance_f, k.fall_capacitance_f.or(Some(kc))),
        ] {
            if let (Some(o), Some(kv)) = (ours, kit) {
                let e = (o - kv).abs() / kv.abs();
                let src = if attr != "capacitance" && (if attr == "rise_capacitance" { k.rise_capacitance_f } else { k.fall_capacitance_f }).is_none() {
                    "kit capacitance (the kit gives no edge value)"
                } else {
                    "kit"
                };
                out.push(verdict(&p.entry(attr), &[e], limit, format!("ours {o:.6e} F, {src} {kv:.6e} F"))?);
            }
        }
    }
    for a in &cell.arcs {
        let g = liberty::kit::timing_group(kcell, &a.pin, &a.related_pin, &a.when)?;
        let kit_pin_cap = liberty::kit::pin_caps(kcell, &a.pin, header)?
            .capacitance_f
            .ok_or_else(|| Error::Check { check: "kit".into(), msg: format!("kit pin {} has no capacitance, so its tables' external loads are unknown", a.pin) })?;
        for (name, t) in a.tables() {
            let Some(t) = t else { continue };
            let kt = liberty::kit::read_table(g, name, header)?;
            if kt.index_2.iter().any(|&x2| x2 < kit_pin_cap) {
                return Err(Error::Check {
                    check: "kit".into(),
                    msg: format!("{}: a kit index_2 value lies below the kit's {} capacitance {kit_pin_cap:e} F", a.entry(name), a.pin),
                });
            }
            // signed relative error at every kit index point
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
            let errs: Vec<f64> = signed.iter().map(|e| e.abs()).collect();
            let mean_signed = signed.iter().sum::<f64>() / signed.len() as f64;
            out.push(verdict(
                &a.entry(name),
                &errs,
                limit,
                format!("{} kit points at the kit's external loads; mean signed error {:+.1}%", errs.len(), mean_signed * 100.0),
            )?);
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
