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
# the kit napin reads: $PDK_ROOT (required) and $PDK under it (default sky130A)
if [ -z "${PDK_ROOT:-}" ]; then
  echo "setup: PDK_ROOT is not set: it must name the folder holding the kits (e.g. /opt/pdk)" >&2
  exit 1
fi
KIT="$PDK_ROOT/${PDK:-sky130A}"
for f in "$KIT/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice" \
         "$KIT/libs.tech/combined/sky130.lib.spice" \
         "$KIT/libs.tech/magic/${PDK:-sky130A}.magicrc" \
         "$KIT/libs.ref/sky130_fd_io/mag/sky130_fd_io__top_gpiov2.mag" \
         "$KIT/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib" \
         "$KIT/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"; do
  if [ ! -f "$f" ]; then
    echo "setup: kit file missing: $f" >&2
    missing=1
  fi
done
[ "$missing" = 0 ] || exit 1
cargo fetch --locked 2>/dev/null || cargo fetch
echo "setup: tools and kit present; crates fetched"
