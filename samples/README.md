# samples

Written by `HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit
`e3b4f10` (which runs `make test`), copied here from that clone's `build/`
and `out/`, with the clone's path cut from the paths in `report.md` and
`tools.txt`; `faults.txt` and `unmet.txt` are the lines CI printed:

- `*.candidate.lib`: every measured entry; `*.released.lib`: the entries
  that passed both accuracy gates (none yet: see `report.md`)
- `report.md`: settings as run, kit findings, measured values, verdicts
- `tools.txt`: checks a-c; `faults.txt`: check f; `unmet.txt`: check g
- `sky130_fd_io__top_gpiov2.v`, `napin_ring.v`, `napin_ring.sdf`: the
  Verilog model and the pad ring with its SDF
