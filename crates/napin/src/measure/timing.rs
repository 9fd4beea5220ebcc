//! Arc delay and transition: a ramp on the related pin, rising in window 1
//! and falling in window 2, with a capacitor on the output pin. Delay is
//! from the input's crossing of the header's input threshold to the
//! output's crossing of its output threshold; transition is the time
//! between the slew thresholds divided by `slew_derate_from_library`.
use crate::deck::Slots;
use crate::error::{Error, Result};
use crate::runner::{Job, RunResult};
use crate::setup::Setup;
use std::collections::BTreeMap;
use std::path::Path;

pub const T_START_S: f64 = 1e-9;
/// Window per edge: a fixed part plus a part per farad of total load.
pub const WINDOW_FIXED_S: f64 = 8e-9;
pub const WINDOW_PER_F: f64 = 0.25e-9 / 1e-12;
/// The run goes on this long after the end of window 2, where the output
/// level is measured, so that the measurement point lies inside the run.
pub const T_TAIL_S: f64 = 1e-9;
/// Largest time step: the window over this count, within the bounds below.
/// Measured on the plain netlist at (1.5 ns, 0.01 pF), against the same
/// deck at the window over 1000, for cell_rise, rise_transition, cell_fall
/// and fall_transition: at 150, +0.49 %, -0.67 %, +0.36 %, +0.06 % (17 s);
/// at 200, +0.32 %, -0.27 %, +0.25 %, +0.10 % (22 s); at 100, +0.92 %,
/// -0.88 %, +0.78 %, +0.21 % (14 s). 100 is chosen for the cost of two
/// netlist classes in CI (the independent check, at twice this, bounds
/// what it costs in accuracy).
pub const STEPS_PER_WINDOW: f64 = 100.0;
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

/// The stimulus of an arc deck, shared by napin's decks and the reference
/// decks of the independent check (which measure it their own way): the
/// related pin ramps up at `T1` and down at `T2 = T1 + window`, the output
/// carries `load_f`, window 2 ends at `T_END`, and the run stops
/// `T_TAIL_S` after it. `pad_cap_f` only sizes the window. The largest time
/// step is the window over `steps_per_window`, within `tstep_bounds`.
pub fn stimulus(s: &Setup, slew_s: f64, load_f: f64, pad_cap_f: f64, steps_per_window: f64, tstep_bounds: (f64, f64)) -> Result<Slots> {
    let h = &s.header;
    let inp = s.pin(&s.cfg.arc.related_pin)?;
    let ramp_r = s.ramp_of_slew(slew_s, true);
    let ramp_f = s.ramp_of_slew(slew_s, false);
    let w = window(load_f + pad_cap_f);
    let t1 = T_START_S;
    let t2 = t1 + w;
    let end = t2 + w;
    let mut v = Slots::default();
    v.put("RELATED", s.cfg.arc.related_pin.as_str());
    v.put("PIN", s.cfg.arc.pin.as_str());
    v.put("CELL", s.cfg.pad.as_str());
    v.num("SLEW_S", slew_s);
    v.num("RAMP_S", ramp_r);
    v.num("LOAD_F", load_f);
    v.put("MODELS", s.models.display().to_string());
    v.put("TEMP_C", format!("{}", s.corner.temperature_c));
    v.put("BIAS", s.bias(&BTreeMap::new(), &[s.cfg.arc.related_pin.as_str()])?);
    v.put("RELATED_NODE", inp.node.as_str());
    v.put("PIN_NODE", s.pin(&s.cfg.arc.pin)?.node.as_str());
    v.num("VI0", inp.v_low);
    v.num("VI1", inp.v_high);
    v.num("T1", t1);
    v.num("T1E", t1 + ramp_r);
    v.num("T2", t2);
    v.num("T2E", t2 + ramp_f);
    v.put("INSTANCE", s.instance()?);
    v.num("TSTEP", (w / steps_per_window).clamp(tstep_bounds.0, tstep_bounds.1));
    v.num("T_END", end);
    v.num("TSTOP", end + T_TAIL_S);
    v.num("VIN_TH_RISE", Setup::level(h.input_threshold_pct_rise, inp.v_low, inp.v_high));
    v.num("VIN_TH_FALL", Setup::level(h.input_threshold_pct_fall, inp.v_low, inp.v_high));
    Ok(v)
}

/// The deck for one (input transition, load) point, filled from
/// `templates/arc_delay.sp`. `pad_cap_f` is the pad's own capacitance,
/// used only to size the window.
pub fn job(s: &Setup, netlist: &Path, slew_s: f64, load_f: f64, pad_cap_f: f64, steps_per_window: f64, name: &str) -> Result<Job> {
    let h = &s.header;
    let out = s.pin(&s.cfg.arc.pin)?;
    let (vo0, vo1) = (out.v_low, out.v_high);
    let mut v = stimulus(s, slew_s, load_f, pad_cap_f, steps_per_window, (TSTEP_MIN_S, TSTEP_MAX_S))?;
    v.put("NETLIST", netlist.display().to_string());
    v.num("VO_TH_RISE", Setup::level(h.output_threshold_pct_rise, vo0, vo1));
    v.num("VO_SLO_RISE", Setup::level(h.slew_lower_threshold_pct_rise, vo0, vo1));
    v.num("VO_SHI_RISE", Setup::level(h.slew_upper_threshold_pct_rise, vo0, vo1));
    v.num("VO_TH_FALL", Setup::level(h.output_threshold_pct_fall, vo0, vo1));
    v.num("VO_SLO_FALL", Setup::level(h.slew_lower_threshold_pct_fall, vo0, vo1));
    v.num("VO_SHI_FALL", Setup::level(h.slew_upper_threshold_pct_fall, vo0, vo1));
    let deck = v.fill_template("arc_delay.sp")?;
    Ok(Job { name: format!("{}_{name}", s.class), deck, meas: MEAS.iter().map(|m| m.to_string()).collect(), init: s.spiceinit.clone() })
}

/// Whether an output that moved `moved_v` (either sign) in a window has
/// moved at least [`SETTLED_SHARE`] of its `swing_v`; a move that is not a
/// number has not.
pub fn settled(moved_v: f64, swing_v: f64) -> bool {
    moved_v.abs() >= SETTLED_SHARE * swing_v
}

/// Direction of the output in a window: `true` for rising. The output must
/// have moved at least SETTLED_SHARE of its swing ([`settled`]).
pub fn direction(r: &RunResult, from: f64, to: f64, swing: f64, window: &str) -> Result<bool> {
    let d = to - from;
    if !settled(d, swing) {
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
