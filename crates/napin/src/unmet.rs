//! The list of unmet figures: every figure not yet met and every pad,
//! corner, arc, entry, output, proof and planted fault of the
//! specification not yet built, each by name. It is empty only when all
//! are; a release is not cut while it holds a row.
//!
//! Static rows are what is not built yet; dynamic rows come from the
//! verdicts of the last run under `build/` (entries left out of the
//! released library with their measured error).
use crate::error::{Error, Result};
use crate::verify::gate::Verdict;
use std::path::Path;

/// Parts of the specification not yet built, in its words.
pub const NOT_BUILT: &[(&str, &str)] = &[
    ("pad", "sky130_fd_io__top_gpio_ovtv2: not characterised; the kit on this machine has no Liberty for it, and its netlist instantiates the resistor models sky130_fd_pr__res_generic_m1/m2 on X lines, which napin's flattener and ngspice both reject (a declared X-to-R rewrite is not built)"),
    ("pad", "sky130_fd_io__top_xres4v2: not characterised"),
    ("pad", "two more pads of the kit's list with both a netlist and a Liberty entry: not chosen, not characterised (found while building this pad: top_sio_macro and top_refgen_new do not flatten, their subckts use parameters they do not declare; the kit Liberty of top_pwrdetv2 tt and of top_sio_macro tt 025C and 100C do not parse)"),
    ("corner", "sky130_fd_io__top_gpiov2 at every corner other than tt_tt_025C_1v80_3v30: not run (the eight other corners of config/corners.toml can be run with `napin run --corner`; none has been, and the committed list of expected kit misses holds tt rows only)"),
    ("corner", "sky130_fd_io__top_gpiov2 at the kit's mixed-process corners (ff_ss_*, ss_ff_*) and the `_nointpwr` variants: not stated in config/corners.toml, so not runnable (no section of sky130.lib.spice sets the core and I/O devices to different corners)"),
    ("arc", "sky130_fd_io__top_gpiov2 PAD-to-IN delay and transition tables: not built"),
    ("arc", "sky130_fd_io__top_gpiov2 OUT-to-PAD in drive modes other than `!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW`: not built (the Verilog model drives PAD with OUT's delays in that mode only; in every other enabled mode it drives PAD x)"),
    ("check", "Icarus check c annotates the model's own specify delays, not the ring's SDF: Icarus 13's SDF reader rejects the COND napin writes (\"Invalid/malformed COND\" on bus bits and multi-term conditions); the SDF is read by OpenSTA only (check a)"),
    ("output", "Verilog model: changes of PAD caused by OE_N, DM or SLOW take no delay (no arc from those pins is measured or written)"),
    ("output", "datasheet: receiver VIL and VIH at dVout/dVin = -1: not built"),
    ("entry", "Liberty `input_voltage` groups (vil, vih, vimin, vimax) and the pins' `input_voltage`: not measured; the writer, the read-back and the merge handle them (`model::InputVoltage`), and nothing fills them until napin's receiver measurement is built"),
    ("output", "datasheet: delay and capacitance spread against supply and process, SVG plots and error histograms: not built"),
    ("proof", "sensitivity method: partial derivatives of each delay and pin capacitance with respect to supply, threshold, length and width by finite differences, combined in quadrature, every term reported across a falling VCCD sweep with the subthreshold onset marked: not built"),
    ("proof", "ngspice Monte Carlo, 200 samples, fixed seed, one deck per sample, 25 % agreement per arc class with the quadrature sigma: not built"),
    ("proof", "device tables: one ngspice session per distinct device W, L and flavour sweeping I(Vgs,Vds,Vbs) and terminal charges: not built"),
    ("proof", "napin's own transient solver (nodal analysis on nalgebra, trapezoidal steps, Newton over interpolated currents and charges, rayon across pins, results cached by deck hash): not built"),
    ("proof", "solver against ngspice on the same subcircuits at points the tables never held (5 % or 2 ps on delay, 5 % or 0.2 fF on capacitance): not built"),
    ("proof", "timed paths: whole pad-ring paths against direct transistor-level runs within 10 %: not built"),
    ("check", "SDC against the specification's values: the specification states none; the ring's constraints (virtual clock 100 ns, zero input and output delay, 0.1 ns transition on core_in, 5 pF on pad) are stated inputs and are compared with nothing"),
    ("corner", "the worst-corner pin capacitance (the largest value over the corners run, with a test on unequal values in both orders): not built while one corner is run"),
    ("corner", "the RC term of a corner pair: the plain class carries no RC; the extracted class is run with the kit magicrc's default extraction style only (the tech file's minimum- and maximum-capacitance styles are not paired with process corners), so no RC corner is run or compared"),
    ("netlist class", "extracted class: wire resistance is not extracted (this Magic build, 8.3.629, crashes on `extresist` and on `extract do resistance`): the class is devices, junction areas, wiring capacitance and the drawn resistors only"),
    ("check", "the ngspice result cache's key covers the ngspice version word and every file a deck reads through `.include`, `.inc` and `.lib` lines, not ngspice's own start-up files (spinit) or code models; `napin cache verify` checks each entry's checksum and recorded files, not its ngspice version (a lookup during a run does)"),
    ("check", "the cost choices stated in the README (arc step of the window over 100, the reference's over 250; capacitance hold of 500 ns with a 10 ns largest step between edges, the reference's 1 us with a 20 ns largest step; the capacitance decks' 10 PWL pieces per ramp with time points on the integration window's ends; the finger merge's speed-up; the extracted class's 100 ns transient operating point) rest on one-off ngspice runs with the setting edited by hand (commits 298aea2, 94322d8, 80c9f19 and 40bd838, this issue's runs named in src/measure/capacitance.rs, and for the reference's the runs named in src/reference/grid.rs): no command in the repository reproduces those figures"),
    ("check", "the independent reference's capacitance decks are at least twice as fine as napin's only around each edge (20 PWL pieces per ramp, a point every 4 pieces around it); between edges, in its 1 us holds, ngspice's truncation-error control sets the step up to 20 ns, coarser than napin's decks there (10 ns); one-off decks written by hand (ENABLE_VDDIO alone, 16.67 ps ramp in 20 pieces, 5 ns holds) gave the same rise and fall to 3e-6 with a 5.5 ps and with a 100 ps largest step"),
    ("check", "capacitance decks measure up to 10 pins of one bias state one after another; that a pin's value does not depend on the pins before it rests on the independent check, whose decks run the pins in the reverse order, and on the 500 ns settling before each edge; no run compares a pin measured alone with its place in a sequence"),
    ("output", "datasheet: a Markdown table per pad and corner; no plot, and no spread against supply or process (one corner run)"),
    ("check", "PAD capacitance at the ramps of the report's ramp sweep other than the Liberty ramp and the datasheet ramps (10 ps, 100 ps and 5 ns, each class): reported as evidence for a kit finding, with no independent check (the Liberty ramp's and the datasheet ramps' values, every pin's, are checked)"),
    ("fault", "a planted fault of napin's shared stimulus, its input ramp 25 % longer in its own decks (tests/faults/ramp_longer.patch): not caught by the independent check at the configured points (cell_fall's worst error on the plain class 2.64 % against 5 %, from 1.27 % clean; one-off run of the patch on the plain class while the reference was built): the OUT-to-PAD delay hardly depends on the input ramp; not run in CI; the listed fault the reference alone catches is the input threshold put on the output's swing"),
    ("check", "an attribute OpenSTA does not know, in a written library, is not caught: OpenSTA 3.1 reads it without a warning, and no Liberty-side attribute check is built"),
    ("fault", "planted fault `the supply term omitted from the quadrature sum at the lowest VCCD`: not built (no quadrature model yet)"),
    ("next release", "the sky130 SRAM macros' address, data and clock pins by the same method: not built"),
    ("next release", "LVF sigma tables written from the quadrature model: not built"),
];

/// Rows from every run under the build folder `build`: each failing
/// verdict (each entry left out of the released library), each cell left
/// out whole, and each run whose last attempt failed.
pub fn dynamic_rows(build: &Path) -> Result<Vec<String>> {
    let build = build.to_path_buf();
    let mut files = Vec::new();
    let mut rows = Vec::new();
    // runs that failed: their partial outputs are kept under .failed/
    let failed = build.join(".failed");
    if failed.is_dir() {
        let mut errs = Vec::new();
        collect_named(&failed, "error.txt", &mut errs)?;
        errs.sort();
        for e in errs {
            let where_ = e.parent().and_then(|p| p.strip_prefix(&failed).ok()).map(|p| p.display().to_string()).unwrap_or_default();
            let text = crate::error::read_to_string(&e)?;
            rows.push(format!("{where_}: the last run failed, so any outputs of this class are an earlier run's: {}", text.lines().next().unwrap_or("").trim()));
        }
    }
    if build.is_dir() {
        for pad in std::fs::read_dir(&build).map_err(|e| Error::io(&build, e))? {
            let pad = pad.map_err(|e| Error::io(&build, e))?.path();
            let hidden = pad.file_name().map(|n| n.to_string_lossy().starts_with('.')).unwrap_or(true);
            if !pad.is_dir() || hidden {
                continue;
            }
            for corner in std::fs::read_dir(&pad).map_err(|e| Error::io(&pad, e))? {
                let corner = corner.map_err(|e| Error::io(&pad, e))?.path();
                if !corner.is_dir() {
                    continue;
                }
                for class in crate::model::NetlistClass::ALL {
                    let dir = corner.join(class.name());
                    let f = dir.join("verdicts.json");
                    if f.exists() {
                        files.push(f);
                    } else if dir.is_dir() {
                        rows.push(format!(
                            "{}: verdicts.json missing: the run of this class did not finish",
                            dir.strip_prefix(&build).map(|p| p.display().to_string()).unwrap_or_default()
                        ));
                    }
                }
            }
        }
    }
    files.sort();
    if files.is_empty() {
        rows.push(format!("run: no verdicts under {} — the main job has not run, so no figure is known to be met", build.display()));
        return Ok(rows);
    }
    for f in files {
        let vs: Vec<Verdict> = crate::error::read_json(&f)?;
        let where_ = f.parent().and_then(|p| p.strip_prefix(&build).ok()).map(|p| p.display().to_string()).unwrap_or_default();
        let released = f.with_file_name("released_model.json");
        if released.exists() {
            let m: Option<crate::model::CellModel> = crate::error::read_json(&released)?;
            let results = f.with_file_name("results.json");
            let (subset, arcs_measured) = if results.exists() {
                let r = crate::error::read_json::<PinsNotMeasured>(&results)?;
                (r.pins_not_measured, r.arcs_measured)
            } else {
                (Vec::new(), true)
            };
            if m.is_none() {
                if subset.is_empty() {
                    rows.push(format!("{where_}: the cell is left out of the released library whole (the library is written with no cell): not every pin the kit gives a capacitance has a released one (see the report's left-out list); Yosys check b on the released library is not run: {}", crate::tools::YOSYS_RELEASED_NOT_RUN));
                } else {
                    rows.push(format!("{where_}: this run measured a sample of the pins (`--pin`), so its released library holds no cell by the whole-cell rule; not measured here: {} (the main job, `make library`, measures every pin); Yosys check b on the released library is not run: {}", subset.join(", "), crate::tools::YOSYS_RELEASED_NOT_RUN));
                }
            }
            // the ring check on the released library, in the words
            // `napin check-tools` prints (the same decision, from the same
            // records)
            let cand = f.with_file_name("candidate_model.json");
            if !arcs_measured {
                rows.push(format!("{where_}: the ring checks (a), the Icarus check (c), the Verilog model and the ring SDF are not run for this class: {}; neither are the arc's kit gate, the limits and the output levels", crate::tools::CAPS_ONLY_NOT_RUN));
            } else if cand.exists() {
                let candidate: crate::model::CellModel = crate::error::read_json(&cand)?;
                if let Some(r) = crate::tools::released_ring(m.as_ref(), &candidate, &vs, &subset).unmet_row() {
                    rows.push(format!("{where_}: {r}"));
                }
            } else {
                rows.push(format!("{where_}: candidate_model.json missing: the run did not finish, and the ring check on the released library cannot be decided"));
            }
        } else {
            rows.push(format!("{where_}: released_model.json missing: the run did not finish"));
        }
        for v in vs.iter().filter(|v| !v.pass) {
            let what = if v.check == "kit" { "left out of the released library" } else { "the run failed on this miss" };
            rows.push(format!("{where_} {}: {} check missed: {:.1}% against {} ({}) — {what}", v.entry, v.check, v.value * 100.0, v.limit, v.detail));
        }
    }
    Ok(rows)
}

/// The one field of a run's results.json the unmet list reads: the
/// configured pins a `--pin` run did not measure.
#[derive(serde::Deserialize)]
struct PinsNotMeasured {
    #[serde(default)]
    pins_not_measured: Vec<String>,
    #[serde(default = "yes")]
    arcs_measured: bool,
}

fn yes() -> bool {
    true
}

/// Files named `name` anywhere under `dir`.
fn collect_named(dir: &Path, name: &str, out: &mut Vec<std::path::PathBuf>) -> Result<()> {
    for e in std::fs::read_dir(dir).map_err(|e| Error::io(dir, e))? {
        let p = e.map_err(|e| Error::io(dir, e))?.path();
        if p.is_dir() {
            collect_named(&p, name, out)?;
        } else if p.file_name().map(|n| n == name).unwrap_or(false) {
            out.push(p);
        }
    }
    Ok(())
}

/// The static rows and the rows of the runs under the build folder `build`.
pub fn all_rows(build: &Path) -> Result<Vec<String>> {
    let mut rows: Vec<String> = NOT_BUILT.iter().map(|(k, t)| format!("{k}: {t}")).collect();
    for r in dynamic_rows(build)? {
        rows.push(format!("figure: {r}"));
    }
    Ok(rows)
}
