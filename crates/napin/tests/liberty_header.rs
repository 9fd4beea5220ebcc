//! `read_header` on the kit file, on the trimmed fixture copy of its
//! header, on a path that does not exist, and on copies of the fixture with
//! each required attribute removed or garbled.
mod liberty_support;
use liberty_support::*;
use napin::liberty::header::{read_header, REQUIRED_HEADER_ATTRS};
use napin::liberty::parse_file;
use napin::model::LibHeader;
use std::path::PathBuf;

/// The values as they stand in the kit file's header (lines 18-110).
fn check_kit_values(h: &LibHeader) {
    assert_eq!(h.library, "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30");
    assert_eq!(h.time_unit_s, 1e-9);
    assert_eq!(h.cap_unit_f, 1e-12);
    assert_eq!(h.voltage_unit_v, 1.0);
    assert_eq!(h.input_threshold_pct_rise, 50.0);
    assert_eq!(h.input_threshold_pct_fall, 50.0);
    assert_eq!(h.output_threshold_pct_rise, 50.0);
    assert_eq!(h.output_threshold_pct_fall, 50.0);
    assert_eq!(h.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(h.slew_lower_threshold_pct_fall, 20.0);
    assert_eq!(h.slew_upper_threshold_pct_rise, 80.0);
    assert_eq!(h.slew_upper_threshold_pct_fall, 80.0);
    assert_eq!(h.slew_derate_from_library, 1.0);
    // `default_max_transition : 1.500000;` in the kit's 1ns unit
    assert!((h.default_max_transition_s - 1.5e-9).abs() < 1e-21, "{}", h.default_max_transition_s);
    assert_eq!(h.nom_process, 1.0);
    assert_eq!(h.nom_temperature, 25.0);
    assert_eq!(h.nom_voltage, 1.8);
    let want = [
        ("VSS", 0.0),
        ("VCCD", 1.8),
        ("VCCHIB", 1.8),
        ("VDDA", 3.3),
        ("VDDIO", 3.3),
        ("VDDIO_Q", 3.3),
        ("VSSA", 0.0),
        ("VSSD", 0.0),
        ("VSSIO", 0.0),
        ("VSSIO_Q", 0.0),
        ("VSWITCH", 3.3),
    ];
    assert_eq!(h.voltage_map.len(), want.len(), "{:?}", h.voltage_map);
    for (k, v) in want {
        assert_eq!(h.voltage_map.get(k), Some(&v), "{k}");
    }
}

#[test]
fn kit_header_values() {
    let h = read_header(&kit_gpiov2_tt()).expect("kit header");
    check_kit_values(&h);
    assert_eq!(h.path, kit_gpiov2_tt());
}

#[test]
fn trimmed_fixture_reads_the_same() {
    let kit = read_header(&kit_gpiov2_tt()).expect("kit header");
    let fx = read_header(&fixture("kit_header_tt.lib")).expect("fixture header");
    check_kit_values(&fx);
    assert_eq!(LibHeader { path: kit.path.clone(), ..fx }, kit);
    // the fixture holds no cell and no timing table
    let root = parse_file(&fixture("kit_header_tt.lib")).expect("parse");
    assert!(root.groups_of("cell").next().is_none());
}

#[test]
fn missing_kit_names_the_path() {
    let p = pdk_root().join("nokit/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
    let e = read_header(&p).expect_err("nokit must fail").to_string();
    assert!(e.contains(&p.display().to_string()), "{e}");
    let e = napin::liberty::KitLib::open(&p).expect_err("nokit must fail").to_string();
    assert!(e.contains("nokit"), "{e}");
}

#[test]
fn sc_hd_header_reads() {
    let h = read_header(&kit_sc_hd_tt()).expect("sc_hd header");
    assert_eq!(h.library, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(h.time_unit_s, 1e-9);
    assert_eq!(h.cap_unit_f, 1e-12);
    assert_eq!(h.voltage_map.get("VPWR"), Some(&1.8));
}

// ------------------------------------------------ removed / garbled attributes

fn fixture_text() -> String {
    std::fs::read_to_string(fixture("kit_header_tt.lib")).expect("fixture")
}

/// Byte ranges of every statement of the library-level attribute `name`:
/// from the start of its line to the `;` that ends it.
fn statements(text: &str, name: &str) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    let mut pos = 0;
    for line in text.split_inclusive('\n') {
        let t = line.trim_start();
        if let Some(rest) = t.strip_prefix(name) {
            if rest.starts_with([' ', '\t', ':', '(']) {
                let end = pos + text[pos..].find(';').expect("statement end") + 1;
                out.push((pos, end));
            }
        }
        pos += line.len();
    }
    out
}

fn with_removed(name: &str) -> String {
    let mut t = fixture_text();
    let st = statements(&t, name);
    assert!(!st.is_empty(), "`{name}` not found in the fixture");
    for (a, b) in st.into_iter().rev() {
        t.replace_range(a..b, "");
    }
    t
}

/// The statement rewritten with a value of the right shape but wrong content.
fn garbled_statement(name: &str) -> String {
    match name {
        "time_unit" => "\ttime_unit : \"1fortnight\";".into(),
        "capacitive_load_unit" => "\tcapacitive_load_unit(1.000000, \"parsec\");".into(),
        "voltage_unit" => "\tvoltage_unit : \"1furlong\";".into(),
        "voltage_map" => "\tvoltage_map(\"VCCD\",high);".into(),
        _ => format!("\t{name} : fifty;"),
    }
}

fn with_garbled(name: &str) -> String {
    let mut t = fixture_text();
    let st = statements(&t, name);
    assert!(!st.is_empty(), "`{name}` not found in the fixture");
    // garble the first statement (for voltage_map, one entry of many)
    let (a, b) = st[0];
    t.replace_range(a..b, &garbled_statement(name));
    t
}

fn header_error(test: &str, text: &str) -> String {
    let dir = scratch(test);
    let p: PathBuf = dir.join("kit_header_tt_edited.lib");
    std::fs::write(&p, text).expect("write");
    match read_header(&p) {
        Ok(h) => panic!("{test}: expected an error, read {h:?}"),
        Err(e) => {
            let s = e.to_string();
            assert!(s.contains(&p.display().to_string()), "{test}: error does not name the file: {s}");
            s
        }
    }
}

macro_rules! attr_tests {
    ($($attr:ident),* $(,)?) => {
        mod removed {
            use super::*;
            $(
                #[test]
                fn $attr() {
                    let name = stringify!($attr);
                    let e = header_error(concat!("removed_", stringify!($attr)), &with_removed(name));
                    assert!(e.contains(&format!("`{name}`")), "{name}: {e}");
                }
            )*
        }
        mod garbled {
            use super::*;
            $(
                #[test]
                fn $attr() {
                    let name = stringify!($attr);
                    let e = header_error(concat!("garbled_", stringify!($attr)), &with_garbled(name));
                    assert!(e.contains(&format!("`{name}`")), "{name}: {e}");
                }
            )*
        }
        #[test]
        fn every_required_attribute_has_its_tests() {
            let tested = [$(stringify!($attr)),*];
            assert_eq!(tested.as_slice(), REQUIRED_HEADER_ATTRS);
        }
    };
}

attr_tests!(
    time_unit,
    capacitive_load_unit,
    voltage_unit,
    input_threshold_pct_rise,
    input_threshold_pct_fall,
    output_threshold_pct_rise,
    output_threshold_pct_fall,
    slew_lower_threshold_pct_rise,
    slew_lower_threshold_pct_fall,
    slew_upper_threshold_pct_rise,
    slew_upper_threshold_pct_fall,
    slew_derate_from_library,
    default_max_transition,
    nom_process,
    nom_temperature,
    nom_voltage,
    voltage_map,
);

#[test]
fn out_of_range_values_are_errors() {
    let cases = [
        ("input_threshold_pct_rise", "\tinput_threshold_pct_rise : 150.0;"),
        ("slew_lower_threshold_pct_rise", "\tslew_lower_threshold_pct_rise : 85.0;"),
        ("slew_derate_from_library", "\tslew_derate_from_library : 0.0;"),
        ("default_max_transition", "\tdefault_max_transition : 0.0;"),
        ("default_max_transition", "\tdefault_max_transition : -1.5;"),
        ("nom_voltage", "\tnom_voltage : -1.8;"),
        ("time_unit", "\ttime_unit : \"0ns\";"),
    ];
    for (name, stmt) in cases {
        let mut t = fixture_text();
        let (a, b) = statements(&t, name)[0];
        t.replace_range(a..b, stmt);
        let e = header_error(&format!("range_{name}"), &t);
        assert!(e.contains(&format!("`{name}`")), "{name}: {e}");
    }
    // an attribute given twice with the same name
    let mut t = fixture_text();
    let (_, b) = statements(&t, "nom_voltage")[0];
    t.insert_str(b, "\n\tnom_voltage : 1.95;");
    let e = header_error("twice_nom_voltage", &t);
    assert!(e.contains("`nom_voltage`") && e.contains("2 times"), "{e}");
}

/// Parse errors name the file, the line and the offending token
/// (tests/cases/liberty/parse_error_line_9.lib has `=` for `:` on line 9).
#[test]
fn parse_error_names_line_and_token() {
    let p = case("parse_error_line_9.lib");
    let e = read_header(&p).expect_err("parse error").to_string();
    assert!(e.contains(&format!("{}:9:", p.display())), "{e}");
    assert!(e.contains("`=`"), "{e}");
}

#[test]
fn library_without_a_name_is_an_error() {
    let t = fixture_text().replacen("library (\"sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30\")", "library ()", 1);
    assert_ne!(t, fixture_text());
    let e = header_error("no_library_name", &t);
    assert!(e.contains("`library`"), "{e}");
}
