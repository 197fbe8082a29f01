package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches model noise.tcl]

proc noise_near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc noise_all_near {values expected {tolerance 1e-3}} {
    if {[llength $values] != [llength $expected]} { return 0 }
    foreach value $values want $expected {
        if {![noise_near $value $want $tolerance]} { return 0 }
    }
    return 1
}

# Ring waveform whose edges move by a known shift at each kick and whose
# period shortens by a known fraction after the ib step, written in wrdata's
# layout for the six vectors of the ring deck.
proc noise_ring_file {name period shifts step_at fraction} {
    set plan [dict create period $period times [noise::kick_times $period] step_at $step_at \
        stop [expr {$step_at + 5e-9 + 12 * $period}] charge 3e-15]
    set two_pi [expr {2 * acos(-1)}]
    set rows {}
    set time 0.0
    set step [expr {$period / 97.0}]
    set stop [dict get $plan stop]
    while {$time <= $stop} {
        set delay 0.0
        foreach kick [dict get $plan times] shift $shifts {
            if {$time >= $kick} { set delay [expr {$delay + $shift}] }
        }
        set cycles [expr {($time - $delay) / $period + 0.3}]
        if {$time > $step_at + 1e-9} {
            set cycles [expr {$cycles + ($time - $step_at - 1e-9) / $period * $fraction / (1 - $fraction)}]
        }
        set ring [expr {0.15 * sin($two_pi * $cycles)}]
        set input [expr {0.15 * sin($two_pi * ($cycles + 0.125))}]
        set tap [expr {0.25 * sin($two_pi * ($cycles - 0.02))}]
        set values [list [expr {2.2 + $ring}] [expr {2.2 - $ring}] [expr {2.2 - $input}] [expr {2.2 + $input}] \
            [expr {2.1 + $tap}] [expr {2.1 - $tap}]]
        lappend rows [join [lmap value $values {format "%.12e %.12e" $time $value}]]
        set time [expr {$time + $step}]
    }
    return [list [makeFile [join $rows \n] $name] $plan]
}

proc noise_kick_shifts {} {
    set shifts {}
    for {set index 0} {$index < $noise::kicks} {incr index} {
        lappend shifts [expr {($index % 2 ? -1 : 1) * (0.5 + 0.1 * $index) * 1e-12}]
    }
    return $shifts
}

# crossings

test noise-crossings-rise {a sine's rising zero crossings and slope} -body {
    set time {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        lappend time [expr {$index * 1e-12}]
        lappend values [expr {0.3 * sin(2 * acos(-1) * 1e9 * $index * 1e-12 - 0.5)}]
    }
    lassign [noise::crossings $time $values rise] edges slopes
    list [llength $edges] [noise_near [lindex $edges 0] [expr {0.5 / (2 * acos(-1)) * 1e-9}] 1e-4] \
        [noise_near [lindex $slopes 0] [expr {0.3 * 2 * acos(-1) * 1e9}] 1e-3]
} -result {4 1 1}

test noise-crossings-fall {falling crossings lie half a period later with a negative slope} -body {
    set time {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        lappend time [expr {$index * 1e-12}]
        lappend values [expr {sin(2 * acos(-1) * 1e9 * $index * 1e-12 + 0.1)}]
    }
    lassign [noise::crossings $time $values rise] rise
    lassign [noise::crossings $time $values fall] fall slopes
    list [noise_near [expr {[lindex $fall 0] - [lindex $rise 0] + 1e-9}] 0.5e-9 1e-4] [expr {[lindex $slopes 0] < 0}]
} -result {1 1}

test noise-crossings-direction {an unknown direction fails} -body {
    noise::crossings {0 1} {-1 1} up
} -returnCodes error -match glob -result {*rise or fall*}

test noise-crossings-length {unequal lists fail} -body {
    noise::crossings {0 1 2} {-1 1} rise
} -returnCodes error -match glob -result {*3 times against 2 values*}

# kick fit

test noise-fit-shifts {unequal shifts of both signs come back with their period} -body {
    set period 1e-9
    set kicks [noise::kick_times $period]
    set shifts [noise_kick_shifts]
    set rise {}
    set fall {}
    set delay 0.0
    for {set cycle 0} {$cycle < 130} {incr cycle} {
        foreach series {rise fall} offset {0.0 0.5} {
            set edge [expr {($cycle + $offset) * $period}]
            set moved 0.0
            foreach kick $kicks shift $shifts {
                if {$edge + $moved >= $kick} { set moved [expr {$moved + $shift}] }
            }
            lappend $series [expr {$edge + $moved}]
        }
    }
    set fit [noise::fit_kicks [list $rise $fall] $kicks 1.05e-9 4e-9 [expr {[lindex $kicks end] + 3e-9}]]
    list [noise_near [dict get $fit period] $period 1e-9] [noise_all_near [dict get $fit shifts] $shifts 1e-6] \
        [expr {[dict get $fit residual] < 1e-18}]
} -result {1 1 1}

test noise-fit-empty-segment {a segment without an edge fails} -body {
    set kicks [noise::kick_times 1e-9]
    noise::fit_kicks [list {1e-9 2e-9 3e-9}] $kicks 1e-9 0.5e-9 [expr {[lindex $kicks end] + 3e-9}]
} -returnCodes error -match glob -result {*no edge between*}

test noise-fit-period {a fitted period far from the expected one fails} -body {
    set rise {}
    for {set cycle 0} {$cycle < 200} {incr cycle} { lappend rise [expr {$cycle * 2e-9}] }
    set kicks [noise::kick_times 1e-9]
    noise::fit_kicks [list $rise] [lrange $kicks 0 1] 1e-9 0 [expr {[lindex $kicks 1] + 8e-9}]
} -returnCodes error -match glob -result {*far from the expected*}

test noise-fit-close-kicks {kicks inside each other's recovery fail} -body {
    noise::segments {10e-9 10.5e-9} 1e-9 0 20e-9
} -returnCodes error -match glob -result {*recovery*}

test noise-kick-phases {phase after the last rising edge before each kick} -body {
    noise::kick_phases {0 1e-9 2e-9 3e-9} {1.25e-9 2.75e-9} 1e-9
} -match glob -result {0.2499999* 0.749999*}

test noise-kick-phases-gap {a kick with no rising edge in the period before fails} -body {
    noise::kick_phases {0 1e-9} {3.5e-9} 1e-9
} -returnCodes error -match glob -result {*no rising edge*}

# whole ring analysis on a synthetic waveform

test noise-isf-analysis {known kicks, held points, tap slope and ib sensitivity} -body {
    set period 1e-9
    set shifts [noise_kick_shifts]
    set step_at [expr {[lindex [noise::kick_times $period] end] + 3 * $period}]
    lassign [noise_ring_file noise_ring.txt $period $shifts $step_at 1e-3] path plan
    set ring [noise::isf_analysis $path $plan {}]

    # each kick's phase in the synthetic waveform
    set expected {}
    set delay 0.0
    foreach kick [dict get $plan times] shift $shifts {
        set phase [expr {($kick - $delay) / $period + 0.3}]
        lappend expected [list [expr {$phase - floor($phase)}] [expr {$shift / 3e-15}]]
        set delay [expr {$delay + $shift}]
    }
    set expected [lsort -real -index 0 $expected]
    set first [lindex [dict get $ring points] 0]
    list [noise_near [dict get $ring frequency_hz] 1e9 1e-6] \
        [noise_all_near [dict get $ring phase] [lmap item $expected {lindex $item 0}] 1e-4] \
        [noise_all_near [dict get $ring delay_s_per_c] [lmap item $expected {lindex $item 1}] 2e-3] \
        [llength [dict get $ring points]] \
        [expr {abs([lindex $first 2] - [lindex $first 3]) < 2e-3}] \
        [expr {[lindex $first 0] > [lindex $first 1]}] \
        [noise_near [dict get $ring crossing_v] 2.2 1e-3] \
        [noise_near [dict get $ring tap_slope_v_per_s] [expr {0.5 * 2 * acos(-1) * 1e9}] 1e-2] \
        [noise_near [dict get $ring df_dib_hz_per_a] [expr {(1e9 / (1 - 1e-3) - 1e9) / 1e-6}] 1e-2]
} -result {1 1 1 16 1 1 1 1 1}

test noise-isf-analysis-short {a waveform that stops before the ib step fails} -body {
    set period 1e-9
    set step_at [expr {[lindex [noise::kick_times $period] end] + 3 * $period}]
    lassign [noise_ring_file noise_short.txt $period [noise_kick_shifts] $step_at 1e-3] path plan
    dict set plan step_at [expr {$step_at + 1e-6}]
    noise::isf_analysis $path $plan {}
} -returnCodes error -match glob -result {*fewer than four edges*}

# files

test noise-read-columns-garbled {a row of the wrong width fails} -setup {
    set path [makeFile "0 1 0 2\n1e-9 1 1e-9\n" noise_bad.txt]
} -body {
    noise::read_columns $path 2
} -returnCodes error -match glob -result {*3 fields, expected 4*}

test noise-read-columns-nan {a value that is not a number fails} -setup {
    set path [makeFile "0 1\n1e-9 nan\n" noise_nan.txt]
} -body {
    noise::read_columns $path 1
} -returnCodes error -match glob -result {*not a number*}

test noise-read-columns-missing {a missing file fails} -body {
    noise::read_columns [file join [temporaryDirectory] noise_none.txt] 1
} -returnCodes error -match glob -result {*cannot read*}

test noise-read-spectrum {densities are squared} -setup {
    set path [makeFile "1e3 2e-9\n1e4 1e-9\n" noise_spectrum.txt]
} -body {
    lassign [noise::read_spectrum $path] frequency density
    list $frequency [noise_all_near $density {4e-18 1e-18} 1e-12]
} -result {{1e3 1e4} 1}

test noise-read-spectrum-negative {a negative density fails} -setup {
    set path [makeFile "1e3 2e-9\n1e4 -1e-9\n" noise_negative.txt]
} -body {
    noise::read_spectrum $path
} -returnCodes error -match glob -result {*point at 1e4 Hz*}

proc noise_raw {names rows} {
    set lines [list "Title: test" "Plotname: Noise Spectral Density Curves" "Flags: real" \
        "No. Variables: [llength $names]" "No. Points: [llength $rows]" "Variables:"]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\tvoltage-density"
        incr index
    }
    lappend lines "Values:"
    set point 0
    foreach row $rows {
        lappend lines " $point\t[lindex $row 0]"
        foreach value [lrange $row 1 end] { lappend lines "\t$value" }
        incr point
    }
    return [join $lines \n]\n
}

test noise-read-raw {vectors by name, the first of a repeated name kept} -setup {
    set path [makeFile [noise_raw {frequency onoise_a onoise_a} {{1e3 1 5} {1e4 2 6}}] noise_raw.raw]
} -body {
    noise::read_ascii_raw $path
} -result {frequency {1e3 1e4} onoise_a {1 2}}

test noise-read-raw-short {a raw file with a value missing fails} -setup {
    set text [noise_raw {frequency onoise_a} {{1e3 1} {1e4 2}}]
    set path [makeFile [string range $text 0 [string last "\t2" $text]-1] noise_short.raw]
} -body {
    noise::read_ascii_raw $path
} -returnCodes error -match glob -result {*not 2 points of 2 vectors*}

test noise-read-raw-variables {a garbled variable list fails} -setup {
    set text [string map {"\t1\tonoise_a" "\t7\tonoise_a"} [noise_raw {frequency onoise_a} {{1e3 1}}]]
    set path [makeFile $text noise_garbled.raw]
} -body {
    noise::read_ascii_raw $path
} -returnCodes error -match glob -result {*garbled variable list*}

# pump spectrum

proc noise_pump_vectors {resistors} {
    set vectors [dict create frequency {1e3 1e6} onoise_spectrum {5e-12 3e-12}]
    foreach name [lrange {xra_p xra_n xrb_p xrb_n} 0 $resistors-1] {
        dict set vectors onoise_n.xdut.xfilter.$name.nr1 {1e-12 1e-12}
        dict set vectors onoise_n.xdut.xfilter.$name.nr1_body {1e-12 1e-12}
    }
    foreach name {rtie_p rtie_n rcm} { dict set vectors onoise_$name {0.5e-12 0.5e-12} }
    dict set vectors onoise_q.xdut.xpump.xqo1_p.qnpn13g2 {4e-12 2e-12}
    return $vectors
}

test noise-pump-split {filter resistors and bench resistors come out of the total} -body {
    set split [noise::pump_split [noise_pump_vectors 4]]
    list [noise_all_near [dict get $split filter] {4e-24 4e-24} 1e-9] \
        [noise_all_near [dict get $split pump] {20.25e-24 4.25e-24} 1e-9]
} -result {1 1}

test noise-pump-split-missing {a missing filter resistor fails} -body {
    noise::pump_split [noise_pump_vectors 3]
} -returnCodes error -match glob -result {*3 filter resistors*}

test noise-pump-levels {UP alone raises up_p and lowers up_n, DN stays off} -body {
    lmap name {up_p up_n dn_p dn_n} {noise::pump_level $name up 2.5}
} -result {2.5 2.2 2.2 2.5}

# logs

test noise-held-bias {bias and band capacitors from the ring deck's log} -body {
    noise::held_bias "nbias_v = 7.6e-01 from= 1e-7 to= 1.2e-7\ncapsel0_v = 2.375\ncapsel1_v = 2.375\ncapsel2_v = -3e-06\n"
} -result {vctl_p 1.2 vctl_n 1.2 nbias 7.6e-01 capsel0 2.375 capsel1 2.375 capsel2 -3e-06}

test noise-held-bias-missing {a failed measurement fails} -body {
    noise::held_bias "nbias_v = 7.6e-01\ncapsel0_v = 2.375\ncapsel2_v = 0\n"
} -returnCodes error -match glob -result {*no capsel1_v*}

test noise-edge-total {the integrated output noise of the edge deck} -body {
    noise::edge_total "noise2.onoise_total = 7.5e-04\n"
} -result 7.5e-04

test noise-edge-total-missing {no total fails} -body {
    noise::edge_total "Error: no such vector\n"
} -returnCodes error -match glob -result {*no output noise total*}

test noise-bias-current {a bias block that did not start fails} -body {
    noise::bias_current "ib_ring_a = -2e-9\n"
} -returnCodes error -match glob -result {*did not start*}

test noise-cpu {CPU time from the last line of times} -body {
    noise::cpu_time deck "ngspice\n0m0.010000s 0m0.000000s\n2m10.720000s 0m0.810000s\n"
} -result 131.53

test noise-cpu-missing {a log without times fails} -body {
    noise::cpu_time deck "ngspice\n"
} -returnCodes error -match glob -result {*no CPU time*}

test noise-supply {vdd from the corner header} -setup {
    set path [makeFile ".temp 125\n.param vdd=2.375\n.param dvdd=1.14\n" noise_header.spice]
} -body {
    noise::supply $path
} -result 2.375

test noise-figures {printed figures and the CPU total} -body {
    set isf [dict create frequency_hz 1.15e9 delay_s_per_c {-1.6e3 0 1.5e3} residual_s 1e-13]
    set figures [noise::figures $isf 45e-6 1.5e12 2e-13 {noise_isf 120.0 noise_pump 3.0}]
    lmap name {noise_ring_ghz noise_isf_delay_ps_per_fc noise_isf_advance_ps_per_fc noise_gate_jitter_fs cpu_s_noise} {
        dict get $figures $name
    }
} -result {1.1500 1.5000 1.6000 200.0 123.0}

# JSON

test noise-json {numbers, lists, lists of lists and text} -body {
    noise::json [dict create isf [dict create frequency_hz 1.1e9 phase {0.1 0.2}] \
        ring [dict create current_a2_hz {{1 2} {3 4}}] figures [dict create cpu_s_noise 1.0] source "decks at slow"]
} -result {{"isf": {"frequency_hz": 1100000000.0, "phase": [0.1, 0.2]}, "ring": {"current_a2_hz": [[1.0, 2.0], [3.0, 4.0]]}, "source": "decks at slow"}}

cleanupTests
