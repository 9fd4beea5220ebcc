//! `napin check-tools`: checks a (OpenSTA reads the candidate, released and
//! merged libraries with no error or warning; through the pad ring it gives
//! the pad delay from the SDF), b (Yosys maps a design instantiating the
//! pad) and c (Icarus with -gspecify reproduces the Liberty delay within
//! 1 ps), on what `napin run` wrote.
//!
//! Each check ends in one of three outcomes: PASS, FAIL, or NOT RUN with its
//! reason. A check is NOT RUN only where the run's own records say there is
//! nothing for it to work on (the ring check on a released library whose
//! every table the kit gate left out, or with no cell because the run
//! measured a sample of the pins; Yosys on a released library with no
//! cell); it never counts as a pass, it does not make the command exit 1,
//! and each one stands on the unmet list in the same words
//! ([`released_ring`], [`YOSYS_RELEASED_NOT_RUN`]). Any failure, missing
//! file or missing tool makes the command exit 1; so does a released
//! library with no cell in a run that measured every pin, on which the
//! ring check cannot time the pad's arc.
use crate::checks::{self, Kit, Tools};
use crate::cli::Outputs;
use crate::config::PadConfig;
use crate::corner::CornerRecord;
use crate::error::{read_json, Error, Result};
use crate::model::{CellModel, Edge, NetlistClass, TimingArc};
use crate::sdf::names;
use crate::verify::gate::Verdict;
use crate::verilog::{arc_edges, edge_name, edge_tables};
use std::path::Path;

/// Where the ring is exercised: the input slew on `core_in` and the
/// external load on `pad` (stated inputs of the check).
pub const RING_IN_SLEW_S: f64 = 0.1e-9;
pub const RING_LOAD_F: f64 = 5e-12;
/// Icarus check point: input transition and external load on PAD.
pub const ICARUS_SLEW_S: f64 = 0.3e-9;
pub const ICARUS_LOAD_F: f64 = 5e-12;
/// OpenSTA's Liberty lookup against napin's own interpolation.
pub const STA_LIB_TOL_S: f64 = 1e-15 * 5.0;

/// How one check ended.
#[derive(Debug, Clone, PartialEq)]
pub enum Status {
    Pass(String),
    Fail(String),
    /// nothing to check, with the reason: never a pass
    NotRun(String),
}

/// One check of check-tools and how it ended.
#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub name: String,
    pub status: Status,
}

impl Outcome {
    fn of(name: String, r: Result<String>) -> Outcome {
        Outcome { name, status: match r {
            Ok(m) => Status::Pass(m),
            Err(e) => Status::Fail(e.to_string()),
        } }
    }
}

/// Why Yosys check b is not run on a released library with no cell.
/// Why the checks that need an arc are not run on a class whose run
/// measured none (`napin run --caps-only`); the unmet list says the same.
pub const CAPS_ONLY_NOT_RUN: &str = "this run measured no arc (`napin run --caps-only`: pin capacitances alone), so there is no arc to time or simulate; the main job, `make library`, measures it";

pub const YOSYS_RELEASED_NOT_RUN: &str = "the released library holds no cell (the cell was left out whole), so Yosys has no pad cell to map with it; check b runs on the candidate library";

/// The first line of a Verilog model or ring SDF written from the
/// candidate library while the released library holds no arc with both
/// edges: `why` is [`ReleasedRing::reason`], which names what the released
/// library lacks.
pub fn from_candidate_header(why: &str) -> String {
    format!("written from napin's CANDIDATE library (entries not yet released), as the released library of this class holds no OUT-to-PAD arc with both delay tables: {why} (see the unmet list)")
}

/// What the ring check on the released library does, decided from the
/// run's records (the released and candidate cells, the verdicts and the
/// pins the run did not measure) before any tool runs.
#[derive(Debug, Clone, PartialEq)]
pub enum ReleasedRing<'a> {
    /// time arc `arc` of `cell` on `edges` (the edges it holds both tables
    /// of); `reason` names the edge not timed and why, empty when both are
    Time { cell: &'a CellModel, arc: usize, edges: Vec<Edge>, reason: String },
    /// nothing to time, with the reason
    NotRun(String),
    /// the ring check fails without running, with the reason
    Fail(String),
}

impl ReleasedRing<'_> {
    /// Why the released library's arc is not timed on both edges; `None`
    /// when it is.
    pub fn reason(&self) -> Option<&str> {
        match self {
            ReleasedRing::Time { reason, .. } if reason.is_empty() => None,
            ReleasedRing::Time { reason, .. } | ReleasedRing::NotRun(reason) | ReleasedRing::Fail(reason) => Some(reason),
        }
    }

    /// The unmet list's row (without its place) for this decision, in the
    /// words check-tools prints; `None` when both edges are timed.
    pub fn unmet_row(&self) -> Option<String> {
        let tail = "; this class's Verilog model and ring SDF are written from the candidate library under build/, marked so in their first line";
        Some(match self {
            ReleasedRing::Time { reason, .. } if reason.is_empty() => return None,
            ReleasedRing::Time { edges, reason, .. } => {
                format!("the OpenSTA ring check (a) on the released library times the {} edge only: {reason}{tail}", names(edges))
            }
            ReleasedRing::NotRun(r) => format!("the OpenSTA ring check (a) on the released library is not run (`napin check-tools` prints it as NOT RUN, never a pass): {r}{tail}"),
            ReleasedRing::Fail(r) => format!("the OpenSTA ring check (a) on the released library fails (`napin check-tools` exits 1): {r}{tail}"),
        })
    }
}

/// The arc as reports name it: `OUT-to-PAD`.
fn arc_name(a: &TimingArc) -> String {
    format!("{}-to-{}", a.related_pin, a.pin)
}

fn same_arc(a: &TimingArc, b: &TimingArc) -> bool {
    a.pin == b.pin && a.related_pin == b.related_pin && a.when.trim() == b.when.trim()
}

/// Why the tables of `edge` of the candidate's arc `arc` are not released:
/// the failing verdicts on either table (on the arc's own entry or on its
/// class of arcs, where the kit gate judges), or on the arc's timing sense.
/// `None` when no failing verdict explains it.
fn left_out_why(arc: &TimingArc, edge: Edge, verdicts: &[Verdict]) -> Option<String> {
    let (d, t) = edge_tables(edge);
    let failing = |entries: &[String]| -> Vec<&Verdict> { verdicts.iter().filter(|v| !v.pass && entries.contains(&v.entry)).collect() };
    let text = |vs: &[&Verdict]| vs.iter().map(|v| format!("{} check on {}: {:.1} % against {}", v.check, v.entry, v.value * 100.0, v.limit)).collect::<Vec<_>>().join("; ");
    let sense = failing(&[arc.entry("timing_sense")]);
    if !sense.is_empty() {
        return Some(format!("the {} arc was left out with its timing sense ({})", arc_name(arc), text(&sense)));
    }
    let vs = failing(&[arc.entry(d), arc.class_entry(d), arc.entry(t), arc.class_entry(t)]);
    if vs.is_empty() {
        return None;
    }
    let by = if vs.iter().all(|v| v.check == "kit") { "the kit gate".to_string() } else { "a failed check".to_string() };
    Some(format!("{d} and {t} were left out by {by} ({})", text(&vs)))
}

/// Decide the ring check on the released library ([`ReleasedRing`]):
/// - no cell, in a run that measured a sample of the pins
///   (`pins_not_measured` not empty): not run;
/// - no cell in a run that measured every pin: fails (OpenSTA would read
///   the pad as a black box and time no path through it);
/// - an arc holding a delay table without its transition table: fails,
///   before OpenSTA runs;
/// - the cell with no arc, every table of the candidate's arcs left out by
///   a failing verdict: not run; left out with no failing verdict: fails;
/// - otherwise the first arc with both edges (or else the first arc) is
///   timed on the edges it holds; an edge it lacks must have been left out
///   by a failing verdict, which the reason names (or the check fails).
pub fn released_ring<'a>(released: Option<&'a CellModel>, candidate: &CellModel, verdicts: &[Verdict], pins_not_measured: &[String]) -> ReleasedRing<'a> {
    let Some(cell) = released else {
        if !pins_not_measured.is_empty() {
            return ReleasedRing::NotRun(format!(
                "the released library holds no cell: this run measured a sample of the pins (`napin run --pin`), so the cell is left out whole; not measured: {}",
                pins_not_measured.join(", ")
            ));
        }
        return ReleasedRing::Fail("the released library holds no cell (the cell was left out whole) in a run that measured every pin: OpenSTA would read the pad as a black box and time no path through it, so the ring check on the released library cannot time the pad's arc".into());
    };
    for a in &cell.arcs {
        if let Err(e) = arc_edges(cell, a) {
            let msg = match e {
                Error::Check { msg, .. } => msg,
                other => other.to_string(),
            };
            return ReleasedRing::Fail(format!("the released library's {msg}: refused before OpenSTA runs"));
        }
    }
    if cell.arcs.is_empty() {
        if candidate.arcs.is_empty() {
            return ReleasedRing::Fail("the released library holds the cell but no arc, and the candidate library holds none either: no arc was measured".into());
        }
        let mut why = Vec::new();
        let mut unexplained = Vec::new();
        for a in &candidate.arcs {
            for e in [Edge::Rise, Edge::Fall] {
                let (d, t) = edge_tables(e);
                let holds = a.tables().iter().any(|(n, v)| (*n == d || *n == t) && v.is_some());
                if !holds {
                    unexplained.push(format!("the candidate's {} arc holds neither {d} nor {t}", arc_name(a)));
                    continue;
                }
                match left_out_why(a, e, verdicts) {
                    Some(w) if !why.contains(&w) => why.push(w),
                    Some(_) => {}
                    None => unexplained.push(format!("{} {d} and {t} (no failing verdict on them)", arc_name(a))),
                }
            }
        }
        if !unexplained.is_empty() {
            return ReleasedRing::Fail(format!("the released library holds the cell but no arc, and not every table was left out by a failing verdict: {}", unexplained.join("; ")));
        }
        return ReleasedRing::NotRun(format!("the released library holds the cell but no arc, so there is no path to time: {}", why.join("; ")));
    }
    let both = cell.arcs.iter().position(|a| arc_edges(cell, a).map(|e| e.len() == 2).unwrap_or(false));
    let idx = both.unwrap_or(0);
    let arc = &cell.arcs[idx];
    let edges = match arc_edges(cell, arc) {
        Ok(e) => e,
        Err(e) => return ReleasedRing::Fail(e.to_string()),
    };
    let mut untimed = Vec::new();
    for e in [Edge::Rise, Edge::Fall] {
        if edges.contains(&e) {
            continue;
        }
        let (d, t) = edge_tables(e);
        match candidate.arcs.iter().find(|c| same_arc(c, arc)).and_then(|c| left_out_why(c, e, verdicts)) {
            Some(w) => untimed.push(format!("the {} edge is not timed: {w}", edge_name(e))),
            None => {
                return ReleasedRing::Fail(format!(
                    "the released library's {} arc lacks {d} and {t}, and no failing verdict left them out",
                    arc_name(arc)
                ))
            }
        }
    }
    let reason = if untimed.is_empty() {
        String::new()
    } else {
        format!("the released library's {} arc holds the {} edge only: {}", arc_name(arc), names(&edges), untimed.join("; "))
    };
    ReleasedRing::Time { cell, arc: idx, edges, reason }
}

pub fn check_tools(pad: &str, rec: &CornerRecord, classes: &[NetlistClass], o: &Outputs) -> Result<i32> {
    let mut out: Vec<Outcome> = Vec::new();
    let mut notes = Vec::new();
    for &class in classes {
        let r = check_class(pad, rec, class, o, &mut out, &mut notes);
        if let Err(e) = r {
            out.push(Outcome::of(format!("{class}: inputs of check-tools"), Err(e)));
        }
    }
    finish(pad, &rec.corner.name, classes, o, out, notes)
}

/// Check b: Yosys maps a design instantiating the pad with the candidate
/// library, and with the released one when it holds the cell (NOT RUN
/// otherwise).
fn yosys_checks(class: NetlistClass, cand_lib: &Path, rel_lib: &Path, released_has_cell: bool, lib_text: &str, tdir: &Path, out: &mut Vec<Outcome>) {
    let mut yosys_libs = vec![("candidate", cand_lib, "yosys_candidate")];
    if released_has_cell {
        yosys_libs.push(("released", rel_lib, "yosys_released"));
    } else {
        out.push(Outcome {
            name: format!("{class} b: Yosys synthesis with the released library"),
            status: Status::NotRun(format!("{YOSYS_RELEASED_NOT_RUN} ({lib_text})")),
        });
    }
    for (label, lib, dir) in yosys_libs {
        out.push(Outcome::of(
            format!("{class} b: Yosys synthesis with the {label} library"),
            checks::yosys::yosys_synth(lib, &tdir.join(dir)).map(|r| format!("{} cells mapped, area {}", r.cells.values().sum::<u64>(), r.area)),
        ));
    }
}

fn check_class(pad: &str, rec: &CornerRecord, class: NetlistClass, o: &Outputs, out: &mut Vec<Outcome>, notes: &mut Vec<String>) -> Result<()> {
    let cfg = PadConfig::for_pad(pad)?;
    let corner = rec.corner.name.clone();
    let bdir = o.build_dir(pad, &corner, class);
    let cand_lib = bdir.join("candidate.lib");
    let rel_lib = o.released_lib(pad, &corner, class);
    let merged = o.out.join(format!("napin_sky130_fd_io__{corner}__{class}.lib"));
    let merged_cand = o.build.join("candidate").join(format!("napin_sky130_fd_io__{corner}__{class}.lib"));
    let candidate = crate::verify::readback::read_back(&cand_lib, &read_json::<CellModel>(&bdir.join("candidate_model.json"))?)?;
    let released_model: Option<CellModel> = read_json(&bdir.join("released_model.json"))?;
    let released = crate::verify::readback::read_back_opt(&rel_lib, released_model.as_ref(), pad)?;
    let required: Vec<crate::verify::gate::RequiredCap> = read_json(&bdir.join("required_caps.json"))?;
    let required_pins: Vec<(String, String)> = required.iter().map(|r| (pad.to_string(), r.pin.clone())).collect();
    let results: crate::flow::Characterisation = read_json(&bdir.join("results.json"))?;
    let verdicts: Vec<Verdict> = read_json(&bdir.join("verdicts.json"))?;
    let tdir = bdir.join("tools");
    let tools = Tools::default();
    let kit = Kit::from_env()?;
    let ties = crate::verilog::literals_from_levels(&cfg.static_pins.iter().map(|(k, v)| (k.clone(), v.value)).collect())?;

    // a: every written library is read with no error or warning
    // each in its own OpenSTA session: two libraries holding the same cell
    // in one session make OpenSTA compare them (Warning 1111)
    for (label, lib, dir) in [("candidate", &cand_lib, "sta_read_candidate"), ("merged candidate", &merged_cand, "sta_read_merged_candidate")] {
        out.push(Outcome::of(
            format!("{class} a: OpenSTA reads the {label} library with no error or warning"),
            checks::sta::sta_read(&[lib.clone()], &tdir.join(dir)).map(|r| format!("{} cells, log {}", r.libs.iter().map(|l| l.cells).sum::<usize>(), r.log_path.display())),
        ));
    }
    // a released library may hold no cell (each left out whole), never a
    // released pin without capacitance
    for (label, lib, dir) in [("released", &rel_lib, "sta_read_released"), ("merged released", &merged, "sta_read_merged")] {
        out.push(Outcome::of(
            format!("{class} a: OpenSTA reads the {label} library with no error or warning, and every pin the kit gives a capacitance has one"),
            checks::sta::sta_read_released(&tools, lib, &required_pins, &tdir.join(dir)).map(|r| {
                let cells = r.libs.iter().map(|l| l.cells).sum::<usize>();
                if cells == 0 {
                    format!("0 cells (every cell left out whole), log {}", r.log_path.display())
                } else {
                    format!("{cells} cells, {} pins with capacitance checked, log {}", required_pins.len(), r.log_path.display())
                }
            }),
        ));
    }
    if !results.arcs_measured {
        let lib_text = format!("library {}", rel_lib.display());
        for what in ["a: ring through the pad, candidate library", "a: ring through the pad, released library"] {
            out.push(Outcome { name: format!("{class} {what}"), status: Status::NotRun(CAPS_ONLY_NOT_RUN.to_string()) });
        }
        yosys_checks(class, &cand_lib, &rel_lib, released.is_some(), &lib_text, &tdir, out);
        out.push(Outcome { name: format!("{class} c: Icarus -gspecify reproduces the Liberty OUT-to-PAD delay"), status: Status::NotRun(CAPS_ONLY_NOT_RUN.to_string()) });
        notes.push(format!("{class}: no Verilog model or ring SDF written: {CAPS_ONLY_NOT_RUN}"));
        return Ok(());
    }
    // a: the ring through the pad, SDF delay reported for each edge timed
    let ring_for = |cell: &CellModel, arc: usize, lib: &Path, dir: &str| -> Result<String> {
        let rc = checks::sta::ring_check(&tools, &kit, cell, arc, lib, &ties, RING_IN_SLEW_S, RING_LOAD_F, STA_LIB_TOL_S, &tdir.join(dir))?;
        rc.liberty_verdict.require()?;
        rc.sdf_verdict.require()?;
        let timed: Vec<String> = rc
            .delays
            .edges
            .iter()
            .map(|(e, d)| {
                format!(
                    "{:.6} ns {} ({:.6} ns written)",
                    rc.sdf_report.pad_delay_s(*e).unwrap_or(f64::NAN) * 1e9,
                    edge_name(*e),
                    d.delay_s * 1e9
                )
            })
            .collect();
        Ok(format!("OpenSTA reported the pad arc from the SDF at {}", timed.join(", ")))
    };
    let cand_arc = candidate.arcs.iter().position(|a| a.cell_rise.is_some() && a.cell_fall.is_some());
    out.push(Outcome::of(
        format!("{class} a: ring through the pad, candidate library"),
        cand_arc
            .ok_or_else(|| Error::Check { check: "ring".into(), msg: "candidate library: no arc with both cell_rise and cell_fall".into() })
            .and_then(|a| ring_for(&candidate, a, &cand_lib, "ring_candidate")),
    ));
    // the ring on the released library must time the pad's arc on the
    // edges the library holds, or fail; it has nothing to time (not run)
    // only where the kit gate left out every table or the run measured a
    // sample of the pins
    let decision = released_ring(released.as_ref(), &candidate, &verdicts, &results.pins_not_measured);
    let rel_name = format!("{class} a: ring through the pad, released library");
    let lib_text = format!("library {}", rel_lib.display());
    out.push(match &decision {
        ReleasedRing::Time { cell, arc, reason, .. } => Outcome {
            name: rel_name,
            status: match ring_for(cell, *arc, &rel_lib, "ring_released") {
                Ok(m) if reason.is_empty() => Status::Pass(m),
                Ok(m) => Status::Pass(format!("{m}; {reason}")),
                Err(e) if reason.is_empty() => Status::Fail(format!("{e} ({lib_text})")),
                Err(e) => Status::Fail(format!("{e} ({lib_text}); {reason}")),
            },
        },
        ReleasedRing::NotRun(r) => Outcome { name: rel_name, status: Status::NotRun(format!("{r} ({lib_text})")) },
        ReleasedRing::Fail(r) => Outcome { name: rel_name, status: Status::Fail(format!("ring: {r} ({lib_text})")) },
    });
    // Verilog and SDF are written from the released library while it
    // holds an arc with both edges; otherwise from the candidate, under
    // build/, with a first line naming what the released library lacks
    let header = decision.reason().map(from_candidate_header);
    let (model_cell, model_arc, ring_dir, model_path, ring_out) = match (&decision, &header) {
        (ReleasedRing::Time { cell, arc, .. }, None) => (*cell, *arc, "ring_released", o.out.join("verilog").join(format!("{pad}__{corner}__{class}.v")), o.out.join("ring")),
        _ => {
            notes.push(format!("{class} a: the Verilog model and ring SDF are written from the candidate library under {} (see the unmet list)", bdir.display()));
            (&candidate, cand_arc.unwrap_or(0), "ring_candidate", bdir.join("verilog").join(format!("{pad}.v")), bdir.join("ring"))
        }
    };
    // nothing of an earlier run stays in out/ to be mistaken for this one's
    for f in [o.out.join("verilog").join(format!("{pad}__{corner}__{class}.v")), o.out.join("ring").join(format!("napin_ring__{corner}__{class}.v")), o.out.join("ring").join(format!("napin_ring__{corner}__{class}.sdf"))] {
        if f.exists() {
            std::fs::remove_file(&f).map_err(|e| Error::io(&f, e))?;
        }
    }
    for (f, comment) in [("ring.v", "//"), ("ring.sdf", "//")] {
        let src = tdir.join(ring_dir).join(f);
        if src.exists() {
            let text = crate::error::read_to_string(&src)?;
            let text = match &header {
                Some(h) => format!("{comment} {h}\n{text}"),
                None => text,
            };
            let ext = f.rsplit('.').next().unwrap_or("v");
            crate::error::write(&ring_out.join(format!("napin_ring__{corner}__{class}.{ext}")), &text)?;
        }
    }

    // b: Yosys maps a design instantiating the pad, with each library that
    // holds it
    yosys_checks(class, &cand_lib, &rel_lib, released.is_some(), &lib_text, &tdir, out);

    // c: Icarus -gspecify against the Liberty at one load
    let icarus = (|| -> Result<String> {
        let total = ICARUS_LOAD_F + results.pad_cap_f;
        let d = crate::verilog::SpecifyDelays::from_tables(model_cell, model_arc, ICARUS_SLEW_S, ICARUS_SLEW_S, total, total)?;
        let model = crate::verilog::write_pad_model(model_cell, &d)?;
        let model = match &header {
            Some(h) => format!("// {h}\n{model}"),
            None => model,
        };
        crate::error::write(&model_path, &model)?;
        let rep = checks::icarus::icarus_specify(model_cell, &d, &tdir.join("icarus"))?;
        let v = checks::icarus::icarus_verdict(&rep, model_cell, &d)?;
        v.require()?;
        Ok(format!(
            "at {:.3} ns input transition, {:.3} pF total: Icarus {:.6}/{:.6} ns, Liberty {:.6}/{:.6} ns (rise/fall)",
            ICARUS_SLEW_S * 1e9,
            total * 1e12,
            rep.rise_s * 1e9,
            rep.fall_s * 1e9,
            d.rise_s * 1e9,
            d.fall_s * 1e9
        ))
    })();
    out.push(Outcome::of(format!("{class} c: Icarus -gspecify reproduces the Liberty OUT-to-PAD delay within 1 ps, and the model follows the Liberty functions in every state of OE_N, DM, SLOW, OUT, INP_DIS and PAD ({} library)", if header.is_none() { "released" } else { "candidate" }), icarus));
    Ok(())
}

/// The lines check-tools prints for `out` and `notes`, its closing count
/// and its exit code: 1 when any check failed; a check not run is counted
/// apart, never as a pass, and does not change the exit code.
pub fn report_lines(out: &[Outcome], notes: &[String]) -> (Vec<String>, String, i32) {
    let (mut passed, mut failed, mut not_run) = (0, 0, 0);
    let mut lines = Vec::new();
    for o in out {
        match &o.status {
            Status::Pass(m) => {
                passed += 1;
                lines.push(format!("PASS {}: {m}", o.name));
            }
            Status::Fail(e) => {
                failed += 1;
                lines.push(format!("FAIL {}: {e}", o.name));
            }
            Status::NotRun(r) => {
                not_run += 1;
                lines.push(format!("NOT RUN {}: {r}", o.name));
            }
        }
    }
    for n in notes {
        lines.push(format!("NOTE {n}"));
    }
    let count = format!("{passed} passed, {failed} failed, {not_run} not run (each on the unmet list)");
    (lines, count, if failed == 0 { 0 } else { 1 })
}

fn finish(pad: &str, corner: &str, classes: &[NetlistClass], o: &Outputs, out: Vec<Outcome>, notes: Vec<String>) -> Result<i32> {
    let (lines, count, code) = report_lines(&out, &notes);
    for l in &lines {
        println!("check-tools: {l}");
    }
    println!("check-tools: {count}");
    let names: Vec<&str> = classes.iter().map(|c| c.name()).collect();
    crate::error::write(&o.build.join(pad).join(corner).join(format!("tools_{}.txt", names.join("_"))), &(lines.join("\n") + "\n" + &count + "\n"))?;
    Ok(code)
}
