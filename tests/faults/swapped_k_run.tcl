#!/usr/bin/env tclsh
# The loop bench at typical on a copy of the committed tree with k0 and k1
# swapped (tests/faults/k_bits_swapped.patch). It settles at W = 33 and runs
# ten cycles at W = 33 and 34, where the swap changes the ratio, and must fail
# lock_ppm and count_errors. It takes about an hour of four cores, so it is
# run by hand and not by CI: tclsh tests/faults/swapped_k_run.tcl

set root [file normalize [file dirname [info script]]/../..]
set copy $root/runs/swapped-k
file delete -force $copy
file mkdir $copy
cd $root
exec git archive HEAD | tar -x -C $copy
exec patch -p1 -d $copy < tests/faults/k_bits_swapped.patch

# words where the swap shows, and a settling run just long enough for four windows
set bench $copy/benches/loop.tcl
set file [open $bench]
set text [read $file]
close $file
foreach {pattern replacement} {
    {set settle_word 39} {set settle_word 33}
    {set ten_words {32 33 34 36 39}} {set ten_words {33 34}}
    {set settle_cycles 320} {set settle_cycles 66}
} {
    if {[string first $pattern $text] < 0} {
        puts stderr "swapped_k_run: '$pattern' not found in the loop bench"
        exit 1
    }
    set text [string map [list $pattern $replacement] $text]
}
set file [open $bench w]
puts -nonewline $file $text
close $file

cd $copy
if {[catch {exec make all >@stdout 2>@stderr} message]} {
    puts stderr "swapped_k_run: make all failed: $message"
    exit 1
}
set status [catch {exec tclsh benches/sim.tcl benches/loop.tcl typical >@stdout 2>@stderr}]
set file [open runs/loop-typical/command.log]
set log [read $file]
close $file

# the fault must show in both figures
set missed 0
foreach {name limit} {lock_ppm 100 count_errors 0} {
    if {![regexp -line "^$name = (\\S+)$" $log -> value]} {
        puts stderr "swapped_k_run: no $name (loop bench exit $status)"
        exit 1
    }
    puts "$name = $value"
    if {$value <= $limit} {
        puts "swapped_k_run: $name = $value passes with k0 and k1 swapped"
        incr missed
    }
}
exit [expr {$missed > 0}]
