# Decks, presets and waveform reading of the loop bench. The caller sets root,
# folder, blocks, dvdd, tref and ngspice.

# Every run starts from the dc state with run low, with the preset control on
# the filter capacitors and an offset on one ring node, which starts the
# oscillator from its balanced point. ngspice finds no operating point of the
# whole IP from its own first guess, nor reliably from nodesets of the exact
# solution, so a dc sweep of avdd from 0 V with the run's inputs reaches the
# dc state first. While ngspice solves the run's operating point, every other
# node of the IP is held by .ic at the sweep's last point, latches included,
# which is a start that the design review does not yet accept. A sweep deck
# leaves out the initial conditions, which a dc sweep would ignore.
proc deck_text {name options} {
    global root env blocks dvdd tref
    set lines [list "* serfrac loop: $name" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach block $blocks { lappend lines ".include $root/spice/$block.spice" }
    lappend lines {vavdd avdd 0 {vdd}} {vdvdd dvdd 0 {dvdd}}
    lappend lines "xdut avdd dvdd 0 ref_in reset_n clk_p clk_n clk_logic ring_div16 band0 band1 band2 k0 k1 k2 n5 hold fast run bias_en serfrac"

    # loads at the ports
    lappend lines "cclk_p clk_p 0 150f" "cclk_n clk_n 0 150f" "cclk_logic clk_logic 0 10f" "cring_div16 ring_div16 0 10f"

    # logic inputs, held as the logic holds them in the run
    set word [dict get $options word]
    set band [dict get $options band]
    set k [expr {$word % 8}]
    foreach bit {0 1 2} {
        lappend lines "vband$bit band$bit 0 [band_source $options $bit]"
        lappend lines "vk$bit k$bit 0 [expr {($k >> $bit) & 1 ? $dvdd : 0}]"
    }
    set hold [expr {[dict exists $options hold] && [dict get $options hold] ? $dvdd : 0}]
    lappend lines "vn5 n5 0 [expr {$word == 40 ? $dvdd : 0}]" "vhold hold 0 $hold" "vfast fast 0 0"
    lappend lines "vbias_en bias_en 0 $dvdd" "vreset_n reset_n 0 $dvdd"
    set release [dict get $options release]
    if {$release eq "never"} {
        lappend lines "vrun run 0 0"
    } else {
        lappend lines "vrun run 0 pwl(0 0 $release 0 [expr {$release + 50e-12}] $dvdd)"
    }
    lappend lines "vref ref_source 0 pwl([reference_points $options])" "rref ref_source ref_in 50"

    # preset control and the ring's start
    set sweep [expr {[dict exists $options sweep] && [dict get $options sweep]}]
    set conditions [preset_conditions $options]
    if {!$sweep && [dict size $conditions]} {
        set ic ".ic"
        dict for {node value} $conditions { append ic " v($node)=$value" }
        lappend lines $ic
    }

    # The sweep converges with the sparse solver. KLU reaches the held
    # operating point in about half the sparse solver's time, and runs the
    # transient in about 0.7 times its CPU time. Plain Newton iteration never
    # reaches it, so noopiter goes straight to gmin stepping.
    if {$sweep} {
        lappend lines ".option method=trap sparse"
    } else {
        lappend lines ".include [start_file $name]" ".option method=gear klu noopiter"
    }
    lappend lines {*}[dict get $options body]
    lappend lines ".end"
    return [join $lines \n]\n
}

# one band bit, held, or stepped through a list of bands one slot each
proc band_source {options bit} {
    global dvdd
    set band [dict get $options band]
    if {![dict exists $options slot]} {
        return [expr {($band >> $bit) & 1 ? $dvdd : 0}]
    }
    set slot [dict get $options slot]
    set points {}
    set start 0.0
    foreach value $band {
        set level [expr {($value >> $bit) & 1 ? $dvdd : 0}]
        if {$start > 0} { lappend points [expr {$start + 50e-12}] $level }
        lappend points [expr {$start + $slot}] $level
        set start [expr {$start + $slot}]
    }
    return "pwl(0 [expr {([lindex $band 0] >> $bit) & 1 ? $dvdd : 0}] [join $points])"
}

# pwl points of the reference source: one early pulse while run is low, which
# times the reference path, the lead-in pulses, then a train from the first
# edge to the stop
proc reference_points {options} {
    global dvdd tref
    set edge 50e-12
    set high [expr {$tref / 2 - $edge}]
    set points {0 0}
    set pulses {}
    if {[dict exists $options early]} { lappend pulses [dict get $options early] }
    if {[dict exists $options lead_in]} { lappend pulses {*}[dict get $options lead_in] }
    if {[dict exists $options first]} {
        set stop [dict get $options stop]
        for {set start [dict get $options first]} {$start < $stop} {set start [expr {$start + $tref}]} {
            lappend pulses $start
        }
    }
    foreach start $pulses {
        lappend points $start 0 [expr {$start + $edge}] $dvdd [expr {$start + $edge + $high}] $dvdd \
            [expr {$start + 2 * $edge + $high}] 0
    }
    return [join $points]
}

proc transient_body {name options saves vectors} {
    set stop [dict get $options stop]
    set step [dict get $options step]
    return [list ".save [join $saves]" ".control" "tran 1p $stop 0 $step" "rusage time" "wrdata $name.txt [join $vectors]" ".endc"]
}

# the run's deck, and the sweep deck that seeds its operating point
proc write_deck {name options} {
    global folder
    set file [open $folder/$name.sp w]
    puts -nonewline $file [deck_text $name $options]
    close $file
    set sweep [dict merge $options [dict create sweep 1 body [sweep_body ${name}_sweep]]]
    set file [open $folder/${name}_sweep.sp w]
    puts -nonewline $file [deck_text ${name}_sweep $sweep]
    close $file
    set ::held($name) [dict keys [preset_conditions $options]]
}

proc sweep_body {name} {
    global vdd
    return [list ".control" "dc vavdd 0 $vdd 0.01" "rusage time" "write $name.raw" ".endc"]
}

proc start_file {name} {
    return ${name}_start.inc
}

# the run's own initial conditions, node to value: the preset control on
# both sides of the filter and the ring's start
proc preset_conditions {options} {
    if {![dict exists $options common]} { return {} }
    set common [dict get $options common]
    set differential [dict get $options differential]
    set conditions {}
    foreach side {p n} value [list [expr {$common + $differential / 2.0}] [expr {$common - $differential / 2.0}]] {
        foreach node [list xdut.vctl_$side xdut.xpump.xfilter.c1_$side xdut.xpump.xfilter.mid_$side] {
            dict set conditions $node $value
        }
    }
    dict set conditions xdut.xring.r0_p [expr {[dict get $options ring] + 0.02}]
    return $conditions
}

# initial conditions from the sweep's last point on every node of the IP but
# the pump's and the filter's, which the operating point solves around the
# preset, and those that the run sets itself; nodes inside device models take
# none
proc write_start {name} {
    global folder vdd
    set point [measure::raw_last_point $folder/${name}_sweep.raw]
    if {![dict exists $point v(avdd)] || abs([dict get $point v(avdd)] - $vdd) > 1e-6} {
        error "the sweep of $name did not reach avdd = $vdd V"
    }
    set lines {}
    dict for {vector value} $point {
        if {![regexp {^v\((xdut\.[^#()]+)\)$} $vector -> node]} { continue }
        if {$node in $::held($name) || [string match xdut.xpump.* $node]} { continue }
        lappend lines ".ic v($node)=$value"
    }
    if {![llength $lines]} {
        error "the sweep of $name holds no node of the IP"
    }
    set file [open $folder/[start_file $name] w]
    puts $file [join $lines \n]
    close $file
    file delete $folder/${name}_sweep.raw
}

# Sweeps first, then the runs from their held operating points. Returns the
# CPU time of each deck.
proc run_loop_decks {names {width 4}} {
    set sweeps {}
    foreach name $names { lappend sweeps ${name}_sweep }
    set cpu [run_decks $sweeps $width]
    foreach name $names { write_start $name }
    return [dict merge $cpu [run_decks $names $width]]
}

# Runs the named decks, at most `width` at once with one thread each, and
# returns the CPU time of each. Any ngspice error stops the bench.
proc run_decks {names {width 4}} {
    global folder ngspice
    set waiting $names
    set ::running 0
    set ::finished {}
    while {[llength $waiting] || $::running} {
        while {[llength $waiting] && $::running < $width} {
            set name [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set pipe [open "|$ngspice -b $folder/$name.sp 2>@1" r]
            fconfigure $pipe -blocking 0
            set log [open $folder/$name.log w]
            fileevent $pipe readable [list deck_output $pipe $log $name]
            incr ::running
        }
        vwait ::running
    }
    set cpu {}
    foreach {name status} $::finished {
        if {$status ne ""} {
            error "ngspice failed on $name: $status (see $folder/$name.log)"
        }
        dict set cpu $name [check_log $name]
    }
    return $cpu
}

proc deck_output {pipe log name} {
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe} message]} { set status $message }
    close $log
    lappend ::finished $name $status
    incr ::running -1
}

proc check_log {name} {
    global folder
    set file [open $folder/$name.log]
    set log [read $file]
    close $file
    foreach pattern {{(?m)^\s*Error\y} {Timestep too small} {simulation\(s\) aborted} {(?m)^Fatal} {no convergence}} {
        if {[regexp -nocase $pattern $log]} {
            error "ngspice reported a fault in $name (see $folder/$name.log)"
        }
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        error "no analysis time in $name.log"
    }
    return $seconds
}

# vcm, the ring's balanced level, the filter capacitors and the cleared
# outputs, from the dc state with hold high and run low that the sweep reaches
proc operating_point {} {
    global folder
    set name op
    set capacitor @c.xdut.xpump.xfilter
    set body [linsert [sweep_body $name] end-1 \
        "echo c1_f = \$&$capacitor.xc1_p.c1\[capacitance\]" \
        "echo c2_f = \$&$capacitor.xc2_p.c1\[capacitance\]"]
    set file [open $folder/$name.sp w]
    puts -nonewline $file [deck_text $name [dict create word 39 band 4 hold 1 release never sweep 1 body $body]]
    close $file
    set cpu [dict get [run_decks $name] $name]
    set file [open $folder/$name.log]
    set log [read $file]
    close $file
    set result [dict create cpu $cpu]
    foreach key {c1_f c2_f} {
        if {![regexp "(?m)^$key = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "operating_point: no $key in $name.log"
        }
        dict set result $key $value
    }
    set point [measure::raw_last_point $folder/$name.raw]
    foreach {key vector} {vcm_v v(xdut.vcm) ring_v v(xdut.xring.r0_p) ring_n_v v(xdut.xring.r0_n)} {
        if {![dict exists $point $vector]} {
            error "operating_point: no $vector in $name.raw"
        }
        dict set result $key [dict get $point $vector]
    }
    if {abs([dict get $result ring_v] - [dict get $result ring_n_v]) > 0.05} {
        error "operating_point: the ring is not at its balanced point"
    }
    dict set result cleared_v [cleared_swing $point]
    file delete $folder/$name.raw
    return $result
}

# smallest n - p over the cleared outputs of the feedback path, which is
# negative when one of them is not low
proc cleared_swing {point} {
    set smallest ""
    foreach net {tc fb w7 p0 p1 p2 m5} {
        foreach side {p n} {
            if {![dict exists $point v(xdut.${net}_$side)]} {
                error "cleared_swing: no v(xdut.${net}_$side) in the operating point"
            }
        }
        set swing [expr {[dict get $point v(xdut.${net}_n)] - [dict get $point v(xdut.${net}_p)]}]
        if {$smallest eq "" || $swing < $smallest} { set smallest $swing }
    }
    return $smallest
}

# ring frequency at each band and control, with run low and no reference,
# so that nothing moves the control; one run for each control steps through
# its bands, a slot each, and counts the last half of every slot
proc ring_tuning {points common ring step} {
    set slot 10e-9
    set groups [dict create]
    foreach point $points {
        lassign $point band differential
        dict lappend groups $differential $band
    }
    set names {}
    dict for {differential bands} $groups {
        set name ring_[tuning_tag $differential]
        set options [dict create word 39 band $bands slot $slot common $common differential $differential \
            ring $ring release never stop [expr {$slot * [llength $bands]}] step $step]
        dict set options body [transient_body $name $options {v(xdut.tap0_p) v(xdut.tap0_n)} {v(xdut.tap0_p)-v(xdut.tap0_n)}]
        write_deck $name $options
        lappend names $name
    }
    set cpu [run_loop_decks $names]
    set result {}
    foreach name $names differential [dict keys $groups] {
        set wave [measure::read_wrdata $name.txt {ring}]
        set edges [measure::crossings [dict get $wave time] [dict get $wave ring] 0.0 rise]
        set start 0.0
        foreach band [dict get $groups $differential] {
            lappend result [list $band $differential [measure::frequency $edges [expr {$start + $slot / 2}] [expr {$start + $slot}]]]
            set start [expr {$start + $slot}]
        }
    }
    return [dict create points $result cpu [tcl::mathop::+ 0.0 {*}[dict values $cpu]]]
}

proc tuning_tag {differential} {
    set millivolts [expr {round($differential * 1e3)}]
    return [expr {$millivolts < 0 ? "m[expr {-$millivolts}]mv" : "p${millivolts}mv"}]
}

# band whose centre is nearest the target on a log scale
proc nearest_band {points target} {
    set best ""
    foreach point $points {
        lassign $point band differential frequency
        if {$differential != 0} { continue }
        set distance [expr {abs(log($frequency / $target))}]
        if {$best eq "" || $distance < $nearest} {
            set best $band
            set nearest $distance
        }
    }
    if {$best eq ""} {
        error "nearest_band: no band centre among the points"
    }
    return $best
}

# the band's three points, by control
proc band_curve {points band} {
    set curve {}
    foreach point $points {
        if {[lindex $point 0] == $band} { lappend curve [lrange $point 1 2] }
    }
    if {[llength $curve] != 3} {
        error "band_curve: band $band has [llength $curve] points, three needed"
    }
    return [lsort -real -index 0 $curve]
}

# nearest band, and the control by a parabola through its three points
proc choose_preset {points target} {
    set band [nearest_band $points $target]
    return [list $band [solve_parabola [band_curve $points $band] $target]]
}

# control at which the parabola through three points reaches the target
proc solve_parabola {curve target} {
    lassign $curve first second third
    lassign $first x0 y0
    lassign $second x1 y1
    lassign $third x2 y2
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set a [expr {($d12 - $d01) / ($x2 - $x0)}]
    set b [expr {$d01 - $a * ($x0 + $x1)}]
    set c [expr {$y0 - $a * $x0 * $x0 - $b * $x0}]
    if {$d01 <= 0 || $d12 <= 0} {
        error "solve_parabola: the frequency does not rise with the control"
    }
    if {abs($a) < 1e-12 * abs($b)} {
        set root [expr {($target - $c) / $b}]
    } else {
        set discriminant [expr {$b * $b - 4 * $a * ($c - $target)}]
        if {$discriminant < 0} {
            error "solve_parabola: the target is beyond the curve"
        }
        set root [expr {(-$b + sqrt($discriminant)) / (2 * $a)}]
    }
    if {$root < $x0 - 0.2 || $root > $x2 + 0.2} {
        error "solve_parabola: the target needs a control of $root V, beyond the measured range"
    }
    return $root
}

# edges of the output, the feedback and the reference, the control, the
# filter charge and the supply currents
proc loop_saves {} {
    return {v(xdut.tap0_p) v(xdut.tap0_n) v(xdut.fb_p) v(xdut.fb_n) v(xdut.ref_p) v(xdut.ref_n)
        v(xdut.vctl_p) v(xdut.vctl_n) v(xdut.xpump.xfilter.c1_p) v(xdut.xpump.xfilter.c1_n) v(xdut.vcm)
        i(vavdd) i(vdvdd)}
}

proc loop_vectors {} {
    return {v(xdut.tap0_p)-v(xdut.tap0_n) v(xdut.fb_p)-v(xdut.fb_n) v(xdut.ref_p)-v(xdut.ref_n)
        v(xdut.vctl_p) v(xdut.vctl_n) v(xdut.xpump.xfilter.c1_p) v(xdut.xpump.xfilter.c1_n) v(xdut.vcm)
        i(vavdd) i(vdvdd)}
}

proc read_loop {name} {
    set wave [measure::read_wrdata $name.txt {output fb ref vctl_p vctl_n c1_p c1_n vcm iavdd idvdd}]
    set time [dict get $wave time]
    foreach signal {output fb ref} {
        dict set wave $signal [measure::crossings $time [dict get $wave $signal] 0.0 rise]
    }
    return $wave
}

# differential charge on the filter, C1 v(c1) + C2 v(vctl) on each side
proc filter_charge {wave c1 c2} {
    set charge {}
    foreach p1 [dict get $wave c1_p] n1 [dict get $wave c1_n] p2 [dict get $wave vctl_p] n2 [dict get $wave vctl_n] {
        lappend charge [expr {$c1 * ($p1 - $n1) + $c2 * ($p2 - $n2)}]
    }
    return $charge
}

proc negate {values} {
    set result {}
    foreach value $values { lappend result [expr {-$value}] }
    return $result
}

proc edges_after {edges from} {
    set after {}
    foreach edge $edges {
        if {$edge > $from} { lappend after $edge }
    }
    return $after
}
