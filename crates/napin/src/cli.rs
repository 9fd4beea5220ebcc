//! Command line: `napin run`, `napin check-tools`, `napin merge`,
//! `napin unmet`.
use crate::config::{repo_root, PadConfig};
use crate::error::{write_json, Error, Result};
use crate::flow;
use crate::liberty::{self, LibraryOut};
use crate::runner::Runner;
use crate::setup::Setup;
use crate::verify::{self, gate};
use std::path::{Path, PathBuf};

pub const DEFAULT_PAD: &str = "sky130_fd_io__top_gpiov2";

const USAGE: &str = "usage:
  napin run [--pad PAD]            characterise PAD (default sky130_fd_io__top_gpiov2), write libraries and checks a, d, e
  napin check-tools [--pad PAD]    OpenSTA, Yosys and Icarus checks (a, b, c) on what `run` wrote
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
        "run" => run(&opt(rest, "--pad")?.unwrap_or_else(|| DEFAULT_PAD.into())).map(|_| 0),
        "check-tools" => crate::tools::check_tools(&opt(rest, "--pad")?.unwrap_or_else(|| DEFAULT_PAD.into())),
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

/// The ngspice work folder: `$NAPIN_WORK`, or `build/work`.
pub fn work_dir() -> PathBuf {
    std::env::var("NAPIN_WORK").map(PathBuf::from).unwrap_or_else(|_| repo_root().join("build/work"))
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

pub fn released_lib_path(pad: &str, corner: &str) -> PathBuf {
    repo_root().join("out/lib").join(format!("{pad}__{corner}.lib"))
}

fn run(pad: &str) -> Result<()> {
    let cfg = PadConfig::for_pad(pad)?;
    let work = work_dir();
    let s = Setup::new(cfg, &work)?;
    let runner = Runner::new(&work)?;
    eprintln!("napin: {pad} at {}: {} workers, work folder {}", s.corner.name, runner.workers, work.display());
    for a in &s.flat.substitutions {
        eprintln!("napin: kit finding: substitution {}", flow::describe_substitution(a));
    }
    let ch = flow::characterise(&s, &runner)?;
    let bdir = flow::build_dir(&repo_root(), pad, &s.corner.name);
    write_json(&bdir.join("results.json"), &ch)?;

    // the candidate library: every measured entry
    let candidate = flow::cell_model(&s, &ch)?;
    let commit = commit();
    let lib_out = |name: String, what: &str| LibraryOut {
        name,
        header: s.header.clone(),
        corner: s.corner.clone(),
        comment: format!(
            "napin {what} library for {pad} at {}: values from napin's own ngspice runs on the kit netlist (commit {}); the kit Liberty's header supplied units, thresholds, derate and supplies.",
            s.corner.name,
            commit
        ),
    };
    let cand_path = bdir.join("candidate.lib");
    crate::error::write(&cand_path, &liberty::write_library(&lib_out(format!("napin_{pad}__{}_candidate", s.corner.name), "candidate"), std::slice::from_ref(&candidate))?)?;
    let cand_back = verify::readback::read_back(&cand_path, &candidate)?;

    // checks d and e on the written candidate
    let refs = verify::independent::run_references(&s, &runner, ch.pad_cap_f)?;
    write_json(&bdir.join("references.json"), &refs)?;
    let mut verdicts = verify::independent::judge(&cand_back, ch.pad_cap_f, &refs.0, &refs.1)?;
    verdicts.extend(verify::kit::judge(&cand_back, &s.kit_lib, &s.header)?);
    write_json(&bdir.join("verdicts.json"), &verdicts)?;

    // the released library: only entries that passed
    let (released, removed) = gate::release(&candidate, &verdicts);
    let rel_path = released_lib_path(pad, &s.corner.name);
    crate::error::write(&rel_path, &liberty::write_library(&lib_out(format!("napin_{pad}__{}", s.corner.name), "released"), std::slice::from_ref(&released))?)?;
    let rel_back = verify::readback::read_back(&rel_path, &released)?;
    write_json(&bdir.join("released_model.json"), &released)?;
    write_json(&bdir.join("candidate_model.json"), &candidate)?;

    let command = format!("napin run --pad {pad}");
    let report = crate::report::render(&ch, &refs, &verdicts, &removed, &commit, &command);
    crate::error::write(&bdir.join("report.md"), &report)?;
    for v in &verdicts {
        eprintln!("napin: {} {} {}: {:.2}% ({}) {}", if v.pass { "pass" } else { "MISS" }, v.check, v.entry, v.value * 100.0, v.limit, v.detail);
    }
    for r in &removed {
        eprintln!("napin: left out of the released library: {r}");
    }
    // the accuracy gate: a released entry that misses fails the run
    gate::gate_released(&rel_back, &verdicts, &["independent", "kit"])?;
    eprintln!("napin: wrote {} and {}", cand_path.display(), rel_path.display());
    Ok(())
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
