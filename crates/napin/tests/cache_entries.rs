//! Cache entries: atomic writes (a writer stopped between the temporary file
//! and the rename leaves nothing that is read), checks on read (checksum,
//! measurements against the log, ngspice version), the rejection and
//! progress lines on stderr, `cache::verify` and `cache::clear`, the
//! ngspice version read, include errors and the per-file hash memo.
//! Real ngspice runs of the RC decks in tests/cases/cache/, one at a time.
mod cache_common;
use cache_common::{lock, Case};
use napin::cache::{self, Entry, Lookup};
use napin::runner::Runner;
use std::path::{Path, PathBuf};

/// Add `delta` to the `tdr` an entry file records, as a hand edit would
/// (valid JSON, checksum left as it was); the value before the edit.
fn hand_edit_tdr(path: &Path, delta: f64) -> f64 {
    let text = std::fs::read_to_string(path).unwrap();
    let mut j: serde_json::Value = serde_json::from_str(&text).unwrap();
    let v = j["body"]["meas"]["tdr"].as_f64().unwrap();
    j["body"]["meas"]["tdr"] = serde_json::json!(v + delta);
    std::fs::write(path, serde_json::to_string_pretty(&j).unwrap()).unwrap();
    v
}

/// Run `deck` and read back the entry it left: the result, the entry's
/// file and the entry.
fn run_and_read(c: &Case, deck: &str) -> (napin::runner::RunResult, PathBuf, Entry) {
    let r = c.run(deck);
    let path = cache::entry_path(&c.cache(), &r.hash);
    let e = Entry::read(&path).unwrap();
    (r, path, e)
}

fn write_entry_file(path: &Path, e: &Entry) {
    std::fs::write(path, serde_json::to_string_pretty(e).unwrap()).unwrap();
}

/// Scenarios run in a child process of this test binary (see
/// `Case::child`); without `NAPIN_CACHE_CHILD` this test does nothing.
#[test]
fn child() {
    let Ok(scenario) = std::env::var("NAPIN_CACHE_CHILD") else { return };
    let c = Case::at(Path::new(&std::env::var("NAPIN_CACHE_CASE").unwrap()));
    match scenario.as_str() {
        // write a complete, checksummed entry for rc.sp whose value is
        // 1 s to its temporary file, then die before the rename
        "abort-before-rename" => {
            let runner = c.runner();
            let job = c.job("rc.sp");
            let key = runner.deck_key(&job, &runner.run_dir(0)).unwrap();
            let body = cache::EntryBody {
                key: key.key.clone(),
                input: key.input,
                deck_name: job.name.clone(),
                meas: [("tdr".to_string(), 1.0)].into_iter().collect(),
                log: "tdr                 =  1.000000e+00 targ=  2.0e+00 trig=  1.0e+00\n".to_string(),
            };
            let pending = cache::write_entry_parts(&c.cache(), &Entry::new(body)).unwrap();
            eprintln!("tmp {}", pending.tmp_path().display());
            std::process::abort();
        }
        // three decks, one worker, in order: rc_lib (cached), rc (edited
        // entry), rc_fails (ngspice cannot make the measurement)
        "progress" => {
            let runner = c.runner();
            let r = runner.run_all(vec![c.job("rc_lib.sp"), c.job("rc.sp"), c.job("rc_fails.sp")]);
            assert!(r.is_err());
        }
        other => panic!("unknown scenario {other}"),
    }
}

#[test]
fn writer_stopped_before_the_rename_leaves_no_entry() {
    let _g = lock();
    let c = Case::new("cache-entries", "abort");
    let out = c.child("abort-before-rename");
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success(), "the child was to abort: {err}");
    let tmp = PathBuf::from(err.lines().find_map(|l| l.strip_prefix("tmp ")).expect("the child wrote a temporary file"));
    assert!(tmp.is_file());
    assert!(tmp.file_name().unwrap().to_string_lossy().contains(".json.tmp."));
    // the temporary file is a complete entry, and still never read
    let written = Entry::read(&tmp).unwrap();
    written.check_checksum().unwrap();
    assert!(c.files().iter().all(|f| !f.ends_with(".json")), "{:?}", c.files());
    // a truncated temporary file beside it, as a kill mid-write leaves
    let half = std::fs::read(&tmp).unwrap();
    let tmp2 = c.cache().join(format!("{}.json.tmp.1.0", written.body.key));
    std::fs::write(&tmp2, &half[..half.len() / 3]).unwrap();
    let runner = c.runner();
    let key = runner.deck_key(&c.job("rc.sp"), &runner.run_dir(0)).unwrap();
    assert_eq!(key.key, written.body.key);
    assert!(matches!(cache::lookup(&c.cache(), &key, &["tdr".to_string()]), Lookup::Miss));
    let r = c.run("rc.sp");
    assert!(!r.cached);
    assert!(r.rejected.is_none(), "{:?}", r.rejected);
    assert!(r.meas["tdr"] > 0.6e-9 && r.meas["tdr"] < 0.8e-9, "{}", r.meas["tdr"]);
    let again = c.run("rc.sp");
    assert!(again.cached);
    assert_eq!(again.meas["tdr"], r.meas["tdr"]);
    // both leftovers are still there, reported by verify, never entries
    assert!(tmp.is_file() && tmp2.is_file());
    let rep = cache::verify(&c.work()).unwrap();
    assert_eq!((rep.good, rep.bad.len()), (1, 0), "{rep}");
    assert_eq!(rep.leftover_tmp.len(), 2, "{rep}");
    assert!(rep.to_string().contains(&tmp.display().to_string()), "{rep}");
    assert_eq!(cache::clear(&c.work()).unwrap(), 1);
    assert!(c.files().is_empty(), "{:?}", c.files());
}

#[test]
fn in_process_write_without_rename_is_not_read() {
    let _g = lock();
    let c = Case::new("cache-entries", "parts");
    let (first, path, mut e) = run_and_read(&c, "rc.sp");
    std::fs::remove_file(&path).unwrap();
    e.body.meas.insert("tdr".into(), 1.0);
    // the runner's end measurement (the run's last time point) kept
    let end = e.body.meas[napin::runner::END_MEAS];
    e.body.log = format!("tdr = 1.0\n{} = {end:e}\n", napin::runner::END_MEAS);
    e.seal();
    let pending = cache::write_entry_parts(&c.cache(), &e).unwrap();
    assert!(pending.tmp_path().is_file());
    assert!(!pending.path().exists());
    let r = c.run("rc.sp");
    assert!(!r.cached);
    assert_eq!(r.meas["tdr"], first.meas["tdr"]);
    // the rename, when it happens, makes the entry (a valid one is used)
    std::fs::remove_file(&path).unwrap();
    let p = pending.commit().unwrap();
    assert_eq!(p, path);
    let forged = c.run("rc.sp");
    assert!(forged.cached);
    assert_eq!(forged.meas["tdr"], 1.0);
}

#[test]
fn edited_entry_is_rejected_with_its_name_on_stderr_and_progress_lines() {
    let _g = lock();
    let c = Case::new("cache-entries", "progress");
    c.run("rc_lib.sp");
    let rc = c.run("rc.sp");
    let path = cache::entry_path(&c.cache(), &rc.hash);
    let v = hand_edit_tdr(&path, 0.5e-9);
    let out = c.child("progress");
    let err = String::from_utf8_lossy(&out.stderr);
    // shown with --nocapture
    eprintln!("child stderr:\n{err}");
    assert!(out.status.success(), "{err}");
    let lines: Vec<&str> = err.lines().filter(|l| l.starts_with("napin: ")).collect();
    assert_eq!(lines.len(), 4, "{err}");
    let check = |line: &str, head: &str, tail: &str| {
        assert!(line.starts_with(head), "`{line}` should start `{head}`");
        let rest = line.strip_prefix(head).unwrap();
        let t = rest.strip_prefix(tail).unwrap_or_else(|| panic!("`{line}`: `{tail}`"));
        let secs = t.strip_suffix(" s)").unwrap_or_else(|| panic!("`{line}`"));
        assert!(secs.parse::<f64>().is_ok(), "`{line}`");
    };
    check(lines[0], "napin: [1/3] rc_lib: ", "reused from the cache (cached 1, failed 0, elapsed ");
    let want = format!("napin: cache entry {} rejected: checksum mismatch", path.display());
    assert!(lines[1].starts_with(&want), "`{}`", lines[1]);
    assert!(lines[1].ends_with("; rerunning rc"), "`{}`", lines[1]);
    assert!(lines[2].starts_with("napin: [2/3] rc: "), "`{}`", lines[2]);
    let how = lines[2].strip_prefix("napin: [2/3] rc: ").unwrap();
    let (secs, rest) = how.split_once(" s (").unwrap();
    assert!(secs.parse::<u64>().is_ok(), "`{}`", lines[2]);
    assert!(rest.starts_with("cached 1, failed 0, elapsed "), "`{}`", lines[2]);
    check(lines[3], "napin: [3/3] rc_fails: ", "FAILED (cached 1, failed 1, elapsed ");
    // the rerun replaced the edited entry with ngspice's value
    let r = c.run("rc.sp");
    assert!(r.cached);
    assert_eq!(r.meas["tdr"], v);
}

#[test]
fn resealed_edit_disagrees_with_the_log_and_is_rejected() {
    let _g = lock();
    let c = Case::new("cache-entries", "resealed");
    let (first, path, mut e) = run_and_read(&c, "rc.sp");
    *e.body.meas.get_mut("tdr").unwrap() += 0.5e-9;
    e.seal();
    write_entry_file(&path, &e);
    let runner = c.runner();
    let key = runner.deck_key(&c.job("rc.sp"), &runner.run_dir(0)).unwrap();
    match cache::lookup(&c.cache(), &key, &["tdr".to_string()]) {
        Lookup::Rejected { path: p, reason } => {
            assert_eq!(p, path);
            assert!(reason.contains("tdr") && reason.contains("log"), "{reason}");
        }
        other => panic!("{other:?}"),
    }
    let r = runner.run_all(vec![c.job("rc.sp")]).unwrap().remove(0);
    assert!(!r.cached);
    assert!(r.rejected.is_some());
    assert_eq!(r.meas["tdr"], first.meas["tdr"]);
}

#[test]
fn wrong_ngspice_version_in_an_entry_is_rejected() {
    let _g = lock();
    let c = Case::new("cache-entries", "version");
    let (first, path, mut e) = run_and_read(&c, "rc.sp");
    let runner = c.runner();
    assert_eq!(e.body.input.ngspice, runner.ngspice_version());
    e.body.input.ngspice = "ngspice-1".into();
    e.seal();
    write_entry_file(&path, &e);
    let r = runner.run_all(vec![c.job("rc.sp")]).unwrap().remove(0);
    assert!(!r.cached);
    let reason = r.rejected.expect("rejected");
    assert!(reason.contains("ngspice-1") && reason.contains(runner.ngspice_version()), "{reason}");
    assert_eq!(r.meas["tdr"], first.meas["tdr"]);
    assert!(c.run("rc.sp").cached);
}

#[test]
fn another_ngspice_version_does_not_reuse_results() {
    let _g = lock();
    let c = Case::new("cache-entries", "other-version");
    let script = c.root.join("ngspice-44");
    std::fs::write(
        &script,
        "#!/bin/sh\nif [ \"$1\" = \"-v\" ]; then echo '** ngspice-44 : Circuit level simulation program'; exit 0; fi\nexec ngspice \"$@\"\n",
    )
    .unwrap();
    use std::os::unix::fs::PermissionsExt;
    std::fs::set_permissions(&script, std::fs::Permissions::from_mode(0o755)).unwrap();
    let real = c.run("rc.sp");
    let other = Runner::with_ngspice(&c.work(), 1, script.to_str().unwrap()).unwrap();
    assert_eq!(other.ngspice_version(), "ngspice-44");
    let r = other.run_all(vec![c.job("rc.sp")]).unwrap().remove(0);
    assert!(!r.cached);
    assert!(r.rejected.is_none());
    assert_ne!(r.hash, real.hash);
    assert!(other.run_all(vec![c.job("rc.sp")]).unwrap()[0].cached);
    assert!(c.run("rc.sp").cached);
}

#[test]
fn ngspice_version_that_cannot_be_read_is_an_error() {
    let _g = lock();
    let c = Case::new("cache-entries", "no-version");
    assert!(Runner::with_ngspice(&c.work(), 1, "/nonexistent/ngspice").is_err());
    use std::os::unix::fs::PermissionsExt;
    for (name, body) in [("silent", "#!/bin/sh\nexit 0\n"), ("fails", "#!/bin/sh\necho '** ngspice-45 : x'\nexit 3\n")] {
        let script = c.root.join(name);
        std::fs::write(&script, body).unwrap();
        std::fs::set_permissions(&script, std::fs::Permissions::from_mode(0o755)).unwrap();
        let e = Runner::with_ngspice(&c.work(), 1, script.to_str().unwrap()).err().expect(name).to_string();
        assert!(e.contains(name), "{e}");
    }
    assert_eq!(cache::ngspice_version("ngspice").unwrap(), Runner::with_ngspice(&c.work(), 1, "ngspice").unwrap().ngspice_version());
}

#[test]
fn verify_names_an_edited_entry_and_clear_empties_the_folder() {
    let _g = lock();
    let c = Case::new("cache-entries", "verify");
    let rc = c.run("rc.sp");
    let lib = c.run("rc_lib.sp");
    let rep = cache::verify(&c.work()).unwrap();
    assert_eq!((rep.good, rep.bad.len()), (2, 0), "{rep}");
    assert!(rep.is_ok());
    assert_eq!(rep.exit_code(), 0);
    assert!(rep.to_string().ends_with("2 entries, 2 good, 0 bad"), "{rep}");
    // a hand edit of one value
    let path = cache::entry_path(&c.cache(), &rc.hash);
    hand_edit_tdr(&path, 0.5e-9);
    let rep = cache::verify(&c.work()).unwrap();
    assert_eq!(rep.good, 1, "{rep}");
    assert_eq!(rep.bad.len(), 1, "{rep}");
    assert_eq!(rep.bad[0].path, path);
    assert!(rep.bad[0].reason.contains("checksum"), "{rep}");
    assert!(!rep.is_ok());
    assert_eq!(rep.exit_code(), 1);
    let shown = rep.to_string();
    assert!(shown.contains(&format!("napin: cache entry {} bad: checksum mismatch", path.display())), "{shown}");
    assert!(shown.ends_with("2 entries, 1 good, 1 bad"), "{shown}");
    let err = rep.clone().into_result().unwrap_err().to_string();
    assert!(err.contains(&path.display().to_string()), "{err}");
    // a recorded file changed on disk: the library section's include
    c.edit("lib/fast.spice", "cval=1p", "cval=3p");
    let rep = cache::verify(&c.work()).unwrap();
    assert_eq!((rep.good, rep.bad.len()), (0, 2), "{rep}");
    let lib_bad = rep.bad.iter().find(|b| b.path == cache::entry_path(&c.cache(), &lib.hash)).expect("the library deck's entry");
    assert!(lib_bad.reason.contains("fast.spice") && lib_bad.reason.contains("changed"), "{}", lib_bad.reason);
    // a truncated entry
    let lp = cache::entry_path(&c.cache(), &lib.hash);
    let t = std::fs::read(&lp).unwrap();
    std::fs::write(&lp, &t[..t.len() - 10]).unwrap();
    let rep = cache::verify(&c.work()).unwrap();
    let b = rep.bad.iter().find(|b| b.path == lp).unwrap();
    assert!(b.reason.contains("not a napin cache entry"), "{}", b.reason);
    // clear
    assert!(c.files().len() >= 8, "{:?}", c.files());
    assert_eq!(cache::clear(&c.work()).unwrap(), 2);
    assert!(c.files().is_empty(), "{:?}", c.files());
    let rep = cache::verify(&c.work()).unwrap();
    assert_eq!((rep.good, rep.bad.len()), (0, 0));
    assert_eq!(cache::clear(&c.work()).unwrap(), 0);
    // a work folder without a cache folder cannot be checked by verify
    assert!(cache::verify(&c.root.join("nowhere")).is_err());
}

#[test]
fn unreadable_include_names_it_and_its_includer() {
    let _g = lock();
    let c = Case::new("cache-entries", "missing");
    c.edit("a.spice", "\"b.spice\"", "\"gone.spice\"");
    let runner = Runner::with_ngspice(&c.work(), 1, "ngspice").unwrap();
    let e = runner.run_all(vec![c.job("rc.sp")]).unwrap_err().to_string();
    assert!(e.contains(&c.tree().join("gone.spice").display().to_string()), "{e}");
    assert!(e.contains(&c.tree().join("a.spice").display().to_string()), "{e}");
    // a missing library section
    let mut j = c.job("rc_lib.sp");
    j.deck = j.deck.replace("rc_fast", "rc_none");
    let e = runner.run_all(vec![j]).unwrap_err().to_string();
    assert!(e.contains("rc_none") && e.contains("models.lib"), "{e}");
}

#[test]
fn include_cycle_is_an_error() {
    let _g = lock();
    let c = Case::new("cache-entries", "cycle");
    std::fs::write(c.tree().join("b.spice"), "* level 2, back to level 1\n.include \"a.spice\"\n.param rval=1k\n").unwrap();
    let runner = Runner::with_ngspice(&c.work(), 1, "ngspice").unwrap();
    let e = runner.run_all(vec![c.job("rc.sp")]).unwrap_err().to_string();
    assert!(e.contains("include cycle") && e.contains("b.spice"), "{e}");
}

#[test]
fn file_hashes_are_read_once_per_runner_until_a_file_changes() {
    let _g = lock();
    let c = Case::new("cache-entries", "memo");
    let runner = Runner::with_ngspice(&c.work(), 1, "ngspice").unwrap();
    let job = c.job("rc.sp");
    let dir = runner.run_dir(0);
    let k1 = runner.deck_key(&job, &dir).unwrap();
    assert_eq!(runner.hasher().reads(), 2, "a.spice and b.spice");
    let names: Vec<&str> = k1.input.files.iter().map(|f| f.path.rsplit('/').next().unwrap()).collect();
    assert_eq!(names, ["a.spice", "b.spice"]);
    let mut other = job.clone();
    other.deck = other.deck.replace("cval=1p", "cval=2p");
    let k2 = runner.deck_key(&other, &dir).unwrap();
    assert_eq!(runner.hasher().reads(), 2, "nothing read again");
    assert_ne!(k1.key, k2.key);
    assert_eq!(k1.input.files, k2.input.files);
    // same size, same second: the metadata guard still sees the change
    c.edit("b.spice", "rval=1k", "rval=2k");
    let k3 = runner.deck_key(&job, &dir).unwrap();
    assert_eq!(runner.hasher().reads(), 3, "b.spice read again");
    assert_ne!(k3.key, k1.key);
    // the .spiceinit lines are part of the key
    let mut init = job.clone();
    init.init = "set gmin=1e-15\n".into();
    assert_ne!(runner.deck_key(&init, &dir).unwrap().key, k3.key);
    // a library section: the library file and that section's include only
    let kl = runner.deck_key(&c.job("rc_lib.sp"), &dir).unwrap();
    let names: Vec<&str> = kl.input.files.iter().map(|f| f.path.rsplit('/').next().unwrap()).collect();
    assert_eq!(names, ["fast.spice", "models.lib"]);
}
