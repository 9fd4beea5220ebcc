//! The committed list of expected kit misses against one run's verdicts:
//! an exact match passes; a new miss, a listed miss that now passes and a
//! listed entry with no kit verdict each fail and are named; rows of
//! another class or corner and verdicts of another check are not compared;
//! a list that does not load fails naming the file.
use napin::verify::expected::{compare, load, MissKey};
use napin::verify::gate::Verdict;
use std::path::PathBuf;

const PAD: &str = "sky130_fd_io__top_gpiov2";
const TT: &str = "tt_tt_025C_1v80_3v30";

/// Every entry the kit check judges for the pad's one arc and two pins.
const ENTRIES: &[&str] = &[
    "PAD:capacitance",
    "PAD:rise_capacitance",
    "PAD:fall_capacitance",
    "OUT:capacitance",
    "OUT:rise_capacitance",
    "OUT:fall_capacitance",
    "PAD<-OUT:cell_rise",
    "PAD<-OUT:cell_fall",
    "PAD<-OUT:rise_transition",
    "PAD<-OUT:fall_transition",
    "PAD<-OUT:timing_sense",
];

fn case(name: &str) -> PathBuf {
    napin::env::project().unwrap().join("tests/cases/verify").join(name)
}

fn two_classes() -> Vec<MissKey> {
    load(&case("expected_misses_two_classes.toml")).unwrap_or_else(|e| panic!("{e}"))
}

fn kit(entry: &str, pass: bool) -> Verdict {
    let value = if pass { 0.1234 } else { 0.2987 };
    Verdict {
        check: "kit".into(),
        entry: entry.into(),
        value,
        limit: "median 25%".into(),
        pass,
        detail: format!("49 kit points; mean signed error {:+.1}%", -value * 100.0),
    }
}

fn independent(entry: &str, pass: bool) -> Verdict {
    Verdict { check: "independent".into(), entry: entry.into(), value: 0.01, limit: "5% or 2e-12 s".into(), pass, detail: String::new() }
}

fn listed(list: &[MissKey], class: &str, corner: &str, entry: &str) -> bool {
    list.iter().any(|m| m.pad == PAD && m.corner == corner && m.class == class && m.entry == entry)
}

/// The verdicts of a run of (PAD, TT, class) that agrees with `list`: a
/// failing kit verdict for each listed entry, a passing one for the rest,
/// and a passing independent verdict for every entry.
fn agreeing(list: &[MissKey], class: &str) -> Vec<Verdict> {
    let mut v: Vec<Verdict> = ENTRIES.iter().map(|e| kit(e, !listed(list, class, TT, e))).collect();
    v.extend(ENTRIES.iter().map(|e| independent(e, true)));
    v
}

fn entries(keys: &[MissKey]) -> Vec<&str> {
    keys.iter().map(|k| k.entry.as_str()).collect()
}

#[test]
fn the_list_loads_with_its_rows_in_order() {
    let l = two_classes();
    assert_eq!(l.len(), 9);
    assert_eq!(l[0], MissKey { pad: PAD.into(), corner: TT.into(), class: "plain".into(), entry: "PAD<-OUT:cell_rise".into() });
    assert_eq!(l[5].class, "extracted");
    assert_eq!(l[8].corner, "ss_ss_100C_1v60_3v00");
    assert!(load(&case("expected_misses_empty.toml")).unwrap().is_empty());
}

#[test]
fn an_exact_match_passes_for_each_class() {
    let l = two_classes();
    for (class, n) in [("plain", 5), ("extracted", 3)] {
        let c = compare(&l, PAD, TT, class, &agreeing(&l, class));
        assert_eq!(c.matched.len(), n, "{class}");
        assert!(c.new_misses.is_empty() && c.now_passing.is_empty() && c.not_judged.is_empty(), "{class}: {c:?}");
        c.require(&case("expected_misses_two_classes.toml")).unwrap_or_else(|e| panic!("{class}: {e}"));
    }
    // an empty list and a run with no kit miss match too
    let empty = load(&case("expected_misses_empty.toml")).unwrap();
    compare(&empty, PAD, TT, "plain", &agreeing(&empty, "plain")).require(&case("expected_misses_empty.toml")).unwrap();
}

#[test]
fn one_new_miss_among_passing_entries_fails_and_is_named_with_its_figure() {
    let l = two_classes();
    let mut vs = agreeing(&l, "plain");
    let i = vs.iter().position(|v| v.check == "kit" && v.entry == "PAD<-OUT:fall_transition").unwrap();
    vs[i] = kit("PAD<-OUT:fall_transition", false);
    let c = compare(&l, PAD, TT, "plain", &vs);
    assert_eq!(c.new_misses.len(), 1);
    assert_eq!(c.new_misses[0].0.entry, "PAD<-OUT:fall_transition");
    assert!(c.new_misses[0].1.contains("0.2987") && c.new_misses[0].1.contains("median 25%"), "{}", c.new_misses[0].1);
    assert!(c.now_passing.is_empty() && c.not_judged.is_empty());
    let list = case("expected_misses_two_classes.toml");
    let e = c.require(&list).unwrap_err().to_string();
    assert!(e.contains("expected kit misses") && e.contains(&list.display().to_string()), "{e}");
    assert!(e.contains("new kit miss") && e.contains("PAD<-OUT:fall_transition") && e.contains("0.2987"), "{e}");
    // only that entry is named
    assert_eq!(e.matches("PAD<-OUT:").count(), 1, "{e}");
}

#[test]
fn a_listed_miss_that_now_passes_fails_and_is_named() {
    let l = two_classes();
    let mut vs = agreeing(&l, "plain");
    let i = vs.iter().position(|v| v.check == "kit" && v.entry == "OUT:rise_capacitance").unwrap();
    vs[i].pass = true;
    let c = compare(&l, PAD, TT, "plain", &vs);
    assert_eq!(entries(&c.now_passing), vec!["OUT:rise_capacitance"]);
    assert!(c.new_misses.is_empty() && c.not_judged.is_empty());
    let e = c.require(&case("expected_misses_two_classes.toml")).unwrap_err().to_string();
    assert!(e.contains("OUT:rise_capacitance") && e.contains("shorten the list"), "{e}");
    assert!(!e.contains("PAD<-OUT:cell_rise"), "{e}");
}

#[test]
fn a_listed_entry_with_no_kit_verdict_fails() {
    let l = two_classes();
    let vs: Vec<Verdict> = agreeing(&l, "plain").into_iter().filter(|v| !(v.check == "kit" && v.entry == "PAD:capacitance")).collect();
    let c = compare(&l, PAD, TT, "plain", &vs);
    assert_eq!(entries(&c.not_judged), vec!["PAD:capacitance"]);
    assert!(c.new_misses.is_empty() && c.now_passing.is_empty());
    let e = c.require(&case("expected_misses_two_classes.toml")).unwrap_err().to_string();
    assert!(e.contains("no kit verdict") && e.contains("PAD:capacitance"), "{e}");
    // a run with no kit verdict at all leaves every listed row unjudged
    let c = compare(&l, PAD, TT, "plain", &[]);
    assert_eq!(c.not_judged.len(), 5);
    assert!(c.require(&case("expected_misses_two_classes.toml")).is_err());
}

#[test]
fn rows_of_another_class_or_corner_are_not_compared() {
    let l = two_classes();
    // the plain run: the extracted rows and the ss row have no verdict here
    // and are not reported as unjudged
    let c = compare(&l, PAD, TT, "plain", &agreeing(&l, "plain"));
    assert!(c.not_judged.is_empty(), "{c:?}");
    assert!(!entries(&c.matched).contains(&"PAD:fall_capacitance"));
    // an entry listed only for extracted, failing in a plain run, is new
    let mut vs = agreeing(&l, "plain");
    let i = vs.iter().position(|v| v.check == "kit" && v.entry == "PAD:fall_capacitance").unwrap();
    vs[i].pass = false;
    let c = compare(&l, PAD, TT, "plain", &vs);
    assert_eq!(c.new_misses.iter().map(|(k, _)| k.clone()).collect::<Vec<_>>(), vec![MissKey {
        pad: PAD.into(),
        corner: TT.into(),
        class: "plain".into(),
        entry: "PAD:fall_capacitance".into()
    }]);
    // an entry listed only for the ss corner, failing in a tt run, is new
    let mut vs = agreeing(&l, "plain");
    let i = vs.iter().position(|v| v.check == "kit" && v.entry == "PAD<-OUT:fall_transition").unwrap();
    vs[i].pass = false;
    let c = compare(&l, PAD, TT, "plain", &vs);
    assert_eq!(c.new_misses.len(), 1);
    // the ss run sees only its own row
    let c = compare(&l, PAD, "ss_ss_100C_1v60_3v00", "plain", &[kit("PAD<-OUT:fall_transition", false)]);
    assert_eq!(entries(&c.matched), vec!["PAD<-OUT:fall_transition"]);
    c.require(&case("expected_misses_two_classes.toml")).unwrap();
    // and a run of another pad sees no row
    let c = compare(&l, "nokit", TT, "plain", &[kit("PAD<-OUT:cell_rise", true)]);
    assert!(c.matched.is_empty() && c.not_judged.is_empty() && c.now_passing.is_empty());
}

#[test]
fn verdicts_of_the_independent_check_are_ignored() {
    let l = two_classes();
    // a failing independent verdict of an unlisted entry is not a new miss
    let mut vs = agreeing(&l, "plain");
    vs.push(independent("PAD<-OUT:fall_transition", false));
    compare(&l, PAD, TT, "plain", &vs).require(&case("expected_misses_two_classes.toml")).unwrap();
    // a listed entry judged only by the independent check is unjudged
    let vs: Vec<Verdict> = agreeing(&l, "plain")
        .into_iter()
        .map(|v| if v.entry == "PAD<-OUT:cell_fall" { independent(&v.entry, false) } else { v })
        .collect();
    let c = compare(&l, PAD, TT, "plain", &vs);
    assert_eq!(entries(&c.not_judged), vec!["PAD<-OUT:cell_fall"]);
    // and a passing independent verdict does not make a listed miss pass
    let mut vs = agreeing(&l, "plain");
    vs.push(independent("PAD<-OUT:cell_rise", true));
    let c = compare(&l, PAD, TT, "plain", &vs);
    assert!(c.now_passing.is_empty() && entries(&c.matched).contains(&"PAD<-OUT:cell_rise"));
}

/// For each class and each entry: a run that agrees with the list except
/// for that one entry (a new miss if unlisted, passing if listed) reports
/// that entry alone, and the run of the other class stays clean.
#[test]
fn one_planted_entry_of_one_class_is_the_only_one_reported() {
    let l = two_classes();
    let list = case("expected_misses_two_classes.toml");
    for (class, other) in [("plain", "extracted"), ("extracted", "plain")] {
        for e in ENTRIES {
            let mut vs = agreeing(&l, class);
            let i = vs.iter().position(|v| v.check == "kit" && v.entry == *e).unwrap();
            vs[i].pass = !vs[i].pass;
            let c = compare(&l, PAD, TT, class, &vs);
            let was_listed = listed(&l, class, TT, e);
            if was_listed {
                assert_eq!(entries(&c.now_passing), vec![*e], "{class} {e}");
                assert!(c.new_misses.is_empty(), "{class} {e}: {c:?}");
            } else {
                assert_eq!(c.new_misses.iter().map(|(k, _)| k.entry.as_str()).collect::<Vec<_>>(), vec![*e], "{class} {e}");
                assert!(c.now_passing.is_empty(), "{class} {e}: {c:?}");
            }
            assert!(c.not_judged.is_empty(), "{class} {e}: {c:?}");
            let msg = c.require(&list).unwrap_err().to_string();
            let named: Vec<&&str> = ENTRIES.iter().filter(|x| msg.contains(&format!(": {x} ("))).collect();
            assert_eq!(named, vec![e], "{class} {e}: {msg}");
            compare(&l, PAD, TT, other, &agreeing(&l, other)).require(&list).unwrap_or_else(|x| panic!("{other} with {class} {e} planted: {x}"));
        }
    }
}

fn load_err(name: &str) -> String {
    let p = case(name);
    let e = load(&p).map(|_| ()).expect_err(name).to_string();
    assert!(e.contains(&p.display().to_string()), "{name}: error does not name the file: {e}");
    e
}

#[test]
fn a_list_that_does_not_load_fails_naming_the_file() {
    let e = load_err("expected_misses_garbled.toml");
    assert!(e.contains(":7:"), "line of the bare word: {e}");
    let e = load_err("expected_misses_unknown_field.toml");
    assert!(e.contains("row 2") && e.contains("`note`"), "{e}");
    let e = load_err("expected_misses_unknown_key.toml");
    assert!(e.contains("version"), "{e}");
    let e = load_err("expected_misses_bad_class.toml");
    assert!(e.contains("row 2") && e.contains("`flat`") && e.contains(":11:"), "{e}");
    let e = load_err("expected_misses_duplicate.toml");
    assert!(e.contains("row 3") && e.contains("repeats row 1"), "{e}");
    let e = load_err("expected_misses_empty_field.toml");
    assert!(e.contains("row 2") && e.contains("`entry` is empty"), "{e}");
    let e = load_err("expected_misses_missing_field.toml");
    assert!(e.contains("row 2") && e.contains("`entry`"), "{e}");
    let e = load_err("expected_misses_no_list.toml");
    assert!(e.contains("miss"), "{e}");
    let e = load_err("expected_misses_nokit.toml");
    assert!(e.contains("cannot read"), "{e}");
}

#[test]
#[should_panic(expected = "netlist class `flat`")]
fn a_run_of_an_unknown_class_is_a_caller_mistake() {
    compare(&two_classes(), PAD, TT, "flat", &[]);
}
