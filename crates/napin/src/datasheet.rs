//! The pad's datasheet, one Markdown file per pad and corner
//! (`<out>/datasheet/<pad>__<corner>.md`), a section per netlist class run.
//! For each measured pin: its related supply, its capacitance on each edge
//! with the first stage switching and held, the Miller part and share, at
//! the Liberty ramp (the ramp of the slew index's smallest input
//! transition, whose switching values Liberty carries) and at each
//! datasheet ramp (`capacitance.datasheet_ramps_s`, for a user who drives
//! the pin with a slow edge); the kit's value and napin's error against it
//! (a finding, not a gate); the bias state and the first stage; and PAD's
//! capacitance against the ramp. Written from what the runs left under
//! `build/` (results, verdicts, the kit comparison, the candidate model),
//! never from a shipped library. Each class's section names the commit and
//! command of the run that made it, and says so when the last run of that
//! class failed and the section is an earlier run's.
use crate::error::{Error, Result};
use crate::flow::Characterisation;
use crate::model::{CellModel, NetlistClass, PinCap};
use crate::verify::gate::Verdict;
use crate::verify::kit::CapFinding;
use std::path::{Path, PathBuf};

/// One class's run, as the datasheet reads it.
pub struct ClassRun {
    pub ch: Characterisation,
    pub verdicts: Vec<Verdict>,
    pub model: CellModel,
    pub kit_caps: Vec<CapFinding>,
    /// the independent reference's capacitances: (pin, ramp, rise, fall)
    pub ref_caps: Vec<(String, f64, f64, f64)>,
    /// the error of a later run of this class that failed, when there is one
    pub later_failure: Option<String>,
}

impl ClassRun {
    /// The independent reference's (rise, fall) capacitance of `pin` at
    /// the ramp `ramp_s`.
    pub fn ref_cap(&self, pin: &str, ramp_s: f64) -> Option<(f64, f64)> {
        self.ref_caps.iter().find(|c| c.0 == pin && crate::flow::same_ramp(c.1, ramp_s)).map(|c| (c.2, c.3))
    }
}

fn ff(f: f64) -> String {
    format!("{:.3}", f * 1e15)
}
fn pct(x: f64) -> String {
    format!("{:.1} %", x * 100.0)
}
fn ps(s: f64) -> String {
    format!("{:.1} ps", s * 1e12)
}

/// Where the datasheet of `pad` at `corner` goes under the output folder.
pub fn path(out: &Path, pad: &str, corner: &str) -> PathBuf {
    out.join("datasheet").join(format!("{pad}__{corner}.md"))
}

/// Read one class's run from its build folder; a missing or garbled file is
/// an error.
pub fn read_class(dir: &Path) -> Result<ClassRun> {
    Ok(ClassRun {
        ch: crate::error::read_json(&dir.join("results.json"))?,
        verdicts: crate::error::read_json(&dir.join("verdicts.json"))?,
        model: crate::error::read_json(&dir.join("candidate_model.json"))?,
        kit_caps: crate::error::read_json(&dir.join("kit_findings.json"))?,
        ref_caps: crate::verify::independent::read_ref_caps(dir)?,
        later_failure: None,
    })
}

/// Every class whose run has finished under its build folder, each marked
/// when its last run failed (a record under `failed_of`).
pub fn read_classes(build_dir_of: &dyn Fn(NetlistClass) -> PathBuf, failed_of: &dyn Fn(NetlistClass) -> PathBuf) -> Result<Vec<ClassRun>> {
    let mut runs = Vec::new();
    for class in NetlistClass::ALL {
        let dir = build_dir_of(class);
        if dir.join("verdicts.json").is_file() {
            let mut r = read_class(&dir)?;
            let err = failed_of(class).join("error.txt");
            if err.is_file() {
                r.later_failure = Some(crate::error::read_to_string(&err)?.lines().next().unwrap_or("").trim().to_string());
            }
            runs.push(r);
        }
    }
    Ok(runs)
}

/// The largest Miller share of `caps` (the larger of each pin's two
/// edges), with its pin; `None` when no pin has a held value.
pub fn largest_share(caps: &[PinCap]) -> Option<(String, f64)> {
    let shares: Vec<(String, f64)> = caps.iter().filter_map(|c| c.miller_share().map(|(a, b)| (c.pin.clone(), a.max(b)))).collect();
    crate::measure::capacitance::largest_miller_share(&shares).ok()
}

/// The table of one ramp's values: switching, held, Miller part and share,
/// and (for the Liberty ramp) the kit's value and napin's error.
fn ramp_table(s: &mut String, r: &ClassRun, caps: &[PinCap], with_kit: bool) {
    s.push_str("| pin | related supply | rise fF | fall fF | held rise fF | held fall fF | Miller rise fF | Miller fall fF | Miller share rise | Miller share fall |");
    if with_kit {
        s.push_str(" kit fF | error vs kit | bias state | first stage |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n");
    } else {
        s.push_str("\n|---|---|---|---|---|---|---|---|---|---|\n");
    }
    for c in caps {
        let decl = r.model.signal_pins().find(|p| p.name == c.pin);
        let supply = decl
            .map(|d| format!("{} ({} V)", d.related_power_pin, r.ch.corner.supplies.get(&d.related_power_pin).map(|v| v.to_string()).unwrap_or("?".into())))
            .unwrap_or("-".into());
        let (mr, mf) = c.miller_f().map(|(a, b)| (ff(a), ff(b))).unwrap_or(("not measured".into(), "not measured".into()));
        let (sr, sf) = c.miller_share().map(|(a, b)| (pct(a), pct(b))).unwrap_or(("-".into(), "-".into()));
        s.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            c.pin,
            supply,
            ff(c.rise_f),
            ff(c.fall_f),
            c.held_rise_f.map(ff).unwrap_or("-".into()),
            c.held_fall_f.map(ff).unwrap_or("-".into()),
            mr,
            mf,
            sr,
            sf
        ));
        if with_kit {
            let kit = r.kit_caps.iter().find(|k| k.pin == c.pin && k.attr == "capacitance");
            let brief = r.ch.first_stage_brief.iter().find(|(p, _)| *p == c.pin).map(|(_, b)| b.as_str()).unwrap_or("-");
            s.push_str(&format!(
                " {} | {} | {} | {} |",
                kit.map(|k| ff(k.kit_f)).unwrap_or("-".into()),
                kit.map(|k| format!("{:+.1} %", k.signed_error * 100.0)).unwrap_or("-".into()),
                c.state,
                brief
            ));
        }
        s.push('\n');
    }
    match largest_share(caps) {
        Some((pin, v)) => s.push_str(&format!("\nLargest Miller share at this ramp: {pin}, {} (the larger of its two edges).\n\n", pct(v))),
        None => s.push_str("\nNo held value at this ramp: no Miller share.\n\n"),
    }
}

/// The datasheet text from the class runs given (in class order).
pub fn render(pad: &str, corner: &str, runs: &[ClassRun]) -> Result<String> {
    let mut s = format!("# {pad} at {corner}: pin capacitance\n\n");
    s.push_str(
        "Every value is from napin's own ngspice runs: capacitance by charge between the kit header's slew thresholds, divided by the swing between them, on each edge of an ideal linear ramp on the pin (the specification's invariant). `held` is the same edge with every output net of the pin's first stage held at its level before the edge by an ideal source, so the stage cannot switch; Miller part = switching - held, Miller share = Miller part / switching. A negative part means holding the stage's nets adds charge: at a fast edge the stage's free output is pushed along with the input through its gate-drain capacitance. The value depends on the ramp, so each pin is given at two: the Liberty ramp, the edge whose Liberty transition is the slew index's smallest input transition (the field's convention: the fastest edge of the library's slew index, as Liberty NCX's public decks and CharLib measure pin capacitance), whose switching values the Liberty files carry; and each slower ramp of the pad configuration's `datasheet_ramps_s`, given here only. `kit` is the kit Liberty's `capacitance` and napin's signed error against it: a finding (see the findings report), not a gate. Each value was checked against an independent ngspice run (the run's report).\n\n",
    );
    if runs.is_empty() {
        return Err(Error::Check { check: "datasheet".into(), msg: format!("no class of {pad} at {corner} has run") });
    }
    for r in runs {
        let ch = &r.ch;
        s.push_str(&format!("## Netlist class `{}`\n\n", ch.class));
        s.push_str(&format!("Made by `{}` at commit `{}`; {} ngspice runs.\n\n", ch.command, ch.commit, ch.runs));
        if let Some(e) = &r.later_failure {
            s.push_str(&format!("**The last run of this class failed** ({e}); this section is from the earlier run named above, which is what build/ and the released library hold.\n\n"));
        }
        let liberty_ramp = ch.caps.first().map(|c| c.ramp_s).unwrap_or(f64::NAN);
        s.push_str(&format!(
            "### At the Liberty ramp: {} (0-100 %), written to Liberty\n\n",
            ps(liberty_ramp)
        ));
        ramp_table(&mut s, r, &ch.caps, true);
        let mut ramps: Vec<f64> = Vec::new();
        for c in &ch.datasheet_caps {
            if !ramps.iter().any(|x| crate::flow::same_ramp(*x, c.ramp_s)) {
                ramps.push(c.ramp_s);
            }
        }
        for ramp in ramps {
            let caps: Vec<PinCap> = ch.datasheet_caps.iter().filter(|c| crate::flow::same_ramp(c.ramp_s, ramp)).cloned().collect();
            s.push_str(&format!("### At a {} ramp (0-100 %), for the datasheet only\n\n", ps(ramp)));
            ramp_table(&mut s, r, &caps, false);
        }
        s.push_str("### PAD capacitance against the ramp (0-100 %)\n\nPart of PAD's capacitance sits behind its series resistors and has no time to charge at a fast edge; a user who drives PAD with a slow edge sees the larger value.\n\n| ramp | rise fF | fall fF | mean fF |\n|---|---|---|---|\n");
        let mut sweep: Vec<&PinCap> = ch.caps.iter().chain(ch.datasheet_caps.iter()).filter(|c| c.pin == "PAD").chain(ch.ramp_sweep.iter()).collect();
        sweep.sort_by(|a, b| a.ramp_s.partial_cmp(&b.ramp_s).unwrap_or(std::cmp::Ordering::Equal));
        for c in sweep {
            s.push_str(&format!("| {} | {} | {} | {} |\n", ps(c.ramp_s), ff(c.rise_f), ff(c.fall_f), ff(c.capacitance_f())));
        }
        s.push_str(&format!(
            "\nWhat each pin's edges followed: the pins of one bias state are measured one after another in one deck; each pin's first edge leaves the level it held since the operating point, with the pad settled {} ns after the previous pin's last edge; its second edge comes {} ns after the first. The independent check's decks hold longer (the run's report), so a value still moving after {} ns would show there as a difference.\n\n",
            crate::measure::capacitance::T_HOLD_S * 1e9,
            crate::measure::capacitance::T_HOLD_S * 1e9,
            crate::measure::capacitance::T_HOLD_S * 1e9
        ));
        s.push_str("Each pin's bias state, and why (the pad's configuration; the kit's capacitance entries carry no `when`):\n\n");
        for c in &ch.caps {
            s.push_str(&format!("- {}: {}\n", c.pin, c.condition));
        }
        s.push('\n');
    }
    Ok(s)
}

/// Rewrite the datasheet of `pad` at `corner` from every class whose run
/// has finished under `build`; a class whose last run failed (a record
/// under `failed_of`) is given from its earlier run and marked so. Returns
/// its path.
pub fn write(out: &Path, build_dir_of: &dyn Fn(NetlistClass) -> PathBuf, failed_of: &dyn Fn(NetlistClass) -> PathBuf, pad: &str, corner: &str) -> Result<PathBuf> {
    let runs = read_classes(build_dir_of, failed_of)?;
    let text = render(pad, corner, &runs)?;
    let p = path(out, pad, corner);
    crate::error::write(&p, &text)?;
    Ok(p)
}

#[cfg(test)]
mod tests {
    use super::*;
    fn cap(pin: &str, rise: f64, fall: f64, held: (f64, f64)) -> PinCap {
        PinCap { pin: pin.into(), rise_f: rise, fall_f: fall, ramp_s: 1e-9, condition: String::new(), state: String::new(), held_rise_f: Some(held.0), held_fall_f: Some(held.1), held: vec![] }
    }
    #[test]
    fn largest_share_is_the_maximum_in_either_order() {
        // shares: A rise 20 %, fall 5 %; B rise 2 %, fall -10 %; C 12 %/11 %
        let a = vec![cap("A", 10e-15, 10e-15, (8e-15, 9.5e-15)), cap("B", 10e-15, 10e-15, (9.8e-15, 11e-15)), cap("C", 10e-15, 10e-15, (8.8e-15, 8.9e-15))];
        let mut b = a.clone();
        b.reverse();
        for v in [&a, &b] {
            let (pin, share) = largest_share(v).unwrap();
            assert_eq!(pin, "A");
            assert!((share - 0.2).abs() < 1e-9, "{share}");
        }
        // the least would be B (its larger edge is 2 %); a minimum fails this
        assert_ne!(largest_share(&b).unwrap().0, "B");
    }
    #[test]
    fn no_held_value_gives_no_share() {
        let mut c = cap("A", 1e-15, 1e-15, (1e-15, 1e-15));
        c.held_rise_f = None;
        assert!(largest_share(&[c]).is_none());
    }
}
