//! The driver's DC output levels (Liberty `output_voltage`): the arc's pin
//! (PAD) with the driver on in the arc's mode (the arc's `when` and the
//! static pins, through `Setup::bias`), the arc's related pin (OUT) held
//! low in one deck and high in another (`templates/dc_output.sp`).
//!
//! Each deck is a quasi-static transient. OUT starts low (the operating
//! point of the arc decks) and, in the high deck, ramps high between
//! [`T_EDGE_S`] and `T_EDGE_S + T_RAMP_S`: on the plain netlist, a deck
//! with OUT held high from its operating point stopped ngspice with
//! "timestep too small" 1.8 ns into the transient (one run while this was
//! built). No load current for [`T_IDLE_S`], then `[output_voltage] load_current_a` ramped in over
//! [`T_RAMP_S`] and held for [`T_LOADED_S`]: flowing into PAD while OUT is
//! low, out of PAD while OUT is high. The level is read twice at the end of
//! each part, [`T_SETTLE_GAP_S`] apart; the two readings must agree within
//! [`SETTLED_V`], or the deck is an error (never a value). A transient,
//! rather than `.op` or `.dc`, because the extracted class's DC operating
//! point is unreliable with the output enabled: its `.spiceinit` holds an
//! `optran` line that gives every deck of that class (this one too) a
//! transient operating point, and the same deck runs on both classes.
//!
//! - `vomin`: OUT low, no load current; `vol`: OUT low, the current
//!   flowing into PAD;
//! - `vomax`: OUT high, no load current; `voh`: OUT high, the current
//!   flowing out of PAD.
//!
//! Checked on every reading: the related pin at its level; each level on
//! its side of the middle of PAD's swing (the driver drives, in the right
//! sense); the load moving each level towards the middle
//! (`vomin < vol`, `voh < vomax`: a current of the wrong sign fails).
use crate::deck::Slots;
use crate::error::{Error, Result};
use crate::runner::{Job, RunResult};
use crate::setup::Setup;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// No load current for this long from the start (after the operating point).
pub const T_IDLE_S: f64 = 50e-9;
/// The related pin's edge in the high deck starts here.
pub const T_EDGE_S: f64 = 1e-9;
/// The related pin's edge and the load current's ramp.
pub const T_RAMP_S: f64 = 1e-9;
/// The load current held for this long. On the plain netlist the loaded
/// high level settles with a time constant of about 30 ns (a 400 ns run of
/// the high deck while this was built: 3.15018 V 1 ns after the load was
/// on, 3.15703 V at 19 ns, 3.16164 V at 59 ns, 3.16255 V at 139 ns,
/// 3.16258 V at 379 ns), so the readings come 130 and 150 ns after it.
pub const T_LOADED_S: f64 = 150e-9;
/// The two readings of a level are this far apart, the second at the end
/// of its part.
pub const T_SETTLE_GAP_S: f64 = 20e-9;
/// Largest time step.
pub const TSTEP_S: f64 = 0.1e-9;
/// The run goes on this long after the last reading.
pub const T_TAIL_S: f64 = 1e-9;
/// Two readings of one level that differ by more than this are not a
/// settled level. With the 30 ns time constant above, readings 20 ns apart
/// within 0.2 mV leave the level within about 0.3 mV of its end value.
pub const SETTLED_V: f64 = 0.2e-3;
/// The related pin's level must be within this of its source's.
pub const INPUT_TOL_V: f64 = 1e-6;

/// The measurements of each deck.
pub const MEAS: &[&str] = &["v_idle_a", "v_idle_b", "v_load_a", "v_load_b", "v_in"];

/// The driver's output levels, volts, and the load current they were
/// measured with.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct OutputLevels {
    /// OUT low, `load_current_a` flowing into PAD
    pub vol_v: f64,
    /// OUT high, `load_current_a` flowing out of PAD
    pub voh_v: f64,
    /// OUT low, no load current
    pub vomin_v: f64,
    /// OUT high, no load current
    pub vomax_v: f64,
    pub load_current_a: f64,
}

impl OutputLevels {
    /// The Liberty group of these levels, named `name` (see
    /// `model::voltage_group_name`).
    pub fn output_voltage(&self, name: &str) -> crate::model::OutputVoltage {
        crate::model::OutputVoltage { name: name.to_string(), vol_v: self.vol_v, voh_v: self.voh_v, vomin_v: self.vomin_v, vomax_v: self.vomax_v }
    }
}

/// One deck's readings: the level twice with no load, twice loaded, and
/// the related pin's level.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Readings {
    pub idle: (f64, f64),
    pub loaded: (f64, f64),
    pub v_in: f64,
}

/// The times of a deck: (idle a, idle b, load on, load on end, loaded a, loaded b, stop).
fn times() -> [f64; 7] {
    let idle_b = T_IDLE_S;
    let on = T_IDLE_S;
    let on_end = on + T_RAMP_S;
    let load_b = on_end + T_LOADED_S;
    [idle_b - T_SETTLE_GAP_S, idle_b, on, on_end, load_b - T_SETTLE_GAP_S, load_b, load_b + T_TAIL_S]
}

/// Deck names, in the order of [`jobs`].
pub fn job_names(s: &Setup) -> [String; 2] {
    [format!("{}_dc_output_low", s.class), format!("{}_dc_output_high", s.class)]
}

/// The two decks: OUT low (current into PAD), OUT high (current out of PAD).
pub fn jobs(s: &Setup) -> Result<Vec<Job>> {
    let ov = &s.cfg.output_voltage;
    let inp = s.pin(&s.cfg.arc.related_pin)?;
    let out = s.pin(&s.cfg.arc.pin)?;
    let [ia, ib, on, on_end, la, lb, stop] = times();
    let names = job_names(s);
    let mut jobs = Vec::new();
    for (high, name) in [(false, &names[0]), (true, &names[1])] {
        let mut v = Slots::default();
        v.put("CELL", s.cfg.pad.as_str());
        v.put("PIN", s.cfg.arc.pin.as_str());
        v.put("RELATED", s.cfg.arc.related_pin.as_str());
        v.put("LEVEL", if high { "1" } else { "0" });
        v.num("LOAD_A", ov.load_current_a);
        v.put("SENSE", if high { "flowing out of" } else { "flowing into" });
        v.put("MODELS", s.models.display().to_string());
        v.put("NETLIST", s.flat_netlist.display().to_string());
        v.put("TEMP_C", format!("{}", s.corner.temperature_c));
        v.put("BIAS", s.bias(&BTreeMap::new(), &[s.cfg.arc.related_pin.as_str()])?);
        v.put("RELATED_NODE", inp.node.as_str());
        v.put("PIN_NODE", out.node.as_str());
        v.num("V_START", inp.v_low);
        v.num("V_IN", if high { inp.v_high } else { inp.v_low });
        v.num("T_EDGE", T_EDGE_S);
        v.num("T_EDGE_END", T_EDGE_S + T_RAMP_S);
        v.num("I_LOAD", if high { -ov.load_current_a } else { ov.load_current_a });
        v.num("T_ON", on);
        v.num("T_ON_END", on_end);
        v.num("T_RAMP", T_RAMP_S);
        v.put("INSTANCE", s.instance()?);
        v.num("TSTEP", TSTEP_S);
        v.num("TSTOP", stop);
        v.num("T_IDLE_A", ia);
        v.num("T_IDLE_B", ib);
        v.num("T_LOAD_A", la);
        v.num("T_LOAD_B", lb);
        let deck = v.fill_template("dc_output.sp")?;
        jobs.push(Job { name: name.clone(), deck, meas: MEAS.iter().map(|m| m.to_string()).collect(), init: s.spiceinit.clone() });
    }
    Ok(jobs)
}

fn readings(r: &RunResult) -> Result<Readings> {
    Ok(Readings { idle: (r.get("v_idle_a")?, r.get("v_idle_b")?), loaded: (r.get("v_load_a")?, r.get("v_load_b")?), v_in: r.get("v_in")? })
}

/// A settled level: the later of two readings that agree within
/// [`SETTLED_V`]; otherwise an error naming `what`.
pub fn settled(what: &str, (a, b): (f64, f64)) -> std::result::Result<f64, String> {
    if !(a.is_finite() && b.is_finite()) {
        return Err(format!("{what}: readings {a} and {b} V are not levels"));
    }
    if (a - b).abs() > SETTLED_V {
        return Err(format!(
            "{what} not settled: {a:.6} V then {b:.6} V {:.0} ns later (more than {:.1} mV apart)",
            T_SETTLE_GAP_S * 1e9,
            SETTLED_V * 1e3
        ));
    }
    Ok(b)
}

/// Which deck a failed check is about: 0 the low deck, 1 the high deck.
pub type Failed = (usize, String);

/// The levels from the low and the high deck's readings, with every check
/// of the module comment. `v_in` are the related pin's (low, high) source
/// levels; `mid` the middle of PAD's swing. An error names the deck (0
/// low, 1 high) it is about.
pub fn levels(low: &Readings, high: &Readings, v_in: (f64, f64), mid: f64, load_current_a: f64) -> std::result::Result<OutputLevels, Failed> {
    for (k, (r, want, which)) in [(low, v_in.0, "low"), (high, v_in.1, "high")].into_iter().enumerate() {
        if !((r.v_in - want).abs() <= INPUT_TOL_V) {
            return Err((k, format!("the related pin reads {} V in the {which} deck, its source {want} V", r.v_in)));
        }
    }
    let vomin_v = settled("vomin (OUT low, no load)", low.idle).map_err(|m| (0, m))?;
    let vol_v = settled("vol (OUT low, loaded)", low.loaded).map_err(|m| (0, m))?;
    let vomax_v = settled("vomax (OUT high, no load)", high.idle).map_err(|m| (1, m))?;
    let voh_v = settled("voh (OUT high, loaded)", high.loaded).map_err(|m| (1, m))?;
    for (k, n, v, below) in [(0, "vomin", vomin_v, true), (0, "vol", vol_v, true), (1, "voh", voh_v, false), (1, "vomax", vomax_v, false)] {
        if below != (v < mid) {
            return Err((
                k,
                format!("{n} = {v:.6} V is not {} the middle of the swing ({mid} V): the driver does not drive that level", if below { "below" } else { "above" }),
            ));
        }
    }
    if !(vol_v > vomin_v) {
        return Err((0, format!("vol {vol_v:.6} V is not above vomin {vomin_v:.6} V: the load current does not flow into PAD")));
    }
    if !(voh_v < vomax_v) {
        return Err((1, format!("voh {voh_v:.6} V is not below vomax {vomax_v:.6} V: the load current does not flow out of PAD")));
    }
    Ok(OutputLevels { vol_v, voh_v, vomin_v, vomax_v, load_current_a })
}

/// The levels from the runs of [`jobs`], in its order. A run of another
/// deck, a missing measurement, an unsettled level or a failed check is an
/// error naming the deck and its log.
pub fn from_runs(s: &Setup, runs: &[RunResult]) -> Result<OutputLevels> {
    let inp = s.pin(&s.cfg.arc.related_pin)?;
    let out = s.pin(&s.cfg.arc.pin)?;
    levels_of_runs(&job_names(s), runs, (inp.v_low, inp.v_high), 0.5 * (out.v_low + out.v_high), s.cfg.output_voltage.load_current_a)
}

/// [`from_runs`] with the deck names and levels given: `names` the low and
/// the high deck's, `v_in` the related pin's (low, high) levels, `mid` the
/// middle of PAD's swing.
pub fn levels_of_runs(names: &[String; 2], runs: &[RunResult], v_in: (f64, f64), mid: f64, load_current_a: f64) -> Result<OutputLevels> {
    if runs.len() != 2 || runs[0].name != names[0] || runs[1].name != names[1] {
        return Err(Error::Check {
            check: "output_voltage".into(),
            msg: format!("expected the runs {names:?}, got {:?}", runs.iter().map(|r| &r.name).collect::<Vec<_>>()),
        });
    }
    let (low, high) = (readings(&runs[0])?, readings(&runs[1])?);
    levels(&low, &high, v_in, mid, load_current_a).map_err(|(k, msg)| Error::Run { deck: runs[k].name.clone(), log: runs[k].log.clone(), msg })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn r(idle: (f64, f64), loaded: (f64, f64), v_in: f64) -> Readings {
        Readings { idle, loaded, v_in }
    }
    const MID: f64 = 1.65;
    fn good() -> (Readings, Readings) {
        (r((0.001, 0.001), (0.120, 0.120), 0.0), r((3.299, 3.299), (3.150, 3.150), 1.8))
    }

    #[test]
    fn levels_of_settled_readings() {
        let (lo, hi) = good();
        let l = levels(&lo, &hi, (0.0, 1.8), MID, 4e-3).unwrap();
        assert_eq!((l.vomin_v, l.vol_v, l.voh_v, l.vomax_v), (0.001, 0.120, 3.150, 3.299));
        assert_eq!(l.load_current_a, 4e-3);
        let g = l.output_voltage("p__PAD");
        assert_eq!((g.vol_v, g.voh_v, g.vomin_v, g.vomax_v), (0.120, 3.150, 0.001, 3.299));
    }

    /// Each level's two readings just inside and just past SETTLED_V apart,
    /// either way round.
    #[test]
    fn a_level_is_settled_just_inside_the_limit_and_not_just_past_it() {
        let eps = 1e-6;
        for sign in [1.0, -1.0] {
            let inside = (0.5, 0.5 + sign * (SETTLED_V - eps));
            let past = (0.5, 0.5 + sign * (SETTLED_V + eps));
            assert_eq!(settled("x", inside), Ok(inside.1));
            assert!(settled("x", past).unwrap_err().contains("not settled"));
        }
        assert!(settled("x", (f64::NAN, 0.5)).is_err());
        // every level of both decks is checked
        for k in 0..4 {
            let (mut lo, mut hi) = good();
            let bump = |p: &mut (f64, f64)| p.0 += 2.0 * SETTLED_V;
            match k {
                0 => bump(&mut lo.idle),
                1 => bump(&mut lo.loaded),
                2 => bump(&mut hi.idle),
                _ => bump(&mut hi.loaded),
            }
            let e = levels(&lo, &hi, (0.0, 1.8), MID, 4e-3).unwrap_err();
            assert!(e.1.contains("not settled") && e.0 == k / 2, "{k}: {e:?}");
        }
    }

    /// A load current of the wrong sign (vol below vomin, voh above vomax)
    /// fails, as do levels swapped between the decks.
    #[test]
    fn a_current_of_the_wrong_sign_or_swapped_decks_fail() {
        let (mut lo, hi) = good();
        lo.loaded = (-0.05, -0.05);
        assert_eq!(levels(&lo, &hi, (0.0, 1.8), MID, 4e-3).unwrap_err().0, 0);
        assert!(levels(&lo, &hi, (0.0, 1.8), MID, 4e-3).unwrap_err().1.contains("into PAD"));
        let (lo, mut hi) = good();
        hi.loaded = (3.40, 3.40);
        assert_eq!(levels(&lo, &hi, (0.0, 1.8), MID, 4e-3).unwrap_err(), (1, format!("voh 3.400000 V is not below vomax 3.299000 V: the load current does not flow out of PAD")));
        let (lo, hi) = good();
        assert!(levels(&hi, &lo, (1.8, 0.0), MID, 4e-3).is_err());
        // equal loaded and idle levels: the current did not act
        let (mut lo, hi) = good();
        lo.loaded = lo.idle;
        assert!(levels(&lo, &hi, (0.0, 1.8), MID, 4e-3).is_err());
    }

    /// A level on the wrong side of the middle: the driver does not drive.
    #[test]
    fn a_level_past_the_middle_fails_on_each_side() {
        for (k, v) in [(0, MID + 1e-3), (1, MID - 1e-3)] {
            let (mut lo, mut hi) = good();
            if k == 0 {
                lo.loaded = (v, v);
            } else {
                hi.loaded = (v, v);
            }
            let e = levels(&lo, &hi, (0.0, 1.8), MID, 4e-3).unwrap_err();
            assert!(e.1.contains("middle of the swing") && e.0 == k, "{e:?}");
        }
        // just inside the middle on each side passes
        let (mut lo, mut hi) = good();
        lo.loaded = (MID - 1e-3, MID - 1e-3);
        hi.loaded = (MID + 1e-3, MID + 1e-3);
        levels(&lo, &hi, (0.0, 1.8), MID, 4e-3).unwrap();
    }

    #[test]
    fn the_related_pin_must_read_its_level() {
        for sign in [1.0, -1.0] {
            let (mut lo, mut hi) = good();
            lo.v_in = sign * 2.0 * INPUT_TOL_V;
            assert_eq!(levels(&lo, &hi, (0.0, 1.8), MID, 4e-3).unwrap_err().0, 0);
            lo.v_in = sign * 0.5 * INPUT_TOL_V;
            levels(&lo, &hi, (0.0, 1.8), MID, 4e-3).unwrap();
            hi.v_in = 1.8 + sign * 2.0 * INPUT_TOL_V;
            let e = levels(&lo, &hi, (0.0, 1.8), MID, 4e-3).unwrap_err();
            assert!(e.0 == 1 && e.1.contains("related pin"), "{e:?}");
        }
    }

    fn run(name: &str, r: &Readings) -> RunResult {
        let meas = [("v_idle_a", r.idle.0), ("v_idle_b", r.idle.1), ("v_load_a", r.loaded.0), ("v_load_b", r.loaded.1), ("v_in", r.v_in)]
            .iter()
            .map(|(k, v)| (k.to_string(), *v))
            .collect();
        RunResult { name: name.into(), hash: String::new(), meas, log: format!("{name}.log").into(), cached: false, rejected: None }
    }

    /// The runs must be the two decks in order, each with every
    /// measurement; an error names the deck it is about.
    #[test]
    fn runs_out_of_order_or_missing_a_measurement_fail_naming_the_deck() {
        let names = ["p_dc_output_low".to_string(), "p_dc_output_high".to_string()];
        let (lo, hi) = good();
        let runs = vec![run(&names[0], &lo), run(&names[1], &hi)];
        let l = levels_of_runs(&names, &runs, (0.0, 1.8), MID, 4e-3).unwrap();
        assert_eq!((l.vol_v, l.voh_v), (0.120, 3.150));
        let swapped = vec![runs[1].clone(), runs[0].clone()];
        assert!(levels_of_runs(&names, &swapped, (0.0, 1.8), MID, 4e-3).unwrap_err().to_string().contains("expected the runs"));
        assert!(levels_of_runs(&names, &runs[..1], (0.0, 1.8), MID, 4e-3).is_err());
        for k in 0..2 {
            let mut cut = runs.clone();
            cut[k].meas.remove("v_load_b");
            let e = levels_of_runs(&names, &cut, (0.0, 1.8), MID, 4e-3).unwrap_err().to_string();
            assert!(e.contains(&names[k]) && e.contains("v_load_b"), "{e}");
        }
        // a failed check names its deck and log
        let mut bad = runs.clone();
        bad[1].meas.insert("v_load_a".into(), 3.0);
        let e = levels_of_runs(&names, &bad, (0.0, 1.8), MID, 4e-3).unwrap_err().to_string();
        assert!(e.contains("p_dc_output_high") && e.contains("p_dc_output_high.log") && e.contains("not settled"), "{e}");
    }

    #[test]
    fn deck_times_are_ordered() {
        let t = times();
        assert!(t.windows(2).all(|w| w[0] <= w[1]), "{t:?}");
        let gap = |a: f64, b: f64| ((b - a) - T_SETTLE_GAP_S).abs() < 1e-15;
        assert!(t[0] > 0.0 && gap(t[0], t[1]) && gap(t[4], t[5]), "{t:?}");
        // the first reading comes well after the related pin's edge
        assert!(t[0] >= T_EDGE_S + T_RAMP_S + 5e-9);
        // the loaded readings start after the current is fully on
        assert!(t[4] > t[3]);
    }
}
