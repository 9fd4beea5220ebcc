//! The netlist reader on the hand-written cases in tests/cases/netlist/.
use napin::netlist::*;
use napin::Error;
use std::path::PathBuf;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/netlist").join(name)
}

fn substitutions() -> Vec<Substitution> {
    let p = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../config/substitutions.toml");
    load_substitutions(&p).expect("config/substitutions.toml loads")
}

fn parse_err(name: &str) -> (PathBuf, usize, String) {
    match parse_file(&case(name)) {
        Err(Error::Parse { path, line, msg }) => (path, line, msg),
        other => panic!("{name}: expected a parse error, got {other:?}"),
    }
}

fn dev<'a>(flat: &'a Flat, path: &str) -> &'a Device {
    flat.devices.iter().find(|d| d.path == path).unwrap_or_else(|| panic!("no device {path}"))
}

#[test]
fn parses_continuations_pininfo_and_params() {
    let nl = parse_file(&case("basic.sp")).expect("basic.sp parses");
    assert_eq!(nl.subckts.len(), 3);
    let inv = nl.subckt("INV_CORE").expect("lookup ignores case");
    assert_eq!(inv.pins, ["A", "Y", "VPWR", "VGND"]);
    assert_eq!(inv.line, 4);
    assert_eq!(inv.pininfo.get("A"), Some(&'I'));
    assert_eq!(inv.pininfo.get("Y"), Some(&'O'));
    // model name on a `+` line
    let mn = &inv.instances[0];
    assert_eq!((mn.name.as_str(), mn.reference.as_str(), mn.line), ("XMN", "sky130_fd_pr__nfet_01v8", 6));
    assert_eq!(mn.nodes, ["Y", "A", "VGND", "VGND"]);
    // parameters split over two `+` lines, `$` comment dropped
    let mp = &inv.instances[1];
    assert_eq!(mp.reference, "sky130_fd_pr__pfet_01v8_hvt");
    assert_eq!(mp.param("W"), Some("1.12"));
    assert_eq!(mp.param("l"), Some("0.15"));
    assert_eq!(mp.params.len(), 4);

    let buf = nl.subckt("buf2").expect("lowercase .subckt");
    assert_eq!(buf.params, [("wr".to_string(), "2.0".to_string()), ("lr".to_string(), "1.5".to_string())]);
    assert_eq!(buf.pininfo.len(), 4, "PININFO over two lines");
    // continuation across a comment line; `;` comment dropped
    assert_eq!(
        buf.instances[0].params,
        [("W".into(), "wr".into()), ("L".into(), "{lr}".into()), ("m".into(), "1".into())]
    );
    assert_eq!(buf.instances[1].params, [("m".to_string(), "3".to_string())]);
    let rs = &buf.instances[3];
    assert_eq!((rs.letter(), rs.nodes.len(), rs.reference.as_str()), ('R', 2, "sky130_fd_pr__res_generic_m1"));
    assert!(nl.pininfo_mismatches().is_empty());
}

#[test]
fn flattens_two_levels_with_m_and_params() {
    let nl = parse_file(&case("basic.sp")).expect("parses");
    let flat = flatten(&nl, "top", &substitutions()).expect("flattens");
    assert_eq!(flat.pins, ["PAD", "CORE", "VDD", "VSS"]);
    let paths: Vec<&str> = flat.devices.iter().map(|d| d.path.as_str()).collect();
    assert_eq!(
        paths,
        ["Xb.Xr1", "Xb.Xi1.XMN", "Xb.Xi1.XMP", "Xb.Xi2.XMN", "Xb.Xi2.XMP", "Xb.RS1", "Rr", "Xesd", "Xesd2"]
    );
    // subckt parameter default (wr) and instance override (lr=3.0)
    let r1 = dev(&flat, "Xb.Xr1");
    assert_eq!((r1.w_um, r1.l_um, r1.m), (Some(2.0), Some(3.0), 2.0));
    assert_eq!(r1.nodes, ["CORE", "Xb.mid"]);
    assert_eq!(r1.kind, DeviceKind::Resistor);
    // m=2 on Xb times m=3 on Xi1 times the device's own m
    let n = dev(&flat, "Xb.Xi1.XMN");
    assert_eq!(n.m, 6.0);
    assert_eq!(n.param("m"), Some("6"));
    assert_eq!(n.nodes, ["Xb.n1", "Xb.mid", "VSS", "VSS"], "MID and mid are one net");
    assert_eq!((n.w_um, n.l_um, n.kind), (Some(0.74), Some(0.15), DeviceKind::Nmos));
    let p = dev(&flat, "Xb.Xi1.XMP");
    assert_eq!((p.m, p.kind), (12.0, DeviceKind::Pmos));
    assert_eq!(dev(&flat, "Xb.Xi2.XMP").m, 4.0);
    assert_eq!(dev(&flat, "Xb.Xi2.XMN").nodes, ["pad_int", "Xb.n1", "VSS", "VSS"]);
    // an R line with no m of its own gets the enclosing m
    let rs = dev(&flat, "Xb.RS1");
    assert_eq!((rs.element, rs.m, rs.param("m")), ('R', 2.0, Some("2")));
    assert_eq!(rs.spice_name(), "R.Xb.RS1");
    assert_eq!(dev(&flat, "Rr").spice_name(), "Rr");
    assert_eq!(flat.count(DeviceKind::Nmos), 4);
    assert_eq!(flat.count(DeviceKind::Pmos), 2);
    assert_eq!(flat.count(DeviceKind::Resistor), 3);
}

#[test]
fn substitution_matches_numerically_and_is_reported() {
    let nl = parse_file(&case("basic.sp")).expect("parses");
    let flat = flatten(&nl, "top", &substitutions()).expect("flattens");
    assert_eq!(flat.substitutions.len(), 1);
    let s = &flat.substitutions[0];
    assert_eq!(s.instance_path, "Xesd");
    assert_eq!(
        (s.reference.as_str(), s.replacement.as_str()),
        ("sky130_fd_pr__esd_nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5")
    );
    assert_eq!((s.w, s.l), (5.4, 0.6));
    assert!(!s.reason.is_empty());
    assert_eq!(dev(&flat, "Xesd").reference, "sky130_fd_pr__nfet_g5v0d10v5");
    assert_eq!(dev(&flat, "Xesd2").reference, "sky130_fd_pr__esd_nfet_g5v0d10v5", "w=17.5 is not in the table");
    // without the table nothing changes
    let plain = flatten(&nl, "top", &[]).expect("flattens");
    assert!(plain.substitutions.is_empty());
    assert_eq!(dev(&plain, "Xesd").reference, "sky130_fd_pr__esd_nfet_g5v0d10v5");
    let text = write_flat_subckt(&flat);
    assert!(text
        .contains("* substitution: Xesd sky130_fd_pr__esd_nfet_g5v0d10v5 w=5.4 l=0.6 -> sky130_fd_pr__nfet_g5v0d10v5"));
}

#[test]
fn writes_one_subckt_and_reads_back() {
    let nl = parse_file(&case("basic.sp")).expect("parses");
    let flat = flatten(&nl, "top", &substitutions()).expect("flattens");
    let text = write_flat_subckt(&flat);
    assert_eq!(text, write_flat_subckt(&flat));
    assert!(text.contains("\n.subckt top PAD CORE VDD VSS\n"));
    assert!(text.contains("\nXb.Xi1.XMN Xb.n1 Xb.mid VSS VSS sky130_fd_pr__nfet_01v8 m=6 w=0.74 l=0.15 mult=1\n"));
    assert!(text.contains("\nR.Xb.RS1 pad_int Xb.out_tap sky130_fd_pr__res_generic_m1 W=0.66 L=0.01 m=2\n"));
    assert!(text.ends_with(".ends top\n"));
    // the written text is itself a netlist this reader takes, with the same devices
    let back = parse_str(std::path::Path::new("written"), &text).expect("written text parses");
    let again = flatten(&back, "top", &[]).expect("flattens");
    assert_eq!(again.devices.len(), flat.devices.len());
    for (a, b) in again.devices.iter().zip(&flat.devices) {
        assert_eq!((a.spice_name(), &a.nodes, &a.reference, a.m), (b.spice_name(), &b.nodes, &b.reference, b.m));
    }
}

#[test]
fn first_stage_follows_resistors() {
    let nl = parse_file(&case("basic.sp")).expect("parses");
    let flat = flatten(&nl, "top", &substitutions()).expect("flattens");
    let core = first_stage(&flat, "CORE").expect("CORE");
    assert_eq!(core.nets, ["CORE", "Xb.mid"]);
    let names = |v: &[usize]| v.iter().map(|&i| flat.devices[i].path.clone()).collect::<Vec<_>>();
    assert_eq!(names(&core.gate_devices), ["Xb.Xi1.XMN", "Xb.Xi1.XMP"]);
    assert!(core.diffusion_devices.is_empty());
    assert_eq!(names(&core.resistors), ["Xb.Xr1"]);
    // depth 0 stops before the poly resistor
    let core0 = first_stage_depth(&flat, "CORE", 0).expect("CORE depth 0");
    assert_eq!(core0.nets, ["CORE"]);
    assert!(core0.gate_devices.is_empty());
    // metal resistors cost nothing: PAD reaches pad_int and Xb.out_tap at depth 0
    let pad = first_stage_depth(&flat, "pad", 0).expect("pin lookup ignores case");
    assert_eq!(pad.pin, "PAD");
    assert_eq!(pad.nets, ["PAD", "pad_int", "Xb.out_tap"]);
    assert_eq!(names(&pad.diffusion_devices), ["Xb.Xi2.XMN", "Xb.Xi2.XMP", "Xesd", "Xesd2"]);
    assert!(pad.gate_devices.is_empty());
    assert_eq!(names(&pad.resistors), ["Xb.RS1", "Rr"]);
}

#[test]
fn first_stage_errors() {
    let nl = parse_file(&case("floating_pin.sp")).expect("parses");
    let flat = flatten(&nl, "top", &[]).expect("flattens");
    assert!(matches!(first_stage(&flat, "NC"), Err(Error::Check { .. })), "a pin that reaches no device");
    assert!(matches!(first_stage(&flat, "NOPIN"), Err(Error::Check { .. })), "a pin that does not exist");
    assert_eq!(first_stage(&flat, "A").expect("A").gate_devices, [0, 1]);
}

#[test]
fn unknown_reference_fails_naming_file_and_line() {
    let nl = parse_file(&case("unknown_ref.sp")).expect("parses");
    match flatten(&nl, "top", &[]) {
        Err(Error::Parse { path, line, msg }) => {
            assert_eq!(path, case("unknown_ref.sp"));
            assert_eq!(line, 5);
            assert!(msg.contains("no_such_cell"), "{msg}");
        }
        other => panic!("expected an error, got {other:?}"),
    }
}

#[test]
fn undeclared_parameter_fails() {
    let nl = parse_file(&case("undeclared_param.sp")).expect("parses");
    match flatten(&nl, "top", &[]) {
        Err(Error::Parse { line, msg, .. }) => {
            assert_eq!(line, 7);
            assert!(msg.contains("nm=1") && msg.contains("does not declare"), "{msg}");
        }
        other => panic!("expected an error, got {other:?}"),
    }
}

#[test]
fn garbled_lines_fail_naming_file_and_line() {
    let (path, line, msg) = parse_err("garbled.sp");
    assert_eq!((path, line), (case("garbled.sp"), 3));
    assert!(msg.contains("mult"), "{msg}");
    let (_, line, msg) = parse_err("unknown_kind.sp");
    assert_eq!(line, 4);
    assert!(msg.contains("unknown line kind"), "{msg}");
    let (_, line, msg) = parse_err("outside.sp");
    assert_eq!(line, 2);
    assert!(msg.contains("outside"), "{msg}");
}

#[test]
fn garbled_text_fails() {
    let p = std::path::Path::new("inline.sp");
    let bad = [
        ("+ w=1\n", 1),                                      // continuation with nothing to continue
        (".subckt a x\nX1 x sky130_fd_pr__nfet_01v8\n", 1),  // no .ENDS
        (".subckt a x\n.ends b\n", 2),                       // .ENDS of another name
        (".ends\n", 1),                                      // .ENDS alone
        (".subckt a x\n.include other.sp\n.ends\n", 2),      // control line not read
        (".subckt a x\nX1 x y w==1 sky\n.ends\n", 2),        // garbled parameter
        (".subckt a x\nX1 x y m=1\nX1 x y m=1\n.ends\n", 3), // repeated instance
        (".subckt a x\n.ends\n.subckt A y\n.ends\n", 3),     // repeated subckt
        (".subckt a x\n*.PININFO x:Q\n.ends\n", 2),          // bad direction
        (".subckt a x\nR1 x\n.ends\n", 2),                   // resistor with one terminal
    ];
    for (text, want) in bad {
        match parse_str(p, text) {
            Err(Error::Parse { line, .. }) => assert_eq!(line, want, "{text:?}"),
            other => panic!("{text:?}: expected a parse error, got {other:?}"),
        }
    }
}

#[test]
fn missing_file_fails_naming_it() {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let p = PathBuf::from(root).join("nokit/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice");
    match parse_file(&p) {
        Err(Error::Io { path, .. }) => assert_eq!(path, p),
        other => panic!("expected an I/O error, got {other:?}"),
    }
    let nl = parse_file(&case("basic.sp")).expect("parses");
    assert!(matches!(flatten(&nl, "nokit_top", &[]), Err(Error::Kit(_))), "a top that does not exist");
}

#[test]
fn flatten_structure_errors_and_ground() {
    let p = std::path::Path::new("inline.sp");
    let ok = ".subckt inv a y vdd\nXN y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n\
              .subckt top A Y VDD\nX1 A Y VDD inv\n.ends\n";
    let flat = flatten(&parse_str(p, ok).expect("parses"), "top", &[]).expect("flattens");
    assert_eq!(flat.devices[0].nodes, ["Y", "A", "0", "0"], "node 0 is global ground");
    let bad = [
        // pin count differs from the subckt's
        (".subckt inv a y\n.ends\n.subckt top A Y VDD\nX1 A Y VDD inv\n.ends\n", 4, "pins"),
        // a subckt inside itself
        (".subckt a x\nX1 x b\n.ends\n.subckt b x\nX1 x a\n.ends\n", 5, "inside itself"),
        // an X line naming a resistor model
        (".subckt top a b\nXR a b sky130_fd_pr__res_generic_m1 W=1 L=1\n.ends\n", 2, "resistor model"),
        // an R line naming a subckt device
        (".subckt top a b\nR1 a b sky130_fd_pr__res_generic_po W=1 L=1\n.ends\n", 2, "resistor model"),
        // a MOSFET with three nodes
        (".subckt top a b c\nXM a b c sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", 2, "terminals"),
        // a width that is neither a number nor a parameter
        (".subckt top a b c d\nXM a b c d sky130_fd_pr__nfet_01v8 w=nw l=1\n.ends\n", 2, "w=nw"),
    ];
    for (text, want, word) in bad {
        let nl = parse_str(p, text).expect("parses");
        let top = if text.contains("subckt top") { "top" } else { "a" };
        match flatten(&nl, top, &[]) {
            Err(Error::Parse { line, msg, .. }) => {
                assert_eq!(line, want, "{text:?}: {msg}");
                assert!(msg.contains(word), "{text:?}: {msg}");
            }
            other => panic!("{text:?}: expected an error, got {other:?}"),
        }
    }
}

#[test]
fn held_nets_are_the_first_stage_outputs() {
    let nl = parse_file(&case("basic.sp")).expect("parses");
    let flat = flatten(&nl, "top", &substitutions()).expect("flattens");
    // CORE drives the gates of inverter Xb.Xi1 behind the poly resistor:
    // its output net is held; the supplies and the pin's own nets are not
    let core = first_stage(&flat, "CORE").expect("CORE");
    assert_eq!(held_nets(&flat, &core), ["Xb.n1"]);
    // PAD reaches only channels (the output inverter's drains, ESD): no
    // gate-connected first stage, nothing to hold
    let pad = first_stage(&flat, "PAD").expect("PAD");
    assert!(held_nets(&flat, &pad).is_empty());
    // every held net is a net of the flat netlist; a made-up one is not
    let nets = all_nets(&flat);
    assert!(nets.contains("xb.n1"));
    assert!(!nets.contains("xb.nowhere"));
}
