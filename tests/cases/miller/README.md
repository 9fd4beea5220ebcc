# Miller test circuit

`inverter.sp` is written for napin's tests (not taken from elsewhere): a
sky130 inverter with an explicit 20 fF gate-drain capacitor. The test
`crates/napin/tests/miller_inverter.rs` measures the input's capacitance
with napin's sequence decks (`measure::capacitance`), switching and with
the output held, and requires switching above held on both edges and a
Miller part of the order of the capacitor.

`inverter_skewed.sp`, likewise written for napin's tests: the same inverter
with a strong nfet (W=4) and a weak pfet (W=0.42), so that its output falls
while a rising input is inside the 20-80 % window and rises only after a
falling input has left it. The test requires a Miller part of 1.5 to 2.5
times the capacitor on the rising edge and near zero (within a quarter of
it) on the falling edge, with the pin starting low and starting high: an
edge swapped or named by its order in the deck fails.
