//! The fix-ups of an extracted netlist on hand-written cases in
//! tests/cases/netlist/: zero capacitors dropped, a capacitor-only node
//! refused with the file named, parallel MOSFETs merged with their
//! junction areas kept per node.
use napin::netlist::fixup::{apply, check_cap_only_nodes, drop_zero_caps, merge_parallel};
use napin::netlist::*;
use std::path::PathBuf;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/netlist").join(name)
}

fn flat(name: &str) -> Flat {
    let nl = parse_file(&case(name)).unwrap();
    flatten(&nl, "ext_top", &[]).unwrap()
}

fn num(d: &Device, k: &str) -> f64 {
    spice_number(d.param(k).unwrap()).unwrap()
}

#[test]
fn a_capacitor_only_node_fails_naming_the_file() {
    let mut f = flat("cap_only_node.sp");
    assert_eq!(drop_zero_caps(&mut f).unwrap(), 1);
    let e = check_cap_only_nodes(&f, &case("cap_only_node.sp")).unwrap_err().to_string();
    assert!(e.contains("cap_only_node.sp") && e.contains("body_m1"), "{e}");
    let e = apply(&mut flat("cap_only_node.sp"), &case("cap_only_node.sp")).unwrap_err().to_string();
    assert!(e.contains("cap_only_node.sp"), "{e}");
}

#[test]
fn zero_caps_dropped_and_counted() {
    let mut f = flat("parallel.sp");
    let fx = apply(&mut f, &case("parallel.sp")).unwrap();
    assert_eq!(fx.zero_caps_dropped, 2);
    assert_eq!(fx.caps_kept, 2);
    assert_eq!(f.count(DeviceKind::Capacitor), 2);
    assert!(f.devices.iter().filter(|d| d.kind == DeviceKind::Capacitor).all(|d| num(d, "c") > 0.0));
}

#[test]
fn parallel_fingers_merge_with_areas_per_node() {
    let mut f = flat("parallel.sp");
    drop_zero_caps(&mut f).unwrap();
    let (groups, left) = merge_parallel(&mut f);
    assert_eq!(groups, 1, "only the three nfet fingers merge");
    assert_eq!(left, 2, "the two pfets stay: a drain perimeter below W");
    let mos: Vec<&Device> = f.devices.iter().filter(|d| d.is_mos()).collect();
    assert_eq!(mos.len(), 4, "X0(+X1, X2), X3, X4, X5");
    let m = mos.iter().find(|d| d.path == "X0").unwrap();
    assert_eq!(m.m, 3.0);
    assert_eq!(num(m, "m"), 3.0);
    // X0's drain is Y: drain areas on Y are 0.3, 0.2 (X1's source), 0.2
    assert!((num(m, "ad") - 0.7 / 3.0).abs() < 1e-12, "{}", num(m, "ad"));
    assert!((num(m, "as") - 0.3 / 3.0).abs() < 1e-12, "{}", num(m, "as"));
    assert!((num(m, "pd") - 5.0 / 3.0).abs() < 1e-12, "{}", num(m, "pd"));
    assert!((num(m, "ps") - 3.0 / 3.0).abs() < 1e-12, "{}", num(m, "ps"));
    // total junction area and perimeter of the group are kept
    assert!(((num(m, "ad") + num(m, "as")) * 3.0 - 1.0).abs() < 1e-12);
    assert!(f.devices.iter().any(|d| d.path == "X5"), "another L is not merged");
    assert!(!f.devices.iter().any(|d| d.path == "X1" || d.path == "X2"));
}

#[test]
fn the_flat_writer_writes_capacitors_ngspice_reads() {
    let mut f = flat("parallel.sp");
    apply(&mut f, &case("parallel.sp")).unwrap();
    let text = write_flat_subckt(&f);
    assert!(text.lines().any(|l| l.starts_with("C0 Y VSS c=1.5f")), "{text}");
    assert!(text.lines().any(|l| l.starts_with("X0 Y A VSS VSS sky130_fd_pr__nfet_01v8") && l.contains(" m=3")), "{text}");
}
