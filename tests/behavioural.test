package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches behavioural.tcl]

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# square wave with linear edges, its rising mid-point at delay + n * period
proc square {time period delay edge} {
    if {$time < $delay - $edge / 2} { return 0.0 }
    set tau [expr {fmod($time - $delay + $edge / 2, $period)}]
    if {$tau < $edge} { return [expr {$tau / $edge}] }
    if {$tau < $period / 2} { return 1.0 }
    if {$tau < $period / 2 + $edge} { return [expr {1.0 - ($tau - $period / 2) / $edge}] }
    return 0.0
}

# a locked loop at word 36 with the feedback 5 ps behind the reference
proc locked_data {name ring_frequency stop} {
    set tref 3.2e-9
    set lines {}
    for {set i 0} {$i * 10e-12 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 10e-12}]
        set ref [square $t $tref 0.3e-9 100e-12]
        set fb [square $t $tref 0.305e-9 100e-12]
        set ring [square $t [expr {1.0 / $ring_frequency}] 0.25e-9 100e-12]
        set tc [square $t [expr {4.5 / $ring_frequency}] 0.2e-9 100e-12]
        lappend lines [format "%.10e %g %.10e %g %.10e %g %.10e %g %.10e %g" $t $ref $t $fb $t $ring $t $tc $t 0.0]
    }
    return [makeFile [join $lines \n] $name]
}

test word-39 {an odd fraction} -body {
    dict values [behavioural::word_fields 39]
} -result {4 7 1 1 1 0}

test word-33 {the lowest bit alone} -body {
    dict values [behavioural::word_fields 33]
} -result {4 1 1 0 0 0}

test word-40 {the top word sets n5} -body {
    dict values [behavioural::word_fields 40]
} -result {5 0 0 0 0 1}

test word-outside {words outside 32 to 40 fail} -body {
    list [catch {behavioural::word_fields 31}] [catch {behavioural::word_fields 41}] [catch {behavioural::word_fields 3x}]
} -result {1 1 1}

test parameters-start {start frequency and reference timing at word 36} -body {
    set values [behavioural::parameters 36]
    set f0 [dict get $values f0]
    set first [expr {17.0 / 16.0 / $f0 + 25e-12 + 10e-12 + 2e-12 - 80e-12}]
    list [close_to $f0 [expr {1.40625e9 * 0.98}]] [close_to [dict get $values tref] 3.2e-9] \
        [close_to [dict get $values tref_first] $first] [dict get $values k2] [dict get $values n5]
} -result {1 1 1 1 0}

test parameters-override {a fitted value replaces the default} -body {
    dict get [behavioural::parameters 32 {icp 30e-6}] icp
} -result 30e-6

test parameters-other-word {a word outside the bench set starts 2% fast} -body {
    close_to [dict get [behavioural::parameters 33] f0] [expr {312.5e6 * 33 / 8 * 1.02}]
} -result 1

test deck-order {title first, parameters before the loop, five vectors written} -body {
    set text [behavioural::deck 39 [behavioural::parameters 39] /h.spice /c.spice /l.spice out.txt]
    set lines [split $text \n]
    set loop [lsearch $lines {.include /l.spice}]
    list [lindex $lines 0] [lindex $lines 1] [expr {[lsearch $lines {.param k0=1}] < $loop}] \
        [llength [lsearch -all -inline -glob $lines {wrdata out.txt v(ref_probe) v(fb_probe) v(ring_probe) v(tc_probe) vdiff}]]
} -result {{behavioural serfrac loop, word 39} {.include /h.spice} 1 1}

test figures-locked {a locked word 36 reads its lock, pointers and phase} -setup {
    set saved $behavioural::stop
    set behavioural::stop 0.5e-6
    set path [locked_data locked36.txt 1.40625e9 0.5e-6]
} -body {
    set figures [behavioural::figures $path 36]
    list [expr {[dict get $figures lock_ppm] < 0.01}] [dict get $figures period_errors] \
        [dict get $figures pointers] [dict get $figures moduli] [close_to [dict get $figures phase_ps] 5.0 1e-3]
} -cleanup {
    set behavioural::stop $saved
} -result {1 0 2 2 1}

test figures-offset {a ring 300 ppm fast never settles} -setup {
    set saved $behavioural::stop
    set behavioural::stop 0.5e-6
    set path [locked_data fast36.txt [expr {1.40625e9 * 1.0003}] 0.5e-6]
} -body {
    behavioural::figures $path 36
} -cleanup {
    set behavioural::stop $saved
} -returnCodes error -match glob -result {*still outside 100 ppm*}

test figures-short-run {data that ends before the run time fails} -setup {
    set path [locked_data short36.txt 1.40625e9 0.2e-6]
} -body {
    behavioural::figures $path 36
} -returnCodes error -match glob -result {*ends at*}

cleanupTests
