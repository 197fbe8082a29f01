#!/usr/bin/env tclsh
# Runs one deck or command bench by hand at one corner in its own folder under
# runs/, with the corner's header and every leaf netlist, as signoff gives them.

lassign $argv deck corner
if {$deck eq "" || ![file exists $deck]} {
    puts stderr "sim.tcl: no deck '$deck'"
    exit 1
}
if {$corner eq ""} { set corner typical }
set header build/header/$corner.spice
if {![file exists $header]} {
    puts stderr "sim.tcl: no header $header (make headers)"
    exit 1
}

set folder runs/[file rootname [file tail $deck]]-$corner
file mkdir $folder
set cells [open $folder/cells.spice w]
foreach netlist [lsort [glob -nocomplain build/netlist/*.spice]] {
    set file [open $netlist]
    puts $cells [read $file]
    close $file
}
# kit cells that leaves use, which signoff adds to the netlist of its own
set file [open $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
puts $cells [read $file]
close $file
close $cells
file copy -force $header $folder/header.spice

# the corner's values, as signoff sets them for a command bench
set ::env(SPICE_USERINIT_DIR) [file normalize build/spice]
set ::env(SIGNOFF_HEADER) [file normalize $folder/header.spice]
set ::env(SIGNOFF_NETLIST) [file normalize $folder/cells.spice]
set ::env(SIGNOFF_DIR) [file normalize $folder]
set ::env(SIGNOFF_CORNER) $corner
set ::env(SIGNOFF_SEED) ""
set ::env(ROOT) [pwd]
set file [open $header]
foreach line [split [read $file] \n] {
    if {[regexp {^\.temp (\S+)} $line -> value]} { set ::env(SIGNOFF_TEMP) $value }
    if {[regexp {^\.param (\w+)=(\S+)} $line -> name value]} { set ::env(SIGNOFF_[string toupper $name]) $value }
}
close $file

if {[file extension $deck] eq ".tcl"} {
    set status [catch {exec tclsh $deck > $folder/command.log 2>@1} message]
    puts "[file join $folder command.log] (exit [expr {$status ? 1 : 0}])"
    exit $status
}
file copy -force $deck $folder/deck.sp
cd $folder
set status [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
puts "[file join $folder run.log] (exit [expr {$status ? 1 : 0}])"
exit $status
