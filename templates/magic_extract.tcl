# napin: Magic extraction, phase 1 of 2 (crates/napin/src/extract.rs).
# Flattens layout cell {{CELL}} into {{FLAT_CELL}} and extracts it to
# {{FLAT_CELL}}.ext in the current folder.
#
# napin runs this in batch as
#   magic -dnull -noconsole -rcfile <kit>.magicrc <this file>
# with the current folder a temporary copy of the mag folder, so the .ext is
# written beside the copied layout and the kit's own folder is never written.
#
# Flat, not hierarchical: with Magic 8.3.629 on this kit, extracting
# sky130_fd_io__top_gpiov2 cell by cell (this script without `flatten`)
# ends with "Total of 79 errors", among them "Illegal overlap between
# rmetal1 and metal1 (types do not connect)"; flattened, it has 27 warnings
# and no error.
# `-dotoplabels` copies only the top cell's labels (its pins, which become
# the `port` lines of the .ext); subcell labels are not copied.
#
# Lines starting "NAPIN " are read back by napin; "NAPIN done" shows that
# the script ran to its end (a Tcl error stops a Magic script early and
# Magic still exits 0).
locking disable
crashbackups stop
load {{CELL}}
flatten -nolabels -dotoplabels {{FLAT_CELL}}
load {{FLAT_CELL}}
select top cell
{{STYLE_CMD}}
# `extract style` with no name prints the style; `extract list style` returns it
puts "NAPIN style [extract list style]"
extract all
puts "NAPIN feedback count [feedback count]"
# extraction warnings (with their areas) as `box` / `feedback add` pairs
feedback save {{FEEDBACK}}
puts "NAPIN done"
quit -noprompt
