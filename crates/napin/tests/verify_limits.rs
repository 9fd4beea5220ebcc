//! The independent check of the pad's Liberty limits, its output voltages
//! and the Miller part at two ramps: each item just past its limit on each
//! side fails alone among passing ones; a factor of 2, a least value in a
//! greatest value's place and a swapped pair fail; a missing input is an
//! error, never a pass.
use napin::model::{HeldLevel, PinCap};
use napin::verify::gate::Verdict;
use napin::verify::independent::{judge_limits, judge_miller, judge_output_voltage, RefCap, RefLimits, RefOutputVoltage, RefPoint};

const PF: f64 = 1e-12;
const NS: f64 = 1e-9;

fn limits() -> RefLimits {
    RefLimits {
        pin: "PAD".into(),
        related_pin: "OUT".into(),
        // at the corner: rise transition 45 ns, fall 22 ns (unequal)
        corner: RefPoint { slew_s: 1.5 * NS, load_f: 560.0 * PF, cell_rise_s: 35.0 * NS, cell_fall_s: 22.0 * NS, rise_transition_s: 45.0 * NS, fall_transition_s: 22.0 * NS, sense: "positive_unate".into() },
        input_transition_s: 1.5 * NS,
        pad_cap_f: 0.3 * PF,
        max_load_f: 560.0 * PF,
    }
}

/// napin's values equal to the reference: max_capacitance 560.3 pF,
/// max_transition 45 ns on PAD, 1.5 ns on OUT.
fn ours() -> (f64, f64, Vec<(String, f64)>) {
    (560.3 * PF, 45.0 * NS, vec![("OUT".to_string(), 1.5 * NS)])
}

fn failing(vs: &[Verdict]) -> Vec<String> {
    vs.iter().filter(|v| !v.pass).map(|v| v.entry.clone()).collect()
}

fn run(c: f64, t: f64, inputs: &[(String, f64)]) -> Vec<String> {
    failing(&judge_limits(c, t, inputs, &limits()).unwrap())
}

#[test]
fn equal_limits_pass_and_name_each_entry() {
    let (c, t, i) = ours();
    let vs = judge_limits(c, t, &i, &limits()).unwrap();
    let names: Vec<&str> = vs.iter().map(|v| v.entry.as_str()).collect();
    assert_eq!(names, ["PAD:max_capacitance", "PAD:max_transition", "OUT:max_transition"]);
    assert!(vs.iter().all(|v| v.pass), "{vs:?}");
}

#[test]
fn each_limit_just_past_five_percent_on_each_side_fails_alone() {
    let (c, t, i) = ours();
    for (k, fails) in [(1.051, true), (0.949, true), (1.049, false), (0.951, false)] {
        let want = |e: &str| if fails { vec![e.to_string()] } else { vec![] };
        assert_eq!(run(c * k, t, &i), want("PAD:max_capacitance"), "capacitance x{k}");
        assert_eq!(run(c, t * k, &i), want("PAD:max_transition"), "transition x{k}");
        assert_eq!(run(c, t, &[("OUT".to_string(), i[0].1 * k)]), want("OUT:max_transition"), "input x{k}");
    }
}

#[test]
fn the_two_picosecond_floor_on_a_short_input_transition() {
    let mut r = limits();
    r.input_transition_s = 10e-12;
    let (c, t, _) = ours();
    for (d, fails) in [(2.1e-12, true), (-2.1e-12, true), (1.9e-12, false), (-1.9e-12, false)] {
        let f = failing(&judge_limits(c, t, &[("OUT".to_string(), 10e-12 + d)], &r).unwrap());
        assert_eq!(f.len(), fails as usize, "offset {d:e}: {f:?}");
    }
}

#[test]
fn a_factor_of_two_and_a_least_value_for_the_greatest_fail() {
    let (c, t, i) = ours();
    assert_eq!(run(2.0 * c, t, &i), vec!["PAD:max_capacitance"]);
    assert_eq!(run(c, 0.5 * t, &i), vec!["PAD:max_transition"]);
    // the smallest load of the grid (0.01 pF) plus the pad written as max_capacitance
    assert_eq!(run(0.31 * PF, t, &i), vec!["PAD:max_capacitance"]);
    // the fall transition (the lesser edge) written as PAD's max_transition
    assert_eq!(run(c, 22.0 * NS, &i), vec!["PAD:max_transition"]);
    // the smallest input transition of the index written as OUT's
    assert_eq!(run(c, t, &[("OUT".to_string(), 0.01 * NS)]), vec!["OUT:max_transition"]);
}

#[test]
fn a_missing_or_unknown_input_is_an_error() {
    let (c, t, _) = ours();
    assert!(judge_limits(c, t, &[], &limits()).is_err(), "OUT's max_transition not given");
    assert!(judge_limits(c, t, &[("OUT".to_string(), 1.5 * NS), ("SLOW".to_string(), 1.5 * NS)], &limits()).is_err(), "no reference for SLOW");
}

fn vref() -> RefOutputVoltage {
    RefOutputVoltage { pin: "PAD".into(), vol_v: 0.120, voh_v: 3.150, vomin_v: 0.0, vomax_v: 3.3, load_current_a: 4e-3 }
}

fn vfail(vol: f64, voh: f64, vomin: f64, vomax: f64) -> Vec<String> {
    failing(&judge_output_voltage(vol, voh, vomin, vomax, &vref()).unwrap())
}

#[test]
fn output_voltages_within_five_percent_or_a_millivolt() {
    let r = vref();
    let vs = judge_output_voltage(r.vol_v, r.voh_v, r.vomin_v, r.vomax_v, &r).unwrap();
    let names: Vec<&str> = vs.iter().map(|v| v.entry.as_str()).collect();
    assert_eq!(names, ["PAD:output_voltage:vol", "PAD:output_voltage:voh", "PAD:output_voltage:vomin", "PAD:output_voltage:vomax"]);
    assert!(vs.iter().all(|v| v.pass));
    for (k, fails) in [(1.051, true), (0.949, true), (1.049, false), (0.951, false)] {
        let want = |e: &str| if fails { vec![e.to_string()] } else { vec![] };
        assert_eq!(vfail(0.120 * k, 3.150, 0.0, 3.3), want("PAD:output_voltage:vol"), "vol x{k}");
        assert_eq!(vfail(0.120, 3.150 * k, 0.0, 3.3), want("PAD:output_voltage:voh"), "voh x{k}");
        assert_eq!(vfail(0.120, 3.150, 0.0, 3.3 * k), want("PAD:output_voltage:vomax"), "vomax x{k}");
    }
    // vomin at the rail: the 1 mV floor
    for (d, fails) in [(1.1e-3, true), (-1.1e-3, true), (0.9e-3, false), (-0.9e-3, false)] {
        assert_eq!(vfail(0.120, 3.150, d, 3.3).len(), fails as usize, "vomin {d}");
    }
    // a factor of 2, and vol and voh (the least and the greatest) swapped
    assert_eq!(vfail(0.240, 3.150, 0.0, 3.3), vec!["PAD:output_voltage:vol"]);
    assert_eq!(vfail(3.150, 0.120, 0.0, 3.3), vec!["PAD:output_voltage:vol", "PAD:output_voltage:voh"]);
    let mut bad = vref();
    bad.load_current_a = 0.0;
    assert!(judge_output_voltage(0.12, 3.15, 0.0, 3.3, &bad).is_err());
}

fn cap(pin: &str, ramp: f64, sw: (f64, f64), held: (f64, f64)) -> PinCap {
    PinCap {
        pin: pin.into(),
        rise_f: sw.0,
        fall_f: sw.1,
        ramp_s: ramp,
        condition: String::new(),
        state: "drive".into(),
        held_rise_f: Some(held.0),
        held_fall_f: Some(held.1),
        held: vec![HeldLevel { node: format!("X_PAD.{pin}_n"), before_rise_v: 1.8, before_fall_v: 0.0 }],
    }
}

fn rcap(pin: &str, ramp: f64, sw: (f64, f64), held: (f64, f64)) -> RefCap {
    RefCap { pin: pin.into(), ramp_s: ramp, rise_f: sw.0, fall_f: sw.1, held_rise_f: Some(held.0), held_fall_f: Some(held.1), levels: vec![(1.8, 0.0)] }
}

#[test]
fn the_miller_part_is_judged_at_its_own_ramp() {
    const FF: f64 = 1e-15;
    let fast = 16.6667e-12;
    // at the fast edge the part is negative (-1 fF rise, -0.5 fF fall); at 1 ns +2 / +0.8 fF
    let ours = vec![cap("HLD_H_N", fast, (5.0 * FF, 5.5 * FF), (6.0 * FF, 6.0 * FF)), cap("HLD_H_N", 1e-9, (5.4 * FF, 5.7 * FF), (3.4 * FF, 4.9 * FF))];
    let refs = vec![rcap("HLD_H_N", fast, (5.0 * FF, 5.5 * FF), (6.0 * FF, 6.0 * FF)), rcap("HLD_H_N", 1e-9, (5.4 * FF, 5.7 * FF), (3.4 * FF, 4.9 * FF))];
    let vs = judge_miller(&ours, &refs).unwrap();
    let names: Vec<&str> = vs.iter().map(|v| v.entry.as_str()).collect();
    assert_eq!(names, ["HLD_H_N:miller_rise", "HLD_H_N:miller_fall", "HLD_H_N:miller_rise@1000ps", "HLD_H_N:miller_fall@1000ps"]);
    assert!(vs.iter().all(|v| v.pass), "{vs:?}");
    // the references' ramps swapped: each is judged against the other ramp's part
    let swapped = vec![RefCap { ramp_s: 1e-9, ..refs[0].clone() }, RefCap { ramp_s: fast, ..refs[1].clone() }];
    let f = failing(&judge_miller(&ours, &swapped).unwrap());
    assert_eq!(f.len(), 4, "{f:?}");
    // a reference at a ramp napin did not run is an error
    assert!(judge_miller(&ours[..1], &refs).is_err());
    assert!(judge_miller(&ours, &[]).is_err());
}
