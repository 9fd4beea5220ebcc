//! Yosys check, run with the real `yosys`. A missing `yosys` fails these
//! tests; nothing is skipped.
mod tools_common;
use napin::checks::yosys::{yosys_synth, yosys_synth_with, CORE_TOP, CORE_TOP_PAD_CELL, CORE_TOP_V};
use napin::checks::Tools;
use tools_common::*;

#[test]
fn the_sample_pad_and_core_logic_synthesise_cleanly() {
    let dir = run_dir("yosys_ok");
    let r = yosys_synth(&sample_lib(), &dir).unwrap();
    assert_eq!(r.cells.get(CORE_TOP_PAD_CELL), Some(&1), "{:?}", r.cells);
    // the two flops of the design, mapped to the kit's cells
    let flops: u64 = r.cells.iter().filter(|(k, _)| k.starts_with("sky130_fd_sc_hd__df")).map(|(_, n)| n).sum();
    assert_eq!(flops, 2, "{:?}", r.cells);
    assert!(r.cells.keys().all(|k| k == CORE_TOP_PAD_CELL || k.starts_with("sky130_fd_sc_hd__")), "{:?}", r.cells);
    // stat's area includes the pad's made-up area of 1000
    assert!(r.area > 1000.0, "{}", r.area);
    assert!(r.netlist.is_file() && r.log_path.is_file());
}

#[test]
fn a_pad_liberty_without_the_pad_cell_fails() {
    let dir = run_dir("yosys_no_pad_cell");
    let lib = patched_lib(&dir, "other.lib", "cell (\"sky130_fd_io__top_gpiov2\")", "cell (\"napin_other_cell\")");
    let e = yosys_synth(&lib, &dir).unwrap_err();
    assert!(e.to_string().contains("sky130_fd_io__top_gpiov2"), "{e}");
}

#[test]
fn a_garbled_or_missing_pad_liberty_fails() {
    let dir = run_dir("yosys_garbled");
    let lib = patched_lib(&dir, "garbled.lib", "pg_type : \"primary_power\"; }", "pg_type : \"primary_power\";");
    assert!(yosys_synth(&lib, &dir).is_err());
    let e = yosys_synth(&dir.join("absent.lib"), &dir).unwrap_err();
    assert!(e.to_string().contains("does not exist"), "{e}");
}

#[test]
fn a_design_left_with_an_unmapped_or_unknown_cell_fails() {
    let dir = run_dir("yosys_unknown_cell");
    let hd = kit().hd_tt_liberty().unwrap();
    // a cell that is in neither Liberty: hierarchy -check stops on it
    let design = dir.join("design.v");
    std::fs::write(&design, CORE_TOP_V.replace("endmodule", "  napin_no_such_cell u_x (.A(a));\nendmodule")).unwrap();
    let e = yosys_synth_with(&Tools::default(), &hd, &sample_lib(), &design, CORE_TOP, CORE_TOP_PAD_CELL, &dir).unwrap_err();
    assert!(e.to_string().contains("napin_no_such_cell"), "{e}");
    // the pad named in the check but not instantiated in the design
    let no_pad = dir.join("no_pad.v");
    let text = CORE_TOP_V.split("  sky130_fd_io__top_gpiov2 u_pad").next().unwrap().to_string() + "  assign core_out = q[0];\nendmodule\n";
    std::fs::write(&no_pad, text).unwrap();
    let e = yosys_synth_with(&Tools::default(), &hd, &sample_lib(), &no_pad, CORE_TOP, CORE_TOP_PAD_CELL, &dir).unwrap_err();
    assert!(e.to_string().contains("missing from the synthesised netlist"), "{e}");
}

#[test]
fn a_path_without_yosys_fails() {
    let dir = run_dir("yosys_no_yosys");
    let hd = kit().hd_tt_liberty().unwrap();
    let design = dir.join("core_top.v");
    std::fs::write(&design, CORE_TOP_V).unwrap();
    let tools = Tools { path: Some(empty_path_dir("yosys").into_os_string()), ..Tools::default() };
    let e = yosys_synth_with(&tools, &hd, &sample_lib(), &design, CORE_TOP, CORE_TOP_PAD_CELL, &dir).unwrap_err();
    assert!(e.to_string().contains("not found"), "{e}");
}

/// A run that finishes but prints a Yosys warning fails: here a net that
/// is used without a declaration ("is implicitly declared").
#[test]
fn a_yosys_warning_fails_the_check() {
    let dir = run_dir("yosys_warning");
    let hd = kit().hd_tt_liberty().unwrap();
    let design = dir.join("design.v");
    let text = CORE_TOP_V.replace("endmodule", "  sky130_fd_sc_hd__buf_1 u_w (.A(a), .X(napin_undeclared));\nendmodule");
    std::fs::write(&design, text).unwrap();
    let e = yosys_synth_with(&Tools::default(), &hd, &sample_lib(), &design, CORE_TOP, CORE_TOP_PAD_CELL, &dir).unwrap_err();
    assert!(e.to_string().contains("Warning"), "{e}");
}
