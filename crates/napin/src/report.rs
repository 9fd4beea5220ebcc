//! The run's short report (markdown): settings as run, kit findings,
//! measured values, verdicts, and what was left out of the released library.
use crate::flow::Characterisation;
use crate::verify::gate::Verdict;
use crate::verify::independent::{RefCap, RefPoint};

fn ps(s: f64) -> String {
    format!("{:.1} ps", s * 1e12)
}
fn ff(f: f64) -> String {
    format!("{:.2} fF", f * 1e15)
}

pub fn render(ch: &Characterisation, refs: &(Vec<RefCap>, Vec<RefPoint>), verdicts: &[Verdict], removed: &[String], commit: &str, command: &str) -> String {
    let h = &ch.header;
    let mut s = String::new();
    s.push_str(&format!("# napin report: {} at {}\n\n", ch.pad, ch.corner.name));
    s.push_str(&format!("Made by `{command}` at commit `{commit}`: {} ngspice runs ({} reused from the deck-hash cache of the same work folder).\n\n", ch.runs, ch.runs_cached));
    s.push_str("## Settings as run (read from the kit)\n\n");
    s.push_str(&format!("- kit Liberty: `{}` (header read; its tables only compared against)\n", ch.kit_liberty.display()));
    s.push_str(&format!("- model section `{}` of combined/sky130.lib.spice, {} C\n", ch.corner.model_section, ch.corner.temperature_c));
    let sup: Vec<String> = ch.corner.supplies.iter().map(|(k, v)| format!("{k} {v} V")).collect();
    s.push_str(&format!("- supplies (voltage_map): {}\n", sup.join(", ")));
    s.push_str(&format!(
        "- thresholds: input {}/{} %, output {}/{} %, slew {}-{} % (rise) {}-{} % (fall), slew_derate_from_library {}\n",
        h.input_threshold_pct_rise,
        h.input_threshold_pct_fall,
        h.output_threshold_pct_rise,
        h.output_threshold_pct_fall,
        h.slew_lower_threshold_pct_rise,
        h.slew_upper_threshold_pct_rise,
        h.slew_lower_threshold_pct_fall,
        h.slew_upper_threshold_pct_fall,
        h.slew_derate_from_library
    ));
    s.push_str(&format!("- units: time {:e} s, capacitance {:e} F\n", h.time_unit_s, h.cap_unit_f));
    s.push_str(&format!("- capacitance ramp (0-100 %): {} (a stated input: the result depends on it)\n\n", ps(ch.caps.first().map(|c| c.ramp_s).unwrap_or(f64::NAN))));
    s.push_str("## Kit findings\n\n");
    if ch.substitutions.is_empty() {
        s.push_str("- no substitution applied\n");
    }
    for x in &ch.substitutions {
        s.push_str(&format!("- substitution, printed on every run: {x}\n"));
    }
    s.push_str("\n## First-stage devices (napin's netlist reader)\n\n");
    for x in &ch.first_stage {
        s.push_str(x);
    }
    s.push_str("\n## Pin capacitance (napin, flattened netlist) and reference (kit netlist)\n\n| pin | rise | fall | reference rise | reference fall | condition |\n|---|---|---|---|---|---|\n");
    for c in &ch.caps {
        let r = refs.0.iter().find(|r| r.pin == c.pin);
        s.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} |\n",
            c.pin,
            ff(c.rise_f),
            ff(c.fall_f),
            r.map(|r| ff(r.rise_f)).unwrap_or("-".into()),
            r.map(|r| ff(r.fall_f)).unwrap_or("-".into()),
            c.condition
        ));
    }
    s.push_str(&format!("\nindex_2 of the tables is the external load plus napin's PAD capacitance, {}.\n\n", ff(ch.pad_cap_f)));
    s.push_str("## Unseen points (kit netlist, .meas) against the written tables\n\n| input transition | load | cell_rise ref | cell_fall ref | rise_transition ref | fall_transition ref | sense |\n|---|---|---|---|---|---|---|\n");
    for p in &refs.1 {
        s.push_str(&format!(
            "| {} | {:.2} pF | {} | {} | {} | {} | {} |\n",
            ps(p.slew_s),
            p.load_f * 1e12,
            ps(p.cell_rise_s),
            ps(p.cell_fall_s),
            ps(p.rise_transition_s),
            ps(p.fall_transition_s),
            p.sense
        ));
    }
    s.push_str("\n## Verdicts\n\n| check | entry | figure | limit | pass | detail |\n|---|---|---|---|---|---|\n");
    for v in verdicts {
        s.push_str(&format!("| {} | {} | {:.2}% | {} | {} | {} |\n", v.check, v.entry, v.value * 100.0, v.limit, if v.pass { "yes" } else { "**no**" }, v.detail));
    }
    s.push_str("\n## Left out of the released library\n\n");
    if removed.is_empty() {
        s.push_str("- nothing\n");
    }
    for r in removed {
        s.push_str(&format!("- {r}\n"));
    }
    s
}
