//! The independent reference (`src/reference/`) against napin's own
//! measurement code: it names none of it; its time grid is at least twice
//! as fine as napin's decks (compared with napin's constants here, which
//! the module itself may not import); its levels, thresholds and ramps
//! from the kit's tt header are the kit's (OUT 0/1.8 V, PAD 0/3.3 V, a
//! 0.01 ns transition is a 16.67 ps ramp); and its decks, built for the
//! plain class, carry what they claim.
use napin::config::PadConfig;
use napin::model::NetlistClass;
use napin::reference::{self, grid, pins, RefInputs};
use napin::setup::Setup;
use std::path::{Path, PathBuf};

const PAD: &str = "sky130_fd_io__top_gpiov2";

/// The paths a source file may not name: napin's measurement code.
const FORBIDDEN: &[&str] = &["measure", "flow", "setup"];

/// Every forbidden path named in `text` (whitespace ignored): `crate::x`,
/// `super::super::x` (from a file in `reference/`), `crate::{.., x, ..}`
/// and `napin::x`.
fn forbidden_names(text: &str) -> Vec<String> {
    let t: String = text.chars().filter(|c| !c.is_whitespace()).collect();
    let mut bad = Vec::new();
    for m in FORBIDDEN {
        for pre in ["crate::", "super::super::", "napin::"] {
            if t.contains(&format!("{pre}{m}")) {
                bad.push(format!("{pre}{m}"));
            }
        }
    }
    // grouped imports: `crate::{a, b::c}`
    for (i, _) in t.match_indices("crate::{") {
        let rest = &t[i + "crate::{".len()..];
        let mut depth = 1;
        let end = rest
            .char_indices()
            .find(|(_, c)| {
                match c {
                    '{' => depth += 1,
                    '}' => depth -= 1,
                    _ => {}
                }
                depth == 0
            })
            .map(|(k, _)| k)
            .unwrap_or(rest.len());
        for item in rest[..end].split(',') {
            let head = item.trim_start_matches('{').split("::").next().unwrap_or("");
            if FORBIDDEN.contains(&head) {
                bad.push(format!("crate::{{{item}}}"));
            }
        }
    }
    bad
}

fn module_files() -> Vec<PathBuf> {
    let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("src/reference");
    let mut v: Vec<PathBuf> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().path()).filter(|p| p.extension().map(|e| e == "rs").unwrap_or(false)).collect();
    v.sort();
    v
}

#[test]
fn the_reference_names_none_of_napins_measurement_code() {
    let files = module_files();
    // the module's files are all there: a removed or renamed file fails
    let names: Vec<String> = files.iter().map(|p| p.file_name().unwrap().to_string_lossy().into_owned()).collect();
    for f in ["mod.rs", "grid.rs", "pins.rs", "cap.rs", "arc.rs", "dc.rs", "subst.rs"] {
        assert!(names.iter().any(|n| n == f), "src/reference/{f} missing: {names:?}");
    }
    for f in &files {
        let text = std::fs::read_to_string(f).unwrap();
        let bad = forbidden_names(&text);
        assert!(bad.is_empty(), "{} names {bad:?}", f.display());
    }
}

#[test]
fn the_scan_finds_each_form_of_a_forbidden_path() {
    for text in [
        "use crate::measure::timing;",
        "use crate :: setup :: Setup;",
        "use super::super::flow;",
        "use crate::{deck::num, measure::capacitance};",
        "use crate::{error::Result, flow};",
        "let x = napin::setup::node_of(p);",
        "crate::{\n  error::{Error, Result},\n  setup::Setup,\n}",
    ] {
        assert!(!forbidden_names(text).is_empty(), "not caught: {text}");
    }
    for text in ["use crate::{deck::num, error::Result};", "use crate::runner::{Job, RunResult};", "// measured with ngspice's own .meas; set up once"] {
        assert!(forbidden_names(text).is_empty(), "false catch: {text}");
    }
}

#[test]
fn capacitance_grid_is_twice_as_fine_as_napins_at_both_ramps() {
    use napin::measure::capacitance::{MIN_PIECE_S, PIECES_PER_RAMP, TMAX_LIMIT_S};
    let th = grid::Thresholds { input_rise: 0.5, input_fall: 0.5, output_rise: 0.5, output_fall: 0.5, slew_rise: (0.2, 0.8), slew_fall: (0.2, 0.8), derate: 1.0 };
    for ramp in [0.01e-9 / 0.6, 0.1e-9, 1e-9, 5e-9] {
        // napin's rule (measure::capacitance::SeqSpec::piece_s and tstep)
        let n_napin = (ramp / MIN_PIECE_S).floor().max(1.0).min(PIECES_PER_RAMP as f64);
        let piece_napin = ramp / n_napin;
        // napin's largest step (between ramps; inside a ramp every piece is
        // a time point)
        let tstep_napin = TMAX_LIMIT_S;
        assert!(grid::pieces_of(ramp) as f64 >= 2.0 * n_napin, "{ramp:e}: {} pieces against napin's {n_napin}", grid::pieces_of(ramp));
        for rising in [true, false] {
            let e = grid::Edge { t0: 1e-3, ramp_s: ramp, rising, window: grid::window_of(1e-3, ramp, rising, &th) };
            let (inside, region) = grid::largest_gaps(&e);
            assert!(inside <= piece_napin / 2.0 * (1.0 + 1e-6), "{ramp:e}: {inside:e} inside the ramp against napin's piece {piece_napin:e}");
            assert!(region <= tstep_napin / 2.0 * (1.0 + 1e-6), "{ramp:e}: {region:e} around the edge against napin's largest step {tstep_napin:e}");
        }
    }
}

#[test]
fn arc_grid_is_twice_as_fine_as_napins_at_every_load() {
    use napin::measure::timing::{window, STEPS_PER_WINDOW, TSTEP_MAX_S, TSTEP_MIN_S};
    let cfg = PadConfig::for_pad(PAD).unwrap();
    let loads: Vec<f64> = cfg.grid.load_f.iter().copied().chain(cfg.independent.all_points().iter().map(|(p, _)| p[1])).collect();
    for pad in [0.2e-12, 0.6e-12, 2.0e-12] {
        for l in &loads {
            let napin_step = (window(l + pad) / STEPS_PER_WINDOW).clamp(TSTEP_MIN_S, TSTEP_MAX_S);
            let ours = grid::arc_tmax(grid::arc_window(l + pad));
            assert!(ours <= napin_step / 2.0 * (1.0 + 1e-9), "load {l:e}: {ours:e} against napin's {napin_step:e}");
            // the reference's window is no shorter than napin's
            assert!(grid::arc_window(l + pad) >= window(l + pad));
        }
    }
}

fn work() -> PathBuf {
    match std::env::var("NAPIN_WORK") {
        Ok(w) => PathBuf::from(w),
        Err(_) => PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("reference_independence"),
    }
}

/// The plain class's reference inputs, made once (the tests run in
/// parallel and Setup writes its files into one work folder).
fn plain_inputs() -> RefInputs {
    static INPUTS: std::sync::OnceLock<RefInputs> = std::sync::OnceLock::new();
    INPUTS
        .get_or_init(|| {
            let cfg = PadConfig::for_pad(PAD).unwrap();
            let rec = napin::corner::resolve(PAD, napin::corner::DEFAULT_CORNER).unwrap();
            let s = Setup::new(cfg, &rec, NetlistClass::Plain, &work()).unwrap();
            RefInputs::from_setup(&s).unwrap()
        })
        .clone()
}

#[test]
fn levels_thresholds_and_ramps_from_the_kit_tt_header() {
    let inp = plain_inputs();
    let th = grid::Thresholds::from_header(&inp.header).unwrap();
    assert_eq!((th.slew_rise, th.slew_fall, th.derate), ((0.2, 0.8), (0.2, 0.8), 1.0));
    assert_eq!((th.input_rise, th.output_fall), (0.5, 0.5));
    // the 0.01 ns Liberty transition is a 16.67 ps ramp (20-80 %, derate 1)
    let r = inp.liberty_ramp_s().unwrap();
    assert!((r - 16.6667e-12).abs() < 0.001e-12, "{r:e}");
    assert!((th.ramp_of_transition(1.5e-9, true) - 2.5e-9).abs() < 1e-18);
    let ramps = inp.ramps_s().unwrap();
    assert_eq!(ramps.len(), 2);
    assert!((ramps[1] - 1e-9).abs() < 1e-21);
    let cell = napin::liberty::kit::find_cell(&inp.kit_lib, PAD).unwrap();
    let names = pins::subckt_ports(&inp.netlist, &inp.top).unwrap();
    let ports = pins::pad_ports(cell, &inp.header, &names).unwrap();
    let lv = |p: &str| pins::port(&ports, p).unwrap().levels().unwrap();
    assert_eq!(lv("OUT"), (0.0, 1.8));
    assert_eq!(lv("PAD"), (0.0, 3.3));
    assert_eq!(lv("HLD_H_N"), (0.0, 3.3));
    assert_eq!(lv("ENABLE_VDDA_H"), (0.0, 3.3));
    assert_eq!(lv("DM[2]"), (0.0, 1.8));
    assert!(pins::port(&ports, "VDDIO").unwrap().levels().is_err(), "a supply has no logic levels");
    // output thresholds on PAD: 50 % of 3.3 V, slew 0.66 and 2.64 V
    assert!((grid::level(th.output_rise, 0.0, 3.3) - 1.65).abs() < 1e-12);
    assert!((grid::level(th.slew_rise.0, 0.0, 3.3) - 0.66).abs() < 1e-12);
    assert!((grid::level(th.slew_rise.1, 0.0, 3.3) - 2.64).abs() < 1e-12);
    // the capacitance window divides by 60 % of each swing
    assert!((grid::window_swing(true, 3.3, &th) - 1.98).abs() < 1e-12);
    assert!((grid::window_swing(false, 1.8, &th) - 1.08).abs() < 1e-12);
}

#[test]
fn plain_decks_carry_their_stimulus_and_measurements() {
    let inp = plain_inputs();
    let caps = reference::cap_jobs(&inp).unwrap();
    // 22 pins in the reverse order: PAD (driver_off), OUT alone, two
    // decks of the drive state, at each of the two ramps
    let names: Vec<&str> = caps.iter().map(|j| j.name.as_str()).collect();
    assert_eq!(names.len(), 8, "{names:?}");
    assert!(names[0].contains("_17ps_") && names[7].contains("_1000ps_"), "{names:?}");
    for j in &caps {
        assert!(j.deck.contains("kit_") || j.deck.contains("sky130_fd_io.spice"), "{}: the kit netlist as written", j.name);
        assert!(!j.deck.contains(".flat.spice"), "{}: never napin's flat copy", j.name);
        assert!(j.deck.contains("INTEG i(V_P0)") && j.deck.contains("PARAM='-qr0/"), "{}", j.name);
        assert!(j.deck.contains(".tran "));
        // one turn a pin, at the deck's ramp
        let turns = j.deck.matches("* turn ").count();
        let pins_in = j.deck.lines().filter(|l| l.starts_with("V_P")).count();
        assert_eq!(turns, pins_in, "{}", j.name);
    }
    let pad_deck = caps.iter().find(|j| j.name.contains("PAD")).unwrap();
    assert!(pad_deck.deck.contains("VB_OE_N OE_N 0 1.800000000e0"), "driver off: OE_N high");
    let drive = caps.iter().find(|j| j.name.contains("VTRIP_SEL")).unwrap();
    assert!(drive.deck.contains("C_LOAD0 PAD 0 1.000000000e-12"), "the drive state's 1 pF on PAD");
    assert!(drive.deck.contains("RB_AMUXBUS_A") || drive.deck.contains("V_P"), "AMUXBUS terminated unless measured");
    let arcs = reference::arc_jobs(&inp, 0.3e-12).unwrap();
    assert_eq!(arcs.len(), inp.cfg.independent.all_points().len() + 1);
    let corner = arcs.last().unwrap();
    assert!(corner.name.ends_with("refarc_corner") && corner.meas.iter().any(|m| m == "in_r"));
    assert!(corner.deck.contains("C_LOAD PAD 0 5.600000000e-10"), "the grid's largest load");
    // the corner's input ramp: 1.5 ns Liberty transition, 2.5 ns 0-100 %
    assert!(corner.deck.contains("over 2.500000000e-9 s (0-100 %)"), "{}", corner.deck.lines().take(8).collect::<Vec<_>>().join("\n"));
    assert!(arcs[0].deck.contains("VB_DM_2_ DM_2_ 0 1.800000000e0") && arcs[0].deck.contains("VB_OE_N OE_N 0 0.000000000e0"), "the arc's when");
    let dc = reference::dc_jobs(&inp).unwrap();
    assert_eq!(dc.len(), 1);
    // NAPIN_REF_DECKS=<folder>: keep the decks there, to run by hand
    if let Ok(d) = std::env::var("NAPIN_REF_DECKS") {
        for j in caps.iter().chain(&arcs).chain(&dc) {
            let f = Path::new(&d).join(format!("{}.sp", j.name));
            std::fs::create_dir_all(&d).unwrap();
            std::fs::write(&f, &j.deck).unwrap();
            std::fs::write(Path::new(&d).join(".spiceinit"), format!("{}{}", napin::runner::SPICEINIT, j.init)).unwrap();
        }
    }
    assert!(dc[0].deck.contains("I_LOAD 0 PAD PWL(") && dc[0].deck.contains("4.000000000e-3") && dc[0].deck.contains("-4.000000000e-3"));
    // a pin list naming a pin that is not configured fails
    let mut bad = inp.clone();
    bad.pins.push("NOPE".into());
    assert!(reference::cap_jobs(&bad).is_err());
    // a held-node list missing for a measured pin fails
    let mut bad = inp.clone();
    bad.held.remove("OUT");
    assert!(reference::cap_jobs(&bad).is_err());
}

/// A run of `job` with every measurement set by `f` (name -> value).
fn fake_run(job: &napin::runner::Job, f: &dyn Fn(&str) -> f64) -> napin::runner::RunResult {
    napin::runner::RunResult {
        name: job.name.clone(),
        hash: String::new(),
        meas: job.meas.iter().map(|m| (m.clone(), f(m))).collect(),
        log: PathBuf::from("fake.log"),
        cached: false,
        rejected: None,
    }
}

#[test]
fn capacitance_and_miller_runs_are_read_strictly() {
    let inp = plain_inputs();
    let jobs = reference::cap_jobs(&inp).unwrap();
    let good = |m: &str| if m.starts_with('c') { 3e-15 } else { 0.9 };
    let runs: Vec<_> = jobs.iter().map(|j| fake_run(j, &good)).collect();
    let caps = reference::caps_from_runs(&inp, &runs).unwrap();
    // 22 pins at two ramps
    assert_eq!(caps.len(), 44);
    assert!(caps.iter().all(|c| c.rise_f == 3e-15 && c.held_rise_f.is_none()));
    // a capacitance that is not positive, a missing measurement, a run too few: errors
    let mut bad = runs.clone();
    bad[0].meas.insert("cf0".into(), -1e-16);
    assert!(reference::caps_from_runs(&inp, &bad).unwrap_err().to_string().contains("not positive"));
    let mut bad = runs.clone();
    bad[1].meas.remove("cr0");
    assert!(reference::caps_from_runs(&inp, &bad).is_err());
    assert!(reference::caps_from_runs(&inp, &runs[1..]).is_err());
    // Miller decks: one per pin with held nodes and ramp (AMUXBUS_A/B hold nothing)
    let mj = reference::miller_jobs(&inp, &caps).unwrap();
    assert_eq!(mj.len(), 2 * 20, "{:?}", mj.iter().map(|j| &j.name).collect::<Vec<_>>());
    assert!(mj.iter().all(|j| j.deck.contains("C_HOLD0") && j.deck.contains("I_PLATE0 0 plate0")));
    for (off, ok) in [(4.9e-3, true), (-4.9e-3, true), (5.1e-3, false), (-5.1e-3, false)] {
        let held = |m: &str| if m.starts_with('c') { 2.5e-15 } else if m.ends_with('b') { 0.9 + off } else { 0.9 };
        let runs: Vec<_> = mj.iter().map(|j| fake_run(j, &held)).collect();
        let mut c = caps.clone();
        let r = reference::miller_from_runs(&inp, &mut c, &runs);
        assert_eq!(r.is_ok(), ok, "held level {off} V off: {r:?}");
        if ok {
            assert!(c.iter().all(|x| x.held_rise_f.is_some()));
            let amux = c.iter().find(|x| x.pin == "AMUXBUS_A").unwrap();
            assert_eq!(amux.held_rise_f, Some(amux.rise_f), "nothing held: held is switching");
            assert!(c.iter().filter(|x| x.pin == "SLOW").all(|x| x.held_rise_f == Some(2.5e-15)));
        }
    }
    let held = |m: &str| if m.starts_with('c') { 2.5e-15 } else { 0.9 };
    let runs: Vec<_> = mj.iter().map(|j| fake_run(j, &held)).collect();
    assert!(reference::miller_from_runs(&inp, &mut caps.clone(), &runs[..runs.len() - 1]).is_err());
    assert!((reference::pad_cap_f(&inp, &caps).unwrap() - 3e-15).abs() < 1e-30);
}

#[test]
fn arc_and_limit_runs_are_read_strictly() {
    let inp = plain_inputs();
    let jobs = reference::arc_jobs(&inp, 0.3e-12).unwrap();
    // output rises in window 1 (positive unate); every edge distinct
    let base = |m: &str| match m {
        "v_start" | "v_end" => 0.001,
        "v_mid" => 3.299,
        "d1r" => 2.0e-9,
        "d2f" => 2.2e-9,
        "s1r" => 0.6e-9,
        "s2f" => 0.5e-9,
        "in_r" => 1.5e-9,
        "in_f" => 1.4e-9,
        _ => -1.0,
    };
    let runs: Vec<_> = jobs.iter().map(|j| fake_run(j, &base)).collect();
    let pts = reference::arcs_from_runs(&inp, &runs).unwrap();
    assert_eq!(pts.len(), inp.cfg.independent.all_points().len());
    let p = &pts[0];
    assert_eq!((p.cell_rise_s, p.cell_fall_s, p.rise_transition_s, p.fall_transition_s), (2.0e-9, 2.2e-9, 0.6e-9, 0.5e-9));
    assert_eq!(p.sense, "positive_unate");
    // the output falling in window 1: negative unate, the other measurements
    let neg = |m: &str| match m {
        "v_start" | "v_end" => 3.3,
        "v_mid" => 0.0,
        "d1f" => 1.9e-9,
        "d2r" => 2.1e-9,
        "s1f" => 0.45e-9,
        "s2r" => 0.55e-9,
        "in_r" | "in_f" => 1.5e-9,
        _ => -1.0,
    };
    let runs_n: Vec<_> = jobs.iter().map(|j| fake_run(j, &neg)).collect();
    let q = &reference::arcs_from_runs(&inp, &runs_n).unwrap()[0];
    assert_eq!((q.cell_rise_s, q.cell_fall_s, q.rise_transition_s, q.fall_transition_s, q.sense.as_str()), (2.1e-9, 1.9e-9, 0.55e-9, 0.45e-9, "negative_unate"));
    // not switched fully: an error naming the deck
    let half = |m: &str| if m == "v_mid" { 3.2 } else { base(m) };
    let runs_h: Vec<_> = jobs.iter().map(|j| fake_run(j, &half)).collect();
    assert!(reference::arcs_from_runs(&inp, &runs_h).unwrap_err().to_string().contains("not switched fully"));
    // the corner: the input's larger transition, in either order
    let caps: Vec<_> = ["PAD"].iter().flat_map(|p| inp.ramps_s().unwrap().into_iter().map(move |r| reference::RefCap::new(p, r, 0.29e-12, 0.30e-12))).collect();
    for (a, b) in [(1.5e-9, 1.4e-9), (1.4e-9, 1.5e-9)] {
        let f = |m: &str| match m {
            "in_r" => a,
            "in_f" => b,
            _ => base(m),
        };
        let runs: Vec<_> = jobs.iter().map(|j| fake_run(j, &f)).collect();
        let l = reference::limits_from_runs(&inp, &caps, &runs).unwrap();
        assert_eq!(l.input_transition_s, 1.5e-9, "in_r {a:e}, in_f {b:e}");
        assert_eq!((l.max_load_f, l.corner.slew_s), (560e-12, 1.5e-9));
        assert!((l.pad_cap_f - 0.295e-12).abs() < 1e-27);
    }
    assert!(reference::limits_from_runs(&inp, &caps, &runs[..runs.len() - 1]).is_err());
}

#[test]
fn output_voltage_runs_must_have_settled() {
    let inp = plain_inputs();
    let jobs = reference::dc_jobs(&inp).unwrap();
    let level = |m: &str| match m.trim_end_matches("_before") {
        "vomin" => 0.0,
        "vol" => 0.042,
        "vomax" => 3.3,
        "voh" => 3.16,
        _ => f64::NAN,
    };
    let r = reference::dc_from_runs(&inp, &[fake_run(&jobs[0], &level)]).unwrap();
    assert_eq!((r.vol_v, r.voh_v, r.vomin_v, r.vomax_v, r.load_current_a), (0.042, 3.16, 0.0, 3.3, 4e-3));
    for (d, ok) in [(0.99e-4, true), (1.01e-4, false), (-1.01e-4, false)] {
        let moving = |m: &str| if m == "vol_before" { 0.042 + d } else { level(m) };
        assert_eq!(reference::dc_from_runs(&inp, &[fake_run(&jobs[0], &moving)]).is_ok(), ok, "moved {d} V");
    }
    assert!(reference::dc_from_runs(&inp, &[]).is_err());
}
