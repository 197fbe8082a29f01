#!/usr/bin/env tclsh
# The accumulator bench at one corner on a copy of the committed tree with the
# word register enabled from the strobe's master latch
# (benches/accumulator/strobe_from_master.patch). The bench must fail with a
# mixed period. About two minutes of one core, run by hand:
# tclsh benches/accumulator/strobe_fault_run.tcl [corner]

set root [file normalize [file dirname [info script]]/../..]
set corner [expr {[llength $argv] ? [lindex $argv 0] : "typical"}]
set copy $root/runs/strobe-fault
file delete -force $copy
file mkdir $copy
cd $root
exec git archive HEAD | tar -x -C $copy
exec patch -p1 -d $copy < benches/accumulator/strobe_from_master.patch

cd $copy
if {[catch {exec make all >@stdout 2>@stderr} message]} {
    puts stderr "strobe_fault_run: make all failed: $message"
    exit 1
}
set status [catch {exec tclsh benches/sim.tcl benches/accumulator/accumulator.tcl $corner >@stdout 2>@stderr}]
set path runs/accumulator-$corner/command.log
if {![file readable $path]} {
    puts stderr "strobe_fault_run: no log $path"
    exit 1
}
set file [open $path]
set log [read $file]
close $file

foreach name {acc_periods_eighths acc_period_mixed acc_period_misplaced} {
    if {![regexp -line "^$name = (\\S+)$" $log -> value]} {
        puts stderr "strobe_fault_run: no $name (accumulator bench exit $status)"
        exit 1
    }
    puts "$name = $value"
    set figure($name) $value
}
if {!$status || $figure(acc_period_mixed) == 0} {
    puts "strobe_fault_run: the bench passed the word register enabled from the strobe's master"
    exit 1
}
exit 0
