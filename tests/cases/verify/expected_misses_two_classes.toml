# napin test input (crates/napin/tests/verify_expected.rs): a made-up list
# of expected kit misses in the form of tests/cases/expected_kit_misses.toml,
# with rows of two netlist classes and of a second corner. Not the
# project's list; the entries are chosen for the tests, not measured.

[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD<-OUT:cell_rise"

[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD<-OUT:cell_fall"

[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD<-OUT:rise_transition"

[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD:capacitance"

[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OUT:rise_capacitance"

[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "PAD<-OUT:cell_rise"

[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "PAD:fall_capacitance"

[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "OUT:capacitance"

# another corner: never compared with a tt run
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "ss_ss_100C_1v60_3v00"
class = "plain"
entry = "PAD<-OUT:fall_transition"
