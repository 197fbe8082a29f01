#!/usr/bin/env tclsh
# Runs every tcltest file under tests/ and closes with one summary line.
package require tcltest 2.5
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -file *.test -singleproc 1
set total 0
set failed 0

# the counts are cumulative over the files of one run
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total $numTests(Total)
    set ::failed $numTests(Failed)
}

runAllTests
if {$total == 0} {
    puts "unit: no test ran"
    exit 1
}
puts "[expr {$total - $failed}] passed, $failed failed"
exit [expr {$failed > 0}]
