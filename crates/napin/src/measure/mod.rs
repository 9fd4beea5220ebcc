//! Measurements, one module each: pin capacitance by charge, arc delay
//! and transition, and the driver's DC output levels.
pub mod capacitance;
pub mod output_voltage;
pub mod timing;
