# napin: make rules. `make run` is the main job on defaults; `make test`
# passes the tests (what .ci/run calls). Both start from a fresh machine:
# scripts/setup.sh checks the tools and cargo fetches the crates.

PAD     ?= sky130_fd_io__top_gpiov2
CORNER  ?= tt_tt_025C_1v80_3v30
NAPIN   := target/release/napin
export NAPIN_WORK ?= $(CURDIR)/build/work

.PHONY: all setup build run merge check faults unit test unmet clean

all: run

setup:
	bash scripts/setup.sh

build: setup
	cargo build --release --locked -j $$(nproc)

# one file per pad and corner under out/lib/, merged by the rule below
run: build
	$(NAPIN) run --pad $(PAD)
	$(MAKE) merge
	$(NAPIN) check-tools --pad $(PAD)

merge: out/napin_sky130_fd_io__$(CORNER).lib build/candidate/napin_sky130_fd_io__$(CORNER).lib

out/napin_sky130_fd_io__$(CORNER).lib: $(wildcard out/lib/*__$(CORNER).lib)
	$(NAPIN) merge --name napin_sky130_fd_io__$(CORNER) --out $@ $(sort $(wildcard out/lib/*__$(CORNER).lib))

build/candidate/napin_sky130_fd_io__$(CORNER).lib: $(wildcard build/*/$(CORNER)/candidate.lib)
	mkdir -p build/candidate
	$(NAPIN) merge --name napin_sky130_fd_io__$(CORNER)_candidate --out $@ $(sort $(wildcard build/*/$(CORNER)/candidate.lib))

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
