//! The pins' Liberty limits from napin's own tables, in one place: a pure
//! function of a `CellModel`, read from the arcs' indices and values and
//! nothing else.
//!
//! - `max_capacitance` on each pin that is the `pin` of an arc (PAD today):
//!   the largest total output load (`index_2`) of the tables of those arcs,
//!   the edge of the measured grid, so that no tool extrapolates past it.
//! - `max_transition` on each pin: the greatest of its own transition
//!   tables' values (`rise_transition`, `fall_transition` of the arcs whose
//!   pin it is) and of the input transitions (`index_1`) of the arcs whose
//!   `related_pin` it is (a bus named there stands for each of its bits).
//! - A pin that no table touches gets neither: the library header's
//!   `default_max_transition` (read from the kit header) covers it for the
//!   transition, and no load limit is stated for it.
use crate::model::{CellModel, Table2};
use std::collections::BTreeMap;

/// One pin's limits as napin's tables give them (SI units).
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct PinLimits {
    pub max_capacitance_f: Option<f64>,
    pub max_transition_s: Option<f64>,
}

fn raise(slot: &mut Option<f64>, v: f64) {
    *slot = Some(match *slot {
        Some(x) if x >= v => x,
        _ => v,
    });
}

fn table_max(t: &Table2) -> f64 {
    t.values.iter().flatten().copied().fold(f64::NEG_INFINITY, f64::max)
}

fn last(v: &[f64]) -> f64 {
    v.iter().copied().fold(f64::NEG_INFINITY, f64::max)
}

/// Each pin's limits, keyed by pin name (bus bits by their own names);
/// pins that no table touches are absent from the map.
pub fn pin_limits(c: &CellModel) -> BTreeMap<String, PinLimits> {
    let mut out: BTreeMap<String, PinLimits> = BTreeMap::new();
    for a in &c.arcs {
        for (name, t) in a.tables() {
            let Some(t) = t else { continue };
            let own = out.entry(a.pin.clone()).or_default();
            raise(&mut own.max_capacitance_f, last(&t.index_2));
            if name == "rise_transition" || name == "fall_transition" {
                raise(&mut own.max_transition_s, table_max(t));
            }
            for r in a.related_pin.split_whitespace() {
                let bits: Vec<String> = match c.buses.iter().find(|b| b.name == r) {
                    Some(b) => b.pins.iter().map(|p| p.name.clone()).collect(),
                    None => vec![r.to_string()],
                };
                for bit in bits {
                    raise(&mut out.entry(bit).or_default().max_transition_s, last(&t.index_1));
                }
            }
        }
    }
    out
}

/// Set every signal pin's `max_capacitance_f` and `max_transition_s` to
/// [`pin_limits`] (`None` on a pin no table touches).
pub fn apply_limits(c: &mut CellModel) {
    let l = pin_limits(c);
    for p in c.signal_pins_mut() {
        let x = l.get(&p.name).copied().unwrap_or_default();
        p.max_capacitance_f = x.max_capacitance_f;
        p.max_transition_s = x.max_transition_s;
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{BusDecl, PinDecl, TimingArc};

    fn t(i1: &[f64], i2: &[f64], rows: &[&[f64]]) -> Table2 {
        Table2::new(i1.to_vec(), i2.to_vec(), rows.iter().map(|r| r.to_vec()).collect()).unwrap()
    }

    fn arc(pin: &str, rel: &str, tables: [Option<Table2>; 4]) -> TimingArc {
        let [cell_rise, cell_fall, rise_transition, fall_transition] = tables;
        TimingArc {
            pin: pin.into(),
            related_pin: rel.into(),
            timing_type: "combinational".into(),
            timing_sense: "positive_unate".into(),
            when: String::new(),
            sdf_cond: String::new(),
            cell_rise,
            cell_fall,
            rise_transition,
            fall_transition,
        }
    }

    fn cell(arcs: Vec<TimingArc>) -> CellModel {
        let p = |n: &str, d: &str| PinDecl::interface(n, d, "VDD", "VSS");
        CellModel {
            name: "c".into(),
            area: 1.0,
            pad_cell: true,
            dont_use: true,
            dont_touch: true,
            pg_pins: vec![],
            pins: vec![p("PAD", "inout"), p("OUT", "input"), p("IN", "output"), p("OE_N", "input")],
            buses: vec![BusDecl {
                name: "DM".into(),
                bus_type: "dm".into(),
                bit_from: 1,
                bit_to: 0,
                direction: "input".into(),
                pins: vec![p("DM[1]", "input"), p("DM[0]", "input")],
            }],
            arcs,
            output_voltages: vec![],
            input_voltages: vec![],
        }
    }

    /// Two arcs onto PAD whose grids end at different loads and input
    /// transitions, and whose transition tables peak in different tables;
    /// given in both orders, the limits are the greatest of each.
    #[test]
    fn limits_are_the_greatest_values_in_either_order() {
        let small = arc(
            "PAD",
            "OUT",
            [
                Some(t(&[1e-11, 2e-9], &[1e-14, 3e-12], &[&[1e-9, 2e-9], &[3e-9, 9e-9]])),
                None,
                Some(t(&[1e-11, 2e-9], &[1e-14, 3e-12], &[&[0.1e-9, 7e-9], &[0.2e-9, 0.3e-9]])),
                None,
            ],
        );
        let big = arc(
            "PAD",
            "OUT",
            [
                None,
                Some(t(&[1e-11, 0.5e-9], &[2e-14, 9e-12], &[&[1e-9, 2e-9], &[3e-9, 4e-9]])),
                None,
                Some(t(&[1e-11, 0.5e-9], &[2e-14, 9e-12], &[&[0.5e-9, 5e-9], &[1e-9, 6e-9]])),
            ],
        );
        for arcs in [vec![small.clone(), big.clone()], vec![big.clone(), small.clone()]] {
            let l = pin_limits(&cell(arcs));
            let pad = l["PAD"];
            // the largest load of both grids, not the smallest (3 pF)
            assert_eq!(pad.max_capacitance_f, Some(9e-12));
            // the greatest transition value of both transition tables (7 ns),
            // not a delay table's value (9 ns) and not the other table's 6 ns
            assert_eq!(pad.max_transition_s, Some(7e-9));
            // OUT: the greatest input transition (2 ns), not 0.5 ns
            assert_eq!(l["OUT"].max_transition_s, Some(2e-9));
            assert_eq!(l["OUT"].max_capacitance_f, None);
            assert!(!l.contains_key("OE_N") && !l.contains_key("IN"));
        }
    }

    /// A pin that is both an arc's pin and another's related pin takes the
    /// greater of its own transitions and the other arc's input
    /// transitions, in either order of the arcs and of the two values.
    #[test]
    fn own_and_related_transitions_combine_to_the_greater() {
        let out_pad = |tr: f64| arc("PAD", "OUT", [None, None, Some(t(&[1e-11, 1e-9], &[1e-14, 1e-12], &[&[0.1e-9, tr], &[0.2e-9, 0.3e-9]])), None]);
        let pad_in = |slew: f64| arc("IN", "PAD", [Some(t(&[1e-11, slew], &[1e-15, 5e-15], &[&[1e-10, 2e-10], &[3e-10, 4e-10]])), None, None, None]);
        for (tr, slew) in [(5e-9, 8e-9), (8e-9, 5e-9)] {
            for arcs in [vec![out_pad(tr), pad_in(slew)], vec![pad_in(slew), out_pad(tr)]] {
                let l = pin_limits(&cell(arcs));
                assert_eq!(l["PAD"].max_transition_s, Some(8e-9), "tr {tr} slew {slew}");
                assert_eq!(l["PAD"].max_capacitance_f, Some(1e-12));
                assert_eq!(l["IN"].max_capacitance_f, Some(5e-15));
                assert_eq!(l["IN"].max_transition_s, None, "IN's arc has no transition table");
            }
        }
    }

    /// A related pin that names a bus, or several pins, limits each of them.
    #[test]
    fn a_bus_or_several_related_pins_limit_each_bit() {
        let tab = t(&[1e-11, 3e-9], &[1e-14, 1e-12], &[&[1e-9, 2e-9], &[3e-9, 4e-9]]);
        let c = cell(vec![arc("PAD", "DM OE_N", [Some(tab), None, None, None])]);
        let l = pin_limits(&c);
        for p in ["DM[1]", "DM[0]", "OE_N"] {
            assert_eq!(l[p].max_transition_s, Some(3e-9), "{p}");
        }
    }

    #[test]
    fn apply_sets_the_pins_and_clears_untouched_ones() {
        let tab = t(&[1e-11, 3e-9], &[1e-14, 1e-12], &[&[1e-9, 2e-9], &[3e-9, 4e-9]]);
        let mut c = cell(vec![arc("PAD", "OUT", [None, None, Some(tab), None])]);
        c.pins[3].max_transition_s = Some(1.0);
        apply_limits(&mut c);
        let get = |n: &str| c.signal_pins().find(|p| p.name == n).unwrap().clone();
        assert_eq!(get("PAD").max_capacitance_f, Some(1e-12));
        assert_eq!(get("PAD").max_transition_s, Some(4e-9));
        assert_eq!(get("OUT").max_transition_s, Some(3e-9));
        assert_eq!(get("OE_N").max_transition_s, None);
        assert_eq!(get("DM[0]").max_transition_s, None);
    }
}
