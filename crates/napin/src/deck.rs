//! SPICE deck templates: files under `templates/` with `{{NAME}}` slots.
//! Filling is strict: a slot with no value, or a value with no slot, is an
//! error naming the template, so a template and its caller never drift.
use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The folder holding the deck templates: `$NAPIN_TEMPLATES`, or
/// `templates/` in the project folder.
pub fn template_dir() -> Result<PathBuf> {
    if let Ok(d) = std::env::var("NAPIN_TEMPLATES") {
        return Ok(PathBuf::from(d));
    }
    Ok(crate::env::project()?.join("templates"))
}

pub fn load(name: &str) -> Result<(PathBuf, String)> {
    let path = template_dir()?.join(name);
    let text = crate::error::read_to_string(&path)?;
    Ok((path, text))
}

/// Fill every `{{NAME}}` slot of `text` from `values`.
pub fn fill(path: &Path, text: &str, values: &BTreeMap<String, String>) -> Result<String> {
    let mut out = String::with_capacity(text.len() + 1024);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = text;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let end = after.find("}}").ok_or_else(|| {
            let line = text[..text.len() - rest.len() + start].lines().count().max(1);
            Error::parse(path, line, "`{{` with no closing `}}`")
        })?;
        let key = &after[..end];
        match values.get(key) {
            Some(v) => {
                out.push_str(v);
                used.insert(key.to_string());
            }
            None => {
                let line = text[..text.len() - rest.len() + start].lines().count().max(1);
                return Err(Error::parse(path, line, format!("slot {{{{{key}}}}} has no value")));
            }
        }
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    for k in values.keys() {
        if !used.contains(k) {
            return Err(Error::parse(path, 0, format!("value `{k}` has no slot in the template")));
        }
    }
    Ok(out)
}

/// Values for a template's slots, filled in one place per deck kind.
#[derive(Debug, Clone, Default)]
pub struct Slots(pub BTreeMap<String, String>);

impl Slots {
    pub fn put(&mut self, key: &str, value: impl Into<String>) {
        self.0.insert(key.to_string(), value.into());
    }
    pub fn num(&mut self, key: &str, value: f64) {
        self.put(key, num(value));
    }
    /// Fill template `name` from these slots (strictly, as `fill`).
    pub fn fill_template(&self, name: &str) -> Result<String> {
        let (path, text) = load(name)?;
        fill(&path, &text, &self.0)
    }
}

/// Number formatting for decks: enough digits that a rerun gives the same text.
pub fn num(v: f64) -> String {
    format!("{v:.9e}")
}

#[cfg(test)]
mod tests {
    use super::*;
    fn m(kv: &[(&str, &str)]) -> BTreeMap<String, String> {
        kv.iter().map(|(k, v)| (k.to_string(), v.to_string())).collect()
    }
    #[test]
    fn fills_every_slot() {
        let t = "a {{X}} b {{Y}} {{X}}";
        assert_eq!(fill(Path::new("t"), t, &m(&[("X", "1"), ("Y", "2")])).unwrap(), "a 1 b 2 1");
    }
    #[test]
    fn missing_value_is_an_error() {
        let e = fill(Path::new("t.sp"), "a {{X}}", &m(&[])).unwrap_err().to_string();
        assert!(e.contains("t.sp") && e.contains("X"), "{e}");
    }
    #[test]
    fn unused_value_is_an_error() {
        assert!(fill(Path::new("t"), "a", &m(&[("X", "1")])).is_err());
    }
    #[test]
    fn unclosed_slot_is_an_error() {
        assert!(fill(Path::new("t"), "a {{X", &m(&[("X", "1")])).is_err());
    }
    #[test]
    fn shipped_templates_have_no_stray_braces() {
        for name in ["cap_sequence.sp", "arc_delay.sp", "dc_output.sp", "reference/cap.sp", "reference/arc.sp", "reference/dc.sp"] {
            let (_, text) = load(name).unwrap();
            assert!(!text.contains("{{}}"), "{name}");
        }
    }
}
