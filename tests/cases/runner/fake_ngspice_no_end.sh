#!/bin/sh
# Stand-in for ngspice, used by crates/napin/tests/run_end_time.rs. It is
# not ngspice: it answers `-v` as ngspice-45 does and, on any run, prints a
# log that stops before the end measurement (only `tdr` is printed, and no
# time), and exits 0.
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
cat <<'LOG'
Circuit: * napin runner test: an RC step that ngspice runs to its end

tdr                 =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09
LOG
exit 0
