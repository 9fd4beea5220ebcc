//! The kit reader on the kit's gpiov2 tt Liberty and sky130_fd_sc_hd tt
//! Liberty. Values asserted here are the ones that stand in those files;
//! they are read for comparison and never written by napin.
mod liberty_support;
use liberty_support::*;
use napin::liberty::kit::{self, KitLib};
use napin::liberty::{parse_file, parse_str};

const CELL: &str = "sky130_fd_io__top_gpiov2";
const WHEN: &str = "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";

fn gpiov2() -> KitLib {
    KitLib::open(&kit_gpiov2_tt()).unwrap_or_else(|e| panic!("{e}"))
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

#[test]
fn pad_out_cell_rise_in_si_units() {
    let k = gpiov2();
    let cell = kit::find_cell(&k.root, CELL).expect("cell");
    let t = kit::timing_group(cell, "PAD", "OUT", WHEN).expect("timing group");
    // the group at the kit file's line 3742
    assert!((3735..=3750).contains(&t.line), "line {}", t.line);
    assert_eq!(kit::timing_attr(t, "timing_sense").expect("sense"), "positive_unate");
    assert_eq!(kit::timing_attr(t, "timing_type").expect("type"), "combinational");
    let tab = kit::read_table(t, "cell_rise", &k.header).expect("cell_rise");
    assert_eq!(tab.index_1.len(), 7);
    assert_eq!(tab.index_2.len(), 7);
    assert_eq!(tab.values.len(), 7);
    // index_1: input transition in seconds (0.01 ns .. 1.5 ns)
    assert!(close(tab.index_1[0], 0.01e-9) && close(tab.index_1[6], 1.5e-9), "{:?}", tab.index_1);
    // index_2: total output net capacitance in farads (1.12721 pF first)
    assert!(close(tab.index_2[0], 1.12721e-12) && close(tab.index_2[6], 551.117e-12), "{:?}", tab.index_2);
    // values in seconds
    assert!(close(tab.values[0][0], 3.0909335e-9), "{}", tab.values[0][0]);
    assert!(close(tab.values[6][6], 40.5838070e-9), "{}", tab.values[6][6]);
    // the other three tables of the arc read too, and differ from cell_rise
    for n in ["cell_fall", "rise_transition", "fall_transition"] {
        let o = kit::read_table(t, n, &k.header).unwrap_or_else(|e| panic!("{n}: {e}"));
        assert_ne!(o.values, tab.values, "{n}");
    }
    assert!(close(kit::read_table(t, "cell_fall", &k.header).expect("cf").values[0][0], 3.3069394e-9));
}

#[test]
fn when_matches_after_collapsing_whitespace() {
    let k = gpiov2();
    let cell = kit::find_cell(&k.root, CELL).expect("cell");
    let a = kit::timing_group(cell, "PAD", "OUT", WHEN).expect("as written");
    let b = kit::timing_group(cell, "PAD", "OUT", "(!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW)").expect("collapsed");
    assert_eq!(a.line, b.line);
    let c = kit::timing_group_of_type(cell, "PAD", "OUT", WHEN, "combinational").expect("typed");
    assert_eq!(a.line, c.line);
    // a when that is in no group
    let e = kit::timing_group(cell, "PAD", "OUT", "(!OE_N & DM[2] & DM[1] & DM[0] & SLOW & HLD_OVR)")
        .expect_err("no match")
        .to_string();
    assert!(e.contains("no timing group") && e.contains("PAD"), "{e}");
    // a wrong timing type
    assert!(kit::timing_group_of_type(cell, "PAD", "OUT", WHEN, "three_state_enable").is_err());
}

#[test]
fn pins_buses_and_caps() {
    let k = gpiov2();
    let cell = kit::find_cell(&k.root, CELL).expect("cell");
    // OUT: 0.037418 / 0.036793 / 0.036167 pF as written at the kit file's line 647
    let c = kit::pin_caps(cell, "OUT", &k.header).expect("caps");
    assert!(close(c.rise_capacitance_f.expect("rise"), 0.037418e-12));
    assert!(close(c.capacitance_f.expect("cap"), 0.036793e-12));
    assert!(close(c.fall_capacitance_f.expect("fall"), 0.036167e-12));
    // PAD gives capacitance only
    let c = kit::pin_caps(cell, "PAD", &k.header).expect("caps");
    assert!(close(c.capacitance_f.expect("cap"), 1.117215e-12));
    assert_eq!((c.rise_capacitance_f, c.fall_capacitance_f), (None, None));
    // a bus bit inside bus (DM)
    let c = kit::pin_caps(cell, "DM[2]", &k.header).expect("caps");
    assert!(close(c.rise_capacitance_f.expect("rise"), 0.006624e-12));
    assert!(kit::pin_group(cell, "DM").expect_err("bus").to_string().contains("bus"));
    assert!(kit::pin_group(cell, "NOPE").expect_err("none").to_string().contains("NOPE"));

    let pad = kit::pin_decl(cell, "PAD").expect("PAD");
    assert_eq!(pad.direction, "inout");
    assert_eq!((pad.related_power_pin.as_str(), pad.related_ground_pin.as_str()), ("VDDIO", "VSSIO"));
    assert!(pad.is_pad);
    assert_eq!(pad.function.as_deref(), Some("(OUT)"));
    assert_eq!(pad.three_state.as_deref(), Some("OE_N"));
    assert_eq!(pad.capacitance_f, None, "capacitances are napin's own, never read into a declaration");
    let dm2 = kit::pin_decl(cell, "DM[2]").expect("DM[2]");
    assert_eq!(
        (dm2.direction.as_str(), dm2.related_power_pin.as_str(), dm2.related_ground_pin.as_str()),
        ("input", "VCCD", "VSSD")
    );
    let esd = kit::pin_decl(cell, "PAD_A_ESD_0_H").expect("analog pin");
    assert_eq!(esd.signal_voltage_type.as_deref(), Some("analog"));

    let pg = kit::pg_pins(cell).expect("pg pins");
    assert_eq!(pg.len(), 10);
    assert!(pg
        .iter()
        .any(|p| p.name == "VDDIO" && p.pg_type == "primary_power" && p.voltage_name == "VDDIO"));
    assert!(pg.iter().any(|p| p.name == "VSSIO_Q" && p.pg_type == "primary_ground"));

    let (pins, buses) = kit::all_pins(cell).expect("all pins");
    let names: Vec<&str> = pins.iter().map(|p| p.name.as_str()).collect();
    for n in [
        "PAD",
        "OUT",
        "OE_N",
        "IN",
        "IN_H",
        "SLOW",
        "HLD_H_N",
        "ENABLE_H",
        "INP_DIS",
        "ANALOG_EN",
        "PAD_A_ESD_0_H",
    ] {
        assert!(names.contains(&n), "{n} missing from {names:?}");
    }
    assert!(!names.iter().any(|n| n.starts_with("DM")), "bus bits are listed under the bus");
    assert_eq!(pins.len(), cell.groups_of("pin").count());
    assert_eq!(buses.len(), 1);
    let dm = &buses[0];
    assert_eq!(
        (dm.name.as_str(), dm.bus_type.as_str(), dm.bit_from, dm.bit_to, dm.direction.as_str()),
        ("DM", "sky130_fd_io__top_gpiov2_dm_bus", 2, 0, "input")
    );
    let bits: Vec<&str> = dm.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(bits, ["DM[2]", "DM[1]", "DM[0]"]);
}

#[test]
fn sc_hd_library_parses_and_its_tables_read() {
    let p = kit_sc_hd_tt();
    let root = parse_file(&p).unwrap_or_else(|e| panic!("{e}"));
    assert!(root.groups_of("cell").count() > 400);
    let h = napin::liberty::header::header_from_group(&root).expect("header");
    let inv = kit::find_cell(&root, "sky130_fd_sc_hd__inv_1").expect("inv_1");
    let t = kit::timing_group(inv, "Y", "A", "").expect("Y<-A");
    assert_eq!(kit::timing_attr(t, "timing_sense").expect("sense"), "negative_unate");
    let tab = kit::read_table(t, "cell_fall", &h).expect("cell_fall");
    assert!(tab.index_1.iter().all(|&x| x > 0.0 && x < 10e-9), "{:?}", tab.index_1);
    assert!(tab.index_2.iter().all(|&x| x > 0.0 && x < 10e-12), "{:?}", tab.index_2);
    let (pins, buses) = kit::all_pins(inv).expect("pins");
    assert_eq!(pins.len(), 2);
    assert!(buses.is_empty());
}

#[test]
fn missing_kit_file_names_the_path() {
    let p = pdk_root().join("nokit/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
    let e = parse_file(&p).expect_err("no file").to_string();
    assert!(e.contains(&p.display().to_string()), "{e}");
}

#[test]
fn cell_not_in_library() {
    let k = gpiov2();
    let e = kit::find_cell(&k.root, "nokit_cell").expect_err("no cell").to_string();
    assert!(e.contains("nokit_cell") && e.contains(&kit_gpiov2_tt().display().to_string()), "{e}");
}

/// A small library written for this test: a table that names an unknown
/// template, a scalar table, a row of the wrong length, a transposed
/// template, and a garbled index.
#[test]
fn table_errors_and_transposed_templates() {
    let text = std::fs::read_to_string(case("tables.lib")).expect("case file");
    let p = case("tables.lib");
    let root = parse_str(&text, &p).expect("parse");
    let h = napin::liberty::header::header_from_group(&root).expect("header");
    let cell = kit::find_cell(&root, "tcell").expect("cell");
    let tg = |when: &str| kit::timing_group(cell, "Y", "A", when).unwrap_or_else(|e| panic!("{e}"));

    let e = kit::read_table(tg("U"), "cell_rise", &h).expect_err("unknown template").to_string();
    assert!(e.contains("no_such_template") && e.contains("tables.lib"), "{e}");
    let e = kit::read_table(tg("S"), "cell_rise", &h).expect_err("scalar").to_string();
    assert!(e.contains("scalar"), "{e}");
    let e = kit::read_table(tg("R"), "cell_rise", &h).expect_err("short row").to_string();
    assert!(e.contains("row 1"), "{e}");
    let e = kit::read_table(tg("G"), "cell_rise", &h).expect_err("garbled index").to_string();
    assert!(e.contains("index_2") && e.contains("abc"), "{e}");
    let e = kit::read_table(tg("R"), "rise_power", &h).expect_err("not a timing table").to_string();
    assert!(e.contains("rise_power"), "{e}");

    // capacitance-first template: returned transposed, index_1 the time axis
    let t = kit::read_table(tg("T"), "cell_rise", &h).expect("transposed");
    let all_close = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| close(*x, *y));
    assert!(all_close(&t.index_1, &[0.1e-9, 0.2e-9, 0.3e-9]), "{:?}", t.index_1);
    assert!(all_close(&t.index_2, &[1e-12, 2e-12]), "{:?}", t.index_2);
    // values(cap 1: 1 2 3 ; cap 2: 4 5 6) -> rows per transition
    let want = [[1e-9, 4e-9], [2e-9, 5e-9], [3e-9, 6e-9]];
    assert_eq!(t.values.len(), 3);
    for (r, w) in t.values.iter().zip(want) {
        assert!(all_close(r, &w), "{:?}", t.values);
    }
    // the same table in the usual order reads identically
    let n = kit::read_table(tg("N"), "cell_rise", &h).expect("normal");
    assert_eq!(n, t);
    // ambiguous: two groups with the same related pin and when
    let e = kit::timing_group(cell, "Y", "A", "D").expect_err("two matches").to_string();
    assert!(e.contains("2 matches"), "{e}");
}

/// Every sky130_fd_io Liberty of the kit's typical corners parses and its
/// header reads, except the pwrdetv2 and sio_macro files: those carry stray
/// ` *` lines after their licence comment (lines 18-20); OpenSTA 3.1 and
/// Yosys 0.69 also stop with a syntax error at line 18 of the sio_macro tt
/// 025C file (liberty_tools.rs runs them on it). The parser must report
/// exactly that defect for them, with line and token.
#[test]
fn kit_fd_io_typical_libraries_parse() {
    let dir = pdk_root().join("sky130A/libs.ref/sky130_fd_io/lib");
    let mut files: Vec<_> = std::fs::read_dir(&dir)
        .unwrap_or_else(|e| panic!("{}: {e}", dir.display()))
        .map(|e| e.expect("dir entry").path())
        .filter(|p| {
            p.file_name()
                .and_then(|n| n.to_str())
                .is_some_and(|n| n.contains("_tt_") && n.ends_with(".lib"))
        })
        .collect();
    files.sort();
    assert!(files.len() >= 20, "{} typical-corner files", files.len());
    let (mut parsed, mut defective) = (0, Vec::new());
    for p in &files {
        let name = p.file_name().and_then(|n| n.to_str()).unwrap_or_default().to_string();
        match parse_file(p) {
            Ok(root) => {
                napin::liberty::header::header_from_group(&root).unwrap_or_else(|e| panic!("{e}"));
                parsed += 1;
            }
            Err(e) => {
                let e = e.to_string();
                assert!(name.contains("__top_pwrdetv2_") || name.contains("__top_sio_macro_"), "{e}");
                assert!(e.contains(":19:") && e.contains("`*`"), "{e}");
                defective.push(name);
            }
        }
    }
    assert!(files.iter().any(|p| p.ends_with("sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib")));
    println!("{parsed} parsed; kit files with the stray ` *` lines: {defective:?}");
}
