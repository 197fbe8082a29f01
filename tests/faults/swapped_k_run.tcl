#!/usr/bin/env tclsh
# The loop bench at typical on a copy of the committed tree with k0 and k1
# swapped (tests/faults/k_bits_swapped.patch). It runs ten cycles at W = 33
# and 34, where the swap changes the ratio, and each run must count errors.
# It takes about half an hour of three cores, so it is run by hand and not by
# CI: tclsh tests/faults/swapped_k_run.tcl

set root [file normalize [file dirname [info script]]/../..]
set copy $root/runs/swapped-k
file delete -force $copy
file mkdir $copy
cd $root
exec git archive HEAD | tar -x -C $copy
exec patch -p1 -d $copy < tests/faults/k_bits_swapped.patch

# the ten-cycle runs at the words where the swap shows
cd $copy
if {[catch {exec make all >@stdout 2>@stderr} message]} {
    puts stderr "swapped_k_run: make all failed: $message"
    exit 1
}
set ::env(LOOP_RUNS) {ten_w33_lead ten_w34_lead}
set status [catch {exec tclsh benches/sim.tcl benches/loop.tcl typical >@stdout 2>@stderr}]
set file [open runs/loop-typical/command.log]
set log [read $file]
close $file

# the fault must show in the count of both runs
set missed 0
foreach name {ten_w33_lead ten_w34_lead} {
    if {![regexp -line "^count_errors_$name = (\\S+)$" $log -> value]} {
        puts stderr "swapped_k_run: no count_errors_$name (loop bench exit $status)"
        exit 1
    }
    puts "count_errors_$name = $value"
    if {$value == 0} {
        puts "swapped_k_run: $name counts no error with k0 and k1 swapped"
        incr missed
    }
}
exit [expr {$missed > 0}]
