//! One error type for the crate. Data problems (a file, a run, a parse)
//! return `Result`; caller mistakes panic. Every variant names the file,
//! deck or tool it is about.
use std::path::PathBuf;

#[derive(Debug, thiserror::Error)]
pub enum Error {
    #[error("{path}: cannot read: {source}")]
    Io { path: PathBuf, source: std::io::Error },
    #[error("{path}:{line}: {msg}")]
    Parse { path: PathBuf, line: usize, msg: String },
    #[error("{path}: attribute `{attr}`: {msg}")]
    Attr { path: PathBuf, attr: String, msg: String },
    #[error("kit: {0}")]
    Kit(String),
    #[error("deck {deck}: {msg} (log: {log})")]
    Run { deck: String, log: PathBuf, msg: String },
    #[error("tool `{tool}`: {msg}")]
    Tool { tool: String, msg: String },
    #[error("table: {0}")]
    Table(String),
    #[error("config {path}: {msg}")]
    Config { path: PathBuf, msg: String },
    #[error("check {check}: {msg}")]
    Check { check: String, msg: String },
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn io(path: impl Into<PathBuf>, source: std::io::Error) -> Self {
        Error::Io { path: path.into(), source }
    }
    pub fn parse(path: impl Into<PathBuf>, line: usize, msg: impl Into<String>) -> Self {
        Error::Parse { path: path.into(), line, msg: msg.into() }
    }
}

/// Read a whole file, naming it on failure.
pub fn read_to_string(path: &std::path::Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|e| Error::io(path, e))
}

/// Write a whole file (creating parent folders), naming it on failure.
pub fn write(path: &std::path::Path, text: &str) -> Result<()> {
    if let Some(p) = path.parent() {
        std::fs::create_dir_all(p).map_err(|e| Error::io(p, e))?;
    }
    std::fs::write(path, text).map_err(|e| Error::io(path, e))
}

/// Read a JSON file napin wrote, naming it (and the line) on failure.
pub fn read_json<T: serde::de::DeserializeOwned>(path: &std::path::Path) -> Result<T> {
    let text = read_to_string(path)?;
    serde_json::from_str(&text).map_err(|e| Error::parse(path, e.line(), e.to_string()))
}

/// Write `v` as pretty JSON (creating parent folders).
pub fn write_json<T: serde::Serialize>(path: &std::path::Path, v: &T) -> Result<()> {
    let text = serde_json::to_string_pretty(v).map_err(|e| Error::Tool { tool: "serde_json".into(), msg: format!("{}: {e}", path.display()) })?;
    write(path, &text)
}
