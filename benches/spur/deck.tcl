namespace eval spur {
    variable here [file dirname [file normalize [info script]]]
    # CPU time of every deck run, failed runs included
    variable spent 0.0
}
if {[namespace which settle::pointer_delays] eq ""} {
    source [file join $spur::here .. loop behavioural_settle.tcl]
}

# The ring with its phase and tap buffers, the divider and the selector, with
# the level shifters that feed them. The accumulator gives way to sources that
# hold the pointer at 0 and the modulus at 4, and the PFD, out_driver, div16
# and the pointer register's clock input are each left as the input load that
# they put on fb, tap0 or w7. Each bias input follows vbg/R in rppd, as in the
# ring bench, in place of the bias block.
proc spur::path_lines {top} {
    set kept {xshift_band0 xshift_band1 xshift_band2 xshift_run xring xdivider xselector}
    set lines {}
    foreach instance $kept {
        if {![dict exists [dict get $top instances] $instance]} {
            error "spur deck: the top level has no $instance"
        }
        lappend lines [regsub -all {\mvss\M} [dict get $top instances $instance] 0]
    }
    return $lines
}

# one follower input and its wire, as the ring and selector benches load a net
proc spur::input_load {net index} {
    return [list "xqload_${net}_$index follow $net efload_${net}_$index 0 npn13G2 Nx=1" \
        "rload_${net}_$index efload_${net}_$index 0 5k" \
        "xcload_${net}_$index $net 0 cparasitic C=20f"]
}

# a CML input held at one state through the selector bench's source resistance
proc spur::cml_level {net high} {
    set positive [expr {$high ? "{vdd}" : "{vdd-0.3}"}]
    set negative [expr {$high ? "{vdd-0.3}" : "{vdd}"}]
    return [list "v${net}_p drive_${net}_p 0 $positive" "v${net}_n drive_${net}_n 0 $negative" \
        "xr${net}_p drive_${net}_p ${net}_p 0 rppd w=1e-6 l=3.6e-6 m=1 b=0" \
        "xr${net}_n drive_${net}_n ${net}_n 0 rppd w=1e-6 l=3.6e-6 m=1 b=0"]
}

# settings: root header netlist dvdd band control release
proc spur::deck_text {name settings body} {
    set root [dict get $settings root]
    set dvdd [dict get $settings dvdd]
    set band [dict get $settings band]
    set lines [list "* serfrac spur: $name" \
        ".include [dict get $settings header]" ".include [dict get $settings netlist]"]
    foreach block {shift ring divider selector} {
        lappend lines ".include [file join $root spice $block.spice]"
    }
    lappend lines {vavdd avdd 0 {vdd}} {vfollow follow 0 {vdd}} "vdvdd dvdd 0 $dvdd"
    set top [feedback::top_level $root]
    set path [path_lines $top]
    lappend lines {*}$path

    set inputs [dict create]
    foreach bit {0 1 2} {
        dict set inputs band$bit [expr {($band >> $bit) & 1 ? $dvdd : 0}]
    }
    set release [dict get $settings release]
    if {$release eq "never"} {
        dict set inputs run 0
    } else {
        dict set inputs run "pwl(0 0 $release 0 [expr {$release + 50e-12}] $dvdd)"
    }
    lappend lines {*}[feedback::port_lines [dict get $top ports] $inputs [regexp -all -inline {\S+} [join $path]]]
    foreach net {m5 p0 p1 p2} { lappend lines {*}[cml_level $net 0] }

    # control through the ring bench's 6 kohm
    set control [dict get $settings control]
    lappend lines "vcp ctl_p 0 [expr {1.2 + $control / 2.0}]" "vcn ctl_n 0 [expr {1.2 - $control / 2.0}]" \
        "rcp ctl_p vctl_p 6k" "rcn ctl_n vctl_n 6k"

    # out_driver and div16 on tap0, the PFD on fb, the pointer register on w7
    foreach net {tap0_p tap0_n} {
        foreach index {1 2} { lappend lines {*}[input_load $net $index] }
    }
    foreach net {fb_p fb_n} { lappend lines {*}[input_load $net 1] }
    foreach net {w7_p w7_n} {
        foreach index {1 2 3} { lappend lines {*}[input_load $net $index] }
    }

    lappend lines {*}[bias_lines {ib_ring ib_div ib_sel}] {*}$body ".end"
    return [join $lines \n]\n
}

# bias inputs, each following vbg/R in rppd as the bias block makes it
proc spur::bias_lines {nets} {
    set lines [list "vbg vbg 0 1.04" "xrbg vbg bg_sense 0 rppd w=1e-6 l=80.7e-6 m=1 b=0" "vbg_sense bg_sense 0 0"]
    foreach net $nets { lappend lines "f$net follow $net vbg_sense 1" }
    return $lines
}

# The ring and its buffers alone, loaded as in the ring bench, with the
# control stepped from the first to the second value at `change` through
# 1 kohm. solver is klu or sparse.
proc spur::tuning_text {name settings controls change stop solver} {
    set root [dict get $settings root]
    set vdd [dict get $settings vdd]
    set band [dict get $settings band]
    lassign $controls first second
    set lines [list "* serfrac spur: $name" ".include [dict get $settings header]" \
        ".include [dict get $settings netlist]" ".include [file join $root spice ring.spice]"]
    lappend lines {vavdd avdd 0 {vdd}} {vfollow follow 0 {vdd}} {*}[bias_lines ib]
    set ramp [expr {$change + 50e-12}]
    foreach side {p n} sign {1 -1} {
        set from [expr {1.2 + $sign * $first / 2.0}]
        set to [expr {1.2 + $sign * $second / 2.0}]
        lappend lines "vc$side ctl_$side 0 pwl(0 $from $change $from $ramp $to)" "rc$side ctl_$side vctl_$side 1k"
    }
    foreach bit {0 1 2} {
        lappend lines "vband$bit band$bit 0 [expr {($band >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    lappend lines "xring avdd 0 ib vctl_p vctl_n band0 band1 band2 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n ring"
    foreach net {ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n} {
        foreach index {1 2} { lappend lines {*}[input_load $net $index] }
    }
    foreach net {tap0_p tap0_n} {
        foreach index {1 2 3} { lappend lines {*}[input_load $net $index] }
    }
    lappend lines ".ic v(xring.r0_p)=[expr {$vdd - 0.14}] v(xring.r0_n)=[expr {$vdd - 0.18}]" \
        ".option method=trap $solver" ".save v(tap0_p) v(tap0_n)" ".control" "tran 1p $stop 0 5e-12" \
        "wrdata $name.txt v(tap0_p)-v(tap0_n)" ".endc" ".end"
    return [join $lines \n]\n
}

# The one-hot decoder and mux of the selector with their bias, each window
# input driven through the selector bench's source resistance. Window i rises
# i/8 of a ring period into each cycle and stays high for one period, and the
# pointer steps by one `change` periods into the cycle, after window 7 falls,
# so that it holds P in the cycle from start + P cycle. levels holds the
# windows' high and low levels and rise the 0 to 100% time of their edges.
proc spur::mux_text {name settings period cycle change start levels rise} {
    set root [dict get $settings root]
    lassign $levels high low
    set lines [list "* serfrac spur: $name" ".include [dict get $settings header]" ".include [dict get $settings netlist]"]
    lappend lines {vavdd avdd 0 {vdd}} {vfollow follow 0 {vdd}} {*}[bias_lines ib]
    lappend lines "xbias 0 ib selector_bias" "xreference avdd 0 reference selector_reference"
    for {set pointer 0} {$pointer < 8} {incr pointer} {
        set bits {}
        foreach bit {0 1 2} { lappend bits [expr {($pointer >> $bit) & 1 ? "p${bit}_n" : "p${bit}_p"}] }
        lappend lines "xdecode$pointer avdd 0 [join $bits] reference s$pointer selector_decode"
    }
    set windows {}
    for {set i 0} {$i < 8} {incr i} { lappend windows w${i}_p w${i}_n }
    lappend lines "xmux avdd 0 ib [join $windows] s0 s1 s2 s3 s4 s5 s6 s7 fb_p fb_n selector_mux"
    foreach net {fb_p fb_n} { lappend lines {*}[input_load $net 1] }

    # window pulses, opposite on the two sides, from a lead cycle at pointer
    # value 7, so that the cycle of pointer 0 follows one like every other
    set lead [expr {$start - $cycle}]
    if {$lead < 0.2e-9} { error "mux_text: the lead cycle would begin at $lead s" }
    set width [expr {$period - $rise}]
    for {set i 0} {$i < 8} {incr i} {
        set delay [format %.6g [expr {$lead + $i * $period / 8.0}]]
        lappend lines "vw${i}_p drive_w${i}_p 0 pulse($low $high $delay $rise $rise $width $cycle)" \
            "vw${i}_n drive_w${i}_n 0 pulse($high $low $delay $rise $rise $width $cycle)" \
            "xrw${i}_p drive_w${i}_p w${i}_p 0 rppd w=1e-6 l=3.6e-6 m=1 b=0" \
            "xrw${i}_n drive_w${i}_n w${i}_n 0 rppd w=1e-6 l=3.6e-6 m=1 b=0"
    }

    # pointer bits, CML levels with 40 ps edges
    foreach bit {0 1 2} {
        set previous 1
        set points [list 0 1]
        for {set pointer 0} {$pointer < 8} {incr pointer} {
            set value [expr {($pointer >> $bit) & 1}]
            if {$value == $previous} { continue }
            set edge [expr {$lead + $pointer * $cycle + $change * $period}]
            lappend points [format %.6g $edge] $previous [format %.6g [expr {$edge + 40e-12}]] $value
            set previous $value
        }
        foreach side {p n} {
            set shape {}
            foreach {time value} $points {
                set on [expr {$side eq "p" ? $value : !$value}]
                lappend shape $time [expr {$on ? "{vdd}" : "{vdd-0.3}"}]
            }
            lappend lines "vp${bit}_$side drive_p${bit}_$side 0 pwl([join $shape])" \
                "xrp${bit}_$side drive_p${bit}_$side p${bit}_$side 0 rppd w=1e-6 l=3.6e-6 m=1 b=0"
        }
    }
    set stop [format %.6g [expr {$start + 8 * $cycle}]]
    set vectors {v(fb_p)-v(fb_n)}
    for {set i 0} {$i < 8} {incr i} { lappend vectors v(w${i}_p)-v(w${i}_n) }
    lappend lines ".option method=trap klu" ".control" "tran 1p $stop 0 [format %.6g [expr {$period / 70}]]" \
        "wrdata $name.txt [join $vectors]" ".endc" ".end"
    return [join $lines \n]\n
}

# The pump, cmfb and filter with the control held at vcm, so that the
# differential current into the two control sources gives the pump current,
# with UP asserted and then DN. A second filter with its common-mode sources
# off takes a small signal on each control line, at 1 kHz and 1 GHz, for R,
# C1 and C2.
proc spur::pump_text {name settings} {
    set root [dict get $settings root]
    set vdd [dict get $settings vdd]
    set high $vdd
    set low [expr {$vdd - 0.3}]
    set lines [list "* serfrac spur: $name" ".include [dict get $settings header]" \
        ".include [dict get $settings netlist]" ".include [file join $root spice pump_filter.spice]"]
    lappend lines {vavdd avdd 0 {vdd}} "ipump avdd ib 50u" "vcm vcm_source 0 1.2" "rcm vcm_source vcm 200"
    foreach {net level} [list up_p $high up_n $low dn_p $low dn_n $high] {
        lappend lines "v$net drive_$net 0 $level" "xr$net drive_$net $net 0 rppd w=1e-6 l=3.6e-6 m=1 b=0"
    }
    lappend lines "vfast fast 0 0" "vhold hold 0 0" "vsp vctl_p 0 1.2" "vsn vctl_n 0 1.2"
    lappend lines "xdut avdd 0 ib vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n pump_filter"
    lappend lines "vap ac_p 0 1.2 ac 1" "van ac_n 0 1.2 ac 1" "vcmg cmg 0 {vdd}" "vcmn cmn 0 0" \
        "xfilter avdd 0 vcm fast hold ac_p ac_n cmn cmg loop_filter"
    lappend lines ".option method=trap" ".control" "op" \
        "let pump_up_a = i(vsp) - i(vsn)" "echo \"pump_up_a = \$&pump_up_a\"" \
        "alter @vup_p\[dc\] = $low" "alter @vup_n\[dc\] = $high" "alter @vdn_p\[dc\] = $high" "alter @vdn_n\[dc\] = $low" \
        "op" "let pump_dn_a = i(vsp) - i(vsn)" "echo \"pump_dn_a = \$&pump_dn_a\""
    foreach frequency {1e3 1e9} tag {low high} {
        lappend lines "ac lin 1 $frequency $frequency"
        foreach side {p n} {
            foreach part {real imag} short {re im} {
                lappend lines "let y_${side}_${tag}_$short = ${part}(-i(va$side))" \
                    "echo \"y_${side}_${tag}_$short = \$&y_${side}_${tag}_$short\""
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc spur::write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Runs a deck on Debian's ngspice and returns the CPU time of ngspice, which
# the shell's times gives for its children, and adds it to spent. A deck
# stopped by a time step too small runs once more at a shorter step.
proc spur::run_deck {ngspice folder name} {
    variable spent
    set here [pwd]
    cd $folder
    set command "$ngspice -b $name.sp > $name.log 2>&1; status=\$?; times; exit \$status"
    set status [catch {exec bash -c $command} output]
    set cpu [child_cpu $output]
    if {[measure::retry_deck $name.sp $name.log]} {
        set status [catch {exec bash -c $command} output]
        set cpu [expr {$cpu + [child_cpu $output]}]
    }
    set spent [expr {$spent + $cpu}]
    set file [open $name.log]
    set log [read $file]
    close $file
    cd $here
    if {$status} {
        error "ngspice failed on $name (see $folder/$name.log)"
    }
    foreach pattern {{(?m)^\s*Error\y} {Timestep too small} {simulation\(s\) aborted} {(?m)^Fatal} {no convergence}} {
        if {[regexp -nocase $pattern $log]} {
            error "ngspice reported a fault in $name (see $folder/$name.log)"
        }
    }
    return $cpu
}

# children's user and system time from the second line of the shell's times
proc spur::child_cpu {output} {
    set pattern {(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s}
    set lines [lmap line [split $output \n] { expr {[regexp "^$pattern\$" $line] ? $line : [continue]} }]
    if {[llength $lines] < 2 || ![regexp "^$pattern\$" [lindex $lines end] -> user_m user_s system_m system_s]} {
        error "child_cpu: no CPU time in '$output'"
    }
    return [expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}]
}

# The sample's seed must reach every deck: the header must draw mismatch
# (the kit's mismatch sections) with exactly that seed, since a run without
# mismatch would read as a spur-free part.
proc spur::check_sample {header seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "check_sample: no mismatch seed ('$seed'); the spur bench runs only as a mismatch sample"
    }
    if {![regexp -line "^\\.option seed=${seed}(\\s|\$)" $header]} {
        error "check_sample: the header does not set seed $seed"
    }
    foreach library {MOSlv MOShv RES CAP HBT} {
        if {![regexp -line "^\\.lib \\S*corner$library\\.lib \\S+_mismatch\\s*\$" $header]} {
            error "check_sample: the header draws no $library mismatch"
        }
    }
}

# figures that a deck echoes as name = value
proc spur::log_values {text names} {
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            error "log_values: no value of $name"
        }
        dict set result $name $value
    }
    return $result
}

# control at which the line through two tuning points reaches the target,
# and its slope in Hz a volt
proc spur::lock_control {points target limit} {
    lassign $points first second
    lassign $first c1 f1
    lassign $second c2 f2
    if {$c2 == $c1} { error "lock_control: both points at $c1 V" }
    set slope [expr {($f2 - $f1) / ($c2 - $c1)}]
    if {$slope <= 0} {
        error "lock_control: the frequency does not rise with the control"
    }
    set control [expr {$c1 + ($target - $f1) / $slope}]
    if {abs($control) > $limit} {
        error "lock_control: [format %.4g $target] Hz needs [format %.3f $control] V, beyond $limit V"
    }
    return [list $control $slope]
}

proc spur::first_after {edges time} {
    foreach edge $edges {
        if {$edge > $time} { return $edge }
    }
    error "first_after: no edge after $time s"
}

proc spur::last_before {edges time} {
    set found ""
    foreach edge $edges {
        if {$edge < $time} { set found $edge }
    }
    if {$found eq ""} { error "last_before: no edge before $time s" }
    return $found
}

# Delay of each window's first rising edge after the release from its phase:
# from the last tap0 edge before it, less i/8 of a ring period, brought within
# half a period of zero. With mismatch a window can lead its phase by a few
# ps, so the delay may be negative, but beyond an eighth of a period either
# way the edge is another phase's and fails.
proc spur::window_delays {tap0 windows release} {
    if {[llength $windows] != 8} {
        error "window_delays: [llength $windows] windows, eight needed"
    }
    set delays {}
    set window 0
    foreach rises $windows {
        set edge [first_after $rises $release]
        set index [expr {[llength [lmap time $tap0 { expr {$time <= $edge ? 1 : [continue]} }]] - 1}]
        if {$index < 1 || $index >= [llength $tap0] - 1} {
            error "window_delays: window $window at $edge s has no tap0 period on either side"
        }
        set period [expr {([lindex $tap0 [expr {$index + 1}]] - [lindex $tap0 [expr {$index - 1}]]) / 2.0}]
        set delay [expr {$edge - [lindex $tap0 $index] - $window * $period / 8.0}]
        set delay [expr {$delay - $period * round($delay / $period)}]
        if {abs($delay) >= $period / 8} {
            error "window_delays: window $window comes [format %.1f [expr {$delay * 1e12}]] ps from its phase, an eighth of the period or more"
        }
        lappend delays $delay
        incr window
    }
    return $delays
}

# Delay from window P to fb in cycle P of the mux deck, where window P is
# the selected one; each must lie within a quarter of the ring period.
proc spur::mux_delays {windows fb start cycle period} {
    if {[llength $windows] != 8} {
        error "mux_delays: [llength $windows] windows, eight needed"
    }
    set delays {}
    for {set pointer 0} {$pointer < 8} {incr pointer} {
        set from [expr {$start + $pointer * $cycle}]
        set window [first_after [lindex $windows $pointer] [expr {$from - $period / 8}]]
        if {$window > $from + $period} {
            error "mux_delays: window $pointer does not rise in cycle $pointer"
        }
        set edge [first_after $fb $window]
        set delay [expr {$edge - $window}]
        if {$delay >= $period / 4} {
            error "mux_delays: fb follows window $pointer after [format %.1f [expr {$delay * 1e12}]] ps, beyond a quarter period"
        }
        lappend delays $delay
    }
    return $delays
}

proc spur::mean {values} {
    if {![llength $values]} { error "mean: no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc spur::rms {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / [llength $values])}]
}

# Pump current per side from the differential current into the control
# sources with UP and with DN asserted, each of which moves both sides.
proc spur::pump_current {up down} {
    if {$up <= 0 || $down >= 0} {
        error "pump_current: UP gives $up A and DN $down A, of the wrong sign"
    }
    return [expr {($up - $down) / 4.0}]
}

# R, C1 and C2 of one filter side from its admittance at a low frequency,
# where C1 + C2 is seen, and at a high one, where C1 is a short
proc spur::filter_values {low high} {
    lassign $low low_frequency low_imaginary
    lassign $high high_frequency high_real high_imaginary
    if {$high_real <= 0 || $high_imaginary <= 0 || $low_imaginary <= 0} {
        error "filter_values: an admittance is not that of an RC filter"
    }
    set c2 [expr {$high_imaginary / (2 * acos(-1) * $high_frequency)}]
    set c1 [expr {$low_imaginary / (2 * acos(-1) * $low_frequency) - $c2}]
    if {$c1 <= 0} { error "filter_values: C1 comes out at $c1 F" }
    return [dict create r [expr {1.0 / $high_real}] c1 $c1 c2 $c2]
}

# .ic of every node at the sweep's last point but those that sources drive,
# the HBTs' substrate nodes and the resistors' thermal nodes (each held node
# costs a search over the circuit in every Newton iteration of the operating
# point), and a kick on one ring node, which starts the oscillator
proc spur::start_lines {point driven} {
    set lines {}
    dict for {vector value} $point {
        if {![regexp {^v\(([^#()]+)\)$} $vector -> node] || $node in $driven} { continue }
        set device [string range $node 0 [string last . $node]-1]
        set leaf [string range $node [string last . $node]+1 end]
        if {$leaf eq "s1" && [dict exists $point v(q.$device.qnpn13g2#collci)]} { continue }
        if {$leaf eq "dt" && [dict exists $point v(n.$device.nr1#i1)]} { continue }
        if {$node eq "xring.r0_p"} { set value [expr {$value + 0.02}] }
        lappend lines ".ic v($node)=$value"
    }
    if {![llength $lines]} {
        error "start_lines: the sweep holds no node"
    }
    return $lines
}
