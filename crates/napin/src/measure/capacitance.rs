//! Pin capacitance by charge: an ideal ramp on the pin, the source current
//! integrated between the header's slew thresholds, divided by the voltage
//! swing between them (the specification's first invariant). Rise and fall
//! are the two ramps of one deck, up then down after a hold, so that the
//! falling edge starts from the state the rising one left (a deck that
//! started at the high level from a DC operating point would leave the
//! pad's level shifters and latches in whatever state the DC solution
//! found).
use crate::deck::{num, Slots};
use crate::error::{Error, Result};
use crate::model::PinCap;
use crate::runner::{Job, RunResult};
use crate::setup::Setup;
use std::collections::BTreeMap;

/// Settling time before the first ramp, and the hold between the two
/// ramps (the pad settles at the high level before the falling ramp).
/// Measured on the extracted netlist's OUT (1 ns ramp, 1 pF on PAD) by
/// one-off ngspice runs of this deck with the hold edited by hand, at
/// commit 298aea2 (no command reproduces them; on the unmet list): the
/// falling value with a 5 ns hold is 0.26 % below that with 20 ns (the
/// spine's hold), with 10 ns 0.02 % below; PAD's is the same to 0.001 %
/// with 5 and 10 ns. 5 ns is chosen for the cost of two netlist classes
/// in CI; the reference decks share the stimulus.
pub const T_SETTLE_S: f64 = 2e-9;
pub const T_HOLD_S: f64 = 5e-9;
/// The run goes on this long after the falling ramp ends.
pub const T_TAIL_S: f64 = 1e-9;
/// Largest time step: the ramp over this count, but not below
/// [`MIN_TSTEP_S`]. At a 10 ps ramp (the shortest of the ramp sweep) the
/// floor leaves the step to ngspice's own error control: on the plain
/// netlist's PAD the rising value came out 3.5 % below a run with a 1 ps
/// largest step (0.2530 against 0.2622 pF), which took 16 times as long.
/// Cutting the ramp into many short PWL pieces instead (a time point at
/// each corner) stopped ngspice 45 with "Timestep too small" in three of
/// the decks tried.
pub const STEPS_PER_RAMP: f64 = 100.0;
pub const MIN_TSTEP_S: f64 = 10e-12;

pub const MEAS: &[&str] = &["q_rise", "q_fall", "v_rlo", "v_rhi", "v_flo", "v_fhi"];

/// How the rest of the pad is set while `pin` is measured.
#[derive(Debug, Clone)]
pub struct CapCase {
    pub pin: String,
    pub levels: BTreeMap<String, u8>,
    /// external capacitors: node -> farads
    pub loads: Vec<(String, f64)>,
    pub condition: String,
    /// 0-100 % time of the ramp on the pin
    pub ramp_s: f64,
}

/// The two cases of this issue: PAD with the driver disabled, OUT with the
/// pad in the arc's drive mode and the configured load on PAD.
pub fn cases(s: &Setup) -> Vec<CapCase> {
    let c = &s.cfg.capacitance;
    let overrides: Vec<String> = c.pad_overrides.iter().map(|(k, v)| format!("{k}={v}")).collect();
    vec![
        CapCase {
            pin: s.cfg.arc.pin.clone(),
            levels: c.pad_overrides.clone(),
            loads: vec![],
            condition: format!("output driver disabled ({}); other pins per the arc's when and the static pins", overrides.join(", ")),
            ramp_s: c.ramp_s,
        },
        CapCase {
            pin: s.cfg.arc.related_pin.clone(),
            levels: BTreeMap::new(),
            loads: vec![(s.cfg.arc.pin.clone(), c.out_pad_load_f)],
            condition: format!("drive mode {} with {} F on {}", s.cfg.arc.when.trim(), num(c.out_pad_load_f), s.cfg.arc.pin),
            ramp_s: c.ramp_s,
        },
    ]
}

/// PAD's capacitance at each ramp of `capacitance.ramp_sweep_s` other
/// than the main one (the report's evidence that the value depends on the
/// ramp); the pad set as for the main PAD case.
pub fn ramp_sweep_cases(s: &Setup) -> Vec<CapCase> {
    let main = &cases(s)[0];
    s.cfg
        .capacitance
        .ramp_sweep_s
        .iter()
        .filter(|r| (**r - main.ramp_s).abs() > 1e-6 * main.ramp_s)
        .map(|&r| CapCase { ramp_s: r, ..main.clone() })
        .collect()
}

pub struct Times {
    pub r0: f64,
    pub r1: f64,
    pub f0: f64,
    pub f1: f64,
    pub rlo: f64,
    pub rhi: f64,
    pub flo: f64,
    pub fhi: f64,
    pub stop: f64,
}

pub fn times(s: &Setup, ramp: f64) -> Times {
    let (lo_r, hi_r) = s.slew_fracs(true);
    let (lo_f, hi_f) = s.slew_fracs(false);
    let r0 = T_SETTLE_S;
    let r1 = r0 + ramp;
    let f0 = r1 + T_HOLD_S;
    let f1 = f0 + ramp;
    Times { r0, r1, f0, f1, rlo: r0 + lo_r * ramp, rhi: r0 + hi_r * ramp, flo: f0 + (1.0 - hi_f) * ramp, fhi: f0 + (1.0 - lo_f) * ramp, stop: f1 + T_TAIL_S }
}

/// The stimulus of a capacitance deck, shared by napin's decks and the
/// reference decks of the independent check (which integrate it their own
/// way): the ideal ramps on the pin, the rest of the pad as `case` sets
/// it, the integration windows between the slew thresholds, and a largest
/// time step of the ramp over `steps_per_ramp`, not below `min_tstep`.
pub fn stimulus(s: &Setup, case: &CapCase, steps_per_ramp: f64, min_tstep: f64) -> Result<Slots> {
    let p = s.pin(&case.pin)?;
    let ramp = case.ramp_s;
    let t = times(s, ramp);
    let (lo, hi) = s.slew_fracs(true);
    let mut v = Slots::default();
    v.put("PIN", case.pin.as_str());
    v.put("CELL", s.cfg.pad.as_str());
    v.put("LO_PCT", format!("{}", lo * 100.0));
    v.put("HI_PCT", format!("{}", hi * 100.0));
    v.put("CONDITION", case.condition.as_str());
    v.put("MODELS", s.models.display().to_string());
    v.put("TEMP_C", format!("{}", s.corner.temperature_c));
    v.put("BIAS", s.bias(&case.levels, &[case.pin.as_str()])?);
    v.put("PIN_NODE", p.node.as_str());
    v.num("RAMP_S", ramp);
    v.num("V0", p.v_low);
    v.num("V1", p.v_high);
    v.num("T_R0", t.r0);
    v.num("T_R1", t.r1);
    v.num("T_F0", t.f0);
    v.num("T_F1", t.f1);
    let mut loads = String::new();
    for (i, (pin, c)) in case.loads.iter().enumerate() {
        loads.push_str(&format!("C_LOAD{i} {} 0 {}\n", s.pin(pin)?.node, num(*c)));
    }
    v.put("LOADS", loads);
    v.put("INSTANCE", s.instance()?);
    v.num("TSTEP", (ramp / steps_per_ramp).max(min_tstep));
    v.num("TSTOP", t.stop);
    v.num("T_RLO", t.rlo);
    v.num("T_RHI", t.rhi);
    v.num("T_FLO", t.flo);
    v.num("T_FHI", t.fhi);
    Ok(v)
}

/// The deck for one case, filled from `templates/cap_charge.sp`.
pub fn job(s: &Setup, case: &CapCase, netlist: &std::path::Path) -> Result<Job> {
    let mut v = stimulus(s, case, STEPS_PER_RAMP, MIN_TSTEP_S)?;
    v.put("NETLIST", netlist.display().to_string());
    let deck = v.fill_template("cap_charge.sp")?;
    Ok(Job {
        name: format!("{}_cap_{}_{:.0}ps", s.class, case.pin, case.ramp_s * 1e12),
        deck,
        meas: MEAS.iter().map(|m| m.to_string()).collect(),
        init: s.spiceinit.clone(),
    })
}

/// The decks of `cases`, in order.
pub fn jobs(s: &Setup, cases: &[CapCase], netlist: &std::path::Path) -> Result<Vec<Job>> {
    cases.iter().map(|c| job(s, c, netlist)).collect()
}

/// Capacitance from the delivered charge: C = -q / dv for each edge, where
/// q is the integral of ngspice's source current (negative while the source
/// charges the pin) and dv the signed voltage change over the same window.
pub fn from_run(s: &Setup, case: &CapCase, r: &RunResult) -> Result<PinCap> {
    let p = s.pin(&case.pin)?;
    let swing = p.v_high - p.v_low;
    let (lo_r, hi_r) = s.slew_fracs(true);
    let (lo_f, hi_f) = s.slew_fracs(false);
    let dv_r = r.get("v_rhi")? - r.get("v_rlo")?;
    let dv_f = r.get("v_fhi")? - r.get("v_flo")?;
    // an ideal source must show exactly the threshold-to-threshold swing
    for (dv, want, edge) in [(dv_r, (hi_r - lo_r) * swing, "rise"), (dv_f, -(hi_f - lo_f) * swing, "fall")] {
        if (dv - want).abs() > 1e-3 * swing {
            return Err(Error::Run { deck: r.name.clone(), log: r.log.clone(), msg: format!("{edge} swing {dv} V, expected {want} V") });
        }
    }
    let rise = -r.get("q_rise")? / dv_r;
    let fall = -r.get("q_fall")? / dv_f;
    for (c, edge) in [(rise, "rise"), (fall, "fall")] {
        if !(c > 0.0) {
            return Err(Error::Run { deck: r.name.clone(), log: r.log.clone(), msg: format!("{edge} capacitance {c} F is not positive") });
        }
    }
    Ok(PinCap { pin: case.pin.clone(), rise_f: rise, fall_f: fall, ramp_s: case.ramp_s, condition: case.condition.clone() })
}

/// The pin capacitance of each case from its run.
pub fn from_runs(s: &Setup, cases: &[CapCase], runs: &[RunResult]) -> Result<Vec<PinCap>> {
    if runs.len() != cases.len() {
        return Err(Error::Check { check: "capacitance".into(), msg: format!("{} runs for {} cases", runs.len(), cases.len()) });
    }
    cases.iter().zip(runs).map(|(c, r)| from_run(s, c, r)).collect()
}

/// The worst-corner (largest) capacitance over several corners' values.
/// An empty list is an error, never zero.
pub fn worst_corner_capacitance(values: &[(String, f64)]) -> Result<(String, f64)> {
    let mut best: Option<(String, f64)> = None;
    for (corner, v) in values {
        if !v.is_finite() {
            return Err(Error::Check { check: "worst-corner capacitance".into(), msg: format!("corner {corner}: value not finite") });
        }
        match &best {
            Some((_, b)) if *b >= *v => {}
            _ => best = Some((corner.clone(), *v)),
        }
    }
    best.ok_or_else(|| Error::Check { check: "worst-corner capacitance".into(), msg: "no corner given".into() })
}

#[cfg(test)]
mod tests {
    use super::*;
    fn v(x: &[(&str, f64)]) -> Vec<(String, f64)> {
        x.iter().map(|(a, b)| (a.to_string(), *b)).collect()
    }
    #[test]
    fn worst_corner_is_the_maximum_in_either_order() {
        let a = v(&[("ss_n40C", 1.2e-12), ("ff_100C", 1.5e-12)]);
        let b = v(&[("ff_100C", 1.5e-12), ("ss_n40C", 1.2e-12)]);
        assert_eq!(worst_corner_capacitance(&a).unwrap(), ("ff_100C".to_string(), 1.5e-12));
        assert_eq!(worst_corner_capacitance(&b).unwrap(), ("ff_100C".to_string(), 1.5e-12));
    }
    #[test]
    fn worst_corner_of_three_unequal_values() {
        let a = v(&[("tt", 1.3e-12), ("ss", 1.1e-12), ("ff", 1.7e-12)]);
        assert_eq!(worst_corner_capacitance(&a).unwrap().1, 1.7e-12);
        let mut r = a.clone();
        r.reverse();
        assert_eq!(worst_corner_capacitance(&r).unwrap().1, 1.7e-12);
    }
    #[test]
    fn worst_corner_of_nothing_fails() {
        assert!(worst_corner_capacitance(&[]).is_err());
        assert!(worst_corner_capacitance(&v(&[("tt", f64::NAN)])).is_err());
    }
}
