#!/bin/sh
# Stand-in for a `magic` that cannot read the .ext and still exits 0, used by
# crates/napin/tests/extract_magic.rs. It is not Magic: it answers
# `--version` as Magic 8.3.629 does; on any other call it prints the text
# Magic's ext2spice returns for a .ext it cannot read, then the two lines
# napin's templates print at their end, writes no file and exits 0.
if [ "$1" = "--version" ]; then
    echo "8.3.629"
    exit 0
fi
echo "Cannot read extract file nokit_cell__flat.ext"
echo "NAPIN ext2spice result: "
echo "NAPIN done"
exit 0
