# napin: time the pad ring napin_ring (core_in -> core buffer -> pad OUT ->
# PAD -> pad) with OpenSTA, with and without napin's SDF.
# Run as: sta -no_init -no_splash -exit sta_ring.tcl
#
# Input (environment):
#   NAPIN_CORE_LIB   Liberty of the core-side buffer's library
#   NAPIN_PAD_LIB    Liberty of the pad (napin's)
#   NAPIN_RING_V     the ring netlist (module napin_ring)
#   NAPIN_SDF        SDF to annotate, or empty for the Liberty delays only
#   NAPIN_PAD_INST   pad instance; NAPIN_FROM_PIN / NAPIN_TO_PIN its arc pins
#   NAPIN_IN_SLEW_NS transition on core_in; NAPIN_LOAD_PF load on port pad
#   NAPIN_DIGITS     digits of every reported value
#
# Output: sections opened by "napin-section: <name>" lines, closed by
# "napin-end". The constraints are fixed here: a virtual clock of 100 ns,
# zero input and output external delays; they only give report_checks a
# path to report, no check depends on their values.
set napin_digits $::env(NAPIN_DIGITS)
set napin_inst $::env(NAPIN_PAD_INST)
set napin_from "$napin_inst/$::env(NAPIN_FROM_PIN)"
set napin_to "$napin_inst/$::env(NAPIN_TO_PIN)"

read_liberty $::env(NAPIN_CORE_LIB)
set_cmd_units -time ns -capacitance pF
read_liberty $::env(NAPIN_PAD_LIB)
read_verilog $::env(NAPIN_RING_V)
link_design napin_ring

create_clock -name napin_vclk -period 100
set_input_delay 0 -clock napin_vclk [get_ports core_in]
set_output_delay 0 -clock napin_vclk [get_ports pad]
set_input_transition $::env(NAPIN_IN_SLEW_NS) [get_ports core_in]
set_load $::env(NAPIN_LOAD_PF) [get_ports pad]

puts "napin-section: units"
report_units

puts "napin-section: dcalc-liberty"
report_dcalc -from [get_pins $napin_from] -to [get_pins $napin_to] -digits $napin_digits

if {$::env(NAPIN_SDF) ne ""} {
    read_sdf $::env(NAPIN_SDF)
    puts "napin-section: annotated"
    report_annotated_delay -cell -report_annotated
    puts "napin-section: dcalc-sdf"
    report_dcalc -from [get_pins $napin_from] -to [get_pins $napin_to] -digits $napin_digits
}

puts "napin-section: path-rise"
report_checks -rise_from [get_ports core_in] -to [get_ports pad] \
    -format full_clock_expanded -fields {input_pin slew cap} -digits $napin_digits
puts "napin-section: path-fall"
report_checks -fall_from [get_ports core_in] -to [get_ports pad] \
    -format full_clock_expanded -fields {input_pin slew cap} -digits $napin_digits
puts "napin-end"
