# napin

Pad datasheets and pin models for the I/O pads of the open sky130 kit
(`sky130_fd_io`), written in Rust. napin reads the kit's SPICE netlist and
the `sky130_fd_pr` models, runs ngspice, and writes Liberty, Verilog with
`specify` blocks, and SDF for a small pad ring. Every value comes from the
project's own ngspice runs. The kit's Liberty is read only for its header
(thresholds, slew derate, units, supplies) and as the reference napin's
values are compared against; no table of it is copied.

Built so far: one pad (`sky130_fd_io__top_gpiov2`), one corner (the kit's
`tt_tt_025C_1v80_3v30`: model section `tt`, 25 C, supplies from that
Liberty's `voltage_map`), one drive mode (the kit's OUT-to-PAD arc with
`when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )"`). Everything the
specification asks for that is not built or not met is printed by
`napin unmet` and by CI; `samples/unmet.txt` is that list as of the run
below.

## The two commands

On a fresh machine of this project's kind (ngspice 45, OpenSTA, Yosys,
Icarus and the sky130A kit under `$PDK_ROOT` come with the machine;
`scripts/setup.sh` checks each one and fails if one is missing; cargo
fetches the crates):

```sh
make run     # the main job on defaults: this pad and corner, libraries under out/
make test    # passes the tests: cargo tests, the main job afresh with checks a-e, the planted faults (f)
```

CI (`.ci/run`) runs `make test` with an empty HOME and a fresh ngspice work
folder, then prints the unmet list (g) and a pass/fail total.

## What `make run` writes

- `build/<pad>/<corner>/candidate.lib`: every measured entry (the candidate library)
- `out/lib/<pad>__<corner>.lib`: only the entries that passed both accuracy
  gates (the released library); `out/napin_sky130_fd_io__<corner>.lib`
  merges all pads of a corner (a make rule)
- `out/verilog/<pad>.v`: model with a `specify` block, delays from the
  candidate library's tables at 0.3 ns and 5 pF + napin's PAD capacitance
- `out/ring/napin_ring.v`, `napin_ring.sdf`: a pad ring (a
  `sky130_fd_sc_hd__buf_2` driving the pad's OUT) and its SDF
- `build/<pad>/<corner>/report.md`, `results.json`, `verdicts.json`, `tools.txt`

ngspice runs in `$NAPIN_WORK` (default `build/work`, ignored by git): one
run folder per worker, one thread per ngspice process (`OMP_NUM_THREADS=1`,
`set num_threads=1`), a pool of `$NAPIN_JOBS` workers (default: the core
count), `set rndseed=1`, results cached by a hash of the deck and the files
it includes. A one-section copy of the combined model library is made
there at run time.

## Measured (commit e3b4f10)

From `HOME=$(mktemp -d) bash .ci/run` on a clean clone of commit `e3b4f10`
(8 cores, 7 minutes, 212 passed, 0 failed); the files it wrote are in
`samples/`. An earlier run of the same command held to 2 cores
(`taskset -c 0,1`), on a clean clone of commit `876296a`, took 11 minutes;
its verdicts are identical to those below.

- Independent check (d), ngspice on the kit's own netlist at 4 points the
  tables never held (limits: 5 % or 2 ps; 5 % or 0.2 fF): worst error
  cell_rise 1.7 %, cell_fall 2.3 %, rise_transition 1.5 %,
  fall_transition 4.9 % (at 1 ns, 13 pF), PAD and OUT capacitance
  0.01-0.03 %; timing sense positive_unate at all 4 points. All pass.
- Kit comparison (e), median relative error at the kit's 49 index points
  (limit 25 %): cell_rise 29.8 %, cell_fall 29.8 %, rise_transition 33.9 %
  (all missed; napin is faster, mean signed error -27 %, -26 %, -29 %),
  fall_transition 20.1 % (met). Capacitance: PAD 0.590 pF against the kit's
  1.117 pF (47 %), OUT 11.5 fF against 36.8 fF (69 %): missed.
- So the released library holds no measured entry yet: every capacitance
  and the cell_rise, cell_fall and rise_transition tables missed the kit
  median, and fall_transition, which met both checks, is left out with its
  cell_fall (an STA tool needs both). Each miss stands on the unmet list.
- Tools (a-c): OpenSTA reads all four libraries with no error or warning
  and reports the pad arc from the SDF (2.831844 / 2.892968 ns); Yosys maps
  a design with the pad to sky130_fd_sc_hd with no warning; Icarus
  `-gspecify` gives the Liberty delay to the femtosecond.
- Planted faults (f), each caught by the independent check on a value:
  capacitance in fF under a pF unit (PAD capacitance 999x off), cell_rise
  and cell_fall swapped (32 % off at 1.2 ns, 370 pF), wrong timing sense (4
  of 4 reference waveforms disagree), first-stage pfet on OUT with its
  length doubled (OUT capacitance 25 % off).

## Kit findings

- `sky130_fd_pr__esd_nfet_g5v0d10v5` at W=5.4 L=0.6 (two instances in this
  pad) lies outside the only bin of its model in `combined/sky130.lib.spice`
  and ngspice stops on it (`cargo test --release --test netlist_ngspice`
  runs the kit as shipped and expects that stop). `config/substitutions.toml`
  declares a same-size `sky130_fd_pr__nfet_g5v0d10v5` in its place; every
  run prints each substitution and the report lists them.
- The pad's netlist holds no capacitor elements: flattened, it is 585
  nfets, 424 pfets and 249 resistors (`cargo test --release --test
  netlist_kit`). This bears on the capacitance and delay differences against
  the kit's tables above; no extracted netlist has been tried.
- The kit on this machine has no Liberty for `sky130_fd_io__top_gpio_ovtv2`,
  and three of its `sky130_fd_io` Liberty files (`top_pwrdetv2` tt,
  `top_sio_macro` tt 025C and 100C) do not parse: stray ` *` lines after
  the licence comment (`cargo test --release --test liberty_kit`); OpenSTA
  and Yosys stop at line 18 of the `top_sio_macro` tt 025C file too
  (`cargo test --release --test liberty_tools`).

## Stages

netlist reader (`netlist/`: parse, flatten with the declared substitution
table, first-stage devices) -> deck templates (`templates/*.sp`, runnable
by hand) and the runner (`runner.rs`) -> measurements
(`measure/capacitance.rs`, `measure/timing.rs`) -> writers (`liberty/`,
`verilog.rs`, `sdf.rs`) -> checks (`verify/`: independent ngspice runs on
the kit's own netlist, kit comparison, the released library; `checks/` and
`tools.rs`: OpenSTA, Yosys, Icarus) -> `unmet.rs`. Per-pad settings, each
static pin with its reason, in `config/pads/<pad>.toml`. Planted faults are
patches in `tests/faults/`, applied to a copy of the source by
`tests/faults/run.sh`.

Crates used: serde, serde_json, toml, thiserror, sha2. nalgebra and rayon,
which the specification names for napin's own transient solver, are not
used yet: that solver is not built (see the unmet list).
