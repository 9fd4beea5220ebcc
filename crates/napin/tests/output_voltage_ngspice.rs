//! The driver's DC output levels (`measure::output_voltage`) on both
//! netlist classes of gpiov2 at the tt corner, run in ngspice: each deck
//! ends settled and converged, and the levels lie where a driver on a
//! 3.3 V supply with a 4 mA load puts them. The work folder is
//! `$NAPIN_WORK` (as CI sets it, shared with the main job, which then
//! reuses these runs from the cache), else a temporary folder.
use napin::config::PadConfig;
use napin::measure::output_voltage;
use napin::model::NetlistClass;
use napin::runner::Runner;
use napin::setup::Setup;

fn work() -> std::path::PathBuf {
    match std::env::var("NAPIN_WORK") {
        Ok(w) => std::path::PathBuf::from(w),
        Err(_) => std::env::temp_dir().join("napin-output-voltage-test"),
    }
}

fn tt() -> napin::corner::CornerRecord {
    napin::corner::resolve("sky130_fd_io__top_gpiov2", napin::corner::DEFAULT_CORNER).unwrap()
}

fn run(class: NetlistClass) -> output_voltage::OutputLevels {
    let cfg = PadConfig::for_pad("sky130_fd_io__top_gpiov2").unwrap();
    let s = Setup::new(cfg, &tt(), class, &work()).unwrap();
    let runner = Runner::new(&work()).unwrap();
    let t0 = std::time::Instant::now();
    let runs = runner.run_all(output_voltage::jobs(&s).unwrap()).unwrap();
    let l = output_voltage::from_runs(&s, &runs).unwrap_or_else(|e| panic!("{e}"));
    eprintln!(
        "output_voltage {class}: vol {:.6} V voh {:.6} V vomin {:.3e} V vomax {:.6} V at {} A ({:.0} s for {} decks, cached {})",
        l.vol_v,
        l.voh_v,
        l.vomin_v,
        l.vomax_v,
        l.load_current_a,
        t0.elapsed().as_secs_f64(),
        runs.len(),
        runs.iter().filter(|r| r.cached).count()
    );
    // the levels of a driver on VSSIO = 0 and VDDIO = 3.3 V: no-load levels
    // within 50 mV of the rails, loaded ones moved by the 4 mA load but
    // within the kit's own 10 % / 90 % figures
    let vddio = s.pin("PAD").unwrap().v_high;
    assert!((l.vomin_v).abs() < 0.05, "{l:?}");
    assert!((l.vomax_v - vddio).abs() < 0.05, "{l:?}");
    assert!(l.vol_v > l.vomin_v && l.vol_v < 0.1 * vddio, "{l:?}");
    assert!(l.voh_v < l.vomax_v && l.voh_v > 0.9 * vddio, "{l:?}");
    l
}

#[test]
fn output_levels_plain() {
    run(NetlistClass::Plain);
}

#[test]
fn output_levels_extracted() {
    run(NetlistClass::Extracted);
}
