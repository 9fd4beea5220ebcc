//! Shared by the verify_* tests: a made-up pad cell with one PAD<-OUT arc.
#![allow(dead_code)]
use napin::model::{CellModel, PinDecl, Table2, TimingArc};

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
    }
}
