//! Checks of measured values: against independent ngspice runs on the
//! kit's own netlist, and against the kit's shipped tables.
pub mod gate;
pub mod independent;
pub mod kit;
pub mod expected;
pub mod readback;
