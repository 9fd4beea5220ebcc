//! A cell is released only with every pin capacitance the kit gives
//! (issue 6, item 5): one pin's capacitance left out, or never measured,
//! leaves the cell out whole and the released library empty; the empty
//! library is written, read back and read by OpenSTA; OpenSTA check (a)
//! fails on a released library whose pin has no capacitance.
mod verify_common;
use napin::checks::{sta::sta_read_released, Tools};
use napin::liberty::{write_library, LibraryOut};
use napin::model::{CellModel, PgPin, Table2};
use napin::verify::gate::{release_cell, RequiredCap, Verdict};
use napin::verify::readback::read_back_opt;
use std::path::{Path, PathBuf};
use verify_common::pin;

fn lib_out() -> LibraryOut {
    verify_common::kit_small_lib_out("napin_release", "written by tests/release_whole_cell.rs")
}

fn table(k: f64) -> Table2 {
    verify_common::table3(k)
}

fn model() -> CellModel {
    let mut c = verify_common::cell(
        vec![pin("OUT", Some(10e-15), 11e-15, 9e-15), pin("PAD", Some(1e-12), 1.1e-12, 0.9e-12), pin("OE_N", None, 0.0, 0.0)],
        "( !OE_N )",
        [table(1.0), table(1.2), table(0.5), table(0.4)],
    );
    for p in c.pins.iter_mut().filter(|p| p.name == "PAD") {
        p.direction = "inout".into();
    }
    // OE_N: declared, not measured
    for p in c.pins.iter_mut().filter(|p| p.name == "OE_N") {
        p.rise_capacitance_f = None;
        p.fall_capacitance_f = None;
    }
    c.pg_pins = vec![
        PgPin { name: "VCCD".into(), voltage_name: "VCCD".into(), pg_type: "primary_power".into() },
        PgPin { name: "VSSD".into(), voltage_name: "VSSD".into(), pg_type: "primary_ground".into() },
    ];
    c
}

fn all3(pin: &str) -> RequiredCap {
    RequiredCap { pin: pin.into(), attrs: vec!["capacitance".into(), "rise_capacitance".into(), "fall_capacitance".into()] }
}

fn v(entry: &str, pass: bool) -> Verdict {
    Verdict { check: "kit".into(), entry: entry.into(), value: if pass { 0.01 } else { 0.5 }, limit: "10%".into(), pass, detail: String::new() }
}

fn passing(c: &CellModel) -> Vec<Verdict> {
    napin::verify::gate::measured_entries(c).iter().map(|e| v(e, true)).collect()
}

#[test]
fn every_required_capacitance_released_keeps_the_cell() {
    let c = model();
    let (cell, removed) = release_cell(&c, &passing(&c), &[all3("PAD"), all3("OUT")]);
    assert!(cell.is_some(), "{removed:?}");
    assert!(removed.is_empty(), "{removed:?}");
}

#[test]
fn one_pin_failing_leaves_the_cell_out_whole_each_pin_each_attribute() {
    let c = model();
    for p in ["PAD", "OUT"] {
        for attr in ["capacitance", "rise_capacitance", "fall_capacitance"] {
            let mut vs = passing(&c);
            for x in vs.iter_mut().filter(|x| x.entry == format!("{p}:{attr}")) {
                x.pass = false;
            }
            let (cell, removed) = release_cell(&c, &vs, &[all3("PAD"), all3("OUT")]);
            assert!(cell.is_none(), "{p}:{attr}");
            let last = removed.last().unwrap();
            assert!(last.starts_with("cell pad (whole)") && last.contains(&format!("{p} ({attr}: left out by a failed check)")), "{last}");
            let other = if p == "PAD" { "OUT (" } else { "PAD (" };
            assert!(!last.contains(other), "only {p} fails: {last}");
        }
    }
}

#[test]
fn a_pin_never_measured_leaves_the_cell_out_whole() {
    let c = model();
    let (cell, removed) = release_cell(&c, &passing(&c), &[all3("PAD"), all3("OUT"), all3("OE_N")]);
    assert!(cell.is_none());
    assert!(removed.last().unwrap().contains("OE_N (capacitance, rise_capacitance, fall_capacitance: not measured)"), "{removed:?}");
    let (cell, removed) = release_cell(&c, &passing(&c), &[all3("PAD"), all3("NOKIT_PIN")]);
    assert!(cell.is_none());
    assert!(removed.last().unwrap().contains("NOKIT_PIN (no such pin in the model)"), "{removed:?}");
}

#[test]
fn a_required_attribute_the_kit_gives_alone_is_checked_alone() {
    // the kit gives only `capacitance` on a pin: rise and fall are not required
    let mut c = model();
    for p in c.pins.iter_mut().filter(|p| p.name == "OUT") {
        p.rise_capacitance_f = None;
        p.fall_capacitance_f = None;
    }
    let only = RequiredCap { pin: "OUT".into(), attrs: vec!["capacitance".into()] };
    assert!(release_cell(&c, &passing(&c), &[all3("PAD"), only.clone()]).0.is_some());
    assert!(release_cell(&c, &passing(&c), &[all3("PAD"), all3("OUT")]).0.is_none());
}

fn scratch(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join("release_whole_cell").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn required_pins() -> Vec<(String, String)> {
    vec![("pad".into(), "PAD".into()), ("pad".into(), "OUT".into())]
}

#[test]
fn an_empty_released_library_is_written_read_back_and_read_by_opensta() {
    let d = scratch("empty");
    let p = d.join("released.lib");
    std::fs::write(&p, write_library(&lib_out(), &[]).unwrap()).unwrap();
    assert!(read_back_opt(&p, None, "pad").unwrap().is_none());
    let r = sta_read_released(&Tools::default(), &p, &required_pins(), &d.join("sta")).unwrap();
    assert_eq!(r.libs[0].cells, 0);
    // a library said to be empty that holds the cell is an error
    let full = d.join("full.lib");
    std::fs::write(&full, write_library(&lib_out(), &[model()]).unwrap()).unwrap();
    let e = read_back_opt(&full, None, "pad").unwrap_err().to_string();
    assert!(e.contains("should hold no cell"), "{e}");
}

#[test]
fn opensta_check_a_fails_on_a_released_pin_without_capacitance() {
    let d = scratch("nocap");
    let good = d.join("good.lib");
    std::fs::write(&good, write_library(&lib_out(), &[model()]).unwrap()).unwrap();
    let r = sta_read_released(&Tools::default(), &good, &required_pins(), &d.join("sta_good")).unwrap();
    assert_eq!(r.libs[0].cells, 1);
    assert!(r.pins.iter().any(|p| p.pin == "PAD" && p.capacitance > 0.9), "{:?}", r.pins);
    // one pin's capacitance missing, the other's present: only that pin is named
    for (gone, kept) in [("OUT", "PAD"), ("PAD", "OUT")] {
        let mut m = model();
        for p in m.pins.iter_mut().filter(|p| p.name == gone) {
            p.capacitance_f = None;
            p.rise_capacitance_f = None;
            p.fall_capacitance_f = None;
        }
        let bad = d.join(format!("no_{gone}.lib"));
        std::fs::write(&bad, write_library(&lib_out(), &[m]).unwrap()).unwrap();
        let e = sta_read_released(&Tools::default(), &bad, &required_pins(), &d.join(format!("sta_no_{gone}"))).unwrap_err().to_string();
        assert!(e.contains(&format!("pad/{gone}")) && !e.contains(&format!("pad/{kept}")), "{e}");
    }
    // a missing file and a garbled one fail
    assert!(sta_read_released(&Tools::default(), &d.join("nokit.lib"), &required_pins(), &d.join("sta_missing")).is_err());
    let garbled = d.join("garbled.lib");
    std::fs::write(&garbled, std::fs::read_to_string(&good).unwrap().replacen("capacitance", "capacitance : : ;", 1)).unwrap();
    assert!(sta_read_released(&Tools::default(), &garbled, &required_pins(), &d.join("sta_garbled")).is_err());
}
