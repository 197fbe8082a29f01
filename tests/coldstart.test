package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches model coldstart.tcl]

# samples of a function of time, every step up to stop
proc sampled {stop step function} {
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop * (1 + 1e-12)} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [apply $function $t]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc write_text {name text} {
    set path [file join [temporaryDirectory] $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# a ring waveform: frequency f, amplitude growing to a with time constant tau
proc ring_wave {stop f a tau} {
    return [sampled $stop 5e-12 [list t "expr {$a * (1 - exp(-\$t / $tau)) * sin(2 * acos(-1) * $f * \$t)}"]]
}

# settling time

test settle-rising {an exponential to 1 settles within 1% at tau ln 100} -body {
    lassign [sampled 3e-6 1e-9 {t {expr {1 - exp(-$t / 100e-9)}}}] times values
    set settled [coldstart::relative_settling $times $values 0.01 0.4e-6]
    near $settled [expr {100e-9 * log(100)}] 1e-9
} -result 1

test settle-falling {the same from above gives the same time} -body {
    lassign [sampled 3e-6 1e-9 {t {expr {1 + exp(-$t / 100e-9)}}}] times values
    set settled [coldstart::relative_settling $times $values 0.01 0.4e-6]
    near $settled [expr {100e-9 * log(100)}] 1e-9
} -result 1

test settle-target {an error that decays to a given target} -body {
    lassign [sampled 3e-6 1e-9 {t {expr {-0.4 * exp(-$t / 200e-9)}}}] times values
    set settled [coldstart::settling_time $times $values 5e-3 0.4e-6 0.0]
    near $settled [expr {200e-9 * log(0.4 / 5e-3)}] 1e-9
} -result 1

test settle-ringing {the last excursion of a ringing signal sets the time} -body {
    # 10% overshoot at 50 MHz, decaying with 300 ns: the envelope meets 1% at 300 ns ln 10
    lassign [sampled 3e-6 0.5e-9 {t {expr {1 + 0.1 * exp(-$t / 300e-9) * cos(2 * acos(-1) * 50e6 * $t)}}}] times values
    set settled [coldstart::relative_settling $times $values 0.01 0.4e-6]
    expr {$settled > 600e-9 && $settled < 300e-9 * log(10)}
} -result 1

test settle-already {a flat signal is settled at its first sample} -body {
    lassign [sampled 1e-6 1e-9 {t {expr {2.0}}}] times values
    coldstart::relative_settling $times $values 0.01 0.2e-6
} -result 0.0

test settle-never {a ramp that is still moving at the end fails} -body {
    lassign [sampled 3e-6 1e-9 {t {expr {1 + $t / 1e-6}}}] times values
    coldstart::relative_settling $times $values 0.01 0.4e-6
} -returnCodes error -match glob -result {settling_time: not settled, spans*}

test settle-off-target {an error that stays 6 mV off a 5 mV band fails} -body {
    lassign [sampled 3e-6 1e-9 {t {expr {6e-3 - 0.4 * exp(-$t / 200e-9)}}}] times values
    coldstart::settling_time $times $values 5e-3 0.4e-6 0.0
} -returnCodes error -match glob -result {settling_time: not settled, leaves 0.0*}

test settle-short {a run shorter than the final window fails} -body {
    coldstart::settling_time {0 1e-9 2e-9} {1 1 1} 0.01 1e-6
} -returnCodes error -match glob -result {*shorter than the window*}

test settle-lengths {times and values of unequal length fail} -body {
    coldstart::settling_time {0 1e-9 2e-9} {1 1} 0.01 1e-9
} -returnCodes error -result {settling_time: 3 times against 2 values}

# worst and combined figures

test largest-orders {the largest magnitude in either order} -body {
    list [coldstart::largest {0 1 2} {1e-3 -3e-3 2e-3} 0 2] [coldstart::largest {0 1 2} {-3e-3 1e-3 2e-3} 0 2] \
        [coldstart::largest {0 1 2} {2e-3 1e-3 -3e-3} 0 2]
} -result {0.003 0.003 0.003}

test largest-window {samples outside the window are left out} -body {
    coldstart::largest {0 1 2 3} {9 1 2 9} 1 2
} -result 2

test largest-empty {no sample in the window fails} -body {
    coldstart::largest {0 1} {1 2} 5 6
} -returnCodes error -result {largest: no sample between 5 and 6}

proc combined {bias cm shift} {
    set figures [coldstart::combine [dict create startup_bias_us $bias startup_cm_us $cm \
        ring_frequency_ns 2.0 ring_amplitude_ns 1.5 ring_bias_end_shift_ppm $shift]]
    return [list [dict get $figures startup_ring_us] [dict get $figures startup_settled_us] \
        [dict get $figures bias_cycles_needed] [dict get $figures ring_cycles_needed]]
}

test combine-orders {the largest of bias, common mode and ring, in either order} -body {
    list [combined 0.3 0.5 300] [combined 0.5 0.3 300]
} -result {{0.302 0.5 32 16} {0.502 0.502 32 32}}

test combine-shifted {a ring moved by more than 1% by the common mode waits for it, either sign} -body {
    list [combined 0.3 0.5 12000] [combined 0.3 0.5 -12000] [combined 0.3 0.5 -9000]
} -result {{0.502 0.502 32 32} {0.502 0.502 32 32} {0.302 0.5 32 16}}

test combine-missing {a missing figure fails} -body {
    coldstart::combine [dict create startup_bias_us 0.3 ring_frequency_ns 2.0 ring_amplitude_ns 1.5 \
        ring_bias_end_shift_ppm 0]
} -returnCodes error -result {combine: no startup_cm_us}

# ring cycles

test cycles-known {a 1.4 GHz sine of 0.3 V} -body {
    lassign [sampled 10e-9 5e-12 {t {expr {0.3 * sin(2 * acos(-1) * 1.4e9 * $t + 0.1)}}}] times values
    set cycles [coldstart::cycles $times $values]
    set worst_f 0.0
    set worst_a 0.0
    foreach cycle $cycles {
        lassign $cycle end frequency amplitude
        set worst_f [expr {max($worst_f, abs($frequency / 1.4e9 - 1))}]
        set worst_a [expr {max($worst_a, abs($amplitude / 0.3 - 1))}]
    }
    list [llength $cycles] [expr {$worst_f < 1e-4}] [expr {$worst_a < 2e-3}]
} -result {13 1 1}

test cycles-flat {a signal with no crossings fails} -body {
    coldstart::cycles {0 1e-9 2e-9 3e-9} {0.1 0.2 0.1 0.2}
} -returnCodes error -result {cycles: fewer than three rising crossings}

test ring-growing {frequency settled from the first whole cycle, amplitude at tau ln 50 within a cycle} -body {
    set coldstart::ring_stop 30e-9
    lassign [ring_wave 30e-9 1.4e9 0.3 2e-9] times values
    set figures [coldstart::ring_figures [dict create time $times tap $values]]
    list [near [dict get $figures ring_frequency_ns] [expr {2 / 1.4}] 0.01] \
        [near [dict get $figures ring_amplitude_ns] [expr {2 * log(50)}] 0.72] \
        [near [dict get $figures settled_ring_ghz] 1.4 1e-3] \
        [near [dict get $figures settled_ring_amplitude_mv] 300 1]
} -result {1 1 1 1}

test ring-short {a ring waveform that ends early fails} -body {
    set coldstart::ring_stop 30e-9
    lassign [ring_wave 20e-9 1.4e9 0.3 2e-9] times values
    coldstart::ring_figures [dict create time $times tap $values]
} -returnCodes error -match glob -result {ring_figures: the waveform ends at*}

test ring-drifting {a ring whose frequency still drifts at the end fails} -body {
    set coldstart::ring_stop 30e-9
    # phase of a frequency rising 10% over the run, 2.7% over the final window
    lassign [sampled 30e-9 5e-12 {t {expr {0.3 * sin(2 * acos(-1) * 1.4e9 * ($t + 0.05 * $t * $t / 30e-9))}}}] times values
    coldstart::ring_figures [dict create time $times tap $values]
} -returnCodes error -match glob -result {settling_time: not settled*}

test shift-known {a ring 0.1% faster over the same window, either way round} -body {
    set coldstart::ring_window 8e-9
    lassign [ring_wave 30e-9 1.4e9 0.3 2e-9] times values
    set reference [dict create time $times tap $values]
    lassign [ring_wave 16e-9 1.4014e9 0.3 2e-9] times values
    set faster [dict create time $times tap $values]
    list [near [coldstart::shift_ppm $reference $faster 16e-9] 1000 20] \
        [near [coldstart::shift_ppm $faster $reference 16e-9] -999 20]
} -result {1 1}

test shift-short {a window with fewer than two edges fails} -body {
    lassign [ring_wave 30e-9 1.4e9 0.3 2e-9] times values
    set reference [dict create time $times tap $values]
    coldstart::shift_ppm $reference $reference 40e-9
} -returnCodes error -match glob -result {frequency: fewer than two edges*}

# supply deck figures from a synthetic start

proc supply_wave {cm_tau} {
    set names {ib vcm cm diff c1 cmn cmg avdd}
    set wave [dict create]
    foreach name [concat time $names] { dict set wave $name {} }
    for {set i 0} {$i <= 4500} {incr i} {
        set t [expr {$i * 1e-9}]
        set cm_error [expr {-0.4 * exp(-$t / $cm_tau)}]
        if {$t > $coldstart::release} { set cm_error [expr {$cm_error + 8e-3 * exp(-($t - $coldstart::release) / 2e-9)}] }
        dict lappend wave time $t
        dict lappend wave ib [expr {50e-6 * (1 - exp(-$t / 50e-9))}]
        dict lappend wave vcm 1.2
        dict lappend wave cm [expr {1.2 + $cm_error}]
        dict lappend wave diff 0.0
        dict lappend wave c1 [expr {1.2 - 0.4 * exp(-$t / (2 * $cm_tau))}]
        dict lappend wave cmn [expr {0.575 * (1 - exp(-$t / 300e-9))}]
        dict lappend wave cmg 1.82
        dict lappend wave avdd 2.5
    }
    return $wave
}

test supply-known {bias, common mode, sink and release from known exponentials} -body {
    set first [expr {ceil($coldstart::release / 1e-9) * 1e-9}]
    set kick_mv [expr {8 * exp(-($first - $coldstart::release) / 2e-9)}]
    set figures [coldstart::supply_figures [supply_wave 150e-9]]
    list [near [dict get $figures startup_ib_us] [expr {0.05 * log(100)}] 2e-3] \
        [near [dict get $figures startup_cm_us] [expr {0.15 * log(80)}] 2e-3] \
        [near [dict get $figures startup_c1_us] [expr {0.3 * log(80)}] 2e-3] \
        [near [dict get $figures startup_cmn_us] [expr {0.3 * log(115)}] 5e-3] \
        [near [dict get $figures release_cm_error_mv] $kick_mv 0.01] \
        [near [dict get $figures release_cm_settled_ns] [expr {2 * log(8 / 5.0)}] 0.2] \
        [near [dict get $figures bias_end_cm_error_mv] [expr {-400 * exp(-304.8 / 150)}] 0.1] \
        [near [dict get $figures settled_ib_ua] 50 1e-3]
} -result {1 1 1 1 1 1 1 1}

test supply-slower {a common mode twice as slow takes twice as long} -body {
    set fast [dict get [coldstart::supply_figures [supply_wave 150e-9]] startup_cm_us]
    set slow [dict get [coldstart::supply_figures [supply_wave 300e-9]] startup_cm_us]
    near [expr {$slow / $fast}] 2.0 0.01
} -result 1

test supply-unsettled {a common mode still 10 mV off at the release fails} -body {
    coldstart::supply_figures [supply_wave 1.5e-6]
} -returnCodes error -match glob -result {settling_time: not settled*}

# files

test wave-known {wrdata columns read with time rising} -body {
    set path [write_text known.txt " 0 1e-6 0 1.2\n 1e-9 2e-6 1e-9 1.21\n"]
    coldstart::read_wave $path {ib vcm}
} -result {time {0 1e-9} ib {1e-6 2e-6} vcm {1.2 1.21}}

test wave-missing {a missing waveform file fails} -body {
    coldstart::read_wave [file join [temporaryDirectory] nowhere.txt] {ib vcm}
} -returnCodes error -match glob -result {read_wrdata: cannot read*}

test wave-garbled {a value that is not a number fails} -body {
    set path [write_text garbled.txt " 0 1e-6 0 1.2\n 1e-9 nan 1e-9 1.21\n"]
    coldstart::read_wave $path {ib vcm}
} -returnCodes error -match glob -result {*not a number}

test wave-short {a row with a missing column fails} -body {
    set path [write_text short.txt " 0 1e-6 0 1.2\n 1e-9 2e-6 1e-9\n"]
    coldstart::read_wave $path {ib vcm}
} -returnCodes error -match glob -result {*has 3 fields, expected 4}

test wave-backwards {time that does not rise fails} -body {
    set path [write_text backwards.txt " 1e-9 1e-6 1e-9 1.2\n 0 2e-6 0 1.21\n"]
    coldstart::read_wave $path {ib vcm}
} -returnCodes error -result {read_wave: time does not rise at 0 in backwards.txt}

# device stress

set stress_devices {
    {sg13_lv_nmos x.m1 {{d a} {g b} {s 0} {b 0}}}
    {npn13g2 x.q1 {{c avdd} {b b} {e e} {s 0}}}
    {sg13_hv_pmos x.m2 {{d a} {g b} {s avdd} {b avdd}}}
}

test stress-pairs {every LV pair with the bulk, HBT c-e and HV d-b, each against its own limit, over the run and the window} -body {
    set lines [coldstart::stress_lines $stress_devices 2.5e-6 3e-6]
    list [llength [lsearch -all -glob $lines "let stress_value = *"]] \
        [expr {"let stress_value = vecmax(abs(v(b)-v(a)))" in $lines}] \
        [expr {"let stress_value = vecmax(abs(v(b)-v(a)) * held_window)" in $lines}] \
        [expr {"let stress_value = vecmax(abs(v(avdd)-v(e)))" in $lines}] \
        [expr {"let stress_value = vecmax(abs(v(a)-v(avdd)))" in $lines}] \
        [llength [lsearch -all $lines "if stress_value > 1.32"]] \
        [llength [lsearch -all $lines "if stress_value > 1.6"]] \
        [lindex $lines 0]
} -result {14 1 1 1 1 10 4 {let held_window = (time ge 2.5e-06) * (time le 3e-06)}}

test stress-missing {a deck without HV devices fails} -body {
    coldstart::stress_lines [lrange $stress_devices 0 1] 2.5e-6 3e-6
} -returnCodes error -result {stress_lines: no device for worst_hv_vdb_v}

test log-known {figures from the log} -body {
    coldstart::log_figures "ramp_worst_lv_v = 1.25\nover x.m1 v(a) 1.4\nramp_worst_vce_v = 1.5e+00\n" \
        {ramp_worst_lv_v ramp_worst_vce_v}
} -result {ramp_worst_lv_v 1.25 ramp_worst_vce_v 1.5e+00}

test log-missing {a figure missing from the log fails} -body {
    coldstart::log_figures "ramp_worst_lv_v = 1.25\n" {ramp_worst_lv_v ramp_worst_vce_v}
} -returnCodes error -result {log_figures: no ramp_worst_vce_v in the log}

test log-garbled {a figure that is not a number fails} -body {
    coldstart::log_figures "ramp_worst_lv_v = 1.2x\n" {ramp_worst_lv_v}
} -returnCodes error -result {log_figures: no ramp_worst_lv_v in the log}

test log-nan {a figure of nan fails} -body {
    coldstart::log_figures "ramp_worst_lv_v = nan\n" {ramp_worst_lv_v}
} -returnCodes error -result {log_figures: ramp_worst_lv_v is nan}

test over-known {devices over their limit, over the run and the window} -body {
    coldstart::over_lines "ramp_worst_lv_v = 1.4\nover x.m1 v(a) 1.4\nheld_over x.m1 v(a)-v(b) 1.33\nnote\n"
} -result {{over x.m1 v(a) 1.4} {held_over x.m1 v(a)-v(b) 1.33}}

test cpu-known {CPU time from the lines of times} -body {
    coldstart::cpu_seconds "ngspice log\n0m0.000000s 0m0.000000s\n1m2.500000s 0m0.250000s\n"
} -result 62.75

test cpu-missing {a log without the times lines fails} -body {
    coldstart::cpu_seconds "ngspice log\nsimulation interrupted\n"
} -returnCodes error -result {cpu_seconds: no CPU time at the end of the log}

test fill-left {a placeholder left in a deck fails} -body {
    set path [write_text deck.sp "title\n.include @HEADER@\n.tran 1p @STOP@\n"]
    coldstart::fill $path [list @HEADER@ header.spice]
} -returnCodes error -result {fill: @STOP@ left in deck.sp}

removeFile known.txt
removeFile garbled.txt
removeFile short.txt
removeFile backwards.txt
removeFile deck.sp
cleanupTests
