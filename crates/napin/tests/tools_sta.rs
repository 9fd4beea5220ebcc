//! OpenSTA checks, run with the real `sta`. A missing `sta` fails these
//! tests; nothing is skipped.
mod tools_common;
use napin::checks::sta::{liberty_verdict, ring_delays, sdf_verdict, sta_read, sta_read_with, sta_ring, sta_ring_with, RingSetup};
use napin::checks::Tools;
use napin::model::Edge;
use napin::sdf::{read_iopaths, write_ring_sdf, SDF_DECIMALS};
use napin::sdf::RingDelays;
use napin::verilog::{write_ring, Literal, RingPlan};
use std::path::{Path, PathBuf};
use tools_common::*;

const IN_SLEW_S: f64 = 0.1e-9;
const LOAD_F: f64 = 10e-12;
/// Liberty verdict tolerance for the sample: its tables are the same
/// numbers in pad_sample.lib and pad_sample_model.json, so only OpenSTA's
/// 6-digit print and single-precision storage separate them.
const LIB_TOL_S: f64 = 5e-15;

fn ring(dir: &Path, ties: &[Literal]) -> (PathBuf, RingSetup) {
    let cell = sample_cell();
    let plan = RingPlan::for_arc(&cell, 0, ties).unwrap();
    let v = dir.join("ring.v");
    std::fs::write(&v, write_ring(&plan)).unwrap();
    let setup = RingSetup::for_plan(&plan, &kit(), IN_SLEW_S, LOAD_F).unwrap();
    (v, setup)
}

/// The ring timed from the Liberty alone, then the SDF napin computes from
/// that report, written to `dir/ring.sdf`.
fn sdf_for_ring(dir: &Path, setup: &RingSetup, ring_v: &Path) -> (RingDelays, PathBuf) {
    let cell = sample_cell();
    let lib_report = sta_ring(setup, &sample_lib(), ring_v, None, dir).unwrap();
    let d = ring_delays(&cell, 0, &lib_report).unwrap();
    let sdf = dir.join("ring.sdf");
    std::fs::write(&sdf, write_ring_sdf(&cell, &setup.pad_inst, &d, "napin_ring").unwrap()).unwrap();
    (d, sdf)
}

#[test]
fn sta_reads_the_sample_pad_and_the_kit_core_library() {
    let dir = run_dir("sta_read_ok");
    let hd = kit().hd_tt_liberty().unwrap();
    let r = sta_read(&[sample_lib(), hd.clone()], &dir).unwrap();
    assert_eq!(r.libs.len(), 2);
    assert_eq!(r.libs[0].library, "napin_sample_pad");
    assert_eq!(r.libs[0].cells, 1);
    assert_eq!(r.libs[1].path, hd);
    assert!(r.libs[1].cells > 100);
    assert!(dir.join("sta_read.stdout").is_file() && dir.join("sta_read.tcl").is_file());
}

#[test]
fn sta_read_fails_on_a_liberty_syntax_error() {
    let dir = run_dir("sta_read_syntax");
    // drop the closing brace of the first pg_pin group
    let bad = patched_lib(&dir, "bad.lib", "pg_type : \"primary_power\"; }", "pg_type : \"primary_power\";");
    let e = sta_read(&[bad], &dir).unwrap_err();
    assert!(e.to_string().contains("syntax error"), "{e}");
}

#[test]
fn sta_read_fails_on_a_liberty_that_opensta_warns_about() {
    // each of these makes OpenSTA print a numbered warning, and only that
    for (name, from, to) in [
        ("related.lib", "related_pin : \"OUT\";", "related_pin : \"NOPE\";"),
        ("when.lib", "when : \"!OE_N", "when : \"!NOPE_N"),
        ("template.lib", "cell_rise (\"napin_del_4_4\")", "cell_rise (\"napin_no_template\")"),
        ("fanout.lib", "default_fanout_load : 1.0;", "default_fanout_load : 0.0;"),
    ] {
        let dir = run_dir(&format!("sta_read_warn_{name}"));
        let bad = patched_lib(&dir, name, from, to);
        let e = sta_read(&[bad], &dir).unwrap_err();
        assert!(e.to_string().contains("Warning"), "{name}: {e}");
    }
}

/// OpenSTA 3.1, as run here, reads a Liberty attribute it does not know
/// without any message, so this check cannot catch one. The test pins that
/// behaviour: if a later OpenSTA warns, it fails and the gap can be closed.
#[test]
fn an_unknown_liberty_attribute_is_not_reported_by_opensta() {
    let dir = run_dir("sta_read_unknown_attr");
    let odd = patched_lib(&dir, "odd.lib", "area : 1000.0;", "area : 1000.0; napin_no_such_attribute : 1;");
    sta_read(&[odd], &dir).unwrap();
}

#[test]
fn sta_read_fails_on_a_missing_file_no_file_or_no_sta() {
    let dir = run_dir("sta_read_missing");
    assert!(sta_read(&[dir.join("absent.lib")], &dir).is_err());
    assert!(sta_read(&[], &dir).is_err());
    let tools = Tools { path: Some(empty_path_dir("sta_read").into_os_string()), ..Tools::default() };
    let e = sta_read_with(&tools, &[sample_lib()], &dir).unwrap_err();
    assert!(e.to_string().contains("not found"), "{e}");
}

#[test]
fn ring_with_napin_sdf_reports_the_sdf_delay_on_both_edges() {
    let dir = run_dir("sta_ring_ok");
    let cell = sample_cell();
    let (ring_v, setup) = ring(&dir, &static_ties());
    let lib_report = sta_ring(&setup, &sample_lib(), &ring_v, None, &dir).unwrap();
    liberty_verdict(&lib_report, &cell, 0, LIB_TOL_S).unwrap().require().unwrap();
    // the ring's own operating point: total load = set_load + PAD's capacitance
    let r = &lib_report.liberty[&Edge::Rise];
    assert!((r.total_cap_f - 12e-12).abs() < 1e-17, "{:e}", r.total_cap_f);
    assert!(r.input_transition_s > 0.0);

    let (d, sdf) = sdf_for_ring(&dir, &setup, &ring_v);
    let report = sta_ring(&setup, &sample_lib(), &ring_v, Some(&sdf), &dir).unwrap();
    let v = sdf_verdict(&report, &d, SDF_DECIMALS).unwrap();
    v.require().unwrap();
    // the delay OpenSTA reports is the one printed in the SDF
    let text = std::fs::read_to_string(&sdf).unwrap();
    let io = read_iopaths(&sdf, &text).unwrap();
    assert_eq!(io.len(), 1);
    assert!((report.pad_delay_s(Edge::Rise).unwrap() - io[0].rise_s.unwrap()[1]).abs() < 1.5e-15);
    assert!((report.pad_delay_s(Edge::Fall).unwrap() - io[0].fall_s.unwrap()[1]).abs() < 1.5e-15);
    // OpenSTA marked the pad arc annotated, on both edges
    let ann = report.annotated.as_ref().unwrap();
    assert!(ann.values().all(|e| e.annotated_s.is_some()) && ann.len() == 2);
    // napin's SDF holds its tables read at OpenSTA's own transition and load,
    // so it agrees with OpenSTA's Liberty-only delay (to 1 fs each side of
    // rounding); an_sdf_value_other_than_the_expected_one_fails_on_that_edge
    // shows that OpenSTA takes the SDF's value
    for e in [Edge::Rise, Edge::Fall] {
        assert!((report.pad_delay_s(e).unwrap() - lib_report.pad_delay_s(e).unwrap()).abs() < 2e-15);
    }
    assert!(dir.join("sta_ring_sdf.stdout").is_file() && dir.join("sta_ring_lib.stdout").is_file());
}

/// Shows that OpenSTA takes the pad delay from the SDF. The SDF written
/// for the ring holds a value other than the one the check
/// expects: once per edge and per side, just past the verdict's tolerance
/// (5 fs) and well past it (1 ps). The other edge still passes.
#[test]
fn an_sdf_value_other_than_the_expected_one_fails_on_that_edge() {
    let cell = sample_cell();
    let base = run_dir("sta_ring_differs_base");
    let (ring_v, setup) = ring(&base, &static_ties());
    let (d, _) = sdf_for_ring(&base, &setup, &ring_v);
    for (k, (edge, off)) in [(Edge::Rise, 5e-15), (Edge::Rise, -5e-15), (Edge::Fall, 5e-15), (Edge::Fall, -5e-15), (Edge::Rise, 1e-12), (Edge::Fall, -1e-12)]
        .into_iter()
        .enumerate()
    {
        let dir = run_dir(&format!("sta_ring_differs_{k}"));
        let mut wrong = d.clone();
        wrong.edges.get_mut(&edge).unwrap().delay_s += off;
        let sdf = dir.join("ring.sdf");
        std::fs::write(&sdf, write_ring_sdf(&cell, &setup.pad_inst, &wrong, "napin_ring").unwrap()).unwrap();
        let report = sta_ring(&setup, &sample_lib(), &ring_v, Some(&sdf), &dir).unwrap();
        let v = sdf_verdict(&report, &d, SDF_DECIMALS).unwrap();
        assert!(!v.pass(), "{edge:?} {off:e}: {v:?}");
        for e in &v.edges {
            assert_eq!(e.pass, e.edge != edge, "{edge:?} {off:e}: {e:?}");
        }
        assert!(v.require().is_err());
    }
}

/// The Liberty verdict has the same single-edge cases: the model's table
/// shifted by 1 ps on one edge fails that edge only.
#[test]
fn a_model_table_other_than_the_liberty_fails_the_liberty_verdict_on_that_edge() {
    let dir = run_dir("sta_ring_lib_differs");
    let (ring_v, setup) = ring(&dir, &static_ties());
    let report = sta_ring(&setup, &sample_lib(), &ring_v, None, &dir).unwrap();
    for edge in [Edge::Rise, Edge::Fall] {
        for off in [1e-12, -1e-12] {
            let mut cell = sample_cell();
            let arc = &mut cell.arcs[0];
            let t = match edge {
                Edge::Rise => arc.cell_rise.as_mut().unwrap(),
                Edge::Fall => arc.cell_fall.as_mut().unwrap(),
            };
            *t = t.map(|v| v + off);
            let v = liberty_verdict(&report, &cell, 0, LIB_TOL_S).unwrap();
            for e in &v.edges {
                assert_eq!(e.pass, e.edge != edge, "{edge:?} {off:e}: {e:?}");
            }
        }
    }
}

#[test]
fn an_sdf_cond_that_matches_no_liberty_arc_fails() {
    let dir = run_dir("sta_ring_cond");
    let (ring_v, setup) = ring(&dir, &static_ties());
    let (_, sdf) = sdf_for_ring(&dir, &setup, &ring_v);
    let text = std::fs::read_to_string(&sdf).unwrap();
    let bad = dir.join("bad_cond.sdf");
    std::fs::write(&bad, text.replacen("SLOW==1'b0", "SLOW==1'b1", 1)).unwrap();
    let e = sta_ring(&setup, &sample_lib(), &ring_v, Some(&bad), &dir).unwrap_err();
    assert!(e.to_string().contains("Warning 191") && e.to_string().contains("IOPATH OUT -> PAD not found"), "{e}");
}

#[test]
fn a_garbled_or_missing_sdf_fails() {
    let dir = run_dir("sta_ring_garbled_sdf");
    let (ring_v, setup) = ring(&dir, &static_ties());
    let (_, sdf) = sdf_for_ring(&dir, &setup, &ring_v);
    let text = std::fs::read_to_string(&sdf).unwrap();
    let bad = dir.join("garbled.sdf");
    std::fs::write(&bad, text.replacen("(IOPATH", "(IOPATH (", 1)).unwrap();
    let e = sta_ring(&setup, &sample_lib(), &ring_v, Some(&bad), &dir).unwrap_err();
    assert!(e.to_string().contains("syntax error"), "{e}");
    let cut = dir.join("cut.sdf");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    let e = sta_ring(&setup, &sample_lib(), &ring_v, Some(&cut), &dir).unwrap_err();
    assert!(e.to_string().contains("syntax error"), "{e}");
    let e = sta_ring(&setup, &sample_lib(), &ring_v, Some(&dir.join("absent.sdf")), &dir).unwrap_err();
    assert!(e.to_string().contains("does not exist"), "{e}");
}

/// A ring whose ties contradict the arc's `when`: OpenSTA disables the arc
/// and finds no path, which is an error, not a zero delay.
#[test]
fn a_ring_that_does_not_meet_the_arc_condition_fails() {
    let dir = run_dir("sta_ring_when");
    let (ring_v, setup) = ring(&dir, &static_ties());
    let text = std::fs::read_to_string(&ring_v).unwrap();
    assert!(text.contains(".SLOW(1'b0)"), "{text}");
    let bad = dir.join("ring_slow.v");
    std::fs::write(&bad, text.replace(".SLOW(1'b0)", ".SLOW(1'b1)")).unwrap();
    let e = sta_ring(&setup, &sample_lib(), &bad, None, &dir).unwrap_err();
    assert!(e.to_string().contains("found no path"), "{e}");
}

#[test]
fn a_missing_ring_netlist_fails() {
    let dir = run_dir("sta_ring_no_netlist");
    let (_, setup) = ring(&dir, &static_ties());
    let e = sta_ring(&setup, &sample_lib(), &dir.join("absent.v"), None, &dir).unwrap_err();
    assert!(e.to_string().contains("ring netlist") && e.to_string().contains("does not exist"), "{e}");
    // a netlist that exists but names another top module
    let other = dir.join("other.v");
    std::fs::write(&other, "module other_top (a); input a; endmodule\n").unwrap();
    let e = sta_ring(&setup, &sample_lib(), &other, None, &dir).unwrap_err();
    assert!(e.to_string().contains("napin_ring is not a verilog module"), "{e}");
}

#[test]
fn a_pad_liberty_that_opensta_warns_about_fails_the_ring() {
    let dir = run_dir("sta_ring_lib_warn");
    let (ring_v, setup) = ring(&dir, &static_ties());
    let bad = patched_lib(&dir, "bad.lib", "when : \"!OE_N", "when : \"!NOPE_N");
    let e = sta_ring(&setup, &bad, &ring_v, None, &dir).unwrap_err();
    assert!(e.to_string().contains("Warning 1130"), "{e}");
    // a table value that is not a number, a row one value short
    let garbled = patched_lib(&dir, "garbled.lib", "values (\"1.5335", "values (\"1.53x35");
    let e = sta_ring(&setup, &garbled, &ring_v, None, &dir).unwrap_err();
    assert!(e.to_string().contains("is not a float"), "{e}");
    let short = patched_lib(&dir, "short.lib", "\"1.5335, 1.6236, 2.1040, 4.5060\"", "\"1.5335, 1.6236, 2.1040\"");
    let e = sta_ring(&setup, &short, &ring_v, None, &dir).unwrap_err();
    assert!(e.to_string().contains("3 columns but axis has 4"), "{e}");
}

#[test]
fn a_path_without_sta_fails_the_ring() {
    let dir = run_dir("sta_ring_no_sta");
    let (ring_v, setup) = ring(&dir, &static_ties());
    let tools = Tools { path: Some(empty_path_dir("sta_ring").into_os_string()), ..Tools::default() };
    let e = sta_ring_with(&tools, &setup, &sample_lib(), &ring_v, None, &dir).unwrap_err();
    assert!(e.to_string().contains("not found"), "{e}");
}

/// The log parser on a real log of this run, then on copies garbled one way
/// each: every one must fail.
#[test]
fn a_garbled_ring_log_fails_to_parse() {
    use napin::checks::sta::parse_ring_log;
    let dir = run_dir("sta_ring_log_garbled");
    let (ring_v, setup) = ring(&dir, &static_ties());
    let (_, sdf) = sdf_for_ring(&dir, &setup, &ring_v);
    let report = sta_ring(&setup, &sample_lib(), &ring_v, Some(&sdf), &dir).unwrap();
    let log = report.log_path.clone();
    let text = report.raw_log.clone();
    parse_ring_log(&setup, true, &text, &log).unwrap();
    // the first line of path-rise's row for the pad pin
    let pad_row = text.lines().find(|l| l.contains("u_pad/PAD (sky130_fd_io__top_gpiov2)")).unwrap().to_string();
    let delay = text.lines().find(|l| l.starts_with("Delay = ")).unwrap().to_string();
    let cases: Vec<(&str, String)> = vec![
        ("no end line", text.replace("napin-end\n", "")),
        ("no dcalc-sdf section", text.replace("napin-section: dcalc-sdf\n", "")),
        ("no units section", text.replace("napin-section: units\n", "")),
        ("a delay that is not a number", text.replacen(&delay, "Delay = 2.2x3", 1)),
        ("an unknown line in a dcalc block", text.replacen(&delay, &format!("{delay}\nsomething else"), 1)),
        ("a pad row value that is not a number", text.replacen(&pad_row, &pad_row.replacen("12.000000", "12.0?0000", 1), 1)),
        ("a pad row with a value missing", text.replacen(&pad_row, &pad_row.replacen("12.000000", "", 1), 1)),
        ("a time unit other than ns", text.replacen(" time 1ns", " time 1ps", 1)),
        ("no annotated arc", text.replace(" delay              u_pad/OUT -> u_pad/PAD", " delay              u_pad/OUT -> u_pad/IN")),
        ("no path", text.replacen("Startpoint: core_in", "No paths found.\nStartpoint: core_in", 1)),
        ("a path delay that is not report_dcalc's", {
            let toks: Vec<&str> = pad_row.split_whitespace().collect();
            text.replacen(&pad_row, &pad_row.replacen(toks[2], "9.999999", 1), 1)
        }),
    ];
    for (what, bad) in cases {
        assert_ne!(bad, text, "{what}: the garbling changed nothing");
        assert!(parse_ring_log(&setup, true, &bad, &log).is_err(), "{what} was accepted");
    }
    // a log without an SDF read, parsed as if one had been read
    let lib_only = sta_ring(&setup, &sample_lib(), &ring_v, None, &dir).unwrap();
    assert!(parse_ring_log(&setup, true, &lib_only.raw_log, &lib_only.log_path).is_err());
}

#[test]
fn the_whole_ring_check_passes_on_the_sample() {
    use napin::checks::sta::ring_check;
    let dir = run_dir("sta_ring_check");
    let c = ring_check(&Tools::default(), &kit(), &sample_cell(), 0, &sample_lib(), &static_ties(), IN_SLEW_S, LOAD_F, LIB_TOL_S, &dir)
        .unwrap();
    c.require().unwrap();
    assert!(c.ring_v.is_file() && c.sdf.is_file());
    // a missing pad Liberty stops it
    assert!(ring_check(&Tools::default(), &kit(), &sample_cell(), 0, &dir.join("absent.lib"), &static_ties(), IN_SLEW_S, LOAD_F, LIB_TOL_S, &dir).is_err());
}
