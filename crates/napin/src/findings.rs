//! The kit-findings report, one Markdown file per pad and corner
//! (`<out>/findings/<pad>__<corner>.md`): the document a kit maintainer
//! reads. For every disagreement with the kit it gives napin's value per
//! netlist class and the kit's, the error, the independent check's value,
//! and the evidence (the extraction style, the ramp dependence, the bias
//! state, the first stage); then the kit gate's medians per table kind and
//! class of arcs with the error at each of the kit's loads; then the other
//! findings of the runs (the declared substitution, Magic's feedback, how
//! the kit indexes its PAD tables). Every section names the command and
//! commit of the run that made it. Written from what the runs left under
//! `build/`, like the datasheet.
use crate::datasheet::ClassRun;
use crate::error::{Error, Result};
use crate::liberty;
use crate::model::{NetlistClass, PinCap};
use std::path::{Path, PathBuf};

/// Where the findings report of `pad` at `corner` goes.
pub fn path(out: &Path, pad: &str, corner: &str) -> PathBuf {
    out.join("findings").join(format!("{pad}__{corner}.md"))
}

fn ff(f: f64) -> String {
    format!("{:.2}", f * 1e15)
}

/// A pin's value at the first datasheet ramp, if measured.
fn slow<'a>(ch: &'a crate::flow::Characterisation, pin: &str) -> Option<&'a PinCap> {
    ch.datasheet_caps.iter().find(|c| c.pin == pin)
}

/// The report text from the class runs given (in class order).
pub fn render(pad: &str, corner: &str, runs: &[ClassRun]) -> Result<String> {
    if runs.is_empty() {
        return Err(Error::Check { check: "findings".into(), msg: format!("no class of {pad} at {corner} has run") });
    }
    let mut s = format!("# Kit findings: {pad} at {corner}\n\n");
    s.push_str("Where napin's models of this pad disagree with the kit's shipped Liberty, and the evidence. napin's values come from its own ngspice runs; the kit's Liberty is read for its header and as the reference compared against, never copied. Each class of netlist is a run of its own:\n\n");
    for r in runs {
        s.push_str(&format!("- `{}`: made by `{}` at commit `{}`{}\n", r.ch.class, r.ch.command, r.ch.commit, r.later_failure.as_ref().map(|e| format!(" (the last run of this class failed: {e}; this is the earlier run)")).unwrap_or_default()));
    }
    s.push('\n');

    // 1. pin capacitance
    s.push_str("## Pin capacitance against the kit\n\n");
    s.push_str("napin's Liberty value is the charge a linear edge delivers between the kit header's slew thresholds, divided by the swing (the specification's invariant), at the edge whose Liberty transition is the slew index's smallest input transition, the field's convention for pin capacitance; each value agrees with an independent ngspice run (decks and measurement of its own, on the class's netlist as written) within 5 % or 0.2 fF, or the run fails. The kit's values could not be reproduced. A pin is marked as a disagreement when its error exceeds the class's kit limit (25 % plain, 10 % extracted, the specification's median limits, applied here to one pin only to sort the list: pin capacitance is not gated against the kit).\n\n");
    for r in runs {
        let ch = &r.ch;
        let limit = ch.class.kit_median_limit();
        let median = crate::verify::kit::median_cap_error(&r.kit_caps).map(|m| format!("{:.1} %", m * 100.0)).unwrap_or_else(|e| format!("not computed ({e})"));
        s.push_str(&format!("### Netlist class `{}`\n\n", ch.class));
        match &ch.extraction {
            Some(ex) => s.push_str(&format!(
                "Extraction: Magic {} of the kit's layout of `{}`, style `{}` (devices with junction areas, wiring capacitance, drawn resistors; no wire resistance). ",
                ex.magic_version, ex.cell, ex.style
            )),
            None => s.push_str("The kit's plain SPICE netlist: no junction areas, no wiring, no capacitor. "),
        }
        let lib_ramp = ch.caps.first().map(|c| c.ramp_s).unwrap_or(f64::NAN);
        let slow_ramp = ch.datasheet_caps.first().map(|c| c.ramp_s);
        s.push_str(&format!(
            "Median error of the pins' `capacitance` against the kit: {median} (a figure, not a gate). Columns: napin's rise/fall at the Liberty ramp ({:.1} ps 0-100 %), the independent run's at that ramp, the kit's rise/fall (its `capacitance` where it gives no edge value), the error of napin's `capacitance` (mean of the edges) against the kit's, napin's rise/fall at the {} ramp and the Miller share (switching - held, over switching; rise/fall) at each ramp: the evidence that the value depends on the edge.\n\n",
            lib_ramp * 1e12,
            slow_ramp.map(|r| format!("{:.0} ps", r * 1e12)).unwrap_or("(none)".into())
        ));
        s.push_str("| pin | napin fF | independent fF | kit fF | error | disagreement | napin slow ramp fF | Miller share (Liberty ramp) | Miller share (slow ramp) | bias state | first stage |\n|---|---|---|---|---|---|---|---|---|---|---|\n");
        for c in &ch.caps {
            let k = |attr: &str| r.kit_caps.iter().find(|f| f.pin == c.pin && f.attr == attr);
            let (kc, kr, kf) = (k("capacitance"), k("rise_capacitance"), k("fall_capacitance"));
            let kit = match (kr, kf) {
                (Some(a), Some(b)) => format!("{}/{}", ff(a.kit_f), ff(b.kit_f)),
                _ => kc.map(|x| ff(x.kit_f)).unwrap_or("-".into()),
            };
            let err = kc.map(|x| x.signed_error);
            let share = |p: Option<&PinCap>| p.and_then(|p| p.miller_share()).map(|(a, b)| format!("{:.1}/{:.1} %", a * 100.0, b * 100.0)).unwrap_or("-".into());
            let sl = slow(ch, &c.pin);
            s.push_str(&format!(
                "| {} | {}/{} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n",
                c.pin,
                ff(c.rise_f),
                ff(c.fall_f),
                r.ref_cap(&c.pin, c.ramp_s).map(|(a, b)| format!("{}/{}", ff(a), ff(b))).unwrap_or("-".into()),
                kit,
                err.map(|e| format!("{:+.1} %", e * 100.0)).unwrap_or("-".into()),
                match err {
                    Some(e) if e.abs() > limit => "yes",
                    Some(_) => "no",
                    None => "-",
                },
                sl.map(|p| format!("{}/{}", ff(p.rise_f), ff(p.fall_f))).unwrap_or("-".into()),
                share(Some(c)),
                share(sl),
                c.state,
                ch.first_stage_brief.iter().find(|(p, _)| *p == c.pin).map(|(_, b)| b.as_str()).unwrap_or("-")
            ));
        }
        let pad_sweep: Vec<&PinCap> = {
            let mut v: Vec<&PinCap> = ch.caps.iter().chain(ch.datasheet_caps.iter()).filter(|c| c.pin == "PAD").chain(ch.ramp_sweep.iter()).collect();
            v.sort_by(|a, b| a.ramp_s.partial_cmp(&b.ramp_s).unwrap_or(std::cmp::Ordering::Equal));
            v
        };
        if !pad_sweep.is_empty() {
            s.push_str("\nPAD against the ramp (0-100 %), mean of the edges: ");
            s.push_str(&pad_sweep.iter().map(|c| format!("{:.1} ps: {} fF", c.ramp_s * 1e12, ff(c.capacitance_f()))).collect::<Vec<_>>().join("; "));
            s.push_str(". Part of PAD's capacitance sits behind its series resistors and charges only at a slow edge.\n");
        }
        s.push_str("\nBias states (the kit's capacitance entries carry no `when`; each state is a stated choice of the pad configuration):\n\n");
        for c in &ch.caps {
            s.push_str(&format!("- {}: {}\n", c.pin, c.condition));
        }
        s.push('\n');
    }

    // 2. timing tables
    s.push_str("## Timing tables against the kit (the kit gate)\n\n");
    s.push_str("One median per table kind per class of arcs per netlist class, over the kit's own index points, against the specification's limit (25 % plain, 10 % extracted); a kind that misses is left out of the released library with its pair (a delay table with its transition table) and stands on the unmet list. Each point is compared at the kit's input transition and the kit's external load: the kit indexes its OUT-to-PAD tables by its own PAD capacitance plus the external load (below), napin by napin's own. Under each verdict, the signed error at each of the kit's external loads (the median over the kit's input transitions).\n\n");
    for r in runs {
        let ch = &r.ch;
        s.push_str(&format!("### Netlist class `{}` (`{}` at `{}`)\n\n", ch.class, ch.command, ch.commit));
        s.push_str("| class of arcs: table | median | limit | verdict | detail |\n|---|---|---|---|---|\n");
        for v in r.verdicts.iter().filter(|v| v.check == "kit") {
            s.push_str(&format!("| {} | {:.1} % | {} | {} | {} |\n", v.entry, v.value * 100.0, v.limit, if v.pass { "pass" } else { "miss: left out" }, v.detail));
        }
        if r.model.arcs.is_empty() {
            s.push_str("No arc was measured in this run (`napin run --caps-only`): no table is judged against the kit.\n");
        }
        match per_load_errors(r) {
            Ok(t) => s.push_str(&t),
            Err(e) => return Err(Error::Check { check: "findings".into(), msg: format!("{}: per-load errors: {e}", ch.class) }),
        }
        s.push('\n');
    }

    // 3. other findings
    s.push_str("## Other findings of these runs\n\n");
    for r in runs {
        let ch = &r.ch;
        let by = format!("(`{}` at `{}`)", ch.command, ch.commit);
        for x in &ch.substitutions {
            s.push_str(&format!("- `{}`: the kit's ESD nfet lies outside its model's only bin, so ngspice stops on the kit as shipped (`cargo test --release --test netlist_ngspice` runs it and expects that stop); simulated through a declared substitution: {x} {by}\n", ch.class));
        }
        if let Some(ex) = &ch.extraction {
            s.push_str(&format!("- `{}`: Magic reports {} feedback entries on the flat extraction of `{}` {by}:\n", ch.class, ex.feedback_total, ex.cell));
            for w in &ex.warnings {
                s.push_str(&format!("  - {} x{}: {}\n", w.source, w.count, w.message.replace('\n', " ")));
            }
        }
    }
    if let Some(r) = runs.iter().find(|r| !r.model.arcs.is_empty()) {
        match kit_pad_index(r) {
            Ok(t) => s.push_str(&format!("- {t} (read from `{}` by `{}` at `{}`)\n", r.ch.kit_liberty.display(), r.ch.command, r.ch.commit)),
            Err(e) => return Err(Error::Check { check: "findings".into(), msg: format!("the kit's PAD index: {e}") }),
        }
    }
    s.push_str("- The kit on this machine has no Liberty for `sky130_fd_io__top_gpio_ovtv2`, and three of its `sky130_fd_io` Liberty files (`top_pwrdetv2` tt, `top_sio_macro` tt 025C and 100C) do not parse: stray ` *` lines after the licence comment (`cargo test --release --test liberty_kit`; OpenSTA and Yosys stop at line 18 of the `top_sio_macro` tt 025C file too, `cargo test --release --test liberty_tools`).\n");
    s.push_str("- The Miller part at the Liberty ramp is negative on most pins and positive at the slow ramp (the tables above): at a fast edge the first stage's free output is pushed along with the input through its gate-drain capacitance, so holding it adds charge.\n");
    s.push_str("- Pins measured one after another in one deck: each pin's second edge follows its first by the hold of napin's decks; the independent check's decks hold longer and run the pins in the reverse order, so a value still moving after napin's hold shows there as a difference (within the check's 5 % or 0.2 fF on every pin, or the run fails; each class's report gives both values).\n\n");
    Ok(s)
}

/// The kit gate's signed error at each kit external load, the median over
/// the kit's input transitions, per arc and table, as Markdown lines.
fn per_load_errors(r: &ClassRun) -> Result<String> {
    let kit_lib = liberty::ast::parse_file(&r.ch.kit_liberty)?;
    let kcell = liberty::kit::find_cell(&kit_lib, &r.model.name)?;
    let h = &r.ch.header;
    let mut s = String::new();
    for a in &r.model.arcs {
        let g = liberty::kit::timing_group(kcell, &a.pin, &a.related_pin, &a.when)?;
        let kpad = liberty::kit::pin_caps(kcell, &a.pin, h)?.capacitance_f.ok_or_else(|| Error::Check { check: "findings".into(), msg: format!("kit pin {} has no capacitance", a.pin) })?;
        for (name, t) in a.tables() {
            let Some(t) = t else { continue };
            let kt = liberty::kit::read_table(g, name, h)?;
            let errs = crate::verify::kit::table_errors(a, name, t, g, kpad, r.ch.pad_cap_f, h)?;
            let n2 = kt.index_2.len();
            let cols: Vec<String> = (0..n2)
                .map(|j| {
                    let col: Vec<f64> = (0..kt.index_1.len()).map(|i| errs[i * n2 + j]).collect();
                    let m = crate::verify::kit::median(&col).unwrap_or(f64::NAN);
                    format!("{:.2} pF: {:+.1} %", (kt.index_2[j] - kpad) * 1e12, m * 100.0)
                })
                .collect();
            s.push_str(&format!("\n- {}: {}", a.entry(name), cols.join(", ")));
        }
    }
    s.push('\n');
    Ok(s)
}

/// How the kit indexes the OUT-to-PAD tables: its first index_2 value
/// against its PAD capacitance.
fn kit_pad_index(r: &ClassRun) -> Result<String> {
    let kit_lib = liberty::ast::parse_file(&r.ch.kit_liberty)?;
    let kcell = liberty::kit::find_cell(&kit_lib, &r.model.name)?;
    let h = &r.ch.header;
    let a = r.model.arcs.first().ok_or_else(|| Error::Check { check: "findings".into(), msg: "no arc measured".into() })?;
    let g = liberty::kit::timing_group(kcell, &a.pin, &a.related_pin, &a.when)?;
    let kt = liberty::kit::read_table(g, "cell_rise", h)?;
    let kpad = liberty::kit::pin_caps(kcell, &a.pin, h)?.capacitance_f.unwrap_or(f64::NAN);
    Ok(format!(
        "The kit indexes its {} tables by total output capacitance whose first value, {:.5} pF, is its own {} capacitance, {:.6} pF, plus {:.5} pF of external load; napin's tables add napin's own {} capacitance instead, so the two are compared at the same external load",
        a.entry("*"),
        kt.index_2[0] * 1e12,
        a.pin,
        kpad * 1e12,
        (kt.index_2[0] - kpad) * 1e12,
        a.pin
    ))
}

/// Rewrite the findings report of `pad` at `corner` from every class whose
/// run has finished under `build` (see [`crate::datasheet::write`]).
pub fn write(out: &Path, build_dir_of: &dyn Fn(NetlistClass) -> PathBuf, failed_of: &dyn Fn(NetlistClass) -> PathBuf, pad: &str, corner: &str) -> Result<PathBuf> {
    let runs = crate::datasheet::read_classes(build_dir_of, failed_of)?;
    let text = render(pad, corner, &runs)?;
    let p = path(out, pad, corner);
    crate::error::write(&p, &text)?;
    Ok(p)
}
