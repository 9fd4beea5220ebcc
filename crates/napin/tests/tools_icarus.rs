//! Icarus check, run with the real `iverilog` and `vvp`. A missing tool
//! fails these tests; nothing is skipped.
mod tools_common;
use napin::checks::icarus::{
    function_states, icarus_functions, icarus_run_model, icarus_specify, icarus_specify_with, icarus_verdict, parse_states, parse_vvp,
    ICARUS_TOL_S,
};
use napin::checks::Tools;
use napin::model::Edge;
use napin::verilog::write_pad_model;
use std::path::Path;
use tools_common::*;

#[test]
fn the_model_reproduces_the_liberty_delays() {
    let cell = sample_cell();
    let d = sample_delays();
    let dir = run_dir("icarus_ok");
    let r = icarus_specify(&cell, &d, &dir).unwrap();
    let v = icarus_verdict(&r, &cell, &d).unwrap();
    v.require().unwrap();
    // Icarus runs at 1 fs; the delays come back to that step
    assert!((r.rise_s - d.rise_s).abs() < 1.5e-15, "{} {}", r.rise_s, d.rise_s);
    assert!((r.fall_s - d.fall_s).abs() < 1.5e-15, "{} {}", r.fall_s, d.fall_s);
    assert!((d.rise_s - d.fall_s).abs() > 100.0 * ICARUS_TOL_S, "the sample's rise and fall must differ");
    for f in ["pad_model.v", "napin_tb.v", "vvp.stdout", "iverilog.stdout", "states_tb.v", "vvp_states.stdout"] {
        assert!(dir.join(f).is_file(), "{f}");
    }
    // the functions check ran on the same model and found it faithful
    let f = r.functions.as_ref().expect("icarus_specify runs the functions check");
    assert!(f.mismatches.is_empty(), "{:?}", f.mismatches);
    assert_eq!(f.states, function_states(&cell, &d).unwrap().len());
}

/// The states reader refuses garbled vvp output: a real output of the
/// functions check, garbled.
#[test]
fn garbled_states_output_fails() {
    let cell = sample_cell();
    let d = sample_delays();
    let model = write_pad_model(&cell, &d).unwrap();
    let f = icarus_functions(&Tools::default(), &cell, &d, &model, &run_dir("icarus_states_for_garbling")).unwrap();
    let good = f.run.raw_log.clone();
    let watched = f.run.watched.clone();
    let n = f.states;
    let log = Path::new("vvp_states.stdout");
    parse_states(&good, log, &watched, n).unwrap();
    let level_line = good.lines().find(|l| l.starts_with("napin-level 3 PAD ")).unwrap().to_string();
    let edge_line = good.lines().find(|l| l.starts_with("napin-edge PAD ")).unwrap().to_string();
    let cases: Vec<(&str, String)> = vec![
        ("no end line", good.replace("napin-end\n", "")),
        ("a level line missing", good.replacen(&format!("{level_line}\n"), "", 1)),
        ("a level that is not 0, 1, x or z", good.replacen(&level_line, &format!("{}q", &level_line[..level_line.len() - 1]), 1)),
        ("a level of an unknown pin", good.replacen(&level_line, &level_line.replace(" PAD ", " NAPIN_NONE "), 1)),
        ("a state out of order", good.replacen(&level_line, &level_line.replace("level 3 ", "level 7 "), 1)),
        ("an edge time with 3 decimals", good.replacen(&edge_line, &edge_line[..edge_line.len() - 3], 1)),
        ("an unknown line", good.replacen("napin-end", "VCD info: dumpfile\nnapin-end", 1)),
        ("text after the end", good.replacen("napin-end", "napin-end\nnapin-level 0 PAD 1", 1)),
        ("empty", String::new()),
    ];
    for (what, bad) in cases {
        assert_ne!(bad, good, "{what}: the garbling changed nothing");
        assert!(parse_states(&bad, log, &watched, n).is_err(), "{what} was accepted");
    }
    // one state fewer than asked for
    assert!(parse_states(&good, log, &watched, n + 1).is_err());
}

/// Delays written into the model off the Liberty values by `rise_off` and
/// `fall_off`: the verdict per edge.
fn verdict_with_offsets(name: &str, rise_off: f64, fall_off: f64) -> Vec<(Edge, bool)> {
    let cell = sample_cell();
    let d = sample_delays();
    let mut written = d.clone();
    written.rise_s += rise_off;
    written.fall_s += fall_off;
    let r = icarus_specify(&cell, &written, &run_dir(name)).unwrap();
    // the verdict compares with the Liberty values at d's point
    icarus_verdict(&r, &cell, &d).unwrap().edges.iter().map(|e| (e.edge, e.pass)).collect()
}

#[test]
fn a_delay_1p5_ps_off_fails_on_that_edge_and_0p5_ps_off_passes() {
    let cases = [
        ("icarus_rise_p15", 1.5e-12, 0.0, [false, true]),
        ("icarus_rise_m15", -1.5e-12, 0.0, [false, true]),
        ("icarus_fall_p15", 0.0, 1.5e-12, [true, false]),
        ("icarus_fall_m15", 0.0, -1.5e-12, [true, false]),
        ("icarus_rise_p05", 0.5e-12, 0.0, [true, true]),
        ("icarus_rise_m05", -0.5e-12, 0.0, [true, true]),
        ("icarus_fall_p05", 0.0, 0.5e-12, [true, true]),
        ("icarus_fall_m05", 0.0, -0.5e-12, [true, true]),
    ];
    for (name, ro, fo, want) in cases {
        let got = verdict_with_offsets(name, ro, fo);
        assert_eq!(got, vec![(Edge::Rise, want[0]), (Edge::Fall, want[1])], "{name}");
    }
}

/// A model whose specify path has rise and fall swapped (a planted fault in
/// the model text, not a switch in napin) fails on both edges.
#[test]
fn a_model_with_rise_and_fall_swapped_fails() {
    let cell = sample_cell();
    let d = sample_delays();
    let good = write_pad_model(&cell, &d).unwrap();
    let pair = format!("({}, {})", napin::verilog::ns6(d.rise_s), napin::verilog::ns6(d.fall_s));
    let swapped_pair = format!("({}, {})", napin::verilog::ns6(d.fall_s), napin::verilog::ns6(d.rise_s));
    assert!(good.contains(&pair), "{good}");
    let swapped = good.replace(&pair, &swapped_pair);
    let r = icarus_run_model(&Tools::default(), &cell, &d, &swapped, &run_dir("icarus_swapped")).unwrap();
    let v = icarus_verdict(&r, &cell, &d).unwrap();
    assert!(!v.pass());
    assert!(v.edges.iter().all(|e| !e.pass), "{v:?}");
    assert!(v.require().is_err());
}

/// A model whose specify condition is not the arc's (SLOW held high in the
/// path condition): the testbench meets the arc's condition, so the path
/// delay does not apply and the verdict fails.
#[test]
fn a_model_whose_path_condition_is_not_the_arcs_fails() {
    let cell = sample_cell();
    let d = sample_delays();
    let good = write_pad_model(&cell, &d).unwrap();
    // only the specify path's condition: the drive condition stays the arc's
    let path = good.lines().find(|l| l.trim_start().starts_with("if (")).unwrap();
    assert!(path.contains("(SLOW == 1'b0)"));
    let bad = good.replace(path, &path.replace("(SLOW == 1'b0)", "(SLOW == 1'b1)"));
    assert_eq!(bad.matches("(SLOW == 1'b1)").count(), 1);
    let r = icarus_run_model(&Tools::default(), &cell, &d, &bad, &run_dir("icarus_cond")).unwrap();
    assert!(!icarus_verdict(&r, &cell, &d).unwrap().pass());
}

#[test]
fn a_path_without_iverilog_fails() {
    let dir = run_dir("icarus_no_tools");
    let tools = Tools { path: Some(empty_path_dir("icarus").into_os_string()), ..Tools::default() };
    let e = icarus_specify_with(&tools, &sample_cell(), &sample_delays(), &dir).unwrap_err();
    assert!(e.to_string().contains("iverilog") && e.to_string().contains("not found"), "{e}");
    // an emptied PATH
    let tools = Tools { path: Some("".into()), ..Tools::default() };
    assert!(icarus_specify_with(&tools, &sample_cell(), &sample_delays(), &dir).is_err());
}

fn which(tool: &str) -> std::path::PathBuf {
    let path = std::env::var_os("PATH").unwrap();
    std::env::split_paths(&path).map(|d| d.join(tool)).find(|p| p.is_file()).unwrap_or_else(|| panic!("{tool} not on PATH"))
}

/// A PATH holding the real iverilog and a stand-in vvp that prints `out`.
fn fake_vvp_path(name: &str, out: &str) -> std::ffi::OsString {
    let bin = run_dir(&format!("{name}-bin"));
    std::os::unix::fs::symlink(which("iverilog"), bin.join("iverilog")).unwrap();
    let script = bin.join("vvp");
    std::fs::write(&script, format!("#!/bin/sh\ncat <<'NAPIN_EOF'\n{out}NAPIN_EOF\n")).unwrap();
    use std::os::unix::fs::PermissionsExt;
    std::fs::set_permissions(&script, std::fs::Permissions::from_mode(0o755)).unwrap();
    bin.into_os_string()
}

#[test]
fn garbled_vvp_output_fails() {
    let cell = sample_cell();
    let d = sample_delays();
    // a real output of this check, to garble
    let ok = icarus_specify(&cell, &d, &run_dir("icarus_for_garbling")).unwrap();
    let good = ok.raw_log.clone();
    let late: Vec<&str> = good.lines().filter(|l| l.starts_with("napin-edge")).collect();
    let last_pad = *late.last().unwrap();
    let cases: Vec<(&str, String)> = vec![
        ("no end line", good.replace("napin-end\n", "")),
        ("a time that is not a number", good.replacen(last_pad, &last_pad.replace('.', "x"), 1)),
        ("a time with 3 decimals", good.replacen(last_pad, &last_pad[..last_pad.len() - 3], 1)),
        ("an x on the output", good.replacen(last_pad, &last_pad.replacen(" 0 ", " x ", 1), 1)),
        ("an output edge missing", good.replacen(&format!("{last_pad}\n"), "", 1)),
        ("an unknown line", good.replacen("napin-end", "VCD info: dumpfile\nnapin-end", 1)),
        ("empty", String::new()),
    ];
    for (k, (what, bad)) in cases.into_iter().enumerate() {
        assert_ne!(bad, good, "{what}: the garbling changed nothing");
        let tools = Tools { path: Some(fake_vvp_path(&format!("icarus_garbled_{k}"), &bad)), ..Tools::default() };
        let r = icarus_specify_with(&tools, &cell, &d, &run_dir(&format!("icarus_garbled_{k}")));
        match r {
            Ok(r) => panic!("{what} was accepted: {} {}", r.rise_s, r.fall_s),
            // the error is about vvp's output, not an earlier step
            Err(e) => assert!(e.to_string().contains("vvp.stdout"), "{what}: {e}"),
        }
    }
    // the parser alone, on the same real output, accepts it
    let period = {
        let tb = std::fs::read_to_string(&ok.testbench).unwrap();
        let l = tb.lines().find(|l| l.trim_start().starts_with('#')).unwrap().trim().to_string();
        l[1..l.find(' ').unwrap()].parse::<f64>().unwrap()
    };
    parse_vvp(&good, Path::new("vvp.stdout"), "OUT", "PAD", period).unwrap();
}
