//! The kit netlist reader.
