#!/usr/bin/env tclsh
# usage: tclsh benches/loop/cycle_record.tcl FOLDER RUN
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source $root/benches/measure.tcl
source $root/benches/loop/loop_runs.tcl

lassign $argv folder name
if {[llength $argv] != 2} {
    puts stderr "usage: cycle_record.tcl FOLDER RUN"
    exit 1
}
cd $folder
if {[catch {cycle_record $name} lines]} {
    puts stderr "cycle_record: $lines"
    exit 1
}
puts [join $lines \n]
