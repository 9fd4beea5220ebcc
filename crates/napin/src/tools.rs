//! `napin check-tools`: checks a (OpenSTA reads the candidate, released and
//! merged libraries with no error or warning; through the pad ring it gives
//! the pad delay from the SDF), b (Yosys maps a design instantiating the
//! pad) and c (Icarus with -gspecify reproduces the Liberty delay within
//! 1 ps), on what `napin run` wrote. Any failure, missing file or missing
//! tool makes the command exit non-zero; so does a released library with
//! no cell, or no OUT-to-PAD arc with both delay tables, on which the ring
//! check cannot time the pad's arc ([`released_ring_cell`]).
use crate::checks::{self, Kit, Tools};
use crate::cli::Outputs;
use crate::config::PadConfig;
use crate::corner::CornerRecord;
use crate::error::{read_json, Error, Result};
use crate::model::{CellModel, NetlistClass};
use std::path::Path;

/// Where the ring is exercised: the input slew on `core_in` and the
/// external load on `pad` (stated inputs of the check).
pub const RING_IN_SLEW_S: f64 = 0.1e-9;
pub const RING_LOAD_F: f64 = 5e-12;
/// Icarus check point: input transition and external load on PAD.
pub const ICARUS_SLEW_S: f64 = 0.3e-9;
pub const ICARUS_LOAD_F: f64 = 5e-12;
/// OpenSTA's Liberty lookup against napin's own interpolation.
pub const STA_LIB_TOL_S: f64 = 1e-15 * 5.0;

struct Outcome {
    name: String,
    result: Result<String>,
}

/// A header line for a model or SDF written from the candidate library.
pub const FROM_CANDIDATE: &str = "written from napin's CANDIDATE library (entries not yet released): the released library of this class holds no OUT-to-PAD arc with both delay tables (or no cell at all; see the unmet list)";

pub fn check_tools(pad: &str, rec: &CornerRecord, classes: &[NetlistClass], o: &Outputs) -> Result<i32> {
    let mut out: Vec<Outcome> = Vec::new();
    let mut notes = Vec::new();
    for &class in classes {
        let r = check_class(pad, rec, class, o, &mut out, &mut notes);
        if let Err(e) = r {
            out.push(Outcome { name: format!("{class}: inputs of check-tools"), result: Err(e) });
        }
    }
    finish(pad, &rec.corner.name, classes, o, out, notes)
}

fn check_class(pad: &str, rec: &CornerRecord, class: NetlistClass, o: &Outputs, out: &mut Vec<Outcome>, notes: &mut Vec<String>) -> Result<()> {
    let cfg = PadConfig::for_pad(pad)?;
    let corner = rec.corner.name.clone();
    let bdir = o.build_dir(pad, &corner, class);
    let cand_lib = bdir.join("candidate.lib");
    let rel_lib = o.released_lib(pad, &corner, class);
    let merged = o.out.join(format!("napin_sky130_fd_io__{corner}__{class}.lib"));
    let merged_cand = o.build.join("candidate").join(format!("napin_sky130_fd_io__{corner}__{class}.lib"));
    let candidate = crate::verify::readback::read_back(&cand_lib, &read_json::<CellModel>(&bdir.join("candidate_model.json"))?)?;
    let released_model: Option<CellModel> = read_json(&bdir.join("released_model.json"))?;
    let released = crate::verify::readback::read_back_opt(&rel_lib, released_model.as_ref(), pad)?;
    let required: Vec<crate::verify::gate::RequiredCap> = read_json(&bdir.join("required_caps.json"))?;
    let required_pins: Vec<(String, String)> = required.iter().map(|r| (pad.to_string(), r.pin.clone())).collect();
    let results: crate::flow::Characterisation = read_json(&bdir.join("results.json"))?;
    let tdir = bdir.join("tools");
    let tools = Tools::default();
    let kit = Kit::from_env()?;
    let ties = crate::verilog::literals_from_levels(&cfg.static_pins.iter().map(|(k, v)| (k.clone(), v.value)).collect())?;

    // a: every written library is read with no error or warning
    // each in its own OpenSTA session: two libraries holding the same cell
    // in one session make OpenSTA compare them (Warning 1111)
    for (label, lib, dir) in [("candidate", &cand_lib, "sta_read_candidate"), ("merged candidate", &merged_cand, "sta_read_merged_candidate")] {
        out.push(Outcome {
            name: format!("{class} a: OpenSTA reads the {label} library with no error or warning"),
            result: checks::sta::sta_read(&[lib.clone()], &tdir.join(dir)).map(|r| format!("{} cells, log {}", r.libs.iter().map(|l| l.cells).sum::<usize>(), r.log_path.display())),
        });
    }
    // a released library may hold no cell (each left out whole), never a
    // released pin without capacitance
    for (label, lib, dir) in [("released", &rel_lib, "sta_read_released"), ("merged released", &merged, "sta_read_merged")] {
        out.push(Outcome {
            name: format!("{class} a: OpenSTA reads the {label} library with no error or warning, and every pin the kit gives a capacitance has one"),
            result: checks::sta::sta_read_released(&tools, lib, &required_pins, &tdir.join(dir)).map(|r| {
                let cells = r.libs.iter().map(|l| l.cells).sum::<usize>();
                if cells == 0 {
                    format!("0 cells (every cell left out whole), log {}", r.log_path.display())
                } else {
                    format!("{cells} cells, {} pins with capacitance checked, log {}", required_pins.len(), r.log_path.display())
                }
            }),
        });
    }
    // a: the ring through the pad, SDF delay reported
    let ring_for = |label: &str, cell: &CellModel, lib: &Path, dir: &str| -> Outcome {
        let r = (|| -> Result<String> {
            let arc = cell.arcs.iter().position(|a| a.cell_rise.is_some() && a.cell_fall.is_some()).ok_or_else(|| Error::Check {
                check: "ring".into(),
                msg: format!("{label}: no arc with both cell_rise and cell_fall"),
            })?;
            let rc = checks::sta::ring_check(&tools, &kit, cell, arc, lib, &ties, RING_IN_SLEW_S, RING_LOAD_F, STA_LIB_TOL_S, &tdir.join(dir))?;
            rc.liberty_verdict.require()?;
            rc.sdf_verdict.require()?;
            Ok(format!(
                "OpenSTA reported the pad arc at {:.6} ns rise, {:.6} ns fall from the SDF ({:.6} / {:.6} ns written)",
                rc.sdf_report.pad_rise_s * 1e9,
                rc.sdf_report.pad_fall_s * 1e9,
                rc.delays.rise_s * 1e9,
                rc.delays.fall_s * 1e9
            ))
        })();
        Outcome { name: format!("{class} a: ring through the pad, {label}"), result: r }
    };
    out.push(ring_for("candidate library", &candidate, &cand_lib, "ring_candidate"));
    let released_arc_cell = released_ring_cell(released.as_ref(), &rel_lib);
    let released_has_arc = released_arc_cell.is_ok();
    // Verilog and SDF are written from the released library; while it
    // holds no arc, from the candidate, under build/, marked as such
    let (model_cell, ring_dir, model_path, ring_out, header) = match released_arc_cell {
        Ok(rc) => {
            out.push(ring_for("released library", rc, &rel_lib, "ring_released"));
            (rc, "ring_released", o.out.join("verilog").join(format!("{pad}__{corner}__{class}.v")), o.out.join("ring"), None)
        }
        Err(e) => {
            // the ring on the released library must time the pad's arc: a
            // library without one would have OpenSTA black-box the pad
            // ("No paths found"), which is a failure, never a pass
            out.push(Outcome { name: format!("{class} a: ring through the pad, released library"), result: Err(e) });
            notes.push(format!("{class} a: the Verilog model and ring SDF are written from the candidate library under {} (see the unmet list)", bdir.display()));
            (&candidate, "ring_candidate", bdir.join("verilog").join(format!("{pad}.v")), bdir.join("ring"), Some(FROM_CANDIDATE))
        }
    };
    // nothing of an earlier run stays in out/ to be mistaken for this one's
    for f in [o.out.join("verilog").join(format!("{pad}__{corner}__{class}.v")), o.out.join("ring").join(format!("napin_ring__{corner}__{class}.v")), o.out.join("ring").join(format!("napin_ring__{corner}__{class}.sdf"))] {
        if f.exists() {
            std::fs::remove_file(&f).map_err(|e| Error::io(&f, e))?;
        }
    }
    for (f, comment) in [("ring.v", "//"), ("ring.sdf", "//")] {
        let src = tdir.join(ring_dir).join(f);
        if src.exists() {
            let text = crate::error::read_to_string(&src)?;
            let text = match header {
                Some(h) => format!("{comment} {h}\n{text}"),
                None => text,
            };
            let ext = f.rsplit('.').next().unwrap_or("v");
            crate::error::write(&ring_out.join(format!("napin_ring__{corner}__{class}.{ext}")), &text)?;
        }
    }

    // b: Yosys maps a design instantiating the pad, with each library that
    // holds it
    if released.is_none() {
        notes.push(format!("{class} b: Yosys not run on the released library: it holds no cell (the cell was left out whole)"));
    }
    let mut yosys_libs = vec![("candidate", &cand_lib, "yosys_candidate")];
    if released.is_some() {
        yosys_libs.push(("released", &rel_lib, "yosys_released"));
    }
    for (label, lib, dir) in yosys_libs {
        out.push(Outcome {
            name: format!("{class} b: Yosys synthesis with the {label} library"),
            result: checks::yosys::yosys_synth(lib, &tdir.join(dir)).map(|r| format!("{} cells mapped, area {}", r.cells.values().sum::<u64>(), r.area)),
        });
    }

    // c: Icarus -gspecify against the Liberty at one load
    let icarus = (|| -> Result<String> {
        let total = ICARUS_LOAD_F + results.pad_cap_f;
        let d = crate::verilog::SpecifyDelays::from_tables(model_cell, 0, ICARUS_SLEW_S, ICARUS_SLEW_S, total, total)?;
        let model = crate::verilog::write_pad_model(model_cell, &d)?;
        let model = match header {
            Some(h) => format!("// {h}\n{model}"),
            None => model,
        };
        crate::error::write(&model_path, &model)?;
        let rep = checks::icarus::icarus_specify(model_cell, &d, &tdir.join("icarus"))?;
        let v = checks::icarus::icarus_verdict(&rep, model_cell, &d)?;
        v.require()?;
        Ok(format!(
            "at {:.3} ns input transition, {:.3} pF total: Icarus {:.6}/{:.6} ns, Liberty {:.6}/{:.6} ns (rise/fall)",
            ICARUS_SLEW_S * 1e9,
            total * 1e12,
            rep.rise_s * 1e9,
            rep.fall_s * 1e9,
            d.rise_s * 1e9,
            d.fall_s * 1e9
        ))
    })();
    out.push(Outcome { name: format!("{class} c: Icarus -gspecify reproduces the Liberty OUT-to-PAD delay within 1 ps, and the model follows the Liberty functions in every state of OE_N, DM, SLOW, OUT, INP_DIS and PAD ({} library)", if released_has_arc { "released" } else { "candidate" }), result: icarus });
    Ok(())
}

/// The released library's cell for the ring check: it must hold a cell
/// with an arc that has both delay tables. Otherwise the error names the
/// library and why the ring through the pad cannot be timed on it (OpenSTA
/// would read the pad as a black box and find no path through it).
pub fn released_ring_cell<'a>(released: Option<&'a CellModel>, lib: &Path) -> Result<&'a CellModel> {
    let why = match released {
        None => "holds no cell (the cell was left out whole)",
        Some(c) if c.arcs.iter().any(|a| a.cell_rise.is_some() && a.cell_fall.is_some()) => return Ok(c),
        Some(_) => "holds no OUT-to-PAD arc with both delay tables",
    };
    Err(Error::Check {
        check: "ring".into(),
        msg: format!("the released library {} {why}: OpenSTA would read the pad as a black box and time no path through it, so the ring check on the released library cannot time the pad's arc", lib.display()),
    })
}

fn finish(pad: &str, corner: &str, classes: &[NetlistClass], o: &Outputs, out: Vec<Outcome>, notes: Vec<String>) -> Result<i32> {
    let mut failed = 0;
    let mut lines = Vec::new();
    for o in &out {
        match &o.result {
            Ok(m) => lines.push(format!("PASS {}: {m}", o.name)),
            Err(e) => {
                failed += 1;
                lines.push(format!("FAIL {}: {e}", o.name));
            }
        }
    }
    for n in notes {
        lines.push(format!("NOTE {n}"));
    }
    for l in &lines {
        println!("check-tools: {l}");
    }
    let names: Vec<&str> = classes.iter().map(|c| c.name()).collect();
    crate::error::write(&o.build.join(pad).join(corner).join(format!("tools_{}.txt", names.join("_"))), &(lines.join("\n") + "\n"))?;
    println!("check-tools: {} passed, {} failed", out.len() - failed, failed);
    Ok(if failed == 0 { 0 } else { 1 })
}

