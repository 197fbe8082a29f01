#!/usr/bin/env tclsh
# The noise decks of one corner by hand, outside the model bench:
# make sim DECK=benches/model/noise/noise.tcl CORNER=slow
source [file join [file dirname [file dirname [file normalize [info script]]]] noise.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "noise: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set section [noise::measure $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_CORNER)]
noise::write_file [file join $folder noise.json] [noise::json $section]\n

set isf [dict get $section isf]
set sensitivity [dict get $isf delay_s_per_c]
puts "isf_kicks = [llength $sensitivity]"
puts "isf_frequency_ghz = [format %.4f [expr {[dict get $isf frequency_hz] / 1e9}]]"
puts "isf_largest_delay_ps_per_fc = [format %.4f [expr {[tcl::mathfunc::max {*}$sensitivity] * 1e-3}]]"
puts "isf_largest_advance_ps_per_fc = [format %.4f [expr {-[tcl::mathfunc::min {*}$sensitivity] * 1e-3}]]"
puts "isf_residual_ps = [format %.4f [expr {[dict get $isf residual_s] * 1e12}]]"
puts "bias_ring_ua = [format %.3f [expr {[dict get $section bias current_a] * 1e6}]]"
puts "df_dib_mhz_per_ua = [format %.4f [expr {[dict get $section bias df_dib_hz_per_a] * 1e-12}]]"
puts "edge_gate_jitter_fs = [format %.1f [expr {[dict get $section edge jitter_s] * 1e15}]]"
set total 0.0
dict for {name seconds} [dict get $section cpu_s] {
    puts "cpu_s_$name = [format %.1f $seconds]"
    set total [expr {$total + $seconds}]
}
puts "cpu_s_noise = [format %.1f $total]"
