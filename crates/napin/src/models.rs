//! A one-section copy of the kit's combined model library, made at run time
//! in the work folder (never in the repository), so that ngspice reads the
//! files of one model section only.
use crate::error::{Error, Result};
use std::path::{Path, PathBuf};

/// The kit's combined library: `<kit>/libs.tech/combined/sky130.lib.spice`.
pub fn combined_lib() -> Result<PathBuf> {
    Ok(crate::env::kit_root()?.join("libs.tech/combined/sky130.lib.spice"))
}

/// Write the lines of section `section` of `lib` (between `.lib <section>`
/// and `.endl <section>`) to `<work>/models/<section>.spice`, with every
/// `.include` made absolute. A missing section is an error.
pub fn one_section_copy(lib: &Path, section: &str, work: &Path) -> Result<PathBuf> {
    let text = crate::error::read_to_string(lib)?;
    let base = lib.parent().unwrap_or(Path::new("."));
    let mut out = format!("* napin: section `{section}` of {}, includes made absolute\n", lib.display());
    let mut inside = false;
    let mut found = false;
    for (i, line) in text.lines().enumerate() {
        let t = line.trim();
        let low = t.to_ascii_lowercase();
        let words: Vec<&str> = low.split_whitespace().collect();
        if words.len() == 2 && words[0] == ".lib" && words[1] == section.to_ascii_lowercase() {
            if found {
                return Err(Error::parse(lib, i + 1, format!("section `{section}` appears twice")));
            }
            inside = true;
            found = true;
            continue;
        }
        if inside && words.len() >= 1 && words[0] == ".endl" {
            inside = false;
            continue;
        }
        if !inside {
            continue;
        }
        if low.starts_with(".include") {
            let rel = t[8..].trim().trim_matches('"').trim_matches('\'');
            let abs = base.join(rel);
            if !abs.exists() {
                return Err(Error::parse(lib, i + 1, format!("included file {} does not exist", abs.display())));
            }
            out.push_str(&format!(".include \"{}\"\n", abs.display()));
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    if !found {
        return Err(Error::Kit(format!("{}: no section `.lib {section}`", lib.display())));
    }
    if inside {
        return Err(Error::Kit(format!("{}: section `{section}` has no `.endl`", lib.display())));
    }
    let path = work.join("models").join(format!("{section}.spice"));
    crate::error::write(&path, &out)?;
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn tt_section_of_the_kit() {
        let d = std::env::temp_dir().join(format!("napin-models-test-{}", std::process::id()));
        let p = one_section_copy(&combined_lib().unwrap(), "tt", &d).unwrap();
        let t = std::fs::read_to_string(&p).unwrap();
        assert!(t.contains("parameters_fet_tt.spice"));
        assert!(!t.contains("parameters_fet_ss.spice"));
        assert!(t.lines().filter(|l| l.starts_with(".include")).all(|l| l.contains("\"/")));
        std::fs::remove_dir_all(&d).ok();
    }
    #[test]
    fn missing_section_fails() {
        let d = std::env::temp_dir().join(format!("napin-models-test2-{}", std::process::id()));
        assert!(one_section_copy(&combined_lib().unwrap(), "nokit", &d).is_err());
        std::fs::remove_dir_all(&d).ok();
    }
}
