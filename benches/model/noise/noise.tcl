#!/usr/bin/env tclsh
# The noise decks of one corner by hand, outside the model bench:
# make sim DECK=benches/model/noise/noise.tcl CORNER=slow
source [file join [file dirname [file dirname [file normalize [info script]]]] noise.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "noise: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set section [noise::measure $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_CORNER)]
noise::write_file [file join $folder noise.json] [noise::json $section]\n

dict for {name value} [dict get $section figures] {
    puts "$name = $value"
}
