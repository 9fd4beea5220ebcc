//! The planted-fault runner `tests/faults/run.sh` checks its list whole
//! before it builds or runs anything: a missing list, a list with no row, a
//! malformed row, a patch file that does not exist, one that does not say
//! it is a deliberate test bug and one that does not apply each make it
//! exit 1, naming the list (or the line) and the reason. The lists are in
//! tests/cases/faults/ and are passed by `FAULT_LIST`; none of these runs
//! needs ngspice, and each checks that no fault copy was made.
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
        .env("NAPIN_WORK", std::env::temp_dir().join(format!("napin-faults-list-work-{test}-{}", std::process::id())));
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
    assert!(rows >= 10, "{rows} rows");
    assert_eq!(text.matches("clean run's verdicts missing").count(), rows, "{text}");
}
