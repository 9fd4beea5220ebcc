//! Reference arc decks: the arc's input (OUT) ramps up in window 1 and
//! down in window 2 with the other pins in the arc's `when` and
//! `[static]`, a capacitor on the output (PAD); delays and transitions by
//! `.meas TRIG/TARG`, the timing sense from the output's levels at the
//! window ends. At every configured independent point (unseen points
//! first, then those used to choose the grid), and at the grid's corner
//! (largest input transition, largest load), where the input's own
//! transition is measured too.
use super::grid::{self, ArcPlan};
use super::pins;
use super::{Context, RefCap, RefInputs, RefLimits, RefPoint};
use crate::deck::{num, Slots};
use crate::error::{Error, Result};
use crate::runner::{Job, RunResult};
use std::collections::BTreeMap;

const MEAS: &[&str] = &["v_start", "v_mid", "v_end", "d1r", "d1f", "d2r", "d2f", "s1r", "s1f", "s2r", "s2f"];
const CORNER_MEAS: &[&str] = &["in_r", "in_f"];

/// Every point the decks run, in order: the unseen points, the points
/// used to choose the grid, then the grid's corner.
pub fn points(inp: &RefInputs) -> Result<Vec<[f64; 2]>> {
    let mut v: Vec<[f64; 2]> = inp.cfg.independent.all_points().iter().map(|(p, _)| *p).collect();
    v.push(corner(inp)?);
    Ok(v)
}

/// The greatest of `v`; `None` for an empty list or a value that is not
/// finite.
pub fn greatest(v: &[f64]) -> Option<f64> {
    if v.is_empty() || v.iter().any(|x| !x.is_finite()) {
        return None;
    }
    Some(v.iter().copied().fold(f64::NEG_INFINITY, f64::max))
}

/// The grid's corner: its largest input transition and largest load.
pub fn corner(inp: &RefInputs) -> Result<[f64; 2]> {
    let g = &inp.cfg.grid;
    match (greatest(&g.input_transition_s), greatest(&g.load_f)) {
        (Some(s), Some(l)) => Ok([s, l]),
        _ => Err(inp.err("the grid has no input transition or no load")),
    }
}

fn job(inp: &RefInputs, cx: &Context, slew_s: f64, load_f: f64, pad_cap_f: f64, name: &str, is_corner: bool) -> Result<Job> {
    let a = &inp.cfg.arc;
    let inp_port = pins::port(&cx.ports, &a.related_pin)?;
    let out_port = pins::port(&cx.ports, &a.pin)?;
    let (vi0, vi1) = inp_port.levels()?;
    let (vo0, vo1) = out_port.levels()?;
    let p: ArcPlan = grid::arc_plan(slew_s, load_f + pad_cap_f, &cx.th)?;
    let levels = pins::logic_levels(&inp.cfg, None)?;
    let term: BTreeMap<String, f64> = inp.cfg.termination.iter().map(|(k, t)| (k.clone(), t.resistor_to_ground_ohm)).collect();
    let th = &cx.th;
    let mut v = Slots::default();
    v.put("RELATED", a.related_pin.as_str());
    v.put("PIN", a.pin.as_str());
    v.put("CELL", inp.cfg.pad.as_str());
    v.num("SLEW_S", slew_s);
    v.num("LOAD_F", load_f);
    v.put("NETLIST", inp.netlist.display().to_string());
    v.put("TOP", inp.top.as_str());
    v.put("OVERRIDES", cx.overrides.display().to_string());
    v.put("MODELS", inp.models.display().to_string());
    v.put("TEMP_C", format!("{}", inp.temperature_c));
    v.put("BIAS", pins::bias_lines(&cx.ports, &levels, &term, &[a.related_pin.as_str()])?);
    v.put("IN_NODE", inp_port.node.as_str());
    v.put("OUT_NODE", out_port.node.as_str());
    v.num("VI0", vi0);
    v.num("VI1", vi1);
    v.num("T1", p.t1);
    v.num("T1E", p.t1 + p.ramp_rise);
    v.num("T2", p.t2);
    v.num("T2E", p.t2 + p.ramp_fall);
    v.num("RAMP_RISE", p.ramp_rise);
    v.num("RAMP_FALL", p.ramp_fall);
    v.num("WINDOW", p.window);
    v.num("T_END", p.t_end);
    v.num("TSTOP", p.tstop);
    v.num("TMAX", p.tmax);
    v.put("INSTANCE", pins::instance_line(&cx.ports, &inp.top));
    v.num("VIN_R", grid::level(th.input_rise, vi0, vi1));
    v.num("VIN_F", grid::level(th.input_fall, vi0, vi1));
    v.num("VO_R", grid::level(th.output_rise, vo0, vo1));
    v.num("VO_F", grid::level(th.output_fall, vo0, vo1));
    v.num("SLO_R", grid::level(th.slew_rise.0, vo0, vo1));
    v.num("SHI_R", grid::level(th.slew_rise.1, vo0, vo1));
    v.num("SLO_F", grid::level(th.slew_fall.0, vo0, vo1));
    v.num("SHI_F", grid::level(th.slew_fall.1, vo0, vo1));
    let mut meas: Vec<String> = MEAS.iter().map(|m| m.to_string()).collect();
    let extra = if is_corner {
        meas.extend(CORNER_MEAS.iter().map(|m| m.to_string()));
        let n = &inp_port.node;
        format!(
            "* the input's own transition, between the slew thresholds\n.meas tran in_r TRIG v({n}) VAL={} RISE=1 TARG v({n}) VAL={} RISE=1\n.meas tran in_f TRIG v({n}) VAL={} FALL=1 TARG v({n}) VAL={} FALL=1",
            num(grid::level(th.slew_rise.0, vi0, vi1)),
            num(grid::level(th.slew_rise.1, vi0, vi1)),
            num(grid::level(th.slew_fall.1, vi0, vi1)),
            num(grid::level(th.slew_fall.0, vi0, vi1))
        )
    } else {
        String::new()
    };
    v.put("EXTRA_MEAS", extra);
    let deck = v.fill_template("reference/arc.sp")?;
    Ok(Job { name: format!("{}_{name}", inp.class.name()), deck, meas, init: inp.spiceinit.clone() })
}

/// The arc decks: every configured point, then the grid's corner.
/// `pad_cap_f` is the reference's own capacitance of the output pin; it
/// sizes the windows.
pub fn arc_jobs(inp: &RefInputs, pad_cap_f: f64) -> Result<Vec<Job>> {
    if !(pad_cap_f > 0.0) {
        return Err(inp.err(format!("the output pin's capacitance {pad_cap_f:e} F is not positive")));
    }
    let cx = inp.context()?;
    let pts = points(inp)?;
    let n = pts.len();
    pts.iter().enumerate().map(|(i, p)| if i + 1 == n { job(inp, &cx, p[0], p[1], pad_cap_f, "refarc_corner", true) } else { job(inp, &cx, p[0], p[1], pad_cap_f, &format!("refarc_{i}"), false) }).collect()
}

/// The output pin's (low, high) levels.
fn out_levels(inp: &RefInputs) -> Result<(f64, f64)> {
    let cx = inp.context()?;
    pins::port(&cx.ports, &inp.cfg.arc.pin)?.levels()
}

/// One point from its run; `lo`, `hi`: the output's levels.
pub fn point_of(th: &grid::Thresholds, lo: f64, hi: f64, slew_s: f64, load_f: f64, r: &RunResult) -> Result<RefPoint> {
    let run_err = |msg: String| Error::Run { deck: r.name.clone(), log: r.log.clone(), msg };
    let (sense, up1) = grid::sense_of(r.get("v_start")?, r.get("v_mid")?, r.get("v_end")?, lo, hi).map_err(run_err)?;
    // window 1's output edge and window 2's: the measurements of that
    // direction
    let pick = |w: u8, up: bool| -> Result<(f64, f64)> {
        let tag = if up { "r" } else { "f" };
        Ok((r.get(&format!("d{w}{tag}"))?, th.transition_of(r.get(&format!("s{w}{tag}"))?)))
    };
    let e1 = pick(1, up1)?;
    let e2 = pick(2, !up1)?;
    let ((cr, tr), (cf, tf)) = if up1 { (e1, e2) } else { (e2, e1) };
    for (x, what) in [(cr, "cell_rise"), (cf, "cell_fall"), (tr, "rise_transition"), (tf, "fall_transition")] {
        if !(x > 0.0) {
            return Err(run_err(format!("{what} = {x:e} s is not positive")));
        }
    }
    Ok(RefPoint { slew_s, load_f, cell_rise_s: cr, cell_fall_s: cf, rise_transition_s: tr, fall_transition_s: tf, sense: sense.into() })
}

/// The configured points (not the corner) from the runs of [`arc_jobs`].
pub fn arcs_from_runs(inp: &RefInputs, runs: &[RunResult]) -> Result<Vec<RefPoint>> {
    let pts = points(inp)?;
    if runs.len() != pts.len() {
        return Err(inp.err(format!("{} arc runs for {} points and the corner", runs.len(), pts.len() - 1)));
    }
    let th = grid::Thresholds::from_header(&inp.header)?;
    let (lo, hi) = out_levels(inp)?;
    pts[..pts.len() - 1].iter().zip(runs).map(|(p, r)| point_of(&th, lo, hi, p[0], p[1], r)).collect()
}

/// The corner's reference for the Liberty limits, from the runs of
/// [`arc_jobs`] (the last is the corner) and the reference's own
/// capacitances.
pub fn limits_from_runs(inp: &RefInputs, caps: &[RefCap], runs: &[RunResult]) -> Result<RefLimits> {
    let pts = points(inp)?;
    if runs.len() != pts.len() {
        return Err(inp.err(format!("{} arc runs for {} points and the corner", runs.len(), pts.len() - 1)));
    }
    let th = grid::Thresholds::from_header(&inp.header)?;
    let [s, l] = corner(inp)?;
    let r = runs.last().expect("not empty");
    let (lo, hi) = out_levels(inp)?;
    let corner = point_of(&th, lo, hi, s, l, r)?;
    let (a, b) = (r.get("in_r")?, r.get("in_f")?);
    if !(a > 0.0 && b > 0.0) {
        return Err(Error::Run { deck: r.name.clone(), log: r.log.clone(), msg: format!("input transition {a:e}/{b:e} s is not positive") });
    }
    let input_transition_s = th.transition_of(greatest(&[a, b]).expect("finite"));
    Ok(RefLimits {
        pin: inp.cfg.arc.pin.clone(),
        related_pin: inp.cfg.arc.related_pin.clone(),
        corner,
        input_transition_s,
        pad_cap_f: super::cap::pad_cap_f(inp, caps)?,
        max_load_f: l,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn the_greatest_value_in_either_order() {
        assert_eq!(greatest(&[0.01e-9, 1.5e-9, 0.5e-9]), Some(1.5e-9));
        assert_eq!(greatest(&[1.5e-9, 0.5e-9, 0.01e-9]), Some(1.5e-9));
        // the least would be 0.01 ns: min in max's place fails this
        assert_ne!(greatest(&[0.5e-9, 0.01e-9, 1.5e-9]), Some(0.01e-9));
        assert_eq!(greatest(&[]), None);
        assert_eq!(greatest(&[1.0, f64::NAN]), None);
    }
}
