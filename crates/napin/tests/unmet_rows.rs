//! The unmet list's rows from a made-up build folder (written here, in a
//! temporary folder): one run of a class whose verdicts hold one failing
//! kit verdict, one failing independent verdict and one passing verdict.
//! Each failing verdict gives one row with the reason of its check: a kit
//! miss is left out of the released library, an independent miss failed
//! the run; a passing verdict gives no row.
use napin::model::CellModel;
use napin::tools::{released_ring, ReleasedRing, YOSYS_RELEASED_NOT_RUN};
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
    std::fs::copy(sample_model(), dir.join("candidate_model.json")).unwrap();
    build
}

/// The made-up sample pad's CellModel (tests/cases/ring/).
fn sample_model() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/ring/pad_sample_model.json")
}

fn sample_cell() -> CellModel {
    serde_json::from_str(&std::fs::read_to_string(sample_model()).unwrap()).unwrap()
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
    // the cell left out whole in a run of every pin: Yosys on the released
    // library not run, the ring check on it fails, in check-tools' words
    let whole = rows.iter().find(|r| r.contains("left out of the released library whole")).unwrap_or_else(|| panic!("{rows:#?}"));
    assert!(whole.ends_with(&format!("Yosys check b on the released library is not run: {YOSYS_RELEASED_NOT_RUN}")), "{whole}");
    let d = released_ring(None, &sample_cell(), &vs_of(&build), &[]);
    assert!(matches!(d, ReleasedRing::Fail(_)));
    let ring = format!("napin_made_up_pad/made_up_corner/plain: {}", d.unmet_row().unwrap());
    assert!(rows.contains(&ring), "{ring}\n{rows:#?}");
    assert!(ring.contains("fails (`napin check-tools` exits 1)") && ring.contains(d.reason().unwrap()));
    // all_rows: the static rows, then these as figures
    let all = all_rows(&build).unwrap();
    assert_eq!(all.len(), NOT_BUILT.len() + rows.len());
    assert!(all.iter().any(|r| r.starts_with("figure: ") && r.contains("PAD:capacitance")));
    let _ = std::fs::remove_dir_all(build.parent().unwrap());
}

fn vs_of(build: &std::path::Path) -> Vec<Verdict> {
    serde_json::from_str(&std::fs::read_to_string(build.join("napin_made_up_pad/made_up_corner/plain/verdicts.json")).unwrap()).unwrap()
}

fn kit(entry: &str, value: f64, pass: bool) -> Verdict {
    Verdict { check: "kit".into(), entry: entry.into(), value, limit: "median 10%".into(), pass, detail: "made-up kit detail".into() }
}

/// Each state of the released library gives the unmet row with the same
/// reason check-tools prints for the ring check on it (both come from
/// `tools::released_ring` on the same records): a sample run (not run), a
/// cell with no arc (not run), an arc with one edge (that edge timed), an
/// arc with both edges (no row).
#[test]
fn the_ring_rows_say_what_check_tools_does() {
    let build = made_up_build("ring");
    let dir = build.join("napin_made_up_pad/made_up_corner/plain");
    let place = "napin_made_up_pad/made_up_corner/plain";
    let cell = sample_cell();
    let mut no_arc = cell.clone();
    no_arc.arcs.clear();
    let mut rise_only = cell.clone();
    rise_only.arcs[0].cell_fall = None;
    rise_only.arcs[0].fall_transition = None;
    let misses = vec![
        kit("OUT-to-PAD combinational:cell_rise", 0.312, false),
        kit("OUT-to-PAD combinational:cell_fall", 0.309, false),
        kit("OUT-to-PAD combinational:rise_transition", 0.349, false),
        kit("OUT-to-PAD combinational:fall_transition", 0.227, true),
    ];
    let fall_miss = vec![
        kit("OUT-to-PAD combinational:cell_rise", 0.03, true),
        kit("OUT-to-PAD combinational:cell_fall", 0.068, true),
        kit("OUT-to-PAD combinational:rise_transition", 0.031, true),
        kit("OUT-to-PAD combinational:fall_transition", 0.146, false),
    ];
    let sample = vec!["DM[0]".to_string(), "SLOW".to_string()];
    for (what, released, vs, pins, not_run) in [
        ("sample run", None, misses.clone(), sample.clone(), true),
        ("no arc", Some(no_arc.clone()), misses.clone(), vec![], true),
        ("rise only", Some(rise_only.clone()), fall_miss.clone(), vec![], false),
        ("both edges", Some(cell.clone()), vec![], vec![], false),
    ] {
        std::fs::write(dir.join("released_model.json"), serde_json::to_string(&released).unwrap()).unwrap();
        std::fs::write(dir.join("verdicts.json"), serde_json::to_string(&vs).unwrap()).unwrap();
        std::fs::write(dir.join("results.json"), serde_json::json!({ "pins_not_measured": pins }).to_string()).unwrap();
        let rows = dynamic_rows(&build).unwrap_or_else(|e| panic!("{what}: {e}"));
        let d = released_ring(released.as_ref(), &cell, &vs, &pins);
        assert_eq!(matches!(d, ReleasedRing::NotRun(_)), not_run, "{what}: {d:?}");
        let ring_rows: Vec<&String> = rows.iter().filter(|r| r.contains("ring check (a) on the released library")).collect();
        match d.unmet_row() {
            None => assert!(ring_rows.is_empty(), "{what}: {ring_rows:#?}"),
            Some(r) => {
                assert_eq!(ring_rows, vec![&format!("{place}: {r}")], "{what}");
                assert!(r.contains(d.reason().unwrap()), "{what}");
            }
        }
        if what == "sample run" {
            let row = rows.iter().find(|r| r.contains("measured a sample of the pins")).unwrap_or_else(|| panic!("{rows:#?}"));
            assert!(row.contains("not measured here: DM[0], SLOW") && row.contains(YOSYS_RELEASED_NOT_RUN), "{row}");
            assert!(ring_rows[0].contains("is not run (`napin check-tools` prints it as NOT RUN, never a pass)"), "{ring_rows:?}");
        }
        if what == "rise only" {
            assert!(ring_rows[0].contains("times the rise edge only") && ring_rows[0].contains("the fall edge is not timed: cell_fall and fall_transition were left out by the kit gate"), "{ring_rows:?}");
        }
        if what == "no arc" {
            assert!(ring_rows[0].contains("holds the cell but no arc"), "{ring_rows:?}");
        }
    }
    // a run that measured no arc (`--caps-only`): one row names what
    // check-tools did not run, in its words, and no ring row is decided
    std::fs::write(dir.join("released_model.json"), serde_json::to_string(&None::<CellModel>).unwrap()).unwrap();
    std::fs::write(dir.join("verdicts.json"), "[]").unwrap();
    std::fs::write(dir.join("results.json"), serde_json::json!({ "pins_not_measured": sample, "arcs_measured": false }).to_string()).unwrap();
    let rows = dynamic_rows(&build).unwrap();
    let caps_only: Vec<&String> = rows.iter().filter(|r| r.contains(napin::tools::CAPS_ONLY_NOT_RUN)).collect();
    assert_eq!(caps_only.len(), 1, "{rows:#?}");
    assert!(!rows.iter().any(|r| r.contains("ring check (a) on the released library")), "{rows:#?}");
    std::fs::write(dir.join("results.json"), serde_json::json!({ "pins_not_measured": sample }).to_string()).unwrap();
    assert!(!dynamic_rows(&build).unwrap().iter().any(|r| r.contains(napin::tools::CAPS_ONLY_NOT_RUN)), "an old results.json without the flag measured its arcs");
    // a run folder without the candidate's model cannot decide the ring
    std::fs::remove_file(dir.join("candidate_model.json")).unwrap();
    let rows = dynamic_rows(&build).unwrap();
    assert!(rows.iter().any(|r| r.contains("candidate_model.json missing")), "{rows:#?}");
    let _ = std::fs::remove_dir_all(build.parent().unwrap());
}

#[test]
fn the_worst_corner_capacitance_is_listed_as_not_built() {
    assert!(NOT_BUILT.iter().any(|(k, t)| *k == "corner" && t.contains("worst-corner pin capacitance") && t.contains("not built")));
}
