//! Shared by the liberty_* integration tests: the kit paths, a CellModel
//! built here with distinct rise and fall values everywhere (so that a
//! swapped edge changes a value), a comparison of a written library with
//! that model, and a tool runner that fails on a missing tool or a time-out.
#![allow(dead_code)]

use napin::liberty::ast::Group;
use napin::liberty::header::header_from_group;
use napin::liberty::kit;
use napin::liberty::LibraryOut;
use napin::model::*;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
}

/// The kit sky130_fd_io gpiov2 Liberty at the tt corner.
pub fn kit_gpiov2_tt() -> PathBuf {
    pdk_root().join("sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib")
}

/// The kit sky130_fd_sc_hd Liberty at tt, 25 C, 1.8 V.
pub fn kit_sc_hd_tt() -> PathBuf {
    pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

/// tests/ at the workspace root.
pub fn repo_tests() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests")
}

pub fn fixture(name: &str) -> PathBuf {
    repo_tests().join("fixtures/liberty").join(name)
}

pub fn case(name: &str) -> PathBuf {
    repo_tests().join("cases/liberty").join(name)
}

/// A fresh scratch folder for one test.
pub fn scratch(test: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join("liberty").join(test);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).expect("create scratch folder");
    d
}

/// A table whose every entry differs: v = base + a*i + b*j + c*i*j (seconds),
/// index_1 in seconds, index_2 in farads.
pub fn table(n1: usize, n2: usize, base: f64) -> Table2 {
    let i1: Vec<f64> = (0..n1).map(|i| 10e-12 + i as f64 * 0.25e-9 + i as f64 * i as f64 * 1.3e-12).collect();
    let i2: Vec<f64> = (0..n2).map(|j| 1.12721e-12 * (1.0 + j as f64 * j as f64 * 3.7)).collect();
    let values = (0..n1)
        .map(|i| {
            (0..n2)
                .map(|j| base + 0.1e-9 * i as f64 + 0.37e-9 * j as f64 + 0.013e-9 * (i * j) as f64 + 1.234567e-15 * (i + 7 * j) as f64)
                .collect()
        })
        .collect();
    Table2::new(i1, i2, values).expect("test table")
}

fn pin(name: &str, dir: &str, pwr: &str, gnd: &str, caps: Option<(f64, f64)>) -> PinDecl {
    PinDecl {
        name: name.into(),
        direction: dir.into(),
        related_power_pin: pwr.into(),
        related_ground_pin: gnd.into(),
        is_pad: false,
        function: None,
        three_state: None,
        capacitance_f: caps.map(|(r, f)| 0.5 * (r + f)),
        rise_capacitance_f: caps.map(|c| c.0),
        fall_capacitance_f: caps.map(|c| c.1),
        signal_voltage_type: None,
        max_capacitance_f: None,
        max_transition_s: None,
        output_voltage: None,
        input_voltage: None,
    }
}

pub const WHEN_OUT_PAD: &str = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";

/// A gpiov2-like pad cell: pg pins, PAD (inout, is_pad, function, three_state),
/// core inputs, a DM[2:0] bus, an analog pin, an OUT->PAD arc (7x7, all four
/// tables, `when` with bus bits), an OE_N->PAD three-state enable arc with
/// its rise tables only, and a PAD->IN arc (3x4); every pin an arc touches
/// with its limits (`liberty::limits`), PAD naming an output_voltage and an
/// input_voltage group (made-up volts) and OUT an input_voltage group.
pub fn test_cell(name: &str) -> CellModel {
    let mut c = test_cell_bare(name);
    napin::liberty::apply_limits(&mut c);
    c.set_output_voltage("PAD", test_output_voltage(name)).expect("PAD");
    c.input_voltages = vec![
        InputVoltage { name: voltage_group_name(name, "PAD"), vil_v: 0.8251, vih_v: 2.4749, vimin_v: -0.1651, vimax_v: 3.4649 },
        InputVoltage { name: voltage_group_name(name, "OUT"), vil_v: 0.5401, vih_v: 1.2599, vimin_v: -0.0901, vimax_v: 1.8899 },
    ];
    for p in c.pins.iter_mut() {
        if p.name == "PAD" || p.name == "OUT" {
            p.input_voltage = Some(voltage_group_name(name, &p.name));
        }
    }
    c
}

/// The made-up output levels of `test_cell(name)`'s PAD.
pub fn test_output_voltage(name: &str) -> OutputVoltage {
    OutputVoltage { name: voltage_group_name(name, "PAD"), vol_v: 0.041722, voh_v: 3.162572, vomin_v: 2.8e-9, vomax_v: 3.299957 }
}

/// `test_cell` without limits and voltage groups.
pub fn test_cell_bare(name: &str) -> CellModel {
    let pg = |n: &str, t: &str| PgPin {
        name: n.into(),
        voltage_name: n.into(),
        pg_type: t.into(),
    };
    let mut pad = pin("PAD", "inout", "VDDIO", "VSSIO", Some((1.523456e-12, 1.487654e-12)));
    pad.is_pad = true;
    pad.function = Some("(OUT)".into());
    pad.three_state = Some("OE_N".into());
    let mut inp = pin("IN", "output", "VCCHIB", "VSSD", None);
    inp.function = Some("(PAD&!INP_DIS)".into());
    let mut ana = pin("PAD_A_ESD_0_H", "inout", "VDDIO", "VSSIO", None);
    ana.signal_voltage_type = Some("analog".into());
    let dm = |i: i32, r: f64, f: f64| pin(&format!("DM[{i}]"), "input", "VCCD", "VSSD", Some((r, f)));
    let out_pad = TimingArc {
        pin: "PAD".into(),
        related_pin: "OUT".into(),
        timing_type: "combinational".into(),
        timing_sense: "positive_unate".into(),
        when: WHEN_OUT_PAD.into(),
        sdf_cond: "OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0".into(),
        cell_rise: Some(table(7, 7, 3.0909e-9)),
        cell_fall: Some(table(7, 7, 3.3069e-9)),
        rise_transition: Some(table(7, 7, 1.204e-9)),
        fall_transition: Some(table(7, 7, 0.8413e-9)),
    };
    let oe_pad = TimingArc {
        pin: "PAD".into(),
        related_pin: "OE_N".into(),
        timing_type: "three_state_enable".into(),
        timing_sense: "negative_unate".into(),
        when: "DM[2] & DM[1] & !DM[0] & !SLOW".into(),
        sdf_cond: String::new(),
        cell_rise: Some(table(7, 7, 2.5e-9)),
        cell_fall: None,
        rise_transition: Some(table(7, 7, 0.9e-9)),
        fall_transition: None,
    };
    let pad_in = TimingArc {
        pin: "IN".into(),
        related_pin: "PAD".into(),
        timing_type: "combinational".into(),
        timing_sense: "positive_unate".into(),
        when: "!INP_DIS".into(),
        sdf_cond: "INP_DIS==1'b0".into(),
        cell_rise: Some(table(3, 4, 0.61e-9)),
        cell_fall: Some(table(3, 4, 0.72e-9)),
        rise_transition: Some(table(3, 4, 0.11e-9)),
        fall_transition: Some(table(3, 4, 0.09e-9)),
    };
    CellModel {
        name: name.into(),
        area: 15000.0,
        pad_cell: true,
        dont_use: true,
        dont_touch: true,
        pg_pins: vec![
            pg("VDDIO", "primary_power"),
            pg("VCCD", "primary_power"),
            pg("VCCHIB", "primary_power"),
            pg("VSSIO", "primary_ground"),
            pg("VSSD", "primary_ground"),
        ],
        pins: vec![
            pad,
            pin("OUT", "input", "VCCHIB", "VSSD", Some((3.7418e-14, 3.6167e-14))),
            pin("OE_N", "input", "VCCHIB", "VSSD", Some((4.1e-15, 3.9e-15))),
            pin("SLOW", "input", "VCCHIB", "VSSD", Some((5.2e-15, 4.8e-15))),
            pin("INP_DIS", "input", "VCCHIB", "VSSD", Some((2.2e-15, 2.1e-15))),
            inp,
            ana,
        ],
        buses: vec![BusDecl {
            name: "DM".into(),
            bus_type: "napin_dm_bus".into(),
            bit_from: 2,
            bit_to: 0,
            direction: "input".into(),
            pins: vec![dm(2, 6.624e-15, 6.255e-15), dm(1, 6.7e-15, 6.3e-15), dm(0, 6.8e-15, 6.1e-15)],
        }],
        arcs: vec![out_pad, oe_pad, pad_in],
        output_voltages: vec![],
        input_voltages: vec![],
    }
}

/// The kit header of the gpiov2 tt Liberty and a matching corner.
pub fn kit_library_out(name: &str) -> LibraryOut {
    let header = napin::liberty::read_header(&kit_gpiov2_tt()).expect("kit header");
    let corner = Corner {
        name: "tt_tt_025C_1v80_3v30".into(),
        model_section: "tt".into(),
        temperature_c: header.nom_temperature,
        supplies: header.voltage_map.clone(),
        kit_liberty: Default::default(),
    };
    LibraryOut {
        name: name.into(),
        header,
        corner,
        comment: "Test library written by the liberty_* tests.".into(),
        notes: Default::default(),
    }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()) + 1e-30
}

fn cmp_table(what: &str, want: &Option<Table2>, got: Option<Table2>) -> Result<(), String> {
    match (want, got) {
        (None, None) => Ok(()),
        (Some(_), None) => Err(format!("{what}: missing")),
        (None, Some(_)) => Err(format!("{what}: written but the model has none")),
        (Some(w), Some(g)) => {
            let pairs = [("index_1", &w.index_1, &g.index_1), ("index_2", &w.index_2, &g.index_2)];
            for (n, a, b) in pairs {
                if a.len() != b.len() || a.iter().zip(b.iter()).any(|(x, y)| !close(*x, *y)) {
                    return Err(format!("{what} {n}: {a:?} vs {b:?}"));
                }
            }
            for (i, (ra, rb)) in w.values.iter().zip(&g.values).enumerate() {
                if ra.len() != rb.len() || ra.iter().zip(rb).any(|(x, y)| !close(*x, *y)) {
                    return Err(format!("{what} row {i}: {ra:?} vs {rb:?}"));
                }
            }
            if w.values.len() != g.values.len() {
                return Err(format!("{what}: {} rows vs {}", w.values.len(), g.values.len()));
            }
            Ok(())
        }
    }
}

/// The pin's interface: no capacitance, limit or voltage group name (what
/// `kit::all_pins` reads).
fn strip_caps(p: &PinDecl) -> PinDecl {
    PinDecl {
        capacitance_f: None,
        rise_capacitance_f: None,
        fall_capacitance_f: None,
        max_capacitance_f: None,
        max_transition_s: None,
        output_voltage: None,
        input_voltage: None,
        ..p.clone()
    }
}

/// Compare a parsed written library with what was written: header, every
/// pin declaration and capacitance, every arc's attributes and tables.
pub fn compare_written(root: &Group, lib: &LibraryOut, cells: &[CellModel]) -> Result<(), String> {
    let h = header_from_group(root).map_err(|e| e.to_string())?;
    if !close(h.default_max_transition_s, lib.header.default_max_transition_s) {
        return Err(format!("default_max_transition: {:e} s vs {:e} s", h.default_max_transition_s, lib.header.default_max_transition_s));
    }
    // values scaled by a unit other than the kit's come back to ten digits
    if !close(h.nom_voltage, lib.header.nom_voltage)
        || h.voltage_map.len() != lib.header.voltage_map.len()
        || h.voltage_map.iter().zip(&lib.header.voltage_map).any(|((a, x), (b, y))| a != b || !close(*x, *y))
    {
        return Err(format!("voltages: {} {:?} vs {} {:?}", h.nom_voltage, h.voltage_map, lib.header.nom_voltage, lib.header.voltage_map));
    }
    let want = LibHeader {
        path: h.path.clone(),
        library: lib.name.clone(),
        default_max_transition_s: h.default_max_transition_s,
        nom_voltage: h.nom_voltage,
        voltage_map: h.voltage_map.clone(),
        ..lib.header.clone()
    };
    if h != want {
        return Err(format!("header: {h:?}\nvs\n{want:?}"));
    }
    // every cell's voltage groups, each once, and no other
    let mut want_ov: Vec<OutputVoltage> = Vec::new();
    let mut want_iv: Vec<InputVoltage> = Vec::new();
    for c in cells {
        for o in &c.output_voltages {
            if !want_ov.contains(o) {
                want_ov.push(o.clone());
            }
        }
        for i in &c.input_voltages {
            if !want_iv.contains(i) {
                want_iv.push(i.clone());
            }
        }
    }
    let ov = kit::output_voltages(root, &h).map_err(|e| e.to_string())?;
    let iv = kit::input_voltages(root, &h).map_err(|e| e.to_string())?;
    let v4 = |o: &OutputVoltage| [o.vol_v, o.voh_v, o.vomin_v, o.vomax_v];
    let i4 = |i: &InputVoltage| [i.vil_v, i.vih_v, i.vimin_v, i.vimax_v];
    if ov.len() != want_ov.len() || ov.iter().zip(&want_ov).any(|(a, b)| a.name != b.name || v4(a).iter().zip(v4(b)).any(|(x, y)| !close(*x, y))) {
        return Err(format!("output_voltage groups:\n{ov:?}\nvs\n{want_ov:?}"));
    }
    if iv.len() != want_iv.len() || iv.iter().zip(&want_iv).any(|(a, b)| a.name != b.name || i4(a).iter().zip(i4(b)).any(|(x, y)| !close(*x, y))) {
        return Err(format!("input_voltage groups:\n{iv:?}\nvs\n{want_iv:?}"));
    }
    for c in cells {
        let cg = kit::find_cell(root, &c.name).map_err(|e| e.to_string())?;
        let area = cg.attr_f64("area").map_err(|e| e.to_string())?;
        if !close(area, c.area) {
            return Err(format!("{}: area {area}", c.name));
        }
        for (attr, v) in [("pad_cell", c.pad_cell), ("dont_use", c.dont_use), ("dont_touch", c.dont_touch)] {
            if cg.opt_bool(attr).map_err(|e| e.to_string())? != Some(v) {
                return Err(format!("{}: {attr}", c.name));
            }
        }
        let pg = kit::pg_pins(cg).map_err(|e| e.to_string())?;
        if pg != c.pg_pins {
            return Err(format!("pg_pins {pg:?}"));
        }
        let (pins, buses) = kit::all_pins(cg).map_err(|e| e.to_string())?;
        let want_pins: Vec<PinDecl> = c.pins.iter().map(strip_caps).collect();
        if pins != want_pins {
            return Err(format!("pins:\n{pins:?}\nvs\n{want_pins:?}"));
        }
        let want_buses: Vec<BusDecl> = c
            .buses
            .iter()
            .map(|b| BusDecl {
                pins: b.pins.iter().map(strip_caps).collect(),
                ..b.clone()
            })
            .collect();
        if buses != want_buses {
            return Err(format!("buses:\n{buses:?}\nvs\n{want_buses:?}"));
        }
        for p in c.pins.iter().chain(c.buses.iter().flat_map(|b| b.pins.iter())) {
            let k = kit::pin_caps(cg, &p.name, &h).map_err(|e| e.to_string())?;
            for (n, a, b) in [
                ("capacitance", p.capacitance_f, k.capacitance_f),
                ("rise_capacitance", p.rise_capacitance_f, k.rise_capacitance_f),
                ("fall_capacitance", p.fall_capacitance_f, k.fall_capacitance_f),
            ] {
                let ok = match (a, b) {
                    (None, None) => true,
                    (Some(x), Some(y)) => close(x, y),
                    _ => false,
                };
                if !ok {
                    return Err(format!("pin {} {n}: model {a:?}, written {b:?}", p.name));
                }
            }
            let l = kit::pin_limits(cg, &p.name, &h).map_err(|e| e.to_string())?;
            for (n, a, b) in [("max_capacitance", p.max_capacitance_f, l.max_capacitance_f), ("max_transition", p.max_transition_s, l.max_transition_s)] {
                let ok = match (a, b) {
                    (None, None) => true,
                    (Some(x), Some(y)) => close(x, y),
                    _ => false,
                };
                if !ok {
                    return Err(format!("pin {} {n}: model {a:?}, written {b:?}", p.name));
                }
            }
            if l.output_voltage != p.output_voltage || l.input_voltage != p.input_voltage {
                return Err(format!("pin {} voltage groups: model {:?}/{:?}, written {:?}/{:?}", p.name, p.output_voltage, p.input_voltage, l.output_voltage, l.input_voltage));
            }
        }
        for a in &c.arcs {
            let t = kit::timing_group_of_type(cg, &a.pin, &a.related_pin, &a.when, &a.timing_type).map_err(|e| e.to_string())?;
            let what = format!("{} {}->{} {}", c.name, a.related_pin, a.pin, a.timing_type);
            let sense = kit::timing_attr(t, "timing_sense").map_err(|e| e.to_string())?;
            if sense != a.timing_sense {
                return Err(format!("{what}: timing_sense {sense}"));
            }
            let when = t.simple("when").map_err(|e| e.to_string())?.unwrap_or("");
            let sdf = t.simple("sdf_cond").map_err(|e| e.to_string())?.unwrap_or("");
            if when != a.when || sdf != a.sdf_cond {
                return Err(format!("{what}: when `{when}` sdf_cond `{sdf}`"));
            }
            for (n, want) in [
                ("cell_rise", &a.cell_rise),
                ("cell_fall", &a.cell_fall),
                ("rise_transition", &a.rise_transition),
                ("fall_transition", &a.fall_transition),
            ] {
                let got = if t.groups_of(n).next().is_some() {
                    Some(kit::read_table(t, n, &h).map_err(|e| e.to_string())?)
                } else {
                    None
                };
                cmp_table(&format!("{what} {n}"), want, got)?;
            }
        }
    }
    let written: Vec<&str> = root.groups_of("cell").filter_map(|g| g.name()).collect();
    if written.len() != cells.len() {
        return Err(format!("cells written: {written:?}"));
    }
    Ok(())
}

/// Run a tool with a time-out; a tool that cannot be started, a time-out
/// or a signal is an `Err`. Returns (exit code, stdout + stderr).
pub fn run_tool(prog: &str, args: &[&str], dir: &Path, timeout: Duration) -> Result<(i32, String), String> {
    let out = dir.join(format!("{prog}.out"));
    let f = std::fs::File::create(&out).map_err(|e| format!("{}: {e}", out.display()))?;
    let f2 = f.try_clone().map_err(|e| e.to_string())?;
    let mut child = Command::new(prog)
        .args(args)
        .current_dir(dir)
        .stdin(Stdio::null())
        .stdout(Stdio::from(f))
        .stderr(Stdio::from(f2))
        .spawn()
        .map_err(|e| format!("cannot run `{prog}`: {e} (the tool is required; this check fails without it)"))?;
    let start = Instant::now();
    let status = loop {
        match child.try_wait().map_err(|e| e.to_string())? {
            Some(s) => break s,
            None if start.elapsed() > timeout => {
                let _ = child.kill();
                let _ = child.wait();
                return Err(format!("`{prog}` timed out after {timeout:?}"));
            }
            None => std::thread::sleep(Duration::from_millis(50)),
        }
    };
    let text = std::fs::read_to_string(&out).map_err(|e| format!("{}: {e}", out.display()))?;
    match status.code() {
        Some(c) => Ok((c, text)),
        None => Err(format!("`{prog}` ended by a signal; output:\n{text}")),
    }
}

/// OpenSTA reads `lib` (and runs `extra` Tcl after it); any error or
/// warning, a non-zero exit or a missing end marker is an `Err`.
pub fn sta_reads(lib: &Path, extra: &str, dir: &Path) -> Result<String, String> {
    let tcl = dir.join("read.tcl");
    let script = format!("read_liberty {{{}}}\n{extra}\nputs NAPIN_STA_DONE\n", lib.display());
    std::fs::write(&tcl, script).map_err(|e| e.to_string())?;
    let tcl_s = tcl.to_string_lossy().into_owned();
    let (code, text) = run_tool("sta", &["-no_init", "-no_splash", "-exit", &tcl_s], dir, Duration::from_secs(120))?;
    let bad: Vec<&str> = text
        .lines()
        .filter(|l| l.contains("Warning") || l.contains("Error") || l.contains("error"))
        .collect();
    if code != 0 || !bad.is_empty() || !text.contains("NAPIN_STA_DONE") {
        return Err(format!("OpenSTA on {} (exit {code}):\n{text}", lib.display()));
    }
    Ok(text)
}

/// Yosys reads `lib` with `read_liberty -lib` (then runs `extra`); any
/// warning or error or a non-zero exit is an `Err`.
pub fn yosys_reads(lib: &Path, extra: &str, dir: &Path) -> Result<String, String> {
    let cmd = format!(
        "read_liberty -lib {}{}",
        lib.display(),
        if extra.is_empty() { String::new() } else { format!("; {extra}") }
    );
    let (code, text) = run_tool("yosys", &["-p", &cmd], dir, Duration::from_secs(120))?;
    let bad: Vec<&str> = text
        .lines()
        .filter(|l| l.to_ascii_lowercase().contains("warning") || l.contains("ERROR"))
        .collect();
    if code != 0 || !bad.is_empty() || !text.contains("End of script") {
        return Err(format!("Yosys on {} (exit {code}):\n{text}", lib.display()));
    }
    Ok(text)
}

/// The voltage_map of the kit header (for tests that need a supply map).
pub fn kit_supplies() -> BTreeMap<String, f64> {
    napin::liberty::read_header(&kit_gpiov2_tt()).expect("kit header").voltage_map
}
