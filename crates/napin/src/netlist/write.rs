//! Writer of a flattened subckt as one ngspice `.subckt`.
use super::flatten::Flat;

/// The flat netlist as one `.subckt <top> <pins...>` block: every device
/// on its own line, in the flattening's order (depth first, instances in
/// the kit's written order), so the same input always gives the same text.
/// Element names are [`super::flatten::Device::spice_name`]; node names
/// are the flat net names.
pub fn write_flat_subckt(flat: &Flat) -> String {
    let mut out = String::new();
    out.push_str(&format!("* {}: flattened by napin, {} devices\n", flat.top, flat.devices.len()));
    for s in &flat.substitutions {
        out.push_str(&format!(
            "* substitution: {} {} w={} l={} -> {}\n",
            s.instance_path, s.reference, s.w, s.l, s.replacement
        ));
    }
    out.push_str(&format!(".subckt {}", flat.top));
    for p in &flat.pins {
        out.push(' ');
        out.push_str(p);
    }
    out.push('\n');
    for d in &flat.devices {
        out.push_str(&d.spice_name());
        for n in &d.nodes {
            out.push(' ');
            out.push_str(n);
        }
        if !d.reference.is_empty() {
            out.push(' ');
            out.push_str(&d.reference);
        }
        for (k, v) in &d.params {
            out.push(' ');
            out.push_str(k);
            out.push('=');
            out.push_str(v);
        }
        out.push('\n');
    }
    out.push_str(&format!(".ends {}\n", flat.top));
    out
}
