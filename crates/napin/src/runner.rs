//! ngspice runner: one process per deck, one thread each, a bounded pool of
//! workers with one run folder each, results cached by deck key in
//! `<work>/cache` (see [`crate::cache`]: the key covers the deck, the
//! `.spiceinit` text, every file the deck reads transitively and the ngspice
//! version; entries are written atomically and checked on every read).
//!
//! A run that exits non-zero, prints an error or a convergence failure, or
//! lacks any requested measurement is an error naming the deck and its log;
//! no default value is ever returned.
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
    pub fn deck_key(&self, job: &Job, run_dir: &Path) -> Result<Key> {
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
        let hash = key.key.clone();
        let cache_log = cdir.join(format!("{hash}.log"));
        let mut rejected = None;
        match cache::lookup(&cdir, &key, &job.meas) {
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
        let meas = parse_log(&text, &job.meas).map_err(|msg| Error::Run { deck: job.name.clone(), log: cache_log.clone(), msg })?;
        if !out.status.success() {
            return Err(Error::Run { deck: job.name.clone(), log: cache_log, msg: format!("ngspice exited with {}", out.status) });
        }
        // the files must be those hashed before the run
        let after = self.deck_key(job, &dir)?;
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

/// Pull the requested `.meas` values out of an ngspice log. Any fatal line,
/// a missing or non-numeric value is an error (the message names it).
pub fn parse_log(text: &str, wanted: &[String]) -> std::result::Result<BTreeMap<String, f64>, String> {
    for line in text.lines() {
        let low = line.to_ascii_lowercase();
        if FATAL.iter().any(|f| low.contains(f)) {
            return Err(format!("ngspice: {}", line.trim()));
        }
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
}
