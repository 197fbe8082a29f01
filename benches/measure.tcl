namespace eval measure {}

# wrdata writes a time and a value column for every vector
proc measure::read_wrdata {path names} {
    set count [llength $names]
    if {$count == 0} {
        error "read_wrdata: no vector names given"
    }
    if {![file readable $path]} {
        error "read_wrdata: cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file

    set time {}
    foreach name $names { set column($name) {} }
    set row 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            error "read_wrdata: $path row $row has [llength $fields] fields, expected [expr {2 * $count}]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "read_wrdata: $path row $row holds '$field', not a number"
            }
        }
        set now [lindex $fields 0]
        lappend time $now
        set index 1
        foreach name $names {
            if {[lindex $fields [expr {$index - 1}]] != $now} {
                error "read_wrdata: $path row $row has unequal time columns"
            }
            lappend column($name) [lindex $fields $index]
            incr index 2
        }
    }
    if {$row == 0} {
        error "read_wrdata: $path is empty"
    }

    set result [dict create time $time]
    foreach name $names { dict set result $name $column($name) }
    return $result
}

# Step of a supply sweep from the floor: the longest whole fraction of the
# span that is at most the given step, rounded down, because ngspice drops a
# last point that the summed steps overshoot.
proc measure::sweep_step {supply {floor 0.5} {step 0.01}} {
    foreach value [list $supply $floor $step] {
        if {![string is double -strict $value]} {
            error "sweep_step: '$value' is not a number"
        }
    }
    if {$step <= 0 || $supply <= $floor} {
        error "sweep_step: no sweep from $floor to $supply in steps of $step"
    }
    set steps [expr {int(ceil(($supply - $floor) / $step - 1e-9))}]
    return [format %.14f [expr {floor(($supply - $floor) / $steps * 1e14) / 1e14}]]
}

# The npn13G2 model now and then stops a deck with NaN and a time step too
# small, in a transient a few nanoseconds in or at one point of a supply
# sweep, and at another step the same deck runs through. For such a log this
# gives the deck with its transient at 0.7 of its maximum step or its sweep
# in one step more, and an empty string for any other failure.
proc measure::retry_text {deck log} {
    if {![regexp {Timestep too small} $log]} { return "" }
    if {[regexp -line {^tran 1p (\S+) 0 (\S+)$} $deck line stop step]} {
        set step [format %.6g [expr {0.7 * $step}]]
        return [string map [list $line "tran 1p $stop 0 $step"] $deck]
    }
    if {[regexp -line {^dc (\S+) (\S+) (\S+) (\S+)$} $deck line source start stop step]} {
        set steps [expr {int(round(($stop - $start) / $step)) + 1}]
        set step [sweep_step $stop $start [expr {($stop - $start) / $steps}]]
        return [string map [list $line "dc $source $start $stop $step"] $deck]
    }
    return ""
}

# Rewrites a deck stopped by a time step too small for its second run and
# keeps its first log as NAME.first.log; 0 when the failure is another.
proc measure::retry_deck {deck log} {
    set file [open $log]
    set text [read $file]
    close $file
    set file [open $deck]
    set retry [retry_text [read $file] $text]
    close $file
    if {$retry eq ""} { return 0 }
    set file [open $deck w]
    puts -nonewline $file $retry
    close $file
    file rename -force $log [file rootname $log].first.log
    return 1
}

# Nodes that follow hold. The supply sweeps hold hold high, and the runs
# leave these nodes to their operating point, which solves them with hold
# low: held at their high values, they left the pump's hold switches closed
# in the operating point, and opening them at time zero moved the control by
# 12.5 mV at typical before the first feedback edge.
proc measure::follows_hold {node} {
    foreach pattern {*hold_hv *xshift_hold.* *xpfd.xreset.hold_n} {
        if {[string match $pattern $node]} { return 1 }
    }
    return 0
}

# last point of an ngspice binary raw file (real data), as vector name to value
proc measure::raw_last_point {path} {
    if {![file readable $path]} {
        error "raw_last_point: cannot read $path"
    }
    set file [open $path rb]
    set count -1
    set points -1
    set real 0
    set names {}
    set data -1
    while {[gets $file line] >= 0} {
        if {$line eq "Binary:"} {
            set data [tell $file]
            break
        }
        if {[regexp {^No\. Variables: (\d+)$} $line -> count]} { continue }
        if {[regexp {^No\. Points: (\d+)$} $line -> points]} { continue }
        if {[regexp {^Flags: (.*)$} $line -> flags]} {
            set real [expr {[string trim $flags] eq "real"}]
            continue
        }
        if {$line eq "Variables:"} {
            for {set index 0} {$index < $count} {incr index} {
                if {[gets $file line] < 0 || ![regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> number name] || $number != $index} {
                    close $file
                    error "raw_last_point: $path has a garbled variable list"
                }
                lappend names $name
            }
        }
    }
    if {$data < 0 || $count < 1 || $points < 1 || [llength $names] != $count || !$real} {
        close $file
        error "raw_last_point: $path is not a binary raw file of real data"
    }
    if {[file size $path] != $data + 8 * $count * $points} {
        close $file
        error "raw_last_point: $path holds [file size $path] bytes, not $count vectors of $points points"
    }
    seek $file [expr {$data + 8 * $count * ($points - 1)}]
    set bytes [read $file [expr {8 * $count}]]
    close $file
    binary scan $bytes q$count values
    set result {}
    foreach name $names value $values {
        if {$value != $value} {
            error "raw_last_point: $name is not a number in $path"
        }
        dict set result $name $value
    }
    return $result
}

proc measure::crossings {time values level direction} {
    if {[llength $time] != [llength $values]} {
        error "crossings: [llength $time] times against [llength $values] values"
    }
    if {$direction ni {rise fall}} {
        error "crossings: direction must be rise or fall, not '$direction'"
    }
    set edges {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend edges [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $edges
}

proc measure::periods {edges} {
    set result {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        lappend result [expr {$later - $earlier}]
    }
    return $result
}

# mean frequency of the whole periods inside the window
proc measure::frequency {edges from to} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} { lappend inside $edge }
    }
    if {[llength $inside] < 2} {
        error "frequency: fewer than two edges between $from and $to"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

proc measure::ppm {frequency target} {
    if {$target <= 0} {
        error "ppm: target frequency must be positive"
    }
    return [expr {1e6 * ($frequency / $target - 1.0)}]
}

# windows of a whole number of periods, counted back from the last edge
proc measure::window_errors {edges cycles target windows} {
    set needed [expr {$cycles * $windows + 1}]
    if {[llength $edges] < $needed} {
        error "window_errors: [llength $edges] edges, $needed needed for $windows windows of $cycles cycles"
    }
    set errors {}
    for {set window $windows} {$window >= 1} {incr window -1} {
        set last [expr {[llength $edges] - 1 - ($window - 1) * $cycles}]
        set span [expr {[lindex $edges $last] - [lindex $edges [expr {$last - $cycles}]]}]
        lappend errors [ppm [expr {$cycles / $span}] $target]
    }
    return $errors
}

proc measure::lock_ppm {edges cycles target {windows 4}} {
    set worst 0.0
    foreach error [window_errors $edges $cycles $target $windows] {
        if {abs($error) > $worst} { set worst [expr {abs($error)}] }
    }
    return $worst
}

# end of the last sliding window outside the limit
proc measure::settling_time {edges cycles target limit} {
    set count [llength $edges]
    if {$count < $cycles + 1} {
        error "settling_time: [llength $edges] edges, fewer than one window of $cycles cycles"
    }
    set settled [lindex $edges 0]
    for {set last $cycles} {$last < $count} {incr last} {
        set span [expr {[lindex $edges $last] - [lindex $edges [expr {$last - $cycles}]]}]
        if {abs([ppm [expr {$cycles / $span}] $target]) > $limit} {
            set settled [lindex $edges $last]
            set failed $last
        }
    }
    if {[info exists failed] && $failed == $count - 1} {
        error "settling_time: the final window is still outside $limit ppm"
    }
    return $settled
}

# feedback edge minus the nearest reference edge, positive when the reference leads
proc measure::phase_errors {reference feedback} {
    if {[llength $reference] == 0} {
        error "phase_errors: no reference edge"
    }
    if {[llength $feedback] == 0} {
        error "phase_errors: no feedback edge"
    }
    set errors {}
    set index 0
    set last [expr {[llength $reference] - 1}]
    foreach edge $feedback {
        while {$index < $last && abs([lindex $reference [expr {$index + 1}]] - $edge) <= abs([lindex $reference $index] - $edge)} {
            incr index
        }
        lappend errors [expr {$edge - [lindex $reference $index]}]
    }
    return $errors
}

# feedback periods after `from` that miss ratio times the ring period by more than fraction of T/8
proc measure::period_errors {feedback ring ratio from {fraction 0.01}} {
    set errors 0
    set cycles 0
    set index 0
    set total [llength $ring]
    foreach start [lrange $feedback 0 end-1] stop [lrange $feedback 1 end] {
        if {$start < $from} { continue }
        while {$index < $total && [lindex $ring $index] < $start} { incr index }
        set inside {}
        for {set next $index} {$next < $total && [lindex $ring $next] <= $stop} {incr next} {
            lappend inside [lindex $ring $next]
        }
        if {[llength $inside] < 2} {
            error "period_errors: fewer than two ring edges in the feedback cycle at $start"
        }
        set period [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
        if {abs(($stop - $start) - $ratio * $period) > $fraction * $period / 8.0} {
            incr errors
        }
        incr cycles
    }
    if {$cycles == 0} {
        error "period_errors: no feedback cycle after $from"
    }
    return $errors
}

# ring edges in each cycle of a slower clock, from one of its edges up to the next
# a cycle that ends after the last ring edge is left out, since its count is not known
proc measure::cycle_counts {edges ring from} {
    set counts {}
    set index 0
    set total [llength $ring]
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        if {$start < $from || $total == 0 || $stop > [lindex $ring end]} { continue }
        while {[lindex $ring $index] < $start} { incr index }
        set count 0
        while {[lindex $ring $index] < $stop} {
            incr count
            incr index
        }
        lappend counts $count
    }
    if {[llength $counts] == 0} {
        error "cycle_counts: no whole cycle after $from inside the ring edges"
    }
    return $counts
}

# distinct feedback edge positions within the ring period, in eighths from the first one
proc measure::pointer_positions {feedback ring from} {
    set positions {}
    set index 0
    set last [expr {[llength $ring] - 1}]
    foreach edge $feedback {
        if {$edge < $from} { continue }
        while {$index < $last && [lindex $ring [expr {$index + 1}]] <= $edge} { incr index }
        if {$index >= $last || [lindex $ring $index] > $edge} { continue }
        set early [lindex $ring $index]
        set period [expr {[lindex $ring [expr {$index + 1}]] - $early}]
        set phase [expr {8.0 * ($edge - $early) / $period}]
        if {![info exists first]} { set first $phase }
        lappend positions [expr {round($phase - $first) % 8}]
    }
    if {[llength $positions] == 0} {
        error "pointer_positions: no feedback edge after $from between two ring edges"
    }
    return [lsort -integer -unique $positions]
}

# output frequency over windows of whole reference cycles, counted back from the last reference edge
proc measure::output_window_errors {output reference cycles target windows} {
    set needed [expr {$cycles * $windows + 1}]
    if {[llength $reference] < $needed} {
        error "output_window_errors: [llength $reference] reference edges, $needed needed for $windows windows of $cycles cycles"
    }
    set errors {}
    for {set window $windows} {$window >= 1} {incr window -1} {
        set last [expr {[llength $reference] - 1 - ($window - 1) * $cycles}]
        set from [lindex $reference [expr {$last - $cycles}]]
        set to [lindex $reference $last]
        lappend errors [ppm [frequency $output $from $to] $target]
    }
    return $errors
}

proc measure::output_lock_ppm {output reference cycles target {windows 4}} {
    set worst 0.0
    foreach error [output_window_errors $output $reference $cycles $target $windows] {
        if {abs($error) > $worst} { set worst [expr {abs($error)}] }
    }
    return $worst
}

# nearest feedback edge minus each reference edge, positive when the reference leads
proc measure::edge_offsets {reference feedback} {
    if {[llength $reference] == 0 || [llength $feedback] == 0} {
        error "edge_offsets: [llength $reference] reference and [llength $feedback] feedback edges"
    }
    set offsets {}
    set index 0
    set last [expr {[llength $feedback] - 1}]
    foreach edge $reference {
        while {$index < $last && abs([lindex $feedback [expr {$index + 1}]] - $edge) <= abs([lindex $feedback $index] - $edge)} {
            incr index
        }
        lappend offsets [expr {[lindex $feedback $index] - $edge}]
    }
    return $offsets
}

proc measure::value_at {time values at} {
    if {[llength $time] != [llength $values] || [llength $time] < 2} {
        error "value_at: [llength $time] times against [llength $values] values"
    }
    if {$at < [lindex $time 0] || $at > [lindex $time end]} {
        error "value_at: $at is outside the waveform"
    }
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $at} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

# change of a waveform over each reference cycle, sampled a fraction of a period ahead of
# every edge so that the pump pulses of one cycle all fall between two samples
proc measure::cycle_steps {time values reference {fraction 0.25}} {
    if {[llength $reference] < 3} {
        error "cycle_steps: [llength $reference] reference edges, at least three needed"
    }
    set period [expr {[lindex $reference 1] - [lindex $reference 0]}]
    set samples {}
    foreach edge $reference {
        set at [expr {$edge - $fraction * $period}]
        if {$at < [lindex $time 0] || $at > [lindex $time end]} { continue }
        lappend samples [value_at $time $values $at]
    }
    if {[llength $samples] < 2} {
        error "cycle_steps: fewer than two samples inside the waveform"
    }
    set steps {}
    foreach before [lrange $samples 0 end-1] after [lrange $samples 1 end] {
        lappend steps [expr {$after - $before}]
    }
    return $steps
}

# UP and DN pulses in each reference cycle, over the same windows as cycle_steps;
# up and dn hold the rising edges of each output
proc measure::cycle_pulses {time up dn reference {fraction 0.25}} {
    if {[llength $reference] < 3} {
        error "cycle_pulses: [llength $reference] reference edges, at least three needed"
    }
    foreach list [list $up $dn $reference] {
        foreach value $list {
            if {![string is double -strict $value]} {
                error "cycle_pulses: '$value' is not a time"
            }
        }
    }
    set period [expr {[lindex $reference 1] - [lindex $reference 0]}]
    set bounds {}
    foreach edge $reference {
        set at [expr {$edge - $fraction * $period}]
        if {$at < [lindex $time 0] || $at > [lindex $time end]} { continue }
        lappend bounds $at
    }
    if {[llength $bounds] < 2} {
        error "cycle_pulses: fewer than two cycle bounds inside the waveform"
    }
    set pulses {}
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        set counts {}
        foreach edges [list $up $dn] {
            set count 0
            foreach edge $edges {
                if {$edge >= $from && $edge < $to} { incr count }
            }
            lappend counts $count
        }
        lappend pulses $counts
    }
    return $pulses
}

# Judged cycles whose correction is wrong: a step of the wrong sign or none, a
# step outside a factor of two of gain times the offset once the offset exceeds
# the threshold, other than one UP and one DN pulse, or an offset outside low
# to high, where the pump pulse crosses a charge sample. offsets holds every
# reference edge of the run and steps and pulses one entry a judged cycle from
# the first; a run whose last offset is not smaller than its first adds one.
proc measure::sign_errors {offsets steps pulses gain {threshold 20e-12} {low -inf} {high inf}} {
    set judged [llength $steps]
    if {$judged == 0 || [llength $pulses] != $judged || [llength $offsets] < $judged} {
        error "sign_errors: [llength $offsets] offsets, $judged steps and [llength $pulses] pulse counts"
    }
    foreach value [concat $offsets $steps [list $gain $threshold]] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "sign_errors: '$value' is not a number"
        }
    }
    if {$gain <= 0} {
        error "sign_errors: the pump gain must be positive, not $gain"
    }
    set wrong 0
    foreach offset [lrange $offsets 0 [expr {$judged - 1}]] step $steps counts $pulses {
        if {[llength $counts] != 2 || ![string is integer -strict [lindex $counts 0]] ||
            ![string is integer -strict [lindex $counts 1]]} {
            error "sign_errors: '$counts' is not a count of UP and DN pulses"
        }
        lassign $counts up dn
        if {$offset < $low || $offset > $high || $offset * $step <= 0 || $up != 1 || $dn != 1} {
            incr wrong
            continue
        }
        if {abs($offset) > $threshold} {
            set ratio [expr {$step / ($gain * $offset)}]
            if {$ratio < 0.5 || $ratio > 2.0} { incr wrong }
        }
    }
    if {abs([lindex $offsets end]) >= abs([lindex $offsets 0])} { incr wrong }
    return $wrong
}

# least-squares slope of a waveform between two times
proc measure::slope {time values from to} {
    if {[llength $time] != [llength $values]} {
        error "slope: [llength $time] times against [llength $values] values"
    }
    set count 0
    set sum_t 0.0
    set sum_v 0.0
    foreach t $time v $values {
        if {$t < $from || $t > $to} { continue }
        incr count
        set sum_t [expr {$sum_t + $t}]
        set sum_v [expr {$sum_v + $v}]
    }
    if {$count < 2} {
        error "slope: fewer than two points between $from and $to"
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_v [expr {$sum_v / $count}]
    set covariance 0.0
    set variance 0.0
    foreach t $time v $values {
        if {$t < $from || $t > $to} { continue }
        set covariance [expr {$covariance + ($t - $mean_t) * ($v - $mean_v)}]
        set variance [expr {$variance + ($t - $mean_t) ** 2}]
    }
    if {$variance == 0} {
        error "slope: every point between $from and $to is at one time"
    }
    return [expr {$covariance / $variance}]
}

proc measure::average {time values from to} {
    if {[llength $time] != [llength $values]} {
        error "average: [llength $time] times against [llength $values] values"
    }
    if {$to <= $from || $from < [lindex $time 0] || $to > [lindex $time end]} {
        error "average: window $from to $to is not inside the waveform"
    }
    set area 0.0
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        set left [expr {max($t0, $from)}]
        set right [expr {min($t1, $to)}]
        if {$right > $left} {
            set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
            set a [expr {$v0 + $slope * ($left - $t0)}]
            set b [expr {$v0 + $slope * ($right - $t0)}]
            set area [expr {$area + 0.5 * ($a + $b) * ($right - $left)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($to - $from)}]
}

# supplies: pairs of a voltage (number or waveform) and the current it delivers
proc measure::average_power {time supplies from to} {
    if {[llength $supplies] == 0 || [llength $supplies] % 2} {
        error "average_power: supplies must be voltage and current pairs"
    }
    set power 0.0
    foreach {voltage current} $supplies {
        if {[llength $voltage] == 1} {
            if {![string is double -strict $voltage]} {
                error "average_power: voltage '$voltage' is not a number"
            }
            set product {}
            foreach value $current { lappend product [expr {$voltage * $value}] }
        } else {
            if {[llength $voltage] != [llength $current]} {
                error "average_power: voltage and current differ in length"
            }
            set product {}
            foreach v $voltage value $current { lappend product [expr {$v * $value}] }
        }
        set power [expr {$power + [average $time $product $from $to]}]
    }
    return $power
}
