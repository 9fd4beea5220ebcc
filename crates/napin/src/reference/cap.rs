//! Reference capacitance decks, switching and with each first stage held
//! by capacitors (the Miller part), at the Liberty ramp and at each
//! datasheet ramp, every pin of a deck in turn; each edge starts after
//! [`grid::HOLD_S`] in the pad's state.
use super::grid::{self, Turn, TurnSpec};
use super::pins;
use super::{Context, RefCap, RefInputs};
use crate::deck::{num, Slots};
use crate::error::{Error, Result};
use crate::runner::{Job, RunResult};
use std::collections::BTreeMap;

/// The capacitor that holds each first-stage node in a Miller deck: a
/// thousand times or more a first stage's own capacitance, so that a
/// Miller charge of a few femtocoulombs moves the node by microvolts.
pub const HOLD_CAP_F: f64 = 100e-12;
/// The far plate of each holding capacitor moves from the level before a
/// pin's first edge to the level before its second as soon as the first
/// edge's region ends, over [`PLATE_MOVE_S`] (and back after the second
/// edge): the node is moved where the free stage would have switched it,
/// before the stage, which charges 100 pF at about a millivolt per
/// nanosecond, has pushed it further. A move 10 ns after the edge left
/// VTRIP_SEL's held node 30 mV beyond its level before the second edge
/// (plain class), recovering over microseconds.
pub const PLATE_MOVE_S: f64 = 0.5e-9;
/// A plate that two turns share moves to the next turn's first level
/// during the hold before that turn, starting this share of the hold into
/// it and taking as long.
pub const PLATE_MOVE_SHARE: f64 = 0.1;
/// In a Miller deck each held node must sit, before each edge, within
/// this of the level the switching deck measured there.
pub const HELD_LEVEL_TOL_V: f64 = 5e-3;
/// Each far plate is driven as a Norton source: a current source of the
/// plate's level over this resistance, in parallel with it. Driven by an
/// ideal voltage source instead, ngspice could not converge the source's
/// branch current at the sub-picosecond steps of the fast ramp ("timestep
/// too small" on three of the plain class's four Miller decks); through
/// 1 ohm a microampere moves the plate by a microvolt.
pub const PLATE_R_OHM: f64 = 1.0;
/// ngspice's `abstol` in the capacitance decks (its default is 1e-12 A):
/// with 100 pF holding capacitors at 0.1 ps steps (2 kS each) a current
/// cannot be resolved to 1 pA, and a Miller deck stopped on the branch
/// current of a pin's quiet source. The measured currents are microamperes
/// to milliamperes over picoseconds; the switching decks use the same
/// setting, so switching and held values share their numerics.
pub const ABSTOL_A: f64 = 1e-11;

/// One deck: pins of one state at one ramp, in order.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub state: String,
    pub ramp_s: f64,
    pub pins: Vec<String>,
}

/// The measured pins in the reverse of the configuration's (key) order,
/// grouped by state, at most `capacitance.pins_per_deck` a deck, a pin
/// marked `alone` in a deck of its own; one deck per ramp (the Liberty
/// ramp's decks first), so that no edge follows the other ramp's edges.
pub fn groups(inp: &RefInputs) -> Result<Vec<Group>> {
    let c = &inp.cfg.capacitance;
    for p in &inp.pins {
        if !c.pins.contains_key(p) {
            return Err(inp.err(format!("pin {p} is not one of capacitance.pins")));
        }
    }
    let mut order: Vec<(&String, &crate::config::CapPin)> = c.pins.iter().filter(|(p, _)| inp.pins.contains(p)).collect();
    if order.is_empty() {
        return Err(inp.err("no pin to measure"));
    }
    order.reverse();
    let mut by_key: Vec<(String, (String, Vec<String>))> = Vec::new();
    for (pin, cp) in order {
        let key = if cp.alone { format!("{}@{pin}", cp.state) } else { cp.state.clone() };
        match by_key.iter_mut().find(|(k, _)| *k == key) {
            Some((_, (_, v))) => v.push(pin.clone()),
            None => by_key.push((key, (cp.state.clone(), vec![pin.clone()]))),
        }
    }
    let n = c.pins_per_deck.max(1);
    let mut out = Vec::new();
    for ramp in inp.ramps_s()? {
        for (_, (state, pins)) in &by_key {
            for ch in pins.chunks(n) {
                out.push(Group { state: state.clone(), ramp_s: ramp, pins: ch.to_vec() });
            }
        }
    }
    Ok(out)
}

/// A deck's turns: each pin of the group at the group's ramp.
struct DeckPlan {
    plan: grid::CapPlan,
    /// per turn: (pin, ramp)
    keys: Vec<(String, f64)>,
    levels: BTreeMap<String, u8>,
}

fn deck_plan(inp: &RefInputs, cx: &Context, g: &Group) -> Result<DeckPlan> {
    let st = inp.cfg.capacitance.states.get(&g.state).ok_or_else(|| inp.err(format!("unknown state `{}`", g.state)))?;
    let levels = pins::logic_levels(&inp.cfg, Some(&st.levels))?;
    let term: BTreeMap<String, f64> = inp.cfg.termination.iter().map(|(k, t)| (k.clone(), t.resistor_to_ground_ohm)).collect();
    let mut specs = Vec::new();
    let mut keys = Vec::new();
    for pin in &g.pins {
        let p = pins::port(&cx.ports, pin)?;
        let (v_low, v_high) = p.levels()?;
        specs.push(TurnSpec { pin: pin.clone(), node: p.node.clone(), v_low, v_high, starts_high: pins::starts_high(p, &levels, term.contains_key(pin))?, ramp_s: g.ramp_s });
        keys.push((pin.clone(), g.ramp_s));
    }
    Ok(DeckPlan { plan: grid::cap_plan(&specs, &cx.th)?, keys, levels })
}

fn held_of<'a>(inp: &'a RefInputs, pin: &str) -> Result<&'a [String]> {
    inp.held.get(pin).map(|v| v.as_slice()).ok_or_else(|| inp.err(format!("no held-node list for {pin}")))
}

fn pwl(pts: &[(f64, f64)]) -> String {
    let mut s = String::from("PWL(");
    for (k, (t, v)) in pts.iter().enumerate() {
        if k > 0 && k % 4 == 0 {
            s.push_str("\n+");
        }
        s.push_str(&format!(" {} {}", grid::t(*t), num(*v)));
    }
    s.push_str(" )");
    s
}

/// The far plates of a Miller deck: one capacitor per held node (a node
/// two pins share gets one, moved in each pin's turn), its plate at the
/// node's level before the pin's first edge, moved to the level before
/// the second edge during the hold between them and back after; each
/// plate driven through [`PLATE_R_OHM`] (a Norton source).
pub fn hold_lines(turns: &[Turn], held: &[Vec<String>], levels: &[Vec<(f64, f64)>]) -> Result<String> {
    let bad = |msg: String| Error::Check { check: "reference".into(), msg };
    if held.len() != turns.len() || levels.len() != turns.len() {
        return Err(bad(format!("{} turns, {} held lists, {} level lists", turns.len(), held.len(), levels.len())));
    }
    // node -> far-plate points
    let mut plates: Vec<(String, Vec<(f64, f64)>)> = Vec::new();
    for (i, t) in turns.iter().enumerate() {
        if held[i].len() != levels[i].len() {
            return Err(bad(format!("{}: {} levels for {} held nodes", t.pin, levels[i].len(), held[i].len())));
        }
        let h = grid::HOLD_S;
        let m = PLATE_MOVE_SHARE * h;
        for (node, &(la, lb)) in held[i].iter().zip(&levels[i]) {
            let pts = match plates.iter_mut().find(|(n, _)| n.eq_ignore_ascii_case(node)) {
                Some((_, p)) => p,
                None => {
                    plates.push((node.clone(), vec![(0.0, la)]));
                    &mut plates.last_mut().expect("pushed").1
                }
            };
            let cur = pts.last().expect("starts with a point").1;
            // to this pin's first level during the hold before its turn
            // (after the previous turn's move back, which ends within
            // nanoseconds of its second edge)
            let t0 = t.first.t0 - h + m;
            pts.push((t0, cur));
            pts.push((t0 + m, la));
            let lag = |e: &grid::Edge| grid::EDGE_TAIL_STEPS as f64 * grid::edge_step(e.ramp_s);
            let t1 = t.first.end() + lag(&t.first);
            pts.push((t1, la));
            pts.push((t1 + PLATE_MOVE_S, lb));
            let t2 = t.second.end() + lag(&t.second);
            pts.push((t2, lb));
            pts.push((t2 + PLATE_MOVE_S, la));
        }
    }
    let mut s = String::new();
    for (k, (node, pts)) in plates.iter().enumerate() {
        if pts.windows(2).any(|w| w[1].0 < w[0].0) {
            return Err(bad(format!("far plate of {node}: times out of order")));
        }
        let amps: Vec<(f64, f64)> = pts.iter().map(|(t, v)| (*t, v / PLATE_R_OHM)).collect();
        s.push_str(&format!("C_HOLD{k} {node} plate{k} {}\nR_PLATE{k} plate{k} 0 {}\nI_PLATE{k} 0 plate{k} {}\n", num(HOLD_CAP_F), num(PLATE_R_OHM), pwl(&amps)));
    }
    Ok(s)
}

/// Whether a held node sat at the switching deck's level before an edge.
pub fn held_level_ok(held_v: f64, switching_v: f64) -> bool {
    (held_v - switching_v).abs() <= HELD_LEVEL_TOL_V
}

fn group_name(inp: &RefInputs, g: &Group, held: bool) -> String {
    format!("{}_refcap_{}_{:.0}ps_{}{}", inp.class.name(), g.state, g.ramp_s * 1e12, pins::node_name(&g.pins[0]), if held { "_held" } else { "" })
}

/// One deck of a group: switching (`levels` None) or held.
fn deck_job(inp: &RefInputs, cx: &Context, g: &Group, levels: Option<&[Vec<(f64, f64)>]>) -> Result<Job> {
    let dp = deck_plan(inp, cx, g)?;
    let turns = &dp.plan.turns;
    let driven: Vec<&str> = g.pins.iter().map(|p| p.as_str()).collect();
    let term: BTreeMap<String, f64> = inp.cfg.termination.iter().map(|(k, t)| (k.clone(), t.resistor_to_ground_ohm)).collect();
    let bias = pins::bias_lines(&cx.ports, &dp.levels, &term, &driven)?;
    let st = &inp.cfg.capacitance.states[&g.state];
    let mut loads = String::new();
    for (k, (pin, f)) in st.loads_f.iter().enumerate() {
        loads.push_str(&format!("C_LOAD{k} {} 0 {}\n", pins::port(&cx.ports, pin)?.node, num(*f)));
    }
    // one source per pin, its turn at the deck's ramp
    let mut sources = String::new();
    for (pi, pin) in g.pins.iter().enumerate() {
        let mut pts: Vec<(f64, f64)> = Vec::new();
        for t in turns.iter().filter(|t| &t.pin == pin) {
            let tp = grid::turn_points(t);
            if pts.is_empty() {
                pts.extend(tp);
            } else {
                pts.extend(tp.into_iter().skip(1));
            }
        }
        let t0 = &turns.iter().find(|t| &t.pin == pin).ok_or_else(|| inp.err(format!("no turn of {pin}")))?;
        sources.push_str(&format!("* {pin}: {} V to {} V, starting {}\nV_P{pi} {} 0 {}\n", num(t0.v_low), num(t0.v_high), if t0.starts_high { "high" } else { "low" }, t0.node, pwl(&pts)));
    }
    let mut meas = String::new();
    let mut names = Vec::new();
    let held_lists: Vec<Vec<String>> = turns.iter().map(|t| held_of(inp, &t.pin).map(|h| h.to_vec())).collect::<Result<_>>()?;
    for (i, t) in turns.iter().enumerate() {
        let pi = g.pins.iter().position(|p| p == &t.pin).expect("a pin of the group");
        let (r, f) = t.rise_fall();
        let sw = t.v_high - t.v_low;
        meas.push_str(&format!("* turn {i}: {} at a {} s ramp\n", t.pin, num(t.first.ramp_s)));
        meas.push_str(&format!(".meas tran qr{i} INTEG i(V_P{pi}) FROM={} TO={}\n", grid::t(r.window.0), grid::t(r.window.1)));
        meas.push_str(&format!(".meas tran qf{i} INTEG i(V_P{pi}) FROM={} TO={}\n", grid::t(f.window.0), grid::t(f.window.1)));
        // the source's current is negative while it charges the pin
        meas.push_str(&format!(".meas tran cr{i} PARAM='-qr{i}/{}'\n", num(grid::window_swing(true, sw, &cx.th))));
        meas.push_str(&format!(".meas tran cf{i} PARAM='qf{i}/{}'\n", num(grid::window_swing(false, sw, &cx.th))));
        names.extend([format!("cr{i}"), format!("cf{i}")]);
        for (j, node) in held_lists[i].iter().enumerate() {
            for (tag, e) in [("a", &t.first), ("b", &t.second)] {
                let n = format!("l{i}_{j}{tag}");
                meas.push_str(&format!(".meas tran {n} FIND v({node}) AT={}\n", grid::t(e.t0)));
                names.push(n);
            }
        }
    }
    let holds = match levels {
        None => String::new(),
        Some(l) => hold_lines(turns, &held_lists, l)?,
    };
    let mut v = Slots::default();
    v.put("TITLE", format!("capacitance of {} in state `{}`{}", inp.cfg.pad, g.state, if levels.is_some() { ", each first stage held by a capacitor" } else { "" }));
    v.put("NETLIST", inp.netlist.display().to_string());
    v.put("TOP", inp.top.as_str());
    v.put("OVERRIDES", cx.overrides.display().to_string());
    v.put("PINS", g.pins.join(", "));
    v.num("HOLD_S", grid::HOLD_S);
    v.put("PIECES", format!("{} (fewer where a piece would be under {:e} s, more where over {:e} s)", grid::PIECES_PER_RAMP, grid::MIN_PIECE_S, grid::EDGE_STEP_MAX_S));
    v.put("THRESHOLDS", format!("rise {}-{} %, fall {}-{} %", cx.th.slew_rise.0 * 100.0, cx.th.slew_rise.1 * 100.0, cx.th.slew_fall.0 * 100.0, cx.th.slew_fall.1 * 100.0));
    v.put("MODELS", inp.models.display().to_string());
    v.num("MINBREAK", grid::MIN_BREAK_S);
    v.num("ABSTOL", ABSTOL_A);
    v.put("TEMP_C", format!("{}", inp.temperature_c));
    v.put("BIAS", bias);
    v.put("SOURCES", sources);
    v.put("LOADS", loads);
    v.put("HOLDS", holds);
    v.put("INSTANCE", pins::instance_line(&cx.ports, &inp.top));
    v.put("TPRINT", grid::t(dp.plan.tprint));
    v.put("TSTOP", grid::t(dp.plan.tstop));
    v.put("TMAX", grid::t(dp.plan.tmax));
    v.put("MEAS", meas);
    let deck = v.fill_template("reference/cap.sp")?;
    Ok(Job { name: group_name(inp, g, levels.is_some()), deck, meas: names, init: inp.spiceinit.clone() })
}

/// The switching decks, every ramp.
pub fn cap_jobs(inp: &RefInputs) -> Result<Vec<Job>> {
    let cx = inp.context()?;
    groups(inp)?.iter().map(|g| deck_job(inp, &cx, g, None)).collect()
}

fn run_err(r: &RunResult, msg: String) -> Error {
    Error::Run { deck: r.name.clone(), log: r.log.clone(), msg }
}

/// Every pin at every ramp, from the runs of [`cap_jobs`].
pub fn caps_from_runs(inp: &RefInputs, runs: &[RunResult]) -> Result<Vec<RefCap>> {
    let cx = inp.context()?;
    let gs = groups(inp)?;
    if runs.len() != gs.len() {
        return Err(inp.err(format!("{} capacitance runs for {} decks", runs.len(), gs.len())));
    }
    let mut out = Vec::new();
    for (g, r) in gs.iter().zip(runs) {
        let dp = deck_plan(inp, &cx, g)?;
        for (i, (pin, ramp)) in dp.keys.iter().enumerate() {
            let (rise, fall) = (r.get(&format!("cr{i}"))?, r.get(&format!("cf{i}"))?);
            for (c, edge) in [(rise, "rise"), (fall, "fall")] {
                if !(c > 0.0) {
                    return Err(run_err(r, format!("{pin} {edge} at a {ramp:e} s ramp: capacitance {c:e} F is not positive")));
                }
            }
            let n = held_of(inp, pin)?.len();
            let levels = (0..n).map(|j| Ok((r.get(&format!("l{i}_{j}a"))?, r.get(&format!("l{i}_{j}b"))?))).collect::<Result<Vec<_>>>()?;
            out.push(RefCap { pin: pin.clone(), ramp_s: *ramp, rise_f: rise, fall_f: fall, held_rise_f: None, held_fall_f: None, levels });
        }
    }
    Ok(out)
}

fn find<'a>(inp: &RefInputs, caps: &'a [RefCap], pin: &str, ramp: f64) -> Result<&'a RefCap> {
    caps.iter().find(|c| c.pin == pin && c.at_ramp(ramp)).ok_or_else(|| inp.err(format!("no switching reference of {pin} at a {ramp:e} s ramp")))
}

/// The Miller decks' groups: one deck per pin that has held nodes and
/// ramp, in the switching decks' order, alone in its state. A pin's holding capacitors
/// then see no other pin's turn: in a shared deck a node held for one pin
/// was pushed by another pin's turn (ENABLE_VDDIO's held node 46 mV off
/// its level before its edge, plain class). A pin with no held node
/// (no gate-connected first stage) gets no deck: its held values are its
/// switching values.
pub fn miller_groups(inp: &RefInputs) -> Result<Vec<Group>> {
    let mut out = Vec::new();
    for g in groups(inp)? {
        for pin in &g.pins {
            if !held_of(inp, pin)?.is_empty() {
                out.push(Group { state: g.state.clone(), ramp_s: g.ramp_s, pins: vec![pin.clone()] });
            }
        }
    }
    Ok(out)
}

/// The Miller decks ([`miller_groups`]): a pin's turn at one ramp with its
/// held nodes held by capacitors, moved between the levels the switching
/// decks measured.
pub fn miller_jobs(inp: &RefInputs, caps: &[RefCap]) -> Result<Vec<Job>> {
    let cx = inp.context()?;
    let mut jobs = Vec::new();
    for g in miller_groups(inp)? {
        let dp = deck_plan(inp, &cx, &g)?;
        let levels: Vec<Vec<(f64, f64)>> = dp.keys.iter().map(|(p, r)| find(inp, caps, p, *r).map(|c| c.levels.clone())).collect::<Result<_>>()?;
        jobs.push(deck_job(inp, &cx, &g, Some(&levels))?);
    }
    Ok(jobs)
}

/// The held values from the runs of [`miller_jobs`]; each held node must
/// have sat within [`HELD_LEVEL_TOL_V`] of its level before each edge. A
/// pin with no held node takes its switching values.
pub fn miller_from_runs(inp: &RefInputs, caps: &mut [RefCap], runs: &[RunResult]) -> Result<()> {
    let cx = inp.context()?;
    let gs = miller_groups(inp)?;
    if runs.len() != gs.len() {
        return Err(inp.err(format!("{} Miller runs for {} decks", runs.len(), gs.len())));
    }
    for (g, r) in gs.iter().zip(runs) {
        let dp = deck_plan(inp, &cx, g)?;
        for (i, (pin, ramp)) in dp.keys.iter().enumerate() {
            let nodes = held_of(inp, pin)?;
            let c = caps.iter_mut().find(|c| &c.pin == pin && c.at_ramp(*ramp)).ok_or_else(|| inp.err(format!("no switching reference of {pin} at a {ramp:e} s ramp")))?;
            for (j, node) in nodes.iter().enumerate() {
                let want = c.levels.get(j).copied().ok_or_else(|| inp.err(format!("{pin}: no level of {node}")))?;
                let got = (r.get(&format!("l{i}_{j}a"))?, r.get(&format!("l{i}_{j}b"))?);
                if !held_level_ok(got.0, want.0) || !held_level_ok(got.1, want.1) {
                    return Err(run_err(r, format!("{pin} at a {ramp:e} s ramp: held node {node} at {:.5}/{:.5} V before its edges, the switching deck's levels {:.5}/{:.5} V (limit {} V)", got.0, got.1, want.0, want.1, HELD_LEVEL_TOL_V)));
                }
            }
            let (rise, fall) = (r.get(&format!("cr{i}"))?, r.get(&format!("cf{i}"))?);
            c.held_rise_f = Some(rise);
            c.held_fall_f = Some(fall);
        }
    }
    for c in caps.iter_mut().filter(|c| c.held_rise_f.is_none()) {
        if !held_of(inp, &c.pin)?.is_empty() {
            return Err(inp.err(format!("{} at a {:e} s ramp: no Miller run", c.pin, c.ramp_s)));
        }
        c.held_rise_f = Some(c.rise_f);
        c.held_fall_f = Some(c.fall_f);
    }
    Ok(())
}

/// The reference's own capacitance of the arc's pin (the mean of rise and
/// fall) at the Liberty ramp: what sizes its arc windows and its
/// max_capacitance reference.
pub fn pad_cap_f(inp: &RefInputs, caps: &[RefCap]) -> Result<f64> {
    let c = find(inp, caps, &inp.cfg.arc.pin, inp.liberty_ramp_s()?)?;
    Ok(0.5 * (c.rise_f + c.fall_f))
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn held_levels_within_five_millivolts() {
        assert!(held_level_ok(1.8 - 4.9e-3, 1.8));
        assert!(!held_level_ok(1.8 - 5.1e-3, 1.8));
        assert!(!held_level_ok(1.8 + 5.1e-3, 1.8));
        assert!(held_level_ok(0.0 + 4.9e-3, 0.0));
        assert!(!held_level_ok(0.0 - 5.1e-3, 0.0));
    }
    fn turn(pin: &str, t0: f64) -> Turn {
        let th = grid::Thresholds { input_rise: 0.5, input_fall: 0.5, output_rise: 0.5, output_fall: 0.5, slew_rise: (0.2, 0.8), slew_fall: (0.2, 0.8), derate: 1.0 };
        let e = |t: f64, rising: bool| grid::Edge { t0: t, ramp_s: 1e-9, rising, window: grid::window_of(t, 1e-9, rising, &th) };
        Turn { pin: pin.into(), node: pin.into(), v_low: 0.0, v_high: 1.8, starts_high: false, first: e(t0, true), second: e(t0 + grid::HOLD_S, false) }
    }
    #[test]
    fn a_shared_node_gets_one_capacitor_moved_in_each_turn() {
        let h = grid::HOLD_S;
        let turns = [turn("A", h), turn("B", 3.0 * h)];
        let held = vec![vec!["X_PAD.n1".to_string(), "X_PAD.n2".to_string()], vec!["x_pad.N1".to_string()]];
        let levels = vec![vec![(1.8, 0.0), (0.0, 3.3)], vec![(1.8, 0.1)]];
        let s = hold_lines(&turns, &held, &levels).unwrap();
        assert_eq!(s.matches("C_HOLD").count(), 2, "{s}");
        assert!(s.contains("C_HOLD0 X_PAD.n1 plate0 1.000000000e-10"));
        // n1's plate goes 1.8 -> 0 in A's turn, back, then -> 0.1 in B's
        assert!(s.contains("R_PLATE0 plate0 0 1.000000000e0") && s.contains("I_PLATE0 0 plate0 PWL("), "{s}");
        let plate0 = s.split("I_PLATE0").nth(1).unwrap().split("C_HOLD1").next().unwrap();
        assert!(plate0.contains("1.000000000e-1"), "{plate0}");
        // mismatched lists fail
        assert!(hold_lines(&turns, &held, &levels[..1]).is_err());
        assert!(hold_lines(&turns, &held, &[vec![(1.8, 0.0)], vec![(1.8, 0.1)]]).is_err());
    }
}
