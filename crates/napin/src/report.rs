//! The run's short report (markdown) for one pad, corner and netlist class:
//! settings as run, kit findings (substitutions, Magic's warnings, the
//! fix-ups), measured values, verdicts, and what was left out of the
//! released library.
use crate::flow::Characterisation;
use crate::model::NetlistClass;
use crate::verify::gate::Verdict;
use crate::verify::independent::{RefCap, RefPoint};

fn ps(s: f64) -> String {
    format!("{:.1} ps", s * 1e12)
}
fn ff(f: f64) -> String {
    format!("{:.2} fF", f * 1e15)
}

pub fn render(ch: &Characterisation, refs: &(Vec<RefCap>, Vec<RefPoint>), used_for_grid: &[[f64; 2]], verdicts: &[Verdict], removed: &[String], commit: &str, command: &str) -> String {
    let h = &ch.header;
    let mut s = String::new();
    s.push_str(&format!("# napin report: {} at {}, netlist class `{}`\n\n", ch.pad, ch.corner.name, ch.class));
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
    s.push_str(&format!("- capacitance ramp (0-100 %): {} (a stated input: the result depends on it; see the ramp sweep below)\n", ps(ch.caps.first().map(|c| c.ramp_s).unwrap_or(f64::NAN))));
    s.push_str(&format!("- simulated netlist: `{}`; the independent check includes `{}` as written\n", ch.netlist.display(), ch.ref_netlist.display()));
    match ch.class {
        NetlistClass::Plain => s.push_str("- netlist class `plain`: the kit's SPICE netlist, flattened; it carries no junction areas, no wiring and no capacitor\n"),
        NetlistClass::Extracted => s.push_str(
            "- netlist class `extracted`: a flat Magic extraction of the kit's layout: devices with junction areas and perimeters, wiring capacitance to substrate and between nets, and the drawn resistors (poly, and the metal resistor shapes). Wire resistance is not extracted: this Magic build crashes on `extresist` and `extract do resistance` (on the unmet list)\n",
        ),
    }
    if ch.spiceinit.trim().is_empty() {
        s.push_str("- operating point: ngspice's DC operating point\n");
    } else {
        s.push_str(&format!("- operating point: every deck's .spiceinit adds `{}`\n", ch.spiceinit.trim().replace('\n', "; ")));
    }
    let counts: Vec<String> = ch.device_counts.iter().map(|(k, n)| format!("{n} {k}")).collect();
    s.push_str(&format!("- devices simulated: {}\n\n", counts.join(", ")));

    s.push_str("## Kit findings\n\n");
    if ch.substitutions.is_empty() {
        s.push_str("- no substitution applied\n");
    }
    for x in &ch.substitutions {
        s.push_str(&format!("- substitution, printed on every run: {x}\n"));
    }
    if let Some(ex) = &ch.extraction {
        s.push_str(&format!(
            "- Magic extraction of `{}` (flattened as `{}`, style `{}`, {}; {}): {} feedback entries\n",
            ex.cell,
            ex.flat_cell,
            ex.style,
            ex.magic_version,
            if ex.cached { "reused from the extraction cache" } else { "run" },
            ex.feedback_total
        ));
        for w in &ex.warnings {
            s.push_str(&format!("  - {} x{}: {}\n", w.source, w.count, w.message.replace('\n', " ")));
        }
    }
    if let Some(fx) = &ch.fixups {
        s.push_str(&format!("- fix-up: {} capacitors of value zero dropped ({} kept)\n", fx.zero_caps_dropped, fx.caps_kept));
        s.push_str("- fix-up: nodes touched by capacitors only: none (Magic's `ext2spice resistor tee on` puts each metal resistor's body capacitance on the node between its two halves; any such node left would fail the run)\n");
        s.push_str(&format!(
            "- fix-up: MOSFETs in parallel merged, as `m` with the mean junction areas and perimeters: {} -> {} ({} groups; {} devices left unmerged because a perimeter is below W). The independent check runs Magic's netlist without this merge.\n",
            fx.mos_before, fx.mos_after, fx.merged_groups, fx.left_unmerged
        ));
        s.push_str("- ports are mapped to deck nodes by name (the layout's port order differs from the schematic's)\n");
    }

    s.push_str("\n## First-stage devices (napin's netlist reader)\n\n");
    for x in &ch.first_stage {
        s.push_str(x);
    }
    s.push_str(&format!(
        "\n## Pin capacitance (napin, {} netlist) and reference ({} netlist as written)\n\nSwitching: the Liberty values. Held: every output net of the pin's first stage held at its level before the edge (napin: an ideal source through a 1 ohm switch; reference: a 100 pF capacitor whose far plate a source moves between the levels). Miller = switching - held. The reference (its own decks, `templates/reference/`) holds the pad 1 ms in its state before every edge; its values at the ramps napin did not run are in references.json.\n\n| pin | state | rise | fall | reference rise | reference fall | held rise | held fall | reference held rise | reference held fall | Miller share rise | Miller share fall |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n",
        ch.class, ch.class
    ));
    let opt = |v: Option<f64>| v.map(ff).unwrap_or("-".into());
    for c in &ch.caps {
        let r = refs.0.iter().find(|r| r.pin == c.pin && r.at_ramp(c.ramp_s));
        let (shr, shf) = c.miller_share().map(|(a, b)| (format!("{:.1} %", a * 100.0), format!("{:.1} %", b * 100.0))).unwrap_or(("-".into(), "-".into()));
        s.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n",
            c.pin,
            c.state,
            ff(c.rise_f),
            ff(c.fall_f),
            r.map(|r| ff(r.rise_f)).unwrap_or("-".into()),
            r.map(|r| ff(r.fall_f)).unwrap_or("-".into()),
            opt(c.held_rise_f),
            opt(c.held_fall_f),
            opt(r.and_then(|r| r.held_rise_f)),
            opt(r.and_then(|r| r.held_fall_f)),
            shr,
            shf
        ));
    }
    s.push_str("\nEach pin's bias state:\n\n");
    for c in &ch.caps {
        s.push_str(&format!("- {}: {}\n", c.pin, c.condition));
    }
    s.push_str(&format!("\nindex_2 of the tables is the external load plus napin's PAD capacitance, {}.\n\n", ff(ch.pad_cap_f)));
    s.push_str("### PAD capacitance against the ramp (0-100 %) of the charging source\n\n| ramp | rise | fall | mean |\n|---|---|---|---|\n");
    let mut sweep: Vec<&crate::model::PinCap> = ch.caps.iter().filter(|c| c.pin == "PAD").chain(ch.ramp_sweep.iter()).collect();
    sweep.sort_by(|a, b| a.ramp_s.partial_cmp(&b.ramp_s).unwrap_or(std::cmp::Ordering::Equal));
    for c in sweep {
        s.push_str(&format!("| {} | {} | {} | {} |\n", ps(c.ramp_s), ff(c.rise_f), ff(c.fall_f), ff(c.capacitance_f())));
    }
    s.push_str("\nOnly the value at the main ramp is written to Liberty and checked against an independent run; the others are evidence for the kit finding that the charge-based value depends on the ramp (part of PAD's capacitance sits behind its series resistors) and have no independent check (on the unmet list).\n\n");
    s.push_str("## Reference points (class netlist as written, .meas) against the written tables\n\n| point | input transition | load | cell_rise ref | cell_fall ref | rise_transition ref | fall_transition ref | sense |\n|---|---|---|---|---|---|---|---|\n");
    for p in &refs.1 {
        let used = crate::verify::independent::point_label(p.slew_s, p.load_f, used_for_grid).contains(crate::verify::independent::USED_MARK);
        s.push_str(&format!(
            "| {} | {} | {:.2} pF | {} | {} | {} | {} | {} |\n",
            if used { "used to choose the grid" } else { "unseen" },
            ps(p.slew_s),
            p.load_f * 1e12,
            ps(p.cell_rise_s),
            ps(p.cell_fall_s),
            ps(p.rise_transition_s),
            ps(p.fall_transition_s),
            p.sense
        ));
    }
    if refs.1.is_empty() {
        s.push_str("| - | - | - | - | - | - | - | not run |\n");
    }
    s.push_str("\nPoints marked as used were seen when the load grid was chosen; the unseen ones were fixed by a written rule (the pad's configuration) before any result at them. Each arc verdict below gives its worst error over all points and over the unseen points alone.\n");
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
