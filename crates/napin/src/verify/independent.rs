//! Independent simulation (check d): decks that include the class's
//! netlist as written (the kit's plain netlist, or Magic's extraction
//! before napin's fix-ups; never napin's flattened copy), at points the
//! tables never held, measured with ngspice's own `.meas`. Any miss fails
//! the run, for either class: this check measures napin's own machinery,
//! not the netlist. Each Liberty entry's worst error
//! must be within the specification's 5 % or 2 ps (delay, transition) and
//! 5 % or 0.2 fF (capacitance), whichever is larger; the timing sense read
//! back from the waveforms must equal the written `timing_sense`.
use crate::error::{Error, Result};
use crate::measure::capacitance;
use crate::model::{CellModel, TimingArc};
use crate::runner::{Job, RunResult};
use crate::setup::Setup;
use crate::verify::gate::{Limit, Verdict};
use crate::deck::{num, Slots};
use std::path::{Path, PathBuf};

/// The specification's limits for unseen points.
pub const DELAY_LIMIT: Limit = Limit { rel: 0.05, abs: 2e-12 };
pub const CAP_LIMIT: Limit = Limit { rel: 0.05, abs: 0.2e-15 };
/// Largest time step of the reference runs: the window over this count,
/// twice as fine as napin's own decks (`measure::timing::STEPS_PER_WINDOW`).
/// Measured on the plain netlist at (1.5 ns, 0.01 pF) against the same deck
/// at the window over 1000: cell_rise +0.32 %, rise_transition -0.27 %,
/// cell_fall +0.25 %, fall_transition +0.10 %.
pub const STEPS_PER_WINDOW: f64 = 200.0;
/// PWL pieces per ramp of the reference capacitance decks: napin's own
/// (`measure::capacitance::PIECES_PER_RAMP`), so the references run on
/// napin's time grid and this check does not bound napin's step error
/// (the README gives one-off runs against a 1 ps step: at most 0.18 %).
/// Twice as many pieces cost the references 1.6 times as long (a 10-pin
/// plain deck, 51 against 31 s) and put CI past its hour.
pub const CAP_PIECES_PER_RAMP: usize = capacitance::PIECES_PER_RAMP;
/// The reference Miller decks hold each first-stage output node by this
/// capacitor to a node driven by an ideal source: against a first stage's
/// own few to some tens of femtofarads, a thousand times or more, so a
/// Miller charge of a few femtocoulombs moves the node by well under a
/// millivolt. The source moves the capacitor's far plate, and so the node,
/// from the level before a pin's first edge to the level before its second
/// during the hold between them, and back after the second ramp.
pub const HOLD_CAP_F: f64 = 100e-12;

/// The voltage change between the slew thresholds of a ramp of `swing`
/// volts, rising and falling: what the reference divides its charge by.
pub fn threshold_swings(rise: (f64, f64), fall: (f64, f64), swing: f64) -> (f64, f64) {
    ((rise.1 - rise.0) * swing, (fall.1 - fall.0) * swing)
}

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
    /// the same with the first stage held by capacitors (`None` until the
    /// reference Miller deck has run)
    #[serde(default)]
    pub held_rise_f: Option<f64>,
    #[serde(default)]
    pub held_fall_f: Option<f64>,
    /// the held nodes' levels before the first and second edge, as the
    /// reference switching deck measured them
    #[serde(default)]
    pub levels: Vec<(f64, f64)>,
}

impl RefCap {
    /// A reference of the switching values alone.
    pub fn new(pin: &str, rise_f: f64, fall_f: f64) -> RefCap {
        RefCap { pin: pin.into(), rise_f, fall_f, held_rise_f: None, held_fall_f: None, levels: Vec::new() }
    }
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
    v.put("KIT_NETLIST", s.ref_netlist.display().to_string());
    v.put("INSTANCE", s.ref_instance()?);
    v.num("VO_TH", Setup::level(h.output_threshold_pct_rise, out.v_low, out.v_high));
    v.num("VO_SLO", Setup::level(h.slew_lower_threshold_pct_rise, out.v_low, out.v_high));
    v.num("VO_SHI", Setup::level(h.slew_upper_threshold_pct_rise, out.v_low, out.v_high));
    let deck = v.fill_template("independent_arc.sp")?;
    let meas = ["vstart", "vmid", "vend", "d1", "d2", "s1", "s2"].iter().map(|m| m.to_string()).collect();
    Ok(Job { name: format!("{}_{name}", s.class), deck, meas, init: s.spiceinit.clone() })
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

/// The far-plate source of each held node of `spec` in a reference Miller
/// deck, and the capacitor: the node list is the union over the deck's
/// pins (a node two pins share gets one capacitor, moved in each pin's
/// turn).
pub fn hold_caps(spec: &capacitance::SeqSpec, levels: &[Vec<(f64, f64)>]) -> Result<String> {
    if levels.len() != spec.slots.len() {
        return Err(Error::Check { check: "independent".into(), msg: format!("{} level lists for {} pins", levels.len(), spec.slots.len()) });
    }
    // node -> (its level at the start, moves: start of the move, size)
    let mut nodes: Vec<(String, f64, Vec<(f64, f64)>)> = Vec::new();
    for (i, sl) in spec.slots.iter().enumerate() {
        if levels[i].len() != sl.held.len() {
            return Err(Error::Check { check: "independent".into(), msg: format!("{}: {} levels for {} held nodes", sl.pin, levels[i].len(), sl.held.len()) });
        }
        let t = spec.times(i);
        for (node, (la, lb)) in sl.held.iter().zip(&levels[i]) {
            let moves = vec![(t.a1 + capacitance::HOLD_MOVE_S, lb - la), (t.b1 + capacitance::HOLD_RELEASE_S, la - lb)];
            match nodes.iter_mut().find(|(n, _, _)| n.eq_ignore_ascii_case(node)) {
                Some((_, _, m)) => m.extend(moves),
                None => nodes.push((node.clone(), *la, moves)),
            }
        }
    }
    let mut s = String::new();
    for (k, (node, start, mut moves)) in nodes.into_iter().enumerate() {
        moves.sort_by(|a, b| a.0.partial_cmp(&b.0).expect("finite"));
        // the far plate starts at the node's level before its pin's first
        // edge, which is its level in the settled state: the capacitor
        // then starts uncharged whether the deck starts from ngspice's DC
        // operating point (which leaves the node at its own level) or from
        // a transient operating point that starts every node at zero
        let mut v = start;
        let mut pwl = format!("0 {}", num(v));
        for (t0, dv) in moves {
            pwl.push_str(&format!(" {} {} {} {}", num(t0), num(v), num(t0 + capacitance::HOLD_MOVE_S), num(v + dv)));
            v += dv;
        }
        s.push_str(&format!("C_RH{k} {node} rf{k} {}\nV_RF{k} rf{k} 0 PWL({pwl})\n", num(HOLD_CAP_F)));
    }
    Ok(s)
}

/// A reference deck for one group of pins: switching (`levels` = None), or
/// with every held node of the group held by a capacitor ([`hold_caps`]).
/// The stimulus is napin's, with twice as many ramp pieces; the charge is
/// measured and divided by this deck's own `.meas` lines.
pub fn cap_job(s: &Setup, over: &Path, g: &[capacitance::CapCase], levels: Option<&[Vec<(f64, f64)>]>) -> Result<Job> {
    let spec = capacitance::spec(s, g, CAP_PIECES_PER_RAMP)?;
    let driven: Vec<&str> = g.iter().map(|c| c.pin.as_str()).collect();
    let mut meas = String::new();
    let mut names = Vec::new();
    for (i, sl) in spec.slots.iter().enumerate() {
        let t = spec.times(i);
        let (dv_rise, dv_fall) = threshold_swings(spec.rise_fracs, spec.fall_fracs, sl.v_high - sl.v_low);
        meas.push_str(&format!(".meas tran qr{i} INTEG i(V_S{i}) FROM={} TO={}\n", num(t.rise.0), num(t.rise.1)));
        meas.push_str(&format!(".meas tran qf{i} INTEG i(V_S{i}) FROM={} TO={}\n", num(t.fall.0), num(t.fall.1)));
        meas.push_str(&format!(".meas tran cr{i} PARAM='-qr{i}/{}'\n", num(dv_rise)));
        meas.push_str(&format!(".meas tran cf{i} PARAM='qf{i}/{}'\n", num(dv_fall)));
        names.extend([format!("cr{i}"), format!("cf{i}")]);
    }
    let holds = match levels {
        None => {
            let (l, n) = spec.level_meas();
            meas.push_str(&l);
            names.extend(n);
            String::new()
        }
        Some(l) => hold_caps(&spec, l)?,
    };
    let mut v = Slots::default();
    v.put("TITLE", format!("capacitance of {}{}", s.cfg.pad, if levels.is_some() { " with each first stage held by a capacitor" } else { "" }));
    v.put("PINS", spec.slots.iter().map(|x| x.pin.as_str()).collect::<Vec<_>>().join(", "));
    v.num("RAMP_S", spec.ramp_s);
    v.put("LO_PCT", format!("{}", spec.rise_fracs.0 * 100.0));
    v.put("HI_PCT", format!("{}", spec.rise_fracs.1 * 100.0));
    v.put("MODELS", s.models.display().to_string());
    v.put("OVERRIDES", over.display().to_string());
    v.put("KIT_NETLIST", s.ref_netlist.display().to_string());
    v.put("TEMP_C", format!("{}", s.corner.temperature_c));
    v.put("BIAS", s.bias(&g[0].levels, &driven)?);
    v.put("SOURCES", spec.sources("V_S"));
    v.put("LOADS", capacitance::load_lines(s, &g[0])?);
    v.put("HOLDS", holds);
    v.put("INSTANCE", s.ref_instance()?);
    v.num("TSTEP", spec.tstep());
    v.num("TSTOP", spec.tstop());
    v.put("MEAS", meas);
    let deck = v.fill_template("independent_cap.sp")?;
    let name = format!("{}_ref{}", capacitance::group_name(s, g), if levels.is_some() { "_held" } else { "" });
    Ok(Job { name, deck, meas: names, init: s.spiceinit.clone() })
}

/// The substitutions file applied, by a text scan, to the class's netlist
/// as written (see `overrides`).
fn overrides_for(s: &Setup) -> Result<PathBuf> {
    overrides(&s.ref_netlist, &s.substitutions_file, &s.work.join("netlists").join(format!("{}.{}.overrides.spice", s.cfg.pad, s.class)))
}

/// The reference groups: napin's cases in the reverse order, so that each
/// pin follows other pins than in napin's decks.
fn ref_groups(s: &Setup) -> Result<Vec<Vec<capacitance::CapCase>>> {
    let mut cases = capacitance::cases(s)?;
    cases.reverse();
    Ok(capacitance::group(s, &cases))
}

/// The capacitance reference decks: every measured pin at the main ramp.
pub fn cap_ref_jobs(s: &Setup) -> Result<Vec<Job>> {
    let over = overrides_for(s)?;
    ref_groups(s)?.iter().map(|g| cap_job(s, &over, g, None)).collect()
}

pub fn cap_refs_from_runs(s: &Setup, runs: &[RunResult]) -> Result<Vec<RefCap>> {
    let groups = ref_groups(s)?;
    if runs.len() != groups.len() {
        return Err(Error::Check { check: "independent".into(), msg: format!("{} reference runs for {} decks", runs.len(), groups.len()) });
    }
    let mut caps = Vec::new();
    for (g, r) in groups.iter().zip(runs) {
        let spec = capacitance::spec(s, g, CAP_PIECES_PER_RAMP)?;
        for (i, c) in g.iter().enumerate() {
            caps.push(RefCap {
                pin: c.pin.clone(),
                rise_f: r.get(&format!("cr{i}"))?,
                fall_f: r.get(&format!("cf{i}"))?,
                held_rise_f: None,
                held_fall_f: None,
                levels: spec.levels_of(i, r)?,
            });
        }
    }
    Ok(caps)
}

/// The reference Miller decks: the reference groups with each held node
/// held by a capacitor, moved between the levels the reference switching
/// decks measured.
pub fn miller_ref_jobs(s: &Setup, refs: &[RefCap]) -> Result<Vec<Job>> {
    let over = overrides_for(s)?;
    let mut jobs = Vec::new();
    for g in ref_groups(s)? {
        let levels: Vec<Vec<(f64, f64)>> = g
            .iter()
            .map(|c| refs.iter().find(|r| r.pin == c.pin).map(|r| r.levels.clone()).ok_or_else(|| Error::Check { check: "independent".into(), msg: format!("no reference for {}", c.pin) }))
            .collect::<Result<_>>()?;
        jobs.push(cap_job(s, &over, &g, Some(&levels))?);
    }
    Ok(jobs)
}

pub fn miller_refs_from_runs(s: &Setup, refs: &mut [RefCap], runs: &[RunResult]) -> Result<()> {
    let groups = ref_groups(s)?;
    if runs.len() != groups.len() {
        return Err(Error::Check { check: "independent".into(), msg: format!("{} reference Miller runs for {} decks", runs.len(), groups.len()) });
    }
    for (g, r) in groups.iter().zip(runs) {
        for (i, c) in g.iter().enumerate() {
            let rc = refs.iter_mut().find(|x| x.pin == c.pin).ok_or_else(|| Error::Check { check: "independent".into(), msg: format!("no reference for {}", c.pin) })?;
            rc.held_rise_f = Some(r.get(&format!("cr{i}"))?);
            rc.held_fall_f = Some(r.get(&format!("cf{i}"))?);
        }
    }
    Ok(())
}

/// The arc reference decks at every configured point (unseen points
/// first, then those used to choose the grid).
pub fn arc_ref_jobs(s: &Setup, pad_cap_f: f64) -> Result<Vec<Job>> {
    let over = overrides_for(s)?;
    let mut jobs = Vec::new();
    for (i, (p, _)) in s.cfg.independent.all_points().iter().enumerate() {
        jobs.push(arc_job(s, &over, p[0], p[1], pad_cap_f, &format!("ref_arc_{i}"))?);
    }
    Ok(jobs)
}

pub fn arc_refs_from_runs(s: &Setup, runs: &[RunResult]) -> Result<Vec<RefPoint>> {
    let points = s.cfg.independent.all_points();
    if runs.len() != points.len() {
        return Err(Error::Check { check: "independent".into(), msg: format!("{} reference runs for {} points", runs.len(), points.len()) });
    }
    points.iter().zip(runs).map(|((p, _), r)| ref_point(s, p[0], p[1], r)).collect()
}

/// The reference's pin capacitances a run wrote to `<dir>/references.json`,
/// as (pin, ramp, rise, fall).
pub fn read_ref_caps(dir: &Path) -> Result<Vec<(String, f64, f64, f64)>> {
    let (caps, _): (Vec<RefCap>, Vec<RefPoint>) = crate::error::read_json(&dir.join("references.json"))?;
    let ramp = |_c: &RefCap| -> f64 { f64::NAN };
    Ok(caps.iter().map(|c| (c.pin.clone(), ramp(c), c.rise_f, c.fall_f)).collect())
}

/// The mark of a point used to choose the grid, in verdict details.
pub const USED_MARK: &str = " [used to choose the grid]";

/// How a verdict names a reference point: its input transition and
/// external load, marked when the point was used to choose the grid.
pub fn point_label(slew_s: f64, load_f: f64, used_for_grid: &[[f64; 2]]) -> String {
    let used = used_for_grid.iter().any(|u| (u[0] - slew_s).abs() <= 1e-6 * u[0] && (u[1] - load_f).abs() <= 1e-6 * u[1]);
    format!("({slew_s:.4e} s, {load_f:.4e} F){}", if used { USED_MARK } else { "" })
}

/// Compare a written cell against the references. One verdict per entry:
/// its worst error over all points, and the first point that breaks the limit.
pub fn judge(cell: &CellModel, pad_cap_f: f64, caps: &[RefCap], pts: &[RefPoint], used_for_grid: &[[f64; 2]]) -> Result<Vec<Verdict>> {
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
        out.extend(judge_arc(arc, pad_cap_f, pts, used_for_grid)?);
    }
    Ok(out)
}

/// The Miller part of each pin and edge (switching minus held) against
/// the reference's, within the capacitance limit: a factor of 2, a sign
/// flip or a held value in the switching value's place all break it once
/// the part is above the limit's 0.2 fF. Every reference pin must have
/// both napin's and the reference's held values.
pub fn judge_miller(caps: &[crate::model::PinCap], refs: &[RefCap]) -> Result<Vec<Verdict>> {
    let mut out = Vec::new();
    for rc in refs {
        let c = caps.iter().find(|c| c.pin == rc.pin).ok_or_else(|| Error::Check { check: "independent".into(), msg: format!("no measured capacitance of {}", rc.pin) })?;
        let (mr, mf) = c.miller_f().ok_or_else(|| Error::Check { check: "independent".into(), msg: format!("{}: napin's held value missing", rc.pin) })?;
        let (hr, hf) = match (rc.held_rise_f, rc.held_fall_f) {
            (Some(a), Some(b)) => (a, b),
            _ => return Err(Error::Check { check: "independent".into(), msg: format!("{}: the reference's held value missing", rc.pin) }),
        };
        for (edge, ours, reference, sw, held, rsw, rheld) in [
            ("rise", mr, rc.rise_f - hr, c.rise_f, c.held_rise_f, rc.rise_f, hr),
            ("fall", mf, rc.fall_f - hf, c.fall_f, c.held_fall_f, rc.fall_f, hf),
        ] {
            let mut v = Verdict::single("independent", &format!("{}:miller_{edge}", rc.pin), ours, reference, CAP_LIMIT, "F");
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

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn threshold_swings_are_the_differences_of_the_fractions() {
        // unequal fractions: a sum (1.0 or 1.1) or a swapped edge would differ
        let (r, f) = threshold_swings((0.2, 0.8), (0.1, 0.8), 3.3);
        assert!((r - 0.6 * 3.3).abs() < 1e-12, "{r}");
        assert!((f - 0.7 * 3.3).abs() < 1e-12, "{f}");
    }
    #[test]
    fn a_point_used_for_the_grid_is_marked() {
        let used = [[1e-9, 13e-12]];
        assert!(point_label(1e-9, 13e-12, &used).contains("used to choose the grid"));
        assert!(!point_label(1e-9, 14e-12, &used).contains("used"));
    }
    #[test]
    fn the_unseen_points_get_their_own_worst_figure() {
        use crate::measure::timing::ArcPoint;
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
        let p = |slew: f64, load: f64, v: f64| ArcPoint { slew_s: slew, load_f: load, cell_rise_s: v, cell_fall_s: v, rise_transition_s: v, fall_transition_s: v, sense: "positive_unate".into() };
        let pts = [p(1e-9, 0.5e-12, 1.04e-9), p(0.5e-9, 0.2e-12, 1.01e-9), p(1.5e-9, 0.7e-12, 1.02e-9)];
        let vs = judge_arc(&arc, 0.0, &pts, &[[1e-9, 0.5e-12]]).unwrap();
        let cr = &vs[0];
        assert!(cr.pass && (cr.value - 0.04 / 1.04).abs() < 1e-9, "{}", cr.value);
        assert!(cr.detail.contains("over the 2 unseen points alone: 1.96%"), "{}", cr.detail);
    }
}
