//! Icarus Verilog check: napin's pad model with its `specify` block is
//! simulated with `iverilog -gspecify` / `vvp`; a testbench holds the pad's
//! mode pins at the arc's condition, toggles the arc's input up and down,
//! and prints `$realtime` at every edge of the input and the output. The
//! delays read back are compared with the Liberty values (the arc's tables
//! interpolated at the same transition and load) within 1 ps, the bound of
//! the specification (napin: pad datasheets and pin models for
//! sky130_fd_io, section "Proof": Icarus with -gspecify reproduces the
//! Liberty OUT-to-PAD delay at one load within 1 ps).
//!
//! The same model is then run through the functions check
//! (`icarus_functions`): every combination of the pins the arc's condition,
//! the three_state and the pin functions read, each held longer than the
//! delays, and every output and inout level compared with what the cell's
//! Liberty functions give (napin's model adds one rule to them: the arc's
//! pin drives x in the enabled states with no measured arc).
use super::sta::{EdgeVerdict, Verdict};
use super::{problem_lines, Tools};
use crate::error::{Error, Result};
use crate::model::{CellModel, Edge};
use crate::verilog::{arc_literals, write_pad_model, Level, Literal, ModelLogic, SpecifyDelays};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// The specification's bound on |Icarus - Liberty|, per edge.
pub const ICARUS_TOL_S: f64 = 1e-12;

fn err(msg: impl Into<String>) -> Error {
    Error::Check { check: "icarus".into(), msg: msg.into() }
}

#[derive(Debug, Clone)]
pub struct IcarusReport {
    /// output rising / falling delay measured in the simulation
    pub rise_s: f64,
    pub fall_s: f64,
    pub model: PathBuf,
    pub testbench: PathBuf,
    pub raw_log: String,
    pub log_path: PathBuf,
    /// the functions check, when it was run (`icarus_specify`)
    pub functions: Option<FunctionsReport>,
}

/// Write the model and testbench into `run_dir`, compile, simulate and
/// read the two delays back.
pub fn icarus_specify(cell: &CellModel, delays: &SpecifyDelays, run_dir: &Path) -> Result<IcarusReport> {
    icarus_specify_with(&Tools::default(), cell, delays, run_dir)
}

/// `icarus_specify` with a given model text (to check a model that was not
/// written from `delays`, e.g. a planted fault) and given tools.
pub fn icarus_run_model(
    tools: &Tools,
    cell: &CellModel,
    delays: &SpecifyDelays,
    model_text: &str,
    run_dir: &Path,
) -> Result<IcarusReport> {
    let arc = delays.find_arc(cell)?;
    let model = run_dir.join("pad_model.v");
    let tb = run_dir.join("napin_tb.v");
    crate::error::write(&model, model_text)?;
    let period_ns = period_ns(delays);
    crate::error::write(&tb, &testbench(cell, delays, period_ns)?)?;
    let sim = run_dir.join("napin_tb.vvp");
    if sim.exists() {
        std::fs::remove_file(&sim).map_err(|e| Error::io(&sim, e))?;
    }
    let comp = tools.run("iverilog", &["-gspecify", "-g2005", "-o", "napin_tb.vvp", "pad_model.v", "napin_tb.v"], run_dir, &[], "iverilog")?;
    comp.require_success()?;
    let out = comp.all_output();
    if !out.trim().is_empty() {
        return Err(err(format!("iverilog printed (log {}): {}", comp.stdout_path.display(), out.trim())));
    }
    let run = tools.run("vvp", &["-n", "napin_tb.vvp"], run_dir, &[], "vvp")?;
    run.require_success()?;
    let problems = problem_lines(&run.all_output());
    if !problems.is_empty() || !run.stderr.trim().is_empty() {
        return Err(err(format!("vvp reported (log {}): {} {}", run.stdout_path.display(), problems.join(" | "), run.stderr.trim())));
    }
    let (rise, fall) = parse_vvp(&run.stdout, &run.stdout_path, &arc.related_pin, &arc.pin, period_ns)?;
    Ok(IcarusReport { rise_s: rise, fall_s: fall, model, testbench: tb, raw_log: run.stdout, log_path: run.stdout_path, functions: None })
}

/// The written model's delay run (`icarus_run_model`), then its functions
/// check (`icarus_functions`) in the same folder; a model that does not
/// follow the cell's Liberty functions is an error.
pub fn icarus_specify_with(tools: &Tools, cell: &CellModel, delays: &SpecifyDelays, run_dir: &Path) -> Result<IcarusReport> {
    let text = write_pad_model(cell, delays)?;
    let mut rep = icarus_run_model(tools, cell, delays, &text, run_dir)?;
    let f = icarus_functions(tools, cell, delays, &text, run_dir)?;
    f.require()?;
    rep.functions = Some(f);
    Ok(rep)
}

/// How long the testbenches hold each input level: ten times the longer
/// delay, in whole ns, plus 10 ns.
fn period_ns(delays: &SpecifyDelays) -> f64 {
    10.0 * (delays.rise_s.max(delays.fall_s) * 1e9).ceil() + 10.0
}

/// The testbench: every input of the cell is a reg (the arc's condition
/// pins at their stated values, the others at 0), every other port a wire.
/// The arc's input rises at one period and falls at two; the run ends at
/// three.
fn testbench(cell: &CellModel, delays: &SpecifyDelays, period_ns: f64) -> Result<String> {
    let arc = delays.find_arc(cell)?;
    let lits = arc_literals(arc)?;
    let level = |sig: &str| lits.iter().find(|l| l.signal == sig).map(|l| l.value as u8).unwrap_or(0);
    let mut t = String::new();
    let _ = writeln!(t, "// napin testbench for {} -> {} of {}, written by napin", arc.related_pin, arc.pin, cell.name);
    let _ = writeln!(t, "`timescale 1ns/1fs");
    let _ = writeln!(t, "module napin_tb;");
    let _ = writeln!(t, "  // the arc's condition pins at its stated values; every other input at 0");
    let _ = writeln!(t, "  // (in napin's model the arc's pin reads only its function's, three_state's");
    let _ = writeln!(t, "  // and the arc condition's pins)");
    let mut conns = Vec::new();
    for p in &cell.pins {
        if p.direction == "input" {
            let v = if p.name == arc.related_pin { 0 } else { level(&p.name) };
            let _ = writeln!(t, "  reg {} = 1'b{v};", p.name);
        } else {
            let _ = writeln!(t, "  wire {};", p.name);
        }
        conns.push(format!(".{0}({0})", p.name));
    }
    for b in &cell.buses {
        let (hi, lo) = (b.bit_from.max(b.bit_to), b.bit_from.min(b.bit_to));
        if b.direction == "input" {
            let bits: String = (lo..=hi).rev().map(|i| if level(&format!("{}[{i}]", b.name)) == 1 { '1' } else { '0' }).collect();
            let _ = writeln!(t, "  reg [{}:{}] {} = {}'b{bits};", b.bit_from, b.bit_to, b.name, hi - lo + 1);
        } else {
            let _ = writeln!(t, "  wire [{}:{}] {};", b.bit_from, b.bit_to, b.name);
        }
        conns.push(format!(".{0}({0})", b.name));
    }
    for pg in &cell.pg_pins {
        let _ = writeln!(t, "  wire {};", pg.name);
        conns.push(format!(".{0}({0})", pg.name));
    }
    let _ = writeln!(t, "  {} dut ({});", cell.name, conns.join(", "));
    let (i, o) = (&arc.related_pin, &arc.pin);
    let _ = writeln!(t, "  always @({i}) $display(\"napin-edge {i} %b %.6f\", {i}, $realtime);");
    let _ = writeln!(t, "  always @({o}) $display(\"napin-edge {o} %b %.6f\", {o}, $realtime);");
    let _ = writeln!(t, "  initial begin");
    let _ = writeln!(t, "    #{period_ns:.1} {i} = 1'b1;");
    let _ = writeln!(t, "    #{period_ns:.1} {i} = 1'b0;");
    let _ = writeln!(t, "    #{period_ns:.1} $display(\"napin-end\");");
    let _ = writeln!(t, "    $finish;");
    let _ = writeln!(t, "  end");
    let _ = writeln!(t, "endmodule");
    Ok(t)
}

/// The lines vvp printed before `napin-end`, each with its line number,
/// as printed and split at blanks. After `napin-end` only vvp's `$finish called` line
/// and blank lines may follow; a missing `napin-end` is an error.
fn vvp_lines<'a>(text: &'a str, log: &Path) -> Result<Vec<(usize, &'a str, Vec<&'a str>)>> {
    let mut out = Vec::new();
    let mut ended = false;
    for (k, line) in text.lines().enumerate() {
        let n = k + 1;
        if ended {
            if line.contains("$finish called at") || line.trim().is_empty() {
                continue;
            }
            return Err(Error::parse(log, n, format!("text after napin-end: `{line}`")));
        }
        if line == "napin-end" {
            ended = true;
            continue;
        }
        out.push((n, line, line.split_whitespace().collect()));
    }
    if !ended {
        return Err(err(format!("no napin-end line in vvp's output (log {})", log.display())));
    }
    Ok(out)
}

/// A time printed by the testbench: ns with exactly 6 decimals.
fn vvp_time(t: &str, log: &Path, n: usize) -> Result<f64> {
    if t.split_once('.').map(|(_, f)| f.len()) != Some(6) {
        return Err(Error::parse(log, n, format!("time `{t}` is not printed with 6 decimals")));
    }
    let v: f64 = t.parse().map_err(|_| Error::parse(log, n, format!("time `{t}`")))?;
    if !v.is_finite() {
        return Err(Error::parse(log, n, format!("time `{t}`")));
    }
    Ok(v)
}

/// Read the delays from vvp's output: lines `napin-edge <sig> <value>
/// <ns>`, then `napin-end` and vvp's `$finish called` line. From one period
/// on, the events must be exactly: input 1, output 1, input 0, output 0.
/// Anything else (a missing or extra edge, an x or z, an unknown line) is
/// an error.
pub fn parse_vvp(text: &str, log: &Path, input: &str, output: &str, period_ns: f64) -> Result<(f64, f64)> {
    let mut events = Vec::new();
    for (n, line, tok) in vvp_lines(text, log)? {
        if tok.len() != 4 || tok[0] != "napin-edge" {
            return Err(Error::parse(log, n, format!("unexpected line `{line}`")));
        }
        if tok[1] != input && tok[1] != output {
            return Err(Error::parse(log, n, format!("edge of unknown signal `{}`", tok[1])));
        }
        let t = vvp_time(tok[3], log, n)?;
        events.push((n, tok[1].to_string(), tok[2].to_string(), t));
    }
    let late: Vec<&(usize, String, String, f64)> = events.iter().filter(|e| e.3 >= period_ns - 1e-9).collect();
    let want = [(input, "1"), (output, "1"), (input, "0"), (output, "0")];
    if late.len() != want.len() || late.iter().zip(want.iter()).any(|(e, w)| e.1 != w.0 || e.2 != w.1) {
        let got: Vec<String> = late.iter().map(|e| format!("{}={}@{}", e.1, e.2, e.3)).collect();
        return Err(err(format!(
            "events from {period_ns} ns on are [{}]; expected {input}=1, {output}=1, {input}=0, {output}=0 (log {})",
            got.join(", "),
            log.display()
        )));
    }
    let rise_ns = late[1].3 - late[0].3;
    let fall_ns = late[3].3 - late[2].3;
    if rise_ns < 0.0 || fall_ns < 0.0 {
        return Err(err("an output edge before its input edge"));
    }
    Ok((rise_ns * 1e-9, fall_ns * 1e-9))
}

/// |Icarus - Liberty| <= 1 ps for rise and for fall, the Liberty values
/// being `cell`'s tables at the transitions and load `delays` states.
pub fn icarus_verdict(report: &IcarusReport, cell: &CellModel, delays: &SpecifyDelays) -> Result<Verdict> {
    let (lr, lf) = delays.liberty_values(cell)?;
    let v = |edge: Edge, got: f64, want: f64| EdgeVerdict {
        edge,
        got_s: got,
        want_s: want,
        tol_s: ICARUS_TOL_S,
        pass: got.is_finite() && (got - want).abs() <= ICARUS_TOL_S,
    };
    Ok(Verdict { what: "icarus".into(), edges: vec![v(Edge::Rise, report.rise_s, lr), v(Edge::Fall, report.fall_s, lf)] })
}

/// One state of a scripted run of a pad model (`icarus_states`).
#[derive(Debug, Clone, PartialEq)]
pub struct TbState {
    /// what the state is, for reports
    pub label: String,
    /// inputs (scalar pins and bus bits) and their levels during the
    /// state; every input not named is 0
    pub inputs: Vec<Literal>,
    /// inout pins the testbench drives during the state, and the levels;
    /// every inout not named is released ('bz) by the testbench
    pub drive: Vec<Literal>,
}

impl TbState {
    pub fn new(label: &str, inputs: &[(&str, bool)], drive: &[(&str, bool)]) -> TbState {
        let lits = |v: &[(&str, bool)]| v.iter().map(|(s, b)| Literal { signal: s.to_string(), value: *b }).collect();
        TbState { label: label.to_string(), inputs: lits(inputs), drive: lits(drive) }
    }
}

/// What a scripted run printed, read back.
#[derive(Debug, Clone)]
pub struct StatesRun {
    /// the pins watched: every scalar output and inout of the cell
    pub watched: Vec<String>,
    /// every change of a watched pin: (pin, level, time in ns)
    pub edges: Vec<(String, Level, f64)>,
    /// the watched pins' levels at the end of each state
    pub levels: Vec<BTreeMap<String, Level>>,
    /// state k holds from `start_ns(k)` for `hold_ns`
    pub hold_ns: f64,
    pub testbench: PathBuf,
    pub raw_log: String,
    pub log_path: PathBuf,
}

impl StatesRun {
    /// When state `k` begins (the testbench waits one hold before state 0).
    pub fn start_ns(&self, k: usize) -> f64 {
        (k as f64 + 1.0) * self.hold_ns
    }

    /// The changes of `pin` from the start of state `k` to its end.
    pub fn edges_in(&self, k: usize, pin: &str) -> Vec<(Level, f64)> {
        let (a, b) = (self.start_ns(k), self.start_ns(k + 1));
        self.edges.iter().filter(|e| e.0 == pin && e.2 >= a - 1e-9 && e.2 < b - 1e-9).map(|e| (e.1, e.2)).collect()
    }

    /// The level of `pin` at the end of state `k`.
    pub fn level(&self, k: usize, pin: &str) -> Level {
        self.levels[k][pin]
    }
}

fn is_input(cell: &CellModel, signal: &str) -> bool {
    cell.signal_pins().any(|p| p.name == signal && p.direction == "input")
}

/// Simulate `model_text` (a model of `cell`) with `iverilog -gspecify` and
/// `vvp` through `states`, each held for `hold_ns`, and read back every
/// change of the cell's scalar outputs and inouts and their levels at the
/// end of each state. Files: `states_model.v`, `states_tb.v`, logs
/// `vvp_states.stdout` in `run_dir`. A state naming a pin that is not an
/// input (or, for `drive`, not an inout) is an error, as is any line of
/// vvp's output the reader does not expect.
pub fn icarus_states(
    tools: &Tools,
    cell: &CellModel,
    model_text: &str,
    states: &[TbState],
    hold_ns: f64,
    run_dir: &Path,
) -> Result<StatesRun> {
    if states.is_empty() {
        return Err(err("no state to simulate"));
    }
    if !hold_ns.is_finite() || hold_ns < 1.0 {
        return Err(err(format!("hold of {hold_ns} ns: at least 1 ns needed")));
    }
    let watched: Vec<String> =
        cell.pins.iter().filter(|p| p.direction == "output" || p.direction == "inout").map(|p| p.name.clone()).collect();
    let inouts: Vec<&str> = cell.pins.iter().filter(|p| p.direction == "inout").map(|p| p.name.as_str()).collect();
    let inputs: Vec<String> = cell.signal_pins().filter(|p| p.direction == "input").map(|p| p.name.clone()).collect();
    for s in states {
        if s.label.contains(['\n', '\r']) {
            return Err(err(format!("state label {:?} holds a line break", s.label)));
        }
        for l in &s.inputs {
            if !is_input(cell, &l.signal) {
                return Err(err(format!("state `{}`: {} is not an input of {}", s.label, l.signal, cell.name)));
            }
        }
        for l in &s.drive {
            if !inouts.contains(&l.signal.as_str()) {
                return Err(err(format!("state `{}`: {} is not a scalar inout of {}", s.label, l.signal, cell.name)));
            }
        }
    }
    let model = run_dir.join("states_model.v");
    let tb_path = run_dir.join("states_tb.v");
    crate::error::write(&model, model_text)?;
    let mut t = String::new();
    let _ = writeln!(t, "// napin scripted testbench for {}, written by napin", cell.name);
    let _ = writeln!(t, "`timescale 1ns/1fs");
    let _ = writeln!(t, "module napin_states_tb;");
    let mut conns = Vec::new();
    for p in &cell.pins {
        match p.direction.as_str() {
            "input" => {
                let _ = writeln!(t, "  reg {} = 1'b0;", p.name);
            }
            "inout" => {
                let _ = writeln!(t, "  wire {0};\n  reg napin_drv_{0} = 1'bz;\n  assign {0} = napin_drv_{0};", p.name);
            }
            _ => {
                let _ = writeln!(t, "  wire {};", p.name);
            }
        }
        conns.push(format!(".{0}({0})", p.name));
    }
    for b in &cell.buses {
        let width = (b.bit_from - b.bit_to).unsigned_abs() + 1;
        if b.direction == "input" {
            let _ = writeln!(t, "  reg [{}:{}] {} = {width}'b0;", b.bit_from, b.bit_to, b.name);
        } else {
            let _ = writeln!(t, "  wire [{}:{}] {};", b.bit_from, b.bit_to, b.name);
        }
        conns.push(format!(".{0}({0})", b.name));
    }
    for pg in &cell.pg_pins {
        let _ = writeln!(t, "  wire {};", pg.name);
        conns.push(format!(".{0}({0})", pg.name));
    }
    let _ = writeln!(t, "  {} dut ({});", cell.name, conns.join(", "));
    for w in &watched {
        let _ = writeln!(t, "  always @({w}) $display(\"napin-edge {w} %b %.6f\", {w}, $realtime);");
    }
    let _ = writeln!(t, "  initial begin");
    let _ = writeln!(t, "    #{hold_ns:.1};");
    for (k, s) in states.iter().enumerate() {
        let _ = writeln!(t, "    // state {k}: {}", s.label);
        for i in &inputs {
            let v = s.inputs.iter().find(|l| &l.signal == i).map(|l| l.value as u8).unwrap_or(0);
            let _ = writeln!(t, "    {i} = 1'b{v};");
        }
        for io in &inouts {
            let v = match s.drive.iter().find(|l| l.signal == *io) {
                Some(l) => format!("1'b{}", l.value as u8),
                None => "1'bz".into(),
            };
            let _ = writeln!(t, "    napin_drv_{io} = {v};");
        }
        let _ = writeln!(t, "    #{hold_ns:.1};");
        for w in &watched {
            let _ = writeln!(t, "    $display(\"napin-level {k} {w} %b\", {w});");
        }
    }
    let _ = writeln!(t, "    $display(\"napin-end\");");
    let _ = writeln!(t, "    $finish;");
    let _ = writeln!(t, "  end");
    let _ = writeln!(t, "endmodule");
    crate::error::write(&tb_path, &t)?;
    let sim = run_dir.join("states_tb.vvp");
    if sim.exists() {
        std::fs::remove_file(&sim).map_err(|e| Error::io(&sim, e))?;
    }
    let comp = tools.run(
        "iverilog",
        &["-gspecify", "-g2005", "-o", "states_tb.vvp", "states_model.v", "states_tb.v"],
        run_dir,
        &[],
        "iverilog_states",
    )?;
    comp.require_success()?;
    if !comp.all_output().trim().is_empty() {
        return Err(err(format!("iverilog printed (log {}): {}", comp.stdout_path.display(), comp.all_output().trim())));
    }
    let run = tools.run("vvp", &["-n", "states_tb.vvp"], run_dir, &[], "vvp_states")?;
    run.require_success()?;
    let problems = problem_lines(&run.all_output());
    if !problems.is_empty() || !run.stderr.trim().is_empty() {
        return Err(err(format!("vvp reported (log {}): {} {}", run.stdout_path.display(), problems.join(" | "), run.stderr.trim())));
    }
    let (edges, levels) = parse_states(&run.stdout, &run.stdout_path, &watched, states.len())?;
    Ok(StatesRun { watched, edges, levels, hold_ns, testbench: tb_path, raw_log: run.stdout, log_path: run.stdout_path })
}

type StatesLog = (Vec<(String, Level, f64)>, Vec<BTreeMap<String, Level>>);

/// Read `napin-edge <pin> <level> <ns>` and `napin-level <k> <pin>
/// <level>` lines, then `napin-end` and vvp's `$finish called` line. Every
/// state must report every watched pin once, in order; anything else is an
/// error.
pub fn parse_states(text: &str, log: &Path, watched: &[String], n_states: usize) -> Result<StatesLog> {
    let mut edges = Vec::new();
    let mut levels: Vec<BTreeMap<String, Level>> = Vec::new();
    let lvl = |s: &str, n: usize| -> Result<Level> {
        let mut c = s.chars();
        match (c.next().and_then(Level::from_char), c.next()) {
            (Some(l), None) => Ok(l),
            _ => Err(Error::parse(log, n, format!("`{s}` is not a level 0, 1, x or z"))),
        }
    };
    for (n, line, tok) in vvp_lines(text, log)? {
        match tok.as_slice() {
            ["napin-edge", pin, v, t] => {
                if !watched.iter().any(|w| w == pin) {
                    return Err(Error::parse(log, n, format!("edge of unknown pin `{pin}`")));
                }
                let time = vvp_time(t, log, n)?;
                edges.push((pin.to_string(), lvl(v, n)?, time));
            }
            ["napin-level", idx, pin, v] => {
                let i: usize = idx.parse().map_err(|_| Error::parse(log, n, format!("state `{idx}`")))?;
                if i == levels.len() {
                    levels.push(BTreeMap::new());
                }
                if i + 1 != levels.len() {
                    return Err(Error::parse(log, n, format!("state {i} out of order")));
                }
                let m = levels.last_mut().expect("pushed above");
                let want = &watched[m.len().min(watched.len() - 1)];
                if m.len() >= watched.len() || *pin != want.as_str() {
                    return Err(Error::parse(log, n, format!("state {i}: level of `{pin}` where `{want}` was expected")));
                }
                m.insert(pin.to_string(), lvl(v, n)?);
            }
            _ => return Err(Error::parse(log, n, format!("unexpected line `{line}`"))),
        }
    }
    if levels.len() != n_states || levels.iter().any(|m| m.len() != watched.len()) {
        return Err(err(format!(
            "vvp reported levels for {} of {n_states} states, or a state without every pin (log {})",
            levels.len(),
            log.display()
        )));
    }
    Ok((edges, levels))
}

/// The states of the functions check with the levels the model must show
/// at the end of each, from the cell's Liberty functions (`ModelLogic`):
///
/// - every combination of the pins of the arc's condition, of the
///   three_state and of the functions (the related pin included), the
///   testbench driving nothing: the arc's pin is z while three_state is 1,
///   its function in the arc's condition, x otherwise; each output's
///   function of those levels;
/// - with three_state at 1 (the model's driver released), the arc's pin
///   driven by the testbench at 0 and 1 with every combination of the
///   other pins the outputs' functions read: each output's function.
///
/// Watched pins with no function (other inouts, outputs without one) must
/// stay z. More than 10 pins to combine is an error.
pub fn function_states(cell: &CellModel, delays: &SpecifyDelays) -> Result<Vec<(TbState, BTreeMap<String, Level>)>> {
    let arc = delays.find_arc(cell)?;
    let logic = ModelLogic::of(cell, arc)?;
    let mut drive_pins: Vec<String> = Vec::new();
    let add = |v: &mut Vec<String>, p: &str| {
        if !v.iter().any(|q| q == p) {
            v.push(p.to_string())
        }
    };
    for l in &logic.timed {
        add(&mut drive_pins, &l.signal);
    }
    let ts_pins = logic.pad_three_state.as_ref().map(|t| t.pins()).unwrap_or_default();
    for p in &ts_pins {
        add(&mut drive_pins, p);
    }
    for p in logic.pad_function.pins() {
        add(&mut drive_pins, &p);
    }
    let mut recv_pins: Vec<String> = Vec::new();
    for (_, _, e) in &logic.outputs {
        for p in e.pins() {
            if p != logic.pad && !drive_pins.contains(&p) {
                add(&mut recv_pins, &p);
            }
        }
    }
    let n = drive_pins.len() + recv_pins.len();
    if n > 10 {
        return Err(err(format!("{n} pins to combine in the functions check; at most 10 are run")));
    }
    let watched: Vec<String> =
        cell.pins.iter().filter(|p| p.direction == "output" || p.direction == "inout").map(|p| p.name.clone()).collect();
    let expect = |inputs: &[Literal], pad_ext: Option<bool>| -> BTreeMap<String, Level> {
        let at = |p: &str| inputs.iter().find(|l| l.signal == p).map(|l| Level::of_bool(l.value)).unwrap_or(Level::L0);
        let own = logic.pad_drive(&at);
        let pad = match (own, pad_ext) {
            (Level::Z, Some(b)) => Level::of_bool(b),
            (l, None) => l,
            // the functions check drives the pin only while it is released
            (_, Some(_)) => Level::X,
        };
        let with_pad = |p: &str| if p == logic.pad { pad } else { at(p) };
        watched
            .iter()
            .map(|w| {
                let v = if *w == logic.pad {
                    pad
                } else {
                    match logic.outputs.iter().find(|(o, _, _)| o == w) {
                        Some((_, _, e)) => e.eval(&with_pad),
                        None => Level::Z,
                    }
                };
                (w.clone(), v)
            })
            .collect()
    };
    let assign = |pins: &[String], mask: u32| -> Vec<Literal> {
        pins.iter().enumerate().map(|(i, p)| Literal { signal: p.clone(), value: mask >> i & 1 == 1 }).collect()
    };
    let show = |lits: &[Literal]| lits.iter().map(|l| format!("{}={}", l.signal, l.value as u8)).collect::<Vec<_>>().join(" ");
    let mut out = Vec::new();
    let all: Vec<String> = drive_pins.iter().chain(recv_pins.iter()).cloned().collect();
    for mask in 0..(1u32 << all.len()) {
        let inputs = assign(&all, mask);
        let s = TbState { label: format!("{} (testbench drives no pin)", show(&inputs)), inputs: inputs.clone(), drive: vec![] };
        out.push((s, expect(&inputs, None)));
    }
    if let Some(ts) = &logic.pad_three_state {
        // a three_state combination that releases the pin, the arc's
        // condition on every other pin
        let released = (0..(1u32 << ts_pins.len())).map(|m| assign(&ts_pins, m)).find(|lits| {
            ts.eval(&|p| lits.iter().find(|l| l.signal == p).map(|l| Level::of_bool(l.value)).unwrap_or(Level::L0)) == Level::L1
        });
        if let Some(rel) = released {
            let mut base = rel.clone();
            base.extend(logic.timed.iter().filter(|l| !ts_pins.contains(&l.signal)).cloned());
            for mask in 0..(1u32 << recv_pins.len()) {
                for ext in [false, true] {
                    let mut inputs = base.clone();
                    inputs.extend(assign(&recv_pins, mask));
                    let s = TbState {
                        label: format!("{} (testbench drives {}={})", show(&inputs), logic.pad, ext as u8),
                        inputs: inputs.clone(),
                        drive: vec![Literal { signal: logic.pad.clone(), value: ext }],
                    };
                    out.push((s, expect(&inputs, Some(ext))));
                }
            }
        }
    }
    Ok(out)
}

/// The functions check's outcome.
#[derive(Debug, Clone)]
pub struct FunctionsReport {
    pub states: usize,
    /// `state: pin simulated v, Liberty functions give w` for each disagreement
    pub mismatches: Vec<String>,
    pub run: StatesRun,
}

impl FunctionsReport {
    pub fn require(&self) -> Result<()> {
        if self.mismatches.is_empty() {
            Ok(())
        } else {
            Err(err(format!(
                "the model does not follow the Liberty functions in {} of {} pin levels (log {}): {}",
                self.mismatches.len(),
                self.states * self.run.watched.len(),
                self.run.log_path.display(),
                self.mismatches.iter().take(8).cloned().collect::<Vec<_>>().join(" | ")
            )))
        }
    }
}

/// Simulate `model_text` through `function_states` and compare every
/// watched pin's level at the end of each state with what the Liberty
/// functions give. Each state is held for the delay check's period, longer
/// than the specify delays.
pub fn icarus_functions(tools: &Tools, cell: &CellModel, delays: &SpecifyDelays, model_text: &str, run_dir: &Path) -> Result<FunctionsReport> {
    let states = function_states(cell, delays)?;
    let hold = period_ns(delays);
    let tb: Vec<TbState> = states.iter().map(|(s, _)| s.clone()).collect();
    let run = icarus_states(tools, cell, model_text, &tb, hold, run_dir)?;
    let mut mismatches = Vec::new();
    for (k, (s, want)) in states.iter().enumerate() {
        for (pin, w) in want {
            let got = run.level(k, pin);
            if got != *w {
                mismatches.push(format!("{}: {pin} simulated {}, Liberty functions give {}", s.label, got.as_char(), w.as_char()));
            }
        }
    }
    Ok(FunctionsReport { states: states.len(), mismatches, run })
}
