# samples

Written by `make library` (both netlist classes of
`sky130_fd_io__top_gpiov2` at `tt_tt_025C_1v80_3v30`, every pin; with
`NAPIN_JOBS=7`) on a clone of commit `18f5d19`, copied here from that
clone's `build/` and `out/`, with the clone's path cut from the paths in
the reports and `tools.txt` and its ngspice work folder written as
`$NAPIN_WORK`; `tools.txt` holds the check-tools lines of that run and
`unmet.txt` is `napin unmet` on it. `<class>` is `plain` (the kit's SPICE
netlist) or `extracted` (Magic's extraction of the kit's layout).

- `*__<class>.released.lib`: the released library, each with the gpiov2
  cell: every pin capacitance the kit gives (at the Liberty ramp, the
  slew index's 0.01 ns), PAD's `max_capacitance`, `max_transition` and
  `output_voltage`, OUT's `max_transition`; the plain class holds no arc
  (the kit gate leaves out its four OUT-to-PAD tables), the extracted
  class the arc's cell_rise and rise_transition (its fall_transition misses
  the kit's 10 %, and cell_fall goes with it)
- `*__<class>.candidate.lib`: every measured entry, each one the release
  left out marked by a comment with the verdict that left it out
- `datasheet_sky130_fd_io__top_gpiov2__tt_tt_025C_1v80_3v30.md`: the
  datasheet, both classes: each pin's related supply, rise and fall
  capacitance switching and with the first stage held, the Miller part and
  share, at the Liberty ramp and at 1 ns, the kit's value and the error
  against it, the bias state and the first stage; PAD against the ramp
- `findings_sky130_fd_io__top_gpiov2__tt_tt_025C_1v80_3v30.md`: the
  kit-findings report: every pin against the kit with the independent
  check's value and the evidence, the kit gate's medians with the error at
  each kit load, the other findings
- `report_<class>.md`: settings as run, kit findings, each pin's
  first-stage devices and output nets, the capacitances with their
  references (switching and held, both ramps), the PAD ramp sweep, the
  reference points, every verdict, what was left out
- `tools.txt`: checks a-c; `unmet.txt`: check g
- `sky130_fd_io__top_gpiov2__<class>.v`, `napin_ring__<class>.v`,
  `napin_ring__<class>.sdf`: the Verilog model and the pad ring with its
  SDF, written from the candidate library (their first line says so and
  names what the released library lacks); the model's logic is the cell's
  Liberty functions

The planted faults (check f) run against CI's sample, not this run; their
lines are in CI's output (README, "Measured").
