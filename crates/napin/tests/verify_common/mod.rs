//! Shared by the verify_* tests: a made-up pad cell with one PAD<-OUT arc.
#![allow(dead_code)]
use napin::liberty::{read_header, LibraryOut};
use napin::model::{CellModel, Corner, PinDecl, Table2, TimingArc};

pub fn pin(name: &str, c: Option<f64>, r: f64, fl: f64) -> PinDecl {
    PinDecl {
        name: name.into(),
        direction: "input".into(),
        related_power_pin: "VCCD".into(),
        related_ground_pin: "VSSD".into(),
        is_pad: false,
        function: None,
        three_state: None,
        capacitance_f: c,
        rise_capacitance_f: Some(r),
        fall_capacitance_f: Some(fl),
        signal_voltage_type: None,
        max_capacitance_f: None,
        max_transition_s: None,
        output_voltage: None,
        input_voltage: None,
    }
}

/// A cell named `pad` with these pins and one positive-unate PAD<-OUT arc
/// whose tables are cell_rise, cell_fall, rise_transition, fall_transition.
pub fn cell(pins: Vec<PinDecl>, when: &str, tables: [Table2; 4]) -> CellModel {
    let [cr, cf, rt, ft] = tables;
    CellModel {
        name: "pad".into(),
        area: 1.0,
        pad_cell: true,
        dont_use: true,
        dont_touch: true,
        pg_pins: vec![],
        pins,
        buses: vec![],
        arcs: vec![TimingArc {
            pin: "PAD".into(),
            related_pin: "OUT".into(),
            timing_type: "combinational".into(),
            timing_sense: "positive_unate".into(),
            when: when.into(),
            sdf_cond: "OE_N==1'b0".into(),
            cell_rise: Some(cr),
            cell_fall: Some(cf),
            rise_transition: Some(rt),
            fall_transition: Some(ft),
        }],
        output_voltages: vec![],
        input_voltages: vec![],
    }
}

/// A library named `name` in the header of tests/cases/verify/kit_small.lib
/// (1ns, 1pF), for tests that write a library and read it back.
pub fn kit_small_lib_out(name: &str, comment: &str) -> LibraryOut {
    let kit_small = napin::env::project().unwrap().join("tests/cases/verify/kit_small.lib");
    let header = read_header(&kit_small).expect("kit_small header");
    let corner = Corner {
        name: "tt_test".into(),
        model_section: "tt".into(),
        temperature_c: header.nom_temperature,
        supplies: header.voltage_map.clone(),
        kit_liberty: Default::default(),
    };
    LibraryOut { name: name.into(), header, corner, comment: comment.into(), notes: Default::default() }
}

/// A 3x3 table scaled by `k`, every value different.
pub fn table3(k: f64) -> Table2 {
    let i1 = vec![0.01e-9, 0.5e-9, 1.5e-9];
    let i2 = vec![1e-12, 5e-12, 20e-12];
    let v = i1.iter().enumerate().map(|(i, _)| (0..3).map(|j| k * (1.0 + 0.3 * i as f64 + 0.07 * j as f64 + 0.011 * (i * j) as f64) * 1e-9).collect()).collect();
    Table2::new(i1, i2, v).unwrap()
}
