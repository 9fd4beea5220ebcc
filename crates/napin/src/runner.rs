//! ngspice runner: one process per deck, one thread each, a bounded pool of
//! workers with one run folder each, results cached by deck key in
//! `<work>/cache` (see [`crate::cache`]: the key covers the deck, the
//! `.spiceinit` text, every file the deck reads transitively and the ngspice
//! version; entries are written atomically and checked on every read).
//!
//! A run that exits non-zero, prints an error or a convergence failure, or
//! lacks any requested measurement is an error naming the deck and its log;
//! no default value is ever returned.
//!
//! A run is also judged by its last time point: ngspice can stop a
//! transient early ("timestep too small") and still exit 0. To every deck
//! with a `.tran` line the runner adds, before `.end`, a source whose
//! voltage is the time (`PWL(0 0 T T)`, T the `.tran` stop time) and a
//! `.meas` of its largest value ([`END_MEAS`]): the last time point
//! reached. A run whose log lacks it, or gives less than the stop time (to
//! [`END_TOL`] of it), is an error naming the deck, its log, the time
//! reached (or the last `time = ` the log prints, when it has no end
//! measurement), the stop time and ngspice's exit status ([`check_end`]).
//! A log line saying why the run failed ([`FATAL`]) is reported before the
//! end time, and the end time before the measurements. The added lines are
//! part of the deck as run, so of its cache key, and a cached result is
//! checked the same way. A deck with no `.tran` line (an operating point
//! or DC deck) has no time axis: it is judged by its exit code, its log's
//! lines and its measurements alone. A deck with two `.tran` lines, a
//! `.tran` whose stop time does not read as a number, or a `.control`
//! block (which could start a transient the runner does not see) is
//! refused before ngspice runs.
use crate::cache::{self, Entry, EntryBody, FileHasher, Key, KeyInput, Lookup};
use crate::error::{Error, Result};
use std::collections::{BTreeMap, VecDeque};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex};

/// One deck to run and the `.meas` names it must produce.
#[derive(Debug, Clone)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub meas: Vec<String>,
    /// lines appended to the run folder's `.spiceinit` after [`SPICEINIT`]
    /// (the netlist class's operating-point set-up); part of the cache key
    pub init: String,
}

#[derive(Debug, Clone, serde::Serialize, serde::Deserialize)]
pub struct RunResult {
    pub name: String,
    /// the deck's cache key
    pub hash: String,
    pub meas: BTreeMap<String, f64>,
    /// the ngspice log kept beside the cached result
    pub log: PathBuf,
    pub cached: bool,
    /// why the cache entry for this deck was rejected, when one was (the
    /// deck was then run again)
    #[serde(default)]
    pub rejected: Option<String>,
}

impl RunResult {
    pub fn get(&self, key: &str) -> Result<f64> {
        self.meas.get(key).copied().ok_or_else(|| Error::Run {
            deck: self.name.clone(),
            log: self.log.clone(),
            msg: format!("no measurement `{key}`"),
        })
    }
}

pub struct Runner {
    pub work: PathBuf,
    pub workers: usize,
    pub ngspice: String,
    /// `ngspice-<version>` from `<ngspice> -v`, part of every key
    version: String,
    /// per-file hashes of the include trees, for this Runner's lifetime
    hasher: FileHasher,
}

/// `.spiceinit` written into every run folder: HSPICE-compatible parsing
/// (the kit's netlists need it), no model check, one thread, a fixed seed.
pub const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n";

/// Counts behind the progress lines of [`Runner::run_all`].
#[derive(Default)]
struct Progress {
    done: usize,
    cached: usize,
    failed: usize,
}

impl Runner {
    /// A runner rooted at `work` (created if needed). The number of workers
    /// is `$NAPIN_JOBS` or the machine's core count; ngspice is
    /// `$NAPIN_NGSPICE` or `ngspice`, and its version is read once here
    /// (`-v`); failing to read it is an error.
    pub fn new(work: &Path) -> Result<Runner> {
        let workers = match std::env::var("NAPIN_JOBS") {
            Ok(v) => v.parse::<usize>().ok().filter(|&n| n > 0).ok_or_else(|| Error::Tool {
                tool: "napin".into(),
                msg: format!("NAPIN_JOBS=`{v}` is not a positive count"),
            })?,
            Err(_) => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        };
        let ngspice = std::env::var("NAPIN_NGSPICE").unwrap_or_else(|_| "ngspice".into());
        Runner::with_ngspice(work, workers, &ngspice)
    }

    /// A runner rooted at `work` with `workers` workers (at least 1) and the
    /// ngspice program `ngspice`, whose version is read here (`-v`).
    pub fn with_ngspice(work: &Path, workers: usize, ngspice: &str) -> Result<Runner> {
        let dir = cache::cache_dir(work);
        std::fs::create_dir_all(&dir).map_err(|e| Error::io(&dir, e))?;
        let version = cache::ngspice_version(ngspice)?;
        Ok(Runner { work: work.to_path_buf(), workers: workers.max(1), ngspice: ngspice.to_string(), version, hasher: FileHasher::new() })
    }

    /// The `ngspice-<version>` every key of this runner records.
    pub fn ngspice_version(&self) -> &str {
        &self.version
    }

    /// The per-file hash memo of this runner.
    pub fn hasher(&self) -> &FileHasher {
        &self.hasher
    }

    /// The cache folder, `<work>/cache`.
    pub fn cache_dir(&self) -> PathBuf {
        cache::cache_dir(&self.work)
    }

    /// The run folder of worker `worker`, `<work>/worker-<worker>`.
    pub fn run_dir(&self, worker: usize) -> PathBuf {
        self.work.join(format!("worker-{worker}"))
    }

    /// The cache key of `job` run in `run_dir`: the ngspice version, the
    /// `.spiceinit` text ([`SPICEINIT`] and the job's lines), the deck
    /// text and every file it reads, transitively (relative includes of the
    /// deck resolve against `run_dir`). A file that cannot be read is an
    /// error naming it and the file that includes it.
    ///
    /// The key is that of the deck as run: with the end-time lines of
    /// [`with_end_check`].
    pub fn deck_key(&self, job: &Job, run_dir: &Path) -> Result<Key> {
        let (job, _) = with_end_check(job)?;
        let files = self.hasher.closure(&job.deck, run_dir)?;
        let init = format!("{SPICEINIT}{}", job.init);
        Ok(Key::new(KeyInput::new(&self.version, &init, &job.deck, files)))
    }

    /// Run every job (cached ones are not rerun); results in job order.
    /// One line per finished run on stderr:
    /// `napin: [done/total] <deck>: <how> (cached c, failed f, elapsed T s)`,
    /// `how` being the run's seconds, `reused from the cache` or `FAILED`.
    pub fn run_all(&self, jobs: Vec<Job>) -> Result<Vec<RunResult>> {
        let n = jobs.len();
        let queue: Arc<Mutex<VecDeque<(usize, Job)>>> = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect()));
        let results: Arc<Mutex<Vec<Option<Result<RunResult>>>>> = Arc::new(Mutex::new((0..n).map(|_| None).collect()));
        let workers = self.workers.min(n.max(1));
        let progress = Arc::new(Mutex::new(Progress::default()));
        let start = std::time::Instant::now();
        std::thread::scope(|s| {
            for k in 0..workers {
                let queue = Arc::clone(&queue);
                let results = Arc::clone(&results);
                let progress = Arc::clone(&progress);
                s.spawn(move || loop {
                    let next = queue.lock().expect("queue lock").pop_front();
                    let Some((i, job)) = next else { break };
                    let t0 = std::time::Instant::now();
                    let r = self.run_one(k, &job);
                    // progress: one line per finished run
                    let mut p = progress.lock().expect("progress lock");
                    p.done += 1;
                    let how = match &r {
                        Ok(x) if x.cached => {
                            p.cached += 1;
                            "reused from the cache".to_string()
                        }
                        Ok(_) => format!("{:.0} s", t0.elapsed().as_secs_f64()),
                        Err(_) => {
                            p.failed += 1;
                            "FAILED".to_string()
                        }
                    };
                    eprintln!(
                        "{}",
                        progress_line(p.done, n, &job.name, &how, p.cached, p.failed, start.elapsed().as_secs_f64())
                    );
                    drop(p);
                    results.lock().expect("results lock")[i] = Some(r);
                });
            }
        });
        let results = Arc::try_unwrap(results).expect("workers joined").into_inner().expect("results lock");
        results.into_iter().map(|r| r.expect("every job ran")).collect()
    }

    /// Run `job` in worker `worker`'s run folder, or reuse its cache entry
    /// when one passes every check ([`cache::lookup`]); a rejected entry is
    /// reported on stderr and the deck run again.
    pub fn run_one(&self, worker: usize, job: &Job) -> Result<RunResult> {
        let dir = self.run_dir(worker);
        let cdir = self.cache_dir();
        let key = self.deck_key(job, &dir)?;
        let asked = job;
        let (job, tstop) = with_end_check(job)?;
        let job = &job;
        let hash = key.key.clone();
        let cache_log = cdir.join(format!("{hash}.log"));
        let mut rejected = None;
        let lookup = match cache::lookup(&cdir, &key, &job.meas) {
            // a cached result is judged by its last time point too
            Lookup::Hit(e) => match tstop.map(|t| check_end(&e.body.log, t)) {
                Some(Err(why)) => Lookup::Rejected { path: cache::entry_path(&cdir, &hash), reason: why },
                _ => Lookup::Hit(e),
            },
            other => other,
        };
        match lookup {
            Lookup::Hit(e) => {
                // the readable copy of the log beside the entry
                let same = std::fs::read(&cache_log).map(|b| b == e.body.log.as_bytes()).unwrap_or(false);
                if !same {
                    cache::write_atomic(&cache_log, e.body.log.as_bytes())?;
                }
                return Ok(RunResult { name: job.name.clone(), hash, meas: e.body.meas, log: cache_log, cached: true, rejected: None });
            }
            Lookup::Rejected { path, reason } => {
                eprintln!("{}", cache::rejection_line(&path, &reason, &job.name));
                rejected = Some(reason);
            }
            Lookup::Miss => {}
        }
        std::fs::create_dir_all(&dir).map_err(|e| Error::io(&dir, e))?;
        let init = format!("{SPICEINIT}{}", job.init);
        crate::error::write(&dir.join(".spiceinit"), &init)?;
        crate::error::write(&dir.join("deck.sp"), &job.deck)?;
        let log = dir.join("ngspice.log");
        let out = Command::new(&self.ngspice)
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&dir)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|e| Error::Run { deck: job.name.clone(), log: log.clone(), msg: format!("cannot start `{}`: {e}", self.ngspice) })?;
        let mut text = String::from_utf8_lossy(&out.stdout).into_owned();
        text.push_str(&String::from_utf8_lossy(&out.stderr));
        crate::error::write(&log, &text)?;
        cache::write_atomic(&cache_log, text.as_bytes())?;
        // keep the deck beside its log, for rerunning by hand
        cache::write_atomic(&cdir.join(format!("{hash}.sp")), job.deck.as_bytes())?;
        cache::write_atomic(&cdir.join(format!("{hash}.spiceinit")), init.as_bytes())?;
        // a line that says why the run failed comes first; then the last
        // time point, then the measurements and the exit status
        if let Some(l) = fatal_line(&text) {
            return Err(Error::Run { deck: job.name.clone(), log: cache_log, msg: format!("ngspice: {l} (ngspice exited with {})", out.status) });
        }
        if let Some(t) = tstop {
            check_end(&text, t).map_err(|msg| Error::Run { deck: job.name.clone(), log: cache_log.clone(), msg: format!("{msg}; ngspice exited with {}", out.status) })?;
        }
        let meas = parse_log(&text, &job.meas).map_err(|msg| Error::Run { deck: job.name.clone(), log: cache_log.clone(), msg })?;
        if !out.status.success() {
            return Err(Error::Run { deck: job.name.clone(), log: cache_log, msg: format!("ngspice exited with {}", out.status) });
        }
        // the files must be those hashed before the run
        let after = self.deck_key(asked, &dir)?;
        if let Some(why) = key.input.difference(&after.input) {
            return Err(Error::Run { deck: job.name.clone(), log: cache_log, msg: format!("input changed while ngspice ran: {why}") });
        }
        let entry = Entry::new(EntryBody { key: hash.clone(), input: key.input, deck_name: job.name.clone(), meas: meas.clone(), log: text });
        cache::write_entry(&cdir, &entry)?;
        Ok(RunResult { name: job.name.clone(), hash, meas, log: cache_log, cached: false, rejected })
    }
}

/// One progress line of [`Runner::run_all`].
pub fn progress_line(done: usize, total: usize, deck: &str, how: &str, cached: usize, failed: usize, elapsed_s: f64) -> String {
    format!("napin: [{done}/{total}] {deck}: {how} (cached {cached}, failed {failed}, elapsed {elapsed_s:.0} s)")
}

/// The measurement the runner adds to every deck with a `.tran`: the last
/// time point reached (s).
pub const END_MEAS: &str = "napin_t_end";
/// The node of the added source whose voltage is the time.
pub const END_NODE: &str = "napin_time";
/// A run that reached its stop time less this share of it has reached its
/// end (ngspice prints `.meas` values to 7 significant digits).
pub const END_TOL: f64 = 1e-6;

/// The stop time (s) of a deck's `.tran` line (`.tran TSTEP TSTOP ...`,
/// `+` lines continuing it); `None` for a deck with no `.tran` line. Two
/// `.tran` lines, a stop time that is not a number and a `.control` block
/// are errors.
pub fn tran_stop(deck: &str) -> std::result::Result<Option<f64>, String> {
    let mut lines: Vec<String> = Vec::new();
    for l in deck.lines() {
        match l.trim_start().strip_prefix('+') {
            Some(rest) if !lines.is_empty() => {
                let last = lines.last_mut().expect("a line to continue");
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(l.trim().to_string()),
        }
    }
    let mut stop = None;
    for (i, l) in lines.iter().enumerate() {
        let low = l.to_ascii_lowercase();
        let first = low.split_whitespace().next().unwrap_or("");
        if first == ".control" {
            return Err(format!("line {}: a `.control` block: the runner judges a run by the `.tran` line's stop time and cannot read a transient started from a control block", i + 1));
        }
        if first != ".tran" {
            continue;
        }
        if stop.is_some() {
            return Err(format!("line {}: a second `.tran` line", i + 1));
        }
        let tok = l.split_whitespace().nth(2).ok_or_else(|| format!("line {}: `.tran` without a stop time: `{l}`", i + 1))?;
        let t = crate::netlist::parse::spice_number(tok).filter(|t| t.is_finite() && *t > 0.0).ok_or_else(|| format!("line {}: `.tran` stop time `{tok}` is not a positive number", i + 1))?;
        stop = Some(t);
    }
    Ok(stop)
}

/// The job as the runner runs it, and its `.tran` stop time: for a deck
/// with a `.tran`, a source whose voltage is the time and a `.meas` of its
/// largest value ([`END_MEAS`], added to the measurements wanted) are put
/// before the deck's `.end` line (at its end if it has none); a deck with
/// no `.tran` is unchanged. The errors of [`tran_stop`] name the deck.
pub fn with_end_check(job: &Job) -> Result<(Job, Option<f64>)> {
    let stop = tran_stop(&job.deck).map_err(|msg| Error::Run { deck: job.name.clone(), log: PathBuf::from("(not run)"), msg: format!("deck refused: {msg}") })?;
    let Some(t) = stop else { return Ok((job.clone(), None)) };
    if job.meas.iter().any(|m| m.eq_ignore_ascii_case(END_MEAS)) || job.deck.to_ascii_lowercase().contains(END_NODE) {
        return Err(Error::Run { deck: job.name.clone(), log: PathBuf::from("(not run)"), msg: format!("deck refused: it uses the runner's own name `{END_MEAS}`") });
    }
    let tn = crate::deck::num(t);
    let add = format!(
        "* added by napin's runner: the last time point reached (a source whose voltage is the time)
V_NAPIN_TIME {END_NODE} 0 PWL(0 0 {tn} {tn})
.meas tran {END_MEAS} MAX v({END_NODE})
"
    );
    let lines: Vec<&str> = job.deck.lines().collect();
    let end = lines.iter().rposition(|l| l.trim().eq_ignore_ascii_case(".end"));
    let deck = match end {
        Some(k) => format!("{}\n{add}{}\n", lines[..k].join("\n"), lines[k..].join("\n")),
        None => format!("{}\n{add}", job.deck.trim_end_matches('\n')),
    };
    let mut meas = job.meas.clone();
    meas.push(END_MEAS.to_string());
    Ok((Job { name: job.name.clone(), deck, meas, init: job.init.clone() }, Some(t)))
}

/// Whether a run that reached `t_reached` (s) reached its stop time
/// `tstop`, to [`END_TOL`] of it.
pub fn reached_end(t_reached: f64, tstop: f64) -> bool {
    t_reached >= tstop * (1.0 - END_TOL)
}

/// The end check of a run's log against its stop time: the time reached,
/// or a message naming it (or the last `time = ` the log prints when the
/// end measurement is missing) and the stop time.
pub fn check_end(text: &str, tstop: f64) -> std::result::Result<f64, String> {
    let got = text.lines().find_map(|l| {
        let (name, rest) = l.trim_start().split_once('=')?;
        if !name.trim().eq_ignore_ascii_case(END_MEAS) {
            return None;
        }
        Some(rest.split_whitespace().next().and_then(|t| t.parse::<f64>().ok()))
    });
    match got {
        Some(Some(t)) if reached_end(t, tstop) => Ok(t),
        Some(Some(t)) => Err(format!("the run stopped at {t:e} s, before its .tran stop time {tstop:e} s (ngspice exit status aside)")),
        Some(None) => Err(format!("the end measurement `{END_MEAS}` is not a number: the run did not reach its .tran stop time {tstop:e} s")),
        None => Err(format!(
            "no end measurement `{END_MEAS}` in the log: the run did not reach its .tran stop time {tstop:e} s (last time in the log: {})",
            last_time_in_log(text).map(|t| format!("{t:e} s")).unwrap_or_else(|| "none printed".into())
        )),
    }
}

/// The last `time = <value>` an ngspice log prints (for example in
/// "Timestep too small; time = 1.2e-09, timestep = ...").
pub fn last_time_in_log(text: &str) -> Option<f64> {
    let low = text.to_ascii_lowercase();
    let mut last = None;
    let mut from = 0;
    while let Some(k) = low[from..].find("time") {
        let at = from + k + 4;
        from = at;
        // a word of its own: not `timestep` or `runtime`
        let before = low[..at - 4].chars().next_back();
        if before.map(|c| c.is_ascii_alphanumeric() || c == '_').unwrap_or(false) {
            continue;
        }
        let rest = low[at..].trim_start();
        let Some(rest) = rest.strip_prefix('=') else { continue };
        let tok: String = rest.trim_start().chars().take_while(|c| c.is_ascii_digit() || matches!(c, '.' | 'e' | '-' | '+')).collect();
        if let Ok(v) = tok.parse::<f64>() {
            last = Some(v);
        }
    }
    last
}

/// Lines of an ngspice log that mean the run cannot be trusted.
const FATAL: &[&str] = &[
    "error",
    "timestep too small",
    "singular matrix",
    "no convergence",
    "convergence problem",
    "simulation interrupted",
    "aborted",
    "failed",
];

/// The first line of an ngspice log holding one of [`FATAL`], trimmed.
pub fn fatal_line(text: &str) -> Option<String> {
    text.lines().find(|l| {
        let low = l.to_ascii_lowercase();
        FATAL.iter().any(|f| low.contains(f))
    }).map(|l| l.trim().to_string())
}

/// Pull the requested `.meas` values out of an ngspice log. Any fatal line,
/// a missing or non-numeric value is an error (the message names it).
pub fn parse_log(text: &str, wanted: &[String]) -> std::result::Result<BTreeMap<String, f64>, String> {
    if let Some(l) = fatal_line(text) {
        return Err(format!("ngspice: {l}"));
    }
    let mut found = BTreeMap::new();
    for line in text.lines() {
        let t = line.trim_start();
        let Some((name, rest)) = t.split_once('=') else { continue };
        let name = name.trim();
        if !wanted.iter().any(|w| w.eq_ignore_ascii_case(name)) {
            continue;
        }
        let tok = rest.split_whitespace().next().unwrap_or("");
        let v: f64 = tok.parse().map_err(|_| format!("measurement `{name}`: `{tok}` is not a number"))?;
        if !v.is_finite() {
            return Err(format!("measurement `{name}` is not finite"));
        }
        found.insert(name.to_ascii_lowercase(), v);
    }
    let mut out = BTreeMap::new();
    for w in wanted {
        match found.get(&w.to_ascii_lowercase()) {
            Some(v) => {
                out.insert(w.clone(), *v);
            }
            None => return Err(format!("measurement `{w}` missing from the log")),
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    fn w(v: &[&str]) -> Vec<String> {
        v.iter().map(|s| s.to_string()).collect()
    }
    const GOOD: &str = "  Measurements for Transient Analysis\n\ntdr                 =  3.311049e-09 targ=  8.561049e-09 trig=  5.250000e-09\nq_rise              =  -1.23e-12 from=  1e-9 to=  2e-9\n";

    #[test]
    fn parses_requested_values() {
        let m = parse_log(GOOD, &w(&["tdr", "q_rise"])).unwrap();
        assert_eq!(m["tdr"], 3.311049e-09);
        assert_eq!(m["q_rise"], -1.23e-12);
    }
    #[test]
    fn missing_measurement_fails() {
        assert!(parse_log(GOOD, &w(&["tdr", "tdf"])).unwrap_err().contains("tdf"));
    }
    #[test]
    fn failed_measurement_fails() {
        let t = format!("{GOOD}tdf                 =  failed\n");
        assert!(parse_log(&t, &w(&["tdr", "tdf"])).is_err());
        let t2 = format!("{GOOD}meas tdf failed!\n");
        assert!(parse_log(&t2, &w(&["tdr"])).is_err());
    }
    #[test]
    fn garbled_value_fails() {
        let t = "tdr = 3.3e-9x\n";
        assert!(parse_log(t, &w(&["tdr"])).is_err());
    }
    #[test]
    fn convergence_failure_fails() {
        let t = format!("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n{GOOD}");
        assert!(parse_log(&t, &w(&["tdr"])).is_err());
        let t = format!("Error on line 3111\n{GOOD}");
        assert!(parse_log(&t, &w(&["tdr"])).is_err());
    }
    #[test]
    fn empty_log_fails() {
        assert!(parse_log("", &w(&["tdr"])).is_err());
    }

    const DECK: &str = "* rc\nV1 in 0 PWL(0 0 1n 1)\nR1 in out 1k\nC1 out 0 1p\n.tran 10p 10n\n.meas tran tdr TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1\n.end\n";
    fn job(deck: &str) -> Job {
        Job { name: "rc_test".into(), deck: deck.into(), meas: w(&["tdr"]), init: String::new() }
    }

    #[test]
    fn tran_stop_reads_the_second_field() {
        let near = |d: &str, want: f64| {
            let t = tran_stop(d).unwrap().unwrap();
            assert!((t - want).abs() <= 1e-12 * want, "{d:?}: {t:e}, expected {want:e}");
        };
        near(DECK, 10e-9);
        near("x\n.TRAN 1p 2.5u 0 1n uic\n", 2.5e-6);
        near("x\n.tran 1p\n+ 3n\n", 3e-9);
        near("x\n.tran 5.000000000e-12 1.234567890e-08\n", 1.23456789e-8);
        assert_eq!(tran_stop("x\n.op\n.end\n").unwrap(), None, "no transient");
        assert_eq!(tran_stop("x\n* .tran 1p 1n\n").unwrap(), None, "a comment");
    }

    #[test]
    fn tran_stop_refuses_what_it_cannot_judge() {
        assert!(tran_stop("x\n.tran 1p 1n\n.tran 1p 2n\n").unwrap_err().contains("second `.tran`"));
        assert!(tran_stop("x\n.tran 1p {tstop}\n").unwrap_err().contains("{tstop}"));
        assert!(tran_stop("x\n.tran 1p\n").unwrap_err().contains("without a stop time"));
        assert!(tran_stop("x\n.tran 1p -1n\n").is_err());
        assert!(tran_stop("x\n.control\ntran 1p 1n\n.endc\n").unwrap_err().contains(".control"));
    }

    #[test]
    fn the_end_check_goes_before_end_and_is_wanted() {
        let (j, t) = with_end_check(&job(DECK)).unwrap();
        assert_eq!(t, Some(10e-9));
        assert_eq!(j.meas, w(&["tdr", END_MEAS]));
        let lines: Vec<&str> = j.deck.lines().collect();
        let src = lines.iter().position(|l| l.starts_with("V_NAPIN_TIME")).unwrap();
        let meas = lines.iter().position(|l| l.starts_with(&format!(".meas tran {END_MEAS} MAX"))).unwrap();
        assert_eq!(lines.last(), Some(&".end"));
        assert!(src < meas && meas < lines.len() - 1, "{}", j.deck);
        assert!(lines[src].contains("PWL(0 0 1.000000000e-8 1.000000000e-8)"), "{}", lines[src]);
        // the deck as written is kept whole before the added lines
        assert!(j.deck.starts_with(DECK.trim_end_matches(".end\n")));
        // no .end: appended; no .tran: unchanged
        let (j2, _) = with_end_check(&job(&DECK.replace(".end\n", ""))).unwrap();
        assert!(j2.deck.trim_end().ends_with(&format!("MAX v({END_NODE})")), "{}", j2.deck);
        let op = job("x\n.op\n.end\n");
        let (j3, t3) = with_end_check(&op).unwrap();
        assert_eq!((j3.deck.as_str(), t3, j3.meas.len()), (op.deck.as_str(), None, 1));
        // a deck using the runner's own name is refused, naming the deck
        let mut clash = job(DECK);
        clash.meas.push(END_MEAS.into());
        assert!(with_end_check(&clash).unwrap_err().to_string().contains("rc_test"));
        assert!(with_end_check(&job("x\n.control\n.endc\n")).unwrap_err().to_string().contains("rc_test"));
    }

    #[test]
    fn reached_end_just_past_its_tolerance_on_each_side() {
        let t = 12.5e-9;
        assert!(reached_end(t, t) && reached_end(t * (1.0 + 1e-3), t));
        assert!(reached_end(t * (1.0 - 0.98 * END_TOL), t));
        assert!(!reached_end(t * (1.0 - 1.02 * END_TOL), t));
        assert!(!reached_end(0.5 * t, t) && !reached_end(f64::NAN, t));
    }

    #[test]
    fn check_end_names_the_time_reached() {
        let ok = format!("{GOOD}{END_MEAS}         =  1.000000e-08 at=  1.000000e-08\n");
        assert_eq!(check_end(&ok, 10e-9).unwrap(), 1e-8);
        let early = format!("{GOOD}{END_MEAS}         =  5.000000e-09 at=  5.000000e-09\n");
        let e = check_end(&early, 10e-9).unwrap_err();
        assert!(e.contains("stopped at 5e-9 s") && e.contains("1e-8 s"), "{e}");
        let e = check_end(GOOD, 10e-9).unwrap_err();
        assert!(e.contains(END_MEAS) && e.contains("none printed"), "{e}");
        let e = check_end(&format!("doAnalyses: TRAN:  Timestep too small; time = 3.25e-09, timestep = 1.25e-20: trouble\n{GOOD}"), 10e-9).unwrap_err();
        assert!(e.contains("last time in the log: 3.25e-9 s"), "{e}");
        let e = check_end(&format!("{END_MEAS} = failed\n"), 10e-9).unwrap_err();
        assert!(e.contains("not a number"), "{e}");
    }

    #[test]
    fn last_time_skips_other_words() {
        assert_eq!(last_time_in_log("timestep = 1e-12\nruntime = 3\n"), None);
        assert_eq!(last_time_in_log("time = 1e-9\nx; time = 2e-9, timestep = 1e-20\n"), Some(2e-9));
    }
}
