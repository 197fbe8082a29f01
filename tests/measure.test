package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

proc edges_from {start periods} {
    set edges [list $start]
    foreach period $periods { lappend edges [expr {[lindex $edges end] + $period}] }
    return $edges
}

proc repeat_period {count period} {
    return [lrepeat $count $period]
}

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# wrdata files

# binary raw files, as ngspice writes them for a dc sweep

proc write_raw {name flags names points {cut 0}} {
    set path [file join [temporaryDirectory] $name]
    set file [open $path wb]
    puts $file "Title: * sweep\nPlotname: DC transfer characteristic\nFlags: $flags"
    puts $file "No. Variables: [llength $names]\nNo. Points: [llength $points]\nVariables:"
    set index 0
    foreach vector $names {
        puts $file "\t$index\t$vector\tvoltage"
        incr index
    }
    puts $file "Binary:"
    set bytes ""
    foreach point $points { append bytes [binary format q* $point] }
    puts -nonewline $file [string range $bytes 0 end-$cut]
    close $file
    return $path
}

test raw-last {the last point, each value under its own name} -setup {
    set path [write_raw last.raw real {v(v-sweep) v(a) v(b)} {{0.0 0.1 0.2} {1.0 1.1 1.2} {2.5 2.4 -0.3}}]
} -body {
    set point [measure::raw_last_point $path]
    list [dict get $point v(v-sweep)] [dict get $point v(a)] [dict get $point v(b)]
} -cleanup {
    file delete $path
} -result {2.5 2.4 -0.3}

test raw-truncated {a file cut short fails} -setup {
    set path [write_raw cut.raw real {v(a) v(b)} {{1.0 2.0} {3.0 4.0}} 3]
} -body {
    measure::raw_last_point $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*not 2 vectors of 2 points*}

test raw-missing {a missing file fails} -body {
    measure::raw_last_point [file join [temporaryDirectory] no_such.raw]
} -returnCodes error -match glob -result {*cannot read*}

test raw-ascii {a file with no binary section fails} -setup {
    set path [makeFile "Flags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\nValues:\n 0\t1.0\n" ascii.raw]
} -body {
    measure::raw_last_point $path
} -returnCodes error -match glob -result {*not a binary raw file*}

test raw-complex {complex data fails} -setup {
    set path [write_raw complex.raw complex {v(a)} {{1.0}}]
} -body {
    measure::raw_last_point $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*not a binary raw file*}

test raw-nan {a nan in the last point fails} -setup {
    set path [write_raw nan.raw real {v(a) v(b)} {{1.0 2.0} {NaN 4.0}}]
} -body {
    measure::raw_last_point $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*v(a) is not a number*}

test read-columns {two vectors with their own time columns} -setup {
    set path [makeFile " 0.0 1.0 0.0 -1.0\n 1e-9 2.5 1e-9 -2.5\n 2e-9 3.0 2e-9 -3.0\n" wrdata_good.txt]
} -body {
    set data [measure::read_wrdata $path {a b}]
    list [dict get $data time] [dict get $data a] [dict get $data b]
} -result {{0.0 1e-9 2e-9} {1.0 2.5 3.0} {-1.0 -2.5 -3.0}}

test read-unequal-time {time columns that disagree fail} -setup {
    set path [makeFile " 0.0 1.0 0.0 -1.0\n 1e-9 2.5 2e-9 -2.5\n" wrdata_unequal.txt]
} -body {
    measure::read_wrdata $path {a b}
} -returnCodes error -match glob -result {*unequal time*}

test read-missing {a missing file fails} -body {
    measure::read_wrdata [file join [temporaryDirectory] no_such_file.txt] {a}
} -returnCodes error -match glob -result {*cannot read*}

test read-empty {an empty file fails} -setup {
    set path [makeFile "" wrdata_empty.txt]
} -body {
    measure::read_wrdata $path {a}
} -returnCodes error -match glob -result {*empty*}

test read-short-row {a short row fails} -setup {
    set path [makeFile " 0.0 1.0 0.0 -1.0\n 1e-9 2.5 1e-9\n" wrdata_short.txt]
} -body {
    measure::read_wrdata $path {a b}
} -returnCodes error -match glob -result {*row 2 has 3 fields*}

test read-garbled {a field that is not a number fails} -setup {
    set path [makeFile " 0.0 1.0\n 1e-9 x2.5\n" wrdata_garbled.txt]
} -body {
    measure::read_wrdata $path {a}
} -returnCodes error -match glob -result {*not a number*}

test read-nan {a nan from a failed run fails} -setup {
    set path [makeFile " 0.0 1.0\n 1e-9 nan\n" wrdata_nan.txt]
} -body {
    measure::read_wrdata $path {a}
} -returnCodes error -match glob -result {*not a number*}

# edges and frequency

test crossings-rise {rising crossings of a triangle} -body {
    measure::crossings {0 1 2 3 4} {0 2 0 2 0} 1.0 rise
} -result {0.5 2.5}

test crossings-fall {falling crossings of the same triangle} -body {
    measure::crossings {0 1 2 3 4} {0 2 0 2 0} 1.0 fall
} -result {1.5 3.5}

test crossings-interpolated {the level is interpolated, not taken at the sample} -body {
    measure::crossings {0.0 4.0} {0.0 4.0} 1.0 rise
} -result {1.0}

test crossings-direction {an unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test frequency-window {mean frequency of the edges inside the window} -body {
    set edges [edges_from 0.0 [concat [repeat_period 10 0.8e-9] [repeat_period 10 0.4e-9]]]
    list [close_to [measure::frequency $edges 0.0 8.0e-9] 1.25e9] \
        [close_to [measure::frequency $edges 8.0e-9 12.0e-9] 2.5e9]
} -result {1 1}

test frequency-too-few {one edge in the window fails} -body {
    measure::frequency {1.0 2.0 3.0} 1.5 2.5
} -returnCodes error -match glob -result {*fewer than two*}

test ppm-sign {a fast clock reads positive, a slow one negative} -body {
    list [close_to [measure::ppm 1.0001e9 1e9] 100.0 1e-6] [close_to [measure::ppm 0.9998e9 1e9] -200.0 1e-6]
} -result {1 1}

# lock over the final windows

proc windows_with {errors {cycles 16} {period 1e-9}} {
    set periods [repeat_period $cycles [expr {$period * 2}]]
    foreach error $errors {
        set periods [concat $periods [repeat_period $cycles [expr {$period / (1.0 + $error * 1e-6)}]]]
    }
    return [edges_from 0.0 $periods]
}

test lock-worst-last {the worst of the final four windows, negative error last} -body {
    close_to [measure::lock_ppm [windows_with {50 30 0 -120}] 16 1e9] 120.0 1e-6
} -result 1

test lock-worst-first {the same errors in the other order} -body {
    close_to [measure::lock_ppm [windows_with {-120 0 30 50}] 16 1e9] 120.0 1e-6
} -result 1

test lock-positive {a positive worst beside a smaller negative one} -body {
    close_to [measure::lock_ppm [windows_with {-40 90 0 10}] 16 1e9] 90.0 1e-6
} -result 1

test lock-older-window {a window before the final four is left out} -body {
    close_to [measure::lock_ppm [windows_with {900 10 -20 5 15}] 16 1e9] 20.0 1e-6
} -result 1

test lock-too-few-edges {fewer than four windows of edges fails} -body {
    measure::lock_ppm [edges_from 0.0 [repeat_period 63 1e-9]] 16 1e9
} -returnCodes error -match glob -result {*64 edges, 65 needed*}

test settle-time {end of the last window outside the limit} -body {
    set edges [edges_from 0.0 [concat [repeat_period 40 [expr {1e-9 / 1.0005}]] [repeat_period 40 1e-9]]]
    expr {[measure::settling_time $edges 8 1e9 100] == [lindex $edges 46]}
} -result 1

test settle-never {a final window outside the limit fails} -body {
    measure::settling_time [edges_from 0.0 [repeat_period 40 [expr {1e-9 / 1.0005}]]] 8 1e9 100
} -returnCodes error -match glob -result {*still outside*}

# phase and feedback periods

test phase-sign {positive when the reference edge comes first} -body {
    set errors [measure::phase_errors {0.0 10.0 20.0 30.0} {1.0 9.0 21.5}]
    list [close_to [lindex $errors 0] 1.0] [close_to [lindex $errors 1] -1.0] [close_to [lindex $errors 2] 1.5]
} -result {1 1 1}

test phase-no-reference {no reference edge fails} -body {
    measure::phase_errors {} {1.0}
} -returnCodes error -match glob -result {*no reference*}

test period-one-error {one feedback period off by 2% of T/8} -body {
    set ring [edges_from 0.0 [repeat_period 40 1.0]]
    set feedback [edges_from 0.3 {4.5 4.5 4.5025 4.4975 4.5 4.5}]
    list [measure::period_errors $feedback $ring 4.5 0.0] [measure::period_errors $feedback $ring 4.5 14.0]
} -result {2 0}

test period-within {an error of 0.5% of T/8 passes} -body {
    set ring [edges_from 0.0 [repeat_period 40 1.0]]
    measure::period_errors [edges_from 0.3 {4.5 4.500625 4.499375 4.5}] $ring 4.5 0.0
} -result 0

test period-wrong-ratio {a ratio off by a factor of 2 fails every cycle} -body {
    set ring [edges_from 0.0 [repeat_period 40 1.0]]
    measure::period_errors [edges_from 0.3 {4.5 4.5 4.5}] $ring 9.0 0.0
} -result 3

test period-none {no feedback cycle after the start fails} -body {
    measure::period_errors {0.3 4.8} [edges_from 0.0 [repeat_period 10 1.0]] 4.5 5.0
} -returnCodes error -match glob -result {*no feedback cycle*}

test counts-moduli {ring edges between terminal counts of 4 and 5} -body {
    set ring [edges_from 0.0 [lrepeat 40 1.0]]
    measure::cycle_counts [edges_from 0.5 {4.0 5.0 4.0 5.0 5.0}] $ring 0.0
} -result {4 5 4 5 5}

test counts-from {cycles before the start are left out} -body {
    set ring [edges_from 0.0 [lrepeat 40 1.0]]
    measure::cycle_counts [edges_from 0.5 {4.0 5.0 4.0}] $ring 4.0
} -result {5 4}

test counts-short-ring {a cycle beyond the last ring edge is left out} -body {
    measure::cycle_counts {0.5 4.5 9.5} [edges_from 0.0 [lrepeat 6 1.0]] 0.0
} -result {4}

test counts-none {no cycle inside the ring edges fails} -body {
    measure::cycle_counts {0.5 9.5} [edges_from 0.0 [lrepeat 6 1.0]] 0.0
} -returnCodes error -match glob -result {*no whole cycle*}

test pointer-all-eight {an odd fraction visits every eighth} -body {
    measure::pointer_positions [edges_from 0.3 [repeat_period 9 4.375]] [edges_from 0.0 [repeat_period 50 1.0]] 0.0
} -result {0 1 2 3 4 5 6 7}

test pointer-half {a fraction of one half visits two} -body {
    measure::pointer_positions [edges_from 0.45 [repeat_period 9 4.5]] [edges_from 0.0 [repeat_period 50 1.0]] 0.0
} -result {0 4}

# output lock against the reference windows

# output edges at 1 GHz times (1 + error) in each window of `cycles` reference periods of 10 ns
proc output_with {errors {cycles 4} {period 10e-9}} {
    set reference {}
    set output {}
    set count [expr {[llength $errors] * $cycles}]
    for {set edge 0} {$edge <= $count} {incr edge} { lappend reference [expr {$edge * $period}] }
    set window 0
    foreach error $errors {
        set from [expr {$window * $cycles * $period}]
        set step [expr {1e-9 / (1.0 + $error * 1e-6)}]
        for {set index 0} {$index < 37} {incr index} { lappend output [expr {$from + 0.3e-9 + $index * $step}] }
        incr window
    }
    return [list $output $reference]
}

test output-lock-worst-last {the worst of the final four windows, negative error last} -body {
    lassign [output_with {900 50 30 0 -120}] output reference
    close_to [measure::output_lock_ppm $output $reference 4 1e9] 120.0 1e-6
} -result 1

test output-lock-worst-first {the same errors in the other order} -body {
    lassign [output_with {900 -120 0 30 50}] output reference
    close_to [measure::output_lock_ppm $output $reference 4 1e9] 120.0 1e-6
} -result 1

test output-lock-positive {a positive worst beside a smaller negative one, the first window left out} -body {
    lassign [output_with {-900 -40 90 0 10}] output reference
    close_to [measure::output_lock_ppm $output $reference 4 1e9] 90.0 1e-6
} -result 1

test output-lock-double {an output at twice the target reads a million ppm} -body {
    lassign [output_with {0 0 0 0}] output reference
    close_to [measure::output_lock_ppm $output $reference 4 0.5e9] 1e6 1e-6
} -result 1

test output-lock-few-references {fewer reference edges than four windows fails} -body {
    lassign [output_with {0 0 0}] output reference
    measure::output_lock_ppm $output $reference 4 1e9
} -returnCodes error -match glob -result {*13 reference edges, 17 needed*}

test output-lock-no-output {a window with no output edge fails} -body {
    lassign [output_with {0 0 0 0}] output reference
    measure::output_lock_ppm [lrange $output 0 40] $reference 4 1e9
} -returnCodes error -match glob -result {*fewer than two edges*}

# phase offsets and corrections

test offsets-sign {positive where the feedback edge follows the reference edge} -body {
    measure::edge_offsets {0.0 10.0 20.0 30.0} {1.0 9.0 21.5}
} -result {1.0 -1.0 1.5 -8.5}

test offsets-empty {no feedback edge fails} -body {
    measure::edge_offsets {0.0 10.0} {}
} -returnCodes error -match glob -result {*0 feedback edges*}

test value-at-ramp {linear between points} -body {
    measure::value_at {0 1 2} {0.0 10.0 30.0} 1.5
} -result 20.0

test value-at-outside {a time beyond the waveform fails} -body {
    measure::value_at {0 1 2} {0.0 10.0 30.0} 2.5
} -returnCodes error -match glob -result {*outside*}

# a charge that steps by the given amounts 0.2 ns after each reference edge at 1, 2, 3 ... ns
proc charge_staircase {steps} {
    set time {}
    set values {}
    set level 0.0
    for {set index 0} {$index <= [llength $steps]} {incr index} {
        lappend time [expr {($index + 1.2) * 1e-9}] [expr {($index + 1.3) * 1e-9}]
        lappend values $level
        if {$index < [llength $steps]} { set level [expr {$level + [lindex $steps $index]}] }
        lappend values $level
    }
    return [list [concat 0.0 $time] [concat 0.0 $values]]
}

test steps-known {the change over each cycle, not the level} -body {
    lassign [charge_staircase {2.0 -1.0 0.5}] time values
    measure::cycle_steps $time $values {1e-9 2e-9 3e-9 4e-9}
} -result {2.0 -1.0 0.5}

test steps-few-edges {two reference edges are too few} -body {
    lassign [charge_staircase {2.0}] time values
    measure::cycle_steps $time $values {1e-9 2e-9}
} -returnCodes error -match glob -result {*at least three*}

# a run from an 80 ps lead, each step the charge that the gain gives for its offset
set gain 55e-6
set lead_offsets {80e-12 60e-12 45e-12 34e-12 25e-12 19e-12 14e-12 10e-12 8e-12 6e-12 5e-12}

proc correct_steps {} {
    lmap offset [lrange $::lead_offsets 0 end-1] {expr {$::gain * $offset}}
}

proc correct_pulses {} {
    lrepeat 10 {1 1}
}

test sign-correct {a correct run counts nothing} -body {
    measure::sign_errors $lead_offsets [correct_steps] [correct_pulses] $gain
} -result 0

test sign-correct-lag {a correct run from a lag counts nothing} -body {
    set offsets [lmap offset $lead_offsets {expr {-$offset}}]
    set steps [lmap step [correct_steps] {expr {-$step}}]
    measure::sign_errors $offsets $steps [correct_pulses] $gain
} -result 0

test sign-third {a step of a third of the expected charge counts, first or last} -body {
    set first [lreplace [correct_steps] 0 0 [expr {$gain * 80e-12 / 3}]]
    set last [lreplace [correct_steps] 3 3 [expr {$gain * 34e-12 / 3}]]
    list [measure::sign_errors $lead_offsets $first [correct_pulses] $gain] \
         [measure::sign_errors $lead_offsets $last [correct_pulses] $gain]
} -result {1 1}

test sign-triple {a step of three times the expected charge counts} -body {
    set steps [lreplace [correct_steps] 1 1 [expr {3 * $gain * 60e-12}]]
    measure::sign_errors $lead_offsets $steps [correct_pulses] $gain
} -result 1

test sign-factor-edges {a step within a factor of two passes, one beyond it counts} -body {
    set inside [lreplace [correct_steps] 0 1 [expr {1.9 * $gain * 80e-12}] [expr {0.55 * $gain * 60e-12}]]
    set outside [lreplace [correct_steps] 0 1 [expr {2.1 * $gain * 80e-12}] [expr {0.45 * $gain * 60e-12}]]
    list [measure::sign_errors $lead_offsets $inside [correct_pulses] $gain] \
         [measure::sign_errors $lead_offsets $outside [correct_pulses] $gain]
} -result {0 2}

test sign-small-offset {within 20 ps only the sign is judged} -body {
    set small [lreplace [correct_steps] 7 7 [expr {$gain * 10e-12 / 3}]]
    set wrong [lreplace [correct_steps] 7 7 [expr {-$gain * 10e-12}]]
    list [measure::sign_errors $lead_offsets $small [correct_pulses] $gain] \
         [measure::sign_errors $lead_offsets $wrong [correct_pulses] $gain]
} -result {0 1}

test sign-missed-edge {a cycle with no DN pulse counts, as does one with two UP pulses} -body {
    list [measure::sign_errors $lead_offsets [correct_steps] [lreplace [correct_pulses] 0 0 {1 0}] $gain] \
         [measure::sign_errors $lead_offsets [correct_steps] [lreplace [correct_pulses] 9 9 {2 1}] $gain]
} -result {1 1}

test sign-swapped {a swapped sign counts in one cycle and in every cycle} -body {
    set one [lreplace [correct_steps] 2 2 [expr {-$gain * 45e-12}]]
    set every [lmap step [correct_steps] {expr {-$step}}]
    list [measure::sign_errors $lead_offsets $one [correct_pulses] $gain] \
         [measure::sign_errors $lead_offsets $every [correct_pulses] $gain]
} -result {1 10}

test sign-flat {no correction at all is wrong} -body {
    measure::sign_errors $lead_offsets [lrepeat 10 0.0] [correct_pulses] $gain
} -result 10

test sign-last-offset {a run that ends no nearer than it started counts once} -body {
    list [measure::sign_errors [lreplace $lead_offsets end end -90e-12] [correct_steps] [correct_pulses] $gain] \
         [measure::sign_errors [lreplace $lead_offsets end end -80e-12] [correct_steps] [correct_pulses] $gain]
} -result {1 1}

test sign-judged-part {only the cycles given are judged, and the last offset is the run's own} -body {
    set offsets [concat $lead_offsets [lrepeat 30 2e-12]]
    measure::sign_errors $offsets [lrange [correct_steps] 0 4] [lrange [correct_pulses] 0 4] $gain
} -result 0

test sign-outside-window {an offset outside the window counts as wrong, below or above} -body {
    set low [lreplace $lead_offsets 0 0 -700e-12]
    set high [lreplace $lead_offsets 1 1 2000e-12]
    set inside [lreplace $lead_offsets 0 0 -600e-12]
    list [measure::sign_errors $low [lreplace [correct_steps] 0 0 [expr {-$gain * 700e-12}]] [correct_pulses] $gain 20e-12 -640e-12 1920e-12] \
         [measure::sign_errors $high [lreplace [correct_steps] 1 1 [expr {$gain * 2000e-12}]] [correct_pulses] $gain 20e-12 -640e-12 1920e-12] \
         [measure::sign_errors $inside [lreplace [correct_steps] 0 0 [expr {-$gain * 600e-12}]] [correct_pulses] $gain 20e-12 -640e-12 1920e-12]
} -result {1 1 0}

test sign-unequal {steps and pulse counts of unequal length fail} -body {
    measure::sign_errors $lead_offsets [correct_steps] [lrange [correct_pulses] 1 end] $gain
} -returnCodes error -match glob -result {*10 steps and 9 pulse counts*}

test sign-too-few-offsets {fewer offsets than judged cycles fail} -body {
    measure::sign_errors [lrange $lead_offsets 0 4] [correct_steps] [correct_pulses] $gain
} -returnCodes error -match glob -result {*5 offsets*}

test sign-garbled-step {a step that is not a number fails} -body {
    measure::sign_errors $lead_offsets [lreplace [correct_steps] 3 3 nan] [correct_pulses] $gain
} -returnCodes error -match glob -result {*not a number*}

test sign-garbled-pulses {a pulse count that is not two integers fails} -body {
    measure::sign_errors $lead_offsets [correct_steps] [lreplace [correct_pulses] 3 3 {1}] $gain
} -returnCodes error -match glob -result {*not a count of UP and DN pulses*}

test sign-no-gain {a gain of zero fails} -body {
    measure::sign_errors $lead_offsets [correct_steps] [correct_pulses] 0.0
} -returnCodes error -match glob -result {*must be positive*}

test sign-empty {no judged cycle fails} -body {
    measure::sign_errors $lead_offsets {} {} $gain
} -returnCodes error -match glob -result {*0 steps*}

test pulses-known {one UP and one DN pulse, then a cycle with the DN pulse missing} -body {
    measure::cycle_pulses {0 5e-9} {1.0e-9 2.0e-9 3.0e-9} {1.05e-9 2.05e-9} {1e-9 2e-9 3e-9 4e-9}
} -result {{1 1} {1 1} {1 0}}

test pulses-double {two UP pulses in one cycle are both counted} -body {
    measure::cycle_pulses {0 5e-9} {1.0e-9 1.5e-9 2.0e-9} {1.05e-9 2.05e-9} {1e-9 2e-9 3e-9}
} -result {{2 1} {1 1}}

test pulses-outside {cycles whose bounds lie outside the waveform are left out} -body {
    measure::cycle_pulses {0 2.5e-9} {1.0e-9 2.0e-9} {1.05e-9 2.05e-9} {1e-9 2e-9 3e-9 4e-9}
} -result {{1 1}}

test pulses-garbled {an edge that is not a time fails} -body {
    measure::cycle_pulses {0 5e-9} {1.0e-9 x} {1.05e-9} {1e-9 2e-9 3e-9}
} -returnCodes error -match glob -result {*not a time*}

test pulses-few {two reference edges are too few} -body {
    measure::cycle_pulses {0 5e-9} {1.0e-9} {1.05e-9} {1e-9 2e-9}
} -returnCodes error -match glob -result {*at least three*}

test slope-ramp {slope of a ramp inside a window} -body {
    set time {0 1e-6 2e-6 3e-6 4e-6}
    set values {1.0 1.0 0.99 0.98 0.97}
    close_to [measure::slope $time $values 1.5e-6 4e-6] -1e4
} -result 1

test slope-sign {a rising waveform has a positive slope} -body {
    expr {[measure::slope {0 1 2} {0.0 0.5 1.5} 0 2] > 0}
} -result 1

test slope-few {one point inside the window fails} -body {
    measure::slope {0 1 2} {0.0 0.5 1.5} 0.5 1.5
} -returnCodes error -match glob -result {*fewer than two*}

test slope-unequal {unequal lists fail} -body {
    measure::slope {0 1 2} {0.0 0.5} 0 2
} -returnCodes error -match glob -result {*3 times against 2 values*}

# averages and power

test average-ramp {trapezoidal mean over a part of a ramp} -body {
    list [close_to [measure::average {0 1 2} {0 1 2} 0.0 2.0] 1.0] [close_to [measure::average {0 1 2} {0 1 2} 0.5 2.0] 1.25]
} -result {1 1}

test average-outside {a window beyond the waveform fails} -body {
    measure::average {0 1 2} {0 1 2} 1.0 3.0
} -returnCodes error -match glob -result {*not inside*}

test power-two-supplies {a fixed and a waveform voltage} -body {
    set time {0.0 1e-9 2e-9}
    set power [measure::average_power $time [list 2.5 {0.010 0.010 0.010} {1.2 1.2 1.2} {0.001 0.003 0.001}] 0.0 2e-9]
    close_to $power [expr {0.025 + 0.0024}] 1e-9
} -result 1

test power-garbled {a voltage that is not a number fails} -body {
    measure::average_power {0 1} {avdd {0.01 0.01}} 0 1
} -returnCodes error -match glob -result {*not a number*}

test power-unpaired {an odd supply list fails} -body {
    measure::average_power {0 1} {2.5} 0 1
} -returnCodes error -match glob -result {*pairs*}

test sweep-step-even {a span of whole steps keeps the step} -body {
    expr {[measure::sweep_step 2.5] == 0.01}
} -result 1

test sweep-step-uneven {an uneven span is split into equal steps that sum to no more than the span} -body {
    set result {}
    foreach supply {2.375 2.625} count {188 213} {
        set step [measure::sweep_step $supply]
        set end [expr {0.5 + $count * $step}]
        lappend result [expr {$step <= 0.01 && $end <= $supply && $supply - $end < 1e-11}]
    }
    lappend result [expr {abs([measure::sweep_step 1.2 0.25 0.1] - 0.095) < 1e-13}]
} -result {1 1 1}

test sweep-step-garbled {a supply that is not a number fails} -body {
    measure::sweep_step 2.5V
} -returnCodes error -match glob -result {*not a number*}

test sweep-step-below {a supply under the floor fails} -body {
    measure::sweep_step 0.4
} -returnCodes error -match glob -result {*no sweep*}

test retry-tran {a transient stopped by a time step too small runs at 0.7 of its step} -body {
    measure::retry_text "* t\n.control\ntran 1p 2e-08 0 1e-11\n.endc\n" "doAnalyses: TRAN:  Timestep too small; time = 1e-08"
} -result "* t\n.control\ntran 1p 2e-08 0 7e-12\n.endc\n"

test retry-sweep {a sweep stopped by a time step too small runs in one step more} -body {
    set text [measure::retry_text "* t\n.control\ndc vavdd 0.5 2.5 0.01\n.endc\n" "doAnalyses: DC:  Timestep too small;  vavdd = 1.04"]
    regexp -line {^dc vavdd 0.5 2.5 (\S+)$} $text -> step
    list [expr {$step < 0.01}] [expr {abs(201 * $step - 2.0) < 1e-11}] [expr {201 * $step <= 2.0}]
} -result {1 1 1}

test retry-other {a deck that fails for another reason is not run again} -body {
    list [measure::retry_text "tran 1p 2e-08 0 1e-11\n" "Error: no such vector"] \
        [measure::retry_text "op\n" "Timestep too small"]
} -result {{} {}}

cleanupTests
