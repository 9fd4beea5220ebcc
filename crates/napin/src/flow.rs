//! The main job for one pad and corner: capacitance and arc runs on the
//! flattened netlist, tables, the candidate cell model.
use crate::error::{Error, Result};
use crate::liberty;
use crate::measure::{capacitance, timing};
use crate::model::{CellModel, NetlistClass, PinCap, Table2, TimingArc};
use crate::runner::{Job, RunResult};
use crate::setup::Setup;
use serde::{Deserialize, Serialize};
use std::path::PathBuf;

/// What one run of one class measured, written to
/// `build/<pad>/<corner>/<class>/results.json`.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Characterisation {
    pub pad: String,
    /// the commit and command of the run (the datasheet and the findings
    /// report name them)
    #[serde(default)]
    pub commit: String,
    #[serde(default)]
    pub command: String,
    /// configured pins this run did not measure (`--pin`): nothing about
    /// them is judged or released
    #[serde(default)]
    pub pins_not_measured: Vec<String>,
    /// whether this run measured its arcs (`false` for `napin run
    /// --caps-only`)
    #[serde(default = "yes")]
    pub arcs_measured: bool,
    pub corner: crate::model::Corner,
    pub class: NetlistClass,
    pub kit_liberty: PathBuf,
    pub header: crate::model::LibHeader,
    /// the simulated netlist (napin's flat copy) and the netlist the
    /// independent check includes as written
    pub netlist: PathBuf,
    pub ref_netlist: PathBuf,
    /// the `.spiceinit` lines of this class's decks
    pub spiceinit: String,
    /// every measured pin at the Liberty ramp (the values written to Liberty)
    pub caps: Vec<PinCap>,
    /// every measured pin at each ramp of `capacitance.datasheet_ramps_s`,
    /// for the datasheet only
    #[serde(default)]
    pub datasheet_caps: Vec<PinCap>,
    /// PAD at the other ramps of `capacitance.ramp_sweep_s`
    pub ramp_sweep: Vec<PinCap>,
    pub points: Vec<timing::ArcPoint>,
    /// our PAD capacitance added to each external load for index_2
    pub pad_cap_f: f64,
    /// the driver's DC output levels on the arc's pin (`None` until their
    /// decks have run)
    #[serde(default)]
    pub output_levels: Option<crate::measure::output_voltage::OutputLevels>,
    pub arc: Option<TimingArc>,
    pub substitutions: Vec<String>,
    pub first_stage: Vec<String>,
    /// each measured pin's first stage in one line, for the datasheet
    #[serde(default)]
    pub first_stage_brief: Vec<(String, String)>,
    pub extraction: Option<crate::extract::Extraction>,
    pub fixups: Option<crate::netlist::fixup::Fixups>,
    pub device_counts: Vec<(String, usize)>,
    pub runs: usize,
    pub runs_cached: usize,
}

fn yes() -> bool {
    true
}

/// Cell area from the kit LEF's `SIZE w BY h` of the macro (um^2).
pub fn lef_area(pad: &str) -> Result<f64> {
    let lef = crate::env::kit_root()?.join("libs.ref/sky130_fd_io/lef/sky130_fd_io.lef");
    let text = crate::error::read_to_string(&lef)?;
    let mut inside = false;
    for (i, line) in text.lines().enumerate() {
        let w: Vec<&str> = line.split_whitespace().collect();
        if w.len() == 2 && w[0] == "MACRO" {
            inside = w[1] == pad;
        }
        if inside && w.first() == Some(&"SIZE") {
            if w.len() < 4 || w[2] != "BY" {
                return Err(Error::parse(&lef, i + 1, "SIZE line not `SIZE w BY h ;`"));
            }
            let a: f64 = w[1].parse().map_err(|_| Error::parse(&lef, i + 1, "bad width"))?;
            let b: f64 = w[3].parse().map_err(|_| Error::parse(&lef, i + 1, "bad height"))?;
            return Ok(a * b);
        }
    }
    Err(Error::Kit(format!("{}: no SIZE for MACRO {pad}", lef.display())))
}

/// Phase 1a decks: every measured pin's capacitance on the flat netlist at
/// the Liberty ramp and at each datasheet ramp, with the first stages
/// switching, several pins per deck.
pub fn cap_jobs(s: &Setup) -> Result<Vec<Job>> {
    let groups = capacitance::group(s, &capacitance::all_cases(s)?);
    groups.iter().map(|g| capacitance::job(s, g, None).map(|(j, _)| j)).collect()
}

/// The switching values (and the held nets' levels) of every case, from
/// the runs of decks made as [`cap_jobs`] makes them from `cases`.
pub fn caps_of_runs(s: &Setup, cases: &[capacitance::CapCase], runs: &[RunResult]) -> Result<Vec<PinCap>> {
    let groups = capacitance::group(s, cases);
    if runs.len() != groups.len() {
        return Err(Error::Check { check: "capacitance".into(), msg: format!("{} runs for {} decks", runs.len(), groups.len()) });
    }
    let mut caps = Vec::new();
    for (g, r) in groups.iter().zip(runs) {
        let spec = capacitance::spec(s, g, capacitance::PIECES_PER_RAMP)?;
        caps.extend(capacitance::from_run(&spec, g, r)?);
    }
    Ok(caps)
}

/// Phase 1a results, from the runs of [`cap_jobs`]. The held values, the
/// arc and the ramp sweep stay empty until [`held_from_runs`],
/// [`arc_from_runs`] and [`sweep_from_runs`].
pub fn caps_from_runs(s: &Setup, runs: &[RunResult]) -> Result<Characterisation> {
    let all = caps_of_runs(s, &capacitance::all_cases(s)?, runs)?;
    let liberty_ramp = s.liberty_cap_ramp_s()?;
    let (caps, datasheet_caps): (Vec<PinCap>, Vec<PinCap>) = all.into_iter().partition(|c| (c.ramp_s - liberty_ramp).abs() <= 1e-9 * liberty_ramp);
    let pad_cap_f = caps
        .iter()
        .find(|c| c.pin == s.cfg.arc.pin)
        .map(|c| c.capacitance_f())
        .ok_or_else(|| Error::Check { check: "characterise".into(), msg: "no PAD capacitance".into() })?;
    let substitutions = s.flat.substitutions.iter().map(describe_substitution).collect();
    let mut first_stage = Vec::new();
    let mut first_stage_brief = Vec::new();
    for c in &caps {
        let fs = crate::netlist::stage::first_stage(&s.flat, &c.pin)?;
        first_stage.push(summarise_first_stage(&s.flat, &fs));
        first_stage_brief.push((c.pin.clone(), brief_first_stage(&s.flat, &fs)));
    }
    let mut device_counts: std::collections::BTreeMap<String, usize> = std::collections::BTreeMap::new();
    for d in &s.flat.devices {
        let k = if d.kind == crate::netlist::DeviceKind::Capacitor { "capacitor".to_string() } else { d.reference.clone() };
        *device_counts.entry(k).or_default() += 1;
    }
    Ok(Characterisation {
        pad: s.cfg.pad.clone(),
        commit: String::new(),
        command: String::new(),
        pins_not_measured: s.cfg.capacitance.pins.keys().filter(|p| !s.pin_selected(p)).cloned().collect(),
        arcs_measured: true,
        corner: s.corner.clone(),
        class: s.class,
        kit_liberty: s.corner.kit_liberty.clone(),
        header: s.header.clone(),
        netlist: s.flat_netlist.clone(),
        ref_netlist: s.ref_netlist.clone(),
        spiceinit: s.spiceinit.clone(),
        caps,
        datasheet_caps,
        ramp_sweep: Vec::new(),
        points: Vec::new(),
        pad_cap_f,
        output_levels: None,
        arc: None,
        substitutions,
        first_stage,
        first_stage_brief,
        extraction: s.extraction.clone(),
        fixups: s.fixups.clone(),
        device_counts: device_counts.into_iter().collect(),
        runs: runs.len(),
        runs_cached: runs.iter().filter(|r| r.cached).count(),
    })
}

/// Largest difference (V) allowed between a held net's level in the held
/// deck and the level it is held at: the switch's 1 ohm against a first
/// stage's drive current.
pub const HELD_LEVEL_TOL_V: f64 = 5e-3;

/// Whether a held net sits at the levels it is held at, before the rising
/// and the falling edge (`got` and `held_at`, volts, in that order), each
/// within [`HELD_LEVEL_TOL_V`]; a level that is not a number is not.
pub fn held_level_ok(got: (f64, f64), held_at: (f64, f64)) -> bool {
    (got.0 - held_at.0).abs() <= HELD_LEVEL_TOL_V && (got.1 - held_at.1).abs() <= HELD_LEVEL_TOL_V
}

/// Phase 1b decks: the decks of [`cap_jobs`] again, with each pin's first
/// stage held at the levels `ch` measured.
pub fn held_jobs(s: &Setup, ch: &Characterisation) -> Result<Vec<Job>> {
    let groups = capacitance::group(s, &capacitance::all_cases(s)?);
    let mut jobs = Vec::new();
    for g in &groups {
        let spec = capacitance::spec(s, g, capacitance::PIECES_PER_RAMP)?;
        let caps = group_caps(g, &ch.caps, &ch.datasheet_caps)?;
        let levels = capacitance::levels_for(&spec, &caps)?;
        jobs.push(capacitance::job(s, g, Some(&levels))?.0);
    }
    Ok(jobs)
}

/// The measured caps of a group's pins at the group's ramp, in its order.
fn group_caps<'a>(g: &[capacitance::CapCase], caps: &'a [PinCap], datasheet_caps: &'a [PinCap]) -> Result<Vec<&'a PinCap>> {
    g.iter()
        .map(|c| {
            caps.iter()
                .chain(datasheet_caps)
                .find(|p| p.pin == c.pin && same_ramp(p.ramp_s, c.ramp_s))
                .ok_or_else(|| Error::Check { check: "held deck".into(), msg: format!("no switching result for {} at the {:.1} ps ramp", c.pin, c.ramp_s * 1e12) })
        })
        .collect()
}

/// Two ramps (s) are the same ramp.
pub fn same_ramp(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs()
}

/// The held values from the runs of [`held_jobs`]; each held net must sit
/// at its level within [`HELD_LEVEL_TOL_V`] before each edge.
pub fn held_from_runs(s: &Setup, ch: &mut Characterisation, runs: &[RunResult]) -> Result<()> {
    let groups = capacitance::group(s, &capacitance::all_cases(s)?);
    if runs.len() != groups.len() {
        return Err(Error::Check { check: "held deck".into(), msg: format!("{} runs for {} decks", runs.len(), groups.len()) });
    }
    ch.runs += runs.len();
    ch.runs_cached += runs.iter().filter(|r| r.cached).count();
    for (g, r) in groups.iter().zip(runs) {
        let spec = capacitance::spec(s, g, capacitance::PIECES_PER_RAMP)?;
        let want = capacitance::levels_for(&spec, &group_caps(g, &ch.caps, &ch.datasheet_caps)?)?;
        for (i, c) in g.iter().enumerate() {
            let (rise, fall) = spec.caps_of(i, r)?;
            for (j, (got, w)) in spec.levels_of(i, r)?.iter().zip(&want[i]).enumerate() {
                if !held_level_ok(*got, *w) {
                    return Err(Error::Run {
                        deck: r.name.clone(),
                        log: r.log.clone(),
                        msg: format!("{}: held node {} at {:?} V, held at {:?} V", c.pin, spec.slots[i].held[j], got, w),
                    });
                }
            }
            let p = ch
                .caps
                .iter_mut()
                .chain(ch.datasheet_caps.iter_mut())
                .find(|p| p.pin == c.pin && same_ramp(p.ramp_s, c.ramp_s))
                .ok_or_else(|| Error::Check { check: "held deck".into(), msg: format!("no result for {}", c.pin) })?;
            p.held_rise_f = Some(rise);
            p.held_fall_f = Some(fall);
        }
    }
    Ok(())
}

/// Decks of PAD's capacitance at the other ramps of
/// `capacitance.ramp_sweep_s`.
pub fn sweep_jobs(s: &Setup) -> Result<Vec<Job>> {
    let groups = capacitance::group(s, &capacitance::ramp_sweep_cases(s)?);
    groups.iter().map(|g| capacitance::job(s, g, None).map(|(j, _)| j)).collect()
}

pub fn sweep_from_runs(s: &Setup, ch: &mut Characterisation, runs: &[RunResult]) -> Result<()> {
    ch.runs += runs.len();
    ch.runs_cached += runs.iter().filter(|r| r.cached).count();
    ch.ramp_sweep = caps_of_runs(s, &capacitance::ramp_sweep_cases(s)?, runs)?;
    Ok(())
}

/// Phase 2 decks: the arc grid, input transition major.
pub fn arc_jobs(s: &Setup, pad_cap_f: f64) -> Result<Vec<Job>> {
    let g = &s.cfg.grid;
    let mut jobs = Vec::new();
    for (i, &slew) in g.input_transition_s.iter().enumerate() {
        for (j, &load) in g.load_f.iter().enumerate() {
            jobs.push(timing::job(s, &s.flat_netlist, slew, load, pad_cap_f, timing::STEPS_PER_WINDOW, &format!("arc_{i}_{j}"))?);
        }
    }
    Ok(jobs)
}

/// The arc's tables and timing sense from the runs of [`arc_jobs`].
pub fn arc_from_runs(s: &Setup, ch: &mut Characterisation, runs: &[RunResult]) -> Result<()> {
    let g = &s.cfg.grid;
    if runs.len() != g.input_transition_s.len() * g.load_f.len() {
        return Err(Error::Check { check: "characterise".into(), msg: format!("{} arc runs for a {} x {} grid", runs.len(), g.input_transition_s.len(), g.load_f.len()) });
    }
    ch.runs += runs.len();
    ch.runs_cached += runs.iter().filter(|r| r.cached).count();
    let mut points = Vec::new();
    let mut k = 0;
    for &slew in &g.input_transition_s {
        for &load in &g.load_f {
            points.push(timing::from_run(s, slew, load, &runs[k])?);
            k += 1;
        }
    }
    let sense = points[0].sense.clone();
    if let Some(p) = points.iter().find(|p| p.sense != sense) {
        return Err(Error::Check {
            check: "timing sense".into(),
            msg: format!("sense {} at ({}, {}) differs from {sense} elsewhere", p.sense, p.slew_s, p.load_f),
        });
    }
    ch.arc = Some(build_arc(s, &points, ch.pad_cap_f, &sense)?);
    ch.points = points;
    Ok(())
}

/// One applied substitution, as the report prints it (a kit finding).
pub fn describe_substitution(a: &crate::netlist::subst::AppliedSubstitution) -> String {
    format!("{}: {} W={} L={} simulated as {} ({})", a.instance_path, a.reference, a.w, a.l, a.replacement, a.reason)
}

/// The first-stage devices of a pin for the report: gate devices one by
/// one, diffusion devices and resistors counted by kind, size and subckt.
pub fn summarise_first_stage(flat: &crate::netlist::flatten::Flat, fs: &crate::netlist::stage::FirstStage) -> String {
    use std::collections::BTreeMap;
    let um = |v: Option<f64>| v.map(|x| format!("{x}")).unwrap_or_else(|| "-".into());
    let mut s = format!("- {} ({} nets reached through resistors):\n", fs.pin, fs.nets.len());
    for &i in &fs.gate_devices {
        let d = &flat.devices[i];
        s.push_str(&format!("  - gate: {} {} W={} L={} m={}\n", d.path, d.reference, um(d.w_um), um(d.l_um), d.m));
    }
    for (what, list) in [("diffusion", &fs.diffusion_devices), ("resistor", &fs.resistors)] {
        let mut groups: BTreeMap<(String, String, String, String), usize> = BTreeMap::new();
        for &i in list.iter() {
            let d = &flat.devices[i];
            *groups.entry((d.parent.clone(), d.reference.clone(), um(d.w_um), um(d.l_um))).or_default() += 1;
        }
        for ((parent, r, w, l), n) in groups {
            s.push_str(&format!("  - {what}: {n} x {r} W={w} L={l} in {parent}\n"));
        }
    }
    let held = crate::netlist::stage::held_nets(flat, fs);
    if held.is_empty() {
        s.push_str("  - output nets of the first stage: none (no gate-connected device; nothing is held)\n");
    } else {
        s.push_str(&format!("  - output nets of the first stage (held in the held deck): {}\n", held.join(", ")));
    }
    s
}

/// A first stage in one line: gate-connected devices by model and size,
/// then how many diffusion-connected devices and resistors, and how many
/// nets the held deck holds.
pub fn brief_first_stage(flat: &crate::netlist::flatten::Flat, fs: &crate::netlist::stage::FirstStage) -> String {
    use std::collections::BTreeMap;
    let um = |v: Option<f64>| v.map(|x| format!("{x}")).unwrap_or_else(|| "-".into());
    let mut gates: BTreeMap<String, f64> = BTreeMap::new();
    for &i in &fs.gate_devices {
        let d = &flat.devices[i];
        let model = d.reference.trim_start_matches("sky130_fd_pr__");
        *gates.entry(format!("{model} W={} L={}", um(d.w_um), um(d.l_um))).or_default() += d.m;
    }
    let g: Vec<String> = gates.iter().map(|(k, m)| format!("{m}x {k}")).collect();
    format!(
        "gate: {}; diffusion: {} devices; resistors: {}; held nets: {}",
        if g.is_empty() { "none".to_string() } else { g.join(", ") },
        fs.diffusion_devices.len(),
        fs.resistors.len(),
        crate::netlist::stage::held_nets(flat, fs).len()
    )
}

/// Tables indexed by (input transition, total output net capacitance).
pub fn build_arc(s: &Setup, points: &[timing::ArcPoint], pad_cap_f: f64, sense: &str) -> Result<TimingArc> {
    let g = &s.cfg.grid;
    let i1 = g.input_transition_s.clone();
    let i2: Vec<f64> = g.load_f.iter().map(|l| l + pad_cap_f).collect();
    let grid = |f: &dyn Fn(&timing::ArcPoint) -> f64| -> Result<Table2> {
        let mut values = Vec::new();
        for (a, _) in i1.iter().enumerate() {
            values.push((0..i2.len()).map(|b| f(&points[a * i2.len() + b])).collect());
        }
        Table2::new(i1.clone(), i2.clone(), values)
    };
    Ok(TimingArc {
        pin: s.cfg.arc.pin.clone(),
        related_pin: s.cfg.arc.related_pin.clone(),
        timing_type: "combinational".into(),
        timing_sense: sense.to_string(),
        when: s.cfg.arc.when.trim().to_string(),
        sdf_cond: crate::condition::sdf_cond_of_when(&s.cfg.arc.when)?,
        cell_rise: Some(grid(&|p| p.cell_rise_s)?),
        cell_fall: Some(grid(&|p| p.cell_fall_s)?),
        rise_transition: Some(grid(&|p| p.rise_transition_s)?),
        fall_transition: Some(grid(&|p| p.fall_transition_s)?),
    })
}

/// The candidate cell: every pin of the kit cell's interface, napin's own
/// measured values on the measured pins, the arc once measured.
pub fn cell_model(s: &Setup, ch: &Characterisation) -> Result<CellModel> {
    let cell = liberty::kit::find_cell(&s.kit_lib, &s.cfg.pad)?;
    let (pins, buses) = liberty::kit::all_pins(cell)?;
    let mut model = CellModel {
        name: s.cfg.pad.clone(),
        area: lef_area(&s.cfg.pad)?,
        pad_cell: true,
        dont_use: true,
        dont_touch: true,
        pg_pins: liberty::kit::pg_pins(cell)?,
        pins,
        buses,
        arcs: ch.arc.iter().cloned().collect(),
        output_voltages: Vec::new(),
        input_voltages: Vec::new(),
    };
    for cap in &ch.caps {
        let p = model
            .signal_pins_mut()
            .find(|p| p.name == cap.pin)
            .ok_or_else(|| Error::Kit(format!("cell {} has no pin {}", s.cfg.pad, cap.pin)))?;
        p.capacitance_f = Some(cap.capacitance_f());
        p.rise_capacitance_f = Some(cap.rise_f);
        p.fall_capacitance_f = Some(cap.fall_f);
    }
    // the limits from the measured tables' ranges, and the driver's levels
    liberty::apply_limits(&mut model);
    if let Some(ov) = &ch.output_levels {
        let pin = &s.cfg.arc.pin;
        model.set_output_voltage(pin, ov.output_voltage(&crate::model::voltage_group_name(&s.cfg.pad, pin)))?;
    }
    Ok(model)
}

/// The pin capacitances the released cell must carry: on every signal pin,
/// each of `capacitance`, `rise_capacitance` and `fall_capacitance` that
/// the kit's Liberty gives there.
pub fn required_caps(s: &Setup) -> Result<Vec<crate::verify::gate::RequiredCap>> {
    let cell = liberty::kit::find_cell(&s.kit_lib, &s.cfg.pad)?;
    let (pins, buses) = liberty::kit::all_pins(cell)?;
    let mut out = Vec::new();
    for p in pins.iter().chain(buses.iter().flat_map(|b| b.pins.iter())) {
        let k = liberty::kit::pin_caps(cell, &p.name, &s.header)?;
        let attrs: Vec<String> = [("capacitance", k.capacitance_f), ("rise_capacitance", k.rise_capacitance_f), ("fall_capacitance", k.fall_capacitance_f)]
            .iter()
            .filter(|(_, v)| v.is_some())
            .map(|(n, _)| n.to_string())
            .collect();
        if !attrs.is_empty() {
            out.push(crate::verify::gate::RequiredCap { pin: p.name.clone(), attrs });
        }
    }
    Ok(out)
}
