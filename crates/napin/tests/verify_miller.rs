//! The independent check of the Miller part over several pins: one pin
//! past the limit, on each side and for each term (5 % of the reference's
//! part, or 0.2 fF, whichever is larger), fails that pin's edge alone; a
//! factor of 2, a sign flip and a held value in the switching value's
//! place fail; a missing held value is an error, never a pass.
use napin::model::{HeldLevel, PinCap};
use napin::verify::independent::{judge_miller, RefCap};

const FF: f64 = 1e-15;

fn cap(pin: &str, sw: (f64, f64), held: (f64, f64)) -> PinCap {
    PinCap {
        pin: pin.into(),
        rise_f: sw.0,
        fall_f: sw.1,
        ramp_s: 1e-9,
        condition: String::new(),
        state: "drive".into(),
        held_rise_f: Some(held.0),
        held_fall_f: Some(held.1),
        held: vec![HeldLevel { node: format!("X_PAD.{pin}_n"), before_rise_v: 1.8, before_fall_v: 0.0 }],
    }
}

fn rref(pin: &str, sw: (f64, f64), held: (f64, f64)) -> RefCap {
    RefCap { pin: pin.into(), ramp_s: 1e-9, rise_f: sw.0, fall_f: sw.1, held_rise_f: Some(held.0), held_fall_f: Some(held.1), levels: vec![(1.8, 0.0)] }
}

/// Three pins: BIG has a Miller part of 10 fF on each edge (its 5 % is
/// 0.5 fF, above the 0.2 fF floor), SMALL of 1 fF (its 5 % is 0.05 fF,
/// so the 0.2 fF floor applies), MID of 4 fF.
fn refs() -> Vec<RefCap> {
    vec![
        rref("BIG", (60.0 * FF, 50.0 * FF), (50.0 * FF, 40.0 * FF)),
        rref("SMALL", (5.0 * FF, 4.5 * FF), (4.0 * FF, 3.5 * FF)),
        rref("MID", (20.0 * FF, 18.0 * FF), (16.0 * FF, 14.0 * FF)),
    ]
}

fn ours_equal() -> Vec<PinCap> {
    refs().iter().map(|r| cap(&r.pin, (r.rise_f, r.fall_f), (r.held_rise_f.unwrap(), r.held_fall_f.unwrap()))).collect()
}

fn failing(caps: &[PinCap], refs: &[RefCap]) -> Vec<String> {
    judge_miller(caps, refs).unwrap().into_iter().filter(|v| !v.pass).map(|v| v.entry).collect()
}

#[test]
fn equal_parts_pass_on_every_pin_and_edge() {
    let vs = judge_miller(&ours_equal(), &refs()).unwrap();
    assert_eq!(vs.len(), 6);
    assert!(vs.iter().all(|v| v.pass), "{vs:?}");
}

#[test]
fn relative_term_one_pin_each_side() {
    // BIG rise: reference part 10 fF; ours 5.1 % above or below fails, 4.9 % passes
    for (k, fails) in [(1.051, true), (0.949, true), (1.049, false), (0.951, false)] {
        let mut c = ours_equal();
        c[0].held_rise_f = Some(c[0].rise_f - 10.0 * FF * k);
        let f = failing(&c, &refs());
        if fails {
            assert_eq!(f, vec!["BIG:miller_rise".to_string()], "factor {k}");
        } else {
            assert!(f.is_empty(), "factor {k}: {f:?}");
        }
    }
}

#[test]
fn absolute_term_one_pin_each_side() {
    // SMALL fall: reference part 1 fF, limit 0.2 fF; 0.21 fF off fails, 0.19 passes
    for (d, fails) in [(0.21, true), (-0.21, true), (0.19, false), (-0.19, false)] {
        let mut c = ours_equal();
        c[1].held_fall_f = Some(c[1].fall_f - (1.0 + d) * FF);
        let f = failing(&c, &refs());
        if fails {
            assert_eq!(f, vec!["SMALL:miller_fall".to_string()], "offset {d} fF");
        } else {
            assert!(f.is_empty(), "offset {d} fF: {f:?}");
        }
    }
}

#[test]
fn factor_two_sign_flip_and_held_for_switching_fail() {
    // MID rise: reference part 4 fF
    let mut c = ours_equal();
    c[2].held_rise_f = Some(c[2].rise_f - 8.0 * FF);
    assert_eq!(failing(&c, &refs()), vec!["MID:miller_rise".to_string()], "factor 2");
    let mut c = ours_equal();
    c[2].held_rise_f = Some(c[2].rise_f + 4.0 * FF);
    assert_eq!(failing(&c, &refs()), vec!["MID:miller_rise".to_string()], "sign flip");
    // switching and held trade places on both edges
    let mut c = ours_equal();
    let (sr, sf, hr, hf) = (c[2].rise_f, c[2].fall_f, c[2].held_rise_f.unwrap(), c[2].held_fall_f.unwrap());
    c[2].rise_f = hr;
    c[2].fall_f = hf;
    c[2].held_rise_f = Some(sr);
    c[2].held_fall_f = Some(sf);
    assert_eq!(failing(&c, &refs()), vec!["MID:miller_rise".to_string(), "MID:miller_fall".to_string()], "held for switching");
}

#[test]
fn a_missing_held_value_or_pin_is_an_error() {
    let mut c = ours_equal();
    c[1].held_rise_f = None;
    assert!(judge_miller(&c, &refs()).is_err(), "napin's held value missing");
    let mut r = refs();
    r[2].held_fall_f = None;
    assert!(judge_miller(&ours_equal(), &r).is_err(), "the reference's held value missing");
    let c: Vec<PinCap> = ours_equal().into_iter().filter(|p| p.pin != "MID").collect();
    assert!(judge_miller(&c, &refs()).is_err(), "a reference pin napin did not measure");
}
