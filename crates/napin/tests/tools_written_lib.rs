//! The tool checks on a Liberty written by napin's own writer
//! (`liberty::write::write_library`) from the made-up sample CellModel, with
//! a made-up header (the same units and thresholds as pad_sample.lib).
mod tools_common;
use napin::checks::icarus::{icarus_specify, icarus_verdict};
use napin::checks::sta::{ring_check, sta_read};
use napin::checks::yosys::{yosys_synth_with, CORE_TOP, CORE_TOP_PAD_CELL, CORE_TOP_V};
use napin::checks::Tools;
use napin::liberty::write::{write_library, LibraryOut};
use napin::model::{Corner, LibHeader};
use napin::verilog::SpecifyDelays;
use std::collections::BTreeMap;
use std::path::PathBuf;
use tools_common::*;

fn written_lib(dir: &std::path::Path) -> PathBuf {
    let supplies: BTreeMap<String, f64> = [
        ("VCCD", 1.8),
        ("VCCHIB", 1.8),
        ("VDDA", 3.3),
        ("VDDIO", 3.3),
        ("VDDIO_Q", 3.3),
        ("VSWITCH", 3.3),
        ("VSSA", 0.0),
        ("VSSD", 0.0),
        ("VSSIO", 0.0),
        ("VSSIO_Q", 0.0),
    ]
    .iter()
    .map(|(k, v)| (k.to_string(), *v))
    .collect();
    let header = LibHeader {
        path: sample_lib(),
        library: "napin_sample_pad".into(),
        time_unit_s: 1e-9,
        cap_unit_f: 1e-12,
        voltage_unit_v: 1.0,
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 50.0,
        slew_lower_threshold_pct_rise: 20.0,
        slew_lower_threshold_pct_fall: 20.0,
        slew_upper_threshold_pct_rise: 80.0,
        slew_upper_threshold_pct_fall: 80.0,
        slew_derate_from_library: 1.0,
        default_max_transition_s: 1.5e-9,
        nom_process: 1.0,
        nom_temperature: 25.0,
        nom_voltage: 1.8,
        voltage_map: supplies.clone(),
    };
    let lib = LibraryOut {
        name: "napin_written_sample".into(),
        header,
        corner: Corner { name: "napin_sample".into(), model_section: "tt".into(), temperature_c: 25.0, supplies, kit_liberty: Default::default() },
        comment: "MADE-UP TEST INPUT: written by napin's Liberty writer from the made-up sample CellModel.".into(),
        notes: Default::default(),
    };
    let text = write_library(&lib, &[sample_cell()]).unwrap();
    let p = dir.join("written.lib");
    std::fs::write(&p, text).unwrap();
    p
}

#[test]
fn opensta_yosys_and_the_ring_accept_napins_written_liberty() {
    let dir = run_dir("written_lib");
    let lib = written_lib(&dir);
    let r = sta_read(std::slice::from_ref(&lib), &dir).unwrap();
    assert_eq!(r.libs[0].library, "napin_written_sample");
    let c = ring_check(&Tools::default(), &kit(), &sample_cell(), 0, &lib, &static_ties(), 0.1e-9, 10e-12, 5e-15, &dir).unwrap();
    c.require().unwrap();
    let design = dir.join("core_top.v");
    std::fs::write(&design, CORE_TOP_V).unwrap();
    let hd = kit().hd_tt_liberty().unwrap();
    let y = yosys_synth_with(&Tools::default(), &hd, &lib, &design, CORE_TOP, CORE_TOP_PAD_CELL, &dir).unwrap();
    assert_eq!(y.cells.get(CORE_TOP_PAD_CELL), Some(&1));
    // the ring's own operating point, simulated in Icarus
    let d: SpecifyDelays = c.delays.both().unwrap();
    let ic = icarus_specify(&sample_cell(), &d, &run_dir("written_lib_icarus")).unwrap();
    icarus_verdict(&ic, &sample_cell(), &d).unwrap().require().unwrap();
}
