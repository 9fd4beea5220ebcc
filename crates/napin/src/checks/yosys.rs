//! Yosys check: a small design holding the pad and some core logic (gates
//! and flops) is synthesised with the pad's Liberty read as a black box
//! (`read_liberty -lib`) and the core mapped to the kit's sky130_fd_sc_hd
//! (`dfflibmap`, `abc -liberty`), then `check -assert` and `stat -liberty`.
//!
//! The run fails on a missing `yosys`, a non-zero exit, any error or
//! warning line (Yosys's and ABC's `Warning:`), a cell left unmapped, a
//! cell that is in neither Liberty, or a pad instance missing from the
//! final netlist.
use super::{path_str, problem_lines, require_file, Kit, Tools};
use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

fn err(msg: impl Into<String>) -> Error {
    Error::Check { check: "yosys".into(), msg: msg.into() }
}

/// The design of `yosys_synth`: the gpiov2 pad driven by a flop, its
/// receiver output feeding core gates and a second flop.
pub const CORE_TOP_V: &str = r#"// napin Yosys check design: the pad and a few core gates and flops.
module napin_core_top (clk, rst_n, a, b, c, pad, core_out, q_out);
  input clk, rst_n, a, b, c;
  inout pad;
  output core_out;
  output q_out;
  reg [1:0] q;
  wire d0 = (a & b) | (c ^ core_out);
  wire d1 = ~(q[0] & a) ^ b;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 2'b00; else q <= {d1, d0};
  assign q_out = q[1];
  sky130_fd_io__top_gpiov2 u_pad (
    .OUT(q[0]), .OE_N(1'b0), .DM(3'b110), .SLOW(1'b0),
    .PAD(pad), .IN(core_out)
  );
endmodule
"#;
pub const CORE_TOP: &str = "napin_core_top";
pub const CORE_TOP_PAD_CELL: &str = "sky130_fd_io__top_gpiov2";

/// The ABC script: Yosys's default Liberty-mapping script without its two
/// sequential steps, `scorr` and `dretime`. ABC sees only combinational
/// logic here (dfflibmap maps the flops first), and with Yosys 0.69 `scorr`
/// then prints "Warning: The network is combinational"; `dretime` goes
/// with it as it too only acts on latches.
pub const ABC_SCRIPT: &str = "strash\n&get -n\n&fraig -x\n&put\ndc2\nstrash\n&get -n\n&dch -f\n&nf\n&put\n";

/// Multi-output cells of sky130_fd_sc_hd that ABC cannot use (it warns
/// "Detected 9 multi-output cells" when they are offered to it).
pub const ABC_DONT_USE: &[&str] = &["sky130_fd_sc_hd__fa_*", "sky130_fd_sc_hd__fah*", "sky130_fd_sc_hd__ha_*"];

#[derive(Debug, Clone)]
pub struct YosysReport {
    /// cell type -> count in the synthesised top module
    pub cells: BTreeMap<String, u64>,
    /// area of the top module as `stat -liberty` gives it (Liberty units)
    pub area: f64,
    pub netlist: PathBuf,
    pub raw_log: String,
    pub log_path: PathBuf,
}

/// Synthesise `CORE_TOP_V` with `pad_lib` for the pad and the kit's
/// sky130_fd_sc_hd tt Liberty for the core.
pub fn yosys_synth(pad_lib: &Path, run_dir: &Path) -> Result<YosysReport> {
    let kit = Kit::from_env()?;
    let design = run_dir.join("core_top.v");
    crate::error::write(&design, CORE_TOP_V)?;
    yosys_synth_with(&Tools::default(), &kit.hd_tt_liberty()?, pad_lib, &design, CORE_TOP, CORE_TOP_PAD_CELL, run_dir)
}

/// Synthesise `design` (top `top`) with `core_lib` and `pad_lib`; the
/// final netlist must hold at least one `pad_cell`.
pub fn yosys_synth_with(
    tools: &Tools,
    core_lib: &Path,
    pad_lib: &Path,
    design: &Path,
    top: &str,
    pad_cell: &str,
    run_dir: &Path,
) -> Result<YosysReport> {
    require_file("yosys", "core Liberty", core_lib)?;
    require_file("yosys", "pad Liberty", pad_lib)?;
    require_file("yosys", "design", design)?;
    let core = path_str("yosys", core_lib)?;
    let pad = path_str("yosys", pad_lib)?;
    let des = path_str("yosys", design)?;
    for (what, s) in [("core Liberty", core), ("pad Liberty", pad), ("design", des)] {
        if s.contains(char::is_whitespace) || s.contains(';') || s.contains('"') {
            return Err(err(format!("{what} path `{s}` holds a blank, `;` or `\"`, which a Yosys script cannot quote")));
        }
    }
    let abc = run_dir.join("map.abc");
    crate::error::write(&abc, ABC_SCRIPT)?;
    let dont_use: String = ABC_DONT_USE.iter().map(|c| format!(" -dont_use {c}")).collect();
    let script = format!(
        "# napin Yosys check, written by napin\n\
         read_liberty -lib {core}\n\
         read_liberty -lib {pad}\n\
         read_verilog {des}\n\
         hierarchy -check -top {top}\n\
         synth -top {top} -flatten -noabc\n\
         dfflibmap -liberty {core}\n\
         abc -script map.abc -liberty {core}{dont_use}\n\
         opt_clean\n\
         check -assert\n\
         tee -q -o stat.json stat -json -liberty {core} -liberty {pad}\n\
         stat -liberty {core} -liberty {pad}\n\
         write_verilog -noattr netlist.v\n"
    );
    crate::error::write(&run_dir.join("synth.ys"), &script)?;
    let stat_path = run_dir.join("stat.json");
    let netlist = run_dir.join("netlist.v");
    for p in [&stat_path, &netlist] {
        if p.exists() {
            std::fs::remove_file(p).map_err(|e| Error::io(p, e))?;
        }
    }
    let run = tools.run("yosys", &["-q", "-l", "yosys.log", "synth.ys"], run_dir, &[], "yosys")?;
    let log_path = run_dir.join("yosys.log");
    let log = if log_path.exists() { crate::error::read_to_string(&log_path)? } else { String::new() };
    let problems = problem_lines(&format!("{log}{}", run.all_output()));
    if !run.status.success() {
        return Err(err(format!(
            "Yosys exited with {} (log {}): {}",
            run.status,
            log_path.display(),
            if problems.is_empty() { "no error line printed".to_string() } else { problems.join(" | ") }
        )));
    }
    if !problems.is_empty() {
        return Err(err(format!(
            "Yosys reported {} error/warning line(s) (log {}): {}",
            problems.len(),
            log_path.display(),
            problems.join(" | ")
        )));
    }
    if log.trim().is_empty() {
        return Err(err(format!("Yosys wrote no log ({})", log_path.display())));
    }
    let stat_text = crate::error::read_to_string(&stat_path)?;
    let stat: serde_json::Value =
        serde_json::from_str(&stat_text).map_err(|e| Error::parse(&stat_path, e.line(), e.to_string()))?;
    let module = stat
        .get("modules")
        .and_then(|m| m.get(format!("\\{top}")))
        .ok_or_else(|| Error::parse(&stat_path, 0, format!("no module {top} in stat")))?;
    let area = module
        .get("area")
        .and_then(|a| a.as_f64())
        .ok_or_else(|| Error::parse(&stat_path, 0, "no area (is a cell missing from both Liberty files?)"))?;
    let by_type = module
        .get("num_cells_by_type")
        .and_then(|c| c.as_object())
        .ok_or_else(|| Error::parse(&stat_path, 0, "no num_cells_by_type"))?;
    let mut cells = BTreeMap::new();
    for (k, v) in by_type {
        let n = v.as_u64().ok_or_else(|| Error::parse(&stat_path, 0, format!("count of {k} is not a whole number")))?;
        cells.insert(k.clone(), n);
    }
    let core_cells = liberty_cell_names(core_lib)?;
    let pad_cells = liberty_cell_names(pad_lib)?;
    for (k, n) in &cells {
        if k.starts_with('$') {
            return Err(err(format!("{n} cell(s) of type {k} left unmapped")));
        }
        if !core_cells.contains(k) && !pad_cells.contains(k) {
            return Err(err(format!("cell type {k} is in neither Liberty")));
        }
    }
    if cells.get(pad_cell).copied().unwrap_or(0) == 0 {
        return Err(err(format!("pad cell {pad_cell} is missing from the synthesised netlist")));
    }
    if !pad_cells.contains(pad_cell) {
        return Err(err(format!("pad cell {pad_cell} is not in {}", pad_lib.display())));
    }
    if cells.keys().filter(|k| core_cells.contains(*k)).count() == 0 {
        return Err(err("no core cell in the synthesised netlist"));
    }
    let net = crate::error::read_to_string(&netlist)?;
    let inst = net.lines().any(|l| {
        let t: Vec<&str> = l.split_whitespace().collect();
        t.len() == 3 && t[0] == pad_cell && t[2] == "("
    });
    if !inst {
        return Err(err(format!("{} holds no instance of {pad_cell}", netlist.display())));
    }
    Ok(YosysReport { cells, area, netlist, raw_log: log, log_path })
}

/// Names of the `cell (...)` groups of a Liberty file (a plain scan for
/// group headers; the file was read by Yosys already).
fn liberty_cell_names(path: &Path) -> Result<std::collections::BTreeSet<String>> {
    let text = crate::error::read_to_string(path)?;
    let mut out = std::collections::BTreeSet::new();
    for line in text.lines() {
        let t = line.trim_start();
        if let Some(rest) = t.strip_prefix("cell") {
            let rest = rest.trim_start();
            if let Some(rest) = rest.strip_prefix('(') {
                if let Some(end) = rest.find(')') {
                    out.insert(rest[..end].trim().trim_matches('"').to_string());
                }
            }
        }
    }
    Ok(out)
}
