package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/measure.tcl
source $root/benches/loop/loop_runs.tcl

proc write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

proc rawfile {points} {
    set text "Title: t\nPlotname: Transient Analysis\nNo. Variables: 3\nNo. Points: [llength $points]\nVariables:\n\t0\ttime\ttime\n\t1\tv(xdut.a)\tvoltage\n\t2\ti(vdd)\tcurrent\nValues:\n"
    set index 0
    foreach point $points {
        append text " $index\t[lindex $point 0]\n\t[lindex $point 1]\n\t[lindex $point 2]\n\n"
        incr index
    }
    return $text
}

# control sampled mid-cycle: a rising staircase for a lead
proc staircase {steps sign} {
    set time {}
    set vdiff {}
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i * 1e-11}]
        lappend time $t
        set cycle [expr {int(floor(($t - 0.9e-9) / 1e-9)) + 1}]
        if {$t < 0.9e-9} { set cycle 0 }
        lappend vdiff [expr {$sign * [lindex $steps [expr {min($cycle, [llength $steps] - 1)}]]}]
    }
    return [dict create time $time vdiff $vdiff]
}

test loop-1 {last point of a rawfile, voltages only} -body {
    set path [write_file [tcltest::makeFile {} raw1.raw] [rawfile {{0 1.0 2e-3} {1e-9 2.5 3e-3}}]]
    last_point $path
} -result {xdut.a 2.5}

test loop-2 {a rawfile with a short last point fails} -body {
    set path [write_file [tcltest::makeFile {} raw2.raw] "[rawfile {{0 1.0 2e-3}}]  1\t1e-9\n\t2.5\n"]
    last_point $path
} -returnCodes error -match glob -result {*not whole points*}

test loop-3 {a file that is no rawfile fails} -body {
    set path [write_file [tcltest::makeFile {} raw3.raw] "time v(a)\n0 1\n"]
    last_point $path
} -returnCodes error -match glob -result {*not an ascii rawfile*}

test loop-4 {a missing rawfile fails} -body {
    last_point /nonexistent/state.raw
} -returnCodes error -match glob -result {*}

test loop-5 {every correction of a lead raises the control} -body {
    set wave [staircase {0 1e-3 2e-3 3e-3 4e-3 5e-3} 1]
    correction_errors $wave {1e-9 2e-9 3e-9 4e-9 5e-9} 1
} -result 0

test loop-6 {the same corrections under a lag are all wrong} -body {
    set wave [staircase {0 1e-3 2e-3 3e-3 4e-3 5e-3} 1]
    correction_errors $wave {1e-9 2e-9 3e-9 4e-9 5e-9} -1
} -result 5

test loop-7 {one step down among rises counts once, in either place} -body {
    set early [correction_errors [staircase {0 -1e-3 1e-3 2e-3 3e-3 4e-3} 1] {1e-9 2e-9 3e-9 4e-9 5e-9} 1]
    set late [correction_errors [staircase {0 1e-3 2e-3 3e-3 4e-3 3.5e-3} 1] {1e-9 2e-9 3e-9 4e-9 5e-9} 1]
    list $early $late
} -result {1 1}

test loop-8 {a flat control is no correction} -body {
    correction_errors [staircase {0 0 0 0 0 0} 1] {1e-9 2e-9 3e-9 4e-9 5e-9} 1
} -result 5

test loop-9 {one reference edge is too few} -body {
    correction_errors [staircase {0 1e-3} 1] {1e-9} 1
} -returnCodes error -match glob -result {*fewer than two*}

cleanupTests
