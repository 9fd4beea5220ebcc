//! The Miller part on a circuit whose answer is known: a sky130 inverter
//! with an explicit 20 fF gate-drain capacitor (tests/cases/miller), far
//! larger than its devices' own. napin's sequence decks measure the input,
//! switching and with the output held at its level before each edge; the
//! Miller part must be of the order of the capacitor (between half and
//! two and a half times it: the output swings by up to the supply while
//! the input crosses 60 % of it), and switching must exceed held on both
//! edges: if the two traded places the part would be negative and this
//! test fails. A skewed inverter (inverter_skewed.sp) has unequal parts
//! on the two edges, large on the input's rise and near zero on its fall,
//! so a reading that swapped the edges fails; it is measured with the pin
//! starting low and starting high, so the edges are named by direction,
//! not by order. ngspice runs in $NAPIN_TEST_WORK or cargo's test tmp folder.
use napin::measure::capacitance::{deck, SeqSpec, Slot, PIECES_PER_RAMP};
use napin::runner::{Job, Runner};
use std::path::PathBuf;

const CGD: f64 = 20e-15;

/// A work folder per test (the tests run at once, and a runner's run
/// folders are its own).
fn work(test: &str) -> PathBuf {
    let w = match std::env::var("NAPIN_TEST_WORK") {
        Ok(p) => PathBuf::from(p).join("miller_inverter").join(test),
        Err(_) => PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("miller_inverter").join(test),
    };
    std::fs::create_dir_all(&w).expect("work folder");
    w
}

fn spec(held: &str) -> SeqSpec {
    spec_from(held, false)
}

fn spec_from(held: &str, starts_high: bool) -> SeqSpec {
    SeqSpec {
        ramp_s: 1e-9,
        pieces_per_ramp: PIECES_PER_RAMP,
        rise_fracs: (0.2, 0.8),
        fall_fracs: (0.2, 0.8),
        slots: vec![Slot { pin: "A".into(), node: "A".into(), v_low: 0.0, v_high: 1.8, starts_high, held: vec![held.to_string()] }],
    }
}

fn job(spec: &SeqSpec, holds: &str, name: &str, models: &str) -> Job {
    job_of("inverter.sp", "inv_miller", spec, holds, name, models)
}

fn job_of(file: &str, subckt: &str, spec: &SeqSpec, holds: &str, name: &str, models: &str) -> Job {
    let netlist = napin::env::project().expect("project").join("tests/cases/miller").join(file);
    let (deck, meas) = deck(spec, "inverter test", models, &netlist.display().to_string(), 25.0, "V_VDD VDD 0 1.8\nV_VSS VSS 0 0\n", "", &format!("X_PAD A Y VDD VSS {subckt}"), holds).expect("deck");
    Job { name: name.into(), deck, meas, init: String::new() }
}

#[test]
fn the_miller_part_is_of_the_order_of_the_gate_drain_capacitor() {
    let w = work("order");
    let models = napin::models::one_section_copy(&napin::models::combined_lib().expect("kit"), "tt", &w).expect("models");
    let runner = Runner::with_ngspice(&w, 1, "ngspice").expect("ngspice");
    // Y is a port of the subckt, so the deck names it as the top-level node
    let sp = spec("Y");
    let sw = runner.run_all(vec![job(&sp, "", "inv_switching", &models.display().to_string())]).expect("switching run");
    let (rise, fall) = sp.caps_of(0, &sw[0]).expect("switching caps");
    let levels = sp.levels_of(0, &sw[0]).expect("levels");
    // Y starts high (input low) and is low before the falling edge
    assert!((levels[0].0 - 1.8).abs() < 0.01 && levels[0].1.abs() < 0.01, "{levels:?}");
    let holds = sp.holds(&[levels]).expect("holds");
    let hd = runner.run_all(vec![job(&sp, &holds, "inv_held", &models.display().to_string())]).expect("held run");
    let (hr, hf) = sp.caps_of(0, &hd[0]).expect("held caps");
    let (mr, mf) = (rise - hr, fall - hf);
    eprintln!("switching {:.2}/{:.2} fF, held {:.2}/{:.2} fF, Miller {:.2}/{:.2} fF", rise * 1e15, fall * 1e15, hr * 1e15, hf * 1e15, mr * 1e15, mf * 1e15);
    assert!(rise > hr && fall > hf, "switching must exceed held");
    for m in [mr, mf] {
        assert!(m > 0.5 * CGD && m < 2.5 * CGD, "Miller part {m:e} F against the capacitor's {CGD:e} F");
    }
    // held, the input sees the capacitor once plus the devices' gates
    assert!(hr > CGD && hr < 1.5 * CGD && hf > CGD && hf < 1.5 * CGD, "held {hr:e}/{hf:e} F");
}

#[test]
fn a_held_node_that_is_not_in_the_circuit_fails_the_run() {
    // the switching deck measures the level of X_PAD.NOWHERE before each
    // edge; ngspice has no such node ("no such vector") and the run fails
    let w = work("nowhere");
    let models = napin::models::one_section_copy(&napin::models::combined_lib().expect("kit"), "tt", &w).expect("models");
    let runner = Runner::with_ngspice(&w, 1, "ngspice").expect("ngspice");
    let sp = spec("X_PAD.NOWHERE");
    let r = runner.run_all(vec![job(&sp, "", "inv_nowhere", &models.display().to_string())]);
    assert!(r.is_err(), "a level measured on a node that does not exist must fail the run");
}

#[test]
fn a_skewed_inverter_has_unequal_parts_named_by_edge() {
    // strong nfet, weak pfet: the output falls while the rising input is
    // inside its 20-80 % window (about 1.8 V of output swing against the
    // window's 1.08 V, so about 1.7 times the capacitor), and rises only
    // once the falling input is below its window (a part near zero)
    let w = work("skewed");
    let models = napin::models::one_section_copy(&napin::models::combined_lib().expect("kit"), "tt", &w).expect("models");
    let models = models.display().to_string();
    let runner = Runner::with_ngspice(&w, 1, "ngspice").expect("ngspice");
    for starts_high in [false, true] {
        let sp = spec_from("Y", starts_high);
        let tag = if starts_high { "from_high" } else { "from_low" };
        let sw = runner.run_all(vec![job_of("inverter_skewed.sp", "inv_skewed", &sp, "", &format!("skewed_{tag}"), &models)]).expect("switching run");
        let (rise, fall) = sp.caps_of(0, &sw[0]).expect("switching caps");
        let levels = sp.levels_of(0, &sw[0]).expect("levels");
        // Y is high before the input's rise and low before its fall,
        // whichever edge comes first in the deck
        let (before_rise, before_fall) = if starts_high { (levels[0].1, levels[0].0) } else { (levels[0].0, levels[0].1) };
        assert!((before_rise - 1.8).abs() < 0.01 && before_fall.abs() < 0.01, "{tag}: {levels:?}");
        let holds = sp.holds(&[levels]).expect("holds");
        let hd = runner.run_all(vec![job_of("inverter_skewed.sp", "inv_skewed", &sp, &holds, &format!("skewed_{tag}_held"), &models)]).expect("held run");
        let (hr, hf) = sp.caps_of(0, &hd[0]).expect("held caps");
        let (mr, mf) = (rise - hr, fall - hf);
        eprintln!("skewed, {tag}: switching {:.2}/{:.2} fF, held {:.2}/{:.2} fF, Miller {:.2}/{:.2} fF", rise * 1e15, fall * 1e15, hr * 1e15, hf * 1e15, mr * 1e15, mf * 1e15);
        assert!(mr > 1.5 * CGD && mr < 2.5 * CGD, "{tag}: rising part {mr:e} F against the capacitor's {CGD:e} F");
        assert!(mf.abs() < 0.25 * CGD, "{tag}: falling part {mf:e} F, expected near zero");
        // held, the input sees the capacitor once plus the devices' gates, on both edges
        assert!(hr > CGD && hr < 1.5 * CGD && hf > CGD && hf < 1.5 * CGD, "{tag}: held {hr:e}/{hf:e} F");
    }
}
