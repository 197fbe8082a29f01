package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/measure.tcl
source $root/benches/loop/agreement.tcl

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

test agreement-known {a model 8 ps off in one cycle of an 80 ps step is 10%} -body {
    close_to [agreement::step_error_pct {80e-12 60e-12 40e-12} {80e-12 68e-12 40e-12}] 10.0
} -result 1

test agreement-factor {a model response twice as fast is caught} -body {
    set transistor {80e-12 60e-12 45e-12 33.75e-12}
    set model {80e-12 40e-12 20e-12 10e-12}
    close_to [agreement::step_error_pct $transistor $model] 31.25
} -result 1

test agreement-sign {a model that moves the wrong way gives far more than the limit} -body {
    expr {[agreement::step_error_pct {80e-12 60e-12 40e-12} {80e-12 100e-12 120e-12}] > 90}
} -result 1

test agreement-worst-order {the worst cycle is found wherever it sits} -body {
    set transistor {-80e-12 -60e-12 -40e-12 -20e-12}
    list [close_to [agreement::step_error_pct $transistor {-80e-12 -64e-12 -40e-12 -20e-12}] 5.0] \
        [close_to [agreement::step_error_pct $transistor {-80e-12 -60e-12 -40e-12 -28e-12}] 10.0]
} -result {1 1}

test agreement-lag {a lag step is judged on its magnitude} -body {
    close_to [agreement::step_error_pct {-80e-12 -60e-12} {-80e-12 -52e-12}] 10.0
} -result 1

test agreement-longer-model {a model run longer than the transistor run is cut to it} -body {
    close_to [agreement::step_error_pct {80e-12 60e-12} {80e-12 60e-12 0 0}] 0.0
} -result 1

test agreement-short-model {a model run shorter than the transistor run fails} -body {
    agreement::step_error_pct {80e-12 60e-12 40e-12} {80e-12 60e-12}
} -returnCodes error -match glob -result {*2 model offsets for 3 cycles*}

test agreement-no-step {a run that starts at zero offset has no step to share} -body {
    agreement::step_error_pct {0 1e-12} {0 0}
} -returnCodes error -match glob -result {*no step*}

test agreement-garbled {an offset that is not a number fails} -body {
    agreement::step_error_pct {80e-12 nan} {80e-12 60e-12}
} -returnCodes error -match glob -result {*not a number*}

test agreement-empty {no transistor offsets fails} -body {
    agreement::step_error_pct {} {80e-12}
} -returnCodes error -match glob -result {*no transistor offsets*}

test agreement-read {the model's step lines are read in order} -body {
    agreement::read_step "cycle 0 offset_s 8e-11\ncycle 1 offset_s 7.5e-11\n"
} -result {8e-11 7.5e-11}

test agreement-read-gap {a missing cycle fails} -body {
    agreement::read_step "cycle 0 offset_s 8e-11\ncycle 2 offset_s 7e-11"
} -returnCodes error -match glob -result {*cycle 2 where 1 was due*}

test agreement-read-garbled {an unparsed line fails} -body {
    agreement::read_step "cycle 0 offset_s 8e-11\nTraceback (most recent call last):"
} -returnCodes error -match glob -result {*unparsed line*}

test agreement-read-empty {no cycles fails} -body {
    agreement::read_step "\n"
} -returnCodes error -match glob -result {*no cycles*}

test agreement-parameters {the parameter set carries every section in SI units} -body {
    set text [agreement::parameters typical 312.5e6 0.4 {5 {{0.2 1.6e9} {-0.2 1.5e9} {0.0 1.55e9}}} \
        {current_a 25e-6 fast_current_a 100e-6 reset_s 200e-12} {r_ohm 6300 r_fast_ohm 3150 c1_f 31e-12 c2_f 1.2e-12} \
        42e-12 {ring "ring_alone decks" pump "pump_gain"}]
    list [regexp {"5": \{"control_v": \[-0.2, 0, 0.2\], "frequency_hz": \[1500000000, 1550000000, 1600000000\]\}} $text] \
        [regexp {"r_fast_ohm": 3150} $text] [regexp {"delay_s": 4.2e-11} $text] [regexp {"ring": "ring_alone decks"} $text]
} -result {1 1 1 1}

test agreement-parameters-missing {a missing pump value fails} -body {
    agreement::parameters typical 312.5e6 0.4 {5 {{0.0 1.55e9}}} {current_a 25e-6 reset_s 200e-12} \
        {r_ohm 6300 r_fast_ohm 3150 c1_f 31e-12 c2_f 1.2e-12} 42e-12 {}
} -returnCodes error -match glob -result {*fast_current_a*}

test agreement-parameters-garbled {a value that is not a number fails} -body {
    agreement::parameters typical 312.5e6 0.4 {5 {{0.0 1.55e9}}} {current_a 25e-6 fast_current_a 1e-4 reset_s 2e-10} \
        {r_ohm NaN r_fast_ohm 3150 c1_f 31e-12 c2_f 1.2e-12} 42e-12 {}
} -returnCodes error -match glob -result {*not a finite number*}

test agreement-reset-lead {UP first, DN 80 ps later, both reset 200 ps after DN} -body {
    set ups {1e-9 4.2e-9 7.4e-9}
    set dns {1.08e-9 4.28e-9 7.48e-9}
    set falls {1.28e-9 4.48e-9 7.68e-9}
    close_to [agreement::reset_width $ups $falls $dns $falls] 200e-12 1e-6
} -result 1

test agreement-reset-lag {DN first is measured the same way, from the later rise} -body {
    set ups {1.08e-9 4.28e-9}
    set dns {1e-9 4.2e-9}
    set falls {1.28e-9 4.48e-9}
    close_to [agreement::reset_width $ups $falls $dns $falls] 200e-12 1e-6
} -result 1

test agreement-reset-median {one long cycle does not move the median of three} -body {
    set ups {1e-9 4e-9 7e-9}
    set dns {1e-9 4e-9 7e-9}
    close_to [agreement::reset_width $ups {1.2e-9 4.2e-9 7.9e-9} $dns {1.2e-9 4.2e-9 7.9e-9}] 200e-12 1e-6
} -result 1

test agreement-reset-none {pulses that never overlap fail} -body {
    agreement::reset_width {1e-9} {1.1e-9} {2e-9} {2.1e-9}
} -returnCodes error -match glob -result {*never high together*}

test agreement-shift-known {C1 from -60 mV rising by 2 mV over the run gives -2 mV} -body {
    set time {}
    set c1 {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend time [expr {$i * 1e-10}]
        lappend c1 [expr {-0.060 + 0.002 * min($i, 60) / 60.0}]
    }
    close_to [agreement::control_shift $time $c1 {0.0 3.2e-9 6.4e-9 9.6e-9}] -0.002 1e-6
} -result 1

test agreement-shift-sign {C1 falling over the run gives a positive shift} -body {
    set time {0 1e-9 2e-9 3e-9 4e-9 5e-9}
    set c1 {0.010 0.009 0.008 0.007 0.007 0.007}
    expr {[agreement::control_shift $time $c1 {0 2e-9 3e-9 5e-9}] > 0}
} -result 1

test agreement-shift-short {two reference edges are not enough} -body {
    agreement::control_shift {0 1e-9 2e-9} {0 0 0} {0 1e-9}
} -returnCodes error -match glob -result {*at least three*}

cleanupTests
