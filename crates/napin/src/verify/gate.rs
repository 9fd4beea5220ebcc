//! Verdicts, limits, and the released library. Two kinds of gate:
//! - the independent check (napin's written values against direct ngspice
//!   runs on the same class's netlist) measures napin's own machinery: any
//!   miss fails the run ([`require_all_pass`]);
//! - the kit comparison measures the netlist against the kit's tables: an
//!   entry that misses is left out of the released library ([`release`])
//!   and stands on the unmet list by name with its measured error, and the
//!   run fails when the misses differ from the committed list
//!   (`verify::expected`).
//! A released entry that misses, or that was never judged, fails
//! [`gate_released`].
use crate::error::{Error, Result};
use crate::model::CellModel;
use serde::{Deserialize, Serialize};

/// An error limit: `|ours - reference| <= max(rel * |reference|, abs)`.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Limit {
    pub rel: f64,
    pub abs: f64,
}

impl Limit {
    pub fn allowed(&self, reference: f64) -> f64 {
        (self.rel * reference.abs()).max(self.abs)
    }
    pub fn allows(&self, ours: f64, reference: f64) -> bool {
        ours.is_finite() && reference.is_finite() && (ours - reference).abs() <= self.allowed(reference)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Verdict {
    /// "independent" or "kit"
    pub check: String,
    /// `PAD:capacitance`, `PAD<-OUT:cell_rise`, ...
    pub entry: String,
    /// the judged figure: worst relative error (independent) or median
    /// relative error (kit); a count for the timing sense
    pub value: f64,
    pub limit: String,
    pub pass: bool,
    pub detail: String,
}

/// Relative error; against a reference of exactly zero it is 0 when ours
/// is zero too and the largest finite number otherwise (never NaN or
/// infinity, which JSON cannot hold).
fn rel(ours: f64, reference: f64) -> f64 {
    if reference == 0.0 {
        return if ours == 0.0 { 0.0 } else { f64::MAX };
    }
    (ours - reference).abs() / reference.abs()
}

impl Verdict {
    pub fn single(check: &str, entry: &str, ours: f64, reference: f64, limit: Limit, unit: &str) -> Verdict {
        Verdict {
            check: check.into(),
            entry: entry.into(),
            value: rel(ours, reference),
            limit: format!("{}% or {:e} {unit}", limit.rel * 100.0, limit.abs),
            pass: limit.allows(ours, reference),
            detail: format!("ours {ours:.6e} {unit}, reference {reference:.6e} {unit}, error {:.6e} {unit}", ours - reference),
        }
    }

    /// The worst of several points: the one whose error uses the largest
    /// share of what the limit allows there. Passes only if every point does.
    pub fn worst(check: &str, entry: &str, pairs: &[(String, f64, f64)], limit: Limit, unit: &str) -> Verdict {
        let mut worst: Option<(usize, f64)> = None;
        for (i, (_, ours, reference)) in pairs.iter().enumerate() {
            let share = if ours.is_finite() && reference.is_finite() { (ours - reference).abs() / limit.allowed(*reference) } else { f64::INFINITY };
            if worst.map_or(true, |(_, w)| share > w) {
                worst = Some((i, share));
            }
        }
        let pass = !pairs.is_empty() && pairs.iter().all(|(_, o, r)| limit.allows(*o, *r));
        match worst {
            None => Verdict { check: check.into(), entry: entry.into(), value: f64::NAN, limit: String::new(), pass: false, detail: "no point".into() },
            Some((i, share)) => {
                let (at, ours, reference) = &pairs[i];
                Verdict {
                    check: check.into(),
                    entry: entry.into(),
                    value: rel(*ours, *reference),
                    limit: format!("{}% or {:e} {unit}", limit.rel * 100.0, limit.abs),
                    pass,
                    detail: format!(
                        "worst of {} points at {at}: ours {ours:.6e} {unit}, reference {reference:.6e} {unit}, error {:.6e} {unit} ({:.2} of the allowed)",
                        pairs.len(),
                        ours - reference,
                        share
                    ),
                }
            }
        }
    }
}

/// An error listing every failing verdict of `check`; `Ok` when they all
/// pass. A check with no verdict at all is an error too.
pub fn require_all_pass(verdicts: &[Verdict], check: &str) -> Result<()> {
    let of: Vec<&Verdict> = verdicts.iter().filter(|v| v.check == check).collect();
    if of.is_empty() {
        return Err(Error::Check { check: check.into(), msg: "no verdict: the check did not run".into() });
    }
    let bad: Vec<String> = of.iter().filter(|v| !v.pass).map(|v| format!("{}: {:.2}% against {} ({})", v.entry, v.value * 100.0, v.limit, v.detail)).collect();
    if bad.is_empty() {
        Ok(())
    } else {
        Err(Error::Check { check: check.into(), msg: format!("{} of {} entries missed:\n  {}", bad.len(), of.len(), bad.join("\n  ")) })
    }
}

/// Entries of a cell that carry a measured value, by id.
pub fn measured_entries(cell: &CellModel) -> Vec<String> {
    let mut v = Vec::new();
    for p in cell.signal_pins() {
        v.extend(p.caps().iter().filter(|(_, c)| c.is_some()).map(|(attr, _)| p.entry(attr)));
        v.extend(limit_entries(p));
        v.extend(output_voltage_entries(p));
    }
    for a in &cell.arcs {
        v.extend(a.tables().iter().filter(|(_, t)| t.is_some()).map(|(n, _)| a.entry(n)));
        v.push(a.entry("timing_sense"));
    }
    v
}

/// The entries of a pin's Liberty limits that are written:
/// `PAD:max_capacitance`, `PAD:max_transition`.
pub fn limit_entries(p: &crate::model::PinDecl) -> Vec<String> {
    let mut v = Vec::new();
    if p.max_capacitance_f.is_some() {
        v.push(p.entry("max_capacitance"));
    }
    if p.max_transition_s.is_some() {
        v.push(p.entry("max_transition"));
    }
    v
}

/// The levels of the `output_voltage` group a pin names, one entry each:
/// `PAD:output_voltage:vol`, `:voh`, `:vomin`, `:vomax`.
pub const OUTPUT_LEVELS: [&str; 4] = ["vol", "voh", "vomin", "vomax"];
pub fn output_voltage_entries(p: &crate::model::PinDecl) -> Vec<String> {
    if p.output_voltage.is_none() {
        return Vec::new();
    }
    OUTPUT_LEVELS.iter().map(|l| p.entry(&format!("output_voltage:{l}"))).collect()
}

/// The released cell: the candidate less every entry with a failing
/// verdict. An arc whose sense fails, or that keeps no table, is dropped.
/// A pin's limit goes with its own verdict; a pin's `output_voltage` goes
/// when any of its levels fails (and the group with the last pin naming it).
pub fn release(candidate: &CellModel, verdicts: &[Verdict]) -> (CellModel, Vec<String>) {
    let failed = |e: &str| verdicts.iter().any(|v| v.entry == e && !v.pass);
    let mut cell = candidate.clone();
    let mut removed = Vec::new();
    for p in cell.signal_pins_mut() {
        for (attr, slot) in [
            ("capacitance", &mut p.capacitance_f),
            ("rise_capacitance", &mut p.rise_capacitance_f),
            ("fall_capacitance", &mut p.fall_capacitance_f),
        ] {
            let e = format!("{}:{attr}", p.name);
            if slot.is_some() && failed(&e) {
                *slot = None;
                removed.push(e);
            }
        }
        for (attr, slot) in [("max_capacitance", &mut p.max_capacitance_f), ("max_transition", &mut p.max_transition_s)] {
            let e = format!("{}:{attr}", p.name);
            if slot.is_some() && failed(&e) {
                *slot = None;
                removed.push(e);
            }
        }
        if p.output_voltage.is_some() {
            let bad: Vec<String> = OUTPUT_LEVELS.iter().map(|l| format!("{}:output_voltage:{l}", p.name)).filter(|e| failed(e)).collect();
            if !bad.is_empty() {
                p.output_voltage = None;
                removed.push(format!("{}:output_voltage ({})", p.name, bad.join(", ")));
            }
        }
    }
    let named: Vec<String> = cell.signal_pins().filter_map(|p| p.output_voltage.clone()).collect();
    cell.output_voltages.retain(|o| named.contains(&o.name));
    let mut arcs = Vec::new();
    for mut a in cell.arcs.drain(..) {
        let id = |n: &str| format!("{}<-{}:{n}", a.pin, a.related_pin);
        // a table kind that misses the kit median of its class of arcs is
        // left out of every arc of the class
        let class = a.arc_class();
        let class_entry = |n: &str| format!("{class}:{n}");
        let table_failed = |n: &str| failed(&id(n)) || failed(&class_entry(n));
        if failed(&id("timing_sense")) {
            removed.push(id("timing_sense"));
            continue;
        }
        // a delay table and its transition table go together: an STA tool
        // cannot use one without the other (OpenSTA warns), so a miss on
        // either leaves both out
        for (n1, n2, pair) in [
            ("cell_rise", "rise_transition", [&mut a.cell_rise, &mut a.rise_transition]),
            ("cell_fall", "fall_transition", [&mut a.cell_fall, &mut a.fall_transition]),
        ] {
            let [t1, t2] = pair;
            let (f1, f2) = (t1.is_some() && table_failed(n1), t2.is_some() && table_failed(n2));
            if f1 || f2 {
                for (n, t, f, other) in [(n1, t1, f1, n2), (n2, t2, f2, n1)] {
                    if t.is_some() {
                        *t = None;
                        removed.push(if f { format!("{} ({})", id(n), if failed(&id(n)) { id(n) } else { class_entry(n) }) } else { format!("{} (passed, left out with {})", id(n), id(other)) });
                    }
                }
            }
        }
        if a.cell_rise.is_some() || a.cell_fall.is_some() || a.rise_transition.is_some() || a.fall_transition.is_some() {
            arcs.push(a);
        } else {
            removed.push(format!("{}<-{} (whole arc: no table left)", a.pin, a.related_pin));
        }
    }
    cell.arcs = arcs;
    (cell, removed)
}

/// Notes for the candidate library: each measured entry the released
/// library does not hold, keyed as the Liberty writer's notes are
/// (`PIN:attribute`, `PIN<-RELATED:table`), with the verdict that left it
/// out (or why it went with another entry). `released` is `None` when the
/// cell was left out whole, for `whole_reason`.
pub fn left_out_notes(candidate: &CellModel, released: Option<&CellModel>, verdicts: &[Verdict], whole_reason: &str) -> std::collections::BTreeMap<String, String> {
    let kept: Vec<String> = released.map(measured_entries).unwrap_or_default();
    let failing = |e: &str| -> Vec<String> {
        verdicts
            .iter()
            .filter(|v| v.entry == e && !v.pass)
            .map(|v| format!("{} check {} {:.2}% against {}", v.check, v.entry, v.value * 100.0, v.limit))
            .collect()
    };
    let mut notes = std::collections::BTreeMap::new();
    let mut note = |key: String, why: String| {
        notes.entry(key).and_modify(|n: &mut String| {
            if !n.contains(&why) {
                n.push_str("; ");
                n.push_str(&why);
            }
        }).or_insert(why);
    };
    let reason = |e: &str, class_entry: Option<String>| -> String {
        let mut v = failing(e);
        if let Some(c) = class_entry {
            v.extend(failing(&c));
        }
        if released.is_none() && v.is_empty() {
            format!("left out of the released library with the whole cell: {whole_reason}")
        } else if v.is_empty() {
            "left out of the released library with the entry it pairs with (a delay table goes with its transition table, an arc with its timing sense)".to_string()
        } else {
            format!("left out of the released library: {}", v.join("; "))
        }
    };
    for p in candidate.signal_pins() {
        for e in p.caps().iter().filter(|(_, c)| c.is_some()).map(|(a, _)| p.entry(a)).chain(limit_entries(p)) {
            if !kept.contains(&e) {
                note(e.clone(), reason(&e, None));
            }
        }
        for e in output_voltage_entries(p) {
            if !kept.contains(&e) {
                note(p.entry("output_voltage"), reason(&e, None));
            }
        }
    }
    for a in &candidate.arcs {
        for (n, t) in a.tables() {
            let e = a.entry(n);
            if t.is_some() && !kept.contains(&e) {
                let mut why = reason(&e, Some(a.class_entry(n)));
                let sense = failing(&a.entry("timing_sense"));
                if !sense.is_empty() {
                    why = format!("left out of the released library with its arc: {}", sense.join("; "));
                }
                note(e, why);
            }
        }
    }
    notes
}

/// A pin capacitance a cell must carry to be released: the pin and which
/// of `capacitance`, `rise_capacitance`, `fall_capacitance` the reference
/// (the kit's Liberty) gives on it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct RequiredCap {
    pub pin: String,
    pub attrs: Vec<String>,
}

/// The released library's cell: [`release`]'s cell when it keeps every
/// capacitance of `required`, or `None` (the cell left out whole; an empty
/// library is written) with the reason at the end of the removed list. A
/// cell is never released with a pin capacitance missing: a tool reading
/// the library would take it as zero.
pub fn release_cell(candidate: &CellModel, verdicts: &[Verdict], required: &[RequiredCap]) -> (Option<CellModel>, Vec<String>) {
    let (cell, mut removed) = release(candidate, verdicts);
    let mut missing = Vec::new();
    for r in required {
        let Some(p) = cell.signal_pins().find(|p| p.name == r.pin) else {
            missing.push(format!("{} (no such pin in the model)", r.pin));
            continue;
        };
        let lacking: Vec<&str> = r.attrs.iter().filter(|a| !p.caps().iter().any(|(n, v)| n == a && v.is_some())).map(String::as_str).collect();
        if lacking.is_empty() {
            continue;
        }
        let was_measured = candidate.signal_pins().any(|c| c.name == r.pin && c.capacitance_f.is_some());
        missing.push(format!("{} ({}: {})", r.pin, lacking.join(", "), if was_measured { "left out by a failed check" } else { "not measured" }));
    }
    if missing.is_empty() {
        (Some(cell), removed)
    } else {
        removed.push(format!("cell {} (whole): {} of {} pins lack a released capacitance: {}", candidate.name, missing.len(), required.len(), missing.join("; ")));
        (None, removed)
    }
}

/// The verdicts a released entry needs, as (entry, check) pairs: a pin
/// capacitance, a pin's limit and each level of its `output_voltage` the
/// independent check's; a timing table the independent
/// check's on the arc's table and the kit gate's on its class of arcs
/// ([`crate::model::TimingArc::class_entry`]); a timing sense both checks'
/// on the arc.
pub fn required_verdicts(released: &CellModel) -> Vec<(String, &'static str)> {
    let mut v = Vec::new();
    for p in released.signal_pins() {
        for (attr, c) in p.caps() {
            if c.is_some() {
                v.push((p.entry(attr), "independent"));
            }
        }
        for e in limit_entries(p).into_iter().chain(output_voltage_entries(p)) {
            v.push((e, "independent"));
        }
    }
    for a in &released.arcs {
        for (n, t) in a.tables() {
            if t.is_some() {
                v.push((a.entry(n), "independent"));
                v.push((a.class_entry(n), "kit"));
            }
        }
        v.push((a.entry("timing_sense"), "independent"));
        v.push((a.entry("timing_sense"), "kit"));
    }
    v
}

/// The accuracy gate on a released cell: every verdict of
/// [`required_verdicts`] must be there and pass. Fails CI otherwise.
pub fn gate_released(released: &CellModel, verdicts: &[Verdict]) -> Result<()> {
    let mut bad = Vec::new();
    for (e, c) in required_verdicts(released) {
        let vs: Vec<&Verdict> = verdicts.iter().filter(|v| v.entry == e && v.check == c).collect();
        if vs.is_empty() {
            bad.push(format!("{e}: no {c} verdict"));
        } else if let Some(v) = vs.iter().find(|v| !v.pass) {
            bad.push(format!("{e}: {c} check failed ({:.4} against {}; {})", v.value, v.limit, v.detail));
        }
    }
    if bad.is_empty() {
        Ok(())
    } else {
        Err(Error::Check { check: "released library".into(), msg: bad.join("\n  ") })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    const L: Limit = Limit { rel: 0.05, abs: 2e-12 };

    #[test]
    fn limit_is_the_larger_of_relative_and_absolute() {
        // 1 ns: 5 % is 50 ps
        assert!(L.allows(1.0499e-9, 1e-9));
        assert!(!L.allows(1.0501e-9, 1e-9));
        assert!(L.allows(0.9501e-9, 1e-9));
        assert!(!L.allows(0.9499e-9, 1e-9));
        // 10 ps: 2 ps is larger than 5 %
        assert!(L.allows(11.99e-12, 10e-12));
        assert!(!L.allows(12.01e-12, 10e-12));
        assert!(L.allows(8.01e-12, 10e-12));
        assert!(!L.allows(7.99e-12, 10e-12));
        assert!(!L.allows(f64::NAN, 1e-9));
    }

    fn pairs(v: &[(f64, f64)]) -> Vec<(String, f64, f64)> {
        v.iter().enumerate().map(|(i, (a, b))| (format!("p{i}"), *a, *b)).collect()
    }

    #[test]
    fn worst_is_the_largest_error_in_either_order() {
        let a = pairs(&[(1.01e-9, 1e-9), (2.08e-9, 2e-9), (3.0e-9, 3e-9)]);
        let mut b = a.clone();
        b.reverse();
        for p in [a, b] {
            let v = Verdict::worst("t", "e", &p, L, "s");
            assert!((v.value - 0.04).abs() < 1e-9, "{}", v.value);
            assert!(v.pass);
        }
    }

    #[test]
    fn one_point_past_the_limit_fails_the_entry_either_side() {
        for bad in [(1.06e-9, 1e-9), (0.94e-9, 1e-9)] {
            let p = pairs(&[(2.0e-9, 2e-9), bad, (3.01e-9, 3e-9)]);
            let v = Verdict::worst("t", "e", &p, L, "s");
            assert!(!v.pass);
            assert!(v.detail.contains("p1"), "{}", v.detail);
        }
    }

    #[test]
    fn worst_is_the_largest_share_of_the_allowance_not_the_largest_error() {
        // p0: 2 ps off a 10 ps reference, where 2 ps is allowed: share 1.0;
        // p1: 40 ps off 1 ns, where 50 ps is allowed: share 0.8. The error
        // and the error times the allowance are both larger at p1.
        let a = pairs(&[(12e-12, 10e-12), (1.04e-9, 1e-9)]);
        let mut b = a.clone();
        b.reverse();
        for p in [a, b] {
            let v = Verdict::worst("t", "e", &p, L, "s");
            assert!(v.detail.contains("(1.00 of the allowed)"), "{}", v.detail);
            assert!((v.value - 0.2).abs() < 1e-9, "{}", v.value);
        }
    }

    #[test]
    fn require_all_pass_names_the_single_miss() {
        let ok = |e: &str| Verdict { check: "independent".into(), entry: e.into(), value: 0.01, limit: "5%".into(), pass: true, detail: String::new() };
        let mut vs = vec![ok("PAD:capacitance"), ok("OUT:capacitance"), ok("PAD<-OUT:cell_rise")];
        require_all_pass(&vs, "independent").unwrap();
        vs[1].pass = false;
        let e = require_all_pass(&vs, "independent").unwrap_err().to_string();
        assert!(e.contains("OUT:capacitance") && !e.contains("PAD:capacitance:") && e.contains("1 of 3"), "{e}");
        assert!(require_all_pass(&vs, "kit").is_err(), "no kit verdict is an error");
    }

    #[test]
    fn no_point_is_a_failure() {
        assert!(!Verdict::worst("t", "e", &[], L, "s").pass);
    }
}
