# napin

Pad datasheets and pin models for the I/O pads of the open sky130 kit
(`sky130_fd_io`), written in Rust. napin reads the kit's SPICE netlist, or
extracts the kit's layout with Magic, runs ngspice on the `sky130_fd_pr`
models, and writes Liberty, Verilog with `specify` blocks, and SDF for a
small pad ring. Every value comes from the project's own ngspice runs. The
kit's Liberty is read only for its header (thresholds, slew derate, units,
supplies) and as the reference napin's values are compared against; no
table of it is copied.

Built so far: one pad (`sky130_fd_io__top_gpiov2`), one corner run (the
kit's `tt_tt_025C_1v80_3v30`: model section `tt`, 25 C, supplies from that
Liberty's `voltage_map`; eight more are stated in `config/corners.toml` and
can be run, none has been), one drive mode (the kit's OUT-to-PAD arc with
`when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )"`), the capacitance of
every pin the kit's Liberty gives one (PAD, AMUXBUS_A/B and 19 inputs),
rise and fall, with the first stage switching and held (the Miller part),
and a datasheet of them; two netlist classes (below). Everything the specification asks for that is not built or
not met is printed by `napin unmet` and by CI; `samples/unmet.txt` is that
list as of the run below.

## The two commands

On a fresh machine of this project's kind (ngspice 45, Magic 8.3, OpenSTA,
Yosys, Icarus and the sky130A kit under `$PDK_ROOT` come with the machine;
`scripts/setup.sh` checks each one and fails if one is missing; cargo
fetches the crates), with `PDK_ROOT` set (here `/opt/pdk`):

```sh
make run     # the main job on defaults: this pad and corner, both classes, libraries under out/
make test    # passes the tests: cargo tests, the main job afresh with checks a-e, the planted faults (f)
```

CI (`.ci/run`) runs `make test` with an empty HOME and a fresh ngspice work
folder, then prints the unmet list (g) and a pass/fail total.
`make run CORNER=ff_ff_n40C_1v95_5v50` runs that corner (or stops before any
simulation if it is not a stated corner); `PAD=` and `CLASSES=` likewise.

## Command line

`napin --help`, `napin <command> --help` and `--version` on every command
print without running anything.

```sh
napin run [--pad P]... [--corner C]... [--class plain|extracted]... [--pin PIN]... [--out DIR] [--work DIR]
napin check-tools [--pad P]... [--corner C]... [--class K]... [--out DIR]   # checks a-c on what run wrote
napin merge --name NAME --out FILE LIB...                                   # one library from per-pad ones
napin unmet [--out DIR]                                                     # the unmet list (g)
napin cache verify [--work DIR]                                             # exit 1 if any entry is bad
napin cache clear [--work DIR]
```

Defaults: `--pad sky130_fd_io__top_gpiov2`, `--corner tt_tt_025C_1v80_3v30`,
both classes, every pin of the pad configuration's `[capacitance.pins]`
(`--pin` measures only the pins named, and always the arc's PAD and OUT; a
run that leaves out a pin the kit gives a capacitance releases no cell). Every pad, corner, class and pin named is checked before any
folder is made, any extraction or the first deck; an unknown one is an
error listing the known ones (pads: the files of `config/pads/`; corners:
`config/corners.toml`; pins: the pad configuration's
`capacitance.pins`). `--out`, `--work` or `NAPIN_WORK` naming a file (or
a path under one) is an error saying that a folder is needed. `napin
merge` refuses libraries of different netlist classes or corners (read
from the library name `..._<corner>__<class>` or the header comment),
naming both files and both values; the merged library's header comment
names its corner and class. napin works in
the project folder: the nearest folder at or above the current one that
holds `config/pads/` (an error outside one; never the folder it was
compiled in). It writes under that folder's `out/` and `build/`, or under
`--out DIR` (`DIR/lib`, `DIR/build`).

Environment (each read once per command, by every command):

| variable | meaning |
|---|---|
| `PDK_ROOT` | folder holding the kits (required) |
| `PDK` | kit under it (default `sky130A`); a name with no `libs.ref/sky130_fd_io` there (e.g. `PDK=nokit`) stops every command, listing the kits found |
| `NAPIN_WORK` | ngspice work folder and result cache (default `build/work` in the project; `--work` overrides) |
| `NAPIN_JOBS` | ngspice processes at once (default: the core count) |
| `NAPIN_NGSPICE`, `NAPIN_MAGIC` | the ngspice and Magic programs (default `ngspice`, `magic`) |
| `NAPIN_TEMPLATES` | deck template folder (default `templates/` in the project) |
| `NAPIN_EXTRACT_WORK` | work folder of the extraction test (tests only) |

Progress, on stderr: one line per finished ngspice run with the batch's
count, the Miller shares, the datasheet's path, then a closing summary
(lines of CI's run at commit `c10468a`, below):

```
napin: sky130_fd_io__top_gpiov2 plain: phase 1, 22 pins' capacitance in 4 decks and 4 reference decks
napin: [1/8] plain_cap_drive_1000ps_VTRIP_SEL_ref: 49 s (cached 0, failed 0, elapsed 49 s)
...
napin: Miller share SLOW: rise 20.0 %, fall 5.6 % (switching 4.001/3.388 fF, held 3.201/3.199 fF)
...
napin: largest Miller share: HLD_H_N, 25.5 % (the larger of its two edges)
...
napin: datasheet <clone>/out/datasheet/sky130_fd_io__top_gpiov2__tt_tt_025C_1v80_3v30.md
napin: summary after 2473 s:
napin:   sky130_fd_io__top_gpiov2 tt_tt_025C_1v80_3v30 plain: 71 entries measured, 0 released, 71 left out (the cell is left out of the released library whole; the library is empty)
napin:   sky130_fd_io__top_gpiov2 tt_tt_025C_1v80_3v30 extracted: 71 entries measured, 0 released, 71 left out (the cell is left out of the released library whole; the library is empty)
napin:   unmet list: 155 rows (`napin unmet`)
```

## Corners

A corner is a stated record: `config/corners.toml` names it and its model
section of `combined/sky130.lib.spice`; the kit Liberty of the pad at that
corner (`<pad>_<corner>.lib`) gives the temperature and every supply.
Before any simulation the name is checked against that header: the process
letters against the model section, the temperature against
`nom_temperature`, the two voltages against `VCCD` and `VDDIO`. A
disagreement is an error naming both values; a temperature outside -40 to
125 C is refused with that range. Stated: the kit's gpiov2 corners whose
core and I/O process letters agree (tt, ff at 100 and -40 C, six ss). The
mixed ones (`ff_ss_*`, `ss_ff_*`) are not stated: no section of the
combined library sets the core and I/O devices to different corners.

## Netlist classes

- `plain`: the kit's SPICE netlist (`libs.ref/sky130_fd_io/spice`),
  flattened by napin. It carries no junction areas (no MOSFET has
  AD/AS/PD/PS), no wiring and no capacitor.
- `extracted`: a flat Magic extraction of the kit's layout
  (`libs.ref/sky130_fd_io/mag`): devices with their junction areas and
  perimeters, wiring capacitance (to substrate and between nets) and the
  drawn resistors. Wire resistance is not extracted: this Magic build
  crashes on `extresist` and `extract do resistance` (on the unmet list).
  - Extraction (`src/extract.rs`, `templates/magic_extract.tcl`,
    `templates/magic_ext2spice.tcl`): Magic in batch on a copy of the mag
    folder made outside the repository, flattened then extracted
    (hierarchical extraction of this pad ends in 79 errors, among them
    overlapping rmetal/metal), `ext2spice cthresh 0` with `resistor tee on`
    (each extracted metal resistor in two halves, its body capacitance on
    the node between them; without it those 211 body nodes hold only
    capacitors and ngspice's matrix is singular). The extraction style is a
    stated input (`[extracted] style` in the pad's configuration; empty
    keeps the kit magicrc's default, `ngspice()`). Results are cached under
    the work folder, keyed by a hash of the whole mag folder, the
    templates, the style, the magicrc, the tech file and Magic's version;
    the summary records the SHA-256 of the netlist as written, and a
    cached folder is reused only when the netlist hashes to it (a mismatch
    is printed, `napin: cached extraction <dir> rejected: <reason>`, and
    the extraction run again; `cargo test --release --test extract_magic`
    garbles a cached netlist at its size). Magic 8.3.629 does not write
    the same bytes on every run (the capacitor lines of one small cell came
    out in another order on a second extraction), so the hash is of the
    netlist each extraction wrote, not of a fixed text.
    Magic's feedback and log warnings are parsed, counted and printed as
    kit findings; a crash, a non-zero exit, an error line, "Cannot read
    extract file", a cell read from outside the copy, an unknown `.ext`
    line, or a netlist whose devices or ports disagree with the `.ext` is a
    failure naming the cell and the file.
  - Declared fix-ups (`src/netlist/fixup.rs`), each printed with its count:
    the ESD nfet that the layout draws at W=5.57 L=0.6 (no model bin)
    through the substitution table (`config/substitutions.toml`, second
    row); 7437 capacitors of value zero dropped; a node touched by
    capacitors only is an error naming the netlist (none is left with
    `resistor tee on`); parallel MOSFET fingers merged into one device with
    `m` and the mean junction areas and perimeters per node (1799 -> 963
    MOSFETs; a group with a finger whose perimeter is below its W is left
    as it is, since BSIM4 clamps the sidewall there). Ports are mapped to
    deck nodes by name, never by order (the layout's port order differs
    from the schematic's).
  - Operating point: every extracted deck's `.spiceinit` adds
    `optran 0 0 0 1n 100n 0` (a 100 ns transient operating point; stated
    in `[extracted] spiceinit`, with the runs behind the choice of 100
    rather than the earlier 300 ns, and in each report).

Each class is run, checked, written and released on its own: its files
carry the class in their names and its Liberty header comment names it.

## What `make run` writes

For each class `<class>` (`plain`, `extracted`):

- `build/<pad>/<corner>/<class>/candidate.lib`: every measured entry (the
  candidate library); `candidate_caps.lib`: the capacitances alone, checked
  before any arc is run
- `out/lib/<pad>__<corner>__<class>.lib`: only the entries that passed both
  accuracy checks (the released library);
  `out/napin_sky130_fd_io__<corner>__<class>.lib` merges all pads of a
  corner and class (a make rule); `build/candidate/...` likewise for the
  candidates
- the Verilog model with a `specify` block and the pad ring with its SDF
  (the model's logic is the cell's Liberty functions: IN and IN_H are
  `PAD & !INP_DIS`; PAD is z while OE_N is 1, follows OUT with the specify
  delays in the measured arc's mode, and is x in every other enabled mode)
  (a `sky130_fd_sc_hd__buf_2` driving the pad's OUT): written from the
  released library to `out/verilog/` and `out/ring/` when it holds an
  OUT-to-PAD arc with both delay tables; until then from the candidate
  library, under `build/<pad>/<corner>/<class>/verilog/` and `ring/`, with
  a first line saying so and naming what the released library lacks (the
  edge left out and the kit verdict behind it, or no arc, or no cell), and
  a row on the unmet list
- `out/datasheet/<pad>__<corner>.md`: the datasheet, a section per class
  run: each pin's related supply, rise and fall capacitance with the first
  stage switching (the Liberty values) and held, the Miller part and share,
  the kit's value and napin's error against it, the bias state and the
  first-stage devices; rewritten after each class's run from what is under
  `build/`
- `build/<pad>/<corner>/<class>/report.md` (settings, kit findings, each
  pin's first-stage devices, the capacitances with their references, the
  verdicts), `results.json`, `references.json`, `verdicts.json`;
  `build/<pad>/<corner>/tools_*.txt`

A run of a class writes into `build/.staging/<pad>/<corner>/<class>/` and
is moved into place (its build folder and its released library) only when
it ends without error. A failed run leaves the outputs of any earlier run
untouched, says so, and keeps its own partial outputs and its error under
`build/.failed/<pad>/<corner>/<class>/`; `napin unmet` lists it until a run
of that class succeeds.

The released library holds a cell only if every pin capacitance the kit's
Liberty gives (capacitance, rise_capacitance, fall_capacitance on PAD,
AMUXBUS_A/B and 19 inputs) was measured and passed both checks; otherwise
the cell is left out whole and the library is written with no cell, never
with a pin whose capacitance a tool would read as zero. OpenSTA check (a)
fails on a released library with such a pin. napin measures all 22 of
them; each class misses the kit on some (the committed list of expected
misses), so both classes' released libraries hold no cell.

ngspice runs in `$NAPIN_WORK` (default `build/work`, ignored by git): one
run folder per worker, one thread per ngspice process (`OMP_NUM_THREADS=1`,
`set num_threads=1`), a pool of `$NAPIN_JOBS` workers (default: the core
count), `set rndseed=1`. A one-section copy of the combined model library
is made there at run time. Results are cached (`src/cache.rs`): an entry's
key covers the ngspice version, the `.spiceinit`, the deck and every file it
reads, followed down every `.include` and `.lib` section (about 120 files
for a deck on the tt models, hashed once per command, 34-57 ms, from
`cargo test --release --test cache_kit -- --nocapture` at commit 23652b6); the entry
holds its inputs, its measurements, the ngspice log and its own checksum,
and is written to a temporary name and renamed. On reading, a checksum that
disagrees, inputs that changed, a log that gives other values, or a
truncated file make napin print `napin: cache entry <file> rejected:
<reason>; rerunning <deck>` and run the deck again; it is never used.
`napin cache verify` checks every entry, `napin cache clear` removes them.

A run is judged by its last time point as well as its exit code, its log
and its measurements: ngspice can stop a transient early ("timestep too
small") and still exit 0. To every deck with a `.tran` line the runner
(`src/runner.rs`) adds, before `.end`, a source whose voltage is the time
(`V_NAPIN_TIME napin_time 0 PWL(0 0 T T)`, T the `.tran` stop time) and
`.meas tran napin_t_end MAX v(napin_time)`, the last time point reached.
A log without that measurement, or with a value short of the stop time by
more than 1e-6 of it, fails the run with a message naming the deck, its
log, the time reached (or the last `time = ` the log prints) and the stop
time; a cached result is checked the same way. The added lines are part
of the deck as run and of its cache key (the copy kept beside each log
holds them). A deck with no `.tran` line (an operating-point or DC deck;
napin writes none yet) has no time axis and is judged by its exit code,
its log's lines and its measurements alone; a deck with two `.tran` lines,
a stop time that is not a number, or a `.control` block (which could start
a transient the runner does not see) is refused before ngspice runs
(`cargo test --release --test run_end_time`: stand-ins for ngspice whose
logs stop early and exit 0, and a short RC deck that reaches its end).

## Gates

- Independent check (d): napin's written tables, capacitances, Miller
  parts and the pad's limits against an independent reference
  (`src/reference/`, its own deck templates under `templates/reference/`,
  each runnable by hand in ngspice), at points the tables never held.
  Limits: 5 % or 2 ps (delay, transition), 5 % or 0.2 fF (capacitance),
  the specification's; 5 % or 1 mV on output voltages (1 mV, the last
  digit a Liberty voltage is written with, for levels at a rail). Any
  miss, of either class, fails the run: this check measures napin's own
  machinery. The capacitances are checked before the arc grid is run, so a
  run that misses there stops early.
  - What the reference shares with napin: the parsed pad configuration,
    napin's parser of the kit Liberty (cells, pins, pg_pins, header), the
    `when` parser, the one-section model copy, the runner and its result
    cache, the `{{SLOT}}` filling of templates, and the names of the
    first-stage nets its Miller decks hold (napin's netlist reader,
    `netlist::stage`, handed over as deck node names). What it does not
    share: nothing of napin's measurement code (`measure`, `flow`,
    `setup`; `cargo test --release --test reference_independence` reads
    the module's files and fails if one names them). It runs the class's
    netlist as written (the kit's netlist, or Magic's output; never
    napin's flattened or merged copy), with the declared substitutions
    applied by its own text scan; it reads each pin's levels from the kit
    cell's `related_power_pin`/`related_ground_pin`, their pg_pins'
    `voltage_name` and the header's `voltage_map`; the other pins' levels
    from a capacitance state, else the arc's `when`, else `[static]`; the
    instance line from its own text scan of the subckt's ports; the
    thresholds and ramps from the header (the 0-100 % time of a Liberty
    transition t is t x slew_derate / (upper - lower slew threshold):
    0.01 ns is 16.67 ps on the kit's tt header).
  - Capacitance: every measured pin at the Liberty ramp (the slew index's
    smallest transition) and at each `capacitance.datasheet_ramps_s`
    (1 ns), rise and fall, charge by `.meas INTEG` divided by `.meas
    PARAM`; pins grouped by state in the reverse of napin's order, one deck
    per ramp. The pad holds 1 us in its state before every edge (napin
    5 ns; `src/reference/grid.rs` gives what the hold changes). Time grid: 20 PWL pieces per ramp with the slew thresholds as
    points (napin: 10 for 1 ns, 6 for 16.67 ps), a point at least every
    4 pieces (at most 100 ps) from 2 steps before to 4 after each ramp
    (napin's largest step: 4 pieces, at most 200 ps), so twice as fine or
    finer around every edge (`reference_independence` compares the
    reference's gaps with napin's constants); between edges ngspice's
    truncation-error control sets the step, up to 20 ns.
  - The Miller part (switching minus held, each pin and edge, at each
    ramp napin ran) against the reference's, within 5 % or 0.2 fF: napin
    holds each output net of a pin's first stage (the drain and source
    nets of the MOSFETs whose gate is on the pin's nets, other than the
    pad's pins) at its level before the edge, measured by napin's
    switching deck, with an ideal source through a 1 ohm switch closed
    around the pin's two edges; the reference runs one deck per pin and
    ramp in which the same nodes are held by 100 pF capacitors whose far
    plates (driven through 1 ohm by a current source) move to the level
    the reference's own switching deck measured before each edge, right
    after the first edge; each held node must sit within 5 mV of that
    level before each edge. A factor of 2, a sign flip or a held value in
    the switching value's place break the limit once the part is above
    0.2 fF (`cargo test --release --test verify_miller`). A pin whose
    first stage has no gate-connected device (AMUXBUS_A/B, which reach
    only the analog switches' channels) holds nothing: napin's part is the
    difference of two runs of the same circuit, the reference's is zero.
  - Arcs: at every configured point (`[independent]`, unseen points
    first) and at the grid's corner (largest input transition, largest
    load): OUT ramps up and down with the other pins in the arc's `when`,
    cell_rise/fall by `.meas TRIG/TARG` from the input threshold to the
    output threshold, transitions between the slew thresholds over the
    derate, the timing sense from the output's levels at the window ends
    (within 2 % of a rail, the other rail in each window). Windows of
    10 ns plus 0.3 ns per pF of the reference's own PAD capacitance plus
    the load (napin: 8 ns plus 0.25 ns/pF of its own), largest step the
    window over 250 within 5 and 250 ps (napin: over 100 within 10 and
    500 ps).
  - The pad's limits: `PAD:max_capacitance` against the reference's PAD
    capacitance at the Liberty ramp plus the grid's largest load,
    `PAD:max_transition` against the larger of its rise and fall
    transition at the corner, `OUT:max_transition` against OUT's own
    transition measured there (`cargo test --release --test
    verify_limits`).
  - Output voltages: a quasi-static transient of the driver in the arc's
    mode (four 100 ns phases: OUT low, low with `output_voltage`'s
    4 mA into PAD, high, high with 4 mA out of PAD), each level read at its
    phase's end and required to have moved less than 0.1 mV over the
    phase's last 20 ns: `PAD:output_voltage:vol`, `voh`, `vomin`, `vomax`
    (judged once napin writes them; the reference's values are printed and
    kept in `references.json`).
- Kit comparison (e): the median relative error of each entry against the
  kit's table, at the kit's 49 index points, at the same input transition
  and the same external load (the kit indexes its tables by its own PAD
  capacitance, 1.117215 pF, plus the load; napin by its own). Limits: 25 %
  (plain), 10 % (extracted), the specification's. An entry that misses is
  left out of the released library (a delay table goes with its transition
  table) and stands on the unmet list with its error. The committed list
  `tests/cases/expected_kit_misses.toml` names every expected miss by pad,
  corner, class and entry; a run whose misses differ from it fails: a new
  miss, and a listed miss that now passes.
- Unseen points (`config/pads/sky130_fd_io__top_gpiov2.toml`,
  `[independent]`): six points fixed on 2026-12-17 by a written rule before
  any result at them (off the grid in both axes, at least one in the first
  and one in the last interval of each axis), and five marked
  `used_for_grid`: the spine's four, and (0.1 ns, 0.3 pF), whose miss on
  the plain class's fall_transition (5.21 %) led to two more loads below
  0.5 pF; a new unseen point (0.4 ns, 0.05 pF) took its place in the first
  load interval. Reports mark the used points. The grid's density rule is
  stated beside it.
- Read-back: every library is read back before it is judged; only "no such
  group or attribute" counts as absent; a duplicate, a parse error, a
  missing attribute or a timing group matching no arc fails.

## Cost and the choices behind it

The figures of this section come from one-off ngspice runs of napin's
decks with the setting in question edited by hand, made while these
settings were chosen (commits 298aea2 and 94322d8); no command in the
repository reproduces them and CI does not check them (a row on the unmet
list says so).

Each deck simulates the whole pad (no cut at a net: not built). napin's
arc decks take a largest step of the window over 100; the reference's
own decks (Gates) over 250 of their longer window, at least twice as
fine. On the plain netlist at (1.5 ns, 0.01 pF),
against the window over 1000, the step of 100 gives +0.92 % on cell_rise,
-0.88 % on rise_transition, +0.78 % on cell_fall and +0.21 % on
fall_transition, that of 200 +0.32 %, -0.27 %, +0.25 %, +0.10 %; a deck
took 14, 22 and 101 s at 100, 200 and 1000.
A capacitance deck measures up to 10 pins of one bias state one after
another (`capacitance.pins_per_deck`): each pin leaves its own level in a
ramp, holds 5 ns, comes back, and the pad settles 5 ns before the next
pin; the netlist parse and operating point (4 to 5 s a deck on the plain
netlist, 10 to 20 s on the extracted one with its transient
operating point) are paid once per deck. The reference decks run the pins
in the reverse order, so a pin that left the pad changed would show
there. On the extracted netlist OUT's falling value with a 5 ns hold is
0.26 % below that with the spine's 20 ns hold (0.02 % with 10 ns), PAD's
the same to 0.001 % (commit 298aea2). Each ramp is 10 PWL pieces with the
threshold crossings as extra points (the reference's decks use 20, and a
point at least every 4 pieces around each edge), so
ngspice puts a time point on both ends of each integration window; the
largest step is 4 pieces, at most 200 ps. Without those points the
integral interpolates a current that the trapezoidal step makes ring: 1
to 3 % off at a 50 to 200 ps largest step. Against the same deck with a
1 ps largest step (plain netlist, one pin per deck, one-off runs at commit
80c9f19), 10 pieces and a 500 ps step gave SLOW +0.18/-0.01 % (rise/fall),
OUT -0.02/-0.09 %, PAD +0.11/+0.01 % at 170 to 190 time points per pin,
and 20 pieces at 200 ps -0.04/-0.01 %, +0.01/-0.02 %, +0.02/+0.00 % at 260
to 290, against 1020 time points with the earlier fixed 10 ps step. The
parallel-finger merge makes an extracted arc run about 1.5 times faster
than Magic's netlist as written (45 s against 67 s at one point, with
measurements equal to 0.02 %).

## Measured (commit c10468a)

From `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of
commit `c10468a`, held to 2 cores, both classes afresh, the extraction
included: green in 53 min 49 s (349 tests and checks passed, 0 failed;
planted faults 10 of 10 caught). The files of that run are in `samples/`.
Earlier runs: `2a76262` green in 40 min 59 s, `58621c6` in 44 min 53 s
(PAD and OUT capacitance only); `40bd838`, the first with every pin, green
but in 64 min 55 s, past CI's hour, which the next commit's cost choices
(the extracted class's 100 ns operating point, the references on napin's
time grid, 10 pins a deck) brought back.

Independent check (d), worst error over the 11 reference points (over the
6 unseen points alone in brackets); limits 5 % or 2 ps, 5 % or 0.2 fF:

| entry | plain | extracted |
|---|---|---|
| cell_rise | 1.92 % (1.68 %) | 1.68 % (1.68 %) |
| cell_fall | 0.94 % (0.94 %) | 1.54 % (1.54 %) |
| rise_transition | 2.51 % (2.51 %) | 2.43 % (2.43 %) |
| fall_transition | 1.65 % (1.13 %) | 1.22 % (0.82 %) |
| 22 pins' capacitance (rise, fall, mean; 66 entries) | at most 0.49 % (ENABLE_INP_H rise) | at most 0.32 % (ENABLE_INP_H rise) |
| 22 pins' Miller part (rise, fall; 44 entries) | at most 0.11 fF off (PAD fall) | at most 0.09 fF off (PAD fall) |
| timing_sense | positive_unate at all 11 points | positive_unate at all 11 points |

Kit comparison (e) of the OUT-to-PAD tables, median relative error at the
kit's 49 index points (mean signed error in brackets; limit 25 % plain,
10 % extracted; "miss" entries are on the committed list of expected
misses and left out of the released library):

| entry | plain | extracted |
|---|---|---|
| cell_rise | 31.2 % miss (-30.5 %) | 3.0 % (+1.2 %) |
| cell_fall | 30.9 % miss (-28.4 %) | 6.8 % (+6.0 %) |
| rise_transition | 34.9 % miss (-32.8 %) | 3.1 % (+0.3 %) |
| fall_transition | 22.7 % (-17.4 %) | 14.6 % miss (+9.9 %) |
| timing_sense | same as the kit | same as the kit |

Each pin's capacitance, rise / fall with the first stage switching (the
Liberty values), its Miller share (switching - held, over switching) and
the error of its `capacitance` against the kit's (the datasheet has the
held values, the Miller parts, the supplies, states and first stages):

| pin | plain rise/fall fF | plain Miller share rise/fall | plain kit error | extracted rise/fall fF | extracted Miller share rise/fall | extracted kit error |
|---|---|---|---|---|---|---|
| AMUXBUS_A | 40.91 / 40.73 | 0.0 / 0.0 % | 72.5 % miss | 165.24 / 164.57 | 0.0 / 0.0 % | 11.0 % miss |
| AMUXBUS_B | 40.91 / 40.73 | 0.0 / 0.0 % | 71.2 % miss | 157.25 / 156.57 | 0.0 / 0.0 % | 10.8 % miss |
| ANALOG_EN | 5.51 / 4.67 | 19.7 / 9.8 % | 84.5 % miss | 39.74 / 38.14 | 4.7 / 1.1 % | 18.8 % miss |
| ANALOG_POL | 2.61 / 2.49 | 20.6 / 19.2 % | 85.6 % miss | 23.26 / 23.16 | 2.4 / 2.1 % | 31.3 % miss |
| ANALOG_SEL | 2.61 / 2.56 | 20.7 / 21.5 % | 84.6 % miss | 26.08 / 25.69 | 2.8 / 1.4 % | 54.5 % miss |
| DM[0] | 4.00 / 3.39 | 19.9 / 5.6 % | 41.7 % miss | 10.96 / 9.83 | 12.0 / 1.5 % | 64.2 % miss |
| DM[1] | 4.00 / 3.39 | 20.0 / 5.6 % | 21.0 % | 7.70 / 6.12 | 23.3 / 2.9 % | 47.9 % miss |
| DM[2] | 4.00 / 3.39 | 20.0 / 5.6 % | 42.6 % miss | 8.25 / 7.10 | 16.2 / 2.1 % | 19.2 % miss |
| ENABLE_H | 16.30 / 14.81 | 15.1 / 13.3 % | 14.5 % | 21.57 / 19.79 | 9.6 / 6.3 % | 13.7 % miss |
| ENABLE_INP_H | 8.74 / 8.73 | -8.1 / -3.0 % | 29.0 % miss | 12.36 / 12.33 | -5.8 / -2.6 % | 0.3 % |
| ENABLE_VDDA_H | 12.70 / 12.60 | 14.6 / 16.8 % | 61.7 % miss | 41.61 / 41.40 | 4.9 / 5.2 % | 25.7 % miss |
| ENABLE_VDDIO | 8.02 / 7.64 | 1.6 / -1.2 % | 84.9 % miss | 62.94 / 62.68 | 0.1 / -0.2 % | 20.9 % miss |
| ENABLE_VSWITCH_H | 10.96 / 10.87 | 12.0 / 14.4 % | 61.3 % miss | 35.78 / 35.32 | 10.2 / 9.9 % | 25.9 % miss |
| HLD_H_N | 5.37 / 5.74 | 14.1 / 25.5 % | 3.8 % | 7.27 / 7.48 | 11.3 / 18.1 % | 37.8 % miss |
| HLD_OVR | 4.00 / 3.39 | 20.0 / 5.6 % | 46.3 % miss | 8.70 / 7.67 | 13.9 / 1.8 % | 19.0 % miss |
| IB_MODE_SEL | 4.00 / 3.39 | 20.0 / 5.6 % | 30.8 % miss | 6.21 / 5.52 | 13.2 / 1.6 % | 9.8 % |
| INP_DIS | 4.00 / 3.39 | 20.0 / 5.6 % | 44.4 % miss | 8.20 / 7.03 | 16.5 / 2.1 % | 14.7 % miss |
| OE_N | 9.67 / 8.24 | 17.9 / 6.0 % | 64.0 % miss | 29.19 / 26.68 | 9.9 / 1.7 % | 12.2 % miss |
| SLOW | 4.00 / 3.39 | 20.0 / 5.6 % | 73.8 % miss | 18.44 / 17.41 | 6.5 / 0.8 % | 27.0 % miss |
| VTRIP_SEL | 4.00 / 3.39 | 20.0 / 5.6 % | 45.1 % miss | 8.59 / 7.44 | 15.6 / 2.0 % | 19.2 % miss |
| OUT | 12.26 / 10.74 | 18.3 / 9.1 % | 68.7 % miss | 44.96 / 41.79 | 8.7 / 4.5 % | 17.9 % miss |
| PAD | 591.13 / 588.72 | 8.6 / -1.1 % | 47.2 % miss | 1906.04 / 1912.03 | 2.1 / -0.3 % | 70.9 % miss |

Released: nothing. Against the kit, only DM[1], ENABLE_H and HLD_H_N pass
on all three entries in the plain class, and only ENABLE_INP_H in the
extracted one (IB_MODE_SEL's capacitance and fall_capacitance and
INP_DIS's fall_capacitance pass there too); every other pin misses, so
the cell is left out whole and both released libraries hold no cell; the Verilog models and ring SDFs are written from the
candidate libraries, under `build/`, marked so in their first line (and on
the unmet list).

PAD capacitance against the ramp (mean of rise and fall), the evidence that
part of it sits behind PAD's series resistors:

| ramp | plain | extracted |
|---|---|---|
| 0.01 ns | 0.264 pF | 1.232 pF |
| 0.1 ns | 0.423 pF | 1.597 pF |
| 1 ns (written) | 0.590 pF | 1.909 pF |
| 5 ns | 0.639 pF | 2.002 pF |

Tools (a-c), both classes: OpenSTA reads every written library with no
error or warning (the released ones hold no cell) and reports the pad arc
from the candidate's SDF; Yosys maps a design with the pad on the
candidate library; Icarus `-gspecify` gives the Liberty delay to the
femtosecond, and the Verilog model agrees with the Liberty functions in all
132 states checked. Planted faults (f), each on both classes, each caught
by the independent check on a value: capacitance in fF under a pF unit
(999x off), cell_rise and cell_fall swapped (36 % and 40 % off), wrong
timing sense (11 of 11 reference waveforms disagree), the first-stage pfet
on OUT with its length doubled (OUT capacitance 25 % off plain, 6.2 %
extracted), the Miller term dropped on the pin with the largest Miller
share (HLD_H_N plain, 20.0 % off; DM[1] extracted, 14.3 % off).

## Kit findings

- `sky130_fd_pr__esd_nfet_g5v0d10v5` at W=5.4 L=0.6 (two instances in the
  plain netlist; W=5.57 L=0.6 in the layout) lies outside the only bin of
  its model in `combined/sky130.lib.spice` and ngspice stops on it
  (`cargo test --release --test netlist_ngspice` runs the kit as shipped
  and expects that stop). `config/substitutions.toml` declares a same-size
  `sky130_fd_pr__nfet_g5v0d10v5` in its place; every run prints each
  substitution and the report lists them.
- The plain netlist holds no capacitor elements: flattened, it is 585
  nfets, 424 pfets and 249 resistors (`cargo test --release --test
  netlist_kit`). The extraction has 1799 MOSFET lines (Magic writes each
  finger), 422 metal-resistor halves, 37 poly resistors and 11085 non-zero
  capacitors.
- Magic reports 27 feedback entries on the flat extraction: `VSSA`,
  `VDDIO` and `VSSIO` labels on more than one unconnected node (16; in the
  SPICE output they carry the same name and so are joined, as the pad
  ring's abutment would join them), and 11 devices missing a terminal that
  Magic connects to `VSSD` (8), `PAD` (2) or `VDDIO_Q` (1). Every run
  prints them.
- PAD's charge-based capacitance depends on the ramp: part of it sits
  behind PAD's 75 and 250 ohm series resistors (the report's ramp sweep).
- On the extracted netlist SLOW's rising capacitance depends on the pad's
  history: measured in one deck after OUT's ramps had switched PAD it came
  out 5.1 % above SLOW measured from the operating point (19.39 against
  18.44 fF; the independent check, whose decks run the pins in the reverse
  order, failed on it). On the plain netlist the two agree to 0.04 %. OUT is
  measured in a deck of its own since (`alone` in the pad's
  configuration), so no pin is measured after PAD has switched.
- The first stage of most core-side inputs is a level shifter's input
  inverter (W=1 L=0.25): on the plain netlist 11 of the pins (DM[2:0],
  SLOW, INP_DIS, HLD_OVR, IB_MODE_SEL, VTRIP_SEL and others) come out at
  4.00/3.39 fF (rise/fall), with a Miller share of 20.0/5.6 %, where the
  kit gives 4.7 to 14.1 fF and a different value per pin. The Miller part
  is negative on ENABLE_INP_H (-8.1/-3.0 % plain, -5.8/-2.6 % extracted)
  and on PAD's falling edge (-1.1 % plain, -0.3 % extracted): holding the
  first stage's nets there adds charge rather than removing it. AMUXBUS_A
  and AMUXBUS_B reach only the analog switches' channels: no gate-connected
  first stage, no Miller part.
- The kit on this machine has no Liberty for `sky130_fd_io__top_gpio_ovtv2`,
  and three of its `sky130_fd_io` Liberty files (`top_pwrdetv2` tt,
  `top_sio_macro` tt 025C and 100C) do not parse: stray ` *` lines after
  the licence comment (`cargo test --release --test liberty_kit`); OpenSTA
  and Yosys stop at line 18 of the `top_sio_macro` tt 025C file too
  (`cargo test --release --test liberty_tools`).

## Stages

`env.rs` (the kit and the project folder, read once), `corner.rs` (corners
as checked records), `cli.rs` (clap) around: netlist reader (`netlist/`: parse, flatten with the declared substitution
table, the extracted class's fix-ups, first-stage devices) and the
extraction stage (`extract.rs`, Magic) -> deck templates
(`templates/*.sp`, runnable by hand) and the runner (`runner.rs`) ->
measurements (`measure/capacitance.rs`, `measure/timing.rs`) -> writers
(`liberty/`, `verilog.rs`, `sdf.rs`, `datasheet.rs`) -> checks (`verify/`: independent
ngspice runs on the class's netlist as written, kit comparison, the
expected-miss list, read-back, the released library; `checks/` and
`tools.rs`: OpenSTA, Yosys, Icarus) -> `unmet.rs`; `cache.rs` keeps the
ngspice results. Per-pad settings, each
static pin with its reason, in `config/pads/<pad>.toml`. Planted faults are
patches in `tests/faults/`, applied to a copy of the source by
`tests/faults/run.sh`, each on both classes. The script checks its list
(`tests/faults/LIST`, or the file `FAULT_LIST` names, with its patches
beside it) whole before it builds or runs anything: a missing or empty
list, a malformed row, a patch file that does not exist, does not say it
is a deliberate test bug, or does not apply to the tree makes it exit 1
(`cargo test --release --test faults_list`). The clean run each fault is
judged against is read from `$CLEAN_OUT/build/` when `CLEAN_OUT` is set
(`make faults` passes CI's sample, `build/ci`), from the tree's own
`build/` otherwise. A row's optional fifth column names the pins the
faulty run measures, or says `sample`: the pins the clean run measured
(its `results.json`), so that a faulty run of the extracted class
measures CI's sample and nothing else; against a clean run of a sample, a
row naming no pins or a pin outside it is refused. `FAULT_DRY_RUN=1`
prints each row's resolved command and runs nothing (exit 1).

`napin check-tools` ends each check in PASS, FAIL or NOT RUN (with its
reason) and prints the count of each; a check not run never counts as a
pass and does not make it exit 1, and each one stands on the unmet list in
the same words. The ring check on the released library times the edges
its OUT-to-PAD arc holds both tables of: an arc left with one edge's pair
by the kit gate (cell_rise with rise_transition, or cell_fall with
fall_transition) is timed on that edge through OpenSTA as the candidate's
is (OpenSTA's pad delay against napin's own interpolation, the SDF delay
against the one written; the SDF gives `()` for the other edge, which
OpenSTA 3.1 reads without a message), OpenSTA must find no path for the
other, and the outcome line names the edge not timed and the verdict that
left it out. An arc holding a delay table without its transition table
(which the release never writes) is refused before OpenSTA runs. The
check is NOT RUN when the released library holds the cell but no arc
(every table left out by a failing kit verdict) or no cell because the
run measured a sample of the pins (`napin run --pin`); a released
library with no cell in a run that measured every pin fails it (OpenSTA
would read the pad as a black box and time no path through it), as does
an edge or arc left out with no failing verdict behind it. Yosys check b
is NOT RUN on a released library with no cell.

Crates used: serde, serde_json, toml, thiserror, sha2, clap. nalgebra and rayon,
which the specification names for napin's own transient solver, are not
used yet: that solver is not built (see the unmet list).
