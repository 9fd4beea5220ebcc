//! Merge libraries written by napin (one cell or more each) into one.
use super::ast::{parse_file, AttrValue, Group};
use crate::error::{Error, Result};
use std::path::{Path, PathBuf};

fn fmt_values(v: &[&AttrValue]) -> String {
    if v.is_empty() {
        return "(absent)".into();
    }
    v.iter()
        .map(|a| match a {
            AttrValue::Simple(s) => format!("`{s}`"),
            AttrValue::Complex(c) => format!("`({})`", c.join(", ")),
        })
        .collect::<Vec<_>>()
        .join(" ")
}

/// The first library-level attribute (in `a`'s order, then `b`'s) whose
/// values differ between the two libraries.
fn first_header_difference(a: &Group, b: &Group) -> Option<(String, String, String)> {
    let mut names: Vec<&str> = Vec::new();
    for at in a.attrs.iter().chain(&b.attrs) {
        if !names.contains(&at.name.as_str()) {
            names.push(&at.name);
        }
    }
    for n in names {
        let va: Vec<&AttrValue> = a.attrs_named(n).map(|x| &x.value).collect();
        let vb: Vec<&AttrValue> = b.attrs_named(n).map(|x| &x.value).collect();
        if va != vb {
            return Some((n.to_string(), fmt_values(&va), fmt_values(&vb)));
        }
    }
    None
}

fn file_name(p: &Path) -> String {
    p.file_name()
        .map(|s| s.to_string_lossy().into_owned())
        .unwrap_or_else(|| p.display().to_string())
}

/// The corner and netlist class a library written by napin names, each
/// `None` where it names none: from its library name
/// `..._<corner>__<class>` (the class `plain` or `extracted`, optionally
/// followed by `_candidate` or `_caps`), else from its header comment's
/// "at <corner>, netlist class `<class>`".
pub fn corner_and_class(library: &str, text: &str) -> (Option<String>, Option<String>) {
    let parts: Vec<&str> = library.split("__").collect();
    if parts.len() >= 3 {
        let last = parts[parts.len() - 1];
        let class = last.strip_suffix("_candidate").or_else(|| last.strip_suffix("_caps")).unwrap_or(last);
        if class == "plain" || class == "extracted" {
            return (Some(parts[parts.len() - 2].to_string()), Some(class.to_string()));
        }
    }
    // the header comment, a `/* ... */` block before the library group
    let t = text.trim_start();
    let head = match t.strip_prefix("/*") {
        Some(rest) => &rest[..rest.find("*/").unwrap_or(0)],
        None => "",
    };
    let Some(k) = head.find("netlist class `") else { return (None, None) };
    let rest = &head[k + "netlist class `".len()..];
    let class = rest.split('`').next().filter(|c| *c == "plain" || *c == "extracted").map(str::to_string);
    let corner = head[..k].trim_end().strip_suffix(',').and_then(|b| b.rsplit(" at ").next()).map(|c| c.trim().to_string()).filter(|c| !c.is_empty() && !c.contains(char::is_whitespace));
    (corner, class)
}

/// Libraries of different netlist classes or corners are not merged: the
/// first pair that differs is an error naming both files and both values.
fn check_same_class_and_corner(paths: &[PathBuf], libs: &[Group]) -> Result<Vec<(Option<String>, Option<String>)>> {
    let mut seen: Vec<(Option<String>, Option<String>)> = Vec::new();
    for (l, p) in libs.iter().zip(paths) {
        let text = std::fs::read_to_string(p).map_err(|e| Error::io(p, e))?;
        seen.push(corner_and_class(l.name().unwrap_or(""), &text));
    }
    for (what, plural, get) in [("netlist class", "netlist classes", 1usize), ("corner", "corners", 0usize)] {
        let val = |i: usize| if get == 1 { seen[i].1.clone() } else { seen[i].0.clone() };
        for i in 0..seen.len() {
            for j in i + 1..seen.len() {
                if let (Some(a), Some(b)) = (val(i), val(j)) {
                    if a != b {
                        return Err(Error::Check {
                            check: "liberty merge".into(),
                            msg: format!("{} is of {what} `{a}` but {} is of {what} `{b}`: libraries of different {plural} are not merged", paths[i].display(), paths[j].display()),
                        });
                    }
                }
            }
        }
    }
    Ok(seen)
}

/// Parse each library, require identical library-level attributes (the
/// first difference is an error naming the attribute and both files),
/// require identical library-level groups (templates, types, operating
/// conditions) where two files give the same one, and return one library
/// named `name` holding every cell. A cell name given twice is an error
/// naming both files.
pub fn merge_libraries(paths: &[PathBuf], name: &str) -> Result<String> {
    if paths.is_empty() {
        return Err(Error::Check {
            check: "liberty merge".into(),
            msg: "no libraries to merge".into(),
        });
    }
    if name.trim().is_empty() || name.contains('"') {
        return Err(Error::Check {
            check: "liberty merge".into(),
            msg: format!("`{name}` is not a library name"),
        });
    }
    let libs: Vec<Group> = paths.iter().map(|p| parse_file(p)).collect::<Result<_>>()?;
    for (l, p) in libs.iter().zip(paths) {
        if l.kind != "library" {
            return Err(Error::parse(p, l.line, format!("top-level group is `{}`, not `library`", l.kind)));
        }
        // a library with no cell is valid (a released library whose every
        // cell was left out whole) and adds nothing
    }
    let named = check_same_class_and_corner(paths, &libs)?;
    let corner = named.iter().find_map(|n| n.0.clone());
    let class = named.iter().find_map(|n| n.1.clone());
    let first = &libs[0];
    for (l, p) in libs.iter().zip(paths).skip(1) {
        if let Some((attr, va, vb)) = first_header_difference(first, l) {
            return Err(Error::Attr {
                path: p.clone(),
                attr,
                msg: format!("header differs: {va} in {} but {vb} in {}", paths[0].display(), p.display()),
            });
        }
    }

    // library-level items in output order: the first file's, with other
    // files' extra groups after its last non-cell group and their cells
    // after its last cell
    let mut items: Vec<(usize, bool)> = Vec::new(); // (index, is_group) into the output vectors
    let mut out = Group::new("library", vec![name.to_string()], 1, first.src.clone());
    out.attrs = first.attrs.clone();
    out.groups = first.groups.clone();
    let mut order: Vec<(usize, u8, usize)> = Vec::new();
    order.extend(out.attrs.iter().enumerate().map(|(i, a)| (a.line, 0, i)));
    order.extend(out.groups.iter().enumerate().map(|(i, g)| (g.line, 1, i)));
    order.sort();
    items.extend(order.iter().map(|&(_, k, i)| (i, k == 1)));

    let mut cell_from: Vec<(String, PathBuf)> = first
        .groups_of("cell")
        .filter_map(|c| c.name().map(|n| (n.to_string(), paths[0].clone())))
        .collect();
    let mut seen_dup = |n: &str, p: &Path| -> Result<()> {
        if let Some((_, q)) = cell_from.iter().find(|(m, _)| m == n) {
            return Err(Error::Check {
                check: "liberty merge".into(),
                msg: format!("cell `{n}` is in both {} and {}", q.display(), p.display()),
            });
        }
        cell_from.push((n.to_string(), p.to_path_buf()));
        Ok(())
    };
    // duplicates within the first file
    {
        let names: Vec<&str> = first.groups_of("cell").filter_map(|c| c.name()).collect();
        for (i, n) in names.iter().enumerate() {
            if names[..i].contains(n) {
                return Err(Error::Check {
                    check: "liberty merge".into(),
                    msg: format!("cell `{n}` is given twice in {}", paths[0].display()),
                });
            }
        }
    }
    for (l, p) in libs.iter().zip(paths).skip(1) {
        for g in &l.groups {
            if g.kind == "cell" {
                let n = g.name().ok_or_else(|| Error::parse(p, g.line, "cell without a name"))?;
                seen_dup(n, p)?;
                out.groups.push(g.clone());
                let idx = out.groups.len() - 1;
                let pos = items
                    .iter()
                    .rposition(|&(i, is_g)| is_g && out.groups[i].kind == "cell")
                    .map(|k| k + 1)
                    .unwrap_or(items.len());
                items.insert(pos, (idx, true));
            } else if let Some(h) = out.groups.iter().find(|h| h.kind == g.kind && h.args == g.args) {
                if !h.content_eq(g) {
                    return Err(Error::Check {
                        check: "liberty merge".into(),
                        msg: format!(
                            "`{}` differs between {} and {} (line {})",
                            g.describe_short(),
                            paths[0].display(),
                            p.display(),
                            g.line
                        ),
                    });
                }
            } else {
                out.groups.push(g.clone());
                let idx = out.groups.len() - 1;
                let pos = items
                    .iter()
                    .rposition(|&(i, is_g)| is_g && out.groups[i].kind != "cell")
                    .map(|k| k + 1)
                    .unwrap_or(0);
                items.insert(pos, (idx, true));
            }
        }
    }
    // renumber the library-level items so that `to_text` prints them in this order
    for (seq, &(i, is_g)) in items.iter().enumerate() {
        if is_g {
            out.groups[i].line = seq + 1;
        } else {
            out.attrs[i].line = seq + 1;
        }
    }
    let sources: Vec<String> = paths.iter().map(|p| file_name(p)).collect();
    let mut text = format!("/*\n * Merged by napin from: {}\n", sources.join(", ").replace("*/", "* /"));
    // the parts' corner and class, as a library written by napin states them
    match (&corner, &class) {
        (Some(c), Some(k)) => text.push_str(&format!(" * the parts' corner and class: at {c}, netlist class `{k}`\n")),
        (None, Some(k)) => text.push_str(&format!(" * the parts' class: netlist class `{k}`\n")),
        _ => {}
    }
    text.push_str(" */\n");
    text.push_str(&out.to_text());
    Ok(text)
}
