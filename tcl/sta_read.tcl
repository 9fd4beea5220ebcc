# napin: read Liberty files with OpenSTA and list what was read.
# Run as: sta -no_init -no_splash -exit sta_read.tcl
# Input (environment): NAPIN_LIBS, one Liberty path per line.
# Output: one "napin-lib: <library> <cell count> <path>" line per file read,
# after it one "napin-pin: <library> <cell> <pin> <direction> <capacitance>"
# line per pin of each cell (capacitance as OpenSTA reads it, in the
# library's unit; OpenSTA reads a pin with no capacitance as 0), and a
# final "napin-end" line. OpenSTA's own errors and warnings go to the
# log unchanged; the caller fails on any of them.
set napin_paths [list]
foreach napin_p [split $::env(NAPIN_LIBS) "\n"] {
    if {$napin_p ne ""} { lappend napin_paths $napin_p }
}
if {[llength $napin_paths] == 0} {
    error "napin: NAPIN_LIBS names no Liberty file"
}
proc napin_lib_names {} {
    set names [list]
    foreach l [get_libs -quiet *] { lappend names [get_name $l] }
    return $names
}
foreach napin_p $napin_paths {
    set napin_before [napin_lib_names]
    read_liberty $napin_p
    set napin_new [list]
    foreach n [napin_lib_names] {
        if {[lsearch -exact $napin_before $n] < 0} { lappend napin_new $n }
    }
    if {[llength $napin_new] != 1} {
        error "napin: $napin_p added [llength $napin_new] libraries (one expected)"
    }
    set napin_name [lindex $napin_new 0]
    set napin_cells [llength [get_lib_cells -quiet $napin_name/*]]
    puts "napin-lib: $napin_name $napin_cells $napin_p"
    foreach napin_c [get_lib_cells -quiet $napin_name/*] {
        set napin_cn [get_name $napin_c]
        foreach napin_pin [get_lib_pins -quiet -of_objects $napin_c] {
            puts "napin-pin: $napin_name $napin_cn [get_name $napin_pin] [get_property $napin_pin direction] [get_property $napin_pin capacitance]"
        }
    }
}
puts "napin-end"
