#!/usr/bin/env tclsh
# One spur sample by hand, with the header that signoff writes for a
# mismatch sample: tclsh benches/spur/run.tcl CORNER SEED

source [file join [file dirname [file normalize [info script]]] .. header.tcl]

lassign $argv corner seed
if {$corner eq "" || ![string is integer -strict $seed] || $seed < 1} {
    puts stderr "usage: tclsh benches/spur/run.tcl CORNER SEED"
    exit 1
}
set chosen {}
foreach entry [corners signoff/serfrac.limits.toml] {
    if {[dict get $entry name] eq $corner} { set chosen $entry }
}
if {$chosen eq ""} {
    puts stderr "run.tcl: no corner named '$corner'"
    exit 1
}

set folder [file normalize runs/spur-$corner-$seed]
file mkdir $folder
set text [string map [list ".option seed=1" ".option seed=$seed"] [header $chosen 1]]
set file [open $folder/header.spice w]
puts -nonewline $file "* $corner sample $seed\n$text"
close $file

set cells [open $folder/cells.spice w]
foreach netlist [lsort [glob build/netlist/*.spice]] {
    set file [open $netlist]
    puts $cells [read $file]
    close $file
}
close $cells

set ::env(SPICE_USERINIT_DIR) [file normalize build/spice]
set ::env(SIGNOFF_HEADER) $folder/header.spice
set ::env(SIGNOFF_NETLIST) $folder/cells.spice
set ::env(SIGNOFF_DIR) $folder
set ::env(SIGNOFF_CORNER) $corner
set ::env(SIGNOFF_SEED) $seed
set ::env(SIGNOFF_TEMP) [dict get $chosen temp]
set ::env(SIGNOFF_VDD) [dict get $chosen vdd]
dict for {name value} [dict get $chosen param] { set ::env(SIGNOFF_[string toupper $name]) $value }

set started [clock milliseconds]
set status [catch {exec tclsh benches/spur.tcl > $folder/command.log 2>@1}]
puts "$folder/command.log (exit $status, [expr {([clock milliseconds] - $started) / 1000.0}] s)"
exit $status
