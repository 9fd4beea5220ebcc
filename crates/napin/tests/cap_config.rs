//! The capacitance settings of a pad's configuration: every measured pin
//! has a known bias state and a reason, every state a reason, and every
//! pin they name is a pin of the pad; anything else is an error naming
//! the setting, before any deck runs.
use napin::config::PadConfig;
use napin::setup::{check_cap_pins, PinInfo};
use std::path::PathBuf;

fn shipped() -> (PathBuf, String) {
    let p = napin::env::project().expect("project").join("config/pads/sky130_fd_io__top_gpiov2.toml");
    let t = std::fs::read_to_string(&p).expect("shipped config");
    (p, t)
}

fn load_variant(name: &str, text: &str) -> napin::Result<PadConfig> {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cap_config");
    std::fs::create_dir_all(&dir).expect("tmp");
    let p = dir.join(format!("{name}.toml"));
    std::fs::write(&p, text).expect("write");
    PadConfig::load(&p)
}

fn pins(names: &[&str]) -> Vec<PinInfo> {
    names.iter().map(|n| PinInfo { name: n.to_string(), dir: 'I', node: n.to_string(), pg: None, v_high: 1.8, v_low: 0.0 }).collect()
}

#[test]
fn shipped_settings_load() {
    let (_, t) = shipped();
    let c = load_variant("shipped", &t).expect("loads");
    assert_eq!(c.capacitance.pins.len(), 22, "PAD and the kit's 21 other pins with a capacitance");
    assert!(c.capacitance.pins.contains_key("DM[2]") && c.capacitance.pins.contains_key("AMUXBUS_B"));
}

#[test]
fn a_pin_with_an_unknown_state_fails() {
    let (_, t) = shipped();
    let bad = t.replace(r#"SLOW = { state = "drive""#, r#"SLOW = { state = "nokit_state""#);
    let e = load_variant("unknown_state", &bad).unwrap_err().to_string();
    assert!(e.contains("capacitance.pins.SLOW") && e.contains("nokit_state"), "{e}");
}

#[test]
fn a_pin_or_state_without_a_reason_fails() {
    let (_, t) = shipped();
    let bad = t.replace(r#"reason = "slew select of the enabled driver; measured from the arc's drive mode""#, r#"reason = " ""#);
    assert!(load_variant("no_pin_reason", &bad).unwrap_err().to_string().contains("capacitance.pins.SLOW has no reason"));
    let start = t.find("[capacitance.states.drive]").expect("drive state");
    let line = t[start..].lines().find(|l| l.starts_with("reason")).expect("reason line");
    let bad = t.replacen(line, "reason = \"\"", 1);
    assert!(load_variant("no_state_reason", &bad).unwrap_err().to_string().contains("has no reason"));
}

#[test]
fn a_bias_state_naming_an_unknown_pin_fails() {
    let (p, t) = shipped();
    let mut c: PadConfig = toml::from_str(&t).expect("parses");
    c.path = p;
    let mut all: Vec<&str> = c.capacitance.pins.keys().map(|s| s.as_str()).collect();
    all.extend(["OUT", "OE_N", "PAD"]);
    assert!(check_cap_pins(&c, &pins(&all)).is_ok());
    c.capacitance.states.get_mut("drive").expect("drive").levels.insert("NOKIT_PIN".into(), 1);
    let e = check_cap_pins(&c, &pins(&all)).unwrap_err().to_string();
    assert!(e.contains("capacitance.states.drive.levels") && e.contains("NOKIT_PIN"), "{e}");
    // a measured pin the pad does not have
    let (p, t) = shipped();
    let mut c: PadConfig = toml::from_str(&t).expect("parses");
    c.path = p;
    let fewer: Vec<&str> = all.iter().copied().filter(|n| *n != "HLD_OVR").collect();
    let e = check_cap_pins(&c, &pins(&fewer)).unwrap_err().to_string();
    assert!(e.contains("capacitance.pins") && e.contains("HLD_OVR"), "{e}");
}
