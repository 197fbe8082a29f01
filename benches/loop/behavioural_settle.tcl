namespace eval settle {
    variable here [file dirname [file normalize [info script]]]
}
if {[namespace which measure::output_lock_ppm] eq ""} {
    source [file join $settle::here .. measure.tcl]
}
source [file join $settle::here .. feedback feedback_delay.tcl]

# least-squares cubic f = a + b x + c x^2 + d x^3 through the ring's tuning
# points; the steering pairs bend the curve both ways, so a parabola misses
# the middle points by about 0.1%
proc settle::fit_tuning {points} {
    if {[llength $points] < 5} {
        error "fit_tuning: [llength $points] tuning points, at least five needed"
    }
    set controls {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "fit_tuning: '$point' is not a control and frequency pair"
        }
        lassign $point x f
        if {![string is double -strict $x] || ![string is double -strict $f] || $x != $x || $f != $f || $f <= 0} {
            error "fit_tuning: '$point' holds no valid control and frequency"
        }
        lappend controls $x
    }
    if {[llength [lsort -real -unique $controls]] < 5} {
        error "fit_tuning: fewer than five distinct controls"
    }

    # normal equations
    set matrix {}
    set vector {}
    for {set row 0} {$row < 4} {incr row} {
        set line {}
        for {set column 0} {$column < 4} {incr column} {
            set sum 0.0
            foreach point $points { set sum [expr {$sum + pow([lindex $point 0], $row + $column)}] }
            lappend line $sum
        }
        lappend matrix $line
        set sum 0.0
        foreach point $points { set sum [expr {$sum + [lindex $point 1] * pow([lindex $point 0], $row)}] }
        lappend vector $sum
    }
    lassign [solve $matrix $vector] a b c d
    set fit [dict create a $a b $b c $c d $d low [tcl::mathfunc::min {*}$controls] high [tcl::mathfunc::max {*}$controls]]

    # the slope must stay positive over the points, checked at both ends and
    # at the slope's own extremum
    set checks [list [dict get $fit low] [dict get $fit high]]
    if {$d != 0} { lappend checks [expr {-$c / (3.0 * $d)}] }
    foreach x $checks {
        if {$x < [dict get $fit low] || $x > [dict get $fit high]} { continue }
        if {[tuning_slope $fit $x] <= 0} {
            error "fit_tuning: the fitted frequency does not rise with the control at $x V"
        }
    }
    set worst 0.0
    foreach point $points {
        lassign $point x f
        set error [expr {abs(1e6 * ([tuning_frequency $fit $x] / $f - 1.0))}]
        if {$error > $worst} { set worst $error }
    }
    if {$worst > 500} {
        error "fit_tuning: a point lies [format %.0f $worst] ppm off the fitted curve"
    }
    dict set fit residual_ppm $worst
    return $fit
}

# Gaussian elimination with partial pivoting
proc settle::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} { set pivot $row }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "solve: singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set index $column} {$index <= $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc settle::tuning_frequency {fit x} {
    return [expr {[dict get $fit a] + $x * ([dict get $fit b] + $x * ([dict get $fit c] + $x * [dict get $fit d]))}]
}

proc settle::tuning_slope {fit x} {
    return [expr {[dict get $fit b] + $x * (2 * [dict get $fit c] + 3 * $x * [dict get $fit d])}]
}

# control at which the fitted curve reaches the target, by bisection over the points
proc settle::solve_tuning {fit target} {
    set low [dict get $fit low]
    set high [dict get $fit high]
    if {[tuning_frequency $fit $low] > $target || [tuning_frequency $fit $high] < $target} {
        error "solve_tuning: $target Hz lies outside the fitted points"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[tuning_frequency $fit $middle] < $target} { set low $middle } else { set high $middle }
    }
    return [expr {($low + $high) / 2}]
}

# Delay from tap0 to each feedback edge, less the P eighths of a ring period
# that the pointer register held for it. P is read from the circuit (or is
# the stand-in's cleared 0), so the fit does not depend on which window came
# first after the release. The delay is taken from the last tap0 edge before
# the feedback edge and brought within half a period of zero. The window
# chain gives each flip-flop a quarter of the ring period (serfrac
# architecture, Selector timing), so a delay outside 0 to T/4 is no delay of
# this path and fails.
proc settle::pointer_delays {tap0 feedback pointers} {
    if {[llength $feedback] == 0} {
        error "pointer_delays: no feedback edge"
    }
    if {[llength $pointers] != [llength $feedback]} {
        error "pointer_delays: [llength $pointers] pointer values for [llength $feedback] feedback edges"
    }
    set result {}
    set index 0
    set last [expr {[llength $tap0] - 1}]
    foreach edge $feedback pointer $pointers {
        if {![string is integer -strict $pointer] || $pointer < 0 || $pointer > 7} {
            error "pointer_delays: pointer value '$pointer' at $edge s is not 0 to 7"
        }
        while {$index < $last && [lindex $tap0 [expr {$index + 1}]] <= $edge} { incr index }
        if {$index < 1 || $index >= $last || [lindex $tap0 $index] > $edge} {
            error "pointer_delays: the feedback edge at $edge s has no tap0 period on either side"
        }
        set early [lindex $tap0 $index]
        set period [expr {([lindex $tap0 [expr {$index + 1}]] - [lindex $tap0 [expr {$index - 1}]]) / 2.0}]
        set delay [expr {$edge - $early - $pointer * $period / 8.0}]
        while {$delay >= $period / 2} { set delay [expr {$delay - $period}] }
        while {$delay < -$period / 2} { set delay [expr {$delay + $period}] }
        if {$delay <= 0 || $delay >= $period / 4} {
            error "pointer_delays: the feedback edge at $edge s comes [format %.1f [expr {$delay * 1e12}]] ps after its phase at pointer value $pointer, outside 0 to a quarter of the ring period ([format %.1f [expr {$period / 4 * 1e12}]] ps)"
        }
        lappend result [list $pointer $delay]
    }
    return $result
}

# P as the pointer register holds it for each feedback edge, its three bits
# read an eighth of a ring period before the edge. P changes only at the fall
# of w7, after every window has closed (serfrac architecture, Selector
# timing), so that value selected the edge. A bit within threshold of zero
# fails.
proc settle::pointers_at {time bits edges period {threshold 0.15}} {
    if {[llength $bits] != 3} {
        error "pointers_at: [llength $bits] pointer bits, three needed"
    }
    foreach values $bits {
        if {[llength $values] != [llength $time]} {
            error "pointers_at: a pointer bit has [llength $values] points against [llength $time] times"
        }
    }
    if {!($period > 0)} { error "pointers_at: ring period '$period' is not positive" }
    set result {}
    foreach edge $edges {
        set instant [expr {$edge - $period / 8.0}]
        if {$instant < [lindex $time 0]} {
            error "pointers_at: the feedback edge at $edge s comes before the waveform"
        }
        set pointer 0
        foreach values $bits weight {1 2 4} {
            set value [measure::value_at $time $values $instant]
            if {abs($value) < $threshold} {
                error "pointers_at: a pointer bit reads [format %.3f $value] V before the feedback edge at $edge s, within $threshold V of zero"
            }
            if {$value > 0} { incr pointer $weight }
        }
        lappend result $pointer
    }
    return $result
}

# mean delay of each pointer value, every one of the eight needed
proc settle::delay_fit {pairs} {
    foreach pair $pairs {
        lassign $pair pointer delay
        lappend sums($pointer) $delay
    }
    set delays {}
    for {set pointer 0} {$pointer < 8} {incr pointer} {
        if {![info exists sums($pointer)]} {
            error "delay_fit: no feedback edge at pointer value $pointer"
        }
        lappend delays [expr {[tcl::mathop::+ {*}$sums($pointer)] / [llength $sums($pointer)]}]
    }
    set sorted [lsort -real $delays]
    return [dict create delays $delays mean [expr {[tcl::mathop::+ {*}$delays] / 8.0}] \
        spread [expr {[lindex $sorted end] - [lindex $sorted 0]}]]
}

# high and low levels of a pulse train, each the mean of the values at the
# middle of its pulses after the first
proc settle::pulse_levels {time values rises falls} {
    set high {}
    set low {}
    foreach rise [lrange $rises 1 end] {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend high [measure::value_at $time $values [expr {($rise + $fall) / 2}]]
                break
            }
        }
    }
    foreach fall [lrange $falls 1 end] {
        foreach rise $rises {
            if {$rise > $fall} {
                lappend low [measure::value_at $time $values [expr {($rise + $fall) / 2}]]
                break
            }
        }
    }
    if {![llength $high] || ![llength $low]} {
        error "pulse_levels: no whole high and low pulse"
    }
    set result [dict create high [expr {[tcl::mathop::+ {*}$high] / [llength $high]}] \
        low [expr {[tcl::mathop::+ {*}$low] / [llength $low]}]]
    if {[dict get $result high] <= [dict get $result low]} {
        error "pulse_levels: the high level is not above the low level"
    }
    return $result
}

# mean rise time from low to high over the rising edges given, each edge
# taken between the last crossing of low before it and the first of high after
proc settle::edge_time {time values edges low high} {
    if {$high <= $low} {
        error "edge_time: levels $low and $high are not rising"
    }
    set lows [measure::crossings $time $values $low rise]
    set highs [measure::crossings $time $values $high rise]
    set times {}
    foreach edge $edges {
        set start ""
        foreach crossing $lows { if {$crossing <= $edge} { set start $crossing } }
        set end ""
        foreach crossing $highs {
            if {$crossing >= $edge} {
                set end $crossing
                break
            }
        }
        if {$start eq "" || $end eq ""} {
            error "edge_time: the edge at $edge s does not cross both levels"
        }
        lappend times [expr {$end - $start}]
    }
    if {![llength $times]} {
        error "edge_time: no edge"
    }
    return [expr {[tcl::mathop::+ {*}$times] / [llength $times]}]
}

# least-squares slope of y against x
proc settle::slope {x y} {
    if {[llength $x] != [llength $y] || [llength $x] < 2} {
        error "slope: [llength $x] abscissae against [llength $y] values"
    }
    set count [llength $x]
    set xm [expr {[tcl::mathop::+ {*}$x] / double($count)}]
    set ym [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach u $x v $y {
        set sxy [expr {$sxy + ($u - $xm) * ($v - $ym)}]
        set sxx [expr {$sxx + ($u - $xm) * ($u - $xm)}]
    }
    if {$sxx == 0} {
        error "slope: every abscissa is the same"
    }
    return [expr {$sxy / $sxx}]
}

# mean of a waveform over each window of whole reference cycles, counted
# back from the last reference edge, with the window's centre time
proc settle::window_means {time values reference cycles windows} {
    set needed [expr {$cycles * $windows + 1}]
    if {[llength $reference] < $needed} {
        error "window_means: [llength $reference] reference edges, $needed needed for $windows windows"
    }
    set result {}
    for {set window $windows} {$window >= 1} {incr window -1} {
        set last [expr {[llength $reference] - 1 - ($window - 1) * $cycles}]
        set from [lindex $reference [expr {$last - $cycles}]]
        set to [lindex $reference $last]
        lappend result [list [expr {($from + $to) / 2}] [measure::average $time $values $from $to]]
    }
    return $result
}

proc settle::write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# one deck, its CPU time from the log; any fault of ngspice fails the run
proc settle::run_deck {settings name} {
    set folder [dict get $settings folder]
    set here [pwd]
    cd $folder
    set status [catch {exec [dict get $settings ngspice] -b $name.sp > $name.log 2>@1} message]

    # a deck stopped by a time step too small runs once more
    if {[measure::retry_deck $name.sp $name.log]} {
        set status [catch {exec [dict get $settings ngspice] -b $name.sp > $name.log 2>@1} message]
    }
    set file [open $name.log]
    set log [read $file]
    close $file
    cd $here
    if {$status} {
        error "ngspice failed on $name: $message (see $folder/$name.log)"
    }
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

# reference source points: one early pulse while run is low, which times the
# reference path, then a train from the first edge to the stop
proc settle::reference_points {options dvdd tref} {
    set edge 50e-12
    set high [expr {$tref / 2 - $edge}]
    set points {0 0}
    set pulses [list [dict get $options early]]
    if {[dict exists $options first]} {
        for {set start [dict get $options first]} {$start < [dict get $options stop]} {set start [expr {$start + $tref}]} {
            lappend pulses $start
        }
    }
    foreach start $pulses {
        lappend points $start 0 [expr {$start + $edge}] $dvdd [expr {$start + $edge + $high}] $dvdd \
            [expr {$start + 2 * $edge + $high}] 0
    }
    return [join $points]
}

# The transistor refbuf, PFD, pump, cmfb, filter, bias and level shifters
# around the behavioural ring and feedback path. Bias outputs of the blocks
# that are left out each feed a diode load like a block's own bias cell.
proc settle::deck_text {name settings parameters options} {
    set root [dict get $settings root]
    set dvdd [dict get $settings dvdd]
    set word [dict get $settings word]
    set tref [expr {1.0 / 312.5e6}]
    set lines [list "* serfrac settling run, behavioural ring and dividers: $name" \
        ".include [dict get $settings header]" ".include [dict get $settings netlist]"]
    foreach block {shift bias refbuf pfd pump_filter} {
        lappend lines ".include [file join $root spice $block.spice]"
    }
    dict set parameters dvdd $dvdd
    dict for {key value} $parameters { lappend lines ".param $key=$value" }
    lappend lines {vavdd avdd 0 {vdd}} [feedback::dvdd_line $settings $options]

    lappend lines "xshift_hold dvdd avdd 0 hold hold_hv hv_shift" "xshift_fast dvdd avdd 0 fast fast_hv hv_shift" \
        "xshift_run dvdd avdd 0 run run_hv hv_shift" "xshift_bias dvdd avdd 0 bias_en bias_en_hv hv_shift"
    lappend lines "xbias avdd 0 bias_en_hv ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm bias"
    foreach output {ring sel div acc out div16 c2c shift} {
        lappend lines "xload_$output ib_$output 0 cml_bias"
    }
    lappend lines "xrefbuf avdd dvdd 0 ib_ref ref_in ref_p ref_n refbuf" \
        "xpfd avdd 0 ib_pfd ref_p ref_n fb_p fb_n hold_hv run_hv up_p up_n dn_p dn_n pfd" \
        "xpump avdd 0 ib_pump vcm up_p up_n dn_p dn_n fast_hv hold_hv vctl_p vctl_n pump_filter"
    lappend lines ".include [file join $root benches behavioural settle_loop.spice]"

    # logic inputs, held as the logic holds them in the run
    set k [expr {$word % 8}]
    foreach bit {0 1 2} { lappend lines "vk$bit k$bit 0 [expr {($k >> $bit) & 1 ? $dvdd : 0}]" }
    lappend lines "vn5 n5 0 [expr {$word == 40 ? $dvdd : 0}]" "vload load 0 0" "vhold hold 0 [expr {[dict exists $options hold] && [dict get $options hold] ? $dvdd : 0}]" "vfast fast 0 0" \
        "vbias_en bias_en 0 $dvdd"
    set release [dict get $options release]
    if {$release eq "never"} {
        lappend lines "vrun run 0 0"
    } else {
        lappend lines "vrun run 0 pwl(0 0 $release 0 [expr {$release + 50e-12}] $dvdd)"
    }
    lappend lines "vref ref_source 0 pwl([reference_points $options $dvdd $tref])" "rref ref_source ref_in 50"
    lappend lines {*}[dict get $options body] ".end"
    return [join $lines \n]\n
}

# preset control on both sides of the filter
proc settle::preset_lines {common differential} {
    set lines {}
    foreach side {p n} value [list [expr {$common + $differential / 2.0}] [expr {$common - $differential / 2.0}]] {
        foreach node [list vctl_$side xpump.xfilter.c1_$side xpump.xfilter.mid_$side] {
            lappend lines ".ic v($node)=$value"
        }
    }
    return $lines
}

# .ic of every node outside the pump and filter at the sweep's last point
proc settle::held_lines {point} {
    set lines {}
    dict for {vector value} $point {
        if {![regexp {^v\(([^#()]+)\)$} $vector -> node]} { continue }
        if {[string match xpump.* $node] || $node in {vctl_p vctl_n} || [measure::follows_hold $node]} { continue }
        if {[string match {x*.*} $node] || [string match ib_* $node] ||
            $node in {vcm ref_p ref_n fb_p fb_n up_p up_n dn_p dn_n fast_hv run_hv bias_en_hv}} {
            lappend lines ".ic v($node)=$value"
        }
    }
    if {![llength $lines]} {
        error "held_lines: the sweep holds no node of the blocks"
    }
    return $lines
}

proc settle::transient_body {name stop step held} {
    set vectors {v(tap0_probe) v(fb_p)-v(fb_n) v(ref_p)-v(ref_n) v(vctl_p) v(vctl_n) v(vcm)}
    return [concat $held [list ".option method=gear klu noopiter" ".save [join {v(tap0_probe) v(fb_p) v(fb_n) v(ref_p) v(ref_n) v(vctl_p) v(vctl_n) v(vcm)}]" \
        ".control" "tran 1p $stop 0 $step" "rusage time" "wrdata $name.txt [join $vectors]" ".endc"]]
}

proc settle::read_run {path release} {
    set wave [measure::read_wrdata $path {tap0 fb ref vctl_p vctl_n vcm}]
    set time [dict get $wave time]
    foreach signal {tap0 fb ref} {
        set edges {}
        set level [expr {$signal eq "tap0" ? 0.5 : 0.0}]
        foreach edge [measure::crossings $time [dict get $wave $signal] $level rise] {
            if {$signal eq "tap0" || $edge > $release} { lappend edges $edge }
        }
        dict set wave ${signal}_edges $edges
    }
    return $wave
}

# A short run from the release with no reference edge after the early pulse:
# the first feedback edges, the reference path delay, and the delay from
# tap0 to fb and the fb edge that the behavioural path gives at the PFD input
proc settle::pre_run {settings parameters options held name tprobe} {
    set folder [dict get $settings folder]
    set release [dict get $options release]
    set early [dict get $options early]
    set stop [expr {$release + 3.5 / 312.5e6}]
    dict set options body [transient_body $name $stop [dict get $settings step_s] $held]
    write_file $folder/$name.sp [deck_text $name $settings $parameters $options]
    set cpu [run_deck $settings $name]
    set wave [read_run $folder/$name.txt $release]
    set time [dict get $wave time]
    set fb [dict get $wave fb_edges]
    if {[llength $fb] < 3} {
        error "pre_run: [llength $fb] feedback edges after the release in $name, three needed"
    }
    set reference {}
    foreach edge [measure::crossings $time [dict get $wave ref] 0.0 rise] {
        if {$edge < $release} { lappend reference $edge }
    }
    if {[llength $reference] != 1} {
        error "pre_run: [llength $reference] early reference edges at the PFD in $name, one expected"
    }

    # The probe's crossing comes half its ramp after the phase edge. Only the
    # first feedback edge is timed, because the PFD holds DN from it on and
    # the ring slows.
    set tap0 [lmap edge [dict get $wave tap0_edges] { expr {$edge - $tprobe / 2}}]
    set delay [lindex [pointer_delays $tap0 [lrange $fb 0 0] 0] 0 1]
    set falls {}
    foreach edge [measure::crossings $time [dict get $wave fb] 0.0 fall] {
        if {$edge > $release} { lappend falls $edge }
    }
    set levels [pulse_levels $time [dict get $wave fb] $fb $falls]
    set swing [expr {[dict get $levels high] - [dict get $levels low]}]
    set edge [edge_time $time [dict get $wave fb] [lrange $fb 1 end] \
        [expr {[dict get $levels low] + 0.2 * $swing}] [expr {[dict get $levels low] + 0.8 * $swing}]]
    return [dict create fb $fb reference_delay_s [expr {[lindex $reference 0] - $early - 25e-12}] \
        delay_s $delay edge_s $edge cpu_s $cpu]
}

# figures of a settling run from its waveforms
proc settle::figures {path release word cycles} {
    set tref [expr {1.0 / 312.5e6}]
    set target [expr {$word * 312.5e6 / 8}]
    set wave [read_run $path $release]
    set reference [dict get $wave ref_edges]
    set output [dict get $wave tap0_edges]
    set fb [dict get $wave fb_edges]
    if {[llength $reference] < $cycles} {
        error "figures: [llength $reference] reference edges after the release, $cycles expected"
    }
    set offsets [measure::edge_offsets $reference $fb]
    set periods [measure::period_errors $fb $output [expr {$word / 8.0}] [expr {[lindex $fb 0] - $tref / 4}] 0.4]
    set windows [measure::output_window_errors $output $reference 16 $target [expr {([llength $reference] - 1) / 16}]]
    set lock [measure::output_lock_ppm $output $reference 16 $target 4]

    # control common mode over the last window, and its drift over the last half
    set time [dict get $wave time]
    set common [lmap p [dict get $wave vctl_p] n [dict get $wave vctl_n] { expr {($p + $n) / 2.0}}]
    set count [llength $windows]
    set means [window_means $time $common $reference 16 $count]
    set half [lrange $means [expr {$count / 2}] end]
    set drift [slope [lmap pair $half { lindex $pair 0 }] [lmap pair $half { lindex $pair 1 }]]
    set last [lindex $reference end-16]
    set common_v [measure::average $time $common $last [lindex $reference end]]
    set vcm_v [measure::average $time [dict get $wave vcm] $last [lindex $reference end]]

    return [dict create lock_ppm $lock windows_ppm $windows period_errors $periods \
        initial_offset_ps [expr {[lindex $offsets 0] * 1e12}] last_offset_ps [expr {[lindex $offsets end] * 1e12}] \
        control_common_v $common_v vcm_v $vcm_v cm_drift_mv_per_us [expr {$drift * 1e-3}]]
}

proc behavioural_settle {settings} {
    set started [clock milliseconds]
    foreach key {ngspice root header netlist folder corner vdd dvdd word band tuning preset_v lead_s step_s} {
        if {![dict exists $settings $key]} {
            error "behavioural_settle: no $key in the settings"
        }
    }
    if {![dict exists $settings cycles]} { dict set settings cycles 320 }
    if {![string is integer -strict [dict get $settings cycles]] || [dict get $settings cycles] < 64} {
        error "behavioural_settle: [dict get $settings cycles] reference cycles, at least four windows of 16 needed"
    }
    set folder [dict get $settings folder]
    set word [dict get $settings word]
    set corner [dict get $settings corner]
    set lead [dict get $settings lead_s]
    set cycles [dict get $settings cycles]
    set step [dict get $settings step_s]
    set fref 312.5e6
    set tref [expr {1.0 / $fref}]
    set target [expr {$word * $fref / 8}]
    set release 9e-9
    set early 1e-9
    set tprobe 100e-12
    set tff 20e-12
    set tgate 1e-12
    set nominal 20e-12
    file mkdir $folder
    set cpu 0.0

    # ring tuning at the preset band
    set tuning [settle::fit_tuning [dict get $settings tuning]]
    set preset [dict get $settings preset_v]
    dict set fitted ring_a_hz [dict get $tuning a]
    dict set fitted ring_b_hz_per_v [dict get $tuning b]
    dict set fitted ring_c_hz_per_v2 [dict get $tuning c]
    dict set fitted ring_d_hz_per_v3 [dict get $tuning d]
    dict set fitted tuning_residual_ppm [dict get $tuning residual_ppm]
    dict set fitted preset_error_ppm [measure::ppm [settle::tuning_frequency $tuning $preset] $target]

    # feedback path on transistors, clocked by the transistor ring
    set path [feedback::fit $settings [list settle::run_deck $settings]]
    set cpu [expr {$cpu + [dict get $path cpu_s]}]
    dict set fitted delays_ps [lmap delay [dict get $path delays] { expr {$delay * 1e12} }]
    dict set fitted delay_spread_ps [expr {[dict get $path spread] * 1e12}]
    dict set fitted fb_high_v [dict get $path high]
    dict set fitted fb_low_v [dict get $path low]
    dict set fitted fb_edge_ps [expr {[dict get $path edge_s] * 1e12}]

    set parameters [dict create ring_a [dict get $tuning a] ring_b [dict get $tuning b] ring_c [dict get $tuning c] \
        ring_d [dict get $tuning d] tff $tff tgate $tgate tprobe $tprobe \
        fb_drop [expr {[dict get $settings vdd] - [dict get $path high]}] \
        fb_swing [expr {[dict get $path high] - [dict get $path low]}] fb_ramp [expr {[dict get $path edge_s] / 0.6}]]
    for {set pointer 0} {$pointer < 8} {incr pointer} { dict set parameters window_delay$pointer $nominal }

    # dc state with run low, then the held operating point around the preset;
    # the sweep holds hold high, as the loop runs' sweeps do, since with hold
    # low it stopped near 1.0 V at fast in the bias core
    set sweep behavioural_sweep
    set options [dict create release never early $early hold 1]
    dict set options body [list ".option method=trap sparse" ".control" "dc vavdd 0.5 [dict get $settings vdd] [measure::sweep_step [dict get $settings vdd]]" "rusage time" "write $sweep.raw" ".endc"]
    settle::write_file $folder/$sweep.sp [settle::deck_text $sweep $settings $parameters $options]
    set cpu [expr {$cpu + [settle::run_deck $settings $sweep]}]
    set point [measure::raw_last_point $folder/$sweep.raw]
    file delete $folder/$sweep.raw
    if {![dict exists $point v(avdd)] || abs([dict get $point v(avdd)] - [dict get $settings vdd]) > 1e-6} {
        error "behavioural_settle: the sweep did not reach avdd = [dict get $settings vdd] V"
    }
    if {![dict exists $point v(vcm)]} {
        error "behavioural_settle: no vcm in the sweep"
    }
    set vcm [dict get $point v(vcm)]
    set held [concat [settle::held_lines $point] [settle::preset_lines $vcm $preset]]
    dict set options release $release
    dict set options hold 0

    # The output stage's resistor and the PFD input slow the bridge's ramp, so
    # a first pre-run measures how much and a second one runs with the ramp
    # that gives the fitted edge at the PFD input. The second also gives the
    # stage's delay, the first feedback edges and the reference path delay.
    set first_run [settle::pre_run $settings $parameters $options $held behavioural_first $tprobe]
    set cpu [expr {$cpu + [dict get $first_run cpu_s]}]
    set ramp [dict get $parameters fb_ramp]
    set extra [expr {[dict get $first_run edge_s] - 0.6 * $ramp}]
    set ramp [expr {max(5e-12, ([dict get $path edge_s] - $extra) / 0.6)}]
    dict set parameters fb_ramp $ramp
    set second_run [settle::pre_run $settings $parameters $options $held behavioural_second $tprobe]
    set cpu [expr {$cpu + [dict get $second_run cpu_s]}]
    set stage [expr {[dict get $second_run delay_s] - $nominal}]
    dict set fitted fb_ramp_ps [expr {$ramp * 1e12}]
    dict set fitted fb_edge_realised_ps [expr {[dict get $second_run edge_s] * 1e12}]
    dict set fitted output_stage_ps [expr {$stage * 1e12}]
    dict set fitted reference_delay_ps [expr {[dict get $second_run reference_delay_s] * 1e12}]

    # Each window flip-flop carries its pointer value's fitted delay less the
    # stage. Where that leaves less than 1 ps, every window is lengthened by
    # the same amount, which keeps the differences between pointer values and
    # only moves the ring's phase against the reference; the excess is printed.
    set shortest [expr {[tcl::mathfunc::min {*}[dict get $path delays]] - $stage}]
    set excess [expr {max(0.0, 1e-12 - $shortest)}]
    for {set pointer 0} {$pointer < 8} {incr pointer} {
        dict set parameters window_delay$pointer [expr {[lindex [dict get $path delays] $pointer] - $stage + $excess}]
    }
    dict set fitted delay_excess_ps [expr {$excess * 1e12}]
    set fb [dict get $second_run fb]
    set reference_delay [dict get $second_run reference_delay_s]
    set correction [expr {[dict get $parameters window_delay0] - $nominal}]

    # settling run, the reference train placed on the first feedback edge
    set name behavioural_settle
    set first [expr {[lindex $fb 0] + $correction - $lead - $reference_delay - 25e-12}]
    set stop [expr {$first + ($cycles + 0.5) * $tref}]
    dict set options first $first
    dict set options stop $stop
    dict set options body [settle::transient_body $name $stop $step $held]
    settle::write_file $folder/$name.sp [settle::deck_text $name $settings $parameters $options]
    set cpu [expr {$cpu + [settle::run_deck $settings $name]}]
    set result [settle::figures $folder/$name.txt $release $word $cycles]
    return [dict merge $result [dict create fitted $fitted cpu_s $cpu wall_s [expr {([clock milliseconds] - $started) / 1000.0}] \
        run "settling run with behavioural ring and dividers fitted at $corner, transistor refbuf, PFD, pump, cmfb, filter and bias"]]
}
