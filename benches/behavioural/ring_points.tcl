namespace eval ring_points {}

# one input of the selector, divider, driver or div16, as the ring bench loads it
proc ring_points::input_load {net index} {
    return [list "xqload_${net}_$index vload $net efload_${net}_$index 0 npn13G2 Nx=1" \
        "rload_${net}_$index efload_${net}_$index 0 5k" "xcload_${net}_$index $net 0 cparasitic C=20f"]
}

# pwl points holding each value for one slot, with 50 ps steps between them
proc ring_points::steps {values slot} {
    set points [list 0 [lindex $values 0]]
    set start 0.0
    foreach value $values {
        if {$start > 0} { lappend points [expr {$start + 50e-12}] $value }
        set start [expr {$start + $slot}]
        lappend points $start $value
    }
    return [join $points]
}

# The ring alone with its phase and tap buffers and the ring bench's loads,
# stepped through a list of band and differential control pairs, a slot each.
proc ring_points::deck {name settings pairs slot} {
    set root [dict get $settings root]
    set vdd [dict get $settings vdd]
    set lines [list "* ring alone, stepped band and control: $name" \
        ".include [dict get $settings header]" ".include [dict get $settings netlist]" \
        ".include [file join $root spice ring.spice]"]
    lappend lines {vavdd avdd 0 {vdd}} {vload vload 0 {vdd}}
    lappend lines "vbg vbg 0 1.04" "xrbg vbg bg_sense 0 rppd w=1e-6 l=80.7e-6 m=1 b=0" "vbg_sense bg_sense 0 0" \
        "fib vload ib vbg_sense 1"
    set positive {}
    set negative {}
    foreach pair $pairs {
        lassign $pair band differential
        lappend positive [expr {1.2 + $differential / 2.0}]
        lappend negative [expr {1.2 - $differential / 2.0}]
    }
    lappend lines "vcp ctl_p 0 pwl([steps $positive $slot])" "vcn ctl_n 0 pwl([steps $negative $slot])" \
        "rcp ctl_p vctl_p 6k" "rcn ctl_n vctl_n 6k"
    for {set bit 0} {$bit < 3} {incr bit} {
        set levels [lmap pair $pairs { expr {([lindex $pair 0] >> $bit) & 1 ? $vdd : 0} }]
        lappend lines "vband$bit band$bit 0 pwl([steps $levels $slot])"
    }
    lappend lines "xring avdd 0 ib vctl_p vctl_n band0 band1 band2 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n ring"
    foreach net {ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n} {
        foreach index {1 2} { lappend lines {*}[input_load $net $index] }
    }
    foreach net {tap0_p tap0_n} {
        foreach index {1 2 3} { lappend lines {*}[input_load $net $index] }
    }
    set stop [expr {$slot * [llength $pairs]}]
    lappend lines ".ic v(xring.r0_p)=[expr {$vdd - 0.14}] v(xring.r0_n)=[expr {$vdd - 0.18}]" \
        ".option method=trap klu" ".save v(tap0_p) v(tap0_n)" ".control" "tran 1p $stop 0 [dict get $settings step_s]" \
        "rusage time" "wrdata $name.txt v(tap0_p)-v(tap0_n)" ".endc" ".end"
    return [join $lines \n]\n
}

# frequency over the last half of every slot; returns the points and the CPU time
proc ring_points::run {name settings pairs slot} {
    set folder [dict get $settings folder]
    settle::write_file $folder/$name.sp [deck $name $settings $pairs $slot]
    set cpu [settle::run_deck $settings $name]
    set wave [measure::read_wrdata $folder/$name.txt {tap0}]
    set edges [measure::crossings [dict get $wave time] [dict get $wave tap0] 0.0 rise]
    set points {}
    set start 0.0
    foreach pair $pairs {
        lappend points [list {*}$pair [measure::frequency $edges [expr {$start + $slot / 2}] [expr {$start + $slot}]]]
        set start [expr {$start + $slot}]
    }
    return [dict create points $points cpu_s $cpu]
}

# band whose centre is nearest the target on a log scale, then its tuning
# at the given controls
proc ring_points::tuning {settings target controls} {
    set centres [run ring_centres $settings [lmap band {0 1 2 3 4 5 6 7} { list $band 0.0 }] 6e-9]
    set best ""
    foreach point [dict get $centres points] {
        lassign $point band - frequency
        set distance [expr {abs(log($frequency / $target))}]
        if {$best eq "" || $distance < $nearest} {
            set best $band
            set nearest $distance
        }
    }
    set curve [run ring_tuning $settings [lmap control $controls { list $best $control }] 8e-9]
    set pairs [lmap point [dict get $curve points] { lrange $point 1 2 }]
    return [dict create band $best centres [dict get $centres points] tuning $pairs \
        cpu_s [expr {[dict get $centres cpu_s] + [dict get $curve cpu_s]}]]
}
