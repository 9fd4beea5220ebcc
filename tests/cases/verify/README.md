Test inputs written for napin's tests (not taken from the kit):

- `kit_small.lib`: a small library in the kit Liberty's form, made-up
  numbers, 3x3 tables of z = k (1 + 0.3 x + 0.08 y + 0.05 x y) in ns with
  x in ns and y in pF (k = 1, 0.5, 1.2, 0.4 for cell_rise, rise_transition,
  cell_fall, fall_transition); generated once by a Python one-off, kept as
  written.
- `expected_misses_*.toml`: lists of expected kit misses in the form of
  `tests/cases/expected_kit_misses.toml`, for
  `crates/napin/tests/verify_expected.rs`: one well-formed list over two
  classes, an empty list, and one file per way a list can be wrong (a bad
  class, a repeated row, an empty, missing or unknown field, an unknown
  key, no `miss` key, garbled TOML); each says so in its header.
