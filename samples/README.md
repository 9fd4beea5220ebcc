# samples

Written by `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone
of commit `58621c6` (which runs `make test`: both netlist classes of
`sky130_fd_io__top_gpiov2` at `tt_tt_025C_1v80_3v30`, afresh, extraction
included), copied here from that clone's `build/` and `out/`, with the
clone's path cut from the paths in the reports and `tools.txt` and CI's
fresh ngspice work folder written as `$NAPIN_WORK`;
`faults.txt` and `unmet.txt` are the lines CI printed. `<class>` is
`plain` (the kit's SPICE netlist) or `extracted` (Magic's extraction of the
kit's layout).

- `*__<class>.candidate.lib`: every measured entry of the class;
  `*__<class>.released.lib`: the released library, which holds a cell only
  if every pin capacitance the kit gives passed both accuracy checks; both
  are written with no cell (PAD's capacitance misses the kit in both
  classes, and 20 of the kit's 22 pins with a capacitance are not measured
  yet; see the reports' left-out lists)
- `report_<class>.md`: settings as run, kit findings, measured values, the
  PAD capacitance ramp sweep, verdicts, what was left out
- `tools.txt`: checks a-c; `faults.txt`: check f; `unmet.txt`: check g
- `sky130_fd_io__top_gpiov2__<class>.v`, `napin_ring__<class>.v`,
  `napin_ring__<class>.sdf`: the Verilog model and the pad ring with its
  SDF, written from the candidate library (first line says so: no released
  library holds the cell yet); the model's logic is the cell's Liberty
  functions
