//! The writer's voltages in the header's voltage unit: a library written
//! from the kit header with its voltage unit changed to `1mV` holds
//! `nom_voltage`, every `voltage_map` entry and the operating condition's
//! `voltage` as millivolt numbers, reads back as volts, and its
//! `operating_conditions` group gives `nom_voltage` and the corner's
//! temperature. A writer that multiplied by the unit, or subtracted it,
//! in place of dividing fails here.
mod liberty_support;
use liberty_support::*;
use napin::liberty::ast::AttrValue;
use napin::liberty::header::header_from_group;
use napin::liberty::{parse_str, write_library};
use std::path::Path;

/// The kit header with a `1mV` voltage unit; the corner at 27.5 C, a
/// temperature unlike any other number of the header.
fn millivolt_library() -> (napin::liberty::LibraryOut, String) {
    let mut lib = kit_library_out("napin_units_test");
    lib.header.voltage_unit_v = 1e-3;
    lib.header.nom_temperature = 27.5;
    lib.corner.temperature_c = 27.5;
    assert!((lib.header.nom_voltage - 1.8).abs() < 1e-12, "the kit header's nom_voltage: {}", lib.header.nom_voltage);
    let text = write_library(&lib, &[test_cell("napin_pad_units")]).unwrap_or_else(|e| panic!("{e}"));
    (lib, text)
}

fn number(v: &AttrValue) -> f64 {
    match v {
        AttrValue::Simple(s) => s.trim_matches('"').parse().unwrap_or_else(|_| panic!("`{s}` is not a number")),
        AttrValue::Complex(c) => panic!("a complex value {c:?} where a number was expected"),
    }
}

#[test]
fn voltages_are_written_in_millivolts_and_read_back_as_volts() {
    let (lib, text) = millivolt_library();
    let root = parse_str(&text, Path::new("units.lib")).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(root.req_simple("voltage_unit").unwrap().trim_matches('"'), "1mV");
    // as written: numbers of millivolts
    let nom = number(&root.attrs_named("nom_voltage").next().expect("nom_voltage").value);
    assert!((nom - 1800.0).abs() < 1e-6, "nom_voltage written as {nom}, expected 1800 (mV)");
    let mut n = 0;
    for a in root.attrs_named("voltage_map") {
        let AttrValue::Complex(args) = &a.value else { panic!("voltage_map not complex") };
        let v: f64 = args[1].parse().unwrap();
        let volts = lib.header.voltage_map[&args[0]];
        assert!((v - volts * 1000.0).abs() < 1e-6, "voltage_map {}: written {v}, expected {} (mV)", args[0], volts * 1000.0);
        n += 1;
    }
    assert_eq!(n, lib.header.voltage_map.len());
    assert!(lib.header.voltage_map.values().any(|v| *v > 3.0), "a supply other than 1.8 V is checked");
    // read back: volts
    let h = header_from_group(&root).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(h.voltage_unit_v, 1e-3);
    assert!((h.nom_voltage - 1.8).abs() < 1e-9, "nom_voltage reads back as {} V", h.nom_voltage);
    assert_eq!(h.voltage_map.len(), lib.header.voltage_map.len());
    for (k, v) in &lib.header.voltage_map {
        assert!((h.voltage_map[k] - v).abs() < 1e-9, "voltage_map {k} reads back as {} V, written from {v} V", h.voltage_map[k]);
    }
}

#[test]
fn operating_conditions_give_nom_voltage_and_the_corners_temperature() {
    let (lib, text) = millivolt_library();
    let root = parse_str(&text, Path::new("units.lib")).unwrap_or_else(|e| panic!("{e}"));
    let oc = root.groups_of("operating_conditions").next().expect("an operating_conditions group");
    assert_eq!(oc.name(), Some(lib.corner.name.as_str()));
    let nom = number(&root.attrs_named("nom_voltage").next().unwrap().value);
    let v = number(&oc.attrs_named("voltage").next().expect("voltage").value);
    assert!((v - nom).abs() < 1e-9, "operating_conditions voltage {v}, nom_voltage {nom}");
    assert!((v - 1800.0).abs() < 1e-6, "operating_conditions voltage {v}, expected 1800 (mV)");
    let t = number(&oc.attrs_named("temperature").next().expect("temperature").value);
    assert!((t - lib.corner.temperature_c).abs() < 1e-9, "operating_conditions temperature {t}, the corner's {}", lib.corner.temperature_c);
    assert_eq!(root.req_simple("default_operating_conditions").unwrap().trim_matches('"'), lib.corner.name);
}
