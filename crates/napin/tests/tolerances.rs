//! napin's internal tolerances, each just past its limit on each side (2 %
//! of the limit inside passes, 2 % outside fails), on both edges or both
//! directions: the held-net level (`flow::HELD_LEVEL_TOL_V`), the share of
//! its swing an arc's output must move in a window
//! (`measure::timing::SETTLED_SHARE`), and the threshold-to-threshold
//! swing of a capacitance window (`measure::capacitance::SWING_TOL`, of the
//! pin's full swing). A tolerance loosened tenfold passes a value these
//! tests require to fail. Where a check sits in a reader of ngspice
//! results, it is also driven through that reader with made-up results.
use napin::flow::{held_level_ok, HELD_LEVEL_TOL_V};
use napin::measure::capacitance::{swing_ok, SeqSpec, Slot, SWING_TOL};
use napin::measure::timing::{direction, settled, SETTLED_SHARE};
use napin::runner::RunResult;
use std::collections::BTreeMap;
use std::path::PathBuf;

fn result(meas: &[(&str, f64)]) -> RunResult {
    RunResult {
        name: "made_up_deck".into(),
        hash: String::new(),
        meas: meas.iter().map(|(k, v)| (k.to_string(), *v)).collect::<BTreeMap<_, _>>(),
        log: PathBuf::from("made_up.log"),
        cached: false,
        rejected: None,
    }
}

#[test]
fn the_limits_are_the_stated_ones() {
    assert_eq!(HELD_LEVEL_TOL_V, 5e-3);
    assert_eq!(SETTLED_SHARE, 0.98);
    assert_eq!(SWING_TOL, 1e-3);
}

#[test]
fn held_level_just_past_the_tolerance_on_each_side_and_edge() {
    let at = (1.8, 0.0);
    for k in [1.02, -1.02] {
        let d = k * HELD_LEVEL_TOL_V;
        assert!(!held_level_ok((at.0 + d, at.1), at), "rise level off by {d} V passes");
        assert!(!held_level_ok((at.0, at.1 + d), at), "fall level off by {d} V passes");
        // in absolute volts, not loosened tenfold
        assert!(!held_level_ok((at.0 + k * 5.1e-3, at.1), at));
    }
    for k in [0.98, -0.98] {
        let d = k * HELD_LEVEL_TOL_V;
        assert!(held_level_ok((at.0 + d, at.1 + d), at), "both levels off by {d} V fail");
    }
    assert!(!held_level_ok((f64::NAN, 0.0), at), "a level that is not a number passes");
}

#[test]
fn settled_share_just_past_its_limit_in_both_directions() {
    let swing = 3.3;
    for sign in [1.0, -1.0] {
        assert!(settled(sign * 0.99 * swing, swing) && settled(sign * (SETTLED_SHARE + 0.0002) * swing, swing));
        assert!(!settled(sign * (SETTLED_SHARE - 0.0002) * swing, swing), "{} of the swing counts as settled", SETTLED_SHARE - 0.0002);
        // in share of the swing, not loosened tenfold
        assert!(!settled(sign * 0.97 * swing, swing));
    }
    assert!(!settled(f64::NAN, swing));
}

#[test]
fn direction_reads_the_window_and_refuses_an_output_that_did_not_settle() {
    let r = result(&[]);
    let swing = 3.3;
    assert!(direction(&r, 0.0, 0.981 * swing, swing, "1").unwrap(), "rising");
    assert!(!direction(&r, swing, swing - 0.981 * swing, swing, "2").unwrap(), "falling");
    for (from, to) in [(0.0, 0.979 * swing), (swing, swing - 0.979 * swing)] {
        let e = direction(&r, from, to, swing, "1").unwrap_err().to_string();
        assert!(e.contains("made_up_deck") && e.contains("not switched or not settled"), "{e}");
    }
}

/// One pin from 0 to 1.8 V, starting low, thresholds 20 % and 80 % on both
/// edges: each window's wanted swing is 1.08 V (up on the rise, down on the
/// fall).
fn spec() -> SeqSpec {
    SeqSpec {
        ramp_s: 1e-9,
        pieces_per_ramp: 10,
        rise_fracs: (0.2, 0.8),
        fall_fracs: (0.2, 0.8),
        slots: vec![Slot { pin: "A".into(), node: "a".into(), v_low: 0.0, v_high: 1.8, starts_high: false, held: vec![] }],
    }
}

/// Made-up results of the spec's deck, each window's swing off by the
/// given volts; 10 fC on the rise and 8 fC on the fall.
fn cap_result(off_rise: f64, off_fall: f64) -> RunResult {
    result(&[
        ("v_rlo0", 0.36),
        ("v_rhi0", 1.44 + off_rise),
        ("v_flo0", 1.44),
        ("v_fhi0", 0.36 + off_fall),
        ("q_rise0", -10e-15),
        ("q_fall0", 8e-15),
    ])
}

#[test]
fn swing_just_past_its_tolerance_on_each_side_and_edge() {
    let (swing, want) = (1.8, 1.08);
    for w in [want, -want] {
        for k in [1.02, -1.02] {
            assert!(!swing_ok(w + k * SWING_TOL * swing, w, swing), "want {w}: off by {k} x the tolerance passes");
        }
        for k in [0.98, -0.98] {
            assert!(swing_ok(w + k * SWING_TOL * swing, w, swing), "want {w}: off by {k} x the tolerance fails");
        }
        // a share of the full swing, not loosened tenfold: 1.9 mV off fails
        assert!(!swing_ok(w + 1.9e-3, w, swing));
    }
    assert!(!swing_ok(f64::NAN, want, swing));
    // through the reader of the deck's results
    let s = spec();
    let d = SWING_TOL * 1.8;
    let (rise, fall) = s.caps_of(0, &cap_result(0.0, 0.0)).unwrap();
    assert!((rise - 10e-15 / 1.08).abs() < 1e-20 && (fall - 8e-15 / 1.08).abs() < 1e-20, "{rise:e} {fall:e}");
    for k in [0.98, -0.98] {
        s.caps_of(0, &cap_result(k * d, 0.0)).unwrap();
        s.caps_of(0, &cap_result(0.0, k * d)).unwrap();
    }
    for k in [1.02, -1.02] {
        let e = s.caps_of(0, &cap_result(k * d, 0.0)).unwrap_err().to_string();
        assert!(e.contains("A rise: swing") && e.contains("made_up_deck"), "{e}");
        let e = s.caps_of(0, &cap_result(0.0, k * d)).unwrap_err().to_string();
        assert!(e.contains("A fall: swing"), "{e}");
    }
}
