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
at the Liberty ramp and at 1 ns; the pad's Liberty limits
(`max_capacitance`, `max_transition`, `default_max_transition`) and its
driver's `output_voltage`; a datasheet and a kit-findings report; two
netlist classes (below). Both classes' released libraries hold the cell
(every pin capacitance, the limits, the output levels); the kit gate
leaves out the plain class's OUT-to-PAD tables and the extracted class's
fall pair (below). Everything the specification asks for that is not
built or not met is printed by `napin unmet` and by CI; `samples/unmet.txt`
is that list as of the run below.

## The two commands

On a fresh machine of this project's kind (ngspice 45, Magic 8.3, OpenSTA,
Yosys, Icarus and the sky130A kit under `$PDK_ROOT` come with the machine;
`scripts/setup.sh` checks each one and fails if one is missing; cargo
fetches the crates), with `PDK_ROOT` set (here `/opt/pdk`):

```sh
make library   # the main job on defaults: this pad and corner, both classes, every pin, libraries under out/
make test      # passes the tests: cargo tests, the main job's gates on CI's fixed sample, the planted faults (f)
```

`make run` is the same as `make library`. `make library
CORNER=ff_ff_n40C_1v95_5v50` runs that corner (or stops before any
simulation if it is not a stated corner); `PAD=` and `CLASSES=` likewise.

CI (`.ci/run`) runs `make test` with an empty HOME and a fresh ngspice work
folder, then prints the unmet list of its sample's run (g) and a pass/fail
total. CI's sample (`make ci-sample`, written under `build/ci/`) is the
main job's command with the same gates and outputs on a fixed, stated
part of the library: the plain class whole (every pin, both ramps, the
full grid, every reference, the limits and output levels, so its released
library holds the cell and every gate kind runs on it), and the extracted
class's pin capacitances alone (`napin run --caps-only`: both ramps,
switching and held, with their independent checks; no arc, limit or
output level) on five pins: PAD and OUT, DM[1] (the extracted class's
largest Miller share at 1 ns, the planted Miller fault's pin there),
HLD_H_N (the plain class's largest) and ENABLE_INP_H (a negative Miller
part on both edges). The sample's extracted released library holds no
cell by the whole-cell rule; check-tools prints the checks it does not run
on that class as NOT RUN and the unmet list says so. The faults that act
on arc values run on the plain class only. With the extracted class's
arcs in the sample (its full grid, references, limits and output levels),
a fresh CI run took 47 min 56 s on 2 cores of this machine (commit
`18f5d19`, all green), too close to the hour for a slower machine of the
same kind; those are `make library`'s, with the same gates, and
`samples/` holds its outputs.

## Command line

`napin --help`, `napin <command> --help` and `--version` on every command
print without running anything.

```sh
napin run [--pad P]... [--corner C]... [--class plain|extracted]... [--pin PIN]... [--caps-only] [--out DIR] [--work DIR]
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
count, the Miller shares, the datasheet's and findings report's paths,
then a closing summary with each class's median pin-capacitance error
against the kit (a figure, not a gate) and, for a `--pin` run, the pins
it did not measure (lines of `make library` at commit `18f5d19`, below):

```
napin: sky130_fd_io__top_gpiov2 plain: phase 1, 22 pins' capacitance in 8 decks and 8 reference decks
...
napin: summary after 112 s:
napin:   sky130_fd_io__top_gpiov2 tt_tt_025C_1v80_3v30 plain: 78 entries measured, 73 released, 5 left out; median pin-capacitance error against the kit over 22 pins: 68.7 % (a figure, not a gate)
napin:   sky130_fd_io__top_gpiov2 tt_tt_025C_1v80_3v30 extracted: 78 entries measured, 76 released, 2 left out; median pin-capacitance error against the kit over 22 pins: 8.2 % (a figure, not a gate)
napin:   unmet list: 39 rows (`napin unmet`)
```

(112 s because most decks came from the result cache of earlier runs of
the same decks; the cost of a fresh run is under "Measured".)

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

Which class to use for sign-off: `extracted`. It carries what the layout
adds to the schematic (junction areas, wiring capacitance, the drawn
resistors), and its OUT-to-PAD tables agree with the kit's within 3.0 to
6.9 % (median) on cell_rise, cell_fall and rise_transition; its
fall_transition is 14.4 % off and left out. The plain netlist has none of
those parasitics: its delays and transitions are 17 to 33 % faster than
the kit's on average, its pin capacitances 26 to 89 % smaller, and the kit
gate leaves out all its tables. Use the plain class to see what the
schematic alone gives. Neither class has wire resistance (Magic crashes
on it here), so the extracted class's delays lack the wires' RC.

## Pin capacitance: the convention

napin's pin capacitance is the specification's invariant: the charge an
ideal linear edge on the pin delivers between the kit header's slew
thresholds (20 % and 80 %), divided by the swing between them, rise and
fall; Liberty's `capacitance` is their mean. The value depends on the
edge: part of PAD's capacitance sits behind its 75 and 250 ohm series
resistors and charges only at a slow edge, and a first stage's Miller
charge depends on how far it switches during the edge. The Liberty
values are measured with the field's convention: the edge whose Liberty
transition is the smallest input transition of napin's own slew index
(0.01 ns, a 16.67 ps ramp 0-100 % with the header's thresholds and
derate). That is how Synopsys Liberty NCX's public input-capacitance decks
measure it (the library's smallest slew index, e.g.
`creation/PassTransistor/Or3/cCpr/cCpr.sp` of the public repository
sepandhaghighi/VLSI-Lib: "Lib Slew Index(ps): 10", "Input Transition
Time(ps): 10", driver waveform `snps_predriver`, which the kit's header
names too), and CharLib's charge integration
(`charlib/characterizer/procedures/pin_capacitance/charge_integration.py`
of stineje/CharLib: the fastest data slew by default). The datasheet gives
every pin also at a 1 ns ramp (`capacitance.datasheet_ramps_s`), switching
and held, and PAD at 10 ps, 100 ps and 5 ns too: a user who drives PAD
with a slow edge sees 1.9 pF (extracted) there, not the Liberty's 1.31 pF.
Each Liberty header comment states this convention.

Every edge starts from a settled pad: the pins of one bias state are
measured one after another in one deck, each pin's first edge 500 ns after
the previous pin's last edge (the first pin's 500 ns after the operating
point), its second edge 500 ns after its first. The independent
reference holds 1 us before every edge, so a value still moving after
500 ns would show there as a difference. Measured while this was chosen
(runs named in `src/measure/capacitance.rs` and `src/reference/grid.rs`):
with napin's earlier 5 ns, the plain netlist's PAD held at 1 ns fell from
595.10 fF (5 ns) to 594.34 (100 ns) and 593.99 fF (1 us), which took its
Miller part 20 % off the reference's; ENABLE_VDDIO's 1 ns rise after its
fall is 8.022 fF after 5 ns, 8.107 after 1 us and 8.140 from the DC
operating point (a slow node pushed to -0.41 V by the fall).

## What `make library` writes

For each class `<class>` (`plain`, `extracted`):

- `build/<pad>/<corner>/<class>/candidate.lib`: every measured entry (the
  candidate library), each entry the release left out marked by a comment
  on the line before it with the verdict that left it out;
  `candidate_caps.lib`: the capacitances alone, checked before any arc is
  run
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
  run, each naming the command and commit that made it: each pin's related
  supply, rise and fall capacitance with the first stage switching and
  held, the Miller part and share, at the Liberty ramp (whose switching
  values Liberty carries) and at 1 ns, the kit's value and napin's error
  against it, the bias state and the first-stage devices; PAD against the
  ramp; the largest Miller share at each ramp; rewritten after each class's
  run from what is under `build/`; a class whose last run failed keeps its
  earlier run's section, marked so
- `out/findings/<pad>__<corner>.md`: the kit-findings report, the document
  a kit maintainer reads: every pin's capacitance against the kit's per
  class, with the independent check's value, the 1 ns value and the Miller
  share at each ramp, the bias state, the first stage and the extraction
  style as evidence; the kit gate's medians per table kind and class of
  arcs with the error at each of the kit's loads; the substitution,
  Magic's feedback, how the kit indexes its PAD tables, the kit files that
  do not parse; each section names the command and commit that made it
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

The released library holds an entry only when every verdict it needs
passes: a pin capacitance, a pin's limit and each output level need the
independent check's; a timing table needs the independent check's on the
arc and the kit gate's on its table kind and class of arcs (a delay table
goes with its transition table); a timing sense both. A cell is released
only with every pin capacitance the kit's Liberty gives (capacitance,
rise_capacitance, fall_capacitance on PAD, AMUXBUS_A/B and 19 inputs);
otherwise the cell is left out whole and the library is written with no
cell and a header comment saying why, never with a pin whose capacitance
a tool would read as zero (OpenSTA check (a) fails on a released library
with such a pin). In `make library` both classes release the cell: the
plain class without an arc (the kit gate leaves out all four tables), the
extracted class with the OUT-to-PAD arc's cell_rise and rise_transition
(its fall_transition misses the kit, and cell_fall goes with it).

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
    500 ns; `src/reference/grid.rs` gives what the hold changes). Time grid: 20 PWL pieces per ramp with the slew thresholds as
    points (napin: 10 for 1 ns, 6 for 16.67 ps), a point at least every
    4 pieces (at most 100 ps) from 2 steps before to 4 after each ramp
    (napin: every piece is a time point, its largest step 10 ns), so twice as fine or
    finer around every edge (`reference_independence` compares the
    reference's gaps with napin's constants); between edges ngspice's
    truncation-error control sets the step, up to 20 ns.
  - The Miller part (switching minus held, each pin and edge, at each
    ramp napin ran) against the reference's, within 5 % or 0.2 fF: napin
    holds each output net of a pin's first stage (the drain and source
    nets of the MOSFETs whose gate is on the pin's nets, other than the
    pad's pins) at its level before the edge, measured by napin's
    switching deck, with an ideal source through a 1 ohm switch (ngspice's
    `sw`, its control moving over 100 ps) closed around the pin's two edges; the reference runs one deck per pin and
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
    against the group napin writes (napin's own decks,
    `templates/dc_output.sp`: a quasi-static transient, OUT starting low
    and ramping, 50 ns with no load then the load ramped in and held
    150 ns, each level read twice 20 ns apart and required to agree within
    0.2 mV).
- Kit comparison (e), the specification's rule: the median relative error
  against the kit's shipped timing tables, one median per table kind
  (cell_rise, cell_fall, rise_transition, fall_transition) per class of
  arcs (`OUT-to-PAD combinational`, over every drive mode measured; one so
  far) per netlist class, over the kit's index points (49 per arc), each
  at the same input transition and the same external load (the kit indexes
  its tables by its own PAD capacitance, 1.117215 pF, plus the load; napin
  by its own). Limits: 25 % (plain), 10 % (extracted), the
  specification's; no wider bound is used. A table kind that misses is
  left out of every arc of its class with its pair and stands on the unmet
  list with its median and mean signed error. Each arc's timing sense is
  compared with the kit's on its own. The committed list
  `tests/cases/expected_kit_misses.toml` names every expected miss by pad,
  corner, netlist class and `<class of arcs>:<table>`; a run whose misses
  differ from it fails: a new miss, and a listed miss that now passes.
  `cargo test --release --test verify_kit` takes the median over two arcs
  of one class in both orders and just past each limit on each side.
  Pin capacitances are not judged against the kit: the specification
  defines them by their invariant and judges them against the independent
  run; each pin's difference from the kit is a finding (the findings
  report, the datasheet), and the pad's median over its pins is printed in
  the summary as a figure.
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
another (`capacitance.pins_per_deck`), at one ramp: each pin leaves its
own level in a ramp, holds 500 ns, comes back, and the pad settles 500 ns
before the next pin; the netlist parse and operating point (4 to 5 s a
deck on the plain netlist, 10 to 20 s on the extracted one with its
transient operating point) are paid once per deck. Each ramp is 10 PWL
pieces (at least 2.5 ps each: 6 at the 16.67 ps Liberty ramp) with the
threshold crossings as extra points; every PWL point is a breakpoint, so
ngspice puts a time point on both ends of each integration window and at
every piece, and its own step control sets the step between the ramps, up
to 10 ns. Without time points at the window's ends the integral
interpolates a current that the trapezoidal step makes ring: 1 to 3 % off
at a 50 to 200 ps largest step. Against the same deck with a 1 ps largest
step (plain netlist, one pin per deck, one-off runs at commit 80c9f19),
10 pieces and a 500 ps step gave SLOW +0.18/-0.01 % (rise/fall), OUT
-0.02/-0.09 %, PAD +0.11/+0.01 %; at the Liberty ramp, HLD_H_N and SLOW
in one deck with a 200 ps step were within 0.007 % of a 1 ps step, and a
four-pin deck with the 500 ns holds gave the same charges with a 10 ns
step as with 200 ps within 0.013 % in 13 s against 4 min 15 s (one-off
runs of this issue's decks; `src/measure/capacitance.rs`). The held
deck's switch control moves over 100 ps: with 1 ps (two breakpoints 1 ps
apart) under the 10 ns step, ngspice stopped with "timestep too small" on
several plain held decks where a switch closed.
The
parallel-finger merge makes an extracted arc run about 1.5 times faster
than Magic's netlist as written (45 s against 67 s at one point, with
measurements equal to 0.02 %).

## Measured (commit 18f5d19)

From `make library` (both classes, every pin; `NAPIN_JOBS=7`) on a clone
of commit `18f5d19`; the files of that run are in `samples/`. Many of its
decks came from the result cache of earlier runs of the same decks (each
entry checked on reading, `src/cache.rs`); the cost of CI's sample run
afresh is given at the end of this section.

Independent check (d): each entry's worst error against the reference
(`src/reference/`, decks and measurement of its own): for the tables the
relative error; for the rest the share of what the limit allows there
(1.00 is the limit), with the relative error in brackets where it says
more (limits 5 % or 2 ps, 5 % or 0.2 fF, 5 % or 1 mV):

| entries | plain | extracted |
|---|---|---|
| cell_rise, worst of 11 points (6 unseen) | 2.67 % | 1.76 % |
| cell_fall | 1.17 % | 1.33 % |
| rise_transition | 2.45 % | 2.43 % |
| fall_transition | 1.65 % | 1.11 % |
| timing_sense | positive_unate at all 11 points | positive_unate at all 11 points |
| 22 pins' capacitance at the Liberty ramp (66 entries) | 0.03 of the allowed (ENABLE_INP_H rise, 0.17 %) | 0.01 (ENABLE_INP_H fall, 0.04 %) |
| the same at 1 ns (66) | 0.06 (OE_N rise, 0.29 %) | 0.07 (DM[1] rise, 0.33 %) |
| Miller part at the Liberty ramp (44) | 0.03 (ENABLE_INP_H fall) | 0.05 (ANALOG_EN fall, 0.009 fF off) |
| Miller part at 1 ns (44) | 0.64 (PAD fall, -5.48 against -5.32 fF) | 0.29 (PAD rise, 41.6 against 42.2 fF) |
| PAD:max_capacitance | 0.00 | 0.00 |
| PAD:max_transition | 0.21 (1.07 %) | 0.01 |
| OUT:max_transition | 0.00 | 0.00 |
| PAD:output_voltage vol/voh/vomin/vomax | 0.00 to 0.01 | 0.00 to 0.01 |

Kit gate (e), the median relative error of the OUT-to-PAD class of arcs
at the kit's 49 index points (mean signed error in brackets; "miss" kinds
are on the committed list of expected misses and left out of the released
library with their pair):

| table kind | plain (limit 25 %) | extracted (limit 10 %) |
|---|---|---|
| cell_rise | 31.2 % miss (-30.5 %) | 3.0 % (+1.2 %) |
| cell_fall | 30.9 % miss (-28.6 %) | 6.9 % (+6.0 %) |
| rise_transition | 34.8 % miss (-32.8 %) | 3.1 % (+0.3 %) |
| fall_transition | 21.7 % (-17.5 %), left out with cell_fall | 14.4 % miss (+9.8 %) |
| timing_sense | same as the kit | same as the kit |

The extracted fall_transition is about +15 % at every external load up to
2.35 pF and +1.6 to +7.8 % above (the findings report's per-load rows).

Released: plain 73 of 78 measured entries (every pin's three
capacitances, PAD's and OUT's limits, PAD's output levels; no arc);
extracted 76 of 78 (the same and the arc's cell_rise and
rise_transition). Median pin-capacitance error against the kit (each
pin's `capacitance`, a figure, not a gate): plain 68.7 %, extracted
8.2 %.

Each pin's capacitance, rise / fall with the first stage switching, at
the Liberty ramp (16.67 ps, written to Liberty) and at 1 ns (the
datasheet), the Miller share (switching - held, over switching) at each
ramp, and the signed error of the Liberty `capacitance` against the
kit's (the datasheet and the findings report have the held values, the
Miller parts, the supplies, states and first stages):

| pin | plain fF (Liberty ramp) | plain fF (1 ns) | plain Miller share (Liberty / 1 ns, rise/fall) | plain vs kit | extracted fF (Liberty ramp) | extracted fF (1 ns) | extracted Miller share (Liberty / 1 ns) | extracted vs kit |
|---|---|---|---|---|---|---|---|---|
| AMUXBUS_A | 27.68 / 30.12 | 40.91 / 40.73 | 0.0 / 0.0 %; 0.0 / 0.0 % | -80.5 % | 144.88 / 144.19 | 165.24 / 164.57 | 0.0 / 0.0 %; 0.0 / 0.0 % | -2.7 % |
| AMUXBUS_B | 27.68 / 30.12 | 40.91 / 40.73 | 0.0 / 0.0 %; 0.0 / 0.0 % | -79.6 % | 136.01 / 135.28 | 157.25 / 156.57 | 0.0 / 0.0 %; 0.0 / 0.0 % | -4.2 % |
| ANALOG_EN | 4.50 / 4.14 | 5.51 / 4.67 | 0.3 / -0.9 %; 19.7 / 9.8 % | -86.8 % | 37.67 / 37.36 | 39.74 / 38.14 | -0.0 / -0.2 %; 4.7 / 1.1 % | +14.4 % |
| ANALOG_POL | 2.09 / 1.98 | 2.61 / 2.49 | -0.2 / -1.0 %; 20.6 / 19.2 % | -88.5 % | 22.60 / 22.50 | 23.26 / 23.16 | -0.1 / -0.3 %; 2.4 / 2.1 % | +27.6 % |
| ANALOG_SEL | 2.08 / 1.98 | 2.61 / 2.56 | -0.4 / -1.0 %; 20.7 / 21.5 % | -87.9 % | 25.32 / 25.24 | 26.08 / 25.69 | -0.0 / -0.1 %; 2.8 / 1.4 % | +50.8 % |
| DM[0] | 3.23 / 3.11 | 4.00 / 3.39 | -0.3 / -2.5 %; 20.0 / 5.6 % | -49.9 % | 9.64 / 9.55 | 10.96 / 9.83 | -0.3 / -1.1 %; 12.0 / 1.5 % | +51.5 % |
| DM[1] | 3.23 / 3.11 | 4.00 / 3.39 | -0.3 / -2.5 %; 20.0 / 5.6 % | -32.2 % | 5.87 / 5.76 | 7.70 / 6.12 | -1.4 / -3.0 %; 23.3 / 2.9 % | +24.4 % |
| DM[2] | 3.23 / 3.11 | 4.00 / 3.39 | -0.3 / -2.5 %; 20.0 / 5.6 % | -50.8 % | 6.92 / 6.83 | 8.24 / 7.10 | -0.5 / -1.6 %; 16.1 / 2.1 % | +6.8 % |
| ENABLE_H | 12.64 / 11.49 | 16.33 / 14.81 | -11.2 / -10.6 %; 15.2 / 13.3 % | -33.7 % | 18.71 / 17.36 | 21.59 / 19.79 | -5.4 / -6.0 %; 9.7 / 6.3 % | -0.8 % |
| ENABLE_INP_H | 8.13 / 7.49 | 8.78 / 8.79 | -17.7 / -18.3 %; -7.4 / -2.3 % | -36.5 % | 11.69 / 11.23 | 12.42 / 12.35 | -13.0 / -11.4 %; -5.2 / -2.4 % | -6.9 % |
| ENABLE_VDDA_H | 9.99 / 9.93 | 12.69 / 12.60 | -9.2 / -5.3 %; 14.5 / 16.8 % | -69.8 % | 38.67 / 38.35 | 41.61 / 41.40 | -1.8 / -1.5 %; 4.9 / 5.2 % | +16.7 % |
| ENABLE_VDDIO | 7.57 / 7.27 | 8.10 / 7.64 | -6.3 / -4.8 %; 2.4 / -1.2 % | -85.7 % | 59.29 / 59.13 | 63.05 / 62.67 | -0.7 / -0.7 %; 0.2 / -0.2 % | +13.9 % |
| ENABLE_VSWITCH_H | 8.86 / 8.84 | 10.96 / 10.87 | -9.6 / -4.8 %; 12.0 / 14.4 % | -68.7 % | 30.20 / 30.49 | 35.78 / 35.31 | -6.3 / -3.9 %; 10.2 / 9.9 % | +7.5 % |
| HLD_H_N | 3.94 / 3.95 | 5.37 / 5.74 | -18.8 / -7.3 %; 14.1 / 25.5 % | -26.3 % | 5.84 / 5.75 | 7.27 / 7.48 | -11.5 / -5.7 %; 11.3 / 18.1 % | +8.3 % |
| HLD_OVR | 3.23 / 3.11 | 4.00 / 3.39 | -0.3 / -2.5 %; 20.0 / 5.6 % | -53.9 % | 7.49 / 7.40 | 8.70 / 7.67 | -0.3 / -1.3 %; 13.9 / 1.8 % | +8.2 % |
| IB_MODE_SEL | 3.23 / 3.11 | 4.00 / 3.39 | -0.3 / -2.5 %; 20.0 / 5.6 % | -40.6 % | 5.42 / 5.36 | 6.21 / 5.52 | -0.1 / -1.0 %; 13.2 / 1.6 % | +0.9 % |
| INP_DIS | 3.23 / 3.11 | 4.00 / 3.39 | -0.3 / -2.5 %; 20.0 / 5.6 % | -52.2 % | 6.85 / 6.75 | 8.20 / 7.04 | -0.5 / -1.6 %; 16.5 / 2.1 % | +2.4 % |
| OE_N | 8.04 / 7.54 | 9.67 / 8.24 | -0.2 / -2.2 %; 17.9 / 5.9 % | -68.7 % | 26.14 / 25.72 | 29.19 / 26.68 | -0.3 / -1.1 %; 9.9 / 1.7 % | +4.2 % |
| SLOW | 3.23 / 3.11 | 4.00 / 3.39 | -0.3 / -2.5 %; 20.0 / 5.6 % | -77.5 % | 17.13 / 17.04 | 18.44 / 17.41 | -0.1 / -0.5 %; 6.5 / 0.8 % | +21.0 % |
| VTRIP_SEL | 3.23 / 3.11 | 4.00 / 3.39 | -0.3 / -2.5 %; 20.0 / 5.6 % | -52.9 % | 7.25 / 7.16 | 8.59 / 7.44 | -0.5 / -1.5 %; 15.6 / 2.0 % | +7.2 % |
| OUT | 10.12 / 9.52 | 12.26 / 10.73 | -0.2 / -2.0 %; 18.3 / 9.1 % | -73.3 % | 40.98 / 40.44 | 44.96 / 41.90 | -0.3 / -0.9 %; 8.7 / 2.3 % | +10.6 % |
| PAD | 287.13 / 292.51 | 591.13 / 588.69 | -0.4 / -0.4 %; 8.6 / -0.9 % | -74.1 % | 1305.53 / 1312.59 | 1907.34 / 1912.05 | -0.0 / -0.1 %; 2.2 / -0.3 % | +17.2 % |

PAD capacitance against the ramp (0-100 %), mean of rise and fall:

| ramp | plain | extracted |
|---|---|---|
| 10 ps | 0.264 pF | 1.232 pF |
| 16.67 ps (Liberty) | 0.290 pF | 1.309 pF |
| 100 ps | 0.423 pF | 1.597 pF |
| 1 ns | 0.590 pF | 1.910 pF |
| 5 ns | 0.639 pF | 2.003 pF |

The driver's output levels at 4 mA (`output_voltage`): plain vol
41.7 mV, voh 3.1626 V; extracted vol 41.3 mV, voh 3.1566 V; vomin and
vomax within 0.1 mV of the rails.

Tools (a-c, `napin check-tools` of that run): OpenSTA reads every written
library with no error or warning and finds a capacitance on every pin the
kit gives one in both released libraries; the ring through the pad gives
the pad arc from the candidate's SDF on both classes, and from the
extracted class's released library on its rise edge (4.353051 ns); on the
plain released library, which holds no arc, the ring check is NOT RUN (on
the unmet list); Yosys maps a design with the pad on every library;
Icarus `-gspecify` gives the Liberty delay within 1 ps and the Verilog
model agrees with the Liberty functions in every state checked (17
passed, 0 failed, 1 not run).

CI_FIGURES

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
- The kit's pin capacitances match a fast edge: measured at the Liberty
  ramp (the slew index's 0.01 ns), the extracted class's pins are within
  8.2 % of the kit's at the median (AMUXBUS_A -2.7 %, IB_MODE_SEL +0.9 %,
  ENABLE_H -0.8 %; the widest DM[0] +51.5 % and ANALOG_SEL +50.8 %), where
  at 1 ns, as napin measured until this release, they were 9.8 to 70.9 %
  off; the plain class is 26 to 89 % below the kit (no wiring, no junction
  areas). Every pin's value, its evidence and the per-load errors of the
  tables are in `samples/findings_*.md`.
- PAD's charge-based capacitance depends on the ramp: part of it sits
  behind PAD's 75 and 250 ohm series resistors (PAD against the ramp,
  above: 1.31 pF at the Liberty ramp, 1.91 pF at 1 ns, extracted).
- On the extracted netlist SLOW's rising capacitance depends on the pad's
  history: measured in one deck after OUT's ramps had switched PAD it came
  out 5.1 % above SLOW measured from the operating point (19.39 against
  18.44 fF; the independent check, whose decks run the pins in the reverse
  order, failed on it). On the plain netlist the two agree to 0.04 %. OUT is
  measured in a deck of its own since (`alone` in the pad's
  configuration), so no pin is measured after PAD has switched.
- The first stage of most core-side inputs is a level shifter's input
  inverter (W=1 L=0.25): on the plain netlist 8 of the pins (DM[2:0],
  SLOW, INP_DIS, HLD_OVR, IB_MODE_SEL, VTRIP_SEL) come out at 3.23/3.11 fF
  (rise/fall) at the Liberty ramp and 4.00/3.39 fF at 1 ns, where the kit
  gives 4.7 to 14.1 fF and a different value per pin. The Miller part
  changes sign with the ramp: at the Liberty ramp it is negative on almost
  every pin of both classes (ENABLE_INP_H -17.7/-18.3 % plain), because
  the held value exceeds the switching one (the stage's free output is
  pushed along with the input through its gate-drain capacitance); at
  1 ns it is positive, up to 25.5 % (HLD_H_N fall, plain), except on
  ENABLE_INP_H and the falling edges of ENABLE_VDDIO and PAD. AMUXBUS_A and AMUXBUS_B reach only
  the analog switches' channels: no gate-connected first stage, no Miller
  part.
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
measurements (`measure/capacitance.rs`, `measure/timing.rs`,
`measure/output_voltage.rs`) -> writers (`liberty/`, with the limits in
`liberty/limits.rs`; `verilog.rs`, `sdf.rs`, `datasheet.rs`,
`findings.rs`) -> checks (`reference/`: the independent reference's
decks and measurement; `verify/`: its judging, the kit gate, the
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
