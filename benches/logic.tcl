#!/usr/bin/env tclsh
set root [pwd]
source $root/benches/simulator.tcl
source $root/benches/logic/results.tcl

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "logic: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

# The three corner sets; LOGIC_SETS may name others by path.
set sets [lmap corner {typical slow fast} { file join $root tests cases logic $corner.json }]
if {[info exists env(LOGIC_SETS)]} {
    set sets [lmap path $env(LOGIC_SETS) { file normalize $path }]
}
if {![llength $sets]} {
    puts stderr "logic: LOGIC_SETS names no parameter set"
    exit 1
}
foreach path $sets {
    if {![file isfile $path]} {
        puts stderr "logic: parameter set $path is missing"
        exit 1
    }
}
if {[catch {model_python} python]} {
    puts stderr "logic: $python"
    exit 1
}

if {[catch {
    set results [logic::run $python $root/benches/logic/run.py $folder/logic logic $sets $folder/logic.log]
    set lines [logic::figure_lines $results $logic::leading]
} message]} {
    puts stderr "logic: $message"
    exit 1
}
foreach line $lines { puts $line }
foreach line [logic::failure_lines $results] { puts stderr $line }
puts stderr "logic: parameter sets [join $sets {, }]"
exit 0
