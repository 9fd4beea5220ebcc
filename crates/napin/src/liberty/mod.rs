//! Liberty: read the kit header and tables, write napin libraries.
//!
//! - `ast`: a generic Liberty parser and printer;
//! - `header`: the kit header (units, thresholds, derate, nominal values,
//!   voltage_map) as `model::LibHeader`, SI units;
//! - `kit`: cells, pins, pin capacitances, timing groups and tables of a
//!   kit Liberty, SI units, for comparison and interface facts;
//! - `limits`: each pin's `max_capacitance` and `max_transition` from
//!   napin's own tables;
//! - `write`: napin's cells as a library in the kit header's units;
//! - `merge`: several written libraries as one.
pub mod ast;
pub mod header;
pub mod kit;
pub mod limits;
pub mod merge;
pub mod write;

pub use ast::{parse_file, parse_str, Attr, AttrValue, Group, Source};
pub use header::read_header;
pub use kit::{KitLib, KitPinCaps, KitPinLimits};
pub use limits::{apply_limits, pin_limits, PinLimits};
pub use merge::merge_libraries;
pub use write::{write_library, LibraryOut};
