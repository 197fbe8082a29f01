#!/usr/bin/env tclsh
set root [pwd]
source [file join $root benches pump measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "pump.tcl: $name is not set"
        exit 1
    }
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
    if {[dict exists $options ic]} { lappend deck ".ic [dict get $options ic]" }
    if {[dict exists $options nodesets]} { lappend deck {*}[dict get $options nodesets] }
    set currents {}
    foreach side {p n} {
        foreach cap {c1 c2} { lappend currents "@r.xdut.xfilter.x${cap}_$side.r1\[i\]" }
    }
    lappend deck ".save all [join $currents]" ".option method=trap" \
        ".tran 10p [format %.4g $stop] 0 10p" ".control" "run"
    lappend deck "let charge_p = [join [lrange $currents 0 1] +]" "let charge_n = [join [lrange $currents 2 3] +]"
    lappend deck "let idiff = (charge_p - charge_n) / 2"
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

# the held state at time zero by a dc ramp of every supply, since some
# mismatch samples find no operating point of pfd and pump from their own
# guess; with the class AB cmfb several fast samples stop near 0.47 V on the
# bias's own start, which a ramp from 0.5 V passes
set ramp_start 0.5
proc write_ramp {name} {
    set deck [list "pump and pfd bench, $name" \
        ".include $::header" ".include $::netlist" \
        ".include $::root/spice/pfd.spice" ".include $::root/spice/pump_filter.spice" \
        "vbias avdd_bias 0 {vdd}" "vpfd avdd_pfd avdd_bias 0" "vpump avdd_pump avdd_bias 0" \
        "ipfd avdd_bias ib_pfd 50u" "ipump avdd_bias ib_pump 50u" \
        "vcm vcm_source 0 1.2" "rcm vcm_source vcm 200"]
    foreach net {ref fb} {
        lappend deck "v${net}p ${net}_sp avdd_bias -0.3" "v${net}n ${net}_sn avdd_bias 0"
        lappend deck "r${net}p ${net}_sp ${net}_p 3k" "r${net}n ${net}_sn ${net}_n 3k"
    }
    lappend deck "vfast fast 0 0" "vrun run avdd_bias 0" "vhold hold avdd_bias 0"
    lappend deck "xpfd avdd_pfd 0 ib_pfd ref_p ref_n fb_p fb_n hold run up_p up_n dn_p dn_n pfd"
    lappend deck "xdut avdd_pump 0 ib_pump vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n pump_filter"
    lappend deck ".csparam supply={vdd}" ".control" "let step = (supply - $::ramp_start) / 50" \
        "dc vbias $::ramp_start \$&supply \$&step" "set filetype=ascii" "write $name.raw" ".endc" ".end"
    set file [open [file join $::dir $name.sp] w]
    puts $file [join $deck \n]
    close $file
}

proc run_ramp {name} {
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    if {$status} { error "ngspice $name failed: $message" }
    return [pump::ramp_nodesets [read_text [file join $::dir $name.raw]] $::env(SIGNOFF_VDD)]
}

proc run_deck {name figures} {
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    set text [read_text [file join $::dir $name.log]]
    if {$status} { error "ngspice $name failed: $message" }
    if {[regexp -line {^.*(simulation\(s\) aborted|Error: .*|Timestep too small.*)$} $text line]} {
        error "ngspice $name: $line"
    }
    return [pump::figures $text $figures]
}

proc worst {figure runs} {
    set values {}
    foreach run $runs { lappend values [dict get $run $figure] }
    return [tcl::mathfunc::max {*}$values]
}

set normal {0 0}
set hold_release {0 {{vdd}} 3.0e-9 {{vdd}} 3.1e-9 0}
set stress {worst_lv_v worst_vce_v worst_hv_vdb_v}
cd $dir

if {[catch {
    # bracket and pump gain
    set offsets {0 0 -20e-12 20e-12 200e-12 -200e-12}
    # the free pfd has a latch state for each output, so every deck starts from the
    # held ramp, whose outputs are both low as in the leak deck's own idle state
    write_ramp ramp_held
    set held [run_ramp ramp_held]
    write_deck pump_bracket $offsets {2 3 4 5} [dict create fast $normal hold $hold_release supply 1 nodesets $held]
    set bracket [run_deck pump_bracket [concat q2 q3 q4 q5 i_pfd i_pump $stress]]
    set points [list [list -20e-12 [dict get $bracket q2]] [list 20e-12 [dict get $bracket q3]]]
    set guess [pump::zero_offset $points]

    # refine at the first estimate, then fast mode
    set edge [expr {$first + 4 * $period - 1.0e-9}]
    set fast [list 0 0 [format %.4g $edge] 0 [format %.4g [expr {$edge + 0.1e-9}]] "{vdd}"]
    set offsets [list 0 0 $guess 0 0 200e-12 -200e-12]
    write_deck pump_refine $offsets {2 5 6} [dict create fast $fast hold $hold_release supply 1 nodesets $held]
    set refine [run_deck pump_refine [concat q2 q5 q6 $stress]]
    lappend points [list $guess [dict get $refine q2]]
    set offset [pump::zero_offset $points]

    # offset and idle drift with the control at one end of its range; the clocks
    # stop after three cycles, so the pfd stays idle in the leak window
    set ic "v(vctl_p)=1.4 v(vctl_n)=1.0"
    foreach side {p n} value {1.4 1.0} {
        foreach node {mid c1} { append ic " v(xdut.xfilter.${node}_$side)=$value" }
    }
    set leak_from [expr {$first + 3 * $period + 0.8e-9}]
    set leak_to [expr {$leak_from + 3 * $period}]
    write_deck pump_leak {0 0 0} {2} [dict create fast $normal hold {0 0} supply 1 ic $ic cycles 7 \
        leak [list $leak_from $leak_to] nodesets $held]
    set leak [run_deck pump_leak [concat q2 qleak $stress]]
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
puts [format "icp_up_ua = %.3f" [expr {$icp_up * 1e6}]]
puts [format "icp_dn_ua = %.3f" [expr {$icp_dn * 1e6}]]
puts [format "icp_fast_ua = %.3f" [expr {$icp_fast * 1e6}]]
puts [format "leak_pct = %.4f" $leak_pct]
puts [format "iavdd_pfd_ma = %.4f" [expr {-[dict get $bracket i_pfd] * 1e3}]]
puts [format "iavdd_pump_ma = %.4f" [expr {-[dict get $bracket i_pump] * 1e3}]]
foreach figure $stress {
    puts [format "%s = %.4f" $figure [worst $figure [list $bracket $refine $leak]]]
}
