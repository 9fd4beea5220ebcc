//! napin: pad datasheets and pin models for sky130_fd_io.
//!
//! Stages, one module each: `extract` (Magic extraction of the kit's
//! layout, for the `extracted` netlist class) and `netlist` (read and
//! flatten the kit's netlist or the extraction, the extraction's fix-ups,
//! first-stage devices) -> `deck`, `models` and `runner` (ngspice) ->
//! `measure` (capacitance, delay, transition) -> `liberty`, `verilog`,
//! `sdf`, `datasheet` (writers) -> `verify` (the judging of the independent reference's runs, kit
//! comparison, the released library) with `reference` (the independent
//! reference's own decks) and `checks` (OpenSTA, Yosys, Icarus) -> `unmet`
//! (what is not yet built or met). Around them: `env` (the kit and the
//! project folder, read once), `corner` (corners as checked records),
//! `cache` (the ngspice result cache, each entry checked on reading) and
//! `cli` (the command line).
pub mod cache;
pub mod checks;
pub mod cli;
pub mod condition;
pub mod config;
pub mod corner;
pub mod datasheet;
pub mod deck;
pub mod env;
pub mod error;
pub mod extract;
pub mod findings;
pub mod flow;
pub mod liberty;
pub mod measure;
pub mod model;
pub mod models;
pub mod netlist;
pub mod reference;
pub mod report;
pub mod runner;
pub mod sdf;
pub mod setup;
pub mod table;
pub mod tools;
pub mod unmet;
pub mod verify;
pub mod verilog;

pub use error::{Error, Result};
