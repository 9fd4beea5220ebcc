//! Independent simulation (check d): decks that include the kit's netlist
//! directly (not napin's flattened copy), at points the tables never held,
//! measured with ngspice's own `.meas`. Each Liberty entry's worst error
//! must be within the specification's 5 % or 2 ps (delay, transition) and
//! 5 % or 0.2 fF (capacitance), whichever is larger; the timing sense read
//! back from the waveforms must equal the written `timing_sense`.
use crate::error::{Error, Result};
use crate::measure::capacitance;
use crate::model::{CellModel, TimingArc};
use crate::runner::{Job, Runner};
use crate::setup::Setup;
use crate::verify::gate::{Limit, Verdict};
use std::path::{Path, PathBuf};

/// The specification's limits for unseen points.
pub const DELAY_LIMIT: Limit = Limit { rel: 0.05, abs: 2e-12 };
pub const CAP_LIMIT: Limit = Limit { rel: 0.05, abs: 0.2e-15 };
/// Largest time step of the reference runs: the window over this count.
pub const STEPS_PER_WINDOW: f64 = 1000.0;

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
    v.put("KIT_NETLIST", s.kit_netlist.display().to_string());
    v.num("VO_TH", Setup::level(h.output_threshold_pct_rise, out.v_low, out.v_high));
    v.num("VO_SLO", Setup::level(h.slew_lower_threshold_pct_rise, out.v_low, out.v_high));
    v.num("VO_SHI", Setup::level(h.slew_upper_threshold_pct_rise, out.v_low, out.v_high));
    let deck = v.fill_template("independent_arc.sp")?;
    let meas = ["vstart", "vmid", "vend", "d1", "d2", "s1", "s2"].iter().map(|m| m.to_string()).collect();
    Ok(Job { name: name.to_string(), deck, meas })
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
    let (lo_r, hi_r) = s.slew_fracs(true);
    let (lo_f, hi_f) = s.slew_fracs(false);
    let swing = p.v_high - p.v_low;
    // the same stimulus as napin's decks, on the kit's own netlist, with a
    // finer time step; the charge and its division are this deck's own
    let mut v = capacitance::stimulus(s, case, 200.0)?;
    v.put("OVERRIDES", over.display().to_string());
    v.put("KIT_NETLIST", s.kit_netlist.display().to_string());
    v.num("DV_RISE", (hi_r - lo_r) * swing);
    v.num("DV_FALL", (hi_f - lo_f) * swing);
    let deck = v.fill_template("independent_cap.sp")?;
    Ok(Job { name: format!("ref_cap_{}", case.pin), deck, meas: vec!["cr".into(), "cf".into()] })
}

/// Run the reference decks: capacitance of each measured pin and the arc
/// at each configured unseen point.
pub fn run_references(s: &Setup, runner: &Runner, pad_cap_f: f64) -> Result<(Vec<RefCap>, Vec<RefPoint>)> {
    let over = overrides(&s.kit_netlist, &s.substitutions_file, &s.work.join("netlists").join("kit_overrides.spice"))?;
    let cases = capacitance::cases(s);
    let mut jobs = Vec::new();
    for c in &cases {
        jobs.push(cap_job(s, &over, c)?);
    }
    for (i, p) in s.cfg.independent.points.iter().enumerate() {
        jobs.push(arc_job(s, &over, p[0], p[1], pad_cap_f, &format!("ref_arc_{i}"))?);
    }
    let runs = runner.run_all(jobs)?;
    let mut caps = Vec::new();
    for (c, r) in cases.iter().zip(&runs) {
        caps.push(RefCap { pin: c.pin.clone(), rise_f: r.get("cr")?, fall_f: r.get("cf")? });
    }
    let mut pts = Vec::new();
    for (p, r) in s.cfg.independent.points.iter().zip(&runs[cases.len()..]) {
        pts.push(ref_point(s, p[0], p[1], r)?);
    }
    Ok((caps, pts))
}

/// Compare a written cell against the references. One verdict per entry:
/// its worst error over all points, and the first point that breaks the limit.
pub fn judge(cell: &CellModel, pad_cap_f: f64, caps: &[RefCap], pts: &[RefPoint]) -> Result<Vec<Verdict>> {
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
        out.extend(judge_arc(arc, pad_cap_f, pts)?);
    }
    Ok(out)
}

pub fn judge_arc(arc: &TimingArc, pad_cap_f: f64, pts: &[RefPoint]) -> Result<Vec<Verdict>> {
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
            pairs.push((format!("({:.4e} s, {:.4e} F)", p.slew_s, p.load_f), ours, get(p)));
        }
        out.push(Verdict::worst("independent", &entry, &pairs, DELAY_LIMIT, "s"));
    }
    // timing sense: every reference waveform must show the written sense
    let entry = arc.entry("timing_sense");
    let bad: Vec<String> = pts.iter().filter(|p| p.sense != arc.timing_sense).map(|p| format!("{} at ({:e}, {:e})", p.sense, p.slew_s, p.load_f)).collect();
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
