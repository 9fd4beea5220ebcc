//! The Magic extraction stage (`napin::extract`): real Magic runs on cells
//! of the kit's sky130_fd_io mag folder, and failures from a missing
//! layout, fake Magic programs (tests/cases/extract/*.sh) and a garbled .ext.
//!
//! Small extractions use a mag folder assembled at test time in a temporary
//! folder: the cell's `.mag` and those of its subcells, copied from the kit.
//! Tests that run Magic hold one lock, so one Magic runs at a time.
//! `extract_top_gpiov2` extracts the whole pad from the kit's mag folder;
//! its work folder is `$NAPIN_EXTRACT_WORK` if set (kept), else a temporary
//! folder (removed).
use napin::extract::*;
use napin::Error;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// A small kit cell with two devices and four pins; extracts in about a
/// second with Magic 8.3.629.
const SMALL: &str = "sky130_fd_io__gpiov2_inbuf_lvinv_x1";

static MAGIC: Mutex<()> = Mutex::new(());

fn magic_lock() -> std::sync::MutexGuard<'static, ()> {
    MAGIC.lock().unwrap_or_else(|e| e.into_inner())
}

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/extract").join(name)
}

/// A fresh folder under the system temp folder, removed on drop.
struct Tmp(PathBuf);

impl Tmp {
    fn new(tag: &str) -> Tmp {
        static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let n = N.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).unwrap().as_nanos();
        let p = std::env::temp_dir().join(format!("napin-test-extract-{tag}-{}-{nanos}-{n}", std::process::id()));
        std::fs::create_dir_all(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
        Tmp(p)
    }
    fn path(&self) -> &Path {
        &self.0
    }
}

impl Drop for Tmp {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

fn kit_mag_dir() -> PathBuf {
    ExtractRequest::for_kit(SMALL, None).unwrap().mag_dir
}

/// Copy `cell`'s `.mag` and those of all its subcells (their `use` lines)
/// from the kit's mag folder into `into`; returns how many.
fn assemble(cell: &str, into: &Path) -> usize {
    let kit = kit_mag_dir();
    let mut seen = BTreeSet::new();
    let mut todo = vec![cell.to_string()];
    while let Some(c) = todo.pop() {
        if !seen.insert(c.clone()) {
            continue;
        }
        let src = kit.join(format!("{c}.mag"));
        let text = std::fs::read_to_string(&src).unwrap_or_else(|e| panic!("{}: {e}", src.display()));
        std::fs::write(into.join(format!("{c}.mag")), &text).expect("copy a .mag");
        for l in text.lines() {
            if let Some(def) = l.strip_prefix("use ").and_then(|r| r.split_whitespace().next()) {
                todo.push(def.to_string());
            }
        }
    }
    seen.len()
}

fn small_request(mag: &Path, style: Option<String>) -> ExtractRequest {
    ExtractRequest { mag_dir: mag.to_path_buf(), ..ExtractRequest::for_kit(SMALL, style).unwrap() }
}

/// Temporary copies of the mag folder this process left for `cell`.
fn leftover_copies(cell: &str) -> Vec<PathBuf> {
    let prefix = format!("napin-extract-{cell}-{}-", std::process::id());
    std::fs::read_dir(std::env::temp_dir())
        .expect("temp dir")
        .filter_map(|e| e.ok())
        .filter(|e| e.file_name().to_string_lossy().starts_with(&prefix))
        .map(|e| e.path())
        .collect()
}

/// Device lines of a netlist by model, counted here independently of the
/// library: X lines (model = last token without `=`) and R lines naming a
/// model; `+` lines continue the previous line.
fn netlist_devices(path: &Path) -> (Vec<String>, BTreeMap<String, usize>) {
    let text = std::fs::read_to_string(path).expect("netlist");
    let mut lines: Vec<String> = Vec::new();
    for l in text.lines() {
        match l.strip_prefix('+') {
            Some(rest) => lines.last_mut().expect("a line to continue").push_str(&format!(" {rest}")),
            None => lines.push(l.to_string()),
        }
    }
    let mut pins = Vec::new();
    let mut dev = BTreeMap::new();
    for l in &lines {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.first().map(|s| s.chars().next().unwrap().to_ascii_uppercase()) {
            Some('.') if t[0].eq_ignore_ascii_case(".subckt") => pins = t[2..].iter().map(|s| s.to_string()).collect(),
            Some('X') => *dev.entry(t.iter().rev().find(|s| !s.contains('=')).unwrap().to_string()).or_insert(0) += 1,
            Some('R') if t[3].parse::<f64>().is_err() => *dev.entry(t[3].to_string()).or_insert(0) += 1,
            _ => {}
        }
    }
    (pins, dev)
}

#[test]
fn extracts_a_small_kit_cell_and_reuses_it() {
    let _g = magic_lock();
    let mag = Tmp::new("mag");
    let n = assemble(SMALL, mag.path());
    assert!(n >= 3, "{SMALL} and its subcells: {n} files");
    let work = Tmp::new("work");

    let e = extract(&small_request(mag.path(), None), work.path()).expect("extraction of the small cell");
    assert!(!e.cached);
    assert_eq!(e.flat_cell, format!("{SMALL}__flat"));
    assert_eq!(e.style, "ngspice()", "the kit magicrc's default style");
    assert!(e.magic_version.starts_with("8."), "{}", e.magic_version);
    assert!(e.netlist.starts_with(work.path().join("extract").join(&e.key)));
    assert!(leftover_copies(SMALL).is_empty(), "the temporary mag copy is removed: {:?}", leftover_copies(SMALL));
    let s = &e.ext_summary;
    let want: BTreeMap<String, usize> =
        [("sky130_fd_pr__nfet_01v8".to_string(), 1), ("sky130_fd_pr__pfet_01v8_hvt".to_string(), 1)].into();
    assert_eq!(s.devices, want);
    let ports: BTreeSet<&str> = s.ports.iter().map(String::as_str).collect();
    assert_eq!(ports, BTreeSet::from(["IN", "OUT", "VGND", "VPWR"]));
    assert!(s.nodes >= 4 && s.caps >= 1, "{s:?}");
    // the netlist as written, counted here: the same devices and pins
    let (pins, dev) = netlist_devices(&e.netlist);
    assert_eq!(dev, want);
    assert_eq!(pins.iter().map(String::as_str).collect::<BTreeSet<_>>(), ports);
    assert_eq!(e.netlist_devices, want);
    assert_eq!(e.feedback_total, 0);
    assert!(e.logs.iter().all(|l| l.is_file()), "{:?}", e.logs);
    // the .ext read again gives the same summary
    assert_eq!(&read_ext_summary(&e.ext).expect("the .ext reads"), s);

    // the same request again: reused
    let again = extract(&small_request(mag.path(), None), work.path()).expect("second call");
    assert!(again.cached);
    assert_eq!((again.key.as_str(), again.netlist.as_path()), (e.key.as_str(), e.netlist.as_path()));

    assert_eq!(e.netlist_sha256, file_sha256(&e.netlist).unwrap(), "the summary records the netlist's hash");
    let dir = work.path().join("extract").join(&e.key);
    assert!(matches!(cached_extraction(&dir, &small_request(mag.path(), None), &e.key), Reuse::Hit(_)));

    // a netlist garbled with its size kept is not reused: the reason names
    // the hash, and the extraction is rerun
    let good = std::fs::read(&e.netlist).unwrap();
    let mut bad = good.clone();
    let k = bad.iter().position(|&b| b == b'X').expect("a device line");
    bad[k] = b'*';
    assert_eq!(bad.len(), good.len());
    std::fs::write(&e.netlist, &bad).unwrap();
    match cached_extraction(&dir, &small_request(mag.path(), None), &e.key) {
        Reuse::Rejected(why) => assert!(why.contains("SHA-256") && why.contains(&e.netlist_sha256) && why.contains(&e.netlist.display().to_string()), "{why}"),
        other => panic!("a garbled netlist of the same size was not rejected: {other:?}"),
    }
    let rerun = extract(&small_request(mag.path(), None), work.path()).expect("rerun after a garbled netlist");
    assert!(!rerun.cached);
    // written again (Magic 8.3.629 may order the capacitor lines otherwise
    // from one run to the next, so the bytes need not equal the first run's)
    let again = std::fs::read(&rerun.netlist).unwrap();
    assert_ne!(again, bad);
    assert_eq!(again.len(), good.len());
    assert_eq!(rerun.netlist_sha256, file_sha256(&rerun.netlist).unwrap());

    // a summary with no recorded hash (written before it was recorded) is rerun
    let summary_path = dir.join(SUMMARY_FILE);
    let mut v: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&summary_path).unwrap()).unwrap();
    v.as_object_mut().unwrap().remove("netlist_sha256");
    std::fs::write(&summary_path, v.to_string()).unwrap();
    match cached_extraction(&dir, &small_request(mag.path(), None), &e.key) {
        Reuse::Rejected(why) => assert!(why.contains("records no SHA-256"), "{why}"),
        other => panic!("a summary without a hash was not rejected: {other:?}"),
    }
    assert!(matches!(cached_extraction(&work.path().join("extract/nokit"), &small_request(mag.path(), None), &e.key), Reuse::Miss));

    // a broken cache is rerun, never reused: an empty netlist, then a summary that does not parse
    std::fs::write(&e.netlist, "").unwrap();
    let rerun = extract(&small_request(mag.path(), None), work.path()).expect("rerun after an empty netlist");
    assert!(!rerun.cached);
    assert!(std::fs::metadata(&rerun.netlist).unwrap().len() > 0);
    let summary = work.path().join("extract").join(&e.key).join(SUMMARY_FILE);
    std::fs::write(&summary, "{ not json").unwrap();
    let rerun = extract(&small_request(mag.path(), None), work.path()).expect("rerun after a garbled summary");
    assert!(!rerun.cached);

    // a named style: another key, and Magic reports that style
    let si = extract(&small_request(mag.path(), Some("ngspice(si)".into())), work.path()).expect("style ngspice(si)");
    assert_ne!(si.key, e.key);
    assert_eq!(si.style, "ngspice(si)");
    assert_eq!(si.requested_style.as_deref(), Some("ngspice(si)"));
    assert!(!si.cached);

    // a style the tech file does not define
    let err = extract(&small_request(mag.path(), Some("nokit".into())), work.path()).unwrap_err().to_string();
    assert!(err.contains(SMALL) && err.contains("nokit"), "{err}");
    assert!(leftover_copies(SMALL).is_empty());
}

#[test]
fn missing_layout_names_the_mag_file() {
    let work = Tmp::new("work");
    let req = ExtractRequest::for_kit("nokit_cell", None).unwrap();
    let err = extract(&req, work.path()).unwrap_err();
    let want = req.mag_dir.join("nokit_cell.mag");
    assert!(matches!(err, Error::Kit(_)), "{err:?}");
    let msg = err.to_string();
    assert!(msg.contains(&want.display().to_string()) && msg.contains("nokit_cell"), "{msg}");
}

#[test]
fn a_subcell_magic_cannot_read_is_an_error() {
    let _g = magic_lock();
    let mag = Tmp::new("mag");
    // written here: a cell whose only subcell exists nowhere
    std::fs::write(
        mag.path().join("nokit_cell.mag"),
        "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\nuse nokit_sub nokit_sub_0\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< end >>\n",
    )
    .unwrap();
    let work = Tmp::new("work");
    let req = ExtractRequest { mag_dir: mag.path().to_path_buf(), ..ExtractRequest::for_kit("nokit_cell", None).unwrap() };
    let err = extract(&req, work.path()).unwrap_err().to_string();
    assert!(err.contains("nokit_cell") && err.contains("couldn't be read"), "{err}");
    assert!(leftover_copies("nokit_cell").is_empty());
}

#[test]
fn a_subcell_from_outside_the_mag_folder_is_an_error() {
    let _g = magic_lock();
    // only the top cell: Magic finds the subcells in the kit's folders,
    // which the cache key does not cover
    let mag = Tmp::new("mag");
    let src = kit_mag_dir().join(format!("{SMALL}.mag"));
    std::fs::copy(&src, mag.path().join(format!("{SMALL}.mag"))).unwrap();
    let work = Tmp::new("work");
    let err = extract(&small_request(mag.path(), None), work.path()).unwrap_err().to_string();
    assert!(err.contains(SMALL) && err.contains("outside the mag folder copy"), "{err}");
}

#[test]
fn magic_exiting_1_names_the_cell() {
    let _g = magic_lock();
    let mag = Tmp::new("mag");
    assemble(SMALL, mag.path());
    let work = Tmp::new("work");
    let req = ExtractRequest {
        magic: case("fake_magic_exit1.sh").display().to_string(),
        ..small_request(mag.path(), None)
    };
    let err = extract(&req, work.path()).unwrap_err().to_string();
    assert!(err.contains(SMALL) && err.contains("exit status: 1"), "{err}");
    assert!(leftover_copies(SMALL).is_empty());
    // phase 2 alone, too
    let out = work.path().join("x.spice");
    let err = ext2spice(&req, work.path(), "nokit_cell__flat", &out).unwrap_err().to_string();
    assert!(err.contains("nokit_cell__flat") && err.contains("exit status: 1"), "{err}");
}

#[test]
fn magic_that_cannot_start_names_the_cell() {
    let work = Tmp::new("work");
    let req = ExtractRequest { magic: "nokit_magic".into(), ..ExtractRequest::for_kit(SMALL, None).unwrap() };
    let err = extract(&req, work.path()).unwrap_err().to_string();
    assert!(err.contains(SMALL) && err.contains("cannot start"), "{err}");
}

#[test]
fn garbled_ext_fails_in_the_reader_and_in_ext2spice() {
    let _g = magic_lock();
    let garbled = case("garbled.ext");
    match read_ext_summary(&garbled) {
        Err(Error::Parse { path, line, msg }) => {
            assert_eq!((path.as_path(), line), (garbled.as_path(), 13), "{msg}");
        }
        other => panic!("expected a parse error at line 13, got {other:?}"),
    }
    let req = ExtractRequest::for_kit("nokit_cell", None).unwrap();

    // lines 1-12 alone are a valid .ext: read, and turned into a netlist
    let good = Tmp::new("good");
    let text = std::fs::read_to_string(&garbled).unwrap();
    let first12: String = text.lines().take(12).map(|l| format!("{l}\n")).collect();
    std::fs::write(good.path().join("nokit_cell__flat.ext"), &first12).unwrap();
    let s = read_ext_summary(&good.path().join("nokit_cell__flat.ext")).expect("lines 1-12 read");
    assert_eq!(s.devices.get("sky130_fd_pr__nfet_01v8"), Some(&1));
    let net = ext2spice(&req, good.path(), "nokit_cell__flat", &good.path().join("n.spice")).expect("valid .ext");
    assert_eq!(netlist_devices(&net).1.get("sky130_fd_pr__nfet_01v8"), Some(&1));

    // the whole file: Magic complains about line 13 (and would still write
    // a netlist with one device), which is an error naming the cell
    let bad = Tmp::new("bad");
    std::fs::copy(&garbled, bad.path().join("nokit_cell__flat.ext")).unwrap();
    let err = ext2spice(&req, bad.path(), "nokit_cell__flat", &bad.path().join("n.spice")).unwrap_err().to_string();
    assert!(err.contains("nokit_cell__flat") && err.contains("line 13"), "{err}");

    // lines 1-11: a valid .ext with no device, so a netlist with no device line
    let empty = Tmp::new("nodevice");
    let first11: String = text.lines().take(11).map(|l| format!("{l}\n")).collect();
    std::fs::write(empty.path().join("nokit_cell__flat.ext"), &first11).unwrap();
    let err = ext2spice(&req, empty.path(), "nokit_cell__flat", &empty.path().join("n.spice")).unwrap_err().to_string();
    assert!(err.contains("nokit_cell__flat") && err.contains("no device line"), "{err}");

    // no .ext at all: Magic's ext2spice cannot read it
    let none = Tmp::new("none");
    let err = ext2spice(&req, none.path(), "nokit_cell__flat", &none.path().join("n.spice")).unwrap_err().to_string();
    assert!(err.contains("nokit_cell__flat") && err.contains("Cannot read extract file"), "{err}");
}

#[test]
fn cannot_read_extract_file_with_exit_0_is_an_error() {
    let _g = magic_lock();
    let fake = case("fake_magic_cannot_read.sh").display().to_string();
    let dir = Tmp::new("fake");
    std::fs::copy(case("garbled.ext"), dir.path().join("nokit_cell__flat.ext")).unwrap();
    let req = ExtractRequest { magic: fake.clone(), ..ExtractRequest::for_kit("nokit_cell", None).unwrap() };
    let err = ext2spice(&req, dir.path(), "nokit_cell__flat", &dir.path().join("n.spice")).unwrap_err().to_string();
    assert!(err.contains("nokit_cell__flat") && err.contains("Cannot read extract file"), "{err}");

    // the same stand-in for phase 1
    let mag = Tmp::new("mag");
    assemble(SMALL, mag.path());
    let work = Tmp::new("work");
    let req = ExtractRequest { magic: fake, ..small_request(mag.path(), None) };
    let err = extract(&req, work.path()).unwrap_err().to_string();
    assert!(err.contains(SMALL) && err.contains("Cannot read extract file"), "{err}");
}

#[test]
fn feedback_count_disagreeing_with_the_feedback_file_is_an_error() {
    let _g = magic_lock();
    let mag = Tmp::new("mag");
    assemble(SMALL, mag.path());
    let work = Tmp::new("work");
    let req = ExtractRequest {
        magic: case("fake_magic_feedback_mismatch.sh").display().to_string(),
        ..small_request(mag.path(), None)
    };
    let err = extract(&req, work.path()).unwrap_err().to_string();
    assert!(err.contains(SMALL) && err.contains("feedback count is 2") && err.contains("holds 1 entries"), "{err}");
    assert!(leftover_copies(SMALL).is_empty());
}

/// The whole pad from the kit's mag folder (about 25 s with Magic 8.3.629).
#[test]
fn extract_top_gpiov2() {
    let _g = magic_lock();
    let tmp = Tmp::new("gpiov2");
    let work = match std::env::var("NAPIN_EXTRACT_WORK") {
        Ok(p) => PathBuf::from(p),
        Err(_) => tmp.path().to_path_buf(),
    };
    let cell = "sky130_fd_io__top_gpiov2";
    let t0 = std::time::Instant::now();
    let e = extract(&ExtractRequest::for_kit(cell, None).unwrap(), &work).expect("extraction of the pad");
    let secs = t0.elapsed().as_secs_f64();
    assert!(leftover_copies(cell).is_empty());
    let (pins, dev) = netlist_devices(&e.netlist);
    assert!(!dev.is_empty());
    assert_eq!(dev, e.netlist_devices);
    let ports: BTreeSet<&String> = e.ext_summary.ports.iter().collect();
    assert_eq!(pins.iter().collect::<BTreeSet<_>>(), ports);
    for (class, models) in &e.ext_summary.classes {
        for (model, n) in models {
            let per = if class == "devres" { 2 } else { 1 };
            assert_eq!(dev.get(model), Some(&(n * per)), "{class} {model}");
        }
    }
    let fb: usize = e.warnings.iter().filter(|w| w.source == "feedback").map(|w| w.count).sum();
    assert_eq!(fb, e.feedback_total);
    eprintln!("extraction of {cell}: {secs:.1} s (cached: {}), style {}, Magic {}", e.cached, e.style, e.magic_version);
    eprintln!("netlist {}", e.netlist.display());
    eprintln!("ext: {} devices, {} caps, {} nodes, {} ports", e.ext_summary.devices.values().sum::<usize>(), e.ext_summary.caps, e.ext_summary.nodes, e.ext_summary.ports.len());
    for (class, models) in &e.ext_summary.classes {
        for (model, n) in models {
            eprintln!("  {class} {model}: {n} in the .ext, {} netlist lines", dev[model]);
        }
    }
    for w in &e.warnings {
        eprintln!("  warning ({}) x{}: {}", w.source, w.count, w.message);
    }
}
