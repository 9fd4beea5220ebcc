# samples

Written by `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone
of commit `c10468a` (which runs `make test`: both netlist classes of
`sky130_fd_io__top_gpiov2` at `tt_tt_025C_1v80_3v30`, afresh, extraction
included), copied here from that clone's `build/` and `out/`, with the
clone's path cut from the paths in the reports and `tools.txt` and CI's
fresh ngspice work folder written as `$NAPIN_WORK`;
`faults.txt` and `unmet.txt` are the lines CI printed. `<class>` is
`plain` (the kit's SPICE netlist) or `extracted` (Magic's extraction of the
kit's layout).

- `*__<class>.candidate.lib`: every measured entry of the class: the
  capacitance, rise_capacitance and fall_capacitance of all 22 pins the
  kit's Liberty gives one, and the OUT-to-PAD tables;
  `*__<class>.released.lib`: the released library, which holds a cell only
  if every pin capacitance the kit gives passed both accuracy checks; both
  are written with no cell (most pins miss the kit in both classes; see
  the reports' left-out lists)
- `datasheet_sky130_fd_io__top_gpiov2__tt_tt_025C_1v80_3v30.md`: the
  datasheet, both classes: each pin's related supply, rise and fall
  capacitance switching and with the first stage held, the Miller part and
  share, the kit's value and the error against it, the bias state and the
  first stage
- `report_<class>.md`: settings as run, kit findings, each pin's
  first-stage devices and output nets, the capacitances with their
  references (switching and held), the PAD capacitance ramp sweep,
  verdicts, what was left out
- `tools.txt`: checks a-c; `faults.txt`: check f; `unmet.txt`: check g
- `sky130_fd_io__top_gpiov2__<class>.v`, `napin_ring__<class>.v`,
  `napin_ring__<class>.sdf`: the Verilog model and the pad ring with its
  SDF, written from the candidate library (first line says so: no released
  library holds the cell yet); the model's logic is the cell's Liberty
  functions
