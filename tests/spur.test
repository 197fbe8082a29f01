package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches spur deck.tcl]

proc sample_header {seed} {
    set lines {}
    foreach {file section} {MOSlv mos_tt_mismatch MOShv mos_tt_mismatch RES res_typ_mismatch CAP cap_typ_mismatch HBT hbt_typ_mismatch} {
        lappend lines ".lib /kit/models/corner$file.lib $section"
    }
    lappend lines ".lib /kit/models/cornerDIO.lib dio_tt" ".option seed=$seed " ".temp 27"
    return [join $lines \n]\n
}

proc ps {values} { lmap value $values { format %.2f [expr {$value * 1e12}] } }

# the sample's seed

test sample-known {a mismatch header with the sample's seed passes} -body {
    spur::check_sample [sample_header 7] 7
} -result {}

test sample-no-seed {a run without a seed is no mismatch sample} -body {
    spur::check_sample [sample_header 1] ""
} -returnCodes error -match glob -result {*no mismatch seed*}

test sample-other-seed {a header drawn with another seed fails, 1 against 17 and 17 against 1} -body {
    list [catch {spur::check_sample [sample_header 17] 1}] [catch {spur::check_sample [sample_header 1] 17}]
} -result {1 1}

test sample-no-mismatch {a header of the plain corner fails} -body {
    spur::check_sample [string map {_mismatch ""} [sample_header 3]] 3
} -returnCodes error -match glob -result {*draws no MOSlv mismatch*}

test sample-one-library {one library without mismatch fails} -body {
    spur::check_sample [string map {hbt_typ_mismatch hbt_typ} [sample_header 3]] 3
} -returnCodes error -result {check_sample: the header draws no HBT mismatch}

# echoed figures

test values-known {reads each figure} -body {
    spur::log_values "pump_up_a = 4.9E-05\nnoise\npump_dn_a = -4.8e-05\n" {pump_up_a pump_dn_a}
} -result {pump_up_a 4.9E-05 pump_dn_a -4.8e-05}

test values-missing {an absent or garbled figure fails} -body {
    list [catch {spur::log_values "pump_up_a = 4.9E-05\n" {pump_up_a pump_dn_a}}] \
        [catch {spur::log_values "pump_up_a = \n" {pump_up_a}}]
} -result {1 1}

# lock control from two tuning points

test lock-known {1.40625 GHz on a line of 500 MHz/V through 1.4 GHz at 0 V} -body {
    lassign [spur::lock_control {{-0.1 1.35e9} {0.1 1.45e9}} 1.40625e9 0.4] control slope
    list [format %.4f $control] [format %.1f [expr {$slope / 1e6}]]
} -result {0.0125 500.0}

test lock-order {the points in either order give the same control} -body {
    lassign [spur::lock_control {{0.1 1.45e9} {-0.1 1.35e9}} 1.40625e9 0.4] control
    format %.4f $control
} -result 0.0125

test lock-falling {a falling curve fails} -body {
    spur::lock_control {{-0.1 1.45e9} {0.1 1.35e9}} 1.40625e9 0.4
} -returnCodes error -match glob -result {*does not rise*}

test lock-beyond {a target beyond the control range fails} -body {
    spur::lock_control {{-0.1 1.35e9} {0.1 1.45e9}} 1.7e9 0.4
} -returnCodes error -match glob -result {*beyond 0.4 V}

# edges around a time

test edges-around {first edge after and last edge before a time, ties left out} -body {
    list [spur::first_after {1 2 3 4} 2] [spur::last_before {1 2 3 4} 3] [spur::first_after {4 3 5} 3.5]
} -result {3 2 4}

test edges-none {no edge on the asked side fails} -body {
    list [catch {spur::first_after {1 2} 2}] [catch {spur::last_before {1 2} 1}]
} -result {1 1}

# window delays from tap0

proc ring_edges {period count} {
    lmap index [lrange {0 1 2 3 4 5 6 7 8 9 10 11} 0 [expr {$count - 1}]] { expr {1e-9 + $index * $period} }
}

test windows-known {window i rises i/8 of a period plus its own delay after tap0} -body {
    set period 700e-12
    set tap0 [ring_edges $period 8]
    set windows {}
    foreach i {0 1 2 3 4 5 6 7} extra {30 31 29 32 30 28 33 30} {
        # an edge before the release is ignored
        lappend windows [list 0.5e-9 [expr {1e-9 + 3 * $period + $i * $period / 8 + $extra * 1e-12}]]
    }
    ps [spur::window_delays $tap0 $windows 0.9e-9]
} -result {30.00 31.00 29.00 32.00 30.00 28.00 33.00 30.00}

test windows-early {a window that leads its phase by 2 ps, the first and the last} -body {
    set period 700e-12
    set tap0 [ring_edges $period 8]
    set windows {}
    foreach i {0 1 2 3 4 5 6 7} extra {-2 31 29 32 30 28 33 -2} {
        lappend windows [list [expr {1e-9 + 3 * $period + $i * $period / 8 + $extra * 1e-12}]]
    }
    ps [spur::window_delays $tap0 $windows 0.9e-9]
} -result {-2.00 31.00 29.00 32.00 30.00 28.00 33.00 -2.00}

test windows-swapped {windows 3 and 4 swapped put each an eighth of a period off and fail} -body {
    set period 700e-12
    set tap0 [ring_edges $period 8]
    set windows {}
    foreach i {0 1 2 4 3 5 6 7} {
        lappend windows [list [expr {1e-9 + 3 * $period + $i * $period / 8 + 30e-12}]]
    }
    spur::window_delays $tap0 $windows 0.9e-9
} -returnCodes error -match glob -result {*an eighth of the period or more}

test windows-missing {a window with no edge after the release fails} -body {
    set period 700e-12
    set tap0 [ring_edges $period 8]
    set windows [lmap i {0 1 2 3 4 5 6 7} { list [expr {1e-9 + 3 * $period + $i * $period / 8 + 30e-12}] }]
    lset windows 5 {0.5e-9}
    spur::window_delays $tap0 $windows 0.9e-9
} -returnCodes error -match glob -result {*no edge after*}

test windows-count {seven windows fail} -body {
    spur::window_delays [ring_edges 700e-12 8] [lrepeat 7 {3e-9}] 0.9e-9
} -returnCodes error -match glob -result {*eight needed}

# mux delays

test mux-known {fb follows the selected window by its own delay in each cycle} -body {
    set period 700e-12
    set cycle [expr {2.5 * $period}]
    set start 0.5e-9
    set windows {}
    foreach i {0 1 2 3 4 5 6 7} {
        set edges {}
        foreach c {0 1 2 3 4 5 6 7} { lappend edges [expr {$start + $c * $cycle + $i * $period / 8}] }
        lappend windows $edges
    }
    set fb {}
    foreach c {0 1 2 3 4 5 6 7} extra {21 22 20 23 21 19 24 21} {
        lappend fb [expr {$start + $c * $cycle + $c * $period / 8 + $extra * 1e-12}]
    }
    ps [spur::mux_delays $windows $fb $start $cycle $period]
} -result {21.00 22.00 20.00 23.00 21.00 19.00 24.00 21.00}

test mux-late {an fb edge more than a quarter period after its window fails} -body {
    set period 700e-12
    set cycle [expr {2.5 * $period}]
    set windows {}
    foreach i {0 1 2 3 4 5 6 7} {
        lappend windows [lmap c {0 1 2 3 4 5 6 7} { expr {0.5e-9 + $c * $cycle + $i * $period / 8} }]
    }
    set fb [lmap c {0 1 2 3 4 5 6 7} { expr {0.5e-9 + $c * $cycle + $c * $period / 8 + ($c == 3 ? 200e-12 : 20e-12)} }]
    spur::mux_delays $windows $fb 0.5e-9 $cycle $period
} -returnCodes error -match glob -result {*follows window 3 after 200.0 ps*}

# rms, pump and filter

test rms-known {rms about the mean of +-1 ps about 40 ps is 1 ps, in both orders} -body {
    list [format %.3f [expr {[spur::rms {39e-12 41e-12 39e-12 41e-12}] * 1e12}]] \
        [format %.3f [expr {[spur::rms {41e-12 39e-12 41e-12 39e-12}] * 1e12}]] \
        [format %.3f [expr {[spur::rms {40e-12 40e-12}] * 1e12}]]
} -result {1.000 1.000 0.000}

test rms-empty {no values fail} -body {
    spur::rms {}
} -returnCodes error -result {mean: no values}

test pump-known {50 uA of differential current each way is 25 uA per side} -body {
    format %.2f [expr {[spur::pump_current 50e-6 -50e-6] * 1e6}]
} -result 25.00

test pump-sign {currents of the wrong sign fail, each way} -body {
    list [catch {spur::pump_current -50e-6 50e-6}] [catch {spur::pump_current 50e-6 10e-6}] [catch {spur::pump_current -1e-6 -50e-6}]
} -result {1 1 1}

test filter-known {admittances of 6 kohm, 31 pF and 1.2 pF} -body {
    set pi [expr {acos(-1)}]
    set r 6e3
    set c1 31e-12
    set c2 1.2e-12
    set low [list 1e3 [expr {2 * $pi * 1e3 * ($c1 + $c2)}]]
    set high [list 1e9 [expr {1.0 / $r}] [expr {2 * $pi * 1e9 * $c2}]]
    set values [spur::filter_values $low $high]
    list [format %.0f [dict get $values r]] [format %.2f [expr {[dict get $values c1] * 1e12}]] \
        [format %.3f [expr {[dict get $values c2] * 1e12}]]
} -result {6000 31.00 1.200}

test filter-garbled {an admittance with no capacitance fails} -body {
    spur::filter_values {1e3 0} {1e9 1.6e-4 7.5e-3}
} -returnCodes error -match glob -result {*not that of an RC filter}

# CPU time from the shell

test cpu-known {children's user and system time} -body {
    spur::child_cpu "0m0.010s 0m0.002s\n1m2.500s 0m0.500s"
} -result 63.0

test cpu-missing {output without the times lines fails} -body {
    spur::child_cpu "ngspice done"
} -returnCodes error -match glob -result {child_cpu: no CPU time*}

# start from the sweep

test start-known {driven, substrate and thermal nodes are left free, the ring kicked} -body {
    set point [dict create v(avdd) 2.5 v(xring.r0_p) 2.3 v(xa.xq1.s1) 1e-9 v(q.xa.xq1.qnpn13g2#collci) 2.4 \
        v(xa.xq1.t) 0.5 v(xa.xr1.dt) 0.0 v(n.xa.xr1.nr1#i1) 1.0 v(xb.s1) 0.7 i(vavdd) -0.02]
    spur::start_lines $point {avdd}
} -result {{.ic v(xring.r0_p)=2.32} {.ic v(xa.xq1.t)=0.5} {.ic v(xb.s1)=0.7}}

test start-empty {a sweep with no free node fails} -body {
    spur::start_lines [dict create v(avdd) 2.5] {avdd}
} -returnCodes error -result {start_lines: the sweep holds no node}

cleanupTests
