//! Measurements, one module each: pin capacitance by charge, and arc delay
//! and transition.
pub mod capacitance;
pub mod timing;
