//! check-tools' ring check on the released library (`tools::released_ring`
//! decides it from the run's records; `checks::sta::ring_check` runs it with
//! the real `sta`). The made-up sample pad (tests/cases/ring/) stands for
//! the released cell; each library is written by napin's own Liberty writer
//! and read back as check-tools reads it.
//! - both edges held: timed on both;
//! - one edge's pair held (cell_rise with rise_transition, or cell_fall with
//!   fall_transition): OpenSTA times that edge, with the Liberty and SDF
//!   verdicts on it, finds no path for the other, and the SDF gives `()`
//!   for it; the reason names the edge not timed and the kit verdict that
//!   left it out; a value off on the timed edge fails;
//! - a delay table without its transition table: refused before OpenSTA
//!   runs;
//! - no arc, every table left out by the kit gate: not run; no cell in a
//!   run that measured a sample of the pins: not run; no cell in a run that
//!   measured every pin: fails; an edge or arc left out with no failing
//!   verdict: fails.
mod tools_common;
use napin::checks::sta::{parse_ring_log, ring_check, sdf_verdict, sta_ring, sta_ring_with, RingSetup};
use napin::checks::Tools;
use napin::liberty::write::{write_library, LibraryOut};
use napin::model::{CellModel, Corner, Edge};
use napin::sdf::{read_iopaths, write_ring_sdf, RingDelays, SDF_DECIMALS};
use napin::tools::{from_candidate_header, released_ring, report_lines, Outcome, ReleasedRing, Status};
use napin::verify::gate::Verdict;
use napin::verify::readback::{read_back, read_back_opt};
use napin::verilog::{write_ring, RingPlan};
use std::path::{Path, PathBuf};
use tools_common::*;

const IN_SLEW_S: f64 = 0.1e-9;
const LOAD_F: f64 = 10e-12;
const LIB_TOL_S: f64 = 5e-15;

fn library_out() -> LibraryOut {
    let header = napin::liberty::read_header(&sample_lib()).expect("the sample library's header");
    let corner = Corner { name: "napin_sample".into(), model_section: "tt".into(), temperature_c: header.nom_temperature, supplies: header.voltage_map.clone(), kit_liberty: Default::default() };
    LibraryOut {
        name: "napin_released_sample".into(),
        header,
        corner,
        comment: "MADE-UP TEST INPUT: a released library written by napin's writer.".into(),
        notes: Default::default(),
    }
}

/// `cell` written by napin's writer into `dir/released.lib` and read back
/// as check-tools reads the released library.
fn released_lib(dir: &Path, cell: &CellModel) -> (PathBuf, CellModel) {
    let lib = dir.join("released.lib");
    std::fs::write(&lib, write_library(&library_out(), std::slice::from_ref(cell)).unwrap()).unwrap();
    let back = read_back(&lib, cell).unwrap_or_else(|e| panic!("{e}"));
    (lib, back)
}

/// The sample cell without `edge`'s delay and transition tables: what the
/// release writes when the kit gate leaves out one table of the pair.
fn without_edge(edge: Edge) -> CellModel {
    let mut c = sample_cell();
    for a in c.arcs.iter_mut() {
        match edge {
            Edge::Rise => {
                a.cell_rise = None;
                a.rise_transition = None;
            }
            Edge::Fall => {
                a.cell_fall = None;
                a.fall_transition = None;
            }
        }
    }
    c
}

fn kit_miss(entry: &str, value: f64) -> Verdict {
    Verdict { check: "kit".into(), entry: entry.into(), value, limit: "median 10%".into(), pass: false, detail: "made-up kit verdict".into() }
}

fn kit_pass(entry: &str) -> Verdict {
    Verdict { check: "kit".into(), entry: entry.into(), value: 0.03, limit: "median 10%".into(), pass: true, detail: "made-up kit verdict".into() }
}

/// The made-up kit verdicts of the extracted class's case: fall_transition
/// misses (so cell_fall goes with it), the rise pair passes.
fn fall_missed() -> Vec<Verdict> {
    vec![
        kit_pass("OUT-to-PAD combinational:cell_rise"),
        kit_pass("OUT-to-PAD combinational:rise_transition"),
        kit_pass("OUT-to-PAD combinational:cell_fall"),
        kit_miss("OUT-to-PAD combinational:fall_transition", 0.146),
    ]
}

fn rise_missed() -> Vec<Verdict> {
    vec![
        kit_miss("OUT-to-PAD combinational:cell_rise", 0.312),
        kit_pass("OUT-to-PAD combinational:rise_transition"),
        kit_pass("OUT-to-PAD combinational:cell_fall"),
        kit_pass("OUT-to-PAD combinational:fall_transition"),
    ]
}

#[test]
fn a_released_library_with_no_cell_fails_the_ring_check_in_a_run_of_every_pin() {
    let dir = run_dir("released_ring_no_cell");
    let lib = dir.join("released.lib");
    std::fs::write(&lib, write_library(&library_out(), &[]).unwrap()).unwrap();
    let cell = sample_cell();
    let released = read_back_opt(&lib, None, &cell.name).expect("a library with no cell reads back as none");
    assert!(released.is_none());
    match released_ring(released.as_ref(), &cell, &fall_missed(), &[]) {
        ReleasedRing::Fail(r) => assert!(r.contains("holds no cell") && r.contains("every pin") && r.contains("black box"), "{r}"),
        other => panic!("{other:?}"),
    }
}

#[test]
fn a_released_library_with_no_cell_in_a_sample_run_is_not_run() {
    let cell = sample_cell();
    let d = released_ring(None, &cell, &fall_missed(), &["DM[0]".to_string(), "SLOW".to_string()]);
    match &d {
        ReleasedRing::NotRun(r) => assert!(r.contains("sample of the pins") && r.contains("not measured: DM[0], SLOW"), "{r}"),
        other => panic!("{other:?}"),
    }
    let row = d.unmet_row().unwrap();
    assert!(row.contains("is not run") && row.contains(d.reason().unwrap()), "{row}");
}

#[test]
fn a_released_cell_with_no_arc_is_not_run_only_when_failing_verdicts_left_out_every_table() {
    let cand = sample_cell();
    let mut none = sample_cell();
    none.arcs.clear();
    // the plain class's case: cell_rise, cell_fall and rise_transition
    // miss; fall_transition leaves with cell_fall
    let vs = vec![
        kit_miss("OUT-to-PAD combinational:cell_rise", 0.312),
        kit_miss("OUT-to-PAD combinational:cell_fall", 0.309),
        kit_miss("OUT-to-PAD combinational:rise_transition", 0.349),
        kit_pass("OUT-to-PAD combinational:fall_transition"),
    ];
    let d = released_ring(Some(&none), &cand, &vs, &[]);
    match &d {
        ReleasedRing::NotRun(r) => {
            assert!(r.contains("holds the cell but no arc"), "{r}");
            assert!(r.contains("cell_rise and rise_transition were left out by the kit gate"), "{r}");
            assert!(r.contains("cell_fall and fall_transition were left out by the kit gate"), "{r}");
            assert!(r.contains("kit check on OUT-to-PAD combinational:cell_fall: 30.9 % against median 10%"), "{r}");
        }
        other => panic!("{other:?}"),
    }
    assert!(d.unmet_row().unwrap().contains(d.reason().unwrap()));
    // the fall pair left out with no failing verdict: a release fault, the
    // check fails
    let d = released_ring(Some(&none), &cand, &rise_missed(), &[]);
    match &d {
        ReleasedRing::Fail(r) => assert!(r.contains("no failing verdict") && r.contains("cell_fall and fall_transition"), "{r}"),
        other => panic!("{other:?}"),
    }
    // no verdict at all
    assert!(matches!(released_ring(Some(&none), &cand, &[], &[]), ReleasedRing::Fail(_)));
    // a candidate with no arc either
    assert!(matches!(released_ring(Some(&none), &none, &vs, &[]), ReleasedRing::Fail(_)));
}

/// The released library holds one edge's pair: OpenSTA times that edge,
/// through the ring, from the Liberty and then from the SDF, and finds no
/// path for the other; the SDF gives `()` for it.
fn one_edge_ring(held: Edge) {
    let lacking = if held == Edge::Rise { Edge::Fall } else { Edge::Rise };
    let tag = format!("{held:?}").to_lowercase();
    let dir = run_dir(&format!("released_ring_{tag}_only"));
    let (lib, cell) = released_lib(&dir, &without_edge(lacking));
    let verdicts = if held == Edge::Rise { fall_missed() } else { rise_missed() };
    let d = released_ring(Some(&cell), &sample_cell(), &verdicts, &[]);
    let ReleasedRing::Time { arc, edges, reason, .. } = &d else { panic!("{d:?}") };
    assert_eq!((*arc, edges.clone()), (0, vec![held]));
    let (gone, miss) = if held == Edge::Rise { ("fall", "fall_transition: 14.6 %") } else { ("rise", "cell_rise: 31.2 %") };
    assert!(reason.contains(&format!("holds the {tag} edge only")) && reason.contains(&format!("the {gone} edge is not timed")), "{reason}");
    assert!(reason.contains("left out by the kit gate") && reason.contains(miss), "{reason}");
    // the header of a model written from the candidate names it, and so
    // does the unmet row
    assert!(from_candidate_header(d.reason().unwrap()).contains(&format!("the {gone} edge is not timed")));
    assert!(d.unmet_row().unwrap().contains(&format!("times the {tag} edge only: {reason}")));

    let c = ring_check(&Tools::default(), &kit(), &cell, 0, &lib, &static_ties(), IN_SLEW_S, LOAD_F, LIB_TOL_S, &dir).unwrap_or_else(|e| panic!("{e}"));
    c.require().unwrap();
    assert_eq!(c.delays.edges.keys().copied().collect::<Vec<_>>(), vec![held]);
    for r in [&c.liberty_report, &c.sdf_report] {
        assert_eq!(r.edges, vec![held]);
        assert!(r.pad_delay_s(held).unwrap() > 1e-9, "{:?}", r.pad_delay_s(held));
        assert!(r.pad_delay_s(lacking).is_none());
        assert!(r.liberty.keys().eq([held].iter()), "{:?}", r.liberty.keys());
        // OpenSTA's own log: the other edge's path report finds nothing
        let sec = if lacking == Edge::Rise { "napin-section: path-rise\nNo paths found." } else { "napin-section: path-fall\nNo paths found." };
        assert!(r.raw_log.replace("\n\n", "\n").contains(sec), "{}", r.raw_log);
    }
    assert_eq!(c.liberty_verdict.edges.len(), 1);
    assert_eq!(c.sdf_verdict.edges.len(), 1);
    assert_eq!(c.sdf_verdict.edges[0].edge, held);
    // the SDF OpenSTA read: the held edge's value, `()` for the other
    let text = std::fs::read_to_string(&c.sdf).unwrap();
    let io = read_iopaths(&c.sdf, &text).unwrap();
    let (got, none) = if held == Edge::Rise { (io[0].rise_s, io[0].fall_s) } else { (io[0].fall_s, io[0].rise_s) };
    assert!(none.is_none(), "{text}");
    assert!((got.unwrap()[1] - c.delays.delay_s(held).unwrap()).abs() < 0.5e-15 + 1e-21);
    let want = if held == Edge::Rise { ") ()))" } else { "(IOPATH OUT PAD () (" };
    assert!(text.contains(want), "{text}");
    // OpenSTA annotated the held edge from the SDF (the annotated value
    // is the one written)
    let ann = c.sdf_report.annotated.as_ref().unwrap();
    assert_eq!(ann.len(), 1);
    assert!((ann[&held].annotated_s.unwrap() - c.delays.delay_s(held).unwrap()).abs() < 1.5e-15);

    // the SDF value just past the verdict's tolerance, either side, fails
    let plan = RingPlan::for_arc(&cell, 0, &static_ties()).unwrap();
    assert_eq!(plan.edges, vec![held]);
    let setup = RingSetup::for_plan(&plan, &kit(), IN_SLEW_S, LOAD_F).unwrap();
    for (k, off) in [5e-15, -5e-15].into_iter().enumerate() {
        let d2 = run_dir(&format!("released_ring_{tag}_only_off_{k}"));
        let mut wrong: RingDelays = c.delays.clone();
        wrong.edges.get_mut(&held).unwrap().delay_s += off;
        let sdf = d2.join("ring.sdf");
        std::fs::write(&sdf, write_ring_sdf(&cell, &plan.pad_inst, &wrong, "napin_ring").unwrap()).unwrap();
        let report = sta_ring(&setup, &lib, &c.ring_v, Some(&sdf), &d2).unwrap();
        let v = sdf_verdict(&report, &c.delays, SDF_DECIMALS).unwrap();
        assert!(!v.pass() && v.require().is_err(), "{off:e}: {v:?}");
    }
    // the model's table 1 ps off on the held edge fails the Liberty verdict
    for off in [1e-12, -1e-12] {
        let mut m = cell.clone();
        let t = match held {
            Edge::Rise => m.arcs[0].cell_rise.as_mut().unwrap(),
            Edge::Fall => m.arcs[0].cell_fall.as_mut().unwrap(),
        };
        *t = t.map(|v| v + off);
        let v = napin::checks::sta::liberty_verdict(&c.liberty_report, &m, 0, LIB_TOL_S).unwrap();
        assert!(!v.pass(), "{off:e}: {v:?}");
    }
    // the log of one edge read as if the library held both fails: no path
    // for an edge the library holds
    let mut both = setup.clone();
    both.edges = vec![Edge::Rise, Edge::Fall];
    let e = parse_ring_log(&both, true, &c.sdf_report.raw_log, &c.sdf_report.log_path).unwrap_err().to_string();
    assert!(e.contains("no") && e.contains(edge_word(lacking)), "{e}");
}

/// `text` without the first group `name (...) { ... }` (one level deep).
fn cut_group(text: &str, name: &str) -> String {
    let mut out = Vec::new();
    let mut skipping = false;
    let mut cut = false;
    for l in text.lines() {
        if !cut && l.trim_start().starts_with(&format!("{name} (")) {
            skipping = true;
            cut = true;
        }
        if skipping {
            if l.trim() == "}" {
                skipping = false;
            }
            continue;
        }
        out.push(l);
    }
    assert!(cut, "no {name} group");
    out.join("\n") + "\n"
}

fn edge_word(e: Edge) -> &'static str {
    match e {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

#[test]
fn a_released_library_with_the_rise_pair_only_is_timed_on_rise() {
    one_edge_ring(Edge::Rise);
}

#[test]
fn a_released_library_with_the_fall_pair_only_is_timed_on_fall() {
    one_edge_ring(Edge::Fall);
}

/// A log of both edges read for a library holding one: OpenSTA reported a
/// path the library does not hold, which is an error.
#[test]
fn a_path_for_an_edge_the_library_does_not_hold_fails() {
    let dir = run_dir("released_ring_extra_path");
    let cell = sample_cell();
    let plan = RingPlan::for_arc(&cell, 0, &static_ties()).unwrap();
    let ring_v = dir.join("ring.v");
    std::fs::write(&ring_v, write_ring(&plan)).unwrap();
    let setup = RingSetup::for_plan(&plan, &kit(), IN_SLEW_S, LOAD_F).unwrap();
    let r = sta_ring(&setup, &sample_lib(), &ring_v, None, &dir).unwrap();
    for held in [Edge::Rise, Edge::Fall] {
        let mut one = setup.clone();
        one.edges = vec![held];
        let e = parse_ring_log(&one, false, &r.raw_log, &r.log_path).unwrap_err().to_string();
        assert!(e.contains("does not hold"), "{e}");
    }
    let mut none = setup.clone();
    none.edges.clear();
    let e = sta_ring(&none, &sample_lib(), &ring_v, None, &dir).unwrap_err().to_string();
    assert!(e.contains("no edge to time"), "{e}");
}

/// A delay table without its transition table (or the other way round),
/// which the release never writes, is refused before OpenSTA runs: with no
/// `sta` on the PATH the error is the refusal, not a missing tool, and no
/// OpenSTA log is written.
#[test]
fn a_delay_table_without_its_transition_table_is_refused_before_opensta_runs() {
    let no_sta = Tools { path: Some(empty_path_dir("released_ring_unpaired").into_os_string()), ..Tools::default() };
    for (what, strip) in [
        ("cell_fall without fall_transition", "fall_transition"),
        ("cell_rise without rise_transition", "rise_transition"),
        ("fall_transition without cell_fall", "cell_fall"),
        ("rise_transition without cell_rise", "cell_rise"),
    ] {
        let dir = run_dir(&format!("released_ring_unpaired_{strip}"));
        let mut cell = sample_cell();
        let a = &mut cell.arcs[0];
        match strip {
            "fall_transition" => a.fall_transition = None,
            "rise_transition" => a.rise_transition = None,
            "cell_fall" => a.cell_fall = None,
            _ => a.cell_rise = None,
        }
        // napin's writer refuses to write it, so the group is cut from a
        // written library by hand
        assert!(write_library(&library_out(), std::slice::from_ref(&cell)).is_err(), "{what}: the writer wrote it");
        let lib = dir.join("released.lib");
        let full = write_library(&library_out(), &[sample_cell()]).unwrap();
        std::fs::write(&lib, cut_group(&full, strip)).unwrap();
        let e = ring_check(&no_sta, &kit(), &cell, 0, &lib, &static_ties(), IN_SLEW_S, LOAD_F, LIB_TOL_S, &dir).unwrap_err().to_string();
        assert!(e.contains(&format!("holds {what}")) && !e.contains("not found"), "{what}: {e}");
        assert!(!dir.join("sta_ring_lib.stdout").exists() && !dir.join("ring.v").exists(), "{what}: OpenSTA ran");
        match released_ring(Some(&cell), &sample_cell(), &fall_missed(), &[]) {
            ReleasedRing::Fail(r) => assert!(r.contains(&format!("holds {what}")) && r.contains("refused before OpenSTA runs"), "{r}"),
            other => panic!("{what}: {other:?}"),
        }
        // the SDF writer refuses it too
        let full = sample_delays();
        assert!(write_ring_sdf(&cell, "u_pad", &RingDelays::from(&full), "napin_ring").is_err(), "{what}");
    }
    // and an arc with no table at all
    let mut bare = sample_cell();
    let a = &mut bare.arcs[0];
    (a.cell_rise, a.cell_fall, a.rise_transition, a.fall_transition) = (None, None, None, None);
    assert!(RingPlan::for_arc(&bare, 0, &static_ties()).is_err());
    let dir = run_dir("released_ring_unpaired_setup");
    let plan = RingPlan::for_arc(&sample_cell(), 0, &static_ties()).unwrap();
    let mut setup = RingSetup::for_plan(&plan, &kit(), IN_SLEW_S, LOAD_F).unwrap();
    setup.edges.clear();
    std::fs::write(dir.join("ring.v"), write_ring(&plan)).unwrap();
    let e = sta_ring_with(&no_sta, &setup, &sample_lib(), &dir.join("ring.v"), None, &dir).unwrap_err().to_string();
    assert!(e.contains("no edge to time"), "{e}");
}

/// The SDF writer gives exactly the edges the arc holds: a value for an
/// edge whose tables the arc lacks, or none for one it holds, is refused.
#[test]
fn the_sdf_holds_exactly_the_edges_of_the_arc() {
    let rise_only = without_edge(Edge::Fall);
    let full = RingDelays::from(&sample_delays());
    assert!(write_ring_sdf(&rise_only, "u_pad", &full, "napin_ring").is_err());
    let mut one = full.clone();
    one.edges.remove(&Edge::Fall);
    assert!(write_ring_sdf(&sample_cell(), "u_pad", &one, "napin_ring").is_err());
    let text = write_ring_sdf(&rise_only, "u_pad", &one, "napin_ring").unwrap();
    let io = read_iopaths(Path::new("ring.sdf"), &text).unwrap();
    assert!(io[0].rise_s.is_some() && io[0].fall_s.is_none(), "{text}");
    assert!(one.both().is_err(), "one edge is not a Verilog model's delays");
    // two empty values do not read back
    let io_line = text.lines().find(|l| l.contains("(IOPATH")).unwrap();
    let start = io_line.find("OUT PAD ").unwrap() + "OUT PAD ".len();
    let bad = text.replacen(io_line, &format!("{}() ()))", &io_line[..start]), 1);
    assert!(read_iopaths(Path::new("ring.sdf"), &bad).is_err(), "{bad}");
}

/// check-tools' tally: a check not run is counted apart and printed with
/// its reason; it never counts as a pass and does not make the exit code 1;
/// a failure does.
#[test]
fn a_check_not_run_is_counted_apart_and_does_not_fail_the_command() {
    let o = |n: &str, s: Status| Outcome { name: n.into(), status: s };
    let out = vec![
        o("plain a: read", Status::Pass("fine".into())),
        o("plain a: ring through the pad, released library", Status::NotRun("the released library holds the cell but no arc".into())),
        o("plain b: Yosys synthesis with the released library", Status::NotRun("no cell".into())),
    ];
    let (lines, count, code) = report_lines(&out, &["a note".to_string()]);
    assert_eq!(code, 0);
    assert_eq!(count, "1 passed, 0 failed, 2 not run (each on the unmet list)");
    assert!(lines.contains(&"NOT RUN plain a: ring through the pad, released library: the released library holds the cell but no arc".to_string()), "{lines:?}");
    assert_eq!(lines.iter().filter(|l| l.starts_with("PASS ")).count(), 1);
    assert!(lines.contains(&"NOTE a note".to_string()));
    let mut with_fail = out.clone();
    with_fail.push(o("extracted a: ring", Status::Fail("no path".into())));
    let (lines, count, code) = report_lines(&with_fail, &[]);
    assert_eq!(code, 1);
    assert_eq!(count, "1 passed, 1 failed, 2 not run (each on the unmet list)");
    assert!(lines.contains(&"FAIL extracted a: ring: no path".to_string()));
    // nothing but not-run checks: nothing passed
    let (_, count, code) = report_lines(&out[1..], &[]);
    assert_eq!((count.as_str(), code), ("0 passed, 0 failed, 2 not run (each on the unmet list)", 0));
}

#[test]
fn a_released_cell_with_both_edges_is_timed_on_both_with_no_reason() {
    let cell = sample_cell();
    let d = released_ring(Some(&cell), &cell, &[], &[]);
    let ReleasedRing::Time { edges, reason, .. } = &d else { panic!("{d:?}") };
    assert_eq!(edges, &vec![Edge::Rise, Edge::Fall]);
    assert!(reason.is_empty() && d.reason().is_none() && d.unmet_row().is_none());
    // one edge missing with no failing verdict behind it fails
    let half = without_edge(Edge::Fall);
    match released_ring(Some(&half), &cell, &[], &[]) {
        ReleasedRing::Fail(r) => assert!(r.contains("lacks cell_fall and fall_transition") && r.contains("no failing verdict"), "{r}"),
        other => panic!("{other:?}"),
    }
    // a failing verdict on the other edge does not explain it
    assert!(matches!(released_ring(Some(&half), &cell, &rise_missed(), &[]), ReleasedRing::Fail(_)));
}
