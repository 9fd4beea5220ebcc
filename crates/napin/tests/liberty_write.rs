//! `write_library`: parse-back round trip of every value, unit scaling, and
//! the model errors the writer refuses.
mod liberty_support;
use liberty_support::*;
use napin::liberty::{parse_str, write_library, LibraryOut};
use napin::model::CellModel;
use std::path::Path;

fn write_and_parse(lib: &LibraryOut, cells: &[CellModel]) -> (String, napin::liberty::Group) {
    let text = write_library(lib, cells).unwrap_or_else(|e| panic!("write: {e}"));
    let root = parse_str(&text, Path::new("written.lib")).unwrap_or_else(|e| panic!("parse back: {e}\n{text}"));
    (text, root)
}

#[test]
fn round_trip_preserves_every_value() {
    let lib = kit_library_out("napin_rt");
    let cells = vec![test_cell("napin_pad_a"), test_cell("napin_pad_b")];
    let (_, root) = write_and_parse(&lib, &cells);
    compare_written(&root, &lib, &cells).unwrap_or_else(|e| panic!("{e}"));
}

/// The model has distinct rise and fall values; a written file with the
/// two edges exchanged must fail the comparison.
#[test]
fn round_trip_comparison_catches_swapped_edges() {
    let lib = kit_library_out("napin_rt");
    let cells = vec![test_cell("napin_pad_a")];
    let text = write_library(&lib, &cells).expect("write");
    for (a, b) in [
        ("cell_rise", "cell_fall"),
        ("rise_transition", "fall_transition"),
        ("rise_capacitance", "fall_capacitance"),
    ] {
        let swapped = text.replace(a, "@@").replace(b, a).replace("@@", b);
        assert_ne!(swapped, text);
        let root = parse_str(&swapped, Path::new("swapped.lib")).expect("parse");
        let r = compare_written(&root, &lib, &cells);
        assert!(r.is_err(), "swap of {a} and {b} not caught");
    }
    // and a wrong timing sense
    let bad = text.replacen("timing_sense : positive_unate", "timing_sense : negative_unate", 1);
    let root = parse_str(&bad, Path::new("sense.lib")).expect("parse");
    assert!(compare_written(&root, &lib, &cells).is_err());
}

#[test]
fn values_are_scaled_by_the_header_units() {
    let lib = kit_library_out("napin_units");
    let cell = test_cell("napin_pad_a");
    let (text, _) = write_and_parse(&lib, std::slice::from_ref(&cell));
    // kit units: 1ns and 1pF; PAD rise capacitance 1.523456e-12 F -> 1.523456
    assert!(text.contains("time_unit : \"1ns\""), "{text}");
    assert!(text.contains("capacitive_load_unit (1, pf)"), "{text}");
    assert!(text.contains("rise_capacitance : 1.523456 ;"), "{text}");
    assert!(text.contains("\"1.12721, 5.297887,"), "index_2 in pF:\n{text}");
    assert!(text.contains("values (\"3.0909, "), "values in ns:\n{text}");

    // the same cell in ps and fF: numbers 1000 times larger, values equal
    let mut lib2 = kit_library_out("napin_units_ps");
    lib2.header.time_unit_s = 1e-12;
    lib2.header.cap_unit_f = 1e-15;
    let (text2, root2) = write_and_parse(&lib2, std::slice::from_ref(&cell));
    assert!(text2.contains("time_unit : \"1ps\""), "{text2}");
    assert!(text2.contains("capacitive_load_unit (1, ff)"), "{text2}");
    assert!(text2.contains("rise_capacitance : 1523.456 ;"), "{text2}");
    assert!(text2.contains("\"1127.21, 5297.887,"), "{text2}");
    assert!(text2.contains("values (\"3090.9, "), "{text2}");
    compare_written(&root2, &lib2, &[cell]).unwrap_or_else(|e| panic!("{e}"));
}

#[test]
fn written_header_carries_the_kit_header() {
    let lib = kit_library_out("napin_hdr");
    let (text, root) = write_and_parse(&lib, &[test_cell("napin_pad_a")]);
    let h = napin::liberty::header::header_from_group(&root).expect("header");
    assert_eq!(h.library, "napin_hdr");
    assert_eq!(h.voltage_map, lib.header.voltage_map);
    for line in [
        "delay_model : table_lookup ;",
        "current_unit : \"1mA\" ;",
        "pulling_resistance_unit : \"1kohm\" ;",
        "leakage_power_unit : \"1nW\" ;",
        "operating_conditions (tt_tt_025C_1v80_3v30) {",
        "default_operating_conditions : tt_tt_025C_1v80_3v30 ;",
        "lu_table_template (napin_del_7x7) {",
        "lu_table_template (napin_del_3x4) {",
        "type (napin_dm_bus) {",
        "bus (DM) {",
        "pin (\"DM[2]\") {",
        "pad_cell : true ;",
        "dont_use : true ;",
        "dont_touch : true ;",
        "is_pad : true ;",
        // quoted, as the kit writes it
        "three_state : \"OE_N\" ;",
        "signal_voltage_type : analog ;",
        "define (signal_voltage_type, pin, string) ;",
    ] {
        assert!(text.contains(line), "missing `{line}` in:\n{text}");
    }
    // every signal pin carries its related power and ground pins
    let cell = napin::liberty::kit::find_cell(&root, "napin_pad_a").expect("cell");
    let mut n = 0;
    for p in cell.groups_of("pin").chain(cell.groups_of("bus").flat_map(|b| b.groups_of("pin"))) {
        assert!(p.simple("related_power_pin").expect("rpp").is_some(), "{}", p.describe());
        assert!(p.simple("related_ground_pin").expect("rgp").is_some(), "{}", p.describe());
        n += 1;
    }
    assert_eq!(n, 10);
    // a None capacitance is not written: IN has none
    let inp = napin::liberty::kit::pin_group(cell, "IN").expect("IN");
    assert!(inp.simple("capacitance").expect("cap").is_none());
    // a missing table is not written: the OE_N arc has no fall tables
    let t = napin::liberty::kit::timing_group(cell, "PAD", "OE_N", "DM[2] & DM[1] & !DM[0] & !SLOW").expect("arc");
    assert!(t.groups_of("cell_fall").next().is_none() && t.groups_of("fall_transition").next().is_none());
    assert!(t.simple("sdf_cond").expect("sdf").is_none(), "an empty sdf_cond is not written");
}

fn write_err(lib: &LibraryOut, cells: &[CellModel]) -> String {
    match write_library(lib, cells) {
        Ok(t) => panic!("expected an error, got a library:\n{t}"),
        Err(e) => e.to_string(),
    }
}

#[test]
fn writer_refuses_what_it_cannot_write() {
    let lib = kit_library_out("napin_bad");
    let good = test_cell("napin_pad_a");

    // no cell is a valid library (a released library whose cell was left
    // out whole); its header is still checked
    let empty = write_library(&lib, &[]).expect("an empty library");
    assert!(empty.contains("library (napin_bad)") && !empty.contains("cell ("), "{empty}");

    let e = write_err(&lib, &[good.clone(), good.clone()]);
    assert!(e.contains("given twice"), "{e}");

    let mut c = good.clone();
    c.arcs[0].pin = "NOPE".into();
    let e = write_err(&lib, &[c]);
    assert!(e.contains("NOPE"), "{e}");

    let mut c = good.clone();
    c.arcs[0].related_pin = "NOPE".into();
    let e = write_err(&lib, &[c]);
    assert!(e.contains("related_pin") && e.contains("NOPE"), "{e}");

    let mut c = good.clone();
    c.pins[1].related_power_pin = "VSSD".into();
    let e = write_err(&lib, &[c]);
    assert!(e.contains("related_power_pin") && e.contains("VSSD"), "{e}");

    let mut c = good.clone();
    c.pg_pins[0].voltage_name = "NOSUPPLY".into();
    let e = write_err(&lib, &[c]);
    assert!(e.contains("voltage_name") && e.contains("NOSUPPLY"), "{e}");

    let mut c = good.clone();
    c.arcs[0].timing_sense = "sideways_unate".into();
    let e = write_err(&lib, &[c]);
    assert!(e.contains("timing_sense"), "{e}");

    let mut c = good.clone();
    if let Some(t) = c.arcs[0].cell_rise.as_mut() {
        t.values[3].pop();
    }
    let e = write_err(&lib, &[c]);
    assert!(e.contains("cell_rise") && e.contains("row 3"), "{e}");

    let mut c = good.clone();
    c.arcs[0].fall_transition = None;
    let e = write_err(&lib, &[c]);
    assert!(e.contains("fall_transition") && e.contains("without"), "{e}");

    let mut c = good.clone();
    c.pins[0].rise_capacitance_f = Some(f64::NAN);
    let e = write_err(&lib, &[c]);
    assert!(e.contains("rise_capacitance"), "{e}");

    let mut c = good.clone();
    c.buses[0].pins.swap(0, 2);
    let e = write_err(&lib, &[c]);
    assert!(e.contains("bus") && e.contains("DM"), "{e}");

    let mut c = good.clone();
    c.arcs[0].when = "A \"quoted\"".into();
    let e = write_err(&lib, &[c]);
    assert!(e.contains("quote"), "{e}");

    // a corner that disagrees with the header
    let mut l2 = lib.clone();
    l2.corner.temperature_c = -40.0;
    let e = write_err(&l2, std::slice::from_ref(&good));
    assert!(e.contains("nom_temperature") && e.contains("-40"), "{e}");
    let mut l3 = lib.clone();
    l3.corner.supplies.insert("VDDIO".into(), 5.5);
    let e = write_err(&l3, std::slice::from_ref(&good));
    assert!(e.contains("VDDIO") && e.contains("5.5"), "{e}");
    let mut l4 = lib.clone();
    l4.corner.supplies.insert("NOSUPPLY".into(), 1.0);
    let e = write_err(&l4, &[good]);
    assert!(e.contains("NOSUPPLY"), "{e}");
}
