//! `merge_libraries` on libraries written by `write_library`.
mod liberty_support;
use liberty_support::*;
use napin::liberty::{merge_libraries, parse_str, write_library, LibraryOut};
use napin::model::CellModel;
use std::path::{Path, PathBuf};

fn write(dir: &Path, file: &str, lib: &LibraryOut, cells: &[CellModel]) -> PathBuf {
    let p = dir.join(file);
    std::fs::write(&p, write_library(lib, cells).unwrap_or_else(|e| panic!("{e}"))).expect("write");
    p
}

#[test]
fn two_single_cell_libraries_merge_into_one() {
    let dir = scratch("merge_two");
    let lib = kit_library_out("napin_part");
    let a = write(&dir, "a.lib", &lib, &[test_cell("napin_pad_a")]);
    let mut cb = test_cell("napin_pad_b");
    // no analog pin in b: the headers still agree
    cb.pins.retain(|p| p.signal_voltage_type.is_none());
    cb.arcs[2].cell_rise = Some(table(4, 5, 0.66e-9));
    cb.arcs[2].rise_transition = Some(table(4, 5, 0.12e-9));
    let b = write(&dir, "b.lib", &lib, &[cb.clone()]);
    let text = merge_libraries(&[a, b], "napin_ring").expect("merge");
    let root = parse_str(&text, Path::new("merged.lib")).expect("parse merged");
    assert_eq!(root.args, vec!["napin_ring"]);
    let cells: Vec<&str> = root.groups_of("cell").filter_map(|g| g.name()).collect();
    assert_eq!(cells, ["napin_pad_a", "napin_pad_b"]);
    // every value of both cells survives, with the header of the parts
    let merged_lib = LibraryOut {
        name: "napin_ring".into(),
        ..lib
    };
    compare_written(&root, &merged_lib, &[test_cell("napin_pad_a"), cb]).unwrap_or_else(|e| panic!("{e}"));
    // the extra template of b sits with the others, before the cells, and
    // default_operating_conditions follows its group
    let pos = |s: &str| text.find(s).unwrap_or_else(|| panic!("`{s}` not in merged text"));
    assert!(pos("lu_table_template (napin_del_4x5)") < pos("cell (napin_pad_a)"));
    assert!(pos("operating_conditions (tt_tt_025C_1v80_3v30)") < pos("default_operating_conditions"));
    assert_eq!(root.groups_of("lu_table_template").count(), 3);
    assert_eq!(root.groups_of("type").count(), 1);
}

#[test]
fn different_thresholds_fail_naming_attribute_and_files() {
    let dir = scratch("merge_thresholds");
    let lib = kit_library_out("napin_part");
    let a = write(&dir, "a.lib", &lib, &[test_cell("napin_pad_a")]);
    let mut lib2 = lib.clone();
    lib2.header.input_threshold_pct_rise = 40.0;
    let b = write(&dir, "b.lib", &lib2, &[test_cell("napin_pad_b")]);
    let e = merge_libraries(&[a.clone(), b.clone()], "napin_ring")
        .expect_err("thresholds differ")
        .to_string();
    assert!(e.contains("`input_threshold_pct_rise`"), "{e}");
    assert!(e.contains(&a.display().to_string()) && e.contains(&b.display().to_string()), "{e}");
    assert!(e.contains("50") && e.contains("40"), "{e}");
}

#[test]
fn different_units_fail() {
    let dir = scratch("merge_units");
    let lib = kit_library_out("napin_part");
    let a = write(&dir, "a.lib", &lib, &[test_cell("napin_pad_a")]);
    let mut lib2 = lib.clone();
    lib2.header.time_unit_s = 1e-12;
    let b = write(&dir, "b.lib", &lib2, &[test_cell("napin_pad_b")]);
    let e = merge_libraries(&[a, b], "napin_ring").expect_err("units differ").to_string();
    assert!(e.contains("`time_unit`"), "{e}");
}

#[test]
fn duplicate_cell_fails_naming_both_files() {
    let dir = scratch("merge_dup");
    let lib = kit_library_out("napin_part");
    let a = write(&dir, "a.lib", &lib, &[test_cell("napin_pad_a")]);
    let b = write(&dir, "b.lib", &lib, &[test_cell("napin_pad_a")]);
    let e = merge_libraries(&[a.clone(), b.clone()], "napin_ring").expect_err("duplicate").to_string();
    assert!(
        e.contains("napin_pad_a") && e.contains(&a.display().to_string()) && e.contains(&b.display().to_string()),
        "{e}"
    );
}

#[test]
fn conflicting_library_group_fails() {
    let dir = scratch("merge_type");
    let lib = kit_library_out("napin_part");
    let a = write(&dir, "a.lib", &lib, &[test_cell("napin_pad_a")]);
    let b = write(&dir, "b.lib", &lib, &[test_cell("napin_pad_b")]);
    let t = std::fs::read_to_string(&b).expect("b");
    let t2 = t.replacen("bit_width : 3 ;", "bit_width : 4 ;", 1);
    assert_ne!(t, t2);
    std::fs::write(&b, t2).expect("b");
    let e = merge_libraries(&[a, b], "napin_ring").expect_err("type differs").to_string();
    assert!(e.contains("type (napin_dm_bus)"), "{e}");
}

#[test]
fn nothing_or_a_missing_file_fails() {
    assert!(merge_libraries(&[], "napin_ring").is_err());
    let dir = scratch("merge_missing");
    let lib = kit_library_out("napin_part");
    let a = write(&dir, "a.lib", &lib, &[test_cell("napin_pad_a")]);
    let missing = dir.join("nokit.lib");
    let e = merge_libraries(&[a, missing.clone()], "napin_ring").expect_err("missing").to_string();
    assert!(e.contains(&missing.display().to_string()), "{e}");
}

/// A library named and commented as `napin run` names it, for `pad` at
/// `corner` of netlist class `class`.
fn napin_lib(dir: &Path, file: &str, pad: &str, corner: &str, class: &str, named: bool) -> PathBuf {
    let mut lib = kit_library_out(&if named { format!("napin_{pad}__{corner}__{class}") } else { "napin_part".to_string() });
    lib.comment = format!("napin released library for {pad} at {corner}, netlist class `{class}` (a test library): values from nowhere.");
    write(dir, file, &lib, &[test_cell(pad)])
}

#[test]
fn the_corner_and_class_are_read_from_the_name_or_the_comment() {
    use napin::liberty::merge::corner_and_class;
    let tt = "tt_tt_025C_1v80_3v30";
    for (name, class) in [("napin_sky130_fd_io__top_gpiov2__tt_tt_025C_1v80_3v30__plain", "plain"), ("napin_sky130_fd_io__tt_tt_025C_1v80_3v30__extracted_candidate", "extracted"), ("napin_x__tt_tt_025C_1v80_3v30__plain_caps", "plain")] {
        assert_eq!(corner_and_class(name, ""), (Some(tt.to_string()), Some(class.to_string())), "{name}");
    }
    let comment = format!("/*\n * napin released library for pad at {tt}, netlist class `extracted` (x): y.\n */\nlibrary (napin_part) {{\n}}\n");
    assert_eq!(corner_and_class("napin_part", &comment), (Some(tt.to_string()), Some("extracted".to_string())));
    assert_eq!(corner_and_class("napin_part", "library (napin_part) {\n}\n"), (None, None));
    assert_eq!(corner_and_class("napin_x__tt__nokit", ""), (None, None), "not a class");
}

#[test]
fn different_netlist_classes_are_refused_naming_both() {
    let dir = scratch("merge_classes");
    let tt = "tt_tt_025C_1v80_3v30";
    for named in [true, false] {
        let a = napin_lib(&dir, "a.lib", "napin_pad_a", tt, "plain", named);
        let b = napin_lib(&dir, "b.lib", "napin_pad_b", tt, "extracted", named);
        let e = merge_libraries(&[a.clone(), b.clone()], "napin_ring").expect_err("classes differ").to_string();
        for s in [a.display().to_string(), b.display().to_string(), "`plain`".into(), "`extracted`".into(), "netlist class".into()] {
            assert!(e.contains(&s), "named {named}: `{s}` missing from: {e}");
        }
    }
}

#[test]
fn different_corners_are_refused_naming_both() {
    let dir = scratch("merge_corners");
    let a = napin_lib(&dir, "a.lib", "napin_pad_a", "tt_tt_025C_1v80_3v30", "plain", true);
    let b = napin_lib(&dir, "b.lib", "napin_pad_b", "ff_ff_n40C_1v95_5v50", "plain", true);
    let e = merge_libraries(&[a.clone(), b.clone()], "napin_ring").expect_err("corners differ").to_string();
    for s in [a.display().to_string(), b.display().to_string(), "`tt_tt_025C_1v80_3v30`".into(), "`ff_ff_n40C_1v95_5v50`".into(), "corner".into()] {
        assert!(e.contains(&s), "`{s}` missing from: {e}");
    }
}

#[test]
fn one_class_merges_and_the_merged_library_names_it() {
    let dir = scratch("merge_one_class");
    let tt = "tt_tt_025C_1v80_3v30";
    let a = napin_lib(&dir, "a.lib", "napin_pad_a", tt, "plain", true);
    let b = napin_lib(&dir, "b.lib", "napin_pad_b", tt, "plain", false);
    let text = merge_libraries(&[a, b], "napin_ring").expect("one class");
    assert!(text.contains(&format!("at {tt}, netlist class `plain`")), "{text}");
    // the merged library keeps its class: merging it with another class fails
    let m = dir.join("merged.lib");
    std::fs::write(&m, &text).unwrap();
    let c = napin_lib(&dir, "c.lib", "napin_pad_c", tt, "extracted", true);
    let e = merge_libraries(&[m.clone(), c.clone()], "napin_ring2").expect_err("merged plain with extracted").to_string();
    assert!(e.contains(&m.display().to_string()) && e.contains(&c.display().to_string()) && e.contains("`plain`") && e.contains("`extracted`"), "{e}");
}
