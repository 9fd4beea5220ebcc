//! Kit comparison (check e): the median relative error of each written
//! table and capacitance against the kit's entry for the same arc or pin,
//! at the kit's own index points, interpolating napin's table (the kit's
//! values are read, never copied). The specification's limit for plain
//! netlists is 25 %.
use crate::error::{Error, Result};
use crate::liberty;
use crate::model::{CellModel, LibHeader};
use crate::verify::gate::Verdict;

pub const MEDIAN_LIMIT: f64 = 0.25;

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

fn verdict(entry: &str, errs: &[f64], detail: String) -> Result<Verdict> {
    let m = median(errs)?;
    Ok(Verdict {
        check: "kit".into(),
        entry: entry.into(),
        value: m,
        limit: format!("median {}%", MEDIAN_LIMIT * 100.0),
        pass: m <= MEDIAN_LIMIT,
        detail,
    })
}

/// Compare every measured entry of `cell` with the kit library.
pub fn judge(cell: &CellModel, kit_lib: &liberty::ast::Group, header: &LibHeader) -> Result<Vec<Verdict>> {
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
                out.push(verdict(&p.entry(attr), &[e], format!("ours {o:.6e} F, {src} {kv:.6e} F"))?);
            }
        }
    }
    for a in &cell.arcs {
        let g = liberty::kit::timing_group(kcell, &a.pin, &a.related_pin, &a.when)?;
        for (name, t) in a.tables() {
            let Some(t) = t else { continue };
            let kt = liberty::kit::read_table(g, name, header)?;
            // signed relative error at every kit index point
            let mut signed = Vec::new();
            for (i, &x1) in kt.index_1.iter().enumerate() {
                for (j, &x2) in kt.index_2.iter().enumerate() {
                    let ours = t.interp(x1, x2).map_err(|e| Error::Check {
                        check: "kit".into(),
                        msg: format!("{}: kit point ({x1:e}, {x2:e}) outside napin's grid: {e}", a.entry(name)),
                    })?;
                    signed.push((ours - kt.values[i][j]) / kt.values[i][j]);
                }
            }
            let errs: Vec<f64> = signed.iter().map(|e| e.abs()).collect();
            let mean_signed = signed.iter().sum::<f64>() / signed.len() as f64;
            out.push(verdict(
                &a.entry(name),
                &errs,
                format!("{} kit points; mean signed error {:+.1}%", errs.len(), mean_signed * 100.0),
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
    fn median_odd_even_and_order() {
        assert_eq!(median(&[0.3, 0.1, 0.2]).unwrap(), 0.2);
        assert_eq!(median(&[0.1, 0.2, 0.3]).unwrap(), 0.2);
        assert_eq!(median(&[0.4, 0.1, 0.3, 0.2]).unwrap(), 0.25);
        assert!(median(&[]).is_err());
        assert!(median(&[f64::NAN]).is_err());
    }
    #[test]
    fn median_limit_each_side() {
        let v = |m: f64| verdict("e", &[m - 0.1, m, m + 0.1], String::new()).unwrap();
        assert!(v(0.2499).pass);
        assert!(!v(0.2501).pass);
    }
}
