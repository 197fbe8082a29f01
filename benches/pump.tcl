#!/usr/bin/env tclsh
set root [pwd]
source [file join $root benches pump measure.tcl]
source [file join $root benches simulator.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "pump.tcl: $name is not set"
        exit 1
    }
}
# The zero charge at both ends of the control range, -0.4 and +0.4 V, each
# from an idle state of its own, costs about as much again as the centre, so
# the bench finds it at slow, where the project's row judges it, and at every
# corner with the argument controls (make static-phase).
if {$argv ni {{} controls}} {
    puts stderr "pump.tcl: usage: tclsh benches/pump.tcl ?controls?"
    exit 1
}
set ends {}
if {$argv eq "controls" || [info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) eq "slow"} {
    set ends {low high}
}
set dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)

set period 3.2e-9
set first 1.6e-9
set rise 40e-12

# kit devices of both blocks, for the stress lines
proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}
set cells [pump::subcircuits [join [list [read_text $netlist] [read_text $root/spice/pfd.spice] \
                                       [read_text $root/spice/pump_filter.spice]] \n]]
set devices [concat \
    [pump::flatten $cells xpfd {avdd_pfd 0 ib_pfd ref_p ref_n fb_p fb_n hold run up_p up_n dn_p dn_n} pfd] \
    [pump::flatten $cells xdut {avdd_pump 0 ib_pump vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n} pump_filter]]

proc window {k} {
    set edge [expr {$::first + $k * $::period}]
    return [list [expr {$edge - 1.2e-9}] [expr {$edge + 2.0e-9}]]
}

# one deck: offsets holds the feedback delay of each reference cycle,
# measured lists the cycles whose net charge is printed as q<k>
proc write_deck {name offsets measured options} {
    set high "{vdd}"
    set low "{vdd-0.3}"
    set ref {}
    set fb {}
    set k 0
    foreach offset $offsets {
        set edge [expr {$::first + $k * $::period}]
        lappend ref $edge
        lappend fb [expr {$edge + $offset}]
        incr k
    }
    if {[dict exists $options cycles]} { set k [dict get $options cycles] }
    set stop [expr {$::first + $k * $::period}]
    set fast [dict get $options fast]
    set hold [dict get $options hold]

    set deck [list "pump and pfd bench, $name" \
        ".include $::header" ".include $::netlist" \
        ".include $::root/spice/pfd.spice" ".include $::root/spice/pump_filter.spice" \
        "vpfd avdd_pfd 0 {vdd}" "vpump avdd_pump 0 {vdd}" "vbias avdd_bias 0 {vdd}" \
        "ipfd avdd_bias ib_pfd 50u" "ipump avdd_bias ib_pump 50u" \
        "vcm vcm_source 0 1.2" "rcm vcm_source vcm 200"]
    foreach {net edges} [list ref $ref fb $fb] {
        lappend deck "v${net}p ${net}_sp 0 pwl([join [pump::cml_pwl $edges $::period $high $low $::rise]])"
        lappend deck "v${net}n ${net}_sn 0 pwl([join [pump::cml_pwl $edges $::period $low $high $::rise]])"
        lappend deck "r${net}p ${net}_sp ${net}_p 3k" "r${net}n ${net}_sn ${net}_n 3k"
    }
    # the pfd shares hold with the filter, as at the top level
    lappend deck "vfast fast 0 pwl([join $fast])" "vhold hold 0 pwl([join $hold])" "vrun run 0 {vdd}"
    lappend deck "xpfd avdd_pfd 0 ib_pfd ref_p ref_n fb_p fb_n hold run up_p up_n dn_p dn_n pfd"
    lappend deck "xdut avdd_pump 0 ib_pump vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n pump_filter"
    lappend deck {*}[dict get $options start]
    set currents {}
    foreach side {p n} {
        foreach cap {c1 c2} { lappend currents "@r.xdut.xfilter.x${cap}_$side.r1\[i\]" }
    }
    lappend deck ".save all [join $currents]" ".option method=trap" \
        ".tran 10p [format %.4g $stop] 0 10p" ".control" "run"
    lappend deck "let charge_p = [join [lrange $currents 0 1] +]" "let charge_n = [join [lrange $currents 2 3] +]"
    lappend deck "let idiff = (charge_p - charge_n) / 2"
    foreach output {up dn} {
        lappend deck "let ${output}_start = v(${output}_p)\[0\] - v(${output}_n)\[0\]" \
            "echo \"${output}_start = \$&${output}_start\""
    }
    foreach k $measured {
        lassign [window $k] from to
        lappend deck "meas tran q$k integ idiff from=$from to=$to"
        lappend deck "echo \"q$k = \$&q$k\""
    }
    if {[dict exists $options leak]} {
        lassign [dict get $options leak] from to
        lappend deck "meas tran qleak integ idiff from=$from to=$to" "echo \"qleak = \$&qleak\""
    }
    lassign [window [dict get $options supply]] from to
    foreach supply {pfd pump} {
        lappend deck "meas tran i_$supply avg i(v$supply) from=$from to=$to" \
            "echo \"i_$supply = \$&i_$supply\""
    }
    lappend deck {*}[pump::stress_lines $::devices] ".endc" ".end"
    set file [open [file join $::dir $name.sp] w]
    puts $file [join $deck \n]
    close $file
}

# Every deck starts from a state that its sample reached in transients, since
# ngspice finds no operating point of pfd and pump from its own guess for some
# mismatch samples, and for some not even from the exact dc solution given as
# nodesets. In the power-up, supplies, bias currents and vcm rise together in
# 200 ns with the pfd held, and the held state is read at 6 us, since the
# sinks of the class AB cmfb are still coming up at 2.5 us. From there
# hold falls and one end of the control range is pulled onto the filter
# in a short run at the 10 ps step of the measuring decks, because a longer step
# stops as the reset releases, and a last run settles the idle state for
# 3 us, since the cmfb's common-mode node settles with a time constant of
# about 0.3 us at slow. Each state must have settled over its last 0.5 us.
set settle_nodes {vctl_p vctl_n xdut.xfilter.c1_p xdut.xfilter.c1_n xdut.cmg xdut.cmn
                  up_p up_n dn_p dn_n xpfd.rst}
set settle_limit 50e-6

proc write_start {name stage clamps start} {
    set deck [list "pump and pfd bench, $name" \
        ".include $::header" ".include $::netlist" \
        ".include $::root/spice/pfd.spice" ".include $::root/spice/pump_filter.spice"]
    if {$stage eq "power_up"} {
        lappend deck "vbias avdd_bias 0 pwl(0 0 200n {vdd})" \
            "ipfd avdd_bias ib_pfd pwl(0 0 200n 50u)" "ipump avdd_bias ib_pump pwl(0 0 200n 50u)" \
            "vcm vcm_source 0 pwl(0 0 200n 1.2)" "vhold hold avdd_bias 0" "vclamp clamp 0 0"
        set low "pwl(0 0 200n {vdd-0.3})"
    } else {
        lappend deck "vbias avdd_bias 0 {vdd}" "ipfd avdd_bias ib_pfd 50u" "ipump avdd_bias ib_pump 50u" \
            "vcm vcm_source 0 1.2"
        set low "{vdd-0.3}"
        if {$stage eq "release"} {
            lappend deck "vhold hold 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)" "vclamp clamp 0 pwl(0 0 1n 0 2n 1)"
        } else {
            lappend deck "vhold hold 0 0" "vclamp clamp 0 1"
        }
    }
    lappend deck "vpfd avdd_pfd avdd_bias 0" "vpump avdd_pump avdd_bias 0" "rcm vcm_source vcm 200"
    foreach net {ref fb} {
        lappend deck "v${net}p ${net}_sp 0 $low" "v${net}n ${net}_sn avdd_bias 0"
        lappend deck "r${net}p ${net}_sp ${net}_p 3k" "r${net}n ${net}_sn ${net}_n 3k"
    }
    lappend deck "vfast fast 0 0" "vrun run avdd_bias 0"
    # a conductance of 0.1 S holds each filter node within about 30 uV of its
    # initial condition against the cmfb sources
    set k 0
    dict for {node value} $clamps {
        lappend deck "bclamp$k $node 0 i=v(clamp)*0.1*(v($node)-$value)"
        incr k
    }
    lappend deck "xpfd avdd_pfd 0 ib_pfd ref_p ref_n fb_p fb_n hold run up_p up_n dn_p dn_n pfd"
    lappend deck "xdut avdd_pump 0 ib_pump vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n pump_filter"
    lappend deck {*}$start
    switch -- $stage {
        power_up { lappend deck ".tran 0.5u 6u 0 5n" }
        release { lappend deck ".tran 0.5n 3n 0 10p" }
        settle { lappend deck ".tran 0.5u 3u 0 5n" }
    }
    lappend deck ".option method=trap interp" ".control" "run" \
        "set filetype=ascii" "write $name.raw" ".endc" ".end"
    set file [open [file join $::dir $name.sp] w]
    puts $file [join $deck \n]
    close $file
}

# the state at the end of a start run, checked for settling where it has a
# time to settle in; these runs use Debian's ngspice, on which the power-up ran
# where the image's stopped
proc run_start {name last {earlier ""}} {
    set status [catch {exec [debian_ngspice] -b $name.sp > $name.log 2>@1} message]
    if {$status} { error "ngspice $name failed: $message" }
    set text [read_text [file join $::dir $name.raw]]
    set state [pump::raw_state $text $last avdd_bias $::env(SIGNOFF_VDD)]
    if {$earlier ne ""} {
        set before [pump::raw_state $text $earlier avdd_bias $::env(SIGNOFF_VDD)]
        if {[catch {pump::settled $before $state $::settle_nodes $::settle_limit} message]} {
            error "$name: $message"
        }
    }
    return [dict remove $state clamp]
}

proc run_deck {name figures} {
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    set text [read_text [file join $::dir $name.log]]
    if {$status} { error "ngspice $name failed: $message" }
    if {[regexp -line {^.*(simulation\(s\) aborted|Error: .*|Timestep too small.*)$} $text line]} {
        error "ngspice $name: $line"
    }
    set result [pump::figures $text [concat $figures up_start dn_start]]
    if {[catch {pump::outputs_low $result 0.1} message]} { error "$name: $message" }
    return $result
}

proc worst {figure runs} {
    set values {}
    foreach run $runs { lappend values [dict get $run $figure] }
    return [tcl::mathfunc::max {*}$values]
}

# filter nodes at a differential control, for the clamps and the .ic line
proc control_state {positive negative} {
    set state [dict create vctl_p $positive vctl_n $negative]
    foreach side {p n} value [list $positive $negative] {
        foreach node {mid c1} { dict set state xdut.xfilter.${node}_$side $value }
    }
    return $state
}

# start lines of a deck from the idle state settled with the filter clamped
# at a control, reached from the held state
proc idle_start {name control held} {
    write_start release_$name release $control $held
    set released [pump::state_lines .ic [run_start release_$name 3e-9]]
    write_start settle_$name settle $control $released
    set idle [run_start settle_$name 3e-6 2.5e-6]
    set ic ".ic"
    dict for {node value} $control { append ic " v($node)=$value" }
    return [concat [list $ic] [pump::state_lines .ic $idle [dict keys $control]]]
}

# offset of zero net charge from -20 and +20 ps in cycles 2 and 3 of a
# bracket deck and the first estimate in cycle 2 of a refine deck; each deck
# can append offsets, measured cycles, options and figures of its own
proc zero_charge {name options bracket_more refine_more} {
    lassign $bracket_more offsets measured more figures
    set measured [concat {2 3} $measured]
    write_deck ${name}_bracket [concat {0 0 -20e-12 20e-12} $offsets] $measured [dict merge $options $more]
    set bracket [run_deck ${name}_bracket [concat [lmap k $measured {string cat q $k}] $figures]]
    set points [list [list -20e-12 [dict get $bracket q2]] [list 20e-12 [dict get $bracket q3]]]
    set guess [pump::refine_point [pump::zero_offset $points] [lmap point $points {lindex $point 0}]]

    lassign $refine_more offsets measured more figures
    set measured [concat {2} $measured]
    write_deck ${name}_refine [concat [list 0 0 $guess] $offsets] $measured [dict merge $options $more]
    set refine [run_deck ${name}_refine [concat [lmap k $measured {string cat q $k}] $figures]]
    lappend points [list $guess [dict get $refine q2]]
    return [list [pump::zero_offset $points] $bracket $refine]
}

set normal {0 0}
set hold_release {0 {{vdd}} 3.0e-9 {{vdd}} 3.1e-9 0}
set stress {worst_lv_v worst_vce_v worst_hv_vdb_v}
cd $dir

if {[catch {
    # the free pfd has a latch state for each output, so the centre decks
    # start from the held state and the others from an idle one, all with the
    # outputs low; every node is held there while ngspice solves the operating
    # point of the deck's own circuit
    set controls [dict create high [control_state 1.4 1.0] low [control_state 1.0 1.4]]
    write_start power_up power_up [dict get $controls high] {}
    set held_state [run_start power_up 6e-6 5.5e-6]
    set held [pump::state_lines .ic $held_state]
    # the high end's idle state starts the leak deck too
    dict for {end control} $controls {
        if {$end eq "high" || $end in $ends} { dict set idle $end [idle_start $end $control $held] }
    }

    # centre of the control with pump gain, fast mode in the refine deck
    set edge [expr {$first + 4 * $period - 1.0e-9}]
    set fast [list 0 0 [format %.4g $edge] 0 [format %.4g [expr {$edge + 0.1e-9}]] "{vdd}"]
    lassign [zero_charge pump [dict create fast $normal hold $hold_release supply 1 start $held] \
                 [list {200e-12 -200e-12} {4 5} {} [concat i_pfd i_pump $stress]] \
                 [list {0 0 200e-12 -200e-12} {5 6} [dict create fast $fast] $stress]] \
        offset bracket refine

    # offset and idle drift at the high end; the clocks stop after three
    # cycles, so the pfd stays idle in the leak window
    set leak_from [expr {$first + 3 * $period + 0.8e-9}]
    set leak_to [expr {$leak_from + 3 * $period}]
    write_deck pump_leak {0 0 0} {2} [dict create fast $normal hold {0 0} supply 1 cycles 7 \
        leak [list $leak_from $leak_to] start [dict get $idle high]]
    set leak [run_deck pump_leak [concat q2 qleak $stress]]

    # zero charge at both ends of the control range
    set runs [list $bracket $refine $leak]
    foreach end $ends {
        set options [dict create fast $normal hold {0 0} supply 1 start [dict get $idle $end]]
        lassign [zero_charge pump_$end $options [list {} {} {} $stress] [list {} {} {} $stress]] \
            offset_$end end_bracket end_refine
        lappend runs $end_bracket $end_refine
    }
} message]} {
    puts stderr "pump.tcl: $message"
    exit 1
}

set icp_up [pump::slope [list 20e-12 [dict get $bracket q3]] [list 200e-12 [dict get $bracket q4]]]
set icp_dn [pump::slope [list -200e-12 [dict get $bracket q5]] [list -20e-12 [dict get $bracket q2]]]
set icp_fast [pump::slope [list -200e-12 [dict get $refine q6]] [list 200e-12 [dict get $refine q5]]]
set leak_current [expr {[dict get $leak qleak] / ($leak_to - $leak_from)}]
set icp [expr {($icp_up + $icp_dn) / 2}]
set leak_pct [expr {100.0 * abs($leak_current) / $icp}]
set offset_edge [expr {-[dict get $leak q2] / $icp}]
if {$icp_up <= 0 || $icp_dn <= 0 || $icp_fast <= 0} {
    puts stderr "pump.tcl: pump gain has the wrong sign (up $icp_up, dn $icp_dn, fast $icp_fast)"
    exit 1
}

puts [format "offset_ps = %.3f" [expr {$offset * 1e12}]]
puts [format "spe_ps = %.3f" [expr {abs($offset) * 1e12}]]
puts [format "offset_edge_ps = %.3f" [expr {$offset_edge * 1e12}]]
if {[llength $ends]} {
    puts [format "offset_low_ps = %.3f" [expr {$offset_low * 1e12}]]
    puts [format "offset_high_ps = %.3f" [expr {$offset_high * 1e12}]]
    puts [format "spe_worst_ps = %.3f" [expr {[pump::largest_magnitude [list $offset $offset_low $offset_high]] * 1e12}]]
}
puts [format "icp_up_ua = %.3f" [expr {$icp_up * 1e6}]]
puts [format "icp_dn_ua = %.3f" [expr {$icp_dn * 1e6}]]
puts [format "icp_fast_ua = %.3f" [expr {$icp_fast * 1e6}]]
puts [format "leak_pct = %.4f" $leak_pct]
puts [format "iavdd_pfd_ma = %.4f" [expr {-[dict get $bracket i_pfd] * 1e3}]]
puts [format "iavdd_pump_ma = %.4f" [expr {-[dict get $bracket i_pump] * 1e3}]]
foreach figure $stress {
    puts [format "%s = %.4f" $figure [worst $figure $runs]]
}
