# napin

Pad datasheets and pin models for the I/O pads of the open sky130 kit
(`sky130_fd_io`), written in Rust. napin reads the kit's SPICE netlist and
the `sky130_fd_pr` models, runs ngspice, and writes Liberty, Verilog with
`specify` blocks, and SDF for a small pad ring; every value comes from the
project's own ngspice runs. The kit's Liberty is read only for its header
(thresholds, slew derate, units, supplies) and as the reference that
napin's values are compared against.

What is built so far: one pad (`sky130_fd_io__top_gpiov2`), one corner
(the kit's `tt_tt_025C_1v80_3v30`), one drive mode (the kit's OUT-to-PAD arc
with `when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )"`). Everything
the specification asks for that is not built yet is printed by
`napin unmet` (and by CI).

## The two commands

On a fresh machine of this project's kind (ngspice, OpenSTA, Yosys, Icarus
and the sky130A kit under `$PDK_ROOT` come with the machine;
`scripts/setup.sh` checks each one and cargo fetches the crates):

```sh
make run     # the main job on defaults: this pad and corner, libraries under out/
make test    # passes the tests: unit and tool tests, the main job afresh with checks a-e, the planted faults
```

CI (`.ci/run`) calls `make test` with an empty HOME and a fresh ngspice
work folder, then prints the unmet list.

## What `make run` writes

- `build/<pad>/<corner>/candidate.lib`: every measured entry (the candidate library)
- `out/lib/<pad>__<corner>.lib`: only the entries that passed the accuracy
  gates (the released library); `out/napin_sky130_fd_io__<corner>.lib` is
  the merge of all pads at that corner, made by a make rule
- `out/verilog/<pad>.v` (model with a `specify` block), `out/ring/` (pad-ring
  netlist and its SDF)
- `build/<pad>/<corner>/report.md`, `results.json`, `verdicts.json`

ngspice runs happen in `$NAPIN_WORK` (default `build/work`, ignored by git):
one run folder per worker, one thread per ngspice process, a bounded pool of
`$NAPIN_JOBS` workers (default: the core count), results cached by a hash
of the deck and the files it includes.

## Stages

netlist reader (`netlist/`: parse, flatten with the declared substitution
table `config/substitutions.toml`, first-stage devices) -> deck templates
(`templates/*.sp`, runnable by hand) and the runner -> measurements
(`measure/capacitance.rs`, `measure/timing.rs`) -> writers (`liberty/`,
`verilog.rs`, `sdf.rs`) -> checks (`verify/`: independent ngspice runs on the
kit's own netlist and the kit comparison; `checks/`: OpenSTA, Yosys,
Icarus) -> `unmet.rs`.

Per-pad settings, each static pin with its reason: `config/pads/<pad>.toml`.
