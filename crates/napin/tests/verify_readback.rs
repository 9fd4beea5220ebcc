//! `read_back` on small libraries written by napin's own writer, then
//! edited: only a group or attribute that is not there reads as absent;
//! a duplicate, a missing required attribute, a garbled number, a parse
//! error or a missing file is an error naming the file.
mod verify_common;
use napin::liberty::{read_header, write_library, LibraryOut};
use napin::model::{CellModel, PgPin, Table2, TimingArc};
use napin::verify::readback::read_back;
use std::path::{Path, PathBuf};
use verify_common::pin;

fn kit_small() -> PathBuf {
    napin::env::project().unwrap().join("tests/cases/verify/kit_small.lib")
}

/// A library in kit_small.lib's header (1ns, 1pF).
fn lib_out() -> LibraryOut {
    verify_common::kit_small_lib_out("napin_readback", "written by tests/verify_readback.rs")
}

fn table(k: f64) -> Table2 {
    verify_common::table3(k)
}

/// Pins OUT, PAD, IN; arcs PAD<-OUT and IN<-PAD.
fn model() -> CellModel {
    let mut c = verify_common::cell(
        vec![pin("OUT", Some(10e-15), 11e-15, 9e-15), pin("PAD", Some(1e-12), 1.1e-12, 0.9e-12), pin("IN", Some(3e-15), 3.1e-15, 2.9e-15)],
        "( !OE_N )",
        [table(1.0), table(1.2), table(0.5), table(0.4)],
    );
    c.pg_pins = vec![
        PgPin { name: "VCCD".into(), voltage_name: "VCCD".into(), pg_type: "primary_power".into() },
        PgPin { name: "VSSD".into(), voltage_name: "VSSD".into(), pg_type: "primary_ground".into() },
    ];
    c.arcs.push(TimingArc {
        pin: "IN".into(),
        related_pin: "PAD".into(),
        timing_type: "combinational".into(),
        timing_sense: "positive_unate".into(),
        when: "( !INP_DIS )".into(),
        sdf_cond: "INP_DIS==1'b0".into(),
        cell_rise: Some(table(0.6)),
        cell_fall: Some(table(0.7)),
        rise_transition: Some(table(0.1)),
        fall_transition: Some(table(0.09)),
    });
    c
}

fn text_of(c: &CellModel) -> String {
    write_library(&lib_out(), std::slice::from_ref(c)).expect("write")
}

fn scratch(name: &str, text: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join("verify_readback");
    std::fs::create_dir_all(&d).expect("scratch folder");
    let p = d.join(format!("{name}.lib"));
    std::fs::write(&p, text).expect("write scratch library");
    p
}

/// Byte range of the `n`-th group whose first line, trimmed, starts with
/// `head`: from the start of that line to the end of the line that closes
/// it (a `}` at the same indentation).
fn block(text: &str, head: &str, n: usize) -> std::ops::Range<usize> {
    let mut pos = 0;
    let mut seen = 0;
    let mut start = None;
    let mut indent = String::new();
    for line in text.split_inclusive('\n') {
        let end = pos + line.len();
        match &start {
            None if line.trim_start().starts_with(head) => {
                if seen == n {
                    start = Some(pos);
                    indent = line[..line.len() - line.trim_start().len()].to_string();
                }
                seen += 1;
            }
            Some(s) if line.trim_end() == format!("{indent}}}") => return *s..end,
            _ => {}
        }
        pos = end;
    }
    panic!("no group {n} starting `{head}`");
}

/// `text` with the first group starting `head` given twice.
fn doubled(text: &str, head: &str) -> String {
    let r = block(text, head, 0);
    format!("{}{}{}", &text[..r.end], &text[r.clone()], &text[r.end..])
}

/// `text` with `from` replaced once; `from` must be there.
fn edit(text: &str, from: &str, to: &str) -> String {
    assert!(text.contains(from), "`{from}` not in the written text");
    text.replacen(from, to, 1)
}

/// read_back of `text` with the full model must fail, naming the file.
fn must_fail(name: &str, text: &str) -> String {
    let p = scratch(name, text);
    let e = read_back(&p, &model()).map(|_| ()).expect_err(name).to_string();
    assert!(e.contains(&p.display().to_string()), "{name}: error does not name the file: {e}");
    e
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs()
}

fn same_table(a: &Option<Table2>, b: &Option<Table2>) -> bool {
    match (a, b) {
        (Some(a), Some(b)) => {
            let flat = |t: &Table2| t.index_1.iter().chain(&t.index_2).chain(t.values.iter().flatten()).copied().collect::<Vec<f64>>();
            let (x, y) = (flat(a), flat(b));
            x.len() == y.len() && x.iter().zip(&y).all(|(p, q)| close(*p, *q))
        }
        (None, None) => true,
        _ => false,
    }
}

#[test]
fn a_written_library_reads_back_whole() {
    let m = model();
    let back = read_back(&scratch("whole", &text_of(&m)), &m).unwrap_or_else(|e| panic!("{e}"));
    for (p, q) in m.signal_pins().zip(back.signal_pins()) {
        for ((n, a), (_, b)) in p.caps().iter().zip(q.caps().iter()) {
            assert!(close(b.unwrap(), a.unwrap()), "{} {n}", p.name);
        }
    }
    assert_eq!(back.arcs.len(), 2);
    for (a, b) in m.arcs.iter().zip(&back.arcs) {
        assert_eq!((&a.timing_type, &a.timing_sense, &a.when, &a.sdf_cond), (&b.timing_type, &b.timing_sense, &b.when, &b.sdf_cond));
        for ((n, x), (_, y)) in a.tables().iter().zip(b.tables().iter()) {
            assert!(x.is_some() && same_table(x, y), "{}", a.entry(n));
        }
    }
}

#[test]
fn absent_arcs_tables_and_capacitances_read_as_none() {
    let full = model();
    // as the released library leaves entries out: an arc, a table pair, a capacitance
    let mut rel = full.clone();
    rel.arcs.pop();
    rel.arcs[0].cell_fall = None;
    rel.arcs[0].fall_transition = None;
    rel.pins[0].capacitance_f = None;
    let back = read_back(&scratch("released", &text_of(&rel)), &full).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(back.arcs.len(), 1, "IN<-PAD is not in the file");
    let a = &back.arcs[0];
    assert_eq!(a.entry("x"), "PAD<-OUT:x");
    assert!(a.cell_fall.is_none() && a.fall_transition.is_none());
    assert!(same_table(&a.cell_rise, &full.arcs[0].cell_rise) && same_table(&a.rise_transition, &full.arcs[0].rise_transition));
    assert!(back.pins[0].capacitance_f.is_none());
    assert!(back.pins[0].rise_capacitance_f.is_some() && back.pins[0].fall_capacitance_f.is_some());
    // the same by deleting the IN<-PAD timing group from the full file
    let text = text_of(&full);
    let r = block(&text, "timing () {", 1);
    let cut = format!("{}{}", &text[..r.start], &text[r.end..]);
    assert!(cut.contains("pin (IN)") && !cut.contains("INP_DIS"));
    let back = read_back(&scratch("no_in_arc", &cut), &full).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(back.arcs.len(), 1);
    assert_eq!(back.arcs[0].pin, "PAD");
}

#[test]
fn a_duplicate_timing_group_fails() {
    let e = must_fail("dup_timing", &doubled(&text_of(&model()), "timing () {"));
    assert!(e.contains("2 matches") && e.contains("related_pin `OUT`"), "{e}");
}

#[test]
fn a_duplicate_table_fails() {
    let e = must_fail("dup_cell_rise", &doubled(&text_of(&model()), "cell_rise ("));
    assert!(e.contains("cell_rise") && e.contains("given 2 times"), "{e}");
    // a table written as an attribute is not an absent table
    let text = text_of(&model());
    let r = block(&text, "cell_fall (", 0);
    let attr = format!("{}        cell_fall (napin_del_3x3) ;\n{}", &text[..r.start], &text[r.end..]);
    let e = must_fail("cell_fall_attr", &attr);
    assert!(e.contains("`cell_fall`"), "{e}");
}

#[test]
fn a_missing_required_attribute_of_a_present_timing_group_fails() {
    let text = text_of(&model());
    for line in ["timing_sense : positive_unate ;", "timing_type : combinational ;", "sdf_cond : \"OE_N==1'b0\" ;"] {
        let attr = line.split(' ').next().unwrap();
        let e = must_fail(&format!("no_{attr}"), &edit(&text, &format!("        {line}\n"), ""));
        assert!(e.contains(&format!("`{attr}`")) && e.contains("missing"), "{attr}: {e}");
    }
    // without its `when` the group is no longer the arc's, and matches no arc
    let e = must_fail("no_when", &edit(&text, "        when : \"( !OE_N )\" ;\n", ""));
    assert!(e.contains("matches no arc") && e.contains("related_pin `OUT`"), "{e}");
}

#[test]
fn a_twice_given_or_unknown_part_of_a_timing_group_fails() {
    let text = text_of(&model());
    let e = must_fail("when_twice", &edit(&text, "        when : \"( !OE_N )\" ;\n", "        when : \"( !OE_N )\" ;\n        when : \"( !OE_N )\" ;\n"));
    assert!(e.contains("`when`") && e.contains("2 times"), "{e}");
    let e = must_fail("sense_twice", &edit(&text, "timing_sense : positive_unate ;", "timing_sense : positive_unate ; timing_sense : negative_unate ;"));
    assert!(e.contains("`timing_sense`") && e.contains("2 times"), "{e}");
    let e = must_fail("misspelt_table", &edit(&text, "cell_fall (napin_del_3x3)", "cell_fal (napin_del_3x3)"));
    assert!(e.contains("cell_fal") && e.contains("not a table napin writes"), "{e}");
    let e = must_fail("unknown_attr", &edit(&text, "timing_sense : positive_unate ;", "timing_sense : positive_unate ;\n        timing_snese : positive_unate ;"));
    assert!(e.contains("timing_snese"), "{e}");
    let e = must_fail("other_related_pin", &edit(&text, "related_pin : OUT ;", "related_pin : OE_N ;"));
    assert!(e.contains("matches no arc") && e.contains("`OE_N`"), "{e}");
}

#[test]
fn a_garbled_table_value_fails() {
    let e = must_fail("garbled_value", &edit(&text_of(&model()), "values (\"1, 1.07, 1.14\"", "values (\"1, 1.0x7, 1.14\""));
    assert!(e.contains("values") && e.contains("1.0x7"), "{e}");
    let e = must_fail("garbled_index", &edit(&text_of(&model()), "index_2 (\"1, 5, 20\")", "index_2 (\"1, 5, 2O\")"));
    assert!(e.contains("index_2") && e.contains("2O"), "{e}");
    let e = must_fail("short_row", &edit(&text_of(&model()), "values (\"1, 1.07, 1.14\"", "values (\"1, 1.07\""));
    assert!(e.contains("cell_rise"), "{e}");
}

#[test]
fn a_duplicate_or_garbled_capacitance_fails() {
    let text = text_of(&model());
    let e = must_fail("dup_capacitance", &edit(&text, "      capacitance : 0.01 ;\n", "      capacitance : 0.01 ;\n      capacitance : 0.02 ;\n"));
    assert!(e.contains("`capacitance`") && e.contains("2 times"), "{e}");
    let e = must_fail("dup_rise_capacitance", &edit(&text, "      rise_capacitance : 1.1 ;\n", "      rise_capacitance : 1.1 ;\n      rise_capacitance : 1.1 ;\n"));
    assert!(e.contains("`rise_capacitance`") && e.contains("2 times"), "{e}");
    let e = must_fail("garbled_capacitance", &edit(&text, "capacitance : 0.01 ;", "capacitance : 0.0l ;"));
    assert!(e.contains("`capacitance`") && e.contains("0.0l"), "{e}");
    let e = must_fail("complex_capacitance", &edit(&text, "capacitance : 0.01 ;", "capacitance (0.01) ;"));
    assert!(e.contains("`capacitance`") && e.contains("complex form"), "{e}");
}

#[test]
fn a_parse_error_fails_naming_the_file_and_line() {
    let text = text_of(&model());
    let bad = edit(&text, "related_pin : OUT ;", "related_pin = OUT ;");
    let line = bad.lines().position(|l| l.contains("related_pin = OUT")).unwrap() + 1;
    let p = scratch("parse_error", &bad);
    let e = read_back(&p, &model()).map(|_| ()).expect_err("parse error").to_string();
    assert!(e.contains(&format!("{}:{line}:", p.display())) && e.contains("`=`"), "{e}");
}

#[test]
fn a_missing_file_or_cell_or_pin_fails() {
    let p = Path::new(env!("CARGO_TARGET_TMPDIR")).join("verify_readback/does_not_exist.lib");
    let _ = std::fs::remove_file(&p);
    let e = read_back(&p, &model()).map(|_| ()).expect_err("missing file").to_string();
    assert!(e.contains(&p.display().to_string()), "{e}");
    let p = scratch("whole_for_names", &text_of(&model()));
    let mut m = model();
    m.name = "nokit".into();
    let e = read_back(&p, &m).map(|_| ()).expect_err("no such cell").to_string();
    assert!(e.contains("nokit") && e.contains(&p.display().to_string()), "{e}");
    let mut m = model();
    m.pins[2].name = "NOPIN".into();
    let e = read_back(&p, &m).map(|_| ()).expect_err("no such pin").to_string();
    assert!(e.contains("NOPIN") && e.contains(&p.display().to_string()), "{e}");
}

#[test]
fn the_typed_lookups_tell_absent_from_broken() {
    use napin::liberty::{kit, parse_str};
    let h = read_header(&kit_small()).expect("header");
    let text = text_of(&model());
    let root = parse_str(&text, Path::new("typed.lib")).unwrap();
    let cell = kit::find_cell(&root, "pad").unwrap();
    let t = kit::opt_timing_group(cell, "PAD", "OUT", "(!OE_N)").unwrap().expect("PAD<-OUT is there");
    assert!(kit::opt_timing_group(cell, "PAD", "OUT", "( OE_N )").unwrap().is_none());
    assert!(kit::opt_timing_group(cell, "OUT", "PAD", "( !OE_N )").unwrap().is_none());
    assert!(kit::opt_timing_group(cell, "NOPIN", "OUT", "( !OE_N )").is_err(), "no such pin is not an absent arc");
    assert!(kit::opt_table(t, "cell_rise", &h).unwrap().is_some());
    assert!(kit::opt_table(t, "rise_constraint", &h).unwrap().is_none());
    assert!(kit::opt_table(t, "rise_power", &h).is_err(), "not a table napin reads");
    // the typed lookups themselves refuse a duplicate and an attribute form
    let dup = parse_str(&doubled(&text, "timing () {"), Path::new("dup.lib")).unwrap();
    let e = kit::opt_timing_group(kit::find_cell(&dup, "pad").unwrap(), "PAD", "OUT", "( !OE_N )").unwrap_err().to_string();
    assert!(e.contains("dup.lib") && e.contains("2 matches"), "{e}");
    let r = block(&text, "cell_fall (", 0);
    let attr = format!("{}        cell_fall (napin_del_3x3) ;\n{}", &text[..r.start], &text[r.end..]);
    let root = parse_str(&attr, Path::new("attr.lib")).unwrap();
    let t = kit::opt_timing_group(kit::find_cell(&root, "pad").unwrap(), "PAD", "OUT", "( !OE_N )").unwrap().unwrap();
    let e = kit::opt_table(t, "cell_fall", &h).unwrap_err().to_string();
    assert!(e.contains("attr.lib") && e.contains("not a table group"), "{e}");
}
