//! The Verilog and SDF writers on the made-up sample pad: what they write,
//! and the inputs they refuse.
mod tools_common;
use napin::sdf::{read_iopaths, write_ring_sdf, RingDelays, SDF_DECIMALS};
use napin::verilog::{write_pad_model, write_ring, Literal, RingPlan, SpecifyDelays};
use std::path::Path;
use tools_common::*;

#[test]
fn the_model_declares_every_port_and_the_arcs_specify_path() {
    let cell = sample_cell();
    let d = sample_delays();
    let v = write_pad_model(&cell, &d).unwrap();
    assert!(v.contains("`timescale 1ns/1fs"));
    assert!(v.contains("module sky130_fd_io__top_gpiov2 ("));
    assert!(v.contains("  input [2:0] DM;"));
    for p in &cell.pins {
        assert!(v.contains(&format!("  {} {};", p.direction, p.name)), "{}", p.name);
    }
    for pg in &cell.pg_pins {
        assert!(v.contains(&format!("  inout {};", pg.name)), "{}", pg.name);
    }
    let line = format!(
        "if ((OE_N == 1'b0) && (DM[2] == 1'b1) && (DM[1] == 1'b1) && (DM[0] == 1'b0) && (SLOW == 1'b0)) (OUT => PAD) = ({:.6}, {:.6});",
        d.rise_s * 1e9,
        d.fall_s * 1e9
    );
    assert!(v.contains(&line), "{v}");
}

/// The model's logic is the cell's Liberty functions: IN and IN_H are
/// "(PAD&!INP_DIS)", PAD is "(OUT)" with three_state "OE_N", the ties are
/// the constants "1" and "0"; PAD drives OUT only in the measured arc's
/// condition and x in the other enabled states.
#[test]
fn the_model_logic_is_the_liberty_functions() {
    let cell = sample_cell();
    let v = write_pad_model(&cell, &sample_delays()).unwrap();
    for s in [
        "  wire napin_pad_off = OE_N;",
        "  wire napin_pad_timed = (OE_N == 1'b0) && (DM[2] == 1'b1) && (DM[1] == 1'b1) && (DM[0] == 1'b0) && (SLOW == 1'b0);",
        "  assign PAD = napin_pad_off ? 1'bz : napin_pad_timed ? OUT : 1'bx;",
        "  assign IN = (PAD & ~INP_DIS);",
        "  assign IN_H = (PAD & ~INP_DIS);",
        "  assign TIE_HI_ESD = 1'b1;",
        "  assign TIE_LO_ESD = 1'b0;",
    ] {
        assert!(v.lines().any(|l| l == s), "{s} missing:\n{v}");
    }
    assert!(!v.contains("assign IN = PAD;"), "{v}");
    // the header names the measured mode and says the others drive x
    for s in [
        "//   IN = (PAD&!INP_DIS)  (Liberty function of IN, with no delay)",
        "//   PAD: Liberty function \"(OUT)\", three_state \"OE_N\".",
        "//     While OE_N is 1, PAD is released ('bz).",
        "//       !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW  (OE_N=0, DM=3'b110, SLOW=0)",
        "//     In every other enabled state (another value of DM or SLOW) no arc",
        "//     was measured and PAD is driven 'bx, not OUT.",
    ] {
        assert!(v.lines().any(|l| l == s), "{s} missing:\n{v}");
    }
    let header: Vec<&str> = v.lines().take_while(|l| l.starts_with("//")).collect();
    let unread = header.iter().find(|l| l.contains("are not read:")).unwrap_or_else(|| panic!("{v}"));
    for p in ["ENABLE_H", "HLD_H_N", "VTRIP_SEL", "IB_MODE_SEL", "ANALOG_EN"] {
        assert!(unread.contains(p), "{p}: {unread}");
    }
    for p in ["OE_N", "INP_DIS", " DM", "SLOW", " OUT"] {
        assert!(!unread.contains(p), "{p}: {unread}");
    }
}

/// The driven mode is the arc's: an arc measured in another mode is the
/// one the model drives, and any other combinational arc of the cell on
/// the same pins is named in the header as not written (driven x).
#[test]
fn the_driven_mode_is_the_arcs() {
    let mut cell = sample_cell();
    cell.arcs[0].when = "!OE_N & DM[2] & !DM[1] & DM[0] & SLOW".into();
    cell.arcs[0].sdf_cond = "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b0 & DM[0]==1'b1 & SLOW==1'b1".into();
    let d = SpecifyDelays::from_tables(&cell, 0, 0.05e-9, 0.07e-9, 12e-12, 12e-12).unwrap();
    let v = write_pad_model(&cell, &d).unwrap();
    assert!(v.contains("wire napin_pad_timed = (OE_N == 1'b0) && (DM[2] == 1'b1) && (DM[1] == 1'b0) && (DM[0] == 1'b1) && (SLOW == 1'b1);"), "{v}");
    assert!(v.contains("(OE_N=0, DM=3'b101, SLOW=1)"), "{v}");
    let mut two = sample_cell();
    let mut other = two.arcs[0].clone();
    other.when = "!OE_N & DM[2] & DM[1] & !DM[0] & SLOW".into();
    other.sdf_cond = "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b1".into();
    two.arcs.push(other);
    let v = write_pad_model(&two, &sample_delays()).unwrap();
    assert!(v.contains("Arcs of the library not written as a specify path here (driven 'bx in this model): !OE_N & DM[2] & DM[1] & !DM[0] & SLOW"), "{v}");
    assert_eq!(v.matches("(OUT => PAD)").count(), 1);
}

/// The condition comes from the CellModel: an arc with one more condition
/// pin gets it in the specify path, an arc on other pins is written on
/// those pins.
#[test]
fn the_specify_condition_and_pins_come_from_the_cell_model() {
    let mut cell = sample_cell();
    cell.arcs[0].when = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & VTRIP_SEL".into();
    cell.arcs[0].sdf_cond = "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 & VTRIP_SEL==1'b1".into();
    let d = SpecifyDelays::from_tables(&cell, 0, 0.05e-9, 0.07e-9, 12e-12, 12e-12).unwrap();
    let v = write_pad_model(&cell, &d).unwrap();
    assert!(v.contains("(SLOW == 1'b0) && (VTRIP_SEL == 1'b1)) (OUT => PAD)"), "{v}");
    let sdf = write_ring_sdf(&cell, "u_pad", &RingDelays::from(&d), "napin_ring").unwrap();
    assert!(sdf.contains("SLOW==1'b0 & VTRIP_SEL==1'b1 (IOPATH OUT PAD"), "{sdf}");
}

#[test]
fn the_model_writer_refuses_what_it_cannot_write_truly() {
    let d = sample_delays();
    // when and sdf_cond that disagree
    let mut cell = sample_cell();
    cell.arcs[0].sdf_cond = cell.arcs[0].sdf_cond.replace("SLOW==1'b0", "SLOW==1'b1");
    assert!(write_pad_model(&cell, &d).is_err());
    assert!(write_ring_sdf(&cell, "u_pad", &RingDelays::from(&d), "napin_ring").is_err());
    // an arc the cell does not have
    let mut other = d.clone();
    other.when = "!OE_N".into();
    assert!(write_pad_model(&sample_cell(), &other).is_err());
    assert!(write_ring_sdf(&sample_cell(), "u_pad", &RingDelays::from(&other), "napin_ring").is_err());
    // a delay that is not a number, or negative
    for bad in [f64::NAN, -1e-12, f64::INFINITY] {
        let mut x = d.clone();
        x.fall_s = bad;
        assert!(write_pad_model(&sample_cell(), &x).is_err(), "{bad}");
        assert!(write_ring_sdf(&sample_cell(), "u_pad", &RingDelays::from(&x), "napin_ring").is_err(), "{bad}");
    }
    // an arc whose condition does not hold PAD's three_state (OE_N) at 0:
    // the Liberty functions would have PAD released in part of it
    let mut cell = sample_cell();
    cell.arcs[0].when = "DM[2] & DM[1] & !DM[0] & !SLOW".into();
    cell.arcs[0].sdf_cond = "DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0".into();
    let mut x = d.clone();
    x.when = cell.arcs[0].when.clone();
    let e = write_pad_model(&cell, &x).unwrap_err();
    assert!(e.to_string().contains("three_state"), "{e}");
    // a cell without the pin PAD's three_state names
    let mut cell = sample_cell();
    cell.pins.retain(|p| p.name != "OE_N");
    assert!(write_pad_model(&cell, &d).is_err());
    // functions the model is written from: missing, not parsing, not
    // reading the arc's related pin, reading a pin the cell lacks
    let set_fn = |pin: &str, f: Option<&str>| {
        let mut c = sample_cell();
        c.pins.iter_mut().find(|p| p.name == pin).unwrap().function = f.map(|s| s.to_string());
        c
    };
    for (what, cell) in [
        ("PAD without a function", set_fn("PAD", None)),
        ("PAD's function not parsing", set_fn("PAD", Some("(OUT"))),
        ("PAD's function not reading OUT", set_fn("PAD", Some("(SLOW)"))),
        ("IN's function reading a pin the cell lacks", set_fn("IN", Some("(PAD&!NAPIN_NONE)"))),
        ("IN's function reading an output", set_fn("IN", Some("(PAD&IN_H)"))),
        ("an inout with a function", set_fn("AMUXBUS_A", Some("OUT"))),
    ] {
        assert!(write_pad_model(&cell, &d).is_err(), "{what} was accepted");
    }
    let mut cell = sample_cell();
    cell.pins.iter_mut().find(|p| p.name == "PAD").unwrap().three_state = Some("OE_N &".into());
    assert!(write_pad_model(&cell, &d).is_err(), "a three_state that does not parse");
    // a timing type other than combinational
    let mut cell = sample_cell();
    cell.arcs[0].timing_type = "three_state_enable".into();
    assert!(write_pad_model(&cell, &d).is_err());
}

#[test]
fn delays_outside_the_tables_are_an_error() {
    let cell = sample_cell();
    assert!(SpecifyDelays::from_tables(&cell, 0, 5e-9, 0.07e-9, 12e-12, 12e-12).is_err());
    assert!(SpecifyDelays::from_tables(&cell, 0, 0.05e-9, 0.07e-9, 60e-12, 60e-12).is_err());
    assert!(SpecifyDelays::from_tables(&cell, 1, 0.05e-9, 0.07e-9, 12e-12, 12e-12).is_err());
}

#[test]
fn the_sdf_reads_back_as_written() {
    let cell = sample_cell();
    let d = sample_delays();
    let text = write_ring_sdf(&cell, "u_pad", &RingDelays::from(&d), "napin_ring").unwrap();
    assert!(text.contains("(TIMESCALE 1ns)") && text.contains("(SDFVERSION \"3.0\")"));
    let io = read_iopaths(Path::new("ring.sdf"), &text).unwrap();
    assert_eq!(io.len(), 1);
    let p = &io[0];
    assert_eq!((p.instance.as_str(), p.from.as_str(), p.to.as_str()), ("u_pad", "OUT", "PAD"));
    assert_eq!(p.cond, cell.arcs[0].sdf_cond);
    assert_eq!(p.decimals, SDF_DECIMALS);
    for k in 0..3 {
        assert!((p.rise_s.unwrap()[k] - d.rise_s).abs() <= 0.5e-15 + 1e-21);
        assert!((p.fall_s.unwrap()[k] - d.fall_s).abs() <= 0.5e-15 + 1e-21);
    }
    assert!(write_ring_sdf(&cell, "u pad", &RingDelays::from(&d), "napin_ring").is_err());
}

#[test]
fn a_garbled_sdf_does_not_read_back() {
    let text = write_ring_sdf(&sample_cell(), "u_pad", &RingDelays::from(&sample_delays()), "napin_ring").unwrap();
    let f = Path::new("ring.sdf");
    let io_line = text.lines().find(|l| l.contains("(IOPATH")).unwrap().to_string();
    for (what, bad) in [
        ("timescale", text.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)")),
        ("no instance", text.replace("    (INSTANCE u_pad)\n", "")),
        ("one triple", text.replacen(&io_line, &format!("{}))", &io_line[..io_line.rfind(" (").unwrap()]), 1)),
        ("a value that is not a number", text.replacen(&io_line, &io_line.replacen(':', ":x", 1), 1)),
        ("an unknown line", text.replace("(DIVIDER /)", "(DIVIDER /)\n  (NAPIN 1)")),
        ("no IOPATH", text.replace(&format!("{io_line}\n"), "")),
        ("a COND that does not parse", text.replacen("SLOW==1'b0", "SLOW==2", 1)),
    ] {
        assert_ne!(bad, text, "{what}: the garbling changed nothing");
        assert!(read_iopaths(f, &bad).is_err(), "{what} was accepted");
    }
}

#[test]
fn the_ring_ties_the_arc_condition_and_the_static_pins() {
    let cell = sample_cell();
    let plan = RingPlan::for_arc(&cell, 0, &static_ties()).unwrap();
    let v = write_ring(&plan);
    for s in [
        "module napin_ring (core_in, core_out, pad);",
        "sky130_fd_sc_hd__buf_2 u_buf (.A(core_in), .X(core_to_pad));",
        "sky130_fd_io__top_gpiov2 u_pad (",
        ".OUT(core_to_pad)",
        ".PAD(pad)",
        ".IN(core_out)",
        ".DM(3'b110)",
        ".OE_N(1'b0)",
        ".SLOW(1'b0)",
        ".ENABLE_H(1'b1)",
        ".HLD_H_N(1'b1)",
        ".INP_DIS(1'b0)",
    ] {
        assert!(v.contains(s), "{s} missing:\n{v}");
    }
    assert!(!v.contains("VDDIO"), "supplies are left unconnected");
}

#[test]
fn the_ring_refuses_ties_that_contradict_or_name_no_input() {
    let cell = sample_cell();
    let tie = |s: &str, v: bool| Literal { signal: s.into(), value: v };
    assert!(RingPlan::for_arc(&cell, 0, &[tie("SLOW", true)]).is_err());
    assert!(RingPlan::for_arc(&cell, 0, &[tie("NOPE", true)]).is_err());
    assert!(RingPlan::for_arc(&cell, 0, &[tie("IN", true)]).is_err());
    assert!(RingPlan::for_arc(&cell, 0, &[tie("OUT", true)]).is_err());
    assert!(RingPlan::for_arc(&cell, 0, &[tie("DM[3]", true)]).is_err());
    // a condition that ties only part of the DM bus
    let mut part = sample_cell();
    part.arcs[0].when = "!OE_N & DM[2] & !SLOW".into();
    part.arcs[0].sdf_cond = "OE_N==1'b0 & DM[2]==1'b1 & SLOW==1'b0".into();
    assert!(RingPlan::for_arc(&part, 0, &[]).is_err());
    assert!(RingPlan::for_arc(&cell, 3, &[]).is_err());
}
