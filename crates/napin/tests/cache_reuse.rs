//! The ngspice result cache reuses a result only when the entry is intact
//! and every file the deck reads is unchanged; anything else is run again.
//! These tests use only `Runner::new`, `run_all` and `RunResult`, and real
//! ngspice runs of the small RC decks in tests/cases/cache/ (one ngspice at
//! a time).
mod cache_common;
use cache_common::{lock, Case};

/// Find the object `meas` anywhere in `v` and add `delta` to its `tdr`.
fn bump_tdr(v: &mut serde_json::Value, delta: f64) -> bool {
    match v {
        serde_json::Value::Object(m) => {
            if let Some(serde_json::Value::Object(meas)) = m.get_mut("meas") {
                if let Some(x) = meas.get_mut("tdr") {
                    *x = serde_json::json!(x.as_f64().unwrap() + delta);
                    return true;
                }
            }
            m.values_mut().any(|x| bump_tdr(x, delta))
        }
        serde_json::Value::Array(a) => a.iter_mut().any(|x| bump_tdr(x, delta)),
        _ => false,
    }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-3 * b.abs()
}

#[test]
fn edited_value_is_rejected_and_rerun() {
    let _g = lock();
    let c = Case::new("cache-reuse", "edited");
    let first = c.run("rc.sp");
    assert!(!first.cached);
    let v = first.meas["tdr"];
    // R C = 1 ns; the 50 % delay of an RC step is ln 2 R C
    assert!(v > 0.6e-9 && v < 0.8e-9, "{v}");
    // a hand edit: valid JSON, the value +0.5 ns
    let path = c.entry();
    let mut j: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    assert!(bump_tdr(&mut j, 0.5e-9));
    std::fs::write(&path, serde_json::to_string_pretty(&j).unwrap()).unwrap();
    let second = c.run("rc.sp");
    assert!(!second.cached, "an edited entry was used");
    assert_eq!(second.meas["tdr"], v, "the rerun gives ngspice's value");
    // the rerun's entry replaced the edited one and is reused
    let third = c.run("rc.sp");
    assert!(third.cached);
    assert_eq!(third.meas["tdr"], v);
}

#[test]
fn truncated_entry_is_rejected_and_later_runs_work() {
    let _g = lock();
    let c = Case::new("cache-reuse", "truncated");
    let v = c.run("rc.sp").meas["tdr"];
    let path = c.entry();
    let text = std::fs::read(&path).unwrap();
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    let second = c.run("rc.sp");
    assert!(!second.cached);
    assert_eq!(second.meas["tdr"], v);
    let third = c.run("rc.sp");
    assert!(third.cached);
    assert_eq!(third.meas["tdr"], v);
    // an empty entry too
    std::fs::write(c.entry(), "").unwrap();
    let fourth = c.run("rc.sp");
    assert!(!fourth.cached);
    assert_eq!(fourth.meas["tdr"], v);
}

#[test]
fn file_two_include_levels_down_changes_the_key() {
    let _g = lock();
    let c = Case::new("cache-reuse", "two-levels");
    let first = c.run("rc.sp");
    let v = first.meas["tdr"];
    assert!(c.run("rc.sp").cached);
    // deck -> a.spice -> b.spice: R 1k -> 2k
    c.edit("b.spice", "rval=1k", "rval=2k");
    let second = c.run("rc.sp");
    assert!(!second.cached, "an edit two include levels down reused the old result");
    assert_ne!(second.hash, first.hash);
    assert!(close(second.meas["tdr"], 2.0 * v), "{} vs 2 x {v}", second.meas["tdr"]);
    // and back: the first entry is still valid for the first content
    c.edit("b.spice", "rval=2k", "rval=1k");
    let third = c.run("rc.sp");
    assert!(third.cached);
    assert_eq!(third.meas["tdr"], v);
}

#[test]
fn file_in_a_library_section_changes_the_key() {
    let _g = lock();
    let c = Case::new("cache-reuse", "lib-section");
    // deck -(.lib models.lib rc_fast)-> fast.spice: C 1p
    let first = c.run("rc_lib.sp");
    let v = first.meas["tdr"];
    assert!(v > 0.6e-9 && v < 0.8e-9, "{v}");
    assert!(c.run("rc_lib.sp").cached);
    c.edit("lib/fast.spice", "cval=1p", "cval=3p");
    let second = c.run("rc_lib.sp");
    assert!(!second.cached, "an edit inside the library section reused the old result");
    assert!(close(second.meas["tdr"], 3.0 * v), "{} vs 3 x {v}", second.meas["tdr"]);
    // the library file itself
    c.edit("lib/models.lib", ".include \"fast.spice\"", ".include \"slow.spice\"");
    let third = c.run("rc_lib.sp");
    assert!(!third.cached, "an edit of the library file reused the old result");
    assert!(close(third.meas["tdr"], 2.0 * v), "{} vs 2 x {v}", third.meas["tdr"]);
}
