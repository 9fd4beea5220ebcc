//! Shared by the tools_* tests: the made-up sample pad (tests/cases/ring/),
//! run folders, and a PATH that holds no tool.
#![allow(dead_code)]
use napin::checks::Kit;
use napin::model::CellModel;
use napin::verilog::{Literal, SpecifyDelays};
use std::path::{Path, PathBuf};

pub fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/ring")
}

/// The made-up pad Liberty (`pad_sample.lib`).
pub fn sample_lib() -> PathBuf {
    cases().join("pad_sample.lib")
}

/// The CellModel holding the same made-up numbers as `pad_sample.lib`.
pub fn sample_cell() -> CellModel {
    let p = cases().join("pad_sample_model.json");
    let text = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    serde_json::from_str(&text).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// A fresh, empty run folder for one test.
pub fn run_dir(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join("napin-tools").join(name);
    if d.exists() {
        std::fs::remove_dir_all(&d).unwrap();
    }
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// An existing folder with no program in it, to stand for a PATH without
/// the tool.
pub fn empty_path_dir(name: &str) -> PathBuf {
    let d = run_dir(&format!("{name}-emptybin"));
    d
}

pub fn kit() -> Kit {
    Kit::from_env().expect("PDK_ROOT (and PDK, default sky130A) must name the kit on this machine")
}

/// The sample cell with the kit cell's interface (pins, buses, supply pins,
/// with their functions) from the kit's gpiov2 tt Liberty in place of the
/// sample's: the sample's made-up arc on the kit's pins.
pub fn kit_interface_cell() -> CellModel {
    use napin::liberty::kit::{all_pins, find_cell, pg_pins};
    let path = kit().root.join("libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
    let lib = napin::liberty::KitLib::open(&path).unwrap_or_else(|e| panic!("{e}"));
    let cell = find_cell(&lib.root, "sky130_fd_io__top_gpiov2").unwrap();
    let (pins, buses) = all_pins(cell).unwrap();
    let mut m = sample_cell();
    m.pins = pins;
    m.buses = buses;
    m.pg_pins = pg_pins(cell).unwrap();
    m
}

/// Static pins the test ring ties besides the arc's condition.
pub fn static_ties() -> Vec<Literal> {
    [("ENABLE_H", true), ("HLD_H_N", true), ("INP_DIS", false)]
        .iter()
        .map(|(s, v)| Literal { signal: s.to_string(), value: *v })
        .collect()
}

/// A copy of `pad_sample.lib` with `from` replaced by `to` (which must
/// occur), written into `dir`.
pub fn patched_lib(dir: &Path, name: &str, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(sample_lib()).unwrap();
    assert!(text.contains(from), "pad_sample.lib has no `{from}`");
    let p = dir.join(name);
    std::fs::write(&p, text.replacen(from, to, 1)).unwrap();
    p
}

/// A point inside the sample's tables and off their grid in both axes,
/// with different input transitions for the two edges.
pub fn sample_delays() -> SpecifyDelays {
    SpecifyDelays::from_tables(&sample_cell(), 0, 0.05e-9, 0.07e-9, 12e-12, 12e-12).unwrap()
}
