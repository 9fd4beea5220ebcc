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
    let mut text = format!("/*\n * Merged by napin from: {}\n */\n", sources.join(", ").replace("*/", "* /"));
    text.push_str(&out.to_text());
    Ok(text)
}
