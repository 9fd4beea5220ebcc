# napin: Magic extraction, phase 2 of 2 (crates/napin/src/extract.rs).
# Writes the SPICE netlist {{NETLIST}} from {{CELL}}.ext, which
# must be in the current folder; no layout is read.
#
# napin runs this in batch as
#   magic -dnull -noconsole -rcfile <kit>.magicrc <this file>
# in the folder holding the .ext.
#
# - format ngspice, the top cell as a .subckt whose pins are the .ext ports
# - cthresh 0: every extracted capacitance is written, none dropped by size
# - resistor tee: each extracted metal resistor (class devres, e.g.
#   sky130_fd_pr__res_generic_m1) is written as two halves whose middle node
#   is the resistor body's node, which carries the body's capacitance.
#   Without the tee, in the netlist of sky130_fd_io__top_gpiov2 all 211
#   body nodes are on C lines only: no DC path, so ngspice's matrix is
#   singular. napin expects two R lines per devres device of the .ext.
#
# Lines starting "NAPIN " are read back by napin. `ext2spice` returns (does
# not print) "Cannot read extract file ..." when the .ext is missing, so its
# result is printed. "NAPIN done" shows that the script ran to its end.
locking disable
crashbackups stop
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice resistor tee {{RESISTOR_TEE}}
set napin_result [ext2spice -o {{NETLIST}} {{CELL}}]
puts "NAPIN ext2spice result: [string trim $napin_result]"
puts "NAPIN done"
quit -noprompt
