#!/usr/bin/env tclsh
# Runs one selector deck at one point in its own folder, on Debian's ngspice 44.2
# or the image's ngspice 45: tclsh benches/selector/run.tcl DECK POINT FOLDER [45]
# The point cold is the slow corner's models and supply at -40 C.

source [file join [file dirname [info script]] .. simulator.tcl]

proc point_header {point} {
    set source build/header/[expr {$point eq "cold" ? "slow" : $point}].spice
    if {$point ni {typical slow fast cold} || ![file exists $source]} {
        error "no header for point '$point' (make headers)"
    }
    set file [open $source]
    set text [read $file]
    close $file
    if {$point eq "cold"} {
        if {![regsub -line {^\.temp \S+$} $text {.temp -40} text]} { error "$source has no .temp line" }
    }
    return $text
}

lassign $argv deck point folder version
if {$deck eq "" || ![file exists $deck] || $folder eq ""} {
    puts stderr "run.tcl: usage DECK POINT FOLDER \[45\]"
    exit 1
}
file mkdir $folder
set file [open $folder/header.spice w]
puts -nonewline $file [point_header $point]
close $file

set cells [open $folder/cells.spice w]
foreach netlist [lsort [glob build/netlist/*.spice]] {
    set file [open $netlist]
    puts $cells [read $file]
    close $file
}
close $cells
set ::env(SPICE_USERINIT_DIR) [file normalize build/spice]
if {[file extension $deck] eq ".tcl"} {
    set ::env(SIGNOFF_HEADER) [file normalize $folder/header.spice]
    set ::env(SIGNOFF_NETLIST) [file normalize $folder/cells.spice]
    set ::env(SIGNOFF_DIR) [file normalize $folder]
    set ::env(ROOT) [pwd]
    set started [clock milliseconds]
    set status [catch {exec tclsh $deck > $folder/command.log 2>@1}]
    puts "$folder/command.log (exit $status, [expr {([clock milliseconds] - $started) / 1000.0}] s)"
    exit $status
}
file copy -force $deck $folder/deck.sp

set simulator [expr {$version eq "45" ? "ngspice" : [debian_ngspice]}]
cd $folder
set started [clock milliseconds]
set status [catch {exec $simulator -b deck.sp > run.log 2>@1}]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set file [open run.log a]
puts $file "wall_s = $seconds"
close $file
puts "$folder/run.log (exit $status, $seconds s)"
exit $status
