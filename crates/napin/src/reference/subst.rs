//! The declared device substitutions (`config/substitutions.toml`) applied
//! to the class's netlist as written, by a text scan of its lines: the
//! reference's own reading of the table, not napin's netlist reader.
use crate::error::{Error, Result};
use serde::Deserialize;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
struct Row {
    reference: String,
    w: f64,
    l: f64,
    replacement: String,
    #[allow(dead_code)]
    reason: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Table {
    substitution: Vec<Row>,
}

/// The `w=` or `l=` value on one netlist line, as a number.
fn word_param(line: &str, key: &str) -> Option<f64> {
    line.split_whitespace().find_map(|t| {
        let (k, v) = t.split_once('=')?;
        if k.eq_ignore_ascii_case(key) {
            v.parse().ok()
        } else {
            None
        }
    })
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0)
}

/// Copy, verbatim from `netlist`, each subckt that holds a device named
/// in the substitution table at its W and L, with that device's model
/// replaced, to `out`. The deck includes `out` before the netlist, whose
/// later definition of the same subckt ngspice then ignores. A table that
/// does not parse, and a table none of whose rows matches a line, are
/// errors naming the file.
pub fn overrides(netlist: &Path, substitutions_file: &Path, out: &Path) -> Result<PathBuf> {
    let t = crate::error::read_to_string(substitutions_file)?;
    let table: Table = toml::from_str(&t).map_err(|e| Error::Config { path: substitutions_file.to_path_buf(), msg: e.to_string() })?;
    let text = crate::error::read_to_string(netlist)?;
    let mut blocks: Vec<String> = Vec::new();
    let mut cur: Vec<String> = Vec::new();
    let (mut inside, mut hit, mut n_hits) = (false, false, 0usize);
    for line in text.lines() {
        let low = line.trim_start().to_ascii_lowercase();
        if low.starts_with(".subckt") {
            inside = true;
            hit = false;
            cur.clear();
        }
        if inside {
            let mut l = line.to_string();
            for s in &table.substitution {
                let (w, ll) = (word_param(&l, "w"), word_param(&l, "l"));
                if l.contains(&s.reference) && w.map(|x| same(x, s.w)).unwrap_or(false) && ll.map(|x| same(x, s.l)).unwrap_or(false) {
                    l = l.replace(&s.reference, &s.replacement);
                    hit = true;
                    n_hits += 1;
                }
            }
            cur.push(l);
        }
        if low.starts_with(".ends") {
            inside = false;
            if hit {
                blocks.push(cur.join("\n"));
            }
        }
    }
    if n_hits == 0 && !table.substitution.is_empty() {
        return Err(Error::Kit(format!("{}: no device matches the substitution table {}", netlist.display(), substitutions_file.display())));
    }
    let mut s = format!("* napin reference: subckts of {} holding a declared substitution ({n_hits} devices)\n", netlist.display());
    for b in blocks {
        s.push_str(&b);
        s.push_str("\n\n");
    }
    crate::error::write(out, &s)?;
    Ok(out.to_path_buf())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn only_the_subckt_with_the_device_is_copied_and_changed() {
        let dir = std::env::temp_dir().join(format!("napin-ref-subst-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let (n, t, o) = (dir.join("n.spice"), dir.join("s.toml"), dir.join("o.spice"));
        std::fs::write(&n, ".subckt a x y\nXM1 x y 0 0 esd_n w=5.40 l=0.6\nXM2 x y 0 0 esd_n w=7 l=0.6\n.ends\n.subckt b x\nXM3 x 0 0 0 esd_n w=7 l=0.6\n.ends\n").unwrap();
        std::fs::write(&t, "[[substitution]]\nreference = \"esd_n\"\nw = 5.4\nl = 0.6\nreplacement = \"plain_n\"\nreason = \"test\"\n").unwrap();
        let s = std::fs::read_to_string(overrides(&n, &t, &o).unwrap()).unwrap();
        assert!(s.contains("XM1 x y 0 0 plain_n w=5.40") && s.contains("XM2 x y 0 0 esd_n w=7") && !s.contains(".subckt b"), "{s}");
        // a table matching nothing, and a garbled table, fail
        std::fs::write(&t, "[[substitution]]\nreference = \"esd_n\"\nw = 5.5\nl = 0.6\nreplacement = \"plain_n\"\nreason = \"test\"\n").unwrap();
        assert!(overrides(&n, &t, &o).is_err());
        std::fs::write(&t, "[[substitution]]\nreference = 3\n").unwrap();
        assert!(overrides(&n, &t, &o).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }
}
