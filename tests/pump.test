package require tcltest 2.5
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches pump measure.tcl]

# figures from a log

test figures-known {reads each named figure once} -body {
    set log "q2 = -7.9e-16\nnoise line\nq3                  =  3.7e-16 from=  1e-08 to=  1.3e-08\nq3 = 3.7E-16\n"
    pump::figures $log {q2 q3}
} -result {q2 -7.9e-16 q3 3.7e-16}

test figures-missing {a figure absent from the log fails} -body {
    pump::figures "q2 = 1e-15\n" {q2 q3}
} -returnCodes error -result {figure q3 missing}

test figures-garbled {a figure that is not a number fails} -body {
    pump::figures "q2 = 1.2.3e-15\n" {q2}
} -returnCodes error -match glob -result {figure q2 is not a number*}

# zero crossing of the net charge

test zero-known {charge of 25 uA per second of offset crossing at +7 ps} -body {
    set points {}
    foreach offset {-20e-12 20e-12} {
        lappend points [list $offset [expr {25e-6 * ($offset - 7e-12)}]]
    }
    format %.3f [expr {[pump::zero_offset $points] * 1e12}]
} -result 7.000

test refine-grid {the refine point lies on the 0.5 ps grid nearest the estimate} -body {
    list [format %.2f [expr {[pump::refine_point 3.1e-12 {-20e-12 20e-12}] * 1e12}]] \
        [format %.2f [expr {[pump::refine_point -0.024e-12 {-20e-12 20e-12}] * 1e12}]]
} -result {3.00 0.00}

test refine-aside {a refine point on a bracket point steps 0.5 ps towards the estimate} -body {
    list [format %.2f [expr {[pump::refine_point 19.94e-12 {-20e-12 20e-12}] * 1e12}]] \
        [format %.2f [expr {[pump::refine_point 20.1e-12 {-20e-12 20e-12}] * 1e12}]] \
        [format %.2f [expr {[pump::refine_point -20.1e-12 {-20e-12 20e-12}] * 1e12}]]
} -result {19.50 20.50 -20.50}

test refine-garbled {a missing or garbled estimate or offset fails} -body {
    list [catch {pump::refine_point {} {0}}] [catch {pump::refine_point Inf {0}}] [catch {pump::refine_point 1e-12 {x}}]
} -result {1 1 1}

test zero-order {the order of the points does not matter} -body {
    set points {{20e-12 3e-16} {-20e-12 -1e-16} {200e-12 5e-15}}
    set forward [pump::zero_offset $points]
    set backward [pump::zero_offset [lreverse $points]]
    list [format %.3f [expr {$forward * 1e12}]] [expr {$forward == $backward}]
} -result {-10.000 1}

test zero-bracket {the bracketing pair wins over a far point} -body {
    # a straight line through the far point would give -2.5 ps
    set points {{-20e-12 -1e-15} {0 1e-15} {200e-12 2e-15}}
    format %.3f [expr {[pump::zero_offset $points] * 1e12}]
} -result -10.000

test zero-outside {no bracket uses the two points nearest to zero charge} -body {
    set points {{-20e-12 1e-15} {20e-12 2e-15} {200e-12 6e-15}}
    format %.3f [expr {[pump::zero_offset $points] * 1e12}]
} -result -60.000

test zero-sign {a charge that falls with the offset fails} -body {
    pump::zero_offset {{-20e-12 1e-15} {20e-12 -1e-15}}
} -returnCodes error -match glob -result {charge does not rise*}

test zero-missing {one point is not enough} -body {
    pump::zero_offset {{-20e-12 1e-15}}
} -returnCodes error -result {need two points, got 1}

test zero-garbled {a point that is not numeric fails} -body {
    pump::zero_offset {{-20e-12 nan-ish} {20e-12 1e-15}}
} -returnCodes error -match glob -result {point * is not numeric}

# worst offset of the three controls

test largest-known {offsets of -12.5, 3 and 20 ps give 20 ps} -body {
    format %.3f [expr {[pump::largest_magnitude {-12.5e-12 3e-12 20e-12}] * 1e12}]
} -result 20.000

test largest-orders {the worst wins negative or positive, first or last} -body {
    lmap values {{-40e-12 30e-12 10e-12} {10e-12 30e-12 -40e-12} {40e-12 -30e-12 10e-12}
                 {-10e-12 -30e-12 40e-12} {-30e-12 40e-12 -10e-12}} {
        format %.1f [expr {[pump::largest_magnitude $values] * 1e12}]
    }
} -result {40.0 40.0 40.0 40.0 40.0}

test largest-empty {no offset at all fails} -body {
    pump::largest_magnitude {}
} -returnCodes error -result {no values}

test largest-missing {an empty offset among the others fails} -body {
    pump::largest_magnitude {-12e-12 {} 20e-12}
} -returnCodes error -result {value '' is not a finite number}

test largest-garbled {an offset that is not a number fails, nan and inf included} -body {
    lmap value {abc nan inf} {
        list [catch {pump::largest_magnitude [list 1e-12 $value]} message] $message
    }
} -result {{1 {value 'abc' is not a finite number}} {1 {value 'nan' is not a finite number}} {1 {value 'inf' is not a finite number}}}

# pump gain from two offsets

# up of 26 uA, dn of 24 uA, reset pulse of 200 ps
proc charge {offset} {
    set reset 200e-12
    if {$offset >= 0} { return [expr {26e-6 * ($offset + $reset) - 24e-6 * $reset}] }
    return [expr {26e-6 * $reset - 24e-6 * (-$offset + $reset)}]
}

test slope-up {the lead side gives the up current} -body {
    format %.3f [expr {1e6 * [pump::slope [list 20e-12 [charge 20e-12]] [list 200e-12 [charge 200e-12]]]}]
} -result 26.000

test slope-dn {the lag side gives the dn current, in either order} -body {
    set a [pump::slope [list -200e-12 [charge -200e-12]] [list -20e-12 [charge -20e-12]]]
    set b [pump::slope [list -20e-12 [charge -20e-12]] [list -200e-12 [charge -200e-12]]]
    list [format %.3f [expr {1e6 * $a}]] [expr {$a == $b}]
} -result {24.000 1}

test slope-both {across zero it gives the mean of up and dn} -body {
    format %.3f [expr {1e6 * [pump::slope [list -200e-12 [charge -200e-12]] [list 200e-12 [charge 200e-12]]]}]
} -result 25.000

test slope-same {two points at one offset fail} -body {
    pump::slope {20e-12 1e-15} {20e-12 2e-15}
} -returnCodes error -result {both points at offset 20e-12}

test slope-garbled {a missing charge fails} -body {
    pump::slope {20e-12 {}} {200e-12 2e-15}
} -returnCodes error -match glob -result {point * is not*}

# source waveform

test pwl-edges {one edge centred on 1 ns, high for half of 3.2 ns} -body {
    pump::cml_pwl {1e-9} 3.2e-9 H L 40e-12
} -result {0 L 9.8e-10 L 1.02e-09 H 2.58e-09 H 2.62e-09 L}

# netlist walk and stress lines

set netlist {
.subckt leaf avdd vss in out
XQ1 avdd in out vss npn13G2 Nx=1
XM1 out in vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XR1 out vss vss rppd w=0.5e-6 l=1e-6 m=1 b=0
.ends
.subckt top avdd vss a b
x1 avdd vss a mid leaf
x2 avdd vss mid b
+ leaf
.ends
}

test flatten-names {nets below an instance carry its path, ports map up} -body {
    set devices [pump::flatten [pump::subcircuits $netlist] xdut {vdd 0 in out} top]
    lmap device $devices { list [lindex $device 0] [lindex $device 1] [lindex $device 2] }
} -result {{npn13g2 xdut.x1.xq1 {{c vdd} {b in} {e xdut.mid} {s 0}}} {sg13_lv_nmos xdut.x1.xm1 {{d xdut.mid} {g in} {s 0} {b 0}}} {npn13g2 xdut.x2.xq1 {{c vdd} {b xdut.mid} {e out} {s 0}}} {sg13_lv_nmos xdut.x2.xm1 {{d out} {g xdut.mid} {s 0} {b 0}}}}

test flatten-missing {an unknown subcircuit fails} -body {
    pump::flatten [pump::subcircuits $netlist] xdut {vdd 0 in out} nosuchcell
} -returnCodes error -result {xdut: no subcircuit nosuchcell}

test flatten-ports {a wrong port count fails} -body {
    pump::flatten [pump::subcircuits $netlist] xdut {vdd 0 in} top
} -returnCodes error -result {xdut: top has 4 ports, given 3}

test stress-lines {one check per terminal pair, none for absent kinds} -body {
    set devices [pump::flatten [pump::subcircuits $netlist] xdut {vdd 0 in out} top]
    set lines [pump::stress_lines $devices]
    list [llength [lsearch -all $lines {let worst_vce_v_each\[*}]] \
        [llength [lsearch -all $lines {let worst_lv_v_each\[*}]] \
        [llength [lsearch -all $lines *worst_hv_vdb_v*]] \
        [lindex $lines [lsearch $lines {let worst_vce_v_each\[0\]*}]]
} -result {2 6 0 {let worst_vce_v_each[0] = vecmax(abs(v(vdd)-v(xdut.mid)))}}

# start states from a power-up transient

set raw "Title: power up\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(avdd_bias)\tvoltage\n\t2\tv(xpfd.rst)\tvoltage\n\t3\tvbias#branch\tcurrent\nValues:\n 0\t0.000000e+00\n\t0.000000e+00\n\t0.000000e+00\n\t0.000000e+00\n 1\t5.000000e-07\n\t2.500000e+00\n\t1.650000e+00\n\t-1.2e-03\n 2\t1.000000e-06\n\t2.500000e+00\n\t1.150000e+00\n\t-1.1e-03\n"

test state-known {node voltages at the asked time, currents left out} -body {
    pump::raw_state $raw 5e-7 avdd_bias 2.5
} -result {avdd_bias 2.500000e+00 xpfd.rst 1.650000e+00}

test state-later {the later point is read, not the last before it} -body {
    dict get [pump::raw_state $raw 1e-6 avdd_bias 2.5] xpfd.rst
} -result 1.150000e+00

test state-missing-time {a time that the transient did not reach fails} -body {
    pump::raw_state $raw 1.5e-6 avdd_bias 2.5
} -returnCodes error -result {state: no point at 1.5e-6 s}

test state-supply {a supply below its level fails} -body {
    pump::raw_state $raw 5e-7 avdd_bias 2.625
} -returnCodes error -result {state: avdd_bias at 2.500000e+00 V of 2.625 V at 5e-7 s}

test state-truncated {a raw file missing its last value fails} -body {
    pump::raw_state [string range $raw 0 end-10] 5e-7 avdd_bias 2.5
} -returnCodes error -result {state: 14 values for 3 points of 5}

test state-nan {a nan at the asked time fails} -body {
    pump::raw_state [string map {1.650000e+00 nan} $raw] 5e-7 avdd_bias 2.5
} -returnCodes error -result {state: v(xpfd.rst) is not a number at 5e-7 s: nan}

test state-dc {a dc sweep is not a transient} -body {
    pump::raw_state [string map {"\ttime\ttime" "\tv-sweep\tvoltage"} $raw] 5e-7 avdd_bias 2.5
} -returnCodes error -result {state: not a transient}

test state-garbled {text that is not a raw file fails} -body {
    pump::raw_state "Error: no such vector\n" 5e-7 avdd_bias 2.5
} -returnCodes error -result {state: not an ascii raw file}

test settled-known {the largest change is returned} -body {
    pump::settled {a 1.0 b 2.0} {a 1.00002 b 1.99996} {a b} 50e-6
} -result 4.0000000000040004e-5

test settled-moved {a node that moved more than the limit fails, in either order} -body {
    set one [catch {pump::settled {a 1.0 b 2.0} {a 1.0001 b 2.0} {a b} 50e-6} first]
    set two [catch {pump::settled {b 2.0 a 1.0} {b 2.0 a 0.9999} {b a} 50e-6} second]
    list $one $first $two $second
} -result {1 {settled: a moved by 0.0001 V, more than 5e-05 V} 1 {settled: a moved by 0.0001 V, more than 5e-05 V}}

test settled-missing {a node absent from a state fails} -body {
    pump::settled {a 1.0} {a 1.0 b 2.0} {a b} 50e-6
} -returnCodes error -result {settled: no node b}

test state-lines {every node but those left out, in .ic lines} -body {
    pump::state_lines .ic {vctl_p 1.2 up_p 2.2 xpfd.rst 1.1} {vctl_p}
} -result {{.ic v(up_p)=2.2 v(xpfd.rst)=1.1}}

test state-lines-empty {a state with no node left fails} -body {
    pump::state_lines .ic {vctl_p 1.2} {vctl_p}
} -returnCodes error -result {state: no node voltages}

test outputs-low {both outputs low by the margin pass} -body {
    pump::outputs_low {up_start -0.26 dn_start -0.27} 0.1
} -result {}

test outputs-high {an output that starts high or balanced fails, up or dn} -body {
    list [catch {pump::outputs_low {up_start 0.25 dn_start -0.27} 0.1} up] $up \
        [catch {pump::outputs_low {up_start -0.26 dn_start -0.002} 0.1} dn] $dn
} -result {1 {up_start is 0.2500 V, not below -0.1 V} 1 {dn_start is -0.0020 V, not below -0.1 V}}

test outputs-missing {a missing start level fails} -body {
    pump::outputs_low {up_start -0.26} 0.1
} -returnCodes error -result {figure dn_start missing}

cleanupTests
