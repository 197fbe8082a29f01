#!/usr/bin/env tclsh
# Solves the selector's operating points (selector_op.sp) and judges every device of
# the selector in each of them.

set root [expr {[info exists ::env(ROOT)] ? $::env(ROOT) : [pwd]}]
source $root/benches/simulator.tcl
source $root/benches/measure.tcl
source $root/benches/selector/stress.tcl

set folder $::env(SIGNOFF_DIR)
file copy -force $::env(SIGNOFF_HEADER) $folder/header.spice
if {[file normalize $::env(SIGNOFF_NETLIST)] ne [file normalize $folder/cells.spice]} {
    file copy -force $::env(SIGNOFF_NETLIST) $folder/cells.spice
}
file copy -force $root/benches/selector/selector_op.sp $folder/selector_op.sp
set states {run_low_tc_low run_low_tc_high run_high_tc_high run_high_tc_low}
foreach state $states { file delete $folder/op_$state.raw }

set ::env(SPICE_USERINIT_DIR) [file normalize $root/build/spice]
cd $folder
set started [clock milliseconds]
set status [catch {exec [debian_ngspice] -b selector_op.sp > selector_op.log 2>@1}]
puts "simulator = ngspice-44.2"
puts "wall_s = [expr {([clock milliseconds] - $started) / 1000.0}]"
if {$status} {
    puts "selector_op: ngspice failed, see $folder/selector_op.log"
    exit 1
}

set text {}
foreach path [list cells.spice $root/spice/bias.spice $root/spice/selector.spice selector_op.sp] {
    set file [open $path]
    append text [read $file] \n
    close $file
}
lassign [stress::parse $text] cells top
set devices [stress::flatten $cells $top]

set file [open header.spice]
if {![regexp -line {^\.param vdd=(\S+)$} [read $file] -> supply]} { error "selector_op: header.spice sets no vdd" }
close $file

set limits {lv_max_v max 1.32 hbt_vce_max_v max 1.6 reverse_vbe_max_v max 0.5 tail_vce_min_v min 0.3
            tail_max_v max 1.2 cleared_swing_min_v min 0.25 clear_over_clock_v min 0.15 clear_under_clock_v min 0.15}
set failures {}
set worst [dict create lv_max_v 0 hbt_vce_max_v 0 reverse_vbe_max_v -1e9 tail_vce_min_v 1e9 tail_max_v 0 cleared_swing_min_v 1e9 \
               clear_over_clock_v 1e9 clear_under_clock_v 1e9]
foreach state $states {
    if {[catch {
        set voltages [measure::raw_last_point op_$state.raw]
        if {![dict exists $voltages v(avdd)] || abs([dict get $voltages v(avdd)] - $supply) > 1e-3} {
            error "the avdd ramp stopped before $supply V"
        }
        set cleared [expr {[string match run_low* $state] ? {selector_latch} : {}}]
        set figures [stress::figures $devices $voltages xsel. $cleared]

        # clear against the clock levels of every flop
        set asserted [string match run_low* $state]
        set margin [stress::clear_margin $voltages xsel.clear v(xsel.xflop*.clock_?) 16 $asserted]
        dict set figures [expr {$asserted ? "clear_over_clock_v" : "clear_under_clock_v"}] $margin
    } message]} {
        puts "selector_op: $state cannot be judged ($message)"
        lappend failures $state
        continue
    }
    dict for {name value} $figures {
        if {[string match *_v $name]} { set value [format %.4f $value] }
        puts "${state}.$name = $value"
    }
    foreach name [stress::failures $figures $limits] { lappend failures $state.$name }
    foreach {name sense limit} $limits {
        if {![dict exists $figures $name]} { continue }
        set before [dict get $worst $name]
        set value [dict get $figures $name]
        dict set worst $name [expr {$sense eq "max" ? max($before, $value) : min($before, $value)}]
    }
}

foreach name {lv_max_v cleared_swing_min_v reverse_vbe_max_v tail_vce_min_v tail_max_v hbt_vce_max_v clear_over_clock_v clear_under_clock_v} {
    puts "$name = [format %.4f [dict get $worst $name]]"
}
if {[llength $failures]} {
    puts "selector_op: failed [join $failures {, }]"
    exit 1
}
puts "selector_op: every point passes"
