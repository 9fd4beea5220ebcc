//! Pin capacitance by charge: an ideal ramp on the pin, the source current
//! integrated between the header's slew thresholds, divided by the voltage
//! swing between them (the specification's first invariant), for each
//! edge; and the same with the pin's first stage held, for the Miller part.
//!
//! One deck measures several pins of one bias state, one after another (a
//! [`SeqSpec`]): each pin leaves its own level in a ramp, holds, comes back
//! in a second ramp, and the pad settles for [`T_HOLD_S`] before the next
//! pin's turn. So every edge starts from the pad settled in the state, and
//! a deck's set-up (netlist parse, operating point) is paid once for several
//! pins. The independent check runs the same pins in the reverse order, so
//! a pin that left the pad in another state would show there.
//!
//! The held deck repeats the sequence with each first-stage output net of
//! the pin in turn tied, through a switch closed only around that pin's two
//! edges, to an ideal source at the net's level before each edge, as the
//! switching deck measured it: the stage cannot switch. Miller part =
//! switching value - held value.
//!
//! Time steps: the ramp is written as [`PIECES_PER_RAMP`] PWL pieces
//! (fewer for a ramp shorter than [`PIECES_PER_RAMP`] x [`MIN_PIECE_S`]),
//! and the threshold crossings are PWL points too. Every PWL point is a
//! breakpoint of ngspice's transient, so it puts a time point on each end
//! of the integration window and at every piece whatever the largest step;
//! the largest step, [`TMAX_LIMIT_S`], bounds the steps between ramps.
//! Without time points at the window's ends, the integral interpolates the
//! source's current between points, which a trapezoidal step makes ring:
//! 1 to 3 % off at a 50 to 200 ps largest step. Measured on the plain
//! netlist, one pin per deck, 1 ns ramp, against the same deck with a 1 ps
//! largest step and no pieces (one-off ngspice runs on commit 80c9f19,
//! decks edited by hand; on the unmet list), rise/fall: with 10 pieces
//! (100 ps) and a 500 ps largest step, SLOW +0.18/-0.01 %, OUT
//! -0.02/-0.09 %, PAD +0.11/+0.01 %, 170 to 190 time points per pin; with
//! 20 pieces and 200 ps, SLOW -0.04/-0.01 %, OUT +0.01/-0.02 %, PAD
//! +0.02/+0.00 %, 260 to 290 points; against 1020 points with the earlier
//! fixed 10 ps step. At the Liberty ramp (16.7 ps, 6 pieces), HLD_H_N and
//! SLOW in one plain deck against the same deck with a 1 ps largest step
//! (one-off runs on this work before commit, decks edited by hand;
//! on the unmet list): switching within 0.007 % and held within 0.006 % on
//! every edge, in 6.8 s (held 8.2 s) against 4 min 26 s; with the earlier
//! rule's 11 ps step (4 pieces) the switching deck took 25.8 s for the same
//! values to 1e-5, and the held deck stopped at 7.02 ns with "timestep too
//! small" on a pin's source branch. With the 500 ns hold the largest step
//! went from 200 ps to 10 ns: on the plain netlist, a deck of ENABLE_VDDA_H,
//! ENABLE_VDDIO, HLD_H_N and SLOW at the Liberty ramp, switching and held,
//! gave every edge's charge within 0.013 % (switching) and 0.001 % (held)
//! of the same decks at 200 ps, in 12.8 s and 18.3 s against 4 min 15 s and
//! 3 min 25 s (one-off runs of this decks with the `.tran` line
//! edited by hand, before commit; on the unmet list).
use crate::deck::{num, Slots};
use crate::error::{Error, Result};
use crate::model::{HeldLevel, PinCap};
use crate::runner::{Job, RunResult};
use crate::setup::Setup;
use std::collections::BTreeMap;

/// Settling time before the first pin's first ramp: the hold, so that the
/// first edge too starts from the pad settled as long as every other (the
/// extracted class's transient operating point leaves slow nodes moving:
/// with 2 ns here, PAD's first edge at the 1 ns ramp, its rise, came out
/// 0.09 % below the reference's and took its Miller part 6 % off, where
/// the fall, after the hold, agreed to 0.0003 %; one run of this issue's
/// work before commit).
pub const T_SETTLE_S: f64 = T_HOLD_S;
/// The hold between a pin's two ramps, and the settling time after its
/// second ramp before the next pin: every edge starts from the pad settled
/// this long. 5 ns until this issue; the independent reference, which
/// holds 1 us before every edge, found values still moving after 5 ns
/// (the plain netlist's PAD with its first stage held, falling edge at the
/// 1 ns ramp: 595.10 fF after 5 ns, 594.34 after 100 ns, 593.99 after
/// 1 us, one-off runs of the reference's deck with its hold edited), which
/// took the Miller part 20 % off.
pub const T_HOLD_S: f64 = 500e-9;
/// The run goes on this long after the last pin's second ramp.
pub const T_TAIL_S: f64 = 1e-9;
/// PWL pieces per ramp in napin's decks.
pub const PIECES_PER_RAMP: usize = 10;
/// Largest time step of every capacitance deck (see the module doc: inside
/// a ramp every piece is a time point anyway); between the ramps
/// ngspice's own step control sets the step up to this.
pub const TMAX_LIMIT_S: f64 = 10e-9;
/// Shortest PWL piece: a shorter ramp is cut into fewer pieces.
pub const MIN_PIECE_S: f64 = 2.5e-12;
/// The held deck's switch: on and off resistance (ohm). At 1 ohm the
/// Miller current of a first stage (microamperes) moves a held net by
/// microvolts.
pub const HOLD_RON_OHM: f64 = 1.0;
pub const HOLD_ROFF_OHM: f64 = 1e12;
/// The switch's control source moves between its levels over this time.
/// With the 10 ns largest step, a control step of 1 ps (two breakpoints
/// 1 ps apart) stopped ngspice with "timestep too small" where a switch
/// closed, on several held decks of the plain netlist; with 100 ps the same
/// decks ran (one-off runs of this decks, before commit).
pub const HOLD_SWITCH_S: f64 = 100e-12;
/// The held deck's switch closes this long before a pin's first ramp, its
/// sources move from the first edge's level to the second's starting this
/// long after the first ramp ends (and over this long), and it opens this
/// long after the second ramp ends.
pub const HOLD_LEAD_S: f64 = 1e-9;
pub const HOLD_MOVE_S: f64 = 1e-9;
pub const HOLD_RELEASE_S: f64 = 0.5e-9;

/// How the pad is set while `pin` is measured.
#[derive(Debug, Clone, PartialEq)]
pub struct CapCase {
    pub pin: String,
    /// the bias state's name (`capacitance.states`)
    pub state: String,
    /// levels from the state, over the arc's `when` and the static pins
    pub levels: BTreeMap<String, u8>,
    /// external capacitors: pin -> farads
    pub loads: Vec<(String, f64)>,
    pub condition: String,
    /// 0-100 % time of each ramp on the pin
    pub ramp_s: f64,
    /// measured in a deck of its own (`capacitance.pins.<pin>.alone`)
    pub alone: bool,
}

/// One pin's turn in a sequence deck: all that writing and reading the deck
/// needs, with no reference to a pad's configuration.
#[derive(Debug, Clone, PartialEq)]
pub struct Slot {
    pub pin: String,
    /// the deck node the ramp drives
    pub node: String,
    pub v_low: f64,
    pub v_high: f64,
    /// the pin's own level in its state: its first edge falls
    pub starts_high: bool,
    /// deck nodes the held deck ties to sources (`X_PAD.<net>`)
    pub held: Vec<String>,
}

/// The pins of one deck, in the order they are measured.
#[derive(Debug, Clone, PartialEq)]
pub struct SeqSpec {
    pub ramp_s: f64,
    pub pieces_per_ramp: usize,
    /// (lower, upper) slew thresholds as fractions, rising then falling
    pub rise_fracs: (f64, f64),
    pub fall_fracs: (f64, f64),
    pub slots: Vec<Slot>,
}

/// The times of slot `i`: its two ramps, and its rise and fall integration
/// windows (from, to).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SlotTimes {
    pub a0: f64,
    pub a1: f64,
    pub b0: f64,
    pub b1: f64,
    pub rise: (f64, f64),
    pub fall: (f64, f64),
}

impl SeqSpec {
    /// Length of one PWL piece.
    pub fn piece_s(&self) -> f64 {
        let n = (self.ramp_s / MIN_PIECE_S).floor().max(1.0).min(self.pieces_per_ramp.max(1) as f64);
        self.ramp_s / n
    }
    /// Largest time step of the deck.
    pub fn tstep(&self) -> f64 {
        TMAX_LIMIT_S
    }
    pub fn times(&self, i: usize) -> SlotTimes {
        let r = self.ramp_s;
        let a0 = T_SETTLE_S + i as f64 * (2.0 * r + 2.0 * T_HOLD_S);
        let a1 = a0 + r;
        let b0 = a1 + T_HOLD_S;
        let b1 = b0 + r;
        // a rising ramp crosses lower then upper; a falling one upper then lower
        let (lr, hr) = self.rise_fracs;
        let (lf, hf) = self.fall_fracs;
        let up = |t0: f64| (t0 + lr * r, t0 + hr * r);
        let down = |t0: f64| (t0 + (1.0 - hf) * r, t0 + (1.0 - lf) * r);
        let starts_high = self.slots[i].starts_high;
        let (rise, fall) = if starts_high { (up(b0), down(a0)) } else { (up(a0), down(b0)) };
        SlotTimes { a0, a1, b0, b1, rise, fall }
    }
    pub fn tstop(&self) -> f64 {
        self.times(self.slots.len().saturating_sub(1)).b1 + T_TAIL_S
    }

    /// The PWL of slot `i`'s source: its own level, a ramp to the other
    /// one in pieces (with the threshold crossings as points), a hold, and
    /// the ramp back.
    pub fn pwl(&self, i: usize) -> String {
        let sl = &self.slots[i];
        let t = self.times(i);
        let (from, to) = if sl.starts_high { (sl.v_high, sl.v_low) } else { (sl.v_low, sl.v_high) };
        let n = (self.ramp_s / self.piece_s()).round() as usize;
        let (lr, hr) = self.rise_fracs;
        let (lf, hf) = self.fall_fracs;
        // fractions of the way from `from` to `to` at which points are put
        let ramp_points = |rising: bool| -> Vec<f64> {
            let mut f: Vec<f64> = (0..=n).map(|k| k as f64 / n as f64).collect();
            if rising {
                f.extend([lr, hr]);
            } else {
                f.extend([1.0 - hf, 1.0 - lf]);
            }
            f.sort_by(|a, b| a.partial_cmp(b).expect("finite"));
            f.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
            f
        };
        let mut pts: Vec<(f64, f64)> = vec![(0.0, from)];
        let first_rises = !sl.starts_high;
        for f in ramp_points(first_rises) {
            pts.push((t.a0 + f * self.ramp_s, from + f * (to - from)));
        }
        for f in ramp_points(!first_rises) {
            pts.push((t.b0 + f * self.ramp_s, to + f * (from - to)));
        }
        let mut s = String::from("PWL(");
        for (k, (tt, v)) in pts.iter().enumerate() {
            if k > 0 && k % 4 == 0 {
                s.push_str("\n+");
            }
            s.push_str(&format!(" {} {}", num(*tt), num(*v)));
        }
        s.push_str(" )");
        s
    }

    /// `V_M<i>` sources, one per slot.
    pub fn sources(&self, prefix: &str) -> String {
        let mut s = String::new();
        for (i, sl) in self.slots.iter().enumerate() {
            s.push_str(&format!("* {}: {} V to {} V, starting {}\n", sl.pin, num(sl.v_low), num(sl.v_high), if sl.starts_high { "high" } else { "low" }));
            s.push_str(&format!("{prefix}{i} {} 0 {}\n", sl.node, self.pwl(i)));
        }
        s
    }

    /// The level of every held node before each edge: `l<i>_<j>_a` at the
    /// first ramp's start and `l<i>_<j>_b` at the second's.
    pub fn level_meas(&self) -> (String, Vec<String>) {
        let mut lines = String::new();
        let mut names = Vec::new();
        for (i, sl) in self.slots.iter().enumerate() {
            let t = self.times(i);
            for (j, node) in sl.held.iter().enumerate() {
                for (tag, at) in [("a", t.a0), ("b", t.b0)] {
                    let n = format!("l{i}_{j}_{tag}");
                    lines.push_str(&format!(".meas tran {n} FIND v({node}) AT={}\n", num(at)));
                    names.push(n);
                }
            }
        }
        (lines, names)
    }

    /// The held deck's switches and sources: slot `i`'s held node `j` tied
    /// to a source at `levels[i][j].0` through the first edge and at
    /// `.1` through the second, by a switch closed from [`HOLD_LEAD_S`]
    /// before the first ramp to [`HOLD_RELEASE_S`] after the second.
    pub fn holds(&self, levels: &[Vec<(f64, f64)>]) -> Result<String> {
        if levels.len() != self.slots.len() {
            return Err(Error::Check { check: "held deck".into(), msg: format!("{} level lists for {} pins", levels.len(), self.slots.len()) });
        }
        let mut s = format!(".model napin_hold sw vt=0.5 vh=0.1 ron={} roff={}\n", num(HOLD_RON_OHM), num(HOLD_ROFF_OHM));
        for (i, sl) in self.slots.iter().enumerate() {
            if levels[i].len() != sl.held.len() {
                return Err(Error::Check { check: "held deck".into(), msg: format!("{}: {} levels for {} held nets", sl.pin, levels[i].len(), sl.held.len()) });
            }
            if sl.held.is_empty() {
                s.push_str(&format!("* {}: no gate-connected first stage, nothing held\n", sl.pin));
                continue;
            }
            let t = self.times(i);
            let (on, off) = (t.a0 - HOLD_LEAD_S, t.b1 + HOLD_RELEASE_S);
            let (m0, m1) = (t.a1 + HOLD_MOVE_S, t.a1 + 2.0 * HOLD_MOVE_S);
            if on <= 0.0 || m1 >= t.b0 {
                return Err(Error::Check { check: "held deck".into(), msg: "the hold does not fit between the ramps".into() });
            }
            s.push_str(&format!("* {}: {} first-stage nets held\n", sl.pin, sl.held.len()));
            s.push_str(&format!("V_HC{i} hc{i} 0 PWL(0 0 {} 0 {} 1 {} 1 {} 0)\n", num(on), num(on + HOLD_SWITCH_S), num(off), num(off + HOLD_SWITCH_S)));
            for (j, node) in sl.held.iter().enumerate() {
                let (la, lb) = levels[i][j];
                s.push_str(&format!("S_H{i}_{j} {node} h{i}_{j} hc{i} 0 napin_hold\n"));
                s.push_str(&format!("V_H{i}_{j} h{i}_{j} 0 PWL(0 {} {} {} {} {})\n", num(la), num(m0), num(la), num(m1), num(lb)));
            }
        }
        Ok(s)
    }

    /// napin's measurements: the charge of each edge and the pin's voltage
    /// at each window end, per slot.
    pub fn charge_meas(&self, prefix: &str) -> (String, Vec<String>) {
        let mut lines = String::new();
        let mut names = Vec::new();
        for (i, sl) in self.slots.iter().enumerate() {
            let t = self.times(i);
            for (q, (from, to), vlo, vhi) in [("q_rise", t.rise, "v_rlo", "v_rhi"), ("q_fall", t.fall, "v_flo", "v_fhi")] {
                lines.push_str(&format!(".meas tran {q}{i} INTEG i({prefix}{i}) FROM={} TO={}\n", num(from), num(to)));
                lines.push_str(&format!(".meas tran {vlo}{i} FIND v({}) AT={}\n", sl.node, num(from)));
                lines.push_str(&format!(".meas tran {vhi}{i} FIND v({}) AT={}\n", sl.node, num(to)));
                names.extend([format!("{q}{i}"), format!("{vlo}{i}"), format!("{vhi}{i}")]);
            }
        }
        (lines, names)
    }

    /// Rise and fall capacitance of slot `i` from napin's measurements: C =
    /// -q / dv for each edge, q the integral of the source current
    /// (negative while the source charges the pin), dv the signed voltage
    /// change over the same window, which an ideal source must make equal
    /// to the threshold-to-threshold swing.
    pub fn caps_of(&self, i: usize, r: &RunResult) -> Result<(f64, f64)> {
        let sl = &self.slots[i];
        let swing = sl.v_high - sl.v_low;
        let dv_r = r.get(&format!("v_rhi{i}"))? - r.get(&format!("v_rlo{i}"))?;
        let dv_f = r.get(&format!("v_fhi{i}"))? - r.get(&format!("v_flo{i}"))?;
        let run_err = |msg: String| Error::Run { deck: r.name.clone(), log: r.log.clone(), msg };
        let want_r = (self.rise_fracs.1 - self.rise_fracs.0) * swing;
        let want_f = -(self.fall_fracs.1 - self.fall_fracs.0) * swing;
        for (dv, want, edge) in [(dv_r, want_r, "rise"), (dv_f, want_f, "fall")] {
            if !swing_ok(dv, want, swing) {
                return Err(run_err(format!("{} {edge}: swing {dv} V, expected {want} V", sl.pin)));
            }
        }
        let rise = -r.get(&format!("q_rise{i}"))? / dv_r;
        let fall = -r.get(&format!("q_fall{i}"))? / dv_f;
        for (c, edge) in [(rise, "rise"), (fall, "fall")] {
            if !(c > 0.0) {
                return Err(run_err(format!("{} {edge} capacitance {c} F is not positive", sl.pin)));
            }
        }
        Ok((rise, fall))
    }

    /// The held nodes' levels of slot `i` before each edge.
    pub fn levels_of(&self, i: usize, r: &RunResult) -> Result<Vec<(f64, f64)>> {
        (0..self.slots[i].held.len()).map(|j| Ok((r.get(&format!("l{i}_{j}_a"))?, r.get(&format!("l{i}_{j}_b"))?))).collect()
    }
}

/// Largest difference between a measured threshold-to-threshold swing and
/// the one an ideal source makes, as a share of the pin's full swing.
pub const SWING_TOL: f64 = 1e-3;

/// Whether a measured swing `dv` over an integration window equals the
/// wanted `want` (both signed, volts) within [`SWING_TOL`] of the pin's full
/// `swing`; a swing that is not a number does not.
pub fn swing_ok(dv: f64, want: f64, swing: f64) -> bool {
    (dv - want).abs() <= SWING_TOL * swing.abs()
}

/// The deck node of a flat net inside the pad instance `X_PAD` (ngspice
/// names a subckt instance's inner nodes `<instance>.<net>`).
pub fn instance_node(net: &str) -> String {
    format!("X_PAD.{net}")
}

/// Fill `templates/cap_sequence.sp`: napin's switching deck (no holds) or
/// held deck.
pub fn deck(spec: &SeqSpec, title: &str, models: &str, netlist: &str, temp_c: f64, bias: &str, loads: &str, instance: &str, holds: &str) -> Result<(String, Vec<String>)> {
    let (charge, mut names) = spec.charge_meas("V_M");
    let (levels, lnames) = spec.level_meas();
    names.extend(lnames);
    let mut v = Slots::default();
    v.put("TITLE", title);
    v.put("PINS", spec.slots.iter().map(|s| s.pin.as_str()).collect::<Vec<_>>().join(", "));
    v.num("RAMP_S", spec.ramp_s);
    v.put("LO_PCT", format!("{}", spec.rise_fracs.0 * 100.0));
    v.put("HI_PCT", format!("{}", spec.rise_fracs.1 * 100.0));
    v.put("MODELS", models);
    v.put("NETLIST", netlist);
    v.put("TEMP_C", format!("{temp_c}"));
    v.put("BIAS", bias);
    v.put("SOURCES", spec.sources("V_M"));
    v.put("LOADS", loads);
    v.put("HOLDS", holds);
    v.put("INSTANCE", instance);
    v.num("TSTEP", spec.tstep());
    v.num("TSTOP", spec.tstop());
    v.put("MEAS", format!("{charge}{levels}"));
    Ok((v.fill_template("cap_sequence.sp")?, names))
}

/// Every configured pin's case at the Liberty ramp (the ramp of the slew
/// index's smallest input transition, [`Setup::liberty_cap_ramp_s`]), in
/// the configuration's order; a run given `--pin` keeps those pins (and
/// always the arc's pins: the arc tables need PAD's capacitance).
pub fn cases(s: &Setup) -> Result<Vec<CapCase>> {
    cases_at(s, s.liberty_cap_ramp_s()?)
}

/// The same pins at each of `capacitance.datasheet_ramps_s` (for the
/// datasheet only), ramp by ramp.
pub fn datasheet_cases(s: &Setup) -> Result<Vec<CapCase>> {
    let mut out = Vec::new();
    for &r in &s.cfg.capacitance.datasheet_ramps_s {
        out.extend(cases_at(s, r)?);
    }
    Ok(out)
}

/// Every case napin measures with the first stage switching and held: the
/// Liberty ramp's, then the datasheet ramps'.
pub fn all_cases(s: &Setup) -> Result<Vec<CapCase>> {
    let mut v = cases(s)?;
    v.extend(datasheet_cases(s)?);
    Ok(v)
}

/// Every selected pin's case at the 0-100 % ramp `ramp_s`.
pub fn cases_at(s: &Setup, ramp_s: f64) -> Result<Vec<CapCase>> {
    let c = &s.cfg.capacitance;
    let mut out = Vec::new();
    for (pin, cp) in &c.pins {
        if !s.pin_selected(pin) {
            continue;
        }
        let st = c.states.get(&cp.state).ok_or_else(|| Error::Config { path: s.cfg.path.clone(), msg: format!("capacitance.pins.{pin}: unknown state `{}`", cp.state) })?;
        let loads: Vec<(String, f64)> = st.loads_f.iter().map(|(k, v)| (k.clone(), *v)).collect();
        let lv: Vec<String> = st.levels.iter().map(|(k, v)| format!("{k}={v}")).collect();
        let ld: Vec<String> = loads.iter().map(|(k, v)| format!("{} F on {k}", num(*v))).collect();
        out.push(CapCase {
            pin: pin.clone(),
            state: cp.state.clone(),
            levels: st.levels.clone(),
            loads,
            condition: format!(
                "state `{}` ({}{}; the other pins per the arc's `when` {} and the static pins): {}. Why this state for {pin}: {}",
                cp.state,
                if lv.is_empty() { "no level over the arc's".to_string() } else { lv.join(", ") },
                if ld.is_empty() { String::new() } else { format!(", {}", ld.join(", ")) },
                s.cfg.arc.when.trim(),
                st.reason.trim(),
                cp.reason.trim()
            ),
            ramp_s,
            alone: cp.alone,
        });
    }
    if out.is_empty() {
        return Err(Error::Config { path: s.cfg.path.clone(), msg: "no pin left to measure".into() });
    }
    Ok(out)
}

/// PAD's case at each ramp of `capacitance.ramp_sweep_s` that is neither
/// the Liberty ramp nor a datasheet ramp (those are measured anyway): the
/// report's evidence that the value depends on the ramp.
pub fn ramp_sweep_cases(s: &Setup) -> Result<Vec<CapCase>> {
    let all = cases(s)?;
    let main = all
        .iter()
        .find(|c| c.pin == s.cfg.arc.pin)
        .ok_or_else(|| Error::Config { path: s.cfg.path.clone(), msg: format!("capacitance.pins has no {}", s.cfg.arc.pin) })?
        .clone();
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-6 * b;
    Ok(s.cfg
        .capacitance
        .ramp_sweep_s
        .iter()
        .filter(|r| !same(**r, main.ramp_s) && !s.cfg.capacitance.datasheet_ramps_s.iter().any(|d| same(**r, *d)))
        .map(|&r| CapCase { ramp_s: r, ..main.clone() })
        .collect())
}

/// The cases grouped into decks: by state (and ramp), in the given order,
/// at most `capacitance.pins_per_deck` pins each; a pin marked `alone` gets
/// a deck of its own.
pub fn group(s: &Setup, cases: &[CapCase]) -> Vec<Vec<CapCase>> {
    group_cases(cases, s.cfg.capacitance.pins_per_deck)
}

/// [`group`] with the deck size given.
pub fn group_cases(cases: &[CapCase], pins_per_deck: usize) -> Vec<Vec<CapCase>> {
    let mut by_state: Vec<(String, Vec<CapCase>)> = Vec::new();
    for c in cases {
        let key = if c.alone { format!("{}@{}@{}", c.state, num(c.ramp_s), c.pin) } else { format!("{}@{}", c.state, num(c.ramp_s)) };
        match by_state.iter_mut().find(|(k, _)| *k == key) {
            Some((_, v)) => v.push(c.clone()),
            None => by_state.push((key, vec![c.clone()])),
        }
    }
    let n = pins_per_deck.max(1);
    by_state.into_iter().flat_map(|(_, v)| v.chunks(n).map(|c| c.to_vec()).collect::<Vec<_>>()).collect()
}

/// The first-stage output nets of `pin` on the flat netlist, as deck nodes.
pub fn held_nodes(s: &Setup, pin: &str) -> Result<Vec<String>> {
    let fs = crate::netlist::stage::first_stage(&s.flat, pin)?;
    let nets = crate::netlist::stage::held_nets(&s.flat, &fs);
    check_held(s, pin, &nets)?;
    Ok(nets.iter().map(|n| instance_node(n)).collect())
}

/// Every held net must be a net of the flat netlist.
pub fn check_held(s: &Setup, pin: &str, nets: &[String]) -> Result<()> {
    let all = crate::netlist::stage::all_nets(&s.flat);
    for n in nets {
        if !all.contains(&n.to_ascii_lowercase()) {
            return Err(Error::Check { check: "held deck".into(), msg: format!("{pin}: held net `{n}` is not a net of {}", s.flat.top) });
        }
    }
    Ok(())
}

/// The deck description of one group of cases, at `pieces` pieces per ramp.
pub fn spec(s: &Setup, group: &[CapCase], pieces: usize) -> Result<SeqSpec> {
    let first = group.first().ok_or_else(|| Error::Check { check: "capacitance".into(), msg: "an empty group of pins".into() })?;
    let mut slots = Vec::new();
    for c in group {
        if c.state != first.state || c.ramp_s != first.ramp_s {
            return Err(Error::Check { check: "capacitance".into(), msg: format!("{} is not in the state and ramp of {}", c.pin, first.pin) });
        }
        let p = s.pin(&c.pin)?;
        slots.push(Slot {
            pin: c.pin.clone(),
            node: p.node.clone(),
            v_low: p.v_low,
            v_high: p.v_high,
            starts_high: s.level_in(&c.pin, &c.levels)? == 1,
            held: held_nodes(s, &c.pin)?,
        });
    }
    Ok(SeqSpec { ramp_s: first.ramp_s, pieces_per_ramp: pieces, rise_fracs: s.slew_fracs(true), fall_fracs: s.slew_fracs(false), slots })
}

/// External capacitor lines of a group's state.
pub fn load_lines(s: &Setup, c: &CapCase) -> Result<String> {
    let mut loads = String::new();
    for (i, (pin, f)) in c.loads.iter().enumerate() {
        loads.push_str(&format!("C_LOAD{i} {} 0 {}\n", s.pin(pin)?.node, num(*f)));
    }
    Ok(loads)
}

/// A name for a group's decks: class, state, ramp and first pin.
pub fn group_name(s: &Setup, g: &[CapCase]) -> String {
    let first = &g[0];
    format!("{}_cap_{}_{:.0}ps_{}", s.class, first.state, first.ramp_s * 1e12, crate::setup::node_of(&first.pin))
}

/// napin's deck for one group: switching (`levels` = None) or held at the
/// given levels.
pub fn job(s: &Setup, g: &[CapCase], levels: Option<&[Vec<(f64, f64)>]>) -> Result<(Job, SeqSpec)> {
    let spec = spec(s, g, PIECES_PER_RAMP)?;
    let driven: Vec<&str> = g.iter().map(|c| c.pin.as_str()).collect();
    let bias = s.bias(&g[0].levels, &driven)?;
    let holds = match levels {
        None => String::new(),
        Some(l) => spec.holds(l)?,
    };
    let title = format!("{} capacitance{} by charge", s.cfg.pad, if levels.is_some() { " with each first stage held" } else { "" });
    let (deck, meas) = deck(&spec, &title, &s.models.display().to_string(), &s.flat_netlist.display().to_string(), s.corner.temperature_c, &bias, &load_lines(s, &g[0])?, &s.instance()?, &holds)?;
    let name = format!("{}{}", group_name(s, g), if levels.is_some() { "_held" } else { "" });
    Ok((Job { name, deck, meas, init: s.spiceinit.clone() }, spec))
}

/// Each case's switching capacitance and held levels from its group's run.
pub fn from_run(spec: &SeqSpec, g: &[CapCase], r: &RunResult) -> Result<Vec<PinCap>> {
    let mut out = Vec::new();
    for (i, c) in g.iter().enumerate() {
        let (rise, fall) = spec.caps_of(i, r)?;
        let levels = spec.levels_of(i, r)?;
        out.push(PinCap {
            pin: c.pin.clone(),
            rise_f: rise,
            fall_f: fall,
            ramp_s: c.ramp_s,
            condition: c.condition.clone(),
            state: c.state.clone(),
            held_rise_f: None,
            held_fall_f: None,
            held: spec.slots[i].held.iter().zip(&levels).map(|(n, (a, b))| held_level(n, spec.slots[i].starts_high, *a, *b)).collect(),
        });
    }
    Ok(out)
}

/// A held node's levels, named by edge: the first ramp leaves the pin's
/// own level, so a pin that starts high falls first.
pub fn held_level(node: &str, starts_high: bool, first: f64, second: f64) -> HeldLevel {
    let (before_rise_v, before_fall_v) = if starts_high { (second, first) } else { (first, second) };
    HeldLevel { node: node.to_string(), before_rise_v, before_fall_v }
}

/// The held levels of a group, in the held deck's order (first edge,
/// second edge), from the switching results.
pub fn levels_for(spec: &SeqSpec, caps: &[&PinCap]) -> Result<Vec<Vec<(f64, f64)>>> {
    spec.slots
        .iter()
        .zip(caps)
        .map(|(sl, c)| {
            if sl.pin != c.pin || sl.held.len() != c.held.len() {
                return Err(Error::Check { check: "held deck".into(), msg: format!("levels of {} do not match the deck's {}", c.pin, sl.pin) });
            }
            Ok(c.held.iter().map(|h| if sl.starts_high { (h.before_fall_v, h.before_rise_v) } else { (h.before_rise_v, h.before_fall_v) }).collect())
        })
        .collect()
}

/// The named value that is largest, ties to the first; an empty list or a
/// value that is not finite is an error naming `what`, never zero.
pub fn largest(values: &[(String, f64)], what: &str) -> Result<(String, f64)> {
    let mut best: Option<(String, f64)> = None;
    for (name, v) in values {
        if !v.is_finite() {
            return Err(Error::Check { check: what.into(), msg: format!("{name}: value not finite") });
        }
        match &best {
            Some((_, b)) if *b >= *v => {}
            _ => best = Some((name.clone(), *v)),
        }
    }
    best.ok_or_else(|| Error::Check { check: what.into(), msg: "no value given".into() })
}

/// The largest Miller share over pins (pin, share).
pub fn largest_miller_share(shares: &[(String, f64)]) -> Result<(String, f64)> {
    largest(shares, "Miller share")
}

#[cfg(test)]
mod tests {
    use super::*;
    fn v(x: &[(&str, f64)]) -> Vec<(String, f64)> {
        x.iter().map(|(a, b)| (a.to_string(), *b)).collect()
    }
    #[test]
    fn largest_miller_share_in_either_order() {
        let a = v(&[("SLOW", 0.19), ("OUT", 0.07), ("PAD", 0.02)]);
        let mut b = a.clone();
        b.reverse();
        assert_eq!(largest_miller_share(&a).unwrap(), ("SLOW".to_string(), 0.19));
        assert_eq!(largest_miller_share(&b).unwrap(), ("SLOW".to_string(), 0.19));
        // the least would be PAD; a minimum in its place fails this
        assert_ne!(largest_miller_share(&b).unwrap().0, "PAD");
        assert!(largest_miller_share(&[]).is_err());
        assert!(largest_miller_share(&v(&[("A", f64::NAN)])).is_err());
    }

    fn spec2() -> SeqSpec {
        let slot = |pin: &str, hi: bool| Slot { pin: pin.into(), node: pin.into(), v_low: 0.0, v_high: 1.8, starts_high: hi, held: vec![format!("X_PAD.{pin}_n")] };
        SeqSpec { ramp_s: 1e-9, pieces_per_ramp: 20, rise_fracs: (0.2, 0.8), fall_fracs: (0.1, 0.7), slots: vec![slot("A", false), slot("B", true)] }
    }
    #[test]
    fn windows_follow_each_pins_own_level() {
        let s = spec2();
        let (a, b) = (s.times(0), s.times(1));
        // A starts low: rises in its first ramp, falls in its second
        assert!((a.rise.0 - (a.a0 + 0.2e-9)).abs() < 1e-18 && (a.rise.1 - (a.a0 + 0.8e-9)).abs() < 1e-18);
        assert!((a.fall.0 - (a.b0 + 0.3e-9)).abs() < 1e-18 && (a.fall.1 - (a.b0 + 0.9e-9)).abs() < 1e-18);
        // B starts high: falls first
        assert!((b.fall.0 - (b.a0 + 0.3e-9)).abs() < 1e-18 && (b.rise.0 - (b.b0 + 0.2e-9)).abs() < 1e-18);
        // B's turn starts after A's second ramp and a settling hold
        assert!((b.a0 - (a.b1 + T_HOLD_S)).abs() < 1e-18);
        // the thresholds are PWL points of the ramp
        let p = s.pwl(0);
        assert!(p.contains(&num(a.rise.0)) && p.contains(&num(a.fall.1)), "{p}");
    }
    #[test]
    fn groups_keep_states_apart_and_alone_pins_alone() {
        let c = |pin: &str, state: &str, alone: bool| CapCase { pin: pin.into(), state: state.into(), levels: BTreeMap::new(), loads: vec![], condition: String::new(), ramp_s: 1e-9, alone };
        let cases = vec![c("A", "s1", false), c("B", "s1", false), c("P", "s2", false), c("O", "s1", true), c("C", "s1", false), c("D", "s1", false)];
        let names = |g: &[Vec<CapCase>]| g.iter().map(|v| v.iter().map(|x| x.pin.as_str()).collect::<Vec<_>>().join("")).collect::<Vec<_>>();
        assert_eq!(names(&group_cases(&cases, 3)), ["ABC", "D", "P", "O"]);
        assert_eq!(names(&group_cases(&cases, 8)), ["ABCD", "P", "O"]);
        let mut rev = cases.clone();
        rev.reverse();
        assert_eq!(names(&group_cases(&rev, 3)), ["DCB", "A", "O", "P"]);
        // another ramp is another deck
        let mut sweep = cases[..2].to_vec();
        sweep[1].ramp_s = 5e-9;
        assert_eq!(names(&group_cases(&sweep, 8)), ["A", "B"]);
    }
    #[test]
    fn held_levels_are_named_by_edge() {
        let low = held_level("n", false, 1.8, 0.0);
        assert_eq!((low.before_rise_v, low.before_fall_v), (1.8, 0.0));
        let high = held_level("n", true, 1.8, 0.0);
        assert_eq!((high.before_rise_v, high.before_fall_v), (0.0, 1.8));
    }
    #[test]
    fn holds_need_one_level_pair_per_net() {
        let s = spec2();
        assert!(s.holds(&[vec![(1.8, 0.0)]]).is_err());
        assert!(s.holds(&[vec![(1.8, 0.0)], vec![]]).is_err());
        let h = s.holds(&[vec![(1.8, 0.0)], vec![(0.0, 1.8)]]).unwrap();
        assert!(h.contains("S_H0_0 X_PAD.A_n h0_0 hc0 0 napin_hold") && h.contains("S_H1_0 X_PAD.B_n"), "{h}");
    }
}
