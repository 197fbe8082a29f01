#!/usr/bin/env tclsh
# The settling run at one corner by hand: make sim DECK=benches/behavioural/settle_corner.tcl CORNER=slow
set root [pwd]
source [file join $root benches loop behavioural_settle.tcl]
source [file join $root benches behavioural ring_points.tcl]
source [file join $root benches simulator.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DVDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "settle_corner: $name is not set"
        exit 1
    }
}
set word 39
if {[info exists env(SETTLE_WORD)]} { set word $env(SETTLE_WORD) }
set cycles 320
if {[info exists env(SETTLE_CYCLES)]} { set cycles $env(SETTLE_CYCLES) }
set target [expr {$word * 312.5e6 / 8}]
set settings [dict create ngspice [debian_ngspice] root $root header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
    folder $env(SIGNOFF_DIR) corner $env(SIGNOFF_CORNER) vdd $env(SIGNOFF_VDD) dvdd $env(SIGNOFF_DVDD) word $word \
    lead_s 80e-12 cycles $cycles step_s [expr {1.0 / (100 * $target)}]]

# ring-alone tuning at the nearest band, five controls
set ring [ring_points::tuning [dict merge $settings [dict create step_s 8e-12]] $target {-0.2 -0.1 0.0 0.1 0.2}]
foreach point [dict get $ring centres] {
    puts "ring_centre_b[lindex $point 0]_ghz = [expr {[lindex $point 2] / 1e9}]"
}
foreach point [dict get $ring tuning] {
    set millivolts [expr {round([lindex $point 0] * 1e3)}]
    set tag [expr {$millivolts < 0 ? "m[expr {-$millivolts}]mv" : "p${millivolts}mv"}]
    puts "ring_tuning_${tag}_ghz = [expr {[lindex $point 1] / 1e9}]"
}
puts "ring_cpu_s = [dict get $ring cpu_s]"
set fit [settle::fit_tuning [dict get $ring tuning]]
dict set settings band [dict get $ring band]
dict set settings tuning [dict get $ring tuning]
dict set settings preset_v [settle::solve_tuning $fit $target]
puts "band = [dict get $settings band]"
puts "preset_v = [dict get $settings preset_v]"

set result [behavioural_settle $settings]
dict for {key value} [dict get $result fitted] { puts "fitted_$key = $value" }
foreach key {lock_ppm period_errors initial_offset_ps last_offset_ps control_common_v vcm_v cm_drift_mv_per_us cpu_s wall_s} {
    puts "$key = [dict get $result $key]"
}
set index 0
foreach error [dict get $result windows_ppm] {
    puts "window${index}_ppm = $error"
    incr index
}
puts "run = [dict get $result run]"
