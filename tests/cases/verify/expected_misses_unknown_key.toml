# napin test input (crates/napin/tests/verify_expected.rs): a list of
# expected kit misses with a top-level key other than `miss`; load must
# fail.

version = 1

[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD<-OUT:cell_rise"
