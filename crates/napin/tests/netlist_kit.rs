//! The netlist reader on the kit: sky130A sky130_fd_io, pad
//! sky130_fd_io__top_gpiov2. The counts below were measured on this
//! machine's kit with this reader; ngspice 45 expanding the kit's own
//! hierarchy gives the same 1009 MOSFETs and 249 resistors (see the
//! netlist_ngspice test).
use napin::netlist::*;
use std::path::PathBuf;
use std::sync::OnceLock;

/// path, model, W, L, m
type DevRow = (String, String, Option<f64>, Option<f64>, f64);

const TOP: &str = "sky130_fd_io__top_gpiov2";

fn kit_netlist() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice")
}

fn subs() -> Vec<Substitution> {
    let p = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../config/substitutions.toml");
    load_substitutions(&p).expect("config/substitutions.toml loads")
}

fn kit() -> &'static (Netlist, Flat) {
    static KIT: OnceLock<(Netlist, Flat)> = OnceLock::new();
    KIT.get_or_init(|| {
        let nl = parse_file(&kit_netlist()).expect("kit netlist parses");
        let flat = flatten(&nl, TOP, &subs()).expect("gpiov2 flattens");
        (nl, flat)
    })
}

fn paths(flat: &Flat, ix: &[usize]) -> Vec<String> {
    ix.iter().map(|&i| flat.devices[i].path.clone()).collect()
}

#[test]
fn kit_netlist_parses() {
    let (nl, _) = kit();
    assert_eq!(nl.subckts.len(), 463);
    let inst: Vec<&Instance> = nl.subckts.values().flat_map(|s| &s.instances).collect();
    assert_eq!(inst.len(), 5145);
    assert_eq!(inst.iter().filter(|i| i.letter() == 'X').count(), 5065);
    assert_eq!(inst.iter().filter(|i| i.letter() == 'R').count(), 80);
    let top = nl.subckt(TOP).expect("gpiov2");
    assert_eq!(top.pins.len(), 39);
    assert_eq!(&top.pins[5..8], ["DM[2]", "DM[1]", "DM[0]"]);
    assert_eq!(top.pininfo.get("OUT"), Some(&'I'));
    assert_eq!(top.pininfo.get("PAD"), Some(&'B'));
    // kit findings: PININFO lines that disagree with the pin list
    let mm: Vec<String> = nl.pininfo_mismatches().iter().map(|m| m.subckt.clone()).collect();
    assert_eq!(
        mm,
        [
            "sky130_fd_io__signal_5_sym_hv_local_5term",
            "sky130_fd_io__top_ground_hvc_wpad",
            "sky130_fd_io__top_power_hvc_wpadv2"
        ]
    );
}

#[test]
fn gpiov2_device_counts() {
    let (_, flat) = kit();
    assert_eq!(flat.pins.len(), 39);
    assert_eq!(flat.devices.len(), 1258);
    assert_eq!(flat.count(DeviceKind::Nmos), 585);
    assert_eq!(flat.count(DeviceKind::Pmos), 424);
    assert_eq!(flat.count(DeviceKind::Resistor), 249);
    assert_eq!(flat.count(DeviceKind::Diode), 0);
    assert_eq!(flat.count(DeviceKind::Other), 0);
    let n = |r: &str| flat.devices.iter().filter(|d| d.reference == r).count();
    assert_eq!(n("sky130_fd_pr__nfet_g5v0d10v5"), 446, "444 in the kit plus 2 substituted");
    assert_eq!(n("sky130_fd_pr__esd_nfet_g5v0d10v5"), 0);
    assert_eq!(n("sky130_fd_pr__pfet_g5v0d10v5"), 349);
    assert_eq!(n("sky130_fd_pr__nfet_01v8"), 71);
    assert_eq!(n("sky130_fd_pr__nfet_01v8_lvt"), 34);
    assert_eq!(n("sky130_fd_pr__nfet_05v0_nvt"), 34);
    assert_eq!(n("sky130_fd_pr__pfet_01v8"), 15);
    assert_eq!(n("sky130_fd_pr__pfet_01v8_hvt"), 60);
    assert_eq!(n("sky130_fd_pr__res_generic_po"), 37);
    assert_eq!(flat.devices.iter().filter(|d| d.element == 'R').count(), 212);
    // the kit's gpiov2 hierarchy puts no m on subckt instances
    assert!(flat.devices.iter().all(|d| d.m == d.param("m").and_then(spice_number).unwrap_or(1.0)));
    assert!(flat
        .devices
        .iter()
        .filter(|d| d.is_mos())
        .all(|d| d.nodes.len() == 4 && d.w_um.is_some() && d.l_um.is_some()));
}

#[test]
fn gpiov2_substitutions() {
    let (_, flat) = kit();
    let got: Vec<(&str, &str, &str, f64, f64)> = flat
        .substitutions
        .iter()
        .map(|s| (s.instance_path.as_str(), s.reference.as_str(), s.replacement.as_str(), s.w, s.l))
        .collect();
    let (e, r) = ("sky130_fd_pr__esd_nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5");
    assert_eq!(
        got,
        [("Xipath_q0.XI120.Xggnfet6_q0.XI1", e, r, 5.4, 0.6), ("Xipath_q0.XI120.Xggnfet1_q0.XI1", e, r, 5.4, 0.6)]
    );
    for s in &flat.substitutions {
        let d = flat.devices.iter().find(|d| d.path == s.instance_path).expect("substituted device");
        assert_eq!(d.reference, r);
        assert_eq!(d.parent, "sky130_fd_io__signal_5_sym_hv_local_5term");
    }
    // without the table the devices keep the kit's ESD model
    let (nl, _) = kit();
    let plain = flatten(nl, TOP, &[]).expect("flattens");
    assert!(plain.substitutions.is_empty());
    assert_eq!(plain.devices.iter().filter(|d| d.reference == e).count(), 2);
}

#[test]
fn gpiov2_out_first_stage() {
    let (_, flat) = kit();
    let fs = first_stage(flat, "OUT").expect("OUT");
    assert_eq!(fs.nets, ["OUT"]);
    assert!(fs.diffusion_devices.is_empty() && fs.resistors.is_empty());
    let got: Vec<DevRow> = fs
        .gate_devices
        .iter()
        .map(|&i| {
            let d = &flat.devices[i];
            (d.path.clone(), d.reference.clone(), d.w_um, d.l_um, d.m)
        })
        .collect();
    let want = [
        ("Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI43.XMIN1", "sky130_fd_pr__nfet_01v8", 0.74, 0.15, 1.0),
        ("Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0.XI43.XMIP1", "sky130_fd_pr__pfet_01v8_hvt", 1.12, 0.15, 1.0),
        ("Xopath_q0.Xopath_q0.Xdatoe_q0.Xdat_ls_q0.XI34", "sky130_fd_pr__nfet_01v8", 1.0, 0.25, 2.0),
        ("Xopath_q0.Xopath_q0.Xdatoe_q0.Xdat_ls_q0.XI32", "sky130_fd_pr__pfet_01v8_hvt", 3.0, 0.25, 1.0),
    ];
    let want: Vec<DevRow> =
        want.iter().map(|&(p, r, w, l, m)| (p.to_string(), r.to_string(), Some(w), Some(l), m)).collect();
    assert_eq!(got, want);
    for &i in &fs.gate_devices {
        assert_eq!(flat.devices[i].nodes[1], "OUT", "gate is terminal 2 (d g s b)");
    }
}

#[test]
fn gpiov2_pad_first_stage() {
    let (_, flat) = kit();
    let fs = first_stage(flat, "PAD").expect("PAD");
    assert_eq!(fs.nets[0], "PAD");
    assert_eq!((fs.nets.len(), fs.gate_devices.len(), fs.diffusion_devices.len(), fs.resistors.len()), (32, 7, 80, 44));
    // the input receiver's gates sit behind the 250 ohm ESD resistor
    assert!(fs.nets.iter().any(|n| n == "Xipath_q0.in_h"));
    assert_eq!(
        paths(flat, &fs.gate_devices),
        [
            "Xipath_q0.XI106.XI88.XI544",
            "Xipath_q0.XI106.XI88.XI545",
            "Xipath_q0.XI106.XI88.XI543",
            "Xipath_q0.XI106.Xbuf_q0.XI591",
            "Xipath_q0.XI106.Xbuf_q0.XI587",
            "Xipath_q0.XI106.Xbuf_q0.XI629",
            "Xipath_q0.XI106.Xbuf_q0.XI631"
        ]
    );
    let diff = paths(flat, &fs.diffusion_devices);
    let count = |s: &str| diff.iter().filter(|p| p.contains(s)).count();
    // driver drains: 28 strong pull-down and 28 strong pull-up units
    assert_eq!(count("Xodrvr_q0.Xodrvr_q0.Xpddrvr_strong_q0."), 28);
    assert_eq!(count("Xodrvr_q0.Xodrvr_q0.Xpudrvr_strong_q0."), 28);
    for d in [
        "Xopath_q0.Xodrvr_q0.Xodrvr_q0.Xstrong_slow_pddrvr_q0.Xndrv_q0",
        "Xopath_q0.Xodrvr_q0.Xodrvr_q0.Xstrong_slow_pudrvr_q0.Xpdrv_q0",
        "Xopath_q0.Xodrvr_q0.Xodrvr_q0.Xpddrvr_weak_q0.Xndrv1_q0",
        "Xopath_q0.Xodrvr_q0.Xodrvr_q0.Xpudrvr_weak_q0.Xpdrv_q0",
        // ESD clamps at the receiver input (the substituted devices)
        "Xipath_q0.XI120.Xggnfet1_q0.XI1",
        "Xipath_q0.XI120.Xggnfet6_q0.XI1",
    ] {
        assert!(diff.iter().any(|p| p == d), "{d} on PAD");
    }
    assert_eq!(count("Xamux_q0."), 16, "analog mux switches on PAD");
    // a shallower search finds fewer: depth 1 still reaches the receiver
    let d1 = first_stage_depth(flat, "PAD", 1).expect("PAD depth 1");
    assert_eq!(d1.gate_devices, fs.gate_devices);
    assert_eq!(d1.diffusion_devices.len(), 67);
    // and a deeper one no more devices
    let d10 = first_stage_depth(flat, "PAD", 10).expect("PAD depth 10");
    assert_eq!((d10.gate_devices.len(), d10.diffusion_devices.len(), d10.resistors.len()), (7, 80, 44));
}

#[test]
fn gpiov2_every_input_reaches_gates() {
    let (nl, flat) = kit();
    let top = nl.subckt(TOP).expect("gpiov2");
    let inputs: Vec<&String> = top.pins.iter().filter(|p| top.pininfo.get(*p) == Some(&'I')).collect();
    assert_eq!(inputs.len(), 19);
    for p in inputs {
        let fs = first_stage(flat, p).unwrap_or_else(|e| panic!("{p}: {e}"));
        assert!(!fs.gate_devices.is_empty(), "{p} reaches no gate");
    }
    assert!(first_stage(flat, "NOKIT_PIN").is_err());
}

#[test]
fn gpiov2_written_netlist_is_stable() {
    let (_, flat) = kit();
    let a = write_flat_subckt(flat);
    let nl2 = parse_file(&kit_netlist()).expect("parses again");
    let b = write_flat_subckt(&flatten(&nl2, TOP, &subs()).expect("flattens again"));
    assert_eq!(a, b, "two runs give byte-identical text");
    let body: Vec<&str> = a.lines().filter(|l| !l.starts_with('*')).collect();
    assert_eq!(body.len(), 1258 + 2);
    assert!(body[0].starts_with(".subckt sky130_fd_io__top_gpiov2 AMUXBUS_A AMUXBUS_B"));
    // the written text reads back as the same devices
    let back = parse_str(std::path::Path::new("flat"), &a).expect("written text parses");
    let again = flatten(&back, TOP, &[]).expect("flattens");
    assert_eq!(write_flat_subckt(&again).lines().filter(|l| !l.starts_with('*')).collect::<Vec<_>>(), body);
}
