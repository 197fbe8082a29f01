#!/usr/bin/env tclsh
set root [pwd]
source [file join $root benches cmfb measure.tcl]
source [file join $root benches pump measure.tcl]
source [file join $root benches simulator.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "cmfb.tcl: $name is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set vdd $::env(SIGNOFF_VDD)

set period 3.2e-9
set first 1.6e-9
set stop 2e-6
set judged 1e-6
set sample 100e-12

# pfd outputs: 0.29 V on 1.5 kohm, edges as the pfd flip-flops make them
set swing 0.29
set source_ohm 1.5k
set edge 60e-12
set up_width 205e-12
set dn_width 200e-12

# preset of the lock run: the differential control of the settling run, common mode 30 mV up
set preset_cm 1.23
set preset_diff -0.106

# hold run: released after hold_end, first reference edge one cycle later
set hold_end 100e-9
set hold_stop 1.1e-6

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

set cells [pump::subcircuits [join [list [read_text $netlist] [read_text $root/spice/pump_filter.spice]] \n]]
set devices [pump::flatten $cells xdut {avdd 0 ib_pump vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n} pump_filter]

# every terminal pair of an lv mos, bulk included, c-e of an hbt, d-b of an hv mos
proc stress_lines {devices} {
    set body [dict create worst_lv_v {} worst_vce_v {} worst_hv_vdb_v {}]
    foreach device $devices {
        lassign $device model path pins
        set net [dict create {*}[concat {*}$pins]]
        switch -glob -- $model {
            npn13g2 { set figure worst_vce_v; set pairs {{c e}} }
            sg13_lv_* { set figure worst_lv_v; set pairs {{g s} {d s} {g d} {g b} {d b} {s b}} }
            sg13_hv_* { set figure worst_hv_vdb_v; set pairs {{d b}} }
            default { continue }
        }
        foreach pair $pairs {
            set expression [pump::difference [dict get $net [lindex $pair 0]] [dict get $net [lindex $pair 1]]]
            if {$expression ne ""} { dict lappend body $figure [list $path $expression] }
        }
    }
    set lines {}
    dict for {figure entries} $body {
        if {![llength $entries]} { continue }
        set limit [dict get {worst_lv_v 1.32 worst_vce_v 1.6 worst_hv_vdb_v 1.6} $figure]
        lappend lines "let ${figure} = 0"
        foreach entry $entries {
            lassign $entry path expression
            lappend lines "let stress_value = vecmax(abs($expression))" \
                "if stress_value > $figure" "let $figure = stress_value" "end" \
                "if stress_value > $limit" "echo \"over $path $expression \$&stress_value\"" "end"
        }
        lappend lines "echo \"$figure = \$&$figure\""
    }
    return $lines
}

# one side of a cml pair carrying pulses that start at each time in starts
proc pulse_pwl {starts width high low} {
    set points [list 0 $low]
    foreach t $starts {
        set fall [expr {$t + $width}]
        foreach {time value} [list [expr {$t - $::edge / 2}] $low [expr {$t + $::edge / 2}] $high \
                                  [expr {$fall - $::edge / 2}] $high [expr {$fall + $::edge / 2}] $low] {
            lappend points [format %.9g $time] $value
        }
    }
    return "pwl([join $points])"
}

proc write_deck {name options} {
    set begin [dict get $options begin]
    set end [dict get $options stop]
    set up {}
    set dn {}
    for {set t [expr {$begin + $::first}]} {$t < $end} {set t [expr {$t + $::period}]} {
        lappend up $t
        lappend dn [expr {$t + $::up_width - $::dn_width}]
    }
    set high "{vdd}"
    set low "{vdd-$::swing}"
    set deck [list "pump, cmfb and filter with the bias block, $name" \
        ".include $::header" ".include $::netlist" \
        ".include $::root/spice/bias.spice" ".include $::root/spice/pump_filter.spice" \
        "vdd avdd 0 {vdd}" "ven en 0 {vdd}" \
        "xbias avdd 0 en ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm bias" \
        "vload load 0 0.8"]
    foreach output {ring sel div acc pfd out div16 c2c ref shift} { lappend deck "v$output ib_$output load 0" }
    foreach {net starts width} [list up $up $::up_width dn $dn $::dn_width] {
        lappend deck "v${net}p ${net}_sp 0 [pulse_pwl $starts $width $high $low]" \
            "v${net}n ${net}_sn 0 [pulse_pwl $starts $width $low $high]" \
            "r${net}p ${net}_sp ${net}_p $::source_ohm" "r${net}n ${net}_sn ${net}_n $::source_ohm"
    }
    lappend deck "vhold hold_s 0 [dict get $options hold]" "rhold hold_s hold 1k" "vfast fast 0 0"
    # steering gates of the four ring stages on each control line
    lappend deck "xcring_p vctl_p 0 cparasitic C=100f" "xcring_n vctl_n 0 cparasitic C=100f"
    lappend deck "xdut avdd 0 ib_pump vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n pump_filter"
    if {[dict exists $options ic]} { lappend deck ".ic [dict get $options ic]" }
    lappend deck ".option method=trap" \
        ".tran [format %.4g $::sample] [format %.4g $end] 0 20p" ".control" "run" \
        "let stopped = time\[length(time) - 1\]" \
        "if stopped < [format %.6g [expr {$end * 0.9999}]]" "echo error: stopped at \$&stopped" "quit 1" "end"
    lappend deck {*}[stress_lines $::devices]
    lappend deck "let cm = (v(vctl_p) + v(vctl_n)) / 2 - v(vcm)" "let diff = v(vctl_p) - v(vctl_n)" \
        "let vcm_mean = mean(v(vcm))" "echo \"vcm_mean = \$&vcm_mean\"" \
        "linearize cm diff" "wrdata $name.txt cm diff" ".endc" ".end"
    set file [open [file join $::dir $name.sp] w]
    puts $file [join $deck \n]
    close $file
}

# a deck starts in its own ngspice process, so that the lock and hold decks
# run side by side, one thread each; the pipe is opened for writing alone,
# since the deck's output goes to its log, and closing it waits for the end
proc start_deck {name} {
    return [open [list | [debian_ngspice] -b $name.sp > $name.log 2>@1] w]
}

proc finish_deck {name pipe figures} {
    set status [catch {close $pipe} message]
    set text [read_text [file join $::dir $name.log]]
    if {$status} { error "ngspice $name failed: $message" }
    if {[regexp -line {^.*(simulation\(s\) aborted|[Ee]rror: .*|Timestep too small.*)$} $text line]} {
        error "ngspice $name: $line"
    }
    set result [pump::figures $text $figures]
    set wave [cmfb::read_columns [read_text [file join $::dir $name.txt]] {cm diff}]
    return [dict merge $result $wave]
}

set stress {worst_lv_v worst_vce_v worst_hv_vdb_v}
cd $dir

if {[catch {
    # lock-like pulses from a common-mode step
    set ic {}
    foreach side {p n} sign {1 -1} {
        set value [format %.4f [expr {$preset_cm + $sign * $preset_diff / 2}]]
        foreach node [list vctl_$side xdut.xfilter.mid_$side xdut.xfilter.c1_$side] { append ic " v($node)=$value" }
    }
    write_deck cmfb_lock [dict create begin 0 stop $stop hold "0" ic [string trim $ic]]
    # hold high then released, as each loop run starts
    set release [list 0 "{vdd}" [format %.4g $hold_end] "{vdd}" [format %.4g [expr {$hold_end + 100e-12}]] 0]
    write_deck cmfb_hold [dict create begin [expr {$hold_end + $period}] stop $hold_stop hold "pwl([join $release])"]
    set lock_pipe [start_deck cmfb_lock]
    set hold_pipe [start_deck cmfb_hold]
    set lock_status [catch {finish_deck cmfb_lock $lock_pipe [concat vcm_mean $stress]} lock]
    set hold_status [catch {finish_deck cmfb_hold $hold_pipe $stress} hold]
    if {$lock_status} { error $lock }
    if {$hold_status} { error $hold }
    set means [cmfb::cycle_means [dict get $lock time] [dict get $lock cm] $period 0]
    set from [expr {$stop - $judged}]
    set sum 0.0
    set last [cmfb::window $means $from $stop]
    foreach point $last { set sum [expr {$sum + [lindex $point 1]}] }
    set final [expr {$sum / [llength $last]}]
    set error_v [cmfb::largest $means $from $stop]
    set drift [cmfb::slope $means $from $stop]
    set tau [cmfb::time_constant $means 0 [lindex [dict get $lock cm] 0] $final 5e-3]
    set peak 0.0
    foreach t [dict get $lock time] v [dict get $lock cm] {
        if {$t >= $from} { set peak [expr {max($peak, abs($v))}] }
    }
    set diff_means [cmfb::cycle_means [dict get $lock time] [dict get $lock diff] $period 0]
    set diff_drift [cmfb::slope $diff_means $from $stop]

    set hold_means [cmfb::cycle_means [dict get $hold time] [dict get $hold cm] $period $hold_end]
    set hold_error [cmfb::largest $hold_means $hold_end $hold_stop]
    set hold_drift [cmfb::slope $hold_means [expr {$hold_stop - $judged / 2}] $hold_stop]
} message]} {
    puts stderr "cmfb.tcl: $message"
    exit 1
}

puts [format "cm_error_mv = %.3f" [expr {$error_v * 1e3}]]
puts [format "cm_drift_mv_per_us = %.3f" [expr {abs($drift) * 1e-3}]]
puts [format "cm_slope_mv_per_us = %.3f" [expr {$drift * 1e-3}]]
puts [format "cm_time_constant_ns = %.1f" [expr {$tau * 1e9}]]
puts [format "cm_peak_mv = %.3f" [expr {$peak * 1e3}]]
puts [format "cm_final_mv = %.3f" [expr {$final * 1e3}]]
puts [format "diff_drift_mv_per_us = %.3f" [expr {$diff_drift * 1e-3}]]
puts [format "vcm_v = %.4f" [dict get $lock vcm_mean]]
puts [format "hold_cm_error_mv = %.3f" [expr {$hold_error * 1e3}]]
puts [format "hold_cm_drift_mv_per_us = %.3f" [expr {abs($hold_drift) * 1e-3}]]
foreach figure $stress {
    puts [format "%s = %.4f" $figure [expr {max([dict get $lock $figure], [dict get $hold $figure])}]]
}
