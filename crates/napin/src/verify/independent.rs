//! Independent check (d): napin's written values against the independent
//! reference (`crate::reference`: its own decks on the class's netlist as
//! written, measured with ngspice's own `.meas`), at points the tables
//! never held. Any miss fails the run, for either class: this check
//! measures napin's own machinery, not the netlist. Each Liberty entry's
//! worst error must be within the specification's 5 % or 2 ps (delay,
//! transition) and 5 % or 0.2 fF (capacitance), whichever is larger; the
//! timing sense read from the waveforms must equal the written
//! `timing_sense`. This module only judges; it makes no deck.
use crate::error::{Error, Result};
use crate::model::{CellModel, PinCap, TimingArc};
use std::path::Path;
use crate::verify::gate::{Limit, Verdict};

pub use crate::reference::{RefCap, RefLimits, RefOutputVoltage, RefPoint};

/// The specification's limits for unseen points.
pub const DELAY_LIMIT: Limit = Limit { rel: 0.05, abs: 2e-12 };
pub const CAP_LIMIT: Limit = Limit { rel: 0.05, abs: 0.2e-15 };
/// Output voltages: the specification's 5 %, or 1 mV (the last digit a
/// Liberty voltage is written with) for levels at a rail.
pub const VOLTAGE_LIMIT: Limit = Limit { rel: 0.05, abs: 1e-3 };

/// A ramp in picoseconds for a verdict name: `1000`, `16.67`.
pub fn ramp_ps(ramp_s: f64) -> String {
    let t = format!("{:.2}", ramp_s * 1e12);
    t.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn check_err(msg: impl Into<String>) -> Error {
    Error::Check { check: "independent".into(), msg: msg.into() }
}

/// The reference's pin capacitances a run wrote to `<dir>/references.json`,
/// as (pin, ramp, rise, fall).
pub fn read_ref_caps(dir: &Path) -> Result<Vec<(String, f64, f64, f64)>> {
    let r: References = crate::error::read_json(&dir.join("references.json"))?;
    Ok(r.caps.iter().map(|c| (c.pin.clone(), c.ramp_s, c.rise_f, c.fall_f)).collect())
}

/// Everything the reference measured in one class's run, as written to
/// `<build>/<pad>/<corner>/<class>/references.json`.
#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
pub struct References {
    pub caps: Vec<RefCap>,
    pub points: Vec<RefPoint>,
    pub limits: Option<RefLimits>,
    pub output_voltage: Option<RefOutputVoltage>,
}

/// napin's values at the datasheet ramps (switching, rise, fall and their
/// mean) against the reference's at the same ramp, with the capacitance
/// limit; entries `PIN:rise_capacitance@1000ps`. Every napin value must
/// have its reference.
pub fn judge_datasheet(caps: &[PinCap], refs: &[RefCap]) -> Result<Vec<Verdict>> {
    let mut out = Vec::new();
    for c in caps {
        let rc = refs
            .iter()
            .find(|r| r.pin == c.pin && crate::reference::same_ramp(r.ramp_s, c.ramp_s))
            .ok_or_else(|| check_err(format!("no reference for {} at the {:e} s ramp", c.pin, c.ramp_s)))?;
        let tag = format!("@{}ps", ramp_ps(c.ramp_s));
        for (attr, ours, reference) in [
            ("capacitance", c.capacitance_f(), 0.5 * (rc.rise_f + rc.fall_f)),
            ("rise_capacitance", c.rise_f, rc.rise_f),
            ("fall_capacitance", c.fall_f, rc.fall_f),
        ] {
            out.push(Verdict::single("independent", &format!("{}:{attr}{tag}", c.pin), ours, reference, CAP_LIMIT, "F"));
        }
    }
    Ok(out)
}

/// The mark of a point used to choose the grid, in verdict details.
pub const USED_MARK: &str = " [used to choose the grid]";

/// How a verdict names a reference point: its input transition and
/// external load, marked when the point was used to choose the grid.
pub fn point_label(slew_s: f64, load_f: f64, used_for_grid: &[[f64; 2]]) -> String {
    let used = used_for_grid.iter().any(|u| (u[0] - slew_s).abs() <= 1e-6 * u[0] && (u[1] - load_f).abs() <= 1e-6 * u[1]);
    format!("({slew_s:.4e} s, {load_f:.4e} F){}", if used { USED_MARK } else { "" })
}

/// Compare a written cell against the references: each pin capacitance
/// against the reference at the Liberty ramp `liberty_ramp_s` (every pin
/// the references hold there; none is an error), and each arc's tables.
/// One verdict per entry: its worst error over all points, and the first
/// point that breaks the limit.
pub fn judge(cell: &CellModel, pad_cap_f: f64, caps: &[RefCap], liberty_ramp_s: f64, pts: &[RefPoint], used_for_grid: &[[f64; 2]]) -> Result<Vec<Verdict>> {
    let mut out = Vec::new();
    let at: Vec<&RefCap> = caps.iter().filter(|c| c.at_ramp(liberty_ramp_s)).collect();
    if at.is_empty() {
        return Err(check_err(format!("no capacitance reference at the Liberty ramp {liberty_ramp_s:e} s")));
    }
    for rc in at {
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

/// The Miller part of each pin and edge (switching minus held) against
/// the reference's at the same ramp, within the capacitance limit: a
/// factor of 2, a sign flip or a held value in the switching value's place
/// all break it once the part is above the limit's 0.2 fF. Every
/// reference given must have napin's measurement at its pin and ramp, and
/// both napin's and the reference's held values. Verdicts are named
/// `<pin>:miller_<edge>` at the smallest ramp napin measured the pin at
/// (the Liberty ramp, the slew index's smallest transition) and
/// `<pin>:miller_<edge>@<ramp in ps>ps` at any other.
pub fn judge_miller(caps: &[crate::model::PinCap], refs: &[RefCap]) -> Result<Vec<Verdict>> {
    let mut out = Vec::new();
    if refs.is_empty() {
        return Err(check_err("no Miller reference"));
    }
    for rc in refs {
        let c = caps
            .iter()
            .find(|c| c.pin == rc.pin && crate::reference::same_ramp(c.ramp_s, rc.ramp_s))
            .ok_or_else(|| check_err(format!("no measured capacitance of {} at a {:e} s ramp", rc.pin, rc.ramp_s)))?;
        let smallest = caps.iter().filter(|x| x.pin == rc.pin).map(|x| x.ramp_s).fold(f64::INFINITY, f64::min);
        let tag = if crate::reference::same_ramp(smallest, rc.ramp_s) { String::new() } else { format!("@{}ps", ramp_ps(rc.ramp_s)) };
        let (mr, mf) = c.miller_f().ok_or_else(|| Error::Check { check: "independent".into(), msg: format!("{}: napin's held value missing", rc.pin) })?;
        let (hr, hf) = match (rc.held_rise_f, rc.held_fall_f) {
            (Some(a), Some(b)) => (a, b),
            _ => return Err(Error::Check { check: "independent".into(), msg: format!("{}: the reference's held value missing", rc.pin) }),
        };
        for (edge, ours, reference, sw, held, rsw, rheld) in [
            ("rise", mr, rc.rise_f - hr, c.rise_f, c.held_rise_f, rc.rise_f, hr),
            ("fall", mf, rc.fall_f - hf, c.fall_f, c.held_fall_f, rc.fall_f, hf),
        ] {
            let mut v = Verdict::single("independent", &format!("{}:miller_{edge}{tag}", rc.pin), ours, reference, CAP_LIMIT, "F");
            v.detail.push_str(&format!(
                "; switching/held: ours {sw:.4e}/{:.4e} F, reference {rsw:.4e}/{rheld:.4e} F{}",
                held.unwrap_or(f64::NAN),
                if c.held.is_empty() { " (no gate-connected first stage: nothing held, the part is the difference of two runs of the same circuit)" } else { "" }
            ));
            out.push(v);
        }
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


/// The pad's Liberty limits against the reference at the grid's corner:
/// `<pin>:max_capacitance` (napin's against the reference's own pin
/// capacitance plus the grid's largest load, the capacitance limit),
/// `<pin>:max_transition` (against the larger of the reference's rise and
/// fall transition at the corner, the delay limit), and for each input in
/// `inputs_max_transition` `<input>:max_transition` (against the input's
/// own transition measured at the corner; only the arc's related pin has
/// one, another pin is an error, and so is a list without it).
pub fn judge_limits(pad_max_capacitance_f: f64, pad_max_transition_s: f64, inputs_max_transition: &[(String, f64)], r: &RefLimits) -> Result<Vec<Verdict>> {
    let mut out = Vec::new();
    let cap_ref = r.pad_cap_f + r.max_load_f;
    let mut v = Verdict::single("independent", &format!("{}:max_capacitance", r.pin), pad_max_capacitance_f, cap_ref, CAP_LIMIT, "F");
    v.detail.push_str(&format!("; reference: own {} capacitance {:.6e} F + the grid's largest load {:.6e} F", r.pin, r.pad_cap_f, r.max_load_f));
    out.push(v);
    let c = &r.corner;
    let tr_ref = c.rise_transition_s.max(c.fall_transition_s);
    let mut v = Verdict::single("independent", &format!("{}:max_transition", r.pin), pad_max_transition_s, tr_ref, DELAY_LIMIT, "s");
    v.detail.push_str(&format!("; reference: the larger of rise {:.6e} s and fall {:.6e} s at the corner ({:e} s, {:e} F)", c.rise_transition_s, c.fall_transition_s, c.slew_s, c.load_f));
    out.push(v);
    if !inputs_max_transition.iter().any(|(p, _)| *p == r.related_pin) {
        return Err(check_err(format!("no max_transition of {} given", r.related_pin)));
    }
    for (pin, x) in inputs_max_transition {
        if *pin != r.related_pin {
            return Err(check_err(format!("no reference for {pin}'s max_transition (only {}, the arc's input, has one)", r.related_pin)));
        }
        let mut v = Verdict::single("independent", &format!("{pin}:max_transition"), *x, r.input_transition_s, DELAY_LIMIT, "s");
        v.detail.push_str(&format!("; reference: {pin}'s own transition measured at the corner ({:e} s, {:e} F)", c.slew_s, c.load_f));
        out.push(v);
    }
    Ok(out)
}

/// The driver's output levels against the reference's DC runs:
/// `<pin>:output_voltage:vol`, `:voh`, `:vomin`, `:vomax`, each within 5 %
/// or 1 mV.
pub fn judge_output_voltage(vol_v: f64, voh_v: f64, vomin_v: f64, vomax_v: f64, r: &RefOutputVoltage) -> Result<Vec<Verdict>> {
    if !(r.load_current_a > 0.0) {
        return Err(check_err(format!("output voltage reference with a load current of {} A", r.load_current_a)));
    }
    Ok([("vol", vol_v, r.vol_v), ("voh", voh_v, r.voh_v), ("vomin", vomin_v, r.vomin_v), ("vomax", vomax_v, r.vomax_v)]
        .iter()
        .map(|(name, ours, reference)| {
            let mut v = Verdict::single("independent", &format!("{}:output_voltage:{name}", r.pin), *ours, *reference, VOLTAGE_LIMIT, "V");
            v.detail.push_str(&format!("; reference load current {:e} A", r.load_current_a));
            v
        })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn a_point_used_for_the_grid_is_marked() {
        let used = [[1e-9, 13e-12]];
        assert!(point_label(1e-9, 13e-12, &used).contains("used to choose the grid"));
        assert!(!point_label(1e-9, 14e-12, &used).contains("used"));
    }
    #[test]
    fn the_unseen_points_get_their_own_worst_figure() {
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
        let p = |slew: f64, load: f64, v: f64| RefPoint { slew_s: slew, load_f: load, cell_rise_s: v, cell_fall_s: v, rise_transition_s: v, fall_transition_s: v, sense: "positive_unate".into() };
        let pts = [p(1e-9, 0.5e-12, 1.04e-9), p(0.5e-9, 0.2e-12, 1.01e-9), p(1.5e-9, 0.7e-12, 1.02e-9)];
        let vs = judge_arc(&arc, 0.0, &pts, &[[1e-9, 0.5e-12]]).unwrap();
        let cr = &vs[0];
        assert!(cr.pass && (cr.value - 0.04 / 1.04).abs() < 1e-9, "{}", cr.value);
        assert!(cr.detail.contains("over the 2 unseen points alone: 1.96%"), "{}", cr.detail);
    }
}
