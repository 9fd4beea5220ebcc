//! Independent simulation (check d): decks that include the class's
//! netlist as written (the kit's plain netlist, or Magic's extraction
//! before napin's fix-ups; never napin's flattened copy), at points the
//! tables never held, measured with ngspice's own `.meas`. Any miss fails
//! the run, for either class: this check measures napin's own machinery,
//! not the netlist. Each Liberty entry's worst error
//! must be within the specification's 5 % or 2 ps (delay, transition) and
//! 5 % or 0.2 fF (capacitance), whichever is larger; the timing sense read
//! back from the waveforms must equal the written `timing_sense`.
use crate::error::{Error, Result};
use crate::measure::capacitance;
use crate::model::{CellModel, TimingArc};
use crate::runner::{Job, RunResult};
use crate::setup::Setup;
use crate::verify::gate::{Limit, Verdict};
use std::path::{Path, PathBuf};

/// The specification's limits for unseen points.
pub const DELAY_LIMIT: Limit = Limit { rel: 0.05, abs: 2e-12 };
pub const CAP_LIMIT: Limit = Limit { rel: 0.05, abs: 0.2e-15 };
/// Largest time step of the reference runs: the window over this count,
/// twice as fine as napin's own decks (`measure::timing::STEPS_PER_WINDOW`).
/// Measured on the plain netlist at (1.5 ns, 0.01 pF) against the same deck
/// at the window over 1000: cell_rise +0.32 %, rise_transition -0.27 %,
/// cell_fall +0.25 %, fall_transition +0.10 %.
pub const STEPS_PER_WINDOW: f64 = 200.0;
/// Largest time step of the reference capacitance decks: the ramp over
/// this count (twice napin's own), not below the floor.
pub const CAP_STEPS_PER_RAMP: f64 = 200.0;
pub const CAP_MIN_TSTEP_S: f64 = 5e-12;

/// The voltage change between the slew thresholds of a ramp of `swing`
/// volts, rising and falling: what the reference divides its charge by.
pub fn threshold_swings(rise: (f64, f64), fall: (f64, f64), swing: f64) -> (f64, f64) {
    ((rise.1 - rise.0) * swing, (fall.1 - fall.0) * swing)
}

/// Copy, verbatim from the kit netlist, each subckt that holds a device
/// named in the substitution table, with that device's reference replaced.
/// Written by a plain text scan, independent of napin's netlist reader.
pub fn overrides(kit_netlist: &Path, substitutions_file: &Path, out: &Path) -> Result<PathBuf> {
    let subs = crate::netlist::subst::load_substitutions(substitutions_file)?;
    let text = crate::error::read_to_string(kit_netlist)?;
    let mut blocks: Vec<String> = Vec::new();
    let mut cur: Vec<String> = Vec::new();
    let mut inside = false;
    let mut hit = false;
    let mut n_hits = 0;
    for line in text.lines() {
        let low = line.trim_start().to_ascii_lowercase();
        if low.starts_with(".subckt") {
            inside = true;
            hit = false;
            cur.clear();
        }
        if inside {
            let mut l = line.to_string();
            for s in &subs {
                if l.contains(&s.reference) && word_param(&l, "w") == Some(s.w) && word_param(&l, "l") == Some(s.l) {
                    l = l.replace(&s.reference, &s.replacement);
                    hit = true;
                    n_hits += 1;
                }
            }
            cur.push(l);
        }
        if low.starts_with(".ends") {
            inside = false;
            if hit {
                blocks.push(cur.join("\n"));
            }
        }
    }
    if n_hits == 0 && !subs.is_empty() {
        return Err(Error::Kit(format!("{}: no device matches the substitution table", kit_netlist.display())));
    }
    let mut s = format!("* napin: subckts of {} holding a declared substitution\n", kit_netlist.display());
    for b in blocks {
        s.push_str(&b);
        s.push_str("\n\n");
    }
    crate::error::write(out, &s)?;
    Ok(out.to_path_buf())
}

/// `w=5.4` style parameter on one line, as a number.
fn word_param(line: &str, key: &str) -> Option<f64> {
    line.split_whitespace().find_map(|t| {
        let (k, v) = t.split_once('=')?;
        if k.eq_ignore_ascii_case(key) {
            v.parse().ok()
        } else {
            None
        }
    })
}

/// A reference point has the fields of a measured point of an arc.
pub use crate::measure::timing::ArcPoint as RefPoint;

#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
pub struct RefCap {
    pub pin: String,
    pub rise_f: f64,
    pub fall_f: f64,
}

pub fn arc_job(s: &Setup, over: &Path, slew_s: f64, load_f: f64, pad_cap_f: f64, name: &str) -> Result<Job> {
    let h = &s.header;
    if h.output_threshold_pct_rise != h.output_threshold_pct_fall
        || h.slew_lower_threshold_pct_rise != h.slew_lower_threshold_pct_fall
        || h.slew_upper_threshold_pct_rise != h.slew_upper_threshold_pct_fall
    {
        return Err(Error::Check { check: "independent".into(), msg: "reference decks assume equal rise and fall output thresholds".into() });
    }
    let out = s.pin(&s.cfg.arc.pin)?;
    // the same stimulus as napin's decks, on the kit's own netlist, with a
    // finer time step; what is measured and how is this deck's own
    let mut v = crate::measure::timing::stimulus(s, slew_s, load_f, pad_cap_f, STEPS_PER_WINDOW, (5e-12, 200e-12))?;
    v.put("OVERRIDES", over.display().to_string());
    v.put("KIT_NETLIST", s.ref_netlist.display().to_string());
    v.put("INSTANCE", s.ref_instance()?);
    v.num("VO_TH", Setup::level(h.output_threshold_pct_rise, out.v_low, out.v_high));
    v.num("VO_SLO", Setup::level(h.slew_lower_threshold_pct_rise, out.v_low, out.v_high));
    v.num("VO_SHI", Setup::level(h.slew_upper_threshold_pct_rise, out.v_low, out.v_high));
    let deck = v.fill_template("independent_arc.sp")?;
    let meas = ["vstart", "vmid", "vend", "d1", "d2", "s1", "s2"].iter().map(|m| m.to_string()).collect();
    Ok(Job { name: format!("{}_{name}", s.class), deck, meas, init: s.spiceinit.clone() })
}

pub fn ref_point(s: &Setup, slew_s: f64, load_f: f64, r: &crate::runner::RunResult) -> Result<RefPoint> {
    let out = s.pin(&s.cfg.arc.pin)?;
    let swing = out.v_high - out.v_low;
    let (v0, v1, v2) = (r.get("vstart")?, r.get("vmid")?, r.get("vend")?);
    let run_err = |msg: String| Error::Run { deck: r.name.clone(), log: r.log.clone(), msg };
    if (v1 - v0).abs() < 0.98 * swing || (v2 - v1).abs() < 0.98 * swing {
        return Err(run_err(format!("output did not switch fully: {v0} -> {v1} -> {v2} V")));
    }
    let up1 = v1 > v0;
    if (v2 > v1) == up1 {
        return Err(run_err("output moved the same way in both windows".into()));
    }
    let sense = if up1 { "positive_unate" } else { "negative_unate" };
    let derate = s.header.slew_derate_from_library;
    let (d1, d2) = (r.get("d1")?, r.get("d2")?);
    let (s1, s2) = (r.get("s1")?.abs() / derate, r.get("s2")?.abs() / derate);
    let ((cr, tr), (cf, tf)) = if up1 { ((d1, s1), (d2, s2)) } else { ((d2, s2), (d1, s1)) };
    Ok(RefPoint { slew_s, load_f, cell_rise_s: cr, cell_fall_s: cf, rise_transition_s: tr, fall_transition_s: tf, sense: sense.into() })
}

pub fn cap_job(s: &Setup, over: &Path, case: &capacitance::CapCase) -> Result<Job> {
    let p = s.pin(&case.pin)?;
    let (dv_rise, dv_fall) = threshold_swings(s.slew_fracs(true), s.slew_fracs(false), p.v_high - p.v_low);
    // the same stimulus as napin's decks, on the class's netlist as
    // written, with a finer time step; the charge and its division are
    // this deck's own
    let mut v = capacitance::stimulus(s, case, CAP_STEPS_PER_RAMP, CAP_MIN_TSTEP_S)?;
    v.put("OVERRIDES", over.display().to_string());
    v.put("KIT_NETLIST", s.ref_netlist.display().to_string());
    v.put("INSTANCE", s.ref_instance()?);
    v.num("DV_RISE", dv_rise);
    v.num("DV_FALL", dv_fall);
    let deck = v.fill_template("independent_cap.sp")?;
    Ok(Job {
        name: format!("{}_ref_cap_{}_{:.0}ps", s.class, case.pin, case.ramp_s * 1e12),
        deck,
        meas: vec!["cr".into(), "cf".into()],
        init: s.spiceinit.clone(),
    })
}

/// The substitutions file applied, by a text scan, to the class's netlist
/// as written (see `overrides`).
fn overrides_for(s: &Setup) -> Result<PathBuf> {
    overrides(&s.ref_netlist, &s.substitutions_file, &s.work.join("netlists").join(format!("{}.{}.overrides.spice", s.cfg.pad, s.class)))
}

/// The capacitance reference decks: each measured pin at the main ramp.
pub fn cap_ref_jobs(s: &Setup) -> Result<Vec<Job>> {
    let over = overrides_for(s)?;
    capacitance::cases(s).iter().map(|c| cap_job(s, &over, c)).collect()
}

pub fn cap_refs_from_runs(s: &Setup, runs: &[RunResult]) -> Result<Vec<RefCap>> {
    let cases = capacitance::cases(s);
    if runs.len() != cases.len() {
        return Err(Error::Check { check: "independent".into(), msg: format!("{} reference runs for {} pins", runs.len(), cases.len()) });
    }
    let mut caps = Vec::new();
    for (c, r) in cases.iter().zip(runs) {
        caps.push(RefCap { pin: c.pin.clone(), rise_f: r.get("cr")?, fall_f: r.get("cf")? });
    }
    Ok(caps)
}

/// The arc reference decks at every configured point (unseen points
/// first, then those used to choose the grid).
pub fn arc_ref_jobs(s: &Setup, pad_cap_f: f64) -> Result<Vec<Job>> {
    let over = overrides_for(s)?;
    let mut jobs = Vec::new();
    for (i, (p, _)) in s.cfg.independent.all_points().iter().enumerate() {
        jobs.push(arc_job(s, &over, p[0], p[1], pad_cap_f, &format!("ref_arc_{i}"))?);
    }
    Ok(jobs)
}

pub fn arc_refs_from_runs(s: &Setup, runs: &[RunResult]) -> Result<Vec<RefPoint>> {
    let points = s.cfg.independent.all_points();
    if runs.len() != points.len() {
        return Err(Error::Check { check: "independent".into(), msg: format!("{} reference runs for {} points", runs.len(), points.len()) });
    }
    points.iter().zip(runs).map(|((p, _), r)| ref_point(s, p[0], p[1], r)).collect()
}

/// The mark of a point used to choose the grid, in verdict details.
pub const USED_MARK: &str = " [used to choose the grid]";

/// How a verdict names a reference point: its input transition and
/// external load, marked when the point was used to choose the grid.
pub fn point_label(slew_s: f64, load_f: f64, used_for_grid: &[[f64; 2]]) -> String {
    let used = used_for_grid.iter().any(|u| (u[0] - slew_s).abs() <= 1e-6 * u[0] && (u[1] - load_f).abs() <= 1e-6 * u[1]);
    format!("({slew_s:.4e} s, {load_f:.4e} F){}", if used { USED_MARK } else { "" })
}

/// Compare a written cell against the references. One verdict per entry:
/// its worst error over all points, and the first point that breaks the limit.
pub fn judge(cell: &CellModel, pad_cap_f: f64, caps: &[RefCap], pts: &[RefPoint], used_for_grid: &[[f64; 2]]) -> Result<Vec<Verdict>> {
    let mut out = Vec::new();
    for rc in caps {
        let pin = cell
            .signal_pins()
            .find(|p| p.name == rc.pin)
            .ok_or_else(|| Error::Check { check: "independent".into(), msg: format!("cell has no pin {}", rc.pin) })?;
        let mean = 0.5 * (rc.rise_f + rc.fall_f);
        for (attr, ours, reference) in [
            ("capacitance", pin.capacitance_f, mean),
            ("rise_capacitance", pin.rise_capacitance_f, rc.rise_f),
            ("fall_capacitance", pin.fall_capacitance_f, rc.fall_f),
        ] {
            let entry = pin.entry(attr);
            match ours {
                Some(v) => out.push(Verdict::single("independent", &entry, v, reference, CAP_LIMIT, "F")),
                None => return Err(Error::Check { check: "independent".into(), msg: format!("{entry} is not written") }),
            }
        }
    }
    for arc in &cell.arcs {
        out.extend(judge_arc(arc, pad_cap_f, pts, used_for_grid)?);
    }
    Ok(out)
}

pub fn judge_arc(arc: &TimingArc, pad_cap_f: f64, pts: &[RefPoint], used_for_grid: &[[f64; 2]]) -> Result<Vec<Verdict>> {
    if pts.is_empty() {
        return Err(Error::Check { check: "independent".into(), msg: "no reference point".into() });
    }
    let mut out = Vec::new();
    let tables: [(&str, &Option<crate::model::Table2>, fn(&RefPoint) -> f64); 4] = [
        ("cell_rise", &arc.cell_rise, |p| p.cell_rise_s),
        ("cell_fall", &arc.cell_fall, |p| p.cell_fall_s),
        ("rise_transition", &arc.rise_transition, |p| p.rise_transition_s),
        ("fall_transition", &arc.fall_transition, |p| p.fall_transition_s),
    ];
    for (name, t, get) in tables {
        let entry = arc.entry(name);
        let t = t.as_ref().ok_or_else(|| Error::Check { check: "independent".into(), msg: format!("{entry} is not written") })?;
        let mut pairs = Vec::new();
        for p in pts {
            let ours = t.interp(p.slew_s, p.load_f + pad_cap_f)?;
            pairs.push((point_label(p.slew_s, p.load_f, used_for_grid), ours, get(p)));
        }
        let mut v = Verdict::worst("independent", &entry, &pairs, DELAY_LIMIT, "s");
        // the same figure over the unseen points alone, for the report
        let unseen: Vec<(String, f64, f64)> = pairs.iter().filter(|(at, _, _)| !at.contains(USED_MARK)).cloned().collect();
        if !unseen.is_empty() && unseen.len() < pairs.len() {
            let u = Verdict::worst("independent", &entry, &unseen, DELAY_LIMIT, "s");
            v.detail.push_str(&format!("; over the {} unseen points alone: {:.2}% ({})", unseen.len(), u.value * 100.0, u.detail));
        }
        out.push(v);
    }
    // timing sense: every reference waveform must show the written sense
    let entry = arc.entry("timing_sense");
    let bad: Vec<String> = pts.iter().filter(|p| p.sense != arc.timing_sense).map(|p| format!("{} at {}", p.sense, point_label(p.slew_s, p.load_f, used_for_grid))).collect();
    out.push(Verdict {
        check: "independent".into(),
        entry,
        value: bad.len() as f64,
        limit: "0 reference points with another sense".into(),
        pass: bad.is_empty(),
        detail: if bad.is_empty() { format!("written {} matches every reference waveform", arc.timing_sense) } else { format!("written {}, reference: {}", arc.timing_sense, bad.join("; ")) },
    });
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn threshold_swings_are_the_differences_of_the_fractions() {
        // unequal fractions: a sum (1.0 or 1.1) or a swapped edge would differ
        let (r, f) = threshold_swings((0.2, 0.8), (0.1, 0.8), 3.3);
        assert!((r - 0.6 * 3.3).abs() < 1e-12, "{r}");
        assert!((f - 0.7 * 3.3).abs() < 1e-12, "{f}");
    }
    #[test]
    fn a_point_used_for_the_grid_is_marked() {
        let used = [[1e-9, 13e-12]];
        assert!(point_label(1e-9, 13e-12, &used).contains("used to choose the grid"));
        assert!(!point_label(1e-9, 14e-12, &used).contains("used"));
    }
    #[test]
    fn the_unseen_points_get_their_own_worst_figure() {
        use crate::measure::timing::ArcPoint;
        use crate::model::{Table2, TimingArc};
        // a flat 1 ns table; the used point is 4 % off, the unseen ones 1 % and 2 %
        let t = Table2::new(vec![0.0, 2e-9], vec![0.0, 1e-12], vec![vec![1e-9, 1e-9], vec![1e-9, 1e-9]]).unwrap();
        let arc = TimingArc {
            pin: "PAD".into(),
            related_pin: "OUT".into(),
            timing_type: "combinational".into(),
            timing_sense: "positive_unate".into(),
            when: String::new(),
            sdf_cond: String::new(),
            cell_rise: Some(t.clone()),
            cell_fall: Some(t.clone()),
            rise_transition: Some(t.clone()),
            fall_transition: Some(t),
        };
        let p = |slew: f64, load: f64, v: f64| ArcPoint { slew_s: slew, load_f: load, cell_rise_s: v, cell_fall_s: v, rise_transition_s: v, fall_transition_s: v, sense: "positive_unate".into() };
        let pts = [p(1e-9, 0.5e-12, 1.04e-9), p(0.5e-9, 0.2e-12, 1.01e-9), p(1.5e-9, 0.7e-12, 1.02e-9)];
        let vs = judge_arc(&arc, 0.0, &pts, &[[1e-9, 0.5e-12]]).unwrap();
        let cr = &vs[0];
        assert!(cr.pass && (cr.value - 0.04 / 1.04).abs() < 1e-9, "{}", cr.value);
        assert!(cr.detail.contains("over the 2 unseen points alone: 1.96%"), "{}", cr.detail);
    }
}
