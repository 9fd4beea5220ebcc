//! Corners are stated records checked before any run (issue 6, item 3):
//! the trials of a temperature outside -40 to 125 C, and of a corner name
//! that disagrees with its kit Liberty header, on copies of the kit header
//! fixture with one value edited; and every stated corner against the kit
//! Liberty on this machine.
use napin::corner::{record, resolve, CornerName, T_MAX_C, T_MIN_C};
use std::path::PathBuf;

fn fixture() -> PathBuf {
    napin::env::project().unwrap().join("tests/fixtures/liberty/kit_header_tt.lib")
}

/// The header fixture with `from` replaced by `to` (which must occur once).
fn edited(name: &str, from: &str, to: &str) -> PathBuf {
    let t = std::fs::read_to_string(fixture()).unwrap();
    assert_eq!(t.matches(from).count(), 1, "{from}");
    let d = std::env::temp_dir().join(format!("napin-corner-{}", std::process::id()));
    std::fs::create_dir_all(&d).unwrap();
    let p = d.join(format!("{name}.lib"));
    std::fs::write(&p, t.replace(from, to)).unwrap();
    p
}

const T25: &str = "nom_temperature : 25.000000;";

#[test]
fn the_fixture_passes_as_tt() {
    let r = record("tt_tt_025C_1v80_3v30", "tt", &fixture()).unwrap();
    assert_eq!(r.corner.temperature_c, 25.0);
    assert_eq!(r.corner.model_section, "tt");
    assert_eq!(r.corner.supplies["VCCD"], 1.8);
    assert_eq!(r.corner.supplies["VDDIO"], 3.3);
    assert_eq!(r.corner.kit_liberty, fixture());
}

#[test]
fn minus_50_c_is_refused_with_the_range() {
    // the trial: a header at -50 C under a 025C name ran at -50 C before
    let p = edited("m50", T25, "nom_temperature : -50.000000;");
    let e = record("tt_tt_025C_1v80_3v30", "tt", &p).unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains("-50") && e.contains("-40") && e.contains("125"), "{e}");
    // and under a name that says -50 C
    let e = record("tt_tt_n50C_1v80_3v30", "tt", &p).unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains("-50") && e.contains("outside") && e.contains("-40 to 125"), "{e}");
}

#[test]
fn one_fifty_c_is_refused_with_the_range() {
    let p = edited("p150", T25, "nom_temperature : 150.000000;");
    let e = record("tt_tt_150C_1v80_3v30", "tt", &p).unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains("150") && e.contains("outside") && e.contains("-40 to 125"), "{e}");
}

#[test]
fn the_range_ends_are_run_and_just_past_them_refused() {
    for (t, ok) in [(T_MIN_C, true), (T_MAX_C, true), (T_MIN_C - 1.0, false), (T_MAX_C + 1.0, false)] {
        let name = if t < 0.0 { format!("tt_tt_n{:02}C_1v80_3v30", -t as i64) } else { format!("tt_tt_{:03}C_1v80_3v30", t as i64) };
        let p = edited(&format!("t{t}"), T25, &format!("nom_temperature : {t:.6};"));
        let r = record(&name, "tt", &p);
        assert_eq!(r.is_ok(), ok, "{name}: {:?}", r.err());
    }
}

#[test]
fn a_name_whose_temperature_disagrees_with_its_header_names_both() {
    let p = edited("t100", T25, "nom_temperature : 100.000000;");
    let e = record("tt_tt_025C_1v80_3v30", "tt", &p).unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains("25 C") && e.contains("100 C") && e.contains("t100.lib"), "{e}");
}

#[test]
fn a_name_whose_supplies_disagree_names_both() {
    let p = edited("vccd", "voltage_map(\"VCCD\",1.800000);", "voltage_map(\"VCCD\",1.950000);");
    let e = record("tt_tt_025C_1v80_3v30", "tt", &p).unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains("VCCD") && e.contains("1.8") && e.contains("1.95"), "{e}");
    let p = edited("vddio", "voltage_map(\"VDDIO\",3.300000);", "voltage_map(\"VDDIO\",5.500000);");
    let e = record("tt_tt_025C_1v80_3v30", "tt", &p).unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains("VDDIO") && e.contains("3.3") && e.contains("5.5"), "{e}");
}

#[test]
fn process_letters_must_match_the_model_section() {
    let e = record("tt_tt_025C_1v80_3v30", "ff", &fixture()).unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains("`tt`") && e.contains("`ff`"), "{e}");
    let e = record("ff_ss_025C_1v80_3v30", "ff", &fixture()).unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains("`ff`") && e.contains("`ss`") && e.contains("differ"), "{e}");
}

#[test]
fn a_garbled_or_missing_header_fails() {
    let p = edited("garbled", T25, "nom_temperature : warm;");
    assert!(record("tt_tt_025C_1v80_3v30", "tt", &p).is_err());
    let missing = std::env::temp_dir().join("napin-corner-nokit.lib");
    let e = record("tt_tt_025C_1v80_3v30", "tt", &missing).unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains("napin-corner-nokit.lib"), "{e}");
}

#[test]
fn every_stated_corner_agrees_with_the_kit_liberty() {
    // config/corners.toml against the kit on this machine: each stated
    // corner's name, section, temperature and supplies
    let stated = napin::corner::load(&napin::corner::corners_file().unwrap()).unwrap();
    assert!(stated.contains_key("tt_tt_025C_1v80_3v30"));
    for (name, e) in &stated {
        let r = resolve("sky130_fd_io__top_gpiov2", name).unwrap_or_else(|err| panic!("{name}: {err}"));
        let n = CornerName::parse(name).unwrap();
        assert_eq!(r.corner.model_section, e.model_section);
        assert_eq!(r.corner.temperature_c, n.temperature_c, "{name}");
        assert!((r.corner.supplies["VCCD"] - n.vccd_v).abs() < 1e-9, "{name}");
        assert!((r.corner.supplies["VDDIO"] - n.vddio_v).abs() < 1e-9, "{name}");
    }
    let e = resolve("sky130_fd_io__top_gpiov2", "ff_ss_100C_1v95_1v65").unwrap_err().to_string();
    println!("{e}");
    assert!(e.contains("unknown corner") && e.contains("tt_tt_025C_1v80_3v30"), "{e}");
}
