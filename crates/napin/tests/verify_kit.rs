//! Kit comparison (check e) on small made-up libraries: one median per
//! table kind per class of arcs; one table kind past the limit on either
//! side fails alone; the median is taken over every arc of the class; a
//! missing kit entry is an error, never a pass; table points are compared
//! at the kit's external load. Pin capacitances are findings, not verdicts.
use napin::liberty::{self, KitLib};
mod verify_common;
use verify_common::pin;
use napin::model::{CellModel, Table2};
use napin::verify::kit::{cap_findings, judge, median_cap_error};

fn kit() -> KitLib {
    let p = napin::env::project().unwrap().join("tests/cases/verify/kit_small.lib");
    KitLib::open(&p).unwrap()
}

fn f(x_ns: f64, y_pf: f64, k: f64) -> f64 {
    k * (1.0 + 0.3 * x_ns + 0.08 * y_pf + 0.05 * x_ns * y_pf) * 1e-9
}

/// napin's own table on another grid covering the kit's, scaled by `s`.
fn ours(k: f64, s: f64) -> Table2 {
    let i1 = [0.01, 0.3, 0.9, 1.5];
    let i2 = [0.5, 3.0, 10.0, 25.0];
    let v = i1.iter().map(|&x| i2.iter().map(|&y| s * f(x, y, k)).collect()).collect();
    Table2::new(i1.iter().map(|x| x * 1e-9).collect(), i2.iter().map(|y| y * 1e-12).collect(), v).unwrap()
}

fn cell(scale: [f64; 4], out_rise: f64) -> CellModel {
    verify_common::cell(
        vec![pin("OUT", Some(10e-15), out_rise, 9e-15), pin("PAD", Some(1e-12), 1e-12, 1e-12)],
        "( !OE_N )",
        [ours(1.0, scale[0]), ours(1.2, scale[1]), ours(0.5, scale[2]), ours(0.4, scale[3])],
    )
}

fn failing(c: &CellModel) -> Vec<String> {
    let k = kit();
    judge(c, &k.root, &k.header, 1e-12, 0.25).unwrap().into_iter().filter(|v| !v.pass).map(|v| v.entry).collect()
}

#[test]
fn equal_models_pass_everything() {
    // the surface is not bilinear: napin's table interpolated at the kit's
    // points differs a little from it
    assert!(failing(&cell([1.0; 4], 11e-15)).is_empty());
}

#[test]
fn one_table_just_past_25_percent_fails_alone_on_either_side() {
    for s in [1.26, 0.74] {
        assert_eq!(failing(&cell([1.0, s, 1.0, 1.0], 11e-15)), vec!["OUT-to-PAD combinational:cell_fall".to_string()], "scale {s}");
    }
    for s in [1.24, 0.76] {
        assert!(failing(&cell([1.0, s, 1.0, 1.0], 11e-15)).is_empty(), "scale {s}");
    }
}

#[test]
fn pin_capacitance_is_a_finding_not_a_verdict() {
    // OUT's rise 60 % above the kit's: no kit verdict fails, and no kit
    // verdict names a capacitance at all
    let mut c = cell([1.0; 4], 11e-15 * 1.6);
    c.pins[0].capacitance_f = Some(13e-15);
    assert!(failing(&c).is_empty());
    let k = kit();
    let vs = judge(&c, &k.root, &k.header, 1e-12, 0.25).unwrap();
    assert!(vs.iter().all(|v| !v.entry.contains("capacitance")), "{vs:?}");
    // the finding carries the signed error of each attribute, against the
    // kit's edge value where it gives one (OUT: 11/9 fF) and its
    // capacitance where it does not (PAD: 1 pF)
    let f = cap_findings(&c, &k.root, &k.header).unwrap();
    let get = |e: &str| f.iter().find(|x| x.entry == e).unwrap_or_else(|| panic!("{e}"));
    let r = get("OUT:rise_capacitance");
    assert!((r.signed_error - 0.6).abs() < 1e-9 && !r.kit_edge_from_capacitance, "{r:?}");
    let fl = get("OUT:fall_capacitance");
    assert!((fl.kit_f - 9e-15).abs() < 1e-21 && fl.signed_error.abs() < 1e-9, "{fl:?}");
    let p = get("PAD:rise_capacitance");
    assert!(p.kit_edge_from_capacitance && (p.kit_f - 1e-12).abs() < 1e-18, "{p:?}");
    // OUT's capacitance 13 fF against the kit's 10 (+30 %), PAD's exact:
    // the median of the two pins' capacitance errors is 15 %
    let m = median_cap_error(&f).unwrap();
    assert!((m - 0.15).abs() < 1e-9, "{m}");
    // a finding of a pin the kit does not have is an error
    let mut x = cell([1.0; 4], 11e-15);
    x.pins[0].name = "NOPIN".into();
    assert!(cap_findings(&x, &k.root, &k.header).is_err());
}

fn two_modes() -> KitLib {
    let p = napin::env::project().unwrap().join("tests/cases/verify/kit_two_modes.lib");
    KitLib::open(&p).unwrap()
}

/// `cell` with a second arc of the same class under `( !OE_N & SLOW )`,
/// its cell_fall scaled by `second_fall`, the first arc's by `first_fall`.
fn two_arcs(first_fall: f64, second_fall: f64) -> CellModel {
    let mut c = cell([1.0, first_fall, 1.0, 1.0], 11e-15);
    let mut b = c.arcs[0].clone();
    b.when = "( !OE_N & SLOW )".into();
    b.cell_fall = Some(ours(1.2, second_fall));
    c.arcs.push(b);
    c
}

#[test]
fn the_median_is_taken_over_every_arc_of_the_class() {
    let k = two_modes();
    let run = |c: &CellModel| judge(c, &k.root, &k.header, 1e-12, 0.25).unwrap();
    // one arc 40 % off on every point, the other exact: alone the first
    // would miss; over the class's 18 points the median is about 20 %
    for c in [two_arcs(1.4, 1.0), two_arcs(1.0, 1.4)] {
        let vs = run(&c);
        let v = vs.iter().find(|v| v.entry == "OUT-to-PAD combinational:cell_fall").unwrap();
        assert!(v.pass && v.value > 0.15 && v.value < 0.25, "{v:?}");
        assert!(v.detail.contains("over 2 arc(s)") && v.detail.contains("PAD<-OUT:cell_fall median 40.0%"), "{}", v.detail);
        // one verdict per table kind of the class, and one timing sense per arc
        assert_eq!(vs.iter().filter(|v| v.entry.starts_with("OUT-to-PAD combinational:")).count(), 4);
        assert_eq!(vs.iter().filter(|v| v.entry.ends_with(":timing_sense")).count(), 2);
    }
    // past 25 % on the class: 56 % on one arc and 0 on the other give a
    // median near 28 %, in either order
    for c in [two_arcs(1.56, 1.0), two_arcs(1.0, 1.56)] {
        let v = run(&c).into_iter().find(|v| v.entry == "OUT-to-PAD combinational:cell_fall").unwrap();
        assert!(!v.pass, "{v:?}");
    }
    // below the limit on the other side
    for c in [two_arcs(0.44, 1.0), two_arcs(1.0, 0.44)] {
        let v = run(&c).into_iter().find(|v| v.entry == "OUT-to-PAD combinational:cell_fall").unwrap();
        assert!(!v.pass, "{v:?}");
    }
}

#[test]
fn swaps_smaller_than_the_kit_limit_pass_the_kit_check() {
    // the delay tables of this library differ by 20 % between rise and
    // fall, so their swap stays inside 25 %: the kit check alone does not
    // catch it; the independent check does (verify_gates.rs)
    let mut c = cell([1.0; 4], 11e-15);
    let a = &mut c.arcs[0];
    std::mem::swap(&mut a.cell_rise, &mut a.cell_fall);
    assert!(failing(&c).is_empty());
}

#[test]
fn missing_kit_entries_and_points_outside_our_grid_fail() {
    let k = kit();
    let mut c = cell([1.0; 4], 11e-15);
    c.arcs[0].when = "( OE_N )".into();
    assert!(judge(&c, &k.root, &k.header, 1e-12, 0.25).is_err(), "no kit arc with that when");
    let mut c = cell([1.0; 4], 11e-15);
    c.arcs[0].pin = "NOPIN".into();
    assert!(judge(&c, &k.root, &k.header, 1e-12, 0.25).is_err(), "no kit pin");
    let mut c = cell([1.0; 4], 11e-15);
    let t = c.arcs[0].cell_rise.as_ref().unwrap();
    let small = Table2::new(t.index_1.clone(), vec![0.5e-12, 3e-12], t.values.iter().map(|r| r[..2].to_vec()).collect()).unwrap();
    c.arcs[0].cell_rise = Some(small);
    assert!(judge(&c, &k.root, &k.header, 1e-12, 0.25).is_err(), "kit points outside napin's grid");
    let garbled = liberty::parse_str("library (x) { cell (pad) { pin (OUT) { capacitance : abc; } } }", std::path::Path::new("garbled.lib"));
    assert!(garbled.is_err() || judge(&cell([1.0; 4], 11e-15), &garbled.unwrap(), &k.header, 1e-12, 0.25).is_err());
}

#[test]
fn tables_are_compared_at_the_same_external_load() {
    // napin's table of the same surface, indexed by napin's own PAD
    // capacitance (11 pF) plus the external load, where the kit's is
    // indexed by its 1 pF plus the external load
    let shift = |k: f64| {
        let i1 = [0.01, 0.3, 0.9, 1.5];
        let i2 = [10.5, 13.0, 20.0, 35.0];
        let v = i1.iter().map(|&x| i2.iter().map(|&z| f(x, z - 10.0, k)).collect()).collect();
        Table2::new(i1.iter().map(|x| x * 1e-9).collect(), i2.iter().map(|z| z * 1e-12).collect(), v).unwrap()
    };
    let mut c = cell([1.0; 4], 11e-15);
    let a = &mut c.arcs[0];
    a.cell_rise = Some(shift(1.0));
    a.cell_fall = Some(shift(1.2));
    a.rise_transition = Some(shift(0.5));
    a.fall_transition = Some(shift(0.4));
    let k = kit();
    let vs = judge(&c, &k.root, &k.header, 11e-12, 0.10).unwrap();
    let bad: Vec<&str> = vs.iter().filter(|v| !v.pass).map(|v| v.entry.as_str()).collect();
    assert!(bad.is_empty(), "{bad:?}");
    // compared at the same total capacitance instead, the kit's points
    // fall below napin's grid: an error, never a pass
    assert!(judge(&c, &k.root, &k.header, 1e-12, 0.10).is_err());
}

#[test]
fn the_extracted_limit_is_ten_percent_on_each_side() {
    let k = kit();
    let fails = |c: &CellModel| -> Vec<String> { judge(c, &k.root, &k.header, 1e-12, 0.10).unwrap().into_iter().filter(|v| !v.pass).map(|v| v.entry).collect() };
    for s in [1.11, 0.89] {
        assert_eq!(fails(&cell([1.0, 1.0, s, 1.0], 11e-15)), vec!["OUT-to-PAD combinational:rise_transition".to_string()], "scale {s}");
    }
    for s in [1.09, 0.91] {
        assert!(fails(&cell([1.0, 1.0, s, 1.0], 11e-15)).is_empty(), "scale {s}");
    }
}
