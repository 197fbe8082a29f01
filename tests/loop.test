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

test loop-reference-lead-in {a lead-in pulse between the early pulse and the train} -setup {
    set ::dvdd 1.2
    set ::tref 3.2e-9
} -body {
    set points [reference_points [dict create early 1e-9 lead_in 7.4e-9 first 10e-9 stop 13e-9]]
    list [llength $points] [close_to [lindex $points 10] 7.4e-9] [close_to [lindex $points 18] 10e-9] \
         [close_to [lindex $points 12] 7.45e-9] [lindex $points 13]
} -result {26 1 1 1 1.2}

test loop-deck-conditions {the run sets its own initial conditions on the filter and one ring node alone} -setup {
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

test loop-deck-sweep {a sweep deck holds no initial condition} -setup {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    set ::root /top
    set ::blocks {serfrac}
} -body {
    set options [dict create word 39 band 4 common 1.2 differential 0.1 ring 1.9 release 6e-9 stop 20e-9 step 1e-12 body {}]
    set run [deck_text t $options]
    set sweep [deck_text t_sweep [dict merge $options {sweep 1}]]
    list [regexp {\.ic} $sweep] [regexp {_start\.inc} $sweep] [regexp {sparse} $sweep] \
         [regexp {\.include t_start\.inc} $run] [regexp {klu} $run]
} -result {0 0 1 1 1}

test loop-band-steps {band bits stepped a slot each, low bit first} -setup {
    set ::dvdd 1.2
} -body {
    set options [dict create band {5 2} slot 10e-9]
    list [band_source $options 0] [band_source $options 1] [band_source [dict create band 6] 1]
} -result {{pwl(0 1.2 1e-8 1.2 1.005e-8 0 2e-8 0)} {pwl(0 0 1e-8 0 1.005e-8 1.2 2e-8 1.2)} 1.2}

proc cleared_point {tc fb} {
    set point {}
    foreach net {tc fb w7 p0 p1 p2 m5} {
        dict set point v(xdut.${net}_p) 2.2
        dict set point v(xdut.${net}_n) 2.5
    }
    dict set point v(xdut.tc_p) $tc
    dict set point v(xdut.fb_p) $fb
    return $point
}

test loop-cleared-order {the smallest swing wins in either order} -body {
    list [close_to [cleared_swing [cleared_point 2.4 2.3]] 0.1] [close_to [cleared_swing [cleared_point 2.3 2.4]] 0.1]
} -result {1 1}

test loop-cleared-set {an output left high gives a negative swing} -body {
    expr {[cleared_swing [cleared_point 2.55 2.2]] < 0}
} -result 1

test loop-cleared-missing {a missing output fails} -body {
    set point [cleared_point 2.2 2.2]
    cleared_swing [dict remove $point v(xdut.w7_n)]
} -returnCodes error -match glob -result {*no v(xdut.w7_n)*}

test loop-start {initial conditions on the IP's nodes but the filter's, those the run sets and those inside models} -setup {
    set ::folder [temporaryDirectory]
    set ::vdd 2.5
    set ::held(t) {xdut.vctl_p}
    set path [file join $::folder t_sweep.raw]
    set names {v(v-sweep) v(avdd) v(xdut.vctl_p) v(xdut.a_p) v(q.xdut.xq1#collci) v(ref_in) v(xdut.xpump.xfilter.xc1_p.1)}
    set file [open $path wb]
    puts $file "Flags: real\nNo. Variables: [llength $names]\nNo. Points: 2\nVariables:"
    set index 0
    foreach name $names {
        puts $file "\t$index\t$name\tvoltage"
        incr index
    }
    puts $file "Binary:"
    puts -nonewline $file [binary format q* {0 0 0 0 0 0 0 2.5 2.5 1.3 2.05 0.9 0 1.9}]
    close $file
} -body {
    write_start t
    set file [open [file join $::folder t_start.inc]]
    set text [string trim [read $file]]
    close $file
    list $text [file exists $path]
} -cleanup {
    file delete [file join $::folder t_start.inc]
} -result {{.ic v(xdut.a_p)=2.05} 0}

test loop-start-short {a sweep that stops below avdd fails} -setup {
    set ::folder [temporaryDirectory]
    set ::vdd 2.5
    set ::held(s) {}
    set path [file join $::folder s_sweep.raw]
    set file [open $path wb]
    puts $file "Flags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(avdd)\tvoltage\n\t1\tv(xdut.a_p)\tvoltage\nBinary:"
    puts -nonewline $file [binary format q* {1.4 2.0}]
    close $file
} -body {
    write_start s
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*did not reach avdd*}

cleanupTests
