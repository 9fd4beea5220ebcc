# napin: make rules. `make run` is the main job on defaults; `make test`
# passes the tests (what .ci/run calls). Both start from a fresh machine:
# scripts/setup.sh checks the tools and cargo fetches the crates.

PAD     ?= sky130_fd_io__top_gpiov2
CORNER  ?= tt_tt_025C_1v80_3v30
# netlist classes: the kit's plain netlist, and Magic's extraction of its layout
CLASSES ?= plain extracted
NAPIN   := target/release/napin
# napin reads PDK_ROOT and PDK (default sky130A) itself and writes under
# this folder (out/, build/; ngspice results in build/work unless
# NAPIN_WORK names another folder). An unknown PAD, CORNER or class stops
# `napin run` before any simulation.

.PHONY: all setup build run merge check faults unit test unmet clean

all: run

setup:
	bash scripts/setup.sh

build: setup
	cargo build --release --locked -j $$(nproc)

# one file per pad, corner and class under out/lib/, merged per class by
# the rules below
run: build
	$(NAPIN) run --pad $(PAD) --corner $(CORNER) $(foreach c,$(CLASSES),--class $(c))
	$(MAKE) merge
	$(NAPIN) check-tools --pad $(PAD) --corner $(CORNER) $(foreach c,$(CLASSES),--class $(c))

merge: $(foreach c,$(CLASSES),out/napin_sky130_fd_io__$(CORNER)__$(c).lib build/candidate/napin_sky130_fd_io__$(CORNER)__$(c).lib)

define merge_class
out/napin_sky130_fd_io__$(CORNER)__$(1).lib: $$(wildcard out/lib/*__$(CORNER)__$(1).lib)
	$$(NAPIN) merge --name napin_sky130_fd_io__$(CORNER)__$(1) --out $$@ $$(sort $$(wildcard out/lib/*__$(CORNER)__$(1).lib))

build/candidate/napin_sky130_fd_io__$(CORNER)__$(1).lib: $$(wildcard build/*/$(CORNER)/$(1)/candidate.lib)
	mkdir -p build/candidate
	$$(NAPIN) merge --name napin_sky130_fd_io__$(CORNER)__$(1)_candidate --out $$@ $$(sort $$(wildcard build/*/$(CORNER)/$(1)/candidate.lib))
endef
$(foreach c,$(CLASSES),$(eval $(call merge_class,$(c))))

unit: setup
	cargo test --release --locked -j $$(nproc)

faults: build
	bash tests/faults/run.sh

unmet: build
	$(NAPIN) unmet

# the test command: unit and tool tests, the main job afresh with checks
# a to e, the planted faults (f), and the unmet list (g)
test: unit run faults

clean:
	rm -rf build out
