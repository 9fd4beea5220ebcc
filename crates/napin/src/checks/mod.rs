//! Checks that run outside tools on what napin wrote: OpenSTA (`sta`),
//! Yosys (`yosys`) and Icarus Verilog (`icarus`).
//!
//! Each tool runs through `Tools::run`: `std::process::Command` with a
//! bounded wait, its stdout and stderr saved whole in the run folder next
//! to the result. A tool that is missing, exits non-zero, is killed at its
//! time limit or prints something the check cannot parse is an error: no
//! check passes, returns zero or is skipped because it could not run.
pub mod icarus;
pub mod sta;
pub mod yosys;

use crate::error::{Error, Result};
use std::ffi::OsString;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
use std::time::{Duration, Instant};

/// How the checks start their tools.
#[derive(Debug, Clone)]
pub struct Tools {
    /// `PATH` given to each tool (and used to find it); `None` keeps this
    /// process's `PATH`.
    pub path: Option<OsString>,
    /// wall-clock limit for one tool run
    pub timeout: Duration,
}

impl Default for Tools {
    fn default() -> Self {
        Tools { path: None, timeout: Duration::from_secs(300) }
    }
}

/// One finished tool run.
#[derive(Debug, Clone)]
pub struct ToolRun {
    pub tool: String,
    pub status: ExitStatus,
    pub stdout: String,
    pub stderr: String,
    /// where stdout and stderr were saved
    pub stdout_path: PathBuf,
    pub stderr_path: PathBuf,
}

impl ToolRun {
    /// stdout then stderr, as one text for scanning and reports
    pub fn all_output(&self) -> String {
        format!("{}{}", self.stdout, self.stderr)
    }

    /// An error unless the tool exited with status 0.
    pub fn require_success(&self) -> Result<()> {
        if self.status.success() {
            Ok(())
        } else {
            Err(Error::Tool {
                tool: self.tool.clone(),
                msg: format!("exited with {} (output: {}, {})", self.status, self.stdout_path.display(), self.stderr_path.display()),
            })
        }
    }
}

impl Tools {
    /// Run `program args` in `dir` with the extra environment `env`, saving
    /// its output as `<dir>/<label>.stdout` and `<dir>/<label>.stderr`.
    /// `TMPDIR=/tmp` and `TERM=dumb` are always set: the project's
    /// instructions note that ABC inside Yosys can hang when TERM is unset
    /// or TMPDIR is long (not seen in the runs made here).
    pub fn run(&self, program: &str, args: &[&str], dir: &Path, env: &[(&str, &str)], label: &str) -> Result<ToolRun> {
        std::fs::create_dir_all(dir).map_err(|e| Error::io(dir, e))?;
        let stdout_path = dir.join(format!("{label}.stdout"));
        let stderr_path = dir.join(format!("{label}.stderr"));
        let out = File::create(&stdout_path).map_err(|e| Error::io(&stdout_path, e))?;
        let err = File::create(&stderr_path).map_err(|e| Error::io(&stderr_path, e))?;
        let mut cmd = Command::new(program);
        cmd.args(args)
            .current_dir(dir)
            .stdin(Stdio::null())
            .stdout(Stdio::from(out))
            .stderr(Stdio::from(err))
            .env("TMPDIR", "/tmp")
            .env("TERM", "dumb");
        if let Some(p) = &self.path {
            cmd.env("PATH", p);
        }
        for (k, v) in env {
            cmd.env(k, v);
        }
        let mut child = cmd.spawn().map_err(|e| Error::Tool {
            tool: program.into(),
            msg: if e.kind() == std::io::ErrorKind::NotFound {
                format!("not found on PATH ({})", self.path_text())
            } else {
                format!("cannot start: {e}")
            },
        })?;
        let start = Instant::now();
        let status = loop {
            match child.try_wait() {
                Ok(Some(s)) => break s,
                Ok(None) => {
                    if start.elapsed() > self.timeout {
                        let _ = child.kill();
                        let _ = child.wait();
                        return Err(Error::Tool {
                            tool: program.into(),
                            msg: format!(
                                "killed after the time limit of {:?} (output so far: {})",
                                self.timeout,
                                stdout_path.display()
                            ),
                        });
                    }
                    std::thread::sleep(Duration::from_millis(20));
                }
                Err(e) => return Err(Error::Tool { tool: program.into(), msg: format!("cannot wait: {e}") }),
            }
        };
        let stdout = read_lossy(&stdout_path)?;
        let stderr = read_lossy(&stderr_path)?;
        Ok(ToolRun { tool: program.into(), status, stdout, stderr, stdout_path, stderr_path })
    }

    fn path_text(&self) -> String {
        match &self.path {
            Some(p) => format!("PATH given: `{}`", p.to_string_lossy()),
            None => format!("PATH: `{}`", std::env::var("PATH").unwrap_or_default()),
        }
    }
}

fn read_lossy(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).map_err(|e| Error::io(path, e))?;
    Ok(String::from_utf8_lossy(&bytes).into_owned())
}

/// Files of the kit the checks read, under `$PDK_ROOT/<pdk>`.
#[derive(Debug, Clone)]
pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    /// The kit every subcommand uses ([`crate::env::kit`]: `$PDK_ROOT/$PDK`).
    pub fn from_env() -> Result<Kit> {
        Ok(Kit { root: crate::env::kit_root()? })
    }

    /// `<pdk_root>/<pdk>`, which must exist.
    pub fn new(pdk_root: &Path, pdk: &str) -> Result<Kit> {
        let root = pdk_root.join(pdk);
        if !root.is_dir() {
            return Err(Error::Kit(format!("kit `{pdk}` not found: {} is not a folder", root.display())));
        }
        Ok(Kit { root })
    }

    /// The sky130_fd_sc_hd Liberty at tt, 25 C, 1.80 V.
    pub fn hd_tt_liberty(&self) -> Result<PathBuf> {
        self.file("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    }

    fn file(&self, rel: &str) -> Result<PathBuf> {
        let p = self.root.join(rel);
        if p.is_file() {
            Ok(p)
        } else {
            Err(Error::Kit(format!("{} is missing", p.display())))
        }
    }
}

/// An input file a check needs: it must exist and be a file.
pub(crate) fn require_file(check: &str, what: &str, p: &Path) -> Result<()> {
    if p.is_file() {
        Ok(())
    } else {
        Err(Error::Check { check: check.into(), msg: format!("{what} {} does not exist", p.display()) })
    }
}

/// A path as UTF-8 text for a tool's command line or environment.
pub(crate) fn path_str<'a>(check: &str, p: &'a Path) -> Result<&'a str> {
    let s = p.to_str().ok_or_else(|| Error::Check { check: check.into(), msg: format!("path {} is not UTF-8", p.display()) })?;
    if s.contains('\n') {
        return Err(Error::Check { check: check.into(), msg: format!("path {s:?} holds a newline") });
    }
    Ok(s)
}

/// Lines of a tool's output that are errors or warnings: lines starting
/// (after blanks) with `Error` or `Warning` (OpenSTA: `Warning 191: ...`,
/// `Error: ...`), and any line holding `ERROR:` or `Warning:` (Yosys, ABC).
pub fn problem_lines(text: &str) -> Vec<String> {
    text.lines()
        .filter(|l| {
            let t = l.trim_start();
            t.starts_with("Error")
                || t.starts_with("Warning")
                || t.starts_with("ERROR")
                || t.starts_with("WARNING")
                || l.contains("ERROR:")
                || l.contains("Warning:")
                || l.contains("Error:")
        })
        .map(|l| l.to_string())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn problem_lines_catch_sta_yosys_and_abc_forms() {
        let text = "ok\nWarning 191: x.sdf line 14, IOPATH not found.\nError: 164 a.lib line 3, syntax error\n\
                    ABC: Warning: The network is combinational.\nERROR: Module `x' not found\nfine Warnings count 0\n";
        let p = problem_lines(text);
        assert_eq!(p.len(), 4, "{p:?}");
    }

    #[test]
    fn a_missing_program_is_an_error() {
        let dir = std::env::temp_dir().join(format!("napin-tools-missing-{}", std::process::id()));
        let empty = dir.join("empty-bin");
        std::fs::create_dir_all(&empty).unwrap();
        let t = Tools { path: Some(empty.clone().into_os_string()), timeout: Duration::from_secs(5) };
        let e = t.run("sta", &["-version"], &dir, &[], "sta").unwrap_err();
        assert!(e.to_string().contains("not found"), "{e}");
    }

    #[test]
    fn a_tool_past_its_time_limit_is_an_error() {
        let dir = std::env::temp_dir().join(format!("napin-tools-timeout-{}", std::process::id()));
        let t = Tools { path: None, timeout: Duration::from_millis(200) };
        let e = t.run("sleep", &["5"], &dir, &[], "sleep").unwrap_err();
        assert!(e.to_string().contains("time limit"), "{e}");
    }

    #[test]
    fn a_wrong_kit_name_is_an_error() {
        assert!(Kit::new(Path::new("/opt/pdk"), "nokit").is_err());
    }
}
