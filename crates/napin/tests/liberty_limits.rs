//! The pins' limits (`max_capacitance`, `max_transition`), the
//! library-level `output_voltage` and `input_voltage` groups and the notes
//! on entries: written in a header with other units than the kit's (1ps,
//! 1ff, 1mV) and read back, each refused by the writer where it cannot be
//! written, each read back strictly (a missing, extra or different one
//! fails), kept once by a merge, and notes placed on the line before their
//! entry and skipped by the reader.
mod liberty_support;
use liberty_support::*;
use napin::liberty::header::fmt_num;
use napin::liberty::{merge_libraries, parse_str, pin_limits, write_library, LibraryOut};
use napin::model::{voltage_group_name, CellModel, OutputVoltage};
use napin::verify::readback::read_back;
use std::path::{Path, PathBuf};

/// The kit header with time in ps, capacitance in fF and voltage in mV.
fn lib_small_units(name: &str) -> LibraryOut {
    let mut lib = kit_library_out(name);
    lib.header.time_unit_s = 1e-12;
    lib.header.cap_unit_f = 1e-15;
    lib.header.voltage_unit_v = 1e-3;
    lib
}

fn write_file(dir: &Path, file: &str, text: &str) -> PathBuf {
    let p = dir.join(file);
    std::fs::write(&p, text).expect("write");
    p
}

/// `test_cell` with an `sdf_cond` on every arc, as napin writes its arcs
/// and as the read-back requires.
fn cell_rb(name: &str) -> CellModel {
    let mut c = test_cell(name);
    for a in c.arcs.iter_mut().filter(|a| a.sdf_cond.is_empty()) {
        a.sdf_cond = "DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0".into();
    }
    c
}

fn pad_of(c: &CellModel) -> &napin::model::PinDecl {
    c.pins.iter().find(|p| p.name == "PAD").expect("PAD")
}

#[test]
fn every_new_entry_is_written_in_the_header_units_and_reads_back() {
    let dir = scratch("limits_units");
    let lib = lib_small_units("napin_small_units");
    let cell = cell_rb("napin_pad_a");
    let pad = pad_of(&cell);
    let l = pin_limits(&cell);
    // the limits the model carries are those of its own tables
    assert_eq!(pad.max_capacitance_f, l["PAD"].max_capacitance_f);
    assert_eq!(pad.max_transition_s, l["PAD"].max_transition_s);
    let text = write_library(&lib, std::slice::from_ref(&cell)).unwrap_or_else(|e| panic!("{e}"));
    let want = [
        "time_unit : \"1ps\" ;".to_string(),
        "capacitive_load_unit (1, ff) ;".to_string(),
        "voltage_unit : \"1mV\" ;".to_string(),
        // the kit's 1.5 ns in ps
        "default_max_transition : 1500 ;".to_string(),
        "nom_voltage : 1800 ;".to_string(),
        format!("max_capacitance : {} ;", fmt_num(pad.max_capacitance_f.unwrap() / 1e-15)),
        format!("max_transition : {} ;", fmt_num(pad.max_transition_s.unwrap() / 1e-12)),
        "output_voltage (napin_pad_a__PAD) {".to_string(),
        "vol : 41.722 ;".to_string(),
        "voh : 3162.572 ;".to_string(),
        "vomin : 2.8e-6 ;".to_string(),
        "vomax : 3299.957 ;".to_string(),
        "input_voltage (napin_pad_a__OUT) {".to_string(),
        "vil : 540.1 ;".to_string(),
        "vimax : 1889.9 ;".to_string(),
        "output_voltage : napin_pad_a__PAD ;".to_string(),
        "input_voltage : napin_pad_a__OUT ;".to_string(),
        "three_state : \"OE_N\" ;".to_string(),
    ];
    for w in &want {
        assert!(text.contains(w.as_str()), "missing `{w}` in:\n{text}");
    }
    // the groups are library-level, before the cell
    assert!(text.find("output_voltage (napin_pad_a__PAD)").unwrap() < text.find("cell (napin_pad_a)").unwrap());
    let p = write_file(&dir, "small_units.lib", &text);
    let root = parse_str(&text, &p).expect("parse");
    compare_written(&root, &lib, std::slice::from_ref(&cell)).unwrap_or_else(|e| panic!("{e}"));
    let back = read_back(&p, &cell).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(back.output_voltages.len(), 1);
    assert_eq!(back.input_voltages.len(), 2);
    let close = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs());
    let (o, w) = (&back.output_voltages[0], test_output_voltage("napin_pad_a"));
    assert!(close(o.vol_v, w.vol_v) && close(o.voh_v, w.voh_v) && close(o.vomin_v, w.vomin_v) && close(o.vomax_v, w.vomax_v), "{o:?}");
    for (p, q) in cell.signal_pins().zip(back.signal_pins()) {
        for (a, b) in [(p.max_capacitance_f, q.max_capacitance_f), (p.max_transition_s, q.max_transition_s)] {
            assert!(a.is_some() == b.is_some() && a.zip(b).is_none_or(|(x, y)| close(x, y)), "{}", p.name);
        }
    }
    // a swapped pair of voltage attributes is caught by the comparison
    let swapped = text.replace("vol : 41.722 ;", "vol : 3162.572 ;").replacen("voh : 3162.572 ;", "voh : 41.722 ;", 1);
    assert_ne!(swapped, text);
    let p2 = write_file(&dir, "swapped.lib", &swapped);
    assert!(read_back(&p2, &cell).is_err());
}

// ------------------------------------------------------------ read-back

fn must_fail(dir: &Path, name: &str, text: &str, cell: &CellModel, needle: &str) {
    let p = write_file(dir, &format!("{name}.lib"), text);
    let e = read_back(&p, cell).map(|_| ()).expect_err(name).to_string();
    assert!(e.contains(&p.display().to_string()), "{name}: the error does not name the file: {e}");
    assert!(e.contains(needle), "{name}: `{needle}` not in: {e}");
}

fn edit(text: &str, from: &str, to: &str) -> String {
    assert!(text.contains(from), "`{from}` not in the written text");
    text.replacen(from, to, 1)
}

/// `text` with `line` inserted as the first line of the group headed `head`.
fn in_group(text: &str, head: &str, line: &str) -> String {
    assert_eq!(text.matches(head).count(), 1, "`{head}`");
    text.replacen(&format!("{head}\n"), &format!("{head}\n{line}\n"), 1)
}

/// The line of pin `pin`'s attribute `attr` (its whole text).
fn pin_attr_line<'a>(text: &'a str, pin: &str, attr: &str) -> &'a str {
    let head = format!("pin ({pin}) {{");
    let start = text.find(&head).unwrap_or_else(|| panic!("no `{head}`"));
    text[start..].lines().find(|l| l.trim_start().starts_with(&format!("{attr} :"))).unwrap_or_else(|| panic!("no {attr} on {pin}"))
}

#[test]
fn read_back_fails_on_a_missing_extra_or_different_limit() {
    let dir = scratch("limits_readback");
    let lib = kit_library_out("napin_rb");
    let cell = cell_rb("napin_pad_a");
    let text = write_library(&lib, std::slice::from_ref(&cell)).expect("write");
    read_back(&write_file(&dir, "whole.lib", &text), &cell).unwrap_or_else(|e| panic!("{e}"));
    for (pin, attr) in [("PAD", "max_capacitance"), ("PAD", "max_transition"), ("OUT", "max_transition"), ("IN", "max_capacitance")] {
        let line = pin_attr_line(&text, pin, attr);
        // missing
        must_fail(&dir, &format!("no_{pin}_{attr}"), &edit(&text, &format!("{line}\n"), ""), &cell, attr);
        // different: the value doubled, and the value in the wrong unit
        let v: f64 = line.split(':').nth(1).unwrap().trim().trim_end_matches(';').trim().parse().unwrap();
        for (k, w) in [(2.0, "double"), (1e-3, "unit")] {
            let other = line.replace(&fmt_num(v), &fmt_num(v * k));
            must_fail(&dir, &format!("{w}_{pin}_{attr}"), &edit(&text, line, &other), &cell, attr);
        }
    }
    // extra: a limit on a pin the model gives none, or on a bus
    must_fail(&dir, "extra_max_capacitance", &in_group(&text, "pin (OE_N) {", "      max_capacitance : 5 ;"), &cell, "max_capacitance");
    must_fail(&dir, "extra_bus_max_transition", &in_group(&text, "bus (DM) {", "      max_transition : 5 ;"), &cell, "max_transition");
    // the model's limit on a pin the file gives none
    let mut more = cell.clone();
    more.pins.iter_mut().find(|p| p.name == "OE_N").unwrap().max_transition_s = Some(1.5e-9);
    let p = write_file(&dir, "whole_again.lib", &text);
    let e = read_back(&p, &more).map(|_| ()).expect_err("model limit missing").to_string();
    assert!(e.contains("max_transition") && e.contains("OE_N"), "{e}");
    // given twice, or garbled
    let line = pin_attr_line(&text, "PAD", "max_capacitance");
    must_fail(&dir, "twice_max_capacitance", &edit(&text, line, &format!("{line}\n{line}")), &cell, "2 times");
    must_fail(&dir, "garbled_max_capacitance", &edit(&text, line, &line.replace(" ;", "x ;")), &cell, "max_capacitance");
}

#[test]
fn read_back_fails_on_a_missing_extra_or_different_voltage_group() {
    let dir = scratch("voltage_readback");
    let lib = kit_library_out("napin_vrb");
    let cell = cell_rb("napin_pad_a");
    let text = write_library(&lib, std::slice::from_ref(&cell)).expect("write");
    // the pin attribute missing, or naming another group
    let line = pin_attr_line(&text, "PAD", "output_voltage");
    must_fail(&dir, "no_pin_output_voltage", &edit(&text, &format!("{line}\n"), ""), &cell, "output_voltage");
    must_fail(&dir, "other_pin_output_voltage", &edit(&text, line, &line.replace("napin_pad_a__PAD", "napin_pad_a__OUT")), &cell, "output_voltage");
    let line = pin_attr_line(&text, "OUT", "input_voltage");
    must_fail(&dir, "no_pin_input_voltage", &edit(&text, &format!("{line}\n"), ""), &cell, "input_voltage");
    // an extra pin attribute
    must_fail(&dir, "extra_pin_input_voltage", &in_group(&text, "pin (OE_N) {", "      input_voltage : napin_pad_a__OUT ;"), &cell, "input_voltage");
    must_fail(&dir, "extra_bus_input_voltage", &in_group(&text, "bus (DM) {", "      input_voltage : napin_pad_a__OUT ;"), &cell, "input_voltage");
    // each value of each group different, by a factor 2 and by a swap
    for (attr, v) in [("vol", "0.041722"), ("voh", "3.162572"), ("vomin", "2.8e-9"), ("vomax", "3.299957"), ("vil", "0.8251"), ("vimax", "3.4649")] {
        let from = format!("{attr} : {v} ;");
        let to = format!("{attr} : {} ;", fmt_num(2.0 * v.parse::<f64>().unwrap()));
        let kind = if attr.starts_with("vo") { "output_voltage" } else { "input_voltage" };
        must_fail(&dir, &format!("double_{attr}"), &edit(&text, &from, &to), &cell, kind);
    }
    // a group missing, an extra group that no pin names, a group given twice
    let g = group_text(&text, "output_voltage (napin_pad_a__PAD) {");
    must_fail(&dir, "no_output_voltage_group", &edit(&text, &g, ""), &cell, "output_voltage");
    let extra = g.replace("napin_pad_a__PAD", "napin_pad_a__NOPIN");
    must_fail(&dir, "extra_output_voltage_group", &edit(&text, &g, &format!("{g}{extra}")), &cell, "named by no pin");
    must_fail(&dir, "twice_output_voltage_group", &edit(&text, &g, &format!("{g}{g}")), &cell, "given twice");
    let gi = group_text(&text, "input_voltage (napin_pad_a__OUT) {");
    must_fail(&dir, "no_input_voltage_group", &edit(&text, &gi, ""), &cell, "input_voltage");
    // an attribute that is not one of the four, or one of them twice or missing
    must_fail(&dir, "unknown_group_attr", &edit(&text, "vol : 0.041722 ;", "vol : 0.041722 ;\n    vox : 1 ;"), &cell, "vox");
    must_fail(&dir, "twice_group_attr", &edit(&text, "vol : 0.041722 ;", "vol : 0.041722 ;\n    vol : 0.041722 ;"), &cell, "2 times");
    must_fail(&dir, "missing_group_attr", &edit(&text, "    vomin : 2.8e-9 ;\n", ""), &cell, "vomin");
    // the model's group that the file lacks altogether
    let mut bare = cell.clone();
    bare.output_voltages.clear();
    bare.input_voltages.clear();
    for p in bare.pins.iter_mut() {
        p.output_voltage = None;
        p.input_voltage = None;
    }
    let p = write_file(&dir, "bare.lib", &write_library(&lib, std::slice::from_ref(&bare)).expect("write bare"));
    let e = read_back(&p, &cell).map(|_| ()).expect_err("groups missing").to_string();
    assert!(e.contains("output_voltage") || e.contains("input_voltage"), "{e}");
    // and the reverse: a file with groups read against a model without them
    let p = write_file(&dir, "whole.lib", &text);
    let e = read_back(&p, &bare).map(|_| ()).expect_err("groups extra").to_string();
    assert!(e.contains("output_voltage") || e.contains("input_voltage"), "{e}");
}

/// The text of the library-level group whose first line is `head`, up to
/// and including its closing line.
fn group_text(text: &str, head: &str) -> String {
    let s = text.find(head).unwrap_or_else(|| panic!("no `{head}`"));
    let line_start = text[..s].rfind('\n').map(|i| i + 1).unwrap_or(0);
    let indent = &text[line_start..s];
    let close = format!("\n{indent}}}\n");
    let e = s + text[s..].find(&close).expect("group end") + close.len();
    text[line_start..e].to_string()
}

// ------------------------------------------------------------ writer refusals

fn write_err(lib: &LibraryOut, cells: &[CellModel]) -> String {
    match write_library(lib, cells) {
        Ok(t) => panic!("expected an error, got a library:\n{t}"),
        Err(e) => e.to_string(),
    }
}

#[test]
fn the_writer_refuses_limits_and_groups_it_cannot_write() {
    let lib = kit_library_out("napin_bad");
    let good = cell_rb("napin_pad_a");
    // just inside: the smallest positive limit is written
    let mut c = good.clone();
    c.pins[0].max_capacitance_f = Some(1e-30);
    c.pins[0].max_transition_s = Some(1e-30);
    write_library(&lib, &[c]).expect("a tiny positive limit");
    for v in [0.0, -1e-30, -1e-12, f64::NAN, f64::INFINITY] {
        let mut c = good.clone();
        c.pins[0].max_capacitance_f = Some(v);
        assert!(write_err(&lib, &[c]).contains("max_capacitance"));
        let mut c = good.clone();
        c.pins[0].max_transition_s = Some(v);
        assert!(write_err(&lib, &[c]).contains("max_transition"));
    }
    let mut c = good.clone();
    c.pins[0].output_voltage = Some("nokit_group".into());
    let e = write_err(&lib, &[c]);
    assert!(e.contains("nokit_group") && e.contains("output_voltage"), "{e}");
    let mut c = good.clone();
    c.pins[1].input_voltage = Some("nokit_group".into());
    let e = write_err(&lib, &[c]);
    assert!(e.contains("nokit_group") && e.contains("input_voltage"), "{e}");
    // a group no pin names
    let mut c = good.clone();
    c.pins[0].output_voltage = None;
    let e = write_err(&lib, &[c]);
    assert!(e.contains("named by no pin"), "{e}");
    // a name that is not a Liberty identifier
    let mut c = good.clone();
    c.output_voltages[0].name = "PAD level".into();
    c.pins[0].output_voltage = Some("PAD level".into());
    assert!(write_err(&lib, &[c]).contains("identifier"));
    let mut c = good.clone();
    c.output_voltages[0].vol_v = f64::NAN;
    assert!(write_err(&lib, &[c]).contains("vol"));
    // the same name in two cells with other values: an error naming both cells
    let a = good.clone();
    let mut b = cell_rb("napin_pad_b");
    let shared = voltage_group_name("napin_pad_a", "PAD");
    b.output_voltages[0].name = shared.clone();
    b.output_voltages[0].voh_v += 0.001;
    b.pins[0].output_voltage = Some(shared.clone());
    let e = write_err(&lib, &[a.clone(), b.clone()]);
    assert!(e.contains(&shared) && e.contains("napin_pad_a") && e.contains("napin_pad_b"), "{e}");
    // with the same values it is written once
    b.output_voltages[0].voh_v -= 0.001;
    assert_eq!(b.output_voltages[0], a.output_voltages[0]);
    let text = write_library(&lib, &[a, b]).expect("one shared group");
    assert_eq!(text.matches(&format!("output_voltage ({shared}) {{")).count(), 1, "{text}");
}

/// The order `vomin <= vol < voh <= vomax` (and `vimin <= vil < vih <=
/// vimax`), each just inside and just past its limit.
#[test]
fn voltage_groups_must_be_ordered_each_limit_just_inside_and_just_past() {
    let lib = kit_library_out("napin_order");
    let d = 1e-6;
    let base = OutputVoltage { name: voltage_group_name("napin_pad_a", "PAD"), vol_v: 0.1, voh_v: 3.0, vomin_v: 0.0, vomax_v: 3.3 };
    let cases: Vec<(&str, Box<dyn Fn(&mut OutputVoltage, f64)>, f64, f64)> = vec![
        ("vomin above vol", Box::new(|o: &mut OutputVoltage, x: f64| o.vomin_v = o.vol_v + x), 0.0, d),
        ("vol not below voh", Box::new(|o: &mut OutputVoltage, x: f64| o.vol_v = o.voh_v + x), -d, 0.0),
        ("voh above vomax", Box::new(|o: &mut OutputVoltage, x: f64| o.vomax_v = o.voh_v - x), 0.0, d),
    ];
    for (what, set, inside, past) in cases {
        let mut c = cell_rb("napin_pad_a");
        let mut o = base.clone();
        set(&mut o, inside);
        c.output_voltages[0] = o;
        write_library(&lib, &[c]).unwrap_or_else(|e| panic!("{what} just inside: {e}"));
        let mut c = cell_rb("napin_pad_a");
        let mut o = base.clone();
        set(&mut o, past);
        c.output_voltages[0] = o;
        let e = write_err(&lib, &[c]);
        assert!(e.contains("output_voltage"), "{what}: {e}");
    }
    // the input groups are checked the same way
    let mut c = cell_rb("napin_pad_a");
    c.input_voltages[0].vil_v = c.input_voltages[0].vih_v;
    assert!(write_err(&lib, &[c]).contains("input_voltage"));
    let mut c = cell_rb("napin_pad_a");
    c.input_voltages[0].vimax_v = c.input_voltages[0].vih_v - d;
    assert!(write_err(&lib, &[c]).contains("input_voltage"));
}

// ------------------------------------------------------------ notes

/// Every kind of entry a note can stand on, with a unique text each.
fn notes() -> Vec<(&'static str, &'static str)> {
    vec![
        ("PAD:capacitance", "left out: PAD:capacitance misses the kit (47.2 %)"),
        ("PAD:rise_capacitance", "note two"),
        ("PAD:fall_capacitance", "note three"),
        ("PAD:max_capacitance", "note four"),
        ("PAD:max_transition", "note five"),
        ("PAD:output_voltage", "note six"),
        ("PAD:input_voltage", "note seven"),
        ("DM[2]:rise_capacitance", "note eight"),
        ("OUT:max_transition", "note nine"),
        ("PAD<-OUT:cell_rise", "note ten, with a */ inside"),
        ("PAD<-OUT:fall_transition", "note eleven\nover two lines"),
        ("PAD<-OE_N:rise_transition", "note twelve"),
        ("IN<-PAD:cell_fall", "note thirteen"),
    ]
}

fn lib_with_notes(name: &str) -> LibraryOut {
    let mut lib = kit_library_out(name);
    lib.notes = notes().into_iter().map(|(k, v)| (k.to_string(), v.to_string())).collect();
    lib
}

/// The line after the note whose text starts with `first`, and the
/// nearest pin and timing group headers above the note.
fn after_note<'a>(text: &'a str, first: &str) -> (&'a str, String, Option<String>) {
    let lines: Vec<&str> = text.lines().collect();
    let k = lines.iter().position(|l| l.trim_start().starts_with(&format!("/* {first}"))).unwrap_or_else(|| panic!("no note `{first}` in:\n{text}"));
    let mut j = k;
    while !lines[j].trim_end().ends_with("*/") {
        j += 1;
    }
    let pin = lines[..k].iter().rev().find(|l| l.trim_start().starts_with("pin (")).map(|l| l.trim().to_string()).unwrap_or_default();
    // the related_pin of the timing group the note is in, if the nearest
    // group header above it is a timing group
    let timing = lines[..k].iter().rposition(|l| l.trim_start().starts_with("timing () {"));
    let pin_pos = lines[..k].iter().rposition(|l| l.trim_start().starts_with("pin ("));
    let related = match (timing, pin_pos) {
        (Some(t), Some(p)) if t > p => lines[t..k].iter().find(|l| l.trim_start().starts_with("related_pin :")).map(|l| l.trim().to_string()),
        _ => None,
    };
    (lines[j + 1], pin, related)
}

#[test]
fn a_note_stands_on_the_line_before_each_kind_of_entry_and_the_reader_skips_it() {
    let dir = scratch("notes");
    let lib = lib_with_notes("napin_notes");
    let cell = cell_rb("napin_pad_a");
    let text = write_library(&lib, std::slice::from_ref(&cell)).unwrap_or_else(|e| panic!("{e}"));
    for (key, note) in notes() {
        let first = note.lines().next().unwrap().replace("*/", "* /");
        let (next, pin, related) = after_note(&text, &first);
        let (target, attr) = key.rsplit_once(':').unwrap();
        let (pin_name, rel) = match target.split_once("<-") {
            Some((p, r)) => (p, Some(r)),
            None => (target, None),
        };
        assert!(next.trim_start().starts_with(&format!("{attr} ")), "{key}: the line after the note is `{next}`");
        assert!(pin == format!("pin ({pin_name}) {{") || pin == format!("pin (\"{pin_name}\") {{"), "{key}: in `{pin}`");
        match rel {
            Some(r) => assert_eq!(related.as_deref(), Some(format!("related_pin : {r} ;").as_str()), "{key}"),
            None => assert!(related.is_none(), "{key}: a pin attribute inside a timing group"),
        }
    }
    // a `*/` in a note does not end the comment early; a second line is kept
    assert!(text.contains("note ten, with a * / inside */"), "{text}");
    assert!(text.contains("over two lines */"), "{text}");
    // the reader skips the notes: every value reads back, strictly
    let p = write_file(&dir, "notes.lib", &text);
    let back = read_back(&p, &cell).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(back.arcs.len(), cell.arcs.len());
    let root = parse_str(&text, &p).expect("parse");
    compare_written(&root, &lib, std::slice::from_ref(&cell)).unwrap_or_else(|e| panic!("{e}"));
    // and the same library without notes differs only in the comments
    let plain = write_library(&kit_library_out("napin_notes"), std::slice::from_ref(&cell)).expect("write");
    let strip = |t: &str| t.lines().filter(|l| !l.trim_start().starts_with("/*") && !l.trim_end().ends_with("*/")).collect::<Vec<_>>().join("\n");
    assert_eq!(strip(&text), strip(&plain));
}

#[test]
fn a_note_on_an_entry_that_is_not_written_fails() {
    let cell = cell_rb("napin_pad_a");
    for key in [
        "PAD:no_such_attribute",
        "NOPIN:capacitance",
        // IN has no capacitance, OE_N no max_capacitance
        "IN:capacitance",
        "OE_N:max_capacitance",
        "PAD<-NOPE:cell_rise",
        // the OE_N arc has no fall tables
        "PAD<-OE_N:cell_fall",
        "PAD<-OUT:rise_power",
        "PAD",
        "",
    ] {
        let mut lib = kit_library_out("napin_bad_note");
        lib.notes.insert(key.to_string(), "a note".into());
        let e = write_err(&lib, std::slice::from_ref(&cell));
        assert!(e.contains(&format!("`{key}`")) && e.contains("names no entry"), "{key}: {e}");
    }
    // a note on a written entry beside one on an unwritten entry still fails
    let mut lib = lib_with_notes("napin_bad_note");
    lib.notes.insert("IN:capacitance".into(), "x".into());
    let e = write_err(&lib, std::slice::from_ref(&cell));
    assert!(e.contains("`IN:capacitance`") && !e.contains("`PAD:capacitance`"), "{e}");
}

// ------------------------------------------------------------ merge

#[test]
fn a_merge_keeps_each_voltage_group_once_and_the_notes() {
    let dir = scratch("merge_voltage");
    let lib = lib_with_notes("napin_part");
    let a = write_file(&dir, "a.lib", &write_library(&lib, &[cell_rb("napin_pad_a")]).expect("a"));
    let b = write_file(&dir, "b.lib", &write_library(&lib, &[cell_rb("napin_pad_b")]).expect("b"));
    // a third part whose cell shares a's groups, with the same values
    let mut c3 = cell_rb("napin_pad_c");
    c3.output_voltages = cell_rb("napin_pad_a").output_voltages;
    c3.input_voltages = cell_rb("napin_pad_a").input_voltages;
    for p in c3.pins.iter_mut() {
        p.output_voltage = p.output_voltage.as_ref().map(|n| n.replace("napin_pad_c", "napin_pad_a"));
        p.input_voltage = p.input_voltage.as_ref().map(|n| n.replace("napin_pad_c", "napin_pad_a"));
    }
    let c = write_file(&dir, "c.lib", &write_library(&kit_library_out("napin_part"), std::slice::from_ref(&c3)).expect("c"));
    let text = merge_libraries(&[a.clone(), b.clone(), c], "napin_ring").unwrap_or_else(|e| panic!("{e}"));
    for pad in ["napin_pad_a", "napin_pad_b"] {
        assert_eq!(text.matches(&format!("output_voltage ({pad}__PAD) {{")).count(), 1, "{text}");
        assert_eq!(text.matches(&format!("input_voltage ({pad}__OUT) {{")).count(), 1, "{text}");
    }
    assert!(!text.contains("napin_pad_c__"), "{text}");
    // the groups stay before the cells; three_state stays quoted; the notes stay
    assert!(text.rfind("output_voltage (").unwrap() < text.find("cell (").unwrap());
    assert_eq!(text.matches("three_state : \"OE_N\" ;").count(), 3);
    assert_eq!(text.matches("/* note four */").count(), 2, "{text}");
    let root = parse_str(&text, Path::new("merged.lib")).expect("parse");
    let merged = LibraryOut { name: "napin_ring".into(), ..kit_library_out("napin_ring") };
    compare_written(&root, &merged, &[cell_rb("napin_pad_a"), cell_rb("napin_pad_b"), c3.clone()]).unwrap_or_else(|e| panic!("{e}"));
    let m = write_file(&dir, "merged.lib", &text);
    read_back(&m, &c3).unwrap_or_else(|e| panic!("{e}"));
    read_back(&m, &cell_rb("napin_pad_b")).unwrap_or_else(|e| panic!("{e}"));

    // the same group name with other values in two parts: an error naming both files
    let mut c4 = c3.clone();
    c4.name = "napin_pad_d".into();
    c4.output_voltages[0].vol_v *= 2.0;
    let d = write_file(&dir, "d.lib", &write_library(&kit_library_out("napin_part"), &[c4]).expect("d"));
    let e = merge_libraries(&[a.clone(), d.clone()], "napin_ring").expect_err("groups differ").to_string();
    assert!(e.contains("output_voltage (napin_pad_a__PAD)") && e.contains(&a.display().to_string()) && e.contains(&d.display().to_string()), "{e}");
}
