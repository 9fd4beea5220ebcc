//! What napin reads from its surroundings, each read once per process and
//! used by every subcommand: the kit (`PDK_ROOT`, and `PDK` naming the kit
//! under it, default `sky130A`) and the project folder (the nearest folder
//! at or above the current one that holds `config/pads/`).
//!
//! Nothing here falls back to the path the binary was compiled at: a
//! binary copied elsewhere, or run from another project, reads and writes
//! that project.
use crate::error::{Error, Result};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

/// Every environment variable napin reads, with what it does; the usage
/// text prints this list.
pub const VARIABLES: &[(&str, &str)] = &[
    ("PDK_ROOT", "folder holding the kits (required), e.g. /opt/pdk"),
    ("PDK", "kit under PDK_ROOT (default sky130A)"),
    ("NAPIN_WORK", "ngspice work folder and result cache (default <project>/build/work; --work overrides)"),
    ("NAPIN_JOBS", "ngspice processes at once (default: the core count)"),
    ("NAPIN_NGSPICE", "ngspice program (default ngspice)"),
    ("NAPIN_MAGIC", "Magic program (default magic)"),
    ("NAPIN_TEMPLATES", "deck template folder (default <project>/templates)"),
    ("NAPIN_EXTRACT_WORK", "work folder of the extraction test (tests only)"),
];

/// The kit napin reads.
#[derive(Debug, Clone)]
pub struct KitEnv {
    pub pdk_root: PathBuf,
    pub pdk: String,
    /// `<pdk_root>/<pdk>`
    pub root: PathBuf,
}

/// The default kit name under `PDK_ROOT`.
pub const DEFAULT_PDK: &str = "sky130A";

impl KitEnv {
    /// The kit `<pdk_root>/<pdk>`; it must hold `libs.ref/sky130_fd_io`.
    /// The error lists the kits found under `pdk_root`.
    pub fn new(pdk_root: &Path, pdk: &str) -> Result<KitEnv> {
        let root = pdk_root.join(pdk);
        if !root.join("libs.ref/sky130_fd_io").is_dir() {
            let mut known: Vec<String> = std::fs::read_dir(pdk_root)
                .map(|rd| {
                    rd.filter_map(|e| e.ok())
                        .filter(|e| e.path().join("libs.ref/sky130_fd_io").is_dir())
                        .map(|e| e.file_name().to_string_lossy().into_owned())
                        .collect()
                })
                .unwrap_or_default();
            known.sort();
            return Err(Error::Kit(format!(
                "kit `{pdk}` (PDK) does not exist under PDK_ROOT={}: {} holds no libs.ref/sky130_fd_io; kits there: {}",
                pdk_root.display(),
                root.display(),
                if known.is_empty() { "none".to_string() } else { known.join(", ") }
            )));
        }
        Ok(KitEnv { pdk_root: pdk_root.to_path_buf(), pdk: pdk.to_string(), root })
    }

    /// From `PDK_ROOT` (required) and `PDK` (default `sky130A`).
    pub fn from_env() -> Result<KitEnv> {
        let pdk_root = std::env::var_os("PDK_ROOT").filter(|v| !v.is_empty()).ok_or_else(|| Error::Kit("PDK_ROOT is not set: it must name the folder holding the kits (e.g. /opt/pdk)".into()))?;
        let pdk = std::env::var("PDK").ok().filter(|v| !v.is_empty()).unwrap_or_else(|| DEFAULT_PDK.to_string());
        KitEnv::new(Path::new(&pdk_root), &pdk)
    }
}

static KIT: OnceLock<std::result::Result<KitEnv, String>> = OnceLock::new();

/// The kit, read from the environment at the first call and the same for
/// the rest of the process.
pub fn kit() -> Result<&'static KitEnv> {
    KIT.get_or_init(|| {
        KitEnv::from_env().map_err(|e| match e {
            Error::Kit(m) => m,
            other => other.to_string(),
        })
    })
    .as_ref()
    .map_err(|m| Error::Kit(m.clone()))
}

/// `<PDK_ROOT>/<PDK>`.
pub fn kit_root() -> Result<PathBuf> {
    Ok(kit()?.root.clone())
}

/// The nearest folder at or above `start` holding `config/pads/`.
pub fn find_project(start: &Path) -> Result<PathBuf> {
    let mut d = Some(start);
    while let Some(p) = d {
        if p.join("config/pads").is_dir() {
            return Ok(p.to_path_buf());
        }
        d = p.parent();
    }
    Err(Error::Tool {
        tool: "napin".into(),
        msg: format!("{} is not inside a napin project: no folder at or above it holds config/pads/", start.display()),
    })
}

static PROJECT: OnceLock<std::result::Result<PathBuf, String>> = OnceLock::new();

/// The project folder, found from the current folder at the first call.
pub fn project() -> Result<PathBuf> {
    PROJECT
        .get_or_init(|| {
            let cwd = std::env::current_dir().map_err(|e| format!("cannot read the current folder: {e}"))?;
            let cwd = std::fs::canonicalize(&cwd).unwrap_or(cwd);
            find_project(&cwd).map_err(|e| match e {
                Error::Tool { msg, .. } => msg,
                other => other.to_string(),
            })
        })
        .clone()
        .map_err(|msg| Error::Tool { tool: "napin".into(), msg })
}

/// The usage's list of environment variables.
pub fn variables_help() -> String {
    let mut s = String::from("Environment variables:\n");
    for (k, v) in VARIABLES {
        s.push_str(&format!("  {k:<20} {v}\n"));
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn nokit_lists_the_kits_found() {
        let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"));
        let e = KitEnv::new(&root, "nokit").unwrap_err().to_string();
        assert!(e.contains("nokit") && e.contains("does not exist") && e.contains("sky130A"), "{e}");
    }
    #[test]
    fn project_is_found_from_a_subfolder() {
        let here = Path::new(env!("CARGO_MANIFEST_DIR"));
        let p = find_project(here).unwrap();
        assert!(p.join("config/pads").is_dir());
        assert!(find_project(Path::new("/")).is_err());
    }
}
