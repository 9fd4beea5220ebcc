//! check-tools' ring check on the released library must time the pad's arc
//! or fail: a released library written with no cell (the cell left out
//! whole, as `napin run` writes it) and one whose cell has no arc with
//! both delay tables are each a failure naming the library and the reason,
//! never a note beside a PASS. The made-up sample pad (tests/cases/ring/)
//! with its arc is accepted.
mod tools_common;
use napin::liberty::write::{write_library, LibraryOut};
use napin::model::Corner;
use napin::tools::released_ring_cell;
use napin::verify::readback::read_back_opt;
use tools_common::*;

fn library_out() -> LibraryOut {
    let header = napin::liberty::read_header(&sample_lib()).expect("the sample library's header");
    let corner = Corner { name: "napin_sample".into(), model_section: "tt".into(), temperature_c: header.nom_temperature, supplies: header.voltage_map.clone(), kit_liberty: Default::default() };
    LibraryOut { name: "napin_released_sample".into(), header, corner, comment: "MADE-UP TEST INPUT: a released library written by napin's writer.".into() }
}

#[test]
fn a_released_library_with_no_cell_fails_the_ring_check() {
    let dir = run_dir("released_ring_no_cell");
    let lib = dir.join("released.lib");
    std::fs::write(&lib, write_library(&library_out(), &[]).unwrap()).unwrap();
    let cell = sample_cell();
    let released = read_back_opt(&lib, None, &cell.name).expect("a library with no cell reads back as none");
    assert!(released.is_none());
    let e = released_ring_cell(released.as_ref(), &lib).unwrap_err().to_string();
    assert!(e.contains(&lib.display().to_string()) && e.contains("holds no cell") && e.contains("black box"), "{e}");
}

#[test]
fn a_released_cell_without_both_delay_tables_fails_and_one_with_them_passes() {
    let dir = run_dir("released_ring_no_arc");
    let lib = dir.join("released.lib");
    let full = sample_cell();
    assert_eq!(released_ring_cell(Some(&full), &lib).unwrap().name, full.name);
    let mut half = full.clone();
    for a in half.arcs.iter_mut() {
        a.cell_fall = None;
    }
    let e = released_ring_cell(Some(&half), &lib).unwrap_err().to_string();
    assert!(e.contains("no OUT-to-PAD arc with both delay tables") && e.contains(&lib.display().to_string()), "{e}");
    let mut none = full.clone();
    none.arcs.clear();
    assert!(released_ring_cell(Some(&none), &lib).is_err());
}
