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
    let work = out.join("work");
    let merged = out.join("merged.lib");
    let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/ring/pad_sample.lib");
    let (o_, w_, m_, s_) = (out.to_str().unwrap(), work.to_str().unwrap(), merged.to_str().unwrap(), sample.to_str().unwrap());
    for args in [
        vec!["run", "--out", o_],
        vec!["check-tools", "--out", o_],
        vec!["unmet", "--out", o_],
        vec!["cache", "verify", "--work", w_],
        vec!["cache", "clear", "--work", w_],
        vec!["merge", "--name", "napin_nokit", "--out", m_, s_],
    ] {
        let o = napin().args(&args).env("PDK", "nokit").output().unwrap();
        let t = text(&o);
        assert_eq!(o.status.code(), Some(1), "{args:?}: {t}");
        assert!(t.contains("nokit") && t.contains("does not exist") && t.contains("sky130A"), "{args:?}: {t}");
    }
    nothing_ran(&out);
    assert!(!work.exists(), "a work folder was made");
    assert!(!merged.exists(), "a merged library was written");
}

#[test]
fn an_unknown_pin_lists_the_configured_ones_before_anything_runs() {
    let out = scratch("pin");
    let work = out.join("work");
    for class in ["plain", "extracted"] {
        let o = napin()
            .args(["run", "--out", out.to_str().unwrap(), "--work", work.to_str().unwrap(), "--class", class, "--pin", "PAD", "--pin", "NOKIT_PIN"])
            .output()
            .unwrap();
        let t = text(&o);
        assert_eq!(o.status.code(), Some(1), "{class}: {t}");
        assert!(t.contains("--pin NOKIT_PIN") && t.contains("capacitance.pins") && t.contains("SLOW") && t.contains("OUT"), "{class}: {t}");
        // before any extraction or deck: no progress line of a run
        assert!(!t.contains("extract") && !t.contains("phase 1") && !t.contains("workers"), "{class}: {t}");
    }
    nothing_ran(&out);
    assert!(!out.exists() || std::fs::read_dir(&out).unwrap().next().is_none(), "something was written under {}", out.display());
}

#[test]
fn out_or_work_naming_a_file_asks_for_a_folder() {
    let dir = scratch("file");
    let file = dir.join("a_file");
    std::fs::write(&file, "not a folder\n").unwrap();
    let (f, d) = (file.to_str().unwrap(), dir.to_str().unwrap());
    let under = file.join("below");
    for (args, what) in [
        (vec!["run", "--out", f], "--out"),
        (vec!["unmet", "--out", f], "--out"),
        (vec!["check-tools", "--out", f], "--out"),
        (vec!["run", "--out", d, "--work", f], "--work"),
        (vec!["cache", "verify", "--work", f], "--work"),
        (vec!["cache", "clear", "--work", f], "--work"),
        (vec!["run", "--out", under.to_str().unwrap()], "--out"),
    ] {
        let o = napin().args(&args).output().unwrap();
        let t = text(&o);
        assert_eq!(o.status.code(), Some(1), "{args:?}: {t}");
        assert!(t.contains(what) && t.contains(f) && t.contains("is a file; a folder is needed"), "{args:?}: {t}");
        assert!(!t.contains("os error"), "{args:?}: {t}");
    }
    // NAPIN_WORK naming a file is named as such
    let o = napin().args(["cache", "verify"]).env("NAPIN_WORK", &file).output().unwrap();
    let t = text(&o);
    assert_eq!(o.status.code(), Some(1), "{t}");
    assert!(t.contains("NAPIN_WORK") && t.contains("a folder is needed"), "{t}");
    assert_eq!(std::fs::read_to_string(&file).unwrap(), "not a folder\n");
    nothing_ran(&dir);
}

#[test]
fn merge_refuses_two_netlist_classes_naming_both() {
    let dir = scratch("merge");
    let sample = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/ring/pad_sample.lib")).unwrap();
    let lib = |class: &str| {
        let p = dir.join(format!("{class}.lib"));
        let t = sample.replacen("library (\"napin_sample_pad\")", &format!("library (\"napin_sample_pad__tt_tt_025C_1v80_3v30__{class}\")"), 1);
        assert_ne!(t, sample);
        std::fs::write(&p, t).unwrap();
        p
    };
    let (a, b) = (lib("plain"), lib("extracted"));
    let merged = dir.join("merged.lib");
    let o = napin().args(["merge", "--name", "napin_both", "--out", merged.to_str().unwrap(), a.to_str().unwrap(), b.to_str().unwrap()]).output().unwrap();
    let t = text(&o);
    assert_eq!(o.status.code(), Some(1), "{t}");
    for s in [a.to_str().unwrap(), b.to_str().unwrap(), "`plain`", "`extracted`", "netlist class"] {
        assert!(t.contains(s), "`{s}` missing: {t}");
    }
    assert!(!merged.exists());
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
