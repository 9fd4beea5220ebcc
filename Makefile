# napin: make rules. `make library` is the main job on defaults (the whole
# library: both netlist classes, every pin, the full grid, every gate);
# `make test` passes the tests (what .ci/run calls): the unit and tool
# tests, the main job's gates on CI's fixed sample, and the planted faults.
# Both start from a fresh machine: scripts/setup.sh checks the tools and
# cargo fetches the crates.

PAD     ?= sky130_fd_io__top_gpiov2
CORNER  ?= tt_tt_025C_1v80_3v30
# netlist classes: the kit's plain netlist, and Magic's extraction of its layout
CLASSES ?= plain extracted
NAPIN   := target/release/napin
# napin reads PDK_ROOT and PDK (default sky130A) itself and writes under
# this folder (out/, build/; ngspice results in build/work unless
# NAPIN_WORK names another folder). An unknown PAD, CORNER, class or pin
# stops `napin run` before any simulation.

# CI's fixed sample (`make test`; the README's "CI's sample"): the same
# command, gates and outputs as the main job, written under build/ci/, on
# the plain class whole (every pin, both ramps, the full arc grid and every
# reference, so its released library holds the cell and the arc's checks
# run on it) and on the extracted class's pin capacitances alone
# (`--caps-only`: no arc, limit or output level) on these pins: PAD and
# OUT, DM[1] (the extracted class's largest Miller share at 1 ns, the
# planted Miller fault's pin there), HLD_H_N (the plain class's largest)
# and ENABLE_INP_H (a negative Miller part on both edges). The extracted
# class's arcs, limits and output levels run in the plain class's place
# only in `make library`, whose gates are the same: a fresh CI run with
# them took 47 min 56 s on 2 cores here (commit 18f5d19), too close to the
# hour. The extracted sample's released library holds no cell (not every
# pin the kit gives a capacitance is measured); check-tools and the unmet
# list say what was not run.
CI_OUT  := build/ci
CI_EXTRACTED_PINS := PAD OUT DM[1] HLD_H_N ENABLE_INP_H

.PHONY: all setup build library run ci-sample merge check faults unit test unmet clean

all: library

setup:
	bash scripts/setup.sh

build: setup
	cargo build --release --locked -j $$(nproc)

# the main job: one file per pad, corner and class under out/lib/, merged
# per class by the rules below, then the tool checks
library: build
	$(NAPIN) run --pad $(PAD) --corner $(CORNER) $(foreach c,$(CLASSES),--class $(c))
	$(MAKE) merge OUTDIR=out BUILDDIR=build
	$(NAPIN) check-tools --pad $(PAD) --corner $(CORNER) $(foreach c,$(CLASSES),--class $(c))

# the name earlier versions gave the main job
run: library

# CI's sample: both classes, the extracted one on CI_EXTRACTED_PINS
ci-sample: build
	$(NAPIN) run --pad $(PAD) --corner $(CORNER) --class plain --out $(CI_OUT)
	$(NAPIN) run --pad $(PAD) --corner $(CORNER) --class extracted --caps-only $(foreach p,$(CI_EXTRACTED_PINS),--pin '$(p)') --out $(CI_OUT)
	$(MAKE) merge OUTDIR=$(CI_OUT) BUILDDIR=$(CI_OUT)/build
	$(NAPIN) check-tools --pad $(PAD) --corner $(CORNER) --class plain --class extracted --out $(CI_OUT)

OUTDIR   ?= out
BUILDDIR ?= build
merge: $(foreach c,$(CLASSES),$(OUTDIR)/napin_sky130_fd_io__$(CORNER)__$(c).lib $(BUILDDIR)/candidate/napin_sky130_fd_io__$(CORNER)__$(c).lib)

define merge_class
$(OUTDIR)/napin_sky130_fd_io__$(CORNER)__$(1).lib: $$(wildcard $(OUTDIR)/lib/*__$(CORNER)__$(1).lib)
	$$(NAPIN) merge --name napin_sky130_fd_io__$(CORNER)__$(1) --out $$@ $$(sort $$(wildcard $(OUTDIR)/lib/*__$(CORNER)__$(1).lib))

$(BUILDDIR)/candidate/napin_sky130_fd_io__$(CORNER)__$(1).lib: $$(wildcard $(BUILDDIR)/*/$(CORNER)/$(1)/candidate.lib)
	mkdir -p $(BUILDDIR)/candidate
	$$(NAPIN) merge --name napin_sky130_fd_io__$(CORNER)__$(1)_candidate --out $$@ $$(sort $$(wildcard $(BUILDDIR)/*/$(CORNER)/$(1)/candidate.lib))
endef
$(foreach c,$(CLASSES),$(eval $(call merge_class,$(c))))

unit: setup
	cargo test --release --locked -j $$(nproc)

# the planted faults, against the clean run of CI's sample
faults: build
	CLEAN_OUT=$(CI_OUT) bash tests/faults/run.sh

unmet: build
	$(NAPIN) unmet

# the test command: unit and tool tests, the main job's gates on CI's
# sample with checks a to e, the planted faults (f); .ci/run then prints
# the unmet list (g)
test: unit ci-sample faults

clean:
	rm -rf build out
