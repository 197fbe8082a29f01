package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches loop behavioural_settle.tcl]

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1e-30, abs($expected))}
}

# tuning points of a known cubic
proc cubic_points {a b c d controls} {
    lmap x $controls { list $x [expr {$a + $b * $x + $c * $x * $x + $d * $x * $x * $x}] }
}
set curve {1.56e9 5.59e8 2.24e7 -6.6e8}
set controls {-0.2 -0.1 0.0 0.1 0.2}

test tuning-known {the cubic through five points is found again} -body {
    set fit [settle::fit_tuning [cubic_points {*}$curve $controls]]
    list [close_to [dict get $fit a] 1.56e9 1e-9] [close_to [dict get $fit b] 5.59e8 1e-6] \
        [close_to [dict get $fit c] 2.24e7 1e-4] [close_to [dict get $fit d] -6.6e8 1e-6] [expr {[dict get $fit residual_ppm] < 1e-3}]
} -result {1 1 1 1 1}

test tuning-order {the order of the points does not matter} -body {
    set fit [settle::fit_tuning [lreverse [cubic_points {*}$curve $controls]]]
    close_to [dict get $fit b] 5.59e8 1e-6
} -result 1

test tuning-solve {the control that reaches a target} -body {
    set fit [settle::fit_tuning [cubic_points {*}$curve $controls]]
    set control [settle::solve_tuning $fit 1.5234375e9]
    list [close_to [settle::tuning_frequency $fit $control] 1.5234375e9 1e-9] [expr {$control > -0.07 && $control < -0.06}]
} -result {1 1}

test tuning-slope-doubled {a gain twice as large moves the preset by half} -body {
    set fit [settle::fit_tuning [cubic_points 1.56e9 11.18e8 0 0 $controls]]
    set control [settle::solve_tuning $fit 1.5234375e9]
    close_to $control [expr {(1.5234375e9 - 1.56e9) / 11.18e8}] 1e-9
} -result 1

test tuning-falling {a curve falling with the control fails} -body {
    settle::fit_tuning [cubic_points 1.56e9 -5.59e8 0 0 $controls]
} -returnCodes error -match glob -result {*does not rise*}

test tuning-swapped-controls {controls entered with the wrong sign fail} -body {
    settle::fit_tuning [lmap point [cubic_points {*}$curve $controls] { list [expr {-[lindex $point 0]}] [lindex $point 1] }]
} -returnCodes error -match glob -result {*does not rise*}

test tuning-factor-two {one frequency doubled fails} -body {
    set points [cubic_points {*}$curve $controls]
    lset points 2 1 [expr {2 * [lindex $points 2 1]}]
    settle::fit_tuning $points
} -returnCodes error -match glob -result {fit_tuning: *}

test tuning-residual {one frequency 1% off fails the residual check} -body {
    set points [cubic_points {*}$curve $controls]
    lset points 1 1 [expr {1.01 * [lindex $points 1 1]}]
    settle::fit_tuning $points
} -returnCodes error -match glob -result {*ppm off*}

test tuning-too-few {four points fail} -body {
    settle::fit_tuning [cubic_points {*}$curve {-0.2 -0.1 0.1 0.2}]
} -returnCodes error -match glob -result {*at least five*}

test tuning-repeated {five points at three controls fail} -body {
    settle::fit_tuning [cubic_points {*}$curve {-0.2 -0.2 0.0 0.2 0.2}]
} -returnCodes error -match glob -result {*distinct*}

test tuning-garbled {a garbled point fails} -body {
    list [catch {settle::fit_tuning {{-0.2 1.4e9} {-0.1 x} {0 1.5e9} {0.1 1.6e9} {0.2 1.7e9}}}] \
        [catch {settle::fit_tuning {{-0.2 1.4e9} {-0.1 NaN} {0 1.5e9} {0.1 1.6e9} {0.2 1.7e9}}}] \
        [catch {settle::fit_tuning {{-0.2 1.4e9} {-0.1} {0 1.5e9} {0.1 1.6e9} {0.2 1.7e9}}}] \
        [catch {settle::fit_tuning {{-0.2 1.4e9} {-0.1 -1.45e9} {0 1.5e9} {0.1 1.6e9} {0.2 1.7e9}}}]
} -result {1 1 1 1}

test tuning-outside {a target beyond the points fails} -body {
    settle::solve_tuning [settle::fit_tuning [cubic_points {*}$curve $controls]] 2e9
} -returnCodes error -match glob -result {*outside*}

# tap0 edges of period 656 ps from 0, and feedback edges at W = 39 whose
# pointer runs 0, 7, 6, ... with a delay of its own at each value
proc feedback_edges {delays sequence} {
    set period 656e-12
    set tap0 {}
    for {set index 0} {$index < 60} {incr index} { lappend tap0 [expr {$index * $period}] }
    set fb {}
    set cycle 2
    foreach pointer $sequence {
        lappend fb [expr {$cycle * $period + $pointer * $period / 8 + [lindex $delays $pointer]}]
        incr cycle 5
    }
    return [list $tap0 $fb]
}
set delays {100e-12 105e-12 110e-12 95e-12 120e-12 90e-12 101e-12 99e-12}

test pointer-known {pointer values and delays of every edge} -body {
    set sequence {0 7 6 5 4 3 2 1 0}
    lassign [feedback_edges $delays $sequence] tap0 fb
    set pairs [settle::pointer_delays $tap0 $fb $sequence]
    set fit [settle::delay_fit $pairs]
    list [lmap pair $pairs { lindex $pair 0 }] \
        [lmap got [dict get $fit delays] want $delays { close_to $got $want 1e-6 }] \
        [close_to [dict get $fit spread] 30e-12 1e-6]
} -result {{0 7 6 5 4 3 2 1 0} {1 1 1 1 1 1 1 1} 1}

test pointer-later-start {the same delays when the first edge after the release comes at pointer 7} -body {
    set sequence {7 6 5 4 3 2 1 0 7}
    lassign [feedback_edges $delays $sequence] tap0 fb
    set fit [settle::delay_fit [settle::pointer_delays $tap0 $fb $sequence]]
    lmap got [dict get $fit delays] want $delays { close_to $got $want 1e-6 }
} -result {1 1 1 1 1 1 1 1}

test pointer-label-low {pointer values one below the held ones put 90 to 120 ps delays past the quarter period} -body {
    set sequence {0 7 6 5 4 3 2 1 0}
    lassign [feedback_edges $delays $sequence] tap0 fb
    settle::pointer_delays $tap0 $fb [lmap pointer $sequence { expr {($pointer + 7) % 8} }]
} -returnCodes error -match glob -result {*outside 0 to a quarter*}

test pointer-label-first-zero {50 ps delays from a start at pointer 7, labelled as if the first edge were at 0, fail} -body {
    set short {50e-12 50e-12 50e-12 50e-12 50e-12 50e-12 50e-12 50e-12}
    lassign [feedback_edges $short {7 6 5 4 3 2 1 0}] tap0 fb
    settle::pointer_delays $tap0 $fb {0 7 6 5 4 3 2 1}
} -returnCodes error -match glob -result {*-32.0 ps after its phase*}

test pointer-across-period {a late edge at pointer 7 falls past the next tap0 edge} -body {
    set late {120e-12 120e-12 120e-12 120e-12 120e-12 120e-12 120e-12 120e-12}
    set sequence {0 7 6 5 4 3 2 1}
    lassign [feedback_edges $late $sequence] tap0 fb
    set fit [settle::delay_fit [settle::pointer_delays $tap0 $fb $sequence]]
    list [close_to [dict get $fit mean] 120e-12 1e-6] [expr {[dict get $fit spread] < 1e-15}]
} -result {1 1}

test pointer-too-late {a delay beyond a quarter of the ring period fails} -body {
    set late {300e-12 300e-12 300e-12 300e-12 300e-12 300e-12 300e-12 300e-12}
    set sequence {0 7 6 5 4 3 2 1}
    lassign [feedback_edges $late $sequence] tap0 fb
    settle::pointer_delays $tap0 $fb $sequence
} -returnCodes error -match glob -result {*300.0 ps after its phase*}

test pointer-missing {a pointer value that never occurs fails} -body {
    set sequence {0 4 0 4 0 4 0 4}
    lassign [feedback_edges $delays $sequence] tap0 fb
    settle::delay_fit [settle::pointer_delays $tap0 $fb $sequence]
} -returnCodes error -match glob -result {*pointer value 1*}

test pointer-count {fewer pointer values than edges fail} -body {
    lassign [feedback_edges $delays {0 7 6}] tap0 fb
    settle::pointer_delays $tap0 $fb {0 7}
} -returnCodes error -match glob -result {*2 pointer values for 3 feedback edges*}

test pointer-garbled {a pointer value outside 0 to 7 fails} -body {
    lassign [feedback_edges $delays {0 7}] tap0 fb
    settle::pointer_delays $tap0 $fb {0 8}
} -returnCodes error -match glob -result {*'8'*not 0 to 7*}

test pointer-no-tap0 {a feedback edge with no tap0 period around it fails} -body {
    settle::pointer_delays {0 656e-12} {100e-12} {0}
} -returnCodes error -match glob -result {*no tap0 period*}

test pointer-empty {no feedback edge fails} -body {
    settle::pointer_delays {0 656e-12 1312e-12} {} {}
} -returnCodes error -result {pointer_delays: no feedback edge}

# pointer bits stepping through 5 (101) and 2 (010) at 1 ns, +-0.3 V, with
# a feedback edge 100 ps after each change and one just before the second
proc pointer_bits {} {
    set time {}
    set bits {{} {} {}}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 1e-12}]
        lappend time $t
        set value [expr {$t < 1e-9 ? 5 : 2}]
        set row {}
        foreach bit {0 1 2} {
            lappend row [expr {($value >> $bit) & 1 ? 0.3 : -0.3}]
        }
        lset bits 0 [concat [lindex $bits 0] [lindex $row 0]]
        lset bits 1 [concat [lindex $bits 1] [lindex $row 1]]
        lset bits 2 [concat [lindex $bits 2] [lindex $row 2]]
    }
    return [list $time $bits]
}

test pointers-read {each edge gets the P held an eighth of a period before it} -body {
    lassign [pointer_bits] time bits
    settle::pointers_at $time $bits {0.9e-9 1.3e-9 1.9e-9} 656e-12
} -result {5 2 2}

test pointers-before-change {an edge within an eighth of a period after a change reads the old P} -body {
    lassign [pointer_bits] time bits
    settle::pointers_at $time $bits {1.05e-9} 656e-12
} -result {5}

test pointers-undecided {a bit near zero fails} -body {
    lassign [pointer_bits] time bits
    lset bits 1 [lmap value [lindex $bits 1] { expr {0.05} }]
    settle::pointers_at $time $bits {1.5e-9} 656e-12
} -returnCodes error -match glob -result {*within 0.15 V of zero*}

test pointers-two-bits {two bit waveforms fail} -body {
    lassign [pointer_bits] time bits
    settle::pointers_at $time [lrange $bits 0 1] {1.5e-9} 656e-12
} -returnCodes error -match glob -result {*2 pointer bits*}

test pointers-short {a bit with fewer points than times fails} -body {
    lassign [pointer_bits] time bits
    lset bits 2 [lrange [lindex $bits 2] 0 10]
    settle::pointers_at $time $bits {1.5e-9} 656e-12
} -returnCodes error -match glob -result {*11 points*}

# trapezoid from 2.2 to 2.5 V, 800 ps period, 40 ps linear edges
proc pulse_wave {} {
    set time {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 1e-12}]
        set phase [expr {fmod($t, 800e-12)}]
        if {$phase < 40e-12} {
            set v [expr {2.2 + 0.3 * $phase / 40e-12}]
        } elseif {$phase < 400e-12} {
            set v 2.5
        } elseif {$phase < 440e-12} {
            set v [expr {2.5 - 0.3 * ($phase - 400e-12) / 40e-12}]
        } else {
            set v 2.2
        }
        lappend time $t
        lappend values $v
    }
    return [list $time $values]
}

test levels-known {high and low levels of a pulse train} -body {
    lassign [pulse_wave] time values
    set rises [measure::crossings $time $values 2.35 rise]
    set falls [measure::crossings $time $values 2.35 fall]
    set levels [settle::pulse_levels $time $values $rises $falls]
    list [close_to [dict get $levels high] 2.5 1e-9] [close_to [dict get $levels low] 2.2 1e-9]
} -result {1 1}

test levels-swapped {edges given the wrong way round fail} -body {
    lassign [pulse_wave] time values
    set rises [measure::crossings $time $values 2.35 rise]
    set falls [measure::crossings $time $values 2.35 fall]
    settle::pulse_levels $time $values $falls $rises
} -returnCodes error -match glob -result {*not above*}

test edge-known {20 to 80% time of a 40 ps linear edge} -body {
    lassign [pulse_wave] time values
    set rises [measure::crossings $time $values 2.35 rise]
    close_to [settle::edge_time $time $values $rises 2.26 2.44] 24e-12 1e-6
} -result 1

test edge-swapped {levels in the wrong order fail} -body {
    lassign [pulse_wave] time values
    settle::edge_time $time $values [measure::crossings $time $values 2.35 rise] 2.44 2.26
} -returnCodes error -match glob -result {*not rising*}

test edge-unreached {a level the edge never reaches fails} -body {
    lassign [pulse_wave] time values
    settle::edge_time $time $values [measure::crossings $time $values 2.35 rise] 2.26 2.6
} -returnCodes error -match glob -result {*does not cross*}

test slope-known {least-squares slope of a line with a ripple} -body {
    set x {0 1 2 3 4 5}
    set y [lmap u $x { expr {1.2 - 0.5 * $u + ($u % 2 ? 0.01 : -0.01)} }]
    close_to [settle::slope $x $y] [expr {-0.5 + 0.03 / 17.5}] 1e-9
} -result 1

test slope-sign {a rising and a falling line} -body {
    list [settle::slope {0 1 2} {0 2 4}] [settle::slope {0 1 2} {4 2 0}]
} -result {2.0 -2.0}

test slope-garbled {unequal lengths and a single abscissa fail} -body {
    list [catch {settle::slope {0 1 2} {0 1}}] [catch {settle::slope {1 1 1} {0 1 2}}] [catch {settle::slope {0} {0}}]
} -result {1 1 1}

test window-means-known {means of a ramp over windows counted back from the end} -body {
    set time {0 10 20 30 40}
    set values {0 10 20 30 40}
    set means [settle::window_means $time $values {0 5 10 15 20 25 30 35 40} 4 2]
    lmap pair $means { lmap value $pair { expr {double($value)} } }
} -result {{10.0 10.0} {30.0 30.0}}

test window-means-short {too few reference edges fail} -body {
    settle::window_means {0 10 20} {0 1 2} {0 5 10} 4 1
} -returnCodes error -match glob -result {*needed*}

test ports-unknown {a top-level input that the feedback deck does not know fails} -body {
    feedback::port_lines {avdd vss ref_in run spare} {run 0} {run spare}
} -returnCodes error -match glob -result {*'spare'*}

test ports-known {inputs that the kept blocks use get sources, outputs and unused inputs none} -body {
    feedback::port_lines {avdd vss ref_in run clk_p load reset_n} {run 0 load 0 reset_n 1.2} {run clk_p load}
} -result {{vrun run 0 0} {vload load 0 0}}

# a top level with a continuation line, in a folder of its own
proc top_root {text} {
    set root [makeDirectory toproot]
    file mkdir [file join $root spice]
    set file [open [file join $root spice serfrac.spice] w]
    puts $file $text
    close $file
    return $root
}

test top-level-known {ports across a continuation and the instances, vss to ground} -body {
    set root [top_root ".subckt serfrac avdd vss run\n+ tap0_p tap0_n\nxring avdd vss a b ring\nxdivider avdd vss run divider\nxselector avdd vss selector\nxaccumulator avdd vss accumulator\nxpfd avdd vss pfd\nxpump avdd vss pump_filter\n.ends serfrac"]
    set top [feedback::top_level $root]
    list [dict get $top ports] [lrange [feedback::path_lines $top] 0 1] [llength [feedback::path_lines $top]]
} -cleanup {
    removeDirectory toproot
} -result {{avdd vss run tap0_p tap0_n} {{xring avdd 0 a b ring} {xdivider avdd 0 run divider}} 5}

test top-level-missing {a top level without the divider fails} -body {
    set root [top_root ".subckt serfrac avdd vss\nxring avdd vss ring\nxselector avdd vss selector\nxaccumulator avdd vss accumulator\nxpfd avdd vss pfd\n.ends serfrac"]
    feedback::path_lines [feedback::top_level $root]
} -cleanup {
    removeDirectory toproot
} -returnCodes error -match glob -result {*no xdivider*}

test top-level-garbled {a file with no serfrac subcircuit fails} -body {
    set root [top_root "* nothing here"]
    feedback::top_level $root
} -cleanup {
    removeDirectory toproot
} -returnCodes error -match glob -result {*no serfrac subcircuit*}

cleanupTests
