# napin: the committed list of expected kit misses (check e). The kit gate
# is the specification's: one median relative error per table kind
# (cell_rise, cell_fall, rise_transition, fall_transition) per class of
# arcs (`OUT-to-PAD combinational`, over every drive mode measured) per
# netlist class, over the kit's own index points, against 25 % (plain) or
# 10 % (extracted). Each row names a table kind of a class of arcs whose
# median is past that limit: the kind is left out of the released library
# with its pair (a delay table with its transition table) and stands on
# the unmet list with its measured error. `napin run` fails when a run's
# kit misses differ from this list: a new miss fails, and so does a listed
# miss that now passes, until the list is shortened. Pin capacitances are
# not on it: their difference from the kit is a finding (the findings
# report), not a gate. Rows are read by crates/napin/src/verify/expected.rs.

# Filled from `napin run --pad sky130_fd_io__top_gpiov2` (both classes) at
# commit a673ce3 (the clean-clone CI run's figures, README); the kit
# medians of the OUT-to-PAD tables do not depend on the pin-capacitance
# ramp (the kit points are compared at the same external load). Each row's
# comment gives that run's median and mean signed error at the kit's 49
# index points of the one arc of the class measured.

# plain: median 31.2 % against 25 %; mean signed error -30.5 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OUT-to-PAD combinational:cell_rise"

# plain: median 30.9 % against 25 %; mean signed error -28.4 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OUT-to-PAD combinational:cell_fall"

# plain: median 34.9 % against 25 %; mean signed error -32.8 %
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "plain"
entry = "OUT-to-PAD combinational:rise_transition"

# extracted: median 14.6 % against 10 %; mean signed error +9.9 % (about
# +15 % at every external load up to 2.3 pF, +1.6 to +7.8 % above)
[[miss]]
pad = "sky130_fd_io__top_gpiov2"
corner = "tt_tt_025C_1v80_3v30"
class = "extracted"
entry = "OUT-to-PAD combinational:fall_transition"
