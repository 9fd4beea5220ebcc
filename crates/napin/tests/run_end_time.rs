//! A run is judged by its last time point as well as its exit code: the
//! runner adds an end measurement to every deck with a `.tran`
//! (`runner::END_MEAS`), and a run whose log lacks it or gives less than the
//! stop time fails, naming the deck, its log, the time reached and the stop
//! time, even when ngspice exits 0. Checked with stand-ins for ngspice
//! (`NAPIN_NGSPICE` naming a script in tests/cases/runner/) whose logs stop
//! early and exit 0, and with a real short deck that reaches its end.
use napin::runner::{Job, Runner, END_MEAS};
use std::path::{Path, PathBuf};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/runner")
}

fn work(test: &str) -> PathBuf {
    let w = Path::new(env!("CARGO_TARGET_TMPDIR")).join("run_end_time").join(test);
    let _ = std::fs::remove_dir_all(&w);
    std::fs::create_dir_all(&w).unwrap();
    w
}

fn rc_job() -> Job {
    let deck = std::fs::read_to_string(cases().join("rc_end.sp")).unwrap();
    Job { name: "rc_end".into(), deck, meas: vec!["tdr".into()], init: String::new() }
}

/// Cache entries (`<key>.json`) in a work folder.
fn entries(work: &Path) -> usize {
    std::fs::read_dir(work.join("cache")).map(|d| d.filter_map(|e| e.ok()).filter(|e| e.path().extension().is_some_and(|x| x == "json")).count()).unwrap_or(0)
}

#[test]
fn a_real_short_deck_reaches_its_end() {
    let w = work("real");
    let runner = Runner::with_ngspice(&w, 1, "ngspice").unwrap();
    let r = runner.run_all(vec![rc_job()]).unwrap().remove(0);
    assert!(!r.cached);
    let t = r.meas[END_MEAS];
    assert!((t - 10e-9).abs() <= 1e-6 * 10e-9, "time reached {t:e} s");
    assert!(r.meas["tdr"] > 0.6e-9 && r.meas["tdr"] < 0.8e-9, "{}", r.meas["tdr"]);
    // the deck as run, kept beside its log, holds the added lines
    let deck = std::fs::read_to_string(w.join("cache").join(format!("{}.sp", r.hash))).unwrap();
    assert!(deck.contains(&format!(".meas tran {END_MEAS} MAX")), "{deck}");
    // reused from the cache, end time and all
    let again = runner.run_all(vec![rc_job()]).unwrap().remove(0);
    assert!(again.cached);
    assert_eq!(again.meas[END_MEAS], t);
    assert_eq!(entries(&w), 1);
}

#[test]
fn a_cached_result_that_stopped_early_is_rerun() {
    // an entry made by hand from the real run with its end measurement
    // moved to 5 ns (checksum resealed): the lookup rejects it on its last
    // time point, and the deck is run again
    let w = work("cached_early");
    let runner = Runner::with_ngspice(&w, 1, "ngspice").unwrap();
    let r = runner.run_all(vec![rc_job()]).unwrap().remove(0);
    let path = napin::cache::entry_path(&w.join("cache"), &r.hash);
    let mut e = napin::cache::Entry::read(&path).unwrap();
    let line = e.body.log.lines().find(|l| l.trim_start().starts_with(END_MEAS) && l.contains('=')).unwrap().to_string();
    e.body.log = e.body.log.replace(&line, &format!("{END_MEAS}         =  5.000000e-09 at=  5.000000e-09"));
    e.body.meas.insert(END_MEAS.into(), 5e-9);
    e.seal();
    std::fs::write(&path, serde_json::to_string_pretty(&e).unwrap()).unwrap();
    let again = runner.run_all(vec![rc_job()]).unwrap().remove(0);
    assert!(!again.cached);
    let why = again.rejected.expect("rejected");
    assert!(why.contains("stopped at 5e-9 s"), "{why}");
    assert!((again.meas[END_MEAS] - 10e-9).abs() <= 1e-6 * 10e-9);
}

#[test]
fn runs_that_stop_early_and_exit_0_fail() {
    // the only test of this binary that sets NAPIN_NGSPICE: Runner::new
    // reads it once, at construction
    for (script, want) in [
        ("fake_ngspice_stops_early.sh", vec!["stopped at 5e-9 s", "before its .tran stop time 1e-8 s"]),
        ("fake_ngspice_no_end.sh", vec!["no end measurement `napin_t_end`", "stop time 1e-8 s", "last time in the log: none printed"]),
    ] {
        let w = work(script);
        std::env::set_var("NAPIN_NGSPICE", cases().join(script));
        let runner = Runner::new(&w);
        std::env::remove_var("NAPIN_NGSPICE");
        let runner = runner.unwrap();
        assert!(runner.ngspice.ends_with(script), "{}", runner.ngspice);
        let e = runner.run_all(vec![rc_job()]).unwrap_err().to_string();
        assert!(e.contains("deck rc_end:"), "{script}: the deck is not named: {e}");
        assert!(e.contains(&w.join("cache").display().to_string()) && e.contains(".log"), "{script}: the log is not named: {e}");
        assert!(e.contains("exit status: 0"), "{script}: the exit status is not named: {e}");
        for s in want {
            assert!(e.contains(s), "{script}: `{s}` missing from: {e}");
        }
        assert_eq!(entries(&w), 0, "{script}: a run that stopped early left a cache entry");
    }
}
