# napin test input (crates/napin/tests/verify_expected.rs): a list of
# expected kit misses that is not TOML (a bare word as a value on line 7);
# load must fail.

[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = tt_tt_025C_1v80_3v30
class = "plain"
entry = "PAD<-OUT:cell_rise"
