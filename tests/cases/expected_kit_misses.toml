# napin: the committed list of expected kit misses (check e). Each row
# names an entry whose median error against the kit's shipped table is
# past the specification's limit for its netlist class (25 % plain, 10 %
# extracted): the entry is left out of the released library and stands on
# the unmet list with its measured error. `napin run` fails when a run's
# kit misses differ from this list: a new miss fails, and so does a listed
# miss that now passes, until the list is shortened. Rows are read by
# crates/napin/src/verify/expected.rs.

# Filled from `napin run --pad sky130_fd_io__top_gpiov2` on 2026-12-17
# (both classes); each row's comment gives the median error that run
# measured.

# plain: median 68.7 % against 25 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OUT:capacitance"

# plain: median 67.2 % against 25 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OUT:rise_capacitance"

# plain: median 70.3 % against 25 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OUT:fall_capacitance"

# plain: median 47.2 % against 25 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD:capacitance"

# plain: median 47.1 % against 25 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD:rise_capacitance"

# plain: median 47.3 % against 25 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD:fall_capacitance"

# plain: median 31.6 % against 25 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD<-OUT:cell_rise"

# plain: median 31.3 % against 25 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD<-OUT:cell_fall"

# plain: median 35.1 % against 25 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "PAD<-OUT:rise_transition"

# extracted: median 18.0 % against 10 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "OUT:capacitance"

# extracted: median 20.1 % against 10 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "OUT:rise_capacitance"

# extracted: median 15.8 % against 10 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "OUT:fall_capacitance"

# extracted: median 70.9 % against 10 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "PAD:capacitance"

# extracted: median 70.7 % against 10 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "PAD:rise_capacitance"

# extracted: median 71.1 % against 10 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "PAD:fall_capacitance"

# extracted: median 14.2 % against 10 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "PAD<-OUT:fall_transition"
