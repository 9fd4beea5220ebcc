#!/bin/sh
# Stand-in for a `magic` whose `feedback count` disagrees with the feedback
# file it saves, used by crates/napin/tests/extract_magic.rs. It is not
# Magic: it answers `--version` as Magic 8.3.629 does; given napin's phase-1
# script (templates/magic_extract.tcl, filled) it prints the lines napin
# reads back with a feedback count of 2, saves a feedback file with one
# entry, writes a small made-up .ext for the flat cell in the current folder
# and exits 0. Any other script: exits 1.
if [ "$1" = "--version" ]; then
    echo "8.3.629"
    exit 0
fi
script=""
for a in "$@"; do script="$a"; done
cell=$(sed -n 's/^load \([^ ]*\)$/\1/p' "$script" | head -n 1)
flat=$(sed -n 's/^flatten .* \([^ ]*\)$/\1/p' "$script")
feedback=$(sed -n 's/^feedback save \(.*\)$/\1/p' "$script")
if [ -z "$cell" ] || [ -z "$flat" ] || [ -z "$feedback" ]; then
    echo "fake magic: not a phase-1 script: $script" >&2
    exit 1
fi
echo "Cell $cell read from current working directory"
echo "NAPIN style ngspice()"
echo "NAPIN feedback count 2"
printf 'box 0 0 10 10\nfeedback add "made-up warning of the stand-in" pale\n' > "$feedback"
cat > "$flat.ext" <<'EXT'
timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
resistclasses 10 20
port "A" 1 0 0 10 10 m1
node "A" 0 1.5 0 0 m1 0 0 0 0
device msubckt sky130_fd_pr__nfet_01v8 5 5 6 6 l=50 w=200 "A" "A" 100 0 "A" 200 0 "A" 200 0
EXT
echo "NAPIN done"
exit 0
