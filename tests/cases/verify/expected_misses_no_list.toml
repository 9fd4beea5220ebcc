# napin test input (crates/napin/tests/verify_expected.rs): a file with no
# `miss` list at all (an empty list is written `miss = []`); load must fail.

