//! The independent check of the Miller part over several pins: one pin
//! past the limit, on each side and for each term (5 % of the reference's
//! part, or 0.2 fF, whichever is larger), fails that pin's edge alone; a
//! factor of 2, a sign flip and a held value in the switching value's
//! place fail; a missing held value is an error, never a pass. Every pin's
//! rising and falling parts differ, so napin's (or the reference's) edges
//! swapped fail too, and so does `PinCap::miller_f` or `miller_share`
//! naming one edge's part by the other's.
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

/// Three pins, rise / fall: BIG has a Miller part of 10 / 6 fF (its 5 %
/// is 0.5 / 0.3 fF, above the 0.2 fF floor), SMALL of 1 / 0.6 fF (its 5 %
/// is 0.05 / 0.03 fF, so the 0.2 fF floor applies), MID of 4 / 2.5 fF.
fn refs() -> Vec<RefCap> {
    vec![
        rref("BIG", (60.0 * FF, 50.0 * FF), (50.0 * FF, 44.0 * FF)),
        rref("SMALL", (5.0 * FF, 4.5 * FF), (4.0 * FF, 3.9 * FF)),
        rref("MID", (20.0 * FF, 18.0 * FF), (16.0 * FF, 15.5 * FF)),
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
    // SMALL fall: reference part 0.6 fF, limit 0.2 fF; 0.21 fF off fails, 0.19 passes
    for (d, fails) in [(0.21, true), (-0.21, true), (0.19, false), (-0.19, false)] {
        let mut c = ours_equal();
        c[1].held_fall_f = Some(c[1].fall_f - (0.6 + d) * FF);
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

#[test]
fn the_parts_differ_between_edges() {
    for r in refs() {
        let (rise, fall) = (r.rise_f - r.held_rise_f.unwrap(), r.fall_f - r.held_fall_f.unwrap());
        assert!((rise - fall).abs() > 0.2 * FF, "{}: rise {rise:e}, fall {fall:e}", r.pin);
    }
}

/// A pin's rise and fall trade places: switching and held alike.
fn swap_edges(c: &mut PinCap) {
    std::mem::swap(&mut c.rise_f, &mut c.fall_f);
    std::mem::swap(&mut c.held_rise_f, &mut c.held_fall_f);
}

#[test]
fn edges_swapped_fail_on_every_pin() {
    let all: Vec<String> = ["BIG", "SMALL", "MID"].iter().flat_map(|p| [format!("{p}:miller_rise"), format!("{p}:miller_fall")]).collect();
    // napin's edges swapped
    let mut c = ours_equal();
    c.iter_mut().for_each(swap_edges);
    assert_eq!(failing(&c, &refs()), all, "napin's edges swapped");
    // the reference's edges swapped
    let mut r = refs();
    for x in r.iter_mut() {
        std::mem::swap(&mut x.rise_f, &mut x.fall_f);
        std::mem::swap(&mut x.held_rise_f, &mut x.held_fall_f);
    }
    assert_eq!(failing(&ours_equal(), &r), all, "the reference's edges swapped");
    // one pin swapped: that pin's two edges alone
    let mut c = ours_equal();
    swap_edges(&mut c[1]);
    assert_eq!(failing(&c, &refs()), vec!["SMALL:miller_rise".to_string(), "SMALL:miller_fall".to_string()]);
}

#[test]
fn miller_part_and_share_name_each_edge() {
    // BIG: switching 60 / 50 fF, held 50 / 44 fF
    let c = &ours_equal()[0];
    let (r, f) = c.miller_f().unwrap();
    assert!((r - 10.0 * FF).abs() < 1e-21 && (f - 6.0 * FF).abs() < 1e-21, "parts {r:e} / {f:e}");
    let (sr, sf) = c.miller_share().unwrap();
    assert!((sr - 10.0 / 60.0).abs() < 1e-12 && (sf - 6.0 / 50.0).abs() < 1e-12, "shares {sr} / {sf}");
    let mut s = c.clone();
    swap_edges(&mut s);
    assert_eq!(s.miller_f().map(|(a, b)| (b, a)), c.miller_f());
    assert_ne!(s.miller_f(), c.miller_f(), "the edges are told apart");
}
