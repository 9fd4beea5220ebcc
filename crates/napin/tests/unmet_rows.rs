//! The unmet list's rows from a made-up build folder (written here, in a
//! temporary folder): one run of a class whose verdicts hold one failing
//! kit verdict, one failing independent verdict and one passing verdict.
//! Each failing verdict gives one row with the reason of its check: a kit
//! miss is left out of the released library, an independent miss failed
//! the run; a passing verdict gives no row.
use napin::unmet::{all_rows, dynamic_rows, NOT_BUILT};
use napin::verify::gate::Verdict;
use std::path::PathBuf;

fn verdict(check: &str, entry: &str, value: f64, pass: bool) -> Verdict {
    Verdict { check: check.into(), entry: entry.into(), value, limit: "made-up limit".into(), pass, detail: format!("made-up {check} detail") }
}

/// `<tmp>/build/<pad>/<corner>/plain/` with verdicts.json and a
/// released_model.json of `null` (the cell left out whole).
fn made_up_build(test: &str) -> PathBuf {
    let build = std::env::temp_dir().join(format!("napin-unmet-{test}-{}", std::process::id())).join("build");
    let _ = std::fs::remove_dir_all(&build);
    let dir = build.join("napin_made_up_pad/made_up_corner/plain");
    std::fs::create_dir_all(&dir).unwrap();
    let vs = vec![
        verdict("kit", "PAD<-OUT:cell_rise", 0.312, false),
        verdict("independent", "PAD:capacitance", 0.071, false),
        verdict("independent", "OUT:capacitance", 0.004, true),
    ];
    std::fs::write(dir.join("verdicts.json"), serde_json::to_string_pretty(&vs).unwrap()).unwrap();
    std::fs::write(dir.join("released_model.json"), "null").unwrap();
    build
}

#[test]
fn each_failing_verdict_gives_the_reason_of_its_check() {
    let build = made_up_build("reasons");
    let rows = dynamic_rows(&build).unwrap_or_else(|e| panic!("{e}"));
    let row = |entry: &str| -> &String {
        let m: Vec<&String> = rows.iter().filter(|r| r.contains(&format!(" {entry}: "))).collect();
        assert_eq!(m.len(), 1, "one row for {entry}: {rows:#?}");
        m[0]
    };
    let kit = row("PAD<-OUT:cell_rise");
    assert!(kit.contains("napin_made_up_pad/made_up_corner/plain") && kit.contains("kit check missed: 31.2%"), "{kit}");
    assert!(kit.ends_with("— left out of the released library"), "{kit}");
    assert!(!kit.contains("the run failed"), "{kit}");
    let ind = row("PAD:capacitance");
    assert!(ind.contains("independent check missed: 7.1%"), "{ind}");
    assert!(ind.ends_with("— the run failed on this miss"), "{ind}");
    assert!(!ind.contains("left out of the released library"), "{ind}");
    assert!(!rows.iter().any(|r| r.contains("OUT:capacitance")), "a passing verdict gave a row: {rows:#?}");
    // the cell left out whole, and no arc released
    assert!(rows.iter().any(|r| r.contains("left out of the released library whole")), "{rows:#?}");
    // all_rows: the static rows, then these as figures
    let all = all_rows(&build).unwrap();
    assert_eq!(all.len(), NOT_BUILT.len() + rows.len());
    assert!(all.iter().any(|r| r.starts_with("figure: ") && r.contains("PAD:capacitance")));
    let _ = std::fs::remove_dir_all(build.parent().unwrap());
}

#[test]
fn the_worst_corner_capacitance_is_listed_as_not_built() {
    assert!(NOT_BUILT.iter().any(|(k, t)| *k == "corner" && t.contains("worst-corner pin capacitance") && t.contains("not built")));
}
