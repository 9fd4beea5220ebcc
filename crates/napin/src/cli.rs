//! Command line (clap): `napin run`, `check-tools`, `merge`, `unmet`,
//! `cache verify|clear`. Every pad, corner and class named is checked
//! before the first deck runs; outputs go under the project folder (see
//! [`crate::env::project`]) or `--out`.
use crate::config::PadConfig;
use crate::corner::CornerRecord;
use crate::error::{write_json, Error, Result};
use crate::flow;
use crate::liberty::{self, LibraryOut};
use crate::model::NetlistClass;
use crate::runner::Runner;
use crate::setup::Setup;
use crate::verify::{self, gate};
use clap::{Args, Parser, Subcommand, ValueEnum};
use std::path::{Path, PathBuf};

pub const DEFAULT_PAD: &str = "sky130_fd_io__top_gpiov2";

#[derive(Parser, Debug)]
#[command(name = "napin", version, propagate_version = true, about = "Pin models, Liberty, Verilog and SDF for the sky130_fd_io pads, from napin's own ngspice runs", after_help = crate::env::variables_help())]
pub struct Cli {
    #[command(subcommand)]
    pub command: Command,
}

#[derive(Subcommand, Debug)]
pub enum Command {
    /// Characterise pads: capacitance and OUT-to-PAD runs, the independent
    /// and kit checks, the candidate and released libraries (checks a, d, e)
    #[command(after_help = crate::env::variables_help())]
    Run(RunArgs),
    /// OpenSTA, Yosys and Icarus checks (a, b, c) on what `run` wrote
    #[command(after_help = crate::env::variables_help())]
    CheckTools(Selection),
    /// Merge per-pad libraries into one
    #[command(after_help = crate::env::variables_help())]
    Merge(MergeArgs),
    /// Print the list of unmet figures and unbuilt parts
    #[command(after_help = crate::env::variables_help())]
    Unmet(OutArg),
    /// Check or empty the ngspice result cache
    #[command(subcommand, after_help = crate::env::variables_help())]
    Cache(CacheCommand),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, ValueEnum)]
pub enum ClassArg {
    Plain,
    Extracted,
}

impl From<ClassArg> for NetlistClass {
    fn from(c: ClassArg) -> NetlistClass {
        match c {
            ClassArg::Plain => NetlistClass::Plain,
            ClassArg::Extracted => NetlistClass::Extracted,
        }
    }
}

#[derive(Args, Debug, Clone)]
pub struct Selection {
    /// Pad (repeatable); one of the files in config/pads/
    #[arg(long = "pad", value_name = "PAD", default_value = DEFAULT_PAD)]
    pub pads: Vec<String>,
    /// Corner (repeatable); one stated in config/corners.toml
    #[arg(long = "corner", value_name = "CORNER", default_value = crate::corner::DEFAULT_CORNER)]
    pub corners: Vec<String>,
    /// Netlist class (repeatable): the kit's plain netlist, or Magic's
    /// extraction of the kit's layout [default: both]
    #[arg(long = "class", value_name = "CLASS", value_enum)]
    pub classes: Vec<ClassArg>,
    #[command(flatten)]
    pub out: OutArg,
}

#[derive(Args, Debug, Clone)]
pub struct OutArg {
    /// Output folder: libraries under <OUT>/lib, runs under <OUT>/build
    /// [default: out/ and build/ in the project folder]
    #[arg(long = "out", value_name = "DIR")]
    pub out: Option<PathBuf>,
}

#[derive(Args, Debug, Clone)]
pub struct RunArgs {
    #[command(flatten)]
    pub sel: Selection,
    /// ngspice work folder and result cache [default: $NAPIN_WORK, or
    /// build/work in the project folder]
    #[arg(long = "work", value_name = "DIR")]
    pub work: Option<PathBuf>,
    /// Measure only this pin's capacitance (repeatable; one of the pad
    /// configuration's capacitance.pins); the arc's pins are always
    /// measured. A run that leaves out a pin the kit gives a capacitance
    /// releases no cell. [default: every configured pin]
    #[arg(long = "pin", value_name = "PIN")]
    pub pins: Vec<String>,
    /// Measure the pin capacitances alone (switching and held, every ramp,
    /// with their independent checks): no arc grid, no arc reference, no
    /// limits, no output levels, no kit gate on tables. The released
    /// library then holds no arc, and check-tools does not run the checks
    /// that need one (it says so, and so does the unmet list)
    #[arg(long = "caps-only")]
    pub caps_only: bool,
}

#[derive(Args, Debug, Clone)]
pub struct MergeArgs {
    /// Name of the merged library
    #[arg(long)]
    pub name: String,
    /// File to write
    #[arg(long)]
    pub out: PathBuf,
    /// Libraries to merge
    #[arg(required = true)]
    pub libs: Vec<PathBuf>,
}

#[derive(Subcommand, Debug)]
pub enum CacheCommand {
    /// Check every entry's checksum and the files it was made from; exits 1
    /// if any entry is bad
    #[command(after_help = crate::env::variables_help())]
    Verify(WorkArg),
    /// Remove every entry
    #[command(after_help = crate::env::variables_help())]
    Clear(WorkArg),
}

#[derive(Args, Debug, Clone)]
pub struct WorkArg {
    /// ngspice work folder [default: $NAPIN_WORK, or build/work in the
    /// project folder]
    #[arg(long = "work", value_name = "DIR")]
    pub work: Option<PathBuf>,
}

/// Where a command writes: libraries under `out`, runs under `build`.
#[derive(Debug, Clone)]
pub struct Outputs {
    pub out: PathBuf,
    pub build: PathBuf,
}

impl Outputs {
    /// `--out DIR` gives `DIR` and `DIR/build`; none gives `out/` and
    /// `build/` in the project folder.
    pub fn new(out: Option<&Path>) -> Result<Outputs> {
        match out {
            Some(d) => {
                ensure_folder(d, "--out")?;
                let d = std::fs::canonicalize(d).map_err(|e| Error::io(d, e))?;
                Ok(Outputs { build: d.join("build"), out: d })
            }
            None => {
                let p = crate::env::project()?;
                Ok(Outputs { out: p.join("out"), build: p.join("build") })
            }
        }
    }
    pub fn released_lib(&self, pad: &str, corner: &str, class: NetlistClass) -> PathBuf {
        self.out.join("lib").join(format!("{pad}__{corner}__{}.lib", class.name()))
    }
    pub fn build_dir(&self, pad: &str, corner: &str, class: NetlistClass) -> PathBuf {
        self.build.join(pad).join(corner).join(class.name())
    }
    /// Where a run of a class is written until it ends without error.
    pub fn staging_dir(&self, pad: &str, corner: &str, class: NetlistClass) -> PathBuf {
        self.build.join(".staging").join(pad).join(corner).join(class.name())
    }
    /// Where a failed run's partial outputs are kept.
    pub fn failed_dir(&self, pad: &str, corner: &str, class: NetlistClass) -> PathBuf {
        self.build.join(".failed").join(pad).join(corner).join(class.name())
    }
}

pub fn main() -> i32 {
    let cli = match Cli::try_parse() {
        Ok(c) => c,
        Err(e) => {
            // --help and --version print and exit 0; a usage error exits 2
            let _ = e.print();
            return if e.use_stderr() { 2 } else { 0 };
        }
    };
    match dispatch(cli) {
        Ok(code) => code,
        Err(e) => {
            eprintln!("napin: error: {e}");
            1
        }
    }
}

fn dispatch(cli: Cli) -> Result<i32> {
    // every command stops on a kit that is not there (PDK=nokit), listing
    // the kits found, before it reads or writes anything
    crate::env::kit()?;
    match cli.command {
        Command::Run(a) => run(&a),
        Command::CheckTools(sel) => {
            let plan = Plan::resolve(&sel)?;
            let outputs = Outputs::new(sel.out.out.as_deref())?;
            let mut code = 0;
            for (cfg, rec) in &plan.targets {
                code = code.max(crate::tools::check_tools(&cfg.pad, rec, &plan.classes, &outputs)?);
            }
            Ok(code)
        }
        Command::Merge(a) => {
            let text = liberty::merge_libraries(&a.libs, &a.name)?;
            crate::error::write(&a.out, &text)?;
            Ok(0)
        }
        Command::Unmet(o) => {
            let outputs = Outputs::new(o.out.as_deref())?;
            let rows = crate::unmet::all_rows(&outputs.build)?;
            println!("unmet: {} rows", rows.len());
            for r in &rows {
                println!("- {r}");
            }
            Ok(0)
        }
        Command::Cache(CacheCommand::Verify(w)) => {
            let work = work_dir(w.work.as_deref())?;
            let rep = crate::cache::verify(&work)?;
            print!("{rep}");
            Ok(rep.exit_code())
        }
        Command::Cache(CacheCommand::Clear(w)) => {
            let work = work_dir(w.work.as_deref())?;
            let n = crate::cache::clear(&work)?;
            println!("cache: {n} entries removed from {}", work.join("cache").display());
            Ok(0)
        }
    }
}

/// The pads, checked corners and classes of a command, all resolved before
/// anything runs: an unknown pad, corner or class is an error listing the
/// known ones.
pub struct Plan {
    pub targets: Vec<(PadConfig, CornerRecord)>,
    pub classes: Vec<NetlistClass>,
}

impl Plan {
    pub fn resolve(sel: &Selection) -> Result<Plan> {
        crate::env::kit()?;
        let mut targets = Vec::new();
        for pad in dedup(&sel.pads) {
            let cfg = PadConfig::for_pad(&pad)?;
            for corner in dedup(&sel.corners) {
                let rec = crate::corner::resolve(&pad, &corner)?;
                targets.push((cfg.clone(), rec));
            }
        }
        let mut classes: Vec<NetlistClass> = Vec::new();
        for c in &sel.classes {
            let c = NetlistClass::from(*c);
            if !classes.contains(&c) {
                classes.push(c);
            }
        }
        if classes.is_empty() {
            classes = NetlistClass::ALL.to_vec();
        }
        Ok(Plan { targets, classes })
    }
}

fn dedup(v: &[String]) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for x in v {
        if !out.contains(x) {
            out.push(x.clone());
        }
    }
    out
}

/// The ngspice work folder: `--work`, `$NAPIN_WORK`, or `build/work` in the
/// project folder, as an absolute path without `..` (decks name their
/// includes by this path, so two spellings of one folder would not share
/// the cache).
pub fn work_dir(arg: Option<&Path>) -> Result<PathBuf> {
    let (w, what) = match (arg, std::env::var_os("NAPIN_WORK").filter(|v| !v.is_empty())) {
        (Some(a), _) => (a.to_path_buf(), "--work"),
        (None, Some(v)) => (PathBuf::from(v), "NAPIN_WORK"),
        (None, None) => (crate::env::project()?.join("build/work"), "the work folder"),
    };
    ensure_folder(&w, what)?;
    std::fs::canonicalize(&w).map_err(|e| Error::io(&w, e))
}

/// Make the folder `d` (and its parents) if missing. A file in its place,
/// or in place of one of its parents, is an error saying that `what` needs
/// a folder.
pub fn ensure_folder(d: &Path, what: &str) -> Result<()> {
    for a in d.ancestors() {
        if a.as_os_str().is_empty() {
            break;
        }
        if let Ok(m) = std::fs::metadata(a) {
            if !m.is_dir() {
                let msg = if a == d {
                    format!("{what} {}: is a file; a folder is needed (it is made if missing)", d.display())
                } else {
                    format!("{what} {}: {} is a file; a folder is needed (it is made if missing)", d.display(), a.display())
                };
                return Err(Error::Tool { tool: "napin".into(), msg });
            }
            break;
        }
    }
    std::fs::create_dir_all(d).map_err(|e| Error::io(d, e))
}

/// The commit of the project folder, with `-dirty` when it has uncommitted
/// changes, or `unknown` outside a git work tree.
fn commit() -> String {
    let Ok(root) = crate::env::project() else { return "unknown".into() };
    let git = |args: &[&str]| {
        std::process::Command::new("git")
            .args(args)
            .current_dir(&root)
            .output()
            .ok()
            .filter(|o| o.status.success())
            .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
    };
    match git(&["rev-parse", "--short", "HEAD"]) {
        None => "unknown".into(),
        Some(h) => match git(&["status", "--porcelain", "--untracked-files=no"]) {
            Some(st) if st.is_empty() => h,
            _ => format!("{h}-dirty"),
        },
    }
}

/// The committed list of expected kit misses.
pub fn expected_misses_path() -> Result<PathBuf> {
    Ok(crate::env::project()?.join("tests/cases/expected_kit_misses.toml"))
}

/// What one class's run measured and released, for the closing summary.
#[derive(Debug, Clone)]
pub struct ClassSummary {
    pub measured: usize,
    pub released: usize,
    pub cell_released: bool,
    /// the median of the pins' `capacitance` errors against the kit: a
    /// figure, not a gate
    pub cap_median_error: f64,
    pub pins_measured: usize,
    /// configured pins a `--pin` run left out: nothing about them is judged
    pub pins_not_measured: Vec<String>,
}

/// Run every pad, corner and class; a class that fails does not stop the
/// next one, and the command fails if any did.
fn run(a: &RunArgs) -> Result<i32> {
    let plan = Plan::resolve(&a.sel)?;
    // an unknown --pin stops the run with the other names, before any
    // folder is made, any extraction or any deck
    for (cfg, _) in &plan.targets {
        cfg.check_pins(&a.pins)?;
    }
    let outputs = Outputs::new(a.sel.out.out.as_deref())?;
    let work = work_dir(a.work.as_deref())?;
    let runner = Runner::new(&work)?;
    let t0 = std::time::Instant::now();
    let mut failed = Vec::new();
    let mut summary = Vec::new();
    for (cfg, rec) in &plan.targets {
        for &class in &plan.classes {
            let (pad, corner) = (cfg.pad.as_str(), rec.corner.name.as_str());
            let stage = outputs.staging_dir(pad, corner, class);
            let r = run_class(cfg.clone(), rec, class, &runner, &work, &stage, &a.pins, a.caps_only).and_then(|s| {
                commit_outputs(&outputs, pad, corner, class, &stage)?;
                Ok(s)
            });
            match r {
                Ok(s) => {
                    eprintln!("napin: {pad} {corner} {class}: done; outputs in {} and {}", outputs.build_dir(pad, corner, class).display(), outputs.released_lib(pad, corner, class).display());
                    match crate::datasheet::write(&outputs.out, &|c| outputs.build_dir(pad, corner, c), &|c| outputs.failed_dir(pad, corner, c), pad, corner) {
                        Ok(p) => eprintln!("napin: datasheet {}", p.display()),
                        Err(e) => failed.push(format!("{pad} {corner}: datasheet: {e}")),
                    }
                    match crate::findings::write(&outputs.out, &|c| outputs.build_dir(pad, corner, c), &|c| outputs.failed_dir(pad, corner, c), pad, corner) {
                        Ok(p) => eprintln!("napin: kit findings {}", p.display()),
                        Err(e) => failed.push(format!("{pad} {corner}: kit findings: {e}")),
                    }
                    summary.push(format!(
                        "{pad} {corner} {class}: {} entries measured, {} released, {} left out{}; median pin-capacitance error against the kit over {} pins: {:.1} % (a figure, not a gate)",
                        s.measured,
                        s.released,
                        s.measured - s.released,
                        if s.cell_released { String::new() } else { " (the cell is left out of the released library whole; the library is empty)".into() },
                        s.pins_measured,
                        s.cap_median_error * 100.0
                    ));
                    if a.caps_only {
                        summary.push(format!("{pad} {corner} {class}: --caps-only: no arc, limit or output level measured, so none judged or released"));
                    }
                    if !s.pins_not_measured.is_empty() {
                        summary.push(format!(
                            "{pad} {corner} {class}: not measured in this run (--pin), so neither judged nor released: {}",
                            s.pins_not_measured.join(", ")
                        ));
                    }
                }
                Err(e) => {
                    let kept = keep_failed(&outputs, pad, corner, class, &stage, &e.to_string());
                    eprintln!("napin: {pad} {corner} {class}: FAILED: {e}");
                    eprintln!(
                        "napin: {pad} {corner} {class}: the outputs of any earlier run ({} and {}) are left untouched; this run's partial outputs: {}",
                        outputs.build_dir(pad, corner, class).display(),
                        outputs.released_lib(pad, corner, class).display(),
                        kept
                    );
                    summary.push(format!("{pad} {corner} {class}: FAILED ({kept})"));
                    failed.push(format!("{pad} {corner} {class}: {e}"));
                }
            }
        }
    }
    let unmet = crate::unmet::all_rows(&outputs.build).map(|r| r.len().to_string()).unwrap_or_else(|e| format!("unknown ({e})"));
    eprintln!("napin: summary after {:.0} s:", t0.elapsed().as_secs_f64());
    for s in &summary {
        eprintln!("napin:   {s}");
    }
    eprintln!("napin:   unmet list: {unmet} rows (`napin unmet`)");
    if failed.is_empty() {
        Ok(0)
    } else {
        Err(Error::Check { check: "napin run".into(), msg: failed.join("\n") })
    }
}

/// Move a finished run's staging folder into place: the build folder of
/// the class and its released library replace the earlier ones, and an
/// earlier failure record of the class is removed.
fn commit_outputs(o: &Outputs, pad: &str, corner: &str, class: NetlistClass, stage: &Path) -> Result<()> {
    let bdir = o.build_dir(pad, corner, class);
    let lib = o.released_lib(pad, corner, class);
    let staged_lib = stage.join("released.lib");
    if !staged_lib.is_file() {
        return Err(Error::Check { check: "napin run".into(), msg: format!("{} missing: the run wrote no released library", staged_lib.display()) });
    }
    if let Some(p) = lib.parent() {
        std::fs::create_dir_all(p).map_err(|e| Error::io(p, e))?;
    }
    std::fs::rename(&staged_lib, &lib).map_err(|e| Error::io(&lib, e))?;
    if bdir.exists() {
        std::fs::remove_dir_all(&bdir).map_err(|e| Error::io(&bdir, e))?;
    }
    if let Some(p) = bdir.parent() {
        std::fs::create_dir_all(p).map_err(|e| Error::io(p, e))?;
    }
    std::fs::rename(stage, &bdir).map_err(|e| Error::io(&bdir, e))?;
    let f = o.failed_dir(pad, corner, class);
    if f.exists() {
        std::fs::remove_dir_all(&f).map_err(|e| Error::io(&f, e))?;
    }
    Ok(())
}

/// Keep a failed run's staging folder under `build/.failed/`, with the
/// error; returns where, for the message.
fn keep_failed(o: &Outputs, pad: &str, corner: &str, class: NetlistClass, stage: &Path, err: &str) -> String {
    let f = o.failed_dir(pad, corner, class);
    let r = (|| -> std::io::Result<()> {
        if f.exists() {
            std::fs::remove_dir_all(&f)?;
        }
        std::fs::create_dir_all(f.parent().unwrap_or(Path::new(".")))?;
        if stage.exists() {
            std::fs::rename(stage, &f)?;
        } else {
            std::fs::create_dir_all(&f)?;
        }
        std::fs::write(f.join("error.txt"), format!("{err}\n"))
    })();
    match r {
        Ok(()) => f.display().to_string(),
        Err(e) => format!("{} (could not be kept in {}: {e})", stage.display(), f.display()),
    }
}

#[allow(clippy::too_many_arguments)]
fn run_class(cfg: PadConfig, rec: &CornerRecord, class: NetlistClass, runner: &Runner, work: &Path, bdir: &Path, pins: &[String], caps_only: bool) -> Result<ClassSummary> {
    let pad = cfg.pad.clone();
    let corner = rec.corner.name.clone();
    if bdir.exists() {
        std::fs::remove_dir_all(bdir).map_err(|e| Error::io(bdir, e))?;
    }
    std::fs::create_dir_all(bdir).map_err(|e| Error::io(bdir, e))?;
    let rel_path = bdir.join("released.lib");
    eprintln!(
        "napin: {pad} at {corner} ({}, {} C), {class} netlist: {} workers, work folder {}, writing to {} until the run ends",
        rec.corner.model_section,
        rec.corner.temperature_c,
        runner.workers,
        work.display(),
        bdir.display()
    );
    let mut s = Setup::new(cfg, rec, class, work)?;
    s.select_pins(pins)?;
    let s = s;
    for a in &s.flat.substitutions {
        eprintln!("napin: kit finding: substitution {}", flow::describe_substitution(a));
    }
    if let Some(ex) = &s.extraction {
        eprintln!("napin: extraction of {} ({}, style {}): {} Magic feedback entries", ex.cell, if ex.cached { "reused" } else { "run" }, ex.style, ex.feedback_total);
        for w in &ex.warnings {
            eprintln!("napin: kit finding: Magic {} ({}x): {}", w.source, w.count, w.message.replace('\n', " "));
        }
    }
    if let Some(fx) = &s.fixups {
        eprintln!(
            "napin: kit finding: fix-ups of the extracted netlist: {} zero-valued capacitors dropped ({} kept); MOSFETs {} -> {} ({} parallel groups merged, {} devices left unmerged)",
            fx.zero_caps_dropped, fx.caps_kept, fx.mos_before, fx.mos_after, fx.merged_groups, fx.left_unmerged
        );
    }
    let commit = commit();
    let command = format!("napin run --pad {pad} --corner {corner} --class {class}{}{}", pins.iter().map(|p| format!(" --pin '{p}'")).collect::<String>(), if caps_only { " --caps-only" } else { "" });
    let liberty_ramp = s.liberty_cap_ramp_s()?;
    let conventions = format!(
        "Pin capacitance: the charge a linear edge on the pin delivers between the header's slew thresholds ({}-{} %), divided by the swing between them (the specification's invariant), rise and fall; `capacitance` is their mean. The edge is the one whose Liberty transition is the slew index's smallest input transition, {} ns ({:.2} ps 0-100 % with the header's thresholds and derate): the field's convention, as Synopsys Liberty NCX's public input-capacitance decks (the library's smallest slew index) and CharLib's charge integration (the fastest data slew) measure it. The value depends on the edge (part of PAD's capacitance sits behind its series resistors); the datasheet gives every pin at a {} ns ramp too. Timing tables: index_2 is napin's own {} capacitance plus the external load. max_capacitance and max_transition: the range of the measured tables; pins no table touches are covered by default_max_transition. output_voltage: DC levels of the driver at {} mA load and at none.",
        s.header.slew_lower_threshold_pct_rise,
        s.header.slew_upper_threshold_pct_rise,
        s.cfg.liberty_cap_transition_s() * 1e9,
        liberty_ramp * 1e12,
        s.cfg.capacitance.datasheet_ramps_s.iter().map(|r| format!("{}", r * 1e9)).collect::<Vec<_>>().join(" and "),
        s.cfg.arc.pin,
        s.cfg.output_voltage.load_current_a * 1e3
    );
    let lib_out = |name: String, what: &str| LibraryOut {
        name,
        header: s.header.clone(),
        corner: s.corner.clone(),
        notes: Default::default(),
        comment: format!(
            "napin {what} library for {pad} at {corner}, netlist class `{class}` ({}): values from napin's own ngspice runs (`{command}`, commit {commit}); the kit Liberty's header supplied units, thresholds, derate, default_max_transition and supplies.\n{}",
            match class {
                NetlistClass::Plain => "the kit's plain SPICE netlist",
                NetlistClass::Extracted => "a flat Magic extraction of the kit's layout: devices, junction areas, wiring capacitance and drawn resistors, no wire resistance",
            },
            conventions
        ),
    };

    // phase 1: every measured pin's capacitance with its first stage
    // switching, the reference decks (the longer runs) first in the queue,
    // napin's and the reference's in one batch so that no core waits for
    // another phase; checked before any arc is run
    let rin = crate::reference::RefInputs::from_setup(&s)?;
    let lib_ramp = rin.liberty_ramp_s()?;
    let ref_jobs = crate::reference::cap_jobs(&rin)?;
    let n_r1 = ref_jobs.len();
    let mut batch = ref_jobs;
    batch.extend(flow::cap_jobs(&s)?);
    let n_pins = crate::measure::capacitance::cases(&s)?.len();
    eprintln!("napin: {pad} {class}: phase 1, {n_pins} pins' capacitance in {} decks and {n_r1} reference decks", batch.len() - n_r1);
    let runs = runner.run_all(batch)?;
    let mut cap_refs = crate::reference::caps_from_runs(&rin, &runs[..n_r1])?;
    let mut ch = flow::caps_from_runs(&s, &runs[n_r1..])?;
    ch.commit = commit.clone();
    ch.command = command.clone();
    write_json(&bdir.join("results.json"), &ch)?;
    for line in &ch.first_stage {
        for l in line.lines() {
            eprintln!("napin: first stage {l}");
        }
    }
    let caps_cell = flow::cell_model(&s, &ch)?;
    let caps_path = bdir.join("candidate_caps.lib");
    crate::error::write(&caps_path, &liberty::write_library(&lib_out(format!("napin_{pad}__{corner}__{class}_caps"), "capacitance-only candidate"), std::slice::from_ref(&caps_cell))?)?;
    let caps_back = verify::readback::read_back(&caps_path, &caps_cell)?;
    let mut cap_verdicts = verify::independent::judge(&caps_back, ch.pad_cap_f, &cap_refs, lib_ramp, &[], &[])?;
    cap_verdicts.extend(verify::independent::judge_datasheet(&ch.datasheet_caps, &cap_refs)?);
    let fail_early = |verdicts: &[gate::Verdict], ch: &flow::Characterisation, refs: &(Vec<verify::independent::RefCap>, Vec<verify::independent::RefPoint>)| -> Result<()> {
        write_json(&bdir.join("verdicts.json"), &verdicts)?;
        let report = crate::report::render(ch, refs, &s.cfg.independent.used_for_grid, verdicts, &[], &commit, &command);
        crate::error::write(&bdir.join("report.md"), &report)?;
        print_verdicts(verdicts);
        gate::require_all_pass(verdicts, "independent")
    };
    if cap_verdicts.iter().any(|v| !v.pass) {
        fail_early(&cap_verdicts, &ch, &(cap_refs.clone(), vec![]))?;
    }
    eprintln!("napin: {pad} {class}: phase 1 capacitances pass the independent check ({} entries)", cap_verdicts.len());

    // phase 2: the reference Miller decks and the arc references (the
    // longest runs, first in the queue), napin's held decks (each first
    // stage held at the levels napin's switching decks measured; the
    // reference's at the levels its own measured), the ramp sweep and the
    // arc grid in one batch, then both checks on the whole written
    // candidate
    let miller_jobs = crate::reference::miller_jobs(&rin, &cap_refs)?;
    // the reference's windows are sized by its own PAD capacitance
    // (a --caps-only run measures no arc and no output level)
    let refs_jobs = if caps_only { Vec::new() } else { crate::reference::arc_jobs(&rin, crate::reference::pad_cap_f(&rin, &cap_refs)?)? };
    let ref_dc_jobs = if caps_only { Vec::new() } else { crate::reference::dc_jobs(&rin)? };
    let n_d = ref_dc_jobs.len();
    let held_jobs = flow::held_jobs(&s, &ch)?;
    let sweep_jobs = flow::sweep_jobs(&s)?;
    let arc_jobs = if caps_only { Vec::new() } else { flow::arc_jobs(&s, ch.pad_cap_f)? };
    let dc_jobs = if caps_only { Vec::new() } else { crate::measure::output_voltage::jobs(&s)? };
    let (n_m, n_r, n_h, n_s, n_g, n_dc) = (miller_jobs.len(), refs_jobs.len(), held_jobs.len(), sweep_jobs.len(), arc_jobs.len(), dc_jobs.len());
    eprintln!(
        "napin: {pad} {class}: phase 2, {n_m} reference Miller decks, {n_r} arc reference runs, {n_h} held decks, {n_s} runs of the PAD capacitance ramp sweep, {n_g} arc runs ({} input transitions x {} loads)",
        s.cfg.grid.input_transition_s.len(),
        s.cfg.grid.load_f.len()
    );
    let mut batch = miller_jobs;
    batch.extend(refs_jobs);
    batch.extend(ref_dc_jobs);
    batch.extend(held_jobs);
    batch.extend(sweep_jobs);
    batch.extend(arc_jobs);
    batch.extend(dc_jobs);
    let runs = runner.run_all(batch)?;
    let mut k = 0;
    let mut next = |n: usize| {
        let r = &runs[k..k + n];
        k += n;
        r
    };
    crate::reference::miller_from_runs(&rin, &mut cap_refs, next(n_m))?;
    let arc_runs = next(n_r);
    let (arc_refs, limit_refs) = if caps_only { (Vec::new(), None) } else { (crate::reference::arcs_from_runs(&rin, arc_runs)?, Some(crate::reference::limits_from_runs(&rin, &cap_refs, arc_runs)?)) };
    let voltage_refs = if caps_only { None } else { Some(crate::reference::dc_from_runs(&rin, next(n_d))?) };
    flow::held_from_runs(&s, &mut ch, next(n_h))?;
    flow::sweep_from_runs(&s, &mut ch, next(n_s))?;
    ch.arcs_measured = !caps_only;
    if !caps_only {
        flow::arc_from_runs(&s, &mut ch, next(n_g))?;
        ch.output_levels = Some(crate::measure::output_voltage::from_runs(&s, next(n_dc))?);
    }
    write_json(&bdir.join("results.json"), &ch)?;
    print_miller(&ch);
    let candidate = flow::cell_model(&s, &ch)?;
    let cand_path = bdir.join("candidate.lib");
    crate::error::write(&cand_path, &liberty::write_library(&lib_out(format!("napin_{pad}__{corner}__{class}_candidate"), "candidate"), std::slice::from_ref(&candidate))?)?;
    let cand_back = verify::readback::read_back(&cand_path, &candidate)?;
    let refs = (cap_refs, arc_refs);
    write_json(
        &bdir.join("references.json"),
        &verify::independent::References { caps: refs.0.clone(), points: refs.1.clone(), limits: limit_refs.clone(), output_voltage: voltage_refs.clone() },
    )?;
    let mut verdicts = verify::independent::judge(&cand_back, ch.pad_cap_f, &refs.0, lib_ramp, &refs.1, &s.cfg.independent.used_for_grid)?;
    // the datasheet ramps' switching values, and the Miller part at every
    // ramp napin measured
    verdicts.extend(verify::independent::judge_datasheet(&ch.datasheet_caps, &refs.0)?);
    let all_caps: Vec<crate::model::PinCap> = ch.caps.iter().chain(ch.datasheet_caps.iter()).cloned().collect();
    let miller_refs: Vec<verify::independent::RefCap> = refs.0.iter().filter(|r| all_caps.iter().any(|c| c.pin == r.pin && crate::reference::same_ramp(c.ramp_s, r.ramp_s))).cloned().collect();
    if miller_refs.len() != all_caps.len() {
        return Err(Error::Check { check: "independent".into(), msg: format!("{} reference capacitances for {} of napin's (pin, ramp)", miller_refs.len(), all_caps.len()) });
    }
    verdicts.extend(verify::independent::judge_miller(&all_caps, &miller_refs)?);
    // the pad's limits and output levels as written (read back)
    if let (Some(limit_refs), Some(voltage_refs)) = (&limit_refs, &voltage_refs) {
        let pin_of = |name: &str| cand_back.signal_pins().find(|p| p.name == name).cloned().ok_or_else(|| Error::Check { check: "independent".into(), msg: format!("no pin {name} in the candidate") });
        let (out_pin, in_pin) = (pin_of(&limit_refs.pin)?, pin_of(&limit_refs.related_pin)?);
        let need = |v: Option<f64>, what: &str| v.ok_or_else(|| Error::Check { check: "independent".into(), msg: format!("{what} is not written") });
        verdicts.extend(verify::independent::judge_limits(
            need(out_pin.max_capacitance_f, &out_pin.entry("max_capacitance"))?,
            need(out_pin.max_transition_s, &out_pin.entry("max_transition"))?,
            &[(in_pin.name.clone(), need(in_pin.max_transition_s, &in_pin.entry("max_transition"))?)],
            limit_refs,
        )?);
        let ov_name = out_pin.output_voltage.clone().ok_or_else(|| Error::Check { check: "independent".into(), msg: format!("{} names no output_voltage", out_pin.name) })?;
        let ov = cand_back.output_voltages.iter().find(|o| o.name == ov_name).ok_or_else(|| Error::Check { check: "independent".into(), msg: format!("no output_voltage group {ov_name}") })?;
        verdicts.extend(verify::independent::judge_output_voltage(ov.vol_v, ov.voh_v, ov.vomin_v, ov.vomax_v, voltage_refs)?);
    }
    if verdicts.iter().any(|v| !v.pass) {
        fail_early(&verdicts, &ch, &refs)?;
    }
    verdicts.extend(verify::kit::judge(&cand_back, &s.kit_lib, &s.header, ch.pad_cap_f, class.kit_median_limit())?);
    write_json(&bdir.join("verdicts.json"), &verdicts)?;
    let kit_caps = verify::kit::cap_findings(&cand_back, &s.kit_lib, &s.header)?;
    write_json(&bdir.join("kit_findings.json"), &kit_caps)?;
    let cap_median = verify::kit::median_cap_error(&kit_caps)?;

    // the released library: only entries that passed both checks, and the
    // cell only if every pin capacitance the kit gives is among them
    let required = flow::required_caps(&s)?;
    let (released, removed) = gate::release_cell(&candidate, &verdicts, &required);
    let rel_cells: Vec<crate::model::CellModel> = released.iter().cloned().collect();
    let whole_reason = removed.last().filter(|_| released.is_none()).cloned().unwrap_or_default();
    let mut rel_out = lib_out(format!("napin_{pad}__{corner}__{class}"), "released");
    if released.is_none() {
        rel_out.comment.push_str(&format!(
            "\nThis library holds no cell: {whole_reason}. A cell is released only with every pin capacitance the kit's Liberty gives, so that no tool reads a missing one as zero.{}",
            if ch.pins_not_measured.is_empty() { String::new() } else { format!(" This run measured a sample of the pins (`--pin`); not measured: {}.", ch.pins_not_measured.join(", ")) }
        ));
    }
    crate::error::write(&rel_path, &liberty::write_library(&rel_out, &rel_cells)?)?;
    // the candidate again, each entry the release left out marked with the
    // verdict that left it out; read back once more
    let mut cand_out = lib_out(format!("napin_{pad}__{corner}__{class}_candidate"), "candidate");
    cand_out.notes = gate::left_out_notes(&candidate, released.as_ref(), &verdicts, &whole_reason);
    crate::error::write(&cand_path, &liberty::write_library(&cand_out, std::slice::from_ref(&candidate))?)?;
    verify::readback::read_back(&cand_path, &candidate)?;
    let rel_back = verify::readback::read_back_opt(&rel_path, released.as_ref(), &pad)?;
    write_json(&bdir.join("released_model.json"), &released)?;
    write_json(&bdir.join("candidate_model.json"), &candidate)?;
    write_json(&bdir.join("required_caps.json"), &required)?;
    let report = crate::report::render(&ch, &refs, &s.cfg.independent.used_for_grid, &verdicts, &removed, &commit, &command);
    crate::error::write(&bdir.join("report.md"), &report)?;
    print_verdicts(&verdicts);
    for r in &removed {
        eprintln!("napin: left out of the released library: {r}");
    }
    // the accuracy gates: a released entry that misses fails the run, and
    // so do kit misses that differ from the committed list
    if let Some(rb) = &rel_back {
        gate::gate_released(rb, &verdicts)?;
    }
    let expected_path = expected_misses_path()?;
    let expected = verify::expected::load(&expected_path)?;
    // a run that measured no arc judges no table: the list's rows of
    // classes of arcs it did not measure are not compared (the summary and
    // the unmet list say the arcs were not measured)
    let measured_classes: Vec<String> = candidate.arcs.iter().map(|a| a.arc_class()).collect();
    let expected: Vec<verify::expected::MissKey> = expected
        .into_iter()
        .filter(|m| !caps_only || measured_classes.iter().any(|c| m.entry.starts_with(&format!("{c}:"))))
        .collect();
    verify::expected::compare(&expected, &pad, &corner, class.name(), &verdicts).require(&expected_path)?;
    Ok(ClassSummary {
        measured: gate::measured_entries(&candidate).len(),
        released: rel_back.as_ref().map(|c| gate::measured_entries(c).len()).unwrap_or(0),
        cell_released: rel_back.is_some(),
        cap_median_error: cap_median,
        pins_measured: ch.caps.len(),
        pins_not_measured: ch.pins_not_measured.clone(),
    })
}

/// Each pin's Miller share, and the largest, as measured (the planted
/// Miller fault acts on the pin with the largest share).
fn print_miller(ch: &flow::Characterisation) {
    let mut shares = Vec::new();
    for c in &ch.caps {
        if let Some((r, f)) = c.miller_share() {
            eprintln!("napin: Miller share {}: rise {:.1} %, fall {:.1} % (switching {:.3}/{:.3} fF, held {:.3}/{:.3} fF)", c.pin, r * 100.0, f * 100.0, c.rise_f * 1e15, c.fall_f * 1e15, c.held_rise_f.unwrap_or(f64::NAN) * 1e15, c.held_fall_f.unwrap_or(f64::NAN) * 1e15);
            shares.push((c.pin.clone(), r.max(f)));
        }
    }
    if let Ok((pin, v)) = crate::measure::capacitance::largest_miller_share(&shares) {
        eprintln!("napin: largest Miller share: {pin}, {:.1} % (the larger of its two edges)", v * 100.0);
    }
}

fn print_verdicts(verdicts: &[gate::Verdict]) {
    for v in verdicts {
        eprintln!("napin: {} {} {}: {:.2}% ({}) {}", if v.pass { "pass" } else { "MISS" }, v.check, v.entry, v.value * 100.0, v.limit, v.detail);
    }
}
