//! Command line: `napin run`, `napin check-tools`, `napin merge`,
//! `napin unmet`.
use crate::config::{repo_root, PadConfig};
use crate::error::{write_json, Error, Result};
use crate::flow;
use crate::liberty::{self, LibraryOut};
use crate::model::NetlistClass;
use crate::runner::Runner;
use crate::setup::Setup;
use crate::verify::{self, gate};
use std::path::{Path, PathBuf};

pub const DEFAULT_PAD: &str = "sky130_fd_io__top_gpiov2";

const USAGE: &str = "usage:
  napin run [--pad PAD] [--class plain|extracted]...
                                   characterise PAD (default sky130_fd_io__top_gpiov2) on each netlist class
                                   (default both), write libraries and checks a, d, e
  napin check-tools [--pad PAD] [--class plain|extracted]...
                                   OpenSTA, Yosys and Icarus checks (a, b, c) on what `run` wrote
  napin merge --name NAME --out FILE LIB...   merge per-pad libraries into one
  napin unmet                      print the list of unmet figures and unbuilt parts";

pub fn main() -> i32 {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match dispatch(&args) {
        Ok(code) => code,
        Err(e) => {
            eprintln!("napin: error: {e}");
            1
        }
    }
}

fn opt(args: &[String], name: &str) -> Result<Option<String>> {
    match args.iter().position(|a| a == name) {
        None => Ok(None),
        Some(i) => args.get(i + 1).cloned().map(Some).ok_or_else(|| Error::Tool { tool: "napin".into(), msg: format!("{name} needs a value\n{USAGE}") }),
    }
}

fn dispatch(args: &[String]) -> Result<i32> {
    let cmd = args.first().map(String::as_str).unwrap_or("");
    let rest = &args[args.len().min(1)..];
    match cmd {
        "run" => run(&opt(rest, "--pad")?.unwrap_or_else(|| DEFAULT_PAD.into()), &classes(rest)?).map(|_| 0),
        "check-tools" => crate::tools::check_tools(&opt(rest, "--pad")?.unwrap_or_else(|| DEFAULT_PAD.into()), &classes(rest)?),
        "merge" => merge(rest).map(|_| 0),
        "unmet" => {
            let rows = crate::unmet::all_rows(&repo_root())?;
            println!("unmet: {} rows", rows.len());
            for r in &rows {
                println!("- {r}");
            }
            Ok(0)
        }
        _ => {
            eprintln!("{USAGE}");
            Ok(2)
        }
    }
}

/// The ngspice work folder: `$NAPIN_WORK`, or `build/work`, as an
/// absolute path without `..` (decks name their includes by this path, so
/// two spellings of one folder would not share the cache).
pub fn work_dir() -> PathBuf {
    let w = std::env::var("NAPIN_WORK").map(PathBuf::from).unwrap_or_else(|_| repo_root().join("build/work"));
    let _ = std::fs::create_dir_all(&w);
    std::fs::canonicalize(&w).unwrap_or(w)
}

/// The commit of the source tree, with `-dirty` when it has uncommitted
/// changes, or `unknown` outside a git work tree.
fn commit() -> String {
    let git = |args: &[&str]| {
        std::process::Command::new("git")
            .args(args)
            .current_dir(repo_root())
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

pub fn released_lib_path(pad: &str, corner: &str, class: NetlistClass) -> PathBuf {
    repo_root().join("out/lib").join(format!("{pad}__{corner}__{}.lib", class.name()))
}

/// The committed list of expected kit misses.
pub fn expected_misses_path() -> PathBuf {
    repo_root().join("tests/cases/expected_kit_misses.toml")
}

/// `--class K` (repeatable); both classes when none is given.
fn classes(args: &[String]) -> Result<Vec<NetlistClass>> {
    let mut out = Vec::new();
    let mut it = args.iter();
    while let Some(a) = it.next() {
        if a == "--class" {
            let v = it.next().ok_or_else(|| Error::Tool { tool: "napin".into(), msg: format!("--class needs a value\n{USAGE}") })?;
            let c = NetlistClass::parse(v).ok_or_else(|| Error::Tool {
                tool: "napin".into(),
                msg: format!("unknown class `{v}`; known: {}", NetlistClass::ALL.map(|c| c.name()).join(", ")),
            })?;
            if !out.contains(&c) {
                out.push(c);
            }
        }
    }
    Ok(if out.is_empty() { NetlistClass::ALL.to_vec() } else { out })
}

/// Run every class of `pad`; a class that fails does not stop the next
/// one, and the command fails if any did.
fn run(pad: &str, classes: &[NetlistClass]) -> Result<()> {
    let work = work_dir();
    let runner = Runner::new(&work)?;
    let mut failed = Vec::new();
    for &class in classes {
        match run_class(pad, class, &runner, &work) {
            Ok(()) => eprintln!("napin: {pad} {class}: done"),
            Err(e) => {
                eprintln!("napin: {pad} {class}: FAILED: {e}");
                failed.push(format!("{class}: {e}"));
            }
        }
    }
    if failed.is_empty() {
        Ok(())
    } else {
        Err(Error::Check { check: format!("napin run --pad {pad}"), msg: failed.join("\n") })
    }
}

fn run_class(pad: &str, class: NetlistClass, runner: &Runner, work: &Path) -> Result<()> {
    let cfg = PadConfig::for_pad(pad)?;
    let corner = cfg.corner_name()?;
    let root = repo_root();
    let bdir = flow::build_dir(&root, pad, &corner, class);
    let rel_path = released_lib_path(pad, &corner, class);
    // nothing of an earlier run of this class stays to be mistaken for this one's
    for f in [rel_path.clone()] {
        if f.exists() {
            std::fs::remove_file(&f).map_err(|e| Error::io(&f, e))?;
        }
    }
    if bdir.exists() {
        std::fs::remove_dir_all(&bdir).map_err(|e| Error::io(&bdir, e))?;
    }
    eprintln!("napin: {pad} at {corner}, {class} netlist: {} workers, work folder {}", runner.workers, work.display());
    let s = Setup::new(cfg, class, work)?;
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
    let command = format!("napin run --pad {pad} --class {class}");
    let lib_out = |name: String, what: &str| LibraryOut {
        name,
        header: s.header.clone(),
        corner: s.corner.clone(),
        comment: format!(
            "napin {what} library for {pad} at {corner}, netlist class `{class}` ({}): values from napin's own ngspice runs (commit {commit}); the kit Liberty's header supplied units, thresholds, derate and supplies.",
            match class {
                NetlistClass::Plain => "the kit's plain SPICE netlist",
                NetlistClass::Extracted => "a flat Magic extraction of the kit's layout: devices, junction areas, wiring capacitance and drawn resistors, no wire resistance",
            }
        ),
    };

    // phase 1: pin capacitance, checked against the independent reference
    // before any arc is run (napin's decks and the reference decks in one
    // batch, so that no core waits for another phase)
    let jobs_a = flow::cap_jobs(&s)?;
    let n_a = jobs_a.len();
    let mut batch = jobs_a;
    batch.extend(verify::independent::cap_ref_jobs(&s)?);
    eprintln!("napin: {pad} {class}: phase 1, {} capacitance runs and {} reference runs", n_a, batch.len() - n_a);
    let runs = runner.run_all(batch)?;
    let mut ch = flow::caps_from_runs(&s, &runs[..n_a])?;
    write_json(&bdir.join("results.json"), &ch)?;
    let cap_refs = verify::independent::cap_refs_from_runs(&s, &runs[n_a..])?;
    let caps_cell = flow::cell_model(&s, &ch)?;
    let caps_path = bdir.join("candidate_caps.lib");
    crate::error::write(&caps_path, &liberty::write_library(&lib_out(format!("napin_{pad}__{corner}__{class}_caps"), "capacitance-only candidate"), std::slice::from_ref(&caps_cell))?)?;
    let caps_back = verify::readback::read_back(&caps_path, &caps_cell)?;
    let cap_verdicts = verify::independent::judge(&caps_back, ch.pad_cap_f, &cap_refs, &[], &[])?;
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

    // phase 2: the arc references (the longest runs, first in the queue),
    // the ramp sweep and the arc grid in one batch, then both checks on
    // the whole written candidate
    let refs_jobs = verify::independent::arc_ref_jobs(&s, ch.pad_cap_f)?;
    let sweep_jobs = flow::sweep_jobs(&s)?;
    let arc_jobs = flow::arc_jobs(&s, ch.pad_cap_f)?;
    let (n_r, n_s, n_g) = (refs_jobs.len(), sweep_jobs.len(), arc_jobs.len());
    eprintln!(
        "napin: {pad} {class}: phase 2, {n_r} arc reference runs, {n_s} runs of the PAD capacitance ramp sweep, {n_g} arc runs ({} input transitions x {} loads)",
        s.cfg.grid.input_transition_s.len(),
        s.cfg.grid.load_f.len()
    );
    let mut batch = refs_jobs;
    batch.extend(sweep_jobs);
    batch.extend(arc_jobs);
    let runs = runner.run_all(batch)?;
    let arc_refs = verify::independent::arc_refs_from_runs(&s, &runs[..n_r])?;
    flow::sweep_from_runs(&s, &mut ch, &runs[n_r..n_r + n_s])?;
    flow::arc_from_runs(&s, &mut ch, &runs[n_r + n_s..])?;
    write_json(&bdir.join("results.json"), &ch)?;
    let candidate = flow::cell_model(&s, &ch)?;
    let cand_path = bdir.join("candidate.lib");
    crate::error::write(&cand_path, &liberty::write_library(&lib_out(format!("napin_{pad}__{corner}__{class}_candidate"), "candidate"), std::slice::from_ref(&candidate))?)?;
    let cand_back = verify::readback::read_back(&cand_path, &candidate)?;
    let refs = (cap_refs, arc_refs);
    write_json(&bdir.join("references.json"), &refs)?;
    let mut verdicts = verify::independent::judge(&cand_back, ch.pad_cap_f, &refs.0, &refs.1, &s.cfg.independent.used_for_grid)?;
    if verdicts.iter().any(|v| !v.pass) {
        return fail_early(&verdicts, &ch, &refs);
    }
    verdicts.extend(verify::kit::judge(&cand_back, &s.kit_lib, &s.header, ch.pad_cap_f, class.kit_median_limit())?);
    write_json(&bdir.join("verdicts.json"), &verdicts)?;

    // the released library: only entries that passed both checks
    let (released, removed) = gate::release(&candidate, &verdicts);
    crate::error::write(&rel_path, &liberty::write_library(&lib_out(format!("napin_{pad}__{corner}__{class}"), "released"), std::slice::from_ref(&released))?)?;
    let rel_back = verify::readback::read_back(&rel_path, &released)?;
    write_json(&bdir.join("released_model.json"), &released)?;
    write_json(&bdir.join("candidate_model.json"), &candidate)?;
    let report = crate::report::render(&ch, &refs, &s.cfg.independent.used_for_grid, &verdicts, &removed, &commit, &command);
    crate::error::write(&bdir.join("report.md"), &report)?;
    print_verdicts(&verdicts);
    for r in &removed {
        eprintln!("napin: left out of the released library: {r}");
    }
    // the accuracy gates: a released entry that misses fails the run, and
    // so do kit misses that differ from the committed list
    gate::gate_released(&rel_back, &verdicts, &["independent", "kit"])?;
    let expected = verify::expected::load(&expected_misses_path())?;
    verify::expected::compare(&expected, pad, &corner, class.name(), &verdicts).require(&expected_misses_path())?;
    eprintln!("napin: wrote {} and {}", cand_path.display(), rel_path.display());
    Ok(())
}

fn print_verdicts(verdicts: &[gate::Verdict]) {
    for v in verdicts {
        eprintln!("napin: {} {} {}: {:.2}% ({}) {}", if v.pass { "pass" } else { "MISS" }, v.check, v.entry, v.value * 100.0, v.limit, v.detail);
    }
}

fn merge(args: &[String]) -> Result<()> {
    let name = opt(args, "--name")?.ok_or_else(|| Error::Tool { tool: "napin merge".into(), msg: format!("--name missing\n{USAGE}") })?;
    let out = opt(args, "--out")?.ok_or_else(|| Error::Tool { tool: "napin merge".into(), msg: format!("--out missing\n{USAGE}") })?;
    let mut libs = Vec::new();
    let mut skip = false;
    for a in args {
        if skip {
            skip = false;
            continue;
        }
        if a == "--name" || a == "--out" {
            skip = true;
            continue;
        }
        libs.push(PathBuf::from(a));
    }
    if libs.is_empty() {
        return Err(Error::Tool { tool: "napin merge".into(), msg: "no library to merge".into() });
    }
    let text = liberty::merge_libraries(&libs, &name)?;
    crate::error::write(Path::new(&out), &text)
}
