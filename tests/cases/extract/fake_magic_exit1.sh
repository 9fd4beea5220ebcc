#!/bin/sh
# Stand-in for a failing `magic`, used by crates/napin/tests/extract_magic.rs.
# It is not Magic: it answers `--version` as Magic 8.3.629 does and exits 1
# on any other call, printing nothing on stdout.
if [ "$1" = "--version" ]; then
    echo "8.3.629"
    exit 0
fi
echo "fake magic: exiting 1 on purpose" >&2
exit 1
