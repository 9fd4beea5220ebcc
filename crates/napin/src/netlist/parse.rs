//! Reader for the SPICE subset that the kit's sky130_fd_io netlist and
//! Magic's `ext2spice` output use: `.SUBCKT`/`.ENDS` blocks holding `X`
//! (subcircuit or sky130_fd_pr device), `R` (resistor with a model or a
//! value) and `C` (capacitor with a value) instance lines, `+` continuation lines,
//! `*` comment lines, `*.PININFO` pin directions, and `name=value`
//! parameters. Everything else is an error naming the file and line.
use crate::error::{read_to_string, Error, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// A whole netlist file.
#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub path: PathBuf,
    /// keyed by the lowercase subckt name (SPICE names are case-insensitive)
    pub subckts: BTreeMap<String, Subckt>,
}

/// One `.SUBCKT` block.
#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    /// as written on the `.SUBCKT` line
    pub name: String,
    pub pins: Vec<String>,
    /// `*.PININFO pin:I|O|B`, keyed by the pin name as written there
    pub pininfo: BTreeMap<String, char>,
    /// `name=value` defaults on the `.SUBCKT` line (after an optional `params:`)
    pub params: Vec<(String, String)>,
    pub instances: Vec<Instance>,
    /// line of the `.SUBCKT` keyword (1-based)
    pub line: usize,
}

/// One instance line (`X...` or `R...`), continuation lines joined.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    /// as written, with its element letter (`XI29`, `RI9`)
    pub name: String,
    /// for `R` and `C` lines the two terminals
    pub nodes: Vec<String>,
    /// subckt or device name for `X` lines; the model for `R` lines, or
    /// empty when the line gives none; empty for `C` lines
    pub reference: String,
    /// `name=value` in written order; an `R` line's bare value is stored as
    /// `r`, a `C` line's as `c`
    pub params: Vec<(String, String)>,
    /// line where the instance starts (1-based)
    pub line: usize,
}

impl Instance {
    /// The element letter, upper case (`X`, `R` or `C`).
    pub fn letter(&self) -> char {
        self.name.chars().next().map(|c| c.to_ascii_uppercase()).unwrap_or(' ')
    }

    /// The value of parameter `key` (case-insensitive), if given.
    pub fn param(&self, key: &str) -> Option<&str> {
        param_value(&self.params, key)
    }
}

impl Netlist {
    /// The subckt called `name` (case-insensitive).
    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts.get(&name.to_ascii_lowercase())
    }
}

/// A `*.PININFO` entry that names no pin, or a pin that no entry names.
#[derive(Debug, Clone, PartialEq)]
pub struct PinInfoMismatch {
    pub subckt: String,
    /// line of the `.SUBCKT`
    pub line: usize,
    /// names in `*.PININFO` that are not pins
    pub not_pins: Vec<String>,
    /// pins that `*.PININFO` does not name
    pub unlisted_pins: Vec<String>,
}

impl Netlist {
    /// Subckts whose `*.PININFO` lines and pin list disagree (compared
    /// without regard to case), in name order. Subckts with no `*.PININFO`
    /// at all are not listed.
    pub fn pininfo_mismatches(&self) -> Vec<PinInfoMismatch> {
        let mut out = Vec::new();
        for s in self.subckts.values() {
            if s.pininfo.is_empty() {
                continue;
            }
            let not_pins: Vec<String> =
                s.pininfo.keys().filter(|k| !s.pins.iter().any(|p| p.eq_ignore_ascii_case(k))).cloned().collect();
            let unlisted_pins: Vec<String> =
                s.pins.iter().filter(|p| !s.pininfo.keys().any(|k| k.eq_ignore_ascii_case(p))).cloned().collect();
            if !not_pins.is_empty() || !unlisted_pins.is_empty() {
                out.push(PinInfoMismatch { subckt: s.name.clone(), line: s.line, not_pins, unlisted_pins });
            }
        }
        out
    }
}

/// Look up `key` case-insensitively in a parameter list.
pub fn param_value<'a>(params: &'a [(String, String)], key: &str) -> Option<&'a str> {
    params.iter().find(|(k, _)| k.eq_ignore_ascii_case(key)).map(|(_, v)| v.as_str())
}

/// A SPICE number with an optional scale suffix (`f p n u m k meg g t mil`)
/// and trailing unit letters, as ngspice reads it. `None` if `s` is not a number.
pub fn spice_number(s: &str) -> Option<f64> {
    let t = s.trim();
    let bytes = t.as_bytes();
    let mut end = 0;
    // the longest prefix that parses as a float (digits, sign, dot, exponent)
    let mut best: Option<(usize, f64)> = None;
    while end < bytes.len() {
        end += 1;
        if let Ok(v) = t[..end].parse::<f64>() {
            // reject "inf"/"nan" spelled as words
            if t[..end].bytes().any(|b| b.is_ascii_digit()) {
                best = Some((end, v));
            }
        }
    }
    let (n, v) = best?;
    let rest = t[n..].to_ascii_lowercase();
    if rest.is_empty() {
        return Some(v);
    }
    if !rest.bytes().all(|b| b.is_ascii_alphabetic()) {
        return None;
    }
    let scale = if rest.starts_with("meg") {
        1e6
    } else if rest.starts_with("mil") {
        25.4e-6
    } else {
        match rest.as_bytes()[0] {
            b'f' => 1e-15,
            b'p' => 1e-12,
            b'n' => 1e-9,
            b'u' => 1e-6,
            b'm' => 1e-3,
            b'k' => 1e3,
            b'g' => 1e9,
            b't' => 1e12,
            _ => 1.0,
        }
    };
    Some(v * scale)
}

/// A line after comment stripping and continuation joining.
struct Logical {
    line: usize,
    text: String,
}

enum Item {
    Line(Logical),
    /// a `*.PININFO` comment: its line and the text after the keyword
    PinInfo(usize, String),
}

/// Strip an inline comment: `;` anywhere, or `$` preceded by white space.
fn strip_inline(s: &str) -> &str {
    let mut cut = s.len();
    if let Some(i) = s.find(';') {
        cut = cut.min(i);
    }
    let b = s.as_bytes();
    for i in 0..b.len() {
        if b[i] == b'$' && (i == 0 || b[i - 1].is_ascii_whitespace()) {
            cut = cut.min(i);
            break;
        }
    }
    &s[..cut]
}

/// Split into tokens, joining `a = b`, `a= b` and `a =b` into `a=b`.
fn tokenize(s: &str) -> Vec<String> {
    let raw: Vec<&str> = s.split_whitespace().collect();
    let mut out: Vec<String> = Vec::with_capacity(raw.len());
    let mut i = 0;
    while i < raw.len() {
        let t = raw[i];
        if t == "=" && !out.is_empty() && i + 1 < raw.len() {
            let last = out.pop().unwrap_or_default();
            out.push(format!("{last}={}", raw[i + 1]));
            i += 2;
        } else if t.starts_with('=') && !out.is_empty() {
            let last = out.pop().unwrap_or_default();
            out.push(format!("{last}{t}"));
            i += 1;
        } else if t.ends_with('=') && i + 1 < raw.len() {
            out.push(format!("{t}{}", raw[i + 1]));
            i += 2;
        } else {
            out.push(t.to_string());
            i += 1;
        }
    }
    out
}

/// `name=value` split, with both sides non-empty.
fn split_param(tok: &str) -> Option<(String, String)> {
    let (k, v) = tok.split_once('=')?;
    if k.is_empty() || v.is_empty() || v.contains('=') {
        return None;
    }
    Some((k.to_string(), v.to_string()))
}

/// Read and parse a netlist file.
pub fn parse_file(path: &Path) -> Result<Netlist> {
    let text = read_to_string(path)?;
    parse_str(path, &text)
}

/// Parse netlist text; `path` names the source in errors.
pub fn parse_str(path: &Path, text: &str) -> Result<Netlist> {
    let err = |line: usize, msg: String| Error::parse(path, line, msg);

    // Pass 1: join continuation lines; a comment line between a line and its
    // continuation does not break the continuation (as in ngspice).
    let mut items: Vec<Item> = Vec::new();
    let mut last_line: Option<usize> = None; // index into items of the open logical line
    for (i, raw) in text.lines().enumerate() {
        let n = i + 1;
        let trimmed = raw.trim_start();
        if trimmed.is_empty() {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('*') {
            let r = rest.trim_start();
            if r.len() >= 8 && r[..8].eq_ignore_ascii_case(".pininfo") {
                items.push(Item::PinInfo(n, r[8..].to_string()));
            }
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let body = strip_inline(rest);
            match last_line {
                Some(ix) => {
                    if let Item::Line(l) = &mut items[ix] {
                        l.text.push(' ');
                        l.text.push_str(body);
                    }
                }
                None => return Err(err(n, "continuation line `+` with no line to continue".into())),
            }
            continue;
        }
        let body = strip_inline(trimmed);
        if body.trim().is_empty() {
            continue;
        }
        items.push(Item::Line(Logical { line: n, text: body.to_string() }));
        last_line = Some(items.len() - 1);
    }

    // Pass 2: interpret.
    let mut subckts: BTreeMap<String, Subckt> = BTreeMap::new();
    let mut cur: Option<Subckt> = None;
    for item in items {
        match item {
            Item::PinInfo(n, body) => {
                let s = cur.as_mut().ok_or_else(|| err(n, "*.PININFO outside a .SUBCKT".into()))?;
                for tok in body.split_whitespace() {
                    let (pin, dir) = tok
                        .rsplit_once(':')
                        .ok_or_else(|| err(n, format!("*.PININFO entry `{tok}` is not pin:I|O|B")))?;
                    let d = match dir.to_ascii_uppercase().as_str() {
                        "I" => 'I',
                        "O" => 'O',
                        "B" => 'B',
                        _ => {
                            return Err(err(n, format!("*.PININFO entry `{tok}`: direction `{dir}` is not I, O or B")))
                        }
                    };
                    if pin.is_empty() {
                        return Err(err(n, format!("*.PININFO entry `{tok}` has no pin name")));
                    }
                    // A name that is not a pin is kept: the kit has such
                    // entries; `Netlist::pininfo_mismatches` lists them.
                    s.pininfo.insert(pin.to_string(), d);
                }
            }
            Item::Line(l) => {
                let toks = tokenize(&l.text);
                let Some(first) = toks.first() else { continue };
                let n = l.line;
                if first.starts_with('.') {
                    let kw = first.to_ascii_lowercase();
                    match kw.as_str() {
                        ".subckt" => {
                            if let Some(open) = &cur {
                                return Err(err(
                                    n,
                                    format!(
                                        ".SUBCKT inside .SUBCKT {} (line {}); nested subckts are not read",
                                        open.name, open.line
                                    ),
                                ));
                            }
                            let name = toks.get(1).ok_or_else(|| err(n, ".SUBCKT without a name".into()))?;
                            if name.contains('=') {
                                return Err(err(n, format!(".SUBCKT name `{name}` is a parameter")));
                            }
                            let mut pins = Vec::new();
                            let mut params = Vec::new();
                            let mut in_params = false;
                            for t in &toks[2..] {
                                if t.eq_ignore_ascii_case("params:") {
                                    in_params = true;
                                    continue;
                                }
                                if t.contains('=') {
                                    in_params = true;
                                    let p = split_param(t).ok_or_else(|| err(n, format!("garbled parameter `{t}`")))?;
                                    params.push(p);
                                } else if in_params {
                                    return Err(err(n, format!("`{t}` after the parameters of .SUBCKT {name}")));
                                } else {
                                    pins.push(t.clone());
                                }
                            }
                            cur = Some(Subckt {
                                name: name.clone(),
                                pins,
                                pininfo: BTreeMap::new(),
                                params,
                                instances: Vec::new(),
                                line: n,
                            });
                        }
                        ".ends" => {
                            let s = cur.take().ok_or_else(|| err(n, ".ENDS without an open .SUBCKT".into()))?;
                            if let Some(nm) = toks.get(1) {
                                if !nm.eq_ignore_ascii_case(&s.name) {
                                    return Err(err(
                                        n,
                                        format!(".ENDS {nm} closes .SUBCKT {} (line {})", s.name, s.line),
                                    ));
                                }
                            }
                            if toks.len() > 2 {
                                return Err(err(n, format!("unexpected `{}` after .ENDS", toks[2])));
                            }
                            let key = s.name.to_ascii_lowercase();
                            if let Some(prev) = subckts.get(&key) {
                                return Err(err(
                                    s.line,
                                    format!(".SUBCKT {} defined again (first at line {})", s.name, prev.line),
                                ));
                            }
                            subckts.insert(key, s);
                        }
                        ".end" => {
                            if let Some(s) = &cur {
                                return Err(err(n, format!(".END inside .SUBCKT {} (line {})", s.name, s.line)));
                            }
                            break;
                        }
                        _ => return Err(err(n, format!("unsupported control line `{first}`"))),
                    }
                    continue;
                }
                let letter = first.chars().next().map(|c| c.to_ascii_uppercase()).unwrap_or(' ');
                let inst = match letter {
                    'X' => parse_x(&toks, n).map_err(|m| err(n, m))?,
                    'R' => parse_r(&toks, n).map_err(|m| err(n, m))?,
                    'C' => parse_c(&toks, n).map_err(|m| err(n, m))?,
                    _ => {
                        return Err(err(
                            n,
                            format!("unknown line kind `{first}` (only .SUBCKT/.ENDS, X, R and C lines are read)"),
                        ))
                    }
                };
                let s = cur.as_mut().ok_or_else(|| err(n, format!("instance {} outside a .SUBCKT", inst.name)))?;
                if let Some(prev) = s.instances.iter().find(|i| i.name.eq_ignore_ascii_case(&inst.name)) {
                    return Err(err(
                        n,
                        format!("instance {} repeats {} (line {}) in {}", inst.name, prev.name, prev.line, s.name),
                    ));
                }
                s.instances.push(inst);
            }
        }
    }
    if let Some(s) = cur {
        return Err(err(s.line, format!(".SUBCKT {} has no .ENDS", s.name)));
    }
    Ok(Netlist { path: path.to_path_buf(), subckts })
}

/// Split an instance's tokens (after the name) into positional tokens and
/// parameters; a positional token after a parameter is an error.
type Split = (Vec<String>, Vec<(String, String)>);

fn split_positional(toks: &[String]) -> std::result::Result<Split, String> {
    let mut pos = Vec::new();
    let mut params = Vec::new();
    for t in toks {
        if t.eq_ignore_ascii_case("params:") {
            continue;
        }
        if t.contains('=') {
            params.push(split_param(t).ok_or_else(|| format!("garbled parameter `{t}`"))?);
        } else if !params.is_empty() {
            return Err(format!("`{t}` after the parameters"));
        } else {
            pos.push(t.clone());
        }
    }
    Ok((pos, params))
}

fn parse_x(toks: &[String], _line: usize) -> std::result::Result<Instance, String> {
    let name = toks[0].clone();
    if name.len() < 2 {
        return Err(format!("instance name `{name}` is only the element letter"));
    }
    let (mut pos, params) = split_positional(&toks[1..])?;
    if pos.len() < 2 {
        return Err(format!("instance {name} needs at least one node and a reference, found {}", pos.len()));
    }
    let reference = pos.pop().unwrap_or_default();
    Ok(Instance { name, nodes: pos, reference, params, line: _line })
}

fn parse_r(toks: &[String], line: usize) -> std::result::Result<Instance, String> {
    let name = toks[0].clone();
    let (pos, mut params) = split_positional(&toks[1..])?;
    if pos.len() < 2 {
        return Err(format!("resistor {name} needs two terminals"));
    }
    let nodes = pos[..2].to_vec();
    let mut reference = String::new();
    let mut value: Option<String> = None;
    for t in &pos[2..] {
        if spice_number(t).is_some() && value.is_none() && reference.is_empty() {
            value = Some(t.clone());
        } else if reference.is_empty() && spice_number(t).is_none() {
            reference = t.clone();
        } else {
            return Err(format!("resistor {name}: unexpected `{t}`"));
        }
    }
    if let Some(v) = value {
        if param_value(&params, "r").is_some() {
            return Err(format!("resistor {name} gives its value twice"));
        }
        params.insert(0, ("r".to_string(), v));
    }
    if reference.is_empty() && param_value(&params, "r").is_none() {
        return Err(format!("resistor {name} has neither a value nor a model"));
    }
    Ok(Instance { name, nodes, reference, params, line })
}

/// A capacitor line: `Cname n1 n2 value` (Magic writes `0.00102f` or `0`),
/// or `Cname n1 n2 c=value`. A model name, a value that is not a number, a
/// negative value or a value given twice is an error.
fn parse_c(toks: &[String], line: usize) -> std::result::Result<Instance, String> {
    let name = toks[0].clone();
    if name.len() < 2 {
        return Err(format!("instance name `{name}` is only the element letter"));
    }
    let (pos, mut params) = split_positional(&toks[1..])?;
    if pos.len() < 2 {
        return Err(format!("capacitor {name} needs two terminals"));
    }
    let nodes = pos[..2].to_vec();
    match pos.len() {
        2 => {}
        3 => {
            if spice_number(&pos[2]).is_none() {
                return Err(format!("capacitor {name}: `{}` is not a value (capacitor models are not read)", pos[2]));
            }
            if param_value(&params, "c").is_some() {
                return Err(format!("capacitor {name} gives its value twice"));
            }
            params.insert(0, ("c".to_string(), pos[2].clone()));
        }
        _ => return Err(format!("capacitor {name}: unexpected `{}`", pos[3])),
    }
    let v = param_value(&params, "c").ok_or_else(|| format!("capacitor {name} has no value"))?;
    let x = spice_number(v).ok_or_else(|| format!("capacitor {name}: c={v} is not a number"))?;
    if !(x >= 0.0) {
        return Err(format!("capacitor {name}: value {v} is negative"));
    }
    Ok(Instance { name, nodes, reference: String::new(), params, line })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn capacitor_lines() {
        let p = Path::new("c.sp");
        let nl = parse_str(p, ".subckt t a b\nC1 a b 0.00102f\nC2 a b 0\nC3 a b c=2p\n.ends\n").unwrap();
        let t = nl.subckt("t").unwrap();
        assert_eq!(t.instances[0].param("c"), Some("0.00102f"));
        assert_eq!(t.instances[1].param("c"), Some("0"));
        assert_eq!(t.instances[2].param("c"), Some("2p"));
        for bad in ["C1 a b cmodel", "C1 a b 1f c=2f", "C1 a b -1f", "C1 a", "C1 a b", "C1 a b 1f 2f"] {
            let text = format!(".subckt t a b\n{bad}\n.ends\n");
            assert!(parse_str(p, &text).is_err(), "{bad}");
        }
    }

    #[test]
    fn numbers() {
        assert_eq!(spice_number("5.40"), Some(5.4));
        assert_eq!(spice_number("280e-3"), Some(0.28));
        assert_eq!(spice_number("90E+12"), Some(90e12));
        assert_eq!(spice_number("1k"), Some(1e3));
        assert_eq!(spice_number("2meg"), Some(2e6));
        assert!((spice_number("3u").unwrap_or(0.0) - 3e-6).abs() < 1e-18);
        assert_eq!(spice_number("nw"), None);
        assert_eq!(spice_number("5.4x3"), None);
        assert_eq!(spice_number(""), None);
    }

    #[test]
    fn tokens() {
        assert_eq!(tokenize("a = 1 b= 2 c =3 d=4"), vec!["a=1", "b=2", "c=3", "d=4"]);
    }
}
