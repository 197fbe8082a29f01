package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches cmfb measure.tcl]

set period 3.2e-9
set sample 100e-12

# uniform samples of a function of time, with a ripple of the pump's pulses that
# the cycle means must remove: 20 mV during the first 200 ps of each cycle
proc sampled {stop function} {
    set times {}
    set values {}
    for {set i 0} {$i * $::sample <= $stop + 1e-15} {incr i} {
        set t [expr {$i * $::sample}]
        set phase [expr {fmod($t + 1e-15, $::period)}]
        set ripple [expr {$phase < 200e-12 ? 20e-3 : -20e-3 * 200e-12 / ($::period - 200e-12)}]
        lappend times $t
        lappend values [expr {[apply $function $t] + $ripple}]
    }
    return [list $times $values]
}

proc means_of {stop function} {
    lassign [sampled $stop $function] times values
    return [cmfb::cycle_means $times $values $::period 0]
}

# wrdata columns

test columns-known {two vectors, each with its own time column} -body {
    cmfb::read_columns " 0.0 1.0e-3 0.0 -2.0e-1\n 1.0e-10 2.0e-3 1.0e-10 -2.1e-1\n" {cm diff}
} -result {time {0.0 1.0e-10} cm {1.0e-3 2.0e-3} diff {-2.0e-1 -2.1e-1}}

test columns-garbled {a value that is not a number fails} -body {
    cmfb::read_columns "0 1e-3 0 0.2\n1e-10 nan-ish 1e-10 0.2\n" {cm diff}
} -returnCodes error -match glob -result {line 2 is not numeric*}

test columns-short {a line with a missing column fails} -body {
    cmfb::read_columns "0 1e-3 0 0.2\n1e-10 2e-3 1e-10\n" {cm diff}
} -returnCodes error -result {line 2 has 3 numbers, not 4}

test columns-empty {an empty file fails} -body {
    cmfb::read_columns "\n" {cm diff}
} -returnCodes error -result {only 0 lines of data}

# cycle means

test means-ripple {the ripple of each cycle averages out} -body {
    set means [means_of 20e-9 {t {expr {5e-3}}}]
    set worst 0.0
    foreach point $means { set worst [expr {max($worst, abs([lindex $point 1] - 5e-3))}] }
    list [llength $means] [expr {$worst < 1e-6}]
} -result {6 1}

test means-short {less than two whole cycles fails} -body {
    cmfb::cycle_means {0 1e-9 2e-9 3e-9 4e-9} {0 0 0 0 0} $period 0
} -returnCodes error -result {fewer than two whole cycles after 0}

test means-lengths {times and values of unequal length fail} -body {
    cmfb::cycle_means {0 1e-9} {0} $period 0
} -returnCodes error -result {2 times and 1 values}

# drift over the last microsecond

test slope-known {a fall of 14.6 mV a microsecond} -body {
    set means [means_of 2e-6 {t {expr {-14.6e3 * $t}}}]
    format %.2f [expr {[cmfb::slope $means 1e-6 2e-6] * 1e-3}]
} -result -14.60

test slope-sign {a rise gives the opposite sign and the same size} -body {
    set means [means_of 2e-6 {t {expr {14.6e3 * $t}}}]
    format %.2f [expr {[cmfb::slope $means 1e-6 2e-6] * 1e-3}]
} -result 14.60

test slope-window {only the window counts: a ramp that stops at 1 us has no drift after it} -body {
    set means [means_of 2e-6 {t {expr {$t < 1e-6 ? 7.3e3 * $t : 7.3e-3}}}]
    format %.3f [expr {abs([cmfb::slope $means 1.01e-6 2e-6]) * 1e-3}]
} -result 0.000

test slope-empty {a window with no cycles fails} -body {
    set means [means_of 200e-9 {t {expr {0}}}]
    cmfb::slope $means 1e-6 2e-6
} -returnCodes error -result {fewer than two cycles between 1e-6 and 2e-6}

# largest error

test largest-known {the largest magnitude, whatever its sign} -body {
    set means {{1.1e-6 3e-3} {1.2e-6 -7e-3} {1.3e-6 1e-3}}
    format %.1f [expr {[cmfb::largest $means 1e-6 2e-6] * 1e3}]
} -result 7.0

test largest-order {the same answer with the values in the other order} -body {
    set means {{1.1e-6 -7e-3} {1.2e-6 3e-3} {1.3e-6 1e-3}}
    format %.1f [expr {[cmfb::largest $means 1e-6 2e-6] * 1e3}]
} -result 7.0

test largest-outside {a value outside the window does not count} -body {
    set means {{0.5e-6 -40e-3} {1.2e-6 2e-3} {1.3e-6 1e-3}}
    format %.1f [expr {[cmfb::largest $means 1e-6 2e-6] * 1e3}]
} -result 2.0

# time constant of a common-mode step

test tau-known {a 30 mV step decaying with 120 ns to 2 mV} -body {
    set means [means_of 2e-6 {t {expr {2e-3 + 28e-3 * exp(-$t / 120e-9)}}}]
    set tau [cmfb::time_constant $means 0 30e-3 2e-3 5e-3]
    expr {abs($tau - 120e-9) < 2e-9}
} -result 1

test tau-double {a time constant twice as long reads twice as long} -body {
    set means [means_of 2e-6 {t {expr {2e-3 + 28e-3 * exp(-$t / 240e-9)}}}]
    set tau [cmfb::time_constant $means 0 30e-3 2e-3 5e-3]
    expr {abs($tau - 240e-9) < 4e-9}
} -result 1

test tau-negative {a step below vcm gives the same time constant} -body {
    set means [means_of 2e-6 {t {expr {-2e-3 - 28e-3 * exp(-$t / 120e-9)}}}]
    set tau [cmfb::time_constant $means 0 -30e-3 -2e-3 5e-3]
    expr {abs($tau - 120e-9) < 2e-9}
} -result 1

test tau-never {a common mode that walks away from vcm never settles} -body {
    set means [means_of 2e-6 {t {expr {30e-3 + 14.6e3 * $t}}}]
    cmfb::time_constant $means 0 30e-3 2e-3 5e-3
} -returnCodes error -result {never settled to 1/e of the step}

test tau-small {a step too small to time fails} -body {
    set means [means_of 200e-9 {t {expr {1e-3}}}]
    cmfb::time_constant $means 0 2e-3 1e-3 5e-3
} -returnCodes error -match glob -result {step of * is below 5e-3}

cleanupTests
