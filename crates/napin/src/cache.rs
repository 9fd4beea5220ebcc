//! The ngspice result cache under `<work>/cache/`: one entry per deck key,
//! written atomically, checked on every read.
//!
//! The key is a SHA-256 over a [`KeyInput`]: the cache format, the ngspice
//! version (`ngspice -v`), the SHA-256 of the `.spiceinit` text and of the
//! deck text, and the path and SHA-256 of every file the deck reads,
//! transitively (`.include`/`.inc` lines, `.lib <file> <section>` lines and
//! what those sections include), as found by [`FileHasher::closure`].
//!
//! An entry `<key>.json` holds the key input, the key, the measurements, the
//! ngspice log text and a checksum over a canonical serialisation of all of
//! that ([`Entry`]). It is written to `<key>.json.tmp.<pid>.<n>` in the same
//! folder, synced, then renamed ([`write_entry`]); a leftover temporary file
//! is never read as an entry. A read ([`lookup`]) checks the checksum, the
//! recorded key and key input against the ones computed now from the deck,
//! the init text and the files on disk, the ngspice version, and that the
//! log gives the recorded measurements; any mismatch, a truncated or garbled
//! file is a rejection (the caller reports it and reruns the deck), never a
//! result and never a hard stop.
//!
//! Beside each entry: `<key>.log` (a copy of the entry's log, for reading),
//! `<key>.sp` and `<key>.spiceinit` (the deck and init text, for rerunning by
//! hand). These copies are not read back as results.
//!
//! Not covered by the key: files ngspice reads other than through
//! `.include`/`.inc`/`.lib` lines (none in napin's decks), ngspice's own
//! `spinit` and code models beyond what its version states.
use crate::error::{Error, Result};
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex};

/// The format tag every entry and key input carries.
pub const FORMAT: &str = "napin-cache-1";

/// Lower-case hex SHA-256 of `bytes`.
pub fn sha256_hex(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|b| format!("{b:02x}")).collect()
}

/// The cache folder of a work folder: `<work>/cache`.
pub fn cache_dir(work: &Path) -> PathBuf {
    work.join("cache")
}

/// The entry file of `key` in cache folder `dir`: `<dir>/<key>.json`.
pub fn entry_path(dir: &Path, key: &str) -> PathBuf {
    dir.join(format!("{key}.json"))
}

// ---------------------------------------------------------------------------
// ngspice version

/// The version of the ngspice at `ngspice` (a program name or path): the
/// `ngspice-<version>` word of the output of `<ngspice> -v`, e.g.
/// `ngspice-45`. A program that does not start, exits non-zero or prints no
/// such word is an error naming it.
pub fn ngspice_version(ngspice: &str) -> Result<String> {
    let err = |msg: String| Error::Tool { tool: ngspice.to_string(), msg };
    let out = Command::new(ngspice).arg("-v").output().map_err(|e| err(format!("cannot start `{ngspice} -v`: {e}")))?;
    let mut text = String::from_utf8_lossy(&out.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&out.stderr));
    if !out.status.success() {
        return Err(err(format!("`{ngspice} -v` exited with {}: {}", out.status, text.trim())));
    }
    parse_version(&text).ok_or_else(|| err(format!("no `ngspice-<version>` word in the output of `{ngspice} -v`: {}", text.trim())))
}

/// The `ngspice-<version>` word of `ngspice -v` output
/// (`** ngspice-45 : Circuit level simulation program` gives `ngspice-45`).
pub fn parse_version(text: &str) -> Option<String> {
    for line in text.lines() {
        for w in line.split(|c: char| c.is_whitespace() || c == ':' || c == ',') {
            if let Some(v) = w.strip_prefix("ngspice-") {
                if v.chars().next().is_some_and(|c| c.is_ascii_digit()) {
                    return Some(w.to_string());
                }
            }
        }
    }
    None
}

// ---------------------------------------------------------------------------
// the files a deck reads

/// One file a deck reads and its SHA-256.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FileHash {
    /// canonical path (symbolic links resolved)
    pub path: String,
    pub sha256: String,
}

#[derive(Debug, Clone)]
enum Kind {
    Include,
    Lib { section: String },
}

/// One `.include`/`.inc`/`.lib <file> <section>` line of a file.
#[derive(Debug, Clone)]
struct Directive {
    line: usize,
    kind: Kind,
    target: String,
    /// the `.lib <name>` ... `.endl` section the line is inside (lower case)
    section: Option<String>,
}

/// The first argument of a directive (quoted or a plain word) and the rest.
fn first_arg(rest: &str) -> (&str, &str) {
    let r = rest.trim_start();
    for q in ['"', '\''] {
        if let Some(inner) = r.strip_prefix(q) {
            return match inner.find(q) {
                Some(end) => (&inner[..end], &inner[end + 1..]),
                None => (inner.trim_end(), ""),
            };
        }
    }
    match r.find(char::is_whitespace) {
        Some(end) => (&r[..end], &r[end..]),
        None => (r, ""),
    }
}

/// The include lines of `text`, and the `.lib <name>` sections it defines.
/// `.include`, `.inc` (any word starting `.inc`, as ngspice reads them) and
/// `.lib <file> <section>` are followed; `.lib <name>` opens a section and
/// `.endl` closes it.
fn parse_directives(text: &str) -> (Vec<Directive>, BTreeSet<String>) {
    let mut out = Vec::new();
    let mut sections = BTreeSet::new();
    let mut section: Option<String> = None;
    for (i, line) in text.lines().enumerate() {
        let t = line.trim_start();
        if !t.starts_with('.') {
            continue;
        }
        let (word, rest) = match t.find(char::is_whitespace) {
            Some(e) => (&t[..e], &t[e..]),
            None => (t, ""),
        };
        let w = word.to_ascii_lowercase();
        if w.starts_with(".inc") {
            let (target, _) = first_arg(rest);
            if !target.is_empty() {
                out.push(Directive { line: i + 1, kind: Kind::Include, target: target.to_string(), section: section.clone() });
            }
        } else if w == ".lib" {
            let (a, rest2) = first_arg(rest);
            match rest2.split_whitespace().next() {
                Some(sec) => out.push(Directive {
                    line: i + 1,
                    kind: Kind::Lib { section: sec.to_ascii_lowercase() },
                    target: a.to_string(),
                    section: section.clone(),
                }),
                None if !a.is_empty() => {
                    let name = a.to_ascii_lowercase();
                    sections.insert(name.clone());
                    section = Some(name);
                }
                None => {}
            }
        } else if w == ".endl" {
            section = None;
        }
    }
    (out, sections)
}

/// What identifies one version of a file on disk: a file rewritten in place
/// changes its size, mtime or ctime (ctime cannot be set back by a user).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Stamp {
    dev: u64,
    ino: u64,
    len: u64,
    mtime: (i64, i64),
    ctime: (i64, i64),
}

impl Stamp {
    fn of(m: &std::fs::Metadata) -> Stamp {
        use std::os::unix::fs::MetadataExt;
        Stamp { dev: m.dev(), ino: m.ino(), len: m.len(), mtime: (m.mtime(), m.mtime_nsec()), ctime: (m.ctime(), m.ctime_nsec()) }
    }
}

#[derive(Debug, Clone)]
struct Memo {
    stamp: Stamp,
    sha: String,
    directives: Arc<Vec<Directive>>,
    sections: Arc<BTreeSet<String>>,
}

/// Per-file SHA-256 and include lines, memoised for the hasher's lifetime
/// (one per [`crate::runner::Runner`]), keyed by canonical path and
/// guarded by the file's device, inode, size, mtime and ctime: a file whose
/// metadata changed is read again.
///
/// Measured by `cargo test --release --test cache_kit -- --nocapture` at
/// commit 23652b6 (8-core machine shared with other jobs, files in the page
/// cache, six runs): the key of a deck
/// including the kit's tt one-section model copy covers 119 files, 2.9 MB;
/// the first deck of a Runner reads and hashes them in 34 to 57 ms, each
/// later deck takes 3.2 to 4.7 ms (a canonicalize and a stat per file, no
/// read); 60 decks with a new hasher each took 2.3 to 2.5 s.
#[derive(Debug, Default)]
pub struct FileHasher {
    memo: Mutex<HashMap<PathBuf, Memo>>,
    reads: AtomicUsize,
}

/// State of one walk over a deck's includes.
#[derive(Default)]
struct Walk {
    files: BTreeMap<String, String>,
    done: BTreeSet<(PathBuf, Option<String>)>,
    stack: Vec<(PathBuf, Option<String>)>,
}

impl FileHasher {
    pub fn new() -> FileHasher {
        FileHasher::default()
    }

    /// How many files this hasher has read and hashed (memo misses).
    pub fn reads(&self) -> usize {
        self.reads.load(Ordering::Relaxed)
    }

    fn load(&self, canon: &Path) -> std::io::Result<Memo> {
        let meta = std::fs::metadata(canon)?;
        if !meta.is_file() {
            return Err(std::io::Error::new(std::io::ErrorKind::InvalidInput, "not a regular file"));
        }
        // the stamp taken before the read: a file changed during or after
        // the read has a later stamp and is read again next time
        let stamp = Stamp::of(&meta);
        if let Some(m) = self.memo.lock().expect("hash memo lock").get(canon) {
            if m.stamp == stamp {
                return Ok(m.clone());
            }
        }
        let bytes = std::fs::read(canon)?;
        self.reads.fetch_add(1, Ordering::Relaxed);
        let (directives, sections) = parse_directives(&String::from_utf8_lossy(&bytes));
        let m = Memo { stamp, sha: sha256_hex(&bytes), directives: Arc::new(directives), sections: Arc::new(sections) };
        self.memo.lock().expect("hash memo lock").insert(canon.to_path_buf(), m.clone());
        Ok(m)
    }

    /// SHA-256 of one file (no includes followed), memoised.
    pub fn file_sha(&self, path: &Path) -> Result<String> {
        let canon = std::fs::canonicalize(path).map_err(|e| Error::io(path, e))?;
        self.load(&canon).map(|m| m.sha).map_err(|e| Error::io(path, e))
    }

    /// Every file the deck text `deck` reads, transitively, with its
    /// SHA-256, sorted by path. The deck's relative includes resolve against
    /// `run_dir` (where it is written as `deck.sp`), a file's against its own
    /// folder. A `.lib <file> <section>` line hashes the whole file and
    /// follows the include lines inside that section only; an `.include`d
    /// file has all its include lines followed. A file that cannot be read,
    /// a missing section or an include cycle is an error naming the file
    /// and the line that includes it.
    pub fn closure(&self, deck: &str, run_dir: &Path) -> Result<Vec<FileHash>> {
        let deck_path = run_dir.join("deck.sp");
        let (directives, _) = parse_directives(deck);
        let mut walk = Walk::default();
        for d in &directives {
            self.follow(&deck_path, run_dir, d, &mut walk)?;
        }
        Ok(walk.files.into_iter().map(|(path, sha256)| FileHash { path, sha256 }).collect())
    }

    fn follow(&self, includer: &Path, base: &Path, d: &Directive, walk: &mut Walk) -> Result<()> {
        let target = Path::new(&d.target);
        let referenced = if target.is_absolute() { target.to_path_buf() } else { base.join(target) };
        let section = match &d.kind {
            Kind::Include => None,
            Kind::Lib { section } => Some(section.clone()),
        };
        let what = match &section {
            None => "included file".to_string(),
            Some(s) => format!("library file (section `{s}`)"),
        };
        let unreadable = |e: std::io::Error| Error::parse(includer, d.line, format!("{what} {}: cannot read: {e}", referenced.display()));
        let canon = std::fs::canonicalize(&referenced).map_err(unreadable)?;
        let node = (canon.clone(), section.clone());
        if walk.stack.contains(&node) {
            let chain: Vec<String> = walk.stack.iter().chain(std::iter::once(&node)).map(|(p, _)| p.display().to_string()).collect();
            return Err(Error::parse(includer, d.line, format!("include cycle: {}", chain.join(" -> "))));
        }
        if walk.done.contains(&node) {
            return Ok(());
        }
        let memo = self.load(&canon).map_err(unreadable)?;
        walk.files.insert(canon.display().to_string(), memo.sha.clone());
        if let Some(s) = &section {
            if !memo.sections.contains(s) {
                return Err(Error::parse(includer, d.line, format!("library file {} has no section `.lib {s}`", referenced.display())));
            }
        }
        walk.stack.push(node.clone());
        let dir = referenced.parent().map(Path::to_path_buf).unwrap_or_else(|| PathBuf::from("/"));
        for inner in memo.directives.iter() {
            if section.is_some() && inner.section != section {
                continue;
            }
            self.follow(&referenced, &dir, inner, walk)?;
        }
        walk.stack.pop();
        walk.done.insert(node);
        Ok(())
    }
}

// ---------------------------------------------------------------------------
// keys and entries

/// What a deck's key is computed over.
#[derive(Debug, Clone, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct KeyInput {
    pub format: String,
    /// `ngspice-<version>` of the ngspice that runs the deck
    pub ngspice: String,
    /// SHA-256 of the whole `.spiceinit` text of the run folder
    pub init_sha256: String,
    /// SHA-256 of the deck text
    pub deck_sha256: String,
    /// every file the deck reads, sorted by path
    pub files: Vec<FileHash>,
}

impl KeyInput {
    /// The key input of a deck: `init` is the whole `.spiceinit` text,
    /// `files` as from [`FileHasher::closure`].
    pub fn new(ngspice: &str, init: &str, deck: &str, files: Vec<FileHash>) -> KeyInput {
        KeyInput {
            format: FORMAT.to_string(),
            ngspice: ngspice.to_string(),
            init_sha256: sha256_hex(init.as_bytes()),
            deck_sha256: sha256_hex(deck.as_bytes()),
            files,
        }
    }

    /// The key: SHA-256 of the compact JSON of this input.
    pub fn key(&self) -> String {
        sha256_hex(&serde_json::to_vec(self).expect("key input serialises"))
    }

    /// The first difference between a recorded input (`self`) and the
    /// current one, in words; `None` when they are equal.
    pub fn difference(&self, now: &KeyInput) -> Option<String> {
        if self.format != now.format {
            return Some(format!("format `{}`, this napin writes `{}`", self.format, now.format));
        }
        if self.ngspice != now.ngspice {
            return Some(format!("recorded for {}, the ngspice in use is {}", self.ngspice, now.ngspice));
        }
        if self.init_sha256 != now.init_sha256 {
            return Some(".spiceinit text differs".to_string());
        }
        if self.deck_sha256 != now.deck_sha256 {
            return Some("deck text differs".to_string());
        }
        let rec: BTreeMap<&str, &str> = self.files.iter().map(|f| (f.path.as_str(), f.sha256.as_str())).collect();
        let cur: BTreeMap<&str, &str> = now.files.iter().map(|f| (f.path.as_str(), f.sha256.as_str())).collect();
        for (p, h) in &rec {
            match cur.get(p) {
                None => return Some(format!("recorded file {p} is not read by the deck now")),
                Some(c) if c != h => return Some(format!("file {p} changed (recorded sha256 {h}, now {c})")),
                _ => {}
            }
        }
        if let Some(p) = cur.keys().find(|p| !rec.contains_key(*p)) {
            return Some(format!("file {p} is read by the deck now but not recorded"));
        }
        if self.files != now.files {
            return Some("recorded file list is not in path order".to_string());
        }
        None
    }
}

/// A deck's key and what it was computed from.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Key {
    pub key: String,
    pub input: KeyInput,
}

impl Key {
    pub fn new(input: KeyInput) -> Key {
        Key { key: input.key(), input }
    }
}

/// Everything an entry records except its checksum.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct EntryBody {
    pub key: String,
    pub input: KeyInput,
    /// name of the job that wrote the entry (for reading; not checked)
    pub deck_name: String,
    pub meas: BTreeMap<String, f64>,
    /// the ngspice log (stdout then stderr) the measurements were read from
    pub log: String,
}

impl EntryBody {
    /// SHA-256 of the canonical serialisation: compact JSON, fields in
    /// declaration order, maps sorted, numbers in serde_json's shortest
    /// round-trip form.
    pub fn checksum(&self) -> String {
        sha256_hex(&serde_json::to_vec(self).expect("entry serialises"))
    }
}

/// One cache entry, as stored in `<key>.json`.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Entry {
    pub body: EntryBody,
    /// [`EntryBody::checksum`] of `body`
    pub checksum: String,
}

impl Entry {
    /// An entry with its checksum computed.
    pub fn new(body: EntryBody) -> Entry {
        let checksum = body.checksum();
        Entry { body, checksum }
    }

    /// Recompute the checksum after a change to `body`.
    pub fn seal(&mut self) {
        self.checksum = self.body.checksum();
    }

    /// Read and parse an entry file; the error is the reason in words.
    pub fn read(path: &Path) -> std::result::Result<Entry, String> {
        let bytes = std::fs::read(path).map_err(|e| format!("cannot read: {e}"))?;
        let text = std::str::from_utf8(&bytes).map_err(|e| format!("not UTF-8 text: {e}"))?;
        serde_json::from_str(text).map_err(|e| format!("not a napin cache entry: {e}"))
    }

    /// The checksum over the body and the format tag.
    pub fn check_checksum(&self) -> std::result::Result<(), String> {
        let sum = self.body.checksum();
        if sum != self.checksum {
            return Err(format!("checksum mismatch (recorded {}, content gives {sum}): edited or damaged", self.checksum));
        }
        if self.body.input.format != FORMAT {
            return Err(format!("format `{}`, this napin reads `{FORMAT}`", self.body.input.format));
        }
        Ok(())
    }

    /// The key against the recorded key input, the file name `path`
    /// against the key, and the log against the recorded measurements.
    pub fn check_consistency(&self, path: &Path) -> std::result::Result<(), String> {
        let k = self.body.input.key();
        if k != self.body.key {
            return Err(format!("recorded key {} but its recorded inputs give {k}", self.body.key));
        }
        let name = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
        if name != format!("{}.json", self.body.key) {
            return Err(format!("file name `{name}` does not match its key {}", self.body.key));
        }
        let names: Vec<String> = self.body.meas.keys().cloned().collect();
        let from_log = crate::runner::parse_log(&self.body.log, &names).map_err(|m| format!("its log: {m}"))?;
        for (k, v) in &self.body.meas {
            if from_log.get(k) != Some(v) {
                return Err(format!("measurement `{k}` = {v} but its log gives {}", from_log.get(k).map(|x| x.to_string()).unwrap_or_else(|| "none".into())));
            }
        }
        Ok(())
    }

    /// Every check that needs nothing but the entry and its file name.
    pub fn check_self(&self, path: &Path) -> std::result::Result<(), String> {
        self.check_checksum()?;
        self.check_consistency(path)
    }
}

// ---------------------------------------------------------------------------
// reading

/// The outcome of looking a key up.
#[derive(Debug, Clone)]
pub enum Lookup {
    /// no entry file for the key
    Miss,
    /// an entry that passed every check
    Hit(Entry),
    /// an entry file that failed a check (the deck must be rerun)
    Rejected { path: PathBuf, reason: String },
}

/// Look `key` up in cache folder `dir` and check the entry: see
/// [`check_entry`]. Temporary files are never looked at.
pub fn lookup(dir: &Path, key: &Key, wanted: &[String]) -> Lookup {
    let path = entry_path(dir, &key.key);
    match std::fs::symlink_metadata(&path) {
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Lookup::Miss,
        _ => {}
    }
    match check_entry(&path, key, wanted) {
        Ok(e) => Lookup::Hit(e),
        Err(reason) => Lookup::Rejected { path, reason },
    }
}

/// Read and check one entry against the current key (computed from the
/// deck, init text, files on disk and ngspice version) and the measurements
/// wanted: parse, checksum, key, every recorded file hash, ngspice version,
/// and each wanted measurement recorded and equal to its log's value.
pub fn check_entry(path: &Path, key: &Key, wanted: &[String]) -> std::result::Result<Entry, String> {
    let e = Entry::read(path)?;
    e.check_checksum()?;
    if let Some(why) = e.body.input.difference(&key.input) {
        return Err(why);
    }
    if e.body.key != key.key {
        return Err(format!("records key {}, the deck's key now is {}", e.body.key, key.key));
    }
    // every recorded measurement equals its log's value (check_consistency)
    e.check_consistency(path)?;
    if let Some(w) = wanted.iter().find(|w| !e.body.meas.contains_key(*w)) {
        return Err(format!("measurement `{w}` not recorded"));
    }
    Ok(e)
}

/// The line printed for a rejected entry.
pub fn rejection_line(path: &Path, reason: &str, deck: &str) -> String {
    format!("napin: cache entry {} rejected: {reason}; rerunning {deck}", path.display())
}

// ---------------------------------------------------------------------------
// writing

static TMP_COUNTER: AtomicUsize = AtomicUsize::new(0);

/// A temporary name beside `path`: `<name>.tmp.<pid>.<n>`.
fn tmp_name(path: &Path) -> PathBuf {
    let n = TMP_COUNTER.fetch_add(1, Ordering::Relaxed);
    let name = path.file_name().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    path.with_file_name(format!("{name}.tmp.{}.{n}", std::process::id()))
}

/// Whether a file name is one of the temporary names this module writes.
pub fn is_tmp_name(name: &str) -> bool {
    name.contains(".tmp.")
}

fn write_synced(path: &Path, bytes: &[u8]) -> Result<()> {
    let mut f = std::fs::File::create(path).map_err(|e| Error::io(path, e))?;
    f.write_all(bytes).map_err(|e| Error::io(path, e))?;
    f.sync_all().map_err(|e| Error::io(path, e))
}

fn sync_dir(dir: &Path) -> Result<()> {
    std::fs::File::open(dir).and_then(|d| d.sync_all()).map_err(|e| Error::io(dir, e))
}

/// An entry written to its temporary file and synced, not yet renamed.
#[derive(Debug)]
pub struct PendingEntry {
    tmp: PathBuf,
    path: PathBuf,
}

impl PendingEntry {
    /// The temporary file.
    pub fn tmp_path(&self) -> &Path {
        &self.tmp
    }
    /// The entry file the rename makes.
    pub fn path(&self) -> &Path {
        &self.path
    }
    /// Rename the temporary file to the entry name and sync the folder.
    pub fn commit(self) -> Result<PathBuf> {
        std::fs::rename(&self.tmp, &self.path).map_err(|e| Error::io(&self.path, e))?;
        if let Some(d) = self.path.parent() {
            sync_dir(d)?;
        }
        Ok(self.path)
    }
}

/// First half of [`write_entry`]: write `entry` to
/// `<dir>/<key>.json.tmp.<pid>.<n>` and sync it. Until
/// [`PendingEntry::commit`] there is no entry file.
pub fn write_entry_parts(dir: &Path, entry: &Entry) -> Result<PendingEntry> {
    std::fs::create_dir_all(dir).map_err(|e| Error::io(dir, e))?;
    let path = entry_path(dir, &entry.body.key);
    let tmp = tmp_name(&path);
    let text = serde_json::to_string_pretty(entry).map_err(|e| Error::Tool { tool: "serde_json".into(), msg: format!("{}: {e}", path.display()) })?;
    write_synced(&tmp, text.as_bytes())?;
    Ok(PendingEntry { tmp, path })
}

/// Write `entry` as `<dir>/<key>.json` atomically: a temporary file in the
/// same folder, synced, then renamed.
pub fn write_entry(dir: &Path, entry: &Entry) -> Result<PathBuf> {
    write_entry_parts(dir, entry)?.commit()
}

/// Write a whole file atomically (temporary name beside it, sync, rename).
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    if let Some(p) = path.parent() {
        std::fs::create_dir_all(p).map_err(|e| Error::io(p, e))?;
    }
    let tmp = tmp_name(path);
    write_synced(&tmp, bytes)?;
    std::fs::rename(&tmp, path).map_err(|e| Error::io(path, e))
}

// ---------------------------------------------------------------------------
// verify and clear

/// An entry that failed [`verify`].
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct BadEntry {
    pub path: PathBuf,
    pub reason: String,
}

/// What [`verify`] found in a cache folder.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct VerifyReport {
    pub folder: PathBuf,
    pub good: usize,
    pub bad: Vec<BadEntry>,
    /// temporary files left by interrupted writes (never read as entries)
    pub leftover_tmp: Vec<PathBuf>,
}

impl VerifyReport {
    /// Every entry passed.
    pub fn is_ok(&self) -> bool {
        self.bad.is_empty()
    }
    /// The exit status a command should end with: 0 when every entry
    /// passed, 1 when any is bad.
    pub fn exit_code(&self) -> i32 {
        if self.is_ok() {
            0
        } else {
            1
        }
    }
    /// `Ok` when every entry passed, else an error naming the bad entries.
    pub fn into_result(self) -> Result<VerifyReport> {
        if self.is_ok() {
            return Ok(self);
        }
        let names: Vec<String> = self.bad.iter().map(|b| format!("{}: {}", b.path.display(), b.reason)).collect();
        Err(Error::Check { check: "napin cache verify".into(), msg: format!("{} bad entries in {}:\n{}", self.bad.len(), self.folder.display(), names.join("\n")) })
    }
}

/// The lines `napin cache verify` prints: one per bad entry and leftover
/// temporary file, then a summary.
impl std::fmt::Display for VerifyReport {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        for b in &self.bad {
            writeln!(f, "napin: cache entry {} bad: {}", b.path.display(), b.reason)?;
        }
        for t in &self.leftover_tmp {
            writeln!(f, "napin: leftover temporary file {} (not an entry; never read)", t.display())?;
        }
        write!(
            f,
            "napin: cache {}: {} entries, {} good, {} bad",
            self.folder.display(),
            self.good + self.bad.len(),
            self.good,
            self.bad.len()
        )
    }
}

/// The files of a cache folder, sorted; `None` when it does not exist.
fn listing(dir: &Path) -> Result<Option<Vec<PathBuf>>> {
    let rd = match std::fs::read_dir(dir) {
        Ok(rd) => rd,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(None),
        Err(e) => return Err(Error::io(dir, e)),
    };
    let mut out = Vec::new();
    for ent in rd {
        let ent = ent.map_err(|e| Error::io(dir, e))?;
        out.push(ent.path());
    }
    out.sort();
    Ok(Some(out))
}

/// Check every entry of `<work>/cache`: its checksum and self-consistency
/// ([`Entry::check_self`]) and that every file it records still has the
/// recorded SHA-256. The ngspice version is not checked here (no ngspice is
/// run); a lookup checks it. A missing cache folder is an error.
pub fn verify(work: &Path) -> Result<VerifyReport> {
    let folder = cache_dir(work);
    let files = listing(&folder)?.ok_or_else(|| Error::io(&folder, std::io::Error::new(std::io::ErrorKind::NotFound, "no cache folder")))?;
    let hasher = FileHasher::new();
    let mut report = VerifyReport { folder: folder.clone(), good: 0, bad: Vec::new(), leftover_tmp: Vec::new() };
    for path in files {
        let name = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
        if is_tmp_name(&name) {
            report.leftover_tmp.push(path);
            continue;
        }
        if !name.ends_with(".json") {
            continue;
        }
        match verify_one(&path, &hasher) {
            Ok(()) => report.good += 1,
            Err(reason) => report.bad.push(BadEntry { path, reason }),
        }
    }
    Ok(report)
}

fn verify_one(path: &Path, hasher: &FileHasher) -> std::result::Result<(), String> {
    let e = Entry::read(path)?;
    e.check_self(path)?;
    for f in &e.body.input.files {
        let now = hasher.file_sha(Path::new(&f.path)).map_err(|err| format!("recorded file {}: {err}", f.path))?;
        if now != f.sha256 {
            return Err(format!("file {} changed (recorded sha256 {}, now {now})", f.path, f.sha256));
        }
    }
    Ok(())
}

/// Remove every file of `<work>/cache` (entries, their log, deck and init
/// copies, leftover temporary files); the count of entries (`*.json`)
/// removed. A missing cache folder holds none.
pub fn clear(work: &Path) -> Result<usize> {
    let folder = cache_dir(work);
    let Some(files) = listing(&folder)? else { return Ok(0) };
    let mut n = 0;
    for path in files {
        let meta = std::fs::symlink_metadata(&path).map_err(|e| Error::io(&path, e))?;
        if meta.is_dir() {
            continue;
        }
        std::fs::remove_file(&path).map_err(|e| Error::io(&path, e))?;
        let name = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
        if name.ends_with(".json") && !is_tmp_name(&name) {
            n += 1;
        }
    }
    Ok(n)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn version_word() {
        assert_eq!(parse_version("******\n** ngspice-45 : Circuit level simulation program\n").as_deref(), Some("ngspice-45"));
        assert_eq!(parse_version("** ngspice-44.2 : x").as_deref(), Some("ngspice-44.2"));
        assert_eq!(parse_version("ngspice-fake\n"), None);
        assert_eq!(parse_version(""), None);
    }
    #[test]
    fn directives() {
        let t = "* c\n.include \"/a b/x.spice\"\n.INC y.spice\n.lib 'l.lib' TT\n.lib tt\n.include z.spice\n.endl tt\n+ .include no\n";
        let (d, s) = parse_directives(t);
        assert_eq!(d.len(), 4);
        assert_eq!(d[0].target, "/a b/x.spice");
        assert_eq!(d[1].target, "y.spice");
        assert!(matches!(&d[2].kind, Kind::Lib { section } if section == "tt"));
        assert_eq!(d[2].target, "l.lib");
        assert_eq!(d[3].section.as_deref(), Some("tt"));
        assert!(s.contains("tt"));
    }
}
