//! The thresholds, units, supplies, temperature and model section a run
//! uses are the kit header's and the configuration's, read, never typed in;
//! and the limits the checks apply are the specification's.
use napin::config::PadConfig;
use napin::liberty::read_header;
use napin::setup::Setup;
use std::collections::BTreeMap;

fn setup() -> Setup {
    let cfg = PadConfig::for_pad("sky130_fd_io__top_gpiov2").unwrap();
    let work = std::env::temp_dir().join(format!("napin-settings-{}", std::process::id()));
    Setup::new(cfg, &napin::corner::resolve("sky130_fd_io__top_gpiov2", napin::corner::DEFAULT_CORNER).unwrap(), napin::model::NetlistClass::Plain, &work).unwrap()
}

#[test]
fn run_uses_the_kit_header_and_corner() {
    let s = setup();
    let kit = read_header(&s.corner.kit_liberty).unwrap();
    assert_eq!(s.header, kit);
    // the values as the kit header states them
    assert_eq!(kit.input_threshold_pct_rise, 50.0);
    assert_eq!(kit.input_threshold_pct_fall, 50.0);
    assert_eq!(kit.output_threshold_pct_rise, 50.0);
    assert_eq!(kit.output_threshold_pct_fall, 50.0);
    assert_eq!(kit.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(kit.slew_upper_threshold_pct_rise, 80.0);
    assert_eq!(kit.slew_lower_threshold_pct_fall, 20.0);
    assert_eq!(kit.slew_upper_threshold_pct_fall, 80.0);
    assert_eq!(kit.slew_derate_from_library, 1.0);
    assert_eq!(kit.time_unit_s, 1e-9);
    assert_eq!(kit.cap_unit_f, 1e-12);
    // corner pair: supplies, temperature, model section
    assert_eq!(s.corner.supplies, kit.voltage_map);
    assert_eq!(s.corner.temperature_c, kit.nom_temperature);
    assert_eq!(s.corner.temperature_c, 25.0);
    assert_eq!(s.corner.name, "tt_tt_025C_1v80_3v30");
    assert_eq!(s.corner.model_section, "tt");
    // the corner's name states the temperature and both supplies
    assert!(s.corner.name.contains("025C"));
    assert_eq!(kit.voltage_map["VCCD"], 1.8);
    assert_eq!(kit.voltage_map["VDDIO"], 3.3);
    assert!(s.corner.name.ends_with("1v80_3v30"));
}

#[test]
fn pin_levels_come_from_the_kit_supplies() {
    let s = setup();
    let v = |p: &str| s.pin(p).unwrap().v_high;
    assert_eq!(v("OUT"), s.header.voltage_map["VCCHIB"]);
    assert_eq!(v("PAD"), s.header.voltage_map["VDDIO"]);
    assert_eq!(v("DM[2]"), s.header.voltage_map["VCCD"]);
    assert_eq!(v("ENABLE_H"), s.header.voltage_map["VDDIO"]);
    assert_eq!(s.pin("PAD").unwrap().v_low, 0.0);
}

#[test]
fn decks_carry_the_header_thresholds() {
    let s = setup();
    let job = napin::measure::timing::job(&s, &s.flat_netlist, 0.5e-9, 1e-12, 0.6e-12, 400.0, "t").unwrap();
    // OUT swings 0..1.8 V, PAD 0..3.3 V: 50 % input, 50/20/80 % output
    assert!(job.deck.contains("v(OUT)=9.000000000e-1 RISE=1"), "input threshold");
    assert!(job.deck.contains("v(PAD)=1.650000000e0 CROSS=1"), "output threshold");
    assert!(job.deck.contains("v(PAD)=6.600000000e-1 CROSS=1"), "slew lower");
    assert!(job.deck.contains("v(PAD)=2.640000000e0 CROSS=1"), "slew upper");
    assert!(job.deck.contains(".temp 25"));
    // 0.5 ns Liberty transition with 20-80 % thresholds and derate 1: 0.8333 ns ramp
    assert!(job.deck.contains("1.833333333e-9"), "ramp end");
    // the mode pins as the arc's `when` states them
    let mut levels = BTreeMap::new();
    for (p, v) in [("OE_N", 0.0), ("DM_2_", 1.8), ("DM_1_", 1.8), ("DM_0_", 0.0), ("SLOW", 0.0)] {
        levels.insert(p, v);
    }
    for (node, v) in levels {
        let line = job.deck.lines().find(|l| l.starts_with(&format!("V_{node} "))).unwrap();
        let val: f64 = line.split_whitespace().nth(3).unwrap().parse().unwrap();
        assert_eq!(val, v, "{line}");
    }
}

/// The limits in the code are the specification's, read from its text.
#[test]
fn limits_are_the_specifications() {
    let spec = napin::env::project().unwrap().join("../shared/docs/napin-specification.md");
    let text = std::fs::read_to_string(&spec).unwrap_or_else(|e| panic!("{}: {e}", spec.display()));
    assert!(text.contains("the worst error is 5% or 2 ps on delay, and 5% or 0.2 fF on capacitance"));
    assert!(text.contains("Median error against the shipped tables stays within 25%"));
    assert!(text.contains("reproduces the Liberty OUT-to-PAD delay at one load within 1 ps"));
    assert!(text.contains("median error at most 10% (extracted netlists) or 25% (plain)"));
    use napin::model::NetlistClass;
    use napin::verify::independent;
    assert_eq!(independent::DELAY_LIMIT.rel, 0.05);
    assert_eq!(independent::DELAY_LIMIT.abs, 2e-12);
    assert_eq!(independent::CAP_LIMIT.rel, 0.05);
    assert_eq!(independent::CAP_LIMIT.abs, 0.2e-15);
    assert_eq!(NetlistClass::Plain.kit_median_limit(), 0.25);
    assert_eq!(NetlistClass::Extracted.kit_median_limit(), 0.10);
    assert_eq!(napin::checks::icarus::ICARUS_TOL_S, 1e-12);
}
