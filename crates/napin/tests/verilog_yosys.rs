//! Yosys reads napin's Verilog model of the pad with its built-in
//! `read_slang` (no plugin loaded): the model elaborates, `check -assert`
//! passes, and no warning or error is printed. A missing `yosys` fails.
mod tools_common;
use napin::checks::{problem_lines, Tools};
use napin::verilog::write_pad_model;
use std::path::Path;
use tools_common::*;


/// `read_slang` the model, elaborate it as the top, `proc`, `check
/// -assert`, `stat`; Err with the problem lines on a failed run or any
/// warning or error.
fn yosys_reads(model: &str, dir: &Path) -> Result<String, String> {
    std::fs::write(dir.join("pad_model.v"), model).unwrap();
    let script = "read_slang pad_model.v\nhierarchy -check -top sky130_fd_io__top_gpiov2\nproc\ncheck -assert\nstat\n";
    std::fs::write(dir.join("read_model.ys"), script).unwrap();
    let run = Tools::default().run("yosys", &["-l", "yosys.log", "read_model.ys"], dir, &[], "yosys").map_err(|e| e.to_string())?;
    let log = std::fs::read_to_string(dir.join("yosys.log")).unwrap_or_default();
    let problems = problem_lines(&format!("{log}{}", run.all_output()));
    if !run.status.success() || !problems.is_empty() {
        return Err(format!("status {}: {}", run.status, problems.join(" | ")));
    }
    if !log.contains("=== sky130_fd_io__top_gpiov2 ===") {
        return Err(format!("no stat of the model in {}", dir.join("yosys.log").display()));
    }
    Ok(log)
}

#[test]
fn yosys_reads_the_model_with_read_slang() {
    for (name, cell) in [("verilog_yosys_sample", sample_cell()), ("verilog_yosys_kit", kit_interface_cell())] {
        let model = write_pad_model(&cell, &sample_delays()).unwrap();
        let dir = run_dir(name);
        let log = yosys_reads(&model, &dir).unwrap_or_else(|e| panic!("{name}: {e}"));
        // the model's three_state driver and its receivers are in the netlist
        assert!(log.contains("$tribuf"), "{name}");
    }
}

/// The same run on a model with a syntax error planted fails.
#[test]
fn yosys_fails_on_a_garbled_model() {
    let model = write_pad_model(&sample_cell(), &sample_delays()).unwrap();
    let bad = model.replace("  assign IN = (PAD & ~INP_DIS);", "  assign IN = (PAD & ~INP_DIS;");
    assert_ne!(bad, model);
    assert!(yosys_reads(&bad, &run_dir("verilog_yosys_garbled")).is_err());
}
