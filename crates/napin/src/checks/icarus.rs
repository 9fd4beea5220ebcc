//! Icarus Verilog check: napin's pad model with its `specify` block is
//! simulated with `iverilog -gspecify` / `vvp`; a testbench holds the pad's
//! mode pins at the arc's condition, toggles the arc's input up and down,
//! and prints `$realtime` at every edge of the input and the output. The
//! delays read back are compared with the Liberty values (the arc's tables
//! interpolated at the same transition and load) within 1 ps, the bound of
//! the specification (napin: pad datasheets and pin models for
//! sky130_fd_io, section "Proof": Icarus with -gspecify reproduces the
//! Liberty OUT-to-PAD delay at one load within 1 ps).
use super::sta::{EdgeVerdict, Verdict};
use super::{problem_lines, Tools};
use crate::error::{Error, Result};
use crate::model::{CellModel, Edge};
use crate::verilog::{arc_literals, write_pad_model, SpecifyDelays};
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
    let period_ns = 10.0 * (delays.rise_s.max(delays.fall_s) * 1e9).ceil() + 10.0;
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
    Ok(IcarusReport { rise_s: rise, fall_s: fall, model, testbench: tb, raw_log: run.stdout, log_path: run.stdout_path })
}

pub fn icarus_specify_with(tools: &Tools, cell: &CellModel, delays: &SpecifyDelays, run_dir: &Path) -> Result<IcarusReport> {
    let text = write_pad_model(cell, delays)?;
    icarus_run_model(tools, cell, delays, &text, run_dir)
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
    let _ = writeln!(t, "  // (napin's behavioural model reads no other input)");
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

/// Read the delays from vvp's output: lines `napin-edge <sig> <value>
/// <ns>`, then `napin-end` and vvp's `$finish called` line. From one period
/// on, the events must be exactly: input 1, output 1, input 0, output 0.
/// Anything else (a missing or extra edge, an x or z, an unknown line) is
/// an error.
pub fn parse_vvp(text: &str, log: &Path, input: &str, output: &str, period_ns: f64) -> Result<(f64, f64)> {
    let mut events = Vec::new();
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
        let tok: Vec<&str> = line.split_whitespace().collect();
        if tok.len() != 4 || tok[0] != "napin-edge" {
            return Err(Error::parse(log, n, format!("unexpected line `{line}`")));
        }
        if tok[1] != input && tok[1] != output {
            return Err(Error::parse(log, n, format!("edge of unknown signal `{}`", tok[1])));
        }
        let frac = tok[3].split_once('.').map(|(_, f)| f.len());
        if frac != Some(6) {
            return Err(Error::parse(log, n, format!("time `{}` is not printed with 6 decimals", tok[3])));
        }
        let t: f64 = tok[3].parse().map_err(|_| Error::parse(log, n, format!("time `{}`", tok[3])))?;
        if !t.is_finite() {
            return Err(Error::parse(log, n, format!("time `{}`", tok[3])));
        }
        events.push((n, tok[1].to_string(), tok[2].to_string(), t));
    }
    if !ended {
        return Err(err(format!("no napin-end line in vvp's output (log {})", log.display())));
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
