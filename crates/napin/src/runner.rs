//! ngspice runner: one process per deck, one thread each, a bounded pool of
//! workers with one run folder each, results cached by deck hash.
//!
//! A run that exits non-zero, prints an error or a convergence failure, or
//! lacks any requested measurement is an error naming the deck and its log;
//! no default value is ever returned.
use crate::error::{Error, Result};
use sha2::{Digest, Sha256};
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
    pub hash: String,
    pub meas: BTreeMap<String, f64>,
    /// the ngspice log kept beside the cached result
    pub log: PathBuf,
    pub cached: bool,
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
}

/// `.spiceinit` written into every run folder: HSPICE-compatible parsing
/// (the kit's netlists need it), no model check, one thread, a fixed seed.
pub const SPICEINIT: &str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n";

impl Runner {
    /// A runner rooted at `work` (created if needed). The number of workers
    /// is `$NAPIN_JOBS` or the machine's core count.
    pub fn new(work: &Path) -> Result<Runner> {
        std::fs::create_dir_all(work.join("cache")).map_err(|e| Error::io(work, e))?;
        let workers = match std::env::var("NAPIN_JOBS") {
            Ok(v) => v.parse::<usize>().ok().filter(|&n| n > 0).ok_or_else(|| Error::Tool {
                tool: "napin".into(),
                msg: format!("NAPIN_JOBS=`{v}` is not a positive count"),
            })?,
            Err(_) => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        };
        let ngspice = std::env::var("NAPIN_NGSPICE").unwrap_or_else(|_| "ngspice".into());
        Ok(Runner { work: work.to_path_buf(), workers, ngspice })
    }

    /// Hash of the `.spiceinit` text, the deck text and every file the deck
    /// `.include`s directly, so a changed netlist, model copy or set-up
    /// never reuses a stale result.
    pub fn deck_hash(deck: &str, init: &str) -> Result<String> {
        let mut h = Sha256::new();
        h.update(SPICEINIT.as_bytes());
        h.update(init.as_bytes());
        h.update(deck.as_bytes());
        for line in deck.lines() {
            let l = line.trim();
            if l.to_ascii_lowercase().starts_with(".include") {
                let p = l[8..].trim().trim_matches('"').trim_matches('\'');
                let bytes = std::fs::read(p).map_err(|e| Error::io(p, e))?;
                h.update(p.as_bytes());
                h.update(&bytes);
            }
        }
        Ok(h.finalize().iter().map(|b| format!("{b:02x}")).collect())
    }

    /// Run every job (cached ones are not rerun); results in job order.
    pub fn run_all(&self, jobs: Vec<Job>) -> Result<Vec<RunResult>> {
        let n = jobs.len();
        let queue: Arc<Mutex<VecDeque<(usize, Job)>>> = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect()));
        let results: Arc<Mutex<Vec<Option<Result<RunResult>>>>> = Arc::new(Mutex::new((0..n).map(|_| None).collect()));
        let workers = self.workers.min(n.max(1));
        let done = Arc::new(Mutex::new(0usize));
        std::thread::scope(|s| {
            for k in 0..workers {
                let queue = Arc::clone(&queue);
                let results = Arc::clone(&results);
                let done = Arc::clone(&done);
                s.spawn(move || loop {
                    let next = queue.lock().expect("queue lock").pop_front();
                    let Some((i, job)) = next else { break };
                    let t0 = std::time::Instant::now();
                    let r = self.run_one(k, &job);
                    // progress: one line per finished run
                    let mut d = done.lock().expect("progress lock");
                    *d += 1;
                    let how = match &r {
                        Ok(x) if x.cached => "reused from the cache".to_string(),
                        Ok(_) => format!("{:.0} s", t0.elapsed().as_secs_f64()),
                        Err(_) => "FAILED".to_string(),
                    };
                    eprintln!("napin: [{}/{n}] {}: {how}", *d, job.name);
                    drop(d);
                    results.lock().expect("results lock")[i] = Some(r);
                });
            }
        });
        let results = Arc::try_unwrap(results).expect("workers joined").into_inner().expect("results lock");
        results.into_iter().map(|r| r.expect("every job ran")).collect()
    }

    fn run_one(&self, worker: usize, job: &Job) -> Result<RunResult> {
        let hash = Self::deck_hash(&job.deck, &job.init)?;
        let cache_json = self.work.join("cache").join(format!("{hash}.json"));
        let cache_log = self.work.join("cache").join(format!("{hash}.log"));
        if cache_json.exists() && cache_log.exists() {
            let mut r: RunResult = crate::error::read_json(&cache_json)?;
            // a cached result must still hold every measurement asked for
            if job.meas.iter().all(|m| r.meas.contains_key(m)) {
                r.name = job.name.clone();
                r.cached = true;
                return Ok(r);
            }
        }
        let dir = self.work.join(format!("worker-{worker}"));
        std::fs::create_dir_all(&dir).map_err(|e| Error::io(&dir, e))?;
        crate::error::write(&dir.join(".spiceinit"), &format!("{SPICEINIT}{}", job.init))?;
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
        crate::error::write(&cache_log, &text)?;
        // keep the deck beside its log, for rerunning by hand
        crate::error::write(&self.work.join("cache").join(format!("{hash}.sp")), &job.deck)?;
        crate::error::write(&self.work.join("cache").join(format!("{hash}.spiceinit")), &format!("{SPICEINIT}{}", job.init))?;
        let meas = parse_log(&text, &job.meas).map_err(|msg| Error::Run { deck: job.name.clone(), log: cache_log.clone(), msg })?;
        if !out.status.success() {
            return Err(Error::Run { deck: job.name.clone(), log: cache_log, msg: format!("ngspice exited with {}", out.status) });
        }
        let r = RunResult { name: job.name.clone(), hash: hash.clone(), meas, log: cache_log, cached: false };
        crate::error::write_json(&cache_json, &r)?;
        Ok(r)
    }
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
