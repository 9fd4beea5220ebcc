//! OpenSTA checks: read Liberty files (`tcl/sta_read.tcl`), and time the
//! pad ring with and without napin's SDF (`tcl/sta_ring.tcl`).
//!
//! Both scripts are compiled into napin and written into the run folder
//! before each run, so the folder holds the exact script, its stdout and
//! its stderr. A run fails on a missing `sta`, a non-zero exit, anything on
//! stderr, any `Error`/`Warning` line (OpenSTA numbers its warnings, e.g.
//! `Warning 191:`), a missing section or a line of a section that does not
//! parse.
use super::{path_str, problem_lines, require_file, Kit, ToolRun, Tools};
use crate::error::{Error, Result};
use crate::model::{CellModel, Edge};
use crate::sdf::{names, RingDelays};
use crate::verilog::{edge_name, RingPlan};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// `tcl/sta_read.tcl`, as compiled in.
pub const STA_READ_TCL: &str = include_str!("../../../../tcl/sta_read.tcl");
/// `tcl/sta_ring.tcl`, as compiled in.
pub const STA_RING_TCL: &str = include_str!("../../../../tcl/sta_ring.tcl");

fn err(msg: impl Into<String>) -> Error {
    Error::Check { check: "sta".into(), msg: msg.into() }
}

/// A run must exit 0, print nothing on stderr and no error or warning.
fn require_clean(run: &ToolRun) -> Result<()> {
    let problems = problem_lines(&run.all_output());
    if !run.status.success() {
        return Err(err(format!(
            "OpenSTA exited with {} (log {}): {}",
            run.status,
            run.stdout_path.display(),
            if problems.is_empty() { "no error line printed".to_string() } else { problems.join(" | ") }
        )));
    }
    if !problems.is_empty() {
        return Err(err(format!(
            "OpenSTA reported {} error/warning line(s) (log {}): {}",
            problems.len(),
            run.stdout_path.display(),
            problems.join(" | ")
        )));
    }
    if !run.stderr.trim().is_empty() {
        return Err(err(format!("OpenSTA wrote to stderr ({}): {}", run.stderr_path.display(), run.stderr.trim())));
    }
    Ok(())
}

/// One Liberty file as OpenSTA read it.
#[derive(Debug, Clone, PartialEq)]
pub struct LibRead {
    pub path: PathBuf,
    pub library: String,
    pub cells: usize,
}

/// One pin of a cell as OpenSTA read it.
#[derive(Debug, Clone, PartialEq)]
pub struct PinRead {
    pub library: String,
    pub cell: String,
    pub pin: String,
    pub direction: String,
    /// in the library's capacitive_load_unit; 0 when none is written
    pub capacitance: f64,
}

#[derive(Debug, Clone)]
pub struct StaReport {
    pub libs: Vec<LibRead>,
    pub pins: Vec<PinRead>,
    pub raw_log: String,
    pub log_path: PathBuf,
}

/// Read `libs` with OpenSTA, in order; each must load with no error or
/// warning and define one library with at least one cell.
pub fn sta_read(libs: &[PathBuf], run_dir: &Path) -> Result<StaReport> {
    sta_read_with(&Tools::default(), libs, run_dir)
}

pub fn sta_read_with(tools: &Tools, libs: &[PathBuf], run_dir: &Path) -> Result<StaReport> {
    sta_read_inner(tools, libs, run_dir, false)
}

/// Check (a) on a released library: OpenSTA reads it with no error or
/// warning (a library with no cell is valid: every cell was left out
/// whole), and every pin of `required` (cell, pin) of a cell it holds
/// reads a capacitance above zero. OpenSTA reads a pin with no
/// capacitance as 0, which is what this catches.
pub fn sta_read_released(tools: &Tools, lib: &Path, required: &[(String, String)], run_dir: &Path) -> Result<StaReport> {
    let r = sta_read_inner(tools, &[lib.to_path_buf()], run_dir, true)?;
    let mut bad = Vec::new();
    for (cell, pin) in required {
        if !r.pins.iter().any(|p| &p.cell == cell) {
            continue; // the cell is not in this library
        }
        match r.pins.iter().find(|p| &p.cell == cell && &p.pin == pin) {
            None => bad.push(format!("{cell}/{pin}: not in the library")),
            Some(p) if !(p.capacitance > 0.0) => bad.push(format!("{cell}/{pin}: OpenSTA reads capacitance {} (none written)", p.capacitance)),
            Some(_) => {}
        }
    }
    if !bad.is_empty() {
        return Err(err(format!("{}: released pins without capacitance: {} (log {})", lib.display(), bad.join("; "), r.log_path.display())));
    }
    Ok(r)
}

fn sta_read_inner(tools: &Tools, libs: &[PathBuf], run_dir: &Path, allow_empty: bool) -> Result<StaReport> {
    if libs.is_empty() {
        return Err(err("no Liberty file to read"));
    }
    let mut list = Vec::new();
    for l in libs {
        require_file("sta", "Liberty", l)?;
        list.push(path_str("sta", l)?.to_string());
    }
    let script = run_dir.join("sta_read.tcl");
    crate::error::write(&script, STA_READ_TCL)?;
    let joined = list.join("\n");
    let run = tools.run("sta", &["-no_init", "-no_splash", "-exit", "sta_read.tcl"], run_dir, &[("NAPIN_LIBS", &joined)], "sta_read")?;
    require_clean(&run)?;
    let mut read = Vec::new();
    let mut pins = Vec::new();
    let mut ended = false;
    for (i, line) in run.stdout.lines().enumerate() {
        let n = i + 1;
        if ended {
            if !line.trim().is_empty() {
                return Err(Error::parse(&run.stdout_path, n, format!("text after napin-end: `{line}`")));
            }
            continue;
        }
        if line == "napin-end" {
            ended = true;
        } else if let Some(rest) = line.strip_prefix("napin-pin: ") {
            let w: Vec<&str> = rest.split_whitespace().collect();
            let [lib, cell, pin, dir, cap] = w.as_slice() else {
                return Err(Error::parse(&run.stdout_path, n, format!("malformed `{line}`")));
            };
            let capacitance: f64 = cap.parse().map_err(|_| Error::parse(&run.stdout_path, n, format!("capacitance `{cap}`")))?;
            pins.push(PinRead { library: lib.to_string(), cell: cell.to_string(), pin: pin.to_string(), direction: dir.to_string(), capacitance });
        } else if let Some(rest) = line.strip_prefix("napin-lib: ") {
            let mut parts = rest.splitn(3, ' ');
            let (lib, cells, path) = match (parts.next(), parts.next(), parts.next()) {
                (Some(a), Some(b), Some(c)) => (a, b, c),
                _ => return Err(Error::parse(&run.stdout_path, n, format!("malformed `{line}`"))),
            };
            let cells: usize = cells.parse().map_err(|_| Error::parse(&run.stdout_path, n, format!("cell count `{cells}`")))?;
            read.push(LibRead { path: PathBuf::from(path), library: lib.to_string(), cells });
        } else {
            return Err(Error::parse(&run.stdout_path, n, format!("unexpected line `{line}`")));
        }
    }
    if !ended {
        return Err(err(format!("no napin-end line: the script stopped early (log {})", run.stdout_path.display())));
    }
    if read.len() != libs.len() {
        return Err(err(format!("{} Liberty files given, {} reported read", libs.len(), read.len())));
    }
    for (r, l) in read.iter().zip(libs) {
        if r.path != *l {
            return Err(err(format!("reported {} where {} was expected", r.path.display(), l.display())));
        }
        if r.cells == 0 && !allow_empty {
            return Err(err(format!("{} (library {}) holds no cell", l.display(), r.library)));
        }
    }
    Ok(StaReport { libs: read, pins, raw_log: run.stdout, log_path: run.stdout_path })
}

/// What `sta_ring` needs besides the files: the core library, the pad
/// instance and its arc pins, the output edges the pad's arc holds (the
/// edges to time), the transition on `core_in`, the load on `pad` and the
/// digits of every reported value.
#[derive(Debug, Clone)]
pub struct RingSetup {
    pub core_lib: PathBuf,
    pub pad_inst: String,
    pub from_pin: String,
    pub to_pin: String,
    /// the output edges the pad's Liberty arc holds both tables of: OpenSTA
    /// must time each of them and find no path for the other
    pub edges: Vec<Edge>,
    pub in_slew_s: f64,
    pub load_f: f64,
    pub digits: usize,
}

impl RingSetup {
    /// For a ring written from `plan` (timed on its arc's edges), with the
    /// kit's sky130_fd_sc_hd tt Liberty as the core library, reporting 6
    /// digits (1 fs in ns).
    pub fn for_plan(plan: &RingPlan, kit: &Kit, in_slew_s: f64, load_f: f64) -> Result<RingSetup> {
        Ok(RingSetup {
            core_lib: kit.hd_tt_liberty()?,
            pad_inst: plan.pad_inst.clone(),
            from_pin: plan.data_pin.clone(),
            to_pin: plan.pad_pin.clone(),
            edges: plan.edges.clone(),
            in_slew_s,
            load_f,
            digits: 6,
        })
    }
}

/// The pad arc's delay calculation for one edge, as `report_dcalc` printed
/// it. SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct DcalcEdge {
    pub from_edge: Edge,
    pub to_edge: Edge,
    /// the delay table's `input_net_transition`
    pub input_transition_s: f64,
    /// the delay table's `total_output_net_capacitance`
    pub total_cap_f: f64,
    /// `Delay =`: the Liberty table value
    pub liberty_delay_s: f64,
    /// `Slew =`
    pub slew_s: f64,
    /// `Annotated value =`, when an SDF set the delay
    pub annotated_s: Option<f64>,
}

/// A row of a path report for one pin.
#[derive(Debug, Clone, PartialEq)]
pub struct PathRow {
    pub pin: String,
    pub edge: Edge,
    pub cap_f: Option<f64>,
    pub slew_s: f64,
    pub delay_s: f64,
    pub time_s: f64,
}

#[derive(Debug, Clone)]
pub struct RingReport {
    /// the edges timed: the setup's, each with a path and a report_dcalc
    /// block; OpenSTA found no path for the others
    pub edges: Vec<Edge>,
    /// `report_dcalc` before any SDF, by the edge at the pad pin
    pub liberty: BTreeMap<Edge, DcalcEdge>,
    /// `report_dcalc` after the SDF, when one was read
    pub annotated: Option<BTreeMap<Edge, DcalcEdge>>,
    /// rows of the path report of each edge timed: (arc input pin row, arc
    /// output pin row)
    pub paths: BTreeMap<Edge, (PathRow, PathRow)>,
    pub sdf_read: bool,
    pub digits: usize,
    pub raw_log: String,
    pub log_path: PathBuf,
}

impl RingReport {
    /// The pad arc's delay in the path report of `edge` (the edge at the
    /// pad pin; the SDF value when an SDF was read), when that edge was
    /// timed.
    pub fn pad_delay_s(&self, edge: Edge) -> Option<f64> {
        self.paths.get(&edge).map(|(_, row)| row.delay_s)
    }
}

/// Run `tcl/sta_ring.tcl` on the ring: read the core and pad Liberty, the
/// ring netlist, optionally the SDF, and report the pad arc and the paths
/// from `core_in` to `pad` for a rising and a falling input.
pub fn sta_ring(setup: &RingSetup, lib: &Path, ring_v: &Path, sdf: Option<&Path>, run_dir: &Path) -> Result<RingReport> {
    sta_ring_with(&Tools::default(), setup, lib, ring_v, sdf, run_dir)
}

pub fn sta_ring_with(
    tools: &Tools,
    setup: &RingSetup,
    lib: &Path,
    ring_v: &Path,
    sdf: Option<&Path>,
    run_dir: &Path,
) -> Result<RingReport> {
    if setup.edges.is_empty() {
        return Err(err("ring setup: no edge to time"));
    }
    require_file("sta", "core Liberty", &setup.core_lib)?;
    require_file("sta", "pad Liberty", lib)?;
    require_file("sta", "ring netlist", ring_v)?;
    if let Some(s) = sdf {
        require_file("sta", "SDF", s)?;
    }
    let slew_ok = setup.in_slew_s.is_finite() && setup.in_slew_s > 0.0;
    let load_ok = setup.load_f.is_finite() && setup.load_f >= 0.0;
    if !slew_ok || !load_ok || setup.digits < 3 || setup.digits > 9 {
        return Err(err(format!(
            "ring setup: input slew {:e} s, load {:e} F, digits {} (positive slew, non-negative load, 3..9 digits needed)",
            setup.in_slew_s, setup.load_f, setup.digits
        )));
    }
    let script = run_dir.join("sta_ring.tcl");
    crate::error::write(&script, STA_RING_TCL)?;
    let slew = format!("{:.9}", setup.in_slew_s * 1e9);
    let load = format!("{:.9}", setup.load_f * 1e12);
    let digits = setup.digits.to_string();
    let sdf_s = match sdf {
        Some(s) => path_str("sta", s)?.to_string(),
        None => String::new(),
    };
    let env = [
        ("NAPIN_CORE_LIB", path_str("sta", &setup.core_lib)?),
        ("NAPIN_PAD_LIB", path_str("sta", lib)?),
        ("NAPIN_RING_V", path_str("sta", ring_v)?),
        ("NAPIN_SDF", sdf_s.as_str()),
        ("NAPIN_PAD_INST", setup.pad_inst.as_str()),
        ("NAPIN_FROM_PIN", setup.from_pin.as_str()),
        ("NAPIN_TO_PIN", setup.to_pin.as_str()),
        ("NAPIN_IN_SLEW_NS", slew.as_str()),
        ("NAPIN_LOAD_PF", load.as_str()),
        ("NAPIN_DIGITS", digits.as_str()),
    ];
    let label = if sdf.is_some() { "sta_ring_sdf" } else { "sta_ring_lib" };
    let run = tools.run("sta", &["-no_init", "-no_splash", "-exit", "sta_ring.tcl"], run_dir, &env, label)?;
    require_clean(&run)?;
    parse_ring_log(setup, sdf.is_some(), &run.stdout, &run.stdout_path)
}

/// Sections of a script's output: "napin-section: <name>" to the next
/// section or "napin-end" (which must be there). Lines before the first
/// section must be blank.
fn sections<'a>(text: &'a str, log: &Path) -> Result<BTreeMap<String, Vec<(usize, &'a str)>>> {
    let mut out: BTreeMap<String, Vec<(usize, &'a str)>> = BTreeMap::new();
    let mut cur: Option<String> = None;
    let mut ended = false;
    for (i, line) in text.lines().enumerate() {
        let n = i + 1;
        if ended {
            if !line.trim().is_empty() {
                return Err(Error::parse(log, n, format!("text after napin-end: `{line}`")));
            }
        } else if let Some(name) = line.strip_prefix("napin-section: ") {
            if out.contains_key(name) {
                return Err(Error::parse(log, n, format!("section {name} twice")));
            }
            out.insert(name.to_string(), Vec::new());
            cur = Some(name.to_string());
        } else if line == "napin-end" {
            ended = true;
        } else {
            match &cur {
                Some(c) => out.get_mut(c).unwrap().push((n, line)),
                None if line.trim().is_empty() => {}
                None => return Err(Error::parse(log, n, format!("output before the first section: `{line}`"))),
            }
        }
    }
    if !ended {
        return Err(err(format!("no napin-end line: the script stopped early (log {})", log.display())));
    }
    Ok(out)
}

fn section<'a, 'b>(
    secs: &'b BTreeMap<String, Vec<(usize, &'a str)>>,
    name: &str,
    log: &Path,
) -> Result<&'b Vec<(usize, &'a str)>> {
    secs.get(name).ok_or_else(|| err(format!("report section `{name}` missing (log {})", log.display())))
}

fn edge_of(tok: &str) -> Option<Edge> {
    match tok {
        "^" => Some(Edge::Rise),
        "v" => Some(Edge::Fall),
        _ => None,
    }
}

fn num(log: &Path, n: usize, s: &str) -> Result<f64> {
    let v: f64 = s.trim().parse().map_err(|_| Error::parse(log, n, format!("`{s}` is not a number")))?;
    if !v.is_finite() {
        return Err(Error::parse(log, n, format!("`{s}` is not finite")));
    }
    Ok(v)
}

/// `report_units` must give time in ns and capacitance in pF (the script
/// sets them with set_cmd_units); every value below is scaled from these.
fn check_units(lines: &[(usize, &str)], log: &Path) -> Result<()> {
    let mut time = None;
    let mut cap = None;
    for (n, l) in lines {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.as_slice() {
            ["time", u] => time = Some((*n, u.to_string())),
            ["capacitance", u] => cap = Some((*n, u.to_string())),
            [] | [_, _] => {}
            _ => return Err(Error::parse(log, *n, format!("units line `{l}`"))),
        }
    }
    match time {
        Some((_, u)) if u == "1ns" => {}
        Some((n, u)) => return Err(Error::parse(log, n, format!("time unit {u}; napin's script sets 1ns"))),
        None => return Err(err("report_units gave no time unit")),
    }
    match cap {
        Some((_, u)) if u == "1pF" => {}
        Some((n, u)) => return Err(Error::parse(log, n, format!("capacitance unit {u}; napin's script sets 1pF"))),
        None => return Err(err("report_units gave no capacitance unit")),
    }
    Ok(())
}

/// Blocks of `report_dcalc` for the arc `from -> to`, keyed by the edge at
/// `to`. Exactly the blocks of `edges` must be there.
fn parse_dcalc(lines: &[(usize, &str)], from: &str, to: &str, edges: &[Edge], log: &Path) -> Result<BTreeMap<Edge, DcalcEdge>> {
    let mut out = BTreeMap::new();
    let mut cur: Option<(usize, Edge, Edge)> = None;
    let mut tr = None;
    let mut cap = None;
    let mut delay = None;
    let mut slew = None;
    let mut ann = None;
    let header = ["Library:", "Cell:", "Arc sense:", "Arc type:"];
    for &(n, l) in lines {
        let t = l.trim();
        let tok: Vec<&str> = t.split_whitespace().collect();
        if tok.len() == 5 && tok[0] == from && tok[2] == "->" && tok[3] == to {
            if cur.is_some() {
                return Err(Error::parse(log, n, "dcalc block not closed before the next".to_string()));
            }
            let fe = edge_of(tok[1]).ok_or_else(|| Error::parse(log, n, format!("edge `{}`", tok[1])))?;
            let te = edge_of(tok[4]).ok_or_else(|| Error::parse(log, n, format!("edge `{}`", tok[4])))?;
            cur = Some((n, fe, te));
            tr = None;
            cap = None;
            delay = None;
            slew = None;
            ann = None;
        } else if t.starts_with(".....") {
            let (n0, fe, te) = cur.take().ok_or_else(|| Error::parse(log, n, "dcalc block end without a start".to_string()))?;
            let need = |v: Option<f64>, what: &str| v.ok_or_else(|| Error::parse(log, n0, format!("dcalc block {from} -> {to} has no {what}")));
            let e = DcalcEdge {
                from_edge: fe,
                to_edge: te,
                input_transition_s: need(tr, "input_net_transition")? * 1e-9,
                total_cap_f: need(cap, "total_output_net_capacitance")? * 1e-12,
                liberty_delay_s: need(delay, "Delay")? * 1e-9,
                slew_s: need(slew, "Slew")? * 1e-9,
                annotated_s: ann.map(|v: f64| v * 1e-9),
            };
            if out.insert(te, e).is_some() {
                return Err(Error::parse(log, n0, format!("two dcalc blocks for the same edge at {to}")));
            }
        } else if cur.is_none() {
            if !t.is_empty() && !header.iter().any(|h| t.starts_with(h)) {
                return Err(Error::parse(log, n, format!("unexpected dcalc line `{t}`")));
            }
        } else if let Some(i) = t.find("input_net_transition = ") {
            if tr.is_none() {
                tr = Some(num(log, n, &t[i + "input_net_transition = ".len()..])?);
            }
        } else if let Some(i) = t.find("total_output_net_capacitance = ") {
            if cap.is_none() {
                cap = Some(num(log, n, &t[i + "total_output_net_capacitance = ".len()..])?);
            }
        } else if let Some(v) = t.strip_prefix("Delay = ") {
            if delay.replace(num(log, n, v)?).is_some() {
                return Err(Error::parse(log, n, "two Delay lines in one block".to_string()));
            }
        } else if let Some(v) = t.strip_prefix("Slew = ") {
            if slew.replace(num(log, n, v)?).is_some() {
                return Err(Error::parse(log, n, "two Slew lines in one block".to_string()));
            }
        } else if let Some(v) = t.strip_prefix("Annotated value = ") {
            if ann.replace(num(log, n, v)?).is_some() {
                return Err(Error::parse(log, n, "two Annotated lines in one block".to_string()));
            }
        } else if t.is_empty()
            || t.starts_with("P = ")
            || t.starts_with("Table value = ")
            || t.starts_with("PVT scale factor = ")
            || t.starts_with("Driver waveform slew = ")
            || is_table_line(t)
        {
            // table print-out and scale lines: the values used are the
            // labelled ones above
        } else {
            return Err(Error::parse(log, n, format!("unexpected dcalc line `{t}`")));
        }
    }
    if let Some((n0, _, _)) = cur {
        return Err(Error::parse(log, n0, "dcalc block not closed".to_string()));
    }
    for e in edges {
        if !out.contains_key(e) {
            return Err(err(format!("report_dcalc gave no {} block for {from} -> {to}, an edge the pad's library holds (log {})", edge_name(*e), log.display())));
        }
    }
    if let Some(e) = out.keys().find(|e| !edges.contains(e)) {
        return Err(err(format!(
            "report_dcalc gave a {} block for {from} -> {to}, an edge the pad's library does not hold (log {})",
            edge_name(*e),
            log.display()
        )));
    }
    Ok(out)
}

/// A line of report_dcalc's table print-out: `| 1.0 2.0` (axis values),
/// `v ------` (rule) or `0.01 | 1.5 1.6` (a row).
fn is_table_line(t: &str) -> bool {
    let all_nums = |s: &str| {
        let v: Vec<&str> = s.split_whitespace().collect();
        !v.is_empty() && v.iter().all(|x| x.parse::<f64>().is_ok())
    };
    if let Some(rest) = t.strip_prefix('|') {
        return all_nums(rest);
    }
    if let Some(rest) = t.strip_prefix("v ") {
        let r = rest.trim();
        return !r.is_empty() && r.chars().all(|c| c == '-');
    }
    match t.split_once(" | ") {
        Some((a, b)) => a.trim().parse::<f64>().is_ok() && all_nums(b),
        None => false,
    }
}

/// The two rows of a `report_checks` path for the arc's pins. The path must
/// start at `core_in` and end at `pad`.
fn parse_path(lines: &[(usize, &str)], from: &str, to: &str, log: &Path) -> Result<(PathRow, PathRow)> {
    let text: Vec<&str> = lines.iter().map(|(_, l)| *l).collect();
    if text.iter().any(|l| l.trim() == "No paths found.") {
        return Err(err(format!("report_checks found no path from core_in to pad (log {})", log.display())));
    }
    let start = text.iter().any(|l| l.trim_start().starts_with("Startpoint: core_in "));
    let end = text.iter().any(|l| l.trim_start().starts_with("Endpoint: pad "));
    if !start || !end {
        return Err(err(format!("path report lacks Startpoint core_in / Endpoint pad (log {})", log.display())));
    }
    // the arc's input pin row has slew, delay and time; the output (driver)
    // pin row has the net's capacitance in front of them
    let row = |pin: &str, with_cap: bool| -> Result<PathRow> {
        let mut found = None;
        for &(n, l) in lines {
            let tok: Vec<&str> = l.split_whitespace().collect();
            let Some(k) = tok.iter().position(|t| *t == pin) else { continue };
            if found.is_some() {
                return Err(Error::parse(log, n, format!("{pin} twice in one path")));
            }
            if k == 0 || tok.len() != k + 2 || !tok[k + 1].starts_with('(') {
                return Err(Error::parse(log, n, format!("path row `{}`", l.trim())));
            }
            let edge = edge_of(tok[k - 1]).ok_or_else(|| Error::parse(log, n, format!("edge in `{}`", l.trim())))?;
            let nums: Vec<f64> = tok[..k - 1].iter().map(|s| num(log, n, s)).collect::<Result<_>>()?;
            let (cap, rest) = match (nums.len(), with_cap) {
                (4, true) => (Some(nums[0] * 1e-12), &nums[1..]),
                (3, false) => (None, &nums[..]),
                (k, _) => {
                    return Err(Error::parse(
                        log,
                        n,
                        format!("path row `{}`: {k} values, {} expected", l.trim(), if with_cap { 4 } else { 3 }),
                    ))
                }
            };
            found = Some(PathRow {
                pin: pin.to_string(),
                edge,
                cap_f: cap,
                slew_s: rest[0] * 1e-9,
                delay_s: rest[1] * 1e-9,
                time_s: rest[2] * 1e-9,
            });
        }
        found.ok_or_else(|| err(format!("path report has no row for {pin} (log {})", log.display())))
    };
    Ok((row(from, false)?, row(to, true)?))
}

/// Parse the output of `tcl/sta_ring.tcl` (`log` names it in errors). Every
/// section the run must print (with `sdf`: also `annotated` and
/// `dcalc-sdf`) must be there and parse; each edge of `setup.edges` must
/// have its report_dcalc block and its path, and the path report's pad
/// delay must agree with report_dcalc's; an edge the pad's arc does not
/// hold must have neither (OpenSTA has no arc for it: "No paths found.").
pub fn parse_ring_log(setup: &RingSetup, sdf: bool, text: &str, log: &Path) -> Result<RingReport> {
    let from = format!("{}/{}", setup.pad_inst, setup.from_pin);
    let to = format!("{}/{}", setup.pad_inst, setup.to_pin);
    let secs = sections(text, log)?;
    let mut expected = vec!["units", "dcalc-liberty", "path-rise", "path-fall"];
    if sdf {
        expected.extend(["annotated", "dcalc-sdf"]);
    }
    for name in secs.keys() {
        if !expected.contains(&name.as_str()) {
            return Err(err(format!("unexpected report section `{name}` (log {})", log.display())));
        }
    }
    check_units(section(&secs, "units", log)?, log)?;
    let liberty = parse_dcalc(section(&secs, "dcalc-liberty", log)?, &setup.from_pin, &setup.to_pin, &setup.edges, log)?;
    if liberty.values().any(|e| e.annotated_s.is_some()) {
        return Err(err("an annotated value before any SDF was read"));
    }
    let annotated = if sdf {
        let lines = section(&secs, "annotated", log)?;
        let hit = lines.iter().any(|(_, l)| {
            let t: Vec<&str> = l.split_whitespace().collect();
            t.len() >= 4 && t[0] == "delay" && t[1] == from && t[2] == "->" && t[3] == to
        });
        if !hit {
            return Err(err(format!("the SDF annotated no delay on {from} -> {to} (log {})", log.display())));
        }
        let a = parse_dcalc(section(&secs, "dcalc-sdf", log)?, &setup.from_pin, &setup.to_pin, &setup.edges, log)?;
        if a.values().any(|e| e.annotated_s.is_none()) {
            return Err(err(format!("report_dcalc after the SDF shows an edge of {from} -> {to} without an annotated value")));
        }
        Some(a)
    } else {
        None
    };
    let mut paths = BTreeMap::new();
    for name in ["path-rise", "path-fall"] {
        let lines = section(&secs, name, log)?;
        if lines.iter().any(|(_, l)| l.trim() == "No paths found.") {
            // no path for this input edge: right only for an edge the pad's
            // arc does not hold, checked below
            if let Some((n, l)) = lines.iter().find(|(_, l)| !l.trim().is_empty() && l.trim() != "No paths found.") {
                return Err(Error::parse(log, *n, format!("{name}: `{}` beside \"No paths found.\"", l.trim())));
            }
            continue;
        }
        let (a, b) = parse_path(lines, &from, &to, log)?;
        if paths.insert(b.edge, (a, b)).is_some() {
            return Err(err(format!("both path reports end with the same edge at {to}")));
        }
    }
    for e in [Edge::Rise, Edge::Fall] {
        match (setup.edges.contains(&e), paths.contains_key(&e)) {
            (true, false) => {
                return Err(err(format!(
                    "report_checks found no path from core_in to pad for the {} edge at {to}, which the pad's library holds (log {})",
                    edge_name(e),
                    log.display()
                )))
            }
            (false, true) => {
                return Err(err(format!(
                    "report_checks found a path from core_in to pad for the {} edge at {to}, which the pad's library does not hold (log {})",
                    edge_name(e),
                    log.display()
                )))
            }
            _ => {}
        }
    }
    // The path's pad delay must be the arc's delay as report_dcalc gave it.
    let half = 0.5 * 10f64.powi(-(setup.digits as i32)) * 1e-9;
    for (e, (_, row)) in &paths {
        let d = match &annotated {
            Some(a) => a[e].annotated_s.unwrap(),
            None => liberty[e].liberty_delay_s,
        };
        if (row.delay_s - d).abs() > 2.0 * half {
            return Err(err(format!(
                "{e:?} at {to}: path report {:e} s but report_dcalc {:e} s (log {})",
                row.delay_s,
                d,
                log.display()
            )));
        }
    }
    Ok(RingReport {
        edges: setup.edges.clone(),
        liberty,
        annotated,
        paths,
        sdf_read: sdf,
        digits: setup.digits,
        raw_log: text.to_string(),
        log_path: log.to_path_buf(),
    })
}

/// The delays napin writes into the ring's SDF: the arc's tables read at
/// the transition and total capacitance OpenSTA computed in the ring
/// (`report` from a run without SDF), for each edge timed.
pub fn ring_delays(cell: &CellModel, arc_index: usize, report: &RingReport) -> Result<RingDelays> {
    // each edge at its own load: OpenSTA adds the pad pin's own
    // rise_capacitance or fall_capacitance to the external load
    let points: BTreeMap<Edge, (f64, f64)> = report.liberty.iter().map(|(e, d)| (*e, (d.input_transition_s, d.total_cap_f))).collect();
    RingDelays::from_tables(cell, arc_index, &points)
}

/// One edge of a verdict.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeVerdict {
    pub edge: Edge,
    pub got_s: f64,
    pub want_s: f64,
    pub tol_s: f64,
    pub pass: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub what: String,
    pub edges: Vec<EdgeVerdict>,
}

impl Verdict {
    pub fn pass(&self) -> bool {
        !self.edges.is_empty() && self.edges.iter().all(|e| e.pass)
    }

    /// Ok when every edge passes; otherwise an error naming each miss.
    pub fn require(&self) -> Result<()> {
        if self.pass() {
            return Ok(());
        }
        let misses: Vec<String> = self
            .edges
            .iter()
            .filter(|e| !e.pass)
            .map(|e| format!("{:?}: got {:.6} ns, want {:.6} ns (tolerance {:.6} ns)", e.edge, e.got_s * 1e9, e.want_s * 1e9, e.tol_s * 1e9))
            .collect();
        Err(Error::Check { check: self.what.clone(), msg: misses.join("; ") })
    }
}

fn edge_verdict(edge: Edge, got: f64, want: f64, tol: f64) -> EdgeVerdict {
    EdgeVerdict { edge, got_s: got, want_s: want, tol_s: tol, pass: got.is_finite() && (got - want).abs() <= tol }
}

/// The edges of a report and of the delays expected must be the same.
fn same_edges(report: &RingReport, expected: &RingDelays) -> Result<()> {
    let want: Vec<Edge> = expected.edges.keys().copied().collect();
    if report.edges != want {
        return Err(err(format!(
            "the ring report timed the {} edge(s), the delays expected are for the {} edge(s)",
            names(&report.edges),
            names(&want)
        )));
    }
    Ok(())
}

/// The SDF verdict: the pad delay OpenSTA reports in the ring after reading
/// the SDF equals `expected` (what napin wrote into the SDF) to the SDF's
/// printed precision, for each edge timed separately. The tolerance is
/// half a unit of the SDF's last decimal, plus half a unit of the report's
/// last digit, plus OpenSTA's single-precision storage of the value.
pub fn sdf_verdict(report: &RingReport, expected: &RingDelays, sdf_decimals: usize) -> Result<Verdict> {
    if !report.sdf_read {
        return Err(err("the ring report was made without an SDF"));
    }
    same_edges(report, expected)?;
    let tol = |v: f64| {
        0.5 * 10f64.powi(-(sdf_decimals as i32)) * 1e-9 + 0.5 * 10f64.powi(-(report.digits as i32)) * 1e-9 + v.abs() * f32::EPSILON as f64
    };
    Ok(Verdict {
        what: "sta-sdf".into(),
        edges: expected
            .edges
            .iter()
            .map(|(e, d)| edge_verdict(*e, report.pad_delay_s(*e).unwrap_or(f64::NAN), d.delay_s, tol(d.delay_s)))
            .collect(),
    })
}

/// The Liberty verdict: OpenSTA's table value for the pad arc (before any
/// SDF) equals `cell`'s own table interpolated at the transition and load
/// OpenSTA reports, within `tol_s`, for each edge timed.
pub fn liberty_verdict(report: &RingReport, cell: &CellModel, arc_index: usize, tol_s: f64) -> Result<Verdict> {
    let d = ring_delays(cell, arc_index, report)?;
    same_edges(report, &d)?;
    Ok(Verdict {
        what: "sta-liberty".into(),
        edges: d.edges.iter().map(|(e, want)| edge_verdict(*e, report.liberty[e].liberty_delay_s, want.delay_s, tol_s)).collect(),
    })
}

/// Everything the ring check made and found.
#[derive(Debug, Clone)]
pub struct RingCheck {
    pub ring_v: PathBuf,
    pub sdf: PathBuf,
    /// the delays written into the SDF, one per edge the arc holds
    pub delays: RingDelays,
    /// OpenSTA on the ring from the Liberty alone, then with the SDF
    pub liberty_report: RingReport,
    pub sdf_report: RingReport,
    pub liberty_verdict: Verdict,
    pub sdf_verdict: Verdict,
}

impl RingCheck {
    /// Ok when both verdicts pass.
    pub fn require(&self) -> Result<()> {
        self.liberty_verdict.require()?;
        self.sdf_verdict.require()
    }
}

/// The whole ring check for arc `arc_index` of `cell`, whose Liberty is
/// `pad_lib`: write `ring.v` (the arc's condition and `static_ties` tied),
/// time it from the Liberty alone, read the arc's tables at the transition
/// and load OpenSTA computed, write `ring.sdf` with those delays, time the
/// ring again with it, and judge both runs (`liberty_verdict` within
/// `lib_tol_s`, `sdf_verdict` to the SDF's precision). Only the edges the
/// arc holds both tables of are timed (an arc left with one edge's pair by
/// the release); OpenSTA must find no path for the other. An arc with a
/// delay table without its transition table is refused before OpenSTA
/// runs ([`crate::verilog::arc_edges`]).
#[allow(clippy::too_many_arguments)]
pub fn ring_check(
    tools: &Tools,
    kit: &Kit,
    cell: &CellModel,
    arc_index: usize,
    pad_lib: &Path,
    static_ties: &[crate::verilog::Literal],
    in_slew_s: f64,
    load_f: f64,
    lib_tol_s: f64,
    run_dir: &Path,
) -> Result<RingCheck> {
    let plan = RingPlan::for_arc(cell, arc_index, static_ties)?;
    let ring_v = run_dir.join("ring.v");
    crate::error::write(&ring_v, &crate::verilog::write_ring(&plan))?;
    let setup = RingSetup::for_plan(&plan, kit, in_slew_s, load_f)?;
    let liberty_report = sta_ring_with(tools, &setup, pad_lib, &ring_v, None, run_dir)?;
    let delays = ring_delays(cell, arc_index, &liberty_report)?;
    let sdf = run_dir.join("ring.sdf");
    crate::error::write(&sdf, &crate::sdf::write_ring_sdf(cell, &plan.pad_inst, &delays, "napin_ring")?)?;
    let sdf_report = sta_ring_with(tools, &setup, pad_lib, &ring_v, Some(&sdf), run_dir)?;
    let lv = liberty_verdict(&liberty_report, cell, arc_index, lib_tol_s)?;
    let sv = sdf_verdict(&sdf_report, &delays, crate::sdf::SDF_DECIMALS)?;
    Ok(RingCheck { ring_v, sdf, delays, liberty_report, sdf_report, liberty_verdict: lv, sdf_verdict: sv })
}
