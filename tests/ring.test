package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches ring measure.tcl]

# sine of amplitude 0.3 V, sampled with uneven steps like a trap run
proc ring_sine {frequency stop {phase 0.0} {amplitude 0.3}} {
    set samples {}
    set time 0.0
    set index 0
    while {$time <= $stop} {
        lappend samples $time [expr {$amplitude * sin(2 * acos(-1) * $frequency * $time + $phase)}]
        set time [expr {$time + (($index % 3) + 1) * 0.01 / $frequency}]
        incr index
    }
    return $samples
}

proc ring_near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# waveform files

test ring-read {two columns are read in order} -setup {
    set path [makeFile "0 -0.3\n1e-10 0.1\n2e-10 0.3\n" ring_wave.txt]
} -body {
    ring::read_wave $path
} -result {0 -0.3 1e-10 0.1 2e-10 0.3}

test ring-read-missing {a missing waveform fails} -body {
    ring::read_wave [file join [temporaryDirectory] ring_no_such_wave.txt]
} -returnCodes error -match glob -result {*no waveform*}

test ring-read-garbled {a line that is not two numbers fails} -setup {
    set path [makeFile "0 -0.3\n1e-10 nan?\n" ring_garbled.txt]
} -body {
    ring::read_wave $path
} -returnCodes error -match glob -result {*garbled*}

test ring-read-empty {an empty waveform fails} -setup {
    set path [makeFile "" ring_empty.txt]
} -body {
    ring::read_wave $path
} -returnCodes error -match glob -result {*empty*}

# frequency

test ring-frequency {1.5 GHz sine} -body {
    ring_near [ring::frequency [ring_sine 1.5e9 20e-9] 2e-9] 1.5e9
} -result 1

test ring-frequency-slow {0.9 GHz sine, not twice or half} -body {
    ring_near [ring::frequency [ring_sine 0.9e9 30e-9] 2e-9] 0.9e9
} -result 1

test ring-rising-edge {rising crossings of a sine lie at whole periods} -body {
    set edges [ring::rising_edges [ring_sine 1e9 3.5e-9]]
    list [llength $edges] [ring_near [lindex $edges 1] 2e-9 1e-3] [ring_near [lindex $edges 2] 3e-9 1e-3]
} -result {3 1 1}

test ring-falling-not-taken {an inverted sine rises half a period later} -body {
    set edges [ring::rising_edges [ring_sine 1e9 3.6e-9 [expr {acos(-1)}]]]
    list [ring_near [lindex $edges 0] 0.5e-9 1e-3] [ring_near [lindex $edges 1] 1.5e-9 1e-3]
} -result {1 1}

test ring-stopped {a ring that has stopped fails} -body {
    ring::frequency [ring_sine 1.5e9 20e-9 0.0 0.02] 2e-9
} -returnCodes error -match glob -result {*not oscillating*}

test ring-short {too few periods after settling fails} -body {
    ring::frequency [ring_sine 1.5e9 10e-9] 2e-9
} -returnCodes error -match glob -result {*rising edges*}

# tuning slope

test ring-slope {slope and the ratio of its halves} -body {
    lassign [ring::slope 1.2e9 1.3e9 1.45e9 0.4] slope ratio
    list [ring_near $slope 312.5e6] [ring_near $ratio 1.5]
} -result {1 1}

test ring-slope-order {the ratio is the steeper half over the shallower} -body {
    lassign [ring::slope 1.15e9 1.3e9 1.4e9 0.4] slope ratio
    list [ring_near $slope 312.5e6] [ring_near $ratio 1.5]
} -result {1 1}

test ring-slope-reversed {a tuning curve of the wrong sign fails} -body {
    ring::slope 1.4e9 1.3e9 1.2e9 0.4
} -returnCodes error -match glob -result {*not monotonic*}

# band overlap

test ring-overlap {half of the narrower span} -body {
    ring_near [ring::overlap {{1.0 1.2} {1.1 1.3}}] 50.0
} -result 1

test ring-overlap-narrower {the share is of the narrower of two spans} -body {
    ring_near [ring::overlap {{1.0 1.2} {1.15 1.25}}] 50.0
} -result 1

test ring-overlap-least {the least pair is taken, first or last} -body {
    list [ring_near [ring::overlap {{1.0 1.2} {1.1 1.3} {1.25 1.45}}] 25.0] \
         [ring_near [ring::overlap {{1.0 1.2} {1.15 1.35} {1.2 1.4}}] 25.0]
} -result {1 1}

test ring-overlap-gap {a gap between bands is negative} -body {
    ring_near [ring::overlap {{1.0 1.2} {1.25 1.45}}] -25.0
} -result 1

test ring-overlap-reversed {bands out of order are a gap} -body {
    ring_near [ring::overlap {{1.3 1.5} {1.0 1.2}}] -50.0
} -result 1

test ring-overlap-garbled {a band without a number fails} -body {
    ring::overlap {{1.0 1.2} {x 1.3}}
} -returnCodes error -match glob -result {*not numeric*}

# log values

test ring-worst {largest value, in either order} -body {
    list [ring::worst "a_1 = 1.1\na_2 = 1.3\nb_1 = 9\n" a_*] [ring::worst "a_1 = 1.3\na_2 = 1.1\n" a_*]
} -result {1.3 1.3}

test ring-worst-missing {no matching value fails} -body {
    ring::worst "b_1 = 1.0\n" a_*
} -returnCodes error -match glob -result {*no value*}

test ring-worst-garbled {a value that is not a number fails} -body {
    ring::worst "a_1 = 1.0\na_2 = nan\n" a_*
} -returnCodes error -match glob -result {*not a number*}

test ring-value-missing {a measure that failed fails} -body {
    ring::value "meas tran ring_avg failed!\n" ring_avg
} -returnCodes error -match glob -result {*no value*}

# netlist walk

test ring-devices {ports map to the caller, inner nets take the path} -body {
    set text ".subckt leaf a b\nXM1 a b inner vss sg13_lv_nmos w=1u l=1u\n.ends\n.subckt top p q vss\nx1 p q leaf\n.ends\n"
    ring::devices $text top xtop {n1 n2 0} {sg13_lv_nmos}
} -result {{sg13_lv_nmos xtop.x1.xm1 {n1 n2 xtop.x1.inner xtop.x1.vss}}}

test ring-devices-pins {a call with the wrong number of nets fails} -body {
    ring::devices ".subckt leaf a b\n.ends\n.subckt top p\nx1 p leaf\n.ends\n" top xtop {n1} {sg13_lv_nmos}
} -returnCodes error -match glob -result {*nets for*}

test ring-devices-missing {a missing top cell fails} -body {
    ring::devices ".subckt leaf a\n.ends\n" top xtop {n1} {npn13g2}
} -returnCodes error -match glob -result {*no subcircuit*}

cleanupTests
