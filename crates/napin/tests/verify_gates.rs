//! Gates over several pins, tables and points: one item past its limit,
//! on each side and for each term of the verdict (relative and absolute),
//! fails that item alone; removed inputs fail.
mod verify_common;
use napin::model::{CellModel, PinDecl, Table2};
use napin::verify::gate::{self, Verdict};
use napin::verify::independent::{judge, RefCap, RefPoint};

const PAD_CAP: f64 = 0.6e-12;
/// the Liberty ramp the references are taken at
const RAMP: f64 = 16.6667e-12;

fn f(x: f64, y: f64, k: f64) -> f64 {
    // delay-like surface, all corners different: seconds from (s, F)
    k * (1e-9 + 0.3 * x + 80.0 * y + 5e10 * x * y)
}

fn table(k: f64) -> Table2 {
    let i1 = vec![0.01e-9, 0.5e-9, 1.5e-9];
    let i2: Vec<f64> = [0.01e-12, 3e-12, 20e-12, 100e-12].iter().map(|l| l + PAD_CAP).collect();
    let v = i1.iter().map(|&x| i2.iter().map(|&y| f(x, y, k)).collect()).collect();
    Table2::new(i1, i2, v).unwrap()
}

fn pin(name: &str, r: f64, fl: f64) -> PinDecl {
    verify_common::pin(name, Some(0.5 * (r + fl)), r, fl)
}

fn cell() -> CellModel {
    verify_common::cell(
        vec![pin("PAD", 0.60e-12, 0.58e-12), pin("OUT", 1.0e-15, 1.2e-15)],
        "!OE_N",
        [table(1.0), table(1.1), table(0.5), table(0.4)],
    )
}

fn refs() -> (Vec<RefCap>, Vec<RefPoint>) {
    let caps = vec![
        RefCap::new("PAD", RAMP, 0.60e-12, 0.58e-12),
        RefCap::new("OUT", RAMP, 1.0e-15, 1.2e-15),
    ];
    let pts = [(0.25e-9, 1e-12), (1.0e-9, 50e-12)]
        .iter()
        .map(|&(x, l)| {
            let y = l + PAD_CAP;
            RefPoint {
                slew_s: x,
                load_f: l,
                cell_rise_s: f(x, y, 1.0),
                cell_fall_s: f(x, y, 1.1),
                rise_transition_s: f(x, y, 0.5),
                fall_transition_s: f(x, y, 0.4),
                sense: "positive_unate".into(),
            }
        })
        .collect();
    (caps, pts)
}

fn failing(vs: &[Verdict]) -> Vec<String> {
    vs.iter().filter(|v| !v.pass).map(|v| v.entry.clone()).collect()
}

#[test]
fn everything_agrees_so_everything_passes() {
    let (c, p) = refs();
    // the surface is not bilinear, so the reference points differ a little
    // from the interpolated tables; far inside 5 %
    let vs = judge(&cell(), PAD_CAP, &c, RAMP, &p, &[]).unwrap();
    assert!(failing(&vs).is_empty(), "{:?}", failing(&vs));
    assert_eq!(vs.len(), 2 * 3 + 4 + 1);
}

#[test]
fn one_capacitance_past_the_relative_limit_fails_alone_either_side() {
    // ours / reference = 1.051 or 0.949: 5.1 % past the reference
    for factor in [1.0 / 1.051, 1.0 / 0.949] {
        let (mut c, p) = refs();
        c[0].rise_f *= factor;
        let vs = judge(&cell(), PAD_CAP, &c, RAMP, &p, &[]).unwrap();
        // PAD rise is 5.1 % off; the mean moves by about 2.5 % and stays in
        assert_eq!(failing(&vs), vec!["PAD:rise_capacitance".to_string()], "factor {factor}");
    }
    for factor in [1.0 / 1.049, 1.0 / 0.951] {
        let (mut c, p) = refs();
        c[0].rise_f *= factor;
        assert!(failing(&judge(&cell(), PAD_CAP, &c, RAMP, &p, &[]).unwrap()).is_empty());
    }
}

#[test]
fn one_small_capacitance_past_the_absolute_limit_fails_alone_either_side() {
    // OUT fall is 1.2 fF: 0.2 fF is the larger term there (5 % is 0.06 fF)
    for d in [0.21e-15, -0.21e-15] {
        let (mut c, p) = refs();
        c[1].fall_f += d;
        let vs = judge(&cell(), PAD_CAP, &c, RAMP, &p, &[]).unwrap();
        let bad = failing(&vs);
        assert!(bad.contains(&"OUT:fall_capacitance".to_string()) && !bad.iter().any(|e| e.starts_with("PAD")), "{bad:?}");
    }
    for d in [0.19e-15, -0.19e-15] {
        let (mut c, p) = refs();
        c[1].fall_f += d;
        let bad = failing(&judge(&cell(), PAD_CAP, &c, RAMP, &p, &[]).unwrap());
        assert!(!bad.contains(&"OUT:fall_capacitance".to_string()), "{bad:?}");
    }
}

#[test]
fn one_table_at_one_point_past_the_limit_fails_alone_either_side() {
    for factor in [1.06, 0.94] {
        let (c, mut p) = refs();
        p[1].fall_transition_s /= factor;
        let vs = judge(&cell(), PAD_CAP, &c, RAMP, &p, &[]).unwrap();
        assert_eq!(failing(&vs), vec!["PAD<-OUT:fall_transition".to_string()]);
    }
}

#[test]
fn absolute_term_of_the_delay_limit() {
    // a 20 ps delay: 2 ps is the larger term (5 % is 1 ps)
    let i1 = vec![0.01e-9, 1.5e-9];
    let i2 = vec![0.6e-12, 100e-12];
    let t = Table2::new(i1, i2, vec![vec![20e-12, 20e-12], vec![20e-12, 20e-12]]).unwrap();
    let mut c = cell();
    c.arcs[0].cell_rise = Some(t);
    let (caps, mut p) = refs();
    for (d, pass) in [(1.9e-12, true), (-1.9e-12, true), (2.1e-12, false), (-2.1e-12, false)] {
        for q in p.iter_mut() {
            q.cell_rise_s = 20e-12 + d;
        }
        let vs = judge(&c, PAD_CAP, &caps, RAMP, &p, &[]).unwrap();
        let v = vs.iter().find(|v| v.entry == "PAD<-OUT:cell_rise").unwrap();
        assert_eq!(v.pass, pass, "{d}");
    }
}

#[test]
fn a_wrong_sense_at_one_point_fails_the_sense_alone() {
    let (c, mut p) = refs();
    p[0].sense = "negative_unate".into();
    assert_eq!(failing(&judge(&cell(), PAD_CAP, &c, RAMP, &p, &[]).unwrap()), vec!["PAD<-OUT:timing_sense".to_string()]);
}

#[test]
fn swapped_rise_and_fall_tables_fail() {
    let (c, p) = refs();
    let mut x = cell();
    let a = &mut x.arcs[0];
    std::mem::swap(&mut a.cell_rise, &mut a.cell_fall);
    let bad = failing(&judge(&x, PAD_CAP, &c, RAMP, &p, &[]).unwrap());
    assert!(bad.contains(&"PAD<-OUT:cell_rise".to_string()) && bad.contains(&"PAD<-OUT:cell_fall".to_string()));
}

#[test]
fn removed_inputs_fail() {
    let (c, p) = refs();
    assert!(judge(&cell(), PAD_CAP, &c, RAMP, &[], &[]).is_err(), "no reference point");
    let mut x = cell();
    x.arcs[0].cell_fall = None;
    assert!(judge(&x, PAD_CAP, &c, RAMP, &p, &[]).is_err(), "a table not written");
    let mut x = cell();
    x.pins[1].rise_capacitance_f = None;
    assert!(judge(&x, PAD_CAP, &c, RAMP, &p, &[]).is_err(), "a capacitance not written");
    let mut far = p.clone();
    far[0].load_f = 1e-9;
    assert!(judge(&cell(), PAD_CAP, &c, RAMP, &far, &[]).is_err(), "a point outside the grid");
}

#[test]
fn release_drops_only_failing_entries_and_the_gate_catches_a_released_miss() {
    let (mut c, p) = refs();
    c[1].fall_f *= 2.0;
    let vs = judge(&cell(), PAD_CAP, &c, RAMP, &p, &[]).unwrap();
    let (rel, removed) = gate::release(&cell(), &vs);
    // the mean of rise and fall moves with the fall value, so both go
    assert_eq!(removed, vec!["OUT:capacitance".to_string(), "OUT:fall_capacitance".to_string()]);
    assert!(rel.pins[1].fall_capacitance_f.is_none() && rel.pins[1].rise_capacitance_f.is_some());
    // the released arc's tables also need the kit gate's verdicts on their
    // class of arcs, and its timing sense the kit's
    let mut all = vs.clone();
    all.extend(kit_passes(&cell()));
    gate::gate_released(&rel, &all).unwrap();
    let e = gate::gate_released(&rel, &vs).unwrap_err().to_string();
    assert!(e.contains("OUT-to-PAD combinational:cell_rise: no kit verdict"), "{e}");
    // the candidate itself, released as it is, must fail the gate
    let e = gate::gate_released(&cell(), &all).unwrap_err().to_string();
    assert!(e.contains("OUT:fall_capacitance"), "{e}");
    // and an entry with no verdict at all fails it too
    assert!(gate::gate_released(&cell(), &[]).is_err());
}

/// A passing kit verdict for every table kind of every arc's class and for
/// every arc's timing sense.
fn kit_passes(c: &CellModel) -> Vec<Verdict> {
    let mut v = Vec::new();
    for a in &c.arcs {
        for (n, _) in a.tables() {
            v.push(Verdict { check: "kit".into(), entry: a.class_entry(n), value: 0.01, limit: "median 25%".into(), pass: true, detail: String::new() });
        }
        v.push(Verdict { check: "kit".into(), entry: a.entry("timing_sense"), value: 0.0, limit: String::new(), pass: true, detail: String::new() });
    }
    v
}

#[test]
fn a_class_miss_leaves_the_table_kind_out_of_every_arc_of_the_class() {
    let mut c = cell();
    let mut b = c.arcs[0].clone();
    b.when = "( !OE_N & SLOW )".into();
    c.arcs.push(b);
    let miss = Verdict { check: "kit".into(), entry: "OUT-to-PAD combinational:rise_transition".into(), value: 0.3, limit: "median 25%".into(), pass: false, detail: String::new() };
    let (rel, removed) = gate::release(&c, &[miss]);
    for a in &rel.arcs {
        assert!(a.rise_transition.is_none() && a.cell_rise.is_none(), "the pair leaves with it");
        assert!(a.cell_fall.is_some() && a.fall_transition.is_some());
    }
    assert_eq!(removed.len(), 4, "{removed:?}");
    assert!(removed.iter().any(|r| r.contains("PAD<-OUT:rise_transition (OUT-to-PAD combinational:rise_transition)")), "{removed:?}");
    // a miss of another class leaves this one alone
    let other = Verdict { check: "kit".into(), entry: "PAD-to-IN combinational:rise_transition".into(), value: 0.3, limit: String::new(), pass: false, detail: String::new() };
    let (rel, removed) = gate::release(&c, &[other]);
    assert!(removed.is_empty() && rel.arcs.iter().all(|a| a.rise_transition.is_some()));
}

#[test]
fn a_delay_table_leaves_with_its_transition_table() {
    let miss = Verdict { check: "kit".into(), entry: "PAD<-OUT:cell_fall".into(), value: 0.3, limit: String::new(), pass: false, detail: String::new() };
    let (rel, removed) = gate::release(&cell(), &[miss]);
    let a = &rel.arcs[0];
    assert!(a.cell_fall.is_none() && a.fall_transition.is_none());
    assert!(a.cell_rise.is_some() && a.rise_transition.is_some());
    assert_eq!(removed.len(), 2);
    assert!(removed[1].contains("fall_transition (passed, left out with PAD<-OUT:cell_fall)"), "{removed:?}");
}

#[test]
fn capacitances_are_judged_at_the_liberty_ramp_only() {
    let (mut c, p) = refs();
    // a reference of PAD at a slow ramp, 60 % above: not the Liberty values
    c.push(RefCap::new("PAD", 1e-9, 0.96e-12, 0.93e-12));
    let vs = judge(&cell(), PAD_CAP, &c, RAMP, &p, &[]).unwrap();
    assert!(failing(&vs).is_empty(), "{:?}", failing(&vs));
    assert_eq!(vs.len(), 2 * 3 + 4 + 1);
    // judged at the slow ramp instead, PAD fails on all three entries
    let slow: Vec<RefCap> = c.iter().filter(|r| r.pin == "PAD").cloned().collect();
    let bad = failing(&judge(&cell(), PAD_CAP, &slow, 1e-9, &p, &[]).unwrap());
    assert_eq!(bad.iter().filter(|e| e.starts_with("PAD:")).count(), 3, "{bad:?}");
    // no reference at the ramp asked for is an error, never a pass
    assert!(judge(&cell(), PAD_CAP, &c, 0.1e-9, &p, &[]).is_err());
}
