//! The extracted class's set-up on the kit's gpiov2 layout: Magic's port
//! order differs from the schematic's, and every deck instance maps ports
//! to nodes by name; the fix-ups ran and left no capacitor-only node; the
//! independent check's netlist is Magic's, as written.
use napin::config::PadConfig;
use napin::model::NetlistClass;
use napin::setup::{node_of, Setup};

fn work() -> std::path::PathBuf {
    match std::env::var("NAPIN_WORK") {
        Ok(w) => std::path::PathBuf::from(w),
        Err(_) => std::env::temp_dir().join("napin-setup-extracted-test"),
    }
}

fn ports_of_instance(inst: &str) -> Vec<String> {
    let words: Vec<&str> = inst.split_whitespace().filter(|w| *w != "+").collect();
    words[1..words.len() - 1].iter().map(|w| w.to_string()).collect()
}

#[test]
fn extracted_ports_are_mapped_by_name() {
    let cfg = PadConfig::for_pad("sky130_fd_io__top_gpiov2").unwrap();
    let plain = Setup::new(cfg.clone(), &tt(), NetlistClass::Plain, &work()).unwrap();
    let s = Setup::new(cfg, &tt(), NetlistClass::Extracted, &work()).unwrap();
    // the layout's port order is not the schematic's
    assert_ne!(s.flat.pins, plain.flat.pins);
    let mut a = s.flat.pins.clone();
    let mut b = plain.flat.pins.clone();
    a.sort();
    b.sort();
    assert_eq!(a, b);
    for (inst, ports) in [(s.instance().unwrap(), &s.flat.pins), (s.ref_instance().unwrap(), &s.ref_ports), (plain.instance().unwrap(), &plain.flat.pins)] {
        let nodes = ports_of_instance(&inst);
        assert_eq!(nodes.len(), ports.len());
        for (n, p) in nodes.iter().zip(ports.iter()) {
            assert_eq!(n, &node_of(p), "{inst}");
        }
    }
    assert_eq!(s.ref_ports, s.flat.pins, "Magic's netlist as written has the same port order as napin's copy of it");
    let fx = s.fixups.as_ref().unwrap();
    assert!(fx.zero_caps_dropped > 0 && fx.caps_kept > 0);
    assert!(fx.mos_after < fx.mos_before);
    assert_eq!(s.ref_netlist, s.extraction.as_ref().unwrap().netlist);
    assert!(s.spiceinit.contains("optran"));
    assert!(plain.spiceinit.is_empty());
}

fn tt() -> napin::corner::CornerRecord {
    napin::corner::resolve("sky130_fd_io__top_gpiov2", napin::corner::DEFAULT_CORNER).unwrap()
}
