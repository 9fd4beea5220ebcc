//! A wrong kit name fails with a clear error naming what is missing.
#[test]
fn nokit_fails_clearly() {
    std::env::set_var("NAPIN_PDK", "nokit");
    let cfg = napin::config::PadConfig::for_pad("sky130_fd_io__top_gpiov2").unwrap();
    let work = std::env::temp_dir().join(format!("napin-nokit-{}", std::process::id()));
    let e = napin::setup::Setup::new(cfg, napin::model::NetlistClass::Plain, &work).err().expect("a kit named nokit must not load").to_string();
    assert!(e.contains("nokit"), "{e}");
    assert!(e.contains("does not exist"), "{e}");
}
