//! Arc delay and transition: a ramp on the related pin, rising in window 1
//! and falling in window 2, with a capacitor on the output pin. Delay is
//! from the input's crossing of the header's input threshold to the
//! output's crossing of its output threshold; transition is the time
//! between the slew thresholds divided by `slew_derate_from_library`.
use crate::deck::{self, num};
use crate::error::{Error, Result};
use crate::runner::{Job, RunResult};
use crate::setup::Setup;
use std::collections::BTreeMap;
use std::path::Path;

pub const T_START_S: f64 = 1e-9;
/// Window per edge: a fixed part plus a part per farad of total load.
pub const WINDOW_FIXED_S: f64 = 8e-9;
pub const WINDOW_PER_F: f64 = 0.25e-9 / 1e-12;
/// Largest time step: the window over this count, within the bounds below.
pub const STEPS_PER_WINDOW: f64 = 400.0;
pub const TSTEP_MIN_S: f64 = 10e-12;
pub const TSTEP_MAX_S: f64 = 500e-12;
/// The output must have moved this share of its swing by a window's end.
pub const SETTLED_SHARE: f64 = 0.98;

pub const MEAS: &[&str] = &[
    "v_w0", "v_w1", "v_w2", "in1", "in2", "o1_r_mid", "o1_r_lo", "o1_r_hi", "o1_f_mid", "o1_f_lo", "o1_f_hi", "o2_r_mid", "o2_r_lo",
    "o2_r_hi", "o2_f_mid", "o2_f_lo", "o2_f_hi",
];

/// One measured point of an arc.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct ArcPoint {
    /// Liberty input transition (s)
    pub slew_s: f64,
    /// external load on the output (F)
    pub load_f: f64,
    pub cell_rise_s: f64,
    pub cell_fall_s: f64,
    pub rise_transition_s: f64,
    pub fall_transition_s: f64,
    /// "positive_unate" or "negative_unate", read from the waveform
    pub sense: String,
}

pub fn window(total_cap_f: f64) -> f64 {
    WINDOW_FIXED_S + WINDOW_PER_F * total_cap_f
}

/// The deck for one (input transition, load) point. `pad_cap_f` is the
/// pad's own capacitance, used only to size the window.
pub fn job(s: &Setup, netlist: &Path, slew_s: f64, load_f: f64, pad_cap_f: f64, steps_per_window: f64, name: &str) -> Result<Job> {
    let (tpath, text) = deck::load("arc_delay.sp")?;
    let deck = fill(s, &tpath, &text, netlist, slew_s, load_f, pad_cap_f, steps_per_window)?;
    Ok(Job { name: name.to_string(), deck, meas: MEAS.iter().map(|m| m.to_string()).collect() })
}

#[allow(clippy::too_many_arguments)]
pub fn fill(s: &Setup, tpath: &Path, text: &str, netlist: &Path, slew_s: f64, load_f: f64, pad_cap_f: f64, steps_per_window: f64) -> Result<String> {
    let h = &s.header;
    let out = s.pin(&s.cfg.arc.pin)?;
    let inp = s.pin(&s.cfg.arc.related_pin)?;
    let (lo_r, hi_r) = s.slew_fracs(true);
    let (lo_f, hi_f) = s.slew_fracs(false);
    let ramp_r = slew_s * h.slew_derate_from_library / (hi_r - lo_r);
    let ramp_f = slew_s * h.slew_derate_from_library / (hi_f - lo_f);
    let w = window(load_f + pad_cap_f);
    let t1 = T_START_S;
    let t2 = t1 + w;
    let stop = t2 + w;
    let tstep = (w / steps_per_window).clamp(TSTEP_MIN_S, TSTEP_MAX_S);
    let (vi0, vi1) = (inp.v_low, inp.v_high);
    let (vo0, vo1) = (out.v_low, out.v_high);
    let at = |pct: f64, a: f64, b: f64| a + pct / 100.0 * (b - a);
    let mut v = BTreeMap::new();
    let mut put = |k: &str, x: String| {
        v.insert(k.to_string(), x);
    };
    put("RELATED", s.cfg.arc.related_pin.clone());
    put("PIN", s.cfg.arc.pin.clone());
    put("CELL", s.cfg.pad.clone());
    put("SLEW_S", num(slew_s));
    put("RAMP_S", num(ramp_r));
    put("LOAD_F", num(load_f));
    put("MODELS", s.models.display().to_string());
    put("NETLIST", netlist.display().to_string());
    put("TEMP_C", format!("{}", s.corner.temperature_c));
    put("BIAS", s.bias(&BTreeMap::new(), &[s.cfg.arc.related_pin.as_str()])?);
    put("RELATED_NODE", inp.node.clone());
    put("PIN_NODE", out.node.clone());
    put("VI0", num(vi0));
    put("VI1", num(vi1));
    put("T1", num(t1));
    put("T1E", num(t1 + ramp_r));
    put("T2", num(t2));
    put("T2E", num(t2 + ramp_f));
    put("INSTANCE", s.instance());
    put("TSTEP", num(tstep));
    put("TSTOP", num(stop));
    // a hair before the stop time, which ngspice may round past
    put("T_END", num(stop - 1e-12));
    put("VIN_TH_RISE", num(at(h.input_threshold_pct_rise, vi0, vi1)));
    put("VIN_TH_FALL", num(at(h.input_threshold_pct_fall, vi0, vi1)));
    put("VO_TH_RISE", num(at(h.output_threshold_pct_rise, vo0, vo1)));
    put("VO_SLO_RISE", num(at(h.slew_lower_threshold_pct_rise, vo0, vo1)));
    put("VO_SHI_RISE", num(at(h.slew_upper_threshold_pct_rise, vo0, vo1)));
    put("VO_TH_FALL", num(at(h.output_threshold_pct_fall, vo0, vo1)));
    put("VO_SLO_FALL", num(at(h.slew_lower_threshold_pct_fall, vo0, vo1)));
    put("VO_SHI_FALL", num(at(h.slew_upper_threshold_pct_fall, vo0, vo1)));
    deck::fill(tpath, text, &v)
}

/// Direction of the output in a window: `true` for rising. The output must
/// have moved at least SETTLED_SHARE of its swing.
fn direction(r: &RunResult, from: f64, to: f64, swing: f64, window: &str) -> Result<bool> {
    let d = to - from;
    if d.abs() < SETTLED_SHARE * swing {
        return Err(Error::Run {
            deck: r.name.clone(),
            log: r.log.clone(),
            msg: format!("output moved {d:.4} V of a {swing:.4} V swing in window {window}: not switched or not settled"),
        });
    }
    Ok(d > 0.0)
}

/// Delay and transition of one point from its run.
pub fn from_run(s: &Setup, slew_s: f64, load_f: f64, r: &RunResult) -> Result<ArcPoint> {
    let out = s.pin(&s.cfg.arc.pin)?;
    let swing = out.v_high - out.v_low;
    let derate = s.header.slew_derate_from_library;
    let up1 = direction(r, r.get("v_w0")?, r.get("v_w1")?, swing, "1")?;
    let up2 = direction(r, r.get("v_w1")?, r.get("v_w2")?, swing, "2")?;
    let sense = match (up1, up2) {
        (true, false) => "positive_unate",
        (false, true) => "negative_unate",
        _ => {
            return Err(Error::Run { deck: r.name.clone(), log: r.log.clone(), msg: "output moved the same way in both windows".into() });
        }
    };
    // (window, input crossing) -> (rise delay, rise transition) or fall
    let edge = |w: &str, tin: f64, up: bool| -> Result<(f64, f64)> {
        if up {
            Ok((r.get(&format!("o{w}_r_mid"))? - tin, (r.get(&format!("o{w}_r_hi"))? - r.get(&format!("o{w}_r_lo"))?) / derate))
        } else {
            Ok((r.get(&format!("o{w}_f_mid"))? - tin, (r.get(&format!("o{w}_f_lo"))? - r.get(&format!("o{w}_f_hi"))?) / derate))
        }
    };
    let e1 = edge("1", r.get("in1")?, up1)?;
    let e2 = edge("2", r.get("in2")?, up2)?;
    let (rise, fall) = if up1 { (e1, e2) } else { (e2, e1) };
    for (x, what) in [(rise.0, "cell_rise"), (fall.0, "cell_fall"), (rise.1, "rise_transition"), (fall.1, "fall_transition")] {
        if !(x > 0.0) {
            return Err(Error::Run { deck: r.name.clone(), log: r.log.clone(), msg: format!("{what} = {x} s is not positive") });
        }
    }
    Ok(ArcPoint {
        slew_s,
        load_f,
        cell_rise_s: rise.0,
        cell_fall_s: fall.0,
        rise_transition_s: rise.1,
        fall_transition_s: fall.1,
        sense: sense.to_string(),
    })
}
