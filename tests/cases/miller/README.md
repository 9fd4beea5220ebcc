# Miller test circuit

`inverter.sp` is written for napin's tests (not taken from elsewhere): a
sky130 inverter with an explicit 20 fF gate-drain capacitor. The test
`crates/napin/tests/miller_inverter.rs` measures the input's capacitance
with napin's sequence decks (`measure::capacitance`), switching and with
the output held, and requires switching above held on both edges and a
Miller part of the order of the capacitor.
