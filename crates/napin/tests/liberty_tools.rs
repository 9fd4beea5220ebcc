//! OpenSTA and Yosys read libraries written by `write_library` and
//! `merge_libraries` with no error and no warning. A missing tool fails
//! these tests (see `run_tool`).
mod liberty_support;
use liberty_support::*;
use napin::liberty::{merge_libraries, write_library};

#[test]
fn opensta_reads_written_library_without_warning() {
    let dir = scratch("sta_written");
    let lib = kit_library_out("napin_tools_test");
    let cell = test_cell("napin_test_pad");
    let text = write_library(&lib, &[cell]).expect("write");
    let path = dir.join("napin_tools_test.lib");
    std::fs::write(&path, &text).expect("write file");
    // the library, its cell, the bus bits and the PAD arcs are present
    let extra = r#"
set cell [get_lib_cells napin_tools_test/napin_test_pad]
puts "CELL [get_name $cell]"
foreach p {PAD OUT OE_N IN DM[2] DM[1] DM[0]} {
  set port [get_lib_pins napin_tools_test/napin_test_pad/$p]
  puts "PIN [get_name $port] [get_property $port direction]"
}
"#;
    let out = sta_reads(&path, extra, &dir).unwrap_or_else(|e| panic!("{e}"));
    assert!(out.contains("CELL napin_test_pad"), "{out}");
    for p in [
        "PIN PAD bidirect",
        "PIN OUT input",
        "PIN OE_N input",
        "PIN IN output",
        "PIN DM[2] input",
        "PIN DM[0] input",
    ] {
        assert!(out.contains(p), "missing `{p}` in:\n{out}");
    }
}

/// OpenSTA times OUT -> PAD through the written arc whose `when` names bus
/// bits (DM[2] ...) on a pin with `three_state`, in a one-instance design
/// with the case analysis that selects it: the rise and fall delays are the
/// written cell_rise and cell_fall values at a grid point (the load set is
/// the grid point less the pad pin's own rise or fall capacitance, which
/// OpenSTA adds to the net).
#[test]
fn opensta_times_arc_with_bus_bits_in_when_and_three_state() {
    let dir = scratch("sta_arc");
    let lib = kit_library_out("napin_tools_test");
    let cell = test_cell("napin_test_pad");
    let text = write_library(&lib, std::slice::from_ref(&cell)).expect("write");
    let path = dir.join("lib.lib");
    std::fs::write(&path, &text).expect("write file");
    let v = r#"module top (input out, input oe_n, input slow, input inp_dis, input [2:0] dm, inout pad, output in_c);
  napin_test_pad u (.OUT(out), .OE_N(oe_n), .SLOW(slow), .INP_DIS(inp_dis), .DM(dm), .PAD(pad), .IN(in_c));
endmodule
"#;
    std::fs::write(dir.join("top.v"), v).expect("write verilog");
    let arc = &cell.arcs[0];
    assert_eq!(arc.when, WHEN_OUT_PAD);
    let rise = arc.cell_rise.as_ref().expect("table");
    let fall = arc.cell_fall.as_ref().expect("table");
    let (i, j) = (2, 3);
    let slew_ns = rise.index_1[i] / 1e-9;
    let pad = &cell.pins[0];
    let load_r = (rise.index_2[j] - pad.rise_capacitance_f.expect("cap")) / 1e-12;
    let load_f = (fall.index_2[j] - pad.fall_capacitance_f.expect("cap")) / 1e-12;
    assert!(load_r > 0.0 && load_f > 0.0);
    let extra = format!(
        r#"
read_verilog top.v
link_design top
set_input_transition {slew_ns} [get_ports out]
set_case_analysis 0 [get_ports oe_n]
set_case_analysis 0 [get_ports slow]
set_case_analysis 1 [get_ports {{dm[2]}}]
set_case_analysis 1 [get_ports {{dm[1]}}]
set_case_analysis 0 [get_ports {{dm[0]}}]
set_load {load_r} [get_ports pad]
puts "RISE_REPORT"
report_checks -rise_from [get_ports out] -to [get_ports pad] -format full -digits 6 -unconstrained
set_load {load_f} [get_ports pad]
puts "FALL_REPORT"
report_checks -fall_from [get_ports out] -to [get_ports pad] -format full -digits 6 -unconstrained
"#
    );
    let out = sta_reads(&path, &extra, &dir).unwrap_or_else(|e| panic!("{e}"));
    let (r_part, f_part) = out.split_once("FALL_REPORT").unwrap_or_else(|| panic!("no fall report in:\n{out}"));
    for (part, mark, t, name) in [(r_part, '^', rise, "cell_rise"), (f_part, 'v', fall, "cell_fall")] {
        let line = part
            .lines()
            .find(|l| l.contains("u/PAD") && l.split_whitespace().nth(2) == Some(&mark.to_string()))
            .unwrap_or_else(|| panic!("no u/PAD {mark} line in:\n{part}"));
        let incr: f64 = line
            .split_whitespace()
            .next()
            .and_then(|s| s.parse().ok())
            .unwrap_or_else(|| panic!("no delay in `{line}`"));
        let want_ns = t.values[i][j] / 1e-9;
        assert!((incr - want_ns).abs() < 2e-6, "OpenSTA {name} {incr} ns, written {want_ns} ns\n{out}");
    }
}

#[test]
fn yosys_reads_written_library_without_warning() {
    let dir = scratch("yosys_written");
    let lib = kit_library_out("napin_tools_test");
    let text = write_library(&lib, &[test_cell("napin_test_pad")]).expect("write");
    let path = dir.join("napin_tools_test.lib");
    std::fs::write(&path, &text).expect("write file");
    let v = "module top (input out, input oe_n, input slow, input inp_dis, input [2:0] dm, inout pad, output in_c);\n  napin_test_pad u (.OUT(out), .OE_N(oe_n), .SLOW(slow), .INP_DIS(inp_dis), .DM(dm), .PAD(pad), .IN(in_c));\nendmodule\n";
    std::fs::write(dir.join("top.v"), v).expect("write verilog");
    let out = yosys_reads(&path, "read_verilog top.v; hierarchy -check -top top; stat", &dir).unwrap_or_else(|e| panic!("{e}"));
    assert!(out.contains("napin_test_pad"), "{out}");
}

#[test]
fn tools_read_a_merged_library_without_warning() {
    let dir = scratch("tools_merged");
    let lib = kit_library_out("napin_part");
    let a = dir.join("a.lib");
    let b = dir.join("b.lib");
    std::fs::write(&a, write_library(&lib, &[test_cell("napin_pad_a")]).expect("write a")).expect("a");
    let mut cb = test_cell("napin_pad_b");
    // the second cell brings a table shape the first does not have
    cb.arcs[0].cell_rise = Some(table(5, 6, 3.1e-9));
    std::fs::write(&b, write_library(&lib, &[cb]).expect("write b")).expect("b");
    let merged = merge_libraries(&[a, b], "napin_ring").expect("merge");
    let m = dir.join("napin_ring.lib");
    std::fs::write(&m, merged).expect("m");
    let out = sta_reads(&m, "puts \"N [llength [get_lib_cells napin_ring/*]]\"", &dir).unwrap_or_else(|e| panic!("{e}"));
    assert!(out.contains("N 2"), "{out}");
    yosys_reads(&m, "", &dir).unwrap_or_else(|e| panic!("{e}"));
}

/// The checks above fail when the tool reports a warning: a library with a
/// pin whose related_power_pin names no pg_pin draws one from OpenSTA.
#[test]
fn opensta_check_fails_on_a_warning() {
    let dir = scratch("sta_warning");
    let lib = kit_library_out("napin_tools_test");
    let text = write_library(&lib, &[test_cell("napin_test_pad")]).expect("write");
    let bad = text.replacen(
        "default_operating_conditions : tt_tt_025C_1v80_3v30",
        "default_operating_conditions : no_such_corner",
        1,
    );
    assert_ne!(bad, text);
    let path = dir.join("bad.lib");
    std::fs::write(&path, bad).expect("write file");
    let e = sta_reads(&path, "", &dir).expect_err("a warning must fail the check");
    assert!(e.contains("no_such_corner"), "{e}");
}

#[test]
fn yosys_check_fails_on_an_error() {
    let dir = scratch("yosys_error");
    let lib = kit_library_out("napin_tools_test");
    let text = write_library(&lib, &[test_cell("napin_test_pad")]).expect("write");
    let bad = text.replacen("cell (napin_test_pad) {", "cell (napin_test_pad) {{", 1);
    assert_ne!(bad, text);
    let path = dir.join("bad.lib");
    std::fs::write(&path, bad).expect("write file");
    yosys_reads(&path, "", &dir).expect_err("a syntax error must fail the check");
}

/// A tool that is not installed fails the check instead of skipping it.
#[test]
fn a_missing_tool_fails() {
    let dir = scratch("missing_tool");
    let e = run_tool("napin_no_such_tool", &["-v"], &dir, std::time::Duration::from_secs(5)).expect_err("missing tool");
    assert!(e.contains("napin_no_such_tool"), "{e}");
}

/// The kit's sio_macro tt 025C Liberty stops OpenSTA and Yosys at its line
/// 18, the stray ` *` line napin's parser also reports (liberty_kit.rs); the
/// README's kit finding cites this test.
#[test]
fn kit_sio_macro_library_stops_opensta_and_yosys_at_line_18() {
    let lib = pdk_root().join("sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_sio_macro_tt_025C_1v80_3v30.lib");
    assert!(lib.is_file(), "{}", lib.display());
    let e = sta_reads(&lib, "", &scratch("sta_sio_macro")).expect_err("OpenSTA must stop");
    assert!(e.contains("line 18, syntax error"), "{e}");
    let e = yosys_reads(&lib, "", &scratch("yosys_sio_macro")).expect_err("Yosys must stop");
    assert!(e.contains("Syntax error in liberty file on line 18"), "{e}");
}

/// From OpenSTA's `report_check_types -violators -verbose`: the limit and
/// the value of `pin` in the section headed `check` (`max capacitance`,
/// `max slew`), in the library's units.
fn sta_violation(out: &str, pin: &str, check: &str) -> Option<(f64, f64)> {
    let lines: Vec<&str> = out.lines().collect();
    let section = lines.iter().position(|l| l.trim() == check)?;
    let k = section + lines[section..].iter().position(|l| l.trim_start().starts_with(&format!("Pin {pin} ")))?;
    let num = |l: &str| l.split_whitespace().last().and_then(|w| w.parse::<f64>().ok());
    // `max slew 1.56` then `slew 2.00`
    let limit = lines.get(k + 1).filter(|l| l.trim_start().starts_with(check))?;
    let value = lines.get(k + 2)?;
    Some((num(limit)?, num(value)?))
}

/// OpenSTA and Yosys read a library with every attribute and group napin
/// adds for a pad (`default_max_transition`, each pin's `max_capacitance`
/// and `max_transition`, the library-level `output_voltage` and
/// `input_voltage` groups and the pins naming them, a quoted
/// `three_state`, notes before entries) with no warning, in the kit's
/// units and in ps, fF and mV. OpenSTA applies the written limits: past
/// PAD's `max_capacitance` and OUT's `max_transition` it reports
/// violations at the written values, within them none.
#[test]
fn tools_read_the_limits_voltage_groups_and_notes_and_opensta_applies_the_limits() {
    use napin::liberty::header::fmt_num;
    let v = "module top (input out, input oe_n, input slow, input inp_dis, input [2:0] dm, inout pad, output in_c);\n  napin_test_pad u (.OUT(out), .OE_N(oe_n), .SLOW(slow), .INP_DIS(inp_dis), .DM(dm), .PAD(pad), .IN(in_c));\nendmodule\n";
    for (tag, t_unit, c_unit, v_unit) in [("kit", 1e-9, 1e-12, 1.0), ("small", 1e-12, 1e-15, 1e-3)] {
        let dir = scratch(&format!("tools_limits_{tag}"));
        let mut lib = kit_library_out("napin_tools_limits");
        lib.header.time_unit_s = t_unit;
        lib.header.cap_unit_f = c_unit;
        lib.header.voltage_unit_v = v_unit;
        for (k, n) in [("PAD:capacitance", "a note on a capacitance"), ("PAD:max_capacitance", "a note on a limit"), ("PAD:output_voltage", "a note on a voltage group's name"), ("PAD<-OUT:cell_rise", "a note on a table")] {
            lib.notes.insert(k.into(), n.into());
        }
        let cell = test_cell("napin_test_pad");
        let text = write_library(&lib, std::slice::from_ref(&cell)).expect("write");
        let pad = cell.pins.iter().find(|p| p.name == "PAD").unwrap();
        let out_pin = cell.pins.iter().find(|p| p.name == "OUT").unwrap();
        let (max_cap, max_tr_out) = (pad.max_capacitance_f.unwrap(), out_pin.max_transition_s.unwrap());
        for w in [
            format!("default_max_transition : {} ;", fmt_num(1.5e-9 / t_unit)),
            format!("max_capacitance : {} ;", fmt_num(max_cap / c_unit)),
            format!("max_transition : {} ;", fmt_num(max_tr_out / t_unit)),
            "output_voltage (napin_test_pad__PAD) {".into(),
            "input_voltage (napin_test_pad__OUT) {".into(),
            "output_voltage : napin_test_pad__PAD ;".into(),
            "input_voltage : napin_test_pad__PAD ;".into(),
            "three_state : \"OE_N\" ;".into(),
            "/* a note on a table */".into(),
        ] {
            assert!(text.contains(&w), "{tag}: missing `{w}` in:\n{text}");
        }
        let path = dir.join("lib.lib");
        std::fs::write(&path, &text).expect("write file");
        std::fs::write(dir.join("top.v"), v).expect("write verilog");
        yosys_reads(&path, "read_verilog top.v; hierarchy -check -top top; stat", &dir).unwrap_or_else(|e| panic!("{tag}: {e}"));
        let pad_cap = pad.rise_capacitance_f.unwrap().max(pad.fall_capacitance_f.unwrap());
        let check = |load_f: f64, slew_s: f64| -> String {
            let tcl = format!(
                "read_verilog top.v\nlink_design top\nset_input_transition {} [get_ports out]\nset_load {} [get_ports pad]\nputs CHECKS_BEGIN\nreport_check_types -max_capacitance -max_slew -violators -verbose\nputs CHECKS_END\n",
                slew_s / t_unit,
                load_f / c_unit
            );
            let out = sta_reads(&path, &tcl, &dir).unwrap_or_else(|e| panic!("{tag}: {e}"));
            out.split("CHECKS_BEGIN").nth(1).and_then(|s| s.split("CHECKS_END").next()).expect("markers").to_string()
        };
        // past both limits: violations at the written limits
        let past = check(1.2 * max_cap, 1.2 * max_tr_out);
        let (lim, val) = sta_violation(&past, "u/PAD", "max capacitance").unwrap_or_else(|| panic!("{tag}: no PAD max capacitance violation in:\n{past}"));
        assert!((lim - max_cap / c_unit).abs() <= 0.006 * 1e-12 / c_unit, "{tag}: limit {lim}\n{past}");
        assert!(val > lim, "{tag}: {past}");
        let (lim, _) = sta_violation(&past, "u/OUT", "max slew").unwrap_or_else(|| panic!("{tag}: no OUT max slew violation in:\n{past}"));
        assert!((lim - max_tr_out / t_unit).abs() <= 0.006 * 1e-9 / t_unit, "{tag}: limit {lim}\n{past}");
        // within both (the load less PAD's own capacitance, which OpenSTA adds)
        let within = check(0.99 * max_cap - pad_cap, 0.99 * max_tr_out);
        assert!(within.trim().is_empty(), "{tag}: violations within the limits:\n{within}");
    }
}
