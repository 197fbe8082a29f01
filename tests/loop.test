package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/measure.tcl
source $root/benches/loop/loop_runs.tcl

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# tuning points of two bands, 1.2 and 1.3 GHz at the centre, 20% per volt
proc two_bands {} {
    set points {}
    foreach band {0 1} centre {1.2e9 1.3e9} {
        foreach differential {-0.2 0.0 0.2} {
            lappend points [list $band $differential [expr {$centre * (1 + 0.2 * $differential)}]]
        }
    }
    return $points
}

test loop-parabola-line {a straight tuning curve gives the linear answer} -body {
    close_to [solve_parabola {{-0.2 0.96e9} {0.0 1.0e9} {0.2 1.04e9}} 1.01e9] 0.05
} -result 1

test loop-parabola-curved {a curved tuning curve, checked by putting the answer back} -body {
    set curve {{-0.2 0.95e9} {0.0 1.0e9} {0.2 1.03e9}}
    set x [solve_parabola $curve 1.01e9]
    # the parabola through the points is 1e9 + 0.2e9 x - 0.25e9 x^2, whose rising side is below x = 0.4
    list [close_to [expr {1e9 + 0.2e9 * $x - 0.25e9 * $x * $x}] 1.01e9] [expr {$x < 0.4}]
} -result {1 1}

test loop-parabola-convex {a convex curve takes the root on its rising side} -body {
    close_to [solve_parabola {{-0.2 0.97e9} {0.0 1.0e9} {0.2 1.05e9}} 1.05e9] 0.2
} -result 1

test loop-parabola-below {a target below the centre gives a negative control} -body {
    expr {[solve_parabola {{-0.2 0.96e9} {0.0 1.0e9} {0.2 1.04e9}} 0.98e9] < 0}
} -result 1

test loop-parabola-falling {a curve that falls with the control fails} -body {
    solve_parabola {{-0.2 1.04e9} {0.0 1.0e9} {0.2 0.96e9}} 1.0e9
} -returnCodes error -match glob -result {*does not rise*}

test loop-parabola-beyond {a target far beyond the curve fails} -body {
    solve_parabola {{-0.2 0.96e9} {0.0 1.0e9} {0.2 1.04e9}} 1.5e9
} -returnCodes error -match glob -result {*beyond*}

test loop-nearest-either-order {the nearest centre wins in either order} -body {
    set points [two_bands]
    list [nearest_band $points 1.24e9] [nearest_band $points 1.26e9] \
         [nearest_band [lreverse $points] 1.24e9] [nearest_band [lreverse $points] 1.26e9]
} -result {0 1 0 1}

test loop-nearest-none {points with no centre fail} -body {
    nearest_band {{0 0.2 1e9}} 1e9
} -returnCodes error -match glob -result {*no band centre*}

test loop-preset {band and control for a target between centres} -body {
    lassign [choose_preset [two_bands] 1.313e9] band differential
    list $band [close_to $differential 0.05]
} -result {1 1}

test loop-preset-missing {a band with two points fails} -body {
    choose_preset [lrange [two_bands] 0 1] 1.2e9
} -returnCodes error -match glob -result {*2 points, three needed*}

test loop-charge {differential charge of both capacitors} -body {
    set wave [dict create c1_p {1.3 1.4} c1_n {1.1 1.0} vctl_p {1.3 1.5} vctl_n {1.1 0.9}]
    set charge [filter_charge $wave 30e-12 1e-12]
    list [close_to [lindex $charge 0] 6.2e-12] [close_to [lindex $charge 1] 12.6e-12]
} -result {1 1}

test loop-reference {an early pulse and a train that stops before the end} -setup {
    set ::dvdd 1.2
    set ::tref 3.2e-9
} -body {
    set points [reference_points [dict create early 1e-9 first 10e-9 stop 16e-9]]
    list [llength $points] [close_to [lindex $points 2] 1e-9] [close_to [lindex $points 10] 10e-9] \
         [close_to [lindex $points 18] 13.2e-9] [lindex $points 3] [lindex $points 5]
} -result {26 1 1 1 0 1.2}

test loop-deck-conditions {initial conditions only on the filter and one ring node} -setup {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    set ::root /top
    set ::blocks {ring serfrac}
} -body {
    set text [deck_text t [dict create word 39 band 4 common 1.2 differential 0.1 ring 1.9 release 6e-9 \
        stop 20e-9 step 1e-12 body {}]]
    set nodes {}
    foreach line [split $text \n] {
        if {[string match .ic* $line]} {
            foreach {whole node} [regexp -all -inline {v\(([^)]*)\)} $line] { lappend nodes $node }
        }
    }
    lsort $nodes
} -result {xdut.vctl_n xdut.vctl_p xdut.xpump.xfilter.c1_n xdut.xpump.xfilter.c1_p xdut.xpump.xfilter.mid_n xdut.xpump.xfilter.mid_p xdut.xring.r0_p}

test loop-deck-word {word 39 sets k = 7 and clears n5} -setup {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    set ::root /top
    set ::blocks {serfrac}
} -body {
    set text [deck_text t [dict create word 39 band 5 release never stop 1e-9 step 1e-12 body {}]]
    list [regexp {vk0 k0 0 1.2} $text] [regexp {vk2 k2 0 1.2} $text] [regexp {vn5 n5 0 0\n} $text] \
         [regexp {vband1 band1 0 0\n} $text] [regexp {vrun run 0 0\n} $text] [regexp {\.ic} $text]
} -result {1 1 1 1 1 0}

cleanupTests
