//! Shared by the cache_* tests: a copy of the RC test tree of
//! tests/cases/cache/ with its own work folder, its decks as jobs, and one
//! lock so that one ngspice runs at a time.
#![allow(dead_code)]
use napin::runner::{Job, RunResult, Runner};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

/// One test at a time: each runs ngspice.
static NGSPICE: Mutex<()> = Mutex::new(());

pub fn lock() -> std::sync::MutexGuard<'static, ()> {
    NGSPICE.lock().unwrap_or_else(|e| e.into_inner())
}

pub fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/cache")
}

fn copy_dir(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for e in std::fs::read_dir(from).unwrap() {
        let e = e.unwrap();
        let p = e.path();
        if p.is_dir() {
            copy_dir(&p, &to.join(e.file_name()));
        } else {
            std::fs::copy(&p, to.join(e.file_name())).unwrap();
        }
    }
}

/// A folder holding `tree/` (a copy of the test tree) and `work/`,
/// removed when dropped.
pub struct Case {
    pub root: PathBuf,
}

impl Case {
    /// `<tmp>/napin-<prefix>-<name>-<pid>`, made afresh.
    pub fn new(prefix: &str, name: &str) -> Case {
        let root = std::env::temp_dir().join(format!("napin-{prefix}-{name}-{}", std::process::id()));
        std::fs::remove_dir_all(&root).ok();
        copy_dir(&cases().join("tree"), &root.join("tree"));
        std::fs::create_dir_all(root.join("work")).unwrap();
        Case { root }
    }
    /// The case folder a parent process made (child side; not removed).
    pub fn at(root: &Path) -> std::mem::ManuallyDrop<Case> {
        std::mem::ManuallyDrop::new(Case { root: root.to_path_buf() })
    }
    pub fn tree(&self) -> PathBuf {
        self.root.join("tree")
    }
    pub fn work(&self) -> PathBuf {
        self.root.join("work")
    }
    pub fn cache(&self) -> PathBuf {
        self.work().join("cache")
    }
    /// The deck `tests/cases/cache/<deck>` on this case's tree, measuring `tdr`.
    pub fn job(&self, deck: &str) -> Job {
        let text = std::fs::read_to_string(cases().join(deck)).unwrap();
        Job {
            name: deck.trim_end_matches(".sp").to_string(),
            deck: text.replace("@TREE@", &self.tree().display().to_string()),
            meas: vec!["tdr".to_string()],
            init: String::new(),
        }
    }
    /// A runner of one worker on this case's work folder.
    pub fn runner(&self) -> Runner {
        Runner::with_ngspice(&self.work(), 1, "ngspice").unwrap()
    }
    /// One deck through `Runner::new` and `run_all` only.
    pub fn run(&self, deck: &str) -> RunResult {
        let runner = Runner::new(&self.work()).unwrap();
        runner.run_all(vec![self.job(deck)]).unwrap().remove(0)
    }
    /// The cache folder's file names, sorted.
    pub fn files(&self) -> Vec<String> {
        let mut v: Vec<String> = std::fs::read_dir(self.cache()).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        v.sort();
        v
    }
    /// The one cache entry file (`<key>.json`).
    pub fn entry(&self) -> PathBuf {
        let mut v: Vec<PathBuf> = std::fs::read_dir(self.cache())
            .unwrap()
            .map(|e| e.unwrap().path())
            .filter(|p| p.file_name().unwrap().to_string_lossy().ends_with(".json"))
            .collect();
        assert_eq!(v.len(), 1, "{v:?}");
        v.remove(0)
    }
    pub fn edit(&self, rel: &str, from: &str, to: &str) {
        let p = self.tree().join(rel);
        let t = std::fs::read_to_string(&p).unwrap();
        assert!(t.contains(from), "{}", p.display());
        std::fs::write(&p, t.replace(from, to)).unwrap();
    }
    /// Run this test binary's `child` test with `scenario`; its output.
    pub fn child(&self, scenario: &str) -> std::process::Output {
        Command::new(std::env::current_exe().unwrap())
            .args(["--exact", "child", "--nocapture", "--test-threads", "1"])
            .env("NAPIN_CACHE_CHILD", scenario)
            .env("NAPIN_CACHE_CASE", &self.root)
            .output()
            .unwrap()
    }
}

impl Drop for Case {
    fn drop(&mut self) {
        std::fs::remove_dir_all(&self.root).ok();
    }
}
