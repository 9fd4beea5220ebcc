//! A failed run leaves the previous run's outputs untouched and says so
//! (issue 6, item 5): the run is pointed at an ngspice that fails every
//! deck (a script in the test's folder), after a "previous run" has left
//! a released library and a build folder; both must be byte-identical
//! afterwards, the failure must be kept under build/.failed/ with its
//! error, and `napin unmet` must list it.
use std::path::{Path, PathBuf};
use std::process::Command;

const PAD: &str = "sky130_fd_io__top_gpiov2";
const CORNER: &str = "tt_tt_025C_1v80_3v30";

fn scratch(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join("run_integrity").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// An ngspice that answers `-v` as the real one does and fails every deck.
fn failing_ngspice(dir: &Path) -> PathBuf {
    let p = dir.join("ngspice-fails");
    std::fs::write(&p, "#!/bin/sh\nif [ \"$1\" = \"-v\" ]; then exec ngspice -v; fi\necho 'Error: this ngspice fails every deck (run_integrity test)'\nexit 1\n").unwrap();
    use std::os::unix::fs::PermissionsExt;
    std::fs::set_permissions(&p, std::fs::Permissions::from_mode(0o755)).unwrap();
    p
}

#[test]
fn a_failed_run_leaves_the_previous_outputs_untouched_and_says_so() {
    let d = scratch("failed");
    let out = d.join("out");
    let lib = out.join("lib").join(format!("{PAD}__{CORNER}__plain.lib"));
    let report = out.join("build").join(PAD).join(CORNER).join("plain").join("report.md");
    std::fs::create_dir_all(lib.parent().unwrap()).unwrap();
    std::fs::create_dir_all(report.parent().unwrap()).unwrap();
    std::fs::write(&lib, "/* the previous run's library */\n").unwrap();
    std::fs::write(&report, "the previous run's report\n").unwrap();

    let o = Command::new(env!("CARGO_BIN_EXE_napin"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["run", "--pad", PAD, "--corner", CORNER, "--class", "plain", "--out", out.to_str().unwrap(), "--work", d.join("work").to_str().unwrap()])
        .env("NAPIN_NGSPICE", failing_ngspice(&d))
        .env("NAPIN_JOBS", "1")
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&o.stderr);
    assert_eq!(o.status.code(), Some(1), "{err}");
    assert!(err.contains("FAILED") && err.contains("left untouched"), "{err}");
    assert!(err.contains("summary") && err.contains("FAILED"), "{err}");
    assert_eq!(std::fs::read_to_string(&lib).unwrap(), "/* the previous run's library */\n");
    assert_eq!(std::fs::read_to_string(&report).unwrap(), "the previous run's report\n");
    let kept = out.join("build/.failed").join(PAD).join(CORNER).join("plain").join("error.txt");
    let e = std::fs::read_to_string(&kept).unwrap_or_else(|e| panic!("{}: {e}\n{err}", kept.display()));
    assert!(e.contains("fails every deck") || e.contains("ngspice"), "{e}");
    assert!(!out.join("build/.staging").join(PAD).join(CORNER).join("plain").exists(), "the staging folder was left");

    let u = Command::new(env!("CARGO_BIN_EXE_napin")).current_dir(env!("CARGO_MANIFEST_DIR")).args(["unmet", "--out", out.to_str().unwrap()]).output().unwrap();
    let ut = String::from_utf8_lossy(&u.stdout);
    assert!(ut.contains(&format!("{PAD}/{CORNER}/plain: the last run failed")), "{ut}");
}
