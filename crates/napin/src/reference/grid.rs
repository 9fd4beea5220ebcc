//! The reference's own arithmetic: thresholds and levels from the kit
//! header, the ramp of a Liberty transition, and the time plans of its
//! capacitance, arc and output-voltage decks. Pure functions of plain
//! numbers; nothing here reads a file.
use crate::error::{Error, Result};
use crate::model::LibHeader;

/// PWL pieces per ramp of the reference capacitance decks: 20 (napin's
/// decks cut a 1 ns ramp into 10 and the 16.67 ps Liberty ramp into 6),
/// fewer where a piece would be shorter than [`MIN_PIECE_S`], more where
/// one would be longer than [`EDGE_STEP_MAX_S`]. Every piece end is a PWL
/// point, so ngspice puts a time point there.
pub const PIECES_PER_RAMP: usize = 20;
pub const MIN_PIECE_S: f64 = 0.5e-12;
/// Around each edge (from [`EDGE_LEAD_STEPS`] steps before the ramp to
/// [`EDGE_TAIL_STEPS`] steps after it) the source carries a PWL point at
/// least every `min(EDGE_STEP_PIECES pieces, EDGE_STEP_MAX_S)`.
pub const EDGE_STEP_PIECES: f64 = 4.0;
pub const EDGE_STEP_MAX_S: f64 = 100e-12;
pub const EDGE_LEAD_STEPS: usize = 2;
pub const EDGE_TAIL_STEPS: usize = 4;
/// The pad sits this long in its state before the first edge of a deck,
/// between a pin's two edges, and after a pin's second edge before the
/// next pin's first, so that each edge starts from a pad as settled as the
/// cost allows; between the edge regions ngspice's truncation-error
/// control sets the step, up to [`HOLD_S`] times [`HOLD_TMAX_SHARE`]
/// (20 ns). One-off runs on the plain netlist (decks written by hand, and
/// this module's decks with the hold edited): ENABLE_VDDIO's 1 ns rise
/// after its fall is 8.140 fF from the DC operating point, 8.022 after a
/// 5 ns hold (napin's), 8.081 after 100 ns, 8.107 after 1 us, 8.126 after
/// 10 us, 8.138 after 100 us; at the 16.67 ps ramp 7.568 settled, 7.550
/// after 5 ns, 7.569 after 1 us. PAD's falling value with its first stage
/// held (1 ns ramp) is 595.10 fF after napin's 5 ns, 594.34 after 100 ns,
/// 593.99 after 1 us. Holds of 10 us need a largest step of 200 ns to stay
/// affordable, and ngspice then stopped at fast edges ("timestep too
/// small") on two of the plain class's decks.
pub const HOLD_S: f64 = 1e-6;
pub const HOLD_TMAX_SHARE: f64 = 0.02;
/// ngspice merges breakpoints closer than this (set in every deck, so
/// that the rule does not depend on how ngspice was built).
pub const MIN_BREAK_S: f64 = 1e-15;

/// Arc decks: the input rises at [`ARC_START_S`] and falls one window
/// later; a window is [`ARC_WINDOW_FIXED_S`] plus [`ARC_WINDOW_PER_F`] per
/// farad of total output load (the reference's own PAD capacitance plus
/// the external load). The largest step is the window over
/// [`ARC_STEPS_PER_WINDOW`], within [`ARC_TSTEP_MIN_S`] and
/// [`ARC_TSTEP_MAX_S`].
pub const ARC_START_S: f64 = 2e-9;
pub const ARC_WINDOW_FIXED_S: f64 = 10e-9;
pub const ARC_WINDOW_PER_F: f64 = 0.3e-9 / 1e-12;
pub const ARC_STEPS_PER_WINDOW: f64 = 250.0;
pub const ARC_TSTEP_MIN_S: f64 = 5e-12;
pub const ARC_TSTEP_MAX_S: f64 = 250e-12;
pub const ARC_TAIL_S: f64 = 1e-9;
/// At each window's end the output must lie within this share of its
/// swing of a rail: it has switched fully.
pub const RAIL_SHARE: f64 = 0.02;

/// Output-voltage deck: four phases of this length (OUT low; OUT low with
/// the load current into PAD; OUT high; OUT high with the current out of
/// PAD); each level is read at its phase's end and must have moved less
/// than [`DC_SETTLE_TOL_V`] over the phase's last [`DC_SETTLE_SHARE`].
/// The largest step is the phase times [`DC_TMAX_SHARE`] (0.5 ns): a run
/// of 2 us phases with a 40 ns largest step stopped on the plain netlist
/// ("timestep too small") half a microsecond after OUT rose. On the
/// extracted netlist ngspice needs about 18 Newton iterations a time point
/// here (200 ns phases: 2279 time points, 42219 iterations, 475 s), so the
/// phases are kept short.
pub const DC_PHASE_S: f64 = 100e-9;
pub const DC_MOVE_SHARE: f64 = 0.1;
pub const DC_SETTLE_SHARE: f64 = 0.2;
pub const DC_SETTLE_TOL_V: f64 = 1e-4;
pub const DC_TMAX_SHARE: f64 = 0.005;

/// A time (or any number) for a deck, with 15 significant digits: a
/// deck runs to milliseconds with sub-picosecond PWL pieces.
pub fn t(v: f64) -> String {
    format!("{v:.14e}")
}

fn check_err(msg: impl Into<String>) -> Error {
    Error::Check { check: "reference".into(), msg: msg.into() }
}

/// The header's thresholds as fractions of the swing, and its derate.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    /// (lower, upper) slew thresholds of a rising and of a falling edge
    pub slew_rise: (f64, f64),
    pub slew_fall: (f64, f64),
    pub derate: f64,
}

impl Thresholds {
    /// From the kit header; each fraction must lie in (0, 1), each lower
    /// slew threshold below its upper one, and the derate be positive.
    pub fn from_header(h: &LibHeader) -> Result<Thresholds> {
        let f = |pct: f64, name: &str| -> Result<f64> {
            let x = pct / 100.0;
            if !(x > 0.0 && x < 1.0) {
                return Err(check_err(format!("{}: {name} = {pct} % is not between 0 and 100 %", h.path.display())));
            }
            Ok(x)
        };
        let t = Thresholds {
            input_rise: f(h.input_threshold_pct_rise, "input_threshold_pct_rise")?,
            input_fall: f(h.input_threshold_pct_fall, "input_threshold_pct_fall")?,
            output_rise: f(h.output_threshold_pct_rise, "output_threshold_pct_rise")?,
            output_fall: f(h.output_threshold_pct_fall, "output_threshold_pct_fall")?,
            slew_rise: (f(h.slew_lower_threshold_pct_rise, "slew_lower_threshold_pct_rise")?, f(h.slew_upper_threshold_pct_rise, "slew_upper_threshold_pct_rise")?),
            slew_fall: (f(h.slew_lower_threshold_pct_fall, "slew_lower_threshold_pct_fall")?, f(h.slew_upper_threshold_pct_fall, "slew_upper_threshold_pct_fall")?),
            derate: h.slew_derate_from_library,
        };
        for (edge, (lo, hi)) in [("rise", t.slew_rise), ("fall", t.slew_fall)] {
            if lo >= hi {
                return Err(check_err(format!("{}: slew thresholds of the {edge}: lower {lo} is not below upper {hi}", h.path.display())));
            }
        }
        if !(t.derate > 0.0) {
            return Err(check_err(format!("{}: slew_derate_from_library = {} is not positive", h.path.display(), t.derate)));
        }
        Ok(t)
    }

    /// The 0-100 % time of a linear edge whose Liberty transition is
    /// `transition_s`: the time between the slew thresholds is
    /// `transition_s * derate`, and it spans `upper - lower` of the ramp.
    pub fn ramp_of_transition(&self, transition_s: f64, rising: bool) -> f64 {
        let (lo, hi) = if rising { self.slew_rise } else { self.slew_fall };
        transition_s * self.derate / (hi - lo)
    }

    /// The Liberty transition of a measured threshold-to-threshold time.
    pub fn transition_of(&self, threshold_time_s: f64) -> f64 {
        threshold_time_s / self.derate
    }

    /// The one ramp of both edges for a Liberty transition: the rising and
    /// falling thresholds must give the same ramp.
    pub fn one_ramp(&self, transition_s: f64) -> Result<f64> {
        let (r, f) = (self.ramp_of_transition(transition_s, true), self.ramp_of_transition(transition_s, false));
        if (r - f).abs() > 1e-9 * r.abs() {
            return Err(check_err(format!("the rise and fall slew thresholds give ramps {r:e} and {f:e} s for the transition {transition_s:e} s; the reference builds one ramp per pin")));
        }
        Ok(r)
    }
}

/// The voltage a share `frac` of the way from `lo` to `hi`.
pub fn level(frac: f64, lo: f64, hi: f64) -> f64 {
    lo + frac * (hi - lo)
}

/// One edge of a pin's ramp in a capacitance deck.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    /// start of the ramp
    pub t0: f64,
    pub ramp_s: f64,
    pub rising: bool,
    /// integration window: from the first slew threshold the ramp crosses
    /// to the second
    pub window: (f64, f64),
}

impl Edge {
    pub fn end(&self) -> f64 {
        self.t0 + self.ramp_s
    }
}

/// The integration window of an edge starting at `t0`: a rising ramp
/// crosses the lower then the upper threshold; a falling one the upper
/// (at `1 - upper` of its time) then the lower.
pub fn window_of(t0: f64, ramp_s: f64, rising: bool, th: &Thresholds) -> (f64, f64) {
    if rising {
        (t0 + th.slew_rise.0 * ramp_s, t0 + th.slew_rise.1 * ramp_s)
    } else {
        (t0 + (1.0 - th.slew_fall.1) * ramp_s, t0 + (1.0 - th.slew_fall.0) * ramp_s)
    }
}

/// The voltage between the slew thresholds of an edge of a `swing` volt
/// ramp: what the edge's charge is divided by.
pub fn window_swing(rising: bool, swing: f64, th: &Thresholds) -> f64 {
    let (lo, hi) = if rising { th.slew_rise } else { th.slew_fall };
    (hi - lo) * swing
}

/// A pin's turn in a capacitance deck: it leaves its own level in the
/// first edge and comes back in the second.
#[derive(Debug, Clone, PartialEq)]
pub struct Turn {
    pub pin: String,
    pub node: String,
    pub v_low: f64,
    pub v_high: f64,
    pub starts_high: bool,
    pub first: Edge,
    pub second: Edge,
}

impl Turn {
    /// The rising and the falling edge, in that order.
    pub fn rise_fall(&self) -> (&Edge, &Edge) {
        if self.first.rising {
            (&self.first, &self.second)
        } else {
            (&self.second, &self.first)
        }
    }
}

/// The PWL pieces of a ramp of `ramp_s`: [`PIECES_PER_RAMP`], fewer when
/// a piece would be shorter than [`MIN_PIECE_S`] (at least one), more when
/// one would be longer than [`EDGE_STEP_MAX_S`].
pub fn pieces_of(ramp_s: f64) -> usize {
    let fit = ((ramp_s / MIN_PIECE_S) * (1.0 + 1e-9)).floor().max(1.0) as usize;
    PIECES_PER_RAMP.min(fit).max((ramp_s / EDGE_STEP_MAX_S * (1.0 - 1e-9)).ceil() as usize)
}

/// The step inside the edge region of a ramp of `ramp_s`.
pub fn edge_step(ramp_s: f64) -> f64 {
    (EDGE_STEP_PIECES * ramp_s / pieces_of(ramp_s) as f64).min(EDGE_STEP_MAX_S)
}

/// One pin to place in a capacitance deck.
#[derive(Debug, Clone, PartialEq)]
pub struct TurnSpec {
    pub pin: String,
    pub node: String,
    pub v_low: f64,
    pub v_high: f64,
    pub starts_high: bool,
    pub ramp_s: f64,
}

/// The time plan of a capacitance deck: each pin in order, [`HOLD_S`]
/// before each edge, and a tail after the last.
#[derive(Debug, Clone, PartialEq)]
pub struct CapPlan {
    pub turns: Vec<Turn>,
    pub tstop: f64,
    /// the deck's largest step (the edge regions have their PWL points)
    pub tmax: f64,
    /// the print step of `.tran`: the finest edge step of the deck
    pub tprint: f64,
}

pub fn cap_plan(specs: &[TurnSpec], th: &Thresholds) -> Result<CapPlan> {
    if specs.is_empty() {
        return Err(check_err("a capacitance deck with no pin"));
    }
    let mut t = HOLD_S;
    let mut turns = Vec::new();
    for s in specs {
        if !(s.ramp_s > 0.0) || !(s.v_high > s.v_low) {
            return Err(check_err(format!("{}: ramp {} s, levels {} to {} V", s.pin, s.ramp_s, s.v_low, s.v_high)));
        }
        let r1 = !s.starts_high;
        let first = Edge { t0: t, ramp_s: s.ramp_s, rising: r1, window: window_of(t, s.ramp_s, r1, th) };
        t = first.end() + HOLD_S;
        let second = Edge { t0: t, ramp_s: s.ramp_s, rising: !r1, window: window_of(t, s.ramp_s, !r1, th) };
        t = second.end() + HOLD_S;
        turns.push(Turn { pin: s.pin.clone(), node: s.node.clone(), v_low: s.v_low, v_high: s.v_high, starts_high: s.starts_high, first, second });
    }
    let last = turns.last().expect("not empty").second;
    let tstop = last.end() + (EDGE_TAIL_STEPS as f64 + 1.0) * edge_step(last.ramp_s) + 1e-9;
    let tprint = specs.iter().map(|s| edge_step(s.ramp_s)).fold(f64::INFINITY, f64::min);
    Ok(CapPlan { turns, tstop, tmax: HOLD_S * HOLD_TMAX_SHARE, tprint })
}

/// The PWL points of one edge from `from` to `to` volts: the lead points
/// at the starting level, the ramp in [`pieces_of`] pieces with the
/// integration window's ends as points too, and the tail points at the
/// final level.
pub fn edge_points(e: &Edge, from: f64, to: f64) -> Vec<(f64, f64)> {
    let step = edge_step(e.ramp_s);
    let mut pts = Vec::new();
    for k in (1..=EDGE_LEAD_STEPS).rev() {
        pts.push((e.t0 - k as f64 * step, from));
    }
    let n = pieces_of(e.ramp_s);
    let mut fr: Vec<f64> = (0..=n).map(|k| k as f64 / n as f64).collect();
    fr.push((e.window.0 - e.t0) / e.ramp_s);
    fr.push((e.window.1 - e.t0) / e.ramp_s);
    fr.sort_by(|a, b| a.partial_cmp(b).expect("finite"));
    // a threshold within a millionth of a piece of a piece end is that end
    fr.dedup_by(|a, b| (*a - *b).abs() < 1e-6 / n as f64);
    for f in fr {
        pts.push((e.t0 + f * e.ramp_s, from + f * (to - from)));
    }
    for k in 1..=EDGE_TAIL_STEPS {
        pts.push((e.end() + k as f64 * step, to));
    }
    pts
}

/// The PWL points of a turn's source: its own level from time 0, the
/// first edge, the other level, the second edge.
pub fn turn_points(t: &Turn) -> Vec<(f64, f64)> {
    let (a, b) = if t.starts_high { (t.v_high, t.v_low) } else { (t.v_low, t.v_high) };
    let mut pts = vec![(0.0, a)];
    pts.extend(edge_points(&t.first, a, b));
    pts.extend(edge_points(&t.second, b, a));
    pts
}

/// The largest gap between PWL points inside an edge's ramp, and inside
/// its whole edge region (lead, ramp, tail).
pub fn largest_gaps(e: &Edge) -> (f64, f64) {
    let pts = edge_points(e, 0.0, 1.0);
    let gap = |from: f64, to: f64| {
        pts.windows(2).filter(|w| w[0].0 >= from - 1e-18 && w[1].0 <= to + 1e-18).map(|w| w[1].0 - w[0].0).fold(0.0, f64::max)
    };
    (gap(e.t0, e.end()), gap(f64::MIN, f64::MAX))
}

/// The time plan of an arc deck.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcPlan {
    pub window: f64,
    /// input rises at `t1` (over `ramp_rise`), falls at `t2` (over
    /// `ramp_fall`); window 2 ends at `t_end`
    pub t1: f64,
    pub t2: f64,
    pub t_end: f64,
    pub ramp_rise: f64,
    pub ramp_fall: f64,
    pub tstop: f64,
    pub tmax: f64,
}

/// The window of an arc deck with `total_load_f` on the output.
pub fn arc_window(total_load_f: f64) -> f64 {
    ARC_WINDOW_FIXED_S + ARC_WINDOW_PER_F * total_load_f
}

/// The largest step of an arc deck with window `w`.
pub fn arc_tmax(w: f64) -> f64 {
    (w / ARC_STEPS_PER_WINDOW).clamp(ARC_TSTEP_MIN_S, ARC_TSTEP_MAX_S)
}

pub fn arc_plan(transition_s: f64, total_load_f: f64, th: &Thresholds) -> Result<ArcPlan> {
    if !(transition_s > 0.0) || !(total_load_f >= 0.0) {
        return Err(check_err(format!("arc point: input transition {transition_s} s, total load {total_load_f} F")));
    }
    let w = arc_window(total_load_f);
    let (ramp_rise, ramp_fall) = (th.ramp_of_transition(transition_s, true), th.ramp_of_transition(transition_s, false));
    if ramp_rise.max(ramp_fall) >= w / 2.0 {
        return Err(check_err(format!("arc point: the input ramp ({ramp_rise:e} s) takes half the window ({w:e} s)")));
    }
    let t1 = ARC_START_S;
    let t2 = t1 + w;
    let t_end = t2 + w;
    Ok(ArcPlan { window: w, t1, t2, t_end, ramp_rise, ramp_fall, tstop: t_end + ARC_TAIL_S, tmax: arc_tmax(w) })
}

/// Which rail `v` sits on: `Some(true)` within [`RAIL_SHARE`] of the
/// swing of `hi`, `Some(false)` of `lo`, else `None`.
pub fn rail_of(v: f64, lo: f64, hi: f64) -> Option<bool> {
    let tol = RAIL_SHARE * (hi - lo);
    if (v - hi).abs() <= tol {
        Some(true)
    } else if (v - lo).abs() <= tol {
        Some(false)
    } else {
        None
    }
}

/// The timing sense from the output's levels before window 1 (`v0`), at
/// its end (`v1`) and at window 2's end (`v2`), the input rising in
/// window 1: each on a rail, `v1` on the other rail than `v0` and `v2`.
/// Returns the sense and whether the output rose in window 1.
pub fn sense_of(v0: f64, v1: f64, v2: f64, lo: f64, hi: f64) -> std::result::Result<(&'static str, bool), String> {
    let rails = [v0, v1, v2].map(|v| rail_of(v, lo, hi));
    match rails {
        [Some(a), Some(b), Some(c)] if a == c && a != b => Ok((if b { "positive_unate" } else { "negative_unate" }, b)),
        _ => Err(format!(
            "output at {v0:.4} V, {v1:.4} V, {v2:.4} V (start, end of window 1, end of window 2): not switched fully within {} % of the {lo}-{hi} V swing in both windows",
            RAIL_SHARE * 100.0
        )),
    }
}

/// The times of the output-voltage deck's four phases: each phase's end
/// (where its level is read) and the start of its settle check.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DcPlan {
    pub phase_s: f64,
    pub tstop: f64,
    pub tmax: f64,
}

impl DcPlan {
    pub fn new() -> DcPlan {
        DcPlan { phase_s: DC_PHASE_S, tstop: 4.0 * DC_PHASE_S + DC_PHASE_S * DC_MOVE_SHARE, tmax: DC_PHASE_S * DC_TMAX_SHARE }
    }
    /// End of phase `k` (1 to 4), where its level is read.
    pub fn read_at(&self, k: usize) -> f64 {
        k as f64 * self.phase_s
    }
    /// Start of phase `k`'s settle check.
    pub fn check_from(&self, k: usize) -> f64 {
        self.read_at(k) - DC_SETTLE_SHARE * self.phase_s
    }
    /// A move (of the input or the load current) at the start of phase
    /// `k`: from, to.
    pub fn move_of(&self, k: usize) -> (f64, f64) {
        let t = (k - 1) as f64 * self.phase_s + DC_MOVE_SHARE * self.phase_s;
        (t, t + DC_MOVE_SHARE * self.phase_s)
    }
}

impl Default for DcPlan {
    fn default() -> Self {
        DcPlan::new()
    }
}

/// A phase's level has settled: it moved at most [`DC_SETTLE_TOL_V`] over
/// the phase's last part.
pub fn dc_settled(before: f64, at: f64) -> bool {
    (at - before).abs() <= DC_SETTLE_TOL_V
}

#[cfg(test)]
mod tests {
    use super::*;
    fn th() -> Thresholds {
        Thresholds { input_rise: 0.5, input_fall: 0.5, output_rise: 0.5, output_fall: 0.5, slew_rise: (0.2, 0.8), slew_fall: (0.1, 0.7), derate: 1.0 }
    }
    #[test]
    fn ramp_of_a_transition_divides_by_the_threshold_span() {
        let t = th();
        // 20-80 %: 10 ps -> 16.67 ps; 10-70 % (unequal, falling) likewise 0.6
        assert!((t.ramp_of_transition(10e-12, true) - 10e-12 / 0.6).abs() < 1e-20);
        let t2 = Thresholds { slew_fall: (0.1, 0.9), ..t };
        assert!((t2.ramp_of_transition(10e-12, false) - 10e-12 / 0.8).abs() < 1e-20);
        assert!(t2.one_ramp(10e-12).is_err());
        let t3 = Thresholds { derate: 0.5, ..t };
        assert!((t3.ramp_of_transition(1e-9, true) - 0.5e-9 / 0.6).abs() < 1e-20);
        assert!((t3.transition_of(0.3e-9) - 0.6e-9).abs() < 1e-20);
    }
    #[test]
    fn windows_of_rising_and_falling_edges() {
        let t = th();
        let (a, b) = window_of(1.0, 1.0, true, &t);
        assert!((a - 1.2).abs() < 1e-12 && (b - 1.8).abs() < 1e-12);
        // falling 10-70 %: the upper (70 %) is crossed at 0.3 of the ramp
        let (a, b) = window_of(1.0, 1.0, false, &t);
        assert!((a - 1.3).abs() < 1e-12 && (b - 1.9).abs() < 1e-12);
        assert!((window_swing(true, 3.3, &t) - 0.6 * 3.3).abs() < 1e-12);
        assert!((window_swing(false, 3.3, &t) - 0.6 * 3.3).abs() < 1e-12);
        let t2 = Thresholds { slew_fall: (0.1, 0.9), ..t };
        assert!((window_swing(false, 1.8, &t2) - 0.8 * 1.8).abs() < 1e-12);
    }
    #[test]
    fn a_pin_that_starts_high_falls_first_and_every_edge_follows_a_hold() {
        let t = th();
        let s = |pin: &str, hi: bool| TurnSpec { pin: pin.into(), node: pin.into(), v_low: 0.0, v_high: 1.8, starts_high: hi, ramp_s: 1e-9 };
        let p = cap_plan(&[s("A", true), s("B", false)], &t).unwrap();
        let (a, b) = (&p.turns[0], &p.turns[1]);
        assert!(!a.first.rising && a.second.rising && b.first.rising && !b.second.rising);
        assert!((a.first.t0 - HOLD_S).abs() < 1e-15);
        assert!((a.second.t0 - (a.first.end() + HOLD_S)).abs() < 1e-15);
        assert!((b.first.t0 - (a.second.end() + HOLD_S)).abs() < 1e-15);
        assert!(p.tstop > b.second.end());
        let (r, f) = a.rise_fall();
        assert!(r.rising && !f.rising && r.t0 > f.t0);
    }
    #[test]
    fn edge_points_hold_the_thresholds_and_a_fine_grid() {
        let t = Thresholds { slew_rise: (0.23, 0.77), ..th() };
        let e = Edge { t0: 1e-6, ramp_s: 1e-9, rising: true, window: window_of(1e-6, 1e-9, true, &t) };
        let pts = edge_points(&e, 0.0, 1.8);
        assert!(pts.iter().any(|(x, v)| (x - e.window.0).abs() < 1e-18 && (v - 0.23 * 1.8).abs() < 1e-9));
        assert!(pts.iter().any(|(x, _)| (x - e.window.1).abs() < 1e-18));
        assert!(pts.windows(2).all(|w| w[1].0 > w[0].0), "increasing times");
        let (inside, region) = largest_gaps(&e);
        assert!(inside <= 1e-9 / PIECES_PER_RAMP as f64 * (1.0 + 1e-6), "{inside}");
        assert!(region <= EDGE_STEP_MAX_S * (1.0 + 1e-6), "{region}");
        // a slow ramp gets pieces of at most the edge step's ceiling
        assert_eq!(pieces_of(1e-9), 20);
        assert_eq!(pieces_of(5e-9), 50);
        assert_eq!(pieces_of(16.67e-12), 20);
        assert_eq!(pieces_of(5e-12), 10);
        assert_eq!(pieces_of(0.2e-12), 1);
    }
    #[test]
    fn the_output_must_reach_a_rail_in_both_windows() {
        assert_eq!(sense_of(0.0, 3.3, 0.01, 0.0, 3.3).unwrap(), ("positive_unate", true));
        assert_eq!(sense_of(3.3, 0.0, 3.29, 0.0, 3.3).unwrap(), ("negative_unate", false));
        // just inside and just outside 2 % of 3.3 V (66 mV) from the rail
        assert!(sense_of(0.0, 3.3 - 0.065, 0.0, 0.0, 3.3).is_ok());
        assert!(sense_of(0.0, 3.3 - 0.067, 0.0, 0.0, 3.3).is_err());
        assert!(sense_of(0.067, 3.3, 0.0, 0.0, 3.3).is_err());
        // the same rail in both windows, or a half swing, is no sense
        assert!(sense_of(0.0, 0.0, 0.0, 0.0, 3.3).is_err());
        assert!(sense_of(0.0, 3.3, 3.3, 0.0, 3.3).is_err());
        assert!(sense_of(0.0, 1.65, 0.0, 0.0, 3.3).is_err());
    }
    #[test]
    fn arc_windows_grow_with_the_load() {
        let t = th();
        let p = arc_plan(1.5e-9, 560e-12, &t).unwrap();
        assert!((p.window - (10e-9 + 0.3e-9 * 560.0)).abs() < 1e-15);
        assert!((p.ramp_rise - 2.5e-9).abs() < 1e-18);
        assert_eq!(p.tmax, ARC_TSTEP_MAX_S);
        let q = arc_plan(0.01e-9, 0.0, &t).unwrap();
        assert!((q.tmax - 10e-9 / 250.0).abs() < 1e-20);
        assert!(arc_plan(10e-9, 0.0, &t).is_err(), "a ramp of half the window");
    }
    #[test]
    fn dc_levels_settle_within_a_tenth_of_a_millivolt() {
        assert!(dc_settled(0.100, 0.100 + 0.99e-4));
        assert!(!dc_settled(0.100, 0.100 + 1.01e-4));
        assert!(!dc_settled(0.100, 0.100 - 1.01e-4));
        let p = DcPlan::new();
        assert!(p.check_from(1) > p.move_of(1).1 && p.read_at(4) < p.tstop);
    }
}
