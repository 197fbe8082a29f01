namespace eval feedback {}

# ports and instance lines of the top level, read from its subcircuit
proc feedback::top_level {root} {
    set file [open [file join $root spice serfrac.spice]]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text " " text
    if {![regexp {(?n)^\.subckt\s+serfrac\s+(.*)$\n((?:.*\n)*?)\.ends} $text -> ports body]} {
        error "top_level: no serfrac subcircuit in spice/serfrac.spice"
    }
    set instances [dict create]
    foreach line [split $body \n] {
        if {[regexp {^(x\S+)\s} $line -> instance]} { dict set instances $instance $line }
    }
    return [dict create ports [regexp -all -inline {\S+} $ports] instances $instances]
}

# Every instance of the top level but the pump and filter, which give way to
# the preset control through resistors, and the reference divider, which has
# no part in the feedback path
proc feedback::path_lines {top} {
    set lines {}
    dict for {instance line} [dict get $top instances] {
        if {$instance in {xpump xrefdiv}} { continue }
        lappend lines [regsub -all {\mvss\M} $line 0]
    }
    foreach instance {xring xdivider xselector xaccumulator xpfd} {
        if {![dict exists [dict get $top instances] $instance]} {
            error "feedback deck: the top level has no $instance"
        }
    }
    return $lines
}

# Every top-level input that the kept instances use gets a source. An input
# that this deck does not know stops it, because it would leave the path in
# some other state than the loop's.
proc feedback::port_lines {ports inputs used} {
    set lines {}
    foreach port $ports {
        if {$port in {avdd dvdd vss ref_in clk_p clk_n clk_logic ring_div16} || $port ni $used} { continue }
        if {![dict exists $inputs $port]} {
            error "feedback deck: top-level input '$port' has no source"
        }
        lappend lines "v$port $port 0 [dict get $inputs $port]"
    }
    return $lines
}

# hold high keeps the PFD in reset, where it still loads fb; run is released
# at `release` with the word set before it
proc feedback::deck_text {name settings options} {
    set root [dict get $settings root]
    set dvdd [dict get $settings dvdd]
    set word [dict get $settings word]
    set band [dict get $settings band]
    set release [dict get $options release]
    set lines [list "* serfrac feedback path delay: $name" \
        ".include [dict get $settings header]" ".include [dict get $settings netlist]"]
    foreach file [lsort [glob -directory [file join $root spice] *.spice]] {
        if {[file tail $file] ne "serfrac.spice"} { lappend lines ".include $file" }
    }
    lappend lines {vavdd avdd 0 {vdd}} [dvdd_line $settings $options]
    set top [top_level $root]
    set path [path_lines $top]
    lappend lines {*}$path

    set k [expr {$word % 8}]
    set inputs [dict create hold $dvdd fast 0 bias_en $dvdd reset_n $dvdd load 0 \
        n5 [expr {$word == 40 ? $dvdd : 0}]]
    foreach bit {0 1 2} {
        dict set inputs band$bit [expr {($band >> $bit) & 1 ? $dvdd : 0}]
        dict set inputs k$bit [expr {($k >> $bit) & 1 ? $dvdd : 0}]
    }
    if {$release eq "never"} {
        dict set inputs run 0
    } else {
        dict set inputs run "pwl(0 0 $release 0 [expr {$release + 50e-12}] $dvdd)"
    }
    lappend lines {*}[port_lines [dict get $top ports] $inputs [regexp -all -inline {\S+} [join $path]]]
    lappend lines "vref ref_source 0 0" "rref ref_source ref_in 50"

    # preset control through the ring bench's 6 kohm, the loop bench's port
    # loads, and the pump's bias output into a diode load like its own
    set preset [dict get $settings preset_v]
    lappend lines "vcp ctl_p 0 [expr {1.2 + $preset / 2.0}]" "vcn ctl_n 0 [expr {1.2 - $preset / 2.0}]" \
        "rcp ctl_p vctl_p 6k" "rcn ctl_n vctl_n 6k"
    set nets [regexp -all -inline {\S+} [join $path]]
    foreach {port load} {clk_p 150f clk_n 150f ring_div16 10f} {
        if {$port in $nets} { lappend lines "c$port $port 0 $load" }
    }
    if {"ib_pump" in $nets} { lappend lines "xload_ib_pump ib_pump 0 cml_bias" }
    lappend lines {*}[dict get $options body] ".end"
    return [join $lines \n]\n
}

# dvdd is held in the supply sweep, or follows avdd up to its own value
proc feedback::dvdd_line {settings options} {
    set dvdd [dict get $settings dvdd]
    if {[dict exists $options follows] && [dict get $options follows]} {
        return "edvdd dvdd 0 avdd 0 [expr {$dvdd / [dict get $settings vdd]}]"
    }
    return "vdvdd dvdd 0 $dvdd"
}

# .ic of every node at the sweep's last point but those that sources drive,
# and a kick on one ring node, which starts the oscillator from its balanced
# point
proc feedback::start_lines {point driven} {
    set lines {}
    dict for {vector value} $point {
        if {![regexp {^v\(([^#()]+)\)$} $vector -> node] || $node in $driven} { continue }
        if {$node eq "xring.r0_p"} { set value [expr {$value + 0.02}] }
        lappend lines ".ic v($node)=$value"
    }
    if {![llength $lines]} {
        error "feedback start: the sweep holds no node of the blocks"
    }
    return $lines
}

# Supply sweep from 0.5 V, because at the fast corner (-40 C) no operating
# point is found at avdd = 0, and the feedback run from its end; returns
# their CPU time.
proc feedback::start_and_run {settings run_deck release stop step follows} {
    set folder [dict get $settings folder]
    set sweep feedback_sweep
    set body [list ".option method=trap sparse" ".control" "dc vavdd 0.5 [dict get $settings vdd] [measure::sweep_step [dict get $settings vdd]]" "rusage time" "write $sweep.raw" ".endc"]
    write_file $folder/$sweep.sp [deck_text $sweep $settings [dict create release never sweep 1 follows $follows body $body]]
    set cpu [{*}$run_deck $sweep]
    set point [measure::raw_last_point $folder/$sweep.raw]
    file delete $folder/$sweep.raw
    if {![dict exists $point v(avdd)] || abs([dict get $point v(avdd)] - [dict get $settings vdd]) > 1e-6} {
        error "feedback_delay: the sweep did not reach avdd = [dict get $settings vdd] V"
    }

    set name feedback_run
    set vectors {v(tap0_p)-v(tap0_n) v(fb_p)-v(fb_n) v(fb_p) v(p0_p)-v(p0_n) v(p1_p)-v(p1_n) v(p2_p)-v(p2_n)}
    set driven {v-sweep avdd dvdd ref_source ref_in ctl_p ctl_n band0 band1 band2 k0 k1 k2 n5 hold fast run bias_en reset_n load}
    set body [concat [start_lines $point $driven] [list ".option method=gear klu noopiter" \
        ".save v(tap0_p) v(tap0_n) v(fb_p) v(fb_n) v(p0_p) v(p0_n) v(p1_p) v(p1_n) v(p2_p) v(p2_n)" ".control" "tran 1p $stop 0 $step" \
        "rusage time" "wrdata $name.txt [join $vectors]" ".endc"]]
    write_file $folder/$name.sp [deck_text $name $settings [dict create release $release body $body]]
    return [expr {$cpu + [{*}$run_deck $name]}]
}

# Fits the delay from tap0 to fb at each pointer value, and the levels and
# 20 to 80% edge of fb at the PFD input, from a run of the transistor feedback
# path clocked by the transistor ring.
proc feedback::fit {settings run_deck} {
    set folder [dict get $settings folder]
    set word [dict get $settings word]
    set fref 312.5e6
    set tref [expr {1.0 / $fref}]
    set release 4e-9
    set stop [expr {$release + 9.5 * $tref}]
    # a hundredth of the ring period, the step that runs of the whole IP
    # need: at a fiftieth this run stopped at typical with NaN in an npn13G2
    # about 2 ns after the release (Closed loop: runs stopped with NaN after
    # the release of run)
    set step [expr {1.0 / (100 * $word * $fref / 8)}]

    # With dvdd following avdd the sweep stalled near 1.12 V at fast, so the
    # start holds dvdd first, and a start with dvdd held that fails is made
    # once more with dvdd following (Closed loop: supply sweeps at slow and
    # fast).
    set name feedback_run
    if {[catch {start_and_run $settings $run_deck $release $stop $step 0} cpu]} {
        set held $cpu
        if {[catch {start_and_run $settings $run_deck $release $stop $step 1} cpu]} {
            error "feedback fit: with dvdd held: $held; with dvdd following avdd: $cpu"
        }
    }

    set wave [measure::read_wrdata $folder/$name.txt {tap0 fb fb_p p0 p1 p2}]
    set time [dict get $wave time]
    set tap0 [measure::crossings $time [dict get $wave tap0] 0.0 rise]
    set rises {}
    foreach edge [measure::crossings $time [dict get $wave fb] 0.0 rise] {
        if {$edge > $release && $edge < [lindex $tap0 end]} { lappend rises $edge }
    }
    set falls {}
    foreach edge [measure::crossings $time [dict get $wave fb] 0.0 fall] {
        if {$edge > $release} { lappend falls $edge }
    }
    if {[llength $rises] < 8} {
        error "feedback fit: [llength $rises] feedback edges after the release, eight needed"
    }
    set late [lmap edge $tap0 { expr {$edge > $release ? $edge : [continue]} }]
    if {[llength $late] < 2} {
        error "feedback fit: [llength $late] tap0 edges after the release, two needed"
    }
    set period [expr {([lindex $late end] - [lindex $late 0]) / ([llength $late] - 1)}]
    set bits [list [dict get $wave p0] [dict get $wave p1] [dict get $wave p2]]
    set pointers [settle::pointers_at $time $bits $rises $period]
    set delays [settle::delay_fit [settle::pointer_delays $tap0 $rises $pointers]]
    set levels [settle::pulse_levels $time [dict get $wave fb_p] $rises $falls]
    set swing [expr {[dict get $levels high] - [dict get $levels low]}]
    set edge [settle::edge_time $time [dict get $wave fb] [lrange $rises 1 end] [expr {-0.6 * $swing}] [expr {0.6 * $swing}]]
    return [dict merge $delays $levels [dict create edge_s $edge cpu_s $cpu]]
}

proc feedback::write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}
