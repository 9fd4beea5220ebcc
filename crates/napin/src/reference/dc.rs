//! The driver's DC output levels on the arc's pin: a quasi-static
//! transient (it runs on both classes, with the extracted class's
//! transient operating point as with every deck), the driver on in the
//! arc's mode: the arc's input low with no load current (vomin), low with
//! `output_voltage.load_current_a` flowing into the pin (vol), high with
//! no load current (vomax), high with the current flowing out (voh). Each
//! level is read at its phase's end and must have settled
//! ([`grid::dc_settled`]).
use super::grid::{self, DcPlan};
use super::pins;
use super::{RefInputs, RefOutputVoltage};
use crate::deck::{num, Slots};
use crate::error::{Error, Result};
use crate::runner::{Job, RunResult};
use std::collections::BTreeMap;

/// (level name, phase) in phase order.
const PHASES: [(&str, usize); 4] = [("vomin", 1), ("vol", 2), ("vomax", 3), ("voh", 4)];

/// The one output-voltage deck.
pub fn dc_jobs(inp: &RefInputs) -> Result<Vec<Job>> {
    let cx = inp.context()?;
    let a = &inp.cfg.arc;
    let i_load = inp.cfg.output_voltage.load_current_a;
    if !(i_load > 0.0) {
        return Err(inp.err(format!("output_voltage.load_current_a = {i_load} A is not positive")));
    }
    let inp_port = pins::port(&cx.ports, &a.related_pin)?;
    let out_port = pins::port(&cx.ports, &a.pin)?;
    let (vi0, vi1) = inp_port.levels()?;
    let levels = pins::logic_levels(&inp.cfg, None)?;
    let term: BTreeMap<String, f64> = inp.cfg.termination.iter().map(|(k, t)| (k.clone(), t.resistor_to_ground_ohm)).collect();
    let p = DcPlan::new();
    let mut meas = String::new();
    let mut names = Vec::new();
    for (name, k) in PHASES {
        meas.push_str(&format!(".meas tran {name} FIND v({}) AT={}\n", out_port.node, num(p.read_at(k))));
        meas.push_str(&format!(".meas tran {name}_before FIND v({}) AT={}\n", out_port.node, num(p.check_from(k))));
        names.extend([name.to_string(), format!("{name}_before")]);
    }
    let mut v = Slots::default();
    v.put("PIN", a.pin.as_str());
    v.put("RELATED", a.related_pin.as_str());
    v.put("CELL", inp.cfg.pad.as_str());
    v.put("NETLIST", inp.netlist.display().to_string());
    v.put("TOP", inp.top.as_str());
    v.put("OVERRIDES", cx.overrides.display().to_string());
    v.put("MODELS", inp.models.display().to_string());
    v.put("TEMP_C", format!("{}", inp.temperature_c));
    v.num("PHASE_S", p.phase_s);
    v.num("CHECK_S", p.read_at(1) - p.check_from(1));
    v.num("LOAD_A", i_load);
    v.num("LOAD_NEG", -i_load);
    v.put("BIAS", pins::bias_lines(&cx.ports, &levels, &term, &[a.related_pin.as_str()])?);
    v.put("IN_NODE", inp_port.node.as_str());
    v.put("OUT_NODE", out_port.node.as_str());
    v.num("VI0", vi0);
    v.num("VI1", vi1);
    let (up0, up1) = p.move_of(3);
    v.num("UP0", up0);
    v.num("UP1", up1);
    let (a0, a1) = p.move_of(2);
    let (b0, b1) = p.move_of(3);
    let (c0, c1) = p.move_of(4);
    for (k, x) in [("A0", a0), ("A1", a1), ("B0", b0), ("B1", b1), ("C0", c0), ("C1", c1)] {
        v.num(k, x);
    }
    v.put("INSTANCE", pins::instance_line(&cx.ports, &inp.top));
    v.num("TMAX", p.tmax);
    v.num("TSTOP", p.tstop);
    v.put("MEAS", meas);
    let deck = v.fill_template("reference/dc.sp")?;
    Ok(vec![Job { name: format!("{}_refdc_output_voltage", inp.class.name()), deck, meas: names, init: inp.spiceinit.clone() }])
}

/// The four levels from the run of [`dc_jobs`]; a level that has not
/// settled is an error naming the deck.
pub fn dc_from_runs(inp: &RefInputs, runs: &[RunResult]) -> Result<RefOutputVoltage> {
    let [r] = runs else {
        return Err(inp.err(format!("{} output-voltage runs for 1 deck", runs.len())));
    };
    let mut got = BTreeMap::new();
    for (name, _) in PHASES {
        let (before, at) = (r.get(&format!("{name}_before"))?, r.get(name)?);
        if !grid::dc_settled(before, at) {
            return Err(Error::Run { deck: r.name.clone(), log: r.log.clone(), msg: format!("{name}: {before:.6} V then {at:.6} V at the phase's end: not settled within {} V", grid::DC_SETTLE_TOL_V) });
        }
        got.insert(name, at);
    }
    Ok(RefOutputVoltage { pin: inp.cfg.arc.pin.clone(), vol_v: got["vol"], voh_v: got["voh"], vomin_v: got["vomin"], vomax_v: got["vomax"], load_current_a: inp.cfg.output_voltage.load_current_a })
}
