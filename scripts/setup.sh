#!/usr/bin/env bash
# Set-up on a fresh machine of this project's kind: the EDA tools and the
# sky130A kit are part of the machine image; this script checks that each
# one napin calls is there (a missing tool is an error, never a skip).
# Rust crates are fetched by cargo from crates.io.
set -euo pipefail
missing=0
for t in ngspice magic sta yosys iverilog vvp cargo git make python3; do
  if ! command -v "$t" >/dev/null 2>&1; then
    echo "setup: required tool '$t' not found on PATH" >&2
    missing=1
  fi
done
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for f in "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice" \
         "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" \
         "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
         "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/mag/sky130_fd_io__top_gpiov2.mag" \
         "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib" \
         "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"; do
  if [ ! -f "$f" ]; then
    echo "setup: kit file missing: $f" >&2
    missing=1
  fi
done
[ "$missing" = 0 ] || exit 1
cargo fetch --locked 2>/dev/null || cargo fetch
echo "setup: tools and kit present; crates fetched"
