#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval behavioural {
    variable fref 312.5e6
    variable words {32 36 39 40}
    variable start_error {32 0.02 36 -0.02 39 0.02 40 -0.02}
    variable phase_step 80e-12
    variable stop 2.5e-6
    variable limit_ppm 100

    # loop and timing defaults, each a .param of the deck
    variable defaults {
        kvco 360e6 icp 25e-6 rf 6.4e3 c1 31e-12 c2 1.2e-12 vcm 1.2 vinit 0
        tff 25e-12 tgate 5e-12 tpfd 20e-12 treset 200e-12 tpump 10e-12
        tref_edge 40e-12 tprobe 100e-12
    }
}

proc behavioural::word_fields {word} {
    if {![string is integer -strict $word] || $word < 32 || $word > 40} {
        error "word '$word' is outside 32 to 40"
    }
    set n [expr {$word / 8}]
    set k [expr {$word % 8}]
    return [dict create n $n k $k k0 [expr {$k & 1}] k1 [expr {($k >> 1) & 1}] k2 [expr {($k >> 2) & 1}] \
                n5 [expr {$word == 40}]]
}

proc behavioural::parameters {word {overrides {}}} {
    variable fref
    variable defaults
    variable start_error
    variable phase_step

    set fields [word_fields $word]
    set target [expr {$fref * $word / 8.0}]
    set values [dict merge $defaults [dict filter $fields key k0 k1 k2 n5]]
    dict set values tref [expr {1.0 / $fref}]
    set error 0.02
    if {[dict exists $start_error $word]} { set error [dict get $start_error $word] }
    dict set values f0 [expr {$target * (1.0 + $error)}]
    set values [dict merge $values $overrides]

    # tap0 first falls at 9/16 of a ring period, so W0 and the first feedback edge rise at 17/16
    # plus the flop, mux and 1 ps edge delays, which net 2 ps against the reference slicer
    set first [expr {17.0 / 16.0 / [dict get $values f0] + [dict get $values tff] + 2 * [dict get $values tgate] + 2e-12}]
    dict set values tref_first [expr {$first - $phase_step}]
    return $values
}

proc behavioural::deck {word values header netlist loop data} {
    variable fref
    variable stop
    set step [expr {8.0 / (50 * $fref * $word)}]
    set lines [list "behavioural serfrac loop, word $word" \
                   ".include $header" ".include $netlist"]
    dict for {name value} $values { lappend lines ".param $name=$value" }
    lappend lines ".include $loop" ".option method=trap" ".tran 1e-12 $stop 0 $step" \
        ".control" "run" "let vdiff = v(vctl_p) - v(vctl_n)" \
        "wrdata $data v(ref_probe) v(fb_probe) v(ring_probe) v(tc_probe) vdiff" ".endc" ".end"
    return [join $lines \n]\n
}

proc behavioural::figures {data word} {
    variable fref
    variable stop
    variable limit_ppm

    set waves [measure::read_wrdata $data {ref fb ring tc vdiff}]
    set time [dict get $waves time]
    if {[lindex $time end] < 0.999 * $stop} {
        error "$data ends at [lindex $time end] s, before $stop s"
    }
    foreach name {ref fb ring tc} {
        set edges($name) [measure::crossings $time [dict get $waves $name] 0.5 rise]
    }

    # windows of 16 reference cycles hold 2W ring cycles
    set target [expr {$fref * $word / 8.0}]
    set cycles [expr {2 * $word}]
    set settle [measure::settling_time $edges(ring) $cycles $target $limit_ppm]
    set final [lindex $edges(ring) end-[expr {4 * $cycles}]]
    if {$settle > $final} {
        error "word $word settles at $settle s, inside the final four windows"
    }
    set lock [measure::lock_ppm $edges(ring) $cycles $target]
    set slips [measure::period_errors $edges(fb) $edges(ring) [expr {$word / 8.0}] $settle]
    set pointers [llength [measure::pointer_positions $edges(fb) $edges(ring) $settle]]
    set moduli [llength [lsort -unique [measure::cycle_counts $edges(tc) $edges(ring) $settle]]]

    set errors [measure::phase_errors $edges(ref) $edges(fb)]
    set start [lindex $errors 0]
    set recent [lrange $errors end-15 end]
    set phase [expr {[tcl::mathop::+ {*}$recent] / [llength $recent]}]

    return [dict create lock_ppm $lock period_errors $slips pointers $pointers moduli $moduli settle_us [expr {$settle * 1e6}] \
                start_phase_ps [expr {$start * 1e12}] phase_ps [expr {$phase * 1e12}]]
}

proc behavioural::run {root {overrides {}}} {
    variable words
    set folder $::env(SIGNOFF_DIR)
    set loop [file join $root benches behavioural behavioural_loop.spice]
    set failed 0
    set worst 0.0
    set slips 0

    foreach word $words {
        set name behavioural_w$word
        set values [parameters $word $overrides]
        set file [open [file join $folder $name.sp] w]
        puts -nonewline $file [deck $word $values $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $loop $name.txt]
        close $file
        file delete -force [file join $folder $name.txt]

        set status [catch {exec ngspice -b $name.sp > [file join $folder $name.log] 2>@1} message]
        if {$status} {
            puts stderr "$name: ngspice failed ($message)"
            incr failed
            continue
        }
        if {[catch {figures [file join $folder $name.txt] $word} result]} {
            puts stderr "$name: $result"
            incr failed
            continue
        }
        foreach figure {lock_ppm period_errors pointers moduli settle_us start_phase_ps phase_ps} {
            puts [format "%s_w%d = %.6g" $figure $word [dict get $result $figure]]
        }
        set worst [expr {max($worst, [dict get $result lock_ppm])}]
        incr slips [dict get $result period_errors]
    }

    if {$failed} {
        puts stderr "behavioural: $failed of [llength $words] words failed"
        return 1
    }
    puts [format "lock_ppm = %.6g" $worst]
    puts "period_errors = $slips"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "behavioural.tcl"} {
    set root [pwd]
    cd $::env(SIGNOFF_DIR)
    exit [behavioural::run $root]
}
