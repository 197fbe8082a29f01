package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches pump measure.tcl]
source [file join $root benches accumulator measure.tcl]

# w7 high for one ring period in four; each state {pointer m5 delay} is taken
# up delay after a fall with a 20 ps ramp, the first one before any window, and
# delay may instead list one delay for each of p0, p1, p2 and m5
proc wave_of {states period {step 5e-12}} {
    set start [expr {2 * $period}]
    set count [llength $states]
    set stop [expr {$start + ($count - 1) * 4 * $period + 2 * $period}]
    set values {}
    foreach state $states {
        lassign $state pointer m5
        lappend values [list [expr {$pointer & 1}] [expr {($pointer >> 1) & 1}] [expr {($pointer >> 2) & 1}] $m5]
    }
    set wave [dict create time {} w7 {} p0 {} p1 {} p2 {} m5 {}]
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        set cycle [expr {int(floor(($t - $start) / (4 * $period)))}]
        set phase [expr {$t - $start - $cycle * 4 * $period}]
        dict lappend wave time $t
        if {$cycle < 0} {
            set distance [expr {$t - $start}]
        } elseif {$phase < $period} {
            set distance [expr {min($phase, $period - $phase)}]
        } else {
            set distance [expr {-min($phase - $period, 4 * $period - $phase)}]
        }
        dict lappend wave w7 [expr {0.3 * max(-1.0, min(1.0, $distance / 10e-12))}]
        foreach name {p0 p1 p2 m5} bit {0 1 2 3} {
            set level [lindex $values 0 $bit]
            for {set j 1} {$j < $count} {incr j} {
                set delay [lindex $states $j 2]
                if {[llength $delay] > 1} { set delay [lindex $delay $bit] }
                set change [expr {$start + ($j - 1) * 4 * $period + $period + $delay}]
                if {$t < $change} { break }
                set before [lindex $values [expr {$j - 1}] $bit]
                set fraction [expr {min(1.0, ($t - $change) / 20e-12)}]
                set level [expr {$before + ([lindex $values $j $bit] - $before) * $fraction}]
            }
            dict lappend wave $name [expr {0.6 * $level - 0.3}]
        }
    }
    return $wave
}

# explicit states: pointer after each fall, and m5 for the word in force then
proc sequence {steps period delay} {
    set states {}
    set pointer 0
    set k [lindex $steps 0 1]
    foreach step $steps {
        lassign $step advance k n5
        set m5 [expr {$n5 || $pointer + $k > 7}]
        lappend states [list $pointer $m5 [expr {[llength $states] ? $delay : 0}]]
        set pointer [expr {($pointer + $k) % 8}]
    }
    return $states
}

set period 400e-12

# samples and periods

test periods-known {W = 39 from a cleared pointer gives 39 eighths every period} -body {
    set steps [lrepeat 9 {1 7 0}]
    accumulator::periods [accumulator::samples [wave_of [sequence $steps $period 100e-12] $period] $period]
} -result {39 39 39 39 39 39 39 39}

test periods-forty {W = 40 keeps the pointer and takes five ring periods} -body {
    set steps [lrepeat 5 {1 0 1}]
    accumulator::periods [accumulator::samples [wave_of [sequence $steps $period 100e-12] $period] $period]
} -result {40 40 40 40}

test periods-cleared-word {a word register cleared with the pointer gives 4T first} -body {
    set steps [concat {{1 0 0}} [lrepeat 5 {1 7 0}]]
    lindex [accumulator::periods [accumulator::samples [wave_of [sequence $steps $period 100e-12] $period] $period]] 0
} -result 32

test settle-known {settling is read where the last bit enters its band, 100 ps plus 15 ps of ramp} -body {
    set steps [lrepeat 4 {1 7 0}]
    set samples [accumulator::samples [wave_of [sequence $steps $period 100e-12] $period] $period]
    format %.1f [expr {[dict get [lindex $samples 2] settle] * 1e12}]
} -result 115.0

test settle-late {a change later than a ring period leaves the sample unsettled} -body {
    set steps [lrepeat 4 {1 7 0}]
    set states [sequence $steps $period 100e-12]
    lset states 2 2 [expr {1.2 * $period}]
    set samples [accumulator::samples [wave_of $states $period] $period]
    list [dict get [lindex $samples 2] settled] [accumulator::periods $samples]
} -result {0 {39 {} {}}}

test settle-worst-bit {the latest bit sets a sample's figure whichever bit it is} -body {
    set result {}
    foreach delays {{60e-12 180e-12 0 0} {180e-12 60e-12 0 0}} {
        # from P = 1 with k = 1, the second fall moves p0 and p1
        set states [sequence [lrepeat 3 {1 1 0}] $period 0]
        lset states 2 2 $delays
        set samples [accumulator::samples [wave_of $states $period] $period]
        lappend result [format %.0f [expr {[dict get [lindex $samples 2] settle] * 1e12}]]
    }
    set result
} -result {195 195}

test settle-worst-sample {the worst settling over samples is kept in both orders} -body {
    set a [list {settle 0} {settle 60e-12} {settle 180e-12}]
    set b [list {settle 0} {settle 180e-12} {settle 60e-12}]
    list [accumulator::worst_settle $a] [accumulator::worst_settle $b]
} -result {1.8e-10 1.8e-10}

test samples-missing {a wave without m5 fails} -body {
    set wave [wave_of [sequence [lrepeat 3 {1 7 0}] $period 1e-10] $period]
    accumulator::samples [dict remove $wave m5] $period
} -returnCodes error -result {samples: no vector m5}

test samples-garbled {a vector shorter than time fails} -body {
    set wave [wave_of [sequence [lrepeat 3 {1 7 0}] $period 1e-10] $period]
    dict set wave p1 [lrange [dict get $wave p1] 0 end-1]
    accumulator::samples $wave $period
} -returnCodes error -match glob -result {samples: p1 has * points against * times}

test samples-no-window {a w7 that never toggles fails} -body {
    set wave [wave_of [sequence [lrepeat 3 {1 7 0}] $period 1e-10] $period]
    dict set wave w7 [lrepeat [llength [dict get $wave time]] -0.3]
    accumulator::samples $wave $period
} -returnCodes error -result {samples: fewer than two windows}

# judging periods against the words

test judge-clean {39 to 40 inside its window passes} -body {
    dict get [accumulator::judge {39 39 39 40 40} {39 40} {{2 3}}] errors
} -result 0

test judge-mixed-word {n5 taken one cycle before k is a mixture of 5.875T and is caught} -body {
    set steps [concat [lrepeat 8 {1 7 0}] {{1 7 1}} [lrepeat 4 {1 0 1}]]
    set periods [accumulator::periods [accumulator::samples [wave_of [sequence $steps $period 100e-12] $period] $period]]
    set result [accumulator::judge $periods {39 40} {{8 9}}]
    list $periods [dict get $result mixed] [dict get $result errors]
} -result {{39 39 39 39 39 39 39 39 47 40 40 40} 1 1}

test judge-first-period {a first period of 4T at W = 39 fails} -body {
    set result [accumulator::judge {32 39 39 40 40} {39 40} {{3 4}}]
    list [dict get $result first_error] [dict get $result mixed] [dict get $result errors]
} -result {1 1 2}

test judge-back {a return to the old word counts as a mixture} -body {
    dict get [accumulator::judge {39 40 39 40} {39 40} {{1 2}}] mixed
} -result 1

test judge-misplaced {a change outside its window fails, early or late} -body {
    list [dict get [accumulator::judge {39 40 40 40} {39 40} {{2 3}}] misplaced] \
         [dict get [accumulator::judge {39 39 39 39 40} {39 40} {{2 3}}] misplaced]
} -result {1 1}

test judge-missing {a register that never loads fails} -body {
    dict get [accumulator::judge {39 39 39 39} {39 40} {{1 2}}] missing
} -result 1

test judge-unsettled {an unsettled period fails} -body {
    dict get [accumulator::judge {39 {} 39 40} {39 40} {{3 3}}] errors
} -result 1

test judge-windows {the words and windows must agree} -body {
    accumulator::judge {39 40} {39 40 33} {{1 2}}
} -returnCodes error -match glob -result {judge: 3 words need 2 change windows}

test change-windows-known {a load before the fall of index 1 expects the new word at period 3 or 4} -body {
    set samples [list {fall 0} {fall 1e-9} {fall 2e-9} {fall 3e-9} {fall 4e-9}]
    accumulator::change_windows $samples {1.5e-9 3.5e-9}
} -result {{3 4} {5 6}}

test change-windows-none {a load after the last window fails} -body {
    accumulator::change_windows [list {fall 0} {fall 1e-9}] {2e-9}
} -returnCodes error -match glob -result {change_windows: no fall*}

# device stress

test stress-lines-bulk {an LV MOS is judged on all six terminal pairs, an HBT collector to emitter} -body {
    set lines [accumulator::stress_lines {{sg13_lv_nmos x.m1 {{d a} {g b} {s 0} {b 0}}} {npn13g2 x.q1 {{c a} {b b} {e x.e} {s 0}}}} 2e-9 9e-9 stress]
    list [lindex $lines 0] [llength [lsearch -all $lines {let each\[*}]] [lsearch -inline $lines {*x.e*}] [string match {*stress lv x.m1*} [join $lines]]
} -result {{let window = (time ge 2e-9) * (time le 9e-9)} 6 {let each[0] = vecmax(abs(v(a)-v(x.e)) * window)} 1}

test stress-worst-order {the worst of unequal figures is kept in both orders} -body {
    set a "stress lv x.m1 = 1.10\nstress lv x.m2 = 1.25\nstress vce x.q1 = 1.31"
    set b "stress lv x.m2 = 1.25\nstress lv x.m1 = 1.10\nstress vce x.q1 = 1.31"
    list [dict get [accumulator::stress_worst $a 3 stress] lv] [dict get [accumulator::stress_worst $b 3 stress] lv]
} -result {{1.25 x.m2} {1.25 x.m2}}

test stress-worst-tag {figures of another window are left out} -body {
    set log "start lv x.m1 = 1.50\nstress lv x.m1 = 1.10\nstress vce x.q1 = 1.31"
    list [dict get [accumulator::stress_worst $log 2 stress] lv] [dict get [accumulator::stress_worst "$log\nstart vce x.q1 = 1.2" 2 start] lv]
} -result {{1.10 x.m1} {1.50 x.m1}}

test stress-worst-garbled {a figure that is not a number fails} -body {
    accumulator::stress_worst "stress lv x.m1 = nan" 1 stress
} -returnCodes error -result {stress_worst: x.m1 reads 'nan'}

test stress-worst-missing {a device that printed nothing fails} -body {
    accumulator::stress_worst "stress lv x.m1 = 1.0" 2 stress
} -returnCodes error -result {stress_worst: 1 figures for 2 devices}

test stress-above-order {devices above a limit come worst first, in both orders} -body {
    set a "stress hv_vdb x.m1 = 1.7\nstress hv_vdb x.m2 = 2.6\nstress hv_vdb x.m3 = 1.2\nstart hv_vdb x.m4 = 3.0"
    set b "stress hv_vdb x.m2 = 2.6\nstress hv_vdb x.m1 = 1.7\nstress hv_vdb x.m3 = 1.2"
    list [accumulator::stress_above $a stress hv_vdb 1.6] [accumulator::stress_above $b stress hv_vdb 1.6]
} -result {{{x.m2 2.6} {x.m1 1.7}} {{x.m2 2.6} {x.m1 1.7}}}

cleanupTests
