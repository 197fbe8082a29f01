namespace eval cmfb {}

# columns of an ngspice wrdata file: each vector is written as a time column and
# a value column, so a line holds 2 * [llength names] numbers
proc cmfb::read_columns {text names} {
    if {![llength $names]} { error "no column names" }
    set width [expr {2 * [llength $names]}]
    set result [dict create time {}]
    foreach name $names { dict set result $name {} }
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} { continue }
        if {[llength $words] != $width} { error "line [expr {$count + 1}] has [llength $words] numbers, not $width" }
        foreach word $words {
            if {![string is double -strict $word]} { error "line [expr {$count + 1}] is not numeric: $line" }
        }
        dict lappend result time [lindex $words 0]
        set i 1
        foreach name $names {
            dict lappend result $name [lindex $words $i]
            incr i 2
        }
        incr count
    }
    if {$count < 2} { error "only $count lines of data" }
    return $result
}

# mean of a uniformly sampled signal over each whole period from start, as
# {centre mean} pairs; the average removes the pump's ripple within a cycle
proc cmfb::cycle_means {times values period start} {
    if {[llength $times] != [llength $values]} { error "[llength $times] times and [llength $values] values" }
    if {$period <= 0} { error "period $period is not positive" }
    set means {}
    set sum 0.0
    set count 0
    set edge [expr {$start + $period}]
    foreach t $times v $values {
        if {$t < $start} { continue }
        # a small tolerance keeps a sample on the boundary in the cycle it closes
        if {$t >= $edge - 1e-6 * $period} {
            if {$count} { lappend means [list [expr {$edge - $period / 2.0}] [expr {$sum / $count}]] }
            set sum 0.0
            set count 0
            while {$t >= $edge - 1e-6 * $period} { set edge [expr {$edge + $period}] }
        }
        set sum [expr {$sum + $v}]
        incr count
    }
    if {[llength $means] < 2} { error "fewer than two whole cycles after $start" }
    return $means
}

proc cmfb::window {means from to} {
    set inside {}
    foreach point $means {
        lassign $point t v
        if {$t >= $from && $t <= $to} { lappend inside $point }
    }
    if {[llength $inside] < 2} { error "fewer than two cycles between $from and $to" }
    return $inside
}

# largest magnitude of the cycle means in a window
proc cmfb::largest {means from to} {
    set worst 0.0
    foreach point [cmfb::window $means $from $to] {
        set worst [expr {max($worst, abs([lindex $point 1]))}]
    }
    return $worst
}

# least-squares slope of the cycle means in a window
proc cmfb::slope {means from to} {
    set points [cmfb::window $means $from $to]
    set n [llength $points]
    set st 0.0
    set sv 0.0
    foreach point $points {
        lassign $point t v
        set st [expr {$st + $t}]
        set sv [expr {$sv + $v}]
    }
    set tm [expr {$st / $n}]
    set vm [expr {$sv / $n}]
    set num 0.0
    set den 0.0
    foreach point $points {
        lassign $point t v
        set num [expr {$num + ($t - $tm) * ($v - $vm)}]
        set den [expr {$den + ($t - $tm) ** 2}]
    }
    if {$den == 0} { error "no spread in time between $from and $to" }
    return [expr {$num / $den}]
}

# time after the step at t0 until the distance of the cycle means from their
# final value first falls to 1/e of the initial distance, interpolated between cycles
proc cmfb::time_constant {means t0 initial final smallest} {
    set start [expr {abs($initial - $final)}]
    if {$start < $smallest} { error "step of [format %.3g $start] is below $smallest" }
    set target [expr {$start / exp(1)}]
    set previous [list $t0 $start]
    foreach point $means {
        lassign $point t v
        if {$t <= $t0} { continue }
        set distance [expr {abs($v - $final)}]
        if {$distance <= $target} {
            lassign $previous tp dp
            return [expr {$tp - $t0 + ($t - $tp) * ($dp - $target) / ($dp - $distance)}]
        }
        set previous [list $t $distance]
    }
    error "never settled to 1/e of the step"
}
