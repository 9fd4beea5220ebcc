//! The planted-fault runner `tests/faults/run.sh` checks its list whole
//! before it builds or runs anything: a missing list, a list with no row, a
//! malformed row, a patch file that does not exist, one that does not say
//! it is a deliberate test bug and one that does not apply each make it
//! exit 1, naming the list (or the line) and the reason. The lists are in
//! tests/cases/faults/ and are passed by `FAULT_LIST`; none of these runs
//! needs ngspice, and each checks that no fault copy was made.
//!
//! The runner's reading of the clean run (`CLEAN_OUT`, or the tree's own
//! build/) and the pins it gives each faulty run (a row's fifth column, or
//! `sample`: the clean run's own sample) are tested with `FAULT_DRY_RUN=1`
//! on made-up clean runs written into a temporary folder: each row is
//! resolved and its command printed, and nothing is built or run.
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().expect("project folder")
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/faults").join(name)
}

/// Run the script on `list` (with `extra` environment); returns the exit
/// code and the output. FAULT_ROOT is a fresh path that must not be made.
fn run(test: &str, list: &Path, extra: &[(&str, &str)]) -> (Option<i32>, String) {
    let fault_root = std::env::temp_dir().join(format!("napin-faults-list-{test}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&fault_root);
    let mut c = Command::new("bash");
    c.arg(root().join("tests/faults/run.sh"))
        .env("FAULT_LIST", list)
        .env("FAULT_ROOT", &fault_root)
        .env("NAPIN_WORK", std::env::temp_dir().join(format!("napin-faults-list-work-{test}-{}", std::process::id())))
        .env_remove("CLEAN_OUT")
        .env_remove("FAULT_DRY_RUN");
    for (k, v) in extra {
        c.env(k, v);
    }
    let o = c.output().expect("bash runs");
    let text = format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
    assert!(!fault_root.exists(), "{test}: a fault copy was made under {}:\n{text}", fault_root.display());
    (o.status.code(), text)
}

/// The list must be refused before any fault runs, with `why` in the output.
fn refused(test: &str, list: &Path, why: &[&str]) {
    let (code, text) = run(test, list, &[]);
    assert_eq!(code, Some(1), "{test}: exit code\n{text}");
    for w in why {
        assert!(text.contains(w), "{test}: output lacks `{w}`:\n{text}");
    }
    assert!(!text.contains(" passed, 0 failed"), "{test}: reported no failure:\n{text}");
}

#[test]
fn a_missing_list_fails() {
    let list = case("nokit_LIST");
    assert!(!list.exists());
    refused("missing", &list, &["nokit_LIST", "missing or unreadable"]);
}

#[test]
fn a_list_with_no_row_fails() {
    refused("empty", &case("empty_LIST"), &["empty_LIST", "holds no row", "none was run"]);
}

#[test]
fn a_malformed_row_fails_naming_its_line() {
    refused("malformed", &case("malformed_LIST"), &["malformed_LIST line 2", "3 fields"]);
    refused("bad_class", &case("bad_class_LIST"), &["bad_class_LIST line 2", "`nokit` is not plain or extracted"]);
}

#[test]
fn a_patch_file_that_does_not_exist_fails() {
    refused("missing_patch", &case("missing_patch_LIST"), &["missing_patch_LIST line 2", "nokit.patch does not exist"]);
}

#[test]
fn a_patch_not_marked_as_a_test_bug_fails() {
    refused("no_header", &case("no_header_LIST"), &["no_header.patch does not say", "deliberate test bug"]);
}

#[test]
fn a_patch_that_does_not_apply_fails() {
    refused("does_not_apply", &case("does_not_apply_LIST"), &["does_not_apply.patch does not apply", "none was run"]);
}

#[test]
fn the_committed_list_passes_the_whole_list_check() {
    // a pad with no clean run: each row then stops at "clean run's verdicts
    // missing", after the list check and before any copy is built
    let list = root().join("tests/faults/LIST");
    let (code, text) = run("committed", &list, &[("PAD", "nokit_pad")]);
    assert_eq!(code, Some(1), "{text}");
    assert!(!text.contains("none was run"), "the committed list fails the list check:\n{text}");
    let rows = std::fs::read_to_string(&list).unwrap().lines().filter(|l| !l.trim().is_empty() && !l.trim_start().starts_with('#')).count();
    // the specification's four CI faults and the Miller fault, on the plain
    // class, three of them on the extracted class too, and the fault only
    // the independent reference catches
    assert!(rows >= 9, "{rows} rows");
    assert_eq!(text.matches("clean run's verdicts missing").count(), rows, "{text}");
}

// --- the runner's clean run (CLEAN_OUT) and the faulty run's pins, with
// FAULT_DRY_RUN=1: each row is resolved and its command printed, nothing is
// built or run (and the script exits 1: nothing passed).

const PAD: &str = "sky130_fd_io__top_gpiov2";
const CORNER: &str = "tt_tt_025C_1v80_3v30";

/// A made-up folder `<tmp>/<test>/` holding `LIST` (with `rows`) and a copy
/// of tests/faults/cap_unit_1000.patch beside it (it applies to the tree).
fn dry_list(test: &str, rows: &str) -> (PathBuf, PathBuf) {
    let dir = std::env::temp_dir().join(format!("napin-faults-dry-{test}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::copy(root().join("tests/faults/cap_unit_1000.patch"), dir.join("cap_unit_1000.patch")).unwrap();
    std::fs::write(dir.join("LIST"), format!("# MADE-UP TEST LIST\n{rows}")).unwrap();
    (dir.clone(), dir.join("LIST"))
}

/// A made-up clean run of `class` under `out/build/...`: one passing
/// verdict, and a results.json naming the pins measured (`not_measured`
/// empty: every pin).
fn clean_run(out: &Path, class: &str, measured: &[&str], not_measured: &[&str]) -> PathBuf {
    let d = out.join("build").join(PAD).join(CORNER).join(class);
    std::fs::create_dir_all(&d).unwrap();
    std::fs::write(
        d.join("verdicts.json"),
        r#"[{"check":"independent","entry":"PAD:capacitance","value":0.001,"limit":"made-up","pass":true,"detail":"made-up"}]"#,
    )
    .unwrap();
    let caps: Vec<serde_json::Value> = measured.iter().map(|p| serde_json::json!({ "pin": p })).collect();
    std::fs::write(d.join("results.json"), serde_json::json!({ "pins_not_measured": not_measured, "caps": caps }).to_string()).unwrap();
    d.join("verdicts.json")
}

/// Run the script in `cwd` with FAULT_DRY_RUN=1 and `extra`.
fn dry_run(test: &str, list: &Path, cwd: &Path, extra: &[(&str, &str)]) -> (Option<i32>, String) {
    let mut env: Vec<(&str, &str)> = vec![("FAULT_DRY_RUN", "1")];
    env.extend_from_slice(extra);
    let fault_root = std::env::temp_dir().join(format!("napin-faults-list-{test}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&fault_root);
    let mut c = Command::new("bash");
    c.arg(root().join("tests/faults/run.sh")).current_dir(cwd).env("FAULT_LIST", list).env("FAULT_ROOT", &fault_root).env_remove("CLEAN_OUT");
    for (k, v) in env {
        c.env(k, v);
    }
    let o = c.output().expect("bash runs");
    let text = format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
    assert!(!fault_root.exists(), "{test}: a fault copy was made under {}:\n{text}", fault_root.display());
    assert!(!text.contains(" passed, 0 failed"), "{test}: a dry run reported a pass:\n{text}");
    (o.status.code(), text)
}

const SAMPLE: [&str; 5] = ["PAD", "OUT", "DM[1]", "HLD_H_N", "ENABLE_INP_H"];

#[test]
fn the_runner_reads_the_clean_run_under_clean_out_and_gives_the_faulty_run_the_clean_sample() {
    let (dir, list) = dry_list(
        "sample",
        "cap_unit_1000.patch | extracted | independent | PAD:capacitance | sample\n\
         cap_unit_1000.patch | extracted | independent | OUT:capacitance | OUT\n\
         cap_unit_1000.patch | plain | independent | PAD:capacitance\n\
         cap_unit_1000.patch | plain | independent | PAD:capacitance | sample\n",
    );
    let ci = dir.join("ci");
    let ex = clean_run(&ci, "extracted", &SAMPLE, &["ANALOG_EN", "SLOW"]);
    let pl = clean_run(&ci, "plain", &["PAD", "OUT", "SLOW"], &[]);
    // CLEAN_OUT relative to the folder the script starts in, as the
    // Makefile passes it (build/ci)
    let (code, text) = dry_run("sample", &list, &dir, &[("CLEAN_OUT", "ci")]);
    assert_eq!(code, Some(1), "{text}");
    let line = |class: &str, args: &str| format!("clean verdicts {}; would run: napin-fault run --pad {PAD} --corner {CORNER} --class {class}{args}\n", if class == "plain" { pl.display() } else { ex.display() });
    assert!(text.contains(&line("extracted", " --pin PAD --pin OUT --pin DM[1] --pin HLD_H_N --pin ENABLE_INP_H")), "{text}");
    assert!(text.contains(&line("extracted", " --pin OUT")), "{text}");
    // the plain clean run measured every pin: `sample` and no column alike
    // give no --pin
    assert_eq!(text.matches(&line("plain", "")).count(), 2, "{text}");
    assert!(text.contains("4 rows resolved, 0 refused, none built or run; 0 passed"), "{text}");
    // without CLEAN_OUT the tree's own build/ is read
    let (_, text) = dry_run("sample_tree", &list, &dir, &[("PAD", "nokit_pad")]);
    assert!(text.contains(&format!("clean run's verdicts missing ({}/build/nokit_pad/{CORNER}/extracted/verdicts.json)", root().display())), "{text}");
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn a_faulty_run_outside_the_clean_sample_is_refused() {
    let (dir, list) = dry_list(
        "outside",
        "cap_unit_1000.patch | extracted | independent | PAD:capacitance\n\
         cap_unit_1000.patch | extracted | independent | SLOW:capacitance | OUT,SLOW\n",
    );
    let ci = dir.join("ci");
    clean_run(&ci, "extracted", &SAMPLE, &["SLOW"]);
    let (code, text) = dry_run("outside", &list, &dir, &[("CLEAN_OUT", ci.to_str().unwrap())]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("the clean run measured a sample of the pins (PAD OUT DM[1] HLD_H_N ENABLE_INP_H) and this row names none"), "{text}");
    assert!(text.contains("pins SLOW are not in the clean run's sample"), "{text}");
    assert!(text.contains("0 rows resolved, 2 refused"), "{text}");
    assert!(!text.contains("would run"), "{text}");
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn a_clean_run_without_its_verdicts_or_results_is_refused() {
    let (dir, list) = dry_list("no_results", "cap_unit_1000.patch | extracted | independent | PAD:capacitance | sample\n");
    let ci = dir.join("ci");
    let (_, text) = dry_run("no_verdicts", &list, &dir, &[("CLEAN_OUT", ci.to_str().unwrap())]);
    assert!(text.contains(&format!("clean run's verdicts missing ({}/build/{PAD}/{CORNER}/extracted/verdicts.json)", ci.display())), "{text}");
    let v = clean_run(&ci, "extracted", &SAMPLE, &["SLOW"]);
    std::fs::remove_file(v.with_file_name("results.json")).unwrap();
    let (code, text) = dry_run("no_results", &list, &dir, &[("CLEAN_OUT", ci.to_str().unwrap())]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("results.json) are missing or unreadable"), "{text}");
    // garbled
    std::fs::write(v.with_file_name("results.json"), "{ \"pins_not_measured\": [\"SLOW\"], \"caps\": ").unwrap();
    let (_, text) = dry_run("garbled_results", &list, &dir, &[("CLEAN_OUT", ci.to_str().unwrap())]);
    assert!(text.contains("missing or unreadable") && text.contains("0 rows resolved, 1 refused"), "{text}");
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn a_malformed_pins_column_fails_the_list_check() {
    for (test, pins, why) in [("sample_and_pin", "sample,OUT", "`sample` stands alone"), ("empty_pin", "OUT,,SLOW", "with an empty name")] {
        let (dir, list) = dry_list(test, &format!("cap_unit_1000.patch | extracted | independent | PAD:capacitance | {pins}\n"));
        let (code, text) = run(test, &list, &[]);
        assert_eq!(code, Some(1), "{test}: {text}");
        assert!(text.contains(why) && text.contains("none was run"), "{test}: {text}");
        let _ = std::fs::remove_dir_all(&dir);
    }
}

/// The committed list against a made-up clean run of CI's sample (the
/// plain class whole, the extracted class on the Makefile's
/// CI_EXTRACTED_PINS): every row resolves, none measures a pin outside the
/// sample.
#[test]
fn the_committed_list_fits_ci_s_sample() {
    let mk = std::fs::read_to_string(root().join("Makefile")).unwrap();
    let line = mk.lines().find(|l| l.starts_with("CI_EXTRACTED_PINS")).expect("CI_EXTRACTED_PINS in the Makefile");
    let pins: Vec<&str> = line.split(":=").nth(1).unwrap().split_whitespace().collect();
    assert!(pins.len() >= 2 && pins.contains(&"PAD") && pins.contains(&"OUT"), "{pins:?}");
    let ci = std::env::temp_dir().join(format!("napin-faults-dry-ci-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&ci);
    clean_run(&ci, "extracted", &pins, &["SLOW"]);
    clean_run(&ci, "plain", &["PAD", "OUT"], &[]);
    let list = root().join("tests/faults/LIST");
    let (code, text) = dry_run("committed_ci", &list, &root(), &[("CLEAN_OUT", ci.to_str().unwrap())]);
    assert_eq!(code, Some(1), "{text}");
    let rows = std::fs::read_to_string(&list).unwrap().lines().filter(|l| !l.trim().is_empty() && !l.trim_start().starts_with('#')).count();
    assert!(text.contains(&format!("{rows} rows resolved, 0 refused")), "{text}");
    let _ = std::fs::remove_dir_all(&ci);
}

#[test]
fn a_caps_only_clean_run_makes_the_faulty_run_caps_only() {
    let (dir, list) = dry_list(
        "caps_only",
        "cap_unit_1000.patch | extracted | independent | PAD:capacitance | sample\n\
         cap_unit_1000.patch | plain | independent | PAD:capacitance\n",
    );
    let ci = dir.join("ci");
    let ex = clean_run(&ci, "extracted", &SAMPLE, &["SLOW"]);
    // the extracted clean run measured no arc; the plain one did (no key:
    // arcs measured, as in a results.json written before the flag)
    let results = ex.with_file_name("results.json");
    let mut r: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&results).unwrap()).unwrap();
    r["arcs_measured"] = serde_json::Value::Bool(false);
    std::fs::write(&results, r.to_string()).unwrap();
    let pl = clean_run(&ci, "plain", &["PAD", "OUT"], &[]);
    let (code, text) = dry_run("caps_only", &list, &dir, &[("CLEAN_OUT", ci.to_str().unwrap())]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains(&format!("clean verdicts {}; would run: napin-fault run --pad {PAD} --corner {CORNER} --class extracted --pin PAD --pin OUT --pin DM[1] --pin HLD_H_N --pin ENABLE_INP_H --caps-only\n", ex.display())), "{text}");
    assert!(text.contains(&format!("clean verdicts {}; would run: napin-fault run --pad {PAD} --corner {CORNER} --class plain\n", pl.display())), "{text}");
    let _ = std::fs::remove_dir_all(&dir);
}
