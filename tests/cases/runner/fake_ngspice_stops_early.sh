#!/bin/sh
# Stand-in for ngspice, used by crates/napin/tests/run_end_time.rs. It is
# not ngspice: it answers `-v` as ngspice-45 does and, on any run, prints a
# log whose transient stopped at 5 ns of a 10 ns run (the runner's end
# measurement `napin_t_end` gives 5 ns), with `tdr` present, and exits 0.
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
cat <<'LOG'
Circuit: * napin runner test: an RC step that ngspice runs to its end

  Measurements for Transient Analysis

tdr                 =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09
napin_t_end         =  5.000000e-09 at=  5.000000e-09

LOG
exit 0
