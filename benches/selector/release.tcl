#!/usr/bin/env tclsh
# Runs the release deck (release.sp) at the corner of $SIGNOFF_HEADER on Debian's
# ngspice 44.2 and prints its figures.

set root [expr {[info exists ::env(ROOT)] ? $::env(ROOT) : [pwd]}]
source $root/benches/simulator.tcl

set folder $::env(SIGNOFF_DIR)
file copy -force $::env(SIGNOFF_HEADER) $folder/header.spice
if {[file normalize $::env(SIGNOFF_NETLIST)] ne [file normalize $folder/cells.spice]} {
    file copy -force $::env(SIGNOFF_NETLIST) $folder/cells.spice
}
file copy -force $root/benches/selector/release.sp $folder/release.sp

set ::env(SPICE_USERINIT_DIR) [file normalize $root/build/spice]
cd $folder
set started [clock milliseconds]
set status [catch {exec [debian_ngspice] -b release.sp > release.log 2>@1}]
puts "simulator = ngspice-44.2"
puts "wall_s = [expr {([clock milliseconds] - $started) / 1000.0}]"

set file [open release.log]
set log [read $file]
close $file
set names {run_to_first_tc_ps tc_to_clear_release_ps clear_release_margin_ps cascode_release_margin_ps clear_held_v
           clear_released_v cascode_released_v first_windows_opened first_windows_all_open first_fb_in_first_tc first_fb_pointer}
foreach name $names {
    if {[regexp -line "^$name = (\\S+)$" $log -> value]} { puts "$name = $value" }
}
if {$status} {
    puts "release: failed, see $folder/release.log"
    exit 1
}
