//! The kit netlist reader: parse the sky130_fd_io SPICE netlist
//! ([`parse_file`]), flatten one pad to sky130_fd_pr devices with the
//! declared substitutions ([`load_substitutions`], [`flatten`]), write the
//! flat pad as one ngspice subckt ([`write_flat_subckt`]) and find the
//! first-stage devices on a pin ([`first_stage`]).
pub mod fixup;
pub mod flatten;
pub mod parse;
pub mod stage;
pub mod subst;
pub mod write;

pub use flatten::{flatten, is_pr_res_model, pr_device, Device, DeviceKind, Flat, SEP};
pub use parse::{parse_file, parse_str, spice_number, Instance, Netlist, PinInfoMismatch, Subckt};
pub use stage::{all_nets, describe, first_stage, first_stage_depth, held_nets, FirstStage, RES_DEPTH};
pub use subst::{load_substitutions, AppliedSubstitution, Substitution};
pub use write::write_flat_subckt;
