# napin test input (crates/napin/tests/verify_expected.rs): an empty list of
# expected kit misses, written as the list's format asks.

miss = []
