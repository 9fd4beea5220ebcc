//! Magic extraction of a pad's layout into a SPICE netlist.
//!
//! Two Magic runs, each filled from a template under `templates/`:
//!
//! 1. `magic_extract.tcl`, run in a temporary copy of the mag folder (made
//!    under `std::env::temp_dir()`, removed afterwards): load the cell,
//!    flatten it into `<cell>__flat`, extract it (`<cell>__flat.ext`), save
//!    Magic's feedback (the extraction warnings).
//! 2. `magic_ext2spice.tcl`, run in the folder holding the .ext: write the
//!    ngspice netlist, each extracted metal resistor split in two (tee).
//!
//! Results are cached in `<work>/extract/<key>/`, the key a SHA-256 over
//! the inputs listed at [`cache_key`] (not covered: the device-generator
//! script `<kit>.tcl` the magicrc sources, and Magic's own startup files). The summary `extraction.json` is written
//! last, atomically, with the SHA-256 of the netlist as written; a later
//! call with the same key reuses the folder only if the summary parses, is
//! for this key and cell, and the netlist beside it is there and hashes to
//! the recorded value. Otherwise it prints why the folder was rejected and
//! reruns both phases (a missing summary is a plain miss, printed as none).
//!
//! Every failure is an error naming the cell and the file it is about: the
//! cell's `.mag` missing, Magic failing to start or exiting non-zero, a log
//! line Magic prints on a real failure (see [`FATAL`]), a layout cell read
//! from outside the mag folder copy, no .ext, a netlist with no device, a
//! feedback count that disagrees with the feedback file, an .ext line the
//! reader does not know, and a netlist whose devices or pins disagree with
//! the .ext. No default value is ever returned.
use crate::error::{Error, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

/// Template of phase 1 (flatten and extract).
pub const EXTRACT_TEMPLATE: &str = "magic_extract.tcl";
/// Template of phase 2 (ext2spice).
pub const EXT2SPICE_TEMPLATE: &str = "magic_ext2spice.tcl";
/// Phase 2 splits each `devres` device into two R lines (`ext2spice
/// resistor tee on`); the netlist cross-check counts two lines per device.
pub const RESISTOR_TEE: bool = true;
/// The summary file of one cached extraction.
pub const SUMMARY_FILE: &str = "extraction.json";

/// What to extract and with which tools.
#[derive(Debug, Clone)]
pub struct ExtractRequest {
    /// the layout cell (`<cell>.mag` in `mag_dir`)
    pub cell: String,
    /// the folder holding the cell's `.mag` and those of all its subcells;
    /// every file in it is copied and hashed
    pub mag_dir: PathBuf,
    /// the kit's Magic startup file, `$PDK_ROOT/<kit>/libs.tech/magic/<kit>.magicrc`;
    /// the tech file `<kit>.tech` beside it is part of the cache key
    pub magicrc: PathBuf,
    /// extraction style (e.g. `ngspice(si)`); `None` keeps the magicrc's default
    pub style: Option<String>,
    /// the Magic program
    pub magic: String,
}

impl ExtractRequest {
    /// A cell of the kit's `sky130_fd_io` mag folder under
    /// [`crate::env::kit_root`]; Magic is `$NAPIN_MAGIC` or `magic`.
    pub fn for_kit(cell: &str, style: Option<String>) -> Result<ExtractRequest> {
        let kit = crate::env::kit_root()?;
        let name = kit.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
        Ok(ExtractRequest {
            cell: cell.to_string(),
            mag_dir: kit.join("libs.ref/sky130_fd_io/mag"),
            magicrc: kit.join("libs.tech/magic").join(format!("{name}.magicrc")),
            style,
            magic: std::env::var("NAPIN_MAGIC").unwrap_or_else(|_| "magic".into()),
        })
    }

    /// The name of the flattened cell and of its `.ext`: `<cell>__flat`.
    pub fn flat_cell(&self) -> String {
        format!("{}__flat", self.cell)
    }

    /// The tech file beside the magicrc: `<kit>.magicrc` -> `<kit>.tech`.
    pub fn tech_file(&self) -> PathBuf {
        self.magicrc.with_extension("tech")
    }

    /// `$PDK_ROOT` as the kit's magicrc expects it (it loads
    /// `$PDK_ROOT/<kit>/libs.tech/magic/<kit>.tech`): the folder four levels
    /// above the magicrc. Given to Magic in its environment.
    pub fn pdk_root(&self) -> Result<PathBuf> {
        let rc = absolute(&self.magicrc)?;
        let root = rc.ancestors().nth(4).filter(|p| !p.as_os_str().is_empty());
        let kit_magic = rc.parent().and_then(|p| p.file_name()).is_some_and(|n| n == "magic");
        let libs_tech = rc.ancestors().nth(2).and_then(|p| p.file_name()).is_some_and(|n| n == "libs.tech");
        match root {
            Some(r) if kit_magic && libs_tech => Ok(r.to_path_buf()),
            _ => Err(Error::Kit(format!(
                "magicrc {} is not at <PDK_ROOT>/<kit>/libs.tech/magic/, where the kit's magicrc finds its tech file",
                self.magicrc.display()
            ))),
        }
    }
}

/// One extraction: the netlist and what Magic reported on the way.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Extraction {
    pub cell: String,
    pub flat_cell: String,
    pub netlist: PathBuf,
    /// SHA-256 (hex) of the netlist file as phase 2 wrote it; checked
    /// whenever the cached folder is reused (a summary written before this
    /// field existed has none, and is rerun)
    #[serde(default)]
    pub netlist_sha256: String,
    pub ext: PathBuf,
    pub key: String,
    /// the extraction style Magic reported (`extract list style`)
    pub style: String,
    /// the style asked for (`None`: the magicrc's default)
    pub requested_style: Option<String>,
    /// `magic --version`
    pub magic_version: String,
    /// grouped: feedback entries and `Warning` lines of both logs
    pub warnings: Vec<MagicWarning>,
    /// entries in the feedback file (equal to Magic's `feedback count`)
    pub feedback_total: usize,
    pub feedback: PathBuf,
    pub ext_summary: ExtSummary,
    /// device lines of the netlist by model (two per `devres` with the tee)
    pub netlist_devices: BTreeMap<String, usize>,
    pub cached: bool,
    /// the phase-1 and phase-2 Magic logs
    pub logs: Vec<PathBuf>,
}

/// A group of identical Magic warnings.
#[derive(Serialize, Deserialize, Clone, Debug, PartialEq, Eq)]
pub struct MagicWarning {
    /// `feedback` (the feedback file) or `log` (a `Warning` line of a log)
    pub source: String,
    pub message: String,
    pub count: usize,
}

/// What an .ext file holds, counted by [`read_ext_summary`].
#[derive(Serialize, Deserialize, Clone, Debug, Default, PartialEq, Eq)]
pub struct ExtSummary {
    /// `device` and `fet` lines by model name
    pub devices: BTreeMap<String, usize>,
    /// the same lines by Magic device class, then model
    pub classes: BTreeMap<String, BTreeMap<String, usize>>,
    /// `cap` lines (coupling capacitances)
    pub caps: usize,
    /// `node`, `substrate` and `rnode` lines
    pub nodes: usize,
    /// distinct `port` names, by port number
    pub ports: Vec<String>,
    pub tech: String,
    pub style: String,
}

// ---------------------------------------------------------------------------
// the extraction

/// Extract `req.cell` (cached under `<work>/extract/<key>/`).
pub fn extract(req: &ExtractRequest, work: &Path) -> Result<Extraction> {
    let cell = req.cell.as_str();
    check_name("cell", cell, cell)?;
    if let Some(s) = &req.style {
        check_style(cell, s)?;
    }
    let mag = req.mag_dir.join(format!("{cell}.mag"));
    if !mag.is_file() {
        return Err(Error::Kit(format!(
            "cell `{cell}`: no layout {} (mag folder {})",
            mag.display(),
            req.mag_dir.display()
        )));
    }
    let flat = req.flat_cell();
    let flat_mag = req.mag_dir.join(format!("{flat}.mag"));
    if flat_mag.exists() {
        return Err(Error::Kit(format!(
            "cell `{cell}`: {} exists; Magic's flatten needs `{flat}` to be a new cell",
            flat_mag.display()
        )));
    }
    let pdk_root = req.pdk_root()?;
    let version = magic_version(req)?;
    let key = cache_key(req, &version)?;
    let work = absolute(work)?;
    let dir = work.join("extract").join(&key);
    match cached_extraction(&dir, req, &key) {
        Reuse::Hit(mut e) => {
            eprintln!("napin: extraction of {cell} reused from {}", dir.display());
            e.cached = true;
            return Ok(e);
        }
        Reuse::Rejected(why) => eprintln!("napin: cached extraction {} rejected: {why}; extracting {cell} again", dir.display()),
        Reuse::Miss => {}
    }
    eprintln!("napin: extracting {cell} with Magic ...");
    if dir.exists() {
        std::fs::remove_dir_all(&dir).map_err(|e| Error::io(&dir, e))?;
    }
    std::fs::create_dir_all(&dir).map_err(|e| Error::io(&dir, e))?;

    // phase 1, in a copy of the mag folder
    let feedback = dir.join(format!("{flat}.feedback.txt"));
    let script1 = dir.join(format!("{flat}.extract.tcl"));
    let log1 = dir.join(format!("{flat}.extract.log"));
    let mut slots = crate::deck::Slots::default();
    slots.put("CELL", cell);
    slots.put("FLAT_CELL", flat.as_str());
    slots.put(
        "STYLE_CMD",
        match &req.style {
            Some(s) => format!("extract style {s}"),
            None => "# no `extract style`: the magicrc's default style".to_string(),
        },
    );
    slots.put("FEEDBACK", tcl_path(cell, &feedback)?);
    crate::error::write(&script1, &slots.fill_template(EXTRACT_TEMPLATE)?)?;
    let copy = TempDir::new(cell)?;
    copy_files(&req.mag_dir, &copy.0)?;
    let out1 = run_magic(req, cell, &copy.0, &script1, &log1, &pdk_root)?;
    check_run(cell, &log1, &out1)?;
    check_reads(cell, &log1, &out1.text)?;
    let style = napin_value(cell, &log1, &out1.text, "NAPIN style ")?;
    if let Some(s) = &req.style {
        if &style != s {
            return Err(magic_err(cell, &log1, format!("asked for extraction style `{s}`, Magic reports `{style}`")));
        }
    }
    let count_text = napin_value(cell, &log1, &out1.text, "NAPIN feedback count ")?;
    let fb_count: usize = count_text
        .parse()
        .map_err(|_| magic_err(cell, &log1, format!("feedback count `{count_text}` is not a count")))?;
    let copied_ext = copy.0.join(format!("{flat}.ext"));
    if !copied_ext.is_file() {
        return Err(magic_err(cell, &log1, format!("no .ext written ({} is missing)", copied_ext.display())));
    }
    let ext = dir.join(format!("{flat}.ext"));
    std::fs::copy(&copied_ext, &ext).map_err(|e| Error::io(&copied_ext, e))?;
    copy.remove()?;

    let entries = read_feedback(&feedback)?;
    if entries.len() != fb_count {
        return Err(magic_err(
            cell,
            &log1,
            format!("Magic's feedback count is {fb_count}, {} holds {} entries", feedback.display(), entries.len()),
        ));
    }
    if let Some(total) = total_warnings(&out1.text) {
        if total != entries.len() {
            return Err(magic_err(
                cell,
                &log1,
                format!("Magic reports a total of {total} warnings, {} holds {} entries", feedback.display(), entries.len()),
            ));
        }
    }

    let summary = read_ext_summary(&ext)?;
    if summary.style != style {
        return Err(Error::parse(&ext, 0, format!("style `{}`, Magic reported `{style}` ({})", summary.style, log1.display())));
    }
    let tech_name = req.tech_file().file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    if summary.tech != tech_name {
        return Err(Error::parse(&ext, 0, format!("tech `{}`, the tech file is {}", summary.tech, req.tech_file().display())));
    }

    // phase 2, in the cache folder
    let netlist_path = dir.join(format!("{flat}.spice"));
    let (netlist, net, log2) = ext2spice_run(req, &dir, &flat, &netlist_path)?;
    cross_check(cell, &summary, &net, &ext, &netlist)?;

    let mut warnings = group(entries.iter().map(|m| ("feedback", m.as_str())));
    let mut log_lines: Vec<String> = Vec::new();
    for text in [&out1.text, &read_log(&log2)?] {
        log_lines.extend(warning_lines(text));
    }
    warnings.extend(group(log_lines.iter().map(|m| ("log", m.as_str()))));
    let netlist_sha256 = file_sha256(&netlist)?;
    let e = Extraction {
        cell: cell.to_string(),
        flat_cell: flat.clone(),
        netlist,
        netlist_sha256,
        ext,
        key: key.clone(),
        style,
        requested_style: req.style.clone(),
        magic_version: version,
        warnings,
        feedback_total: entries.len(),
        feedback,
        ext_summary: summary,
        netlist_devices: net.devices.clone(),
        cached: false,
        logs: vec![log1, log2],
    };
    // the summary last, atomically: a cache folder without it is rerun
    let tmp = dir.join(format!(".{SUMMARY_FILE}.tmp"));
    crate::error::write_json(&tmp, &e)?;
    let summary_path = dir.join(SUMMARY_FILE);
    std::fs::rename(&tmp, &summary_path).map_err(|err| Error::io(&summary_path, err))?;
    Ok(e)
}

/// Phase 2 alone: write the netlist `out` from `<ext_dir>/<flat_cell>.ext`.
/// The filled script and the log go beside `out` (`<stem>.ext2spice.tcl`,
/// `<stem>.ext2spice.log`). The netlist must exist and hold a device line.
pub fn ext2spice(req: &ExtractRequest, ext_dir: &Path, flat_cell: &str, out: &Path) -> Result<PathBuf> {
    ext2spice_run(req, ext_dir, flat_cell, out).map(|(p, _, _)| p)
}

fn ext2spice_run(req: &ExtractRequest, ext_dir: &Path, flat_cell: &str, out: &Path) -> Result<(PathBuf, NetlistSummary, PathBuf)> {
    check_name("cell", flat_cell, flat_cell)?;
    let out = absolute(out)?;
    let ext_dir = absolute(ext_dir)?;
    let pdk_root = req.pdk_root()?;
    let stem = out.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_else(|| flat_cell.to_string());
    let parent = out.parent().map(Path::to_path_buf).unwrap_or_else(|| ext_dir.clone());
    let script = parent.join(format!("{stem}.ext2spice.tcl"));
    let log = parent.join(format!("{stem}.ext2spice.log"));
    let mut slots = crate::deck::Slots::default();
    slots.put("CELL", flat_cell);
    slots.put("NETLIST", tcl_path(flat_cell, &out)?);
    slots.put("RESISTOR_TEE", if RESISTOR_TEE { "on" } else { "off" });
    crate::error::write(&script, &slots.fill_template(EXT2SPICE_TEMPLATE)?)?;
    if out.exists() {
        std::fs::remove_file(&out).map_err(|e| Error::io(&out, e))?;
    }
    let run = run_magic(req, flat_cell, &ext_dir, &script, &log, &pdk_root)?;
    check_run(flat_cell, &log, &run)?;
    let result = napin_value(flat_cell, &log, &run.text, "NAPIN ext2spice result:")?;
    if !result.is_empty() {
        return Err(magic_err(flat_cell, &log, format!("ext2spice returned `{result}`")));
    }
    if !out.is_file() {
        return Err(magic_err(flat_cell, &log, format!("no netlist written ({} is missing)", out.display())));
    }
    let text = crate::error::read_to_string(&out)?;
    if text.trim().is_empty() {
        return Err(magic_err(flat_cell, &log, format!("netlist {} is empty", out.display())));
    }
    let net = parse_netlist(&out, &text)?;
    if net.devices.is_empty() && net.plain_resistors == 0 {
        return Err(magic_err(flat_cell, &log, format!("netlist {} holds no device line", out.display())));
    }
    Ok((out, net, log))
}

/// What a cached extraction folder holds for a request.
#[derive(Debug)]
pub enum Reuse {
    /// the summary is for this key and cell, and the netlist hashes to the
    /// recorded value
    Hit(Extraction),
    /// no summary: never extracted here, or stopped before its end
    Miss,
    /// a summary that cannot be used, with the reason
    Rejected(String),
}

/// The cached extraction in `dir` for `req` under `key`: reused only if its
/// summary parses, names this key, cell and flat cell, records a netlist
/// hash, and the netlist beside it is there and has that SHA-256.
pub fn cached_extraction(dir: &Path, req: &ExtractRequest, key: &str) -> Reuse {
    let summary = dir.join(SUMMARY_FILE);
    let text = match std::fs::read_to_string(&summary) {
        Ok(t) => t,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Reuse::Miss,
        Err(e) => return Reuse::Rejected(format!("{} cannot be read: {e}", summary.display())),
    };
    let mut e: Extraction = match serde_json::from_str(&text) {
        Ok(e) => e,
        Err(err) => return Reuse::Rejected(format!("{} does not parse: {err}", summary.display())),
    };
    if e.key != key || e.cell != req.cell || e.flat_cell != req.flat_cell() {
        return Reuse::Rejected(format!(
            "{} is for key {}, cell `{}` (`{}`), not key {key}, cell `{}`",
            summary.display(),
            e.key,
            e.cell,
            e.flat_cell,
            req.cell
        ));
    }
    let flat = req.flat_cell();
    // paths are those of this work folder, wherever the summary was written
    e.netlist = dir.join(format!("{flat}.spice"));
    e.ext = dir.join(format!("{flat}.ext"));
    e.feedback = dir.join(format!("{flat}.feedback.txt"));
    e.logs = vec![dir.join(format!("{flat}.extract.log")), dir.join(format!("{flat}.ext2spice.log"))];
    if e.netlist_sha256.is_empty() {
        return Reuse::Rejected(format!("{} records no SHA-256 of the netlist", summary.display()));
    }
    match file_sha256(&e.netlist) {
        Err(err) => Reuse::Rejected(format!("netlist unreadable: {err}")),
        Ok(h) if h != e.netlist_sha256 => Reuse::Rejected(format!(
            "netlist {} has SHA-256 {h}, the extraction recorded {}: the file changed after it was written",
            e.netlist.display(),
            e.netlist_sha256
        )),
        Ok(_) => Reuse::Hit(e),
    }
}

/// SHA-256 (hex) of a file's bytes.
pub fn file_sha256(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|e| Error::io(path, e))?;
    Ok(crate::cache::sha256_hex(&bytes))
}

// ---------------------------------------------------------------------------
// Magic

/// Lines of a Magic log (lower-cased) that mean the run cannot be trusted.
/// Read off real runs of Magic 8.3.629: the kit's extraction of
/// sky130_fd_io__top_gpiov2 prints none of them.
pub const FATAL: &[&str] = &[
    // "Error parsing <script>: ..." (a Tcl error stops the script) and
    // Magic's own "Error ..." / "... format error" messages
    "error",
    // "Cell <name> couldn't be read": a .mag Magic could not find
    "couldn't be read",
    // ext2spice without a readable .ext
    "cannot read extract file",
    // `extract all` on a cell with no geometry
    "nothing here to extract",
    // the .ext reader: "<cell>.ext, line <n>: Unrecognized token ..."
    ".ext, line ",
    // `extract style <name>` with a name the tech file does not define
    "is not one of the extraction styles",
    "is ambiguous",
    // `feedback save` to a path it cannot write
    "can't open file",
    // a command with bad arguments
    "isn't a valid",
    "usage:",
];

/// The output of one Magic run, stdout then stderr.
struct MagicRun {
    status: std::process::ExitStatus,
    text: String,
}

fn magic_err(cell: &str, log: &Path, msg: impl std::fmt::Display) -> Error {
    Error::Tool { tool: "magic".into(), msg: format!("extraction of `{cell}`: {msg} (log {})", log.display()) }
}

/// `magic --version` (Magic 8.3.629 prints `8.3.629`).
pub fn magic_version(req: &ExtractRequest) -> Result<String> {
    let cell = &req.cell;
    let tool = |msg: String| Error::Tool { tool: "magic".into(), msg: format!("extraction of `{cell}`: {msg}") };
    let out = Command::new(magic_program(req)?)
        .arg("--version")
        .stdin(Stdio::null())
        .output()
        .map_err(|e| tool(format!("cannot start `{} --version`: {e}", req.magic)))?;
    if !out.status.success() {
        return Err(tool(format!("`{} --version` exited with {}", req.magic, out.status)));
    }
    let text = String::from_utf8_lossy(&out.stdout).trim().to_string();
    if text.is_empty() || text.lines().count() != 1 {
        return Err(tool(format!("`{} --version` printed `{text}`, not one version line", req.magic)));
    }
    Ok(text)
}

/// The Magic program as given, or made absolute if it is a path (Magic
/// runs in another folder).
fn magic_program(req: &ExtractRequest) -> Result<PathBuf> {
    if req.magic.contains('/') {
        absolute(Path::new(&req.magic))
    } else {
        Ok(PathBuf::from(&req.magic))
    }
}

fn run_magic(req: &ExtractRequest, cell: &str, cwd: &Path, script: &Path, log: &Path, pdk_root: &Path) -> Result<MagicRun> {
    let out = Command::new(magic_program(req)?)
        .arg("-dnull")
        .arg("-noconsole")
        .arg("-rcfile")
        .arg(absolute(&req.magicrc)?)
        .arg(script)
        .current_dir(cwd)
        // Magic reads commands from stdin once the script ends; none come
        .stdin(Stdio::null())
        .env("PDK_ROOT", pdk_root)
        // the magicrc adds the kit's `mag` (not `maglef`) folders to the path
        .env("MAGTYPE", "mag")
        .output()
        .map_err(|e| magic_err(cell, log, format!("cannot start `{}`: {e}", req.magic)))?;
    let mut text = String::from_utf8_lossy(&out.stdout).into_owned();
    if !text.is_empty() && !text.ends_with('\n') {
        text.push('\n');
    }
    text.push_str(&String::from_utf8_lossy(&out.stderr));
    crate::error::write(log, &text)?;
    Ok(MagicRun { status: out.status, text })
}

fn read_log(path: &Path) -> Result<String> {
    crate::error::read_to_string(path)
}

/// Exit status, fatal lines, and the script's end marker.
fn check_run(cell: &str, log: &Path, run: &MagicRun) -> Result<()> {
    if !run.status.success() {
        let first = fatal_line(&run.text).map(|l| format!("; first error line: {l}")).unwrap_or_default();
        return Err(magic_err(cell, log, format!("Magic exited with {}{first}", run.status)));
    }
    if let Some(l) = fatal_line(&run.text) {
        return Err(magic_err(cell, log, format!("Magic: {l}")));
    }
    if !run.text.lines().any(|l| l.trim() == "NAPIN done") {
        return Err(magic_err(cell, log, "the Magic script stopped before its end (no `NAPIN done` line)"));
    }
    Ok(())
}

/// The first line of `text` holding one of [`FATAL`].
pub fn fatal_line(text: &str) -> Option<String> {
    text.lines()
        .find(|l| {
            let low = l.to_ascii_lowercase();
            FATAL.iter().any(|f| low.contains(f))
        })
        .map(|l| l.trim().to_string())
}

/// Every layout cell must come from the mag folder copy (the current
/// folder): one read from elsewhere (the magicrc adds the kit's folders to
/// Magic's search path) is not covered by the cache key.
fn check_reads(cell: &str, log: &Path, text: &str) -> Result<()> {
    const HERE: &str = "read from current working directory";
    let mut top = false;
    for l in text.lines().map(str::trim) {
        let Some(rest) = l.strip_prefix("Cell ") else { continue };
        let Some((name, _)) = rest.split_once(" read from ") else { continue };
        if !l.ends_with(HERE) {
            return Err(magic_err(cell, log, format!("layout read from outside the mag folder copy: {l}")));
        }
        top |= name == cell;
    }
    if !top {
        return Err(magic_err(cell, log, format!("no line `Cell {cell} {HERE}`")));
    }
    Ok(())
}

/// The rest of the one line starting with `prefix` (trimmed).
fn napin_value(cell: &str, log: &Path, text: &str, prefix: &str) -> Result<String> {
    let found: Vec<&str> = text.lines().filter_map(|l| l.strip_prefix(prefix)).collect();
    match found.as_slice() {
        [one] => Ok(one.trim().to_string()),
        [] => Err(magic_err(cell, log, format!("no `{}` line", prefix.trim()))),
        _ => Err(magic_err(cell, log, format!("{} `{}` lines", found.len(), prefix.trim()))),
    }
}

/// `Total of <n> warnings.` (printed by `extract all` when there are any).
fn total_warnings(text: &str) -> Option<usize> {
    text.lines()
        .rev()
        .find_map(|l| l.trim().strip_prefix("Total of ")?.strip_suffix(" warnings.")?.parse().ok())
}

/// Lines starting with `Warning` (any case), whitespace collapsed.
pub fn warning_lines(text: &str) -> Vec<String> {
    text.lines()
        .map(str::trim)
        .filter(|l| l.to_ascii_lowercase().starts_with("warning"))
        .map(|l| l.split_whitespace().collect::<Vec<_>>().join(" "))
        .collect()
}

fn group<'a>(items: impl Iterator<Item = (&'a str, &'a str)>) -> Vec<MagicWarning> {
    let mut m: BTreeMap<(String, String), usize> = BTreeMap::new();
    for (s, msg) in items {
        *m.entry((s.to_string(), msg.to_string())).or_default() += 1;
    }
    m.into_iter().map(|((source, message), count)| MagicWarning { source, message, count }).collect()
}

/// The messages of a file written by Magic's `feedback save`: pairs of a
/// `box x1 y1 x2 y2` line and a `feedback add "<text>" [style]` entry, the
/// text with `"` escaped as `\"` and possibly over several lines. Newlines
/// in a text become one space.
pub fn read_feedback(path: &Path) -> Result<Vec<String>> {
    let text = crate::error::read_to_string(path)?;
    parse_feedback(path, &text)
}

fn parse_feedback(path: &Path, text: &str) -> Result<Vec<String>> {
    let lines: Vec<&str> = text.lines().collect();
    let mut out = Vec::new();
    let mut i = 0;
    while i < lines.len() {
        let n = i + 1;
        let t: Vec<&str> = lines[i].split_whitespace().collect();
        if t.is_empty() {
            i += 1;
            continue;
        }
        if t[0] != "box" || t.len() != 5 || t[1..].iter().any(|v| v.parse::<i64>().is_err()) {
            return Err(Error::parse(path, n, format!("expected `box x1 y1 x2 y2`, found `{}`", lines[i])));
        }
        i += 1;
        let start = i + 1;
        let first = lines.get(i).copied().unwrap_or("");
        let Some(rest) = first.strip_prefix("feedback add \"") else {
            return Err(Error::parse(path, start, format!("expected `feedback add \"...\"` after the box, found `{first}`")));
        };
        // the text ends at an unescaped `"` followed by nothing or one style word
        let mut msg = String::new();
        let mut cur = rest;
        loop {
            let b = cur.as_bytes();
            let end = (0..b.len()).find(|&k| b[k] == b'"' && (k == 0 || b[k - 1] != b'\\') && {
                let after = cur[k + 1..].trim();
                after.is_empty() || after.split_whitespace().count() == 1
            });
            match end {
                Some(k) => {
                    msg.push_str(&cur[..k]);
                    i += 1;
                    break;
                }
                None => {
                    msg.push_str(cur);
                    msg.push('\n');
                    i += 1;
                    match lines.get(i) {
                        Some(next) => cur = next,
                        None => return Err(Error::parse(path, start, "feedback text with no closing `\"`")),
                    }
                }
            }
        }
        let msg = msg.replace("\\\"", "\"");
        out.push(msg.split_whitespace().collect::<Vec<_>>().join(" "));
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// the cache key and the mag folder copy

/// SHA-256 over, each with its length: the name and bytes of every file in
/// the mag folder (sorted by name), the text of both templates, the cell,
/// the style (or `default`), the magicrc, the tech file beside it and the
/// output of `magic --version`.
pub fn cache_key(req: &ExtractRequest, magic_version: &str) -> Result<String> {
    let mut h = Sha256::new();
    let mut field = |label: &str, bytes: &[u8]| {
        h.update(label.as_bytes());
        h.update((bytes.len() as u64).to_le_bytes());
        h.update(bytes);
    };
    for (name, path) in mag_files(&req.mag_dir)? {
        field("mag file", name.as_bytes());
        field("mag bytes", &std::fs::read(&path).map_err(|e| Error::io(&path, e))?);
    }
    for t in [EXTRACT_TEMPLATE, EXT2SPICE_TEMPLATE] {
        let (_, text) = crate::deck::load(t)?;
        field("template", text.as_bytes());
    }
    field("cell", req.cell.as_bytes());
    field("style", req.style.as_deref().unwrap_or("default").as_bytes());
    field("magicrc", &std::fs::read(&req.magicrc).map_err(|e| Error::io(&req.magicrc, e))?);
    let tech = req.tech_file();
    field("tech", &std::fs::read(&tech).map_err(|e| Error::io(&tech, e))?);
    field("magic --version", magic_version.as_bytes());
    Ok(h.finalize().iter().map(|b| format!("{b:02x}")).collect())
}

/// The files of the mag folder by name; anything but a file is an error.
fn mag_files(dir: &Path) -> Result<Vec<(String, PathBuf)>> {
    let mut out = Vec::new();
    for entry in std::fs::read_dir(dir).map_err(|e| Error::io(dir, e))? {
        let entry = entry.map_err(|e| Error::io(dir, e))?;
        let path = entry.path();
        let meta = std::fs::metadata(&path).map_err(|e| Error::io(&path, e))?;
        if !meta.is_file() {
            return Err(Error::Kit(format!("mag folder {}: {} is not a file", dir.display(), path.display())));
        }
        let name = entry.file_name().into_string().map_err(|n| {
            Error::Kit(format!("mag folder {}: file name {n:?} is not UTF-8", dir.display()))
        })?;
        out.push((name, path));
    }
    out.sort();
    Ok(out)
}

fn copy_files(from: &Path, to: &Path) -> Result<()> {
    for (name, path) in mag_files(from)? {
        let dest = to.join(&name);
        std::fs::copy(&path, &dest).map_err(|e| Error::io(&path, e))?;
    }
    Ok(())
}

/// A fresh folder under `std::env::temp_dir()`, removed on drop; `remove`
/// removes it and reports a failure.
struct TempDir(PathBuf);

impl TempDir {
    fn new(cell: &str) -> Result<TempDir> {
        static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let n = COUNT.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|d| d.as_nanos()).unwrap_or(0);
        let p = std::env::temp_dir().join(format!("napin-extract-{cell}-{}-{nanos}-{n}", std::process::id()));
        std::fs::create_dir(&p).map_err(|e| Error::io(&p, e))?;
        Ok(TempDir(p))
    }
    fn remove(self) -> Result<()> {
        let p = self.0.clone();
        std::mem::forget(self);
        std::fs::remove_dir_all(&p).map_err(|e| Error::io(&p, e))
    }
}

impl Drop for TempDir {
    fn drop(&mut self) {
        // an error path: the error being returned is the one reported
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

fn absolute(p: &Path) -> Result<PathBuf> {
    std::path::absolute(p).map_err(|e| Error::io(p, e))
}

/// Names go into the Tcl scripts bare: letters, digits, `_`, `-`, `.`.
fn check_name(what: &str, cell: &str, s: &str) -> Result<()> {
    if s.is_empty() || !s.chars().all(|c| c.is_ascii_alphanumeric() || "_-.".contains(c)) {
        return Err(Error::Tool {
            tool: "magic".into(),
            msg: format!("extraction of `{cell}`: {what} `{s}` must be letters, digits, `_`, `-` or `.`"),
        });
    }
    Ok(())
}

/// A style name as the tech file writes them, e.g. `ngspice(si)`.
fn check_style(cell: &str, s: &str) -> Result<()> {
    if s.is_empty() || !s.chars().all(|c| c.is_ascii_alphanumeric() || "_-.()".contains(c)) {
        return Err(Error::Tool {
            tool: "magic".into(),
            msg: format!("extraction of `{cell}`: style `{s}` must be letters, digits, `_`, `-`, `.` or parentheses"),
        });
    }
    Ok(())
}

/// An absolute path for a Tcl script, with none of the characters Tcl
/// would read as syntax.
fn tcl_path(cell: &str, p: &Path) -> Result<String> {
    let s = p.to_str().ok_or_else(|| Error::Tool {
        tool: "magic".into(),
        msg: format!("extraction of `{cell}`: path {} is not UTF-8", p.display()),
    })?;
    if s.chars().any(|c| c.is_whitespace() || "\"\\$[]{};".contains(c)) {
        return Err(Error::Tool {
            tool: "magic".into(),
            msg: format!("extraction of `{cell}`: path `{s}` holds a space or one of \" \\ $ [ ] {{ }} ; which the Magic script cannot take"),
        });
    }
    Ok(s.to_string())
}

// ---------------------------------------------------------------------------
// the .ext reader

/// Magic's device classes (`device <class> <model> ...`) and the number of
/// values each writes after the four coordinates and before its terminals:
/// length and width for mosfet/asymmetric/bjt; length and width for a
/// devres/devcap/devcaprev with a model, the value for one with model
/// `None`; none for diodes and subcircuit classes. From Magic's .ext writer
/// (extract/ExtBasic.c) and reader (extflat/EFread.c, EFbuild.c).
const DEVICE_CLASSES: &[&str] = &[
    "mosfet", "asymmetric", "bjt", "devres", "devcap", "devcaprev", "vsource", "diode", "pdiode", "ndiode", "subckt",
    "rsubckt", "msubckt", "csubckt", "dsubckt", "veriloga",
];

/// Read an .ext file strictly: every keyword of Magic's .ext format is
/// known and its field count checked; an unknown keyword, a wrong count or
/// a value that is not a number where one belongs is an error naming the
/// file and line.
///
/// Keywords: `timestamp version tech style scale resistclasses parameters
/// node substrate rnode attr equiv cap subcap device fet port merge
/// killnode resist distance use adjust abstract primitive`. Lines ending in
/// `\` continue on the next line; lines starting `#` are comments; `"`
/// groups a token, as in Magic's reader.
pub fn read_ext_summary(path: &Path) -> Result<ExtSummary> {
    let text = crate::error::read_to_string(path)?;
    parse_ext(path, &text)
}

/// [`read_ext_summary`] on text already read (`path` names it in errors).
pub fn parse_ext(path: &Path, text: &str) -> Result<ExtSummary> {
    let lines: Vec<&str> = text.lines().collect();
    let mut st = ExtState::default();
    let mut i = 0;
    while i < lines.len() {
        let first = i + 1;
        let mut logical = String::new();
        loop {
            let l = lines[i];
            i += 1;
            match l.strip_suffix('\\') {
                Some(s) if i < lines.len() => logical.push_str(s),
                Some(s) => {
                    logical.push_str(s);
                    break;
                }
                None => {
                    logical.push_str(l);
                    break;
                }
            }
        }
        if logical.starts_with('#') {
            continue;
        }
        let t = ext_tokens(&logical).map_err(|m| Error::parse(path, first, m))?;
        if t.is_empty() {
            continue;
        }
        st.line(&t).map_err(|m| Error::parse(path, first, format!("`{}` line: {m}", t[0])))?;
    }
    st.finish().map_err(|m| Error::parse(path, lines.len(), m))
}

/// Split a logical .ext line into tokens: whitespace separates, `"` groups
/// (and is dropped).
fn ext_tokens(line: &str) -> std::result::Result<Vec<String>, String> {
    let mut out = Vec::new();
    let mut chars = line.chars().peekable();
    loop {
        while chars.peek().is_some_and(|c| c.is_whitespace()) {
            chars.next();
        }
        if chars.peek().is_none() {
            break;
        }
        let mut tok = String::new();
        let mut quoted = false;
        while let Some(&c) = chars.peek() {
            if !quoted && c.is_whitespace() {
                break;
            }
            chars.next();
            if c == '"' {
                quoted = !quoted;
            } else {
                tok.push(c);
            }
        }
        if quoted {
            return Err("a `\"` with no closing `\"`".into());
        }
        out.push(tok);
    }
    Ok(out)
}

#[derive(Default)]
struct ExtState {
    seen: BTreeSet<String>,
    resistclasses: Option<usize>,
    tech: Option<String>,
    style: Option<String>,
    devices: BTreeMap<String, usize>,
    classes: BTreeMap<String, BTreeMap<String, usize>>,
    caps: usize,
    nodes: usize,
    ports: BTreeMap<String, i64>,
}

type Check = std::result::Result<(), String>;

fn count(t: &[String], n: usize) -> Check {
    if t.len() != n {
        return Err(format!("{} fields, a `{}` line has {n}", t.len(), t[0]));
    }
    Ok(())
}

fn int(t: &[String], k: usize, what: &str) -> Check {
    match t.get(k) {
        Some(v) if v.parse::<i64>().is_ok() => Ok(()),
        Some(v) => Err(format!("field {} ({what}) `{v}` is not an integer", k + 1)),
        None => Err(format!("no field {} ({what})", k + 1)),
    }
}

fn num(t: &[String], k: usize, what: &str) -> Check {
    match t.get(k) {
        Some(v) if v.parse::<f64>().is_ok_and(f64::is_finite) => Ok(()),
        Some(v) => Err(format!("field {} ({what}) `{v}` is not a number", k + 1)),
        None => Err(format!("no field {} ({what})", k + 1)),
    }
}

fn ints(t: &[String], from: usize, to: usize, what: &str) -> Check {
    (from..to).try_for_each(|k| int(t, k, what))
}

impl ExtState {
    fn once(&mut self, t: &[String]) -> Check {
        if !self.seen.insert(t[0].clone()) {
            return Err("a second one".into());
        }
        Ok(())
    }

    fn classes_n(&self, t: &[String]) -> std::result::Result<usize, String> {
        self.resistclasses.ok_or_else(|| format!("a `{}` line before the `resistclasses` line", t[0]))
    }

    fn line(&mut self, t: &[String]) -> Check {
        match t[0].as_str() {
            "timestamp" => {
                self.once(t)?;
                count(t, 2)?;
                int(t, 1, "time")
            }
            "version" => {
                self.once(t)?;
                count(t, 2)
            }
            "tech" => {
                self.once(t)?;
                count(t, 2)?;
                self.tech = Some(t[1].clone());
                Ok(())
            }
            "style" => {
                self.once(t)?;
                count(t, 2)?;
                self.style = Some(t[1].clone());
                Ok(())
            }
            "scale" => {
                self.once(t)?;
                count(t, 4)?;
                int(t, 1, "rscale")?;
                int(t, 2, "cscale")?;
                num(t, 3, "lscale")
            }
            "resistclasses" => {
                self.once(t)?;
                ints(t, 1, t.len(), "ohms per square")?;
                self.resistclasses = Some(t.len() - 1);
                Ok(())
            }
            // parameters <model> <name=value> ...
            "parameters" => {
                if t.len() < 3 {
                    return Err(format!("{} fields, a `parameters` line has at least 3", t.len()));
                }
                Ok(())
            }
            // node <name> <R> <C> <x> <y> <layer> <area perim per class> [<attrs>]
            "node" | "substrate" => {
                let r = self.classes_n(t)?;
                if t.len() != 7 + 2 * r && t.len() != 8 + 2 * r {
                    return Err(format!(
                        "{} fields; with {r} resistance classes a `{}` line has {} (or {} with attributes)",
                        t.len(),
                        t[0],
                        7 + 2 * r,
                        8 + 2 * r
                    ));
                }
                num(t, 2, "R")?;
                num(t, 3, "C")?;
                ints(t, 4, 6, "x y")?;
                ints(t, 7, 7 + 2 * r, "area, perimeter")?;
                self.nodes += 1;
                Ok(())
            }
            // rnode <name> <R> <C> <x> <y> <layer>
            "rnode" => {
                count(t, 7)?;
                num(t, 2, "R")?;
                num(t, 3, "C")?;
                ints(t, 4, 6, "x y")?;
                self.nodes += 1;
                Ok(())
            }
            // attr <node> <xl> <yl> <xh> <yh> <type> <text>
            "attr" => {
                count(t, 8)?;
                ints(t, 2, 6, "coordinates")
            }
            "equiv" => count(t, 3),
            // cap <node1> <node2> <C>
            "cap" => {
                count(t, 4)?;
                num(t, 3, "C")?;
                self.caps += 1;
                Ok(())
            }
            // subcap <node> <C>
            "subcap" => {
                count(t, 3)?;
                num(t, 2, "C")
            }
            "device" => {
                let (class, model) = device_line(t)?;
                self.add_device(class, model);
                Ok(())
            }
            // fet <type> <xl> <yl> <xh> <yh> <area> <perim> <sub> <gate> <t1> ... (triples)
            "fet" => {
                if t.len() < 12 || !(t.len() - 9).is_multiple_of(3) {
                    return Err(format!("{} fields, a `fet` line has 9 plus 3 per terminal (at least one)", t.len()));
                }
                ints(t, 2, 8, "coordinates, area, perimeter")?;
                terminals(t, 9)?;
                self.add_device("fet", &t[1]);
                Ok(())
            }
            // port <name> <number> <xl> <yl> <xh> <yh> <layer>
            "port" => {
                count(t, 8)?;
                ints(t, 2, 7, "number, coordinates")?;
                let n: i64 = t[2].parse().expect("checked");
                let e = self.ports.entry(t[1].clone()).or_insert(n);
                *e = (*e).min(n);
                Ok(())
            }
            // merge <path1> <path2> [<C> [<area perim per class>]]
            "merge" => {
                let n = t.len();
                if n == 3 {
                    return Ok(());
                }
                num(t, 3, "C")?;
                if n == 4 {
                    return Ok(());
                }
                let r = self.classes_n(t)?;
                if n != 4 + 2 * r {
                    return Err(format!("{n} fields; with {r} resistance classes a `merge` line has 3, 4 or {}", 4 + 2 * r));
                }
                ints(t, 4, n, "area, perimeter")
            }
            "killnode" => count(t, 2),
            // resist <node1> <node2> <R>
            "resist" => {
                count(t, 4)?;
                num(t, 3, "R")
            }
            // distance <driver> <receiver> <dmin> <dmax>
            "distance" => {
                count(t, 5)?;
                ints(t, 3, 5, "distance")
            }
            // use <def> <use-id> <ta> <tb> <tc> <td> <te> <tf>
            "use" => {
                count(t, 9)?;
                ints(t, 3, 9, "transform")
            }
            // adjust: read and ignored by Magic's reader (at least 4 tokens)
            "adjust" => {
                if t.len() < 4 {
                    return Err(format!("{} fields, an `adjust` line has at least 4", t.len()));
                }
                Ok(())
            }
            "abstract" | "primitive" => count(t, 1),
            other => Err(format!("unknown keyword `{other}`")),
        }
    }

    fn add_device(&mut self, class: &str, model: &str) {
        *self.devices.entry(model.to_string()).or_default() += 1;
        *self.classes.entry(class.to_string()).or_default().entry(model.to_string()).or_default() += 1;
    }

    fn finish(self) -> std::result::Result<ExtSummary, String> {
        let tech = self.tech.ok_or("no `tech` line")?;
        let style = self.style.ok_or("no `style` line")?;
        let mut ports: Vec<(i64, String)> = self.ports.into_iter().map(|(name, n)| (n, name)).collect();
        ports.sort();
        Ok(ExtSummary {
            devices: self.devices,
            classes: self.classes,
            caps: self.caps,
            nodes: self.nodes,
            ports: ports.into_iter().map(|(_, name)| name).collect(),
            tech,
            style,
        })
    }
}

fn is_param(s: &str) -> bool {
    s.contains('=')
}

/// `device <class> <model> <xl> <yl> <xh> <yh> [values] [params]
/// [<substrate>] <terminal triples>`; returns (class, model).
fn device_line(t: &[String]) -> std::result::Result<(&str, &str), String> {
    if t.len() < 7 {
        return Err(format!("{} fields, a `device` line has at least 7 before its terminals", t.len()));
    }
    let class = t[1].as_str();
    let model = t[2].as_str();
    if !DEVICE_CLASSES.contains(&class) {
        return Err(format!("unknown device class `{class}`"));
    }
    ints(t, 3, 7, "coordinates")?;
    let values = match class {
        "mosfet" | "asymmetric" | "bjt" => 2,
        "devres" | "devcap" | "devcaprev" if model == "None" => 1,
        "devres" | "devcap" | "devcaprev" => 2,
        "vsource" => 1,
        _ => 0,
    };
    let mut k = 7;
    // parameters may come before the values (devres with a model) or after
    while k < t.len() && is_param(&t[k]) {
        k += 1;
    }
    for _ in 0..values {
        num(t, k, "device value")?;
        k += 1;
    }
    while k < t.len() && is_param(&t[k]) {
        k += 1;
    }
    let rest = t.len() - k;
    let needs_substrate = matches!(class, "mosfet" | "asymmetric" | "bjt");
    let sub = match rest % 3 {
        1 => 1,
        0 if !needs_substrate => 0,
        _ => {
            return Err(format!(
                "{} fields after the values and parameters; a `device {class}` line ends in {}terminal triples (node, length, attributes)",
                rest,
                if needs_substrate { "a substrate node and " } else { "an optional substrate node and " }
            ))
        }
    };
    if rest < sub + 3 {
        return Err(format!("`device {class}` with no terminal"));
    }
    terminals(t, k + sub)?;
    Ok((class, model))
}

/// Terminal triples from `from` to the end: node, length, attributes.
fn terminals(t: &[String], from: usize) -> Check {
    let mut k = from;
    while k < t.len() {
        int(t, k + 1, "terminal length")?;
        if t.get(k + 2).is_none() {
            return Err(format!("terminal at field {} has no attribute field", k + 1));
        }
        k += 3;
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// the netlist written by ext2spice

/// Device lines and pins of a flat netlist written by ext2spice.
#[derive(Debug, Clone, Default)]
struct NetlistSummary {
    ports: Vec<String>,
    /// X/R/C/M/D/Q lines naming a model, by model
    devices: BTreeMap<String, usize>,
    /// R lines with a value and no model
    plain_resistors: usize,
    /// C lines with a value and no model (extracted capacitances)
    caps: usize,
}

/// A SPICE number: digits with an optional scale or unit suffix (`2.5f`, `5m`, `0`).
fn spice_number(s: &str) -> bool {
    let head = s.trim_end_matches(|c: char| c.is_ascii_alphabetic());
    !head.is_empty() && head.parse::<f64>().is_ok()
}

fn parse_netlist(path: &Path, text: &str) -> Result<NetlistSummary> {
    // join `+` continuation lines, keeping the first line's number
    let mut logical: Vec<(usize, String)> = Vec::new();
    for (i, l) in text.lines().enumerate() {
        let t = l.trim();
        if let Some(rest) = t.strip_prefix('+') {
            match logical.last_mut() {
                Some((_, s)) => {
                    s.push(' ');
                    s.push_str(rest);
                }
                None => return Err(Error::parse(path, i + 1, "a `+` line with nothing to continue")),
            }
        } else {
            logical.push((i + 1, t.to_string()));
        }
    }
    let mut n = NetlistSummary::default();
    let mut subckt: Option<usize> = None;
    let mut ended = false;
    for (line, l) in &logical {
        let err = |msg: String| Error::parse(path, *line, msg);
        if l.is_empty() || l.starts_with('*') {
            continue;
        }
        let t: Vec<&str> = l.split_whitespace().collect();
        let head = t[0].to_ascii_lowercase();
        if head == ".subckt" {
            if subckt.is_some() {
                return Err(err("a second `.subckt` in a flat netlist".into()));
            }
            if t.len() < 2 {
                return Err(err("`.subckt` with no name".into()));
            }
            subckt = Some(*line);
            n.ports = t[2..].iter().map(|s| s.to_string()).collect();
            continue;
        }
        if head == ".ends" {
            if subckt.is_none() || ended {
                return Err(err("`.ends` with no open `.subckt`".into()));
            }
            ended = true;
            continue;
        }
        if head == ".end" {
            continue;
        }
        if head.starts_with('.') {
            return Err(err(format!("`{}`: a control line napin does not read", t[0])));
        }
        if subckt.is_none() || ended {
            return Err(err(format!("`{}` outside the `.subckt`", t[0])));
        }
        let kind = head.chars().next().expect("non-empty");
        let model = t.iter().skip(1).rev().find(|s| !is_param(s)).copied();
        match kind {
            'x' | 'm' | 'd' | 'q' => {
                let m = model.filter(|_| t.len() >= 3).ok_or_else(|| err(format!("`{}` with no model", t[0])))?;
                *n.devices.entry(m.to_string()).or_default() += 1;
            }
            'r' | 'c' => {
                if t.len() < 4 {
                    return Err(err(format!("`{}`: {} fields, an {} line has at least 4", t[0], t.len(), kind.to_ascii_uppercase())));
                }
                if spice_number(t[3]) {
                    if kind == 'r' {
                        n.plain_resistors += 1;
                    } else {
                        n.caps += 1;
                    }
                } else {
                    *n.devices.entry(t[3].to_string()).or_default() += 1;
                }
            }
            _ => return Err(err(format!("`{}`: an element kind napin does not read", t[0]))),
        }
    }
    if subckt.is_none() || !ended {
        return Err(Error::parse(path, 0, "no complete `.subckt` ... `.ends`"));
    }
    Ok(n)
}

/// The netlist's device lines by model must be the .ext's devices (two per
/// `devres` with the tee), and its `.subckt` pins the .ext's ports.
fn cross_check(cell: &str, ext: &ExtSummary, net: &NetlistSummary, ext_path: &Path, netlist: &Path) -> Result<()> {
    let per_res = if RESISTOR_TEE { 2 } else { 1 };
    let mut want: BTreeMap<String, usize> = BTreeMap::new();
    let mut want_plain_r = 0;
    let mut problems: Vec<String> = Vec::new();
    for (class, models) in &ext.classes {
        for (model, &k) in models {
            match (class.as_str(), model.as_str()) {
                ("devres", "None") => want_plain_r += per_res * k,
                (_, "None") => problems.push(format!("{k} `device {class} None` (no model): napin cannot match them to netlist lines")),
                ("devres", _) => *want.entry(model.clone()).or_default() += per_res * k,
                _ => *want.entry(model.clone()).or_default() += k,
            }
        }
    }
    let models: BTreeSet<&String> = want.keys().chain(net.devices.keys()).collect();
    for m in models {
        let (w, g) = (want.get(m).copied().unwrap_or(0), net.devices.get(m).copied().unwrap_or(0));
        if w != g {
            problems.push(format!("model {m}: {g} netlist lines, {w} expected from the .ext"));
        }
    }
    if want_plain_r != net.plain_resistors {
        problems.push(format!("resistors with no model: {} netlist lines, {want_plain_r} expected", net.plain_resistors));
    }
    let a: BTreeSet<&String> = ext.ports.iter().collect();
    let b: BTreeSet<&String> = net.ports.iter().collect();
    if a != b {
        let only_ext: Vec<&&String> = a.difference(&b).collect();
        let only_net: Vec<&&String> = b.difference(&a).collect();
        problems.push(format!("ports only in the .ext: {only_ext:?}; pins only in the netlist: {only_net:?}"));
    }
    if problems.is_empty() {
        return Ok(());
    }
    Err(Error::Check {
        check: format!("extraction of `{cell}`"),
        msg: format!("netlist {} disagrees with {}: {}", netlist.display(), ext_path.display(), problems.join("; ")),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ext(text: &str) -> Result<ExtSummary> {
        parse_ext(Path::new("t.ext"), text)
    }

    const HEAD: &str = "timestamp 0\nversion 8.3\ntech sky130A\nstyle ngspice()\nscale 1000 1 500000\nresistclasses 10 20\n";

    #[test]
    fn reads_devices_nodes_caps_and_ports() {
        let t = format!(
            "{HEAD}parameters m l=l w=w\nport \"B\" 2 0 0 1 1 m1\nport \"A\" 1 0 0 1 1 m1\nport \"A\" 1 5 5 6 6 m1\n\
             node \"A\" 0 1.5 0 0 m1 1 2 3 4\nsubstrate \"B\" 0 0 0 0 m1 1 2 3 4\ncap \"A\" \"B\" 0.5\n\
             device msubckt m 1 2 3 4 l=50 w=200 \"B\" \"A\" 100 0 \"A\" 200 10,5 \"B\" 200 10,5\n\
             device devres r1 1 2 3 4 7 2474 \"n\" 0 0 \"A\" 10 1,2 \"B\" 10 1,2\n\
             device rsubckt rp 1 2 3 4 l=630 w=400 \"None\" \"x\" 0 0 \"A\" 400 47200,1036 \"B\" 400 47200,1036\n"
        );
        let s = ext(&t).unwrap();
        assert_eq!(s.ports, ["A", "B"]);
        assert_eq!((s.nodes, s.caps), (2, 1));
        assert_eq!(s.devices.values().sum::<usize>(), 3);
        assert_eq!(s.classes["devres"]["r1"], 1);
        assert_eq!((s.tech.as_str(), s.style.as_str()), ("sky130A", "ngspice()"));
    }

    #[test]
    fn unknown_keyword_and_short_lines_name_the_line() {
        let e = ext(&format!("{HEAD}nokit 1 2\n")).unwrap_err().to_string();
        assert!(e.contains("t.ext:7") && e.contains("nokit"), "{e}");
        let e = ext(&format!("{HEAD}node \"A\" 0 1.5 0 0 m1 1 2 3\n")).unwrap_err().to_string();
        assert!(e.contains("t.ext:7"), "{e}");
        let e = ext(&format!("{HEAD}cap \"A\" \"B\"\n")).unwrap_err().to_string();
        assert!(e.contains("t.ext:7"), "{e}");
        let e = ext(&format!("{HEAD}device msubckt m 1 2 3 4 l=50 w=200 \"B\" \"A\" 100\n")).unwrap_err().to_string();
        assert!(e.contains("t.ext:7"), "{e}");
        let e = ext(&format!("{HEAD}device nokit m 1 2 3 4 \"A\" 1 0\n")).unwrap_err().to_string();
        assert!(e.contains("device class"), "{e}");
        assert!(ext("tech sky130A\n").is_err(), "no style line");
        assert!(ext(&format!("{HEAD}tech sky130A\n")).is_err(), "two tech lines");
    }

    #[test]
    fn continuation_and_comments() {
        let s = ext(&format!("{HEAD}# a comment\ncap \"A\" \\\n\"B\" 0.5\n")).unwrap();
        assert_eq!(s.caps, 1);
    }

    #[test]
    fn feedback_entries_span_lines() {
        let t = "box 1 2 3 4\nfeedback add \"Label \\\"VSSA\\\" attached\" pale\nbox 1 2 3 4\nfeedback add \"device missing 1 terminal;\n connecting remainder to node VSSD\" pale\n";
        let m = parse_feedback(Path::new("f"), t).unwrap();
        assert_eq!(m, ["Label \"VSSA\" attached", "device missing 1 terminal; connecting remainder to node VSSD"]);
        assert!(parse_feedback(Path::new("f"), "box 1 2 3\n").is_err());
        assert!(parse_feedback(Path::new("f"), "box 1 2 3 4\nfeedback add \"open\n").is_err());
        assert!(parse_feedback(Path::new("f"), "").unwrap().is_empty());
    }

    #[test]
    fn netlist_counts_and_cross_check() {
        let net = ".subckt c A B\nX0 A B A B m ad=1 w=1\nR0A n A r1 w=1 l=1\nR0B n B r1 w=1 l=1\nC0 A B 1f\n.ends\n";
        let n = parse_netlist(Path::new("n.spice"), net).unwrap();
        assert_eq!(n.devices["m"], 1);
        assert_eq!(n.devices["r1"], 2);
        assert_eq!(n.caps, 1);
        let mut s = ExtSummary { ports: vec!["A".into(), "B".into()], ..Default::default() };
        s.classes.entry("msubckt".into()).or_default().insert("m".into(), 1);
        s.classes.entry("devres".into()).or_default().insert("r1".into(), 1);
        cross_check("c", &s, &n, Path::new("c.ext"), Path::new("n.spice")).unwrap();
        s.ports.push("Z".into());
        let e = cross_check("c", &s, &n, Path::new("c.ext"), Path::new("n.spice")).unwrap_err().to_string();
        assert!(e.contains("c.ext") && e.contains("n.spice") && e.contains("Z"), "{e}");
        s.ports.pop();
        s.classes.get_mut("devres").unwrap().insert("r1".into(), 2);
        assert!(cross_check("c", &s, &n, Path::new("c.ext"), Path::new("n.spice")).is_err());
        assert!(parse_netlist(Path::new("n"), ".subckt c A\nV1 A 0 1\n.ends\n").is_err());
        assert!(parse_netlist(Path::new("n"), "X0 A m\n").is_err());
    }

    #[test]
    fn fatal_lines_and_warnings() {
        assert!(fatal_line("Cell nokit couldn't be read\n").is_some());
        assert!(fatal_line("x.ext, line 3: Unrecognized token \"q\" (ignored)\n").is_some());
        assert!(fatal_line("Extracting a into a.ext:\nTotal of 27 warnings.\n").is_none());
        assert_eq!(warning_lines("Warning:  two  spaces\nno\n"), ["Warning: two spaces"]);
        assert_eq!(total_warnings("a\nTotal of 27 warnings.\n"), Some(27));
    }
}
