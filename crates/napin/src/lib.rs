//! napin: pad datasheets and pin models for sky130_fd_io.
//!
//! Stages, one module each: `netlist` (read and flatten the kit's netlist,
//! find first-stage devices) -> `decks` and `runner` (ngspice) ->
//! `measure` (capacitance, delay, transition) -> `liberty`, `verilog`,
//! `sdf` (writers) -> `checks` (OpenSTA, Yosys, Icarus, independent
//! ngspice runs, kit comparison) and `unmet` (what is not yet built or met).
pub mod error;
pub mod model;
pub mod table;
pub mod liberty;
pub mod netlist;
pub mod cli;

pub use error::{Error, Result};
