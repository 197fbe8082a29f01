# Decks, presets and waveform reading of the loop bench. The caller sets root,
# folder, blocks, dvdd, tref and ngspice.

# Every run starts from the dc operating point with run low. Initial
# conditions stand only on the filter capacitors (the preset control) and on
# one ring node, whose offset starts the oscillator from its balanced point.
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
        lappend lines "vband$bit band$bit 0 [expr {($band >> $bit) & 1 ? $dvdd : 0}]"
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
    if {[dict exists $options common]} {
        set common [dict get $options common]
        set differential [dict get $options differential]
        set ic ".ic"
        foreach side {p n} value [list [expr {$common + $differential / 2.0}] [expr {$common - $differential / 2.0}]] {
            append ic " v(xdut.vctl_$side)=$value v(xdut.xpump.xfilter.c1_$side)=$value v(xdut.xpump.xfilter.mid_$side)=$value"
        }
        append ic " v(xdut.xring.r0_p)=[expr {[dict get $options ring] + 0.02}]"
        lappend lines $ic
    }

    # The sparse solver reaches the operating point of a larger part of the
    # IP than KLU does, at about 1.4 times KLU's CPU time in transient.
    lappend lines ".option method=trap sparse"
    lappend lines {*}[dict get $options body]
    lappend lines ".end"
    return [join $lines \n]\n
}

# pwl points of the reference source: one early pulse while run is low, which
# times the reference path, then a train from the first edge to the stop
proc reference_points {options} {
    global dvdd tref
    set edge 50e-12
    set high [expr {$tref / 2 - $edge}]
    set points {0 0}
    set pulses {}
    if {[dict exists $options early]} { lappend pulses [dict get $options early] }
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

proc write_deck {name options} {
    global folder
    set file [open $folder/$name.sp w]
    puts -nonewline $file [deck_text $name $options]
    close $file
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

# vcm, the ring's balanced level and the filter capacitors, from the
# operating point with hold high and no initial condition
proc operating_point {} {
    set name op
    set capacitor @c.xdut.xpump.xfilter
    set body [list ".control" "op" "rusage time" \
        "echo vcm_v = \$&v(xdut.vcm)" \
        "echo ring_v = \$&v(xdut.xring.r0_p)" \
        "echo ring_n_v = \$&v(xdut.xring.r0_n)" \
        "echo c1_f = \$&$capacitor.xc1_p.c1\[capacitance\]" \
        "echo c2_f = \$&$capacitor.xc2_p.c1\[capacitance\]" ".endc"]
    write_deck $name [dict create word 39 band 4 hold 1 release never body $body]
    set cpu [dict get [run_decks $name] $name]
    set file [open $name.log]
    set log [read $file]
    close $file
    set result [dict create cpu $cpu]
    foreach key {vcm_v ring_v ring_n_v c1_f c2_f} {
        if {![regexp "(?m)^$key = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "operating_point: no $key in $name.log"
        }
        dict set result $key $value
    }
    if {abs([dict get $result ring_v] - [dict get $result ring_n_v]) > 0.05} {
        error "operating_point: the ring is not at its balanced point"
    }
    return $result
}

# ring frequency at each band and control, with run low and no reference,
# so that nothing moves the control
proc ring_tuning {points common ring step} {
    set names {}
    foreach point $points {
        lassign $point band differential
        set name ring_b${band}_[tuning_tag $differential]
        set options [dict create word 39 band $band common $common differential $differential ring $ring \
            release never stop 9e-9 step $step]
        dict set options body [transient_body $name $options {v(xdut.tap0_p) v(xdut.tap0_n)} {v(xdut.tap0_p)-v(xdut.tap0_n)}]
        write_deck $name $options
        lappend names $name
    }
    set cpu [run_decks $names]
    set result {}
    foreach point $points name $names {
        set wave [measure::read_wrdata $name.txt {ring}]
        set edges [measure::crossings [dict get $wave time] [dict get $wave ring] 0.0 rise]
        lappend result [list {*}$point [measure::frequency $edges 4e-9 9e-9]]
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
