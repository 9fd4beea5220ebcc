//! The command line as a new user meets it: each trial of issue 6 that
//! needs no simulation, run on the built binary. Outputs go to a fresh
//! folder given by `--out`, and each trial checks that nothing was run.
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn napin() -> Command {
    let mut c = Command::new(env!("CARGO_BIN_EXE_napin"));
    // run from inside the project, as a user would
    c.current_dir(env!("CARGO_MANIFEST_DIR"));
    c.env_remove("PDK").env("PDK_ROOT", std::env::var_os("PDK_ROOT").unwrap_or_else(|| "/opt/pdk".into()));
    c
}

fn scratch(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("napin-cli-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn text(o: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr))
}

/// Nothing was run: no build folder and no library under `out`.
fn nothing_ran(out: &Path) {
    assert!(!out.join("build").exists(), "a build folder was made under {}", out.display());
    assert!(!out.join("lib").exists(), "a library folder was made under {}", out.display());
}

#[test]
fn run_help_prints_usage_and_runs_nothing() {
    let out = scratch("help");
    for args in [vec!["run", "--help"], vec!["help", "run"], vec!["run", "-h"]] {
        let mut a = args.clone();
        if a[0] == "run" {
            a.extend(["--out", out.to_str().unwrap()]);
        }
        let o = napin().args(&a).output().unwrap();
        let t = text(&o);
        assert!(o.status.success(), "{args:?}: {t}");
        for word in ["--pad", "--corner", "--class", "--out", "--work", "sky130_fd_io__top_gpiov2", "tt_tt_025C_1v80_3v30", "plain", "extracted", "PDK_ROOT", "PDK ", "NAPIN_WORK", "NAPIN_JOBS", "NAPIN_NGSPICE"] {
            assert!(t.contains(word), "{args:?}: usage lacks `{word}`:\n{t}");
        }
    }
    nothing_ran(&out);
}

#[test]
fn every_subcommand_has_help_and_version() {
    let version = format!("napin {}", env!("CARGO_PKG_VERSION"));
    let o = napin().arg("--version").output().unwrap();
    assert!(o.status.success() && text(&o).contains(&version), "{}", text(&o));
    for sub in [vec!["run"], vec!["check-tools"], vec!["merge"], vec!["unmet"], vec!["cache"], vec!["cache", "verify"], vec!["cache", "clear"]] {
        for flag in ["--help", "--version"] {
            let mut a = sub.clone();
            a.push(flag);
            let o = napin().args(&a).output().unwrap();
            let t = text(&o);
            assert!(o.status.success(), "{a:?}: {t}");
            if flag == "--version" {
                // clap names a subcommand `napin-run` etc.
                assert!(t.starts_with("napin") && t.trim_end().ends_with(env!("CARGO_PKG_VERSION")), "{a:?}: {t}");
            } else {
                assert!(t.contains("Usage:") && t.contains("PDK_ROOT"), "{a:?}: {t}");
            }
        }
    }
}

#[test]
fn nokit_fails_before_any_run_in_every_subcommand() {
    let out = scratch("nokit");
    for sub in ["run", "check-tools"] {
        let o = napin().args([sub, "--out", out.to_str().unwrap()]).env("PDK", "nokit").output().unwrap();
        let t = text(&o);
        assert_eq!(o.status.code(), Some(1), "{sub}: {t}");
        assert!(t.contains("nokit") && t.contains("does not exist") && t.contains("sky130A"), "{sub}: {t}");
    }
    nothing_ran(&out);
}

#[test]
fn unset_pdk_root_fails_naming_it() {
    let out = scratch("nopdkroot");
    let o = napin().args(["run", "--out", out.to_str().unwrap()]).env_remove("PDK_ROOT").output().unwrap();
    let t = text(&o);
    assert_eq!(o.status.code(), Some(1), "{t}");
    assert!(t.contains("PDK_ROOT is not set"), "{t}");
    nothing_ran(&out);
}

#[test]
fn unknown_pad_corner_and_class_list_the_known_ones() {
    let out = scratch("unknown");
    let o = napin().args(["run", "--out", out.to_str().unwrap(), "--pad", "nokit_pad"]).output().unwrap();
    let t = text(&o);
    assert_eq!(o.status.code(), Some(1), "{t}");
    assert!(t.contains("unknown pad `nokit_pad`") && t.contains("sky130_fd_io__top_gpiov2"), "{t}");
    let o = napin().args(["run", "--out", out.to_str().unwrap(), "--corner", "nokit_corner"]).output().unwrap();
    let t = text(&o);
    assert_eq!(o.status.code(), Some(1), "{t}");
    assert!(t.contains("nokit_corner") && t.contains("tt_tt_025C_1v80_3v30") && t.contains("ff_ff_n40C_1v95_5v50"), "{t}");
    let o = napin().args(["run", "--out", out.to_str().unwrap(), "--class", "nokit_class"]).output().unwrap();
    let t = text(&o);
    assert_eq!(o.status.code(), Some(2), "{t}");
    assert!(t.contains("nokit_class") && t.contains("plain") && t.contains("extracted"), "{t}");
    // a good corner after a bad one: still nothing runs
    let o = napin().args(["run", "--out", out.to_str().unwrap(), "--corner", "tt_tt_025C_1v80_3v30", "--corner", "nokit_corner"]).output().unwrap();
    assert_eq!(o.status.code(), Some(1), "{}", text(&o));
    nothing_ran(&out);
}

#[test]
fn outside_a_project_fails_naming_the_folder() {
    let out = scratch("outside");
    let o = Command::new(env!("CARGO_BIN_EXE_napin")).current_dir(&out).args(["run"]).output().unwrap();
    let t = text(&o);
    assert_eq!(o.status.code(), Some(1), "{t}");
    assert!(t.contains("not inside a napin project") && t.contains(out.to_str().unwrap()), "{t}");
    nothing_ran(&out);
}

#[test]
fn make_run_passes_the_corner_to_every_napin_command() {
    // the trial: `make run CORNER=ff_ff_n40C_1v95_5v50` ran tt, then failed
    // in the merge; now every napin command of the rule names the corner
    let root = napin::env::project().unwrap();
    let o = Command::new("make").current_dir(&root).args(["-n", "run", "CORNER=ff_ff_n40C_1v95_5v50"]).output().unwrap();
    let t = text(&o);
    assert!(o.status.success(), "{t}");
    let napin_lines: Vec<&str> = t.lines().filter(|l| l.contains("target/release/napin run") || l.contains("target/release/napin check-tools")).collect();
    assert_eq!(napin_lines.len(), 2, "{t}");
    for l in napin_lines {
        assert!(l.contains("--corner ff_ff_n40C_1v95_5v50"), "{l}");
        assert!(!l.contains("tt_tt_025C"), "{l}");
    }
    assert!(!t.contains("NAPIN_WORK"), "make sets no work folder of its own: {t}");
}
