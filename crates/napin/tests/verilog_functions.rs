//! The Verilog model follows the cell's Liberty functions, run with the
//! real `iverilog` and `vvp` (a missing tool fails these tests). The kit's
//! functions of sky130_fd_io__top_gpiov2 (tt Liberty) are
//!   IN, IN_H : "(PAD&!INP_DIS)"   PAD : "(OUT)", three_state "OE_N"
//!   TIE_HI_ESD : "1"              TIE_LO_ESD : "0"
//! and the levels the tests below expect are written from those texts, not
//! computed by napin.
mod tools_common;
use napin::checks::icarus::{function_states, icarus_functions, icarus_run_model, icarus_states, icarus_verdict, StatesRun, TbState};
use napin::checks::Tools;
use napin::model::CellModel;
use napin::verilog::{write_pad_model, Level, SpecifyDelays};
use tools_common::*;


/// Hold of each state: ten times the longer delay in whole ns, plus 10 ns.
fn hold_ns(d: &SpecifyDelays) -> f64 {
    10.0 * (d.rise_s.max(d.fall_s) * 1e9).ceil() + 10.0
}

fn run(name: &str, cell: &CellModel, d: &SpecifyDelays, model: &str, states: &[TbState]) -> StatesRun {
    icarus_states(&Tools::default(), cell, model, states, hold_ns(d), &run_dir(name)).unwrap_or_else(|e| panic!("{e}"))
}

const DM: [&str; 3] = ["DM[2]", "DM[1]", "DM[0]"];

/// Inputs: OE_N, DM as a 3-bit value, SLOW, INP_DIS, OUT.
fn pins(oe_n: bool, dm: u8, slow: bool, inp_dis: bool, out: bool) -> Vec<(&'static str, bool)> {
    let mut v = vec![("OE_N", oe_n), ("SLOW", slow), ("INP_DIS", inp_dis), ("OUT", out)];
    for (i, b) in DM.iter().enumerate() {
        v.push((b, dm >> (2 - i) & 1 == 1));
    }
    v
}

#[test]
fn the_sample_carries_the_kit_functions() {
    let kit = kit_interface_cell();
    let sample = sample_cell();
    for p in kit.signal_pins() {
        let s = sample.signal_pins().find(|q| q.name == p.name).unwrap_or_else(|| panic!("{} missing from the sample", p.name));
        assert_eq!((&s.function, &s.three_state), (&p.function, &p.three_state), "{}", p.name);
    }
    let f = |n: &str| kit.signal_pins().find(|p| p.name == n).unwrap().clone();
    assert_eq!(f("IN").function.as_deref(), Some("(PAD&!INP_DIS)"));
    assert_eq!(f("IN_H").function.as_deref(), Some("(PAD&!INP_DIS)"));
    assert_eq!((f("PAD").function.as_deref(), f("PAD").three_state.as_deref()), (Some("(OUT)"), Some("OE_N")));
}

/// PAD released by the model (OE_N=1) and driven by the testbench: IN and
/// IN_H follow PAD while INP_DIS is 0; while INP_DIS is 1 they hold the
/// function's value, 0, whatever PAD does (toggled, released, or x from
/// the model's own driver in an unmeasured mode).
#[test]
fn in_follows_pad_only_while_inp_dis_is_low() {
    for (name, cell) in [("verilog_in_sample", sample_cell()), ("verilog_in_kit", kit_interface_cell())] {
        let d = sample_delays();
        let model = write_pad_model(&cell, &d).unwrap();
        let states = [
            TbState::new("INP_DIS=0, PAD=0", &pins(true, 0b110, false, false, false), &[("PAD", false)]),
            TbState::new("INP_DIS=0, PAD=1", &pins(true, 0b110, false, false, false), &[("PAD", true)]),
            TbState::new("INP_DIS=0, PAD=0 again", &pins(true, 0b110, false, false, false), &[("PAD", false)]),
            TbState::new("INP_DIS=1, PAD=0", &pins(true, 0b110, false, true, false), &[("PAD", false)]),
            TbState::new("INP_DIS=1, PAD=1", &pins(true, 0b110, false, true, false), &[("PAD", true)]),
            TbState::new("INP_DIS=1, PAD=0", &pins(true, 0b110, false, true, false), &[("PAD", false)]),
            TbState::new("INP_DIS=1, PAD=1 again", &pins(true, 0b110, false, true, false), &[("PAD", true)]),
            TbState::new("INP_DIS=1, PAD released", &pins(true, 0b110, false, true, false), &[]),
            TbState::new("INP_DIS=1, unmeasured mode DM=100 driving x", &pins(false, 0b100, false, true, true), &[]),
            TbState::new("INP_DIS=0, PAD released", &pins(true, 0b110, false, false, false), &[]),
            TbState::new("INP_DIS=0, PAD=1", &pins(true, 0b110, false, false, false), &[("PAD", true)]),
        ];
        let r = run(name, &cell, &d, &model, &states);
        use Level::*;
        let want = [L0, L1, L0, L0, L0, L0, L0, L0, L0, X, L1];
        for (k, w) in want.iter().enumerate() {
            for o in ["IN", "IN_H"] {
                assert_eq!(r.level(k, o), *w, "{name}: {o} in state {k} ({})", states[k].label);
            }
        }
        // IN follows each PAD edge while INP_DIS=0, with no delay
        for k in [1, 2] {
            let e = r.edges_in(k, "IN");
            assert_eq!(e.len(), 1, "{name}: state {k}: {e:?}");
            assert!((e[0].1 - r.start_ns(k)).abs() < 1e-6, "{name}: {e:?}");
        }
        // while INP_DIS=1 IN does not move at all
        for k in 4..=8 {
            assert!(r.edges_in(k, "IN").is_empty(), "{name}: state {k} ({}): {:?}", states[k].label, r.edges_in(k, "IN"));
        }
        assert_eq!(r.level(4, "PAD"), L1, "{name}: the testbench drives PAD");
        assert_eq!(r.level(8, "PAD"), X, "{name}: the unmeasured mode drives x");
    }
}

/// PAD's driver: in the measured mode (OE_N=0, DM=110, SLOW=0) PAD follows
/// OUT after the specify delays; with OE_N=0 in any other DM value, or with
/// SLOW=1, PAD is x whatever OUT does; with OE_N=1 PAD is z.
#[test]
fn pad_drives_out_only_in_the_measured_mode() {
    for (name, cell) in [("verilog_pad_sample", sample_cell()), ("verilog_pad_kit", kit_interface_cell())] {
        let d = sample_delays();
        let model = write_pad_model(&cell, &d).unwrap();
        let mut states = vec![
            TbState::new("measured mode, OUT=0", &pins(false, 0b110, false, false, false), &[]),
            TbState::new("measured mode, OUT=1", &pins(false, 0b110, false, false, true), &[]),
            TbState::new("measured mode, OUT=0", &pins(false, 0b110, false, false, false), &[]),
        ];
        let unmeasured_from = states.len();
        for dm in [0b000u8, 0b001, 0b010, 0b011, 0b100, 0b101, 0b111] {
            for out in [true, false] {
                states.push(TbState::new(&format!("OE_N=0 DM={dm:03b} OUT={}", out as u8), &pins(false, dm, false, false, out), &[]));
            }
        }
        for out in [true, false] {
            states.push(TbState::new(&format!("OE_N=0 DM=110 SLOW=1 OUT={}", out as u8), &pins(false, 0b110, true, false, out), &[]));
        }
        let disabled_from = states.len();
        for dm in [0b110u8, 0b100, 0b000] {
            for out in [true, false] {
                states.push(TbState::new(&format!("OE_N=1 DM={dm:03b} OUT={}", out as u8), &pins(true, dm, false, false, out), &[]));
            }
        }
        let back = states.len();
        states.push(TbState::new("measured mode again, OUT=1", &pins(false, 0b110, false, false, true), &[]));
        let r = run(name, &cell, &d, &model, &states);
        use Level::*;
        // measured mode: PAD follows OUT after the specify delays
        assert_eq!([r.level(0, "PAD"), r.level(1, "PAD"), r.level(2, "PAD")], [L0, L1, L0], "{name}");
        for (k, lvl, delay_s) in [(1, L1, d.rise_s), (2, L0, d.fall_s)] {
            let e = r.edges_in(k, "PAD");
            assert_eq!(e.len(), 1, "{name}: state {k}: {e:?}");
            assert_eq!(e[0].0, lvl, "{name}");
            let got_ns = e[0].1 - r.start_ns(k);
            assert!((got_ns - delay_s * 1e9).abs() < 1.5e-6, "{name}: state {k}: PAD after {got_ns} ns, specify {} ns", delay_s * 1e9);
        }
        let (lr, lf) = d.liberty_values(&cell).unwrap();
        assert!((lr - d.rise_s).abs() < 1e-18 && (lf - d.fall_s).abs() < 1e-18);
        // every other enabled state: x, never OUT
        for k in unmeasured_from..disabled_from {
            assert_eq!(r.level(k, "PAD"), X, "{name}: {}", states[k].label);
            assert!(r.edges_in(k, "PAD").iter().all(|e| e.0 == X), "{name}: {}: {:?}", states[k].label, r.edges_in(k, "PAD"));
        }
        // the output disabled: z
        for k in disabled_from..back {
            assert_eq!(r.level(k, "PAD"), Z, "{name}: {}", states[k].label);
        }
        assert_eq!(r.level(back, "PAD"), L1, "{name}");
        // the ties and the pins with no function
        for k in 0..states.len() {
            assert_eq!((r.level(k, "TIE_HI_ESD"), r.level(k, "TIE_LO_ESD")), (L1, L0), "{name}");
            for p in ["AMUXBUS_A", "AMUXBUS_B", "PAD_A_NOESD_H", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H"] {
                assert_eq!(r.level(k, p), Z, "{name}: {p}");
            }
        }
    }
}

/// The functions check (part of `icarus_specify`) passes on the written
/// models, and the delay check still does.
#[test]
fn the_functions_check_passes_on_the_written_models() {
    for (name, cell) in [("verilog_fcheck_sample", sample_cell()), ("verilog_fcheck_kit", kit_interface_cell())] {
        let d = sample_delays();
        let model = write_pad_model(&cell, &d).unwrap();
        let dir = run_dir(name);
        std::fs::write(dir.join("sky130_fd_io__top_gpiov2.v"), &model).unwrap();
        let f = icarus_functions(&Tools::default(), &cell, &d, &model, &dir).unwrap();
        f.require().unwrap();
        // OE_N, DM[2:0], SLOW, OUT and INP_DIS combined, then PAD driven
        // from outside at 0 and 1 with INP_DIS at 0 and 1
        assert_eq!(f.states, 128 + 4, "{name}");
        assert_eq!(function_states(&cell, &d).unwrap().len(), f.states);
        let r = icarus_run_model(&Tools::default(), &cell, &d, &model, &dir).unwrap();
        icarus_verdict(&r, &cell, &d).unwrap().require().unwrap();
    }
}

/// Models that are not faithful, planted in the written text: the
/// functions check fails on each.
#[test]
fn the_functions_check_fails_on_unfaithful_models() {
    let cell = sample_cell();
    let d = sample_delays();
    let good = write_pad_model(&cell, &d).unwrap();
    let pad_line = "  assign PAD = napin_pad_off ? 1'bz : napin_pad_timed ? OUT : 1'bx;";
    assert!(good.contains(pad_line));
    for (k, (what, from, to)) in [
        ("IN a copy of PAD", "  assign IN = (PAD & ~INP_DIS);", "  assign IN = PAD;"),
        ("IN_H ignoring INP_DIS", "  assign IN_H = (PAD & ~INP_DIS);", "  assign IN_H = PAD;"),
        ("PAD released in the unmeasured modes", pad_line, "  assign PAD = (!napin_pad_off && napin_pad_timed) ? OUT : 1'bz;"),
        ("PAD a zero-delay copy of OUT in the unmeasured modes", pad_line, "  assign PAD = napin_pad_off ? 1'bz : OUT;"),
        ("PAD x while disabled", pad_line, "  assign PAD = napin_pad_timed ? OUT : 1'bx;"),
        ("TIE_LO_ESD high", "  assign TIE_LO_ESD = 1'b0;", "  assign TIE_LO_ESD = 1'b1;"),
    ]
    .into_iter()
    .enumerate()
    {
        assert!(good.contains(from), "{what}");
        let bad = good.replace(from, to);
        let f = icarus_functions(&Tools::default(), &cell, &d, &bad, &run_dir(&format!("verilog_fcheck_bad_{k}"))).unwrap();
        assert!(f.require().is_err(), "{what} passed");
    }
}
