//! The pad's datasheet, one Markdown file per pad and corner
//! (`<out>/datasheet/<pad>__<corner>.md`), a section per netlist class run:
//! each measured pin's related supply, its capacitance on each edge with
//! the first stage switching (the Liberty values) and held, the Miller
//! part and share, the kit's value and napin's error against it, the bias
//! state and the first stage. Written from what the runs left under
//! `build/` (results, verdicts, the candidate model), never from a shipped
//! library.
use crate::error::{Error, Result};
use crate::flow::Characterisation;
use crate::model::{CellModel, NetlistClass};
use crate::verify::gate::Verdict;
use std::path::{Path, PathBuf};

/// One class's run, as the datasheet reads it.
pub struct ClassRun {
    pub ch: Characterisation,
    pub verdicts: Vec<Verdict>,
    pub model: CellModel,
}

fn ff(f: f64) -> String {
    format!("{:.3}", f * 1e15)
}
fn pct(x: f64) -> String {
    format!("{:.1} %", x * 100.0)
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
    })
}

/// The datasheet text from the class runs given (in class order).
pub fn render(pad: &str, corner: &str, runs: &[ClassRun], commit: &str) -> Result<String> {
    let mut s = format!("# {pad} at {corner}: pin capacitance\n\n");
    s.push_str(&format!(
        "Written by napin at commit `{commit}` from the runs under build/ (`napin run --pad {pad} --corner {corner}`). Every value is from napin's own ngspice runs: capacitance by charge between the kit header's slew thresholds, divided by the swing between them, on each edge of an ideal ramp on the pin. `held` is the same edge with every output net of the pin's first stage held at its level before the edge by an ideal source, so the stage cannot switch; Miller part = switching - held, Miller share = Miller part / switching. The Liberty files carry the switching values. `kit` is the kit Liberty's `capacitance` and napin's error against it (the kit comparison; a pin over the class's limit is left out of the released library).\n\n"
    ));
    if runs.is_empty() {
        return Err(Error::Check { check: "datasheet".into(), msg: format!("no class of {pad} at {corner} has run") });
    }
    for r in runs {
        let ch = &r.ch;
        s.push_str(&format!("## Netlist class `{}`\n\n", ch.class));
        s.push_str(&format!(
            "Ramp {:.0} ps (0-100 %); {} ngspice runs. Limit against the kit: median {} %.\n\n",
            ch.caps.first().map(|c| c.ramp_s * 1e12).unwrap_or(f64::NAN),
            ch.runs,
            ch.class.kit_median_limit() * 100.0
        ));
        s.push_str("| pin | related supply | rise fF | fall fF | held rise fF | held fall fF | Miller rise fF | Miller fall fF | Miller share rise | Miller share fall | kit fF | error vs kit | bias state | first stage |\n");
        s.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n");
        for c in &ch.caps {
            let decl = r.model.signal_pins().find(|p| p.name == c.pin);
            let supply = decl.map(|d| format!("{} ({} V)", d.related_power_pin, ch.corner.supplies.get(&d.related_power_pin).map(|v| v.to_string()).unwrap_or("?".into()))).unwrap_or("-".into());
            let (mr, mf) = c.miller_f().map(|(a, b)| (ff(a), ff(b))).unwrap_or(("not measured".into(), "not measured".into()));
            let (sr, sf) = c.miller_share().map(|(a, b)| (pct(a), pct(b))).unwrap_or(("-".into(), "-".into()));
            let kit = r.verdicts.iter().find(|v| v.check == "kit" && v.entry == format!("{}:capacitance", c.pin));
            let kit_value = kit.and_then(|v| v.detail.split("kit ").nth(1)).and_then(|t| t.split_whitespace().next()).and_then(|t| t.parse::<f64>().ok());
            let brief = ch.first_stage_brief.iter().find(|(p, _)| *p == c.pin).map(|(_, b)| b.as_str()).unwrap_or("-");
            s.push_str(&format!(
                "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n",
                c.pin,
                supply,
                ff(c.rise_f),
                ff(c.fall_f),
                c.held_rise_f.map(ff).unwrap_or("-".into()),
                c.held_fall_f.map(ff).unwrap_or("-".into()),
                mr,
                mf,
                sr,
                sf,
                kit_value.map(ff).unwrap_or("-".into()),
                kit.map(|v| format!("{}{}", pct(v.value), if v.pass { "" } else { " (left out)" })).unwrap_or("-".into()),
                c.state,
                brief
            ));
        }
        let shares: Vec<(String, f64)> = ch.caps.iter().filter_map(|c| c.miller_share().map(|(a, b)| (c.pin.clone(), a.max(b)))).collect();
        if let Ok((pin, v)) = crate::measure::capacitance::largest_miller_share(&shares) {
            s.push_str(&format!("\nLargest Miller share: {pin}, {} (the larger of its two edges).\n", pct(v)));
        }
        s.push_str("\nEach pin's bias state, and why (the pad's configuration; the kit's capacitance entries carry no `when`):\n\n");
        for c in &ch.caps {
            s.push_str(&format!("- {}: {}\n", c.pin, c.condition));
        }
        s.push('\n');
    }
    Ok(s)
}

/// Rewrite the datasheet of `pad` at `corner` from every class whose run
/// has finished under `build`; returns its path.
pub fn write(out: &Path, build_dir_of: &dyn Fn(NetlistClass) -> PathBuf, pad: &str, corner: &str, commit: &str) -> Result<PathBuf> {
    let mut runs = Vec::new();
    for class in NetlistClass::ALL {
        let dir = build_dir_of(class);
        if dir.join("verdicts.json").is_file() {
            runs.push(read_class(&dir)?);
        }
    }
    let text = render(pad, corner, &runs, commit)?;
    let p = path(out, pad, corner);
    crate::error::write(&p, &text)?;
    Ok(p)
}
