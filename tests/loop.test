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

# five points of one band, 1.0 GHz at the centre, bending over at the top
proc five_points {} {
    return {{-0.4 0.92e9} {-0.2 0.96e9} {0.0 1.0e9} {0.2 1.03e9} {0.4 1.05e9}}
}

test loop-preset-centre {a target near the centre takes the centre's neighbours} -body {
    close_to [preset_control [five_points] 1.01e9] [solve_parabola {{-0.2 0.96e9} {0.0 1.0e9} {0.2 1.03e9}} 1.01e9]
} -result 1

test loop-preset-top {a target near the top takes the top three points} -body {
    close_to [preset_control [five_points] 1.04e9] [solve_parabola {{0.0 1.0e9} {0.2 1.03e9} {0.4 1.05e9}} 1.04e9]
} -result 1

test loop-preset-bottom {a target below the curve's second point takes the bottom three} -body {
    set x [preset_control [five_points] 0.93e9]
    list [expr {$x < -0.2 && $x > -0.4}] \
        [close_to $x [solve_parabola {{-0.4 0.92e9} {-0.2 0.96e9} {0.0 1.0e9}} 0.93e9]]
} -result {1 1}

test loop-band-curve-order {the band's points come sorted by control, other bands left out} -body {
    set points {{4 0.2 1.03e9} {3 0.0 0.9e9} {4 -0.2 0.96e9} {4 0.0 1.0e9}}
    band_curve $points 4
} -result {{-0.2 0.96e9} {0.0 1.0e9} {0.2 1.03e9}}

test loop-preset-missing {a band with two points fails} -body {
    band_curve [lrange [two_bands] 0 1] 0
} -returnCodes error -match glob -result {*2 points, three or more needed*}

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

# a project root whose top level has the given ports, written over two lines
proc top_root {ports} {
    set root [file join [temporaryDirectory] top]
    file mkdir [file join $root spice]
    set file [open [file join $root spice serfrac.spice] w]
    puts $file "* top\n.subckt serfrac [join [lrange $ports 0 8]]\n+ [join [lrange $ports 9 end]]\nr1 avdd vss 1k\n.ends serfrac"
    close $file
    return $root
}
set today {avdd dvdd vss ref_in reset_n clk_p clk_n clk_logic ring_div16 band0 band1 band2 k0 k1 k2 n5 hold fast run bias_en}
set with_load {avdd dvdd vss ref_in reset_n clk_p clk_n clk_logic ring_div16 band0 band1 band2 k0 k1 k2 n5 load hold fast run bias_en}

test loop-ports-today {the ports over a continuation line, in order} -setup {
    set ::root [top_root $today]
} -body {
    top_ports
} -result $today

test loop-ports-missing {a top level without run fails} -setup {
    set ::root [top_root [lsearch -all -inline -not $today run]]
} -body {
    top_ports
} -returnCodes error -match glob -result {*no port run*}

test loop-deck-load {load is driven low when the top level has it, and the instance follows the port order} -setup {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    set ::blocks {serfrac}
    set ::dvdd 1.2
    set ::tref 3.2e-9
} -body {
    set options [dict create word 39 band 5 release never stop 1e-9 step 1e-12 body {}]
    set ::root [top_root $with_load]
    set loaded [deck_text t $options]
    set ::root [top_root $today]
    set plain [deck_text t $options]
    list [regexp {\nvload load 0 0\n} $loaded] [regexp {n5 load hold fast run bias_en serfrac} $loaded] \
        [regexp {vload} $plain] [regexp {xdut avdd dvdd 0 ref_in} $plain]
} -result {1 1 0 1}

test loop-deck-conditions {the run sets its own initial conditions on the filter and one ring node alone} -setup {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    set ::root [top_root $today]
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
    set ::root [top_root $today]
    set ::blocks {serfrac}
} -body {
    set text [deck_text t [dict create word 39 band 5 release never stop 1e-9 step 1e-12 body {}]]
    list [regexp {vk0 k0 0 1.2} $text] [regexp {vk2 k2 0 1.2} $text] [regexp {vn5 n5 0 0\n} $text] \
         [regexp {vband1 band1 0 0\n} $text] [regexp {vrun run 0 0\n} $text] [regexp {\.ic} $text]
} -result {1 1 1 1 1 0}

test loop-deck-sweep {a sweep deck holds no initial condition} -setup {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    set ::root [top_root $today]
    set ::blocks {serfrac}
} -body {
    set options [dict create word 39 band 4 common 1.2 differential 0.1 ring 1.9 release 6e-9 stop 20e-9 step 1e-12 body {}]
    set run [deck_text t $options]
    set sweep [deck_text t_sweep [dict merge $options {sweep 1}]]
    list [regexp {\.ic} $sweep] [regexp {_start\.inc} $sweep] [regexp {sparse} $sweep] \
         [regexp {\.include t_start\.inc} $run] [regexp {klu} $run]
} -result {0 0 1 1 1}

test loop-shared-sweep {runs of one word and band share a sweep at their time-zero inputs with hold high} -setup {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    set ::root [top_root $today]
    set ::blocks {serfrac}
    set ::folder [file join [temporaryDirectory] shared]
    file mkdir $::folder
    set ::vdd 2.5
    set ::dvdd 1.2
} -body {
    set options [dict create word 39 band 4 common 1.2 differential 0.1 ring 1.9 release 6e-9 early 1e-9 stop 20e-9 step 1e-12 body {}]
    write_deck lead $options
    write_deck lag [dict merge $options {release 6.1e-9 lead_in 8e-9}]
    write_deck other [dict merge $options {band 5}]
    set file [open [file join $::folder sweep_w39_b4.sp]]
    set text [read $file]
    close $file
    list $::sweep_of(lead) $::sweep_of(lag) $::sweep_of(other) [lsort [lmap path [glob -directory $::folder sweep_*.sp] {file tail $path}]] \
        [regexp {vrun run 0 0\n} $text] [regexp {vref ref_source 0 pwl\(0 0\)} $text] [regexp {\.ic} $text] \
        [regexp {vhold hold 0 1.2\n} $text]
} -cleanup {
    file delete -force $::folder
} -result {sweep_w39_b4 sweep_w39_b4 sweep_w39_b5 {sweep_w39_b4.sp sweep_w39_b5.sp} 1 1 0 1}

test loop-band-bits {band bits at dvdd, low bit first} -setup {
    set ::dvdd 1.2
} -body {
    lmap bit {0 1 2} {band_source [dict create band 6] $bit}
} -result {0 1.2 1.2}

test loop-cml-points {a CML clock rises at each edge and falls half a period later} -setup {
    set ::tref 3.2e-9
} -body {
    set points [cml_points {5e-9} 40e-12 1]
    list [llength $points] [string range $points 0 10] [close_to [lindex $points 4] 5.02e-9] [lindex $points 5] \
        [close_to [lindex $points 8] 6.62e-9] [lindex [cml_points {5e-9} 40e-12 0] 5]
} -result {10 {0 {vdd-0.3}} 1 vdd 1 vdd-0.3}

# filter voltages of a pump gain deck whose charge steps are given, in pC
proc gain_wave {name steps} {
    set path [file join [temporaryDirectory] $name.txt]
    set file [open $path w]
    set charge 0.0
    set time 0.0
    foreach step [concat 0 $steps] {
        set charge [expr {$charge + $step * 1e-12}]
        # the whole charge sits on C1 of 10 pF, split between the sides
        set half [expr {$charge / 2 / 10e-12}]
        foreach at [list $time [expr {$time + 0.9e-9}]] {
            puts $file "$at 1.2 $at 1.2 $at [expr {1.2 + $half}] $at [expr {1.2 - $half}]"
        }
        set time [expr {$time + 1e-9}]
    }
    close $file
    return $path
}

test loop-pump-gain {half the charge over the offset, lead and lag alike} -setup {
    set path [gain_wave g {0 0 0.004 0.004 0 -0.006 -0.006}]
    cd [temporaryDirectory]
} -body {
    set gain [pump_gain g {0.95e-9 1.95e-9 2.95e-9 3.95e-9 4.95e-9 5.95e-9 6.95e-9 7.95e-9} {0 0 80e-12 80e-12 0 -80e-12 -80e-12} 10e-12 1e-12]
    list [close_to [dict get $gain up] 25e-6] [close_to [dict get $gain down] 37.5e-6] [close_to [dict get $gain gain] 31.25e-6]
} -cleanup {
    file delete $path
} -result {1 1 1}

test loop-pump-gain-reversed {a charge of the wrong sign fails} -setup {
    set path [gain_wave r {0 0 -0.004 -0.004 0 0.006 0.006}]
    cd [temporaryDirectory]
} -body {
    pump_gain r {0.95e-9 1.95e-9 2.95e-9 3.95e-9 4.95e-9 5.95e-9 6.95e-9 7.95e-9} {0 0 80e-12 80e-12 0 -80e-12 -80e-12} 10e-12 1e-12
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*wrong sign*}

test loop-pump-gain-missing {a missing waveform fails} -setup {
    cd [temporaryDirectory]
} -body {
    pump_gain none {1e-9 2e-9 3e-9} {80e-12 -80e-12} 10e-12 1e-12
} -returnCodes error -match glob -result {*cannot read*}

test loop-job-cpu {user and system time of the children, from the shell's last line} -setup {
    set path [makeFile "Total analysis time (seconds) = 3\n0m0.010000s 0m0.000000s\n1m2.500000s 0m0.500000s" cpu.log]
} -body {
    close_to [job_cpu $path] 63.0
} -result 1

test loop-job-cpu-missing {a log that ends without the times fails} -setup {
    set path [makeFile "Total analysis time (seconds) = 3" nocpu.log]
} -body {
    job_cpu $path
} -returnCodes error -match glob -result {*no CPU time*}

test loop-jobs {two jobs in one lane, one of which fails, each with its times} -setup {
    set ::folder [temporaryDirectory]
} -body {
    set results [run_jobs [dict create good {printf %s it's} bad {sh -c {exit 3}}] 1]
    lassign [dict get $results good] cpu wall status
    set file [open [file join $::folder good.log]]
    set log [read $file]
    close $file
    list [expr {$cpu >= 0 && $wall >= 0}] $status [string range $log 0 3] [expr {[lindex [dict get $results bad] 2] ne ""}]
} -cleanup {
    file delete [file join $::folder good.log] [file join $::folder bad.log]
} -result {1 {} it's 1}

# a job of the graph that writes its name to the folder's order file
proc order_job {name} {
    return [list sh -c "echo $name >> [file join $::folder order]"]
}

proc read_order {} {
    set file [open [file join $::folder order]]
    set text [read $file]
    close $file
    return [string trim [string map {\n " "} $text]]
}

test loop-graph-priority {one lane takes the lowest priority first, whatever the order of adding} -setup {
    set ::folder [file join [temporaryDirectory] graph]
    file mkdir $::folder
} -body {
    set ::graph {}
    graph_add c 5 [order_job c]
    graph_add a 1 [order_job a]
    graph_add b 3 [order_job b]
    run_graph 1
    read_order
} -cleanup {
    file delete -force $::folder
} -result {a b c}

test loop-graph-equal {equal priorities keep the order of adding, either way round} -setup {
    set ::folder [file join [temporaryDirectory] graph]
    file mkdir $::folder
} -body {
    set ::graph {}
    graph_add y 2 [order_job y]
    graph_add x 2 [order_job x]
    run_graph 1
    set first [read_order]
    file delete [file join $::folder order]
    graph_add x 2 [order_job x]
    graph_add y 2 [order_job y]
    run_graph 1
    list $first [read_order]
} -cleanup {
    file delete -force $::folder
} -result {{y x} {x y}}

test loop-graph-then {a job's script adds a job, which goes ahead of a waiting one of lower priority} -setup {
    set ::folder [file join [temporaryDirectory] graph]
    file mkdir $::folder
} -body {
    set ::graph {}
    graph_add first 0 [order_job first] {graph_add second 1 [order_job second]}
    graph_add waiting 2 [order_job waiting]
    set results [run_graph 1]
    list [read_order] [lsort [dict keys $results]] [lmap name {first second waiting} {lindex [dict get $results $name] 2}]
} -cleanup {
    file delete -force $::folder
} -result {{first second waiting} {first second waiting} {{} {} {}}}

test loop-graph-then-fails {a script that fails is its job's failure, and the other jobs still run} -setup {
    set ::folder [file join [temporaryDirectory] graph]
    file mkdir $::folder
} -body {
    set ::graph {}
    graph_add broken 0 [order_job broken] {error "no edges"}
    graph_add other 1 [order_job other]
    set results [run_graph 1]
    list [read_order] [lindex [dict get $results broken] 2] [lindex [dict get $results other] 2]
} -cleanup {
    file delete -force $::folder
} -result {{broken other} {no edges} {}}

test loop-graph-failed-job {a job that fails runs no script} -setup {
    set ::folder [file join [temporaryDirectory] graph]
    file mkdir $::folder
} -body {
    set ::graph {}
    graph_add bad 0 {sh -c {exit 3}} {graph_add after 1 [order_job after]}
    set results [run_graph 2]
    list [expr {[lindex [dict get $results bad] 2] ne ""}] [dict exists $results after] [file exists [file join $::folder order]]
} -cleanup {
    file delete -force $::folder
} -result {1 0 0}

# a stand-in simulator that stops with a time step too small while the
# deck's maximum step is 10 ps, and runs through at any other step
proc fake_ngspice {folder} {
    set path [file join $folder fake_ngspice]
    set file [open $path w]
    puts $file "#!/bin/sh"
    puts $file {if grep -q '^tran 1p 2e-08 0 1e-11$' "$2"; then echo "Timestep too small; time = 1.1e-08"; exit 1; fi}
    puts $file {echo "Total analysis time (seconds) = 1"}
    close $file
    file attributes $path -permissions 0755
    return $path
}

proc write_tran_deck {folder name step} {
    set path [file join $folder $name.sp]
    set file [open $path w]
    puts $file "* serfrac loop: $name\n.control\ntran 1p 2e-08 0 $step\n.endc\n.end"
    close $file
    return $path
}

test loop-jobs-retry {a deck stopped by a time step too small runs once more at 0.7 of its step} -setup {
    set ::folder [file join [temporaryDirectory] retry]
    file mkdir $::folder
    set fake [fake_ngspice $::folder]
} -body {
    set deck [write_tran_deck $::folder stalled 1e-11]
    set other [write_tran_deck $::folder clean 2e-11]
    set results [run_jobs [dict create stalled [list $fake -b $deck] clean [list $fake -b $other]] 1]
    set file [open $deck]
    set text [read $file]
    close $file
    list [lindex [dict get $results stalled] 2] [lindex [dict get $results clean] 2] \
        [regexp -line {^tran 1p 2e-08 0 7e-12$} $text] [file exists [file join $::folder stalled.first.log]] \
        [file exists [file join $::folder clean.first.log]]
} -cleanup {
    file delete -force $::folder
} -output "step_retry_stalled = 1\n" -result {{} {} 1 1 0}

test loop-jobs-retry-once {a deck that stops again fails} -setup {
    set ::folder [file join [temporaryDirectory] retry]
    file mkdir $::folder
    set path [file join $::folder always]
    set file [open $path w]
    puts $file "#!/bin/sh\necho 'Timestep too small'\nexit 1"
    close $file
    file attributes $path -permissions 0755
} -body {
    set deck [write_tran_deck $::folder stalled 1e-11]
    set results [run_jobs [dict create stalled [list $path -b $deck]] 1]
    expr {[lindex [dict get $results stalled] 2] ne ""}
} -cleanup {
    file delete -force $::folder
} -output "step_retry_stalled = 1\n" -result 1

test loop-jobs-no-retry {a deck that fails for another reason is not run again} -setup {
    set ::folder [file join [temporaryDirectory] retry]
    file mkdir $::folder
} -body {
    set deck [write_tran_deck $::folder broken 1e-11]
    set results [run_jobs [dict create broken [list sh -c {echo 'Error: no such vector'; exit 1} -b $deck]] 1]
    list [expr {[lindex [dict get $results broken] 2] ne ""}] [file exists [file join $::folder broken.first.log]]
} -cleanup {
    file delete -force $::folder
} -result {1 0}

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
    set ::sweep_of(t) t_sweep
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
    file delete [file join $::folder t_start.inc] $path
} -result {{.ic v(xdut.a_p)=2.05} 1}

test loop-start-device-nodes {substrate and resistor thermal nodes are left free, HBT temperature nodes held, the pump's too} -setup {
    set ::folder [temporaryDirectory]
    set ::vdd 2.5
    set ::held(d) {}
    set ::sweep_of(d) d_sweep
    set path [file join $::folder d_sweep.raw]
    set names {v(avdd) v(q.xdut.xq1.qnpn13g2#collci) v(xdut.xq1.t) v(xdut.xq1.s1)
               v(n.xdut.xr1.nr1#i1) v(xdut.xr1.dt) v(xdut.xsel.s1) v(xdut.xsel.t)
               v(q.xdut.xpump.xq2.qnpn13g2#collci) v(xdut.xpump.xq2.t) v(xdut.xpump.xq2.s1) v(xdut.xpump.out)}
    set values {2.5 1.9 0.4 0.001 1.0 0.02 1.7 1.1 2.0 0.8 0.002 1.2}
    set file [open $path wb]
    puts $file "Flags: real\nNo. Variables: [llength $names]\nNo. Points: 1\nVariables:"
    set index 0
    foreach name $names {
        puts $file "\t$index\t$name\tvoltage"
        incr index
    }
    puts $file "Binary:"
    puts -nonewline $file [binary format q* $values]
    close $file
} -body {
    write_start d
    set file [open [file join $::folder d_start.inc]]
    set text [split [string trim [read $file]] \n]
    close $file
    set text
} -cleanup {
    file delete [file join $::folder d_start.inc] $path
} -result {{.ic v(xdut.xq1.t)=0.4} {.ic v(xdut.xsel.s1)=1.7} {.ic v(xdut.xsel.t)=1.1} {.ic v(xdut.xpump.xq2.t)=0.8}}

test loop-device-node-kinds {kinds are told by the model's own node beside them} -body {
    set point [dict create v(q.xdut.xq1.qnpn13g2#collci) 1 v(n.xdut.xr1.nr1#i1) 1]
    lmap node {xdut.xq1.t xdut.xq1.s1 xdut.xr1.dt xdut.xq2.t xdut.xq2.s1 xdut.xr2.dt xdut.xq1.c} {device_node $point $node}
} -result {temperature substrate resistor_temperature {} {} {} {}}

test loop-hold-nodes {the nodes that follow hold are left to the operating point, with or without the top-level prefix} -body {
    lmap node {xdut.hold_hv xdut.xshift_hold.xcore.high xdut.xpfd.xreset.hold_n xdut.xring.r0_p xdut.xpfd.xreset.rst xdut.holdover
               hold_hv xshift_hold.xcore.low xpfd.xreset.hold_n xpump.xfilter.c1_p} {measure::follows_hold $node}
} -result {1 1 1 0 0 0 1 1 1 0}

test loop-start-short {a sweep that stops below avdd fails} -setup {
    set ::folder [temporaryDirectory]
    set ::vdd 2.5
    set ::held(s) {}
    set ::sweep_of(s) s_sweep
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

file delete -force [file join [temporaryDirectory] top]
# a loop wave file with ramps through zero at the given edges, on a 10 ps grid
proc ramp_value {time edges} {
    set value -1.0
    foreach edge $edges {
        if {$time >= $edge - 20e-12 && $time < $edge + 1e-9} {
            set value [expr {min(1.0, ($time - $edge) / 20e-12)}]
        }
    }
    return $value
}

proc write_cycle_wave {folder name reference feedback} {
    set file [open [file join $folder $name.txt] w]
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 10e-12}]
        set values [list [ramp_value $time {}] [ramp_value $time $feedback] [ramp_value $time $reference] \
            [expr {1.2 + 0.5e6 * $time}] [expr {1.2 - 0.5e6 * $time}] 1.2 1.2 1.2 0.0 0.0 -1.0 -1.0]
        puts $file [join [lmap value $values {format "%.6e %.9g" $time $value}] " "]
    }
    close $file
}

proc write_cycle_deck {folder name text} {
    set file [open [file join $folder $name.sp] w]
    puts $file "* serfrac loop: $name"
    puts $file $text
    close $file
}

test loop-cycle-record {offsets of both signs and the control at every reference edge after the release} -setup {
    set folder [file join [temporaryDirectory] cycle_record]
    file mkdir $folder
    write_cycle_wave $folder run {1.005e-9 10.005e-9 13.205e-9 16.405e-9} {10.055e-9 13.175e-9 16.405e-9}
    write_cycle_deck $folder run "vrun run 0 pwl(0 0 9e-9 0 9.05e-9 1.2)"
    set here [pwd]
    cd $folder
} -body {
    cycle_record run
} -cleanup {
    cd $here
    file delete -force $folder
} -result {{transistor_offset_cycle0_ps = 50.000} {transistor_vctl_cycle0_mv = 10.005} {transistor_offset_cycle1_ps = -30.000} {transistor_vctl_cycle1_mv = 13.205} {transistor_offset_cycle2_ps = 0.000} {transistor_vctl_cycle2_mv = 16.405}}

test loop-cycle-record-no-release {a deck without the run source fails} -setup {
    set folder [file join [temporaryDirectory] cycle_record]
    file mkdir $folder
    write_cycle_wave $folder run {10.005e-9} {10.055e-9}
    write_cycle_deck $folder run "vrun run 0 0"
    set here [pwd]
    cd $folder
} -body {
    cycle_record run
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {*no release of run*}

test loop-cycle-record-no-wave {a missing wave file fails} -setup {
    set folder [file join [temporaryDirectory] cycle_record]
    file mkdir $folder
    write_cycle_deck $folder run "vrun run 0 pwl(0 0 9e-9 0 9.05e-9 1.2)"
    set here [pwd]
    cd $folder
} -body {
    cycle_record run
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
